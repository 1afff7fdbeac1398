Controller power
================

The power bench takes the controller's share of active power from the kit's Liberty figures
(sg13g2_stdcell, typical, 1.2 V, 25 C). Icarus runs the synthesised netlist with the kit's cell models,
the comparator turning at code 128, and dumps one window, and OpenSTA reports the power under that
VCD. Each output carries one sg13g2_inv_1 input, the clock and the inputs have 0.6 ns edges, and wires
are left out. Each input pin's internal power group without a condition is limited, in a copy of the
Liberty file written with liberty-parser, to the states that the pin's conditional groups leave out,
because OpenSTA adds it beside them (Design notes, Whole macro).

Over row 0 (the 484 cycles before the first VALID) the estimate is 24.30 uW, which is
the power bench's ctrl_row_uw. The Liberty's 1k wire-load model raises it to
27.39 uW.

Comparison with the kit cells
-----------------------------

A transient of the controller's kit cells in ngspice (benches/ctrl_power.sp, tt, 1.2 V, 27 C, a 10 MHz
clock with 1 ns edges through 50 ohm) runs over the wake-up wait, from 0.45 to 2.45 us, and the
supply current of the controller alone is averaged.

.. list-table::
   :header-rows: 1

   * - Window
     - Cycles
     - Estimate, uW
     - Estimate, Liberty as supplied, uW
     - Transient, uW
     - Estimate / transient
   * - Wake-up wait
     - 20
     - 22.14
     - 45.73
     - 20.82
     - 1.063

Over row 0 the kit's Liberty as supplied gives 47.91 uW. The record no longer compares a
window of the conversion with a transient, because that transient had to start from every flip-flop
preset to its state in the gate-level run.

These figures come from ``make power-record`` at commit 7bc750e, which runs ``python3 -m fractia.power
--record build/power_record`` and copies this text here.
