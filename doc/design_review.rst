Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification and the plan. Each finding below was worked as a concrete case, and the plan was fixed before the circuits were drawn. The last column names the run that covers the case, or the open item in signoff/pending that will.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - In a plain starved ring the trip voltage follows iosc, so the curve bends 1.2 % of full scale at typical and 1.6 % at fast_1p08V_70C against the 0.6 % row, with 3.2 LSB of INL.
     - serious
     - Each stage node is sensed by a load inverter with its own trip point, driving the next stage's switches with fast edges.
     - osc_lin at typ_1p20V_27C and fast_1p08V_70C on the schematic (row osc_linearity)
   * - DR-2
     - At 1:1 starving a node can hold only 10 fF, while gates and wiring add 8 fF, so extracted wiring moves f by 20 %.
     - serious
     - Stages starve at k times iosc, so a node holds 30 to 40 fF, at least two thirds of it a MIM capacitor.
     - osc (row osc_f100), with the node capacitance split given in the datasheet
   * - DR-3
     - At slow_1p08V_m20C with a 2 nA pedestal, node X and the ring's bias node charge from the pedestal alone, and the first four edges miss the 64 us window.
     - serious
     - A preset replica at ten times the pedestal holds both nodes while osc_en is low. Pedestal floor 3 nA.
     - startup at every corner with the pedestal at its low end (row startup)
   * - DR-4
     - After the reference leaves X, only the pedestal discharges it, so a 4 us guard leaves 0.56 to 1.44 LSB in every open frame and Z reads high.
     - serious
     - Preset holds X and pb for the first 48 clocks of the 192-clock guard after each switch to open, from replicas that track the pedestal (BR-1).
     - the model bench's switch runs at every corner (own row settle)
   * - DR-5
     - A one-frame count is off by up to one edge at each end, so D is off by 2 and Z by 1, 3.6 LSB at 90 nA.
     - serious
     - Interpolate each calibration count at both ends and keep D and Z with three fraction bits.
     - model_code at the worst of eight calibration phases and 64 frame phases at every corner, and the logic bench with known fractional start phases (rows model_code and logic_bench)
   * - DR-6
     - Counting trials alone hides guards and long trials, so calibration takes 25.8 frames at 3.6 MHz against 24.
     - moderate
     - cal_frames is elapsed time over the final frame, bit 9 of N is set without a trial, guards are short once X is preset, and cal_fail flags a search that ends off target.
     - the logic bench over the oscillator envelope (row cal_frames)
   * - DR-7
     - The loop's unity-gain frequency cannot stay under 5 kHz from 20 to 30 dB, and with the amplifier pole at 15 kHz the margin is 52 degrees.
     - serious
     - Gain 23 to 26 dB and the amplifier output pole at 40 kHz or more.
     - rgc at every corner, both slow corners included (row input_loop_stability)
   * - DR-8
     - At slow_1p08V_m20C the amplifier output stops near 0.19 V, so sens rises 70 mV and 1.8 LSB leaks through the sensor's 100 MOhm.
     - moderate
     - The cascode sits in its own n-well tied to its source, sized for a gate at 0.25 V or more.
     - rgc prints sens_err_mv at every corner (row sens_error)
   * - DR-9
     - 150 nA in the amplifier gives 140 nV/rtHz, 0.7 to 1.1 LSB rms against the 0.5 LSB stretch row.
     - moderate
     - About 230 nA in each input device of the sensor amplifier.
     - noise stretch row, printed by the model bench at every corner as an estimate from .noise: 0.47 to 0.60 LSB rms, so the stretch row is missed (97 % of it from the four devices of the sensor amplifier)
   * - DR-10
     - ical at node X's voltage loses 0.35 nA in a source with 1 GOhm in parallel, so 100 nA reads 1.1 LSB high.
     - moderate
     - ical enters through its own qt_rgc, held at vcm.
     - every bench drives ical through a source with 1 GOhm and 2 pF returned to vcm
   * - DR-11
     - The window count is rounded by the unknown start phase, so a model 1 % low can miss by 1.03 edges.
     - moderate
     - The window bench records the ring's last edge and level at the window's first clock, and the model predicts the count from them.
     - window (rows count_typ, count_corners)

