Results
=======

This page holds the figures of rectifier3, first at the point that
``alevolt size`` found (designs/rectifier3.toml, doc/sizing.rst) and then at
its hand-picked starting size (designs/rectifier3_start.toml), as drawn and
with the mended coupling stacks of the wire resistance study below. Each table
names the run that made it.

The sized cell
--------------

Run: ``PDK=ihp-sg13g2 taskset -c 4-7 signoff run signoff/rectifier.toml`` with
the benches and configuration of commit 444a324, on 2026-12-26, on 4 cores
while two CI runs used the other four. It ended SIGNOFF PASS. Its spec check
took 691 s. DRC, LVS, extraction, the LEF and the rebuilt views passed, every
row including the settling rows was met, and all four faults were caught. The
rows over samples give the least and the greatest of the 8 samples. ``make
klayout-lvs`` at commit 4737424 matched 21 devices, 12 nets and 4 ports, and
the views have not changed since.

The spec check took 440 s on 6 cores at commit 4737424, and 401 s on 8 idle
cores at commit b256cb8, which added the row discharge_mismatch and the resting
test of the leak deck. Commit 444a324 added the settling rows and the dc deck's
second run at 2970 cycles, which the dc run at ss_cold now takes.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss_cold
     - ff_hot
     - status
   * - dc_output (V)
     - at least 1.0
     - 1.3659
     - 1.1429
     - 1.3654
     - met
   * - pce (%)
     - at least 30
     - 72.7
     - 68.4
     - 53.6
     - met
   * - discharge (nA), at 27 C
     - at most 100
     - 2.08
     - 0.379
     - 13.42
     - met
   * - rise (us)
     - at most 50
     - 3.98
     - 8.29
     - 2.15
     - met
   * - area (um2)
     - at most 40000
     - 24408
     -
     -
     - met
   * - dc_output_mismatch (V)
     - at least 1.0
     - 1.3655 to 1.3666
     -
     -
     - met
   * - discharge_mismatch (nA), at 27 C
     - at most 100
     - 2.06 to 2.71
     -
     - 9.91 to 14.16
     - met
   * - pce_half (%), stretch, sign-off's 990-cycle half runs, not settled
       (settled figures in "The stretch row", 38.0 at ff_hot)
     - at least 30
     - 2.06
     - 0.019
     - 21.5
     - missed
   * - dc_settling_vout, o1 and o2 (% of the goal)
     - at most 100
     - 2.7, 1.3, 2.4
     - 0.05, 0.015, 0.035
     - 0, 0, 0.01
     - met
   * - dc_settling_pce (points)
     - at most 0.5
     - 0.125
     - 0.113
     - 0.040
     - met
   * - the same on the 8 samples at tt
     - as above
     - 2.55 to 2.8, 1.24 to 1.36, 2.21 to 2.41, and 0.123 to 0.125 points
     -
     -
     - met

Margins
~~~~~~~

Our target is at least 10 % of margin at the worst corner of every row. Every
binding row has it.

.. list-table::
   :header-rows: 1

   * - row
     - worst corner or sample
     - figure
     - limit
     - margin
   * - dc_output
     - ss_cold
     - 1.1429 V
     - at least 1.0 V
     - 14.3 %
   * - pce
     - ff_hot
     - 53.6 %
     - at least 30 %
     - 78.7 %
   * - discharge
     - ff_hot, 27 C
     - 13.42 nA
     - at most 100 nA
     - 86.6 %
   * - rise
     - ss_cold
     - 8.29 us
     - at most 50 us
     - 83.4 %
   * - area
     -
     - 24408 um2
     - at most 40000 um2
     - 39.0 %
   * - dc_output_mismatch
     - tt, sample 6
     - 1.3655 V
     - at least 1.0 V
     - 36.6 %
   * - discharge_mismatch
     - ff_hot, 27 C, sample 7
     - 14.16 nA
     - at most 100 nA
     - 85.8 %
   * - pce_half, stretch
     - ss_cold
     - 0.019 %
     - at least 30 %
     - missed by 29.98 points

The margin is the distance to the limit as a share of the limit. dc_output at
ss_cold has the least, 14.3 %, from the dc run's second run of 2970 cycles,
since its first run of 990 cycles had not settled (next section).

The discharge under mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Sign-off judged the discharge at the corners alone until the row
discharge_mismatch joined signoff/rectifier.toml. Before that, we ran the leak
deck through ``signoff sim`` on 16 mismatch samples a corner, at 27 C, on
Magic's extraction of this cell. Eight samples read over the limit of 100 nA.

.. list-table::
   :header-rows: 1

   * - corner
     - seed of ``signoff sim``
     - samples over 100 nA
     - greatest idis
   * - ff_hot
     - 7373
     - 1 of 16, sample 73730015
     - 647.9 nA
   * - ff_hot
     - 4242
     - 4 of 16, samples 42420002, 42420006, 42420012 and 42420014
     - 646.8 nA
   * - tt
     - 7373
     - 3 of 16, samples 73730004, 73730006 and 73730011
     - 129.8 nA
   * - ss_cold
     - 7373
     - none
     - 22.3 nA

Each high figure came from an operating point where all three stages sat at
their symmetric point. A drive-off transient leaves such a point within a few
microseconds, so it is a saddle that Newton finds and not a state the cell
rests in. The deck now counts a point only when it rests (doc/benches.rst),
and passes its starts on at full precision.

We ran the drive-off hold, restarted from the switch-off state as ``make
check-benches`` does, on each of the eight samples with its own mismatch, and
the mended leak deck on the same samples. Every hold settled far below the
limit, and the mended deck reads above the settled current in every sample.

.. list-table::
   :header-rows: 1

   * - sample
     - corner
     - settled current of the hold
     - settled after
     - latching peak
     - idis, mended deck
     - resting tests
   * - 73730015
     - ff_hot
     - 5.46 nA
     - 2.93 ms
     - 308 nA
     - 13.53 nA
     - 1
   * - 42420002
     - ff_hot
     - 5.25 nA
     - 3.14 ms
     - 859 nA
     - 14.10 nA
     - 1
   * - 42420006
     - ff_hot
     - 5.23 nA
     - 3.42 ms
     - 390 nA
     - 10.24 nA
     - 2
   * - 42420012
     - ff_hot
     - 5.50 nA
     - 3.70 ms
     - 291 nA
     - 13.36 nA
     - 1
   * - 42420014
     - ff_hot
     - 5.33 nA
     - 2.96 ms
     - 540 nA
     - 9.99 nA
     - 2
   * - 73730004
     - tt
     - 1.03 nA
     - 13.2 ms
     - 124 nA
     - 2.71 nA
     - 1
   * - 73730006
     - tt
     - 1.05 nA
     - 14.9 ms
     - 155 nA
     - 2.70 nA
     - 3
   * - 73730011
     - tt
     - 1.04 nA
     - 14.0 ms
     - 132 nA
     - 2.13 nA
     - 1

