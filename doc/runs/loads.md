# Trim bench at half and twice the nominal line capacitance

These figures were recorded on the first whole link, before the detector, comparator and pulse generators were revised, and `make loads` has not been run again on the revised design. The sign-off run in doc/runs/signoff.md covers the swing at these loads and skews on the revised design.

Recorded from `make loads` (`signoff sim signoff/marnow.toml trim --corner tt --at cline=0.5,2`) on 2026-12-23, schematic netlists, at tt. The lines below are the command's own output.

```
trim tt cline=0.5: tdone=1.6586e-07, line_scale=0.5, best_code=11, cal_code=3, code_error_lsb=8, cal_cycles=16, step_mv=20.884, swing_code0_mv=515.37, swing_code15_mv=232.48
trim tt cline=2.0: tdone=1.6586e-07, line_scale=2, best_code=2, cal_code=0, code_error_lsb=2, cal_cycles=16, step_mv=20.18, swing_code0_mv=342.1, swing_code15_mv=96.041
row cal_cycles, met on the schematic: 16 cycles (at most 40) at tt cline=0.5; 2 values from 16 to 16
row cal_code_error, missed on the schematic: 8 LSB (at most 1) at tt cline=0.5; 2 values from 2 to 8, 2 outside
```

The sixteen codes bracket 300 mV at both loads: 515 to 232 mV at 0.5x and 342 to 96 mV at 2x, so at 2x code 0 sits only about two steps above the target. The calibrated code is off by the comparator's error in the whole link (see signoff/pending).
