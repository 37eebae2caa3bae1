* HOST LEVELS
* Tuning code from tune3..tune0, the middle trim code, PD low, inputs through 1 kohm.
Vvdd vdd 0 {vdd}
Vpd pds 0 0
Rpd pds PD 1k
Vt3 t3s 0 {tune3*vdd}
Vt2 t2s 0 {tune2*vdd}
Vt1 t1s 0 {tune1*vdd}
Vt0 t0s 0 {tune0*vdd}
Rt3 t3s TUNE3 1k
Rt2 t2s TUNE2 1k
Rt1 t1s TUNE1 1k
Rt0 t0s TUNE0 1k
Vtr2 tr2s 0 {vdd}
Vtr1 tr1s 0 0
Vtr0 tr0s 0 0
Rtr2 tr2s TRIM2 1k
Rtr1 tr1s TRIM1 1k
Rtr0 tr0s TRIM0 1k
Cwake WAKE 0 10f
