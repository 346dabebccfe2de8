# HUSTLE

HUSTLE is a small standard-cell library for IHP SG13G2 that moves logic signals between the 1.2 V core supply (VDD) and the 3.3 V I/O supply (VDDH), together with a study of which up-shifter topology wins once it is laid out and extracted. Every cell is generated in Python from the project's own device primitives, a rule table read from the PDK and the project's own channel router, and every cell is signed off with the kit's DRC, LVS and extraction through the `signoff` command. The cell template is described in [doc/template.rst](doc/template.rst).

## Building and testing

You need two commands, run from the repository's root:

```
make        # creates .venv from PyPI if missing, then builds GDS, LEF, geometry summaries, extractions, the characterised Liberty, the other views, the routed block and the datasheets
make test   # the template check, the Icarus equivalence, the unit tests, the sizing study, signoff run signoff/hustle.toml, the topology table, then the open items
```

`make` writes everything it builds under `build/`. Layouts, extractions and waveforms are never committed. `make test` runs the template check and the equivalence first, then the unit tests (on `UNIT_WORKERS` pytest workers, 2 by default) beside the sizing study (on `WORKERS`, the machine's cores by default), each line labelled with its part, and each part ends with its wall time and the CPU time of every process that it ran. `signoff run` follows the sizing study, whose `doc/sizing.rst` it compares, and the topology table follows `signoff run`.

## Liberty and Verilog

`lib/hustle_tt.lib` and `lib/hustle_ss.lib` are characterised by `hustle/characterize.py` with ngspice on the netlists that `signoff extract` writes (`build/extracted/`), at the specification's tt and ss corners. Each logic cell is measured over a grid of 7 input slews (0.02 to 2 ns) by 7 loads, from 2 % of the output's `max_capacitance` up to that limit. Each input edge is a straight ramp from 0 to the input pin's own supply, starting from the operating point before it and followed by a 10 ns hold. Delay is taken at 50 % and slew from 20 % to 80 % of each pin's own supply, as the library header states.

| figure | how it is measured |
|---|---|
| `cell_rise`, `cell_fall`, `rise_transition`, `fall_transition` | the output edge that each input edge causes, with the other inputs held where the arc passes |
| `internal_power` | energy from VDD and from VDDH (one group each, `related_pg_pin`) over the edge and its hold, less that supply's leakage in the final state, and less the load's C V^2 from the output's supply when the output rises, in pJ |
| `leakage_power` | power from the supplies and the input drivers at an operating point in each input state, entered by a transient from the opposite input levels, with every net of the cell carried over by `.nodeset` |
| `capacitance` | input charge over the swing, the mean over the grid, with `rise_capacitance` and `fall_capacitance` and their ranges |

| output | `max_capacitance` |
|---|---|
| INV_LV_X1 Y, BUF_HV_X1 X | 0.2 pF |
| ISO_AND_X1 X | 0.1 pF |
| LS_DCVSL_X1 X, LS_CM_X1 X, LS_BOOST_X1 X | 0.05 pF |

The power tables take `input_transition_time` and `total_output_net_capacitance` as their axes, as the kit's sg13g2_stdcell Liberty does, because OpenSTA's internal-power model accepts no other axis and stops `report_power` on any other (STA-0226). The timing tables keep `input_net_transition`. `tests/test_liberty.py` links a netlist of every logic cell against each corner's Liberty and runs `report_checks`, `report_check_types -max_slew -max_capacitance` and `report_power` with every input at an activity of 0.2 of a 5 ns clock, as the final report of a flow does, and fails on any Critical, Error or Warning line or a missing power report.

Each limit keeps the output's 20 % to 80 % transition at or under 2 ns at the slow corner, from 1.25 ns (LS_CM_X1) to 1.97 ns (LS_DCVSL_X1 and LS_BOOST_X1) in the characterisation that made the committed files. A cell whose output does not reach its levels within the hold at some grid point is left out of that corner's library, and each such point is written to `build/lib/misses.csv` with its cell, arc, slew and load. Every row of that file stands in `signoff/pending`, and a test holds the two to each other. `make` runs one ngspice process for each cell, corner, arc and input slew, on as many workers as the machine has cores (`make WORKERS=4` to use fewer).

The up-shifters carry `is_level_shifter`, `level_shifter_type : LH`, the data pin, and input and output voltage ranges that span the two corners. ISO_AND_X1 carries `is_isolation_cell` with ISO as its enable and A as its data pin. Each cell's function is written once, in `hustle/library.py`, and both the Liberty and the Verilog are printed from it. The Verilog models in `verilog/` have a `specify` block whose delays are the tt `cell_rise` and `cell_fall` at the third input slew (0.1 ns) and the fourth load of each arc, as the first lines of each file state.

## LEF

`lef/hustle_site.lef` defines HustleSite, and `lef/CELL.lef` holds one abstract a cell, written by `hustle/lef.py` from the built layout's own shapes. Each macro names its GDS structure with `FOREIGN`, its pins come from the labelled pin shapes, and every other shape on Metal1 to Metal5 and TopMetal1 is an obstruction. As in the kit's sg13g2_stdcell LEF, each signal pin carries `ANTENNAGATEAREA` (model `OXIDE1`) for the gate area that its net reaches inside the cell, GatPoly over Activ, and `ANTENNADIFFAREA` for the source and drain area that it reaches, Activ outside GatPoly, both on the pin's own metal. An input always has a gate area and an output always has a diffusion area, and LS_CM_X1's X has both, because X also drives a gate inside the cell. Thick-oxide gates are counted under `OXIDE1` as well, because the kit's technology LEF defines no other antenna model. `block/flow.tcl` runs `check_antennas` on the routed block and stops on any net over the antenna ratios.

LS_BOOST_X1 is the only cell that draws above Metal2. Its two cap_cmim lie between Metal5 (bottom plate, on A or AN) and TopMetal1 (top plate, on N2 or N1), and each plate reaches Metal1 through a via stack of Via1 to Via4, with a TopVia1 on a Metal5 island for the top plate. The stacks stand at least Mn.b clear of the VDDH stripe's y range, and the template check holds every cell to that and to half of TM1.b and MIM.b from its sides. The macro obstructs the stacks' Metal2 to Metal4 pads, both Metal5 plates and islands, and both TopMetal1 plates, so a router keeps its Metal2 to Metal5 wires clear of them. The block's Metal4 VDDH straps stand over TAP columns only, and a unit test places LS_BOOST_X1 against a TAP column in every flip and holds each strap and via of the grid to its layer's spacing from the cell's obstructions.

For INV_LV_X1 the gate area is 0.74 x 0.13 + 1.00 x 0.13 = 0.2262 um2 from the W and L in `cells/INV_LV_X1.spice`, and the drain area is 0.34 x 0.74 + 0.34 x 1.00 = 0.5916 um2 from the two drain boxes in the diffusion section of `geometry/INV_LV_X1.txt`. `tests/test_lef.py` holds the written LEF to these two numbers, and a copy of the writer that counts one gate twice (`tests/faults/lef_gate_counted_twice.patch`) fails it.

## Datasheets

`doc/cells/index.rst` lists every cell, and `doc/cells/CELL.rst` is its datasheet: function, pins, size, a picture of the layout, delay, slew, energy and leakage at tt and ss with a plot of delay against load, and for the shifters their bench figures and their outputs with VDD off. `hustle/datasheet.py` writes them in `make` from the committed Liberty, geometry summaries, `doc/results.csv` and `doc/sizing.rst`, and from the built GDS, and CI compares the committed files with the rebuilt ones. `doc/results.csv` holds the figures of the topology table, written by `hustle/report.py` from the sign-off report, and its first line names the run, which every datasheet names in turn. It is recorded, with `doc/results.rst`, from a `make test` run of a committed tree, and the datasheets are rebuilt in the same commit.

## Netlist for the kit's LVS deck

`cdl/hustle.cdl` is the netlist to give the kit's own KLayout LVS deck (`libs.tech/klayout/tech/lvs/run_lvs.py --netlist cdl/hustle.cdl`) when you check a layout that holds HUSTLE cells. It is generated by `hustle/cdl.py` from the schematics in `cells/`, with M-prefixed MOS devices as in the kit's own CDL and each cap_cmim as a C line with its top plate first (`CB1 N1 AN cap_cmim w=1.14u l=1.145u m=1`), the form that the deck's netlist reader takes, and CI compares the committed file with a fresh one. Every port is labelled on the text purpose of its metal (Metal1.text, Metal2.text) over a pin-purpose shape, as in the kit's cells, and on the pin purpose too.

The deck is not part of CI, and signoff's lvs (Magic and Netgen) is the check that signs off. Run by hand on the cells built at the landing of this view, the deck matched INV_LV_X1 and LS_DCVSL_X1, and it matched LS_DCVSL_X1 again when the cell was redrawn with its keepers. In its default mode it matched LS_BOOST_X1 with both capacitors ("Netlists match") when the cell landed. TAP, FILL and FILL3 hold no device, and the deck extracts no circuit from such a cell, so it reports a mismatch for each of them alone, as it does for the kit's own sg13g2_fill_2.

## Using HUSTLE in your own OpenROAD flow

Read the kit's technology LEF first (`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef`), then `lef/hustle_site.lef`, which defines the site, and then every other `lef/*.lef`, one cell a file. Time the design with `lib/hustle_tt.lib` or `lib/hustle_ss.lib`, simulate it with the models in `verilog/`, and give `cdl/hustle.cdl` to the kit's LVS deck.

Every cell sits in rows of HustleSite, 0.48 by 9.24 um, with alternate flips. Put the core's corner on the site grid, because `initialize_floorplan` moves a core whose corner is off it (IFP-0028). The project's tracks are made on Metal1 to Metal5 with `make_tracks <layer> -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42`, and not with the IHP platform's track script, whose offsets differ. TAP must end every row (`place_endcaps -left_edge TAP -right_edge TAP`) and must also stand in columns at the same x in every row, placed and fixed before placement. `tapcell` puts mid-row TAPs in a checkerboard, so place the columns yourself as `block/flow.tcl` does. Fill the rows with `filler_placement {FILL3 FILL}` and leave no one-site gap, which would cut the rails and the VDDH stripe. Route the signals with `set_routing_layers -signal Metal2-Metal5`, because `detailed_route -bottom_routing_layer` is refused (DRT-0509).

VSS and VDD follow the Metal1 rails, which pdngen draws as followpins. pdngen refuses VDDH straps that nothing connects (PDN-0213), so `block/hustle_power.tcl` draws the VDDH row wires, the Metal4 straps of every supply and their via stacks through odb. After your floorplan, your TAP placement and a `global_connect` that puts the supply pins on nets named VDD, VDDH and VSS, source it and call its procedures:

```
source block/hustle_power.tcl
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name core -voltage_domains CORE
add_pdn_stripe -grid core -layer Metal1 -width $hustle::rail_width -followpins
pdngen
hustle::power_grid [hustle::tap_columns TAP] TAP
hustle::check_grid
```

| procedure | arguments | what it does |
|---|---|---|
| `hustle::tap_columns` | TAP master (default TAP) | returns the left x, in um, of every TAP column that stands at the same x in every row |
| `hustle::power_grid` | TAP column x in um, TAP master (default TAP) | runs the five procedures below in order and returns the straps' spans |
| `hustle::supply_wires` | none | marks VSS, VDD and VDDH special and returns a new special wire on each |
| `hustle::row_wires` | special wires | draws one Metal2 wire over each row's VDDH stripe |
| `hustle::straps` | special wires, TAP column x in um | draws the VSS, VDDH and VDD straps on Metal4 over each column, with Via1 to Via3 stacks to the rails and Via2 and Via3 stacks to the stripes, and returns their spans |
| `hustle::check_straps` | strap spans, TAP master (default TAP) | fails unless every strap lies over a TAP in every row |
| `hustle::supply_pins` | strap spans | pins each supply on Metal4 at the top of its straps |
| `hustle::check_grid` | nets (default VSS VDD VDDH) | runs `check_power_grid` on each net and fails unless it finds every shape connected |

A procedure that fails raises a Tcl error with its reason. The row wires make each row's stripe one shape and join the TAP columns before any other cell is placed, and without them `check_power_grid` finds VDDH unconnected at that point. Run `hustle::check_grid` again after placement and filling, because a cell flipped against its row puts its VSS pin on the VDD rail and still passes `check_placement`.

You can also run `block/flow.tcl` on your own netlist, from the repository's root, with these settings in the environment:

| setting | default | meaning |
|---|---|---|
| `PDK_ROOT` | `/opt/pdk` | the PDK |
| `BLOCK_LEF` | `build/lef` | the folder of `hustle_site.lef` and the cells' LEF (`lef` for the committed views) |
| `BLOCK_LIB` | `lib/hustle_tt.lib` | the Liberty |
| `BLOCK_NETLIST` | `block/hustle_block.v` | the structural Verilog netlist |
| `BLOCK_SDC` | `block/hustle_block.sdc` | the constraints |
| `BLOCK_DESIGN` | `hustle_block` | the top module, which also names the outputs |
| `BLOCK_OUT` | `build/block` | the folder of the outputs |
| `BLOCK_ROWS` | 6 | the number of rows |
| `BLOCK_UTILISATION` | 0.50 | the share of the core that cells and TAPs fill |
| `BLOCK_DENSITY` | 0.45 | the target density of global placement |
| `BLOCK_SEED` | 7 | the seed of detailed routing |

The flow writes the placed and the routed database, the DEF and a figures file with the core, the utilisation, the wire length, the vias, the routing violations and the count of each cell. It stops on a garbled setting, a TAP column missing from a row, a strap off a TAP, an unconnected supply before or after placement, an empty site, a one-site gap, any routing violation or a net over the antenna ratios. Your netlist can use any of the cells. Only the project's own block must hold every cell, which is checked where its figures are read for `doc/block.rst`. A unit test routes `tests/cases/block/user_lanes.v` (12 lanes that mix LS_DCVSL_X1 and LS_CM_X1, and INV_LV_X1 chains, 60 cells) at 65 % in 6 rows with a density of 0.70 and holds it to zero routing violations and a clean `check_power_grid` on every supply.

The kit's KLayout LVS deck must run in deep mode on a block (`run_lvs.py --run_mode=deep`). In its default flat mode the cells' own pin labels merge into the top nets (a net named `A|X`), so its port check fails on any hierarchical block. Give it a netlist in which a subcircuit of your block instantiates the cells and includes `cdl/hustle.cdl`. OpenROAD's `write_cdl -masters cdl/hustle.cdl -include_fillers` writes that subcircuit from the routed database, and you append `cdl/hustle.cdl` to it. Run by hand outside CI, the deck matched the project's block and the routed `user_lanes` block in deep mode and failed both in flat mode. The script exits with 0 in both cases, so read its Outcome line.

## Tools you need

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: kit DRC, abutment, LVS, extraction, LEF, logic, Liberty and the benches over corners |
| IHP SG13G2 PDK under `PDK_ROOT` (default `/opt/pdk`) | rule values, layer map, device models |
| Python 3.11 with `venv` | the generators and tests (`requirements.txt`) |
| ngspice, Magic, Netgen, KLayout, OpenSTA, Yosys, Icarus Verilog | called by `signoff` and by the tests; ngspice also characterises the cells and OpenSTA times the block |
| OpenROAD | places and routes the block and extracts its wires with OpenRCX |

Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending` with its reason, and `make test` prints that list at its end.

## Layout of the repository

| folder | contents |
|---|---|
| `hustle/` | rules, template, primitives, router, cell generators, LEF writer with the antenna areas, datasheet writer, characteriser with its Liberty writer, Verilog and CDL writers, template check, the gate-stress check that runs after each bench, the lowest-VDDL search, the sizing study with its keeper screen, and the topology table |
| `cells/` | hand-written schematics, one `.spice` file a cell |
| `benches/` | ngspice testbenches that `signoff` runs on the extracted netlists, generated by `hustle/benches.py` except `ties.sp`; `ref_inv.sp` and `ref_levelup.sp` run the kit's sg13g2_inv_1 and sg13g2_LevelUp, and `isolation.sp` holds each up-shifter behind ISO_AND_X1 with VDD off. Each generated bench writes the voltages of its device's nets after the transient, and `hustle/stress.py` reads them with the netlist that ran and prints the largest gate-source, gate-drain and drain-source voltage of its thin- and thick-oxide devices |
| `lef/`, `lib/`, `verilog/`, `cdl/` | committed LEF, Liberty, Verilog and CDL views, rebuilt and compared in CI |
| `geometry/` | a generated summary of each built layout (size, shapes, area and a digest a layer, pin shapes, sources and drains, and labels), rebuilt and compared in CI, so that every layout change shows in the diff of its commit |
| `block/` | the routed block: its netlist, SDC, OpenROAD flow (`make block`), the supply grid procedures that the flow and your own script can source (`hustle_power.tcl`), the script that merges its GDS, the OpenRCX extraction and the OpenSTA timing and power at tt and ss, described in [doc/block.rst](doc/block.rst) |
| `signoff/` | `hustle.toml`, the locked `hustle.limits.toml`, and `pending` |
| `tests/` | pytest tests, with `cases/` (inputs the project writes) and `faults/` (deliberate test bugs as patches); files taken from elsewhere will go in `fixtures/`, which holds none yet |
| `doc/` | the generated template, block figures and sizing study, the topology table of a named run with its figures as CSV, the datasheets in `cells/`, and the design review |
