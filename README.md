# amber-arbiter

amber-arbiter is a cell library for IHP SG13G2 and the C++17 tool that draws it. The library holds
two-way mutual exclusion elements (MUTEXes) for asynchronous on-chip interconnect and the few cells
that a block needs around them, on the `amber_a8t` template: rows of 3.36 um, eight Metal1 tracks of
0.42 um, on a site of 0.48 um. The tool reads the kit's rule values at run time, draws every cell from
its hand-written schematic in `cells/`, and writes GDS and LEF. It characterises the extracted cells in
ngspice and writes Liberty at the specification's two corners.

Drawn so far: `inv_x1`, `nand2_x1`, `buf_x2`, `tiehi`, `tielo`, `mutex2_fc`, `mutex2_dft`, `tap` and `fill1`. What is still open stands in
`signoff/pending`, one row an item.

## Set-up and use

Two commands do all set-up on a fresh machine and run everything:

```
make          # installs what is missing, builds build/bin/amber-arbiter, draws every cell,
              # extracts it and writes the views into build/
make test     # the above, then the unit tests (ctest), the fault simulator on every gate model,
              # characterisation at both corners into build/lib, the routed block, the pytest
              # harness and `signoff run` whole, whose planted faults redraw the cells in a copy
              # of the project, and then how long each of signoff's benches took
```

`make results`, which CI does not run, characterises our cells and the kit's sg13g2_inv_1,
sg13g2_nand2_1, sg13g2_nor4_1 and tied-NOR4 MUTEX at both corners, one ngspice session per corner with
the two side by side, and writes `doc/results.rst` from them. It takes a few minutes on two cores.

`make setup` (called by both) installs the Debian packages `cmake`, `g++`, `make`, `catch2`,
`nlohmann-json3-dev` and `tcl` where they are missing, and a Python venv in `build/venv` with pytest
and KLayout's Python module from `tests/requirements.txt`. Catch2 v3 and nlohmann-json are the Debian
packages of those names, as planned. It stops when a tool of the machine that the project needs is
missing.

`make testmode-plot`, which CI does not run either, installs matplotlib into the venv from
`scripts/plot_requirements.txt`, runs the `midrail_inputs` bench at tt through `signoff sim` and
writes the plot `doc/testmode_midrail.png` of the test-mode document from it.

`make block` places and routes the block `arbiter_bank` with OpenROAD-flow-scripts from
`$FLOW_HOME` and the project's platform in `flow/platform`, and leaves `6_final.odb`, `6_final.gds` and
`6_final.def` in `build/block`, where the `routed` check of `signoff` finds them. It takes under a
minute on two cores. `make test` runs it before the harness (see the block document).

`make faults` rewrites the generated tables at the end of `doc/faults.rst` from `amber-arbiter faults`
on the paper's two models in `tests/cases/gates` and on every `cells/*.gates`. The harness fails when
the committed tables differ from what the tool prints.

`make verilog` writes the Verilog view, `build/verilog/amber_a8t.v`, from the typical Liberty file
`lib/amber_a8t_typ_1p20V_25C.lib`, and the committed `verilog/amber_a8t.v` is a copy of it.

## Tools the project needs

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC, abutment, LVS, extraction, LEF, logic and every specification row |
| KLayout, Magic, Netgen, ngspice | run by `signoff`, and KLayout's Python module by the harness |
| OpenROAD-flow-scripts in `$FLOW_HOME`, with OpenROAD, Yosys and KLayout | `make block` |
| `tclsh` | the harness's test of the flow's route guard |
| Icarus Verilog (`iverilog`, `vvp`) | the harness's tests of the functional Verilog and of the Verilog view |
| the IHP SG13G2 kit under `$PDK_ROOT` | rule values, device models and decks, read where they lie |

`signoff run signoff/amber.toml` judges the library. Its last line decides: only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

## Commands

| command | does |
|---|---|
| `amber-arbiter template` | prints the template's numbers and the tap distance derived from LU.a and LU.b; takes no options or cells |
| `amber-arbiter draw [--cells DIR] [--out DIR] [CELL...]` | draws cells into `OUT/gds` and `OUT/lef` |
| `amber-arbiter characterise --corner NAME [--netlists DIR] [--run DIR] [--lef DIR] [--lib FILE] [CELL...]` | one ngspice session over every cell's arcs, grid points and static states on `build/extracted`; prints each cell's mean figures and writes Liberty (see the Characterisation document); before ngspice starts it checks the cell list, each netlist's subcircuit and ports and, with `--lib`, each cell's LEF; `make characterise` runs both corners side by side |
| `amber-arbiter access [--figures] [--lef DIR] [--cells DIR] [CELL... \| --netlist FILE]` | prints each pin's Metal2 access points from `DIR/CELL.lef` (default `build/lef`) and exits 1 when a signal pin has fewer than two, or when the LEF's pins differ from the ports of the schematic in `--cells` (default `cells`) or of the netlist's subcircuit, which exclude each other; `--figures` prints `points = N` for the `access` bench (see the Pin access document) |
| `amber-arbiter verilog [--cells DIR] [--liberty FILE] [--out FILE]` | writes the Verilog view: the functional model of every cell but `tap` and `fill1` from `DIR/CELL.v` with a `specify` block of path delays from the Liberty file (default `lib/amber_a8t_typ_1p20V_25C.lib`), as one file (default `build/verilog/amber_a8t.v`); exits 1 on a Liberty file it cannot read, naming the line and column (see the Characterisation document) |
| `amber-arbiter faults [--cells DIR] [--length N] [--rst] MODEL...` | collapses the stuck-at faults of each gate model, a cell's `DIR/CELL.gates` checked against `DIR/CELL.spice` or a `.gates` file, and prints each fault's shortest test of up to N single-input changes from reset (default 3) and the coverage it computed; exits 1 on a model it cannot read, naming the line (see the Fault simulation document) |
| `amber-arbiter results [--runs DIR] [--lef DIR] [--kit-lef FILE] [--out FILE]` | writes the Results document from the sessions of `make results` (default `build/results`), with areas from our LEF and the kit's |

## Layout of the repository

| folder | holds |
|---|---|
| `src/geom`, `src/tech`, `src/gds`, `src/lef` | geometry core, rule file and template, GDS and LEF writers, LEF reader |
| `src/access` | Metal2 access points of each pin |
| `src/spice`, `src/characterise` | ngspice sessions and their measurements, the cells' arcs and states |
| `src/liberty`, `src/verilog` | Liberty writer and reader, Verilog view writer |
| `src/faults` | gate models and the stuck-at fault simulator |
| `src/cells` | schematic reader and one recipe per cell |
| `cells` | schematics, gate models and functional Verilog |
| `lef`, `lib` | committed LEF and Liberty, compared with the rebuilt ones by signoff |
| `verilog` | committed Verilog view, written by `make verilog` |
| `signoff` | configuration, locked limits, locked pending list |
| `benches` | ngspice decks of the specification's benches |
| `flow/platform`, `flow/arbiter_bank` | the OpenROAD-flow-scripts platform of the template, and the routed block's RTL, constraints and configuration |
| `tests` | Catch2 unit tests, pytest harness, `cases` (our inputs), `fixtures` (taken from elsewhere), `faults` (planted test bugs) |
| `scripts` | set-up, the staggered-tap arrangement for the kit's DRC, each bench's time after `signoff run` and the test-mode document's plot |
| `doc` | template, cells, pin access, characterisation, fault simulation, the test mode of mutex2_dft, the routed block, the design review's result and the results beside the kit's cells |
