* one diode-connected sg13_lv nMOS of the rectifier, DC sweep
Vanode anode 0 0
Xdiode anode anode 0 0 sg13_lv_nmos w=15u l=0.13u ng=1

.control
set num_threads=1
dc Vanode 0 0.4 0.05
let id = -i(Vanode)
let i_50mv_pa = id[1]*1e12
let i_100mv_pa = id[2]*1e12
let i_200mv_na = id[4]*1e9
let i_300mv_na = id[6]*1e9
let i_400mv_na = id[8]*1e9
* zero-bias current from the 50 and 100 mV points, I = Is (exp(V/nVT) - 1)
let ex = id[2]/id[1] - 1
let nvt_mv = 50/ln(ex)
let is_fa = id[1]/(ex - 1)*1e15
print i_50mv_pa i_100mv_pa i_200mv_na i_300mv_na i_400mv_na nvt_mv is_fa
.endc
.end
