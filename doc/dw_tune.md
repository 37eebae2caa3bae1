# dw_tune notes

The tuning bank sits on RFX beside the rectifier. A series cap_cmim (15.2 um square) lifts the
50 ohm port to the coil's loss resistance, a fixed shunt sets the top of the range, and four
binary-weighted groups of 6.4 um unit caps are switched to VSS by sg13_lv nMOS. The switch
gates are held near 1.0 V by a drive inside the cell that takes its level from a reference
stack, so the TUNE pins see only thick-oxide gates.

## Layout

The cell is drawn by `layout/dw_tune.py` with the kit's PCells (`make layout` writes
build/gds/dw_tune.gds). It is 273.8 by 117.5 um, 32,172 um2, of which 27% is MIM.

- The 15 switched units sit in a 4 by 4 common-centroid core at 8.4 um pitch. Bits 1 to 3 are
  centred on the core, and the LSB pairs with one dummy of the core.
- A ring of 20 dummy units surrounds the core. Both plates of each dummy are on RFX, so they add
  no capacitance and LVS drops them.
- One TopMetal1 sheet covers the array and the fixed shunt and reaches the bottom plate of the
  series cap, so RFX is short and wide.
- The switches (18 um and two fingers a unit) sit in the device row below the array. Each
  column brings one Metal4 line per bit down to them.
- The reservoir of the gate drive is two 58 um squares in parallel, because the DRC deck limits
  one MIM to 5625 um2. LVS matches them to the schematic's single 82 um device within 1%.

![dw_tune layout](dw_tune_layout.png)

## Extracted against schematic

The drawn array adds 98 fF at code 0 and 76 fF at code 15 at RFX, mostly from the plates' own
coupling to the RFX sheet and to each other, and the drawn rectifier adds about 43 fF more. With
the first fixed shunt of 315 fF the extracted bank alone reached only 964.5 MHz at code 0 at
ss_cold. The shunt was cut to 223 fF for the bank, and then to 153 fF (10.1 um) once the
rectifier was drawn too, where 223 fF read 972.2 MHz. The schematic alone now resonates well
above the drawn cells.

The bank's own figures come from `signoff run signoff/dw_tune.toml` with the 223 fF shunt. The
resonances come from `signoff sim signoff/didwake.toml tune --corner C` with the 153 fF shunt,
both dw_tune and dw_rect drawn and extracted (capacitance only) and the other blocks on the
schematic.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Bank capacitance, code 0 / code 15 (223 fF) | 432.9 / 1238.1 fF | 459.5 / 1352.3 fF | 406.4 / 1123.8 fF |
| Bank span (own row, at least 503 fF) | 805.2 fF | 892.8 fF | 717.4 fF |
| Lowest resonance, code 15 | 795.6 MHz | 766.8 MHz | 827.9 MHz |
| Highest resonance, code 0 | 1028.9 MHz | 1002.0 MHz | 1058.2 MHz |

The bank's loss resistance at the code nearest 915 MHz falls from 26.8 kohm on the schematic to
23.3 kohm drawn at tt (code 6), and is 19.3 kohm at ff_hot (code 8). The sensitivity at tt falls
with it, from 1.371 V to 1.223 V at -18 dBm (`signoff sim signoff/didwake.toml sens --corner tt`).
Copies of that deck in plain ngspice showed the cause: with the 39 fF of coupling between the bit
plates removed, VSTORE read 1.378 V and code 6 sat at 915.1 MHz. A switch under each unit, or a
wider pitch with the plate lines in the gaps, would remove most of that coupling.
