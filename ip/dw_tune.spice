.subckt dw_tune RFIN RFX TUNE3 TUNE2 TUNE1 TUNE0 VDD VSS

* SERIES MATCH
* 349 fF, so the 50 ohm port seen through it is 4.9 kohm in parallel at RFX at 915 MHz,
* the loss resistance of the 19 nH coil at Q 40 with its 1 nH bondwire
Xcs RFIN RFX cap_cmim w=15.2u l=15.2u

* NO FIXED SHUNT
* The drawn array, its dummies and the RFX sheet add about 110 fF at code 0, and the drawn
* rectifier with its 14 um pump caps more still, so the extracted macro's code 0 sits near
* 1000 MHz at ss_cold with MIM at +10% with no fixed cap at all. The schematic alone lacks that
* load and resonates higher. LVS of the drawn cell refuses a cparasitic, so no wire load
* stands in.

* TUNING BANK
* Unit of 61 fF (6.4 um square) and 18 um of switch, scaled 1, 2, 4 and 8 times.
* With both dw_tune and dw_rect drawn, code 15 reaches 794 MHz at tt and code 0 1022 MHz,
* so MIM at -10% at ff_hot still gets below 840 MHz (824) and MIM at +10% at ss_cold above
* 990 MHz (1000).
* 18 um per unit holds the bank above 24 kohm in parallel at the code nearest 915 MHz
* with the gates at 1.0 V at ss_cold. 270 um in all tunnels about 15 nA at ff_hot.
* Each gate is fed through 44 kohm of rhigh, so an off switch's gate follows its drain
* at RF instead of loading it through the drive (1.3 dB at RFX).
* Drains of off switches rest at VSS through their own channel. A drain bias toward VDD
* would leak about 1 nA per um of switch at ff_hot.
* The bit inverters and select devices are thick-oxide, so the TUNE pins see only a
* gate with no tunnelling.

* BIT 0
Xinvp0 off0 TUNE0 VDD VDD sg13_hv_pmos w=0.3u l=0.45u
Xinvn0 off0 TUNE0 VSS VSS sg13_hv_nmos w=0.3u l=0.45u
Xselp0 drive0 off0 supply VDD sg13_hv_pmos w=0.3u l=0.45u
Xseln0 drive0 off0 VSS VSS sg13_hv_nmos w=0.3u l=0.45u
Xrg0 drive0 gate0 VSS rhigh w=0.5u l=20u
Xsw0 plate0 gate0 VSS VSS sg13_lv_nmos w=18u l=0.13u ng=2
Xc0a RFX plate0 cap_cmim w=6.4u l=6.4u

* BIT 1
Xinvp1 off1 TUNE1 VDD VDD sg13_hv_pmos w=0.3u l=0.45u
Xinvn1 off1 TUNE1 VSS VSS sg13_hv_nmos w=0.3u l=0.45u
Xselp1 drive1 off1 supply VDD sg13_hv_pmos w=0.3u l=0.45u
Xseln1 drive1 off1 VSS VSS sg13_hv_nmos w=0.3u l=0.45u
Xrg1 drive1 gate1 VSS rhigh w=0.5u l=20u
Xsw1 plate1 gate1 VSS VSS sg13_lv_nmos w=36u l=0.13u ng=4
Xc1a RFX plate1 cap_cmim w=6.4u l=6.4u
Xc1b RFX plate1 cap_cmim w=6.4u l=6.4u

* BIT 2
Xinvp2 off2 TUNE2 VDD VDD sg13_hv_pmos w=0.3u l=0.45u
Xinvn2 off2 TUNE2 VSS VSS sg13_hv_nmos w=0.3u l=0.45u
Xselp2 drive2 off2 supply VDD sg13_hv_pmos w=0.3u l=0.45u
Xseln2 drive2 off2 VSS VSS sg13_hv_nmos w=0.3u l=0.45u
Xrg2 drive2 gate2 VSS rhigh w=0.5u l=20u
Xsw2 plate2 gate2 VSS VSS sg13_lv_nmos w=72u l=0.13u ng=8
Xc2a RFX plate2 cap_cmim w=6.4u l=6.4u
Xc2b RFX plate2 cap_cmim w=6.4u l=6.4u
Xc2c RFX plate2 cap_cmim w=6.4u l=6.4u
Xc2d RFX plate2 cap_cmim w=6.4u l=6.4u

