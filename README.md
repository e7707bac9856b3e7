# quiet-tally

quiet-tally is a self-calibrating current-to-digital converter IP for the amperometric gas-sensor channel of an industrial sensor-interface chip, on IHP SG13G2 with sg13_lv devices. It converts 0 to 100 nA into an 8-bit code at 4 uW or less on the analog supply, by frequency-to-digital sigma-delta modulation. A current-starved ring oscillator integrates the input current into phase, and a clocked edge detector samples that phase, so there is no feedback DAC. The logic counts ring edges in each frame of N clocks of the 16 MHz sample clock and subtracts a stored zero code.

```
 vcm 0.6 V ──┬──────────────┐                      ibias 100 nA ──> qt_bias ── pedestal, amplifier tails, limiter,
 sens ──> qt_rgc ──> qt_sel ─┐ (dump: dummy diode)                           load-inverter and restorer bias, preset replicas
 ical ──> qt_rgc ──> qt_sel ─┴──> node X ──> qt_mirror ── iosc ──> qt_ring ──> qt_schmitt ──┐
                          ^ sel_s, sel_r, preset                      ^ osc_en              v
 clk 16 MHz ───────────────────────────────────────────────────────────────────────────> qt_edge ── edge ──> qt_logic ──> code[7:0], frame, cal_busy, cal_fail
```


The sensor returns to vcm through its 1 nF and 100 MOhm. Its current enters sens, which a regulated cascode (qt_rgc) holds at vcm, and the 80 nA calibration reference enters ical through a second qt_rgc. The selector steers each current to node X or to its dummy diode. A self-cascode NMOS mirror copies the current at X, plus a 4 nA pedestal that keeps the ring running at zero input, into the ring's bias diode. The ring's three stage nodes are MIM capacitors charged and discharged at three times iosc. Each is sensed by a load stage whose header and footer are copies of the ring's bias, so every current in it, and its delay, scales with iosc. A Schmitt trigger restores the slow ring edges onto vddd, two flip-flops and an XOR turn every ring edge into a one-clock pulse, and a free-running ripple counter in the logic counts them.

## Results

The figures in this section come from one whole CI run, `bash .ci/run` on a clean clone of commit 13bc7ec with an empty HOME, on this machine's 8 cores (2026-12-24). Later commits changed only documents and the open items. The ring, the restorer and the edge detector are simulated from their extracted netlists; the bias, the input loops, the selector and the mirror from their schematics. Own rows are the project's, from the design review's budgets, and are held beside the specification's.

| Figure (row) | Result | Limit | Worst at |
|---|---|---|---|
| Window count against the model at 10, 50 and 90 nA (count_typ) | 1 edge off, counts 6, 23, 39 against 6, 24, 39 | at most 1 | typ_1p20V_27C, at 50 nA |
| The same at every corner (count_corners) | at most 1 edge off | at most 1 | typ_1p20V_27C (as above), fast_1p08V_70C (7 against 8 at 10 nA, 44 against 45 at 90 nA) and fast_1p32V_70C (22 against 23 at 50 nA) |
| Smallest rise of the count, 10 to 50 and 50 to 90 nA (count_monotonic) | 14 edges | at least 1 | slow_1p32V_m20C |
| f at 100 nA (osc_f100) | 2.381 to 3.138 MHz | 2.2 to 3.6 MHz | 2.381 at slow_1p32V_m20C, 3.138 at fast_1p08V_70C |
| f at 100 nA, 20 mismatch samples at each corner (osc_f100_mismatch) | 2.241 to 3.331 MHz | 2.2 to 3.6 MHz | 2.241 at slow_1p32V_m20C, sample 14 |
| Deviation from the best-fit line, 2 to 100 nA (osc_linearity) | 0.175 to 0.635 % of full scale, missed | at most 0.6 % | 0.635 at slow_1p08V_m20C, 0.540 at fast_1p32V_70C |
| Model against a direct run, f at 50 nA (model_agreement) | at most 0.37 % | at most 1 % | fast_1p32V_70C |
| Analog supply power at 100 nA (power) | 3.82 uW | at most 4 uW | typ_1p20V_27C |
| Input loop phase margin, least over the sensor and ical cases (input_loop_stability) | 67.0 to 68.3 degrees | at least 60 | slow_1p32V_m20C |
| Restored edges in the 64 us after supply ramp and enable, zero input (startup) | 11 to 22 edges | at least 4 | both slow corners |
| Duty cycle after the restorer at 100 nA (own row) | 47.9 to 52.0 % | 47 to 53 % | fast_1p32V_70C, slow_1p08V_m20C |
| Sensor pin from vcm at 100 nA (own row) | 1.45 to 4.69 mV | at most 10 mV | fast_1p32V_70C |
| The same over 20 mismatch samples (own row) | at most 6.90 mV | at most 10 mV | fast_1p32V_70C, sample 17 |
| Mirror output spread at 100 nA, sigma over mean of 20 samples (own row) | 0.84 to 0.96 % | at most 1.5 % | slow_1p32V_m20C |
| Open-frame error after a switch from the reference, preset and guard (own row) | 0.043 LSB | at most 0.1 LSB | fast_1p08V_70C |
| Ring frequency with 1 uA and 10 uA into sens (own row overrange) | 3.56 to 5.14 MHz | at most 6 MHz | fast_1p08V_70C |

