* nearest-code threshold trim at 27 C
* The deck provides the didwake instance Xdut, the host supply vdd, the trim
* drives Vtrim2..Vtrim0, the storage ramp Vstore (to 1.4 V at 660 us) through
* Rstore, and the node temp_probe that reads the circuit
* temperature. Leaves trim_code, vth_27c_v, vth_code, and the strings
* temp_corner and vhost.
.control
set num_threads=1

* CORNER TEMPERATURE AND HOST LEVEL
* Codes are set with alter and the temperature with option, never with reset,
* because reset reloads the deck's own .temp.
op
let temp_now = v(temp_probe)
let vhost = v(vdd)
set temp_corner = "$&temp_now"
set vhost = "$&vhost"
destroy

* CODE SWEEP AT 27 C
option temp=27
op
let temp_sweep = v(temp_probe)
print temp_sweep
destroy
let vth_code = vector(8)*0 - 1
let code = 0
while code < 8
  let v2 = floor(code/4)*$vhost
  let v1 = (floor(code/2) - 2*floor(code/4))*$vhost
  let v0 = (code - 2*floor(code/2))*$vhost
  alter vtrim2 dc = $&v2
  alter vtrim1 dc = $&v1
  alter vtrim0 dc = $&v0
  stop when v(xdut.DET) > 0.8
  tran 1u 660u 0 0.5u
  meas tran v_det find v(VSTORE) when v(xdut.DET)=0.5 rise=1
  let vth_code[code] = v_det
  destroy
  let code = code + 1
end

* NEAREST CODE
* A code whose sweep never tripped keeps -1, since its failed measure leaves no v_det
* once the previous plot is destroyed, and the search then stops. Under signoff the
* failed measure voids the run before this point.
let vtarget = 1.0
let code = 0
while code < 8
  if vth_code[code] < 0
    echo "trim: code $&code never tripped"
    quit 1
  end
  if vth_code[code] > 2
    echo "trim: code $&code tripped out of range"
    quit 1
  end
  let code = code + 1
end
let trim_code = 0
let best_err = abs(vth_code[0] - vtarget)
let code = 1
while code < 8
  let err = abs(vth_code[code] - vtarget)
  if err < best_err
    let best_err = err
    let trim_code = code
  end
  let code = code + 1
end
let vth_27c_v = vth_code[trim_code]
print vth_code
print trim_code vth_27c_v
.endc
