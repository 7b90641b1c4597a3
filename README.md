# bridgekey

bridgekey is a readout macro on IHP SG13G2 for a 16 x 20 array of rppd resistor-bridge cells. It turns the array into a
320-bit physical unclonable key within 150 us of wake-up. Each column has its own readout, a second-order incremental
delta-sigma converter used as a precision comparator, and all 16 columns convert in parallel, one row at a time. A
column stops as soon as the sign of its double sum is certain, so a strong cell takes 4 to 7 clock periods and a
0.5 mV cell 10 to 11.

Every circuit is a hand-written SPICE subcircuit on the kit's sg13_lv devices, rppd and rhigh resistors and cap_cmim
capacitors. The Gm and the first integrator are drawn by a short klayout.db script, and their extraction is
simulated wherever they appear. The conversion control is synthesisable SystemVerilog. The supply is 1.08 to
1.32 V, the junction temperature 0 to 85 C, and the 20 MHz clock and the 10 uA bias current come from the system.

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

Every figure below comes from the `signoff run` that `.ci/run` made on revision 99cdc2b in a clean clone. gm_fc and
int1 are drawn, and every bench that holds them simulates their extracted layout (capacitance only); the other
blocks are schematics with estimated wire loads. Model figures come from `bridgekey/model.py` with the figures of
block simulations at each corner, and its noise is an estimate from .noise. The worst value is over the corners tt
(1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C) and ff_hot (ff, 1.32 V, 85 C). The full list of rows and their state is
in `signoff/` and `signoff/pending`, and `doc/datasheet.rst` gives the minimum and maximum of each.

| Figure | tt | Worst, corner | Limit | Bench |
|---|---|---|---|---|
| Wrong bits, +0.5 mV and -0.5 mV test cells | 0 | 0 | 0 | `column` |
| Cycles to decision, slower 0.5 mV cell | 10 | 11, ff_hot | 128 | `column` |
| Enable to the first correct bit, 2 mV cell | 1.85 us | 1.90 us, ff_hot | 5 us | `column` |
| Wrong bits, whole column of 20 cells | 0 | | 0 | `column_word` (tt only) |
| Active power, one readout and its column | 0.87 mW | | 2 mW | `column` (tt only) |
| Power-down current, one readout and its column | 0.009 uA | 0.28 uA, ff_hot | 1 uA | `powerdown` (schematic) |
| UP and DN held low in power-down | yes | yes | yes | `powerdown` (schematic) |
| Readout offset sigma, 30 samples | 0.395 mV | | | `offset` |
| Bridge output sigma, same samples | 2.90 mV | | | `offset` |
| Offset over bridge sigma | 0.136 | | 0.35 | `offset` |
| Bridge cell sigma, 30 samples | 3.10 mV | | | `bridge_cell` (schematic) |
| int1 phase margin | 84.5 deg | 80.5 deg, ff_hot | 55 deg | `frontend_loops` |
| int1 output common-mode phase margin | 60.7 deg | 58.2 deg, ss_cold | 45 deg | `frontend_loops` |
| Gm common-mode phase margin | 72.0 deg | 67.1 deg, ss_cold | 45 deg | `frontend_loops` |
| int2 phase margin | 73.3 deg | 70.4 deg, ff_hot | 55 deg | `int2_loops` (schematic) |
| int2 output common-mode phase margin | 79.6 deg | 79.4 deg, ss_cold | 45 deg | `int2_loops` (schematic) |
| Unstable bits, 100 evaluations at each limit after enrolment at 27 C and 1.2 V | 2.54% | 2.71%, ff_hot | 3% (1.5% at tt, stretch) | `model` (model) |
| Model against transistors, cycles of a 2 mV cell | 0 | 0, tt | 2 | `model` |
| Mean cycles per bit over the array | 7.58 | 8.24, ff_hot | 64 (stretch) | `model` (model) |
| Failed checks of the logic testbench around the model | 0 | | 0 | `logic` (RTL in Icarus) |
| Unknown outputs after reset | 0 | | 0 | `logic` (RTL in Icarus) |
| Wake-up to a valid key, every cell at its longest conversion | 132.5 us | | 150 us | `logic` (RTL in Icarus) |
| Routing violations of the control logic | 0 | | 0 | `flow` (OpenROAD) |
| Setup slack at slow and at fast, 5% derate | 7.87 ns, 12.10 ns | | 0 ns | `flow` (OpenROAD) |
| Hold slack at slow and at fast, 5% derate | 0.342 ns, 0.099 ns | | 0 ns | `flow` (OpenROAD) |

