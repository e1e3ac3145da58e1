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

**This table is from the CI run of f87de34 and predates the repair of the proportional path** (replica load on vbp, cp_prop at 64 µA, C2 of 8 pF, pump mirrors that conduct whenever vbn is up, bandwidth judged for both step signs). No clean-clone CI run of the repaired version has been made yet. Own runs of the repaired schematic (not CI): model bandwidth 4.43 to 9.09 MHz and peaking at most 0.96 dB over both signs, N = 4, 5, 6 and the three corners; pump pulse rows met at three corners (charge 1.5 / 7.2 / 2.1 %, pairs 2.4 / 2.6 / 3.9 %, dummy node 27 / 26 / 30 mV at typical / slow / fast); the transistor loop locked at three corners with static offsets of 0.2 to 15 ps and a model error of 14.3 / 20.4 / 12.4 % on the phase step and 8.8 / 13.7 / 9.1 % on the frequency step (typical / slow / fast); the transistor loop's own bandwidth from its phase step 6.9 / 5.5 / 9.5 MHz. signoff/pending lists what is open.

"Schematic" means the xschem netlists with the kit's junction areas and estimated wire loads; nothing has been extracted yet. "Model" means the real-number SystemVerilog model fitted to block simulations of the schematic at that corner. Every figure below comes from `signoff run signoff/allstow.toml` in a clean-clone run of `.ci/run` with an empty HOME at commit f87de34 (2026-12-23: SIGNOFF OPEN, 28.7 minutes wall and 175 CPU-minutes for all of .ci/run, signoff's spec check 1167 s and faults 491 s), read from its spec/values.csv and the benches' logs. The CI run of 09b101c, which adds only the CPU lines, gave the same figures except the CPU times: SIGNOFF OPEN, 31.6 minutes wall and 192 CPU-minutes, spec check 1383 s and faults 451 s, so its sign-off took 30.6 minutes, over the 30 that CI aims at. The runs are deterministic, with fixed mismatch seeds.

| figure | typical | slow | fast | limit | run, source |
|---|---|---|---|---|---|
| lock on transistors at 800 MHz | locked | locked | locked | locked (lock_typical, lock_corners) | loop bench, schematic |
| settled after the phase step / lock flag (µs) | 0.51 / 0.29 | 0.64 / 0.30 | 0.47 / 0.29 | a 1 ns step settles within 1 µs (plan) | loop bench, schematic |
| first phase error after the release and step (ps) | 1271 | 1300 | 1635 | at least 1000 | loop bench, schematic |
| static phase offset (ps) | 36.7 | 27.9 | 6.9 | at most 50 (own row) | loop bench, schematic |
| move of the phase error over ten cycles after en_out rises, from the trend before (ps) | 9.4 | 1.6 | 15.0 | 20 at slow (plan) | loop bench, schematic |
| CPU time of the 1.0 µs loop with its fits (s) | 1165 / 1355 | 1040 / 1213 | 1330 / 1561 | 1800 (stretch) | loop bench, in CI beside the other benches (runs of f87de34 / 09b101c) |
| largest model error over the phase step (% of the first error) | 13.3 | 29.1 | 5.9 | at most 20 | loop bench, model against schematic |
| pump current error / up-down match (%), integral, 7.8 µA | 1.6 / 0.6 | 5.0 / 2.2 | 7.3 / 1.2 | 10 / 5 (own) | pump bench, schematic |
| pump current error / up-down match (%), proportional, 240 µA | 0.5 / 0.6 | 5.1 / 0.4 | 5.7 / 1.0 | 10 / 5 (own) | pump bench, schematic |
| C1 (60 pF) droop over 100 µs of hold (mV) | 0.03 | 1.15 | 0.06 (1.78 at 105 °C, 1.14 V) | 10 (own) | hold bench, schematic |
| output duty at 800 MHz, 12 mismatch samples (%) | 49.04 to 50.00 | 48.98 to 50.11 | 49.17 to 50.03 | 47 to 53 | duty bench, schematic |
| output buffer duty, no mismatch (%) | 49.86 | 50.53 | 49.66 | 48 to 52 (own) | outbuf bench, schematic |
| output buffer standby current (µA) | 0.004 | 0.012 | 0.004 | at most 1 (own) | outbuf bench, schematic |
| logic bench failures / cases / unknown outputs after reset | 0 / 59 / 0 | | | 0 / at least 8 / 0 | logic bench, model around the RTL |

