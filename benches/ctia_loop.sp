Fractia ctia_loop: pixel loop gain in integration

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

* one integrating pixel with the loop broken at its input gate
.subckt loop_state gate pix col vdda vssa vbn vcn vbp vcp pd lift=0.1

* column with every row deselected
* The selected pixel is placed beside the column, so col carries 16 deselected pixels instead of 15 (about 2 fF more).
XCOL p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 col
+ vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa
+ vssa vcn vbp vcp vdda vssa column
CP0 p0 vssa 30f
CP1 p1 vssa 30f
CP2 p2 vssa 30f
CP3 p3 vssa 30f
CP4 p4 vssa 30f
CP5 p5 vssa 30f
CP6 p6 vssa 30f
CP7 p7 vssa 30f
CP8 p8 vssa 30f
CP9 p9 vssa 30f
CP10 p10 vssa 30f
CP11 p11 vssa 30f
CP12 p12 vssa 30f
CP13 p13 vssa 30f
CP14 p14 vssa 30f
CP15 p15 vssa 30f

* selected pixel, integrating
XAMP gate pix col vdda vssa vcn vssa pixel_core
CPD pix vssa 30f

* replica of the input gate on pix
* Load pix with a copy of the input device and its cascode, because the break takes the real gate off pix.
XRIN rn1 pix vssa vssa sg13_hv_nmos w=2u l=1u
XRCAS vdda vcn rn1 vssa sg13_hv_nmos w=1u l=1u

* sample-and-hold tracking, with the comparator and 100 fF on its output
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

* loop break
* Feed the gate its DC level from col, less lift, through 1 GH, which is open above 1 kHz. Cfb leaves col undefined at DC, so this path sets the integrating level.
VLIFT col cls {lift}
LDC cls gdc 1g
VINJ gate gdc DC 0 AC 1
LBREAK gate pix 1g

.ends loop_state

* bottom and top of the swing
* Place the bottom state 0.1 V above the reset level (after the reset pedestal) and the top state 1.35 V above it (full swing plus pedestal).
XBOTTOM gate_b pix_b col_b vdda vssa vbn vcn vbp vcp pd loop_state lift=0.1
XTOP gate_t pix_t col_t vdda vssa vbn vcn vbp vcp pd loop_state lift=1.35

* DC convergence
* Tie every node to ground through 1 Tohm, because the deselected pixels leave pix and x floating and the operating point fails without it. It draws a few pA at most.
.options rshunt=1e12
* Start the loops near their expected levels, because the fast corner fails gmin stepping without it.
.nodeset v(gate_b)=0.6 v(pix_b)=0.6 v(col_b)=0.7 v(gate_t)=0.6 v(pix_t)=0.6 v(col_t)=1.95

.control
set num_threads=1
save v(gate_b) v(pix_b) v(col_b) v(gate_t) v(pix_t) v(col_t)

* check the operating points
op
let bottom_level = v(col_b) - v(gate_b)
let top_level = v(col_t) - v(gate_t)
echo "bottom_col_v = $&v(col_b)"
echo "top_col_v = $&v(col_t)"
if abs(bottom_level - 0.1) > 0.01 or abs(top_level - 1.35) > 0.01
  echo "ERROR: the loop-break path missed its column level"
  quit 1
end

* measure the loop gain
ac dec 40 1k 10g
let loop_b = -v(pix_b)/v(gate_b)
let loop_t = -v(pix_t)/v(gate_t)
let mag_b = db(loop_b)
let mag_t = db(loop_t)
let phase_b = 180/pi*cph(loop_b)
let phase_t = 180/pi*cph(loop_t)
meas ac loop_gain_bottom_db find mag_b at=1k
meas ac loop_gain_top_db find mag_t at=1k
meas ac unity_b when mag_b=0 fall=1
meas ac unity_t when mag_t=0 fall=1
meas ac phase_at_unity_b find phase_b when mag_b=0 fall=1
meas ac phase_at_unity_t find phase_t when mag_t=0 fall=1

* report the worse state
let margin_b = 180 + phase_at_unity_b
let margin_t = 180 + phase_at_unity_t
let unity_b_mhz = unity_b/1e6
let unity_t_mhz = unity_t/1e6
echo "unity_bottom_mhz = $&unity_b_mhz"
echo "unity_top_mhz = $&unity_t_mhz"
echo "margin_bottom_deg = $&margin_b"
echo "margin_top_deg = $&margin_t"
let worst = margin_b
if margin_t < margin_b
  let worst = margin_t
end
echo "phase_margin_deg = $&worst"
.endc

.end
