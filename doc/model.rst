Model
=====

The sizing loop spends most of its evaluations on a model of rectifier3
instead of ngspice. alevolt/cycle_model.py follows each stage's four switches
along one drive cycle, with their currents from a lookup of the kit's own
channel current, and gives for a design point, its in-loop estimate and a
corner the gain of each stage, vout and PCE into 100 kOhm, the current at a
held output (the load line, which gives t90) and the same at half drive.
alevolt/discharge.py solves the latched stages with the drive off for the
discharge. The model has three factors a corner, which the loop fits on its
simulated points and ``alevolt check-model`` fits on the committed fit points.

Our first model wrote each stage as twice its node amplitude less the output
current times a resistance. It missed ngspice by up to 0.28 V in vout, 0.48 V
in a gain and 24 points of PCE on the check points, and its factors ran to
their clamps. The section "Sizing loop" of the architecture says why, and we
removed it. Its hand calculation, its first look at the error and its fitted
factors are in this file's history before commit f6747b2.

Equations
---------

In stage k the switching nodes are a = Va + Â sin θ and b = Va - Â sin θ, at
32 phase points θ = 2π j / 32. Â is the drive amplitude A divided by the
coupling MIM Cc against the node capacitance,

.. math::

   \hat{A} = A \frac{C_c}{C_c + s_g C_g + C_o}

where Cg is the gates' share of the node, Co the rest (the wiring with the
a-b part twice, the drains' junctions and overlaps), both from the model's
inputs below, and s_g the fitted gate scale. MN1 has its drain on a, its gate
on b and its source on the stage's input, and MP1 its drain on a, its gate on
b and its source and well on the stage's output. Each device's current at each
phase is the lookup's at its own VGS, VDS and VSB, with the kind's fitted
threshold shift taken off VGS, times its fingers. The NMOS bulk is vss, so an
NMOS of stage 2 or 3 sees its input as VSB. MN2 and MP2 see at θ what MN1 and
MP1 see at θ + π, so they carry the same cycle mean, and a and b at θ and
π - θ are the same, so a mean needs only 17 distinct phases.

No DC flows through a coupling MIM, so over a cycle the NMOS charge that leaves
a equals the PMOS charge that enters it. The two sides of a stage together
carry the load current, which flows through the three stages in series. With
the cycle means of MN1 and MP1 written as In,k and Ip,k, each stage gives two
equations,

.. math::

   \overline{I_{n,k}} - \overline{I_{p,k}} = 0, \qquad
   2 \overline{I_{p,k}} = \frac{V_\mathrm{out}}{R_L}

for six unknowns, Va of each stage, o1, o2 and out. Newton's method solves
them with its Jacobian by differences, for many candidates in one array call.
A stage's NMOS sees only Va and the stage's input, and its PMOS only Va and the
stage's output, so one trial that moves every Va and one that moves every
input and output give the whole Jacobian. No voltage moves more than 0.1 V a
step, and a candidate is solved when every residual is within 0.1 nA. It gets
a status, converged, not converged after 40 steps or outside the lookup, and a
candidate that fails never stops the others.

PCE is the load power over the load power, the switches' mean dissipation
(each device's current times its drain-source voltage, averaged over the
cycle) and the loss in each coupling stack's resistance R, which carries the
current ω Cc (A - Â):

.. math::

   \mathrm{PCE} = \frac{P_L}{P_L + P_\mathrm{switches} + \sum_k R_k \left(\omega C_c (A - \hat{A}_k)\right)^2}

With out held instead of loaded, the same solve gives the current that the
cell delivers at that output, a point of the load line. t90 comes from the
load line at 0.1, 0.5 and 0.9 of the model's own vout through the same
quasi-static integration into 100 pF and 100 kOhm as the sampled t90. A
model output that has collapsed gives held outputs too close together for the
load line, and then the model gives no t90. The half drive is the same solve at
0.15 V.

In the sizing loop, a candidate whose solve does not converge at a corner gets
no figures of that corner and a reason. It ranks as a failed run, with each
missing figure counted as a whole target missed, and a simulated point that the
model could not predict counts as a miss of the model's round.
tests/test_synthesis.py plants such a candidate among three that the model
solves and checks that it gets the largest shortfall.

The discharge
~~~~~~~~~~~~~

With the drive off and out held at vdd, the stages latch. In each stage one
of a and b sits near the output and the other near the input, and the current
that the held source delivers flows through all three stages in series.
alevolt/discharge.py solves that DC point for many candidates at once, with
eight unknowns, a and b of each stage, o1 and o2, and a current balance at
each. It starts from the latched state that the leak bench's second start
uses, with o1 and o2 at thirds of vdd, and runs damped Newton steps of at most
0.05 V. By symmetry every latch direction gives the same current. A point
whose latch has a loop gain of 1 or more in any stage is a saddle, which the
status names as not latched. The discharge runs on the lookup's tt grid for
tt and on its ff grid at 27 C for ff_hot, since the leak bench runs ff_hot's
process at 27 C, and it takes the threshold shifts fitted at tt and ff_hot.

Hand calculation
----------------

At the starting size at tt, stage 1 works out by hand from its inputs and the
lookup. The coupling MIM of 40 um is 2406.4 fF. The node holds 67.34 fF of
gates and 119.63 fF of the rest, so the divider gives Â1 = 0.3 V x 2406.4 /
(2406.4 + 186.97) = 278.37 mV. The model's solution puts Va1 at 231.75 mV and
o1 at 446.08 mV. At four of the 32 phases the devices then see these
voltages, and their currents are ten NMOS fingers or twenty PMOS fingers of 1
x 0.3 um from ``Lookup.current``.

.. list-table::
   :header-rows: 1

   * - phase
     - a, b (mV)
     - MN1, VGS and VDS (mV)
     - MN1 current
     - MP1, VSG and VSD (mV)
     - MP1 current
   * - 0
     - 231.75, 231.75
     - 231.75, 231.75
     - 0.662 uA
     - 214.33, 214.33
     - 0.066 uA
   * - 8 (θ = π/2)
     - 510.12, -46.62
     - -46.62, 510.12
     - 0.23 nA
     - 492.70, -64.04
     - -56.58 uA
   * - 16 (θ = π)
     - 231.75, 231.75
     - 231.75, 231.75
     - 0.662 uA
     - 214.33, 214.33
     - 0.066 uA
   * - 24 (θ = 3π/2)
     - -46.62, 510.12
     - 510.12, -46.62
     - -90.40 uA
     - -64.04, 492.70
     - 0.02 nA

