# Cells

The figures in this section come from `signoff run signoff/cml.toml` on the netlists that `signoff extract` writes from the layouts, unless a row says otherwise. The bias figures of cml_bias, VB and the tail's ratio to IREF, are those of the run of 2026-12-20 on the cells as drawn from the E2CL blocks. Its headroom figures and the DC figures of cml_buf_2 and cml_latch_2 are those of `signoff sim signoff/cml.toml dc` on the extracted netlists (2026-12-21), in which one cml_bias carries 10 mA of tails, cml_bias and cml_buf_2 under test among them, and the latch stands on a cml_bias of its own at its rated load (Section 3.2). Each figure is the value of the dc or bias bench at the corner, temperature and supply named in its row.

## 1 cml_bias

cml_bias turns the external reference current IREF into the tail bias VB. IREF flows through the diode QDR into the replica QR, an Nx = 1 copy of a tail at 0.5 mA per emitter with 200 ohm of degeneration. The follower QF, whose base sits on the IREF node, drives the replica's base and, through the 300 ohm rppd RISO, the VB rail. The follower's collector hangs two diode drops (QD1, QD2) below VCC and the replica's collector one drop below IREF, which keeps every device within the breakdown rule. One cml_bias may drive tails of at most 16 mA in total (cml_latch_2 counts 4 mA and cml_dff_2 7 mA) and 1 pF of VB rail.

The pins are listed below.

| Pin  | Direction | Use    | Layer                     | Function                          |
|------|-----------|--------|---------------------------|-----------------------------------|
| IREF | input     | analog | Metal2                    | 500 uA reference current from VCC |
| VB   | output    | analog | Metal5                    | tail bias rail at half height     |
| VCC  | inout     | power  | Metal1, Metal3, TopMetal1 | supply rail, top edge             |
| VEE  | inout     | ground | Metal1, Metal3, TopMetal1 | ground rail, bottom edge          |

The bias figures over the CI corners are given below. VB and the ratio of an Nx = 2 tail's collector current to IREF are taken at the rated load, sixteen cml_buf_2, whose 1 mA tails make 16 mA, and 1 pF, the load that sets the value nearest a bound, and the headroom figures are the worst over the cell's devices.

| Corner | Temp (C) | VCC (V) | VB (V) | Tail / IREF | Worst VCE (V) | Worst VCB (V) | Forward VBC (V) | Intrinsic VBC (V) |
|--------|----------|---------|--------|-------------|---------------|---------------|-----------------|-------------------|
| tt_27  | -40      | 3.42    | 0.996  | 1.927       | 0.898         | 0.000         | 0.250           | 0.289             |
| tt_27  | -40      | 3.78    | 0.996  | 1.951       | 1.001         | 0.111         | 0.009           | 0.059             |
| tt_27  | 27       | 3.42    | 0.938  | 1.903       | 0.845         | 0.000         | 0.023           | 0.063             |
| tt_27  | 27       | 3.78    | 0.938  | 1.925       | 1.170         | 0.338         | 0.013           | 0.065             |
| tt_27  | 125      | 3.42    | 0.846  | 1.873       | 1.082         | 0.342         | 0.019           | 0.073             |
| tt_27  | 125      | 3.78    | 0.846  | 1.901       | 1.442         | 0.703         | 0.021           | 0.074             |
| ss_125 | -40      | 3.42    | 1.010  | 1.891       | 0.909         | 0.000         | 0.289           | 0.330             |
| ss_125 | -40      | 3.78    | 1.010  | 1.911       | 0.969         | 0.072         | 0.012           | 0.067             |
| ss_125 | 27       | 3.42    | 0.951  | 1.837       | 0.857         | 0.000         | 0.069           | 0.110             |
| ss_125 | 27       | 3.78    | 0.951  | 1.855       | 1.133         | 0.292         | 0.015           | 0.073             |
| ss_125 | 125      | 3.42    | 0.859  | 1.771       | 1.036         | 0.283         | 0.021           | 0.080             |
| ss_125 | 125      | 3.78    | 0.859  | 1.791       | 1.396         | 0.645         | 0.022           | 0.081             |

The project's limits are VB between 0.81 V and 1.04 V and a ratio between 1.7 and 2.3, the tail rows' 850 uA to 1150 uA over the ideal 500 uA reference. At the rated load the base currents drop about 18 mV across RISO, so the lowest ratio, 1.771 at ss_125 and 125 C, lies 0.07 above its bound.

The VB ripple 2 ns after a 0.2 mA, 20 ps kick into the rail at the rated load, sixteen cml_buf_2 and 1 pF, is 0.013 mV and 0.009 mV at tt_27 (-40 C and 125 C) and 0.019 mV and 0.012 mV at ss_125, against a limit of 2 mV. The cell is 23.04 um by 30.24 um (12 sites) and draws 0.36 mA from VCC besides IREF (xschem netlist, 27 C, 3.6 V).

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
| tt_27  | -40      | 3.42    | 386.2      | 972.3     | 1.429         | 1.273         | 0.318           | 0.367             |
| tt_27  | -40      | 3.78    | 391.1      | 984.7     | 1.429         | 1.282         | 0.000           | 0.100             |
| tt_27  | 27       | 3.42    | 385.0      | 967.0     | 1.326         | 1.216         | 0.107           | 0.157             |
| tt_27  | 27       | 3.78    | 389.7      | 979.0     | 1.327         | 1.227         | 0.000           | 0.102             |
| tt_27  | 125      | 3.42    | 386.2      | 961.3     | 1.159         | 1.130         | 0.000           | 0.103             |
| tt_27  | 125      | 3.78    | 391.7      | 975.1     | 1.335         | 1.142         | 0.000           | 0.105             |
| ss_125 | -40      | 3.42    | 415.6      | 960.2     | 1.420         | 1.308         | 0.367           | 0.421             |
| ss_125 | -40      | 3.78    | 420.2      | 970.8     | 1.420         | 1.317         | 0.013           | 0.108             |
| ss_125 | 27       | 3.42    | 409.9      | 944.7     | 1.323         | 1.248         | 0.158           | 0.212             |
| ss_125 | 27       | 3.78    | 414.2      | 954.7     | 1.325         | 1.258         | 0.000           | 0.110             |
| ss_125 | 125      | 3.42    | 405.1      | 925.2     | 1.165         | 1.157         | 0.000           | 0.110             |
| ss_125 | 125      | 3.78    | 409.6      | 935.6     | 1.293         | 1.169         | 0.000           | 0.111             |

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

