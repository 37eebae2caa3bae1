# didwake

didwake is an RF wake-up macro for a sub-GHz low-power radio on IHP SG13G2. It harvests a
915 MHz tone with a 16-stage subthreshold Dickson rectifier, and raises WAKE to the sleeping
radio when the storage node VSTORE passes a trimmed threshold of 1.0 V. While armed it takes
only leakage from the host supply. A series cap_cmim and an off-core parallel coil (19 nH,
Q 40) lift the 50 ohm port to the coil's loss resistance, which the rectifier's input matches.

```
 50 ohm -- 1 nH -- pad -- RFIN -- dw_tune (series Cs, 4-bit bank) -- RFX
 coil 19 nH, Q 40 -- 1 nH -- pad ------------------------------------ RFX
                   RFX -- dw_rect (16 doublers, 2 pF storage cap) -- VSTORE
                   VSTORE -- dw_det (compensated stack, 3-bit trim, starved Schmitt) -- DET, LIM
                   RFX, VSTORE, LIM -- dw_clamp (limiter shunt, PD detune and discharge)
                   DET, PD -- dw_ls (latch on VDD) -- WAKE
```

## Results

All figures come from the schematic with estimated wire loads, since no block is drawn yet, and
none comes from the model, which is not built. Unless a line says otherwise they were read from
the clean-clone CI run of commit 72e0c4b (`.ci/run` with an empty HOME), whose blocks are those
of this commit. That run was stopped during its last clamp run at ss_cold, so it gave no verdict.
The clean-clone CI run of 5941dd1, with the same blocks, ended SIGNOFF OPEN and gave the same
sens and clamp figures at tt and ff_hot. Every missed figure is listed in signoff/pending with
its reason.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Sensitivity, VSTORE at -18 dBm | at least 1.1 V | 1.371 V | no value, missed | 1.748 V |
| Lowest resonance | at most 840 MHz | 794.3 MHz | 1002.7 MHz, missed | 829.7 MHz |
| Highest resonance | at least 990 MHz | 1035.5 MHz | 1002.9 MHz | 1071.5 MHz |
| Threshold after trim at 27 C | 0.9 to 1.1 V | 0.997 V | 1.001 V | 1.026 V |
| The same, 10 mismatch samples | 0.9 to 1.1 V | 0.988 to 1.019 V | 0.987 to 1.004 V | 0.969 to 1.026 V |
| VSTORE current at 1.0 V | at most 10 nA | 4.61 nA | | |
| Host current, armed | at most 50 nA | | | 20.3 nA |
| Host current, PD | at most 50 nA | | | 23.1 nA |
| WAKE after threshold + 20 mV | at most 50 us | 0.96 us | 2.05 us | 9.26 us |
| VSTORE at 0 dBm | at most 1.5 V | 1.254 V | no value, missed | 1.819 V, missed |
| VSTORE ripple at 0 dBm | at most 50 mV | 71.1 mV, missed | no value, missed | 363 mV, missed |
| WAKE during the start-up ramps | at most 0.1 V | 0.78 uV | 0.44 uV | 5.7 uV |
| Whole circuit at -18 dBm, WAKE then PD | 1 | 1 | no value, missed | 1 |
| Model against transistors at -20 dBm | at most 10% | not built | | |
| Sensitivity at -24 dBm (stretch) | at least 1.1 V | 0.814 V, missed | | |
| Limiter phase margin (own row) | at least 45 degrees | 47.2 | no value, missed | 54.0 |
| WAKE from VSTORE at 0 V at 0 dBm (own row) | 1 | 1 (3.83 us) | no value, missed | 1 (3.42 us) |

Every ss_cold figure marked "no value" has one cause. At ss, 0 C no operating point of the whole
macro converges in Newton, gmin or source stepping, so ngspice falls back to its transient
operating point. The rectifier's pump nodes are what fail: with the rectifier removed the loop
bench's sweep converges. The fallback then either fails itself (sens, whole, clamp and loop at
ss_cold stop with "timestep too small") or lands the bank's gate drive, which runs on pA, in the
state with the gates off, which is why the lowest resonance at ss_cold reads 1002.7 MHz. The
first circuit's benches at ss_cold used the same fallback, but its bank had no such drive.

