.. ---------------------------------------------------------------------------
.. failures.rst: design failures met on the way, with cause and fix
.. ---------------------------------------------------------------------------

Design failures
===============

Each entry is a circuit or bench that did not work when first run, why, and
what was changed. Run records are in ``runs/``.

1. Bit cell
-----------

1.1 Array leakage with the first-guess cell
   The first cell (pull-up 0.42/0.15 um) leaked 952.7 nA over 256 cells at
   ff and 85 C, 3.7 nA a cell, nearly all of it in the pull-up PMOS. The
   pull-up length was raised to 0.25 um, which gives 23.7 nA for the array
   (``runs/cell_array_leakage-20261225.txt``).

1.2 Sizing bench drew 1.9 mA at rest
   The sense-amplifier stand-in of the sizing sweep had its input pair
   sources on VSS, so with the bit lines at VDD it conducted. The sources
   were moved onto an off tail device, as in a StrongARM latch with SE low.

1.3 Differential measure failed without an error
   ``meas ... find v(blb,bl)`` failed because the pair was not a saved
   vector, and the old value stood. The difference is now formed with
   ``let`` before the measure.

1.4 Fixed-time split saturated
   At about 100 uA into 20 fF the bit line reached the rail within 0.4 ns, so
   a split taken there ranked nothing. The sweep now takes the split 0.1 ns
   after the word line.

1.5 A lost corner could pass the sweep
   Python ``max`` and ``min`` over a list holding NaN depend on its order and
   can hide a missing corner. The sweep uses helpers that return NaN when any
   value is missing, so the size is rejected. Tests cover both orders.

2. Sense-enable timer
---------------------

2.1 Tapped starved chain was far too coarse
   The bit line falls at about 3.9 mV/ps at tt and 1.62 V, two to three times
   faster than planned, so one trim step must be 10 to 13 ps. A tapped chain
   gave about 90 ps a tap. The chain was replaced by one starved stage whose
   ramp node takes up to seven switched MOS loads.

2.2 Replica drain collapsed
   With a 1 um PMOS diode on two read stacks, the diode node sat at 0.27 V at
   tt and the replica did not copy the cell current. The diode was widened to
   4 um (0.63 to 0.72 V at 1.62 V).

2.3 Bias did not settle before DWL at ss
   VBN was still at -0.09 V when DWL rose, because the enable gate was slow
   and idle clamps held the bias nodes at the rails. The gate was widened,
   the clamps removed and the mirror made 1:1.

2.4 Control-language suffix
   ``echo "split$&code\_mv"`` prints nothing useful in an ngspice control
   block. A ``set`` variable holds the suffix instead.

2.5 Trim step shrank at fs with transmission-gate loads
   Each trim load was switched through a transmission gate. Near VDD only
   its PMOS conducted, so the load took part of the ramp late, and the step
   at the trim condition fell to 17 mV at fs while it grew to 48 mV at sf.
   The loads are now MOS gates switched at their source and drain
   (trim_cap), which load the ramp over its whole swing
   (``runs/timer_rows_cut-20261225.txt``).

2.6 Word line ended 0.32 ns after SE
   SE ended the row through a NOR on the predecoded lines. SE is loaded by
   16 sense amplifiers and rises slowly, and the NOR switched only when SE
   passed about 1.07 V, so the selected row fell 317 ps after SE at tt and
   371 ps at ss (1.62 V, 27 C). CUT, a second copy of the SE driver on the
   same ramp with only the four NOR inputs on it, now ends the row. The cut
   is 57 to 89 ps at tt and ss (``runs/timer_rows_cut-20261225.txt``).

2.7 First trim step of 8 mV
   While the word line is still rising, the split grows with the square of
   the time by which it leads SE. The word-line driver's series kill PMOS made the rise
   about 200 ps long, so the step from code 0 to code 1 was 8.3 mV at tt.
   The driver is now a plain inverter with a 6 um PMOS and the trim loads
   are 3 um, which gives about 33 ps a step
   (``runs/timer_rows_cut-20261225.txt``).

2.8 A die passed at code 0 with 4 mV of split
   With the rows enabled as the tail starts to conduct, code 0 left 1 to 6 mV
   of split there on every process, and both tt dice still passed at code 0,
   because the sense amplifier goes on integrating the split until its
   inputs are isolated. One more load on the copy's ramp, and one fewer off
   load, hold the rows back by about one step. Code 0 then fails on every
   die, and the first step of the split, taken at the tail's onset, is under
   1 mV (listed in signoff/pending).