| figure, N = 4 / 5 / 6 (range over the three) | typical | slow | fast | limit | run, source |
|---|---|---|---|---|---|
| closed-loop bandwidth (MHz) | 7.05 to 7.18 | 6.95 to 7.27 | 6.82 to 6.99 | 4 to 10 | model bench, model |
| peaking (dB) | 0.55 to 0.59 | 0.50 to 0.54 | 0.65 to 0.68 | at most 1.5 | model bench, model |
| cold start with band search to lock (µs) | 7.30 to 8.03 | 8.28 to 10.40 | 7.56 to 7.81 | at most 15 | model bench, model around the RTL |
| relock after 100 µs of standby (µs) | 0.52 | 0.51 to 0.52 | 0.52 | at most 1.5 (stretch 0.75) | model bench, model around the RTL |
| relock after a temperature drift, −40 °C to 105 °C and back (µs) | 1.29 to 1.44 | 1.52 to 1.88 | 1.01 to 1.12 | at most 2 (own) | model bench, model around the RTL |

| ring figure | typical | slow | fast | limit | run, source |
|---|---|---|---|---|---|
| highest frequency, band 0 at V_lo (GHz) | 1.803 | 1.264 | 2.686 | at least 0.88 | ring bench, schematic |
| lowest frequency, band 7 at V_hi (GHz) | 0.193 | 0.123 | 0.346 | at most 0.48 | ring bench, schematic |
| least band overlap (%) | 46.85 | 40.4 | 49.8 | at least 10 | ring bench, schematic |

![bands](doc/img/tuning.png) ![lock](doc/img/lock.png)

The plots are made by `python3 -m allstow.plots build/signoff/allstow doc/img` from the CI run of f87de34. The rows of the specification that are not met or not built yet are listed with their reasons and best figures in signoff/pending, which CI prints: the model's agreement with the transistor loop at slow, and everything of the next stages (jitter budget, spur, power, standby, the logic's flow, the layout, the datasheet).

## Set-up and use

The machine needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, xschem, Verilator, Icarus Verilog and Yosys on the path, and the sign-off command `signoff`, which is the project's sign-off tool. Only a run of `signoff` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list. Two commands set up and check a fresh clone:

```
make loop CORNER=typical     # netlists, the logic's cosim object, and the closed loop at 800 MHz
make test                    # logic testbench around the model, reset test, measurement tests
```

`make loop` runs `signoff sim` on the loop bench, which prints every figure of the run and one line for each row of the specification that the bench feeds, met or not met, and ends with "Not a sign-off". Its exit status is not zero while any of those rows is unmet or not built yet, so a loop that locked ends with make's Error 1 as long as a row of the loop bench is open: today the spur and power rows, which read the loop bench but are not built yet, and any row listed in signoff/pending. Whether the loop locked is the lock_typical or lock_corners line of the run (`locked = 1`), and the run's figures are in build/sim/loop-CORNER; a broken run prints an error and no figures.

`bash .ci/run` runs everything as CI does: it installs the Python packages, netlists every schematic, runs `make test` and `signoff run` on each configuration in signoff/, prints each bench's CPU time (every run prints its own as cpu_s, and `python3 -m allstow.benchcpu` adds them up), and prints signoff/pending. The whole transistor loop fits in 30 CPU-minutes at every corner, so CI runs it whole and the specification's two runs are not needed.

| target | what it runs |
|---|---|
| `make netlists` | xschem netlists of every schematic into build/netlist |
| `make cosim` | the logic as a d_cosim object for ngspice (Verilator); the loop bench builds its own with the bench start and its band |
| `make loop CORNER=typical` | the closed loop on transistors at 800 MHz from its own lock point, through a phase step and a frequency step, with the block fits beside it, then the model's steps from the same measured states (also slow, fast); about 20 minutes of CPU a corner with its fits (own runs) |
| `make ring CORNER=...` | the ring bench: eight bands at both ends of the control window |
| `make blocks CORNER=...` | the ring, duty, pump, pump pulse, vbp drive, hold, divider, PFD and output buffer benches, then `make params` |
| `make params CORNER=...` | the block fits alone, which rewrite model/params/CORNER.txt |
| `make model CORNER=...` | the real-number model around the logic from model/params/CORNER.txt, with its assertions: cold start for N = 4, 5, 6, phase and frequency steps, standby and wake |
| `make test` | logic testbench and reset test in Icarus, measurement tests |

Runs land in build/sim/BENCH-CORNER. The targets `budget`, `ring-layout` and `datasheet` are not built yet and say so. The files model/params/*.txt are generated by `make params` and committed so that the logic bench and `make model` run without transistors; the model bench in CI fits its own at each corner.

## Layout of the project

| folder | contents |
|---|---|
| xschem/ | one schematic and symbol a block, their subcells, and the top cell allstow_pll, all drawn by hand |
| benches/ | ngspice benches |
| allstow/ | the loop bench, block fits, model bench, measurements and loop sizing (Python) |
| model/ | the real-number model, one module a block, its benches and fitted parameters |
| rtl/, tb/, cosim/ | the logic, its testbenches and its d_cosim wrapper |
| tests/ | measurement tests, and the planted faults under tests/faults |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| doc/ | architecture, design review, loop design, registers, design failures |
