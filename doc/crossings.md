# Crossing runs

The crossing corners of crossings/didwake.toml put one condition at the edge that the three
corners of the specification do not combine: slow and cold at the high supply, fast and hot at
the low supply, slow transistors with best-case passives and fast ones with worst-case passives,
and, for the threshold, slow at 70 C and fast at 0 C.

| Corner | Transistors | VDD | Temperature | Passives |
|---|---|---|---|---|
| ss_cold_high | ss | 1.32 V | 0 C | wcs |
| ff_hot_low | ff | 1.08 V | 70 C | bcs |
| ss_cold_bcs | ss | 1.08 V | 0 C | bcs |
| ff_hot_wcs | ff | 1.32 V | 70 C | wcs |
| ss_hot | ss | 1.08 V | 70 C | wcs |
| ff_cold | ff | 1.32 V | 0 C | bcs |

Unless a section says otherwise, the figures below come from one run of `make -k -j3 crossings`
on 2026-12-24, on the blocks and benches of commit 5a0aba5 (the clamp and startup benches,
changed after it, are not among the crossing benches). The tune and loop runs were made again
after the bank was drawn again and the loop bench changed. ihost, istore, trim and wake were not
run again on the new drawings, nor loop on the larger rectifier, whose output network (storage
cap and RF filter) it alone keeps and which did not change. Each figure came from

    signoff sim crossings/didwake.toml BENCH --corner CORNER --out build/crossings/BENCH.CORNER

dw_rect and dw_tune are the extracted layouts (capacitance only), the other blocks schematic.
None of these figures comes from the model, which is not built. Rows named here are the
specification's, except limiter_phase_margin, which is our own.

## tune: tuning range and gate level

The bank and the rectifier were drawn again after the run above (plate lines in the gaps, 15 um
diodes with 14 um pump caps, no fixed shunt), so the tune figures come from `signoff sim
crossings/didwake.toml tune --corner C` on the blocks of that change, run on 2026-12-25.

| Corner | tuning_low (at most 840 MHz) | tuning_high (at least 990 MHz) | Gate level (1.0 V +/-50 mV) | Code nearest 915 MHz, its loss |
|---|---|---|---|---|
| ss_cold_high | 767.4 MHz | 999.9 MHz | 1.033 V | 4 (915.0 MHz), 29.2 kohm |
| ff_hot_low | 823.8 MHz | 1045.8 MHz | 0.983 V | 7 (921.7 MHz), 24.0 kohm |
| ss_cold_bcs | 822.4 MHz | 1041.6 MHz | 1.010 V | 7 (919.2 MHz), 25.6 kohm |
| ff_hot_wcs | 768.7 MHz | 1003.9 MHz | 0.993 V | 4 (917.8 MHz), 25.9 kohm |
| ss_hot | 766.5 MHz | 996.9 MHz | 0.844 V, outside | 4 (912.9 MHz), 17.5 kohm |
| ff_cold | 824.7 MHz | 1048.4 MHz | 1.168 V, outside | 8 (908.1 MHz), 28.2 kohm |

Both rows hold at every crossing. The bank's gate drive leaves its 1.0 V +/-50 mV budget at the
two corners where process and temperature cross: 0.844 V at ss_hot and 1.168 V at ff_cold. Its
reference tracks process at a given temperature and temperature at a given process, not the
two crossed. At ss_hot the lower gate level leaves a bank loss of 17.5 kohm (3.7 R_LP) at the
code nearest 915 MHz, under the 5 R_LP that the plan budgets at slow corners; ss_cold_bcs reads
25.6 kohm (5.3 R_LP). With the first drawing of the bank and rectifier these read 16.1 and
20.3 kohm. Listed in signoff/pending (crossing-gate-level).

## ihost: host current at codes 0 and 15

| Corner | host_current_armed (at most 50 nA) | host_current_pd (at most 50 nA) |
|---|---|---|
| ss_cold_high | 0.81 nA | 0.95 nA |
| ff_hot_low | 18.4 nA | 18.8 nA |
| ss_cold_bcs | 0.69 nA | 0.73 nA |
| ff_hot_wcs | 19.8 nA | 22.6 nA |
| ss_hot | 0.41 nA | 0.45 nA |
| ff_cold | 29.6 nA | 31.7 nA |

Each figure is the worse of code 0 and code 15. ff_cold reads more than ff_hot at the same
supply (20.3 and 23.1 nA in the clean-clone CI run of 5941dd1). The bank's gate drive runs at
1.17 V at ff_cold (above), and the switches' gate tunnelling rises steeply with their gate
level; that this is the cause was not checked by a run.

## istore: storage-node current at 1.0 V

| Corner | store_current (the row holds at tt only, at most 10 nA) |
|---|---|
| ss_cold_high | 37.3 nA, not settled (90.7 nA early in the window, drift -53.4 nA) |
| ff_hot_low | 28.7 nA |
| ss_cold_bcs | 7.3 nA, not settled (18.0 nA early, drift -10.7 nA) |
| ff_hot_wcs | 28.4 nA |
| ss_hot | 2.1 nA |
| ff_cold | 10.8 nA |

The specification states this row at the typical corner only, so none of these is a miss of
the row. The two runs at ss and 0 C had not settled: the current fell by 53.4 and 10.7 nA from
the first to the second 100 us of the bench's window, after the operating point that ngspice's
transient fallback gives at 0 C. Which node drifts was not traced. Listed in signoff/pending
(crossing-store-current) until a run that settles gives the figure.

