# Cells

The figures in this section come from `signoff run signoff/cml.toml` on the netlists that `signoff extract` writes from the layouts, unless a row says otherwise. The bias figures of cml_bias are those of the run of 2026-12-20 on the cells as drawn from the E2CL blocks. The DC figures of cml_buf_2 and cml_latch_2 are those of the CI run on a clean clone of commit b06635b (2 cores, 2026-12-20), in which one cml_bias feeds both cells under test, their drivers and loads, six buffers in all and the latch's nine thirds. Each figure is the value of the dc or bias bench at the corner, temperature and supply named in its row.

## 1 cml_bias

cml_bias turns the external reference current IREF into the tail bias VB. IREF flows through the diode QDR into the replica QR, an Nx = 1 copy of a tail at 0.5 mA per emitter with 200 ohm of degeneration. The follower QF, whose base sits on the IREF node, drives the replica's base and, through the 300 ohm rppd RISO, the VB rail. The follower's collector hangs two diode drops (QD1, QD2) below VCC and the replica's collector one drop below IREF, which keeps every device within the breakdown rule. One cml_bias may drive at most 16 tails and 1 pF of VB rail.

The pins are listed below.

| Pin  | Direction | Use    | Layer                     | Function                          |
|------|-----------|--------|---------------------------|-----------------------------------|
| IREF | input     | analog | Metal2                    | 500 uA reference current from VCC |
| VB   | output    | analog | Metal5                    | tail bias rail at half height     |
| VCC  | inout     | power  | Metal1, Metal3, TopMetal1 | supply rail, top edge             |
| VEE  | inout     | ground | Metal1, Metal3, TopMetal1 | ground rail, bottom edge          |

The bias figures over the CI corners are given below. VB and the ratio of an Nx = 2 tail's collector current to IREF are taken at 16 tails with 1 pF, the load that sets the value nearest a bound, and the headroom figures are the worst over the cell's devices.

| Corner | Temp (C) | VCC (V) | VB (V) | Tail / IREF | Worst VCE (V) | Worst VCB (V) | Forward VBC (V) | Intrinsic VBC (V) |
|--------|----------|---------|--------|-------------|---------------|---------------|-----------------|-------------------|
| tt_27  | -40      | 3.42    | 0.996  | 1.927       | 0.898         | 0.000         | 0.249           | 0.287             |
| tt_27  | -40      | 3.78    | 0.996  | 1.951       | 1.002         | 0.113         | 0.009           | 0.060             |
| tt_27  | 27       | 3.42    | 0.938  | 1.903       | 0.845         | 0.000         | 0.020           | 0.064             |
| tt_27  | 27       | 3.78    | 0.938  | 1.925       | 1.172         | 0.341         | 0.014           | 0.066             |
| tt_27  | 125      | 3.42    | 0.846  | 1.873       | 1.086         | 0.348         | 0.021           | 0.075             |
| tt_27  | 125      | 3.78    | 0.846  | 1.901       | 1.446         | 0.709         | 0.023           | 0.076             |
| ss_125 | -40      | 3.42    | 1.010  | 1.891       | 0.909         | 0.000         | 0.287           | 0.326             |
| ss_125 | -40      | 3.78    | 1.010  | 1.911       | 0.971         | 0.074         | 0.013           | 0.068             |
| ss_125 | 27       | 3.42    | 0.951  | 1.837       | 0.857         | 0.000         | 0.064           | 0.103             |
| ss_125 | 27       | 3.78    | 0.951  | 1.855       | 1.137         | 0.297         | 0.017           | 0.074             |
| ss_125 | 125      | 3.42    | 0.859  | 1.771       | 1.044         | 0.295         | 0.025           | 0.084             |
| ss_125 | 125      | 3.78    | 0.859  | 1.791       | 1.403         | 0.656         | 0.026           | 0.085             |

The project's limits are VB between 0.81 V and 1.04 V and a ratio between 1.7 and 2.3, the tail rows' 850 uA to 1150 uA over the ideal 500 uA reference. At 16 tails the base currents drop about 18 mV across RISO, so the lowest ratio, 1.771 at ss_125 and 125 C, lies 0.07 above its bound.

