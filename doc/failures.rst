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
