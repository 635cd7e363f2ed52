# Current gain of the 2 kHz conveyors: resized conveyor

The cause and the earlier attempts are in `doc/attempts/current_gain_2k.md`.

The conveyor was later resized for its gain error under mismatch (pair 7.7u/5.6u, push and Z copy 25.8u/9.9u, NMOS mirror 3.2u/51.2u, pull mirror N = 6), both channels' resistors were shortened (R1 599 um, R2 629.3 um of rhigh per segment), and the 2 kHz conveyors moved to 11 and 7 nA. The push devices' source width at X grew from 54.5 to 67.5 um, and R shrank by about a fifth, so the junction term stayed about where it was. `signoff sim signoff/nenwakefilter.toml follower_2k --corner tt,slow_cold,fast_hot` (run `build/z_follower_2k`, extracted conveyor) gives a current-gain error of 0.63 % at tt and 4.28 % at fast_hot, against 2.48 % for the 4 kHz conveyors. The row stays unmet and pending with 4.28 %. What it would move, f0 of the 2 kHz channel at 70 °C, stays inside its row: 2281.5 Hz at fast_hot and 0.55 V against 2300 Hz (run `build/y2_trim2k`).
