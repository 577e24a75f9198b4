.. ---------------------------------------------------------------------------
.. design_review.rst: review findings and what covers each
.. ---------------------------------------------------------------------------

Design review
=============

The plan of the macro was reviewed by reading it against the requirements,
before any design work. Each finding below gave a failing case. The table
keeps the case, its severity, the fix taken and the test or run that covers
it, with its status at the last recorded run.

1. Findings of the plan review
------------------------------

The first eight findings came from the review of the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 36

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - 1
     - One guard step on a die whose first passing code sits just above its
       largest offset leaves under 4 sigma after a 25% drop over corners.
     - serious
     - A step of at least 4.5 sigma at ss, and a replica-biased timer so
       that the split at one code drops by at most 15% from the trim
       condition to any corner.
     - Rows trim_step (goal trim_step_over_offset) and bitline_split (goal
       split_over_offset). trim_step at ss gives 35.7 mV a step, 4.43 sigma
       of the 8.05 mV worst offset sigma, and the least trimmed split is
       265 mV (``runs/signoff-20261225.txt``). The 4.5 sigma target is
       missed by a little. Per process, the split fell by at most 9.9% (sf)
       from 1.62 V and 27 C to the corner in the first timer
       (``runs/timer_trim_step-20261225.txt``). The
       recorded 20-die sweep is not run yet (open, listed).
   * - 2
     - Address reaching the row gates after WLEN at ss makes a read of word
       1 after word 0 return word 0.
     - serious
     - Input latches transparent while CLK is low, so the address is
       predecoded before the edge. WLEN waits for PCB and falls straight
       from CLK.
     - function_corners at ff and ss (trimmed_read), and a read of word 1
       right after word 0 in every pass of the pattern. The bench item that
       prints the setup time at ss is not built yet (open, listed).
   * - 3
     - No corner was slow NMOS and hot.
     - serious
     - Locked corners sf and fs at 1.62 V and 85 C.
     - Every row runs at sf and fs. Note that the kit's sf corner lowers the
       NMOS threshold and raises the PMOS one, so the slow-NMOS hot case is
       the fs corner. Both are run, so the case is covered.
   * - 4
     - The fixed part of the SE path is worth over 100 mV of split, every die
       passes at code 0 and the trim trades nothing.
     - minor
     - Design target of at most 2 sigma of split at code 0 on the typical
       process at the trim condition.
     - trim_step prints the split at every code. At tt and 1.62 V the split
       at code 0 was 739 mV with the first timer, and 1056 mV at ss with the
       present one, because the cell reads at about 120 uA. Every trimmed
       die passes at code 0 (open, listed). DWL now leads the rows by the
       two gates of the SE cut, which is not enough to compensate.
   * - 5
     - The macro benches were over their CPU budget.
     - serious
     - The trim search reads a preset array and bisects at most four codes.
       Decks set a maximum step and save only what their figures need, and
       the macro decks use the KLU solver.
     - The CPU of each bench is recorded in the README, and .ci/run prints
       its own. The clean-clone CI runs took 171 and 182 CPU minutes.
       macro_typical takes 6.6 to 6.9 minutes (8 budgeted), and a trimmed
       die 11 to 18, 20 to 22 at ff (15 budgeted). trimmed_read is over
       its budget and within twice it (open, listed)
       (``runs/signoff-klu-20261225.txt``).
   * - 6
     - A read at the boundary of two passes gives no Q edge, so a read that
       never fired SE scores correct.
     - minor
     - The inverse pass is read downward, so every read after the first
       flips all 16 outputs.
     - tests/test_macro_check.py (stuck output, every read flips), and the
       pattern of macro_typical and trimmed_read.
   * - 7
     - The word line stays on 0.5 ns after SE and the bit-line energy
       doubles.
     - minor
     - SE ends the selected word line. It first pulled the row drivers low
       through a kill buffer, and now takes the rows' enable away ahead of
       the row gates.
     - read_energy and bl_swing_mv of macro_typical. SE itself comes when the
       falling bit line is near 0 V, so the swing is 1.82 V and read_energy
       is missed (6.32 pJ, open, listed).
   * - 8
     - 1 nA a cell over 256 cells is above the 250 nA stretch limit.
     - minor
     - 0.8 nA a cell at ff and 85 C, checked in the sizing sweep.
     - array_leakage gives 23.7 nA at ff and 85 C
       (``runs/cell_array_leakage-20261225.txt``).

2. Cases of the second review
-----------------------------

The three cases below came from a second reading of the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 36

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - 9
     - Inputs that change just after CLK rises reach the write drivers and
       the timer enable when the latches open at the CLK fall, while DWL,
       the timer and the old word line are still high.
     - serious
     - The latches and PCB are held by CLK or DWL, so they open only once
       DWL is low. WEN and the timer enable are gated by WLEN, which falls
       first.
     - macro_address changes every input 0.5 ns after CLK rises (write after
       write, and write then read). Row address_typical.
   * - 10
     - The pattern repeats every two words, so a decoder that aliases rows
       0 and 8 reads all 512 bits correctly.
     - serious
     - A pass that writes a different value to each word and reads all of
       them back.
     - macro_address and row address_typical.
       tests/test_macro_check.py fails a run in which word 8 is lost.
   * - 11
     - SE pulls DWL low, the timer releases SE, and the access repeats until
       CLK falls.
     - serious
     - The DWL driver has its kill input tied low, so DWL follows WLEN. SE
       ends only the 16 rows, by cutting their enable.
     - Rows sense_once_per_read, sense_in_every_read and no_sense_in_writes
       (SE edges counted in every cycle of macro_typical, which gives one a
       read and none in writes). macro_long_clock holds CLK high for 50 ns
       (a 10 MHz clock) over three writes and three reads, and its rows
       long_clock_bits, sense_once_long_clock, sense_every_read_long_clock
       and no_sense_in_long_writes give 48 correct bits, one SE pulse a read
       and none in writes (``runs/macro_long_clock-20261225.txt``).