With full-precision starts, only samples 42420006, 42420014 and 73730006 still
solve a saddle as their point of greatest current. Their resting tests moved
it by 224.9 to 225.5 mV and took its current from 646.4, 642.9 and 129.8 nA
to 1.15, 1.13 and 0.21 nA, and the deck went on to the next point, which
rested. The other five samples no longer reach the saddle at all, so on them a
deck without the resting test would pass as well. tests/test_bench_faults.py
therefore plants the skipped test on sample 42420006.

Over all 16 samples of seed 7373 at ff_hot and tt, and seed 4242 at ff_hot,
the mended deck reads as follows. Every point that rested moved by 8.7 mV at
most and changed its current by 2.9 % at most in its transient, and every
point that moved did so by at least 222.9 mV and lost at least 99.8 % of its
current, far from the bounds of 50 mV and 25 %.

.. list-table::
   :header-rows: 1

   * - corner
     - seed
     - idis, least to greatest
     - samples whose greatest point moved
   * - ff_hot
     - 7373
     - 9.97 to 13.99 nA
     - none
   * - ff_hot
     - 4242
     - 9.86 to 14.10 nA
     - 42420006, 42420007 and 42420014
   * - tt
     - 7373
     - 2.07 to 2.71 nA
     - 73730003 and 73730006

The row discharge_mismatch of the sign-off run above judges 8 samples at tt
and ff_hot at 27 C, on sign-off's own seeds. It reads 2.06 to 2.71 nA at tt
and 9.91 to 14.16 nA at ff_hot, against the limit of 100 nA. ss_cold is left
out, because the off current is least there. Its spec check took 401 s on 8
cores with the new row, which adds 16 leak runs.

Runs: ``PDK=ihp-sg13g2 .venv/bin/python scripts/leak_samples.py --workers 4``
for the holds and the eight samples, and ``--seed 7373 --corner ff_hot
--corner tt --workers 3`` and ``--seed 4242 --corner ff_hot --workers 3`` for
the whole seeds, at commit b256cb8 on 2026-12-26, one ngspice thread a run.
Their outputs are in doc/logs/leak_samples/. The figures before the mend come
from the runs that the finding describes, which we did not keep.

Settling of the dc run at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Until commit 444a324, the settling moves of the dc run were rows without a
limit with goals beside them, and a goal on such a row reads the row's figure
at its first corner, tt, alone. So the goals held only tt. At ss_cold the
990-cycle run had moved 1.787 mV and 0.644 points of PCE over its last window,
against goals of 2 mV and 0.5 points, and sign-off's figures there read 6.6 mV
and 2.0 points low. That was our configuration's fault and not signoff's.

The settling figures are now rows of our own with a max, at every corner and
on the 8 mismatch samples at tt, for vout, o1, o2 and PCE. The dc deck checks
the same goals itself and, when its first run misses one, runs once more from
the same start at 2970 cycles. In the sign-off run above, the run at ss_cold
took that second run and settled with moves of 0.05 % of its goal on vout and
0.113 points of PCE, at 1.1429 V and 68.42 %. These are the figures that
``scripts/settled_runs.py`` had found at 2970 cycles at commit 4737424. Every
other run settled in its 990 cycles.

The stretch row
~~~~~~~~~~~~~~~

PCE at half drive gates nothing, but a cell that harvests at half the drive
is worth much to our tag chips. At half drive the switches see at most 0.3 V
between gate and source, and the output climbs from 0 V for microseconds. The
same run of scripts/settled_runs.py ran the half bench at each corner for 2970
and 5940 cycles.

.. list-table::
   :header-rows: 1

   * - corner
     - sign-off, 990 cycles
     - 2970 cycles
     - 5940 cycles
     - move of vout in the last window at 5940 cycles
   * - tt
     - 2.06 %
     - 3.68 %
     - 5.25 %
     - 0.081 mV
   * - ss_cold
     - 0.019 %
     - 0.03 %
     - 0.04 %
     - 0.001 mV
   * - ff_hot
     - 21.5 %
     - 36.2 %
     - 38.0 %
     - 0.013 mV

Every one of these runs meets our settling rule of 2 mV and 0.5 points, yet
PCE at tt still rose from 3.68 to 5.25 % between 2970 and 5940 cycles, so
at tt and ss_cold the rule does not prove a settled run at half drive. Only
ff_hot has converged, at 38.0 %, above the row's 30 %.

Attempts at tt
^^^^^^^^^^^^^^

To find what could lift the row at tt, we ran the half bench on the estimate
netlist of the sized cell and of six variants. Each ran for 59400 cycles from
0 V and again from the ideal ceiling of 0.9 V, and where both runs end at the
same output the figure is settled, whatever its last window says. The dc
bench at full drive and tt shows what each variant costs on the binding rows.
The two bulk variants change only the bulk terminals in the netlist and draw
no well, so they leave out the wells' junction capacitance and leakage and
can only read high.

Run: ``PDK=ihp-sg13g2 taskset -c 2-7 .venv/bin/python
scripts/half_drive_study.py 6`` at commit 667c15e on 2026-12-25.

.. list-table::
   :header-rows: 1

   * - variant
     - half drive, from 0 V
     - half drive, from 0.9 V
     - settled vout
     - PCE at full drive
   * - sized cell
     - 4.01 %
     - 4.01 %
     - 51.9 mV
     - 69.5 %
   * - 6 fingers
     - 3.28 %
     - 3.28 %
     - 36.1 mV
     - 69.9 %
   * - 24 fingers
     - 3.60 %
     - 3.60 %
     - 66.5 mV
     - 61.8 %
   * - coupling MIM side 75 um
     - 5.30 %
     - 5.30 %
     - 66.8 mV
     - 65.5 %
   * - length 1.0 um, ratio 1.0
     - 0.92 %
     - 0.92 %
     - 27.5 mV
     - 47.5 %
   * - NMOS bulk on the stage input
     - 4.04 %
     - 4.04 %
     - 52.3 mV
     - 62.6 %
   * - every bulk on its own gate
     - 4.73 %
     - 5.01 %
     - 63.4 to 65.1 mV
     - 50.4 %

