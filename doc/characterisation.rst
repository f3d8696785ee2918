Characterisation
================

The Liberty files are written from the project's own ngspice runs on the netlists that ``signoff extract``
writes (``build/extracted/CELL.spice``), so that the checks that simulate again see the very same circuit.
``make characterise`` runs ``ixrowdecks/characterise.py`` for the corners tt, ss and ff, which it reads from
``signoff/ixrow33.toml`` and the files that it includes, then ``ixrowdecks/liberty.py`` and
``ixrowdecks/verilog.py``. ``make update-models`` copies the results into
``views/lib`` and ``views/verilog``.

A cell at one corner is split into parts: its leakage states in groups of 16, the write window and pulse width
of each stored bit for each new level, each arc, and each input's energy. Leakage parts start first, because
the arcs and input energies subtract the cell's mean leakage, and the longest parts start early, so that a
wide cell (RMUX4) is spread over every worker. Each part runs in one ngspice, loaded as a shared library in a
worker process, with the kit's hv corner library and OSDI models and the solver options of the sign-off decks.
The cells hold sg13_hv_nmos and sg13_hv_pmos only, so the kit's other model libraries are not loaded, and a
netlist with any other device fails to load. Every instance is set to ``num_threads=1`` and ``rndseed=1``
before a circuit is loaded, and reads both back. Each run loads its own circuit, and the circuit and plots
before it are removed first, because ngspice otherwise keeps them and every later load slows down. The workers
are as many as ``JOBS`` (the core count by default).

Before any run, the extracted netlist passes the gate check of ``ixrowdecks/gates.py``: every gate net is a
port or a source or drain of some device. The same check runs on the schematic netlists.

Grids
-----

================================  ==============================================
Table                             Index
================================  ==============================================
delay, transition, output energy  input slew 0.05, 0.1, 0.25, 0.6, 1.5 ns by
                                  load 0.001, 0.005, 0.015, 0.04, 0.1 pF
input energy                      input slew 0.05, 0.1, 0.25, 0.6, 1.5 ns
setup, hold                       enable slew 0.05, 0.4, 1.5 ns by
                                  data slew 0.05, 0.4, 1.5 ns
minimum pulse width               enable slew 0.05, 0.4, 1.5 ns
================================  ==============================================

Slews are 20 to 80 %, and an input is a straight ramp that takes slew / 0.6 from rail to rail. Delays run
from input 50 % to output 50 %.

Arcs
----

