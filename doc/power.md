# Storage node against available power

A strong tone must never hold VSTORE under the trip. The limiter alone sets the DC level above
its knee, so VSTORE should settle between the knee and 1.45 V at every power from -18 to 0 dBm,
well above the trip after trim + 25 mV. We check this two ways: the model's DC picture at every
power, and the whole macro on transistors at -12 and -6 dBm. No fast assist is in the limiter,
so the DC loop alone acts in every run below.

## Model

`make -j3 model` on the runs of 6ed0538 (doc/data/model_predictions.md, section "Strong
signal"). Above -18 dBm each diode is its DC sweep averaged over the tone period, and the
detector and limiter are their DC load curve.

| Power (dBm) | tt (V) | ss_cold (V) | ff_hot (V) |
|---|---|---|---|
| -18 | 1.306 | 1.215 | 1.351 |
| -12 | 1.338 | 1.383 | 1.376 |
| -6 | 1.352 | 1.394 | 1.390 |
| 0 | 1.379 | 1.400 | 1.401 |
| Trip after trim + 25 mV | 1.022 | 1.028 | 1.038 |

The lowest level between -18 and 0 dBm is the one at -18 dBm at every corner, so in the DC
picture no power holds VSTORE under the trip + 25 mV.

## Transistors

`make power` on 54f9be0 runs the sensitivity bench at -12 and -6 dBm at tt, ss_cold and ff_hot,
from 1.125 V (the trip + 25 mV of a part trimmed to the top of the threshold row) and from
1.45 V, each for 4 us of tone, and reads the mean and slope of VSTORE over 2.5 to 4 us. dw_rect
and dw_tune are extracted, the other blocks schematic.

| Corner | Power (dBm) | From 1.125 V: level (V), slope (mV/us) | From 1.45 V: level (V), slope (mV/us) |
|---|---|---|---|
| tt | -12 | 1.637, +114.7 | 0.669, -1.40 |
| tt | -6 | 1.594, -88.5 | 0.767, -0.17 |
| ss_cold | -12 | 1.568, +97.1 | 0.813, -1.63 |
| ss_cold | -6 | 1.769, -66.9 | 0.912, -0.15 |
| ff_hot | -12 | 1.422, -72.4 | 0.731, +90.7 |
| ff_hot | -6 | 1.415, +18.9 | 0.853, +108.9 |

The two starts don't bracket a settled level, so the bench's slope crossing gives no figure
(it stops with "the slope from below does not exceed the slope from above" in four of the six
runs, and reads a meaningless 0.68 and 0.83 V in the other two).
- From 1.125 V VSTORE rises at once, through the knee and above 1.5 V at tt and ss_cold, which
  is the strong-signal overshoot of the clamp bench at a lower power. No run from the trip +
  25 mV stays near it.
- From 1.45 V the operating point has the shunt at its DC state for 1.45 V, sinking tens of uA
  or more, and VSTORE falls under the trip within 2.5 us at every corner and both powers. At
  ff_hot it then rises again at about 100 mV/us. At tt and ss_cold it is still at 0.67 to
  0.91 V and nearly flat at 4 us. The shunt gate keeps the charge that the high start gave it,
  because the sense turns off as VSTORE falls and only the restore sink (31 pA at ss_cold to
  2.3 nA at ff_hot) and the coupling cap move the gate down.

A scratch copy of the tt run at -12 dBm from 1.45 V ran 12 us of tone. VSTORE read 0.689, 0.668,
0.667 and 0.667 V over the half microseconds ending at 1, 4, 8 and 12 us, and the shunt gate fell
from 1.156 V at the start to 0.587 V at 1 us and then sat at 0.571 V from 4 to 12 us. The gate is
not released. The coupling cap takes it down by about 0.75 of VSTORE's fall, the sense is off
below the knee, and the restore sink, which is fed by the gate tunnelling of Xlk from VSTORE,
collapses as VSTORE falls, so the shunt keeps taking the rectifier's current at 0.67 V. The
same 12 us copy at ss_cold and -6 dBm read 0.914, 0.912, 0.912 and 0.911 V with the gate at
0.733 V from 1 to 12 us (1.144 V at the start), under the trip of 1.001 V there.

So on transistors a power of -12 or -6 dBm does hold VSTORE under the trip after the store has
sat at 1.45 V with the shunt on, at tt and ss_cold for at least 12 us and with no sign of release. A start
with the gate at its 0 dBm level, lower than at 1.45 V, would fall less far, and these runs do
not show how far. The limiter needs a restore that does not collapse with VSTORE. This is listed
in signoff/pending (limiter-held-low), and no row holds it yet.
