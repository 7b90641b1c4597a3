bridgekey readout macro
=======================

bridgekey reads a 16 x 20 array of rppd resistor-bridge cells on IHP SG13G2 and turns it into a 320-bit physical
unclonable key. The kit's resistor mismatch is the entropy: each cell is a symmetrical bridge of four rppd
resistors whose output dV is a few millivolts of either sign, and the key bit is its sign. Each of the 16 columns
has its own readout, a second-order incremental delta-sigma converter used as a precision comparator, so thermal
noise is averaged over many clock periods rather than sampled once. Its Gm is chopped once a clock period, so the
Gm's offset, drift and flicker noise leave the key. A column stops as soon as the sign of its
double sum is certain, so a strong cell takes 4 to 6 periods and a 0.5 mV cell 10 to 12. All 16 columns convert
in parallel, one row at a time, and the whole key is rebuilt within 132.5 us of EN rising in the worst case.

Figures below name the run that made them and whether they come from the extracted layout (gm_fc and int1 drawn
and extracted, the other blocks schematics with estimated wire loads), the schematic, or the Python model. "CI run"
is the ``signoff run`` of every configuration that ``.ci/run`` made on revision 05ca141 in a clean clone, whose
circuits, benches and scripts are those of this revision but for comments and a plot's label; the CI run on
5934036 gave the same figures.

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
stops when the magnitude of c2 exceeds 6, when four equal nonzero decisions follow each other, or after 128 periods.

Pins
----

========== ====== ===============================================================================
Pin        Dir    Description
========== ====== ===============================================================================
VDD, VSS   supply 1.08 to 1.32 V
IBIAS      in     10 uA into each column's readout, sunk into that readout's own NMOS diode (16 inputs, 160 uA
                  for the macro); the system's bias source is enabled with EN
CLK        in     20 MHz, 50% duty
EN         in     high wakes the macro and starts a rebuild; must be low while VDD ramps
CHOP       in     latched when EN rises; high chops the Gm (tie high in use), low holds both choppers straight
KEY[319:0] out    bit 20c + r is column c, row r; low while EN is low
KEY_VALID  out    high once all 320 bits are written, until EN falls
========== ====== ===============================================================================

Operating conditions
--------------------

===================== ===================== ========================================================================
Parameter             Range                 Note
===================== ===================== ========================================================================
Supply VDD            1.08 to 1.32 V        corners ss_cold at 1.08 V, tt at 1.2 V, ff_hot at 1.32 V
Junction temperature  0 to 85 C             ss_cold at 0 C, ff_hot at 85 C
CLK                   20 MHz                50% duty, from the system
IBIAS                 10 uA for each column sunk by that column's readout; 20 Mohm and 0.5 pF source on every bench
Bridge voltage        0.27 to 0.32 V        set by the column source; sense common mode 0.15 to 0.19 V
===================== ===================== ========================================================================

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
Modelled die with every column on                 29.75 us  model, ``tests/cases/logic/all.txt``, checked by the
                                                            RTL testbench in the CI run (logic)
================================================= ========= ======================================================

Results
-------

Minimum, typical and maximum over the corners tt, ss_cold and ff_hot, with CHOP high unless a row says otherwise,
from the CI run. A single typical value was judged at typical alone, as its row in
``signoff/bridgekey.limits.toml`` or ``signoff/bridgekey.toml`` says. The flow's slack and power come from its own
slow and fast corners.

