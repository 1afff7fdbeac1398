Fractia linearity: one integration past full swing

.include design/column.spice
.include design/sample_hold.spice
.include design/comparator.spice
.include design/bias.spice

* supplies
VDDA vdda 0 {vdd}
VSSA vssa 0 0

* bias from IBIAS
IBIAS vssa ibias 1u
RIBIAS ibias vssa 10meg
VPD pd vssa 0
VPDB pdb vssa {vdd}
XBIAS ibias pd pdb vbn vcn vbp vcp vdda vssa bias

* row controls
* Drive sel and rst as level-shifter outputs would, from 2 kohm with 1 ns edges.
VSEL sel0src vssa {vdd}
RSEL sel0src sel0 2k
VRST rstsrc vssa PWL(0 0 0.1u 0 0.101u {vdd} 1.1u {vdd} 1.101u 0)
RRST rstsrc rst 2k

* photodiodes
* Drive row 0 with 4.5 nA, which would carry a linear column 3.1 V past its reset level in 20 us on the
* largest Cfb (fast transistors at 3.6 V with the passives at wcs swing 2.7 V, past the 2.4 V of a 3.5 nA drive).
IPH0 pix0 vssa 4.5n
CPD0 pix0 vssa 30f
CPD1 pix1 vssa 30f
CPD2 pix2 vssa 30f
CPD3 pix3 vssa 30f
CPD4 pix4 vssa 30f
CPD5 pix5 vssa 30f
CPD6 pix6 vssa 30f
CPD7 pix7 vssa 30f
CPD8 pix8 vssa 30f
CPD9 pix9 vssa 30f
CPD10 pix10 vssa 30f
CPD11 pix11 vssa 30f
CPD12 pix12 vssa 30f
CPD13 pix13 vssa 30f
CPD14 pix14 vssa 30f
CPD15 pix15 vssa 30f

* column under test, unselected rows off
XCOL pix0 pix1 pix2 pix3 pix4 pix5 pix6 pix7 pix8 pix9 pix10 pix11 pix12 pix13 pix14 pix15 col
+ sel0 vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa
+ rst vssa vcn vbp vcp vdda vssa column

* next stage
* Keep the sample-and-hold tracking for the whole integration, which is its heaviest load on col.
VSAMP samp vssa {vdd}
VTRACK track vssa {vdd}
VTRACKB trackb vssa 0
VHOLD hold vssa 0
VHOLDB holdb vssa {vdd}
VRAMP rampsource vssa 0.5
RRAMP rampsource ramp 1k
XSH col ramp vout samp track trackb hold holdb pd vbn vcn vbp vcp vdda vssa sample_hold
XCMP ramp vout compout pd vbn vbp vdda vssa comparator
CVOUT vout vssa 100f

* DC convergence
* Tie every node to ground through 1 Tohm, because the deselected pixels leave pix and x floating and the operating point fails without it. It draws a few pA at most.
.options rshunt=1e12

.control
set num_threads=1
save v(col) v(rst)
tran 5n 24u 0 20n

* write the column waveform
wrdata linearity_col.txt v(col) v(rst)

* report the reset level
meas tran reset_level_v find v(col) at=1.0u
.endc

.end
