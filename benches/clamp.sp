didwake limiter: storage node under a {pin_dbm} dBm tone, from 0 V, from the knee and after PD
.include ip/didwake.spice
.include benches/fixture.spice

.param pin_dbm=0
.param ftone=915e6
.param tune3=0 tune2=0 tune1=0 tune0=0
.param vknee=1.1
.param hold=1
.param keep=1
.param sweep=0
.param rfon=0
.param pdpulse=0
.param pdlen=20n

* RF SOURCE
* 50 ohm source in the fixture, 20 ns envelope edge. Vac carries the AC stimulus
* for the code search.
Brf tone 0 V={rfon*sqrt(8*50*1e-3*pow(10,pin_dbm/10))*min(time/20n,1)*sin(2*pi*ftone*time)}
Vac src tone dc 0 ac 1
Xfix src RFIN RFX 0 dw_fixture

* HOST
* TRIM at the middle code 4, TUNE from the code search. The level shifter's latch
* has no unique DC state, so the host clears it with PD for the first 20 ns of each
* transient (pdlen, 200 ns in the PD release). PD also closes the detune switch, so
* it stays low for the code search.
Vdd vdd 0 {vdd}
Vpd pd_drive 0 pwl(0 {vdd*pdpulse} {pdlen} {vdd*pdpulse} {pdlen + 1n} 0)
Rpd pd_drive PD 1k
Vtune3 tune3_drive 0 {tune3*vdd}
Rtune3 tune3_drive TUNE3 1k
Vtune2 tune2_drive 0 {tune2*vdd}
Rtune2 tune2_drive TUNE2 1k
Vtune1 tune1_drive 0 {tune1*vdd}
Rtune1 tune1_drive TUNE1 1k
Vtune0 tune0_drive 0 {tune0*vdd}
Rtune0 tune0_drive TUNE0 1k
Vtrim2 trim2_drive 0 {vdd}
Rtrim2 trim2_drive TRIM2 1k
Vtrim1 trim1_drive 0 0
Rtrim1 trim1_drive TRIM1 1k
Vtrim0 trim0_drive 0 0
Rtrim0 trim0_drive TRIM0 1k

* DUT
Xdut RFIN RFX VSTORE WAKE PD TUNE3 TUNE2 TUNE1 TUNE0 TRIM2 TRIM1 TRIM0 vdd 0 didwake
Xload_p wake_b WAKE vdd vdd sg13_lv_pmos w=0.3u l=0.13u
Xload_n wake_b WAKE 0 0 sg13_lv_nmos w=0.15u l=0.13u

* KNEE START
* With hold set, the operating point has VSTORE at vknee, LIM and the stack
* settled there, and the switch opens 1 ns into the run unless keep is set.
* The drive then ramps by sweep over 1 ms. The code search holds VSTORE at 1.1 V,
* the working level of the rectifier's capacitance, as the sensitivity bench does.
* The tone is off there, because a transient operating point runs its sources.
Vknee knee_drive 0 pwl(0 {vknee} 10u {vknee} 100.01m {vknee + sweep})
Vhold hold_ctl 0 pwl(0 {hold} 1n {hold} 1.1n {keep})
Shold knee_drive VSTORE hold_ctl 0 swhold
.model swhold sw vt=0.5 vh=0.1 ron=1 roff=1e15

* SEARCH HOLD
* 1 ohm beside the switch during the code search only. With the switch alone the
* cold operating point at ss_cold failed from the second code on once the
* rectifier had 15 um diodes.
.param rsearch=1
Rsearch knee_drive VSTORE {rsearch}

* START
* The rectifier's stages start on the loaded-law distribution of VSTORE's start.
* The code search's cold operating point starts from these values too, and it
* fails at 0 C unless they agree with the held 1.1 V and the switch is stiff.
.param vstart=1.1
.param vstage=1.1
.include benches/rect_ic.spice

