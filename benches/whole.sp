* didwake whole circuit: a {pin_dbm} dBm tone raises WAKE, and PD clears it
.include ip/didwake.spice
.include benches/fixture.spice

.param pin_dbm=-18
.param ftone=915e6
.param rfon=0
.param pin={pin_dbm}
.param amp={rfon*sqrt(8*50*1e-3*pow(10, pin/10))}
.param tune3=0 tune2=0 tune1=0 tune0=0
.param trim2=1 trim1=0 trim0=0
.param vstart=0.95
.param rforce=10k
.param pdon=0
.param treset=20u

* RF SOURCE
Brf tone 0 V={amp*min(time/20n, 1)*sin(2*pi*ftone*time)}
Vac src tone dc 0 ac 1
Xfix src RFIN RFX 0 dw_fixture

* STORAGE NODE FORCING
* Holds VSTORE at 1.0 V for the code search and ramps it for the trim search.
* It is opened to 1e15 ohm for the tone.
Vforce force 0 pwl(0 1.0 10u 1.0 20u 0.8 420u 1.2)
Rforce force VSTORE {rforce}

* HOST
Vvdd vdd 0 {vdd}
* The host resets the macro with PD at the start, and raises PD again 2 us
* after it sees WAKE. Both edges take 1 ns.
Vreset reset 0 pwl(0 1 {treset} 1 {treset+1n} 0)
Btimer 0 elapsed I=pdon*(v(hin) < 0.5*v(vdd) ? 1u : 0)
Ctimer elapsed 0 1p
Rtimer elapsed 0 1e12
Bpd pds 0 V=v(vdd)*min(max((v(elapsed) - 2)*1000 + v(reset), 0), 1)
Rpd pds PD 1k
Vt3 t3s 0 {tune3*vdd}
Vt2 t2s 0 {tune2*vdd}
Vt1 t1s 0 {tune1*vdd}
Vt0 t0s 0 {tune0*vdd}
Rt3 t3s TUNE3 1k
Rt2 t2s TUNE2 1k
Rt1 t1s TUNE1 1k
Rt0 t0s TUNE0 1k
Vtr2 tr2s 0 {trim2*vdd}
Vtr1 tr1s 0 {trim1*vdd}
Vtr0 tr0s 0 {trim0*vdd}
Rtr2 tr2s TRIM2 1k
Rtr1 tr1s TRIM1 1k
Rtr0 tr0s TRIM0 1k

* DUT
Xdw RFIN RFX VSTORE WAKE PD TUNE3 TUNE2 TUNE1 TUNE0 TRIM2 TRIM1 TRIM0 vdd 0 didwake
* START AND TUNING CODE
.include benches/rect_ic.spice
.include benches/nearest_code.spice

* host input
Xhp hin WAKE vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xhn hin WAKE 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1

.control
set num_threads=1
let tune_code = best_code
let f_res_mhz = best_f/1e6
print tune_code f_res_mhz

* TRIM AT THE CORNER, NEAREST CODE
* The forcing ramp runs at 1 mV/us, so the detector delay adds under 5 mV.
let best_trim = -1
let best_err = 1
let vth = 0
let code = 0
while code < 8
  let b2 = floor(code/4)
  let b1 = floor(code/2) - 2*b2
  let b0 = code - 4*b2 - 2*b1
  alterparam trim2 = $&b2
  alterparam trim1 = $&b1
  alterparam trim0 = $&b0
  alterparam pdon = 0
  reset
  save v(VSTORE) v(WAKE) v(vdd)
  tran 200n 420u
  let twake = -1
  let vtrip = 0
  meas tran vhost avg v(vdd) from=0 to=10u
  let half = vhost/2
  meas tran twake when v(WAKE)=half rise=1
  meas tran vtrip find v(VSTORE) at=twake
  let err = abs(vtrip - 1.0)
  if twake < 0
    let err = 1
  end
  if err < best_err
    let best_err = err
    let best_trim = code
    let vth = vtrip
  end
  destroy
  let code = code + 1
end
if best_trim < 0
  echo "whole: the detector never tripped during the trim ramps"
  quit 1
end
let trim_code = best_trim
let vth_v = vth
print trim_code vth_v

* TONE FROM JUST BELOW THE TRIP
let b2 = floor(best_trim/4)
let b1 = floor(best_trim/2) - 2*b2
let b0 = best_trim - 4*b2 - 2*b1
alterparam trim2 = $&b2
alterparam trim1 = $&b1
alterparam trim0 = $&b0
let vs = vth - 0.03
alterparam vstart = $&vs
alterparam rforce = 1e15
alterparam rfon = 1
alterparam pdon = 1
alterparam treset = 20n
reset
save v(VSTORE) v(WAKE) v(vdd) v(PD)
tran 50p 16u 0 50p
meas tran vstore_start_v find v(VSTORE) at=1n
meas tran vhost avg v(vdd) from=0 to=1u
meas tran wake_peak_v max v(WAKE)
meas tran wake_end_v avg v(WAKE) from=15u to=16u
meas tran pd_end_v avg v(PD) from=15u to=16u
meas tran vstore_peak_v max v(VSTORE)
let t_wake_us = -1
let twake = -1
let level = 0.9*vhost
meas tran twake when v(WAKE)=level rise=1
if twake > 0
  let t_wake_us = twake*1e6
end
let wake_ok = 0
if wake_peak_v > level
  if wake_end_v < 0.1*vhost
    if pd_end_v > 0.9*vhost
      let wake_ok = 1
    end
  end
end
print t_wake_us wake_peak_v wake_end_v vstore_peak_v wake_ok
.endc
.end
