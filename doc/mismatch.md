# Mismatch of the decision

Made from the runs of `make mismatch`, read by meas/records.py, which are `signoff sim signoff/records/skew.toml decision` with 200 mismatch samples at each corner, every drawn block extracted and the regulator as a schematic. Each sample is screened by three operating points, and the transient runs on the samples whose smaller DC eye half is below 0.85 of the nominal one, which takes in the three worst. The offset and its sigma come from the operating points, so they hold the replica chain against the main one and the copy's current but not the comparator's own offset, which only the transients see. The nominal transient gives the eye that ISI and the comparator take.

This record holds tt, slow and slow_lowrc, whose screens finished. Their report step was run by hand, because the sf corner's screen was stopped after 92 of its 200 samples for lack of time, and sf is not recorded here.

## tt

```
samples = 200
offset_mean_mv = -0.58
offset_sigma_mv = 6.74
worst_dc_eye_mv = 30.88
nominal_eye_half_mv = 50.05
nominal_transient_loss_mv = 1.98
eye_half_over_sigma = 7.42
transient_samples = 38
transient_errors = 0
sample 6: dc eye 37.39 mV, errors 0, margin 36.27 mV
sample 8: dc eye 42.21 mV, errors 0, margin 40.20 mV
sample 9: dc eye 40.55 mV, errors 0, margin 39.29 mV
sample 12: dc eye 37.28 mV, errors 0, margin 36.18 mV
sample 13: dc eye 42.96 mV, errors 0, margin 41.85 mV
sample 16: dc eye 43.04 mV, errors 0, margin 41.87 mV
sample 24: dc eye 42.00 mV, errors 0, margin 40.79 mV
sample 27: dc eye 43.14 mV, errors 0, margin 41.89 mV
sample 29: dc eye 40.94 mV, errors 0, margin 39.67 mV
sample 38: dc eye 43.47 mV, errors 0, margin 41.48 mV
sample 46: dc eye 39.34 mV, errors 0, margin 38.23 mV
sample 51: dc eye 37.52 mV, errors 0, margin 35.53 mV
sample 58: dc eye 43.17 mV, errors 0, margin 41.15 mV
sample 60: dc eye 40.89 mV, errors 0, margin 38.85 mV
sample 68: dc eye 36.93 mV, errors 0, margin 35.87 mV
sample 69: dc eye 40.94 mV, errors 0, margin 39.72 mV
sample 70: dc eye 43.34 mV, errors 0, margin 42.18 mV
sample 71: dc eye 40.86 mV, errors 0, margin 39.64 mV
sample 77: dc eye 43.28 mV, errors 0, margin 41.25 mV
sample 78: dc eye 42.62 mV, errors 0, margin 41.54 mV
sample 85: dc eye 35.65 mV, errors 0, margin 33.76 mV
sample 95: dc eye 33.52 mV, errors 0, margin 32.45 mV
sample 100: dc eye 43.30 mV, errors 0, margin 42.09 mV
sample 101: dc eye 40.70 mV, errors 0, margin 39.51 mV
sample 112: dc eye 37.91 mV, errors 0, margin 35.97 mV
sample 124: dc eye 40.96 mV, errors 0, margin 39.81 mV
sample 129: dc eye 38.47 mV, errors 0, margin 36.49 mV
sample 132: dc eye 40.58 mV, errors 0, margin 39.29 mV
sample 134: dc eye 43.52 mV, errors 0, margin 41.60 mV
sample 138: dc eye 35.85 mV, errors 0, margin 34.58 mV
sample 142: dc eye 39.94 mV, errors 0, margin 37.91 mV
sample 149: dc eye 39.67 mV, errors 0, margin 38.59 mV
sample 155: dc eye 37.84 mV, errors 0, margin 36.66 mV
sample 182: dc eye 36.18 mV, errors 0, margin 34.18 mV
sample 187: dc eye 34.42 mV, errors 0, margin 32.53 mV
sample 188: dc eye 38.19 mV, errors 0, margin 36.30 mV
sample 192: dc eye 30.88 mV, errors 0, margin 29.73 mV
sample 193: dc eye 42.38 mV, errors 0, margin 40.52 mV
```

## slow