The full-drive runs of the 75 um coupling MIM and the 1.0 um channel moved
2.1 and 3.4 mV in their last window, more than our 2 mV, so those two figures
read low.

The sized cell settles at 51.9 mV, while 30 % of its 0.67 uW input would
need 0.14 V across 100 kOhm. No variant comes within 24 points of the row.
Width moves the figure by less than a point either way, because the input
power grows with it. The larger coupling MIM gives the best figure, 5.30 %,
and reads 4 points lower at full drive from a run that had not settled. A
channel of 1.0 um lowers the NMOS threshold by about 70 mV in the device
table but divides the current by the length, and gives 0.92 %. The NMOS bulk on the stage input is what the
isolated p-well option would draw. It gives 4.04 %, because at half drive
every stage input sits within 52 mV of ground and there is no body effect to
remove, and it costs 6.9 points at full drive. Every bulk on its own gate,
which would need an isolated well for every device, gives at most 5.01 % and
costs 19 points at full drive. We have not traced where the full-drive power
of the two bulk variants goes.

At half drive the switches see at most 0.3 V of gate drive against
thresholds of about 0.32 V (NMOS at 0.30 um) and 0.39 V (PMOS at 0.34 um) in
the device table, so they stay in weak inversion through the whole cycle.
Within the template's parameters and the bulk connections that we tried, no
lever moved the row by more than 1.3 points, and we hold it out of reach for
this topology at this drive and load. It stays unmet in signoff/pending with
its best figure. The isolated p-well option is not built, because the one
variant it would draw gave no gain at half drive and lost PCE at full drive.
On Magic's netlist the 5940-cycle run at tt had already reached 5.25 % and
was still rising, so the estimate reads low at half drive. We compare the
variants with each other here and not with sign-off.

CI time
~~~~~~~

Run: ``HOME=$(mktemp -d) taskset -c 0,1 .ci/run`` on a fresh clone of commit
34d363f, on 2026-12-26, while a second CI run and other simulations of ours
used the other six cores. It ended green in
38 min 5 s against the budget of 60 minutes on 2 cores, with ``signoff run``
ending SIGNOFF PASS (the lock had nothing to compare in the clone). .ci/run now
prints the time of each part.

.. list-table::
   :header-rows: 1

   * - part
     - time
   * - make, with the fresh environment
     - 16 s
   * - make test
     - 97 s
   * - make klayout-lvs
     - 4 s
   * - signoff run, of it the spec check
     - 1255 s, 1240 s
   * - make check-parasitics
     - 67 s
   * - make check-benches, of it the slow tests
     - 777 s, 397 s
   * - check-model
     - 68 s
   * - the whole run
     - 2285 s

The spec check took 802 s at commit f115e3d and 1240 s here. It gained the 16
leak runs of discharge_mismatch with their resting tests, the dc run at ss_cold
that now runs again at 2970 cycles, and the load of the other cores. The slow
tests took 653 s in the fresh-clone run at commit 0eef86d that the repairs
issue reports, and 397 s here, since the planted
dc and rise decks run on the estimate netlist (doc/benches.rst). The
longest slow test is the restart against the continuous run, 104 s, and the
four that run the leak deck on a mismatch sample or beside the hold take 50 to
56 s each.

A second run, ``HOME=$(mktemp -d) taskset -c 2,3 .ci/run`` on a fresh clone
of commit 31fb5ad on 2026-12-26 under a similar load, added the lookup of the
switches' current (87 s) and its device checks (21 s) and ended green in
40 min 29 s. Its spec check took 1263 s.

A third run, ``HOME=$(mktemp -d) taskset -c 4,5 .ci/run`` on a fresh clone of
commit 0e6dfdd on 2026-12-26, added the check of the
cycle-averaged model (33 s) and ended green in 43 min 29 s while two other CI
runs used four more cores. Its spec check took 1354 s and the slow tests with
the bench checks 817 s.

A fourth run, ``HOME=$(mktemp -d) taskset -c 0,1 .ci/run`` on a fresh clone of
commit 64ed62c on 2026-12-26, ran the sizing loop's tests and check-model on
the cycle-averaged model, with the lookup made by ``make test``, and ended
green in 44 min 16 s while other jobs used up to six more cores. ``make test``
took 232 s with the lookup, the spec check 1337 s, ``make check-benches``
882 s and check-model 54 s. A fifth run in the same form on cores 2 and 3, on a
fresh clone of commit 9be830c with our rule scripts, ended green in 44 min 4 s.
``make rules`` took under a second. A sixth run in the same form on cores 0
and 1, on a fresh clone of commit 0ead8a5 with the symbol's and the Verilog-A
model's checks, ended green in 48 min 5 s while the characterisation's
ngspice runs used two more cores. ``make test`` took 291 s, the spec check
1441 s, ``make check-benches`` 947 s, the symbol's check 2 s and the Verilog-A
model's check 12 s, which exited 1 as the listed miss under alevolt:views.

Earlier, a run at commit f115e3d on 2026-12-25 took 34 min 22 s, while the
loop predicted 36.1 minutes from the estimate's rise times and 36.0 minutes
from sign-off's, with 787 s of spec check.

Magic's netlist against the loop's estimate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop judged the cell on the estimate netlist (doc/sizing.rst), and
sign-off on Magic's extraction with capacitance only. The loop's dc runs at
ss_cold come from its run of 2970 cycles, since the 990-cycle run had not
settled there. Sign-off's come from 990 cycles in the run at commit 4737424
that this table compares.

.. list-table::
   :header-rows: 1

   * - figure
     - tt, estimate and Magic
     - ss_cold, estimate and Magic
     - ff_hot, estimate and Magic
   * - vout (V)
     - 1.3585, 1.3659
     - 1.1298, 1.1363
     - 1.3584, 1.3654
   * - PCE (%)
     - 69.5, 72.7
     - 64.6, 66.4
     - 51.7, 53.6
   * - t90 (us)
     - 4.07, 3.98
     - 8.45, 8.29
     - 2.20, 2.15
   * - discharge at 27 C (nA)
     - 2.10, 2.08
     -
     - 13.5, 10.0
   * - least vout of the 8 samples at tt (V)
     - 1.3581, 1.3655
     -
     -