The model rows of the calibrated transfer curve (model_code, model_inl, model_missing_codes), the logic's rows and the flow's rows have no bench yet, and the noise and zero-drift stretch rows are not measured yet. signoff/pending lists each of them with osc_linearity.

f at 100 nA and its spread over the 20 mismatch samples at each corner (osc bench, same run):

| Corner | f100, nominal | Mean of 20 samples | Lowest and highest sample | sigma over mean |
|---|---|---|---|---|
| typ_1p20V_27C | 2.759 MHz | 2.758 MHz | 2.607 to 2.891 MHz | 2.70 % |
| slow_1p08V_m20C | 2.796 MHz | 2.785 MHz | 2.637 to 2.872 MHz | 2.44 % |
| slow_1p32V_m20C | 2.381 MHz | 2.381 MHz | 2.241 to 2.504 MHz | 2.92 % |
| fast_1p08V_70C | 3.138 MHz | 3.140 MHz | 2.964 to 3.331 MHz | 2.76 % |
| fast_1p32V_70C | 2.616 MHz | 2.615 MHz | 2.470 to 2.788 MHz | 2.78 % |

The row holds at every sample, but the spread is over the 2.5 % that the design review set for the ring's bias at four of the five corners. The single pb diode of the ring is its largest term (see the design review, review of the ring's load stage, RR-1).

![Frequency against input current at the five corners, with the deviation from the best-fit line](doc/oscillator_curve.png)

The plot is drawn by doc/plot_oscillator.py from the osc_lin runs of the same CI run. The curve bows most at slow_1p08V_m20C, where the point at 100 nA lies 0.635 % of full scale under the line, and the design failure notes (oscillator linearity on the extracted core) give the three attempts on it.

### Schematic and extracted, side by side

