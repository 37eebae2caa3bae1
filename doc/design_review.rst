Design review
=============

The plan was reviewed before any design work against the specification and its locked rows.
Each finding below was shown with a failing case, and the plan was changed to fix it. The last
column names the bench or run of this project that covers the finding today.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - A trip point set by threshold voltages drifts about -2 mV/K at VSTORE. Trimmed at 27 C to
       0.98 V with a 40 mV step, an ff_hot part reads 0.894 V at 70 C, below the 0.9 V limit.
     - serious
     - Temperature-compensated trip within 1 mV/K, nearest-code trim search at 27 C, budget of
       20 mV residual, 43 mV drift and 15 mV drift mismatch.
     - ``trim`` bench (search at 27 C, threshold at the corner temperature in the same session)
       for the threshold and threshold_mismatch rows at tt, ss_cold and ff_hot, and at the
       crossings ss_hot and ff_cold (1.0037 and 1.0040 V, doc/crossings.md).
   * - F2
     - Code 0 misses 990 MHz once the 100 fF pad and the 1 nH bondwire at RFX are counted
       (951 to 986 MHz at ss_cold with MIM at +10%).
     - serious
     - One coil model (19 nH plus 1 nH of bondwire), match to R_LP with Cs of about 0.36 pF,
       at most 0.84 pF at RFX at code 0, at least 1.6 pF at code 15, bank Q of 80.
     - ``tune`` bench at every corner on the extracted dw_tune and dw_rect, and at the crossings
       ss_cold_bcs and ff_hot_wcs (1054.7 and 1005.2 MHz at code 0, doc/crossings.md).
   * - F3
     - An untrimmed limiter knee moves about 180 mV over temperature and 180 mV over process,
       against a 250 mV window between 1.2 and 1.45 V.
     - serious
     - The limiter takes LIM from the trimmed, compensated detector stack, so its knee tracks the
       trip. Knee window 1.22 to 1.40 V after trim.
     - ``clamp`` bench (strong_signal) and ``sens`` and ``whole`` at ff_hot. The clamp bench's own DC
       sweep prints the knee and the current sunk at 1.1 V and 1.45 V.
   * - F4
     - At 0 dBm VSTORE crosses the 250 mV above the knee in 16 to 80 ns, faster than a
       nA-biased sense can slew a detune gate, and the loop has two slow poles. About 2 V of RF
       at RFX puts up to 4 V across rectifier devices.
     - serious
     - A shunt on VSTORE whose sink rises directly with VSTORE, sized for 40 uA at 1.45 V, with no
       node slewing at nA currents. The storage cap is the dominant pole. PD detune stays a
       separate switch.
     - ``clamp`` bench from VSTORE at 0 V, from the knee and after a PD release at every corner,
       printing the RFX peak and the largest voltage across each thin-oxide device
       (strong_signal, limiter_stability, thin_oxide_strong_signal).
   * - F5
     - Above about -22 dBm VSTORE sits on the limiter knee, so a Bessel-law model with no limiter
       reads 45 to 175% high at -20 dBm.
     - serious
     - The model solves VSTORE where the loaded rectifier meets the detector and limiter load
       curves from block simulations of the same run.
     - model_agreement at tt, on the model bench, which reads the load curves of the detector and
       limiter from its own block runs (0.3% at tt in the clean-clone CI run of 10a4c5d). The
       model's own test limiter_active_and_inactive
       (tests/cases/model_test.py) settles a chain with and without a limiter knee at -28 and
       -20 dBm.
   * - F6
     - The sensitivity budget used the unloaded law. With about 9 nA of load and a zero-bias
       diode current of 1.7 nA, 1.1 V needs an RFX amplitude of 160 to 190 mV, leaving about
       0 dB of margin at ss_cold.
     - serious
     - R_p = R_LP and Cs of 0.36 pF, a VSTORE load budget at 1.1 V, and the ratio of load to
       zero-bias diode current held at ss_cold. Diodes in isolated wells remove body effect.
     - ``sens`` at ss_cold, and the ``diode`` bench (one diode swept in DC at ss, 0 C) with its
       comparison against the load budget in the rectifier notes. With 10 um diodes and pump
       caps the drawn macro read 0.957 V at ss_cold; 15 um diodes with 14 um pump caps read
       1.113 V there on the extracted cells (Design failures, "Sensitivity at ss_cold").
   * - F7
     - The rectifier's output time constant is 25 to 100 us at tt and up to 1 ms at ss_cold, so a
       bench that stops on a slope of 1% per us can report its own start value, and a whole run
       from 0 V could take 5 to 38 minutes.
     - serious
     - ``sens`` starts just below 1.1 V on the loaded-law node distribution and extrapolates a
       still-moving figure, never above its last window when it falls. ``whole`` starts 20 mV
       below the trip. Seconds per simulated us are measured.
     - ``sens`` prints its end slope and last window. The README records the seconds per
       simulated us of the sens transient and the wall time of the whole CI run.
   * - F8
     - With R_p = R_LP the half-power band is about 46 MHz wide, so a code picked one step wrong
       costs about 2 dB.
     - minor
     - The code nearest 915 MHz is picked by AC at each corner, and 0.5 dB of detuning is in the
       budget.
     - ``sens``, ``whole`` and ``clamp`` pick the code by AC and print it with its resonance.