Every input that an output follows gives a combinational arc. The side inputs and the stored bit are set to
every state in which the output follows the related pin, and each state is run at the middle slew and load.
The slowest state for each output edge and each sense is then run over the whole grid, and every point keeps
the slowest of them, since the order can change across the grid. An arc whose states have both senses
(RMUX2's S to Y) is non-unate. An arc from a latch's data input carries the latch enable as its ``when``
(``when : "WE"``), because the data reaches the output only while the latch is open. A latch enable gives a
rising-edge arc, measured with the data already at the new level before the enable opens.

Output energy is the charge drawn from VDD over the edge times VDD, less leakage over the same window and,
for a rising output, less the load's C VDD\ :sup:`2`. Input energy is taken in the states where the input
moves and no output or storage node does (CFGLAT's D while WE is low, WE pulsed with D equal to the stored
bit, RMUX2's A0 while the stored select is 1), and each input keeps the state with the largest rise plus fall
energy. INV_X1 and BUF_X2 have no such state, so their whole energy is in the output arcs. Input capacitance
is the charge that the input's driver delivers over its ramp, divided by VDD. It is noted only in runs with a
0.25 ns input slew and 1 fF on the outputs: the grid runs of each arc's slowest states at that point, the same
runs of the enable and clock arcs (whose closing edge has a 0.1 ns slew), and the runs of every input-energy
state. Each pin keeps the largest of those runs and edges, and a slower ramp or a state outside them can draw
more.

RMUX4 and XSW2 hold their selects in latches that share WE. The Liberty gives each stored bit a latch group of
its own (IQ0 and IQ1 in RMUX4, IQ in XSW2, each with its complement), with WE as enable and the select as
data_in, and each select carries its own setup and hold against the falling WE. Each select's arc to each
output carries ``when : "WE"``. A data arc is run only in the states in which the output differs between the
two levels of the related pin, which leaves RMUX4 with 994 transient runs a corner where one run for every
state would take about 1,480.

Limits
------

Every input pin carries a max_transition equal to the last index of the tables indexed by its slew (1.5 ns).
An output's max_transition is the largest slew in its tables, rounded up, and never more than the last slew
index. Its max_capacitance is the load at which the slowest corner characterised (ss) reaches that slew, in
the worst arc, edge and input slew, interpolated between load points, or the last load where no slew reaches
it. The tt Liberty takes the same figure, so that a load is refused at the corner where it fails.

Constraints
-----------

=================  =============================================================================================
Figure             Definition
=================  =============================================================================================
setup              least lead of the data 50 % point before the enable's falling 50 % point at which the latch
                   keeps the new bit
hold               least delay of the data edge after the enable's falling 50 % point at which the stored bit is
                   kept and the observed output moves by less than half its swing; the storage node can pass
                   mid-rail and recover
pulse width        least enable high pulse, 50 % to 50 %, that stores a new bit, the larger of writing 1 and 0
=================  =============================================================================================

A select's storage node drives the gates of the mux's clocked inverters, so its load and the coupling from the
mux nodes depend on the data inputs. Where the output rises as a select falls, the node moves later and needs
more lead. Setup and hold of a select are therefore each the worst over two side states, one in which the
observed output follows the written bit and one in which it takes the complement. Each state sets the data
inputs so that the bit moves the output the same way under the most levels of the other stored bits, because
every mux node that the storage node steers then switches with it.

=====  ======  ========================================  ========================================
Cell   Select  Output follows the bit                    Output takes the complement
=====  ======  ========================================  ========================================
RMUX2  S       A0 = 0, A1 = 1                            A0 = 1, A1 = 0
RMUX4  S0      A0 = A2 = 0, A1 = A3 = 1, S1 = 0          A0 = A2 = 1, A1 = A3 = 0, S1 = 0
RMUX4  S1      A0 = A1 = 0, A2 = A3 = 1, S0 = 0          A0 = A1 = 1, A2 = A3 = 0, S0 = 0
XSW2   S       A = 0, B = 1, observed on YA              A = 1, B = 0, observed on YA
=====  ======  ========================================  ========================================

CFGDFF takes the same definitions against the rising edge of CLK (setup_rising and hold_rising), with the
bit judged on ``slave`` and on Q. A first clock pulse stores the old bit. For setup, the clock falls 0.5 ns
after it rose and rises again as soon as the data ramp allows. The hold of a flip-flop depends on how long the
clock has been low before the edge. A falling D needs the longest hold once the master has settled, and a
rising D after a short rest with a fast clock. For hold, the clock therefore rises again, stays high while the
data may move, falls with a 0.1 ns slew and rests at the rail before the deciding edge, and the hold is the
worse of rests of 0.4 ns and 1.5 ns. Each of these low times, 50 % to 50 %, is longer than the least CLK low
pulse of the Liberty at the same clock slew. The CLK high and low widths are the least pulses, 50 % to 50 %,
after which a new bit is stored, the larger of writing 1 and 0. The clock-to-Q arc is a rising-edge arc from
CLK, whose energy window ends before the clock falls.

Each point is searched in at most six runs under the first condition of a list, which halve a bracket around
a first guess, and is then run once under each other condition at the passing end. A condition that fails
there goes to the front of the list and is searched alone from that end, for at most six more runs. Setup
lists first the side state whose storage node moves last at a lead of 3 ns, and hold the other, because a
node that moves late also resists a late data edge. Each list keeps the order that the searches leave for the
later points of the table. The first point of a row starts from the time the storage node takes to move,
corrected by how far that guess missed in the row before, and later points extrapolate from the two before. A
search stops once its bracket is 1 ps wide. A secant step on the storage node's swing was tried and gave no
better resolution, because the node crosses VDD/2 10 to 40 ps before the bit is kept. Pulse widths are taken
in one side state that shows the stored bit (RMUX2 with A0 = 0 and A1 = 1).

Leakage
-------

Leakage is the VDD current times VDD in one operating point for every input vector and stored bits, with each
stored bit set by ``.nodeset`` on its storage node and the opposite level on the inverters that the node
drives (on ``master`` and ``slave`` in CFGDFF, whose master follows D while CLK is low and holds the stored bit
while it is high). Without the inverter outputs, Newton can settle at the metastable point of a store and its
inverter (RMUX4 at ff, with 0.29 mA from VDD). KLU solves first, and the default solver is the second try,
because at ff the default solver falls back to a transient or moves a store in most states of the latch cells
and takes ten times longer. The VDD and VSS currents must agree within 5 %, and an operating point that
ngspice found only by its transient fallback, or one with a store at the other level, fails. Both currents
below 1e-16 A are rounding at the rails, which reaches 4e-17 A whatever the tolerances, and are written as the
upper bound 1e-16 A times VDD, never as zero. TIEHI and TIELO have no biased junction or channel, so their one
state is such a bound (3.3e-4 pW at tt). Stored levels that no pin shows share one condition, at their mean.

The configured gmin does not reach the kit's PSP transistors, which ngspice loads through OSDI. INV_X1 draws
1.58016e-13 A (A = 0) and 2.42490e-13 A (A = 1) at tt at both 1e-12 S and 1e-15 S, from
``tests/cases/char_decks/inv_leakage_states.spice`` run with ``ngspice -b`` on the extracted INV_X1 of commit
b8a5162.
A node held only by gmin is therefore found by the gate check, not by comparing gmin values.

Run counts
----------

Every ``tran`` is a transient run and every ``op`` an operating point, counted apart. The characteriser prints
both for each cell and fails a corner whose transient runs exceed the budget on its command line (3,000).
``tests/test_characterise.py`` holds each characterised cell's transient count exactly.

Figures
-------

The figures below are from ``make characterise`` with eight workers, in the tree that became the commit of
issue 29 (setup and hold over side states and clock rests). Leakage is in pW, per state, at 3.3 V and 25 C
(tt), 3.0 V and 125 C (ss) and 3.6 V and -40 C (ff).

==========  =====================  ==========  =============  ===========  ==============
Cell        Transient runs         Operating   Leakage tt     Leakage ss   Leakage ff
            (tt, ss, ff)           points
==========  =====================  ==========  =============  ===========  ==============
INV_X1      26, 26, 26             2           0.52, 0.80     33.7, 107    0.043, 3.5
TIEHI       0                      1           below 3.3e-4   below 3e-4   below 3.6e-4
TIELO       0                      1           below 3.3e-4   below 3e-4   below 3.6e-4
BUF_X2      26, 26, 26             2           1.79, 1.47     209, 144     5.94, 3.02
INV_X4      26, 26, 26             2           2.05, 3.20     134, 424     0.17, 14.0
CFGLAT      316, 316, 316          6           1.30 to 1.76   166 to 222   2.24 to 5.94
RMUX2       474, 474, 474          24          1.70 to 2.39   184 to 372   4.02 to 6.36
CFGDFF      352, 351, 351          8           2.64 to 3.02   315 to 407   6.22 to 8.18
RMUX4       994, 994, 994          320         2.90 to 5.18   304 to 796   6.08 to 16.6
XSW2        705, 730, 680          24          2.43 to 3.32   268 to 483   6.02 to 8.54
corner      2919, 2943, 2893       390
            of 3,000
==========  =====================  ==========  =============  ===========  ==============

RMUX2 has 24 states in 20 conditions, since the stored select cannot be seen while WE is low and A0 equals A1.
RMUX4 has 320 states in 184 conditions for the same reason. The counts of XSW2 and CFGDFF differ by corner
because their constraint searches take different numbers of runs. The output limits of the same
characterisation are below, and the time that characterisation and the whole CI take is given under CI time.

==========  ==============  ==============  ==============  ===============
Output      max_transition  max_transition  max_transition  max_capacitance
            at tt           at ss           at ff
==========  ==============  ==============  ==============  ===============
INV_X1 Y    0.74 ns         1.03 ns         0.581 ns        0.1 pF
BUF_X2 Y    0.354 ns        0.547 ns        0.248 ns        0.1 pF
INV_X4 Y    0.35 ns         0.444 ns        0.329 ns        0.1 pF
CFGLAT Q    1.01 ns         1.5 ns          0.699 ns        0.0938 pF
RMUX2 Y     1.02 ns         1.5 ns          0.703 ns        0.0939 pF
CFGDFF Q    1.01 ns         1.5 ns          0.685 ns        0.0941 pF
RMUX4 Y     1.03 ns         1.5 ns          0.706 ns        0.0926 pF
XSW2 YA     1.02 ns         1.5 ns          0.703 ns        0.0939 pF
XSW2 YB     1.02 ns         1.5 ns          0.705 ns        0.0934 pF
==========  ==============  ==============  ==============  ===============

CI time
-------

The clean-clone ``.ci/run`` of commit bf48027 on the machine's eight cores, with an empty HOME, took 2,648 s
in all (242 minutes of user and 6 of system time) and ended SIGNOFF OPEN on the rows of ``signoff/pending``.
Its stages took 1,274 s (characterisation at tt, ss and ff), 856 s (tests, one pytest a file, eight at once),
249 s (sign-off), 87 s (tile), 80 s (venvs), 75 s (decks) and 27 s (cells and views).

Second measurements
-------------------

``tests/test_characterise.py``, ``tests/test_constraints.py`` and ``tests/test_leakage.py`` compare each kind
of figure at one point with a hand-written deck in ``tests/cases/char_decks`` or a hand calculation, and two
benches of signoff's spec check do the same for the constraints of RMUX4 and CFGDFF.

=====================  ============================================================================================
Figure                 Comparison
=====================  ============================================================================================
delay and slew         INV_X1 at 0.25 ns and 15 fF against ``inv_delay.spice``, both edges
output energy          INV_X1's rise and fall energy against the supply charge of ``inv_delay.spice``
input energy           CFGLAT's D at 0.25 ns against ``cfglat_input_energy.spice``, within 3 %
pin capacitance        INV_X1's A against a hand calculation from the gate area and the oxide thickness
setup and hold         CFGLAT for a rising and a falling D at D slews of 0.05 and 1.5 ns against
                       ``cfglat_setup_hold.spice``; the other edge's and the other slew's values must fall outside;
                       RMUX4's falling S1 at 1.5 ns slews and CFGDFF's falling D after a 2 ns clock low time against
                       the spec rows ``rmux4_s1_setup`` and ``cfgdff_hold`` (``doc/benches.rst``)
pulse width            CFGLAT stores at the table's width and at neither level at half of it (``cfglat_width.spice``)
leakage                INV_X1 in both states against ``inv_leakage_states.spice``; TIEHI's device currents from
                       ``tiehi_leakage.spice`` all below the written bound
=====================  ============================================================================================
