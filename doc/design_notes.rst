Design notes
============

These notes keep each design failure with its cause and fix. Their figures come from ngspice runs of the
schematics, in scratch decks where no bench is named, except where a note names the extracted layout of gm_fc and
int1, the behavioural loop in ``bridgekey/loop.py`` or the model in ``bridgekey/model.py``.

Loop constants
--------------

We fixed the loop constants with the behavioural loop in ``bridgekey/loop.py`` before any comparator was sized.
The loop uses the phase timing of ``clock_gen``: the DAC pulse of v[n-1] is applied while CLK is high, int2 samples
X1 when CLK falls, both comparators fire at the same edge on y = X2 + k X1 while X2 still holds X1 up to the
previous period, and int2 transfers while CLK is low. ``python3 -m tools.loop_constants`` sweeps the input over
-0.9 to +0.9 u_fs and prints the bound B on the double sum and the state swings. Run on this revision:

===== ======= ====== ====== ======
k     Vq (mV) B      X1 max X2 max
===== ======= ====== ====== ======
0.5   25      35.8   0.52 V 1.83 V
1.0   12.5    7.8    0.15 V 0.44 V
1.0   25      3.6    0.10 V 0.23 V
1.0   50      3.6    0.10 V 0.23 V
1.5   25      4.1    0.13 V 0.25 V
===== ======= ====== ====== ======

We chose k = 1, a2 = 0.5, b1 = 0.1 V and Vq = 25 mV. With k = 0.5 the loop has its poles on the unit circle, and
with a smaller Vq the quantizer gain is too high for this timing. The stop bound is T = 6, which is B rounded up,
plus one count because x2[n] pairs with c2[n-1], plus one count of noise margin. The saturation rule stops after
S = 4 equal nonzero decisions. The longest run of decisions against the sign of the input is one period over
-1.5 to +1.5 u_fs, including X1 starting 30 mV off after a reset, so S = 4 leaves three periods of margin. With
these constants the behavioural loop decides a 0.5 mV cell in 9 periods and a 2 mV cell in 4.

Chop timing
-----------

The Gm is chopped by one chopper at its gates and one at its outputs, so its offset and flicker noise reach int1
as a square wave, while the input passes both choppers with its sign kept. The offset's charge on X1 is then a
triangle, and what matters is its value at the instant where int2 samples X1 and the comparators fire. In this
circuit that is one instant, the CLK fall: ``ck`` is the inverse of CLK, so the StrongARMs evaluate when CLK falls,
and int2's sampling phase p1 ends there too.

Over a period from one fall to the next, a toggle at phase theta leaves a net offset charge proportional to
2 theta - 1, and the first period, from a release at phase epsilon, leaves 2 theta - 1 - epsilon. A toggle once a
period at the rise (theta = 0.5) cancels the offset charge of every whole period, and a release at the fall
(epsilon = 0) makes the triangle zero at every sample. This is the timing we built:

- clock_gen divides CLK by two and toggles the choppers at every rising edge, so the duty of CLK does not enter.
- The decimator's reset output is released from a falling-edge flip-flop, half a period before the rising edge at
  which the decimator starts counting. The decision taken at the release is the one the decimator drops, and the
  first counted decision sees a whole period of integration.

``python3 -m tools.loop_constants`` runs the behavioural loop (``bridgekey/loop.py``) with the Gm's offset passed
through the chop sign and prints the input at which the bit turns, for Gm offsets of 0, +-1 sigma and +-3 sigma
(sigma 0.47 mV). On this revision, as a shift against the offset-free loop:

=============================================== =============== =============== =================
Chop timing                                     +-1 sigma       +-3 sigma       Cells at +3 sigma
=============================================== =============== =============== =================
Once a period at the rise, release at the fall  0 uV            0 uV            9, 9, 4, 4
The same, release 1.5 ns late                   +0.3, -0.2 uV   +0.7, -0.6 uV   9, 9, 4, 4
The same, toggle 1.5 ns late                    -0.2, +0.3 uV   -0.6, +0.7 uV   9, 9, 4, 4
Once a period at the rise, release at the rise  +3.7, -3.6 uV   +11.0, -10.9 uV 11, 8, 5, 4
Once a period at the fall, release at the fall  +3.6, -3.5 uV   +10.3, -10.7 uV 11, 8, 5, 4
Once a period at the fall, release at the rise  +0.1, 0 uV      +0.1, +0.1 uV   10, 10, 5, 5
Both edges, release at the rise                 +3.7, -3.6 uV   +11.0, -10.9 uV 11, 8, 5, 4
Both edges at 52% CLK duty, release at the fall +18.8, -18.8 uV +56.4, -56.4 uV 10, 9, 4, 4
=============================================== =============== =============== =================

The last column gives the periods of +0.5, -0.5, +2 and -2 mV cells with a +3 sigma Gm offset; the offset-free
loop gives 9, 9, 4 and 4. The chosen timing leaves them unchanged, and so does a release or toggle 1.5 ns off,
which is about the delay of the logic's reset path. A toggle at the fall with a release at the rise also cancels
on average, but the sampled offset charge then alternates by a whole period's worth, which costs a period on small
cells and doubles the X2 swing. With a +3 sigma offset the chosen timing gives X1 up to 95 mV and X2 up to 225 mV at
the samples over -0.9 to +0.9 u_fs, against 100 mV and 230 mV without chopping; between samples X1 carries in
addition the offset's own triangle, half a period of it, 18 mV at +3 sigma. T, S and the stop rule are unchanged.

Chop path
---------

``cells/chopper.spice`` is four NMOS switches in two crossed pairs, and the readout places it twice: at the Gm's
gates (4 um by 0.13 um, 223 to 342 ohm at the 0.15 to 0.19 V sense common mode) and between the Gm's outputs and
int1's summing nodes (2 um by 0.3 um, 2 to 8 kohm at 0.55 V, where a 0.13 um switch of that width is 67 kohm at
ss_cold). At each toggle every node sees one switch open and its equal close, so channel charge and clock
feedthrough cancel to first order and no dummies are drawn. A 10-sample mismatch run of ``benches/chopper.sp`` at
tt (scratch) gave the output chopper's residual charge a sigma of 0.022 fC per toggle, about 2 uV at the Gm's
input. An 8 um input chopper doubled the residual input offset of that run (2.6 against 1.4 uV sigma) with no gain
to show for it.

clock_gen latches CHOP while EN is low and divides CLK by two with a master-slave flip-flop of clocked gates, held
in its ch1 state while EN is low or the latched mode is low. Each phase waits for the other's inverse, so the
switch sets break before they make: 0.25 ns at ff_hot to 0.51 ns at ss_cold, measured where the input switches
start to conduct. The last chop edge comes 0.6 to 1.2 ns after the CLK rise (``chopper`` bench, CI run on
e19796e, schematic). The failures below were met in scratch runs of the same bench and of a power-down deck.

- A flip-flop of transmission gates fought itself in power-down, where clock_n and clock_p both sit high and open
  both latches. Clocked gates with a local inverse of clock_n rest in their CLK-low state instead.
- The first divider reached 1.44 ns at ss_cold. Taking ch1 from the slave node, moving the reset out of the fast
  path and giving both drivers one enb header brought it to 1.21 ns.
- The slave's keeper was left unclocked and fought every 0-to-1 toggle of q; it is clocked now.
- The chop path adds 17 nA to clock_gen's power-down current at ff_hot, after en was stacked into the phase gates
  and the drivers shared their header (26 nA before).

The readout's residual offset, from 30 samples of the offset bench with the extracted front end (CI run on
e19796e, read by the offset_post.py of 48b51e1), has a sigma of 30.2 uV and a mean of +12.1 uV,
against 20 uV in the plan's budget. The model bench's
chopped Gm copies, which feed a 0 V virtual ground, give 8 to 10 uV over the corners, and the chopper bench puts
the output chopper's injection mismatch at about 2 uV and the input chopper's at 2.0 uV sigma. The copies leave out
int1 and what its own offset makes through the Gm's output capacitance at each toggle, which is the likely rest; it
was not simulated apart. The copies' residual drifts by 0.9 to 4.2 uV rms at the four limits over the three corners,
within the plan's 5 uV. The copies now hold int1 as well (see "Residual of the copies with int1").

The chopped Gm loses gain at every toggle, because the Gm's gates are recharged from the bridge through the input
chopper and the fold nodes reverse their signal swing. The model bench's loop deck gives u_fs = 5.31 mV at tt
(model bench on b30d9e6, extracted front end) against 4.44 mV unchopped (CI run on 99cdc2b), and the column bench
takes 11 periods for a 0.5 mV cell instead of 10 (CI run on e19796e). No sign moves.