The VB ripple 2 ns after a 0.2 mA, 20 ps kick into the rail at 16 tails and 1 pF is 0.013 mV and 0.009 mV at tt_27 (-40 C and 125 C) and 0.019 mV and 0.012 mV at ss_125, against a limit of 2 mV. The cell is 23.04 um by 30.24 um (12 sites) and draws 0.36 mA from VCC besides IREF (xschem netlist, 27 C, 3.6 V).

## 2 cml_buf_2

cml_buf_2 is an E2CL buffer with a 1 mA tail, Y = A. The input followers QFA and QFAN take the pair down one base-emitter drop to L1, each with a 6 kohm rppd pull-down. The switches QS1 and QS2 run at 1 mA per emitter and sit in a closed ptap1 guard ring. A series diode QDS under their emitters gives the tail QT (Nx = 2, 100 ohm degeneration) the same headroom as the tail of a latch. The 400 ohm rppd loads set the single-ended swing to 400 mV.

The pins are listed below. The true rail of each pair lies on the left of its complement.

| Pin | Direction | Use    | Layer                     | Function                 |
|-----|-----------|--------|---------------------------|--------------------------|
| A   | input     | signal | Metal2                    | true input, level L0     |
| A_N | input     | signal | Metal2                    | complement input         |
| Y   | output    | signal | Metal2                    | true output, Y = A       |
| Y_N | output    | signal | Metal2                    | complement output        |
| VB  | input     | analog | Metal5                    | tail bias from cml_bias  |
| VCC | inout     | power  | Metal1, Metal3, TopMetal1 | supply rail, top edge    |
| VEE | inout     | ground | Metal1, Metal3, TopMetal1 | ground rail, bottom edge |

The DC figures over the CI corners are given below, each the worst over both input states and the latch's two held states. The forward VBC figures are those of the tail QT, the device closest to its limits, except where a diode-connected device reads higher at the intrinsic junction.

| Corner | Temp (C) | VCC (V) | Swing (mV) | Tail (uA) | Worst VCE (V) | Worst VCB (V) | Forward VBC (V) | Intrinsic VBC (V) |
|--------|----------|---------|------------|-----------|---------------|---------------|-----------------|-------------------|
| tt_27  | -40      | 3.42    | 386.8      | 973.8     | 1.428         | 1.273         | 0.318           | 0.367             |
| tt_27  | -40      | 3.78    | 391.7      | 986.2     | 1.428         | 1.283         | 0.000           | 0.100             |
| tt_27  | 27       | 3.42    | 386.1      | 969.8     | 1.325         | 1.218         | 0.108           | 0.158             |
| tt_27  | 27       | 3.78    | 390.9      | 982.0     | 1.326         | 1.228         | 0.000           | 0.102             |
| tt_27  | 125      | 3.42    | 388.1      | 966.1     | 1.158         | 1.132         | 0.000           | 0.104             |
| tt_27  | 125      | 3.78    | 394.3      | 981.3     | 1.333         | 1.145         | 0.000           | 0.105             |
| ss_125 | -40      | 3.42    | 416.5      | 962.3     | 1.419         | 1.309         | 0.368           | 0.422             |
| ss_125 | -40      | 3.78    | 421.2      | 973.1     | 1.420         | 1.319         | 0.014           | 0.108             |
| ss_125 | 27       | 3.42    | 412.0      | 949.7     | 1.321         | 1.250         | 0.160           | 0.214             |
| ss_125 | 27       | 3.78    | 416.5      | 960.0     | 1.323         | 1.260         | 0.000           | 0.110             |
| ss_125 | 125      | 3.42    | 408.9      | 934.1     | 1.162         | 1.161         | 0.000           | 0.111             |
| ss_125 | 125      | 3.78    | 414.0      | 945.7     | 1.290         | 1.173         | 0.000           | 0.112             |

