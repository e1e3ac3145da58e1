Loop design
===========

The integral pump charges C1 on vctrl, and the replica buffer makes vbp follow vctrl, so the ring sees K_vco times vctrl. The proportional pump's current flows into vbp, whose drive impedance R_b is the replica buffer's output, shunted by C2. It moves the ring through the loads alone, with the gain K_b. The pair acts as a filter resistor

    R = (I_p / I_i) (K_b / K_vco) R_b

in series with C1, with a pole at 1 / (R_b C2). Both pump currents are mirrored from the ring's tail bias vbn, and R_b is about 1/gm of the buffer, so R I_i and the pole move with the ring's current over process and supply.

Sizing
------

The loop is sized from gains measured on the schematic, not from hand estimates. The block fits of the model (``allstow.fit``) measure at each corner the ring's tuning curves (K_vco), the ring's phase for a known charge from the real cp_prop into vbp (K_q), vbp's time constant on C2, and both pump currents with the ring's own vbn. K_q comes from one train of pulses of 0.3 and 1.5 ns each way against an unpulsed twin. A kick on vbp also moves vbn through the replica's feedback, which recovers more slowly than vbp, so the fit takes a gain through vbp for each sign and a gain through a slower tail with its own time constant, from the whole lag record of the train. At slow, band 0 at the lock point, these are 1.06 and 1.21·10^12 cycles/C through vbp (7.7 ns) and 1.61·10^12 through the tail (16.7 ns) (loop bench, clean-clone CI run of a9880ab).

Because calibration picks the band that puts vctrl near mid-window, the ring's bias and so the pump currents are about the same at every ratio, while K_vco and K_q grow with N. The loop gain over N is therefore independent of the ratio with fixed pump currents. The pumps carry 7.8 µA and 56 µA at every N, with C1 = 60 pF and C2 = 8 pF.

.. list-table:: Loop figures from the model (model bench of the clean-clone CI run of a9880ab, which fits its parameters at each corner)
   :header-rows: 1

   * - Corner
     - ζ (analytic), N = 4 / 5 / 6
     - f_-3dB analytic (MHz), N = 4 / 5 / 6
     - f_-3dB from the step (MHz), reference late / early, N = 4 to 6
     - peaking (dB), late / early
   * - typical
     - 1.37 / 1.36 / 1.42
     - 6.67 / 6.68 / 6.62
     - 6.63 to 6.73 / 6.97 to 7.01
     - 0.85 to 0.91 / 0.88 to 0.95
   * - slow
     - 1.39 / 1.35 / 1.48
     - 5.16 / 5.19 / 5.09
     - 5.36 to 5.48 / 5.47 to 5.68
     - 0.81 to 0.98 / 0.85 to 0.99
   * - fast
     - 1.39 / 1.38 / 1.40
     - 8.77 / 8.79 / 8.77
     - 8.14 to 8.24 / 8.62 to 8.78
     - 0.88 to 0.90 / 0.89 to 0.95

