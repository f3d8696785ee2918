# Tile flow

The configuration tile is placed and routed by OpenROAD-flow-scripts from the structural netlist tile/tile.v.
The flow runs on a copy of the kit's ihp-sg13g2 platform in build/platform, which `python -m tile.platform`
writes from $FLOW_HOME/platforms/ihp-sg13g2, the row table and the ixrow33 views. `make tile` makes the copy,
runs the flow with tile/config.mk and leaves build/tile/6_final.odb and build/tile/6_final.gds for signoff's
routed check, with the parasitics that the flow extracts in build/tile/6_final.spef for `make sta`. The flow's
own folders (results, logs, reports, objects) are kept under build/tile, and every run starts from an empty
build/tile. The flow's `make lvs` is not used, because signoff's routed check runs DRC and LVS of the block.

## Platform copy

The copy holds the kit platform's files without its cells, and the following parts of ixrow33.

| Part | Source | Flow setting |
|---|---|---|
| technology LEF | the kit's lef/sg13g2_tech.lef, unchanged | TECH_LEF |
| cell LEF | views/lef/ixrow33.lef | SC_LEF |
| Liberty | views/lib, tt as the typical corner and ss as the slow one | CORNERS = typ slow, LIB_FILES = typical |
| layout | build/gds/CELL.gds merged into gds/ixrow33.gds | GDS_FILES |
| tracks | make_tracks.tcl, written from the table | the platform's make_tracks.tcl |
| power grid | tile/pdn.tcl | PDN_TCL |
| taps | tile/tapcell.tcl with TAP_DISTANCE | TAPCELL_TCL |

The kit's config.mk assigns PLACE_SITE, the tie cells, the minimum buffer and the ABC driver with `=`, so a
design configuration cannot change them. The copy therefore appends its own settings to that file: PLACE_SITE
ixrow33_site, TIEHI Y and TIELO Y as tie cells, BUF_X2 A Y as the minimum buffer, BUF_X2 as the ABC driver,
FILL1 and FILL2 as fill cells (no decap cells), no dont-use list, VDD at 3.3 V, and no kit CDL, latch map or
clock-gate map. The flow also depends on two properties of the library. The resizer stops with RSZ-0022 when
the library has no buffer, and clock tree synthesis stops with CTS-0107 when a buffer's output has no
max_transition.

Metal1, Metal2 and Metal3 get the tracks of the table's pins group, so that vertical Metal2 tracks lie at
x = 0.24 + 0.48 k and horizontal Metal1 and Metal3 tracks at y = 0.42 k. The layers above keep the kit's
tracks. The tracks start at the die origin, and the floorplan snaps the core's lower left corner to a multiple
of the site width and of the row height, so the tracks pass through the site centres and the rails.

The power grid has Metal1 follow-pins as wide as the table's rails (0.48 um), and VDD and VSS stripes 1.2 um
wide on Metal4 (a pair every 19.2 um) and Metal5 (a pair every 20.16 um). The block's VDD and VSS pins are
the Metal5 stripes. There is no core ring, because the kit's ring needs a much larger core.

## Routing before and after on-track Metal2

CFGLAT and RMUX2 first carried their internal Metal2 straps on their contact columns, up to 0.15 um off the
vertical tracks, so that each strap blocked two tracks. The straps now run on tracks, and every signal pin has
a second on-track landing. The figures are from `make cells views` and `make tile` at each commit, read from
5_1_grt.log and 5_2_route.log, with the Liberty files then committed.

| Figure | Off-track straps (06f0168) | On-track straps (d422dc2) |
|---|---|---|
| global route wire length | 623 um | 497 um |
| detailed route wire length | 401 um | 344 um |
| vias | 102 | 102 |
| detailed route violations | 0 | 0 |

Placement reads the pin positions of the LEF, so the two runs differ in placement as well as in pin access.

## Tap distance

Rows are tapless, so the flow places the TAP cell with `tapcell -distance D`. The distance is derived from the
table's taps.max_distance_um (L) and the width of TAP in the cell LEF (w), rounded down to a whole site (s).

D = s floor((L - w) / s) = 0.48 floor((20 - 1.44) / 0.48) = 18.24 um

