Design failures
===============

Each failure met while building the first cut, with its cause and its fix. Figures name the run and
the netlist that showed them.

R0 centred on textbook values
-----------------------------

*Seen:* the first R0 string, sized from a textbook VBE slope, put no inflection inside -40 to 125 C
on the schematic core at tt; every interval's R0 code clamped at 255.

*Cause:* VBE of npn13G2 falls by 1.42 mV/K at the leg current (npn characterisation bench,
``benches/kit/npn_unit.sp``, tt), not 2 mV/K, so the curvature term needs a larger R0.

*Fix:* a sweep of the schematic core with a plain rsil R0 placed the inflection at 40 C for 16.15 kohm.
The fixed part of R0 is now 13.39 kohm and the string adds 256 steps of 21.56 ohm, so code 128 is
16.15 kohm and the range spans about -17 % to +17 %.

Cascode bias that could not start
---------------------------------

*Seen:* with the cascode bias leg itself cascoded, the quick core deck at tt settled with every
mirror leg off, even with the start-up kick.

*Cause:* the cascode bias voltage came from a leg that needed the cascode bias to conduct, a second
zero-current state that the start-up circuit does not sense.

*Fix:* the first bias leg (``xmc1`` in the core) has no cascode, and its current sets the cascode bias
through an NMOS diode pair and a weak PMOS diode.

Current-source tail in the bench load
-------------------------------------

*Seen:* the first regulator-input load on vref, a PMOS pair with a mirror tail, made the DC operating
point fail on the whole netlist.

*Cause:* the tail mirror and the pair's own bias formed a loop of high-impedance nodes with no unique
DC solution at gmin 1e-15.

*Fix:* the bench load (``benches/load.sp``) keeps the NMOS input pair of a regulator error amplifier
(10 um / 2 um, gate on vref) and feeds it from a 250 kohm resistor tail. The gate load on vref is the
same.

Dummy transistors gave NaN
--------------------------

*Seen:* the 28 dummy npn13G2 units with every terminal on node A stopped the operating point with a
NaN from the temperature limiting function.

*Cause:* with no current, the self-heating network of the model divides by a zero power.

*Fix:* the dummies carry ``selft=0``. They carry no current, so they have no self-heating to model.

Cold operating points of the whole netlist
------------------------------------------

*Seen:* one operating point of the whole netlist (six leaf blocks, 55,695 circuit equations) takes
about 50 s of analysis and 15 s of parsing on one thread at tt (``rusage all`` in a plain ``op`` deck):
675 Newton iterations of dynamic gmin stepping at about 75 ms each. Plain Newton does not converge
from the zero start within 2000 iterations. An ``op`` after ``alter`` starts cold again. Setting
``gshunt``, ``selft=0`` on every npn, ``noopiter`` or fewer gmin steps did not shorten it. At -40 C
(slow_cold) no operating point of the whole netlist finished within 30 minutes, with or without
``gshunt=1e-12``, and inside a libngspice session one point at tt once took over 25 minutes.

*Cause:* not found yet. The 4094 switches of the tap tree and the 2645 rsil units dominate the
equation count.

*Fix:* not yet. A trim run of about 200 such points costs about three hours, which is why the trim
rows stand in the pending list. Continuation inside one ``dc`` sweep repeats a returned-to pair within
2 nV and makes tap-code steps cheap, but R0-code steps restart gmin stepping.

R0-code steps inside one DC sweep
---------------------------------

*Seen:* a ``dc`` sweep that moved the R0 code bits by B-sources from one code to the next in four
steps fell into the transient operating point, and with sixteen steps it restarted gmin stepping at
about half of the R0-code changes.

*Cause:* the level shifter latches flip inside one sweep step, and the R0 tree is inside the core
loop, so the old solution is no start for the new one.

*Fix:* none in DC. R0-code changes are made with real edges in transients (system bench) or from a
cold operating point.

Self-heating turned off in the conducting npn units
---------------------------------------------------

*Seen:* with ``selft=0`` on Q1, Q2 and the start-up sense unit, a tap-code step in a transient at tt
and 27 C stopped 40 ns after the edge with 'timestep too small' in the sense unit, with 20 ns and with
100 ns edges. With the kit's default self-heating the same deck passed the step.