Each stage node holds a 4.1 um square MIM of 25.9 fF (an AC run of the kit's cap_cmim at cap_typ) and the devices on it. The schematic carries no wiring estimate any more; the extracted ring adds the wiring below, the sum of Magic's capacitances on each node in the netlist that the CI run extracted. An earlier extraction of one MIM alone with its straps put about 1 fF of such wiring inside the kit's cap_cmim cell. About 2.7 fF of each node's wiring goes to vss, the rest mostly to the stage's own a, f, h and y nets.

| Stage node | MIM at cap_typ | Schematic: MIM | Extracted wiring | Extracted: MIM and wiring |
|---|---|---|---|---|
| n1 | 25.9 fF | 25.9 fF | 6.0 fF | 31.9 fF |
| n2 | 25.9 fF | 25.9 fF | 6.0 fF | 31.9 fF |
| n3 | 25.9 fF | 25.9 fF | 6.4 fF | 32.3 fF |

The extracted netlist also puts 10.7 to 23.7 fF of wiring on the switch drives a1 to a3, which the minimum-size inverters drive with a delay that does not scale with iosc; the design failure notes name it as a likely part of the bow.

f at 100 nA of the whole circuit (osc bench): the extracted column is the CI run above; the schematic column, from the same osc deck, is `signoff sim signoff/quiet_tally.toml osc --samples 0 --schematic` on commit 0f6b854. The MIM is sized for the extracted ring, so the schematic alone runs 27 to 36 % faster and leaves the window at three corners; sign-off judges the extracted core.

| Corner | Schematic | Extracted |
|---|---|---|
| typ_1p20V_27C | 3.648 MHz | 2.759 MHz |
| slow_1p08V_m20C | 3.629 MHz | 2.796 MHz |
| slow_1p32V_m20C | 3.042 MHz | 2.381 MHz |
| fast_1p08V_70C | 4.283 MHz | 3.138 MHz |
| fast_1p32V_70C | 3.498 MHz | 2.616 MHz |

### Crossings outside the sign-off corners

`make crossings` runs the shortest bench of each block (osc, rgc, startup, settle) once at six crossings that the specification's ranges allow: slow MOS at 70 C and fast MOS at -20 C, fast and hot at the low supply, the MIM and resistors at the end opposite to the MOS corner, and vdda and vddd at opposite ends. The table that the same target writes, Crossings outside the sign-off corners, holds every figure. With the stage MIM at 4.0 um, f100 reached 3.621 MHz at ss_1p08V_70C_bcs, over the 3.6 MHz row; at 4.1 um every figure there is inside its row, f100 from 2.331 to 3.470 MHz.

### Power

The power bench gives 3.82 uW on vdda at typ_1p20V_27C, inside the specification's 4 uW but over the 3 uW that the project keeps for margin. A copy of that run with a 0 V source in each block's supply splits it at 100 nA: ring 1.79 uA, sensor loop amplifier 0.61 uA, bias 0.39 uA, restorer 0.36 uA, ical loop amplifier 0.05 uA (a probe run on the design just before the MIM change of commit 0f6b854, 3.84 uW in all). The design failure notes (power at typical) give the attempt and what a fix needs.

## Layout

The ring (qt_ring), the restorer (qt_schmitt) and the edge detector (qt_edge) are drawn. Each has a short Magic script in layout/, on placement and wiring procedures shared in layout/place.tcl, and `make layout` writes build/layout/CELL.gds from them. The devices come from the kit's own generators (sg13g2::sg13_lv_nmos, sg13_lv_pmos and cap_cmim), and everything else is plain paint and the kit's via procedures.

A cell is one row of devices and ties centred on y = 0, with the PMOS in one n-well per supply and the NMOS outside. Every device terminal has a Metal2 column of its own, which rises to a horizontal Metal3 track of its net. The devices use only Metal1 and Metal2, so the tracks run over them: the shortest nets take the lowest free track and the long ones pass above. Nets named quiet get a track with no neighbour along their span, and nets named as shields take the next tracks. A substrate tie sits at each end of every NMOS group and after every few devices, so no N+ area outside a well is more than about 10 um from one (17 um in the ring), and each n-well has its own ties. Ports are labelled on their tracks in the top cell. layout/rules.py measures the kit's LU.b tie distance and the wide-line spacing rules on each drawn cell in `make test`.

| Cell | Size | Wiring (extracted) | DRC | LVS | Row on the cell alone, typ_1p20V_27C / slow_1p08V_m20C / fast_1p32V_70C |
|---|---|---|---|---|---|
| qt_schmitt | 770 um2 (67.6 x 11.4 um) | 62.1 fF | no violation | match | hysteresis 174.8 / 127.8 / 231.6 mV, at least 100 mV |
| qt_edge | 1513 um2 (126.6 x 12.0 um) | 235.6 fF | no violation | match | 16 / 16 / 16 pulses for 16 input edges |
| qt_ring | 5333 um2 (351.9 x 15.2 um) | 340.1 fF | no violation | match | ring alone at 100 nA of iosc 2.639 / 2.693 / 2.511 MHz, 2.2 to 3.6 MHz |

The figures are from the same CI run (`signoff run signoff/qt_schmitt.toml`, `qt_edge.toml` and `qt_ring.toml`, which `make test` calls).

In the restorer, the isch mirrors (M1, M2, M4, M10) stand side by side in one orientation, as do the ns mirrors (M3, M7, M13). The trigger devices sit on either side of the well boundary with no tie between them, and the trigger node y has no track beside its own, which keeps it near 4 fF. The header (M4, 9.5 um wide) and the footer (M7, 8 um) set the row's height. The edge detector's flip-flop is drawn once as a subcell and placed twice, and the XOR is a second subcell, so qt_edge is the drawn leaf and holds both. In the flip-flop the clocked devices and the clock inverters sit on either side of the well boundary, so ckn and ckp, which toggle every clock, stay near 9 and 5 fF, and ck has no track beside its own.

The ring begins with its bias reference. The pb diode M1 stands among the four PMOS copies that feed the nb reference, and the four nb diodes stand side by side, each group with a dummy at either end. The three stages follow, drawn by one procedure, so their devices, MIMs and load stages are alike. Each stage's three starving copies of pb and of nb sit next to their own switch, because the charge on the source net (t or u) lands on the stage node every time the switch closes. The load stage's PMOS and NMOS face each other across the well edge, and the MIM comes right after them, so the load output y never crosses the MIM and the stage node n crosses it once. Stage 3 is placed between stages 1 and 2, which keeps a1, driven by the osc_en NAND, short. Every switching net has a track with no neighbour, and the vdda and vss tracks lie between the switching nets and pb and nb. The MIM side is the variable mim_side at the top of layout/qt_ring.tcl, 4.1 um as in the schematic. ithr is a port that nothing inside the ring uses, so it is brought out on a pin of its own.

qt_core has no wire loads of its own; the extracted cells carry theirs. qt_top keeps 5 fF estimates on the logic's four control outputs, since the logic is not drawn.

![The restorer, qt_schmitt](doc/layout_qt_schmitt.png)

![The edge detector, qt_edge, with the clock buffer, the two flip-flops and the XOR from left to right](doc/layout_qt_edge.png)

![The ring, qt_ring, with the bias reference on the left, then stage 1, the decoupling inverter, stage 3 and stage 2](doc/layout_qt_ring.png)

## Integration

The trim port (trim_load, trim_n, trim_zero) loads stored words in place of a calibration, and benches use it to run with known words. The count benches load N = 128 and a zero code of 0, so the code is the edge count of a 128-clock window. The ical pin is specified for 1 to 10 pF of pad and wiring capacitance, since its loop has no sensor capacitor and is compensated for that range. vcm carries no DC current. After the selector first sends the sensor's current to node X, X takes several microseconds to settle (the ring's period is within 1 % of its final value about 4 us later at 90 nA and about 8 us later at 10 nA, in the whole-circuit runs of make sim at typ_1p20V_27C), so the first frame after reset is not a converted one.

