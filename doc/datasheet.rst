.. ---------------------------------------------------------------------------
.. datasheet.rst: Segmora 16x16 SRAM macro datasheet
.. ---------------------------------------------------------------------------

Segmora 256-bit SRAM macro
==========================

1. Description
--------------

Segmora is a single-port static RAM of 16 words of 16 bits in SKY130, built
from 6T cells with nfet_01v8 and pfet_01v8 devices for a 1.8 V supply. Each
column has a PMOS precharge and equaliser, an NMOS write driver and a
StrongARM sense amplifier whose input units sit on the bit lines. A 4-to-16 row decoder with 2:4 predecode drives the word
lines. Sense enable (SE) comes from a current-starved stage that is started
by a dummy word line and biased by a replica of the cell's read stack, so
the sense time follows the cell current over process and temperature. The
selected row is enabled through a rise-only copy of that stage at code 0,
so the split at SE is set by the trim loads alone. A 3-bit trim code adds
up to seven switched loads to the stage, and production test chooses the
code once per die. Column 15 is drawn at the bit cell's 4.0 um pitch, and
its figures below come from its C-only extraction inside the macro. The
other fifteen columns carry the drawn column's wire on every net.

The block diagram below shows the signal flow of one access.

::

    CLK CE WE A[3:0] D[15:0]                                   TRIM[2:0]
     |   |  |    |      |                                          |
   +-v---v--v----v------v--+  WLEN   +----------------+ WL[15:0]   |
   | ctrl                  |-------->| row_decoder    |------+     |
   | input latches, PCB,   |  PCB    | 2:4 predecode, |  DWL |     |
   | WLEN, WEN, RDEN,      |--+      | nand3 rows,    |--+   |     |
   | BIASEN                |  |      | CUT ends rows  |  |   |     |
   +---------+-------------+  |      +----------------+  |   |     |
             | WEN, DIN[15:0] |        ^ ROWEN, CUT      |   |     |
             |                |        |          +------v---+--+  |
             |                |        +----------| se_timer    |<-+
             |                |                   | replica     |
             |                |                   | bias, stage |
             |                |                   | with 7 trim |
             |                |                   | loads, row  |
             |                |                   | copy        |
             |                |                   +-----+-------+
             |                |                         | SE
   +---------v----------------v-------------------------v-----+
   | 16 x sram_column: 16 bitcell, precharge, write_driver,   |
   |   StrongARM sense_amp on the bit lines (col 15 drawn)    |
   +---------------------------+------------------------------+
                               | SAQ, SAQB [15:0]
                        +------v------+
                        | dout_latch  |----> Q[15:0]
                        +-------------+

2. Pins
-------

The macro subcircuit is ``segmora`` in spice/segmora.spice, with the pins
below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - CLK
     - input
     - A rising edge starts one read or write
   * - CE
     - input
     - Chip enable, active high. Low leaves the word lines and SE low
   * - WE
     - input
     - High writes D, low reads into Q
   * - A0 to A3
     - input
     - Word address, A0 the least significant bit
   * - D0 to D15
     - input
     - Write data
   * - Q0 to Q15
     - output
     - Read data, held until the next read
   * - TRIM0 to TRIM2
     - input
     - Sense-enable delay code, 0 the shortest, static in operation
   * - VDD, VSS
     - supply
     - Core supply and ground

3. Operating conditions
-----------------------

The macro is designed for the conditions below. Every figure in this
datasheet was simulated inside them.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply, VDD
     - 1.62 to 1.98 V, 1.80 V nominal
   * - Temperature
     - -40 to 85 C
   * - Clock
     - 10 ns period at 50% duty, and CLK high for up to 49.9 ns
   * - Trim condition
     - 1.62 V, 27 C, once per die
   * - Load on each Q
     - sky130_fd_sc_hd__inv_2 and 10 fF
   * - Input drive
     - sky130_fd_sc_hd__buf_2 (buf_8 on CLK), 100 ps edges

The corners are given in the table below. RC names the kit's resistor and
capacitor corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - RC
   * - tt
     - typical
     - 1.80 V
     - 27 C
     - typical
   * - ss
     - slow NMOS, slow PMOS
     - 1.62 V
     - -40 C
     - high
   * - ff
     - fast NMOS, fast PMOS
     - 1.98 V
     - -40 C
     - low
   * - sf
     - slow NMOS, fast PMOS
     - 1.62 V
     - 85 C
     - typical
   * - fs
     - fast NMOS, slow PMOS
     - 1.62 V
     - 85 C
     - typical