* TUNING CODE
.include benches/nearest_code.spice

* DEVICE NODES
* The terminals of every thin-oxide MOS of dw_clamp and of the rectifier's first
* and last stage are saved, with a named ground for the VSS terminals.
Vgnd gnd_ref 0 0
.save v(VSTORE) v(knee_drive) v(RFX) v(WAKE) v(vdd) v(PD) v(gnd_ref) v(xdut.lim)
+ v(xdut.xrect.a1) v(xdut.xrect.o1) v(xdut.xrect.a16) v(xdut.xrect.o15) v(xdut.xrect.o16) i(Vknee)
+ v(xdut.xclamp.r) v(xdut.xclamp.sp) v(xdut.xclamp.g) v(xdut.xclamp.a) v(xdut.xclamp.dt)
+ v(xdut.xclamp.k1) v(xdut.xclamp.k2) v(xdut.xclamp.k3) v(xdut.xclamp.k4) v(xdut.xclamp.k5)
+ v(xdut.xclamp.k6) v(xdut.xclamp.k7) v(xdut.xclamp.k8) v(xdut.xclamp.k9) v(xdut.xclamp.k10)

.control
set num_threads=1

* THIN-OXIDE DEVICES
* Drain, gate and source of each device, in the order of the names. Every run
* appends each device's largest |Vgs|, |Vgd| or |Vds| to its own list.
set devices = ( xf xfl xrc xpd xd1 xd2 xd3 xd4 xd5 xd6 xd7 xd8 xd9 xd10 xd11 xlk xna xnr xdt xd1a xd1b xd16a xd16b )
set drains = ( vstore xdut.xclamp.r gnd_ref xdut.xclamp.sp xdut.xclamp.g xdut.xclamp.k1 xdut.xclamp.k2 xdut.xclamp.k3 xdut.xclamp.k4 xdut.xclamp.k5 xdut.xclamp.k6 xdut.xclamp.k7 xdut.xclamp.k8 xdut.xclamp.k9 xdut.xclamp.k10 vstore xdut.xclamp.a xdut.xclamp.g xdut.xclamp.dt gnd_ref xdut.xrect.a1 xdut.xrect.o15 xdut.xrect.a16 )
set gates = ( xdut.lim gnd_ref xdut.lim xdut.xclamp.sp xdut.xclamp.g xdut.xclamp.k1 xdut.xclamp.k2 xdut.xclamp.k3 xdut.xclamp.k4 xdut.xclamp.k5 xdut.xclamp.k6 xdut.xclamp.k7 xdut.xclamp.k8 xdut.xclamp.k9 xdut.xclamp.k10 xdut.xclamp.a xdut.xclamp.a xdut.xclamp.a pd gnd_ref xdut.xrect.a1 xdut.xrect.o15 xdut.xrect.a16 )
set sources = ( xdut.xclamp.r gnd_ref xdut.xclamp.r vstore xdut.xclamp.k1 xdut.xclamp.k2 xdut.xclamp.k3 xdut.xclamp.k4 xdut.xclamp.k5 xdut.xclamp.k6 xdut.xclamp.k7 xdut.xclamp.k8 xdut.xclamp.k9 xdut.xclamp.k10 gnd_ref vstore gnd_ref gnd_ref gnd_ref xdut.xrect.a1 xdut.xrect.o1 xdut.xrect.a16 xdut.xrect.o16 )

