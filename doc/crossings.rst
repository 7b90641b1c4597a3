Crossings of the ranges
=======================

The locked corners pair slow transistors with low supply, cold and worst-case passives (ss_cold), and fast
transistors with high supply, high temperature and best-case passives (ff_hot). The specification's ranges, a supply of 1.08 to
1.32 V and a junction temperature of 0 to 85 C, also allow the crossings below. Before the corners count as closed,
we ran the shortest bench of every block once at each of them, outside CI.

========  =================================  =======  ======  ====  ========
Crossing  signoff sim options                Process  VDD     Temp  Passives
========  =================================  =======  ======  ====  ========
ss_cold   ``--corner ss_cold``               ss       1.08 V  0 C   wcs
ss_hot    ``--corner ss_cold --at temp=85``  ss       1.08 V  85 C  wcs
ff_low    ``--corner ff_hot --at vdd=1.08``  ff       1.08 V  85 C  bcs
ff_cold   ``--corner ff_hot --at temp=0``    ff       1.32 V  0 C   bcs
ss_bcs    ``--corner ss_bcs``                ss       1.08 V  0 C   bcs
ff_wcs    ``--corner ff_wcs``                ff       1.32 V  85 C  wcs
========  =================================  =======  ======  ====  ========

ss_bcs and ff_wcs set the passives (res, cap and hbt) against the transistors. They are the only corners that
``benches/crossings.toml`` adds to ``signoff/bridgekey.toml``, which it includes.

Runs
----

``make crossings`` runs five benches at every crossing on the schematic netlists, three runs at a time, each with
its own folder ``build/crossings/CROSSING.BENCH`` and the output of ``signoff sim`` beside it in
``CROSSING.BENCH.log``. ``tools/crossings_table.py`` then reads the figures from each run's run.log and post.log
and signoff's row verdicts, and prints the tables below.

==============  ==============================================================  ===============
Bench           Contents                                                        Run time
==============  ==============================================================  ===============
column          whole column, wake-up and test cells of +2, +0.5 and -0.5 mV,   8.5 to 11.5 min
                logic co-simulated
offset          whole readout with a bridge cell, ``--samples 0`` (one nominal  1.5 to 2.5 min
                run, no mismatch)
powerdown       every block with EN low                                         5 to 5.5 min
frontend_loops  gm_fc and int1 loop margins                                     under 10 s
int2_loops      int2 loop margins with the comparators as load                  under 5 s
==============  ==============================================================  ===============

The run took 35 minutes on three cores (95 CPU-minutes) on a shared machine. The figures belong to revision
b41599f. The run started on its parent 2bc1454, but the only file under ``cells/``, ``levels/`` or ``benches/``
that differs between the two is ``frontend_loops.sp``, which was already in its b41599f form (bias from 10 uA sinks
instead of bias_gen) when its runs started. Apart from the new ``benches/crossings.toml``, the work tree had no
uncommitted changes under these folders.

In every table the second row gives the limit of the specification's row on that figure, from
``signoff/bridgekey.limits.toml``, and a value in bold misses it. The last column holds signoff's own verdicts.

Results
-------

Column
~~~~~~

========  =======  ======  ====  ==========  =============  ==============  ==============  ==========  =====
Crossing  Process  VDD     Temp  wrong_bits  half_mv_wrong  half_mv_cycles  wake_to_bit_us  active_mw   Rows
========  =======  ======  ====  ==========  =============  ==============  ==============  ==========  =====
Limit                            max 0       max 0          max 128         max 5           max 2 (tt)
ss_cold   ss, wcs  1.08 V  0 C   0           0              10              1.851           0.6854      5 met
ss_hot    ss, wcs  1.08 V  85 C  0           0              11              1.851           0.7153      5 met
ff_low    ff, bcs  1.08 V  85 C  0           0              12              1.901           0.7976      5 met
ff_cold   ff, bcs  1.32 V  0 C   0           0              10              1.85            1.061       5 met
ss_bcs    ss, bcs  1.08 V  0 C   0           0              11              1.851           0.6979      5 met
ff_wcs    ff, wcs  1.32 V  85 C  0           0              10              1.85            1.061       5 met
========  =======  ======  ====  ==========  =============  ==============  ==============  ==========  =====

The active power row applies at tt alone. Its verdict is shown because ``--corner`` judges every row at the corner
given. Each test cell's input and decision:

