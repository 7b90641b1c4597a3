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

``make crossings`` runs seven benches at every crossing on the schematic netlists, three runs at a time, each with
its own folder ``build/crossings/CROSSING.BENCH`` and the output of ``signoff sim`` beside it in
``CROSSING.BENCH.log``. ``tools/crossings_table.py`` then reads the figures from each run's run.log and post.log,
and from the folder that a row with values of its own adds (CHOP low for the column, 85 C for the headroom), with
signoff's row verdicts, and prints the tables below.

==============  ==============================================================
Bench           Contents
==============  ==============================================================
column          whole column, wake-up and test cells of +2, +0.5 and -0.5 mV, logic co-simulated, CHOP high
                and low
offset          whole readout with a bridge cell, ``--samples 0`` (one nominal run, no mismatch)
powerdown       every block with EN low
frontend_loops  gm_fc and int1 loop margins
int2_loops      int2 loop margins with the comparators as load
chopper         chop phases, their gap and delay, and the output chopper's residual charge
headroom        vds - vdsat of the Gm's and int1's current sources, cascodes, pairs and CMFB devices
==============  ==============================================================

The run took 24 minutes on three cores of a shared machine, on revision 831cbe0, and every row was met at every
crossing. In every table the second row gives the limits of the rows on that figure, from
``signoff/bridgekey.limits.toml`` and the project's own rows in ``signoff/bridgekey.toml``, and a value in bold
would miss one. The last column holds signoff's own verdicts; the active power and CHOP-low rows apply at tt alone,
and are shown because ``--corner`` judges every row at the corner given.

Results
-------

Column
~~~~~~

========  =======  ======  ====  =================  =============  ==============  ==============  ==========  =====
Crossing  Process  VDD     Temp  wrong_bits         half_mv_wrong  half_mv_cycles  wake_to_bit_us  active_mw   Rows
========  =======  ======  ====  =================  =============  ==============  ==============  ==========  =====
Limit                            max 0, max 0 (tt)  max 0          max 128         max 5           max 2 (tt)
ss_cold   ss, wcs  1.08 V  0 C   0                  0              10              1.851           0.6915      6 met
ss_hot    ss, wcs  1.08 V  85 C  0                  0              11              1.851           0.7218      6 met
ff_low    ff, bcs  1.08 V  85 C  0                  0              12              1.901           0.807       6 met
ff_cold   ff, bcs  1.32 V  0 C   0                  0              11              1.85            1.072       6 met
ss_bcs    ss, bcs  1.08 V  0 C   0                  0              11              1.851           0.7041      6 met
ff_wcs    ff, wcs  1.32 V  85 C  0                  0              11              1.85            1.072       6 met
========  =======  ======  ====  =================  =============  ==============  ==============  ==========  =====

Offset
~~~~~~

========  =======  ======  ====  =========  ======  =====  =========  ======
Crossing  Process  VDD     Temp  offset_mv  ufs_mv  b1_mv  bridge_mv  Rows
========  =======  ======  ====  =========  ======  =====  =========  ======
Limit
ss_cold   ss, wcs  1.08 V  0 C   0          4.763   90.83  0          no row
ss_hot    ss, wcs  1.08 V  85 C  0          6.017   91.48  0          no row
ff_low    ff, bcs  1.08 V  85 C  0          6.194   121.1  0          no row
ff_cold   ff, bcs  1.32 V  0 C   0          5.051   132.6  0          no row
ss_bcs    ss, bcs  1.08 V  0 C   0          4.763   110.8  0          no row
ff_wcs    ff, wcs  1.32 V  85 C  0          6.254   106.8  0          no row
========  =======  ======  ====  =========  ======  =====  =========  ======

Front end loops
~~~~~~~~~~~~~~~

========  =======  ======  ====  ===========  ================  ==============  =====
Crossing  Process  VDD     Temp  int1_pm_deg  int1_cmfb_pm_deg  gm_cmfb_pm_deg  Rows
========  =======  ======  ====  ===========  ================  ==============  =====
Limit                            min 55       min 45            min 45
ss_cold   ss, wcs  1.08 V  0 C   88.01        61.33             69.85           3 met
ss_hot    ss, wcs  1.08 V  85 C  85.73        61.23             70.38           3 met
ff_low    ff, bcs  1.08 V  85 C  79.79        53.92             66.15           3 met
ff_cold   ff, bcs  1.32 V  0 C   81.69        53.37             63              3 met
ss_bcs    ss, bcs  1.08 V  0 C   80.68        53.69             66.93           3 met
ff_wcs    ff, wcs  1.32 V  85 C  87.64        62.37             68.03           3 met
========  =======  ======  ====  ===========  ================  ==============  =====

