.. ----------------------------------------------------------------------
.. design_review.rst  Findings against the plan and their cover
.. ----------------------------------------------------------------------

=======================
SORREL design review
=======================

1. Findings
===========

The plan was reviewed against the specification before design work, by
reviewers who had no part in it and worked concrete cases through it. A
second review of the plan added the cases R2.1 to R2.3, and a review of the
corrected extraction the case 22. Rows P1 to P8 are faults of the plan
found while its parts were built. Every finding
that held is listed in table 1.1 with its severity, its fix and the test
or run that covers it. A row whose part is not built yet names that part,
and the part stands in ``signoff/pending`` until it exists.

Table 1.1 lists the findings.

.. list-table:: Table 1.1  Findings and their cover
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Two-port network with one internal node (50 and 80 Ohm; 0.3, 0.5
       and 0.2 fF). With the port voltages projected, the port rows gave
       a defective zero eigenvalue that ``eig`` split into poles at
       +-9.2e9 rad/ps, one unstable, which were kept as the most dominant.
     - critical
     - Port voltages and currents stay coordinates of the basis, only the
       internal block is projected, and level two uses ``eigh`` on the
       symmetric internal pencil. A kept pole must have Re p < 0.
     - ``tests/test_reduce.py`` (two-port network against the hand
       figures) and the stable-pole row of ``sorrel check claims``.
   * - 2
     - The same ten-node, five-port net with every physical pole kept.
       The DC admittance was exact but the first moment was 40% off and
       one port capacitance changed sign, about 0.8 fJ a transition.
     - critical
     - The static modes of the internal block are in the level-two basis,
       so the DC admittance and the first moment stay exact.
     - ``tests/test_reduce.py`` (first moment of the two-port network by
       hand) and the DC and first-moment row of ``sorrel check claims``
       on every network of the nine cells.
   * - 3
     - Uniform RC line. Every pole had the same residue over pole, so
       tree_1000 kept 68 of 68 poles and the least-dominant fault could
       not fail.
     - critical
     - Dominance is the pole's change across the band beyond DC, and m is
       the smallest count that meets the admittance bound. The dominance
       row recomputes d from the models.
     - ``tests/test_cases.py`` (q2 below q1 on tree_1000, and the
       least-dominant patch applied to a copy changes the model) and the
       [[fault]] entry ``least_dominant``, which fails the dominance row
       on all five networks of the fixed set.
   * - 4
     - bus_2400 with coupling every 2 um. Promoting each coupled node to
       a port gave about 800 ports and nothing to reduce.
     - high
     - A reducible network is a component of resistors and of capacitors
       between internal nodes, so coupled wires are reduced together.
     - ``tests/test_mna.py`` (coupled internal nodes form one network),
       ``tests/test_generate.py`` (bus_2400 is one network of 6 ports)
       and the claims run on bus_2400 in CI.
   * - 5
     - tree_1000 pi model taken from the stored model, whose Y11 sees the
       sinks shorted. OpenSTA would see 3% of the wire load.
     - high
     - Sinks are eliminated at zero current before the pi model and the
       Elmore delays are taken.
     - Not built yet (SPEF writer, uniform-line test, timed paths); listed.
   * - 6
     - sdfxtp_1 setup on D. A probe inside the capture window leaves Q
       unchanged, and the no-default rule stopped the part.
     - high
     - Inside a bisection, Q not reaching the new value is a failed
       capture. Both bracket ends are simulated first. A crash or missing
       output still stops the part.
     - ``tests/test_sequential.py`` (canned outcomes that never capture,
       bracket ends on one side, and a hand-made latch deck) and the
       constraint searches of dfxtp_1 in CI and of sdfxtp_1 in ``make``.
   * - 7
     - ebufn_2 disabled with Z at 1.8 V on 1 fF. Only leakage moves Z, so
       the 50% point is reached after 0.9 to 90 us.
     - medium
     - A disable run pulls Z toward the other rail and measures the time
       from TE_B at 50% until Z has moved 10% of VDD. The pull is
       100 kOhm, not 10 kOhm (row P5).
     - ``tests/test_tristate.py``, with a second simulation of the
       disable delay, and the ebufn_2 characterisation in CI.
   * - 8
     - Catching the zeroth-moment fault by energy needs stages 3 to 6 in
       the copy. With a full rebuild for each fault CI reached 152 min.
     - critical
     - The fault patches touch only ``sorrel/reduce/``, and each entry
       rebuilds the reduction of a fixed set of five networks and runs
       ``sorrel check claims``.
     - The [[fault]] entries of ``signoff/sorrel.toml``. The three
       faults and the clean copy took 31 s together in ``signoff run
       --only faults`` on 8 cores.
   * - 9
     - Direct runs of the RC extraction against the kit's tables gave a
       12% median at the points signoff samples, above the 10% bound.
     - critical, open
     - Measured with the first Liberty. buf_8 and inv_1 together gave
       11.0%, buf_8 alone 5.95% and inv_1 alone 15.3%. Row P8 then
       corrected the capacitance of the RC extraction, and row 22 measured
       the cause: the C-only netlists lie within 10% for all nine cells
       and the corrected RC netlists for buf_8 alone, so the gap is the
       resistance that Magic extracts. Cells are left out by the rule of
       row 14 and listed with their medians. No bound was widened.
     - The reference check of ``signoff run`` in CI, ``sorrel check
       median`` and the rows ``NAME:liberty:CELL/tt/present``.
   * - 10
     - 150 side states over nine cells on full grids, 14,700 runs, plus
       3,060 for bisections. 24 to 28 min on 2 cores against 20.
     - high
     - Every side state is run at the four grid corners. The slowest
       state at most corners and any state slower than it by more than
       2% get full grids, and the table takes the slower point by point.
       Both edges share a run. The budget is redone from measured run
       times.
     - ``tests/test_characterise_flow.py`` and the budget table of
       *SORREL flow*, section 7, from a timed run.
   * - 11
     - The internal net of buf_8 has at least 18 ports, so its macromodel
       needs at least 972 G sources against 399 elements in the cell.
     - medium, open
     - A network is replaced only when its reduced internal order is
       below its internal node count, and the models carry no G sources
       (row P1). Element counts and run times of both netlists are
       reported. The reduced buf_8 still has 1937 elements against 421
       and runs 1.6 to 2.3 times longer, because the DC conductance and
       the port capacitance are dense among the ports.
     - *SORREL flow*, tables 4.1 and 6.4, from ``sorrel playback`` and
       ``scripts/corner_times.py``.
   * - 12
     - buf_8 near 1 pF. C_L VDD^2 is 3,240 fJ against a bound near
       1.5 fJ, and ngspice's default chgtol of 1e-14 C is 18 fJ.
     - medium
     - The measured load charge is subtracted, the window runs until the
       output settles to 0.1% of VDD, and power runs use chgtol=1e-17.
     - ``tests/test_power.py`` (a switch charging a lone 10 fF capacitor
       draws 32.23 fJ against C VDD^2 = 32.4 fJ, and inv_1 against a
       second run whose load is a source replaying its output, 6.976
       against 6.979 fJ), and the energy check of ``sorrel check power``
       in CI.
   * - 13
     - The refinement simulated 169 points an arc in its first round, and
       buf_8 and inv_1 took 82 s an arc on 2 cores. 32 arcs, about 2,500
       setup and hold runs and power passed 60 minutes before any corner
       was added.
     - critical
     - CI characterises a fixed sample of one cell of each kind (buf_8,
       inv_1, mux4_2, ebufn_2 and dfxtp_1), listed in the Makefile, and
       ``make`` builds the whole library. Between points are run only
       where the grid's second differences predict a miss of half the
       bound.
     - The timed CI run and table 7.1 of *SORREL flow*.
   * - 14
     - buf_8 with 196 entries (160 within 10%), dfxtp_1 with 196 (40
       within) and mux4_2 with 1,176 (500 within). Removing cells by their
       own median dropped dfxtp_1 and then mux4_2, though buf_8 with
       dfxtp_1 holds, and a cell left out was never measured again.
     - high
     - A trial ``signoff run --only liberty,reference`` on every
       characterised cell gives each cell's entries within and beyond the
       bound. Cells leave in order of their excess, largest first and ties
       by name, until the library's median holds, and a cell with no
       excess never leaves. The leave-outs are computed afresh on every
       run, and ``sorrel check median`` fails when ``signoff/pending``
       differs from them.
     - ``tests/test_median.py`` (the three-cell case in both orders keeps
       buf_8 and dfxtp_1) and ``sorrel check median`` in CI.
   * - 15
     - ebufn_2 disabled with Z pulled up through 10 kOhm at 125 fF. The
       pull supplies the load's 125 fC, which was still taken off, so the
       energy came out 405 fJ low. Pulled down, VPWR feeds about 180 uA
       through the pull until the driver turns off.
     - medium
     - The disable energy is taken in the same run from a second pair of
       instances with no pull and their own supplies, as their supply
       charge less leakage. The pull serves the delay alone.
     - ``tests/test_tristate.py`` (an ideal three-state buffer against
       hand figures with and without a 10 kOhm pull at 125 fF) and the
       ebufn_2 characterisation in CI.
   * - R2.1
     - fa_1 with A rising, B = 1 and CI = 0. COUT rises and SUM falls in
       one event. The SUM group keeps the energy delivered to COUT's load
       and both groups hold the same charge, so a power tool adds about
       twice the real internal energy.
     - high
     - The charge of every output load is subtracted. Each event's energy
       is written once, as a group on the first output with
       ``equal_or_opposite_output`` and a table over input slew, own load
       and the other output's load. The ordinary groups of that input keep
       only the states outside the event.
     - ``tests/test_shared.py`` (fa_1's events from its functions, the
       groups of one state adding up to the event once, and the written
       energy at 30 and 3 fF against a direct run, in both orders, within
       0.4 fJ), and the events' full-against-reduced rows of ``sorrel
       check power`` in ``make``.
   * - R2.2
     - Level one with two poles of dominance 1e-1 and 1e-5 relative to the
       admittance. With the sort reversed, m grows to 2, both poles are
       kept, and every row of the claims table passes.
     - high
     - The dominance row recomputes the smallest sufficient m and its set
       from the level-one model and requires the reducer's kept count and
       set to equal them.
     - ``tests/test_claims.py`` (the two-pole case with a reversed sort
       applied to a copy fails the dominance row).
   * - R2.3
     - mux4_2 with S0 = S1 = 0 and A1 toggling. The output stays, so the
       event is no arc and its hidden energy is never compared between
       the full and reduced netlists. The settle-based window would also
       compare two empty windows.
     - high
     - Every hidden-power event joins the full-against-reduced energy
       check. Its window ends after the input ramp, once the VPWR current
       is back at its leakage value.
     - ``tests/test_hidden.py`` (mux4_2's events from its function and
       A0's energy against a second deck), ``tests/test_unseen.py`` (the
       slew points of a hidden group) and ``sorrel check power`` in CI,
       which compares mux4_2's six groups and ebufn_2's A at both ends
       of the slew index and at four points off it.
   * - 16
     - fa_1's A rising with COUT and SUM switching together. Each output's
       table is indexed by its own load with the other fixed, so the two
       groups add up to the event's energy at the simulated load pair
       only. Half shares come out about 24 fJ short at two heavy loads.
     - medium
     - The event is measured on a 3 by 3 by 3 grid of input slew and both
       loads and written once with ``equal_or_opposite_output`` (row
       R2.1).
     - ``tests/test_shared.py``, as for row R2.1. OpenSTA 3.1 reads the
       table with no warning, but its report_power stops on the third
       axis, and that miss is listed.
   * - 17
     - The kit's Liberty sets switching_power_split_model. At 155.6 fF
       the rise_power of fa_1's SUM is 259.0 and its fall_power -208.7,
       against internal energies of tens of fJ, so a median over each
       table measures the convention.
     - medium
     - The comparison with the kit takes rise_power plus fall_power at
       each point of the kit's index, where the plus and minus half of
       C_L VDD^2 cancel.
     - ``tests/test_energykit.py`` (the split cancels at a point worked
       by hand, where table by table the errors would be -63.4% and
       +105.2% against 4.5% on the sum) and ``sorrel check energy-kit``
       in the flow.
   * - 22
     - inv_1's delay error against the kit was +18.5% on the raw RC
       netlist, +14.0% with its supply and well resistors at 1 mOhm,
       +16.0% with its signal resistors at 1 mOhm and +7.9% on the C-only
       netlist. The resistors carry several of those points, and the
       corrected netlist keeps them, so nothing showed which cells would
       come within 10%.
     - medium, covered
     - Each cell's kit median is measured for the corrected RC, the
       C-only and the kit's plain netlist at the same slews and loads.
       The C-only netlists lie within 10% for all nine cells (5.99% over
       the library) and the corrected RC netlists for buf_8 alone
       (14.19%), so the cells that leave the library leave for the
       extracted resistance.
     - ``make variants`` (``sorrel variants``, ``tests/test_variants.py``
       and ``tests/test_characterise_grids.py``) and table 6.6 of
       *SORREL flow*, from the run at commit 51e58f1.
   * - P1
     - Reduced buf_8 with macromodels whose ports and states were coupled
       by G sources. At DC the state currents into the datum cancelled
       only to rounding across supply networks of a few ohms, so the
       reduced cell leaked 4.6 pW against 9.8 pW at A = 1, and at gmin
       1e-18 its operating point did not converge.
     - high
     - The model is split into its DC conductance among the ports and
       dynamic states coupled through capacitance only. A network with no
       resistor to the datum gets no DC branch to it. Values are written
       with 17 digits. The reduced buf_8 now leaks 9.755 pW against
       9.763 pW.
     - ``tests/test_playback.py`` (a floating network of about 1 Ohm
       draws no current from the datum at DC) and the leakage items of
       ``signoff run``.
   * - P2
     - A 60-section open line. Its DC admittance from a port with no path
       to the datum is zero by topology, but computed as 5.7e-14, which
       read as a relative error of 1.6e-3 and drove k and m.
     - medium
     - Where the reference admittance is below 1e-8 of ||G_PP|| the
       error is taken against ||G_PP|` (``dc_zero`` in
       ``spec/limits.toml``).
     - ``tests/test_claims.py`` and ``tests/test_reduce.py``.
   * - P3
     - htree_2000. Level two keeps twin poles at -18.27 rad/ps whose
       nearest pole of the full network is -14.64 rad/ps, 25% away, and
       another kept pole is 20% away. They are Ritz values of level one
       inside clusters of full-network poles, not converged poles, so the
       kept poles are not all poles of the network.
     - medium, open
     - None yet. The admittance still meets 1e-3 and every claims row
       holds, because the claims concern the level-one eigenvalues. The
       pole errors are reported as histograms and the case is listed.
     - ``tests/test_cases.py`` and the row
       ``test:htree_2000:kept-poles``.
   * - P4
     - line_5000. The admittance bound is relative in the Frobenius norm
       of the whole matrix, which the driving-point terms dominate. At
       2 rad/ps the final |Y21| is about 1e-3 mS where the full network's
       is far below 1e-30 mS, yet the bound holds at 7.6e-4.
     - medium, covered
     - The transient check compares the far end with ngspice. The
       reduced model of line_5000 stays within 0.2 mV of ngspice there,
       against a bound of 9 mV, so the error in |Y21| lies where the
       line passes no signal.
     - ``sorrel check transient`` in CI, and ``tests/test_transient.py``.
   * - P5
     - ebufn_2 against the plan's 10 kOhm disable pull. The driver holds Z
       at only 0.895 V driven high and 0.333 V driven low, so a move of
       10% of VDD can't be told from the sag, and the high level lies
       below VDD / 2.
     - medium, covered
     - The pull is 100 kOhm, against which Z holds 1.702 V and 0.036 V.
       A disable run fails when the held level is not within 10% of VDD
       of its rail. The convention is written in the cell's comment in
       the Liberty.
     - ``tests/test_tristate.py``: the plan's pull fails on ebufn_2, and
       the disable delay agrees with a second simulation at 100 kOhm.
   * - P6
     - ebufn_2's reduced network a_27_47 under the trapezoidal rule. Its
       state capacitances are left by couplings of opposite sign that
       cancel to about 1%, and ngspice stopped with "timestep too small"
       at the fastest input edge.
     - high, covered
     - Timing, capacitance and three-state decks integrate by Gear. On
       the full netlist the delays moved by less than 0.01%.
     - The characterisation of ebufn_2 in CI.
   * - P7
     - dfxtp_1 low pulse width at a 5 ps clock slew, searched storing a 1
       only, gave 186.1 ps. Signoff's bench stores a 0 and still failed at
       195.4 ps.
     - high, covered
     - Both pulse widths are searched storing either level and the larger
       is written (219.8 ps for the low pulse).
     - The arcs check of ``signoff run`` in CI, 31 of 31 items on the CI
       sample and 73 of 73 on the whole library.
   * - P8
     - inv_1, net A to VNB. Magic's RC netlist gives 0.320 fF against
       0.133 fF in a C-only extraction of the same layout, and keeps A's
       0.186 fF of coupling besides, so the coupling is counted twice.
       On internal nets that ``extresist`` replaces, the couplings became
       capacitors to the substrate. The nine cells carried 1.59 (dfxtp_1)
       to 1.94 (fa_1) times their C-only capacitance.
     - critical, covered
     - Each cell is also extracted C-only, and the RC netlist's
       capacitance is set to it net by net and pair by pair, transistors
       and resistors unchanged. ``sorrel extract`` stops a cell whose
       corrected capacitance differs from the C-only one by more than
       0.1% or 0.5 aF on any net or pair. With its resistors at 1 mOhm
       the corrected netlist must time like the C-only one within 1%.
     - ``tests/test_conserve.py`` (inv_1's A to VNB before and after, a
       made-up pair by hand, each bound), the conservation check of
       ``sorrel extract`` on the nine cells in every flow, and ``sorrel
       check shorted`` on inv_1 and mux4_2 (*SORREL flow*, section 1).
