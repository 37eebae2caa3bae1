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

All figures come from the schematic with estimated wire loads, since no block is drawn yet. They
were read from the clean-clone CI run of commit b51d566 (`.ci/run` with an empty HOME, every
bench at tt, ss_cold and ff_hot), whose blocks and benches are those of this commit. The model
is not built, so no figure here comes from it. Every missed figure is listed in signoff/pending
with its reason.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Sensitivity, VSTORE at -18 dBm | at least 1.1 V | 1.185 V | 1.103 V | 1.037 V, missed |
| Lowest resonance | at most 840 MHz | 769.2 MHz | 738.7 MHz | 803.9 MHz |
| Highest resonance | at least 990 MHz | 1098.2 MHz | 1071.3 MHz | 1127.3 MHz |
| Threshold after trim at 27 C | 0.9 to 1.1 V | 1.009 V | 0.859 V, missed | 1.073 V |
| The same, 10 mismatch samples | 0.9 to 1.1 V | 0.983 to 1.015 V | 0.585 to 1.013 V, missed | 1.037 to 1.079 V |
| VSTORE current at 1.0 V | at most 10 nA | 3.29 nA | | |
| Host current, armed | at most 50 nA | | | 281 nA, missed |
| Host current, PD | at most 50 nA | | | 286 nA, missed |
| WAKE after threshold + 20 mV | at most 50 us | 27.5 us | no value, missed | 2.2 us |
| VSTORE at 0 dBm | at most 1.5 V | 1.476 V | no value, missed | 1.323 V |
| VSTORE ripple at 0 dBm | at most 50 mV | 64.0 mV, missed | no value, missed | 70.4 mV, missed |
| WAKE during the start-up ramps | at most 0.1 V | 1.0 uV | 0.55 uV | 6.9 uV |
| Whole circuit at -18 dBm, WAKE then PD | 1 | 1 | 0, missed | 1 |
| Model against transistors at -20 dBm | at most 10% | not built | | |
| Sensitivity at -24 dBm (stretch) | at least 1.1 V | 1.007 V, missed | | |

In the whole run at tt the tone starts with VSTORE 20 mV below the trip, and WAKE rises 14.1 us
into the tone (7.4 us at ff_hot). The host's PD follows 1 us later and clears it. At ss_cold the
whole bench's DC sweep put the trip at 0.793 V, and VSTORE rose only from 0.766 V to 0.791 V in
the 20 us of tone, so WAKE never rose.

The threshold at ss_cold comes from DC sweeps that do not converge near the Schmitt's jump,
where about 90 points of each sweep fall back to ngspice's transient operating point. No point
of the clamp bench's knee sweep converges at ss_cold, so it finds no knee, so its run from the knee can't start
and the 0 dBm rows have no value there. The wake bench at ss_cold saw no WAKE on its coarse ramp
from 0.7 to 1.4 V, so its fine ramp had no start.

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

The RF transients are slow, and none of them stays within 4 minutes on one thread. A
single-bench run of the sensitivity bench at tt (`signoff sim signoff/didwake.toml sens --corner
tt` on the blocks of b51d566, its two runs at -18 and -24 dBm sharing the 8 cores with one whole
run) took 11 min 18 s and 647 s of CPU time a run. Its code search and operating point take 8 s,
so the 10 us of tone run at about 64 s of CPU per simulated us. A single-bench run of the whole
bench at tt (20 us of tone) took 23 min 20 s. In the CI run the runs took these times on one
thread each.

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| sens at -18 dBm (10 us of tone) | 11.7 min | 12.1 min | 11.2 min |
| whole (20 us of tone) | 19.1 min | 25.6 min | 16.7 min |
| clamp (two runs of 3 us) | 8.2 min | 13.5 min | 8.1 min |
| trim, nominal and each of 10 samples | 13 to 23 s | 8.9 to 13.4 min | 10 to 16 s |

The step is held by the truncation error at reltol 1e-4 on about 85 PSP devices. In a run of the
sens bench at tt on the blocks of c6e23d5, reltol 1e-3 was 2.5 times faster, but VSTORE moved 15
mV away from the 1e-4 result within 2 us, which is too much for these figures. The trim runs at
ss_cold are slow for another reason. Near the Schmitt's jump at 0 C about 90 points of each of
their two DC sweeps fail to converge and fall back to ngspice's transient operating point.

The clean-clone CI run of b51d566 (`.ci/run` with an empty HOME, `make check` on all benches at
three corners) took 48 min 46 s on 8 cores and ended SIGNOFF OPEN. Its runs took 4 h 32 min of
CPU time in all, so on a 2-core machine it would take at least 2 h 16 min, over the two hours
that CI is allowed there. The same run of f54c9a7, with the same blocks, benches and figures,
took 43 min 17 s and 3 h 58 min of CPU time, so at least 1 h 59 min on 2 cores. The trim runs
at ss_cold are about 7,700 s of it. This is listed in signoff/pending as ci-time.

## Layout of the repository

| Path | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block, and the top didwake.spice with its wire loads |
| benches/ | the bench fixture and one ngspice deck a bench |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/cases/ | known-answer cases for the trim search, and their runner |
| doc/ | design review, design failures and block notes |