The estimate reads vout 6.5 to 7.4 mV and PCE 1.8 to 3.2 points below
Magic's netlist at every corner, on the safe side, as the plan expected. Its
discharge at ff_hot is 34 % higher.

``make check-parasitics`` at commit 4737424 on 2026-12-25 kept every net
within its bound. The largest error was -8.57 fF on rfp and rfn (-12.1 %,
bound 14.23 fF), and the switching nets read 1.8 to 7.5 % high. Its dc run at
tt on the estimate read 1.3585 V and 69.52 %, against 1.3591 V and 69.86 % on
Magic's netlist with wire resistance.

``make check-benches`` at the same commit passed every second simulation.
The dc point at 10 ps agreed within 0.13 points and 0.06 mV, PCE from the
waveform within 0.12 points, t90 at ss_cold from the quasi-static load line
within 2.0 %, and the drive-off holds settled at 1.015 nA at tt and 5.377 nA
at ff_hot, equal to their operating points and below idis.

Ports and clamp
~~~~~~~~~~~~~~~

``scripts/input_impedance.py`` and ``scripts/output_clamp.py`` at commit
4737424 on 2026-12-25, on signoff's extracted netlist, give the figures at full
drive and the clamp. The input at half drive comes from a settled run of 19800
cycles from 0.8 V on Magic's netlist of the same cell, ``python -m
alevolt.cell_characterisation --plain --amplitudes 0.15 --cycles 19800
--retries 0`` at commit 188cbf1 on 2026-12-26
(doc/logs/characterisation/input_impedance.txt).

.. list-table::
   :header-rows: 1

   * - figure at tt unless named
     - value
   * - input at full drive, parallel R and C
     - 7.01 kOhm, 291 fF
   * - input at half drive, parallel R and C
     - 99.3 kOhm, 265 fF
   * - unloaded vout at ff_hot
     - 1.458 V
   * - current into a 1.2 V clamp at ff_hot
     - 35.1 uA

The dc bench gives the input at full drive at every corner. These figures come
from the dc runs of the sign-off run at the top of this section, on Magic's
netlist. At tt they agree with the script's.

.. list-table::
   :header-rows: 1

   * - full drive, differential port
     - tt
     - ss_cold
     - ff_hot
   * - rin (kOhm)
     - 7.01
     - 9.43
     - 5.18
   * - cin (fF)
     - 291
     - 269
     - 321

Specification at the starting size
----------------------------------

Run: ``taskset -c 2-5 signoff run signoff/rectifier.toml`` at commit 6df9ed0 on
2026-12-25, on the extracted cell with the mended coupling stacks. Its spec
check took 616 s on 4 cores. Before the mend, the CI run at d71cc76 gave the
same figures within 1.3 mV and 0.1 points, except rise at tt (4.23 us),
pce_half at ss_cold (0.19 %) and at ff_hot (29.3 %).
The dc_output_mismatch row gives the least of the 8 samples at tt.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss_cold
     - ff_hot
     - status
   * - dc_output (V)
     - at least 1.0
     - 1.325
     - 0.974
     - 1.344
     - missed at ss_cold, pending
   * - pce (%)
     - at least 30
     - 76.1
     - 59.5
     - 61.0
     - met
   * - discharge (nA), at 27 C
     - at most 100
     - 1.49
     - 0.097
     - 8.70
     - met
   * - rise (us)
     - at most 50
     - 4.24
     - 8.71
     - 2.19
     - met
   * - area (um2)
     - at most 40000
     - 19818
     -
     -
     - met
   * - dc_output_mismatch (V)
     - at least 1.0
     - 1.323 to 1.327
     -
     -
     - met
   * - pce_half (%), stretch
     - at least 30
     - 2.4
     - 0.28
     - 29.2
     - missed

The other figures follow, from the CI run at d71cc76 before the mend.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - dc.pin (uW)
     - 23.1
     - 16.0
     - 29.6
   * - dc.rin (kOhm, differential)
     - 7.80
     - 11.28
     - 6.08
   * - dc.cin (fF, differential)
     - 256
     - 240
     - 279
   * - dc.gain1, gain2, gain3 (V)
     - 0.450, 0.447, 0.429
     - 0.424, 0.382, 0.168
     - 0.446, 0.449, 0.449
   * - dc.vout_change (mV), goal 2
     - 0.006
     - 0.387
     - 0.000
   * - dc.pce_change (points), goal 0.5
     - 0.105
     - 0.222
     - 0.051
   * - half.vout (V)
     - 0.032
     - 0.0003
     - 0.293
   * - half.vout_change (mV)
     - 0.32
     - 0.0004
     - 3.95
   * - leak.ab_min, ab_max (V)
     - 0.003, 0.230
     - 0.004, 0.007
     - 0.071, 0.458
   * - leak.idis_least, idis_found (nA)
     - 1.454, 1.454
     - 0.097, 0.097
     - 4.41, 4.41
   * - rise.level (V)
     - 1.3252
     - 0.9764
     - 1.3441

Stage 3 adds only 0.168 V at ss_cold, against 0.42 V for stage 1, because
its NMOS bulks sit on vss about 0.8 V below their sources. This body effect is
the likely cause of the 25 mV shortfall of dc_output at ss_cold, and the
isolated p-well of the design review would test it. The dc run at ss_cold from below reads
0.9748 V and the rise deck's level run from above reads 0.9764 V, so the
output there is known within 2 mV.

At half drive the switches see at most 0.3 V between gate and source and the
output climbs from 0 V very slowly. At tt and ss_cold the run ends far from
settled but still inside the 2 mV settling bound, so a small move between
windows does not prove a settled run here. Both start from below and read low.

One microsecond after the drive stops the stages are still regenerating, and
the current drawn from out then is a point on the latching pulse. doc/benches.rst
explains why idis comes from latched operating points, and the drive-off hold
below follows the pulse to the settled current.

idis is the largest of 16 latched operating points, from every latch direction
with two starts of o1 and o2. At ff_hot the largest, 8.70 nA, is twice the
4.41 nA of the state that the transient found (idis_found), which was the
deck's idis before commit a6ebe00.

