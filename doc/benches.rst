Benches
=======

The benches are plain ngspice decks in ``benches/``, one for each bench of the
specification. signoff runs them on the extracted rectifier3 at tt, ss_cold and
ff_hot, and runs dc over the 8 mismatch samples at tt. The sizing loop will run
the same decks, so drive, load, precharge and windows are parameters at the top
of each deck.

Full drive is two ideal 900 MHz sinusoids in antiphase on rfp and rfn, each
300 mV peak against vss. Half drive is the same with 150 mV peak each. The load
is 100 kOhm from out to vss. Every transient fixes its maximum step at 50 ps,
because ngspice's own step choice of about 12 points a cycle read PCE 9 points
high in a run of the design review. Windows are counted in whole RF cycles.

.. list-table::
   :header-rows: 1
   :widths: 10 30 60

   * - deck
     - rows
     - figures it prints
   * - dc.sp
     - dc_output, pce, dc_output_mismatch, and the settling rows of
       signoff/rectifier.toml
     - vout (V), pce (%), pin (uW), rin (kOhm) and cin (fF) at 900 MHz,
       gain1 to gain3, o1 and o2 (V), iout (uA), vout_change, o1_change and
       o2_change (mV), pce_change (points), vout_settling, o1_settling and
       o2_settling (% of the goal), cycles_run
   * - half.sp
     - pce_half (stretch)
     - vout, pce, pin, o1, o2, vout_change, o1_change, o2_change, pce_change
   * - leak.sp
     - discharge
     - idis, idis_least and idis_found (nA), ab_min and ab_max (V)
   * - rise.sp
     - rise
     - level (V), level_change (mV), t90 (us)

dc
--

The dc deck starts from a fixed precharge below the 1.0 V limit, with out at
0.8 V and o1 and o2 at a third and two thirds of it. Switches hold these
voltages for the first 2 ns and then open. The precharge never comes from a
predicted output. Started from below, a run that has not quite settled can only
read low.

The run lasts 990 cycles. vout, o1, o2 and PCE come from the last window of
60 cycles, and vout_change, o1_change, o2_change and pce_change are their moves
since the window before. A run has settled when each of vout, o1 and o2 moved
by at most 2 mV and 0.5 % of its value, and PCE by at most 0.5 points. The
deck checks this itself, and when its first run has not settled it runs once
more from the same start for 2970 cycles and prints that run, whether it
settled or not. cycles_run says which. vout_settling, o1_settling and
o2_settling give each node's move as a share of its goal, and the settling
rows of signoff/rectifier.toml hold them and pce_change within their goals at
every corner and on the mismatch samples. The sampler, the sizing loop and
``alevolt evaluate`` use the same rule (alevolt/sample.py). PCE is the mean
power into the load over the mean power that both sources deliver in the same
window.

The input impedance is that of the differential port. We take the in-phase and
quadrature parts of the fundamental of the differential drive current over the
last window and give them as a parallel R and C. gain1 to gain3 are the mean
voltages that each stage adds.

With ``hold_on = 1`` a switch holds out at ``hold`` volts and iout is the
current that the cell delivers there. The second simulation of t90 uses this
to draw the load line. With ``raw = 1`` the deck writes its waveform for the
PCE check.

half
----

The half deck is the dc deck at 150 mV peak. Its ideal unloaded ceiling is
0.9 V and its loaded output lies well below the 0.8 V precharge of dc, so it
starts instead from all nodes at 0 V and can only read low. At half drive the switches see at most
0.3 V between gate and source, so the output climbs very slowly. In the signoff
run of doc/results.rst the tt run ends at 32 mV and still rising, and the
stretch row reads low.

leak
----

The leak deck runs the rectifier at full drive from the dc precharge for 450
cycles and stops the drive where the sinusoid crosses zero. A switch then
removes the load and another holds out at vdd. One microsecond later, the deck
reads the difference between a and b of each stage.

With the drive off, each stage is a latch supplied by its own stage voltage,
and its symmetric point leaks one to two orders of magnitude more than the
latched state. After the drive stops, a and b of every stage sit near that
point and regenerate over several microseconds. Meanwhile the current from out
peaks at 247 nA about 6 us after the switch-off at tt, far above the latched
operating point's 1.49 nA (the drive-off hold in doc/results.rst). A
transient at 50 ps cannot follow this to its end, so the deck finishes the
latched state with operating points, with the drive off and out at vdd.

The direction of the weakest stage is read from a few millivolts, and the
operating point also depends on where o1 and o2 start. So the deck runs an
operating point from each of the eight latch directions, once with o1 and o2
at their values at the end of the transient and once at a third and two
thirds of vdd. The starts reach ``alterparam`` at full precision, as whole
steps of 10 uV and the fraction of a step, because a value passed on as text
keeps six digits and the point that Newton finds can change in the seventh.
idis_found is the point in the directions and from the o1 and o2 that the
transient found. ab_min and ab_max tell how clearly the weakest and the
strongest stage had chosen their direction.

Newton can also land on a saddle, where all three stages sit at their
symmetric point. On mismatch samples such a point drew about 647 nA at ff_hot
and 130 nA at tt, while the cell passes through it within a few microseconds
(doc/results.rst). So the deck counts a point only when it rests. From the
point of greatest current down, it runs a drive-off transient of 20 us from
the point's start, with the drive terminals stepped 1 mV apart after 1 ns.
The point rests when every latch node ends within 50 mV of the operating point
and the current within 25 % of it. A point that does not rest is solved again
from where its transient ended and tested again, up to four times. idis is the
largest current of the 16 points once the greatest of them rests, and
idis_least the smallest. rest_tests counts the transients and rest_moves the
points that moved.

