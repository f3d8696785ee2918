Characterisation
================

The Liberty files are written from the project's own ngspice runs on the netlists that ``signoff extract``
writes (``build/extracted/CELL.spice``), so that the checks that simulate again see the very same circuit.
``make characterise`` runs ``ixrowdecks/characterise.py`` for every corner of ``signoff/ixrow33.limits.toml``,
then ``ixrowdecks/liberty.py`` and ``ixrowdecks/verilog.py``. ``make update-models`` copies the results into
``views/lib`` and ``views/verilog``.

Each cell runs in one ngspice, loaded as a shared library in a worker process of its own, with the kit's
corner libraries and OSDI models, one thread a run and the solver options of the sign-off decks. A cell's
points follow one another in that instance with ``alter``. The workers are at most as many as the cores.
Every ``tran`` and ``op`` counts as one run, and the characteriser fails when a corner exceeds the budget
given on its command line (1,500 runs).

Grids
-----

================================  ==============================================
Table                             Index
================================  ==============================================
delay, transition, energy         input slew 0.05, 0.1, 0.25, 0.6, 1.5 ns by
                                  load 0.001, 0.005, 0.015, 0.04, 0.1 pF
setup, hold                       enable slew 0.05, 0.25, 1.0 ns, data slew 0.1 ns
minimum pulse width               enable slew 0.05, 0.25, 1.0 ns
================================  ==============================================

Slews are 20 to 80 %, and an input is a straight ramp that takes slew / 0.6 from rail to rail. Delays run
from input 50 % to output 50 %.

Arcs
----

Every input that an output follows gives a combinational arc. The side inputs and the stored bit are set to
every state in which the output follows the related pin, and each state is run at the middle slew and load.
The slowest state for each output edge and each sense is then run over the whole grid, and every point keeps
the slowest of them, since the order can change across the grid. An arc whose states have both senses
(RMUX2's S to Y) is non-unate. A latch enable gives a rising-edge arc, measured with the data already at the new
level before the enable opens.

Energy is the charge drawn from VDD over the edge times VDD, less leakage over the same window and, for a
rising output, less the load's C VDD\ :sup:`2`. Input capacitance is the charge that the input's driver delivers
over its ramp, divided by VDD, at the middle slew and the smallest load.

Constraints
-----------

=================  =============================================================================================
Figure             Definition
=================  =============================================================================================
setup              least lead of the data 50 % point before the enable's falling 50 % point at which the latch
                   keeps the new bit
hold               least delay of the data edge after the enable's falling 50 % point at which neither the stored
                   bit nor the observed output moves by half its swing
pulse width        least enable high pulse, 50 % to 50 %, that stores a new bit, the larger of writing 1 and 0
=================  =============================================================================================

Each point is found in six runs. The first, far on the passing side, gives the time the storage node takes to
move, which is where the boundary lies to within some tens of picoseconds. Steps from there double until both
sides are seen, and then halve. The output is observed under side inputs that make it show the stored bit
(RMUX2 with A0 = 0 and A1 = 1).

Leakage
-------

Leakage is the VDD current times VDD in an operating point for every input vector and stored bit, with the
stored bit set by ``.nodeset`` on the storage node. It is taken at the configured gmin and at 1e-15 S, and the
two must agree within 5 %. VDD and VSS currents must agree too. Currents below 1e-16 A are solver noise and
count as zero. The tie cells have no path from VDD to VSS and leak less than that. Stored levels that no pin
shows share one condition, at their mean.

Figures
-------

The figures below are from ``make characterise`` at tt (3.3 V, 25 C), beside the kit's typical Liberty at 1.2 V
and 25 C.

=========  ===================  =============================  ========================================
Cell       Leakage (pW)         Kit cell                       Kit leakage (pW)
=========  ===================  =============================  ========================================
INV_X1     0.39 (A = 0), 0.56   sg13g2_inv_1                   43.5 (A = 0), 82.5
TIEHI      below 0.001          sg13g2_tiehi                   58.1
TIELO      below 0.001          sg13g2_tielo                   57.8
CFGLAT     1.19 to 1.46         sg13g2_dlhq_1                  340 to 417
RMUX2      1.60 to 1.97         sg13g2_mux2_1, sg13g2_dlhq_1   220 to 274, and 340 to 417
BUF_X2     1.33, 1.51           sg13g2_buf_2                   161, 203
=========  ===================  =============================  ========================================

INV_X1's fanout-of-four delay, read from the tables at a load of four input capacitances (20.3 fF) and the
slew that the stage itself gives (141 ps), is 144 ps (rise 177 ps, fall 112 ps). sg13g2_inv_1 gives 61 ps in
the kit's Liberty by the same reading, so the ratio is 2.35 against a goal of 2. The goal is open in
``signoff/pending``.
