==================================
LVS study of the routed test block
==================================

1. Design
=========

The routed block ``chelvo_block`` is compared at device level with the
project's own netgen setup, and ``python3 -m chelvo.lvs audit`` then judges
the comparison. The flow and the audit's rules are described in section 6
of the README. The figures below come from ``make lvs-block`` on commit
239b67d (2026-12-21), run on the block that ``make`` had routed from the
same sources. The audit's own report of that run is
``doc/reports/lvs_audit.txt``, and ``rebuilt`` requires every later build
to give the same report.

2. What the audit read
======================

The audit read the inputs listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Input
     - Content
   * - ``build/lvs/chelvo_block.spice``
     - Magic's hierarchical extraction of ``final.gds``: the top and one
       subcircuit for each of ``inv_1``, ``maj3_1``, ``a21oi_1`` and
       ``decap_4``
   * - ``build/lvs/alone/``
     - each of the six library cells extracted alone from ``final.gds``
   * - ``build/block/final.v``
     - OpenROAD's netlist of every placed instance with its supplies
   * - ``schematics/*.spice``
     - the six cell schematics
   * - ``build/block/final.gds``
     - the placements of each master under ``chelvo_block``
   * - ``netgen/chelvo_setup.tcl``
     - 19 literal commands (4 ``permute`` and 15 ``property``), each on
       the audit's list
   * - ``build/lvs/chelvo_block.json``, ``chelvo_block.out`` and
       ``netgen.log``
     - netgen's JSON report, comparison output and console log

3. What it found
================

netgen reported "Circuits match uniquely", with 89 devices and 95 nets in
the top on each side (44 logic cells and 45 decaps, the taps and fill cells
being flattened away). The audit found nothing. The instance counts of each
master are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 30 15 15 40

   * - Master
     - Source
     - Layout
     - Layout count from
   * - ``chelvo_sc__a21oi_1``
     - 14
     - 14
     - layout netlist
   * - ``chelvo_sc__decap_4``
     - 45
     - 45
     - layout netlist
   * - ``chelvo_sc__fill_1``
     - 45
     - 45
     - GDS hierarchy
   * - ``chelvo_sc__inv_1``
     - 14
     - 14
     - layout netlist
   * - ``chelvo_sc__maj3_1``
     - 16
     - 16
     - layout netlist
   * - ``chelvo_sc__tap_1``
     - 5
     - 5
     - GDS hierarchy

At one point the counts were compared with ``grep``.
``grep -c '^ chelvo_sc__decap_4 ' build/block/final.v`` gave 45 and
``grep -c ' chelvo_sc__decap_4$' build/lvs/chelvo_block.spice`` gave 45,
the audit's two counts. ``make lvs-block`` repeats this comparison on
every run.

The merged devices of each cell were equal on both sides: one nfet_01v8 and
one pfet_01v8_hvt in ``inv_1`` and ``decap_4``, three of each in
``a21oi_1`` and seven of each in ``maj3_1``, with the same total width of
each model and length (in ``maj3_1``, 3.17 um of nfet_01v8 and 4.3 um of
pfet_01v8_hvt at 0.15 um). netgen's count of each model in the compared
pair of every cell equalled these counts on both sides, and its top held
the 89 instances of cells with devices that the Verilog places. ``tap_1`` came out alone as an
empty subcircuit with the ports VGND and VPWR, and ``fill_1`` with VGND,
VNB, VPB and VPWR, as their schematics give. The only flatten lines were
netgen's of the 45 fill cells and the 5 taps, which the audit accepted
because both cells are declared empty, and each line named the source
side of the top with the Verilog's count.

4. Faults
=========

Each fault of the study was applied to a copy of the project at commit
5800a2f with its built files, and ``make lvs-block`` was run on it, on
2026-12-21. The table below gives netgen's verdict and the audit's findings
for each. netgen matched four of the six faulty blocks, and the audit
refused all six.

.. list-table::
   :header-rows: 1
   :widths: 20 40 15 25

   * - Fault
     - netgen
     - Findings
     - Rule that names the fault
   * - ``empty_placeholder``
     - Circuits match uniquely
     - 5
     - 1, missing on the source side
   * - ``duplicate_ports``
     - Circuits match uniquely
     - 2
     - 2, repeated port name
   * - ``m_devices``
     - subcell ``inv_1`` failed matching
     - 11
     - 3, M card or short model name
   * - ``ignored_tap``
     - Circuits match uniquely
     - 2
     - 4, ``ignore class`` in the setup
   * - ``wrong_variant``
     - subcells ``inv_1``, ``decap_4``, ``maj3_1`` and ``a21oi_1`` failed
       matching
     - 27
     - 5, device models differ
   * - ``hidden_miswire``
     - Circuits match uniquely
     - 4
     - 8, no compared pair of ``inv_1``, and 75 instances in the top on
       each side where the Verilog places 89

In ``wrong_variant`` the layout holds no ``pfet_01v8_hvt``, so netgen also
skipped the setup lines of that class in circuit 1, and the audit names
each of them. ``faults`` in ``signoff run`` plants every fault again and
looks for the audit's words.