A current below zero flows the device's reverse way, here from the input into
a and from a into o1. Near its peak a device conducts backwards, with VDS of
some tens of millivolts, and it carries 14 times the mean. ngspice's peaks
along the dc bench's waveform at the same point were 90.31 uA for MN1_1 and
56.64 uA for MP1_1 (doc/logs/lookup/devicecheck.txt). Over the cycle both
means come to -6.534 uA, half of the load current 1.3067 V / 100 kOhm. The
load takes 17.08 uW, the switches dissipate 5.40 uW and the coupling stacks
0.97 uW, so PCE is 72.8 %.

tests/test_cycle_model.py holds the model's currents at phases 0, 5, 13 and 24
of one stage to the lookup's values by hand within 1e-9, with and without
threshold shifts, and MN2 and MP2 to MN1 and MP1 half a cycle later. It also
holds the swing, the coupling loss, the load power and PCE to their hand
calculation.

Run: the figures above come from ``cycle_model.solve`` and ``Lookup.current``
on the lookup of commit 8ce9dde, at commit 3cf871a on 2026-12-26.

The switches' current
---------------------

The cycle-averaged model needs each switch's channel current at its own gate,
drain and bulk voltages along the whole cycle, forward and reverse. We take it
from a lookup of the kit's own channel current, PSP's ``ids`` and not the
terminal current, which ``python -m alevolt.lookup`` (``make lookup``) sweeps
in ngspice into build/lookup/. The same sweep records each device's gate
current into its source and into its drain, PSP's ``igs`` and ``igd``, which
only the discharge reads. The lookup is never committed. Its generator is,
and so is a small fixture of it in tests/cases/lookup/, which ``python -m
alevolt.lookup --fixture`` makes.

One finger of each kind sits at each of 13 lengths from 0.13 um, the shortest
NMOS of the box, to 3 um, the longest PMOS that length_ratio allows, evenly
on a log scale. The grid holds VGS from -0.8 to 1.4 V in 20 mV steps, VDS at
16 values from 5 mV to 1.5 V, denser at low VDS, and VSB from -0.4 to 1.5 V in
0.1 V steps. A PMOS is swept as the mirror image of an NMOS, so its voltages
are magnitudes and a negative VSB puts its well below its source. The sweep
runs at finger widths of 0.6, 1, 2 and 5 um, at tt, ss_cold and ff_hot and at
ff at 27 C for the discharge. Each file holds ln(ids / (1 - exp(-VDS/UT))) of
one kind at one corner, which is smooth over the grid and stays finite as VDS
goes to zero, and the two gate currents as asinh(i / 1 aA), which is their log
magnitude with its sign and stays linear through zero, where they change sign.

``lookup.Lookup.current`` gives the current of many devices in one call, each
with its own length and finger width. It interpolates linearly in VGS, VDS,
VSB and the log of the length, and the current per um linearly in 1/W between
the two nearest widths. With VDS below zero the drain and the source swap roles.
A device outside the grid's widths or lengths fails, and a voltage beyond the
grid is held at its edge.

The plan named widths of 0.6, 2 and 5 um. With those three, the device check
below missed at ss_cold by 5.9 % in the reverse charge and 5.5 % in the peak
current of stage 3's NMOS, whose 1 um fingers lie between 0.6 and 2 um. With
1 um added, its largest error fell to 3.0 %, so the lookup keeps the fourth
width. With the gate currents it takes 118 s to make on 2 cores and 170 MB in
build/, besides 710 MB of the sweep's own output in build/lookup/runs.

Run: ``PDK=ihp-sg13g2 taskset -c 0,1 .venv/bin/python -m alevolt.lookup
--workers 2`` at commit 8ce9dde on 2026-12-26. Its channel currents are the
same to the bit as those of the lookup made at commit 72d8495 without the gate
currents, in 95 s.

Device checks
~~~~~~~~~~~~~

``python -m alevolt.devicecheck`` (``make check-devices``) runs the dc bench at
the starting size on the estimate netlist at tt and ss_cold with 128 points a
cycle, and samples the gate, drain, source and bulk voltages and the channel
current of all 12 switches at 32 phases of the last cycle. From those voltages
the lookup gives each device's current, times its count of fingers. The charge
that each device carries each way in a cycle must agree within 5 % of its whole
charge per cycle, and its peak current within 5 % of the simulated peak. A
second check runs one device of 12 fingers of 5 um at three biases in ngspice
and compares it with twelve single fingers from the lookup, within 1 %. It
takes a width, a length and biases on the grid's nodes, so that it judges how
the fingers add up and not the interpolation.

.. list-table::
   :header-rows: 1

   * - check
     - tt
     - ss_cold
     - bound
   * - forward charge, NMOS and PMOS
     - 1.06 % and 0.01 %
     - 0.65 % and 0.00 %
     - 5 %
   * - reverse charge, NMOS and PMOS
     - 2.33 % and 1.30 %
     - 3.04 % and 2.15 %
     - 5 %
   * - peak current, NMOS and PMOS
     - 2.18 % and 1.21 %
     - 2.48 % and 1.69 %
     - 5 %
   * - 12 fingers against 12 x 1, NMOS and PMOS
     - 0.00 % and 0.00 %
     -
     - 1 %

Each figure is the largest over the devices of its kind. Every comparison
passes, and the largest is stage 2's NMOS at ss_cold. The run took 19 s on 2
cores. Its whole output is doc/logs/lookup/devicecheck.txt.

Run: ``PDK=ihp-sg13g2 taskset -c 4,5 .venv/bin/python -m alevolt.devicecheck``
at commit 72d8495 on 2026-12-26, on the lookup of the run above. The same
command at commit 9c1865e, which adds the second simulation of the
cycle-averaged model below, gave the same figures, and its output is the one
in doc/logs/lookup/.

