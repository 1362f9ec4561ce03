.. ==============================================================
.. design_review.rst  Findings of the design reviews and their cover
.. ==============================================================

=============================
uglift design review findings
=============================

1 Findings
==========

The plan was reviewed before any design work, by reviewers who had only the
requirements and the plan and who reported only faults they could show with a
failing case. The table below keeps each finding, the fix or the reason for
none, and the test, run or pending row that covers it. A finding whose part is
not built yet is covered by its pending row until that part lands.

.. list-table:: Findings of the first review
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - lsup_en_x1 with A = 1 and EN = 0: all three pull-downs conduct, both
       latch nodes fall below 0.41 V and VDDH draws 121 uA to 132 uA at tt.
     - serious
     - A NAND2 of A and EN followed by an inverter drives the two pull-downs,
       so they always take complementary signals. EN's own pull-down stays on
       the complement side.
     - static_lsup_en_x1 and the logic check, pending with
       ``unbuilt:lsup_en_x1``.
   * - 2
     - lsstk with one tap per pair: every node settles a threshold past its
       tap, so lsstk_n2 reaches 1.41 V settled and up to 1.76 V switching, and
       lsstk_n3 fails to switch within 500 ns.
     - serious
     - Pair i takes the taps of its own segment, with separate NMOS and PMOS
       taps a threshold either side of the boundary. lsstk_n2 at 3.3 V cannot
       meet 1.2 V with any taps and stays a measured miss. The ladder fault
       moves to lsstk_n3.
     - the stress benches of lsstk_n2 (``stress_lv_*_lsstk_n2``, ideal
       taps) and of lsstk_n2_col8 (``stress_stack_*_lsstk_n2_col8``, its own
       bias slice, VDDH ramps) in the sign-off runs at k = 10 and k = 20,
       which measure the miss and stand on the pending list with their
       figures; lsstk_n3 and the ladder fault are pending with
       ``unbuilt:lsstk_n3`` and ``unbuilt:fault_ladder_tap``.
   * - 3
     - At tt the supplies equal the ratings, and Miller coupling lifts a node
       above its rail on every edge (kit cells reach 1.32 V and 3.58 V with a
       20 ps edge).
     - serious
     - The limit stays. Stress benches drive inputs through a kit buffer, and
       each stress row names one corner, so the ss rows stand on their own and
       the tt rows are expected on the pending list with measured values.
     - the stress benches (``python -m uglift.benches stress``) in the
       sign-off runs at k = 10 and k = 20. Every tt row misses and stands on
       the pending list with its figure (datasheet, section 8.2).
   * - 4
     - iso_lo_x1 stacked above lsup_x1 with the same rail order puts its VSS
       rail on lsup's VDDL rail along the whole column.
     - serious
     - Iso slices are drawn with the rails swapped and the pins unchanged.
       chan_col8 is signed off as a cell.
     - drc and lvs of chan_col8 in the sign-off runs at k = 10 and k = 20;
       the abutment check of every build, which compares rail nets at the
       shared VDDL edge; ``tests/test_planted.py``, where iso_lo_x1 patched
       to the shifter rail order fails that check.
   * - 5
     - The bias ladder draws 0.22 uA to 0.46 uA, eight switching slices kick
       up to 37 fC onto a tap, a 100 ns VDDH ramp puts 3.02 V across one
       segment, and the lsstk_n2 output drifts below its lowest tap at ss.
     - serious
     - The bias slice has its own row (at most 500 nA), a capacitor sits across
       every segment, each shifter slice decouples its taps, the column bench
       ramps VDDH, a keeper holds the low output, and benches hold each state
       for 10 us.
     - ``bias_lsstk_bias_n2``, ``swing_lsstk_n2`` and
       ``stress_stack_*_lsstk_n2_col8`` (VDDH ramps of 100 ns and 1 us,
       every slice switching) in the sign-off runs at k = 10 and k = 20.
       The tap kick of a switching column is given in the datasheet,
       section 8.5.
   * - 6
     - X = A & EN is symmetric, so A and EN swapped in both schematic and
       generator pass LVS, logic and a re-characterised arcs check.
     - moderate
     - The planted swap is made in the generator alone, so LVS fails. A swap
       in both views is caught by the rebuilt check against the committed
       Liberty.
     - the faults check of the sign-off runs at k = 10 and k = 20, where the
       generator-only fault vddh_merged fails lvs of lsup_x1 in the same way.
       The enable-swap entry itself waits for lsup_en_x1 and is pending with
       ``unbuilt:fault_enable_swap``.
   * - 7
     - A locked signoff/ folder without a pending file is read as an empty
       locked pending list, so every open item of a first layout fails.
     - serious
     - The locked limits file lives in spec/, and signoff/pending is the
       project's own list.
     - the lock check of both sign-off runs.
   * - 8
     - A later fast corner (1.32 V, 3.6 V) would judge every stress row, and
       every device exceeds its rating there at DC.
     - moderate
     - Each stress row names its corner from the start.
     - the locked rows, read by the spec check of both sign-off runs.
   * - 9
     - Latch PMOS at L = 0.45 um with gates that swing to 3.3 V, where the
       process specification asks for 0.50 um.
     - moderate
     - The device-class table gives the lengths for gates above 1.2 V, and the
       generator refuses shorter devices.
     - ``tests/test_generator.py`` (a latch at 0.45 um and a pull-down at
       0.445 um are refused) and the LVS of lsup_x1, whose latch is drawn at
       0.50 um.
   * - 10
     - About 0.5 s a grid point and 7 s of DRC a cell add up to 47 to 59
       minutes of CI on 2 cores, against 60.
     - moderate
     - ``.ci/run`` prints each stage's time with the core count, and the grid
       or the parallelism is changed before the total passes 45 minutes on
       2 cores.
     - the stage table that ``.ci/run`` prints.