The decimator's reset now falls half a period before the rising edge at which a conversion starts to count, so
``bridgekey/trace.py`` drops the first rising edge after each release, as the decimator does.

The offset bench's reading needs X1 where the chopped Gm's offset charge is known:

- Its first cut read X1 before a rising edge, on the peak of the offset's triangle, and a synthetic trace with a
  1.4 mV Gm offset caught that.
- The second read X1 at the release's own delay after a falling edge, where the triangle is as at the release. At
  85 C and 1.08 V that instant fell inside the end of a DAC pulse, with X1 still settling (+81 mV in one trace).
- The third read X1 just before the last two counted rising edges, on opposite peaks of the triangle, long after
  each DAC pulse. Their mean is X1 at the falling edge between them, less half the DAC pulse of the last vote but
  one, which was added back. On the CI run's 30 traces this moved the residual's sigma from 26.1 to 30.2 uV.
- It took b1 from X1's slope in the first 20 ns, before the first toggle, which over-read b1 by the chop's gain
  loss (137 against 106 mV on one tt sample), and then from the X1 step of each phase's first whole period.

That step was read 0.8 ns after a falling edge, where X1 is still upset by the fall (by -4.1 to +1.1 mV in phase B
of the six samples below), so b1 came out between 11% below and 2% above the DAC pulses' own X1 steps. The charge
balance turns X1's change into DAC pulses with b1, so wherever phase A holds a pulse, the b1 error passes into the
offset. On seed 4 at tt, whose phase A ends with a DN pulse between the two final reads, the reading was +6.7 uV
against -31.0 uV from the slope of X1 between pulses.

The bench now reads X1 just before every rising edge of a phase, from the dropped one on, and fits the reads of
both phases to a ramp a period, a step for each DAC pulse and the triangle's peak with the chop sign (``ramps()``
in ``benches/offset_post.py``). Every charge that repeats with the chop period lands in the ramp or the peak, and
each step is measured on the pulses of its own phase. The offset is phase A's ramp over the ramp per mV of input,
so b1 cancels, and b1, now the pulses' own step, only sets u_fs. Both phases share the peak, which comes from the
Gm's offset. They must, because votes that alternate every period repeat with the chop period too, and their step
is then told from the peak only through the other phase (phase B of seed 1 at ss_cold). On the traces below, and
on seeds 1 and 2 of the extracted front end at tt, the reads miss the fit by at most 0.06 mV rms, and moving them
from 1.5 to 12.5 ns before the rising edge moved no offset by more than 0.05 uV. A trace that misses the fit by
more than 1 mV rms fails.

Both readings of the same traces, from ``signoff sim signoff/bridgekey.toml offset --corner tt --schematic
--samples 6`` on aecbcb9 (schematic). The vote-free slope is the mean change a period between reads two periods
apart with no DAC pulse between them, in each phase, and its offset is the ratio of the two phases' slopes, with no
b1 at all.

==== ===================== ============== ============ =============== ========= ==========
Seed Phase A pulses        Former reading Fitted ramp  Vote-free slope Former b1 Pulse step
==== ===================== ============== ============ =============== ========= ==========
1    none                  +1.1 uV        -0.7 uV      -0.7 uV         95.9 mV   107.0 mV
2    DN, UP between reads  -8.4 uV        -25.7 uV     -25.7 uV        104.9 mV  110.2 mV
3    none                  +5.4 uV        +5.7 uV      +5.7 uV         109.6 mV  107.7 mV
4    DN between reads      +6.7 uV        -31.0 uV     -31.0 uV        101.2 mV  113.2 mV
5    none                  -27.1 uV       -27.4 uV     -27.4 uV        110.1 mV  112.1 mV
6    none                  -34.2 uV       -32.4 uV     -32.4 uV        98.9 mV   108.3 mV
==== ===================== ============== ============ =============== ========= ==========

"Between reads" marks the pulse that fell between the former reading's two final reads. Where phase A holds no
pulse the two readings differ by 0.3 to 1.8 uV. The former reading also took in the half period after the release,
through X1's start error extrapolated to the release, and the fit leaves that half period out. u_fs rose by 1.0 to
1.7%.

Seeds 1 and 2 at ss_cold and ff_hot (the same command at those corners with two samples, schematic) read
-0.5, -22.2, +0.8 and -33.6 uV against +1.7, -21.1, +0.3 and -27.6 uV the former way. At 85 C and 1.08 V (seeds 1
and 2 at tt, schematic) the reads miss the fit by at most 0.11 mV rms, reads 12.5 ns before the edge move the
offsets by up to 0.7 uV, and the offsets are +7.6 and -92.6 uV against +8.8 and -85.4 uV, so the shift at that
limit (Residual drift of the whole readout) stays with the new reading. The 30-sample figures of the CI run on e19796e above, and the drift run, were read the former way and have
not been read again.

Simulation rate
---------------

The first column run did not finish within 20 minutes. A 0.3 us cut of the deck took 91 s with reltol = 1e-4 and a
0.1 ns print step, which ngspice also takes as its largest time step. With the default reltol of 1e-3 and a 1 ns
step it took 30 s, and the PSP model evaluations were 85% of the time (replacing the 80 rppd of the column by ideal
resistors saved only 8%). The project's [spice] options now keep method=gear alone, the column decks use a 1 ns
step, and the column benches carry no logic output buffers or header, which the powerdown bench simulates. At
this rate the column bench takes about 7 minutes at tt and column_word about 24 minutes with other runs sharing
the machine, past the 10-minute aim for one run.

With gm_fc and int1 extracted, a 1.2 us cut of the column took 213 s against 184 s on the schematic (scratch runs
side by side on a loaded machine), and in two CI runs column_word took 28.1 and 29.6 minutes of its 30. The
extracted front end has one transistor for each finger, 162 against the schematic's 73. On a 2.5 us cut of the
extracted column, gear took 425 s on the default solver and 398 s on KLU, run side by side. In a second set of four
runs side by side, gear on KLU took 380 s, the same with a 2 ns print step 352 s, and the trapezoidal rule on KLU
294 s. The column decks (column, column_word and column_wait) now run the trapezoidal rule on KLU, and the other
decks keep gear. None of the column decks runs .noise, which KLU refuses. In the next CI run every figure of the
column benches was unchanged, and column_word took 24.4 minutes.

With the choppers in place, a 3 us cut of the column took 8.0 minutes with CHOP high and 7.2 with CHOP low, four
runs side by side, and column_word ran past its 30 minutes on a loaded machine. With reltol = 2e-3 the same cut
took 6.4 minutes with the same votes and dV to 0.1 uV, so the column decks run at that tolerance, and column_word
may take 40 minutes.

To see where the time steps go, we cut the column deck at 2.2 us (wake-up and the 2 mV cell, tt, extracted front
end) and read ngspice's rusage and the accepted time points of the trace, folded on the clock period, over the
8 periods of the 2 mV cell's conversion. Newton iterations are compared rather than seconds, because two runs
with the same iterations took 83 and 129 CPU-seconds on the shared machine.

- The logic's XSPICE bridges make ngspice cut trtol from 7 to 1 for the whole circuit ("Reducing trtol to 1 for
  xspice 'A' devices"), so every column deck has run at trtol = 1 although none sets it.
- A period costs 169 accepted and 39 rejected time points and 733 iterations. The 3.5 ns after the CLK rise take
  316 of these iterations and the 5.5 ns after the fall 296, so the two edges cost 83% of the time. The 41 ns in
  between hold 48 points, one a nanosecond, at the 1 ns step limit.
- After the rise the points follow clock_gen's chain: clock_n (0.2 ns), ch2 falling and lclk rising (0.5 ns), ck
  falling with the comparators' precharge (0.6 to 0.75 ns), p2 falling, ch1 rising (0.9 ns) and p1 rising (1.5 ns),
  which starts a DAC pulse. After the fall they follow clock_n, p1 falling and ck rising (0.7 ns), the regeneration
  of both StrongARMs (0.8 to 1 ns) and p2 rising (1.4 ns). No single event dominates. The chop toggle adds about
  4 points a period (column bench with CHOP high against CHOP low).
- PSP evaluations take 89% of the time, at 3.6 iterations a time point.
- The largest numerical error sits at the start of a DAC pulse, where the steering switches kick SUMP and int1
  rings by 8 mV for 2 ns. reltol = 1e-3 against 2e-3 moved X1 by 260 uV there, once, and X2 by 350 uV three periods
  later, with the same votes.

Each change below was run on the same cut. X1 and X2 are the largest changes against the CI options at the
samples before each CLK rise, and dV is the change of the 2 mV cell's dV.

