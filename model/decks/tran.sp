* WHOLE MACRO ON THE TONE FROM ONE START
* The sensitivity bench's fixture, code search and start distribution, with the tone on
* from VSTORE at {tone_start}. The model bench runs it from two starts and reads the slopes.
.include ip/didwake.spice
.include benches/fixture.spice

.param ftone=915e6
.param rfon=0
.param amp={rfon*sqrt(8*50*1e-3*pow(10, pin_dbm/10))}
.param vstart=1.1
.param vstage={vstart}
.csparam tone_start={tone_start}
.param tune3=0 tune2=0 tune1=0 tune0=0

* RF SOURCE
Brf tone 0 V={amp*min(time/20n, 1)*sin(2*pi*ftone*time)}
Vac src tone dc 0 ac 1
Xfix src RFIN RFX 0 dw_fixture

.include model/decks/host.spice
Xdut RFIN RFX VSTORE WAKE PD TUNE3 TUNE2 TUNE1 TUNE0 TRIM2 TRIM1 TRIM0 vdd 0 didwake

* START
* The code search runs with VSTORE held at 1.1 V and the stage levels set to match, as in the
* sensitivity bench, because at 0 C its operating point fails lower down. The tone then starts
* from {tone_start} with the hold let go.
.param rhold=1
Vhold hold 0 {vstart}
Rhold hold VSTORE {rhold}
.include benches/rect_ic.spice
.include benches/nearest_code.spice

.save v(VSTORE) v(RFX)

.control
set num_threads=1
alterparam rhold = 1e15
alterparam rfon = 1
alterparam vstart = $&tone_start
alterparam vstage = $&tone_start
reset
* The cold code search leaves a 2 s transient start in 1 ms steps, which reset keeps and
* which cannot follow the tone, so stepping and a short start are set back.
optran 1 1 1 100n 10u 0
* Gear integration damps the input tank numerically: at a 50 ps step RFX came out 18%
* below the AC figure at tt, at 10 ps 1.5% below. The trapezoidal rule at 25 ps keeps RFX
* within 2.5% of AC at half the run time of gear at 10 ps.
option method=trap
tran 25p 4u 0 25p
meas tran level_early avg v(VSTORE) from=2.5u to=3.25u
meas tran level_late avg v(VSTORE) from=3.25u to=4u
echo "window 2.5e-6 3.25e-6 $&level_early"
echo "window 3.25e-6 4e-6 $&level_late"
meas tran rfx_high max v(RFX) from=3.9u to=4u
meas tran rfx_low min v(RFX) from=3.9u to=4u
let va_tran_mv = (rfx_high - rfx_low)*500
print va_tran_mv
.endc
