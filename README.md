# Allstow

Allstow is the clock PLL of a DDR3 PHY in IHP SG13G2 1.2 V CMOS. From a 133.33 MHz reference it makes the 533.3, 666.7 and 800 MHz interface clocks (N = 4, 5, 6). It is a self-biased ring PLL: a three-stage symmetric-load ring with replica bias, eight bands of switched cap_cmim, and a second charge pump into the replica-bias output in place of a filter resistor. The logic calibrates the band, detects lock, holds the control voltage in standby and relocks on wake.

```
                 +--------------------------------------------------------------+
 ref --[buf]--+->| pfd |--up/dn-->| cp_integ |--> vctrl --+-- loop_filter (C1, hold, preset)
              |  |     |--up/dn-->| cp_prop  |--> vbp  ---+-- C2
              |  |  ^  |                                    |
              |  |  |  +-- late                             v
              |  |  +--- div --| divider (CML /4 /5 /6) |<-- vco (replica bias, 3 stages, 8 bands)
              |  |                                           |
              |  |                          clk_out <--| outbuf |<--+
              |  +--------------------------------------------------------------+
              |        ^ band, nsel, enables, hold, preset, div_rst (kit buffers)
              v        |
          allstow_ctrl (SystemVerilog, clocked by the reference): sequencer, band search,
          lock and loss of lock, standby controller, registers
```

## Results

"Extracted" means that the vco is Magic's extraction of its drawn layout (capacitance only) and every other block its xschem netlist with the kit's junction areas and estimated wire loads; every bench that holds the vco simulates it so. "Schematic" means xschem netlists alone. "Model" means the real-number SystemVerilog model fitted to block simulations at that corner, the vco's extracted. The figures below come from `signoff run` in a clean-clone run of `.ci/run` with an empty HOME at commit becd947 (2026-12-26), alone on the machine, read from each bench's log; the crossings of signoff/ring.toml come from the same run. The loop steps, the standby figure and the logic's power name their own runs, and the plots name theirs. The runs are deterministic, with fixed mismatch seeds.

