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

All figures come from the schematic with estimated wire loads (no block is drawn yet) and from
`signoff` runs of the blocks in this commit: the CI run (`make check`, all benches at tt,
ss_cold and ff_hot) and single-bench runs (`signoff sim signoff/didwake.toml BENCH --corner
CORNER`). The model is not built, so no figure here comes from it. Every missed figure is
listed in signoff/pending with its reason.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Sensitivity, VSTORE at -18 dBm | at least 1.1 V | 1.185 V | not measured, missed | 1.037 V, missed |
| Lowest resonance | at most 840 MHz | 769.2 MHz | 738.7 MHz | 803.9 MHz |
| Highest resonance | at least 990 MHz | 1098.2 MHz | 1071.3 MHz | 1127.3 MHz |
| Threshold after trim at 27 C | 0.9 to 1.1 V | 1.009 V | 0.859 V, missed | 1.073 V |
| The same, 10 mismatch samples | 0.9 to 1.1 V | 0.983 to 1.015 V | 0.585 to 1.013 V, missed | 1.037 to 1.079 V |
| VSTORE current at 1.0 V | at most 10 nA | 3.29 nA | | |
| Host current, armed | at most 50 nA | | | 281 nA, missed |
| Host current, PD | at most 50 nA | | | 286 nA, missed |
| WAKE after threshold + 20 mV | at most 50 us | 27.5 us | not measured, missed | 2.2 us |
| VSTORE at 0 dBm | at most 1.5 V | 1.476 V | 0.735 V, then no value, missed | 1.323 V |
| VSTORE ripple at 0 dBm | at most 50 mV | 64.0 mV, missed | 62.2 mV, then no value, missed | 70.4 mV, missed |
| WAKE during the start-up ramps | at most 0.1 V | 1.0 uV | 0.55 uV | 6.9 uV |
| Whole circuit at -18 dBm, WAKE then PD | 1 | 0, missed (bench fault) | 0, missed | 0, missed |
| Model against transistors at -20 dBm | at most 10% | not built | | |
| Sensitivity at -24 dBm (stretch) | at least 1.1 V | 1.007 V, missed | | |

The figures come from the CI run of commit 7bd5f7c (`.ci/run` on a clean clone), whose blocks are
those of this commit, except these:
- the whole circuit at tt: in the CI run the bench's own host model held PD high from the
  operating point on, so it reads 0; a single run before that timer change (30 us of tone)
  saw WAKE rise at 14.0 us after the tone started from 0.99 V on VSTORE, and PD then
  clear it, but that run's PD timer stopped at 0.9 V and its wake_ok read 0 too.

At ss_cold the clamp bench measured in the CI run of 7bd5f7c and gave no value in the
clean-clone CI run of 696f575, with the same blocks, because its DC knee sweep there found no
10 nA point. The sweep's convergence at ss_cold is not repeatable yet.

In the CI run the sensitivity bench at ss_cold stopped in its code search (the operating point
at code 13 failed with VSTORE held at 1.08 V). An earlier run of the same blocks, before the
output-stage change, read 1.106 V there. The threshold at ss_cold comes from DC sweeps that do
not converge at the Schmitt's jump, and the same earlier run read 0.943 V.

At ss_cold the start-up ramps reach only 0.66 V (1 us) and 0.71 V (1 ms) of their 0.8 V,
because the limiter, pulled up through its coupling cap, loads the 1 kohm drive. The row is met,
but the ramp is short of its end. The diode notes (doc/dw_rect.md) hold the F6 sweep, run by
`signoff sim signoff/didwake.toml diode --corner ss_cold`.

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

The project needs the `signoff` sign-off command installed on this machine, ngspice 45 and the
IHP SG13G2 kit under `$PDK_ROOT`. Python 3 types out the regular netlists.

| Command | What it does |
|---|---|
| `make netlists` | types out the rectifier and its start values into build/gen, which signoff holds equal to ip/dw_rect.spice and benches/rect_ic.spice |
| `make update-netlists` | copies them over the committed netlists after a generator changes |
| `make test` | runs the trim search on the known answers in tests/cases |
| `make sim` | runs the whole circuit at the typical corner and prints its figures |
| `make check` | the test command: `make test`, then `signoff run` on every configuration in signoff/, failing unless it ends SIGNOFF PASS or SIGNOFF OPEN |

`.ci/run` installs what the check uses and runs `make check`. Only SIGNOFF PASS is signed off.
While signoff/pending lists rows that are not met and parts that are not built, the check ends
SIGNOFF OPEN.

## Run times

The RF transients are slow. A single-bench run of the sensitivity bench at tt (16 AC runs,
then 10 us of tone, `signoff sim signoff/didwake.toml sens --corner tt` with the blocks
then committed as c6e23d5) took 9 min 54 s, about 57 s per simulated us, while six to eight other ngspice runs shared the
machine's 8 cores. Its 10 us of tone therefore exceeds our budget of 4 minutes per RF
transient, and so do the whole run (20 us of tone, about 20 minutes) and the clamp runs (3 us
each, about 85 s per simulated us). The step is held by the truncation error at reltol 1e-4 on
about 85 PSP devices. With reltol 1e-3 the run is 2.5 times faster, but VSTORE moved 15 mV
away from the 1e-4 result within 2 us, which is too much for these figures.

A clean-clone CI run (`.ci/run` with an empty HOME) of commit 7bd5f7c started at 00:09 and
had not ended at 00:57. Every bench but the whole run at ss_cold and start-up was done
within 41 minutes, and the whole run at ss_cold was still going after 26 minutes of CPU time.
The CI run therefore takes about an hour, twice the 30-minute aim. The whole bench and the
trim bench's 30 mismatch runs (about 10 minutes each at ss_cold) are most of it. Its verdict
was not seen, and it was started before function_typical was added to signoff/pending.

## Layout of the repository

| Path | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block, and the top didwake.spice with its wire loads |
| benches/ | the bench fixture and one ngspice deck a bench |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/cases/ | known-answer cases for the trim search, and their runner |
| doc/ | design review, design failures and block notes |