A second reading of the plan found three more cases. The first and third concern the calibration and the model, which came later, so their rules were written here first.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR-1
     - At the start of an open frame the last four edges are still reference edges (3.3 clocks apart against about 69 open), so the start fraction reads about 6 edges where the truth is 0.3, D is 6 high and N about 3 % wrong. If that frame supplies Z, every code shifts by about 6 LSB.
     - serious
     - The start fraction of an open frame is taken from the clocks until the first edge inside the frame over the mean spacing of the following edges in that frame. The model uses the same rule.
     - the logic bench, which compares the RTL with the cycle model clock by clock and each search with the ideal N and Z (row logic_bench), and the planted fault open_lead_reference_spacing
   * - SR-2
     - The ical pin has no sensor capacitance, so its own pin pole and the amplifier pole sit close together, and the rgc bench measured only the sensor loop.
     - moderate
     - The ical pin capacitance is defined as 1 to 10 pF. The ical amplifier is compensated by a 5 pF MIM capacitor at its output, and rgc includes the ical loop at 80 nA with 1 pF and 10 pF in pm_min_deg (77 degrees at typ_1p20V_27C with 10 pF, the least of its cases, rgc bench on the schematic).
     - rgc at every corner (row input_loop_stability)
   * - SR-3
     - The code-error budget leaves out the integer count of the frame and the output rounding, so a design on budget can read 3.5 LSB off at 90 nA at the worst start phase.
     - moderate
     - Frame quantisation and rounding enter the code-error budget, and the other errors are held to 2.0 LSB in sum.
     - the model bench prints the budget's terms at every corner (budget_quantisation_lsb, budget_rounding_lsb and budget_other_lsb, the last held to 2.0 LSB), row model_code

Review of the first cut
-----------------------

