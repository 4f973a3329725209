Design review
=============

rectifier3 is a three-stage cross-coupled differential-drive (CCDD) rectifier
on IHP SG13G2, drawn by our procedural template. Before any of it was built,
the plan went through a design review, recorded as "Design review of the
rectifier3 plan". This page lists each finding of that review in our own words,
with our answer and the test or run that covers it. No limit of the
specification was changed by the review. The figures in the failing cases are
those of the review's own runs.

The first layout, its views, the three faults and the KLayout LVS step exist,
and the tests named for them in the last column are in ``make test``. Where the
covering test belongs to later work, the cell says "not yet" and names what
will cover it.

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 28 20

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - LVS netlist from the template
     - Both the GDS and the LVS netlist were to come from the template. A
       patch that drew an NMOS with fewer strips would change both alike, so
       LVS would still match and the undersized_switch fault would go unseen.
     - high
     - The LVS netlist is written from the Design object alone. The
       simulation netlist takes devices and nets from the Design and only as,
       ad, ps, pd and wiring capacitance from the template.
     - tests/test_views.py checks that the LVS netlist stays byte-identical
       when the template is patched on a copy. ``signoff run`` shows every
       fault caught.
   * - Precharge to the prediction
     - Short runs were to start from the model's predicted output, so an
       optimistic model would pull the check towards itself. At ss_cold with
       a 75 um smoothing MIM, 2 us from 1.2 V read 0.869 V and 56.1 % where
       the settled run gives 0.862 V and 54 %.
     - high
     - Short runs start from a fixed precharge below the limit, with out at
       0.8 V. Each dc and half run prints how far vout and PCE moved over its
       last two windows, and a goal bounds that change for dc.
     - The settling rows of signoff/rectifier.toml, which hold the moves of
       vout, o1, o2 and PCE at every corner and on the mismatch samples. The
       goals that they replaced read each row's figure at tt alone, and at
       ss_cold the sized cell's 990-cycle run moved 0.644 points of PCE. The
       dc deck now runs once more at 2970 cycles, where it settles
       (doc/results.rst). At ss_cold the starting size's dc run from below
       and the rise deck's level run from above bracket the output within
       1 mV.
   * - Rise threshold unknown
     - The rise run was to stop at 90 % of a level it had no way to know.
       With the level 5 % low it stops at 85.5 %, and a true t90 of 58 us
       reads 49 us and passes.
     - high
     - The rise deck first finds the steady output at the same corner and
       sample, then resets, rises from 0 V with 100 pF and stops at 90 % of
       that level or at 60 us. A run that never crosses prints no figure.
       The second review below changes where the level run starts.
     - ``make check-benches`` compares t90 at ss_cold with a quasi-static
       integration of the load line within 10 %, and a planted copy with a
       10 kOhm load must fail it (tests/test_bench_faults.py).
   * - Sizing loop over budget
     - Of 400 evaluations only 100 are simulated, scipy's default population
       for 7 parameters is already 105, and a simulated rise at three corners
       costs at least 160 core-seconds a candidate. Model and simulated costs
       were mixed, so the loop could return a point that was never simulated.
     - high
     - Every cost is tagged with its source. On each return to simulation the
       incumbent and the best few are simulated first, and only a simulated
       point is ever returned. In the loop t90 comes from the DC load line,
       rise and mismatch run for the incumbent only, the population size is
       set explicitly and budgets are counted in runs.
     - tests/test_synthesis.py runs the loop with a stub simulator and a stub
       model that is optimistic in one corner of the box. The loop simulates
       a point there and never returns it. Other tests there hold the counts
       within the budget and at least 75 % of evaluations on the model.
       ``alevolt size`` prints its runs per deck, and doc/sizing.rst gives
       them for the default run.
   * - Step chosen by ngspice
     - With ngspice choosing its own step, about 12 points a cycle, PCE read
       81.7 % against 72.6 % at a 2 ps step, and the rise at 2 us read 14 %
       low. PCE recomputed in Python from the same waveform repeats the
       error.
     - medium
     - Every transient fixes its maximum step at 50 ps.
     - ``make check-benches`` repeats a dc point at tt at a 10 ps step,
       within 1 point of PCE and 2 mV of vout. It cannot see an error in the
       PCE arithmetic itself, which the waveform check covers.
   * - Leakage from the metastable state
     - Started with a and b at mid-stage, sizings that reach 1.0 V at ss_cold
       leaked 539 nA or more at ff, 27 C, so the discharge row looked out of
       reach. That point is the metastable state of each stage's latch.
       Switched off from a running rectifier, the same sizing latched and
       leaked 3.9 nA.
     - high as a bench fault
     - The leak deck switches off a running rectifier and holds out at vdd.
       Because the stages then regenerate for microseconds, it finishes the
       latched state with operating points started from every latch
       direction, and idis is the largest of their currents. It prints the
       smallest and largest difference between a and b at the end of the
       transient. The row and its limit stand.
     - ``make check-benches`` compares idis at tt with an operating point
       started with every stage latched, within a factor of 2. The same
       operating point started symmetric is kept as a case that must read
       more than ten times higher (tests/test_bench_faults.py).
   * - NMOS bulk on vss
     - With the NMOS bulks on vss, stage 3 adds only 0.14 V of the 0.86 V at
       ss_cold. The plan set the isolated p-well aside for a wrong reason,
       since such a device is still an sg13_lv_nmos to Magic and to the
       KLayout deck, and it gave 1.03 V in the same case.
     - medium
     - The reasoning is corrected. The NMOS bulks stay on vss in this first
       layout, and the sizing can win the gain back with larger devices. The
       isolated p-well is deferred until a test cell of it passes DRC and
       both LVS runs.
     - tests/test_views.py checks that every NMOS bulk is on vss in the
       LVS netlist, and ``signoff run`` matches the layout to it. The dc
       bench prints the gain of each stage. The isolated-well test cell is
       not built yet.
   * - No KLayout LVS
     - The statement of work asks for a clean KLayout LVS, but the sign-off
       LVS is Magic and Netgen, and the plan had no KLayout LVS step.
     - medium
     - ``make klayout-lvs`` runs the kit's KLayout LVS in deep mode on the
       built GDS against our LVS netlist, in CI, and fails on a mismatch or a
       missing report. The swapped_cross_couple fault gets a second entry
       against this step.
     - tests/test_klayout_lvs.py. The CI log shows the KLayout match, and the
       second swapped_cross_couple entry fails on its patched copy.
   * - Faults depend on the size
     - Two faults only worked at some design points. A quarter of 1 to 3
       strips rounds to nothing or to no change, and a tighter contact pitch
       changes nothing below a 0.64 um finger.
     - medium
     - The faults are drawn at every size the sizing can choose.
       undersized_switch halves the finger width of every strip of one NMOS,
       and cut_spacing puts two contacts of a substrate-tie row 0.17 um
       apart.
     - tests/test_template.py builds the cell at the smallest and largest
       value of every parameter and checks that each patched copy differs
       from the clean GDS. ``signoff run`` catches each fault at the starting
       size, and scripts/study_extremes.py runs signoff's drc, lvs and faults
       at each range end and at all lows and all highs at once (doc/results.rst).
   * - Crossings that cross nothing
     - The crossings did not set passives against transistors. ss with low
       MIM is already the CI corner, and tt with either MIM corner crosses
       nothing.
     - low
     - The crossings are ss at -40 C with high MIM, ff at 85 C with low MIM,
       sf and fs at both ends of the range, and ff at 85 C with vdd 10 % low.
     - The crossing table below, made by scripts/crossings.py outside CI.
       Every row is met at every crossing.
   * - Budget stated for 8 cores
     - The sign-off budget assumed 8 cores. On a 2-core machine its
       25 minutes can become 100, past the 60 minutes allowed for CI.
     - low
     - Budgets are stated for 2 cores, with 40 minutes for ``signoff run``
       and 60 minutes for CI, together with the count of runs.
     - One ``.ci/run`` timed with our own processes limited to 2 cores took
       44 min 40 s with the benches and the drive-off holds (doc/results.rst).

