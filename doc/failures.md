# Design failures

Each note gives what failed, why, and what was done. Figures name the run that showed them.

## Mirror: wide-swing cascode with a fixed bias
A wide-swing cascoded NMOS mirror with one fixed cascode bias could not keep both devices saturated from 4 to 130 nA, because in weak inversion the needed drain-source headroom and the gate voltage both move with ln(I). A plain mirror instead was 14 to 27 % off (tt, 1.2 V, 27 C, a block deck of the mirror alone), because the sg13_lv NMOS shows strong drain-induced barrier lowering in weak inversion.
Fix: a self-cascode mirror (1u/20u below 20u/4u, gates tied to x), 1.4 % off at 2 nA and 0.09 % at 100 nA at tt.

## Limiter: drain-induced barrier lowering lets the current through
The series limiter (2u/2u, gate from a diode at 130 nA) holds iosc at 133 nA at ss but lets 182 nA through at tt and up to 200 nA at ff with 200 nA of input (block deck of the mirror with the ring's diode as load). The limiter sits in weak inversion, where DIBL gives it little output resistance. Above full scale X rises, the mirror's bottom device lifts the limiter's drain with it, and the current kept rising: 200, 233 and 235 nA at 0.2, 1 and 10 uA at fast_1p32V_70C (front end with the ring's bias diode at DC, probe deck). The over-range bench gave 5.65 MHz at 1 uA and 5.68 MHz at 10 uA there (`signoff sim signoff/quiet_tally.toml overrange --corner fast_1p32V_70C`, schematic).
Fix: the limiter, its twin and its bias diode at 4u/32u, in moderate inversion with a long channel. The same probe gives 131 to 176 nA over the five corners, and from 0.2 to 10 uA the current now rises by at most 1.7 nA (174.8 to 176.5 nA at fast_1p32V_70C). 8u/8u still let 19 nA through from 0.2 to 1 uA, and 2u/16u and 8u/32u behaved like 4u/32u. No cascode above the limiter was needed.

## Settling after the reference leaves node X
The settle bench (one switch from the 80 nA reference to open input, preset for 16 clocks, a guard of 32 clocks, then a frame of 700 clocks, against the same circuit held open) gave 0.21 LSB at fast_1p08V_70C and 0.15 LSB at typ_1p20V_27C against the 0.1 LSB budget (`signoff sim signoff/quiet_tally.toml settle`, schematic).
First attempt: the replica's source was made ten copies of the pedestal device, so that it tracks the pedestal at every corner. It moved the figure from 0.217 to 0.214 LSB.
Second attempt, a smaller or faster replica (settle deck at fast_1p08V_70C with the new limiter, probe runs): the replica's cascode at a tenth of its area gave 0.141 LSB, the whole replica at a tenth of its area 0.174 LSB, and a replica at twenty times the pedestal 0.139 LSB. The short replica devices also sit up to 10 mV off X's open level at the slow corner, against 1.5 mV for the long copies.
Cause: X's own gate charge. The mirror's cascodes (20u/4u) held most of X's capacitance, so X relaxed slowly after preset whatever the replica did.
Fix: the mirror's cascodes at 10u/2u, the same W/L at a quarter of the area, and the replica's cascode copies to match (100u/2u in ten fingers). The probe gives 0.047 LSB with the replica otherwise unchanged. The mirror's spread and its limit stayed where they were (0.64 to 0.81 % and 131 to 176 nA over the corners).

## Duty cycle of the restored output
The load inverters trip above vdda/2 at typ_1p20V_27C and slow_1p32V_m20C, so the restored output is high 53.8 % and 54.2 % of the period against the 47 to 53 % bound (osc bench, schematic). In a three-stage ring the output is high for two falls and one rise of the stage nodes, so any difference between rise and fall times shows in the duty. The load stage with copied bias and a weak input NMOS (0.2u/0.13u) puts the ring's own output at 46.6 to 51.1 % at 104 nA over the five corners (ring-alone deck); the restorer's share is in the osc bench figures.

## Transient stalls at nA bias nodes
Transient runs of the whole front end stopped with 'timestep too small' at high-impedance nodes (ical, ibias, isch, sens, ithr, the restorer's footer diode, the ring's NAND output) at random times and corners. A 2 ns step limit, abstol = 1e-15, the Gear method and a replaced rhigh resistor each cleared some runs and not others (osc deck at typ_1p20V_27C, fast_1p32V_70C and slow_1p32V_m20C, six settings).
Likely cause, not proven: the default charge tolerance of 1e-14 C is larger than the whole charge of a 2 fF node, so the step control did not see these nodes, took steps that the Newton iteration could not close, and then fell to 1e-21 s.
Fix: chgtol = 1e-16 with abstol = 1e-15, reltol = 1e-4 and a 2 ns step limit, set in the configuration's spice options, the decks and the model's own runs. With a 10 ns limit instead, one of four corners still stalled (fast_1p08V_70C at 4.5 us), and with 2 ns it ran. The model's runs also retry a stalled run once with the Gear method.

After the front end changed, the osc and power decks stalled again at typ_1p20V_27C, both at 2.12 us at the restorer's node y (`signoff sim signoff/quiet_tally.toml osc --corner typ_1p20V_27C --samples 0`, schematic). The same deck ran to the end with the Gear method (f100 3.035 MHz, duty 53.8 %) and with a 1 ns step in place of 2 ns (f100 3.035 MHz, duty 53.8 %), The shorter decks that hold the clock (3.8 us) kept their 2 ns steps and ran to the end at every corner, in all 100 mismatch samples of osc and in power (`signoff sim signoff/quiet_tally.toml osc --samples 20` and `power`, schematic). Two of those samples stalled in another way, with no operating point from scratch (gmin and source stepping failed), and started the transient far from the front end's levels. One of them ran at 3.43 MHz against 2.79 MHz nominal at slow_1p08V_m20C. The decks now set the pins and X to their levels with a nodeset, and both samples then found their operating point (2.83 and 2.21 MHz, probe reruns of the two samples).

## Restorer: a plain six-transistor Schmitt trigger
A standard six-transistor Schmitt trigger, starved at its header and footer, did not work here. The feedback devices held the internal node, and the input kicked the output node up to 1.9 V (block deck of the restorer at tt, 1.2 V, 27 C).
Fix: a starved input inverter followed by a regenerative pair whose keeper is limited by its own current sources to about 40 % of the input stage's current, which sets the hysteresis (203 mV at tt). At ss, -20 C with vdda at 1.08 V and vddd at 1.32 V the hysteresis was 78 mV against the 100 mV target. The note on the restorer's slow corner and duty below has the sizes that met it.

## Restorer: the trigger node is too slow once drawn
With the restorer and the edge detector drawn, the osc bench gives a duty cycle of 56.5 % at typ_1p20V_27C, against 53.8 % on the schematic (`signoff sim signoff/quiet_tally.toml osc --corner typ_1p20V_27C --samples 0`, with and without `--schematic`). A block deck of the restorer alone with a 3 MHz square input with 5 ns edges (tt, 1.2 V, 27 C) shows where the time goes. On the extracted restorer the trigger node y rises 26 ns after the input falls and falls 8 ns after it rises, against 2.3 ns both ways on the schematic. y is pulled by the starved header or footer against the starved keeper, a net current near 100 nA. On the schematic its fast edges come from the charge stored on hp and fn, which the input device shares onto y as it turns on. The drawn y carries about 4 fF of wiring, and 3 fF added to y on the schematic alone already stretches its rising delay from 2.3 to 12.9 ns in the same deck.
The first layout, with the trigger's PMOS and NMOS far apart in the row and every track above the tallest device, put 16 fF on y and gave 65.2 % in the same osc run. The trigger's devices next to each other and the tracks run low over the devices gave 6 fF, 58 ns of rising delay and 61.1 %. Taking the ties out from between them gave 5 fF, 42 ns and 58.6 %, and keeping the tracks beside y's empty gave the 4 fF and 56.5 % above.
The layout can't take y much lower. Resizing the starving copies fixed it without a circuit change, because a wide header stores enough charge on hp to lift y at once (see the next note).

