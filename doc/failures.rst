Design failures
===============

Each failure met while building the loop, with its cause and the fix. Figures name the run that showed them.

Behavioural loop pulled vctrl out of the window
-----------------------------------------------

The first behavioural loop run (all seven blocks behavioural, typical) never settled, and vctrl climbed from 0.545 V to 0.64 V in 2 µs. The bench drove the band inputs low whatever band was asked for, so the behavioural ring ran in band 0 at about 1.09 GHz, and the loop had to pull 290 MHz out of a 1 GHz/V ring. The band inputs now follow the bench's band argument, and the same run then settled within 0.67 µs of a 1.2 ns reference phase step.

Ring bias stalled near zero current
-----------------------------------

The replica amplifier's tail was first biased from vbp, so when the start-up kick let go at vbn of about 0.3 V the amplifier had almost no current. vbn sat at 0.295 V for about 40 ns and the bias took 82 ns to settle (ring bench, typical). The amplifier now has a fixed 2u/1u tail switched by the inverted enable, and vbn settles to 1 % in 17 ns at typical and 34 ns at slow.

Band spans of 1.35:1 could not cover the range
----------------------------------------------

The ring's frequency at one vctrl fraction differs by 2.1 to 2.5:1 between the fast and slow corners, and eight binary-weighted bands with 30 % overlap of 1.35:1 spans cover only about 3.7:1 in all. The window was widened to 0.36 to 0.48 of vdd and the unit band capacitor set to 46 fF. Spans are now 1.6 to 2.9:1 and the least overlap is 40 % (ring bench, slow) or more at the three corners.

False replica error at start-up
-------------------------------

An early ring measurement averaged from 14 to 21 ns after enable, before the bias had settled, and showed a 66 mV replica error that was not there. The ring bench now starts from the DC bias point with a differential kick and skips 8 cycles, which agrees with a 60-cycle skip within 0.13 %.

Ring tails at the knee at V_lo
------------------------------

With V_lo at 0.35 of vdd the stage tails sat at 0.296 V against a saturation voltage of 0.31 V at the slow corner. V_lo was raised to 0.36 of vdd. The tails are still about 20 mV under the saturation voltage there at slow, V_lo, and this stays open.

Narrow pump mirror fingers
--------------------------

Pump mirror units of 1 µm width carry 0.87 of the current per µm of the 4 to 5 µm fingers that set vbn, so both pumps came out about 13 % low (pump bench, typical). The PMOS reference mirror now has a 7:8 ratio. The ratio depends on the ring's tail fingers staying 4 to 5 µm wide.

Pump reference lost current at slow
-----------------------------------

The L = 0.5 µm reference device sat at about 0.42 V of Vds under the PMOS diode, and drain-induced barrier lowering left the pumps about 10 % low at the slow corner. A cascode with its gate on en now holds the drain near one Vgs below vdd, which brought slow to −6.6 %.

Pump sink output resistance
---------------------------

Even at L = 2 µm the NMOS sink current rose about 7 % across the window, most of the 5 % matching budget. The sink is now a cascode, self-biased through an rppd between the two gates.

Proportional pump cascode resistor not scaled
---------------------------------------------

The cascode bias resistor of cp_prop was first left at the one-unit value, so its sink ran at 60 to 80 % of nominal. The resistor now scales as one over the unit count.

Slow preset at the slow corner
------------------------------

The preset took 0.58 µs to settle C1 at the slow corner, because the transmission gates are weak at mid-window there. Wider switches and a 300 Ω ladder unit brought it to 0.41 µs. The wider switch raised the slow droop from 0.7 to 2.2 mV through junction leakage, which stays well under 10 mV (hold bench).

CML latches barely switched
---------------------------

The first divider latches had their tails in triode (0.16 V), because the kit's NMOS needs about 0.7 V of Vgs for 200 µA at 2 µm, and the latch swing was about 0.1 V. Wider, shorter tails and a wider reference lifted the tail node to about 0.25 V.

Single-ended modulus gate
-------------------------

The first modulus gate compared Q1 and Q2 against a reference at mid swing. Tail mismatch moved the reference and the margin was 30 mV. It was replaced by a fully differential NOR of a parallel pair against a series pair, with static select and bypass switches.

Divider raced at 0.4 GHz
------------------------

With one clock buffer the 625 ps input edges left master and slave both partly transparent, and the divider counted 4 when set to 5 (divider bench, typical). A second clock stage with a gain of about 3 sharpened the clock.

Divider lost state at the slow corner
-------------------------------------

At the slow corner the clock swung only 0.28 V, the hold latches leaked and the counts were wrong even at 0.4 GHz. The clock swing was raised to 0.48 V with a 0.2 V level shift, the clock pair widened, and the series devices of the ÷5 gate made 8 µm wide so that its common source does not drop.

CML-to-CMOS converter stopped at 0.7 V
--------------------------------------

