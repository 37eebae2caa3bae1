# didwake datasheet

didwake is an RF wake-up macro for a sub-GHz low-power radio on IHP SG13G2. It harvests a
915 MHz tone with a 16-stage subthreshold Dickson rectifier and raises WAKE to the sleeping
radio once the storage node VSTORE passes a threshold trimmed to 1.0 V. While armed, it draws
only leakage from the host supply, since the rectifier, the detector and the limiter run from
VSTORE alone.

The matching is lossy. A series cap_cmim inside the macro and an off-core parallel coil lift the
50 ohm antenna port to the coil's loss resistance (about 4.8 kohm at Q 40), which the
rectifier's input matches. A 4-bit bank at RFX tunes the resonance across the coil's
tolerance, and a 3-bit trim sets the threshold.

## Use

We expect the macro to be used as follows:
- The antenna (50 ohm) reaches RFIN through a bondwire and a pad. The coil (19 nH, Q 40 at
  915 MHz, +/-10%) sits off-core between RFX and ground, through its own bondwire and pad. The
  testbenches model each bondwire as 1 nH and each pad as 100 fF, and the coil as 19 nH with its
  series loss at 915 MHz.
- PD, TUNE3..TUNE0 and TRIM2..TRIM0 are static CMOS levels from the host's VDD domain, and WAKE
  is a CMOS output in the same domain. The testbenches drive the inputs through 1 kohm and load
  WAKE with one minimum-size host inverter.
- At power-up the host holds PD high, which detunes RFX, discharges VSTORE and clears WAKE. It
  then sets the tuning and trim codes found at production trim and releases PD. The macro is
  then armed.
- A tone charges VSTORE. Once VSTORE passes the threshold, the detector output DET rises and the
  latch on VDD asserts WAKE, which stays high until the host pulses PD again. The whole-circuit
  testbench raises PD 1 us after it sees WAKE.
- Under a strong tone the limiter shunts the rectifier's current once VSTORE reaches its knee,
  about 0.3 V above the threshold.

Note that the tuning and trim codes are not stored in the macro. The host must hold them while
the macro is armed.

## Block diagram

```
 50 ohm -- 1 nH -- pad -- RFIN -- dw_tune (series Cs, 4-bit bank, gate drive) -- RFX
 coil 19 nH, Q 40 -- 1 nH -- pad ------------------------------------------- RFX
                   RFX -- dw_rect (16 doublers, 2 pF storage cap) -- VSTORE
                   VSTORE -- dw_det (compensated stack, 3-bit trim, starved Schmitt) -- DET, LIM
                   RFX, VSTORE, LIM -- dw_clamp (limiter shunt, PD detune and discharge)
                   DET, PD -- dw_ls (latch on VDD) -- WAKE
```

| Block | Contents |
|---|---|
| dw_tune | series cap_cmim from RFIN to RFX, binary cap_cmim bank from RFX to VSS with sg13_lv switches, and the drive that holds the switch gates near 1.0 V |
| dw_rect | 16 voltage doublers (32 diode-connected sg13_lv nMOS, 15 um, each hold node in its own isolated well), 2 pF storage cap on VSTORE |
| dw_det | gate-leakage bias, temperature-compensated diode stack with the trim, current-starved Schmitt, and the limiter reference LIM, which follows the trim |
| dw_clamp | limiter that senses VSTORE against LIM with gain onto a shunt, and the PD switches that detune RFX and discharge VSTORE |
| dw_ls | set-reset latch on VDD, set by DET and cleared by PD |

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| RFIN | in | RF | antenna side of the series match cap |
| RFX | inout | RF | rectifier input, coil and tuning bank |
| VSTORE | out | storage | storage node, about 2 pF |
| WAKE | out | VDD | high once the tone has been detected, cleared by PD |
| PD | in | VDD | power down, which detunes RFX, discharges VSTORE and clears WAKE |
| TUNE3..TUNE0 | in | VDD | tuning code, 0 for the highest resonance and 15 for the lowest |
| TRIM2..TRIM0 | in | VDD | threshold trim code, 0 for the lowest threshold and 7 for the highest, 4 in the middle |
| VDD, VSS | supply | | host supply, ground |

