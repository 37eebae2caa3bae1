# dw_rect notes

The rectifier is a 16-stage Dickson chain of voltage doublers, 32 diode-connected sg13_lv nMOS
in all, with 150 fF cap_cmim pump and hold capacitors and a 2 pF cap_cmim storage capacitor on
VSTORE. The netlist is typed out by `ip/gen_dw_rect.py` (`make netlists`), so the stages stay
identical.

## Diode bulk

With the bulk of every diode on VSS, the upper stages see up to 1.1 V of source-to-bulk bias.
Their threshold rises by about 0.2 V and their zero-bias current falls by two to three decades,
so the chain can't carry the detector's load at 1.1 V. Each hold node therefore gets its own
isolated p-well. The well holds the b diode below the node (bulk on its source) and the a diode
above it (bulk on its anode, which forward-biases the bulk slightly during conduction). No diode
sees body effect, and every well sits on a quiet hold node, so the wells put no capacitance on
the pump nodes and none at RFX.

The well's junction to the isolation, which is tied to VSTORE, is reverse biased. It is kept in
the schematic as an estimated capacitance (cparasitic, 28 fF a well). Its leakage is below 1 fA
by the kit's area-diode saturation current and is left out. The kit's own junction diode
(dantenna) was tried in its place and stopped the transient with a time step too small on its
internal series-resistance node.

Block runs of the rectifier alone (VSTORE held at 1.1 V, RFX driven by an ideal sine, 3 to 4 us,
stage nodes started on the uniform distribution, schematic) gave the current delivered into
VSTORE:

| Diodes | Bulk | Corner | RFX amplitude | Current into VSTORE |
|---|---|---|---|---|
| 5 um | VSS | tt | 0.39 V | 6.6 nA |
| 5 um | VSS | ss, 0 C | 0.39 V | 0.1 nA |
| 5 um | hold-node wells | tt | 0.30 V | 9.2 nA, still rising |
| 5 um | hold-node wells | ss, 0 C | 0.39 V | 4.6 nA, still rising |
| 5 um | hold-node wells | tt | 0.285 V | 6.0 nA |
| 10 um | hold-node wells | tt | 0.285 V | 8.4 nA |

The last two rows are at the RFX amplitude that the whole macro reaches at -18 dBm at tt. The
input resistance there is 155 kohm (5 um) and 90 kohm (10 um), far above R_LP, so the wider
diode costs no match. It adds about 0.13 pF at RFX (code 0 moves from 1098 to 1040 MHz at tt in the tune bench), which the tuning range absorbs. The diodes
are 10 um wide. These runs were made in a scratch folder and are not part of CI.

## Diode against the load budget (F6)

The `diode` bench sweeps one diode of the chain (10 um by 0.13 um, bulk on its source) in DC.
At ss_cold (ss, 0 C), from `signoff sim signoff/didwake.toml diode --corner ss_cold` on the
schematic:

| Forward bias | Current |
|---|---|
| 50 mV | 6.43 pA |
| 100 mV | 40.9 pA |
| 200 mV | 1.42 nA |
| 300 mV | 50.0 nA |
| 400 mV | 1.67 uA |

Fitting I = Is (exp(V/nVT) - 1) to the 50 and 100 mV points gives nVT = 29.8 mV and a zero-bias
current Is = 1.48 pA. The VSTORE load budget at 1.1 V is 8 nA, a ratio of about 5.4e3 to Is.
In the loaded Bessel law each of the 32 diodes then drops 34 mV and needs
I0(VA/nVT) = 5.4e3 exp(34/29.8) = 1.7e4, so VA/nVT is about 11.9 and the RFX amplitude about
0.355 V. With R_p = R_LP, -18 dBm gives 0.39 V before the bank loss, so the chain has about
0.8 dB in hand at ss_cold against the load budget, not the 2 dB of the plan. The macro reaches
less than this at RFX (see the sensitivity results), so sensitivity at ss_cold is not met yet.
