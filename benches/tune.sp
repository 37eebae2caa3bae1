tune: input resonance at every tuning code
.include ip/didwake.spice
.include benches/fixture.spice

.param vdd=1.2
.param bit3=0 bit2=0 bit1=0 bit0=0

* SOURCE AND FIXTURE
Vrf src 0 dc 0 ac 1
Xfixture src rfin rfx 0 dw_fixture
Xdut rfin rfx vstore wake pd tune3 tune2 tune1 tune0 trim2 trim1 trim0 vdd 0 didwake

* HOST SUPPLY AND LEVELS
* detector armed at the middle trim code 4
Vvdd vdd 0 {vdd}
Vpd pd_drive 0 0
Rpd pd_drive pd 1k
Vtrim2 trim2_drive 0 {vdd}
Rtrim2 trim2_drive trim2 1k
Vtrim1 trim1_drive 0 0
Rtrim1 trim1_drive trim1 1k
Vtrim0 trim0_drive 0 0
Rtrim0 trim0_drive trim0 1k
Vtune3 tune3_drive 0 {vdd*bit3}
Rtune3 tune3_drive tune3 1k
Vtune2 tune2_drive 0 {vdd*bit2}
Rtune2 tune2_drive tune2 1k
Vtune1 tune1_drive 0 {vdd*bit1}
Rtune1 tune1_drive tune1 1k
Vtune0 tune0_drive 0 {vdd*bit0}
Rtune0 tune0_drive tune0 1k

* BANK ALONE
* A second bank on the same TUNE pins, with RFIN tied to RFX so that Cs carries no current,
* gives the bank's own admittance at RFX.
Xbank bank bank tune3 tune2 tune1 tune0 vdd 0 dw_tune
Vbank bank 0 dc 0 ac 1

* The gate drive runs on pA at ss_cold. With the default gmin of 1 pS the operating point
* can settle with the drive's reference collapsed, so gmin is lowered as in the sensitivity bench.
.option gmin=1e-15

.control
set num_threads=1
save v(rfx) i(vbank) v(xdut.xtune.gate3) v(xdut.xtune.gate2) v(xdut.xtune.gate1) v(xdut.xtune.gate0)
let fres = vector(16)
let rloss = vector(16)
let cbank = vector(16)
let code = 0

* CODE SWEEP
* The resonance is the peak of |V(RFX)|, found where its slope against frequency crosses
* zero, so the 1 MHz grid is interpolated.
while code < 16
  let b3 = floor(code/8)
  let b2 = floor(code/4) - 2*b3
  let b1 = floor(code/2) - 4*b3 - 2*b2
  let b0 = code - 8*b3 - 4*b2 - 2*b1
  alterparam bit3 = $&b3
  alterparam bit2 = $&b2
  alterparam bit1 = $&b1
  alterparam bit0 = $&b0
  reset
  * COLD OPERATING POINT
  * At 0 C Newton and gmin stepping fail on the rectifier's pump nodes, which
  * have only fA to hold them where no .ic does, and leave NaN for ngspice's
  * transient op. In the cold the operating point is a transient op alone, from
  * zero, 2 s in 1 ms steps with first-order integration, which also settles the
  * bank's pA gate drive. At 27 C it gives Newton's point within 10 uV.
  * `reset` clears both settings, so the block follows each reset.
  if $temp < 10
    option maxord=1
    optran 0 0 0 1m 2 0
  end
  ac lin 701 650meg 1350meg
  let slope = deriv(mag(v(rfx)))
  meas ac fpeak when slope=0 fall=1
  set index = $&code
  let fres[$index] = fpeak/1e6
  let fnow = fpeak/1e6
  echo f_code{$index}_mhz = $&fnow
  if abs(real(frequency[265]) - 915e6) > 1
    echo "tune: 915 MHz is not on the sweep grid"
    quit 1
  end
  let conductance = real(-i(vbank)[265])
  if conductance <= 0
    echo "tune: bank conductance at 915 MHz is not positive at code $&code"
    quit 1
  end
  let rloss[$index] = 1e-3/conductance
  let rnow = 1e-3/conductance
  let cbank[$index] = imag(-i(vbank)[265])/(2*pi*915e6)
  echo rloss_code{$index}_kohm = $&rnow
  destroy ac1
  let code = code + 1
end

* FIGURES
let f_low_mhz = vecmin(fres)
let f_high_mhz = vecmax(fres)
let monotonic = 1
let code = 1
while code < 16
  if fres[code] >= fres[code - 1]
    let monotonic = 0
  end
  let code = code + 1
end
let distance = abs(fres - 915)
let code = 0
let code_915 = 0
while code < 16
  if distance[code] < distance[code_915]
    let code_915 = code
  end
  let code = code + 1
end
echo f_low_mhz = $&f_low_mhz
echo f_high_mhz = $&f_high_mhz
echo monotonic = $&monotonic
let rloss_kohm = rloss[code_915]
echo code_915 = $&code_915
echo rloss_kohm = $&rloss_kohm
let span_pf = 1e12*(cbank[15] - cbank[0])
echo span_pf = $&span_pf

* GATE LEVEL AT CODE 15
alterparam bit3 = 1
alterparam bit2 = 1
alterparam bit1 = 1
alterparam bit0 = 1
reset
if $temp < 10
  option maxord=1
  optran 0 0 0 1m 2 0
end
op
let gates = vector(4)
let gates[0] = v(xdut.xtune.gate0)
let gates[1] = v(xdut.xtune.gate1)
let gates[2] = v(xdut.xtune.gate2)
let gates[3] = v(xdut.xtune.gate3)
let gate_v = vecmin(gates)
echo gate_v = $&gate_v

* OFF GATES AT CODE 0
alterparam bit3 = 0
alterparam bit2 = 0
alterparam bit1 = 0
alterparam bit0 = 0
reset
if $temp < 10
  option maxord=1
  optran 0 0 0 1m 2 0
end
op
let offgates = vector(4)
let offgates[0] = v(xdut.xtune.gate0)
let offgates[1] = v(xdut.xtune.gate1)
let offgates[2] = v(xdut.xtune.gate2)
let offgates[3] = v(xdut.xtune.gate3)
let gate_off_v = vecmax(offgates)
echo gate_off_v = $&gate_off_v
.endc
.end