================================================= ========== ========= ========= ========
Options, against trtol = 1 and a 1 ns step        Iterations X1 (uV)   X2 (uV)   dV (uV)
================================================= ========== ========= ========= ========
None (CI options)                                 28667
2 ns step                                         -7.1%      6.8       5.1       -0.01
5 ns step                                         -11.4%     6.2       8.5       -0.08
10 ns step                                        -11.7%     12.4      27.7      -0.13
xtrtol = 2                                        -14.1%     51        78        +0.03
xtrtol = 3                                        -19.9%     46        34        +0.04
xtrtol = 3, 5 ns step                             -32.9%     41        87        -0.06
xtrtol = 4, 5 ns step                             -40.1%     254       284       -0.27
xtrtol = 7                                        -33.1%     263       1114      -0.64
xtrtol = 3, 5 ns step, gear                       -16.2%     170       504       +6.22
xtrtol = 3, 5 ns step, reltol = 3e-3              -38.1%     575       873       +0.15
reltol = 1e-3                                     +19.2%     260       352       +0.10
xmu = 0.49                                        -0.5%      4.9       9.1       -0.13
xmu = 0.49, 5 ns step                             -11.8%     13.2      22.5      -0.20
xmu = 0.49, 5 ns step, xtrtol = 3                 stopped
================================================= ========== ========= ========= ========

abstol = 1e-10, vntol = 1e-5 and itl4 = 20 left the iterations unchanged, so no time point is held by those
tolerances or by Newton's iteration limit.

xtrtol = 3 with the 5 ns step stopped the column bench with CHOP low at tt with 'timestep too small' at 1.376 us,
in the wake-up, 1 ns after a CLK fall, where both StrongARMs regenerate at once. The last steps before it were 60
to 70 ps. itl4 = 40 stopped at the same point, xtrtol = 4 passed the same deck, and with CHOP high and the damped
rule below, xtrtol = 3 stopped at the same time again. Whether a run fails depends on its step sequence, and
trtol = 1 holds the steps short through the regeneration, so the column decks keep it.

A 5 ns step limit alone passed the column bench at tt and column_word (same votes and bits, dV within 0.30 uV), but
the model bench's transistor run with the planted readout fault stopped with 'timestep too small' at 1.15 us, at a
CLK rise in the wake-up. Over the three 5 ns steps before it, clock_gen's p2_late and the gate that it drives
alternated by 7 mV from point to point, which is the trapezoidal rule ringing on a stiff node. With xmu = 0.49,
which damps that ringing by 4% a step, the same run passed. On the whole column bench at tt the damped rule with a
5 ns step limit took 41951 iterations against 47571 and 218 against 239 CPU-seconds, with the same votes, bits and
cycles of all three cells at CHOP high and low and dV within 0.20 uV, and the column bench at ss_cold and ff_hot
passed in both modes on aecbcb9's front end.

The CI run of 8f42d35, with the repaired and redrawn front end, then stopped the column bench at ff_hot with
'timestep too small' at 2.3 us, in the 2 mV cell's conversion. The long steps are not robust, whatever their gain,
so the column decks are back on the 1 ns step limit and the undamped trapezoidal rule that every CI run before
them passed with. That CI run took 15.2 minutes in all, with column_word at 9.2 minutes, so the 12% was not needed.
Before that, xtrtol = 2 with the 5 ns limit was tried on column_word at tt (scratch run on 831cbe0's circuit) and
stopped with 'timestep too small' at 8.15 us.

The powerdown bench steps at 0.2 ns through 3 us. A 1 ns step cut its run at tt from 232 to 71 CPU-seconds, but
clock_gen's current rose from 4.27 to 6.46 nA and the total from 9.38 to 11.57 nA, because the running CLK's
charge pulses into clock_gen's input gates need the short step. The bench keeps it.

The model bench ran its 20 block simulations one after another beside its transistor run and its loop deck, and
the model's unstable bits only after the transistor run. At tt on aecbcb9 (scratch run, machine shared with about
ten other runs) the five conditions took 4.3 minutes, the loop deck 1.8, the transistor run 6.3 and the model 1.0
after it, 7.3 minutes in all. In the fault stage the bench reruns alone on an otherwise idle machine, and the
chain of block simulations was then about as long as the faulted transistor run. Each condition now runs in a folder of
its own, and a further condition starts only while /proc/loadavg shows a core that no runnable task holds, so the
conditions spread out in the fault stage and run one at a time among the sign-off's other runs. The model's two
CHOP modes and their comparison start as soon as the block simulations and the loop deck are done, in three
processes, while the transistor run finishes. On this revision at tt (scratch run held to three cores, so the
conditions ran one at a time) the bench took 3.4 minutes, with every one of its 49 figures and the whole of its
record unchanged, and the transistor run's votes the same. One condition's chain takes 30 to 50 s, so in the fault
stage the rerun lasts about as long as the faulted transistor run.

The sign-off starts the runs of the project's own rows after those of the locked rows, in the order of
``signoff/bridgekey.toml``. In the last clean CI run before this change (32 minutes on 8 cores) the CHOP-low
column, the one long run among them, waited for a core until 1159 s and ended the spec stage at 1521 s, 3 minutes
after column_word. Its row now comes first among the project's rows, and the bridge cell's 30 short samples last.
A list schedule of the runs in their order on 8 cores, with run times from that CI run and the README scaled so
that the old order takes that run's 25.4 minutes, gives 22.3 to 22.8 minutes for the new order with column_word
at its old time. With this revision's column decks and model bench it gives 20.6 to 21.3 minutes, and the flow,
which starts after the model benches, ends last.

Bias, column source and test cells
----------------------------------

- The first bias_gen fed its mirror gates through an NMOS that was wired as a source follower, not a switch, so the
  gates sat one threshold below the diode. The diode now drives the mirror gates directly, and an NMOS pulls them to
  ground in power-down, when the system's bias source is off too.
- The first column_source used 2 um wide units, whose 0.73 V source-gate voltage left only 0.125 V for bias_gen's
  sink at ss_cold, which then fell into triode and starved the bridge. The units are 8 um wide and the cascode
  resistor drops 0.15 V, which leaves 0.28 V for the sink at ss_cold (scratch deck, schematic).
- bias_gen's outputs move by about 7% a volt of output voltage (10.0 to 11.5 uA between 0.4 and 1.0 V at tt). Every
  block sets its currents by ratio from its own diode, so only the absolute currents follow this.
- The test cells were first sized for their nominal dV at ss_cold with an ideal 250 uA, as planned. With the real
  column source the bridge voltage is highest at tt, and the 0.5 mV cells measured 0.44 to 0.45 mV at every corner.
  They are now sized at tt and measure 0.49 to 0.50 mV.

Front end
---------

- A single 40 um PMOS finger gave 3.8 uA where 20 uA was expected, and mirrors with unequal finger widths were off
  by about 40%. Wide single fingers in this kit carry much more current per width than narrow ones. Every finger
  is now 10 um or less, and every mirror uses copies of its diode's finger.
- One side of the Gm's CMFB pair drained to VDD and the other into a diode, and the drain-voltage difference moved
  the summing nodes' common mode by 20 mV. A matching diode was added on the other side, in int1 too.
- X1's common mode drifted by 26 mV at ss_cold and ff_hot because int1's fixed loads did not track its tail. The
  CMFB pair and its tail are now scaled copies of the input pair and tail, and the loads come from the CMFB diodes.
- The Gm's sinks or cascodes left saturation at ss_cold or ff_hot. The cascode bias came from a diode stack that
  followed the NMOS threshold, which moves by 65 mV over the corners. It now comes from a triode copy of a sink and a
  weak diode, which follow the sinks' overdrive.
- The Gm's CMFB loop had 39 degrees of margin, from the pole at the gates of 2 um long loads. The loads were made
  1 um long, and are now 2.8 um by 1.4 um (see the offset budget below), which keeps their 4 um2 of gate.
- int1's CMFB margin fell to 48 degrees with a 0.3 pF Miller capacitor. One fifth of each load is now driven from the
  reference diode, which lowers the loop gain.
- A 1.7 kohm nulling resistor left the zero far from the second pole; at 2.6 kohm the margin rose to 80-88 degrees.
- The Gm's output resistance is 5.6 to 5.9 Mohm a side, short of the planned 10 Mohm, because the NMOS cascode has
  only 0.5 V at ss_cold. The leak it causes is under 0.1 nA, below 0.1% of a 0.5 mV signal.
- An earlier scratch run reported that .noise gave no device noise for the kit's PSP transistors. That is wrong.
  A .noise run of one sg13_lv_nmos common-source stage with an rppd load through ``signoff sim`` (scratch deck,
  tt, this revision) lists the transistor's channel thermal (idid) and flicker noise and the resistor's own noise.
  The same deck with KLU selected stops with 'Noise simulation is not (yet) supported with option KLU', so a deck
  that runs .noise must keep the default sparse solver.

Offset budget
-------------

