Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and were given only the requirements and the plan. They worked concrete cases by hand with the kit's Liberty tables and model libraries; nothing was simulated at that stage. Every finding below changed the plan. The last column names the bench or row that must show the fix; where that bench is not built yet, the finding stands in signoff/pending under the same name.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - 
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - In lock the tristate PFD still gives up and dn for the whole reset path (0.37 to 0.52 ns typical, 0.57 to 0.79 ns slow). A lock detector that compares pulse width with a 0.5 ns window sees ``late`` every cycle at the slow corner, so lock never rises and cold start hangs.
     - serious
     - ``late`` measures the phase error between the reference and divided edges: each clock is sampled at the other's edge delayed by the window.
     - pfd bench (no ``late`` at zero error, ``late`` at ±0.6 ns, every corner); lock_typical; lock_corners; cold_start
   * - R2
     - Typical, N = 6, bands of 1.35:1 with 25% overlap: counts 187, 251 and 303 lead a keep-if-high search to code 1, whose lowest in-window frequency is 806 MHz. vctrl must leave the window, with no error raised.
     - serious
     - A fourth count on the untested code of the bracketing pair, keeping the code whose count is nearer 256. Band overlap of 30% or more by design.
     - logic bench cases with targets in an overlap and at each band edge; cold_start for N = 4, 5, 6
   * - R3
     - Fast corner, N = 4: every count is high, the search ends on code 7 and its check counts 258, so ``cal_error`` is raised although 533.3 MHz lies inside band 7. The mirror case is code 0 at the slow corner.
     - serious
     - The end-code check is counted with vctrl preset to V_hi (code 7) or V_lo (code 0).
     - logic bench cases for targets near the bottom of band 7 and the top of band 0, and outside every band
   * - R4
     - Peaking is 1.47 dB at ζ = 0.9 before the pump's sampling delay (1.53 to 1.68 dB) and the C2 pole (1.73 dB at 20 ω_z). The band chosen by calibration spreads ζ about 1.5:1 over corners, so a design centred in 0.9 to 1.6 fails at the fast corner.
     - serious
     - ζ from 1.1 to 2.0 at every N, corner and chosen band; the C2 pole near 40 ω_z; the model includes the sampling delay and the C2 pole.
     - bandwidth and peaking rows for N = 4, 5, 6; model_agreement
   * - R5
     - 23 to 34 flip-flops clocked at 133.33 MHz draw 107 to 164 µW in standby, over the 100 µW limit, and a standby bench with the logic in d_cosim draws nothing for it.
     - serious
     - One kit clock gate at the logic's root, only the ``sleep`` synchroniser running; the PFD gates its reference; power rows use the synthesised logic on kit-cell transistors.
     - standby_power and power rows with the logic on transistors
   * - R6
     - In standby the vctrl side of a plain hold switch floats to a rail, and 20 to 160 pA of leakage at 105 °C droops C1 by 50 to 400 mV in 100 µs (ten times more at fast, 105 °C, 1.14 V). Relock then takes about 1.9 µs.
     - serious
     - A T-shaped hold switch whose middle node and vctrl side a small buffer of C1 drives in standby; C1 of 20 to 40 pF; thick-oxide devices where leakage needs them.
     - hold bench (droop ≤ 10 mV at every corner and at fast, 105 °C, 1.14 V); relock
   * - R7
     - A 16-cycle wake wait (120 ns) is shorter than the 0.2 µs bias settling, so pumps and divider start on an unsettled vbn, and closing hold onto a node at 0 V moves C1 by about −17 mV.
     - serious
     - The wake wait is the bias settling time measured by the ring bench (at least 0.2 µs); the standby buffer holds the vctrl side at C1's voltage.
     - relock through the model with the measured settling and droop; a transistor wake run of the loop
   * - R8
     - N written from 6 to 4 in standby: the held band needs vctrl 1.5 to 2 windows away, lock never comes and no exit is defined.
     - serious
     - A ratio change since the last search invalidates the held band; relock falls back to a cold start after 2 µs; a cold start without lock in 4 µs ends with ``cal_error``.
     - logic bench cases for a ratio change in standby and a relock timeout
   * - R9
     - The proportional kick is about 275 MHz at ζ = 1.6, N = 6; 10% net pump mismatch over a 0.6 ns reset pulse gives −35.6 dBc, and C2 of 1 to 4 pF on a 5 mS node filters under 2 dB at the reference. The −40 dBc target is missed, the −30 dBc limit met by about 5 dB.
     - minor
     - The C2 pole near 40 ω_z, set by vbp's drive impedance and C2 together.
     - spur (slow corner) and spur_all_corners
   * - R10
     - Search counts run from about 150 to 350 and do not fit an 8-bit register.
     - minor
     - A 10-bit count in COUNT_LO and COUNT_HI.
     - logic bench register case

The CPU time of the transistor loop was estimated at 10 to 40 minutes a corner. The first loop measures it (see the README's results), and a corner over 30 minutes uses the specification's two runs in its place.
