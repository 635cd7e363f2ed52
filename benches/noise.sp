* output noise testbench

.include ../ip/channel.spice
.include ../ip/nenwakefilter.spice
.include top_tb.inc
.param vdd=0.5 code=6

* source returned to VSS through 20 kohm, its DC set from VCM after a first op
VSRC src 0 dc {vdd/2} ac 1
RSRC src in 20k

.control
op
let vin_dc = v(vcm)
set vin_value = "$&vin_dc"
alter vsrc dc = $vin_value
op
let in_offset_mv = (v(in) - v(vcm))*1000
print in_offset_mv
noise v(out) vsrc dec 50 1k 10k 1
let vout_uvrms = onoise_total*1e6
print vout_uvrms
print all
.endc
.end
