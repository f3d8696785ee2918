# ixrowdecks

ixrowdecks builds ixrow33, a 3.3 V cell library for IHP SG13G2 made only of sg13_hv_nmos and sg13_hv_pmos,
and the rule decks that tell whether such a home-made library is usable in rows. Every layout is compiled
from a stick diagram in sticks/, with every dimension taken from the row table rules/ixrow33.json. The
schematics in schematics/ are Hdl21 modules and give the reference netlists in views/spice/. LVS compares the
layout against them, and the netlist never comes from the layout.

## Set-up

On a fresh clone, with the tools below on PATH and the kit under `$PDK_ROOT`, either command works alone.

| Purpose | Command |
|---|---|
| build the library and sign it off | `make signoff` |
| run the tests | `make test` |

Both make the two venvs first (build/venv with klayout and pytest, build/hdl21-venv with Hdl21 and ihp-hdl21
only). `make signoff` builds the cells and views, extracts and characterises them, places and routes the tile,
and then runs `signoff run signoff/ixrow33.toml`. Only a last line of SIGNOFF PASS means that the library is
signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending with its reason, and the
library is not signed off. `make test` builds the layouts, views, extracted netlists, characterisation and
routed tile that the tests read, and runs each test file in a pytest of its own, as many at once as JOBS (the
core count unless given). .ci/run installs the apt packages that the build uses, runs both commands and prints
the time of each stage and the open items.

## Tools

| Tool | Used for |
|---|---|
| signoff | sign-off of the library: kit DRC and LVS, abutment, extraction, LEF, models (required) |
| KLayout 0.30 (Python module klayout, pinned in requirements.txt) | stick compiler, LEF writer, the three rule decks, tests |
| liberty-parser 0.0.29 with lark and sympy (pinned in requirements.txt) | the Liberty reader of decks/qa.py |
| Hdl21 7.0.0 and ihp-hdl21 7.0.0 | schematics, in build/hdl21-venv, pinned in schematics/requirements.txt |
| ngspice 45 (libngspice) | characterisation, and the benches of signoff |
| Magic, Netgen | run by signoff |
| Icarus Verilog | the tile's write-enable testbench |
| OpenROAD-flow-scripts in $FLOW_HOME | the routed tile, from a platform copy in build/platform (tile/README.md) |
| IHP SG13G2 under $PDK_ROOT/ihp-sg13g2 | device models, DRC and LVS decks |

decks/qa.py reads Liberty with the registry's liberty-parser rather than the project's own reader in
ixrowdecks/liberty.py, so that the deck judges a library's files with a parser that the project did not write.
It reads both ixrow33 corners and the kit's Liberty with the same cells, pins and leakage conditions as the
project's reader (tests/test_qa.py).

After a change of a stick, a schematic or the characteriser, `make update-views update-models` copies the
generated LEF, SPICE, Liberty and Verilog into views/, where signoff compares them with a fresh build.

`make datasheets` writes one page a cell into doc/datasheets from the Liberty in views/lib and the per-state
leakage in build/char, and refuses when the two are not from the same characterisation. `make leakage` writes
reports/leakage.md, which sets every state of every cell with logic beside the nearest sg13g2_stdcell cells
(cells/sg13g2_nearest.json) at every corner, from the kit's Liberty and from the kit's cells as `signoff extract`
writes them. Both print the commit that `git describe` gives, and no check compares it.

## Library

| Cell | Function | Sites | Size (um) |
|---|---|---|---|
| INV_X1 | Y = !A | 3 | 1.44 x 5.04 |
| TIEHI | Y = 1 through a gate-isolated pmos | 3 | 1.44 x 5.04 |
| TIELO | Y = 0 through a gate-isolated nmos | 3 | 1.44 x 5.04 |
| TAP | n-tie to VDD, p-tie to VSS | 3 | 1.44 x 5.04 |
| CFGLAT | Q follows D while WE = 1, holds while WE = 0 (node `store`) | 14 | 6.72 x 5.04 |
| RMUX2 | Y = A0 when the stored select is 0, else A1; the select latch loads S while WE = 1 | 21 | 10.08 x 5.04 |
| CFGDFF | Q takes D at the rising edge of CLK (nodes `master` and `slave`) | 25 | 12.00 x 5.04 |
| BUF_X2 | Y = A, two stages, twice INV_X1's drive | 7 | 3.36 x 5.04 |
| INV_X4 | Y = !A, four fingers of INV_X1 | 8 | 3.84 x 5.04 |
| RMUX4 | Y = A[stored select]; two select latches load S0 and S1 while WE = 1 (nodes `store0` and `store1`) | 43 | 20.64 x 5.04 |
| XSW2 | YA = A and YB = B when the stored bit is 0, crossed when it is 1; the latch loads S while WE = 1 | 30 | 14.40 x 5.04 |
| FILL1 | rails, wells, oxide and pSD band | 1 | 0.48 x 5.04 |
| FILL2 | rails, wells, oxide and pSD band | 2 | 0.96 x 5.04 |

The row template is described in doc/row_template.rst, the stick format in doc/sticks.rst, the
characterisation in doc/characterisation.rst, the rule decks in doc/decks.rst, the benches of the
specification's rows in doc/benches.rst, and the design review with the runs that cover each finding in
doc/design_review.rst. Each cell has a datasheet in doc/datasheets, and reports/leakage.md compares every
leakage state with the nearest kit cell. Cells, decks, views and tile parts
that are not built yet are listed in signoff/pending.

## Layout

| Folder | Holds |
|---|---|
| rules/ | the row tables of ixrow33 and of sg13g2_stdcell, and their schema |
| schematics/ | Hdl21 cell modules and the netlist script |
| sticks/ | stick diagrams |
| ixrowdecks/ | stick compiler, rule table reader, LEF writer, characteriser, Liberty and Verilog writers, distance-to-tie script, datasheet and leakage report writers |
| cells/ | the cell functions that the characteriser and the Liberty and Verilog writers read, and the nearest kit cells |
| views/ | generated SPICE, LEF, Liberty and Verilog, committed |
| decks/ | row.drc, row.lvs, qa.py and the Ruby table reader rules.rb (doc/decks.rst) |
| reports/ | generated deck reports on ixrow33 and on sg13g2_stdcell, and the leakage report |
| benches/ | ngspice benches of the specification's rows, which `signoff run` runs at every corner, and the script that sets two of them against the Liberty tables |
| tile/ | the tile netlist and its generator, its testbench, and the flow configuration |
| signoff/ | the signoff configuration, its locked limits and the open items |
| tests/ | pytest tests, tests/cases (own inputs) |
| doc/ | row template, stick format, design review, and the generated datasheets |
