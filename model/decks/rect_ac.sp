* RECTIFIER SMALL SIGNAL AT THE TONE
* RFX driven, VSTORE held, the stage nodes set near their loaded-law levels.
Vrf RFX 0 dc 0 ac 1
Vstore VSTORE 0 {vstore}
Xrect RFX VSTORE 0 dw_rect

* CAPACITOR SIZES OF THE CHAIN
Vpump cpump 0 dc 0 ac 1
Xpump cpump 0 cap_cmim w={pump_w} l={pump_l}
Vhold chold 0 dc 0 ac 1
Xhold chold 0 cap_cmim w={hold_w} l={hold_l}
Vout cout 0 dc 0 ac 1
Xout cout 0 cap_cmim w={out_w} l={out_l}
Vstorecap cstore 0 dc 0 ac 1
Xstorecap cstore 0 cap_cmim w={store_w} l={store_l}

.control
set num_threads=1
op
ac lin 1 915e6 915e6
let omega = 2*pi*real(frequency)
let y_rect = -i(Vrf)
let g_rect_us = real(y_rect)*1e6
let c_rect_ff = imag(y_rect)/omega*1e15
let c_pump_ff = imag(-i(Vpump))/omega*1e15
let c_hold_ff = imag(-i(Vhold))/omega*1e15
let c_out_ff = imag(-i(Vout))/omega*1e15
let c_store_ff = imag(-i(Vstorecap))/omega*1e15
print g_rect_us c_rect_ff c_pump_ff c_hold_ff c_out_ff c_store_ff
set filetype=ascii
write rect_ac.raw
.endc
