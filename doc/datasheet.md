# quiet-tally datasheet

quiet-tally converts the current of an amperometric gas sensor, 0 to 100 nA, into an 8-bit code on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -20 to 70 C). The input current starves a three-stage ring oscillator, so the ring's phase integrates the current. A clocked edge detector samples the ring at 16 MHz and the logic counts ring edges over frames of N clocks. The code is that count less a stored zero code. No edge is ever dropped between frames, so each frame's quantisation error is carried into the next one (first-order shaping). A start-up calibration sets N against an 80 nA reference and takes the zero code from a frame with the input open.

Each figure below is marked by its source:

- **model**: the Python model of model/, run by the model bench on block runs of the extracted ring, restorer and edge detector with the front end from its schematic, at the corner named;
- **extracted**: a transistor run with the ring, restorer and edge detector from their extracted layouts and the front end from its schematic;
- **schematic**: a transistor run with every block from its schematic.

@RUNS@

## Main figures

| Figure | Value | Source |
|---|---|---|
@MAIN@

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

@RATE@

An input above full scale never reads low. A limiter in the mirror keeps the ring under 6 MHz with 1 uA and 10 uA into sens (@OVERRANGE@), so two ring edges never fall inside one clock. A frame in which the edge output is high on two consecutive clocks reads 255.

## Transfer curve

@TRANSFER@

![Transfer curve and INL at typ_1p20V_27C, model](transfer_curve.png)

@OFFSETGAIN@

## Calibration

A calibration runs after reset release and after a one-clock pulse on cal_req. cal_busy is high until it ends, and the codes are not valid meanwhile. The logic:

1. starts the ring with the bias nodes preset and waits 128 clocks on the reference;
2. sets bit 9 of N without a trial, since the oscillator's frequency window bounds N to 578 to 1001;
3. for each of bits 8 down to 0, counts one frame of the trial N on the reference, switches to the open input (preset high for the first 16 clocks of a 32-clock guard), counts one open frame, and keeps the bit when D = C_ref - C_open is 204 edges or less. The search stops early once D rounds to 204;
4. keeps the open count at the final N as Z, with one more open frame when the last trial was rejected;
5. raises cal_fail when the final D misses 204 by more than one edge.

Both counts of a trial are interpolated at the frame ends from the clocks since the last edge over the mean spacing of the last edges, and kept with three fraction bits. The open frame's start fraction comes from the edges inside that frame, since the last edges before it are still reference edges.

@CALTIME@

@FULLCAL@

## Trim port

A host that stores the words, for example from cal_n and cal_zero after a calibration, can restore them at power-up instead of calibrating. Hold trim_load high with trim_n and trim_zero valid. The words take effect at the next frame boundary, a calibration in progress is abandoned, cal_busy and cal_fail stay low, and cal_req is ignored while trim_load is high. The first code after trim_load rises with rst_n comes one full frame after the first boundary. Words stored at another temperature carry the zero drift below. The transistor benches load the model's words through this port.

@CONVERT@

## Power

@POWER@

## Noise and zero drift

@NOISE@

## Area

@AREA@

## Corner table

@CORNERS@