Sign-off at the starting size
-----------------------------

Run: the whole CI run below, at commit d71cc76 on 2026-12-25.

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - drc (kit deck and sg13g2_maximal, no density, no antenna)
     - pass
   * - lvs (Magic and Netgen)
     - pass
   * - pex
     - pass
   * - lef
     - pass
   * - rebuilt (netlist and LEF)
     - pass
   * - faults (undersized_switch, swapped_cross_couple twice, cut_spacing)
     - all four caught
   * - spec
     - open, dc_output at ss_cold only
   * - goals (settling of the dc run)
     - pass
   * - ``make klayout-lvs``
     - match, 21 devices, 12 nets and 4 ports paired

signoff gives rectifier3.area_um2 = 19818, below the 40000 um2 of the area row.

We checked that figure by hand from the template's dimensions. The PMOS row is
the wider one, with a half width of 0.19 + 20 x 0.30 + 19 x 0.38 + 0.34 =
13.75 um. Beyond it come 8.0 um to the coupling MIM's Metal5 plate, 0.6 um of
plate, the 40 um MIM and 0.6 um of plate again, so the cell is
2 x 62.95 = 125.90 um wide. It runs from the bottom plate edge of the stage 1
coupling MIM at -18.145 um to the top plate edge of the smoothing MIMs at
139.265 um, which is 157.41 um. The product is 19818 um2, as signoff reports.

Whole CI run
------------

Run: ``taskset -c 0,1 .ci/run`` on a fresh clone of commit f6ea444, with an
empty HOME, on 2026-12-25. It ended green in 44 min 40 s, while other work of
ours ran on six other cores. A run at 01f8067, with the wire resistance study
and the mended stacks, ended green in 40 min 48 s beside the trial with wire
resistance and other work. signoff's spec check took 1175 s of it. ``make
check-benches`` took about 22 minutes, about 10 for the second simulations with
the drive-off holds at tt and ff_hot and 736 s for the slow tests. The runs at
d71cc76 and 9c8b898, before the holds, took 35 min 48 s and 35 min 33 s. The
budget is 60 minutes on 2 cores.

Bench times
-----------

Run: ``taskset -c 2-5 .venv/bin/python scripts/bench_times.py --corner ss_cold
--workers 4``, one ngspice thread a run and one core each, twice on
2026-12-25. The first run was at commit 9c8b898, while the settling study ran
on two other cores and a CI run on two more. The second was at commit d71cc76,
whose leak deck adds 16 operating points, while a CI run used two other cores.
ss_cold is the slowest corner. This script runs leak at the corner's own
-40 C, where signoff runs it at 27 C, so only its time stands here.

.. list-table::
   :header-rows: 1

   * - bench
     - first run
     - second run
     - budget
   * - dc (990 cycles)
     - 53.2 s
     - 70.4 s
     - 60 s, over in the second run
   * - half (990 cycles)
     - 50.6 s
     - 69.7 s
     - 60 s, over in the second run
   * - leak (450 cycles and 1 us)
     - 58.9 s
     - 95.7 s
     -
   * - rise (1350-cycle level run, t90 8.70 us)
     - 534.7 s
     - 573.9 s
     - 8 min, over

The dc and half runs took a third longer in the second run, with only the leak
deck changed between them, so they do not meet their budget reliably. The overruns are
listed in signoff/pending under alevolt:dc_run_time, alevolt:half_run_time and
alevolt:rise_run_time, since the sizing loop is what the budgets are for. The run lengths come from the settling study below.

Settling at ss_cold
-------------------

Run: ``.venv/bin/python scripts/settling.py`` at commit 9c8b898 on
2026-12-25, on two cores. The rise deck's level run starts from 1.8 V and the dc run from
0.8 V, so the two bracket the steady output.

.. list-table::
   :header-rows: 1

   * - run
     - output
     - move over the last 60 cycles
   * - dc, 630 cycles
     - 0.9691 V
     - 2.35 mV and 0.80 points, past both goals
   * - dc, 990 cycles
     - 0.9748 V
     - 0.39 mV and 0.22 points
   * - rise level run, 630 cycles
     - 0.9989 V
     - 9.07 mV, so the deck prints no t90
   * - rise level run, 1350 cycles
     - 0.9764 V
     - 0.19 mV

Longer leak transients at tt
----------------------------

Run: ``taskset -c 2-5 .venv/bin/python scripts/leak_hold.py`` at commit
d71cc76 on 2026-12-25, one core a run. The drive-off hold below replaced this
study, and the script is gone since. Each run is the leak deck at tt with a
longer hold after the drive stops. The held current is the mean over the last
100 ns of the hold. idis_found is the operating point in the directions and
from the o1 and o2 read at that time, and idis the largest over all latch
directions.

.. list-table::
   :header-rows: 1

   * - hold
     - held current
     - a - b, smallest to largest
     - idis
     - idis_found
     - run time
   * - 1 us
     - 7.28 nA
     - 0.0034 to 0.230 V
     - 1.491 nA
     - 1.454 nA
     - 73 s
   * - 2 us
     - 32.8 nA
     - 0.020 to 0.451 V
     - 1.491 nA
     - 0.644 nA
     - 107 s
   * - 4 us
     - 66.8 nA
     - 0.073 to 0.452 V
     - 1.491 nA
     - 1.490 nA
     - 183 s
   * - 6 us
     - 214 nA
     - 0.208 to 0.452 V
     - 1.491 nA
     - 1.490 nA
     - 260 s

The held current keeps rising while the stages regenerate. The state found
after 2 us leaks less than the others, and idis, the largest over every latch
state, does not move with the hold.

Second simulations
------------------

Run: ``taskset -c 0,1 .venv/bin/python -m alevolt.benchcheck`` at commit
3aaaabd on 2026-12-25, on two cores, after ``signoff run
signoff/rectifier.toml`` on the views of that commit. It took about 11 minutes.

