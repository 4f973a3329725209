Sizing
======

``alevolt size`` sizes rectifier3 with the combined loop of Section 3.1 of
"A Layout-aware Synthesis Methodology for RF Circuits". Every candidate is
drawn by the template and simulated on the netlist with the in-loop estimate,
so its wiring capacitance, gate resistance and via stacks are those of its own
layout. The hand-equation model of doc/model.rst, fitted near the best
simulated point, decides which candidates are worth a simulation.

The loop
--------

The loop is in alevolt/synthesis.py. It works in the parameter box of the
README with every parameter normalised to its range, and every point it
simulates or predicts lies on the parameters' grid.

1. A Latin hypercube of 24 points with the run's seed is simulated. A
   candidate's runs are the dc bench at tt, ss_cold and ff_hot, and, once the
   dc run at ss_cold has settled, the dc bench with out held at 10, 50 and 90 %
   of that level, which gives the load line and the rise time t90 at ss_cold
   by a quasi-static integration. A dc run that has not settled in 990 cycles
   gets one more try at 2970.
2. Each round fits the model's factors per corner on the simulated points
   within delta of the best one (at least twice as many points as factors)
   and runs ``scipy.optimize.differential_evolution`` on the model, inside the
   ball of radius delta around the best simulated point, with a population of
   14, 10 generations, a fixed seed and no polish. The 4 best new members of
   its last population are simulated. When the model predicted them and the
   incumbent within the bounds of ``check-model`` (vout within 50 mV, PCE
   within 5 points, t90 within 20 %), delta doubles, up to 1. Otherwise it
   halves, down to one grid step of every parameter. After 3 misses in a row,
   or when the fit fails, one generation of differential evolution runs on
   simulated costs instead, over the 8 simulated points nearest the incumbent.
3. The last 12 simulated points of the budget go to a Hooke-Jeeves finish
   from the best simulated point. Its moves are judged on the model, and only
   a move that the model accepts is simulated.

The best simulated point is the incumbent. Whenever it changes, it alone also
runs the rise deck at each corner, the leak deck at tt and ff_hot (at 27 C, as
the discharge row asks), the half-drive run at tt and the dc bench at tt on the
8 mismatch samples of signoff's seeds 1 to 8. These runs can only lower its
rank, and the next best point then becomes the incumbent and runs them in
turn.

Targets and ranking
-------------------

A point is feasible when every run finished and settled and every figure meets
its target at every corner and sample. The targets are the specification's
limits with 10 % margin. They steer the loop and never replace a limit in
signoff.

.. list-table::
   :header-rows: 1

   * - figure
     - target
     - limit of the specification
     - from
   * - vout at tt, ss_cold and ff_hot, and at tt on each mismatch sample
     - at least 1.10 V
     - 1.0 V
     - dc bench
   * - PCE at each corner
     - at least 33 %
     - 30 %
     - dc bench
   * - discharge current at tt and ff_hot, 27 C
     - at most 90 nA
     - 100 nA
     - leak deck
   * - t90, load line at ss_cold and rise deck at each corner
     - at most 45 us
     - 50 us
     - dc bench held, rise deck
   * - area
     - at most 36000 um2
     - 40000 um2
     - template
   * - predicted time of a 2-core CI run
     - at most 54 minutes
     - 60 minutes
     - see below

Infeasible points rank by their summed shortfall, each figure's shortfall
taken relative to its target, with a whole target for each failed run and each
figure that no run gave. Feasible points rank by area, then by PCE at half
drive, read only from a settled run. The loop returns only a simulated point
that has run all of the incumbent's decks, and ``alevolt size`` exits with 1
when there is none.

Predicted CI time
-----------------

Sign-off simulates Magic's netlist, which has one instance per finger, so its
time grows with the count of device instances, 6 x (2 x fingers +
pmos_offset), times the simulated time of its runs. We took the rates from
the timed CI run on a fresh clone of fd3ef57 (``taskset -c 0,1 .ci/run`` on
2026-12-25, 39 min 18 s on 2 cores), reading each run's time from the times of
its deck and log in signoff's and the bench checks' run folders.

.. list-table::
   :header-rows: 1

   * - runs on Magic's netlist of the first layout (180 instances)
     - simulated time
     - core-seconds
   * - dc at 3 corners and 8 samples
     - 11 x 1.1 us
     - 568
   * - half at 3 corners
     - 3 x 1.1 us
     - 159
   * - leak at 3 corners
     - 3 x 1.5 us
     - 187
   * - rise at 3 corners, level run and rise
     - 3 x 1.5 us and 15.1 us
     - 937
   * - bench checks: the holds, the 10 ps step, the waveform and the load line
     -
     - 864

The spec check's 1851 core-seconds over 39.5 us of simulated time give 0.26
core-seconds per instance and simulated microsecond. The bench checks' runs
give 4.8 core-seconds per instance. We take the remaining 998 s of the run,
the build, the tests, DRC, LVS and the KLayout LVS, as the same for every
cell, which holds only roughly. The loop predicts a candidate's CI time as 998 s plus half
the core-seconds of both parts, with the rise deck's t90 at each corner, or
the load line's t90 at ss_cold for all three before the rise deck has run.
tests/test_synthesis.py holds the prediction for the first layout within 1 %
of the timed run.