Each matched pair adds its threshold sigma times its gm over the input pair's gm to the Gm's input-referred
offset, and root sum square gives the whole. We checked the sums with a DC null of the Gm alone (bias_gen and
gm_fc, outputs held at vcm, offset = differential current at zero input over the differential transconductance)
over 200 mismatch samples at tt on the schematic, once with every pair drawing mismatch and once for each pair
alone (the kit's mm_ok = 0 on the others). The measured shares include the current-factor and length mismatch,
which is why the input pair's is above its threshold share.

============================ ================== ================= ==================== ==================
Pair                         First cut          Share (analysis,  Now                  Share (analysis,
                                                measured)                               measured)
============================ ================== ================= ==================== ==================
Input pair xmi1, xmi2        120/0.7 um, 84 um2 0.34, 0.36 mV     120/1 um, 120 um2    0.28, 0.30 mV
Folding sinks xmn1, xmn2     14/7 um, 98 um2    0.28, 0.29 mV     20/10 um, 200 um2    0.21 mV
PMOS loads xml1, xml2        4/1 um, 4 um2      0.30, 0.33 mV     2.8/1.4 um, 3.9 um2  0.24, 0.27 mV
Cascodes                                        0.03 mV                                 
CMFB pairs and bias mirrors                     under 1 nV                              
Whole Gm                                        0.53, 0.57 mV                          0.43, 0.47 mV
============================ ================== ================= ==================== ==================

No pair dominated. The loads' share goes as their gm, so they were made longer at the same gate area, which
keeps the pole at their gates and the Gm's CMFB margin (58.6 degrees at ff_hot, from 61.2). The sinks kept their
overdrive and doubled their area, and every device on the sink's gate (diode, cascode bias copy, PMOS cascode
bias) was scaled with them so the cascode bias still tracks. The input pair went from 0.7 to 1 um, which cuts the
length mismatch (2 nm against 0.7 um) as well as the threshold share. At ss_cold the loads keep 0.09 V and the
sinks 0.06 V above saturation (scratch operating-point deck). The offset bench's loop figure, which also holds the
DAC's switch injection and int1, is in the mismatch record below.

These shares describe the unchopped Gm. With CHOP high the input pair's, sinks' and loads' offsets are chopped, and
the headroom repair (see "Headroom of the Gm and int1") has since made the loads 4/1 um and the input pair
80/1 um, which raises the unchopped offset; it matters only with CHOP low.

Layout of the front end
-----------------------

``layout/frontend.py`` draws gm_fc and int1 from the kit's PCells (``make layout``). The Gm's input pair is a
two-row common centroid of 10 um fingers (ABAB over BABA, two fingers a unit) with a dummy at each end tied to the
tail. Its sinks are a 2 x 3 array (ABB over BAA). Each PMOS load is two 2 um fingers around its own supply strip,
and the two loads, their cascodes and the NMOS cascodes are mirrored about the cell's axis, A beside B, not
interdigitated; with CHOP high their offset is chopped, and their matching stays with the review's layout items L1 to
L5. int1's input pair is ABBA in one row, its CMFB pair three units mirrored about the axis, and its C1, Miller
capacitors and nulling resistors are mirrored about the cell's axis, as are SUMP/SUMN and X1P/X1N. Substrate and
well taps surround each matched group. These failures were met on the way to a clean DRC and LVS:

- PCell fingers snap down to the 5 nm grid (20 um in three fingers gives 6.665 um). Computing w/ng left Metal1 a
  few nm short of the contacts, so the script reads the active height from the placed PCell.
- A supply drop run on Metal1 through another row touched a via pad and shorted cg to VDD, which only LVS found.
  Supplies now leave each row on Metal2 and rise on Metal3.
- pSD reaches 0.18 um past the active area and pSD.b asks 0.31 um, so separate PMOS PCells need 0.67 um between
  their active areas.
- A poly contact head needs 0.18 um (Gat.b) to the poly end of the device above it, which already reaches 0.18 um
  past its own active area.
- NMOS more than 20 um from a substrate tap failed the latch-up rule LU.b in the Gm's tall NMOS half. Tap columns
  now run on both sides.
- A TopMetal1 strap that leaves a MIM top plate is clean only if its TopVia1 lands on a Metal5 island 0.5 um clear
  of the bottom plate.
- An overlap narrower than 0.29 um cannot hold a via, so the script stops with an error rather than draw one that
  sticks out.
- In ``signoff/frontend.toml`` a row fails while its bench holds any listed cell without a layout. frontend_loops
  first took its bias from bias_gen's schematic, so int1_pm could not be judged on the extraction. The bench now
  feeds each copy as bias_gen does, from 10 uA sinks of 1.4 Mohm and a vcm of 55/120 VDD behind 30 kohm and
  1.35 pF, and holds no block but the drawn two.
- Six bias resistors and capacitors added to frontend_loops took names (cref3 to cref6) that the deck already used,
  and ngspice refused the whole deck. They are now rmir and cmir.
- In the redraw with the 80 um2 input pair the tail risers moved in to the outer tail strips and missed the
  dummies' gate bars, so the dummies' gates floated and LVS found two unmatched gate nets and a split tail. The
  risers now run over the dummies' gates, where they meet the bars and the tail tracks.
- The planted circuit fault typed one of int1's Miller capacitors small in ``cells/int1.spice``. With int1 drawn,
  every bench simulates its extraction, so a schematic edit no longer reaches the simulation and the fault could
  not be caught. The circuit fault now types one of int2's Miller capacitors 6 um a side instead of 16 um, which
  takes int2_pm to 44 to 47 degrees (scratch runs at the three corners), and the drawn int1 has its own planted
  fault in the layout script, caught by LVS.

Second integrator and comparator
--------------------------------

- int2's tail was in triode at ss_cold (0.06 V), because vcm follows VDD. The op-amp's inputs now sit at 0.55 VDD
  from a local divider that a PMOS switch opens in power-down. Without that switch the divider held the shared
  footer's source at 1.25 V and int2 leaked 215 nA.
- With the CMFB acting on the first-stage loads, the output common mode coupled through Ci into the summing nodes and
  back through the tail, a positive loop. The CMFB now drives part of the output sinks, the first stage has its own
  resistive common-mode feedback, and the tail is 2 um long.
- A reference-injection common-mode measurement read 6 to 12 degrees high against an exact break; the bench now
  breaks the loop at a copy of the sense device. ``int2_loops`` therefore reaches inside the kit's cap_cmim
  subcircuit and int2's own devices by name, and its copy of the sense device must keep int2's size. It can't serve
  an extracted int2 as it stands; frontend_loops, which uses cell ports only, can.
- The comparator had 14 mV of hysteresis, because the SR latch loaded its two latch nodes differently depending on
  the stored bit. Inverter buffers and a NOR latch removed it.
- The threshold came out at 22.8 mV with a half-size threshold pair, since its 50 mV input compresses its share of
  the current. The pair is 0.55 of the X2 pair.
- With ck held high in power-down the latch nodes floated. PMOS pull-ups gated by en hold them.

Clock, rows and logic
---------------------

- d_cosim hung with a 42-bit output port, because the Icarus interface holds each port in one 32-bit vector. The
  wrapper has a 22-bit and a 20-bit output port.
- The wake-up came out 5 periods short in co-simulation. An adc_bridge with in_low below in_high gives X while the
  clock crosses between them, and Icarus counts 0 to X and X to 1 as two rising edges. Every bridge into d_cosim has
  in_low = in_high = VDD/2.
- clock_gen leaked 71 nA at ff_hot in its first cut. Every PMOS that is off in power-down is now 0.18 um long
  (45 nA); off NMOS are stacked at minimum length, since a 0.26 um NMOS leaks four times more than a 0.13 um one here.
- The control logic maps to about 205 cells a column rather than 150, about 1.4 mA at 20 MHz, so the logic header's
  devices grew from 160 um to 200 um to keep the drop under 39 mV at ss_cold.

Offset bench
------------

- The first cut took 14 minutes a sample: a 0.1 ns print step capped the time step (about 650 points a period),
  with a 1.8 us wake-up and 96 counted periods. The bench now starts with EN high from the operating point, steps at
  1 ns, and counts 16 periods at zero input and 12 at +2 mV, about 70 CPU-seconds a sample at tt. For CI's time it
  now counts 12 and 8 periods on the KLU solver, which gave one extracted sample's offset to 0.2 uV.
- The double sum corrected with the X2 residue drifted with the run length (u_fs from 4.23 to 4.27 mV between 12 and
  32 periods), because X1 is still settling from the DAC pulse when it is sampled. ``offset_post.py`` then took a
  charge balance on C1 instead: the DAC pulses counted from UP and DN plus the change of X1 over b1, read at two
  quiet moments. On one mismatch draw, 16/12 and 64/32 periods gave offsets of -1.2502 and -1.2504 mV. It now fits
  X1's ramp (Chop path).
