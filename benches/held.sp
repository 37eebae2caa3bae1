didwake limiter: storage node settled under a strong feed, then fed {ifeed} A
.include ip/didwake.spice
.include benches/fixture.spice

* A DC current stands in for the rectifier, so this bench runs in about 30 s and
* shows the limiter's own state after a strong signal weakens: 40 uA, the current
* at which the limiter must hold VSTORE at 1.45 V or less, settles VSTORE and the
* shunt gate, then the feed steps down to ifeed, a weaker tone's current, for 3 ms.
* 50 nA is above the macro's own load at 1.1 V at every corner (37.3 nA at ff_hot).
.param ifeed=50n
.param istrong=40u

* MACRO AND INPUT NETWORK
Xdut RFIN RFX VSTORE WAKE PD TUNE3 TUNE2 TUNE1 TUNE0 TRIM2 TRIM1 TRIM0 vdd 0 didwake
Vrf src 0 0
Xfix src RFIN RFX 0 dw_fixture

* HOST
* PD clears the latch for the first 20 ns, TUNE at code 8, TRIM at the middle code 4
Vdd vdd 0 {vdd}
Vpd pd_drive 0 pwl(0 {vdd} 20n {vdd} 21n 0)
Rpd pd_drive PD 1k
Vtune3 tune3_drive 0 {vdd}
Rtune3 tune3_drive TUNE3 1k
Vtune2 tune2_drive 0 0
Rtune2 tune2_drive TUNE2 1k
Vtune1 tune1_drive 0 0
Rtune1 tune1_drive TUNE1 1k
Vtune0 tune0_drive 0 0
Rtune0 tune0_drive TUNE0 1k
Vtrim2 trim2_drive 0 {vdd}
Rtrim2 trim2_drive TRIM2 1k
Vtrim1 trim1_drive 0 0
Rtrim1 trim1_drive TRIM1 1k
Vtrim0 trim0_drive 0 0
Rtrim0 trim0_drive TRIM0 1k

* HOST INPUT ON WAKE
Xload_p wake_b WAKE vdd vdd sg13_lv_pmos w=0.3u l=0.13u
Xload_n wake_b WAKE 0 0 sg13_lv_nmos w=0.15u l=0.13u

* STORAGE NODE
* The operating point holds VSTORE at 1.35 V, near the knee, through a stiff
* switch that opens at 30 ns; the feed then carries it.
Ifeed 0 VSTORE pwl(0 {istrong} 10u {istrong} 10.01u {ifeed})
Vheld held_drive 0 1.35
Vhold hold_ctl 0 pwl(0 1 30n 1 30.1n 0)
Shold held_drive VSTORE hold_ctl 0 swhold
.model swhold sw vt=0.5 vh=0.1 ron=1 roff=1e15

.option abstol=1e-15

.control
set num_threads=1
tran 100n 3m 0 1u

* UNDER THE STRONG FEED
meas tran vstore_strong_v avg v(VSTORE) from=9u to=10u
meas tran gate_strong_v avg v(xdut.xclamp.g) from=9u to=10u

* AFTER THE STEP
* The restore sink's bias (a in dw_clamp) and the detector's bias (a in dw_det)
* are gate nodes of thin-oxide tunnelling devices from VSTORE, so a fall of
* VSTORE couples them down.
meas tran restore_bias_min_v min v(xdut.xclamp.a) from=10u to=3m
meas tran det_bias_min_v min v(xdut.xdet.a) from=10u to=3m
meas tran vstore_min_v min v(VSTORE) from=10u to=3m
meas tran vstore_40us_v find v(VSTORE) at=40u
meas tran gate_40us_v find v(xdut.xclamp.g) at=40u
meas tran det_40us_v find v(xdut.DET) at=40u
meas tran vstore_end_v avg v(VSTORE) from=2.9m to=3m
meas tran gate_end_v avg v(xdut.xclamp.g) from=2.9m to=3m

* Time that VSTORE spends under 1.1 V, the sensitivity level, after the step
let under = v(VSTORE) lt 1.1
meas tran t_under integ under from=10u to=3m
let t_under_1v1_us = t_under*1e6
print t_under_1v1_us
.endc
.end
