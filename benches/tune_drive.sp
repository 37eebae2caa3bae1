tune_drive: bank gate levels across TUNE edges
.param vdd=1.2

* HOST SUPPLY AND CODES
* code 0 until 50 us, 15 until 600 us, 7 until 1100 us, then 8
Vvdd vdd 0 {vdd}
Vtune3 tune3_drive 0 pwl(0 0 50u 0 50.001u {vdd} 600u {vdd} 600.001u 0 1100u 0 1100.001u {vdd})
Vtune2 tune2_drive 0 pwl(0 0 50u 0 50.001u {vdd} 1100u {vdd} 1100.001u 0)
Vtune1 tune1_drive 0 pwl(0 0 50u 0 50.001u {vdd} 1100u {vdd} 1100.001u 0)
Vtune0 tune0_drive 0 pwl(0 0 50u 0 50.001u {vdd} 1100u {vdd} 1100.001u 0)
Rtune3 tune3_drive tune3 1k
Rtune2 tune2_drive tune2 1k
Rtune1 tune1_drive tune1 1k
Rtune0 tune0_drive tune0 1k

* BANK
* RF nodes held at DC by the coil in the macro; here RFIN and RFX sit at VSS.
Xtune 0 0 tune3 tune2 tune1 tune0 vdd 0 dw_tune

* The drive runs on pA at ss_cold, below the default gmin of 1 pS.
.option gmin=1e-15
.save v(xtune.gate3) v(xtune.gate0) i(vvdd) i(vtune3) i(vtune2) i(vtune1) i(vtune0)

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
.endc
.end
