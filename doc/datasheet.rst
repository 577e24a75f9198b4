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
StrongARM sense amplifier whose inputs are isolated from the bit lines while
it resolves. A 4-to-16 row decoder with 2:4 predecode drives the word
lines. Sense enable (SE) comes from a current-starved stage that is started
by a dummy word line and biased by a replica of the cell's read stack, so
the sense time follows the cell current over process and temperature. The
selected row is enabled through a rise-only copy of that stage at code 0,
so the split at SE is set by the trim loads alone. A 3-bit trim code adds
up to seven switched loads to the stage, and production test chooses the
code once per die. Column 15 is drawn, and its figures below come from its
C-only extraction inside the macro.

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
   |   StrongARM sense_amp with isolated inputs (col 15 drawn)|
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

CE, WE, A and D pass through latches that are transparent while CLK, DWL
and the row enable are all low. The address is therefore decoded before the
rising edge. While CLK is low the bit lines are precharged and every word
line is low.

On the rising edge of CLK the latches close, the timer's bias turns on, the
precharge turns off (PCB rises) and WLEN follows PCB. The dummy word line
rises and starts the timer. The row enable (ROWEN) rises through the copy
of the timer's code-0 path, and the selected word line follows it. In a
read, SE rises after the coded delay and the sense amplifiers resolve
while their inputs are isolated. CUT, a twin of the SE driver, rises with
SE and takes the selected word line down, at most 85 ps after SE at ss
(section 6). The output
latches capture, and Q holds until the next read. In a write, the write
drivers pull one line of each pair low while the word line is high, and SE
stays low. On the falling edge, WLEN and ROWEN fall and the precharge
returns once DWL and ROWEN are low. SE falls only after the precharge has
started, so the sense inputs reconnect to bit lines that the precharge
holds.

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
setup time is negative because the input latches close on a copy of CLK
delayed by an OR gate. The self-test controller is timed with the larger
budgets of its flow, and its hold slack is 0.078 ns against them. The
access of the 60 swept dice is given in section 5.3.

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
     - -0.022 ns
     - signoff-timing-20261225
   * - Input hold, A, D and WE after CLK, measured
     - th
     - ss
     - 0.104 ns
     - block_budgets-20261225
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
     - 3.01 ns worst (ss)
     - signoff-timing-20261225
   * - CLK high time, one SE pulse a read and 48 of 48 bits
     -
     - tt, 100 ns period
     - 49.9 ns
     - signoff-timing-20261225

The benches change the inputs 1.0 ns after the falling edge of CLK, except
macro_address, which changes them 0.5 ns after the rising edge and reads
256 of 256 bits (section 6).

The edges of one write and one read at tt are given in the table below,
measured on column 15 and row 5 of a die without mismatch at TRIM 3
(runs/read_waveform-20261225.txt). Times are taken at half the supply,
except the written bit line at 10% of it.

.. list-table::
   :header-rows: 1

   * - Edge
     - From
     - Read (ns)
     - Write (ns)
   * - DWL rises
     - CLK rises
     - 0.79
     - not measured
   * - Bit line driven low
     - CLK rises
     -
     - 0.98
   * - WL rises
     - CLK rises
     - 1.10
     - 1.10
   * - SE rises
     - CLK rises
     - 1.18
     - stays low
   * - WL falls
     - CLK rises
     - 1.24
     -
   * - Q changes
     - CLK rises
     - 1.85
     -
   * - WL falls
     - CLK falls
     -
     - 0.40
   * - Precharge on (PCB falls)
     - CLK falls
     - 0.99
     - not measured
   * - SE falls
     - CLK falls
     - 1.54
     -

The figure below shows that read. The split between BL15 and BLB15 where
SE crosses a quarter of the supply is 87.6 mV, and the low bit line stops
at 1.35 V once the word line is cut.

.. figure:: read_waveform.png
   :width: 100%

   Read of word 5 at tt, 1.8 V, 27 C, TRIM 3, no mismatch: CLK, WL5 and SE
   (top), BL15 and BLB15 of the drawn column (middle) and Q15 (bottom).
   Run: runs/read_waveform-20261225.txt.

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

The bit-line split is taken where SE crosses a quarter of the supply,
because the sense amplifier's tail starts to conduct there. It is signed
toward the stored data. The rows are held back by about one code, so
codes 0 and 1 leave almost no split there. At the trim condition the split
grows by 33.7 mV (tt) and 31.1 mV (ss) from code 1 to code 2, to 34.7 mV
and 30.8 mV, and by over 110 mV at every later step
(runs/signoff-timing-20261225.txt). A die with small
offsets can still pass at code 0, because the sense amplifier goes on
integrating the split after its tail starts to conduct.

