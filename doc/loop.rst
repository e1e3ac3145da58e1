Loop design
===========

The integral pump charges C1 on vctrl, and the replica buffer makes vbp follow vctrl, so the ring sees K_vco times vctrl. The proportional pump's current flows into vbp, whose drive impedance R_b is the replica buffer's output, shunted by C2. It moves the ring through the loads alone, with the gain K_b. The pair acts as a filter resistor

    R = (I_p / I_i) (K_b / K_vco) R_b

in series with C1, with a pole at 1 / (R_b C2). Both pump currents are mirrored from the ring's tail bias vbn, and R_b is about 1/gm of the buffer, so R I_i and the pole move with the ring's current over process and supply.

Sizing
------

The loop is sized from gains measured on the schematic, not from hand estimates. The block fits of the model (``allstow.fit``) measure at each corner the ring's tuning curves (K_vco), the ring's phase shift for a known charge from the real cp_prop into vbp (K_q, both signs, pulses of 0.3 and 1.5 ns against an unpulsed twin), vbp's time constant on C2, and both pump currents with the ring's own vbn. At typical, K_vco is about 4.3 GHz/V at 800 MHz and K_q 2.5·10^12 cycles per coulomb for charge into vbp and 2.6·10^12 out of it (877 MHz, band 1), and both scale with the ring's frequency.

Because calibration picks the band that puts vctrl near mid-window, the ring's bias and so the pump currents are about the same at every ratio, while K_vco and K_q grow with N. The loop gain over N is therefore independent of the ratio with fixed pump currents. The pumps carry 7.8 µA and 64 µA at every N, with C1 = 60 pF and C2 = 8 pF.

.. list-table:: Loop figures from the model (model bench of the clean-clone CI run of 57f8530, which fits its parameters at each corner)
   :header-rows: 1

   * - Corner
     - ζ (analytic), N = 4 / 5 / 6
     - f_-3dB analytic (MHz), N = 4 / 5 / 6
     - f_-3dB from the step (MHz), reference late / early, N = 4 to 6
     - peaking (dB), late / early
   * - typical
     - 1.43 / 1.43 / 1.44
     - 7.18 / 7.16 / 7.16
     - 6.19 to 6.33 / 6.53 to 6.57
     - 0.76 to 0.83 / 0.78 to 0.79
   * - slow
     - 1.24 / 1.32 / 1.25
     - 4.88 / 4.80 / 4.86
     - 4.45 to 4.53 / 4.38 to 4.52
     - 0.87 to 0.97 / 0.87 to 0.95
   * - fast
     - 1.57 / 1.57 / 1.53
     - 9.91 / 9.91 / 9.93
     - 8.35 to 8.54 / 9.04 to 9.19
     - 0.69 to 0.71 / 0.67 to 0.75

