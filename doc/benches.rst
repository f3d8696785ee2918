Benches
=======

The specification's rows on configuration behaviour and speed are measured by plain ngspice decks in
``benches/``. Each deck instantiates the library cells by name and is fed from ``{vdd}``. ``signoff run``
supplies the models, the temperature and the extracted netlists of the cells, runs every deck at tt, ss and ff,
and judges the figures that it prints against the rows of ``signoff/ixrow33.limits.toml`` and, for the two
constraint benches, of ``signoff/ixrow33.toml``. ``signoff sim signoff/ixrow33.toml BENCH --corner tt`` runs one
deck while designing.

=============  =======================  =======================================================================
Bench          Figure                   Measurement
=============  =======================  =======================================================================
write          ``we_pulse_ns``          least WE high time, 50 % to 50 %, that writes a new level into CFGLAT
retention      ``store_disturb_frac``   largest move of CFGLAT's ``store`` while WE is low, as a share of VDD
reconfig       ``y_glitch_frac``        largest move of RMUX2's Y while an unchanged select is written again
fo4            ``inv_x1_ps``            fanout-of-four delay of INV_X1, mean of rise and fall
chain          ``hold_margin_ps``       clock-to-Q of one CFGDFF less the hold time of the next, second clock late
fo4_x4         ``inv_x4_ps``            fanout-of-four delay of INV_X4 beside sg13g2_inv_4 at 1.2 V, no spec row
rmux4_selects  ``select_error``         largest miss of RMUX4's Y, as a share of VDD, from the input that each
                                        stored select picks, no spec row
xsw2_modes     ``mode_error``           largest miss of XSW2's YA and YB, as a share of VDD, from straight with
                                        the bit at 0 and crossed at 1, no spec row
rmux4_setup    ``s1_setup_short_frac``  shortfall of the Liberty setup of a falling S1 into RMUX4 against the
                                        least lead that stores it while Y rises, as a share of that lead
cfgdff_hold    ``d_hold_short_ps``      shortfall of the Liberty hold of a falling D into CFGDFF against the
                                        least delay that keeps the old bit after a 2 ns clock low time
=============  =======================  =======================================================================

Stimulus
--------

write
   The latch is first loaded with the complement of the level under test by a 1 ns pulse. D then moves to
   the new level, settled 1 ns before WE rises, and WE is held high for the trial width with 0.05 ns edges
   (20 to 80 %). Q carries 15 fF and is read 5 ns after the widest pulse ends. Thirteen runs for each level
   bisect the width between 0.09 ns and 3 ns, and the first run at 3 ns must write, or the deck prints an
   error and the run is void. The figure is the larger of the widths for writing 1 and writing 0, which are
   also printed as ``we_pulse_ns_1`` and ``we_pulse_ns_0``.

retention
   CFGLAT is written to 0, and D then makes four pulses rail to rail with 0.05 ns edges while WE is low. The
   same follows with 1 stored. The figure is the largest excursion of ``store`` above or below its held
   level over both halves, divided by VDD.

reconfig
   A0 is low and A1 high, so Y shows the stored select. S = 0 is written, and then written again with S
   unchanged. The same follows for S = 1. WE pulses are 1 ns wide with 0.05 ns edges, and Y is not loaded.
   The figure is the largest excursion of Y from its held level after the first write of each half,
   divided by VDD.

fo4
   A chain of six INV_X1 is driven by a 0.1 ns ramp. Every chain node drives the next stage and three more
   INV_X1, and each of those drives four INV_X1 of its own, so every load switches as it would in a chain.
   The delay is taken from the third to the fourth node, 50 % to 50 %, for both edges.

chain
   Two CFGDFF are chained directly, and the second's clock is 100 ps late. A first run takes the first
   flip-flop's clock-to-Q for a rising and a falling Q and the slope of Q. Copies of the second flip-flop then
   get a D edge of that slope at a trial time after their clock, and fourteen runs bisect the hold time of each
   edge between 1 ns before and 1 ns after the edge, judged on ``slave`` just before the clock falls. The hold
   time is counted from the first flip-flop's clock, so that it holds the skew. The margin of each edge is
   clock-to-Q less hold, and the figure is the smaller of the two. A bound run that fails voids the run.