## Operating conditions

| Condition | Min | Typ | Max |
|---|---|---|---|
| Host supply VDD | 1.08 V | 1.2 V | 1.32 V |
| Temperature | 0 C | 27 C | 70 C |
| Tone | | 915 MHz | |
| Coil | 17.1 nH | 19 nH, Q 40 | 20.9 nH |

The electrical characteristics are given at three corners:

| Corner | Transistors | VDD | Temperature | Resistors, capacitors, HBT |
|---|---|---|---|---|
| tt | tt | 1.2 V | 27 C | typical |
| ss_cold | ss | 1.08 V | 0 C | worst case |
| ff_hot | ff | 1.32 V | 70 C | best case |

## Electrical characteristics

Every figure below comes from the clean-clone CI run of commit 322f60e (`.ci/run`, which runs
`signoff run` on every configuration). The source column says what was simulated:
- E+S is the macro with dw_rect and dw_tune extracted from their drawn layouts (capacitance
  only) and dw_det, dw_ls and dw_clamp on the schematic with estimated wire loads. signoff puts
  in the drawn cells wherever a layout exists, so every macro bench runs this way.
- E is the drawn cell alone, extracted, in its own configuration.
- M is the model, fitted by the model bench at the corner from block runs on the same netlists.

A blank cell is a corner that the row is not held at.