The gates' large-signal capacitance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The device table keeps its EKV parameters for the hand calculation. Beside it,
data/gate_charge.csv holds each kind's large-signal gate capacitance against
gate voltage, Qg(VG) / (VG W L) at 0.3, 0.6, 0.9 and 1.2 V, at every corner and
length of the table. ``make characterise`` takes it from a 12 ns gate ramp from
0 to 1.2 V with source, drain and bulk at 0 V, whose gate current it
integrates, because the kit's PSP gives capacitances but no gate charge at an
operating point. Integrating the small-signal gate capacitance over 121 DC
points instead agreed within 0.03 %, in a trial that we did not keep. The
device table came out byte for byte as before. At 1.2 V the large-signal value
lies between 0.86 and 1.14 times the table's small-signal one.

``python -m alevolt.gate_capacitance`` compares the step of the gate charge of
an NMOS of 1 x 0.37 um at tt from 0.9 to 1.2 V with a hand calculation from the
kit's model card, within 10 %. The oxide capacitance of 15.41 fF/um2 (TOXO
2.2404 nm) times the channel area of 1.01 x 0.2974 um, after WOT, DWQ, LAP and
DLQ, gives 4.630 fF. The overlaps give 0.916 fF (LOV 29.42 nm on each side)
and the outer fringe 0.396 fF (CFRW), 5.942 fF in all. ngspice gives 4.998 fF,
15.9 % less, so the check misses and stands under alevolt:model_error. The
model card lowers the capacitance of the inverted channel below that of the
physical oxide. In trials that we did not keep, turning off its quantum
correction (QMC = 0) brought the simulated value to 5.524 fF (-7.0 %), and
turning off the gate depletion as well to 5.619 fF (-5.4 %). Without the
fringe term the hand calculation gives 5.546 fF and the check would pass at
-9.9 %, but the model carries that fringe, so we keep it in.

Run: ``PDK=ihp-sg13g2 taskset -c 6,7 .venv/bin/python -m alevolt.characterise``
and ``.venv/bin/python -m alevolt.gate_capacitance`` at commit 8811420 on
2026-12-26. The characterisation took 5.0 to 5.4 s.

The device table
----------------

The first model read its switches from EKV parameters, which we keep in a
device table for hand calculations and for the node capacitance study below.
``make characterise`` runs benches/characterise/mos.sp, one device of each kind
1 um wide, at tt, ss_cold and ff_hot, at seven lengths from 0.13 to 3.0 um on
a log scale (the NMOS box and the longest PMOS that length_ratio allows) and at
VSB of 0, 0.3, 0.6, 0.9 and 1.2 V. It writes data/device_table.csv. The
slope factor comes from the steepest subthreshold slope of the saturated
transfer curve, the threshold is the gate voltage where gm n UT / Id falls to
0.5 / ln 2, which is the EKV point of zero normalised overdrive, and the
specific current is the current there over ln(2)^2. The body factor and surface
potential come from a fit of the threshold over VSB, and the gate capacitance
from a 1 MHz run with the gate at 1.2 V.

Run: ``make characterise`` at commit 000a88e on 2026-12-25, 5 s on one core.
A few rows at 0.37 um:

.. list-table::
   :header-rows: 1

   * - device and corner
     - VT at VSB 0 and 1.2 V
     - n at VSB 0
     - Is per square
     - gate capacitance
   * - NMOS, tt
     - 0.295, 0.409 V
     - 1.254
     - 918 nA
     - 11.2 fF/um2
   * - NMOS, ss_cold
     - 0.388, 0.503 V
     - 1.187
     - 621 nA
     - 11.4 fF/um2
   * - NMOS, ff_hot
     - 0.200, 0.319 V
     - 1.260
     - 1028 nA
     - 11.3 fF/um2
   * - PMOS, tt
     - 0.387, 0.552 V
     - 1.283
     - 319 nA
     - 10.0 fF/um2
   * - PMOS, ss_cold
     - 0.462, 0.624 V
     - 1.253
     - 243 nA
     - 9.9 fF/um2
   * - PMOS, ff_hot
     - 0.306, 0.474 V
     - 1.317
     - 413 nA
     - 10.3 fF/um2

A second method checks the threshold. tests/test_characterise.py reruns the deck
at tt and compares each threshold at VSB 0 with the intercept of the steepest
tangent to the square root of the current. The two differ by 0.6 to 46 mV over
the seven lengths and both devices, the PMOS most, and the test's bound is
50 mV. At ff_hot the table is taken at 85 C.

Fit and check
-------------

``alevolt sample`` simulates a fixed-seed Latin hypercube of the box on the
estimate netlist: dc at the three corners, half at tt, dc with out held at
0.1, 0.5 and 0.9 of its level at ss_cold for the load line, and leak at tt and
ff_hot at 27 C. A run has settled when vout, o1 and o2 each moved by at most
2 mV and 0.5 % of its value over the last window, and PCE by at most 0.5
points. A held run has out held, so it has settled when o1 and o2 moved within
their goals.

The dc deck runs a run that has not settled again from the same start, with
three times the cycles of the run before. The sampler asks it for two such
retries, at 2970 and 8910 cycles, and gives a half run the same two itself.
The sizing loop and sign-off keep the deck's one retry, which bounds their
time. A run that still moves after 8910 cycles is left empty with its reason,
and a held run that still moves leaves no t90.

We count a point as settled at a corner when its dc run there settled and no
other run of that corner failed or moved. At ss_cold those are the held runs
and the t90 that they give, and at tt and ff_hot the leak run. The half run
counts at no corner, since neither the fit nor the check reads it. With
``--settled N`` the sampler draws further points of the pool until N of them
are settled at each corner, and with ``--weak N`` until N of those at ss_cold
have a stage 3 under 0.2 V. It fails in one line when the pool runs out
first.

``fit.read_points`` leaves out every figure of a run that a point's reasons
name, and with an unsettled dc run at ss_cold the load line as well, so no
figure of a run that failed or moved enters the fit or the check. The fit and
the check both work corner by corner and figure by figure, so a point still
serves at the corners whose runs settled.

The fit points are 48 of seed 1, in tests/cases/model_fit_points.csv, and the
check points 16 of seed 2 from a pool of 64, in
tests/cases/model_check_points.csv. Both CSVs hold the hash of each deck, the
template and the estimate. The settled points of each file are these.

.. list-table::
   :header-rows: 1

   * - points
     - tt
     - ss_cold
     - ff_hot
     - at ss_cold with stage 3 under 0.2 V
   * - fit, 48
     - 45
     - 37
     - 44
     - 25
   * - check, 16
     - 13
     - 12
     - 15
     - 9

