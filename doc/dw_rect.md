# dw_rect notes

The rectifier is a 16-stage Dickson chain of voltage doublers, 32 diode-connected sg13_lv nMOS
in all, 15 um wide, with 294 fF (14 um) cap_cmim pump capacitors, 150 fF (10 um) hold
capacitors and a 2 pF cap_cmim storage capacitor on VSTORE. The netlist is typed out by `ip/gen_dw_rect.py` (`make netlists`), so the stages stay
identical.

## Diode bulk

With the bulk of every diode on VSS, the upper stages see up to 1.1 V of source-to-bulk bias.
Their threshold rises by about 0.2 V and their zero-bias current falls by two to three decades,
so the chain can't carry the detector's load at 1.1 V. Each hold node therefore gets its own
isolated p-well. The well holds the b diode below the node (bulk on its source) and the a diode
above it (bulk on its anode, which forward-biases the bulk slightly during conduction). No diode
sees body effect, and every well sits on a quiet hold node, so the wells put no capacitance on
the pump nodes and none at RFX.

The well's junction to the isolation, which is tied to VSTORE, is reverse biased. Its leakage
is below 1 fA by the kit's area-diode saturation current and is left out. Its capacitance is
not modelled either (see Layout below). The kit's own junction diode (dantenna) was tried in
its place and stopped the transient with a time step too small on its internal
series-resistance node.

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
were 10 um wide at first. These runs were made in a scratch folder and are not part of CI.

## Diode width and pump caps

With both cells drawn, 10 um diodes and 10 um pump caps left the storage node at 0.957 V at
ss_cold at -18 dBm. The rectifier's own bench at ss_cold with 0.33 V at RFX, about what the
macro reaches there (schematic, scratch runs), showed that the pump cap and not the diode
limits the chain:

| Diodes | Pump caps | Current into VSTORE at 1.1 V |
|---|---|---|
| 10 um | 10 um | 1.14 nA |
| 15 um | 10 um | 1.14 nA |
| 10 um | 14 um | 1.90 nA |
| 15 um | 14 um | 2.19 nA |

A pump node shares its swing with the capacitance of its two diodes, and at ss_cold, where
VA/nVT is about 12, each 1% of swing lost costs about 12% of the current. The diodes are now
15 um wide and the pump caps 14 um. The larger rectifier adds about 125 fF at RFX, which the
bank's fixed shunt gave back (see the dw_tune notes). Design failures, "Sensitivity at
ss_cold", lists the attempts.

## Diode against the load budget (F6)

The `diode` bench sweeps one diode of the chain (bulk on its source) in DC. The figures below
are for the first 10 um by 0.13 um diode at ss_cold (ss, 0 C), from `signoff sim
signoff/didwake.toml diode --corner ss_cold` on the schematic. The bench now sweeps the 15 um
diode, and its zero-bias current scales with the width.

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

## Layout

The cell is drawn by `layout/dw_rect.py` (`make layout`) with the kit's PCells and plain
shapes, and the GDS goes to build/gds. It is a row of 16 tiles at a 16 um pitch, followed by
a 20 um tail tile, the filter resistor and the storage cap. The cell measures 311 um by 76 um
(23,632 um2). DIODE_WIDTH and PUMP_SIDE at the top of the script set the tile, and must match
the generator's --width and --pump.

![dw_rect layout](dw_rect_layout.png)

Tile k holds the isolated well of hold node ok with its two diodes, the hold cap of ok below
the well and the pump cap of stage k+1 above it. The pump node a(k+1) is the only net that
crosses into the next tile, on Metal4, so every tile is the same. The first tile holds the
substrate diode of stage 1 and the first pump cap, and the tail holds the last well (one
diode), the 18 um output cap and the rppd filter.

| Layer | Use |
|---|---|
| Metal1 | diode strips, well and substrate ties, VSS down to the rail |
| Metal2 | hold node down to its cap |
| Metal3 | VSTORE bus over the isolation rings |
| Metal4 | pump node links between tiles |
| Metal5 | RF tree, pump cap bottom plates, VSS rail under the hold caps |
| TopMetal1 | pump nodes and hold nodes on the cap top plates, VSTORE to the storage cap |

The well scheme is as follows:
- Each well is an nBuLay rectangle with an NWell ring of 0.84 um over its edge. An N+ tie in
  the ring is tied to VSTORE through the Metal3 bus.
