* didwake sensitivity: storage node at {pin_dbm} dBm, code nearest 915 MHz
.include ip/didwake.spice
.include benches/fixture.spice

.param pin_dbm=-18
.param ftone=915e6
.param vstart=1.08
.param pin={pin_dbm}
.param amp={sqrt(8*50*1e-3*pow(10, pin/10))}
.param tune3=0 tune2=0 tune1=0 tune0=0

* RF SOURCE
* 50 ohm source in the fixture, 20 ns envelope edge; Vac carries the AC stimulus for the code search
Brf tone 0 V={amp*min(time/20n, 1)*sin(2*pi*ftone*time)}
Vac src tone dc 0 ac 1
Xfix src RFIN RFX 0 dw_fixture

* HOST
Vvdd vdd 0 {vdd}
Vpd pds 0 0
Rpd pds PD 1k
Vt3 t3s 0 {tune3*vdd}
Vt2 t2s 0 {tune2*vdd}
Vt1 t1s 0 {tune1*vdd}
Vt0 t0s 0 {tune0*vdd}
Rt3 t3s TUNE3 1k
Rt2 t2s TUNE2 1k
Rt1 t1s TUNE1 1k
Rt0 t0s TUNE0 1k
* middle trim code
Vtr2 tr2s 0 {vdd}
Vtr1 tr1s 0 0
Vtr0 tr0s 0 0
Rtr2 tr2s TRIM2 1k
Rtr1 tr1s TRIM1 1k
Rtr0 tr0s TRIM0 1k

* DUT
Xdut RFIN RFX VSTORE WAKE PD TUNE3 TUNE2 TUNE1 TUNE0 TRIM2 TRIM1 TRIM0 vdd 0 didwake
Cwake WAKE 0 10f

* START
* VSTORE is held at its start value for the code search, because the rectifier's
* capacitance at 1.1 V is lower than at 0 V and moves the resonance up by about
* one code. The hold is opened for the tone.
.param rhold=1
Vhold hold 0 {vstart}
Rhold hold VSTORE {rhold}
* Uniform loaded-law distribution: with bulk-tied diodes every stage drops the same.
.include benches/rect_ic.spice

* TUNING CODE
.include benches/nearest_code.spice

* At ss and 0 C the operating point falls back to a transient one, which ends
* in NaN with the default gmin of 1 pS. A gmin of 1 fS converges there.
.option gmin=1e-15

.save v(VSTORE) v(RFX)

.control
set num_threads=1

* TONE
alterparam rhold = 1e15
reset
tran 50p 10u 0 50p
meas tran vstore_start_v find v(VSTORE) at=1n
meas tran va avg v(VSTORE) from=4u to=6u
meas tran vb avg v(VSTORE) from=6u to=8u
meas tran vc avg v(VSTORE) from=8u to=10u

* FINAL VALUE
* A still-moving node is extrapolated from three windows as an exponential.
* A falling node never reads above its last window.
let d1 = vb - va
let d2 = vc - vb
let vstore_end_v = vc
let slope_pct_us = 100*d2/2/vc
let vstore_v = vc
if d1*d2 > 0
  if abs(d2) < abs(d1)
    let vfinal = vc + d2*d2/(d1 - d2)
    let vstore_v = vfinal
  end
end
if d2 < 0
  if vstore_v > vc
    let vstore_v = vc
  end
end
print vstore_end_v slope_pct_us vstore_v
.endc
.end