cml_latch_2 is a series-gated D latch, transparent while CLK is high, built as three storage copies A, B and C that vote in current, with Q and Q_N driven by an output stage that all three copies vote on. The schematic is written by xschem/cml_latch_2.py, which also holds the variants of Section 3.4, and the layout by layout/cml_latch_2.py. The figures of Sections 3.2 and 3.3 are those of the extracted netlist, beside those of the schematic, and the design figures of Sections 3.4 to 3.6 are those of the schematic.

Each copy has its own pair of 400 ohm rppd loads and 1 mA of tail current, split into three tails, one for each third of the copy. A third is a clock pair at L2 whose CLK side feeds the copy's data pair and whose CLK_N side feeds a hold pair of its own. The hold pair of third k in copy X takes its bases from a follower pair on copy k's collectors, so every copy is held one third by A, one by B and one by C, and a copy that is wrong in one of them is still restored by the other two. The three clock pairs of a copy share its one data pair, and the two data followers are shared by all copies, because a data pair carries no current in hold.

The output stage has three pairs of a third each on one pair of 400 ohm loads. Pair X takes its bases from copy X's own hold followers and its tail bias from copy X's isolated VB node, and its tail stands on a diode below the pair, as in cml_buf_2. A strike that reaches only one copy's share therefore moves only one third of the stage's current. With one copy wrong, its third steers against the other two and Q keeps about one third of its static differential with the right sign, and with one copy's tails stopped Q keeps about two thirds. Q and Q_N themselves are a 1 mA output like that of cml_buf_2.

