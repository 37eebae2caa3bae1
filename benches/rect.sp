* dw_rect alone: current into VSTORE held at 1.1 V with a fixed tone at RFX
.param ftone=915e6
.param amp=0.39        $ -18 dBm into R_LP before the bank loss
.param vstart=1.1
.param vstage={vstart}

* The wrapper gives the stage nodes the names that benches/rect_ic.spice sets.
.subckt rect_dut RFX VSTORE VSS
Xrect RFX VSTORE VSS dw_rect
.ends rect_dut

Vrf RFX 0 sin(0 {amp} {ftone})
Vstore VSTORE 0 {vstart}
Xdut RFX VSTORE 0 rect_dut

* Stages start on the uniform loaded-law distribution, where the bulk-tied chain settles.
.include benches/rect_ic.spice

.save i(Vstore)

.control
set num_threads=1
tran 50p 4u 0 50p
meas tran istore avg i(Vstore) from=3u to=4u
let istore_na = istore*1e9
print istore_na
.endc
.end
