.. ---------------------------------------------------------------------------
.. design_review.rst: review findings and what covers each
.. ---------------------------------------------------------------------------

Design review
=============

The plan of the macro was reviewed by reading it against the requirements,
before any design work, and the first circuit and the changed plan were
reviewed again. Each finding below gave a failing case. The table
keeps the case, its severity, the fix taken and the test or run that covers
it, with its status at the run it names. The statuses of findings 1 to 17
are those of the earlier circuit's runs (files dated 20261225). Every row
that covers them ran again on the present circuit in
``runs/signoff-20261226.txt``, whose failures are the ones listed under
findings 18 to 30 and in signoff/pending.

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
       split_over_offset). With the rows held back for the search to bind,
       the least step at ss is the step from code 0 to code 1 (0.3 mV), and
       the least trimmed split is 10.8 mV, 1.50 sigma of the 7.25 mV worst
       offset sigma (``runs/signoff-timing-20261225.txt``). Both goals are
       missed (listed). The 20-die sweep at tt, ss and ff is recorded in
       ``runs/trim_sweep-20261225.txt``.
   * - 2
     - Address reaching the row gates after WLEN at ss makes a read of word
       1 after word 0 return word 0.
     - serious
     - Input latches transparent while CLK is low, so the address is
       predecoded before the edge. WLEN waits for PCB and falls straight
       from CLK.
     - function_corners at ff and ss (trimmed_read), and a read of word 1
       right after word 0 in every pass of the pattern. Row input_setup
       gives -0.022 ns at ss (``runs/signoff-timing-20261225.txt``).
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
     - Row trim_code0_split: -0.02 mV at tt, 1.62 V, 27 C
       (``runs/signoff-timing-20261225.txt``). The ten dice of sign-off
       first pass at codes 1 to 3 and choose 2 to 4.
   * - 5
     - The macro benches were over their CPU budget.
     - serious
     - The trim search reads two preset words at every code in one probe
       run. Decks set a maximum step and save only what their figures need,
       and the macro decks use the KLU solver.
     - The CPU of each bench is recorded in the README, and .ci/run prints
       its own: about 247 CPU minutes against 240 (listed,
       ``runs/signoff-ci-20261225.txt``). macro_typical takes 7.9 minutes
       (8 budgeted) and a trimmed die 10.1 to 18.5 minutes (20 budgeted);
       trim_step and the model are over their budgets (listed,
       ``runs/bench_cpu-20261225.txt``).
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
     - CUT, SE's twin driver, ends the selected word line through the
       predecoded lines (finding 10 below).
     - Rows sense_cut (macro_typical) and word_line_cut (trim_step at ss).
       read_energy is still missed (finding 10).
   * - 8
     - 1 nA a cell over 256 cells is above the 250 nA stretch limit.
     - minor
     - 0.8 nA a cell at ff and 85 C, checked in the sizing sweep.
     - array_leakage gives 23.7 nA at ff and 85 C
       (``runs/cell_array_leakage-20261225.txt``).

2. Cases of the second reading
------------------------------

The three cases below came from a second reading of the plan. They are
numbered S1 to S3 to keep them apart from the review's own numbers.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 36

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - S1
     - Inputs that change just after CLK rises reach the write drivers and
       the timer enable when the latches open at the CLK fall, while DWL,
       the timer and the old word line are still high.
     - serious
     - The latches and PCB are held by CLK or DWL, so they open only once
       DWL is low. WEN and the timer enable are gated by WLEN, which falls
       first.
     - macro_address changes every input 0.5 ns after CLK rises (write after
       write, and write then read). Row address_typical.
   * - S2
     - The pattern repeats every two words, so a decoder that aliases rows
       0 and 8 reads all 512 bits correctly.
     - serious
     - A pass that writes a different value to each word and reads all of
       them back.
     - macro_address and row address_typical.
       tests/test_macro_check.py fails a run in which word 8 is lost.
   * - S3
     - SE pulls DWL low, the timer releases SE, and the access repeats until
       CLK falls.
     - serious
     - The DWL driver is never cut, so DWL follows WLEN. CUT, the twin of
       the SE driver, ends only the 16 rows, through the predecoded lines.
     - Rows sense_once_per_read, sense_in_every_read and no_sense_in_writes
       (SE edges counted in every cycle of macro_typical, which gives one a
       read and none in writes). macro_long_clock holds CLK high for 50 ns
       (a 10 MHz clock) over three writes and three reads, and its rows
       long_clock_bits, sense_once_long_clock, sense_every_read_long_clock
       and no_sense_in_long_writes give 48 correct bits, one SE pulse a read
       and none in writes (``runs/signoff-ci-20261225.txt``).