2 Second review
===============

A second review of the plan worked two more cases by reasoning, without
simulation. Both hold for the plan.

.. list-table:: Findings of the second review
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - Slices mixed along x: an iso slice beside a shifter slice joins VDDL to
       VSS at the bottom rail, and slices of different heights break the VDDL
       rail. The col8 arrays repeat one cell and chan_col8 stacks vertically,
       so no signed-off array contains the junction.
     - serious
     - All shifter slices share one frame of fixed height and band positions
       (section 3.1 of the datasheet). Iso slices get a variant with the
       shifter rail order for use within a shifter column, and a mixed column
       is signed off as a cell.
     - the shifter frame of the generator; mixed_col, which mixes lsup_x1
       and lsdn_x1 along x, in the sign-off runs at k = 10 and k = 20. No
       iso variant in the shifter rail order is drawn (finding 24).
   * - 12
     - lsstk_n3 holding a state: leakage takes the node between pairs 1 and 2
       towards VP(1), so the pair-2 NMOS approaches 1.2 V, and a 60 mV tap
       error makes it 1.26 V for as long as the state lasts. The tt overshoot
       rows are pending anyway, the ss taps scale down to about 1.15 V, and a
       10 us hold may end before the nodes settle.
     - serious
     - A settled-stress figure from the DC operating point of every held
       input state at tt, with real bias taps, judged against the class
       ratings in its own row.
     - pending with ``unbuilt:settled_stress``.

3 Third review
==============

A third review read the built shifter frame against the cells still to come,
and ran one extracted comparison of lsup_x1 with the kit's sg13g2_LevelUp. Its
cases are taken with the issue of the part they concern.