The analytic figures take the continuous-time loop with the mean of the two gains through vbp plus the tail's; the step figures come from the model's sampled loop, with the pump's sampling delay, the C2 pole and the tail, and are the ones held to the limits. Each is read from a 200 ps step of the reference, late and then early (the model's reasons for that size are beside ``STEP_PS``), for N = 4, 5 and 6. The model bench takes the pump currents at mid-window, where they are lower than at the slow corner's lock point (0.437 V), so its slow figures read below the transistors' (5.81 MHz from the loop bench's 300 ps step, N = 6).

The bandwidth spreads about 1.6:1 over the corners, because both pumps mirror the ring's tail current, which is 2.5 times larger at fast than at slow, while the gain per charge at 800 MHz is smaller there. Held to the transistors from a start in lock, with eight units of 8 µA, the loop read 10.05 MHz for one sign at fast, N = 4, over the limit (design review, R24), so cp_prop now carries seven. On transistors the worse sign then reads 5.94 MHz at slow and 8.94 MHz at fast, N = 4 (README, loop steps), 49 % above the floor and 11 % under the ceiling. A narrower spread would need pump currents that follow the band's capacitance rather than the tail current. ``python3 -m allstow.sizing`` remains as the continuous-time hand model used for the first sizing.

Bring-up
--------

The loop was closed first on behavioural blocks with the blocks' ports, with the logic in d_cosim, and the blocks were then put on transistors one at a time. The behavioural blocks were removed once the whole loop ran on transistors at every corner. Every run is ``python3 -m allstow.loop`` at typical with the ring's band and vctrl preset and a reference phase step at the loop's release.

.. list-table::
   :header-rows: 1

   * - Run
     - On transistors
     - Result
   * - 0
     - kit buffers at the top level only
     - locked; settled 0.73 µs after the step, lock flag at 0.24 µs (``late`` is held low in the behavioural PFD); 564 s of CPU for 1.2 µs
   * - 1
     - pfd
     - locked; lock flag 0.40 µs after the step, final error 23 ps; 1452 s for 1.5 µs
   * - 2
     - pfd, both pumps (source-switched, 25 and 150 µA)
     - not settled: 346 ps of static error from the pumps' charge tail (see the design failures)
   * - 3
     - pfd, pumps, loop_filter
     - not settled: C1 started at 0 V because of the bench's initial condition (see the design failures)
   * - 4
     - every block
     - see the README's results

Runs 0 to 3 used a behavioural ring with the gain of 1 GHz/V first assumed.

Transistor loop bench
---------------------

The bench ``loop`` (``python3 -m allstow.loop --compare``) writes the corner's deck from signoff's header and the cells' netlist, joins it to the top cell's netlist without its leaf cells, and runs ``allstow_pll`` with the logic in d_cosim (Verilator). The reference comes from a source with 60 ps edges through a kit rppd resistor, and clk_out drives 200 fF of cap_cmim. The loop starts in lock, rests through a quiet stretch, takes a reference phase step of 300 ps and, once that has settled, a step of the reference's frequency, and the model is run from the states measured before each step.

Start point
~~~~~~~~~~~

Nothing of the start is a constant of the bench. Before the loop deck we measure the ring at the corner with the block fits' ring fixture (vco loaded by its output buffer, divider, both pumps and C2):

- A search at the corner's temperature runs every band at mid-window (0.42 of vdd), as two decks side by side (bands 0, 2, 4, 6 and 1, 3, 5, 7), and gives the band: the one whose divided count over 256 reference cycles comes nearest 256, as calibration picks it. That band alone is then run at the window's three points (0.36, 0.42 and 0.48 of vdd). These are the model bench's tuning decks cut to the points that the choice and the lock point need, 11 transients in place of 24, as in the noise budget. The band's lock point on its three points is vctrl_fixture_v, and the fitted band's slope there is printed as kvco_ghz_per_v. ``--band`` skips the search.
- The logic's cosim object is built for the run into its folder (``cosim/build.sh FOLDER BAND NSEL``), with the band as ``RESET_BAND`` and the bench start (``BENCH_START``, ``BIAS_CYCLES`` = 2). The ring therefore runs in its band from the deck's start, and no register write comes before the release. ``make cosim`` builds only the product object.
- The logic's outputs read low until its first clock edge, in the deck's operating point too. The controls that it holds high in reset (en_analog, div_rst, the band's and ratio's high bits) are held high in the bench's digital domain, through an OR with a level that falls half a reference cycle after that edge, so that the operating point is the reset state with the ring's bias on.
- The block fits that the model needs run beside a pre-run of the loop deck, up to three ngspice runs at a time (``--fit-workers``). Unlike the other benches' fits they are not niced, since the main run waits on them and is the sign-off's longest chain. They measure the proportional gain in the bench's band and the pumps' currents at vctrl_fixture_v, since both follow the ring's bias, and take the band's tuning from the sweep above.

``--band``, ``--vctrl`` and ``--ratio`` override the measured band, the preset and N = 6; a preset needs its band.

Own fit decks
~~~~~~~~~~~~~

Every bench simulates each deck that it reads in its own run folder, and reads nothing from another bench's folder. The model, drift, loop and budget benches therefore each run their own tuning sweep and block fits at a corner, and the loop and standby benches each run their own gate-level deck of the logic. Up to commit 7a28388 the benches shared identical decks through a folder named by a hash of their inputs; that hash left out the kit's model files, so a changed kit could have reused old results, and a bench that waited on another's deck was not judged on its own work. The sharing was removed, and CI's cost grew by the decks that the benches had read from each other (README, CI time).

A tuning sweep over many bands runs as two decks side by side, bands 0, 2, 4, 6 and 1, 3, 5, 7, so that the model and drift benches' sweeps take about half their wall; each deck's run lengths follow its own bands, and the first point of each band starts from the step of the band two above (design failures, CI over its cap).

Start in lock
~~~~~~~~~~~~~

Reset is released after the thirteenth reference edge. The logic enables the pumps and PFD on the sixth edge after it and releases the divider on the seventh (152 ns into the run). The divider's first edge follows that reference edge by its release latency, 0.66, 1.18 and 1.53 ns at typical, slow and fast in the CI run of a9880ab (it moves with the ring's phase at the release, and the pre-run at slow read 0.99 ns). The bench reads the latency from that first edge and turns the reference into a pulse source whose edges, from the next one on, come that much later, so that from the second pair on the divided clock meets the reference in phase.