* KNEE
* The knee is where the limiter sinks 10 nA above the load at 1.15 V. The load is
* taken above the trip, because the detector's own current rises where it trips
* near 1.0 V, and at tt that rise alone read as a knee of 1.01 V. VSTORE is ramped
* with no tone from 1.1 to 1.6 V over 100 ms, from the stage nodes' start values.
* A DC sweep had no operating point at ss_cold, where Newton fails on the
* rectifier's pump nodes unless .ic holds them. At ss_cold the sense nodes move on
* pA, so a 1 ms ramp coupled the reference up by 0.16 V and read no knee below
* 1.6 V, and 20 ms read 1.43 V; 100 ms reads within 20 mV of a DC sweep of the
* limiter alone. The store's charging current, 0.01 nA here, drops out of the
* difference.
alterparam rsearch = 1e15
alterparam sweep = 0.5
alterparam rfon = 0
alterparam pdpulse = 1
alterparam vstart = 1.1
alterparam vstage = 1.1
reset
tran 100u 100.01m 0 100u
let isink = -i(Vknee)
let vdrive = v(knee_drive)
meas tran iload find isink when vdrive=1.15
let ilimit = isink - iload
meas tran t_load when vdrive=1.15
meas tran t_knee when ilimit=1e-8 rise=1 from=t_load
meas tran knee_v find vdrive at=t_knee
meas tran i_sink_110 avg isink from=2u to=9u
meas tran i_sink_145 find isink when vdrive=1.45
let i_sink_110_na = i_sink_110*1e9
let i_sink_145_ua = i_sink_145*1e6
print knee_v i_sink_110_na i_sink_145_ua
set knee = "$&knee_v"
destroy

* FROM 0 V
* The tone must also wake the host from here, because a limiter that holds
* VSTORE under the trip would meet the storage-node row and never wake the radio.
alterparam hold = 0
alterparam keep = 0
alterparam sweep = 0
alterparam rfon = 1
alterparam vstart = 0
alterparam vstage = 0
reset
tran 50p 4u 0 50p
meas tran vmax_zero max v(VSTORE)
meas tran vend_zero avg v(VSTORE) from=3.5u to=4u
meas tran wake_reset_v find v(WAKE) at=30n
meas tran wake_end_v avg v(WAKE) from=3.9u to=4u
meas tran vhost avg v(vdd) from=0 to=1u
set vhost = "$&vhost"
let wake_ok = 0
if wake_reset_v < 0.1*$vhost
  if wake_end_v > 0.9*$vhost
    let wake_ok = 1
  end
end
let twake = -1
let wake_level = 0.9*$vhost
meas tran twake when v(WAKE)=wake_level rise=1
let t_wake_zero_us = twake*1e6
print vend_zero wake_reset_v wake_end_v t_wake_zero_us
set wake_ok = "$&wake_ok"
meas tran rfx_zero max v(RFX)
meas tran rfx_zero_min min v(RFX)
meas tran gate_zero max v(xdut.xclamp.g)
set stress = ( )
set dlist = ( $drains )
set glist = ( $gates )
set slist = ( $sources )
foreach dev $devices
  set dnode = $dlist[1]
  set gnode = $glist[1]
  set snode = $slist[1]
  shift dlist
  shift glist
  shift slist
  let vox = max(max(vecmax(abs(v($gnode) - v($snode))), vecmax(abs(v($gnode) - v($dnode)))), vecmax(abs(v($dnode) - v($snode))))
  set stress = ( $stress $&vox )
end
set stress_zero = ( $stress )
set vmax_zero = "$&vmax_zero"
set rfx_zero = "$&rfx_zero"
set rfx_zero_min = "$&rfx_zero_min"
set gate_zero = "$&gate_zero"
destroy

* FROM THE KNEE
alterparam hold = 1
alterparam vknee = $knee
alterparam vstart = $knee
alterparam vstage = $knee
reset
tran 50p 2u 0 50p
meas tran vmax_knee max v(VSTORE) from=1n
meas tran vend_knee avg v(VSTORE) from=1.5u to=2u
meas tran vtop_knee max v(VSTORE) from=1u to=2u
meas tran vbot_knee min v(VSTORE) from=1u to=2u
meas tran rfx_knee max v(RFX)
meas tran rfx_knee_min min v(RFX)
meas tran gate_knee max v(xdut.xclamp.g)
set stress = ( )
set dlist = ( $drains )
set glist = ( $gates )
set slist = ( $sources )
foreach dev $devices
  set dnode = $dlist[1]
  set gnode = $glist[1]
  set snode = $slist[1]
  shift dlist
  shift glist
  shift slist
  let vox = max(max(vecmax(abs(v($gnode) - v($snode))), vecmax(abs(v($gnode) - v($dnode)))), vecmax(abs(v($dnode) - v($snode))))
  set stress = ( $stress $&vox )
