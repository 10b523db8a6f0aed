.. ----------------------------------------------------------------------
.. flow.rst  Design and measured figures of the SORREL flow
.. ----------------------------------------------------------------------

=================
SORREL flow
=================

1. Design
=========

Every cell passes through the same stages, and each stage reads the files
of the stage before it, so any stage can be rerun alone. Units inside the
matrices are kOhm, fF, ps, V, mA and mS, so RC products come out in ps.

Table 1.1 lists the stages.

.. list-table:: Table 1.1  Stages
   :header-rows: 1

   * - Stage
     - Command
     - Reads
     - Writes
   * - extract
     - ``sorrel extract``
     - kit GDS
     - ``build/extracted/CELL.spice``, ``raw-rc/`` and ``c-only/``
   * - shorted resistors
     - ``sorrel check shorted``
     - corrected and C-only netlists of inv_1 and mux4_2
     - ``build/reports/shorted.json`` and ``shorted.txt``
   * - generate (committed)
     - ``sorrel generate``
     - kit Magic tech file
     - ``tests/cases/nets/CASE.sp``, ``.spef`` and ``.toml``
   * - reduce and check
     - ``sorrel check claims``
     - extracted netlists, generated nets
     - ``build/reduced/CELL/NETWORK.npz``, ``build/reports/claims.*``
   * - report
     - ``sorrel report``
     - ``build/reports/claims.json``
     - ``build/reports/reduction.md`` and ``build/reports/reduction/``
   * - admittance reference
     - ``sorrel check acref``
     - extracted netlists, generated nets
     - ``build/reports/acref.json`` and ``acref.txt``
   * - transient check
     - ``sorrel check transient``
     - extracted netlists, generated nets, reduced models
     - ``build/reports/transient.json`` and ``transient.txt``
   * - driver model
     - ``sorrel driver``
     - extracted netlists, tree_300
     - ``build/reports/SET/driver.json``
   * - play back
     - ``sorrel playback``
     - extracted netlist, reduced models
     - ``build/reduced/CELL.spice``, ``build/reports/netlists.json``
   * - characterise
     - ``sorrel characterise``
     - reduced netlist, kit Liberty header
     - trial Liberty ``build/trial/NAME/tt/sorrel_tt.lib``, its JSON report
       and ``constraints.txt``
   * - unseen points
     - ``sorrel check playback``
     - extracted and reduced netlists, grids of the JSON report
     - ``build/reports/SET/playback.*``
   * - kit median
     - ``sorrel check median``
     - trial Liberty, signoff's reference table of a trial run, unseen points
     - ``build/lib/tt/sorrel_tt.lib`` (sample) or
       ``build/library/tt/sorrel_tt.lib``, ``median.txt``
   * - energy
     - ``sorrel check power``
     - unseen-point report
     - ``build/reports/SET/power.json`` and ``power.txt``
   * - energy against the kit
     - ``sorrel check energy-kit``
     - trial Liberty, kit Liberty of the corner
     - ``build/reports/SET/energy_kit.json``, ``.txt`` and ``.png``
   * - mapping
     - ``sorrel check map``
     - Liberty, ``tests/cases/paths/small.v``
     - ``build/reports/SET/map.json``
   * - netlist variants (``make variants``, outside the flow)
     - ``sorrel variants``
     - corrected RC, C-only and the kit's plain netlists
     - ``build/reports/variants.txt`` and ``.json``
   * - fault energy (``make fault-energy``, outside the flow)
     - ``sorrel fault-energy``
     - extracted and reduced netlists of buf_8, ``tests/faults/zeroth_moment.patch``
     - ``reports/fault_energy.txt``, ``build/reports/fault_energy.json``

SET is ``sample`` for the CI sample (configuration ``signoff/sorrel.toml``,
NAME ``sorrel``) and ``library`` for the whole library
(``signoff/library.toml``, NAME ``library``). The stages before
characterisation serve both.

Magic extracts each cell from the kit's GDS twice, once with ``extract do
resistance``, ``extresist`` and ``ext2spice extresist on``
(``templates/extract.tcl``) and once for capacitance alone
(``templates/extract_c.tcl``), each in its own run folder. In both the
``.subckt`` line is rewritten to the port order of the kit's SPICE
netlist. The RC netlist does not conserve capacitance. Magic's
``extresist`` adds every coupling capacitor to the substrate capacitance
of both of its nodes, and a net whose name survives keeps its couplings as
well, so every coupling between such nets is counted twice. On an
internal net that ``extresist`` replaces, the couplings become capacitors
to the substrate and the net's own substrate capacitance is lost. Magic's
tracker holds an open report of it ("``extresist`` converts coupling
capacitance to substrate capacitance and can double-count preserved
coupling caps"). On inv_1, net A carries 0.320 fF to VNB in the RC
netlist against 0.133 fF in the C-only one, whose 0.186 fF of coupling
the RC netlist keeps besides.

``build/extracted/CELL.spice`` is therefore the RC netlist with the
capacitance of the C-only one, and every later stage and ``signoff run``
read it. The two extractions are kept in ``build/extracted/raw-rc/`` and
``build/extracted/c-only/``. Nodes are reduced to their net (``Y.t0``,
``Y.n1`` and ``Y`` are net Y, and the C-only ``a_27_47#`` is net
a_27_47), and the substrate net is the one that Magic's ``.ext`` file
names (VNB). Transistors and resistors are kept as Magic wrote them. The
coupling of each pair of nets is set to its C-only value. Where the RC
netlist holds the pair, its capacitors are scaled where they stand, and
where Magic moved it to the substrate it is put back between the two
nets' nodes of most substrate capacitance. Each net's substrate
capacitance is set to its C-only value and spread over the net's nodes in
proportion to Magic's own node capacitances, a negative capacitor (ebufn_2
has one of -0.016 fF) weighing zero. ``sorrel extract`` then compares the
corrected netlist with the C-only one per net (substrate and total
coupling) and per pair of nets, and stops the cell, naming the net, where
they differ by more than 0.1% or 0.5 aF, whichever is larger
(``[extract]`` of ``spec/limits.toml``). Table 1.2 gives the total
capacitance of each cell from ``sorrel extract`` at commit 6cc1759.

.. list-table:: Table 1.2  Total capacitance of the extracted netlists
   :header-rows: 1

   * - Cell
     - Raw RC (fF)
     - C-only (fF)
     - Corrected (fF)
   * - buf_8
     - 12.075
     - 7.010
     - 7.010
   * - inv_1
     - 2.657
     - 1.563
     - 1.563
   * - nand2_1
     - 3.734
     - 1.974
     - 1.974
   * - mux4_2
     - 24.552
     - 13.690
     - 13.690
   * - fa_1
     - 24.085
     - 12.443
     - 12.443
   * - a222oi_1
     - 8.791
     - 4.709
     - 4.709
   * - ebufn_2
     - 9.948
     - 6.123
     - 6.123
   * - dfxtp_1
     - 18.369
     - 11.539
     - 11.539
   * - sdfxtp_1
     - 24.475
     - 15.075
     - 15.075

Zero-valued capacitors that Magic writes under ``cthresh 0`` are dropped.
Magic writes the same resistor and capacitor cards in an order, and with
a node order, that change from run to run. That order reaches the reduced
models as numerical noise. Between ``make check`` in ``.ci/run`` at commit
d238b26 and ``make`` at 7179b33, it moved 535 of the 4031 numbers of the
sample's trial Liberty, by up to 1.9e-3 of their value, and two of
mux4_2's 1400 kit-median entries across the 10% bound. ``sorrel extract``
therefore sorts the two nodes of each card, sorts the cards by nodes and
value and numbers them afresh, so that every later figure repeats. Magic
is run with the kit's PDK root in its environment, because the kit's
magicrc looks under HOME when PDK_ROOT is unset, and a file that Magic
could not find fails the extraction although Magic exits 0.

The corrected netlist is checked against the C-only extraction by
``sorrel check shorted``, which the flow runs on inv_1 and mux4_2. A copy
of the corrected netlist with every resistor at 1 mOhm is written to the
run folder, and both netlists are simulated at one grid point, a 86.6 ps
input slew (the geometric middle of the slew index) and an 8 fF load.
Every combinational arc is run in each of its side states, with both
output edges. The 50% delay and the 20-80% slew of the shorted netlist
must lie within 1% of the C-only figures (``shorted_pct``). Both netlists
are run with the drive scouted on the C-only one, so that their windows
and step limits are the same, and both with ngspice's default solver,
because KLU (section 5) moved a delay of the shorted mux4_2 by 0.87% where
the default solver moved it by 0.03%. A miss fails unless ``signoff/pending``
lists it as ``shorted:CELL/ARC/STATE/EDGE:FIGURE``. A missing netlist or a
failed run fails the check whatever the list says. The results are written
to ``build/reports/shorted.json`` and ``shorted.txt``.