The pre-run is the same deck from vctrl_fixture_v through the release and 24 reference cycles. The mean error over its last eight cycles is what C1's offset from its lock point holds against the proportional path, and C1's start (vctrl_preset_v) is moved by that error over the held error's gain, K_vco / (K_q I_p f_ref) with the kick's tail counted in K_q, divided by the share of the held error that a sampled two-pole loop with the fitted constants shows by then. At slow the pre-run read −40.7 ps, and the first version of the correction, whose K_q left out the tail, moved C1 by 0.158 mV. The loop then held −15 ps for twenty cycles. Two runs at two starts gave 142 ps/mV over that window, so 0.287 mV was needed, and the correction with the tail gives 0.295 mV from the same pre-run (own runs at slow).

After the release the bench waits for a quiet stretch: lock flagged, en_out high for ten cycles, since its enable moves the error by a few ps (en_out_kick_ps), and then twenty cycles whose straight-line slope is under 0.5 ps a cycle. The phase step comes at the next reference edge. A stretch that is not quiet within 160 cycles of the release fails the run. quiet_level_ps, quiet_drift_ps and quiet_end_cycles print the stretch.

Release transient
~~~~~~~~~~~~~~~~~

The release pair carries the divider's latency as a phase error, 1.09 ns at slow, because the reference edge that releases the divider is the one that the PFD pairs with the divider's first edge. No reference phase can take it off, since the logic is clocked by the same edge. The pumps therefore run one pulse of that width. At slow cp_prop takes 52 µA × 1.09 ns = 57 fC out of vbp, which by the fitted gains (1.21·10^12 cycles/C through vbp and 1.61·10^12 through the replica's tail) advances the ring by 0.16 cycles, 200 ps, over two to three reference cycles. The loop takes it back while it lands, so the error peaks at −128 ps at the fifth cycle (release_peak_ps, own run) and is gone after about sixteen. In the CI run of a9880ab it peaked at −102, −122 and −279 ps at typical, slow and fast, where the latencies were 0.66, 1.18 and 1.53 ns. cp_integ puts 7.9 fC on C1 in the same pulse, which the pre-run's correction takes out with the rest of C1's offset. The model started at the release without that pulse went the other way (design review, R25), which is why the bench no longer compares the release. The pulse is the product's own behaviour at every release, and a relock from an unknown phase is not harmed by it.

Steps
~~~~~

- The phase step is 300 ps late. It lies just outside the narrowest lock window (0.284 ns, fast), so that a late cycle can be seen there, while the lock detector keeps lock, since it drops it only at four late cycles in eight. At that size the first correction's net pump pulse is 0.3 ns, the shortest width at which the fits measure the ring's gain per charge, it puts about 17 fC of cp_prop into vbp (2 mV on C2), and the static offset's few ps of dither stay near 1 % of it. Half the step gave the same bandwidth within 0.3 % at slow (loop steps, below), so the size is linear.
- Once the phase step has settled and lock has held, with at least 60 cycles of record, the reference source is altered into a pulse source of the same edges that runs 0.8 % faster from its next rising edge. The run ends 60 cycles after that edge, with the step's peak and fifty cycles of its tail recorded, if lock has stayed high since before the step.
- The frequency step gains 60 ps a cycle on the divided clock until the loop catches up, and peaks about 310 ps from the settled error at slow, so the loop stays linear and vctrl moves by under 2 mV.
- The deck runs with KLU and reltol 2e-3, and ngspice runs in pipe mode, so that the bench can look at the run while it goes on. Every four reference cycles the transient stops in the reference's low half and the bench reads the phase error so far.

Judgement
~~~~~~~~~

- The phase error is taken between the reference and divided clocks at the PFD's inputs. A record has settled when its error stays within 20 ps of its final value (the mean of its last four cycles) for at least 20 reference cycles. Lock has held when the logic's lock flag has been high for at least 20 reference cycles.
- The loop is locked when the phase step's record up to the frequency step has settled, its final value lies inside the narrowest lock window, lock has held for 20 cycles before the frequency step, and the lock flag has stayed high from then to the end of the run. The static phase offset is the size of that final value, and settle_us the phase step's settling.
- The settling rule lets the integral path's slow tail pass as settled. At slow the phase step settled to 29.2 ps against the quiet stretch's 6.7 ps and still fell by 2.4 ps over the 20 cycles before the frequency step (drift_step_ps), so static_offset_ps is read on that tail. The quiet stretch's level is the static offset proper: 0.1, 6.7 and 5.0 ps at typical, slow and fast (clean-clone CI run of a9880ab).

Comparison with the model
~~~~~~~~~~~~~~~~~~~~~~~~~

With ``--compare`` the bench runs the model fitted at the corner beside the transistor loop, from the transistor loop's own measured states:

- For the phase step the model starts in lock where its ring, on the band's fitted tuning curve, runs at the transistor ring's frequency over its last six cycles before the step (ring_phase_step_mhz), with the transistor loop's first error. The model's own unstepped run from the quiet level is taken off its record, since neither static offset is the other's. model_error_phase_pct is the largest difference of the two trajectories up to the frequency step, as a share of the first error.
- For the frequency step the model starts in lock at the ring's frequency before that step and settles into its own lock for 600 cycles first. The transistor loop's creep over the 20 cycles before the step is carried on as a line and taken out of its response. model_error_frequency_pct is the largest difference of the two responses as a share of the transistor loop's largest move. model_error_frequency_state_pct is the same from the measured state without the model's own lock.
- bw_transistor_mhz and peaking_transistor_db come from the transistor loop's phase step against its quiet level, and bw_model_mhz and peaking_model_db from the model's against its unstepped run, both through the model bench's transfer reading. bw_model_diff_pct is their difference as a share of the transistor figure, held to at most 10 % by the model_bandwidth row.
- The bench writes its event times to loop_events.json in its folder, so that the model can be run again on the saved record.

In the clean-clone CI run of a9880ab the transistor loop gave 6.79, 5.81 and 8.44 MHz at typical, slow and fast from its 300 ps step and the model 6.77, 5.79 and 8.09 MHz, 0.27, 0.25 and 4.2 % apart, with model errors of 1.7 and 3.3 %, 1.8 and 4.3 %, and 3.4 and 2.8 % for the phase and frequency steps. In the clean-clone CI run of 63f5f18, whose fixture point at typical and fast comes from the model's tuning sweep, they were 6.76, 5.81 and 8.39 MHz against 6.78, 5.79 and 8.13 MHz (0.20, 0.25 and 3.2 %), with model errors of 2.1 and 2.8 %, 1.8 and 4.3 %, and 3.3 and 3.2 %. An own run at slow before the pre-run's correction counted the tail gave 5.67 and 5.75 MHz. That record against the model without the kick's tail, with the gains that each pulse gave over its own 40 ns (2.34 and 2.23·10^12 cycles/C), gives 4.31 MHz and 8.9 % and 18.7 % (design failures).

Loop steps
~~~~~~~~~~

``make loop-steps CORNER=...`` runs the transistor loop from the same start in lock three times side by side, unstepped, with the reference 300 ps late (+S) and 300 ps early (−S), at N = 6, and at fast also at N = 4 (``S2=1`` adds a run with half the step). Each run ends 64 cycles after its step. Each sign is read against the unstepped run, cycle by cycle, so that a pump or ring that answers the two signs differently is not averaged away, and the model is run from the same state beside it. half_sum_peak_ps is half the sum of the two signs' differences, which holds what they share. The results are in the README with their run. It is not part of CI.

Crossings of process and passives
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make crossings`` (sweeps/crossings.toml) runs the divider and divider search benches at ss, 1.14 V, 105 °C with bcs passives and at ff, 1.26 V, −40 °C with wcs passives, then the transistor loop (``python3 -m allstow.loop --ratio N``, without the model beside it) at the first for N = 4, 5 and 6, each from the band that calibration picks from that corner's own tuning sweep at mid-window. The loop's band is the one that the search reaches when every count is exact, which the divider search bench shows there. It is not part of CI.

In own runs of the loop in ``make crossings``'s configuration at commit becd947 (the divider with its gain stages and the resized ring, extracted vco), and of the divider search bench there at 73a68fc (the same circuits), every search count was exact and the loop locked at every ratio (lock flag up and the phase error settled, locked = 1):

.. list-table::
   :header-rows: 1

   * - N
     - band
     - ring at the release (MHz)
     - static offset (ps)
     - K_vco at the lock point (GHz/V)
     - spur (dBc)
     - analog power (mW)
     - CPU (s)
   * - 4
     - 1
     - 532.7
     - 14.4
     - 2.50
     - −68.9
     - 4.81
     - 2116
   * - 5
     - 0
     - 665.8
     - 18.3
     - 3.30
     - −60.9
     - 4.61
     - 2179
   * - 6
     - 0
     - 797.7
     - 22.0
     - 3.47
     - −59.6
     - 5.15
     - 2359

The three loops ran side by side, with a one-minute clean-clone test run beside them.

Reference spur
~~~~~~~~~~~~~~

loop.spur_dbc is read from clk_out over the last 32 whole reference periods before the frequency step, at 800 MHz, where the phase step has settled. Between the first and last reference edge at the PFD of that stretch the clock must show exactly 32 N rising edges. Each edge's time against an even grid over the stretch is a phase sample, and the DFT of those N·32 samples at 32 cycles gives the peak phase deviation β at the reference frequency. A sinusoidal phase modulation puts J1(β)/J0(β) of the carrier into each of f0 ± f_ref, and that ratio in dB is the figure. Thirty-two periods put the spur on one DFT bin, and a creep of a few ps over the stretch leaks into it some 90 dB down. The tests hold the computation to a clock with a known modulation of 0.04 rad (−33.98 dBc), to a modulation twice as large (6.02 dB more) and to one at twice the reference (none), and check that a clock locked at the wrong ratio, a short record and a garbled one fail. The loop gave −67.4, −63.8 and −65.5 dBc at typical, slow and fast (clean-clone CI run of a9880ab).

Power in lock
~~~~~~~~~~~~~

``allstow_pll`` has one vdd, so the loop deck's supply is not split by block. The bench saves the current of ``vsupply``, which feeds ``allstow_pll`` alone, and splits what it can:

- analog_power_mw is vdd times the mean supply current over the quiet stretch's last 20 whole reference periods at the PFD before the phase step, with en_out high throughout and clk_out driving its 200 fF. The kit buffers of ``allstow_pll`` are part of it.
- logic_power_mw is the synthesised logic's power in lock from its gate-level run at the corner (doc/logic_gates.rst), which runs in a thread of its own beside the pre-run and the main run when the bench is given ``--logic-power``.
- power_mw is their sum, and the power rows read it. A failed logic run fails the bench, with every other figure still printed.

The gate-level run takes several CPU-hours at a corner, longer than the loop itself, so the loop bench in CI prints analog_power_mw alone and the power rows stay open there. ``make power CORNER=...`` runs the loop bench with the logic beside it (sweeps/power.toml), outside CI.

In an own run of the loop bench at typical (6d702b1, extracted vco) the analog part read 6.66 mW. The gate-level run beside it had not ended when the loop's main run did and was stopped (design failures), so that run printed no logic_power_mw or power_mw and exited non-zero. Every other figure of that run is the same as in the clean-clone CI run of 63f5f18 to the digits printed in the README (static offset 16.6 ps, quiet stretch 0.2 ps, 6.76 MHz and 0.59 dB against the model's 6.78 MHz and 0.69 dB, model errors 2.1 and 2.8 %, spur −67.7 dBc). The bench took 3550 s of CPU, about 790 s of them in the stopped gate-level run, and 44 minutes of wall.

