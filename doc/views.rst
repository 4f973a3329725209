Views
=====

rectifier3 is reused on several tag and sensor chips, so it comes with the
views that a chip team's tools read. Each is made by a command of ours from the
signed-off cell, designs/rectifier3.toml, and checked against it.

.. list-table::
   :header-rows: 1

   * - view
     - files
     - made by
     - checked by
   * - xschem symbol and testbench
     - symbols/rectifier3.sym, symbols/rectifier3_tb.sch
     - drawn in xschem's text format
     - ``make check-symbol``, in CI
   * - characterisation of the extracted cell
     - data/rectifier3_load_lines.csv, data/rectifier3_cell.csv,
       data/rectifier3_loads.csv
     - ``python -m alevolt.cell_characterisation`` and ``python -m
       alevolt.veriloga_reference``, outside CI
     - the sha256 of Magic's netlist in their headers, in CI
   * - Verilog-A model
     - veriloga/rectifier3.va
     - ``python -m alevolt.veriloga`` (``make veriloga``)
     - ``make check-veriloga``, in CI

The datasheet is the next piece of work and stands under alevolt:views in
signoff/pending.

The symbol
----------

The symbol has rfp and rfn on the left, out on the right and vss below. Its
format line writes the call with the nets in the order of the LVS netlist's
``.subckt rectifier3 rfp rfn out vss``. The testbench beside it drives rfp and
rfn with two 900 MHz sinusoids in antiphase, 300 mV peak each, and loads out
with the 100 kOhm and 100 pF of the rise row. symbols/README.md says how to
open and run it.

``make check-symbol`` runs scripts/symbol_check.py. It netlists the testbench
with xschem in batch, with a HOME of its own, since xschem writes its recent
files there even in batch. It runs the netlist once in ngspice at tt on the
built LVS netlist and asks xschem for each pin's name and net. It passes when
the netlisted call has the ports in the order of the ``.subckt`` line, the
pins carry the ports' names, and out has risen above 0.2 V after 500 ns. The
LVS netlist writes its transistors and MIMs as M and C elements, while the
kit's ngspice models are subcircuits, so the check simulates a copy in which
each device line is an X call.

.. list-table::
   :header-rows: 1

   * - case
     - exit
     - what the check prints
   * - the committed symbol
     - 0
     - the call x1 rfp rfn out vss, and out at 0.318 V after 500 ns
   * - rfp and out swapped, tests/faults/symbol_swapped_pins.patch
     - 1
     - the call x1 out rfn rfp vss, and out at 0.005 V
   * - a pin renamed rfin
     - 1
     - the symbol's pins are not the netlist's ports
   * - no built netlist, or no xschem
     - 2
     - one line

tests/test_symbol.py applies the patch and the rename to a copy of symbols/.
The check takes about 2.5 s.

The characterisation
--------------------

``python -m alevolt.cell_characterisation`` extracts the signed-off cell with
``signoff extract`` and runs our dc bench on Magic's netlist with out held at
0, 0.3, 0.6, 0.9, 1.1, 1.3 and 1.5 V, at each corner and drive amplitude. Each
run gives the current that the cell delivers into out at that voltage, the
input power of both sources, and the input R and C from the fundamental.
data/rectifier3_load_lines.csv holds one row a run, with whether it settled by
the dc bench's rule. A held run has the held source feeding the deck's load,
which lifts the deck's PCE past 100 %, so the characterisation judges a held
run by o1 and o2 alone. data/rectifier3_cell.csv holds out's capacitance to
vss (the smoothing MIM and the extracted wiring), the discharge from the leak
bench and the unloaded output into 1 GOhm, a row a corner. Both files name
the sha256 of Magic's netlist that they came from.

The full-drive load lines, the current into out in uA:

.. list-table::
   :header-rows: 1

   * - out held at
     - tt
     - ss_cold
     - ff_hot
   * - 0 V
     - 73.7
     - 38.3
     - 124.5
   * - 0.3 V
     - 59.8
     - 29.5
     - 103.6
   * - 0.6 V
     - 48.1
     - 22.1
     - 84.8
   * - 0.9 V
     - 37.6
     - 16.0
     - 64.3
   * - 1.1 V
     - 29.6
     - 12.3
     - 46.2
   * - 1.3 V
     - 18.3
     - 8.2
     - 22.6
   * - 1.5 V
     - 2.6
     - 3.3
     - -6.7
   * - out into 1 GOhm
     - 1.528 V
     - 1.591 V
     - 1.458 V

Every full-drive run settled, the one at ss_cold held at 0 V after 2970
cycles. Out's capacitance to vss is 2.04, 1.84 and 2.24 pF at tt, ss_cold and
ff_hot, and the discharge 2.08, 0.379 and 13.4 nA.

Runs below the full drive need far longer to settle. At 0.2 V and out held at
0.6 V, a tt run moved its current from 2.53 to 2.66 uA between 990 and 2970
cycles, and it took 140 to 150 s of one core at 2970 cycles
(doc/logs/characterisation/settling.txt). Load lines at 0.1 to 0.25 V and
0.4 V at all three corners would take some three core-hours, which we have
not spent yet, so the model knows the full drive only.