- The circuit's b1 and u_fs are 109 mV and 4.19 mV at tt, 90 mV and 3.69 mV at ss_cold, 129 mV and 5.06 mV at
  ff_hot (offset bench, no mismatch). The bench measures both in every sample.
- The release of the integrators comes about 1.2 ns after CLK rises, so the Gm integrates for only about half a
  period before the first comparator edge. This acts like an X1 start error of -0.52 b1 u, which the behavioural
  loop does not model yet.
- int1 does not hold X1 exactly at zero during reset: in one sample X1 sat at -4.3 mV and was -7 mV after the
  release. Against Vq = 25 mV and b1 = 109 mV this moves the stop-rule threshold by under 5 uV in every sample.
- In the 30 samples of the sign-off run the bridge output had a mean of +1.75 to +1.9 mV against a sigma of
  2.57 mV, though the cell gives exactly 0 without mismatch. This is the chance of the first 30 seeds. An
  operating-point run of the offset bench's netlist over 300 seeds at tt gave exactly the sign-off's values for
  seeds 1 to 30, and a mean of -0.05 mV with a sigma of 2.83 mV over all 300 (schematic, a review run whose deck
  is not kept in the project). Its ten subsets of 30 gave means
  from -1.04 to +1.75 mV and sigmas from 2.08 to 3.35 mV, so a 30-sample sigma is uncertain by about a fifth. The
  cell alone fed from an ideal 250 uA gave -0.14 mV and 2.96 mV over 300 seeds. The ratio of the offset row is
  therefore taken with its confidence interval from the larger record below.
- On seed 1 at tt the bench takes 5876 accepted and 1900 rejected time points (244 points a period, gear at
  trtol = 1) and 26696 Newton iterations. A 5 ns step limit saved 5% of them and moved offset by +0.5 uV and u_fs
  by +1.9 uV. The trapezoidal rule saved 24% and moved offset by -0.1, +0.4 and +0.4 uV and u_fs by -2.1, -6.3 and
  -2.5 uV (seeds 1 to 3), and trtol = 2 saved 16% and moved u_fs by -0.4 uV. reltol = 5e-4, which costs more,
  moved offset by -0.2 uV and u_fs by +0.5 uV, so the bench resolves its figures to about half a microvolt, and
  every change of its step sequence moved them by that much or more. The bridge output did not move in any of these
  runs. No option kept offset and u_fs to 0.1 uV, so the bench keeps gear at trtol = 1.

Mismatch record
---------------

``make mismatch`` ran the offset bench over 120 samples at tt, the same seeds 1 to 30 at ss_cold and ff_hot and at
the four temperature and supply limits of the tt process, and the bridge cell alone over 300 samples, all on the
schematic. It ran before the offset bench got trtol = 1 and its .ic lines. Two of its 210 offset runs stopped with
'timestep too small' (seed 17 at tt and seed 23 at ff_hot) and were run again from the same netlist with trtol = 1.
``python3 -m tools.mismatch_record build/mismatch`` gives, with 90% confidence intervals:

===================================== ======= ====================== =========
Figure                                Samples Sigma (mV), 90% bounds Mean (mV)
===================================== ======= ====================== =========
Readout offset                        120     0.481 (0.435 to 0.539) -0.013
Bridge output, same samples           120     2.811 (2.542 to 3.149) +0.079
Bridge cell alone, from column source 300     2.652 (2.486 to 2.844) +0.060
===================================== ======= ====================== =========

The ratio of offset to bridge sigma is 0.171 (0.147 to 0.199) on the same samples and 0.181 (0.160 to 0.206)
against the bridge cell alone, so even the upper bound is near the design target of 0.20 and well under the
specification's 0.35. Every one of the 30 seeds converts at ss_cold and ff_hot, and its offset there lies within
0.11 mV of its tt value (the record prints each).

Offset drift of one die, the same 30 seeds at the tt process against 27 C and 1.2 V. The unstable share is the
expected fraction of cells that lie between a die's enrolled threshold and its drifted one, for a bridge sigma of
2.81 mV (about 1.4% for each 0.1 mV of drift).

=========== ======= =============== ================
Temperature Supply  Drift, rms (uV) Unstable bits
=========== ======= =============== ================
0 C         1.08 V  14.8            0.14%
0 C         1.32 V  15.9            0.18%
85 C        1.08 V  32.9            0.35%
85 C        1.32 V  32.3            0.32%
=========== ======= =============== ================

The drift is largest when hot, as the first cut's review sweep found (20 to 47 uV rms), and the Gm's new sizing did
not raise it.

Operating point and time steps
------------------------------