The first 16 points of the pool already held 12 settled points at each corner
and 9 weak ones, so the sampler drew no more.

Run: ``PDK=ihp-sg13g2 taskset -c 4-7 .venv/bin/alevolt sample --points 48
--seed 1 --workers 4`` and ``--points 16 --seed 2 --weak 6 --settled 12 --pool
64``, into those files, one after the other on 2026-12-26. The fit points took
28 minutes at commit ac32058 and the check points 10 minutes at commit 66cab86,
which changed no deck and no code of the sampler. The check run then waited
3 minutes more for the pool's points that had started ahead.

Before that, commit 34d363f had sampled the points of commit 670edc7 again
with one retry, after the leak deck gained its resting test and the dc deck its
settling on o1 and o2. Its doc/logs/points/ marks the points that this changed,
45 of 48 fit points and 15 of 16 check points, most by the new settling of the
half runs and by the mended leak deck's discharge. There, check point 2_9 at tt,
whose output had collapsed to 38 mV, became unsettled, while check point 2_14
at ss_cold, collapsed to 2.6 mV, still settled, since its o1 and o2 moved by
0.66 and 0.13 mV over the last window, within their goals.

We sampled the points again so that every run gets the longer try. The points
of commit cfab66c, made with one retry, are those that doc/logs/points/
compares with these (``scripts/compare_points.py``). 24 of the 48 fit points
and 8 of the 16 check points differ, and no run that had settled before is
unsettled now. Among the fit points 21 dc runs and 11 half runs settled with
the third run, and among the check points 4 dc runs and 3 half runs. The
load line of a point whose dc run at ss_cold now settled gives new figures, and
so do the held runs of fit points 1_10 and 1_17 and check points 2_2 and 2_5,
which now took the third run. No held run is left unsettled.

Still unsettled after 8910 cycles are 16 dc runs on 13 fit points and 7 dc
runs on 5 check points, besides 24 and 8 half runs. Check point 2_6 moves at
every corner. The load line of fit points 1_0 and 1_26 and of check point 2_8
never meets its load. Check point 2_9, whose dc run at ss_cold settled only
now, has its output collapsed to 0.7 mV with stage 3 reversed by 0.48 V, and
it counts as settled and weak.

The fit
~~~~~~~

The model has three factors a corner, a threshold shift of each kind in
volts, which moves VGS of every device of that kind, and a scale on the gates'
share of the node capacitance. Hooke-Jeeves fits them corner by corner within
the box of -0.1 to 0.1 V for the shifts and 0.5 to 2 for the scale, from 0, 0
and 1 with a first step of 0.02 and at most 400 evaluations. Its cost is the
sum over the settled points of the squared errors of vout, each stage's gain
and PCE, each over its bound (50 mV, 30 mV and 5 points). A point whose solve
does not converge counts as ten bounds off in each figure, so that the cost
stays finite. A factor that ends on its bound is printed, because then the
equations and not the factor carry the error. In the plan's prototype a current
scale traded against the threshold shifts and pulled one ss_cold point from 39
to 61 mV, so the model has none. The discharge takes the shifts
fitted at tt and at ff_hot, the latter at 27 C, and the gate scale does not
enter it.

In the sizing loop the fit takes the simulated points within delta of the
incumbent, at least 10 of them. The design review asked us to keep that count,
which five factors needed, although the model now has three, so that the
trust region behaves as before. Each round starts Hooke-Jeeves from the last
round's factors. tests/test_cyclecheck.py shows that the fit recovers planted
factors of 0.03 V, -0.02 V and 1.2 from eight candidates that the model itself
solved, within 2 mV and 2 %, and that a planted shift of 0.15 V, past the box,
ends on its bound and is reported.

Against ngspice
~~~~~~~~~~~~~~~

``alevolt check-model`` (``make check-model``) fits the factors on the settled
fit points and compares the model with the settled check points at each
corner, first with no factor and then with the fitted ones. It compares vout,
each stage's gain and PCE of the dc runs, t90 at ss_cold from the model's own
load line, and the discharge at tt and ff_hot against the leak bench. It
refuses point files sampled with other decks, template or estimate, and it
simulates two check points again at tt, which must read as in their CSV. A
bound exceeded makes it exit with 1, and CI lists that as a miss under
alevolt:model_error while signoff/pending holds the row.

The fitted factors:

.. list-table::
   :header-rows: 1

   * - corner
     - NMOS shift
     - PMOS shift
     - gate scale
     - on a bound
   * - tt
     - -0.0050 V
     - 0.0025 V
     - 0.921
     - none
   * - ss_cold
     - 0.0003 V
     - 0.0042 V
     - 0.809
     - none
   * - ff_hot
     - -0.0077 V
     - -0.0156 V
     - 1.031
     - none

The largest and the median error over 13 check points at tt and ss_cold and
15 at ff_hot, with the point of each fitted largest:

.. list-table::
   :header-rows: 1

   * - figure
     - bound
     - tt, unfitted and fitted
     - ss_cold, unfitted and fitted
     - ff_hot, unfitted and fitted
   * - vout, largest
     - 50 mV
     - 47 and 47 mV (2_3)
     - 117 and 51 mV (2_1)
     - 92 and 53 mV (2_14)
   * - vout, median
     -
     - 9 and 15 mV
     - 7 and 6 mV
     - 6 and 11 mV
   * - each stage's gain, largest
     - 30 mV
     - 25 and 30 mV (2_3)
     - 479 and 479 mV (2_9)
     - 36 and 23 mV (2_14)
   * - each stage's gain, median
     -
     - 5 and 6 mV
     - 12 and 10 mV
     - 3 and 5 mV
   * - PCE, largest
     - 5 points
     - 2.9 and 4.0 (2_2)
     - 7.4 and 3.0 (2_15)
     - 6.7 and 3.9 (2_1)
   * - PCE, median
     -
     - 1.4 and 0.9
     - 0.6 and 0.7
     - 0.8 and 2.1
   * - t90, largest of the 11 points whose model output has not collapsed
     - 20 %
     -
     - 8.8 and 13.6 % (2_1)
     -
   * - t90, median of all 12
     -
     -
     - 2.7 and 5.8 %
     -
   * - discharge, largest ratio
     - 2
     - 2.14 and 1.91 (2_5)
     -
     - 2.35 and 1.74 (2_4)
   * - discharge, median ratio
     -
     - 1.27 and 1.19
     -
     - 1.07 and 1.30

