didwake limiter loop: own sink sweeps, knee, release and phase margin at 10 nA, 1 uA and 40 uA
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
* Forced for the sink sweeps. The copies below replace this line by a DC or
* stepped current into VSTORE.
Vforce VSTORE 0 dc 1.0

.option abstol=1e-15

.control
set num_threads=1

* RECTIFIER
* With no tone the pump chain behind the last diode is a string of reverse-biased
* diodes on fA to pA, which Newton can't solve at 0 C. Every copy below keeps of
* dw_rect only the elements whose nodes all lie on o16, VSTORE and VSS (storage
* cap, RF filter and their parasitics), at every corner. Continuation lines are
* joined first. Fewer than three elements kept, or all of them, stops the run.
shell cp cells.spice loop_cells.spice
shell sed -i -e ":a" -e "N" -e "s/\\n+/ /" -e "ta" -e "P" -e "D" loop_cells.spice
shell sed -i -e "/^\\.subckt dw_rect /I,/^\\.ends/Is/[[:space:]]\\+/ /g" -e "/^\\.subckt dw_rect /I,/^\\.ends/Is/[ ]*=[ ]*/=/g" -e "/^\\.subckt dw_rect /I,/^\\.ends/Is/[ ]*;.*//" -e "/^\\.subckt dw_rect /I,/^\\.ends/Is/^\\([rcl][^ ]* \\(o16\\|vstore\\|vss\\) \\(o16\\|vstore\\|vss\\) [^ ]\\)/@\\1/I" -e "/^\\.subckt dw_rect /I,/^\\.ends/Is/^\\(x[^ ]*\\( \\(o16\\|vstore\\|vss\\)\\)\\+ [^[:space:]=]\\+\\( [^[:space:]=]\\+=[^ ]*\\)*[ ]*\\)$/@\\1/I" -e "/^\\.subckt dw_rect /I,/^\\.ends/Is/^[^@.].*//" -e "/^\\.subckt dw_rect /I,/^\\.ends/Is/^@//" loop_cells.spice
shell sed -n "/^\\.subckt dw_rect /I,/^\\.ends/Ip" cells.spice | grep "^[A-Za-z]" | sed -n "w loop_rect_full.spice"
shell sed -n "/^\\.subckt dw_rect /I,/^\\.ends/Ip" loop_cells.spice | grep "^[A-Za-z]" | sed -n "w loop_rect_kept.spice"
let rect_full = `cat loop_rect_full.spice | grep -c .`
let rect_kept = `cat loop_rect_kept.spice | grep -c .`
print rect_kept
if rect_kept < 3 or rect_kept >= rect_full
  echo "Error: the loop copy of dw_rect keeps $&rect_kept of its $&rect_full elements"
  quit 1
end

* LIMITER CURRENT
* The detector's load rises with VSTORE, so the limiter's own current is read
* on its own. This copy has an ammeter on the storage pin of dw_clamp (vown)
* and one in the sources of its devices to VSS (vsink). The detune switch is
* left out, since its channel only carries RF. In transients vsink carries the
* conduction current alone, not the charge of the limiter's capacitances.
shell cp loop_cells.spice loop_cells_own.spice
shell sed -i -e "/^\.subckt dw_clamp /,/^\.ends dw_clamp/s/ VSTORE / vown /g" -e "/^\.subckt dw_clamp /,/^\.ends dw_clamp/s/ VSTORE / vown /g" -e "s/^\.subckt dw_clamp RFX vown /.subckt dw_clamp RFX VSTORE /" -e "/^\.subckt dw_clamp /a Vown VSTORE vown dc 0" -e "/^\.subckt dw_clamp /a Vsink vsink VSS dc 0" -e "/^\.subckt dw_clamp /,/^\.ends dw_clamp/s/^\\(X[^d][^ ]* [^ ]* [^ ]*\\) VSS \\([^ ]* sg13_[lh]v_nmos\\)/\\1 vsink \\2/" -e "/^\.subckt dw_clamp /,/^\.ends dw_clamp/s/^\\(Xd[^t][^ ]* [^ ]* [^ ]*\\) VSS \\([^ ]* sg13_[lh]v_nmos\\)/\\1 vsink \\2/" -e "/^\.subckt dw_clamp /,/^\.ends dw_clamp/s/^\\(X[^ ]*\\) VSS \\([^ ]* [^ ]* [^ ]* sg13_[lh]v_pmos\\)/\\1 vsink \\2/" loop_cells_own.spice
shell cp run.sp loop_own.cir
shell sed -i -e "/^\.control/,/^\.endc/d" -e "s/^\.include cells\.spice/.include loop_cells_own.spice/" loop_own.cir

