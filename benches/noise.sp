Fractia noise: read-out noise in integration and in hold

.include design/column.spice
.include design/sample_hold.spice
.include design/comparator.spice
.include design/bias.spice
.include design/dark_ramp.spice

* supplies
VDDA vdda 0 {vdd}
VSSA vssa 0 0

* one read-out chain with its row and sample-and-hold controls held
.subckt readout pix0 col dkr vout ramp samp track trackb hold holdb pd vbn vcn vbp vcp vdda vssa
+ sel=0 rst=0 samp=0 track=0 hold=0

* bias from IBIAS
IBIAS vssa ibias 1u
RIBIAS ibias vssa 10meg
VPD pd vssa 0
VPDB pdb vssa {vdd}
XBIAS ibias pd pdb vbn vcn vbp vcp vdda vssa bias

* controls
* Drive each control as a level-shifter output would, from 2 kohm.
VSEL selsource vssa {sel*vdd}
RSEL selsource sel0 2k
VRST rstsource vssa {rst*vdd}
RRST rstsource rst 2k
VSAMP sampsource vssa {samp*vdd}
RSAMP sampsource samp 2k
VTRACK tracksource vssa {track*vdd}
RTRACK tracksource track 2k
VTRACKB trackbsource vssa {(1-track)*vdd}
RTRACKB trackbsource trackb 2k
VHOLD holdsource vssa {hold*vdd}
RHOLD holdsource hold 2k
VHOLDB holdbsource vssa {(1-hold)*vdd}
RHOLDB holdbsource holdb 2k

* ramp at rest
VRAMP rampsource vssa 0.5
RRAMP rampsource ramp 1k

* photodiodes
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

* signal chain
XCOL pix0 pix1 pix2 pix3 pix4 pix5 pix6 pix7 pix8 pix9 pix10 pix11 pix12 pix13 pix14 pix15 col
+ sel0 vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa
+ rst dkr vcn vbp vcp vdda vssa column
XCMP ramp vout compout pd vbn vbp vdda vssa comparator
CVOUT vout vssa 100f
CCMP compout vssa 5f

* integrating level
* Hold col 0.6 V above pix0 (mid swing) through 1 GH, which is noiseless and open above 1 kHz. Cfb leaves col undefined at DC.
VLIFT col cls 0.6
LDC cls pix0 1g

.ends readout

* integrating row with the sample-and-hold tracking
XINT pix_int col_int dkr_int vout_int ramp_int samp_int track_int trackb_int hold_int holdb_int
+ pd_int vbn_int vcn_int vbp_int vcp_int vdda vssa readout sel=1 rst=0 samp=1 track=1 hold=0
XSHINT col_int ramp_int vout_int samp_int track_int trackb_int hold_int holdb_int
+ pd_int vbn_int vcn_int vbp_int vcp_int vdda vssa sample_hold

* held level during conversion
* Place the sample-and-hold as its two halves to reach its amplifier input, and hold that input at its trip point through 1 GH, because the open samp switch leaves it undefined at DC.
* Keep row 0 selected here, because a deselected column fails the operating point at the slow corner. The open track switch keeps col off the output.
XHELD pix_held col_held vssa vout_held ramp_held samp_held track_held trackb_held hold_held holdb_held
+ pd_held vbn_held vcn_held vbp_held vcp_held vdda vssa readout sel=1 rst=0 samp=0 track=0 hold=1
XSHNETHELD col_held ramp_held vout_held g_held samp_held track_held trackb_held hold_held holdb_held
+ vdda vssa sh_network
XSHAMPHELD g_held vout_held pd_held vbp_held vcp_held vdda vssa sh_amp
LTRIP vout_held g_held 1g

* dark line
* Hold dkr at VSSA, because at its 0.3 V start level the operating point fails at fast, and its level does not bear on the noise.
* Its AC drive serves only the dkr noise run below, and adds under 1 V to a column response near 1e9 V in the capacitance run.
VDKR dkr_int vssa DC 0 AC 1

* dark unit at code 31
* Steer the unit into its own dkr as in an on-cycle, and hold that line at 1 V through 1 GH, which is noiseless and open above 1 kHz. The unit's noise charge on dkr reaches the column through Cdk.
VDKON dkonsource vssa {vdd}
RDKON dkonsource dkon 2k
VDKONB dkonbsource vssa 0
RDKONB dkonbsource dkonb 2k
XDARK dkon dkonb vssa vssa vbp_int vcp_int dkr_noise vdda vssa dark_ramp
VDKLIFT dklift vssa DC 1.0 AC 1
LDKR dklift dkr_noise 1g