The first cut was read as at a design review: netlists, benches, the open items and the CI script, with diagnostic runs of the ring alone (fed by an ideal current sink at pb), the mirror swept at DC with the ring as its load, and the stage delays split from the ramps. Twelve findings came out of it. The last column names the run or row that covers each one.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-1
     - The load inverters' delay bends the curve. At 100 nA they take 19 to 24 % of the period at fast_1p32V_70C and slow_1p08V_m20C, and about 3.5 % at 2 nA, so osc_lin reads 1.83 % and 1.45 % against the 0.6 % row.
     - serious
     - The load stage takes its header and footer from pb and nb (6u/4u each), so every current in it scales with iosc and its delay with 1/iosc, and its inputs are strong (0.8u/0.13u PMOS, 0.2u/0.13u NMOS) with no series device. The ring alone, fed by an ideal sink from 6 to 104 nA, bends 0.09 to 0.45 % over the five corners (ring-alone probe deck). The plan was reviewed before it was built (RR-1 to RR-6 below).
     - osc_lin at every corner (row osc_linearity)
   * - RV-2
     - Three of 100 mismatch samples run under 2.2 MHz at the slow corners, because the ring's single 1u/4u bias diode and the mirror's pair set iosc.
     - serious
     - The nb reference is four repeated 1u/4u units, the mirror's limiter pair is 4u/32u (mirror spread 0.64 to 0.81 %), and the stage MIM, 4.1 um once the ring was drawn, puts f100 at 2.759 MHz at typ_1p20V_27C on the extracted ring and 2.381 to 3.138 MHz over the five corners. Over 20 mismatch samples at each corner f100 stays within 2.241 to 3.331 MHz, so the row holds, but sigma over mean is 2.44 % at slow_1p08V_m20C and 2.70 to 2.92 % at the other four corners, over the 2.5 % asked for (CI run on a clean clone of commit 0f6b854). The single pb diode is still the largest term (RR-1). The osc decks start the front end at its levels, because two slow-corner samples found no operating point from scratch and ran from a wrong start.
     - osc with 20 samples at every corner (row osc_f100_mismatch), which prints the spread beside f100
   * - RV-3
     - CI took 77 minutes on 8 cores, mostly 100 mismatch runs of osc at about 2 minutes each and the whole-circuit runs of window. A 2-core machine would pass the 120-minute limit.
     - serious
     - The osc and startup decks hold the clock high (the edge detector still loads the restorer, its first latch shut), the oscillator runs start the ring from stage 1's capacitor held empty and time it once settled, and the command benches run their simulations side by side, each in its own folder. The window and convert benches' whole-circuit runs take reltol 1e-3; xtrtol 7, which keeps ngspice's trtol at 7 beside the logic's XSPICE bridges, halved them but miscounted on the schematic, so they keep trtol at 1. Not met: the CI run on a clean clone of commit 092cdd2 took 40 min 52 s on 8 cores and 247 minutes of CPU, against 30 minutes and 200 core-minutes (45 min 33 s and 279 minutes on commit fbd78c6, 77 minutes at this review); it stays in signoff/pending (the design failure notes, run time of the whole-circuit runs).
     - the README's table of runs and analysis seconds per bench, from the last whole CI run
   * - RV-4
     - The typed-out leaf schematics are grids of unconnected devices joined by labels, so their topology can't be read.
     - moderate
     - Every leaf that this work changed or drew is now typed out by a script under xschem/generate with wires: the ring, the bias, the input amplifier, the mirror, the selector, the flip-flop, the XOR and the edge detector, with bias on the left, supplies at top and bottom and each reason beside its device. The ring's inner nets carry their names (n1 to n3, t, u, h, f, y and a of each stage). The netlists of the redrawn selector, flip-flop, XOR and edge detector stayed byte for byte the same.
     - reading the schematics in xschem
   * - RV-5
     - The bias nodes pb and nb kick 13 to 15 mV at every switching and recover in about 30 ns, about 0.3 % of bend at fast.
     - moderate
     - The load stage now also hangs on pb and nb, so each switching kicks them as before. Its effect is part of every curve that osc_lin measures, and no decoupling was added, since the ring alone bends at most 0.45 % with it.
     - osc_lin at every corner
   * - RV-6
     - The ical loop has 3 dB of gain at the slow corners and a 5 pF compensation capacitor larger than the ring, and the sensor loop misses its own sens_error row.
     - moderate
     - A source follower now sits between each amplifier and its cascode gate, so the amplifier's output rests a Vgs above the cascode gate and the input pair stays saturated, with a balanced load and the level diode on its own branch. The ical amplifier runs at a 10 nA tail with a 48 um MIM in place of 58 um. At the five corners the sensor loop's amplifier has 25.3 to 31.3 dB, the ical loop's 29.5 to 32.6 dB, the least phase margin is 67.0 degrees and the pin error at 100 nA is at most 4.7 mV (rgc, schematic, status run of the merged design; in the CI run on a clean clone of commit 0f6b854 the least phase margin is 67.0 degrees and the pin error at 100 nA at most 4.69 mV, 6.90 mV over 20 mismatch samples).
     - rgc at every corner, which prints each loop's DC gain (rows input_loop_stability and sens_error, the latter with 20 mismatch samples)
   * - RV-7
     - Above full scale only the limiter keeps the ring under the rate that the edge detector can follow, and nothing guards it through the ring's redesign.
     - moderate
     - The limiter, its twin and its bias diode are 4u/32u, in moderate inversion with a long channel, so above full scale iosc rises by at most 1.7 nA from 0.2 to 10 uA. A new bench puts 1 uA and 10 uA into sens: 3.54 to 5.46 MHz over the five corners on the schematic ring (overrange, status run of the merged design), and 3.56 to 5.14 MHz with the ring, restorer and edge detector extracted (CI run on a clean clone of commit 0f6b854).
     - overrange at every corner (own row)
   * - RV-8
     - settle misses its own row (0.20 LSB against 0.1) because the preset replica settles no faster than node X.
     - moderate
     - The mirror's cascodes are 10u/2u, the same W/L at a quarter of the area, with the replica's cascode copies to match, so X holds less gate charge and relaxes faster after preset: 0.041 LSB at fast_1p08V_70C (settle, schematic, status run of the merged design), 0.043 LSB with the drawn cells extracted (CI run on a clean clone of commit 0f6b854).
     - the model bench's switch runs at every corner (own row settle)
   * - RV-9
     - The restored output is high 54 % of the period against the own row's 47 to 53 %.
     - minor
     - The restorer was resized so that both of its trips stay on the input NMOS and the header's drain charge lifts the trigger node within a few ns (header 9.5u, NMOS keeper 3.15u, M8 1u/0.13u; the design failure notes give the five attempts before it). With the ring, restorer and edge detector extracted, the restored duty is 50.2, 52.0, 51.4, 49.0 and 47.9 % at typ_1p20V_27C, slow_1p08V_m20C, slow_1p32V_m20C, fast_1p08V_70C and fast_1p32V_70C (CI run on a clean clone of commit 0f6b854), and 48.7 to 52.1 % at the six crossings (the crossings table).
     - osc at every corner (own row duty)
   * - RV-10
     - The configuration listed qt_edge with its children qt_dff and qt_xor, and a listed parent hides its children's layout.
     - minor
     - qt_edge is drawn whole, with its flip-flops and XOR placed by the layout script, and only qt_edge is listed.
     - the analog configuration of qt_edge (DRC and LVS)
   * - RV-11
     - A failure note blamed source junctions for a 2u/8u ring bias that ran at 43 MHz, which they cannot cause.
     - minor
     - The cause is the channel charge of the starving copies: while a switch is open their drain sits at the rail with the copies in triode, and when it closes that charge is shared into the stage node, which jumps 0.37 V with 2u/8u devices (0.25 V with 1u/8u, same junctions as 1u/4u). The note was rewritten, and the bias diode and its copies keep 1u/4u.
     - the rewritten note in the design failures
   * - RV-12
     - make sim took 29 minutes with nothing printed for 12, and the README left its figures and results folder unexplained.
     - minor
     - make sim runs its nine simulations side by side and prints each as it starts and ends, and the README explains every figure and where the runs go. Met: on commit 092cdd2 it took 3 min 0 s (8.8 minutes of CPU) with another bench running beside it, against 6 minutes; it had taken 6 min 31 s on commit 13bc7ec.
     - make sim on an idle machine (time in the README)


