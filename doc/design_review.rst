=============
Design review
=============

1. Scope
========

The architecture of Chelvo went through one design review before any design
work began. Its design points for the cells of order 3 and its two macros went
through a second one when they were added, and its mapping basis and platform
folder a third. Every finding is listed with its failing case, its severity,
the fix that was made (or the reason why none was needed) and the test or run
that covers it. Sections 2, 3 and 7 hold the three reviews. Sections 4 and 8
hold the findings of two trials of the library as a user would make it,
section 5 those found while the first logic cells were drawn, section 6
those of the first characterisation, section 9 those of the routed block
and the reports on contacts and spacings, section 10 those of the LVS study,
and section 11 those of the audit's comparison checks.

Where a row has no cover yet, it names the later step that brings the test and
the key of its row in ``signoff/pending``. The later steps are named by the
titles of their issues, or by their pending rows where no issue is filed yet.

Every figure names the run that made it. The figures of sections 2, 3 and 7
come from the reviewers' hand calculations and small runs, which were made
outside the project and are recorded in the design review of the
architecture. No command or commit of this project made them. Runs of this
project are named by their command, the commit they ran on and their date.

2. Findings
===========

The findings of the design review and their cover are given in the table
below.

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 26 25 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Pending
   * - DR-1
     - The block LVS compared the routed layout, with its inserted taps, fill
       and supply labels, against the netlist written before placement, which
       contains none of them. Netgen reports unequal instance counts on a clean
       block, and the only way to pass would be to ignore tap and fill, which
       the audit forbids.
     - high
     - ``pnr.tcl`` runs ``write_verilog -include_pwr_gnd`` after routing, and
       the LVS study takes that netlist as its source side. The audit also
       compares the instance count of every cell master.
     - ``make lvs-block`` compares the routed GDS with ``final.v`` and
       ``python3 -m chelvo.lvs audit`` passes it (139 instances of 6 masters
       on each side, ``doc/reports/lvs_audit.txt``, compared by
       ``rebuilt``). A source with one tap instance removed fails the audit
       (``test_tap_dropped_from_source_fails`` in ``tests/test_lvs.py``).
     - none
   * - DR-2
     - Magic leaves cells without devices out of a hierarchical extraction,
       and a tap labelled both VPB and VPWR extracts with two merged ports
       where a kit-style schematic has four. The audit rule for a subcircuit
       that is empty or missing on one side would then fire on every clean
       run.
     - high
     - ``tap_1`` has only VGND and VPWR and ties its wells inside. The audit
       rule reads "empty or missing on one side only, or unequal port counts".
       A cell without devices is extracted alone and must be empty, with
       exactly the ports of its schematic.
     - ``test_tap_with_unequal_port_counts_fails``,
       ``test_fill_missing_on_one_side_fails`` and
       ``test_clean_case_passes`` (both sides empty with equal ports) in
       ``tests/test_lvs.py``, and
       ``test_device_less_cell_alone_is_an_empty_subcircuit_with_the_schematic_ports``
       in ``tests/test_lvs_flow.py``. The rule was narrowed further by LV-1.
     - none
   * - DR-3
     - No step placed ``decap_4``, so ``routed`` would fail once the cell is in
       the library, and the block would hold no decap to show that the
       project's netgen setup keeps decaps. ``conb_1`` had no use in the block
       either.
     - high
     - ``filler_placement`` takes ``decap_4`` ahead of ``fill_1``. The
       behavioural model of the block has constant outputs, so ``conb_1`` is
       used. The block generator's test requires every row cell, with at least
       four decaps.
     - In part. ``test_every_logic_row_cell_four_times`` in
       ``tests/test_block.py`` requires every library cell with a function
       four times in the block's netlist. ``flow/pnr.tcl`` stops when fewer
       than four decaps are placed (``test_pnr_counts_the_decaps`` and
       ``test_pnr_stops_on_fewer_than_four_decaps`` in
       ``tests/test_block_flow.py``), and ``make block`` on commit 1f33d23
       placed 45. The constant outputs come with ``conb_1`` in the cells of
       order 3.
     - ``chelvo:goals:chelvo_sc__conb_1.area_um2``
   * - DR-4
     - A one-site ``fill_1`` or ``tap_1`` has room for one rail mcon only
       (0.17 + 0.19 + 0.17 um is more than the 0.48 um site), and
       ``poly_contact`` allowed one licon. The redundancy check therefore
       failed clean cells, and its own fault could never pass on a clean copy.
     - high
     - Rails are judged in a row of three abutted copies of the cell. A single
       cut fails unless the check shows from the shapes that two cuts do not
       fit, and the report lists every fallback.
     - ``test_fill_1_in_a_row_passes``,
       ``test_fill_1_alone_shows_rails_as_fallbacks``,
       ``test_stack_with_one_via_fails`` and ``test_clean_library_passes``
       in ``tests/test_redundancy.py``; the fault ``single_cut`` in
       ``faults`` of ``signoff run`` (``make test`` on commit 67d9525 (2026-12-20)).
     - none
   * - DR-5
     - The generators wrote straight into the committed ``lef/``, ``lib/``
       and ``verilog/``, so ``rebuilt`` compared each file with itself and a
       stale view was never flagged. The Verilog was also made from the
       Liberty just rebuilt, where a drift of 0.5 ps can move a rounded delay.
     - high
     - Every maker writes under ``build/``, and ``make views`` refreshes the
       committed folders. ``[[rebuilt]]`` pairs each committed folder with its
       built one. The Verilog writer reads its delays from the committed
       ``lib/``.
     - ``rebuilt`` in ``signoff run signoff/chelvo.toml``, whose three
       ``[[rebuilt]]`` entries pair ``lef/``, ``lib/`` and ``verilog/`` with
       ``build/lef``, ``build/lib`` and ``build/verilog``. The Verilog writer
       reads its delays from ``lib/chelvo_sc__tt_025C_1v80.lib``, and
       ``make verilog`` names that file. ``rebuilt`` passed 14 of 14 items in
       ``make test`` at commit cad1751 on 2026-12-20.
     - none
   * - DR-6
     - The locked finger rows compared four fingers of 1.0 um with one device
       of 4.0 um. The models are binned by width, so the ratio ran from 0.87 to
       1.34 over the corners with no layout fault at all, and a removed contact
       would not move it under C-only extraction.
     - high
     - The rows compare shared-diffusion fingers with the same fingers drawn
       apart, extracted with ``parasitics = "rc"``, and keep the bound of 0.95
       to 1.05. The locked limits file was changed to match.
     - Not yet covered. The spec rows ``nfet_fingers_ion`` and
       ``pfet_fingers_ion`` in ``signoff run`` of the primitives, and a fault
       with one finger left unconnected, come with "Comparison with
       sky130_fd_sc_hd and the primitive test structures".
     - ``plan:primitives_structures``
   * - DR-7
     - At ff and tt the off-state leakage lies below the default gmin of
       ngspice (1e-12 S). The kit's ``inv_1`` at ff reads 1.96 pA with A low
       against 0.013 pA with gmin at 1e-17, so the leakage figures measure the
       simulator. A gmin that differs between the characteriser and ``arcs``
       moves them by up to 149 times.
     - medium
     - Both configurations set gmin in ``[spice] options`` to the lowest value
       that converges at every corner. The characteriser and the benches read
       it from there.
     - gmin is 1e-18 S in ``[spice] options`` of ``signoff/chelvo.toml``
       (CH-3), and the characteriser and ``signoff``'s ``arcs`` read it there.
       On every build the characteriser runs each leakage state again at
       gmin/10 and refuses a figure that moves by 1 % or more. The fault
       ``gmin_high`` (gmin 1e-16 S) must make it refuse, in ``faults`` of
       ``signoff run``.
     - none
   * - DR-8
     - The technology LEF of ``sky130_fd_sc_hs`` has no ``nwell`` or
       ``pwell`` layer, so OpenROAD drops the VPB and VNB pins of a kit-style
       cell LEF (``ODB-0176``).
     - low
     - The block flow writes a technology LEF at run time under
       ``build/block/``, with the two MASTERSLICE layers added.
     - ``test_tech_lef_adds_the_two_wells_and_keeps_every_line``,
       ``test_tech_lef_is_read_by_openroad_with_the_body_pins`` and
       ``test_pnr_stops_on_odb_0176`` in ``tests/test_block_flow.py``.
       ``flow/pnr.tcl`` stops on ``ODB-0176`` in its own log, and ``make
       block`` passed (``make test`` on commit 67d9525 (2026-12-20)).
     - none
   * - DR-9
     - The CI budget left out the seven fault replays (about 13 min). Loading
       ``sky130.lib.spice`` whole costs 9 s a process, and this ngspice build
       runs two threads unless told otherwise.
     - low
     - The budget has a line for the fault replays (50 min in all). Decks
       include only the FET files, and ``.spiceinit`` sets one thread. Faults
       on the schematic side replay netgen on the clean extraction.
     - In part. The characteriser's decks include only the FET, resistor and
       capacitor parameter files and the global and FET model files of
       ``libs.tech/combined``, and each run folder holds a ``.spiceinit``
       with ``set num_threads=1`` (``chelvo/characterise/decks.py`` and
       ``run.py``). CI runs at every landing, and each closing note gives its
       time. The four faults of the LVS study on the schematic side, the
       setup and the extraction script rerun only netgen, or Magic and
       netgen, on the copied build (``test_make_reruns_netgen_only_after_a_source_side_change``
       and the other make tests in ``tests/test_lvs_flow.py``). The
       datasheet that records the CI time is not written yet.
     - ``plan:comparison``
   * - DR-10
     - With every width of the kit's ``inv_1`` scaled by one factor, the 0.85
       delay stretch needs 1.4 times the widths, which breaks the binding
       energy and capacitance rows. The 1.10 energy stretch is exceeded even
       at equal widths.
     - low
     - None. Stretch rows gate nothing, and the delay stretch is approached by
       rebalancing the pfet rather than by uniform scaling (the kit's
       ``inv_1`` rises in 137 ps and falls in 79 ps at 100 ps and 10 fF).
     - Not yet covered. The stretch rows of the comparison benches come with
       "Comparison with sky130_fd_sc_hd and the primitive test structures".
     - ``plan:comparison``
   * - DR-11
     - At tt and ff the off current of ``pfet_01v8_hvt`` hardly depends on
       width, so in practice the leakage row binds only at ss.
     - low
     - None to the limit. The datasheet states where the row binds, once gmin
       is fixed as in DR-7.
     - Not yet covered. The comparison benches come with "Comparison with
       sky130_fd_sc_hd and the primitive test structures".
     - ``plan:comparison``
   * - DR-12
     - ``tapcell -distance 14`` in a checkerboard leaves up to 14.4 um between
       a cell and its tap, so the statement that they are at most 14 um apart
       was not accurate.
     - low
     - The architecture states the rule that holds (LU.2 and LU.3, below
       15 um).
     - ``routed`` in ``signoff run``, which passed DRC on the routed block
       (``make test`` on commit 67d9525 (2026-12-20)). In that block the five taps stand in one column at x =
       20.64 um of a core from 6.72 um to 34.08 um, in the even rows and the
       top row. Worked by hand from its DEF, no diffusion lies more than
       13.92 um across and one row (3.33 um) up or down from a tap of its
       well, 14.3 um in all. No project check computes that distance.
     - none