The fitted factors are small, shifts of -0.016 to 0.004 V and gate scales of
0.81 to 1.03, and none ends on its bound. With them the model misses vout by
51 mV at ss_cold (check point 2_1) and 53 mV at ff_hot (2_14), and one gain at
ss_cold by 0.48 V at check point 2_9, whose output has collapsed to 0.7 mV
with stage 3 reversed. At check point 2_14 at ss_cold, whose output ngspice
puts at 2.6 mV, the model's output collapses to 0.1 mV, its held outputs fall
together and its load line gives no t90, which counts as a miss. Every other
figure meets its bound, the discharge only once fitted. The resistive model
missed by up to 0.28 V in vout, 0.48 V in a gain and 24 points of PCE on the
same points. The misses stand under alevolt:model_error in signoff/pending.

Run: ``PDK=ihp-sg13g2 taskset -c 4,5 .venv/bin/python -m alevolt check-model
--resimulate 2`` at commit 9afbbaf on 2026-12-26, 56 s on two cores. It
simulated check points 2_0 and 2_1 again at tt, and both read as in the CSV.
Its whole output is doc/logs/model/check_model.txt.

The discharge against the leak bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``python -m alevolt.discharge`` compares the model's discharge, unfitted, with
the leak bench on every fit and check point.

.. list-table::
   :header-rows: 1

   * - corner
     - points
     - largest ratio
     - median ratio
   * - tt
     - 48 fit and 16 check
     - 2.68 (1_16)
     - 1.15
   * - ff_hot
     - 48 fit and 16 check
     - 2.35 (2_4)
     - 1.06

With the channel current alone the model read low at every point, by up to
2.99 at tt and 2.39 at ff_hot. ngspice operating points of the latched state
showed why. The two on devices of stage 3 have 0.8 to 0.95 V on their gates,
and their gate tunnelling current, which flows from out to o2 around the off
devices, was 35 to 70 % of idis, 9.4 of 22.8 nA at check point 2_0 at tt. With
the kit's gate current switched off in a copied model card, ngspice and the
model agreed within 2 to 6 % wherever ngspice settled in the same state. So
the lookup now holds each device's gate current into its source and into its
drain beside its channel current, and the discharge balances it at every node.

What remains is a difference of state. The leak bench reports the largest
current of its 16 resting operating points, and at every point that still
misses, that state has stage 2 balanced (at 1_16 stage 3 as well), which the
model's latch sees as a saddle with a loop gain of 1.3 to 5. It drifts only a
few millivolts in the bench's 20 us resting test, so the bench accepts it. At
check point 2_5 at tt the latched state draws 1.359 nA in ngspice, which the
bench prints as idis_least, and the model gives 1.361 nA. Against idis_least
the model's largest ratio is 1.76 at tt and 2.04 at ff_hot, with medians of
1.04 and 1.03. At 1_33 and 1_5 all 16 of the bench's starts end with stage 2
balanced. The bench's reading of such a slowly drifting state as the
discharge errs on the safe side of the limit, and we leave it as it is.

Run: ``PDK=ihp-sg13g2 taskset -c 0,1 .venv/bin/python -m alevolt.discharge
--lookup build/lookup`` with the code of commit bee2240 and the lookup made at
commit 8ce9dde, on 2026-12-26, whose output is doc/logs/model/discharge.txt.
The ngspice operating points that split the gate current and the states ran
in a scratch folder outside the repository and are not kept.

Node capacitance at short channels
----------------------------------

The cycle-averaged prototype missed vout at one point by 56 to 67 mV, and it
put that point's node at 928 fF against 843 fF from its simulated amplitude.
We measured the switching nodes of ten points to see which part of the node
capacitance an estimate gets wrong at short channels.

``scripts/node_capacitance.py`` draws each point's estimate netlist, runs the
dc bench's circuit at tt with its own control section, and keeps the last of
990 cycles at 128 points. It makes no retry, as the bench would for a run
that has not settled. The amplitude Â of each switching node is the
magnitude of its fundamental, and it implies the node capacitance
Cn = Cc (A / Â - 1), with A the drive's fundamental and Cc the coupling MIM
from ``cycle_inputs.mim_capacitance``. The same run saves the current through
each gate, drain and via stack resistor, each device's channel current, and
PSP's gate-drain overlap capacitance and drain junction capacitance along the
cycle. So we get each simulated part of the node's charge on the same
fundamental: the gates on the node, the drains on the node less their channel
current, and the MIM's own current. The capacitive part of the MIM's current
agrees with the implied figure within 3.3 fF at every node.

Beside these the script adds up the parts that an estimate would give.

.. list-table::
   :header-rows: 1

   * - part
     - how the script takes it
   * - wiring
     - ``extract.estimate``'s sum over the net's capacitances, as the model
       reads it
   * - a-b again
     - the wiring between a and b once more, since b swings against a
   * - gates, table
     - data/gate_charge.csv per W L, interpolated in log length, along each
       gate's simulated voltage against its source
   * - gates, split
     - the same table as charge per W, interpolated linearly in L between its
       two nearest lengths, which is a part per W L and a part per W
   * - overlaps to the other node
     - the gate-drain overlap of the gates on the node once more, because the
       table holds it with the drain at 0 V and here the drain is the other node
   * - drain overlaps and junctions
     - PSP's cgdol against the gate (the other node) and cjd against the bulk
       of the drains on the node, along the simulated voltages
   * - poly over Activ
     - the estimate's capacitance of the net less that of the same template
       with its GatPoly cut back off Activ

"From the parts" is wiring, gates from the table, drain overlaps and
junctions. "Mended" is the same with a-b again, the overlaps to the other node
and the split table. The table below gives node a1 of each point. The other
five nodes of a point imply within 2.9 % of a1 at 0.14 to 0.25 um, within
4.4 % at the starting size and 2_12, and within 8.3 % at 2_5, whose third
stage reads lowest. Every part is in fF.

