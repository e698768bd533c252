Design review
=============

The plan was read against the specification before design work started. Each reading worked concrete
cases by hand and reported only faults it could show. The table keeps the findings, the fix now in the
design, and the test or run that covers each. A later reading of the revised plan added the cases at the
end of the table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - R0 was centred from a textbook VBE slope. At tt and 27 C no R0 code placed an inflection inside
       the temperature range, and every interval clamped at code 255.
     - serious
     - Sizes come from the npn characterisation bench (-1.42 mV/K and 55.1 mV of 1:8 dVBE at 0.875 uA
       and 27 C). A sweep of the schematic core then put the inflection at 40 C for R0 = 16.15 kohm, so
       code 128 is 16.15 kohm and the string spans -17 % to +17 %.
     - ``benches/kit/npn_unit.sp``. The trim bench prints each chosen code and its distance to both
       ends of the range, but it is not yet run in sign-off (pending list).
   * - 2
     - R4 at tap 1024 was too low to reach 1.200 V with the R0 values that place the inflections.
     - serious
     - R4 is 129 kohm at tap 1024 and R3 + R4 is 160 kohm.
     - Trim bench code report (tap codes and their margins), not yet run in sign-off. The system
       bench's level search, now from operating points, gives 1.19988 V at (128, 1024) at tt and
       27 C, 1.20436 V at slow_cold and 1.19825 V at fast_hot (``signoff sim``, schematic).
   * - 3
     - An interval change stepped vref by about 7 mV, because the tap acts at once and R0 acts through
       the core loop.
     - serious
     - The controller walks the presented pair one R0 code at a time, with the tap moving by its share,
       one step every eight clocks.
     - Controller testbench (walk cases). The system bench prints ``largest_step_uv`` and
       ``peak_excursion_uv``: 198 and 4322 uV at tt, 374 and 3046 uV at slow_cold, 82 and 4171 uV at fast_hot (``signoff sim``,
       schematic), so each step still overshoots by about 4 mV, which the next repair takes up.
   * - 4
     - npn collector-substrate leakage at 125 C was in no budget and invisible to a fit from 0, 27 and
       85 C.
     - serious
     - A ring of 28 dummy units with every terminal on node A matches the junction on both sides.
     - Trim bench at fast_hot, not yet run in sign-off. The model agreement row is not built yet. Both
       stand in the pending list.
   * - 5
     - With vdd up and vddd absent, mismatch decided all 19 code bits.
     - serious
     - One vddd detector (vddd_detect) forces the default on the outputs of all nineteen shifters, and
       the two bits whose default is high are inverted around their shifters, so the codes rest at
       (128, 1024).
     - Bench ``startup_vddd`` (vddd 50 us late, and vddd absent against the DC value of the default
       pair) at every corner; the shifter bench's row ``shifter_wrong_bits_absent``.
   * - 6
     - Skew between shifter outputs at a major carry (1023 to 1024) briefly selects a far tap.
     - minor
     - At least 10 pF of cmim on vref, and the stepped walk of finding 3.
     - System bench ``peak_excursion_uv``, not measured yet (pending list).
   * - 7
     - Boundaries 1 to 6 passed the table check, and ``boundary - 2`` wrapped, so the interval toggled
       every clock. A commit also passed with pairs never written.
     - minor
     - table_valid needs all thirteen addresses written since reset and boundaries strictly increasing
       within codes 24 to 189. The down test is ``temp_code + 2 <= boundary``, computed in nine bits.
     - Controller testbench cases for unwritten pairs, equal boundaries, boundaries 23 and 190, and
       boundaries 1 to 6.
   * - 8
     - Stitching to the neighbour's rounded level chained rounding errors to the end intervals.
     - minor
     - Each stitch targets the previous interval's unrounded level, interpolated between the two taps
       that bracket it.
     - ``tests/test_trim.py`` rounding-chain case; trim bench.
   * - 9
     - The source resistance of vref was understated.
     - minor
     - R4 plus the tree, about 160 kohm, is used in the port table and the datasheet.
     - PSRR bench figure ``rout_kohm``.
   * - 10
     - The offset gain (about 11) and the start-up leakage limit were optimistic.
     - minor
     - The op-amp input pair has W*L of 80 um2 and the load 64 um2 (0.6 mV offset sigma). The start-up
       senses Q2 through one npn unit whose base current is the only DC path into a core node.
     - Start-up bench figure ``leak_na`` at 125 C, not measured yet because the ramp transient stops
       (pending list).
   * - 11
     - The tap step exceeded 100 uV at the bcs resistor corner with 2 um wide units.
     - minor
     - Tap units are at least 4 um wide.
     - Tap string block bench (``make blocks``) at the resistor corners; trim bench figure
       ``max_tap_step_uv`` once the trim runs in sign-off.
   * - 12
     - The CPU time estimate left out runs.
     - minor
     - The cost of a DC point and of each transient is measured and recorded in the README.
     - README cost table and the CI time in the records.
   * - 13
     - The start-up row could pass with the core settled in the false state, because the final value was
       the last value of the run.
     - serious
     - The start-up benches take the final value from a DC solution at the same codes, started with Q1
       and Q2 conducting (node sets on A and Q2's node). In startup and startup_offset a final value
       outside 1.15 to 1.25 V gives 1000 us. startup_vddd prints no figure when either of its two DC
       values lies outside that window, or when its programmed and default pairs lie less than 3.6 mV
       apart (three settling bands), so a ramp that kept the wrong pair cannot settle into the band.
       The settling time is the last moment the run lies more than 0.1 % from the final value, so a
       run that ends in the false state reports its full length.
     - Benches ``startup``, ``startup_offset`` and ``startup_vddd`` at every corner.
   * - 14
     - Start-up was never run with the mismatch that makes the false state a trap (8 mV of tap above A).
     - serious
     - The start-up releases only when Q2 carries 0.8 to 2.2 uA (26 to 57 % of its working current),
       far above the 80 nA at which the false state lets go.
     - Bench ``startup_offset`` (8 mV at the op-amp input in the adverse direction) at -40 and 125 C at
       every corner, judged by the project's row ``startup_adverse_offset``.
   * - 15
     - The extracted-core rows (psrr_dc, tc_extracted) can be met by the schematic.
     - serious
     - The core is not drawn yet. Every bench prints the netlist it ran, and the README and the table
       say schematic. The drawn core with its analog configuration, and the psrr and trim runs on its
       extracted netlist, stand in the pending list (``core_layout``).
     - Pending list; not built yet.
   * - 16
     - The walk was undefined when both pairs share the R0 code, and a one-code difference gave a large
       tap jump.
     - serious
     - The walk ends only when both codes match. Each step moves R0 by at most one code and the tap by
       at most ten codes, and the tap goes on alone once R0 has arrived.
     - Controller testbench cases with equal R0 codes and a one-code difference.
   * - 17
     - Sign-off had no bound on its run time. Every bench but system kept the default of 30 minutes a
       run and system had 90, so the 25 runs could take 930 CPU-minutes (116 minutes on 8 cores), and
       three CI runs of the netlist work passed CI's 120 minutes.
     - serious
     - Every run solves with KLU (``method=gear klu`` in the [spice] options), which let psrr and loop
       finish at slow_cold in under 2 minutes, and every bench has a ``minutes`` bound near three
       times its slowest measured run. The worst case is 442 CPU-minutes, 55 minutes on 8 cores.
     - The CI budget script's worst case and measured sign-off minutes, in the README cost table, and
       the CI run's closing time.
   * - 18
     - Default tolerances in every deck would blur the 0.1 % settling figures, while the tight ones of
       the psrr deck broke its operating point under KLU.
     - serious
     - psrr and loop run at ngspice's default tolerances (psrr_dc, psrr_10k and rout did not move in
       any printed digit). The start-up decks and the system deck keep reltol=1e-4, because their
       rows judge a 1.2 mV settling band.
     - Each deck's options line. The trim session (lawseg/ngspice.py) now keeps reltol=1e-4 with the
       default vntol, abstol and gmin; its pytest cases, a failed operating point among them, pass.
       The trim bench itself is not in sign-off (pending list).
   * - 19
     - Each shifter had its own vddd detector, ratioed against vdd, whose trip at ss, -40 C and 3.6 V
       sat near 1.05 to 1.1 V against vddd's 1.08 V minimum, and the latch pull-downs were about as
       strong as the cross-coupled pmos there, so bits could keep their default (tap code 1000 read
       as 2024). The latch strength had been asked at 1.08 V, not at the detector's trip.
     - serious
     - One detector for all nineteen shifters that compares vddd with a small fixed current and has
       hysteresis; force acts on the shifters' output stages only. Cross-coupled pmos of l = 8 um, so
       the pull-downs carry 4.2 to 5.3 times its current at the rising trip; 20 fF of wiring on the
       latch and buffer nodes; 54 fF on each node of the detector's hysteresis loop.
     - Shifter bench rows at ss, -40 C and 3.6 V and at both supplies: ``shifter_wrong_bits_ramp`` and
       ``shifter_wrong_bits_trip`` (0 wrong bits), ``shifter_latch_ratio`` (4.16 to 5.28),
       ``vddd_trip_rise`` (0.62 to 0.86 V against 0.98 V), ``shifter_wrong_bits_absent`` (0), in
       the ``signoff sim`` round of this change, schematic.
   * - 20
     - Self-heating could not be chosen from dissipation alone: the kit's default gave NaN at the cold
       operating point, while turning it off had stopped a tap-step transient.
     - serious
     - ``selft=0`` on every npn unit (1 to 2 uW a unit). With the kit's default the DC operating point
       at (136, 1000) solves after the NaN note, 77 uV below (slow_cold, -40 C) and 82 uV below (tt,
       27 C).
     - The operating points of startup_vddd at every corner, and copies of them with the kit's
       default. The system bench's code steps run to their end at every corner with self-heating off
       (``signoff sim``, schematic), since the dac edges behind its stops were cured in the bench.
   * - 21
     - psrr and loop judged whatever operating point they found, so a false state (Q1 and Q2 off) or an
       amplifier stage out of saturation could still print a margin or a rejection.
     - serious
     - Both decks print no figure unless the operating point's vref lies within 1.15 to 1.25 V, and
       loop also needs a DC loop gain of at least 60 dB.
     - psrr and loop at tt, slow_cold and fast_hot (``signoff run`` of a copy with the stricter step
       control, schematic): vref 1.19988, 1.20037 and 1.19395 V at each corner's temperature, DC
       loop gain 106.0, 108.1 and 99.5 dB.
   * - 22
     - Mirror headroom at 3.0 V and -40 C and the start-up sense npn's collector-emitter voltage were
       not printed, so neither the 1.0 V limit on every npn nor the mirror's saturation was shown.
     - serious
     - The psrr deck prints the source-drain voltage above saturation of every mirror and cascode
       device of the core, and the sense npn's VCE (Q1 and Q2 are diodes). Project rows
       ``mirror_headroom`` (at least 100 mV) and ``sense_vce`` (at most 1.0 V).
     - psrr at every corner (``signoff sim``, schematic): smallest headroom 435, 406 and 479 mV
       (tt, slow_cold, fast_hot, each in the output leg's mirror device), sense VCE 0.74,
       0.66 and 0.83 V.
   * - 23
     - The load that vref may take was not written down, although each nA of load moves vref by about
       0.2 mV.
     - minor
     - The README's port table states gate loads only, at most 0.5 nA in total at 125 C, and the load
       that every bench puts on vref (one nmos gate of 10 um by 2 um and 1 pF of wiring).
     - The benches' load subcircuit, which all transistor benches include.
   * - 24
     - The tap range was not centred: the default pair gave 1.21279 V at tt, so only about 81 mV of
       range lay above the untrimmed level.
     - serious
     - R4 at tap 1024 scaled by 1.200/1.21279 to 127.7 kohm, with the 160 kohm total kept (80 fixed
       segments of 1766 ohm, 67 of them in R4).
     - System bench's level search from operating points (``signoff sim``, schematic): 1.19988 V
       at tt, 1.20436 V at slow_cold and 1.19825 V at fast_hot at the default pair, 27 C. The tap margins at every corner and
       sample come from the trim bench, which is not in sign-off yet (pending list).
   * - 25
     - A transient deck printed a figure from a ramp that had stopped: settle_us is the last time
       outside the band, so startup at slow_cold, -40 C printed 2.53 us, its stop time.
     - serious
     - startup, startup_offset and startup_vddd print no figure unless the last time point of each
       transient is the end of the run, and say where the run stopped. The system bench fails on any
       ngspice error or failed measurement in its own decks, and on a transient that did not reach
       its end.
     - Those benches at every corner. In the ``signoff sim`` round of this change the system bench
       reported its stops (for example "last time point 31.5010 us" at slow_cold) and printed no
       figure.
   * - 26
     - A deck that reran a stopped transient at a stricter recipe could never give a figure, because
       signoff voids any run whose log holds an ngspice error.
     - serious
     - One step control for every run in the configuration's [spice] options, ``trtol=1
       chgtol=1e-16``, chosen from whole sign-off rounds. A stop voids its run.
     - The [spice] options line and the round recorded in the failure notes ("Stops inside one
       switching step").
   * - 27
     - A run that stopped could have closed as a fault of the sign-off tool, although the trace puts
       the trigger in the circuit (a shifter or the force line switching inside one step).
     - serious
     - A run that stops keeps its row unmet, with the run and the stop time in the pending list. No
       such reason starts with 'tool:'. The cure goes to the node that switches, and a binding case
       stands as out of reach only after three recorded attempts.
     - The pending list and the failure notes.
   * - 28
     - The system run could not fit its budget: 40 minutes at tt with trtol=1 (level search 5.1, walk
       34.9), because the level search was a transient, the 1 MHz clock was an analog source whose
       edges cost about 30 time points a microsecond, and each of 17 code events cost 515 to 575 points.
     - serious
     - The level search takes two operating points from the fixture's node sets (about 1 minute). The
       controller's clock, reset and temperature code live inside the cosimulated wrapper, and the
       clock starts at 40 us. The two intervals differ by two R0 codes. vref_v is the mean of the last
       2 us. With the stricter step control a code event still costs about 900 to 1,300 time points,
       so the two intervals now differ by one R0 code (the carry from 128 to 127), which leaves two
       walk steps. The runs take 15.6 minutes at tt, 19.1 at fast_hot and 30.0 at slow_cold (six
       home steps), under a 60-minute bound. A first cut of the 8:1 trees took 12.4, 15.2 and 25.4
       minutes, and 13.9, 16.9 and 26.1 in a later round, but is not landed: with it the adverse-offset
       start-up at slow_cold, -40 C oscillates (design failures, "8:1 tree levels, tried and not kept
       yet"). The slow_cold run took the measured sign-off to 248 CPU-minutes and was left out for a
       while; with the start-up ramps' maximum step (design failures, "Start-up ramps at the print
       step") it runs again at every corner. Its bound of 60 minutes is about twice that run, because
       three times would take the worst case of sign-off past 90 minutes.
     - The README's cost table and the system runs of ``signoff sim`` on copies with this bench.
   * - 29
     - After 20 us without vdd at slow_cold, kick and op-amp relaxed against each other, and vref
       stayed near 0.6 V.
     - serious
     - A current-limited kick into the op-amp's first stage, with separate release and re-arm
       thresholds.
     - Bench ``startup_powerdown`` at every corner.
   * - 30
     - The loop bench's current ratio had its sign reversed, so its margins were about 10 degrees
       high.
     - moderate
     - The ratio is the current into the driver over the current into the load.
     - ``tests/test_loop_formula.py``; the loop bench at every corner.
   * - 31
     - The README gave 170 to 204 kohm at vref as general, though 125 C with typical or slow
       resistors gives 244 to 261 kohm.
     - minor
     - The README says where each figure holds.
     - The psrr bench at those points, once.
