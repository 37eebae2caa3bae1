didwake limiter loop: phase margin at 10 nA, 1 uA and 40 uA into the storage node, knee and sink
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
* Forced for the sink sweep. The loop runs replace this line by a DC current
* into VSTORE, the load at 1.0 V plus 10 nA, 1 uA or 40 uA for the limiter.
Vforce VSTORE 0 dc 1.0

.option abstol=1e-15

.control
set num_threads=1

* SINK SWEEP
* The sweep starts well below the knee. An operating point taken straight at
* 1.0 V converged at ss_cold with the shunt gate at 1.0 V and 150 uA sunk,
* because the gain stack carries fA there.
dc Vforce 0.6 1.6 0.002
let isink = -i(Vforce)
meas dc iload find isink at=1.0
let ilimit = isink - iload
meas dc knee_v when ilimit=1e-8
meas dc vstore_40ua_v when ilimit=4e-5
meas dc i_110 find isink at=1.1
let i_110_na = i_110*1e9
print knee_v vstore_40ua_v i_110_na
set load_at_1v = "$&iload"

* BROKEN COPIES
* The operating point starts from VSTORE at 1.3 V. From below it can settle in
* the detector's switching region near 1.02 V, which is not the limiter's loop.
* Each copy of the macro has dw_clamp cut at one node inside the loop, with a
* series voltage source and a shunt current source at the cut for Middlebrook's
* double injection. Side x is driven by the cut, side y drives it. A copy whose
* instance line is not found gets no sources, and its figures then fail.
shell cp cells.spice loop_cells_gate.spice
shell sed -i -e "/^\.subckt dw_clamp /,/^\.ends dw_clamp/s/^Xsh VSTORE g /Xsh VSTORE gx /" -e "/^Xsh VSTORE gx /a Vinj gx g dc 0 ac 1" -e "/^Xsh VSTORE gx /a Iinj 0 gx dc 0 ac 0" loop_cells_gate.spice
shell cp cells.spice loop_cells_source.spice
shell sed -i -e "/^\.subckt dw_clamp /,/^\.ends dw_clamp/s/^Xs g r sp sp /Xs g r spx spx /" -e "/^Xs g r spx spx /a Vinj spx sp dc 0 ac 1" -e "/^Xs g r spx spx /a Iinj 0 spx dc 0 ac 0" loop_cells_source.spice
shell cp cells.spice loop_cells_sense.spice
shell sed -i -e "/^\.subckt dw_clamp /,/^\.ends dw_clamp/s/^Xpd sp sp VSTORE VSTORE /Xpd sp sp vx vx /" -e "/^\.subckt dw_clamp /,/^\.ends dw_clamp/s/^Xcc VSTORE g /Xcc vx g /" -e "/^\.subckt dw_clamp /,/^\.ends dw_clamp/s/^Xf VSTORE LIM /Xf vx LIM /" -e "/^Xpd sp sp vx vx /a Vinj vx VSTORE dc 0 ac 1" -e "/^Xpd sp sp vx vx /a Iinj 0 vx dc 0 ac 0" loop_cells_sense.spice
foreach cut gate source sense
  shell cp run.sp loop_{$cut}.cir
  shell sed -i -e "/^\.control/,/^\.endc/d" -e "s/^\.include cells\.spice/.include loop_cells_{$cut}.spice/" -e "s/^Vforce VSTORE 0 dc 1\.0/Ifeed 0 VSTORE dc 10n/" -e "/^Ifeed 0 VSTORE /a .nodeset v(VSTORE)=1.3" loop_{$cut}.cir
end

* LOOP GAIN
* T = (Tv Ti - 1)/(Tv + Ti + 2), with Tv = -v(y)/v(x) from the voltage
* injection and Ti = i(y)/i(x) from the current injection.
set xnodes = ( xdut.xclamp.gx xdut.xclamp.spx xdut.xclamp.vx )
set ynodes = ( xdut.xclamp.g xdut.xclamp.sp vstore )
set pm_list = ( )
foreach cut gate source sense
  set xnode = $xnodes[1]
  set ynode = $ynodes[1]
  shift xnodes
  shift ynodes
  source loop_{$cut}.cir
  set limits = ( 1e-8 1e-6 4e-5 )
  foreach feed 10n 1u 40u
    let feed_total = $load_at_1v + $limits[1]
    shift limits
    alter ifeed dc = $&feed_total
    alter v.xdut.xclamp.vinj acmag = 1
    alter i.xdut.xclamp.iinj acmag = 0
    op
    set vdc = "$&v(vstore)"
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
    meas ac f_cross when tmag=1 fall=last
    meas ac ph_cross find tph at=f_cross
    let pm = 180 + ph_cross
    echo "pm_{$cut}_{$feed}_deg = $&pm"
    echo "f_{$cut}_{$feed}_hz = $&f_cross"
    echo "t0_{$cut}_{$feed} = $&t0"
    echo "vstore_{$cut}_{$feed}_v = $vdc"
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
