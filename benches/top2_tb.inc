* common testbench around the two-tone top

* supply and the 10 nA reference through a real source impedance
VDD vdd 0 {vdd}
IREF vdd ibias 10n
RREF vdd ibias 10G
CREF ibias 0 0.2p

* trim codes on static CMOS levels, 4 kHz channel on T0 to T3, 2 kHz channel on T4 to T7
VT0 t0s 0 {vdd*(floor(code/1)-2*floor(code/2))}
VT1 t1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
VT2 t2s 0 {vdd*(floor(code/4)-2*floor(code/8))}
VT3 t3s 0 {vdd*floor(code/8)}
VT4 t4s 0 {vdd*(floor(code2/1)-2*floor(code2/2))}
VT5 t5s 0 {vdd*(floor(code2/2)-2*floor(code2/4))}
VT6 t6s 0 {vdd*(floor(code2/4)-2*floor(code2/8))}
VT7 t7s 0 {vdd*floor(code2/8)}
RT0 t0s t0 10k
RT1 t1s t1 10k
RT2 t2s t2 10k
RT3 t3s t3 10k
RT4 t4s t4 10k
RT5 t5s t5 10k
RT6 t6s t6 10k
RT7 t7s t7 10k

* both channels, each output into its load
XDUT vdd 0 ibias in out out2 vcm t0 t1 t2 t3 t4 t5 t6 t7 nenwakefilter2
COUT out 0 0.5p
COUT2 out2 0 0.5p
