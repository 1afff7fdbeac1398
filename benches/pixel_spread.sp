Fractia column: conversion gain of every pixel

.include design/column.spice
.include design/bias.spice

* row slot and light
* Light each row for its own 6 us slot with 4 nA, which moves col by about 0.45 V over the 3 us window.
.param slot=6u
.param photo=4n

* supplies
VDDA vdda 0 {vdd}
VSSA vssa 0 0

* bias from IBIAS
IBIAS vssa ibias 1u
RIBIAS ibias vssa 10meg
VPD pd vssa 0
VPDB pdb vssa {vdd}
XBIAS ibias pd pdb vbn vcn vbp vcp vdda vssa bias

* row selects, one slot each
* Drive sel and rst as level-shifter outputs would, from 2 kohm with 1 ns edges.
VSEL0 sel0src vssa PULSE(0 {vdd} {0*slot} 1n 1n {slot-1n} {16*slot})
RSEL0 sel0src sel0 2k
VSEL1 sel1src vssa PULSE(0 {vdd} {1*slot} 1n 1n {slot-1n} {16*slot})
RSEL1 sel1src sel1 2k
VSEL2 sel2src vssa PULSE(0 {vdd} {2*slot} 1n 1n {slot-1n} {16*slot})
RSEL2 sel2src sel2 2k
VSEL3 sel3src vssa PULSE(0 {vdd} {3*slot} 1n 1n {slot-1n} {16*slot})
RSEL3 sel3src sel3 2k
VSEL4 sel4src vssa PULSE(0 {vdd} {4*slot} 1n 1n {slot-1n} {16*slot})
RSEL4 sel4src sel4 2k
VSEL5 sel5src vssa PULSE(0 {vdd} {5*slot} 1n 1n {slot-1n} {16*slot})
RSEL5 sel5src sel5 2k
VSEL6 sel6src vssa PULSE(0 {vdd} {6*slot} 1n 1n {slot-1n} {16*slot})
RSEL6 sel6src sel6 2k
VSEL7 sel7src vssa PULSE(0 {vdd} {7*slot} 1n 1n {slot-1n} {16*slot})
RSEL7 sel7src sel7 2k
VSEL8 sel8src vssa PULSE(0 {vdd} {8*slot} 1n 1n {slot-1n} {16*slot})
RSEL8 sel8src sel8 2k
VSEL9 sel9src vssa PULSE(0 {vdd} {9*slot} 1n 1n {slot-1n} {16*slot})
RSEL9 sel9src sel9 2k
VSEL10 sel10src vssa PULSE(0 {vdd} {10*slot} 1n 1n {slot-1n} {16*slot})
RSEL10 sel10src sel10 2k
VSEL11 sel11src vssa PULSE(0 {vdd} {11*slot} 1n 1n {slot-1n} {16*slot})
RSEL11 sel11src sel11 2k
VSEL12 sel12src vssa PULSE(0 {vdd} {12*slot} 1n 1n {slot-1n} {16*slot})
RSEL12 sel12src sel12 2k
VSEL13 sel13src vssa PULSE(0 {vdd} {13*slot} 1n 1n {slot-1n} {16*slot})
RSEL13 sel13src sel13 2k
VSEL14 sel14src vssa PULSE(0 {vdd} {14*slot} 1n 1n {slot-1n} {16*slot})
RSEL14 sel14src sel14 2k
VSEL15 sel15src vssa PULSE(0 {vdd} {15*slot} 1n 1n {slot-1n} {16*slot})
RSEL15 sel15src sel15 2k

* reset at the start of every slot
VRST rstsrc vssa PULSE(0 {vdd} 0.1u 1n 1n 1u {slot})
RRST rstsrc rst 2k

* photodiodes, each lit in its own slot
IPH0 pix0 vssa PULSE(0 {photo} {0*slot} 1n 1n {slot-2n} {16*slot})
CPD0 pix0 vssa 30f
IPH1 pix1 vssa PULSE(0 {photo} {1*slot} 1n 1n {slot-2n} {16*slot})
CPD1 pix1 vssa 30f
IPH2 pix2 vssa PULSE(0 {photo} {2*slot} 1n 1n {slot-2n} {16*slot})
CPD2 pix2 vssa 30f
IPH3 pix3 vssa PULSE(0 {photo} {3*slot} 1n 1n {slot-2n} {16*slot})
CPD3 pix3 vssa 30f
IPH4 pix4 vssa PULSE(0 {photo} {4*slot} 1n 1n {slot-2n} {16*slot})
CPD4 pix4 vssa 30f
IPH5 pix5 vssa PULSE(0 {photo} {5*slot} 1n 1n {slot-2n} {16*slot})
CPD5 pix5 vssa 30f
IPH6 pix6 vssa PULSE(0 {photo} {6*slot} 1n 1n {slot-2n} {16*slot})
CPD6 pix6 vssa 30f
IPH7 pix7 vssa PULSE(0 {photo} {7*slot} 1n 1n {slot-2n} {16*slot})
CPD7 pix7 vssa 30f
IPH8 pix8 vssa PULSE(0 {photo} {8*slot} 1n 1n {slot-2n} {16*slot})
CPD8 pix8 vssa 30f
IPH9 pix9 vssa PULSE(0 {photo} {9*slot} 1n 1n {slot-2n} {16*slot})
CPD9 pix9 vssa 30f
IPH10 pix10 vssa PULSE(0 {photo} {10*slot} 1n 1n {slot-2n} {16*slot})
CPD10 pix10 vssa 30f
IPH11 pix11 vssa PULSE(0 {photo} {11*slot} 1n 1n {slot-2n} {16*slot})
CPD11 pix11 vssa 30f
IPH12 pix12 vssa PULSE(0 {photo} {12*slot} 1n 1n {slot-2n} {16*slot})
CPD12 pix12 vssa 30f
IPH13 pix13 vssa PULSE(0 {photo} {13*slot} 1n 1n {slot-2n} {16*slot})
CPD13 pix13 vssa 30f
IPH14 pix14 vssa PULSE(0 {photo} {14*slot} 1n 1n {slot-2n} {16*slot})
CPD14 pix14 vssa 30f
IPH15 pix15 vssa PULSE(0 {photo} {15*slot} 1n 1n {slot-2n} {16*slot})
CPD15 pix15 vssa 30f

* column under test
XCOL pix0 pix1 pix2 pix3 pix4 pix5 pix6 pix7 pix8 pix9 pix10 pix11 pix12 pix13 pix14 pix15 col
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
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
tran 5n 96.1u 0 20n

* read col at both ends of each row's window, which opens 1.4 us after its reset is released
let row = 0
while row < 16
  let start_time = row * 6e-6 + 2.5e-6
  let end_time = row * 6e-6 + 5.5e-6
  meas tran col_start_$&row find v(col) at=$&start_time
  meas tran col_end_$&row find v(col) at=$&end_time
  let row = row + 1
end
meas tran cap_carea find v(carea) at=1u
echo "photo_a = 4e-9"
echo "window_s = 3e-6"
.endc

.end
