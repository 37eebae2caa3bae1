# Model predictions, made by `make model` (model/predict.py) from the model bench's runs in build/model on the work tree of 6ed0538. Every figure is the model's, except the transistor VSTORE at the run's own power.

## Fit and agreement

| Corner | Code | Transistors (V) | Model (V) | Error (%) | Charge time (us) |
|---|---|---|---|---|---|
| tt | 6 | 1.135 | 1.138 | 0.3 | 366 |
| ss_cold | 4 | no figure (runs below) | 0.857 | | |
| ff_hot | 7 | no figure (runs below) | 1.315 | | |

Runs that gave no figure:

- ff_hot_pin_dbm_-18.0: model: the run from 1.3106 V reads 1.4339 V, so it lost its start
- ff_hot_pin_dbm_-20.0: model: the run from below (1.3075 V) ends above the run from above (1.2974 V)
- ss_cold_pin_dbm_-20.0: model: the run from 0.8166 V reads 0.0012 V, so it lost its start
- ss_cold_pin_dbm_-22.0: model: the run from 0.6219 V reads 0.0015 V, so it lost its start
- tt_pin_dbm_-18.0: model: the run from 1.3464 V reads 1.0751 V, so it lost its start

## Sensitivity at tt

Available power (dBm) for VSTORE of 1.1 V at each tuning code, coil at -10%, nominal and +10%. The code search of the bench picks code 6 with the nominal coil. 'no' means 1.1 V is not reached at 0 dBm.

| Code | -10% | nominal | +10% |
|---|---|---|---|
| 0 | -5.4 | -9.0 | -13.5 |
| 1 | -6.5 | -10.6 | -16.3 |
| 2 | -7.7 | -12.6 | -19.4 |
| 3 | -9.1 | -15.0 | -21.4 |
| 4 | -10.8 | -18.0 | -19.4 |
| 5 | -12.6 | -20.4 | -16.5 |
| 6 | -14.9 | -20.3 | -13.8 |
| 7 | -17.3 | -17.9 | -11.8 |
| 8 | -19.7 | -14.9 | -10.0 |
| 9 | -19.6 | -12.6 | -8.4 |
| 10 | -17.2 | -10.6 | -7.1 |
| 11 | -14.6 | -9.0 | -6.0 |
| 12 | -12.3 | -7.6 | -5.0 |
| 13 | -10.6 | -6.5 | -4.2 |
| 14 | -9.0 | -5.5 | -3.3 |
| 15 | -7.8 | -4.6 | -2.7 |

Best code: 8 (-19.7 dBm) with the coil at -10%, 5 (-20.4 dBm) with the coil at +0%, 3 (-21.4 dBm) with the coil at +10%.

## Sensitivity at ss_cold

Available power (dBm) for VSTORE of 1.1 V at each tuning code, coil at -10%, nominal and +10%. The code search of the bench picks code 4 with the nominal coil. 'no' means 1.1 V is not reached at 0 dBm.

| Code | -10% | nominal | +10% |
|---|---|---|---|
| 0 | -5.0 | -9.1 | -14.7 |
| 1 | -6.3 | -11.3 | -17.9 |
| 2 | -7.9 | -14.0 | -19.0 |
| 3 | -9.8 | -17.0 | -16.4 |
| 4 | -12.2 | -18.5 | -13.1 |
| 5 | -14.7 | -16.7 | -10.8 |
| 6 | -17.3 | -13.7 | -8.7 |
| 7 | -17.7 | -11.3 | -7.1 |
| 8 | -15.5 | -9.1 | -5.6 |
| 9 | -12.7 | -7.3 | -4.4 |
| 10 | -10.3 | -5.8 | -3.3 |
| 11 | -8.4 | -4.6 | -2.3 |
| 12 | -6.7 | -3.4 | -1.4 |
| 13 | -5.5 | -2.5 | -0.7 |
| 14 | -4.2 | -1.6 | 0.1 |
| 15 | -3.3 | -0.9 | 0.7 |

Best code: 7 (-17.7 dBm) with the coil at -10%, 4 (-18.5 dBm) with the coil at +0%, 2 (-19.0 dBm) with the coil at +10%.

