# Chelvo

Chelvo is a standard-cell library for the SKY130 process, `chelvo_sc`, together with the Python generator that draws it. Every cell is generated from source by plain `klayout.db` scripts that read one rule table, `rules/sky130.toml`. The same build writes the LEF abstracts and Verilog models from the drawn cells, and the installed `signoff` command judges the result.

## 1. Design

All cells share one row template. Cells are tapless, so the wells of a row are tied through `chelvo_sc__tap_1`. The template is held in the `[row]` table of the rule table and is summarised below.

| Item                 | Value                                                        |
|----------------------|--------------------------------------------------------------|
| Site                 | `unit`, 0.48 um by 3.33 um, symmetry Y                       |
| Power rails          | met1, 0.48 um wide, on y = 0 (VGND) and y = 3.33 um (VPWR), li1 under each, one mcon a site |
| Signal pins          | vertical met1 on a site centre, over two or three met1 tracks (y = 0.185 + 0.37 k), so that met1 wires can cross the cell |
| N-well               | y = 1.605 um to 3.52 um, 0.19 um past each side of the cell  |
| Body pins            | VPB on the n-well, VNB on the p-well                         |
| Implants             | nsdm below y = 1.605 um and psdm above it; hvtp over the whole top band of every cell, taps and fillers too |

The cells of this release are listed in the table below. Transistor sizes are stated in each schematic in `schematics/`. The free tracks are the pin tracks (k = 1 to 7) that a minimum met1 wire can take straight across the cell, as `python3 -m chelvo build` prints them.

| Cell                | Function   | Sites | Devices (w/l in um)                          | Free met1 tracks |
|---------------------|------------|-------|----------------------------------------------|------------------|
| `chelvo_sc__inv_1`  | Y = !A     | 3     | nfet_01v8 0.65/0.15, pfet_01v8_hvt 1.20/0.15 | 5 (1, 2, 5, 6, 7) |
| `chelvo_sc__maj3_1` | X = AB + AC + BC | 8 | nfet_01v8 0.42/0.15 (6) and 0.65/0.15, pfet_01v8_hvt 0.55/0.15 (6) and 1.00/0.15 | 5 (1, 2, 5, 6, 7) |
| `chelvo_sc__a21oi_1` | Y = !((A1 & A2) \| B1) | 4 | nfet_01v8 0.65/0.15 (3), pfet_01v8_hvt 1.10/0.15 (3) | 3 (5, 6, 7) |
| `chelvo_sc__tap_1`  | well ties  | 1     | none                                         | 7                |
| `chelvo_sc__fill_1` | row filler | 1     | none                                         | 7                |
| `chelvo_sc__decap_4` | supply decoupling | 4 | nfet_01v8 0.64/1.09, pfet_01v8_hvt 1.27/1.03 | 7 (1 to 7) |

`chelvo_sc__a21oi_1` fits four sites only with the rule table's least licon-to-gate spacing in its pull-up and one licon in each of its three gate contacts. Its internal pull-up node P lies on the columns either side of the VPWR column and is joined in li1 below that column, so the cell has no met1 but its rails and pins. Y climbs between the A1 and B1 contacts and crosses over B1's stack to the pull-up drain at the right-hand edge. The right-hand side of the cell therefore holds, from the bottom, the VGND column, B1's two mcons, Y's crossing, the P join and the licons of the VPWR column. This chain fits with 10 nm to spare, and only because every li1 space in it is 0.17 um, the right-hand VGND column and the VPWR column space their two licons at 0.17 um, and the li1 of the VPWR column takes its licon enclosure across the column. The pull-down sits as low as its poly allows, which leaves its Y column 0.17 um of li1 space above the VGND rail. Y reaches tracks 1 and 2, A1 tracks 2 and 3, A2 tracks 3 and 4, and B1 tracks 2 to 4, which leaves tracks 5 to 7 free.