| Parameter | Condition | Limit | tt | ss_cold | ff_hot | Source | Run |
|---|---|---|---|---|---|---|---|
| VSTORE (sensitivity) | -18 dBm, nominal coil, code nearest resonance | at least 1.1 V | 1.213 V | 1.116 V | above 1.28 V (E+S), 1.351 V (M) | E+S, and M at ff_hot | 322f60e CI, sens; ff_hot fb8601a sens and model |
| VSTORE (sensitivity, stretch) | -24 dBm | at least 1.1 V | 0.806 V, missed | | | E+S | 322f60e CI, sens |
| Load on VSTORE | 1.1 V, from the same bench | | 6.83 nA | 1.64 nA | 37.3 nA | E+S | 322f60e CI, sens |
| Lowest resonance | code 15 | at most 840 MHz | 794.1 MHz | 767.4 MHz | 823.7 MHz | E+S | 322f60e CI, tune |
| Highest resonance | code 0 | at least 990 MHz | 1022.2 MHz | 1000.0 MHz | 1046.0 MHz | E+S | 322f60e CI, tune |
| Bank span | code 0 to code 15 at 915 MHz | at least 503 fF | 797.0 fF | 884.5 fF | 709.5 fF | E (dw_tune) | 322f60e CI, bank |
| Bank gates settled | VDD from 0 V in 10 us, code 15, within 50 mV | at most 1 ms | 286 us | 355 us | 104 us | E+S | 322f60e CI, tune_drive |
| Threshold before trim | DET rising on a 1 mV/us ramp, code 4 | | 0.997 V | 0.985 V | 1.026 V | E+S | 322f60e CI, trim |
| Threshold after trim at 27 C | the same reading, nearest code | 0.9 to 1.1 V | 0.997 V | 1.001 V | 1.026 V | E+S | 322f60e CI, trim |
| Threshold after trim, mismatch | the same reading, 10 samples | 0.9 to 1.1 V | 0.988 to 1.016 V | 0.988 to 1.002 V | 0.974 to 1.027 V | E+S | 322f60e CI, trim |
| Threshold sigma before trim | the same reading, 10 samples | | 10.5 mV | | | E+S | 322f60e CI, trim |
| VSTORE current, armed | VSTORE at 1.0 V, no tone | at most 10 nA | 4.70 nA | | | E+S | 322f60e CI, istore |
| Host current, armed | worse of codes 0 and 15 | at most 50 nA | | | 20.3 nA | E+S | 322f60e CI, ihost |
| Host current, PD | worse of codes 0 and 15 | at most 50 nA | | | 23.1 nA | E+S | 322f60e CI, ihost |
| WAKE delay | VSTORE held 50 mV under the trip with the detector biased, then stepped to 20 mV above it | at most 50 us | 0.96 us | 2.05 us | 9.27 us | E+S | 322f60e CI, wake |
| WAKE during start-up | VSTORE ramped from 0 to 0.8 V | at most 0.1 V | 0.78 uV | 0.43 uV | 5.7 uV | E+S | 322f60e CI, startup |
| Whole circuit | -18 dBm, WAKE then PD (1 = yes) | 1 | 1 | 1 | 1 | E+S | 322f60e CI, whole |
| VSTORE at 0 dBm | from 0 V, from the knee and after a 200 ns PD release | at most 1.5 V | 2.003 V, missed | 2.079 V, missed | 1.970 V, missed | E+S | 322f60e CI, clamp |
| VSTORE ripple at 0 dBm | last microsecond from the knee | at most 50 mV | 105.5 mV, missed | 21.4 mV | 130.2 mV, missed | E+S | 322f60e CI, clamp |
| WAKE from VSTORE at 0 V | 0 dBm (1 = yes) | 1 | 1 | 1 | 1 | E+S | 322f60e CI, clamp |
| WAKE after a PD release | 0 dBm (1 = yes) | 1 | 1 | 1 | 1 | E+S | 322f60e CI, clamp |
| Largest thin-oxide device voltage | 0 dBm | at most 1.5 V | 1.859 V, missed | 1.852 V, missed | 1.904 V, missed | E+S | 322f60e CI, clamp |
| Limiter knee | the limiter's own sink at 10 nA | | 1.321 V | 1.361 V | 1.330 V | E+S | 322f60e CI, loop |
| VSTORE under the limiter | the limiter's own sink at 40 uA | | 1.353 V | 1.379 V | 1.388 V | E+S | 322f60e CI, loop |
| Limiter phase margin | worst loop cut | at least 45 degrees | 51.3 | 78.7 | 52.9 | E+S | 322f60e CI, loop |
| Rectifier current into 1.1 V | 0.39 V at RFX | at least 8 nA | 122.8 nA | 5.60 nA, missed | 1309 nA | E (dw_rect) | 322f60e CI, rect |
| Model against transistors | VSTORE at -20 dBm | at most 10% | 0.3% (1.140 V against 1.136 V) | | | M and E+S | 322f60e CI, model |
| Charge from 0 V to 1.0 V (stretch) | -20 dBm | at most 50 us | 362 us, missed | | | M | 322f60e CI, model |

The sensitivity bench reads the settled level from two runs, started at 1.06 and 1.14 V, as the
level where the slope of VSTORE crosses zero. At ss_cold this is an interpolation between the
two runs, and at tt an extrapolation above the upper one that stays under the limiter's knee.
An extrapolation past the knee is not a settled level, since the limiter takes over there. At
ff_hot both runs were still rising, by +30.9 and +28.0 mV/us at 1.218 and 1.282 V, and the
bench's own figure of 1.912 V lies far past the knee (1.330 V). The table therefore gives VSTORE
there as above 1.28 V, with the model's settled level of 1.351 V, just above the knee. Both come
from runs of the sens and model benches at ff_hot on fb8601a, on the circuit of 322f60e.

The limiter's knee and the level at 40 uA come from the loop bench, which keeps of the rectifier
only its output network. WAKE comes later than the WAKE delay row when VSTORE rises from 0 V
after PD (WAKE delay, under Threshold and trim). The limiter phase margin, the bank gates'
settling, the two WAKE rows at 0 dBm, the thin-oxide voltage, the bank span and the rectifier
current are our own rows, not the specification's. The bank span and the rectifier current are
held in the configurations of the drawn dw_tune and dw_rect, the others in the macro's.

