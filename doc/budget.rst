Noise budget
============

The jitter row of the specification is judged on an estimate, since ngspice has no periodic noise analysis and its devices are silent in transient. ``allstow.budget`` (the ``budget`` bench, ``make budget`` for the three corners) builds it from simulated sensitivities and device noise at 800 MHz, N = 6, in the band that calibration picks at the corner with vctrl at its lock point, and integrates it from 10 kHz to 40 MHz. Every source is a phase noise density at the output, and the jitter is

    σ_t = sqrt( ∫ S_φ(f) df ) / (2π f0),  with S_φ = 2 L(f) and f0 = 800 MHz,

summed in power over the six sources. Between the points of a spectrum the integral takes a power law, so a flat or a 1/f² segment is integrated exactly.

Loop at the corner
------------------

The bench finds the band and the lock point as calibration does. Every band is run at mid-window (0.42 of vdd), and the band whose divided count over 256 reference cycles comes nearest 256 is taken. That band alone is then run at the window's three points (0.36, 0.42 and 0.48 of vdd), and vctrl at its lock point is found on them. These are the tuning sweep's decks, cut to the bands that the choice needs (11 transients in place of 24). The slope of the band's tuning at the lock point is printed as kvco_ghz_per_v, as a magnitude. The proportional gain and the pump currents are fitted at the lock point as the loop bench fits them. The closed-loop response H(f), from the reference to the divided clock, is the DTFT of the impulse response of the model's locked 200 ps phase step, read against an unstepped run from the same start. The pumps' branches split the loop gain as the analytic loop of ``allstow.sizing`` does.

Sources
-------

.. list-table::
   :header-rows: 1

   * - Source
     - Simulation
     - Shaping at the output
   * - ring
     - impulse sensitivity h(x) (rad/C) of a ring node from charge kicks at the lock point, and the stage's noise current into that node at eight bias points over its cycle (.noise)
     - S_φ = 6 [mean(h² S_white) + mean(h sqrt(S_1/f))²] / (2πf)², then ``|1 − H|²``
   * - pumps
     - output current noise of both pumps, up and dn sides on, at the lock point (.noise)
     - white part times the conducting share d, flicker part times d², referred to phase by 2π/I of each pump and its branch's share of the loop gain, then ``|N H|²``
   * - bias
     - the ring's sensitivities K_n and K_p to vbn and vbp (forced-bias transients), and the noise of K_n v(vbn) + K_p v(vbp) at the lock point (.noise)
     - S_f / f², then ``|1 − H|²``
   * - divider, pfd
     - voltage noise of the first switching stage at its threshold (.noise) over its slew (transient)
     - white timing over the reference's Nyquist band, then ``|H|²``
   * - outbuf
     - the same, for the self-biased inverter after the input stage
     - white timing over the output's Nyquist band

The impulse sensitivity comes from one transient at the bench's own corner, in its lock band and at its lock vctrl, because the band's capacitors set the node's capacitance (the nodes of band 1 at typical and band 3 at fast carry about 1.3 and 2.1 times that of band 0 at slow). The vco is the extracted one, loaded as in the ring bench. Thirty triangular kicks of 10 ps into outp are read against an unkicked twin in the same deck. Twenty-four of them carry 2 fC at phases spread over the cycle, and six carry 1 fC, each judged against the full kicks at its own phase, so that a kick that is not small fails the bench (more than 20 % off half the shift). A kick's shift is the change of the kicked run's lag on the twin over the four edges before it and the four before the next kick. The node's capacitance comes from its voltage step at the kick's end, and q_max is that capacitance times the node's peak-to-peak swing. The kicked transient is the bench's longest deck, so it runs beside the loop's fits, and the bench runs at most three ngspice processes.

The bias term refers the replica amplifier's noise to the ring's frequency through the ring's own sensitivities to vbn and vbp. The vco in the ring bench's fixture is held at the lock point with vbn and vbp forced through wide rppd at their lock levels (their means over the last cycles of the states transient), and then with each stepped 10 mV up and down. Each run's frequency is counted as the tuning sweep counts it. The amplifier and the vbp driver still pull on the forced nodes, so K_n = ∂f/∂vbn and K_p = ∂f/∂vbp are fitted as a plane through the five runs against the levels that each run measured. They are printed as kn_ghz_per_v and kp_ghz_per_v.

