* didwake whole circuit: a {pin_dbm} dBm tone raises WAKE, and PD clears it
.include ip/didwake.spice
.include benches/fixture.spice

.param pin_dbm=-18
.param pin={pin_dbm}
.param ftone=915e6
.param rfon=0
.param amp={rfon*sqrt(8*50*1e-3*pow(10, pin/10))}
.param tune3=0 tune2=0 tune1=0 tune0=0
.param trim2=1 trim1=0 trim0=0
.param vstart=1.0
.param vstage={vstart}
.param vstep={vstart}
.param rstore=10k
.param pdon=0

* MACRO AND TONE
Xdut RFIN RFX VSTORE WAKE PD TUNE3 TUNE2 TUNE1 TUNE0 TRIM2 TRIM1 TRIM0 vdd 0 didwake
Brf tone 0 V={amp*min(time/20n, 1)*sin(2*pi*ftone*time)}
Vac src tone dc 0 ac 1
Xfix src RFIN RFX 0 dw_fixture

* STORAGE DRIVE
* One piecewise-linear drive with four points serves three runs. By default it
* holds VSTORE at 1.0 V for the code search. For the trim search it is the ramp
* of the threshold bench: 0 to 0.8 V in 20 us, held for 40 us, then 1 mV/us
* to 1.4 V. It is opened to 1e15 ohm for the tone.
.param va={vstart} ta=26n vb={vstart} tb=27n vc={vstep} tc=1 vd={vstep}
Vstore store_drive 0 pwl(0 {va} {ta} {vb} {tb} {vc} {tc} {vd})
Rstore store_drive VSTORE {rstore}

* TONE START
* The tone starts with VSTORE at the trip + 25 mV, because rising through the trip
* on the tone alone takes 50 to 250 us at ss_cold. The operating point is taken
* there, with the stage nodes on that level's distribution (.ic) and the bias node
* a settled. A step from below the trip couples into a through the oxide of Xlk
* and lifts the bias for tens of us.
* The comparator node c is held low in the operating point, so the detector
* starts un-tripped. Above the trip the operating point has no such state of its
* own, and 30 mV below it, inside the Schmitt's hysteresis band, it once landed
* tripped at ss_cold. c is at 0 V at the start of the trim ramps anyway.
* The switch holds VSTORE through the host's reset pulse, which would otherwise
* discharge it by 80 mV, and opens at 36 ns.
Vhold hold 0 pwl(0 {pdon} 35n {pdon} 36n 0)
Shold store_drive VSTORE hold 0 store_hold
.model store_hold sw vt=0.5 vh=0 ron=100 roff=1e15
.ic v(xdut.xdet.c)=0

* HOST
Vdd vdd 0 {vdd}
* The host resets the macro with PD for 20 ns at the start, and raises PD again
* 1 us after it sees WAKE. Both edges take 1 ns. The timer keeps running once
* started, since WAKE falls as soon as PD rises.
* The timer is enabled only after the reset pulse. Its hold term would
* otherwise give the operating point a second solution with the timer run out
* and PD high from the start.
Vreset reset 0 pwl(0 1 20n 1 21n 0)
Btimer 0 elapsed I=pdon*(time > 30n ? (((v(wake_b) < 0.5*v(vdd)) || (v(elapsed) > 0.5)) ? 1u : 0) : 0)
Ctimer elapsed 0 1p
Rtimer elapsed 0 1e12
Bpd pd_drive 0 V=v(vdd)*min(max((v(elapsed) - 1)*1000, 0) + pdon*v(reset), 1)
Rpd pd_drive PD 1k
Vtune3 tune3_drive 0 {tune3*vdd}
Rtune3 tune3_drive TUNE3 1k
Vtune2 tune2_drive 0 {tune2*vdd}
Rtune2 tune2_drive TUNE2 1k
Vtune1 tune1_drive 0 {tune1*vdd}
Rtune1 tune1_drive TUNE1 1k
Vtune0 tune0_drive 0 {tune0*vdd}
Rtune0 tune0_drive TUNE0 1k
Vtrim2 trim2_drive 0 {trim2*vdd}
Rtrim2 trim2_drive TRIM2 1k
Vtrim1 trim1_drive 0 {trim1*vdd}
Rtrim1 trim1_drive TRIM1 1k
Vtrim0 trim0_drive 0 {trim0*vdd}
Rtrim0 trim0_drive TRIM0 1k

* HOST INPUT ON WAKE
Xload_p wake_b WAKE vdd vdd sg13_lv_pmos w=0.3u l=0.13u
Xload_n wake_b WAKE 0 0 sg13_lv_nmos w=0.15u l=0.13u

.option itl2=300
Btemp temp_probe 0 V=temper

* START, TUNING CODE AND TRIM
.include benches/rect_ic.spice
.include benches/nearest_code.spice
.control
* the threshold bench's ramp, with the stage nodes from VSTORE at 0 V
alterparam va = 0
alterparam ta = 20u
alterparam vb = 0.8
alterparam tb = 60u
alterparam vc = 0.8
alterparam tc = 660u
alterparam vd = 1.4
alterparam vstart = 0
alterparam vstage = 0
reset
* The detector runs on 0.3 to 5 nA, so the trip ramps use the threshold bench's
* tolerances; the tone goes back to the defaults.
option abstol=1e-15 chgtol=1e-16
.endc
.include benches/trim_search.spice