.. list-table::
   :header-rows: 1

   * - point
     - NMOS and PMOS length (um)
     - Cn implied (fF)
     - from the parts (fF)
     - mended (fF)
     - wiring
     - a-b again
     - gates, table and split
     - gates, simulated
     - overlaps to the other node
     - drain overlaps and junctions
     - drains, simulated
     - poly over Activ
   * - 1_6
     - 0.14, 0.37
     - 374.4
     - 337.2 (-9.9 %)
     - 399.2 (+6.6 %)
     - 80.8
     - 25.1
     - 162.8, 162.2
     - 166.4
     - 37.5
     - 75.0, 18.7
     - 101.9
     - 12.4
   * - 2_4
     - 0.15, 0.32
     - 246.7
     - 206.3 (-16.4 %)
     - 251.0 (+1.7 %)
     - 88.3
     - 28.9
     - 77.2, 76.4
     - 77.8
     - 16.5
     - 33.0, 7.8
     - 48.6
     - 4.7
   * - 1_37
     - 0.16, 0.30
     - 55.6
     - 42.6 (-23.4 %)
     - 51.7 (-7.0 %)
     - 21.3
     - 5.4
     - 11.4, 11.2
     - 16.2
     - 3.9
     - 7.8, 2.2
     - 11.6
     - 1.0
   * - 1_14
     - 0.18, 0.27
     - 232.6
     - 199.5 (-14.2 %)
     - 233.2 (+0.3 %)
     - 52.3
     - 13.8
     - 95.7, 94.7
     - 100.4
     - 20.8
     - 41.7, 9.8
     - 62.0
     - 6.7
   * - 1_15
     - 0.18, 0.20
     - 1362.2
     - 1249.8 (-8.3 %)
     - 1483.5 (+8.9 %)
     - 251.7
     - 76.8
     - 577.3, 566.7
     - 612.2
     - 167.5
     - 335.0, 85.8
     - 421.8
     - 56.7
   * - 2_7
     - 0.21, 0.41
     - 466.7
     - 389.5 (-16.5 %)
     - 471.4 (+1.0 %)
     - 146.5
     - 53.8
     - 171.0, 170.2
     - 169.2
     - 29.0
     - 58.0, 13.9
     - 94.5
     - 8.8
   * - 2_8
     - 0.25, 0.42
     - 843.6
     - 771.2 (-8.6 %)
     - 901.6 (+6.9 %)
     - 154.1
     - 45.8
     - 392.9, 388.4
     - 414.6
     - 89.2
     - 178.3, 45.9
     - 229.3
     - 32.4
   * - starting size
     - 0.30, 0.30
     - 179.8
     - 150.6 (-16.2 %)
     - 181.1 (+0.7 %)
     - 58.8
     - 19.3
     - 62.4, 61.7
     - 63.4
     - 11.9
     - 23.8, 5.6
     - 37.3
     - 3.6
   * - 2_12
     - 0.53, 0.94
     - 405.4
     - 312.9 (-22.8 %)
     - 372.4 (-8.1 %)
     - 117.4
     - 45.9
     - 160.3, 159.7
     - 165.9
     - 14.2
     - 28.4, 6.7
     - 73.4
     - 4.3
   * - 2_5
     - 0.99, 1.35
     - 431.4
     - 299.0 (-30.7 %)
     - 355.0 (-17.7 %)
     - 121.1
     - 44.9
     - 149.0, 148.5
     - 181.6
     - 11.6
     - 23.1, 5.8
     - 81.5
     - 2.2

Run: ``PDK=ihp-sg13g2 taskset -c 0,1 .venv/bin/python
scripts/node_capacitance.py --workers 2`` at commit 02065d6 on 2026-12-26,
about 2 minutes on 2 cores. Every figure of this section comes from that run,
whose whole output is doc/logs/node_capacitance/node_capacitance.txt. The
points are check and fit points of tests/cases/ as committed at c83aeb9, and
the starting size.

Point 2_8 implies 843.6 fF at a1 and 838 to 846 fF at its other nodes, so it
is very likely the prototype's point, although the prototype is not in the
repository and we cannot say what its 928 fF counted.

What the three suspects amount to
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The gate charge table is normalised per W L and interpolated in log length.
At the table's own lengths that loses nothing, because W L times the table
gives back the charge of the characterised device whatever its split. Between
lengths it does, and the split table moves the gates by 0.2 to 10.6 fF, 0.1 to
0.8 % of the node, the most at 1_15. It also moves them down, while the
simulated gates lie above both at every point but 2_7. The part per W is smaller
than the design review's finding on the node capacitance supposed. At 0.6 V it is 40 to 47 % of the NMOS's charge at
0.14 to 0.18 um and 18 to 27 % of the PMOS's at those points, so at short
channels the overlaps and fringe are not most of the gate.

The poly over Activ is 1.0 to 56.7 fF, 0.5 to 4.2 % of the node, the most
at 1_15 and 2_8 with their many wide fingers. It is a double count, since the
device model already carries the gate over its channel, but it sits in the
estimate netlist as much as in the model's sum. So it makes the estimate
netlist's node larger than the extracted cell's, and it opens no gap between
the model and the runs that it is fitted to. We ran the same points again on
netlists whose estimate leaves it out. The implied node fell by 1.2 to 69.5 fF,
a little more than the poly column, because the cut poly also faces the other
node less. At 2_8 it fell from 843.6 to 805.5 fF and the amplitude of a1 rose
from 145.8 to 149.3 mV, at 1_15 from 1362.2 to 1292.7 fF and from 111.9 to
115.6 mV.

None of the three explains the gap. The present model's gates, the device
table's small-signal value at 1.2 V times W L, read 1.2 to 2.0 times the
simulated gates at every point, 837.5 against 414.6 fF at 2_8, because the
gates never get near 1.2 V.

Where the estimate goes wrong
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The present model counts the wiring and the gates only, and leaves out the
drains on the node, which are 18 to 31 % of the simulated node at every point.
Their overlaps to the other node and their junctions make 76 to 100 % of the
simulated drains at 0.14 to 0.30 um and 35 to 48 % at 0.53 and 0.99 um, where
the drains' own channel charge against the other node's gate grows with L.

Even with the drains, the parts that an estimate adds fall 8 to 23 % short at
0.14 to 0.25 um and 23 to 31 % at 0.53 and 0.99 um. The shortfall is the
charge between a and b. The a-b wiring and the overlap of each gate on the
node to its drain, which is the other node, see twice the swing of either,
since b swings against a, and a sum of capacitances to a quiet node counts
them once.