fo4_x4
   As fo4, with INV_X4 stages, beside a chain of the kit's sg13g2_inv_4 fed from its own 1.2 V source in the
   same run.

rmux4_selects
   For each stored select from 0 to 3, S0 and S1 first carry the complement of the select through a 1 ns WE
   pulse, then the select through a second pulse, and then the complement again while WE is low. Y is read
   with only the selected input high and with only it low, and both storage nodes are read, which hold the
   complement of their select bit. The figure is the largest difference between Y and the level of the
   selected input, divided by VDD.

xsw2_modes
   As rmux4_selects, for the bit at 0 and at 1, with YA and YB read while A is high and B low and while A is
   low and B high. The figure is the largest difference between an output and the input that the setting
   routes to it, divided by VDD.

rmux4_setup
   A0, A1 and S0 are high and A2 and A3 low, so the stored select moves from 3 to 1 and Y rises into 15 fF
   when the new S1 is taken. WE is high from the start and S1 starts at 1, so the latch first holds 1. WE and
   S1 then fall with 1.5 ns slews (20 to 80 %), with S1's 50 % point at a trial lead before WE's. The new bit
   is kept when ``store1`` is high 5.9 ns after WE's 50 % point. Fourteen runs bisect the lead between 3 ns
   and -1 ns (S1 falling 1 ns after WE). The first run at 3 ns must store and the second must not, or the deck
   prints an error and the run is void. The least lead that stores is printed as ``s1_setup_ps``.
   ``benches/table_shortfall.py`` then reads the corner's Liberty (exactly one
   ``views/lib/ixrow33_CORNER_*.lib``) with the project's reader and prints the fall_constraint of the
   setup_falling group of S1, related to WE, at 1.5 ns and 1.5 ns as ``s1_setup_table_ps``. The figure is the
   need less the table, divided by the need. The script fails on any missing or unreadable file, figure,
   cell, pin, table or index.

cfgdff_hold
   D is high from the start, and a first clock pulse from 0.5 to 1.5 ns stores 1. The clock is then low for
   2 ns and rises for good, and D falls at a trial delay after the clock's rising 50 % point. Both edges have
   0.05 ns slews, and Q carries 1 fF. The old bit is kept when ``slave`` is low at 7.9 ns and Q stays above
   VDD/2 from 1.5 ns on. Thirteen runs bisect the delay between 0.5 ns and -0.5 ns, with bound runs as in
   rmux4_setup, and the least delay that keeps the bit is printed as ``d_hold_ps``. The same script prints
   the fall_constraint of the hold_rising group of D, related to CLK, at 0.05 ns and 0.05 ns as
   ``d_hold_table_ps``. The figure is the need less the table, in ps.

Second measurements
-------------------

``tests/test_benches.py`` and ``tests/test_constraint_benches.py`` run the decks with ``signoff sim`` and
compare each figure with a second way of getting it.

=============  ==================================================================================================
Bench          Comparison
=============  ==================================================================================================
fo4            rise and fall apart, within 15 % of the tt Liberty tables of INV_X1 read at four times the pin
               capacitance of A, with each input slew equal to the output slew that the tables give at that load;
               the rise of the bench must differ from the fall of the tables by more than 15 %, so that a swap of
               edges fails
write          within 20 % of CFGLAT's ``min_pulse_width`` on WE in the tt Liberty at a 0.05 ns slew; the figure
               is the larger of the two levels in either order of the searches; a copy whose D never moves must
               void the run
retention      copies in which WE stays high over the first or the second half must report more than 0.1
reconfig       copies in which S changes before the second write of the first or the second half must report
               more than 0.1
chain          each edge's margin within 10 % of ``tests/cases/benches/chain_skew.sp``, which bisects the skew at
               which a real chain fails; the same worst in either order of the pick; a copy whose second clock is
               1 ns late must give a negative margin; copies that never store a bit or never switch must void
               the run
fo4_x4         INV_X4 within 15 % of INV_X1's tt tables at four input capacitances, and the kit chain within 15 %
               of the kit's typical Liberty, edge by edge
rmux4_selects  every read level against the truth table and against the same deck on the schematic netlist;
               copies with one input stuck report that input's miss as the figure, in either order of the
               selects