2.9 Missed row edges failed the whole trim_step run
   With the rows held back, CUT takes the row down before it reaches half
   the supply at the lowest codes, so the row's edge measures found nothing
   and signoff took the run as failed. The row's edges are now measured
   only where its peak passes half the supply, and the split at code 0,
   near 0 mV by design, is taken as printed.

2.10 Start-up pulse taken as the SE edge
   A uic run starts with every node at 0 V, so SE pulses high for a moment
   before the ramp node charges. The first trim_step measures found that
   pulse. Every edge is now taken after 2 ns, where CLK rises.

2.11 Timer fed from a bias of four cell currents
   The replica bias drew about 340 uA from CLK to SE in every read, a
   third of the timer's energy. One replica stack and a half mirror now
   feed a narrow reference (MND W 0.42), and the starving device is twelve
   times wider (MNS W 5), so the stage keeps its current at 1.5 cell
   currents of bias (``runs/timer_trim-20261226.txt``, attempt 1).

2.12 Code 0 far from the row's rise on the drawn load
   With the faster stage the decision at code 0 came 70 to 94 ps after the
   selected row's half-supply point, 84 to 128 mV of split. The row copy
   now holds three loads on and three fewer off
   (``runs/timer_trim-20261226.txt``, attempts 1 to 3).

2.13 First step of 29 mV on fs
   Once code 0 met 1 sigma, its decision came before the row's half-supply
   point, and the split grows as the square of the time while the row
   rises, so the first step of one load added 28.9 mV on fs against 48.
   The first code now switches three loads (attempt 4, 69 mV on fs).

2.14 Row still high when trim_step stopped
   At ss and the trim condition the row of codes 6 and 7 fell after the
   deck's 4.4 ns stop, and its edge measure failed. The deck runs to 5 ns.

2.15 Cut of 174 ps at ss on the compact column
   The lighter SE line of the compact column brought SE's edge up to CUT's,
   and trim_step gave 173.6 ps from SE to the row's fall at ss against
   150. The CUT driver's output stage was doubled (MP3 W 4, MN2 W 2), which
   gives 100.8 ps (``runs/timer_trim-20261226.txt``).

2.16 Bias overshoot read as settled
   With the bias at 1.5 cell currents VBN stood 1.8 to 2.4% above its
   final value at the DWL edge, and the figure, signed as a shortfall,
   read -2.4% and passed its "at most 1" row. signoff flagged the sign.
   The figure is now the magnitude, and the row is missed and listed.

3. Column
---------

3.1 Sense offset of 19.3 mV at tt
   The first sense amplifier (input units 1/0.3 um, cross-coupled NMOS 1 um,
   tail 2 um) had this sigma. A known gate offset on each device showed the
   cross-coupled NMOS mismatch reaching the input at 0.62, because the
   moment each NMOS turns on depends on how fast its X node falls. The input
   units and the cross-coupled NMOS were enlarged (6.3 to 7.1 mV).

3.2 Short inside dout_latch
   An inner node named ``q`` sat beside the port ``Q``. ngspice folds case,
   so the latch node was tied to the output. The nodes are now ``state`` and
   ``stateb``.

3.3 Offset decided too early at ss
   Reading the decision 0.8 ns after SE caught a near-balanced latch that had
   not resolved yet. It is now read 1.3 ns after SE.

3.4 Control language
   ``<`` inside ``let`` is taken as a redirection, so ``lt`` is used.
   Vectors made by ``let`` are lost at each rerun, so the bisection state is
   kept in ``set`` variables.

3.5 Cells metastable in cell_write
   The cells came up near 0.8 V at the operating point. Every cell now starts
   from a set state with ``.ic``.

3.6 SE fell after the precharge had started
   SE returned low about 0.25 ns after PCB fell, so the bit line being
   restored drained the sense amplifier's inner node through the tail that
   was still on, about 46 fJ a column in every read. The starved stage's
   pull-back PMOS was widened to 3 um and the SE driver's fall path made
   faster, so SE now falls about 0.18 ns before the precharge starts.

3.7 Halved sense amplifier missed the offset limit
   Input units of W 1 um with latch NMOS of W 2 um gave 12.2 mV sigma at tt.
   Input units of W 1.5 um with latch NMOS of W 4 um and a 2 um tail give
   7.08 to 8.05 mV (``runs/energy_sense_timer-20261225.txt``).