========  ===  =======  ===  ========  ======
Crossing  Row  dV (mV)  Bit  Expected  Cycles
========  ===  =======  ===  ========  ======
ss_cold   0    +1.9691  1    1         5
ss_cold   1    +0.4922  1    1         10
ss_cold   2    -0.4904  0    0         10
ss_hot    0    +2.0786  1    1         5
ss_hot    1    +0.5185  1    1         11
ss_hot    2    -0.5166  0    0         11
ff_low    0    +1.8535  1    1         6
ff_low    1    +0.4631  1    1         12
ff_low    2    -0.4615  0    0         12
ff_cold   0    +1.9392  1    1         5
ff_cold   1    +0.4852  1    1         10
ff_cold   2    -0.4835  0    0         10
ss_bcs    0    +1.6529  1    1         5
ss_bcs    1    +0.4134  1    1         11
ss_bcs    2    -0.4119  0    0         11
ff_wcs    0    +2.3877  1    1         5
ff_wcs    1    +0.5959  1    1         10
ff_wcs    2    -0.5938  0    0         10
========  ===  =======  ===  ========  ======

Offset
~~~~~~

========  =======  ======  ====  =========  ======  =====  =========  ======
Crossing  Process  VDD     Temp  offset_mv  ufs_mv  b1_mv  bridge_mv  Rows
========  =======  ======  ====  =========  ======  =====  =========  ======
Limit
ss_cold   ss, wcs  1.08 V  0 C   0          3.937   90.19  0          no row
ss_hot    ss, wcs  1.08 V  85 C  0          4.967   90.36  0          no row
ff_low    ff, bcs  1.08 V  85 C  0          5.217   120.3  0          no row
ff_cold   ff, bcs  1.32 V  0 C   0          4.267   131.4  0          no row
ss_bcs    ss, bcs  1.08 V  0 C   0          3.94    110.3  0          no row
ff_wcs    ff, wcs  1.32 V  85 C  0          5.3     105.9  0          no row
========  =======  ======  ====  =========  ======  =====  =========  ======

A nominal run has no mismatch, so the offset and the bridge output are zero and only u_fs and b1 carry
information. The offset rows are mismatch sigmas over 30 samples and judge no single run. b1 ranges from 90 to
131 mV against the 100 mV of the loop constants, and u_fs from 3.94 to 5.30 mV. The column bench still converts
correctly at both ends of that range.

Front end loops
~~~~~~~~~~~~~~~

========  =======  ======  ====  ===========  ================  ==============  =====
Crossing  Process  VDD     Temp  int1_pm_deg  int1_cmfb_pm_deg  gm_cmfb_pm_deg  Rows
========  =======  ======  ====  ===========  ================  ==============  =====
Limit                            min 55       min 45            min 45
ss_cold   ss, wcs  1.08 V  0 C   89.02        64.24             64.1            3 met
ss_hot    ss, wcs  1.08 V  85 C  87.03        64.12             66.24           3 met
ff_low    ff, bcs  1.08 V  85 C  81.11        59.44             61.09           3 met
ff_cold   ff, bcs  1.32 V  0 C   82.94        59.32             56.38           3 met
ss_bcs    ss, bcs  1.08 V  0 C   81.88        58.31             60.84           3 met
ff_wcs    ff, wcs  1.32 V  85 C  88.65        66.13             62.27           3 met
========  =======  ======  ====  ===========  ================  ==============  =====

Second integrator loops
~~~~~~~~~~~~~~~~~~~~~~~

========  =======  ======  ====  ===========  ================  =====
Crossing  Process  VDD     Temp  int2_pm_deg  int2_cmfb_pm_deg  Rows
========  =======  ======  ====  ===========  ================  =====
Limit                            min 55       min 45
ss_cold   ss, wcs  1.08 V  0 C   79.36        79.36             2 met
ss_hot    ss, wcs  1.08 V  85 C  74.01        83.58             2 met
ff_low    ff, bcs  1.08 V  85 C  70.09        82.58             2 met
ff_cold   ff, bcs  1.32 V  0 C   71.29        77.34             2 met
ss_bcs    ss, bcs  1.08 V  0 C   72.13        79.94             2 met
ff_wcs    ff, wcs  1.32 V  85 C  76.86        81.71             2 met
========  =======  ======  ====  ===========  ================  =====

Power-down
~~~~~~~~~~