end
set stress_knee = ( $stress )
let vstore_pp_mv = (vtop_knee - vbot_knee)*1000
set vstore_pp_mv = "$&vstore_pp_mv"
set vmax_knee = "$&vmax_knee"
set rfx_knee = "$&rfx_knee"
set rfx_knee_min = "$&rfx_knee_min"
set gate_knee = "$&gate_knee"
destroy

* PD RELEASE
* The host holds PD for 200 ns with the tone already on, so the input is detuned
* and WAKE cleared, from VSTORE at 0.9 V, under the trip at every corner, with the
* stage nodes on its distribution. WAKE must rise after the release. A start at
* 0.6 V had no operating point at ss_cold.
alterparam hold = 1
alterparam keep = 0
alterparam vknee = 0.9
alterparam vstart = 0.9
alterparam vstage = 0.9
alterparam pdlen = 200n
reset
tran 50p 1.2u 0 50p
meas tran vmax_pd max v(VSTORE) from=1n
meas tran wake_pd_v find v(WAKE) at=190n
meas tran wake_pd_end_v avg v(WAKE) from=1.1u to=1.2u
meas tran rfx_pd max v(RFX)
meas tran rfx_pd_min min v(RFX)
meas tran gate_pd max v(xdut.xclamp.g)
let wake_pd_ok = 0
if wake_pd_v < 0.1*$vhost
  if wake_pd_end_v > 0.9*$vhost
    let wake_pd_ok = 1
  end
end
let twake = -1
let wake_level = 0.9*$vhost
meas tran twake when v(WAKE)=wake_level rise=1 from=200n
let t_wake_pd_us = -1
if twake > 0
  let t_wake_pd_us = (twake - 200n)*1e6
end
print vmax_pd wake_pd_v wake_pd_end_v t_wake_pd_us
set stress = ( )
set dlist = ( $drains )
set glist = ( $gates )
set slist = ( $sources )
foreach dev $devices
  set dnode = $dlist[1]
  set gnode = $glist[1]
  set snode = $slist[1]
  shift dlist
  shift glist
  shift slist
  let vox = max(max(vecmax(abs(v($gnode) - v($snode))), vecmax(abs(v($gnode) - v($dnode)))), vecmax(abs(v($dnode) - v($snode))))
  set stress = ( $stress $&vox )
end
set stress_pd = ( $stress )

* FIGURES
let vstore_max_v = max(max($vmax_zero, $vmax_knee), vmax_pd)
let vstore_pp_mv = $vstore_pp_mv
let rfx_peak_v = max(max(max($rfx_zero, -$rfx_zero_min), max($rfx_knee, -$rfx_knee_min)), max(rfx_pd, -rfx_pd_min))
let gate_max_v = max(max($gate_zero, $gate_knee), gate_pd)
let wake_ok = $wake_ok
let vox_max_v = 0
set list_zero = ( $stress_zero )
set list_knee = ( $stress_knee )
set list_pd = ( $stress_pd )
foreach dev $devices
  let vox = max(max($list_zero[1], $list_knee[1]), $list_pd[1])
  shift list_zero
  shift list_knee
  shift list_pd
  echo "vox_{$dev}_v = $&vox"
  let vox_max_v = max(vox_max_v, vox)
end
print vstore_max_v vstore_pp_mv rfx_peak_v gate_max_v vox_max_v wake_ok wake_pd_ok
.endc
.end