OpenROAD places TAP cells in a row at a pitch of w floor(2D / w). Inner rows placed R0 start at half that pitch
and flipped ones at a whole pitch, so neighbouring rows are staggered by half a pitch. The top and bottom rows
use a pitch of w floor(D / w) and start at one pitch. A narrow tile can therefore have flipped rows without any
TAP. Every row shares its NWell with one neighbour and its PWell with the other, so along a row the TAP cells
of the rows that share a well are never more than D apart, and the first and last of them lie within D of the
row's ends. A diffusion is then at most D from the near side of such a TAP, and the tie lies inside the TAP, at
most w further. That gives D + w = 19.68 um along the row. A tie in the neighbouring row adds at most 2.52 um
across the rail (from the p band's lower edge at 2.86 um to the top of TAP's n-tie at 4.70 um, mirrored), which
gives at most sqrt(19.68^2 + 2.52^2) = 19.84 um, within L. `python -m ixrowdecks.tapdist` measures the actual distance on the
routed tile.

## Configuration chain

Four data channels pass through two stages of routing cells. Two XSW2 switches take the input pairs (IN[0],
IN[1]) and (IN[2], IN[3]), straight or crossed, onto switched[3:0]. Each output channel is then picked by a mux
of the second stage and driven out through two INV_X1. RMUX4 route0 picks any switched channel. RMUX2 route1
and route2 each pick one of a pair, and RMUX4 route3 picks switched[3], switched[0], or the constant 1 and 0 of
TIEHI and TIELO. Every configured cell is used, and TAP, FILL1 and FILL2 are placed by the flow.

| Instance | Cell | Inputs by stored select 0, 1, 2, 3 | Output |
|---|---|---|---|
| switch0 | XSW2 | straight (YA = IN[0], YB = IN[1]) on 0, crossed on 1 | switched[0], switched[1] |
| switch1 | XSW2 | straight (YA = IN[2], YB = IN[3]) on 0, crossed on 1 | switched[2], switched[3] |
| route0 | RMUX4 | switched[0], switched[1], switched[2], switched[3] | OUT[0] |
| route1 | RMUX2 | switched[1], switched[0] | OUT[1] |
| route2 | RMUX2 | switched[2], switched[3] | OUT[2] |
| route3 | RMUX4 | switched[3], switched[0], TIEHI, TIELO | OUT[3] |

The selects are loaded from a shift chain of nine CFGDFF cells. CFG_D enters chain0, each flip-flop drives the
D input of the next, and every flip-flop output drives one select latch, in the order switch0 S, switch1 S,
route0 S0 and S1, route1 S, route2 S, route3 S0 and S1, and the D input of the spare CFGLAT from chain8. The
chain shifts on the rising edge of CFG_CLK, which reaches every flip-flop through two BUF_X2 stages. A load
therefore takes nine shifts, with the spare bit first and the select of switch0 last. The chain stands still
while CFG_WE pulses, and a pulse copies all nine bits into their latches at once.

CFG_WE reaches the ten latch enables (one in each XSW2, RMUX2 and CFGLAT, two in each RMUX4) through INV_X1
into INV_X4, so the latches are opaque while CFG_WE is low and the chain can shift without moving a select.

| Port | Direction | Use |
|---|---|---|
| CFG_CLK | input | shift clock of the chain |
| CFG_D | input | bitstream, taken at the rising edge of CFG_CLK |
| CFG_WE | input | write enable, the latches take the chain while it is high |
| IN[3:0] | input | data channels |
| OUT[3:0] | output | the channels picked by route0 to route3 |
| Q_SPARE | output | the spare latch |

tile/tile_tb.v is the Icarus Verilog testbench of tile/tile.v with views/verilog/ixrow33.v. It loads select 0
everywhere, then shifts in four further patterns with CFG_WE low and checks after every shift that no output
and no stored bit moves, then pulses CFG_WE and checks every stored bit, the spare latch and every channel,
with one input high at a time and with all inputs low and high. Across the four loads each switch is straight
twice and crossed twice, route0 and route3 take each of their four sources, and every chain bit sees a sequence
of its own, so that two chain bits that reach the wrong latches are also caught. tests/test_tile.py runs it on
tile.v, on a copy whose write-enable path inverts once and on copies with two chain loads exchanged, and
requires a pass on the first and a failure on the others.