The missed figures stand in the pending list (signoff/pending) with their reasons:
- VSTORE at 0 dBm misses at every corner, and its ripple at tt and ff_hot. When a 0 dBm tone
  arrives with VSTORE already at the knee, or when PD is released under it, the shunt gate
  follows mostly through a coupling cap whose gain is below one, and VSTORE overshoots. The
  ripple figure is VSTORE still falling from that overshoot. While it overshoots, Xlk of
  dw_clamp sees more than the 1.5 V that thin oxide allows.
- The limiter releases slowly when a strong signal weakens. After the store has sat at 1.45 V
  with the shunt on, a -12 or -6 dBm tone holds VSTORE under the trip for at least the 12 us of
  those runs at tt and ss_cold. After the store has settled under a 40 uA feed, a step down to
  50 nA leaves VSTORE under 1.1 V for 58 us at tt and 346 us at ss_cold before the limiter lets
  go (schematic limiter and detector, `make held` on 6fa2c69), against the plan's 1 us
  (doc/power.md). No row holds this case.
- The rectifier's own row misses at ss_cold against the 8 nA load budget, while the macro's
  own load at 1.1 V there is 1.64 nA.
- Sensitivity at -24 dBm and the charge time are stretch rows and gate nothing.

## Threshold and trim

The threshold is the level of VSTORE at which DET rises while VSTORE ramps up at 1 mV/us through
10 kohm, and the production trim reads it the same way. The threshold figures of this datasheet
are read so, and a static trip is named as such. The threshold lies above the static trip by the
detector's lag. At ss, 1.08 V and 27 C, scratch ramps on fb8601a (dw_rect and dw_tune extracted,
the other blocks schematic) read trim codes 5 and 6 at 1.000 and 1.042 V at 1 mV/us, and at
0.975 and 1.012 V at 1 uV/us, close to static. A trim by the static trip would therefore keep
code 6 there instead of code 5, and WAKE would then come too late after a PD release (below).

The threshold error against 1.0 V in the 322f60e CI run is as follows:

| Corner | Before trim (code 4) | After trim at 27 C | After trim, 10 mismatch samples |
|---|---|---|---|
| tt | -3 mV | -3 mV | -12 to +16 mV |
| ss_cold | -15 mV | +1 mV | -12 to +2 mV |
| ff_hot | +26 mV | +26 mV | -26 to +27 mV |

The specification allows 100 mV either way after one trim at 27 C. At ff_hot the trim keeps the
middle code, which reads 1.013 V at 27 C in the recorded runs below, and the drift to 70 C adds
13 mV.

We recorded the threshold against temperature with `make datasheet-data`, which runs the trim
bench through signoff from 0 to 70 C at each corner's own process and supply
(doc/data/threshold_temp.csv, whose first line names the commands and the commit). Each run
trims at 27 C and then reads the threshold at its own temperature, and reads the middle code 4
there as well. dw_rect and dw_tune were extracted and the other blocks schematic, as above.

![Threshold against temperature](plot_threshold_temp.png)

Over 0 to 70 C the runs read as follows:

| Corner | Trim code | Before trim (code 4) | After trim at 27 C |
|---|---|---|---|
| tt | 4 | 0.994 to 0.998 V | 0.994 to 0.998 V |
| ss_cold | 5 | 0.978 to 0.985 V | 1.001 to 1.004 V |
| ff_hot | 4 | 1.004 to 1.026 V | 1.004 to 1.026 V |
| tt, 10 mismatch samples | 3 to 5 | 0.982 to 1.023 V | 0.974 to 1.019 V |

