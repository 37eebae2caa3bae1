# Design failures

Each entry gives what failed, why, and what was changed. Unless an entry names a bench, its
figures come from scratch ngspice runs of the schematic made while designing, which are not
part of CI.

## Rectifier starved by body effect

The first chain had every diode's bulk on VSS. Driven with 0.39 V at RFX and held at 1.1 V, it
delivered 6.6 nA at tt and 0.1 nA at ss, 0 C, against a load budget of 8 nA. The upper diodes
sit up to 1.1 V above their bulk, and their zero-bias current falls by two to three decades.
Each hold node now has an isolated p-well that holds the diode on either side of it, with the
bulk on the hold node, which brought the ss, 0 C figure to 4.6 nA (see the rectifier notes).

## Kit junction diode stops the transient

The isolated wells' junctions were first modelled with the kit's dantenna diode. The transient
stopped at 5 ns with a time step too small on the diode's internal series-resistance node. The
junction is reverse biased and its leakage is below 1 fA, so it is kept as an estimated
capacitance only.

## Initial conditions lost on a failed operating point

A first RF run ignored the rectifier's start values, and VSTORE started at 0 V. Empty stand-in
cells left DET and LIM floating, the operating point failed, and ngspice fell back to a
transient operating point that drops every .ic. Every net now has a DC path, and the benches
print VSTORE at the start of the tone so that a lost start shows.

## Tuning bank loaded through the host's drivers

With the switch gates wired straight to the TUNE pins, an off switch's gate-drain overlap
coupled the RF at its drain into the host's 1 kohm driver. At -18 dBm at tt the RFX amplitude
was 0.19 V against 0.22 V with the gates fed through 44 kohm of rhigh (1.3 dB), and the
storage node fell from its 1.08 V start. The gates are now fed through rhigh, which also
lowers the off-state capacitance. Together with the removal of a fixed bank unit, code 0 moved
from 1040 to 1098 MHz at tt.

## Code chosen at the wrong operating point

The sensitivity bench first chose its code by AC with VSTORE at 0 V. The rectifier's
capacitance at 1.1 V is lower, so the loaded resonance sat one code higher, and the chosen code
gave 0.25 V at RFX against 0.28 V one code up. The code search now holds VSTORE at the bench's
start value.

## Tuning bank drawn too large

The first bank, with 7.4 um units and 40 um switches, left code 15 at ff_hot only 15 MHz under
840 MHz with the rectifier at its planned capacitance. The units became 7.8 um with 56 um of
switch, and the switches were kept at VSS with no drain bias, because a bias toward VDD would
leak about 1 nA per um of switch at ff_hot.

## Gate tunnelling into the TUNE pins

The thin-oxide bank switches draw gate tunnelling current from their TUNE pins, 0.34 nA per um
of switch at ff_hot, which is 281 nA at code 15 against the 50 nA host-current limit. Halving
the switches halves the current but takes the bank Q to about 70 at ss_cold. This is not fixed,
and the host-current rows stay open.

## Crowbar current from a VSTORE-powered complement of DET

The level shifter first cleared its latch from a complement of DET made by an inverter on
VSTORE. While the current-starved DET edge slewed over 1 us, that inverter drew 114 fC from
VSTORE at tt and 765 fC at ff_hot, a dip of 57 to 380 mV on the storage cap. Starving the
inverter fixed ff_hot but left the complement too weak to clear the latch at ss_cold. DET now
only sets the latch, and PD alone clears it.

## Latch contention during PD

With PD and DET both high, the latch nodes fought and drew 2 to 3.7 uA from VDD. An inverted PD
now opens the set path, which leaves 2.3 nA.

## Latch state at the operating point

The level shifter's latch has no unique DC state. At tt the operating point landed metastable,
with both nodes at 0.44 V and 1.26 uA from VDD. A 2 um by 2 um cap_cmim on one node makes the latch
come up with WAKE low when VDD ramps, and every bench starts with a PD pulse.

## Model thresholds of wide single fingers

Single-finger devices wider than 5 um gave wrong thresholds in the model (an 80 um pMOS read
0.58 V against 0.35 V). Every detector device keeps fingers of 5 um or less.

## DET high on a partial VSTORE

At 0.2 to 0.7 V on VSTORE, nMOS leakage in the hysteresis path beat the pMOS mirror pull-up and
DET went high. The feedback device is now long and narrow and the output stage is current
starved.

## LIM held up after a fast VSTORE ramp

A fast ramp lifts LIM through its coupling cap, and only nA of leakage discharges it, so the
limiter shunt stayed on for milliseconds. The storage current read 31 uA after a 50 us ramp, and
at 0 dBm from 0 V VSTORE parked at 0.45 to 0.54 V. The coupling cap was made smaller and the
storage-current bench starts from the operating point. A faster LIM discharge path is still
needed.

## Trip read high on a ramp

The stack runs on nA through large gate capacitance, so the trip lagged a 1 mV/us ramp by 50 to
70 mV. Channel lengths in the stack went from 1 um to 0.5 um, the X and Y caps were reduced,
and the trim bench uses a DC sweep.

## DC sweeps through the Schmitt's jump

DC sweeps fail to converge at the Schmitt's jump, worst at ss, and the fallback returns a point
with LIM pumped up. The trim search takes the trip at the first point with DET high or with
VSTORE more than 10 mV below its drive through 10 kohm.

## Temperature lost on reset

`reset` reloads the deck's own temperature, so the first trim sweep at ff_hot ran at 70 C and
not at 27 C. The trim bits are set with `alter` and the temperature with `option temp`, with no
`reset` between them.

## Limiter without gain

LIM rises about 0.73 V per volt of VSTORE, so a shunt gated by LIM can't sink 1 nA or less at
1.1 V at ff_hot and tens of uA at 1.45 V. At ff_hot it sinks 368 nA at 1.1 V, and the knee sits
at 1.15 V at tt and 1.01 V at ff_hot, below the planned 1.22 to 1.40 V. This is not fixed. The
limiter needs a second gain stage at DC with the capacitive path kept for fast steps.

## Whole bench held in power-down by its own host model

The whole bench's PD timer (a current into 1 pF that raises PD 1 us after the host sees WAKE)
first stopped as soon as WAKE fell, which left PD at 0.9 V. It was made to hold once started,
but with that feedback the operating point has a second solution with the timer node high, so
PD was high from the start and WAKE never rose at tt. The timer current is now enabled only
after 30 ns, once the reset pulse is over, so the operating point has the timer at zero.

## Reset pulse lost in the whole bench's host model

The host model summed the reset pulse with the timer's term before clipping it at zero, so the
timer's offset of -1000 swallowed the pulse and PD stayed low at the operating point. The latch
then came up with WAKE high at tt (1.19 V at t = 0), and a run would have counted that level as
a wake-up. The reset pulse is now added after the clip, and the bench counts WAKE only when it
reads low at 30 ns, after the reset.

## Operating point in NaN at ss and 0 C

The sensitivity bench's operating points at ss, 0 C failed in every gmin and source stepping,
and the transient fallback ended in NaN at code 13, so the code search stopped and ss_cold gave
no figure. With gmin at 1 fS in place of 1 pS the fallback converges at every code.

