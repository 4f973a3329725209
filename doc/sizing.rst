Sizing
======

``alevolt size`` sizes rectifier3 with the combined loop of Section 3.1 of
"A Layout-aware Synthesis Methodology for RF Circuits". Every candidate is
drawn by the template and simulated on the netlist with the in-loop estimate,
so its wiring capacitance, gate resistance and via stacks are those of its own
layout. The cycle-averaged model of doc/model.rst, fitted near the best
simulated point, decides which candidates are worth a simulation. The runs
that this page reports were made with the first, resistive model, which the
cycle-averaged one has since replaced.

The loop
--------

The loop is in alevolt/sizing/loop.py. It works in the parameter box of the
README with every parameter normalised to its range, and every point it
simulates or predicts lies on the parameters' grid.

1. A Latin hypercube of 24 points with the run's seed is simulated. A
   candidate's runs are the dc bench at tt, ss_cold and ff_hot, and, once the
   dc run at ss_cold has settled, the dc bench with out held at 10, 50 and 90 %
   of that level, which gives the load line and the rise time t90 at ss_cold
   by a quasi-static integration. A dc run that has not settled in 990 cycles
   gets one more try at 2970.
2. Each round fits the model's three factors per corner on the simulated
   points within delta of the best one (at least 10 of them), starting from
   the last round's factors, and runs ``scipy.optimize.differential_evolution`` on the model, inside the
   ball of radius delta around the best simulated point, with a population of
   14, 10 generations, a fixed seed and no polish. The 4 best new members of
   its last population are simulated. When the model predicted them and the
   incumbent within the bounds of ``check-model`` (vout within 50 mV, PCE
   within 5 points, t90 within 20 %), delta doubles, up to 1. Otherwise it
   halves, down to one grid step of every parameter. A figure that the model
   could not give, because its solve did not converge, counts as a miss, and
   such a candidate ranks as a failed run. After 3 misses in a row,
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

The log and its resume
----------------------

The loop writes every evaluation to its log as it makes it, one CSV row a line.
The header names the command, the commit, the method, the seed, the budget and
the SHA-256 of every file that can change a row: the four decks, the template,
the estimate, the model with its inputs and its check's fit, the lookup's
generator, the gate charge table, the load line, the sampler and the four
modules of the loop in alevolt/sizing/. The last column of each row is a check over its other fields.

A resumed run must find the same method, seed, budget, commit and hashes, and
otherwise it stops and names each entry that differs, with the log's value and
its own. It also stops at a row whose check fails, which means the row was
changed after it was written, and at an empty, non-UTF-8 or foreign file. A
run ended while it wrote a row leaves a last row without its line end, and the
resume names that row so that it can be deleted. The resumed run takes the
simulated points from the log in order and checks that it asks for the same
points. tests/test_synthesis.py plants each of these logs.

Ending the command with SIGTERM or SIGINT ends its workers and their ngspice
runs. Each worker asks the kernel for SIGTERM when the main process ends, each
ngspice run for SIGKILL when its worker ends, and the main process ends its
workers itself when a signal stops it. tests/test_size_command.py ends a stub
run with two workers both ways and finds none of them after 3 s.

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

The default run
---------------

Run: ``taskset -c 2-7 .venv/bin/alevolt size --budget 120 --seed 1 --workers 6
--out designs/rectifier3_sized.toml`` at commit ce29e41 on 2026-12-25, with 6
workers on 6 cores while other work of ours used the other two. It made every
evaluation in 35 min 30 s of wall time and 5503 core-seconds, and then failed
while plotting, because its log had written numpy's form of some costs
(``np.float64(...)``), which the plot's reader refused. Commit d266920 mended the
log writer and made the command write the design point before the plot. We
replaced those costs with their plain numbers in the log and ran the same
command with ``--resume build/size/rectifier3_sized.csv`` at d266920. The resumed
run fitted and searched the model again, took every simulated point from the
log without simulating it, matched every logged row, and wrote
designs/rectifier3_sized.toml and the plot below in 10 min 18 s. Its log ends
byte for byte as the mended log of the first run did. Commit 34f32bf later
renamed the log's last column to "complete", and we renamed it
in this log's column line to match.

.. list-table::
   :header-rows: 1

   * - count
     - figure
   * - simulated points
     - 120 of 120: 24 in the hypercube, 60 from the model rounds, 24 from
       simulated generations, 12 in the finish
   * - evaluations on the model
     - 2340 of 2472, 94.7 %
   * - rounds
     - 18: 15 on the model, of which 2 predicted within the bounds and 13
       missed, and 3 simulated generations
   * - incumbents that ran their own decks
     - 12
   * - ngspice runs
     - 953: dc 437, dc with out held 336, half 24, leak 24 (two corners a
       run), mismatch samples 96, rise 36

The dc runs number more than three a point because a run that had not settled
in 990 cycles ran again at 2970. 9 of the 120 points have a run that failed
or did not settle, mostly points with small coupling MIMs and many fingers,
whose output had not settled after 2970 cycles.