The stretch row unstable_bits_typical (1.5% at tt) is not met: the model gives 2.54% there, and the design notes
show why a larger Gm or chopping would be needed. Stretch rows gate nothing, so it is not in `signoff/pending`.
The test cells are sized at tt, where the column source gives the highest bridge voltage among these corners, and
measure +2.01, +0.50 and -0.50 mV there (0.49 mV at ss_cold, 0.50 mV at ff_hot). The power figure covers the
column's own supply and 1/16 of the row drivers' supply. The flow's power report puts the whole control logic at
3.48 mW at its fast corner, or 218 uW a column, beside the 0.87 mW of each readout and
its column. The extracted netlist draws its mismatch in another order than the schematic, so the 30 offset samples
are other dies than the schematic's seeds 1 to 30. Thirty samples give a sigma only to about a fifth; the mismatch
record of `make mismatch` (schematic, before the Gm's loads were changed to W/L 0.5, 120 loop samples and 300
bridge cells) gives an offset sigma of 0.481 mV (0.435 to 0.539 mV at 90% confidence), a bridge sigma of 2.81 mV
and a ratio of 0.171 (0.147 to 0.199). Every block's shortest bench was also run at the crossings of the ranges
(`doc/crossings.rst`), before the loads changed.

### Drawn cells

`layout/frontend.py` draws the Gm and the first integrator from the kit's PCells. `signoff/frontend.toml` checks
them with the kit's DRC deck, LVS and a capacitance extraction, and holds int1_pm on that extraction; in the CI run
both cells had no DRC error, matched their schematics, and int1_pm was 80.5 to 88.3 deg over the corners. The
Gm's loads are 1.4/2.8 um since the model's unstable-bit count missed its limit with 2.8/1.4 um loads
(`doc/design_notes.rst`).

| Cell | Size | Area | Extracted wiring |
|---|---|---|---|
| gm_fc | 40.1 x 77.7 um | 3114 um2 | 305 fF |
| int1 | 78.0 x 46.8 um | 3653 um2 | 150 fF |

![gm_fc (left) and int1 (right)](doc/layout_frontend.png)

### Run times

Each bench's time in the CI run, on 8 cores shared by up to 8 runs at once. The whole of `.ci/run` took 33
minutes. For its first ten minutes that run shared the machine with the end of the run before it, which on its own
had taken column 6 to 7 minutes and powerdown 4 to 5.

| Bench | Time a run |
|---|---|
| `column_word` | 25 min |
| `column` | 9 min |
| `model` | 6 min |
| `flow` | 8 min |
| `offset` | 2.4 to 3.4 min a sample, 30 samples |
| `powerdown` | 7 min |
| `logic` | 28 s |
| `frontend_loops`, `int2_loops`, `bridge_cell` | under 15 s |

The sign-off runs its benches in the order of the rows, so the model and flow benches start only once the offset
samples have been handed out. The planted faults run after every row, and the model fault reruns the model bench,
which is why that fault is judged at typical alone. The model bench runs its transistor cut beside its block
simulations, two ngspice runs of one thread each.

## Using it

The project needs `signoff`, the sign-off command installed on this machine, besides ngspice 45 with XSPICE and
d_cosim, Icarus Verilog, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout,
the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with NumPy, matplotlib and pytest, and a Python with KLayout's
module as `$PYTHON_EXE`. Only a `signoff run` whose last line is
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

- `make` builds the logic and runs one column at typical, and prints each cell's bit, dV and cycles to decision.
- `make test` runs the Python and RTL tests, then `signoff run` on each configuration in `signoff/`. This is the
  command that CI runs.
- `make layout` draws gm_fc and int1 into `build/gds/` with KLayout's Python module (`$PYTHON_EXE`), and
  `make layout-png` redraws `doc/layout_frontend.png`.
- `make column-wait` runs the case of a column that stops early and waits 128 periods in reset (outside CI).
- `make crossings` runs each block's shortest bench at the crossings of the supply, temperature and passive ranges,
  and `make mismatch` the offset record over 120 samples, the extreme corners and the temperature and supply limits
  (both outside CI, recorded in `doc/crossings.rst` and `doc/design_notes.rst`).
- `make loop` prints the behavioural loop's state bounds and stop figures.
- `make flow` takes the control logic through the kit's stock OpenROAD flow into `build/flow/`, and `make
  flow-figures` prints its routing violations, slacks and power (the sign-off's `flow` bench).
- `python3 -m tools.logic_cases` writes the logic testbench's decision sequences from the model into
  `tests/cases/logic/`, from the model bench's record at typical in `tests/cases/model_tt.json`.
- `make datasheet-plots` draws the datasheet's curves into `doc/` from a full sign-off run in
  `build/signoff/bridgekey`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one leaf block a file: bridge_cell, column_source, row_driver, gm_fc, int1, int2, strongarm, dac_rz, clock_gen, bias_gen, logic_switch |
| `levels/` | readout and column, which instantiate the leaves and are included by the benches |
| `benches/` | ngspice decks and the scripts that read their waveforms; `benches/model/` holds the model bench's block decks |
| `layout/` | the klayout.db script that draws gm_fc and int1, and the script that plots them |
| `rtl/` | the conversion control and its co-simulation wrappers |
| `flow/` | the stock OpenROAD flow's configuration, constraints and run script for the control logic |
| `bridgekey/` | Python: the behavioural loop, the model of errors and noise, and the waveform measurements |
| `tools/` | Python: the loop constants, the mismatch record, the crossing tables, the logic cases, the flow figures and the datasheet plots |
| `signoff/` | the sign-off configurations (whole macro, drawn front end), the locked limits and the pending list |
| `doc/` | datasheet, design review, design notes, the crossing record and the plots |
| `tests/` | Python tests, RTL benches, planted faults and test inputs |
