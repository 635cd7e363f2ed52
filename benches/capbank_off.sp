* capbank slice off-state conductance against 1/R2 of each channel

.param vdd=0.5
VDD vdd 0 {vdd}

* one slice at code 0, every bank off, TOP held at mid-supply as OUT is
VTOP top 0 dc {vdd/2} ac 1
XS top vdd 0 0 0 0 0 capbank

* R2 of the 4 kHz channel and of the 2 kHz channel (two segments), 0.1 V across
VRS rs 0 0.1
XR2 rs r2e 0 rhigh w=0.5u l=629.3u
VR2 r2e 0 0
XR2A rs r2m 0 rhigh w=0.5u l=629.3u
XR2B r2m r2k 0 rhigh w=0.5u l=629.3u
VR2K r2k 0 0

.control
set num_threads=1
op
let r2_4k_mohm = 0.1/abs(i(vr2))/1e6
let r2_2k_mohm = 0.1/abs(i(vr2k))/1e6
print r2_4k_mohm r2_2k_mohm

* conductance of the slice at each channel's tone, as a share of 1/R2
* The twenty slices of C1 sit on OUT, so their share is twenty times one slice's.
ac lin 1 4k 4k
let g_off_4k_ns = real(-i(vtop))*1e9
let slice_4k_pct = g_off_4k_ns*1e-9*op1.r2_4k_mohm*1e6*100
let out_4k_pct = 20*slice_4k_pct
print g_off_4k_ns slice_4k_pct out_4k_pct
ac lin 1 2k 2k
let g_off_2k_ns = real(-i(vtop))*1e9
let slice_2k_pct = g_off_2k_ns*1e-9*op1.r2_2k_mohm*1e6*100
let out_2k_pct = 20*slice_2k_pct
print g_off_2k_ns slice_2k_pct out_2k_pct
.endc
.end