With a-b again, the overlaps to the other node and the split table, the mended
sum lands within -7.0 to +8.9 % at the short channels and +0.7 % at the
starting size. It overshoots at 1_15, 2_8 and 1_6, and there the excess is in
the gates. The table's charge and the overlaps to the other node read 16 to
22 % above the simulated gates at every point from 0.14 to 0.30 um but 1_37,
and 12 % below at 0.99 um. At 2_8 that is 482.1 against 414.6 fF, and it
leaves the mended node 58 fF high, which by the divider puts Â 3.4 % low. The
table holds each gate's charge with its drain on its source, while here the
drain is the other node and swings against the gate. We have not
characterised the gate charge that way, so why the table overstates the
short gates stays open. 1_37, with one finger a device, is the exception, its
gates 6 % above the table's parts, which we did not explain either.

What we propose
~~~~~~~~~~~~~~~

The mend lands with the model and changes neither extract.py nor the sampled
points.

#. Count the wiring between a and b twice.
#. Add the drains on the node, their junctions from the estimate's as, ad, ps
   and pd and their gate-drain overlaps twice, and add the overlaps of the
   gates on the node to the other node once more.
#. Read the gate charge table as charge per W, linearly in L between its
   lengths, which is exact at its lengths and costs nothing.
#. Drop the poly over Activ from the estimate, together with the points'
   next sampling, since it changes the estimate netlist.
#. Characterise the gate charge with the drain driven against the gate along
   the switching waveform, so that the gates' share at short channels and the
   drains' channel charge at long ones come from the device model.

Steps 1 to 3 give the mended column above, within 9 % at every short-channel
point. With step 4 as well, on the netlists without the poly, the mended sum
reads -7.2 to +9.3 % against the implied node at the short channels, 385.2
against 360.4 fF at 1_6, 245.0 against 240.8 fF at 2_4 and 861.9 against
805.5 fF at 2_8. Step 5 is meant for the remaining 6.9 to 9.3 % at 1_6, 2_8
and 1_15, and it has not been run, so we cannot yet say how much of it it
closes.

Run: ``PDK=ihp-sg13g2 taskset -c 0,1 .venv/bin/python
scripts/node_capacitance.py --workers 2 --without-poly`` at commit fbae4cc on
2026-12-26, whose output is doc/logs/node_capacitance/without_poly.txt.

Inputs of the cycle-averaged model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``alevolt/cycle_inputs.py`` turns a design point, its estimate and a corner
into the inputs of the cycle-averaged model, and it carries steps 1 to 3 of
the mend. ``inputs(point, corner)`` gives one candidate as arrays with a
leading axis of 1, and ``stack`` puts many candidates along that axis.

.. list-table::
   :header-rows: 1

   * - input
     - shape
     - what it holds
   * - coupling
     - (n, 3), F
     - each stage's coupling MIM from ``mim_capacitance`` at the
       corner's capacitor section
   * - node_gates
     - (n, 3), F
     - the gates on the switching node, from the gate charge table read as
       charge per W and linear in L, over the gate's swing
   * - node_other
     - (n, 3), F
     - the node's wiring with the a-b part twice, the drains' junctions, their
       overlaps twice and the gates' overlaps to the other node once more
   * - coupling_resistance
     - (n, 3), ohm
     - the estimate's stack resistance of the MIM plate net
   * - nmos_length, nmos_finger_width, nmos_fingers, pmos_length,
       pmos_finger_width, pmos_fingers
     - (n,)
     - the devices of ``Design``, the PMOS with fingers + pmos_offset and
       length times length_ratio

The node's capacitance depends on the window that its gates and drains see,
which the model's solution sets. Without a solution we take the unloaded
stage. Each stage adds twice its node amplitude, the nodes swing around the
middle of its input and output, and the amplitude comes from the divider with
the node itself, found by a fixed point at full drive. A caller that knows
the stages' gains can pass them, and the gates and junctions are then read
over that window. Of a stage's two nodes we take the larger, and of its two
stacks the larger resistance, since they give the smaller amplitude and the
larger loss.