3. Order-3 design points and macros
===================================

The findings of the review of the order-3 design points and the two macros
are given in the table below. None of these parts is built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 26 25 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Pending
   * - DR-13
     - Characterising a macro arc by arc cannot finish. The incrementer has
       169 arcs and about 1.3 million pairs of arc and sensitising side state
       (65,536 states for A[15] to S[15] alone). Even one state an arc gives
       34,398 transients at three corners, about 14 hours on 2 cores.
     - high
     - The macros are signed off as blocks (kind ``block``) and timed by STA
       on the cells' Liberty with extracted parasitics. The worst path of
       each macro is simulated once a corner in ngspice by its own bench and
       must lie within 10 % of STA.
     - Not yet covered. The worst-path bench of each macro and ``timing`` in
       the macros' ``signoff run`` come with the macros.
     - ``plan:macro:incrementer_16_worst_path``,
       ``plan:macro:priority_16_worst_path``,
       ``plan:macro:incrementer_16_signoff``,
       ``plan:macro:priority_16_signoff``
   * - DR-14
     - The CI budget had no line for the macros. ``arcs`` on the macros
       alone would need 1,404 transients (35 min on 2 cores) beside the 50 min
       already planned, and the comparison with the same RTL on
       ``sky130_fd_sc_hd`` adds two more place-and-route runs.
     - high
     - With DR-13 no macro arc is simulated again. The architecture adds
       lines for the macros, measured at their first landing, and the total
       must stay under 60 min without dropping a check. The comparison with
       the kit is a make target of its own, outside CI, with a committed
       report that names its run.
     - Not yet covered. The CI time of the first landing of the macros is
       recorded then.
     - ``plan:macro:ripple_incrementer``,
       ``plan:macro:priority_encoder``, ``plan:macro:comparison``
   * - DR-15
     - The macro schematic was to be the generator's netlist, which has no
       tap, fill or decap. At 50 % utilisation about 30 decaps (60
       transistors) would lie in the layout only, so LVS fails, or passes only
       by dropping decaps.
     - high
     - As blocks, the macros are compared by ``signoff`` with its own final
       netlist written from the routed database, taps, decaps and fill
       included, and the audit of the LVS study runs on them too.
     - Not yet covered. ``lvs`` in the macros' ``signoff run`` and the audit
       on each macro come with the macros. The audit itself runs on the
       routed block (DR-1).
     - ``plan:macro:incrementer_16_signoff``,
       ``plan:macro:priority_16_signoff``
   * - DR-16
     - ``o21ai_1`` with series pfets twice as wide as those of ``inv_1``
       (2.4 um each) needs two fingers per device and five gates in the pfet
       row, 2.53 um at minimum rules against 2.40 um for 5 sites. The pfet row
       holds at most about 1.41 um of width (n-well edge 1.605 um plus 0.18 um
       to 3.33 um, less half of 0.27 um).
     - medium
     - Each series pfet is one finger as wide as the row allows. The delay
       bound is the locked comparison row with the kit's ``o21ai_1``.
     - Not yet covered. The area goal and the comparison rows of
       ``o21ai_1`` come with the cells of order 3.
     - ``chelvo:goals:chelvo_sc__o21ai_1.area_um2``,
       ``chelvo:spec:o21ai_1_delay``
   * - DR-17
     - A stated bench for ``conb_1`` in place of ``logic`` and ``arcs`` would
       pass a Liberty and Verilog model that both say HI = 0 while the
       transistors drive HI = 1.
     - medium
     - ``conb_1`` stays under ``logic`` at the typical and slow corners. A
       start-up bench adds a specification row: HI/VDD at least 0.95 and
       LO/VDD at most 0.05 under 10 uA, after a supply ramp at each corner.
     - Not yet covered. ``logic`` for ``conb_1`` and the start-up row come
       with the cells of order 3.
     - ``chelvo:goals:chelvo_sc__conb_1.area_um2``,
       ``chelvo:spec:conb_1_startup_hi``, ``chelvo:spec:conb_1_startup_lo``

4. First user trial
===================

