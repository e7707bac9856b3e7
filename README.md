# quiet-tally

quiet-tally is a self-calibrating current-to-digital converter IP for the amperometric gas-sensor channel of an industrial sensor-interface chip, on IHP SG13G2 with sg13_lv devices. It converts 0 to 100 nA into an 8-bit code at 4 uW or less on the analog supply, by frequency-to-digital sigma-delta modulation. A current-starved ring oscillator integrates the input current into phase, and a clocked edge detector samples that phase, so there is no feedback DAC. The logic counts ring edges in each frame of N clocks of the 16 MHz sample clock and subtracts a stored zero code. A start-up calibration finds N against an 80 nA reference and the zero code from a frame with the input open. doc/datasheet.md describes the converter for an integrator.

```
 vcm 0.6 V ──┬──────────────┐                      ibias 100 nA ──> qt_bias ── pedestal, amplifier tails, limiter,
 sens ──> qt_rgc ──> qt_sel ─┐ (dump: dummy diode)                           load-inverter and restorer bias, preset replicas
 ical ──> qt_rgc ──> qt_sel ─┴──> node X ──> qt_mirror ── iosc ──> qt_ring ──> qt_schmitt ──┐
                          ^ sel_s, sel_r, preset                      ^ osc_en              v
 clk 16 MHz ───────────────────────────────────────────────────────────────────────────> qt_edge ── edge ──> qt_logic ──> code[7:0], frame, cal_busy, cal_fail
```


The sensor returns to vcm through its 1 nF and 100 MOhm. Its current enters sens, which a regulated cascode (qt_rgc) holds at vcm, and the 80 nA calibration reference enters ical through a second qt_rgc. The selector steers each current to node X or to its dummy diode. A self-cascode NMOS mirror copies the current at X, plus a 4 nA pedestal that keeps the ring running at zero input, into the ring's bias diode. The ring's three stage nodes are MIM capacitors charged and discharged at three times iosc. Each is sensed by a load stage whose header and footer are copies of the ring's bias, so every current in it, and its delay, scales with iosc. A Schmitt trigger restores the slow ring edges onto vddd, two flip-flops and an XOR turn every ring edge into a one-clock pulse, and a free-running ripple counter in the logic counts them.

## Results

The figures in this section come from one whole CI run, `bash .ci/run` on a clean clone of commit 8c5e3c4 with an empty HOME, on this machine's 8 cores (2026-12-26), called the CI run. It ended with exit 0, SIGNOFF PASS for the three drawn cells' configurations and SIGNOFF OPEN for quiet_tally, whose one failing row, our own delay_share, stands in signoff/pending; every planted fault was caught, and no run fell back to a transient operating point. Later commits changed only documents and their scripts. The ring, the restorer and the edge detector are simulated from their extracted netlists; the bias, the input loops, the selector and the mirror from their schematics. Model figures come from the model bench, which runs the same netlists at each corner. Own rows are the project's, from the design review's budgets, and are held beside the specification's.

