Model
=====

The sizing loop will spend most of its evaluations on a model of rectifier3
instead of ngspice. alevolt/model.py computes, from a design point, its in-loop
estimate, the device table and a corner, the gain of each stage, vout and PCE
at full and half drive into 100 kOhm, the output current at a held output
(the load line, which gives t90), and the settled discharge. Every term carries
a fitting factor per corner. The sections up to the first look use factors
of 1, and the last one fits them and checks the fit on points it never saw.

Equations
---------

Each stage is a cross-coupled pair of inverters whose switching nodes a and b
hang on the coupling MIMs. The MIM of capacitance C divides the drive amplitude
A against the capacitance of its switching node, Cn, which is the node's wiring
from the estimate and the gates of the two devices that it drives:

.. math::

   a_k = A \frac{C}{C + k_\mathrm{div} C_n}

Without load a stage adds 2 a_k. Under the output current I it adds less, by
I times its output resistance, the charge pump's 1/(2 f C) and the on
resistance of one NMOS and one PMOS in series:

.. math::

   \Delta V_k = 2 a_k - (I + I_{\mathrm{rev},k})
   \left( \frac{k_\mathrm{pump}}{2 f C} + k_\mathrm{sw} \left( \frac{1}{g_n} + \frac{1}{g_p} \right) \right)

The gate of a switch swings 2 a_k against its source. Each switch conductance
is written in the EKV form, which holds from weak to strong inversion, with the
threshold VT, slope factor n and specific current Is per square that the device
table gives at the device's length and its own source-bulk voltage. The NMOS
of stage k has its source on the stage input and its bulk on vss, so its VSB is
the stage's input voltage. The PMOS has source and well on the stage output.

.. math::

   v = \frac{V_{GS} - V_T(V_{SB})}{2 n U_T}, \qquad
   g = I_s \frac{W}{L} \frac{\ln(1 + e^{v}) }{U_T (1 + e^{-v})}

In strong inversion this is the familiar beta (VGS - VT), and in weak
inversion it falls off exponentially, so stage 3 at ss_cold, which switches
near its threshold, keeps a finite and positive gain. I_rev,k is the
current of the off devices at zero gate-source voltage, Is (W/L) ln(1 + exp(-VT
/ (2 n UT)))^2 for each kind, times k_rev, which flows back across the stage.

The three stages share one output current, which is vout over the load, or
the unknown when the output is held. The stage voltages set each NMOS's VSB,
so the model solves them together by a fixed-point iteration of at most 200
steps and stops with an error when they do not converge.

PCE is the load power over the load power and three losses: conduction,
(I + I_rev,k)^2 times the stage's output resistance, the reverse current
times the stage voltage, and the parasitic loss of the node current through
each coupling stack's resistance from the estimate, (2 pi f Cn a_k)^2 R_stack
times k_par. The discharge is the off-current of stage 3's NMOS and PMOS at zero
gate-source voltage, times k_dis. t90 comes from the held-output currents at
0.1, 0.5 and 0.9 of vout through the same quasi-static integration as the
check of the rise bench.

Device table
------------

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
50 mV. At ff_hot the table is taken at 85 C, while the discharge row runs at
27 C, which k_dis will have to carry.

Hand calculation
----------------

At the starting size at tt, from the estimate and the device table:

.. list-table::
   :header-rows: 1

   * - term
     - by hand
     - model
   * - coupling MIM, 1.5 fF/um2 x 1600 um2 + 0.04 fF/um x 160 um
     - 2406.4 fF
     - 2406.4 fF
   * - charge pump, 1 / (2 x 900 MHz x 2406.4 fF)
     - 230.87 Ohm
     - 230.87 Ohm
   * - a1: 58.79 fF of wiring, 3 um2 of NMOS gate at 11.71 fF/um2, 6 um2 of PMOS
       gate at 10.29 fF/um2
     - 155.66 fF
     - 155.66 fF
   * - amplitude of a1, 0.3 V x 2406.4 / (2406.4 + 155.66)
     - 0.2818 V
     - 0.2818 V
   * - NMOS at VGS 0.5635 V, VT 0.3145 V, n 1.264, Is 868 nA x 33.3: v = 3.81
     - 238.5 Ohm
     - 238.5 Ohm
   * - PMOS at VSG 0.5635 V, VT 0.3943 V, n 1.313, Is 330 nA x 66.7: v = 2.49
     - 494.3 Ohm
     - 494.3 Ohm
   * - gain of stage 1, 2 x 0.2818 V - 16.39 uA x (230.9 + 732.8) Ohm
     - 0.5478 V
     - 0.5478 V

tests/test_model.py holds the model to these figures within 0.5 %.

Speed
-----

