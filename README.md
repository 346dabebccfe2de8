# HUSTLE

HUSTLE is a small standard-cell library for IHP SG13G2 that moves logic signals between the 1.2 V core supply (VDD) and the 3.3 V I/O supply (VDDH), together with a study of which up-shifter topology wins once it is laid out and extracted. Every cell is generated in Python from the project's own device primitives, a rule table read from the PDK and the project's own channel router, and every cell is signed off with the kit's DRC, LVS and extraction through the `signoff` command. The cell template is described in [doc/template.rst](doc/template.rst).

## Building and testing

You need two commands, run from the repository's root:

```
make        # creates .venv from PyPI if missing, then builds GDS, LEF, views and extractions
make test   # unit tests, the template check, signoff run signoff/hustle.toml, then the open items
```

`make` writes everything it builds under `build/`. Layouts, extractions and waveforms are never committed.

## Tools you need

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: kit DRC, abutment, LVS, extraction, LEF, logic, Liberty and the benches over corners |
| IHP SG13G2 PDK under `PDK_ROOT` (default `/opt/pdk`) | rule values, layer map, device models |
| Python 3.11 with `venv` | the generators and tests (`requirements.txt`) |
| ngspice, Magic, Netgen, KLayout, OpenSTA, Yosys, Icarus Verilog | called by `signoff` and by the tests |

Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending` with its reason, and `make test` prints that list at its end.

## Layout of the repository

| folder | contents |
|---|---|
| `hustle/` | rules, template, primitives, router, cell generators, LEF, Liberty and Verilog writers, template check |
| `cells/` | hand-written schematics, one `.spice` file a cell |
| `benches/` | ngspice testbenches that `signoff` runs on the extracted netlists |
| `lib/`, `verilog/` | committed Liberty and Verilog views, rebuilt and compared in CI |
| `signoff/` | `hustle.toml`, the locked `hustle.limits.toml`, and `pending` |
| `tests/` | pytest tests, with `cases/` (inputs the project writes), `fixtures/` (files from elsewhere) and `faults/` (deliberate test bugs as patches) |
| `doc/` | template, design review and user guide |