## Storage node discharged by the whole bench's reset pulse

Once the reset pulse reached PD, it also discharged VSTORE through the clamp's discharge path,
from 0.985 V to 0.904 V at tt in its 20 ns. The tone then had 100 mV to climb, so WAKE rose at
19.1 us, too late for the host's PD 1 us later within the 20 us run (wake_ok 0). The bench's
storage drive now holds VSTORE through the reset pulse and opens at 25 ns (0.977 V at 30 ns
against the 0.985 V drive), and WAKE rose at 14.1 us, cleared by PD 1 us later.

## Knee sweep of the clamp bench at ss and 0 C

At ss_cold no point of the clamp bench's DC knee sweep converges. Each point falls back to the
transient operating point, which leaves the bench's hold switch open, so the sweep reads fA and
finds no knee, and the run from the knee can't start. With a 1 kohm resistor in place of the
switch for the sweep, the fallback points gave a knee of 1.036 V, 0.2 nA at 1.1 V and 660 uA at
1.45 V, which are not a usable limiter curve. This is not fixed. The limiter's redesign with
gain and its own loop bench will replace this sweep.

## Bank gate drive on a slow reference

The drive for the bank's switch gates regulates its supply with a loop biased on pA to nA, too
slow to supply the charge of newly selected gates after a TUNE edge. A 10.1 pF reservoir on the
supply now gives that charge; all four bits switching on at once dip it by about 40 mV
(tune_drive bench).

## Thin-oxide pass device in the gate drive

A thin-oxide pass device in the drive leaked at ff_hot. It is a thick-oxide pMOS (0.15 um by
8 um) now.

## Gain lost in the gate drive's follower

A plain source follower lost gain in the drive. The drive uses a flipped follower.

## Short mirrors in the gate drive

Mirrors of 2 um length in the drive moved the gate level through drain-induced barrier
lowering. They were lengthened.

## Operating point of the gate drive with the default gmin

With the default gmin of 1 pS the operating point at ss_cold converged with the drive's
reference collapsed and the gates off, because every current in the drive is a few pA. gmin
is 1 fS for every bench (signoff/didwake.toml, [spice] options).

## Bank loss without a fixed capacitor

With the span cut to about 0.85 pF and no fixed capacitor, the code nearest 915 MHz moved up
the bank and its loss resistance fell under 5 R_LP. A fixed 315 fF shunt holds the span's
bottom, so that code sits near the middle at tt. The drawn cells and the larger rectifier later
took over that part, and the shunt went: the code nearest 915 MHz is code 6 at tt, 4 at ss_cold
and 7 at ff_hot, with 25.0, 28.1 and 24.3 kohm.

## Self-cascode reference of the detector

The detector's first reference in this issue was a self-cascode, which was dropped. The trip
is now LIM less a thin-oxide nMOS drop plus a thick-oxide pMOS drop, two pairs whose threshold
voltages track over process.

## Tunnelling bias device wired as a diode

The gate-tunnelling bias device was first wired wrongly. Its channel and body are on VSTORE
and its gate is the bias node, so it carries only tunnelling current.

## Trim bits sharing one element

The first trim shared elements between bits. Each bit now switches its own element, so every
set bit raises LIM and the trip. The code order is still not monotonic from 3 to 4 at ff
(signoff/pending).

## Long mirrors in the detector's stack

Long-channel mirrors in the stack settled slowly at ss_cold. Their lengths were cut, but node h
still reads a time constant of 4.2 us at ss_cold against 2 us (signoff/pending).

## Time step at the Schmitt's jump

The trim ramp lost its step size in the Schmitt's regenerative jump at tt and stopped. The
transient's step is capped at 0.5 us.

## Operating point at 0.8 V at ss_cold

The trim ramp started from an operating point at 0.8 V, which fails in the rectifier at
ss_cold. The ramp starts at 0 V and reaches 0.8 V in 20 us, then holds for 40 us.

## Follower wells of the limiter reference

The followers that make LIM and the comparator's level shifter need their bulk on their
source, so they sit in isolated p-wells as in the rectifier.

## Limiter gain lost at ff_hot

Three attempts at a gain of 5 from VSTORE to the shunt gate at ff_hot gave 1.7, 2.7 to 4.7 and
2.9 (loop bench DC sweep, with LIM held at 0.5 V by a stand-in). The second cut reads 6.0 at the
knee at ff_hot, because its restoring sink on the shunt gate is mostly the mirror's own leakage
there (2.3 nA); a probe run without that sink read 2.7.

## Shunt gate with no DC level

In the whole macro the limiter's shunt gate g had no restoring path: the eleven-diode stack
carried about 2 fA at 0 V and 50 pA at 0.55 V (tt), while the 12 um by 12 um capacitor from
VSTORE coupled about 0.85 of every rise onto g. A 20 nA charge from 0 V reached only 0.50 V in
200 us at tt (0.85 V with the shunt removed), the trim ramp pumped g to 0.66 V so that the
shunt sank up to 35 uA and codes 6 and 7 never tripped, the clamp bench from 0 V at 0 dBm
parked VSTORE at 0.74 V, and operating points at ss_cold converged with g near 0.9 V and
14.9 uA sunk at 1.0 V. The block bench had held LIM at a fixed 0.5 V and started from an
operating point, so it never ramped VSTORE from below. In the second cut a 1 um2 tunnelling
device feeds a mirror that sinks 31 pA (ss_cold) to 2.3 nA (ff_hot) from g, the sense and stack
are stronger, and the coupling cap is 5.5 um square. Sweeps up and down now agree within 0.1 mV
at tt and ff_hot, and every trim code trips at tt. The 2 uA charge still meets a sink of up to
1.4 uA below 1.15 V, and g still takes more than 10 us to release at tt (signoff/pending).

## Coupling cap against phase margin

The coupling cap sets both the phase margin at 10 nA and the charge that a rising VSTORE pushes
onto g. At tt the margin at 10 nA read 40, 47 and 66 degrees with 5, 5.5 and 7 um squares, while
a 20 nA charge met a limiter sink of 0.59, 1.44 and 5.7 nA. A 3 um square cut the 2 uA case to
12 nA but lost the margin. A matching cap into a mirror that pulls g down acted only once its
diode conducted, too late (139 to 205 nA), and its floating input broke the unique DC level. The
cap is 5.5 um square.

## Own-current ammeters never inserted

The loop bench's first sed commands for the limiter's own ammeters changed nothing, because
ngspice's shell command strips single backslashes, so the own sink read 0. The backslashes are
doubled.

## Loop cases at the detector's switching point

Fed with the load at 1.0 V plus 10 nA, the loop bench's 10 nA case settled at 0.986 V, where the
detector switches. The operating points are now taken with VSTORE held through a 1 GH choke at
the sweep's own points.

## Phase of the source and sense cuts

With the injection's sign convention the source and sense cuts start at -180 degrees, so their
margins read 200 to 450 degrees. The phase is measured relative to 1 Hz and wrapped.

## Rectifier operating point at ss_cold