## Restorer: hysteresis at the slow corner and the restored duty
The drawn first-cut restorer had 72.5 mV of hysteresis at slow_1p08V_m20C against 100 mV (166.5 and 268.1 mV at typ_1p20V_27C and fast_1p32V_70C, `signoff run signoff/qt_schmitt.toml`). With the ring's load stage on copied bias and both cells drawn, a probe copy of the osc deck put the restored duty at 51.7, 56.2, 54.0, 49.7 and 47.5 % at typ_1p20V_27C, slow_1p08V_m20C, slow_1p32V_m20C, fast_1p08V_70C and fast_1p32V_70C, against 49.5, 51.1, 50.3, 48.5 and 46.5 % for the ring's own output in the same runs.
Cause: both trips were set on the input NMOS M6. The upper trip is where M6 carries the header's current plus the PMOS keeper's, and the lower one where it carries the header's less the NMOS keeper's. The PMOS keeper was small, and at 1.08 V and -20 C the 0.3u input PMOS was no longer fully on at the upper trip, so the two trips sat at 0.543 and 0.471 V. The NMOS copies also run far above their width ratio through the narrow-width effect: a DC probe with the drains at vdda/2 puts a 4u/4u NMOS copy of the 1u/4u diode at 6.0 to 8.7 times its current over the five corners (8u/4u at 16 to 26), while the PMOS copies stay near their ratio (8u/4u at 6.3 to 7.0). The 1.8u NMOS keeper therefore came close to the 4u PMOS header, and y rose 16 to 26 ns after the input fell against 5 to 8 ns for its fall.
Attempts, each in a block deck of the restorer alone with the first layout's wiring added (slow triangle as in the hysteresis bench, and a 3 MHz square through a copy of the ring's output inverter), then a probe copy of the osc deck:
1. M5 at 1u/0.13u and M6 at 0.15u/1u: 194, 127 and 301 mV (typ, slow_1p08V_m20C, fast_1p32V_70C), but y rose 24 to 35 ns late and the restorer alone added 5 to 8 % of duty.
2. The header at 8u alone: y rose within 1 ns, but with header and keeper above the footer the upper trip moved to the PMOS side, 46 mV at slow_1p08V_m20C and 579 mV at fast_1p32V_70C.
3. Every starving copy doubled (header and footer 8u, keepers 3.6u): 140 to 144 mV at the three corners, but at slow_1p32V_m20C the NMOS keeper outran the header and the output never returned on the triangle.
4. Header and footer 8u, NMOS keeper 2.7u, PMOS keeper 6u, M5 and M6 as in attempt 1, M8 at 0.3u: 154, 123 and 187 mV, and 49.4, 52.5, 51.0, 47.7 and 46.1 % in the osc probe, under 47 % at fast_1p32V_70C.
5. The same with M8 at 0.45u, M9 at 0.3u and M14 at 0.3u/0.5u: 49.8, 52.5, 51.3, 48.3 and 46.8 %.
Fix: the header at 9.5u, the NMOS keeper at 3.15u and M8 at 1u/0.13u, the rest as in attempt 5. Both trips stay on M6 (0.52 and 0.39 V at slow_1p08V_m20C on the schematic), and the header's drain charge lifts y within a few ns, so y no longer sets the duty. The strong M8 makes y rise further before w falls, which delays the falling output most at the fast corners, where the ring's own duty is lowest. `signoff run signoff/qt_schmitt.toml` gives 174.8, 127.8 and 231.6 mV, and the osc bench at the five corners (`signoff sim signoff/quiet_tally.toml osc --samples 0`, the corners named with --corner) gives 50.1, 52.2, 51.5, 48.9 and 47.6 % with both cells drawn. The margin to 53 % at slow_1p08V_m20C and to 47 % at fast_1p32V_70C is under 1 %, so the duty must be run again once the ring's layout changes its output.
Note that qt_core feeds the restorer more isch than the hysteresis bench's 50 nA, about 60 nA at typ_1p20V_27C and 80 nA at fast_1p32V_70C (the isch node's voltage in the osc deck against the diode's curve). A block deck with an ideal 50 nA source therefore read the duty at fast_1p32V_70C 1.4 % high. The sweeps for the fix replayed the ring's recorded output into the restorer instead, with isch from a copy of the bias block's mirror, and matched the osc probe within 0.02 %. On the triangle, the drawn restorer keeps 119 to 317 mV at all five corners with isch from 40 to 80 nA.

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
Attempt 3, a keeper and then a feedback capacitor on the load inverter (ring-alone deck): the keeper left the stage delay near 20 ns at 100 nA and typ_1p20V_27C went from 0.30 to about 1.3 %. An 8 fF capacitor from each buffer output back to its node gave 1.67 % at fast_1p32V_70C and 1.83 % at slow_1p08V_m20C, because the kick comes only once the buffer has moved.
Attempt 4, strong inputs with headers and footers of 5 to 45 copies of 4u/4u from ithr: slow_1p08V_m20C fell to 0.09 to 0.30 %, but fast_1p32V_70C stayed at 0.46 to 1.81 % at a ring current of 3.5 to 11.8 uA.
Fix: the load inverter keeps strong inputs (0.8u/0.13u and 0.2u/0.13u, no series diode), and its header and footer are copies of pb and nb (6u/4u each), so every current in it scales with iosc and its delay scales as 1/iosc. In the ring-alone deck (iosc 6 to 104 nA) this gives 0.23 % at fast_1p32V_70C, 0.45 % at fast_1p08V_70C, 0.23 % at typ_1p20V_27C, 0.10 % at slow_1p08V_m20C and 0.09 % at slow_1p32V_m20C, against 2.25, 0.30 and 1.44 % for the first cut in the same deck. Two variants failed. Header and footer built from exact 1u/4u units (six fingers each) gave 0.09 % at fast_1p32V_70C but 2.44 % at typ_1p20V_27C, because with equal limits the inverter's trip is left to the small difference of the two. Footers of 10 to 14 units instead gave 0.50 to 0.57 % at fast_1p32V_70C. The single 6u NMOS footer is about twice six units through the narrow-width effect, which keeps the trip defined by the input NMOS at every corner.

## Frequency spread over mismatch at the slow corner
At slow_1p32V_m20C one of 20 mismatch samples runs at 2.15 MHz at 100 nA, under the 2.2 MHz row, while the nominal corner gives 2.40 MHz and the next lowest sample 2.27 MHz (`signoff sim signoff/quiet_tally.toml osc --corner fast_1p08V_70C,slow_1p32V_m20C,slow_1p08V_m20C --samples 20`, schematic, which ended after 42 of its 63 runs and gave no figures for the rest). The ring's bias diode is a single 1u/4u device that each stage copies three times, so its threshold mismatch goes straight into every stage current. A deck of the ring alone, fed by an ideal sink at pb, gives 4.6 % sigma on f at 104 nA over 12 seeds at that corner.
Attempt 1: the bias diode, its copies and the NMOS starving pair at 2u/8u, the same W/L on four times the area. The ring then ran at 43 MHz at typ_1p20V_27C (osc at typ_1p20V_27C and fast_1p08V_70C). The same change in the ring-alone deck runs at 41.7 MHz at 100 nA, with the stage nodes swinging only between 0.52 and 0.82 V. Each time a switch closes, the node jumps 0.37 V towards its new ramp (0.10 V with 1u/4u). While a switch is open, the drain node of its starving copies sits at the rail with the copies in triode, and the channel charge of those long devices is shared into the stage node when the switch closes. It is the channel, not the source junctions: 1u/8u (same width and junctions as 1u/4u) gives a 0.25 V jump and 3.7 MHz. With a jump that large, the node crosses the load stage's trip at once, and the ring locks into a mode of about six load-stage delays a period with small swings. Copies of 4u/4u fail the same way (10 to 20 MHz).
Attempt 2: a longer bias diode than its copies (2u/8u or 4u/16u against 1u/4u copies, same W/L) keeps the copies small but moves f at 100 nA by 13 to 50 % over the corners, and a wider one (4u/4u against 1u/4u) by 26 % at typ_1p20V_27C (ring-alone deck), through the short-channel and narrow-width effects. Diode and copies must share W and L.
Fix in this cut: the NMOS reference is four repeated 1u/4u units at four times iosc, which brings the ring-alone sigma to 3.1 % at slow_1p32V_m20C (12 seeds). Still open: the single pb diode is the largest term. It must match the preset replica's density in qt_bias, and more pb units would need proportionally more copies, whose drain charge brings back the small-swing mode.

