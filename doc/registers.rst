Control registers
=================

The control logic ``allstow_ctrl`` is clocked by the reference (7.5 ns a cycle)
and is reached through a byte-wide register port. A register is written on the
rising edge of ``clk_ref`` while ``reg_we`` is high, and ``reg_rdata`` follows
``reg_addr`` without a clock. Unused addresses and bits read as zero. The port is
ignored while the reset synchroniser holds the logic, which lasts two reference
edges after ``rst_n`` rises.

Register map
------------

.. list-table::
   :header-rows: 1
   :widths: 8 14 10 10 10 48

   * - Address
     - Register
     - Bits
     - Access
     - Reset
     - Meaning
   * - 0
     - CTRL
     - [1:0]
     - rw
     - 2
     - RATIO, with N = RATIO + 4. A write of 3 is stored as 2.
   * -
     -
     - [2]
     - rw
     - 0
     - STANDBY request, combined with the ``sleep`` pin.
   * -
     -
     - [3]
     - rw
     - 0
     - OVERRIDE, taken at the next start of the sequence.
   * -
     -
     - [4]
     - w
     - 0
     - RESTART. Writing 1 starts the sequence again. Reads 0.
   * - 1
     - BAND
     - [2:0]
     - rw
     - 4
     - Writes the override code. Reads the code on ``band``.
   * - 2
     - STATUS
     - [0]
     - r
     - 0
     - LOCK
   * -
     -
     - [1]
     - r, w1c
     - 0
     - LOST, sticky loss of lock
   * -
     -
     - [2]
     - r
     - 0
     - CAL_ERROR
   * -
     -
     - [3]
     - r
     - 0
     - CAL_DONE, set when a band search has ended on a code
   * -
     -
     - [7:4]
     - r
     - 0
     - STATE of the sequencer
   * - 3
     - COUNT_LO
     - [7:0]
     - r
     - 0
     - Last search count, bits 7 to 0
   * - 4
     - COUNT_HI
     - [1:0]
     - r
     - 0
     - Last search count, bits 9 and 8

The reset values of RATIO, OVERRIDE and the override code can be changed at
build time (see below). A write to CTRL that changes RATIO starts a cold start at
once, except in standby, where it only marks the held band invalid so that the
wake becomes a cold start. RESTART clears CAL_ERROR, CAL_DONE and LOST. When the
sequence was started in override, a BAND write reaches ``band`` on its own edge.

.. list-table:: Sequencer states
   :header-rows: 1

   * - STATE
     - Name
     - Outputs
   * - 0
     - reset
     - everything off, ``hold`` and ``div_rst`` asserted
   * - 1
     - bias
     - ``en_analog``; preset to mid-window (cold start) or C1 held (override)
   * - 2, 3, 4
     - settle, count, decide
     - band search with the divider running and vctrl preset
   * - 5
     - close
     - preset released, C1 connected, divider held for realignment
   * - 6
     - run
     - ``en_pump``, ``en_pfd``, divider running
   * - 7
     - fail
     - loop open with vctrl preset to mid-window, ``cal_error`` set
   * - 8, 9
     - pumps off, hold
     - standby entry
   * - 10
     - standby
     - analog off, C1 held, logic clock stopped
   * - 11
     - wake
     - ``en_analog`` with C1 still held

Every analog control is a flip-flop that follows the state one edge later.

Sequences
---------

We follow the cold start, band override, standby and wake sequences of the
architecture. The figures that the testbench holds them to are these:

.. list-table::
   :header-rows: 1

   * - Step
     - Reference cycles
   * - bias wait, cold start (``ALLSTOW_BIAS_CYCLES``)
     - 67 (0.5 us)
   * - bias wait, wake (``ALLSTOW_WAKE_CYCLES``)
     - 27 (0.2 us)
   * - settling before each count
     - 8
   * - count window (target 256 divided-clock edges)
     - 256
   * - lock: consecutive cycles without ``late``
     - 32
   * - loss of lock: ``late`` cycles out of the last 8
     - 4
   * - loss of lock: count over 256 cycles in lock outside 255 to 257
     - checked every 256
   * - lock timeout after a search, then CAL_ERROR and the loop opened
     - 533 (4 us)
   * - relock timeout after a wake, then a cold start
     - 267 (2 us)

