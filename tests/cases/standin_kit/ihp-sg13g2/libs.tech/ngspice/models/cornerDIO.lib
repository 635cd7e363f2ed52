* stand-in for the trim procedure tests, section names only

.lib dio_tt
.endl dio_tt

.lib dio_ss
.endl dio_ss

.lib dio_ff
.endl dio_ff
