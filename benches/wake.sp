didwake wake time: WAKE after the storage node passes the threshold by 20 mV
.include ip/didwake.spice
.include benches/fixture.spice

.param vstart=0.6 vlow=0.8 vhigh=1.2 tstep=40u tedge=2m

* MACRO AND INPUT NETWORK
Xdut rfin rfx vstore wake pd tune3 tune2 tune1 tune0 trim2 trim1 trim0 vdd 0 didwake
Vrf src 0 0
Xfix src rfin rfx 0 dw_fixture

* HOST SUPPLY AND INPUTS
Vdd vdd 0 {vdd}
Vpd pd_drive 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
Rpd pd_drive pd 1k
Vtune3 tune3_drive 0 {vdd}
Rtune3 tune3_drive tune3 1k
Vtune2 tune2_drive 0 0
Rtune2 tune2_drive tune2 1k
Vtune1 tune1_drive 0 0
Rtune1 tune1_drive tune1 1k
Vtune0 tune0_drive 0 0
Rtune0 tune0_drive tune0 1k
Vtrim2 trim2_drive 0 {vdd}
Rtrim2 trim2_drive trim2 1k
Vtrim1 trim1_drive 0 0
Rtrim1 trim1_drive trim1 1k
Vtrim0 trim0_drive 0 0
Rtrim0 trim0_drive trim0 1k

* HOST INPUT ON WAKE
Vhost vhost 0 {vdd}
Xload_p wake_b wake vhost vhost sg13_lv_pmos w=0.3u l=0.13u
Xload_n wake_b wake 0 0 sg13_lv_nmos w=0.15u l=0.13u

* STORAGE NODE DRIVE
* Starts at 0.6 V, reaches vlow at 20 us and holds it until tstep, then moves to
* vhigh over tedge. The start is below the hysteresis band because an operating
* point taken inside it came up with DET high at ff_hot, which set WAKE at once.
Vstore store_drive 0 pwl(0 {vstart} 20u {vlow} {tstep} {vlow} {tstep+tedge} {vhigh})
Rstore store_drive vstore 10k

* The detector runs on 0.3 to 5 nA, so abstol is set below the default 1 pA.
* Each ramp stops once WAKE is high. At ff_hot the fine ramp lost its step at rfin about
* 20 us after WAKE rose, which voided the run.
.option abstol=1e-15 chgtol=1e-16

.control
set num_threads=1
save v(vstore) v(wake) v(vdd)

* COARSE THRESHOLD
* 0.5 mV/us from 0.7 V to 1.4 V
alterparam vlow=0.7
alterparam vhigh=1.4
alterparam tstep=40u
alterparam tedge=1.4m
reset
stop when v(wake) > 1.0
tran 200n 1.47m
delete all
let wake_ratio = v(wake) / v(vdd)
meas tran t_coarse when wake_ratio=0.5 rise=1 td=5u
meas tran vth_coarse find v(vstore) at=t_coarse

* FINE THRESHOLD
* 20 uV/us, so a detector delay of 100 us adds only 2 mV
let fine_low = vth_coarse - 0.06
let fine_high = vth_coarse + 0.02
alterparam vlow=$&fine_low
alterparam vhigh=$&fine_high
alterparam tstep=100u
alterparam tedge=4m
reset
stop when v(wake) > 1.0
tran 200n 4.1m
delete all
let wake_ratio = v(wake) / v(vdd)
meas tran t_trip when wake_ratio=0.5 rise=1 td=5u
meas tran vth_v find v(vstore) at=t_trip

* STEP FROM 50 MV BELOW TO 20 MV ABOVE
let step_low = vth_v - 0.05
let step_high = vth_v + 0.02
alterparam vlow=$&step_low
alterparam vhigh=$&step_high
alterparam tstep=200u
alterparam tedge=100n
reset
tran 20n 300u
meas tran wake_low_v max v(wake) from=5u to=200u
* The time is counted from the end of the drive's edge. VSTORE lags it by 20 ns (10 kohm and the
* storage cap), so the figure is slightly longer than from VSTORE itself reaching the level.
let wake_ratio = v(wake) / v(vdd)
meas tran t_valid when wake_ratio=0.9 rise=1 td=200.1u
let t_us = (t_valid - 200.1u) * 1e6
print t_us
.endc
.end