The crossings
-------------

The sign-off corners pair slow transistors with low MIM capacitance at -40 C
and fast transistors with high MIM capacitance at 85 C. The ranges allow
other crossings, so we ran the shortest bench of every row once at each of
them on signoff's extracted netlist of the sized cell. The dc bench gives
dc_output and PCE, the rise bench gives t90, and the leak bench gives the
discharge current. Only the leak bench uses vdd, so the crossing with vdd
10 % low runs the leak bench alone. The discharge row fixes 27 C, so its
column holds the crossing's process and MIM capacitance at 27 C, and the cold
and hot crossings of sf and of fs share one figure.

Run: ``PDK=ihp-sg13g2 taskset -c 2-7 .venv/bin/python scripts/crossings.py 6``
after ``signoff run signoff/rectifier.toml`` at commit 261f064 on 2026-12-25.
It took 7 minutes on 6 cores.

.. list-table::
   :header-rows: 1

   * - crossing
     - process, temperature, MIM, vdd
     - dc_output (V)
     - pce (%)
     - rise (us)
     - discharge (nA)
   * - limit
     -
     - at least 1.0
     - at least 30
     - at most 50
     - at most 100
   * - ss_cold_high_mim
     - ss, -40 C, high, 1.2 V
     - 1.1860
     - 70.1
     - 8.06
     - 0.38
   * - ff_hot_low_mim
     - ff, 85 C, low, 1.2 V
     - 1.3472
     - 54.4
     - 2.20
     - 6.60
   * - sf_cold
     - sf, -40 C, typical, 1.2 V
     - 1.3438
     - 77.6
     - 4.62
     - 0.67
   * - sf_hot
     - sf, 85 C, typical, 1.2 V
     - 1.3593
     - 69.1
     - 2.88
     - 0.67
   * - fs_cold
     - fs, -40 C, typical, 1.2 V
     - 1.3309
     - 71.9
     - 6.42
     - 2.93
   * - fs_hot
     - fs, 85 C, typical, 1.2 V
     - 1.3380
     - 61.0
     - 3.86
     - 2.93
   * - ff_hot_low_vdd
     - ff, 85 C, high, 1.08 V
     -
     -
     -
     - 6.22

