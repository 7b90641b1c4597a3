# bridgekey

bridgekey is a readout macro on IHP SG13G2 for a 16 x 20 array of rppd resistor-bridge cells. It turns the array into a
320-bit physical unclonable key within 150 us of wake-up. Each column has its own readout, a second-order incremental
delta-sigma converter used as a precision comparator, and all 16 columns convert in parallel, one row at a time. A
column stops as soon as the sign of its double sum is certain, so a strong cell takes 4 to 7 clock periods and a
0.5 mV cell 10 to 12. The Gm is chopped once a clock period, so its offset, drift and flicker noise leave the key.

Every circuit is a hand-written SPICE subcircuit on the kit's sg13_lv devices, rppd and rhigh resistors and cap_cmim
capacitors. The Gm and the first integrator are drawn by a short klayout.db script, and their extraction is
simulated wherever they appear. The conversion control is synthesisable SystemVerilog. The supply is 1.08 to
1.32 V, the junction temperature 0 to 85 C, and the 20 MHz clock and a 10 uA bias current for each column come from
the system.

```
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
```

## Results

Every figure below comes from the `signoff run` that `.ci/run` made on revision 05ca141 in a clean clone, whose
circuits, benches and scripts are those of this revision (the commits after it change documents, comments and a
plot's label only). gm_fc and int1 are drawn, and every bench that holds them simulates their extracted layout
(capacitance only); the other blocks are schematics with estimated wire loads. Model figures come from
`bridgekey/model.py` with the figures of block simulations at each corner, and its noise is an estimate from .noise.
Every figure is taken with CHOP high unless it says otherwise. The worst value is over the corners tt (1.2 V, 27 C),
ss_cold (ss, 1.08 V, 0 C) and ff_hot (ff, 1.32 V, 85 C). The full list of rows and their state is in `signoff/` and
`signoff/pending`, and `doc/datasheet.rst` gives the minimum and maximum of each.

| Figure | tt | Worst, corner | Limit | Bench |
|---|---|---|---|---|
| Wrong bits, +0.5 mV and -0.5 mV test cells | 0 | 0 | 0 | `column` |
| Cycles to decision, slower 0.5 mV cell | 11 | 12, ff_hot | 128 | `column` |
| Enable to the first correct bit, 2 mV cell | 1.85 us | 1.90 us, ff_hot | 5 us | `column` |
| Wrong bits, whole column of 20 cells | 0 | | 0 | `column_word` (tt only) |
| Wrong bits of the column bench's cells, CHOP low | 0 | | 0 | `column` (tt only) |
| Active power, one readout and its column | 0.88 mW | | 2 mW | `column` (tt only) |
| Power-down current, one readout and its column | 0.009 uA | 0.30 uA, ff_hot | 1 uA | `powerdown` (schematic) |
| UP and DN held low in power-down | yes | yes | yes | `powerdown` (schematic) |
| Saturation margin of the Gm's and int1's sources, cascodes, pairs and CMFB devices | 68.2 mV | 61.8 mV, ss_cold | at least 50 mV (project) | `headroom` |
| The same at ss, 85 C and 1.08 V | | 61.1 mV | at least 50 mV (project) | `headroom` |
| Chopped readout's residual offset, sigma of 30 samples | 11.5 uV | | 20 uV (project) | `offset` |
| The same, mean | +0.7 uV | | | `offset` |
| Bridge output sigma, same samples | 2.98 mV | | | `offset` |
| Residual offset over bridge sigma | 0.0039 | | 0.35 | `offset` |
| Bridge cell sigma, 30 samples | 2.36 mV | | | `bridge_cell` (schematic) |
| Chop phases' break before make | 0.33 ns | 0.25 ns, ff_hot | at least 0.1 ns | `chopper` (schematic) |
| Chop toggle after the CLK rise | 0.81 ns | 1.21 ns, ss_cold | 2 ns | `chopper` (schematic) |
| int1 phase margin | 82.9 deg | 78.9 deg, ff_hot | 55 deg | `frontend_loops` |
| int1 output common-mode phase margin | 55.1 deg | 51.6 deg, ff_hot | 45 deg | `frontend_loops` |
| Gm common-mode phase margin | 65.8 deg | 63.9 deg, ff_hot | 45 deg | `frontend_loops` |
| int2 phase margin | 73.3 deg | 70.4 deg, ff_hot | 55 deg | `int2_loops` (schematic) |
| int2 output common-mode phase margin | 79.6 deg | 79.4 deg, ss_cold | 45 deg | `int2_loops` (schematic) |
| Unstable bits, mean of 100 dies, 100 evaluations at each limit after enrolment at 27 C and 1.2 V | 0.92% | 0.94%, ff_hot | 3%, 1% (project), 1.5% at tt (stretch) | `model` (model) |
| The same, 90th-percentile die and worst die | 1.56%, 2.81% | 1.56%, 2.81%, tt | | `model` (model) |
| Dies with 10 or more unstable bits | 0% | 0% | 5% (project) | `model` (model) |
| Unstable bits with CHOP low, mean and dies with 10 or more | 3.73%, 75% | 4.06%, 80%, ff_hot | outside the 3% of the specification | `model` (model) |
| Bits that read differently with CHOP high and low | 5.6% | 6.0%, ff_hot | | `model` (model) |
| Model against transistors, cycles of a 2 mV cell | 0 | 0 | 2 | `model` |
| Model against transistors, cycles of a 0.05 mV cell | 0 | 1, ss_cold and ff_hot | 4 (project) | `model` |
| Model against transistors, largest gap of the running sums of decisions | 1 | 1 | 2 (project) | `model` |
| Mean cycles per bit over the array | 8.19 | 8.88, ff_hot | 64 (stretch) | `model` (model) |
| Failed checks of the logic testbench around the model | 0 | | 0 | `logic` (RTL in Icarus) |
| Unknown outputs after reset | 0 | | 0 | `logic` (RTL in Icarus) |
| Wake-up to a valid key, every cell at its longest conversion | 132.5 us | | 150 us | `logic` (RTL in Icarus) |
| Routing violations of the control logic | 0 | | 0 | `flow` (OpenROAD) |
| Setup slack at slow and at fast, 5% derate | 8.16 ns, 9.37 ns | | 0 ns | `flow` (OpenROAD) |
| Hold slack at slow and at fast, 5% derate | 0.296 ns, 0.081 ns | | 0 ns | `flow` (OpenROAD) |

The Gm is chopped once a clock period, and the integrators are released at a falling edge, where int2 samples and
the comparators fire, so the Gm's offset charge on X1 is zero at every sample (design notes, "Chop timing"). Every
current source, cascode, input pair and CMFB device of the Gm and int1 keeps at least 50 mV above saturation at
every corner, at ss with 85 C and 1.08 V, and at every crossing of the ranges (design notes, "Headroom of the Gm and
int1"). The summing nodes take a reference of their own, vcmg at 0.51 VDD, and the Gm's common-mode sense reads them
behind the output chopper, so the Gm's chopped outputs carry 14 to 20 fF a side instead of 115 fF (an AC drive of
the extracted gm_fc at tt, design notes) and int1's own offset no longer leaks through them. The readout's residual
offset is 11.5 uV sigma. The model's chopped copies, which hold the input chopper, the Gm, the output chopper and
int1, give 10.2 to 10.5 uV sigma over the corners and drift by 0.7 to 3.1 uV rms at the four limits. A drift run of
the whole readout outside CI (`make drift`, schematic, 30 dies) gives 8.9 uV sigma at 27 C and 1.2 V and 0.5 to
2.6 uV rms of drift at the limits (design notes, "Residual drift of the whole readout").

CHOP low is a test mode. Its Gm keeps the offset and flicker of loads of W/L 4, which the headroom needs, and it
gives 3.7 to 4.1% unstable bits, over the specification's 3%. The Gm's own offset, which CHOP low leaves in the
key, is 0.47 mV sigma at tt over the model bench's 24 copies of the extracted front end, or 0.18 of that bench's
bridge sigma (CI run on 8441697; 24 samples give a sigma only to about 15%). Every row is judged with CHOP high.
The input chopper recharges the Gm's gates from the bridge at every toggle, so the test cells read 3% lower at the
sense nodes with CHOP high (0.487 against 0.503 mV at tt), u_fs is 5.4 mV at tt, and a 0.5 mV cell takes 11
periods instead of 10.

The test cells are sized at tt, where the column source gives the highest bridge voltage among these corners, and
measure +1.96, +0.49 and -0.49 mV there through the input chopper (0.47 mV at ss_cold, 0.48 mV at ff_hot). The
power figure covers the column's own supply and 1/16 of the row drivers' supply. The flow's power report puts the
whole control logic at 2.02 mW at its fast corner with OpenSTA's default activity, or 126 uW a column, beside the
0.88 mW of each readout and its column. The extracted netlist draws its mismatch in another order than the
schematic, so the 30 offset samples are other dies than the schematic's seeds 1 to 30, and thirty samples give a
sigma only to about a fifth. The last whole mismatch record (`make mismatch`, schematic, before chopping and before
the headroom repair, 120 loop samples and 300 bridge cells) gave an unchopped offset sigma of 0.481 mV and a ratio
of 0.171. Every block's shortest bench was run at the crossings of the ranges on this front end
(`doc/crossings.rst`), and every row was met there.

### Drawn cells

`layout/frontend.py` draws the Gm and the first integrator from the kit's PCells. `signoff/frontend.toml` checks
them with the kit's DRC deck, LVS and a capacitance extraction, and holds int1_pm on that extraction; in the CI run
both cells had no DRC error, matched their schematics, and int1_pm was 78.9 to 86.6 deg over the corners. The Gm's
loads and cascodes are mirrored about the cell's axis but not interdigitated, which matters only with CHOP low
(design notes, "Layout of the front end").

| Cell | Size | Area | Extracted wiring |
|---|---|---|---|
| gm_fc | 40.1 x 77.7 um | 3114 um2 | 281 fF |
| int1 | 78.0 x 46.8 um | 3653 um2 | 169 fF |

![gm_fc (left) and int1 (right)](doc/layout_frontend.png)

### Run times

The whole of `.ci/run` took 9.1 minutes and 62 CPU-minutes on 8 cores in the CI run on f7d6b13 (wall and CPU time
from `/usr/bin/time` around `.ci/run`), against the aim of 25 minutes and 200 CPU-minutes: 0.3 for the set-up, the
tests and the drawing, 7.3 for the rows and 1.5 for the planted faults. The commits since 05ca141 change
documents, comments and a plot's label only, and the figures of this run's report that were compared with those
above (phase margins, headroom, power, power-down current, offset, slack, cycles and unstable bits) are equal. Each
bench's time a run there, with up to eight runs at once, from the first to the last file written in its run folder:

| Bench | Time a run |
|---|---|
| `column_word` | 6.1 min |
| `column` | 1.5 to 1.6 min, and 2.3 min with CHOP low |
| `model` | 3.2 to 3.3 min, on up to three cores |
| `flow` | 3.1 min, on four threads |
| `offset` | 0.6 to 0.9 min a sample, 30 samples |
| `powerdown` | 1.2 to 1.3 min |
| `chopper` | 1.0 to 1.2 min |
| `logic` | 11 s |
| `frontend_loops`, `int2_loops`, `headroom`, `bridge_cell` | under 10 s |

The same benches and circuits took 15.3 minutes and 104 CPU-minutes in the CI run on 5934036.

The sign-off runs its benches in the order of the rows, and the runs of the project's own rows come after those of
the locked rows, the CHOP-low column first. The planted faults run after every row, and the model fault reruns the
model bench, which is why that fault is judged at typical alone. The model bench starts its transistor cut and its
loop deck first, one ngspice thread each, then its five conditions' block simulations, side by side while cores
are idle and one at a time while they are not.

## Using it

The project needs `signoff`, the sign-off command installed on this machine, besides ngspice 45 with XSPICE and
d_cosim, Icarus Verilog, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout,
the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with NumPy, matplotlib and pytest, and a Python with KLayout's
module as `$PYTHON_EXE`. Only a `signoff run` whose last line is
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

- `make` builds the logic, draws gm_fc and int1, and runs one column at typical, and prints each cell's bit, dV and
  cycles to decision. Every target that simulates the drawn cells draws them first.
- `make test` runs the Python and RTL tests, then `signoff run` on each configuration in `signoff/`. This is the
  command that CI runs.
- `make layout` draws gm_fc and int1 into `build/gds/` with KLayout's Python module (`$PYTHON_EXE`), and
  `make layout-png` redraws `doc/layout_frontend.png`.
- `make column-wait` runs the case of a column that stops early and waits 128 periods in reset (outside CI).
- `make crossings` runs each block's shortest bench at the crossings of the supply, temperature and passive ranges,
  `make mismatch` the offset record over 120 samples, the extreme corners and the temperature and supply limits, and
  `make drift` its drift part alone, 30 dies at 27 C and 1.2 V and at the four limits (all outside CI, recorded in
  `doc/crossings.rst` and `doc/design_notes.rst`).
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
| `cells/` | one leaf block a file: bridge_cell, column_source, row_driver, chopper, gm_fc, int1, int2, strongarm, dac_rz, clock_gen, bias_gen, logic_switch |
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
