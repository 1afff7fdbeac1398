* Delta-difference sample-and-hold

.subckt sample_hold col ramp vout samp track trackb hold holdb pd vbn vcn vbp vcp vdda vssa
Xnet col ramp vout g samp track trackb hold holdb vdda vssa sh_network
Xamp g vout pd vbp vcp vdda vssa sh_amp
.ends sample_hold

.subckt sh_amp g out pd vbp vcp vdda vssa

* input
* The input is not cascoded. A cascode on vcn would hold its drain near
* 0.5 V and leave no room for a 0.5 V output in the dark.
Xin out g vssa vssa sg13_hv_nmos w=5u l=4u           $ near weak inversion, low Vdsat keeps 38 dB of loop gain at a 0.5 V output

* cascoded load
Xsrc1 s1 vbp vdda vdda sg13_hv_pmos w=2u l=4u        $ pMOS bias unit, 1 uA
Xsrc2 s1 vbp vdda vdda sg13_hv_pmos w=2u l=4u        $ pMOS bias unit, 2 uA in all
Xcas1 out vcp s1 vdda sg13_hv_pmos w=2u l=1u         $ pMOS bias unit cascode
Xcas2 out vcp s1 vdda sg13_hv_pmos w=2u l=1u         $ pMOS bias unit cascode

* power-down clamps
Xpdo out pd vssa vssa sg13_hv_nmos w=1u l=0.45u      $ holds the output at VSSA once vbp is pulled up
Xpdg g pd vssa vssa sg13_hv_nmos w=1u l=0.45u        $ holds the input at VSSA with the output

.ends sh_amp

.subckt sh_network col ramp vout g samp track trackb hold holdb vdda vssa

* capacitors
* g is on the top plate (PLUS), which has the smaller parasitic.
* C1 and C2 are 200 fF each (kT/C near 0.2 mV, 8x Cfb against coupling) and
* equal for a gain of 1. Each is four 5.72 um units, drawn common-centroid
* so that the held gain rests on the units' match. The four give 199.97 fF,
* 0.1% under one 11.5 um square. The layout's ring of 16 dummy units has
* both plates on vssa, and LVS drops shorted devices, so they are not here.
XC1a g a cap_cmim w=5.72u l=5.72u           $ unit of C1, g to the track side
XC1b g a cap_cmim w=5.72u l=5.72u           $ unit of C1, g to the track side
XC1c g a cap_cmim w=5.72u l=5.72u           $ unit of C1, g to the track side
XC1d g a cap_cmim w=5.72u l=5.72u           $ unit of C1, g to the track side
XC2a g b cap_cmim w=5.72u l=5.72u           $ unit of C2, g to the hold side
XC2b g b cap_cmim w=5.72u l=5.72u           $ unit of C2, g to the hold side
XC2c g b cap_cmim w=5.72u l=5.72u           $ unit of C2, g to the hold side
XC2d g b cap_cmim w=5.72u l=5.72u           $ unit of C2, g to the hold side

* unity feedback
Xsamp g samp vout vssa sg13_hv_nmos w=1u l=0.45u     $ about 5 kohm, pole on g near 80 MHz, above the 5 MHz crossover

* samp injection dummy
* A dummy on g, shorted and driven from the complement of samp, takes back
* the channel charge that Xsamp leaves on g. Without it the dark level sat
* 25 mV above V0. It is sized to take back about 2 mV on g more than that
* charge, which cancels the Miller charge of Xin as the output falls from
* its trip point to V0 in hold.
Xsinvn sampb samp vssa vssa sg13_hv_nmos w=0.5u l=0.45u $ local inverter, one small gate load
Xsinvp sampb samp vdda vdda sg13_hv_pmos w=1u l=0.45u   $ local inverter
Xdummy g sampb g vssa sg13_hv_nmos w=0.75u l=0.45u     $ 0.5 would leave g where samp opened, 0.75 centres the drawn block's dark level over the corners

* C2 to V0 or the output
Xramp b holdb ramp vssa sg13_hv_nmos w=1u l=0.45u    $ passes only 0.5 V
Xhldn b hold vout vssa sg13_hv_nmos w=1u l=0.45u     $ low end of the output
Xhldp b holdb vout vdda sg13_hv_pmos w=2u l=0.45u    $ up to 1.8 V

* column to C1
Xtrkn a track col vssa sg13_hv_nmos w=1u l=1u        $ low end, 1 um puts the dark level 1.5 to 3 mV nearer V0 than 0.45 um
Xtrkp a trackb col vdda sg13_hv_pmos w=1u l=1u       $ up to 2.5 V, narrow for little well leakage onto a, 1 um long against leakage from the deselected column at VDDA

* track injection dummy
* Track opens with a at the reset level, where Xtrkp is nearly off, so the
* injection is the nMOS charge and a constant offset (17 mV without the
* dummy). A half-width nMOS dummy on trackb takes it back. A pMOS dummy as
* well overcompensated by 5 mV.
Xtdn a trackb a vssa sg13_hv_nmos w=0.5u l=1u          $ half of Xtrkn

.ends sh_network