Some details that are easy to miss:

- ``late`` passes a two-flip-flop synchroniser, because the PFD's window
  flip-flops can switch near a reference edge when the phase error is close to a
  full cycle. Lock is counted from the edge that enables the pumps.
- The divided clock drives a 10-bit Gray counter in its own domain. The reference
  domain synchronises it and takes differences, so a count can be one edge off
  but is never torn.
- A search whose three steps all count above target ends on code 7 and is checked
  once more with vctrl preset to V_hi. One whose steps all count below target
  counts code 0, and when that is still below target it is checked with vctrl
  preset to V_lo. A count that still misses ends in the fail state.
- Standby is always entered on request. The band is kept for the wake only when
  the request came in lock and no ratio change followed. Otherwise the wake is a
  cold start.
- In standby only the reset and ``sleep`` synchronisers are clocked. A register
  write opens the clock gate for its own cycle, so CTRL.STANDBY can be cleared
  while the clock is stopped.
- ``en_out`` enables the output buffer. It rises one cycle after lock in the run
  state and falls with the pumps as the run ends (standby entry, restart).
  The buffer itself stops and starts its output glitch-free.

Fast start for transistor runs
------------------------------

Every reference cycle of a transistor run costs time, so the cosim build script
makes a second object that starts in band override straight out of reset with a
two-cycle bias wait. The build defines and their values are:

.. list-table::
   :header-rows: 1

   * - Define
     - Default build
     - Fast build
   * - ``ALLSTOW_BIAS_CYCLES``
     - 67
     - 2
   * - ``ALLSTOW_WAKE_CYCLES``
     - 27
     - 27
   * - ``ALLSTOW_RESET_OVERRIDE``
     - 0
     - 1
   * - ``ALLSTOW_RESET_BAND``
     - 4
     - ``$ALLSTOW_FAST_BAND``, 3 if unset
   * - ``ALLSTOW_RESET_NSEL``
     - 2
     - ``$ALLSTOW_FAST_NSEL``, 2 if unset

The same values are module parameters (``BIAS_CYCLES``, ``WAKE_CYCLES``,
``RESET_OVERRIDE``, ``RESET_BAND``, ``RESET_NSEL``) for a testbench. In override
the pumps, the PFD and the divider are released together on the edge
5 + ``BIAS_CYCLES`` after ``rst_n`` rises, which is the 7th edge in the fast build.
With ``late`` low, lock follows 32 cycles later, 39 cycles (0.29 us) after reset.
A restart written through CTRL releases the loop ``BIAS_CYCLES`` + 2 edges after
the write.

Co-simulation
-------------

``cosim/allstow_ctrl_cosim.sv`` packs the ports into one input and one output
vector, because Verilator reorders ports. d_cosim takes the bits of each vector
from the most significant down, so the deck lists them in this order:

.. list-table::
   :header-rows: 1

   * - Vector
     - Bits, most significant first
   * - ``din[16:0]``
     - clk_ref, rst_n, sleep, reg_we, reg_addr[2:0], reg_wdata[7:0], div_clk, late
   * - ``dout[24:0]``
     - reg_rdata[7:0], band[2:0], nsel[1:0], en_analog, en_pump, en_pfd, hold,
       preset, psel[1:0], div_rst, en_out, lock, lock_lost, cal_error

``sh cosim/build.sh`` (or ``make cosim`` with ``cosim/cosim.mk`` included) runs
ngspice's vlnggen script in a fresh folder for each object and leaves
``build/cosim/allstow_ctrl.so`` and ``build/cosim/allstow_ctrl_fast.so``. Each build
takes about 15 s. vlnggen names its object after a source ending in ``.v``. Our
sources end in ``.sv``, so it writes a file named ``.so``, which the script renames.
A deck loads an object as ``simulation="$ROOT/build/cosim/allstow_ctrl_fast.so"``,
feeds d_cosim through ``adc_bridge`` and takes its outputs through ``dac_bridge``,
and every control that a bridge drives reaches the analog blocks through a kit cell. Note that d_cosim and both
bridges default to 1 ns of delay, which must be set small (10 ps in
``benches/pll_smoke.sp``).