The limits are a swing of at least 300 mV, a tail of 850 uA to 1150 uA, a VCE of a conducting device of at most 1.6 V, a VCB of at most 3.0 V, a forward VBC of at most 0.4 V at the terminals and of at most 0.5 V at the model's intrinsic junction, inside the collector resistance. The intrinsic figure is read as the base terminal against the model's internal collector node, which the base current across the base resistance makes at most 0.47 mV too forward (schematic, every CI corner, temperature and supply). The worst VCE belongs to the conducting switch at -40 C, and it misses the 1.4 V process minimum of BVCEO, which the specification prints without binding it. A forward VBC of zero is that of a diode-connected device, where base and collector are one node.

The cell is 24.96 um by 30.24 um (13 sites) and draws 1.86 mA from VCC at 27 C and 3.6 V (6.7 mW), 1.94 mA at 3.78 V and 125 C (xschem netlist).

Above the tail the layout is symmetric about the cell's centre line. The right input follower is the left one mirrored, and the switches and loads stand in mirrored pairs. Each switch collector crosses to the load on the other side through the same Metal2 riser, Metal3 band and Metal2 riser, so that Y and Y_N carry the same wiring and differ only in the height of their Metal3 bands and in which one lies on top where they cross. The pins stand on the tracks given below, each pair mirrored about the centre line.

| Pin | Track | x (um) |
|-----|-------|--------|
| A   | 10    | 5.04   |
| Y   | 22    | 10.80  |
| Y_N | 29    | 14.16  |
| A_N | 41    | 19.92  |

The extracted netlist gives 3.953 fF of wiring capacitance on Y and 4.012 fF on Y_N, coupling counted on both nets, which differ by 1.5% against the project's limit of 5% (`signoff extract`, 2026-12-20, and tests/test_outputs.py). The earlier layout, whose Y_N crossed over to a riser beyond the right switch, gave 3.512 fF and 4.922 fF in the same extraction, 40% apart.

## 3 cml_latch_2

cml_latch_2 is a series-gated D latch, transparent while CLK is high, built as three storage copies A, B and C that vote in current, with Q and Q_N driven by an output stage that all three copies vote on. The schematic is written by xschem/cml_latch_2.py, which also holds the variants of Section 3.4, and the layout by layout/cml_latch_2.py. The figures of Sections 3.2 and 3.3 are those of the extracted netlist, beside those of the schematic, and the design figures of Sections 3.4 and 3.5 are those of the schematic.

Each copy has its own pair of 400 ohm rppd loads and 1 mA of tail current, split into three tails, one for each third of the copy. A third is a clock pair at L2 whose CLK side feeds the copy's data pair and whose CLK_N side feeds a hold pair of its own. The hold pair of third k in copy X takes its bases from a follower pair on copy k's collectors, so every copy is held one third by A, one by B and one by C, and a copy that is wrong in one of them is still restored by the other two. The three clock pairs of a copy share its one data pair, and the two data followers are shared by all copies, because a data pair carries no current in hold.

The output stage has three pairs of a third each on one pair of 400 ohm loads. Pair X takes its bases from copy X's own hold followers and its tail bias from copy X's isolated VB node, and its tail stands on a diode below the pair, as in cml_buf_2. A strike that reaches only one copy's share therefore moves only one third of the stage's current. With one copy wrong, its third steers against the other two and Q keeps about one third of its static differential with the right sign, and with one copy's tails stopped Q keeps about two thirds. Q and Q_N themselves are a 1 mA output like that of cml_buf_2.

The parts of each copy and of the output stage are listed below, with the currents of the dc bench with copy A held at 1 (`signoff sim signoff/cml.toml dc --schematic`, tt_27, 27 C, 3.78 V, 2026-12-20).

