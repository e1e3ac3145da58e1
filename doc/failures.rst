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

A plain mirror-load amplifier on CML levels could pull its output only to about 0.7 V, because the pair's source follows the high input. The divider now uses a folded converter with three mirrors, which swings rail to rail.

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

The first transistor loops (CI run, typical and slow, 1.3 µs) raised the lock flag and then lost phase. The logic enables the output buffer one cycle after lock, and the buffer's input pair is biased only while it is enabled, so its load on the ring changes at that moment. The phase error jumped by about 0.2 ns at typical and 0.28 ns at slow, where it crossed the 0.53 ns window and dropped lock. The buffer's bias followed its output enable, so the input stage turned on at lock and loaded the ring with its gate and Miller capacitance. A separate input, en_bias, tied to the ring's enable, now biases the input stage and converter whenever the ring runs, and en reaches only the synchroniser that gates the output. On the outbuf bench the input crossing moved 3.66 ps with the old buffer and moves less than 0.01 ps now at every corner; the loop bench prints the kick as en_out_kick_ps.

Reference step caused a cycle slip
----------------------------------

The first loop bench stepped the reference 1.2 ns early at the loop's release, on top of the divider's own 1.8 ns of latency. The 2.6 ns error slipped a cycle at typical, and the lock flag came only 0.99 µs after the step (CI run). The step is now 0.5 ns late, which leaves about 1.3 ns of error.

Pump currents scaled with the ratio
-----------------------------------

An early hand sizing took one K_vco for every ratio and concluded that N alone moves the loop gain 1.5:1, so both pumps were first built as N switched units. The model bench, fitted to the blocks, showed the opposite: at typical the bandwidth came out 3.54, 4.6 and 5.47 MHz and ζ 0.95, 1.11 and 1.16 for N = 4, 5 and 6, because K_vco and the proportional gain both follow the ring's frequency in the band that calibration picks. Both pumps now carry six units at every ratio, which is the N = 6 circuit device for device, and the select cells and nsel pins are gone.

Narrow pump reference fingers drifted with temperature
------------------------------------------------------

The first N-scaled pumps switched N narrow reference fingers from vbn. They came out 13 to 16 % low at slow and −40 °C and 11.6 % high at fast, 105 °C, 1.14 V (pump bench crossings), from the narrow fingers' error against the ring's 4 µm tail fingers. The bias node between the NMOS reference and the PMOS diode also fell with N, and the integral pump lost 3 to 6 % at N = 6. One fixed 4 µm reference finger with N switched PMOS output units replaced them.

Pump switches made after they broke
-----------------------------------

The pfd drives up and dn through an inv_2 and upb and dnb through a buf_16, so the complementary switch gates lag, and only the source side of each pump broke before it made. With equal up and dn pulses the integral pump netted 0.26 to 0.44 fC a cycle and the proportional pump up to 8.1 fC (own transient deck). A kit delay cell on up in cp_integ and on dn in cp_prop brought the nets to 0.09 fC and 3 fC at the corners.

Loop gains from the hand sizing
-------------------------------

With the first pumps scaled by N (1.3 µA and 28 µA a unit) and C1 = 30 pF, the ring gains measured at typical (K_vco of about 4.3 GHz/V, and 5.5 to 7.1·10^11 cycles per coulomb into vbp) gave ζ of 0.6 to 0.8 and 2 to 3 dB of peaking (allstow.sizing). The proportional unit went to 40 µA and C1 to 60 pF, for ζ of 1.1 to 1.7 and 6 to 8.4 MHz over that spread of gains. The preset's settling doubled with C1 (0.72 µs at slow on the hold bench), and the logic's bias and end-code waits grew to 133 and 104 reference cycles.

Stopped divider read as lock
----------------------------

With div stuck high the reference-side window flip-flop sampled a high div and the other kept its old sample, so late stayed low (the old pfd gives late_div_high = 0 on the new pfd bench). A toggle of div sampled at each reference edge, and the reverse, now raise late on a cycle with a missing edge. The first draft clocked these checks from ref_n, which is also the window flip-flop's data, and narrowed one side of the window from 0.378 to 0.341 ns. One buffer on each side restored 0.359 ns.

Free-running divider counted as a band
--------------------------------------

With no input swing every CML latch is half transparent and the divider oscillates, 611 to 1116 MHz at div depending on N and corner (divider bench). The first loop released the divider while vbp was still settling and took 1.48 ns divided periods for 48 ns. The logic now holds the divider in reset through the bias wait, reset holds div still at every corner, and a count above the highest the ring can reach is an error. The count was first 11 bits wide, and a free-running count of up to 2142 in 256 reference cycles would have wrapped to 94, a plausible band. The counter is now 12 bits.

Ring disabled at the loop bench's start
---------------------------------------

The transistor loop's start (typical) showed vbp rising from its preset 0.53 V to 1.11 V in the first 40 ns, then falling, while the divider was released at 62 ns with vbp still at 0.91 V. The cosim logic held en_analog low through its reset, so the ring was off and vbp charged to the supply, and the two-cycle bias wait of the bench start left the divider free-running on an unsettled ring. The slip and the slow pull-in that followed explain the start-up dip of the first loop. With the bench start, en_analog is now high from reset, so vbp and vctrl keep their preset.

Ring bench stops at slow, −40 °C
--------------------------------

With the divider loading the ring, ngspice's time step collapses in the V_hi sweep of the slowest bands at slow and −40 °C (``Timestep too small``, at vctrl), with the divider netlists of this round and the one before, and not without the divider. The ring covers 0.48 to 0.88 GHz with band 0 alone there (0.402 to 1.160 GHz), and the single-band runs without the divider give overlaps of 67 % and more. The ring bench now caps its time step at 0.1 ns, as the tuning fits do, and at slow, -40 C and 1.2 V it gives 0.069 to 1.160 GHz with a least overlap of 66.8 % (own run, schematic). At slow, −40 °C and 1.14 V band 0 at V_lo reached only 0.816 GHz on the drawn ring of that time (own run of signoff/ring.toml, extracted vco), which missed range_high; the resized ring reaches 0.916 GHz there (next but one section below, Band 0 missed 0.88 GHz).

Output duty under mismatch
--------------------------

The duty bench (vco and outbuf at 800 MHz, 12 mismatch samples) put seed 6 at 45.9 % at typical, 44.5 % at slow and 46.6 % at fast. In that sample the ring and input stage were within 0.7 % of 50 %, the folded converter added 3.6 % and the CMOS stages 1.2 %. The converter compared two single-ended mirror currents at a slow, high-impedance node, so every mirror offset, and the threshold of the next inverter, became edge delay. Larger mirrors slowed that node and made it worse (41.5 % with W and L doubled). Each side of the input stage now drives a self-biased inverter through a 100 fF cap_cmim, with a 45 kΩ rhigh from output to input holding the input at that inverter's own threshold, so neither offset reaches the duty. The 12 samples now give 49.51 to 50.41 % at typical, 49.39 to 50.66 % at slow and 49.62 to 50.28 % at fast (duty bench, schematic), and the buffer draws 0.59 mA instead of 0.99 mA.

Converter outputs held the latch at balance
-------------------------------------------

With the AC-coupled converter both outputs rest at mid supply at DC, and the cross-coupled inverter pair behind them then sat at a metastable balance point; ngspice's operating point failed for one mismatch seed at slow. The pair was removed: clk_out follows one side, and the other side clocks the enable synchroniser.

First pfd cycle after the release kicks vbp
-------------------------------------------

In the CI run of the transistor loop the phase error slipped one to two cycles in the first 20 reference cycles at every corner (fast: from 1.45 ns through -3.6 ns, then wrapping), although each loop then settled and locked within 0.93 µs. The logic releases the divider and enables the pfd on the same reference edge, so the pfd's first reference edge arrives about one period before the divider's first edge, and the proportional pump drives vbp for most of a cycle (about 1.7 pC into 16 pF). The model's phase step does not see that pulse, which is most of the model's disagreement with the transistors (39 to 284 % of the first error). Still open: the candidate fix is to release the divider one reference cycle before the pfd, so that the pfd's first pair of edges is only the divider's latency apart.

Output synchroniser kept its state through a reset
--------------------------------------------------