The bounds lie between two kinds of motion. A saddle's stages reach the rails
within a few microseconds, and in our runs its transient moved a node by about
225 mV and took the current down by more than 99 %. At ff_hot, stages 1 and 2
of most points sit near balance and regenerate over hundreds of microseconds.
In 20 us they moved a node by 8.7 mV at most and the current by 2.9 %. The deck
counts such a slow point as resting. Its current lies above the settled
current of the drive-off hold at both corners (doc/results.rst).

Each operating point starts with no earlier plot left, so one that fails
leaves no current behind. If any of the 16 gives none, or the greatest point
does not rest within four transients, the deck prints no idis and the row
fails.

rise
----

The rise deck runs two transients at the same corner and sample. The first,
the level run, has no 100 pF and finds the steady output. It starts above any
steady output the cell can reach, with out at 1.8 V and o1 and o2 in
proportion, so that an unsettled level reads high and t90 long. If the level
moves by more than 2 mV between its last two windows of 60 cycles, the deck
prints no t90 and the row fails.

After a ``reset`` the deck switches in 100 pF in parallel with the 100 kOhm,
starts from all nodes at 0 V and stops at 90 % of the level or at 60 us. A run
that never crosses prints no t90.

Second simulations
------------------

``make check-benches`` compares the figures whose arithmetic is ours with an
independent calculation, after ``signoff run``. It runs on the netlist that
signoff extracted in that run, and first checks that the run judged the views
of designs/rectifier3.toml now in build/ and that every figure it needs is in
the run's values.csv, so that it never simulates for a run it must refuse.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - figure
     - second simulation
     - bound
   * - dc.pce, dc.vout
     - the dc deck at tt, 240 cycles, at a 10 ps maximum step
     - 1 point, 2 mV
   * - dc.pce
     - PCE from the raw waveform of the same run, with the load power from
       v(out) and the resistor's own current
     - 1 point
   * - rise.t90
     - quasi-static integration of C dV/dt = I(V) - V/R at ss_cold, with
       I(V) from the dc deck at three held outputs
     - 10 %
   * - leak.idis
     - the drive-off hold at tt and ff_hot, 27 C, whose settled current is
       compared with the leak deck's operating point from the hold's end
       state, and must not exceed idis
     - a factor of 2, and idis at least the settled current

Each check has planted copies of the benches in tests/faults, which the slow
tests in tests/test_bench_faults.py apply to a copy. The planted copies of the
dc and rise decks only ask whether our check catches them, so they run on the
estimate netlist of the signed-off point, which simulates faster than Magic's
per-finger netlist (doc/results.rst, CI time), beside a run of the sound deck
on the same netlist that the check must pass. The leak deck's planted copies need Magic's netlist,
because they are compared with the hold on it or find a saddle of its own
mismatch samples. The step check cannot see
a wrong sign of the source power, because both of its runs share it. That case
stays in as an expected failure. A planted copy of the leak deck whose
operating points start without their nodeset finds the metastable state and
must fail the hold comparison. One more planted copy skips the leak deck's
operating points, and the deck must then print no idis. Two more run on
mismatch samples. A copy that skips the resting test must read over 100 nA on
a sample that still solves a saddle, and a copy that rounds the starts to six
digits must still read below 100 nA on the first sample that failed, because
its resting test then takes over.

The drive-off hold
------------------

The hold runs the leak deck's drive phase as the deck has it, up to the
switch-off, and writes every node there. A second run restarts the leak deck's
circuit with the drive off and out held at vdd (benches/checks/leak_hold.sp).
Every node of the cell is given as an ``.ic``, including the internal node of
each kit MIM, whose names the check reads from the run and checks against the
MIM instances of the netlist. The restart runs without ``uic``. Its operating
point holds every given node and solves only the models' own nodes, which
``.ic`` cannot reach. With ``uic`` those start at 0 V. A trial restart with
``uic`` at tt, on 2026-12-25 from a script we did not keep, moved o1 and o2 by
15 and 44 mV within 20 ps, where the continuous run moved them by less than
0.1 mV.

A piecewise-linear pacing source bounds the step, because ngspice must stop on
each of its corners. The corners lie 50 ps apart for the first 2 ns, where out
steps to vdd through the 10 Ohm hold switch and a longer step rings on the
trapezoidal rule, and 2 ns apart until 20 us, through the latching pulse.
After that the step is at most 1 us for the rest of the 128 ms hold. A 100 ns
step, as the plan proposed, gave the same current, o1 and o2 within 0.15 %
over 32 ms (doc/results.rst). It took 737 s for those 32 ms at tt, so the
128 ms that tt needs, where o1 and o2 drift for tens of milliseconds, would
take about 50 minutes of one core. A slow test restarts the hold at tt and
follows a continuous 50 ps run for 2 us. In a run of that test on 2026-12-25,
before commit 3aaaabd, the two agreed within 0.05 % in the current and 0.1 mV
in o1 and o2, and the planted copy that leaves out each MIM's internal node
differed by 0.3 % and 0.8 mV. The test requires less than 0.1 % and 0.3 mV of
the restart and more of the planted copy.

The hold is settled when, over its last two doublings of time, which must lie
after the current's peak, the current, o1 and o2 each move by less than 2 % of
their final value. A hold that ends unsettled, short of its length, or with its
peak too late fails. The settled current is the current at the end. It must
agree within a factor of 2 with the operating point that the leak deck's own
circuit and nodeset give from the hold's end state, and idis must be at least
the settled current.

For the datasheet the hold gives the peak current and its time, and the charge
drawn from out from the switch-off until the current stays within 2 % of its
settled value, with the droop that this charge gives on 100 pF. The first
nanosecond after the restart is left out of the peak and the charge, because
out steps there from its running value to vdd.