2. Partition
============

The ports of a cell are its pins and every transistor terminal. VNB is the
datum. A reducible network is a connected component of the resistors and
of the capacitors between two internal nodes. A capacitor between two
ports, or between a port and the datum, stays outside every network, and
so does a network with no internal node. Nodes with no resistive path to a
port are kept as their original elements, because they would make G
singular.

Every check of the reduction compares with the same G and C that the
reducer is given, so a fault in how a resistor or capacitor is stamped
would pass them all. ``sorrel check acref`` therefore takes the network
with the most internal nodes of every cell and case and compares its MNA
admittance with an ngspice run of the network's cards as the netlist file
holds them, one copy for each driven port, at DC (``op``) and at 0.02, 0.2
and 2 rad/ps (``ac``). The bound is 1e-6 relative in the Frobenius norm
(``[admittance]`` in ``spec/limits.toml``). On 2026-12-20 the 15 networks
agreed within 2.1e-11 (line_5000 at DC), and 3.4e-12 at worst elsewhere.

3. Reduction
============

Level one is a block Arnoldi projection of A = G^-1 C on R = G^-1 B, with
each new block orthogonalised twice against the basis and then by a
column-pivoted QR. Only the internal block is projected, so the port
voltages, the port currents, C_PP and G_PP stay exact. The number of blocks
grows from 2 until the level-one admittance meets its bound on the
frequency grid (200 points from 1e-6 to 2 rad/ps, and DC).

Level two decomposes the internal pencil of the level-one model with
``eigh``. The poles are ranked by their change across the band beyond DC,

    d_i = ||R_i||_2 · ω_max / ( |p_i| · |jω_max - p_i| ),   ω_max = 2 rad/ps,

where R_i is the residue of pole p_i at the ports. For a pole inside the
band this is its DC contribution, and a pole far beyond the band falls as
ω_max/|p_i|^2, which marks the redundant poles that Krylov methods place far
from the axis. The final basis is the static modes of the internal block
and the eigenvectors of the m most dominant poles, where m is the smallest
count that meets the admittance bound. With the static modes in the basis
the DC admittance and the first moment, the charge stored for each port
voltage, stay exact.

The bounds of every check are kept in ``spec/limits.toml``. Where the
reference admittance at a grid point is below ``dc_zero`` (1e-8) of
||G_PP||, as at DC for a port with no resistive path to the datum, the
error there is taken against ||G_PP||. Without this rule, rounding of a
value that is zero by topology (5.7e-14 on a 60-section open line) read as
a relative error of 1.6e-3 and moved the choice of k and m.

4. Playback
===========

A reduced network is written as an ngspice subcircuit of resistors and
capacitors only. The model is first split by the congruence
T = [I 0; Z0 I], Z0 = -G_II^-1 G_IP, which makes G block diagonal. The
port block then holds the DC conductance among the ports, written as
resistors, and the internal block holds dynamic states that are coupled to
the ports through capacitance alone. The states are written in the
eigenbasis of their pencil, each a node with 1 kOhm and λ_i fF to the
datum. The whole symmetric capacitance of ports and states is stamped as
capacitors, some of them negative. Values are printed with 17 digits.

The split was chosen after the first form, with G sources coupling ports
and states, drew 4.6 pW in place of 9.8 pW of leakage from the reduced
buf_8 at A = 1. Its DC current to the datum cancelled only to rounding
across the few-ohm supply networks, and with gmin 1e-18 its operating
point did not converge. A network with no resistor to the datum gets no
DC branch to the datum at all, because its rows sum to zero by topology.

A network is replaced by its model when the reduced internal order is
below its internal node count. Otherwise its original elements are kept.

The reduced order has a floor. The static modes -G_II^-1 G_IP fill as many
columns of the final basis as the rank of G_IP, which is the number of
ports with a resistive path into the internal nodes, so q2 is never below
it. A network whose internal nodes do not outnumber its connected ports
can't drop order at all. Most cell networks are of this kind (a pin, a
branch node and one terminal per transistor gate). The reduction of the
routed nets of a small design, run for the first review, dropped order in
only 10 of 265 networks and grew the element count by 14%. ``sorrel
report`` lists the ports, internal nodes, q1 and q2 of every cell network.

Table 4.1 gives the netlist sizes of ``make`` started at commit fde4f9a,
on the corrected netlists.

.. list-table:: Table 4.1  Full and reduced netlists
   :header-rows: 1

   * - Cell
     - Networks replaced
     - Networks kept
     - Nodes, full
     - Nodes, reduced
     - Elements, full
     - Elements, reduced
   * - mux4_2
     - 5
     - 5
     - 230
     - 170
     - 573
     - 3874
   * - fa_1
     - 4
     - 3
     - 206
     - 169
     - 480
     - 5193
   * - a222oi_1
     - 1
     - 8
     - 81
     - 77
     - 203
     - 221
   * - ebufn_2
     - 2
     - 4
     - 82
     - 80
     - 201
     - 892
   * - sdfxtp_1
     - 4
     - 3
     - 256
     - 191
     - 625
     - 6664
   * - buf_8
     - 4
     - 0
     - 191
     - 133
     - 426
     - 3331
   * - inv_1
     - 0
     - 2
     - 16
     - 16
     - 37
     - 37
   * - nand2_1
     - 0
     - 4
     - 28
     - 28
     - 66
     - 66
   * - dfxtp_1
     - 3
     - 2
     - 189
     - 145
     - 452
     - 4459