Array leakage is also taken on ff at 85 C.

4. Operation
------------

4.1 Read and write
~~~~~~~~~~~~~~~~~~

CE, WE and A pass through latches that are transparent while CLK, DWL and
the row enable are all low. The D latches open under the same condition
only while WE is high, so a read leaves them closed. The address is therefore decoded before the
rising edge. While CLK is low the bit lines are precharged and every word
line is low.

On the rising edge of CLK the latches close, the timer's bias turns on, the
precharge turns off (PCB rises) and WLEN follows PCB. The dummy word line
rises and starts the timer. The row enable (ROWEN) rises through the copy
of the timer's code-0 path, and the selected word line follows it. In a
read, SE rises after the coded delay and the sense amplifiers resolve the
split on their bit lines. CUT, driven from the same ramp as SE, rises with
SE and takes the selected word line down, at most 101 ps after SE at ss
(section 6). The output
latches capture, and Q holds until the next read. In a write, the write
drivers pull one line of each pair low while the word line is high, and SE
stays low. On the falling edge, WLEN and ROWEN fall and the precharge
returns once DWL and ROWEN are low. SE falls only after the precharge has
started, so the amplifiers reset while the precharge holds the bit
lines.

SE fires once per read however long CLK stays high.

4.2 Timing
~~~~~~~~~~

The diagram below shows one read followed by one write. It is not to
scale. CE, WE, A and D must be valid from tsu before the rising edge of
CLK until th after it, and Q changes once, tacc after the rising edge of a
read.

::

                     read                                write
                      ___________________________         ___________________________
   CLK       ________/                           \_______/                           \_______
   CE WE A D xxx<  valid  >xxxxxxxxxxxxxxxxxxxxxxxxx<  valid  >xxxxxxxxxxxxxxxxxxxxxxxxxxxxxx
                |tsu |th  |
                           _________________________           _________________________
   DWL       _____________/                         \_________/                         \____
                              ___                                 ______________________
   WL        ________________/   \_______________________________/                      \____
                                 ______________________
   SE        ___________________/                      \_____________________________________
   Q         ========================X=======================================================
                     |<-----tacc---->|

The input timing and the access time are given in the table below. The
setup time is short because the input latches close on a copy of CLK
delayed by an OR gate. The data latches close one gate later, on DEN, so
with WE high through the change D must hold longer than A and WE, and a
D change 0.216 ns after CLK at ss loses the write. The self-test
controller is timed with the larger budgets of its flow, and its hold
slack is 0.079 ns against them.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Symbol
     - Condition
     - Value
     - Run
   * - Input setup, A, D and WE to CLK, measured
     - tsu
     - ss
     - 0.075 ns
     - signoff-20261226
   * - Input hold, A and WE after CLK, measured
     - th
     - ss
     - 0.216 ns
     - input_hold-20261226
   * - Input hold, D after CLK with WE high, measured
     - th
     - ss
     - 0.220 ns (lost at 0.216 ns)
     - input_hold-20261226
   * - Input setup, budget of the self-test controller's flow
     - tsu
     - every corner
     - 1.5 ns
     - bist-20261225
   * - Input hold after CLK, budget of the self-test controller's flow
     - th
     - every corner
     - 0.5 ns
     - bist-20261225
   * - Access, CLK to Q, limit
     - tacc
     - every corner
     - 4.5 ns
     -
   * - Access, CLK to Q, trimmed dice of sign-off (extracted)
     - tacc
     - every corner, 2 dice each
     - 2.73 ns worst (ss)
     - signoff-20261226
   * - CLK high time, one SE pulse a read and 48 of 48 bits
     -
     - tt, 100 ns period
     - 49.9 ns
     - signoff-20261226

The benches change the inputs 1.0 ns after the falling edge of CLK, except
macro_address, which changes them 0.5 ns after the rising edge and reads
256 of 256 bits (section 6).

The edges of one write and one read at tt are given in the table below,
measured on column 15 and row 5 of a die without mismatch at TRIM 2
(runs/read_waveform-20261226.txt). Times are taken at half the supply,
except the written bit line at 10% of it.

