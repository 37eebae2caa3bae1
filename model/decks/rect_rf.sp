* RECTIFIER ON THE TONE
* RFX driven with a tone of {va} straight from a source, VSTORE held, the stage nodes
* started on the loaded-law levels. The last 91 tone periods are written out.
Vrf RFX 0 dc 0 sin(0 {va} 915e6)
Vstore VSTORE 0 {vstore}
Xrect RFX VSTORE 0 dw_rect
.save v(RFX) i(Vrf)

.control
set num_threads=1
tran 10p 1.1u 1u 10p
linearize v(RFX) i(Vrf)
wrdata rect_rf.dat v(RFX) i(Vrf)
.endc
