# CI budget

CI runs `make check` on a clean clone and must end within 60 minutes on a machine with 2 cores. The budget of each stage is that of the architecture (Section 13), and CI prints each stage's time and run count. The stages of the CI run on a clean clone of the commit named below, with `taskset -c 0,1` standing in for a 2-core machine, are given against their budgets in the table below.

STAGE_TABLE

The signoff stage holds the seu bench of cml_latch_2, one ngspice process for each temperature, which sets the stage's time.

## 1 The seu bench of the voted latch

The seu bench of cml_latch_2 strikes every net of the extracted netlist that a device reaches, pins included, in both stored states, collector nets pulled down and every other net both ways, first at 100 fC and then on the ladder and bisection of the cases that were upset and of the three most disturbed. The extracted netlist holds 97 such nets, where the schematic holds 79, because each hold pull-down is drawn as two halves in series (doc/cells.md, Section 3.1), and 328 screen cases against 256. The run counts and times are given below.

SEU_TABLE

A single strike was also timed alone on the extracted latch: one ngspice process on `taskset -c 0,1` loaded the bench, ran the stored state's quiet transient and then 100 fC on Q, with the operating point of the strike found again by gmin stepping. STRIKE_TEXT

## 2 Estimate for the voted flip-flop

A voted cml_dff_2 holds two latches' nets and is struck in both clock levels for each stored value, so its screen has up to four times the latch's cases, about 1,310 a temperature, and its search about twice the latch's, if it keeps the latch's floor plan and method. DFF_TEXT This does not fit the seu stage, which the strike trains of the architecture (Section 9.2) must shorten before the flip-flop is signed off.
