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

"Schematic" means the xschem netlists with the kit's junction areas and estimated wire loads; nothing has been extracted yet. "Model" means the real-number SystemVerilog model fitted to block simulations of the schematic at that corner. Every figure below comes from a `signoff sim` run of this version's bench at that corner on the development machine (2026-12-22); the CI run of the same version prints the same benches, and its report (build/signoff/allstow) is the one that signs off.

| figure | typical | slow | fast | limit | run, source |
|---|---|---|---|---|---|
| lock on transistors at 800 MHz | locked | not locked: 235 ps left after 1.3 µs, falling with a 0.5 µs time constant | locked | locked (lock_typical, lock_corners) | loop bench, schematic |
| settled after the phase step (µs) / lock flag (µs) | 1.00 / 0.73 | not settled / 1.20 | 0.60 / 0.59 | a 1 ns step settles within 1 µs (plan) | loop bench, schematic |
| first phase error after the release and step (ps) | 2356 | 2193 | 2325 | at least 1000 | loop bench, schematic |
| static phase offset (ps) | 15.8 | 235 (not settled) | 2.2 | at most 50 (own row) | loop bench, schematic |
| CPU time of the 1.3 µs loop (s) | 2591 | about 2400 | 2863 | 1800 (stretch) | loop bench |
| pump current error / up-down match (%), integral, 7.8 µA | 1.6 / 0.6 | 5.0 / 2.2 | 7.3 / 1.2 | 10 / 5 (own) | pump bench, schematic |
| pump current error / up-down match (%), proportional, 240 µA | 0.6 / 0.6 | 5.1 / 0.4 | 5.7 / 1.0 | 10 / 5 (own) | pump bench, schematic |
| C1 (60 pF) droop over 100 µs of hold (mV) | 0.03 | 1.15 | 0.05 (1.78 at 105 °C, 1.14 V) | 10 (own) | hold bench, schematic |
| output duty at 800 MHz, 12 mismatch samples (%) | 49.51 to 50.41 | 49.39 to 50.66 | 49.62 to 50.28 | 47 to 53 | duty bench, schematic |
| output buffer duty, no mismatch (%) | 49.86 | 50.53 | 49.66 | 48 to 52 (own) | outbuf bench, schematic |
| lock window of `late` (ns) | 0.36 | 0.51 | 0.27 | below 0.6 (own) | pfd bench, schematic |
| `late` with the divider stopped high / low | raised / raised | raised / raised | raised / raised | raised (own) | pfd bench, schematic |
| logic bench failures / cases / unknown outputs after reset | 0 / 59 / 0 | | | 0 / at least 8 / 0 | logic bench, model around the RTL |

MODEL_ROWS

The ring bench (eight bands at both ends of the window) gave 1.801 GHz highest, 0.193 GHz lowest and 46.9 % least overlap at typical on this version's vco; slow and fast (1.263 and 2.683 GHz, 0.123 and 0.345 GHz, 40.4 and 49.9 %) are from the previous version's CI run, before the output buffer that loads the ring was changed.

![bands](doc/img/tuning.png) ![lock](doc/img/lock.png)

The plots are made by `python3 -m allstow.plots build/signoff/allstow doc/img` from a CI run; the committed ones are from the previous version's CI run. The rows of the specification that are not met or not built yet are listed with their reasons and best figures in signoff/pending, which CI prints: lock at the slow corner, the model's bandwidth and peaking at the corners named there, the temperature-drift relock, the model's agreement, and everything of the next stages (jitter budget, spur, power, standby, the logic's flow, the layout, the datasheet).

## Set-up and use

The machine needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, xschem, Verilator, Icarus Verilog and Yosys on the path, and the sign-off command `signoff`, which is the project's sign-off tool. Only a run of `signoff` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list. Two commands set up and check a fresh clone:

```
make loop CORNER=typical     # netlists, the logic's cosim object, and the closed loop at 800 MHz
make test                    # logic testbench around the model, reset test, measurement tests
```

`bash .ci/run` runs everything as CI does: it installs the Python packages, netlists every schematic, runs `make test` and `signoff run` on each configuration in signoff/, and prints signoff/pending.

| target | what it runs |
|---|---|
| `make netlists` | xschem netlists of every schematic into build/netlist |
| `make cosim` | the logic as d_cosim objects for ngspice (Verilator): the product, and the bench start of the transistor loop |
| `make loop CORNER=typical` | the closed loop on transistors at 800 MHz for 1.3 µs, then the block fits and the model's phase step from the same start (also slow, fast); about 50 minutes of CPU a corner |
| `make ring CORNER=...` | the ring bench: eight bands at both ends of the control window |
| `make blocks CORNER=...` | the ring, duty, pump, hold, divider, PFD and output buffer benches, then the block fits, which rewrite model/params/CORNER.txt |
| `make model CORNER=...` | the real-number model around the logic from model/params/CORNER.txt, with its assertions: cold start for N = 4, 5, 6, phase and frequency steps, standby and wake |
| `make test` | logic testbench and reset test in Icarus, measurement tests |

Runs land in build/sim/BENCH-CORNER. The targets `budget`, `ring-layout` and `datasheet` are not built yet and say so. The files model/params/*.txt are generated by `make blocks` and committed so that the logic bench and `make model` run without transistors; the model bench in CI fits its own at each corner.

## Layout of the project

| folder | contents |
|---|---|
| xschem/ | one schematic and symbol a block, their subcells, and the top cell allstow_pll, all drawn by hand |
| benches/ | ngspice benches |
| allstow/ | the loop bench, block fits, model bench, measurements and loop sizing (Python) |
| model/ | the real-number model, one module a block, its benches and fitted parameters |
| behavioural/ | SPICE behavioural blocks with the blocks' ports, from the loop's bring-up |
| rtl/, tb/, cosim/ | the logic, its testbenches and its d_cosim wrapper |
| tests/ | measurement tests, and the planted faults under tests/faults |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| doc/ | architecture, design review, loop design, registers, design failures |