- The column's operating point at ss_cold was found only by source stepping, because in power-down X1, X2, the
  summing nodes and int2's capacitor plates sit between off devices with no DC path. With 1 Tohm from every node
  to ground the schematic column at ss_cold converged by dynamic gmin stepping, but with gm_fc and int1 extracted it
  took source stepping again, as did two of the 30 offset samples, while 10 Gohm converged by gmin stepping in both
  (copies of the sign-off run's decks). The column and offset benches now give every node 10 Gohm to ground, at
  most 0.13 nA a node against the 0.7 mW of the column.
- The offset bench then still needed source stepping in 26 of 120 samples at tt (``make mismatch``, schematic).
  With EN high and CLK low, CK is high, so both StrongARMs evaluate at the operating point with a balanced input,
  and gmin stepping finds their latches at the metastable point (0.56 V on both latch nodes in seed 1). Nodesets
  on the latch nodes let seeds 14, 21, 22 and 106 of the schematic converge by gmin stepping, but on the extracted
  netlist gmin stepping still ended at the metastable point in seed 2, and seeds 1, 8, 10 and 16 of 16 still took
  source stepping. The bench now holds both latches decided to 0 with .ic for the operating point, which gives
  every sample the same start. In the CI run of the final benches, with 10 Gohm shunts (above), the column at all
  three corners, column_word and all 30 offset samples converged by dynamic gmin stepping. The powerdown bench at
  ss_cold still takes source stepping; it has no shunts, because they would add to the current it measures.
- With an ideal IBIAS, 3 of 120 runs of a drift sweep of the first cut stopped with 'timestep too small, trouble
  with node ibias'. The bench source now has the 20 Mohm and 0.5 pF of the system's cascoded mirror and 0.3 pF of
  line, but seed 17 of the tt record (``make mismatch``) still stopped in the same way at a falling clock edge
  (525.9 ns), with its operating point found by gmin stepping and every node voltage normal at the stop. On a copy
  of that run trtol = 1, reltol = 1e-4, vntol = 1e-5, abstol = 1e-10, gmin = 1e-10 or removing bias_gen's IBIAS
  pull-down each let it through, while itl4 = 50 and maxord = 2 did not. So it is a Newton failure of the transient
  at one time point, which any small change of the step sequence moves, rather than a fault of the circuit. The
  offset bench now runs with trtol = 1, at about 1.8 times the run time. Seed 1 gave -0.9814 mV with it against
  -0.9818 mV without.

Comparator state in power-down
------------------------------

At the crossing of ff transistors with wcs passives at 1.32 V and 85 C, the power-down bench drew 170 uA
(``make crossings``, schematic). With EN low both latch nodes of each StrongARM are held at VDD, so the NOR latch at
its output only holds, and the operating point put it at its balanced point with UP, UPB, DN and DNB all at 0.68 V.
A noiseless simulation never leaves that point, and both NOR gates and the DAC's steering gates conducted. A PMOS
gated by EN now pulls UPB and DNB high in power-down, so UP and DN are low, with an always-off copy on the other
output for equal loading. The power-down current at that crossing is then 0.28 uA, as at ff_hot. The power-down
bench prints whether UP and DN are low, and a project row holds it at every corner.

Column waiting in reset
-----------------------

A second review of the plan asked whether a column that stops early on a large cell and waits out another column's
128 periods starts its next conversion clean. ``benches/column_wait.sp`` (``make column-wait``) co-simulates the
logic with a second enabled column that never votes, so every row lasts 128 periods. Row 0 holds about +7.3 mV and
stops after 4 periods; row 1 holds about -0.44 mV. The runs below used the deck before its cells were resized with
the other benches (dl0 = -0.2299 um, dl1 = +0.01437 um), on the schematic.

========= ================== =================== ============== =============== ==============
Corner    Row 0 bit, cycles  Row 1 bit, cycles   X1 in the wait Sum in the wait X1 at release
========= ================== =================== ============== =============== ==============
tt        1, 4               0, 11               0.51 mV        1.75 mV         -0.02 mV
ss_cold   1, 4               0, 10               2.84 mV        3.65 mV         -0.15 mV
ff_hot    1, 4               0, 12               0.12 mV        0.99 mV         0.00 mV
========= ================== =================== ============== =============== ==============

Row 1 decides in exactly the periods of a fresh cell of the same size in the column bench at each corner. The large
cell overloads the loop (about 1.8 times full scale), and X1 reaches about 430 mV within 4 periods. The saturation
rule ends that conversion and the reset clears X1 within about 30 ns. The run stops at row 1's decision, because
row 2 is selected only after row 1's own wait of 6.5 us.

Model of errors and noise
-------------------------

``bridgekey/model.py`` runs the loop of ``bridgekey/loop.py`` with the circuit's own figures and the decimator's
stop rule as the RTL has it (T = 6, S = 4, timeout 128). The ``model`` bench (``benches/model_bench.py``) takes
every figure from block simulations at its own corner, through the netlists that signoff hands it:

- ``benches/model/loop.sp`` opens the quantizer and drives the DAC from the bench. Quiet periods at +1 mV and
  -1 mV give the Gm's ramp, an UP and a DN pulse give b1, int2's steps give a2, and staircases on four more
  comparators give Vq and k. The release gives the first period (0.98 of a period, as the release comes about
  1 ns after CLK falls) and the X1 start error, and the chop phases give the toggle's place in the period.
- ``benches/model/noise.sp`` runs .noise of the converting front end with its bridge cell at enrolment and at the
  four temperature and supply limits. The bench fails unless the bridge's rppd resistors and the Gm's PSP devices
  both make noise in the run. The density is fitted as white plus flicker over f.
- ``benches/model/offset.sp`` holds 8 Gm copies and 160 bridge cells, each with its own mismatch draw (the
  header's model sections swapped for their mismatch twins). A DC null of the Gm copies at the five conditions
  gives the mean transconductance, and the bridge cells give dV over the bridge voltage at each condition, so each
  cell also drifts by the copies' rms change there. The kit's rppd mismatch varies sheet resistance, width and
  length, not the temperature coefficient, so this drift is a lower bound.
- ``benches/model/chopped.sp`` holds 24 copies of the input chopper, the Gm, the output chopper and int1, wired as
  in the readout, each with its own mismatch draw. The copies are released from reset at a falling edge, and a 0 V
  source on each summing node gives the current that int1 takes from the output chopper over the first whole chop
  period after the release. Its mean is the residual, and half the difference between the straight and crossed
  halves is the Gm's own offset, which with CHOP high passes through the chop sign of the loop and with CHOP low
  is the column's offset.
- ``benches/model/column.sp`` is the column deck cut to wake-up, the +2 mV cell and a +0.05 mV cell, on
  transistors with the logic, for the agreement rows: periods of both cells, and the running sum of their
  decisions.

Noise is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so the
white part becomes one sample a period with the variance of the input averaged over that period, S/(2T), and the
flicker part a sum of first-order processes one decade apart from 1/(10 years) to 1/(2T), each holding the
variance of its decade. Processes slower than a conversion are constant within it, and every conversion draws
them afresh, because enrolment and evaluations can lie years apart. The unstable-bit count follows case S1 of the
design review: 100 dies a corner, each enrolled at 27 C and 1.2 V at the corner's process and evaluated 100 times
at each limit, a bit being unstable if any evaluation differs.

Two choices of the bench came from failures on its way:

- The trapezoidal rule rings in a StrongARM's regeneration. On the loop deck it flipped staircase decisions up to
  7 mV from the threshold, while gear gave a clean step. The loop deck runs gear, and a decision band narrower than
  4 mV is taken at its middle.
- The copies' operating point took dynamic gmin stepping at 0.35 s an iteration on the extraction when it started
  from another condition's point. Each condition now starts from one copy's own operating point.
- The first staircases ran from 19 to 28.75 mV, and at ff_hot no comparator decided on them: Vq is 27.5 mV there
  and 19.5 mV at ss_cold. Two staircases now cover 14 to 40 mV in 1 mV steps.
- Bridge copies fed from an ideal 250 uA started their operating point with the footer off, drove their resistors
  far past the model's range and wrote megabytes of warnings. Each copy is now held at 0.3 V, which gives the same
  dV over the bridge voltage, and the noise deck's real column source sets that voltage at each condition.

The Gm copies agree with the loop-level record of ``make mismatch``. Through ``signoff sim signoff/bridgekey.toml
model --corner tt --schematic`` they give an offset sigma of 0.480 mV against the record's 0.481 mV (0.435 to
0.539), and drifts of 12.3, 14.0, 28.4 and 27.4 uV rms at 0 C/1.08 V, 0 C/1.32 V, 85 C/1.08 V and 85 C/1.32 V
against 14.8, 15.9, 32.9 and 32.3 uV. Each lies within the record's 90% interval for 30 seeds (0.83 to 1.27 of its
value), at its low side, since the copies hold only the Gm.

With CHOP high the model leaves the Gm's flicker out of the .noise spectrum (its transistors' flicker sources,
which the run lists by name) and keeps the rest: the Gm's white noise, the bridge, the switches, int1 and the DAC.
The loop deck's figures are taken at the corner's own condition and copied to the other four, except u_fs, which
follows the Gm copies' transconductance; the bench prints which and writes them into its record. With CHOP low
the same loop runs unchopped with the chopped loop's u_fs, which is about 17% above the unchopped one, and the
noise keeps the Gm's flicker.

- The loop deck stopped at tt with 'timestep too small' at node ibias once the choppers toggled, the failure that
  the offset bench met before. It runs trtol = 1 now, as the offset bench does, in 2.5 minutes.
- The first chopped copies ran 32 copies over 280 ns with a 0.1 ns step and took 5.5 minutes a condition. One
  chop period after one of settling, 24 copies and a 1 ns step take 45 s. The charge is integrated by the
  simulator itself on a 1 pF capacitor, because the coarser printed points no longer follow the spikes at each
  toggle.
- With int1 in the copies, the 1 pF integrators first kept at their operating point the current that each copy's
  summing nodes carried there, and leaked it through the window as 34 nA, a hundred times a residual. They now
  start empty. The copies' operating point also took gmin stepping, 15 s of a 36 s run at tt, and now starts from
  one copy's own point.
- The copies integrated the current from sump to sumn, which falls as the input rises, and the bench divides by
  the DC copies' transconductance as a magnitude, so every residual and own offset came out with its sign
  swapped. The charge is now taken from sumn to sump, and a +1 mV step raised it by 108.6 nA (scratch run, tt).
- Counting the periods in which model and transistors decided differently gave 11 of 43 for a 0.05 mV cell whose
  sequences match but for one early pair of votes. The bench now compares the running sums of the decisions, where
  a vote taken one period apart costs one count.
- With its 64 DC copies, the five chopped runs, two model runs and the transistor cut in a row, the bench took
  16 minutes at tt. The DC copies are now 8, the loop deck runs beside the transistor cut, and the two modes run
  in two processes.

Headroom of the Gm and int1
---------------------------