Without mismatch the compensated stack drifts by 4 mV or less at tt and ss_cold and by 22 mV
at ff_hot over the whole range. The ten samples at tt use the seeds of the CI's mismatch rows, and
at 27 C they read 0.986 to 1.015 V after trim, as the CI run did. At tt the spread before trim
(sigma 11.9 mV) is below half a trim step, so the trim at 27 C narrows it little, and the drift
of each sample away from 27 C (up to 12 mV at 70 C) widens it again. The trim is there for the
process spread, which leaves ss_cold 15 mV low at the middle code.

The threshold of each trim code at 27 C, from the runs at 27 C without mismatch
(doc/data/trim_codes.csv), is as follows:

| Code | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0 | 0.867 V | 0.832 V | 0.905 V |
| 1 | 0.898 V | 0.859 V | 0.945 V |
| 2 | 0.930 V | 0.892 V | 0.977 V |
| 3 | 0.963 V | 0.919 V | 1.021 V |
| 4 | 0.997 V | 0.984 V | 1.013 V |
| 5 | 1.025 V | 1.003 V | 1.050 V |
| 6 | 1.062 V | 1.043 V | 1.093 V |
| 7 | 1.090 V | 1.061 V | 1.130 V |

A step is 19 to 44 mV, except where TRIM2 takes over from the two lower bits. There the step
is 64 mV at ss_cold, and at ff_hot code 4 reads 8 mV below code 3. Since the trim tries every
code and keeps the nearest, neither harms the trimmed threshold, but the residual error at
ss_cold can reach 32 mV when 1.0 V falls in the middle of that step.

### WAKE delay

The WAKE delay row is measured from a level held below the trip. The wake bench reads the trip
at the middle trim code on a ramp of 20 uV/us. It releases PD at 2 us, holds VSTORE 50 mV under
the trip from 20 to 200 us, so that the detector's bias has settled, and then steps it to 20 mV
above the trip in 100 ns. WAKE counts as valid at 0.9 VDD.

When VSTORE rises from 0 V after PD, WAKE comes later, because the detector's bias overshoots
while it settles on the oxide capacitance of its tunnelling device, and the faster the rise, the
longer the delay. Scratch runs on fb8601a (a deck derived from the wake deck, tuning code 6,
dw_rect and dw_tune extracted, the other blocks schematic) released PD, drove VSTORE from 0 V
through 100 ohm to the threshold after trim + 20 mV and held it there. WAKE reached 0.9 VDD this
long after VSTORE passed that level:

| Corner | Trim code | Level | Rise in 10 us | Rise in 100 us | Rise in 400 us |
|---|---|---|---|---|---|
| tt | 4 | 1.017 V | 14.3 us | 10.4 us | -0.5 us |
| ss_cold | 5 | 1.021 V | 17.0 us | 13.3 us | 0.9 us |
| ff_hot | 4 | 1.046 V | 8.8 us | 5.1 us | -2.3 us |
| ss_cold, trimmed by the static trip | 6 | 1.032 V | 59.2 us | 55.4 us | 46.6 us |

A negative time means that WAKE rose while VSTORE was still on its way to the level. The first
three rows take the trim code and the threshold after trim of the 322f60e CI run. The last row
is a part trimmed by the static trip, at the static trip of code 6 at 0 C (1.012 V on a 10 uV/us
ramp, scratch ramp on fb8601a) + 20 mV, and there WAKE comes later than the 50 us of the row for
the two faster rises.

## Production trim

Each part is trimmed once, at 27 C, in two steps. The tuning code comes first, with the
threshold at the middle trim code 4:
1. Apply a fixed tone and hold TRIM at code 4.
2. For each tuning code from 0 to 15, let VSTORE settle and read it.
3. Find the first and the last tuning code whose settled VSTORE lies above the trip at code 4.
   Every code between them must trip as well, and the part fails if none trips or if a code
   between them does not.
