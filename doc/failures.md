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