With the divider's two added gain stages and the resized ring the analog part reads 6.90 mW at typical (clean-clone CI run of becd947, extracted vco).

In the loop deck the logic's inputs are d_cosim bridges, which load nothing, so the buffers that drive ``ref_clk``, ``div_clk`` and ``late`` miss the logic's 29 clock pins, about 0.01 mW by C V² f. The standby bench loads them with the logic's own cells.

The vbp drive's supply current is printed by the vbp bench at its DC point (vbp_drive_ua), from a copy of the drive's diode load in the bench, since extraction renumbers the vco's devices. It reads 854, 557 and 1421 µA at typical, slow and fast (own runs of the vbp bench, extracted vco), 1.02 mW at typical. The schematic's own tail and input devices carry the same 854.0 µA at typical (own run with ``--schematic``, read with ``@``). The drive's tail is mirrored from vbn at 2.5 times its former size, so the added part is three fifths of that, about 510 µA at typical, where 330 µA had been estimated.

vctrl at the pump pulses
~~~~~~~~~~~~~~~~~~~~~~~~

vctrl dips and rises by a few mV at each pump pulse in the loop's waveforms. The node is small: C1 sits behind the hold switch, so what vctrl shows is the gate feedthrough and charge injection of cp_integ's output switches onto the switch's near side. In an own run at slow (60 µA pump, before the follower and unit changes), vctrl moved −0.6 and +2.3 mV as the two sides turned on and +0.2 and −1.05 mV as they turned off, and relaxed through the hold switch in 0.1 to 0.2 ns, while C1 itself moved 4 µV. The ring follows vctrl only through the replica amplifier, which is far slower than those spikes, and their net effect on the ring came to about 0.3 ps a cycle, a static term that the loop's offset absorbs.

Integral tail
~~~~~~~~~~~~~

What the transistor loop's error still does after the phase step's fast part is the loop's own slow pole. The fast part leaves C1 off its lock point by the integral pump's charge over that part, and the integral path takes it back with the time constant of the loop's zero, R_b C1 I_p / I_i, about 0.6 µs at slow. The model has the same zero, so this tail is part of the comparison. The fixture's lock point left the loop deck's ring 0.15 % off before the start runs were dropped (clean-clone CI run of dacfadc), and the pre-run's correction now takes that offset out with the rest of C1's: the ring ran at 799.97 MHz just before the phase step at every corner, and the quiet stretch drifted 0.16 to 0.27 ps a cycle (clean-clone CI run of a9880ab).

Bring-up showed that the first bench held the ring off during the logic's reset, so vbp charged to 1.1 V and the divider was released onto an unsettled ring, which caused the start-up dip of the first loop (see the design failures).