=================================================== ===== ===== ===== ======= ========= ==============
Parameter                                           Min   Typ   Max   Unit    Source    Run
=================================================== ===== ===== ===== ======= ========= ==============
Wrong bits, +0.5 mV and -0.5 mV test cells          0     0     0             extracted column
Periods to decision, slower 0.5 mV cell             10    11    12    cycles  extracted column
Enable to the first correct bit, 2 mV cell          1.85  1.85  1.90  us      extracted column
Wrong bits, whole column of 20 cells                      0                   extracted column_word
Wrong bits, column bench's cells, CHOP low                0                   extracted column
Active power, one readout and its column            0.69  0.88  1.08  mW      extracted column
Power-down current, one readout and its column      0.001 0.009 0.299 uA      schematic powerdown
Saturation margin, Gm and int1 (vds - vdsat)        61.8  68.2  77.5  mV      extracted headroom
Saturation margin at ss, 85 C and 1.08 V                  61.1        mV      extracted headroom
Residual offset sigma, 30 samples at tt                   11.5        uV      extracted offset
Residual offset mean, same samples                        +0.7        uV      extracted offset
Residual offset over bridge sigma, same samples           0.004               extracted offset
Chop phases, break before make                      0.25  0.33  0.51  ns      schematic chopper
Chop toggle after the CLK rise                      0.59  0.81  1.21  ns      schematic chopper
int1 phase margin                                   78.9  82.9  86.6  deg     extracted frontend_loops
int1 output common-mode phase margin                51.6  55.1  58.5  deg     extracted frontend_loops
Gm common-mode phase margin                         63.9  65.8  68.9  deg     extracted frontend_loops
int2 phase margin                                   70.4  73.3  79.3  deg     schematic int2_loops
int2 output common-mode phase margin                79.4  79.6  81.3  deg     schematic int2_loops
Full scale u_fs, chopped                            4.85  5.40  6.40  mV      extracted model
X1 step of one DAC pulse b1                         90.5  109.7 130.0 mV      extracted model
Comparator threshold Vq                             19.5  23.5  28.5  mV      schematic model
Input-referred white noise (estimate)               18.0  18.6  21.1  nV/rtHz extracted model
Input-referred noise at 1 kHz, CHOP high (estimate) 46.2  47.0  47.5  nV/rtHz extracted model
Input-referred noise at 1 kHz, CHOP low (estimate)  184   192   214   nV/rtHz extracted model
Chopped residual of the model's copies, sigma       10.2  10.4  10.5  uV      extracted model
Chopped residual drift, 85 C and 1.08 V, rms        3.07  3.09  3.14  uV      extracted model
Unstable bits, mean of 100 modelled dies            0.81  0.92  0.94  %       model     model
Unstable bits, 90th-percentile die                  1.56  1.56  1.56  %       model     model
Unstable bits, worst modelled die                   2.19  2.81  2.81  %       model     model
Dies with 10 or more unstable bits                  0     0     0     %       model     model
Unstable bits with CHOP low, mean of 100 dies       3.73  3.73  4.06  %       model     model
Dies with 10 or more unstable bits, CHOP low        75    75    80    %       model     model
Bits read differently with CHOP high and low        5.32  5.62  5.97  %       model     model
Model against transistors, 2 mV cell                0     0     0     cycles  model     model
Model against transistors, 0.05 mV cell             0     0     1     cycles  model     model
Mean periods per bit over the array                 7.78  8.19  8.88  cycles  model     model
Wake-up to a valid key, longest conversions               132.5       us      RTL       logic
Routing violations of the control logic                   0                   OpenROAD  flow
Setup slack, slow and fast corners, 5% derate       8.16        9.37  ns      OpenROAD  flow
Hold slack, slow and fast corners, 5% derate        0.296       0.081 ns      OpenROAD  flow
Logic power, worse corner, 16 columns                           2.02  mW      OpenROAD  flow
=================================================== ===== ===== ===== ======= ========= ==============

The unstable-bit count is an estimate: the model's noise comes from .noise of the converting front end, because
ngspice has no periodic noise analysis and its devices are silent in transient, and its flicker part is integrated
from 1/(10 years). With CHOP high the Gm's own flicker is left out of that spectrum, and the columns take the
residual offset of 24 chopped copies of the input chopper, the Gm, the output chopper and int1, each with its own
mismatch. Each corner's figure is the mean over 100 modelled dies, each enrolled at 27 C and 1.2 V and evaluated 100
times at each of 0 C and 85 C with 1.08 V and 1.32 V. The design notes give its sources and its sensitivity to the
flicker's lowest frequency.

The residual's drift outside CI (``make drift``, schematic, 30 dies) is 0.5 to 2.6 uV rms from 27 C and 1.2 V to
the four temperature and supply limits, and the model's copies give 0.7 to 3.1 uV rms there, so the model sees the
whole chopped residual.