After the first landing the library was tried as a new user would try it: a
clean clone and ``.ci/run`` with an empty HOME, the cells opened in KLayout,
and ``chelvo_sc__inv_1`` placed and routed in a block of 60 instances by
OpenROAD outside the project. The findings are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 26 25 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Pending
   * - UT-1
     - ``joined = ["VGND", "VPWR"]`` told ``lvs`` to take each rail in
       labelled pieces as joined by the level above. Every cell has one
       continuous rail, so the key could only hide a broken rail. A probe
       with the VGND rail of ``inv_1`` cut in two (``signoff run
       signoff/chelvo.toml --only lvs`` on a copy of the project, on
       2026-12-20, in the work that landed as commit 5560558) showed that
       ``lvs`` passes the cut when both pieces carry a VGND label, with or
       without the key, and fails it when one piece is unlabelled, with or
       without the key.
     - medium
     - The key is removed. The cut rail was then held by an own test of both
       rails on met1 and li1 and a ``tool:`` row, until UT-4 showed that
       ``signoff``'s ``lef`` check refuses it.
     - Superseded by UT-4.
     - none
   * - UT-2
     - The Y pin of ``inv_1`` covered all seven met1 tracks between the
       rails, so no met1 wire could cross the cell. The detailed router
       needed four passes, and every short of the first three lay across Y.
     - high
     - The drains of ``inv_1`` are joined in li1, and Y is a met1 pin over
       tracks 3 and 4, as A is. Every signal pin of every cell must reach at
       least two tracks with a via and block at most three, and
       ``python -m chelvo build`` prints the free tracks of each cell.
     - ``test_pins_span_two_or_three_tracks`` and
       ``test_inverter_leaves_five_tracks`` in ``tests/test_primitives.py``.
       A probe outside the project on 2026-12-20, with the LEFs of commit
       5560558 against those of commit 37582cd (60 instances of ``inv_1`` in
       chains and fan-outs, OpenROAD with router seed 42 on 2 threads; its
       scripts are not in the project), routed in one
       detailed-route pass with no violation, where the former LEF on the
       same netlist needed four passes (6, 4, 3 and 0 violations), every
       short across a Y pin. The project's own block routed with no
       violation after four passes (17, 7, 6 and 0), in ``taskset -c 0,1
       make block`` on commit 96405d3 (2026-12-20).
     - none
   * - UT-3
     - The LEF abstracts carried no antenna figures, so OpenROAD's antenna
       check and repair had nothing to work with.
     - medium
     - The LEF writer traces each signal pin through met1, mcon, li1 and
       licon1 in the GDS and writes ``ANTENNAGATEAREA`` (poly over
       diffusion) and ``ANTENNADIFFAREA`` (source and drain diffusion) of its
       net. An input that reaches no gate and an output that reaches no
       diffusion are refused.
     - The antenna test of ``tests/test_lef.py`` compares ``inv_1`` with a
       hand calculation from its drawn sizes, and ``rebuilt`` compares the
       committed LEFs with those just built. In the probe of UT-2, outside
       the project, OpenROAD read 0.2775 um2 on A and 0.52725 um2 on Y from
       the LEF of commit 5560558, and ``check_antennas`` found no violation.
     - none

5. Drawing the first logic cells
================================

The findings below were met while ``maj3_1``, ``a21oi_1``, ``fill_1`` and
their Magic views were drawn and judged by ``signoff run signoff/chelvo.toml``.
Each failing case is what a check or a drawing attempt showed. The markers come
from ``drc`` and ``abutment`` in ``signoff run signoff/chelvo.toml`` on the
working copies before commits 4eedd86 (``a21oi_1``, ``fill_1``) and 5a3b12b
(``maj3_1``) on 2026-12-20, and the lengths from the generator's own
arithmetic on the rule table in the same work. Those working copies are not
kept.

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 26 25 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Pending
   * - LC-1
     - ``abutment`` placed ``a21oi_1`` and ``inv_1`` in two rows that share
       the VPWR rail, with ``fill_1`` between them. The hvtp of the two rows
       met across the shared rail over less than 0.38 um, and KLayout
       reported hvtp.1 and hvtp.2. A cell without hvtp next to cells with it
       makes such necks in any mix of rows.
     - high
     - Every cell carries hvtp over its whole top band, taps and fillers too,
       as the kit's cells do, so the layer is one shape along a row and
       across a shared rail.
     - ``abutment`` in ``signoff run``, and
       ``test_threshold_band_through_every_cell`` in
       ``tests/test_primitives.py``.
     - none
   * - LC-2
     - The pull-up of ``a21oi_1`` has four contacted columns. With the
       preferred licon-to-gate spacing they need 1.66 um, and four sites
       leave 1.56 um inside the hvtp margins. At the resulting gate pitch of
       0.43 um, poly pads on neighbouring gates come 0.16 um apart, and no
       li1 lane for Y fits between two pads.
     - medium
     - The pull-up columns and the Y column of the pull-down take the rule
       table's least licon-to-gate spacing (0.055 um). A2's pad lies left of
       its gate and B1's right of its own, and A2's gate steps 0.02 um left
       between the devices, widened at each step so that the poly keeps
       0.15 um across the offset. Y crosses the contact row on one lane of
       minimum li1 between A1 and B1.
     - ``drc``, ``lvs`` and ``abutment`` in ``signoff run``; the tests of
       least column lengths in ``tests/test_primitives.py``.
       ``doc/reports/spacing.txt`` lists 17 licon-to-gate pairs of
       ``a21oi_1`` at 0.055 um (licon.11), and ``rebuilt`` keeps it equal to
       the report that ``make reports`` builds.
     - none
   * - LC-3
     - The internal pull-up node of ``a21oi_1`` lies on the two columns on
       either side of the VPWR column. Joined in li1 under that column, it
       leaves no room for the Y jog and B1's pin stack in the 0.6 um left
       between the contact row and the pull-up.
     - medium
     - The node was joined in met1 above the pull-up, over tracks 6 and 7,
       with two mcons on each column, and only track 5 crossed the cell. UT-8
       later found room for the join in li1 under the VPWR column.
     - Superseded by UT-8.
     - none
   * - LC-4
     - The three gate contacts of ``a21oi_1`` hold one licon each. Two licons
       need 0.51 um along a pad, and the pads sit between gates 0.43 um
       apart.
     - low
     - Recorded as fallbacks by ``poly_contact`` and printed by the build.
       The test of built cells lists the fallbacks each cell is drawn with,
       so a new one fails it.
     - ``test_built_cell_fallbacks`` in ``tests/test_primitives.py``.
       ``python3 -m chelvo.redundancy`` recomputes from the shapes that two
       licons do not fit on each of the three pads, and
       ``doc/reports/redundancy.txt`` lists each with its room.
     - none
   * - LC-5
     - The GDS carries text labels and no pin shapes, so a ``.mag`` read
       from it has labels but no ports, and Magic writes nsdm, psdm and hvtp
       back from its own rules, which differ from the drawn layers.
     - medium
     - ``flow/magic/write_mag.tcl`` reads the GDS with mask hints kept and
       turns the labels into ports in the order of the cell's schematic,
       failing on a pin without a label or a label without a pin.
     - ``tests/test_magic.py`` extracts the GDS and the ``.mag`` of every
       cell and requires equal netlists and the library's pin order. Both
       sides are read by Magic's own GDS reader, so the test does not catch
       a fault in that reader.
     - none
   * - LC-6
     - With ``maj3_1`` in the library, ``abutment`` placed two ``tap_1`` on
       either side of a shared VGND rail, one site apart. Each tap's psdm ran
       to the rail and to both sides of the cell, so the two taps' psdm and
       their neighbours' nsdm met corner to corner, and KLayout reported
       nsdm.1, nsdm.2, psdm.1 and psdm.2. ``tapcell`` places taps in such a
       checkerboard in a real block.
     - high
     - Every cell's nsdm reaches 0.19 um past VGND and its psdm 0.19 um past
       VPWR, half the implant width, as the kit's cells do. ``tap_1`` has the
       same strips along its rails, with its own psdm and nsdm between them,
       so every cell meets the next row with nsdm on VGND and psdm on VPWR.
     - ``abutment`` in ``signoff run``, whose array holds the diagonal pair
       of taps (at x = 4.80 um, y = 26.64 um of its placed cells).
     - none
   * - LC-7
     - The mirror form of ``maj3_1`` (ten devices, C next to Z), which was
       fastest at schematic level, could not be laid out in eight sites
       without a met1 jumper: its Z column lies between the two A gates and
       between the two B gates, so both input links cross Z in li1.
     - low
     - ``maj3_1`` uses three series pairs (twelve first-stage devices), with Z
       drawn as a U of li1 around the input wiring. An ngspice run on Magic
       extractions of this cell and of ``sky130_fd_sc_hd__maj3_1`` at tt with
       100 ps edges and 10 fF gave a worst delay of 353 ps against 392 ps and
       a mean input charge about 1.20 times the kit's, with A alone at about
       1.46 times because its link runs beside Z. This run was made outside
       the project on 2026-12-20, on Magic extractions of the layout of
       commit 5a3b12b, and is not repeated in CI.
     - The comparison bench ``compare_maj3_1`` comes with "Comparison with
       sky130_fd_sc_hd and the primitive test structures".
     - ``chelvo:spec:maj3_1_delay``, ``chelvo:spec:maj3_1_cap``