```
samples = 200
offset_mean_mv = -0.08
offset_sigma_mv = 7.41
worst_dc_eye_mv = 30.45
nominal_eye_half_mv = 51.90
nominal_transient_loss_mv = 0.52
eye_half_over_sigma = 7.00
transient_samples = 51
transient_errors = 0
sample 6: dc eye 39.40 mV, errors 0, margin 38.62 mV
sample 8: dc eye 42.65 mV, errors 0, margin 42.57 mV
sample 9: dc eye 43.87 mV, errors 0, margin 42.97 mV
sample 11: dc eye 41.30 mV, errors 0, margin 41.67 mV
sample 12: dc eye 38.54 mV, errors 0, margin 37.93 mV
sample 16: dc eye 42.65 mV, errors 0, margin 41.88 mV
sample 21: dc eye 42.40 mV, errors 0, margin 42.20 mV
sample 24: dc eye 41.62 mV, errors 0, margin 41.44 mV
sample 29: dc eye 41.01 mV, errors 0, margin 40.27 mV
sample 42: dc eye 42.80 mV, errors 0, margin 42.81 mV
sample 46: dc eye 39.44 mV, errors 0, margin 39.06 mV
sample 50: dc eye 44.17 mV, errors 0, margin 44.20 mV
sample 51: dc eye 34.30 mV, errors 0, margin 34.24 mV
sample 60: dc eye 37.78 mV, errors 0, margin 37.81 mV
sample 68: dc eye 39.48 mV, errors 0, margin 38.82 mV
sample 69: dc eye 42.52 mV, errors 0, margin 41.82 mV
sample 70: dc eye 44.25 mV, errors 0, margin 44.13 mV
sample 71: dc eye 40.93 mV, errors 0, margin 40.09 mV
sample 76: dc eye 43.35 mV, errors 0, margin 42.86 mV
sample 77: dc eye 43.66 mV, errors 0, margin 43.50 mV
sample 78: dc eye 43.30 mV, errors 0, margin 43.18 mV
sample 85: dc eye 31.84 mV, errors 0, margin 32.10 mV
sample 89: dc eye 44.38 mV, errors 0, margin 43.93 mV
sample 92: dc eye 39.88 mV, errors 0, margin 40.35 mV
sample 94: dc eye 43.43 mV, errors 0, margin 42.74 mV
sample 95: dc eye 32.96 mV, errors 0, margin 32.39 mV
sample 101: dc eye 43.63 mV, errors 0, margin 43.24 mV
sample 102: dc eye 43.30 mV, errors 0, margin 43.18 mV
sample 103: dc eye 42.40 mV, errors 0, margin 42.52 mV
sample 112: dc eye 36.73 mV, errors 0, margin 35.67 mV
sample 122: dc eye 42.78 mV, errors 0, margin 42.69 mV
sample 124: dc eye 41.01 mV, errors 0, margin 40.59 mV
sample 127: dc eye 43.94 mV, errors 0, margin 43.71 mV
sample 129: dc eye 33.84 mV, errors 0, margin 33.92 mV
sample 132: dc eye 40.68 mV, errors 0, margin 40.48 mV
sample 135: dc eye 44.38 mV, errors 0, margin 44.41 mV
sample 137: dc eye 41.37 mV, errors 0, margin 41.43 mV
sample 138: dc eye 37.08 mV, errors 0, margin 36.25 mV
sample 142: dc eye 36.87 mV, errors 0, margin 36.75 mV
sample 149: dc eye 39.87 mV, errors 0, margin 39.36 mV
sample 153: dc eye 43.51 mV, errors 0, margin 43.48 mV
sample 155: dc eye 40.83 mV, errors 0, margin 40.11 mV
sample 157: dc eye 43.42 mV, errors 0, margin 43.31 mV
sample 167: dc eye 43.83 mV, errors 0, margin 43.55 mV
sample 173: dc eye 42.89 mV, errors 0, margin 42.77 mV
sample 174: dc eye 44.28 mV, errors 0, margin 44.17 mV
sample 182: dc eye 36.96 mV, errors 0, margin 36.89 mV
sample 187: dc eye 32.89 mV, errors 0, margin 33.04 mV
sample 188: dc eye 33.58 mV, errors 0, margin 33.82 mV
sample 192: dc eye 30.45 mV, errors 0, margin 30.08 mV
sample 200: dc eye 39.29 mV, errors 0, margin 39.45 mV
```

## slow_lowrc

