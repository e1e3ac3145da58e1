Loop design
===========

The integral pump charges C1 on vctrl, and the replica buffer makes vbp follow vctrl, so the ring sees K_vco times vctrl. The proportional pump's current flows into vbp, whose drive impedance R_b is the replica buffer's output, shunted by C2. It moves the ring through the loads alone, with the gain K_b. The pair acts as a filter resistor

    R = (I_p / I_i) (K_b / K_vco) R_b

in series with C1, with a pole at 1 / (R_b C2). Both pump currents are mirrored from the ring's tail bias vbn, and R_b is about 1/gm of the buffer, so R I_i and the pole move with the ring's current over process and supply.

Sizing
------

``python3 -m allstow.sizing`` computes the natural frequency, damping, the pole over the zero, and the closed-loop bandwidth and peaking of the continuous-time loop with half a reference period of pump delay. It is a hand model for sizing, not the real-number model, and its figures are estimates.

The ring's gains come from a development deck around the ring bench's circuit at typical (not a project bench): K_vco = 4.14 GHz/V, K_b = 1.35 GHz/V, R_b = 478 Ω, and a tail current of 291 µA a stage at 800 MHz. The pumps give 2.86 µA and 183 µA at that bias (pump transient deck), against 3.1 µA and 200 µA on the pump bench's stand-in bias.

.. list-table:: Sizing at typical, C1 = 30.4 pF, C2 = 16.0 pF (allstow.sizing)
   :header-rows: 1

   * - N
     - f_n (MHz)
     - ζ
     - ω_p / ω_z
     - f_-3dB (MHz)
     - peaking (dB)
   * - 4
     - 1.57
     - 1.50
     - 39.6
     - 7.8
     - 0.78
   * - 5
     - 1.40
     - 1.34
     - 39.6
     - 5.9
     - 0.90
   * - 6
     - 1.28
     - 1.22
     - 39.6
     - 4.8
     - 1.03

The same sizing with the slow and fast ring figures, with the pump currents scaled by the tail current, gives ζ of 1.78 to 2.18 at slow and 0.94 to 1.15 at fast, and 11 MHz of bandwidth for N = 4 at slow. The bandwidth and peaking rows at the corners therefore need the model and probably a trim of the ratio, and they stand in signoff/pending.

Bring-up
--------

The loop was closed first on behavioural blocks with the blocks' ports (``behavioural/``), with the logic in d_cosim, and the blocks were then put on transistors one at a time. Every run is ``python3 -m allstow.loop`` at typical with the ring's band and vctrl preset and a reference phase step at the loop's release.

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

Runs 0 to 3 used the behavioural ring with the gain of 1 GHz/V first assumed. The behavioural ring now has the ring bench's typical gains, for later fits.

Transistor loop bench
---------------------

The bench ``loop`` (``python3 -m allstow.loop``) writes the corner's deck from signoff's header and the cells' netlist, joins it to the top cell's netlist without its leaf cells, and runs ``allstow_pll`` with the logic in d_cosim (Verilator). The reference comes from a source with 60 ps edges through a kit rppd resistor, and clk_out drives 200 fF of cap_cmim.

- The cosim object of the logic starts in band override straight from reset with a two-cycle bias wait, so that little transistor time is spent before the loop closes. The bench writes the band through the register port on the fourth reference edge after reset. The logic closes the loop on the seventh.
- vctrl, C1 and vbp start at the corner's preset from an operating point. The band and vctrl that hold 800 MHz at each corner come from the ring bench.
- The divided clock comes about 1.8 ns late on its first edges, from the divider's latency after its release. The reference edge after the release comes 0.5 ns late as well, so the first phase error is about 1.3 ns at typical, and the bench prints it. A first bench stepped the reference 1.2 ns early instead, which made 2.6 ns of error, a cycle slip and a lock flag only at 0.99 µs (CI run, typical).
- The phase error is taken between the reference and divided clocks at the PFD's inputs. The loop counts as locked when the error stays within 100 ps for the last 20 reference cycles and the logic's lock flag has been high for at least 20 reference cycles at the end of the run.