The output buffer's two enable flip-flops had their resets tied to vdd. An asynchronous reset of the logic drops en_out and the ring's enable on the same edge, so the synchroniser kept its set state while the ring stopped, and in the model clk_out then ran outside lock when the ring next started. The flip-flops are now reset by the buffer's bias enable, so a ring stopped without en falling first starts with its output gated. The outbuf bench at typical gave the same figures after the change (duty 49.86 %, no runt, 0 ps load change).

Duty bench operating point after the synchroniser change
--------------------------------------------------------

With the output synchroniser reset by the buffer's bias enable, the duty bench's transient operating point stopped converging for mismatch sample 1 at typical and fast, so the CI run of that version printed no duty there and failed. The bench forced the ring's outputs apart with an initial condition while the synchroniser's flip-flops, clocked from a self-biased inverter at mid-rail, were free. The ring's outputs are now left to the operating point and the synchroniser starts in its reset state; the duty bench then gave 49.52 to 50.41 % at typical, 49.39 to 50.66 % at slow and 49.62 to 50.28 % at fast over 12 samples each (own runs, schematic).

First pfd pair at the loop's close
----------------------------------

The CML divider gives its first edge within a ring cycle of its release (0.43 ns after the reset falls in an own divider deck at typical), not after N ring cycles, so a pfd enabled on the same reference edge paired that edge with the next reference edge and drove the pumps the wrong way for most of a period. The logic now enables the pumps and pfd one reference cycle before it releases the divider, on every close (bench start, cold start, wake), so the first pair is the reference edge and the divider's first edge, about 1.2 to 1.6 ns apart in own transistor runs. The model's divider now gives its first edge after the first ring edge. The logic bench passes its 59 cases with the change; the whole transistor loop has not been rerun with it.

Damping spread over the corners (third attempt)
-----------------------------------------------

The ring's gain per volt of vbp at 800 MHz is 0.77 GHz/V at fast against 1.63 GHz/V at slow, while the integral gain follows the tail current, so the damping ran from 0.72 at fast to 2.1 at slow and the fast corner peaked at 2.2 dB. Scaling either pump moves every corner alike. The vbp half stage is now 2.5 times larger and drives vbp through a 400 ohm rppd, so vbp's drive impedance is mostly the resistor and the proportional kick follows the pump current, which is 2.5 times larger at fast. The model bench gave 1.20 to 1.28 dB and 6.31 to 6.39 MHz at fast, 0.77 to 0.84 dB and 6.73 to 7.00 MHz at typical, and 0.42 to 0.46 dB and 8.38 to 8.82 MHz at slow (own runs, model fitted to the schematic). The ring bench still meets its rows at slow and fast. The duty, outbuf and loop benches have not been run with the change.

Settling run slower than planned
--------------------------------

The settling run of the two runs (ring core and divider behavioural, every other block on transistors) ran at about the same speed per simulated microsecond as the whole transistor loop, since the pfd's and pumps' transistor edges, not the ring, set the time step: about 200 time points a reference cycle around the two reference edges. With the fits and the ten cycles, the bench took 29 CPU-minutes at typical, so it does not yet save CPU against the whole loop.

Duty bench measured the ring before it had started
--------------------------------------------------

With the ring's outputs left to the operating point and the vbp drive enlarged, the ring starts from noise and took longer to reach full swing, so in the CI run of 8aefe84 three of 36 mismatch samples (typical 1, slow 1 and 6) had no 14th ring crossing within the 20 ns search run and gave no duty figure. The search runs are now 30 ns and measure from the 12th crossing, and the duty run is 70 ns and measures from 22 ns. Own runs of the bench then gave 49.06 to 50.01 % at typical, 48.99 to 50.11 % at slow and 49.18 to 50.04 % at fast, every sample measured.

vbp still settling at the loop bench's release
----------------------------------------------

The loop bench starts the ring from its operating point with vbp at vctrl, and the ring's start-up lifts vbp on C2 by 0.13 V at slow (0.21 V at fast) within 18 ns; it then decays with the replica's time constant (13 ns at slow). The divider was released at the eighth reference edge, 62 ns in, where vbp was still 10 mV high at slow and falling, which is a charge of about 160 fC still leaving C2, or about 0.2 ring cycles of phase. The first corrections at slow were therefore about 200 ps smaller than the model's, which starts from equilibrium as the product does after its bias wait. The bench now releases reset after the seventh edge, so the divider is released at 107 ns with vbp within 1 mV of equilibrium at every corner, and the run is 1.1 µs long.

The proportional path answers the two signs differently (model agreement, third attempt)
----------------------------------------------------------------------------------------

After the start was mended, the model still corrected a 1.8 ns step at fast about half as fast as the transistors (first cycle 300 ps against 667 ps; model_error 32 %). The fit measured the ring's phase per charge with a dn pulse only, which raises vbp. An own run of the fit's deck at fast, band 4, 800 MHz, with 1.83 ns pulses each way gave 0.69 cycles for an up pulse (vbp falls, the ring speeds up) against 0.16 cycles for a dn pulse, and 0.50 of the 0.69 cycles within the first 7.5 ns, as in the loop. The symmetric loads bend, and the difference moves with band and corner: at typical and fast the ring answers a fall of vbp more strongly (fast, band 1: 1.24e12 against 0.65e12 cycles/C), at slow in band 1 a rise (0.91e12 against 0.73e12), at slow in band 0 a fall again (1.39e12 against 1.16e12). The fit now runs a pulse each way at each of its two bands and the model takes one gain for each sign of vbp - vctrl (a quadratic in vbp - vctrl was tried first: with it one drift relock at slow took 13.35 µs in an own model bench run, and a quadratic carried beyond the measured charges can reverse the proportional path, so it was dropped). The two bands bracket 800 MHz at every corner: band 0 takes band 1's place at slow, where band 1 ran at 0.61 GHz. In the CI run of 13280b6 the model error is 13.3 % at typical, 29.1 % at slow and 5.9 % at fast. At slow the transistor loop's first corrections are still about half the model's and it settles without overshoot, although the fit's own deck at slow, band 0, 815 MHz with 1.3 ns pulses gives 1.15e12 and 1.22e12 cycles/C each way, as the model takes. Two readings were checked against that run's data without a new transistor run and did not explain it: the vctrl glitches of 2.5 to 4 mV at each pump pulse would speed the ring, not slow it, and taking the gain per second of pulse at the measured pump current, instead of per measured charge, gave 15.5, 31.9 and 6.7 % (model only). The row stays unmet at slow.

Fits timed out on a loaded machine
----------------------------------

With the fits' block decks running side by side and three loop and three model benches started together (a load of 16 on 8 cores), the tuning sweeps ran over the fit runner's 10-minute time-out and the model and loop benches failed at all three corners, though nothing was wrong with the circuit. The fits, the loop deck and the model's Icarus runs no longer carry time-outs of their own: each transient ends at its stop time, and a hung run is caught by the bench's time limit in signoff.

Sign-off over its 30 minutes
----------------------------

The clean-clone CI run of a374812 took 51 minutes, of which signoff's spec check took 2354 s and the planted faults 612 s, against 30 minutes for the whole sign-off. The transistor loop with its fits took 1742 to 2093 s of CPU a corner, and the block fits of the model bench, which the vbp fault runs again at every corner, about 1000 s. The pfd held 486 of the loop deck's 918 transistors, and its missing-edge checks (five flip-flops, an XOR and an XNOR gate) cost about a third of the loop's run time: 250 ns of the loop at typical took 238 s of CPU with the late detector and 151 s without it (own runs). Those checks now come from the pfd's own state, since up or dn still set at the reference's falling edge means that an edge is missing, and go into late's OR gate beside the two window samples. The pfd bench meets its rows at the three corners (window 0.378, 0.528 and 0.284 ns, reset pulse 0.55, 0.77 and 0.39 ns, 146, 129 and 167 µW against 190, 168 and 217 µW, at typical, slow and fast). A first draft took the window samples from the flip-flops' Q_N instead of the clock levels, but their clock-to-Q_N delay and setup time narrowed the window below 0.2 ns, and a longer delay chain would have met the reset pulse. The inverter on div_i stays as the window sample's data; without it div_i carried one load fewer than ref_i and the pfd's offset went from 0.7 to 14.8 ps.

