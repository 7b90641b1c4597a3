bridgekey readout macro
=======================

bridgekey reads a 16 x 20 array of rppd resistor-bridge cells on IHP SG13G2 and turns it into a 320-bit physical
unclonable key. The kit's resistor mismatch is the entropy: each cell is a symmetrical bridge of four rppd
resistors whose output dV is a few millivolts of either sign, and the key bit is its sign. Each of the 16 columns
has its own readout, a second-order incremental delta-sigma converter used as a precision comparator, so thermal
noise is averaged over many clock periods rather than sampled once. Its Gm is chopped once a clock period, so the
Gm's offset, drift and flicker noise leave the key. A column stops as soon as the sign of its
double sum is certain, so a strong cell takes 4 to 6 periods and a 0.5 mV cell 10 to 11. All 16 columns convert
in parallel, one row at a time, and the whole key is rebuilt within 132.5 us of EN rising in the worst case.

Figures below name the run that made them and whether they come from the extracted layout (gm_fc and int1 drawn
and extracted, the other blocks schematics with estimated wire loads), the schematic, or the Python model. "CI run"
is the ``signoff run`` of every configuration that ``.ci/run`` made on revision 99cdc2b in a clean clone.

Block diagram
-------------

::

   IBIAS  CLK  EN                                                     KEY[319:0]  KEY_VALID
     |     |    |                                                          ^
   bias_gen  clock_gen --- p1/p2/ck, logic clock, reset release      logic_switch (header, clamps)
     |          |                                                          |
     |   column_source (MPB)     row_driver x20 (shared by 16 columns)      |
     |        | TOP                   | ROW[19:0]                          |
     |        +---------------> bridge_cell x20 --> SPL/SNL                |
     |   readout (one per column)                      |                   |
     |   chopper --> gm_fc --> chopper --SUMP/N--> int1 --X1--> int2 --X2--> strongarm x2 --> UP/DN
     |      ^  ch1, ch2 from clock_gen  ^  ^                  (X1 fed forward)          |       |
     |                                     +------- dac_rz (three-level RZ current) <--+   bridgekey_ctrl
     |                                                                                      (16 decimators,
     |                                                                                       one sequencer)

The folded-cascode Gm turns dV into a differential current that int1, a continuous-time integrator on a two-stage
Miller op-amp, integrates. One chopper swaps the Gm's inputs and one its outputs at every rising edge of CLK, so
the signal keeps its sign while the Gm's own offset and flicker reach int1 as a square wave. The integrators are
released at a falling edge, where int2 samples X1 and the comparators fire, so the chopped offset's charge on X1
is zero at every sample. The three-level return-to-zero DAC feeds back +1 uA, 0 or -1 uA in the first half of
each period. int2 is a switched-capacitor integrator on cap_cmim, and two StrongARM comparators compare
X2 + k X1 with +-Vq to form a three-level quantizer. The decimator keeps c1 = sum of v and c2 = sum of c1, and
stops when |c2| > 6, when four equal nonzero decisions follow each other, or after 128 periods.

Pins
----

========== ====== ===============================================================================
Pin        Dir    Description
========== ====== ===============================================================================
VDD, VSS   supply 1.08 to 1.32 V
IBIAS      in     10 uA sunk into an NMOS diode; the system's bias source is enabled with EN
CLK        in     20 MHz, 50% duty
EN         in     high wakes the macro and starts a rebuild; must be low while VDD ramps
CHOP       in     latched when EN rises; high chops the Gm (tie high in use), low holds both choppers straight
KEY[319:0] out    bit 20c + r is column c, row r; low while EN is low
KEY_VALID  out    high once all 320 bits are written, until EN falls
========== ====== ===============================================================================

Operating conditions
--------------------

===================== =============== =================================================================
Parameter             Range           Note
===================== =============== =================================================================
Supply VDD            1.08 to 1.32 V  corners ss_cold at 1.08 V, tt at 1.2 V, ff_hot at 1.32 V
Junction temperature  0 to 85 C       ss_cold at 0 C, ff_hot at 85 C
CLK                   20 MHz          50% duty, from the system
IBIAS                 10 uA           sunk by the macro; 20 Mohm and 0.5 pF source on every bench
Bridge voltage        0.27 to 0.32 V  set by the column source; sense common mode 0.15 to 0.19 V
===================== =============== =================================================================

