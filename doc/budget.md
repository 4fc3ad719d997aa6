# CI budget

CI runs `make check` on a clean clone and must end within 60 minutes on a machine with 2 cores. The budget of each stage is that of the architecture (Section 13), and CI prints each stage's time and run count. The stages of the CI run on a clean clone of commit b06635b (2026-12-20), with `taskset -c 0,1` standing in for a 2-core machine, are given against their budgets in the table below.

| Stage                                         | Budget on 2 cores | Time in the run      | Runs            |
|-----------------------------------------------|-------------------|----------------------|-----------------|
| Install of tools and packages                 | 3 min             | 9 s                  |                 |
| Schematics, layouts, LEF, Verilog (views)     | 3 min             | 17 s                 | 9 files         |
| pytest                                        | 5 min             | 295 s                | 639 tests       |
| Extraction and the kit's KLayout LVS (lvs-kit)| 4 min             | 43 s                 | 3 cells         |
| Current density (density)                     | none of its own   | 106 s                | 2 dc runs       |
| Characterisation, two corners                 | 12 min            | not built            |                 |
| Routed block                                  | 5 min             | not built            |                 |
| signoff run, whole, with the seu benches      | 26 min            | 1751 s (29.2 min)    | 53 bench runs   |
| Whole CI run                                  | 60 min            | 2222 s (37.0 min)    |                 |

The signoff stage holds the seu bench of cml_latch_2, one ngspice process for each temperature, which sets the stage's time, and it overruns its budget by 3.2 minutes. The whole run ends within its 60 minutes. The pending row twinrail:budget:signoff holds the overrun until the strike trains of the architecture (Section 9.2) shorten the bench.

## 1 The seu bench of the voted latch

The seu bench of cml_latch_2 strikes every net of the extracted netlist that a device reaches, pins included, in both stored states, collector nets pulled down and every other net both ways, first at 100 fC and then on the ladder and bisection of the cases that were upset and of the three most disturbed. The extracted netlist holds 97 such nets, where the schematic holds 79, because each hold pull-down is drawn as two halves in series (doc/cells.md, Section 3.1), and 328 screen cases against 256. The run counts and times are given below.

| Netlist   | Temp (C) | Nets struck | Screen cases | Strikes | Time (s) | Time a strike (s) | Where run |
|-----------|----------|-------------|--------------|---------|----------|-------------------|-----------|
| extracted | -40      | 97          | 328          | 364     | 1156     | 3.18              | the CI run above, two processes on 2 cores |
| extracted | 125      | 97          | 328          | 352     | 1038     | 2.95              | the CI run above, two processes on 2 cores |
| schematic | -40      | 79          | 256          | 316     | 681      | 2.15              | `signoff sim --schematic`, two processes on six cores beside other work |
| schematic | 125      | 79          | 256          | 321     | 656      | 2.04              | `signoff sim --schematic`, two processes on six cores beside other work |

A single strike was also timed alone on the extracted latch: one ngspice process on `taskset -c 0,1` loaded the bench, ran the stored state's quiet transient and then 100 fC on Q, with the operating point of the strike found again by gmin stepping. Loading the bench and the quiet transient took 3.8 s to 4.4 s, one 100 fC strike on Q at 125 C added 2.3 s to 2.9 s, and ten such strikes added 24.7 s to 29.1 s, 2.5 s to 2.9 s each (three repeats of each, 2026-12-20). A strike on the extracted netlist thus costs about 1.5 times one on the schematic, and the extracted netlist adds 28% more cases, so the bench takes 1.6 to 1.7 times as long as on the schematic.

## 2 Estimate for the voted flip-flop

A voted cml_dff_2 holds two latches' nets and is struck in both clock levels for each stored value, so its screen has up to four times the latch's cases, about 1,310 a temperature, and its search about twice the latch's, if it keeps the latch's floor plan and method. At the 3.2 s a strike of the CI run, about 1,380 strikes a temperature take about 74 minutes in each of the two processes, against the 26 minutes of the whole signoff stage. This does not fit the seu stage, which the strike trains of the architecture (Section 9.2) must shorten before the flip-flop is signed off.
