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
* The ramp is a DC sweep from 0 V, which follows the rising branch of the
* Schmitt. A transient ramp reads high because the stack settles slowly on its
* nA current. At 1 mV/us it read 50 mV high at tt, and the stack current is
* about 15 times lower at ss and 0 C.
* Points just past the Schmitt's fold may not converge and come back from the
* transient fallback with LIM pumped up and VSTORE pulled low. The trip is taken
* at the first point that either has DET high or has VSTORE more than 10 mV
* below the drive. Through 10 kohm the drive and VSTORE differ by under 1 mV on
* the converged points, even with the 150 nA that the macro draws at ff_hot.
Vstore store_drive 0 0
Rstore store_drive VSTORE 10k

* The regenerative jump needs more DC iterations than the default.
.option itl2=300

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
dc Vstore 0 1.6 0.002
let jump = (v(store_drive) - v(VSTORE) gt 0.01) + (v(xdut.DET) gt 0.5)
meas dc vth_v when jump=0.5 rise=1
set vth_final = "$&vth_v"
destroy

alter vtrim2 dc = $vhost
alter vtrim1 dc = 0
alter vtrim0 dc = 0
dc Vstore 0 1.6 0.002
let jump = (v(store_drive) - v(VSTORE) gt 0.01) + (v(xdut.DET) gt 0.5)
meas dc vth_untrimmed_v when jump=0.5 rise=1
destroy
op
let temp_final = v(temp_probe)
let drift_mv = ($vth_final - const.vth_27c_v)*1000
print temp_final drift_mv
.endc
.end
