Window, bands and bias for the jitter row
=========================================

The drawn vco misses the jitter row by three to four times (noise budget notes), and the plan's section on jitter and the band plan sets four targets for its redesign: K_vco at the worst lock point at most 2.2 GHz/V, the replica amplifier's noise at vctrl at most 20 nV/√Hz at 1 MHz and 15 nV/√Hz at 10 MHz, a pole on vbn between the loop's integral zero and its crossover, and a bandwidth toward the top of 5 to 8 MHz. We sized the window, the ring, the bands, both pumps and the amplifier for those targets on the schematic before the vco is redrawn. None of it is in the product yet, and the drawn vco, its layout and every bench are unchanged.

Every figure here comes from own study runs on the schematic at the limits' corners (typical tt 1.2 V 27 °C, slow ss 1.14 V 105 °C with wcs passives, fast ff 1.26 V −40 °C with bcs passives), with fixed seeds and one thread an ngspice run. The study decks are not kept in the project. No figure is from an extracted layout of the new sizes or from the model.

Loads on the schematic ring
---------------------------

Each ring node carries 30 fF of wiring, and each switched plate 0.028 fF/µm² of its area plus 1.6 fF to vss, since the plates' wiring to vss loads a node while its switch is off. The fixture is the ring bench's (outbuf into 200 fF, the divider, both pumps off, C2, 6 fF of top-level wiring on outp and outn). With today's sizes this schematic runs within 0.8 %, 1.0 % and 1.8 % of the drawn vco's extraction at slow, typical and fast, over bands 0, 3 and 7 at 0.15, 0.25, 0.36 and 0.48 of vdd. A flat 33 fF a node ran band 0 about 6 % fast.

Window
------

The window's bottom is a design constant, 0.21 of vdd (0.239, 0.252 and 0.265 V at slow, typical and fast). It is the lowest vctrl that both of these hold at slow, 105 °C, 1.14 V:

- The ring's NMOS side. The low level of a stage's output is vctrl, and the tail node sits below it, so the bottom is where the tail node's least voltage over a cycle meets the tail's saturation voltage. Today's ring holds only to about 0.46 V. A pair four times wider and a tail 16 times wider at 0.26 µm hold to 0.232 V. Wider devices gain a few mV each, since the tail's saturation voltage flattens near 0.165 V in weak inversion and the pair's gate-source voltage stays at 0.45 to 0.48 V.
- The integral pump's sink. Today's sink holds its current within 2 % only to 0.39 V, since its 0.3 µm switch drops 0.15 V and leaves the cascode in triode. The resized pump below holds to 0.194 V.

The top is 0.32 of vdd (0.365, 0.384 and 0.403 V). It is set by the band plan at slow, so that the search leaves room at a band's ends for the held band's drift.

K_vco
-----

Every band is a line f = k_band (vdd − vctrl − V_T), so at a lock frequency f0 K_vco = f0 / V_ov whatever the band. The range row ties K_vco at slow to the window's bottom. Band 0 must reach 0.97 GHz (10 % beyond the limit) at the bottom, where the overdrive is 0.39 V, so a lock at 800 MHz in band 0 gives about 2.5 GHz/V whatever the top. K_vco at most 2.2 GHz/V at slow would need a bottom near 0.19 V, which neither the ring's NMOS side nor the sink holds with these devices.

.. list-table:: K_vco at the lock point that the search picks, and at the worst lock point it can leave (GHz/V, thermometer bands, window 0.21 to 0.32 of vdd)
   :header-rows: 1

   * - corner
     - N = 4
     - N = 5
     - N = 6
   * - slow
     - 1.83 (worst 1.89)
     - 2.18 (2.30)
     - 2.53 (2.68)
   * - typical
     - 1.76 (1.81)
     - 2.13 (2.24)
     - 2.50 (2.63)
   * - fast
     - 1.53 (1.73)
     - 1.85 (2.06)
     - 2.18 (2.43)

