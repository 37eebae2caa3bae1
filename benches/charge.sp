didwake limiter: charge from 0 V by a DC current, limiter sink below 1.15 V
.include ip/didwake.spice
.include benches/fixture.spice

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

* STORAGE NODE
* Fed from 0 V. The operating point holds VSTORE at 0 V, then the feed charges
* it with no tone, as a weak signal would.
Ifeed 0 VSTORE dc 20n
.ic v(VSTORE)=0

.option abstol=1e-15

.control
set num_threads=1

* LIMITER CURRENT
* This copy has ammeters on the storage pin of dw_clamp (vown) and in the
* sources of its devices to VSS (vsink). The sink is read on vsink, so it is
* the conduction current and not the charge of the limiter's capacitances.
* The detune switch only carries RF and is left out.
shell cp cells.spice charge_cells_own.spice
shell sed -i -e "/^\.subckt dw_clamp /,/^\.ends dw_clamp/s/ VSTORE / vown /g" -e "/^\.subckt dw_clamp /,/^\.ends dw_clamp/s/ VSTORE / vown /g" -e "s/^\.subckt dw_clamp RFX vown /.subckt dw_clamp RFX VSTORE /" -e "/^\.subckt dw_clamp /a Vown VSTORE vown dc 0" -e "/^\.subckt dw_clamp /a Vsink vsink VSS dc 0" -e "/^\.subckt dw_clamp /,/^\.ends dw_clamp/s/^\\(X[^d][^ ]* [^ ]* [^ ]*\\) VSS \\([^ ]* sg13_[lh]v_nmos\\)/\\1 vsink \\2/" -e "/^\.subckt dw_clamp /,/^\.ends dw_clamp/s/^\\(Xd[^t][^ ]* [^ ]* [^ ]*\\) VSS \\([^ ]* sg13_[lh]v_nmos\\)/\\1 vsink \\2/" -e "/^\.subckt dw_clamp /,/^\.ends dw_clamp/s/^\\(X[^ ]*\\) VSS \\([^ ]* [^ ]* [^ ]* sg13_[lh]v_pmos\\)/\\1 vsink \\2/" charge_cells_own.spice
shell cp run.sp charge_own.cir
shell sed -i -e "/^\.control/,/^\.endc/d" -e "s/^\.include cells\.spice/.include charge_cells_own.spice/" charge_own.cir
source charge_own.cir

* 20 NA FOR 200 US
tran 0.2u 200u 0 0.2u
let sink = i(v.xdut.xclamp.vsink)
let below = v(VSTORE) lt 1.15
let limit_sink_20n_na = vecmax(sink*below)*1e9
let gate_max_20n_v = vecmax(v(xdut.xclamp.g)*below)
meas tran vstore_end_20n_v find v(VSTORE) at=200u
let reached_20n = 0
if vecmax(v(VSTORE)) > 1.1
  meas tran t_110 when v(VSTORE)=1.1 rise=1
  let t_110_20n_us = t_110*1e6
  let reached_20n = 1
  print t_110_20n_us
end
print reached_20n limit_sink_20n_na gate_max_20n_v
destroy

* 2 UA FOR 2 US
reset
alter ifeed dc = 2u
tran 2n 2u 0 2n
let sink = i(v.xdut.xclamp.vsink)
let below = v(VSTORE) lt 1.15
let limit_sink_2u_na = vecmax(sink*below)*1e9
let gate_max_2u_v = vecmax(v(xdut.xclamp.g)*below)
meas tran vstore_end_2u_v find v(VSTORE) at=2u
let reached_2u = 0
if vecmax(v(VSTORE)) > 1.1
  meas tran t_110 when v(VSTORE)=1.1 rise=1
  let t_110_2u_us = t_110*1e6
  let reached_2u = 1
  print t_110_2u_us
end
print reached_2u limit_sink_2u_na gate_max_2u_v
.endc
.end