```
samples = 200
offset_mean_mv = 4.10
offset_sigma_mv = 7.31
worst_dc_eye_mv = 14.20
nominal_eye_half_mv = 31.86
nominal_transient_loss_mv = 3.85
eye_half_over_sigma = 4.36
transient_samples = 57
transient_errors = 0
sample 1: dc eye 28.19 mV, errors 0, margin 24.34 mV
sample 2: dc eye 27.75 mV, errors 0, margin 23.11 mV
sample 6: dc eye 28.94 mV, errors 0, margin 27.12 mV
sample 8: dc eye 24.71 mV, errors 0, margin 19.58 mV
sample 11: dc eye 23.10 mV, errors 0, margin 23.02 mV
sample 12: dc eye 28.38 mV, errors 0, margin 27.19 mV
sample 17: dc eye 27.24 mV, errors 0, margin 23.26 mV
sample 31: dc eye 27.68 mV, errors 0, margin 23.38 mV
sample 34: dc eye 27.84 mV, errors 0, margin 26.26 mV
sample 38: dc eye 27.12 mV, errors 0, margin 21.73 mV
sample 41: dc eye 27.04 mV, errors 0, margin 26.70 mV
sample 42: dc eye 25.75 mV, errors 0, margin 22.29 mV
sample 43: dc eye 28.46 mV, errors 0, margin 23.78 mV
sample 46: dc eye 30.11 mV, errors 0, margin 28.77 mV
sample 50: dc eye 27.47 mV, errors 0, margin 23.40 mV
sample 51: dc eye 17.87 mV, errors 0, margin 14.32 mV
sample 52: dc eye 28.37 mV, errors 0, margin 27.88 mV
sample 53: dc eye 30.00 mV, errors 0, margin 25.72 mV
sample 56: dc eye 29.57 mV, errors 0, margin 28.60 mV
sample 58: dc eye 28.25 mV, errors 0, margin 24.27 mV
sample 60: dc eye 21.04 mV, errors 0, margin 17.73 mV
sample 68: dc eye 29.79 mV, errors 0, margin 27.98 mV
sample 75: dc eye 28.16 mV, errors 0, margin 23.22 mV
sample 77: dc eye 25.80 mV, errors 0, margin 22.41 mV
sample 85: dc eye 14.20 mV, errors 0, margin 11.93 mV
sample 87: dc eye 28.56 mV, errors 0, margin 24.69 mV
sample 90: dc eye 28.39 mV, errors 0, margin 23.32 mV
sample 92: dc eye 22.02 mV, errors 0, margin 21.31 mV
sample 95: dc eye 24.58 mV, errors 0, margin 23.14 mV
sample 102: dc eye 26.44 mV, errors 0, margin 22.36 mV
sample 103: dc eye 25.03 mV, errors 0, margin 23.68 mV
sample 106: dc eye 28.55 mV, errors 0, margin 27.13 mV
sample 112: dc eye 19.83 mV, errors 0, margin 15.39 mV
sample 115: dc eye 28.44 mV, errors 0, margin 28.05 mV
sample 117: dc eye 30.01 mV, errors 0, margin 28.32 mV
sample 128: dc eye 29.62 mV, errors 0, margin 26.94 mV
sample 129: dc eye 17.31 mV, errors 0, margin 16.97 mV
sample 134: dc eye 28.17 mV, errors 0, margin 24.62 mV
sample 135: dc eye 26.39 mV, errors 0, margin 23.14 mV
sample 137: dc eye 24.96 mV, errors 0, margin 22.59 mV
sample 138: dc eye 27.74 mV, errors 0, margin 26.37 mV
sample 142: dc eye 20.54 mV, errors 0, margin 14.96 mV
sample 151: dc eye 30.17 mV, errors 0, margin 29.15 mV
sample 153: dc eye 26.32 mV, errors 0, margin 22.31 mV
sample 157: dc eye 26.34 mV, errors 0, margin 22.64 mV
sample 159: dc eye 27.42 mV, errors 0, margin 27.15 mV
sample 167: dc eye 26.18 mV, errors 0, margin 21.84 mV
sample 176: dc eye 29.59 mV, errors 0, margin 26.08 mV
sample 182: dc eye 18.77 mV, errors 0, margin 13.88 mV
sample 186: dc eye 29.45 mV, errors 0, margin 26.60 mV
sample 187: dc eye 14.84 mV, errors 0, margin 14.50 mV
sample 188: dc eye 16.67 mV, errors 0, margin 16.51 mV
sample 191: dc eye 29.12 mV, errors 0, margin 28.89 mV
sample 192: dc eye 21.05 mV, errors 0, margin 21.03 mV
sample 193: dc eye 27.33 mV, errors 0, margin 23.31 mV
sample 198: dc eye 28.97 mV, errors 0, margin 24.20 mV
sample 200: dc eye 22.04 mV, errors 0, margin 17.17 mV
```

