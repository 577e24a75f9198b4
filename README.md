# Segmora

Segmora is a 256-bit single-port 6T SRAM hard macro, 16 words of 16 bits,
for the scratchpad of a SKY130 microcontroller. It is built from nfet_01v8
and pfet_01v8 for a 1.8 V supply (1.62 to 1.98 V, -40 to 85 C). An access
starts on the rising edge of CLK. Sense enable (SE) comes from a
current-starved delay stage that is started by a dummy word line (DWL) and
biased from a replica of the bit cell's read stack, so its delay follows the
cell current. The selected row is enabled through ROWEN, a rise-only copy
of the timer's code-0 path, so only the trim loads set the bit-line split
at SE. A 3-bit code on the TRIM pins adds switched loads to the starved
stage, and production test sets that code once per die at 1.62 V and 27 C.
CUT, driven from the same ramp as SE, ends the selected row soon after SE.
The StrongARM sense amplifier has its input units on the bit lines.
Column 15 is drawn in Magic at the bit cell's 4.0 um pitch, and the macro
simulates it from its C-only extraction. The other fifteen columns carry
the drawn column's wire on every net.

The block diagram below shows one access.

```
 CLK CE WE A[3:0] D[15:0]                                   TRIM[2:0]
  |   |  |    |      |                                          |
+-v---v--v----v------v--+  WLEN   +----------------+ WL[15:0]   |
| ctrl                  |-------->| row_decoder    |------+     |
| latches held by CLK,  |  PCB    | 2:4 predecode, |  DWL |     |
| DWL or ROWEN; PCB,    |--+      | nand3 rows,    |--+   |     |
| WLEN, WEN, RDEN,      |  |      | CUT ends rows  |  |   |     |
| BIASEN                |  |      +----------------+  |   |     |
+---------+-------------+  |        ^ ROWEN, CUT      |   |     |
          | WEN, DIN[15:0] |        |          +------v---+--+  |
          |                |        +----------| se_timer    |<-+
          |                |                   | replica     |
          |                |                   | bias, timer |
          |                |                   | stage with  |
          |                |                   | 7 trim loads|
          |                |                   | row copy    |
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
```

The datasheet is doc/datasheet.rst. Design failures met on the way are in
doc/failures.rst, and the review findings with their tests in
doc/design_review.rst.

## 1. Results

Every figure below is from ngspice on the transistor-level netlists. Column
15 of the macro and the column of sense_offset simulate the C-only
extraction of the drawn column, and the fifteen schematic columns carry
the drawn column's wire on every net (column_load, within 7.6%,
runs/sense_amp_offset-20261226.txt). Those rows are marked "extracted"
(values.csv labels every row "schematic", because the other blocks are not
drawn; the cells.spice of each run holds the extraction). The run that made each figure is named in the last column
(files in runs/).