| Part | Devices | Current |
|---|---|---|
| Loads | two rppd, 2 um by 2.815 um | 1 mA |
| Data pair | two npn13G2, bases on the shared data followers | 1 mA while transparent |
| Thirds | three clock pairs at L2, three hold pairs at L1 | |
| Tails | three npn13G2 (Nx = 1), rppd degeneration 1 um wide | own third 0.65 um long, 0.411 mA; the two others 1.22 um, 0.288 mA each |
| Clock chain | followers at L1 and L2 on both rails, the L2 followers' collectors on a diode below VCC | 0.43 mA and 0.49 mA at L1, 0.29 mA and 0.35 mA at L2 |
| Hold followers | six, one pair for each third, on the holding copy's collectors; rppd pull-downs 0.5 um by 40 um, or 1 um by 22.9 um for the copy's own pair, which also drives the output stage | 0.146 mA; the own pair 0.43 mA and 0.49 mA |
| Bias isolation | rppd 0.5 um by 7.6 um (about 4 kohm) from VB, cmim 8.2 um by 8.2 um (about 100 fF) to VEE | base currents only |
| Output third | a pair on the copy's own hold followers, a diode and a tail on the copy's VB node, rppd degeneration 1 um by 0.96 um | 0.332 mA |
| Guard rings | a ptap1 ring around each of the eight pairs, 16 um by 9.51 um | |

The copies' stored nets are qa and qa_n, qb and qb_n, and qc and qc_n. Q and Q_N are the output stage's collectors.

A copy's own third carries more current than each of the two thirds that the other copies hold. When one copy has been flipped, each of the other two is then held by its own and the third good copy's share against the wrong copy's smaller share, and its differential stays further from the vote's tipping point. The wrong copy is still restored, because the two good thirds carry more than its own. The held bench (`signoff sim signoff/cml_latch_2.toml held --schematic`) gave the good copies' settling and tipping points on the loop before the output stage was added: 155 mV and below 85 mV at 125 C, and 169 mV to 178 mV and below 35 mV at -40 C. The stage reads the copies' followers and leaves the loop as it was. Section 3.4 gives the variants that were tried.

The pins are listed below. Each pair stands on Metal2 tracks mirrored about the cell's centre line, the true rail on the left. The wiring capacitance is that of the extracted netlist, coupling counted on both nets (`signoff extract signoff/cml.toml cml_latch_2` of the layout with the voted output stage, 2026-12-20).

| Pin   | Direction | Use    | Layer                     | Track | Wiring (fF) | Function                      |
|-------|-----------|--------|---------------------------|-------|-------------|-------------------------------|
| D     | input     | signal | Metal2                    | 14    | 0.88        | true data input, level L0     |
| D_N   | input     | signal | Metal2                    | 877   | 0.87        | complement data input         |
| CLK   | input     | signal | Metal2                    | 8     | 37.25       | clock, transparent while high |
| CLK_N | input     | signal | Metal2                    | 883   | 44.96       | complement clock              |
| Q     | output    | signal | Metal2                    | 437   | 40.31       | true output, voted stage      |
| Q_N   | output    | signal | Metal2                    | 454   | 40.46       | complement output, voted stage |
| VB    | input     | analog | Metal5                    |       |             | tail bias from cml_bias       |
| VCC   | inout     | power  | Metal1, Metal3, TopMetal1 |       |             | supply rail, top edge         |
| VEE   | inout     | ground | Metal1, Metal3, TopMetal1 |       |             | ground rail, bottom edge      |

The data pins drive only the shared data followers at the two ends of the cell, whose outputs cross the whole cell to the three data pairs, and the clock pins cross it to the three clock chains, each on a Metal5 track of its own with no track beside it. Q and Q_N collect the three output pairs from the three domains on two Metal5 tracks of their own. A neighbouring track along that length had put 88 fF on CLK and 114 fF on CLK_N (`signoff extract` of the first layout, 2026-12-20).

### 3.1 Layout

The cell is 428.16 um by 30.24 um (223 sites). Each copy is drawn as a domain of its own, with copy B on the left, copy A in the middle and copy C on the right, and the domains stand 136.32 um (71 sites) apart. A domain holds, left to right, the pull-downs of the hold followers that drive the copy on its left, the copy's two clock chains with its bias isolation resistor and cmim under the chains' diode, the third held by copy A, the copy's output column, the thirds held by copies B and C, its data column, the pull-downs of its own hold followers, and the pull-downs of the followers that drive the copy on its right. Every column is 17.28 um (9 sites) wide. A third holds the tail and its degeneration at the bottom, the clock pair in its ring above, and the hold pair in its ring at the top, joined by short vertical wires. The output column holds the copy's output pair in its ring at the clock pairs' height, with its bases on the copy's own hold followers. Below the ring stand the output tail with its degeneration and, on the tail's right, the diode QDO that sits between the pair's emitters and the tail to keep the tail's VCE under the 1.6 V limit. As in cml_buf_2, the diode's emitter meets the tail's collector on Metal3 and its collector rises on Metal2 to the pair's emitters. The data column holds the data pair in its ring under the copy's two loads, and three of the copy's six hold followers below it. The other three followers stand beside the tails of the thirds. The shared data followers stand at the two ends of the cell beside the D and D_N pins. The cell holds 24 guard rings, one around each pair.

