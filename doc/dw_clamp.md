# dw_clamp

dw_clamp limits the storage node VSTORE under a strong tone, detunes the input while PD is
asserted and discharges VSTORE on PD. The limiter is a DC loop that acts on one thick-oxide
shunt, Xsh, from VSTORE to VSS.

## Design

- Reference. The follower Xf and its leakage sink Xfl make R, a copy of LIM from dw_det about
  0.12 V higher, set by a width ratio so that both threshold voltages cancel. Xrc pulls R back
  once a fast VSTORE step has coupled it more than 0.3 V above LIM.
- Sense. VSTORE is sensed through the long diode Xpd (node sp), which sets the knee height, and
  the thick-oxide input Xs against R. Their two pMOS thresholds are matched by the nMOS
  thresholds of the gain stack, so the knee follows LIM, and LIM follows the trim.
- Gain. The sense current flows into eleven diodes in series, which act as a resistor at the
  knee and turn nA into the shunt gate g with a gain of about 10 from VSTORE at tt and 6 at
  ff_hot. A constant sink (Xlk, Xna, Xnr) holds g at a defined level where the stack carries fA.
- Shunt. Xsh takes 40 uA at 0.67 V of gate at ff_hot and 0.76 V at tt. Xcc carries fast VSTORE
  steps onto g.
- Detune and discharge. PD closes Xdt, which hangs on RFX through the series cap Xcdt, and the
  thick-oxide discharge device Xdc.

The storage cap in dw_rect is the loop's dominant pole. The loop meets its DC figures at every
corner, but it is slow: its sense current is nA, so g moves at tens of mV per us on its own.

## Ports

| Port | Direction | Function |
|---|---|---|
| RFX | inout | tank node, carries the detune cap |
| VSTORE | inout | storage node, drain of the shunt and of the discharge device |
| LIM | in | limiter reference from dw_det |
| PD | in | host power-down, closes the detune switch and the discharge device |
| VDD | in | host supply, not used by the devices |
| VSS | in | ground |

## Strong signal from the knee

When the 0 dBm tone arrives with VSTORE already at the knee, the shunt is idle, because the
knee's 10 nA is the sense path's own current and leakage. In the clamp bench's run from the knee
at ff_hot (knee 1.229 V, code 7) VSTORE rises 6.5 V/us once the tone is in, and g starts at
0.02 V. It needs about 0.6 V to take the rectifier's current, while the row leaves 0.22 V of
overshoot. Xcc gives g about 0.75 of each step, so VSTORE peaks at 1.970 V and then falls slowly
for microseconds, which the ripple figure reads. At tt g starts at 0.36 V and needs about
0.65 V, with 0.13 V of overshoot left. At ss_cold the bench's knee (1.379 V) lies at the DC
loop's 40 uA level, where g already sits at 0.84 V, so the run from the knee holds VSTORE there.

### Fast assist (not built)

The plan adds a fast assist whose current comes from the tone and which couples into g through a
capacitor, so that the DC loop alone sets the DC level. Its hand calculation, made before its
first run, was:

- Tap. The bottom plate of the detune cap (dt) follows RFX with about 0.96 of its swing while PD
  is low, and Xdt already clamps its negative peaks near -0.3 V, so dt is the lower half of a
  doubler. With RFX at 0.7 V peak, dt tops at 2(0.96)(0.7) - 0.3 = 1.04 V, and a diode from dt
  that carries uA leaves a rail VB of about 0.8 V.
- Kick. A switch from VB, enabled by DET, onto an 8 um square cap (96 fF) on g, which has about
  60 fF of its own, lifts g by 0.8 x 96/(96 + 60) = 0.49 V within about 25 ns of the tone, under
  the 0.55 V that the shunt needs at ff_hot, so the kick alone never sinks more than the
  rectifier delivers.
- Rest of the rise. While the switch holds VB, Xcc's share of g falls to 45/(96 + 60) = 0.29, so
  the last 0.06 V of gate costs 0.2 V of VSTORE, and VSTORE rises 0.09 V before VB is up. The
  peak would be 1.43 to 1.52 V at ff_hot.
- Settled level. The kick is a charge on g, which the restore sink and the stack remove, so
  VSTORE would settle at the DC loop's level (1.35 to 1.39 V at 40 uA) over tens of us at ff_hot
  and longer at tt and ss_cold.

