Design review
=============

Each row gives a failing case of the fitswing plan, with its severity, its fix and the signoff check or ``signoff/pending`` row that covers it.
The first table holds the findings of the first review of the plan, and the second holds cases found by reading the plan, with nothing simulated, whose fixes state what each part must do once it is built.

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
     - * ``plan:bench:link``
       * ``plan:spec:low_margin``
       * ``plan:spec:high_margin``
       * ``plan:spec:swing``
       * ``plan:fault:rxen_trip_high`` (trip point raised by about 80 mV must fail the high margin)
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
       * ``plan:spec:idle_delay``
       * ``plan:spec:low_margin``
       * ``plan:spec:high_margin``
       * ``plan:sizing:loop``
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
     - * ``plan:noise:table5`` (reproduces the SNR values 1.87, 1.19, 1.61 and 0.90 of Table 5, section 4 of the same paper)
       * ``plan:bench:link``
       * ``plan:spec:snr``
       * ``plan:spec:low_margin``
       * ``plan:spec:high_margin``
       * ``plan:sizing:loop``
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
     - * ``plan:runner:abort`` (a deck in ``tests/cases/`` that aborts part-way must make the runner fail)
   * - 8
     - **Energy figures are wrong in both directions.**
       The plan's trial gave 2.01 pJ per cycle for the buffer, below C x VDD\ :sup:`2` = 2.45 pJ, because its window did not hold whole settled cycles.
       It also left out the receiver, which draws about 16 uA while the DDCD holds its input near mid-rail.
       Over the data pattern the all-supply ratio of DDCD to buffer is 0.41 at tt and 0.78 at ff, 125 C, not the trial's 0.23.
     - medium
     - Energy is taken from all supplies over whole cycles of the data pattern and used in the sizing objective.
       The driver-only figure is reported beside it.
     - * ``plan:energy:hand_checks`` (within 5 % of the buffer against C x VDD x dV of each node, the DDCD against equation 1 and the receiver against its DC current, with cases just past 5 % in both directions)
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
     - * ``plan:fault:ddcd_without_m2`` (must fail ``spec:low_floor``)
       * ``plan:spec:low_floor``
   * - 11
     - **The CI time budget has little room on two cores.**
       This is not a shown fault.
       Characterisation is about 1,470 two-edge runs at 0.5 to 1.2 s each on schematics, about 16 CPU-minutes before extraction and 12 to 13 minutes on two cores.
       With signoff's share estimated at 30 minutes the total is about 53 of the 60 minutes, and a 1 ps maximum time step would cost eight to nine times more.
     - low
     - Points are batched per deck and the time step is kept no finer than needed.
       The measured time of each CI step is recorded at every landing.
     - * ``plan:ci:step_times`` (until every step exists)

.. list-table:: Second set, found by reading the plan
   :header-rows: 1
   :widths: 4 40 7 29 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - **Hold checks use the slow after-idle delay.**
       In the plan's own runs (drive 4, tt) the delay from A to the receiver output is 2.6 ns after 10 ns low and 7.2 ns after a long idle.
       Every Liberty corner starts from the DC operating point, so STA uses the slow delay for hold as well as for setup.
       With the capture clock 4 ns after launch, STA sees the new data at 7.2 ns and reports 3.2 ns of hold slack, while a busy line delivers it at 2.6 ns, 1.4 ns before the capture edge.
     - high
     - The Liberty must have views for early (hold) paths characterised from the fastest active-line state, beside the DC-start views used for setup.
       The link bench must print the least link delay, and the early path must be compared with it.
     - * ``plan:review:hold_views``
   * - 2
     - **The margin and SNR rows can both pass while crosstalk flips the receiver.**
       The margin rows ask only for V_IN, crosstalk enters only V_N, and the SNR assumes a centred trip point.
       At the slow corner, take a trip point of 0.53 V, far-end levels of 0.47 V and 0.77 V, V_IN of 0.05 V and 0.09 V of crosstalk.
       The SNR is 0.15/0.14 = 1.07 and the low margin is 0.06 V against 0.05 V, so both rows pass.
       A rising full-swing neighbour and the other noise terms still lift the low level by 0.14 V to 0.61 V, 0.08 V above the trip point.
     - high
     - Both margin rows must require at least the full V_N, including full-swing crosstalk, taken at the same corner and temperature as the margin.
     - * ``plan:review:margin_full_noise``
   * - 3
     - **The shipped Liberty lets tools use a DDCD as an ordinary buffer.**
       DONT_USE_CELLS is set only in the project's own block configuration.
       In a user's flow the resizer could buffer a normal net with a DDCD, whose low level is about 0.48 V at tt after 10 ns.
       This gives crowbar current in the kit's gates and wrong timing for them.
     - medium
     - The Liberty of every DDCD and receiver must carry ``dont_use : true``.
       A test must show that a flow without DONT_USE_CELLS never inserts one of these cells.
     - * ``plan:review:dont_use``
   * - 4
     - **Low swing is sized and judged on one line length.**
       Sizing and the spec rows use one 4.4 mm line (1.7 pF, 2800 ohm), but the block allows lines from 1 mm (about 0.39 pF, 640 ohm).
       An overdrive charge that moves 1.7 pF by 0.3 V moves 0.39 pF by 1.3 V.
       A short line then reaches the rail and the DDCD loses its purpose, while every row still passes.
     - medium
     - The description of each drive must state the line range that it supports.
       The link rows and the sizing constraints must be run at the shortest and the longest line of that range.
     - * ``plan:review:line_range``
