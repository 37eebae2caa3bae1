* dw_clamp: limiter shunt and power-down switches
.subckt dw_clamp RFX VSTORE LIM PD VDD VSS

* LIMITER
* Gate on LIM, so the sink rises directly with VSTORE and the storage cap stays
* the only slow pole.
Xsh VSTORE LIM VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4

* DETUNE
* The switch hangs on a series cap. A switch straight on RFX would conduct on
* every negative half-cycle below -Vth and load the tone while armed.
Xcdt RFX dt cap_cmim w=18u l=18u
Xdt dt PD VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2

* DISCHARGE
* Two long devices in series keep the off leakage on VSTORE in the pA range.
Xdc1 VSTORE PD dc VSS sg13_lv_nmos w=0.15u l=1u
Xdc2 dc PD VSS VSS sg13_lv_nmos w=0.15u l=1u
.ends dw_clamp