Review of the front-end redesign
--------------------------------

The redesign of the input loops, the limiter and the mirror was reviewed the same way before it was built. The reviewers worked probe decks of their own against the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - FR-1
     - With the cascode loaded by a plain diode, 10 uA into sens puts the pin pole near the amplifier pole, and the sensor loop rings or oscillates at the slow corners.
     - serious
     - None needed in the circuit: the mirror's input limiter twin bounds the cascode current at 131 to 176 nA, so above that X rises and the loop opens. A 500 us run at 10 uA checks the pin for ringing.
     - the 500 us over-range probe at both slow corners, recorded in the design failure notes; overrange bench (row overrange) at every corner
   * - FR-2
     - Larger mirror input devices would hold more charge, which the reference loses into X at the start of each reference frame.
     - serious
     - The mirror input devices were not enlarged, and its cascodes shrank to a quarter of their gate area. Each reference frame that follows a switch waits 80 clocks on the reference (CS-1).
     - the model bench's switch run to the reference at every corner (own row settle)
   * - FR-3
     - A replica at a tenth of the area has shorter channels, whose threshold moves against the mirror's by up to 64 mV at ss.
     - moderate
     - The replica keeps the mirror's channel lengths as ten unit copies.
     - the model bench's switch runs at every corner (own row settle)
   * - FR-4
     - The input stage's noise reaches 0.9 to 1.55 LSB rms against the 0.5 LSB stretch row in a weighted .noise estimate.
     - moderate
     - The sensor amplifier keeps 230 nA in each input device and now runs its pair in weak inversion. The estimate belongs to the model's .noise run.
     - noise stretch row, printed by the model bench at every corner: 0.47 to 0.60 LSB rms, an estimate from .noise of the input stage and mirror with the sensor attached, so the stretch row is missed
   * - FR-5
     - The pin error moves with the input current, and the sensor's 100 MOhm turns the change into a current error that an open-input calibration does not see.
     - minor
     - rgc prints the signed pin error at 0, 1, 10 and 100 nA and their span at every corner.
     - rgc (sens_err_0na_mv to sens_err_100na_mv, sens_span_mv)

Review of the ring's load stage
-------------------------------

The new load stage and the ring's bias (RV-1, RV-2, RV-11) were planned first and reviewed before they were built, by a reviewer who had the specification and the plan only. The reviewer backed each case with two probe decks of the ring alone (kit models at tt, ss and ff with the typical MIM): a DC run of the unit, header and footer currents against iosc, and a transient of pb and nb settling from a cold bias at 3 nA.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - ID
     - Failing case
     - Severity
     - Resolution
     - Covered by
   * - RR-1
     - With the plan's 3.1 % spread of f100 (12 seeds at slow_1p32V_m20C), 20 samples at ff, 1.08 V and 70 C, where f100 is 3.45 MHz, exceed 3.6 MHz with 82 % probability; at slow_1p32V_m20C, 2 fF more wiring per stage node than estimated would put 20 samples under 2.2 MHz with 92 % probability.
     - serious
     - Partly resolved. The nb reference is built from four units (3.1 % instead of 4.6 % at slow_1p32V_m20C), and the stage MIM was grown to 4.5 um to centre f100. The single pb diode remains the largest term, because copy groups of 12 um total width drive the ring into the small-swing mode of RV-11. The stage nodes' extracted wiring is taken into the centring once the ring is drawn.
     - osc with 20 samples at every corner (row osc_f100_mismatch)
   * - RR-2
     - The MIM's corners move f100 by about +9 % and -8 %, so the spread over process, supply and MIM corners (1.70) is wider than the window (1.64).
     - moderate
     - The sign-off corners already pair ff with cap_bcs and ss with cap_wcs, so their f100 includes the MIM's spread; the crossings with the MIM at its opposite extreme lie inside that envelope.
     - osc at every corner, and the crossings table
   * - RR-3
     - The NMOS starving copies run at 0.5 V while the nb diodes sit at their own Vgs, so they copy 1.15 to 1.77 times iosc, the fall ramps are faster than the rise ramps and the ring's duty reaches about 46 % at ff and 6 nA.
     - moderate
     - Confirmed in probes. A level-shift diode under the nb diodes' drain brought fast_1p32V_70C from 0.57 % to 0.25 % of bend but left typ at 0.48 % and the duty at 43 to 48 %, so it was not built.
     - osc at every corner (own row duty); osc_lin
   * - RR-4
     - The 6u/4u header and footer are not six units of 1u/4u, and through the narrow-width effect the footer pulls about twice as hard as the header.
     - moderate
     - Kept on purpose. With exact units and equal header and footer the trip point is undefined (2.4 % of bend at typ in probes), and a footer of 10 to 14 units bends the fast corners more (0.50 to 0.79 %).
     - osc_lin at every corner
   * - RR-5
     - pb and nb now carry three times the gate area, so from a cold bias at ss they settle in 33 to 36 us, and with 4 edges at 3 nA the startup could reach 64 us.
     - moderate
     - The startup bench ramps the supply from zero with preset high until osc_en, so it includes the bias settling.
     - startup at every corner (row startup)
   * - RR-6
     - Power would be about 3.6 uW with the new load stage and nb reference, over the 3 uW kept at typical.
     - minor
     - Not met. The power bench gives 3.82 uW at typ_1p20V_27C with the three cells extracted (CI run on a clean clone of commit 0f6b854): the row's 4 uW holds, the 3 uW kept for margin does not. A probe with a 0 V source in each block's supply puts 1.79 uA of the 3.20 uA in the ring, 0.61 uA in the sensor loop amplifier, 0.39 uA in the bias and 0.36 uA in the restorer. A header and footer of 4u/4u in the load stage gave 3.40 uW but bent the ring-alone curve to 0.41 % at fast_1p32V_70C, with no margin left for the extracted ring, and was not kept. 3 uW needs about 0.7 uA less in the ring, a change of its topology for a review of its own (the design failure notes, power at typical).
     - power at every corner (row power)

