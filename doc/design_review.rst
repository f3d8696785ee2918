Design review
=============

Each finding of the review of the plan is listed with the fix that the library carries and the test or run
that covers it. A finding whose part is not built yet names its row in ``signoff/pending``. R13 was found by
signoff's drc check on the first TAP layout. S1 to S4 are the cases of a second review of the plan, and F1
to F5 the planted faults.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - ID
     - Failing case
     - Fix
     - Covered by
   * - R1
     - A TAP's p-tie pSD 0.10 um above the VSS rail centre gives 0.20 um of pSD space to the flipped TAP below
       (pSD.b asks 0.31 um). An n-tie up to 5.01 um is 0.06 um from its mirror (Act.b). A FILL2 without pSD
       leaves 0.16 um between its neighbours' overhangs.
     - The p-tie pSD starts 0.16 um above the rail centre and 0.155 um in from the sides. The n-tie ends at
       4.70 um.
     - signoff's abutment check, which places every pair of row cells in every flip, each cell above and
       below itself across both rails (TAP over a flipped TAP among them), and FILL2 beside every other cell.
   * - R2
     - ff was declared without a Liberty file, so every cell failed there and fast-corner hold was never taken.
     - Only corners with a Liberty file are declared: tt and ss, then ff with
       ``views/lib/ixrow33_ff_3p60V_m40C.lib``, all three in the locked limits.
     - signoff's liberty, arcs, logic and spec checks at all three corners; ``make sta`` times the tile's hold at
       ff, where it is shortest (``tile/README.md``).
   * - R3
     - Characterisation counted 14,888 ngspice runs for two corners, far past the CI budget.
     - A counted budget of transient runs a corner (3,000 since T1), six runs a constraint point, leakage
       operating points counted apart.
     - The characteriser prints each cell's counts and fails past the budget; ``tests/test_characterise.py``
       holds every characterised cell's count exactly. The counts of a run are in ``doc/characterisation.rst``.
   * - R4
     - A tap rule that counts only ties of the same row leaves cells at row starts 38.9 um from a tie, while
       LU.a and LU.b pass.
     - The policy is the kit's, any tie of the shared well, in the table's ``taps`` group.
     - ``decks/row.drc`` and ``ixrowdecks/tapdist.py`` on the routed tile in ``make decks``, which must agree
       within the grid (``reports/decks/ixrow33.txt``), with cases just inside and just past 20 um in
       ``tests/test_tapdist.py`` and ``tests/cases/decks``.
   * - R5
     - Tapless cells give unmatched bodies in extraction, which would stop every later step.
     - ``[library] tap = "TAP"`` in ``signoff/ixrow33.toml``.
     - ``signoff extract`` on INV_X1, then signoff's lvs for all four cells in CI.
   * - R6
     - One inversion on CFG_WE leaves every latch transparent while the chain shifts.
     - An even number of inversions on the write-enable path.
     - ``tests/test_tile.py``: the Icarus testbench of ``tile/tile.v`` passes, and fails on a copy whose
       write enable runs through an INV_X1.
   * - R7
     - Python's JSON takes NaN, Infinity, 1e400 and duplicate keys, and an empty layout passes every deck.
     - ``ixrowdecks/rules.py`` refuses them all against ``rules/schema.json``.
     - ``tests/test_rules.py`` on every table in ``tests/cases/tables``, and the same tables through
       ``decks/rules.rb`` and every deck; the empty-layout, missing-boundary, missing-layer and missing-view
       cases of each deck in ``tests/cases/decks``.
   * - R8
     - A table of the kit's own rows (two pSD bands, no thick oxide, tapped cells) did not fit the schema.
     - The schema has a list of pSD bands, thick oxide ``none`` and a tapped policy.
     - ``rules/sg13g2_stdcell.json`` loads with both readers, and all three decks run on every kit cell to
       ``reports/decks/sg13g2_stdcell.txt`` without a crash or an unread cell.
   * - R9
     - A tile that needs every cell cannot be built while only the central cells exist.
     - The tile netlist is written from the configured cells.
     - ``tests/test_tile.py`` checks that every configured row cell is instantiated and that a cell without a
       role stops ``tile/make_tile.py``; signoff's routed check on the tile.
   * - R10
     - A block mixing both libraries needs NW.b1 (1.80 um of PWell) between 3.3 V and 1.2 V NWells.
     - Cell boxes of the two libraries at least 2.66 um apart.
     - Stated in ``doc/row_template.rst``. No test, because the project never mixes the libraries.
   * - R11
     - The reason given for a gmin of 1e-15 S was false: INV_X1 leakage is the same at both values.
     - The false reason is gone. T2 then showed that gmin does not reach the PSP devices at all, so leakage is
       one operating point a state and floating gates are found by the netlist check.
     - The one-cell gmin study in ``reports/leakage.md`` (``make leakage``).
   * - R12
     - A TAP without pSD in its upper band let the neighbours' pSD corners meet the row above 0.16 um apart
       (pSD.b).
     - Every cell draws the whole pSD band, and the n-tie sits in a hole away from every side.
     - signoff's abutment check, with TAP in the set of row cells.
   * - R13
     - The pSD hole of the TAP started 0.31 um in from its sides (pSD.a), but a neighbour's band reaches 0.40 um
       into the TAP and covered the edge of the n-tie (pSD.e and Cnt.g1 in the kit's extra rules).
     - The hole starts at the larger of pSD.a and the pSD side overhang.
     - signoff's drc and abutment checks.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - ID
     - Failing case
     - Fix
     - Covered by
   * - S1
     - Two cells each clean alone, with Metal1 0.05 um inside a shared side, are 0.10 um apart in a row, and no
       rule of the plan kept shapes off the sides.
     - The table's ``edges`` group (Activ 0.105, GatPoly 0.125, Metal1 0.09 um), which the stick compiler obeys.
     - signoff's abutment check on every pair and flip; ``tests/test_stick.py`` holds Activ, GatPoly, Metal1
       and Metal2 of every stick in ``sticks/`` to the table's clearances, with a case just past each, and
       ``decks/row.drc`` holds them in its edge rules with cases on both sides.
   * - S2
     - No minimum pulse width for WE or CLK is characterised, so a write enable too short to flip a latch
       passes timing.
     - Minimum WE high width and CLK high and low widths at every corner, in Liberty and the datasheets.
     - The WE widths of the latch cells and CFGDFF's CLK high and low widths are in the Liberty files and the
       datasheets, and signoff's arcs check writes at them and is disturbed 30 % short of them.
   * - S3
     - The LEF had no antenna data, so the router can see no antenna fault on a long wire to a small gate.
     - ANTENNAGATEAREA on input pins and ANTENNADIFFAREA on output pins, taken from the layout.
     - ``tests/test_lef.py`` against a hand calculation (1.125 um\ :sup:`2` of gate). ``make tile`` runs the
       router's check on the routed tile with and without the LEF's antenna areas (``tile/antenna.py``), and
       ``tests/test_antenna.py`` applies ``tests/faults/tile_long_we.patch``, a long net to a WE gate, which is
       flagged only with the areas.
   * - S4
     - The QA deck compares LEF pins with GDS pins in one direction, so a pin or cell missing from a view passes.
     - The cell and pin name sets of GDS, LEF and Liberty are compared both ways first.
     - ``decks/qa.py`` compares the cell and pin names of GDS, LEF and Liberty both ways, with cases for a cell
       or pin missing from each view (``tests/test_qa.py``); the LEF writer also refuses a pin in PININFO
       without a shape and a shape without PININFO (``tests/test_lef.py``).

Review of the central cells
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - ID
     - Failing case
     - Fix
     - Covered by
   * - T1
     - The characteriser's count gave RMUX4 about 1,400 runs a corner and XSW2 about 590, so the library would
       need about 2,900 runs a corner against a budget of 1,500.
     - Data arcs are taken only in the states that differ at the output, leakage is a set of operating points
       counted apart, and the budget is 3,000 transient runs a corner.
     - The characteriser prints each cell's transient and operating-point counts and fails a corner past the
       budget; ``tests/test_characterise.py`` holds each characterised cell's count at tt exactly, RMUX4 with
       994 and XSW2 with 705 (``doc/characterisation.rst``).
   * - T2
     - An inverter whose gate net is driven by nothing leaks 2.38e-13 A at every gmin from 1e-15 to 1e-6 S and
       reads a clean 3.3 V, so the gmin pair cannot see a node held only by gmin. gmin does not reach the PSP
       models, which ngspice loads through OSDI.
     - A netlist check: every gate net of the schematic and of the extracted netlist is a port or a source or
       drain of some device. Leakage is one operating point a state at the configured gmin.
     - ``ixrowdecks/gates.py``, run by ``schematics/spicecheck.py`` and by the characteriser before any
       simulation; ``tests/test_schematics.py`` and ``tests/test_leakage.py`` with floating-gate,
       capacitor-only and resistor-to-ground cases on both netlist forms.
   * - T3
     - RMUX2 has 24 reachable states and 20 leakage groups, because with WE low and A0 = A1 the stored bit cannot
       be seen at any pin. A rule asking a group per state fails the library, and one asking only that every
       state meets a group passes a Liberty of 16 input-only groups.
     - ``decks/qa.py`` asks that the groups split the reachable states exactly as finely as the pins can tell
       them apart, with the states taken from the Liberty's own functions and latch groups.
     - ``tests/test_qa.py``: the library case (24 states, 20 told apart, 20 groups) passes, and
       ``tests/cases/decks/qa/rmux2_inputs`` (16 groups) fails.
   * - T4
     - A garbled table written into the build made every make target run the stick compiler first, whose Python
       reader stopped make before any deck, so the Ruby reader was never tried.
     - Each garbled-table fault runs one deck directly on the copied build, with no make prerequisites, and
       expects that deck's own message.
     - The three ``garbled_table_*`` entries of ``signoff/ixrow33.toml``; ``tests/test_row_drc.py``,
       ``tests/test_row_lvs.py`` and ``tests/test_qa.py`` run every table of ``tests/cases/tables`` through
       each deck.
   * - T5
     - row.drc as first planned failed the library's own cells: the TAP's pSD hole and island, fill cells with
       no diffusion, a lone INV_X1 with no tie, and every sg13g2_stdcell transistor outside thick oxide.
     - Each rule names its layers and the cell kinds it leaves out, the TAP's hole and island are judged
       against the table's taps group, tie distance is judged in rows and blocks only, and the low-voltage rule
       follows the table's forbidden list, which is empty for the kit.
     - TAP, FILL1, FILL2 and a lone INV_X1 as must-pass cases of each deck; the kit runs in
       ``reports/decks/sg13g2_stdcell.txt``, where row.lvs finds nothing.
   * - T6
     - RMUX2's S to Y arc was a plain combinational arc, so at ss the tile's worst path ran from SEL[0] through S
       and Y to OUT[0] (4.06 ns of slack against 29.52 ns for IN[0] to OUT[0]), although S reaches Y only
       through the select latch.
     - The arc stays, with ``when : "WE"`` on every arc from a latch's data pin, and the tile generator writes
       ``set_false_path -through`` the select pin ``-through`` the output for every mux instance into
       ``tile/constraint.sdc``.
     - ``tests/test_tile.py`` runs OpenSTA on ``tile/tile.v`` with both Liberty files: the worst setup path
       starts at no select pin, and it does again once the false-path lines are taken out; the select latches'
       own setup and hold checks stay.
   * - T7
     - signoff's spec check read N/A, because the plan had no bench and no limit row for the configuration
       behaviour that the specification asks for.
     - The locked limits hold an area goal for every cell and five spec rows, measured by the decks in
       ``benches/`` at tt and ss.
     - signoff's spec and goals checks in every CI run, and ``tests/test_benches.py`` against the Liberty
       tables and disturbed copies of the decks (``doc/benches.rst``). Every cell's area goal is measured
       on its drawn layout.
   * - T8
     - A falling select's setup was up to 13 % short where Y rises, and CFGDFF's hold 3.8 ps short after a long
       clock low.
     - The worst over two side states, and three clock rests for CFGDFF.
     - spec rows ``rmux4_s1_setup``, ``cfgdff_hold``

Planted faults
--------------

Each fault is a patch in ``tests/faults`` that signoff's faults check applies to a copy of the project.

.. list-table::
   :header-rows: 1
   :widths: 6 40 24 30

   * - ID
     - Fault
     - Caught by
     - Entry
   * - F1
     - CFGLAT's storage node cut: the Metal2 strap between the p and n halves of ``store`` is removed.
     - signoff's lvs
     - ``tests/faults/cfglat_storage_cut.patch``
   * - F2
     - RMUX2's data input A0 and select input S swapped in its stick file.
     - signoff's lvs
     - ``tests/faults/rmux2_pins_swapped.patch``
   * - F3
     - A low-voltage gate drawn into a row: the copy's stick compiler leaves ThickGateOx off one gate.
     - signoff's lvs, and ``decks/row.lvs`` (device.forbidden)
     - ``tests/faults/lv_gate.patch``, entries with ``fails = "lvs"`` and ``lv_gate_row_lvs``
   * - F4
     - A pin half a track off its track: the copy's stick compiler draws INV_X1's pin A and its wire 0.24 um
       right of track 0.
     - ``decks/row.drc`` (pin.access)
     - ``tests/faults/pin_off_track.patch``, entry ``pin_off_track``
   * - F5
     - A garbled rule table: ``tests/faults/garble_table.py`` writes a duplicate ``taps.max_distance_um`` of
       1e400 into the copy's table.
     - each deck's own reader, run alone with no make step
     - entries ``garbled_table_row_drc``, ``garbled_table_row_lvs`` and ``garbled_table_qa``
