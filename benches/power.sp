* supply power testbench

.include ../ip/channel.spice
.include ../ip/nenwakefilter.spice
.include top_tb.inc
.param vdd=0.5 code=6

VSRC src 0 dc {vdd/2}
RSRC src in 20k

.control
op
let vin_dc = v(vcm)
set vin_value = "$&vin_dc"
alter vsrc dc = $vin_value
tran 10u 4m
meas tran supply_current avg i(vdd) from=2m to=4m
meas tran supply_volts avg v(vdd) from=2m to=4m
let total_nw = -supply_current*supply_volts*1e9
print total_nw
.endc
.end