Second integrator loops
~~~~~~~~~~~~~~~~~~~~~~~

========  =======  ======  ====  ===========  ================  =====
Crossing  Process  VDD     Temp  int2_pm_deg  int2_cmfb_pm_deg  Rows
========  =======  ======  ====  ===========  ================  =====
Limit                            min 55       min 45
ss_cold   ss, wcs  1.08 V  0 C   79.35        79.36             2 met
ss_hot    ss, wcs  1.08 V  85 C  74.01        83.58             2 met
ff_low    ff, bcs  1.08 V  85 C  70.11        82.66             2 met
ff_cold   ff, bcs  1.32 V  0 C   71.29        77.34             2 met
ss_bcs    ss, bcs  1.08 V  0 C   72.16        79.93             2 met
ff_wcs    ff, wcs  1.32 V  85 C  76.86        81.7              2 met
========  =======  ======  ====  ===========  ================  =====

Power-down
~~~~~~~~~~

========  =======  ======  ====  ========  =====
Crossing  Process  VDD     Temp  idd_ua    Rows
========  =======  ======  ====  ========  =====
Limit                            max 1
ss_cold   ss, wcs  1.08 V  0 C   0.001089  2 met
ss_hot    ss, wcs  1.08 V  85 C  0.01662   2 met
ff_low    ff, bcs  1.08 V  85 C  0.2651    2 met
ff_cold   ff, bcs  1.32 V  0 C   0.02672   2 met
ss_bcs    ss, bcs  1.08 V  0 C   0.001089  2 met
ff_wcs    ff, wcs  1.32 V  85 C  0.2987    2 met
========  =======  ======  ====  ========  =====

Chop path
~~~~~~~~~

========  =======  ======  ====  ==========  ============  ===========  ===========  =====
Crossing  Process  VDD     Temp  gap_min_ns  delay_max_ns  straight_ok  residual_fc  Rows
========  =======  ======  ====  ==========  ============  ===========  ===========  =====
Limit                            min 0.1     max 2         min 1
ss_cold   ss, wcs  1.08 V  0 C   0.5097      1.213         1            -1e-08       4 met
ss_hot    ss, wcs  1.08 V  85 C  0.5142      1.229         1            -1.5e-09     4 met
ff_low    ff, bcs  1.08 V  85 C  0.3497      0.8327        1            -6.163e-19   4 met
ff_cold   ff, bcs  1.32 V  0 C   0.2323      0.5628        1            -4.5e-08     4 met
ss_bcs    ss, bcs  1.08 V  0 C   0.5097      1.213         1            3.5e-08      4 met
ff_wcs    ff, wcs  1.32 V  85 C  0.2466      0.5948        1            2e-08        4 met
========  =======  ======  ====  ==========  ============  ===========  ===========  =====

Headroom
~~~~~~~~

========  =======  ======  ====  ==============  =====
Crossing  Process  VDD     Temp  headroom_mv     Rows
========  =======  ======  ====  ==============  =====
Limit                            min 50, min 50
ss_cold   ss, wcs  1.08 V  0 C   56.93           2 met
ss_hot    ss, wcs  1.08 V  85 C  56.93           2 met
ff_low    ff, bcs  1.08 V  85 C  53.24           2 met
ff_cold   ff, bcs  1.32 V  0 C   62.58           2 met
ss_bcs    ss, bcs  1.08 V  0 C   56.6            2 met
ff_wcs    ff, wcs  1.32 V  85 C  76.14           2 met
========  =======  ======  ====  ==============  =====

Column test cells
~~~~~~~~~~~~~~~~~

