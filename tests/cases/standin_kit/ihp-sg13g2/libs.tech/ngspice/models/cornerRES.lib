* stand-in for the trim procedure tests, section names only

.lib res_typ
.endl res_typ

.lib res_wcs
.endl res_wcs

.lib res_bcs
.endl res_bcs