The dc runs at ss_cold_high_mim and fs_cold had not settled after 990 cycles
and were run again for 2970, after which both moved less than 0.01 mV and
0.12 points over their last window. Every other dc run settled in 990 cycles.
The rise decks found their level within 0.6 mV of the dc run at the same
crossing, except at ss_cold_high_mim. There the level run from 1.8 V still
moved 0.664 mV over its last window and stopped 2.7 mV above the dc run. A
level read high makes t90 longer, so that figure errs on the safe side.

No crossing is worse than the sign-off corners. The signoff run above gave
the same figures as doc/results.rst. The lowest output is 1.1860 V at
ss_cold_high_mim, against 1.1429 V at ss_cold from a dc run of the same 2970
cycles, so low MIM capacitance stays the harder side for slow transistors.
The lowest PCE is 54.4 % at ff_hot_low_mim against 53.6 % at ff_hot, the
longest rise 8.06 us against 8.29 us at ss_cold, and the largest discharge
6.60 nA against 10.03 nA at ff_hot. With fast transistors and high MIM
capacitance at 27 C, a 10 % lower vdd lowers the discharge from 10.03 to
6.22 nA.

Second review of the plan
-------------------------

A second review read the plan without running anything and found three cases
where a bench could read on the passing side or where the output is left
unbounded. Each rule is now part of the benches (doc/benches.rst).

