Fractia column: conversion gain of one pixel

.include design/column.spice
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
* Light row 0 with 1 nA, which moves col by about 0.4 V over the 10 us window.
IPH0 pix0 vssa 1n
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
* Load col with the sample-and-hold's C1 in track, about 200 fF of the kit's MIM.
XCLOAD col vssa cap_cmim w=11.5u l=11.5u

* DC convergence
* Tie every node to ground through 1 Tohm, because the deselected pixels leave pix and x floating and the operating point fails without it.
.options rshunt=1e12

* expose the corner's MIM area capacitance
VCAREA carea 0 {cap_carea}

.control
set num_threads=1
save v(col) v(carea)
tran 5n 13.5u 0 20n

* integrate over a window that starts after the reset pedestal has settled
meas tran col_start_v find v(col) at=3u
meas tran col_end_v find v(col) at=13u
meas tran cap_carea find v(carea) at=1u
echo "photo_a = 1e-9"
echo "window_s = 10e-6"
.endc

.end
