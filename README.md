# Alevolt

Alevolt draws and checks RF energy-harvesting rectifiers on IHP SG13G2, the kit's 1.2 V CMOS. It follows
"A Layout-aware Synthesis Methodology for RF Circuits", in which a procedural layout template is evaluated
inside the sizing loop, so that every candidate is judged with the geometry of its own layout. Today it
draws a rectifier at a design point that we choose, estimates its parasitics as the loop will, and runs its
benches and our checks on it. `alevolt size` sizes the cell on the estimate netlist with the combined loop
of the paper (doc/sizing.rst).

The first block is `rectifier3`, a three-stage cross-coupled differential-drive (CCDD) rectifier. Each
stage has two coupling MIM capacitors, a cross-coupled NMOS pair and a cross-coupled PMOS pair in its own
n-well. Smoothing MIM capacitors hold o1, o2 and out.

| port | direction | meaning | pin layers in the LEF |
|---|---|---|---|
| rfp | input | RF drive, positive phase, on the bottom plates of the left coupling capacitors | Metal5 |
| rfn | input | RF drive, negative phase, on the bottom plates of the right coupling capacitors | Metal5 |
| out | output | DC output, also the n-well of stage 3 | Metal1 to Metal5 and TopMetal1, with a 36 x 36 um TopMetal1 plate |
| vss | ground | ground and substrate tie | Metal1 to Metal5 |

Nothing in the cell limits out, so the user has to clamp it. At ff_hot with the full drive, out rises to
1.458 V with no load, and a clamp that holds it at 1.2 V has to take 35.1 uA. These figures come from
`scripts/output_clamp.py` on the sized cell at commit 4737424, on 2026-12-25.

The full drive is two 900 MHz sinusoids in antiphase, one on rfp and one on rfn, each 300 mV peak against
vss, so 600 mV peak between them. The half drive is 150 mV peak each. The specification loads out with
100 kOhm, and with 100 pF beside it for the rise.

The cell is the point that `alevolt size` found (doc/sizing.rst), 24408 um2 in area. At tt its
differential input is 7.01 kOhm in parallel with 291 fF at the full drive, from `scripts/input_impedance.py`
at the same commit. At half drive it is 99.3 kOhm in parallel with 265 fF, from a settled run of 19800
cycles, `python -m alevolt.cell_characterisation --plain --amplitudes 0.15 --cycles 19800 --retries 0` at
commit 188cbf1 on 2026-12-26. doc/results.rst gives every row of the specification at every corner.

## Tools we need

