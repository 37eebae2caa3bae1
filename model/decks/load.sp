* STORAGE-NODE LOAD, RECTIFIER LEFT OUT
* VSTORE held at each level in turn, no tone, armed with the middle trim code.
* Each level starts from its own operating point, since a ramp lifts LIM through
* the limiter's coupling cap and leaves the shunt on for milliseconds. At ss_cold the
* detector's bias leaves its operating point slowly below 1 V (20 nA falling to 0.7 nA
* at 0.9 V over 3 ms), so each level runs 3 ms and is read over its last millisecond.
Xdut RFIN RFX VSTORE WAKE PD TUNE3 TUNE2 TUNE1 TUNE0 TRIM2 TRIM1 TRIM0 vdd 0 didwake_norect
Rsrc RFIN 0 50
Rcoil RFX 0 2.7
.param vload=1.0
Vstore store_drive 0 {vload}
Rstore store_drive VSTORE 1k

* middle tuning code
.param tune3=1 tune2=0 tune1=0 tune0=0
.include model/decks/host.spice
.save i(Vstore)

.control
set num_threads=1
foreach level 0.2 0.4 0.6 0.8 0.9 0.95 1.0 1.05 1.1 1.15 1.2 1.25 1.3 1.35 1.4 1.45 1.5
  alterparam vload = $level
  reset
  tran 10u 3m
  meas tran i_early avg i(Vstore) from=2m to=2.5m
  meas tran i_late avg i(Vstore) from=2.5m to=3m
  echo "load $level $&i_early $&i_late"
  destroy
end
.endc