Only the follower emitters, the data followers' outputs, the clock and the outputs cross between domains, on Metal5 tracks above and below the VB rail. A copy's stored nets run on two Metal3 buses over the tops of its rings, and the true and complement buses swap places halfway along, over the third held by copy B, so that both see the same wires and neighbours. Copy A's output column stands on the cell's centre line. The output loads RLOP and RLON lie above its ring, and the Q and Q_N pins stand on the loads' drops on tracks 437 and 454, mirrored about the centre line. The output collectors of each copy rise on Metal4 to two Metal5 tracks of their own, 0.5 um wide at 24.1 um and 26.1 um, above the clock tracks. Q and Q_N swap tracks on the centre line, so that each runs half its length on either track. Their wiring capacitance is 40.305 fF on Q and 40.462 fF on Q_N, a mismatch of 0.4% against the 5% limit (`signoff extract signoff/cml.toml cml_latch_2`, then `python3 -m twinrail.outputs cml_latch_2 --extracted build/extracted`).

A copy's own hold followers drive the output pair as well as the own third's hold pair, and their pull-downs are single rppd strips of 1 um by 22.9 um, the size of the data followers' pull-downs. The two strips stand 9.6 um and 11.52 um right of the data column's centre. Each follower feeds its strip directly, the complement follower on Metal2 and the true one on a Metal3 band under the data column, because the 0.25 um Metal5 tracks are too narrow for that current. The tracks of these followers carry base current only. Their collectors rise on 0.8 um Metal4 risers with at least three cuts a level and meet VCC on stacks of their own.

Every other hold pull-down, 40 um long, is drawn as two 20 um halves side by side, joined at their tops, with their EXTBlock and SalBlock overlapping. The kit's LVS takes the two halves for one rppd and signoff's LVS joins them in series, while the extracted netlist keeps the node between them, named m and the name of the third (mab to mcb_n). Every branch of more than about 0.2 mA meets its rail on a site centre with a via stack under it, so that the load, degeneration, clock chain, data follower and own hold follower currents of two flipped rows do not run along the Metal1 and Metal3 rails. At tt_27, 125 C and 3.78 V each own hold follower carries 0.498 mA against the 0.6 mA of its strip, an output tail 0.329 mA, and the most loaded rail stack 2.091 mA against 2.8 mA (`make density`, in which all 1167 figures of the three cells meet their limits).

The devices of different copies stand more than the 10 um of the architecture apart (Section 9.3), TRANS edge to TRANS edge, which the copies check of `python3 -m twinrail.templatecheck cml_latch_2` confirms. The spacing of each stored node's copies, read from the layout by `python3 -m twinrail.templatecheck cml_latch_2 --spacings`, is given below, TRANS edge to TRANS edge between the collectors on the true or complement net of one copy and those of the other.

| Stored node's copies | Least spacing (um) |
|----------------------|--------------------|
| A and B (qa, qa_n and qb, qb_n) | 55.40 |
| A and C (qa, qa_n and qc, qc_n) | 55.40 |
| B and C (qb, qb_n and qc, qc_n) | 191.72 |

The spacing of each stored net to the nearest device of another copy, from the same command, is given below.

| Net  | Copy | Nearest device of another copy (um) |
|------|------|-------------------------------------|
| qa   | A    | 26.21 |
| qa_n | A    | 33.11 |
| qb   | B    | 26.21 |
| qb_n | B    | 33.11 |
| qc   | C    | 61.26 |
| qc_n | C    | 54.38 |

Whether 10 um or 26 um keeps one strike to one copy cannot be simulated in SPICE, which strikes one net at a time.