At ss_cold the DC sweep of the loop bench fails Newton at every point in the rectifier's pump
nodes (removing the rectifier alone lets it converge), so each point falls back to a 10 us
transient from 0 V. With the coupling cap in the sweep that transient couples the step onto g
(knee 0.73 V), and without it g cannot charge in 10 us (no knee up to 1.6 V). The loop bench
gave no figure at ss_cold until the third round of its DC sweeps (below).
## Charge drawn at the detector's trip

With 20 nA fed into VSTORE from 0 V, VSTORE fell from 1.0 V to 0.66 V within 20 us of the trip
at tt (code 7, shunt held off), so DET could not hold. dw_ls takes no current from VSTORE. The
detector's second output inverter was not starved, and its input fell through mid-rail at nA
rates, so it drew up to 228 nA of crowbar current and then 30 to 40 nA. Its pull-down now goes
through a stack of four bias units, as the first inverter's pull-up is starved, and the node
drops 4.2 mV at the trip at tt and 4.0 mV at ss_cold. At ff_hot the same feed never reaches the
trip, because dw_det draws about 17 nA below it (signoff/pending).

## Mirror copies at ff_hot

A single 0.3 um by 2 um unit as the bias reference ran at 16 to 52 mV of gate at ff_hot with its
drain in triode, so each copy carried 1.4 to 3 times the reference. A single longer device does
not scale either (0.3 um by 8 um carried 0.8 to 1.4 times a 0.3 um by 2 um unit, not a quarter).
Every mirror on the bias node is a series stack of the same unit now: four units carry one bias
current and eight carry half.

## False trip at 0.3 V

A thin-oxide pull-down in the first output inverter leaked more than its starved pull-up at low
VSTORE, so DET rose at VSTORE 0.30 V at ss_cold and ff_hot. It is thick oxide now.

## Slow wake after a step

A VSTORE step couples through the tunnelling device's oxide into the bias node, so the bias ran
about four times high, lifted node h by about 65 mV and held the comparator off until the bias
settled, 18 us at tt. A 6 um by 6 um cap from pb to VSTORE holds the mirror's gate to the step
(2 um by 2 um did nothing), and wake reads 0.9 us at tt. That cap then kept the first inverter's
pull-up off during a 1 us power-up, so DET rose (WAKE 1.2 V at tt); a 2 um by 2 um cap from cb to
VSTORE holds DET low there. At 5 um by 5 um that cap took 15 mV from VSTORE at the trip.

## Operating point of the store-current bench

The comparator's level shifter at 12 um length made the store-current bench's operating point
at tt land in a wrong state (11.6 uA). It is 10 um long.

## Time step after WAKE at ff_hot

The wake bench at ff_hot stopped with "timestep too small" about 20 us after WAKE rose, which
voided the run. Each ramp now stops once WAKE is high.

## Host level read before the clamp bench had a vector for it

The clamp bench read the host level from an operating point, but its save list held no v(vdd)
vector, so the run stopped. The level is now averaged over the first us of the 0 V run.

## Whole bench's trim ramp held at 1.0 V

After the whole bench took over the trim bench's transient ramp, its trim search found no trip
at any code in the CI run of 72e0c4b. The rectifier's start values include VSTORE at {vstart},
which stayed at 1.0 V while the ramp's drive started at 0 V, so the detector was tripped at the
operating point and each ramp stopped at once. The ramp's block now sets vstart to 0, and the
tone's block sets it 30 mV below the trip.

## Operating point of the whole macro at ss_cold

At ss, 0 C no operating point of the whole macro converges in Newton, gmin or source stepping,
because of the rectifier's pump nodes, and ngspice falls back to its transient operating point.
With the new blocks that fallback stops with "timestep too small" in sens, whole, clamp and loop,
and in the tune bench it leaves the bank's gate drive (on pA) with its supply at 18 mV. Tried and
dropped: the filter resistor as rhigh in place of rppd, a second tunnelling dummy from VDD on the
drive's bias, and a nodeset of the drive's supply at 1.0 V.

What was found next, on copies of the sens deck's netlist at ss_cold:
- Without RF the rectifier is a chain of reverse-biased diodes whose gates sit on their lower
  terminal, so each carries its zero-bias current whatever the voltage across it. At 27 C their
  output conductance fixes the split of VSTORE over the stages and Newton lands on the even one.
  At 0 C the currents are fA and Newton fails on the rectifier alone. Only a 1 pS shunt on every
  node (`rshunt`) made it converge, which collapses the bank's pA gate drive (0.61 V).
- After failed gmin stepping the transient fallback starts from NaN and fails whatever its step.
  Started from zero instead (`optran 0 0 0`), it converges or not depending on its step, and the
  node that fails is the detector's tunnelling-bias node `a` on pA. First-order integration
  (`option maxord=1`) made it converge at 1 ms steps over 2 s, which also settles the gate drive
  (1.014 V at ss_cold, within 10 uV of Newton at tt).
- A transient whose .ic holds the rectifier's nodes converges by gmin stepping at 0 C, so only
  operating points without .ic (AC and DC) need the transient start.
- `reset` and `source` clear `option` and the switches of `optran`, so the settings have to follow
  every reset.

Fix: the code search and the tune bench take the operating point from a first-order transient
of 2 s from zero when the temperature is below 10 C, after every reset. The clamp bench's knee is
now found on a 1 ms ramp of VSTORE from .ic instead of a DC sweep. With that, tune and sens run
at ss_cold (tuning_low 763.1 MHz met; sensitivity 1.059 V missed).
Not fixed: the clamp bench's code search (VSTORE held at 1.1 V through the hold switch) still
fails the cold transient start at every step tried (100 us to 3 ms, first order, the switch
replaced by a resistor or with 1 ohm), and the loop bench's DC sweeps fail it too. Leaving the
rectifier's diodes out of the loop bench's copies made Newton fail even at tt, because their
nodes then float on gmin, so that was dropped.

## Clamp bench's code search at ss_cold

The clamp bench's code search holds VSTORE at 1.1 V through a switch and takes each code's
operating point from the cold transient start. That start failed at ss_cold at every step tried
(see the entry above). On copies of its deck at ss_cold (scratch runs, no figures kept) the start
converged only with the hold switch at 1 ohm and the rectifier's start values at the held 1.1 V;
a 1 kohm switch, a 1 kohm or 1 S conductance in a B-source, the host's WAKE load, DC sources in
place of the pulses, or the 1 ohm switch with the start values at 0 V all failed. The bench now
has a 1 ohm switch and starts from 1.1 V, and the search picks code 4 (912.8 MHz) at ss_cold.

## Clamp bench's knee ramp at ss_cold

