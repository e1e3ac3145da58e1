Logic on kit cells
==================

The control logic ``allstow_ctrl`` is synthesised to the kit's standard cells, with its product parameters, so that its supply power in lock and in standby can be simulated on transistors. The logic's function is the RTL's. Only the clock gate changes form: with ``ALLSTOW_KIT_CELLS`` defined, ``allstow_clock_gate`` is the kit's ``sg13g2_lgcp_1`` in place of the latch and AND of the RTL model.

Synthesis
---------

``make gates`` runs ``synth/allstow_ctrl.tcl`` in Yosys and checks the result:

- rtl/*.sv are read with read_slang, ``ALLSTOW_KIT_CELLS`` defined and ``allstow_ctrl`` on top, with no parameter given.
- The design is flattened and mapped to the typical Liberty (``sg13g2_stdcell_typ_1p20V_25C``) by dfflibmap and abc. The delay cells and ``sg13g2_sighold`` are kept out of abc's choice.
- Constants become kit tie cells, and a net that joins two ports passes a ``sg13g2_buf_1``, so the netlist holds kit cells alone.
- The Liberty cells have no supply pins. The script therefore gives each cell used the port order of its subcircuit in the kit's SPICE library and joins its VDD and VSS to two new ports, ``vdd`` and ``vss``.
- ``write_spice -big_endian`` writes ``build/gates/allstow_ctrl.mapped.spice``. Bus bits are named ``band.2`` and so on.

Yosys builds no clock tree, so ``python3 -m allstow.gates --trees`` adds one buffer tree on each of the two nets that reach every register, the gated clock and the synchronised reset. Each tree is a ``sg13g2_buf_4`` at the root and ``sg13g2_buf_2`` leaves of at most 16 sinks. It stands in for the flow's clock tree, which is not available to this netlist. The result is ``build/gates/allstow_ctrl.spice``.

``python3 -m allstow.gates --check`` then reads the netlist and fails unless exactly one clock gate takes ``clk_ref``, the gated clock reaches nothing but clock pins and its own tree's buffers, and exactly four registers (the reset and ``sleep`` synchronisers) take ``clk_ref`` ahead of the gate.

.. list-table:: Netlist of commit 956434b (make gates, own run), with the divided-clock counter's carry registers of the flow (doc/flow.rst)
   :header-rows: 1

   * - Figure
     - Value
   * - cells
     - 1166, of which 28 are tree buffers
   * - flip-flops (all ``sg13g2_dfrbpq_1``)
     - 220
   * - behind the clock gate
     - 191
   * - on ``clk_ref`` ahead of the gate (reset and ``sleep`` synchronisers)
     - 4
   * - on ``div_clk`` (the divided-clock counter's own domain)
     - 25
   * - cell area before the trees, Liberty (µm²)
     - 19720, 54 % of it in flip-flops
   * - MOSFETs
     - 13014
   * - leakage before the trees, Liberty sum at typical (µW)
     - 0.23

The 25 registers on ``div_clk`` count the divided clock in its own domain. They are not behind the gate, but in standby the divider is held by ``div_rst`` and the ring is off, so their clock is still.

Gate-level run
--------------

``allstow.gates.logic_figures`` simulates the netlist alone on transistors at one corner and returns the logic's supply power in lock (``logic_power_mw``) and in standby (``logic_standby_uw``), the reference cycle of the lock flag, every output's level at the end of standby and every output transition of the standby entry. The loop bench (given ``--logic-power``, as ``make power`` runs it) and the standby bench both call it with their own ``fit.Runner``, which simulates the deck once in a run and lets the other bench read it. Neither runs in CI, because the deck takes several CPU-hours. ``python3 -m allstow.gates --corner typical`` runs the same deck on its own. ``make logic-power CORNER=typical`` (``python3 -m allstow.gates --lock-only``) runs the same deck cut one edge after the stretch of lock that is measured (edge 221, before ``sleep``), which gives ``logic_power_mw`` and the lock cycle alone for about 60 % of the whole run's time.

The deck holds the logic on its own supply source (``vlogic``), so that the figure is the logic's alone. Every input enters through a kit rppd (w = 2 µm, l = 1 µm) from its source with 60 ps edges:

- ``clk_ref`` is the 133.33 MHz reference, and ``div_clk`` the same clock in phase with it, as in lock.
- ``late`` is held low.
- ``rst_n`` rises half a cycle before edge 3. The register port writes BAND = 3 on edge 6 and CTRL = 0x1A (OVERRIDE, RESTART, RATIO = 2 for N = 6) on edge 7. The restart is what makes the override take effect, since OVERRIDE is read at the next start of the sequence.
- ``sleep`` rises half a cycle before edge 222.
- ``div_clk`` has no rising edge from 7 cycles after ``sleep`` is seen on, since the divider is held from the edge before. The run fails if ``div_rst`` has not risen by then.

Every output drives the input of a ``sg13g2_buf_1`` on a separate supply, as each control does at the inputs of ``allstow_pll``.

.. list-table:: Schedule, in reference edges
   :header-rows: 1

   * - Step
     - Edges
   * - bias wait of the override start (``BIAS_CYCLES``) and the lock detector's 32 cycles
     - lock expected at 174 (RTL), the run fails after 186
   * - supply averaged in lock, ``en_out`` and ``lock`` high throughout
     - 32 cycles from half a cycle before edge 188
   * - standby entry
     - from edge 222
   * - supply averaged in standby
     - 136 cycles (1.02 µs) from half a cycle before edge 234
   * - end of the run
     - edge 371

Both averages are taken over whole reference cycles by the trapezoidal rule on ngspice's own time points. The time step is capped at 1/50 of a reference cycle, with ``reltol=2e-3`` as in the loop deck. The run fails if an output still moves inside the standby stretch.

The standby entry follows the sequencer, counted in reference edges after the first edge that sees ``sleep`` at the logic's input: ``en_out`` falls on edge 2, ``en_pump`` on 4, ``hold`` rises and ``lock`` falls on 5, and ``en_analog`` and ``en_pfd`` fall with ``div_rst`` rising on 6. From then on ``asleep`` holds the gate closed.

Trials and cost
---------------

The first gate-level run to end is an own run of ``make logic-power CORNER=typical`` at commit 620942b (the deck cut after the stretch in lock): logic_power_mw 0.858 mW over the 32 cycles in lock, with ``lock`` flagged on reference cycle 172 after the release, for 8149 s of CPU (2 h 40 min of wall beside other runs). With the loop's analog part at typical, 6.66 mW (CI run of 6d702b1), the supply power in lock is 7.51 mW against the specification's 16, a sum of two runs that CI does not make.

Two trials of the deck's first cycles at typical (own runs, schematic of kit cells on transistors) show where the power goes before lock. Over reference cycles 2 to 11, which hold the reset release, both register writes and the start of the bias wait, the logic drew 0.721 mA (0.87 mW) with the buffer trees, and 1.54 mA without them. Every register is clocked in that stretch, as it is in lock, so the figure in lock is expected near it. That is most of the 1 mW that the architecture gives to the pumps, the pfd and the logic together. The clock pins of the registers (218 in those trials, 220 with the counter's carry registers), every one of which runs in lock, take the larger part. None of them has a clock enable, so the 60 bits of search state (``count_start``, ``measured``, ``last_count`` and the two bracketing counts), which hold still in lock, are clocked on every reference edge, as are the 23 registers of the divided-clock counter (25 now) and the 36 that carry its count into the reference domain.

The gate-level deck is slow, because every one of its 12900 MOSFETs (13014 now) is a PSP model evaluated at every time point. It runs at about 6 s of CPU a simulated nanosecond, about 120 time points a reference cycle (20 cycles without the trees took 947 s for 2564 points). The whole run covers 371 reference cycles (2.78 µs), since the product's bias wait alone is 133 cycles and standby must be averaged over 1 µs, so it costs about 4.5 CPU-hours at one corner.
