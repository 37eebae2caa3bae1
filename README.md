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

Figures from the schematic (no block is drawn yet), each from `signoff sim signoff/didwake.toml
BENCH --corner CORNER` on 2026-12-23 with the blocks of this commit, unless a row says otherwise.
The model is not built, so no figure here comes from it. Figures marked missed are listed in
signoff/pending.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Sensitivity, VSTORE at -18 dBm | at least 1.1 V | 1.186 V | 1.106 V | 1.037 V, missed |
| Lowest resonance | at most 840 MHz | 769.2 MHz | 738.7 MHz | 803.9 MHz |
| Highest resonance | at least 990 MHz | 1098.2 MHz | 1071.3 MHz | 1127.3 MHz |
| Threshold after trim | 0.9 to 1.1 V | 1.007 V | THRESHOLD_SS | 1.059 V |
| Threshold after trim, 10 mismatch samples | 0.9 to 1.1 V | 0.985 to 1.015 V | 0.48 to 1.03 V, missed | 1.051 to 1.089 V |
| VSTORE current at 1.0 V | at most 10 nA | 3.29 nA | | |
| Host current, armed | at most 50 nA | | | 281 nA, missed |
| Host current, PD | at most 50 nA | | | 286 nA, missed |
| WAKE after threshold + 20 mV | at most 50 us | WAKE_TT | not measured, missed | 2.6 us |
| VSTORE at 0 dBm | at most 1.5 V | 1.455 V | CLAMP_SS | 1.318 V |
| VSTORE ripple at 0 dBm | at most 50 mV | 32.8 mV | not measured, missed | 67.4 mV, missed |
| WAKE during the start-up ramps | at most 0.1 V | 1.0 uV | STARTUP_SS | 6.9 uV |
| Whole circuit at -18 dBm, WAKE then PD | 1 | WHOLE_TT | see pending | see pending |
| Model against transistors at -20 dBm | at most 10% | not built | | |
| Sensitivity at -24 dBm (stretch) | at least 1.1 V | 1.010 V, missed | | |

The mismatch rows at ss_cold and ff_hot, the ss_cold and ff_hot sensitivity, the host current
and the clamp rows at tt and ff_hot come from the CI-style `signoff run` of the same blocks
before the last detector change (output stage and node capacitors, which do not move the DC
trip or the limiter). The detector change brought the tt wake time from 43 us to 27 us.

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
| `make netlists` | types out ip/dw_rect.spice from ip/gen_dw_rect.py |
| `make sim` | runs the whole circuit at the typical corner and prints its figures |
| `make check` | the test command: `signoff run` on every configuration in signoff/, failing on SIGNOFF FAIL |

`.ci/run` installs what the check uses and runs `make check`. Only SIGNOFF PASS is signed off.
While signoff/pending lists rows that are not met and parts that are not built, the check ends
SIGNOFF OPEN.

RUN_TIMES

## Layout of the repository

| Path | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block, and the top didwake.spice with its wire loads |
| benches/ | the bench fixture and one ngspice deck a bench |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design failures and block notes |
