* dw_clamp: limiter shunt and power-down switches
.subckt dw_clamp RFX VSTORE LIM PD VDD VSS

* REFERENCE SHIFT
* The follower is far wider than its leaker, so R sits about 0.12 V above LIM by
* a width ratio alone and both threshold voltages cancel.
Xf VSTORE LIM r r sg13_lv_nmos w=2u l=0.5u             ; about 15 fF on LIM
Xfl r VSS VSS VSS sg13_lv_nmos w=0.15u l=80u           ; leakage sink, 0.3 nA at ff_hot
* R has no other pull-down than pA of leakage, and a fast VSTORE step couples it
* up through the input. This device pulls R back once it is 0.3 V above LIM,
* else R can stay high for milliseconds with the shunt off.
Xrc VSS LIM r r sg13_lv_pmos w=0.15u l=10u

* SENSE
* VSTORE is sensed through one lv diode and the thick-oxide input. Their two
* pMOS thresholds are matched by the nMOS thresholds of the gain stack, which
* holds the knee near LIM + 0.82 V at tt and ff_hot.
Xpd sp sp VSTORE VSTORE sg13_lv_pmos w=1u l=40u        ; long, sets the knee height
Xs g r sp sp sg13_hv_pmos w=2.5u l=4u                  ; 0.35 nA at the knee at tt

* GAIN STACK
* Eleven diodes in series turn the sense current into a shunt gate voltage. At
* the knee each has under 0.1 V across it, so the stack acts as a resistor.
* With the restore sink below, the gain from VSTORE to G is about 10 at tt and
* 6 at ff_hot.
Xd1 g g k1 VSS sg13_lv_nmos w=0.5u l=4u
Xd2 k1 k1 k2 VSS sg13_lv_nmos w=0.5u l=4u
Xd3 k2 k2 k3 VSS sg13_lv_nmos w=0.5u l=4u
Xd4 k3 k3 k4 VSS sg13_lv_nmos w=0.5u l=4u
Xd5 k4 k4 k5 VSS sg13_lv_nmos w=0.5u l=4u
Xd6 k5 k5 k6 VSS sg13_lv_nmos w=0.5u l=4u
Xd7 k6 k6 k7 VSS sg13_lv_nmos w=0.5u l=4u
Xd8 k7 k7 k8 VSS sg13_lv_nmos w=0.5u l=4u
Xd9 k8 k8 k9 VSS sg13_lv_nmos w=0.5u l=4u
Xd10 k9 k9 k10 VSS sg13_lv_nmos w=0.5u l=4u
Xd11 k10 k10 VSS VSS sg13_lv_nmos w=0.5u l=4u

* GATE RESTORE
* G is pulled to VSS by a constant sink, so it has one operating point even
* where the stack carries fA. The mirror's input is the gate tunnelling of
* Xlk (15 pA at ss_cold, 260 pA at ff_hot). Its output is thin oxide on
* purpose: it sinks 31 pA at ss_cold and 2.3 nA at ff_hot, where its leakage
* acts as a current-source load on G. With no restore sink the gain at ff_hot
* was 2.7, since the stack has only 0.22 V across it there.
Xlk VSTORE a VSTORE VSTORE sg13_lv_pmos w=1u l=1u      ; 1 um2 of oxide
Xna a a VSS VSS sg13_lv_nmos w=0.3u l=2u
Xnr g a VSS VSS sg13_lv_nmos w=0.3u l=2u               ; 170 pA at tt

* SHUNT
* Thick oxide, because a thin-oxide shunt of this width leaks 16 nA at ff_hot
* with its gate at 0 V.
Xsh VSTORE g VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2     ; 40 uA at 0.67 V of gate at ff_hot, 0.76 V at tt
* Carries fast VSTORE steps onto G. It is the smallest that keeps 45 degrees
* at 10 nA at tt (5 um gave 40). It is no larger because its charge during a
* rise stays on G against the restore current alone: at 7 um a 20 nA charge
* lifted G to 0.37 V and the shunt took 5.7 nA.
Xcc VSTORE g cap_cmim w=5.5u l=5.5u

* DETUNE
* The switch hangs on a series cap. A switch straight on RFX would conduct on
* every negative half-cycle below -Vth and load the tone while armed.
Xcdt RFX dt cap_cmim w=18u l=18u
Xdt dt PD VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2

* DISCHARGE
* Thick oxide: the two thin-oxide devices it replaces leaked 1.5 nA at ff_hot
* and 1.1 V, more than the whole limiter budget.
Xdc VSTORE PD VSS VSS sg13_hv_nmos w=0.3u l=1u
.ends dw_clamp
