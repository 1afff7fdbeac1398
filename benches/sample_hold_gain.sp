Fractia sample-and-hold: held gain

.include design/sample_hold.spice
.include design/comparator.spice
.include design/level_down.spice
.include design/bias.spice

* supplies
VDDA vdda 0 {vdd}
VSSA vssa 0 0
VDDL vddl 0 {vddd}

* bias from IBIAS
IBIAS vssa ibias 1u
RIBIAS ibias vssa 10meg
VPDB pdb vssa {vdd}
XBIAS ibias pd pdb vbn vcn vbp vcp vdda vssa bias

* controls
* Drive every control as a level-shifter output would, from 2 kohm with 1 ns
* edges. samp opens at 1 us, C2 moves to the output at 1.1 us, and the track
* switch opens at 2.5 us after the column has fallen to its reference level.
VPD pdsrc vssa 0
RPD pdsrc pd 2k
VSAMP sampsrc vssa PWL(0 {vdd} 1u {vdd} 1.001u 0)
RSAMP sampsrc samp 2k
VHOLD holdsrc vssa PWL(0 0 1.1u 0 1.101u {vdd})
RHOLD holdsrc hold 2k
VHOLDB holdbsrc vssa PWL(0 {vdd} 1.1u {vdd} 1.101u 0)
RHOLDB holdbsrc holdb 2k
VTRACK tracksrc vssa PWL(0 {vdd} 2.5u {vdd} 2.501u 0)
RTRACK tracksrc track 2k
VTRACKB trackbsrc vssa PWL(0 0 2.5u 0 2.501u {vdd})
RTRACKB trackbsrc trackb 2k

* ramp at its rest level V0 from 1 kohm
VRAMP rampsrc vssa 0.5
RRAMP rampsrc ramp 1k

* columns
* A 1 nA step into the schematic column at tt while it integrates moves it
* by 177 uV, so each column is a source behind 180 kohm. Both fall to
* the reference level 0.8 V in 50 ns, from 20% and 70% of the 1.2 V full
* swing above it. At 2.8 us they rise to VDDA, as the column does when its
* row is deselected during the conversion.
VCOLA colasrc vssa PWL(0 1.04 1.3u 1.04 1.35u 0.8 2.8u 0.8 2.9u {vdd})
RCOLA colasrc cola 180k
VCOLB colbsrc vssa PWL(0 1.64 1.3u 1.64 1.35u 0.8 2.8u 0.8 2.9u {vdd})
RCOLB colbsrc colb 180k

* blocks under test, each loaded with 100 fF and a comparator on the ramp
XSHA cola ramp vouta samp track trackb hold holdb pd vbn vcn vbp vcp vdda vssa sample_hold
CPINA vouta vssa 100f
XCMPA ramp vouta compa pd vbn vbp vdda vssa comparator
XLDA compa compla vddl vssa level_down
XSHB colb ramp voutb samp track trackb hold holdb pd vbn vcn vbp vcp vdda vssa sample_hold
CPINB voutb vssa 100f
XCMPB ramp voutb compb pd vbn vbp vdda vssa comparator
XLDB compb complb vddl vssa level_down

* let the floating hold nodes settle at DC
.options rshunt=1e12

.control
set num_threads=1
save cola colb vouta voutb
tran 2n 4u 0 5n

* column samples at the edges of samp and track, output in hold
meas tran signal_a_v find v(cola) at=0.99u
meas tran signal_b_v find v(colb) at=0.99u
meas tran reference_a_v find v(cola) at=2.49u
meas tran reference_b_v find v(colb) at=2.49u
meas tran held_a_v find v(vouta) at=2.75u
meas tran held_b_v find v(voutb) at=2.75u
meas tran deselected_a_v find v(vouta) at=3.9u

* take the gain as a two-point slope, so that injection offsets cancel
let step_a = signal_a_v - reference_a_v
let step_b = signal_b_v - reference_b_v
let held_gain = (held_b_v - held_a_v) / (step_b - step_a)
echo "held_gain = $&held_gain"

* report what the column's deselect step leaves on the held level
let deselect_kick_mv = 1000 * (deselected_a_v - held_a_v)
echo "deselect_kick_mv = $&deselect_kick_mv"
.endc

.end