Review of the first circuit
---------------------------

The first circuit was read netlist by netlist against its CI figures, and the plan was changed
where it could not close the corners. The last column names the test or run of this project
that covers each finding today, and says where nothing does yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The bank's thin-oxide switches tunnel from their gates, so the host drew 281 nA (armed)
       and 286 nA (PD) at ff_hot against 50 nA.
     - serious
     - Span cut to about 0.85 pF, switch gates held near 1.0 V by a drive inside dw_tune, bank
       loss budgeted at the code nearest 915 MHz, dw_tune at most 20 nA of host current.
     - ``ihost`` at code 0 and 15 at every corner; ``tune`` prints the gate level, the loss at
       the code nearest 915 MHz and that code at every corner; ``tune_drive`` prints the gate
       level across TUNE edges.
   * - R2
     - The limiter had no gain: its knee sat at 1.01 V at ff_hot, it sank 368 nA at 1.1 V there,
       and it released only by leakage.
     - serious
     - A limiter that senses VSTORE against LIM with voltage gain onto the shunt gate, a
       capacitive path for fast steps and a release within 1 us.
     - ``loop`` (knee, VSTORE at 40 uA, own current at 1.1 V, gain, sweeps up and down, release
       time, phase margin), ``charge`` (the limiter's sink while VSTORE charges from 0 V) and
       ``clamp`` at every corner. No row holds the release time or the charge figures yet, and
       the release is not met. With the rectifier's pump chain left out of the loop bench (as
       it now is, so that the bench solves at 0 C) the sink falls below 10 nA 8.98 us after
       VSTORE falls below the knee at tt and 3.66 us at ff_hot; with the whole rectifier it had
       not released within 10 us at tt, and at the crossing ss_hot it does not with either.
       ``held`` (a DC feed in place of the rectifier) steps a 40 uA feed down to 50 nA: VSTORE
       stays under 1.1 V for 58 us at tt and 346 us at ss_cold before the gate is released
       (`make held` on 6fa2c69, doc/power.md, signoff/pending limiter-held-low).
       The phase margin is met at tt, ss_cold and ff_hot (51.4, 78.6 and 52.9 degrees) and
       missed at the crossing ff_cold (39.2 degrees, signoff/pending).
   * - R3
     - The detector's stack ran on nMOS off-leakage and settled in tens of us, so its trip lagged
       a ramp, DC sweeps through the Schmitt's jump failed, and ss_cold drifted and spread.
     - serious
     - A gate-tunnelling bias with a bounded spread, fast stack nodes, a compensated trip, and
       the trip found on a transient ramp.
     - ``trim`` (transient ramp at 1 mV/us, 10 mismatch samples) and ``startup`` (bias current
       at the end of each ramp) at every corner, and ``trim`` at the six crossings
       (doc/crossings.md).
   * - R4
     - The whole bench's host model had a second operating point with PD high from the start.
     - serious
     - The PD timer is enabled only after the reset pulse.
     - ``whole`` at tt (function_typical).
   * - R5
     - RF transients ran about a minute per simulated us, and CI took about an hour.
     - serious
     - Solver options chosen against a gear, reltol 1e-4 reference, simulated time budgeted per
       bench, CI time measured on a clean clone.
     - The README's run-time table and the summed CPU time that ``make check`` prints.
   * - R6
     - The clamp bench's DC knee sweep gave a figure once and none the next time.
     - moderate
     - Knee and trip found by methods that converge, each run twice at ss_cold.
     - ``loop`` finds the knee by a DC sweep up from 0.6 V, ``clamp``
       by a 100 ms ramp and ``trim`` by a transient. Two runs each of ``clamp`` and ``trim`` at
       ss_cold (`signoff sim signoff/didwake.toml clamp --corner ss_cold --samples 0`, and the
       same for trim) printed the same figures: knee 1.3787 V, strong signal 1.3786 V, ripple
       16.144 mV, WAKE at 2.385 us; threshold 1.001012 V, untrimmed 0.9847825 V. These runs were
       made with the 10 um rectifier and have not been repeated on the 15 um one.
   * - R7
     - The whole run starts near the trip and does not show a charge from a partial VSTORE.
     - minor
     - Kept for CI time, with a longer run at tt as a make target.
     - Not covered yet: the make target is not written.
   * - R8
     - The rectifier's isolated p-wells, their ring and the substrate ties must be drawn so that
       LVS sees each well as its diode's bulk (LU.b).
     - moderate
     - A stage tile with its well, ring and ties, repeated 16 times.
     - dw_rect drawn by layout/dw_rect.py: the analog configuration of dw_rect runs DRC and LVS
       on it, and our own LU.b script counts its violations (a row of our own at 0). The planted
       fault hold_cap_via (a missing via in the stage tile) is caught by LVS. The wells' junction
       capacitance to VSTORE is modelled in neither netlist (signoff/pending).
   * - R9
     - A mirror multiplies current but not slope, so at ff_hot 0 dBm would hold VSTORE at 1.50
       to 1.72 V.
     - serious
     - A voltage gain of 5 or more onto the shunt gate, 40 uA at 1.45 V or less.
     - ``loop`` prints VSTORE at 40 uA, ``clamp`` the strong-signal figure, at every corner.
   * - R10
     - A gate level made as VDD less a device drop is lower at ss_cold than at ff_hot, and
       holding 2.5 R_LP at code 15 costs more switch than the host budget allows.
     - serious
     - Gate level 1.0 V +/-50 mV from a reference, loss at the code nearest 915 MHz.
     - ``tune`` and ``tune_drive`` print the gate level at every corner; ``ihost`` at ff_hot.
   * - R11
     - The whole run cannot show WAKE at ss_cold in 20 us from below the trip.
     - serious
     - whole starts un-tripped 100 mV below the trip (30 mV, as planned, lies in the Schmitt's
       hysteresis band and started tripped at ss_cold) and steps VSTORE to 25 mV above it with
       the tone on, and stops 1 us after PD rises.
     - ``whole`` at every corner (function), ``wake`` at ss_cold.
   * - R12
     - A short sens run from 1.09 V barely leaves its start when the output time constant is
       1 ms.
     - serious
     - Two runs from 1.06 and 1.14 V, and the level where the VSTORE slope crosses zero.
     - ``sens`` at every corner. The long comparison run at tt is listed in the README.
   * - R13
     - The bank loss costs 0.79 dB, leaving about 0.25 dB at ss_cold.
     - moderate
     - VSTORE load at 1.1 V at ss_cold held to 3 nA.
     - ``sens`` prints the load at 1.1 V (load_110_na) at every corner.
   * - R14
     - A sense taken at LIM puts a slow stack node inside the limiter loop.
     - moderate
     - VSTORE sensed directly, LIM a reference, the loop broken at each node inside it.
     - ``loop`` breaks the loop at the shunt gate, the sense source and VSTORE, at 10 nA, 1 uA
       and 40 uA.
   * - R15
     - At 0 dBm from 0 V the first limiter parked VSTORE at 0.45 V, so a strong tone never woke
       the radio while the strong-signal row read as met.
     - serious
     - A limiter that releases, and WAKE from the 0 V start held by a row of our own.
     - ``clamp`` at every corner, row strong_signal_wake.
   * - R16
     - The 64 mV of ripple at 0 dBm is RF fed through the last pump cap and diode, not loop
       ringing.
     - serious
     - VSTORE filtered from the RF at strong signal.
     - The rectifier's last stage feeds the store through 2.2 kohm with 0.5 pF at its output;
       ``clamp`` (limiter_stability) at every corner.
   * - R17
     - The level shifter's latch has no unique DC state, and a bench came up with WAKE high.
     - moderate
     - A PD pulse at the start of every bench that reads WAKE.
     - ``clamp``, ``whole`` and ``wake`` start with a PD pulse, and ``startup`` ramps VDD with PD
       asserted. A third ``startup`` run ramps VDD with PD low and prints WAKE at 25 us
       (wake_powerup_v); no row holds it, and at tt it read 55 nV (`signoff sim
       signoff/didwake.toml startup --corner tt`).