The calibration search, the model's transfer curve and the logic's own benches are not built yet. signoff/pending lists them, and every row that is missed, with its reason.

## Using it

| Command | What it does |
|---|---|
| `make sim` | The main job: the whole circuit at typ_1p20V_27C on its schematics, with the logic cosimulated through d_cosim and Verilator, converting 10, 50 and 90 nA in a 128-clock frame beside the model's curve, and printing each count beside the model's prediction. |
| `make test` | The README's test command, which .ci/run calls: draws the layout, regenerates the netlists and checks them against circuit/, builds the cosimulated logic, runs the unit tests and the layout rule script, runs `signoff run` on every configuration in signoff/, and prints signoff/pending. |
| `make layout` | Draws the ring, the restorer and the edge detector from their Magic scripts into build/layout/. |
| `make crossings` | Runs the crossings outside the sign-off corners and writes their table. |

`make schematics` writes every leaf schematic from its script in xschem/generate/, and `make netlists` writes circuit/ from xschem/.

`make sim` runs its nine simulations side by side, the three whole-circuit runs and the six oscillator runs of the model's curve, and prints a line as each starts and ends, with the seconds since the start. The runs go to build/runs/window/typ_1p20V_27C/, one folder a run (top_10na, osc_30na and so on), each with its deck, log and table. Runs of the model's curve whose deck text and included files match a run that finished before are copied from build/reuse/ instead of run again, and their log says so. At the end it prints, for each current:

- count_10na and the others: the code that the logic strobed for the second frame after reset, which with N = 128 and a zero code of 0 is the number of restored edges it counted;
- predicted_: the count that the model predicts for the same 128 clocks, from the ring's last edge before the frame, its level there, and the model's frequency and duty at that current;
- direct_: the restored edges that fall inside the same 128 clocks in the run's own waveform, counted by the bench without the logic, which checks the logic's counting;
- phase_: where in its half period the ring stood at the frame's first clock, 0 just after an edge and 1 just before the next;
- count_err: the largest distance between count and predicted over the three currents (the rows count_typ and count_corners);
- count_step_min: the smallest rise of the count from 10 to 50 nA and from 50 to 90 nA (row count_monotonic).

