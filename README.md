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

Every figure below is from the schematic (no layout is drawn yet), at the corner named, from the run given in the last column. The configuration is signoff/quiet_tally.toml.

RESULTS_TABLE

The calibration search, the model's transfer curve, the logic's own benches and the layout are not built yet. signoff/pending lists them, and every row that is missed, with its reason.

## Using it

Two commands cover the work:

| Command | What it does |
|---|---|
| `make sim` | The main job: the whole circuit at typ_1p20V_27C, transistors with the logic cosimulated through d_cosim and Verilator, converting 10, 50 and 90 nA in a 128-clock frame, and printing each count beside the model's prediction. |
| `make test` | Regenerates the netlists, builds the cosimulated logic, runs the unit tests, runs `signoff run` on every configuration in signoff/, and prints signoff/pending. |

`make schematics` types out the leaf schematics that scripts in xschem/generate/ describe (all but the edge detector's, which are drawn by hand), and `make netlists` writes circuit/ from xschem/.

The project needs `signoff`, the sign-off tool installed on this machine, which judges every bench against the locked rows of the specification. Only its last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

The Python model and the tests need numpy, scipy, matplotlib and pytest, which .ci/run installs. ngspice 45, xschem, Verilator and the IHP SG13G2 kit under $PDK_ROOT come with the machine.

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics, and the scripts in xschem/generate/ that type out the regular ones |
| circuit/ | netlists written from xschem (marked so), and the hand-written levels qt_frontend, qt_core, qt_top and the logic's cosimulation wrapper qt_logic |
| rtl/ | SystemVerilog logic and its cosimulation build |
| bench/ | ngspice decks and the bench sources |
| model/ | the Python model and the measurement code of the command benches |
| signoff/ | the configuration, the locked limits, and the open items |
| doc/ | design review, design failures |
| tests/ | unit tests of the measurement code, and planted faults |
