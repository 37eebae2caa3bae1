* INPUT NETWORK AT THE TONE, RECTIFIER LEFT OUT
* Two-port between RFIN and RFX at every tuning code, with the detector, clamp and
* wire loads biased as in operation and VSTORE held. With the rectifier left out the
* operating point converges by Newton at 0 C too, and the code search's transient start
* left the cold runs without values, so it is not used here.
Xdut RFIN RFX VSTORE WAKE PD TUNE3 TUNE2 TUNE1 TUNE0 TRIM2 TRIM1 TRIM0 vdd 0 didwake_norect
Vport1 RFIN 0 dc 0 ac 1
Vport2 RFX 0 dc 0 ac 0
Vstore VSTORE 0 {vstore}

.param tune3=0 tune2=0 tune1=0 tune0=0
.include model/decks/host.spice

.control
set num_threads=1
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
  alter Vport1 ac = 1
  alter Vport2 ac = 0
  ac lin 1 915e6 915e6
  let y11_re = real(-i(Vport1))
  let y11_im = imag(-i(Vport1))
  let y21_re = real(-i(Vport2))
  let y21_im = imag(-i(Vport2))
  echo "network $&code 1 $&y11_re $&y11_im $&y21_re $&y21_im"
  alter Vport1 ac = 0
  alter Vport2 ac = 1
  ac lin 1 915e6 915e6
  let y12_re = real(-i(Vport1))
  let y12_im = imag(-i(Vport1))
  let y22_re = real(-i(Vport2))
  let y22_im = imag(-i(Vport2))
  echo "network $&code 2 $&y12_re $&y12_im $&y22_re $&y22_im"
  destroy all
  let code = code + 1
end
.endc
