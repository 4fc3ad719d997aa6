# twinrail

twinrail is a row-based library of differential current-mode logic cells for the IHP SG13G2 SiGe BiCMOS process, hardened for optical links that are exposed to radiation and run from -40 C to 125 C. Each logic cell is an E2CL gate: emitter followers take the inputs down one base-emitter drop, series-gated current switches steer a tail current into a pair of rppd loads, and cascaded followers feed the lower gating levels. Every signal is a pair of rails at the collector level L0, so any output can drive any input. The switching and follower devices are the kit's npn13G2, the loads, pull-downs and degeneration are rppd, and substrate ties are ptap1, so that the kit's LVS sees every tie.

The library runs from one 3.6 V supply (3.42 V to 3.78 V) with the substrate at ground. The single-ended swing is 400 mV, the tails run at 0.5 mA per emitter and the switches at 1 mA per emitter. Every tail is biased from the VB rail, which is driven by the cell cml_bias from an external 500 uA reference current. Each differential pair sits in a closed ptap1 guard ring, and collectors of different nets are kept 2.0 um apart. Cells stand on a 1.92 um site in rows of 30.24 um and share VCC and VEE rails on Metal1, Metal3 and TopMetal1, which every cell joins through its own via stacks, so that a block feeds its rows from TopMetal2 straps.

## 1. Cells

The table lists the cells of the cell table. A cell that is not drawn yet has its schematic, which signoff holds to the cell's rows, and its drawn checks stand on the pending list. Every other cell of the plan stands on the pending list until it is designed.

| Cell | Function | Tail | Pins | Size (um) |
|---|---|---|---|---|
| cml_bias | tail bias VB from the reference current IREF | | IREF, VB, VCC, VEE | 23.04 x 30.24 |
| cml_buf_2 | buffer, Y = A | 1 mA | A A_N, Y Y_N, VB, VCC, VEE | 24.96 x 30.24 |
| cml_latch_2 | D latch, transparent while CLK is high, triple current-voted | 3 x 1 mA, output 1 mA | D D_N, CLK CLK_N, Q Q_N, VB, VCC, VEE | 428.16 x 30.24 |
| cml_dff_2 | D flip-flop, rising edge, of two triple current-voted latches | 6 x 1 mA, output 1 mA | D D_N, CLK CLK_N, Q Q_N, VB, VCC, VEE | not drawn |

The cell table in twinrail/cells.py lists each cell's function, ports with their directions, guard ring, benches and sign-off keys, and the Makefile, the tests and the sign-off configuration read their cells from it. A new cell is a row in that table with its own sources: the schematic and symbol (xschem/CELL.sch, xschem/CELL.sym), the layout generator (layout/CELL.py, once it is drawn, with drawn=True), the Verilog model (verilog/CELL.v) and its test cases (tests/cases/schematics/CELL.toml, tests/cases/benches/figures/CELL.toml).

## 2. Building and checking

Two commands do all the set-up on a fresh machine of the project's kind and build or check everything:

| Command | What it does |
|---|---|
| `make` | installs the Python packages the project imports, then writes every view of every cell in the cell table (twinrail/cells.py): the generated schematics (build/xschem), the xschem netlists (build/spice, build/lvs), the layouts of the drawn cells (build/gds), the LEF abstracts (build/lef) and the cell part of the sign-off configuration (build/config/cells.toml, committed as signoff/cells.toml) |
| `make check` | builds as `make` does, then runs pytest, the kit's KLayout LVS on every cell (`make lvs-kit`), the current-density check (`make density`) and `signoff run signoff/cml.toml`, and prints each stage's time and run count |

CI runs `.ci/run`, which installs what the checks use and calls `make check` with an empty HOME.

The project needs the machine's sign-off command `signoff`. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failing item on the pending list (signoff/pending), and no release is cut while that list holds a row. The locked specification is signoff/cml.limits.toml, a copy of the project's lock, which signoff holds equal to the original.

The tools are used where the machine has them: KLayout with the kit's PCells and decks, xschem, ngspice with the kit's models and Magic and netgen through signoff. The plan names xschem 3.4, and the served xschem 3.4.7 stands in for it.

## 3. Layout of the repository

| Path | Contents |
|---|---|
| xschem/ | schematics and symbols, the source of every circuit; a generator such as xschem/cml_latch_2.py writes the schematic of a cell too regular to draw by hand, and signoff's rebuilt check holds the committed one equal to its output |
| layout/ | one klayout.db generator for each cell |
| twinrail/ | the Python package: the cell and layer tables, template numbers and checker, drawing helpers and E2CL blocks, LEF writer, bench post-processing, kit LVS runner, current-density and output-pair checks |
| benches/ | ngspice decks that signoff runs on the extracted netlists; twinrail/benches/seu.py is the charge-injection bench of the storage cells, and twinrail/benches/agree.py compares its strike trains with single strikes |
| lef/, verilog/ | committed views; lef/ is written by twinrail/lef.py and held equal to the rebuilt one |
| signoff/ | the sign-off configuration, the locked limits and the pending list; signoff/cml_latch_2.toml holds the benches of the voted latch's design study (`signoff sim signoff/cml_latch_2.toml BENCH`), and signoff/cml_dff_2.toml those of the voted flip-flop, which is not drawn yet and is simulated from its schematic (`signoff sim signoff/cml_dff_2.toml BENCH --schematic`) |
| build/dff/ | study netlists of cml_dff_2 written by `make dff-study`: each variant of xschem/cml_dff_2.py as it is (plain) and with the wiring of the extracted cml_latch_2 on every net (wired), which `-D dff=build/dff/VARIANT/wired` puts in place of the cell's own netlist |
| doc/ | datasheet sections and the design review table |
| tests/ | pytest tests, their inputs in tests/cases and the planted faults in tests/faults |

## 4. Documents

| Document | Contents |
|---|---|
| doc/cells.md | function, pins and DC figures of each cell, the voted latch's layout, critical charge and cost, and the voted flip-flop's variants, rate and critical charge on its schematic |
| doc/template.md | the row template, its rails and via stacks, pins, rings and current-density limits and figures |
| doc/design_review.rst | the findings of the plan's reviews and what covers each one |
| doc/budget.md | the CI stages' times on 2 cores against their budgets, and the run counts of the seu bench |