.. list-table::
   :header-rows: 1
   :widths: 30 40 10 20

   * - Case
     - What we do
     - Status
     - Run or row that shows it
   * - The rise deck takes its level from a short run that starts at 0.8 V.
       An unsettled level run reads low, which lowers the 90 % threshold and
       makes t90 read short, so the rise row can pass falsely.
     - The level run starts at 1.8 V, above any steady output the cell can
       reach, with o1 and o2 in proportion. If it moves more than 2 mV over
       its last window, the deck prints no t90.
     - fixed
     - At ss_cold a 630-cycle level run moves 9.07 mV and prints no t90.
       With 1350 cycles it reads 0.9764 V from above, against 0.9748 V from
       the dc run below (scripts/settling.py in doc/results.rst).
   * - Nothing limits the output, which can approach 6 x 0.3 V = 1.8 V at
       light load on the 1.2 V domain it feeds.
     - We leave the clamp to the user. The README says so in the paragraph
       below its port table, with the unloaded output at ff_hot and the
       current that a clamp at 1.2 V must take there. The datasheet is not
       built yet.
     - fixed in the README
     - scripts/output_clamp.py (doc/results.rst), and the row alevolt:views
       for the datasheet
   * - The half-drive run starts at 0.8 V, above its steady output. The ideal
       unloaded ceiling is 0.9 V and the loaded output lies well below
       0.8 V, so an unsettled run reads PCE high.
     - The half deck starts from all nodes at 0 V, below its steady output,
       so an unsettled run reads low. The heavier loads of the in-loop rise
       estimate belong to the sizing loop, which is not built. Its runs will
       start from all nodes at 0 V as well. The held runs of its load line
       still start from the dc deck's precharge, and the case stands under
       alevolt:heavy_load_start in signoff/pending.
     - fixed for half, not built for the sizing loop
     - The half runs in doc/results.rst. They end unsettled and low, and the
       stretch row misses.

Review of the leak bench
------------------------

The leak deck takes idis from operating points rather than from the held
current at a fixed time, which the plan asked for. One fresh reviewer read
only the requirement, the plan of the deck and the simulated figures above it,
and found the following. The drive-off hold of ``make check-benches`` answers
the two findings that stayed open, so all three high findings now have an
answer.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Case
     - Severity
     - Reviewer's fix
     - Our answer
   * - The operating point lets o1 and o2 drain to about 0.1 and 0.2 V, so
       idis describes a long-term state, while the held current one
       microsecond after the drive stops is 198 nA at ff_hot, above the
       limit, and is never compared with it.
     - high
     - Take idis from the held current at a fixed time and keep the operating
       point as the cross-check.
     - Answered by the drive-off hold. The held current is a pulse while the
       stages regenerate, so a fixed time reads an arbitrary point of it. The
       specification's discharge row judges the settled current once the
       stages have latched, so idis stays the largest latched operating
       point. The hold follows the current from the switch-off until it
       settles, at tt and ff_hot, and gives the pulse's peak, its time and
       the charge drawn until the current settles (doc/results.rst). The
       deck no longer prints the held current at 1 us.
   * - One microsecond is too short for the stages to latch, and the weakest
       stage's direction is read from a 3.4 mV mean at tt, which noise could
       set.
     - high
     - Hold until every stage has passed a set fraction of its stage voltage,
       and fail the run otherwise.
     - Fixed in another way. A longer hold at 50 ps costs about 37 s of
       one core a microsecond, and the direction read after 2 us gave
       0.64 nA where 1, 4 and 6 us gave 1.45 to 1.49 nA
       (scripts/leak_hold.py of commit d71cc76, in doc/results.rst). So idis no longer rests on
       the directions read. It is the largest current over all eight
       directions, with o1 and o2 started both where the transient left them
       and at thirds of vdd. The transient's own directions give idis_found,
       which is printed beside it.
   * - The second simulation starts from a latched state that the operating
       point relaxes to the same result, so it cannot disagree with the
       bench.
     - high
     - Compare with an operating point in the direction the transient found,
       with o1 and o2 held at their end values.
     - Answered by the drive-off hold. The second simulation is now a
       transient restarted from the leak deck's state at the switch-off,
       which latches on its own. Its settled current must agree within a
       factor of 2 with the operating point that the leak deck's code
       computes from the hold's end state, and idis must be at least that
       current. A planted copy of the leak deck whose operating points run
       without their nodeset reads the metastable state and fails the
       comparison (tests/test_bench_faults.py).
   * - The 50 ps step and the corners of the hold run were not stated.
     - low
     - State them.
     - Already handled. The leak transient uses the 50 ps step and signoff
       runs it at all three corners at 27 C.

Review of the model, the loop and the hold
------------------------------------------