========  =======  ======  ====  =========  ========================
Crossing  Process  VDD     Temp  idd_ua     Rows
========  =======  ======  ====  =========  ========================
Limit                            max 1
ss_cold   ss, wcs  1.08 V  0 C   0.001309   1 met
ss_hot    ss, wcs  1.08 V  85 C  0.01696    1 met
ff_low    ff, bcs  1.08 V  85 C  0.2498     1 met
ff_cold   ff, bcs  1.32 V  0 C   0.02367    1 met
ss_bcs    ss, bcs  1.08 V  0 C   0.00127    1 met
ff_wcs    ff, wcs  1.32 V  85 C  **170.4**  powerdown_current missed
========  =======  ======  ====  =========  ========================

Failures
--------

Power-down current at ff_wcs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With EN low the readout and its column drew 170.4 uA at ff_wcs, against a limit of 1 uA. Of this, 135 uA flows in
the two strongarm comparators and 35 uA in dac_rz. Every other block draws about what it draws at ff_low.

While EN is low, xr5 and xr6 hold both latch nodes of a comparator at VDD, so ia and ib are low and the NOR latch
at its output keeps whatever it holds. The circuit is exactly symmetric there. At ff_wcs gmin stepping fails, and
source stepping brings the operating point to the latch's balanced state, with out and outb both at 0.682 V. A copy
of the bench that also measures these nodes shows UP, UPB, DN and DNB at 0.682 V through the whole measurement
window, because nothing in a noiseless simulation breaks the symmetry. Both NOR gates of each latch then conduct
from VDD to ground, and so do the steering gates in dac_rz that UP and DN drive. On silicon, noise and mismatch would
tip the latch within nanoseconds, so 170 uA is not a silicon current. The bench's figure, however, depends on how
the operating point converges, and the latch's state after power-down is undefined.

The locked corner ss_cold is exposed in the same way. Its operating point is also balanced (UP at 0.551 V), and the
latches fall to UP low during the transient, before the window opens. The start at ss_hot is balanced too (0.555 V).
At ff_low, ff_cold and ss_bcs the operating point converges by gmin stepping and the latches start in one state or
the other. Either state gives about 0.28 uA at ff_wcs.

We gave the comparator a defined power-down state. A PMOS of 0.5/0.13 um gated by EN (xl9) pulls outb high while
EN is low, which sets the latch to out low, so UP and DN are low and the DAC idles. An always-off copy (xl10) gives
out the same drain load, and the latch nodes and their buffers are untouched. Before that we tried a local inverter
on EN driving an NMOS from out to ground, and a nodeset on the bench alone, which breaks the symmetry but does not
choose the state (the trial ended with UP high). The trials ran on copies of the cell and the deck under
``build/crossings/trial``. The powerdown bench now also prints whether UP and DN are low, and the project row
powerdown_outputs in ``signoff/bridgekey.toml`` holds it at every corner.

=============  ========  ====================  =========  ============  =========
Trial          Crossing  UP, UPB at 2 to 3 us  idd_ua     strongarm_na  dac_rz_na
=============  ========  ====================  =========  ============  =========
as drawn       ff_wcs    0.682 V, 0.682 V      **170.4**  135010        35151
as drawn       ss_cold   0 V, 1.08 V           0.0013     0.128         0.067
bench nodeset  ff_wcs    1.32 V, 0 V           0.280      35.3          16.5
reset NMOS     ff_wcs    0 V, 1.32 V           0.278      36.3          13.5
reset NMOS     ff_hot    not read              0.278      36.3          13.5
reset NMOS     ss_cold   not read              0.0013     0.116         0.051
reset NMOS     tt        not read              0.0091     0.772         0.263
PMOS on outb   ff_wcs    UP and DN low         0.281      40.0          13.5
PMOS on outb   ff_hot    not read              0.281      40.0          13.5
PMOS on outb   ss_cold   not read              0.0013     0.115         0.051
PMOS on outb   tt        not read              0.0091     0.799         0.263
=============  ========  ====================  =========  ============  =========

With the reset NMOS the column converted as before:

==========  ========  ==========  ==============  ==============  =========
Trial       Crossing  wrong_bits  half_mv_cycles  wake_to_bit_us  active_mw
==========  ========  ==========  ==============  ==============  =========
as drawn    ff_wcs    0           10              1.850           1.061
reset NMOS  ff_wcs    0           10              1.850           1.061
reset NMOS  tt        0           10              1.851           0.871
==========  ========  ==========  ==============  ==============  =========

