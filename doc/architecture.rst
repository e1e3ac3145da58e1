Architecture
============

Allstow is a self-biased ring PLL after Maneatis ("Low-Jitter Process-Independent DLL and PLL Based on Self-Biased Techniques", IEEE JSSC, November 1996). The ring's replica bias sets the tail current of every stage, and both charge pumps mirror their currents from the same bias (vbn). The integral pump charges C1 on vctrl. The proportional pump injects its current into vbp, the output of the replica buffer that drives the ring's load gates, and so stands in for the filter resistor. The equivalent resistance is the buffer's output impedance scaled by the pump ratio, so the loop's damping and bandwidth track the ring's bias and the reference.

Blocks
------

Every analog block is one xschem schematic in ``xschem/``, drawn by hand and netlisted by xschem. A repeated structure is a subcell of its own (a ring stage, a band bank, a CML latch, a pump output unit, a preset ladder unit). The top cell ``allstow_pll`` joins the blocks, with estimated wire loads on the nets between them. The vco is also drawn in Magic (see Ring layout), and every bench simulates its extracted layout in place of its schematic.

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
     - Ports, in order
   * - vco
     - replica bias with start-up, three symmetric-load stages, three bits of cap_cmim on every ring node
     - vdd vss vctrl vbp vbn band[2] band[1] band[0] en outp outn
   * - cp_integ
     - integral pump into vctrl, six units of 1.3 µA mirrored from vbn; each pump's mirror conducts whenever vbn is up, and its enable acts on the units alone
     - vdd vss up upb dn dnb vbn en out
   * - cp_prop
     - proportional pump into vbp, seven units of 8 µA mirrored from vbn, with a dummy node held at vbp by a follower that sources and sinks the steered current
     - vdd vss up upb dn dnb vbn en out
   * - loop_filter
     - C1 (60 pF) behind a T-shaped hold switch with its standby buffer, the three-level preset, C2 (8 pF) on vbp
     - vdd vss vctrl vbp hold preset psel[1] psel[0]
   * - divider
     - CML master-slave flip-flops counting 4, 5 or 6, CML-to-CMOS output
     - vdd vss inp inn nsel[1] nsel[0] en rst div
   * - pfd
     - tristate PFD of kit flip-flops with a delayed reset, the phase-error ``late`` detector, reference gate
     - vdd vss ref div en up upb dn dnb late
   * - outbuf
     - differential-to-CMOS buffer with a glitch-free enable, driving 200 fF; en_bias keeps its input stage biased while the ring runs
     - vdd vss inp inn en en_bias clk_out

Conventions
-----------

- Frequency falls as vctrl rises, so an early reference edge (up) lowers vctrl. cp_integ sinks on up and cp_prop moves vbp the same way.
- Band code 0 is the fastest band and 7 the slowest. Bit k switches in the cap_cmim of weight 2^k on every ring node. While a bit is off, a small PMOS from the node holds its capacitors' bottom plate at the node's mean, so the switch's junction stays reverse-biased; a floating plate pumped itself up through that junction and drifted the ring by 0.1 to 0.2 % a microsecond.
- The control window runs from V_lo = 0.36 to V_hi = 0.48 of vdd, one constant for every bench. The ring's bands are measured at its ends, the pumps are held to their current and matching over it, and the preset levels are V_lo, 0.42 of vdd (mid-window) and V_hi.
- N = nsel + 4. psel selects the preset level: 00 mid-window, 01 V_lo, 10 V_hi.
- ``hold`` high isolates C1 (standby). ``div_rst`` high holds the divider. Every enable is active high.
- Bus ports are written bit by bit, most significant bit first.

Top level and deviations
------------------------

``allstow_pll`` has the ports vdd, vss, ref, band2 to band0, nsel1, nsel0, en_analog, en_pump, en_pfd, en_out, hold, preset, psel1, psel0 and div_rst as inputs, and clk_out, div_clk, late and ref_clk as outputs. It differs from the plan in these points:

- Every control input, the reference input and the clocks returned to the logic pass through a kit buffer inside ``allstow_pll``. The logic's outputs therefore reach the analog blocks through kit cells on transistors, and the reference reaches the PFD with kit-cell edges.
- The logic has one more output, ``en_out``, which enables the output buffer. ``en_out`` rises only after lock and falls first on any exit from lock (standby, loss of lock, restart), and the buffer makes both edges glitch-free. The buffer's input stage is biased by ``en_bias``, tied to the ring's enable, so the output enable changes no load on the ring.
- The pump currents do not change with the ratio. The band that calibration picks keeps vctrl near mid-window at every N, so the ring's bias is about the same, and both K_vco and the proportional gain (the ring's phase shift for a charge into vbp) scale with the ring's frequency, that is with N. The loop gain over N is then already independent of the ratio, and pumps scaled with N made the bandwidth grow with it.
- The replica's symmetric load takes its gate from vbp, as the ring's loads do, not from vctrl. The amplifier then sets the tail current for the loads' own bias, so a charge that the proportional pump puts on vbp moves the ring along its tuning curve, by the same amount for either sign. With the gate on vctrl, vbn stayed where vctrl put it and a kick on vbp moved the loads alone, which gave the ring a frequency minimum near the operating point and twice the gain for charge out of vbp as into it (see the design failures). The gain per charge is then about 3.5 times larger, so cp_prop carries 60 µA and C2 is 8 pF.
- The band spans are 1.6 to 2.9:1 rather than the plan's 1.35:1. The ring's frequency at one vctrl fraction moves by 2.1 to 2.5:1 between the fast and slow corners, and eight binary bands of 1.35:1 with 30 % overlap could not cover that. The wider window raises K_vco to about 4.3 GHz/V.
- The lock window of ``late`` is 0.38 ns at typical (0.28 to 0.53 ns over the corners) rather than 0.5 ns, because the kit delay cells spread 2:1 and the window must stay under 0.6 ns at the slow corner. A reference cycle with no divider edge, or the reverse, also raises ``late``: up or dn still set at the reference's falling edge means that an edge is missing.
- The divider and the ring share ``en_analog``. The divider is held by ``div_rst`` through the bias wait, since with no input swing it free-runs at 0.6 to 1.1 GHz. The search counter is 12 bits wide, so such a count can never wrap into a band, and a count above the highest that the ring can reach is a calibration error.
- The transistor loop benches start the logic in its run state through a parameter of the cosim build (``BENCH_START``), never a product switch: the ring is enabled from reset with the bench's band, and the divider, pumps and pfd are released on the seventh reference edge.
