# CI budget

CI runs `make check` on a clean clone and must end within 60 minutes on a machine with 2 cores. The budget of each stage is that of the architecture (Section 13), and CI prints each stage's time and run count. The stages of four CI runs on clean clones are given against their budgets in the table below, each with `taskset -c 0,1` standing in for a 2-core machine: commit 602a159 (2026-12-20), with other work on the machine's other cores, commit 0e66aa4 (2026-12-21), with three seu runs of the flip-flop on them, commit 1214c69 (2026-12-21), with one pytest run on two of them for part of the time, and commit b667c58 (2026-12-21), with the flip-flop's seu and dc benches on the other six cores.

| Stage                                         | Budget on 2 cores | 602a159            | 0e66aa4            | 1214c69            | b667c58            | Runs in b667c58  |
|-----------------------------------------------|-------------------|--------------------|--------------------|--------------------|--------------------|------------------|
| Install of tools and packages                 | 3 min             | 9 s                | 10 s               | 13 s               | 11 s               |                  |
| Schematics, layouts, LEF, Verilog (views)     | 3 min             | 15 s               | 19 s               | 21 s               | 20 s               | 11 files         |
| pytest                                        | 5 min             | 309 s              | 299 s              | 364 s              | 373 s              | 1030 tests       |
| Extraction and the kit's KLayout LVS (lvs-kit)| 4 min             | 38 s               | 50 s               | 51 s               | 35 s               | 3 cells          |
| Current density (density)                     | none of its own   | 125 s              | 127 s              | 135 s              | 305 s              | 2 dc runs        |
| Characterisation, two corners                 | 12 min            | not built          | not built          | not built          | not built          |                  |
| Routed block                                  | 5 min             | not built          | not built          | not built          | not built          |                  |
| signoff run, whole, with the seu benches      | 26 min            | 1527 s (25.5 min)  | 1738 s (29.0 min)  | 1760 s (29.3 min)  | 2137 s (35.6 min)  | 53 bench runs    |
| Whole CI run                                  | 60 min            | 2024 s (33.7 min)  | 2244 s (37.4 min)  | 2345 s (39.1 min)  | 2882 s (48.0 min)  |                  |

The signoff stage holds the seu bench of cml_latch_2, one ngspice process for each temperature, which sets the stage's time. It ended 33 s inside its budget in the run of 602a159 and 178 s and 200 s over it in the runs of 0e66aa4 and 1214c69, whose seu bench took 1059 s and 934 s, and 1021 s and 863 s, for the same 397 strikes at each temperature that took 902 s and 792 s before. The cells and benches of that stage did not change between these runs, and its abutment check, which holds no seu bench, took 163 s and 228 s in the two later runs. The run before the strike trains (commit b06635b) took 1751 s. pytest ran 299 s for 1026 tests in the run of 0e66aa4 and 364 s for 1030 in the run of 1214c69, where a `pytest --durations` run of the same commit on two other cores took 361 s, 163.6 s of it in the setup of the seu bench's six test cells through signoff sim (pending row twinrail:budget:pytest). In the run of b667c58 the stage ended 577 s over its budget. Its dc bench, which now holds cml_latch_2 on a cml_bias at its rated load, with eleven more cml_buf_2 on that rail and five more on the first (doc/cells.md, Section 3.2), ran from the 3rd to the 21st minute of the stage beside the DRC, abutment and logic checks, and the latch's seu bench took 843 s and 723 s after it. The same two dc runs made the density stage 305 s long, against 135 s before. In the run of commit 87d6ae4, whose dc bench held the latch both at 10 mA and at the rated load, the dc bench took 28 minutes and the whole run 3573 s.

## 1 The seu bench of the voted latch

The seu bench of cml_latch_2 strikes every net of the extracted netlist that a device reaches, pins included, in both stored states, collector nets pulled down and every other net both ways, first at 100 fC and then on the ladder and bisection of the cases that were upset and of the three most disturbed, and it searches the output figure on every case on Q and Q_N (doc/cells.md, Section 3.3). The strikes of a stored state run in trains. The run counts and times of the CI runs before and after the trains are given below, each with two processes on 2 cores.

| Run | Netlist | Temp (C) | Nets struck | Screen cases | Strikes | Transients | Time (s) | Time a strike (s) |
|-----|---------|----------|-------------|--------------|---------|------------|----------|-------------------|
| b06635b, single strikes at 1 ps | extracted, output on copy A | -40 | 97 | 328 | 364 | 364 | 1156 | 3.18 |
| b06635b, single strikes at 1 ps | extracted, output on copy A | 125 | 97 | 328 | 352 | 352 | 1038 | 2.95 |
| 602a159, trains at 2 ps | extracted, voted output stage | -40 | 102 | 332 | 397 | 132 | 902 | 2.27 |
| 602a159, trains at 2 ps | extracted, voted output stage | 125 | 102 | 332 | 397 | 114 | 792 | 2.00 |

A strike now costs 29% to 32% less, while the cell holds 5 more nets and the output figure adds its own searches. The trains average three strikes a transient, not the whole state's screen, because a train ends when any net stands more than 2 mV from its quiet value at the next strike. The data pairs' common emitters, which float in hold, and the stored nets after a large strike end most trains. In the agreement run on the schematic at 125 C (doc/cells.md, Section 3.3) the trains at 2 ps took 56% of the time of single strikes at 1 ps, 472.8 s for 301 strikes against 850.4 s for 298, where the architecture (Section 9.2) expected 27%.

## 2 The seu bench of the voted flip-flop

cml_dff_2 is not drawn yet, so its seu bench has run on the schematic only, with `taskset -c 0,1` standing in for 2 cores and the machine's other work on its other cores (`signoff sim signoff/cml_dff_2.toml seu_cml_dff_2 --schematic`, 2026-12-21). The bench strikes both held states, the slave holding with the clock low and the master with the clock high, in both stored values, one ngspice process for each temperature.

| Netlist | Temp (C) | Screen cases | Strikes | Transients | Time (s) | Time a strike (s) |
|---------|----------|--------------|---------|------------|----------|-------------------|
| schematic, one_to_one | -40 | 1024 | 1294 | 468 | 5215 | 4.03 |
| schematic, one_to_one | 125 | 1024 | 1216 | 478 | 4616 | 3.80 |

The screen holds 3.6 times the 284 cases of the latch's schematic, within the four times that the architecture (Section 13) expected, and the search adds 270 and 192 strikes. A strike costs 1.7 to 1.9 times the extracted latch's, because the flip-flop's netlist carries twice the devices and its trains average 2.5 to 2.8 strikes a transient. The two processes took 87 minutes on 2 cores, against the 26 minutes of the whole signoff stage, of which the latch takes 15. The flip-flop's study does not fit the stage with the present trains, and the pending row twinrail:budget:signoff holds it. The extracted netlist will add its wiring capacitors, about 10% a strike by the architecture's estimate (Section 13).
