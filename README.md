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

The figures below come from the clean-clone CI run of commit 322f60e (`.ci/run` with an empty
HOME), which ended SIGNOFF OPEN for didwake and dw_rect and SIGNOFF PASS for dw_tune; the
clean-clone CI run of 042ec56, on the same circuit, ended the same way with the same figures.
Sensitivity and the resonances run on dw_rect and dw_tune as drawn and extracted (capacitance
only) with the other blocks on the schematic, and so does every other bench of the macro, since
signoff assembles the drawn cells wherever a layout exists. The model's two rows come from the
model bench, which compares the model with the whole macro on transistors. Every missed figure
is listed in signoff/pending with its reason.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Sensitivity, VSTORE at -18 dBm | at least 1.1 V | 1.213 V | 1.116 V | above 1.28 V (model 1.351 V) |
| Lowest resonance | at most 840 MHz | 794.1 MHz | 767.4 MHz | 823.7 MHz |
| Highest resonance | at least 990 MHz | 1022.2 MHz | 1000.0 MHz | 1046.0 MHz |
| Threshold after trim at 27 C | 0.9 to 1.1 V | 0.997 V | 1.001 V | 1.026 V |
| The same, 10 mismatch samples | 0.9 to 1.1 V | 0.988 to 1.016 V | 0.988 to 1.002 V | 0.974 to 1.027 V |
| VSTORE current at 1.0 V | at most 10 nA | 4.70 nA | | |
| Host current, armed | at most 50 nA | | | 20.3 nA |
| Host current, PD | at most 50 nA | | | 23.1 nA |
| WAKE after threshold + 20 mV | at most 50 us | 0.96 us | 2.05 us | 9.27 us |
| VSTORE at 0 dBm (from 0 V, the knee and a PD release) | at most 1.5 V | 2.003 V, missed | 2.079 V, missed | 1.970 V, missed |
| VSTORE ripple at 0 dBm | at most 50 mV | 105.5 mV, missed | 21.4 mV | 130.2 mV, missed |
| WAKE during the start-up ramps | at most 0.1 V | 0.78 uV | 0.43 uV | 5.7 uV |
| Whole circuit at -18 dBm, WAKE then PD | 1 | 1 (WAKE 1.41 us) | 1 (2.71 us) | 1 (0.57 us) |
| Model against transistors at -20 dBm | at most 10% | 0.3% (model 1.140 V, transistors 1.136 V) | | |
| Charge from 0 V to 1.0 V at -20 dBm, model (stretch) | at most 50 us | 362 us, missed | | |
| Sensitivity at -24 dBm (stretch) | at least 1.1 V | 0.806 V, missed | | |
| Threshold untrimmed, middle code (stretch) | none | 0.997 V | 0.985 V | 1.026 V |
| Its sigma, 10 mismatch samples at tt (stretch) | none | 10.5 mV | | |
| Limiter phase margin (own row) | at least 45 degrees | 51.3 | 78.7 | 52.9 |
| Bank gates settled after VDD from 0 V (own row) | at most 1000 us | 286 us | 355 us | 104 us |
| WAKE from VSTORE at 0 V at 0 dBm (own row) | 1 | 1 | 1 | 1 |
| WAKE after a PD release under 0 dBm (own row) | 1 | 1 | 1 | 1 |
| Largest thin-oxide device voltage at 0 dBm (own row) | at most 1.5 V | 1.859 V, missed | 1.852 V, missed | 1.904 V, missed |
| Rectifier current into 1.1 V at 0.39 V on RFX (dw_rect's own row) | at least 8 nA | 122.8 nA | 5.60 nA, missed | 1309 nA |
| Bank span (dw_tune's own row) | at least 503 fF | 797.0 fF | 884.5 fF | 709.5 fF |

The sensitivity bench runs twice, from 1.06 and 1.14 V, and reads the level where the slope of
VSTORE crosses zero. At ss_cold its slopes were +0.17 and -0.07 mV/us at 1.061 and 1.140 V, so
the figure is an interpolation. At tt (+1.72 and +0.81 mV/us at 1.068 and 1.145 V) it is an
extrapolation above the upper window, still under the limiter's knee. At ff_hot both runs were
still rising (+30.9 and +28.0 mV/us at 1.218 and 1.282 V), and the bench's zero crossing of
1.912 V lies far past the knee (1.330 V), where the limiter takes over, so it is not a settled
level. The table gives VSTORE there as above 1.28 V, and the model bench settles it at 1.351 V
(sens and model at ff_hot on fb8601a, the circuit of 322f60e). The load at 1.1 V read by the
same bench is 6.83 nA at tt, 1.64 nA at ss_cold and 37.3 nA at ff_hot. A long run at tt was
compared with it on the blocks of 3a83833 (the bank as drawn now, the first rectifier), where
the bench read 1.120 V: started at 1.12 V with the tone on, VSTORE fell steadily by 0.06 to 0.08
mV/us over 20 us (windows 2.5 to 20 us), which by the two runs' slopes puts the settled level
about 7 mV lower, near 1.113 V (scratch copy of the sens deck).

The whole run's tone starts at the trip + 25 mV on its own operating point, with the stage
nodes on that level's distribution and the detector held un-tripped, and ends 1.5 us after WAKE.
It prints VSTORE, the detector's bias node a and o1, o8 and o15 at 40 ns against their start
values, and stops if a node has left its start (Design failures, "Whole bench's tone start lost
in the operating point").

The tone from the knee overshoots at tt and ff_hot, and a PD release under the tone overshoots
at every corner: the shunt gate follows a 0 dBm rise mostly through the coupling cap, whose gain
is below one, and the sense current of nA cannot move it within the 20 to 35 ns of headroom. The
ripple figure over the last microsecond is then VSTORE still falling from that overshoot, not
RF. A fast assist powered by the tone was tried four ways and none met the row (doc/dw_clamp.md
and Design failures, "Fast assist of the limiter from the tone"), so none is in the circuit.
From 0 V at 0 dBm, and after the PD release, WAKE rises at every corner (own rows
strong_signal_wake and strong_signal_pd_wake). While VSTORE overshoots, the thin-oxide Xlk of
dw_clamp sees up to 1.90 V (own row thin_oxide_strong_signal, pending). At -12 and -6 dBm after
the store has sat at 1.45 V with the shunt on, the limiter does not release and holds VSTORE
under the trip, at tt and ss_cold for at least 12 us. The held bench starts from a state that a
strong tone can reach (VSTORE settled under a 40 uA feed) and steps the feed down: the limiter
releases only after tens of microseconds at tt and hundreds at ss_cold (VSTORE under 1.1 V for
58 and 346 us at 50 nA), against the plan's 1 us, because the coupling cap keeps the shunt gate up
and the fall takes the restore sink's bias below 0 V; it is back at the knee by 3 ms (`make held`
on 6fa2c69; doc/power.md, pending limiter-held-low).

The limiter (loop bench, its own sink at 10 nA) has a knee of 1.321, 1.361 and 1.330 V at tt,
ss_cold and ff_hot, 40 uA at 1.353, 1.379 and 1.388 V, and a phase margin of 51.3, 78.7 and
52.9 degrees at its worst cut. The loop bench keeps of the rectifier only its output
network, and releases (the sink below 10 nA after VSTORE falls below the knee) in 9.0, 8.7 and
3.7 us, which leaves out the charge of the pump chain and so reads short. The aim is a release
within 1 us, which no row holds and which is not met.

## Model

model/ holds a Python model of the harvester (numpy and scipy). The model bench (`model` in
signoff/didwake.toml) fits it at its corner from four block runs that it makes through signoff
on the same netlists, so dw_rect and dw_tune are the extracted cells:
- a DC sweep of the two diode-connected devices of a stage, to which the law
  I = Is (exp(v/n VT) - exp(-v/m VT)) is fitted for each (the lower one has its bulk on its anode,
  the upper one on its source),
- the rectifier's AC run at 915 MHz with VSTORE at 1.0 V, which gives C_RECT, each diode's share
  of the RFX swing and the capacitance of each chain node,
- the macro without its rectifier as a two-port between RFIN and RFX at every tuning code, which
  gives Cs and the bank's capacitance and loss,
- the load on VSTORE from the detector, level shifter and limiter, held at 17 levels without tone.

Each diode passes its cycle average under the tone, which is the Bessel-function law, so the chain's
output at a given current is the sum of the diodes' biases. VA at RFX comes from the source, pads,
bondwires, the measured two-port and the coil (19 nH, Q 40, so R_LP is 4.84 kohm), with the
rectifier as C_RECT and its large-signal loss R_RECT. VSTORE settles where the rectifier's current
meets the load curve, so the model holds with the limiter active (F5). The charge time integrates
the 32 chain nodes from 0 V to 1.0 V. The same bench then runs the whole macro on transistors from
two starts 40 mV either side of the model's level and takes the level where the slope crosses
zero, as the sensitivity bench does, and prints model.vstore_err_pct.

Its transistor runs use the trapezoidal rule at a 25 ps step, because gear integration damps the
input tank: at -20 dBm and tt RFX read 217 mV at gear's 50 ps step against 261 mV at 25 ps by
the trapezoidal rule and 267.5 mV by AC (Design failures, "Model against transistors, first
comparison"). The sens, clamp and whole benches still use gear at 50 ps, which signoff/pending
lists. In the clean-clone CI run of 322f60e the model read 1.140 V at tt and the transistors
1.136 V (slopes +0.37 and -0.48 mV/us from 1.103 and 1.179 V), 0.3%, and the charge time was
362 us against the 50 us stretch row. `make -j3 model` records the model's predictions
of sensitivity against code and coil tolerance, charge time against power and threshold spread in
doc/data/model_predictions.md.

Above about -18 dBm the diodes swing beyond the +-0.3 V that the law is fitted to, so for strong
signals the model takes each diode as its DC sweep (-1.2 to 1.2 V, interpolated on an asinh scale)
and averages it over the tone period instead. At -20 dBm both forms agree within 3 mV at every
corner. On the runs of 6ed0538 (`make -j3 model`) the lowest settled VSTORE between -18 and 0 dBm
lies at -18 dBm at every corner, 1.306, 1.215 and 1.351 V at tt, ss_cold and ff_hot, against a
trip after trim + 25 mV of 1.022, 1.028 and 1.038 V, and VSTORE reaches 1.379 to 1.401 V at
0 dBm. This is the limiter's DC picture only; doc/power.md has the transistor runs at -12 and
-6 dBm (`make power`).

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
| `make datasheet-data` | runs the tune and trim benches through signoff, outside CI (about half an hour on two cores), and records the resonances and thresholds in doc/data with the commands and commit |
| `make plots` | draws the datasheet's plots (doc/plot_*.png, committed) from the records in doc/data |
| `make test` | runs the known-answer cases in tests/cases (the trim search, the production trim, the model's fits and readers, the settle reader of the trim's transistor run), and the LU.b, wide-metal and TopVia1 enclosure scripts on test layouts with known violations |
| `make -j3 model` | runs the model bench at tt, ss_cold and ff_hot and at -22, -20 and -18 dBm, outside CI (about half an hour on six cores), and records the model's predictions in doc/data (model_predictions.md, power.csv, load.csv) |
| `make power` | runs the sensitivity bench at -12 and -6 dBm at tt, ss_cold and ff_hot from 1.125 and 1.45 V, outside CI (six runs of about 15 minutes on six cores), for doc/power.md |
| `make held` | runs the held bench (the limiter after a 40 uA feed steps down to 50 nA, 200 nA and 2 uA, for 3 ms) at tt, ss_cold and ff_hot, outside CI (nine runs of about 30 s), for doc/power.md |
| `make sim` | runs the whole circuit at the typical corner and prints its figures |
| `make check` | the test command: `make test`, then `signoff run` on every configuration in signoff/, failing unless it ends SIGNOFF PASS or SIGNOFF OPEN, and prints the CPU time of its runs in core-minutes |
| `make trim-transistors` | runs the production trim once on transistors at tt, outside CI, and records it in doc/data/trim_tt.txt |
| `make -k -j4 crossings` | runs the shorter benches at the crossing corners of crossings/didwake.toml, outside CI |

`.ci/run` installs what the check uses and runs `make check`. Only SIGNOFF PASS is signed off.
While signoff/pending lists rows that are not met and parts that are not built, the check ends
SIGNOFF OPEN.

## Own rule scripts

signoff runs the kit's KLayout DRC deck on the drawn cells. The scripts in layout/rules measure
again what that deck lets through, in the rules bench of signoff/dw_rect.toml and
signoff/dw_tune.toml, and rows of our own hold each count at 0:

- LU.b, judged on every part of an N+ area, with a tie that has a contact and sits in the
  substrate.
- The spacing beside wide metal (M1.e to M5.e, M1.f to M5.f, TM2.bR), without the shielding that
  hides a gap between two wide lines in the deck's check (Design failures, "Rule scripts").
- TV1.c and TV1.d: the deck measures a TopVia1's enclosure only from the edges of the metal around
  it, so it passes a via that lies partly or wholly off its Metal5 or TopMetal1. The script grows
  each via by the enclosure (0.1 and 0.42 um) and counts those whose grown shape leaves the metal.
  The deck measures the enclosure of Cont and Via1 to Via4 the same way, and the script does not
  measure them; a scratch check of the two cells as drawn at 874a1fd found each of those cuts
  wholly on both its layers.

The test layouts in tests/rules hold known violations and near misses of each rule.

## Planted faults

`signoff run` plants each fault of a configuration in a copy of the project and checks that a
passing item then fails. Each patch in tests/faults says in its first lines that it is a
deliberate test bug.

| Fault | Configuration | Patch | Caught by |
|---|---|---|---|
| comparator_flavour | signoff/didwake.toml | the comparator's thick-oxide pMOS in dw_det drawn as thin oxide | the threshold row (the trip fell to 0.52 V at tt in a scratch run) |
| hold_cap_via | signoff/dw_rect.toml | the stage tile's hold-node via from Metal1 to Metal2 left out of layout/dw_rect.py | LVS (51 nets against 35) |
| series_cap_vias_metal5, series_cap_vias_topmetal1 | signoff/dw_tune.toml | the series cap's TopVia1 row in layout/dw_tune.py drawn as nine vias centred 2.6 um inside the cap, one wholly off the plate's Metal5 and one partly off the RFX sheet's TopMetal1 | the own rows tv1_c and tv1_d, one via each (layout/rules/via_enclosure.py on a copy of 874a1fd with the patch) |
| rectifier_tail_well | signoff/didwake.toml | the last tile of layout/dw_rect.py drawn without its isolated well and well tie, so the last diode's bulk is on VSS | model_agreement, since the model keeps the rectifier as designed (18.4% at tt in the clean-clone CI run of 10a4c5d, the transistors reading 0.966 V against the model's 1.144 V) |

The plan named swapped trim bits as the circuit fault. A swap is not caught by the threshold
row, because the trim tries every code at 27 C and keeps the nearest, so a swap only renames the
codes: with the TRIM2 switch's gate wired to TRIM1, scratch runs of the trim bench read 1.062,
1.042 and 0.937 V at tt, ss_cold and ff_hot, all inside 0.9 to 1.1 V. The comparator flavour slip
stands in its place.

## Run times

The RF transients are slow, and none of them stays within 4 minutes on one thread. The step is
held by the truncation error at gear, reltol 1e-4 on about 85 PSP devices. In a run of the sens
bench at tt on the blocks of c6e23d5, reltol 1e-3 was 2.5 times faster, but VSTORE moved 15 mV
away from the 1e-4 result within 2 us, which is too much for these figures. Each RF bench's
simulated time is budgeted: sens two runs of 4 us of tone and a 20 us hold without tone, clamp
4 us from 0 V and 2 us from the knee, whole 20 us of tone or less. A scratch copy of the sens
deck at tt ran 20 us of tone after its code search in 2562 s on one thread, with five to seven
other ngspice runs sharing the 8 cores, about 127 s of CPU per simulated us. The sens transient
alone on an idle machine has not been timed.

In the clean-clone CI run of 042ec56 (`.ci/run` with an empty HOME, nothing else running on
the machine), with the runs sharing the 8 cores, one thread each, the longest runs took these
wall times (from the run folders' file times). The circuit is the one of 322f60e, and every
figure of the results table came out the same.

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| clamp (4 us from 0 V, 2 us from the knee, 1.2 us after a PD release) | 20.0 min | 22.9 min | 19.4 min |
| sens at -18 dBm | 15.9 min | 17.6 min | 15.7 min |
| whole (ends 1.5 us after WAKE) | 6.5 min | 9.6 min | 4.3 min |
| tune | | 7.3 min | |
| loop | | 6.5 min | |
| sens at -24 dBm (stretch) | 14.1 min | | |

That run ended in 39 min 8 s on 8 cores, and `make check` printed 206.3 core-minutes of CPU for
its sign-off runs, over the 200 core-minute aim (the run of 322f60e, with two scratch runs on
the machine, printed 194.4 for the same benches, so the figure moves by several percent from run
to run). The CPU is held by the RF transients: the three clamp runs and the four sens runs take
about 62 and 63 minutes between them, at about 127 s of CPU per simulated microsecond of tone
(gear, reltol 1e-4, 50 ps step). The whole run at ss_cold, which ends at WAKE, took 9.6 min,
against 31 to 36 min before it did. At that CPU a 2-core machine would need about 1 h 45 min for
the sign-off runs, within its two hours but with little to spare. The clean-clone CI run of
c400127, on the same circuit and benches, gave the same figures but took 53 min 8 s and 289.0
core-minutes, with every RF bench about 40% slower (clamp at ss_cold 32 min, sens at ss_cold 24
min, whole at ss_cold 14 min), and at that CPU a 2-core machine would need about 2 h 25 min. The
clean-clone CI run of 0c30144, whose only change is dw_tune's TopVia1 row and the TopVia1 rule
script, again gave the same figures but took 80 min 28 s and 429.2 core-minutes (clamp at
ss_cold 46 min, sens at ss_cold 38 min, whole at ss_cold 17 min), which at that CPU is about
3 h 35 min on 2 cores; the wake bench at tt, run side by side on the trees of 28b222a and
0c30144 after it, took 153 and 148 s of CPU, so the change did not slow the benches. CI
also misses the 30-minute aim: in the run of 042ec56 the spec check took 30.8 min, since the
eight cores are full for most of it and the clamp bench at ss_cold ends last, and the planted
faults then take 6.9 min more, because signoff runs them after the spec check and the rectifier
fault reruns the model bench. The held bench is not in these times: signoff runs no bench that
no row uses (the diode, charge and held benches).

## Layout of the repository

| Path | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block, and the top didwake.spice with its wire loads |
| benches/ | the bench fixture and one ngspice deck a bench |
| signoff/ | the sign-off configurations (the macro, and dw_rect and dw_tune as drawn cells), the locked limits and the pending list |
| layout/ | the scripts that draw dw_rect and dw_tune, and our own LU.b, wide-metal and TopVia1 enclosure rule scripts |
| model/ | the Python model of the harvester, its bench and block decks, its predictions, and the production trim |
| trim/ | the configuration of the production trim's transistor runs, outside CI |
| tests/cases/ | known-answer cases for the trim search, the production trim, the model and the settle reader, and their runners |
| tests/rules/ | test layouts for the rule scripts, and their runner |
| tests/faults/ | the planted faults' patches |
| doc/ | datasheet with its plots and recorded runs, design review, design failures, crossing runs, the power sweep on transistors (power.md) and block notes (dw_rect, dw_tune, dw_clamp) |
| crossings/ | the crossing corners for `make crossings`, run outside CI; figures in doc/crossings.md |
