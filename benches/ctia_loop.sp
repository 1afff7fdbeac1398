Fractia ctia_loop: pixel loop gain in integration and in reset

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

* one pixel with the loop broken at its input gate
.subckt loop_state gate pix col vdda vssa vbn vcn vbp vcp pd lift=0.1 reset=0 track=1

* reset line of every pixel
VRST rst vssa {vdd*reset}

* column with every row deselected
* The selected pixel is placed beside the column, so col carries 16 deselected pixels instead of 15 (about 2 fF more).
XCOL p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 col
+ vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa
+ rst vssa vcn vbp vcp vdda vssa column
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

* selected pixel
XAMP gate pix col vdda rst vssa vcn vssa pixel_core
CPD pix vssa 30f

* replica of the input gate on pix
* Load pix with a copy of the input device and its cascode, because the break takes the real gate off pix.
XRIN rn1 pix vssa vssa sg13_hv_nmos w=2u l=1u
XRCAS vdda vcn rn1 vssa sg13_hv_nmos w=1u l=1u

* sample-and-hold in unity feedback, tracking or not, with the comparator and 100 fF on its output
VSAMP samp vssa {vdd}
VTRACK track vssa {vdd*track}
VTRACKB trackb vssa {vdd*(1-track)}
VHOLD hold vssa 0
VHOLDB holdb vssa {vdd}
VRAMP rampsource vssa 0.5
RRAMP rampsource ramp 1k
XSH col ramp vout samp track trackb hold holdb pd vbn vcn vbp vcp vdda vssa sample_hold
XCMP ramp vout compout pd vbn vbp vdda vssa comparator
CVOUT vout vssa 100f

* loop break
* Feed the gate its DC level from col, less lift, through 1 GH, which is open above 1 kHz. Cfb leaves col undefined at DC, so this path sets the integrating level. In reset the closed switches tie col to pix, so lift must be 0 there.
VLIFT col cls {lift}
LDC cls gdc 1g
VINJ gate gdc DC 0 AC 1
LBREAK gate pix 1g

.ends loop_state

* bottom and top of the swing
* Place the bottom state 0.1 V above the reset level (after the reset pedestal) and the top state 1.35 V above it (full swing plus pedestal).
XBOTTOM gate_b pix_b col_b vdda vssa vbn vcn vbp vcp pd loop_state lift=0.1
XTOP gate_t pix_t col_t vdda vssa vbn vcn vbp vcp pd loop_state lift=1.35

* reset closed, with the track switch closed (second reset) and open (first reset)
XRTRACK gate_r pix_r col_r vdda vssa vbn vcn vbp vcp pd loop_state lift=0 reset=1 track=1
XRHOLD gate_h pix_h col_h vdda vssa vbn vcn vbp vcp pd loop_state lift=0 reset=1 track=0

* DC convergence
* Tie every node to ground through 1 Tohm, because the deselected pixels leave pix and x floating and the operating point fails without it. It draws a few pA at most.
.options rshunt=1e12
* Loosen the absolute tolerances to 10 pA and 10 uV, because with Cdk on x the operating point failed at one corner (fast for the loop bench, tt for the noise bench), and the small-signal runs do not depend on them.
.options abstol=1e-11 vntol=1e-5
* Start the loops near their expected levels, because the fast corner fails gmin stepping without it.
.nodeset v(gate_b)=0.6 v(pix_b)=0.6 v(col_b)=0.7 v(gate_t)=0.6 v(pix_t)=0.6 v(col_t)=1.95
.nodeset v(gate_r)=0.6 v(pix_r)=0.6 v(col_r)=0.6 v(gate_h)=0.6 v(pix_h)=0.6 v(col_h)=0.6

.control
set num_threads=1
save v(gate_b) v(pix_b) v(col_b) v(gate_t) v(pix_t) v(col_t) v(gate_r) v(pix_r) v(col_r) v(gate_h) v(pix_h) v(col_h)

* check the operating points
op
let bottom_level = v(col_b) - v(gate_b)
let top_level = v(col_t) - v(gate_t)
let reset_track_level = v(col_r) - v(gate_r)
let reset_hold_level = v(col_h) - v(gate_h)
echo "bottom_col_v = $&v(col_b)"
echo "top_col_v = $&v(col_t)"
echo "reset_col_v = $&v(col_r)"
if abs(bottom_level - 0.1) > 0.01 or abs(top_level - 1.35) > 0.01
  echo "ERROR: the loop-break path missed its column level"
  quit 1
end
if abs(reset_track_level) > 0.01 or abs(reset_hold_level) > 0.01
  echo "ERROR: the reset states left col away from the input gate"
  quit 1
end

* measure the loop gain
ac dec 40 1k 10g
let loop_b = -v(pix_b)/v(gate_b)
let loop_t = -v(pix_t)/v(gate_t)
let loop_r = -v(pix_r)/v(gate_r)
let loop_h = -v(pix_h)/v(gate_h)
let mag_b = db(loop_b)
let mag_t = db(loop_t)
let mag_r = db(loop_r)
let mag_h = db(loop_h)
let phase_b = 180/pi*cph(loop_b)
let phase_t = 180/pi*cph(loop_t)
let phase_r = 180/pi*cph(loop_r)
let phase_h = 180/pi*cph(loop_h)
meas ac loop_gain_bottom_db find mag_b at=1k
meas ac loop_gain_top_db find mag_t at=1k
meas ac loop_gain_reset_db find mag_r at=1k
meas ac unity_b when mag_b=0 fall=1
meas ac unity_t when mag_t=0 fall=1
meas ac unity_r when mag_r=0 fall=1
meas ac unity_h when mag_h=0 fall=1
meas ac phase_at_unity_b find phase_b when mag_b=0 fall=1
meas ac phase_at_unity_t find phase_t when mag_t=0 fall=1
meas ac phase_at_unity_r find phase_r when mag_r=0 fall=1
meas ac phase_at_unity_h find phase_h when mag_h=0 fall=1

* report the worst state
let margin_b = 180 + phase_at_unity_b
let margin_t = 180 + phase_at_unity_t
let margin_r = 180 + phase_at_unity_r
let margin_h = 180 + phase_at_unity_h
let unity_b_mhz = unity_b/1e6
let unity_t_mhz = unity_t/1e6
let unity_r_mhz = unity_r/1e6
let unity_h_mhz = unity_h/1e6
echo "unity_bottom_mhz = $&unity_b_mhz"
echo "unity_top_mhz = $&unity_t_mhz"
echo "unity_reset_track_mhz = $&unity_r_mhz"
echo "unity_reset_hold_mhz = $&unity_h_mhz"
echo "margin_bottom_deg = $&margin_b"
echo "margin_top_deg = $&margin_t"
echo "margin_reset_track_deg = $&margin_r"
echo "margin_reset_hold_deg = $&margin_h"
let worst = margin_b
if margin_t < worst
  let worst = margin_t
end
if margin_r < worst
  let worst = margin_r
end
if margin_h < worst
  let worst = margin_h
end
echo "phase_margin_deg = $&worst"
.endc

.end
