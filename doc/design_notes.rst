Design notes
============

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