.. list-table::
   :header-rows: 1

   * - check
     - bench
     - second
     - error
     - bound
   * - dc.pce at a 10 ps step, tt, 240 cycles
     - 59.83 %
     - 60.00 %
     - 0.18 points
     - 1 point
   * - dc.vout at a 10 ps step, tt, 240 cycles
     - 1282.0 mV
     - 1282.1 mV
     - 0.08 mV
     - 2 mV
   * - dc.pce from the raw waveform, tt, 240 cycles
     - 59.83 %
     - 60.00 %
     - 0.17 points
     - 1 point
   * - rise.t90 against the quasi-static load line, ss_cold
     - 8.70 us
     - 8.87 us
     - 2.0 %
     - 10 %
   * - settled hold against its operating point, tt
     - 0.6442 nA
     - 0.6440 nA
     - factor 1.00
     - factor 2
   * - leak.idis against the settled hold, tt
     - 1.491 nA
     - 0.644 nA
     - none
     - idis at least the hold
   * - settled hold against its operating point, ff_hot at 27 C
     - 3.770 nA
     - 3.770 nA
     - factor 1.00
     - factor 2
   * - leak.idis against the settled hold, ff_hot at 27 C
     - 8.699 nA
     - 3.770 nA
     - none
     - idis at least the hold

Drive-off hold
--------------

Run: the same as the second simulations above. The discharge row is judged at
27 C at every corner, so the hold at ff_hot runs the ff models at 27 C as
well. The peak and the charge leave out the first nanosecond after the
restart, and the droop is that of 100 pF as if out stayed held at vdd.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ff_hot at 27 C
   * - settled current at 128 ms
     - 0.644 nA
     - 3.770 nA
   * - operating point from the hold's end state
     - 0.644 nA
     - 3.770 nA
   * - idis of the leak deck, from the signoff run
     - 1.491 nA
     - 8.699 nA
   * - peak current
     - 246.8 nA
     - 580.5 nA
   * - time of the peak after the switch-off
     - 6.19 us
     - 1.71 us
   * - current within 2 % of its settled value after
     - 19.3 ms
     - 4.77 ms
   * - charge drawn from out until then
     - 8.79 pC
     - 13.09 pC
   * - droop of 100 pF from that charge
     - 87.9 mV
     - 130.9 mV

The CI run at 01f8067, with the mended coupling stacks, gave the same settled
currents and operating points, peaks of 250.2 nA at 6.26 us at tt and 587.9 nA
at 1.74 us at ff_hot, and charges of 8.80 and 13.09 pC.

The latching pulse is over within about 8 us at tt. After it, o1 and o2 drift
down on leakage for tens of milliseconds, and the current from out rises with
them, from 0.16 nA at 20 us to 0.64 nA at tt. So most of the charge is this
slow rise and not the pulse. idis, the largest latched operating point over
every direction and two starts, lies above the settled hold at both corners,
by a factor of 2.3 at each.

Drift step of the hold
~~~~~~~~~~~~~~~~~~~~~~

Run: ``taskset -c 4-7 .venv/bin/python scripts/hold_step.py`` at commit
3aaaabd on 2026-12-25, one core a run. Each hold lasts 32 ms and is compared at
halvings of its length from 0.125 to 32 ms.

.. list-table::
   :header-rows: 1

   * - corner
     - run time at 1 us
     - run time at 100 ns
     - largest difference in the current, o1 and o2
   * - tt
     - 145 s
     - 737 s
     - 0.14 %, in the current at 0.25 ms
   * - ff_hot at 27 C
     - 151 s
     - 728 s
     - 0.02 %

Parasitic estimate against Magic
--------------------------------

Run: ``taskset -c 2-5 make check-parasitics`` at commit 6df9ed0 on
2026-12-25, with the mended coupling stacks. The bound on each net is 20 % or
2 fF, whichever is larger.

.. list-table::
   :header-rows: 1

   * - net
     - Magic (fF)
     - estimate (fF)
     - error
   * - a1, b1
     - 53.92, 55.22
     - 58.79, 58.87
     - +9.0 %, +6.6 %
   * - a2, b2
     - 55.60, 56.48
     - 59.06, 58.60
     - +6.2 %, +3.8 %
   * - a3, b3
     - 55.23, 54.03
     - 60.37, 57.29
     - +9.3 %, +6.0 %
   * - o1, o2
     - 52.62, 50.69
     - 53.50, 52.75
     - +1.7 %, +4.1 %
   * - out
     - 43.40
     - 43.13
     - -0.6 %
   * - rfp, rfn
     - 57.06, 57.05
     - 49.36, 49.36
     - -13.5 %, -13.5 %

The dc bench at tt on the estimate netlist, now with its resistors, reads
1.3147 V and 73.05 %, against 1.3185 V and 73.79 % on Magic's netlist with
wire resistance, within the 20 mV and 2 points of the check. Before the mend
and without resistance in either, the CI run at f6ea444 read 1.3168 V and
76.11 % on the estimate against 1.3252 V and 76.08 % on Magic's netlist with
capacitance only.

We checked the estimate's arithmetic by hand in tests/test_parasitics.py. A
lone Metal5 plate gives Magic's area and fringe values, a Metal2 plate over
Metal1 couples at the overlap value, the drain diffusion of MN1_1 is
5 x 0.38 um2, and its gate resistance is ten fingers of
7 ohm x (1.0/3 + 0.36)/0.30 in parallel with 12 poly contacts of 15 ohm. A
coupling stack is three levels of nine vias of 9 ohm and three TopVia1 of
2.2 ohm, and a drain strip of MN1_1 three diffusion contacts of 17 ohm and one
Via1 of 9 ohm, five strips in parallel.

``taskset -c 4 make bench`` (scripts/bench_template.py), run three times at
commit f34f41f on 2026-12-25 while two CI runs used four other cores, gave
medians of 45.5 to 46.4 ms for one evaluation of the template without its cut
layers, its estimate and the model at tt over 100 runs, against the budget of
10 ms for one template evaluation. The equations alone took 3.0 ms. At b6236b3,
with the cut layers drawn, the same evaluation took 57.9 and 59.6 ms, and at
9c8b898, before the model, the template and its estimate took 52.6 to 57.3 ms,
16 ms of it the template and 43 ms the estimate's region operations. The overrun is listed under alevolt:template_time.

Wire resistance
---------------

Magic writes each net of its netlist with wire resistance as a mesh. In the
first layout single resistors of the switching nets reached 17.5 kOhm, but
the mesh's parallel paths keep the resistance between two device pins of a net
at most 59 Ohm. scripts/net_resistance.py finds this by solving the mesh of
each net. The table gives, for each layout, the resistor at the coupling MIM's
top plate, the resistance from that plate to the device pins of its net, and
the largest between any two pins.