.. figure:: trim_split.png
   :width: 100%

   Bit-line split at the tail's onset against TRIM code, from trim_step
   without mismatch on the tt and ss processes. The curves at 1.98 V, -40 C
   and at 1.62 V, 85 C are the split at the trim condition plus the change
   recorded for that condition. Dashed lines are the error model at each
   corner's temperature. Runs: runs/signoff-timing-20261225.txt and
   runs/model-20261225.txt.

5.3 Code distribution
~~~~~~~~~~~~~~~~~~~~~

The trim sweep ran 20 dice at each of tt, ss and ff. Each die is one
mismatch sample, trimmed as in 5.1 and then run through the pattern at its
corner with its chosen code. The codes it found are given in the table
below (runs/trim_sweep-20261225.txt). sf and fs were not swept.

.. list-table::
   :header-rows: 1

   * - First passing code
     - Chosen code
     - tt
     - ss
     - ff
   * - 0
     - 1
     - 1
     - 1
     - 5
   * - 1
     - 2
     - 9
     - 8
     - 9
   * - 2
     - 3
     - 10
     - 10
     - 6
   * - 3
     - 4
     - 0
     - 1
     - 0
   * - Rejected
     -
     - 0
     - 0
     - 0

Every one of the 60 dice read the pattern correctly at its chosen code.
The least split over all columns and reads was -2.1 mV at tt, 6.7 mV at
ss and -5.8 mV at ff, each on a die that chose code 1, against an offset
sigma of 6.37, 7.25 and 6.41 mV. Access was 1.93 to 1.99 ns at tt, 2.99
to 3.18 ns at ss and 1.35 to 1.45 ns at ff.

5.4 Failure probability
~~~~~~~~~~~~~~~~~~~~~~~

An error model predicts the failure probability of a die at each code from
block runs at the corner's process (runs/model-20261225.txt). A read of
column 0 through ctrl, row_decoder and se_timer gives the bit-line slew S
(the chord from 50 to 200 mV) and the onset t0 of the split after the word
line's half-supply point, and the same run at every code gives d(c), the
time from the word line at half supply to SE at a quarter supply. Sixteen
seeded offset draws of the drawn column's sense amplifier give the offset
sigma, and a .noise run of its input pair at the start of integration gives
the noise, as an estimate over the 5 GHz bandwidth of a 100 ps window. The
model then reads as follows, with s the root sum of squares of offset and
noise and Q the normal tail probability.

::

   split(c) = S (d(c) - t0)
   P(c)     = 1 - (1 - 2 Q(split(c) / s))^16

The predicted code is the first code at which the median die passes at the
trim condition (P(c) at most 0.5), plus one guard step. The model's split
at that code is compared with the transistor split of the same read path
at the corner's own supply and temperature. The figures are given in the
table below.

.. list-table::
   :header-rows: 1

   * - Corner
     - S at trim (mV/ps)
     - t0 at trim (ps)
     - s (mV)
     - Predicted code
     - Model split (mV)
     - Transistor split (mV)
     - Error
   * - tt
     - 3.85
     - 14.1
     - 5.08
     - 3
     - 139.8
     - 139.7
     - 0.03 %
   * - ss
     - 2.98
     - 20.2
     - 7.61
     - 4
     - 299.3
     - 330.2
     - 9.4 %
   * - ff
     - 4.82
     - 9.1
     - 5.10
     - 3
     - 194.4
     - 199.3
     - 2.5 %
   * - sf
     - 4.48
     - 8.4
     - 5.12
     - 3
     - 173.9
     - 178.8
     - 2.7 %
   * - fs
     - 3.10
     - 18.9
     - 4.90
     - 4
     - 156.2
     - 161.6
     - 3.3 %

The model takes the split at the tail's onset as all that the sense
amplifier sees, so codes 0 and 1, whose SE comes before t0, fail for
certain in the model. Transistor dice often pass at code 1, because the
sense amplifier goes on integrating after its tail starts to conduct, so
the model's code is about one step above the sweep's median die. Its
failure probability per code is plotted below.

.. figure:: trim_failure.png
   :width: 100%

   Failure probability of a die against TRIM code from the error model, at
   1.62, 1.80 and 1.98 V and each corner's temperature. Values below
   1e-12 are drawn at 1e-12. Run: runs/model-20261225.txt.

5.5 Predicted and chosen codes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model's predicted code is given in the table below beside the code
that the self-test controller chose for the two dice of sign-off at each
corner, from one run of both benches (runs/trim_model_codes-20261225.txt).
The controller's choice is its RTL's, replayed on each die's probe table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model's predicted code
     - Controller's code, die 1
     - Controller's code, die 2
   * - tt
     - 3
     - 3
     - 3
   * - ss
     - 4
     - 4
     - 3
   * - ff
     - 3
     - 2
     - 3
   * - sf
     - 3
     - 3
     - 2
   * - fs
     - 4
     - 3
     - 3

The model's code is never below the controller's, and it is one step above
on five of the ten dice.

6. Characteristics
------------------

