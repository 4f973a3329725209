# rectifier3 in xschem

This folder holds the xschem symbol of `rectifier3`, our three-stage cross-coupled rectifier, and a testbench
that drives it as the dc bench does. The cell has no schematic. Its circuit is the LVS netlist that `make`
writes to `build/spice/rectifier3.spice`, and the testbench includes that netlist.

## The symbol

`rectifier3.sym` is a box with the cell's name and its four pins.

| pin | side | meaning |
|---|---|---|
| rfp | left, upper | RF drive, positive phase |
| rfn | left, lower | RF drive, negative phase |
| out | right | DC output |
| vss | bottom | ground and substrate tie |

The symbol is of `type=subcircuit` with `format="@name @pinlist @symname"`, so the call lists the nets in
the order in which the pins stand in the file. We keep that order equal to the `.subckt rectifier3 rfp rfn
out vss` line of the netlist. The symbol also sets `spice_primitive=true`. Without it xschem would look for
a schematic of the cell, which does not exist, and write an empty `.subckt rectifier3` beside the included
one.

## The testbench

`rectifier3_tb.sch` drives rfp and rfn with two 900 MHz sinusoids in antiphase, 300 mV peak each against
vss. It loads out with the 100 kOhm and 100 pF of the rise row. The MODELS block takes the kit's tt sections
`mos_tt` and `cap_typ` at 27 C and includes the cell's netlist. The run lasts 500 ns from 0 V, which is
the start of the rise row, and prints `vout`, the voltage of out at its end.

To open it, start xschem in this folder. xschem then reads the `xschemrc` here, which loads the kit's own
settings and adds this folder to the symbol path.

    export PDK=ihp-sg13g2
    cd symbols
    xschem rectifier3_tb.sch

The LVS netlist writes its devices as M and C elements, but the kit's ngspice models of them are
subcircuits. The testbench therefore includes `build/symbol_check/rectifier3.spice`, a copy that calls each
device with X, which the check below writes. Run the check once before you simulate by hand.

## The check

    .venv/bin/python scripts/symbol_check.py

The check writes the copy of the netlist, netlists the testbench with xschem in batch, runs it once in
ngspice at tt and judges two lines. It runs in `build/symbol_check/`. `--netlist` names another cell
netlist, `--symbols` another copy of this folder and `--run-dir` another run folder.

| line | passes when |
|---|---|
| port order | the symbol's pins are the ports of the `.subckt` line, each is wired to the net of its name, and the call gives the nets in the order of that line |
| rise | out is above 0.2 V at the end of the run |

xschem and ngspice both run with a home folder inside the run folder. xschem keeps its settings and
recent files under `~/.xschem`, and this way it neither reads nor changes the user's. The check exits with
0 when both lines pass and with 1 when one misses. It exits with 2, in one line, when the cell netlist,
xschem, ngspice or the kit is missing, when xschem writes no netlist, or when ngspice prints no `vout`.

On the committed netlist the check takes about 2 s.

| case | call | out at 500 ns | exit |
|---|---|---|---|
| committed symbol | `x1 rfp rfn out vss rectifier3` | 0.318 V | 0 |
| rfp and out swapped in the pin order | `x1 out rfn rfp vss rectifier3` | 0.005 V | 1 |
| pin rfp renamed rfin | `x1 rfp rfn out vss rectifier3` | 0.318 V | 1 |

The last two cases are planted in copies of this folder by `tests/test_symbol.py`, the first with
`tests/faults/symbol_swapped_pins.patch`. A renamed pin leaves the call and the run as they were, so only
the pin names catch it.