.. list-table::
   :header-rows: 1

   * - layout
     - resistor at the plate
     - plate to pins
     - any two pins
   * - first layout, a1 and b1
     - 29.9 and 30.4 Ohm
     - 46 to 59 Ohm
     - 56 and 59 Ohm
   * - mended, a1 and b1
     - 4.5 and 4.7 Ohm
     - 21 to 30 Ohm
     - 39 and 46 Ohm

The large series element sat at the plate. It is the via stack beside each
coupling MIM, 6.5 um outside the transistor rows on the drain track, which
climbed from Metal2 to TopMetal1 through one Via2, one Via3, one Via4 and one
TopVia1. The kit's Magic technology file gives a nominal 9 Ohm for each of
Via1 to Via4 and 2.2 Ohm for TopVia1, so by hand the stack is 3 x 9 + 2.2 =
29.2 Ohm, and its Metal pads add the rest of Magic's 29.9 Ohm. The resistance
is real, and Magic's extraction is right for this cell. All the current of one
side of a stage passes through it, in series with a coupling MIM whose
reactance at 900 MHz is about 74 Ohm.

We mended the template there. It now draws each coupling stack with 3 x 3
arrays of Via2, Via3 and Via4 and a row of three TopVia1 along the TopMetal1
strap, 3.7 Ohm by hand. The TopVia1 row stays in the strap's width, because a
wider TopMetal1 pad beside the strap left a notch that TM1.b refuses. Each
Metal3 line now also meets the drain tracks through two Via2 instead of one.
What remains between the plate and the pins is mostly one Via1 of 9 Ohm and
three diffusion contacts of 17 Ohm on each strip, many strips in parallel.

The dc bench at tt and ss_cold gave these figures on Magic's netlist with
capacitance only (c), on Magic's netlist with wire resistance (rc), and on the
estimate netlist.

.. list-table::
   :header-rows: 1

   * - netlist
     - vout at tt (V)
     - PCE at tt (%)
     - vout at ss_cold (V)
     - PCE at ss_cold (%)
   * - first layout, Magic c
     - 1.3252
     - 76.08
     - 0.9748
     - 59.57
   * - first layout, Magic rc
     - 1.3112
     - 68.20
     - 0.9593
     - 52.33
   * - first layout, estimate without resistance
     - 1.3168
     - 76.11
     - not run
     - not run
   * - mended, Magic c
     - 1.3246
     - 76.08
     - 0.9735
     - 59.51
   * - mended, Magic rc
     - 1.3185
     - 73.79
     - 0.9691
     - 57.46
   * - mended, estimate
     - 1.3147
     - 73.05
     - 0.9570
     - 55.93

Runs for the first layout, on 2026-12-25 at commit f3f2926: the rc netlist came
from ``signoff extract`` with a copy of signoff/rectifier.toml that adds
``parasitics = "rc"`` to the cell, and the four Magic runs used the dc deck
through ``alevolt.spice.run`` from a script we did not keep, one core a run.
The estimate's figure is that of ``make check-parasitics`` in the CI run at
f6ea444, whose layout is the same. Runs for the mended layout: ``taskset -c
2-7 .venv/bin/python scripts/wire_resistance.py --workers 6`` and
``.venv/bin/python scripts/net_resistance.py`` at commit 6df9ed0 on
2026-12-25, one core a run with six side by side. The first layout's row of
the resistance table comes from the same net_resistance.py on the rc netlist
of f3f2926.

The mend won back 5.6 points of PCE at tt and 5.1 at ss_cold. With wire
resistance the cell still reads 2.3 and 2.1 points below capacitance only.
The dc_output row at ss_cold, already pending, reads 4.4 mV lower with it.

The estimate now puts a resistor in series with each gate, from the poly of
its fingers and its gate contacts, one before each coupling MIM's top plate for
its via stack, and one before each diffusion terminal on a switching net for
its strips. The same script shorts each group in turn on the estimate at tt.
The coupling stacks change PCE by 2.90 points, the gates by 0.10 and the strips
by 0.05. The gate resistors are in because the plan asks for them, and the
strips stay in although they are below the 0.5 points that would call for
them, since they cost nothing in the loop. At tt the estimate reads 0.74 points
and 3.8 mV below Magic's rc netlist, within the 2 points and 20 mV of ``make
check-parasitics``. At ss_cold it reads 1.53 points and 12.1 mV below. Part of
that is the poly's own resistance, which the estimate puts into each gate and
which Magic's technology file does not extract.

The same run timed the dc bench at ss_cold at 64.0 s on the netlist with
capacitance only and 91.9 s with wire resistance, 1.44 times as long. Sign-off
stays on capacitance only, because the move does not fit the CI budget. In the
CI run at f6ea444, which took 44 min 40 s on 2 cores, signoff's spec check took
1175 s, and ``make check-benches``, which simulates signoff's own netlist, about
22 minutes. Both would grow about 1.44 times with wire resistance, which puts
CI at about 63 minutes. So the signed-off figures are those of capacitance
only, and the rc figures above are the ones to read beside them.

A trial CI run on a fresh clone of 6df9ed0 with ``parasitics = "rc"`` added to
the cell in signoff/rectifier.toml, ``taskset -c 6,7 .ci/run`` on 2026-12-25
beside the CI run of 01f8067 on two other cores, took 1645 s in signoff's
spec check against 1081 s for the other run's, 1.52 times as long. Its
``make check-parasitics`` failed, because the per-net comparison reads the
configuration's own extraction, whose nets the resistances split. The whole
trial took 58 min 14 s without the dc runs of that check and without
check-model, which came later, so sign-off with wire resistance would pass
60 minutes. Its drive-off holds gave the same settled currents as with
capacitance only. The slow test that follows a continuous run with the restart
missed there, with the current 0.31 % off after 1 to 2 us against its bound of
0.1 %, where capacitance only gives 0.04 %. A move to rc would have to look at
the restart on the resistive mesh first. Its spec check gave every row with
wire resistance.

.. list-table::
   :header-rows: 1

   * - row
     - tt
     - ss_cold
     - ff_hot
   * - dc_output (V)
     - 1.319
     - 0.969
     - 1.337
   * - pce (%)
     - 73.8
     - 57.5
     - 59.4
   * - discharge (nA), at 27 C
     - 1.49
     - 0.097
     - 8.69
   * - rise (us)
     - 4.32
     - 8.80
     - 2.26
   * - dc_output_mismatch (V)
     - 1.317 to 1.321
     -
     -
   * - pce_half (%), stretch
     - 1.9
     - 0.002
     - 27.8

