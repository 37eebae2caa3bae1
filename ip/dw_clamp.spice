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
* holds the knee at LIM + 0.81 V over process and temperature.
Xpd sp sp VSTORE VSTORE sg13_lv_pmos w=0.15u l=10u     ; weak diode, 0.2 V of the offset
Xs g r sp sp sg13_hv_pmos w=0.3u l=12u                 ; input, weak inversion up to 40 uA

* GAIN STACK
* Eleven diodes in series turn the sense current into a shunt gate voltage with
* eleven times the slope of one diode, so the gain from VSTORE to G is 5 or
* more at tt and ss_cold. Their bodies sit on VSS, which widens the upper drops.
Xd1 g g k1 VSS sg13_lv_nmos w=0.3u l=8u
Xd2 k1 k1 k2 VSS sg13_lv_nmos w=0.3u l=8u
Xd3 k2 k2 k3 VSS sg13_lv_nmos w=0.3u l=8u
Xd4 k3 k3 k4 VSS sg13_lv_nmos w=0.3u l=8u
Xd5 k4 k4 k5 VSS sg13_lv_nmos w=0.3u l=8u
Xd6 k5 k5 k6 VSS sg13_lv_nmos w=0.3u l=8u
Xd7 k6 k6 k7 VSS sg13_lv_nmos w=0.3u l=8u
Xd8 k7 k7 k8 VSS sg13_lv_nmos w=0.3u l=8u
Xd9 k8 k8 k9 VSS sg13_lv_nmos w=0.3u l=8u
Xd10 k9 k9 k10 VSS sg13_lv_nmos w=0.3u l=8u
Xd11 k10 k10 VSS VSS sg13_lv_nmos w=0.3u l=8u

* SHUNT
* Thick oxide, because a thin-oxide shunt of this width leaks 16 nA at ff_hot
* with its gate at 0 V.
Xsh VSTORE g VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2     ; 40 uA at 0.7 to 0.85 V of gate
* Carries fast VSTORE steps onto G. It is about five shunt gates, which keeps
* the lag of the slow gain path within the phase budget.
Xcc VSTORE g cap_cmim w=12u l=12u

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