| figure | typical | slow | fast | limit | run, source |
|---|---|---|---|---|---|
| lock on transistors at 800 MHz | locked | locked | locked | locked (lock_typical, lock_corners) | loop bench, extracted |
| release latency of the divider, taken off by the reference's phase (ns) | 1.40 | 1.83 | 1.26 | | loop bench, extracted |
| drift of the phase error over the quiet stretch before the step (ps a cycle) | 0.16 | 0.24 | 0.13 | under 0.5 before the step (plan) | loop bench, extracted |
| static phase offset, quiet stretch / after the step's settling on the integral tail (ps) | −3.1 / 13.3 | 0.6 / 19.1 | 4.3 / 15.0 | at most 50 (own row, on the second) | loop bench, extracted |
| settled after the 300 ps phase step (µs) | 0.14 | 0.16 | 0.14 | | loop bench, extracted |
| largest model error, phase step / frequency step (% of the first error / of the largest move) | 1.4 / 3.4 | 1.3 / 5.1 | 3.1 / 4.3 | at most 20 (model_agreement) | loop bench, model against extracted |
| linear bandwidth / peaking from the 300 ps step, transistors against model (MHz / dB) | 7.13 / 0.55 against 6.95 / 0.64 | 5.85 / 0.41 against 5.77 / 0.60 | 8.67 / 0.68 against 8.49 / 0.72 | | loop bench, extracted and model |
| difference of the model's linear bandwidth from the transistors' (%) | 2.4 | 1.3 | 2.0 | at most 10 (model_bandwidth, own) | loop bench, model against extracted |
| reference spur at f0 ± 133.33 MHz (dBc) | −64.2 | −73.9 | −63.2 | at most −30 at slow (spur) | loop bench, extracted |
| CPU time of the loop with its fits (s) | 2808 | 2475 | 3479 | 1800 (stretch) | loop bench, extracted |
| pump current error / up-down match (%), integral, 7.8 µA | 1.6 / 0.6 | 5.0 / 2.2 | 7.3 / 1.2 | 10 / 5 (own) | pump bench, schematic |
| pump current error / up-down match (%), proportional, 56 µA | 1.4 / 0.7 | 3.9 / 0.5 | 7.0 / 1.2 | 10 / 5 (own) | pump bench, schematic |
| proportional pump: charge against current times width, isolated / overlapping pairs (%) | 1.1 / 2.6 | 6.4 / 2.2 | 2.0 / 4.3 | 10 / 10 (own) | pump pulse bench, schematic |
| proportional pump: dummy node's excursion over ten one-sided cycles (mV) | 24.6 | 23.1 | 27.3 | 50 (own) | pump pulse bench, schematic |
| vbp drive resistance (kohm) | 1.06 | 1.26 | 0.88 | 0.7 to 1.5 (own) | vbp bench, extracted |
| C1 (60 pF) droop over 100 µs of hold (mV) | 0.03 | 1.14 | 0.06 | 10 (own) | hold bench, schematic |
| output duty at 800 MHz, 12 mismatch samples (%) | 48.76 to 50.26 | 48.83 to 50.62 | 48.91 to 50.28 | 47 to 53 | duty bench, extracted |
| output buffer duty, no mismatch (%) | 49.86 | 50.53 | 49.66 | 48 to 52 (own) | outbuf bench, schematic |
| divider supply current in standby, en low and rst high (µA) | 0.021 | 0.115 | 0.004 | at most 4 (own) | divider bench, schematic |
| divider counts 4, 5 and 6 exactly: stand-in from 0.1 GHz up to (GHz) / ring in every search point down to (GHz) | 2.6 / 0.176 | 2.2 / 0.111 | 3.0 / 0.316 | from 0.1 to 1.1 times the ring's highest; every search point (divider_counts, divider_search_counts, own) | divider and divider search benches, schematic divider on the extracted ring |
| output buffer standby current (µA) | 0.004 | 0.012 | 0.004 | at most 1 (own) | outbuf bench, schematic |
| logic bench failures / cases / unknown outputs after reset | 0 / 59 / 0 | | | 0 / at least 8 / 0 | logic bench, model around the RTL |
| routed logic: worst setup / hold slack over the slow and fast corners, 5 % derate (ns); violations left by the router | 0.162 / 0.053; 0 | | | at least 0 / at least 0; 0 (setup_slack, hold_slack, route_clean) | flow bench, routed logic (stock OpenROAD flow) |
| integrated jitter, 10 kHz to 40 MHz at 800 MHz (ps), estimate | 21.9 | 30.8 | 15.4 | at most 8, stretch 6 (jitter): not met | budget bench, extracted vco and block schematics, estimate |
| of which the replica bias / ring / pumps (ps) | 21.6 / 2.9 / 1.2 | 30.4 / 4.3 / 1.8 | 15.3 / 1.9 / 0.7 | 3 (at most 4) / 4.5 / 2, the budget's shares | budget bench, estimate |
| K_vco at the lock point, budget bench / loop bench (GHz/V) | 3.58 / 3.58 | 3.47 / 3.46 | 3.38 / 3.38 | 2.2 (plan's target for the redesign) | budget and loop benches, extracted |
| analog supply power in lock at 800 MHz, clk_out into 200 fF (mW) | 6.90 | 4.89 | 10.18 | 16 with the logic (power): the logic's part is not in CI | loop bench, extracted |
| the logic's supply power in lock, gate-level run (mW) | 0.858 | | | with the analog part, 16 (power): 7.76 in all at typical | own run of make logic-power at 620942b, kit cells on transistors |
| analog supply power in standby (µW) | 19.65 | | | 100 with the logic (standby_power): the logic's part is not measured | own run by hand of the standby bench at 6d702b1, sequencer's entry from a case file, extracted |
| vbp drive's supply current at its DC point (µA) | 853 | 556 | 1419 | | vbp bench, extracted |

| figure, N = 4 / 5 / 6 and both step signs (range over them) | typical | slow | fast | limit | run, source |
|---|---|---|---|---|---|
| closed-loop bandwidth (MHz) | 6.89 to 7.29 | 5.66 to 5.95 | 8.49 to 9.41 | 4 to 10 | model bench, model |
| peaking (dB) | 0.81 to 0.94 | 0.82 to 1.01 | 0.76 to 0.81 | at most 1.5 | model bench, model |
| cold start with band search to lock (µs) | 7.74 to 9.78 | 9.99 to 13.30 | 7.30 to 7.65 | at most 15 | model bench, model around the RTL |
| relock after 100 µs of standby (µs) | 0.52 to 0.53 | 0.52 | 0.52 | at most 1.5 (stretch 0.75) | model bench, model around the RTL |
| relock after a temperature drift, −40 °C to 105 °C and back (µs) | 1.08 to 1.37 | 1.21 to 1.77 | 0.67 to 0.95 | at most 2 (own) | drift bench, model around the RTL |

| ring figure | typical | slow | fast | limit | run, source |
|---|---|---|---|---|---|
| highest frequency, band 0 at V_lo, with outbuf, divider and top-level loads (GHz) | 1.422 | 0.973 | 2.180 | at least 0.88 | ring bench, extracted |
| lowest frequency, band 7 at V_hi (GHz) | 0.176 | 0.111 | 0.316 | at most 0.48 | ring bench, extracted |
| least band overlap (%) | 54.10 | 48.83 | 55.53 | at least 10 | ring bench, extracted |
| band 0 at V_lo over the crossings of 1.14 and 1.26 V with −40 and 105 °C, kit capacitors as loads (GHz) | 1.256 to 1.737 | 0.916 to 1.342 | 1.650 to 2.231 | at least 0.88 (range_high) | ring bench of signoff/ring.toml, extracted |

The drawn ring (doc/layout.rst) passes the kit's KLayout DRC and netgen LVS in signoff/ring.toml, with 30.9 to 33.9 fF of extracted wiring on each ring node; its planted open band switch is caught by LVS. The pump, pump pulse, hold and output buffer benches hold no vco, so their rows are of schematics alone. The model bench takes the pump currents at mid-window, below the slow corner's lock point, so its slow bandwidth reads under the transistors' (loop design notes, Sizing).

### Loop steps on transistors

`make loop-steps` runs the transistor loop from its start in lock three times side by side, unstepped and with the reference 300 ps late (+S) and early (−S), and reads each sign against the unstepped run, cycle by cycle. The model is run from the same measured state beside it. The runs are own runs of `make loop-steps`, not part of CI: slow (with S/2) and typical at commit becd947, the version of the CI run above; fast at commit a90b39a, before the divider's reset gating (which acts only before the release), its two added gain stages (0.12 to 0.17 ns more latency) and the ring's resize, so the fast rows are of an earlier design (signoff/pending, loop-steps-divider). Figures are bandwidth (MHz) and peaking (dB), transistors and then the model from the same state, with their difference.

| corner, N | +S (300 ps late) | −S (300 ps early) | S/2 (150 ps late) | half the sum of both signs, peak (ps) | limit |
|---|---|---|---|---|---|
| slow, N = 6 (becd947) | 5.94 / 0.57, model 5.82 / 0.57 (2.2 %) | 6.01 / 0.52, model 5.83 / 0.61 (3.1 %) | 5.91 / 0.56, model 5.89 / 0.60 (0.3 %) | −2.4 | 4 to 10 MHz, 1.5 dB; model within 10 % |
| typical, N = 6 (becd947) | 7.23 / 0.73, model 6.99 / 0.65 (3.3 %) | 7.16 / 0.57, model 7.22 / 0.68 (0.8 %) | | 2.5 | |
| fast, N = 6 (a90b39a) | 8.54 / 0.77, model 8.13 / 0.77 (4.8 %) | 8.64 / 0.90, model 8.67 / 0.81 (0.3 %) | | −2.3 | |
| fast, N = 4 (a90b39a) | 8.57 / 0.81, model 8.36 / 0.75 (2.4 %) | 8.94 / 0.87, model 8.83 / 0.83 (1.2 %) | | −3.8 | |

On this version the worse sign is 7.23 MHz and 0.73 dB at typical and 5.94 MHz at slow, 49 % above its floor, and the model is within 3.3 % of the transistors for either sign. At slow the two signs differ by 1.1 % and half the step reads within 0.7 % of the whole one, so the step is linear, and half the sum of the two signs stays within 2.5 ps, so no transient is shared by the stepped runs. In the earlier design's runs at fast the worse sign was 8.94 MHz and 0.87 dB at N = 4, 11 % inside the bandwidth limit; the model bench gives 8.49 to 9.41 MHz for both signs at N = 4 to 6 at fast on this version.

![bands](doc/img/tuning.png) ![lock](doc/img/lock.png)

![layout](doc/img/ring_layout.png) ![logic](doc/img/logic_layout.png)

![phase noise](doc/img/phase_noise.png)

The plots are made by `python3 -m allstow.plots build/signoff/allstow doc/img` from the clean-clone CI run of becd947 (the phase error is left out at the release pair, which carries the divider's latency), and the layout's by `make ring-plot`. The routed logic's picture is made by `make flow-plot` from an own run of `make flow` (doc/flow.rst), and the phase noise by source at typical by `python3 -m allstow.budget_plot` from the typical budget bench of the CI run of becd947, the last step of `make budget` (doc/budget.rst). The rows of the specification that are not met or not measured are listed with their reasons and best figures in signoff/pending, which CI prints: the jitter estimate, about three times its limit because of the replica bias's noise and a K_vco of 3.4 to 3.6 GHz/V, whose redesign (a lower window, thermometer bands, resized pumps and a low-noise amplifier with a pole on vbn) is sized on the schematic in doc/band_plan.rst but not built yet, the power and standby rows, whose logic part takes a gate-level run of CPU-hours that CI does not make (doc/logic_gates.rst; the analog part in standby drew 19.65 µW at typical in an own run by hand, doc/standby.rst), and CI's wall time. The datasheet, doc/datasheet.rst, is generated by `make datasheet` from a run's spec table and values.

The clean-clone CI run of becd947, alone on the machine, was green and took 80 minutes of wall and about 525 CPU-minutes for all of `.ci/run`, over CI's cap of 70 minutes and 400 CPU-minutes and its 30-minute aim (signoff/pending, ci-time). By bench, in CPU seconds: loop 8763, budget 6888, drift 4098, model 2416, divider search 1544, duty 1489, ring 851, divider 757, flow 616, pump pulse 350, pfd 206, outbuf 195, and the planted faults 2715, most of it the bandwidth fault's model reruns. The CI runs of 7faf8ce and 4e75f4e, on slower machines (the logic testbench in make test printed cpu_s = 174.4 and 175.5 there against 38.2 here), did not end within CI's 120 minutes. The design failures (CI over its cap) give the attempts on CI's time.

## Set-up and use

The machine needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, xschem, Magic, Verilator, Icarus Verilog and Yosys on the path, `$PYTHON_EXE` naming a Python with the klayout module, and the sign-off command `signoff`, which is the project's sign-off tool. Only a run of `signoff` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list. Two commands set up and check a fresh clone:

```
make loop CORNER=typical     # netlists, the ring's layout, the logic's cosim object, and the closed loop at 800 MHz
make test                    # logic testbench around the model, reset test, measurement tests
```

`make loop` runs `signoff sim` on the loop bench, which prints every figure of the run and one line for each row of the specification that the bench feeds, met or not met, and ends with "Not a sign-off". Its exit status is not zero while any of those rows is unmet or not built yet, so a loop that locked ends with make's Error 1 as long as a row of the loop bench is open: today the power rows, whose logic part the loop bench in CI does not run (`make power` runs it), and any row listed in signoff/pending. Whether the loop locked is the lock_typical or lock_corners line of the run (`locked = 1`), and the run's figures are in build/sim/loop-CORNER; a broken run prints an error and no figures.

`bash .ci/run` runs everything as CI does: it installs the Python packages, netlists every schematic, runs `make test` and `signoff run` on each configuration in signoff/, prints each bench's CPU time (every run prints its own as cpu_s, and `python3 -m allstow.benchcpu` adds them up), and prints signoff/pending. The whole transistor loop with its fits took 41 to 58 CPU-minutes a corner in the CI run of becd947, over the 30 minutes a corner beyond which the specification's two runs should stand in; they are not built yet, so CI runs the whole loop at every corner and signoff/pending lists the overrun (ci-time). On the slower machines of the CI runs of 7faf8ce and 4e75f4e the same benches needed about 950 CPU-minutes, about all that eight cores give in CI's 120 minutes, so `.ci/run` does not end there in time.

| target | what it runs |
|---|---|
| `make netlists` | xschem netlists of every schematic into build/netlist |
| `make ring-layout` | the vco drawn by Magic into build/layout (layout/vco.tcl); `signoff run signoff/ring.toml` checks it |
| `make ring-plot` | the layout's picture, doc/img/ring_layout.png |
| `make cosim` | the logic as a d_cosim object for ngspice (Verilator); the loop bench builds its own with the bench start and its band |
| `make loop CORNER=typical` | the closed loop on transistors at 800 MHz, started in lock after a pre-run, through a 300 ps phase step and a frequency step, with the block fits beside it, then the model's steps from the same measured states (also slow, fast); 41 to 58 minutes of CPU a corner with its fits (CI run of becd947) |
| `make loop-steps CORNER=...` | the transistor loop from the same start unstepped, 300 ps late and 300 ps early side by side, each sign read against the unstepped run beside the model (N = 6, and N = 4 as well at fast; `S2=1` adds half the step); 79 to 93 minutes of CPU a run (own runs), not in CI |
| `make ring CORNER=...` | the ring bench: eight bands at both ends of the control window |
| `make blocks CORNER=...` | the ring, duty, pump, pump pulse, vbp drive, hold, divider, divider search, PFD and output buffer benches, then `make params` |
| `make crossings` | the divider and divider search benches at ss with bcs passives and at ff with wcs passives, then the transistor loop at the first for N = 4, 5 and 6 (sweeps/crossings.toml); not in CI, its results in doc/loop.rst |
| `make params CORNER=...` | the block fits alone, which rewrite model/params/CORNER.txt |
| `make model CORNER=...` | the real-number model around the logic from model/params/CORNER.txt, with its assertions: cold start for N = 4, 5, 6, phase and frequency steps, standby and wake |
| `make test` | logic testbench and reset test in Icarus, measurement tests |
| `make gates` | Yosys synthesis of allstow_ctrl to the kit's standard cells, buffer trees on the gated clock and the synchronised reset, and the clock-tree check, into build/gates/allstow_ctrl.spice (doc/logic_gates.rst) |
| `make flow` | the kit's stock OpenROAD flow on allstow_ctrl to the routed design, timed at the slow and fast corners with a 5 % derate, into build/flow (doc/flow.rst); `make flow-plot` draws doc/img/logic_layout.png |
| `make budget` | the noise budget at typical, slow and fast (an estimate, doc/budget.rst), and doc/img/phase_noise.png |
| `make power CORNER=...` | the loop bench with the synthesised logic's gate-level run beside it, for power_mw; several CPU-hours, not in CI |
| `make logic-power CORNER=...` | the synthesised logic's gate-level run alone, cut after its stretch in lock, for logic_power_mw; about 2.5 CPU-hours, not in CI (doc/logic_gates.rst) |
| `make standby CORNER=...` | allstow_pll from lock into standby with the logic's gate-level entry and its standby power; several CPU-hours, not in CI (doc/standby.rst) |
| `make datasheet RUN_NAME="..."` | doc/datasheet.rst from the spec table and values that a signoff run leaves (`RUN=`, by default build/signoff/allstow/spec), with each figure's bench and source, the loop steps from this README and the plots in doc/img; `RUN_NAME` names the run |

Runs land in build/sim/BENCH-CORNER. Every bench simulates each deck that it reads in its own run folder, and none reads another's results (loop design notes, Own fit decks). The files model/params/*.txt are generated by `make params` and committed so that the logic bench and `make model` run without transistors; the model bench in CI fits its own at each corner, and the drift bench (`python3 -m allstow.model --drift` under signoff) fits the tuning at −40 °C and 105 °C.

## Layout of the project

| folder | contents |
|---|---|
| xschem/ | one schematic and symbol a block, their subcells, and the top cell allstow_pll, all drawn by hand |
| layout/ | the vco's Magic script, one file a cell (doc/layout.rst) |
| benches/ | ngspice benches |
| allstow/ | the loop bench, block fits, model bench, measurements and loop sizing (Python) |
| model/ | the real-number model, one module a block, its benches and fitted parameters |
| rtl/, tb/, cosim/, synth/, flow/ | the logic, its testbenches, its d_cosim wrapper, its synthesis to kit cells and its OpenROAD flow |
| tests/ | measurement tests, their inputs under tests/cases, and the planted faults under tests/faults |
| signoff/, sweeps/ | the sign-off configuration, the locked limits and the list of open items; the configurations of the longer runs by hand |
| doc/ | architecture, design review, loop design, registers, logic on kit cells, flow, noise budget, standby, design failures, and the datasheet (generated) |
