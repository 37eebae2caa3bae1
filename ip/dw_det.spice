* dw_det: compensated trip detector and limiter reference
.subckt dw_det VSTORE TRIM2 TRIM1 TRIM0 DET LIM VSS

* STACK
* Every pMOS diode sits in its own well tied to its source, so there is no body
* effect. All diodes carry the leakage of Xnx, so their drops are set by width
* ratios more than by threshold voltages. Fingers stay at 5 um or less because
* the model's threshold drifts for wider single fingers. L is 0.5 um to keep the
* gate capacitance of the stack small against its nA current.
Xtop n1 n1 VSTORE VSTORE sg13_lv_pmos w=10u l=0.5u ng=2     ; mirror reference

* TRIM SEGMENTS
* A unit drops about 35 mV more when its parallel device is switched out, so a
* set TRIM bit raises the trip. Wide units are slightly CTAT and offset the PTAT
* of the input stage.
Xu1a n2 n2 n1 n1 sg13_lv_pmos w=20u l=0.5u ng=4
Xu1s n1 TRIM0 u1 n1 sg13_lv_pmos w=1u l=0.13u
Xu1b n2 n2 u1 n1 sg13_lv_pmos w=45u l=0.5u ng=9

Xu2a n3 n3 n2 n2 sg13_lv_pmos w=20u l=0.5u ng=4
Xu2s n2 TRIM1 u2 n2 sg13_lv_pmos w=1u l=0.13u
Xu2b n3 n3 u2 n2 sg13_lv_pmos w=45u l=0.5u ng=9
Xu3a n4 n4 n3 n3 sg13_lv_pmos w=20u l=0.5u ng=4
Xu3s n3 TRIM1 u3 n3 sg13_lv_pmos w=1u l=0.13u
Xu3b n4 n4 u3 n3 sg13_lv_pmos w=45u l=0.5u ng=9

Xu4a n5 n5 n4 n4 sg13_lv_pmos w=20u l=0.5u ng=4
Xu4s n4 TRIM2 u4 n4 sg13_lv_pmos w=1u l=0.13u
Xu4b n5 n5 u4 n4 sg13_lv_pmos w=45u l=0.5u ng=9
Xu5a n6 n6 n5 n5 sg13_lv_pmos w=20u l=0.5u ng=4
Xu5s n5 TRIM2 u5 n5 sg13_lv_pmos w=1u l=0.13u
Xu5b n6 n6 u5 n5 sg13_lv_pmos w=45u l=0.5u ng=9
Xu6a n7 n7 n6 n6 sg13_lv_pmos w=20u l=0.5u ng=4
Xu6s n6 TRIM2 u6 n6 sg13_lv_pmos w=1u l=0.13u
Xu6b n7 n7 u6 n6 sg13_lv_pmos w=45u l=0.5u ng=9
Xu7a n8 n8 n7 n7 sg13_lv_pmos w=20u l=0.5u ng=4
Xu7s n7 TRIM2 u7 n7 sg13_lv_pmos w=1u l=0.13u
Xu7b n8 n8 u7 n7 sg13_lv_pmos w=45u l=0.5u ng=9

* FIXED SEGMENT
Xf1 n9 n9 n8 n8 sg13_lv_pmos w=10u l=0.5u ng=2
Xf2 x x n9 n9 sg13_lv_pmos w=5u l=0.5u

* STACK CURRENT
Xnx x VSS VSS VSS sg13_lv_nmos w=5u l=1u                 ; off-state leakage, about 1 nA at tt
* Holds X low while VSTORE ramps fast, so DET stays low at start-up.
Xcx x VSS cap_cmim w=4u l=4u

* LIMITER TAP
Xl1 LIM LIM x x sg13_lv_pmos w=2u l=0.5u
Xnl LIM VSS VSS VSS sg13_lv_nmos w=1u l=1u
* LIM follows fast VSTORE steps through this cap, so no node of the limiter
* slews at nA. It is kept to about four shunt gates because a slow charge of
* VSTORE also lifts LIM through it, against only the leakage of Xnl.
Xcl VSTORE LIM cap_cmim w=10u l=10u

* INPUT STAGE
Xsa y n1 VSTORE VSTORE sg13_lv_pmos w=10u l=0.5u ng=2      ; starved pull-up, one stack current
Xmi y x VSS VSS sg13_lv_nmos w=0.15u l=3u                ; long input device sets X at the trip
Xcy VSTORE y cap_cmim w=1u l=1u

* OUTPUT STAGE
Xpm p n1 VSTORE VSTORE sg13_lv_pmos w=20u l=0.5u ng=4      ; two stack currents, drawn only while DET moves
Xpc DET y p VSTORE sg13_lv_pmos w=0.3u l=0.5u
Xno DET y VSS VSS sg13_lv_nmos w=0.3u l=1u
Xcd DET VSS cap_cmim w=1.5u l=1.5u

* HYSTERESIS
* The nMOS leakage wins over the pMOS mirrors below 0.5 V, so the feedback path
* is kept long and narrow. A strong one holds Y low on a partial VSTORE.
Xmf y DET h VSS sg13_lv_nmos w=0.15u l=4u
Xnh h VSS VSS VSS sg13_lv_nmos w=1u l=1u
.ends dw_det