## Antenna check

`make tile` ends with `python -m tile.antenna`, which writes the routed tile as DEF and runs OpenROAD's
check_antennas on it twice, once with views/lef/ixrow33.lef and once with a copy of that LEF whose
ANTENNAGATEAREA and ANTENNADIFFAREA lines are removed. The ratios come from the kit's technology LEF (a
cumulative area ratio of 200 on each metal layer). The check fails when the first run finds a violation, or
when a log or report cannot be read. The runs, logs and reports are kept in build/tile/antenna. The report of
the tile at this commit, from `make tile`:

```
check_antennas with the cell LEF as built: 0 net and 0 pin violations
check_antennas with the cell LEF's 33 antenna areas removed: 0 net and 0 pin violations
```

tests/faults/tile_long_we.patch is a deliberate test bug that tests/test_antenna.py applies to a copy of that
DEF. It adds a CFGLAT whose WE gate hangs on a net of 40 Metal2 runs of 44 um each, with no driver. The check
must flag that net (long_we) with the LEF's areas and nothing without them, which shows that the LEF's gate
areas are what let it see the net. OpenROAD gives a cumulative Metal2 ratio of 268.55 for it, and the hand
figure is (40 x 44 + 39 x 1) um x 0.2 um / 1.34 um2 = 268.5, from the default Metal2 width of the technology
LEF and the 1.34 um2 gate area of CFGLAT's WE pin.

## Design configuration

The netlist is given to the flow as SYNTH_NETLIST_FILES, so Yosys is skipped and no cell is remapped.
Timing-driven global placement begins by removing buffers, which would delete the two BUF_X2 stages on
CFG_CLK, so GPL_TIMING_DRIVEN is 0. DONT_BUFFER_PORTS is 1, so no buffers are added at the ports. Tie cells
are duplicated per load by the floorplan step.

Clock tree synthesis treats both enables as clock nets. It buffers the shift clock after the two BUF_X2 stages
with a tree of three BUF_X2 cells and a dummy load, so chain3 to chain7 sit on one leaf and chain0 to chain2
and chain8 on the other. Before that, the flow's repair_clock_inverters clones INV_X4 once for each latch cell,
and a tree of three BUF_X2 cells then drives the seven INV_X4 copies from INV_X1, with one more INV_X4 as a
dummy load. The write-enable path of the routed tile is therefore INV_X1, two BUF_X2 and one INV_X4 per latch
cell, still with an even number of inversions.

The floorplan is set by CORE_UTILIZATION 35 with a square core and a 2.88 um margin, and placed at a density of
0.55, which gives a die of 63.48 um square. The detailed router runs with OR_SEED 7. No metal fill is added
(USE_FILL 0), because density is not judged on a tile.

## Constraints

The latch enables are clocks in the Liberty, so CFG_WE carries a clock in tile/constraint.sdc beside the shift
clock. `python tile/make_tile.py --config signoff/ixrow33.toml --cells cells/ixrow33.json --out tile/tile.v
--sdc tile/constraint.sdc` writes both files, and both are committed.

| Port or path | Constraint |
|---|---|
| CFG_CLK | clock cfg_clk, 50 ns period, rising at 0 ns |
| CFG_WE | clock cfg_we, 50 ns period, high from 30 ns to 40 ns |
| CFG_D | input delay 10 ns after the rising edge of cfg_clk |
| IN[3:0] | input delay 10 ns after the rising edge of cfg_we |
| every output | output delay 10 ns before the rising edge of cfg_we |
| through a select of a routing cell, then that cell's outputs | false path |

The write pulse lies between two shift edges, so a select bit launched by one edge of cfg_clk is set up at
the latch before the pulse ends (40 ns), and the next edge (50 ns) changes the chain only after the latch has
closed. The Liberty keeps an arc from each select of a routing cell (RMUX2 S, RMUX4 S0 and S1, XSW2 S) to its
outputs, conditioned on WE, because the select latch is transparent while WE is high. The tile never changes a
select in that window, so the generator declares a false path through each select pin and then an output of
the same instance, for every routing instance that it places (ten lines). The paths that end at a select latch
are not covered by these exceptions, so its setup and hold checks on the select against WE remain.