A plain mirror-load amplifier on CML levels could pull its output only to about 0.7 V, because the pair's source follows the high input. The divider and the output buffer now use a folded converter with three mirrors, which swings rail to rail.

Output buffer duty error
------------------------

Both complementary converter outputs rose through one mirror and fell through two, so both ran at 51.6 % duty and the cross-coupled inverters could not average the error. A 1.13:1 pull-down ratio and adjusted NAND and driver widths brought it to 49.8 % at typical (outbuf bench).

PFD outputs skewed
------------------

Taking up from Q_N and upb from Q of the kit flip-flop gave 35 to 45 ps of skew, because Q is one inverter after Q_N and slows further with load. Both outputs now come from Q_N, through an inv_2 and a buf_16, and the skew is 6.5 to 11.4 ps over the corners (pfd bench).

Lock window spread over corners
-------------------------------

The delay cells that set the lock window spread about 2:1 over the corners. A 0.5 ns window at typical would have been about 0.7 ns at slow and missed ``late`` at 0.6 ns of error. The window is set to 0.38 ns at typical, which gives 0.53 ns at slow and 0.28 ns at fast (pfd bench).

PFD bench hung on redirections
------------------------------

In ngspice's control language ``<`` and ``>`` inside ``let`` and ``if`` are read as file redirections, and the first PFD bench wrote stray files and ran for over 10 minutes. The bench uses ``lt`` and ``gt``.

Register writes lost after reset
--------------------------------

The logic testbench's first writes landed while the reset synchroniser still held the logic, so every cold start ran at the reset ratio. The testbench now waits two reference edges after ``rst_n``, and the rule is in the register description.

Restart ignored a new override bit
----------------------------------

A CTRL write that set OVERRIDE and RESTART together started with the old OVERRIDE value, because the register updates on the edge at which the sequencer samples it. A start from a CTRL write now takes the bit from the written data.

Sticky loss of lock lagged
--------------------------

The loss pulse was registered, so the sticky LOST bit rose one edge after lock fell. The pulse is now combinational and both change on the same edge.

Reset test showed X everywhere
------------------------------

With ``rst_n`` initialised to 0 at time zero there was no falling edge, and no flip-flop was reset in Icarus. The test now starts ``rst_n`` unknown and drives it low, an edge as at power-up.

Slow charge tail of source-switched pumps
-----------------------------------------

With the switches at the mirror sources, an opened switch left its source node discharging through the long mirror device into the output for several ns. The PMOS side delivered up to 96 % more than I×t, and with up and dn on together (the locked case) the integral pump's net charge was 84 % of one pulse, about 0.4 ns of static phase offset. The loop with these pumps on transistors and the ring, divider and filter behavioural settled with a 346 ps static error (bring-up run 2). Both pumps now steer their currents between the output and a dummy node that a PMOS-pair follower holds at the output. The net charge with both on is 0.05 fC (about 16 ps) for the integral pump at typical and 0.13 fC (45 ps) at slow (pump transient, own deck).

Preset levels pulled toward mid-ladder
--------------------------------------

The ladder's end switches dropped 31 mV in all at 200 µA, so V_hi came out at 0.477 of vdd. Switches three times wider bring every level within 0.0005 of vdd of its target.

Kick on preset release
----------------------

The bottom of the preset ladder was switched straight from ``preset``, so it opened while the tap was still closed and pulled C1 up by up to 4 mV. The ladder ends now switch through a kit delay cell, the taps open first, and the step is about 2.3 mV, hold switch included.

C1 started at 0 V in the loop bench
-----------------------------------

Bring-up run 3 (PFD, pumps and filter on transistors) started with vctrl near 0 V and spent the whole run pulling in. The bench set vctrl, C1 and vbp by ``.ic`` with ``uic``, but cap_cmim is a subcircuit with a 55 mΩ series resistor, so its inner node started at 0 V and discharged C1's top plate at once. The bench now computes an operating point with the ``.ic`` values held, and vctrl starts at its preset.

Output enable kicks the locked loop
-----------------------------------

The first transistor loops (CI run, typical and slow, 1.3 µs) raised the lock flag and then lost phase. The logic enables the output buffer one cycle after lock, and the buffer's input pair is biased only while it is enabled, so its load on the ring changes at that moment. The phase error jumped by about 0.2 ns at typical and 0.28 ns at slow, where it crossed the 0.53 ns window and dropped lock. This is still open: the buffer's input stage must stay biased while the ring runs, with only its output gated. The loop bench runs long enough to relock after the kick.

Reference step caused a cycle slip
----------------------------------

The first loop bench stepped the reference 1.2 ns early at the loop's release, on top of the divider's own 1.8 ns of latency. The 2.6 ns error slipped a cycle at typical, and the lock flag came only 0.99 µs after the step (CI run). The step is now 0.5 ns late, which leaves about 1.3 ns of error.
