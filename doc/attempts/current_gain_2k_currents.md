# Current gain of the 2 kHz conveyors: current and resistor

The cause and the attempts on the conveyor itself are in `doc/attempts/current_gain_2k.md`. This record holds the attempts that change the 2 kHz channel's currents or resistors instead, on the conveyor before its resizing.

Two testbench variants show the effect of the channel's choice of resistor and current (runs `build/dr30/run_half` and `build/dr30/run_full`).

| Variant | Current-gain error at fast_hot | Follower gain error at fast_hot |
|---|---|---|
| 12 and 5 nA with the 4 kHz resistors (capacitors doubled instead) | 2.19 % | 2.73 %, over the 2 % row |
| 24 and 10 nA with the 2 kHz resistors | 5.08 % (4.49 % at slow_cold) | 1.07 % |
