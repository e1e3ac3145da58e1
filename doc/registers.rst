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

A write to CTRL that changes RATIO starts a cold start, except in standby, where
it only marks the held band invalid so that the wake becomes a cold start. A
RESTART or a ratio change first stops the output (the stop state) and starts the
cold start on the next edge. RESTART clears CAL_ERROR, CAL_DONE and LOST. While
the logic runs in band override, a BAND write reaches ``band`` on its own edge.

COUNT_LO and COUNT_HI read the last search count. The count itself is 11 bits wide,
because the fast ring in band 0 can count past 1023 at N = 4, and the registers
read 1023 for any count above that.

.. list-table:: Sequencer states
   :header-rows: 1

   * - STATE
     - Name
     - Outputs
   * - 0
     - reset
     - everything off, ``div_rst`` asserted
   * - 1
     - bias
     - ``en_analog``, vctrl preset to mid-window, divider held
   * - 2, 3, 4
     - settle, count, decide
     - band search with the divider running and vctrl preset
   * - 5
     - close
     - preset released, C1 connected, divider held for realignment
   * - 6
     - run
     - ``en_pump``, ``en_pfd``, divider running, ``en_out`` once locked
   * - 7
     - fail
     - loop open with vctrl preset to mid-window, ``cal_error`` set
   * - 8
     - stop
     - ``en_out`` low, every other control unchanged for one cycle
   * - 9, 10
     - pumps off, hold
     - standby entry
   * - 11
     - standby
     - analog off, C1 held, logic clock stopped
   * - 12
     - wake
     - ``en_analog`` with C1 still held, divider held

Every analog control is a flip-flop that follows the state one edge later.

Sequences
---------

We follow the cold start, band override, standby and wake sequences of the
architecture. The figures that the testbench holds them to are these:

.. list-table::
   :header-rows: 1

   * - Step
     - Reference cycles
   * - bias wait, cold start (``BIAS_CYCLES``)
     - 133 (1.0 us)
   * - bias wait, wake (``WAKE_CYCLES``)
     - 27 (0.2 us)
   * - settling before each count at mid-window
     - 8
   * - settling before the end-code count at V_lo or V_hi (``EDGE_CYCLES``)
     - 104 (0.78 us)
   * - count window (target 256 divided-clock edges)
     - 256
   * - lock: consecutive cycles without ``late``, with 31 to 33 divided edges
     - 32
   * - loss of lock: ``late`` cycles out of the last 8
     - 4
   * - loss of lock: count over 256 cycles in lock outside 255 to 257
     - checked every 256
   * - first lock after a search or an override start, then CAL_ERROR
     - 533 (4 us)
   * - relock after a wake or a loss of lock, then a cold start
     - 267 (2 us)
   * - output stopped ahead of the pumps, the divider and the ring
     - 1 at least

Some details that are easy to miss:

- ``late`` passes a two-flip-flop synchroniser, because the PFD's window
  flip-flops can switch near a reference edge when the phase error is close to a
  full cycle. Lock is counted from the edge that enables the pumps.
- Lock also needs the divided clock to advance once a reference cycle over the
  clean cycles, so a stopped divider cannot lock even where ``late`` stays low.
- The divided clock drives an 11-bit Gray counter in its own domain. The
  reference domain synchronises it and takes differences, so a count can be one
  edge off but is never torn.
- A search count above the highest that the ring can reach (``RING_MAX_MHZ``,
  2700 MHz, giving 1296, 1036 and 864 for N = 4, 5 and 6) ends the search with
  CAL_ERROR. Such a count means the divider is not following the ring. Note that
  at N = 4 the divider's free-running output lies at that ceiling, so the bias
  wait, and not the ceiling, is what keeps it out of the search.
- The search only leaves code 0 untested, so the fourth count falls on code 0
  when the three steps end on codes 0 and 1. A search whose steps all count above
  target ends on code 7 and is checked once more with vctrl preset to V_hi. One
  whose counts stay below target on code 0 is checked with vctrl preset to V_lo.
  A count that still misses ends in the fail state.
- Band override skips only the search. vctrl is preset to mid-window through the
  bias wait, so a discharged C1 at power-up is no hazard.
- Loss of lock drops ``en_out`` on the same edge as ``lock`` and starts the 2 us
  relock timer with the loop still closed. A relock that times out starts a
  cold start.
- Standby is always entered on request. The band is kept for the wake only when
  the request came in lock and no ratio change or RESTART followed. Otherwise the
  wake is a cold start.
- In standby only the reset and ``sleep`` synchronisers are clocked. A register
  write opens the clock gate for its own cycle, so CTRL.STANDBY can be cleared
  while the clock is stopped.
- An asynchronous reset stops the ring and drops ``en_out`` at once, so the
  output buffer's own synchroniser is left set and can pass a pulse when the ring
  next starts. The testbench stops the PLL through standby before each reset.

Bench start for transistor runs
-------------------------------

Every reference cycle of a transistor run costs time, and the preset of a band
override would overwrite the bench's own starting vctrl. The logic therefore
has a bench start, a module parameter that is off in the product and set only
by the cosim build. From reset it enables the bias and ring, waits
``BIAS_CYCLES``, releases the divider at a reference edge together with the pumps
and the PFD, and waits for lock, with no preset, no hold and no search. The band
comes from the override register, so a BAND write reaches it at once.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Product
     - ``allstow_ctrl_bench.so`` of the loop bench
   * - ``BENCH_START``
     - 0
     - 1
   * - ``BIAS_CYCLES``
     - 133
     - 2
   * - ``RESET_BAND``
     - 4
     - the band that the loop bench measured at its corner
   * - ``RESET_NSEL``
     - 2 (N = 6)
     - 2 (N = 6)
   * - ``WAKE_CYCLES``, ``EDGE_CYCLES``, ``RING_MAX_MHZ``
     - 27, 104, 2700
     - as the product

In the bench build the pumps and PFD are enabled on the 6th reference edge
after ``rst_n`` rises and the divider is released on the 7th (5 + ``BIAS_CYCLES``).
With ``late`` low and the divided clock running, lock follows 32 cycles later,
39 cycles (0.29 us) after reset. A RESTART through CTRL in band override releases
the loop ``BIAS_CYCLES`` + 3 edges after the write.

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
ngspice's vlnggen script in a fresh folder and leaves the product object
``build/cosim/allstow_ctrl.so``. ``sh cosim/build.sh FOLDER BAND NSEL`` builds the
bench object ``FOLDER/allstow_ctrl_bench.so`` with the bench start's parameters as
Verilator ``-G`` values on the wrapper; the loop bench runs it into its own run
folder with the band that it measured. Each build takes about 15 s. vlnggen names
its object after a source ending in ``.v``. Our sources end in ``.sv``, so it
writes a file named ``.so``, which the script renames. The loop deck loads its
object as ``simulation="FOLDER/allstow_ctrl_bench.so"``, feeds d_cosim through
``adc_bridge`` and takes its outputs through ``dac_bridge``, and every control that
a bridge drives reaches the analog blocks through a kit cell. Note that d_cosim and
both bridges default to 1 ns of delay, which must be set small (10 ps in the loop
bench's deck).