The parts of each copy and of the output stage are listed below, with the currents of the dc bench with copy A held at 1 (`signoff sim signoff/cml.toml dc --schematic`, tt_27, 27 C, 3.78 V, the latch's cml_bias at its rated load, 2026-12-21).

| Part | Devices | Current |
|---|---|---|
| Loads | two rppd, 2 um by 2.815 um | 1 mA |
| Data pair | two npn13G2, bases on the shared data followers | 1 mA while transparent |
| Thirds | three clock pairs at L2, three hold pairs at L1 | |
| Tails | three npn13G2 (Nx = 1), rppd degeneration 1 um wide | own third 0.60 um long, 0.420 mA; the two others 1.13 um, 0.296 mA each |
| Clock chain | followers at L1 and L2 on both rails, the L2 followers' collectors on a diode below VCC | 0.43 mA and 0.49 mA at L1, 0.29 mA and 0.35 mA at L2 |
| Hold followers | six, one pair for each third, on the holding copy's collectors; rppd pull-downs 0.5 um by 40 um, or 1 um by 22.9 um for the copy's own pair, which also drives the output stage | 0.146 mA; the own pair 0.43 mA and 0.49 mA |
| Bias isolation | rppd 0.5 um by 7.6 um (about 4 kohm) from VB, cmim 8.2 um by 8.2 um (about 100 fF) to VEE | base currents only |
| Output third | a pair on the copy's own hold followers, a diode and a tail on the copy's VB node, rppd degeneration 1 um by 0.89 um | 0.341 mA |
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

The dc bench runs the extracted latch on a cml_bias at its rated load, which carries tails of 16 mA in total, the latch's 4 mA and twelve cml_buf_2, and 1 pF of VB rail, and the latch's data and clock drivers stand on the bench's first cml_bias, which carries 10 mA of tails. Each held state sets every copy's stored nets by `.ic`, with D at the other value, and is read at the end of a 300 ps transient, and the post script fails a run in which any copy stands less than 100 mV from its stored value. The figures below are the worst over the two transparent and the two held states (`signoff sim signoff/cml.toml dc` on the extracted netlists, 2026-12-21). The tail current is given for the three copies and the output stage, each summed over its three thirds, from the least to the most of the four.

| Corner | Temp (C) | VCC (V) | Swing (mV) | Tail, copies and output stage (uA) | Worst VCE (V) | Worst VCB (V) | Forward VBC (V) | Intrinsic VBC (V) |
|--------|----------|---------|------------|------------------------------------|---------------|---------------|-----------------|-------------------|
| tt_27  | -40      | 3.42    | 414.7      | 1033.4 to 1044.8                   | 1.407         | 1.296         | 0.239           | 0.282             |
| tt_27  | -40      | 3.78    | 417.8      | 1041.2 to 1052.8                   | 1.409         | 1.304         | 0.039           | 0.083             |
| tt_27  | 27       | 3.42    | 404.0      | 1004.3 to 1014.6                   | 1.314         | 1.231         | 0.049           | 0.092             |
| tt_27  | 27       | 3.78    | 407.0      | 1011.6 to 1022.2                   | 1.316         | 1.239         | 0.043           | 0.086             |
| tt_27  | 125      | 3.42    | 393.2      | 968.0 to 978.7                     | 1.158         | 1.132         | 0.055           | 0.098             |
| tt_27  | 125      | 3.78    | 403.0      | 992.3 to 1002.6                    | 1.443         | 1.149         | 0.049           | 0.093             |
| ss_125 | -40      | 3.42    | 432.1      | 987.9 to 999.6                     | 1.409         | 1.320         | 0.270           | 0.316             |
| ss_125 | -40      | 3.78    | 434.6      | 993.8 to 1005.6                    | 1.412         | 1.327         | 0.046           | 0.092             |
| ss_125 | 27       | 3.42    | 408.2      | 931.0 to 940.6                     | 1.329         | 1.248         | 0.054           | 0.098             |
| ss_125 | 27       | 3.78    | 410.3      | 935.8 to 945.6                     | 1.332         | 1.258         | 0.047           | 0.091             |
| ss_125 | 125      | 3.42    | 381.9      | 862.6 to 872.5                     | 1.189         | 1.157         | 0.057           | 0.099             |
| ss_125 | 125      | 3.78    | 388.5      | 877.4 to 887.2                     | 1.423         | 1.168         | 0.049           | 0.092             |

Every figure meets its limit. The least tail, 862.6 uA at ss_125, 125 C and 3.42 V, is that of the copies, and it stands 1.5% above the 850 uA bound. Each copy's tails and its output third take VB through the copy's 4 kohm isolation resistor, whose drop of their base currents leaves them below a cml_buf_2 on the same rail, so every degeneration of the thirds and the output stage is 7% shorter than in voted_full of Section 3.5 (own third 0.60 um, the others 1.13 um, the output third 0.89 um): the generator's variant voted_rated. The output stage sits at the copies' current, 872.5 uA there. The most, 1052.8 uA at tt_27, -40 C and 3.78 V, stands 8.5% below the 1150 uA bound. The worst VCE, 1.443 V at tt_27, 125 C and 3.78 V, misses the 1.4 V process minimum of BVCEO, which the specification prints without binding it, as for cml_buf_2. The schematic gives the same least tail and swing, 862.5 uA and 381.9 mV (`signoff sim signoff/cml.toml dc --schematic --corner ss_125 --at temp=125 --at vdd=3.42`, 2026-12-21).

### 3.3 Critical charge

The seu bench strikes every net of the cell that a device reaches, pins included, in both stored states, with the latch held (CLK low) and D at the other value. Collector nets are pulled towards VEE, every other net both ways. Every case is struck with 100 fC, and each case that was upset and the three most disturbed of the others are then searched on a ladder of 8 charges from 10 fC to 1.28 pC and 4 bisection steps. CLK and CLK_N are driven by a cml_buf_2, D and D_N by another, VB by cml_bias, and Q and Q_N drive a cml_buf_2. The bench reads the cell's pins, its held states and the copies' stored nets from the cell table (twinrail/cells.py).

The state is read 200 ps after the strike current has fallen below 10% of the smallest tail current. An inner copy is judged by its sign alone, because the vote restores a copy near zero. Q and Q_N are read by other cells, so the output pair is upset when its differential at the read time is below half its static value, or when it stays across zero for 5 ps or more. A strike on Q or Q_N themselves is judged by the copies, and the least charge on them that drives the output across zero for 5 ps is printed apart as the cell's output figure, from a search of its own. A case that holds at 1.28 pC has no critical charge printed and is listed as above 1280 fC.

The strikes of a stored state run as trains in one transient, with a 2 ps largest step and `gminfactor=3`. Each strike starts 50 ps after the previous strike's read time and never sooner than 500 ps after the previous strike, and the run stops at each read time to judge it. A train ends after an upset, or when any net of the cell stands more than 2 mV from its quiet value at the next strike's start, and the next strike then starts a new transient from the operating point. The floating emitters of the data pairs, which carry no current in hold, and the stored nets after a large strike end most trains. Each stored state first runs 1 ns with no strike, which must hold every copy and the output pair with the right sign or the bench stops with an error. A held state whose quiet run KLU cannot finish runs with ngspice's default solver, and the bench prints the solver of each held state. A strike that ngspice stops with a time step too small is run again alone at a quarter of the step, and counts as an upset if it stops again.

On the extracted netlist the bench leaves out the nodes that only capacitors reach, which are the bodies of the resistors in Magic's extraction, and strikes the node between the halves of each hold pull-down. The figures of the extracted netlist (`signoff sim signoff/cml.toml seu_cml_latch_2`) and of the schematic (the same with `--schematic`) are given below, 2026-12-21, one ngspice process for each temperature, beside other work.

| Netlist   | Temp (C) | Nets struck | Least critical charge | Weakest case | Cases upset by 100 fC | Output figure | Strikes | Transients |
|-----------|----------|-------------|-----------------------|--------------|-----------------------|---------------|---------|------------|
| extracted | -40      | 102         | 560 fC                | cc2 pulled up, stored 0 | none of 332 | 110 fC        | 397     | 138        |
| extracted | 125      | 102         | 440 fC                | cc2 pulled up, stored 0 | none of 332 | 105 fC | 397 | 117 |
| schematic | -40      | 90          | 72.5 fC               | CLK pulled up, CLK_N pulled down | 4 of 284: the clock pins | 72.5 fC | 376 | 121 |
| schematic | 125      | 90          | 72.5 fC               | CLK pulled up, CLK_N pulled down | 4 of 284: the clock pins | 70 fC | 383 | 125 |

After extraction no case is upset by 100 fC at either temperature, and the least critical charge is that of a copy's own clock chain, whose strike keeps the copy transparent until the others restore it. The row qcrit_cml_latch_2 is met with 440 fC. The clock pins, which the schematic's 1 mA driver loses at 72.5 fC, hold 100 fC after extraction because the clock crosses the whole cell to the three copies with 37.3 fF and 45.0 fF of wiring. The output figure is that of a 1 mA output with its wiring. On the schematic of cml_buf_2 at 27 C the same rule gave 55 fC to 57 fC (pending row twinrail:review:qcrit).

A copy's own hold follower pair also drives the output stage, so pushing one of its emitters up can upset the output pair while every copy holds its value. On the schematic those cases need 250 fC to 270 fC at -40 C and 240 fC at 125 C, and the VB pin 290 fC and 300 fC (the seu bench with `--nets faa,faa_n,fbb,fbb_n,fcc,fcc_n,vb --all`, every case searched, 2026-12-21). After extraction they hold 100 fC at both temperatures.

The trains were compared once with single strikes, each in a transient of its own from the operating point at a 1 ps step, on every screen case at 125 C and on the cases that the screen picks for the search at 640 fC and 1.28 pC (`signoff sim signoff/cml_latch_2.toml agree --schematic --corner tt_27 --at temp=125`, schematic of the cell, 2026-12-20). The results are given below, with the read differential of each copy compared between the two runs.

| Charge | Strikes | Upset in both | Decisions that differ | Median read difference | Largest read difference | Above 5 mV |
|---|---|---|---|---|---|---|
| 100 fC | 284 | 4 | none | 0.13 mV | 36.0 mV | 6 |
| 640 fC | 7 | 7 | none | 0.08 mV | 0.42 mV | none |
| 1.28 pC | 7 | 7 | none | 4.02 mV | 9.03 mV | 2 |

Every upset decision is equal. The six screen strikes above 5 mV pull a copy's VB node up, which drives that copy's differential to about 1.5 V, and the two at 1.28 pC pull CLK_N down. For the VB strikes the difference is that of the time step, not of the trains: the same strikes alone at a 2 ps step read 1505.74 mV, as in the train, and at a 1 ps step 1469.78 mV (the seu bench with `--nets vba,vbb`, with and without `--single`, at 1 ps and 2 ps). The two CLK_N strikes were not run again. The 5 mV bound of the comparison is therefore not met for 8 of 298 strikes, each of which decides the same way in both runs, and the pending row twinrail:seu:agreement lists them. The trains took 472.8 s for 301 strikes and the single strikes 850.4 s for 298 in the same run, 56% of the time.

The bench was compared with a single RC node that a 20 uA current restores, whose critical charge lies within 30% of the hand figure C dV + I_T tau of 41 fC, and with a second run at half the time step, 1 ps, which must give the same charge within 5% (tests/test_seu.py, both in trains).

### 3.4 Variants of the voted loop

With one copy wrong the two others hold on their own and the third good copy's share against the wrong copy's share, and at 125 C the vote's tipping point comes close. With equal thirds a strike on one copy's clock chain keeps that copy transparent long enough for it to take D, and the other two then follow it. The variants below change the weights of the thirds, the hold followers' current or the swing of the loop, the last with Q and Q_N taken from a tap of copy A's loads so that the pins keep 400 mV. Each was run through the seu bench at -40 C and 125 C, the divider bench at ss_125 and 125 C, the dc bench at every CI corner, temperature and supply, and the vote bench at tt_27 (schematic, 2026-12-20, each variant from `python3 xschem/cml_latch_2.py --variant NAME` in a copy of the project). These runs judged every copy by its sign, with Q on copy A's collectors and single strikes, before the output pair rule and the output stage of Section 3.5, and each of these variants has copy A's collectors as its outputs.

| Variant | Change | Least critical charge, -40 C | Least critical charge, 125 C | Least searched inner node, 125 C | 30 GHz at ss_125, 125 C | Least tail per copy | Supply |
|---|---|---|---|---|---|---|---|
| equal | thirds equal, degeneration 1.05 um | 72.5 fC, clock pins | 47.5 fC, ca2 pulled up (24 inner cases upset by 100 fC) | 47.5 fC | divides, 303 mV | 886 uA | 10.37 mA |
| own_light | own third 1.45 um, the others 0.9 um | 72.5 fC, clock pins | 42.5 fC, ca1 pulled up (24 inner cases) | 42.5 fC | divides, 305 mV | 887 uA | 10.38 mA |
| own_heavy | own third 0.8 um, the others 1.1 um | 72.5 fC, clock pins | 72.5 fC, clock pins | 480 fC, qb and qc pulled down | divides, 315 mV | 914 uA | 10.47 mA |
| own_heavy_b | own third 0.65 um, the others 1.22 um | 72.5 fC, clock pins | 72.5 fC, clock pins | 540 fC, qb and qc pulled down | divides, 316 mV | 918 uA | 10.48 mA |
| own_heavy_c | own third 0.6 um, the others 1.35 um | 72.5 fC, clock pins | 72.5 fC, clock pins | 560 fC, qb and qc pulled down | divides, 309 mV | 903 uA | 10.43 mA |
| own_heavier | own third 0.7 um, the others 1.45 um | 72.5 fC, clock pins | 72.5 fC, clock pins | 540 fC, qb pulled down | divides, 288 mV | 857 uA | 10.28 mA |
| hold_fast | equal thirds, hold followers at twice the current | 72.5 fC, clock pins | 45 fC, ca2 pulled up (24 inner cases) | 45 fC | divides, 323 mV | 886 uA | 12.60 mA |
| swing500 | equal thirds, 0.5 um of load below Q's tap | 72.5 fC, clock pins | 72.5 fC, clock pins | 420 fC, qb pulled down | does not divide | 886 uA | 10.34 mA |
| swing550 | equal thirds, 1.0 um of load below Q's tap | 72.5 fC, clock pins; vba pulled up by 100 fC did not finish, counted as an upset | 75 fC, clock pins | 440 fC, qc pulled down | does not divide | 886 uA | 10.32 mA |
| both | own_heavy and swing550 | 72.5 fC, clock pins | 75 fC, clock pins | 480 fC, qb pulled down | does not divide | 879 uA | 10.29 mA |

A lighter own third, which the architecture (Section 9.3) names among the remedies, made the loop weaker (own_light), and a faster hold follower did not help (hold_fast). A heavier own third holds every node inside the cell at 100 fC, because the two good copies stand further from the tipping point while the wrong copy is still restored by the larger sum of the other two thirds. A larger loop swing holds too, but costs the 30 GHz rate at ss_125 and 125 C. The heavy variants tie on the least critical charge, which the clock pins set. Under the kit's mismatch (strikes bench, 30 samples, 125 C) own_heavy still lost the vote in 2 to 3 samples at 100 fC on a copy's L2 clock node, while own_heavier (tt_27) and own_heavy_b and own_heavy_c (tt_27 and ss_125) held every sample there. own_heavy_b was chosen as the cell's loop: it keeps the most swing at 30 GHz and the highest least tail of these three, where own_heavier leaves its tail 7 uA above the 850 uA bound. The seu bench's strikes of one temperature took 487 s to 1485 s in one process.

### 3.5 The output stage and the VB strike

Judged by the output pair rule of Section 3.3, the loop with Q and Q_N on copy A's collectors failed on two kinds of strike that stay inside copy A's share. 100 fC pulling copy A's isolated VB node down stops copy A's tails behind the 4 kohm and 100 fF network, so Q and Q_N stood 1.2 mV apart at the read time, and 100 fC pulling copy A's L2 clock node up keeps copy A transparent, so Q followed D to -505 mV for 146 ps (tt, 125 C, schematic). The variants below change each copy's VB network or move Q onto an output stage voted by the three copies. Each was run through the seu bench on the VB pin and the VB nodes of the copies with every case searched (`python3 -m twinrail.benches.seu ... --nets vb,vba,vbb,vbc --all`, tt, -40 C and 125 C), through the vote bench at tt_27 and 27 C (supply current and D to Q delay with one cml_buf_2 load) and through the divider bench at ss_125 and 125 C swept from 16 GHz to 34 GHz in steps of 2 GHz, each on its schematic from `python3 xschem/cml_latch_2.py --variant NAME` in a copy of the project (2026-12-20). The clock column gives the least Q - Q_N after 100 fC pulling ca2 up at tt and 125 C, from a deck of its own.

| Variant | Change from the loop of Section 3.4 | VB pin, -40 C / 125 C | Copy A's VB nodes, -40 C / 125 C | Copies B and C, -40 C / 125 C | Q after 100 fC on ca2 | Supply | D to Q | Divides at ss_125, 125 C |
|---|---|---|---|---|---|---|---|---|
| own_heavy_b | none, Q on copy A's collectors | 290 / 300 fC | 15 / 16.9 fC | 230 / 250 fC | -505 mV | 10.48 mA | 8.81 ps | 30 GHz, not 32 |
| cv_double | a cmim of 11.6 um by 11.6 um (about 200 fF) on each VB node | 400 / 460 fC | 22.5 / 25 fC | 540 / 540 fC | not run | 10.48 mA | 8.80 ps | 30 GHz, not 32 |
| vb_thirds | a 4 kohm and 100 fF network for each third | 320 / 380 fC | 120 / 150 fC on the own third's node, 240 / 270 fC on the others | 420 / 460 fC | -476 mV | 10.55 mA | 8.82 ps | 30 GHz; at 32 GHz 295 mV of swing |
| voted_bare | Q from the voted output stage, its tails with no diode, the copies' own followers at 0.5 um by 40 um | 310 / 360 fC | 190 / 230 fC | 190 / 230 fC | +95.6 mV | 11.51 mA | 19.13 ps | 18 GHz, not 20 |
| voted_slow | and a diode under each output tail | 300 / 300 fC | 190 / 220 fC | 190 / 220 fC | not run | 11.39 mA | 19.06 ps | 18 GHz, not 20 |
| voted_out | and each copy's own hold followers at 1 um by 22.9 um | 300 / 290 fC | 190 / 220 fC | 190 / 220 fC | not run | 13.21 mA | 13.95 ps | 24 GHz, not 26 |
| voted_full | and the output degeneration at 0.96 um, which sets the stage at the copies' current | 300 / 290 fC | 190 / 220 fC | 190 / 220 fC | holds (seu bench, Section 3.3) | 13.26 mA | 13.92 ps | 24 GHz, not 26 |

A stiffer or split VB network raises copy A's VB case only to 22.5 fC and 150 fC, because Q still follows copy A alone, and it leaves the clock chain's strike, which drives Q across zero, untouched. The voted output stage holds both, since a strike inside one copy's share moves one third of the stage's current. With the tails stopped, that third carries nothing and Q keeps about two thirds of its swing, and with the copy wrong, it steers against the other two and Q keeps about one third with the right sign. The first stage ran its tails at 2.18 V of VCE, over the 1.6 V rule, and was slow, because the hold followers that drive it carry 0.15 mA (design review, Section 7). The diode mends the first, and the own followers at the data followers' size bring the divider from 18 GHz to 24 GHz. The cell is voted_full with every degeneration 7% shorter (voted_rated, Section 3.2). The stage costs 2.8 mA, 5.1 ps of D to Q delay and 6 GHz of the divider's rate at ss_125 and 125 C against the loop without it. In that divider each latch's output stage stands in the loop, where a cml_dff_2 that drives its slave from the master's copies has one (pending row cml:spec:toggle_fmax).

### 3.6 What the vote costs

The voted latch is set beside a plain 1 mA series-gated latch of the same devices (tests/cases/seu/seu_latch.spice, a bench case and not a cell), each with its own supply, data driver and cml_buf_2 load, in one run of the vote bench (`signoff sim signoff/cml_latch_2.toml vote --schematic --corner tt_27`, 27 C, 3.6 V, 2026-12-21). The critical charges are those of the seu bench on each at -40 C and 125 C under the output pair rule (the plain latch by `signoff sim tests/cases/seu/seu.toml seu_latch --schematic --corner tt_27 --at temp=-40,125`, whose output pair is its one copy).

| Figure | Plain latch | cml_latch_2 | Ratio |
|---|---|---|---|
| Supply current, transparent | 4.15 mA | 13.41 mA | 3.2 |
| D to Q delay, mean of both edges, one cml_buf_2 load | 4.61 ps | 13.96 ps | 3.0 |
| Least critical charge, -40 C | 30 fC, L2 clock node pulled up | 72.5 fC, clock pins | 2.4 |
| Least critical charge, 125 C | 32.5 fC, L2 clock node pulled up | 72.5 fC, clock pins | 2.2 |
| Least critical charge inside the cell, -40 C and 125 C | 30 fC and 32.5 fC | 250 fC and 240 fC, own hold follower pushed up (Section 3.3) | |
| Output figure, -40 C and 125 C | 42.5 fC and 38.75 fC | 72.5 fC and 70 fC | |

The supply current is that of the latch's own VCC source. Summed by hand from the schematic's currents at tt_27, 27 C and 3.78 V (Section 3), the tails (3 x 1.01 mA and 1.02 mA), the clock chains (3 x 1.57 mA), the hold followers (3 x 0.58 mA and 3 x 0.92 mA for the own pairs) and the data followers (0.86 mA) draw 14.1 mA, 5% above the simulated figure at 3.6 V. The delay runs at a 0.2 ps step. Two voted latches divide a 24 GHz clock as a flip-flop at ss_125 and 125 C and fail at 26 GHz, where the loop without the output stage divided 30 GHz (Section 3.5).

The drawn cell is 428.16 um by 30.24 um, 12,948 um2 or 17.2 times cml_buf_2, and its outputs carry 40.31 fF and 40.46 fF of wiring against 3.95 fF and 4.01 fF on the buffer's (`signoff extract`, 2026-12-20), because Q and Q_N collect the three output pairs from the three domains.

## 4 cml_dff_2

cml_dff_2 is a rising-edge D flip-flop of two voted latches of Section 3, a master transparent while CLK is low and a slave transparent while CLK is high. It is not drawn yet. Its schematic is written by xschem/cml_dff_2.py from the latch's generator, which also holds the variants of Section 4.3, and its figures are those of the schematic through `signoff sim signoff/cml_dff_2.toml BENCH --schematic`.

The master is the latch's loop with its clock pins swapped and no output stage. Its copies' own hold follower pairs, at the size that drives the latch's output stage, drive the slave instead. Slave copy X has one data pair, read from master copy X's own hold followers (one to one), and the slave drives Q and Q_N through the latch's voted output stage. A wrong master copy therefore writes only its own slave copy, which the slave's vote restores once the slave holds, and Q follows the three slave copies by their vote while the slave is transparent. Every device of copy X, in the master and the slave, with the hold followers on copy X's collectors and copy X's two clock chains, belongs to domain X. Each half of each copy has its own isolated VB node, so that the tail rows hold each copy's 1 mA and a strike on one node reaches one half-copy. The parts are listed below.

| Part | Master | Slave |
|---|---|---|
| Copies | three, each a latch copy of Section 3: loads, data pair, three thirds, clock chain, six hold followers | the same |
| Data drive | D and D_N through the shared data followers | copy X's data pair on master copy X's own hold followers |
| Clock chain | one for each copy, CLK_N at the L1 followers where the latch has CLK | one for each copy, as the latch |
| Isolated VB nodes | mvba, mvbb, mvbc | svba, svbb, svbc |
| Output | none; the copies' own hold followers drive the slave | the voted output stage on Q and Q_N |
| Stored nets | mqa and mqa_n, mqb and mqb_n, mqc and mqc_n | sqa and sqa_n, sqb and sqb_n, sqc and sqc_n |

The cell holds 182 npn13G2, 103 rppd, 6 cmim and 45 ptap1 guard rings, and draws 25.0 mA from VCC with the slave holding (supply bench, tt_27, 27 C, 3.6 V, 2026-12-21). Two latches of Section 3 draw 2 x 13.41 mA, and without the master's output stage (1.02 mA) and the slave's data followers (0.86 mA, Section 3.6) that leaves 24.94 mA, against the 24.96 mA simulated. The clock buffer of the voted cells, cml_ckbuf_4, drives six clock follower chains on each clock pin of every cml_dff_2 it clocks.

The pins are those of cml_latch_2, with the clock edge of a flip-flop.

| Pin   | Direction | Use    | Function                          |
|-------|-----------|--------|-----------------------------------|
| D     | input     | signal | true data input, level L0         |
| D_N   | input     | signal | complement data input             |
| CLK   | input     | signal | clock, Q takes D at its rising edge |
| CLK_N | input     | signal | complement clock                  |
| Q     | output    | signal | true output, voted stage          |
| Q_N   | output    | signal | complement output, voted stage    |
| VB    | input     | analog | tail bias from cml_bias           |
| VCC   | inout     | power  | supply                            |
| VEE   | inout     | ground | ground                            |

### 4.1 DC figures

The dc bench holds the flip-flop in both clock levels with both stored values and both data values, eight states, each set by `.ic` on both halves and read at the end of a 400 ps transient (benches/dc_dff.sp). The flip-flop stands on a cml_bias at its rated load, tails of 16 mA in total (the flip-flop's 7 mA and nine cml_buf_2) and 1 pF of VB rail, with its data and clock drivers on the bench's first cml_bias, which carries 10 mA of tails. The figures below are the worst over those states (`signoff sim signoff/cml_dff_2.toml dc --schematic`, 2026-12-21), and every locked dc row of cml_dff_2 is met at every corner, supply and temperature. The tail is each copy's, and the output stage's as a group of its own.

| Corner | Temp (C) | VCC (V) | Swing (mV) | Tail (uA)        | Worst VCE (V) | Worst VCB (V) | Forward VBC (V) | Intrinsic VBC (V) |
|--------|----------|---------|------------|------------------|---------------|---------------|-----------------|-------------------|
| tt_27  | -40      | 3.42    | 414.9      | 1033.9 to 1044.5 | 1.407         | 1.300         | 0.240           | 0.284             |
| tt_27  | -40      | 3.78    | 418.1      | 1042.1 to 1052.7 | 1.409         | 1.308         | 0.039           | 0.083             |
| tt_27  | 27       | 3.42    | 403.9      | 1004.0 to 1016.4 | 1.314         | 1.236         | 0.049           | 0.092             |
| tt_27  | 27       | 3.78    | 407.0      | 1011.7 to 1024.3 | 1.316         | 1.245         | 0.042           | 0.086             |
| tt_27  | 125      | 3.42    | 393.1      | 967.8 to 986.8   | 1.158         | 1.140         | 0.055           | 0.099             |
| tt_27  | 125      | 3.78    | 403.5      | 993.4 to 1009.5  | 1.442         | 1.156         | 0.049           | 0.093             |
| ss_125 | -40      | 3.42    | 432.7      | 989.4 to 1001.2  | 1.409         | 1.325         | 0.273           | 0.319             |
| ss_125 | -40      | 3.78    | 435.3      | 995.5 to 1007.6  | 1.411         | 1.333         | 0.046           | 0.092             |
| ss_125 | 27       | 3.42    | 408.3      | 931.2 to 951.0   | 1.329         | 1.250         | 0.054           | 0.099             |
| ss_125 | 27       | 3.78    | 410.5      | 936.3 to 956.4   | 1.332         | 1.259         | 0.047           | 0.092             |
| ss_125 | 125      | 3.42    | 382.2      | 863.1 to 891.5   | 1.189         | 1.157         | 0.057           | 0.100             |
| ss_125 | 125      | 3.78    | 389.1      | 878.7 to 905.5   | 1.423         | 1.168         | 0.049           | 0.094             |

The least tail, 863.1 uA at ss_125, 125 C and 3.42 V, stands 1.5% over the 850 uA bound, and the most, 1052.7 uA at tt_27, -40 C and 3.78 V, 8.5% under the 1150 uA bound, as the latch's do. The worst VCE of 1.442 V is the latch's and misses the stretch row of 1.4 V.

### 4.2 Toggle rate

The toggle bench (benches/toggle.sp, run by twinrail/benches/toggle.py) feeds Q_N back to D and loads Q with one cml_buf_2. The clock is a sine between the L0 levels, squared by two cml_buf_2 in parallel, which stand for the 2 mA cml_ckbuf_4 until it is drawn. A clock passes when the output differential's rising edges come exactly two clock periods apart, within half a period, for 20 output cycles after 5 cycles of settling, and when Q and Q_N each swing at least the 300 mV of the swing row in every one of those cycles. The search steps up a ladder from 10 GHz in steps of 4 GHz to the first failing rung and then bisects four times, to 0.25 GHz. The found rate is then run again at 0.9 and 1.1 times, which must pass and fail. Each transient takes 25 steps a clock period at most, and the transient starts from KLU with gminfactor=3, or from the default solver where KLU finds no operating point.

The wiring is that of the drawn latch. Each net of the flip-flop takes the capacitance that the extraction of cml_latch_2 gives its matching net, summed over the two halves, as a capacitor to VEE (`make dff-study`, from build/extracted/cml_latch_2.spice of 2026-12-21). A pin takes its net in both latches (CLK gets the latch's CLK and CLK_N, 82.2 fF), and a capacitor between two nets counts in full on each. A net of the voted feedback loop that the drawn latch lacks takes the latch net that stands for it in xschem/cml_dff_2.py. The netlists with the wiring are study netlists and never the cell's.

### 4.3 Variants

Each variant below was run through the toggle bench with the drawn latch's wiring at both CI corners and at -40 C and 125 C (`signoff sim signoff/cml_dff_2.toml toggle --schematic --corner CORNER --at temp=-40,125 -D dff=build/dff/VARIANT/wired`, 2026-12-21), and through the supply bench at tt_27 and 27 C. A rate marked d was found with the default solver, where KLU found no operating point. The runs of clock_x4 and fast_x4 at tt_27 and -40 C, which need the default solver, were stopped unfinished to free the machine for the seu runs. The least inner critical charge is that of the seu bench at tt and 125 C on the variant's schematic without the wiring, the clock and VB pins left out (`signoff sim signoff/cml_dff_2.toml seu_cml_dff_2 --schematic --corner tt_27 --at temp=125 -D dff=build/dff/VARIANT/plain`, 2026-12-21, and Section 4.4 for the cell). The cell's row is that of its loop with the degenerations of Section 3.2. The other variants were run on voted_full's degenerations, 7% longer, which the generator no longer gives them.

| Variant | Change from the cell | tt_27, -40 C | tt_27, 125 C | ss_125, -40 C | ss_125, 125 C | Supply | Least inner critical charge, 125 C |
|---|---|---|---|---|---|---|---|
| one_to_one, the cell | slave copy X read from master copy X | 15.5 GHz d | 13.25 GHz | 13 GHz | 11.25 GHz | 24.96 mA | 500 fC, sqc_n pulled down; 140 fC, sfaa searched alone (Section 4.4) |
| thirds | each slave third read from its own master copy, three data pairs a slave copy | 14.5 GHz d | 12.5 GHz | 12.25 GHz | 10.5 GHz | 24.69 mA | 520 fC, mqb, mqb_n and mqc pulled down |
| clock_x4 | clock followers at four times the current (rppd 1 um by 5.725 um) | not run | 13.5 GHz | 13 GHz | 11.5 GHz | 47.96 mA | not run |
| fast_x4 | and the hold followers at four times the current (0.5 um by 10 um) | not run | 13.25 GHz | 13 GHz | 11.25 GHz | 56.67 mA | not run |
| tails_up | degeneration 0.5 um (own third) and 1.0 um (the others) | 15.25 GHz d | 13.5 GHz | 12.75 GHz | 11.5 GHz | 25.34 mA | not run |
| swing_up | 0.5 um more of each copy's load, a larger inner swing | 14.5 GHz d | 12.75 GHz | 12 GHz | 10.75 GHz | 24.59 mA | not run |
| swing_down | each copy's load 2.1 um, about 300 mV of inner swing | 17.25 GHz d | 14.25 GHz | 14.5 GHz | 12.25 GHz | 24.84 mA | not run |
| followers | own hold followers and data followers at twice the current (1 um by 11.45 um) | 18.75 GHz d | 15.5 GHz | 16 GHz | 13.25 GHz | 30.45 mA | 480 fC, sqb_n pulled down |
| levers | clock_x4, tails_up, swing_down and followers together | 21 GHz d | 17 GHz | 17.75 GHz | 14.5 GHz | 54.57 mA | 140 fC, sqa, sqa_n and sqc_n pulled down |
| feedback | voted feedback: one data pair and one hold pair a copy at 1 mA, the hold pair driven through followers by a majority stage of its own (three pairs of a third on 400 ohm loads, each tail on a diode) reading every copy's own follower pair | below 10 GHz | below 10 GHz | below 10 GHz | below 10 GHz | 31.93 mA | not run |

No variant divides 30 GHz at any corner. The same cell without the wiring divides 35.75 GHz at tt_27 and 125 C, 35.75 GHz at ss_125 and -40 C and 28.75 GHz at ss_125 and 125 C (toggle bench, 2026-12-21), so the wiring of the drawn latch costs more than half the rate. On voted_full's degenerations, a study that scales every wire of the cell (`python3 xschem/cml_dff_2.py --wiring ... --scale S`) divides 16.25 GHz at half the wiring and 20.5 GHz at a quarter, at ss_125 and 125 C. The loop carries three 400 ohm nodes in one clock period (the master's and the slave's collectors and the output stage's Q), each with 30 fF to 40 fF of wire, and three follower emitters with 37 fF to 52 fF that their pull-downs discharge at 0.43 mA to 0.49 mA. With only one group of the wiring kept in the wired netlist at a time (toggle bench, ss_125, 125 C, 2026-12-21, on voted_full's degenerations), the collectors' wiring alone brings the cell to 15.25 GHz, the own hold followers' to 21.5 GHz, the data followers' and D's to 21.25 GHz, the clock chains' to 25.25 GHz, the tails' and emitters' to 26.5 GHz and the other copies' hold followers' to 32 GHz. Voted feedback lightens each collector to two collector devices and one follower base, but its copies' own followers reach all three majority stages and carry 124 fF, and it skips clock edges at 10 GHz at every corner, with 12 to 18 rising output edges in 54 clock periods, where a divide-by-two gives 27.

tails_up takes the copies' tails to the row's upper edge, 1144.8 uA at tt_27, -40 C and 3.78 V, and levers meets every dc row with 862.7 uA to 1141.2 uA of tail and a worst VCE of 1.515 V (dc bench with 10 mA of tails on the flip-flop's cml_bias, at both CI corners, -40 C and 125 C, 3.42 V and 3.78 V, 2026-12-21). The levers of the tail row and the followers gain 0.25 GHz to 2 GHz each at ss_125 and 125 C and 3.25 GHz together, for 2.2 times the current, and levers, with its smaller inner swing, cuts the least inner critical charge at 125 C from 480 fC (the cell's loop on voted_full's degenerations) to 140 fC and the VB pin's from 110 fC to 95 fC. The cell stays one_to_one, the loop of cml_latch_2, because no variant closes the gap that the wiring opens: the rate needs a floor plan whose collector, follower and Q nets carry a quarter or less of the drawn latch's wiring, and the loop without wiring reaches only 28.75 GHz at ss_125 and 125 C. The pending row cml:spec:toggle_fmax holds this table's figures.

The collector node of one copy is itemised below for three variants, slave copy A's sqa with the slave holding 1 (nodecap bench, `signoff sim signoff/cml_dff_2.toml nodecap --schematic --corner tt_27 --at temp=125 -D dff=build/dff/VARIANT/wired`, 2026-12-21). A collector counts cbc, cbcx, cbep and cbcp of its VBIC model, and a follower base cbe, cbex, cbc, cbcx and cbep, which reads high because the emitter follows the base. ngspice does not report the model's overlap capacitances (about 0.59 fF on a collector and 0.80 fF on a base), and the check is an AC probe of the same node in the same run.

| Item | one_to_one | thirds | feedback |
|---|---|---|---|
| Data pair collectors | 1 x 2.06 fF | 3 x 2.06 fF | 1 x 2.06 fF |
| Hold pair collectors | 3 x 2.06 fF | 3 x 2.06 fF | 1 x 2.06 fF |
| Follower bases | 7.03 fF (own), 2 x 5.00 fF | 7.03 fF (own), 2 x 5.00 fF | 7.04 fF (own) |
| Devices | 25.28 fF | 29.39 fF | 11.16 fF |
| Wire | 29.69 fF | 29.69 fF | 29.69 fF |
| Total | 54.96 fF | 59.08 fF | 40.85 fF |
| AC probe | 47.22 fF | 52.52 fF | 37.96 fF |

### 4.4 Critical charge

The seu bench strikes every net of the schematic in both held states, the slave holding with the clock low and the master holding with the clock high, with each stored value, D at the other value and the clock pins driven by one cml_buf_2 (`signoff sim signoff/cml_dff_2.toml seu_cml_dff_2 --schematic`, tt, 2026-12-21, beside other work). Q and Q_N are judged by the output pair rule of Section 3.3 and the copies by their sign. The least inside the cell is that of the searched cases, and of slave copy A's own hold followers, which a run of their own searched in every case (the seu bench with `--nets vb,clk,clk_n,sfaa,sfaa_n --all`, 2026-12-21).

| Temp | Least | Weakest | Upset by 100 fC | Least inside the cell | Output figure | Strikes / transients | Time |
|---|---|---|---|---|---|---|---|
| -40 C | 72.5 fC | CLK_N pulled down with the clock low, CLK pulled down with it high | 10 of 1024: the clock pins, and VB pulled down with the clock low (95 fC) | 130 fC, sfaa and sfaa_n pushed up | 72.5 fC | 1234 / 428 | 4702 s |
| 125 C | 70 fC | CLK pulled down with the clock high | 8 of 1024, the clock pins | 140 fC, sfaa and sfaa_n pushed up; 500 fC, sqc_n pulled down, of the cases searched | 70 fC | 1216 / 476 | 4360 s |

The clock pins reach all six clock chains, so their charge is that of the one 1 mA driver, as on cml_latch_2's schematic. The VB pin reaches every half-copy's isolated node and the output stage, so a strike on it moves every copy's tails at once, beyond the vote's reach, and pulled down with the clock low it flipped the slave at 95 fC. The seu bench gives VB only its own cml_bias, with no rail capacitance, and at 125 C the case needs 110 fC. The slave's own hold followers also drive the output stage, and pushed up they upset Q while every copy holds at 130 fC (-40 C) and 140 fC (125 C), above the target but nearer to it than on cml_latch_2's schematic (Section 3.3). Every master copy's collector holds 100 fC pulled down under the output pair rule, and those that were searched need 520 fC to 720 fC, so one to one slave drive keeps Q inside that rule, as the architecture (Section 9.3) requires of it.

### 4.5 What the vote costs

The flip-flop is set beside a plain master-slave flip-flop of two plain 1 mA latches of Section 3.6 (tests/cases/seu/plain_dff.spice, a bench case and not a cell), in one run of the cost and toggle benches and one of the toggle_plain bench (`signoff sim signoff/cml_dff_2.toml cost toggle --schematic --corner tt_27 --at temp=125`, and the same with toggle_plain, 2026-12-21). In the cost bench each flip-flop has its own supply, data driver and cml_buf_2 load, and both take one clock from two cml_buf_2 in parallel with a 400 ps period. The rates are those of the toggle bench without the wiring. The critical charges are those of the seu bench, for cml_dff_2 from Section 4.4 and for the plain flip-flop from `signoff sim tests/cases/seu/seu.toml seu_plain_dff --schematic --corner tt_27 --at temp=-40,125` (2026-12-21), which strikes it with the slave holding only.

| Figure | Plain flip-flop | cml_dff_2 | Ratio |
|---|---|---|---|
| Supply current, mean over a clock period | 8.41 mA | 25.18 mA | 3.0 |
| Clock to Q, mean of both edges, one cml_buf_2 load | 8.98 ps | 21.36 ps | 2.4 |
| Toggle rate, tt_27 and 125 C, no wiring | 66 GHz | 35.75 GHz | 0.54 |
| Least critical charge, -40 C | 30 fC, the slave's L2 clock node | 72.5 fC, clock pins | 2.4 |
| Least critical charge, 125 C | 32.5 fC, the slave's L2 clock node | 70 fC, clock pins | 2.2 |
| Output figure, -40 C and 125 C | 42.5 fC and 38.75 fC | 72.5 fC and 70 fC | |