The model predicted the simulated points within the bounds of ``check-model``
in only 2 of its 15 model rounds, so delta stayed at its floor of 0.038 for
most of the run, and a fifth of the simulated points came from simulated
generations. The
model's errors are those that ``check-model`` lists (doc/model.rst). The
best point improved from 35585 um2 after the hypercube to 26887 um2 at the end
of the rounds and 24408 um2 after the finish, which lowered ``pmos_offset``
from 10 to 2 and ``length_ratio`` from 1.25 to 1.15.

.. image:: sizing_cost.png
   :alt: cost of every evaluation against its index, model evaluations in grey
         and simulated evaluations in red

The plot is the one that the resumed run wrote to build/size/, copied to
doc/sizing_cost.png. A cost above 0 is the summed shortfall of an infeasible
point, one below 0 is the area of a feasible point over 36000 um2, less 1.

The sized point
~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - parameter
     - value
   * - finger_width
     - 1.39 um
   * - fingers
     - 12
   * - pmos_offset
     - 2
   * - length
     - 0.30 um
   * - length_ratio
     - 1.15
   * - coupling_side
     - 45.95 um
   * - smoothing_side
     - 36.40 um

Its figures on the estimate netlist, from the runs of the loop:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - target
   * - vout (V)
     - 1.3585
     - 1.1298
     - 1.3584
     - at least 1.10
   * - PCE (%)
     - 69.5
     - 64.6
     - 51.7
     - at least 33
   * - t90 from the rise deck (us)
     - 4.07
     - 8.45
     - 2.20
     - at most 45
   * - discharge at 27 C (nA)
     - 2.10
     -
     - 13.5
     - at most 90
   * - vout of the 8 mismatch samples at tt (V)
     - 1.3581 to 1.3593
     -
     -
     - at least 1.10