The ``headroom`` bench reads the operating point of two front ends, one on a balanced cell and one on a +5 mV cell,
which drives the Gm's full-scale current of about 1 uA through int1's reset switches. Its post script takes vds -
vdsat (PSP's vsat) of every finger of a named list of current sources, cascodes, input pairs and CMFB devices, and
maps the extracted fingers back to the schematic's devices by their gate and channel nets. Diodes are left out,
since their own connection saturates them, and so are the switches and gm_fc's xmwb, which sits in triode on
purpose to set the cascode bias.

The bench run on the schematic of the chopped macro as it stood (revision aecbcb9, ``signoff sim --schematic`` at
each corner) showed these margins, at zero input:

============================ ============== ============== ============== ==============================
Device                       tt             ss_cold        ff_hot         ss, 85 C, 1.08 V
============================ ============== ============== ============== ==============================
Gm loads xml1, xml2          -97 mV         -108 mV        -96 mV         -142 mV
Gm CMFB reference xmr1, xmr2 -83 mV         -103 mV        -87 mV         -180 mV
Gm NMOS cascodes xmc1, xmc2  +76 mV         +16 mV         +69 mV         -171 mV
int1 tail xmt                +98 mV         -18 mV         +197 mV        -82 mV
Summing nodes' common mode   31 mV low      72 mV low      18 mV low      173 mV low
============================ ============== ============== ============== ==============================

The loads at W/L 0.5 needed 0.89 to 0.94 V of gate drive, so cg fell to the CMFB tail node, the reference pair
went into triode, and the loop lost the gain to hold the summing nodes. At 1.08 V the NMOS side then had no room
left for its cascodes, and int1's tail none for itself. The repair, in order of what it bought:

- The loads are 4/1 um (W/L 4) and the CMFB diodes 2/1 um. Their saturation voltage is near 0.21 V at 85 C and
  1.08 V. Chopping takes their offset and flicker out of the key, and their thermal noise adds about 0.2 of the
  input pair's gm.
- The summing nodes get their own reference, vcmg, at 0.51 VDD (61.25/120) from a tap in bias_gen's divider, while
  X1, int2, the comparators and their thresholds stay at vcm (55/120 VDD). This balances the NMOS and PMOS stacks
  of the folded cascode at 1.08 V: 0.55 V holds the sinks and cascodes below and leaves 0.53 V for the loads and
  p-cascodes above. The DAC dumps its idle current into vcmg too, so its source and sink see one drain voltage.
- The cascodes run at low overdrive (NMOS 8/1 um and PMOS 8/0.5 um, two fingers each with the drain between them),
  and their bias diodes were retuned: xmwt 0.5/2.7 um sets the fold nodes 65 to 80 mV above the sinks' saturation,
  and xmpk 1/2.5 um shares the PMOS stack between the loads and the p-cascodes. xmnk, which feeds xmpk, is now a copy of the CMFB tail's diode,
  whose saturation voltage is 0.15 V against a sink's 0.25 V at 85 C.
- The CMFB sense pair reads the summing nodes behind the output chopper. Their common mode is the same, and they do
  not toggle, so the sense gates (20 um2 a side) no longer load the chopped outputs.
- int1's CMFB tail kept only 29 mV at ss_cold, because the CMFB pair at X1's 0.49 V common mode left ct low. The
  pair is three times wider (12/1 um, three fingers each), deep in weak inversion, which raises ct by 33 mV and
  costs 4 degrees of int1's CMFB margin (54.4 at ff_hot on the schematic). Halving the CMFB current instead gave
  85 mV but 39.5 degrees.
- At the crossing of fast process, 1.08 V and 85 C the Gm's input pair kept 40 mV: the bridge's common mode sits
  near 0.15 V and the pair's gate drive is small there. The pair is now 80 um2 a side (80/1 um) instead of 120, which
  raises its gate drive by about 16 mV and gives 53 mV there. Chopping takes its offset and flicker out of the key,
  its gm falls by about 4% in weak inversion, and the input chopper swaps a third less gate.

With these sizes every listed device keeps at least 61 mV (``signoff sim ... headroom`` at each corner on the
extracted gm_fc and int1, as in the CI run on 05ca141):

============================ ============ ============================= ================================
Condition                    Smallest     Device                        Summing nodes against vcmg
============================ ============ ============================= ================================
tt                           68.2 mV      Gm sink xmn1, full scale      +4 mV
ss_cold                      61.8 mV      int1 CMFB tail xmct           -6 mV
ff_hot                       77.5 mV      Gm sink xmn1, full scale      +13 mV
ss, 85 C, 1.08 V             61.1 mV      Gm NMOS cascode xmc1          -2 mV
============================ ============ ============================= ================================

The output chopper drops 1.2 to 4.4 mV at full scale with its NMOS switches at vcmg. The Gm's output capacitance on
its chopped side, from an AC drive of the extracted gm_fc's output with the chopper taken out (scratch deck at tt,
on the gm_fc drawn in fed9c5a with the 120 um2 pair; the later 80 um2 pair leaves the output nodes as they are),
is 14 fF at 10 MHz and 20 fF at 20 MHz, against 115 fF before, with 0.3 to 1 uS in phase.

Residual of the copies with int1
--------------------------------

int1 holds the summing nodes at its own offset V1, and every chop toggle swaps +-V1 across the Gm's outputs. The
Gm's output capacitance then takes about 2 C_o V1 from the summing nodes at each toggle, always with one sign,
and its output conductance adds G_o V1. The model bench's chopped copies hold int1 behind the output chopper, so
their residual holds this part. The bench (``signoff sim signoff/bridgekey.toml model --schematic`` at tt, ss_cold
and ff_hot on dca8f09, schematic front end) gives over its 24 copies, with each corner's process at enrolment and
at the four limits:

========= ============= ========== ========= ================================
Corner    Condition     Sigma (uV) Mean (uV) Drift from enrolment, rms (uV)
========= ============= ========== ========= ================================
tt        27 C, 1.2 V   7.16       +0.19
tt        0 C, 1.08 V   6.67       +0.13     0.63
tt        0 C, 1.32 V   6.57       +0.33     1.07
tt        85 C, 1.08 V  9.04       -0.01     2.20
tt        85 C, 1.32 V  8.50       +0.16     1.38
ss_cold   27 C, 1.2 V   7.17       +0.24
ss_cold   0 C, 1.08 V   6.70       +0.21     0.59
ss_cold   0 C, 1.32 V   6.53       +0.38     1.06
ss_cold   85 C, 1.08 V  9.06       +0.09     2.18
ss_cold   85 C, 1.32 V  8.53       +0.26     1.40
ff_hot    27 C, 1.2 V   7.14       +0.08
ff_hot    0 C, 1.08 V   6.66       +0.05     0.63
ff_hot    0 C, 1.32 V   6.56       +0.22     1.04
ff_hot    85 C, 1.08 V  9.05       -0.12     2.28
ff_hot    85 C, 1.32 V  8.50       +0.08     1.44
========= ============= ========== ========= ================================

The same bench before int1 was added gave 2.8 to 2.9 uV at 27 C and 1.2 V and drifts of 0.4 to 0.7 uV rms (on
eed24ba, schematic). In a scratch run of the deck at tt, 27 C and 1.2 V, int1's offset (1.48 mV sigma) explained
80% of the residual's variance, at 0.53 nA per mV of V1, as much as 13 fF recharged by 2 V1 at every toggle
would carry. The offset bench, which holds the whole readout, gives 9.3 uV sigma and a mean of +2.2 uV over 6
seeds (``signoff sim signoff/bridgekey.toml offset --schematic --corner tt --samples 6`` on dca8f09). That is 1.3
times the copies' 7.2 uV at tt, within what 6 and 24 samples allow (about 29% and 14% of a sigma).

A 1 mV step on the copies gave a chopped transconductance within 2% of the DC copies' (scratch run, tt), so the
residual is still referred to the input with the DC copies' mean. The unstable bits are 0.87, 0.83 and 0.90% at
tt, ss_cold and ff_hot, and 0, 1 and 0% of the dies have 10 or more, against 0.85, 0.78 and 0.80% and no such die
before. int1's part does not make this change: the model run again on the ff_hot record gave 0.897% with the
residual's drift left out and 0.894% with no residual at all, against 0.903% (scratch runs). The rest is the
model's random stream, which runs differently once the copies' offsets change.

In a run of the model bench at tt beside the same bench without int1, on the same loaded machine, the copies took
21 to 38 s a condition against 16 to 33 s, 132 against 108 s in all. The whole bench took 7.8 against 8.0 minutes,
which the transistor cut of the column sets, and 641 against 606 CPU-seconds.

In the CI run on 05ca141, with the extracted gm_fc and int1 and the 80 um2 input pair, the copies give 10.2 to
10.5 uV sigma over the three corners and drift by 0.7 to 3.1 uV rms at the four limits, and the offset bench gives
11.5 uV over its 30 samples, 1.1 times the copies' 10.4 uV at tt. The unstable bits are 0.92, 0.81 and 0.94% at
tt, ss_cold and ff_hot, with no die at 10 or more.

Residual drift of the whole readout
-----------------------------------

A first drift run of the chopped readout (offset bench, schematic, 6 dies at each limit, on e19796e) moved four of
six dies by -85 to -116 uV at 85 C and 1.08 V. The cause was int1's offset carried across the Gm's output
capacitance at every toggle, made worse by the Gm's common mode running out at that limit (see "Headroom of the Gm
and int1"). With the CMFB sense gates behind the output chopper and every device saturated, ``make drift`` (30
dies, ``signoff sim signoff/bridgekey.toml offset --schematic --corner tt --samples 30``, at 27 C and 1.2 V and at
the four limits, on the circuit of aaa4737, read by the ``benches/offset_post.py`` of c624c4b) gives:

========================== ================= ================================
Condition                  Residual          Drift from 27 C and 1.2 V, rms
========================== ================= ================================
27 C, 1.2 V                8.9 uV sigma,
                           +2.2 uV mean
0 C, 1.08 V                                  0.5 uV
0 C, 1.32 V                                  1.1 uV
85 C, 1.08 V                                 2.6 uV
85 C, 1.32 V                                 1.5 uV
========================== ================= ================================

Every limit lies far inside the plan's 10 uV rms, which is an upper bound on what the model may assume, not its
figure. The model's chopped copies with int1 give 7.2 uV sigma at tt and 0.6 to 2.3 uV rms of drift (see
"Residual of the copies with int1"), within a factor of 1.3 of the drift run, so the model's unstable bits now see
the whole chopped residual.

