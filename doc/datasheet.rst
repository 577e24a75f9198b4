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

3. Operation
------------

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
SE and takes the selected word line down within about 0.1 ns. The output
latches capture, and Q holds until the next read. In a write, the write
drivers pull one line of each pair low while the word line is high, and SE
stays low. On the falling edge, WLEN and ROWEN fall and the precharge
returns once DWL and ROWEN are low. SE falls only after the precharge has
started, so the sense inputs reconnect to bit lines that the precharge
holds.

SE fires once per read however long CLK stays high.

The benches run a 10 ns cycle at 50% duty, and one run holds CLK high for
50 ns. The table below gives the input timing that the benches apply.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Run
   * - Inputs change after the CLK fall
     - 1.0 ns (macro_typical, trimmed_read)
     - signoff-timing-20261225
   * - Inputs change after the CLK rise (hold)
     - 0.5 ns (macro_address)
     - signoff-timing-20261225
   * - CLK high time, one SE pulse a read and 48 of 48 bits
     - 49.9 ns at a 100 ns period (macro_long_clock)
     - signoff-timing-20261225

4. Trim
-------

The tester works at 1.62 V and 27 C. It steps the code upward from 0, reads
both polarities on every column at each step, and keeps the first passing
code plus one guard step. A die whose first passing code is 7, or that
never passes, is rejected. The rows are held back by about one code, so
codes 0 and 1 leave almost no split where the tail starts to conduct. At
the trim condition the split there grows by 34.7 mV (tt) and 30.8 mV (ss)
from code 1 to code 2, and by over 110 mV at every later step
(``runs/signoff-timing-20261225.txt``). A die with small offsets can still
pass at code 0, because the sense amplifier goes on integrating the split
after its tail starts to conduct. In the 20-die sweep at tt and ss the
first passing code was 0 for one die at each corner, 1 for 17, 2 for 20 and
3 for one (``runs/trim_sweep-20261225.txt``).

The trimmed_read bench does the same search in one probe run a die. Words 0
and 1, preset to 0x5555 and 0xAAAA, are read at every code with TRIM
stepped between cycles (16 reads). The bench then writes and reads the
checkerboard and its inverse at the corner with the chosen code. The
probe reads two words only and has no write before its reads, and neither
run simulates noise.

The bit-line split is taken where SE crosses a quarter of the supply,
because the sense amplifier's tail starts to conduct there. It is signed
toward the stored data.

5. Characteristics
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
   * - Read access, CLK to Q, trimmed (extracted)
     - every corner, 2 dice each
     - 4.5 ns
     - 3.01 ns worst (ss)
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
   * - Input setup time, A, D and WE to CLK
     - ss
     - 1.5 ns (flow constraint)
     - -0.022 ns
     - signoff-timing-20261225
   * - Array leakage
     - ff, 1.98 V, 85 C
     - 250 nA (stretch)
     - 23.7 nA
     - signoff-timing-20261225
   * - Area of the drawn column
     - 16 cells and periphery
     - none
     - 1767 um2 (16.7 x 97.6 um)
     - signoff-timing-20261225

6. Limitations
--------------

The read energy is above its limit. The isolated sense inputs are pulled
down with the tail in every read and recharged from the supply, and the
trim and copy loads switch in every read. Codes 0 and 1 leave almost no
split at the tail's onset, so the first trim step is under 1 mV there, and
a die whose first passing code is 1 chooses code 2, whose split is 10 to
45 mV. The sense amplifier resolves 50 mV in 0.81 ns at ss against its
0.3 ns block budget. The error model is not built, the self-test
controller does not yet choose the code in trimmed_read, and the energy of
other data patterns is not run. signoff/pending lists each open item with
its reason.
