* stand-in for the trim procedure tests, section names only

.lib cap_typ
.endl cap_typ

.lib cap_wcs
.endl cap_wcs

.lib cap_bcs
.endl cap_bcs
