# quiet-tally

quiet-tally is a self-calibrating current-to-digital converter IP for the amperometric gas-sensor channel of an industrial sensor-interface chip, on IHP SG13G2 with sg13_lv devices. It converts 0 to 100 nA into an 8-bit code at 4 uW or less on the analog supply, by frequency-to-digital sigma-delta modulation. A current-starved ring oscillator integrates the input current into phase, and a clocked edge detector samples that phase, so there is no feedback DAC. The logic counts ring edges in each frame of N clocks of the 16 MHz sample clock and subtracts a stored zero code.

```
 vcm 0.6 V ──┬──────────────┐                      ibias 100 nA ──> qt_bias ── pedestal, amplifier tails, limiter,
 sens ──> qt_rgc ──> qt_sel ─┐ (dump: dummy diode)                           load-inverter and restorer bias, preset replicas
 ical ──> qt_rgc ──> qt_sel ─┴──> node X ──> qt_mirror ── iosc ──> qt_ring ──> qt_schmitt ──┐
                          ^ sel_s, sel_r, preset                      ^ osc_en              v
 clk 16 MHz ───────────────────────────────────────────────────────────────────────────> qt_edge ── edge ──> qt_logic ──> code[7:0], frame, cal_busy, cal_fail
```

The sensor returns to vcm through its 1 nF and 100 MOhm. Its current enters sens, which a regulated cascode (qt_rgc) holds at vcm, and the 80 nA calibration reference enters ical through a second qt_rgc. The selector steers each current to node X or to its dummy diode. A self-cascode NMOS mirror copies the current at X, plus a 4 nA pedestal that keeps the ring running at zero input, into the ring's bias diode. The ring's three stage nodes are MIM capacitors charged and discharged at three times iosc, and each is sensed by a load inverter whose trip point is set by its own bias. A Schmitt trigger restores the slow ring edges onto vddd, two flip-flops and an XOR turn every ring edge into a one-clock pulse, and a free-running ripple counter in the logic counts them.

## Results

Every figure below is from the schematic, from before any layout was drawn, and comes from one whole sign-off run, `signoff run signoff/quiet_tally.toml` as `make test` calls it, on a clean clone of commit babcc37, just before this table and the last open items were written in. The circuits, benches and model have not changed since. Own rows are the project's, from the design review's budgets, and are held beside the specification's.

| Figure (row) | Result | Limit | Worst at |
|---|---|---|---|
| Window count against the model at 10, 50 and 90 nA (count_typ) | 0 edges off, counts 7, 26, 44 | at most 1 | typ_1p20V_27C |
| The same at every corner (count_corners) | at most 1 edge off | at most 1 | fast_1p08V_70C, counts 9, 29, 48 against 8, 29, 48 |
| Smallest rise of the count, 10 to 50 and 50 to 90 nA (count_monotonic) | 14 edges | at least 1 | both slow corners |
| f at 100 nA (osc_f100) | 2.40 to 3.35 MHz | 2.2 to 3.6 MHz | 2.40 at slow_1p32V_m20C, 3.35 at fast_1p08V_70C |
| f at 100 nA, 20 mismatch samples at each corner (osc_f100_mismatch) | 2.15 to 3.49 MHz, missed | 2.2 to 3.6 MHz | 2.15 at slow_1p32V_m20C, three samples of 100 under 2.2 |
| Deviation from the best-fit line, 2 to 100 nA (osc_linearity) | 0.18 to 1.83 % of full scale, missed | at most 0.6 % | 1.83 at fast_1p32V_70C, 0.18 at typ_1p20V_27C |
| Model against a direct run, f at 50 nA (model_agreement) | at most 0.03 % | at most 1 % | fast_1p32V_70C |
| Analog supply power at 100 nA (power) | 2.61 uW, with 0.51 uW on vddd beside it | at most 4 uW | typ_1p20V_27C |
| Input loop phase margin, sensor at 1, 10 and 100 nA, ical at 80 nA with 1 and 10 pF (input_loop_stability) | 76.8 to 90.5 degrees | at least 60 | typ_1p20V_27C, ical with 10 pF |
| Restored edges in the 64 us after enable, zero input, bias at its low end (startup) | 12 to 29 edges | at least 4 | both slow corners |
| Duty cycle after the restorer (own row) | 48.4 to 54.1 %, missed | 47 to 53 % | slow_1p32V_m20C |
| Sensor pin from vcm at 100 nA (own row) | 0.9 to 13.2 mV, missed | at most 10 mV | slow_1p32V_m20C |
| Open-frame error after a switch from the reference, preset and guard (own row) | 0.20 LSB, missed | at most 0.1 LSB | fast_1p08V_70C |

