* dw_det: gate-leakage biased trip detector and limiter reference
.subckt dw_det VSTORE TRIM2 TRIM1 TRIM0 DET LIM VSS

* BIAS
* The bias is the gate tunnelling of a thin-oxide pMOS, which moves about 18 times from ss at
* 0 C to ff at 70 C, where channel leakage moves several hundred times. It always conducts, so
* there is no zero-current state and no start-up circuit. Node a settles on the oxide
* capacitance over the tunnelling current (about 60 us at ss and 0 C), and a VSTORE step
* couples straight into it, so the bias overshoots for tens of us after a fast step.
Xlk VSTORE a VSTORE VSTORE sg13_lv_pmos w=10u l=5u       ; 50 um2 of oxide, 0.24 nA at ss and 0 C, 4.4 nA at ff and 70 C

* Every nMOS on a is a series stack of the same 0.3/2 unit. A single unit as the reference
* ran at 16 to 52 mV of gate at ff and 70 C, with its drain in triode, and each copy carried
* 1.4 to 3 times the reference there. A single longer device is no cure, since 0.3/8 carried
* 0.8 to 1.4 times the current of 0.3/2 rather than a quarter. Four units lift a to about
* 0.09 V at ff and 70 C, and stacks scale alike at every corner: 4 units carry one bias
* current and 8 units half of one.
Xna1 a a n1 VSS sg13_lv_nmos w=0.3u l=2u
Xna2 n1 a n2 VSS sg13_lv_nmos w=0.3u l=2u
Xna3 n2 a n3 VSS sg13_lv_nmos w=0.3u l=2u
Xna4 n3 a VSS VSS sg13_lv_nmos w=0.3u l=2u

* pMOS mirror reference, half a bias current, since it only sets the gate of Xph and Xi1s
Xnb1 pb a b1 VSS sg13_lv_nmos w=0.3u l=2u
Xnb2 b1 a b2 VSS sg13_lv_nmos w=0.3u l=2u
Xnb3 b2 a b3 VSS sg13_lv_nmos w=0.3u l=2u
Xnb4 b3 a b4 VSS sg13_lv_nmos w=0.3u l=2u
Xnb5 b4 a b5 VSS sg13_lv_nmos w=0.3u l=2u
Xnb6 b5 a b6 VSS sg13_lv_nmos w=0.3u l=2u
Xnb7 b6 a b7 VSS sg13_lv_nmos w=0.3u l=2u
Xnb8 b7 a VSS VSS sg13_lv_nmos w=0.3u l=2u
Xpb pb pb VSTORE VSTORE sg13_lv_pmos w=0.3u l=2u
* pb is held to VSTORE by a cap, so that the bias overshoot after a VSTORE step reaches h
* only after about 15 us at ss and 0 C. Without it the overshoot lifted h by about 65 mV
* and held the comparator off until node a settled, 18 us at tt.
Xcpb pb VSTORE cap_cmim w=6u l=6u                        ; 2u still let h follow at tt, 3u was enough

* REFERENCE
* LIM is a thick-oxide nMOS diode less a thin-oxide nMOS follower. Their threshold voltages
* move together over process, and the density ratio adds the PTAT part that cancels the drift
* of their difference. Each trim bit acts on its own element, so the steps multiply and stay
* near 30 mV: TRIM0 shortens the follower, TRIM1 narrows the diode and TRIM2 widens the
* follower. Every set bit raises LIM and the trip. The followers and the comparator's level
* shifter have their bulk on their source, in isolated p-wells as in the rectifier.
Xph h pb VSTORE VSTORE sg13_lv_pmos w=0.6u l=2u          ; twice Xpb, about one bias current into h
Xdh1 h h VSS VSS sg13_hv_nmos w=0.3u l=16u               ; long, puts LIM near 0.5 V at code 4
Xdh2 hx h VSS VSS sg13_hv_nmos w=0.66u l=16u             ; TRIM1 step, width ratio 3.2
Xsw1 hx TRIM1 h h sg13_lv_pmos w=0.3u l=0.13u            ; conducts with TRIM1 low, since h is 0.4 V or more
Xmf1 VSTORE h f1 LIM sg13_lv_nmos w=0.15u l=3u
Xmf1s f1 h LIM LIM sg13_lv_nmos w=0.15u l=7.2u           ; TRIM0 step, length ratio 3.4
Xmf1b fx h f2 LIM sg13_lv_nmos w=6u l=0.7u               ; TRIM2 step, width ratio 170
Xmf1bs f2 h LIM LIM sg13_lv_nmos w=6u l=1.7u             ; same length ratio as Xmf1s
Xsw2 VSTORE TRIM2 fx VSS sg13_lv_nmos w=0.3u l=0.13u
Xsw0a f1 TRIM0 LIM LIM sg13_lv_nmos w=0.3u l=0.13u
Xsw0b f2 TRIM0 LIM LIM sg13_lv_nmos w=0.3u l=0.13u

