Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and were given only the requirements and the plan. They worked concrete cases by hand with the kit's Liberty tables and model libraries; nothing was simulated at that stage. Every finding below changed the plan. The last column names the bench or row that must show the fix; where that bench is not built yet, the finding stands in signoff/pending under the same name.

C1 to C4 come from a second reading of the plan, and R11 to R18 from a review of the revised plan with the first transistor loop's figures and waveforms. Both were done by hand, with nothing simulated. R19 to R23 come from a third round, which read the transistor loop's waveforms at three corners, reran the model with other steps and measured the proportional gain again on transistors. R24 to R28 come from a fourth round, which ran the transistor loop from the bench's own start with only the reference's phase changed, at three corners, and the model the same way. R34 to R43 come from a fifth round, which recomputed the noise budget from the bench's own spectra and read the revised plan's jitter and band sections and its CI cap by hand.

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
   * - C1
     - Cold start at −40 °C puts the lock point near one end of a band's window. When the die warms to 105 °C in standby the held vctrl may no longer reach the target, and every row calibrates and runs at one temperature.
     - moderate
     - A temperature-drift case in the model: band and vctrl held at one temperature extreme, relock at the other (made dynamic by R15).
     - drift_relock_us of the model bench at every corner
   * - C2
     - With ``div`` stuck high, the reference-side window flip-flop samples a high ``div`` and the other keeps its old sample, so ``late`` stays low and lock is declared with no clock; loss of lock had no action, so en_out stayed high.
     - serious
     - A reference cycle with no divider edge, or the reverse, raises ``late``; loss of lock drops en_out and starts the 2 µs relock timer, then a cold start.
     - pfd bench with ``div`` stuck high and low; logic bench cases for a stopped divider and for loss of lock while running
   * - C3
     - Band override from power-up skipped the preset, so the loop closed on a discharged C1 with vctrl at a rail, where the self-biased ring and pumps cannot pull in.
     - serious
     - Override skips only the search; vctrl is preset to mid-window before the pumps are enabled.
     - logic bench case for override from power-up with C1 discharged, through the model
   * - C4
     - The plan gave the output buffer an enable but no signal to drive it, so clk_out would run through the search and acquisition.
     - serious
     - ``en_out`` rises only after lock and falls first on any exit from lock, with the ring running long enough for the last whole pulse.
     - outbuf bench (no runt pulse at either enable edge, every corner); logic bench checks that en_out is never high without lock
   * - R11
     - The hand sizing gave ζ of 1.22 to 1.50 at typical from a development deck's proportional gain; the transistor loop's 0.4 µs tail implies ζ near 1.8, and with the review's reading of the proportional kick ζ reaches 3.9 at about 10 MHz. No CI bench measured the gains.
     - serious
     - Size the loop from the proportional gain and K_vco measured at each corner, and retrim to ζ of 1.1 to 2.0 and 5 to 8 MHz, with both pump currents scaled with N.
     - bandwidth and peaking rows for N = 4, 5, 6 at every corner; model_agreement
   * - R12
     - The override preset of C3 would overwrite the transistor bench's starting vctrl, and the divider's realignment would replace its phase error, turning the run into a frequency acquisition that the model's phase step does not reproduce.
     - serious
     - The transistor benches start the logic in its run state with the bench's band through the cosim build's parameters (never a product switch), and apply the phase error by shifting the reference edge after realignment.
     - the loop bench at every corner
   * - R13
     - A slip that doubled vbp's drive impedance would double the proportional gain (ζ from 1.5 to 3.0, 6.5 to 12 MHz) while the ring bench, a fitted ring and a sign-only transistor check all still passed.
     - serious
     - The model takes the ring's phase shift for a known charge into vbp from a measurement at each corner; the transistor loop's step response is compared with the model's.
     - model_agreement; the planted fault that doubles vbp's drive impedance
   * - R14
     - Ten transistor cycles last 75 ns, shorter than the 240 ns before en_out rises, so power would leave out the buffer and its load, and gate-level logic from reset would hold the analog blocks off.
     - moderate
     - Analog power from the locked part of the transistor loop with en_out high, plus the logic's own power from a gate-level run of the synthesised logic alone.
     - power row
   * - R15
     - A lock point that moves 0.4 of the window between −40 and 105 °C passes a static reach test, but the integral pump slews C1 at about 0.1 V/µs, so relock takes 1.5 µs or more and a larger move runs into the 2 µs timer.
     - moderate
     - The drift case relocks in the model from the vctrl held at the other temperature, within the 2 µs timer, recorded against 1.5 µs.
     - drift_relock_us of the model bench
   * - R16
     - The first loop ended with 50 ps (typical), 122 ps (slow) and 37 ps (fast) of static phase error, so slow failed a 100 ps bound although it had settled; vctrl also fell 80 to 120 mV just after the release and the phase slipped for about 130 ns.
     - serious
     - Settled means the error stays within ±20 ps of its final value for 20 cycles inside the lock window, and the static phase offset is its own figure of at most 50 ps; a larger integral current lowers the offset.
     - lock_typical, lock_corners and the static offset row of the loop bench
   * - R17
     - At the start of hold the vctrl side fell 75 mV within 5 ns while the standby buffer was still turning on; C1 itself moved about 2.5 mV. A wake soon after would start the bias from a voltage 77 mV off.
     - minor
     - The wake wait covers the buffer's restoring time after a short standby.
     - short-standby case of the logic bench and the model's relock
   * - R18
     - The divider, released 25 ns after the ring while vbp was still falling on C2, free-ran at a 1.48 ns period for 48 ns, and the PFD took those edges; a search count would read them too.
     - serious
     - The bias wait is measured on vbp with C2 from the disabled state and the divider is released only after it; a count above the highest the ring can reach is an error.
     - divider bench with no input and the smallest swing; the loop bench's start; the logic bench's count ceiling case
   * - R19
     - The model bench took bandwidth and peaking from a 200 ps reference-late step alone (6.8 to 7.3 MHz); the reference 200 ps early gave up to 12.1 MHz at fast, and the transistor loop's own early step read 5.3 to 13.0 MHz over the corners. With a settled ring and an unpulsed twin's lag taken off, 1 ns pulses moved the ring 2.0 times more for charge out of vbp than into it at fast and 1.34 times at slow.
     - serious
     - The replica's load took its gate from vctrl, so a kick on vbp moved the ring's loads alone, on a bend of the ring's frequency against vbp. Its gate is now on vbp, as the ring's loads are; cp_prop carries 64 µA and C2 is 8 pF for the larger gain per charge. Bandwidth and peaking are printed and judged for the reference late and early at every N and corner, at 200 ps (reason beside the model's step size), and the transistor loop's bandwidth is printed beside the model's.
     - bandwidth and peaking rows, both signs (model bench); bw_transistor_mhz beside bw_model_mhz (loop bench) (clean-clone CI run of 57f8530)
   * - R20
     - A 0.3 ns dn pulse of cp_prop put 0.8 fC into vbp at slow against 47.5 fC for up, yet loop-like pairs gave 0.96 of current times error; the fit took one 1 ns pulse each way 50 ns into a run whose ring still drifted.
     - serious
     - The deficit came from the review deck's weak drive; with the pfd's own drive the pairs held. The rebuilt pump times each side from the pfd's buf_16 outputs alone, so both sides switch alike. The fit drives the pump as the pfd does and takes both signs at 0.3 and 1.5 ns in one train from 80 ns on, against an unpulsed twin of the same deck.
     - pump_proportional_charge and pump_proportional_pairs (pump_pulse bench) at every corner (clean-clone CI run of 57f8530)
   * - R21
     - At slow the loop bench preset vctrl 1.03 mV above its own lock point, the ring started about 0.5 % slow, and the model, which started from its own lock point, was compared from another state (29.1 % model error). The band was written 22.5 ns before the release.
     - serious
     - The bench measures the band and its lock point at the corner before the run, builds the logic with that band as its reset band, and corrects the lock point by a start run of the loop deck itself (one Newton step from the ring's measured frequency). The deck's operating point has the logic's reset state with the ring's bias on, and the band capacitors' plates no longer float, since a cold bias and floating plates had left the ring drifting 0.4 to 0.6 % over the run (loop design notes, Start offset). It prints the ring's frequency at the release and starts the model where its ring runs at that frequency with the transistor loop's first error. The frequency step is run on transistors and compared as well. The vctrl dips at each pump pulse are the integral pump's switch feedthrough onto the small vctrl node (loop design notes).
     - model_agreement for the phase and the frequency step at every corner (loop bench) (clean-clone CI run of 57f8530)
   * - R22
     - cp_prop's dummy follower had a 32 µA tail against 240 µA steered onto its node, which rose from 0.499 to 0.648 V in three same-sign cycles at slow.
     - moderate
     - The follower takes three times the steered current (191 µA for 64 µA) through a 60 µm/0.25 µm pair, and the dummy node holds 8 pF.
     - pump_proportional_dummy (pump_pulse bench, ten one-sided 1.5 ns cycles) at every corner (clean-clone CI run of 57f8530)
   * - R23
     - The held-out logic cases pass; the overlap spur is about −50 dBc by hand; vbp recovers in about 75 ns after wake at slow; the pump sources keep 0.45 to 0.6 V of headroom; pll_smoke was in the configuration with no row.
     - minor
     - pll_smoke is removed, and the loop bench builds its own cosim object. The README says what the main job's exit means.
     - logic bench; spur row (not built yet, signoff/pending) (clean-clone CI run of 57f8530)
   * - R24
     - From ±200 ps steps at N = 6 the transistors gave 6.81, 8.03 and 9.54 MHz at slow, typical and fast and the model 4.68, 6.54 and 8.68 MHz from the same start. From the fourth cycle the transistors kept correcting 25 to 30 ps a cycle at slow where the model slowed to 8 to 15 ps. At fast, N = 4, the transistors read 10.05 MHz for one sign, over the limit, where the model bench gave 8.47 to 8.90 MHz.
     - serious
     - The model's ring has a second state, the kick's tail through the replica's feedback, with its own gain and time constant, fitted with the gains through vbp to the whole lag record of the pulse train. The loop bench prints the transistors' linear bandwidth beside the model's from the same step, held to the model_bandwidth row (10 %). cp_prop carries seven 8 µA units (56 µA) in place of eight.
     - model_bandwidth and model_agreement (loop bench); bandwidth and peaking (model bench); ``make loop-steps`` (README) (clean-clone CI run of a9880ab)
   * - R25
     - The transistor loop's release carried a transient, −106 ps at slow and −166 ps at fast in half the sum of the two steps, gone after about 16 cycles, which the model reproduced with the opposite sign.
     - serious
     - The loop starts in lock: the reference's edges after the release come later by the divider's measured release latency, a pre-run of the same deck corrects C1's start, and the phase step waits for a quiet stretch under 0.5 ps a cycle. The transient is the release pair's own pump pulse, as wide as the divider's latency (loop design notes, Release transient), and the release is no longer compared.
     - quiet_drift_ps, release_peak_ps and the model rows (loop bench) (clean-clone CI run of a9880ab)
   * - R26
     - No planted fault moved a row of the model, since the vbp fault is caught by the vbp bench.
     - moderate
     - cp_prop's reference diode drawn with half its fingers, so each unit mirrors twice its current, is planted and must fail the bandwidth row through the model's fitted pump current.
     - fault prop_mirror_diode_halved (clean-clone CI run of a9880ab)
   * - R27
     - CI took 304 CPU-minutes and 61 minutes of wall, a third of it in fits.
     - moderate
     - The drift relock has a bench of its own, so the model bench and the fault on its row fit at the corner's temperature only. The loop's linear step from a start in lock replaces the 1.2 to 2.0 ns step from the release. The model, drift and loop benches simulate each fit deck that they share once in a run. The transistor loop's own 1.92 µs at 14 to 19 CPU-minutes a µs (42 to 51 minutes of wall for its bench at one corner, CI run of 63f5f18) keeps CI over 45 minutes of wall while it runs whole at every corner.
     - each bench's printed CPU time and CI's table by bench (clean-clone CI runs of a9880ab and 63f5f18, whose benches share their common fit decks: 307 CPU-minutes and 71.7 minutes); ci-time in signoff/pending, with the three attempts in the design failures (CI over its cap)
   * - R28
     - Margins to watch: range_high at slow 1.1 % over its limit with the divider and buffer not drawn; cold start at slow 9 % inside; the lock point at slow at 0.38 of vdd.
     - minor
     - Watched; no change.
     - ring and model benches (clean-clone CI run of a9880ab)
   * - R29
     - The plan gave the standby bench 5 CPU-minutes and the logic's power run about 100 reference cycles. The product's bias wait (133 cycles) and lock detector (32) put lock at the 174th edge, and the synthesised logic on kit cells (1146 cells, 12900 transistors) runs at about 6 CPU-s a simulated ns, so its run from reset through lock and 1 µs of standby takes about 4.5 CPU-hours at one corner.
     - serious
     - The loop bench in CI prints the analog power in lock alone. The loop with the logic's run beside it and the standby bench run by hand (``make power``, ``make standby``), and the power and standby rows stay open until a shorter logic run is found. ``make logic-power`` cuts the run after the stretch in lock: 0.858 mW at typical for 8149 CPU-s (own run of 620942b), 7.51 mW with the analog part. The standby bench's first run found the divider's reset drawing 0.34 mA in standby (design failures); with the fix the analog part draws 19.65 µW (own run of 6d702b1).
     - power and standby_power, gates-cost (signoff/pending); doc/logic_gates.rst
   * - R30
     - The plan's jitter budget gave the pumps and bias 3 ps. The noise budget puts the replica bias amplifier's noise at 16.7 to 32.5 ps alone (own runs of ``make budget``), since its small input pair and mirror put 41 to 73 nV/√Hz on vctrl's equivalent and K_vco is about 3.5 GHz/V.
     - serious
     - Two sizing studies on the schematic at slow, not kept (design failures, The jitter estimate is three times its limit): a larger pair, mirror and tail reached 21.3 nV/√Hz at 10 MHz, since the tail works in triode at the lowest vctrl, and a mirrored current-source tail with a replica four times larger reached 16.5 nV/√Hz, about 11 ps at slow by scaling. The bias alone cannot meet the row; a K_vco about 1.6 times smaller is needed as well, with the band plan, the loop and the vco's layout done again.
     - jitter (budget bench, estimate), pending
   * - R34
     - The model, drift, loop and budget benches read each other's fit decks from a folder named by a hash of the deck, and the loop and standby benches share the logic's gate-level run. The hash left out the kit's model files, so a changed kit could reuse old results, and a bench that waited on another's deck was not judged on its own work.
     - serious
     - Every bench simulates each deck that it reads in its own run folder. The shared folder, its hash and its lock are gone.
     - tests/test_fit.py (two runners simulate the same deck each in its own folder and write nothing beside them); each bench's decks.cpu; CI's table by bench
   * - R35
     - The jitter row is missed three to four times over (24.2, 31.4 and 17.1 ps at typical, slow and fast), with the replica amplifier 95 to 98 % of the power and K_vco 3.3 to 3.5 GHz/V.
     - serious
     - A lower window for K_vco at most 2.2 GHz/V, the amplifier's noise at vctrl at most 20 nV/√Hz at 1 MHz and 15 at 10 MHz, a pole on vbn, bands of near-equal steps, the vco redrawn and the loop sized again (plan, Jitter and the band plan). Sized on the schematic (window, bands and bias notes), not built yet.
     - jitter (budget bench, estimate), pending with vco-redesign and loop-resize
   * - R36
     - The bias term multiplied the amplifier's noise at vctrl by the DC K_vco, 9 to 13 % high, and every corner read the slow corner's impulse sensitivity in band 0. No test checked a source's formula against an independent answer.
     - moderate
     - The amplifier's noise is taken through the ring's sensitivities to vbn and vbp, measured by forced-bias runs at the lock point, as the noise of their weighted sum. The impulse sensitivity is simulated at each corner's own lock band and vctrl. Each source's formula has a textbook test.
     - tests/test_budget.py; budget bench (clean-clone CI run of 42dcce5: 21.83, 28.05 and 16.61 ps at typical, slow and fast, noise budget notes)
   * - R37
     - Power and standby are not judged in CI, since the logic's gate-level run takes CPU-hours.
     - serious
     - The logic's part from its gate-level deck started in lock or in standby by initial conditions. Not built yet.
     - power and standby_power, pending
   * - R38
     - Margins to watch: range_high at slow 1.1 % over its limit, cold start at slow 13.7 µs against 15, the drift relock at slow 1.79 µs against 2.
     - minor
     - Watched; the redrawn vco must hold range_high 10 % beyond its limit.
     - ring, model and drift benches
   * - R39
     - A K_vco of 1.3 GHz/V needs vctrl of 0.076 V at slow, since K_vco = f0 / V_ov in every band of this ring.
     - serious
     - K_vco at most 2.2 GHz/V from the lowest window that the integral pump's sink and the ring's NMOS side hold at slow, 105 °C, the amplifier's targets tightened, a pole on vbn between the integral zero and the crossover, and the budget recomputed before the redraw. The budget and loop benches print K_vco at the lock point (3.53, 3.29 and 3.48 GHz/V at typical, slow and fast in the budget bench of the clean-clone CI run of 42dcce5). The window, amplifier and pole are sized on the schematic (window, bands and bias notes), where K_vco at the worst lock point at 800 MHz stays 2.43 to 2.68 GHz/V, and are not built yet.
     - budget and loop benches (kvco_ghz_per_v); vco-redesign, pending
   * - R40
     - A fixed 15 % overlap leaves the held band no room for its temperature drift, so a wake after the die has crossed the range can time out into a cold start.
     - serious
     - The overlap is sized from the search's margin, the held band's drift, one count and the preset's error (57 to 60 % with seven geometric steps of about 1.22 on the schematic, window, bands and bias notes). The drift relock gains cases with the lock point near both ends of the held band, with the band plan that they guard. Not built yet.
     - drift bench; drift-relock-band-ends, pending
   * - R41
     - The band arithmetic held at one corner only, and the span rule was wrong.
     - moderate
     - Overlap judged at slow, coverage at fast, S ≥ (r − O)/(1 − O). Not built yet.
     - ring bench (overlap and range rows); vco-redesign, pending
   * - R42
     - The CI cap did not hold the plan's own benches: the drift bench and the faults were left out of the sum, and the logic's power came from a run of CPU-hours.
     - serious
     - The cap is set from the sum by bench, 400 CPU-minutes and 70 minutes of wall. The budget bench fits the lock band alone. The rest of the structure is not built yet.
     - CI's table by bench; ci-time, pending
   * - R43
     - The kit's Liberty power is not a transistor figure.
     - moderate
     - No Liberty path in CI; the logic's power from its gate-level deck on transistors. Not built yet.
     - power and standby_power, pending
   * - R44
     - At ss with bcs passives a ring edge of 1 ns passes master and slave together, so the search miscounts its slow bands.
     - serious
     - Two CML gain stages before the divider's clock stage.
     - divider_search_counts; make crossings
   * - R45
     - At slow, 1.14 V, −40 °C band 0 reached 0.816 GHz against 0.88, since the ring runs slower cold at low supply.
     - moderate
     - NMOS pairs and bit 2's switch at half width.
     - range_high at every crossing (signoff/ring.toml)

The CPU time of the transistor loop was estimated at 10 to 40 minutes a corner before it was built. The first loop took 1805 to 2432 s of CPU for 2 µs of loop in a clean CI run, so a loop that settles within 1 µs fits whole at every corner, and a corner over 30 minutes uses the specification's two runs in its place.