The model rows of the calibrated transfer curve (model_code, model_inl, model_missing_codes), the logic's rows and the flow's rows have no bench yet, and the noise and zero-drift stretch rows are not measured yet.

Each ring stage node holds a 4.4 um square MIM capacitor of 29.7 fF (an AC run of the kit's cap_cmim at cap_typ), about 3.4 fF of device capacitance (from the ring's switching current in a block deck of the ring at tt, 1.2 V, 27 C) and 2.5 fF of estimated wiring, so the MIM is 83 % of the node. The estimate is dropped once the ring is drawn and extracted.

![Frequency against input current at typ_1p20V_27C and fast_1p08V_70C, with the deviation from the best-fit line](doc/oscillator_curve.png)

The plot is drawn by doc/plot_oscillator.py from `signoff sim signoff/quiet_tally.toml osc_lin --corner fast_1p08V_70C,typ_1p20V_27C` on the same design. The fast, hot corner at the low supply bows by 0.67 % of full scale, against the 0.6 % row.

## Layout

The ring (qt_ring), the restorer (qt_schmitt) and the edge detector (qt_edge) are drawn. Each has a short Magic script in layout/, on placement and wiring procedures shared in layout/place.tcl, and `make layout` writes build/layout/CELL.gds from them. The devices come from the kit's own generators (sg13g2::sg13_lv_nmos, sg13_lv_pmos and cap_cmim), and everything else is plain paint and the kit's via procedures.

A cell is one row of devices and ties centred on y = 0, with the PMOS in one n-well per supply and the NMOS outside. Every device terminal has a Metal2 column of its own, which rises to a horizontal Metal3 track of its net. The devices use only Metal1 and Metal2, so the tracks run over them: the shortest nets take the lowest free track and the long ones pass above. A substrate tie sits at each end of every NMOS group and after every few devices, so no N+ area outside a well is more than about 10 um from one (17 um in the ring), and each n-well has its own ties. Ports are labelled on their tracks in the top cell.

In the restorer, the isch mirrors (M1, M2, M4, M10) stand side by side in one orientation, as do the ns mirrors (M3, M7, M13). The trigger devices sit on either side of the well boundary with no tie between them, and the trigger node y has no track beside its own, which keeps it near 4 fF. The header (M4, 9.5 um wide) and the footer (M7, 8 um) set the row's height of 11.4 um. The edge detector's flip-flop is drawn once as a subcell and placed twice, and the XOR is a second subcell, so qt_edge is the drawn leaf and holds both. In the flip-flop the clocked devices and the clock inverters sit on either side of the well boundary, so ckn and ckp, which toggle every clock, stay near 9 and 5 fF, and ck has no track beside its own. Its netlist carries the .subckt of both children, since xschem netlists qt_edge.sch down through its symbols.

| Cell | Area | Wiring (pex) | DRC | LVS | Row on the cell alone, typ / slow_1p08V_m20C / fast_1p32V_70C |
|---|---|---|---|---|---|
| qt_schmitt | 770 um2 (67.6 x 11.4 um) | 62.1 fF | no violation | 17 devices, 6 ports | hysteresis 174.8 / 127.8 / 231.6 mV, at least 100 mV |
| qt_edge | 1513 um2 (126.5 x 12.0 um) | 235.6 fF | no violation | 56 devices, 5 ports | 16 / 16 / 16 pulses for 16 input edges |
| qt_ring | 5351 um2 (353.1 x 15.2 um) | 347.0 fF | no violation | 58 devices and 10 dummies, 6 ports | ring alone at 100 nA 2.26 / 2.30 / 2.17 MHz, 2.2 to 3.6 MHz, missed at fast |

