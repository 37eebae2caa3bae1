# dw_tune notes

The tuning bank sits on RFX beside the rectifier. A series cap_cmim (15.2 um square) lifts the
50 ohm port to the coil's loss resistance, and four binary-weighted groups of 6.4 um unit caps
are switched to VSS by sg13_lv nMOS. The switch gates are held near 1.0 V by a drive inside the
cell that takes its level from a reference, so the TUNE pins see only thick-oxide gates.

## Gate drive

Each selected gate is fed through 44 kohm of rhigh from an internal supply, which a flipped
follower holds one thick-oxide pMOS drop (Xfollow) above a reference node. The loop is biased by
the gate tunnelling of a thin-oxide dummy on that supply, so its current follows the switches'
own tunnelling, and a 10 pF reservoir gives the charge of newly selected gates.

The reference is a single thick-oxide pMOS drop (Xlevel) fed by the gate tunnelling of a
thin-oxide pMOS from VDD. Xlevel carries about 1.2 pA at ss_cold, 11 pA at tt and 0.11 nA at
ff_hot, 30 pA of it the off current of a small thin-oxide pMOS (Xtrickle) that lifts the level
by 9 mV at ff_hot only. Tunnelling spreads far less over the corners than channel leakage, so
the reference gets enough current at ss_cold to settle quickly without costing much at ff_hot.
Xlevel's well is on VDD, and its body effect, which grows with VDD, offsets the fall of the drop
from ss_cold to ff_hot. The reference sits at 0.543, 0.547 and 0.536 V at ss_cold, tt and ff_hot
(schematic operating point).

- The tunnelling never stops, so the reference has no zero-current state and needs no start-up
  of its own. Its oxide and Xlevel's well couple it up while VDD rises.
- The loop's bias comes from the supply, so with the supply at 0 V nothing would pull pass_gate
  down. An inverter on the supply (Xsense_p, Xsense_n) holds Xstart on, and pass_gate low, until
  the supply passes about 0.55 V.
- At ss_cold the loop lifts pass_gate from 0 V on a few pA, far too slowly to stop the supply at
  its level. For the first milliseconds a 10 um MIM (Xdamp) ties pass_gate to the supply through
  Xdamp_switch, so the rising supply closes Xpass by itself. The switch is held on by the node
  window, which VDD couples up as it rises and which decays through the tunnelling of a
  thin-oxide device. It reads 0.56 to 0.61 V 1 ms after the ramp and 0.53 V at ss_cold, 0.47 V
  at tt and 0.33 V at ff_hot after 10 ms, so the switch fades out gradually. The TUNE-edge runs
  below start from the operating point, with window at 0 V. In scratch copies of the extracted
  start-up run with code 0 to 15 edges 2.5, 5.5 and 10.5 ms after the ramp, the MSB gate read
  1.005, 1.000 and 0.996 V 10 us after the edge at ss_cold, 0.982 V at tt and 0.952 V at ff_hot,
  no worse than from the operating point.

All benches run with gmin of 1 fS, because the default of 1 pS is of the order of the reference
current and can let the operating point land with the reference collapsed.

### Figures

The figures come from `signoff sim signoff/didwake.toml tune_drive --corner C` and `tune
--corner C` with dw_tune drawn and extracted (capacitance only), and from the same tune_drive
deck on the schematic (scratch copy). The start-up run ramps VDD and the pins at code 15 from 0
V in 10 us, and reads the time from VDD passing 1.08 V to the last moment any selected gate is
50 mV or more from its operating-point value, over 5 ms.

| Figure | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|
| Gate level, code 15 | 1.011 V | 1.011 V | 0.998 V | tune, extracted |
| Drive current, code 0 (2 nA or less) | 0.217 nA | 0.031 nA | 1.897 nA | tune_drive, extracted |
| MSB gate 10 us after code 0 to 15 | 0.972 V | 0.978 V | 0.953 V | tune_drive, extracted |
| LSB gate 10 us after code 15 to 7 | 1.012 V | 0.959 V | 1.006 V | tune_drive, extracted |
| MSB gate 10 us after code 7 to 8 | 0.981 V | 0.972 V | 0.982 V | tune_drive, extracted |
| Start-up, VDD in range to every gate within 50 mV (1 ms or less) | 286 us | 355 us | 104 us | tune_drive, extracted |
| Peak of the MSB gate during start-up | 1.076 V | 1.048 V | 1.072 V | tune_drive, extracted |
| Start-up, the same on the schematic | 161 us | 804 us | 105 us | tune_drive, schematic |
| dw_tune host current at code 15 (20 nA or less) | 3.6 nA | 0.71 nA | 18.2 nA | operating point, schematic |
| Macro host current at ff_hot, armed / PD (50 nA or less) | | | 20.3 / 23.1 nA | ihost, extracted bank |