6. Characterisation
===================

The findings below were met while ``chelvo.characterise`` was first run on
``inv_1``, ``maj3_1`` and ``a21oi_1`` at the three corners, and its Liberty
was judged by ``signoff run signoff/chelvo.toml``. The sweep figures of CH-3
come from ``python3 -m chelvo.characterise.gmin`` at commit 398d0e9 on
2026-12-20, which gave the figures of the first sweep again. The other figures
come from runs of ``python3 -m chelvo.characterise`` and of ``signoff run
signoff/chelvo.toml`` on the working copies before commit 7a24332 on the same
day. Those working copies are not kept, so these runs cannot be repeated on a
commit.

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 26 25 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Pending
   * - CH-1
     - The first decks ran the rising and the falling edge of each grid point
       in one transient. ``arcs`` found the rising delay of ``a21oi_1`` from
       A1 and A2 up to 4.9 % below its own (99.4 ps against 104.3 ps at tt,
       10 ps and 2.47 fF). The pull-up node between the A pfets and the B1
       pfet keeps part of its charge from the falling edge before, so the
       rise that follows is faster than one from rest.
     - medium
     - Each edge is simulated from the operating point of the state before
       it, in a transient of its own. The largest difference that ``arcs``
       then reported was 1.0 % (a slew of ``inv_1`` at ff), in ``signoff
       run signoff/chelvo.toml`` at commit 7a24332.
     - ``arcs`` in ``signoff run``, and the hand-written deck of
       ``benches/`` in ``tests/test_benches.py``
     - none
   * - CH-2
     - The static power that the energy leaves out was read at the ends of
       each window, where a 60 fF load was still within 1 % of its rail but
       drew a few microamperes. ``inv_1``'s internal energies then moved by
       up to 30 fJ with the simulator's time step and came out negative.
     - medium
     - The static current is read at time zero, the operating point before
       the edge. The output must be within 0.2 % of its rail at the end of
       the window, or the run fails, and the quiet time grows with the load
       (2 ns, three ramps and 0.15 ns a femtofarad). A time step of 1 ps then
       moved no energy by more than 1.5 % against the 20 ps used.
     - ``tests/test_characterise.py`` (energy on a hand-built waveform, a
       window that has not settled), ``benches/`` within 2 %
     - none
   * - CH-3
     - The plan tries gmin from 1e-17 S upwards. At 1e-17 S the leakage of
       ``a21oi_1`` with every input low at ff moved by 4.3 % when gmin was
       divided by ten (10.3 % at 1e-16 S with A1 high), against the 1 %
       that design review DR-7 requires. That state leaks 6.6 fW, and its
       node between the two off nfets of the A stack is held only by
       femtoampere currents, so 1e-17 S on each junction is not small.
     - medium
     - gmin is 1e-18 S, one decade below the plan's range. Every run then
       converges at every corner, and the largest change at gmin/10 is
       0.36 %. The operating points that ngspice reaches only through its
       gmin or source stepping are counted, not refused, and the
       characteriser prints their number (see CH-4). The characteriser
       refuses any leakage figure that moves by 1 % or more.
     - the characteriser's own check on every build; the fault
       ``gmin_high`` (gmin 1e-16 S) in ``signoff run``
     - none
   * - CH-4
     - At gmin 1e-18 S some operating points of ``maj3_1`` at ff and of the
       leakage runs are found only after ngspice's direct Newton solution
       fails, through gmin stepping, source stepping or its transient
       operating point. A log check that refused every ``failed`` line
       refused these converged runs.
     - low
     - The stepping notes and warnings, and the singular-matrix warning that
       starts them, are counted as fallbacks. An error, an abort, a time step
       too small, a missing printed value or a waveform that stops short
       still fails the run.
     - ``tests/test_characterise.py`` (sample logs of each kind)
     - none
   * - CH-5
     - The first quiet time after a ramp (0.5 ns) was too short for the two
       stages of ``maj3_1`` at ss, whose output was 3.6 mV from its rail at
       the end of the window.
     - low
     - The quiet time starts at 2 ns, and every window is checked as in
       CH-2.
     - ``tests/test_characterise.py`` (a window that has not settled)
     - none
   * - CH-6
     - Filed after this landing. README section 3 let ``ss_100C_1v60`` and
       ``ff_n40C_1v95`` pass for bounds, but hvt pfets are slower cold.
     - high
     - Section 3 states that each library holds at its own corner only.
     - none (a document)
     - none

7. Mapping basis and platform folder
====================================