The loop will evaluate the template, its estimate and the equations for every
model point. ``make bench`` at commit f34f41f gave a median of 45.5 to 46.4 ms
for one such evaluation at tt, of which the equations took 3.0 ms, against the
plan's 10 ms (doc/results.rst). For the loop the template leaves out its cut
layers, which are 8716 of its 9731 shapes and which the estimate never reads,
and the estimate skips the pairs of shapes whose bounding boxes cannot touch.
Neither changes a figure. tests/test_parasitics.py holds the estimate equal to
the one recorded before these changes, at the starting size and the 16 range
ends, with and without the cut layers. Most of the rest of the time is the
estimate's region operations, and bringing it under 10 ms needs the estimate computed from the rectangles
themselves, which is not done. The overrun stands under alevolt:template_time in
signoff/pending.

A first look at the error
-------------------------

Run: ``taskset -c 2-5 .venv/bin/python scripts/model_first_look.py --workers 4``
at commit bd4eca9 on 2026-12-25. The dc bench ran on the estimate netlist of
each point, beside the model with every factor at 1.

.. list-table::
   :header-rows: 1

   * - point, corner
     - gains simulated (V)
     - gains of the model (V)
     - vout, simulated and model (V)
     - PCE, simulated and model (%)
   * - starting size, tt
     - 0.447, 0.443, 0.425
     - 0.548, 0.546, 0.544
     - 1.315, 1.638
     - 73.1, 94.6
   * - starting size, ss_cold
     - 0.419, 0.374, 0.164
     - 0.538, 0.535, 0.527
     - 0.957, 1.600
     - 55.9, 92.9
   * - starting size, ff_hot
     - 0.443, 0.446, 0.446
     - 0.553, 0.553, 0.552
     - 1.335, 1.657
     - 59.0, 94.8
   * - fingers 20, pmos_offset 20, tt
     - 0.440, 0.440, 0.430
     - 0.523, 0.522, 0.521
     - 1.310, 1.566
     - 67.4, 89.7
   * - fingers 20, pmos_offset 20, ss_cold
     - 0.417, 0.375, 0.161
     - 0.512, 0.509, 0.500
     - 0.953, 1.521
     - 53.0, 88.0
   * - length 0.6, tt
     - 0.399, 0.398, 0.390
     - 0.518, 0.516, 0.514
     - 1.187, 1.548
     - 65.9, 89.1
   * - length 0.6, ss_cold
     - 0.318, 0.317, 0.277
     - 0.504, 0.501, 0.494
     - 0.912, 1.499
     - 52.1, 87.1
   * - coupling_side 20, tt
     - 0.330, 0.319, 0.248
     - 0.448, 0.446, 0.441
     - 0.897, 1.334
     - 62.8, 90.7
   * - coupling_side 20, ss_cold
     - 0.191, 0.100, 0.030
     - 0.405, 0.392, 0.352
     - 0.321, 1.149
     - 21.5, 79.5
   * - finger_width 2.5, coupling_side 60, tt
     - 0.480, 0.483, 0.482
     - 0.560, 0.560, 0.559
     - 1.445, 1.679
     - 59.8, 89.7
   * - finger_width 2.5, coupling_side 60, ss_cold
     - 0.481, 0.475, 0.396
     - 0.555, 0.553, 0.550
     - 1.352, 1.658
     - 69.2, 89.1

The script prints ff_hot for every point as well. The unfitted model reads
every gain about 0.1 V high, so a stage loses more than its output current
times the resistances. The switches conduct only near the peaks of the swing,
so the charge of a cycle passes in a fraction of it, which the factor on the
charge pump and switch terms will have to carry. The model misses the fall of
the later stages at ss_cold and with small coupling MIMs, where the body effect
and a gate swing near threshold cut stage 3 to 0.03 to 0.16 V. Its losses are
far too small, since it reads PCE near 90 % where ngspice reads 21 to 73 %, so
the loss terms need more than factors, which the fit issue will show. We did
not fit anything here.

The switches' current
---------------------

The cycle-averaged model needs each switch's channel current at its own gate,
drain and bulk voltages along the whole cycle, forward and reverse. We take it
from a lookup of the kit's own channel current, PSP's ``ids`` and not the
terminal current, which ``python -m alevolt.lookup`` (``make lookup``) sweeps
in ngspice into build/lookup/. The lookup is never committed. Its generator is,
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
goes to zero.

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
width. It takes 95 s to make on 2 cores and 59 MB in build/.

Run: ``PDK=ihp-sg13g2 taskset -c 4,5 .venv/bin/python -m alevolt.lookup
--workers 2`` at commit 72d8495 on 2026-12-26, while a CI run used two other
cores.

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

