.. =============================================================================
.. design_review.rst: plan review findings and what covers them
.. =============================================================================

Design review
=============

The library plan (*twinrail: hardened CML/ECL cells for IHP SG13G2*) was
reviewed before any design work, in three independent passes that had no
part in the plan and that worked their cases with the kit's ngspice models.
Its findings DR-1 to DR-11 are those of the design review of the library plan
(Section 1). A second review read its cases from the plan and the
specification without simulation, and each of its cases has since been
decided by the shortest simulation on the drawn cells (Section 2). The plan's
later findings DR-12 to DR-24 are in Section 3, the review of the revised
row template as drawn in Section 4, the review of the voted latch's design in
Section 5, the plan's findings DR-25 to DR-34 on the voted latch as
designed in Section 6, and the review of the latch's voted output stage in
Section 7.

1. Findings of the first review
-------------------------------

Table 1 gives each finding with the fix now in the plan and what covers it in
the project. The figures of the built parts are those of
``signoff run signoff/cml.toml`` on the extracted netlists (CI run on a clean
clone, 2026-12-19), over the CI corners tt_27 and ss_125 at the temperatures
and supplies of each row. A part that
is not built yet is held by its row on the pending list.

.. list-table:: Table 1. Findings of the first review
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - No.
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - DR-1
     - A 50 ohm rsil termination reads 39.7 ohm at -40 C and 65.3 ohm at 125 C,
       so it fails the 40 to 60 ohm row at every sizing.
     - serious
     - cml_term50 is drawn in rppd.
     - Not built. Pending rows cml:spec:term_r and twinrail:cell:cml_term50.
   * - DR-2
     - The follower of cml_bias with its collector at VCC sees up to 2.98 V
       VCE, and the replica 1.72 V at -40 C.
     - serious
     - The follower hangs two diode drops below VCC, the replica's collector
       one drop below IREF.
     - dc bench, rows vce_cml_bias and vcb_cml_bias. Worst VCE 1.446 V (QF,
       tt_27, 125 C, 3.78 V) against 1.6 V. VB lies between 0.846 V and
       1.016 V (row bias_vb).
   * - DR-3
     - With ten tails on VB, the follower rings at 6.5 GHz with 0.22 V
       peak-to-peak and does not decay.
     - serious
     - 300 ohm rppd between the follower and the VB rail, the replica's base on
       the follower's side, a fan-out limit of 16 mA of tails and 1 pF.
     - biasload bench, row bias_ripple. The ripple 2 ns after the kick is
       0.009 mV to 0.019 mV against 2 mV, at -40 C and 125 C.
   * - DR-4
     - An Nx = 1 tail at 1 mA fed from a replica at 100 uA carries 0.47 mA, and
       the swing falls to about 190 mV.
     - serious
     - Tails and replica at one density of 0.5 mA per emitter, with IREF at
       500 uA.
     - dc bench, rows tail_cml_buf_2 and swing_cml_buf_2. The tail carries
       978 uA to 1006 uA and the swing is 390 mV to 433 mV. The tail current
       over IREF is 1.771 to 2.031 (row bias_ratio).
   * - DR-5
     - With 1 mA followers the tail's forward VBC reaches 0.452 V at ss_125,
       -40 C and 3.42 V, over the 0.4 V limit.
     - serious
     - Followers and tails at 0.5 mA per emitter or less.
     - dc bench, row vbc_cml_buf_2. Worst forward VBC 0.372 V (ss_125, -40 C,
       3.42 V), taken at the terminals. The tail's intrinsic junction, inside
       the collector series resistance, reaches 0.427 V at that point against
       0.5 V, row vbc_int_cml_buf_2 (``signoff sim`` of the dc bench on the
       extracted netlists). The worst VCE of a conducting switch is
       1.425 V (tt_27, -40 C), row vce_cml_buf_2.
   * - DR-6
     - The charge-injection study as planned needs 4,608 transients for
       cml_dff_2 alone and would run twice, so CI cannot end within 60 min.
     - serious
     - The study runs once as the seu benches, screens at the target charge and
       bisects only chosen cases in 7 steps.
     - Not built. Pending rows twinrail:seu and the locked qcrit rows, for
       example cml:spec:qcrit_cml_buf_2.
   * - DR-7
     - A termination held low carries 8 mA per leg, 27 times what a Metal2 pin
       may carry.
     - serious
     - cml_term50 is a block for pad inputs with wide rppd legs and pins, and
       VCC on TopMetal1.
     - Not built. Pending rows twinrail:cell:cml_term50, cml:routed and
       twinrail:demonstrator.
   * - DR-8
     - Metal1 takes up to 55% of a rail's current, so a rail reaches its limit
       at 1.8 mA, and two rows of cml_ckbuf_4 put 3 mA beside a strap.
     - moderate
     - Rails held to 1.8 mA, and the routed block's via-stack pitch set from
       the cells' currents.
     - Not built. Pending row cml:routed.
   * - DR-9
     - signoff's LVS takes ptap1 and ntap1 as wires, so a ring without the
       substrate marker passes it and fails the kit's KLayout LVS.
     - moderate
     - CI runs the kit's KLayout LVS on every cell. Rings are drawn as ptap1
       with marker and label, one ptap1 each in the schematic.
     - ``make lvs-kit`` in CI, which passes on cml_bias, cml_buf_2 and
       cml_latch_2, whose schematic holds one ptap1 for each of its 21 rings.
   * - DR-10
     - With every cell listed from the start, the routed check stands pending,
       and a DRC or LVS error in the routed block would not fail CI.
     - moderate
     - The library of the sign-off configuration lists only drawn cells, and
       undrawn cells stand on the pending list.
     - The configuration lists cml_bias, cml_buf_2 and cml_latch_2, whose
       drc, abutment, lvs, pex, lef and original checks pass. Every undrawn
       cell has its own pending row, for example twinrail:cell:cml_dff_2.
   * - DR-11
     - A symmetric latch in hold starts at its metastable point, and the
       divider's ``q <= ~q`` with no initial value stays X.
     - moderate
     - ``.ic`` for each stored state in the dc, toggle and seu benches, and a
       start value for the divider in the configuration and its Verilog.
     - The dc and seu benches set ``.ic`` on every stored net of
       cml_latch_2 for each stored value. Not built: pending rows
       twinrail:cell:cml_dff_2, cml:spec:toggle_fmax and twinrail:demonstrator.