3.8 Scratch column deck oscillated
   The dummy word line's driver had its kill input on SE, so SE pulled DWL
   down, the ramp reset, SE fell and DWL rose again. The DWL driver has no
   kill, as in the decoder.

3.9 Faster SE fall slowed the timed edge
   The wider pull-back PMOS loads the ramp node, so the delay at code 0 grew
   by 63 ps at ss and the least trim step fell from 43.9 to 35.7 mV. That is
   4.4 sigma of the worst offset sigma, above the 3 sigma goal and below the
   4.5 sigma design target.

3.10 High bit line pulled down 0.43 V when SE fell
   With the sense inputs isolated while SE is high, the tail pulls the
   floating inputs down to about 0.9 V. SE fell before the precharge
   started, so the inputs were connected back to the bit lines first and
   the high line fell 418 to 433 mV in every read at tt. The timer enable
   now follows PCB instead of WLEN, and the starved stage's pull-up on its
   start input was removed, so SE falls only after the precharge has
   started and the inputs reconnect to held bit lines. The move fell to
   51 mV (``runs/read_energy-20261225.txt``). The old concern of 3.6 no
   longer holds, because the isolation keeps the restored bit line off the
   sense amplifier while SE is high.

3.11 Half-width input units missed the offset limit
   Input units of W 0.75 um cut the read energy from 7.66 to 7.29 pJ, but
   the redrawn column gave an offset sigma of 15.5 mV at ss. The units are
   back at W 1.5 um (``runs/read_energy-20261225.txt``).

3.12 PCB left 5 mV on the drawn pair
   column_balance gave BLB - BL of 5.04 mV at ss 0.4 ns after PCB rose,
   because PCB's track ran beside BLB's in the precharge row's channel
   (0.37 fF to BLB, 0.18 fF to BL). PCB beside BL and BLB on either side
   still gave 3.46 mV, because BLB's stubs crossed it. PCB on the row's
   first track, which every stub crosses alike, gives 0.31 mV at ss and
   0.28 mV at tt (0.17 and 0.19 fF).

3.13 Start-up taken as the PCB edge
   The first column_balance run found PCB's half-supply point at 0.3 ps,
   on the buffer's start-up pulse, and took the offset before the
   precharge had settled. PCB is now released at 3 ns and its edge
   measured after 2 ns.

3.14 Stale wire caps left floating nodes
   After the sense amplifier lost its isolated inputs, the schematic
   column still hung wire caps on xsense.inl and xsense.inr. The operating
   point of sense_q went singular, ngspice fell back to a transient start,
   and Q never rose in the first read. The column's wire is now typed out
   again from the redrawn column, which names only the amplifier's nets,
   and gen_netlists.py fails when a net of the extraction is not in the
   schematic.

3.15 Latch nodes not reset within the cycle
   With reset devices of W 0.42 or 1 um the latch nodes did not return to
   VDD within 1.4 ns at ss, and the second read repeated the first
   decision. The reset devices are W 1.5 um.

3.16 Kick of the input units on the bit lines
   With the input units on the bit lines their channels form as the tail
   falls and draw about 8 fC a side from a bit line of about 30 fF, which
   moved the high line by 200 mV at tt on the old column and 274 mV in the
   macro on the compact one. Compensation devices on SE gave the charge
   back too early and cost about 0.8 pJ a read, and units small enough for
   0.1 V miss the offset limit. Not fixed; listed
   (``runs/sense_amp-20261226.txt``).

3.17 Compact column lighter than the schematic
   With shared drains at their minimum, the compact column's x, tail and
   write-stack nets were up to 34% lighter than the schematic, which gives
   every device its own 0.29 um drain. Shared drains are drawn 0.45 um
   (0.58 um in the write stack), which brings every net within 8.1%
   (``runs/column_layout-20261226.txt``).

3.18 Offset of 9.3 mV with no mismatch
   The first compact layout left lat and latb with unequal load (drain
   shapes, dummies and taps beside latb only, SE nearer one crossing), and
   the amplifier moves 3 to 4 mV per 0.1 fF of imbalance. The strips were
   split at lat, every strip end got a dummy and a tap row, SE comes in
   above the reset pair, and supply vias left the latch lines. The offset
   with no mismatch is at most 1.07 mV at every corner.

3.19 Port label moved onto a via
   Magic moved a port label placed on a via onto the via layer, and the
   port was lost. Port labels are kept off vias.

