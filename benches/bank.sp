bank: tuning bank capacitance at codes 0 and 15
.include ip/dw_tune.spice

.param vdd=1.2
.param code_bit=0

* RFIN is tied to RFX, so the series cap carries no current and the source sees the bank alone.
Vbank bank 0 dc 0 ac 1
Xdut bank bank tune tune tune tune vdd 0 dw_tune
Vvdd vdd 0 {vdd}
Vtune tune 0 {vdd*code_bit}

* gmin as in the tuning bench, for the gate drive's pA currents at ss_cold
.option gmin=1e-15

.control
set num_threads=1
let cbank = vector(2)
let code = 0
while code < 2
  alterparam code_bit = $&code
  reset
  ac lin 1 915meg 915meg
  let cbank[code] = 1e15*imag(-i(vbank))/(2*pi*915e6)
  destroy ac1
  let code = code + 1
end
let c_code0_ff = cbank[0]
let c_code15_ff = cbank[1]
let span_ff = c_code15_ff - c_code0_ff
echo c_code0_ff = $&c_code0_ff
echo c_code15_ff = $&c_code15_ff
echo span_ff = $&span_ff
.endc
.end