.control
set num_threads=1
let tune_code = best_code
let f_res_mhz = best_f/1e6
print tune_code f_res_mhz

* THRESHOLD AT THE CORNER TEMPERATURE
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
set vth_corner = "$&vth_v"
destroy

* TONE FROM 25 MV ABOVE THE TRIP
let b2 = floor(trim_code/4)
let b1 = floor(trim_code/2) - 2*b2
let b0 = trim_code - 4*b2 - 2*b1
alterparam trim2 = $&b2
alterparam trim1 = $&b1
alterparam trim0 = $&b0
let vu = $vth_corner + 0.025
set vu = "$&vu"
alterparam vstart = $&vu
alterparam vstage = $&vu
alterparam va = $&vu
alterparam vb = $&vu
alterparam vc = $&vu
alterparam tc = 1
alterparam vd = $&vu
alterparam rstore = 1e15
alterparam rfon = 1
alterparam pdon = 1
reset
delete all
option abstol=1e-12 chgtol=1e-14
save v(VSTORE) v(WAKE) v(vdd) v(PD) v(elapsed) v(xdut.xdet.a)
save v(xdut.xrect.o1) v(xdut.xrect.o8) v(xdut.xrect.o15)

* The cold code search leaves optran with gmin and source stepping off and a 2 s
* transient start in 1 ms steps, and reset keeps them. That start cannot follow
* the tone, and it holds no .ic value, so it is set back to the default.
optran 1 1 1 100n 10u 0

* START AT 40 NS
* The run pauses at 40 ns, where node values are averaged over one tone period.
* A node more than 50 mV under its start, or node a 50 mV off its own, means that
* the run lost its start, so the bench stops there rather than report the circuit.
stop when time > 40n
tran 50p 20u 0 50p
let tperiod = 1/915e6
let tfrom = 40n - tperiod
set tfrom = "$&tfrom"
let vstore_start_v = $vu
meas tran vstore_40ns_v avg v(VSTORE) from=$tfrom to=40n
meas tran det_bias_start_v find v(xdut.xdet.a) at=0
meas tran det_bias_40ns_v avg v(xdut.xdet.a) from=$tfrom to=40n
let o1_start_v = $vu*1/16
let o8_start_v = $vu*8/16
let o15_start_v = $vu*15/16
meas tran o1_40ns_v avg v(xdut.xrect.o1) from=$tfrom to=40n
meas tran o8_40ns_v avg v(xdut.xrect.o8) from=$tfrom to=40n
meas tran o15_40ns_v avg v(xdut.xrect.o15) from=$tfrom to=40n
print vstore_start_v vstore_40ns_v det_bias_start_v det_bias_40ns_v
print o1_start_v o1_40ns_v o8_start_v o8_40ns_v o15_start_v o15_40ns_v
let start_lost = 0
if vstore_40ns_v < vstore_start_v - 0.05
  let start_lost = 1
end
if o1_40ns_v < o1_start_v - 0.05
  let start_lost = 1
end
if o8_40ns_v < o8_start_v - 0.05
  let start_lost = 1
end
if o15_40ns_v < o15_start_v - 0.05
  let start_lost = 1
end
if abs(det_bias_40ns_v - det_bias_start_v) > 0.05
  let start_lost = 1
end
if start_lost > 0
  echo "whole: the tone run left its start"
  quit 1
end

* The run goes on to 0.5 us after the host has raised PD, which is 1.5 us after
* WAKE, since nothing is left to see. The end values are read over its last 0.3 us.
* Without WAKE it runs the whole 20 us.
delete all
stop when v(elapsed) > 1.5
resume
let tend = time[length(time) - 1]
let tlast = tend - 0.3u
set tend = "$&tend"
set tlast = "$&tlast"

* WAKE AND PD
meas tran vhost_v avg v(vdd) from=0 to=1u
meas tran wake_reset_v find v(WAKE) at=30n
meas tran wake_peak_v max v(WAKE) from=30n to=$tend
meas tran wake_end_v avg v(WAKE) from=$tlast to=$tend
meas tran pd_end_v avg v(PD) from=$tlast to=$tend
meas tran vstore_peak_v max v(VSTORE)
let t_wake_us = -1
let twake = -1
let level = 0.9*vhost_v
meas tran twake when v(WAKE)=level rise=1
if twake > 0
  let t_wake_us = twake*1e6
end
* WAKE counts only once the reset pulse has cleared it.
let wake_ok = 0
if wake_reset_v < 0.1*vhost_v
  if wake_peak_v > level
    if wake_end_v < 0.1*vhost_v
      if pd_end_v > 0.9*vhost_v
        let wake_ok = 1
      end
    end
  end
end
print t_wake_us wake_reset_v wake_peak_v wake_end_v vstore_peak_v wake_ok
.endc
.end