========  =============================  ===  =======  ===  ========  ======
Crossing  Run                            Row  dV (mV)  Bit  Expected  Cycles
========  =============================  ===  =======  ===  ========  ======
ss_cold   ss_cold                        0    +1.9027  1    1         5
ss_cold   ss_cold                        1    +0.4729  1    1         10
ss_cold   ss_cold                        2    -0.4712  0    0         10
ss_cold   ss_cold_chop_mode_0            0    +1.9797  1    1         5
ss_cold   ss_cold_chop_mode_0            1    +0.4930  1    1         10
ss_cold   ss_cold_chop_mode_0            2    -0.4912  0    0         10
ss_hot    ss_cold_chop_mode_0_temp_85.0  0    +2.0931  1    1         5
ss_hot    ss_cold_chop_mode_0_temp_85.0  1    +0.5196  1    1         10
ss_hot    ss_cold_chop_mode_0_temp_85.0  2    -0.5178  0    0         10
ss_hot    ss_cold_temp_85.0              0    +2.0111  1    1         5
ss_hot    ss_cold_temp_85.0              1    +0.4981  1    1         11
ss_hot    ss_cold_temp_85.0              2    -0.4963  0    0         11
ff_low    ff_hot_chop_mode_0_vdd_1.08    0    +1.8666  1    1         5
ff_low    ff_hot_chop_mode_0_vdd_1.08    1    +0.4640  1    1         11
ff_low    ff_hot_chop_mode_0_vdd_1.08    2    -0.4623  0    0         12
ff_low    ff_hot_vdd_1.08                0    +1.8017  1    1         6
ff_low    ff_hot_vdd_1.08                1    +0.4481  1    1         12
ff_low    ff_hot_vdd_1.08                2    -0.4465  0    0         12
ff_cold   ff_hot_chop_mode_0_temp_0.0    0    +1.9476  1    1         5
ff_cold   ff_hot_chop_mode_0_temp_0.0    1    +0.4860  1    1         10
ff_cold   ff_hot_chop_mode_0_temp_0.0    2    -0.4843  0    0         10
ff_cold   ff_hot_temp_0.0                0    +1.8971  1    1         5
ff_cold   ff_hot_temp_0.0                1    +0.4727  1    1         11
ff_cold   ff_hot_temp_0.0                2    -0.4711  0    0         11
ss_bcs    ss_bcs                         0    +1.6026  1    1         5
ss_bcs    ss_bcs                         1    +0.3987  1    1         11
ss_bcs    ss_bcs                         2    -0.3973  0    0         11
ss_bcs    ss_bcs_chop_mode_0             0    +1.6609  1    1         5
ss_bcs    ss_bcs_chop_mode_0             1    +0.4140  1    1         11
ss_bcs    ss_bcs_chop_mode_0             2    -0.4125  0    0         11
ff_wcs    ff_wcs                         0    +2.3338  1    1         5
ff_wcs    ff_wcs                         1    +0.5787  1    1         11
ff_wcs    ff_wcs                         2    -0.5766  0    0         11
ff_wcs    ff_wcs_chop_mode_0             0    +2.4043  1    1         5
ff_wcs    ff_wcs_chop_mode_0             1    +0.5972  1    1         10
ff_wcs    ff_wcs_chop_mode_0             2    -0.5950  0    0         10
========  =============================  ===  =======  ===  ========  ======

The smallest saturation margin is 53 mV, at ff_low on the Gm's input pair, where the bridge's common mode leaves
the pair little gate drive. ss_bcs gives the smallest test-cell inputs and ff_low the slowest conversions (12
periods for a 0.5 mV cell). The column resolves every cell in both modes at every crossing.

Earlier runs
------------

The runs below belong to revision b41599f, before the Gm was chopped and redrawn, and are kept for the failure they
found and its repair.

Failure of the power-down state
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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

Observations of that run
~~~~~~~~~~~~~~~~~~~~~~~~

Test-cell inputs
^^^^^^^^^^^^^^^^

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
^^^^^^^^^^^^^

- ss_bcs gives the smallest test-cell inputs, 0.413 and -0.412 mV, which the column resolves in 11 periods.
- ff_low is the slowest crossing, with 12 periods for the 0.5 mV cells and 1.90 us from EN to the first bit.
- The smallest loop margins are 56.4 degrees on the Gm's CMFB at ff_cold and 58.3 degrees on int1's CMFB at
  ss_bcs, 11 and 13 degrees above their limits.
- Apart from the failure above, the power-down current is highest at ff_low, 0.25 uA.

Open
----

- Every run used the schematic netlists. On the extraction of gm_fc and int1, frontend_loops and headroom run in
  CI at the three corners and headroom also at ss, 85 C and 1.08 V.
- Each crossing has one nominal run and no mismatch. column_word and column_wait were not run at the crossings.