* BIT 3
Xinvp3 off3 TUNE3 VDD VDD sg13_hv_pmos w=0.3u l=0.45u
Xinvn3 off3 TUNE3 VSS VSS sg13_hv_nmos w=0.3u l=0.45u
Xselp3 drive3 off3 supply VDD sg13_hv_pmos w=0.3u l=0.45u
Xseln3 drive3 off3 VSS VSS sg13_hv_nmos w=0.3u l=0.45u
Xrg3 drive3 gate3 VSS rhigh w=0.5u l=20u
Xsw3 plate3 gate3 VSS VSS sg13_lv_nmos w=144u l=0.13u ng=16
Xc3a RFX plate3 cap_cmim w=6.4u l=6.4u
Xc3b RFX plate3 cap_cmim w=6.4u l=6.4u
Xc3c RFX plate3 cap_cmim w=6.4u l=6.4u
Xc3d RFX plate3 cap_cmim w=6.4u l=6.4u
Xc3e RFX plate3 cap_cmim w=6.4u l=6.4u
Xc3f RFX plate3 cap_cmim w=6.4u l=6.4u
Xc3g RFX plate3 cap_cmim w=6.4u l=6.4u
Xc3h RFX plate3 cap_cmim w=6.4u l=6.4u

* GATE REFERENCE
* One thick-oxide pMOS drop fed by the gate tunnelling of a thin-oxide pMOS from VDD. Xlevel
* carries about 1.2 pA at ss_cold, 11 pA at tt and 0.11 nA at ff_hot, 30 pA of it Xtrickle's
* off current. The tunnelling never stops, so the reference has no zero-current state.
* Xlevel's well is on VDD, and its body effect, which grows with VDD, offsets the fall of the
* drop toward ff_hot. The reference sits at 0.543, 0.547 and 0.536 V at ss_cold, tt and ff_hot.
* Note that the default gmin of 1 pS is of the order of this current, and the
* operating point can then land with the reference collapsed. Benches use gmin of 1 fS.
Xtunnel VDD reference VDD VDD sg13_lv_pmos w=1.2u l=1.2u    ; 1.44 um2 of oxide
Xtrickle reference VDD VDD VDD sg13_lv_pmos w=0.15u l=1u    ; off current, lifts the level 9 mV at ff_hot only
Xlevel VSS VSS reference VDD sg13_hv_pmos w=4u l=1u

* START-UP
* The loop bias comes from the supply, so with the supply at 0 V nothing pulls pass_gate
* down. Xstart holds it low until the supply passes the threshold of Xsense_n.
Xsense_p start supply VDD VDD sg13_hv_pmos w=0.3u l=12u     ; long, 19 pA at ff_hot with the supply up
Xsense_n start supply VSS VSS sg13_hv_nmos w=0.3u l=0.45u
Xstart pass_gate start VSS VSS sg13_hv_nmos w=0.3u l=1u

* SOFT LANDING
* pass_gate is left near 0 V by the start-up, and at ss_cold the loop's few pA lift it far
* too slowly to stop the supply at its level. While window is high, Xdamp ties pass_gate to
* the supply, so the rising supply closes Xpass by itself. window is coupled up as VDD rises
* and decays through the tunnelling of Xwindow_leak, so Xdamp_switch fades out over more than
* 10 ms.
* Xwindow_rest and Xdamp_rest, both off, only give window and damp a DC path, which the
* operating point needs.
Xwindow_cap VDD window VDD VDD sg13_hv_pmos w=8u l=1u       ; gate cap, larger than the wire load on window
Xwindow_leak VSS window VSS VSS sg13_lv_nmos w=0.3u l=0.3u
Xwindow_rest window VSS VSS VSS sg13_hv_nmos w=0.3u l=1u
Xdamp supply damp cap_cmim w=10u l=10u
Xdamp_switch damp window pass_gate VSS sg13_lv_nmos w=1u l=0.13u
Xdamp_rest damp VSS pass_gate VSS sg13_hv_nmos w=0.3u l=1u

* LOOP BIAS
* The loop is biased by the gate tunnelling of a thin-oxide dummy on the supply, 22 pA
* at ss_cold and 0.6 nA at ff_hot, which tracks the switches' own tunnelling.
* Long mirror devices keep drain-induced leakage of the sink in check at ff_hot.
Xdummy bias supply bias VSS sg13_lv_nmos w=0.7u l=1u
Xbias bias bias VSS VSS sg13_lv_nmos w=1u l=12u
Xsink pass_gate bias VSS VSS sg13_lv_nmos w=0.3u l=12u

* GATE DRIVE
* Flipped follower: the supply sits one source-gate drop of Xfollow above the reference,
* at 1.000 to 1.012 V at every corner.
* Xpass is weak so that its leakage at ff_hot, with its gate held near the supply,
* stays under the sink current. Pulled low it still gives microamps at ss_cold.
* The reservoir supplies the charge of newly selected gates, since the loop slews on its
* pA to nA bias. All four switching on at once dip the supply by about 40 mV, and the loop
* brings it back over tens of us at tt and ff_hot and a few hundred us at ss_cold.
Xfollow pass_gate reference supply supply sg13_hv_pmos w=0.3u l=5u
Xpass supply pass_gate VDD VDD sg13_hv_pmos w=0.15u l=8u
Xreservoir supply VSS cap_cmim w=82u l=82u
.ends dw_tune
