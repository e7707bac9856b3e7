# Design failures

Each note gives what failed, why, and what was done. Figures name the run that showed them.

## Mirror: wide-swing cascode with a fixed bias
A wide-swing cascoded NMOS mirror with one fixed cascode bias could not keep both devices saturated from 4 to 130 nA, because in weak inversion the needed drain-source headroom and the gate voltage both move with ln(I). A plain mirror instead was 14 to 27 % off (tt, 1.2 V, 27 C, a block deck of the mirror alone), because the sg13_lv NMOS shows strong drain-induced barrier lowering in weak inversion.
Fix: a self-cascode mirror (1u/20u below 20u/4u, gates tied to x), 1.4 % off at 2 nA and 0.09 % at 100 nA at tt.

## Limiter: drain-induced barrier lowering lets the current through
The series limiter (2u/2u, gate from a diode at 130 nA) holds iosc at 133 nA at ss but lets 182 nA through at tt and up to 200 nA at ff with 200 nA of input (block deck of the mirror with the ring's diode as load). The limiter sits in weak inversion, where DIBL gives it little output resistance.
Not fixed in this cut. The over-range guard of the logic (a run of two edge pulses) still clamps the code, and the ring stays below 5 MHz at 200 nA. A cascode above the output limiter, or a limiter in moderate inversion, is the planned fix.
