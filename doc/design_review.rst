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
       for the threshold and threshold_mismatch rows at tt, ss_cold and ff_hot. The crossing
       runs at ss 70 C and ff 0 C are not run yet.
   * - F2
     - Code 0 misses 990 MHz once the 100 fF pad and the 1 nH bondwire at RFX are counted
       (951 to 986 MHz at ss_cold with MIM at +10%).
     - serious
     - One coil model (19 nH plus 1 nH of bondwire), match to R_LP with Cs of about 0.36 pF,
       at most 0.84 pF at RFX at code 0, at least 1.6 pF at code 15, bank Q of 80.
     - ``tune`` bench at every corner on the schematic. The extracted dw_tune and dw_rect and the
       crossing runs of ss transistors with bcs caps (and ff with wcs) are not built yet.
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
     - ``clamp`` bench from VSTORE at 0 V and from the knee at every corner, printing the RFX peak
       and the largest device voltage (strong_signal, limiter_stability).
   * - F5
     - Above about -22 dBm VSTORE sits on the limiter knee, so a Bessel-law model with no limiter
       reads 45 to 175% high at -20 dBm.
     - serious
     - The model solves VSTORE where the loaded rectifier meets the detector and limiter load
       curves from block simulations of the same run.
     - Not covered yet: the model and its bench are not built (listed in signoff/pending).
   * - F6
     - The sensitivity budget used the unloaded law. With about 9 nA of load and a zero-bias
       diode current of 1.7 nA, 1.1 V needs an RFX amplitude of 160 to 190 mV, leaving about
       0 dB of margin at ss_cold.
     - serious
     - R_p = R_LP and Cs of 0.36 pF, a VSTORE load budget at 1.1 V, and the ratio of load to
       zero-bias diode current held at ss_cold. Diodes in isolated wells remove body effect.
     - ``sens`` at ss_cold, and the ``diode`` bench (one diode swept in DC at ss, 0 C) with its
       comparison against the load budget in the rectifier notes.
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