With the decks of commit 13bc7ec and the machine otherwise idle, `QT_JOBS=9 python3 model/window.py`, the command that `make sim` runs once the netlists and the cosimulated logic are built, took 6 min 31 s (15.4 minutes of CPU), still over the 6 minutes it should keep. The six oscillator runs were copied from build/reuse/ in that run. The whole-circuit runs ended after 235, 298 and 389 s, and it printed:

| Current | count | predicted | direct | phase |
|---|---|---|---|---|
| 10 nA | 8 | 8 | 8 | 0.073 |
| 50 nA | 29 | 29 | 29 | 0.080 |
| 90 nA | 52 | 52 | 52 | 0.488 |

with count_err = 0 and count_step_min = 21. These are schematic figures: the ring runs faster on its schematic than extracted (see the side-by-side table), so the counts are higher than the CI run's 6, 23 and 39. Before the whole-circuit runs took reltol 1e-3, the same command took 10 min 12 s and printed 7, 29 and 52 against predictions of 8, 29 and 52.

### Run time

The CI run above took 30 min 37 s on 8 cores and 228 minutes of CPU (user time from `time`), over the 30 minutes and 200 core-minutes that CI must keep, by 37 s and 28 minutes. On a 2-core machine the same CPU time would need at least 114 minutes (228 divided by 2, an estimate, not a run), under the 120-minute stop with almost no margin. The table gives each bench's runs and the analysis time that ngspice printed in each log. That time counts the time a run waits for a core, so it adds up to more than the machine gave: 394 minutes against 228 of CPU.

| Configuration | Bench | Runs | Reused runs | Analysis s |
|---|---|---|---|---|
| quiet_tally | window | 45 | 0 | 14578 |
| quiet_tally | osc | 105 | 0 | 5570 |
| quiet_tally | osc_lin | 27 | 33 | 2473 |
| quiet_tally | model | 3 | 32 | 305 |
| quiet_tally | startup | 5 | 0 | 276 |
| quiet_tally | power | 1 | 0 | 144 |
| quiet_tally | faults/ring_cap_doubled | 5 | 0 | 135 |
| quiet_tally | settle | 1 | 0 | 122 |
| quiet_tally | rgc | 45 | 0 | 8 |
| all | | 237 | 65 | 23613 (394 minutes of analysis) |

The window bench takes most of it: its 15 whole-circuit runs (three currents at five corners) each simulate 17 us of the whole circuit with the 16 MHz clock. Most of their time points fall within 4 ns of a clock edge, where the edge detector switches, and each ring edge costs several hundred more. They run with reltol 1e-3 in place of sign-off's 1e-4 (see model/window.py for the comparison), which took 39 minutes of CPU off the previous CI run (39 min 31 s and 299 minutes on commit 0f6b854). The design failure notes (run time of the whole-circuit runs) record the other attempts.

## The sign-off tool

The project needs `signoff`, the sign-off tool installed on this machine, which runs every bench and judges it against the locked rows of the specification (signoff/quiet_tally.limits.toml is an exact copy of the lock, included by signoff/quiet_tally.toml). Only its last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that what failed stands in signoff/pending, and the configuration is not signed off.

The Python model and the tests need numpy, scipy, matplotlib, pytest and the klayout module, which .ci/run installs. ngspice 45, xschem, Magic, netgen, KLayout, Verilator, Icarus Verilog and the IHP SG13G2 kit under $PDK_ROOT come with the machine.

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics, the symbols of the flip-flop and the XOR, and the scripts in xschem/generate/ that write the schematics |
| circuit/ | netlists written from xschem (marked so), and the hand-written levels qt_frontend, qt_core, qt_top and the logic's cosimulation wrapper qt_logic |
| rtl/ | SystemVerilog logic and its cosimulation build |
| bench/ | ngspice decks and the bench sources; bench/crossings/ holds the configuration of the crossings |
| model/ | the Python model and the measurement code of the command benches |
| layout/ | Magic scripts of the drawn cells, their shared placement procedures, and the rule script |
| signoff/ | the configurations (the converter's, and one of kind analog for each drawn cell), the locked limits, and the open items |
| doc/ | design review, design failures, the crossings table, plots and layout views with their scripts |
| tests/ | unit tests, the rule script's test layouts (tests/cases/) and planted faults (tests/faults/) |