One fresh reviewer read the statement of work, the plan of the model, the
sizing loop and the long discharge hold, the specification and the figures of
the first layout, and ran one NMOS threshold sweep.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Case
     - Severity
     - Fix
     - Covered by
   * - A long hold ends in one latch direction while idis is the largest of
       16, so a factor-2 comparison at ff_hot passes or fails by chance. The
       hold had no count bound, and a stop rule of 5 % per doubling stops
       inside the latching pulse.
     - high
     - The drive-off hold of ``make check-benches`` compares its settled
       current with the operating point from its own end state, requires idis
       to be at least that current, restarts with every node given and is
       settled only over two doublings after its peak, within a fixed length.
     - The hold at tt and ff_hot in every CI run (doc/results.rst), and the
       planted copy without nodeset in tests/test_bench_faults.py.
   * - At ss_cold stage 3 adds 0.168 V against 0.424 V for stage 1, because
       its NMOS source sits about 0.8 V above the bulk and its gate swing of
       about 0.59 V lies near threshold. A loss written in overdrive is
       undefined there, and one factor per corner cannot fit both stages.
     - high
     - The first model wrote the switch conductance in the EKV form. The
       cycle-averaged model that replaced it takes each switch's current from
       the lookup of the kit's channel current at its own gate, drain and
       bulk voltages along the cycle, so stage 3 sees its own source-bulk
       voltage and conducts in weak inversion as the kit's model does
       (doc/model.rst).
     - ``alevolt check-model`` compares each stage's gain with ngspice on
       check points that the fit never saw, 9 of them at ss_cold with stage
       3 under 0.2 V (doc/model.rst).
   * - The fit and the search covered different regions. A round without
       progress could shrink delta to nothing and leave the factors fitted to
       one point. In raw units one finger outweighed the whole length range.
     - medium
     - alevolt/fit.py measures distances with every parameter normalised to
       the box, and its radius never falls below one grid step of every
       parameter or below what holds twice as many points as factors.
       ``alevolt size`` searches the model only within delta of the best
       simulated point, grows delta after a good prediction and halves it
       after a miss, down to the same floor. Its Hooke-Jeeves finish judges
       moves on the model and simulates only those it accepts. Simulated
       points are cached, and every deck's runs are counted.
     - tests/test_fit.py holds the fit's radius at its floor.
       tests/test_synthesis.py runs the loop on a stub model that always
       misses and holds delta at or above the floor, simulates a cached point
       only once and checks the counts of every deck.
   * - A squared shortfall has zero slope at its target while an area term
       keeps its slope, so the optimum of such a cost always lies inside the
       shortfall. With about 25000 um2 a volt of output at ss_cold, an area
       weight of 0.24 returns 1.0 V against a 1.10 V target. A stretch reward
       from an unsettled half run rewards fast charging, not efficiency.
     - high
     - ``alevolt size`` ranks feasibility first. A point is feasible when
       every run finished and settled and every target is met at every corner
       and sample. Infeasible points rank by their summed shortfall, feasible
       points by area and then by PCE at half drive, read only from a settled
       half run. The command exits with 1 when no simulated point is feasible.
     - tests/test_synthesis.py ranks a feasible larger point before an
       infeasible smaller one, and the other ties, in both orders, and makes
       a run with no feasible point exit with 1 and write no design.
   * - A bound on fingers alone does not bound the sign-off time, which grows
       with fingers times simulated time. At 180 fingers the dc and rise runs
       already exceed their budgets, and a t90 near the 45 us target at 144
       fingers makes one rise run about 35 minutes.
     - medium
     - ``alevolt size`` predicts the time of a 2-core CI run for every
       candidate from its device instances and the simulated time of every
       sign-off run, with the rise run's t90 at each corner, and holds it to
       54 minutes as one more target. The rates come from the timed CI run
       at fd3ef57 (doc/sizing.rst).
     - tests/test_synthesis.py gives the first layout's predicted time within
       1 % of the 39 min 18 s of that run. A timed 2-core CI run of the sized
       cell took 34 min 22 s against the 36.1 minutes that the loop predicted
       (doc/results.rst).