.. list-table:: Findings of the third review
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - The stacked cells need four per-segment NWells and isolated PWells,
       and the shifter frame leaves one 1.80 um span free of oxide and NWell.
     - serious
     - A stack frame of its own, with no ThickGateOx band, whose height
       follows the well count. Stack columns never mix with shifter slices.
     - drc and lvs of lsstk_n2, lsstk_bias_n2 and lsstk_n2_col8 in the
       sign-off runs at k = 10 and k = 20; the stack frame's table in the
       datasheet, section 3.
   * - 14
     - lsdn's thick input PMOS needs its source and body on VDDL, and the
       only NWell under ThickGateOx was the VDDH band. With its body on VDDH
       its current at ss falls from about 6.65 uA to 2.5 nA.
     - serious
     - The shifter frame defines a ThickGateOx zone in the VDDL band, held
       inside both side edges (datasheet, section 3.1). The first lsdn_x1
       drew its input PMOS there with the body on VDDL. Since finding 19,
       lsdn_x1 has no thick PMOS, and the zone stays in the frame for later
       cells.
     - the sign-off runs of 5acb183 to 6b69c10 (logic of lsdn_x1 at tt and
       ss, lvs with MPH's body on VDDL); now the edge inset check, which
       holds ThickGateOx to the band or the zone (``tests/test_insets.py``),
       and the kit's DRC of lsdn_x1 and mixed_col in the sign-off runs.
   * - 15
     - The frame took a height per cell. A cell 0.42 um taller puts its VDDL
       rail at 10.86 to 11.34 um against 10.44 to 10.92 um, and both pieces
       are VDDL, so a check of nets alone passes.
     - moderate
     - The height belongs to the frame, and ``frame.make`` takes none. The
       abutment check compares the span of each rail and strap across every
       shared edge as well as its net.
     - ``tests/test_planted.py``: lsup_x1 beside a frame 0.42 um taller, from
       ``tests/cases/tall_frame.py``, fails the check, and the same pair at
       the normal height passes; ``tests/test_generator.py`` refuses a
       height argument.
   * - 16
     - ``signoff extract`` does not find the kit's sg13g2_LevelUp through the
       project's configuration, because kit netlists are looked up in the
       standard-cell library only.
     - moderate
     - A small configuration of its own for the comparison bench,
       ``signoff/kit.toml``, naming the IO library's GDS and CDL for that
       cell. It is read by ``signoff extract`` alone.
     - ``python -m uglift.characterise.compare --k 10``, in which
       ``signoff extract signoff/kit.toml sg13g2_LevelUp`` matches the cell
       to its CDL. Its figures are in the comparison with the kit's cells.
   * - 17
     - On a machine without uv, ``make`` stopped with "uv not found", and the
       set-up took four commands.
     - moderate
     - ``make`` installs uv into ``.tools`` when none runs, so the set-up is
       ``make env`` and ``make test``.
     - ``.ci/run`` on a clean clone with an empty HOME, and ``make env`` in a
       clean clone with uv absent from PATH.

The stress benches, once built, showed three cases at ss. They were run on the
extracted netlists at k = 10 and k = 20, and changes were tried on edited
copies of the k = 10 netlists through the same bench.

.. list-table:: Findings of the stress benches
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - lsup_x1, A rising: an falls in about 30 ps and MN2 releases q, whose
       charge drives it to -0.364 V at ss (-0.424 V at tt) before MP2 turns
       on, so MP2 sees \|Vds\| 3.364 V at ss.
     - serious
     - The pull-downs are driven at their sources, with their gates on VDDL
       (MN1 from an, MN2 from A), so no gate moves on an input edge. MNI is
       widened to 1.0 um and a thin NMOS capacitor of 1.0 um / 0.5 um loads
       an. Thirty-three candidates on edited netlists, and the drawn cell, are
       given in Latch dip of lsup_x1, sections 2 and 4. q now stays within 35 mV of VSS, and
       MP2's figure at ss is 3.039 V.
     - stress_hv_ss_lsup_x1 and stress_lv_ss_lsup_x1 in the sign-off runs at
       k = 10 and k = 20; ``python study/lsup_dip.py`` on the extraction of
       commit 826b157 for the candidates.
   * - 19
     - lsdn_x1, A switching 3.0 V at ss: the thick input inverter couples the
       edge into an, which reaches -0.474 V, so the thin output PMOS sees
       \|Vgs\| 1.554 V.
     - serious
     - A and its edge reach only thick oxide, the gate of MNH and the source
       of the pass device MNP, whose gate stays on VDDL. They set and reset a
       thin cross-coupled latch on an and b, which holds an in both states.
       MPH is removed, and A runs inside the thick row, clear of an and b.
       Eighty-one candidates on edited netlists are given in Input kick of
       lsdn_x1, section 2.
     - stress_lv_ss_lsdn_x1 and stress_hv_ss_lsdn_x1 in the sign-off runs at
       k = 10 and k = 20; ``python study/lsdn_kick.py`` on the extraction of
       commit 6b69c10 for the candidates; ``tests/test_connect.py`` holds A's
       wiring clear of an and b.
   * - 20
     - iso_lo_x1, A falling with ISO high: the NAND's inner node ns floats
       and is kicked to -0.187 V at ss, so MNB sees \|Vds\| 1.267 V.
     - serious
     - A thin NMOS capacitor MNC (now 0.74 um / 0.5 um, finding 26, with
       a thin PMOS capacitor MPC under it, finding 30) holds ns, and A
       runs on a track of its own, away from ns, in the iso frame.
       Swapping the stack moves the kick to the ISO edge. Sixteen
       candidates on edited netlists are given in Inner-node kick of
       iso_lo_x1, section 2.
     - stress_lv_ss_iso_lo_x1 in the sign-off runs at k = 10 and k = 20;
       ``python study/iso_kick.py`` on the extraction of commit 495bece for
       the candidates; the clamped state of static_iso_lo_x1.

4 Review of the array set and the CI budget
===========================================

After the first three cells and four arrays were built and measured, a review
of the plan recomputed the CI budget from a clean 2-core run. Its findings on
the iso frame and the mixed column are taken with the issues of those parts.

.. list-table:: Findings of the fourth review
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - A clean 2-core run of 5acb183 took 32 minutes, most of it in the logic
       and arcs checks of the arrays. Scaled to the release set of cells and
       arrays it comes to about 50 minutes, over the 45-minute line.
     - serious
     - lsup_x1_col8 and iso_lo_x1_col8, whose junctions chan_col8 already
       holds, leave the signed-off set. Every build still assembles them and
       checks their abutment. No check, cell or pitch is left out, and each
       landing gives its 2-core figure.
     - the stage table of ``.ci/run`` on 2 cores, and the row
       ``budget:ci_two_cores`` while the figure is above 45 minutes;
       ``tests/test_column.py`` holds the signed-off set to the sign-off
       configuration.
   * - 22
     - Slices abut without mirroring, so A beside B and B beside A are two
       junctions. The assembler placed exactly eight slices, and a column
       that shows every ordered junction of three cells needs ten.
     - serious
     - The assembler takes rows of any length. A mixed column holds both
       core shifters in both orders, and the generator checks every
       shifter-frame cell's edge insets against the frame's, so a release
       cell abuts every other.
     - the generator's edge inset check, run on every shifter and iso cell
       at every pitch, with ``tests/test_insets.py`` and the planted
       ``tests/cases/activ_inside_inset.py`` in ``tests/test_planted.py``;
       mixed_col, signed off as a cell in the sign-off runs at k = 10 and
       k = 20 (drc, lvs, logic and arcs); ``tests/test_column.py`` refuses an
       empty row, rows of unequal length, a slice of another frame and two
       outputs meeting, and builds columns from channel maps.
   * - 23
     - An iso_lo_x1 over an lsdn_x1 joins two outputs on one track. Rails,
       wells and Metal2 spans all match, so the geometry test passed, and
       the assembler made one net of the two pins.
     - serious
     - Across a top or bottom edge the geometry test reads each meeting pin's
       direction from the slices' LEF and passes only an output against an
       input. A down channel takes a feed-through slice in the iso row.
     - ``tests/test_planted.py``: iso_lo_x1 over lsdn_x1 from
       ``tests/cases/iso_over_lsdn.py`` fails, iso_lo_x1 over lsup_x1
       passes, and an input over an input fails; iso_feed over lsdn_x1
       passes and over lsup_x1 fails; the check runs on every array of every
       build, and mixed_col puts iso_feed over each lsdn_x1 in the sign-off
       runs.
   * - 24
     - An iso slice in a shifter row keeps X at the bottom edge, where the
       3.3 V drivers are, and drives them with 1.08 V at ss.
     - moderate
     - No iso cell is drawn in the shifter frame. The iso frame is 3.78 um
       high with VDDL at the bottom, and a channel clamped inside a shifter
       row takes lsup_en_x1 with EN driven from the complement of ISO.
     - ``tests/test_column.py``: a row of lsup_x1 or lsdn_x1 beside
       iso_lo_x1 is refused; lsup_en_x1 stands as ``unbuilt:lsup_en_x1``.

The stacked cells, once drawn, showed one more case.

.. list-table:: Findings of the stacked cells
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - Each pair device of lsstk in a well tied to its own source cannot be
       drawn at the dense pitch. The same isolated PWell sits at the same y
       in every slice, so two neighbours' nBuLay regions face each other
       across 4.80 um less their width. That width is at least 2.48 um plus
       the Activ (nmosi.b), which leaves under 2.3 um where NBL.c asks for
       3.2 um between nBuLay of different nets, and nBuLay that touches
       joins the bodies of neighbouring channels.
     - serious
     - The wells are shared by every slice of a column, one band per
       segment, each tied to a tap of its segment: the isolated PWell of MN2
       to VN1 and the NWell of MP1, which rings it, to VP2. The bodies sit
       within a junction's forward drop of their sources, and the stress
       benches report \|Vgb\| with the other quantities.
     - drc and lvs of lsstk_n2 and lsstk_n2_col8, and the stress rows of
       lsstk_n2, in the sign-off runs at k = 10 and k = 20.

5 Findings on device stress
===========================

.. list-table:: Findings on device stress
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - iso_lo_x1 at ss, A from a 0.02 ns ramp: MNB \|Vds\| 1.202 V.
     - moderate
     - Three input sources per bench; MNC 0.74 um wide, MNI 0.5 um.
     - stress_lv_ss_iso_lo_x1 at k = 10 and 20.
   * - 27
     - lsstk_n2 at tt, any held state: the pair-1 NMOS holds VN1 between
       its gate and the node that the input NMOS pulls to VSS.
     - serious
     - None yet.
     - ``unbuilt:settled_stress``.
   * - 30
     - iso_lo_x1 at ss, ISO released 20 ns after A falls under the clamp:
       MNB \|Vds\| 1.264 V.
     - moderate
     - The bench releases the clamp 20 ns and 200 ns after A falls; MPC,
       1.12 um / 0.5 um from ns to VDDL, under MNC.
     - stress_lv_ss_iso_lo_x1 at k = 10 and 20.