The findings of the review of the mapping basis (``nand2_1`` and ``nor2_1``)
and of the platform folder for OpenROAD-flow-scripts are given in the table
below. DR-23 was found by a measurement of the kit's netgen flow on small rows
of kit cells and DR-24 by a trial build, both outside the project. None of
these parts is built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 26 25 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Pending
   * - DR-18
     - Neither macro holds a register, so ``signoff``'s ``crossings`` check
       stops with "no clock of the SDC reaches a register" and the macro's
       run ends in SIGNOFF FAIL, while ``clocks`` reports N/A for the same
       design.
     - high
     - Each macro carries a pending row whose reason starts with ``tool:``.
       A project test that the final netlist holds no sequential cell stands
       in.
     - Not yet covered. The ``tool:`` rows of the macros' ``crossings`` and
       the project test on each final netlist come with the macros.
     - ``plan:macro:no_sequential``
   * - DR-19
     - With the kit's ``sky130A.lyt`` and no ``GDS_LAYER_MAP``,
       ``def2stream.py`` wrote met1 on 3/0, via on 4/0 and met2 on 5/0 with
       no error, so every routed net would be open in the GDS.
     - high
     - The platform's ``config.mk`` sets ``GDS_LAYER_MAP`` to the kit's
       ``sky130A.map`` (68/20, 68/44 and 69/20 in the same run).
     - Not yet covered. A unit test that streams a one-wire DEF and checks
       the three layer numbers comes with the platform folder.
     - ``plan:platform``
   * - DR-20
     - ``signoff``'s timing applies 5 % late derates and its own RC corner.
       Against a 2.00 ns ngspice path, a Liberty 14 % fast gives 1.81 ns in
       STA and passes the 10 % bound, while one 5.5 % slow gives 2.22 ns and
       fails, so the bench passed the worse Liberty.
     - medium
     - The bench compares with an arrival from a project OpenSTA session on
       ``signoff``'s SPEF of that corner with no derate, and takes its wires
       from the same SPEF.
     - Not yet covered. The worst-path bench of each macro, with a case of a
       scaled Liberty in its tests, comes with the macros.
     - ``plan:macro:incrementer_16_worst_path``,
       ``plan:macro:priority_16_worst_path``
   * - DR-21
     - The budget still counted 12 cells and 29 arc pairs. Scaled to 14
       cells and 33 pairs, the library alone took 54 minutes, which left no
       room for the macros' sign-off.
     - medium
     - The budget scales from the time measured at the characteriser's
       landing and lists every macro line (52 minutes in all). Past 55
       minutes the slowest step is made faster before more is added.
     - The CI time of each landing on 2 cores, given in its closing note.
       The landing of the characteriser took 181 s for ``bash .ci/run`` on a
       clean clone of commit 8844584 pinned to 2 cores with ``taskset``, on
       2026-12-20.
     - none
   * - DR-22
     - ``variables.mk`` keeps a ``PLATFORM_DIR`` that is already set, so a
       macro ``config.mk`` that set it would build the ``sky130hd``
       comparison on the Chelvo platform too, and every ratio would read
       1.00.
     - low
     - ``PLATFORM_DIR`` is given on the make command line of the Chelvo
       build only. The SDC's driving cell comes from an include for each
       platform. The comparison report names the platform folder each build
       read.
     - Not yet covered. The comparison report comes with the macros.
     - ``plan:macro:comparison``
   * - DR-23
     - Magic writes no instance of a cell without devices, so the extracted
       netlists of a row with two taps and of one with one tap were equal
       byte for byte, and an audit that counted masters in the two netlists
       could never see a missing tap.
     - high
     - The audit takes the count of every master without devices from the
       GDS hierarchy, and the count of the others from the extracted
       netlist.
     - ``test_tap_count_from_gds_differs`` (one tap removed from the
       layout's GDS, and one added) and ``test_netgen_drops_empty_taps_silently``
       (netgen matches the same block) in ``tests/test_lvs.py``.
     - none
   * - DR-24
     - OpenROAD-flow-scripts on a platform folder of the library as it was
       (no buffer, no tie) stopped in floorplan, placement, resizing and
       clock tree synthesis (RSZ-0022, RSZ-0110), the last although the block
       holds no register. It also dropped a row when the core origin was off
       the row grid (IFP-0028). With eight workaround variables and hooks, a
       150-cell block reached GDS with 0 DRC markers and 0 routing violations
       in 39 s on 3 threads.
     - medium
     - The platform comes after the cells of order 3 and names ``buf_2`` for
       buffering and clock tree synthesis and ``conb_1`` for ties. It writes
       one merged cell LEF, and designs start their core on whole rows and
       sites. No workaround hook is written into the platform.
     - Not yet covered. The platform's unit test of its variables and each
       macro build come with the platform folder and the macros.
     - ``plan:platform``

8. Second user trial
====================

The landings up to the characteriser were tried again as a new user would try
them, outside the project: a clean clone and ``.ci/run`` with an empty HOME,
the Liberty checked against independent decks, a block of 300 instances of
``inv_1``, ``maj3_1`` and ``a21oi_1`` routed by OpenROAD, 15 faults drawn at
random from a fixed seed and planted in copies, and small changes to the
project's own checks. The trial's commands and commits are not in the project,
and its figures are those that the repair issue gives. The findings and their
repair are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 26 25 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Pending
   * - UT-4
     - With ``tests/faults/split_rail.patch`` applied, ``signoff run
       --only lef`` failed ``inv_1``, ``maj3_1`` and ``a21oi_1`` with "no
       USE GROUND pin has a rail across the whole width". ``signoff`` does
       judge a cut met1 rail, so the row ``tool:lvs:rail_pieces`` was not
       true of the sign-off as a whole.
     - medium
     - The row is removed, and so is the met1 half of the project's rail
       test, which judged again what ``lef`` judges. ``split_rail`` is a
       ``[[fault]]`` that ``lef`` must catch. The li1 rail stays under a
       unit test as the template's own rule.
     - ``faults`` in ``signoff run signoff/chelvo.toml``, which reported
       "caught by lef:chelvo_sc__a21oi_1/size: no USE GROUND pin has a rail
       across the whole width" for ``split_rail`` (``bash .ci/run`` on a
       clean clone of commit 43a5538, pinned to 2 cores, 2026-12-20). ``test_li1_rails_are_whole`` and
       ``test_li1_rail_gap_just_past_whole`` (a rail 5 nm short at either
       end, a 5 nm gap, no rail) in ``tests/test_primitives.py``.
     - none
   * - UT-5
     - Changes to the project's own checks that passed the whole unit
       suite: the hand bench's 2 % tolerance loosened twenty times, its
       greatest-over-side-states pick replaced by the last state, its settle
       check and ``check_options`` disabled; the characteriser's ``SETTLED``
       raised by 10 % and its start-of-window check deleted; the gmin
       check's worst pick reversed; the pin capacitance taken as the least
       over side states; the Verilog delay rounded down. The last assertion
       of ``test_built_cell_fallbacks`` measured the cut itself and could not
       fail, and three tests expected an error without matching its
       message.
     - high
     - Each change has a case just past its limit or a case in both orders,
       and each limit a case just inside it. The fallback test measures the
       room that the primitive had along the cut row against two cuts and
       their spacing. The three tests match the product's messages. Energy,
       charge and capacitance comparisons no longer use ``pytest.approx``'s
       default absolute tolerance of 1e-12, under which several of them
       could not fail.
     - ``tests/test_benches.py``, ``tests/test_characterise.py``,
       ``tests/test_verilog.py``, ``tests/test_primitives.py``. Each change
       above was applied to a scratch copy of the test work (commits 61ce8b1
       to bda3178, on commit cad1751) on 2026-12-20, and each made at least
       one test fail (35 changes in all, each run as the whole suite). Each new limit tried 10 % looser
       and 10 % tighter also made a test fail.
     - none
   * - UT-6
     - A patch that multiplies one entry of the ``fall_power`` table of
       ``maj3_1`` A to X at ff (index [1][0]) by 1.3 in the Liberty writer,
       followed by ``make views``, survived ``make test``.
     - high
     - The characteriser reads every Liberty it writes back with its own
       reader, and deletes what it wrote and stops unless every table entry,
       index, timing sense, pin capacitance and leakage figure equals its
       measured value within the rounding of the seven digits written. The
       patch is the fault ``energy_entry``.
     - ``faults`` in ``signoff run``, where ``energy_entry`` stopped the
       characteriser with "1 entries read back differ from the measured
       values: chelvo_sc__maj3_1 A to X fall_power [1][0]: 0.03624639 read
       back, 0.02788184 measured" (``signoff run signoff/chelvo.toml --only
       faults`` on the working copy that became commit 68b923e, 2026-12-20).
       The fault passed again in ``bash .ci/run`` on a clean clone of commit
       43a5538. ``tests/test_liberty_readback.py`` holds cases of one
       entry off, two swapped, just inside and just past the rounding, a
       missing table, arc and cell, and a garbled value.
     - none
   * - UT-7
     - ``chelvo/characterise/arcs.py`` took the function parser from
       ``chelvo/views/verilog.py``, which itself reads
       ``chelvo/characterise/liberty.py``, and
       ``chelvo/characterise/gmin.py`` imported from the characteriser's
       ``__main__.py``.
     - low
     - The parser lies in ``chelvo/logic.py`` beside the cell table, and the
       characteriser's shared steps in ``chelvo/characterise/steps.py``.
       ``__main__.py`` holds only the command line.
     - ``tests/test_layers.py`` requires every import of the package to
       point to its own layer or one below, none to a command line, and no
       cycle. On the package of commit 9c02c45 it names both imports above.
       ``make test`` at commit cad1751 on 2026-12-20 rebuilt the LEF,
       Liberty and Verilog views equal byte for byte to the committed ones.
     - none
   * - UT-8
     - In the routed block, ``a21oi_1`` was a third of the instances but
       touched 39 of the 50 pin violations of the first routing pass at 50 %
       utilisation and 55 of 59 at 70 %, mostly on Y over tracks 1 and 2 and
       on B1 over tracks 3 and 4. The cell left one free met1 track, because
       its pull-up node P was joined in met1 over tracks 6 and 7.
     - medium
     - P is joined in li1 under the VPWR column, and the cell has no met1
       but its rails and pins. The right-hand side holds, from the bottom,
       the VGND column, B1's two mcons, Y's crossing, the P join and the VPWR
       licons, which fit with 10 nm to spare at the rule table's least li1
       and licon spacings. The VPWR column's li1 takes its licon enclosure
       across the column (the option ``across`` of ``mos``). Tracks 5, 6 and
       7 are free, and B1 reaches tracks 2 to 4. The device sizes are
       unchanged, and the middle-point delays of the typical Liberty moved
       by less than 2 ps.
     - ``test_a21oi_leaves_tracks_five_to_seven`` and
       ``test_li1_enclosure_across_the_column`` in
       ``tests/test_primitives.py``; ``drc``, ``lvs``, ``abutment`` and
       ``lef`` in ``signoff run``. A routing probe outside the project on
       2026-12-20 (100 instances of each logic cell placed at random, the
       ``sky130hs`` technology LEF, no taps or power grid) took the
       LEFs of commits 9c02c45 and e742cb5. The first-pass markers on
       ``a21oi_1``'s pins fell from 50 to 42 at 50 % and from 70 to 46 at
       70 %, but the total moved from 111 to 109 and from 126 to 136, and
       both routed clean by the fourth pass. The project's own block, with
       14 ``a21oi_1``, routed with no violation after four passes (17, 7, 6
       and 0) in ``taskset -c 0,1 make block`` on commit 96405d3
       (2026-12-20).
     - none
   * - UT-9
     - The T-shaped B and C pins of ``maj3_1`` reached 0.05 um and 0.08 um
       past their vertical bar, and the first routing pass put four
       same-net spacing markers on one C pin there.
     - low
     - B and C are each one met1 rectangle over their side-by-side mcon pair
       and the site's tracks 3 and 4 (0.59 um wide). A plain 0.26 um bar
       does not fit, because two mcons one above the other need 0.53 um of
       li1 where the band between Z's lower arm and A's link leaves 0.33 um.
     - ``test_pins_are_rectangles`` (every signal pin of every cell, with a
       case of a 50 nm stub) in ``tests/test_primitives.py``, which fails
       on the ``maj3_1`` of commit 9c02c45. ``drc`` and ``lef`` passed the
       former pins, so ``signoff`` does not hold this. The probe of UT-8
       showed no same-net spacing marker on C with either LEF.
     - none
   * - UT-10
     - DR-5, DR-7 and DR-9 described the characteriser as work to come and
       cited the removed row ``plan:characteriser``. Figures in the table
       did not name the runs that made them, and DR-18 to DR-23 of the third
       review were missing.
     - low
     - DR-5 and DR-7 name their cover, and DR-9 what remains. Section 1
       states where the review figures come from, and each section and row
       names its runs. Section 7 holds DR-18 to DR-24, each with its pending
       row.
     - This table, and the rows ``plan:platform`` and
       ``plan:macro:no_sequential`` of ``signoff/pending``. The row
       ``plan:lvs_study:tap_count`` was closed when DR-23 was covered.
     - none

