# Full calibration on transistors

Written by model/full_calibration.py (4bf8f2c, corner typ_1p20V_27C, every block from its schematic
netlist in circuit/, not from the extracted cells). One run of the whole circuit,
the logic cosimulated, from reset release until cal_busy falls, beside the model's calibration at
the same corner from the model's own oscillator runs.

The run failed: calibration: ngspice failed (Timestep too small); see /work/main/build/runs/full_calibration/typ_1p20V_27C/calibration/calibration.log. The model's words at this corner are N = 598 and Z = 11.375.

The run took 0.05 hours of wall time.