3. Findings of the circuit review
---------------------------------

The first circuit was reviewed with its CI waveforms. The fixes below were
built together, so the figures come from the runs named in each row and
from the sign-off run recorded in ``runs/signoff-timing-20261225.txt``.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 36

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - 9
     - The timer's bias was enabled after DWL rose and carried over from the
       cycles before, so SE moved with the access history.
     - serious
     - BIASEN rises with CLK in every cycle and stops when SE fires or the
       rows are enabled in a write. trim_step takes its start from one CLK
       edge through ctrl, decoder and timer.
     - Row bias_settled (VBN short of its final value at the DWL edge, at
       most 1%, tt and ss). Row sense_delay_history of macro_trim: SE delay
       after a write, a read and idle cycles within 0.09 ps at tt
       (``runs/signoff-ci-20261225.txt``).
   * - 10
     - SE reached the selected row through eight gates (0.65 ns at ss), and
       the input pair's kickback pulled the high bit line down by about
       0.7 V.
     - serious
     - CUT ends the rows through the PA predecode NOR. Isolation PMOS
       devices part the input pair from the bit lines while SE is high, and
       SE falls only after the precharge has started, so the inputs
       reconnect to held bit lines.
     - Rows sense_cut and sense_kick (macro_typical, tt) and word_line_cut,
       trim_kick (trim_step, tt and ss). The cut is 68 ps at tt and 85 ps
       at ss, and the kick 51 mV in macro_typical and at most 68 mV in
       trim_step (``runs/signoff-timing-20261225.txt``). read_energy has four new attempts, 8.05 to
       7.29 pJ, and is still missed at 7.66 pJ
       (``runs/read_energy-20261225.txt``, listed).
   * - 11
     - Code 0 always passed, so the search never ran its bisection, guard
       step or reject path, and a swapped TRIM bus passed every check.
     - serious
     - One probe run a die reads two preset words at every code with TRIM
       stepped between cycles, and the search takes the first passing code
       from that table. The rows are held back about one step, so codes 0
       and 1 leave almost no split at the tail's onset.
     - trimmed_read prints first_code, trim_code, rejected (row
       trim_rejected) and cpu_s. Row trim_monotonic of macro_trim, and the
       fault trim_bus_swap, which swaps TRIM0 and TRIM2 in the macro's
       netlist and fails it. The ten dice of sign-off first pass at codes 1
       to 3; in the 20-die sweep at tt, ss and ff seven of 60 dice passed
       at code 0 (``runs/trim_sweep-20261225.txt``, listed). The
       controller's RTL replays the search on each die's probe table in
       Icarus, and row trim_search_agrees checks its choice against the
       tester's rule (tests/test_trimmed_read.py runs the replay on known
       tables).
   * - 12
     - Lesser findings: the split was taken at SE's half-supply point; no
       read of one word twice; energy depends on data; stale statements
       and block budgets not listed.
     - minor
     - split_mv is taken where SE crosses a quarter of the supply.
       macro_reread reads one word twice at fs. The stale pending row,
       ctrl comments, failure notes and CPU columns were corrected, and the
       block budgets got their own benches.
     - tests/test_macro_check.py (split at the tail's onset), row
       reread_hot at fs, and rows precharge_restore, write_edge,
       sense_resolve, q_edge, timer_trim_range and decoder_dwl
       (``runs/block_budgets-20261225.txt``). sense_resolve is missed at
       ss (listed). Row read_energy_pattern of macro_energy takes the worst of
       all-zeros, all-ones and checkerboard words, 8.10 pJ for all-ones
       (``runs/energy_pattern-20261225.txt``, listed).

4. Findings of the review of the changed plan
---------------------------------------------

The plan as changed for the second phase was reviewed by reading. The rows
below say what was built against each finding.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 36

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - 13
     - Rows delayed by gates drift against the replica-biased timer from
       1.62 V and 27 C to the corners.
     - serious
     - The rows are enabled through ROWEN, a rise-only copy of the timer's
       code-0 path on the same bias, with the timer's ramp loads and a copy
       of the SE driver.
     - trim_step prints the same-die change of the split at every code from
       the trim condition to 1.98 V and -40 C and to 1.62 V and 85 C, at tt
       and ss, and bitline_split runs at every corner
       (``runs/signoff-timing-20261225.txt``).
   * - 14
     - CI would take 315 to 420 CPU minutes once the trim binds.
     - serious
     - The one-run probe (about 16 reads a die), the layout fault aimed at
       LVS, and the CPU of each die printed.
     - .ci/run prints its CPU time: about 247 CPU minutes against 240
       (``runs/signoff-ci-20261225.txt``, listed). The ff dice take 17.6
       to 18.5 minutes each.
   * - 15
     - A pull-down on every row driver costs about 170 fF of switching gate.
     - serious
     - The cut enters the four PA predecode lines only. The word-line
       driver has no kill input.
     - Rows sense_cut and read_energy, as in finding 10.
   * - 16
     - A delay on both edges of the row enable would re-open the rows after
       SE.
     - serious
     - The copy is rise-only: ROWEN falls with the copy's enable at the
       CLK fall, and the rows fall from the predecoded lines.
     - Rows one_row_per_cycle, no_precharge_on_open_row (macro_typical) and
       one_row_per_long_cycle, no_precharge_on_open_row_long_clock
       (macro_long_clock), all met at tt
       (``runs/signoff-ci-20261225.txt``).
   * - 17
     - Lesser findings: the split at code 6, the step on every process, the
       rows' delay in the access budget, and the controller's timing
       against the macro's latches.
     - minor
     - Rows trim_code6_split and trim_step_at_trim at tt and ss, the
       processes at the trim condition in
       ``runs/timer_rows_cut-20261225.txt``, decoder_dwl for the rows'
       path, and input_setup and input_hold at ss, which the flow's
       constraints cover.
     - The split at code 6 is met. The step from code 0 to code 1 is under
       1 mV, because the rows are held back for the search to bind, so
       trim_step_at_trim is missed (listed). At ss the setup is -0.022 ns
       and the hold 0.104 ns, against the 1.5 ns and 0.5 ns of the
       constraints (``runs/block_budgets-20261225.txt``).

5. Findings of the review of the drawn column, the trim and the model
---------------------------------------------------------------------

The circuit with its drawn column 15 was reviewed by simulation. The rows
below say what was built against each finding, with the status at the
runs named.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 36

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - 18
     - The fifteen schematic columns carried half the drawn column's load,
       so the energy and the split were optimistic.
     - serious
     - Every schematic column carries the drawn column's wire on every
       net, typed out from the C-only extraction by spice/gen_netlists.py
       (spice/column_loads.py), and the lines that cross the array carry
       sixteen shares. The macro's own estimates cover only what lies
       outside the array.
     - Own row column_load_match (every net within 10%): 8.12% worst (xl)
       on the compact column (``runs/column_layout-20261226.txt``). Every
       macro figure below is taken on these loads.
   * - 19
     - The isolated sense inputs held a fifth of the bit-line split at the
       tail's onset and resolved 50 mV in 0.81 ns at ss.
     - serious
     - A StrongARM with its input units directly on BL and BLB, latch
       nodes reset only (``runs/sense_amp-20261226.txt``). split_mv is
       taken at the amplifier's inputs, where a replica of its tail
       reaches 1% of its current, and names its column.
     - macro_typical prints input_split_ratio, 1.000 on column 15 (the
       inputs are the bit lines). With latch units W 2.8, sense_resolve is
       0.437 ns at ss against 0.3 (listed), the offset sigma on the
       extracted column is 9.93 to 10.82 mV against 12 (finding 32), and
       the amplifier draws 97 to 117 fC a read against 60
       (``runs/sense_amp_offset-20261226.txt``). The kick on the high bit
       line is 273 mV in macro_typical against 100 (listed,
       ``runs/sense_amp_macro-20261226.txt``).
   * - 20
     - The timer took a third of the read energy, and the stated cause of
       the miss was wrong.
     - serious
     - The bias at 1.5 cell currents instead of 4, CUT and CUTC on a small
       driver, D latches opened only in writes, a lighter output latch and
       PCB buffer, and a compact column (SE 3.39 fF of wire a column). A
       per-block energy run gives each block's share.
     - ``runs/energy_blocks-20261226.txt``: the blocks sum to energy_pj.
       read_energy is 7.93 pJ at tt and TRIM 2, from 11.73 pJ on the
       drawn loads before the changes, and 8.27 pJ with the wider latch
       units of finding 32 (``runs/sense_amp_macro-20261226.txt``). It
       stays missed (listed with the block that misses).
   * - 21
     - The trim's first steps were dead and its later steps twice too
       coarse.
     - serious
     - The row copy holds the rows back one load, and the first code
       switches three loads, so code 0 is decided as the row starts to
       open and every step adds at least 6 sigma.
     - trim_step on column 15 at tt and ss: code 0 at 1.97 and 0.55 mV,
       least step 122 and 98 mV at the trim condition
       (``runs/signoff-20261226.txt``); on all five processes every step is
       at least 73 mV (``runs/timer_trim-20261226.txt``, attempt 6).
       bitline_split with the goal split_over_offset: 90.4 mV least (fs),
       8.0 sigma, goal met; trim_step_over_offset 9.2, goal met.
   * - 22
     - model_agreement compared the model with the run it was fitted on.
     - serious
     - The model is fitted on a column read with the drawn load and a
       decoder-like word-line edge, and judged against a separate macro
       run on the drawn column at the predicted code.
     - model_agreement 2.01 % at tt
       (``runs/sense_amp_macro-20261226.txt``); the model against the
       macro at every code on tt and ss is within -6.1 to
       +3.1 % from code 2 up and +10.9 % at code 1 on tt
       (``runs/model-20261226.txt``).
   * - 23
     - The drawn column started every read with 4.8 mV of offset from PCB.
     - serious
     - PCB takes the precharge row's first track, then in the compact
       column one line that crosses BL and BLB alike.
     - Own row pcb_balance of column_balance (sram_column.toml): 0.27 mV
       at tt and 0.21 mV at ss against 1 mV
       (``runs/column_layout-20261226.txt``).
   * - 24
     - Lesser findings: split_mv without its column, the quarter-supply
       point not being the tail's onset at ss, command_bench.py's own
       1800 s cut-off, and the stated cause of the energy miss.
     - minor
     - trimmed_read prints split_column, the split is taken at the
       replica tail's onset, command_bench.py leaves the time-out to
       signoff, and the pending row and the datasheet state the measured
       cause.
     - Tests of macro_check.py (decision instant, column, both orders) and
       of command_bench.py.

6. Findings of the review of the plan for the third phase
---------------------------------------------------------

The changed plan was reviewed by reading. The rows below say what was
built against each finding.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 36

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - 25
     - The code-0 target asked for a split of at most 1 sigma and a
       decision near the word line's 90% point, which cannot both hold.
     - serious
     - Code 0 is set by its split alone.
     - Own row trim_code0_split, at most 8 mV on tt and ss: 1.97 and
       0.55 mV (``runs/signoff-20261226.txt``).
   * - 26
     - A step of 4.5 to 7 sigma did not survive process and temperature.
     - serious
     - Every step at least 6 sigma (48 mV) on every process, the first
       one three loads.
     - Own row trim_step_at_trim (at least 48 mV, tt and ss): 122 and
       98 mV, and the five processes in ``runs/timer_trim-20261226.txt``.
       trim_step prints the same-die loss from the trim condition to 85 C
       at the median die's code 2: 24.7 % on tt and 21.7 % on ss, which
       leaves 275 and 230 mV (``runs/signoff-20261226.txt``).
   * - 27
     - The energy budget could not be reached from the measured parts.
     - serious
     - Per-column wire targets, a compact column, and the savings of
       finding 20.
     - Wire of the compact column: SE 3.39 fF (target 5), PCB 1.25 (2.5),
       x 1.87 (4), latch 4.91 (5); the amplifier's inputs are the bit
       lines. read_energy is listed.
   * - 28
     - The model's d(c) and split_mv were timed to different instants.
     - serious
     - d(c) runs to the decision instant of split_mv, a copy of the tail
       at 1% of its current, with SE on sixteen amplifiers and the drawn
       wire.
     - model_agreement as above; the macro's and the model's delays agree
       within 6 ps at every code on tt and ss.
   * - 29
     - The write and precharge budgets fail once the bit line doubles.
     - serious
     - Write stacks W 3 (from 1.5), precharge pull-ups 1.4 um and
       equaliser 0.7 um, WEN buffered.
     - write_edge 0.192 ns and precharge_restore 0.893 ns at ss, the worst
       of five corners, on the compact column's loads
       (``runs/signoff-20261226.txt``).
   * - 30
     - Lesser findings: no DWL or CUT net in the drawn column, a crossing
       line counted twice, CI at 240 to 247 CPU minutes.
     - minor
     - Each column carries its share of a crossing line, the macro's
       estimates keep DWL, CUT and the lines outside the array, and .ci/run
       keeps six sign-off jobs, which leaves at least 4 GB free.
     - column_load bench; .ci/run prints its CPU time, and a macro run
       holds at most 2.68 GB (``runs/bench_memory-20261226.txt``).
   * - 31
     - D's hold was measured only with WE changing beside it.
     - serious
     - input_setup moves D alone with WE high.
     - Own row input_hold_d: 0.220 ns at ss, against 0.216 ns for A and WE
       (``runs/input_hold-20261226.txt``).
   * - 32
     - The offset bench fed the bit lines through 10 kOhm and SE from a fast
       buffer, hiding 12.3 to 13.1 mV at four corners.
     - serious
     - Sources drive the bit lines, se_driver drives SE. Latch units W 2.8.
     - 9.93 to 10.82 mV; 11.06 mV over 300 seeds
       (``runs/sense_offset_long-20261226.txt``).