With the search mended, the clamp bench's knee ramp (1.1 to 1.6 V in 1 ms, no tone) found no
knee at ss_cold: the limiter sank 7.8 nA at 1.45 V, where a DC sweep of dw_det and dw_clamp alone
at ss_cold reads 237 uA at 1.40 V and a knee between 1.35 and 1.37 V. In a copy of the deck the
sense node sp lagged VSTORE and the reference R rose from 0.58 to 0.74 V, coupled up by the
sense device's gate on pA of pull-down. A 20 ms ramp read 1.43 V and a 100 ms ramp 1.379 V, with
the same CPU time (about 7 s), since the step is held by the 100 us print step. The ramp is now
100 ms at every corner. The full clamp runs of the mended bench (`signoff sim
signoff/didwake.toml clamp --corner C --samples 0`) read a knee of 1.379 V at ss_cold, and at
ss_cold strong_signal 1.379 V, limiter_stability 16.1 mV and strong_signal_wake 1 (WAKE in
2.39 us), all met. At tt the 1 ms ramp had read 1.381 V and the 100 ms ramp reads 1.319 V,
as the loop bench's DC sweep does (1.321 V); ff_hot reads 1.229 and 1.230 V. The run from the
knee changed with it at tt: from 1.381 V the tone's first rise turned the shunt hard on and
VSTORE fell to 0.92 V within 2 us, so strong_signal and limiter_stability read 1.381 V and
15.3 mV, met; from 1.319 V VSTORE overshoots to 1.815 V and reads 98.5 mV, both missed (next
entry).

## Loop bench's DC sweeps at 0 C, second round

The loop bench still has no operating point at 0 C: at ss_cold, and in the crossing runs at
ss_cold_high, ss_cold_bcs and ff_cold (doc/crossings.md). Tried on copies of its sweep at ss_cold
(scratch runs), each failing with "timestep too small" at the detector's bias node `a`:
- 1 pS shunts on the rectifier's 32 pump nodes, with the default transient fallback: every point
  needed gmin stepping or the fallback, and the sweep stopped at 1.05 V.
- The same with a 1 pS shunt on `a` as well (0.1% of its 0.24 nA bias): stopped at 1.23 V.
- `rshunt` of 1 pS on every node: dynamic gmin stepping served each point, about 7 s each, and
  the sweep stopped at 1.22 V.
- abstol 1 pA in place of 1 fA, no shunts: stopped at 1.24 V.
- The first-order transient start from zero with the shunts, as in the code search: failed at
  the first point.
The knee at ss_cold is about 1.38 V, so each sweep stopped short of it. Fixed in the third round
(next entry).

## Loop bench's DC sweeps at 0 C, third round

The rectifier is not inside the limiter loop. With no tone its pump chain behind the last diode
is a string of reverse-biased diodes, and the loop sees of it the storage cap and the RF filter.
The loop bench's netlist copies now keep of dw_rect only the elements whose nodes all lie on o16,
VSTORE and VSS (six on the extracted cell, three on the schematic), at every corner, and the run
stops if it keeps fewer than three or all of them (rect_kept).
- With the chain gone the cold start block (first-order transient from zero) itself failed at
  the first sweep point, on the bank's plate node plate2. It was removed, and the sweeps and the
  release then converge at ss_cold.
- Three of the nine AC cases at ss_cold still failed Newton on the tuning bank, and the transient
  fallback left VSTORE at about 1 mV behind the 1 GH choke, so they read 144 and 90 degrees from
  a wrong operating point. Each case now starts from nodesets written at the end of a DC sweep up
  to its level on a copy of the same cut with VSTORE forced, and a case that settles more than
  1 mV off its level stops the run.
- ngspice's `shell` command strips braces and single backslashes, removes the spaces around `=`,
  takes `>` as its own redirection and lowercases commands in backquotes, so the reduction is
  written with sed.

`signoff sim signoff/didwake.toml loop --corner C` then read 78.57 degrees at ss_cold (worst cut
the sense at 10 nA, knee 1.361 V), 51.38 at tt (51.33 with the whole rectifier) and 52.90 at
ff_hot (54.78). When hot the chain carries a few nA (the bench's load at 1.1 V falls from 34.3
to 30.7 nA at ff_hot without it), and leaving out its conductance and charge lowers the margin
at 10 nA by about 2 degrees and shortens the release: 8.98 us at tt, where the whole rectifier
had not released 10 us after the knee, and 3.66 against 4.07 us at ff_hot. The release figure is
therefore optimistic. The cold runs take 8 to 10 minutes each, against 3.6 before, because the
tuning bank still sends some sweep points at 0 C to the transient fallback.

## Strong signal from the knee

At tt (knee 1.319 V) the clamp bench's run from the knee overshoots to 1.815 V, and at ff_hot
(1.229 V, code 8) to 1.964 V, against the 1.5 V limit, with 98.5 and 120.3 mV of ripple. A copy of
that run alone (scratch runs, 2 us, no other change) printed the nodes: at 0 dBm from the knee
VSTORE rises 3.6 V/us, to 1.65 V at 100 ns and 1.96 V at 218 ns. The shunt gate g follows mostly
through the coupling cap, from -0.04 V to 0.55 V by 200 ns, and the shunt sinks at most 21 uA with
g near 0.60 V. The reference node R is coupled up from 0.64 to 1.07 V at 200 ns and is back at
0.66 V by 1 us, and VSTORE then falls slowly, held by the coupling cap on g, to 1.45 V at 2 us;
the ripple figure over the last microsecond is that fall, not RF. Attempts, each from the knee at
ff_hot:
- Coupling cap 8 um square in place of 5.5 um: 1.883 V peak, 1.518 V at the end.
- Coupling cap 12 um square: 1.836 V peak, 1.632 V at the end.
- 12 um square of MIM from R to VSS, which held R between 0.64 and 0.72 V: 1.786 V peak,
  1.507 V at the end.
A longer copy of the tt run (8 us from the knee, scratch) peaked at 1.815 V at 0.57 us and fell
through 1.714, 1.593 and 1.520 V at 2, 4 and 6 us to 1.466 V over its last 0.5 us, with the shunt
at 20 uA and VSTORE still falling about 40 mV/us; 39.8 mV peak to peak over its last microsecond
is still that fall. None reaches 1.5 V, and none was taken. The attempts were run at ff_hot only.
The shunt needs about 0.37 V more gate than at its knee for 20 uA, and the capacitive path has a
gain below one while the sense current, nA at the knee, can't move g within the 200 ns in which
the tone lifts the store. A larger resistor between the last stage and the store was set aside
without a run: it would lift the last stage above VSTORE, where the isolated wells' junctions to
their ring on VSTORE (modelled in neither netlist) would conduct past it. strong_signal and
limiter_stability stay pending at tt and ff_hot.

## Code search of the clamp bench with PD high

The clamp bench drove PD high for the first 20 ns to clear the level shifter, but the code search
takes its operating point at time zero, where PD also closes the detune switch. Every corner then
chose code 0 (876 MHz at tt), so the strong-signal runs were off resonance. PD now pulses only in
the transients, and the code search holds VSTORE at 1.1 V as the sensitivity bench does. At tt
the search now picks code 6 (915.5 MHz).

## Clamp bench's knee read on the detector's trip

The clamp bench took the knee where the sunk current rose 10 nA above the load at 1.0 V, which
is where the detector trips, so at tt it read 1.01 V against the loop bench's 1.32 V and the knee
run started far below the limiter. The load is now taken at 1.15 V, above the trip.

