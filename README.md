# Unstak

Unstak is a library of 8-input gates for IHP SG13G2 and the study that ranks them. Each topology (static stack, charge accumulation, domino) is drawn in the kit's 3.78 um row on the 0.48 um CoreSite, so that it abuts sg13g2_stdcell. Schematics are xschem, layouts are Magic Tcl scripts on the kit's tech file, and the row template is measured from the kit's own cells.

## Set-up

Two commands build and check everything:

```
make         # the library views and their reports, then the sign-off
make test    # the project's own tests, then the sign-off
```

The environment must give `PDK_ROOT` (a folder holding `ihp-sg13g2`), `PYTHON_EXE` (a Python with the `klayout` module) and `FLOW_HOME` (the `flow` folder of the OpenROAD flow scripts).

## Tools

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off (DRC, abutment, LVS, extraction, LEF, originality, logic, Liberty and arcs against ngspice, rebuilt views) |
| Magic | layout from the cell scripts, and LEF |
| xschem | schematics, netlisted for LVS and for simulation |
| ngspice 45 | benches and characterisation with the kit's models |
| Python with NumPy (`PYTHON_EXE`) | the field solution of the comb capacitor's cross-section |
| KLayout (Python module) | measurement of the row template on the kit's GDS |
| OpenROAD flow scripts (`FLOW_HOME`), with Yosys and OpenROAD | placement and routing of the comparator bank |
| OpenSTA (`sta`) | timing of each comparator from our Liberty and the kit's |
| tclsh with tcllib's tcltest | the project's own tests |

`signoff run signoff/unstak.toml` prints a verdict as its last line. Only `SIGNOFF PASS` means that the library is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, with its reason, and is still open.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/CELL/` | schematic, symbol and layout script of each cell, with the cell's own subcircuits |
| `layout/` | Magic Tcl procedures shared by the layout scripts |
| `block/` | the comparator bank: RTL, flow configuration, constraints and timing script |
| `tech/` | the template measurement and the template it writes |
| `char/` | characterisation drivers, the shared ngspice layer and the design benches' drivers |
| `benches/` | ngspice decks |
| `lef/` | committed LEF views, written by Magic |
| `lib/` | committed Liberty, one file per corner, written by the characteriser |
| `verilog/` | committed Verilog models with specify blocks, written from the typical Liberty |
| `doc/` | design notes and the review table |
| `reports/` | short committed reports, each naming the run that made it |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `tests/` | own tests (`tclsh tests/all.tcl`), their inputs and planted faults |

Built files go to `build/`, which is not committed. The committed `tech/template.tcl`, `lef/*.lef`, `lib/*.lib` and `verilog/*.v` are compared with freshly built copies by the sign-off. After a deliberate change, copy the file from `build/tech/`, `build/lef/`, `build/lib/` or `build/verilog/` over the committed one.

Every tool that the specification names is installed on the build machine, so no substitute is used.