``alevolt.fit`` fits the divider, switch, pump, reverse and parasitic factors
of one corner by Hooke-Jeeves in log space, within a factor of 150 either way.
Its cost is the sum of squared errors of vout, each stage's gain and PCE, each
over its bound (50 mV, 30 mV and 5 points), and of the load line's currents,
each over 20 % of itself. Errors relative to each figure's own value, which we
tried first, let the points whose output collapses to a few millivolts
outweigh all others, and the largest vout error on the check points was then
0.71 V at ss_cold (check-model at commit e883204). The discharge factor is the geometric mean of the ratios of
simulated to modelled discharge. ``alevolt check-model`` fits on all the fit
points, predicts every check point and compares it with the bounds of the
plan. tests/test_fit.py shows that the fit recovers planted factors within 1 %
from points that the model itself made.

Run: ``PDK=ihp-sg13g2 taskset -c 4-7 .venv/bin/python -m alevolt check-model
--resimulate 2`` at commit 34ffbe6, on the points above, on 2026-12-26, in
73 s. It simulated check points 2_0 and 2_1 again at tt with the sampler's two
retries, and both read as in the CSV. Its output is
doc/logs/points/check_model.txt.

.. list-table::
   :header-rows: 1

   * - corner
     - divider
     - switch
     - pump
     - reverse
     - parasitic
     - discharge
   * - tt
     - 0.613
     - 8.45
     - 42.4
     - 0.0067
     - 0.767
     - 0.458
   * - ss_cold
     - 0.615
     - 9.81
     - 121.0
     - 0.0067
     - 0.447
     - 1
   * - ff_hot
     - 0.578
     - 8.63
     - 44.2
     - 0.0067
     - 1.371
     - 0.0393

The largest error of each figure over the check points:

.. list-table::
   :header-rows: 1

   * - figure
     - bound
     - tt
     - ss_cold
     - ff_hot
     - check points past the bound
   * - vout
     - 50 mV
     - 170 mV (2_8)
     - 278 mV (2_4)
     - 158 mV (2_11)
     - 18 of 41 runs
   * - each stage's gain
     - 30 mV
     - 74 mV (2_4)
     - 479 mV (2_9)
     - 62 mV (2_11)
     - 46 of 123
   * - PCE
     - 5 points
     - 10.4 (2_7)
     - 18.1 (2_4)
     - 24.1 (2_7)
     - 14 of 41
   * - t90
     - 20 %
     -
     - 55 % (2_7)
     -
     - 2 of 12
   * - discharge
     - a factor of 2
     - 1.99 (2_8)
     -
     - 1.58 (2_5)
     - none of 32

Every figure but the discharge misses its bound at some point, and each miss
stays in as a listed miss under alevolt:model_error in signoff/pending. The
whole table of each point is what ``make check-model`` prints. The largest gain
error is check point 2_9 at ss_cold, whose collapsed output the model reads
near zero at every stage, where ngspice has stage 3 reversed. The fit pushes
the pump factor to 42 at tt and 121 at ss_cold and the reverse factor to the
low end of its range at every corner, so the equations lack a mechanism rather
than a scale. A stage's output resistance is tens of times the charge pump's
1/(2 f C), and the first look above shows the same: a stage loses about 0.1 V
more than its output current times its resistances, and stage 3 at ss_cold and
small coupling MIMs fall off in a way the equations do not follow. Making the
equations fit is the work that remains before the loop can use the model. CI
runs check-model on these CSVs, and since alevolt:model_error stands in
signoff/pending, an exceeded bound prints a listed miss and CI goes on.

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
from the model's ``mim_capacitance``. The same run saves the current through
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
     - each stage's coupling MIM from ``model.mim_capacitance`` at the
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

The cycle-averaged model
------------------------

``alevolt/cycle_model.py`` is the model that the plan describes. In each stage
the switching nodes a and b are Va + Â sin θ and Va - Â sin θ at 32 phases,
where Â is the drive amplitude divided by the coupling MIM against the node
capacitance of the inputs above. Each switch's channel current comes from the
lookup at its own terminal voltages, forward and reverse, times its fingers.
Two cycle means give each stage's equations. The NMOS charge that leaves a
equals the PMOS charge that enters it, since no DC flows through a coupling
MIM, and the two sides together carry the load current out / R, which flows
through the three stages in series. Newton's method solves Va and the output of
each stage, six unknowns, for many candidates in one array call, with the
Jacobian by differences. A candidate gets a status, converged, not converged
or outside the lookup, and one that fails never stops the others. PCE is the
load power over the load power, the switches' mean dissipation and the loss in
the coupling stacks' resistance. The same solve with out held gives a point
of the load line, and with 0.15 V of drive the half drive. The model has three
factors a corner, a threshold shift of each kind in volts and a scale on the
gates' share of the node capacitance, which the check below fits by
Hooke-Jeeves in the box of -0.1 to 0.1 V and 0.5 to 2.

Against ngspice
~~~~~~~~~~~~~~~