Operation
---------

EN rising releases the logic's reset through clock_gen once the logic header is on. The sequencer holds both
integrators in reset for 32 periods of wake-up while the bias and common-mode loops settle, and selects row 0 in the
last two. Each row then converts until every enabled column has stopped or 128 periods have passed. A column that
stops early holds its integrators in reset. Between rows every row line is off for one period and the next row is
on with the loops in reset for two more. KEY_VALID rises one period after row 19 ends. EN falling at any point
clears KEY and KEY_VALID at once, turns every row off and gates the bias, so the next rising edge starts a rebuild
from row 0.

A key must be enrolled and rebuilt with CHOP at the same level. Between the modes each column's bits shift by its
Gm's offset, and the model gives the share of bits that flip between them (Results). Every figure below is taken
with CHOP high unless it says otherwise.

================================================= ========= ======================================================
Rebuild                                           Time      Source
================================================= ========= ======================================================
Every cell at its longest conversion (128)        132.5 us  RTL in Icarus, CI run (logic)
Modelled die with every column on                 27.45 us  model, ``tests/cases/logic/all.txt``, checked by the
                                                            RTL testbench in the CI run (logic)
================================================= ========= ======================================================

Results
-------

Minimum, typical and maximum over the corners tt, ss_cold and ff_hot, from the CI run. A single typical value was
judged at typical alone, as its row in ``signoff/bridgekey.limits.toml`` says. The flow's slack and power come from
its own slow and fast corners.

==================================================== ===== ===== ===== ======= ========= ==============
Parameter                                            Min   Typ   Max   Unit    Source    Run
==================================================== ===== ===== ===== ======= ========= ==============
Wrong bits, +0.5 mV and -0.5 mV test cells           0     0     0             extracted column
Periods to decision, slower 0.5 mV cell              10    10    11    cycles  extracted column
Enable to the first correct bit, 2 mV cell           1.85  1.85  1.90  us      extracted column
Wrong bits, whole column of 20 cells                       0                   extracted column_word
Active power, one readout and its column             0.68  0.87  1.07  mW      extracted column
Power-down current, one readout and its column       0.001 0.009 0.281 uA      schematic powerdown
Readout offset sigma, 30 samples at tt                     0.395       mV      extracted offset
Offset over bridge sigma, same samples                     0.136               extracted offset
int1 phase margin                                    80.5  84.5  88.3  deg     extracted frontend_loops
int1 output common-mode phase margin                 58.2  60.7  60.7  deg     extracted frontend_loops
Gm common-mode phase margin                          67.1  72.0  73.6  deg     extracted frontend_loops
int2 phase margin                                    70.4  73.3  79.3  deg     schematic int2_loops
int2 output common-mode phase margin                 79.4  79.6  81.3  deg     schematic int2_loops
Full scale u_fs                                      3.92  4.44  5.32  mV      extracted model
X1 step of one DAC pulse b1                          89.8  108.7 128.7 mV      extracted model
Comparator threshold Vq                              19.5  23.5  27.5  mV      schematic model
Input-referred white noise (estimate)                16.1  16.5  18.7  nV/rtHz extracted model
Input-referred noise at 1 kHz (estimate)             121   126   142   nV/rtHz extracted model
Offset drift at 85 C and 1.32 V, rms of 64 Gm copies 31.1  31.4  31.9  uV      extracted model
Unstable bits, mean of 100 modelled dies             2.54  2.54  2.71  %       model     model
Unstable bits, worst modelled die                    4.69  4.69  5.62  %       model     model
Model against transistors, 2 mV cell                 0     0     0     cycles  model     model
Mean periods per bit over the array                  7.19  7.58  8.24  cycles  model     model
Wake-up to a valid key, longest conversions                132.5       us      RTL       logic
Routing violations of the control logic                    0                   OpenROAD  flow
Setup slack, slow and fast corners, 5% derate        7.87        12.10 ns      OpenROAD  flow
Hold slack, slow and fast corners, 5% derate         0.342       0.099 ns      OpenROAD  flow
Logic power, fast corner, 16 columns                             3.48  mW      OpenROAD  flow
==================================================== ===== ===== ===== ======= ========= ==============