.. list-table::
   :header-rows: 1

   * - Edge
     - From
     - Read (ns)
     - Write (ns)
   * - DWL rises
     - CLK rises
     - 0.83
     - not measured
   * - Bit line driven low
     - CLK rises
     -
     - 0.97
   * - WL rises
     - CLK rises
     - 1.15
     - 1.15
   * - SE rises
     - CLK rises
     - 1.26
     - stays low
   * - WL falls
     - CLK rises
     - 1.32
     -
   * - Q changes
     - CLK rises
     - 1.60
     -
   * - WL falls
     - CLK falls
     -
     - 0.41
   * - Precharge on (PCB falls)
     - CLK falls
     - 1.14
     - not measured
   * - SE falls
     - CLK falls
     - 1.89
     -

The figure below shows that read. The split between BL15 and BLB15 where
SE crosses a quarter of the supply is 263 mV. The high bit line falls by
about 0.27 V while the amplifier decides, as its input units draw their
channel charge (section 8).

.. figure:: read_waveform.png
   :width: 100%

   Read of word 5 at tt, 1.8 V, 27 C, TRIM 2, no mismatch: CLK, WL5 and SE
   (top), BL15 and BLB15 of the drawn column (middle) and Q15 (bottom).
   Run: runs/read_waveform-20261226.txt.

5. Trim
-------

5.1 Procedure
~~~~~~~~~~~~~

The tester works at 1.62 V and 27 C. It steps the code upward from 0, reads
both polarities on every column at each step, and keeps the first passing
code plus one guard step. A die whose first passing code is 7, or that
never passes, is rejected. The self-test controller runs this search with
March C- and sets the TRIM pins itself (see the self-test controller's
datasheet).

The trimmed_read bench does the same search in one probe run a die. Words 0
and 1, preset to 0x5555 and 0xAAAA, are read at every code with TRIM
stepped between cycles (16 reads). The bench then writes and reads the
checkerboard and its inverse at the corner with the chosen code. The
probe reads two words only and has no write before its reads, and neither
run simulates noise.

5.2 Split against code
~~~~~~~~~~~~~~~~~~~~~~

The split is taken between the sense amplifier's inputs, which are the bit
lines, at the decision instant: where a replica of the amplifier's tail on
SE reaches 1% of its full current. It is signed toward the stored data.
Code 0 is decided as the selected row starts to open, so it leaves at most
2 mV at the trim condition on tt and ss. The first code switches three
loads, because the split grows slowly while the row rises, and every later
code one. At the trim condition the least step is 122 mV on tt and 98 mV on
ss (runs/signoff-20261226.txt), and at least 73 mV on every process
(runs/timer_trim-20261226.txt). From the trim condition to 1.62 V and
85 C the split at code 2 loses 24.7% on tt and 21.7% on ss.

.. figure:: trim_split.png
   :width: 100%

   Split at the decision instant against TRIM code, from trim_step on
   column 15 without mismatch on the tt and ss processes. The curves at
   1.98 V, -40 C and at 1.62 V, 85 C are the split at the trim condition
   plus the change recorded for that condition. Dashed lines are the error
   model at each corner's temperature. Runs: runs/signoff-20261226.txt and
   runs/model_final-20261226.txt.

5.3 Code distribution
~~~~~~~~~~~~~~~~~~~~~

Every die of sign-off (two a corner at all five corners) first passed at
code 1 and chose code 2, except one ss die that passed at code 0 and chose
code 1. The split at the chosen code was 90.4 mV least (fs), 8.0 sigma of
the worst offset sigma, and access 1.25 to 2.73 ns
(runs/signoff-20261226.txt). The 20-die sweep at tt, ss and ff was not run
again on this circuit in full; what was run is in
runs/trim_sweep-20261226.txt, and the sweep of the previous circuit is in
runs/trim_sweep-20261225.txt.

5.4 Failure probability
~~~~~~~~~~~~~~~~~~~~~~~

An error model predicts the failure probability of a die at each code from
block runs at the corner's process (runs/model-20261226.txt). A column read
with the drawn column's wire, its word line driven through copies of the
decoder's own row gate and driver, gives the split against time after the
word line's half-supply point. It is fitted with a slope S that starts at
an opening time t_open as a square and joins a straight line at
2 t0 - t_open with the same slope. A run of ctrl, row_decoder and se_timer
with SE on sixteen amplifiers and their drawn wire gives d(c), the time
from the word line at half supply to the decision instant at each code.
Sixteen seeded offset draws of the drawn column's sense amplifier and a
.noise run of its input pair give s, the root sum of squares of offset and
noise. With Q the normal tail probability, the model reads as follows.

