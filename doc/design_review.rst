Design review
=============

Each row gives a failing case of the fitswing plan, with its severity, its fix and the signoff check or ``signoff/pending`` row that covers it.
The first table holds the findings of the first review of the plan.
The second holds the second review (rows 12 to 23), after the first two cells landed: cases of a second reading of the plan, measurements of the landed cells and the findings of a reviewer who ran the extracted cells in ngspice.

.. list-table:: First review of the plan
   :header-rows: 1
   :widths: 4 40 7 29 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - **Absolute level bounds cannot hold across corners.**
       The receiver trips at 0.53 V at the slow corner, about 0.60 V at tt and 0.66 V at the fast corner, while a spec row has one bound for every corner.
       A link with at least 51 mV of margin everywhere fails a high-level bound of 0.66 V plus margin at the slow corner, where its high level is 0.57 to 0.60 V.
       A bound loose enough to pass lets the fast corner read 0.59 V as a 0.
       Written in volts, the receiver's levels also fail signoff's logic check at the slow corner by a few millivolts.
     - high
     - The link bench measures the trip point (a receiver copy with A tied to Y), VIL and VIH in the same run and prints the margins against them.
       Levels and the swing are written as fractions of VDD.
     - * ``benches/link.sp`` (trip point, VIL and VIH in the same run) and its cases in ``tests/post/test_link.py``, each just past its bound
       * spec rows ``low_noise_margin``, ``high_noise_margin`` and ``swing`` at every corner (the noise margins hold at the loop's sizes, and the swing row is pending as ``fitswing:spec:swing``)
       * fault ``rxen_trip_high`` (the trip point raised 50 mV at tt must fail ``rx_offset``), pending as ``plan:ci:fault_rxen_trip_high``, with --release only, while that row misses without it
       * ``plan:liberty:slow_1p08V_125C``
   * - 2
     - **The DDCD has no static level.**
       A diode-connected M1 keeps discharging an idle line, so the DC operating point at tt is 0.09 V and 1.15 V.
       Before a rising edge the line sits at 0.48 V after 10 ns low and at 0.12 V after 100 us, and the delay to the receiver output grows from 2.6 ns to 7.2 ns.
       A lumped 2 pF arc takes 0.66 ns after a 10 ns hold and 1.38 ns from the DC state, so Liberty taken from a short hold is optimistic by up to 2.9 times and disagrees with a re-simulation from DC by far more than 5 %.
       After 1 us high, a single 0 bit reached only 0.549 V at the far end against a 0.593 V trip point and was lost.
     - high
     - DDCD arcs, energy and leakage start from the DC operating point.
       The first signoff run must show that signoff's own arcs start there too, or a ``tool:`` row and our own check are added.
       The link bench adds the first bit after idle, and the sizing loop must give it the stated margin.
       The level-guard keeper is the first item of later work.
     - * ``plan:characterise:start_state`` (10 ns and DC starts differ by more than 5 %)
       * ``plan:liberty:typ_1p20V_25C`` and ``plan:liberty:slow_1p08V_125C`` (signoff arcs of every DDCD)
       * spec row ``idle_delay`` (3.55 ns at worst at the loop's sizes)
       * the idle levels in ``low_margin_v`` and ``high_margin_v`` of the link bench
       * ``fitswing size`` and ``doc/sizing.md``
   * - 3
     - **The noise budget is below 1.**
       With far-end swings of 0.11 to 0.16 V, equation 3 of "Low Swing Signaling Using a Dynamic Diode-Connected Driver" (section 2) with SG13G2 terms gives an SNR of 0.39 to 0.73.
       The terms are 29 to 36 mV of supply noise, about 16 mV of receiver offset at three sigma, 45 to 112 mV of sensitivity and 20 mV of transmitter offset.
       SNR = 1 at tt needs a worst-case far-end swing of about 0.35 V, and the energy-delay objective pushes the swing down.
       Equation 3 as written also scales full-swing crosstalk with V_S, which is about eight times too low.
     - high
     - The link bench prints the SNR of equation 4 with measured terms, and full-swing crosstalk is counted with VDD.
       Binding rows hold the SNR at 1 or more and both margins at V_IN or more at every corner, and the sizing loop takes both as constraints.
       A row that cannot be met is listed in ``signoff/pending`` with its value.
     - * ``tests/post/test_noise.py`` (Table 5, section 4 of the same paper: 1.87, 1.19 and 1.61, while the printed terms of column 4 give 0.91, a listed miss ``tests:table5_column4``)
       * spec rows ``snr``, ``low_noise_margin`` and ``high_noise_margin``, all constraints of ``fitswing size``
       * ``fitswing:spec:snr`` (0.911 at ff on the pi3 line at the loop's sizes)
   * - 4
     - **Gates on the 0.48 um site grid break Cnt.f.**
       A contacted gate pitch needs 0.13 + 2 x 0.11 + 0.16 = 0.51 um ("SG13G2 Layout Rules" (IHP Open Source, Rev. 0.4), rules Cnt.f and Cnt.a).
       At a 0.48 um pitch every contact between fingers is 0.095 um from a gate, against 0.11 um, in every multi-finger driver and buffer.
       Splitting every DDCD device between the two halves turns 0.2 um helpers into 0.1 um devices, below the 0.15 um of rule Act.a.
       M1 and M8 in one column need about 0.92 um between the diffusions for gate contacts, where the kit's row leaves 0.73 um.
     - high
     - The contacted gate pitch is 0.51 um (at L = 0.13 um) and cell widths are whole sites.
       Only M1 and M8 are split between the halves.
       Their halves take columns of their own with no diffusion opposite, so that each gate bar and pad has the whole gap between the diffusions.
       The generator refuses a finger that cannot hold one contact (0.30 um, rules Cnt.a and Cnt.c), which also keeps every finger above Act.a.
     - * signoff drc on ``fitswing_ddcd_4`` now
       * signoff drc on ``fitswing_buf_8`` and ``fitswing_ddcd_8`` once they exist (``plan:cell:fitswing_buf_8``, ``plan:cell:fitswing_ddcd_8``)
   * - 5
     - **The ORFS platform never reads our Liberty.**
       The ihp-sg13g2 platform builds LIB_FILES from TYP_LIB_FILES and ADDITIONAL_TYP_LIBS and ignores ADDITIONAL_LIBS, so synthesis stops on an unknown module.
       Once the Liberty is read, a DDCD looks like a buffer and an rxen like a NAND2, and abc or the resizer could use them on other nets.
     - high
     - The libraries go into ADDITIONAL_TYP_LIBS, ADDITIONAL_SLOW_LIBS and ADDITIONAL_FAST_LIBS.
       Every fitswing cell is in DONT_USE_CELLS, and the instances and line nets are dont_touch.
     - * ``plan:block:link`` (each fitswing cell counted in the synthesised netlist and the final database against the RTL, and signoff's routed check)
   * - 6
     - **The receiver's full-swing arc cannot time the pi3 far end.**
       The far end's Elmore delay is 2.38 ns, so even a full-swing step arrives with a 20 % to 80 % slew of about 3.3 ns, past a 2.5 ns index.
       The low-swing far end crosses the trip point at about 33 mV/ns, like a 22 ns full-swing ramp.
       The receiver delay was 1.58 ns in the link, 1.21 ns for a full-swing ramp of the same slope and 0.29 ns at the 2.5 ns table point.
     - medium
     - The receiver goes into the low-swing library and is characterised with A driven between the stated levels.
       Its input slew index and ``max_transition`` on A reach about 25 ns.
     - * ``plan:characterise:sta_lane`` (OpenSTA lane path against the link bench at tt, a listed miss above 5 %)
       * ``plan:liberty:typ_1p20V_25C``
       * ``plan:liberty:slow_1p08V_125C``
       * ``plan:liberty:fast_1p32V_m40C``
   * - 7
     - **An aborted ngspice run exits 0.**
       A transient that stopped with "Timestep too small" after 28 % of its window reported the abort, exited 0 and printed an energy integral over the part that ran as a valid ``name = value`` line, which the sizing loop would prefer.
       PDK in the machine's environment names another kit, so the kit's .spiceinit loads the wrong OSDI files.
       Three link runs aborted in quiet stretches.
     - medium
     - The runner sets PDK=ihp-sg13g2 and voids a run whose log reports an abort, a too-small timestep or an error.
       Every deck prints a completion figure that the parser requires.
       Bench options are chosen to converge at every corner and temperature.
     - * ``tests/runner_cases.sh``: ``tests/cases/runner_abort.sp`` aborts part-way and exits 0, and the runner voids it, as it does a garbled or missing figure
   * - 8
     - **Energy figures are wrong in both directions.**
       The plan's trial gave 2.01 pJ per cycle for the buffer, below C x VDD\ :sup:`2` = 2.45 pJ, because its window did not hold whole settled cycles.
       It also left out the receiver, which draws about 16 uA while the DDCD holds its input near mid-rail.
       Over the data pattern the all-supply ratio of DDCD to buffer is 0.41 at tt and 0.78 at ff, 125 C, not the trial's 0.23.
     - medium
     - Energy is taken from all supplies over whole cycles of the data pattern and used in the sizing objective.
       The driver-only figure is reported beside it.
     - * ``tests/post/test_energy.py``: a passive line against C x VDD x dV and the receiver against its DC current, each within 5 % with cases just past 5 % both ways
       * the DDCD against equation 1, 14 % over at tt, a listed miss ``tests:ddcd_equation_1``
       * the buffer, with ``plan:cell:fitswing_buf_4``
   * - 9
     - **The receiver's input in every DDCD load breaks small-load arcs.**
       At 1 fF the DDCD arc is 118.6 ps bare and 128.3 ps with a receiver input attached, 8.2 % and more than 2 ps apart.
       Signoff re-simulates at the bare index load, and OpenSTA would count the receiver's pin capacitance twice.
     - medium
     - The DDCD is characterised at the bare index load.
     - * ``plan:liberty:typ_1p20V_25C``
       * ``plan:liberty:slow_1p08V_125C``
       * ``plan:liberty:fast_1p32V_m40C``

       (signoff arcs at the smallest load)
   * - 10
     - **The M2 fault is not caught by the swing row at every corner.**
       Without M2 the far-end low falls to 0.02 to 0.03 V, but the faulty swing at tt (0.83 V) is below a normal swing at ff, 125 C (0.86 V).
       A single swing bound therefore catches the fault at one corner only.
     - medium
     - A row of its own, ``link.low_floor_frac``, holds the far-end low over the data pattern divided by VDD above a stated floor.
       The fault lowers this figure by a factor of about ten.
     - * fault ``ddcd_without_m2``, caught by ``spec:low_floor`` (the floor falls to about 0 at every corner)
       * spec row ``low_floor``
   * - 11
     - **The CI time budget has little room on two cores.**
       This is not a shown fault.
       Characterisation is about 1,470 two-edge runs at 0.5 to 1.2 s each on schematics, about 16 CPU-minutes before extraction and 12 to 13 minutes on two cores.
       With signoff's share estimated at 30 minutes the total is about 53 of the 60 minutes, and a 1 ps maximum time step would cost eight to nine times more.
     - low
     - Points are batched per deck and the time step is kept no finer than needed.
       The measured time of each CI step is recorded at every landing.
     - * the CI step times in the README, with the run that made them

.. list-table:: Second review: line range, noise margins, hold and the shipped Liberty
   :header-rows: 1
   :widths: 4 40 7 29 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - **Hold checks use the slow after-idle delay.**
       Drive 4 at tt takes 2.6 ns from A to the receiver output after 10 ns low and 7.2 ns after a long idle.
       With Liberty only from the DC state, a capture edge 4 ns after launch shows 3.2 ns of hold slack in STA, while a busy line delivers new data 1.4 ns before the edge.
     - high
     - Early libraries ``fitswing_ls_CORNER_early.lib`` from the fastest state, for ``read_liberty -min``.
       The link bench prints ``delay_least_ns``.
     - * ``delay_least_ns`` of ``benches/link.sp``, with its cases in ``tests/post/test_link.py``
       * ``plan:review:hold_views`` (the early libraries and the OpenSTA lane test)
   * - 13
     - **Margin rows against V_IN alone pass while crosstalk flips the receiver.**
       At the slow corner with the trip point at 0.53 V, far-end levels of 0.47 V and 0.77 V, 0.05 V of V_IN and 0.09 V of full-swing crosstalk, the SNR is 1.07 and the low margin 0.06 V, both passing.
       A rising neighbour still lifts the low level 0.08 V past the trip point.
     - high
     - ``low_noise_margin_v`` and ``high_noise_margin_v`` measure each level against VIL or VIH less every other term of V_N, crosstalk included, and are bounded at zero.
     - * spec rows ``low_noise_margin`` and ``high_noise_margin`` at every corner, temperature and line end
       * both rows hold at the loop's sizes (``doc/sizing.md``)
       * fault ``rxen_trip_high`` was caught by ``high_noise_margin`` until the receiver had three stages (row 40)
   * - 14
     - **The shipped Liberty lets tools use a DDCD as a buffer.**
       A user loads ``fitswing_ls_CORNER.lib`` without our DONT_USE_CELLS.
       The resizer picks a DDCD to buffer an ordinary net, and kit gates after it see a 0.48 V low level, with crowbar current and timing from full-swing tables.
     - medium
     - ``dont_use : true`` on every DDCD and receiver in every Liberty file that we ship.
     - * ``plan:review:dont_use`` (the Liberty and its flow test are not built yet)
   * - 15
     - **Swing was sized and checked on one line only.**
       Every row used the 1.7 pF, 2800 ohm pi3 line, while the block's lines may be 1 mm long.
     - high
     - A working range and a low-swing range per drive, with every row run at both ends of its range.
     - * the ``line_um`` values in the ``at`` of every link row in ``signoff/fitswing.limits.toml``
       * the range table in the README and ``doc/link.md``, from the runs that it names
   * - 16
     - **The swing depends on the line.**
       At the start sizes and tt, drive 4 gives 0.05 V and 1.12 V at the far end of 0.17 pF of wire with 0.05 pF, 0.38 V and 0.84 V on the pi3 line, and loses edges with CL of 3 pF and more.
     - high
     - Each drive states its working range and its low-swing range, measured at every corner and temperature.
     - * ``benches/ranges.py`` over the scan of ``doc/link.md``: for fitswing_ddcd_4 the working range is 0 to 5.75 mm and the low-swing range 5.25 mm to 5.75 mm of Metal4 with 50 fF
       * the scan of ``make ranges`` at the loop's sizes (``doc/sizing.md``): every row but the swing rows holds from 0 to 5.75 mm, the swing rows at 5.75 mm only, pending as ``fitswing:spec:swing``
   * - 17
     - **The generator shares no diffusion.**
       ``fitswing_ddcd_4`` is 58.06 um2 with 3.7 % gate density, against 23.59 um2 and 11.3 % for ``sg13g2_buf_8``.
     - medium
     - Series pairs in one strip, shared source and drain between neighbours, M1 and M8 columns facing helpers.
     - * ``plan:layout:shared_diffusion``
   * - 18
     - **The early view and delay_least_ns missed the fastest edge.**
       At tt, 25 C the fastest edge of the data pattern is 1.69 ns, but the return edge after a single bit sent from the DC state is 1.34 ns.
       A capture edge 1.5 ns after launch shows 0.19 ns of hold slack on an early view taken after a run, while the line gives -0.16 ns.
     - high
     - ``delay_least_ns`` takes the least over both stimuli, the return edges after the idle bits included.
     - * ``delay_least_ns`` of the link bench (1.29 ns at tt, 25 C on the pi3 line in the sign-off run), with cases in ``tests/post/test_link.py`` where each kind of edge is the fastest in turn
       * ``plan:review:hold_views``
   * - 19
     - **The Liberty corners did not bracket the link.**
       The first bit after idle took 7.51 ns at tt, 25 C and only 5.44 ns at ss, 125 C, 8.60 ns at tt, -40 C, and was lost at ss, -40 C.
     - high
     - A fourth corner, ``slow_1p08V_m40C``, for the low-swing library, and every row at -40, 25 and 125 C.
     - * the corner ``slow_1p08V_m40C`` in ``signoff/fitswing.limits.toml``
       * spec row ``idle_delay``: at the loop's sizes no first bit after idle is lost, and the worst is 3.55 ns
       * ``plan:liberty:slow_1p08V_m40C``
   * - 20
     - **The noise margins subtracted the receiver's whole transition width on each side.**
       At tt, 25 C the receiver has VIL 0.522 V, trip 0.600 V and VIH 0.671 V.
       A data-pattern low of 0.478 V clears VIL by 44 mV, but a margin from the trip point less the whole 149 mV window read -27 mV.
     - medium
     - Each level is measured against VIL or VIH, less the terms of V_N other than the receiver's sensitivity.
     - * the noise-margin cases of ``tests/post/test_link.py``, each just past its bound
   * - 21
     - **The block's 1 mm lanes lie outside any low-swing range.**
       Drive 4 on bare Metal4 swings 94 % at 1 mm and 95 % at ff, 125 C.
     - medium
     - The block's lanes need only lie in the working range, and the study states each lane's measured swing against the low-swing range.
     - * ``plan:block:link``
       * ``plan:study:comparison``
   * - 22
     - **The CI budget left out the early libraries and the extra line runs.**
       The early libraries add about 1,030 runs with a run-up each, about 70 minutes on two cores against the limit of 60.
     - medium
     - Every step in the budget, the levers named, each landing's step times measured.
     - * the CI step times in the README, with the run that made them
   * - 23
     - **A full-swing neighbour at minimum spacing swamps any low swing.**
       Magic's rules give about 0.23 fF/um of Metal4 coupling a side at 0.21 um against about 0.06 fF/um to ground, so a 1.2 V neighbour moves the victim by a few hundred millivolts.
     - high
     - The low-swing routing rule is a VSS shield on each side at 1 um.
       Spacing alone fails: on the pi3 line at tt the far end still moves 131 mV at 2 um and 71 mV at 4 um.
     - * ``benches/coupling`` and ``tests/coupling_formula.sh`` (Magic against the rule's formula at 0.21 um and 2 um)
       * copy 3 of the link bench, with the coupling of the drawn rule
       * ``plan:noise:shield_residual``
       * ``plan:block:link`` (the block must apply the rule)

The third table holds the findings of the sizing loop's issue: cases that its runs showed.

.. list-table:: Sizing loop
   :header-rows: 1
   :widths: 4 40 7 29 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - **The receiver's sensitivity cannot be sized away.**
       VIH - VIL of ``fitswing_rxen_1`` was 0.149 V at tt, 25 C and 0.221 V at ff, 125 C with 0.13 um channels and again with 0.5 um channels, so it follows the supply and the thresholds rather than the gain.
       At ff the SNR needs a one-bit swing of about 0.6 V on the pi3 line, while the swing row caps the swing after eight equal bits at 0.70 of VDD.
     - high
     - The loop takes SNR as a constraint at every corner and reports what it misses.
       The ff corner's SNR stays in ``signoff/pending`` with its measured value.
     - * ``fitswing:spec:snr``
       * ``doc/sizing.md``, results
   * - 25
     - **A screen at some conditions can pass a point that breaks a row at another.**
       Neighbours are run at the watched conditions only, so a row broken elsewhere is not seen at that stage.
     - high
     - The best neighbour is run at every condition before it moves the search, and its worst conditions join the watched set.
     - * ``tests/unit/test_search.cpp``, a bound broken only at an unwatched condition, and a move that adds a watched condition
   * - 26
     - **The receiver's loop traded the offset row for SNR at ff.**
       With the trip point bounded only by its distance from the middle of the far-end levels, the first receiver run narrowed the PMOS pair from 0.88 um to 0.61 um and moved the trip point at tt, 25 C from 0.600 V to 0.580 V, for an SNR gain of 0.003 at ff.
       rx_offset (0.58 V to 0.62 V at three sigma) would then fail at the mean alone.
       A second run bounded the nominal trip point by the row less the spread measured at the start sizes, and chose 0.86 um, where signoff's own 30 samples spanned 0.574 V to 0.622 V.
     - high
     - The receiver's loop runs 30 mismatch samples of the receiver bench at tt for every candidate and bounds their mean less and plus three sigma by the rx_offset row.
       Its run chose 0.84 um, 0.3 mV short of the row on the low side, because the centring bound and the row cannot both hold with the chosen driver's levels.
     - * the bounds ``rx_offset_low`` and ``rx_offset_high`` in ``src/sizing/loop.cpp`` and their cases in ``tests/unit/test_loop_rows.cpp``
       * ``fitswing:spec:rx_offset``
   * - 27
     - **Long-channel resets widen the driver.**
       M4 at L = 10 um and M11 at L = 16 um make ``fitswing_ddcd_4`` 23.52 um wide instead of 7.68 um, because the generator draws each device as one straight gate.
     - medium
     - The area is reported beside the sizes.
       Folding a long channel into series fingers belongs with the shared-diffusion work.
     - * ``plan:layout:shared_diffusion``
       * ``doc/layout.md``, the area table
   * - 28
     - **The link bench hides the cost of the driver's input.**
       A is driven from an ideal source, so the energy and the delay of charging A are in no figure.
       The long resets of the chosen sizes put about 250 fF on A (299 fC a rising edge at tt, against 9.9 fC at the start sizes), 0.36 pJ an edge from A's driver against the 0.150 pJ a bit that the objective counts.
     - high
     - The link bench drives A through a kit gate and counts that gate's supply in the energy, and the loop runs again on it.
     - * the kit gate in front of A in ``benches/link.sp`` and ``energy_source_bit_pj`` (row 36)
       * spec row ``a_cap`` on ``benches/input.sp``, and ``fitswing:spec:a_cap`` until the driver is resized

The fourth table holds the findings of the characterisation's issue, from its runs and from signoff's arcs check on the first libraries.

.. list-table:: Characterisation
   :header-rows: 1
   :widths: 4 40 7 29 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - **The early views do not bound the line's fastest edge.**
       On the pi3 lane the early path in OpenSTA is 2.60 ns at tt against a least bench delay of 1.72 to 1.89 ns, and 2.28 ns against 1.41 ns at ff, -40 C.
       After a single bit the far end is still near the trip point, so the return edge needs little of the wire's delay, which a bare-load NLDM table cannot express.
       A hold check on these views passes a capture that the line fails.
     - high
     - The gap is measured at every corner and temperature and listed.
       Until the block's constraints carry it, a lane's hold check needs an early derate of at most 0.6 on its cells and wire.
     - * ``tests/sta/lane.py`` and ``tests:sta_lane:early:*``
       * ``plan:block:lane_hold_derate``
       * ``doc/characterisation.md``, the lane
   * - 30
     - **signoff drives a pin with stated levels on a ramp five times longer than the library's thresholds say.**
       It takes the 45 % and 55 % slew thresholds as shares of the stated levels for the receiver's A, but as shares of VDD for X, and OpenSTA hands X's slew to A unchanged.
       At typ, 6 ns and 20 fF the receiver's rise delay is 0.823 ns on our ramp and 1.471 ns on signoff's.
     - medium
     - The library takes every threshold as a share of VDD, as OpenSTA does.
       The 23 arcs items from A and the one energy item that signoff's ramp changes are 'tool:' rows, and our own simulation of the middle grid point stands in.
     - * ``tests/characterise/receiver_a.py``
       * ``fitswing:arcs:fitswing_rxen_1/*/delay/A-Y/*`` and the slew and energy rows
   * - 31
     - **A DDCD keeps drawing supply current for nanoseconds after X has switched.**
       At ss, 125 C, 1 fF the fall still draws 1.3 uW 15 ns later, so a rise and a fall take 89.8 fJ over a 10 ns bit and 36.7 fJ over the first 1 ns.
       signoff's energy window follows the table's delays and reads 26.8 fJ.
     - medium
     - Internal energy is counted over one bit of the link, 10 ns, and the DC power of each state is taken out.
       The slow corner's energy item is a 'tool:' row.
     - * ``tests/characterise/energy.py``
       * ``fitswing:arcs:fitswing_ddcd_4/slow_1p08V_125C/energy/X``
   * - 32
     - **The default solver tolerance misreads a 10 % slew band.**
       With ``reltol=1e-3`` the receiver's EN slew at 174 ps and 10 fF read 99 ps against 78 ps at ``reltol=1e-5``, 28 % apart, and signoff's arcs check failed delay and slew items from EN and X by 6 % to 30 %.
     - medium
     - The characteriser runs gear integration at ``reltol=1e-5``, at about twice the time.
     - * signoff's arcs check, every item from EN and X
   * - 33
     - **An edge's internal energy changes sign with the input's gate charge.**
       ``fitswing_ddcd_4`` has 0.24 pF on A, whose charge flows back through VDD on the rising edge: at typ a rise takes -101 fJ and a fall 233 fJ from VDD at the least slew and load.
     - low
     - ``rise_power`` and ``fall_power`` each hold the mean of the rise and the fall, whose sum is the cycle's internal energy.
     - * ``tests/characterise/energy.py``, per edge and summed
   * - 34
     - **The one-bit run-up is not the fastest state at heavy loads.**
       At tt and 0.35 pF a DDCD edge started 10 ns after the opposite edge is 8.5 % slower than one from the DC operating point.
     - medium
     - The early tables take the least over both starts at every temperature of the corner.
     - * ``tests/characterise/early_point.py``
       * ``tests/characterise/start_state.py``, the heavy load
   * - 35
     - **The flow test cannot show that dont_use keeps our cells out of synthesis.**
       With the attribute removed from a copy, neither abc nor the resizer picked a fitswing cell in the probe design, so only OpenROAD's list of usable buffers (which then holds ``fitswing_ddcd_4``) shows the attribute's effect.
     - low
     - The probe run is kept, and its weakness listed.
     - * ``tests/flow/dont_use.sh``
       * ``tests:dont_use_synthesis_probe``

The fifth table holds the third review of the plan, made after the sizing loop and the Liberty landed, and the cases that its changes showed when they were built (rows 45 to 47).

.. list-table:: Third review: the driver's input load and the receiver's gain
   :header-rows: 1
   :widths: 4 40 7 29 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 36
     - **The link bench hid the driver's input load.**
       A was driven from an ideal source, so the first loop chose resets of L = 10 um and 16 um.
       A then drew 299 fC on a rising edge at tt (about 250 fF, against 8.6 fF on A of ``sg13g2_buf_8``), 0.36 pJ an edge from A's driver, and the cell grew from 7.68 um to 23.52 um.
     - high
     - The kit's ``sg13g2_buf_2`` drives A in every copy of the link deck, its supply is counted in ``energy_bit_pj`` and printed alone as ``energy_source_bit_pj``, and the rows' delays start at its input.
       ``benches/input.sp`` is a signoff bench that prints ``a_cap_ff``, and spec row ``a_cap`` bounds it at 12 fF.
     - * ``tests/characterise/source_energy.py`` (the kit gate on a known capacitor against C VDD\ :sup:`2` per rising edge)
       * ``tests/characterise/input_cap.py`` (``a_cap_ff`` against the Liberty pin capacitance)
       * spec row ``a_cap``, missed at the first loop's sizes (``fitswing:spec:a_cap``); the driver is resized on this bench in the next issue
   * - 37
     - **A one-stage receiver's window was most of the noise budget.**
       The NAND2's VIH - VIL is 0.084 V to 0.221 V over tt, ss and ff at -40 C and 125 C, and equation 3 counts it as the receiver's sensitivity.
       At the loop's sizes the SNR was 0.911 at ff on the pi3 line and the noise margins 27 mV.
     - high
     - ``fitswing_rxen_1`` is a NAND2 followed by two inverters (N 0.50 um and P 0.74 um, then N 0.74 um and P 1.12 um), sized by the receiver loop with the ``rx_offset`` row as a constraint.
     - * spec rows ``snr``, ``low_noise_margin`` and ``high_noise_margin``
       * ``tests/characterise/receiver_window.py`` (the window of the link run against the receiver bench)
       * the receiver's levels per corner in ``doc/link.md``
   * - 38
     - **Two kinds of 'tool:' row were not what they said.**
       signoff's arcs energy window is the larger of the cell's ``step_ns`` (2 ns when unset) and four delays plus five transitions, so the DDCD's 10 ns tail was cut by a setting that the configuration did not use.
       The rows of the receiver's A said that signoff measures X's slew as shares of VDD, while it measures X both on the rails and on X's own swing and accepts either.
     - medium
     - ``step_ns = 10`` on ``fitswing_ddcd_4``, one bit, the window of the energy tables.
       The rows of the receiver's A say only that, for an input with stated levels, arcs takes the slew thresholds as shares of those levels and has no setting for shares of VDD.
     - * signoff's arcs energy items of ``fitswing_ddcd_4``, which pass at every corner with ``step_ns``
       * ``fitswing:arcs:fitswing_rxen_1/*`` with ``tests/sta/lane.py`` and ``tests/characterise/receiver_a.py`` standing in
   * - 39
     - **The working range's long end contradicted its own rows.**
       The long end was the longest line without a lost edge, where one far-end level sits at the trip point, the noise margins read below zero and ``delay_ns`` is past 5 ns.
     - high
     - The long end is the longest line where every functional row holds, and the line without a lost edge is a datasheet figure beside it.
     - * ``benches/ranges.py`` and ``make ranges``, on the driver's next sizes (``plan:sizing:driver_loop``)
   * - 40
     - **The trip-point fault cannot fail a high-gain receiver's margins.**
       With three stages the noise margins are 84 mV or more and VIH moves with the trip point, so a shift of 50 mV to 80 mV leaves the high noise margin above zero and the fault's row passes.
     - high
     - The fault changes the NAND2 stage, which alone sets the trip point, and names the ``rx_offset`` row, whose three-sigma band is 0.58 V to 0.62 V at tt.
     - * fault ``rxen_trip_high`` on ``spec:rx_offset``, which raises the trip point at tt from 0.599 V to 0.649 V; pending as ``plan:ci:fault_rxen_trip_high``, with --release only, while the row misses by 0.9 mV without it
   * - 41
     - **CI on two cores runs past 60 minutes.**
       Characterisation slowed 3.2 times from 8 cores to 2, and the sign-off run, mostly ngspice too, slows about as much, while the plan scaled it by 2.
     - high
     - The whole of ``.ci/run`` is timed under ``taskset -c 0,1`` and the README gives both columns.
       The receiver's fault reruns the 30 samples of ``rx_offset`` instead of 27 link runs, and both faults build only the ``fitswing`` target.
     - * the README's step-time table, 55 min 8 s on two cores for commit fbc6b22 and 48 min 28 s for 14a36bd with the block
   * - 42
     - **No measured driver meets both the input bound and the idle-bit rows.**
       Long resets hold the margins with 250 fF on A, while resets of 0.13 um with the three-stage receiver give a low noise margin of -42 mV and 9.8 ns for the first bit after idle at tt, -40 C (schematic netlists).
     - medium
     - The knobs that leave A alone (a MOS capacitor on XN and XP, the lengths of M7 and M14, an internal input stage) are tried first on schematic netlists, in the next issue.
     - * ``plan:sizing:driver_loop``
       * spec row ``a_cap`` and the area goal of ``fitswing_ddcd_4``
   * - 43
     - **The receiver's offset was no row of the plan.**
       Behind two inverters the NAND2 drives only 1.24 um of gate, so a loop bounded by the trip point and the delay alone would shrink it and its offset would grow about 2.2 times.
     - medium
     - The ``rx_offset`` row is a constraint of the receiver's loop, and receivers are sized before drivers.
     - * spec row ``rx_offset``
       * ``tests/unit/test_loop_rows.cpp``, the offset bounds
   * - 44
     - **The ddcd_8 area bound rejected its own target.**
       13 double sites are 6.24 um by 7.56 um, 47.1744 um2, just over a bound written as 47.17 um2.
     - low
     - The goal of ``fitswing_ddcd_8`` is written as 13 sites when that cell is built, and the goals of this issue are whole sites rounded up (36.29 um2 for 10 double sites, 14.52 um2 for 8 sites).
     - * ``[[goal]]`` entries in ``signoff/fitswing.limits.toml``
       * ``plan:cell:fitswing_ddcd_8``
   * - 45
     - **A three-stage receiver with A tied to Y rings.**
       The trip-point copies of the link and receiver benches tied A to Y. With three inverting stages that loop is a ring oscillator, so the link's transient would have run an oscillator beside the measured copies, and its first point is only the DC solution.
     - medium
     - The trip point is the input at which the enabled copy's transfer curve falls through VDD / 2, in both benches, and the crowbar current is read on the same curve.
       The link's DC sweep steps 0.5 mV and the receiver bench's 0.25 mV.
     - * ``tests/post/test_link.py`` and ``tests/post/test_rx.py``, the trip point halfway down a known curve and a curve that stops short of VDD / 2
       * ``tests/characterise/receiver_window.py``
   * - 46
     - **The receiver's loop could not see its own small misses behind the driver's.**
       The receiver's loop on the three-stage cell ended with the trip point 10.9 mV off centre and the offset band at 0.5791 V to 0.6197 V, and never took the longer NAND2 channel that narrows the band.
       This row first blamed the score's scale of the offset bounds. That was wrong: ``src/sizing/loop.cpp`` scales the offset and the centring bounds alike by 0.1 V.
       The run's log shows the cause. The first loop's driver missed the low noise margin at the cold corners behind the kit gate, which made up about 1.6 of the start's violation of 1.74, and the NAND2 channel of 0.15 um raised that sum to 1.97 through those rows.
     - medium
     - The driver is resized first, and the receiver's loop runs again on the driver's levels (``make size``: receiver, driver, receiver).
     - * ``fitswing:spec:rx_offset`` and ``plan:sizing:driver_loop``
       * ``doc/sizing.md``, the three-stage receiver
   * - 47
     - **On the kit-gate bench with the three-stage receiver, the no-line end of the working range misses at the cold corners.**
       With no line the overdrive takes the far end nearly to ground at ss, -40 C, the line climbs back to 0.35 V within the bit, and the supply-ripple copy's 0 levels sit up to 154 mV higher, so the low noise margin reads -0.162 V and the SNR 0.963.
       In the first loop's runs, with A driven from an ideal source and the one-stage receiver, the same rows held there.
     - high
     - The driver is resized on the kit-gate bench, with the waveforms of its inner nodes read first, and the ranges are scanned again on its sizes.
     - * ``fitswing:spec:low_noise_margin`` and ``fitswing:spec:snr``
       * ``plan:sizing:driver_loop``


The sixth table holds the findings of the issue that resized the driver on the kit-gate bench: the waveforms of its inner nodes, the schematic trials of the knobs, the loop's run, and a review that ran the extracted start point of the new driver at every condition of the loop and on extra cases.

.. list-table:: Driver without input load
   :header-rows: 1
   :widths: 4 40 7 29 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 48
     - **Long resets lengthen the overdrive with charge, and load A.**
       A falling A couples through the gate of M4 (L = 10 um) and throws XN 0.81 V below VSS at ss, -40 C, and M7 needs 2.9 ns to refill it before XN can rise. XN is at VSS before every edge, so the reset itself is not slow.
       The same gates put 221 fF to 277 fF on A.
     - high
     - Resets at 0.13 um, and the overdrive from MOS capacitors M15 on XN (NMOS to VSS) and M16 on XP (PMOS to VDD), whose gates are not on A.
     - * spec row ``a_cap`` and the loop's ``a_cap`` bound, with its unit case in ``tests/unit/test_loop_rows.cpp``
       * ``doc/plots/overdrive.py`` and ``doc/sizing.md``, "The overdrive and the resets"
   * - 49
     - **Short resets alone lose the first bit after idle.**
       On schematic netlists with both resets at 0.13 um and no capacitor, the low noise margin reads -0.144 V at ss, -40 C on the pi3 line, and up to two edges are lost in five runs at ss, -40 and 25 C.
       On the extracted start point with M15 and M16 at their least size, tt, -40 C on the pi3 line gives -0.029 V and 8.44 ns for that bit.
     - high
     - M15 and M16 at the loop's lengths. The extracted start point gave 0.064 V and 2.96 ns at the same point.
     - * spec rows ``low_noise_margin`` and ``idle_delay`` at every corner
   * - 50
     - **The slow M11 left M9 on after a falling A and lifted the no-line low level.**
       With no line at ss, -40 C, XP sat 0.28 V to 0.69 V below VSS for nanoseconds, so M9 tied X to GP, which M10 holds at VDD, and X climbed from 0.003 V to 0.24 V within the bit (the cause of row 47).
     - high
     - M11 at 0.13 um.
     - * spec rows ``low_noise_margin`` and ``snr`` with no line
   * - 51
     - **The capacitors cost four sites.**
       Each is its own column at the height of its diffusion window. The cell is 11.04 um wide at the start lengths and at the chosen ones, against 9.12 um with both at 0.13 um.
     - medium
     - Kept, with the reason in ``doc/sizing.md``. The other knob that met the same rows, M7 and M14 at 2 um, costs three sites. Shared diffusion is the next issue.
     - * ``fitswing:goals:fitswing_ddcd_4.area_um2`` and ``plan:layout:shared_diffusion``
   * - 52
     - **A MOS capacitor in inversion holds 20 % to 30 % less than its oxide.**
       At tt, from 0.6 V to 1.2 V on the gate, 0.74 um by 2.7 um of NMOS draws 25.1 fF against 31.3 fF from Cox of the kit's card, and 1.12 um by 1.8 um of PMOS 24.4 fF against 35.1 fF.
       The card's quantum shift of the inversion charge and its poly depletion account for most of it.
     - low
     - The loop sizes the capacitors on simulation, so the hand figure only bounds a factor of 2. The miss stays listed.
     - * ``tests/characterise/mos_cap.py``, listed as ``tests:second_measurement:mos_cap:*``
   * - 53
     - **The loop pays any amount of its objective for a smaller miss.**
       The swing at ff, 125 C on 5.25 mm was 0.7071 at the start and 0.7011 at the chosen sizes, and on the way the energy-delay product at tt, 25 C on the pi3 line rose from 0.412 to 0.553 pJ ns. The count of 60 was spent.
     - medium
     - The ranking stays, because a miss is a miss whatever it saves. The swing row stands in ``signoff/pending`` with its value, and the objective's cost is given beside it in ``doc/sizing.md``.
     - * ``fitswing:spec:swing``
   * - 54
     - **Short resets raise the peak supply current, which no row bounds.**
       At ff, 125 C on 5.25 mm the review runs read 1.006 mA with the new driver against 0.861 mA with the long resets, and 0.991 mA with the capacitors at their least size, so the rise comes from the resets.
     - low
     - Listed among the costs in ``doc/sizing.md``; ``peak_vdd_ma`` is printed by every link run.
     - * ``doc/sizing.md``, "The second driver loop"
   * - 55
     - **The late views no longer bound the first bit after idle on the pi3 lane.**
       With the second loop's driver, OpenSTA's late path is 2.8697 ns against 4.3155 ns of ``delay_idle_a_ns`` at tt, 25 C (-33.5 %) and 2.4525 ns against 4.9063 ns at ff, -40 C (-50.0 %); the first loop's driver was within 6.2 %.
       After idle the overdrive pulls X past the trip point within about 1.5 ns, X then settles at its diode level about 70 mV past the trip point (0.53 V and 0.67 V at tt, 25 C), and the far end creeps across the trip point 3 to 4 ns after A. A table of the driver at a bare load sees the overdrive alone.
       The loop's move to shorter capacitors, which bought the smaller swing excess of row 53, shortened the overdrive.
     - high
     - Open. Until a view holds it, a setup check across a low-swing lane takes a late derate of at least 2.0 on the lane's cells and wire, and the early derate tightens from 0.6 to 0.52.
     - * ``tests:sta_lane:late:*`` as listed misses in ``tests/sta/lane.py``
       * ``plan:block:lane_setup_derate`` and ``plan:block:lane_hold_derate``
   * - 56
     - **The receiver's offset band is wider than its row at the widest NAND2 that the rows can draw.**
       At the receiver loop's second sizes the 30 mismatch samples span 0.5799 V to 0.6206 V at three sigma, 40.7 mV against the row's 40 mV, with the trip point centred to 0.4 mV. One step of the NAND2 length to 0.15 um moves the trip point so far that its violation is 0.30 or more, and the compass search moves one knob at a time.
     - medium
     - Open. The row stays listed with its value; a search that moves a width with the length is the way to try next.
     - * ``fitswing:spec:rx_offset`` and ``plan:ci:fault_rxen_trip_high``

The seventh table holds the findings of the routed block's issue: what the flow, signoff's routed check and the first floorplans showed while the block was built (rows 57 to 62), a probe with the placer free (rows 63 and 64), and a review of the built block that worked each case on its database, GDS, extraction and link bench at ss, -40 C and ff, 125 C (rows 65 to 69).

.. list-table:: Routed block
   :header-rows: 1
   :widths: 4 40 7 29 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 57
     - **A line drawn as an ordinary routed wire stops the flow.**
       With the lines drawn as dbWire before global routing, the global router took the whole block for detailed-routed, wrote no guides, and detailed routing stopped with "Global routing failed".
     - high
     - Each line is special wiring of its own net until detailed routing is done, and ``lines_wired.tcl`` then turns it into an ordinary wire for OpenRCX, timing and the GDS.
     - * ``make block``, and the routed check's LVS on the block
   * - 58
     - **A dont_touch instance keeps its supply pins unconnected.**
       Marked in the floorplan's hook, the fixed drivers and receivers were skipped by ``global_connect`` (ODB-0383, then PDN-0189 for each VDD and VSS pin).
     - high
     - The drivers, receivers and lines are marked after the supply grid is built.
     - * the routed check's LVS, 224 devices
   * - 59
     - **The first lines broke M2.b twice.**
       A shield's via stack on the driver's top VSS rail put its Metal2 0.12 um from the driver's X strip, and the Via2 at the driver end, 0.21 um tall on the 0.20 um strip, left a notch of 0.20 um to X's vertical strip.
     - high
     - Shield stacks only on rails at least 1 um inside the channel, and the driver end 4.605 um into the cell, 0.21 um clear of the vertical strip.
     - * the routed check's DRC
   * - 60
     - **The platform's ring makes the block's DRC slow.**
       The ring wants a core over 100 um wide. On a die of 160 um by 1300 um the routed check took 294 s, 281 s of it in the single-threaded extra rules.
     - medium
     - The platform's grid without its ring, on a die of 75 um by 1060 um: 51 s.
     - * the CI step times in the README
   * - 61
     - **A TopMetal1 stripe's via stacks pass Metal4 at every rail.**
       In the first floorplan a VSS stripe ran at x = 108.26 um to 110.46 um, across the first driver and 1.2 um from its shield.
     - medium
     - The stripes run to the left of the lanes.
     - * ``blocks/shield_check.py``, nearest foreign wire 10.8 um
   * - 62
     - **The first lines were 1 mm less 0.17 um.**
       On a core 1030 um tall each line ran 999.83 um via to via.
     - low
     - The core is 10 um taller, for 1007.39 um.
     - * the shield check's Metal4 length in ``build/block/shields.md``
   * - 63
     - **A stripe's via stack shorts the DDCD when the placer puts it under the grid.**
       In a probe of the block with the placer free, a VDD TopMetal1 stripe crossed driver_0, and the Metal2 pad of its stack on the middle rail shorted GP to VDD (the routed check's LVS). The DDCD crosses its middle rail with GN, GP and X on Metal2.
     - high
     - ``keepout.tcl`` removes the supply vias and pads of every stack inside a fitswing_ddcd cell once placement is final. The lanes of the block also sit clear of the stripes.
     - * ``make block_free`` and ``signoff run signoff/fitswing.toml -D block=block_free --only routed``, outside CI
   * - 64
     - **The router dropped a Via1 0.03 um from a cell's own Via1.**
       In the same probe, V1.b failed where the router reached a driver pin, because the LEF held the cells' metal but none of their cuts.
     - high
     - Every Via1 cut of a cell goes in its LEF's OBS.
     - * the ``[lef]`` unit cases, and the probe of row 63
   * - 65
     - **A full-swing net crossed under a line at the receiver.**
       The channel's obstructions ended at the receiver row, and rx_n[0] ran on Metal3 across line[0]'s Metal4, 0.11 um from the line's Metal2 pad. The shield check looked only at Metal4 and passed.
     - medium
     - Metal3 and Metal5 are obstructed from shield to shield over the whole length of the shields, and the shield check fails on a foreign Metal3 or Metal5 shape within 1 um of the line in plan view. The nearest is now 1.105 um (en).
     - * ``tests/block/test_shield_check.py`` (crossing, 0.98 um and 1.02 um cases) and ``make block``
   * - 66
     - **The floorplan's timing repair could swap a receiver's A and EN.**
       With a 0.8 ns clock on a copy, it swapped pins on two instances before anything in the lanes was dont_touch, receiver_0's A and EN among them, and the count of instances still passed.
     - medium
     - The lanes are dont_touch from the start of the floorplan, with their supplies connected first, and the cell check compares each line's pins with the RTL's.
     - * ``tests/block/test_count_cells.py`` (swapped pins, a second load)
   * - 67
     - **The lane timing left out the corner where a DDCD is slowest.**
       At 1.08 V, -40 C the setup slack is 7.402 ns against 8.015 ns at 125 C, and receiver_0's late arc is 1.398 ns against 0.765 ns.
     - low
     - A slow_cold corner with our -40 C views and the kit's slow view.
     - * ``blocks/link/timing.tcl``
   * - 68
     - **The lane timing passed with its derates or the line's parasitics gone.**
       With every derate removed from the SDC it still passed and printed the derates, and with both lines removed from the SPEF the fast hold slack read 0.258 ns without a word.
     - low
     - Both are read back, and a derate weaker than its bound or a line without parasitics fails.
     - * ``tests/block/test_timing.py`` (a lost derate, 2.009, 0.521, a line missing from the SPEF)
   * - 69
     - **A late derate of 2.0 falls 1.3 ps short of its own bound.**
       The lane test's worst ratio is 4.9063 / 2.4525 = 2.0005.
     - low
     - 2.01.
     - * ``blocks/link/constraint.sdc`` and the read-back of row 68

The eighth table holds findings on the documents alone.

.. list-table:: Documents
   :header-rows: 1
   :widths: 4 40 7 29 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 70
     - **Two statements left out the conditions that they hold under.**
       The swing rows hold for runs of at most eight bits, and the EN arcs hold A at 0.6 of VDD.
     - low
     - Both stated.
     - * no check; README, ``plan:later:keeper``, ``doc/characterisation.md``