xsw2_modes     as rmux4_selects, for both settings of the bit
rmux4_setup    the need at tt must exceed by more than 5 ps the need with A3 and S0 high and the other inputs
               low, where Y falls; the table value that the script prints must equal the tt Liberty entry; a
               copy whose S1 never moves must void the run
cfgdff_hold    at tt and at ss the need after a 2 ns clock low time must exceed the need after 0.5 ns, and the
               table value must equal the corner's Liberty entry; at tt both low times give -13.2 ps, so that
               case stands in ``signoff/pending``; a copy whose D never moves must void the run
post script    ``table_shortfall.py`` on small Liberty and ``run.log`` cases in ``tests/cases/benches/shortfall``
               just past and just inside each row limit, with unequal indexes and with rise and fall tables, so
               that a swap of axis or edge gives another figure; a missing or garbled Liberty or figure, a
               missing corner file, two files of one corner, a missing cell, pin, timing group or index, and a
               start outside the project's root must fail
=============  ==================================================================================================

Figures
-------

The figures below are from ``make signoff`` on the tree of the commit that takes constraint tables over side
states and clock rests (issue 29), on the extracted cells.

====================  ===================  ============  ========  ==========  ==========
Row                   Figure               Limit         tt        ss          ff
====================  ===================  ============  ========  ==========  ==========
write_pulse           we_pulse_ns          at most 1.0   0.209 ns  0.321 ns    0.146 ns
store_disturb         store_disturb_frac   at most 0.1   0.0153    0.0172      0.0129
reconfig_glitch       y_glitch_frac        at most 0.1   0.0014    0.0020      0.0009
fo4_inv_x1            inv_x1_ps            at most 120   117.5 ps  not judged  not judged
chain_hold            hold_margin_ps       at least 0    210.1 ps  380.7 ps    116.3 ps
rmux4_s1_setup        s1_setup_short_frac  at most 0.05  -0.0095   -0.0107     -0.0232
cfgdff_hold           d_hold_short_ps      at most 2     -1.62 ps  -0.30 ps    -1.21 ps
====================  ===================  ============  ========  ==========  ==========

fo4_inv_x1 is judged at tt only, because its bound is twice sg13g2_inv_1's fanout-of-four delay at the kit's
typical corner. The two constraint rows hold the Liberty to within 5 % of the bench's need or 2 ps, whichever
is looser at that point. The needs and table entries of the same run are given below.

====================  ====================  ==========  ==========  ==========
Row                   Value                 tt          ss          ff
====================  ====================  ==========  ==========  ==========
rmux4_s1_setup        need (s1_setup_ps)    268.6 ps    369.1 ps    222.7 ps
                      table                 271.1 ps    373.1 ps    227.8 ps
cfgdff_hold           need (d_hold_ps)      -13.2 ps    -30.8 ps    -1.5 ps
                      table                 -11.6 ps    -30.5 ps    -0.3 ps
====================  ====================  ==========  ==========  ==========

Fanout-of-four attempts
-----------------------

INV_X1 first gave 138.8 ps against the bound of 120 ps. Two redraws inside its area goal (10.89 um2, so at
most four sites) were measured with ``signoff sim signoff/ixrow33.toml fo4 --corner tt``, and each passed
signoff's drc, abutment, lvs and lef checks. The records are in ``benches/fo4_attempts``.

=========  ====================================================  =======  =======  =======
Attempt    Change                                                Rise     Fall     Mean
=========  ====================================================  =======  =======  =======
start      one finger, pmos 1.50/0.45 um, nmos 1.00/0.45 um      161.0    116.6    138.8
1          pmos 1.78 um and nmos 1.32 um, the band limits        159.4    108.4    133.9
2          as 1, with every pmos at 0.40 um (Gat.a4)             131.7    100.5    116.1
=========  ====================================================  =======  =======  =======

Two fingers with a shared drain need five sites (12.1 um2), past the area goal, so they were not drawn. The
second attempt is the library's design. The shorter pmos gate is a change of the rule table's
``gate_length_pmos_um`` and reaches every cell with a pmos. Column pitch is unchanged, because the 0.45 um
nmos gate still sets it.