The load line gives t90 8.23 us at ss_cold, against 8.45 us from the rise
deck. The area is 24408 um2 against the target of 36000 um2, and the predicted
time of a 2-core CI run is 36.1 minutes against 54. PCE at half drive is only
2.43 % at tt, against the stretch row's 30 %, from a run that met our settling
rule. That rule does not prove a settled run at half drive, and the same cell
settles at 4.01 % on the estimate netlist after 59400 cycles (Results, "The
stretch row").

One point the finish tried, the same but with ``length_ratio`` 1.05, drew
650 nA from out at ff_hot in the leak deck, against 13.5 nA at 1.15. That
figure was a saddle with all three stages at their symmetric point, which the
leak deck now rejects with its resting test (doc/benches.rst). With the
mended deck the same point reads 13.55 nA at ff_hot and 2.11 nA at tt, both at
27 C. At ff_hot its point of greatest current, 650.5 nA, moved by 225 mV and
fell to 1.18 nA in the 20 us transient, and the point solved again from there
was no longer the greatest. The next, 13.55 nA, rested with a move of 7.7 mV.
The discharge therefore does not change steeply near the sized point.

Run: the leak runs of the loop on the estimate netlist, at commit 8781317 on
2026-12-26, started as

.. code-block:: console

   PDK=ihp-sg13g2 .venv/bin/python -c "from pathlib import Path
   from alevolt import design, sample
   values = {name: getattr(design.load('designs/rectifier3.toml'), name) for name in design.PARAMETERS}
   values['length_ratio'] = 1.05
   print(sample.simulate('length_ratio_105', values, Path('build/ratio'), parts=('leak',)))"

Budgets
-------

The run stayed within its counts: 120 simulated points, 94.7 % of the
evaluations on the model, and rise, leak, half and mismatch for the
incumbents only. Its wall time of 35 min 30 s on 6 cores is over the plan's
15 minutes on 8 cores. The main process fits and searches the model on one
core while the workers wait, and each incumbent waits for its rise runs. The
overrun stands in signoff/pending under alevolt:sizing_time.

Against plain differential evolution
------------------------------------

The claim of the paper is that a loop which spends most evaluations on a
fitted model reaches the same design with far fewer simulations than an
optimiser with the simulator in the loop. ``alevolt size --plain`` measures it
for our loop. It runs ``scipy.optimize.differential_evolution`` on simulated
costs alone, with the same box, seed, population of 14, ranking, targets,
incumbent runs and executor, from a hypercube of 14 points. It stops at the
first batch after which a complete feasible point lies within 2 % of the
combined loop's area, or once its ngspice runs reach ten times those of the
combined loop. The figure is the ratio of the two counts of ngspice runs.

Runs
~~~~

Every run was on this machine on 2026-12-25, with one worker a core and one
ngspice thread a run. The combined loop of seed 1 is the default run above.
The others were made as follows, each with ``taskset`` on the cores named.

.. list-table::
   :header-rows: 1

   * - run
     - command
     - commit
     - cores
   * - combined, seed 2
     - ``alevolt size --budget 120 --seed 2 --workers 4 --out
       build/size/combined_seed2.toml --work build/size/runs_seed2``
     - 2ebdb64
     - 4
   * - combined, seed 3
     - ``alevolt size --budget 120 --seed 3 --workers 4 --out
       build/size/combined_seed3.toml --work build/size/runs_seed3``
     - ab19617
     - 4
   * - plain, seed 1
     - ``alevolt size --plain --against build/size/rectifier3_sized.csv
       --seed 1 --workers 4 --work build/size/plain_runs_1``
     - 8dfeb51
     - 4
   * - plain, seed 2
     - ``alevolt size --plain --against build/size/combined_seed2.csv --seed
       2 --workers 4 --work build/size/plain_runs_2``, stopped and resumed
       with ``--workers 8 --resume build/size/plain_seed2.csv`` on 8 cores
     - ab19617
     - 4, then 8
   * - plain, seed 3
     - ``alevolt size --plain --against build/size/combined_seed3.csv --seed
       3 --workers 4 --work build/size/plain_runs_3``
     - ab19617
     - 4

Results
~~~~~~~

.. list-table::
   :header-rows: 1

   * - run
     - runs: dc, dc held, half, leak, mismatch, rise
     - all runs
     - simulated points
     - area of the result
     - wall time
     - ratio of runs, plain over combined
   * - combined, seed 1
     - 437, 336, 24, 24, 96, 36
     - 953
     - 120
     - 24408 um2
     - 35 min 30 s on 6 cores
     -
   * - plain, seed 1
     - 178, 105, 10, 10, 48, 15
     - 366
     - 42
     - 20338 um2
     - 10 min 35 s on 4 cores
     - 0.38
   * - combined, seed 2
     - 400, 342, 32, 32, 128, 48
     - 982
     - 120
     - 12591 um2
     - 41 min 33 s on 4 cores
     -
   * - plain, seed 2
     - 1393, 1239, 34, 34, 136, 51
     - 2887
     - 420
     - 12805 um2
     - about 41 min on 4 cores, then 13 min 14 s on 8
     - 2.94
   * - combined, seed 3
     - 477, 333, 33, 34, 136, 51
     - 1064
     - 120
     - 27024 um2
     - 41 min 32 s on 4 cores
     -
   * - plain, seed 3
     - 281, 198, 4, 4, 16, 6
     - 509
     - 70
     - 26007 um2
     - 12 min 57 s on 4 cores
     - 0.48

The leak count is of runs of the leak deck at two corners each time, so it is
twice the count of incumbents. Every result meets every target at every
corner and sample on the estimate netlist. The results of the combined loop
lie far apart, from 12591 to 27024 um2, so each run ends in a different part of
the box, and none of them is known to be the smallest cell.

Plain differential evolution reached the combined loop's area at every seed.
The ratios are 0.38, 2.94 and 0.48, and their median is 0.48. Plain
differential evolution needed fewer runs than the combined loop at seeds 1 and
3 and about three times as many at seed 2, where the combined loop found the
smallest cell of all six runs. At seed 1 plain differential evolution found a
cell of 20338 um2 in its second generation, smaller than the 24408 um2 of the
combined loop, with finger_width 1.96 um, 7 fingers, pmos_offset 5, length
0.28 um, length_ratio 1.19, coupling_side 43.6 um and smoothing_side
22.22 um, and 1.103 V at ss_cold on the estimate netlist. The wall time of the first part of plain
seed 2 is from our clock at its start and its stop, since the process that
timed it was stopped.

.. image:: plain_against_combined.png
   :alt: least shortfall and best feasible area against ngspice runs, for
         the combined loop and plain differential evolution at three seeds

The figure comes from ``.venv/bin/python scripts/plain_against_combined.py``
on the six logs, at commit ab19617. The upper panel gives the least
shortfall until the first complete feasible point, the lower one the least
area of such points.

What this says about the loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

For our cell the combined loop did not show the paper's claim. Where plain
differential evolution reached the combined loop's area, it did so with fewer
runs. The model predicted the simulated points within the bounds of
``check-model`` in few of its model rounds (2 of 15 for seed 1, 8 of 19 for
seed 2 and 1 of 13 for seed 3), so delta stayed near its floor and the model rounds searched a
small neighbourhood of the incumbent, while plain differential evolution
searched the whole box from its first generation. A model within its stated
error, which ``check-model`` does not yet show (doc/model.rst), comes before
any fair test of the claim.

What was not run
~~~~~~~~~~~~~~~~

Each optimiser ran once at each of the three seeds, so the spread of the
ratio at one seed is not known. The results of the combined loop at seeds 2 and
3 and of plain differential evolution have not been through sign-off, and
only the point of seed 1 is the cell. Plain seed 2 was stopped during its
19th generation of 29 and resumed from its log with twice the workers. The
loop takes results in the order it submitted them, so the count of workers
changes no result, and the resumed run matched every logged row.

The six logs stayed in build/ and were lost when it was cleared, so neither the
figure nor the table above can be made again from them. From now on every log
that this document uses is committed in doc/logs/sizing/, and
``scripts/plain_against_combined.py`` draws its figure from the logs there
unless it is given others. We will run the comparison again at five seeds with
the cycle-averaged model and commit its logs there.