Range ends of the template
--------------------------

Run: ``taskset -c 2-7 .venv/bin/python scripts/study_extremes.py --workers 3``
at commit 6df9ed0 on 2026-12-25, with the mended coupling stacks, which took
2 min 27 s on 6 cores. A run at 9c8b898, before the mend, gave the same table
in 5 min 49 s on 2 cores. Each point changes
one parameter of the starting size to the end of its range, except all_low and
all_high, which set every parameter to that end. The design points are in
tests/cases/extremes/. Each point ran signoff's drc, lvs and faults with the
three fault patches, and the area comes from the template at the same commit.
The starting size is the CI run's signoff run, where four fault entries ran.

.. list-table::
   :header-rows: 1

   * - point
     - width x height (um)
     - area (um2)
     - drc
     - lvs
     - faults caught
   * - starting size
     - 125.90 x 157.41
     - 19818
     - pass
     - pass
     - 3 of 3
   * - finger_width 0.6
     - 125.90 x 157.41
     - 19818
     - pass
     - pass
     - 3 of 3
   * - finger_width 5.0
     - 125.90 x 157.41
     - 19818
     - pass
     - pass
     - 3 of 3
   * - fingers 1
     - 113.66 x 157.41
     - 17891
     - pass
     - pass
     - 3 of 3
   * - fingers 40
     - 166.70 x 157.41
     - 26240
     - pass
     - pass
     - 3 of 3
   * - pmos_offset 0
     - 112.30 x 157.41
     - 17677
     - pass
     - pass
     - 3 of 3
   * - pmos_offset 40
     - 166.70 x 157.41
     - 26240
     - pass
     - pass
     - 3 of 3
   * - length 0.13
     - 119.10 x 157.41
     - 18748
     - pass
     - pass
     - 3 of 3
   * - length 1.0
     - 153.90 x 157.41
     - 24225
     - pass
     - pass
     - 3 of 3
   * - length_ratio 1.0
     - 125.90 x 157.41
     - 19818
     - pass
     - pass
     - 3 of 3
   * - length_ratio 3.0
     - 149.90 x 157.41
     - 23596
     - pass
     - pass
     - 3 of 3
   * - coupling_side 10
     - 93.70 x 70.94
     - 6647
     - pass
     - pass
     - 3 of 3
   * - coupling_side 75
     - 195.90 x 262.41
     - 51406
     - pass
     - pass
     - 3 of 3
   * - smoothing_side 5
     - 125.90 x 137.41
     - 17300
     - pass
     - pass
     - 3 of 3
   * - smoothing_side 75
     - 231.40 x 207.41
     - 47995
     - pass
     - pass
     - 3 of 3
   * - all_low
     - 39.72 x 48.54
     - 1928
     - pass
     - pass
     - 3 of 3
   * - all_high
     - 709.50 x 312.41
     - 221655
     - pass
     - pass
     - 3 of 3

The height stays at 157.41 um for every transistor parameter, because the
40 um coupling MIM sets the stage pitch until the transistor rows grow past it.
The three smoothing MIMs sit in one row above stage 3, so a large
smoothing_side widens the cell quickly. The sizing loop will see that in the
area term. The drawn rules were run at these 16 points only, not over the
whole range.

Our own rule scripts
--------------------

Besides signoff's DRC, we measure two of the kit's rules with scripts of our
own in rules/, which ``make rules`` runs on the built cell and CI runs after
the KLayout LVS. Both take their layer numbers from alevolt/pdk.py and cite
"SG13G2 Layout Rules" for their values.

.. list-table::
   :header-rows: 1

   * - script
     - rule
     - what it measures
   * - rules/latchup.py
     - LU.b, section 7.2
     - every point of each N+ active area in the p-well lies within 20 um of
       a p+ tie in the p-well
   * - rules/wide_spacing.py
     - M1.e and M1.f (5.16), Mn.e and Mn.f (5.17), TM2.bR (5.25)
     - the space beside a line wider than 0.3 um on Metal1 or 0.39 um on
       Metal2 to Metal5 over a parallel run above 1 um, at least 0.22 and
       0.24 um, 0.6 um where the width and the run pass 10 um, and 5 um on
       TopMetal2 beside a line wider than 5 um over a run above 50 um

Each prints every violation with its place in the cell's own um and then the
worst, and exits 1 on a violation and 2 in one line when it cannot read the
layout or finds a layer missing that the cell must have.

The two scripts are stricter than the kit's deck in two places. The deck
flags an N+ area only when it touches none of the 20 um regions grown around
the ties, so a strip of 41 um between two ties, or one whose far end lies
20.01 um from its tie, passes there. Our script finds the farthest point of
each part of every N+ area, exactly to the database unit for axis-aligned
shapes, and fails both. The deck's way of pairing a metal with its wide part
also passes two wide lines that face each other, such as two Metal2 lines of
0.4 um at 0.22 um, which our script fails. We ran the kit's deck on the two
strips, and a copy of its statements for these rules on the facing lines, in
KLayout's batch mode.

On the sized cell and on the 16 range ends of tests/cases/extremes/ both
scripts are clean. rectifier3 has no shapes on TopMetal2, so TM2.bR has
nothing to check there.

.. list-table::
   :header-rows: 1

   * - layout
     - LU.b, farthest N+ point from its nearest tie
     - wide-line spacing
   * - rectifier3
     - 3.490 um at (73.690, 21.120)
     - clean
   * - all_high
     - 7.100 um
     - clean
   * - finger_width_high
     - 7.100 um
     - clean
   * - all_low and finger_width_low
     - 2.700 um
     - clean
   * - the other 12 range ends
     - 3.100 um
     - clean

``tests/test_rules_on_cells.py`` draws the 17 layouts
and runs both scripts on each in ``make test``, in about 13 s.

Run: ``.venv/bin/python rules/latchup.py`` and ``rules/wide_spacing.py
--require Metal1 Metal2 Metal3 Metal4 Metal5`` on build/gds/rectifier3.gds and
on each range end drawn with ``alevolt draw`` into a folder of
``mktemp -d``, at commits 004c42b and 5fc77bc on 2026-12-26, 18.5 s and
19.1 s with the drawing on two cores.