The whole bench of 72e0c4b lost its trim search, because the rectifier's start values held
VSTORE at 1.0 V at the ramp's operating point. Its fix is in 5941dd1, and the whole figures are
from that commit's clean-clone CI run (`.ci/run` with an empty HOME, SIGNOFF OPEN). At tt WAKE
rose 0.92 us after VSTORE was stepped to 25 mV above the trip, and 0.56 us at ff_hot, and PD
cleared it. A single run at ff_hot of the same bench with the rectifier's filter resistor as
rhigh, a variant tried for the ss_cold operating point and dropped, read 0: WAKE was already
high at 30 ns there, with the detector's operating point 30 mV below the trip in its hysteresis
band.

The limiter of this commit has a knee of 1.321 V at tt and 1.330 V at ff_hot (loop bench, its
own sink at 10 nA), 40 uA at 1.353 and 1.388 V, a gain from VSTORE to the shunt gate of 10.6 and
6.2 at the knee, and sinks 0.08 and 0.81 nA of its own at 1.1 V. It releases in 4.1 us at
ff_hot, but at tt it has not released 10 us after VSTORE falls below the knee. The clamp bench's
own DC sweep reads a knee of 1.01 V at tt and ff_hot, where the loop bench reads 1.32 V, because
its operating point at 0.6 V is taken with the coupling cap in the circuit. Its run from the
knee therefore starts at 1.01 V, and the 0 V run ends still rising (1.21 V at tt and 1.38 V at
ff_hot after 4 us), so the strong-signal figure does not show the settled level under 0 dBm.
With 2 uA fed into VSTORE from 0 V the limiter sinks up to 1.4 uA before VSTORE reaches 1.15 V
(charge bench, `signoff sim signoff/didwake.toml charge --corner tt`, run by the limiter's
second cut), so a strong tone charges the store more slowly than it should.

The sensitivity bench runs twice, from 1.06 and 1.14 V, and reads the level where the slope of
VSTORE crosses zero. At tt its slopes were 4.07 and 3.02 mV/us at 1.075 and 1.151 V, so the
1.371 V figure lies outside the two windows and is an extrapolation; at ff_hot it is 1.748 V
from slopes of 25.3 and 22.4 mV/us. A long single run at tt to compare with it has not been run.
The load at 1.1 V read by the same bench is 6.8 nA at tt and 34.3 nA at ff_hot.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| RFIN | in | RF | antenna side of the series match cap |
| RFX | inout | RF | rectifier input, coil and tuning bank |
| VSTORE | out | storage | storage node, about 2 pF |
| WAKE | out | VDD | high once the tone has been detected, cleared by PD |
| PD | in | VDD | power down: detunes RFX, discharges VSTORE, clears WAKE |
| TUNE3..TUNE0 | in | VDD | tuning code, 0 for the highest resonance |
| TRIM2..TRIM0 | in | VDD | threshold trim code, about 40 mV a step |
| VDD, VSS | supply | | host supply 1.08 to 1.32 V, ground |

## Building and checking

The project needs the `signoff` sign-off command installed on this machine, ngspice 45, KLayout,
Magic and Netgen, and the IHP SG13G2 kit under `$PDK_ROOT`. Python 3 types out the regular
netlists, and the rule scripts need a Python with the klayout module (`$PYTHON_EXE`).

| Command | What it does |
|---|---|
| `make netlists` | types out the rectifier and its start values into build/gen, which signoff holds equal to ip/dw_rect.spice and benches/rect_ic.spice |
| `make update-netlists` | copies them over the committed netlists after a generator changes |
| `make layout` | draws dw_rect and dw_tune with the kit's PCells into build/gds |
| `make pictures` | renders the two layouts into doc/dw_rect_layout.png and doc/dw_tune_layout.png, which are committed |
| `make test` | runs the trim search on the known answers in tests/cases, and the LU.b and wide-metal scripts on test layouts with known violations |
| `make sim` | runs the whole circuit at the typical corner and prints its figures |
| `make check` | the test command: `make test`, then `signoff run` on every configuration in signoff/, failing unless it ends SIGNOFF PASS or SIGNOFF OPEN, and prints the CPU time of its runs in core-minutes |
| `make -k -j4 crossings` | runs the shorter benches at the crossing corners of crossings/didwake.toml, outside CI |

