didwake host current, armed and with PD
.include ip/didwake.spice
.include benches/fixture.spice

.param tune_level=1

* MACRO AND INPUT NETWORK
Xdut rfin rfx vstore wake pd tune3 tune2 tune1 tune0 trim2 trim1 trim0 vdd 0 didwake
Vrf src 0 0
Xfix src rfin rfx 0 dw_fixture

* HOST SUPPLY AND INPUTS
* Phases of 100 us: PD with VSTORE at 0 V, armed at 0 V, 0.5 V and 0.85 V, then PD at 0.85 V.
Vdd vdd 0 {vdd}
Vpd pd_drive 0 pwl(0 {vdd} 100u {vdd} 100.001u 0 400u 0 400.001u {vdd})
Rpd pd_drive pd 1k
Vtune3 tune3_drive 0 {tune_level*vdd}
Rtune3 tune3_drive tune3 1k
Vtune2 tune2_drive 0 {tune_level*vdd}
Rtune2 tune2_drive tune2 1k
Vtune1 tune1_drive 0 {tune_level*vdd}
Rtune1 tune1_drive tune1 1k
Vtune0 tune0_drive 0 {tune_level*vdd}
Rtune0 tune0_drive tune0 1k
Vtrim2 trim2_drive 0 {vdd}
Rtrim2 trim2_drive trim2 1k
Vtrim1 trim1_drive 0 0
Rtrim1 trim1_drive trim1 1k
Vtrim0 trim0_drive 0 0
Rtrim0 trim0_drive trim0 1k

* HOST INPUT ON WAKE
* on its own supply, so that its leakage is not counted as the macro's
Vhost vhost 0 {vdd}
Xload_p wake_b wake vhost vhost sg13_lv_pmos w=0.3u l=0.13u
Xload_n wake_b wake 0 0 sg13_lv_nmos w=0.15u l=0.13u

* STORAGE NODE DRIVE
Vstore store_drive 0 pwl(0 0 200u 0 200.1u 0.5 300u 0.5 300.1u 0.85)
Rstore store_drive vstore 100k

.control
set num_threads=1
save i(vdd) i(vpd) i(vtune3) i(vtune2) i(vtune1) i(vtune0) i(vtrim2)

* TUNE CODE 15
* Host current is the supply current plus what every input driven high delivers.
tran 100n 500u
let supply_15 = -i(vdd) - i(vtrim2) - i(vtune3) - i(vtune2) - i(vtune1) - i(vtune0)
let with_pd_15 = supply_15 - i(vpd)
meas tran pd0_15 avg with_pd_15 from=60u to=100u
meas tran armed0_15 avg supply_15 from=160u to=200u
meas tran armed5_15 avg supply_15 from=260u to=300u
meas tran armed85_15 avg supply_15 from=360u to=400u
meas tran pd85_15 avg with_pd_15 from=460u to=500u
let armed_15 = (armed0_15 + armed5_15 + abs(armed0_15 - armed5_15)) / 2
let armed_15 = (armed_15 + armed85_15 + abs(armed_15 - armed85_15)) / 2
let pd_15 = (pd0_15 + pd85_15 + abs(pd0_15 - pd85_15)) / 2
set armed_15 = "$&armed_15"
set pd_15 = "$&pd_15"

* TUNE CODE 0
alterparam tune_level=0
reset
tran 100n 500u
let supply_0 = -i(vdd) - i(vtrim2)
let with_pd_0 = supply_0 - i(vpd)
meas tran pd0_0 avg with_pd_0 from=60u to=100u
meas tran armed0_0 avg supply_0 from=160u to=200u
meas tran armed5_0 avg supply_0 from=260u to=300u
meas tran armed85_0 avg supply_0 from=360u to=400u
meas tran pd85_0 avg with_pd_0 from=460u to=500u
let armed_0 = (armed0_0 + armed5_0 + abs(armed0_0 - armed5_0)) / 2
let armed_0 = (armed_0 + armed85_0 + abs(armed_0 - armed85_0)) / 2
let pd_0 = (pd0_0 + pd85_0 + abs(pd0_0 - pd85_0)) / 2

* WORST OF BOTH CODES
let armed_15 = $armed_15
let pd_15 = $pd_15
let i_armed_na = 1e9 * (armed_15 + armed_0 + abs(armed_15 - armed_0)) / 2
let i_pd_na = 1e9 * (pd_15 + pd_0 + abs(pd_15 - pd_0)) / 2
print i_armed_na i_pd_na
.endc
.end