The target is met at N = 4 and missed at 800 MHz by 10 to 22 %. The drawn vco gives 3.53, 3.29 and 3.48 GHz/V at typical, slow and fast (budget bench of the clean-clone CI run of 42dcce5, extracted).

Ring
----

.. list-table::
   :header-rows: 1

   * - device
     - drawn
     - study
     - reason
   * - loads MLN, MDN, MLP, MDP
     - 12 µm / 0.26 µm
     - 8.64 µm / 0.26 µm
     - less load capacitance for the range at slow with the pair's larger gate
   * - pair MA, MB
     - 6 µm / 0.26 µm
     - 34.56 µm / 0.26 µm
     - four times the load, so the on side drops little below vctrl
   * - tail MT
     - 13.2 µm / 0.5 µm
     - 152 µm / 0.26 µm
     - in saturation under a low level of 0.232 V at slow, 105 °C
   * - replica
     - half a stage
     - half a stage
     -
   * - vbp drive
     - 2.5 stages
     - 2.5 stages
     -

The vco (ring, replica and vbp drive) draws 2.58, 3.87 and 6.68 mA at the 800 MHz lock point at slow, typical and fast, against 2.43 mA at typical today. About 240 µm² of tail gate then sits on vbn, which adds to the pole there.

Bands
-----

Seven cap_cmim of geometric size on every ring node, switched in a thermometer code decoded from band[2:0], keep eight bands and the three-bit search with steps close to equal. Binary weights make the first step the largest, and three unequal weights still leave 1.34.

.. list-table:: Capacitors on each ring node (498 fF switched in all, typical)
   :header-rows: 1

   * - line
     - cap_cmim w = l
     - capacitance
     - switch (NMOS, L = 0.13 µm)
   * - t1
     - 5.07 µm
     - 39.4 fF
     - 2.34 µm
   * - t2
     - 5.52 µm
     - 46.6 fF
     - 2.77 µm
   * - t3
     - 6.03 µm
     - 55.5 fF
     - 3.30 µm
   * - t4
     - 6.60 µm
     - 66.4 fF
     - 3.95 µm
   * - t5
     - 7.23 µm
     - 79.6 fF
     - 4.73 µm
   * - t6
     - 7.93 µm
     - 95.6 fF
     - 5.68 µm
   * - t7
     - 8.71 µm
     - 115.2 fF
     - 6.85 µm

Band k switches in t1 to tk. The switches are scaled to their capacitors as today (0.0594 µm a fF), with today's plate holders.

.. list-table:: Window 0.21 to 0.32 of vdd
   :header-rows: 1

   * - plan, corner
     - f_max, band 0 at the bottom (GHz)
     - f_min, band 7 at the top (GHz)
     - steps at mid-window
     - least overlap (%)
     - search margin at the bottom / top (%)
   * - thermometer, slow
     - 0.985
     - 0.167
     - 1.204 to 1.219
     - 57.5
     - 8.1 / 9.9
   * - thermometer, typical
     - 1.376
     - 0.255
     - 1.181 to 1.211
     - 60.2
     - 8.9 / 10.5
   * - thermometer, fast
     - 1.985
     - 0.422
     - 1.152 to 1.201
     - 59.1
     - 8.2 / 10.2
   * - binary, slow
     - 1.049
     - 0.167
     - 1.123 to 1.411
     - 15.8
     - −0.9 / 3.3
   * - unequal, slow
     - 1.043
     - 0.167
     - 1.100 to 1.344
     - 30.3
     - 2.2 / 5.5

The range holds with 10 % beyond each end (0.985 GHz at slow against 0.97, 0.422 GHz at fast against 0.43). The search margin is the least frequency headroom between the kept band's lock point and that band's end, from the logic's search run on each corner's tables over a continuum of targets, with the preset ±4.3 mV off mid-window and counts rounded both ways, so one count and the preset's error are inside it. Binary weights at slow can keep a band that never reaches its target.

