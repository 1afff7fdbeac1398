Design notes
============

Each entry is a failure met while the design was built, with its cause and the fix that was made. The runs are ``signoff sim`` runs of the schematic unless an entry says otherwise.

Pixel and column
----------------

Large reset pedestal
   With a 0.5/0.5 um reset switch the pedestal on the column was 71 to 166 mV across the corners. It comes from the switch's channel charge, the column's coupling to the reset line and the overlap of all 16 reset switches, and it acts while rst falls and the switch still conducts. The reset switch is now the kit's minimum thick-oxide device (0.3/0.45 um), which halves the pedestal to 34, 58 and 89 mV at slow, tt and fast. The delta-difference sample cancels the rest, because both samples carry it.

Operating point lost with deselected pixels
   Deselected pixels leave pix and x floating, so gmin stepping failed and ngspice fell back to a transient operating point without saying so. The benches that start from an operating point give those nodes a 1 Tohm shunt (a few pA) and nodesets. In the noise bench a deselected column still failed at slow and 85 C, so its held copy keeps row 0 selected, and the open track switch isolates the column.

Loop break of the CTIA
   A behavioural servo on the input gate did not converge. The pixel is now written as ``pixel_core`` with its input gate on a port of its own, and ``pixel`` ties that gate to pix. The ctia_loop bench breaks the loop at the gate and feeds its DC level from the column through 1 GH, with a replica input device loading pix.

Wrong per-device noise sums
   When the .noise input source had no path to the output, ngspice wrote device sums about 10^4 too large. The held-phase run now injects a probe current at the sample-and-hold amplifier's input node.

Reset level picked from the coupling dip
   Interpolating the column at the rst crossing picked up the dip that rst couples into the column (0.545 V instead of 0.68 V). The linearity script now takes the last sample before the edge and starts its fit 1 us after the release, once the pedestal has settled.

Planted fault caught by stability, not swing
   The feedback select moved to the column side opens the CTIA loop near 1.98 V at the slow corner. The pixel's reset level there is only 0.76 V, so 1.25 V of swing remains, which still meets linear_swing. The loop's phase margin falls from 98 to 3.9 degrees at slow, so the fault is aimed at ctia_stability. The pixel is not made worse to let linear_swing catch it.

Sample-and-hold and comparator
------------------------------

Slow comparator with a mirror load
   With a high-gain mirror load the first stage sat near its tail voltage before the crossing and took about 190 ns to recover at 5 mV per 100 ns. The first stage now has diode loads with a cross-coupled pair at 0.7 of their size, which gives moderate gain on nodes that never saturate.

Comparator trip point moved by the bias
   When the second stage compared one side against a bias unit, the trip point moved by several mV with drain voltages and corner, and every 1 mV is 20 ns at this ramp. Both sides are now mirrored into one output node, which puts the trip point within 0.1 mV of the crossing at all three corners.

Comparator output swing
   Letting the output node fall from VDDA to a logic threshold cost about 70 ns, and diode clamps that limited the swing leaked at ff and 85 C and tripped the comparator 8 mV early. The polarity is flipped, so the output node rests near VSSA and only rises to the Vgs of a 1 uA threshold stage, followed by a NOR that holds the output low in power-down. Miller charge from the second stage held the first-stage node on a plateau, so that stage is cascoded from vbn.

Dark offset of 42 mV
   Charge injection from the samp switch added 25 mV and the nMOS track switch 17 mV. A local inverter drives a dummy of 0.8 times the width on g from the complement of samp, and a half-width nMOS dummy on a is driven from trackb. A pMOS dummy on a as well over-compensated by 5 mV and was removed.

Droop at fast and 85 C
   Well leakage of the 2 um pMOS track switch charged node a during the 25.6 us conversion, a droop of 3 mV. The switch is now 1 um wide, and the droop is 1.15 mV.

No nMOS cascode in the sample-and-hold amplifier
   A cascode on vcn would hold the input device's drain near 0.5 V and leave no room for a 0.5 V output in the dark. The amplifier is a long nMOS input into a cascoded pMOS load, so the vbn and vcn ports of sample_hold are unused.

Bias, level shifters and power switch
-------------------------------------

Slow bias wake-up
   With one unit current per line, vcn settled 1.26 us after PD fell at the slow corner, because each line waits for the one before it and the cascode lines settle through about 0.5 Mohm. Each line now carries two units with half the resistor, which settles in 0.72 to 0.74 us. The bias draws 7 uA instead of about 4 uA.

Cascode margin tracking the wrong way
   A wide diode gave 0.46 V of drain margin at slow but only 0.24 V at fast, backwards for the corner where headroom is scarce. Replica cascodes on an rppd resistor, whose spread is about 10%, now give 0.18 to 0.27 V.

Inverted reset hold
   The first cut made rstn = OR(pdl, railok), so rstn was high in power-down. The power_switch bench caught it. It is now rstn = NOR(pdl, railn).

Always-on leakage
   Thin-oxide gates on VDDD leaked 34 nA at fast. Lengthening them to 0.3 um made it worse, because the thin-oxide nMOS leaks about 20 nA/um off at 0.3 um against 4 nA/um at 0.13 um. The always-on logic and the level shifter's input inverter are thick-oxide devices now, and the power switch leaks 4 nA from VDDD at fast.