The figures are from `signoff run signoff/qt_schmitt.toml` and `signoff run signoff/qt_edge.toml`. On its schematic the restorer's static hysteresis is 174.4, 127.2 and 230.1 mV at the same three corners. With both cells drawn, the osc bench gives the restored duty cycle below (`signoff sim signoff/quiet_tally.toml osc --samples 0`, with the five corners named). In probe copies of the same deck the ring's own output is high for 46.5 to 51.1 % of the period, so the restorer adds 0.7 to 1.2 % at every corner but fast_1p08V_70C, where it adds 0.4 %.

| Corner | f at 100 nA | Duty cycle |
|---|---|---|
| typ_1p20V_27C | 2.80 MHz | 50.1 % |
| slow_1p08V_m20C | 2.79 MHz | 52.2 % |
| slow_1p32V_m20C | 2.35 MHz | 51.5 % |
| fast_1p08V_70C | 3.31 MHz | 48.9 % |
| fast_1p32V_70C | 2.76 MHz | 47.6 % |

The power bench at typ_1p20V_27C gives 3.57 uW on vdda and 3.03 uW on vddd with both cells drawn (`signoff sim signoff/quiet_tally.toml power --corner typ_1p20V_27C --samples 0`), against 2.61 and 0.51 uW on the schematic in the results table. The first-cut restorer, drawn, gives 3.56 and 3.02 uW in the same run with the present ring, so the vdda figure's excess over the 3 uW kept for margin does not come from the restorer. Much of the vddd increase is the wiring of the edge detector's clock nets, charged every clock: an earlier layout of the flip-flop, with the clocked devices spread along the row, drew 4.40 uW on vddd on the same bench.

The wire loads in qt_core (cw_ring, cw_restored and cw_edge) stay, because they model the wires between the cells, which qt_core does not draw.

The ring begins with its bias reference. The pb diode M1 stands among the four PMOS copies that feed the nb reference, and the four nb diodes stand side by side, each group with a dummy at either end. The three stages follow, drawn by one procedure, so their devices, MIMs and load stages are alike. Each stage's three starving copies of pb and of nb sit next to their own switch, because the charge on the source net (t or u) lands on the stage node every time the switch closes. An earlier draft that interdigitated the sources of all stages ran its t nets along the whole bias group, and the extracted ring locked into a fast mode with small swings (see the design failure notes). The load stage's PMOS and NMOS face each other across the well edge, and the MIM comes right after them, so the load output y never crosses the MIM and the stage node n crosses it once. Stage 3 is placed between stages 1 and 2, which keeps a1, driven by the osc_en NAND, short. Every switching net has a track with no neighbour. The MIM side is the variable mim_side at the top of layout/qt_ring.tcl, 4.5 um as in the schematic. ithr is a port that nothing inside the ring uses, so it is brought out on a pin of its own.

The ring's schematic keeps its wire-load estimates CW1 to CW3 (2.5 fF on each stage node) for schematic runs. signoff refuses ideal elements in an LVS schematic, so `make layout` also writes build/layout/qt_ring.lvs.spice, the schematic without them, and signoff/qt_ring.toml compares the layout with that. The extracted netlist that signoff simulates, in the ring's own configuration and in quiet_tally.toml, has no CW1 to CW3, only the extracted wiring.

| Stage node (netlist name) | MIM at cap_typ | Schematic, MIM and CW | Extracted wiring | Extracted, MIM and wiring |
|---|---|---|---|---|
| n1 (net4) | 31.1 fF | 33.6 fF | 6.1 fF | 37.2 fF |
| n2 (net11) | 31.1 fF | 33.6 fF | 6.1 fF | 37.2 fF |
| n3 (net18) | 31.1 fF | 33.6 fF | 6.6 fF | 37.7 fF |

The wiring is the sum of Magic's capacitances on the net in the extracted netlist, and the MIM value is from an AC run of the kit's cap_cmim. Device capacitance comes on top in both columns. An extraction of one MIM alone with its straps gives 1.8 fF, about 1 fF of it inside the kit's cap_cmim cell. On each node 2.8 fF goes to vss, and the rest couples to the stage's own y, h, f and input a.

The ring alone at 100 nA of iosc (bench/ring_alone.sp, an ideal sink at pb) runs 16 to 19 % slower extracted than on its schematic:

| Corner | Schematic with CW1 to CW3 | Schematic without them | Extracted |
|---|---|---|---|
| typ_1p20V_27C | 2.68 MHz | 2.90 MHz | 2.26 MHz |
| slow_1p32V_m20C | 2.25 MHz | 2.42 MHz | 1.95 MHz |
| fast_1p08V_70C | 3.22 MHz | 3.51 MHz | 2.62 MHz |
| slow_1p08V_m20C | 2.68 MHz | 2.89 MHz | 2.30 MHz |
| fast_1p32V_70C | 2.65 MHz | 2.87 MHz | 2.17 MHz |

The extracted column at slow_1p08V_m20C, typ_1p20V_27C and fast_1p32V_70C is the ring's own sign-off run. The other figures are from the same deck body run by ngspice on the schematic, and on the netlist that the sign-off run extracted, with the kit's corner libraries. With all three cells drawn, the osc bench of the whole circuit gives the figures below (`signoff sim signoff/quiet_tally.toml osc --samples 0` at each corner), so osc_f100 is missed at slow_1p32V_m20C. The design failure notes give the split of the loss and what a smaller MIM gives.

| Corner | f at 100 nA | Duty cycle |
|---|---|---|
| typ_1p20V_27C | 2.36 MHz | 51.7 % |
| slow_1p08V_m20C | 2.39 MHz | 55.8 % |
| slow_1p32V_m20C | 2.04 MHz | 54.0 % |
| fast_1p08V_70C | 2.71 MHz | 49.7 % |
| fast_1p32V_70C | 2.26 MHz | 47.9 % |

![The restorer, qt_schmitt](doc/layout_qt_schmitt.png)

![The edge detector, qt_edge, with the clock buffer, the two flip-flops and the XOR from left to right](doc/layout_qt_edge.png)

![The ring, qt_ring, with the bias reference on the left, then stage 1, the decoupling inverter, stage 3 and stage 2](doc/layout_qt_ring.png)

## Integration

The trim port (trim_load, trim_n, trim_zero) loads stored words in place of a calibration, and benches use it to run with known words. The count benches load N = 128 and a zero code of 0, so the code is the edge count of a 128-clock window. The ical pin is specified for 1 to 10 pF of pad and wiring capacitance, since its loop has no sensor capacitor and is compensated for that range. vcm carries no DC current.

The calibration search, the model's transfer curve and the logic's own benches are not built yet. signoff/pending lists them, and every row that is missed, with its reason.

## Using it

Two commands cover the work:

| Command | What it does |
|---|---|
| `make sim` | The main job: the whole circuit at typ_1p20V_27C, transistors with the logic cosimulated through d_cosim and Verilator, converting 10, 50 and 90 nA in a 128-clock frame, and printing each count beside the model's prediction. |
| `make layout` | Draws the ring, the restorer and the edge detector from their Magic scripts into build/layout/, with the ring's LVS netlist. |
| `make test` | Draws the layout, regenerates the netlists, builds the cosimulated logic, runs the unit tests, runs `signoff run` on every configuration in signoff/, and prints signoff/pending. |

`make schematics` writes every leaf schematic from its script in xschem/generate/, and `make netlists` writes circuit/ from xschem/.

`make test` took 77 minutes on 8 cores in the run that the results table comes from, well over the 30 minutes that CI aims at. The 100 mismatch runs of the osc bench and the whole-circuit runs of the window bench take most of it.

The project needs `signoff`, the sign-off tool installed on this machine, which judges every bench against the locked rows of the specification. Only its last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

The Python model and the tests need numpy, scipy, matplotlib and pytest, which .ci/run installs. ngspice 45, xschem, Verilator and the IHP SG13G2 kit under $PDK_ROOT come with the machine.

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics, the symbols of the flip-flop and the XOR, and the scripts in xschem/generate/ that write the schematics |
| circuit/ | netlists written from xschem (marked so), and the hand-written levels qt_frontend, qt_core, qt_top and the logic's cosimulation wrapper qt_logic |
| rtl/ | SystemVerilog logic and its cosimulation build |
| bench/ | ngspice decks and the bench sources |
| model/ | the Python model and the measurement code of the command benches |
| layout/ | Magic scripts of the drawn cells and their shared placement procedures |
| signoff/ | the configurations (the converter's, and one of kind analog for each drawn cell), the locked limits, and the open items |
| doc/ | design review, design failures, plots and layout views with their scripts |
| tests/ | unit tests of the measurement code, and planted faults |
