* didwake production trim: settled storage node at one tuning code, {pin_dbm} dBm
.include ip/didwake.spice
.include benches/fixture.spice

.param pin_dbm=-18
.param ftone=915e6
.param vstart=0.88
.param vstage={vstart}
.param pin={pin_dbm}
.param amp={sqrt(8*50*1e-3*pow(10, pin/10))}

* TUNING CODE
* The run sets tune_code. The default of -1 reads back as -1 at the pins, and the run stops.
.param tune_code=-1
.param tune3={floor(tune_code/8)}
.param tune2={floor(tune_code/4) - 2*floor(tune_code/8)}
.param tune1={floor(tune_code/2) - 2*floor(tune_code/4)}
.param tune0={tune_code - 2*floor(tune_code/2)}

* RF SOURCE
Brf src 0 V={amp*min(time/20n, 1)*sin(2*pi*ftone*time)}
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
.include benches/rect_ic.spice

.save v(VSTORE) v(xdut.DET) v(TUNE3) v(TUNE2) v(TUNE1) v(TUNE0) v(vdd)

.control
set num_threads=1

* CODE AT THE PINS
op
let code_read = (8*v(TUNE3) + 4*v(TUNE2) + 2*v(TUNE1) + v(TUNE0))/v(vdd)
if abs(code_read - floor(code_read + 0.5)) > 0.05 | code_read < -0.05 | code_read > 15.05
  echo "trim_tune: no tuning code of 0 to 15 at the pins ($&code_read)"
  quit 1
end
let tune_code_read = floor(code_read + 0.5)
print tune_code_read
destroy

* TONE FROM 0.88 V
* Both starts lie below the trip of the middle trim code (0.997 V at tt), so that the
* slopes see the detector's load while a tone still rises towards the trip, and a level
* above the trip reads below the sens bench's. A run that starts with DET above 0.5 V stops
* the bench. A tone that lifts DET above 0.5 V within a run has tripped it, and that
* run's slope then mixes both loads (tripped_low, tripped_high).
alterparam vstart = 0.88
alterparam vstage = 0.88
reset
tran 50p 4u 0 50p
meas tran early_low avg v(VSTORE) from=2.5u to=3.25u
meas tran late_low avg v(VSTORE) from=3.25u to=4u
meas tran det_start_low_v find v(xdut.DET) at=0
meas tran det_low_v max v(xdut.DET) from=0 to=4u
if det_start_low_v > 0.5
  echo "trim_tune: the detector started tripped in the run from 0.88 V"
  quit 1
end
let tripped_low = det_low_v gt 0.5
print tripped_low
set run_low = $curplot

* TONE FROM 0.96 V
alterparam vstart = 0.96
alterparam vstage = 0.96
reset
tran 50p 4u 0 50p
meas tran early_high avg v(VSTORE) from=2.5u to=3.25u
meas tran late_high avg v(VSTORE) from=3.25u to=4u
meas tran det_start_high_v find v(xdut.DET) at=0
meas tran det_high_v max v(xdut.DET) from=0 to=4u
if det_start_high_v > 0.5
  echo "trim_tune: the detector started tripped in the run from 0.96 V"
  quit 1
end
let tripped_high = det_high_v gt 0.5
print tripped_high

* ZERO CROSSING OF THE SLOPE
let early_low = {$run_low}.early_low
let late_low = {$run_low}.late_low
let level_low_v = (early_low + late_low)/2
let level_high_v = (early_high + late_high)/2
let slope_low_mv_us = (late_low - early_low)*1000/0.75
let slope_high_mv_us = (late_high - early_high)*1000/0.75
print level_low_v slope_low_mv_us level_high_v slope_high_mv_us
if slope_low_mv_us <= slope_high_mv_us
  echo "trim_tune: the slope from below does not exceed the slope from above"
  quit 1
end
let vstore_v = level_low_v + (level_high_v - level_low_v)*slope_low_mv_us/(slope_low_mv_us - slope_high_mv_us)
print vstore_v
.endc
.end