Review of the drawn core
------------------------

The design as landed with the ring, restorer and edge detector drawn was read as at a design review, with a clean-clone CI run and runs that no project bench makes. Nine findings came out of it. The first three, RD-3, RD-7 and RD-8, concern the logic, the stretch rows and the layout of the sources, and stand open in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RD-1
     - The six delays from each load-stage output y to the next switch drive a take 5.4 % of the period at 100 nA and 2.8 % at 10 nA at slow_1p08V_m20C, which is the 0.575 % bend of osc_linearity. The a nets carried 10.7 to 23.7 fF, and osc_lin was 0.800 % at the crossing ss_1p08V_70C_bcs.
     - serious
     - Partly met. The ring is drawn as three blocks, each with one stage's sources, switches and MIM beside the load stage and drive of the stage before it, in the order 2, 1, 3, so a1 to a3 carry 4.0 to 6.9 fF and the stage nodes carry the runs between blocks (MIM 2.7 um). The drive inverters' PMOS is 0.6u. The delay share fell from 5.12 to 3.47 % at slow_1p08V_m20C and is 0.93 to 1.81 % at the other corners, so our row delay_share (1.5 %) is missed at three corners and stands in signoff/pending. osc_lin is 0.118 to 0.512 % (0.571 % before at slow_1p08V_m20C), still over the 0.45 % margin at slow_1p08V_m20C and fast_1p32V_70C, and the stage nodes' wiring now outweighs their MIM (signoff/pending, mim_share), so the schematic ring alone runs about 2.5 times as fast as extracted and the whole circuit on its schematics reads over range at 90 nA (signoff/pending, schematic_count). A direct drive that meets it was reviewed (RS-1 to RS-4) and not built. The design failure notes (stage delay of the drawn ring) hold five attempts.
     - osc prints delay_share_pct at every corner (own row delay_share), osc_lin at every corner (row osc_linearity), and `make crossings`, which now runs osc_lin as well
   * - RD-2
     - With a second seed, one sample at slow_1p32V_m20C found no operating point, ngspice fell back to a transient one, and the ring ran at 0.16 MHz from a wrong start. The decks' nodesets were fitted to two samples of the sign-off seed.
     - serious
     - Nodes that carry no current (the selector's NOR node, the edge detector's x3_up, the idle dump diode, 17 to 570 GOhm) let gmin stepping fail at its last step. Every deck, and every deck of the command benches, starts with a 1e-14 S floor on every node and without ngspice's transient fallback, and the osc and power decks lost their nodesets. Every bench fails a run whose log shows a transient operating point (a post step on the deck benches, the same check in the command benches' runs, with tests).
     - the osc bench over 30 samples of three seeds at slow_1p08V_m20C, slow_1p32V_m20C and fast_1p08V_70C (mismatch seeds record), and every run of the CI run
   * - RD-3
     - The logic clocks 310 flip-flops at 16 MHz and burns 0.68 mW with its inputs quiet, on 0.14 mm2 of die.
     - serious
     - Not built yet: clock gating and a smaller interpolation.
     - signoff/pending (logic_power, logic_size)
   * - RD-4
     - f100 over mismatch had no statistical margin: at slow_1p32V_m20C the mean of 20 samples less 3 sigma was 2.16 MHz, under 2.2 MHz, with sigma at 2.87 %.
     - moderate
     - Partly met. The ring's pb diode is two strings of two 1u/4u units, its W/L on four times the area, which halves its term (RB-1 to RB-3), and the block layout centred f100 at 2.52 to 3.06 MHz over the five corners. Mean +- 3 sigma lies inside 2.2 to 3.6 MHz at every corner (2.316 MHz at the lowest, fast_1p32V_70C), but sigma over mean is 2.07 to 2.68 % (CI run of commit 1431321), over 2.0 %, so f100_spread stays in signoff/pending. The nb reference is the next term.
     - osc with 20 samples at every corner (row osc_f100_mismatch), the README's f100 table with mean and 3 sigma
   * - RD-5
     - Power at 3.82 uW kept 4.5 % of the 4 uW row.
     - moderate
     - Not met. The block layout and the stronger drive left the power bench at 3.88 uW (CI run of commit 1431321). The design failure notes (power at typical) hold three attempts, and the split by block is in the README.
     - power at typ_1p20V_27C (row power), signoff/pending (power_margin)
   * - RD-6
     - The window bench counted 10 nA before the ring had settled, so count_typ's one-edge miss and the convert bench's 26 against 27 were at 10 nA.
     - moderate
     - The window bench holds the clock high after reset while X and pb settle, 13, 7.5 and 6.5 us at 10, 50 and 90 nA, then counts a 16-clock first frame and the counted one. It writes every half period of the counted frame against the model's and prints the worst as settle_pct. In the CI run of commit 1431321 every count equals the prediction at every corner, and the worst half period lies 0.81 % from the model's, at 10 nA at typ_1p20V_27C.
     - window at every corner (rows count_typ and count_corners), with the half periods in the README
   * - RD-7
     - Both stretch rows are missed: noise 0.47 to 0.60 LSB rms and zero drift up to 3.7 LSB.
     - moderate
     - Not built yet.
     - signoff/pending (noise_stretch, zero_drift_stretch)
   * - RD-8
     - The logic is one long module, the bench drivers live in model/, and every leaf schematic is typed out by a script.
     - moderate
     - Not built yet.
     - signoff/pending (source_structure)
   * - RD-9
     - The datasheet marked the input loops', the logic bench's and the flow's figures as extracted, and two failure notes said that a run was stopped by hand.
     - minor
     - The corner table names each figure's source (extracted only where a drawn cell is measured), and the notes say how each run ended.
     - the datasheet's corner table, written by its script from the CI run

