# bridgekey

bridgekey is a readout macro on IHP SG13G2 for a 16 x 20 array of rppd resistor-bridge cells. It turns the array into a
320-bit physical unclonable key within 150 us of wake-up. Each column has its own readout, a second-order incremental
delta-sigma converter used as a precision comparator, and all 16 columns convert in parallel, one row at a time. A
column stops as soon as the sign of its double sum is certain, so a strong cell takes 4 to 7 clock periods and a
0.5 mV cell about 11.

Every circuit is a hand-written SPICE subcircuit on the kit's sg13_lv devices, rppd and rhigh resistors and cap_cmim
capacitors. The conversion control is synthesisable SystemVerilog. The supply is 1.08 to 1.32 V, the junction
temperature 0 to 85 C, and the 20 MHz clock and the 10 uA bias current come from the system.

```
 IBIAS  CLK  EN                                                     KEY[319:0]  KEY_VALID
   |     |    |                                                          ^
 bias_gen  clock_gen --- p1/p2/ck, logic clock, reset release      logic_switch (header, clamps)
   |          |                                                          |
   |   column_source (MPB)     row_driver x20 (shared by 16 columns)      |
   |        | TOP                   | ROW[19:0]                          |
   |        +---------------> bridge_cell x20 --> SPL/SNL                |
   |   readout (one per column)                      |                   |
   |   gm_fc --SUMP/N--> int1 --X1--> int2 --X2--> strongarm x2 --> UP/DN --> bridgekey_ctrl
   |               ^                    (X1 fed forward)                 |   (16 decimators,
   |               +------- dac_rz (three-level RZ current) <-----------+    one sequencer)
```

## Results

Every figure below is from a transistor-level schematic simulation in ngspice (no layout is drawn yet), from the
runs named in the last column. The full list of rows and their state is in `signoff/` and `signoff/pending`.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Wrong bits, +0.5 mV and -0.5 mV test cells | 0 | 0 | `column`, tt |
| Cycles to decision, slower 0.5 mV cell | 11 | 128 | `column`, tt |
| Enable to the first correct bit, 2 mV cell | 1.85 us | 5 us | `column`, tt |
| Active power, one readout and its column | 0.87 mW | 2 mW | `column`, tt |
| Wrong bits, whole column of 20 cells | 0 | 0 | `column_word`, tt |
| Power-down current, one readout and its column | 0.28 uA | 1 uA | `powerdown`, ff_hot |
| int1 phase margin | 85.7 deg | 55 deg | `frontend_loops`, tt |
| int1 output common-mode phase margin | 62.4 deg | 45 deg | `frontend_loops`, tt |
| Gm common-mode phase margin | 63.3 deg | 45 deg | `frontend_loops`, tt |
| int2 phase margin | 73.2 deg | 55 deg | `int2_loops`, tt |
| int2 output common-mode phase margin | 79.6 deg | 45 deg | `int2_loops`, tt |

The power figure covers the column's own supply and 1/16 of the row drivers' supply; the logic's own power will come
from the flow's power report.

## Using it

The project needs `signoff`, the sign-off command installed on this machine, besides ngspice 45 with XSPICE and
d_cosim, Icarus Verilog, Yosys and Python 3 with NumPy and pytest. Only a `signoff run` whose last line is
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

- `make` builds the logic and runs one column at typical, and prints each cell's bit, dV and cycles to decision.
- `make test` runs the Python and RTL tests, then `signoff run` on each configuration in `signoff/`. This is the
  command that CI runs.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one leaf block a file: bridge_cell, column_source, row_driver, gm_fc, int1, int2, strongarm, dac_rz, clock_gen, bias_gen, logic_switch |
| `levels/` | readout and column, which instantiate the leaves and are included by the benches |
| `benches/` | ngspice decks and the scripts that read their waveforms |
| `rtl/` | the conversion control and its co-simulation wrappers |
| `bridgekey/` | Python: the behavioural loop and the waveform measurements |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review and design notes |
| `tests/` | Python tests, RTL benches, planted faults and test inputs |