* SWEEP COPY
* A capacitor has no part in the DC solution, so the sweep copy leaves Xcc
* out. At 0 C some points still fail Newton on the tuning bank and fall back to
* a transient from 0 V of 10 us, and in it Xcc couples the step of VSTORE onto
* G, where the restore sink takes milliseconds to remove it.
shell cp loop_cells_own.spice loop_cells_sweep.spice
shell sed -i -e "/^\.subckt dw_clamp /,/^\.ends dw_clamp/s/^Xcc /*Xcc /" loop_cells_sweep.spice
shell cp loop_own.cir loop_sweep.cir
shell sed -i -e "s/^\.include loop_cells_own\.spice/.include loop_cells_sweep.spice/" loop_sweep.cir
source loop_sweep.cir

* SINK SWEEPS
* Up from well below the knee, then down from 1.6 V with a fresh operating
* point. With every node of the loop held by a restoring current the two
* sweeps are the same curve. Fallback points at 0 C take seconds each, so the
* step is 10 mV and the crossings are read on the logarithm of the current.
dc Vforce 0.6 1.6 0.01
let isink = -i(Vforce)
let own = i(v.xdut.xclamp.vown)
let own_log = log10(abs(own) + 1e-18)
let gate = v(xdut.xclamp.g)
let gain = deriv(gate)
meas dc knee_v when own_log=-8
meas dc gate_knee_v find gate at=knee_v
meas dc vstore_1ua_v when own_log=-6
meas dc vstore_40ua_v when own_log=-4.39794
meas dc own_110 find own at=1.1
meas dc own_115 find own at=1.15
meas dc i_110 find isink at=1.1
meas dc lim_knee_v find v(xdut.lim) at=knee_v
meas dc gain_knee find gain at=knee_v
meas dc gain_1ua find gain at=vstore_1ua_v
meas dc feed_40u find isink at=vstore_40ua_v
let own_110_na = own_110*1e9
let own_115_na = own_115*1e9
let i_110_na = i_110*1e9
let knee_above_lim_v = knee_v - lim_knee_v
print knee_v knee_above_lim_v vstore_40ua_v own_110_na own_115_na i_110_na gain_knee gain_1ua
set knee = "$&knee_v"
set hold_feed = "$&feed_40u"
set points = ( "$&knee_v" "$&vstore_1ua_v" "$&vstore_40ua_v" )
set upplot = $curplot

dc Vforce 1.6 0.6 -0.01
let own = i(v.xdut.xclamp.vown)
let own_log = log10(abs(own) + 1e-18)
meas dc knee_down_v when own_log=-8
meas dc vstore_40ua_down_v when own_log=-4.39794
let count = length(own)
let gate_down = v(xdut.xclamp.g)
let index = 0
while index < count
  let gate_down[index] = v(xdut.xclamp.g)[count - 1 - index]
  let index = index + 1
end
let sweep_gate_diff_mv = vecmax(abs(gate_down - {$upplot}.gate))*1000
let sweep_knee_diff_mv = abs(knee_down_v - {$upplot}.knee_v)*1000
let sweep_40ua_diff_mv = abs(vstore_40ua_down_v - {$upplot}.vstore_40ua_v)*1000
print sweep_gate_diff_mv sweep_knee_diff_mv sweep_40ua_diff_mv

