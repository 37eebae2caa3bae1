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

RESULTS_TABLE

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