9. Routed block, contacts and spacings
======================================

These findings were made while the routed block, the redundancy check and
the spacing report were built, by running them on the library and by
changing each of their limits in scratch copies. The runs named are those of
this project. The findings are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 26 25 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Pending
   * - RB-1
     - With li1 left out of the room of a one-cut licon1, the redundancy
       check failed the clean ``maj3_1`` on the contacts of its B and C poly
       bridges. The poly holds two licons there, but the second one's li1
       would come 0.085 um from the li1 of A's stack, where li.3 asks for
       0.17 um.
     - medium
     - The room of a licon1 takes li1 as free to grow inside the row
       wherever it keeps li.3 from every other li1, with its li.5
       enclosure. The cells draw li1 from the cut row, so li1 as drawn would
       have excused every missing cut.
     - The cases ``li1-to-li1`` of ``test_keepout_at_limit_fails`` and
       ``test_keepout_short_of_limit_passes`` (other li1 exactly at li.3
       from the second cut's li1, and 5 nm nearer) and
       ``test_clean_library_passes`` in ``tests/test_redundancy.py``.
     - none
   * - RB-2
     - ``mos`` counts the licons of a column with the one-way enclosure
       (licon.5c, 0.06 um) at both ends of the column. A finger from 0.59 um
       to just under 0.63 um wide therefore gets one licon a column, where
       two fit with the one-way enclosure on the sides of the column and
       the least licon-to-gate spacing. No finger of the library lies in
       that range (0.42, 0.55, 0.65, 1.00, 1.10 and 1.20 um).
     - low
     - None yet. The redundancy check refuses such a device, so a cell
       drawn with one cannot pass.
     - The listed miss
       ``test_mos_draws_two_licons_where_the_sides_take_the_one_way_enclosure``
       in ``tests/test_redundancy.py`` (0.60 um, expected to fail until
       ``mos`` changes).
     - ``plan:primitive:mos_licon_ends``
   * - RB-3
     - The session fixture that builds the cells and the Magic runs of the
       tests stopped their processes after 60 s, a limit in seconds where
       the project limits runs by count.
     - low
     - Both limits are removed. Magic reads its standard input from
       ``/dev/null``, so it cannot wait at its prompt.
     - ``tests/conftest.py`` and ``tests/test_magic.py`` hold no
       time-out.
     - none
   * - RB-4
     - A row of three copies of a one-site cell (1.44 um) misses an nwell.2a
       pair two copies apart, because the rule's 1.27 um reaches past the
       next copy.
     - low
     - The spacing report lays as many copies as the widest rule needs
       (seven for ``tap_1`` and ``fill_1``) and names the count for each
       cell.
     - ``test_narrow_cell_reaches_past_the_next_copy`` in
       ``tests/test_spacing.py``.
     - none
   * - RB-5
     - The rule table's difftap.3 names diff alone, where the kit's KLayout
       deck applies it to diff and tap together. The spacing report
       therefore has no tap-to-diff rule, and no generator has a preferred
       tap-to-diff value.
     - low
     - None. ``drc`` in ``signoff run`` judges tap-to-diff spacing with the
       kit's deck inside each cell, and ``abutment`` judges ``tap_1`` beside
       every cell in every flip.
     - ``drc`` and ``abutment`` in ``signoff run``.
     - none
   * - RB-6
     - The spacing report judges copies side by side only. Spacings across
       a rail to the mirrored row are not in it.
     - low
     - None. The report speaks of relaxation inside the row, and
       ``abutment`` in ``signoff run`` judges every pair and flip across a
       shared rail.
     - ``abutment`` in ``signoff run``.
     - none
   * - RB-7
     - KLayout's DEF reader drops a layer that the map file leaves out, and
       writes an empty cell for a placed cell that no GDS holds, with a
       warning only. This OpenROAD calls ``place_pins -random_seed``
       obsolete (PPL-0113) and skips pin placement.
     - medium
     - ``flow/stream_gds.py`` checks the map against the technology LEF,
       refuses a placed cell without GDS and a routing layer whose wires did
       not land on the kit's layer, and labels every pin shape. Pins are
       placed without a seed, which is repeatable, and the router takes
       seed 42.
     - ``test_stream_refuses_a_map_that_drops_a_layer``,
       ``test_stream_refuses_a_placed_cell_without_gds`` and
       ``test_stream_refuses_wires_that_did_not_land`` in
       ``tests/test_block_flow.py``.
     - none
   * - RB-8
     - ``flow/pnr.tcl`` stops on a routing violation, an unplaced instance
       and an antenna violation, but no unit test plants any of them. Only
       ``make block`` runs the clean side. ``routed`` notes that the block's
       antennas and density are not checked there.
     - low
     - The routing stop was tried once in a scratch copy with
       ``-droute_end_iter 1``, and it stopped with "detailed routing left 7
       violations". ``check_antennas`` found no violation on the clean block
       (``make block`` on commit 340d355, 2026-12-20). No density check is
       made.
     - ``make block`` in CI, clean side only.
     - none

10. LVS study and the decoupling cell
=====================================

These findings were made while the block's device-level LVS, its audit and
``decap_4`` were built, by running netgen 1.5.321 and Magic 8.3.629 on toy
netlists, on the routed block and on the five fault patches, and by
loosening each audit condition in scratch copies. LV-1 changed a rule of
the plan, so it was given before the work to a reviewer who had no part in
the study, together with the plan and the facts below. The reviewer ran the
block and seven variants of it in a scratch folder and asked for the four
changes that the Fix column lists. The findings are given in the table
below.

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 26 25 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Pending
   * - LV-1
     - Magic writes no instance of ``tap_1`` or ``fill_1``, so netgen
       flattens them away on the source side of every clean run, with
       "Flattening unmatched subcell chelvo_sc__tap_1 in circuit
       chelvo_block (1)(5 instances)" in its comparison output only. Read
       literally, the rule against a flatten of a library cell in the log
       fails every clean block. Accepted for any cell empty on both sides,
       it passed a ``decap_4`` emptied in its schematic and its layout,
       which netgen then matched with no decap in the comparison.
     - high
     - The library declares ``tap_1`` and ``fill_1`` empty. The audit reads
       the comparison output as well as the console log, and accepts a
       flatten line only for a declared-empty cell, on side (1) of the top,
       for exactly the instances of the Verilog, after a schematic replaced
       the cell's Verilog placeholder, and while the layout netlist lacks
       the cell. A cell not declared empty that is empty on both sides, and
       any line that calls a library cell a black box, are findings. Each
       cell is extracted alone from the block GDS as placed there, not from
       its own GDS.
     - ``test_netgen_flattens_an_emptied_decap_and_the_audit_fails``,
       ``test_tap_flatten_that_cannot_stand_fails`` (count, side and
       circuit), ``test_tap_flatten_without_a_replaced_placeholder_fails``,
       ``test_tap_flatten_while_the_layout_netlist_holds_the_tap_fails``,
       ``test_line_of_a_library_cell_in_either_log_fails`` and
       ``test_netgen_tap_with_a_device_in_the_layout_only_fails`` in
       ``tests/test_lvs.py``; ``make lvs-block`` on the clean block.
     - none
   * - LV-2
     - netgen merges parallel instances of any class by default, so three
       decaps in the layout matched two in the source. It also flattens a
       cell whose instance counts differ and merges the devices of all its
       instances, so a missing decap showed only as a width property error.
     - high
     - The setup starts with ``property parallel none`` and enables
       parallel merging for the two FET classes only.
       ``flow/netgen_block.tcl`` names every library cell of both netlists
       but the declared-empty ones in ``-noflatten``, so a missing or extra
       decap is a count mismatch.
     - ``test_missing_decap_is_a_mismatch`` and
       ``test_extra_decap_is_a_mismatch`` in ``tests/test_lvs_flow.py``.
     - none
   * - LV-3
     - With the schematic of ``inv_1`` not read, netgen calls the cell a
       black box, will not flatten it, and reports "Circuits match
       uniquely". With the schematic emptied, it matches with no black-box
       line at all.
     - high
     - The audit fails a library cell missing or empty on one side only,
       and any black-box line. The fault ``empty_placeholder`` plants the
       first case.
     - ``test_netgen_black_box_of_a_missing_schematic_fails`` and
       ``test_empty_on_one_side_fails`` in ``tests/test_lvs.py``; the fault
       ``empty_placeholder`` in ``faults`` of ``signoff run``.
     - none
   * - LV-4
     - Magic 8.3.629 writes each port name of a subcircuit once, whatever
       the labels and port indices, so no option of ``extract``,
       ``ext2spice`` or ``port`` repeats VGND or VPWR on the block's
       ``.subckt`` line as the channel log's entry of 11/30/2020 shows.
     - low
     - The fault ``duplicate_ports`` rewrites the block's ``.subckt`` line
       after ext2spice, one name for every port label. netgen then prints
       "Duplicate pin VGND" and still matches. The audit refuses the
       repeated names.
     - ``test_duplicate_ports_fault_repeats_the_supplies_on_the_block_line``
       in ``tests/test_lvs_flow.py``; the fault ``duplicate_ports``.
     - none
   * - LV-5
     - Magic warns "device missing 1 terminal" for each device of
       ``decap_4``, whose source and drain are one net, and the block
       extraction stopped on any warning. The warning is also what a gate
       that fails to cross its diffusion would give.
     - medium
     - ``flow/lvs_block.tcl`` reads Magic's saved feedback and accepts only
       that message, counting the devices. netgen then compares each such
       device, source and drain on one net, with the schematic's, so a
       gate that does not cross its diffusion is a mismatch. Every other
       warning still stops the extraction.
     - ``test_decap_alone_keeps_its_tied_devices`` and
       ``test_label_on_two_unconnected_nodes_stops_the_extraction`` in
       ``tests/test_lvs_flow.py``.
     - none
   * - LV-6
     - The npc boxes of the two gate contacts of ``decap_4``, merged across
       their gap, left a neck of 0.18 um, below npc.1. Only ``drc`` in
       ``signoff run`` found it, in the cell, in the abutment rows and 45
       times in the routed block. No unit test checks npc width.
     - medium
     - One npc box spans both gate contacts.
     - ``drc``, ``abutment`` and ``routed`` in ``signoff run``.
     - none
   * - LV-7
     - The capacitance of ``decap_4`` against ``sky130_fd_sc_hd__decap_4``
       must be at least 1.25 times. With preferred spacings throughout,
       the gate area gives 1.262 times on the schematics alone, and for the
       drawn cell the extracted netlists read lower than the schematics
       (1.307 against 1.340 at tt). The drawn cell takes
       the least poly spacing between the nfet's end cap and the pfet's
       gate contact and the least licon-to-gate spacing, for a gate area of
       2.01 um2.
     - medium
     - None yet. An AC run at 1 MHz in a scratch folder, not committed, on
       both cells' ``signoff extract`` netlists, gave 1.307 at tt, 1.306 at
       ss and 1.308 at ff. The bench ``compare_decap_4`` comes with the
       cells of order 3.
     - None yet.
     - ``chelvo:spec:decap_4_cap``
   * - LV-8
     - ``filler_placement`` takes the widest filler that fits whatever the
       order of its list. With ``fill_1`` listed first in a scratch copy it
       placed the same 45 decaps, so the order in ``flow/pnr.tcl`` does not
       by itself give decaps their place.
     - low
     - ``flow/pnr.tcl`` lists ``decap_4`` first and stops when fewer than
       four are placed, which is the figure that matters.
     - ``test_pnr_stops_on_fewer_than_four_decaps`` in
       ``tests/test_block_flow.py``.
     - none


11. The audit's comparison checks and the literal setup
=======================================================

A probe outside the project planted 33 faults and 6 correct variations into
copies of the block LVS, and a reader then worked two more cases (section 5
of the design review of the architecture). DR-25 to DR-28 are their
findings, and each was reproduced here before the fix: the worst case of
DR-25 on the routed block at commit 28237f3 (2026-12-21), where netgen
reported "Circuits match uniquely." and the audit passed, and the others on
the audit's small cases with netgen 1.5.321. The findings are given in the
table below.

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 26 25 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Pending
   * - DR-25
     - An ``ignore class`` of ``tap_1`` written through ``eval`` or inside
       an ``lmap`` passed, because the setup reader followed only
       ``foreach``, ``while``, ``for``, ``proc``, ``catch`` and ``if``.
       ``eval ignore class chelvo_sc__inv_1`` left the 14 inverters out of
       the comparison (75 devices in the top on each side instead of 89),
       and with one inverter's input also moved to another net netgen still
       reported a unique match and the audit passed. ``property parallel
       all`` merged the 45 decaps into one device. The pull-up of ``inv_1``
       drawn as two 0.6 um fingers failed rule 5, while the same split
       written with ``m=2`` passed.
     - high
     - The setup is data. The audit accepts only the literal commands of a
       fixed list (README section 6) and refuses every other command, any
       substitution and ``{*}``. Rule 8 binds netgen's report to the
       audit's own counts: the top's instances master by master, a
       compared pair for every cell with devices, netgen's count of each
       model in the pair against the audit's merged devices, and one
       flatten line for every device-less cell. Rule 5 compares the total
       width of each model and length. ``netgen/chelvo_setup.tcl`` is
       written out as 19 literal lines.
     - The fault ``hidden_miswire`` in ``faults`` of ``signoff run``;
       ``test_netgen_with_an_inverter_ignored_through_eval_hides_a_miswire``,
       ``test_setup_command_off_the_list_fails`` (``eval``, ``lmap``,
       ``property parallel enable`` without a class and 37 more),
       ``test_netgen_and_audit_merge_a_correct_split`` (fingers, parallel
       cards, ``m=2``, drain and source swapped) and
       ``test_top_count_other_than_the_source_places_fails`` in
       ``tests/test_lvs.py``. The probe's other cases were not at hand and
       were not run again.
     - none
   * - DR-26
     - A trial of ``signoff`` kind ``block`` on a block of the library
       built by OpenROAD-flow-scripts failed first on the platform name,
       on 65 ports without a buffer and on a missing ``runs/signoff.csv``,
       and ``crossings`` stopped on a design without a register.
     - medium
     - The macros' design files, buffers, fill order and recorded figures
       follow architecture section 15.2.
     - Not yet covered. Each macro's ``signoff run`` and the project test
       that its netlist holds no sequential cell come with the macros.
     - ``plan:macro:incrementer_16_signoff``,
       ``plan:macro:priority_16_signoff``,
       ``plan:macro:no_sequential``
   * - DR-27
     - The first delay goal of the incrementer, 0.85 times the hd build,
       left the slow corner with negative slack, because the library's
       typical Liberty is slower than hd's in chains of light loads.
     - high
     - The locked goals are parity with the hd build through the same flow,
       and the comparison report simulates each build's worst path in
       ngspice on extracted cells.
     - Not yet covered. The goals are measured by the macros' ``signoff
       run`` and the worst-path benches.
     - ``incrementer_16:goals:path_tt_ns``,
       ``priority_16:goals:path_tt_ns``,
       ``plan:macro:comparison``
   * - DR-28
     - A setup line that acts on both sides alike hides a miswire from
       checks that compare the two sides. With ``ignore class
       sky130_fd_pr__pfet_01v8_hvt`` a cell whose schematic gates its
       pull-up from the wrong net matched, with equal device counts in the
       pair and at the top. An ``eval permute`` of a cell's A1 and B1 with
       the two swapped on one instance matched as well.
     - high
     - Only ``permute`` of pins 1 and 3 of the two device classes is
       accepted, and ``ignore``, ``equate`` and ``flatten`` of any class
       are refused. netgen's count of each model in a pair must equal the
       audit's own count in each netlist, not only the other side's.
     - ``test_netgen_with_the_pfet_class_ignored_hides_a_miswired_pull_up``
       (netgen matches; the audit fails on rules 4 and 8) and
       ``test_netgen_with_a_cells_inputs_permuted_through_eval_hides_a_swap``
       (netgen matches; the audit fails on rule 4) in
       ``tests/test_lvs.py``.
     - none

The findings below were made while the checks of DR-25 and DR-28 were
built, by netgen 1.5.321 runs on the audit's small cases and on the routed
block, and by a probe run here by a helper that had not written the audit:
39 faults and 12 correct variations planted one at a time into copies of
the project at commit 5800a2f with its built files, each judged by ``make
lvs-block``. The probe's first pass missed six faults and refused one
correct variation. The rows AU-1 to AU-4 are those seven, and every one of
them was run again on commit 239b67d.

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 26 25 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Pending
   * - AU-1
     - In ``final.v`` a new net ``CI`` took the C input of one ``maj3_1``
       from ``ci``. netgen reads the Verilog without case once it has read
       a SPICE file, so it joined the two nets, matched, and the audit
       passed.
     - high
     - Rule 2 fails two nets of one netlist, Verilog or SPICE subcircuit,
       that differ only in case.
     - ``test_source_nets_that_differ_only_in_case_fail`` and
       ``test_subcircuit_nets_that_differ_only_in_case_fail`` in
       ``tests/test_lvs.py``.
     - none
   * - AU-2
     - A tap's VPWR pin on VGND, or a fill's VPB pin on a signal net, in
       ``final.v``. netgen flattens the device-less cell away with its pins,
       matched, and the audit passed.
     - medium
     - Rule 8 requires each supply pin of a device-less cell on a net that
       the cells with devices give their pins of the same use, and no pin
       of such a cell on a signal.
     - ``test_device_less_cell_pin_on_another_net_fails`` in
       ``tests/test_lvs.py``.
     - none
   * - AU-3
     - Commands in ``flow/netgen_block.tcl``, which the audit does not read:
       a ``permute`` of ``a21oi_1``'s A1 and B1 with the two swapped on
       one instance, a ``property delete w`` of ``nfet_01v8``, or the setup
       path pointed at a copy that adds that line. With the width of two
       series nfets of ``a21oi_1`` moved from one to the other (0.75 and
       0.55 um against 0.65 and 0.65 um), netgen matched and the audit
       passed.
     - high
     - netgen's log must name the audited setup as the one file it read,
       and every ``Model ... pin ... == ...`` line that a permute leaves in
       the log must be one of the list. Rule 5 compares the merged devices
       width by width, not only their total, so a width moved between
       devices fails whatever netgen's property check was told. The netgen
       script is still Tcl that the audit does not read. A command in it
       that leaves no line in the log and changes no count that rules 5
       and 8 compare would go unseen, and none such is known.
     - ``test_setup_that_netgen_read_must_be_the_audited_one``,
       ``test_permute_that_netgen_logged_is_judged`` and
       ``test_width_moved_between_two_devices_fails`` in
       ``tests/test_lvs.py``.
     - none
   * - AU-4
     - ``inv_1``'s schematic written with ``W=`` and ``L=`` was refused by
       rule 5 as parameters it does not read, while netgen matched.
     - low
     - Parameter names are read without case, as SPICE reads them.
     - ``test_netgen_and_audit_read_parameters_in_upper_case`` in
       ``tests/test_lvs.py``.
     - none
   * - AU-5
     - The setup written as literal lines names both device classes on
       both sides, so where one side lacks a class (``wrong_variant``:
       no ``pfet_01v8_hvt`` in the layout) netgen skips those lines with an
       error. ``make lvs-block`` stopped on that error before the audit,
       so the fault's own words, "device models differ", were never
       printed.
     - medium
     - The audit names each skipped setup line (rule 4), and
       ``make lvs-block`` stops on a skipped line after the audit, not
       before it.
     - ``test_setup_error_in_log_fails`` in ``tests/test_lvs.py``,
       ``test_make_stops_after_the_audit_when_netgen_skips_part_of_the_setup``
       and ``test_wrong_device_variant_is_a_mismatch_and_skips_its_setup_lines``
       in ``tests/test_lvs_flow.py``; the fault ``wrong_variant``.
     - none
   * - AU-6
     - The setup reader must split the file as Tcl does. A comment that
       ends in a backslash carries on to the next line, so an ``ignore
       class`` below it is hidden from netgen but not from a reader, and
       ``{*}`` expands a literal list into several words.
     - low
     - The reader refuses a comment continued by a backslash, and marks
       ``{*}`` and every word outside braces that holds ``$``, ``[`` or a
       backslash as a substitution. CR line ends are read as Tcl reads
       them. ``readnet`` is refused, because the audit reads the netlists
       named on its command line.
     - ``test_setup_that_tcl_reads_otherwise_is_garbled``,
       ``test_setup_command_off_the_list_fails`` and
       ``test_setup_with_crlf_line_ends_passes`` in ``tests/test_lvs.py``.
     - none