## dw_tune layout

- The reservoir of the gate drive, one 82 um MIM, broke the DRC deck's limit of 5625 um2 for
  one MIM. It is drawn as two 58 um squares in parallel.
- The kit's ntap1 draws its own nBuLay square, and beside the 5 um wells of the stack pMOS the
  deck's derived buried layer left a 0.48 um sliver (NBL.a, 8 errors). The n-well taps are drawn
  from plain shapes.
- Via pads on the 0.3 um devices left Metal1 islands under 0.09 um2 (M1.d, 38 errors). The pad
  is 0.30 by 0.36 um.
- Joining the stack's tracks at the left end of the device row ran them about 340 um side by
  side, with 47 to 55 fF between neighbouring nodes. Each net is joined beside its pins, which
  brings that under 5 fF.
- The drawn array added about 98 fF at RFX at code 0, and the highest resonance at ss_cold fell
  to 964.5 MHz against 990. Dummies tied to VSS did not help (992.7 MHz at tt against 994.1) and
  were dropped. The fixed shunt was cut from 315 to 223 fF.
- The bank deck indexed the result of a one-point AC sweep, which is a scalar, and stopped.
- A cparasitic in a drawn cell's schematic fails LVS as an ideal element, so the array's load
  can't stand in the schematic as a wire load.
- The series cap's TopVia1 row was nine vias placed from the cap's corner, not from where the
  plate's Metal5 and the RFX sheet overlap: one via lay wholly off the Metal5 and one partly off
  the TopMetal1 (TV1.c, TV1.d). The kit's deck measures enclosure only from the metal's edges
  around a via and passed both. The row is now sized to the overlap (seven vias), and
  layout/rules/via_enclosure.py counts TopVia1 against both rules.
- The drawn bank's plates couple by about 39 fF, and sensitivity at tt fell from 1.371 to
  1.223 V with only the bank drawn. A scratch drawing with two empty tracks between each pair of
  plate tracks (Metal3, beside the devices) cut plate0 to plate1 from 1.93 to 0.53 fF, but
  plate1 to plate2 only from 8.17 to 7.38 fF and plate2 to plate3 from 17.77 to 16.32 fF (the
  extracted bank deck at tt), so most of the coupling is in the array, where each column's
  Metal4 plate lines run under the other bits' Metal5 plates. The drawing was not kept.
- The clean-clone CI run of 76931fc read sensitivity 1.094 V at tt with both cells drawn, a miss.
  With the six plate-to-plate capacitors deleted from its extracted netlist, copies of its sens
  decks read 1.240 V at tt and 1.042 V at ss_cold (0.951 V with them), which bounds what the
  coupling costs. The bottom plates reach 0.6 um past each MIM and leave 0.8 um between units,
  so the lines went into gaps widened by a larger pitch (scratch drawings, the extracted bank
  deck at tt, plate couplings in fF summed over the six pairs):
  - 9.6 um pitch, three lines a column 0.6 um apart: 64.6, worse, with bits 2 and 3 at 33.6,
    since the lines now ran side by side.
  - 10 um pitch, 0.8 um apart: 47.6.
  - 10 um pitch, the core rearranged so that no column holds more than two bits, 1.6 um apart:
    16.3.
  - 9.6 um pitch, the same core, 1.2 um apart: 18.2, and 14.9 with the plate tracks also two
    empty tracks apart. Taken: code 0 rose 10.5 to 12.6 fF at RFX, tuning_high at ss_cold fell
    from 1001.95 to 996.9 MHz, and sensitivity at tt read 1.116 V without the track gaps
    (`signoff sim signoff/didwake.toml sens --corner tt` in a copy), and 0.958 V at ss_cold.
    With the track gaps it reads 1.120 V at tt, met.

## Rule scripts

- KLayout's separation check shields by default. The wide parts' edges lie on the metal's own
  edges, so every gap between two wide lines was hidden (1 counted of 2 in the test layout).
  Shielding is off, and the test has wide-to-wide cases. The kit's deck checks the same way and
  misses those gaps.
- The first test layout's "narrow" neighbour was 0.5 um, itself wide on every metal, so it had
  no wide-beside-narrow case. It is 0.2 um now.
- The first clean test layout had N+ in an isolated well with no tie of its own, which the kit's
  LU.b counts. The well got its own tie.

## dw_rect layout

- Contact spacing was taken as a fraction of each strip's length, which put 8,384 contacts off
  the 5 nm grid. Every coordinate is snapped to 5 nm.
- The nBuLay stopped 0.3 um inside the outer edge of the NWell ring, which gave 1.14 um of
  enclosure where 1.24 um is needed and a 0.54 um ring of NWell over nBuLay where 0.62 um is
  needed (nmosi.b, nmosi.d). The nBuLay reaches the ring's outer edge.
- The nBuLay sat 0.3 um from the VSS substrate ring against 0.5 um (NBL.f). The well band is
  taller, for 0.6 um.
- The PCell insets TopMetal1 by 0.18 um on the 18 um output cap, so its top plate was open in
  LVS. The jumper reaches 0.8 um into the plate, and ends flush with it (TM1.a).
- LVS refused the schematic's cparasitic estimates of the wells' junction to VSTORE as ideal
  elements, and Magic extracts no nBuLay junction, so that capacitance is now modelled in
  neither netlist. 48 fF a well added to the extracted netlist in a scratch run raised the
  rectifier's own row from 77.7 to 99.0 nA at tt. This is not fixed.
- The rectifier's bench stopped with "Cannot compute substitute", because the start values need
  {vstart}, which it did not define.
- The first drawing lowered sensitivity at tt from 1.371 V to 1.091 V. About 7 fF of lossy
  capacitance sat on each pump node, 2.8 fF of it to VSS. With the pump links on Metal4 and RFX
  on the caps' bottom plates it is 1.8 fF, and sensitivity reads 1.120 V. About 6 fF remains.

## Sensitivity at ss_cold