The overlap is sized from the held band's drift. From −40 °C to 105 °C at a fixed vctrl a band moves as follows.

.. list-table::
   :header-rows: 1

   * - process, supply
     - at the bottom
     - at the top
   * - ss, 1.14 V
     - −2.0 % (band 0) to +5.1 % (band 7)
     - +11.2 % (band 0) to +19.9 % (band 7)
   * - ff, 1.26 V
     - −9.9 % (band 0) to −3.5 % (band 7)
     - −2.9 % (band 0) to +4.6 % (band 7)

The bands that lock at fast (4 to 7) lose 3.5 to 6 % at the bottom when warm, which the 8.1 % margin covers. The span rule S ≥ (r − O)/(1 − O) with a span of about 1.5 and a step of about 1.22 then gives the overlap of 57 to 60 %. At the top the slow process gains 11 to 17 % in bands 0 to 3 when warm, more than the 9.9 % margin, so a lock held at −40 °C near the top rises above it on a warm wake, by about 4 mV in band 0 and up to 17 mV in band 3. No device limit lies there, and K_vco is a little higher. The drift relock must be judged with the lock point near both ends of the held band once these bands are built.

The decoder's lines are t_k = (band ≥ k): t1 = b0 | b1 | b2, t2 = b1 | b2, t3 = b2 | (b1 & b0), t4 = b2, t5 = b2 & (b1 | b0), t6 = b2 & b1, t7 = b2 & b1 & b0. We put it inside the vco, from about 30 transistors drawn with the kit's generators (about 150 µm²), so that band[2:0] stays the vco's port and the logic, the registers, the fits, the model and the top level are unchanged. The lines are static outside the search, which counts only after its settling cycles, so a glitch while the code changes costs nothing.

Pumps
-----