- Inside, the two diodes sit on either side of a P+ tie on ok, each 0.5 um from it, so the
  well, the tie and both diodes' bodies are one net.
- Every tile has its own P+ substrate ring on VSS, at least 0.6 um outside the nBuLay (NBL.f
  asks for 0.5 um). Rings of neighbouring tiles share a side. The substrate diode of stage 1
  lies about 2 um from its ring, well inside the 20 um of LU.b, which our own rule script does
  not measure yet.

The pump caps have the pump node on the top plate and RFX on the bottom plate. The RF tree is
on Metal5 and joins the bottom plates pairwise over four levels, so RFX reaches every pump cap
through the same length. The first cut had RFX on the top plates and the pump node links on
Metal2, and Magic put 2.8 fF from each pump node to VSS. Links on Metal4 and swapped plates
brought that to 1.8 fF. In the rect bench at tt with 0.3 V and a 1.5 us run, the current rose
from 10.75 to 11.15 nA (extracted), against 13.67 nA for the schematic of that time.

With the first 10 um tiles every pump node still carried about 6 fF that loses swing (1.8 fF
to VSS, 1.2 fF to VSTORE and 2.9 fF to the two hold nodes beside its diode strips), against
150 fF of pump cap. The
diodes work in subthreshold, so this 4% loss of swing costs 16% of the current at tt (see
the results below).

Magic extracts no capacitance for the nBuLay junction, and LVS refuses the cparasitic estimate
that the schematic used to carry for it (48 fF from each hold node to VSTORE), so neither
netlist models it. In a scratch run of the rect bench at tt on the extracted netlist, 48 fF
added on each hold node raised the current from 77.7 to 99.0 nA (3.39 to 5.81 nA at ss_cold),
so leaving it out reads low on this bench.

## Layout results

The rect bench drives RFX with 0.39 V at 915 MHz (-18 dBm into R_LP before the bank loss),
holds VSTORE at 1.1 V, and averages the current into VSTORE from 3 to 4 us after the stages
start on the uniform distribution. The row rect_current asks for the 8 nA load budget at
every corner. From `signoff run signoff/dw_rect.toml` (extracted) and `signoff sim
signoff/dw_rect.toml rect --corner CORNER --schematic`, first with the 10 um tiles, then with
15 um diodes and 14 um pump caps (extracted, from `signoff run signoff/dw_rect.toml` in the
clean-clone CI run of c026f37):

| Corner | 10 um, schematic | 10 um, extracted | 15 um, extracted |
|---|---|---|---|
| tt | 92.2 nA | 77.7 nA | 122.8 nA |
| ss_cold | 5.47 nA | 3.39 nA | 5.60 nA |
| ff_hot | 953.8 nA | 837.4 nA | 1309 nA |

The row is missed at ss_cold, for the reason given under the load budget above, although the
macro's own load at 1.1 V there (1.64 nA) is carried. DRC has no error and LVS matches (the same
run).

`signoff sim signoff/didwake.toml sens --corner tt` with the extracted rectifier and every
other block as schematic gave a storage node of 1.120 V at -18 dBm (code 5, 908.2 MHz), against
1.371 V with the schematic rectifier. Its slopes were 0.63 and -0.21 mV/us at 1.063 and
1.140 V, so this figure lies between the two windows, where the schematic's was extrapolated.
The block runs above point to the pump-node capacitance as the main part of the loss.

The drawn rectifier also adds about 43 fF from RFX to VSS (the RF tree and the bottom plates),
which lowers every code's resonance. From `signoff sim signoff/didwake.toml tune --corner
CORNER`, with and without `--schematic`:

| Corner | f_high, schematic | f_high, extracted | f_low, schematic | f_low, extracted |
|---|---|---|---|---|
| tt | 1037.7 MHz | 1002.4 MHz | 795.2 MHz | 779.0 MHz |
| ss_cold | 1004.8 MHz | 972.1 MHz | 1004.6 MHz | 971.9 MHz |
| ff_hot | 1074.0 MHz | 1035.6 MHz | 830.8 MHz | 812.7 MHz |

At ss_cold every code reads the same, because the bank's gate drive loses its operating point
at ss, 0 C. That state has every switch off, as code 0 does, so tuning_high (at least 990 MHz)
is likely to stay missed at ss_cold with the drawn rectifier even once that fault is mended.

These runs used the schematic dw_tune with its first fixed shunt of 315 fF, and predate the tune
bench's cold operating point. The figures with both cells drawn are in the README.
