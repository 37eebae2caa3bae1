* dw_det: gate-leakage biased trip detector and limiter reference
.subckt dw_det VSTORE TRIM2 TRIM1 TRIM0 DET LIM VSS

* BIAS
* The bias is the gate tunnelling of a thin-oxide pMOS, which moves about 18 times from ss at
* 0 C to ff at 70 C, where channel leakage moves several hundred times. It always conducts, so
* there is no zero-current state and no start-up circuit. Node a settles on its oxide
* capacitance over the tunnelling current (about 60 us at ss and 0 C), and a VSTORE step
* couples straight into it, so the bias overshoots for tens of us after a fast step.
Xlk VSTORE a VSTORE VSTORE sg13_lv_pmos w=10u l=5u       ; 50 um2 of oxide for 0.3 nA at ss and 0 C
Xna a a VSS VSS sg13_lv_nmos w=0.3u l=2u                 ; mirror reference
Xnb pb a VSS VSS sg13_lv_nmos w=0.3u l=3u                ; longer, matches Xna at pb's higher drain voltage
Xpb pb pb VSTORE VSTORE sg13_lv_pmos w=0.3u l=2u

* REFERENCE
* LIM is a thick-oxide nMOS diode less a thin-oxide nMOS follower. Their threshold voltages
* move together over process, and the density ratio adds the PTAT part that cancels the drift
* of their difference. Each trim bit acts on its own element, so the steps multiply and stay
* near 30 mV: TRIM0 shortens the follower, TRIM1 narrows the diode and TRIM2 widens the
* follower. Every set bit raises LIM and the trip. The followers and the comparator's level
* shifter have their bulk on their source, in isolated p-wells as in the rectifier.
Xph h pb VSTORE VSTORE sg13_lv_pmos w=0.3u l=2u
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
Xsl LIM a VSS VSS sg13_lv_nmos w=0.3u l=2u               ; one bias current, LIM settles in 1 us at ss and 0 C

* COMPARATOR
* The trip is LIM less a thin-oxide nMOS drop plus a thick-oxide pMOS drop, a second pair
* whose threshold voltages track over process.
Xmf2 VSTORE LIM g2 g2 sg13_lv_nmos w=0.15u l=3u
Xs2 g2 a VSS VSS sg13_lv_nmos w=0.15u l=4u               ; half a bias current at ss, the load budget at 1.1 V
Xmc c g2 VSTORE VSTORE sg13_hv_pmos w=0.3u l=5u          ; length sets the trip 0.5 V above LIM at tt
Xsc1 c a VSS VSS sg13_lv_nmos w=0.15u l=8u               ; small, it is all that flows once tripped
Xsc2 c a cx VSS sg13_lv_nmos w=0.15u l=2u

* HYSTERESIS
* The extra sink is dropped once DET rises, so VSTORE must fall back before DET does.
Xhy cx cb VSS VSS sg13_lv_nmos w=0.3u l=0.5u

* OUTPUT
* The first inverter's pull-up is starved to one bias current, so an input that sits near
* the trip draws no crowbar current. It idles with its pull-down off.
Xi1s cs pb VSTORE VSTORE sg13_lv_pmos w=0.3u l=2u
Xi1p cb c cs VSTORE sg13_lv_pmos w=0.3u l=0.5u
Xi1n cb c VSS VSS sg13_lv_nmos w=0.3u l=0.5u
Xi2p DET cb VSTORE VSTORE sg13_lv_pmos w=0.3u l=0.5u      ; drives dw_ls's one gate and 2 fF of wire
Xi2n DET cb VSS VSS sg13_lv_nmos w=0.3u l=0.5u
.ends dw_det
