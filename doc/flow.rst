Logic flow
==========

The control logic ``allstow_ctrl`` (``rtl/*.sv``) is taken through the kit's stock OpenROAD-flow-scripts in ``$FLOW_HOME`` (platform ihp-sg13g2) to a routed and filled design. ``flow/run.sh`` runs the stock Makefile with ``flow/config.mk`` and ``flow/allstow_ctrl.sdc``, and keeps every work folder of the flow under its run folder (``$SIGNOFF_DIR``, or ``build/flow`` when run alone). ``ALLSTOW_KIT_CELLS`` is defined, so the clock gate at the root of the logic's clock is the kit's ``sg13g2_lgcp_1``. The testbench and cosim files are not read.

.. image:: img/logic_layout.png

Running it
----------

``make flow`` runs the ``flow`` bench of ``signoff/allstow.toml`` into ``build/flow/spec/flow/typical``, and ``make flow-plot`` redraws the picture above from its GDS. The bench runs once, since the flow times its own slow and fast corners, and ``python3 -m allstow.flowreport`` reads its figures from the flow's reports of the routed design:

.. list-table::
   :header-rows: 1

   * - Figure
     - Read from
   * - ``setup_slack_ns``
     - the worse corner in ``6_corner_slack.rpt``, which ``flow/corner_slack.tcl`` writes at the end of the final report step, after extraction. It must agree within 6 ps with the stock ``6_finish.rpt``, which gives the worst over both corners to 10 ps.
   * - ``hold_slack_ns``
     - the worse corner in ``6_corner_slack.rpt``
   * - ``route_violations``
     - the detailed router's last count in ``5_2_route.log``, which must equal the violations listed in ``5_route_drc.rpt``
   * - ``cpu_s``
     - CPU time of the whole flow

The bench fails when the flow stops, when a report is missing, or when a line cannot be read. The flow's own ``make lvs`` fails as installed and is not run.

Floorplan and settings
----------------------

- The die is 275.9 µm square, with a 40 % target utilisation and the platform's 17.5 µm core margin for the TopMetal1 and TopMetal2 power ring. After timing repair and the clock tree the cells take 25222 µm², 44 % of the core. Placement density is 0.60.
- Synthesis (Yosys with the slang front end) gives 23208 µm² at the typical library. ABC is given the divided clock's 1.48 ns, since by default it takes the first period in the SDC.
- The routed design holds 1608 cells besides filler: 220 flip-flops, 1079 combinational cells, 77 inverters, 169 timing repair buffers, 58 clock buffers, 4 clock inverters and the clock gate.
- The clock trees are built with leaf clusters of 8 and a buffer distance of 100 µm, because Liberty's fanout limit of 8 holds on the tree too.
- Metal1 to Metal5 get tracks at 0.48 µm in x and 0.42 µm in y, the cells' grid, and global routing takes a layer adjustment of 0.3.
- Filler is ``sg13g2_fill_1`` and ``sg13g2_fill_2`` alone, because the kit's decap cells break M1.b.

Constraints
-----------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - ``clk_ref``
     - 7.5 ns (133.33 MHz), from an ``sg13g2_buf_2``
   * - ``div_clk``
     - 1.48 ns, the fastest ring over 4 (about 2.7 GHz / 4) during the band search, which is also the divider's free-running rate; from an ``sg13g2_buf_1``
   * - uncertainty
     - 0.10 ns setup, 0.05 ns hold, on both clocks
   * - derate
     - ``set_timing_derate -early 0.95 -late 1.05`` on cells and nets
   * - inputs
     - ``rst_n``, ``sleep``, ``reg_*`` and ``late`` against ``clk_ref``, 2.25 ns max and 0.20 ns min
   * - outputs
     - against ``clk_ref``, 2.25 ns max and 0 min, 10 fF each (a kit buffer of ``allstow_pll`` and its wire)
   * - crossings
     - ``clk_ref`` and ``div_clk`` are asynchronous clock groups

The only paths between the two clocks are the Gray count into its two-flop synchroniser and the asynchronous reset of the divided-clock registers, which is released while ``div_rst`` holds the divider still. ``late`` and ``sleep`` enter through two-flop synchronisers and ``rst_n`` through the reset synchroniser. They are still timed against ``clk_ref`` like the register bus, which adds checks and hides none.

The flow is given ``CORNERS = slow fast`` with the kit's ``sg13g2_stdcell_slow_1p08V_125C`` and ``sg13g2_stdcell_fast_1p32V_m40C`` libraries, so every repair step sees both, with a hold margin of 50 ps. Parasitics at the end come from the flow's own extraction (``rcx_patterns.rules``).

Results
-------

Own run of ``make flow`` in a clean clone of commit ac18f26 with an empty HOME. The figures are from the routed and extracted layout:

.. list-table::
   :header-rows: 1

   * - Corner
     - Setup slack (ns)
     - Hold slack (ns)
   * - slow
     - 0.162
     - 0.160
   * - fast
     - 0.900
     - 0.053

The detailed router left 0 violations. It found 404 in its first pass and 16 in its fourth, and one stayed from the fifth pass to the nineteenth and was cleared in the twentieth. The worst setup path is the divided-clock counter at slow (``binary`` into ``gray[9]``), the worst hold path the Gray synchroniser in the reference domain at fast. ``check_setup`` reports no unclocked register and no unconstrained endpoint. The whole run took 6 min 10 s of wall and 639 s of CPU (622 s user, 17 s system) with ``NUM_CORES = 2`` on a shared machine, and the bench printed 637 s. An earlier run of the same flow, constraints and RTL in the working tree took 5 min 21 s and 546 s, and wrote the same routed DEF.

Checks not made
---------------

- The clock groups also remove any bound on the skew across the Gray bus. In the routed design the 11 Gray bits that have registers of their own arrive 0.61 ns (slow) and 0.25 ns (fast) after the ``div_clk`` edge, within 10 ps of each other, against the 1.48 ns period (own query of the run above). The top bit is the same register as the binary count's top bit, since synthesis merges them.
- The layout is not checked for DRC or LVS, and no gate-level simulation is made of the routed netlist.