`.ci/run` installs what the check uses and runs `make check`. Only SIGNOFF PASS is signed off.
While signoff/pending lists rows that are not met and parts that are not built, the check ends
SIGNOFF OPEN.

## Planted faults

`signoff run` plants each fault of a configuration in a copy of the project and checks that a
passing item then fails. Each patch in tests/faults says in its first lines that it is a
deliberate test bug.

| Fault | Configuration | Patch | Caught by |
|---|---|---|---|
| comparator_flavour | signoff/didwake.toml | the comparator's thick-oxide pMOS in dw_det drawn as thin oxide | the threshold row (the trip fell to 0.52 V at tt in a scratch run) |
| hold_cap_via | signoff/dw_rect.toml | the stage tile's hold-node via from Metal1 to Metal2 left out of layout/dw_rect.py | LVS (51 nets against 35) |

The plan named swapped trim bits as the circuit fault. A swap is not caught by the threshold
row, because the trim tries every code at 27 C and keeps the nearest, so a swap only renames the
codes: with the TRIM2 switch's gate wired to TRIM1, scratch runs of the trim bench read 1.062,
1.042 and 0.937 V at tt, ss_cold and ff_hot, all inside 0.9 to 1.1 V. The comparator flavour slip
stands in its place. The fault that must move a figure of the model waits for the model
(signoff/pending).

## Run times

The RF transients are slow, and none of them stays within 4 minutes on one thread. The step is
held by the truncation error at gear, reltol 1e-4 on about 85 PSP devices. In a run of the sens
bench at tt on the blocks of c6e23d5, reltol 1e-3 was 2.5 times faster, but VSTORE moved 15 mV
away from the 1e-4 result within 2 us, which is too much for these figures. Each RF bench's
simulated time is budgeted: sens two runs of 4 us of tone and a 20 us hold without tone, clamp
4 us from 0 V and 2 us from the knee, whole 20 us of tone.

In the clean-clone CI run of 72e0c4b, with eight runs sharing the 8 cores, the runs took these
wall times, one thread each.

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| sens at -18 dBm | 13.5 min | stops at its operating point | 14.5 min |
| clamp | 14.7 min | | 12.6 min |
| loop | 28 s | 12.8 min, no value | |
| trim, nominal run | 20 s | 18 s | 18 s |

The trim bench finds the trip on a transient ramp now, so its 33 runs take seconds each where
the DC sweeps of the first circuit took about 7,700 s of CPU at ss_cold. The seconds per
simulated us of the sens transient alone on one thread have not been measured on these blocks.

The clean-clone CI run of 5941dd1 (`.ci/run` with an empty HOME) ended SIGNOFF OPEN in 37 min
13 s on 8 cores, and `make check` printed 209.7 core-minutes of CPU for its runs, so a 2-core
machine would need about 1 h 45 min, within its two hours but over the 200 core-minute and
30-minute aims. The whole runs at tt and ff_hot (33 and 31 min) set the wall time, and the
ss_cold runs that fall back to the transient operating point add CPU that gives no figure.

## Layout of the repository

| Path | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block, and the top didwake.spice with its wire loads |
| benches/ | the bench fixture and one ngspice deck a bench |
| signoff/ | the sign-off configurations (the macro, and dw_rect and dw_tune as drawn cells), the locked limits and the pending list |
| layout/ | the scripts that draw dw_rect and dw_tune, and our own LU.b and wide-metal rule scripts |
| tests/cases/ | known-answer cases for the trim search, and their runner |
| tests/rules/ | test layouts for the rule scripts, and their runner |
| tests/faults/ | the planted faults' patches |
| doc/ | design review, design failures, crossing runs and block notes |
| crossings/ | the crossing corners for `make crossings`, run outside CI; figures in doc/crossings.md |