Note that the reduced netlists have fewer nodes but more elements. The DC
conductance and the port capacitance of a network are dense among its
ports, and the states couple to every port, so a network of p ports and q
states needs about p^2 + p·q elements. On the corrected netlists the
couplings between internal nets join their networks (buf_8's X+1 has 43
ports, fa_1's A+6 has 60), so the reduced netlists hold 1.1 (a222oi_1) to
10.8 (fa_1) times the elements of the full ones, against 1.1 to 4.6 times
on the raw RC netlists. The run times of section 6 show the cost, and the
transient decks solve with KLU to bear it (section 5).

5. Characterisation
===================

The Liberty is characterised from the reduced netlists at tt_025C_1v80.
Units, thresholds, operating conditions and the voltage_map are read from
the kit's Liberty header of that corner. The decks include the model files
of the corner's section of ``libs.tech/combined/sky130.lib.spice``
directly. Each ngspice process serves one arc in one side state and walks
its points in a ``.control`` loop, both edges in one run. The cells,
their pins, functions and three-state conditions are kept in
``sorrel/cells.toml``, and a test compares each with the kit's Liberty.

An arc is kept for each input, output and timing sense. An input whose
toggle moves the output both ways (fa_1's SUM) gives two arcs, named
``.pos`` and ``.neg``, written as two timing groups of that related pin.
The side states of an arc are the levels of the other inputs in which the
toggle moves the output with that sense. Every state is run at the four
corners of the grid. The state that is slowest at most corners and edges
is characterised on the whole grid, and so is any other state slower than
it by more than 2% at some corner and edge (``side_state_pct``). The table
holds, point by point and edge by edge, the delay of the slower state and
that state's slew. Arcs carry no ``when``.

The index has 7 input slews from 5 ps to 1.5 ns (20-80%) and 7 loads from
0.5 fF to max_capacitance, both geometric. max_capacitance is the load at
which the slower output edge reaches a 1.5 ns slew with a 1.5 ns input
slew, found by a 12-step bisection whose bracket ends are simulated first.
A midpoint between index points is simulated where the grid's second
differences predict that bilinear interpolation misses it by more than
half the between-point bound (``predict_share``). The prediction takes
the larger of the two quadratics through three index points that hold the
interval, |f[x0, x1, x2]| h^2 / 4, and at a centre point the sum of both
axes. An interval is split where a simulated midpoint misses by more than
0.8 of the bound (5% or 2 ps, ``refine_margin``), so that a second
simulator keeps some room.

With ``--grids REPORT`` every table, including the three-state, clock
and constraint tables, is run at the slews and loads of the same table
in the JSON report of another characterisation, and no between point is
run. A cell, arc or constraint table that the report lacks stops the run
before any simulation. max_capacitance is still scouted on the netlist's
own runs, so the largest load of a table can lie above or below it. Side
states are screened at the corners of the report's grid.

ebufn_2 has an A to Z arc with TE_B low, and three_state_enable and
three_state_disable arcs from TE_B on the same kind of index. An enable
run follows a bus that changes hands. The cell drives Z to the other rail,
TE_B disables it, and A then moves to the level of the arc while Z is held
at the other rail through a tenth of the driver's slew slope (in ohms).
Each step is timed in settling times of the point, 5 ns plus ten of the
output slews that the drive estimate gives. The disable is followed by
one, and the move of A by two. The hold time matters, because the charge
that the earlier drive left on the inner nodes of the output stack speeds
up the enable and bleeds away only slowly. The hold is released within one
step limit (a fiftieth of the longer of the ramp and a tenth of the
settling time) before TE_B enables the driver, and the run fails unless Z
is then within 0.1% of VDD of the other rail. A disable run pulls Z toward
the other rail through 100 kOhm, and the delay runs from TE_B at 50% until
Z has moved 10% of VDD from the level it held before the edge. That level
must lie within 10% of VDD of its rail. Against the plan's 10 kOhm,
ebufn_2 holds only 0.895 V driven high and 0.333 V driven low, so the pull
was raised (design review, row P5). Disable arcs carry no transition of
their own, and their transitions are written as zero. The convention is
written in the cell's comment in the Liberty. Z's capacitance is measured
with TE_B high.

Each instance of a three-state run has its own supply sources, so that
the energy of each output edge is measured on its own, from the TE_B edge
to the end of the point. An enabled output's load hangs behind a 0 V
source, and its charge is taken off the rising edge as for any arc. The
disable energy is not taken from the pulled pair, because a pull that
raises Z charges the load itself and a driver pulled down feeds the pull
from VPWR until it turns off (design review, finding 15). The same run
holds a second pair with no pull, whose outputs float with their loads
once disabled, and the disable energy is their supply charge less
leakage. This pair roughly doubles the run time of a disable job, from
1.0 s to 2.0 s for 7 points of ebufn_2.

dfxtp_1 and sdfxtp_1 carry an ff group (``IQ``, ``IQ_N``, clocked on CLK)
in ``sorrel/cells.toml``, and a test compares clocked_on and next_state
with the kit's. CLK to Q is a rising_edge arc on the same 7 by 7 index of
clock slew and load. Its side states hold every data input but one, which
carries the data, so sdfxtp_1 has six (D with SCE low, SCD with SCE high,
and SCE with D and SCD apart), screened like any other. A run clocks a 0
in, then times Q rising at the next clock edge and falling at the one
after. The data pin moves by a 5 ps ramp between the edges and settles
1 ns ahead of each. The energy of each Q edge is measured from the start
of its clock edge to the end of the clock's high time, one settling time
after CLK to Q is allowed for, with Q's load behind a 0 V source. The
clock falls 0.2 ns after the window closes, because a current sample taken
where a ramp starts already sees it. The falling clock is no part of the
event and is left to the clock pin's own power, as in the kit's Liberty.
On dfxtp_1 at 50 ps
and 10 fF the energies are 37.2 fJ (Q rising) and 40.9 fJ (Q falling),
within 0.1% of a second simulation.

Setup and hold are found by bisection of the offset between the data edge
and the clock edge at 50%, 12 steps from -2 to +2 ns, on a 3 by 3 index of
clock slew and data slew (5, 86.6 and 1500 ps). The constraint is the
least offset at which Q reaches its new level with CLK to Q at most 10%
above that of a reference run, in which the data settles 4 ns ahead
(setup) or does not move again (hold). Q carries 0.5 fF. The reference
and both bracket ends are simulated first. The high end must pass and the
low end fail, or the part fails. Inside the bisection a probe in which Q
never reaches its level is a failed capture, not an error. Each data pin
is searched on both of its edges, and rise_constraint is that of the data
rising. A pin takes the first side state of each sense in which it moves
next_state, so SCE is searched storing either level and the table takes
the larger value point by point. min_pulse_width is searched in the same
way on the clock's high pulse (rise_constraint) and low pulse
(fall_constraint), from the narrowest pulse that still reaches both rails
(a triangle of the two ramps) to 2 ns wider, storing either level, and
the larger width is written. Where the triangle already captures, the
width is the triangle's. This holds at a 1.5 ns clock slew.

Constraint probes run at ``reltol=1e-3``, against 1e-4 for the timing
arcs, because they judge a 10% push-out. On dfxtp_1, 4 of the 40 values of
its setup, hold and width searches moved by one bisection step (0.98 ps)
and the others not at all, and the searches ran 2.2 times faster.

Leakage of a flip-flop is taken for each input state and stored level, and
its ``when`` names Q. A transient clocks each level in, moves the inputs to
the state and saves every node voltage. An operating point started from
those voltages by ``.nodeset`` then gives the currents, because the nodes
between stacked devices take far longer than any transient to settle at
their leakage level. A flip-flop's pin capacitance is taken with the other
inputs low.

Timing and capacitance runs use ``reltol=1e-4 chgtol=1e-17 trtol=0.5`` and
Gear integration. With the default chgtol, inv_1 at a 1.5 ns input slew
and 0.5 fF gave a slew four times too large. Under the trapezoidal rule
the reduced network a_27_47 of ebufn_2 rang until ngspice stopped with
"timestep too small" (row P6). These runs solve with KLU
(``.option klu``). The reduced models of the corrected netlists are dense
among their ports (dfxtp_1's network Q+7 has 54 ports and a model of 4007
elements against the network's 146), and a hold run of the reduced
dfxtp_1 took 66.7 s of CPU with ngspice's default solver and 33.7 s with
KLU, its measured delay moving by 4e-6 of its value. Leakage runs use ``gmin=1e-18`` and
``itl1=1000``, because the default 1e-12 S across every junction draws
more than the leakage of inv_1 itself, and at 1e-18 the default 100
iterations left some states of mux4_2 to ngspice's transient operating
point, which ended tens of nA from the true one. A leakage point whose
supply currents do not sum to zero within 1% is refused. Pin capacitance
is the charge drawn by the pin over its swing.

Internal energy is taken from the timing runs. The load of each run hangs
behind a 0 V source, whose current gives the charge into it. The first
output edge's window runs from the input's rise to its fall, and the
second's from there to the end of the run. The energy of an edge is the
charge that VPWR and VPB deliver over its window, less their leakage over
the same window, times the supply voltage, less VDD times the charge into
the load when the output rises. A falling output's load discharges into
VGND and costs the supplies nothing, and an output outside the arc carries
no load and must end each window within 0.1% of VDD of a rail. VPB is
counted because the n-well is tied to VPWR in every placed row. On inv_1
at 100 fF it gives 0.47 fC on the falling output and takes it back on the
rising one, about 0.8 fJ an edge.

Each window ends one settling time after its input edge, 5 ns plus ten of
the output slews that the drive estimate gives. The 5 ns hold supply
currents that settle long after the output, because mux4_2's VPB current
from S0 still decays with about 5 ns from 8 nA once X has settled
(153.5 ps, 96.7 fF). Against windows of 50 ps plus ten output slews, the
delays and slews of inv_1 and buf_8 moved by at most 0.08% at five points
and their energies by at most 0.004 fJ, and a run of mux4_2 took 8% longer. Every
supply current is sampled three times at the end of the window, 0.2
settling times apart, and the window fails unless the current has
returned to its leakage. A tail that decays geometrically is extrapolated,
and the charge still to flow after the window must cost less than 0.1 fJ
(``energy_returned_fj``). A step within the solver's tolerance on the
current (1e-4 of it plus 1 pA) is noise. Any other tail is held for one
more window at its last pace, because the stacked nodes of a cell can
drift by a few nA for far longer than any window. A timing point whose
window fails is run again with 20 ns and then 80 ns of quiet time before
the arc fails, because a few of mux4_2's VPB currents decay from a few nA
for longer than the other points need (S0 to X at 5 ps and 254.8 fF left
0.205 fJ after 5 ns). The second window's
leakage is the current before the first edge. The first window ends in
the state between the edges, and its leakage is the level that its tail
decays to. The run's integral of Gear's branch currents reads a charge
that flows within a few steps about 0.55% low (8.95 against 9.00 fC in a
single RC), and the bias largely cancels between the supply and the load.

The energies are written as internal_power groups of the output with
related_pin, related_pg_pin VPWR, and rise_power and fall_power for the
output's edges, in capacitive_load_unit times voltage_unit squared (pJ),
on the arc's own index. An arc with one characterised side state carries
no ``when``. Several characterised states each get a group with the
``when`` of that state and its energies. An input with arcs of both senses
to one output (mux4_2's S0) gives each arc one group, whose ``when`` is
the sum of the arc's side states.

Hidden power is the energy of input toggles that move no output. The
events are found from the functions in ``sorrel/cells.toml``. For each
input they are the states of the other inputs in which its toggle leaves
every output unchanged, and a three-state output that floats on both sides
counts as unchanged. The states of one input form a group, written as one
internal_power group on the input pin with related_pg_pin VPWR and a
``when`` that is true in exactly those states (mux4_2's A0 carries
``S0 | S1``). Every state of a group is run at the two end slews of the
index in one run, and the state with the largest sum of rise and fall
energy over both slews is run on all 7 slews and stands for the group. The
JSON report names that state and lists the energies of the others. Where
some output has no single-input event at all (fa_1's SUM), the opposite
toggles of two inputs are run instead, one rising while the other falls.
They are reported and not written, because Liberty has no group for an
event of two pins. Flip-flops are not covered, because their outputs read
the stored state.

Table 5.1 gives the events and runs of the cells of the CI sample and of
fa_1.

.. list-table:: Table 5.1  Hidden power events
   :header-rows: 1

   * - Cell
     - Groups written
     - Groups reported
     - States
     - Runs
   * - buf_8, inv_1
     - 0
     - 0
     - 0
     - 0
   * - mux4_2
     - 6
     - 0
     - 128
     - 12
   * - ebufn_2
     - 1
     - 0
     - 1
     - 1
   * - fa_1
     - 0
     - 6
     - 6
     - 6

A hidden power run holds the other inputs at the levels of one state for
each point and toggles the pin up and then down, at each input slew. Every
output carries 0.5 fF behind a 0 V source. The energy of each input edge
is the charge of VPWR and VPB over its window, less their leakage over the
same window, times the supply voltage, as for an output edge but with no
load charge subtracted. rise_power is the energy of the input's rising
edge, in capacitive_load_unit times voltage_unit squared (pJ), on a
power_lut_template of input_transition_time. A driven output must end
each window within 0.1% of VDD of the rail its function gives. Each edge
has 2 ns to settle after its ramp. The energy of a rising input still
grows by about 0.1 fJ for each doubling of that time (ebufn_2's A at
86.6 ps), because a slow part of the supply current is taken as leakage at
the window's end. The
largest excursion over the window is reported as its glitch, and mux4_2's
X reaches 47 mV at a 5 ps slew before it returns. ebufn_2's Z floats while
TE_B is high and is held by its load alone. It shares charge with the
inner nodes of the output stack and moves by up to 0.58 V, so its level is
reported and not checked. Z starts from the operating point (0.45 V).
Started at 0 V or 1.8 V instead, the rise energy of A at 86.6 ps is
5.85 fJ or 4.42 fJ against 5.61 fJ.

An input whose toggle moves two outputs at once gives one event of both.
The events are found from the output functions. In fa_1 they are the
toggles of A, B and CIN while the other two inputs differ, in which COUT
follows the input and SUM takes the opposite edge. Each event is written
once, as an internal_power group on the first output in the cell's pin
order, with ``equal_or_opposite_output`` naming the other output and a
``when`` of the event's states. Its rise_power is the event in which that
output rises. The ordinary groups of the same input on both outputs keep
only their states outside the event, and a group with none left is
dropped, so the groups that one state selects add up to the event's
energy once.

The tables of an event are indexed by input slew, own load and the other
output's load (``input_transition_time``,
``total_output_net_capacitance`` and
``equal_or_opposite_output_net_capacitance``), 3 points each, geometric
from 5 ps to 1.5 ns and from 0.5 fF to each output's max_capacitance.
One ngspice run serves an event over its 27 points, both input edges at
each, with each output's load behind its own 0 V source. The energy of an
edge subtracts the load charge of whichever output rises, and both
outputs must have settled at their new rails by the end of the window.
The run takes the first kept side state of the arc from the input to the
own output, so that the energy and the delay describe the same
transition. With ``--grids`` an event takes the index of the same event
in the report. ``sorrel check playback`` compares every event on the full
and reduced netlists at the eight corners of its table and at one point
inside, the geometric middle of the first slew interval, of the last
own-load interval and of the first other-load interval. The rows are
named like those of the arcs (``fa_1/A->COUT+SUM/rise/inside``), and a
miss drops the event's group together with the other groups of that
output and related pin. OpenSTA 3.1 reads these tables with no warning,
but its ``report_power`` stops on the third axis ("unsupported table
axes").

``sorrel characterise`` writes a trial Liberty of every characterised
cell, and ``sorrel check playback`` compares it at unseen points. ``sorrel
check median`` runs ``signoff run --only liberty,reference`` on the trial
Liberty and reads each entry's error against the kit's tables from
signoff's reference table. A cell that misses at unseen points is left out
first, with its entries. The other cells leave until the library's median
holds (section 6). The stage prints the rows
``NAME:liberty:CELL/CORNER/present`` that this run gives, each with its
reason and the figures of the run, and writes them to ``median.txt``
beside the trial Liberty. It fails, and writes no Liberty, when a row of
``signoff/pending`` differs from them in key or reason. NAME is ``sorrel``
for the CI sample and ``library`` for the whole library. The report of
unseen points is a required input of the stage, so no cell that missed
there can stay.

``sorrel check playback`` also measures the internal energy of every arc
on both netlists at its unseen points and at the four corners of its grid,
and runs each hidden-power group in its chosen state on both netlists at
both ends of the slew index, at two midpoints, in the last interval and at
one seeded slew. ``sorrel check power`` judges each of these energies
within 3% or 1 fJ of the full netlist's, whichever is larger
(``energy_pct`` and ``energy_fj`` of ``[playback]``). A miss is listed as
``power:CELL/ARC/EDGE/POINT:energy``, with blanks of the arc's name
written as underscores, and ``sorrel check median`` leaves its group out
of the written Liberty. On an output every group of the related pin
leaves, because both senses of a non-unate input and the enable and
disable of a three-state output share it. On an input the hidden-power
group of that ``when`` leaves. A two-pin event of fa_1 is reported and
judged, and has no group to leave.

``sorrel check energy-kit`` compares the internal_power groups of a
Liberty with the kit's, as rise_power plus fall_power at each index point
of the kit's table. The kit sets ``switching_power_split_model``, so its
rise and fall tables carry plus and minus half of C_L VDD^2 and only their
sum is free of that convention. The Liberty's tables are interpolated
bilinearly at the kit's point, and a kit point beyond their index is left
out and counted.
Input-pin groups (hidden power) are compared on their one index. A group
of the Liberty stands for a kit group of the same pin and related pin, with the
same ``when`` where both carry one. Where only one side carries a
``when``, every such pair is compared, so each characterised side state
meets the kit's single group. Groups of two-output events
(``equal_or_opposite_output``) have no counterpart in the kit and are
counted apart. The error of an entry is taken over the kit's sum or over
1 fJ (``kit_floor_fj``), whichever is larger, because the kit's sum comes
close to zero at some points. The report gives the median of the absolute
and of the signed error per cell and for the library, the worst entry and
a histogram, titled with the label of the run. It is a reported figure
with no bound, and the command fails only when the comparison can't be
made (a missing file or cell, a cell with no internal_power group on
either side or no point to compare, a garbled table).

6. Measured figures
===================

Table 6.1, the leave-outs and the histogram below come from ``make``
started at commit fde4f9a on the corrected netlists, run on 2026-12-21 on
4 cores of an 8-core machine (56 min), with its trial ``signoff run
--only liberty,reference`` of every cell. The other figures of this
section come from ``make SET=library flow`` at commit cb5aa9d on the raw
RC netlists, before the capacitance correction, unless they name their
run.

The median error against the kit's tables is the library's at a corner
(signoff's reference check) over every delay and slew entry. Constraints
have their own figure in signoff and are not part of it. The median holds
when the entries within 10% outnumber those beyond, so each cell weighs by
its excess of entries beyond the bound over entries within it. Cells leave
in order of that excess, largest first and ties by name, until the
library's median holds, and a cell with no excess never leaves. Table 6.1
gives each cell's entries and its place in that order.

.. list-table:: Table 6.1  Error against the kit's tables at tt, whole library
   :header-rows: 1

   * - Cell
     - Entries
     - Own median
     - Within 10%
     - Beyond 10%
     - Excess
     - Leaves
   * - fa_1
     - 1540
     - 18.1%
     - 245
     - 1295
     - 1050
     - 1
   * - mux4_2
     - 1400
     - 13.3%
     - 346
     - 1054
     - 708
     - 2
   * - a222oi_1
     - 1204
     - 13.3%
     - 452
     - 752
     - 300
     - 3
   * - nand2_1
     - 476
     - 13.4%
     - 115
     - 361
     - 246
     - 4
   * - ebufn_2
     - 192
     - 18.4%
     - 6
     - 186
     - 180
     - 5
   * - dfxtp_1
     - 168
     - 14.6%
     - 59
     - 109
     - 50
     - 6
   * - sdfxtp_1
     - 168
     - 14.1%
     - 60
     - 108
     - 48
     - 7
   * - inv_1
     - 400
     - 12.4%
     - 179
     - 221
     - 42
     - stays
   * - buf_8
     - 196
     - 7.5%
     - 128
     - 68
     - -60
     - stays
   * - library
     - 5744
     - 14.2%
     - 1590
     - 4154
     - 2564
     - 

``signoff run signoff/library.toml`` on the written Liberty of that run
ends SIGNOFF OPEN, with only the seven cells left out open. Its logic
check passed 2 of 2 items and its arcs check 24 of 24.

With every cell the library's median is 14.17%. After each leave-out it is
13.41%, 13.44%, 13.61%, 13.84%, 11.76%, 10.96% and 9.04%, so the written
Liberty holds buf_8 and inv_1. The CI sample (buf_8, inv_1, mux4_2,
ebufn_2 and dfxtp_1) gives 13.45% with every cell. mux4_2, ebufn_2 and
dfxtp_1 leave in turn (13.82%, 10.99% and 9.04%), so its Liberty holds
buf_8 and inv_1 too. Every cell runs slow against the kit. The signed
median of the delay entries lies between +6.3% (buf_8) and +17.4%
(ebufn_2), and of the slew entries between +10.5% (inv_1) and +24.3%
(dfxtp_1). The errors of every entry of the whole library fall as
follows, in bins of 5%.

::

      0 - 5 %     379
     5 - 10 %    1211
    10 - 15 %    1463
    15 - 20 %    1050
    20 - 25 %     716
    25 - 30 %     637
    30 - 35 %     156
    35 - 40 %      70
    40 - 45 %      26
    45 - 50 %      10
       > 50 %      26

Against direct ngspice runs of the full extracted netlists,
``signoff run --only arcs`` was run on the trial Liberty of all nine cells
from ``make`` at commit 52ba8f5, under a configuration made from the trial
one. All 327 of its items passed: the delay and slew tables of every arc
at one grid point, one point between grid points and any sharp bend (248
items), the pin capacitances, leakage states, and the setup, hold and
pulse width of both flip-flops at one grid point. The enable delay of
ebufn_2 at 60 ps and 0.87 fF, which missed by 6.2% while the bench held Z
with ``.ic``, is 86.66 ps in the table against 86.99 ps in signoff's run.
signoff does not simulate disable arcs, and compares capacitance, leakage
and the constraints only within a factor of 1.35.

The constraints of the flip-flops are compared with the kit's tables at
the points of their index that lie inside the kit's (86.6 and 1500 ps of
clock and data slew). Table 6.2 gives the difference, own less kit, by pin
and kind, from ``build/trial/library/tt/constraints.txt`` of the same run.
Over all 72 points the median of the absolute difference is 31.6 ps. The
report counts, for each cell, the points left out because they lie outside
the kit's index, and a cell with constraints of which no point lies inside
fails the characterisation stage. The kit's widths at 500 and 1500 ps of
clock slew (0.833 and 2.5 ns) are slew/0.6, a full ramp, as the project's
floor is.

.. list-table:: Table 6.2  Constraints against the kit's tables at tt
   :header-rows: 1

   * - Cell
     - Pin and kind
     - Points
     - Median |difference| (ps)
     - Worst (ps)
   * - dfxtp_1
     - D setup_rising
     - 8
     - 27.7
     - 75.9
   * - dfxtp_1
     - D hold_rising
     - 8
     - 24.2
     - 44.3
   * - dfxtp_1
     - CLK min_pulse_width
     - 4
     - 36.4
     - 110.7
   * - sdfxtp_1
     - D setup_rising
     - 8
     - 52.3
     - 77.1
   * - sdfxtp_1
     - D hold_rising
     - 8
     - 30.0
     - 96.4
   * - sdfxtp_1
     - SCD setup_rising
     - 8
     - 32.6
     - 93.2
   * - sdfxtp_1
     - SCD hold_rising
     - 8
     - 36.8
     - 55.8
   * - sdfxtp_1
     - SCE setup_rising
     - 8
     - 42.0
     - 131.3
   * - sdfxtp_1
     - SCE hold_rising
     - 8
     - 32.0
     - 85.3
   * - sdfxtp_1
     - CLK min_pulse_width
     - 4
     - 38.6
     - 112.2

Table 6.3 gives dfxtp_1's constraints at a 5 ps clock slew and a 5 ps data
slew, from the CI sample's run, beside a second simulation that sweeps
the data offset in 2 ps steps on the extracted netlist
(``tests/test_sequential.py``). CLK to Q of the reference runs is 272 to
276 ps.

.. list-table:: Table 6.3  dfxtp_1 constraints at 5 ps and 5 ps
   :header-rows: 1

   * - Constraint
     - Bisection (ps)
     - First pass of the sweep (ps)
   * - setup, D rising
     - 78.1
     - 78
   * - setup, D falling
     - 118.2
     - 118
   * - hold, D falling
     - -37.1
     - -36
   * - hold, D rising
     - -35.2
     - not swept
   * - high pulse, storing 1 and 0
     - 161.2 and 115.8
     - not swept
   * - low pulse, storing 1 and 0
     - 186.1 and 219.8
     - not swept

Table 6.4 gives the ngspice time of one arc run (both edges, one process,
model load included) at the four corners of the grid, in the arc's first
side state, from one run of ``scripts/corner_times.py`` held to 2 cores.

.. list-table:: Table 6.4  Run time at the grid corners (s)
   :header-rows: 1

   * - Cell
     - Netlist
     - 5 ps, 0.5 fF
     - 5 ps, max load
     - 1.5 ns, 0.5 fF
     - 1.5 ns, max load
   * - buf_8
     - full
     - 1.02
     - 0.91
     - 0.78
     - 0.79
   * - buf_8
     - reduced
     - 1.56
     - 1.62
     - 1.49
     - 1.53
   * - inv_1
     - full
     - 0.36
     - 0.35
     - 0.35
     - 0.36
   * - inv_1
     - reduced
     - 0.37
     - 0.34
     - 0.37
     - 0.35
   * - nand2_1
     - full
     - 0.38
     - 0.39
     - 0.37
     - 0.39
   * - nand2_1
     - reduced
     - 0.38
     - 0.38
     - 0.36
     - 0.40
   * - mux4_2
     - full
     - 0.98
     - 1.01
     - 1.01
     - 1.02
   * - mux4_2
     - reduced
     - 1.04
     - 1.13
     - 0.79
     - 0.80
   * - fa_1
     - full
     - 0.79
     - 0.86
     - 1.00
     - 1.04
   * - fa_1
     - reduced
     - 1.31
     - 1.50
     - 1.31
     - 1.18
   * - a222oi_1
     - full
     - 0.33
     - 0.34
     - 0.45
     - 0.38
   * - a222oi_1
     - reduced
     - 0.34
     - 0.34
     - 0.42
     - 0.32
   * - ebufn_2
     - full
     - 0.61
     - 0.51
     - 0.45
     - 0.34
   * - ebufn_2
     - reduced
     - 0.35
     - 0.39
     - 0.40
     - 0.54

Full and reduced netlists run the same testbench at four points of every
arc that no grid holds. Table 6.5 gives, for each cell, the number of
figures compared and the one nearest its bound, from ``sorrel check
playback`` in the run of table 6.1. Every figure is within its bound.

.. list-table:: Table 6.5  Full against reduced netlists at unseen points
   :header-rows: 1

   * - Cell
     - Figures
     - Worst arc, edge and figure
     - Point
     - Error (ps)
     - Bound (ps)
   * - buf_8
     - 16
     - A->X fall slew
     - last (1182.7 ps, 497.98 fF)
     - -0.097
     - 18.12
   * - inv_1
     - 16
     - A->Y rise delay
     - mid1 (109.8 ps, 4.03 fF)
     - +0.000
     - 5.14
   * - nand2_1
     - 32
     - A->Y rise delay
     - mid1 (139.3 ps, 5.07 fF)
     - +0.000
     - 6.49
   * - mux4_2
     - 128
     - S0->X.pos rise slew
     - seed (56.9 ps, 5.27 fF)
     - +0.028
     - 3.64
   * - fa_1
     - 144
     - CIN->SUM.pos fall slew
     - mid2 (139.3 ps, 12.31 fF)
     - +0.078
     - 6.95
   * - a222oi_1
     - 96
     - C2->Y rise slew
     - mid1 (53.8 ps, 3.59 fF)
     - +0.042
     - 19.28
   * - ebufn_2
     - 40
     - A->Z fall slew
     - seed (85.9 ps, 2.76 fF)
     - -0.012
     - 2.00
   * - dfxtp_1
     - 16
     - CLK->Q rise slew
     - mid1 (53.8 ps, 5.05 fF)
     - +0.018
     - 3.98
   * - sdfxtp_1
     - 16
     - CLK->Q fall slew
     - mid2 (139.3 ps, 12.77 fF)
     - -0.009
     - 3.80

Table 6.6 gives each cell's median error against the kit's tables for
three netlists of the same layout, from ``make variants`` at commit
51e58f1 (``reports/variants.txt``): the corrected RC netlist, the C-only
netlist and the kit's plain netlist, which holds the transistors alone and
gives them no diffusion areas or perimeters. The C-only and plain netlists
are characterised on the grids of the corrected RC netlist (``sorrel
characterise --grids``), so that every entry lies at the same slew and
load in each, 5716 entries in all. The full netlists are characterised
here, not the reduced ones of the flow.

.. list-table:: Table 6.6  Kit median by netlist variant at tt
   :header-rows: 1

   * - Cell
     - Corrected RC
     - C-only
     - Plain
   * - buf_8
     - 7.47%
     - 7.37%
     - 16.65%
   * - inv_1
     - 12.36%
     - 9.72%
     - 11.27%
   * - nand2_1
     - 13.43%
     - 8.99%
     - 7.18%
   * - mux4_2
     - 13.29%
     - 4.38%
     - 19.42%
   * - fa_1
     - 18.04%
     - 8.52%
     - 18.76%
   * - a222oi_1
     - 13.34%
     - 4.89%
     - 9.69%
   * - ebufn_2
     - 18.43%
     - 5.61%
     - 5.90%
   * - dfxtp_1
     - 14.62%
     - 5.16%
     - 25.39%
   * - sdfxtp_1
     - 14.07%
     - 4.59%
     - 26.40%
   * - library
     - 14.19%
     - 5.99%
     - 15.60%

The C-only netlists lie within 10% of the kit for every cell, and the
corrected RC netlists beyond it for all but buf_8. The two carry the same
capacitance, net by net (section 1), so the difference between them is
the resistance that Magic extracts. The kit's tables agree with a C-only
extraction of the same layout, and the cells that the kit median leaves
out of the library leave for that resistance. The plain netlists miss by
more than the C-only ones for eight of the nine cells.

Table 6.7 gives the worst energy error of each cell of the CI sample,
reduced against full netlists, over every arc and hidden-power group at
its unseen points and grid corners, from ``make SET=sample flow`` started
at commit 99bbc40 (``build/reports/sample/power.txt``). No energy missed
its bound.

.. list-table:: Table 6.7  Worst energy error, reduced against full netlists
   :header-rows: 1

   * - Cell
     - Arc, edge and point
     - Full (fJ)
     - Error (fJ)
     - Bound (fJ)
   * - buf_8
     - A to X, fall, 5 ps and 933.5 fF
     - 73.573
     - +0.010
     - 2.207
   * - inv_1
     - A to Y, rise, 457.1 ps and 10.2 fF
     - 6.690
     - -0.000
     - 1.000
   * - mux4_2
     - S0 to X (positive), rise, 5 ps and 254.8 fF
     - 28.750
     - +0.016
     - 1.000
   * - ebufn_2
     - TE_B to Z enable, fall, 5 ps and 112.6 fF
     - 28.105
     - -0.004
     - 1.000
   * - dfxtp_1
     - CLK to Q, rise, 5 ps and 128.7 fF
     - 37.489
     - -0.003
     - 1.125

Table 6.8 gives the hidden energy of each group at an 86.6 ps input slew,
from the same run. The state named is the one that stood for the group.
The largest excursion of a driven output is 46.5 mV (mux4_2's X from
A0), and ebufn_2's floating Z moves by up to 0.63 V.

.. list-table:: Table 6.8  Hidden energy at 86.6 ps
   :header-rows: 1

   * - Cell and group
     - State run
     - Rise (fJ)
     - Fall (fJ)
   * - mux4_2 A0 when S0 | S1
     - !A1 & A2 & !A3 & !S0 & S1
     - 3.135
     - 9.504
   * - mux4_2 A1 when !S0 | S1
     - A0 & !A2 & A3 & S0 & S1
     - 1.385
     - 11.573
   * - mux4_2 A2 when S0 | !S1
     - A0 & !A1 & !A3 & !S0 & !S1
     - 4.843
     - 8.958
   * - mux4_2 A3 when !S0 | !S1
     - !A0 & A1 & A2 & S0 & !S1
     - 2.912
     - 11.132
   * - mux4_2 S0 (four product terms)
     - !A0 & !A1 & A2 & !A3 & !S1
     - 8.907
     - 26.243
   * - mux4_2 S1 (four product terms)
     - !A0 & !A1 & !A2 & A3 & !S0
     - -0.904
     - 9.492
   * - ebufn_2 A when TE_B
     - TE_B
     - 5.818
     - 10.988

Table 6.9 gives the energy against the kit's tables, rise plus fall at
each index point of the kit's table, from the trial Liberty of the same
run (``sorrel check energy-kit`` at commit 8c82226,
``build/reports/sample/energy_kit.txt``). The error is taken over the
kit's sum or 1 fJ, whichever is larger. It is a reported figure with no
bound.

.. list-table:: Table 6.9  Energy against the kit's tables at tt
   :header-rows: 1

   * - Cell
     - Entries
     - Median of abs(error)
     - Signed median
   * - buf_8
     - 25
     - 5.87%
     - +5.87%
   * - inv_1
     - 42
     - 11.21%
     - +8.80%
   * - mux4_2
     - 378
     - 46.64%
     - +46.64%
   * - ebufn_2
     - 133
     - 78.79%
     - +37.57%
   * - dfxtp_1
     - 42
     - 102.41%
     - +102.41%
   * - sample
     - 620
     - 46.38%
     - +41.95%

dfxtp_1's CLK to Q groups hold every charge drawn after the clock edge,
while the kit writes the clock's own power on CLK and no group of ours
stands for it, so its Q groups are about twice the kit's. mux4_2's and
ebufn_2's hidden groups lie near the kit's at their middle slews (A0
3.1 and 9.5 fJ against 2.6 and 9.5 fJ at 86.6 ps), and the largest errors
are at the 1.5 ns slew, where the kit's sums fall close to zero and take
the 1 fJ floor.

The whole library was run by ``make`` started at commit cd44072
(``build/reports/library/power.txt``). Its other cells missed no energy
either. The worst errors were -0.020 fJ on fa_1 (B to COUT, rise, 5 ps
and 121.2 fF), +0.022 fJ on fa_1's event of B (fall, both loads at their
largest), -0.012 fJ on sdfxtp_1's CLK to Q (rise, 5 ps and 129.4 fF), and
below 0.001 fJ on nand2_1 and a222oi_1, each against a bound of 1 fJ or
more.

Table 6.10 gives fa_1's events of two outputs at an 86.6 ps input slew,
7.78 fF on COUT and 7.79 fF on SUM, as written in the trial Liberty of
that run. The rise is the event in which COUT rises.

.. list-table:: Table 6.10  Energy of fa_1's events of two outputs
   :header-rows: 1

   * - Input
     - State run
     - Rise (fJ)
     - Fall (fJ)
   * - A
     - !B & CIN
     - 17.582
     - 38.555
   * - B
     - !A & CIN
     - 17.798
     - 37.930
   * - CIN
     - !A & B
     - 20.613
     - 35.488

Against the kit's tables (``build/reports/library/energy_kit.txt``), the
whole library's median of abs(error) is 11.69% (signed -1.35%) over 2314
entries. nand2_1 gives 15.48% over 98 entries, a222oi_1 9.40% over 1302,
fa_1 58.58% over 252 and sdfxtp_1 100.47% over 42, and the cells of the
sample give the figures of table 6.9. fa_1's events have no counterpart in
the kit and are counted apart.

7. Budget
=========

Table 7.1 gives the time of each step of ``make check`` on 2 cores, from
``.ci/run`` on a fresh clone at commit cd44072 held to 2 cores with
``taskset``, with energy in every timing run. The whole library was
characterised on the other 6 cores of the machine at the same time. The
steps were read from the stamps of the stages, and the sign-off is the
rest of the whole run. Against the run at commit 0c21bc4 (2110 s), the
longer energy windows, the three-state alignment and hidden power
(116 s) took the characterisation from 1176 to 1528 s, and the energy at
the grid corners and the hidden groups took the unseen points from 145
to 237 s.

.. list-table:: Table 7.1  CI budget on 2 cores
   :header-rows: 1

   * - Step
     - Seconds
   * - virtual environment, packages, unit tests (880) and extraction of
       9 cells, RC and C-only
     - 381
   * - reduce and check 60 networks, report, playback
     - 32
   * - characterise the sample of 5 cells, hidden power included
     - 1528
   * - unseen points and energy of 5 cells, full and reduced netlists
     - 237
   * - kit median, trial sign-off, energy against the kit, mapping
     - 6
   * - driver of 22 arcs and edges
     - 91
   * - transient check of 60 networks
     - 333
   * - admittance reference of 15 networks
     - 9
   * - shorted resistors against C-only, inv_1 and mux4_2
     - 33
   * - signoff run with 3 faults
     - 48
   * - whole CI run
     - 2698

Table 7.2 gives the characterisation by stage on the raw RC netlists,
from the CI run at commit cb5aa9d (CI sample, 2 cores) and from the run
of section 6 at that commit (whole library, 6 cores).
Each ngspice run walks up to 25 points, and a constraint search runs 14
ngspice processes of up to 9 probes.

.. list-table:: Table 7.2  Characterisation at tt
   :header-rows: 1

   * - Stage
     - Sample, runs
     - Sample, s on 2 cores
     - Library, runs
     - Library, s on 6 cores
   * - loads, capacitance and leakage
     - 23
     - 60
     - 47
     - 76
   * - side states at the grid corners
     - 64
     - 84
     - 142
     - 57
   * - grids
     - 35
     - 214
     - 159
     - 212
   * - between points predicted to miss
     - 27
     - 92
     - 138
     - 100
   * - constraint searches
     - 8
     - 201
     - 28
     - 444
   * - whole characterisation
     - 
     - 652
     - 
     - 888

The whole CI run takes 45 min of the 60 allowed, against 35 min before
energy was measured and 23 min on the raw RC netlists. The steps that
each corner repeats (characterisation, unseen points, kit median and the
arcs of signoff) take about 30 min, so no second corner fits in CI at
this cost. More corners, and any cell added to the sample, need the
characterisation to run faster first.

8. Generated RC nets
====================

Six routed-looking nets test the reduction beyond the small networks of
the cells. ``sorrel generate`` builds them from fixed seeds and writes
each as a SPICE subcircuit, a SPEF D_NET and a TOML sidecar with its
ports, their roles and the layer values used. The files are committed in
``tests/cases/nets`` and a test checks that the generator still writes
them byte for byte.

The layer values come from the extract style ngspice of the kit's Magic
tech file, nominal variant: ``resist`` (mOhm per square), ``contact`` (mOhm
per cut), ``defaultareacap`` (aF/um^2), ``defaultperimeter`` (aF/um) and
``defaultsidewall``. Coupling between parallel wires is the sidewall value
over the spacing plus its offset, so met2 at 0.14 um couples at
113.6 aF/um. Every wire is cut into pi sections of at most 2 um, horizontal
wires run on the lower layer of a case and vertical ones on the upper,
and a via of two cuts (four on the mesh) joins them at each bend. An edge
of a bus line that faces a neighbour couples to it and does not fringe to
the substrate. Every capacitance other than the bus coupling goes to the
datum, node 0.

Table 8.1 lists the cases.

.. list-table:: Table 8.1  Generated nets
   :header-rows: 1

   * - Case
     - Topology
     - Layers, width
     - Nodes
     - Ports
   * - tree_300
     - rectilinear tree to 6 sinks in 290 um
     - met1 and met2, 0.14 um
     - 306
     - 7
   * - tree_1000
     - rectilinear tree to 16 sinks in 690 um
     - met2 and met3, 0.14 um
     - 1000
     - 17
   * - htree_2000
     - two-level H-tree to 16 sinks, driven at its centre
     - met3 and met4, 0.3 um
     - 2047
     - 17
   * - bus_2400
     - three lines of 1600 um at 0.14 um spacing
     - met2, 0.14 um
     - 2403
     - 6
   * - mesh_4000
     - 8 by 8 straps at 62 um pitch, 4 feeds and 4 loads
     - met4 and met5, 1.6 um
     - 4000
     - 8
   * - line_5000
     - one line of 9998 um
     - met1, 0.14 um
     - 5000
     - 2

Each case is reduced and checked by ``sorrel check claims`` with the same
code as the cell networks. bus_2400 forms one coupled network of six
ports, and the symmetry of the H-tree gives repeated poles, which the
survival row matches one to one.

Table 8.2 gives the orders of the run ``make flow`` of 2026-12-20. PRIMA q
is the order that level one alone needs to meet the final admittance
bound of 1e-3.

.. list-table:: Table 8.2  Orders of the generated nets
   :header-rows: 1

   * - Case
     - q1
     - q2
     - Kept poles
     - PRIMA q
     - Final admittance error
   * - tree_300
     - 14
     - 13
     - 6
     - 14
     - 9.5e-4
   * - tree_1000
     - 51
     - 39
     - 22
     - 34
     - 7.8e-4
   * - htree_2000
     - 51
     - 39
     - 22
     - 51
     - 9.2e-4
   * - bus_2400
     - 54
     - 53
     - 47
     - 48
     - 5.7e-4
   * - mesh_4000
     - 16
     - 10
     - 2
     - 16
     - 7.4e-4
   * - line_5000
     - 30
     - 29
     - 27
     - 26
     - 7.6e-4

Every claims row holds on every case. Level two drops order on
tree_1000, htree_2000 and mesh_4000, but the static modes fill p columns
of q2, so on tree_1000, bus_2400 and
line_5000 the final model is larger than the PRIMA model of the same
bound. The gain of the first reference, order 50 against 150 on 1448
nodes, is not reached on these nets. Note that the kept poles are
eigenvalues of level one, and some of them are Ritz values inside
clusters of full-network poles rather than poles of the network
(htree_2000 keeps a pair 25% from the nearest full pole). Note also that
the admittance bound is taken over the whole matrix, which the
driving-point terms dominate, so a transfer term such as |Y21| of
line_5000 at 2 rad/ps can be wrong by many decades while the bound holds.

``sorrel report`` prints and writes the per-case table, every failed
network with its error, decade histograms of the moment errors beyond
those matched and of the pole errors over all networks, a pole map of
each case (level-one poles, kept poles and the 24 slowest poles of the
full network) and |Y11| and |Y21| of the full, level-one and final models
over the grid. ``reports/reduction.md`` is the committed copy, made by
``make sample``. ``reports/benchmark.md`` gives the reduction time and
memory of each case from ``scripts/reduction_bench.py``.

9. Transient solver
===================

``sorrel/transient.py`` integrates a network model, full or reduced,
closed by its terminations. The terminations are an ideal ramp, a ramp
behind a resistance, a load capacitor and an open port, which is the
default. The closed circuit is assembled as in equation (2) of *Passive
Parameterized Time-Domain Macromodels for High-Speed Transmission-Line
Networks*. Each port has a terminal node outside the model, an ideal
source adds its branch current, and the model enters in its MNA form with
the port currents as unknowns, joined to the terminal nodes by the
selector D. A ramp behind a resistance is stamped as its Norton
equivalent.

Backward Euler solves (C/h + G) x1 = C/h x0 + b1 and the trapezoidal rule
solves (2C/h + G) x1 = (2C/h - G) x0 + b0 + b1 at a fixed step h. Rows with
no capacitance (sources, port currents, nodes without capacitors) are
imposed at the new point in both methods, so that they do not ring under
the trapezoidal rule. One LU factor serves every step of a run. A system
of up to 400 unknowns keeps its step matrix dense, which is the case for
every reduced model. A run starts from zero or from the DC solution at
t = 0. Internal node voltages of the full network are recovered from a
reduced run as v_I = S z, where S is the product of the bases of the two
levels and is saved with each model.

The check (``sorrel check transient``) drives every reducible network of
the cells and every generated case with a ramp from 0 to VDD in 20 ps at
its driver port, with the other ports open. The driver port is the first
port declared ``driver`` of a case (on mesh_4000, the first ``feed``), and
in a cell network its pin or else its first terminal in name order.
Capacitors from a port to the datum belong to no network, so each network
takes those at its own ports as loads in both runs. A capacitor between
two ports is left out. The run stops 7 slowest time constants after the
ramp (at least 20 ps), the settling to 0.1%, where the time constant is
that of the reduced model closed by the same terminations.

ngspice runs the network's own elements with the same source,
``reltol=1e-6``, a maximum step of 0.1 ps and ``uic``, with every network
of a cell in one deck. The own solver runs the full and the reduced model
by both methods, backward Euler at 0.05 ps and the trapezoidal rule at
0.1 ps. Backward Euler lags a ramp by about half a step, which is 2.25 mV
at 0.05 ps. Each of the four runs is interpolated linearly onto the ngspice
time points, and the worst difference at any port must be at most 0.5% of
VDD (9 mV at 1.8 V, ``[transient]`` in ``spec/limits.toml``). A miss is
named ``transient:SOURCE/NETWORK:MODEL-METHOD``. A network whose model,
ngspice run, own run or comparison fails could not run, and fails the
check whatever the list says. The list of unmet figures is applied as in
the claims check.

Table 9.1 gives the worst difference of each run over the networks,
from ``sorrel check transient`` on every cell and case, held to 2 cores on
2026-12-20 (247 s). Every network meets the bound.

.. list-table:: Table 9.1  Worst port difference against ngspice
   :header-rows: 1

   * - Nets
     - Networks
     - Full, backward Euler (mV)
     - Full, trapezoidal (mV)
     - Reduced, backward Euler (mV)
     - Reduced, trapezoidal (mV)
   * - cells (9)
     - 86
     - 1.13
     - 0.96
     - 1.15
     - 1.00
   * - tree_300
     - 1
     - 1.099
     - 0.544
     - 1.111
     - 0.754
   * - tree_1000
     - 1
     - 1.099
     - 0.267
     - 1.105
     - 0.295
   * - htree_2000
     - 1
     - 0.897
     - 0.007
     - 0.897
     - 0.034
   * - bus_2400
     - 1
     - 0.638
     - 0.034
     - 0.679
     - 0.127
   * - mesh_4000
     - 1
     - 0.936
     - 0.216
     - 0.838
     - 0.249
   * - line_5000
     - 1
     - 0.018
     - 0.000
     - 0.201
     - 0.202

The differences of the cell networks fall at the corners of the ramp. A
port behind a few ohms follows the ramp with a lag of some tens of fs,
which a step of 0.1 ps can't resolve, and under the trapezoidal rule that
lag rings without decay at about the slope of the ramp times the time
constant, near 1 mV. Backward Euler's worst falls at the end of the ramp. At
line_5000 the far end of the reduced model stays within 0.2 mV of
ngspice although its |Y21| at 2 rad/ps is wrong by many decades (finding
P4 of the design review).

**Driver model.** ``sorrel driver`` fits a ramp behind a resistance to the
output of each arc and edge of buf_8 and inv_1. The cell's full extracted
netlist drives a lumped capacitor equal to the whole capacitance of
tree_300 to the datum (48.06 fF) at an input slew of 86.6 ps, the middle of
the characterisation index. The start, ramp time and resistance are fitted
by least squares to the output between its 10% and 90% crossings,
resampled at 401 even points. The fitted driver then drives the full
tree_300 model in the own solver, and ngspice runs the cell on the same
net. The error is reported, not bounded.

Table 9.2 gives the fitted drivers and their errors on tree_300, from
``sorrel driver`` held to 2 cores on 2026-12-20 (8.1 s).

.. list-table:: Table 9.2  Driver model of each arc on tree_300
   :header-rows: 1

   * - Cell
     - Arc
     - Edge
     - Rise (ps)
     - R (kOhm)
     - Fit rms (mV)
     - Worst (mV)
     - Delay error (ps)
     - Slew error (ps)
   * - buf_8
     - A to X
     - rise
     - 100.3
     - 1.233
     - 15.9
     - 87.5
     - +0.62
     - +1.15
   * - buf_8
     - A to X
     - fall
     - 77.2
     - 0.532
     - 5.0
     - 52.0
     - +0.75
     - +0.12
   * - inv_1
     - A to Y
     - fall
     - 293.9
     - 2.543
     - 18.9
     - 80.6
     - +3.74
     - +1.14
   * - inv_1
     - A to Y
     - rise
     - 618.8
     - 7.043
     - 19.9
     - 106.0
     - +6.50
     - +1.06

The worst difference falls at the driver port, where the cell's own
waveform (its Miller bump and the tail of a transistor leaving
saturation) departs from an exponential. At the far sink the 50% delay is
within 6.5 ps and the 20-80% slew within 1.2 ps of ngspice.

The same run on all 56 arcs and edges of the seven cells (``sorrel
driver`` on 6 cores, 74 s) has its worst difference at 133.6 mV (ebufn_2
A to Z rising, at the driver port). At the far sink the median delay error
is 3.4 ps and the largest is 27.4 ps on a 975 ps delay (a222oi_1 C2 to Y
rising, 2.8%), where the slew is 23.8 ps short of 1294 ps. An arc with
side states is fitted in its first state.

A clock arc is fitted on the waves of its characterisation run: Q is
loaded low, then rises at the next clock edge and falls at the one after,
and both delays run from the clock. On the full extracted dfxtp_1 and
sdfxtp_1 (``sorrel driver --cells dfxtp_1 sdfxtp_1`` on 4 cores, 17.9 s)
CLK to Q rising is fitted as a 631 ps ramp behind 7.25 kOhm and falling
as 307 ps behind 2.64 kOhm. The worst difference is 123.2 mV at a sink,
and at the far sink the delay is within 4.8 ps and the slew within 4.6 ps
of ngspice.

``reports/transient.md`` compares the run times of the own solver and of
ngspice on the full and reduced models of each generated case.

10. Faults of the reduction
===========================

Each fault of the specification is a patch under ``tests/faults`` and a
[[fault]] entry of ``signoff/sorrel.toml``. Signoff applies the patch to
a copy of the project, and ``make faults`` reduces and checks a fixed set
of five networks again: tree_300, tree_1000 and bus_2400, and the cell
networks buf_8 X+1 and fa_1 A+6 (on the corrected netlists the couplings
of buf_8's a_27_47 and fa_1's A join them to other nets). The module is
run from the working
folder, so that the copy runs its own patched sources.

Table 10.1 gives the rows that fail under each patch, from the faults
check of ``signoff run signoff/sorrel.toml`` at commit fa77169 on the
corrected netlists.

.. list-table:: Table 10.1  Faults and the rows that catch them
   :header-rows: 1

   * - Fault
     - Patch
     - Rows that fail
   * - least_dominant
     - sort of level two reversed
     - dominance on four of the five networks (all but buf_8 X+1)
   * - zeroth_moment
     - Arnoldi started at AR
     - block moments at j = 0, DC and first moment, level-one
       admittance (tree_300, tree_1000, bus_2400)
   * - left_projection
     - final model of level two formed with W = orth(G_II Q) on the left
     - non-negative definite and C symmetry on all five networks

A left basis that differs from the right in level one makes the
internal pencil indefinite, so the reduction stops with an error before
any row is judged. The patch is therefore placed in the final
projection, where the model is formed and checked as it is.

The energy that the zeroth-moment fault costs is measured by ``sorrel
fault-energy``. It applies the patch to a copy of the sources, rebuilds
the reduction and the reduced netlist of buf_8 in the copy's own
``build/``, and runs A to X at an input slew of 86.6 ps and a load of
100 fF on the full, the project's reduced and the faulted netlist. The
run takes about 10 s on 2 cores. It is a reported figure, not a gate,
and fails only when a step cannot run, so it is kept out of ``make
check``.

Table 10.2 gives the internal energy of each output edge from the run at
commit 587c7c9 (``reports/fault_energy.txt``). The bound is that of the
unseen points, 3% or 1 fJ, whichever is larger.

.. list-table:: Table 10.2  Internal energy of buf_8 A to X with the zeroth-moment fault
   :header-rows: 1

   * - Edge
     - Full (fJ)
     - Reduced (fJ)
     - Faulted (fJ)
     - Faulted shift (fJ)
     - Bound (fJ)
   * - rise
     - 46.2821
     - 46.2783
     - 46.2804
     - -0.0017
     - 1.389
   * - fall
     - 70.3462
     - 70.3465
     - 70.3462
     - -0.0001
     - 2.110

The fault moves the energy no more than the clean reduction does. On
buf_8's small networks level one still reaches its admittance bound of
1e-4 within the cap of 20 blocks without the zeroth moment, so the DC
admittance is off by about that much at most. The claims catch the fault
on buf_8's supply networks only. VPWR misses the block moment at j = 0
and the DC admittance (6.15e-6) and the first moment (3.71e-9), and VGND
misses the DC admittance (1.90e-7). X+1 has 43 ports and 40 internal
nodes, and under the patch its level-one basis spans every internal node
(q1 = 40), so its model stays exact and its rows pass. The [[fault]]
entry therefore catches this fault on the generated cases, and an energy
comparison would not catch it on buf_8.

11. Mapping
===========

``synth/map.ys`` maps ``tests/cases/paths/small.v``, a 4-bit counter with
an enable and a scan chain, with each Liberty written (``dfflibmap``,
``abc -liberty``, ``opt_clean`` and ``stat -liberty``). ``sorrel check
map`` fails on any cell of the mapped netlist that the Liberty lacks and
on any warning in Yosys's log. ABC's refusal of too few cell classes, a
Liberty without a flip-flop, a warning and cells outside the Liberty are
measured misses of a mapping that ran, and only these can stand in
``signoff/pending``. A missing Liberty or Yosys, a parse error, a crash or
a time-out (after which Yosys's whole process group is ended) fails
whatever the list says. ABC's note that the network is combinational is
the one warning let through, because ABC prints it on every run once
``dfflibmap`` has taken the flip-flops. ABC needs three combinational cell
classes or more. With the hand-written test Liberty
``tests/cases/liberty/mapping.lib`` the design maps to 4 flip-flops, 13
inverters and 24 two-input NAND gates. A Liberty that holds fa_1 fails,
because ABC warns that it ignores multi-output cells.

The CI sample's Liberty and the whole library's keep buf_8 and inv_1 after
the kit-median leave-outs on the corrected netlists. Neither holds a
flip-flop, so ``dfflibmap`` finds none and Yosys stops, and the misses are
listed as ``map:build/lib/tt/sorrel_tt`` and
``map:build/library/tt/sorrel_tt``. The design is not changed to need
fewer cells.

12. Parts not built yet
=======================

SPEF output of the full and reduced nets, SDF and the timed paths against
transistor-level ngspice are not built yet. They stand in
``signoff/pending`` as ``part:spef``, ``part:sdf`` and
``part:timed_paths``.