With both cells drawn, sensitivity at ss_cold read 0.951 V in the clean-clone CI run of 76931fc
and 0.957 V with the present bank drawing (the schematic read 1.018 V). At ss, 0 C the chain's
zero-bias current does not carry the store's load at 1.1 V. An operating point of the schematic
blocks at ss_cold with each VSTORE pin held at 1.1 V split that load of 1.64 nA as 1.63 nA in the
detector (0.44 nA in the h branch, 0.37 nA in the follower's level-shift sink, 0.37 nA in the stack
bias itself, 0.26 nA in the comparator's hold sink and 0.19 nA in the pb reference), 14 pA in the
clamp and 1.3 pA of the rectifier's own reverse current. Three attempts were made, each with
`signoff sim signoff/didwake.toml sens --corner ss_cold` in a copy of the project:
- Wider diodes and larger pump caps: 15 um diodes and 14 um pump caps (294 fF) in place of 10 and
  10 um read 1.168 V on the schematic (1.360 V at tt). Each alone missed: 15 um diodes with the old
  caps read 0.911 V, because the pump node shares its swing with the larger diode capacitance, and
  14 um caps with the old diodes 1.038 V. The rectifier's own bench at ss_cold with 0.33 V at RFX
  (schematic) read 1.14 nA for 10 and 10 um, 1.90 nA for 10 and 14 um and 2.19 nA for 15 and
  14 um. The larger rectifier adds about 125 fF at RFX, and with the fixed shunt cut from 10.1 to
  5.2 um to hold the tuning range the schematic read 1.143 V.
- A smaller detector load: the h branch and the level-shift sink each on half a bias current cut
  the load from 1.64 to 1.20 nA and read 0.996 V on the drawn cells, a miss. The thresholds after
  trim read 1.019, 0.998 and 1.005 V at tt, ss_cold and ff_hot in nominal runs, but mismatch, the
  loop, start-up and the whole bench were not run on it. Together with the first attempt the
  schematic read 1.243 V.
- Bank switches twice as wide, for a bank loss of 31.7 kohm in place of 19.9 kohm at the code
  nearest 915 MHz (schematic), with the fixed shunt cut to 7 um to hold code 0: 0.997 V on the
  schematic, worse. RFX reached 0.318 V in the tone against 0.325 V, for a reason not found, and the
  host current at ff_hot rose from 20.3 to 35.7 nA.
The first attempt was taken, with the fixed shunt removed (dw_tune notes) and dw_rect drawn
again at a 16 um pitch. On the extracted cells `signoff sim signoff/didwake.toml sens --corner C`
read 1.113 V at ss_cold (slopes +0.16 and -0.08 mV/us at 1.061 and 1.140 V, code 4 at
915.0 MHz), 1.210 V at tt and 1.910 V at ff_hot, so the row is met at every corner. With the
shunt at 5.2 um the search had picked code 3 at 920.1 MHz at ss_cold and read 1.232 V. The
rectifier's own row at ss_cold rose from 3.39 to 5.60 nA, still under its 8 nA budget. The
clamp bench's code search at ss_cold then failed its cold operating point from the second code
on, with VSTORE held through the switch alone. In copies of its search (scratch runs) the switch
with 0.2, 0.5 or 2 ms steps, 4 s, second-order integration or no hysteresis all failed, and a
1 ohm resistor in place of the switch, or beside it, converged at every code. The bench now has
that resistor beside the switch during the search only.

## Whole bench's tone start at ss_cold

With the 15 um rectifier the whole bench's tone run at ss_cold lost its operating point in the
clean-clone CI run of c026f37 (gmin and source stepping failed, then the transient start stopped
on the bank's plate node plate2), so function read no value there. A copy of the tone run alone
converged by gmin stepping, and a copy of the whole deck printed gmin and source stepping at 0
after the reset before the tone: the cold code search's `optran 0 0 0 1m 2 0` survives `reset`,
so the tone run's start ran 2 s in 1 ms steps with the tone on. Setting optran back (`optran 1 1 1
100n 10u 0`) before the tone made the copy converge. The bench now does that before its tone run.
The same search runs in the sens and clamp benches, whose tone runs converge by gmin stepping.
With it the whole run at ss_cold (`signoff sim signoff/didwake.toml whole --corner ss_cold` on
5aee51b) converged, but after VSTORE was stepped to 1.027 V WAKE did not rise within the 20 us
run (wake_ok 0), where the 10 um rectifier woke in 7.35 us. The transient start runs the tone
for 10 us, and whether that leaves the detector off its operating point has not been looked at.
Not fixed; function at ss_cold is listed in signoff/pending.

## Model against transistors, first comparison

The first run of the model bench at tt (`signoff sim signoff/didwake.toml model --corner tt`)
read 17.2% for model_agreement: the model gave 1.138 V at -20 dBm, and the two transistor runs
from 1.098 and 1.178 V both fell (-1.17 and -1.91 mV/us), which extrapolates to 0.971 V. Two
more starts at 0.98 and 1.02 V still fell and put the level near 0.95 V. The transistor run's
RFX amplitude was 219 mV against the model's 267 mV, and ngspice's own AC run of the same deck
gave 267.5 mV at 915 MHz, so the model's network was right. In scratch copies of the run (1.1 us
of tone, the fundamental of RFX over the last 91 periods) gear integration gave 217 mV at a 50 ps
step, 250 mV at 20 ps and 263 mV at 10 ps, and the trapezoidal rule 246 mV at 50 ps and 261 mV at
25 ps. Gear damps the high-Q input tank numerically, and so the loss grows with the step. The
rectifier alone, driven with 0.22 V, showed 510 fF and 680 kohm, the small-signal figures, so it
adds nothing. The model bench's transistor runs now use the trapezoidal rule at 25 ps, which
costs about the same as gear at 50 ps. With it the transistors settle at 1.135 V (slopes +0.37
and -0.47 mV/us from 1.101 and 1.178 V) against the model's 1.138 V, 0.3%.

The sens, clamp and whole benches, and the production trim's trim_tune bench, still run gear at
a 50 ps step, so their RFX and VSTORE read low at a given power. The sensitivity figures are
pessimistic by that much, and the strong-signal figures may be optimistic. This is listed in
signoff/pending and is not fixed here.

## Model bench's transistor runs near the knee and at ss_cold

In the first `make model` runs the transistor figure came out wrong in two ways, with nothing to
stop it. At -18 dBm at tt the run started 40 mV above the model's 1.306 V began above the
limiter's knee, and the limiter pulled it to 1.075 V within the run, below the run started under
it. At ss_cold the runs from 0.62 and 0.82 V (at -22 and -20 dBm) lost their start values in
the cold operating point and read about 1 mV, and the slopes still gave a level of 0.061 V at
-22 dBm. The slope reader now refuses runs that cross and runs that end more than 0.1 V from
their start, since the chain's time constant is tens of microseconds and more. Near the knee
(tt at -18 dBm, ff_hot at -20 and -18 dBm) and at ss_cold below -18 dBm the bench therefore
gives no transistor figure. Not fixed: the two-start method needs a start below the knee there,
and the cold start needs the operating point of the sensitivity bench's runs from 1.06 and 1.14 V.

## Whole bench's tone start lost in the operating point

After the optran fix above the whole bench still read function 0 at ss_cold. A scratch copy of
its composed deck (code 4, trim code 5, trip 1.001 V), with the tone run cut to 100 ns and the
stage nodes saved, showed that the tone run's operating point failed gmin and source stepping and
fell back to the transient start, which holds no .ic value. At t = 0 o1, o8 and o15 sat at 4, 6
and 31 mV against start values of 64, 513 and 962 mV, so the chain started empty, and the step
from 100 mV under the trip lifted the detector's bias node a from 0.254 to 0.360 V by 40 ns. The
start was not consistent: VSTORE was held at 0.901 V while the stage nodes, o16 included, were
set on the distribution of the stepped level 125 mV higher, and o16 is tied to VSTORE through
the output resistor. The same tone run alone, without the searches ahead of it in the session,
converged by gmin stepping.

The tone's operating point is now taken at the trip + 25 mV itself, with VSTORE and the stage
nodes on that level and no step, and the comparator node c held at 0 V by .ic so that the
detector starts un-tripped. In the copy the point converged by gmin stepping, through the
100 ohm switch as well as through a 1 ohm hold, so the switch stays. The bench prints VSTORE,
node a and o1, o8 and o15 at 40 ns against their start values, and stops with an error if a
node is more than 50 mV under its start or node a has moved by 50 mV. The tone run now ends
1.5 us after WAKE, or at 20 us without it. `signoff sim signoff/didwake.toml whole --corner C`
on f302b67 with this change then read as follows (schematic of dw_det, dw_ls and dw_clamp, dw_rect and dw_tune extracted):

| Corner | Function | WAKE | VSTORE at 40 ns (start) | Node a at 40 ns (start) | o8 at 40 ns (start) | Run time |
|---|---|---|---|---|---|---|
| ss_cold | 1 | 2.71 us | 1.0264 V (1.0260 V) | 0.1930 V (0.1925 V) | 513.2 mV (513.0 mV) | 7 min 15 s |
| tt | 1 | 1.41 us | 1.0215 V (1.0217 V) | 0.1444 V (0.1444 V) | 510.3 mV (510.8 mV) | 4 min 38 s |
| ff_hot | 1 | 0.57 us | 1.0532 V (1.0514 V) | 0.1028 V (0.1005 V) | 522.9 mV (525.7 mV) | 3 min 27 s |

The 20 us run at ss_cold without WAKE had taken 31 to 36 min.

The same check on scratch copies of the sens and clamp benches at ss_cold found the sens runs
from 1.06 and 1.14 V on their start at 40 ns (VSTORE within 0.1 mV, o1, o8 and o15 within 0.6 mV,
node a within 0.1 mV), so the sens bench is unchanged. The clamp bench's run from 0 V starts at
0 V on every node. Its run from the knee (1.379 V at 0 dBm) starts on its values, but by 40 ns
the tone has moved the chain off the uniform distribution (o1 from 86 to 176 mV, o15 from 1.293
to 1.202 V) and VSTORE has fallen to 1.301 V, where it still is at 100 ns. That is not fixed here.

## Clamp bench's start from the knee at ss_cold

The check of the whole bench's start, made on a scratch copy of the clamp bench at ss_cold
(9a15130 with the whole bench's change, schematic of dw_det, dw_ls and dw_clamp), found the run
from the knee at 0 dBm on its start at t = 0 (VSTORE 1.379 V, o1, o8 and o15 on the uniform
distribution) and off it at 40 ns (VSTORE 1.301 V, o1 176 mV against 86 mV, o15 1.202 V against
1.293 V). A second copy kept the 1 ohm hold at the knee for the first 100 ns of the tone. The
hold then supplied 22.4 uA at 1.379 V averaged over 90 to 100 ns, o1 settled near 189 mV and
o15 near 1.262 V, and after the release VSTORE peaked at 1.392 V and fell to 1.303 V by 300 ns.
So the fall is the circuit's own response to the tone rather than a lost start. At ss_cold the
0 dBm tone lifts the limiter's sink from its 10 nA at the knee to about 22 uA, and the chain
redistributes within a few tens of ns from the no-tone distribution that it sits on before the
tone. The bench keeps its release at 1 ns, because the stated start is the shunt idle, and a
held start lets the tone act on the shunt first.

## Gate reference too slow to start

The first reference was a stack of six diode-connected thick-oxide devices run on the off
current of a thin-oxide pMOS, 0.07 pA at ss_cold. With VDD ramped from 0 V the MSB gate reached
0.9 V 9.3 ms after the ramp at tt and stood at 0.57 V after 20 ms at ss_cold (design review,
R27). Each stack node carries about 15 fF of wire in the extraction and more of its 5 by 1 um
devices, so at ss_cold the last 50 mV alone take milliseconds whether the nodes are kicked from
above or from below, and a wider leak device needs wider stack devices for the same level, which
adds capacitance in proportion. The host budget allows the stack no more current at ff_hot. The
reference is now one thick-oxide pMOS drop fed by gate tunnelling from VDD, which spreads about
90 times across the corners against 1,400 times for the off current, so it gets 1.2 pA at
ss_cold for 0.1 nA at ff_hot.

## Level of the tunnelling reference

- With the level device's well on its source, the reference fell 67 mV from ss_cold to ff_hot
  (0.424, 0.400 and 0.357 V for 0.3 by 5 um). With the well on VDD the body effect grows with
  VDD and the fall turns into a rise; a 4 by 1 um device holds 0.543 to 0.536 V.
- A dw_det-style bias, with the tunnelling device's gate near VSS and a pMOS mirror into the
  reference, gave 0.05 pA at ss_cold from 0.18 um2 of oxide, too little to help. It was dropped.

## Drive loop held off while VDD rises

The loop's bias is the tunnelling from the supply, so with the supply at 0 V nothing pulls
pass_gate down, and pass_gate rode up with VDD on Xpass's gate capacitance. At ss_cold the
gates stayed at 1 mV for more than 1 ms (schematic, scratch deck). A 4 um MIM from pass_gate to
VSS kept it low while VDD rose, but it slowed the loop, and the supply overshot to 1.077 V and
was still 58 mV low after 3 ms. It was replaced by Xstart, held on by an inverter on the supply
until the supply passes about 0.55 V.

## Overshoot and ringing after the start-up

With the start-up alone (extracted, scratch copies of the tune_drive deck, 6 ms at ss_cold) the
MSB gate came within 50 mV after 3.07 ms at ss_cold, 631 us at tt and 72 us at ff_hot. Xstart
leaves pass_gate near 0 V, the loop's 7 pA at ss_cold lift it at about 0.8 mV/us, and the supply
overshot to 1.077 V, fell to 0.958 V at 3 ms and rang for several ms. With the reference
replaced by a fixed source the ringing stayed, so it is the loop's own slew. Tried:

- A second diode under Xsense_n, so that the release comes near 0.95 V: 949 us, with the ring
  still reaching 0.962 V.
- A diode clamp under Xstart, so that pass_gate stops near 0.3 V: the supply rose slowly, and
  pass_gate still fell to 0.12 to 0.17 V after the release, 3.5 ms.
- A fixed cap from the supply to pass_gate: 7 um damped the ring (318 us) but held the TUNE edges
  at ss_cold down, with the MSB gate at 0.938 V 10 us after the last edge.
- A second, faster follower with its own charger and a timed bias: the operating point then
  latched with the charger on and the gates at 0.68 V at ss_cold.

The cap now sits behind Xdamp_switch, which a decaying window node holds on for the first
milliseconds, so the TUNE edges see the loop as before.

## Start-up drawn

- In the first drawing pass_gate coupled to reference by 4.1 fF, and in the second it carried
  24 fF of wire against 14 fF in the earlier bank. At ss_cold the supply then recovered from the
  first TUNE edge too slowly, and the MSB gate read 0.943 and 0.947 V 10 us after the last edge
  (extracted tune_drive at ss_cold). pass_gate and reference now run on the tracks next to the
  device row, and the devices on pass_gate sit side by side.
- window first had about 12 fF of wire against a 3 um gate cap to VDD, so it rose to only half
  of VDD and the switch barely conducted (peak 1.073 V at ss_cold). The gate cap is 8 um now.
- window and damp first had no DC path, and the tune bench's operating point at code 7 at ff_hot
  came out with the supply at -23 V. Two off devices now give them one.
- The first drawings moved VSS up by one track and the plate tracks by two. The plates gained
  5.2 fF to VSS in the extraction, code 0 gained 3.4 fF, and sensitivity at ss_cold fell from 1.113 to 1.0997 V, under its 1.1 V (`signoff sim
  signoff/didwake.toml sens --corner ss_cold`, against the same run on a copy with the earlier
  bank). VSS, supply and the plate tracks now keep their places.

## Fast assist of the limiter from the tone
A fast assist in dw_clamp was to hold VSTORE under 1.45 V when the 0 dBm tone arrives with VSTORE
at the knee and the shunt idle, taking its current from the tone and coupling into the shunt gate g
through a capacitor. None of the circuits below met the row, and none was taken; dw_clamp is
unchanged. Each attempt was run on scratch decks and never in CI: block decks (dw_clamp, dw_det and
dw_ls with VSTORE on 1.52 pF fed from 3 V behind 200 kohm and RFX an ideal 915 MHz sine of 0.7 V
peak), then the knee run alone, cut from the clamp bench's composed deck at ff_hot (code 7, knee
1.2291 V, gear at 50 ps, 0.4 us unless stated), whose peak the bench itself reads as 1.970 V.

The knee run gave the figures that the plan had estimated. Once the tone is in, VSTORE rises 6.5
V/us there (1.225 V at 30 ns, 1.549 V at 80 ns), not 3.6 V/us, after the bench's first 20 ns of PD
have taken it from 1.211 to 1.147 V. RFX peaks at 0.60 to 0.63 V, and the bottom plate of the
detune cap (dt) swings from -0.3 to 0.85 to 1.1 V. g sits at 0.02 V at the knee at ff_hot, 0.36 V
at tt and 0.84 V at ss_cold. At ff_hot a g of 0.59 V left VSTORE near 1.7 V and one of 0.60 V
pulled it down, so the shunt takes the rectifier's current between the two. The attempts:
- Kick at the tone's arrival. A doubler on dt (a thick-oxide diode to VB), a NAND of DET and sp on
  VB, and a switch from VB to an 8 um square cap on g. VB reached only 0.49 to 0.61 V, with the
  body effect on the diode, and took hundreds of ns. Block decks: 1.753 V at ff_hot, 1.688 V at tt.
  With a thin-oxide diode in its own p-well and thin-oxide logic, VB rose faster, and the same kick
  pulled VSTORE at tt down to 0.80 V within 0.8 us while ff_hot still peaked at 1.53 V, because the
  kick adds the same step to a g of 0.36 V at tt and 0.02 V at ff_hot. On the knee run, a 24 um
  square cap straight from VB (8 um diode) held the peak to 1.428 V, but g then stayed at 0.60 V
  and VSTORE fell to 0.962 V by 2 us, below the trip. A step on g has to land within about 10 mV of
  the level that takes the rectifier's current (the shunt moves a decade per 85 mV at 70 C), and a
  large cap leaves Xcc almost no share of g to correct it.
- Rate pump. A cap from sp into a pre-biased diode, mirrored with a gain of 16 into a pMOS on VB
  that drives a 12 to 14 um square cap on g, enabled by DET, so that g is pumped only while VSTORE
  rises and stops where the shunt takes the current. The block decks read 1.47 V at ff_hot and 1.56
  V at tt, with g creeping on after the peak because the pump's output stayed partly on. On the
  knee run it read 1.761 V: a one-stage rail from dt gives 0.45 V within 10 ns but only 0.6 V after
  200 ns, a two-stage rail reached 0.85 V after 100 to 400 ns on the block decks and 0.68 V on the
  knee run, and the pump needs VB above the 0.6 V that g must reach.
- Rate-switched pass. The same detector opening a pMOS from a one-stage VB onto a 16 or 24 um
  square cap on g: 1.743 and 1.634 V on the knee run, since g can't go above VB. The diode's p-well
  was on VB, and its junction to dt discharged VB on every negative half-cycle, which held every
  one-stage VB near 0.5 to 0.6 V. With the well on dt instead (4 um diode, 24 um square cap) the
  knee run read 1.408 V at ff_hot, but 1.548 V at tt (code 6, knee 1.3192 V), where VSTORE then
  settled at 1.23 V. The ff_hot figure came from the switch's gate starting low as VB rose, so the
  switch closed at the tone's arrival whatever the rate: with a 3 um square cap that starts the
  gate at VB, ff_hot read 1.504 V and tt 1.653 V, and with two inverters that sharpened the switch
  the tt run pulled VSTORE down to 0.13 V while g stayed at 0.8 V.
- Detune. A 10 um switch from dt to VSS with its gate on VB (0.38 V): RFX fell only from 0.63 to
  0.58 V, and the knee run read 1.927 V.

Cause: at 0 dBm the tone lifts VSTORE by the 0.22 V of headroom at ff_hot (0.13 V at tt) in 20 to
35 ns. A rail made from 0.6 to 0.7 V of RFX reaches the level that g needs only after 30 to 100 ns,
and a step fast enough to beat the rise lands g too high at tt, where g already sits at 0.36 V, so
the store is pulled down, while a detector of the rise that waits for it is too slow. Not fixed:
strong_signal and limiter_stability stay in signoff/pending. The host supply, which is present
while the macro is armed, would give a rail that is there before the tone, but the plan asks for
the tone's own current, so it was not tried.

## Limiter held under the knee after a strong feed

The held bench (`make held` on 6fa2c69, doc/power.md) settles VSTORE under a 40 uA feed and then
steps the feed down. At tt and ss_cold VSTORE stays 0.15 to 0.36 V under the knee for tens to
hundreds of microseconds: under 1.1 V for 58 us at tt and 346 us at ss_cold at 50 nA, and in a
scratch run at 20 nA for 82 and 488 us, at 0.966 V at tt, under the trip of 0.997 V. By 3 ms it is
back at the knee at every corner. The plan's budget is a release within 1 us.

Cause: the coupling cap Xcc keeps most of the 0.56 to 0.64 V between VSTORE and the shunt gate that
the strong feed left, against 0.84 to 0.91 V at the knee, so the gate stops falling where the shunt
takes the weaker feed. The sense is off there, the diode stack carries nothing, and the fall couples
the restore sink's bias node a down to -0.06 to -0.24 V through Xlk's oxide, so the sink is off for
tens of microseconds as well; after that its 31 to 170 pA moves the gate over hundreds of
microseconds. The detector's bias node a is coupled below 0 V the same way (to -0.21 V).

Not fixed: no design change has been tried, and it is listed in signoff/pending (limiter-held-low).
A fix needs a pull-down on the gate that acts within a microsecond whenever VSTORE sits under the
knee and is off at the knee, and bias nodes that a fall of VSTORE does not take below 0 V. A
pull-down enabled by DET low would not cover it: DET stayed high through every one of these falls.