The noise deck holds vctrl at the lock point through a wide rppd of a few ohms, whose own noise is negligible, with the filter's C1 on it as in lock. Two scaled copies of vbn and vbp outside the blocks give K_n v(vbn) + K_p v(vbp) in GHz as their difference, and .noise there is the ring's frequency noise S_f with the correlation of the two nodes kept. The gain from vctrl to frequency rolls off above about 3 MHz (the replica loop and vbp's RC), and this reading keeps the roll-off, as it would keep a pole placed on vbn. The same deck's gain from vctrl to that output at 10 kHz is printed as bias_kvco_ghz_per_v and should come near kvco_ghz_per_v.

The stage's bias points are the voltages of one ring stage over the last cycle of a short transient at the bench's own corner. The schematic stage is held at each point with its output on an ammeter, and the current noise is read through a controlled source. The floor at 1 GHz is taken as white, and the rest as flicker, which is one process modulated by the bias and so enters through the mean sensitivity (Γ_dc). The pumps conduct in lock for the pfd's reset pulse, the model's pfd_reset_delay_s in every reference cycle (8 % at typical). Every noise spectrum is checked for negative or non-numeric values, which the kit gives for a fully-on nfet_g5v0d10v5.

The divider's and the pfd's .noise points need care, because a DC point of a block with feedback or state leaves its output at a rail. The bench reads the first switching stage instead: the divider's clock buffer (ck − ckb) with its inputs at the ring's common level, the inverter at the clock input of each of the pfd's two clock gates with ref and div at its trip point (found by a DC sweep), and the outbuf's self-biased inverter. The later stages of each path are not in the figure.

Checks
------

The unit tests of the budget check each source's formula against an answer worked by hand and typed into the test, to a tolerance that a factor of 2 or 2π fails:

- a ring with white noise S_v at its control and gain K, whose L(f) is K² S_v / (2 f²), and its jitter over the band,
- a sinusoidal impulse sensitivity with white current noise at every node, whose L(f) is 6 Γ_rms² (i_n²/Δf) / (2 q_max² (2πf)²) (Hajimiri and Lee, A general theory of phase noise in electrical oscillators),
- a pump's white current noise passed for a known share d of the cycle, which scales its density by d, and its referral to the output by N 2π/I,
- an edge's white timing jitter over the Nyquist band of its rate,
- the sum of the sources in power, their shares and S_φ = 2L.

Missing, negative or non-numeric spectra, garbled or missing forced-bias runs and a source left out of the sum fail.

Figures
-------

The figures below are from own runs of ``make budget`` (``signoff sim signoff/allstow.toml budget`` at each corner) with the bench of commit 25de3c3, on the extracted vco and the other blocks' schematics. The impulse sensitivity, read at slow in band 0 with vctrl at 0.437 V, gives Γ_rms 0.48, Γ_dc −0.008 and q_max 47.2 fC, and the half kicks land within 5.2 % of half the full kicks' shift.

.. list-table:: Jitter by source (ps rms, 10 kHz to 40 MHz at 800 MHz; estimate)
   :header-rows: 1

   * - Source
     - typical
     - slow
     - fast
     - target
   * - ring
     - 3.88
     - 4.11
     - 3.71
     - 5
   * - pumps
     - 1.15
     - 1.68
     - 0.67
     - 3
   * - bias
     - 23.9
     - 32.5
     - 16.7
     - 3
   * - divider
     - 0.14
     - 0.16
     - 0.12
     - 2
   * - pfd
     - 0.06
     - 0.08
     - 0.05
     - 2
   * - outbuf
     - 0.14
     - 0.18
     - 0.12
     - 1
   * - sum
     - 24.2
     - 32.8
     - 17.1
     - 8 (stretch 6)
   * - bias share of the power (%)
     - 97.2
     - 98.2
     - 95.1
     -
   * - band, vctrl at lock (V)
     - 1, 0.479
     - 0, 0.437
     - 3, 0.522
     -
   * - pumps' conducting share (%)
     - 8.0
     - 10.7
     - 5.3
     -

In the clean-clone CI run of 6d702b1, whose divider has its reset gated by its enable, the budget bench gave 24.24 ps at typical and 17.10 ps at fast, as above, and 31.44 ps at slow (bias 31.13, ring 4.08, pumps 1.67). Every deck of the bench's loop fits holds the divider; which deck moved the slow figure from the own run's 32.8 ps was not traced. The sizing studies on the bias that the design failures record (The jitter estimate is three times its limit) scaled this slow term to about 13 and 10 ps for a larger amplifier and replica, not enough for the row.

The bench with the bias referred through K_n and K_p, and the impulse sensitivity at each corner's own lock band, has been run at slow only (own run of ``signoff sim signoff/allstow.toml budget --corner slow`` on the tree after 3e7f525, extracted vco and the other blocks' schematics). It gave 28.05 ps (bias 27.70, ring 4.08, pumps 1.67, divider, pfd and outbuf under 0.2 ps each), with K_n 1.75 GHz/V and K_p −1.43 GHz/V at vbn 0.600 V and vbp 0.449 V. The noise deck's gain from vctrl was 3.27 GHz/V at 10 kHz against the tuning's 3.29 GHz/V, and its power at 10 MHz was 0.43 of that. The bias term is 11 % below the CI run's, since the roll-off of that gain is now kept. The ring term is unchanged at slow, whose own band is band 0. The table above predates this method.

The phase noise by source at typical is in ``doc/img/phase_noise.png``, made by ``python3 -m allstow.budget_plot build/sim/budget-typical doc/img/phase_noise.png`` (the last step of ``make budget``). Above about 20 MHz the loop's ``|H|`` is small and the curves shaped by it carry the model's 1 ps steps of phase error, more than 25 dB below the sum there.

.. image:: img/phase_noise.png

The bias dominates. The replica amplifier's input pair (2 µm / 0.5 µm) and its mirror (1 µm / 0.5 µm) give 73 nV/√Hz at 1 MHz and 41 nV/√Hz at 10 MHz referred to vctrl, at typical, which K_vco (−3.50 GHz/V at the lock point) turns into L(f) of −88.6 dBc/Hz at 0.8 MHz. At frequencies well inside the loop the 1/f³ of its flicker is taken out by ``|1 − H|²``, and above the bandwidth its white part falls as 1/f². To reach 8 ps at slow with the ring and the pumps as they are, the bias must come down from 32.5 to about 6.6 ps, that is 4.9 times less noise voltage at vctrl. That needs about 24 times the amplifier's transconductance and device area, or a K_vco several times smaller. Both change the replica loop and the proportional path, so the loop must be sized again with them.

CPU
---

The own run at slow took 1210 s of CPU (cpu_s as the bench printed it) and 12.8 minutes of wall. The kicked transient took 596 s and runs beside the loop's fits (264 s). The search over every band at mid-window took 131 s and the lock band's three points 41 s. The states transient, the forced-bias runs, the noise decks and the pfd's edges took 177 s together. Every deck is simulated in the bench's own folder.
