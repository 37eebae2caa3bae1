* didwake sensitivity: storage node at {pin_dbm} dBm, code nearest 915 MHz
.include ip/didwake.spice
.include benches/fixture.spice

.param pin_dbm=-18
.param ftone=915e6
.param vstart=1.1
.param vstage={vstart}
.param vlow=1.06 vhigh=1.14
.csparam vlow={vlow}
.csparam vhigh={vhigh}
.param rfon=0
.param pin={pin_dbm}
.param amp={rfon*sqrt(8*50*1e-3*pow(10, pin/10))}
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

.save v(VSTORE) v(RFX) i(Vhold)

.control
set num_threads=1

* LOAD AT 1.1 V
* No tone, VSTORE held at 1.1 V. The armed macro's load here and the rectifier's
* zero-bias current set the sensitivity at ss_cold.
tran 20n 20u
meas tran i_hold avg i(Vhold) from=15u to=20u
let load_110_na = -i_hold*1e9
print load_110_na
destroy

* TONE FROM BELOW AND FROM ABOVE
* The output time constant is 0.2 to 1 ms at ss_cold, so a run of a few us barely
* leaves its start. Each run's slope is read once the stage nodes have settled on
* the tone, and the settled level is taken where the slope crosses zero.
alterparam rhold = 1e15
alterparam rfon = 1
alterparam vstart = $&vlow
alterparam vstage = $&vlow
reset
tran 50p 4u 0 50p
meas tran early_low avg v(VSTORE) from=2.5u to=3.25u
meas tran late_low avg v(VSTORE) from=3.25u to=4u
set early_low = "$&early_low"
set late_low = "$&late_low"
destroy

alterparam vstart = $&vhigh
alterparam vstage = $&vhigh
reset
tran 50p 4u 0 50p
meas tran early_high avg v(VSTORE) from=2.5u to=3.25u
meas tran late_high avg v(VSTORE) from=3.25u to=4u

* ZERO CROSSING OF THE SLOPE
let early_low = $early_low
let late_low = $late_low
let level_low_v = (early_low + late_low)/2
let level_high_v = (early_high + late_high)/2
let slope_low_mv_us = (late_low - early_low)*1000/0.75
let slope_high_mv_us = (late_high - early_high)*1000/0.75
print level_low_v slope_low_mv_us level_high_v slope_high_mv_us
if slope_low_mv_us <= slope_high_mv_us
  echo "sens: the slope from below does not exceed the slope from above"
  quit 1
end
let vstore_v = level_low_v + (level_high_v - level_low_v)*slope_low_mv_us/(slope_low_mv_us - slope_high_mv_us)
print vstore_v
.endc
.end