## Sensitivity at ff_hot

Available power (dBm) for VSTORE of 1.1 V at each tuning code, coil at -10%, nominal and +10%. The code search of the bench picks code 7 with the nominal coil. 'no' means 1.1 V is not reached at 0 dBm.

| Code | -10% | nominal | +10% |
|---|---|---|---|
| 0 | -5.8 | -8.9 | -12.8 |
| 1 | -6.7 | -10.2 | -14.7 |
| 2 | -7.6 | -11.6 | -17.1 |
| 3 | -8.6 | -13.3 | -20.0 |
| 4 | -9.9 | -15.4 | -22.8 |
| 5 | -11.1 | -17.6 | -22.8 |
| 6 | -12.7 | -20.4 | -20.2 |
| 7 | -14.3 | -22.4 | -17.7 |
| 8 | -16.5 | -21.9 | -15.1 |
| 9 | -19.0 | -19.3 | -13.1 |
| 10 | -21.3 | -16.6 | -11.5 |
| 11 | -21.7 | -14.4 | -10.1 |
| 12 | -19.7 | -12.6 | -8.9 |
| 13 | -17.4 | -11.2 | -7.9 |
| 14 | -15.1 | -9.9 | -7.0 |
| 15 | -13.4 | -8.8 | -6.2 |

Best code: 11 (-21.7 dBm) with the coil at -10%, 7 (-22.4 dBm) with the coil at +0%, 5 (-22.8 dBm) with the coil at +10%.

## Charge time from 0 V to 1.0 V

At the code of each run. 'outside the law' marks a power whose unloaded diode swing at the start passes 0.35 V, beyond the sweep that the diode law is fitted to, and 'never' one whose settled level stays below 1.0 V.

| Power (dBm) | tt | ss_cold | ff_hot |
|---|---|---|---|
| -24 | never | never | never |
| -22 | never | never | 74.3 us |
| -20 | 365.8 us | never | 24.8 us |
| -18 | 69.3 us | 921.6 us | 9.6 us |
| -16 | outside the law | outside the law | outside the law |
| -14 | outside the law | outside the law | outside the law |
| -12 | outside the law | outside the law | outside the law |
| -10 | outside the law | outside the law | outside the law |

## Strong signal

Settled VSTORE (V) at the code of each run, with each diode taken as its DC sweep instead of the fitted law (quasi-static cycle averages), and the detector and limiter as their DC load curve. The law's own curve is given beside it where the swings stay within its reach.

| Power (dBm) | tt DC sweep | tt law | ss_cold DC sweep | ss_cold law | ff_hot DC sweep | ff_hot law |
|---|---|---|---|---|---|---|
| -24 | 0.742 | 0.744 | 0.530 | 0.531 | 0.934 | 0.937 |
| -22 | 0.898 | 0.899 | 0.661 | 0.662 | 1.142 | 1.144 |
| -20 | 1.138 | 1.138 | 0.856 | 0.857 | 1.315 | 1.315 |
| -18 | 1.306 | 1.306 | 1.215 | 1.214 | 1.351 | 1.351 |
| -16 | 1.320 |  | 1.361 |  | 1.361 | 1.361 |
| -14 | 1.331 |  | 1.375 |  | 1.370 |  |
| -12 | 1.338 |  | 1.383 |  | 1.376 |  |
| -10 | 1.343 |  | 1.388 |  | 1.381 |  |
| -8 | 1.347 |  | 1.391 |  | 1.386 |  |
| -6 | 1.352 |  | 1.394 |  | 1.390 |  |
| -4 | 1.362 |  | 1.396 |  | 1.394 |  |
| -2 | 1.350 |  | 1.386 |  | 1.397 |  |
| 0 | 1.379 |  | 1.400 |  | 1.401 |  |

Lowest settled VSTORE from -18 to 0 dBm against the trip after trim + 25 mV (production trim on the model, below, or the middle trim code where no trim is given):