The figures below are ngspice runs with estimated wire loads. Column 15 of
the macro and the column of the offset bench simulate the C-only extraction
of the drawn column, and rows that depend on them are marked extracted. The
run named in each row is recorded in runs/.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Limit
     - Figure
     - Run
   * - Correct bits, checkerboard and inverse (extracted)
     - tt, 1.8 V, 27 C, TRIM 3
     - 512
     - 512
     - signoff-timing-20261225
   * - Correct bits, a different word in each row
     - tt, inputs 0.5 ns after CLK rises
     - 256
     - 256
     - signoff-timing-20261225
   * - Bit-line split at the tail's onset, trimmed (extracted)
     - every corner, 2 dice each
     - at least 0 (4 sigma goal)
     - 10.8 mV least (sf), 1.50 sigma
     - signoff-timing-20261225
   * - Read energy per word (extracted)
     - tt, 27 C, TRIM 3, checkerboard
     - 6 pJ
     - 7.81 pJ (not met)
     - signoff-timing-20261225
   * - Sense-amplifier offset sigma (extracted)
     - every corner, 30 samples
     - 12 mV
     - 7.25 mV worst (ss)
     - signoff-timing-20261225
   * - Read SNM, mean less 3 sigma
     - every corner, 40 samples
     - 60 mV
     - 127.2 mV worst (sf)
     - signoff-timing-20261225
   * - Read SNM, no mismatch
     - tt, 1.8 V, 27 C
     - none
     - 343.6 mV
     - butterfly-20261225
   * - Write, word line to 10% of the rail
     - ss, 1.62 V, -40 C, 30 samples
     - 1 ns
     - 0.311 ns worst
     - signoff-timing-20261225
   * - Split added by one trim step, least
     - ss
     - 3 sigma of offset
     - 0.3 mV, from code 0 to code 1 (not met)
     - signoff-timing-20261225
   * - Selected row falling after SE, worst code
     - ss
     - 0.15 ns
     - 85 ps
     - signoff-timing-20261225
   * - High bit line moved by the sense amplifier, worst code
     - tt, ss
     - 0.1 V
     - 68 mV
     - signoff-timing-20261225
   * - Array leakage
     - ff, 1.98 V, 85 C
     - 250 nA (stretch)
     - 23.7 nA
     - signoff-timing-20261225
   * - Model split against transistors at the predicted code
     - tt, 1.8 V, 27 C
     - 15 %
     - 0.03 %
     - model-20261225
   * - Area of the drawn column 15 (sixteen cells and periphery)
     - drawn layout
     - none
     - 1767.3 um2
     - column_area-20261225

The read energy depends on the word read and on the word read before it,
because a Q output that rises draws its load's charge from the macro's
supply. The energy of each word is given in the table below, from a run at
tt, 1.8 V, 27 C and TRIM 3 that reads preset words, each read after its
own inverse (runs/energy_pattern-20261225.txt, column 15 extracted). The
limit is 6 pJ for every word, and the worst word, all ones, misses it.

.. list-table::
   :header-rows: 1

   * - Word read
     - Read before it
     - Energy (pJ)
   * - 0x0000
     - 0xFFFF
     - 7.41
   * - 0xFFFF
     - 0x0000
     - 8.10 (worst)
   * - 0x5555 and 0xAAAA
     - the other of the two
     - 7.76

The read butterfly of the bit cell is shown below. Both lobes are equal
without mismatch, and the low node of a read rises to 236 mV.

.. figure:: bitcell_butterfly.png
   :width: 100%

   Read butterfly of the bit cell at tt, 1.8 V, 27 C, with the word line and
   both bit lines at VDD and no mismatch. The squares are the largest in
   each lobe. Run: runs/butterfly-20261225.txt.

The drawn column is shown below. The bit cells are mirrored in pairs, and
the sense amplifier's input and latch pairs are split into unit devices
placed ABBA with a dummy at each end.

.. figure:: sram_column_layout.png
   :width: 100%

   Layout of column 15, drawn by layout/sram_column.tcl and plotted by
   ``make layout_plot``. Run: runs/column_area-20261225.txt.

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

The read energy is above its limit for every word (section 6). The isolated
sense inputs are pulled down with the tail in every read and recharged from
the supply, and the trim and copy loads switch in every read. Codes 0 and 1
leave almost no split at the tail's onset, so the first trim step is under
1 mV there, and a die whose first passing code is 1 chooses code 2, whose
split was 5.4 to 43.1 mV in the sweep of section 5.3. A die that passes at
code 0 chooses code 1, with a split near zero at the tail's onset. The
sense amplifier resolves 50 mV in 0.81 ns at ss against its 0.3 ns block
budget (runs/block_budgets-20261225.txt). The error model takes the split at the tail's onset only, so it
predicts a code about one step above the median die's. Noise is an
estimate from .noise, and no transient run simulates it. signoff/pending
lists each open item with its reason.