## Static timing

`make sta` runs tile/sta.tcl in OpenROAD on build/tile/6_final.odb with the parasitics that the flow extracts
into 6_final.spef, the tt, ss and ff Liberty files as three corners, tile/constraint.sdc and propagated clocks.
The flow itself reads only tt and ss. OpenRCX extracts one set of parasitics with the platform's single-corner
rules, so all three corners read the same SPEF. The script reports the worst setup and hold slack into each
clock, and the worst hold slack of the chain (the D pins of the flip-flops, on cfg_clk) and of the select
latches (the loads of the chain outputs other than the next flip-flop, on cfg_we). It fails when a clock does
not come from its port, when a chain flip-flop takes its D from anything but the previous flip-flop's Q, when
a chain output drives other than one select latch, when a clock or either group has no hold path, when the
hold path of a group is captured by the other clock, or when a slack is negative.

| Corner | cfg_clk setup | cfg_clk hold | cfg_we setup | cfg_we hold |
|---|---|---|---|---|
| tt | 40.415 ns | 0.339 ns | 29.252 ns | 10.454 ns |
| ss | 40.596 ns | 0.516 ns | 28.839 ns | 10.677 ns |
| ff | 40.317 ns | 0.240 ns | 29.474 ns | 10.329 ns |

At every corner the worst chain hold path (chain7 to chain8) is also the worst one into cfg_clk, and the worst
select latch hold path (chain8 to spare_latch/D) is also the worst one into cfg_we. Hold is shortest at ff,
where the flip-flop's clock-to-Q is shortest. The worst cfg_we setup path runs from IN[2] through switch1 and
route0 to OUT[0].

chain7 and chain8 lie on different leaves of the clock tree, and the capture clock arrives 20.0 ps later than
the launch clock at tt and 13.9 ps later at ff. At tt the slack follows from the Liberty tables as below, with
the clock-to-Q delay read at the launch clock's slew and the load on chain_q[7], and the hold time of a falling
D read at the capture clock's slew and the slew at chain8/D.

| Term | Value | Source |
|---|---|---|
| launch clock at chain7/CLK | 0.4540 ns | propagated clock, slew 0.0845 ns |
| clock-to-Q, Q falling | 0.3480 ns | CFGDFF cell_fall at 0.0845 ns and 0.0090 pF |
| wire chain7/Q to chain8/D | 0.0004 ns | extracted parasitics |
| capture clock at chain8/CLK | 0.4740 ns | propagated clock, slew 0.1109 ns |
| hold time, D falling | -0.0102 ns | CFGDFF hold_rising fall_constraint at 0.1109 ns and 0.1054 ns |
| slack | 0.3386 ns | 0.4540 + 0.3480 + 0.0004 - 0.4740 + 0.0102 |

OpenSTA reports 0.3386 ns for the same path, with a clock-to-Q delay of 0.3479 ns.

At ff the same path has the terms below, read from the ff Liberty in the same way.

| Term | Value | Source |
|---|---|---|
| launch clock at chain7/CLK | 0.3414 ns | propagated clock, slew 0.0601 ns |
| clock-to-Q, Q falling | 0.2514 ns | CFGDFF cell_fall at 0.0601 ns and 0.0094 pF |
| wire chain7/Q to chain8/D | 0.0005 ns | extracted parasitics |
| capture clock at chain8/CLK | 0.3553 ns | propagated clock, slew 0.0788 ns |
| hold time, D falling | -0.0024 ns | CFGDFF hold_rising fall_constraint at 0.0788 ns and 0.0787 ns |
| slack | 0.2404 ns | 0.3414 + 0.2514 + 0.0005 - 0.3553 + 0.0024 |

OpenSTA reports 0.2400 ns for the same path. The 0.4 ps between the two lies in the clock-to-Q delay, for which
OpenSTA gives 0.2511 ns.