* RELEASE
* The feed holds the limiter at 40 uA, then drops to zero in 20 ns as when the
* tone stops. The figure runs from VSTORE falling through the knee to the last
* fall of the limiter's sink through 10 nA. It is negative when the sink is
* already below 10 nA as VSTORE passes the knee. A sink still above 10 nA at
* the end prints released = 0 and the time to the end as a lower bound.
shell cp loop_own.cir loop_release.cir
shell sed -i -e "s/^Vforce VSTORE 0 dc 1\.0/Ifeed 0 VSTORE pwl(0 $hold_feed 2u $hold_feed 2.02u 0)/" loop_release.cir
source loop_release.cir
tran 2n 12u 0 2n
let sink = i(v.xdut.xclamp.vsink)
meas tran vstore_hold_v find v(VSTORE) at=2u
meas tran vstore_min_v min v(VSTORE) from=2u
meas tran t_knee when v(VSTORE)=$knee fall=1
meas tran sink_end find sink at=12u
if sink_end < 1e-8
  meas tran t_release when sink=1e-8 fall=last
  let release_ns = (t_release - t_knee)*1e9
  let released = 1
else
  let release_ns = (12u - t_knee)*1e9
  let released = 0
end
print vstore_hold_v vstore_min_v release_ns released
destroy

* BROKEN COPIES
* Each copy of the macro has dw_clamp cut at one node inside the loop, with a
* series voltage source and a shunt current source at the cut for Middlebrook's
* double injection. Side x is driven by the cut, side y drives it. A copy whose
* instance line is not found gets no sources, and its figures then fail.
shell cp loop_cells.spice loop_cells_gate.spice
shell sed -i -e "/^\.subckt dw_clamp /,/^\.ends dw_clamp/s/^Xsh VSTORE g /Xsh VSTORE gx /" -e "/^Xsh VSTORE gx /a Vinj gx g dc 0 ac 1" -e "/^Xsh VSTORE gx /a Iinj 0 gx dc 0 ac 0" loop_cells_gate.spice
shell cp loop_cells.spice loop_cells_source.spice
shell sed -i -e "/^\.subckt dw_clamp /,/^\.ends dw_clamp/s/^Xs g r sp sp /Xs g r spx spx /" -e "/^Xs g r spx spx /a Vinj spx sp dc 0 ac 1" -e "/^Xs g r spx spx /a Iinj 0 spx dc 0 ac 0" loop_cells_source.spice
shell cp loop_cells.spice loop_cells_sense.spice
shell sed -i -e "/^\.subckt dw_clamp /,/^\.ends dw_clamp/s/^Xpd sp sp VSTORE VSTORE /Xpd sp sp vx vx /" -e "/^\.subckt dw_clamp /,/^\.ends dw_clamp/s/^Xcc VSTORE g /Xcc vx g /" -e "/^\.subckt dw_clamp /,/^\.ends dw_clamp/s/^Xf VSTORE LIM /Xf vx LIM /" -e "/^Xpd sp sp vx vx /a Vinj vx VSTORE dc 0 ac 1" -e "/^Xpd sp sp vx vx /a Iinj 0 vx dc 0 ac 0" loop_cells_sense.spice
foreach cut gate source sense
  shell cp run.sp loop_{$cut}.cir
  shell sed -i -e "/^\.control/,/^\.endc/d" -e "s/^\.include cells\.spice/.include loop_cells_{$cut}.spice/" -e "s/^Vforce VSTORE 0 dc 1\.0/Vforce choke 0 dc 1.0/" -e "/^Vforce choke 0 /a Lchoke choke VSTORE 1e9" -e "/^Vforce choke 0 /a .include loop_start.ns" loop_{$cut}.cir
  shell cp loop_cells_{$cut}.spice loop_cells_{$cut}_start.spice
  shell sed -i -e "/^\.subckt dw_clamp /,/^\.ends dw_clamp/s/^Xcc /*Xcc /" loop_cells_{$cut}_start.spice
  shell cp run.sp loop_{$cut}_start.cir
  shell sed -i -e "/^\.control/,/^\.endc/d" -e "s/^\.include cells\.spice/.include loop_cells_{$cut}_start.spice/" loop_{$cut}_start.cir
