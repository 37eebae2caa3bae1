* dw_ls: set-reset latch on the host supply, set by DET and cleared by PD
.subckt dw_ls DET PD VSTORE VDD WAKE VSS

* LATCH
* The pull-ups are long and narrow so that DET at 0.9 V wins against them at 1.32 V, ss and ff.
Xpa A B VDD VDD sg13_lv_pmos w=0.15u l=4u
Xna A B VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xpb B A VDD VDD sg13_lv_pmos w=0.15u l=4u
Xnb B A VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* B carries the larger load, so the latch comes up with WAKE low when VDD ramps without PD.
Xcb B VSS cap_cmim w=2u l=2u

* SET AND CLEAR
* DET sees one gate (about 2 fF). WAKE is not cleared by DET falling, because a complement of
* DET made from VSTORE would draw crowbar current from the storage node while the
* current-starved detector output slews.
Xset s DET VSS VSS sg13_lv_nmos w=0.8u l=0.13u
Xen A PDB s VSS sg13_lv_nmos w=0.8u l=0.13u      ; opens the set path during PD, so there is no fight
Xclear B PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
Xpdp PDB PD VDD VDD sg13_lv_pmos w=0.15u l=0.13u
Xpdn PDB PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* OUTPUT
* NOR of A and PD, so that PD holds WAKE low even while DET is still high
Xpo1 m PD VDD VDD sg13_lv_pmos w=0.3u l=0.13u
Xpo2 WAKE A m VDD sg13_lv_pmos w=0.3u l=0.13u
Xno1 WAKE A VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xno2 WAKE PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends dw_ls