### 3.2 DC figures

The DC figures of the extracted netlist over the CI corners are given below, each the worst over the two transparent and the two held states (`signoff run signoff/cml.toml` in the CI run on a clean clone of commit b06635b, on 2 cores, 2026-12-20). The tail current is the least of the three copies. In the dc bench the latch shares one cml_bias with cml_buf_2 under test and five more buffers, which draws VB lower than in the schematic's own bench, and each held state sets every copy's stored nets by `.ic`, with D at the other value, and is read at the end of a 300 ps transient. The post script fails a run in which any copy stands less than 100 mV from its stored value.

| Corner | Temp (C) | VCC (V) | Swing (mV) | Tail per copy (uA) | Worst VCE (V) | Worst VCB (V) | Forward VBC (V) | Intrinsic VBC (V) |
|--------|----------|---------|------------|--------------------|---------------|---------------|-----------------|-------------------|
| tt_27  | -40      | 3.42    | 399.5      | 1006.7             | 1.417         | 1.273         | 0.241           | 0.283             |
| tt_27  | -40      | 3.78    | 402.6      | 1014.3             | 1.419         | 1.283         | 0.038           | 0.081             |
| tt_27  | 27       | 3.42    | 394.6      | 992.7              | 1.318         | 1.218         | 0.048           | 0.091             |
| tt_27  | 27       | 3.78    | 397.7      | 1000.3             | 1.320         | 1.228         | 0.042           | 0.085             |
| tt_27  | 125      | 3.42    | 391.1      | 975.8              | 1.156         | 1.132         | 0.056           | 0.099             |
| tt_27  | 125      | 3.78    | 398.7      | 994.8              | 1.429         | 1.145         | 0.049           | 0.093             |
| ss_125 | -40      | 3.42    | 420.8      | 973.2              | 1.415         | 1.309         | 0.274           | 0.320             |
| ss_125 | -40      | 3.78    | 423.4      | 979.2              | 1.417         | 1.319         | 0.045           | 0.091             |
| ss_125 | 27       | 3.42    | 407.1      | 940.2              | 1.326         | 1.250         | 0.054           | 0.099             |
| ss_125 | 27       | 3.78    | 409.4      | 945.5              | 1.329         | 1.260         | 0.048           | 0.093             |
| ss_125 | 125      | 3.42    | 391.8      | 898.6              | 1.177         | 1.161         | 0.059           | 0.103             |
| ss_125 | 125      | 3.78    | 397.0      | 910.6              | 1.402         | 1.173         | 0.052           | 0.097             |

Every figure meets its limit. The worst VCE, 1.429 V at tt_27, 125 C and 3.78 V, misses the 1.4 V process minimum of BVCEO, which the specification prints without binding it, as for cml_buf_2. On the schematic, in the latch's earlier bench with a cml_bias of its own, the least tail per copy was 917.8 uA and the least swing 395.7 mV (`signoff sim signoff/cml_latch_2.toml dc --schematic`, 2026-12-20).

### 3.3 Critical charge

The seu bench strikes every net of the cell that a device reaches, pins included, in both stored states, with the latch held (CLK low) and D at the other value. Collector nets are pulled towards VEE, every other net both ways. Every case is struck with 100 fC, and each case that was upset and the three most disturbed of the others are then searched on a ladder of 8 charges from 10 fC to 1.28 pC and 4 bisection steps. A case is upset when any copy is off its stored value 200 ps after the strike current has fallen below 10% of the smallest tail current. CLK and CLK_N are driven by a cml_buf_2, D and D_N by another, and VB by cml_bias. On the extracted netlist the bench leaves out the nodes that only capacitors reach, which are the bodies of the resistors in Magic's extraction, and strikes the node between the halves of each hold pull-down. The figures of the extracted netlist (`signoff sim signoff/cml.toml seu_cml_latch_2 --corner tt_27`) and of the schematic (the same with `--schematic`) are given below, from runs of 2026-12-20 on the layout as committed, one ngspice process for each temperature.

