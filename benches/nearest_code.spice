* nearest tuning code to the tone, by AC at the corner
* Leaves the code in best_code and its resonance in best_f, with the tune
* parameters set for the next run. The deck defines tune3..tune0 and RFX, and
* holds VSTORE near its working level for the operating point.
.control
set num_threads=1

* CODE NEAREST THE TONE
let best_code = -1
let best_err = 1e12
let best_f = 0
let code = 0
while code < 16
  let b3 = floor(code/8)
  let b2 = floor(code/4) - 2*b3
  let b1 = floor(code/2) - 4*b3 - 2*b2
  let b0 = code - 8*b3 - 4*b2 - 2*b1
  alterparam tune3 = $&b3
  alterparam tune2 = $&b2
  alterparam tune1 = $&b1
  alterparam tune0 = $&b0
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
  ac lin 601 600e6 1200e6
  let mag = vm(RFX)
  let npts = length(mag)
  let k = 1
  let kmax = 0
  while k < npts
    if mag[k] > mag[kmax]
      let kmax = k
    end
    let k = k + 1
  end
  if kmax = 0
    echo "sens: no resonance inside the sweep at code $&code"
    quit 1
  end
  if kmax = npts - 1
    echo "sens: no resonance inside the sweep at code $&code"
    quit 1
  end
  let ya = mag[kmax-1]
  let yb = mag[kmax]
  let yc = mag[kmax+1]
  let fstep = real(frequency[1]) - real(frequency[0])
  let fres = real(frequency[kmax]) + fstep*0.5*(ya - yc)/(ya - 2*yb + yc)
  let ferr = abs(fres - 915e6)
  if ferr < best_err
    let best_err = ferr
    let best_code = code
    let best_f = fres
  end
  destroy
  let code = code + 1
end
let code_used = best_code
let f_res_mhz = best_f/1e6
print code_used f_res_mhz

let b3 = floor(best_code/8)
let b2 = floor(best_code/4) - 2*b3
let b1 = floor(best_code/2) - 4*b3 - 2*b2
let b0 = best_code - 8*b3 - 4*b2 - 2*b1
alterparam tune3 = $&b3
alterparam tune2 = $&b2
alterparam tune1 = $&b1
alterparam tune0 = $&b0
.endc