2. Cases of the second review
-----------------------------

Each case was run once with ngspice on the xschem netlists of cml_bias and
cml_buf_2, with the kit's typical HBT and rppd models, at 27 C and 3.6 V and
with an ideal 500 uA source from VCC into IREF, unless the table says
otherwise. A strike is a double-exponential current with a rise time
constant of 5 ps and a fall time constant of 50 ps, pulling the struck node
towards VEE. An output is upset when its differential voltage stays below
zero for 5 ps. These runs are not benches of the project.

Table 2 gives each case, the run that decides it and the row that holds it.

.. list-table:: Table 2. Cases of the second review
   :header-rows: 1
   :widths: 5 17 44 17 17

   * - No.
     - Case
     - Run and result
     - Verdict
     - Held by
   * - 1
     - The 0.5 mA and 1 mA cells cannot reach the 100 fC critical charge.
     - A cml_buf_2 driven by a second and loaded by a third, with one cml_bias
       and no capacitor on VB, and 100 fC on its high output Y. The strike
       peaks at 1.549 mA and stays above the 1 mA tail for 36.2 ps. The
       differential output falls from 395 mV to -311 mV and stays below zero
       for 36.7 ps. A bisection of 7 steps from 10 fC to 1.28 pC on a log scale
       upsets the output at 57.2 fC and not at 55.1 fC, and the bounds are the
       same at -40 C and 125 C. A repeat at half the time step gave the same
       bounds. With 1 pF on VB the bounds are 64.1 fC and 66.6 fC. By the
       plan's own formula (Section 12), 100 fC on a latch node needs 125 fF,
       which with the 400 ohm load is a time constant of 50 ps against the
       16.7 ps half period of a 30 GHz clock.
     - Still open, and listed. The case holds.
     - The locked qcrit rows, pending (for example cml:spec:qcrit_cml_buf_2),
       and twinrail:review:qcrit.
   * - 2
     - An undriven terminated input puts switches above the 1.6 V VCE limit.
     - The undriven bench holds both inputs of a cml_buf_2 at VCC, with a
       second cml_buf_2 after it. At ss_125 and -40 C the second buffer's
       switch is at 1.806 V VCE (3.78 V) and its tail at 0.548 V forward VBC
       (3.42 V), by ``signoff run`` on the extracted netlists.
     - Still open, and listed. The fix is a static offset in cml_term50, which
       is not drawn yet.
     - Rows undriven_vce and undriven_vbc, failing and pending
       (cml:spec:undriven_vce, cml:spec:undriven_vbc), and
       twinrail:cell:cml_term50.
   * - 3
     - A strike on cml_bias can erase every latch on its rail.
     - One cml_bias with 16 cml_buf_2 tails and 1 pF on VB, inputs static. With
       100 fC on IREF, VB dips by 47 mV from 938 mV, and each tail falls from
       957 uA to 647 uA and stays more than 15% low for 414 ps. The output
       differential falls from 381 mV to 258 mV and does not cross zero. With
       100 fC pulling VB down, VB dips by 61 mV, the tail falls to 561 uA and
       stays more than 15% low for 504 ps, and the differential falls to 223 mV
       without crossing zero. Pulling VB up raises the tail to 1.39 mA for a
       moment. With one tail and 100 fF on VB instead, 100 fC on IREF dips VB
       by 295 mV, cuts the tail to 1.3 uA, keeps it more than 15% low for
       238 ps, and leaves a differential of 2.3 mV.
     - Still open, and listed. No buffer output is upset, but no latch is drawn
       yet to show whether a stored state survives.
     - The project row qcrit_cml_bias of the seu_cml_bias bench, pending.
   * - 4
     - The demonstrator's abutted rails carry several times their current
       limit.
     - Operating point of one cml_buf_2 and its cml_bias, each on its own
       supply source. The buffer draws 1.858 mA (1.924 mA at 3.78 V and
       1.944 mA at 3.78 V and 125 C). cml_bias draws 0.359 mA at its VCC pin
       besides the 500 uA IREF. A rail held to 1.8 mA and fed only at its two
       ends carries at most 3.6 mA for its whole row when the current is spread
       evenly. That is one cml_buf_2 with its cml_bias (2.22 mA), while two
       buffers (3.72 mA) exceed it. A buffer at one end of a row draws nearly
       all its current from that end, which is over the limit on its own. At
       the buffer's 1.86 mA per 1 mA of tail, the demonstrator's nine 1 mA
       tails draw about 17 mA.
     - Not built yet. The case holds, and the follower current makes it worse
       than stated.
     - cml:routed and twinrail:demonstrator.