The unstable-bit count is an estimate: the model's noise comes from .noise of the converting front end, because
ngspice has no periodic noise analysis and its devices are silent in transient, and its flicker part is integrated
from 1/(10 years). Each corner's figure is the mean over 100 modelled dies, each enrolled at 27 C and 1.2 V and
evaluated 100 times at each of 0 C and 85 C with 1.08 V and 1.32 V. The design notes give its sources and its
sensitivity to the flicker's lowest frequency.

Bridge cell and entropy
-----------------------

Each cell has four rppd resistors of w 0.5 um and l 2 um (about 1.17 kohm each), an NMOS footer of 20 um and two
NMOS pass gates. With the column source's 250 uA the bridge output sigma is:

================================================= ======= ==================================================
Run                                               Sigma   Source
================================================= ======= ==================================================
Bridge cell alone, 300 samples at tt              2.65 mV schematic, ``make mismatch`` (design notes)
Bridge cell from its column source, 30 samples    3.10 mV schematic, CI run (bridge_cell)
Bridge output in the offset bench, 30 samples     2.90 mV schematic cell, CI run (offset)
Model bench bridge copies at tt, 160 cells        2.76 mV schematic cell, CI run (model)
================================================= ======= ==================================================

The readout's input-referred offset sigma is 0.395 mV over the same 30 samples (extracted front end), or
0.136 of the bridge sigma, against the specification's 0.35.

Area
----

=========================================== ========= ====================================================
Part of one column                          Area      Source
=========================================== ========= ====================================================
gm_fc                                       3114 um2  drawn, 40.1 x 77.7 um
int1                                        3653 um2  drawn, 78.0 x 46.8 um
int2, comparators, DAC and clock_gen        5100 um2  estimate
bias_gen                                    3600 um2  estimate, mostly its 2 pF of cap_cmim
column_source and 20 bridge cells           2500 um2  estimate
Share of the row drivers and logic header   120 um2   estimate
Logic, 1/16 of bridgekey_ctrl               5750 um2  standard cells (92,032 um2 in all), flow of the CI run
One column                                  23800 um2 sum, or about 0.38 mm2 for 16 columns
=========================================== ========= ====================================================

The estimates take each block's device and cap_cmim area from its schematic and scale it by 2.5, between the
ratios of the two drawn cells (2.2 for gm_fc, 2.7 for int1).

Energy of one key rebuild
-------------------------

A rebuild draws the readouts' and columns' power, 16 times 0.87 mW at tt (column bench, extracted), and the
logic's 2.27 to 3.48 mW (flow's power report at slow and fast, with OpenSTA's default activity). The modelled die of
``tests/cases/logic/all.txt``, every column on, rebuilds in 27.45 us, so one key takes 0.44 to 0.48 uJ. The
longest rebuild, every cell at 128 periods, takes 132.5 us and 2.1 to 2.3 uJ. The bias source and the clock are the
system's and are not counted.

Curves
------

.. figure:: conversion_half_mv.png

   A +0.5 mV cell at tt: X1, X2 and the decisions on transistors (extracted front end), CI run (column).

.. figure:: int1_loop.png

   int1's loop gain and phase on the extracted layout at the three corners, CI run (frontend_loops).

.. figure:: offset_histogram.png

   Readout offset and bridge output over the 30 sign-off samples (extracted front end) and the model bench's
   copies, CI run (offset, model).

.. figure:: unstable_bits.png

   Unstable bits of each modelled die at each corner, from the model, CI run (model).

.. figure:: cycles_vs_input.png

   Periods to decision against the cell's input, from the model at each corner and from transistor runs, CI run
   (model, column, column_word).

.. figure:: layout_frontend.png

   gm_fc (left) and int1 (right) as drawn by ``layout/frontend.py``.
