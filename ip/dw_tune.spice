.subckt dw_tune RFIN RFX TUNE3 TUNE2 TUNE1 TUNE0 VDD VSS

* SERIES MATCH
* 349 fF, so the 50 ohm port seen through it is 4.9 kohm in parallel at RFX at 915 MHz,
* the loss resistance of the 19 nH coil at Q 40 with its 1 nH bondwire
Xcs RFIN RFX cap_cmim w=15.2u l=15.2u

* TUNING BANK
* Unit of 92 fF (7.8 um square) and 56 um of switch, scaled 1, 2, 4 and 8 times.
* The 1.39 pF span puts code 15 below 840 MHz with MIM at -10 percent, and the off
* switches hold the bank near 0.39 pF at code 0, so code 0 stays above 990 MHz at +10 percent.
* 448 um at the MSB is 1.4 ohm, for a bank Q near 180 at code 15 (140 at ss_cold).
* Each gate is fed through 44 kohm of rhigh. An off switch's gate then
* follows its drain at RF instead of loading it through the host's driver, which
* was worth 1.3 dB at RFX. Gate switching takes about 40 ns, which a static code allows.
* Drains of off switches rest at VSS through their own channel, with no drain bias.
* Biasing them toward VDD would leak about 1 nA per um of switch at ff_hot, so VDD is
* left unconnected. Large RF swings self-bias the drains positive and draw no supply current.
* Note that an on switch draws gate tunnelling current from its TUNE pin, because the
* switches are thin-oxide devices.

* BIT 0
Xrg0 TUNE0 g0 VSS rhigh w=0.5u l=20u
Xsw0 n0 g0 VSS VSS sg13_lv_nmos w=56u l=0.13u ng=8
Xc0a RFX n0 cap_cmim w=7.8u l=7.8u

* BIT 1
Xrg1 TUNE1 g1 VSS rhigh w=0.5u l=20u
Xsw1 n1 g1 VSS VSS sg13_lv_nmos w=112u l=0.13u ng=16
Xc1a RFX n1 cap_cmim w=7.8u l=7.8u
Xc1b RFX n1 cap_cmim w=7.8u l=7.8u

* BIT 2
Xrg2 TUNE2 g2 VSS rhigh w=0.5u l=20u
Xsw2 n2 g2 VSS VSS sg13_lv_nmos w=224u l=0.13u ng=32
Xc2a RFX n2 cap_cmim w=7.8u l=7.8u
Xc2b RFX n2 cap_cmim w=7.8u l=7.8u
Xc2c RFX n2 cap_cmim w=7.8u l=7.8u
Xc2d RFX n2 cap_cmim w=7.8u l=7.8u

* BIT 3
Xrg3 TUNE3 g3 VSS rhigh w=0.5u l=20u
Xsw3 n3 g3 VSS VSS sg13_lv_nmos w=448u l=0.13u ng=64
Xc3a RFX n3 cap_cmim w=7.8u l=7.8u
Xc3b RFX n3 cap_cmim w=7.8u l=7.8u
Xc3c RFX n3 cap_cmim w=7.8u l=7.8u
Xc3d RFX n3 cap_cmim w=7.8u l=7.8u
Xc3e RFX n3 cap_cmim w=7.8u l=7.8u
Xc3f RFX n3 cap_cmim w=7.8u l=7.8u
Xc3g RFX n3 cap_cmim w=7.8u l=7.8u
Xc3h RFX n3 cap_cmim w=7.8u l=7.8u
.ends dw_tune