| Figure (row) | Result | Limit | Worst at |
|---|---|---|---|
| Window count against the model at 10, 50 and 90 nA (count_typ) | equal at every current, counts 7, 24, 40 | at most 1 | |
| The same at every corner (count_corners) | equal at every corner and current | at most 1 | |
| Smallest rise of the count, 10 to 50 and 50 to 90 nA (count_monotonic) | 15 edges | at least 1 | slow_1p32V_m20C, fast_1p32V_70C |
| f at 100 nA (osc_f100) | 2.522 to 3.063 MHz | 2.2 to 3.6 MHz | fast_1p32V_70C, fast_1p08V_70C |
| f at 100 nA, 20 mismatch samples at each corner (osc_f100_mismatch) | 2.394 to 3.299 MHz | 2.2 to 3.6 MHz | fast_1p32V_70C and fast_1p08V_70C samples |
| Deviation from the best-fit line, 2 to 100 nA (osc_linearity) | 0.156 to 0.513 % of full scale | at most 0.6 % | slow_1p08V_m20C |
| Code error after calibration at 10, 50 and 90 nA, worst start phase (model_code) | 1.5 LSB at every corner | at most 3 LSB | |
| INL after calibration (model_inl) | 0.43 to 1.49 LSB | at most 2 LSB | slow_1p08V_m20C |
| Missing codes (model_missing_codes) | none | none | |
| Model against a direct run, f at 50 nA (model_agreement) | at most 0.185 % | at most 1 % | slow_1p08V_m20C |
| Analog supply power at 100 nA (power) | 3.92 uW | at most 4 uW | typ_1p20V_27C |
| Input loop phase margin, least over the sensor and ical cases (input_loop_stability) | 67.0 to 68.3 degrees | at least 60 | slow_1p32V_m20C |
| Restored edges in the 64 us after supply ramp and enable, zero input (startup) | 10 to 20 edges | at least 4 | slow_1p32V_m20C |
| Calibration time over N at the final N, logic bench (cal_frames) | 19.97 frames | at most 24 | over the oscillator envelope |
| Logic bench failures (logic_bench) | 0 of 70 cases | 0 | |
| Unknown outputs after reset, Icarus (logic_reset) | 0 | 0 | |
| Violations after detailed routing (flow_routing) | 0 | 0 | |
| Worst setup and hold slack at the slow and fast Liberty corners, 5 % derate (flow_setup, flow_hold) | 36.8 ns and 0.18 ns | at least 0 | |
| y-to-a delays at 100 nA, share of the period (own row delay_share) | 0.93 to 3.47 %, missed at three corners | at most 1.5 % | slow_1p08V_m20C |
| Duty cycle after the restorer at 100 nA (own row duty) | 49.12 to 51.09 % | 47 to 53 % | fast_1p32V_70C, slow_1p08V_m20C |
| Sensor pin from vcm at 100 nA (own row sens_error) | 1.45 to 4.69 mV | at most 10 mV | fast_1p32V_70C |
| The same over 20 mismatch samples (own row sens_error_mismatch) | at most 5.27 mV | at most 10 mV | fast_1p32V_70C |
| Mirror output spread at 100 nA, sigma over mean of 20 samples (own row mirror_match) | 0.75 to 0.89 % | at most 1.5 % | slow_1p32V_m20C |
| Error of the frame after each switch of the calibration, to the reference and to the open input, after its guard (own row settle) | 0.009 to 0.022 LSB | at most 0.1 LSB | fast_1p08V_70C |
| Ring frequency with 1 uA and 10 uA into sens (own row overrange) | 3.68 to 4.94 MHz | at most 6 MHz | fast_1p08V_70C |
| Whole-circuit codes with the model's words against the model's codes, 10, 50 and 90 nA (own row convert_agreement) | 0 LSB (26, 128, 229 against 26, 128, 229) | at most 1 | |

The two stretch rows are printed and missed: the noise estimate is 0.47 to 0.64 LSB rms against 0.5, and the zero drift from -20 to 70 C is 0.65 to 4.07 LSB against 1. signoff/pending lists what is still open: our row delay_share, and the project's own items for linearity, spread, power and calibration-time margin, the stage nodes' MIM share, the three seeds' runs, the run time, the logic's power and size, the step of N, a reference applied before the supply, the stretch rows and the parts not built yet.

f at 100 nA, its spread over the 20 mismatch samples at each corner, and the share of the period that the six y-to-a delays take (osc bench, same run):

| Corner | f100, nominal | Mean of 20 samples | sigma over mean | Mean - 3 sigma to mean + 3 sigma | Lowest and highest sample | Delay share |
|---|---|---|---|---|---|---|
| typ_1p20V_27C | 2.797 MHz | 2.830 MHz | 3.10 % | 2.567 to 3.094 MHz | 2.661 to 3.023 MHz | 1.63 % |
| slow_1p08V_m20C | 2.998 MHz | 3.017 MHz | 2.93 % | 2.753 to 3.282 MHz | 2.826 to 3.212 MHz | 3.47 % |
| slow_1p32V_m20C | 2.545 MHz | 2.577 MHz | 3.24 % | 2.326 to 2.828 MHz | 2.418 to 2.765 MHz | 1.81 % |
| fast_1p08V_70C | 3.063 MHz | 3.100 MHz | 2.97 % | 2.823 to 3.376 MHz | 2.919 to 3.299 MHz | 1.44 % |
| fast_1p32V_70C | 2.522 MHz | 2.553 MHz | 3.08 % | 2.317 to 2.789 MHz | 2.394 to 2.722 MHz | 0.93 % |

