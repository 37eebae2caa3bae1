* RECTIFIER DIODES
* The two diode-connected devices of a stage as drawn in dw_rect: the lower one with its
* bulk on its anode, the upper one with its bulk on its source, each in its own well.
Vanode anode 0 0
Vsense_a anode anode_a 0
Vsense_b anode anode_b 0
Xdiode_a anode_a anode_a 0 anode_a sg13_lv_nmos w={diode_w} l={diode_l} ng=1
Xdiode_b anode_b anode_b 0 0 sg13_lv_nmos w={diode_w} l={diode_l} ng=1

.control
set num_threads=1
dc Vanode -1.2 1.2 0.01
let current_a = i(Vsense_a)
let current_b = i(Vsense_b)
wrdata diode.dat current_a current_b
.endc