::

   split(d) = 0                                          d < t_open
            = S (d - t_open)^2 / (4 (t0 - t_open))       up to 2 t0 - t_open
            = S (d - t0)                                 beyond
   P(c)     = 1 - (1 - 2 Q(split(d(c)) / s))^16

The predicted code is the first code at which the median die passes at the
trim condition (P(c) at most 0.5), plus one guard step. The model's split
at that code is compared with a separate transistor run of the macro on
the drawn column, from which none of the model's parameters come. The
figures are given in the table below (runs/signoff-20261226.txt; the
transistor split at tt only, where the row is judged).

.. list-table::
   :header-rows: 1

   * - Corner
     - S at trim (mV/ps)
     - t0 at trim (ps)
     - s (mV)
     - Predicted code
     - Model split (mV)
     - Macro split (mV)
     - Error
   * - tt
     - 3.15
     - 27.0
     - 8.05
     - 2
     - 325.4
     - 331.1
     - 1.73 %
   * - ss
     - 2.45
     - 36.7
     - 7.33
     - 2
     -
     -
     -
   * - ff
     - 3.88
     - 17.4
     - 7.94
     - 2
     -
     -
     -
   * - sf
     - 3.34
     - 2.6
     - 8.07
     - 2
     -
     -
     -
   * - fs
     - 2.56
     - 33.4
     - 7.96
     - 2
     -
     -
     -

Against the macro at every code the model is within -6.1 to +3.1 % from
code 2 up on tt and ss, and +10.9 % at code 1 on tt
(runs/model-20261226.txt). Before the word line opens the cells the
model's split is zero. Its failure probability per code is plotted below.

.. figure:: trim_failure.png
   :width: 100%

   Failure probability of a die against TRIM code from the error model, at
   1.62, 1.80 and 1.98 V and each corner's temperature, tt and ss. Values
   below 1e-12 are drawn at 1e-12. Run: runs/model_final-20261226.txt.

5.5 Predicted and chosen codes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model predicts code 2 at every corner, and the self-test controller,
replayed on each die's probe table, chose code 2 for nine of the ten dice
of sign-off and code 1 for the tenth (ss, die 2), which passed at code 0
(runs/signoff-20261226.txt).

6. Characteristics
------------------

The figures below are ngspice runs. Column 15 of the macro and the column
of the offset bench simulate the C-only extraction of the drawn column,
and the other fifteen columns carry its wire on every net, so rows that
depend on them are marked extracted. The run named in each row is
recorded in runs/.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Limit
     - Figure
     - Run
   * - Correct bits, checkerboard and inverse (extracted)
     - tt, 1.8 V, 27 C, TRIM 2
     - 512
     - 512
     - signoff-20261226
   * - Correct bits, a different word in each row
     - tt, inputs 0.5 ns after CLK rises
     - 256
     - 256
     - signoff-20261226
   * - Split at the decision instant, trimmed (extracted)
     - every corner, 2 dice each
     - at least 0 (4 sigma goal)
     - 90.4 mV least (fs), 8.0 sigma
     - signoff-20261226
   * - Read energy per word (extracted)
     - tt, 27 C, TRIM 2, checkerboard
     - 6 pJ
     - 8.27 pJ (not met)
     - sense_amp_macro-20261226
   * - Sense-amplifier offset sigma (extracted)
     - bit lines driven by sources, SE from se_driver, every corner, 30
       samples
     - 12 mV
     - 10.82 mV worst (tt)
     - sense_amp_offset-20261226
   * - Sense-amplifier offset sigma (extracted)
     - as above, tt, 100 samples; 300 samples
     - 12 mV
     - 10.83 mV; 11.06 mV
     - sense_offset_long-20261226
   * - SE to SAQ with 50 mV on the bit lines
     - ss
     - 0.3 ns
     - 0.437 ns (not met)
     - sense_amp_offset-20261226
   * - Charge a read drawn by one sense amplifier
     - ss; tt
     - 60 fC (plan)
     - 97.1 fC; 116.7 fC (not met)
     - sense_amp_offset-20261226
   * - Read SNM, mean less 3 sigma
     - every corner, 40 samples
     - 60 mV
     - 127.2 mV worst (sf)
     - signoff-20261226
   * - Read SNM, no mismatch
     - tt, 1.8 V, 27 C
     - none
     - 343.6 mV
     - butterfly-20261225
   * - Write, word line to 10% of the rail
     - ss, 1.62 V, -40 C, 30 samples
     - 1 ns
     - 0.369 ns worst
     - signoff-20261226
   * - Split added by one trim step, least
     - ss
     - 3 sigma of offset
     - 104.4 mV, 9.2 sigma
     - signoff-20261226
   * - Selected row falling after SE, worst code
     - ss
     - 0.15 ns
     - 101 ps
     - signoff-20261226
   * - High bit line moved by the sense amplifier
     - tt (macro); tt, ss (trim_step)
     - 0.1 V
     - 273 mV; 262 mV (not met)
     - sense_amp_macro-20261226
   * - Array leakage
     - ff, 1.98 V, 85 C
     - 250 nA (stretch)
     - 23.7 nA
     - signoff-20261226
   * - Model split against transistors at the predicted code
     - tt, 1.8 V, 27 C
     - 15 %
     - 2.01 %
     - sense_amp_macro-20261226
   * - Area of the drawn column 15 (sixteen cells and periphery)
     - drawn layout, 4.00 x 87.45 um
     - none
     - 350.8 um2
     - column_layout-20261226

