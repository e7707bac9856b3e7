# Mismatch seeds

The osc bench's f100 over mismatch samples, per seed and corner, with the extracted ring, restorer and edge detector. A sample is named by signoff as seed modulo 100000, times 10000, plus its number, so seed 20261225 gives samples 612250001 to 612250030 and the sign-off seed (0) gives 1 to 20. A run that found no operating point would fail with 'simulation(s) aborted', since every deck switches off ngspice's transient fallback.

## Sign-off runs

| Seed | Corner | Samples | Lowest f100 (MHz) | Highest f100 (MHz) | Mean (MHz) | σ/mean | Mean − 3σ (MHz) | Without operating point | Command | Commit |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | slow_1p32V_m20C | 20 | 2.252 | 2.488 | 2.379 | 2.23 % | 2.219 | none | `signoff sim signoff/quiet_tally.toml osc --corner slow_1p32V_m20C --samples 20 -j 2` | d463017 |
| 0 | slow_1p08V_m20C | 20 | 2.682 | 2.890 | 2.787 | 2.05 % | 2.616 | none | `signoff sim signoff/quiet_tally.toml osc --corner slow_1p08V_m20C,fast_1p32V_70C --samples 20 -j 2` | d463017 |
| 0 | fast_1p32V_70C | 20 | 2.424 | 2.664 | 2.572 | 2.15 % | 2.406 | none | the same command | d463017 |
| 20261225 | slow_1p32V_m20C | 30 | 2.292 | 2.463 | 2.370 | 2.19 % | 2.214 | none | `signoff sim signoff/quiet_tally.toml osc --corner slow_1p32V_m20C --samples 30 --seed 20261225 -j 2` | d463017 |

The sign-off seed's spread at 4964465 was 2.41, 2.87 and 2.66 % at slow_1p08V_m20C, slow_1p32V_m20C and fast_1p32V_70C (README, CI run of 092cdd2's design). The nominal runs in the same commands give 2.789, 2.374 and 2.562 MHz there, against 2.776, 2.362 and 2.572 MHz before. Sample 612250019, which had no operating point at 4964465, runs at 2.321 MHz. typ_1p20V_27C and fast_1p08V_70C were not run with mismatch on d463017.

## On the block layout

The CI run on a clean clone of commit 1431321 (composite pb diode and the ring drawn as blocks) ran the sign-off seed's 20 samples at every corner. Every sample reached its operating point, and every run passed the check for a transient start.

| Seed | Corner | Samples | Lowest f100 (MHz) | Highest f100 (MHz) | Mean (MHz) | σ/mean | Mean − 3σ to mean + 3σ (MHz) |
|---|---|---|---|---|---|---|---|
| 0 | typ_1p20V_27C | 20 | 2.671 | 2.962 | 2.781 | 2.58 % | 2.566 to 2.997 |
| 0 | slow_1p08V_m20C | 20 | 2.878 | 3.131 | 2.965 | 2.07 % | 2.781 to 3.148 |
| 0 | slow_1p32V_m20C | 20 | 2.419 | 2.692 | 2.528 | 2.68 % | 2.324 to 2.731 |
| 0 | fast_1p08V_70C | 20 | 2.929 | 3.245 | 3.049 | 2.57 % | 2.814 to 3.284 |
| 0 | fast_1p32V_70C | 20 | 2.409 | 2.669 | 2.513 | 2.61 % | 2.316 to 2.709 |

The three seeds' sign-off runs at slow_1p08V_m20C, slow_1p32V_m20C and fast_1p08V_70C were not made on this design. The operating-point probes below cover those seeds on the ring before the block layout only.

## Operating-point probes

Each probe is the osc deck's circuit and start, run for 2 ns only, so it checks the operating point and nothing else (probe decks under build/, not committed). The kit's mismatch models are loaded with `.option seed=N` as signoff does.

| Seeds | Corners | Samples | Ring | Start | Without operating point |
|---|---|---|---|---|---|
| 20261225, 1, 2 | slow_1p08V_m20C, slow_1p32V_m20C, fast_1p08V_70C | 30 each, 270 runs | extracted at d463017 (composite pb diode) | d463017 | none |
| 20261225, 1, 2 | slow_1p08V_m20C, slow_1p32V_m20C, fast_1p08V_70C | 30 each, 270 runs | extracted at 4964465 | node floor, no nodeset (as 5215841) | none |
| 0 | slow_1p08V_m20C, slow_1p32V_m20C | 20 each | extracted at 4964465 | no nodeset, no node floor | none |
| 20261225 | slow_1p32V_m20C | sample 612250019 | extracted at 4964465 | 4964465 (nodesets) | fails, transient fallback |
