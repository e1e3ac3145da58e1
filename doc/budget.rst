Noise budget
============

The jitter row of the specification is judged on an estimate, since ngspice has no periodic noise analysis and its devices are silent in transient. ``allstow.budget`` (the ``budget`` bench, ``make budget`` for the three corners) builds it from simulated sensitivities and device noise at 800 MHz, N = 6, in the band that calibration picks at the corner with vctrl at its lock point, and integrates it from 10 kHz to 40 MHz. Every source is a phase noise density at the output, and the jitter is

    σ_t = sqrt( ∫ S_φ(f) df ) / (2π f0),  with S_φ = 2 L(f) and f0 = 800 MHz,

summed in power over the six sources. Between the points of a spectrum the integral takes a power law, so a flat or a 1/f² segment is integrated exactly.

Loop at the corner
------------------

The bench finds the band and the lock point as calibration does. Every band is run at mid-window (0.42 of vdd), as two decks side by side (bands 0, 2, 4, 6 and 1, 3, 5, 7), and the band whose divided count over 256 reference cycles comes nearest 256 is taken. That band alone is then run at the window's three points (0.36, 0.42 and 0.48 of vdd), and vctrl at its lock point is found on them. These are the tuning sweep's decks, cut to the bands that the choice needs (11 transients in place of 24). The slope of the band's tuning at the lock point is printed as kvco_ghz_per_v, as a magnitude. The proportional gain and the pump currents are fitted at the lock point as the loop bench fits them. The closed-loop response H(f), from the reference to the divided clock, is the DTFT of the impulse response of the model's locked 200 ps phase step, read against an unstepped run from the same start. The pumps' branches split the loop gain as the analytic loop of ``allstow.sizing`` does.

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

The impulse sensitivity comes from one transient at the bench's own corner, in its lock band and at its lock vctrl, because the band's capacitors set the node's capacitance (the nodes of band 1 at typical and band 3 at fast carry about 1.3 and 2.1 times that of band 0 at slow). The vco is the extracted one, loaded as in the ring bench. Thirty triangular kicks of 10 ps into outp are read against an unkicked twin in the same deck. Twenty-four of them carry 2 fC at phases spread over the cycle, and six carry 1 fC, each judged against the full kicks at its own phase, so that a kick that is not small fails the bench (more than 20 % off half the shift). A kick's shift is the change of the kicked run's lag on the twin over the four edges before it and the four before the next kick. The kicks come 20 ns apart, since the ring's half-width pairs take longer than 10 ns to restore the swing (at typical a half kick was 29 % off with 10 ns and 4.2 % with 20 ns, own runs). The node's capacitance comes from its voltage step at the kick's end, and q_max is that capacitance times the node's peak-to-peak swing. The kicked transient is the bench's longest deck, so it runs beside the loop's fits, and the bench runs at most three ngspice processes.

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

We hold each source to a share of the stretch row at every corner: the ring 4.5 ps, the bias 3 ps (4 at most), the pumps 2 ps and the divider, pfd and outbuf 1 ps together. They add in power to 5.85 ps, or 6.42 ps with the bias at 4. The figures below are from the clean-clone CI run of becd947 (the budget bench at each corner, extracted vco and the other blocks' schematics, estimate), with the bias referred through K_n and K_p and the impulse sensitivity at each corner's own lock band. The half kicks landed within 4.2 to 14.7 % of half the full kicks' shift.

.. list-table:: Jitter by source (ps rms, 10 kHz to 40 MHz at 800 MHz; estimate)
   :header-rows: 1

   * - Source
     - typical
     - slow
     - fast
     - share of the budget
   * - ring
     - 2.95
     - 4.35
     - 1.85
     - 4.5
   * - pumps
     - 1.20
     - 1.83
     - 0.68
     - 2
   * - bias
     - 21.61
     - 30.44
     - 15.28
     - 3 (at most 4)
   * - divider
     - 0.68
     - 0.60
     - 0.78
     - 1 with pfd and outbuf
   * - pfd
     - 0.06
     - 0.08
     - 0.05
     -
   * - outbuf
     - 0.14
     - 0.18
     - 0.12
     -
   * - sum
     - 21.83
     - 28.05
     - 16.61
     - 5.85 (row 8, stretch 6)
   * - bias share of the power (%)
     - 97.9
     - 97.5
     - 98.4
     -
   * - band, vctrl at lock (V)
     - 1, 0.479
     - 0, 0.438
     - 3, 0.522
     -
   * - K_vco at lock, K_n, K_p (GHz/V)
     - 3.53, 2.40, −1.17
     - 3.29, 1.75, −1.43
     - 3.48, 2.64, −1.00
     -
   * - Γ_rms, q_max (fC)
     - 0.41, 52.0
     - 0.48, 47.2
     - 0.41, 75.4
     -
   * - pumps' conducting share (%)
     - 8.0
     - 10.7
     - 5.3
     -

The sum is 21.85, 30.81 and 15.43 ps at typical, slow and fast. The divider's share grew with its two added gain stages, and the resized ring (design failures, Band 0 missed 0.88 GHz) moved the sum by −0.1, +9.7 and +1.5 % against the CI run of 7faf8ce, mostly through the bias term at slow, where band 0's lock point rose from 0.438 to 0.460 V.

In the clean-clone CI run of 42dcce5, against that of 6d702b1 (24.24, 31.44 and 17.10 ps, the bias taken with the DC K_vco and every corner's ring from slow's band 0), the bias term fell 10 to 11 % at every corner, since the roll-off of the gain from vctrl to frequency above about 3 MHz is now kept (its power at 10 MHz is 0.43 of its DC value at slow). The ring term fell from 3.88 to 2.93 ps at typical and from 3.71 to 1.96 ps at fast, where the lock bands' larger capacitors lower the impulse sensitivity per charge. Each noise deck's gain from vctrl at 10 kHz (3.45, 3.27 and 3.33 GHz/V) lands within 4.5 % of the tuning's slope at the lock point. The ring, pumps and edges sit inside their shares at every corner. The bias is five to ten times its share.

The phase noise by source at typical is in ``doc/img/phase_noise.png``, made by ``python3 -m allstow.budget_plot`` from the typical budget bench's folder of the clean-clone CI run of becd947 (``make budget`` ends with the same step on its own runs). Above about 20 MHz the loop's ``|H|`` is small and the curves shaped by it carry the model's 1 ps steps of phase error, more than 25 dB below the sum there.

.. image:: img/phase_noise.png

The bias dominates. The replica amplifier's input pair (2 µm / 0.5 µm) and its mirror (1 µm / 0.5 µm) give 73 nV/√Hz at 1 MHz and 41 nV/√Hz at 10 MHz referred to vctrl at typical, and K_vco of 3.4 to 3.6 GHz/V turns that into frequency noise. At frequencies well inside the loop the 1/f³ of its flicker is taken out by ``|1 − H|²``, and above the bandwidth its white part falls as 1/f². The redesign that cuts both factors is sized on the schematic in the window, bands and bias notes; it is not built yet.

CPU
---

In the clean-clone CI run of becd947 the bench took 2304, 2309 and 2276 s of CPU at typical, slow and fast (cpu_s as the bench printed it). The kicked transient, with its kicks 20 ns apart, took 1440 to 1472 s of it and runs beside the loop's fits. The search over every band at mid-window, as two decks, took 136 to 226 s and the lock band's three points 43 to 48 s. Its fits and decks are niced, so beside the transistor loops the bench took 48 to 50 minutes of wall in that run. Every deck is simulated in the bench's own folder.