Netlist measures in the level shifter bench
   Netlist .meas results are not available as vectors once tran runs inside .control, so every figure failed. The measures moved into the control section.

Whole macro
-----------

Relational operators in control scripts
   The first power-down run failed on ``let x = x + (a > b)``, because the control language reads ``>`` as output redirection. The benches use ``gt`` and ``lt``.

Vector names that shadow nodes
   The frame bench's ``let code0 = 0`` replaced the waveform of the node CODE0, because ngspice names a node's vector after the node. Its codes then read from a constant. The vectors are named row0_code and row1_code now.

Wake-up reference taken on the track edge
   The first frame run measured 25 us of wake-up, because it read VOUT's reference at the middle of the track switch's edge, when the switch's kick had already moved VOUT. The reference is now read 10 ns before the edge, at the start of cycle 248.

Wake-up missed by 44 ns
   The first complete frame run at tt gave a wake-up of 5.044 us against 5 us, with every code and level within its row. VOUT had settled 2.1 us after PD fell, but row 0's start moved it by more than 2 mV for about 40 ns. With no row selected during the wait, the column sits at VDDA, and its 2.5 V step to the reset level reaches VOUT through the open track switch's overlap capacitance. The controller now selects row 0 with its reset closed for the whole wait, so the column has settled at its reset level before row 0 starts. Later rows still see the step at their start, outside the wake-up window. The step itself is not removed, so this treats only its effect on row 0. Every row's deselect at cycle 225 also moves the column by about 2.5 V while VOUT holds, and what that step does to the held level has not been measured. A clamp that keeps the unselected column near its reset level would treat it at its cause.

Bench loads on the macro's supply
   The power-down bench's load cells took their leakage from VDDD, so the 35.1 nA of the first sign-off run includes them. The load cells of the whole-macro benches now have a supply of their own.

Wake bench too long at slow
   In the first sign-off run the wake bench at the slow corner had not finished after its 40 minutes, while tt and fast took 24 minutes each. The run now ends 1.6 us after PD falls instead of 2 us, which still covers the reset release and 11 cycles of the wait, and its limit is 60 minutes.

Frame run time
   The first frame run did not finish in 30 minutes of CPU time. A 12 us slice took 3 min 47 s at a relative tolerance of 1e-4 and 2 min 5 s at 1e-3, so the frame bench sets 1e-3 for itself.

Operating point of the unpowered controller
   With the controller as kit cells and its rail off, the operating point of the wake bench failed through gmin and source stepping. A 1 Tohm shunt on every node lets it converge. The power-down bench does not use the shunt, because it would add current to the figure it measures.

Power record stopped on the clock input
   ``make power-record`` runs the controller's kit cells alone for 35 us to reach the conversion phase. With KLU it ran through but selected row 0 eleven cycles early, where the gate-level logic bench in Icarus and the d_cosim runs agree on the expected cycle, so the KLU result was discarded. With the default solver, gear integration, a 1 Tohm shunt and 10 aF on every node it stopped with "timestep too small" on the clock input at 9.9 us. The record has no figure yet.

Wake bench stopped on the CLK node
   After the wait state changed, the wake bench stopped with "timestep too small" on CLK at the moment the reset was released, with gear or trapezoidal integration. 10 aF from every node to ground (ngspice's cshunt) lets it run through, with the same result as 100 aF and a lower gmin.

Conversion control
------------------

d_cosim bit order
   The first co-simulation ran with no clock, because d_cosim maps the nets of an instance's vector most significant bit first. The clock net landed on the comparator bit. The controller wrapper in ``benches/ctrl_cosim.spice`` now lists both vectors most significant bit first, and the phase times of a short check deck matched the RTL to the cycle.

Outputs above bit 31 lost in d_cosim
   In the first whole-macro run VALID rose with row 1's select and stayed high for 22 us. The d_cosim shim for Verilator tests each output bit with a 32-bit shift, so bits 32 and 33 of the 34-bit output vector read bits 0 and 1. The wrapper now sends the row select as an index and an enable (23 outputs in all), and the controller's d_cosim subcircuit decodes it with XSPICE gates. A short deck of the logic alone showed VALID pulsing for one cycle at the end of each row.

A second d_cosim library beside the first
   Two builds of the wrapper, each with half of the outputs, crashed ngspice when both were loaded, because the two libraries export the same symbols. The index-and-enable wrapper needs only one.

No clock buffer in the synthesised netlist
   The kit-cell controller took its 77 clock pins straight from the clock gate, which is sized for one cell input. The wake bench stopped with "timestep too small" at the CLK node within 1 us of the first clock edges, at relative tolerances of 1e-4 and 1e-3 and with a 100 fF load on the pin. The synthesis script now marks the flip-flops' clock pins and inserts one sg13g2_buf_8, as a clock tree would, and the wake bench runs through.

Hold repair stopped the flow
   Clock tree synthesis stopped with RSZ-0060 after 103 hold buffers, because the constraint file applied its 0.5 ns clock uncertainty to hold checks too. The uncertainty is now 0.5 ns for setup and 0.05 ns for hold, and the flow routes with no violation.

Liberty cells without directions
   Yosys's check reported every flop output as undriven, because the mapped cells were unknown modules. The synthesis script now reads the Liberty file as a cell library first.