At ss_cold the schematic, which lacks the wire load on pass_gate and on the reference,
approaches its level from below and more slowly. The extracted cell overshoots by 37 mV and
settles sooner. The design review (R27) had found the earlier stack reference, with no start-up
path, bringing the MSB gate to 0.9 V only 9.3 ms after the ramp at tt, and to 0.57 V after 20 ms
at ss_cold.

## Layout

The cell is drawn by `layout/dw_tune.py` with the kit's PCells (`make layout` writes
build/gds/dw_tune.gds). It is 307.8 by 120.2 um, 36,993 um2, of which 23% is MIM.
The kit's DRC deck and the own rule scripts (README, "Own rule scripts") find no error in it,
and LVS matches (`signoff run signoff/dw_tune.toml` on 874a1fd).

- The 15 switched units sit in a 4 by 4 core at 9.6 um pitch. Bit 3 fills the two outer core
  columns and bit 2 is centred on the core; bits 1 and 0 share the two inner columns with bit 2,
  so that no column carries more than two plate lines. Bit 1 sits half a column off the centre,
  and the LSB shares its column with one dummy of the core.
- A ring of 20 dummy units surrounds the core. Both plates of each dummy are on RFX, so they add
  no capacitance and LVS drops them.
- One TopMetal1 sheet covers the array and reaches the bottom plate of the series cap, so RFX
  is short and wide.
- The series cap's bottom plate joins the sheet through seven TopVia1, as many as fit where the
  plate's Metal5 and the sheet overlap with 0.1 um of Metal5 (TV1.c) and 0.42 um of TopMetal1
  (TV1.d) around each.
- The switches (18 um and two fingers a unit) sit in the device row below the array. Each
  core column brings one Metal4 line per bit down to them, in the 2 um gap to its right, the
  two lines 1.2 um apart, and each unit reaches its line by a Metal5 tab. The plate tracks in
  the device row are two empty tracks apart.
- The first drawing ran the plate lines under the other bits' plates, 1.5 um apart, at an
  8.4 um pitch, and the plates coupled by 39 fF in all (extracted bank deck at tt, `signoff run
  signoff/dw_tune.toml`); 17.8 fF of it was between bits 2 and 3. The present drawing couples
  them by 14.5 fF in all and 3.1 fF between bits 2 and 3.
- The reservoir of the gate drive is two 58 um squares in parallel, because the DRC deck limits
  one MIM to 5625 um2. LVS matches them to the schematic's single 82 um device within 1%.
  Xdamp is a 10 um MIM to the right of the reservoir, drawn the same way.
- The drive's devices follow the bit devices in the row. pass_gate and reference are
  high-impedance nodes at ss_cold, so their tracks are the ones next to the row, and the devices
  on pass_gate sit side by side. The extracted pass_gate carries 17.8 fF of wire, 3.0 fF of it to
  the supply and 2.8 fF to the soft-landing cap's plate, and couples to the reference by 0.3 fF.
  VSS, supply and the plate tracks keep the places they had before the drive was redrawn.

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
| Bank capacitance, code 0 / code 15 | 216.7 / 1013.7 fF | 221.1 / 1105.6 fF | 212.2 / 921.7 fF |
| Bank span (own row, at least 503 fF) | 797.0 fF | 884.5 fF | 709.5 fF |
| Lowest resonance, code 15 | 794.1 MHz | 767.4 MHz | 823.7 MHz |
| Highest resonance, code 0 | 1022.2 MHz | 1000.0 MHz | 1046.0 MHz |
| Loss resistance at the code nearest 915 MHz | 25.0 kohm (code 6) | 28.2 kohm (code 4) | 24.4 kohm (code 7) |

The loss resistance at tt was 26.8 kohm on the schematic and 23.3 kohm with the first drawing,
whose plates coupled by 39 fF. The sensitivity at tt fell with it, from 1.371 V to 1.223 V at
-18 dBm with only dw_tune drawn (`signoff sim signoff/didwake.toml sens --corner tt`). Copies of
that deck in plain ngspice showed the cause: with the coupling between the bit plates removed,
VSTORE read 1.378 V. With both cells drawn the clean-clone CI run of 76931fc read 1.094 V at
tt on the first drawing of the bank. The present drawing reads 1.120 V at tt, from slopes of
+0.61 and -0.22 mV/us at 1.063 and 1.140 V, with code 6 at 908.5 MHz (`signoff sim
signoff/didwake.toml sens --corner tt` on the blocks of the commit that brought this drawing).

With the start-up drawn, `signoff sim signoff/didwake.toml sens --corner ss_cold` reads 1.116 V
at -18 dBm (slopes +0.17 and -0.07 mV/us at 1.061 and 1.140 V, code 4), against 1.113 V for the
same run on a scratch copy with the earlier bank and drive.
