.. ---------------------------------------------------------------------------
.. self_test.rst: Segmora March C- self-test controller datasheet
.. ---------------------------------------------------------------------------

Segmora self-test controller
============================

1. Description
--------------

The self-test controller ``segmora_bist`` (rtl/segmora_bist.sv) finds the
trim code of one Segmora macro. It is synthesisable SystemVerilog, mapped to
sky130_fd_sc_hd by the OpenROAD flow, and runs on the same CLK as the macro.
When started it runs March C- over all 16 words at TRIM code 0 and steps the
code up until a run passes. It then sets TRIM to the first passing code plus
one guard step. A die whose first passing code is 7, or which fails at every
code, is rejected.

2. Pins
-------

The controller has the pins below. Every output is registered on the rising
edge of CLK.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - clk
     - input
     - Clock, shared with the macro's CLK
   * - rst_n
     - input
     - Synchronous reset, active low
   * - start
     - input
     - High starts a search from IDLE. Held high until done is seen
   * - done
     - output
     - High when the search has ended, until start falls
   * - pass
     - output
     - A code passed March C- in the last search
   * - reject
     - output
     - The first passing code was 7, or no code passed
   * - ce, we
     - output
     - To the macro's CE and WE
   * - a[3:0]
     - output
     - To the macro's A0 to A3
   * - d[15:0]
     - output
     - To the macro's D0 to D15. Carries the expected word during reads
   * - q[15:0]
     - input
     - From the macro's Q0 to Q15
   * - trim[2:0]
     - output
     - To the macro's TRIM0 to TRIM2. The search code, then the chosen code

After reset the controller is in IDLE with every output low. It leaves
pass, reject and trim unchanged in IDLE after a search, so a tester can read
them once start and done have both fallen. rst_n must be low for at least
one rising edge of CLK.

3. Operation
------------

3.1 March C-
~~~~~~~~~~~~

One run at a code consists of the six elements below, first on a solid
background and then on a checkerboard. The background word is 0x0000 for
the solid pass. For the checkerboard, word w holds 0x5555 when w is even and
0xAAAA when it is odd. A 1 in the table stands for the inverse of the
background.

.. list-table::
   :header-rows: 1

   * - Element
     - Order
     - Operations
   * - M0
     - up
     - w0
   * - M1
     - up
     - r0, w1
   * - M2
     - up
     - r1, w0
   * - M3
     - down
     - r0, w1
   * - M4
     - down
     - r1, w0
   * - M5
     - up
     - r0

One access is issued every cycle, so a run takes 320 cycles. The macro
performs each access at the edge after the controller issues it. Q is
sampled one cycle later and compared with the expected word, which is held
in a pipeline register. A run passes when no read of either background
differs from the expected word.

3.2 Trim search
~~~~~~~~~~~~~~~

The search starts at code 0. After the last access of a run the controller
waits three idle cycles, so that the last read has been compared before the
code is judged. TRIM changes only at an edge where the macro is idle, and it
is steady for two cycles before the first access at the new code. After a
search of n codes, done rises 323 n cycles after the edge that samples
start (about 26 us for eight codes at a 10 ns clock).

The trimmed_read bench of the macro replays this search on every die. Its
probe finds which codes read correctly at the trim condition, and the RTL
then runs in Icarus against the behavioural macro, which reads wrong data at
every code that failed in the probe (tests/bist/segmora_bist_replay_tb.sv).
The TRIM and reject outputs are the code and verdict that the bench prints.

The results of a search are given in the table below, where c is the first
passing code.

.. list-table::
   :header-rows: 1

   * - Outcome
     - trim
     - pass
     - reject
   * - c from 0 to 6
     - c + 1
     - 1
     - 0
   * - c = 7
     - 7
     - 1
     - 1
   * - No passing code
     - 7
     - 0
     - 1

4. Timing
---------

The controller is timed against the macro's pins with the budgets below.
Each is a named value at the top of flow/constraint.sdc. The setup and
hold budgets are wider than the macro's input setup and hold at ss, 0.075
ns and 0.220 ns (D with WE high, runs/input_hold-20261226.txt), so a
controller that meets them meets the macro. The macro gives no least CLK-to-Q delay, so Q
is taken to change at the clock edge.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Pins
     - Value
     - Worst slack
   * - Clock period
     - clk
     - 10 ns
     -
   * - Setup before CLK rises, required by the macro
     - ce, we, a, d, trim
     - 1.5 ns
     - 2.22 ns (setup, all paths)
   * - Hold after CLK rises, required by the macro
     - ce, we, a, d, trim
     - 0.5 ns
     - 0.078 ns (hold, all paths)
   * - Q valid after CLK rises (access)
     - q
     - 4.5 ns
     -
   * - Q change after CLK rises
     - q
     - 0 ns
     -
   * - Input and output delay
     - rst_n, start, done, pass, reject
     - 5.0 ns
     -

The slacks are the worst over all paths at the ss_100C_1v60 and
ff_n40C_1v95 Liberty corners of sky130_fd_sc_hd, with the routed SPEF and a
5% derate (0.95 early, 1.05 late). The worst setup path runs from start
into the march element register at ss_100C_1v60. The worst hold path ends
at the state register at ff_n40C_1v95.

5. Results
----------

The figures below are from runs/bist-20261225.txt. The testbench drives a
behavioural macro (tests/bist/segmora_model.sv) whose columns read their
own offset value below a code set by each case, and checks the chosen code,
pass and reject, every access against a reference March C- sequence, and
that TRIM never moves during an access.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
   * - Testbench failures (10 cases)
     - 0
     - 0
   * - Unknown outputs after reset
     - 0
     - 0
   * - Worst setup slack
     - at least 0 ns
     - 2.22 ns
   * - Worst hold slack
     - at least 0 ns
     - 0.078 ns
   * - Routing violations
     - 0
     - 0
   * - Cells, without fill, tap and decap
     -
     - 251
   * - Cell area
     -
     - 2314 um2

The cases are a first pass at codes 0, 3, 6 and 7, no passing code, a bit
stuck at 1 in word 9, an idempotent coupling fault (a rising write of bit 7
of word 12 clears bit 7 of word 4), a single wrong read at the first and at
the last read of code 0, and a search repeated after a reject.