* noise inputs
* IPH0 is also the probe for the conversion capacitance. Take the held noise against a probe at g, because against a source with no path to the output ngspice wrote device noise sums about 1e4 too large.
IPH0 pix_int vssa DC 0 AC 1
IHELD g_held vssa DC 0 AC 1

* island capacitance probe
* Copy pixel 0's operating point into a lone pixel whose col is an AC ground, so that a test current at its pix sees the capacitance of the node that reset freezes.
EPIX pixcopy vssa pix_int vssa 1
LPIX pixcopy pix_probe 1g
ECOL colcopy vssa col_int vssa 1
LCOL colcopy col_probe 1g
CCOL col_probe vssa 1
VSELPROBE selprobe vssa {vdd}
XPROBE pix_probe col_probe selprobe vssa vssa vcnprobe vssa pixel
ECN vcnprobe vssa vcn_int vssa 1
CPDPROBE pix_probe vssa 30f
IPROBE pix_probe vssa DC 0 AC 1

* temperature
BTEMP temperature vssa V = temper

* DC convergence
* Tie every node to ground through 1 Tohm, because the deselected pixels leave pix and x floating and the operating point fails without it. Its noise at the output is a few uV.
* Start the dark unit near its levels, because its long devices at 40 nA defeat gmin stepping at fast.
.options rshunt=1e12
* Loosen the absolute tolerances to 10 pA and 10 uV, because with Cdk on x the operating point failed at one corner (fast for the loop bench, tt for the noise bench), and the small-signal runs do not depend on them.
.options abstol=1e-11 vntol=1e-5
.nodeset v(dkr_noise)=1.0 v(xdark.src)=2.5 v(xdark.ona)=2.0 v(xdark.dump)=0.4 v(pix_int)=0.65 v(col_int)=1.25 v(pix_probe)=0.65 v(g_held)=0.85 v(vout_held)=0.85 v(pix_held)=0.65 v(col_held)=1.25

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* check the operating point
op
let lift = v(col_int) - v(pix_int)
echo "column_v = $&v(col_int)"
echo "held_v = $&v(vout_held)"
if abs(lift - 0.6) > 0.01
  echo "ERROR: col is not 0.6 V above pix"
  quit 1
end
if abs(v(vout_held) - v(g_held)) > 1e-3
  echo "ERROR: the held amplifier is not at its trip point"
  quit 1
end
let temperature_c = v(temperature)
echo "temperature_c $&temperature_c" > noise_caps.txt

* measure the capacitances
ac lin 1 10k 10k
let cfb_effective = 1/(2*pi*10e3*abs(v(col_int)))
let c_island = 1/(2*pi*10e3*abs(v(pix_probe)))
* Read C1 and C2 from the held copy's units, because an extracted sample-and-hold renumbers its devices.
let c1 = @c.xshnetheld.xc1a.c1[capacitance] + @c.xshnetheld.xc1b.c1[capacitance]
let c1 = c1 + @c.xshnetheld.xc1c.c1[capacitance] + @c.xshnetheld.xc1d.c1[capacitance]
let c2 = @c.xshnetheld.xc2a.c1[capacitance] + @c.xshnetheld.xc2b.c1[capacitance]
let c2 = c2 + @c.xshnetheld.xc2c.c1[capacitance] + @c.xshnetheld.xc2d.c1[capacitance]
let spectrum_gain = c1/c2
echo "cfb_effective $&cfb_effective" >> noise_caps.txt
echo "c_island $&c_island" >> noise_caps.txt
echo "c1 $&c1" >> noise_caps.txt
echo "c2 $&c2" >> noise_caps.txt
echo "spectrum_gain $&spectrum_gain" >> noise_caps.txt

* integrating column, taken twice by the delta-difference sampling
noise v(col_int) IPH0 dec 20 100 10g 1
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
setplot noise2
print all > noise_terms.txt

* held output during conversion
noise v(vout_held) IHELD dec 20 100 10g 1
setplot noise3
wrdata noise_hold_spectrum.txt onoise_spectrum
setplot noise4
print all > noise_hold_terms.txt

* dkr with the unit steered into it
noise v(dkr_noise) VDKLIFT dec 20 100 10g 1
setplot noise5
wrdata noise_dark_spectrum.txt onoise_spectrum

* take the column's step per volt on dkr, Cdk over Cfb
* A noise run's gain comes from its input source alone, so the probe currents do not enter.
noise v(col_int) VDKR lin 1 10k 10k
setplot noise7
let dark_ratio = onoise_spectrum / inoise_spectrum
echo "dark_ratio $&dark_ratio" >> noise_caps.txt
.endc

.end
