.. =============================================================================
.. design_review.rst: plan review findings and what covers them
.. =============================================================================

Design review
=============

The library plan (*twinrail: hardened CML/ECL cells for IHP SG13G2*) was put
through two reviews. The first came before any design work, in three
independent passes that had no part in the plan and that worked their cases
with the kit's ngspice models. Its findings DR-1 to DR-11 are those of the
design review of the library plan (Section 1). The second review read its
cases from the plan and the specification without simulation. Each of its
cases has since been decided by the shortest simulation on the drawn cells,
as Section 2 gives.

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
       the follower's side, a fan-out limit of 16 tails and 1 pF.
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
       3.42 V), taken at the terminals as the plan defines it. The tail's
       intrinsic junction reaches 0.428 V at that point, which stands open as
       twinrail:review:vbc_intrinsic. The worst VCE of a conducting switch is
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
     - ``make lvs-kit`` in CI, which passes on cml_bias and cml_buf_2.
   * - DR-10
     - With every cell listed from the start, the routed check stands pending,
       and a DRC or LVS error in the routed block would not fail CI.
     - moderate
     - The library of the sign-off configuration lists only drawn cells, and
       undrawn cells stand on the pending list.
     - The configuration lists cml_bias and cml_buf_2, whose drc, abutment,
       lvs, pex, lef and original checks pass. Every undrawn cell has its own
       pending row, for example twinrail:cell:cml_latch_2.
   * - DR-11
     - A symmetric latch in hold starts at its metastable point, and the
       divider's ``q <= ~q`` with no initial value stays X.
     - moderate
     - ``.ic`` for each stored state in the dc, toggle and seu benches, and a
       start value for the divider in the configuration and its Verilog.
     - Not built. Pending rows twinrail:cell:cml_latch_2,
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