`chelvo_sc__maj3_1` is a first stage of three series pairs (A and B, B and C, C and A) in each network, driving Z = !X, and an inverter. Its internal node Z runs as a U of li1 (up the left edge, over the pull-down and under the pull-up), so every input wire lies inside it and nothing crosses in li1. The two B gates and the two C gates are joined by poly bridges with one contact each, and A's two end gates by an li1 link. The first-stage devices are too narrow for two licons a column, so six columns and five gate contacts hold one licon each, as the build prints. The B and C contacts sit between Z's lower arm and A's link, which leave them 0.33 um of li1 where two mcons one above the other need 0.53 um. Their two mcons therefore lie side by side, and each of these two pins is drawn as one rectangle over the pair and the site's tracks 3 and 4 (0.59 um wide), not as a bar with a tee.

`chelvo_sc__decap_4` holds one nfet_01v8 with its gate on VPWR and one pfet_01v8_hvt with its gate on VGND, each with source and drain on its own rail, and it has no met1 but its rails. Its gate area is 2.01 um2, against 1.49 um2 in `sky130_fd_sc_hd__decap_4`. A poly contact must keep 0.11 um from psdm, so both gate contacts lie between the devices. The pfet's contact sits one poly space above the nfet's end cap, and the nfet's contact lies beside it, under the pfet's end cap. Each gate is tied in li1 to a column of the other device. The nfet is 0.64 um wide, enough for two licons a column, only because the poly space between its end cap and the pfet's contact is the rule table's least. Both devices take the least licon-to-gate spacing, which lengthens each gate by 0.04 um. One npc box spans both gate contacts, because their own npc boxes would leave a neck narrower than npc.1 allows.

The primitives in `chelvo/primitives.py` draw fingered MOS devices with shared diffusion, taps, via stacks and poly contacts. They take every number from the rule table, use its preferred spacings wherever the row has room, and draw at least two cuts wherever two fit. A primitive that can fit only one cut records it as a fallback, and `python3 -m chelvo build` prints every fallback.

The LEF abstracts carry antenna figures for OpenROAD's antenna check and repair. The LEF writer traces each signal pin through the GDS and writes the gate area (poly over diffusion) that it drives as `ANTENNAGATEAREA` and the source and drain diffusion on its net as `ANTENNADIFFAREA`.

## 2. Building and testing

On a fresh machine with the tools of section 7, the library is built and signed off by

    make

and the unit tests are run, followed by the same build, by

    make test

Every generator writes under `build/` (`build/gds`, `build/mag`, `build/lef`, `build/lib`, `build/verilog`, `build/block`, `build/lvs`, `build/reports`). The Magic view of each cell, `build/mag/CELL.mag`, is written from its GDS by `flow/magic/write_mag.tcl` (`make mag`), which turns the GDS labels into ports in the order of the cell's schematic. A unit test extracts each GDS and its `.mag` with Magic and requires equal netlists. Magic warns that each device of `decap_4` misses a terminal, because its source and drain are one net, and joins it to that net. The test accepts exactly one such warning for each device that the schematic ties that way. The committed views in `lef/`, `lib/` and `verilog/` are refreshed from there by `make views`, and the check `rebuilt` of `signoff` compares the two.

## 3. Timing and power views

The Liberty files are made by `python3 -m chelvo.characterise` (`make lib`). It runs `signoff extract` on every cell that has an output and simulates exactly those extracted netlists in ngspice, with the FET models of the kit's `libs.tech/combined` for the corner of each run. One library is written for each corner of the specification, as listed below.

| Liberty file                           | Process | Supply | Temperature |
|----------------------------------------|---------|--------|-------------|
| `lib/chelvo_sc__tt_025C_1v80.lib`      | tt      | 1.80 V | 25 C        |
| `lib/chelvo_sc__ss_100C_1v60.lib`      | ss      | 1.60 V | 100 C       |
| `lib/chelvo_sc__ff_n40C_1v95.lib`      | ff      | 1.95 V | -40 C       |

Each library describes the cells at its own corner only, and the three corners do not bound the conditions between them. The hvt pfets are slower cold than hot. At ss, 1.60 V and -40 C the cells are therefore slower than the `ss_100C_1v60` tables give, and at ff, 1.95 V and 100 C the edges driven by the pfets can be faster, and every cell leaks far more, than in the `ff_n40C_1v95` tables. A design that must work at such conditions needs libraries characterised at them.

The tables are NLDM on the grid and with the definitions below.