The discharge under mismatch
----------------------------

The discharge row was run on mismatch samples of ``signoff sim``, which
sign-off did not do for it, on Magic's extraction of the signed-off cell. This
is not a review by a fresh reader, but the case belongs with the others here.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Case
     - Severity
     - Fix
     - Covered by
   * - On 8 of 64 samples at tt, ff_hot and ss_cold the leak deck read 130 to
       648 nA against the limit of 100 nA. Each high figure came from an
       operating point with all three stages at their symmetric point, a saddle
       that a drive-off transient leaves within a few microseconds. The deck
       counted a state that the row excludes. The starts passed on to
       ``alterparam`` kept six digits, and with seven the same direction
       latched. ab_min read a negative a - b as a subtraction.
     - high
     - The deck counts a point only when a 20 us drive-off transient with a
       1 mV kick leaves its latch nodes within 50 mV and its current within
       25 %, testing from the greatest current down and solving a point that
       moves again from where it went, up to four times. Starts are passed at
       full precision, and ab_min and ab_max take the absolute value of each
       stage. The row discharge_mismatch in signoff/rectifier.toml judges 8
       samples at tt and ff_hot at 27 C.
     - tests/test_bench_faults.py runs the deck on a sample that still
       solves a saddle, with and without the resting test, and on the first
       failing sample with starts rounded to six digits.
       tests/test_leak_deck.py gives a negative a - b to the deck's own lines
       in both orders. Every sign-off run judges discharge_mismatch
       (doc/results.rst).

Splitting the package
---------------------

Before we removed the import circles and split the sizing loop's module into a
package of its own, one fresh reviewer read the requirement and our plan and
nothing else. These are its findings and what we did with each.

.. list-table::
   :header-rows: 1
   :widths: 34 8 34 24

   * - Finding
     - Severity
     - Fix
     - Covered by
   * - The log, the loop and the plot needed each other, so the planned split
       made a new circle inside the package.
     - high
     - A bottom module of the package holds the settings, the targets, the
       evaluations and the other pieces that the rest share.
     - tests/test_imports.py
   * - views.py and cli.py imported each other.
     - high
     - views.py parses its own arguments and no longer imports cli.py.
     - tests/test_imports.py and tests/test_views.py
   * - The log's file hashes would have found the repository root one folder
       too low once the log moved into the package, so every file would read
       as missing.
     - high
     - The log takes the root from the module that records the build.
     - tests/test_synthesis.py resumes a log and refuses one whose file hash
       differs.
   * - The planned list of hashed files left out the new load-line module.
     - high
     - The log's header hashes it with the other modules of the loop.
     - the list in the log module
   * - The plan named the wrong users of the load line. The model uses it
       and the evaluate command does not.
     - medium
     - The benches' check, the sampler, the fit and the model import it.
     - tests/test_imports.py
   * - An import inside the fit's reader was not in the plan.
     - medium
     - It moved to the top of its module.
     - tests/test_imports.py
   * - Thirteen scripts import the one-line failure from cli.py and some
       import error classes from their old modules.
     - medium
     - The old modules keep importing those names, so the scripts run as
       before.
     - each script run once with --help
   * - The sizing stub of the tests replaces the rectifier's problem by name,
       which a plain import in cli.py would bypass.
     - medium
     - cli.py calls the problem through its module, and the stub patches
       that module.
     - tests/test_size_command.py
   * - Gathering every error class into the tuple of one-line failures would
       change exit codes, such as 1 for no feasible point.
     - medium
     - The tuple keeps its members, and each class keeps its base class.
     - tests/test_size_command.py and tests/test_commands.py
   * - The plan did not say how the import test resolves relative imports or
       which imports inside a function it allows.
     - medium
     - The test resolves them to module names, counts a package's
       __init__ as a module, and allows only matplotlib inside the plot, for
       its load time.
     - tests/test_imports.py
   * - Old sizing logs will not resume across the change.
     - low
     - That already holds for any new commit, because the log's header names
       its commit. doc/sizing.rst says so.
     - tests/test_synthesis.py
   * - Importing every command module at the top of cli.py makes a plain
       draw load SciPy.
     - low
     - We accept it, as the price of having no imports inside functions.
     - none needed

