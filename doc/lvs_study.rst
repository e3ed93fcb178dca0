==================================
LVS study of the routed test block
==================================

1. Design
=========

The routed block ``chelvo_block`` is compared at device level with the
project's own netgen setup, and ``python3 -m chelvo.lvs audit`` then judges
the comparison. The flow and the audit's rules are described in section 6
of the README. The figures below come from the run ``make`` on commit
3f8e276 (2026-12-20), which routed the block, ran ``make lvs-block`` and
then ``signoff run signoff/chelvo.toml``. The audit's own report of that
run is ``doc/reports/lvs_audit.txt``, and ``rebuilt`` requires every later
build to give the same report.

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
     - 18 commands (``set``, ``foreach``, ``if``, ``permute``,
       ``property``, ``continue``), no ``ignore`` and no ``flatten``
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

The device models of each cell were equal on both sides: one nfet_01v8 and
one pfet_01v8_hvt in ``inv_1`` and ``decap_4``, three of each in
``a21oi_1`` and seven of each in ``maj3_1``. ``tap_1`` came out alone as an
empty subcircuit with the ports VGND and VPWR, and ``fill_1`` with VGND,
VNB, VPB and VPWR, as their schematics give. The only flatten lines were
netgen's of the 45 fill cells and the 5 taps, which the audit accepted
because both cells are declared empty, and each line named the source
side of the top with the Verilog's count.

4. Faults
=========

Each fault of the study was applied to a copy of the project at commit
3f8e276 with its built files, and ``make lvs-block`` was run on it. The
table below gives netgen's verdict and the audit's findings for each.
netgen matched three of the five faulty blocks.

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
     - 12
     - 3, M card or short model name
   * - ``ignored_tap``
     - Circuits match uniquely
     - 1
     - 4, ``ignore class`` in the setup
   * - ``wrong_variant``
     - subcells ``inv_1``, ``decap_4``, ``maj3_1`` and ``a21oi_1`` failed
       matching
     - 26
     - 5, device models differ

``faults`` in ``signoff run`` of the same run planted each of them again
and found the audit's words in every case (10 of 10 faults caught in
34 s, with the five earlier faults of the library).