The read energy depends on the word read and on the word read before it,
because a Q output that rises draws its load's charge from the macro's
supply. The energy of each word is given in the table below, from a run at
tt, 1.8 V, 27 C and TRIM 2 that reads preset words, each read after its
own inverse (macro_energy in runs/sense_amp_macro-20261226.txt, column
15 extracted). The limit is 6 pJ for every word, and every word misses it.
The energy of each block of a read is in runs/energy_blocks-20261226.txt.

.. list-table::
   :header-rows: 1

   * - Word read
     - Read before it
     - Energy (pJ)
   * - 0x0000
     - 0xFFFF
     - 7.88
   * - 0xFFFF
     - 0x0000
     - 8.56 (worst)
   * - 0x5555 and 0xAAAA
     - the other of the two
     - 8.21

The read butterfly of the bit cell is shown below. Both lobes are equal
without mismatch, and the low node of a read rises to 236 mV.

.. figure:: bitcell_butterfly.png
   :width: 100%

   Read butterfly of the bit cell at tt, 1.8 V, 27 C, with the word line and
   both bit lines at VDD and no mismatch. The squares are the largest in
   each lobe. Run: runs/butterfly-20261225.txt.

The drawn column is shown below, cut into pieces side by side. It is as
wide as the bit cell, 4.0 um, so every line that crosses the array crosses
one full column. The bit cells are mirrored in pairs, and the sense
amplifier's input and latch units are placed ABBA along one stack with a
dummy gate at every strip end.

.. figure:: sram_column_layout.png
   :width: 100%

   Layout of column 15, drawn by layout/sram_column.tcl and plotted by
   ``make layout_plot``. Runs: runs/column_layout-20261226.txt, and the
   wider latch units of runs/sense_amp_offset-20261226.txt.

7. Self-test controller
-----------------------

The March C- self-test controller ``segmora_bist`` runs the trim search of
section 5.1 on the die and drives CE, WE, A, D and TRIM. Its pins, timing
and results are given in its own datasheet, doc/self_test.rst, which also
states the setup, hold and access that it assumes of the macro (section
4.2). In trimmed_read the controller's RTL replays its search in Icarus on
each die's probe table, so the code that the bench prints is the
controller's choice.

8. Limitations
--------------

The read energy is above its limit for every word (section 6). By block,
the sixteen sense amplifiers miss most: each draws 97 to 117 fC a read
against the 60 fC of its budget, in the reset of its latch, x and tail
nodes, its latch PMOS and its two buffer stages. The timer and the control
block follow, and the bit lines swing about 0.7 V at TRIM 2 because every
trim step is sized on fs and is about twice that on tt. The sense
amplifier resolves 50 mV in 0.437 ns at ss against its 0.3 ns budget,
because latch units large enough for the offset limit regenerate slowly at
-40 C. Its input units draw their channel charge from the bit lines as the
tail falls, which moves the high bit line by up to 273 mV against 0.1 V.
The timer's bias is 1.8 to 2.4% above its final value at the DWL edge, the
same in every cycle. The 20-die trim sweep was not run again in full on
this circuit (section 5.3). Noise is an estimate from .noise, and no
transient run simulates it. signoff/pending lists each open item with its
reason.