| Item             | Value                                                                  |
|------------------|------------------------------------------------------------------------|
| Input slew       | 7 points, 0.01 ns to 1.5 ns, geometric; a straight ramp, 20 % to 80 %   |
| Load             | 7 points, 0.5 fF to 60 fF times the drive strength, geometric           |
| Delay            | 50 % of the supply on input and output                                 |
| Slew             | 20 % to 80 %, slew derate 1.0                                          |
| Side states      | every state of the other inputs that sensitises the arc; each table entry is the greatest over them |
| Pin capacitance  | charge from the input source over one edge divided by the supply, greatest over the side states, at the middle grid point |
| Leakage          | every input state at DC, with its `when`, and their mean as the cell's figure |
| Internal power   | energy from VPWR and VPB over the edge, less the static power before it and, on a rising output, the load's CV2 |

An internal `fall_power` entry can be negative, because the rising input pushes charge back into VPWR through the gate capacitance of the pfets. Only the sum of the rise and fall entries is an energy per cycle.

Every edge is simulated from the operating point of the state before it, and the output must lie within 0.2 % of the supply of its final rail at the end of the window, or the run fails. Each arc and side state of a cell at a corner is one ngspice process on one thread, with its own run folder under `build/characterise`. As many processes run at once as the machine has cores, and a progress line is printed as each one ends. An ngspice error, an abort, a missing result or an output that did not settle stops the characterisation with no Liberty written. Every Liberty file is then read back, and the characteriser deletes what it wrote and stops unless each table entry, index, pin capacitance and leakage figure equals its measured value to the seven digits written. The fault `energy_entry` writes one energy entry of `maj3_1` at ff 1.3 times its measured value, and the read-back must refuse it.

gmin is set once, in `[spice] options` of `signoff/chelvo.toml`, and both the characteriser and `signoff` read it there. Its value is 1e-18 S. At 1e-17 S the leakage of `a21oi_1` with every input low at ff moves by 4.3 % when gmin is divided by ten, which the characteriser refuses. It refuses any leakage figure that moves by 1 % or more, and prints the largest change. `python3 -m chelvo.characterise.gmin` runs every leakage state over a sweep of gmin.

The characteriser's own measurements are checked against a second simulation. `benches/a21oi_1_point.sp` is a deck written by hand that measures one grid point of a delay, a slew and an energy table of `a21oi_1` with ngspice's own `.meas`, and `tests/test_benches.py` requires each figure within 2 % of the committed typical Liberty. The deck's output must end within 1 % of the supply of its rail, where the characteriser allows 0.2 %. A difference of exactly 2 % is refused, because the ratio is formed in floating point. Characterising the three logic cells at three corners (54 ngspice runs) took 35 s on 8 workers and 106 s pinned to 2 cores with `taskset`, in runs of 2026-12-20 on the development machine.

The Verilog models carry `specify` delays, which `chelvo.views.verilog` reads from the committed typical Liberty, `lib/chelvo_sc__tt_025C_1v80.lib`, at the middle index of slew and load, rounded to 1 ps.

## 4. Routed block

The test block `chelvo_block` shows that the cells place, route and pass DRC and LVS in a real block. `flow/make_block.py` writes its gate netlist, a behavioural model and an Icarus Verilog testbench under `build/block/`. The netlist holds a carry chain of 16 `maj3_1` (the carries of a + b + ci) and a priority chain of 14 `a21oi_1` and 14 `inv_1` (found[k] is hold, or en and any request at or below k). The generator refuses a library cell with a function that the block uses fewer than four times. The testbench drives the netlist, with the cells' Verilog and their `specify` delays, and the model with 35 directed vectors and 2000 random vectors from a fixed seed, and it fails on any difference.

`make block` runs the testbench and then the flow below, which OpenROAD runs directly from `flow/pnr.tcl`.

