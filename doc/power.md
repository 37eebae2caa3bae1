# Storage node against available power

A strong tone must never hold VSTORE under the trip. The limiter alone sets the DC level above
its knee, so VSTORE should settle between the knee and 1.45 V at every power from -18 to 0 dBm,
well above the trip after trim + 25 mV. We check this three ways: the model's DC picture at every
power, the whole macro on transistors at -12 and -6 dBm, and the limiter on a DC feed that steps
down from a strong one. No fast assist is in the limiter,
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
sat at 1.45 V with the shunt on, at tt and ss_cold for at least 12 us, and these 12 us runs show
no release. The held bench in the next section starts with the gate at its level under a 40 uA
feed, lower than at 1.45 V, and runs for 3 ms; there VSTORE falls less far (to 0.966 V at tt on
a 20 nA feed), and the gate is released, after tens of microseconds at tt and hundreds at ss_cold, far slower than
the plan's 1 us. This is listed in signoff/pending (limiter-held-low), and no row holds it yet.

## Limiter after a strong feed weakens

The start from 1.45 V above has the shunt gate at its DC level for a store held at 1.45 V by the
bench (1.156 V at tt), higher than a tone gives it: the held bench below settles the store under
40 uA, the current at which the limiter must hold VSTORE at 1.45 V or less, and reads the gate at
0.753 V at tt. So the held bench asks the same question from a state that a strong tone can reach,
on a DC feed in place of the rectifier (a feed that does not rise as VSTORE falls, unlike the
rectifier), which makes each run about 30 s and lets it run for 3 ms.

`make held` on 6fa2c69: VSTORE settled under 40 uA (1.392, 1.388 and 1.371 V at tt, ss_cold and
ff_hot, gate 0.753, 0.833 and 0.666 V), then the feed steps down at 10 us and the run goes on to
3 ms. TRIM at code 4 (trip 0.997 V at tt, 0.984 V at ss_cold, 1.013 V at ff_hot, doc/data/
trim_codes.csv), TUNE at code 8, no tone. dw_rect and dw_tune are extracted, the other blocks
schematic. The 20 nA rows come from a scratch run of the same deck that differed only in how it
read the 40 us figures (an average over 39 to 40 us in place of the value at 40 us); at ff_hot
20 nA is under the macro's own load and that run stopped at 133 us with a time step too small on
the bank's plate node plate2.

| Corner | Feed after the step | Lowest VSTORE (V) | VSTORE at 40 us (V) | Time under 1.1 V (us) | VSTORE at 3 ms (V) | Gate at 3 ms (V) | Lowest restore bias a (V) | Lowest detector bias a (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 20 nA | 0.966 | 0.967 | 82 | 1.319 | 0.365 | -0.239 | -0.168 |
| tt | 50 nA | 1.002 | 1.011 | 58 | 1.325 | 0.430 | -0.233 | -0.152 |
| tt | 200 nA | 1.060 | 1.086 | 34 | 1.330 | 0.488 | -0.212 | -0.113 |
| tt | 2 uA | 1.163 | 1.236 | 0 | 1.338 | 0.577 | -0.145 | -0.023 |
| ss_cold | 20 nA | 1.002 | 1.003 | 488 | 1.362 | 0.506 | -0.191 | -0.091 |
| ss_cold | 50 nA | 1.037 | 1.037 | 346 | 1.362 | 0.540 | -0.171 | -0.067 |
| ss_cold | 200 nA | 1.089 | 1.089 | 149 | 1.365 | 0.587 | -0.135 | -0.023 |
| ss_cold | 2 uA | 1.182 | 1.183 | 0 | 1.369 | 0.666 | -0.060 | +0.064 |
| ff_hot | 50 nA | 0.963 | 1.174 | 10 | 1.211 | 0.017 | -0.199 | -0.205 |
| ff_hot | 200 nA | 1.003 | 1.350 | 4 | 1.348 | 0.353 | -0.195 | -0.179 |
| ff_hot | 2 uA | 1.113 | 1.364 | 0 | 1.364 | 0.469 | -0.166 | -0.090 |

- The limiter releases, but slowly. By 3 ms VSTORE is back at the knee (1.32 to 1.37 V) at every
  corner and feed, except ff_hot at 50 nA, where the shunt gate is at 0 V and VSTORE settles at
  1.211 V on the macro's own load. So in this bench no feed holds the settled VSTORE under the
  trip + 25 mV. On the way, VSTORE stays under 1.1 V for up to 82 us at tt and 488 us at ss_cold,
  and its lowest level is under the trip at tt at 20 nA (0.966 V against 0.997 V) and at ff_hot
  at 50 nA (0.963 V against 1.013 V, within its 10 us under 1.1 V). The plan's budget is a release
  within 1 us once VSTORE falls below the knee; it is missed by one to three decades at tt and
  ss_cold. DET stays high through each of these falls (it reads VSTORE at 40 us).
- Cause. The coupling cap Xcc keeps most of the difference between VSTORE and the gate that the
  strong feed left (0.64 V at tt, 0.56 V at ss_cold; 0.55 and 0.48 V at 40 us at 20 nA), so the
  gate falls with VSTORE only until the shunt takes the weaker feed, while a gate at the knee sits
  0.84 to 0.91 V under VSTORE. The sense is off there, the stack of eleven diodes carries nothing
  with under 0.05 V on each, and the restore sink, the only path left, is off for tens of
  microseconds as well: the fall couples its bias node a (gate of Xlk, whose oxide ties it to
  VSTORE) down to -0.06 to -0.24 V, where the mirror gives nothing. The detector's own bias node
  a is coupled down the same way, to -0.21 V. With a back at its level, the restore sink (31 pA
  at ss_cold, 170 pA at tt) has to move about 20 fC, Xcc's 45 fF over the 0.36 V that VSTORE must
  rise to reach the knee: about 0.7 ms at ss_cold and 0.1 ms at tt (an estimate from those
  currents, not a run), the order of the times under 1.1 V above.
- What a fix needs: a path that pulls the gate down whenever VSTORE sits under the knee, strong
  enough to act within a microsecond, yet off at the knee so that it neither moves the knee nor
  loads VSTORE at 1.1 V, and bias nodes that a fall of VSTORE does not take below 0 V. No design
  change has been tried (Design failures, "Limiter held under the knee after a strong feed").
  These runs have no PD pulse after the step, and the start from 1.45 V of the previous section,
  with its higher gate, was not run for 3 ms.