| Corner | Lowest VSTORE (V) | At (dBm) | Trip + 25 mV (V) | Held above |
|---|---|---|---|---|
| tt | 1.306 | -18 | 1.022 | yes |
| ss_cold | 1.215 | -18 | 1.028 | yes |
| ff_hot | 1.351 | -18 | 1.038 | yes |

## Production trim on the model

At -18 dBm with the threshold at the middle code, model/production_trim.py on the model's settled VSTORE of each tuning code, with the trip and the trim codes' thresholds at 27 C from doc/data/trim_codes.csv.

| Corner | Codes that trip | Tuning code kept | Trim code | Threshold (V) |
|---|---|---|---|---|
| tt | 4 to 7 | 5 | 4 | 0.997 |
| ss_cold | 4 to 4 | 4 | 5 | 1.003 |
| ff_hot | 5 to 9 | 7 | 4 | 1.013 |

Settled VSTORE (V) of each tuning code at the trim tone:

| Code | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0 | 0.449 | 0.350 | 0.326 |
| 1 | 0.527 | 0.472 | 0.420 |
| 2 | 0.629 | 0.621 | 0.536 |
| 3 | 0.794 | 0.918 | 0.681 |
| 4 | 1.098 | 1.214 | 0.865 |
| 5 | 1.307 | 0.877 | 1.054 |
| 6 | 1.306 | 0.598 | 1.316 |
| 7 | 1.084 | 0.473 | 1.351 |
| 8 | 0.793 | 0.351 | 1.344 |
| 9 | 0.628 | 0.207 | 1.268 |
| 10 | 0.527 | 0.136 | 0.953 |
| 11 | 0.452 | 0.097 | 0.783 |
| 12 | 0.384 | 0.072 | 0.618 |
| 13 | 0.327 | 0.058 | 0.499 |
| 14 | 0.274 | 0.046 | 0.394 |
| 15 | 0.235 | 0.038 | 0.317 |

## Threshold spread

From the recorded trim runs in doc/data/threshold_temp.csv: the trip at the middle code before trim and after the nearest-code trim at 27 C, mean and sample sigma over the mismatch samples at each temperature, and mean +- 3 sigma as the population's spread.

| Corner | Temperature (C) | | Samples | Mean (V) | Sigma (mV) | Range (V) | Mean +- 3 sigma (V) |
|---|---|---|---|---|---|---|---|
| tt | 0 | before trim | 11 | 0.998 | 11.1 | 0.982 to 1.018 | 0.964 to 1.031 |
| tt | 0 | after trim | 11 | 0.997 | 8.2 | 0.985 to 1.012 | 0.973 to 1.022 |
| tt | 10 | before trim | 11 | 0.999 | 11.2 | 0.983 to 1.019 | 0.965 to 1.032 |
| tt | 10 | after trim | 11 | 0.998 | 8.6 | 0.986 to 1.013 | 0.972 to 1.024 |
| tt | 20 | before trim | 11 | 1.000 | 11.3 | 0.984 to 1.020 | 0.966 to 1.033 |
| tt | 20 | after trim | 11 | 0.999 | 9.2 | 0.987 to 1.014 | 0.972 to 1.027 |
| tt | 27 | before trim | 11 | 1.000 | 11.3 | 0.984 to 1.021 | 0.966 to 1.034 |
| tt | 27 | after trim | 11 | 1.000 | 9.6 | 0.986 to 1.015 | 0.971 to 1.028 |
| tt | 40 | before trim | 11 | 1.001 | 11.4 | 0.985 to 1.022 | 0.967 to 1.035 |
| tt | 40 | after trim | 11 | 1.000 | 10.4 | 0.983 to 1.015 | 0.969 to 1.031 |
| tt | 55 | before trim | 11 | 1.001 | 11.5 | 0.985 to 1.023 | 0.967 to 1.036 |
| tt | 55 | after trim | 11 | 1.000 | 11.6 | 0.979 to 1.017 | 0.966 to 1.035 |
| tt | 70 | before trim | 11 | 1.001 | 11.7 | 0.984 to 1.023 | 0.966 to 1.036 |
| tt | 70 | after trim | 11 | 1.000 | 12.8 | 0.974 to 1.019 | 0.961 to 1.038 |