| Step              | Tool and setting                                                                 |
|-------------------|----------------------------------------------------------------------------------|
| Technology LEF    | `flow/tech_lef.py`: the `sky130_fd_sc_hs` technology LEF of OpenROAD-flow-scripts, read where it lies, with `nwell` and `pwell` MASTERSLICE layers added, written to `build/block/chelvo_tech.lef` |
| Floorplan         | site `unit`, 50 % utilisation, the core on whole rows and sites                   |
| Tracks            | met1 at y = 0.185 + 0.37 k; li1 and met2 on the site centres; upper layers at the technology LEF's pitch |
| Taps              | `tapcell -distance 14` with `chelvo_sc__tap_1`                                    |
| Supply grid       | met1 rails, met4 and met5 straps                                                  |
| Placement         | pins, global and detailed placement, then `filler_placement` with `chelvo_sc__decap_4` ahead of `chelvo_sc__fill_1` |
| Routing           | global and detailed routing on met1 to met4, seed 42, `THREADS` threads (default 2) |
| Outputs           | `final.odb`, `final.def` and `final.v` (`write_verilog -include_pwr_gnd`)          |
| Stream            | `flow/stream_gds.py`: KLayout reads the DEF with the kit's `sky130A.map` and puts in the cells' GDS, giving `final.gds` |

The script stops on `ODB-0176` (a VPB or VNB pin dropped from a cell LEF), an unplaced instance, fewer than four `decap_4` instances, any routing violation or any antenna violation. The stream step refuses a placed cell that no GDS holds and a routing layer whose wires did not land on the kit's layer. `signoff`'s check `routed` then runs DRC and LVS on `final.gds`. In the run `make gds mag block lvs-block` on commit 1f33d23 (2026-12-20), the block held 139 instances (the 44 of the netlist, 5 taps, 45 decaps and 45 fill cells) in a core of 27.36 um by 26.64 um (728.9 um2) at 49.6 % utilisation, and place and route took 2.0 s on 2 threads. Worked by hand, the 226 sites of the netlist's cells (16 of 8 sites, 14 of 4 and 14 of 3) cover 361.2 um2, which is 49.6 % of the core. The 45 decaps take 180 of the 225 free sites. With `fill_1` listed first in a scratch copy, OpenROAD placed the same 45 decaps, so it takes the widest filler that fits whatever the order of its list.

## 5. Contacts and spacings

Two reports show how far the cells reach the generator's goals of redundant contacts and relaxed spacings. Both are built by `make reports` and committed in `doc/reports/`, and `signoff`'s check `rebuilt` requires the committed copies to equal the built ones.

`python3 -m chelvo.redundancy` counts the cuts of every connection, where a connection is one overlap of the two conductors that a cut layer joins (diff, tap or poly with li1 for licon1, li1 with met1 for mcon, met1 with met2 for via). Each cell is judged in a row of three abutted copies, because a rail is one connection along the row and a one-site cell has room for one rail mcon only. A connection with one cut fails with "single cut" unless the check shows from the shapes and the rule table that two cuts do not fit. For licon1 the room is the diffusion, tap or poly clear of the gate and diffusion keep-outs, with li1 free to grow wherever it keeps li.3 from other li1, because the cells draw li1 from the cut row. The report lists each connection, its cuts and each one-cut fallback with its room and the primitive that recorded it. The fault `single_cut` draws the A stack of `inv_1` with one mcon, and the check must refuse it.

`python3 -m chelvo.spacing` lists, for every cell and every spacing and separation rule of the table, the edge pairs that lie below the preferred value, judged in a row of abutted copies. It judges nothing, and a pair below the minimum is a matter for `signoff`'s DRC. In the committed report only `maj3_1`, `a21oi_1` and `decap_4` use spacings below preferred, and no pair lies below its minimum.

## 6. LVS study

The routed block is also compared at device level by the project's own flow, because the kit's netgen flow hides the faults that the SKY130 LVS channel log, July to December 2020, describes. `make lvs-block` runs the steps below on the block of section 4. Each step is a file target, so a change to a schematic or the setup reruns only netgen and the audit, and nothing reruns place and route or characterisation.

| Step        | Tool and input                                                                   | Output                              |
|-------------|----------------------------------------------------------------------------------|-------------------------------------|
| Extraction  | Magic, `flow/lvs_block.tcl`, on `build/block/final.gds` with the routed vias read flat and every label a port | `build/lvs/chelvo_block.spice`      |
| Cells alone | the same script, each library cell as placed in `final.gds`                      | `build/lvs/alone/CELL.spice`        |
| Comparison  | netgen, `flow/netgen_block.tcl`, the layout netlist against `final.v` and `schematics/*.spice` with `netgen/chelvo_setup.tcl` | `chelvo_block.out`, `chelvo_block.json`, `netgen.log` |
| Audit       | `python3 -m chelvo.lvs audit` on all of the above and the GDS hierarchy          | `build/reports/lvs_audit.txt`       |

