Controller power
================

The power bench takes the controller's share of active power from the kit's Liberty figures
(sg13g2_stdcell, typical, 1.2 V, 25 C) under the switching activity of the synthesised netlist.
Icarus runs the netlist with the kit's cell models from reset release through rows 0 and 1, with the
comparator turning at code 128. OpenSTA then reads the netlist, the Liberty file and the VCD
of one window and reports the power. Each output carries the input of one sg13g2_inv_1, the clock
and the inputs have 0.6 ns edges (20 to 80 %), and wires are left out, as in the transient below.
Each input pin's internal power group without a condition is limited to the states that the pin's
conditional groups leave out (Design notes, Whole macro).

Over row 0 (5.15 to 53.55 us, the 484 cycles before the first VALID) the estimate is
24.30 uW, which is the power bench's ctrl_row_uw. The Liberty's default wire-load
model (1k) raises it to 27.39 uW.

Comparison with the kit cells
-----------------------------

The table compares the estimate with a transient of the controller's kit cells in ngspice (tt, 1.2
V, 27 C, a 10 MHz clock with 1 ns edges through 50 ohm) over the same windows of the same stimulus.
The supply current of the controller alone is averaged, because the load inverters have a supply of
their own. The wait window starts two cycles after the reset synchroniser lets go. The conversion
window holds the comparator's turn 8 cycles in, and its transient starts
2.5 cycles earlier with every flip-flop preset to its state in the activity run. Each
transient prints the flip-flops' outputs 10 ns before its window ends, and these are compared with
the activity run.

.. list-table::
   :header-rows: 1

   * - Window (activity run time)
     - Cycles
     - Estimate, uW
     - Estimate, Liberty as supplied, uW
     - Transient, uW
     - Estimate / transient
     - Transient CPU, minutes
   * - Wake-up wait, 0.45 to 2.45 us
     - 20
     - 22.14
     - 45.73
     - 20.82
     - 1.063
     - 13.0
   * - Conversion, 39.75 to 41.75 us
     - 20
     - 25.52
     - 49.14
     - 22.59
     - 1.130
     - 14.1

In the wait transient every one of the 76 flip-flops ended in its state of the activity run. In the conversion transient every one of the 76 flip-flops ended in its state of the activity run.

You make this record with ``make power-record``, which runs ``python3 -m fractia.power --record
build/power_record`` and copies this text here. The estimate takes about a second, and the two
transients run side by side. The routed design joins the record when ``make flow`` has been run with
the same OUT.
