tune_drive: bank gate levels across TUNE edges
.param vdd=1.2

* HOST SUPPLY AND CODES
* Edge run (rise=0, edges=1): VDD up from the start, code 0 until 50 us, 15 until 600 us,
* 7 until 1100 us, then 8.
* Start-up run (rise=1, edges=0): VDD and the pins at code 15 ramp from 0 V between 10 and
* 20 us. The DC values are the final state that the start-up run is read against.
.param rise=0 edges=1
Vvdd vdd 0 dc {vdd} pwl(0 {vdd*(1-rise)} 10u {vdd*(1-rise)} 20u {vdd})
Vtune3 tune3_drive 0 dc {vdd} pwl(0 0 10u 0 20u {vdd*(1-edges)} 50u {vdd*(1-edges)} 50.001u {vdd}
+ 600u {vdd} 600.001u {vdd*(1-edges)} 1100u {vdd*(1-edges)} 1100.001u {vdd})
Vtune2 tune2_drive 0 dc {vdd} pwl(0 0 10u 0 20u {vdd*(1-edges)} 50u {vdd*(1-edges)} 50.001u {vdd}
+ 1100u {vdd} 1100.001u {vdd*(1-edges)})
Vtune1 tune1_drive 0 dc {vdd} pwl(0 0 10u 0 20u {vdd*(1-edges)} 50u {vdd*(1-edges)} 50.001u {vdd}
+ 1100u {vdd} 1100.001u {vdd*(1-edges)})
Vtune0 tune0_drive 0 dc {vdd} pwl(0 0 10u 0 20u {vdd*(1-edges)} 50u {vdd*(1-edges)} 50.001u {vdd}
+ 1100u {vdd} 1100.001u {vdd*(1-edges)})
Rtune3 tune3_drive tune3 1k
Rtune2 tune2_drive tune2 1k
Rtune1 tune1_drive tune1 1k
Rtune0 tune0_drive tune0 1k

* BANK
* RF nodes held at DC by the coil in the macro; here RFIN and RFX sit at VSS.
Xtune 0 0 tune3 tune2 tune1 tune0 vdd 0 dw_tune

* The drive runs on pA at ss_cold, below the default gmin of 1 pS.
.option gmin=1e-15
.save v(vdd) v(xtune.gate3) v(xtune.gate2) v(xtune.gate1) v(xtune.gate0) i(vvdd) i(vtune3) i(vtune2) i(vtune1) i(vtune0)

.control
set num_threads=1
tran 50n 1600u

* DRIVE CURRENT AT CODE 0
meas tran idrive avg i(vvdd) from=40u to=49u
let i_drive_code0_na = -1e9*idrive
echo i_drive_code0_na = $&i_drive_code0_na

* TUNE PINS AT CODE 15
let itune = -(i(vtune3) + i(vtune2) + i(vtune1) + i(vtune0))
meas tran itune15 avg itune from=500u to=590u
let i_tune_pins_na = 1e9*itune15
echo i_tune_pins_na = $&i_tune_pins_na

* CODE 0 TO 15, MSB GATE
meas tran a10 find v(xtune.gate3) at=60u
meas tran amin min v(xtune.gate3) from=50.5u to=600u
meas tran amax max v(xtune.gate3) from=50.5u to=600u
echo edge1_10us_v = $&a10
echo edge1_min_v = $&amin
echo edge1_max_v = $&amax

* CODE 15 TO 7, LSB GATE STAYS ON
meas tran b10 find v(xtune.gate0) at=610u
meas tran bmin min v(xtune.gate0) from=600.5u to=1100u
meas tran bmax max v(xtune.gate0) from=600.5u to=1100u
echo edge2_10us_v = $&b10
echo edge2_min_v = $&bmin
echo edge2_max_v = $&bmax

* CODE 7 TO 8, MSB GATE
meas tran c10 find v(xtune.gate3) at=1110u
meas tran cmin min v(xtune.gate3) from=1100.5u to=1600u
meas tran cmax max v(xtune.gate3) from=1100.5u to=1600u
echo edge3_10us_v = $&c10
echo edge3_min_v = $&cmin
echo edge3_max_v = $&cmax

* FINAL STATE AT CODE 15
alterparam rise=1
alterparam edges=0
reset
op
set final3 = $&v(xtune.gate3)
set final2 = $&v(xtune.gate2)
set final1 = $&v(xtune.gate1)
set final0 = $&v(xtune.gate0)
echo final_gate3_v = $final3

* START-UP FROM VDD AT 0 V
* VDD enters its range at 1.08 V, the lowest corner's supply. It is read at 1.0799 V, since
* the ss_cold ramp ends exactly at 1.08 V. Each selected gate is read for the last time that
* it is 50 mV or more from its final value, which it must no longer be at the end.
tran 1u 5m
meas tran t_in when v(vdd)=1.0799 rise=1
let miss3 = abs(v(xtune.gate3) - $final3)
let miss2 = abs(v(xtune.gate2) - $final2)
let miss1 = abs(v(xtune.gate1) - $final1)
let miss0 = abs(v(xtune.gate0) - $final0)
let last = length(miss3) - 1
let miss_end = max(max(miss3[last], miss2[last]), max(miss1[last], miss0[last]))
if miss_end >= 0.05
  echo "tune_drive: the gates are still 50 mV or more from their final values after 5 ms"
  quit 1
end
meas tran t3 when miss3=0.05 cross=last
meas tran t2 when miss2=0.05 cross=last
meas tran t1 when miss1=0.05 cross=last
meas tran t0 when miss0=0.05 cross=last
let t_last = max(max(t3, t2), max(t1, t0))
let t_start_us = 1e6 * (t_last - t_in)
let t_start_msb_us = 1e6 * (t3 - t_in)
echo t_start_us = $&t_start_us
echo t_start_msb_us = $&t_start_msb_us
meas tran g_end find v(xtune.gate3) at=5m
echo end_gate3_v = $&g_end
meas tran g_peak max v(xtune.gate3)
echo peak_gate3_v = $&g_peak
.endc
.end