The cycle-averaged model
------------------------

Before we replaced the resistive stage model, one fresh reviewer read the
model issue's requirement and our plan for it and nothing else. These are its
findings. The last column says what stands today.

.. list-table::
   :header-rows: 1
   :widths: 34 8 34 24

   * - Finding
     - Severity
     - Fix
     - Covered by
   * - The plan never looked for the short-channel error of the node
       capacitance. The gate charge table is normalised per W L, although
       at short lengths most of it is overlap and fringe, which grow with W
       alone. It is interpolated in log length, and it was taken with no VSB.
       The estimate also counts the gate poly over the channel, which the
       device model already carries.
     - high
     - Split each gate's charge into a part per W L and a part per W from the
       table's lengths, place the W part by the device's terminals, drop the
       poly over the channel from the estimate, and check the result on the
       point whose node read 928 fF against 843 fF before fitting.
     - The study in doc/model.rst, "Node capacitance at short channels",
       measured each suspect on ten points. None explains the gap. The
       present model's gates are too high, the drains are missing and the
       charge between a and b counts once. The mend lands with the model.
   * - A finite-difference Jacobian on six unknowns, with the lookup's
       positions found again in every call, cannot reach well under 1 ms a
       candidate.
     - high
     - Perturb unknowns that do not share a residual together, use the
       half-cycle symmetry of each pair, find each device's length and width
       positions once, and time the batch on the full lookup.
     - Done in alevolt/cycle_model.py, which now also solves the three
       corners in one call. ``make bench`` times it at 1.17 to 1.30 ms a
       candidate, which stands under alevolt:model_speed (doc/model.rst,
       Speed).
   * - Batching a generation would make differential evolution update its
       population deferred instead of immediately, so the same seed would
       search differently, and three factors instead of five would lower the
       count of points that a fit needs from 10 to 6.
     - high
     - Keep immediate updating with batches of one, and keep the fit's point
       count at 10 by name.
     - The loop's differential evolution keeps immediate updating and calls
       the model one candidate at a time, and alevolt/sizing/problem.py names
       the fit's count FIT_POINTS, 10.
   * - The lookup is made into build/ and neither CI nor the loop made it.
       The test fixture holds tt alone.
     - high
     - ``make lookup`` builds it, and CI runs it before the device checks.
       The fixture gains the other corners when the model's tests need them.
     - ``make lookup`` and .ci/run
   * - One device outside the lookup's grid raises for the whole batch.
     - medium
     - Mask such candidates before the call and give them their status.
     - tests/test_cycle_model.py
   * - The discharge as the off current of stage 3 alone does not describe
       the latched state, in which the current flows through all three
       stages in series.
     - medium
     - Solve a DC point at zero drive with out at vdd, a and b apart and a
       latched start, on the tt and ff at 27 C grids.
     - alevolt/discharge.py with tests/test_discharge.py, and ``alevolt
       check-model`` against the leak bench (doc/model.rst, The discharge
       against the leak bench).
   * - The load residual was ambiguous, and the mean of the two sides would
       make each stage carry twice the load.
     - medium
     - The sum of the two sides' cycle means equals out / R.
     - tests/test_cycle_model.py checks the charge balance of each output
   * - The node capacitance depends on the gate's voltage window, which
       depends on the solution.
     - medium
     - Take the gates' charge over the window that the solution gives and
       update the amplitude inside the Newton loop.
     - Measured first with scripts/node_window.py. The solved window made
       the model worse at long channels, so the unloaded window stays
       (doc/model.rst, The node window from the solution).
   * - The fit's box, the report of a factor on its bound, the penalty for a
       point that does not converge and the factors of the discharge corner
       were left open.
     - medium
     - State the boxes in volts and as a scale in doc/model.rst, print each
       factor that ends on a bound, give a finite penalty, and say which
       factors the discharge uses.
     - ``alevolt check-model`` for the first three. The discharge takes the
       threshold shifts fitted at tt and ff_hot (doc/model.rst, The fit).
   * - The sampler never applies the settling rule to the held runs, does
       not count settled points per corner, would lengthen sign-off's runs if
       the deck took two retries, and counts one retry only.
     - medium
     - Pass the longer retries from the sampler alone, check the held runs,
       stop on both counts and count every retry.
     - tests/test_sample.py and the points of doc/model.rst, "Fit and check"
   * - check-model's handling of a miss was not stated.
     - medium
     - A bound exceeded stays a listed miss under alevolt:model_error, and
       CI goes on.
     - .ci/run, as today
   * - The second simulation named neither its point nor its bounds, and the
       device check judges the lookup at simulated voltages, not the model's
       solution.
     - low
     - Compare the model's solved Va1 and stage 1's charges with the
       waveform at a named point, within 10 mV and 5 %.
     - ``python -m alevolt.devicecheck`` at the starting size at tt
       (doc/model.rst)
   * - Replacing the model breaks its tests, the hand calculation in the
       documents and the loop's start from the old factors.
     - low
     - Replace each with the new model's.
     - The resistive model and its tests are removed. doc/model.rst gives the
       new hand calculation, tests/test_cycle_model.py holds the model to it,
       and each round of the loop starts its fit from the last round's
       factors.
   * - The model's speed leaves out the template and its estimate, about
       45 ms a point.
     - low
     - Say so beside the model's time.
     - doc/model.rst, "Speed and what is left"