| Row | Limit | Figure | Corners | Run |
|---|---|---|---|---|
| function_typical (extracted) | 512 of 512 bits | 512 | tt, TRIM 2 | signoff-20261226 |
| function_corners (extracted) | 512 of 512 bits | 512 in each of 10 dice | all five, 2 dice each | signoff-20261226 |
| read_access (extracted) | at most 4.5 ns | 2.73 ns worst (ss) | all five, 2 dice each | signoff-20261226 |
| read_access_stretch (extracted) | at most 3.0 ns | 2.73 ns worst (ss), met | all five, 2 dice each | signoff-20261226 |
| bitline_split (extracted) | at least 0, 4 sigma (goal) | 90.4 mV least (fs, column 14), 8.0 sigma, goal met | all five, 2 dice each | signoff-20261226 |
| sense_offset_sigma (extracted) | at most 12 mV | 9.93 to 10.82 mV, bit lines driven by sources, SE from se_driver | all five, 30 samples | sense_amp_offset-20261226 |
| sense_offset_sigma_100 (own, extracted) | at most 12 mV | 10.83 mV (11.06 mV over 300 seeds) | tt, 100 samples | sense_offset_long-20261226 |
| read_snm | mean - 3 sigma at least 60 mV | 127.2 mV (sf) | all five, 40 samples | signoff-20261226 |
| write_time | at most 1 ns | 0.369 ns | ss, 30 samples | signoff-20261226 |
| trim_step | at least 0, 3 sigma (goal) | 104.4 mV at ss, 9.2 sigma, goal met | ss | signoff-20261226 |
| read_energy (extracted) | at most 6 pJ | 8.27 pJ, missed | tt, TRIM 2 | sense_amp_macro-20261226 |
| read_energy_pattern (own, extracted) | at most 6 pJ | 8.56 pJ worst word, missed | tt, TRIM 2 | sense_amp_macro-20261226 |
| array_leakage (stretch) | at most 250 nA | 23.7 nA | ff, 85 C | signoff-20261226 |
| model_agreement | at most 15 % | 2.01 % | tt | sense_amp_macro-20261226 |
| model_code (stretch) | none | 2 at every corner | all five | signoff-20261226 |
| trim_code (extracted) | none | 1 to 2; 2 at tt | all five, 2 dice each | signoff-20261226 |
| column_load_match (own) | every net within 10 % | 7.59 % | tt | sense_amp_offset-20261226 |
| pcb_balance (own, sram_column.toml) | at most 1 mV | 0.27 mV (tt), 0.21 mV (ss) | tt, ss | column_layout-20261226 |
| trim_code0_split (own) | at most 8 mV | 1.56 mV (tt), 0.42 mV (ss) | 1.62 V, 27 C | sense_amp_macro-20261226 |
| trim_step_at_trim (own) | at least 48 mV | 121 mV (tt), 98 mV (ss) | 1.62 V, 27 C | sense_amp_macro-20261226 |
| trim_code6_split (own) | at least 32 mV | 725 mV (ss) | 1.62 V, 27 C | sense_amp_macro-20261226 |
| bias_settled (own) | at most 1 % | 2.39 % (tt), missed | tt, ss | sense_amp_macro-20261226 |
| word_line_cut, sense_cut (own) | at most 150 ps | 101 ps (ss), 69 ps (tt) | ss; tt | sense_amp_macro-20261226 |
| trim_kick, sense_kick (own) | at most 100 mV | 262 mV, 273 mV, missed | tt, ss; tt | sense_amp_macro-20261226 |
| sense_resolve (own) | at most 0.3 ns | 0.437 ns, missed | ss | sense_amp_offset-20261226 |
| q_edge (own) | at most 0.4 ns | 0.323 ns | ss | signoff-20261226 |
| write_edge, precharge_restore (own) | at most 0.3 ns, 2 ns | 0.192 ns, 0.893 ns | worst of five (ss) | signoff-20261226 |
| input_setup, input_hold (own) | at most 1.5 ns, 0.5 ns | 0.075 ns, 0.220 ns (A and WE 0.216 ns) | ss | input_hold-20261226 |
| input_hold_d (own) | at most 0.5 ns | 0.220 ns, WE high; a D change at 0.216 ns is lost | ss | input_hold-20261226 |
| sense_delay_history (own) | within 2 ps | 0.21 ps | tt | signoff-20261226 |
| trim_monotonic (own) | 0 steps that do not rise | 0 | tt | signoff-20261226 |
| trim_search_agrees (own) | controller equals the search rule | 1 on all ten dice | all five, 2 dice each | signoff-20261226 |

The sense amplifier sees the whole bit-line split: macro_typical prints an
input split over bit-line split of 1.000 on column 15, because its input
units sit on the bit lines. Every die of sign-off first passed at code 1
and chose code 2, except one ss die that passed at code 0 and chose code 1
(175 mV of split) (runs/signoff-20261226.txt). The model predicts code 2
at every corner. The model's
split against the macro's at every code on tt and ss is recorded in
runs/model-20261226.txt (within -6.1 to +3.1 % from code 2 up).

The read energy by block at tt is in runs/energy_blocks-20261226.txt. The
sixteen sense amplifiers, at 97 to 117 fC a read against the 60 fC of
their budget (runs/sense_amp_offset-20261226.txt), miss the most, then the
timer and ctrl. The kick of the input units on the lighter compact bit
line (273 mV) and the slow latch at ss are listed with the energy in
signoff/pending, which CI prints.

## 2. Use

The main job writes and reads the checkerboard and its inverse through the
whole macro at the typical corner:

    make main

On a fresh clone it first builds the leaf netlists, draws and extracts
column 15 and types out the netlists and decks. A row that signoff/pending
lists (read_energy, sense_kick) is printed as missed and does not stop the
job; a missing figure, an unmeasured row or a wrong bit does.

