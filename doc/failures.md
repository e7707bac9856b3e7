# Design failures

Each note gives what failed, why, and what was done. Figures name the run that showed them.

## Mirror: wide-swing cascode with a fixed bias
A wide-swing cascoded NMOS mirror with one fixed cascode bias could not keep both devices saturated from 4 to 130 nA, because in weak inversion the needed drain-source headroom and the gate voltage both move with ln(I). A plain mirror instead was 14 to 27 % off (tt, 1.2 V, 27 C, a block deck of the mirror alone), because the sg13_lv NMOS shows strong drain-induced barrier lowering in weak inversion.
Fix: a self-cascode mirror (1u/20u below 20u/4u, gates tied to x), 1.4 % off at 2 nA and 0.09 % at 100 nA at tt.

## Limiter: drain-induced barrier lowering lets the current through
The series limiter (2u/2u, gate from a diode at 130 nA) holds iosc at 133 nA at ss but lets 182 nA through at tt and up to 200 nA at ff with 200 nA of input (block deck of the mirror with the ring's diode as load). The limiter sits in weak inversion, where DIBL gives it little output resistance.
Not fixed in this cut. The over-range guard of the logic (a run of two edge pulses) still clamps the code, and the ring stays below 5 MHz at 200 nA. A cascode above the output limiter, or a limiter in moderate inversion, is the planned fix.

## Settling after the reference leaves node X
The settle bench (one switch from the 80 nA reference to open input, preset for 16 clocks, a guard of 32 clocks, then a frame of 700 clocks, against the same circuit held open) gives 0.21 LSB at fast_1p08V_70C and 0.15 LSB at typ_1p20V_27C against the 0.1 LSB budget (`signoff sim signoff/quiet_tally.toml settle`, schematic). X sits about 15 mV above its open level when preset ends, because the replica is ten full copies of the mirror's input stack. It holds ten times X's capacitance at ten times X's current, so it shares charge with X but does not settle any faster, and X then relaxes with the pedestal's time constant of about 14 us.
First attempt: the replica's source was made ten copies of the pedestal device, so that it tracks the pedestal at every corner. It moved the figure from 0.217 to 0.214 LSB, because the error is the replica's slowness, not its current.
Still open. A replica with the mirror input's W/L at a tenth of its area would keep the voltage and settle ten times faster; its threshold offset against the long device must then be checked over corners.

## Duty cycle of the restored output
The load inverters trip above vdda/2 at typ_1p20V_27C and slow_1p32V_m20C, so the restored output is high 53.8 % and 54.2 % of the period against the 47 to 53 % bound (osc bench, schematic). Still open. A full-swing load inverter whose trip tracks vdda/2 is the planned fix, which also shortens the fixed delay per stage (about 1.5 ns now).

## Transient stalls at nA bias nodes
Transient runs of the whole front end stopped with 'timestep too small' at high-impedance nodes (ical, ibias, isch, sens, ithr, the restorer's footer diode, the ring's NAND output) at random times and corners. A 2 ns step limit, abstol = 1e-15, the Gear method and a replaced rhigh resistor each cleared some runs and not others (osc deck at typ_1p20V_27C, fast_1p32V_70C and slow_1p32V_m20C, six settings).
Likely cause, not proven: the default charge tolerance of 1e-14 C is larger than the whole charge of a 2 fF node, so the step control did not see these nodes, took steps that the Newton iteration could not close, and then fell to 1e-21 s.
Fix: chgtol = 1e-16 with abstol = 1e-15, reltol = 1e-4 and a 2 ns step limit, set in the configuration's spice options, the decks and the model's own runs. With a 10 ns limit instead, one of four corners still stalled (fast_1p08V_70C at 4.5 us), and with 2 ns it ran. The model's runs also retry a stalled run once with the Gear method.

## Restorer: a plain six-transistor Schmitt trigger
A standard six-transistor Schmitt trigger, starved at its header and footer, did not work here. The feedback devices held the internal node, and the input kicked the output node up to 1.9 V (block deck of the restorer at tt, 1.2 V, 27 C).
Fix: a starved input inverter followed by a regenerative pair whose keeper is limited by its own current sources to about 40 % of the input stage's current, which sets the hysteresis (203 mV at tt). At ss, -20 C with vdda at 1.08 V and vddd at 1.32 V the hysteresis is 78 mV against the 100 mV target, which is still open.

## Restorer: the trigger node is too slow once drawn
With the restorer and the edge detector drawn, the osc bench gives a duty cycle of 56.5 % at typ_1p20V_27C, against 53.8 % on the schematic (`signoff sim signoff/quiet_tally.toml osc --corner typ_1p20V_27C --samples 0`, with and without `--schematic`). A block deck of the restorer alone with a 3 MHz square input with 5 ns edges (tt, 1.2 V, 27 C) shows where the time goes. On the extracted restorer the trigger node y rises 26 ns after the input falls and falls 8 ns after it rises, against 2.3 ns both ways on the schematic. y is pulled by the starved header or footer against the starved keeper, a net current near 100 nA. On the schematic its fast edges come from the charge stored on hp and fn, which the input device shares onto y as it turns on. The drawn y carries about 4 fF of wiring, and 3 fF added to y on the schematic alone already stretches its rising delay from 2.3 to 12.9 ns in the same deck.
The first layout, with the trigger's PMOS and NMOS far apart in the row and every track above the tallest device, put 16 fF on y and gave 65.2 % in the same osc run. The trigger's devices next to each other and the tracks run low over the devices gave 6 fF, 58 ns of rising delay and 61.1 %. Taking the ties out from between them gave 5 fF, 42 ns and 58.6 %, and keeping the tracks beside y's empty gave the 4 fF and 56.5 % above.
Still open. The layout can't take y much lower, so the trigger needs a circuit change that keeps its edges fast with a few fF of wiring on y. None has been tried yet.

## Ring layout: coupled source nets
The first draft of the ring's layout script put the switched source nets t1, t2 and t3 on adjacent tracks, which run side by side along the whole interdigitated PMOS bias group. Magic extracted 32 to 35 fF between neighbours, about the size of a stage's MIM, and a block deck of the ring alone at 100 nA of iosc (typ_1p20V_27C) ran at 16.0 MHz with the stage nodes swinging only from 0.40 to 0.92 V. The schematic gives 3.13 MHz without CW1 to CW3 and 2.88 MHz with them in the same deck.
Fix: the stage nodes and the t, u, h and f nets of every stage get tracks with no neighbour. The extracted draft then runs at 2.98 MHz in the same deck. The ring is not drawn yet, so this holds for the draft of the first-cut ring only.

## Edge detector runs with the Gear method
With `method=gear`, runs of the edge detector alone and with the cosimulated logic stopped with 'timestep too small' at the clock's breakpoints (4.37 us into a run at tt). The trapezoidal method with reltol = 1e-4 and a 0.5 ns step limit ran every such deck to the end, so benches with the clock use it.

## Oscillator curve read during a preset transient
The first curve runs held preset high from the operating point to the enable at 0.5 us, as the logic does during reset. The operating point then had node X tied to its replica while the input current flowed, and the front end took many microseconds to recover, so the ring's period was still falling 1 % per period when it was measured. The model read 2.33 MHz at 90 nA where the whole circuit ran at 2.78 MHz, and the window bench missed by 7 edges at 90 nA (model/window.py at typ_1p20V_27C).
Fix: the curve runs, osc and power keep preset low, so their operating point holds the front end settled at its input current. In the whole circuit the logic's outputs are low at the operating point and preset rises only after the first clock.

## Oscillator linearity away from the typical corner
The osc_lin bench gives 0.19 % of full scale at typ_1p20V_27C but 0.67 % at fast_1p08V_70C against the 0.6 % row (`signoff sim signoff/quiet_tally.toml osc_lin --corner fast_1p08V_70C,typ_1p20V_27C`, schematic). The whole sign-off run of the same design then gave 1.83 % at fast_1p32V_70C, 1.45 % at slow_1p08V_m20C and 0.94 % at slow_1p32V_m20C, so the load inverters fall short at every corner but the typical one. The curve there is smoothly concave: its slope falls from 33 kHz/nA below 10 nA to 30.4 kHz/nA near 100 nA. That fits a fixed delay of about 15 ns a period, some 2.5 ns at each of the six stage transitions, against about 5 ns a period at typ. At the low supply and the fast corner the load inverters, starved from ithr, switch slowly.
Attempt 1, the first cut as it was drawn: 0.68 % at fast_1p08V_70C with 50 nA of load-inverter bias (osc_lin at that corner).
Attempt 2, twice the load-inverter bias (ithr at 100 nA) for shorter edges: the ring then ran at 3.87 MHz at 100 nA at fast_1p08V_70C, over the 3.6 MHz row, while the slow corners stayed near 2.4 MHz (osc at five corners). A larger MIM capacitor would bring the fast corner in but put the slow corners under 2.2 MHz, so the bias went back to 50 nA. The stalled run of that attempt gave no linearity figure.
Still open. The planned fix is a load inverter whose delay and trip point stay put over corner and supply, for example one with positive feedback from its output buffer, so that the bow and the spread of f100 over corners both shrink.

## Frequency spread over mismatch at the slow corner
At slow_1p32V_m20C one of 20 mismatch samples runs at 2.15 MHz at 100 nA, under the 2.2 MHz row, while the nominal corner gives 2.40 MHz and the next lowest sample 2.27 MHz (`signoff sim signoff/quiet_tally.toml osc --corner fast_1p08V_70C,slow_1p32V_m20C,slow_1p08V_m20C --samples 20`, stopped after 42 of its 63 runs, schematic). The ring's bias diode is a single 1u/4u device that each stage copies three times, so its threshold mismatch goes straight into every stage current.
Attempt 1: the bias diode, its copies and the NMOS starving pair at 2u/8u, the same W/L on four times the area. The ring then ran at 43 MHz at typ_1p20V_27C (osc at typ_1p20V_27C and fast_1p08V_70C), probably because each switch now dumps the charge of three wider source junctions into its stage node, so that the nodes jump through the trip point. This was not examined further, and the change was reverted.
Still open. A longer channel at the same width (1u/8u), which keeps the junctions and halves the diode's mismatch, or a bias diode of several repeated units with more copies per stage, are the next steps.

## Sensor pin error at the slow corner
The rgc bench puts the sens pin 13.2 mV from vcm at 100 nA at slow_1p32V_m20C, against the 10 mV that keeps the leak through the sensor's 100 MOhm under 0.1 nA (`signoff sim signoff/quiet_tally.toml rgc`, schematic; 7.2 mV at typ_1p20V_27C). The loop's DC gain there falls to 17 dB at 100 nA, and the amplifier's load is unbalanced by 1.5 % on purpose to feed its level diode, which probably adds a systematic offset. The ical loop's gain at the slow corners is only 3 dB, which leaves the ical pin 20 mV from vcm, or 0.02 nA through a 1 GOhm source.
Still open. A balanced load with the level path taken from a separate branch, and more gain at the slow corner, are the next steps.