The loop then took 1393, 1262 and 1644 s of CPU at typical, slow and fast, 315 to 399 s of it fits, and gave the figures of the CI run to within 1 ps of static offset and of en_out kick, and its model error to within 0.1 of a point (own runs). The benches were shortened without changing what they measure. The ring bench and the tuning fits end each run a few periods after the count they need, from the frequency expected from the band above (ring bench 163 s against 215 s at typical, with identical figures). The duty bench reaches 800 MHz by one Newton step from a start point and slope measured per corner, and measures over 24 periods (78 ns of simulation against 190 ns, every sample within 0.5 MHz of 800 MHz and the duty within 0.02 % of the old figures, own runs at the three corners). Its ring is kicked apart again at the start; with the output synchroniser started in reset, every sample's operating point converged. The loop's fits measure only the band the loop runs in. Every fit deck runs niced, so that the transistor loops, the longest runs of the sign-off, keep their cores. The tuning fits measure the three control points of the window (0.36, 0.42 and 0.48 of vdd), as the drift tables already did, since the logic presets C1 only inside it; the model extends each curve beyond the window from its end segment. The loop runs 1.0 µs instead of 1.1 µs: cut at 1.0 µs, the own runs of the new pfd at the three corners still settle and lock, with static offsets of 36.7, 27.9 and 6.9 ps against 34.0, 32.6 and 5.4 ps at 1.1 µs (typical, slow, fast), since the error still creeps by a few ps over the last 100 ns.

The proportional path answered the two signs differently (cause and fix)
------------------------------------------------------------------------

With the ring settled and an unpulsed twin's lag taken off, 1 ns pulses of cp_prop moved the ring 2.0 times more for charge out of vbp than into it at fast (6.4e11 against 3.1e11 cycles/C, band 4, 749 MHz) and the loop's bandwidth came out 6.8 to 7.3 MHz for a step of one sign and up to 12.1 MHz for the other (model bench). The replica's load MLR was biased from vctrl, so the amplifier held vbn where vctrl put it and a kick on vbp moved only the ring's loads. With vbn held, the ring's frequency against vbp has a minimum 21 mV above the operating point (fast, band 4, a DC current into vbp: 760, 749, 742 and 740 MHz at -10, 0, +10 and +24 mV, 778 MHz at +48 mV), because at these speeds the swing does not reach its DC levels (outp from 0.61 to 1.17 V against vbp at 0.53 V and vdd at 1.26 V), and a weaker load also shrinks the swing from the top. The operating point sat on the bend of that curve. MLR's gate is now on vbp, as the ring's loads are, so the amplifier sets the tails for the loads' own bias and the ring follows vbp along its tuning curve (-2.2 and -1.9 GHz/V for a DC current of -20 and +20 uA, monotonic to 50 uA). Ideal current pulses into vbp then gave 1.74e12 and 1.77e12 cycles/C for 32 fC each way and 1.68e12 and 1.83e12 for 130 fC (fast, band 4, own runs). A replica amplifier four times faster changed the pulse gains by less than 1 %, so the amplifier's speed is not what is left. The DC point barely moves, since vbp sits within a few mV of vctrl there, and the ring bench at slow gave 0.121 to 1.236 GHz and a least overlap of 39.5 % (1.264 GHz and 40.4 % before).

The gain per charge is now about 3.5 times larger (fast 1.8e12, typical 2.9e12, slow 3.5e12 cycles/C at 1 ns) and vbp's drive impedance 1.8 times larger, because vbp falling now raises vbn, which lowers the half stage's current and pulls vbp further (a positive feedback of about 0.45 through the half stage). cp_prop therefore carries 60 uA instead of 240 uA and C2 is 8 pF instead of 16 pF, which keeps the product of gain and current and puts vbp's time constant back at 6 to 8 ns. The model then gave 4.15 to 4.42 MHz at slow for both signs, 4 % above the limit, and the pump was raised to 64 uA (eight units of 8 uA) to centre the corners (loop design notes, Sizing).

Proportional pump at a quarter of its current
---------------------------------------------

These were met while cp_prop was rebuilt for 60 uA (eight units of 7.5 uA, each a whole slice of mirror, sink and bias), in own runs of the pump and pump pulse benches.

- Driven as in the review's deck (an inv_1 on dnb and another on dn), a 0.3 ns dn pulse of the 240 uA pump at slow gave 0.65 fC against 46.6 fC for up. The 44 um PMOS switch turned on only once dnb was within about 0.15 V of ground, and the make-before-break buffer kept the dummy switch on until dn had passed an inv_1 and a buf_4. With the pfd's own drive (inv_2 and buf_16) the same pump gave 0.96 of I x w, so in the loop the pairs hold, not the isolated deficit. Each side of the new pump is now timed from the buf_16 outputs alone: MPSW on dnb and MPSX one inv_1 later, MNSW on an inv_1 of upb and MNSX one inv_1 after that.
- The dummy follower's 32 uA tail could neither source nor sink the 240 uA steered onto the dummy node, which moved 0.49 to 0.53 V from the output over ten one-sided 1.5 ns cycles. The follower now takes 180 uA through a 60 um/0.25 um pair, and the dummy node holds 8 pF.
- With MNSW on the pfd's inv_2 and MNSX on its buf_16, the first 60 uA pump lost about 40 ps of every up pulse at slow (0.87 of I x w at 0.3 ns), because the NMOS switches need about 0.8 V of gate. MNSW on an inv_1 of upb gave 0.93.
- A delay ahead of MNSW with MNSX still on upb over-delivered 14 to 20 % at 0.3 ns, since MNSX broke a gate delay before MNSW made. MNSX now follows MNSW through its own inv_1.
- With the source side's make-before-break removed, dn over-delivered 22 % at 0.3 ns, because the charge that the source put on its switch node went into the output.
- A first follower pair of 120 um/0.5 um put about 0.9 pF of gate on the output, and its source moves with the dummy node, so 3 to 4 fC of a 1.5 ns pulse reached the output only after the pulse.
- The pump pulse bench's first trains stopped with "Timestep too small" when one source had a pulse count and the other a different width. The sources now repeat and each train stops before its eleventh pulse.

The fits drove cp_prop through two inv_1 from each source, a weaker drive than the pfd's, and took the pulses' gain 50 ns into a run whose ring still drifted. The fit now drives the pump through an inv_1, an inv_2 and a buf_16, as the pfd does, and takes both signs at 0.3 and 1.5 ns in one train that starts 80 ns into the run, against an unpulsed twin of the same deck.

Tuning fits counted the ring before its swing had built up
----------------------------------------------------------

The tuning decks counted the ring's crossings 3 to 8 after the start's kick, while its swing was still building up, and read it about 0.7 % fast (slow, band 0, 0.45 of vdd: 799.5 MHz over crossings 3 to 8, 795.0 MHz over 8 to 16 and 794.1 to 794.5 MHz from crossing 16 to 200 ns, own run). The model's tuning curves, and the lock point that the loop bench takes from them, carried that error. The fits now count crossings 9 to 15, within 0.1 % of the steady frequency, and each run is 19 periods long.

Enabling the pumps kicked the ring's bias
-----------------------------------------

In the transistor loop the ring ran 1.7 to 2 % fast at the divider's release (ring_release_mhz 805, 816 and 814 MHz at slow, typical and fast, where the ring's lock is 800 MHz), and the model, started where its ring runs at that frequency, missed the phase step by 39 to 48 % of the first error (own runs, 64 uA pump). A run of the first 110 ns with vbn saved (typical) showed why: as en_pump rose one reference cycle before the release, vbn jumped from 547 to 558 mV and the ring from 793 to 826 MHz, decaying over about 10 ns. Each pump's mirror MR sat off behind its enable cascode MRC while the pump was disabled, so its channel formed at the enable and took its charge from vbn; with either pump enabled from the start, the jump was about half as large (552 mV). MRC's gate is now on vdd, so MR conducts whenever vbn is up, and a wider MPU (10 um) holds pd near vdd against MR's current while the pump is disabled. The same run then kept vbn within 0.7 mV and the ring within 0.6 % through the enable; what is left is the follower pair of cp_prop, whose channel forms when its tail turns on and lifts vbp by about 2.4 mV. The pump bench's currents, matching and off current were unchanged (pump_off_na 1.2, 5.8 and 0.15 nA at typical, slow and fast). Both pumps now draw their mirror current (about 0.2 mA) while the ring runs with the pumps disabled, during the bias wait and the band search; in standby vbn is down and so is that current.

