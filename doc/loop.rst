Loop design
===========

The integral pump charges C1 on vctrl, and the replica buffer makes vbp follow vctrl, so the ring sees K_vco times vctrl. The proportional pump's current flows into vbp, whose drive impedance R_b is the replica buffer's output, shunted by C2. It moves the ring through the loads alone, with the gain K_b. The pair acts as a filter resistor

    R = (I_p / I_i) (K_b / K_vco) R_b

in series with C1, with a pole at 1 / (R_b C2). Both pump currents are mirrored from the ring's tail bias vbn, and R_b is about 1/gm of the buffer, so R I_i and the pole move with the ring's current over process and supply.

Sizing
------

The loop is sized from gains measured on the schematic, not from hand estimates. The block fits of the model (``allstow.fit``) measure at each corner the ring's tuning curves (K_vco), the ring's phase shift for a known charge from the real cp_prop into vbp (K_q), vbp's time constant on C2, and both pump currents with the ring's own vbn. At typical, K_vco is about 4.3 GHz/V at 800 MHz and K_q about 6·10^11 cycles per coulomb, and both scale with the ring's frequency.

Because calibration picks the band that puts vctrl near mid-window, the ring's bias and so the pump currents are about the same at every ratio, while K_vco and K_q grow with N. The loop gain over N is therefore independent of the ratio with fixed pump currents. The pumps carry 7.8 µA and 240 µA at every N, with C1 = 60 pF and C2 = 16 pF.

.. list-table:: Loop figures from the model bench (model fitted to the schematic, CI run of f87de34)
   :header-rows: 1

   * - Corner
     - ζ (analytic), N = 4 / 5 / 6
     - f_-3dB analytic (MHz), N = 4 / 5 / 6
     - f_-3dB from the step (MHz)
     - peaking (dB)
   * - typical
     - 1.72 / 1.77 / 1.68
     - 9.23 / 9.23 / 9.31
     - 7.05 to 7.18
     - 0.55 to 0.59
   * - slow
     - 1.87 / 1.99 / 1.89
     - 8.43 / 8.41 / 8.47
     - 6.95 to 7.27
     - 0.50 to 0.54
   * - fast
     - 1.56 / 1.56 / 1.60
     - 10.35 / 10.50 / 10.54
     - 6.82 to 6.99
     - 0.65 to 0.68

The analytic figures take the continuous-time loop with the mean of the two proportional gains; the step figures come from the model's sampled loop, with the pump's sampling delay and the C2 pole, and are the ones held to the limits. The first sizing, with the proportional gain per unit of pump current spread about 3:1 over the corners, put ζ at 0.70 at fast and 2.1 at slow; the larger vbp half stage behind a 400 ohm rppd (see the design failures) narrowed that to 1.56 to 1.99. ``python3 -m allstow.sizing`` remains as the continuous-time hand model used for the first sizing.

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

The bench ``loop`` (``python3 -m allstow.loop --stop 1.0e-6 --compare``) writes the corner's deck from signoff's header and the cells' netlist, joins it to the top cell's netlist without its leaf cells, and runs ``allstow_pll`` with the logic in d_cosim (Verilator). The reference comes from a source with 60 ps edges through a kit rppd resistor, and clk_out drives 200 fF of cap_cmim. The block fits that the model needs run beside the transistor deck, up to three ngspice runs at a time, each on one thread. The phase step stays in the bench's band, so the loop's fits measure that band's tuning curve alone; the model bench measures all eight.

- The cosim object of the logic is built with ``BENCH_START`` set: the ring is enabled from the deck's start, reset is released after the seventh reference edge, the bench writes the band through the register port on the fourth edge after reset, and the logic enables the pumps and PFD on the sixth and releases the divider on the seventh (107 ns into the run). The ring's start-up lifts vbp by 0.13 to 0.21 V, which decays with the replica's time constant, so the release waits until vbp is within 1 mV of its equilibrium (see the design failures). vctrl, C1 and vbp start at the corner's lock point from an operating point.
- The deck runs with KLU and reltol 2e-3. On 150 ns of the loop at typical these took 179 s and 172 s of CPU against 211 s with the defaults, and own whole runs at the three corners with both (1.05 µs) gave the model error of the CI run of 8aefe84 (defaults, 1.3 µs) to within 0.1 of a point and its static offset to within 7 ps (typical, 29.4 to 36.0 ps; the final value is the mean of the last four cycles of a shorter run).
- The reference edge after the release comes 0.6 ns early, which adds to the divider's own latency, so the first phase error is 1.5 to 1.9 ns.
- The phase error is taken between the reference and divided clocks at the PFD's inputs. The loop is settled when the error stays within 20 ps of its final value (the mean of the last four cycles) for at least 20 reference cycles, and that final value lies inside the narrowest lock window (0.284 ns, fast). It is locked when it has settled and the logic's lock flag has been high for at least 20 reference cycles at the end. The static phase offset is the size of the final value.
- en_out_kick_ps is the largest move of the phase error over the ten cycles after en_out rises, from the straight line through the eight cycles before. At slow the loop is still settling when en_out rises, 32 cycles after lock, and a mean of the cycles before counted that drift as a kick (27.8 ps against 1.3 ps from the trend, own run).
- With ``--compare`` the bench fits the blocks at the corner beside the transistor run and runs the model's phase step from its own lock point with the same first error, and prints the largest difference of the two trajectories as a share of that error (model_error_pct).
- Bring-up showed that the first bench held the ring off during the logic's reset, so vbp charged to 1.1 V and the divider was released onto an unsettled ring, which caused the start-up dip of the first loop (see the design failures).
