Standby
=======

In standby the logic drops ``en_out`` first, turns off the pumps, raises ``hold`` so that C1 is isolated behind its T-shaped switch with the standby buffer driving the switch's middle node, and then turns off the ring, the divider's bias and the PFD together with ``en_analog`` and ``en_pfd``, while ``div_rst`` holds the divider. The band code and the ratio stay at their levels in lock. The reference keeps running, since the logic's ``sleep`` synchroniser is clocked by it, so the reference buffers of ``allstow_pll`` still switch.

Standby bench
-------------

The bench ``standby`` (``python3 -m allstow.standby``) runs ``allstow_pll`` on transistors from lock into standby at one corner (``make standby CORNER=...``, sweeps/power.toml). It waits on the logic's gate-level run, which takes several CPU-hours, so it is not part of CI:

- The band is the one that calibration picks at the corner, from its own tuning sweep, and C1 starts at that band's lock point for N = 6, as in the loop bench. The reference enters through a kit rppd with 60 ps edges, and clk_out drives 200 fF.
- Every control comes from a source through the kit buffer at its input of ``allstow_pll``, with 50 ps edges. The lock levels are those of the loop bench's sources mode: the pumps and PFD are enabled on the sixth reference edge after reset and the divider is released on the seventh.
- ``sleep`` is first seen 16 reference cycles after the release. From that edge each control moves at the reference cycle that the logic's gate-level run gives for it (``standby_entry``), 0.2 ns after the edge, and ends at the logic's standby level (``standby_levels``). The bench fails if the entry and the levels disagree, if a control that the loop needs in lock starts at another level, or if the entry moves the band or the ratio.
- The logic's cells on ``ref_clk``, ``div_clk`` and ``late`` (four flip-flops and the clock gate on the reference, 23 flip-flops on the divided clock, one on ``late``) load the buffers that drive them. They sit on a supply of their own, since the logic's run counts their internal power.
- Standby lasts at least 1 µs after the last control has moved. analog_standby_uw is vdd times the mean current of ``vsupply``, which feeds ``allstow_pll`` alone, over the last whole reference periods at the PFD's input that make up the logic's own standby stretch (136 cycles, 1.02 µs). standby_uw adds the logic's standby power from its gate-level run.
- The bench fails if the ring shows an edge over that stretch (ring_edges_standby) or if C1 moves by more than the hold bench's limit taken pro rata, 0.1 mV a µs (c1_move_mv).

The architecture gives the analog part at most 40 µW, the hold buffer included, and the logic at most 15 µW, against the specification's limit of 100 µW.

``--logic FILE`` takes the logic's entry, levels and stretch from a JSON file in place of the gate-level run, for own runs by hand. tests/cases/standby_entry_sequencer.json holds the sequencer's entry as the gate-level notes give it (doc/logic_gates.rst): ``en_out`` falls on the second edge after ``sleep`` is seen, ``en_pump`` on the fourth, ``hold`` rises on the fifth, and ``en_analog`` and ``en_pfd`` fall with ``div_rst`` rising on the sixth.

Results
-------

No run of the bench with the gate-level logic has ended yet, because that run takes several CPU-hours (design failures), so standby_uw has no figure. Own runs by hand at typical with the sequencer's entry from the case file (``--logic``) give analog_standby_uw alone, over 1.54 µs of simulated time for about 35 CPU-minutes:

.. list-table:: The analog part in standby at typical (own runs by hand, ``--logic`` with the sequencer's entry, extracted vco and block schematics)
   :header-rows: 1

   * - Commit
     - analog_standby_uw
     - Ring edges in standby
     - C1's move (mV)
   * - 620942b
     - 426.0
     - 0
     - 0.0003
   * - 6d702b1, reset of the divider gated by ``en``
     - 19.65
     - 0
     - 0.0003

The first figure is ten times the plan's 40 µW for the analog part. The divider's reset drew 0.34 mA through the first latch's load while ``div_rst`` held it in standby (design failures, The divider's reset drew 0.34 mA in standby). With the reset gated by ``en`` the divider draws 0.018 µA at typical in standby (divider bench), and the 19.65 µW left are the loop filter's hold buffer, about 4.6 µA by an operating point of the blocks at their standby levels, and the reference's buffers, which keep switching. The logic's part in standby on transistors waits on the gate-level run. By the kit's Liberty its cells leak 0.23 µW, and the sleep synchroniser and the clock gate are then the only clocked cells.
