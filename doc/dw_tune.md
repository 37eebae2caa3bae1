# dw_tune notes

The tuning bank sits on RFX beside the rectifier. A series cap_cmim (15.2 um square) lifts the
50 ohm port to the coil's loss resistance, and four binary-weighted groups of 6.4 um unit caps are switched to VSS by sg13_lv nMOS. The switch
gates are held near 1.0 V by a drive inside the cell that takes its level from a reference
stack, so the TUNE pins see only thick-oxide gates.

## Layout

The cell is drawn by `layout/dw_tune.py` with the kit's PCells (`make layout` writes
build/gds/dw_tune.gds). It is 273.8 by 122.9 um, 33,650 um2, of which 25% is MIM.

- The 15 switched units sit in a 4 by 4 core at 9.6 um pitch. Bit 3 fills the two outer core
  columns and bit 2 is centred on the core; bits 1 and 0 share the two inner columns with bit 2,
  so that no column carries more than two plate lines. Bit 1 sits half a column off the centre,
  and the LSB shares its column with one dummy of the core.
- A ring of 20 dummy units surrounds the core. Both plates of each dummy are on RFX, so they add
  no capacitance and LVS drops them.
- One TopMetal1 sheet covers the array and reaches the bottom plate of the series cap, so RFX
  is short and wide.
- The switches (18 um and two fingers a unit) sit in the device row below the array. Each
  core column brings one Metal4 line per bit down to them, in the 2 um gap to its right, the
  two lines 1.2 um apart, and each unit reaches its line by a Metal5 tab. The plate tracks in
  the device row are two empty tracks apart.
- The first drawing ran the plate lines under the other bits' plates, 1.5 um apart, at an
  8.4 um pitch, and the plates coupled by 39 fF in all (extracted bank deck at tt, `signoff run
  signoff/dw_tune.toml`); 17.8 fF of it was between bits 2 and 3. The present drawing couples
  them by 14.9 fF in all and 3.1 fF between bits 2 and 3, for 12.6 fF more at RFX at code 0
  (374.3 against 361.7 fF at tt), mostly from the larger RFX sheet.
- The reservoir of the gate drive is two 58 um squares in parallel, because the DRC deck limits
  one MIM to 5625 um2. LVS matches them to the schematic's single 82 um device within 1%.

![dw_tune layout](dw_tune_layout.png)

## Extracted against schematic

The first drawing of the array added 98 fF at code 0 and 76 fF at code 15 at RFX, mostly from
the plates' own coupling to the RFX sheet and to each other, and the drawn rectifier adds about
43 fF more. With the first fixed shunt of 315 fF the extracted bank alone reached only
964.5 MHz at code 0 at ss_cold. The shunt was cut to 223 fF for the bank, and then to 153 fF
(10.1 um) once the rectifier was drawn too, where 223 fF read 972.2 MHz. When the rectifier's
diodes grew to 15 um and its pump caps to 14 um it added about 125 fF more at RFX, and the shunt
went altogether. With it cut to 5.2 um (41 fF) code 0 read 981.9 MHz at ss_cold, and with no
shunt 999.9 MHz. The top of the range is now set by the bank's off state and the drawn cells,
and the schematic alone resonates well above them.

The bank's own figures come from `signoff run signoff/dw_tune.toml` and the resonances from
`signoff sim signoff/didwake.toml tune --corner C`, both with no fixed shunt and the present
drawing. In the resonance runs dw_tune and dw_rect are drawn and extracted (capacitance only) and
the other blocks are on the schematic.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Bank capacitance, code 0 / code 15 | 217.1 / 1013.6 fF | 221.6 / 1105.6 fF | 212.7 / 921.7 fF |
| Bank span (own row, at least 503 fF) | 796.5 fF | 884.0 fF | 709.0 fF |
| Lowest resonance, code 15 | 794.1 MHz | 767.4 MHz | 823.8 MHz |
| Highest resonance, code 0 | 1022.0 MHz | 999.9 MHz | 1045.8 MHz |
| Gate level | 1.011 V | 1.010 V | 0.993 V |
| Loss resistance at the code nearest 915 MHz | 25.0 kohm (code 6) | 28.1 kohm (code 4) | 24.3 kohm (code 7) |

The loss resistance at tt was 26.8 kohm on the schematic and 23.3 kohm with the first drawing,
whose plates coupled by 39 fF. The sensitivity at tt fell with it, from 1.371 V to 1.223 V at
-18 dBm with only dw_tune drawn (`signoff sim signoff/didwake.toml sens --corner tt`). Copies of
that deck in plain ngspice showed the cause: with the coupling between the bit plates removed,
VSTORE read 1.378 V. With both cells drawn the clean-clone CI run of 76931fc read 1.094 V at
tt on the first drawing of the bank. The present drawing reads 1.120 V at tt, from slopes of
+0.61 and -0.22 mV/us at 1.063 and 1.140 V, with code 6 at 908.5 MHz (`signoff sim
signoff/didwake.toml sens --corner tt` on the blocks of the commit that brought this drawing).