The tests of the project's own scripts (macro checker and deck writer,
decision instant and split at the sense inputs, column loads from the
extraction, trim search and its replay through the self-test controller,
error model and its netlist reader, read energy by word and by block, plot
parsers, layout plot, sweep table, crossings configuration, self-test flow
reports, read SNM, leakage deck, sizing sweep helpers) install the Python
packages they import and run with:

    make test

Other targets: `make cells` netlists the xschem leaves, `make netlists`
types out the regular netlists and macro decks from their scripts,
`make layout` draws column 15 in Magic (`make layout_plot` redraws the PNG
in doc/), `make sim BENCH=cell_snm CORNER=ss` runs one bench at one corner,
and `make signoff` runs the whole sign-off. Longer runs are kept outside
CI and recorded in runs/: `make sweeps` runs the bit-cell sizing sweep,
`make sweep` the 20-die trim sweep at tt, ss and ff, and `make crossings`
the shortest bench of each block at the crossings of ss and ff with both
supply ends and both temperatures, and `make plots` remakes the datasheet's
plots from the records in runs/ (it reruns the butterfly and one short
macro read). `make energy_blocks` reruns macro_typical at tt with every
block, and the groups of ctrl, the row decoder, the timer and the
schematic columns, on a supply source of its own, and prints their read
energy against energy_pj.

## 3. Sign-off

The project needs the `signoff` command, which is installed on the
project's machines and is not part of this repository. `signoff run
signoff/segmora.toml` simulates every bench at the corners of the locked
specification table (signoff/segmora.limits.toml, an equal copy of the
locked file) and judges each row. Only a last line of SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending.

The project also needs ngspice, xschem, Magic, Netgen, Icarus Verilog,
Yosys, OpenROAD with its flow scripts under FLOW_HOME, and the sky130A PDK
under PDK_ROOT, and Python 3 with numpy and scipy (pytest for the tests,
matplotlib for the sweep's and the datasheet's plots). .ci/run installs the Python packages.

## 4. Benches and CPU time

The whole clean-clone CI run took 260.6 CPU minutes (51.7 minutes on 8
cores, six sign-off jobs at a time) against a budget of 240
(runs/signoff-ci-20261226.txt). The overrun is listed in signoff/pending,
and .ci/run prints its own CPU time at the end. A macro run holds at most
2.56 GiB (runs/bench_memory-20261226.txt), so six jobs leave more than
4 GB of the 23 GB free. The command benches print their own CPU, given in
the table below from that run; the deck benches were timed on the
previous circuit (runs/bench_cpu-20261225.txt) and were not timed again.

| Bench | Form | Runs in sign-off | CPU a run | Budget | Record |
|---|---|---|---|---|---|
| trimmed_read | command, probe, controller replay and pattern | 5 corners, 2 samples | 10.8 to 15.0 min, 21.2 and 26.0 min at ff | 20 min, over at ff | signoff-ci-20261226 |
| model | command, column read, decoder and timer at 8 codes, 16 offset draws, .noise, one macro read | 5 corners | 3.7 to 4.5 min, 9.8 min at ff | 8 min, over at ff | signoff-ci-20261226 |
| macro_typical | deck, TRIM 2 | tt | 8.1 min (previous circuit) | 8 min | bench_memory-20261226 |
| trim_step | deck, 8 codes at 4 conditions | tt, ss | 7.3 min at tt | 1 min, over | bench_cpu-20261226 |
| column_balance, sense_q, column_load | decks | ss, ss, tt | 3.4 s, 3.7 s, 6.4 s | none | bench_cpu-20261226 |
| sense_offset, column_offset | deck, bisection, extracted column | 5 corners, 30 samples | 6.7 s at tt (previous circuit) | 10 s | bench_cpu-20261225 |
| input_setup | deck, write, write and read bisections | ss | 5.5 min at tt (shared machine) | none | energy_blocks-20261226 |
| bist_sim, bist_flow | commands | no corners | under 1 min, 2.8 min | 10 min | bist-20261225 |

## 5. Repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells |
| spice/ | hand-written blocks, and the row decoder and macro typed out by gen_netlists.py |
| layout/ | the Magic script that draws column 15 |
| rtl/, flow/ | the March C- self-test controller and its OpenROAD flow configuration |
| benches/ | ngspice decks, their generators, and the trim search command bench |
| scripts/ | measurement scripts and deck writers |
| sweeps/ | the bit-cell sizing sweep |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | tests of the scripts, test inputs and planted faults |
| doc/ | datasheet, review, failures, self-test controller, sizing table and plots, layout plot |
| runs/ | records of recorded runs |