The README gives 0.28 uA at ff_hot and 0.009 uA at tt for the comparator as drawn, and 10 cycles, 1.85 us and
0.87 mW for the column at tt.

Observations
------------

Test-cell inputs
~~~~~~~~~~~~~~~~

The test cells are sized at tt, where the bridge voltage is highest among the locked corners. Two crossings give a
higher one, with worst-case passives: the 0.5 mV cells read 0.519 mV at ss_hot and 0.596 mV at ff_wcs. The
passives alone move the 2 mV cell from 1.65 mV (ss_bcs) to 1.97 mV (ss_cold), so a fast column source into
worst-case rppd gives the largest dV. At these two crossings the resolve_half_mv row is
therefore judged on a larger input than it names, and the comment in ``benches/column.sp`` that no other corner
gives a larger dV holds for the locked corners alone. Copies of the deck with every test cell's skew scaled to
give 0.5 mV there still resolve the cells:

==========  ========  =======================  ==========  ==============  ==============
Test cells  Crossing  dV of rows 0, 1, 2 (mV)  wrong_bits  half_mv_cycles  wake_to_bit_us
==========  ========  =======================  ==========  ==============  ==============
as sized    ss_hot    +2.079, +0.519, -0.517   0           11              1.851
x 0.964     ss_hot    +2.004, +0.500, -0.498   0           11              1.851
as sized    ff_wcs    +2.388, +0.596, -0.594   0           10              1.850
x 0.839     ff_wcs    +1.999, +0.500, -0.498   0           11              1.900
==========  ========  =======================  ==========  ==============  ==============

Other figures
~~~~~~~~~~~~~

- ss_bcs gives the smallest test-cell inputs, 0.413 and -0.412 mV, which the column resolves in 11 periods.
- ff_low is the slowest crossing, with 12 periods for the 0.5 mV cells and 1.90 us from EN to the first bit.
- The smallest loop margins are 56.4 degrees on the Gm's CMFB at ff_cold and 58.3 degrees on int1's CMFB at
  ss_bcs, 11 and 13 degrees above their limits.
- Apart from the failure above, the power-down current is highest at ff_low, 0.25 uA.

Front end on the extraction
---------------------------

gm_fc and int1 were drawn after the runs above. frontend_loops was run again at every crossing on their extracted
netlists (``signoff sim benches/crossings.toml frontend_loops`` without ``--schematic``):

========  ===========  ================  ==============
Crossing  int1_pm_deg  int1_cmfb_pm_deg  gm_cmfb_pm_deg
========  ===========  ================  ==============
Limit     min 55       min 45            min 45
ss_cold   88.00        62.63             64.35
ss_hot    86.15        62.57             66.53
ff_low    80.24        58.11             61.32
ff_cold   81.82        57.88             56.67
ss_bcs    80.87        56.67             61.10
ff_wcs    87.67        64.70             62.48
========  ===========  ================  ==============

Chop path
---------

With the Gm chopped, ``make crossings`` runs the ``chopper`` bench too. Its runs at the six crossings
(``make crossing.CASE.chopper``, schematic, on e19796e) gave:

========  ==========  ============  ===========  ==========
Crossing  gap_min_ns  delay_max_ns  straight_ok  input_gain
========  ==========  ============  ===========  ==========
Limit     min 0.1     max 2         min 1
ss_cold   @SS1@
ss_hot    0.514       1.229         1            0.962
ff_low    0.350       0.833         1            0.971
ff_cold   0.232       0.563         1            0.975
ss_bcs    0.510       1.213         1            0.962
ff_wcs    0.247       0.595         1            0.973
========  ==========  ============  ===========  ==========

The residual charge per toggle without mismatch stays within 5e-8 fC at every crossing, and the input chopper's
settling leaves 0.96 to 0.98 of the input. The first ss_cold run, niced beside a CI run, passed ngspice's
30-minute limit and was run again alone. The column, offset and powerdown benches of the chopped readout were
not run at the crossings.

Open
----

- The column, offset and powerdown runs used the schematic netlists. Only frontend_loops was run again on the
  extraction.
- After the comparator change only the powerdown runs in the table of trials were repeated.
- Each crossing has one nominal run and no mismatch. column_word and column_wait were not run at the crossings.
