didwake start-up: WAKE while the storage node ramps from 0 V to 0.8 V
.include ip/didwake.spice
.include benches/fixture.spice

.param tramp=1u
.param pdon=1

* MACRO AND INPUT NETWORK
Xdut rfin rfx vstore wake pd tune3 tune2 tune1 tune0 trim2 trim1 trim0 vdd 0 didwake
Vrf src 0 0
Xfix src rfin rfx 0 dw_fixture

* HOST SUPPLY AND INPUTS
* The host comes up first with PD asserted, then arms the macro at 20 us.
Vdd vdd 0 pwl(0 0 10u {vdd})
Vpd pd_drive 0 pwl(0 0 10u {vdd} 20u {vdd} 20.001u 0)
Rpd pd_drive pd 1k
Vtune3 tune3_drive 0 pwl(0 0 10u {vdd})
Rtune3 tune3_drive tune3 1k
Vtune2 tune2_drive 0 0
Rtune2 tune2_drive tune2 1k
Vtune1 tune1_drive 0 0
Rtune1 tune1_drive tune1 1k
Vtune0 tune0_drive 0 0
Rtune0 tune0_drive tune0 1k
Vtrim2 trim2_drive 0 pwl(0 0 10u {vdd})
Rtrim2 trim2_drive trim2 1k
Vtrim1 trim1_drive 0 0
Rtrim1 trim1_drive trim1 1k
Vtrim0 trim0_drive 0 0
Rtrim0 trim0_drive trim0 1k

* HOST INPUT ON WAKE
Xload_p wake_b wake vdd vdd sg13_lv_pmos w=0.3u l=0.13u
Xload_n wake_b wake 0 0 sg13_lv_nmos w=0.15u l=0.13u

* STORAGE NODE DRIVE
* 1 kohm, so that the node reaches 0.8 V even with uA drawn on a partial VSTORE.
* The peaks printed as vstore_fast and vstore_slow show what was reached.
Vstore store_drive 0 pwl(0 0 30u 0 {30u+tramp} 0.8)
Rstore store_drive vstore 1k

.control
set num_threads=1
save v(vstore) v(wake) @n.xdut.xdet.xna4.nsg13_lv_nmos[ids]

* FAST RAMP
tran 20n 300u
meas tran wake_fast max v(wake) from=20u to=300u
meas tran vstore_fast max v(vstore) from=20u to=300u
meas tran bias_fast find @n.xdut.xdet.xna4.nsg13_lv_nmos[ids] at=31u
let bias_fast_na = bias_fast*1e9
set bias_fast_na = "$&bias_fast_na"
set wake_fast = "$&wake_fast"

* SLOW RAMP
alterparam tramp=1m
reset
save v(vstore) v(wake) @n.xdut.xdet.xna4.nsg13_lv_nmos[ids]
tran 200n 1.3m
meas tran wake_slow max v(wake) from=20u to=1.3m
meas tran vstore_slow max v(vstore) from=20u to=1.3m
meas tran bias_slow find @n.xdut.xdet.xna4.nsg13_lv_nmos[ids] at=1.03m
let bias_slow_na = bias_slow*1e9

set wake_slow = "$&wake_slow"
set bias_slow_na = "$&bias_slow_na"

* POWER-UP WITH PD LOW
* The latch has no unique DC state; this run shows the state it takes with VDD ramping and
* PD low, VSTORE at 0 V. It is printed, not held by a row.
alterparam pdon=0
reset
save v(wake)
tran 20n 25u
meas tran wake_powerup_v find v(wake) at=25u

let wake_fast = $wake_fast
let wake_slow = $wake_slow
let bias_slow_na = $bias_slow_na
let wake_max_v = (wake_fast + wake_slow + abs(wake_fast - wake_slow)) / 2
let bias_fast_na = $bias_fast_na
print wake_max_v bias_fast_na bias_slow_na wake_powerup_v
.endc
.end