3. Findings of the later reviews
--------------------------------

The second review of the plan turned its cases into findings DR-12 to DR-15,
and the review of the voted storage and the template revision gave DR-16 to
DR-24 (design review of the library plan, Sections 3 and 4). Table 3 gives
each with what covers it in the project. The template figures are those of
``make density`` and of ``signoff run signoff/cml.toml`` on the cells as
redrawn on the revised template, on 2026-12-20.

.. list-table:: Table 3. Findings of the later reviews
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - No.
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - DR-12
     - 100 fC on the high output of cml_buf_2 crosses the differential zero,
       and a plain 1 mA latch flips at 29.5 fC.
     - serious
     - Storage cells are triple current-voted. The 0.5 mA and 1 mA
       combinational cells stay listed with their figures.
     - Case 1 of Table 2. Not built: the seu benches of the voted cells.
       Pending rows cml:spec:qcrit_cml_latch_2, cml:spec:qcrit_cml_dff_2,
       cml:spec:qcrit_cml_buf_2 and twinrail:review:qcrit.
   * - DR-13
     - An unplugged link leaves both inputs of a buffer at VCC, and the next
       buffer's switch reaches 1.81 V VCE and its tail 0.55 V forward VBC.
     - serious
     - cml_term50 gives an undriven pair a static offset of at least 150 mV.
     - Case 2 of Table 2. The undriven bench runs in CI, and its rows
       undriven_vce and undriven_vbc fail and stand pending with
       twinrail:cell:cml_term50.
   * - DR-14
     - 100 fC on IREF holds every tail on the rail more than 15% low for
       414 ps.
     - serious
     - seu_cml_bias bench with voted flip-flops in hold on the rail, and cmim
       on VB where it needs one.
     - Case 3 of Table 2. Not built: pending row cml:spec:qcrit_cml_bias.
   * - DR-15
     - One cml_buf_2 draws 1.86 mA from VCC, above what a Metal1 and Metal3
       rail carries, and nothing measures current density.
     - serious
     - TopMetal1 rails and Metal1 to TopMetal1 stacks in every cell, and
       twinrail/density.py.
     - Built. Both cells carry 4.0 um TopMetal1 rails and stacks on site
       centres, and ``make density`` runs in ``make check`` and in CI. Its
       worst figures are a VEE Metal1 segment of cml_buf_2 at 0.936 mA
       against 1.0 mA, a VCC stack at 2.676 mA against 2.8 mA and a TopMetal1
       span at 19.39 mA against 30 mA (tests/test_density.py).
   * - DR-16
     - Two interlocked copies flip at 31.7 fC, no better than a plain latch.
     - serious
     - Three copies, each holding in thirds from all three.
     - Built in cml_latch_2, three copies each held in thirds by all three,
       its rules checked by tests/test_voted.py and its copies' domains by
       twinrail/templatecheck.py. After extraction the seu bench finds no
       node upset by 100 fC at -40 C or 125 C (doc/cells.md, Section 3.3).
       On the schematic each copy's own hold follower emitter, which also
       drives the voted output stage, holds 240 fC pushed up at -40 C and
       125 C (doc/cells.md, Section 3.3).
   * - DR-17
     - A strike on the 1 mA clock driver's output flips every copy at 71 to
       100 fC.
     - serious
     - Voted cells are clocked by cml_ckbuf_4, and their seu benches drive
       the clock pins from it.
     - The seu bench of cml_latch_2 drives CLK and CLK_N from a cml_buf_2
       and strikes them. On the schematic they are the weakest nodes, 72.5 fC
       at -40 C and 125 C. After extraction they hold 100 fC, because the
       clock crosses the cell to the three copies with 37.3 fF and 45.0 fF of
       wiring (doc/cells.md, Section 3.3), so the row qcrit_cml_latch_2 is met
       while a 1 mA cell clocks the latch. cml_ckbuf_4 is still to be drawn
       for the voted cells (twinrail:cell:cml_ckbuf_4).
   * - DR-18
     - A voted cml_dff_2 has 18 third-tails, above the fan-out of one
       cml_bias, and a row's VB rail is one wire.
     - serious
     - Fan-out stated as 16 mA of tails plus the isolation branches,
       cml_vbcut between VB domains, biasload with two voted flip-flops.
     - The bias and biasload benches run at 16 mA of tails and 1 pF. Not built:
       the voted load, pending rows twinrail:cell:cml_dff_2,
       twinrail:cell:cml_vbcut and cml:routed.
   * - DR-19
     - The voted cml_dff_2 screen takes about 85 core-minutes against 52 for
       the whole sign-off stage.
     - serious
     - One strike on the extracted voted latch is timed and the budget
       rebuilt before the flip-flop is drawn.
     - Measured: the seu bench of the extracted cml_latch_2 in CI on 2 cores,
       a single strike timed alone, and the estimate for cml_dff_2 from the
       same counts (doc/budget.md). The strike trains that the flip-flop
       needs are not built: pending rows twinrail:seu:reuse and
       cml:spec:qcrit_cml_dff_2.
   * - DR-20
     - A cell narrower than 1.64 um cannot hold TopMetal1 or a TopVia1
       stack, so a gap of one to three Metal2 pitches breaks the rails.
     - moderate
     - The site is 1.92 um, four Metal2 pitches.
     - Built. CmlSite is 1.92 um, cml_bias is 12 sites, cml_buf_2 13 and
       cml_latch_2 194, and twinrail/templatecheck.py holds every cell to the
       site. A one-site tile
       holds TopMetal1 but no stack, which twinrail:cell:cml_filltap lists.
   * - DR-21
     - Flipped rows share each inner rail, so a strap pitch set from one row
       loads TopMetal1 to twice its limit.
     - moderate
     - density.py sums both rows on a shared rail, with the TopVia1 limit.
     - Built. Every segment, stack and span figure of density.py counts two
       rows, each cell in its own worst state
       (test_each_row_copy_takes_its_own_worst_state and the span test
       against a hand sum of the buffer's branch currents).
   * - DR-22
     - Hold followers shared by the matching thirds of all copies flip them
       all at 66.6 fC, and a shared clock follower at 40 to 52 fC.
     - serious
     - A hold follower pair for every third and a clock follower chain for
       every copy.
     - Built in cml_latch_2. tests/test_voted.py fails a shared clock
       follower, a shared hold follower and a second follower on VCC. No hold
       or clock chain node upsets at 100 fC at -40 C or 125 C, on the
       schematic or after extraction (seu_cml_latch_2, doc/cells.md,
       Section 3.3).
   * - DR-23
     - A strike on one copy's isolated VB node flips all copies at 105 fC.
     - moderate
     - About 100 fF of cmim on each copy's VB node.
     - Built in cml_latch_2: a 4 kohm rppd and an 8.2 um square cmim on
       each copy's VB node, and tests/test_voted.py fails a missing cmim or a
       tail on VB. The seu bench strikes vba, vbb and vbc in both directions
       with no upset at 100 fC at -40 C or 125 C, on the schematic and after
       extraction.
   * - DR-24
     - At 125 C a strike on one copy's own clock chain flips all copies at
       47 fC.
     - serious
     - Open in the plan. The voted-latch design measures each remedy at
       125 C.
     - Measured on the schematic by the seu bench (doc/cells.md, Section
       3.4). With equal thirds a strike on a copy's L2 clock node flips all
       copies at 47.5 fC at 125 C. A lighter own third, as Section 9.3 of
       the architecture suggests, gave 42.5 fC. The cell's own third carries
       0.421 mA against 0.294 mA for each of the others, and no node inside
       the cell then upsets at 100 fC at -40 C or 125 C. The clock pins stay
       at 72.5 fC (DR-17).

4. Review of the template as built
----------------------------------

The revised template was drawn on cml_bias and cml_buf_2 and then reviewed
once by a reviewer who had no part in it, with the plan, the specification
and the template's datasheet section, who worked cases with the kit's DRC
deck, ngspice and OpenROAD. Its findings, with those of the template check
and of the drawing itself, are given in Table 4 (TR for template revision).

.. list-table:: Table 4. Findings on the template as built
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - TR-1
     - Metal1 and Metal3 of a rail meet only at the stacks, so a tap on
       Metal1 runs along Metal1 alone, and a Metal1 segment carries 1.0 mA,
       not the 1.8 mA of a shared rail. A 1 mA load of two rows puts 2 mA
       into it.
     - serious
     - Each layer is held to its own width times its limit besides the
       1.8 mA of both, and stacks sit under every 1 mA tap.
     - density.py, test_metal1_segment_limit and
       test_rail_sum_limit_with_a_metal3_tap.
   * - TR-2
     - Stacks at arbitrary places in two flipped rows put cut arrays of
       different cells beside or over each other.
     - serious
     - Every stack is one shape, centred on a site centre and on the rail.
       Three-row layouts of both cells in all four orientations at site
       offsets of 0, 1, 3, 5, 7 and 11 sites are clean in the kit's DRC, and
       two rows shifted by 0.48 um against each other are not (review runs of
       2026-12-20).
     - twinrail/templatecheck.py (stack shape, place and pitch).
   * - TR-3
     - A shape of one cell that touches its rail band beside no stack of
       its own can meet the stack pad of a flipped row (Metal2 at y = 1.0 um
       against a neighbour's pad on site 4).
     - moderate
     - Nothing on Metal2, Metal4, Metal5 or a via layer within 0.24 um of a
       band except over the cell's own stacks.
     - test_shape_beside_a_rail_band and test_shape_beside_its_own_stack.
   * - TR-4
     - A lone cell's TopMetal1 ends at its side edge, and a stack on the
       outermost site leaves 0.33 um of TopMetal1 beside its TopVia1, under
       the 0.42 um of TV1.d.
     - moderate
     - No stack on a cell's outermost sites. A one-site tile holds no stack.
     - test_stack_on_outer_site, test_top_via_edge_limit, and the pending
       rows twinrail:cell:cml_filltap and twinrail:cell:cml_vbcut.
   * - TR-5
     - The edge segment was figured with the cell's own other edge as its
       neighbour, but a mirrored copy puts a right edge against a right
       edge: 0.45 mA beyond the last stack reads 0.90 mA alone and carries
       1.80 mA beside its mirror image.
     - moderate
     - Each side edge takes the worst edge of any drawn cell either way
       round, and an outer stack takes that neighbour's edge too.
     - test_cell_beside_its_mirror_image and
       test_edge_and_outer_stacks_take_the_library_neighbour.
   * - TR-6
     - The span figure counted whole cells, so it never fell below twice a
       cell's current. A voted flip-flop, estimated from the plan at about
       400 um and 31.6 mA, would read 63 mA against 30 mA at any feed pitch.
     - moderate
     - The span takes the stacks within half the feed pitch of a feed
       wherever the feed falls.
     - test_span_of_a_cell_wider_than_half_the_feed_pitch and
       test_span_against_hand_figure.
   * - TR-7
     - The check runs at the CI corners only. With HBT and rppd at bcs a VCC
       stack of cml_buf_2 reached 2.788 mA against 2.8 mA.
     - moderate
     - The follower collectors turn onto their stacks, which brings that
       stack to 2.009 mA at tt_27. On the bcs runs the worst stack is
       2.195 mA.
     - make density in CI at tt_27 and ss_125. The other corners wait for
       the corner sweep, pending row twinrail:datasheets.
   * - TR-8
     - pdngen draws TopMetal2 stripes only in the direction of the kit's
       technology LEF (horizontal), and connecting them to the TopMetal1
       rails fails with PDN-0179. The platform's own TopMetal1 stripes would
       cross the rails of the other net. The platform's track script puts
       Metal2 at 0.42 um, 0.06 to 0.24 um off the pins.
     - moderate
     - The routed block sets TopMetal2 vertical before pdngen and makes its
       tracks from the template (Metal2 at 0.48 um from 0.24 um).
     - Not built: pending row cml:routed.
   * - TR-9
     - The terminal check counts every metal past a terminal's edge as a way
       out, also where it narrows again or leads to a base (the collector of
       QDS and the load tops), and it does not hold the contact bars inside
       the PCells.
     - minor
     - The diode pad now wraps both ends of its collector strip. The rest
       is listed.
     - Pending rows twinrail:density:wires and twinrail:density:contacts.
   * - TR-10
     - The 1 mA output wires of cml_buf_2 were 0.6 um wide on Metal2 and
       Metal3 (1.67 mA/um) with four cuts, the tail's emitter wire left the
       emitter over 0.885 um, and the collector of QD2 in cml_bias was
       reached through 0.24 um of Metal1 (1.36 mA/um).
     - serious
     - Outputs 1.2 um wide with at least six cuts a via, the tail's emitter
       wire as tall as the emitter, and a pad over the collector strip of
       each diode of cml_bias.
     - density.py for the terminals. The output wires beyond the
       terminals stand in twinrail:density:wires.

5. Review of the voted latch design
-----------------------------------

The voted latch was designed on its schematic with a heavier own third than
the architecture suggests (Section 9.3), and the design was then reviewed
once by a reviewer who had no part in it, with the specification, the plan
and the latch's datasheet section, who worked cases with the kit's models
through ``signoff sim`` on the schematic. Its findings are given in Table 5
(VL for voted latch). The cases are the benches held, vbstrike and strikes
of signoff/cml_latch_2.toml. VL-5 was found later, outside that review.

.. list-table:: Table 5. Findings on the voted latch design
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - VL-1
     - Under the kit's mismatch (30 samples, tt and ss, 125 C) a few
       samples lose the vote: 100 fC pulling copy A's L2 clock node up flips
       2 of 30 samples at tt (from 60 fC in one) and 3 of 30 at ss, and
       90 fC pulling qb down flips one. At -40 C none flips on those nodes.
     - serious
     - The own third was made heavier still, 0.421 mA against 0.294 mA
       (variant own_heavy_b, the cell) in place of 0.377 mA against
       0.313 mA (own_heavy, which the review saw). With one copy held wrong
       at 125 C the good copies now settle at 155 mV, against 129 mV. A wider
       loop swing would add margin too, but costs the 30 GHz rate.
     - The strikes bench with --samples 30 at tt_27 and ss_125, 125 C
       (2026-12-20): on own_heavy 100 fC on ca2 flipped samples, on the cell
       every sample holds 100 fC on ca2 pulled up and on qb, Q and ea pulled
       down. The seu bench as a whole has not run under mismatch, which the
       pending row twinrail:latch:mismatch lists.
   * - VL-2
     - 100 fC pulling a copy's isolated VB node down stops that copy's
       tails for about 1 ns behind the 4 kohm and 100 fF network. The copy
       keeps the right sign, so the seu bench counts no upset, but when the
       copy is A, Q and Q_N stay under half their swing for 1.2 ns to
       1.4 ns, against about 0.11 ns for 100 fC on Q itself.
     - serious
     - Q and Q_N are now driven by an output stage voted by all three copies
       (Section 7), so a copy whose tails stop takes one third of the
       stage's current off the output.
     - The vbstrike bench found copy A at 0.7 mV to 1.5 mV at the read time
       and Q under half swing for 1202 ps to 1364 ps on the loop before the
       change (tt_27 and ss_125, -40 C and 125 C). With the voted output
       stage, Q keeps 59% of its static differential at the read time
       (vbstrike, tt_27, 125 C, schematic), and the seu bench, which now
       judges the output pair by half its static differential, holds each
       VB node above 100 fC (doc/cells.md, Section 3.5).
   * - VL-3
     - The clock pins, driven by a 1 mA cml_buf_2, flip the latch at
       72.5 fC at both temperatures.
     - serious
     - DR-17: voted cells are clocked by cml_ckbuf_4.
     - seu_cml_latch_2. After extraction the clock pins hold 100 fC with
       their wiring (DR-17), and the row qcrit_cml_latch_2 is met.
   * - VL-4
     - doc/cells.md gave the plan's tipping point of 68 mV at 125 C, an L2
       follower current of 0.29 mA alone, and a wrong section number.
     - minor
     - Corrected from the held bench: on own_heavy the good copies settle at
       129 mV and tip between 87 mV and 92 mV at 125 C, and on the cell at
       155 mV with a tip below 85 mV. The L2 followers carry 0.29 mA and
       0.35 mA.
     - doc/cells.md, Section 3.
   * - VL-5
     - With the output stage added, a copy's tail fell to 832.6 uA at the
       bias cell's rated load (ss_125, 125 C, 3.42 V).
     - moderate
     - Tail degenerations 7% shorter.
     - The dc bench at the rated load (doc/cells.md, Sections 3.2 and
       4.1).

The reviewer worked on own_heavy, before the own third was made heavier.
It found these sound on the schematic: a copy started wrong
always returns, crossing zero in 10 ps to 15 ps at both corners and
temperatures and in 90 mismatch samples; every headroom figure of Section
2.3 in the transparent and held states; the tail per copy at the bias
cell's full load, lowest 858.8 uA at ss_125, 125 C and 3.42 V; the divider
at 30 GHz at every corner and temperature, with about 3% of margin (31 GHz
at ss_125 and 125 C); and a power-up with the clock low, after which every
copy holds D.

6. Findings on the voted latch as designed
------------------------------------------

The plan's review of the voted latch as designed gave DR-25 to DR-34 (design
review of the library plan, Section 5). Table 6 gives each with what covers
it in the project. The voted flip-flop is designed on its schematic and not
drawn, and what it does not meet stands on the pending list.

.. list-table:: Table 6. Findings on the voted latch as designed
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - No.
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - DR-25
     - Two cml_latch_2 as a divider reach 23.4 GHz at ss_125 and 125 C with
       an estimated wiring, against the 30 GHz row.
     - serious
     - The flip-flop designed with the extracted latch's wiring, and voted
       feedback among its variants.
     - The toggle bench (benches/toggle.sp, twinrail/benches/toggle.py,
       tests/test_toggle.py) on cml_dff_2's schematic with the drawn
       latch's wiring on every net, at both CI corners and -40 C and 125 C,
       for each variant of doc/cells.md, Section 4.3. No variant divides
       30 GHz: the cell gives 11.25 GHz at ss_125 and 125 C, and the best
       variant 14.5 GHz. Pending row cml:spec:toggle_fmax.
   * - DR-26
     - The clock pins hold 72.5 fC from one 1 mA driver.
     - serious
     - cml_ckbuf_4 clocks the voted cells.
     - On the schematic the clock pins still hold 72.5 fC. After extraction
       they hold 100 fC with their 37.3 fF and 45.0 fF of wiring, and the
       row qcrit_cml_latch_2 is met. seu_cml_dff_2 drives the flip-flop's
       clock pins from one cml_buf_2 and lists their cases (doc/cells.md,
       Section 4.4), and the toggle bench clocks it from two cml_buf_2 in
       parallel. Not built: twinrail:cell:cml_ckbuf_4.
   * - DR-27
     - 100 fC on copy A's VB node leaves Q and Q_N 1.2 mV apart at the read
       time, which the sign-only rule passes.
     - serious
     - The output pair is upset below half its static differential.
     - The seu bench judges the output pair by half its static differential
       at the read time and by 5 ps across zero (twinrail/benches/seu.py,
       tests/test_seu.py), and Q and Q_N come from a voted output stage
       (Section 7). The VB nodes' critical charges of every variant tried
       are in doc/cells.md, Section 3.5.
   * - DR-28
     - KLU finds no operating point of a latch driven by two parallel clock
       buffers at -40 C.
     - moderate
     - A failed quiet run is an error; KLU falls back to the default solver.
     - The seu bench stops with an error when a stored state's quiet run
       does not hold it, runs a held state whose KLU operating point fails
       with the default solver, and prints each held state's solver
       (twinrail/benches/seu.py). tests/test_seu.py plants a quiet run that
       does not hold, a KLU failure that falls back, and a state that no
       solver finds, against a scripted ngspice.
   * - DR-29
     - A strike 15 ps before the clock edge holds one copy transparent into
       the hold phase.
     - moderate
     - Clocked strikes in ``make seu-report``.
     - Not built: pending row twinrail:seu. seu_cml_dff_2 strikes the
       flip-flop in both clock levels with the clock held, not while it
       runs.
   * - DR-30
     - The operating point is found again for every strike, two thirds of
       its time.
     - serious
     - Strikes of a state as a train in one transient, with gminfactor=3.
     - The seu bench strikes in trains with gminfactor=3 and a 2 ps step
       (twinrail/benches/seu.py), and prints its strikes, transients and
       time at each temperature. The agreement with single strikes is in
       doc/cells.md, Section 3.3, and the time on 2 cores in doc/budget.md.
   * - DR-31
     - Strikes 500 ps apart strike again before a large strike is read.
     - serious
     - Each strike 50 ps after the previous read time.
     - The next strike of a train starts 50 ps after the read time and never
       sooner than 500 ps after the last strike (tests/test_seu.py, the
       next-strike and train cases). The agreement run compares trains with
       single strikes at the screen charge and at 640 fC and 1.28 pC
       (doc/cells.md, Section 3.3).
   * - DR-32
     - One-to-one slave drive lets Q follow master copy A, and two copies
       2 um apart can both be struck.
     - serious
     - The output pair rule, and every copy's devices in one domain, 10 um
       from the others.
     - twinrail/templatecheck.py holds the drawn cells' domains 10 um apart
       (tests/test_template.py); cml_latch_2's copies stand at least
       23.09 um apart. The seu bench judges the output pair by the rule of
       the plan. cml_dff_2 drives its slave one to one and takes Q from the
       voted output stage, and tests/test_dff.py holds every device of
       copy X, master and slave, to copy X's nets. seu_cml_dff_2 strikes
       every master copy's collectors (doc/cells.md, Section 4.4). Not
       built: the flip-flop's layout, the hardening deck's third rule and
       its fault (twinrail:cell:cml_dff_2, twinrail:hardening,
       twinrail:fault:copy_spacing).
   * - DR-33
     - The demonstrator clocked its voted flip-flops from cml_ckbuf_2.
     - serious
     - cml_ckbuf_4 pairs and a cml_ckbuf_4 for the divider.
     - Not built: pending row twinrail:demonstrator. The clock load of
       cml_ckbuf_4 counts six clock follower chains on each clock pin of a
       cml_dff_2 (doc/cells.md, Section 4), and the pending row
       twinrail:cell:cml_ckbuf_4 names that load.
   * - DR-34
     - A 2 mA cell drawn like cml_buf_2 overloads a VEE stack and a Metal1
       segment.
     - moderate
     - 2 mA cells split the tail into two halves on their own stacks.
     - Not built: pending rows twinrail:cell:cml_buf_4 and
       twinrail:cell:cml_ckbuf_4. ``make density`` holds every drawn cell.

7. Review of the voted output stage
-----------------------------------

The strict output rule of the plan's charge-injection study (Section 9.2)
judges Q and Q_N by half their static differential at the read time and by
5 ps across zero. With Q and Q_N on copy A's collectors, 100 fC pulling copy
A's VB node down left them 1.2 mV apart at the read time, and 100 fC pulling
copy A's L2 clock node up drove them to -505 mV for 146 ps, because copy A
alone goes transparent (tt, 125 C, schematic). Q and Q_N were therefore moved
onto a stage of three pairs of a third each, pair X read from copy X's own
hold followers and biased from copy X's VB node, on one load pair. A reviewer
who had no part in the change worked cases on the schematic with the kit's
models, given the specification, the plan and the change. Its findings are
given in Table 7 (OS for output stage).

.. list-table:: Table 7. Findings on the voted output stage
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - OS-1
     - The stage's tails stood two base-emitter drops below VCC, with no
       diode between the pair and the tail, and ran at VCE 2.18 V at ss,
       125 C and 3.78 V, over the 1.6 V rule, drawing about 20% of their
       current from avalanche.
     - serious
     - A diode-connected npn13G2 between each pair and its tail, as in
       cml_buf_2.
     - The dc bench: the latch's worst VCE is 1.443 V at tt_27, 125 C and
       3.78 V after extraction (doc/cells.md, Section 3.2).
   * - OS-2
     - Two latches as a divide-by-two failed 30 GHz at every corner and
       temperature, and below 20 GHz at ss, 125 C and 3.42 V, because the
       output pairs were driven by the hold followers' 0.11 mA to 0.14 mA.
     - serious
     - Each copy's own hold follower pair, which drives the output pair,
       runs at the data followers' size (rppd 1 um by 22.9 um). The divider
       then divides 24 GHz and fails 26 GHz at ss_125 and 125 C, against
       30 GHz for the loop without the stage. Not recovered: a cml_dff_2
       drives its slave from the master's copies, so one output stage stands
       in its loop, and the rate is that cell's design.
     - The divider bench swept at ss_125 (doc/cells.md, Section 3.5).
       Pending row cml:spec:toggle_fmax.
   * - OS-3
     - 200 fC pushing faa_n up lifted it above VCC and saturated QOAP, and
       Q - Q_N crossed zero for 56 ps while every copy stayed right
       (tt, 125 C); the output critical charge on that node lay between
       150 fC and 200 fC.
     - moderate
     - Mended by the diode of OS-1 and the followers of OS-2 together,
       with which the reviewer saw Q at +289 mV at 200 fC on faa_n.
     - The seu bench strikes faa_n and faa both ways in every run and
       searches it where it is upset or among the most disturbed.
   * - OS-4
     - The change claimed that about two thirds of the swing survive one
       wrong copy, where one third of the stage steers against the other
       two and leaves about one third (95.6 mV of 436 mV with ca2 pushed up
       at 125 C).
     - minor
     - Corrected in doc/cells.md, Section 3. A copy that is still wrong at
       the read time fails the half-differential rule.
     - The seu bench's output pair rule.

The reviewer found these sound on the schematic: the stage's levels and
swing (391 mV to 490 mV) with its output pair's base-collector junction
reversed; 100 fC on every node of copy A's share at tt, 125 C and -40 C,
with no crossing of zero and Q at 59% of its static differential at the read
time for vba pulled down; 100 fC on the stage's own emitter and degeneration
nodes; and that no net of the stage reaches two copies' shares. It did not
run the extracted netlist, copies B and C, the stored 0, the ss corner for
strikes, or clocked strikes.