## trim: threshold after trim at 27 C

| Corner | threshold (0.9 to 1.1 V) | threshold_mismatch, 10 samples | Untrimmed, middle code | Drift from 27 C |
|---|---|---|---|---|
| ss_cold_high | 1.0085 V, code 5 | 0.984 to 1.009 V | 0.989 V (sigma 14.0 mV) | -2.7 mV |
| ff_hot_low | 1.0236 V, code 4 | 0.978 to 1.028 V | 1.024 V (sigma 18.7 mV) | +13.1 mV |
| ss_cold_bcs | 1.0011 V, code 5 | no value: sample 10 failed, the other nine 0.980 to 1.019 V | 0.985 V | -2.3 mV |
| ff_hot_wcs | 1.0264 V, code 4 | 0.978 to 1.033 V | 1.026 V (sigma 18.9 mV) | +13.2 mV |
| ss_hot | 1.0037 V, code 5 | 0.983 to 1.014 V | 0.978 V (sigma 14.3 mV) | +0.2 mV |
| ff_cold | 1.0040 V, code 4 | 0.988 to 1.009 V | 1.004 V (sigma 16.9 mV) | -9.1 mV |

The threshold holds at every crossing, including the two temperature crossings that F1 of the
design review names. At ss_cold_bcs nine of the ten mismatch samples ran; sample 10 stopped at
its first time point ("timestep too small", at the bank's plate node plate2), so the row has no
value there. Listed in signoff/pending (crossing-trim-sample).

## wake: WAKE after the threshold plus 20 mV

| Corner | wake_time (at most 50 us) |
|---|---|
| ss_cold_high | 2.05 us |
| ff_hot_low | 9.25 us |
| ss_cold_bcs | 1.98 us |
| ff_hot_wcs | 9.39 us |
| ss_hot | 2.30 us |
| ff_cold | 0.58 us |

## loop: limiter phase margin and knee

The loop figures come from `signoff sim crossings/didwake.toml loop --corner C` on the blocks of
commit 3a83833 with the loop bench that keeps of dw_rect only its output network (Design
failures, "Loop bench's DC sweeps at 0 C, third round"), run on 2026-12-25. dw_rect and dw_tune
are extracted, the other blocks are schematic.

| Corner | limiter_phase_margin (at least 45 degrees) | Worst cut | Knee (10 nA) | VSTORE at 40 uA | Own current at 1.1 V | Release |
|---|---|---|---|---|---|---|
| ss_cold_high | 81.68 degrees | sense, 10 nA | 1.366 V | 1.385 V | 0.014 nA | 8.67 us |
| ff_hot_low | 54.94 degrees | source, 10 nA | 1.326 V | 1.385 V | 0.82 nA | 3.66 us |
| ss_cold_bcs | 78.22 degrees | sense, 10 nA | 1.361 V | 1.379 V | 0.014 nA | 7.38 us |
| ff_hot_wcs | 53.02 degrees | source, 10 nA | 1.330 V | 1.388 V | 0.81 nA | 3.99 us |
| ss_hot | 65.63 degrees | gate, 10 nA | 1.287 V | 1.335 V | 0.056 nA | not within 10 us |
| ff_cold | 39.23 degrees, missed | gate, 10 nA | 1.304 V | 1.330 V | 0.18 nA | 7.56 us |

The margin misses at ff_cold, where the gate cut at 10 nA crosses over at 9.0 kHz with 39.2
degrees. Every cut there sits at the same operating point, reached by Newton with no fallback.
It is listed in signoff/pending (crossing-limiter-margin). The knee and the 40 uA level are met
at every crossing. The earlier bench, with the whole rectifier, read 56.95 and 55.03 degrees at
ff_hot_low and ff_hot_wcs: the pump chain carries a few nA when hot, and leaving it out lowers
the margin at 10 nA by about 2 degrees there, and shortens the release, since the chain's charge
no longer flows back into VSTORE. No row holds the release time yet (design review, R2).

## Not run at the crossings

sens, clamp and whole, the RF transients, were not run at the crossing corners: each takes 15 to
30 minutes a corner on one thread. startup and the store-current bench at the other corners were
not run either.

## Runs after the bank's reference changed

The bank's gate reference was replaced by a tunnelling reference with a start-up path on
322f60e, and the limiter was left as it was. The gate level and the limiter loop were run again
at the two crossings that had missed:

    signoff sim crossings/didwake.toml loop tune --corner ff_cold,ss_hot -j 2

| Figure | ss_hot | ff_cold |
|---|---|---|
| Gate level (V) | 0.854 | 1.139 |
| Code nearest 915 MHz | 4 | 8 |
| Bank loss at that code | 18.0 kohm | 27.5 kohm |
| Lowest resonance (MHz) | 766.4 | 824.7 |
| Highest resonance (MHz) | 997.1 | 1048.6 |
| Limiter phase margin (degrees) | 65.5 | 39.16 |
| Knee (V) | 1.287 | 1.304 |
| VSTORE at 40 uA (V) | 1.335 | 1.330 |

The gate level still leaves 1.0 V +/-50 mV at both crossings, and the phase margin at ff_cold
still misses our own 45 degrees (39.23 degrees before). tuning_low and tuning_high hold. Both
stay in signoff/pending.
