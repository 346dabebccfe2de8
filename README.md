# HUSTLE

HUSTLE is a small standard-cell library for IHP SG13G2 that moves logic signals between the 1.2 V core supply (VDD) and the 3.3 V I/O supply (VDDH), together with a study of which up-shifter topology wins once it is laid out and extracted. Every cell is generated in Python from the project's own device primitives, a rule table read from the PDK and the project's own channel router, and every cell is signed off with the kit's DRC, LVS and extraction through the `signoff` command. The cell template is described in [doc/template.rst](doc/template.rst).

## Building and testing

You need two commands, run from the repository's root:

```
make        # creates .venv from PyPI if missing, then builds GDS, LEF, geometry summaries, extractions, the characterised Liberty, the other views and the routed block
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
| LS_DCVSL_X1 X, LS_CM_X1 X | 0.05 pF |

The power tables take `input_transition_time` and `total_output_net_capacitance` as their axes, as the kit's sg13g2_stdcell Liberty does, because OpenSTA's internal-power model accepts no other axis and stops `report_power` on any other (STA-0226). The timing tables keep `input_net_transition`. `tests/test_liberty.py` links a netlist of every logic cell against each corner's Liberty and runs `report_checks`, `report_check_types -max_slew -max_capacitance` and `report_power` with every input at an activity of 0.2 of a 5 ns clock, as the final report of a flow does, and fails on any Critical, Error or Warning line or a missing power report.

Each limit keeps the output's 20 % to 80 % transition at or under 2 ns at the slow corner, from 1.25 ns (LS_CM_X1) to 1.97 ns (LS_DCVSL_X1) in the characterisation that made the committed files. A cell whose output does not reach its levels within the hold at some grid point is left out of that corner's library, and each such point is written to `build/lib/misses.csv` with its cell, arc, slew and load. Every row of that file stands in `signoff/pending`, and a test holds the two to each other. `make` runs one ngspice process for each cell, corner, arc and input slew, on as many workers as the machine has cores (`make WORKERS=4` to use fewer).

The up-shifters carry `is_level_shifter`, `level_shifter_type : LH`, the data pin, and input and output voltage ranges that span the two corners. ISO_AND_X1 carries `is_isolation_cell` with ISO as its enable and A as its data pin. Each cell's function is written once, in `hustle/library.py`, and both the Liberty and the Verilog are printed from it. The Verilog models in `verilog/` have a `specify` block whose delays are the tt `cell_rise` and `cell_fall` at the third input slew (0.1 ns) and the fourth load of each arc, as the first lines of each file state.

## Netlist for the kit's LVS deck

`cdl/hustle.cdl` is the netlist to give the kit's own KLayout LVS deck (`libs.tech/klayout/tech/lvs/run_lvs.py --netlist cdl/hustle.cdl`) when you check a layout that holds HUSTLE cells. It is generated by `hustle/cdl.py` from the schematics in `cells/`, with M-prefixed MOS devices as in the kit's own CDL, and CI compares the committed file with a fresh one. Every port is labelled on the text purpose of its metal (Metal1.text, Metal2.text) over a pin-purpose shape, as in the kit's cells, and on the pin purpose too.

The deck is not part of CI, and signoff's lvs (Magic and Netgen) is the check that signs off. Run by hand on the cells built at the landing of this view, the deck matched INV_LV_X1 and LS_DCVSL_X1, and it matched LS_DCVSL_X1 again when the cell was redrawn with its keepers. TAP, FILL and FILL3 hold no device, and the deck extracts no circuit from such a cell, so it reports a mismatch for each of them alone, as it does for the kit's own sg13g2_fill_2.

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
| `hustle/` | rules, template, primitives, router, cell generators, LEF writer, characteriser with its Liberty writer, Verilog and CDL writers, template check, the gate-stress check that runs after each bench, the lowest-VDDL search, the sizing study with its keeper screen, and the topology table |
| `cells/` | hand-written schematics, one `.spice` file a cell |
| `benches/` | ngspice testbenches that `signoff` runs on the extracted netlists, generated by `hustle/benches.py` except `ties.sp`; `ref_inv.sp` and `ref_levelup.sp` run the kit's sg13g2_inv_1 and sg13g2_LevelUp, and `isolation.sp` holds each up-shifter behind ISO_AND_X1 with VDD off. Each generated bench writes the voltages of its device's nets after the transient, and `hustle/stress.py` reads them with the netlist that ran and prints the largest gate-source, gate-drain and drain-source voltage of its thin- and thick-oxide devices |
| `lef/`, `lib/`, `verilog/`, `cdl/` | committed LEF, Liberty, Verilog and CDL views, rebuilt and compared in CI |
| `geometry/` | a generated summary of each built layout (size, shapes, area and a digest a layer, pin shapes and labels), rebuilt and compared in CI, so that every layout change shows in the diff of its commit |
| `block/` | the routed block: its netlist, SDC, OpenROAD flow (`make block`), the script that merges its GDS, the OpenRCX extraction and the OpenSTA timing and power at tt and ss, described in [doc/block.rst](doc/block.rst) |
| `signoff/` | `hustle.toml`, the locked `hustle.limits.toml`, and `pending` |
| `tests/` | pytest tests, with `cases/` (inputs the project writes) and `faults/` (deliberate test bugs as patches); files taken from elsewhere will go in `fixtures/`, which holds none yet |
| `doc/` | the generated template, block figures and sizing study, the topology table of a named run, and the design review |