3.20 Offset measured through 10 kOhm and a fast SE edge
   sense_offset fed the bit lines through two 10 kOhm resistors and drove
   SE from a buf_8 on a 0.1 ns edge without the other amplifiers' reset
   gates. The macro has no such resistor, and its SE comes from se_driver
   on the timer's ramp. Driven as in the macro, the amplifier read 12.3 to
   13.1 mV over 200 to 300 seeds at tt, ff, sf and fs, while seeds 1 to 30
   passed at 10.3 to 11.6 mV. The latch units were widened from W 2 to
   W 2.8, which gives 9.9 to 10.8 mV over seeds 1 to 30
   (``runs/sense_offset_long-20261226.txt``,
   ``runs/sense_amp_offset-20261226.txt``).

4. Macro
--------

4.1 Dummy row drew read current for the whole access
   The 16 dummy cells on DWL had their bit lines tied to VDD, so each cell
   drew about 120 uA through its access device while DWL was high, 1.9 mA in
   all, and the first typical run read 30.7 pJ a word. The dummy bit lines
   now float (``runs/macro_typical-20261225.txt``).

4.2 Read energy over the limit
   With the working timer, every read is full swing: SE fires about 0.45 ns
   after DWL, when the bit line has already fallen to near 0 V, and the
   sense amplifier's large input pair kicks the high bit line down by about
   0.8 V. The typical run reads 7.79 pJ a word against 6 pJ.

4.3 Kill net charged in every read
   SE ended the access through a kill input on all 17 word-line drivers,
   about 170 fF of gate that toggled in every read. SE now takes the rows'
   enable away ahead of the row gates, and the drivers' kill inputs are tied
   low. The typical read energy fell from 6.78 to 6.32 pJ.

4.4 Trimmed pattern at ff ran past the time limit
   Both ff dies of trimmed_read were stopped at the bench's 30-minute limit
   in the first whole sign-off. At ff (1.98 V, -40 C) the macro needs about
   9 Newton iterations a time point against 5.6 at tt, so the pattern run
   costs nearly twice as much. The limit was raised to 60 minutes and the
   CPU budget is listed as exceeded (``runs/signoff-20261225.txt``).

4.5 Trim search over its CPU budget
   The first trim search bisected codes 0 to 7 from code 4, so a die that
   passes at every code ran four codes, eight preset reads and about 28 CPU
   minutes before the pattern. Code 0 is now tried first, as the tester
   does, and the bisection runs only when it fails
   (``runs/trimmed_read-20261225.txt``).

4.6 Whole sign-off over its CPU budget
   The macro decks ran on ngspice's default Sparse 1.3 solver, which spent
   as long on the 18234 equations of the macro as on device evaluation. The
   whole sign-off took about 300 CPU minutes. The macro decks now set
   ``.option klu``, which halves a macro run, and the trimmed_read limit is
   back at 30 minutes (``runs/solver-20261225.txt``). KLU gave the same
   access at ff and moved single access times elsewhere by up to 54 ps,
   which is the sampling uncertainty of the Q edge. Device bypass was tried
   as well and dropped, because it also skips device evaluations and moved
   one Q edge by 57 ps in a 16-read deck. The clean-clone CI runs then took
   171 and 182 CPU minutes (``runs/signoff-klu-20261225.txt``).

4.7 cell_write no longer parsed
   The word-line driver lost its kill input, and the deck of cell_write
   still gave it five nodes, so ngspice stopped with "Too many parameters
   for subcircuit type wl_driver" at every corner. The deck now drives it
   with four.

4.8 A die that passed at code 0 chose a code with no split
   In the trim sweep one die at tt, one at ss and 5 of 20 at ff read
   correctly at code 0 and chose code 1, whose split at the tail's onset is
   -5.8 to 6.7 mV. The sense amplifier resolves such a die from the split that
   builds up after its tail starts to conduct. The miss is listed, and
   these dice are outside the samples of sign-off
   (``runs/trim_sweep-20261225.txt``).

4.9 Hold grew when the D latches were gated
   An or2b in front of the D latches' enable added two stages to their
   closing edge, and the hold at tt went from 0.076 to 0.248 ns. An or4b
   from the hold gate's own inputs fixed the hold but opened the latches
   through a four-high PMOS stack (setup 0.632 ns). High-active dlxtp
   latches behind one nor2b stage give 0.075 ns setup and 0.216 ns hold at
   ss for A and WE (``runs/energy_blocks-20261226.txt``), and 0.220 ns for
   D alone (4.14).