Both pumps keep their topology and carry 1.5 times their current as K_vco falls: cp_integ 12 µA in nine slices, cp_prop 85 µA in eleven, each follower scaled with its pump (cp_prop's to 287 µA). The sinks are widened to near weak inversion, and their cascode bias is lowered to match.

.. list-table::
   :header-rows: 1

   * - cell, device
     - drawn
     - study
     - reason
   * - cp_integ XMNO, XMNR
     - 1 µm / 1 µm
     - 16 µm / 1 µm, 4 fingers
     - V* of 0.13 V at slow in place of 0.31 V
   * - cp_integ XMNC, XMNRC
     - 2 µm / 0.5 µm
     - 32 µm / 0.5 µm, 8 fingers
     - cascode near weak inversion, about 0.1 V across it
   * - cp_integ XRSB
     - 45 µm
     - 20 µm
     - the sink's drain at about 0.14 V at slow
   * - cp_integ XMNSW, XMNSX
     - 0.3 µm
     - 1.2 µm
     - 11 mV across the switch at 0.15 V, slow
   * - cp_integ follower (XMFT, XMFA, XMFB, XMFLA, XMFLB)
     - 18 fingers, 8 µm, 2 µm / 1 µm
     - 27 fingers, 12 µm, 12 µm / 1 µm
     - 1.5 times the tail at the same density, the dummy's sink saturated to 0.11 V
   * - prop_unit XMNR, XMNO
     - 1.5 µm / 1 µm
     - 21 µm / 1 µm and 20.88 µm / 1 µm, 6 fingers
     - low V*, and MNO 0.57 % narrower to split the pair error between the window's ends
   * - prop_unit XMNC, XMNRC, XRS
     - 3 µm / 0.5 µm, 46 µm
     - 21 µm / 0.5 µm, 30 µm
     - as cp_integ
   * - cp_prop XMNSW, XMNSX / XMPSW, XMPSX
     - 2.75 µm / 5.5 µm
     - 4 µm / 8.25 µm
     - 22 mV across the switch at 0.15 V, slow
   * - cp_prop xupdrv, xupdly, xdndly
     - sg13g2_inv_1
     - sg13g2_inv_2
     - a shorter overlap of the make-before-break switches: the up charge at 300 ps rises from 0.905 to 0.962 of I·w at slow
   * - cp_prop follower
     - 72 fingers, 60 µm, 16 µm / 1 µm
     - 108 fingers, 90 µm, 140 µm / 1 µm
     - 287 µA, the dummy's sink saturated to 0.09 V

.. list-table:: Pump rows over 0.15 to 0.40 V (DC) and 0.15 to 0.50 V (pulses)
   :header-rows: 1

   * - figure
     - typical
     - slow
     - fast
   * - mid-window current, integral / proportional (µA)
     - 11.94 / 84.62
     - 11.46 / 81.15
     - 12.55 / 88.95
   * - worst current error, integral / proportional (%)
     - 1.96 / 2.61
     - 8.46 / 9.30
     - 6.37 / 5.77
   * - worst up/down match, integral / proportional (%)
     - 3.03 / 1.86
     - 3.28 / 4.37
     - 3.04 / 1.61
   * - proportional pump's pulse rows held from (V)
     - 0.17
     - 0.19
     - 0.15
   * - worst charge / pairs / dummy where held
     - 6.19 % / 9.46 % / 37.4 mV
     - 8.21 % / 8.86 % / 37.7 mV
     - 8.21 % / 9.47 % / 35.1 mV
   * - supply current, integral / proportional (µA)
     - 161 / 547
     - 155 / 525
     - 168 / 574

Every pump row holds over the window (0.239 V and up at slow), with 0.5 to 1.5 % of margin on the current and pair rows at slow and fast. Mismatch was not run. The current noise per ampere at 0.27 V is lower than today's at every corner (integral 321 against 384, proportional 117 against 141, in 10⁻⁹/√Hz at 1 MHz at typical). The pumps take 0.18 mW more at typical. With vbn up and the pumps disabled the outputs leak 22, 142 and 2.3 nA at typical, slow and fast, against 1.2, 5.8 and 0.15 nA today, and in standby cp_integ puts 1.3 to 2.3 nA on vctrl at fast, 105 °C, 1.14 V, against 0.22 to 0.36 nA. The hold bench's droop is unchanged at 1.78 mV fast and hot and 1.15 mV slow, against 10 mV.

Replica amplifier and the pole on vbn
-------------------------------------

The drawn amplifier cannot serve the lower window. Its pair sits on vctrl with its tail in triode at today's window, and its output device has its drain on vbn (0.45 to 1.2 V) and its gate on vctrl. The study amplifier folds a PMOS pair into NMOS sinks, so that the pair's drains sit at 0.18 to 0.25 V and every device stays in saturation for vctrl from 0.15 to 0.40 V at every corner. Its bias comes from a diode and an rppd of about 24 kΩ, not from vbn.

.. list-table::
   :header-rows: 1

   * - device
     - size (W / L, fingers)
     - reason
   * - XMOA, XMOB, PMOS pair
     - 120 µm / 1 µm, 12
     - gate area for flicker, gm 0.84 to 1.54 mS for white noise
   * - XMOT, PMOS tail
     - 128 µm / 0.5 µm, 16
     - 145 to 239 µA, in saturation at 0.40 V at slow
   * - XMOSA, XMOSB, NMOS fold sinks
     - 160 µm / 2 µm, 32
     - low flicker, saturation voltage 0.12 to 0.17 V
   * - XMOCA, XMOCB, NMOS cascodes
     - 10 µm / 0.5 µm, 2
     - little capacitance on the fold nodes
   * - XMOPA, XMOPB, PMOS output mirror
     - 24 µm / 1 µm, 4
     - 14 to 21 µA, a small share of the noise

The pole is an rppd of about 1 kΩ and a cap_cmim of about 20 pF after the amplifier, with 12 pF on the amplifier's output for the replica loop. The replica's tail stays on the amplifier's output, and the ring's tails, the vbp drive and both pumps move to the filtered vbn, so vbp carries the pole as well. A capacitor that sets the replica loop's own bandwidth would follow the replica's gain, which moves 15 to 1 over the window (0.79 to 2.88 MHz at typical with 40 pF), and would need tens of pF.

.. list-table:: Noise referred to vctrl (nV/√Hz), worst over the points where the replica regulates
   :header-rows: 1

   * - figure
     - typical
     - slow
     - fast
   * - amplifier alone at 0.1 / 1 / 10 MHz
     - 16.4 / 10.3 / 9.5
     - 19.4 / 12.9 / 12.3
     - 13.6 / 8.1 / 7.4
   * - whole bias at 1 / 10 MHz, no pole
     - 39.1 / 18.6
     - 42.5 / 22.7
     - 36.2 / 15.6
   * - whole bias at 1 / 10 MHz, with the pole
     - 38.2 / 5.7
     - 39.5 / 5.0
     - 36.4 / 6.5
   * - pole (MHz)
     - 0.60 to 2.70
     - 0.62 to 1.98
     - 0.79 to 3.62
   * - replica loop's least phase margin
     - 74°
     - 93°
     - 61°
   * - vbn within 1 % of its end after en
     - 0.29 to 0.74 µs
     - 0.40 to 0.85 µs
     - 0.22 to 0.73 µs
   * - supply current over the drawn amplifier
     - 263 µA
     - 217 µA
     - 324 µA

The amplifier alone meets its targets at every corner (at most 12.9 nV/√Hz at 1 MHz and 12.3 at 10 MHz, at slow). The whole bias does not, because the replica's own loads (XMLR and XMDR, 6 µm / 0.26 µm) put up to 24 nV/√Hz each of flicker on vctrl at slow. Bringing 39 nV/√Hz down to 15 at 1 MHz by size alone would take about seven times the replica, 1.1 to 3.3 mA more. With XMLR's gate on the replica's output in place of vbp, the replica's share fell from 33.3 to 18.6 nV/√Hz at 1 MHz (fast, 0.40 V), since the replica loop then no longer amplifies its own noise through the vbp drive, and the pole became the filter's own RC. That changes how the replica answers a kick on vbp, which the model fits, so it belongs to the ring's redesign.

These runs used the drawn ring, which regulates only from 0.28 to 0.40 V of vctrl (its replica tail is in triode below), and a stand-in ring with an NMOS side four times wider, which reaches 0.15 V. The pole falls below the loop's 0.85 MHz integral zero where the replica's tail is deep in triode (0.60 to 0.84 MHz on the drawn ring at 0.28 to 0.30 V), so the ring's NMOS side must be widened as above before the pole holds over the window.

Settling misses the bias budgets of the plan (0.5 µs at cold start, 0.2 µs at relock), since a first-order pole at 2 MHz alone needs 0.37 µs to settle within 1 % from zero. A pass gate that holds the filter's capacitor through standby relocks the bias in 0.11, 0.17 and 0.10 µs at typical, slow and fast after 3 µs of standby, but it leaks about 0.5 mV/µs at 105 °C, about 50 mV over 100 µs, so it must be redesigned before it is drawn.

What is left
------------

- The budget has not been recomputed on these sizes with the budget bench, since the window, the bands and the pumps are not yet in the fits and the benches.
- K_vco at 800 MHz stays 10 to 22 % over its target (design failures, K_vco of 2.2 GHz/V is out of this ring's reach at 800 MHz), and the whole bias stays about twice its noise target at 1 MHz until the replica is redesigned, so the jitter row's margin must come from the replica, the pole and the loop's bandwidth.
- Mismatch, the extracted layout, the loop and the drift relock were not run on any of these sizes.
