# Trim bench under clock skew

These figures were recorded on the first whole link, before the detector, comparator and pulse generators were revised, and `make skew` has not been run again on the revised design. The sign-off run in doc/runs/signoff.md covers the swing at these loads and skews on the revised design.

Recorded from `make skew` (`signoff sim signoff/marnow.toml trim --corner tt --at skew_ns=-0.5,0.5`) on 2026-12-23, schematic netlists, at tt. The lines below are the command's own output.

```
trim tt skew_ns=-0.5: tdone=1.6586e-07, best_code=6, cal_code=2, code_error_lsb=4, cal_cycles=16, step_mv=19.086, swing_code0_mv=418.49, swing_code15_mv=154.66
trim tt skew_ns=0.5: tdone=1.6586e-07, best_code=6, cal_code=2, code_error_lsb=4, cal_cycles=16, step_mv=19.979, swing_code0_mv=419.51, swing_code15_mv=157.49
row cal_cycles, met on the schematic: 16 cycles (at most 40) at tt skew_ns=-0.5; 2 values from 16 to 16
row cal_code_error, missed on the schematic: 4 LSB (at most 1) at tt skew_ns=-0.5; 2 values from 4 to 4, 2 outside
```

The calibration finishes in 16 cycles at both skews and lands one code from the zero-skew result (code 1 in the trim bench of the sign-off run), so the comparator's latched decision is read safely half a cycle after it is set. The code's distance from the sweep's best code is the comparator's gain error in the whole link, 4 to 5 codes at every skew; it is open in signoff/pending.