Review of the corners and the drawn core
----------------------------------------

The corners were closed on the schematic and dw_rect and dw_tune were drawn before this review.
It found the faults below in the figures of that circuit. The fast assist of R18 was not
achieved, so R22 to R26, which review that assist, are covered only as far as the limiter
without it goes.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R18
     - From the knee at 0 dBm VSTORE peaks at 1.823 V at tt and 1.970 V at ff_hot, because the
       idle shunt needs about 0.3 V more gate than the sense and the coupling cap can give it
       within the rise.
     - serious
     - A fast assist whose current comes from the tone, with the DC loop kept.
     - ``clamp`` from the knee, from 0 V and after a PD release at every corner
       (strong_signal, limiter_stability). Not fixed: four assist circuits were tried on block
       decks and on the clamp bench (Design failures, "Fast assist of the limiter from the
       tone"), none met the row, and none is in the circuit. Both rows stay pending.
   * - R19
     - The whole run at ss_cold started from a transient operating point with the rectifier's
       chain empty, so VSTORE fell from 1.027 to 0.764 V and WAKE never rose.
     - serious
     - A start that holds, on the stage nodes' distribution, and a printed start.
     - ``whole`` at every corner (function). The tone starts at the trip + 25 mV on its own
       operating point with the detector held un-tripped, prints VSTORE, node a, o1, o8 and o15
       at 40 ns against their start values, and stops if a node has left its start. The sens
       and clamp starts were checked the same way at ss_cold (Design failures, "Whole bench's
       tone start lost in the operating point" and "Clamp bench's start from the knee at
       ss_cold").
   * - R20
     - CI took 42 min on 8 cores because the whole run at ss_cold ran its full 20 us.
     - moderate
     - The whole run ends at WAKE.
     - The tone run ends 1.5 us after WAKE (11.0 min at ss_cold in the clean-clone CI run of
       322f60e, against 31 to 36 min before). That run took 40 min 25 s and 194.4 core-minutes,
       so it still misses the 30-minute aim (README, Run times, and signoff/pending).
   * - R21
     - The clamp bench's largest device voltage took in node pairs with no device between them.
     - moderate
     - The largest voltage across each thin-oxide device is printed.
     - ``clamp`` prints the largest gate-source, gate-drain or drain-source voltage of every
       thin-oxide MOS of dw_clamp and of the rectifier's first and last stage, and the shunt
       gate's peak, held by our own row thin_oxide_strong_signal. It is pending, because Xlk sees
       up to 1.90 V while VSTORE overshoots. There is no VB, since no assist was built.
   * - R22
     - An assist that steers its tail into the shunt gate integrates and takes the set point.
     - serious
     - The assist is coupled through a capacitor or sits behind gain, and the DC loop alone sets
       the level.
     - No assist is built, so the DC loop alone sets the level. The model's strong-signal sweep
       (`make model`) finds no power from -18 to 0 dBm that settles under the trip + 25 mV at any
       corner. The transistor runs of `make power` (doc/power.md) find VSTORE held under the
       trip at -12 and -6 dBm after a start at 1.45 V with the shunt on, because the shunt gate
       keeps its charge. From a state that a strong tone can reach, ``held`` shows the gate
       released only after tens to hundreds of microseconds (R2). That is listed in
       signoff/pending (limiter-held-low), and no row holds it.
   * - R23
     - An assist compared with R, or acting before dw_det has settled, holds the store low.
     - serious
     - The assist takes the loop's own sensed node and is enabled by DET.
     - No assist is built. ``clamp`` releases PD under the 0 dBm tone and reads WAKE after it
       (own row strong_signal_pd_wake).
   * - R24
     - The margin of sensitivity at ss_cold is 13 mV, not 2 dB.
     - serious
     - The assist costs 3 mV or less of the ss_cold figure.
     - ``sens`` at ss_cold (sensitivity), 1.116 V in the clean-clone CI run of 322f60e. With no
       assist the figure only moves with the redrawn bank.
   * - R25
     - 20 fF more at RFX puts code 0 near 992 MHz at ss_cold.
     - moderate
     - The assist's capacitance comes out of code-0 items.
     - ``tune`` at ss_cold (tuning_high), 1000.0 MHz in the same run. No assist adds
       capacitance at RFX.
   * - R26
     - A doubler on RFX can overstress thin oxide, and a small detune does nothing.
     - moderate
     - VB and its nodes are clamped, and a detune takes a large part of the swing.
     - ``clamp`` prints each thin-oxide device's largest voltage (R21). The detune tried as an
       assist took RFX only from 0.63 to 0.58 V (Design failures).
   * - R27
     - The bank's gate reference had no start-up path and took milliseconds to seconds after VDD.
     - serious
     - A start-up path within the host-current budget, and a bench that ramps VDD.
     - ``tune_drive`` ramps VDD from 0 V with code 15 at every corner and prints the time until
       every selected gate stays within 50 mV of its final level (own row gate_drive_start,
       1 ms): 286, 355 and 104 us at tt, ss_cold and ff_hot in the same run. ``ihost`` at
       ff_hot holds the host current (20.3 nA armed).