The runs did not bear this out, and no assist is built (Design failures, "Fast assist of the
limiter from the tone"). On the knee run at ff_hot RFX peaks at 0.60 to 0.63 V, not 0.7 V, and a
rail made from it reaches 0.45 to 0.5 V within 10 ns and 0.6 to 0.7 V only after 30 to 300 ns,
while VSTORE uses its headroom in 20 to 35 ns. The shunt moves a decade per 85 mV of gate at
70 C, so a step on g must land within about 10 mV of the level that takes the rectifier's
current. A fixed step can't do that at every corner, because g starts at 0.02 V at ff_hot and
0.36 V at tt, and a detector of the rise that waits for VSTORE to move acts too late.

## Figures

The clamp bench was run with `signoff sim signoff/didwake.toml clamp --corner C` on the
schematic of dw_clamp, dw_det and dw_ls with dw_rect and dw_tune extracted. The device figure is
the largest of |Vgs|, |Vgd| and |Vds| over the three runs, for every thin-oxide MOS of dw_clamp
and of the rectifier's first and last stage. The PD release holds PD for 200 ns with the tone
on, from VSTORE at 0.9 V with the stage nodes on its distribution. The runs were made on
f302b67 with the clamp bench of 322f60e, with dw_clamp unchanged. The clean-clone CI run of
322f60e read the same figures for the rows (strong_signal 2.003, 2.079 and 1.970 V).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Knee (bench) | 1.319 V | 1.379 V | 1.229 V |
| VSTORE peak, all runs | 2.003 V | 2.079 V | 1.970 V |
| VSTORE peak from the knee | 1.823 V | 1.379 V | 1.970 V |
| VSTORE peak from 0 V | 1.290 V | 1.249 V | 1.442 V |
| VSTORE peak after the PD release | 2.003 V | 2.079 V | 1.925 V |
| Peak to peak over the last us from the knee | 105.4 mV | 21.4 mV | 130.3 mV |
| WAKE from 0 V (1 = yes) | 1 | 1 | 1 |
| WAKE after the PD release (1 = yes) | 1 | 1 | 1 |
| WAKE after the release | 0.53 us | 0.48 us | 0.64 us |
| RFX peak | 0.719 V | 0.806 V | 0.633 V |
| Shunt gate peak | 0.705 V | 0.836 V | 0.614 V |
| Largest thin-oxide voltage | 1.859 V | 1.852 V | 1.903 V |
| Xlk | 1.859 V | 1.852 V | 1.903 V |
| Xf | 1.391 V | 1.500 V | 1.426 V |
| Xdt | 1.270 V | 1.252 V | 1.385 V |
| Xrc | 1.196 V | 1.245 V | 1.186 V |
| Xfl | 1.196 V | 1.245 V | 1.186 V |
| Xnr | 0.705 V | 0.836 V | 0.743 V |
| Rectifier first stage (Xd1a, Xd1b) | 0.825, 0.553 V | 0.918, 0.626 V | 0.729, 0.476 V |
| Rectifier last stage (Xd16a, Xd16b) | 0.621, 0.746 V | 0.699, 0.826 V | 0.551, 0.671 V |

The run after the PD release overshoots at every corner, to 2.079 V at ss_cold, where the run
from the knee holds. The shunt is idle once PD has taken VSTORE under the knee, and the stage
nodes start on the distribution of 0.9 V, so the tone lifts VSTORE as fast as from the knee. The
strong-signal figure (vstore_max_v) takes the largest peak of the three runs, so it now misses at
ss_cold as well. WAKE rises after the release at every corner.

The largest thin-oxide figure is the gate of Xlk to VSTORE, which follows the overshoot, since
its gate sits near 0 V, and it exceeds the 1.5 V rating at every corner. Xf (drain on VSTORE,
gate on LIM) reaches 1.500 V at ss_cold, and Xdt (drain on dt, gate on PD) comes next.

A scratch copy of the run from the knee at ff_hot with the trapezoidal rule at a 25 ps step read
1.973 V peak and 127.4 mV peak to peak over the last microsecond, against 1.970 V and 130.3 mV
with gear at 50 ps, so the strong-signal figures do not depend on the integrator here.

The DC figures come from the loop bench in the clean-clone CI run of 10a4c5d (schematic): knee
1.321, 1.361 and 1.330 V, 40 uA at 1.353, 1.379 and 1.388 V and a phase margin of 51.3, 78.7 and
52.9 degrees at tt, ss_cold and ff_hot.

## Release after a strong signal

The held bench settles VSTORE under a 40 uA feed and steps the feed down to a weaker tone's
current. The gate is released only after tens of microseconds at tt and hundreds at ss_cold
(VSTORE under 1.1 V for 58 and 346 us at 50 nA; `make held` on 6fa2c69), against the plan's
1 us: Xcc keeps the gate up and the fall couples the restore sink's bias node a below 0 V through
Xlk's oxide. doc/power.md has the figures and the cause, and signoff/pending lists it
(limiter-held-low).