| Netlist   | Temp (C) | Least critical charge | Weakest case | Cases upset by 100 fC | Strikes | Time (s) |
|-----------|----------|-----------------------|--------------|-----------------------|---------|----------|
| extracted | -40      | 920 fC                | ca1 pulled up, stored 0 | none of 328 | 364 | 1233 |
| extracted | 125      | above 1280 fC         | none         | none of 328           | 352     | 1131     |
| schematic | -40      | 72.5 fC               | CLK pulled up, CLK_N pulled down | clock pins only | 316 | 681 |
| schematic | 125      | 72.5 fC               | CLK pulled up, CLK_N pulled down | clock pins only | 321 | 656 |

After extraction no case is upset by 100 fC at either temperature, and the bench prints the least critical charge as 920 fC at -40 C and 1280 fC at 125 C, where no case was upset up to the top of the ladder. The clock pins, which the schematic's 1 mA driver loses at 72.5 fC, hold 100 fC after extraction because the clock crosses the whole cell to the three copies: CLK carries 30.9 fF and CLK_N 38.8 fF of wiring, which the strike must charge too and which the clock driver must drive at every edge. After extraction the least searched node is copy A's L1 clock node pulled up, 920 fC at -40 C, where the schematic's least searched inner case was qc pulled down at 760 fC. At 125 C no searched case is upset up to 1280 fC after extraction, against 540 fC for qb_n and qc pulled down on the schematic. The stored nets were not among the three most disturbed cases after extraction, so the bench did not search them, and each held 100 fC at both temperatures. The times are those of runs on six cores of this machine (`taskset -c 2-7`) while other work ran. doc/budget.md gives the same bench on 2 cores.

The bench was compared with a single RC node that a 20 uA current restores, whose critical charge of 47.5 fC lies 16% above the hand figure C dV + I_T tau of 41 fC, and with a second run at half the time step, which gave the same charge (tests/test_seu.py).

### 3.4 Variants of the voted loop

With one copy wrong the two others hold on their own and the third good copy's share against the wrong copy's share, and at 125 C the vote's tipping point comes close. With equal thirds a strike on one copy's clock chain keeps that copy transparent long enough for it to take D, and the other two then follow it. The variants below change the weights of the thirds, the hold followers' current or the swing of the loop, the last with Q and Q_N taken from a tap of copy A's loads so that the pins keep 400 mV. Each was run through the seu bench at -40 C and 125 C, the divider bench at ss_125 and 125 C, the dc bench at every CI corner, temperature and supply, and the vote bench at tt_27 (schematic, 2026-12-20, each variant from `python3 xschem/cml_latch_2.py --variant NAME` in a copy of the project).

| Variant | Change | Least critical charge, -40 C | Least critical charge, 125 C | Least searched inner node, 125 C | 30 GHz at ss_125, 125 C | Least tail per copy | Supply |
|---|---|---|---|---|---|---|---|
| equal | thirds equal, degeneration 1.05 um | 72.5 fC, clock pins | 47.5 fC, ca2 pulled up (24 inner cases upset by 100 fC) | 47.5 fC | divides, 303 mV | 886 uA | 10.37 mA |
| own_light | own third 1.45 um, the others 0.9 um | 72.5 fC, clock pins | 42.5 fC, ca1 pulled up (24 inner cases) | 42.5 fC | divides, 305 mV | 887 uA | 10.38 mA |
| own_heavy | own third 0.8 um, the others 1.1 um | 72.5 fC, clock pins | 72.5 fC, clock pins | 480 fC, qb and qc pulled down | divides, 315 mV | 914 uA | 10.47 mA |
| own_heavy_b, the cell | own third 0.65 um, the others 1.22 um | 72.5 fC, clock pins | 72.5 fC, clock pins | 540 fC, qb and qc pulled down | divides, 316 mV | 918 uA | 10.48 mA |
| own_heavy_c | own third 0.6 um, the others 1.35 um | 72.5 fC, clock pins | 72.5 fC, clock pins | 560 fC, qb and qc pulled down | divides, 309 mV | 903 uA | 10.43 mA |
| own_heavier | own third 0.7 um, the others 1.45 um | 72.5 fC, clock pins | 72.5 fC, clock pins | 540 fC, qb pulled down | divides, 288 mV | 857 uA | 10.28 mA |
| hold_fast | equal thirds, hold followers at twice the current | 72.5 fC, clock pins | 45 fC, ca2 pulled up (24 inner cases) | 45 fC | divides, 323 mV | 886 uA | 12.60 mA |
| swing500 | equal thirds, 0.5 um of load below Q's tap | 72.5 fC, clock pins | 72.5 fC, clock pins | 420 fC, qb pulled down | does not divide | 886 uA | 10.34 mA |
| swing550 | equal thirds, 1.0 um of load below Q's tap | 72.5 fC, clock pins; vba pulled up by 100 fC did not finish, counted as an upset | 75 fC, clock pins | 440 fC, qc pulled down | does not divide | 886 uA | 10.32 mA |
| both | own_heavy and swing550 | 72.5 fC, clock pins | 75 fC, clock pins | 480 fC, qb pulled down | does not divide | 879 uA | 10.29 mA |