The machine needs Python 3.11, GNU make and patch, KLayout with `$PYTHON_EXE` for the kit's decks, ngspice
for our own simulations, xschem for the cell's symbol and its testbench, OpenVAF for its Verilog-A model,
the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the machine's tested sign-off command (`signoff
help`). `signoff run signoff/rectifier.toml` is the project's sign-off. Its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed stands in
`signoff/pending`. A command that finds no kit says so in one line. The Python packages are pinned in `requirements.txt`, and none had to be replaced.

The kit's ngspice start-up file and its decks find the kit through `$PDK`, which a machine's default
environment may set to another kit. Our commands set `PDK=ihp-sg13g2` for ngspice, the kit's KLayout LVS
and `signoff extract` themselves. To run a bench or the kit's decks by hand, set it first, or ngspice stops
with "psp103.osdi couldn't be loaded".

    export PDK=ihp-sg13g2

Our commands report a failure in one line that starts with `alevolt:`. They exit with 1 when a check
misses and with 2 when the run could not be judged, for a bad design point, a missing tool or kit, or a
stale build.

## Getting started

On a fresh machine, from the repository's root:

    make         # makes .venv from requirements.txt and builds the views into build/
    make test    # runs the tests

`make` writes `build/gds/rectifier3.gds`, `build/lef/rectifier3.lef` and the LVS netlist
`build/spice/rectifier3.spice` from the design point in `designs/rectifier3.toml`, and prints one line for
each file. The GDS and LEF come from the layout template, and the netlist from the design point alone, so
that LVS catches a drawing fault. `make DESIGN=other.toml` draws another point. `make update-views` copies
the netlist and the LEF into `netlist/` and `lef/`, where they are committed. `make klayout-lvs` runs the
kit's KLayout LVS on the built GDS against that netlist. `make rules` runs our own scripts of the kit's
rules LU.b and wide-line spacing, `rules/latchup.py` and `rules/wide_spacing.py`, on the built GDS. Each
prints every violation with its place in the cell's own um and exits 1 on one (doc/results.rst, "Our own
rule scripts"). `make check-symbol` netlists the testbench of the xschem symbol `symbols/rectifier3.sym`
in batch, runs it once in ngspice at tt on the built netlist and checks the symbol's pins against the
netlist's ports (symbols/README.md). `make veriloga` writes the Verilog-A model `veriloga/rectifier3.va`
from the committed characterisation of the extracted cell in `data/`, and `make check-veriloga` compiles it
with OpenVAF and compares it in ngspice with the transistor level at full drive (doc/views.rst). It needs
`signoff run` and `make check-parasitics` first, and CI runs it after them.

The targets that check what build/ holds, `make klayout-lvs`, `make rules`, `make check-symbol`, `make
check-parasitics` and `make check-benches`, draw nothing. They judge the point that build/ was drawn from and name it, so after `make
DESIGN=other.toml` they check other.toml. `.venv/bin/python -m alevolt.provenance` prints that point, and
fails in one line when build/ holds no views or a view changed after it was drawn.

`.venv/bin/alevolt draw --estimate` also writes `build/spice/rectifier3_estimate.spice`, the netlist with
the in-loop parasitic estimate of `alevolt/extract.py`, which the sizing loop will simulate. Beside the
wiring capacitance it carries each gate's resistance and the via stack between each coupling MIM and its
switching node. `make check-parasitics` runs `alevolt check-parasitics --effect`, which extracts the built
cell with `signoff extract` and compares the estimate's capacitance with Magic's net by net. It then
extracts the cell again with wire resistance, into `build/extracted/rectifier3_rc.spice`, and compares the
dc bench at tt on the estimate with the same bench on that netlist. `make bench` prints the time of one
evaluation of the template, its estimate, the model's inputs and the model beside its budget, and the time
of the cycle-averaged model on a batch of 14 candidates at three corners, a corner at a time and in one
call, beside the plan's target. It never fails on time.

`make characterise` runs the kit's lv transistors through `benches/characterise/` at every corner and
writes the device table `data/device_table.csv` and the gates' large-signal capacitance
`data/gate_charge.csv`, which are committed. `make lookup` sweeps one finger of each kind over its gate,
drain and bulk voltages into `build/lookup/`, 170 MB made in 118 s on 2 cores (doc/model.rst) and never
committed. `make test` makes it first, since the model's tests read it, and `make check-devices` compares
it and the gate capacitance with ngspice.

The cycle-averaged model of `alevolt/cycle_model.py` solves each stage's switches along one drive cycle
with their currents from the lookup, and gives the gain of each stage, vout, PCE and the load line of a
design point and its estimate, for many candidates in one call. `alevolt/discharge.py` solves the latched
stages with the drive off for the discharge (doc/model.rst). `.venv/bin/alevolt sample` simulates a
fixed-seed Latin hypercube of the parameter box on the estimate netlist and writes the figures to a CSV, and
`make check-model` fits the model's three factors per corner on the committed fit points in `tests/cases/`
and compares it, unfitted and fitted, with ngspice on the check points, which the fit never saw.

### Sizing

    .venv/bin/alevolt size --budget 120 --seed 1 --workers 6 --out build/size/seed1.toml

`alevolt size` simulates a fixed-seed Latin hypercube of the box, then fits the model around the best
simulated point, searches the model with differential evolution inside a trust region, simulates the best
few of its population, and ends with a Hooke-Jeeves finish whose moves are judged on the model. The best
simulated point also runs the rise deck at every corner, the leak deck, the half-drive run and the 8
mismatch samples. A point counts only once all of these finished, settled and met the loop's targets, which
are the specification's limits with 10 % margin. It exits with 1 when no simulated point is feasible, and
then its last line says why.

The command writes the design point to `--out` and names its other files after it. With `--out
build/size/seed1.toml`, every evaluation goes into the log `build/size/seed1.csv` as it is made, the plot of
the cost against the evaluations into `build/size/seed1.png` at the end of every run, and the runs into the
folder `build/size/seed1/`. The sized cell that we sign off is `designs/rectifier3_sized.toml`, so give
`--out` a name of your own rather than that one.

It prints a line for every simulated point as it finishes, with the points done of the budget, the runs of
each deck so far and the best point so far, and a bar below them when the output is a terminal. A budget
must be at least 12, the points of the starting hypercube, and the model takes part in rounds from 17 on.
The fit needs 10 points whose dc runs settled, so a small budget can still end without using the model, and
the command then says so. The default budget of 120 takes about 35 minutes on 6 cores (doc/sizing.rst).

The log's header names the command, the commit, the seed, the budget and the SHA-256 of the decks, the
template, the estimate and the model, and every row carries a check of its own fields. After an interrupt,

    .venv/bin/alevolt size --resume build/size/seed1.csv --workers 6 --out build/size/seed1.toml

continues the run to the same result, taking the seed and the budget from the log and its simulated points
from its rows. `--out` is needed here too. A resume refuses a log whose header differs from this checkout,
naming what differs, and a log whose rows were changed. A run ended while it wrote a row leaves that row cut
short, and the resume names it, so delete that line and resume again. Ending the command with Ctrl-C or
`kill` ends its workers and their ngspice runs with it.

`alevolt size --plain --against build/size/seed1.csv --seed 1` runs plain differential evolution on
simulated costs, with the same box, population, ranking and targets, until it finds a feasible point within
2 % of the area that the combined loop of that log reached, or until it has spent ten times that loop's
ngspice runs. It prints the ratio of the two runs' counts, which doc/sizing.rst compares.

The loop hands its runs to a `concurrent.futures` executor, a local process pool of `--workers`
processes, each with one ngspice thread and its own run folder. A `dask.distributed` client offers the
same interface and would spread the runs over a cluster. That is planned and not built.

The benches in `benches/` are ngspice decks that signoff runs on the extracted cell at every corner
(doc/benches.rst). After `signoff run`, `make check-benches` compares PCE, t90 and the discharge current with
second simulations of our own, on the netlist that signoff extracted. The discharge's second simulation is a
long drive-off hold at tt and ff_hot, which also gives the latching pulse and the charge it draws.

The dc bench also prints the input impedance of the differential port at 900 MHz as a parallel R and C
(`rin` and `cin`), which the matching network needs. doc/benches.rst explains how it is taken, and
doc/results.rst gives it at every corner for the sized cell.

### Figures of one point

    .venv/bin/alevolt evaluate designs/rectifier3_sized.toml
    .venv/bin/alevolt evaluate designs/rectifier3_sized.toml --extracted

`alevolt evaluate` gives the figures of a design point of our own without a whole sign-off run. It makes
the sizing loop's own runs on the point's estimate netlist. These are dc at the three corners with the
loop's settling rule, the load line at ss_cold, the rise deck at each corner, the leak deck at tt and ff_hot
at 27 C, the half-drive run at tt and the 8 mismatch samples at tt. They run in a pool of `--workers`
processes (default 2), each with one ngspice thread and its own folder under `build/evaluate/NAME`. On
two cores the sized cell took 71 s (`alevolt evaluate designs/rectifier3_sized.toml --workers 2` at commit
4a685bb on 2026-12-26).

It then prints a table with a line for each row of `signoff/rectifier.limits.toml`.

| column | holds |
|---|---|
| tt, ss_cold, ff_hot | the figure at each corner, the worst sample for the mismatch row, `-` where the loop makes no run |
| worst, at | the figure nearest to the limit or past it, and its corner or sample |
| target | the loop's target, the limit with 10 % margin |
| limit | the specification's limit |
| verdict | pass, MISS past the limit, or FAIL when a run failed or did not settle |

Below the table come every sample of the mismatch row, the t90 that the load line gives, and the reason of
each run that failed or did not settle. Such a run is never shown as a figure. The stretch row is judged and
printed but gates nothing, as in signoff. The command exits with 0 when every row with a limit is met, with
1 when one misses or a run failed, and with 2 when the point cannot be judged, for a bad design file or a
missing kit or tool. The rows that `signoff/rectifier.toml` adds, the discharge on mismatch samples and the
settling moves, are not in the table, because the loop makes no runs for them.

With `--extracted` it draws the point into `build/evaluate/NAME_extracted/views`, extracts it there with
`signoff extract`, and runs the same decks on Magic's netlist. signoff extract reads the views that the
configuration names, so the command writes a copy of the cell's entry in `signoff/rectifier.toml` that
names the drawn views, and build/ and its signoff run stay as they are. We run the decks with our own
`spice.run` rather than `signoff sim`, since that keeps the loop's settling rule, its load line and the
seeds of its mismatch samples without any translation. On two cores the sized cell took 14 min 41 s
on Magic's netlist, with the extraction (the same command with `--extracted`, at the same commit and date).

The decks in `benches/` hold no models and no netlist. To run one by hand, put these lines after the deck's
title line, as `alevolt/spice.py` does. The estimate netlist that the command simulated stays in
`build/evaluate/NAME/candidate/estimate.spice`, and Magic's in `build/evaluate/NAME_extracted/extracted/`.

    export PDK=ihp-sg13g2
    models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
    mkdir -p build/by_hand
    cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/by_hand/
    {
        head -n 1 benches/dc.sp
        echo ".lib $models/cornerMOSlv.lib mos_ss"
        echo ".lib $models/cornerCAP.lib cap_bcs"
        echo ".temp -40"
        echo ".param vdd = 1.2"
        echo ".include $PWD/build/evaluate/rectifier3_sized/candidate/estimate.spice"
        tail -n +2 benches/dc.sp
    } > build/by_hand/run.sp
    cd build/by_hand && ngspice -b run.sp

| corner | sections of cornerMOSlv.lib and cornerCAP.lib | .temp |
|---|---|---|
| tt | mos_tt, cap_typ | 27 |
| ss_cold | mos_ss, cap_bcs | -40 |
| ff_hot | mos_ff, cap_wcs | 85 |

The leak deck runs at 27 C at every corner. Mismatch sample N reads the sections mos_tt_mismatch and
cap_typ_mismatch and adds `.option seed=N`. The same run from Python is
`spice.run(Path("benches/dc.sp"), "ss_cold", Path("build/by_hand/dc_ss_cold"), None, netlist)`, which
writes this deck into the folder and returns the figures that it printed.

The tests run the command on a stub in place of ngspice. The one test that runs the sized point on ngspice
takes about a minute on two cores and stays outside CI, so run it by hand with `.venv/bin/python -m pytest
-m manual tests`.

### Design parameters

A design point is a TOML file with `cell = "rectifier3"` and a `[parameters]` table that gives every one
of these. A value outside its range or off its grid is refused with a message that names it.

| parameter | range | unit | grid | meaning |
|---|---|---|---|---|
| `finger_width` | 0.6 to 5 | um | 0.01 | active height of every strip |
| `fingers` | 1 to 40 |  | 1 | strips of each NMOS |
| `pmos_offset` | 0 to 40 |  | 1 | extra strips of each PMOS over the NMOS |
| `length` | 0.13 to 1 | um | 0.01 | NMOS gate length |
| `length_ratio` | 1 to 3 |  | 0.01 | PMOS gate length over NMOS gate length |
| `coupling_side` | 10 to 75 | um | 0.01 | side of each square coupling MIM |
| `smoothing_side` | 5 to 75 | um | 0.01 | side of each square smoothing MIM |

### What build/ holds

Each build records the design point it was drawn from in `build/design_point.json`, with a hash of its
parameters and of every view. A build starts by removing the views and the record of the earlier point,
and moves the new views into build/ only once all of them are written, so a build that fails leaves none
behind. Every command of ours that reads build/ refuses views of another design point, views changed
since they were written, and a signoff run that judged other views. signoff names the files it read in
`build/signoff/rectifier/report.json`.

## Layout

| folder | holds |
|---|---|
| `alevolt/` | the package: design points, the layout template, the view writers, the parasitic estimate, ngspice runs and our checks |
| `designs/` | design points |
| `netlist/`, `lef/` | committed views, generated by `make update-views` |
| `signoff/` | the sign-off configuration, the specification and the pending list |
| `benches/` | the ngspice decks of the specification's rows, `checks/` for our second simulations and `characterise/` for the device table |
| `data/` | the device table, generated by `make characterise` |
| `scripts/` | our KLayout LVS step and the studies behind doc/results.rst |
| `rules/` | our own scripts of the kit's rules LU.b and wide-line spacing |
| `symbols/` | the xschem symbol of rectifier3 and its testbench |
| `veriloga/` | the generated Verilog-A model of rectifier3 |
| `tests/` | tests, fault patches in `tests/faults/` and inputs we wrote in `tests/cases/` |
| `doc/` | the design review, the bench rules, the model, the views, the sizing run and results |

CI runs `.ci/run`, which builds everything from a fresh environment, runs the tests, the KLayout LVS, our
rule scripts and the symbol's check, runs `signoff run` whole, runs `make check-parasitics`, `make
check-benches`, the Verilog-A model's check and check-model, and prints `signoff/pending`.
