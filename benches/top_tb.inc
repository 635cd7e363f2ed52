* common testbench around the top cell

* supply and the 10 nA reference through a real source impedance
VDD vdd 0 {vdd}
IREF vdd ibias 10n
RREF vdd ibias 10G
CREF ibias 0 0.2p

* trim code on static CMOS levels
VT0 t0s 0 {vdd*(floor(code/1)-2*floor(code/2))}
VT1 t1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
VT2 t2s 0 {vdd*(floor(code/4)-2*floor(code/8))}
VT3 t3s 0 {vdd*floor(code/8)}
RT0 t0s t0 10k
RT1 t1s t1 10k
RT2 t2s t2 10k
RT3 t3s t3 10k

* channel, OUT into its load
XDUT vdd 0 ibias in out vcm t0 t1 t2 t3 nenwakefilter
COUT out 0 0.5p