``python -m alevolt.cyclecheck`` (``make check-cycle-model``) compares the
model's vout, the gain of each stage and PCE with the dc runs of the settled
check points at each corner, first with no factor and then with the factors
fitted on the settled fit points. A point that does not converge counts as ten
bounds off in the fit. The figures are the largest and the median error over
13 check points at tt and ss_cold and 15 at ff_hot.

.. list-table::
   :header-rows: 1

   * - figure
     - bound
     - tt, unfitted and fitted
     - ss_cold, unfitted and fitted
     - ff_hot, unfitted and fitted
   * - vout, largest
     - 50 mV
     - 47 and 47 mV
     - 117 and 51 mV
     - 92 and 53 mV
   * - vout, median
     -
     - 9 and 15 mV
     - 7 and 6 mV
     - 6 and 11 mV
   * - each stage's gain, largest
     - 30 mV
     - 25 and 30 mV
     - 479 and 479 mV
     - 36 and 23 mV
   * - each stage's gain, median
     -
     - 5 and 6 mV
     - 12 and 10 mV
     - 3 and 5 mV
   * - PCE, largest
     - 5 points
     - 2.9 and 4.0
     - 7.4 and 3.0
     - 6.7 and 3.9
   * - PCE, median
     -
     - 1.4 and 0.9
     - 0.6 and 0.7
     - 0.8 and 2.1
   * - t90, largest of the 11 points whose model output has not collapsed
     - 20 %
     -
     - 8.8 and 13.6 %
     -

The fitted factors are small, shifts of -0.016 to 0.004 V and gate scales of
0.81 to 1.03, and none ends on its bound. With them the model misses vout by
51 mV at ss_cold (check point 2_1) and 53 mV at ff_hot (2_14), and one gain at
ss_cold by 0.48 V at check point 2_9, whose output has collapsed to 0.7 mV
with stage 3 reversed. At check point 2_14 at ss_cold, whose output ngspice
puts at 2.6 mV, the model's output collapses to 0.1 mV, its held outputs fall
together and its load line gives no t90, which counts as a miss. The model's
t90 comes from its own load line at the sampler's held shares of its own vout,
through the same quasi-static integration as the sampled t90. Every other
figure meets its bound. The resistive model
of the sections above missed by up to 0.28 V in vout, 0.48 V in a gain and 24
points of PCE on the same points. The misses stand under alevolt:model_error in
signoff/pending. The full output is doc/logs/model/cyclecheck.txt.

Run: ``PDK=ihp-sg13g2 taskset -c 5 .venv/bin/python -m alevolt.cyclecheck`` at
commit c2ef0ca on 2026-12-26, 38 s on one core, and again at commit 3301193,
41 s, whose output doc/logs/model/cyclecheck.txt holds. The t90 figures of the
table come from the same functions at the same commit, with the collapsed point
left out.

The second simulation
~~~~~~~~~~~~~~~~~~~~~

At the starting size at tt, ``python -m alevolt.devicecheck`` also compares the
model's solution of stage 1 with the waveform of the dc run that the lookup's
check saves. The model's charge of MN1_1 and MP1_1 per cycle each way lies
within 0.2 to 1.2 % of the device's whole charge against the bound of 5 %, and
its Va1 of 231.75 mV within 0.01 mV of the mean of a1 and b1 over the cycle,
against 10 mV (doc/logs/lookup/devicecheck.txt, at commit 9c1865e).

Speed and what is left
~~~~~~~~~~~~~~~~~~~~~~

``scripts/bench_cycle_model.py``, which ``make bench`` runs, solved 14 fit
points at the three corners in 40.5 ms, 2.90 ms a candidate, against the plan's
target of well under 1 ms (``PDK=ihp-sg13g2 taskset -c 5 .venv/bin/python
scripts/bench_cycle_model.py`` at commit c2ef0ca on 2026-12-26). One corner
alone took 1.06 ms a candidate. Commit 019bbbc moves a stage's input and output
in one Newton trial, since the NMOS sees only the one and the PMOS only the
other, and gathers the lookup's corners once a call, with every figure the same
to the bit. Three runs of the same command there gave 2.69 to 3.10 ms a
candidate while CI runs used other cores. About two thirds of a solve goes to
the lookup's calls, and a call for one candidate still takes about 0.17 ms of
numpy's own cost, so the target needs fewer calls rather than cheaper ones. The template and its estimate take about 45 ms
a point beside it, so the loop would not speed up in step with the model. The
time stands under alevolt:model_speed.

The sizing loop, ``check-model`` and the t90 and discharge figures still use
the resistive model. The new model's t90 is compared above, and its discharge
is not built.
The discharge needs a DC solve at zero drive with out at vdd and the stages
latched, as the review found. These stand under alevolt:cycle_model.