*Cause:* not found. With ``selft=0`` the model's thermal resistance is zero while its thermal node
stays in the circuit.

*Fix:* only the 28 dummy units, which carry no current, keep ``selft=0``.

Supply-ramp transient at 125 C
------------------------------

*Seen:* the start-up bench at tt and 125 C stops at 5.2 us of the 10 us ramp (vdd 1.71 V, vddd
0.62 V) with 'timestep too small', on node A's cascode node or on an npn. At 27 C the same ramp
passes. Gear with reltol 1e-4, ``maxord=1``, ``itl4=100``, ``gmin=1e-10``, ``rshunt=1e12`` and a
20 ns step limit all stopped at the same time.

*Cause:* a level shifter switching inside one time step (traced later, see "Stops inside one
switching step"). The detector of every level shifter tripped near vddd = 0.6 V at the same moment.

*Fix:* 2 fF of estimated wiring is now on every inner node of the level shifter, the core mirror, the
op-amp and the start-up. The 125 C ramp is still open and stands in the pending list.

CI runs past their 120 minutes
------------------------------

*Seen:* three CI runs of the netlist work (on top of commit e341a79) did not end within CI's 120
minutes, so none of that work landed. The last of them, on a clean clone of commit aea1ebb, took
136.8 minutes and 1,010 CPU-minutes on 8 cores. On commit 8f1ce2c the CI run took 64.5 minutes, and
nine of its bench runs (every -40 C run and the slow_cold psrr and loop runs) ended only at
sign-off's default bound of 30 minutes a run.

*Cause:* every bench but system kept that default bound, and system had 90 minutes, so the 25 bench
runs could take 930 CPU-minutes (116 minutes on 8 cores), and a run that hung cost its whole bound.
The decks solved without KLU, and the psrr deck asked for reltol 1e-6, vntol 1e-9 and abstol 1e-15:
5.3 minutes at tt without KLU, 1.5 minutes with KLU and the default tolerances, the same psrr_dc,
psrr_10k and rout to every printed digit. With KLU and the tight tolerances its operating point
failed.

*Fix:* ``method=gear klu`` in the configuration's [spice] options, so every run solves with KLU, the
psrr deck at ngspice's default tolerances, and a ``minutes`` bound on every bench near three times
its slowest measured run. The worst case, every run reaching its bound, is now far inside 90 minutes
on 8 cores (README cost table). Work lands in steps, each with a green CI run.

startup_vddd figures lost after the last transient
--------------------------------------------------

*Seen:* once its runs solved with KLU, the startup_vddd bench at tt and fast_hot ran both ramps to
their end and still gave no figure: "vector absent_final_v is not available" (`signoff sim`, tt).

*Cause:* the deck printed the DC final value, a vector of the operating point's plot, after the
transient had made its own plot current.

*Fix:* each final value is printed right after its operating point. The rows then read 64.8 and
19.2 us at tt and 65.1 and 27.5 us at fast_hot.

Shifter repair that stopped the late-vddd ramps
-----------------------------------------------

*Seen:* a first cut of the shifter repair (one vddd detector against a fixed current for all nineteen
shifters, a cross-coupled pmos of 8 um so that the pull-downs win by 4.2 to 5.2 times at the
detector's rising trip, 20 fF on the latch and buffer nodes, and force acting on the output stages
only) met its own shifter rows at every corner: no wrong bit, rising trip 0.62 to 0.86 V. With it
the whole-netlist operating point of the loop bench failed at slow_cold and fast_hot with the
kit's default npn self-heating ('temperature limiting function received NaN'). With ``selft=0`` on
Q1, Q2 and the start-up sense unit, or on Q1 alone, or on the sense unit alone, it solved, and
the loop bench's margins there were as before. With all three off, the 125 C start-up ramps at tt and
fast_hot ran to their end, but every vddd-late ramp stopped with 'timestep too small' at 55.6 to
57.9 us, just as the detector released the shifters, at every corner. At tt it stopped at the same
moment with each of the three single choices. The old per-shifter detectors give 64.8 us at tt and
65.1 us at fast_hot (``signoff sim`` and copies of its decks, schematic).

*Cause:* the detector's own snap, not the release of the shifters (next note).

*Fix:* a filter capacitor on each node of the detector's hysteresis loop (next note).

Detector snap that stopped the late-vddd ramps
----------------------------------------------

*Seen:* with the shared vddd detector, the late-vddd ramp at tt stopped at 56.80 us with 'timestep
too small' (time step 6e-20 s, a core npn named). Saved waveforms showed no shifter, tree or core
node moving at that point: vddd was at 0.816 V, det was falling through 1.6 V and ok had just left
0 V, so the detector's hysteresis loop was starting to snap, with only 2 fF of wiring and small gate
caps on its nodes. Copies of the deck stopped at the same moment with Sparse 1.3 instead of KLU, with
``abstol=1e-10``, ``pivrel=0.1``, ``itl4=100``, ``gmin=1e-10``, ``rshunt=1e12``, and with the kit's
default self-heating; with ngspice's default reltol the ramp stopped at 1.9 us. The detector and the
nineteen shifters alone (no core or strings) ran the same ramp through in 14 s.

*Cause:* a regenerative loop with femtofarad nodes snaps in well under a nanosecond; inside the whole
netlist, Newton found no solution for such a step at any step size. The later trace (see "Stops inside one
switching step") explains the difference: the diverged iterate reaches the tree and the strings,
which the small deck does not have.

*Fix:* 54 fF cmim on det, hys and ok. A copy of the deck with 50 fF on those three nodes ran through
62 us at tt (253 s): the loop snapped in about 20 ns at vddd = 0.845 V, every shifter took its bit,
and vref moved from the default pair's 1.2128 V towards the programmed pair's value. The caps also
keep a short vddd glitch from tripping the detector.

Release during the supply ramp
------------------------------

*Seen:* with the shared detector and its filter, the start-up ramps (vdd and vddd together in 10 us)
still stopped with 'timestep too small' in 7 of 12 runs (``signoff sim`` of startup and
startup_offset at tt, slow_cold and fast_hot, schematic): startup at tt (-40 C at 6.42 us, 125 C at
4.31 us) and fast_hot (-40 C, 5.37 us); startup_offset at 125 C at every corner (4.31, 5.66 and
3.21 us) and at slow_cold, -40 C (7.66 us). Saved waveforms of three of them showed each stop while
force was falling (vdd 1.42 to 2.12 V at that moment), just as the shifters' release inverters began
to switch; nothing else moved fast. On copies of the tt, 125 C ramp (to 8 us, about 80 s each):
force from an ideal source (a 40 ns or 1 us fall at the same moment, or held high) passed; the
detector driving an ideal buffer that drives force still stopped; 1 pF on force passed there but not
at tt, -40 C, fast_hot, -40 C or slow_cold, 125 C (offset); 20 fF on the start-up's four inner nodes
passed there, each of those nodes alone did not, and on six other stopped ramps the four passed two
(to 15 us) and stopped four; trap integration, and a copy of the kit's MOS
models with induced gate noise off, stopped at the same moment. ``cshunt=10f`` (10 fF from every
node to ground) let five of six of these ramps run on, but it stopped one that passes without it
(startup_offset at tt, -40 C, at 6.41 us), it is about 500 pF spread over some 55,000 nodes, most of
them inside the strings, and it slowed the settling that the rows judge: 63.6 against 27.5 us at
fast_hot, 125 C, and 91.3 against 41.1 us at slow_cold, 125 C.

*Cause:* the release inverters and the shifters switch inside one time step, and the solver cannot
recover from the diverged iterate (see "Stops inside one switching step"). Newton then fails at every
step size, which is why no single node capacitance cured it.

*Fix:* none yet; cshunt was not kept, because it changes the figures it would make possible. The
late-vddd ramps, which release at the full vdd, pass at every corner, and copies of the startup ramp
whose vddd rose from 7.5 to 9 us, so that the release came at vdd of about 2.7 to 2.8 V while vdd
was still rising, ran through 14 us at tt (-40 and 125 C) and fast_hot (-40 C), three ramps that
stop when vddd rises with vdd. So a release held back until vdd is nearly up is the next repair to
try. A first cut of such a gate (vddd's pull-down in series with an nmos driven from vdd through two
pmos diodes and a long nmos sink, tested alone in a vdd sweep with vddd at 1.08 V) released at vdd
of 1.39 V (slow_cold, 125 C) to 2.30 V (slow_cold, -40 C): too wide for the 3.0 V minimum and too
low when hot, so it was not put in the netlist. The stopped runs stand in the pending list with
their stop times.

Two later tries, each a ``signoff sim`` round of startup and startup_offset at the three corners and
both temperature ends (12 runs, schematic):

- vddd delayed in the decks to rise from 7.5 to 9 us (a bench change only, to see what a late
  release gives): all 12 ramps ran to their end, settling in 19.7 to 41.0 us (startup) and 21.4 to
  39.2 us (startup_offset).
- The same late release built into the detector, as a delay of several microseconds (a long pmos
  charging 1 pF) between its trip and the force line: the operating point failed at 6 of the 12 runs,
  and 5 of the 6 ramps whose operating point solved stopped at 12.3 to 18.1 us, after vdd had reached
  its final value, while the late-vddd ramps of startup_vddd, which release at full vdd, run through.
  The shifter rows stayed met. On the detector and shifters alone, the release on that ramp came at
  12.4 to 18.2 us, so the stops match the release. With a conductance from every detector node to
  vss standing in for gmin stepping, force stayed asserted down to 3e-7 S (against 1e-5 S without
  the delay), because only the 0.25 uA pmos drives the delay node, so the shifters flip late in the
  stepping, as with the vdd detector. On a 1 ms ramp the fixed delay released at vdd 1.3 to 2.1 V.
  The delay was not kept.

So a late release alone is not the cure, and small changes to the detector move operating-point and
ramp failures between corners. Centring R4 (72 fixed segments of the tap string became 80 shorter
ones) moved them too: startup now runs to its end at tt at both ends and stops at slow_cold at both
ends, where it passed before. The whole-netlist solve is fragile in a way that we have not found
(see also "Code steps in the whole netlist").

Code steps in the whole netlist
-------------------------------

*Seen:* the system bench's level search stops with 'timestep too small' a few ns after its first
tap-code step at tt (``signoff sim``, schematic), and at fast_hot after the R0-code step. A copy
that ramps from zero with uic and steps tap bit 7 at 20 us (1024 to 1152, 20 ns edge through
2 kohm) reproduces it in about 4 minutes: the last accepted point is at 20.006 us, when only the
shifter's 1.2 V input inverter has begun to move (its input at 0.36 V), and Newton then fails at
every step size down to 1e-20 s. With a 200 ns edge it stops at 20.084 us (input at 0.5 V). On
copies of that deck:

- stopped: a tap string of ideal resistors with the real switch tree, 2 fF on each of the tree's
  2046 inner nodes, ``itl4=200``, ``gmin=1e-10``, ``rshunt=1e10``, Sparse instead of KLU, and a copy
  of the kit's PSP model whose induced-gate-noise node has its conductance held between 1e-12 and
  1 S;
- passed: the tap string replaced by its two resistances with 1.3 pF on each code line (39 s),
  the stepped shifter's outputs taken off the tree, a dummy breakpoint at 20 us with no code step,
  and ``cshunt=1f`` (1 fF from every node to ground). In the full system bench, ``cshunt=1f`` let the
  tap step pass but stopped 6 ns after the R0-code step at 70 us.

*Cause:* the stepped shifter switches inside one time step, and its diverged iterate is carried by
a tree gate line into the tree and the strings (see "Stops inside one switching step"). That is why
the stop needs the switch tree on the shifter's outputs.

*Fix:* none yet. cshunt was not kept (it only moved the stop to the next step). system_typical,
system and supply_current stand in the pending list.

vdd detector that broke the operating point
-------------------------------------------

*Seen:* a first repair for the release during the supply ramp held the release until a vdd detector
(a bandgap comparator of one npn13G2 against eight on a rhigh divider, with hysteresis) saw vdd
above about 2.7 V. Alone it tripped at 2.665 to 2.701 V at every corner and temperature end, and
the shifter rows stayed met. In the whole netlist the operating point at full supply failed in gmin
and source stepping at three of six startup runs and four of four startup_offset runs that had
started (``signoff sim``, schematic), and one ramp stopped at 3.21 us, before any release (startup,
fast_hot, 125 C). A nodeset inside the detector cured one corner only. Its review found a 137 mV
sigma of the rising trip under mismatch (slow_cold, -40 C, 160 seeds), so that about one part in
a thousand would never release at 3.0 V, and a false release after a fast brown-out.

*Cause:* the comparator resolves late in gmin stepping and then flips all nineteen shifters, and its
offset comes mostly from the small nmos turnaround and the single npn.

*Fix:* the detector was not kept, and the release is delayed instead (see "Release during the
supply ramp"). A later vdd detector needs a single DC solution and a smaller offset.

Stops inside one switching step
-------------------------------

*Seen:* on the landed options (``method=gear klu``), 7 of the 12 start-up ramps and every code step of
the system bench stopped with 'timestep too small', each at a different time, and every change to the
netlist moved which runs stopped. The device that the message names (a core npn, the sense npn or
node na of the core) was never the cause. The same slow_cold, -40 C ramp stopped at 2.53 us when run to
120 us and ran through 2.53 us when run to 4 us, so a stop depends on the exact step sequence.

*Cause:* traced on copies of the whole netlist with a diagnostic build of the same ngspice release
(45.2). The first failing step is always a level shifter, or the detector's force line, switching
inside one time step. The PSP devices come through OSDI with no Newton voltage limiting, so the
shifter's iterates overshoot past the rails (inb from 1.19 to -1.46 V at the second iteration, tree
line ts7b at -18 V at the eighth). A tree gate line carries the overshoot into the tree and the
strings, which run away (10^9 V, jmax warnings from the rsil units, then a singular matrix). ngspice
retries each smaller step from that diverged iterate rather than from the last accepted point, so no
cut recovers; with the last accepted solution copied back before each retry, the first retry
converged in 3 iterations on both reproducers (a tap bit 7 step at tt, and the slow_cold, -40 C ramp).
Sign-off runs the installed ngspice, so the cure has to come from the step control and the circuit.

*Fix:* a stricter truncation-error control in the configuration's [spice] options, ``trtol=1
chgtol=1e-16``, which keeps the steps small where nodes start to move. It lowers the odds of a stop at
each switching event and is no guarantee. The attempts, each a whole sign-off round unless stated:

- ``trtol=1`` alone (a copy of commit e14c624): 10 of 12 start-up ramps to their end; startup at tt,
  -40 C then stopped at 3.48 us, where it had passed.
- ``chgtol=1e-16`` alone (the same copy): all six startup ramps, five of six startup_offset ramps; the
  system bench's level search (then a transient) stopped at its tap step at tt and slow_cold.
- both together (the same copy): every start-up ramp, startup_vddd and level search through its
  code steps; startup_offset at fast_hot, -40 C lost the operating point of its final value.
- both together on this netlist (``signoff run`` of a copy, with the system bench left out and
  other runs of ours sharing the cores): all six startup ramps (19.7 to 40.7 us), all three
  startup_vddd runs with both cases (64.1 to 64.5 us late, 17.8 to 27.5 us absent), five of six
  startup_offset ramps (21.6 to 38.9 us); psrr, loop and shifter figures unchanged to every printed
  digit; 14 of 28 items passed. The fast_hot, -40 C operating point of startup_offset was then cured
  by node sets that follow the temperature (next note).

The system bench's code steps are not cured by it. At slow_cold with both settings, the walk stopped
1 ns after its first code edge (31.5 us) with the controller's 1 ns output edges, and also with
``trtol=1`` alone; with 20 ns output edges it ran through three code events to 50 us, but each event
then cost about 1,300 time points (18 minutes for 50 us on a loaded machine), and a slower edge ahead
of the code buffers is no cure at the switching node, so it was not kept. The stops of the code steps
had a cause of their own in the bench (see "Controller edges inside one time step").

Operating point of the adverse-offset deck at fast_hot, -40 C
--------------------------------------------------------------

*Seen:* in every round with the stricter step control, startup_offset at ff, 3.6 V and -40 C found no
operating point for its final value: dynamic and true gmin stepping and source stepping failed, the
transient fallback stopped, and the node voltages were NaN after singular-matrix warnings on rsil
nodes of R2 and the tap string.

*Cause:* the deck's node sets (A at 0.65 V, Q2's node at 0.6 V) are the 27 C working point. At -40 C
the working point is A = 0.747 V and Q2's node 0.705 V, so the first Newton iterate started about 100 mV
below it and diverged.

*Fix:* the node sets follow VBE at -1.4 mV/K from their 27 C values (``$temp`` in the deck's control
section). A copy of the failing operating point then solved at 1.10511 V, the same value as with no
node set at all.

Default pair missing at the start of the system ramp
----------------------------------------------------

*Seen:* with the controller's clock moved into the cosimulated wrapper and started after the supply
ramp, the system transient stopped 1 ns after the first clock edge (40.5 us at tt and fast_hot, with
the controller still in reset), on the R0 bit 7 shifter's latch (``signoff sim``, schematic).

*Cause:* the wrapper declared reset low from time 0, so the controller's asynchronous reset never saw
a falling edge, and its code outputs stayed unknown until the first clock edge. d_cosim presents
its outputs as zero until then, so the macro ramped up at the pair (0, 0), and the first clock
edge flipped R0 bit 7 and tap bit 10 at once. The earlier bench, whose clock ran from 0.5 us, had
the same fault for its first 0.5 us.

*Fix:* reset starts high and falls at time 0, and the wrapper has an event at 1 ns, so d_cosim carries
the default pair (128, 1024) to the macro from the start of the ramp. A short deck of the wrapper
alone reads (128, 1024) at 1 us.

Controller edges inside one time step
-------------------------------------

*Seen:* every system run stopped with 'timestep too small' 1 ns after a clock edge that changed the
presented pair (59.501 us at fast_hot and slow_cold, the first home step, and 115.501 us at tt, R0 code
128 to 127), on "node tc1" or a similar code pin. The same deck with the code steps from PWL sources
ran every step through (eight steps at slow_cold, 1 ns edges, including the carries 128 to 127 and
1023 to 1024, from its operating point).

*Cause:* the accepted points before the stop were 59.5003 and 59.501 us, and the dac output was still
at zero at 59.501 us, where its 1 ns ramp starts. The clock edge lives inside the cosimulation, so
the analog solver first learns of it after it has stepped past it, and d_cosim posts the output 1 ns
later. The solver lands on the ramp start as an event, but its next step is bounded only by the
ramp's end, where after a PWL corner it would have been cut to a tenth of the ramp (our reading of
ngspice's transient loop). So the whole edge, the bench's code buffers and the shifter switched inside
one step, and the diverged iterate could not be recovered (see "Stops inside one switching step").

*Fix:* a 10 ns RC (5 kohm, 2 pF) ahead of each of the bench's code buffers, which lets the step
control follow the edge. The attempts, each a ``signoff sim`` run of the system bench on a copy of
commit 84d143b (binary trees, schematic):

- the shifter outputs through 10 kohm of rppd to their tree lines (fast_hot and tt): the same stops,
  at 59.501 and 115.501 us;
- 2, 5 and 100 fF on the code buffer's inner node, output and pin (fast_hot and tt): the same stops;
- a 0.1 us maximum step for the whole transient (fast_hot): the same stop;
- 10 ns dac edges (fast_hot): ran to its end, vref_v 1.200022 V;
- the controller's outputs replayed as PWL sources from a deck of the controller alone (fast_hot):
  the walk ran to its end;
- the 10 ns RC (tt and fast_hot): both ran to their end, vref_v 1.19995 V and 1.200023 V, idd_ua
  49.885 uA at tt.

The RC stays in the bench and the shifters keep their outputs. Each code step still costs about
1,300 time points, nearly all of them within 40 ns of the edge (see "8:1 tree levels, tried and not
kept yet").

Start-up ramps at the print step
--------------------------------

*Seen:* every start-up ramp took 3,600 to 4,800 time points (6,000 for a late-vddd ramp), 8 to 12
minutes a run, although vref rests from about 41 us on (CI sign-off run of commit 05892a0, schematic).

*Cause:* the decks gave no maximum step, and ngspice then takes none longer than the print step of
50 ns, so each 120 us ramp paid at least 2,400 points, most of them after vref had settled.

*Fix:* ``tran 50n 120u 0 500n uic`` (170 us for the late-vddd ramp): steps up to 0.5 us where nothing
moves, the stricter step control unchanged where something does. The settling figure is now the first
time point after the last one outside the band, so it can only err late. In ``signoff sim`` runs
of the three benches at every corner on a copy (schematic, binary trees), every ramp ran to its end
and met its row, with settling times within 0.5 us of the earlier ones; a ramp took 1,583 to 2,858
points where it had taken 3,588 to 4,844 (startup at slow_cold, -40 C: 2,858 points and 25.41 us
against 4,844 and 25.81 us; the late-vddd ramp at slow_cold 3,238 against 6,025).

8:1 tree levels, tried and not kept yet
---------------------------------------

*Seen:* a first cut of the plan's 8:1 trees (both strings in 8:1 and 4:1 levels behind one-hot
sg13_hv decoders, 2,632 switches and 368 decoder devices instead of 4,604 switches) cut the whole
netlist from 55,960 to 42,944 equations, and a time point of the system transient from about 0.156
to 0.117 s. In a ``signoff run`` of a copy, every startup ramp, five of six startup_offset ramps, all
startup_vddd cases and the shifter rows ran to their end and met their rows, rout fell to 135 to 166
kohm, and the system walk at tt and fast_hot ran to its end (vref_v 1.199962 and 1.200024 V, peak
excursion 1158 and 1792 uV against 3.8 to 4.2 mV on the binary trees). But startup_offset at
slow_cold, -40 C had not finished after its 25-minute bound (10.3 minutes on the binary trees), the
level search at slow_cold failed (next note), and a code event cost about 1,000 to 2,000 time points
instead of about 1,300, so a system run cost about as much as on the binary trees.

*Cause:* traced on 2026-12-25 with the same cut on the present main (bench changes of "Start-up
ramps at the print step" included): in a ``signoff run`` of that copy, startup_offset at slow_cold,
-40 C again had not finished after 25 minutes, while the 29 other runs met their rows (startup 19.0
to 33.5 us, startup_offset 19.5 to 31.5 us, startup_vddd late 62.9 to 63.4 us, absent 19.3 to 25.2
us; system 1.199964, 1.200010 and 1.200025 V at tt, slow_cold and fast_hot, with peak excursions of
1176, 833 and 1804 uV, in 13.9, 26.1 and 16.9 minutes; 153 CPU-minutes of runs that finished). A
copy of that deck, run to 22 us with the core and start-up nodes saved (10,663 time points, 19
minutes), shows a relaxation oscillation in place of a start: the kick pulls pg down, the core jumps
up (node a to 0.6 to 0.8 V), the sense copy of Q2 passes its release current at once, the kick
ends, and the op-amp, whose output sat near 2.1 V while the core was off, holds pg there (about 0.25
V above its working value) while the core decays over about 0.7 us back to a = 0.15 to 0.2 V; then
the kick comes again. The period is about 1 us and it runs on past 22 us, with steps of about 2 ns
throughout, which is why the run cannot end. On the binary trees the same case starts and settles
(24.3 us in the CI run of commit 8b9155b). So the release comes on a transient of the kick, before the op-amp has left the state
that the 8 mV offset and the off core hold it in, and the trees only change how close that is.

Two copies of the deck ran to 30 us and started cleanly, with vref settling towards its final value
of 1.1087 V (about 4.9 minutes each): three devices instead of six in the start-up's always-on
pull-down (about twice the release current), and 200 fF from the op-amp's tap input to ground (a
probe of the loop's timing, not a repair). A copy with four devices still
oscillated at 30 us (18,860 time points, 35 minutes). So did a copy whose kick falls slowly after the
release (its inverter's nmos at 0.3 um by 20 um, 50 fF on the kick node; 11,828 points, 20
minutes). In that copy the sense stayed released (run at 2.1 to 2.95 V) while the core had decayed to
a = 0.12 to 0.25 V, so the kick did not come again for several microseconds. The suspect is the
sense mirror's gate node: it must rise to turn the 16 um by 4 um pmos off, and only the diode's
small current pulls it up. Its voltage was not saved.

*Fix:* not yet. The binary trees stay. The start-up has since been rebuilt around the same cycle
(next-but-one note, "Relaxation after a power-down"), and the 8:1 trees have not been run with it.

Second level-search point on the 8:1 trees
------------------------------------------

*Seen:* on the 8:1 trees (previous note), the system bench's level search at slow_cold solved its first
operating point (1.20436 V at the default pair, as on the binary trees) and then failed the second,
taken in the same deck after the R0 code sources were altered to 126: the op ended with NaN on every
code pin (``signoff sim``, schematic). A deck of its own for the second pair, from the fixture's node
sets, failed the same way in a sign-off round of a copy.

*Cause:* not traced. Both failures are cold operating points of a pair other than the default, which
start with every code line at its new value.

*Fix:* the R0 bits that differ between the two pairs follow one swept source, and one ``dc`` command
takes the default pair from the node sets and then the second pair as one code step from it. The
bench keeps this on the binary trees too. On the 8:1 netlist, with R0 code 126, this gave 1.20436, 1.19988 and 1.19825 V at the default pair (slow_cold, tt, fast_hot)
and 1.20590, 1.20145 and 1.19986 V at R0 code 126, in about 50 s a deck.

Relaxation after a power-down
-----------------------------

*Seen:* with vdd cut from the working state to 0 V in 1 us, held off for 20 us and ramped back in
10 us (vddd held, the reset pair on the pins), vref did not come back at slow_cold. The
startup_powerdown deck on a copy of commit e733a5c had not ended after 32 minutes at slow_cold,
where the mended circuit's run takes 9 (``signoff sim``, schematic), and the same power-down
after a 10 us ramp from zero had not ended after 94 minutes. On the core-loop copy described
below, the old start-up kicked 22 times between 90 and 110 us, once every 0.89 us, while vref stayed
between 0.58 and 0.67 V. Every start-up bench had ramped from the all-zero state only, where the
same circuit happened to start.

*Cause:* the kick was a switch that sank 35 to 70 uA from the mirror gates, against the op-amp's
output stage. Each kick drove the core far past its working current, the sense released at once,
and the op-amp, still driving the mirror off, let the core decay below the release current within
a microsecond, so the kick came back. A kick on the mirror gates limited to about 2 uA, with
separate release and re-arm thresholds, still relaxed for 12 us before it escaped (ss, 125 C,
3.6 V, 100 ns supply rise, 8 mV of adverse offset). Its waveforms show why: each time the kick
pulled the gates down, the Miller capacitor dragged the op-amp's first-stage output from 0.42 V to
near 0 V, so at every release the op-amp drove the mirror off again. That was seen on a core-loop
copy (core, op-amp, start-up, the R0 string with its eight shifters and detector, the output
string as rsil resistors, the bench load), about 2 minutes a run.

*Fix:* the kick feeds a limited current (0.8 to 2.4 uA) into the op-amp's first-stage output, so
the op-amp's own output stage pulls the mirror gates down and its Miller capacitor carries the state
across the release. The sense now has two pull-downs. While the kick is on both act, and it stops
once Q2 carries 26 to 57 % of its working current; after that it returns only below 5 to 11 %, where
the core is off. The sense mirror's output pmos is 4 um by 1 um instead of 16 um by 4 um, so pa
follows the core down faster. On the core-loop copy, 28 runs started and then restarted after the
power-down: every corner at -40 and 125 C with +8 mV, -8 mV, +8 mV and 200 fF on the op-amp's tap
input, and +8 mV with a 100 ns rise, and the power-down alone at slow_cold and fast_hot. Each start
took at most one kick, apart from a 10 ns blip inside one 100 ns rise.

On the whole netlist (``signoff sim``, schematic) the power-down restart settles in 24.1 us (tt),
25.4 us (slow_cold) and 29.5 us (fast_hot), and a copy of the startup deck with vdd and vddd rising
in 100 ns at the reset pair (ss, 125 C, wcs) settles in 42.0 us at 3.0 V and 39.1 us at 3.6 V. Every
other start-up, loop and system figure stayed within 0.6 us, 0.1 degree and 50 uV of its earlier
value, and the supply current at tt fell by 0.14 uA. DC PSRR at fast_hot fell from 88.9 to 88.4 dB.
The only new device on a node of the core loop is the kick pmos on the first-stage output, whose
drain leaks 2 to 5 pA at 125 C, about 3 pA more per volt of supply at fast_hot; the shift was not
traced further.