The study read the overlaps and junctions from PSP's operating point along
simulated waveforms, which the loop cannot run for every candidate. So we
take them from the kit's model card in sg13g2_moslv_parm.lib, with the
corner's factors from cornerMOSlv.lib. The overlap is EPSROXO, LOV and TOXOVO
with PSP's depletion of the overlap region by NOVO, plus the outer fringe
CFRW. The junction is JUNCAP2's CJORBOT on the estimate's AD, CJORSTI on PD
less the width and CJORGAT on the width (the card's SWJUNCAP is 3), each with
its VBIR and grading. The junctions are taken at the card's reference
temperature. In stage 1, over the unloaded window, node_other reads 0.0 to
0.6 % above the study's sum at a1 of the wiring, a-b again and PSP's simulated
overlaps and junctions, both taken from the two logs. A first version without
the overlap's depletion read the gates' overlaps to the other node 10 to 16 %
above the study's, and since the overlaps count three times we did not keep
it.

We compared Cn = node_gates + node_other with the larger node that the
study's runs implied in each stage, at tt. The second window takes the gains
of the same points' sampled dc runs at tt in tests/cases, which the sampler
ran and not the study. The starting size has no sampled run. The errors are
the least and greatest over the three stages.

.. list-table::
   :header-rows: 1

   * - point
     - NMOS length (um)
     - Cn implied, stage 1 (fF)
     - Cn, unloaded, stage 1 (fF)
     - error, unloaded
     - error, sampled gains
   * - 1_6
     - 0.14
     - 374.4
     - 411.1
     - +9.8 to +10.2 %
     - +2.7 to +7.0 %
   * - 2_4
     - 0.15
     - 246.7
     - 256.3
     - +3.9 to +4.9 %
     - +1.7 to +2.8 %
   * - 1_37
     - 0.16
     - 55.6
     - 54.4
     - -2.2 to -1.4 %
     - -5.3 to -5.0 %
   * - 1_14
     - 0.18
     - 232.6
     - 238.6
     - +2.6 to +3.5 %
     - +0.4 to +1.3 %
   * - 1_15
     - 0.18
     - 1362.2
     - 1488.6
     - +8.6 to +9.3 %
     - +9.2 to +9.7 %
   * - 2_7
     - 0.21
     - 466.7
     - 484.9
     - +3.9 to +5.6 %
     - +1.5 to +2.6 %
   * - 2_8
     - 0.25
     - 843.6
     - 903.5
     - +6.8 to +7.2 %
     - +7.3 to +7.6 %
   * - starting size
     - 0.30
     - 179.8
     - 187.0
     - +4.0 to +7.5 %
     - no sampled run
   * - 2_12
     - 0.53
     - 405.4
     - 411.1
     - +1.4 to +2.6 %
     - -6.4 to -5.8 %
   * - 2_5
     - 0.99
     - 431.4
     - 425.2
     - -1.4 to +5.6 %
     - -15.1 to -7.6 %

At the short channels the inputs reach -2.2 to +10.2 % over the unloaded
window and -5.3 to +9.7 % over the sampled gains, against -7.0 to +8.9 % of
the study's mend at a1 over the simulated waveforms. The excess sits in the
gates, as in the study. At 1_6 the unloaded window reads the gates at 173.4
fF against 162.6 fF over the sampled gains, because under load the gates
swing less far above their sources. 1_15 and 2_8, whose outputs had
collapsed, stay 7 to 10 % high over either window, which step 5 is meant to
explain. At 0.53 and 0.99 um the unloaded window lands within -1.4 to +5.6 %
because its gates read high, by about as much as the drains' channel charge
that no part carries. Over the sampled gains the same points read -15.1 to -5.8 %,
so we do not count the long channels as mended.

Run: ``PDK=ihp-sg13g2 taskset -c 5-7 .venv/bin/python -m
alevolt.cycle_inputs`` at commit d0d2094 on 2026-12-26, 2 s on one core, whose output is doc/logs/node_capacitance/cycle_inputs.txt. It reads
the implied nodes from doc/logs/node_capacitance/node_capacitance.txt and
runs no ngspice. One call of ``inputs`` at the starting size with its
estimate given took 14 ms a corner in a single timing, beside about 45 ms for the template
and its estimate.

The node window from the solution
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The design review asked us to take the gates' charge over the window that the
model's solution gives, rather than the unloaded window, and to update the
amplitude inside the Newton loop. Before paying for that, we measured whether
it helps. ``scripts/node_window.py`` solves with the unloaded inputs, rebuilds
each candidate's inputs over its solved gains and solves again, up to three
passes or until the gains move less than 1 mV, and fits the factors with the
window of the factors being tried.

It makes the model worse. Fitted, the largest vout error grows from 47, 51 and
53 mV to 105, 111 and 84 mV at tt, ss_cold and ff_hot, and PCE from 4.0, 3.0
and 3.9 to 9.0, 6.9 and 7.4 points. The figures that get worse are the
heavily loaded points with long channels, 0.60 to 0.98 um. Their solved gains
lie far below the unloaded window, so their gates sit lower and their share of
the node drops. At check point 2_1 at tt the node falls from 761 to 588 fF and
vout rises from 0.489 to 0.638 V against ngspice's 0.487 V. The unloaded
window reads the gates high there by about the drains' channel charge that no
part of the inputs carries (see "Inputs of the cycle-averaged model"), and the
solved window takes that cover away. One gate scale a corner cannot absorb an
error that grows with the length, so we keep the unloaded window until the
drains' channel charge is in the inputs. A pass costs 11 to 12 ms of inputs a
corner, and a candidate needed about two.

Run: ``PDK=ihp-sg13g2 taskset -c 4,5 .venv/bin/python scripts/node_window.py
--lookup build/lookup`` with the code of commit d7508a5 on 2026-12-26, 7 min
35 s on two cores, whose output is doc/logs/model/node_window.txt.

The second simulation
---------------------

At the starting size at tt, ``python -m alevolt.devicecheck`` also compares the
model's solution of stage 1 with the waveform of the dc run that the lookup's
check saves. The model's charge of MN1_1 and MP1_1 per cycle each way lies
within 0.2 to 1.2 % of the device's whole charge against the bound of 5 %, and
its Va1 of 231.75 mV within 0.01 mV of the mean of a1 and b1 over the cycle,
against 10 mV (doc/logs/lookup/devicecheck.txt, at commit 9c1865e).

Speed
-----

``make bench`` runs ``scripts/bench_cycle_model.py``, which solves 14 fit
points at the three corners, once a corner at a time and once with all three
corners in one call, and ``scripts/bench_template.py``, which times one
evaluation of the loop's model with its template, estimate and inputs.

.. list-table::
   :header-rows: 1

   * - what is timed
     - time
     - the plan's target
   * - the model, 14 candidates, a corner at a time
     - 1.63 to 1.79 ms a candidate
     - well under 1 ms
   * - the model, 14 candidates, three corners in one call
     - 1.17 to 1.30 ms a candidate
     - well under 1 ms
   * - one loop evaluation with the template, its estimate, the inputs at
       three corners and the model with t90
     - 78.5 ms, of which the model's solves take 13.5 ms
     - 10 ms

The model took 2.83 to 3.09 ms a candidate at commit f8bd468. Commit 5266a7a
solves all corners in one Newton loop with one lookup call an iteration, lets
the two moved trials share the base point's grid cells, interpolates one axis
at a time with the length first and finds a cell of an even axis by
arithmetic. Every figure of the model stayed within 3e-12 V of what it was on
all fit and check points. About two thirds of the time is now work per
lookup point, close to what numpy can do, and a third the fixed cost of up to
12 iterations. A larger Newton step saved a fifth but moved the solutions of
the collapsed points by up to 25 mV, and an analytic Jacobian was no faster, so
we took neither. The time stands under alevolt:model_speed.

In the loop the template and its estimate take about 45 ms a point and the
inputs about 11 ms a corner, so the loop would not speed up in step with the
model. That stands under alevolt:template_time.

Run: ``PDK=ihp-sg13g2 taskset -c 3 .venv/bin/python
scripts/bench_cycle_model.py``, three rounds at each commit on an otherwise
idle machine, and ``PDK=ihp-sg13g2 taskset -c 6,7 .venv/bin/python
scripts/bench_template.py --runs 5`` at commit 9afbbaf, on 2026-12-26.