The model's step bench started C1 off by the wake step
------------------------------------------------------

Started in lock at its own lock point with no step, the model's step bench drifted by 88 ps over ten cycles (typical), as if its ring ran 0.27 % fast. Its C1 was 0.57 mV below the start value before the first pair, which is the fitted wake step (wake_step_v, the charge sharing as hold opens): the filter model added the step on any change of hold, and a hold tied low changes once from x at time zero. The comparison of the phase step started from the same C1, so its model ran 0.27 % off the transistor ring's measured frequency. The filter now adds the step only as hold falls from high; the locked start then holds its error within 1 ps over 40 cycles, and the logic bench's 59 cases still pass.

The loop bench's ring started with its bias off
-----------------------------------------------

The clean-clone CI run of 401dda8 locked at three corners, but its phase errors crept from about -240 ps to -30 ps over a hundred reference cycles, so the phase step settled 0.54 to 1.30 µs after the release, the slow run reached the bench's 2.2 µs stop, and the loop took 2376 to 2614 s of CPU a corner. The ring ran 0.3 to 0.6 % faster at the frequency step than at the release for the same vctrl (own reading of that run's figures), and two causes were found in own runs at slow, band 0:

- The logic's outputs in d_cosim read low until its first clock edge, in the deck's operating point too, so en_analog held the ring and its bias off there. The bias then started from vbn at 0 V at time zero and vbn was still rising at the pumps' enable (791.5 MHz, up 0.35 MHz in 5 ns), so the start run read a ring that had not settled and its Newton step overshot. The controls that the logic holds high in reset (en_analog, div_rst, the reset band and ratio) are now held high in the bench's digital domain until half a reference cycle after that first edge, so that the operating point is the reset state. The same deck then settled within 0.05 MHz by 100 ns (793.4 MHz at the fixture's lock point).
- With the divider released and the pumps held off, the ring at a fixed C1 still sped up by 1.7 MHz/µs at slow and 0.7 MHz/µs at typical. The band capacitors' bottom plates floated while their switches were off: each plate started at 0 V in the operating point, swung ±0.24 V with its node, and the switch's drain junction, forward-biased at each low swing, pumped it up (0.008 to 0.041 V over 450 ns at slow, still rising), so the junction's capacitance fell and the ring sped up. A PMOS from the node to each plate, on while its bit is off, now holds the plate at the node's mean (0.82 V at slow), and the ring then held 800.85 to 800.90 MHz from 125 to 275 ns. With 2 µm gates those PMOS loaded every node with their channels and slowed band 0 by 9 %; at 0.3 µm band 0 runs within 0.1 % of its old frequency.

The integral pump's dummy follower could not hold its node
----------------------------------------------------------

With the ring held still, the loop's error still crept at slow. A closed loop of the first 0.9 µs with the pumps' nodes saved (slow, band 0, own run) showed cp_integ's dummy node 9 to 18 mV under vctrl, still rising 0.4873 to 0.4966 V from 0.28 to 0.86 µs. Its follower had a 2.6 µA tail against the 7.8 µA that the pump steers onto that node, the flaw that the review found in cp_prop's follower (R22). The follower now takes about 23 µA (18 fingers of the tail, an 8u/0.25u pair and 2u/1u loads), and the same run held the dummy 4 mV under vctrl and within 0.5 mV from 0.3 µs on. The pump bench's rows did not move (integral current error 1.59, 5.01 and 7.25 %, matching 0.61, 2.16 and 1.24 %, typical, slow, fast).

What is left of the creep is the loop's own slow pole. Once the fast part of the phase step has passed, C1 is left off its lock point by the charge of that part, and the integral path takes it back with the time constant of the loop's zero, R_b C1 I_p / I_i, about 0.6 µs at slow (1.26 kohm, 60 pF, 64 and 7.8 µA). C1 rose 0.55 mV/µs in that run, which is the integral pump's 7.8 µA times the 30 ps error left, over 60 pF. The model has the same zero, so this tail is compared, not removed.

Three model benches in one folder
---------------------------------

``make model`` at three corners side by side stopped the typical run with "the bench printed no coldstart_us", since all three wrote build/model/run (own runs). Each corner now runs in build/model/CORNER; signoff's own runs of the model bench already had a folder each.

The first drawn ring ran at 0.57 of its schematic
-------------------------------------------------

The first layout that passed DRC and LVS gave range_high 1.506 GHz at fast and about 0.97 GHz at typical, 0.59 and 0.57 of the schematic's 2.572 and 1.720 GHz, and at slow its ring had not made 18 periods in the 12 ns that the bench then ran (own runs on its extraction; the typical figure from a 25 ns run). Each ring node carried 58 to 63 fF of wiring against the 9.5 fF that the schematic estimated. Inside each stage the output tracks ran side by side across the whole stage, beside en and both inputs (outp 20.5 fF, 4.0 fF of it to outn, whose swing is opposite), the inputs had tracks of their own (11 fF), and the node tracks ran over the whole ring at 1.3 µm pitch. Removing every capacitance on the six nodes from that extraction raised band 0 at typical to 1.76 GHz, while removing those on the band plates gave 1.06 GHz, so the nodes' wiring was the cause.

The ring is now fed crossed at every stage, so each output comes down on the side where the next stage's gate pad waits. The outputs share one level, each over its own half of the stage, the inputs stay on the gate pads, and each node runs from its output's column to the next gate pad at 2 µm pitch. Drain and source vias sit at opposite ends of their stripes. Each node now carries 31.7 to 34.7 fF, and range_high is 1.313, 0.900 and 2.017 GHz at typical, slow and fast, 0.76, 0.75 and 0.78 of the schematic, against the 0.88 GHz limit at slow (own runs of signoff/ring.toml on this layout, repeated in the clean-clone CI run of dacfadc).

Magic's resistor had no EXTBlock
--------------------------------

The vbp drive's rppd, placed by the kit's Magic generator, was no device to LVS: Magic writes the resistor's PolyRes marker but not EXTBlock, and the kit's decks need both. Adding EXTBlock over the 128/0 marker alone did not help either, because Magic writes the body as PolyRes only and the heads as GatPoly. The script now writes the generated resistor to GDS, adds EXTBlock over body and heads by 0.18 µm (Rppd.d), and reads that cell back read-only, which keeps its layers. DRC and LVS then pass.

Small generated devices broke Magic's DRC
-----------------------------------------

The kit's Magic generator, asked for a 0.15 to 0.5 µm single finger with a guard ring and vias on its contacts, drew metal1, metal2 and via1 closer than their spacing rules (44 metal1 and 64 metal2 errors in one 0.3 µm start-up PMOS). Those devices are now placed with neither ring nor vias, and their terminals are led out on metal1; their well or substrate is tied by the ringed devices beside them.

The model lost the slow loop on the extracted vco
-------------------------------------------------

With the extracted vco the transistor loop locked at three corners, and the model still followed it within the 20 % limit at typical (18.0 and 16.9 % for the phase and frequency steps) and fast (15.9 and 10.5 %), but not at slow (26.1 and 37.6 %, own runs before the fix below). On the schematic vco the same bench gave 16.7 and 13.7 % at slow. The transistor loop's bandwidth read from its phase step rose from 6.3 to 7.2 MHz at slow, while the model's fell from 4.2 to 3.9 MHz.

At slow the loop now locks in band 0 at 0.437 V, near the low end of the window, since the drawn ring is slower. The fits measure the proportional gain at 0.42 of vdd, which there is 666 MHz, and the model takes it to 800 MHz along a line through the origin (2.63e12 cycles/C). A fit at the lock point itself measured 2.34e12 cycles/C going in and 2.22e12 going out (own run), so the model's proportional gain is 12 % high, not low, and does not explain a model that is slower than the transistors. The tuning table's segment slope at the lock point (-3.29 GHz/V) agrees with a quadratic through its three points (-3.32 GHz/V). The pumps' currents were the larger part. Both are mirrored from the replica's vbn, whose current grows as vctrl falls, and the fits measured them at mid-window (0.479 V at slow), well above the lock point. With the loop bench's fits taking the pump currents and the proportional gain at the lock point itself, the model's bandwidth from the phase step rose to 4.5 MHz and its errors fell to 20.5 and 20.7 % at slow, still just over the limit, and to 15.6 and 9.1 % at typical and 15.2 and 9.0 % at fast (clean-clone CI run of dacfadc). The model keeps its pump currents at their fitted point while the transistors' follow vctrl through the steps, which is what we expect is left; the row stays on the pending list with these figures.

The model's proportional kick ended with vbp
--------------------------------------------

Held to the transistor loop from the same start, the model was still too slow: the design review's ±200 ps steps gave 6.81, 8.03 and 9.54 MHz on transistors at slow, typical and fast, and 4.68, 6.54 and 8.68 MHz in the model. The first two cycles agreed, and from the fourth the transistors kept correcting 25 to 30 ps a cycle at slow where the model slowed to 8 to 15 ps. A kick on vbp also moves vbn through the replica's feedback, and vbn recovers more slowly than vbp relaxes on C2, so a large part of each kick's phase comes later than vbp's 7.7 ns. The fit read each pulse of its train over the 40 ns before the next, which split that part among the pulses, and the model applied all of it with vbp's time constant.

The model's ring now has a second state that follows vbp - vctrl with its own time constant, and the fit takes the gains through vbp (one each way) and through that tail, with the tail's time constant, from a least-squares fit to the whole lag record of the train. At slow the tail carries 1.61·10^12 of 2.7 to 2.8·10^12 cycles/C with 16.7 ns, where the pulses read alone gave 2.15 to 2.40·10^12. From the same state in lock the model's linear bandwidth is then 5.75 MHz against the transistors' 5.67 MHz, and its errors 2.0 % and 5.8 % for the phase and frequency steps. The same transistor record against the model without the tail, with the gains of each pulse alone, gives 4.31 MHz and 8.9 % and 18.7 % (own run at slow, with the model part run again on its record). This is the third recorded attempt on the model agreement.

The pre-run's correction left out the kick's tail
-------------------------------------------------

The first start in lock at slow moved C1 by 0.158 mV from the pre-run's −40.7 ps, and the loop then held −15 ps for twenty cycles and crept for fifty more before the quiet stretch was still, which cost about 0.1 µs of run. The correction's held-error gain took K_q through vbp alone (417 ps/mV), while the whole kick's is 173 ps/mV. With the tail counted the same pre-run gives 0.295 mV, against the 0.287 mV that two runs at two starts showed was needed (own runs at slow).

CI over its cap of 250 CPU-minutes and 45 minutes
-------------------------------------------------

The clean-clone CI run of 20d54ca took 304 CPU-minutes and 61 minutes of wall, and the start in lock with its pre-run and quiet stretch, the frequency step's record and the fault on the model's bandwidth row then took it to 391 CPU-minutes and 82.8 minutes (clean-clone run of d15ba9f). Three attempts on the cost, each without weakening a row's evidence:

- First attempt (d15ba9f): duty runs stop one period after their count, the loop's fits take over its band tuning, the model bench fits at the corner's temperature only, and the drift relock has a bench of its own. CI: 391 CPU-minutes, 82.8 minutes.
- Second attempt, not kept: ngspice lowers trtol from 7 to 1 for the whole circuit once it holds an XSPICE device, which the loop deck does (the logic in d_cosim and its bridges). With ``set xtrtol`` the first 0.49 µs of the loop deck at typical, from the CI run's preset and band, took 665 s of CPU at 3 and 684 s at 7 against 743 s at 1, the logic's build included, three runs side by side: 8 to 10 % less, while the phase error went up to 12.2 ps (3) and 8.8 ps (7) from the CI record, which trtol 1 reproduced to 0.001 ps (own runs). That is 3 to 4 % of the 300 ps step, against the 5.8 % left of the model_bandwidth row at fast, so the loop keeps ngspice's setting.
- Third attempt: the benches share their identical fit decks (loop design notes, Shared fit decks). At slow the drift bench then took 503 s of CPU against 1443 s, with the same six relock times, and the model bench 695 s with the same figures (own runs of this version, one corner). CI (clean-clone run of 63f5f18): 307 CPU-minutes and 71.7 minutes of wall, with loop 7693 s, model 2253 s, drift 1628 s and the bandwidth fault's model reruns 2060 s; every model, drift and block figure as before.

What is left is the transistor loop's own time. At 17 to 23 CPU-minutes a simulated microsecond (slow to fast), each corner's pre-run (0.33 µs) and main run (1.59 to 1.62 µs: the release, the lock detector's 36 cycles, the quiet stretch, the 300 ps step's 60 cycles and the frequency step's 60) cost 33 to 45 CPU-minutes, 115 for the three corners before any other bench (CI run of d15ba9f), and the loop's chain at one corner (the tuning sweep, the pre-run, the main run) takes 40 to 52 minutes of wall on its own core. In the run of 63f5f18, on a machine less loaded by the fits, the same 1.92 µs ran at 14 to 19 CPU-minutes a µs, 27 to 37 CPU-minutes a corner, and the loop bench took 42 to 51 minutes of wall at each corner. Forty-five minutes of wall for all of .ci/run cannot hold while the whole transistor loop runs at every corner, which the model's comparison rows need; the specification's two runs, which stand in at a corner over 30 CPU-minutes, are not built. ci-time stays in signoff/pending with the best figure.

The clean-clone CI run of 6d702b1 took 271 CPU-minutes, within the cap of 280 that holds with the budget and flow benches in, and 59.4 minutes of wall, over its 50 (two own runs by hand shared the machine). The loop bench took 37 to 40 minutes of wall a corner and 1701 to 2213 CPU-s with its fits. The CPU fell from the 390 CPU-minutes of 956434b mostly because that run shared the machine with a release run, which slowed every deck; no deck changed between the two but the divider's. The wall time is still the miss.

Once the benches stopped sharing fit decks, the clean-clone CI run of 42dcce5 took 390 CPU-minutes and 92.7 minutes of wall, against the cap of 400 and 70 that holds with power and standby in CI. Four own design-study runs shared the machine for its first 75 minutes. The budget, loop and drift benches grew by 2652, 2022 and 1832 CPU-s over the run of 7fae070, since each runs its own tuning sweep and fits. The fix is the structure that fits less, which is not built yet.

The clean-clone CI run of 7faf8ce, alone on the machine, ran past the benches' own time-outs: the model bench at 20 minutes at every corner, the loop bench at 90 minutes at every corner (its main run past 1.13 µs of 1.59 at typical and slow) and the drift bench at 30 minutes at typical and slow. It was stopped at 127 minutes of wall. The machine of this run is about 2.2 times slower than that of 42dcce5, since the flow, which no change touched, took 1028 CPU-s against 452 and the pfd bench 370 against 186. On the same machine, run by hand, the model bench met its rows at 1512 to 1678 CPU-s a corner and the loop bench at 5154 to 6784 CPU-s. The fix is still the structure that fits less.

The CI run of 4e75f4e did not end within CI's 7200 s either, on a machine of the same speed (its logic bench printed cpu_s = 175.5 against 174.4 in the run of 7faf8ce). Summed by bench from the run of 7faf8ce and the own runs beside it (the faults' model runs taken at the model bench's own cost), signoff/allstow.toml with its faults and signoff/ring.toml need about 950 CPU-minutes there, about all that eight cores give in 120 minutes with none idle, so no order of the same work can end in time. Three more attempts on the cost were made at 6f5b77a, each read against the own runs of 7faf8ce at typical:

- Kept: every tuning sweep over many bands runs as two decks side by side (bands 0, 2, 4, 6 and 1, 3, 5, 7). In the model bench at typical the two took 403 and 422 s of CPU against 824 s for the one deck, so the fits' wall is that of the proportional-gain train (547 s); the bench took 1514 CPU-s against 1536. The first point of a band now starts from the step of the band two above, which moved band 1 to 3 at V_lo by 0.11 to 0.17 % and no other point by more than 0.03 %; the model's bandwidths moved by at most 2.2 % (N = 4, early step: 7.035 against 6.884 MHz) and its cold start by 0.1 %. The drift bench at slow, whose two sweeps now run as four decks on three workers, gave the same six relock times (1.228 to 1.79 µs) for 3279 CPU-s against 3079, the retries of each second deck's first point included.
- Kept: the loop bench's start runs the search at mid-window and the picked band's three points, 11 transients in place of 24, as the budget bench does, and its fits are no longer niced, since its main run waits on them. At typical the start took 503 CPU-s against 838, and the loop 5412 CPU-s against 5754; its fixture point moved by 0.16 mV, which the pre-run corrected to within 2 µV of the old preset, and every loop row was met (static offset 14.54 against 14.09 ps, spur −64.3 against −63.8 dBc, model errors 1.62 and 3.25 against 1.69 and 3.73 %, bandwidths 6.95 and 6.78 against 6.97 and 6.78 MHz). The budget bench, whose search is split the same way, gave every figure of the CI run of 7faf8ce at typical unchanged.
- Not kept: the loop deck's step cap at a thirtieth of the ring's period in place of a fiftieth, from the same band and preset. The spur went from −63.8 to −56.7 dBc, the static offset from 14.1 to 16.3 ps and the phase step's model error from 1.7 to 2.5 %, so the cap is part of the figures' accuracy.
- Not kept: the impulse-sensitivity transient of the noise budget with 25 ps steps in place of 10 ps. It took 717 s of CPU against 1491 s, but half a kick then moved the ring by 26 % more or less than half a whole one's shift, past the bench's 20 % check (11.2 % at 10 ps), so the bench failed at typical.

The whole loop at every corner (86 to 113 CPU-minutes a corner here), the model, drift and budget benches' own fits, and the duty bench's twelve samples a corner stay the bulk, as the plan's structure has them.

On a machine of the speed of 42dcce5's (the logic testbench in make test printing cpu_s = 38.2 against 174.4 for 7faf8ce), the clean-clone run of 8c8a808 was green in 102 minutes of wall beside own runs, and that of becd947, with the resized ring and the budget's kicks 20 ns apart, in 80 minutes alone on the machine and about 525 CPU-minutes. The benches' wall time-outs were raised (model 40, drift 60, budget 150 and loop 120 minutes), since they are meant to catch a hung run and not a loaded or slower machine. The loop bench at fast is the critical path: signoff gives each bench command one of its eight slots, the model, budget and loop benches at three corners fill them, and the loop at fast waits for the first model bench to end. The wall cap and the slower machines still need the structure that fits less.

The divided-clock counter missed 1.48 ns at the slow corner
-----------------------------------------------------------

The first run of the logic flow ended with −0.49 ns of setup slack at slow, on 13 endpoints, every one in the ``div_clk`` domain (own run of ``flow/run.sh``, TNS −3.93 ns). The 12-bit count and its Gray copy took the whole carry chain in one cycle: from ``binary[0]`` to ``gray[10]`` the path went through eight cells, 1.37 ns of logic behind a clock-to-output of 0.31 ns, against 1.48 ns less a setup time of 0.19 ns and 0.10 ns of uncertainty. Repair in placement and after global routing moved it by 20 ps.

The count now runs in groups of four bits (``allstow_div_counter``). The carry into each group above the first is a register set one edge ahead, when the bits below are one short of all ones, so no carry path runs further than a group. The binary and Gray registers hold the same value at every edge as before. An Icarus run of the old and new counters side by side over 19200 divided-clock edges with two resets, for widths 12 and 11, found no difference in either register or in the reference-domain count, and the logic bench gave 0 failures in 59 cases with 0 unknown outputs (own runs). With the same constraints the routed design then gave 0.162 ns of setup slack at slow, on the same counter (``gray[9]``). This was the first of the three attempts allowed on the flow's slack.

The budget's edge noise read the outputs at a rail
--------------------------------------------------

The first edge deck of the noise budget held the outbuf and divider inputs at the ring's common level and the pfd's ref and div at half the supply, and read .noise at clk_out, div and the pfd's gated clocks. At that DC point clk_out and div sat at 0.07 µV and the gated clocks at 63 mV (own run at typical), since the outbuf's enable flip-flop, the divider's latches and the pfd's clock gates each settle into a state, so a noise figure there would have read near zero. The deck now reads each block's first switching stage, which a DC point does hold at its threshold: the outbuf's self-biased inverter, the divider's clock buffer, and the pfd's clock inverters with ref and div at their trip point from a DC sweep (at half the supply they sat at 0.435 V, 14 % off). The bench fails when any of these lies more than a tenth of the supply from its threshold. The later stages of each path are left out of the budget.

The first gate netlist had no supplies
--------------------------------------

The first ``write_spice`` of the synthesised logic gave every kit cell its Liberty pins alone, in the Liberty's order, and wrote the top cell's instances with no ``.SUBCKT`` around them, since the design kept its top attribute. No cell had VDD or VSS, and the pin order did not match the kit's subcircuits. The synthesis script now gives each cell used the port order of its kit subcircuit, joins VDD and VSS to two new ports of ``allstow_ctrl``, and clears the top attribute before writing.

The clock gate drove every register
-----------------------------------

In the first gate-level trial at typical, the kit's ``sg13g2_lgcp_1`` drove the clock pins of 191 registers (about 0.53 pF) on its own. Its output took 1.4 ns from 10 to 50 % of vdd, never reached 90 % within a half cycle, and reached the registers 1.7 ns after the reference, so every register's clock inverters conducted through much of each cycle. The logic drew 1.54 mA over cycles 2 to 11 (own run). Yosys builds no clock tree, so a buffer tree (one ``sg13g2_buf_4``, leaves of ``sg13g2_buf_2`` with 16 sinks at most) is now added on the gated clock and on the synchronised reset. The gated clock then switches in about 50 ps, and the same cycles drew 0.721 mA (own run).

The logic's gate-level run outlasted the benches that wait for it
-----------------------------------------------------------------

The loop and standby benches take the logic's power from its gate-level run (doc/logic_gates.rst), which they share at a corner. The first loop bench at typical with that run beside its pre-run and main run did not get the logic's figures in time: the gate-level deck had taken 13 CPU-minutes of a run that its own notes put at 6.2 s of CPU a simulated nanosecond (12788 PSP transistors) over 2.78 µs, several CPU-hours, while the loop's main run needs about 30 minutes. The loop bench would then have waited past its 90-minute limit and printed nothing. We stopped the gate-level ngspice by its process id, and the loop bench ended as designed for a failed logic run: every loop figure printed, analog_power_mw among them, no logic_power_mw or power_mw, and a non-zero exit (own run at typical). The standby bench was run by hand with the sequencer's entry from a case file (``--logic``), which gives its analog part alone. Both power rows need a gate-level run that ends within the loop's own run, which is the logic's to provide.

The jitter estimate is three times its limit
--------------------------------------------

The first noise budget (doc/budget.rst, own runs of ``make budget`` with the bench of 25de3c3) gave 24.2 ps at typical, 32.8 ps at slow and 17.1 ps at fast, against the specification's 8 ps. The ring itself, the pumps and the edge blocks stay inside their shares of the architecture's budget (ring 3.7 to 4.1 ps, pumps 0.7 to 1.7 ps, divider, pfd and outbuf under 0.2 ps each). The replica bias amplifier is 95 to 98 % of the power. Its input pair (2 µm / 0.5 µm) and mirror (1 µm / 0.5 µm) put 73 nV/√Hz at 1 MHz and 41 nV/√Hz at 10 MHz on vctrl's equivalent at typical, and K_vco of about 3.5 GHz/V turns that into frequency noise that the loop passes above its bandwidth.

The amplifier was sized for the replica loop's speed and headroom, and its noise was never budgeted against K_vco. To reach 8 ps at slow its noise at vctrl must fall about 4.9 times, which takes about 24 times its transconductance and device area, or a K_vco several times smaller with more bands. Either change moves the replica loop's pole and the proportional path's gain, so the loop must be sized again and the vco redrawn. This is the first recorded attempt on the jitter row, and the row stays pending with its figure.

The second attempt was a sizing study of the replica amplifier and the replica on the schematic vco (own runs of the budget's bias noise deck at slow, band 0, vctrl 0.437 V, with device sizes changed in a copy of the vco's netlist, not kept). ngspice's per-device contributions at 10 MHz put 88 % of the noise power at vbn in the amplifier (each of MOA, MOB, MOM and MON 17 to 21 nV/√Hz, mostly channel thermal noise with some induced gate noise) and 11 % in the half-size replica (MLR, MDR, MTR). Referred to vctrl the density at 10 MHz was 51.7 nV/√Hz as drawn. With the pair at 8 times its area and MOT 4 times wider it was 35.0, with the pair at 16 times its area, the mirror at 16 times and MOT 16 times wider 26.3, with that and the replica at four times its size 21.3, and with the pair at 32 times its area, a long mirror (8 µm / 4 µm) and MOT 128 µm / 0.5 µm 22.1. About 10.5 is needed. Scaling the bias term of the slow corner's budget by the ratio of each integral (weighted by a second-order loop's ``|1 − H|² / f²`` with a 4 MHz natural frequency, an approximation to the budget's own shaping) gives 16.8, 12.9 and 14.4 ps for the last three, against the 6.6 ps that the row leaves for it. The study shows why sizing alone falls short. The tail node of the PMOS pair sits at 1.03 V (1.13 V in the widest trial) with vctrl at 0.44 V, so MOT works in triode with under 0.2 V across it, and a wider MOT or pair adds little current. The amplifier needs another input stage that has headroom at the lowest vctrl, or the ring a smaller K_vco, and the replica needs more current as well. This is the second recorded attempt.

The third attempt, in the same own runs on the schematic at slow (not kept), gave the amplifier a tail with headroom and the replica more current. MOT became a PMOS current source, 64 µm / 0.5 µm, mirrored from an 8 µm diode fed by an NMOS on vbn (1.65 µm / 0.5 µm), so that the tail follows the stage current, at about 0.3 mA. The pair became 80 µm / 0.5 µm, the mirror 8 µm / 1 µm, and the replica four times its size (MLR, MDR and MAR 24 µm, MTR 26.4 µm). The density at vctrl fell to 16.5 nV/√Hz at 10 MHz, and the response from vctrl to vbn stayed flat to 32 MHz with no peaking. A cap_cmim of 0.6 or 1.9 pF on vbn brought that corner down to 20 and 12.6 MHz and left the density referred to vctrl as it was. Scaled as above, the bias term would be about 10.2 ps at slow and the sum about 11 ps, for about 1 mW more supply. The pair's own thermal noise and its induced gate noise are then the largest terms (8.1 and 4.0 nV/√Hz each at vbn), and a still larger pair adds gate noise as fast as it removes channel noise. Bias noise alone cannot bring the estimate to 8 ps with the ring's K_vco of 3.5 GHz/V; a K_vco about 1.6 times smaller is needed beside this bias, which moves the band plan. This is the third recorded attempt. The row stays printed as unmet with the drawn design's figures (24.2, 32.8 and 17.1 ps), since neither study was carried into the drawn vco.

K_vco of 2.2 GHz/V is out of this ring's reach at 800 MHz
---------------------------------------------------------

The redesign for the jitter row set K_vco at the worst lock point at most 2.2 GHz/V, from a window whose bottom the integral pump's sink and the ring's NMOS side hold at slow, 105 °C. The sizing on the schematic (window, bands and bias notes) put that bottom at 0.21 of vdd, 0.239 V at slow, with a pair four times and a tail 16 times today's width and a sink widened to near weak inversion. There, K_vco at the worst lock point at 800 MHz is 2.68, 2.63 and 2.43 GHz/V at slow, typical and fast (own study runs on the schematic, thermometer bands, window 0.21 to 0.32 of vdd). The cause is the range row at slow. Band 0 must reach 0.97 GHz at the window's bottom, where the overdrive is 0.39 V, and every band is a line in the overdrive, so a lock at 800 MHz in band 0 gives about 2.5 GHz/V whatever the top. A bottom near 0.19 V would be needed, and the tail's saturation voltage flattens near 0.165 V while the pair's gate-source voltage stays at 0.45 to 0.48 V. The target holds at N = 4 and at N = 5 at fast.

No fix is built yet. The remaining factor must come from the amplifier's noise, the pole on vbn and the bandwidth, and the budget is recomputed with K_vco of 2.5 to 2.7 GHz/V in place of 2.2 before the vco is redrawn.

The replica's loads dominate the bias noise at the lower window
---------------------------------------------------------------

A folded amplifier sized for the lower window (window, bands and bias notes) met its own targets at every corner, at most 12.9 nV/√Hz at 1 MHz and 12.3 at 10 MHz referred to vctrl, but the whole bias still put 36 to 43 nV/√Hz at 1 MHz on vctrl (own study runs on the schematic, not kept). The replica's PMOS loads (6 µm / 0.26 µm) were up to 24 nV/√Hz each of flicker at slow, and the replica loop amplified their noise and the pole filter's rppd through vbp, which drives XMLR's gate. At the drawn window the amplifier's small pair had hidden them (88 % of the noise at 10 MHz in the second attempt on the jitter row). Seven times the replica would bring them down at 1.1 to 3.3 mA more supply. With XMLR's gate on the replica's own output the replica's share fell from 33.3 to 18.6 nV/√Hz at 1 MHz (fast, 0.40 V). The fix, a replica with larger, longer loads and its load gate off vbp, is part of the ring's redesign and is not built yet.

The divider's reset drew 0.34 mA in standby
-------------------------------------------

The first run of the standby bench that ended (own run by hand at typical, with the sequencer's entry from tests/cases/standby_entry_sequencer.json in place of the logic's gate-level run, commit 620942b) gave analog_standby_uw of 426 µW, against the specification's 100 µW for the whole macro and the plan's 40 µW for the analog part. The supply current in standby sat at 312 to 340 µA between the reference's edges. An operating point of each block with its own supply source, at the standby levels, put 338.7 µA in the divider and 4.6 µA in the loop filter's hold buffer, with every other block under 0.1 µA. In standby the logic holds ``div_rst`` high while ``en`` is low, and the divider's reset device MRST_m0 then pulled the first latch's output node to ground through its 2.4 kΩ load with nothing in series, while the bias that it was meant to override was off. The fix puts MRSTEN (4 µm / 0.13 µm, gate on ``en``) in series with MRST_m0, so that the reset acts only while the divider is biased, which is when it is needed (own runs of the divider bench: the reset still holds the output at typical, and the supply current in standby is 0.018 µA at typical and 0.003 µA at fast). The divider bench now measures that current (``standby_ua``, en low, rst high, both inputs at vdd) against a row of 4 µA, which the old divider misses with 338.7 µA (own run at typical on a copy with MRSTEN taken out).


Divider miscounted the band search's slow bands
-----------------------------------------------

At ss, 1.14 V, 105 °C with bcs passives, the band search counted band 4 three times high at N = 6, kept the wrong bit, and the loop locked at 267 MHz with the lock flag up and no calibration error. The divider driven by the extracted ring at mid-window counted 3 for 4 in band 1 (0.502 GHz), 4 for 5 in band 2 and 2 for 4 and 4 for 6 in band 3 (0.333 GHz), while band 0 (0.665 GHz) counted right (own run of the search bench on the old divider). With the bench's stand-in it counted 2 for every N from 0.1 to 0.15 GHz and 3 for 4 at 0.2 GHz (own study runs at that crossing). The divider bench counted only from 0.4 GHz up, where its quarter-period edges are 0.625 ns or shorter, and the logic bench's model divider counts ideally, so no bench reached a search step in the slow bands.

The clock path had too little gain. With bcs resistors at ss and 105 °C the preamplifier's pair runs at a high overdrive, and its differential gain fell to 1.3 and that of the whole clock path to 1.8 (DC sweeps of the path, own study runs). A ring crossing of about 1 ns or longer then gave a clock crossing of 0.3 to 0.9 ns, during which master and slave both tracked, and a state passed through a whole flip-flop in one clock edge.

Two CML gain stages (``cml_buffer``, 16 µm pairs near moderate inversion on 190 µA tails, 2.4 kΩ loads) now sit between the preamplifier and the clock stage, whose pair was widened from 5 µm to 20 µm. The clock path's gain at that crossing is 13, the ring's input load is unchanged, and the divider draws about 0.4 mA more (1.95 mA against 1.56 mA at 800 MHz at that crossing, divider bench). The divider now counts 4, 5 and 6 exactly at every point where the search counts, at the three corners and at both crossings of process and passives, and from 0.1 GHz in the divider bench (own runs, search and divider benches). A new bench, the divider on the extracted ring at every band at mid-window and at both ends of the window in the end bands, holds the search's points as a row (divider_search_counts), and ``make crossings`` keeps the two crossings of process and passives as recorded rows. At ss with bcs passives the transistor loop now locks at N = 4, 5 and 6 in the band that calibration picks, bands 1, 0 and 0 (loop design notes, Crossings of process and passives). On the old divider the search bench also failed at the slow corner itself, from band 4 (0.249 GHz) down, so the row would have caught the fault in CI.

Each of the two new decks first failed on ``Timestep too small`` with steps of 0.1 ns, at ``inp`` on the stand-in's 2.5 ns edges (typical, 0.1 GHz) and at ``vctrl`` in band 6 of the search (typical), as the latches flipped. Both cap the step at 50 ps. The other decks that load the ring with the divider failed the same way with the new divider in the clean-clone CI run of 4f2d4a8, which was red for it: the ring bench at typical in band 6 at V_hi, and the loop bench's tuning sweep at typical in bands 5 and 6 at V_hi, where the sweep took its expected frequency in place of the two lost points, and at slow in band 6, after that point's crossings had been measured. The ring bench and the tuning sweep now cap the step at 50 ps too, and in the clean-clone CI run of 7faf8ce the ring bench and every tuning sweep that ended ran with no failed step at the three corners.

In that run the noise budget's divider term was 0.60 to 0.77 ps, against under 0.2 ps with the old divider (CI run of 42dcce5), and the jitter estimate 21.87, 28.08 and 15.20 ps at typical, slow and fast, against 21.83, 28.05 and 16.61 ps.

Band 0 missed 0.88 GHz at slow, 1.14 V, −40 °C
-----------------------------------------------

At 1.14 V the ring runs slower cold than hot: at V_lo the PMOS loads have about 0.16 V of overdrive at −40 °C, and their threshold's rise outweighs their mobility's gain there. Band 0 had been sized against the slow corner at 105 °C, where it reached 0.890 GHz, 1.1 % over the limit. With range_high held at every crossing of 1.14 and 1.26 V with −40 and 105 °C (signoff/ring.toml), band 0 at V_lo gave 0.816 GHz at slow, 1.14 V, −40 °C (own run, extracted vco).

Edits of that extraction, run on the ring bench's deck at slow, 1.14 V, at −40 and 105 °C (own study runs, not kept), sorted the causes:

- Without the band capacitors band 0 rose to 1.059 GHz, so about a quarter of a node's capacitance in band 0 is the switched groups' off load: each switch's drain junction and the plates' wiring, in series with the capacitors.
- Switches at half and a third of their width gave 0.860 and 0.876 GHz. Pairs and loads at 0.22 µm in place of 0.26 µm gave 0.917 GHz, but 17 % more at 105 °C, and band 0's slope between 0.36 and 0.42 of vdd at slow, 105 °C 19 % steeper (3.93 against 3.29 GHz/V). A tail 1.5 times wider gave 0.839 GHz, and a pair 1.5 times wider was slower.
- The NMOS pair at half width gave 0.867 GHz with that slope unchanged (3.30 against 3.29 GHz/V), since its gate is much of the node that drives it; at 0.4 of its width it gave no more.
- Pairs at half width with every switch at a third gave 0.938 GHz, and the noise budget on that netlist gave 23.94, 30.20 and 16.34 ps at typical, slow and fast against 21.87, 28.08 and 15.20 (+9.5, +7.5 and +7.5 %), since the faster lock band moves the lock point up the window, where the curve is steeper (K_vco 4.03 against 3.53 GHz/V at typical). That is too near the tenth that the jitter estimate may lose.
- Pairs at half width with the switches of bits 0 and 2 at half gave 0.904 GHz with that slope 4 % steeper (3.42 GHz/V), the smallest rise for the margin.

The first drawn attempt took the last: the stage's NMOS pair 6 µm in place of 12, the replica's pair 3 µm and the vbp drive's 15 µm (half, with the stage), bit 0's switch 1.375 µm and bit 2's 5.5 µm in two fingers in place of 11 µm in four; bit 1's stays 5.5 µm. Each bit's RC is 11 to 22 ps, under a twentieth of the period of the fastest band that switches one in (0.60 ns, band 1 at fast, 1.67 GHz). The narrow fingers first put the metal2 strap pads of the kit generator's stripes within 0.2 µm of the gate bar (M2.b); lay::sd now sets a strap a quarter of a finger off the centre for fingers under 2 µm, and the pairs sit 1.5 µm higher so that their gates meet the node tracks as before.

On the redrawn extraction band 0 at V_lo reached 0.930 GHz at slow, 1.14 V, −40 °C, 5.6 % over the limit, and every other row of signoff/ring.toml and of the ring bench held (own runs). The loop at slow locked in band 0 with every loop row met (static offset 19.0 ps, spur −74.0 dBc, model errors 1.4 and 4.2 %, 5.81 MHz against the model's 5.70), and the vbp drive, the model at slow and duty at typical met theirs. The noise budget gave 22.64 ps at typical and 14.97 at fast, but failed at slow: a half kick at phase 0.53 moved the ring 27 % less than half the whole kick's shift, against the bench's 20 % check, since the smaller pairs give the swing less gain to recover in the 10 ns between kicks. With the kicks 20 ns apart (own study run, not kept) the half kicks agreed within 4.9 %, and the estimate at slow was 31.38 ps against 28.08, 11.8 % worse: band 0's lock point rose from 0.438 to 0.463 V, and the ring's sensitivity to vbp there by 15 %. That is over the tenth that a change may cost the listed jitter miss, so this attempt was not kept. The pair at half width alone, which raised band 0 by 6.2 % on the edited extraction with its slope at slow, 105 °C unchanged, is where a second attempt starts.

The redraw of the second attempt first failed DRC on one rule (M3.a, a metal3 sliver 0.025 µm tall across MAV and MTV). The joint between MAV's source strap and the tail's drain strap had been drawn from the tail strap's lower edge to MAV's strap's upper edge, assuming MAV's strap sat above the tail's, and with the narrower fingers it sits 0.375 µm below it, so the two edges overlapped by 0.025 µm. The joint now spans from the lower strap's lower edge to the upper strap's upper edge, whichever is which, and DRC is clean with LVS matched.

The second attempt is the ring drawn now. It keeps the pairs at half width and halves only bit 2's switch, the largest of the off loads (5.5 µm in two fingers; bits 0 and 1 as before). The pairs alone, drawn, gave 0.871 GHz at slow, 1.14 V, −40 °C, short of the limit. With bit 2's switch, band 0 at V_lo reaches 0.916 GHz there, and signoff/ring.toml holds range_high at every crossing of 1.14 and 1.26 V with −40 and 105 °C at each corner's process. With the divider and buffer as loads the ring bench gives at least 0.902 GHz for band 0 at V_lo, at most 0.367 GHz for band 7 at V_hi and overlaps of at least 33.1 % over those crossings (own runs of 73a68fc). The noise budget's kicks now come 20 ns apart, since with 10 ns a half kick at typical moved the ring 29 % off half a whole kick's shift; with 20 ns it agreed within 4.2 % (own runs). In the clean-clone CI run of becd947 the budget gave 21.85, 30.81 and 15.43 ps at typical, slow and fast against 21.87, 28.08 and 15.20 (−0.1, +9.7 and +1.5 %), just inside the tenth that a change may cost the listed jitter miss; band 0's lock point at slow rose from 0.438 to 0.460 V, where the curve is steeper (K_vco 3.46 against 3.29 GHz/V). Own runs of the same sizes on an earlier drawing of this attempt, the budget run by hand on an extraction of its own, had read 29.41 and 29.42 ps at slow with the kicks 10 and 20 ns apart; the move to 30.81 ps was not traced. Every other row held at each corner in that run: the ring bench gives 1.422, 0.973 and 2.180 GHz for band 0 at V_lo, 0.176, 0.111 and 0.316 GHz for band 7 at V_hi and overlaps of 54.1, 48.8 and 55.5 % at typical, slow and fast, the duty bench 48.76 to 50.62 % with its start points moved to the new tuning, and the loop and model benches their rows (README, Results).

Datasheet refused the divider search bench's source
---------------------------------------------------

The first make datasheet on a green run with the divider search bench stopped with a ValueError: the bench's source had been written as "schematic divider on the extracted ring", which is not one of the sources that the datasheet's legend explains, and no test held the two lists together. The bench holds the extracted vco with the other blocks' schematics, which the legend calls extracted, so its source is now "extracted", and a test checks that every bench's and figure's source is in the legend.