4. Keep the code midway between the two. Where their sum is odd, keep whichever of the two
   middle codes gave the higher VSTORE, and the lower code if both are equal.

The threshold trim follows:
1. Read the threshold of each of the eight trim codes on the rising ramp given under Threshold
   and trim.
2. Keep the code whose threshold lies nearest to 1.0 V. Of two codes equally near, the lower is
   kept.
3. A code that never trips, or trips above 2 V, fails the part.

The procedure is written out in model/production_trim.py, which takes the tone level, the trip,
the settled VSTORE of each tuning code and the threshold of each trim code, and prints the two
codes. The trim bench uses the same nearest-code rule at 27 C.

We ran it once on transistors at tt with `make trim-transistors` (doc/data/trim_tt.txt, dw_rect
and dw_tune extracted, the other blocks schematic), at -18 dBm. Each tuning code's VSTORE comes
from two runs of the whole macro from 0.88 and 0.96 V, below the trip, with the level taken where
the slope crosses zero. Codes 4 to 6 trip (1.170, 1.137 and 1.098 V against a trip of 0.997 V),
so code 5 is kept, and trim code 4 gives 0.997 V. These runs integrate by gear at a 50 ps step,
as the sensitivity bench does, so their VSTORE reads low, and they include the load of the
untripped detector, so they read below the sensitivity bench at the same code. On the model at the
same tone codes 4 to 7 trip at tt and code 5 is kept as well (doc/data/model_predictions.md).

## Tuning

The tune bench finds each code's resonance from the peak of |V(RFX)| in an AC sweep with the
detector armed. The per-code record was made with `make datasheet-data`
(doc/data/resonance.csv), with dw_rect and dw_tune extracted and the other blocks schematic. Its
lowest and highest resonances are those of the bdb1474 CI run, which the 322f60e CI run
reproduced within 0.2 MHz with the bank's new gate reference.

![Resonance against tuning code](plot_resonance.png)

| Corner | Code 0 | Code 15 | Step between codes | Codes inside 840 to 990 MHz | Code nearest 915 MHz |
|---|---|---|---|---|---|
| tt | 1022.0 MHz | 794.1 MHz | 9.5 to 22.6 MHz | 2 to 10 | 6 (907.5 MHz) |
| ss_cold | 999.9 MHz | 767.4 MHz | 9.6 to 23.4 MHz | 1 to 8 | 4 (915.0 MHz) |
| ff_hot | 1045.8 MHz | 823.8 MHz | 9.4 to 21.7 MHz | 3 to 13 | 7 (921.7 MHz) |

The step is largest at the low codes, where a unit of bank capacitance is a larger part of the
total at RFX.

## Storage node against power and load

VSTORE settles where the loaded rectifier meets the load on VSTORE, which is the detector below
the limiter's knee and the limiter above it. We draw both from the model (model/), which the
model bench fits at each corner from block runs on the same netlists as the other benches, and
check the model against the whole macro on transistors:
- The diode law of each of the two devices of a stage from a DC sweep, C_RECT and each diode's
  share of the RFX swing from the rectifier's AC run, Cs and the bank at every code from a
  two-port run of the macro without its rectifier, and the load on VSTORE from DC runs without
  tone.
- The transistor figure is the whole macro at the code nearest 915 MHz, run from two starts 40 mV
  either side of the model's level, with the settled level taken where the slope of VSTORE
  crosses zero. These runs use the trapezoidal rule at a 25 ps step, since gear at 50 ps, as in
  the sensitivity bench, damps the input tank and reads RFX 18% low at -20 dBm and tt.

In the `make model` runs (doc/data/model_predictions.md, with the model bench of 6ed0538, dw_rect
and dw_tune extracted, the other blocks schematic) the model and the transistors compare as
follows:

| Corner | Power | Code | Model | Transistors | Error |
|---|---|---|---|---|---|
| tt | -22 dBm | 6 | 0.899 V | 0.904 V | 0.5% |
| tt | -20 dBm | 6 | 1.138 V | 1.135 V | 0.3% |
| ss_cold | -18 dBm | 4 | 1.214 V | 1.301 V | 6.7% |
| ff_hot | -22 dBm | 7 | 1.144 V | 1.151 V | 0.6% |

At ss_cold both transistor runs still rose (0.55 and 0.20 mV/us at 1.177 and 1.255 V), so the
figure is an extrapolation 45 mV above the upper run, over a chain whose time constant there is
close to a millisecond. The other runs gave no transistor figure, and the model bench refuses
them on purpose. At -18 dBm at tt and at -20 and -18 dBm at ff_hot the level lies near the
limiter's knee, where the limiter acts within the run and releases slowly, so one run moved more
than 0.1 V from its start or the two runs crossed. At ss_cold the runs from 0.62 and 0.82 V at
-22 and -20 dBm lost their start values in the cold operating point and fell to 0 V. The
specification compares the model with the transistors at tt alone (model_agreement).

![VSTORE against available power](plot_power.png)

The model's curves stop where a diode's swing passes 0.35 V, the edge of the sweep that its law is
fitted to. Above that the subthreshold law overstates the current, but VSTORE is then held by the
limiter's knee (1.32 V at tt).

![Load on VSTORE](plot_load.png)

At tt the load is 4.5 nA at 1.0 V, 6.6 nA at 1.1 V and 13 nA at 1.3 V, and the limiter then
takes 7.3 uA at 1.35 V and 46 uA at 1.4 V.

The model predicts, with the same fits:
- At -20 dBm and the code that the bench picks, VSTORE of 1.138 V at tt, 0.857 V at ss_cold and
  1.315 V at ff_hot.
- 1.1 V at the best code needs -20.4 dBm at tt, -18.5 dBm at ss_cold and -22.4 dBm at ff_hot with
  the nominal coil. With the coil at -10% at ss_cold it needs -17.7 dBm, which misses the -18 dBm
  sensitivity by 0.3 dB, and with the coil at +10% -19.0 dBm. The full tables against code and
  coil tolerance are in doc/data/model_predictions.md.
- The charge from 0 V to 1.0 V takes 366 us at -20 dBm and 69 us at -18 dBm at tt, 25 us and
  10 us at ff_hot, and 922 us at -18 dBm at ss_cold, where -20 dBm does not reach 1.0 V. The
  stretch row asks for 50 us at -20 dBm at tt, which is not met.
- The production trim on the model at -18 dBm keeps tuning code 5 (codes 4 to 7 trip) at tt,
  code 4 (only code 4 trips) at ss_cold and code 7 (codes 5 to 9) at ff_hot.

## Area

| Block | Width | Height | Area | Source |
|---|---|---|---|---|
| dw_rect | 311.0 um | 76.0 um | 23,632 um2 | drawn layout |
| dw_tune | 307.8 um | 120.2 um | 36,993 um2 | drawn layout |
| dw_det, dw_clamp, dw_ls | | | not drawn | schematic only |

The two drawn areas are the bounding boxes of the layouts that `make layout` draws from the
scripts of commit 322f60e, which the extracted netlists above come from. dw_det, dw_clamp and
dw_ls exist only as schematics, so the macro's total area is not known yet.

![dw_rect layout](dw_rect_layout.png)

![dw_tune layout](dw_tune_layout.png)

## Plots

The plots are generated files. `make plots` draws them with doc/plots.py from the CSV files in
doc/data, and each plot's footer names its file and the run that made it. The resonance and
threshold records are made again with `make datasheet-data` (doc/record.py), which runs the tune
and trim benches through signoff, about half an hour on two cores. The power and load records
and doc/data/model_predictions.md are made again with `make -j3 model` (model/predict.py), which
runs the model bench at each corner and three powers, about half an hour on six cores. The layout
pictures come from `make pictures`.