Unstable bits with the chopped Gm
---------------------------------

In the CI run on e19796e the chopped model gave 0.90, 1.04 and 1.07% at tt, ss_cold and ff_hot, and missed the
project row of at most 1% at the two extreme corners. That run let each cell drift on its own by the bridge
copies' rms change of dV over the bridge voltage, 9 to 23 uV. The copies' change is almost wholly a scale: at tt,
from 27 C to 85 C and 1.32 V, 160 copies changed by 0.79% of their own dV with a correlation of 0.9999, and what is
left is 0.29 uV rms (scratch DC runs of the model bench's bridge copies). A scale moves no sign. The model now adds
the common scale to the bridge voltage's and drifts each cell by the rest alone. With the cells' drift left out
altogether, the CI run's ff_hot figures gave 0.79% (a scratch run of the model on the record), and a stop bound of
T = 8 or 10 gave 0.98 and 1.00% with that drift in, so T stays 6.

After the correction the model bench (``signoff sim`` at each corner on b30d9e6) gives 0.96, 0.87 and 0.88% at tt, ss_cold and
ff_hot, with none of the dies at 10 or more unstable bits. With CHOP low it gives 2.78, 2.71 and 2.79%, and 36, 39 and 40% of the
dies at 10 or more. What remains with CHOP high is the white noise and the flicker that chopping leaves, mostly
the bridge's own, integrated from 1/(10 years). A scratch run of the model over 40 dies, on the unchopped tt record
with assumed chop figures (flicker cut to 12%, 20 uV of residual), gave 0.90% and 0.52% with no flicker at all.

Unstable bits and the Gm's loads
--------------------------------

The first model runs missed the limit. With the Gm's loads at W/L 2 (2.8/1.4 um) the bench gave 3.23% at tt,
3.13% at ss_cold and 2.97% at ff_hot over 20 dies (``signoff sim`` at each corner, extracted front end). Flicker
noise set it. On the tt record the model gave 1.0% with the flicker taken out and 0.8% with no noise at all, which
is the drift and the bridge voltage's change between conditions. The flicker's lowest frequency moves the figure
only as its logarithm: 2.25% from 1 Hz, 2.52% from one day and 3.0% from ten years. The input-referred flicker at
10 Hz came from the loads (738 nV/rtHz each), the input pair (669 each), the folding sinks (201 each) and the
four bridge resistors (215 each). We tried four changes on copies of the project, each through the model bench
at tt:

===================================================== ============== ================================================
Change                                                Unstable at tt Outcome
===================================================== ============== ================================================
Gm bias doubled in bias_gen (extracted Gm)            2.91%          no gain, the loads' flicker scales with their
                                                                     current; dropped
Loads 2.8/2.8 um (schematic)                          2.47%          Gm CMFB margin 44.5 deg, under its 45 deg row
Loads 2.8/2.8 um and input pair 240 um (schematic)    2.33%          the same CMFB margin; a larger redraw
Loads 1.4/2.8 um, CMFB diodes 0.7/2.8 um (schematic)  2.63%          2.87% at ss_cold, 2.78% at ff_hot, CMFB margin
                                                                     66 to 73 deg; adopted
===================================================== ============== ================================================

The schematic baseline was 2.94% at tt over the same 20 dies. The adopted loads keep their gate area, so the
CMFB pole stays, and halve their transconductance, which quarters their share of the input-referred flicker. They
also lower the offset sigma from 0.48 to 0.41 mV. Both columns converted at ss_cold and ff_hot with them, and the
drawing moved the p-cascodes out to +-6.4 um and the pull-up to 15.5 um inside the same 40 um cell.

A model figure over 20 dies spread by about 0.3% between random streams, so the bench now models 100 dies a
corner. With the drawn loads the CI run on revision 99cdc2b gave 2.54%, 2.57% and 2.71% at tt, ss_cold and ff_hot
(extracted front end), and the worst of the 100 dies 5.6% at ff_hot. The 1.5% stretch row stays out of reach: the
bridge's own flicker and the drift alone leave about 1%, and halving the rest needs the input pair several times
larger or a chopped front end.

Control logic around the model
------------------------------

``python3 -m tools.logic_cases`` runs ``bridgekey/model.py`` with the figures of ``tests/cases/model_tt.json`` (a
copy of the model bench's record at tt; the present copy comes from a ``signoff sim`` run of the chopped readout
before e19796e, with an earlier cut of clock_gen's chop path, 64 DC copies and each bridge cell drifting on its
own) and writes four dies into ``tests/cases/logic/``: every cell at 0 V with no
noise, a die with every column enabled, one with the column mask a5c3, and a die of chosen cells near +-0.5, +-2,
+-3.8 and +-4.6 mV plus cells whose dV cancels their column's offset, so that the bound, bound-with-run and timeout
stops all occur. Each file holds every cell's votes, bit and periods and the expected KEY_VALID edge, and the
generator refuses to write dies without zero votes, reversals or any of those stops. The testbench presents the
n-th vote so that the logic samples it at the n-th rising edge after the release, checks each key bit as it is
written against its periods, and fails if KEY_VALID rises while an enabled column has bits not yet written.

- EN falls at nine points in one chain (early wake-up, wake-up with row 0 on, a select with every row off, a
  select with row 4 on, mid-conversion, a partial stop in row 7, a glitch shorter than a period, DONE and after
  KEY_VALID). Every output clears within 1 ns, and the rebuild that follows is checked to a full key.
- The stop on four equal votes alone never occurs on the model, even with X1 starting 30 mV off, because the magnitude of c2
  passes 6 first. Only the hand-written decision patterns reach it.
- The bench's command for sign-off is ``make -s -C rtl figures``. ``make -C rtl test`` exits non-zero on any failed
  check, so under the planted logic fault signoff saw no figure at all; ``figures`` prints the counts and fails only
  when a bench stops before its summary.
- The planted fault adds the previous c1 to c2 in place of the updated one. The cases from the model catch it with
  767 failed checks on a patched copy.

Control logic through the stock flow
------------------------------------

``flow/run.sh`` (``make flow``) takes bridgekey_ctrl through the kit's stock OpenROAD flow at 20 MHz with
CORNERS = slow fast, and ``tools/flow_figures.py`` times the routed layout in one OpenROAD session a corner with
a 5% derate. The logic maps to 647 registers and about 5,980 cells after repair, on a 557 um square die at 30%
utilisation.

- The detailed route took 16 of the first run's 23 minutes with three access points a pin. One access point
  (``DETAILED_ROUTE_ARGS``) brought it to about 4 minutes, with no violation either way.
- With the platform's own tracks, pin access took 440 s; with 0.48 um by 0.42 um tracks on Metal1 to Metal5 it
  took 119 s.
- The platform reads the clock period for ABC from the first ``-period`` in the SDC, so the create_clock line keeps
  a literal number.
- The timing session reads the SPEF before the SDC, so that the port budgets see real clock latencies, and again
  after it, because OpenSTA mistimes loads set after a SPEF.
- ``run.sh`` unsets MAKEFLAGS, so that a calling ``make -s`` does not reach the flow's own make.
- The flow's power report gives 3.48 mW for the whole logic at the fast corner and 2.27 mW at the slow one, with
  OpenSTA's default activity. That is about 2.1 mA at 1.08 V, against the 1.4 mA that logic_switch was sized for,
  so the header drops about 60 mV at ss_cold rather than 39 mV. The slow corner's setup slack of 7.9 ns leaves
  room for it. Registers and the clock tree draw about two thirds of the power, most of it in the 320-bit key
  register, which is clocked every cycle.

Planted faults
--------------

- int2_miller_cap (``tests/faults/int2_miller_cap.patch``) types one of int2's Miller capacitors small; int2_pm
  catches it.
- frontend_pair_gate gates one finger of int1's input pair by sumn in ``layout/frontend.py``; LVS of int1 catches
  it in ``signoff/frontend.toml``.
- readout_dn_x1_pair leaves the DN comparator's X1 pair unswapped in ``levels/readout.spice``, as a copy of the UP
  comparator's line with only the X2 pair turned round. The blocks that the model measures are unchanged, so the
  model still gives 5 periods for the 2 mV cell at tt while the transistors take 8, and model_agreement_typical
  (3 cycles against at most 2) catches it. The fault is judged at typical alone, because each corner's rerun of
  the model bench costs about 8 minutes after the other checks, where CI has no room for three.
- A first candidate for the model fault, int2's inputs swapped in the readout level, moved the 2 mV cell from 5 to
  7 periods at tt, so model_agreement (at most 2) still passed, and it was not kept.
- decim_double_sum_order adds the previous c1 to c2 in the decimator; the logic testbench's cases from the model
  catch it.
