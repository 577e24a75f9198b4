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
CUT, a twin of the SE driver, ends the selected row soon after SE, and the
sense amplifier's inputs are isolated from the bit lines while SE is high.
Column 15 is drawn in Magic, and the macro simulates it from its C-only
extraction.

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
|   StrongARM sense_amp with isolated inputs (col 15 drawn)|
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

Every figure below is from ngspice on the transistor-level schematic with
estimated wire loads. No layout is drawn yet, so no figure is extracted.
The run that made each figure is named in the last column (files in runs/).

| Row | Limit | Figure | Corners | Run |
|---|---|---|---|---|
| function_typical | 512 of 512 bits | 512 | tt | signoff-klu-20261225 |
| function_corners | 512 of 512 bits | 512 in each of 10 dies | all five, 2 dies each | signoff-klu-20261225 |
| read_access | at most 4.5 ns | 2.32 ns worst (ss) | all five, 2 dies each | signoff-klu-20261225 |
| bitline_split | at least 4 sigma (goal) | 265 mV least (fs), 32.9 sigma | all five, 2 dies each | signoff-klu-20261225 |
| sense_offset_sigma | at most 12 mV | 7.08 to 8.05 mV | all five, 30 samples | signoff-klu-20261225 |
| read_snm | mean - 3 sigma at least 60 mV | 127.2 mV (sf) | all five, 40 samples | signoff-klu-20261225 |
| write_time | at most 1 ns | 0.333 ns | ss, 30 samples | signoff-klu-20261225 |
| trim_step | at least 3 sigma (goal) | 35.7 mV, 4.43 sigma | ss | signoff-klu-20261225 |
| read_energy | at most 6 pJ | 6.32 pJ, missed | tt | signoff-klu-20261225 |
| array_leakage (stretch) | at most 250 nA | 23.7 nA | ff, 85 C | signoff-klu-20261225 |
| address_typical (own) | 256 of 256 bits | 256 | tt | signoff-klu-20261225 |
| sense_once_per_read (own) | 1 SE pulse a read | 1, and none in writes | tt | signoff-klu-20261225 |
| long_clock (own) | 48 of 48 bits, 1 SE pulse a read, CLK high 50 ns | 48, 1, and none in writes | tt | signoff-klu-20261225 |

Rows that are not met or not built yet are listed in signoff/pending with
their reasons. CI prints that list.

## 2. Use

The main job writes and reads the checkerboard and its inverse through the
whole macro at the typical corner:

    make main

The tests of the project's own scripts (macro checker and deck writer, trim
search, sweep table, crossings configuration, self-test flow reports, read
SNM, leakage deck, sizing sweep helpers):

    make test

Other targets: `make cells` netlists the xschem leaves, `make netlists`
types out the regular netlists and macro decks from their scripts,
`make layout` draws column 15 in Magic (`make layout_plot` redraws the PNG
in doc/), `make sim BENCH=cell_snm CORNER=ss` runs one bench at one corner,
and `make signoff` runs the whole sign-off. Longer runs are kept outside
CI and recorded in runs/: `make sweeps` runs the bit-cell sizing sweep,
`make sweep` the 20-die trim sweep at tt, ss and ff, and `make crossings`
the shortest bench of each block at the crossings of ss and ff with both
supply ends and both temperatures.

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
matplotlib for the sweep's plot). .ci/run installs the Python packages.

## 4. Benches and CPU time

The table below gives the CPU time of one run of each bench, as measured
(the second run of runs/signoff-klu-20261225.txt and the bench records).
The macro decks use the KLU solver (runs/solver-20261225.txt). The whole CI
run took 182 CPU minutes (28 minutes on 8 cores) against a budget of 240,
and .ci/run prints its own CPU time at the end.

| Bench | Form | Runs in sign-off | CPU a run | Budget |
|---|---|---|---|---|
| macro_typical | deck, TRIM 3 | tt | 6.9 min | 8 min |
| macro_address | deck, TRIM 3 | tt | 3.5 min | none |
| macro_long_clock | deck, TRIM 3, 100 ns cycle | tt | 1.5 min | none |
| trimmed_read | command | 5 corners, 2 samples | 12 to 18 min (tt, ss, sf, fs), 22 min (ff) | 15 min, over |
| sense_offset | deck, bisection | 5 corners, 30 samples | 5 to 6 s | 10 s |
| cell_snm | deck and post script | 5 corners, 40 samples | 0.7 s | 5 s |
| cell_write | deck | ss, 30 samples | 2 s | 10 s |
| trim_step | deck, codes 0 to 7 | ss | 61 s | 1 min |
| array_leakage | deck, transient | ff at 85 C | 5 s | 1 min |

The times of the macro benches are wall times with eight runs sharing the
machine, and each of these runs is a single thread. Some trimmed dies are
over their 15-minute budget, which is listed in signoff/pending, and all
are within the bench's 30-minute limit. The other times are from the bench records of the Sparse 1.3 decks,
which did not change.

## 5. Repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells |
| spice/ | hand-written blocks, and the row decoder and macro typed out by gen_netlists.py |
| benches/ | ngspice decks and the trim search command bench |
| scripts/ | measurement scripts and deck writers |
| sweeps/ | the bit-cell sizing sweep |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | tests of the scripts, test inputs and planted faults |
| doc/ | datasheet, review, failures, sizing table and plot |
| runs/ | records of recorded runs |
