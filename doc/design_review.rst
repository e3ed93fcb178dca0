=============
Design review
=============

1. Scope
========

The architecture of Chelvo went through one design review before any design
work began. Every finding of the design review of the architecture is listed
in section 2 with its failing case, its severity, the fix that was made (or
the reason why none was needed) and the test or run that covers it.

At the first landing the rule table loader, the primitives,
``chelvo_sc__inv_1``, ``chelvo_sc__tap_1``, the LEF writer, the Verilog writer
and ``signoff run signoff/chelvo.toml`` in CI are in place, and little else.
Where a row has no cover yet, it names the later step that brings the test and
the key of its row in ``signoff/pending``. The later steps are named by the
titles of their issues.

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
     - Not yet covered. The clean block LVS must pass the audit, and a source
       with one tap instance removed must fail it. Both come with "LVS study:
       own netgen setup, device-level block LVS and the audit of five faults,
       with decap_4".
     - ``plan:lvs_study``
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
     - In part. ``chelvo_sc__tap_1`` has only the pins VGND and VPWR in the
       library, its LEF and its Verilog model, ties its wells inside, and goes
       through ``signoff run signoff/chelvo.toml`` in CI. The audit test cases
       (a tap with merged ports, a fill missing on one side only, and both
       sides empty with equal ports, which passes) come with "LVS study: own
       netgen setup, device-level block LVS and the audit of five faults, with
       decap_4".
     - ``plan:lvs_study``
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
     - Not yet covered. The block generator's test and ``routed`` in
       ``signoff run`` come with "Routed block, contact redundancy and
       relaxed-spacing reports, with their faults", and the decaps with "LVS
       study: own netgen setup, device-level block LVS and the audit of five
       faults, with decap_4". The constant outputs follow with ``conb_1`` in
       the cells of order 3.
     - ``plan:routed_block``, ``plan:lvs_study``
   * - DR-4
     - A one-site ``fill_1`` or ``tap_1`` has room for one rail mcon only
       (0.17 + 0.19 + 0.17 um is more than the 0.48 um site), and
       ``poly_contact`` allowed one licon. The redundancy check therefore
       failed clean cells, and its own fault could never pass on a clean copy.
     - high
     - Rails are judged in a row of three abutted copies of the cell. A single
       cut fails unless the check shows from the shapes that two cuts do not
       fit, and the report lists every fallback.
     - Not yet covered. The redundancy tests (``fill_1`` in three copies
       passes, a stack with room for two cuts drawn with one fails) and the
       single-cut ``[[fault]]`` come with "Routed block, contact redundancy and
       relaxed-spacing reports, with their faults".
     - ``plan:redundancy``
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
     - The LEF and Verilog makers write under ``build/lef`` and
       ``build/verilog``, and ``[[rebuilt]]`` in ``signoff/chelvo.toml`` pairs
       the committed ``lef/`` and ``verilog/`` with them in ``signoff run``.
       The Liberty pair and the delays read from ``lib/`` come with
       "Characteriser, Liberty at three corners and Verilog delays".
     - ``plan:characteriser``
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
     - Not yet covered. A test that every leakage figure moves by less than
       1 % when gmin is divided by ten comes with "Characteriser, Liberty at
       three corners and Verilog delays".
     - ``plan:characteriser``
   * - DR-8
     - The technology LEF of ``sky130_fd_sc_hs`` has no ``nwell`` or
       ``pwell`` layer, so OpenROAD drops the VPB and VNB pins of a kit-style
       cell LEF (``ODB-0176``).
     - low
     - The block flow writes a technology LEF at run time under
       ``build/block/``, with the two MASTERSLICE layers added.
     - Not yet covered. A block flow log without ``ODB-0176`` and a test of
       ``flow/tech_lef.py`` come with "Routed block, contact redundancy and
       relaxed-spacing reports, with their faults".
     - ``plan:routed_block``
   * - DR-9
     - The CI budget left out the seven fault replays (about 13 min). Loading
       ``sky130.lib.spice`` whole costs 9 s a process, and this ngspice build
       runs two threads unless told otherwise.
     - low
     - The budget has a line for the fault replays (50 min in all). Decks
       include only the FET files, and ``.spiceinit`` sets one thread. Faults
       on the schematic side replay netgen on the clean extraction.
     - In part. CI runs at every landing, and its time is to be recorded in
       the datasheet against the budget. The FET-only decks and the one-thread
       ``.spiceinit`` come with "Characteriser, Liberty at three corners and
       Verilog delays", and the last of the seven fault replays with "LVS
       study: own netgen setup, device-level block LVS and the audit of five
       faults, with decap_4".
     - ``plan:characteriser``, ``plan:lvs_study``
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
     - In part. The rule is stated in the architecture. ``drc`` on the routed
       block in ``signoff run`` comes with "Routed block, contact redundancy
       and relaxed-spacing reports, with their faults".
     - ``plan:routed_block``