* LEVEL SHIFT
* The comparator's thin-oxide nMOS drop hangs below LIM in the same branch, so the follower
* current serves both levels. A separate follower from VSTORE cost one more bias current,
* about 7 nA at ff and 70 C.
Xmf2 LIM LIM g2 g2 sg13_lv_nmos w=0.3u l=10u             ; 3u put the trip 0.54 to 0.62 V above LIM at ff and 70 C, and 12u lost the store_current operating point at tt
Xsl1 g2 a l1 VSS sg13_lv_nmos w=0.3u l=2u
Xsl2 l1 a l2 VSS sg13_lv_nmos w=0.3u l=2u
Xsl3 l2 a l3 VSS sg13_lv_nmos w=0.3u l=2u
Xsl4 l3 a VSS VSS sg13_lv_nmos w=0.3u l=2u

* COMPARATOR
* The trip is LIM less the thin-oxide nMOS drop plus a thick-oxide pMOS drop, a second pair
* whose threshold voltages track over process.
Xmc c g2 VSTORE VSTORE sg13_hv_pmos w=0.3u l=5u
Xsc1 c a s1 VSS sg13_lv_nmos w=0.3u l=2u
Xsc2 s1 a s2 VSS sg13_lv_nmos w=0.3u l=2u
Xsc3 s2 a s3 VSS sg13_lv_nmos w=0.3u l=2u
Xsc4 s3 a s4 VSS sg13_lv_nmos w=0.3u l=2u
Xsc5 s4 a s5 VSS sg13_lv_nmos w=0.3u l=2u
Xsc6 s5 a VSS VSS sg13_lv_nmos w=0.3u l=2u

* HYSTERESIS
* Xhy shorts four of the six units while cb is high, so Xmc must beat about two bias
* currents to trip and only a third of that to hold.
Xhy c cb s4 VSS sg13_lv_nmos w=0.3u l=0.5u

* OUTPUT
* Each inverter is starved on the side that the trip does not drive, so that neither can draw
* more than about one bias current while its input passes slowly through the middle. With
* both halves of the second inverter unstarved, the output stage drew up to 230 nA from
* VSTORE at the trip, and under a 20 nA feed the node fell from 1.09 V to 0.52 V.
Xi1s cs pb VSTORE VSTORE sg13_lv_pmos w=0.6u l=2u        ; one bias current
Xi1p cb c cs VSTORE sg13_lv_pmos w=0.3u l=0.5u
Xi1n cb c VSS VSS sg13_hv_nmos w=0.3u l=0.5u             ; thick oxide, a thin-oxide device here leaks more than Xi1s gives at ff and 70 C below 0.6 V
* cb rides on VSTORE through a cap while pb is still held up by Xcpb, else a 1 us rise of
* VSTORE to 0.8 V left cb low and DET reached 0.64 V, which set WAKE.
Xccb cb VSTORE cap_cmim w=2u l=2u                        ; small, since cb's fall at the trip draws its charge from VSTORE
Xi2p DET cb VSTORE VSTORE sg13_lv_pmos w=0.3u l=0.5u     ; drives dw_ls's one gate and 2 fF of wire
Xi2n DET cb ds VSS sg13_lv_nmos w=0.3u l=0.5u
Xi2s1 ds a d1 VSS sg13_lv_nmos w=0.3u l=2u
Xi2s2 d1 a d2 VSS sg13_lv_nmos w=0.3u l=2u
Xi2s3 d2 a d3 VSS sg13_lv_nmos w=0.3u l=2u
Xi2s4 d3 a VSS VSS sg13_lv_nmos w=0.3u l=2u
.ends dw_det