The setup describes `nfet_01v8` and `pfet_01v8_hvt` (source and drain permutable, fingers of equal length merged in parallel, w and l within 1e-4) and ignores, flattens and equates nothing. Parallel merging of any other class is switched off, and the netgen script names every library cell that the library does not declare empty in `-noflatten`, so one decap too many or too few is a count mismatch. The extraction stops on every Magic warning except the missing terminal of a device whose source and drain are one net, as in `decap_4`.

The setup is written as literal lines, one command each, because the audit reads it as data. A Tcl setup can reach netgen through `eval`, `lmap` or any command that a reader of the text does not follow, and a line that acts on both sides alike (an ignore of a device class, a `permute` of a cell's inputs) hides a miswire while the two sides still agree. The audit therefore accepts only the commands below, for the classes `-circuit1` and `-circuit2` of the two devices, and refuses every other command, every command or variable substitution and `{*}`.

| Command                                   | Accepted form                                                   |
|-------------------------------------------|-----------------------------------------------------------------|
| `property parallel none`                  | as written                                                      |
| `permute {-circuitN DEVICE} 1 3`          | pins 1 and 3 (drain and source) only                            |
| `property {-circuitN DEVICE} parallel`    | `enable`, or `{l critical} {w add}` in either order             |
| `property {-circuitN DEVICE} tolerance`   | `{w X}` and `{l Y}`, each at most once, X and Y from 0 to 1e-4  |
| `property {-circuitN DEVICE} delete`      | any of `ad`, `as`, `pd` and `ps`, each at most once             |

A comment continued onto the next line by a backslash, which Tcl joins to the comment, makes the setup unreadable to the audit. `readnet` is not accepted either, because the audit reads the netlists named on its own command line. A setup line that netgen skips with an error is a finding, and `make lvs-block` stops after the audit in any case. netgen's log must name the audited setup as the one file it read, and every permute that netgen logs, from the setup or from `flow/netgen_block.tcl`, must be one of the list.

The audit fails, whatever netgen's verdict, on any of the rules below.

| Rule | Fails on                                                                                              |
|------|-------------------------------------------------------------------------------------------------------|
| 1    | a library cell missing or empty on one side only, or with other port names, or empty on both sides without being declared empty in the library; an instance in the Verilog without a pin of its schematic, or with a supply pin named and left open |
| 2    | a name repeated on a `.subckt` line or in the Verilog module's port list; two nets of one netlist that differ only in case, which netgen joins |
| 3    | an `M` card, or a model without the `sky130_fd_pr__` prefix                                          |
| 4    | a setup command off the list above, a setup line that netgen skipped, another setup file in netgen's log, a permute off the list in netgen's log, a flatten or black box of a library cell in either netgen log, but for the flatten of a declared-empty cell described below |
| 5    | merged devices per cell that differ: the widths of the merged devices of each model and length, in whole picometres |
| 6    | instance counts per master that differ between layout and source                                      |
| 7    | any mismatch in netgen's JSON report or final result                                                  |
| 8    | a comparison by netgen other than the netlists hold, as described below                               |

Rule 5 compares devices as netgen merges them, so a pull-up drawn as two fingers, written as parallel cards or with `m=2` equals one device of the summed width, while one finger 5 nm narrow or of another length does not. The widths are compared device by device, so a width moved from one series device to another fails even where netgen's property check was switched off. Rule 8 binds netgen's JSON report to the audit's own counts, so a setup line that acts on both sides alike cannot leave part of the design out of the comparison. The top's device count on each side must equal, master by master, the source's instances of cells that hold devices. Every such cell must appear as a compared pair, and netgen's count of each model in the pair must equal the audit's count of merged devices in each netlist, where fingers merge when their model, length, gate, bulk and pair of drain and source agree. Every device-less cell that the Verilog places must be dropped by exactly one flatten line of the comparison output. netgen drops the pins of such a cell with it, so each supply pin must be on a net that the cells with devices give their pins of the same use (VGND and VNB ground, VPB and VPWR power). A finding names its cause once, so a line that netgen repeats is one finding with its count.

Magic writes no instance of a cell without devices (`tap_1`, `fill_1`), so their layout counts are taken from the GDS hierarchy and the rest from the layout netlist. Each is extracted alone and must be an empty subcircuit with exactly its schematic's ports. netgen flattens these cells away on the source side of every clean run. The audit accepts that line only for a cell that the library declares empty, on the source side of the top, for exactly the Verilog's instances, after a schematic replaced the cell's Verilog placeholder, and while the layout netlist lacks the cell. After the audit, `make lvs-block` counts one master (`GREP_MASTER`, `decap_4` by default) in `final.v` and in the layout netlist with `grep` and requires the audit's two counts. The committed report is `doc/reports/lvs_audit.txt`, and `doc/lvs_study.rst` states what it read and found on the clean block.

## 7. Tools

The project needs the following tools on the PATH, with the SKY130 process kit (`sky130A`) under `$PDK_ROOT`.

| Tool                       | Used for                                             |
|----------------------------|------------------------------------------------------|
| `signoff`                  | sign-off of the library: DRC, LVS, LEF, abutment and the rest |
| Magic, Netgen, KLayout     | run by `signoff` for extraction, LVS and DRC; Magic also writes the `.mag` views |
| ngspice                    | the characteriser, and `signoff`'s logic and arcs checks |
| Icarus Verilog             | unit tests of the Verilog models, and the block's testbench |
| OpenROAD                   | place and route of the block                          |
| Python 3.11                | generators and tests, with the packages of `requirements.txt` |

## 8. Sign-off

`make` ends with `signoff run signoff/chelvo.toml`. Only a last line of `SIGNOFF PASS` means that the library is signed off. A last line of `SIGNOFF OPEN` means that every item that failed is listed in `signoff/pending`, with its reason. That file is the one list of what is not met yet, and no release is made while it holds a row. The locked specification lies in `signoff/chelvo.limits.toml` and `signoff/primitives.limits.toml`, which are kept equal to the project's lock.

Where `signoff` itself cannot judge a part of the design, the row's reason starts with `tool:`, says what was seen, and names the project's own check that stands in. No such row is open at present.

The met1 rails are judged by `signoff`'s `lef` check. The fault `split_rail` cuts the VGND rail of every cell wider than one site in two labelled pieces, in a copy of the project, and `lef` refuses it with "no USE GROUND pin has a rail across the whole width". The li1 rail under each met1 rail is a rule of the row template, and a unit test requires it to be one piece across every cell.

Each fault of the project is planted by `signoff`'s check `faults` in a copy of the project and must be caught, as the table below gives.

| Fault          | Planted change                                                        | Caught by                          |
|----------------|-----------------------------------------------------------------------|------------------------------------|
| `split_rail`   | the VGND rail of every cell wider than one site cut in two            | `lef`                              |
| `gmin_high`    | gmin in `[spice] options` raised from 1e-18 S to 1e-16 S              | the characteriser's gmin check     |
| `energy_entry` | one energy entry of `maj3_1` written 1.3 times its measured value    | the characteriser's read-back      |
| `pfet_svt`     | no `hvtp` over the pfets, which then extract as `pfet_01v8`           | `lvs`                              |
| `single_cut`   | the A stack of `inv_1` drawn with one mcon                           | `python3 -m chelvo.redundancy`     |
| `empty_placeholder` | the schematic of `inv_1` left out of the block LVS              | the audit (rule 1)                 |
| `duplicate_ports` | the block's `.subckt` line written with one name for every port label, so VGND and VPWR appear twice | the audit (rule 2) |
| `m_devices`    | the schematic of `inv_1` written with M cards and short model names   | the audit (rule 3)                 |
| `ignored_tap`  | `ignore class chelvo_sc__tap_1` added to the netgen setup             | the audit (rule 4)                 |
| `wrong_variant` | the patch of `pfet_svt`, judged by `make lvs-block`                  | the audit (rule 5)                 |
| `hidden_miswire` | `eval ignore class chelvo_sc__inv_1` in the setup, and the input of one `inv_1` moved to another net in the routed Verilog, so that netgen reports a match | the audit (rule 8, with rule 4) |
