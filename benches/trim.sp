didwake threshold: nearest-code trim at 27 C, then the trip at the corner temperature
.include ip/didwake.spice
.include benches/fixture.spice

* MACRO AND INPUT NETWORK
Xdut RFIN RFX VSTORE WAKE PD TUNE3 TUNE2 TUNE1 TUNE0 TRIM2 TRIM1 TRIM0 vdd 0 didwake
Vrf src 0 0
Xfix src RFIN RFX 0 dw_fixture

* HOST
Vdd vdd 0 {vdd}
Vpd pd_drive 0 0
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

* STORAGE NODE RAMP
* Raised to 0.8 V in 20 us and held for 40 us, then ramped at 1 mV/us to 1.4 V, a
* window that holds the trip of every code at every corner and mismatch sample. The start is at 0 V
* because the operating point at 0.8 V fails in the rectifier at ss_cold. Each run
* stops once DET is high, since the rest of the ramp reads nothing. The trip is read on the rising ramp, so
* the Schmitt's rising branch is the one measured. The step is capped at 0.5 us
* because the default control lost the step size in the regenerative jump at tt.
Vstore store_drive 0 pwl(0 0 20u 0.8 60u 0.8 660u 1.4)
Rstore store_drive VSTORE 10k
.save v(VSTORE) v(xdut.DET) v(temp_probe) v(vdd)

* The detector runs on 0.3 to 5 nA, so the default 1 pA current tolerance is
* coarse against it. With the defaults the step collapsed at rfx during the ramp.
.option abstol=1e-15 chgtol=1e-16

* The circuit temperature as a node voltage, read once at the corner
Btemp temp_probe 0 V=temper

* NEAREST CODE AT 27 C
.include benches/trim_search.spice

.control
set num_threads=1

* TRIMMED AND MIDDLE CODE AT THE CORNER TEMPERATURE
option temp=$temp_corner
let v2 = floor(trim_code/4)*$vhost
let v1 = (floor(trim_code/2) - 2*floor(trim_code/4))*$vhost
let v0 = (trim_code - 2*floor(trim_code/2))*$vhost
alter vtrim2 dc = $&v2
alter vtrim1 dc = $&v1
alter vtrim0 dc = $&v0
stop when v(xdut.DET) > 0.8
tran 1u 660u 0 0.5u
meas tran vth_v find v(VSTORE) when v(xdut.DET)=0.5 rise=1
set vth_final = "$&vth_v"
destroy

alter vtrim2 dc = $vhost
alter vtrim1 dc = 0
alter vtrim0 dc = 0
stop when v(xdut.DET) > 0.8
tran 1u 660u 0 0.5u
meas tran vth_untrimmed_v find v(VSTORE) when v(xdut.DET)=0.5 rise=1
destroy
op
let temp_final = v(temp_probe)
let drift_mv = ($vth_final - const.vth_27c_v)*1000
print temp_final drift_mv
.endc
.end
