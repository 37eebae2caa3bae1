* bench fixture: source impedance, bondwires, pads and the off-core coil
.subckt dw_fixture SRC RFIN RFX VSS lcoil=19n qcoil=40 fq=915e6
Rsrc SRC s1 50
Lbond_in s1 RFIN 1n
Cpad_in RFIN VSS 100f

* coil series loss at the design frequency
Lcoil VSS c1 {lcoil}
Rcoil c1 c2 {2*3.14159265*fq*lcoil/qcoil}
Lbond_coil c2 RFX 1n
Cpad_coil RFX VSS 100f
.ends dw_fixture