Review of the cycle-averaged model, the claim study, the views and the rule scripts
-----------------------------------------------------------------------------------

A third review of the plan, after the model was rebuilt on paper as a
cycle-averaged one, found five cases. The rows of the cases whose parts are
built stand here, and the claim study's comes with its runs.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Case
     - Severity
     - Fix
     - Covered by
   * - One candidate whose Newton solution does not converge raised inside
       the batched call, scipy passed the exception on, and ``alevolt size``
       ended with no result.
     - medium
     - ``cycle_model.solve`` gives each candidate a status and never raises
       inside a batch. In the loop a candidate that does not converge gives no
       figures of that corner and a reason, so it ranks as a failed run with
       the largest shortfall, and a simulated point that the model could not
       predict counts as a miss of the round.
     - tests/test_cycle_model.py plants currents that are not numbers, or
       that no voltage moves, in one candidate of a batch of four, which then
       does not converge while the others solve as they do alone.
       tests/test_synthesis.py plants a candidate that the model cannot solve
       among three that it can, and checks that the others keep their figures
       and the planted one gets the largest shortfall.
   * - The Verilog-A check and the datasheet used half-drive figures. The
       990-cycle half run reads 29.3 % at ff_hot against 39.6 % settled, and
       settled runs take about 20000 cycles, far too long for CI.
     - high
     - CI compares the model with the transistor level at full drive only,
       and reads t90, the discharge and the input R and C from signoff's
       report. Half drive and low amplitudes come from settled runs made
       outside CI.
     - ``make check-veriloga`` in CI at full drive (doc/views.rst). The
       settled runs below the full drive are not made, and the row
       alevolt:views holds them.
   * - A Verilog-A model whose input R followed the amplitude alone passes
       every check driven by ideal sources, yet the cell's input power rises
       with its output current, so behind a matching network the model would
       read vout and t90 optimistic.
     - medium
     - The model's input conductance follows the amplitude and the present
       output current, from held-output runs whose input power is recorded.
     - ``make check-veriloga`` runs the model through 550 Ohm of source
       resistance into 50, 100 and 200 kOhm against the transistor level. It
       misses at 7 of 9 runs, since the cell then sees about 0.21 V a side,
       below the only characterised amplitude (doc/views.rst).
   * - The installed OpenVAF rejects ``$table_model`` and array parameters,
       so a model that reads its characterisation as a table does not
       compile.
     - low
     - The generator writes each coefficient as a scalar parameter with the
       interpolation written out, and CI compiles the generated file.
     - ``make check-veriloga`` compiles veriloga/rectifier3.va with OpenVAF
       in CI, and tests/test_veriloga.py plants a garbled coefficient in a
       copy, which fails to compile with a one-line error.