Review of the revised plan
--------------------------

The plan's next steps and its new logic budget were read by one reviewer against the specification and this table. Five faults came back, and the plan was fixed before any of it was built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - PR-1
     - A clock gate opened by cal_busy misses the clock on which cal_req starts a calibration from normal operation, so a recalibration resumes from the last N's bit 0 and ends with cal_fail.
     - serious
     - Each gate's enable comes from the next state. Not built yet.
     - signoff/pending (logic_power)
   * - PR-2
     - 10 uW in normal operation can't hold with the frame timer, the edge capture and the output path on the free-running clock (22 to 31 uW).
     - serious
     - The logic is budgeted per flip-flop, about a dozen on the free-running clock. Not built yet.
     - signoff/pending (logic_power)
   * - PR-3
     - The plan asked for 3.4 uW of power and a quarter of the f100 window on each side, neither of which is a quarter of the row's range, and the second can't hold while the supply spreads f100 by 1.2.
     - serious
     - Each row's closing margin is written once, in the architecture's margin table: power at 3.0 uW, f100 at mean +- 3 sigma inside the window with sigma over mean at 2 % or less.
     - the README's f100 table and power figure, signoff/pending (power_margin, f100_spread)
   * - PR-4
     - The two input loops share one amplifier leaf, so moving either loop's passive into it breaks the other loop.
     - serious
     - Each passive gets a leaf of its own when the front end is drawn. Not built yet.
     - signoff/pending (front_end_layout)
   * - PR-5
     - A 30-minute CI and a longer lead-in for the window bench's runs pull against each other.
     - moderate
     - The lead-in goes to the low currents only, as a held clock that costs few time points, and every bench keeps its own runs. The convert bench's row comes first among our own and its block runs go side by side, and the osc deck times from 3.0 us. CI still takes more than 30 minutes (README, run time), since sign-off starts the convert bench's long runs late.
     - the README's table of runs and CPU per bench, from the CI run; signoff/pending (ci_run_time)

Review of the ring's composite bias diode
-----------------------------------------

