Fractia dark ramp: unit current into dkr

.include design/dark_ramp.spice
.include design/column.spice
.include design/bias.spice

* supplies
* The ramp has its own VDDA source, so that its supply current is the unit alone.
VDDA vdda 0 {vdd}
VDDRAMP vddramp 0 {vdd}
VSSA vssa 0 0

* bias from IBIAS
IBIAS vssa ibias 1u
RIBIAS ibias vssa 10meg
VPD pd vssa 0
VPDB pdb vssa {vdd}
XBIAS ibias pd pdb vbn vcn vbp vcp vdda vssa bias

* ramp controls
* Drive them as level-shifter outputs would, from 2 kohm with 1 ns edges. The unit is steered into dkr throughout,
* and reset holds dkr at its start level for the first microsecond.
VON onsrc vssa {vdd}
RON onsrc on 2k
VONB onbsrc vssa 0
RONB onbsrc onb 2k
VRESET resetsrc vssa PWL(0 {vdd} 1u {vdd} 1.001u 0)
RRESET resetsrc reset 2k
RPD pd pdramp 2k

* ramp under test
XRAMP on onb reset pdramp vbp vcp dkr vddramp vssa dark_ramp

* column as the load on dkr
* Pixel 0 is selected and lit with 1 nA, which about balances the charge that dkr injects through its Cdk, so that
* pix0 stays at the virtual ground and col near its reset level.
VSEL sel0src vssa {vdd}
RSEL sel0src sel0 2k
VRST rstsrc vssa PWL(0 {vdd} 0.6u {vdd} 0.601u 0)
RRST rstsrc rst 2k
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
XCOL pix0 pix1 pix2 pix3 pix4 pix5 pix6 pix7 pix8 pix9 pix10 pix11 pix12 pix13 pix14 pix15 col
+ sel0 vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa
+ rst dkr vcn vbp vcp vdda vssa column

* next stage
* Load col with the sample-and-hold's C1 in track, about 200 fF of the kit's MIM.
XCLOAD col vssa cap_cmim w=11.5u l=11.5u

* DC convergence
* Tie every node to ground through 1 Tohm, because the deselected pixels leave pix, x and dk floating.
.options rshunt=1e12

.control
set num_threads=1
save v(dkr) i(vddramp)
tran 10n 10.5u 0 20n

* Take the unit from the ramp's own supply while dkr rises, and dkr's slope over the same window
meas tran unit_a avg i(vddramp) from=2u to=10u
meas tran dkr_start_v find v(dkr) at=2u
meas tran dkr_end_v find v(dkr) at=10u
let unit_na = -1e9*unit_a
let slope_v_per_us = (dkr_end_v - dkr_start_v)/8
let ramp_pf = 1e-3*unit_na/slope_v_per_us

* A unit that does not reach dkr leaves its slope flat, so report no current then.
if slope_v_per_us lt 0.02
  echo "dark_ramp_unit: dkr rose by $&slope_v_per_us V/us only, so the unit is not reaching dkr"
  let unit_na = 0
end
echo "unit_na = $&unit_na"
echo "dkr_start_v = $&dkr_start_v"
echo "ramp_pf = $&ramp_pf"
.endc

.end