end

* LOOP GAIN
* T = (Tv Ti - 1)/(Tv + Ti + 2), with Tv = -v(y)/v(x) from the voltage
* injection and Ti = i(y)/i(x) from the current injection. VSTORE is held
* through a 1 GH choke at the points of the sweep where the limiter itself
* takes 10 nA, 1 uA or 40 uA. A current feed let the operating point settle in
* the detector's switching region near 1.0 V, and the choke is open at 1 Hz.
* The phase is taken relative to its value at 1 Hz and wrapped to +/-180
* degrees, since the cuts inside the sense start at -180 with this sign
* convention. A loop gain that
* stays below one has no crossover and cannot meet -1, so that case prints its
* peak gain and counts as 90 degrees.
* At 0 C Newton fails on the tuning bank for some cases, and the transient
* fallback leaves VSTORE near 0 V behind the choke. Each case therefore starts
* from nodesets written at the end of a DC sweep up to its level, taken on a
* start copy of the same cut with VSTORE forced and Xcc left out. A case whose
* VSTORE is more than 1 mV off its level stops the run.
set xnodes = ( xdut.xclamp.gx xdut.xclamp.spx xdut.xclamp.vx )
set ynodes = ( xdut.xclamp.g xdut.xclamp.sp vstore )
set pm_list = ( )
foreach cut gate source sense
  set xnode = $xnodes[1]
  set ynode = $ynodes[1]
  shift xnodes
  shift ynodes
  set levels = ( $points )
  foreach feed 10n 1u 40u
    set level = $levels[1]
    shift levels
    source loop_{$cut}_start.cir
    let start_step = ($level - 0.6)/20
    dc Vforce 0.6 $level $&start_step
    wrnodev loop_start.ns
    shell sed -i -e "s/^\.ic /.nodeset /" loop_start.ns
    source loop_{$cut}.cir
    alter vforce dc = $level
    alter v.xdut.xclamp.vinj acmag = 1
    alter i.xdut.xclamp.iinj acmag = 0
    op
    set vdc = "$&v(vstore)"
    set gdc = "$&v(xdut.xclamp.g)"
    if abs($vdc - $level) > 1m
      echo "Error: the $cut cut at $feed settled at $vdc V, not at $level V"
      quit 1
    end
    ac dec 20 1 10g
    let tv = -v($ynode)/v($xnode)
    set vplot = "$curplot"
    alter v.xdut.xclamp.vinj acmag = 0
    alter i.xdut.xclamp.iinj acmag = 1
    ac dec 20 1 10g
    let iy = i(v.xdut.xclamp.vinj)
    let ti = iy/(1 - iy)
    let tv = {$vplot}.tv
    let t = (tv*ti - 1)/(tv + ti + 2)
    let tmag = mag(t)
    let tph = 180/pi*cph(t)
    let t0 = tmag[0]
    let tpeak = vecmax(tmag)
    if tpeak > 1
      meas ac f_cross when tmag=1 fall=last
      meas ac ph_cross find tph at=f_cross
      let phase_shift = ph_cross - tph[0]
      let phase_shift = phase_shift - 360*floor((phase_shift + 180)/360)
      let pm = 180 - abs(phase_shift)
      echo "f_{$cut}_{$feed}_hz = $&f_cross"
    else
      let pm = 90
      echo "tpeak_{$cut}_{$feed} = $&tpeak"
    end
    echo "pm_{$cut}_{$feed}_deg = $&pm"
    echo "t0_{$cut}_{$feed} = $&t0"
    echo "vstore_{$cut}_{$feed}_v = $vdc"
    echo "gate_{$cut}_{$feed}_v = $gdc"
    set pm_list = ( $pm_list $&pm )
  end
end

* SMALLEST MARGIN
let pm_deg = 1000
foreach value $pm_list
  let pm_deg = min(pm_deg, $value)
end
print pm_deg
.endc
.end