The composite pb diode (RD-4) was planned first and read by one reviewer who had only the specification, the plan and the ring's netlist before and after. The reviewer's probe decks used the kit's corner and mismatch models with the ring alone. No serious fault was found, and the diode was built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - ID
     - Failing case
     - Severity
     - Resolution
     - Covered by
   * - RB-1
     - pb carries 9.4 % more gate area, so it settles 7 to 11 % slower: from a cold bias at 2 nA at ss, 1.08 V, -20 C, 71.4 us against 64.1 us with an ideal sink (54.1 against 49.2 us from an NMOS sink), and after a step from 130 to 2 nA 22.3 against 20.8 us.
     - minor
     - Accepted. Start-up runs from the supply ramp with preset high until osc_en, and in calibration every step down from the reference is taken with preset high (RB-2).
     - startup at every corner (row startup)
   * - RB-2
     - After a step from the 80 nA reference to open input, the copies carry about 117 fC of extra charge (111 fC before), some 6.8 counts in the open frame that sets Z, if the open frame followed the reference frame directly.
     - moderate
     - None needed in the circuit. The calibration holds X and pb at the preset replicas after each switch to open (DR-4), which is the case that the model bench's switch run to the open input covers.
     - the model bench's switch runs at every corner (own row settle)
   * - RB-3
     - The plan's before and after mismatch runs were not paired (another instance shifts every later device's draw), and its 12-seed terms do not add up to its whole-ring figure. The conclusion holds: the diode's own term falls from 1.98 to 1.07 % at 100 nA over 200 seeds.
     - minor
     - The sign-off runs over fixed seeds judge the result, not the probe.
     - osc with 20 samples at every corner, and the three seeds' runs

Cases that showed no fault: the composite's current against one unit's lies within 0.9922 to 1.0064 over 18 corners from 2 to 130 nA, the curve's deviation from its best-fit line moves by at most 0.021 points, the stacked diode's headroom and body effect are negligible at ss, 1.08 V, -20 C and 130 nA, and the preset replica still matches it within 1 mV.

Review of the ring's direct drive
---------------------------------

A change of the stages' topology for RD-1 was read by one reviewer with the specification, the plan and the ring's netlist before and after: stages 1 and 3 without their drive inverters, their load stages driving the next switches directly, and stage 3's load stage gated by osc_en. The reviewer's probes ran the schematic ring alone from an ideal sink. The change was built on a branch, missed the duty row on the extracted core and was reverted, so it is not in the design.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - ID
     - Failing case
     - Severity
     - Resolution
     - Covered by
   * - RS-1
     - The ring's output duty falls far below 47 % at low current: 37.2 % at 5 nA and 39.4 % at 3 nA at ff, 1.32 V, 70 C, 38.95 % at 3 nA at tt, since a1 is now a slow load-stage output with unequal rise and fall.
     - serious
     - Not built. The extracted core gave 45.8 % at fast_1p32V_70C and 100 nA.
     - the design failure notes (stage delay of the drawn ring, attempt 3)
   * - RS-2
     - At ff, 1.32 V, 70 C and 100 nA the duty is 43.35 %, so at 3.6 MHz the short half period is 120 ns, under two clocks.
     - serious
     - Not built.
     - osc at every corner (own row duty)
   * - RS-3
     - The plan compared linearity over 5 to 100 nA against 2 to 100 nA; over 2 to 100 nA the schematic ring alone bends 1.43 % at ss, 1.08 V, -20 C with the change and 1.48 % without.
     - moderate
     - Not built. Every osc_lin figure is over 2 to 100 nA.
     - osc_lin at every corner
   * - RS-4
     - The plan's probes used a 2.8 um MIM where the netlists had 2.7 um.
     - minor
     - Not built.
     - none needed

Cases that showed no fault: the disabled state and the start from it at every corner from 2 to 130 nA, no mode other than the fundamental, no double crossing of a1 or a2 in 46 runs, and less supply current than the present ring.

Review of the calibration's settling
------------------------------------

Two faults were found in the landed design, the first by the model bench's new switch runs and the second in the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CS-1
     - After 32-clock guards the reference frame read 0.99 to 2.02 edges low and the open frame 0.22 to 0.59 high, so N came out long and model_code reached 4.5 LSB at fast_1p08V_70C.
     - serious
     - A third preset replica (BR-1), guards of 80 clocks on the reference and 192 on the open input, and trials of alternating order, so each trial has one switch.
     - the model bench's switch runs at every corner (own row settle), model_code, and the logic bench (row cal_frames)
   * - DS-1
     - The datasheet did not say that codes read high after a power-up at low input, that the first code after a calibration or reset reads low, or that words held while vdda moves read tens of LSB off.
     - moderate
     - A sentence on each in the calibration, conversion and zero drift sections.
     - the datasheet