The analytic figures take the continuous-time loop with the mean of the two proportional gains; the step figures come from the model's sampled loop, with the pump's sampling delay and the C2 pole, and are the ones held to the limits. Each is read from a 200 ps step of the reference, late and then early (the model's reasons for that size are beside ``STEP_PS``), for N = 4, 5 and 6.

The bandwidth spreads about 2:1 over the corners (4.4 MHz at slow, 9.2 MHz at fast), because both pumps mirror the ring's tail current, which is 2.5 times larger at fast than at slow, while the gain per charge at 800 MHz is only 1.4 times smaller there (2.6·10^12 and 1.9·10^12 cycles/C, taken along the fitted lines). With 60 µA the model gave 4.15 to 4.42 MHz at slow and 7.66 to 8.38 MHz at fast (own runs of the 60 µA fits), so the slow corner sat 4 % above its limit. Scaling that pump's current in the model by 1.067 and 1.125 gave 4.41 to 9.13 MHz and 4.70 to 9.68 MHz over the corners, so 64 µA put the two ends 11 % and 9 % inside the limits (4.43 and 9.09 MHz in own runs before the band plates and cp_integ's follower changed; 4.38 and 9.19 MHz in the table), about as central as a 2:1 spread allows in a 2.5:1 range. A narrower spread would need pump currents that follow the band's capacitance rather than the tail current. ``python3 -m allstow.sizing`` remains as the continuous-time hand model used for the first sizing.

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

The bench ``loop`` (``python3 -m allstow.loop --compare``) writes the corner's deck from signoff's header and the cells' netlist, joins it to the top cell's netlist without its leaf cells, and runs ``allstow_pll`` with the logic in d_cosim (Verilator). The reference comes from a source with 60 ps edges through a kit rppd resistor, and clk_out drives 200 fF of cap_cmim. The run puts the loop through a reference phase step at its release and, once that has settled, through a step of the reference's frequency, and compares both with the model.

Start point
~~~~~~~~~~~

Nothing of the start is a constant of the bench. Before the loop deck we measure the ring at the corner with the block fits' ring fixture (vco loaded by its output buffer, divider, both pumps and C2):

- One deck runs every band at mid-window (0.42 of vdd). The band is the one whose divided count over 256 reference cycles at N = 6 comes nearest 256, as calibration picks it.
- A second deck runs that band at the window's three points (0.36, 0.42 and 0.48 of vdd). Its 800 MHz point is vctrl_fixture_v.
- The start run is the loop deck itself from vctrl_fixture_v up to the pumps' enable. Its ring's frequency over the last 20 cycles (ring_start_run_mhz) corrects vctrl by one Newton step along the band's fitted slope, and the loop deck starts from that vctrl (vctrl_preset_v), with C1 and vbp there too. The fixture's point alone left the loop deck's ring 0.8 to 1.2 % slow (start offset, below).
- The logic's cosim object is built for the run into its folder (``cosim/build.sh FOLDER BAND NSEL``), with the band as ``RESET_BAND`` and the bench start (``BENCH_START``, ``BIAS_CYCLES`` = 2). The ring therefore runs in its band from the deck's start, and no register write comes before the release. ``make cosim`` builds only the product object.
- The logic's outputs read low until its first clock edge, in the deck's operating point too. The controls that it holds high in reset (en_analog, div_rst, the band's and ratio's high bits) are held high in the bench's digital domain, through an OR with a level that falls half a reference cycle after that edge, so that the operating point is the reset state with the ring's bias on. Without it the bias started cold at time zero and was still settling at the pumps' enable (see the design failures).

``--band`` and ``--vctrl`` override the measured band and vctrl. The block fits that the model needs run beside the transistor deck, niced, up to three ngspice runs at a time (``--fit-workers``), and measure the bench's band alone, with the pumps' currents and the proportional gain taken at the loop's lock point (vctrl_fixture_v), since both follow the ring's bias.

Run
~~~

- Reset is released after the thirteenth reference edge. The logic enables the pumps and PFD on the sixth edge after it and releases the divider on the seventh (152 ns into the run). The deck's operating point has the ring's bias on, and vbp, which starts at vctrl, rises by about 8 mV to its running level on C2 with a time constant of about 21 ns at slow; the ring at slow came within 0.2 MHz of its final frequency by 100 ns and within 0.05 MHz by 125 ns (own run of this version, pumps held off). The release was placed there while the bias still started from zero in the operating point (see the design failures and the start offset below). The reference edge after the release comes 0.6 ns early, which adds to the divider's own latency.
- The deck runs with KLU and reltol 2e-3. On 150 ns of the loop at typical these took 179 s and 172 s of CPU against 211 s with the defaults, and own whole runs at the three corners with both gave the model error of the CI run of 8aefe84 (defaults) to within 0.1 of a point and its static offset to within 7 ps.
- ngspice runs in pipe mode, so that the bench can look at the run while it goes on. Every four reference cycles the transient stops in the reference's low half and the bench reads the phase error so far.
- Once the phase step has settled and lock has held (below), with at least 60 cycles of record for its transfer reading, the reference source is altered into a pulse source of the same edges that runs 0.8 % faster from its next rising edge. The run ends 60 cycles after that edge, with the step's peak and fifty cycles of its tail recorded, if lock has stayed high since before the step, or at ``--stop``. Its integral tail would need about 0.5 µs more at slow to come within 20 ps of its end, and that is not needed by any figure.
- The frequency step gains 60 ps a cycle on the divided clock until the loop catches up. In the model it peaks 157 to 232 ps from the settled error (fast to slow), well clear of the cycle-to-cycle spread, and inside the narrowest lock window with the static offset added, so the loop stays linear and vctrl moves by 1.5 to 1.9 mV. A fall of the same size peaks about 230 ps at fast, so the step is a rise.

Judgement
~~~~~~~~~

- The phase error is taken between the reference and divided clocks at the PFD's inputs. A record has settled when its error stays within 20 ps of its final value (the mean of its last four cycles) for at least 20 reference cycles. Lock has held when the logic's lock flag has been high for at least 20 reference cycles.
- The loop is locked when the phase step's record up to the frequency step has settled, its final value lies inside the narrowest lock window (0.284 ns, fast), lock has held for 20 cycles before the frequency step, and the lock flag has stayed high from then to the end of the run. The static phase offset is the size of that final value, and settle_us the phase step's settling. A run that ends at ``--stop`` with no frequency step is judged the same way at its end.
- The settling rule lets a slow integral tail of up to about 1 ps a cycle pass as settled. drift_step_ps and drift_end_ps give the move of the error over the last 20 cycles before the frequency step and before the end (between the means of the first and last four), so that a static offset read on such a tail can be told apart.
- en_out_kick_ps is the largest move of the phase error over the ten cycles after en_out rises, from the straight line through the eight cycles before. At slow the loop is still settling when en_out rises, 32 cycles after lock, and a mean of the cycles before counted that drift as a kick (27.8 ps against 1.3 ps from the trend, own run).

Comparison with the model
~~~~~~~~~~~~~~~~~~~~~~~~~

With ``--compare`` the bench runs the model fitted at the corner beside the transistor loop, from the transistor loop's own measured states:

- The ring's frequency is taken from its outputs over its last six cycles before an event (ring_release_mhz before the divider's release, ring_step_mhz before the frequency step's edge). The model starts where its ring, on the band's fitted tuning curve, runs at that frequency.
- The model's phase step starts from the release with the transistor loop's first error. model_error_phase_pct is the largest difference of the two trajectories up to the frequency step, as a share of that first error.
- For the frequency step the model starts in lock, where its ring runs at the transistor ring's measured frequency before the step, and settles into its own lock for 600 cycles first, since the transistor loop's error at the step is not the model's own static offset. The transistor loop's creep over the 20 cycles before the step is carried on as a line and taken out of its response. model_error_frequency_pct is the largest difference of the two responses, each from its error at the step, as a share of the transistor loop's largest move. model_error_frequency_state_pct is the same from the measured state without the model's own lock, for the reader.
- model_error_pct is printed once for each step, and each is held to the model agreement row.
- bw_transistor_mhz, peaking_transistor_db, bw_model_mhz and peaking_model_db come from the two phase-step records through the model bench's transfer reading, each from its own settled offset (the mean of its last four cycles before the frequency step). No row holds them.

vctrl at the pump pulses
~~~~~~~~~~~~~~~~~~~~~~~~

vctrl dips and rises by a few mV at each pump pulse in the loop's waveforms. The node is small: C1 sits behind the hold switch, so what vctrl shows is the gate feedthrough and charge injection of cp_integ's output switches onto the switch's near side. In an own run at slow (60 µA pump, before the follower and unit changes), vctrl moved −0.6 and +2.3 mV as the two sides turned on and +0.2 and −1.05 mV as they turned off, and relaxed through the hold switch in 0.1 to 0.2 ns, while C1 itself moved 4 µV. The ring follows vctrl only through the replica amplifier, which is far slower than those spikes, and their net effect on the ring came to about 0.3 ps a cycle, a static term that the loop's offset absorbs.

Start offset
~~~~~~~~~~~~

The fixture's 800 MHz point is not quite the loop deck's, and the start run measures the difference rather than assuming it. In the CI run of 401dda8 the fixture's point left the loop deck's ring 0.5 to 1.2 % slow just before the pumps' enable (790.4, 794.7 and 796.4 MHz at slow, typical and fast), and after the Newton step the ring still sped up by 0.4 to 0.6 % at the same vctrl between the release and the frequency step (ring_release_mhz 800.6, 798.2 and 796.8 MHz at vctrl_preset_v, ring_step_mhz 799.9 to 800.0 MHz at a vctrl 0.2 to 1.3 mV higher). Two causes were found and removed (design failures): the ring's bias started from zero in the deck's operating point and was still settling at the start run's end, and the band capacitors' floating plates pumped themselves up and sped the ring by 0.7 to 1.7 MHz/µs at a fixed C1.

With both removed, the start run at the fixture's point read 798.5, 797.8 and 797.6 MHz at slow, typical and fast, moving by 0.22 MHz over its last 40 ns at slow and by under 0.03 MHz at typical and fast (own runs of this version, before the integral pump's follower was changed, which the start run does not use), so 0.2 to 0.3 % of the fixture's offset is left; its cause is not isolated (signoff/pending, loop-start-offset), and the start run's Newton step takes it out.

What the transistor loop's error still does after the phase step's fast part is the loop's own slow pole. The fast part leaves C1 off its lock point by the integral pump's charge over that part, and the integral path takes it back with the time constant of the loop's zero, R_b C1 I_p / I_i, about 0.6 µs at slow (1.26 kohm, 60 pF, 64 and 7.8 µA), 0.5 µs at typical and 0.4 µs at fast. A closed loop of 0.9 µs at slow (own run, pumps and PFD driven from sources) held the ring within 0.15 MHz of the reference times six (799.98 MHz) from 0.42 µs on while C1 rose 0.55 mV/µs, which is 7.8 µA times the 30 ps of error left, over 60 pF. The model has the same zero, so this tail is part of the comparison; it is why the slow corner needs about 1.2 µs of phase record before its frequency step.

Bring-up showed that the first bench held the ring off during the logic's reset, so vbp charged to 1.1 V and the divider was released onto an unsettled ring, which caused the start-up dip of the first loop (see the design failures).
