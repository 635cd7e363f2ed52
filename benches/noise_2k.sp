* output noise testbench of the 2 kHz channel in the two-tone top

.include ../ip/channel.spice
.include ../ip/channel2k.spice
.include ../ip/nenwakefilter2.spice
.include top2_tb.inc

* tt picks code 6 in both channels (1953 Hz in the 2 kHz channel against its 1992.5 Hz target)
.param vdd=0.5 code=6 code2=6

* source returned to VSS through 20 kohm, its DC set from VCM after a first op
VSRC src 0 dc {vdd/2} ac 1
RSRC src in 20k

.control
set num_threads=1
op
let vin_dc = v(vcm)
set vin_value = "$&vin_dc"
alter vsrc dc = $vin_value
op
let in_offset_mv = (v(in) - v(vcm))*1000
print in_offset_mv

* integrate from 0.5 to 5 kHz in V^2, so that contributions add
set sqrnoise
noise v(out2) vsrc dec 50 500 5k 1
let vout_uvrms = sqrt(onoise_total)*1e6
print vout_uvrms
print all > noise_2k_totals.txt
.endc
.end