4.10 ROWEN on the predecoders moved the rows
   Gating ROWEN at the four predecoders instead of the sixteen row gates
   opened the selected row about 50 ps earlier against SE at tt, two trim
   steps, and delayed DWL by 116 to 245 ps. The decoder was left as it was
   (``runs/energy_blocks-20261226.txt``).

4.11 Kit cells missing from the command benches
   After ctrl took buf_6, nor2b_2 and dlxtp_1 from the kit, trimmed_read
   and model failed with "unknown subckt", because a command bench lists
   its cells. The cells were added to both lists.

4.12 Access of a read that changes no output
   macro_reread was made to print its access as the access at code 7, but
   its second read repeats the first word and the first has no read before
   it, so no output moved and the figure was 0.0, which would have passed.
   The change was reverted, and the access at code 7 was taken from a short
   scratch deck whose reads alternate two words.

4.13 Energy run stopped on a time step
   One per-block energy run at tt stopped at 172.5 ns with "timestep too
   small", on a tree where cells were rebuilt while it ran. The run was not
   repeated on that tree and its cause was not found; the runs on the
   committed circuits completed.

4.14 D's hold measured with WE's help
   input_setup took WE back at the same instant as D at its first edge,
   and at its second edge D rose after the edge, the direction the data
   latch blocks in time. No case had D falling after the edge with WE
   high, and the datasheet gave 0.216 ns for D, where a macro write at ss
   lost eight bits with D moving 0.2165 ns after CLK. Two more writes now
   move D alone with WE high, a dip of DIN below 90% counts as lost, and
   a scan of six picoseconds above the bisection steps over islands of
   the metastable window. D holds 0.220 ns at ss
   (``runs/input_hold-20261226.txt``).

4.15 Sign-off ran past its time-outs
   A clean-clone run stopped three trimmed dice after 30 minutes,
   input_setup after 25 and one fault run after 6, because this machine ran
   the same decks about 1.6 times slower than when those minutes were set.
   Every time-out is now doubled (patience = 2), and the input timing rows,
   whose bench is the longest single run, stand before the other own rows
   so that it starts early (``runs/signoff-ci2-20261226.txt``).

5. Error model
--------------

5.1 Offset draws without mismatch
   The first model run set ``.param MC_MM_SWITCH=1`` and its own seed
   after the corner's header, and every draw gave the same offset
   (-0.098 mV, the bisection's grid next to zero). The switch is read while
   the model files are included, so a later line comes too late. The model
   now writes each draw's header with the switch and seed replaced in
   place, and fails when more than half of its draws are equal
   (``runs/model-20261225.txt``).

5.2 Noise from a latch with no integrating state
   A .noise run of the whole sense amplifier with SE held at half the
   supply, taken at the input pair's drains, gave 0.58 uV per root hertz at
   its inputs, about 41 mV over the integration bandwidth (2.5 uV per root
   hertz taken at the latch). At that static point the input pair sits in
   triode under the reset devices, and the gain from the inputs to its
   drains is 0.006.
   The estimate now takes the input pair and tail at the start of
   integration, SE high and the drains held at VDD through inductors,
   which gives 9 nV per root hertz at tt (``runs/model-20261225.txt``).

5.3 Two offset draws on the same grid point
   With the check that every draw differs, the model failed at tt on 16
   draws of which two met at -2.246 mV, because the bisection resolves
   0.2 mV. The check now asks for more than half of the draws to differ.

5.4 Fit with the join at the word line's 90% point
   The isolated inputs of the previous amplifier lagged the bit lines and
   kept bending 100 ps after the row was up, so no straight line started
   at the word line's 90% point ("finds no opening"). The join is a fitted
   parameter, with equal slope there (``runs/model-20261226.txt``).

5.5 Row falling at every decision on the earlier timer
   CUT and SE left the same ramp while the tail's 1% point came 56 ps after
   SE's quarter-supply point, so the model was 34% high at the predicted
   code. On the retuned timer the row is at 0.95 of its peak or more at
   the decision from code 1 up (tt, runs/model-20261226.txt).

5.6 Predicted code left out of the ss table
   With --codes at a corner where agreement is not judged, the bench ran
   the other codes only, and the table at ss lacked code 2. The bench now
   runs every code asked for there.

