# quiet-tally datasheet

quiet-tally converts the current of an amperometric gas sensor, 0 to 100 nA, into an 8-bit code on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -20 to 70 C). The input current starves a three-stage ring oscillator, so the ring's phase integrates the current. A clocked edge detector samples the ring at 16 MHz and the logic counts ring edges over frames of N clocks. The code is that count less a stored zero code. No edge is ever dropped between frames, so each frame's quantisation error is carried into the next one (first-order shaping). A start-up calibration sets N against an 80 nA reference and takes the zero code from a frame with the input open.

Each figure below is marked by its source:

- **model**: the Python model of model/, run by the model bench on block runs of the extracted ring, restorer and edge detector with the front end from its schematic, at the corner named;
- **extracted**: a transistor run with the ring, restorer and edge detector from their extracted layouts and the front end from its schematic;
- **schematic**: a transistor run with every block from its schematic.

The model and extracted figures come from the whole sign-off run inside `bash .ci/run` on a clean clone of commit 8c5e3c4 (2026-12-26), called the CI run below. No schematic run was made on this design, so the corner table has no schematic lines; the ring's MIM is sized for its extracted netlist, and on its schematic alone it runs far faster. Other runs are named where they are used.

## Main figures

| Figure | Value | Source |
|---|---|---|
| Input range | 0 to 100 nA into sens, code 0 to 255, 1 LSB = 0.392 nA | specification |
| Conversion rate | 20.9 kS/s at typ_1p20V_27C (N = 764), 18.6 to 22.7 kS/s over the five corners (N = 704 to 860) | model, CI run |
| Code error after calibration at 10, 50 and 90 nA, worst start phase | 1.5 LSB at every corner | model, CI run |
| INL after calibration | 0.95 LSB at typ_1p20V_27C, at most 1.49 LSB over the five corners | model, CI run |
| DNL, missing codes | at most 0.09 LSB, no missing code | model, CI run |
| Codes of the whole circuit with the model's words, 10, 50 and 90 nA | 26, 128, 229 (model 26, 128, 229; ideal 25.5, 127.5, 229.5) | extracted, typ_1p20V_27C, CI run |
| Calibration time | 14.9 frames (0.71 ms) at typ_1p20V_27C, at most 19.97 frames over the oscillator's envelope, at most 22.5 frames for a search that never stops early | model and logic bench, CI run; the bound from the frame lengths (design review, CR-2) |
| Analog supply power at 100 nA | 3.92 uW on vdda at typ_1p20V_27C | extracted core, schematic front end, CI run |
| Edge detector on vddd | 2.96 uW at typ_1p20V_27C | extracted, CI run |
| Input-referred noise at 50 nA | 0.47 to 0.64 LSB rms over the five corners, an estimate from .noise | model, CI run |
| Zero drift from -20 to 70 C, words held | 1.42 LSB at typ_1p20V_27C, 0.65 to 4.1 LSB over the five corners | model, CI run |

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdda, vss | supply | analog supply, 1.08 to 1.32 V |
| vddd | supply | edge detector and logic, 1.08 to 1.32 V |
| sens | current in | sensor working electrode, held at vcm; current flows into the pin |
| ical | current in | 80 nA calibration reference, held at vcm like sens; 1 to 10 pF of pin capacitance |
| vcm | voltage in | 0.6 V, the sensor's return and the input loops' reference; carries no DC current |
| ibias | current in | 100 nA bias reference |
| clk | in | 16 MHz sample clock |
| rst_n | in | asynchronous reset, active low; a calibration starts when it is released |
| cal_req | in | high for one clock to start a new calibration |
| trim_load, trim_n[9:0], trim_zero[12:0] | in | stored calibration words in place of a calibration |
| code[7:0] | out | code of the last frame |
| frame | out | high for one clock when code changes |
| cal_busy | out | high from reset release or cal_req until the calibration ends |
| cal_fail | out | the final reference difference missed 204 edges by more than one |
| cal_n[9:0], cal_zero[12:0] | out | the words in use; cal_zero has three fraction bits |

## Conversion

In normal operation the sensor is selected and frames of N clocks follow one another without a gap. At each frame boundary the logic takes the difference of its free-running 10-bit edge counter, subtracts the zero code Z (in eighths of an edge) and rounds:

code = clamp(floor(C - Z/8 + 1/2), 0, 255)

where C is the number of restored ring edges, rising and falling, in the frame. frame is high for one clock with each new code. The conversion rate is f_clk / N, one code a frame.

N comes from the calibration and moves with the ring's frequency at each corner, so the rate does too. The model's calibrations in the CI run found N = 764 at typ_1p20V_27C (20.9 kS/s) and N = 704 to 860 over the five corners (18.6 to 22.7 kS/s). A 16 MHz clock gives 62.5 ns a clock, so a frame at typical lasts 48 us.

The first code after a calibration or after reset reads low, since the front end is still settling on the sensor, and is to be discarded.

An input above full scale never reads low. A limiter in the mirror keeps the ring under 6 MHz with 1 uA and 10 uA into sens (3.68 to 4.94 MHz over the five corners, extracted, CI run), so two ring edges do not fall inside one clock. A frame in which the edge output is high on two consecutive clocks reads 255.

## Transfer curve

The plot shows the model's transfer curve and INL at typ_1p20V_27C after its calibration, swept in steps of a twentieth of an LSB at 16 frame start phases. It is drawn by doc/plot_transfer.py from the model bench's output in the CI run. INL is measured against the best-fit line through the code transitions, for each start phase, and the worst phase is quoted. The largest INL sits at the lowest codes, where the ring's frequency rises a little faster with current than above 10 nA.

| Corner | N | Z (edges) | Code error at 10 / 50 / 90 nA (LSB) | INL (LSB) | DNL (LSB) | Missing codes |
|---|---|---|---|---|---|---|
| typ_1p20V_27C | 764 | 11.75 | 1.5 / 0.5 / 0.5 | 0.95 | 0.06 | 0 |
| slow_1p08V_m20C | 704 | 10.125 | 0.5 / 1.5 / 0.5 | 1.49 | 0.06 | 0 |
| slow_1p32V_m20C | 836 | 11.5 | 1.5 / 1.5 / 0.5 | 0.81 | 0.05 | 0 |
| fast_1p08V_70C | 708 | 15.75 | 0.5 / 0.5 / 1.5 | 0.43 | 0.06 | 0 |
| fast_1p32V_70C | 860 | 17.5 | 1.5 / 1.5 / 0.5 | 1.21 | 0.09 | 0 |

Code errors are against 255 I / 100 nA, at the worst of eight calibration start phases and 64 frame start phases. The model's calibration runs the logic's own search on a ring that lags, after each switch of the selector, as the transistor runs of the same corner did, so its words carry the settling. A single frame reads within one count of its mean, so each code error holds the frame quantisation (at most 0.96 LSB at any corner here), the output rounding (at most 0.5 LSB) and the rest (at most 1.27 LSB, against the 2.0 LSB allowed for it). The rest holds the calibration's error, in which the settling of the frame after each switch is at most 0.022 LSB.

![Transfer curve and INL at typ_1p20V_27C, model](transfer_curve.png)

Offset and gain after calibration, with the raw figures beside them (model, CI run). The raw figures are those of an uncalibrated converter with N = 700 and Z = 0: the pedestal's count as offset, and the full-scale count against 255 as gain error.

| Corner | Offset, calibrated | Offset, raw | Gain error, calibrated | Gain error, raw |
|---|---|---|---|---|
| typ_1p20V_27C | 0.04 LSB | 10.8 LSB | 0.16 % | -8.2 % |
| slow_1p08V_m20C | -0.02 LSB | 10.1 LSB | -0.52 % | -1.1 % |
| slow_1p32V_m20C | 0.02 LSB | 9.6 LSB | -0.23 % | -16.5 % |
| fast_1p08V_70C | -0.03 LSB | 15.5 LSB | 0.13 % | -1.0 % |
| fast_1p32V_70C | -0.04 LSB | 14.2 LSB | -0.58 % | -19.1 % |

## Calibration

A calibration runs after reset release and after a one-clock pulse on cal_req. cal_busy is high until it ends, and the codes are not valid meanwhile. At low input the sensor pin is still settling when the calibration ends, so after a power-up the first codes read high for longer than the calibration lasts. The logic:

1. starts the ring with the bias nodes preset and waits 128 clocks on the reference;
2. sets bit 9 of N without a trial, since the oscillator's frequency window bounds N to 578 to 1001;
3. for each of bits 8 down to 0, counts one frame of the trial N on the reference and one on the open input, and keeps the bit when D = C_ref - C_open is 204 edges or less. The search stops early once D rounds to 204. The trials for bits 8, 6, 4, 2 and 0 count the reference first and the others the open input first, so a trial's first frame follows the last trial's second frame on the same input, and only its second frame follows a switch: 192 clocks on the open input with preset high for the first 48, or 80 clocks on the reference;
4. keeps the open count at the final N as Z, with one more open frame when the last trial was rejected;
5. raises cal_fail when the final D misses 204 by more than one edge.

Both counts of a trial are interpolated at the frame ends from the clocks since the last edge over the mean spacing of the last edges, and kept with three fraction bits. The open frame's start fraction comes from the edges inside that frame, since the last edges before it can still be reference edges. The frame that follows a switch reads within 0.022 edges of a settled ring's count at the five corners (the model bench's switch runs, extracted core, schematic front end, nominal devices, CI run), and five mismatch samples of the open frame gave 0.017 to 0.036 edges (design review, BR-1).

The calibration takes 6.9 to 17.8 frames of the final N over the five corners (model, CI run), which is 0.71 ms at typ_1p20V_27C. Over the oscillator envelope of every corner and its mismatch extremes, the logic bench (70 cases against the cycle model) measured at most 19.97 frames from the start to cal_busy falling, within the 24 frames that the specification allows. A search that never stops early and ends at N = 578, the shortest frame, would take 22.5 frames. The search ends within 2.77 steps of the N that would give D = 204 exactly, with D at most 0.74 edges from 204, so cal_fail stays low.

A whole calibration on the transistors (`make full-calibration`, the whole circuit on its schematics, outside CI) has not yet run to its end. Two attempts stalled in ngspice about 0.25 ms in, during the third trial, a third stalled 4.56 us in with a looser truncation tolerance that was later found to miscount, and a fourth ended after about 25 minutes without a result (the full calibration record and the design failure notes), so the calibration is shown by the logic bench and the model, and the transistors convert with the model's words.

## Trim port

A host that stores the words, for example from cal_n and cal_zero after a calibration, can restore them at power-up instead of calibrating. Hold trim_load high with trim_n and trim_zero valid. The words take effect at the next frame boundary, a calibration in progress is abandoned, cal_busy and cal_fail stay low, and cal_req is ignored while trim_load is high. The first code after trim_load rises with rst_n comes one full frame after the first boundary. Words stored at another temperature carry the zero drift below. The transistor benches load the model's words through this port.

In the CI run the whole circuit (extracted ring, restorer and edge detector, logic cosimulated) converted 10, 50 and 90 nA at typ_1p20V_27C with the model's words N = 764 and Z = 11.875 loaded through this port, after the front end has settled with the clock held and a 16-clock first frame (convert bench, whose model calibration leaves out the switch runs):

| Input | Transistor code | Model's code for the same frame | 255 I / 100 nA |
|---|---|---|---|
| 10 nA | 26 | 26 | 25.5 |
| 50 nA | 128 | 128 | 127.5 |
| 90 nA | 229 | 229 | 229.5 |

## Power

| Supply | Block | Power at typ_1p20V_27C, 100 nA | Source |
|---|---|---|---|
| vdda | front end, ring and restorer | 3.92 uW (specification at most 4 uW) | extracted core, schematic front end, CI run |
| vddd | edge detector | 2.96 uW | extracted, CI run |
| vddd | logic | about 0.63 mW at the slow and 0.97 mW at the fast Liberty corner | OpenROAD's report_power after routing, default activity, an estimate (flow bench, CI run) |

The logic's estimate is far above the analog supply's: it clocks 310 flip-flops at 16 MHz with no clock gating. The analog supply splits as the ring 1.82 uA, the sensor loop amplifier 0.61 uA, the bias 0.39 uA, the restorer 0.36 uA and the ical loop amplifier 0.05 uA (a probe run with a 0 V source in each block's supply, on the design of commit e3ca3a1). The bias block's third preset replica, added since, draws 34.8 nA more at DC at typ_1p20V_27C (design review, BR-3).

## Noise and zero drift

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise figure is an estimate. The model bench runs .noise of the input stage and the mirror with the sensor attached, the ring held still at 50 nA, and weights the current noise at node X with the frame's averaging (a sinc squared of the frame length N). It gives 0.47 to 0.64 LSB rms over the five corners (0.56 at typ_1p20V_27C, CI run), over the 0.5 LSB of the specification's stretch row. The four devices of the sensor loop amplifier give about 97 % of it.

Zero drift: with the words held from a calibration at the corner's own temperature, the zero-input code moves by 0.65 to 4.1 LSB between -20 and 70 C over the five corners (model, from open-input runs at those temperatures), against the 1 LSB stretch row. The fast corners drift most. A system that spans the whole temperature range, or whose analog supply moves, should calibrate again (cal_req) when the temperature or vdda has moved, since the gain follows vdda as well.

## Area

| Part | Area | Source |
|---|---|---|
| ring (qt_ring) | 5669 um2 | drawn |
| restorer (qt_schmitt) | 770 um2 (67.6 x 11.4 um) | drawn |
| edge detector (qt_edge) | 1513 um2 (126.6 x 12.0 um) | drawn |
| front end (bias, two input loops, selector, mirror) | not drawn; its devices alone take 7026 um2 (MOS 3222, MIM 2304, resistor 1500) | doc/device_area.py on the netlists |
| logic | 51631 um2 of cells (3592 cells), a core of 116920 um2 at 40 % utilisation | OpenROAD flow, CI run |

The front end's figure is the sum of its device areas, the least that its drawing can take.

## Corner table

Generated by doc/datasheet_tables.py from the CI run of commit 8c5e3c4 (no schematic run on this design). Over the corners, typical is the figure at typ_1p20V_27C;
over mismatch it is the mean of the samples.

| Parameter | Conditions | Min | Typ | Max | Unit |
|---|---|---|---|---|---|
| Edges in a 128-clock window at 10, 50 and 90 nA, worst distance from the model, every corner (transistors, extracted core) | limit (specification) |  |  | 1 | edges |
|  | extracted, typical |  | 0 |  | edges |
|  | extracted, 5 corners | 0 | 0 | 0 | edges |
| Smallest rise of the window count from 10 to 50 nA and from 50 to 90 nA (transistors, extracted core) | limit (specification) | 1 |  |  | edges |
|  | extracted, typical |  | 16 |  | edges |
|  | extracted, 5 corners | 15 | 16 | 18 | edges |
| Oscillator frequency at 100 nA input (extracted oscillator) | limit (specification) | 2.2 |  | 3.6 | MHz |
|  | extracted, typical |  | 2.797 |  | MHz |
|  | extracted, 5 corners | 2.522 | 2.797 | 3.063 | MHz |
|  | extracted, 100 mismatch samples | 2.394 | 2.816 | 3.299 | MHz |
| Frequency deviation from a best-fit line over 2 to 100 nA, share of full scale (extracted oscillator) | limit (specification) |  |  | 0.6 | % |
|  | extracted, typical |  | 0.188 |  | % |
|  | extracted, 5 corners | 0.1559 | 0.188 | 0.5128 | % |
| Codes at 10, 50 and 90 nA after calibration, worst distance from 255*I/100 nA (model) | limit (specification) |  |  | 3 | LSB |
|  | model, typical |  | 1.5 |  | LSB |
|  | model, 5 corners | 1.5 | 1.5 | 1.5 | LSB |
| Integral nonlinearity after calibration (model) | limit (specification) |  |  | 2 | LSB |
|  | model, typical |  | 0.9518 |  | LSB |
|  | model, 5 corners | 0.434 | 0.9518 | 1.486 | LSB |
| Codes from 0 to 255 that no input reaches after calibration (model) | limit (specification) |  |  | 0 | codes |
|  | model, typical |  | 0 |  | codes |
|  | model, 5 corners | 0 | 0 | 0 | codes |
| Model against the extracted oscillator, frequency at 50 nA | limit (specification) |  |  | 1 | % |
|  | model, typical |  | 0.0218 |  | % |
|  | model, 5 corners | 0.0038 | 0.0218 | 0.1846 | % |
| Analog supply power at 100 nA input (transistors) | limit (specification) |  |  | 4 | uW |
|  | extracted core, schematic front end, typical |  | 3.921 |  | uW |
| Phase margin of the regulated-cascode loop with the sensor attached, least over 1, 10 and 100 nA (schematic) | limit (specification) | 60 |  |  | deg |
|  | schematic, typical |  | 68.29 |  | deg |
|  | schematic, 5 corners | 67.04 | 68.29 | 68.29 | deg |
| Restored oscillator edges at zero input in the 64 us after supply ramp and enable (transistors) | limit (specification) | 4 |  |  | edges |
|  | extracted, typical |  | 13 |  | edges |
|  | extracted, 5 corners | 10 | 13 | 20 | edges |
| Frames until calibration completes, worst over the oscillator parameter sweep (logic bench) | limit (specification) |  |  | 24 | frames |
|  | logic bench, typical |  | 19.97 |  | frames |
| Failed checks of the self-checking logic bench | limit (specification) |  |  | 0 | checks |
|  | logic bench, typical |  | 0 |  | checks |
| Output bits still unknown after reset (Icarus) | limit (specification) |  |  | 0 | bits |
|  | reset test, typical |  | 0 |  | bits |
| Violations left after detailed routing (OpenROAD flow) | limit (specification) |  |  | 0 | violations |
|  | flow, typical |  | 0 |  | violations |
| Worst setup slack at the slow and fast corners with a 5% derate (OpenROAD flow) | limit (specification) | 0 |  |  | ns |
|  | flow, typical |  | 36.75 |  | ns |
| Worst hold slack at the slow and fast corners with a 5% derate (OpenROAD flow) | limit (specification) | 0 |  |  | ns |
|  | flow, typical |  | 0.1769 |  | ns |
| Input-referred noise at 50 nA, estimated from .noise of the input stage and mirror (model) | limit (stretch) |  |  | 0.5 | LSB |
|  | model, typical |  | 0.5644 |  | LSB |
|  | model, 5 corners | 0.4665 | 0.5644 | 0.6385 | LSB |
| Zero-input code drift from -20 to 70 C after calibration (model) | limit (stretch) |  |  | 1 | LSB |
|  | model, typical |  | 1.416 |  | LSB |
|  | model, 5 corners | 0.6525 | 1.416 | 4.066 | LSB |
| Codes of the whole circuit at 10, 50 and 90 nA with the model's calibration words loaded through the trim port, against the model's codes for the same frames (transistors) | limit (own row) |  |  | 1 | LSB |
|  | extracted, typical |  | 0 |  | LSB |
| Duty cycle after the restorer at 100 nA, so the shortest half period stays above two clocks (transistors) | limit (own row) | 47 |  | 53 | % |
|  | extracted, typical |  | 49.8 |  | % |
|  | extracted, 5 corners | 49.12 | 49.8 | 51.09 | % |
| The six delays from each load-stage output y to the next switch drive a at 100 nA, mid-supply to mid-supply, as a share of the period, which does not scale with the input current and so bends the curve (extracted ring) | limit (own row) |  |  | 1.5 | % |
|  | extracted, typical |  | 1.626 |  | % |
|  | extracted, 5 corners | 0.9319 | 1.626 | 3.468 | % |
| Sensor pin distance from vcm at 100 nA, which leaks through the sensor's 100 MOhm (schematic) | limit (own row) |  |  | 10 | mV |
|  | schematic, typical |  | 1.69 |  | mV |
|  | schematic, 5 corners | 1.453 | 1.69 | 4.687 | mV |
|  | schematic, 40 mismatch samples | 2.398 | 3.925 | 5.268 | mV |
| Error of the calibration's frame after each selector switch, to the reference and to the open input with preset, after its guard, against the settled rate of the same run (transistors, the model bench's switch runs) | limit (own row) |  |  | 0.1 | LSB |
|  | extracted core, schematic front end, typical |  | 0.0196 |  | LSB |
|  | extracted core, schematic front end, 5 corners | 0.0088 | 0.0196 | 0.0215 | LSB |
| Ring frequency with 1 uA and 10 uA into sens, highest, so two edges never fall inside one 62.5 ns clock (transistors) | limit (own row) |  |  | 6 | MHz |
|  | extracted, typical |  | 4.318 |  | MHz |
|  | extracted, 5 corners | 3.675 | 4.318 | 4.939 | MHz |

The MIM is sized for the extracted ring, whose stage nodes carry more wiring than MIM, so on its schematic alone the ring runs far faster; sign-off judges the extracted core.