Mean ± 3 sigma lies inside 2.2 to 3.6 MHz at every corner, since the block layout centred the corners at 2.52 to 3.06 MHz, but sigma over mean is 2.93 to 3.24 %, over the 2.0 % at which the row counts as closed. The bias block's five new devices come before the ring in the netlist, and another instance shifts every later device's draw (design review, RB-3), so these 20 samples of each corner are other draws than the CI run of commit 1431321, which gave 2.07 to 2.68 % with the same seeds; the new devices themselves do not enter the osc run, whose preset stays low. The composite pb diode halved the diode's own term (design review, RB-3), and the osc bench gave 2.05 to 2.23 % at three corners on the ring as drawn before the block layout (design failure notes, frequency spread over mismatch at the slow corner). The nb reference is the next term. The delay share is the sum of the six delays from each load-stage output y to the next switch drive a, mid-supply to mid-supply, over the timed periods: it does not scale with iosc, so it bends the curve. Our row holds it to 1.5 %, and three corners miss it (signoff/pending).

The window bench counts each current once node X and the ring have settled (the README's section on `make sim` describes its start). In the CI run every count equals the model's prediction and the edges in the waveform at every corner (count_err 0), and the worst half period inside a counted frame lies 0.73 % from the model's settled one, at 10 nA at typ_1p20V_27C. Its six half periods there:

| Level | Half period in the frame | Settled (model) | Error |
|---|---|---|---|
| low | 1292.06 ns | 1301.50 ns | -0.73 % |
| high | 1203.43 ns | 1209.02 ns | -0.46 % |
| low | 1297.45 ns | 1301.50 ns | -0.31 % |
| high | 1206.19 ns | 1209.02 ns | -0.23 % |
| low | 1299.00 ns | 1301.50 ns | -0.19 % |
| high | 1207.44 ns | 1209.02 ns | -0.13 % |

The other corners stay within 0.32 %, and 50 and 90 nA within 0.32 % everywhere.

![Frequency against input current at the five corners, with the deviation from the best-fit line](doc/oscillator_curve.png)

The plot is drawn by doc/plot_oscillator.py from the osc_lin runs of the same CI run. The curve bows most at slow_1p08V_m20C. Every frequency is timed once the ring has settled, 3.6 us or three periods after its start, whichever is later. The ring runs from the start of each run, from stage 1's capacitor held empty in the operating point, because an enable edge pulls its bias node down for a few microseconds (design failure notes, oscillator frequency read before the ring had settled).

### The model, calibrated

The model bench calibrates the model at each corner with the logic's own search (model/logic.py, the same cycle model that the logic bench checks the RTL against), then reads codes and the transfer curve. Its ring follows, after each switch of the selector, the lag that two transistor runs at the same corner measure (model/settling.py). One starts settled on the reference and switches to the open input with preset as the logic drives it, the other starts settled on the open input and switches to the reference. Both run the ring with the clock held, read its phase from the crossings of its three stage nodes, and count the frame after the logic's guard against the settled rate at the end of the same run, which is the own row settle. Per corner, in the CI run:

| Corner | N, Z | Calibration, frames | Frame after the switch to the reference / to the open input | Code error at 10 / 50 / 90 nA | Budget: quantisation, rounding, other | INL | DNL | Missing codes | f50 model against direct |
|---|---|---|---|---|---|---|---|---|---|
| typ_1p20V_27C | 764, 11.75 | 14.9 | -0.020 / -0.018 | 1.5 / 0.5 / 0.5 | 0.96, 0.25, 0.79 | 0.95 | 0.06 | 0 | 0.022 % |
| slow_1p08V_m20C | 704, 10.125 | 6.9 | -0.019 / +0.004 | 0.5 / 1.5 / 0.5 | 0.80, 0.12, 1.05 | 1.49 | 0.06 | 0 | 0.185 % |
| slow_1p32V_m20C | 836, 11.5 | 17.5 | -0.011 / -0.008 | 1.5 / 1.5 / 0.5 | 0.86, 0.50, 0.69 | 0.81 | 0.05 | 0 | 0.004 % |
| fast_1p08V_70C | 708, 15.75 | 17.8 | -0.022 / -0.007 | 0.5 / 0.5 / 1.5 | 0.96, 0.25, 1.27 | 0.43 | 0.06 | 0 | 0.109 % |
| fast_1p32V_70C | 860, 17.5 | 15.1 | -0.009 / -0.009 | 1.5 / 1.5 / 0.5 | 0.78, 0.50, 0.91 | 1.21 | 0.09 | 0 | 0.131 % |

All figures in LSB (an edge is an LSB at the calibrated N) except the frames and the last column. The switch runs use nominal devices; five mismatch samples of the design review (BR-1) read the open frame 0.017 to 0.036 edges off, and they are not part of CI. With the model's words the whole circuit (convert bench, extracted core, typ_1p20V_27C) converted 10, 50 and 90 nA to codes 26, 128 and 229, equal to the model's codes for the same frames. The convert bench calibrates the model from its own block runs, without the switch runs, so its words (N = 764, Z = 11.875) differ from the model bench's by an eighth of an edge in Z. The datasheet (doc/datasheet.md) gives the transfer curve, offset and gain, raw and calibrated, and the corner table.

### The logic

qt_logic (rtl/qt_logic.sv) holds the ripple counter, the frame timer, the output register and the start-up calibration. The calibration's trials alternate their order, reference first for bits 8, 6, 4, 2 and 0 and open input first for the others, so that a trial's first frame follows the last trial's second frame on the same input and only its second frame follows a switch of the selector: 80 clocks on the reference, or 192 clocks on the open input with preset high for the first 48. The next trial's first frame starts before the decision, with the N that keeps the bit, and is cut by the bit's weight when the decision drops it. Its bench (bench/logic/) drives the Verilator model of the RTL with edge streams built from the oscillator's envelope over every corner and its mismatch extremes, at known fractional phases, and checks every clock's outputs against the cycle model in model/logic.py, which the model's calibration also uses. In the CI run its 70 cases (815924 clocks) gave no failure, at most 19.97 frames of calibration, and, against the exact edge counts of each case's envelope, D within 0.74 edges of 204 and Z within 0.16 edges of the open count at the final N. A search that never stops early and ends at N = 578 would take 22.5 frames, inside the 24 of the specification but over the 21 at which the row counts as closed (signoff/pending, cal_frames_margin). The reset test (bench/reset/, Icarus Verilog) finds no unknown output after reset.

The flow bench (flow/run.py) takes the logic through the kit's stock OpenROAD flow for sg13g2_stdcell on 2 cores, then times the routed netlist at the slow and fast Liberty corners with a 5 % derate. The ripple counter's stages are generated clocks (flow/constraint.sdc), made after the clock tree since the tree builder does not take them. In the CI run: no route violation, setup slack 36.8 ns and hold slack 0.18 ns, 3592 cells and 51631 um2 of cells. That is far more than the 400 cells that the architecture's budget allowed; the calibration's interpolation, divider and search registers take most of it, and OpenROAD's power estimate (0.63 to 0.97 mW at its default activity) is far over the analog supply's. Both stand in signoff/pending.

### Schematic and extracted, side by side

Each stage node holds a 2.7 um square MIM of 11.4 fF (an AC run of the kit's cap_cmim at cap_typ) and the devices on it. The schematic carries no wiring estimate; the extracted ring adds the wiring below, the sum of Magic's capacitances on each node in the netlist that the CI run extracted. Since the block layout runs the stage nodes between blocks, the wiring is now the larger part of each node, against the two thirds in a MIM that the design review asked for (DR-2). Its capacitance is linear, so it adds to the ramp like the MIM, but it follows the metal's corners instead of the MIM's.

| Stage node | MIM at cap_typ | Extracted wiring | of it to vss | Extracted: MIM and wiring |
|---|---|---|---|---|
| n1 | 11.4 fF | 15.3 fF | 5.5 fF | 26.7 fF |
| n2 | 11.4 fF | 26.3 fF | 16.3 fF | 37.7 fF |
| n3 | 11.4 fF | 13.3 fF | 4.9 fF | 24.7 fF |

The switch drives a1 to a3 carry 6.9, 4.0 and 4.0 fF and the load outputs y1 to y3 2.7 to 3.6 fF, against 10.7 to 23.7 fF on a1 to a3 when each stage was drawn whole.

The MIM is sized for the extracted ring, so the ring runs much faster on its schematic alone, and sign-off judges the extracted core. The schematic runs at the five corners were not repeated on this design; on the ring as first drawn (4.1 um MIM, commit 092cdd2) the schematic ran 28 to 36 % faster than the extracted core.

### Crossings outside the sign-off corners

`make crossings` runs the shortest bench of each block (osc, osc_lin, rgc, startup, settle) once at six crossings that the specification's ranges allow: slow MOS at 70 C and fast MOS at -20 C, fast and hot at the low supply, the MIM and resistors at the end opposite to the MOS corner, and vdda and vddd at opposite ends. The table that the same target writes, Crossings outside the sign-off corners, holds every figure; it is from commit e6efae8 and predates the block layout, and the target was not run again on this design. Two of the crossings were run on the block layout (commit e3ca3a1, osc and osc_lin): f100 3.413 and 3.211 MHz, duty 49.9 and 51.1 %, and osc_lin 1.057 % at ss_1p08V_70C_bcs, over the 0.6 % row, and 0.417 % at ss_1p08V_m20C_bcs (design failure notes, stage delay of the drawn ring).

### Power

The power bench gives 3.92 uW on vdda at typ_1p20V_27C in the CI run, inside the specification's 4 uW but over the 3.0 uW at which the row counts as closed. A copy of the power run with a 0 V source in each block's supply (commit e3ca3a1, the block layout with the single pb diode; the composite diode draws the same current) splits it at 100 nA as below. That was before the bias block's third preset replica, which adds 34.8 nA at typ_1p20V_27C (DC, input open, design review BR-3):

| Block | Current on vdda |
|---|---|
| ring | 1.824 uA |
| sensor loop amplifier | 0.606 uA |
| bias | 0.388 uA |
| restorer | 0.360 uA |
| ical loop amplifier | 0.052 uA |
| selector | 0.002 uA |
| all | 3.232 uA |

Inside the ring, probes of the ring alone put 0.51 uA in the pb and nb reference, 0.44 uA in the load stages' headers, 0.34 uA in the starving copies and 0.33 uA in the drive inverters. The design failure notes (power at typical) give three attempts and what a fix needs. On vddd the same run gives 2.96 uW for the edge detector. The logic is not in that run; OpenROAD's report_power after routing estimates it at 0.63 mW at the slow and 0.97 mW at the fast Liberty corner with its default activity (flow bench), most of it the clock of 310 flip-flops, and it stands in signoff/pending.

## Layout

The ring (qt_ring), the restorer (qt_schmitt) and the edge detector (qt_edge) are drawn. Each has a short Magic script in layout/, on placement and wiring procedures shared in layout/place.tcl, and `make layout` writes build/layout/CELL.gds from them. The devices come from the kit's own generators (sg13g2::sg13_lv_nmos, sg13_lv_pmos and cap_cmim), and everything else is plain paint and the kit's via procedures.

A cell is one row of devices and ties centred on y = 0, with the PMOS in one n-well per supply and the NMOS outside. Every device terminal has a Metal2 column of its own, which rises to a horizontal Metal3 track of its net. The devices use only Metal1 and Metal2, so the tracks run over them: the shortest nets take the lowest free track and the long ones pass above. Nets named quiet get a track with no neighbour along their span, and nets named as shields take the next tracks. A substrate tie sits at each end of every NMOS group and after every few devices, so no N+ area outside a well is more than about 10 um from one (17 um in the ring), and each n-well has its own ties. Ports are labelled on their tracks in the top cell. layout/rules.py measures the kit's LU.b tie distance and the wide-line spacing rules on each drawn cell in `make test`.

| Cell | Size | Wiring (extracted) | DRC | LVS | Row on the cell alone, typ_1p20V_27C / slow_1p08V_m20C / fast_1p32V_70C |
|---|---|---|---|---|---|
| qt_schmitt | 770 um2 (67.6 x 11.4 um) | 62.1 fF | no violation | match | hysteresis 174.8 / 127.8 / 231.6 mV, at least 100 mV |
| qt_edge | 1513 um2 (126.6 x 12.0 um) | 235.6 fF | no violation | match | 16 / 16 / 16 pulses for 16 input edges |
| qt_ring | 5669 um2 | 334.9 fF | no violation | match | ring alone at 100 nA of iosc 2.713 / 2.901 / 2.451 MHz, 2.2 to 3.6 MHz |

The figures are from the same CI run (`signoff run signoff/qt_schmitt.toml`, `qt_edge.toml` and `qt_ring.toml`, which `make test` calls).

In the restorer, the isch mirrors (M1, M2, M4, M10) stand side by side in one orientation, as do the ns mirrors (M3, M7, M13). The trigger devices sit on either side of the well boundary with no tie between them, and the trigger node y has no track beside its own, which keeps it near 4 fF. The header (M4, 9.5 um wide) and the footer (M7, 8 um) set the row's height. The edge detector's flip-flop is drawn once as a subcell and placed twice, and the XOR is a second subcell, so qt_edge is the drawn leaf and holds both. In the flip-flop the clocked devices and the clock inverters sit on either side of the well boundary, so ckn and ckp, which toggle every clock, stay near 9 and 5 fF, and ck has no track beside its own.

The ring begins with its bias reference. The pb diode is four 1u/4u units in two strings of two, which gives it a unit's W/L on four times its area, so its mismatch, the largest term of the f100 spread, is halved while every unit matches the copies. Its units stand among the four PMOS copies that feed the nb reference, and the four nb diodes stand side by side, each group with a dummy at either end. Three blocks follow, drawn by one procedure and placed in the order 2, 1, 3. Block k holds stage k's starving sources, switches and MIM beside the load stage and drive inverter of the stage before it, so the drive output a and its input y stay a few devices long (4.0 to 6.9 fF extracted, against 10.7 to 23.7 fF when each stage was drawn whole). The run between blocks is the stage node n instead, whose wiring only adds to its MIM, so its effect scales with iosc like the ramps. Each stage's three starving copies of pb and of nb sit next to their own switch, because the charge on the source net (t or u) lands on the stage node every time the switch closes. The order 2, 1, 3 puts the longest run on n2, the middle stage of each half period, which keeps the two halves of the period equal. Every switching net has a track with no neighbour, and the vdda and vss tracks lie between the switching nets and pb and nb. The MIM side is the variable mim_side at the top of layout/qt_ring.tcl, 2.7 um as in the schematic. ithr is a port that nothing inside the ring uses, so it is brought out on a pin of its own.

qt_core has no wire loads of its own; the extracted cells carry theirs. qt_top keeps 5 fF estimates on the logic's four control outputs, since the logic is not drawn.

![The restorer, qt_schmitt](doc/layout_qt_schmitt.png)

![The edge detector, qt_edge, with the clock buffer, the two flip-flops and the XOR from left to right](doc/layout_qt_edge.png)

![The ring, qt_ring, with the bias reference on the left, then the blocks of stages 2, 1 and 3](doc/layout_qt_ring.png)

## Integration

doc/datasheet.md is the integrator's view: pins, conversion, the transfer curve, calibration, the trim port, power, area and the corner table. The trim port (trim_load, trim_n, trim_zero) loads stored words in place of a calibration, and benches use it to run with known words. The count benches load N = 128 and a zero code of 0, so the code is the edge count of a 128-clock window, and the convert bench loads the model's words. The ical pin is specified for 1 to 10 pF of pad and wiring capacitance, since its loop has no sensor capacitor and is compensated for that range. vcm carries no DC current.

## Using it

| Command | What it does |
|---|---|
| `make sim` | The main job: the whole circuit at typ_1p20V_27C on its schematics, with the logic cosimulated through d_cosim and Verilator, converting 10, 50 and 90 nA in a 128-clock frame beside the model's curve, and printing each count beside the model's prediction. |
| `make test` | The README's test command, which .ci/run calls: draws the layout, regenerates the netlists and checks them against circuit/, builds the cosimulated logic, runs the unit tests and the layout rule script, runs `signoff run` on every configuration in signoff/, and prints signoff/pending. |
| `make layout` | Draws the ring, the restorer and the edge detector from their Magic scripts into build/layout/. |
| `make flow` | Takes the logic through the OpenROAD flow into build/flow/ and times it, as the flow bench does. |
| `make crossings` | Runs the crossings outside the sign-off corners and writes their table. |
| `make full-calibration` | A whole calibration of the converter on its schematics at typ_1p20V_27C, hours of CPU, written to doc/full_calibration.md. |

`make schematics` writes every leaf schematic from its script in xschem/generate/, and `make netlists` writes circuit/ from xschem/.

`make sim` runs its seven simulations side by side, the three whole-circuit runs and the four oscillator runs of the model's curve, and prints a line as each starts and ends, with the seconds since the start. The runs go to build/runs/window/typ_1p20V_27C/, one folder a run (top_10na, osc_30na and so on), each with its deck and log. Each whole-circuit run loads N = 128 and a zero code of 0 through the trim port. The clock runs for four periods, in which the logic leaves reset and starts the ring, and is then held high while node X and the ring's bias settle, 13, 7.5 and 6.5 us at 10, 50 and 90 nA. A held clock shuts the edge detector's first latch and costs few time points. The clock then runs again, and the logic counts a first frame of 16 clocks before the counted one. At the end it prints, for each current:

- count_10na and the others: the code that the logic strobed for the second frame after reset, which with N = 128 and a zero code of 0 is the number of restored edges it counted;
- predicted_: the count that the model predicts for the same 128 clocks, from the ring's last edge before the frame, its level there, and the model's frequency and duty at that current;
- direct_: the restored edges that fall inside the same 128 clocks in the run's own waveform, counted by the bench without the logic, which checks the logic's counting;
- phase_: where in its half period the ring stood at the frame's first clock, 0 just after an edge and 1 just before the next;
- count_err: the largest distance between count and predicted over the three currents (the rows count_typ and count_corners);
- count_step_min: the smallest rise of the count from 10 to 50 nA and from 50 to 90 nA (row count_monotonic);
- settle_pct_10na and the others: the largest distance of a half period inside the counted frame from the model's settled half period at that current, in %, and settle_pct the largest of the three. Every half period is written to half_periods.txt in the run's folder.

On commit 8c5e3c4, the CI run's, with nothing else running, `make sim` took 4 min 19 s (12.7 minutes of CPU) including the build of the cosimulated logic. The whole-circuit runs ended after 114, 177 and 250 s, and it printed:

| Current | count | predicted | direct | phase |
|---|---|---|---|---|
| 10 nA | 16 | 16 | 16 | 0.435 |
| 50 nA | 62 | 62 | 62 | 0.465 |
| 90 nA | 255 | 114 | 114 | 0.261 |

with count_err = 141. These are schematic figures, and at 90 nA they are wrong: the schematic ring carries none of the stage nodes' wiring, which since the block layout is the larger part of each node (see the side-by-side table), so on its schematic the ring runs about 2.5 times as fast as extracted, about 7 MHz at 90 nA. Two ring edges then fall on consecutive clocks, and the logic marks the frame as over range and reads 255. The extracted core, which sign-off judges, counts 7, 24 and 40 at typical, each equal to the prediction. The count on the schematic alone, which the specification's first binding row names, is therefore missed on this design and stands in signoff/pending (schematic_count).

### Run time

The last whole CI run, on a clean clone of commit 8c5e3c4 with an empty HOME and nothing else running, took 46 min 45 s on 8 cores and 282 minutes of CPU (user and system time from `time`), over the 30 minutes that CI should keep on the idle 8-core machine, though inside the 120-minute stop, so the item stays in signoff/pending. Sign-off's spec checks took 38 min 13 s of it, the planted faults 7 min 31 s, and the build, unit tests, layout checks and the three drawn cells' configurations the first minute. The CI run of commit 1431321 had taken 86 min 35 s and 531 minutes of CPU, and the one of commit 092cdd2 40 min 52 s and 247 minutes.

Against the run of commit 1431321 the benches' CPU time about halved (window 3248 against 7813 s, osc_lin 1487 against 3135 s), although their decks are the same but for the bias block's new branch, the model bench's two switch runs a corner and the settle deck that those replace. So the doubling seen in that run did not come with the design, and its cause was not pinned down. The model's command benches still start three ngspice runs inside each of sign-off's eight slots, and a load average near 16 was seen during the spec checks. Sign-off starts the runs in the order of the rows, the locked file's first, so the convert bench's whole-circuit runs, our own row's, start late and end the spec checks.

The table gives each bench's ngspice runs in the CI run, with their CPU time and with ngspice's analysis time. The runs that the model's scripts make log their own CPU time. The decks that sign-off runs itself (osc, startup, power, rgc) can give only the analysis time, which counts the time a run waits for a core, so it adds up to more than the machine gave. The flow, the logic bench, the reset test and the layout checks make no ngspice run and are not in the table. The table is written by doc/bench_costs.py from the run's folder.

| Configuration | Bench | Runs | CPU s (runs timed) | Analysis s |
|---|---|---|---|---|
| quiet_tally | window | 35 | 3248 (35) | 7190 |
| quiet_tally | model | 56 | 2403 (56) | 5618 |
| quiet_tally | osc | 105 | not logged | 4488 |
| quiet_tally | osc_lin | 60 | 1487 (60) | 4089 |
| quiet_tally | convert | 9 | 2270 (9) | 2502 |
| quiet_tally | faults/limiter_half_fingers | 56 | 2024 (56) | 2022 |
| quiet_tally | startup | 5 | not logged | 383 |
| quiet_tally | power | 1 | not logged | 189 |
| quiet_tally | faults/ring_cap_doubled | 5 | not logged | 150 |
| quiet_tally | rgc | 45 | not logged | 10 |
| all | | 377 | 11431 (216) | 26641 (444 minutes of analysis) |

The window bench is the largest part: its 15 whole-circuit runs took 2773 s of CPU (148 to 230 s each) and its 20 oscillator runs 475 s. The convert bench's three whole-circuit runs took 2127 s (562 to 852 s each), and the model bench's ten switch runs 1368 s (128 to 147 s each).

## The sign-off tool

The project needs `signoff`, the sign-off tool installed on this machine, which runs every bench and judges it against the locked rows of the specification (signoff/quiet_tally.limits.toml is an exact copy of the lock, included by signoff/quiet_tally.toml). Only its last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that what failed stands in signoff/pending, and the configuration is not signed off.

The Python model and the tests need numpy, scipy, matplotlib, pytest and the klayout module, which .ci/run installs. ngspice 45, xschem, Magic, netgen, KLayout, Verilator, Icarus Verilog, Yosys, OpenROAD with OpenSTA and the OpenROAD flow scripts, and the IHP SG13G2 kit under $PDK_ROOT come with the machine.

The cosimulated logic is built with ngspice's own Verilator shim for d_cosim, taken from ngspice's sources on this machine with one change. The shim tests each output bit with an int shift (1 << i), which wraps above bit 31, and the logic has more outputs than that (cal_n and cal_zero), so rtl/logic.mk copies the shim with 1ULL in place of 1 and checks that the change took.

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics, the symbols of the flip-flop and the XOR, and the scripts in xschem/generate/ that write the schematics |
| circuit/ | netlists written from xschem (marked so), and the hand-written levels qt_frontend, qt_core, qt_top and the logic's cosimulation wrapper qt_logic |
| rtl/ | SystemVerilog logic and its cosimulation build |
| bench/ | ngspice decks and the bench sources, the logic bench (bench/logic/) and the reset test (bench/reset/); bench/crossings/ holds the configuration of the crossings |
| model/ | the Python model (oscillator curve, ring, edges, converter, logic's cycle model, noise) and the measurement code of the command benches |
| flow/ | the OpenROAD flow's configuration, constraints and the script of the flow bench |
| layout/ | Magic scripts of the drawn cells, their shared placement procedures, and the rule script |
| signoff/ | the configurations (the converter's, and one of kind analog for each drawn cell), the locked limits, and the open items |
| doc/ | datasheet, design review, design failures, the crossings table, the full calibration's record, plots and layout views with their scripts |
| tests/ | unit tests, test inputs (tests/cases/) and planted faults (tests/faults/) |