Terms of the spread, split on the ring alone (ring_alone deck's circuit, schematic, slow_1p32V_m20C, 12 seeds, the kit's mismatch switched off with mm_ok=0 on every device outside the group, probe runs on commit 4964465): every device 2.11 %, the pb diode alone 2.02 %, the nb reference (its four PMOS copies and four NMOS diodes) 1.81 %, the stages' starving copies 1.04 %, the load stages' headers and footers 0.12 %, and the switches, load inputs and buffers 0.25 %. The pb diode is the largest term, since every PMOS copy follows it and every NMOS copy follows it through the nb reference.
Fix in the second cut: the pb diode as two strings of two 1u/4u units in series. Each string is a 1u/8u device made of units, and the two strings in parallel have one unit's W/L on four times its area, so the diode's own mismatch halves while its units, and the copies, stay 1u/4u. The pb term falls to 1.02 % (12 seeds) and the whole ring's spread from 2.58 to 1.88 % (30 seeds each, same probe). Nominal f of the ring alone moves by +0.1, +0.5, +0.6, -0.4 and -0.4 % at typ_1p20V_27C, slow_1p08V_m20C, slow_1p32V_m20C, fast_1p08V_70C and fast_1p32V_70C, because the series units track one another as one longer device would.
With the ring drawn and extracted, the osc bench over the sign-off seed's 20 samples gives 2.23 % at slow_1p32V_m20C (mean 2.379 MHz, lowest 2.252 MHz, mean less 3 sigma 2.219 MHz), 2.05 % at slow_1p08V_m20C and 2.15 % at fast_1p32V_70C, against 2.87, 2.41 and 2.66 % at 4964465, and 2.19 % over seed 20261225's 30 samples at slow_1p32V_m20C (`signoff sim signoff/quiet_tally.toml osc --corner NAME --samples 20`, and `--samples 30 --seed 20261225`, commit d463017). Mean less 3 sigma is back inside the window, but sigma is still over the 2.0 % of the margin table, so RD-4 stays open. The nb reference is the next term.
Not kept, on the same probe with the composite pb diode: the four nb diodes as 2 by 2 composites of 1u/4u NMOS units gave 1.71 % (30 seeds) and moved f by +1.1 to +4.2 % over the corners, since the upper NMOS unit of each string sits above vss. Two PMOS copies into two such composite diodes, which would save 0.2 uA at full scale, gave 1.94 %. Neither gain is worth a second change of the reference while the mirror adds about 0.9 % in quadrature.