The new preset replica was planned first and read by one reviewer who had only the specification and the plan, with the front end's netlists before and after. The reviewer's probe decks ran the kit's corner and mismatch models (fixed seeds) with the ring, restorer and edge detector extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - BR-1
     - Over 40 DC mismatch samples at typ_1p20V_27C, vpp less pb spreads with a sigma of 1.46 mV, and vpn less X with 1.18 mV, several times the nominal offsets. With preset for 48 clocks and a 64-clock open guard, samples of seeds 3, 12 and 25 at typ_1p20V_27C, 15 at fast_1p08V_70C and 12 at slow_1p08V_m20C read the open frame 0.105 to 0.158 edges off.
     - serious
     - The open guard is 192 clocks, preset high for its first 48, which gives 0.017 to 0.036 edges on the same five samples (the reviewer's runs). The trials alternate their order, so the longer guard costs little calibration time (CR table below).
     - the model bench's switch runs at every corner, nominal (own row settle); the mismatch samples are the reviewer's runs and are not in CI
   * - BR-2
     - With the 80 nA reference applied before the supply, the ical pin charges to 2.57 V through the reference's 1 GOhm while vdda is at 0 V (slow_1p08V_m20C), and after a 10 us ramp X and pb come within 0.5 mV only 116 us (typ_1p20V_27C) to 181 us later. A calibration started at the end of the ramp would decide its first trial on the wrong current. The design before the change behaves the same.
     - moderate
     - Not built. The case lies outside this change, and stands in signoff/pending.
     - signoff/pending (reference_before_supply)
   * - BR-3
     - The plan put the extra supply current at about 17 nA. At DC it is 34.8 nA (32.5 to 43.7 nA over the five corners), since M6 delivers 143.5 nA into M8 and the pedestal is 4.30 nA, and vdda reaches 3.912 uW at 100 nA.
     - minor
     - The figures are corrected. The power row (4 uW) is met.
     - power at typ_1p20V_27C (row power)

Cases that showed no fault: vpp within 0.93 mV of pb at DC at the five corners, headroom at slow_1p08V_m20C (M17 0.615 V, M19 0.867 V), vpr dipping 2.0 mV when preset rises and back within 0.2 mV 1 us later, the new node settled within 6.2 us of a supply ramp, and the reference frame after its 80-clock guard within 0.046 edges.

The alternating order of the trials was written as a plan and read by one reviewer who had only the specification and the plan, after a first cut of the RTL and its cycle model existed and before either landed. The reviewer worked the sequence with frame-level and clock-level models of its own, with steady oscillators.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CR-1
     - Edge times are known to one clock, so a count's fractions err by up to 0.53 edge at 2.2 clocks an edge (0.20 rms), D by up to 0.51 edge in a trial, and the final N lands 3.4 clocks either side of the ideal one.
     - moderate
     - None in this change. The model's calibration runs the logic's own interpolation, so model_code carries the error (1.5 LSB at every corner), and the step of N stands open.
     - model_code at every corner, the logic bench (d_err_max, n_step_err_max), signoff/pending (calibration_n_step)
   * - CR-2
     - A search with no early stop that ends at N = 578 takes 13014 clocks, 22.52 frames, and 64 of 18573 sampled corners with N from 578 to 640 exceed 21 frames, against the 21 at which cal_frames counts as closed. The logic bench's 70 cases reach 19.97.
     - moderate
     - Not built. When bit 0 is dropped, the final N is the last kept trial's, whose open count could be held as Z in place of the zero frame, which gives 21.52 frames at N = 578.
     - the logic bench (row cal_frames, 24 frames), signoff/pending (cal_frames_margin)
   * - CR-3 to CR-8
     - Cases where the plan's text was silent: the zero frame at the bit-0 decision, cal_fail after an early stop with no bit kept, Z after an early stop, the clock of a shared fraction, the divider slot of a reference frame's end, and trim_load against cal_req.
     - minor
     - None needed. The RTL runs the zero frame on when bit 0 is dropped, raises cal_fail on a missed D only (or on an unmeasured one at the zero frame), takes Z from the stopping trial's own open count, takes both fractions of a shared boundary at one clock, latches each division's operands at the frame's end, and gives trim_load priority over cal_req. The module's header says so.
     - the logic bench, which compares the RTL with the cycle model on every clock of 70 cases (row logic_bench)

Cases that showed no fault: the guard and frame arithmetic, the next trial's N and the timer's cut at every bit (at least 496 clocks left, no underflow), early stops after either kind of trial, one after-switch frame in each D, frames with few edges against the four-interval windows, and the shared divider's slots.