``python -m alevolt.veriloga_reference`` makes the transistor-level
references that the model's check needs beyond signoff's report, the dc bench
on Magic's netlist into 50 and 200 kOhm, and with the drive through a source
resistance into 50, 100 and 200 kOhm, in data/rectifier3_loads.csv. The
source resistance is 550 Ohm in all, 275 Ohm on each side. The plan asked for
one that halves the power into the cell's input. The cell's input at tt into
100 kOhm is 7.01 kOhm in parallel with 291 fF, which at 900 MHz is 52 - 603j
Ohm, so (sqrt 2 - 1) R of 2.9 kOhm would leave out at 5 to 29 mV. A series
resistance that raises the input's magnitude by sqrt 2 halves the power. That
is 555 Ohm at tt, 611 Ohm at ss_cold and 493 Ohm at ff_hot, and we took
550 Ohm for all three.

Run: ``PDK=ihp-sg13g2 taskset -c 5,6 .venv/bin/python -m
alevolt.cell_characterisation`` at commit 188cbf1 on 2026-12-26 for the full
drive, and ``PDK=ihp-sg13g2 taskset -c 0-3 .venv/bin/python -m
alevolt.veriloga_reference --workers 4`` at commit 04331cd on 2026-12-26,
14 minutes on four cores.

The Verilog-A model
-------------------

``python -m alevolt.veriloga`` (``make veriloga``) writes
veriloga/rectifier3.va from the two characterisation files. The installed
OpenVAF takes neither ``$table_model`` nor array parameters, so every
coefficient is a scalar parameter and the interpolation is written out. The
model has the cell's four ports and an integer parameter ``corner``, 0 for
tt, 1 for ss_cold and 2 for ff_hot.

.. list-table::
   :header-rows: 1

   * - part
     - what the model does
   * - envelope
     - V(rfp, rfn) squared over 2 on a node of its own, through two lags of
       2.5 ns, gives the mean square p, and the amplitude is p / sqrt(p +
       (1 mV)^2), 0.29999 V at full drive with 0.06 % ripple
   * - load line
     - a monotone cubic through the held runs that settled, with the unloaded
       output as a knot of zero current at full drive, held at its end
       values outside the knots; between characterised amplitudes linear in
       the amplitude, and below the lowest one scaled with it, voltages and
       currents alike
   * - output
     - out draws minus the load line's current at its own voltage, its
       capacitance to vss, and the discharge, scaled with V(out) / vdd, as
       the drive fades
   * - input
     - a conductance G = pin / (2 A^2) and the capacitance cin between rfp
       and rfn, each a monotone cubic in the present output current, so the
       input power rises with the load

A monotone cubic missed a left-out point of the load lines by 1.24 uA at most,
against 2.73 uA for straight lines. We chose an envelope of the mean square
over a peak detector because it has no discontinuity for the transient
solver. With the square on the lag's own capacitive node, ngspice took the
first Newton step of each time step as converged and the envelope read 2.2 %
low, so the square has a node of its own.

``make check-veriloga`` runs ``python -m alevolt.veriloga --check``. It
refuses a committed model that differs from what the data give, data whose
Magic netlist is not the one that CI has just extracted, and a signoff report
of another netlist, each in one line. It compiles the model with OpenVAF into
build/veriloga/, holds it to its own data at every knot, and compares it with
the transistor level at each corner: vout into 100 kOhm with signoff's
dc_output, vout into 50 and 200 kOhm and through the source resistance with
data/rectifier3_loads.csv, and t90, the discharge and the input R and C with
signoff's own figures. CI runs it after ``signoff run`` and
``make check-parasitics``.

.. list-table::
   :header-rows: 1

   * - figure
     - bound
     - tt
     - ss_cold
     - ff_hot
   * - vout into 50, 100 and 200 kOhm
     - 2 %
     - 0.09, 0.04 and 0.11 %
     - 0.17, 0.03 and 0.11 %
     - 0.07, 0.03 and 0.05 %
   * - vout through 550 Ohm into 50, 100 and 200 kOhm
     - 3 %
     - 120, 59 and 21 %
     - 421, 317 and 217 %
     - 27, 7.2 and 0.3 %
   * - t90 into 100 pF with 100 kOhm
     - 10 %
     - 5.1 %
     - 4.5 %
     - 5.6 %
   * - discharge at vdd, drive off
     - 10 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
   * - input R and C into 100 kOhm
     - 10 %
     - 0.30 and 0.56 %
     - 0.15 and 0.66 %
     - 0.30 and 0.58 %

Everything at full drive meets its bound. Behind the source resistance the
cell sees about 0.21 V a side, where the model has no load line and scales
the full-drive one down, which overstates the output by up to four times at
ss_cold, where the switches' thresholds matter most. Seven of the nine runs
miss, and the check exits 1. CI lists that as a miss under alevolt:views
while signoff/pending holds the row. Load lines below the full drive are what
would mend it. The model's t90 is about 5 % short at every corner, since out's
capacitance leaves out what the internal nodes must charge during the rise.
The discharge agrees exactly because the model takes it from a leak run of the
same deck on the same netlist as signoff's.

The model runs the rise deck in 1.1 s at tt, 2.0 s at ss_cold and 0.8 s at
ff_hot on one core, against 241 s for the transistor-level rise bench at tt
on signoff's netlist, about 200 times faster.

Run: ``PDK=ihp-sg13g2 taskset -c 0-3 .venv/bin/python -m alevolt.veriloga
--check --signoff build/signoff/rectifier --extracted
build/extracted/rectifier3.spice`` at commit af8949f on 2026-12-26, 9 s,
whose output is doc/logs/veriloga/check.txt.

What is not done
----------------

The model has not been compared at half drive or over the amplitude sweep
against settled runs, since those runs are not made. The datasheet is not
written. Both stand under alevolt:views in signoff/pending.