## Operating point lost in one mismatch sample
With seed 20261225, the sample that signoff names 612250019 found no operating point at slow_1p32V_m20C (gmin and source stepping failed), ngspice started the transient from its transient fallback with X at 0.23 V, and the ring ran at 0.16 MHz (`signoff sim signoff/quiet_tally.toml osc --corner slow_1p32V_m20C --samples 30 --seed 20261225`, commit 4964465). A probe copy of the osc deck that runs only the operating point and 2 ns (the kit's mismatch models at `.option seed=612250019`, extracted ring of 4964465) shows the same failure.
Cause: the osc and power decks' nodesets, fitted to two samples of the sign-off seed on an earlier front end, start Newton far from this sample's levels (X at 0.40 V here against the nodeset's 0.30 V, fol_r at 0.32 V against 0.40 V). Without any nodeset the same sample reaches its operating point through gmin stepping, and so do the 20 samples of the sign-off seed at both slow corners. A nodeset on ical alone, or on X alone, is enough to make it fail. Newton's trouble lies in the nodes that carry no current at all. An AC probe of the converged point puts 570 GOhm on the selector's NOR node between two off PMOS devices (nor_s), 100 GOhm on the edge detector's x3_up and 17 GOhm on the idle dump diode (dump_s and dm_s), against at most 40 MOhm on any node that carries current. Dynamic gmin stepping reaches 1e-12 S and then fails at its last step, where the shunt is taken away, which is what such nodes do once leakage is their only conductance. One 1 TOhm resistor placed on such a node, or on some other nodes, also rescued this sample, so single-node probes could not single out one node: any change to the matrix moves Newton's path.
Fix: every deck, and every deck that model/sim.py writes, starts with a 1e-14 S floor on every node (`.option gshunt=1e-14`), a hundredth of the weakest node's own conductance and 0.4 fA at X, and the osc and power decks drop their nodesets. ngspice's transient fallback is switched off in every deck (`optran 1 1 1 0 1u 0`), so a run without an operating point now fails with 'simulation(s) aborted' instead of running from a wrong start. The rgc deck keeps its nodeset, which steers away from a false solution with the ical pin above vdda in the nominal circuit, not from a sample.
With this start the probe reached its operating point in every sample of seeds 20261225, 1 and 2 (30 each) at slow_1p08V_m20C, slow_1p32V_m20C and fast_1p08V_70C, 270 runs, both on the extracted ring of 4964465 and on that of d463017. The sign-off runs are in the mismatch seeds record (Mismatch seeds).

## Mirror spread from the limiter pair
The mirror's share of the f100 spread was measured as sigma over mean of iosc at 100 nA, 20 fixed seeds per corner, on a DC deck of the front end with the ring's bias diode as load (probe deck). The first cut gave 4.69 % at typ_1p20V_27C, 6.86 % at slow_1p08V_m20C, 6.52 % at slow_1p32V_m20C, 3.25 % at fast_1p08V_70C and 2.91 % at fast_1p32V_70C, with single samples up to 125 nA, against about 1.5 %.
First attempt: the mirror's bottom devices at 3u/60u, nine times the area. No change (6.94 % at slow_1p08V_m20C), so they were not the source.
Cause: the limiter and its twin (2u/2u, 4 um2) sit in series with the bottom devices, and at 100 nA they already carry three quarters of their limit, so their mismatch moves the bottom devices' sources.
Fix: the limiter pair at 4u/32u, which the limiter needed anyway. 8u/8u gave 1.54 %; 4u/32u gives 0.72, 0.78, 0.81, 0.64 and 0.68 % at the five corners in the order above.

## Sensor pin error at the slow corner
The rgc bench put the sens pin 13.2 mV from vcm at 100 nA at slow_1p32V_m20C, against the 10 mV that keeps the leak through the sensor's 100 MOhm under 0.1 nA (`signoff sim signoff/quiet_tally.toml rgc`, schematic; 7.2 mV at typ_1p20V_27C). The loop's gain there fell from 28.7 dB at 10 nA to 16.9 dB at 100 nA, and the ical loop had 3 dB at both slow corners.
Cause: the cascode's gate must sit at 0.6 V less its Vsg, 0.32 V at 100 nA at the slow corner, while the amplifier's tail sits at 0.18 V. The input device was left with 0.14 V, out of saturation. The rest level of the output (a diode on the tail fed by a 1.5 % skew of the load) was also 0.12 to 0.28 V from the level that the cascode needs, so the error at 1 nA reached -16.5 mV at fast_1p08V_70C.
Fix: a source follower between the amplifier's output and the cascode gate, so that the output sits a Vgs higher, a balanced load with the level diode fed from its own branch, and the input pair in weak inversion (8u/8u). The gain resistor now sits outside qt_rgc on the sensor loop only.
Attempts on the way, all probe decks of the rgc bench at the five corners:
- A 10u/1u follower had almost no Vgs at ff 70C (gate 0.520 V, output 0.521 V), so the output sank back onto the tail there. The follower is now 1u/4u.
- The operating point found a false solution at slow_1p32V_m20C, with the ical pin at 1.6 V and vcm sourcing 6.8 uA. A 2 ms transient from the supply ramp settled normally (sens at 0.6028 V), so the bench now sets the pins and X to their levels with a nodeset. In one of 20 mismatch samples there (seed 2) the operating point still failed, gmin and source stepping included. With abstol at 1e-13 in the rgc deck alone it closes, and the nominal figures do not move in the fourth digit (`signoff sim signoff/quiet_tally.toml rgc --corner slow_1p32V_m20C --samples 20`, and a probe of seeds 0 and 2).
- The ical amplifier with the gain resistor lost its gain (12 to 17 dB at fast) as soon as its output sat a few tens of mV from the level node, because at a 10 nA tail the resistor's current is a sizeable part of the tail. Without the resistor it runs at its own output resistance (30 to 33 dB).
- A Miller capacitor from the ical pin to the amplifier output in place of the MIM to ground gave no margin at all.

## Ring layout: the extracted ring runs slow
The drawn ring passes DRC and LVS, but alone at 100 nA of iosc it runs 16 to 19 % slower on its extracted netlist than on its schematic with CW1 to CW3: 2.26 against 2.68 MHz at typ_1p20V_27C, 1.95 against 2.25 MHz at slow_1p32V_m20C and 2.17 against 2.65 MHz at fast_1p32V_70C (ring_alone deck; `signoff run signoff/qt_ring.toml` for the extracted figures at its three corners, probe runs of the same deck for the rest). The ring's own f100 row is missed at fast_1p32V_70C, and with all three cells drawn the osc bench gives 2.04 MHz at slow_1p32V_m20C against the 2.2 MHz of osc_f100 (`signoff sim signoff/quiet_tally.toml osc --corner typ_1p20V_27C,slow_1p32V_m20C --samples 0`).
Cause: each stage node carries 6.1 to 6.6 fF of extracted wiring against the 2.5 fF estimate, and the load outputs y and the stage outputs a add delay of their own. With groups of the extracted capacitances taken out of the netlist (typ_1p20V_27C, probe runs) the ring runs at 2.83 MHz without the wiring of n1 to n3, 2.47 MHz without that of y1 to y3, and 2.52 MHz without the couplings of a1 to a3 to other signal nets, against 2.26 MHz as extracted. About 1 fF of each node's wiring is the kit's cap_cmim cell as Magic extracts it.
Attempts, all at typ_1p20V_27C on the extracted ring alone:
- The draft as found, with the stages in order, the MIM between the PMOS and NMOS halves of each stage and only the stage nodes and source nets on quiet tracks: a1 coupled 26 fF into pb and 17 fF into a3, and the ring ran at 1.97 MHz.
- Every switching net on a quiet track, and stage 3 placed between stages 1 and 2 so that a1 stays short: 2.16 MHz.
- A gap between each switch and its load device, away from the stage node's columns: 2.19 MHz.
- The MIM after the load stage's NMOS, so that y no longer crosses it: 2.26 MHz. Three free tracks around a1 to a3 in place of one gave the same figure on a taller cell, so they were not kept.
The layout leaves little to take off the stage nodes, so the MIM must shrink with the schematic. With mim_side and the schematic's cap_cmim both at 4.2 um the extracted ring gives 2.52, 2.19 and 2.90 MHz at typ_1p20V_27C, slow_1p32V_m20C and fast_1p08V_70C, and at 4.3 um 2.43, 2.11 and 2.81 MHz (probe runs). At 4.0 um it gives 2.72, 2.37 and 3.12 MHz, close to the 2.68, 2.25 and 3.22 MHz of the schematic as it stands with CW1 to CW3.
Fix: mim_side and the schematic's cap_cmim at 4.0 um, so that the extracted stage node holds about what the schematic's 4.5 um MIM and estimated wiring held. The crossings later moved it to 4.1 um (see the note on the oscillator frequency at the crossings).

## Oscillator linearity on the extracted core
With the ring, the restorer and the edge detector drawn and extracted, osc_lin at slow_1p08V_m20C gives 0.612 % against the 0.6 % row (`signoff sim signoff/quiet_tally.toml osc_lin --corner slow_1p08V_m20C --samples 0`, f from 0.176 MHz at 2 nA to 2.914 MHz at 100 nA). The curve is smoothly concave: its slope falls from about 0.285 to 0.270 MHz per 10 nA between 2 and 100 nA, with the best-fit residual at -0.33 % at 2 nA, +0.4 % from 40 to 60 nA and -0.6 % at 100 nA. The mirror is not the cause: a DC probe of the same extracted front end at that corner, with the ring stopped and its bias current measured, keeps iosc within 0.044 % of its best-fit line from 2 to 100 nA. The ring alone on the schematic bent 0.10 % at that corner (see the note on the oscillator linearity away from the typical corner), so the drawn ring adds most of the bend. A fixed delay of about 8.6 ns a period, some 1.4 ns at each of the six transitions that does not scale with 1/iosc, would give this slope change; the minimum-size inverters that drive the switches and the extracted wiring of a and y are the candidates, and a copy ratio of the starving sources that falls as their Vgs rises towards their drains' level is another (RR-3).
Attempt 1, the drawn ring as merged, with every switching net on a quiet track: 0.612 % at slow_1p08V_m20C (the run above).
Attempt 2, the supply tracks routed right after the switching nets (qt::shield in layout/place.tcl), so that vdda and vss lie between the switching nets and pb and nb: 0.599 % in the same run, met by less than 0.001 %.
Attempt 3, the stage MIM at 4.1 um instead of 4.0 um with the shields of attempt 2, to centre f100 over the crossings: 0.635 % at slow_1p08V_m20C and 0.540 % at fast_1p32V_70C (`signoff sim signoff/quiet_tally.toml osc_lin --corner slow_1p08V_m20C,fast_1p32V_70C --samples 0`). The larger capacitor should shorten the fixed delay's share of the period; that the bend grew instead suggests that the remaining term is not a plain fixed delay, or that the re-routed wiring moved it.
The CI run on a clean clone of commit 0f6b854 gave the same figures for attempt 3 (0.635 % at slow_1p08V_m20C, 0.540 % at fast_1p32V_70C, 0.175 to 0.382 % at the other three corners). The extracted netlist of that run puts 10.7, 23.7 and 16.8 fF of wiring on the switch drives a1, a2 and a3 (a2 has 11 fF to the vdda shield beside it), which the minimum inverters (0.3u/0.15u) drive in a time that does not scale with iosc: this is the most likely part of the fixed delay. Larger drive inverters would shorten it but draw crowbar current from the slow y edges, several uA at the widths needed, so shorter a routes or a drive whose current follows iosc are the candidates for the next layout.
The design keeps attempt 3, because with 4.0 um f100 leaves the window at a crossing (next note), while the two linearity figures are 0.036 % apart. The row stays in the open items with the figure of the last whole CI run. A fix at the cause needs a stage whose trip does not move with iosc or whose starving copies see their diodes' drain level, a change of the ring's topology that goes through a design review first.

Resolved without a change of the ring: once every frequency was timed after the ring had settled (the note on it below), osc_lin gave 0.577 % at slow_1p08V_m20C and 0.111 to 0.415 % at the other corners in the sign-off run of commit 68a6fe3. The early timing had read low currents, whose settling is slowest, further off than high ones, and so added to the bend. With the selector's minimum switches (note below) the figures are 0.571 % at slow_1p08V_m20C, 0.551 % at fast_1p32V_70C and 0.154 to 0.352 % elsewhere (`signoff sim signoff/quiet_tally.toml osc_lin` at the five corners, in two runs), so the row is met with 0.03 % to spare and leaves the open items.

## Oscillator frequency at the crossings
With the stage MIM at 4.0 um, `make crossings` put f100 at 3.621 MHz at ss_1p08V_70C_bcs (slow MOS hot at the low supply, MIM at its low end), over the 3.6 MHz of osc_f100, and 2.420 MHz at ff_1p32V_m20C_wcs. The five sign-off corners gave 2.48 to 3.25 MHz, and the 20 mismatch samples at slow_1p32V_m20C 2.404 to 2.542 MHz, a sigma of 1.83 % (`signoff sim signoff/quiet_tally.toml osc --corner slow_1p32V_m20C --samples 20`). The ring's f100 falls about 20 % from 1.08 to 1.32 V, since each stage node ramps to a trip that follows vdda.
Fix: the stage MIM at 4.1 um in the layout script and the schematic, which lowers f100 by about 3.5 %: 2.33 to 3.47 MHz over the six crossings and 2.38 to 3.14 MHz over the five sign-off corners (osc at the five corners and at the six crossings). With the mismatch sigma above, the lowest of 20 samples at slow_1p32V_m20C should fall near 2.31 MHz.

## Power at typical
The power bench gives 3.84 uW on vdda at typ_1p20V_27C with the three cells drawn (`signoff sim signoff/quiet_tally.toml power --corner typ_1p20V_27C --samples 0`), inside the specification's 4 uW but over the 3 uW that keeps a margin. A copy of that run with a 0 V source in each block's vdda gives the split at 100 nA: ring 1.79 uA, sensor loop amplifier 0.61 uA, bias 0.39 uA, restorer 0.36 uA, ical loop amplifier 0.05 uA and selector 2 nA, of 3.20 uA in all. The plan budgeted 0.93 uA for the ring. Its nb reference now runs four units at four times iosc (0.4 uA at full scale, for RV-2), the starving copies charge and discharge each node at three times iosc, and the load stage's 6u/4u header, a copy of pb at about six times iosc, carries crowbar current for much of each slow ramp.
Attempt 1, the load stage's header and footer at 4u/4u: 3.40 uW at typ_1p20V_27C with the restorer drawn, but osc_lin on the ring-alone deck rose to 0.29 % at typ_1p20V_27C and 0.41 % at fast_1p32V_70C, against 0.23 % for both with 6u/4u, and linearity has no margin left once the ring is drawn (previous notes), so it was not kept.
Still open. The split shows that 3 uW needs about 0.7 uA less in the ring. A load stage without crowbar current, or fewer nb units with a lower-mismatch pb diode, is a change of topology for a later design review.
Attempt 2: with the ring drawn as blocks (commit 3b6e5db), the ring alone drew 1.61 against 1.69 uA at typ_1p20V_27C and 100 nA (probes on the extracted ring from an ideal sink), 0.51 uA of it in the pb and nb reference, 0.44 uA in the load stages' headers, 0.34 uA in the starving copies and 0.33 uA in the drive inverters. Headers at 4u/4u saved only 0.08 uA there. The drive PMOS at 0.6u (commit 8174c45), kept for linearity, takes back about 0.16 uA. On commit e3ca3a1 the power bench gives 3.878 uW (`signoff sim signoff/quiet_tally.toml power --corner typ_1p20V_27C --samples 0`), and a copy of that run with a 0 V source in each block's vdda gives ring 1.824 uA, sensor loop amplifier 0.606 uA, bias 0.388 uA, restorer 0.360 uA, ical loop amplifier 0.052 uA and selector 2 nA, of 3.232 uA.
Attempt 3: the direct drive of the note on the stage delay (its attempt 3, commit 3401de7), which drops two of the three drive inverters, brought the ring to 1.725 uA and the power bench to 3.816 uW, still over 3.0 uW, and it broke the duty, so it was reverted.
Still open at 3.88 uW in the CI run of commit 1431321. 3.0 uW needs about 0.7 uA less, more than the ring's load stages and drives can give at their present sizes; the sensor amplifier's 0.61 uA is set by the noise row, and the nb reference's 0.4 uA by the spread.

## Run time of the whole-circuit runs
The CI run on a clean clone of commit 0f6b854 took 39 min 31 s on 8 cores and 299 minutes of CPU, against 30 minutes and 200 core-minutes, and `make sim` took 8 min 27 s and, in a second run, 10 min 12 s on the idle machine against 6 minutes. In both, the window bench's whole-circuit runs set the time: at typ_1p20V_27C on the schematic the run at 90 nA took 506 s and the one at 10 nA 309 s, each alone on a core, for 17 us of the whole circuit. The 10 nA run holds 70,641 time points, 84 % of them within 4 ns of a clock edge, where the steps fall to a few ps while the edge detector's flip-flops switch; at 90 nA each extra ring edge costs about 530 more points.
Probes, each 3 us of the same 10 nA deck at typ_1p20V_27C (38.8 s as it stands): reltol 1e-3 instead of 1e-4 gave 22.4 s; chgtol 1e-15 instead of 1e-16 gave 29.0 s; abstol 1e-12 with chgtol 1e-14, the defaults, 16.8 s; ngspice's KLU solver 39.7 s. The tolerances were set to end the transient stalls (see the note on them), so none was changed without a run of every bench over the mismatch samples.
Attempt 1: start each whole-circuit run with node X and pb at the levels of an operating point with the sensor on X, release reset after one clock, and load a first frame of 32 clocks before the counted one, so that 10.6 us replace 17 us. In `make sim` the run at 90 nA still took 460 s, since its ring edges, not its clock edges, set its time, and the count came out 50 against a prediction of 52 (52 and 52 with the 128-clock settling frame), so the ring had not settled as the model's runs had. It was not kept.
Attempt 2, kept: reltol 1e-3 in the whole-circuit runs alone, the oscillator runs of the model's curve keeping 1e-4. In `make sim` the counts came out 8, 29 and 52 against predictions of 8, 29 and 52 (7, 29 and 52 with 1e-4, the 10 nA frame opening right at a ring edge), and the runs took 235, 298 and 389 s. The CI run on a clean clone of commit 13bc7ec then took 30 min 37 s and 228 minutes of CPU, with count_err at most 1 at every corner.
Attempt 3: chgtol 1e-15 on top of attempt 2 cut the runs to 178, 238 and 287 s, but at 90 nA the logic strobed 255: the edge detector gave two pulses on consecutive clocks, which the logic takes as an over-range, so chgtol stays at 1e-16.
Still open, 37 s and 28 core-minutes over. The next step is to split the whole-circuit cost, for example by running the 10 nA case, which the clock dominates, with a shorter settling frame once X starts at its level, and to look at why a ring edge costs several hundred time points.
Attempt 4, not kept: ngspice cuts the truncation tolerance trtol from 7 to 1 in any run that holds an XSPICE 'A' device, and the cosimulated logic's bridges are such devices; its log says 'Reducing trtol to 1 for xspice 'A' devices'. Probes of 3 us of the window bench's 10 nA deck at typ_1p20V_27C (extracted core, each alone on a core): as it stood, 8990 time points and 31.8 s; without the logic, 4562 points and 16.2 s; with one adc_bridge on a static node and no other logic, 31.5 s; with `.option xtrtol=7`, which sets trtol back to 7, 4547 points and 13.4 s; with xtrtol 7 and sign-off's reltol of 1e-4, 34.8 s. The bridges' and d_cosim's delays (1 ps against 100 ps) and the clock's edges (0.1 ns against 1 ns) changed little. With xtrtol 7 and reltol 1e-3 in the whole-circuit runs, the CI run on a clean clone of commit 4ea5046 ended SIGNOFF PASS in 29 min 11 s and 193 minutes of CPU, with the same window counts as before on the extracted core. But the same window bench on the schematic (`signoff sim ... --corner typ_1p20V_27C --schematic`, commit edc6821) read 255 at 10 and 90 nA against 8 and 52 edges in the waveform, and 28 against 29 at 50 nA. Saving the edge detector's nodes in the 90 nA run showed why: ngspice stepped over a rising restored edge in one step of 1.3 ns while the clock was low, the trapezoidal rule overshot the rails, and the first flip-flop's slave latch flipped with it, so one edge gave a pulse that spanned the next clock edge. On the same 90 nA deck, trtol 7 with reltol 1e-3, 3e-4, or with a 0.1 or 0.2 ns clock edge, and trtol 3, all miscounted; trtol 7 with a 0.5 or 1 ns step limit ended early without an error message, for a reason not looked into; trtol 2 and trtol 1 with reltol 1e-3, and trtol 7 with reltol 1e-4, counted 52, the last taking longer than trtol 1. The whole-circuit runs therefore keep trtol at 1 and reltol at 1e-3, and the window bench on the extracted core (typ_1p20V_27C) and `make sim` on the schematic count 6, 23, 40 and 8, 29, 52 edges again, the logic's counts equal to the edges in the waveform.
The same probe showed a race in the bench's interface to the logic: the clock's bridge fires at the first time point past the clock's crossing, and a late one can fall after the edge detector's output has changed, so the logic would take the new value. The edge detector's output now reaches the logic through a bridge of its own with a 5 ns delay, so the logic always takes the value from before its clock edge, as its flip-flops do.
Attempt 5, a probe not kept: chgtol 1e-15 in the osc deck, with sign-off's reltol of 1e-4 throughout. At typ_1p20V_27C its 21 runs took 18 % less CPU, but one of the 20 mismatch samples stalled with a timestep too small at slow_1p08V_m20C (node ical, 1.07 us) and one at slow_1p32V_m20C (node sens, 1.66 us), so the osc deck keeps chgtol 1e-16.
Still open: the CI run on a clean clone of commit 092cdd2, with trtol at 1 in the whole-circuit runs and the oscillator runs' two savings (the note on the oscillator frequency read before the ring had settled), took 40 min 52 s and 247 minutes of CPU, against 279 on commit fbd78c6. The 18 whole-circuit runs take 84 of those minutes and the 100 mismatch runs of the osc deck most of the rest. Not yet tried: a load in place of the held edge detector in the oscillator runs (a probe without it took 16 % less at typ_1p20V_27C), a shorter settling frame before the counted one, and a logic model that leaves ngspice's trtol alone.
How sign-off packs the runs, read from its sources and its help. `signoff run` lists every run (bench, corner and sample) that the rows need, in the order of the rows, the locked file's first and ours after it, and starts them in that order on a pool of as many threads as -j (all cores by default, 8 in CI). Each run holds one core, whatever it starts inside, and a bench's `minutes` is only the time-out of one run. So CI starts the window bench at the five corners and three osc runs, then the other 102 osc runs, osc_lin, model, power, rgc, startup, the logic bench, the reset test and the flow, and the runs of our own rows last. The model's command benches each run QT_JOBS (3) ngspice processes inside their one core, so the machine is oversubscribed at the start. The convert bench, whose row was our last, began about 17 minutes in, and its whole-circuit runs, 11 to 14 minutes each, ended the spec checks.
The spec checks were estimated, not run, by a list schedule of that pool on 8 cores shared equally by the running processes, with each run's CPU time from the bench totals of the CI run of commit 092cdd2, split between currents as the runs on this machine split (window 172, 200 and 233 s at 10, 50 and 90 nA, convert 560, 670 and 770 s, osc 30 s, osc_lin 26 s, model 22 s a run, the flow 390 s on each of two cores). It gives 33.9 minutes and 212 core-minutes for that CI run, whose spec checks took 36.6 minutes, so it runs about 8 % short. Three changes were made. The window bench's held-clock settling (the note on the window count taken before the ring had settled) costs no more CPU than the runs it replaced, and it should take about 5 % off the convert bench's runs, whose first frame shrinks from 64 clocks to 16. The convert bench's row now comes first among ours, so it starts before the 46 runs of rgc, settle and overrange, and its six block runs go side by side. The estimate then gives 32.6 minutes, and with the osc deck's shorter runs (about 17 % less CPU, the note on the oscillator frequency read before the ring had settled) 31.5 minutes and 201 core-minutes, about 34 minutes if it runs as short as it did for commit 092cdd2. Raising -j to 16 starts the convert bench 1.6 minutes earlier, but its runs then share the cores with more others and the end stays at 31.6 minutes. With the convert and flow runs first in the queue the estimate gives 25.5 minutes, close to the total CPU over 8 cores (25.2 minutes), so about 25 minutes needs the longest runs first as well as the lower CPU. Sign-off takes the rows' order from the locked file, so only the specification's owner can put a convert row first.

## Oscillator frequency read before the ring had settled
Every frequency of the oscillator benches was timed from about 1 us after enable. A 12 us run of the ring at typ_1p20V_27C (schematic core, 100, 50 and 10 nA, each period printed) shows why that is too early: the ring's first switching pulls pb down by about 6 mV, and pb climbs back with a time constant of about 1.5 us. The first period is 11 % short, and the period comes within 0.1 % of its final value only after about 14 periods at 100 nA (4 us), 9 at 50 nA (5 us) and 5 at 10 nA (10 us). The osc deck on the extracted core read 2.759 MHz at typ_1p20V_27C timed from 1 us after enable and 2.713 MHz from 6 us, so f100, its mismatch spread and the model's curve all read 1 to 3 % high, by an amount that changes with current and so bends the linearity figure as well. The converter itself runs the ring without a stop, so the settled frequency is the one that counts.
Fix: the osc deck times three periods from 4.2 us after enable, and the command benches from 4 us or three periods after enable, whichever is later. The command benches take chgtol 1e-15, which moved f100 by 0.005 % on the extracted core at typ_1p20V_27C (a 3.2 us run, 2.75909 against 2.75896 MHz) and pays for about a third of the longer runs. A looser reltol while the ring settles (1e-3 until 1 us before timing, then 1e-4) left f 0.2 % high at 50 nA in the command benches, so they keep 1e-4 throughout. The osc deck, which runs only at 100 nA, kept it for a while: reltol 1e-3 up to 3.2 us, then 1e-4, gave 2.71465 against 2.71350 MHz with 1e-4 throughout (0.04 %) in 41 s instead of 55 s (extracted core, typ_1p20V_27C), but it stalled mismatch runs (below). The window bench's first frame is 64 clocks (4 us) instead of 128, since the counted frame now needs only the ring's settling before it.
The osc deck first took chgtol 1e-15 as well. In a whole sign-off run of commit 68a6fe3, 6 of its 100 mismatch runs then stalled with a timestep too small between 0.34 and 2.5 us, all in the part at reltol 1e-3, at fast_1p08V_70C, slow_1p08V_m20C and slow_1p32V_m20C. With chgtol back at 1e-16 and reltol 1e-3 kept for the settling, the same six samples ran (2.225 to 3.138 MHz), so the osc deck went back to sign-off's chgtol. The next run of the osc bench over its 100 mismatch runs (`signoff sim signoff/quiet_tally.toml osc --samples 20`) then stalled three other samples, at typ_1p20V_27C, slow_1p32V_m20C and fast_1p32V_70C, again in the part at reltol 1e-3. With sign-off's tolerances throughout, those three and the nominal typ_1p20V_27C run ran (2.231 to 2.714 MHz, f100 at typ_1p20V_27C 2.7141 against 2.7145 MHz), so the osc deck now keeps sign-off's tolerances for the whole run.
Later, two changes to the oscillator runs cut their time without a change of tolerance. First, the held clock is high: held low, the first flip-flop's master latch followed every ring edge and the run took 23 % longer (osc deck at typ_1p20V_27C, extracted core: 45.1 s against 36.8 s alone on a core, f100 2.71401 against 2.71410 MHz). Second, the ring runs from the start, with stage 1's capacitor held empty in the operating point, in place of an enable edge at 0.2 us. 8 us runs of the osc deck at the five corners (nominal extracted core, each period printed) show why: after an enable edge the first period is 4.7 to 12.0 % short, and three periods from the first rise after 4.2 us are within 0.05 % of the period at 7 us; from the emptied capacitor the first period is 0.6 to 5.7 % short, and three periods from the first rise after 3.6 us are within 0.05 % as well. The osc deck then timed from 3.6 us and ended at 5.55 us, the command benches' runs settle for 3.6 us or three periods, and at 30 nA at slow_1p08V_m20C, where a 20 us run settles to 0.92660 MHz, the command bench now reads 0.92670 MHz against 0.92747 MHz before, since three periods after an enable edge had not been enough there. The osc_lin bench at slow_1p08V_m20C then read 0.5747 % against 0.5708 %.
The osc deck now times from 3.0 us and ends at 4.95 us. The same runs timed from both 3.0 and 3.6 us (`signoff sim signoff/quiet_tally.toml osc --samples 0`, nominal extracted core, commit 9543c60 with both measurements in the deck) read f100 0.014, 0.002, 0.005, 0.055 and 0.072 % higher from 3.0 us at typ_1p20V_27C, slow_1p08V_m20C, slow_1p32V_m20C, fast_1p08V_70C and fast_1p32V_70C, and the duty within 0.0014 points. The lowest mismatch sample, at slow_1p32V_m20C, keeps 1.1 % above the 2.2 MHz limit, and the duty 0.96 points inside its range, so neither moves by more than a twentieth of its margin. The deck at typ_1p20V_27C took 76 and 88 s of CPU ending at 4.95 us against 99 and 98 s ending at 5.55 us (two runs each on one core, the machine shared with other work).

## Window count taken before the ring had settled
In the CI run of commit 092cdd2 the window bench counted 6 edges at 10 nA at typ_1p20V_27C against a prediction of 7, and the ring's half periods inside that frame were 1426, 1449, 1268, 1361 and 1231 ns against 1280 ns settled. The convert bench read 26 against the model's 27 at 10 nA for the same reason. Reset holds X and pb at their preset levels, and the counted frame opened 4 us after release. A probe of the front end, ring, restorer and edge detector at 10 nA with the logic's release of reset copied and the clock held (extracted ring, 24 us, reltol 1e-3) shows X at its level within 3 us, while pb, the ring's bias, moves on for about 10 us: the half periods come within 1 % of the run's last ones 9.7 to 11.7 us after release at four corners, last at slow_1p08V_m20C (fast_1p08V_70C was not run). In the window bench's own runs at typ_1p20V_27C (commit 4964465, `signoff sim signoff/quiet_tally.toml window --corner typ_1p20V_27C --samples 0`) the rings at 50 and 90 nA came within 1 % after 6.2 and 5.2 us.
Attempt 1, not kept: a first frame of 208, 120 and 104 clocks at 10, 50 and 90 nA with the clock running. At typ_1p20V_27C the 10 and 50 nA runs took 579 and 545 s of CPU against 332 and 385 s, since the time points of these runs gather at the clock's edges (about 230 a clock at 10 nA, more than half of them within 2 ns of one of its edges).
Fix: the clock runs for four periods, in which the logic leaves reset and starts the ring, and is then held high while the front end settles, 13, 7.5 and 6.5 us after release at 10, 50 and 90 nA. It then runs again on its own grid, and the logic counts a first frame of 16 clocks before the counted one. A held clock shuts the edge detector's first latch, as in the oscillator runs, and the 13 us of held clock at 10 nA took 8,271 of the run's 36,226 time points. The bench writes every half period of the counted frames against the model's to half_periods.txt in its run folder and prints the worst as settle_pct. At typ_1p20V_27C (commit 9543c60, same command) the logic counted 7, 23 and 39 edges, equal to the prediction and to the edges in the waveform, the half periods lay within 0.67, 0.21 and 0.20 % of the model's, and the runs took 322, 400 and 494 s of CPU against 332, 385 and 503 s before. At all five corners (same command with --corner) the logic's counts equal the edges in the waveform and lie within one edge of the prediction (count_err 0 at typ_1p20V_27C, fast_1p08V_70C and fast_1p32V_70C, 1 at 50 nA at slow_1p08V_m20C and slow_1p32V_m20C), no log holds 'Transient op started', and the worst half period lies 0.74 % from the model's, at 10 nA at slow_1p32V_m20C (0.67, 0.40, 0.68 and 0.25 % at the other corners, and at most 0.37 % at 50 and 90 nA).
At 10 nA the frame's half periods are steady (1328 and 1215 ns) but 0.5 to 0.67 % shorter than the model's point at 10 nA. The model times its 10 nA run from 9.5 us (three periods at its guess), where the probe above was still 0.3 to 1.6 % slow, and it runs at reltol 1e-4 against 1e-3 here, so part of the difference may be the model's own point. That was not looked into further.

## Selector leakage at the hot fast corners
The whole sign-off run of commit 68a6fe3 missed model_code and model_inl at fast_1p32V_70C alone: 3.5 LSB at 50 nA against 3, and 2.07 LSB against 2. The model's systematic error there was 2.4 LSB, against 1.3 to 1.6 LSB at the other corners. Two effects at 70 C on fast devices caused it. The reference read 0.6 % slow against the sensor path at 80 nA (1.0 % at fast_1p08V_70C), so the calibrated gain was off, and the osc_lin runs put the sensor path at zero input 0.9 nA above the open input that sets Z. Operating points of the osc deck with a 0 V source in each branch at node X (fast_1p32V_70C, ring stopped) traced both to the 1u/0.5u steering switches of qt_sel. The switch that is on passes gate leakage from its gate at vdda into x, and the sensor's switch to x, while off, leaks from x into its dummy branch whenever the reference or the open input is selected. Longer switches made it worse: 0.3u/2u gave 1.86 nA between the sensor at zero and the open input.
Fix: the four steering switches are minimum devices, 0.3u/0.13u. In the same operating points the sensor at zero now sits 0.30 nA above the open input instead of 1.10 nA, and the reference path 0.04 nA under the sensor path at 80 nA instead of 0.51 nA. At fast_1p08V_70C the gap at 80 nA fell from 0.83 to 0.09 nA, and the other corners moved by 0.03 nA at most. The model bench then gave 1.5 LSB of code error and 1.59 LSB of INL at fast_1p32V_70C, and 1.5 and 0.76 LSB at fast_1p08V_70C (`signoff sim signoff/quiet_tally.toml model --corner fast_1p32V_70C,fast_1p08V_70C`).

## Transistor conversion left out of the sign-off run
The convert bench, which converts 10, 50 and 90 nA on the whole circuit with the model's words, had no row, so the sign-off run of commit 68a6fe3 did not run it ('not run, as no row uses them'). It now prints code_model_err, the largest difference between a transistor code and the model's code for the same frame, and our own row convert_agreement holds it to 1 at typical.


## Model bench without a figure under the limiter fault
In the CI run on a clean clone of commit 9c50387 the planted fault limiter_half_fingers was not caught. At slow_1p08V_m20C its model bench stopped with 'osc_100na: the ring gave 16 rising edges, too few to measure a settled period', so model_code had no value there and could not go from pass to fail, although the other corners read 21.5 to 27.5 LSB. With the limiter at half its width the ring runs at about 1.74 MHz at 100 nA, and each of the oscillator run's three tries timed a span meant for the 2.8 MHz guess, so no try held the periods it needed.
Fix: a try that ends short takes its next guess from the last edges it gave. In the same fault, `signoff sim signoff/quiet_tally.toml model --corner slow_1p08V_m20C` on a copy with the patch applied then gave a value, 39.5 LSB of code error. Unit tests run the measurement on square waves at the guess, at half of it, and on a ring that never starts.

## Full calibration on transistors stalls
`make full-calibration` on commit b407e96 (typ_1p20V_27C, every block from its schematic, the logic cosimulated, reltol 1e-3 and a 10 ns step limit) did not reach the end of the calibration. The first run stopped at 0.274 ms with a timestep too small at sens, after 4170 s of analysis, and the run made again with the Gear method stopped at 0.244 ms with a timestep too small at ibias, after 8112 s. Both stops fall inside the third trial of the search, some 0.25 ms into a calibration that the model puts at about 0.6 ms on the schematic (N = 598), and cal_busy was still high. Both were made while a CI run and other benches shared the machine. The full calibration record holds the failure as the script wrote it.
The cause is not found yet. Both nodes are high-impedance nodes of the front end (sens with the sensor's 1 nF, ibias with its reference), and the same nodes never stalled in the 64 to 850-clock runs of the window and convert benches. The next attempts are sign-off's reltol of 1e-4 in this run alone, and starting a run from the operating point that the last one reached, so that a stall no longer costs the whole run. At the rate of these runs, on a loaded machine, each millisecond of the whole circuit took 4.2 hours (first run) and 9.2 hours (Gear).
Attempt 3: with xtrtol 7 (the note on the run time of the whole-circuit runs, attempt 4), on commit 4bf8f2c, the run stalled with a timestep too small 4.56 us in, under the trapezoidal method and again under Gear, within three minutes. The window and convert benches, which never stalled, use a 2 ns step limit in place of this run's 10 ns, as the note on the transient stalls found, so the full calibration now takes the window bench's step limit.
Attempt 4, with that step limit and xtrtol 7 (commit edc6821), ended after about 25 minutes without a result, when xtrtol 7 had been found to miscount on the schematic. With trtol back at 1 a calibration would take several hours of one core, and it was not run again.


## Stage delay of the drawn ring
The osc deck now prints delay_share_pct, the delays from each load-stage output y to the next switch drive a (mid-supply to mid-supply) summed over the three timed periods and taken as a share of them. On the ring as merged it gave 5.12 % at slow_1p08V_m20C (commit 448862b, `signoff sim signoff/quiet_tally.toml osc --corner slow_1p08V_m20C --samples 0`), against the 1.5 % of our row delay_share. This delay does not scale with iosc, so its share grows with current and bends the curve (RD-1).
Probes on the extracted ring alone from an ideal sink at pb (build/probe, slow_1p08V_m20C, 100 nA unless named) split the cause. As drawn: 5.05 % (2.63 % at 10 nA). The a1 to a3 wiring at a fifth: 2.98 %. Drive inverters twice and four times as wide: 4.49 and 3.72 %, with the ring's supply at typ_1p20V_27C up from 1.69 to 1.88 and 2.58 uA, because the inverters draw crowbar current through the whole slow y edge, the same charge per edge at every iosc. At this corner the inverter's threshold sits near mid-supply, so it lags the 8 ns y edge by 2 to 3.4 ns even with short a nets.
Attempt 1, kept (commit 3b6e5db): the ring drawn as three blocks, each holding one stage's sources, switches and MIM beside the load stage and drive of the stage before it, so a and y stay a few devices long and the stage node carries the run between blocks. Its wiring only adds to the MIM, so every effect of it scales with iosc. The extracted a1 to a3 fell from 10.7 to 23.7 fF to 4.0 to 6.9 fF, and n1 to n3 rose to 13.4 to 26.9 fF, so the MIM went from 4.1 to 2.7 um. osc_lin gave 0.458 % at slow_1p08V_m20C and 0.501 % at fast_1p32V_70C, against 0.571 and 0.551 % before (`QT_JOBS=1 signoff sim signoff/quiet_tally.toml osc_lin --corner slow_1p08V_m20C,fast_1p32V_70C --samples 0 -j 2`).
Attempt 2, sizes on that layout (probes as above, slow_1p08V_m20C, 100 nA): the delay share was 3.49 % as drawn, 3.19 % with load-stage headers and footers at 12u/4u, 3.70 % with the load inputs three times as wide, 3.06 % with the inverters twice as wide and 2.77 % with both. A pair of feedback devices on each y, gated by a and fed by a copy of pb or nb, gave 3.3 to 3.5 %. None reaches 1.5 % without several tenths of a uA more at typical.
Attempt 3, reverted (commit 3401de7, reverted by 29cb2e5): stages 1 and 3 without their inverters, their load stages driving the next switches directly and stage 3's load stage gated by osc_en, a change of topology that went to a design reviewer (the design review, review of the ring's direct drive, RS-1 to RS-4). The delay share fell to 0.05 to 1.16 % at the five corners, but with 6u/4u headers the duty after the restorer was 45.8 % at fast_1p32V_70C, since each half period now started two stages on the slow rising edge of a load stage and none on it in the other. Headers of 10.5u/4u on those two stages brought the duty to 50.8 to 51.8 %, but osc_lin rose to 1.692 % at fast_1p32V_70C (0.421 % at slow_1p08V_m20C): with the header as strong as the footer, the load stage's trip is left to the small difference of the two, as in the note on linearity away from the typical corner. Switch sizes moved the duty by 0.3 % at most (probes).
Attempt 4 (commit 8174c45): the drive inverters' PMOS at 0.6u, which brings their trip nearer mid-supply at the fast corners. On the ring alone the curve's deviation over 5 to 100 nA fell from 0.289 to 0.183 % at fast_1p32V_70C and from 0.323 to 0.304 % at slow_1p08V_m20C. On the core, osc_lin gave 0.398 % at slow_1p08V_m20C, but the fast_1p32V_70C run stopped at 2 nA with a timestep too small, and the duty after the restorer was 46.3 % there (osc at the five corners). The osc_en NAND's PMOS was at 0.6u too and drew 4 uA in the ring alone at that corner, so it went back to 0.3u.
Attempt 5, kept (commit e3ca3a1): the blocks in the order 2, 1, 3, so the long node is n2, the middle stage of each half period, in place of n1. A stage that ramps up takes a little longer than one that ramps down, and the extra wiring on n1 had tipped the halves apart. At the five corners the osc deck gives f100 from 2.528 MHz (fast_1p32V_70C) to 3.071 MHz (fast_1p08V_70C), duty 49.1 to 51.1 % and a delay share of 0.94 to 3.46 % (`signoff sim signoff/quiet_tally.toml osc --samples 0` at the five corners), and osc_lin 0.479 % at slow_1p08V_m20C and 0.423 % at fast_1p32V_70C (the osc_lin command of attempt 1).
At the crossings the same design gives f100 3.413 and 3.211 MHz, duty 49.9 and 51.1 %, a delay share of 3.26 and 3.63 %, and osc_lin 1.057 % at ss_1p08V_70C_bcs and 0.417 % at ss_1p08V_m20C_bcs, against 0.800 and 0.544 % on the ring as merged (`QT_JOBS=1 signoff sim bench/crossings/crossings.toml osc osc_lin --corner ss_1p08V_70C_bcs,ss_1p08V_m20C_bcs --samples 0 -j 2`, commit e3ca3a1). The curve there is convex, the slope rising from 0.31 to 0.34 MHz per 10 nA. Ring-alone probes at that crossing (5 to 100 nA) put it on the small MIM, not on the drive or the order of the blocks: 0.906 % for the ring as merged, 0.502 % for the layout of attempt 1 with its extracted 4.1 um MIM, 1.056 % for the same layout with a 2.7 um MIM, 1.109 % as it stands and 1.063 % with the drive PMOS back at 0.3u. A fixed charge on the stage node, from the switches and the source nets, weighs more against a smaller MIM.
Still open: the delay share at the slow corners and crossings (3.46 % at slow_1p08V_m20C), osc_lin at slow_1p08V_m20C (0.479 %) and at ss_1p08V_70C_bcs (1.057 %). The block layout wants a larger MIM for the crossing and a smaller one for the f100 window, so the stage node's wiring between blocks has to shrink, for example with the blocks in two rows. The direct drive of attempt 3 meets the delay share but needs a duty that holds without equal header and footer limits.

## Open-input run stalls under the limiter fault
With the deck start of the note on the lost operating point, a run of the planted fault limiter_half_fingers (`signoff run signoff/quiet_tally.toml --only faults`, commit f124d7b) gave no model_code at fast_1p08V_70C: the model bench's open-input run, 69.6 us long with a 20 ns step limit, stalled with a timestep too small at node sens under the trapezoidal method at 8.3 us and under Gear at 67.8 us, so the fault would not count as caught. Copies of that deck in a probe folder show how narrow the margin is: without the 1e-14 S node floor Gear ran to the end and the trapezoidal method stalled at 45 us, and with the floor and a 2 or 5 ns step limit both methods ran to the end (116 s of analysis for the trapezoidal method at 5 ns, 188 s at 2 ns).
Fix: the command benches' runs take a third try after both methods stall, trapezoidal with the step limit cut to 5 ns. The fault's model bench at fast_1p08V_70C then gave 28.5 LSB of code error (`signoff sim signoff/quiet_tally.toml model --corner fast_1p08V_70C --samples 0` on a copy with the patch applied, commit cc78526). The decks that sign-off runs itself already use a 2 ns step.

## Run time of the CI run on the block layout
The CI run on a clean clone of commit 1431321 took 86 min 35 s and 531 minutes of CPU, against 40 min 52 s and 247 minutes on commit 092cdd2, although the osc deck was shortened, the convert bench's row moved first among ours and the window bench's lead-in costs no more CPU than before. Every bench's CPU about doubled (window 7813 against 3532 s, osc_lin 3135 against 1543 s, the limiter fault's model runs 1739 against 824 s). The node floor of every deck is not the cause: the CI run's osc deck at typ_1p20V_27C, run again alone on a core, took 78.5 s of CPU with it and 78.2 s without. The cause is not found. The next steps are to time one whole bench alone and then beside seven others on this machine, and to run the model's command benches with one ngspice run per sign-off slot instead of three.

## The schematic ring after the block layout
`make sim` on commit 67ca7a9 (the whole circuit on its schematics at typ_1p20V_27C, the logic cosimulated) counted 16 and 63 edges at 10 and 50 nA, equal to the prediction, but 255 at 90 nA against 115 edges in the waveform. The block layout (the note on the stage delay of the drawn ring, attempt 1) puts 13.3 to 26.3 fF of wiring on each stage node and shrank the MIM to 2.7 um (11.4 fF) to keep the extracted ring in the f100 window. The schematic carries no wiring estimate on a drawn cell, so the schematic ring now runs about 2.5 times as fast as the extracted one, about 7 MHz at 90 nA, and two edges fall on consecutive clocks, which the logic takes as an over-range frame. Before the block layout the MIM held most of each node and the schematic ran about 30 % fast. Not fixed yet: the stage nodes need a layout in which the MIM is again the larger part (mim_share in signoff/pending), or the schematic needs wire-load estimates that the layout-versus-schematic check accepts.

## Calibration frames read before the front end settled
With 32-clock guards, the calibration's reference frames read low and its open frames high. The model bench's switch runs (model/settling.py, extracted ring, front end schematic, clock held) switch the settled circuit to the other input as the logic does and count the frame after the guard against the settled rate at the end of the same run. After the switch to the reference the frame read 0.99 to 2.02 edges low, and after the switch to the open input with preset for 16 clocks 0.22 to 0.59 edges high, against the 0.1 LSB settling budget (`signoff sim signoff/quiet_tally.toml model`, commit 5aaf043, at each corner). The model's calibration with these lags found N = 716 at fast_1p08V_70C against 709 settled and read 4.5 LSB at 90 nA there, over model_code's 3 LSB. The earlier settle deck had held the ring still, ran only the switch to open input and only at fast_1p08V_70C, so it saw neither.
Cause: after the switch to the reference, node X and pb charge from their open levels with the reference current alone, and the ring's rate comes within 0.1 % of its settled value only 4 to 6 us later. After the switch to open input, preset left pb 7 to 14 mV below its open level at release, partly because 16 clocks are too short for the replica to pull pb there and partly because the vpp replica itself sat -8.4 to +0.5 mV off pb's open level (DC, input open): its sink M7 copied ibias, while the pedestal comes through the PMOS mirror at another channel length. pb then relaxes through the pedestal alone, with a time constant of about 5 us.
Attempts 1 to 3 are switch runs of the extracted ring in probe decks of the same set-up as model/settling.py (frame of 764 clocks), with the phase read from the restored output's rising edges only, which is coarser than the bench's six stage crossings a period:
1. Longer guards alone, at the five corners. The reference frame comes within 0.03 edges after 80 clocks. The open frame needed about 12 us (192 clocks) to come within 0.06 edges. With an 80-clock reference guard, a search with no early stop that ends at N = 578 would then take about 24.5 frames, over the cal_frames row.
2. Preset for 48 clocks of a 64-clock open guard with the old replica: 0.25 to 0.27 edges at typ_1p20V_27C and fast_1p08V_70C, set by the replica's own offset.
3. vpp's sink as a copy of the mirror's output stack gated by vpn: vpp within 0.8 mV of pb at DC, but vpn is tied to X when preset rises and X's charge lifts it, so the sink follows that bump, and the open frame still read 0.16 to 0.21 edges high one microsecond after a 48-clock preset (typ_1p20V_27C, fast_1p08V_70C).
4. vpp's sink as a copy of the mirror's output stack gated by a third replica of the mirror input (below), with preset for 48 clocks of a 64-clock open guard and an 80-clock reference guard: at most 0.022 edges on the reference frame and 0.043 on the open frame at the five corners (`signoff sim signoff/quiet_tally.toml model` at each corner, nominal devices). The design review's mismatch samples (BR-1) then read the open frame 0.105 to 0.158 edges off, since the replicas match pb and X only to a sigma of 1.2 to 1.5 mV.
Fix: vpp's sink is a copy of the mirror's output stack (M17, M18) gated by a third replica of the mirror input at ten pedestals (M19 to M21, node vpr), which preset never ties to X, so vpp sits within 0.8 mV of pb's open level at every corner. The logic waits 80 clocks on the reference and 192 clocks on the open input after each switch, with preset high for the first 48, and the trials alternate their order, so each trial has one switch and the longer guards cost little calibration time. The switch runs give at most 0.022 edges on the reference frame and 0.018 on the open frame at the five corners, model_code is 1.5 LSB at every corner, and the logic bench's calibrations take at most 19.97 frames (`signoff sim signoff/quiet_tally.toml model` at each corner and the logic bench on the working tree after commit 5aaf043, and the same figures in the CI run of commit 8c5e3c4). With mismatch the open frame reads 0.017 to 0.036 edges off in the design review's five samples (BR-1).
The first frame of normal operation starts on the clock at which the sensor is selected and is not guarded, so it still holds the sensor path's settling. The datasheet says to discard it.