A lighter own third, which the architecture (Section 9.3) names among the remedies, made the loop weaker (own_light), and a faster hold follower did not help (hold_fast). A heavier own third holds every node inside the cell at 100 fC, because the two good copies stand further from the tipping point while the wrong copy is still restored by the larger sum of the other two thirds. A larger loop swing holds too, but costs the 30 GHz rate at ss_125 and 125 C. The heavy variants tie on the least critical charge, which the clock pins set. Under the kit's mismatch (strikes bench, 30 samples, 125 C) own_heavy still lost the vote in 2 to 3 samples at 100 fC on a copy's L2 clock node, while own_heavier (tt_27) and own_heavy_b and own_heavy_c (tt_27 and ss_125) held every sample there. own_heavy_b is the cell: it keeps the most swing at 30 GHz and the highest least tail of these three, where own_heavier leaves its tail 7 uA above the 850 uA bound. The seu bench's strikes of one temperature took 487 s to 1485 s in one process.

### 3.5 What the vote costs

The voted latch is set beside a plain 1 mA series-gated latch of the same devices (tests/cases/seu/seu_latch.spice, a bench case and not a cell), each with its own supply, data driver and cml_buf_2 load, in one run of the vote bench (`signoff sim signoff/cml_latch_2.toml vote --schematic --corner tt_27`, 27 C, 3.6 V, 2026-12-20). The critical charges are those of the seu bench on each at -40 C and 125 C (the plain latch by `signoff sim tests/cases/seu/seu.toml seu_latch --schematic`).

| Figure | Plain latch | cml_latch_2 | Ratio |
|---|---|---|---|
| Supply current, transparent | 4.15 mA | 10.48 mA | 2.5 |
| D to Q delay, mean of both edges, one cml_buf_2 load | 4.61 ps | 8.81 ps | 1.9 |
| Least critical charge, -40 C | 30 fC, L2 clock node pulled up | 72.5 fC, clock pins | 2.4 |
| Least critical charge, 125 C | 32.5 fC, L2 clock node pulled up | 72.5 fC, clock pins | 2.2 |
| Least critical charge inside the cell, -40 C and 125 C | 30 fC and 32.5 fC | no upset at 100 fC, least searched 760 fC and 540 fC | |

The supply current is that of the latch's own VCC source. Summed by hand from the schematic's resistors at VBE = 0.85 V, the followers and tails of the voted latch draw 10.8 mA, 3% above the simulated figure. The delay runs at a 0.2 ps step, and a second run at 0.1 ps gave 8.812 ps and 4.607 ps. A voted latch divides a 30 GHz clock as a flip-flop of two at both CI corners and at -40 C and 125 C, with 316 mV of swing left at ss_125 and 125 C (`signoff sim signoff/cml_latch_2.toml divider --schematic`).

The drawn cell is 372.48 um by 30.24 um, 11,264 um2 or 14.9 times cml_buf_2, and its outputs carry 26.75 fF and 26.61 fF of wiring against 3.95 fF and 4.01 fF on the buffer's (`signoff extract`, 2026-12-20). Copy A's storage buses run 68 um over its four ring columns, and the base risers of the three hold follower pairs that it drives and the drops of its loads join them.
