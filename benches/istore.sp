didwake storage-node current at 1.0 V, armed, no tone
.include ip/didwake.spice
.include benches/fixture.spice

.param vhold=1.0

* MACRO AND INPUT NETWORK
Xdut RFIN RFX VSTORE WAKE PD TUNE3 TUNE2 TUNE1 TUNE0 TRIM2 TRIM1 TRIM0 vdd 0 didwake
Vrf src 0 0
Xfix src RFIN RFX 0 dw_fixture

* HOST
* PD low, TUNE at code 8, TRIM at the middle code 4
Vdd vdd 0 {vdd}
Vpd pd_drive 0 0
Rpd pd_drive PD 1k
Vtune3 tune3_drive 0 {vdd}
Rtune3 tune3_drive TUNE3 1k
Vtune2 tune2_drive 0 0
Rtune2 tune2_drive TUNE2 1k
Vtune1 tune1_drive 0 0
Rtune1 tune1_drive TUNE1 1k
Vtune0 tune0_drive 0 0
Rtune0 tune0_drive TUNE0 1k
Vtrim2 trim2_drive 0 {vdd}
Rtrim2 trim2_drive TRIM2 1k
Vtrim1 trim1_drive 0 0
Rtrim1 trim1_drive TRIM1 1k
Vtrim0 trim0_drive 0 0
Rtrim0 trim0_drive TRIM0 1k

* HOST INPUT ON WAKE
Xload_p wake_b WAKE vdd vdd sg13_lv_pmos w=0.3u l=0.13u
Xload_n wake_b WAKE 0 0 sg13_lv_nmos w=0.15u l=0.13u

* STORAGE NODE SOURCE
* The run starts from the operating point at 1.0 V, and the current is read
* over the last 100 us. A ramp from 0 V would lift LIM through its coupling cap
* and leave the shunt on for milliseconds.
Vstore store_drive 0 {vhold}
Rstore store_drive VSTORE 10k

.save i(Vstore) v(VSTORE) v(WAKE)

.control
set num_threads=1
tran 100n 300u
meas tran i_avg avg i(Vstore) from=200u to=300u
meas tran i_early avg i(Vstore) from=100u to=200u
meas tran vstore_v avg v(VSTORE) from=200u to=300u
let i_na = -i_avg*1e9
let i_drift_na = (i_early - i_avg)*1e9
print i_na i_drift_na vstore_v
.endc
.end