CHOP low is a test mode and lies outside the specification's 3% unstable bits: its Gm keeps the offset and flicker
of loads of W/L 4, which the Gm's headroom at 1.08 V needs, and the model gives 3.7 to 4.1%. A key enrolled with CHOP
low must be rebuilt with CHOP low.

The input chopper recharges about 0.7 pF of Gm gate a side from the bridge at every toggle. It costs the following,
and moves no sign:

================================================ ============ ============ =============================
Figure at tt                                     CHOP high    CHOP low     Run
================================================ ============ ============ =============================
dV of the +0.5 mV test cell at the sense nodes   0.487 mV     0.503 mV     extracted column, CI run
Periods of the 0.5 mV test cells                 11           10           extracted column, CI run
Periods of the 2 mV test cell                    5            5            extracted column, CI run
================================================ ============ ============ =============================

Bridge cell and entropy
-----------------------

Each cell has four rppd resistors of w 0.5 um and l 2 um (about 1.17 kohm each), an NMOS footer of 20 um and two
NMOS pass gates. With the column source's 250 uA the bridge output sigma is:

================================================= ======= ==================================================
Run                                               Sigma   Source
================================================= ======= ==================================================
Bridge cell alone, 300 samples at tt              2.65 mV schematic, ``make mismatch`` (design notes)
Bridge cell from its column source, 30 samples    2.36 mV schematic, CI run (bridge_cell)
Bridge output in the offset bench, 30 samples     2.98 mV schematic cell, CI run (offset)
Model bench bridge copies at tt, 160 cells        2.56 mV schematic cell, CI run (model)
================================================= ======= ==================================================

The chopped readout's residual offset sigma is 11.5 uV over the same 30 samples (extracted front end), or 0.0039 of
the bridge sigma, against the specification's 0.35. With CHOP low the Gm's own offset stays in the key: 0.47 mV
sigma at tt over the model bench's 24 copies of the extracted front end, or 0.18 of that bench's bridge sigma of
2.56 mV (CI run on 8441697, whose circuits are those of this revision; 24 samples give a sigma only to about 15%).

The kit's mismatch model of rppd varies sheet resistance, width and length, but not the temperature coefficient,
so the bridge's own drift that the model bench simulates is a lower bound. Its 160 bridge copies at the five
conditions change their dV over the bridge voltage almost wholly by a scale that every cell shares (0.8% at 85 C and
1.32 V at tt in a model run on b30d9e6), which moves no sign, and by 0.12 to 0.30 uV rms of their own over the four
limits (CI run).

Area
----

=========================================== ========= ====================================================
Part of one column                          Area      Source
=========================================== ========= ====================================================
gm_fc                                       3114 um2  drawn, 40.1 x 77.7 um
int1                                        3653 um2  drawn, 78.0 x 46.8 um
int2, comparators, DAC, clock_gen, choppers 5100 um2  estimate
bias_gen                                    3600 um2  estimate, mostly its 2 pF of cap_cmim
column_source and 20 bridge cells           2500 um2  estimate
Share of the row drivers and logic header   120 um2   estimate
Logic, 1/16 of bridgekey_ctrl               5750 um2  standard cells (92,032 um2 in all), flow of the CI run
One column                                  23800 um2 sum, or about 0.38 mm2 for 16 columns
=========================================== ========= ====================================================

The estimates take each block's device and cap_cmim area from its schematic and scale it by 2.5, between the
ratios of the two drawn cells (2.2 for gm_fc, 2.7 for int1). The choppers' 4.5 um2 of gate and clock_gen's chop path
add under 50 um2 at that ratio, within the rounding of the estimate.

Energy of one key rebuild
-------------------------

A rebuild draws the readouts' and columns' power, 16 times 0.88 mW at tt (column bench, extracted), and the
logic's 2.02 mW (flow's power report at the worse of slow and fast, with OpenSTA's default activity). The modelled
die of ``tests/cases/logic/all.txt``, every column on, rebuilds in 29.75 us, so one key takes 0.48 uJ. The longest
rebuild, every cell at 128 periods, takes 132.5 us and 2.1 uJ. The bias source and the clock are the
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
