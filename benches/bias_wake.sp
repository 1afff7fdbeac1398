Bias wake-up from power-down

.include design/bias.spice
.include design/level_up.spice
.include design/dark_ramp.spice

* Supplies
Vdda vdda 0 {vdd}
Vssa vssa 0 0

* Reference current, 1 uA with 10 Mohm source resistance
Iref 0 ibias 1u
Rref ibias 0 10meg

* Power-down from the PD pin through its level shifter, released at 2 us
Vddd vddd 0 {vddd}
Vpd pdsrc 0 pwl(0 {vddd} 2u {vddd} 2.001u 0)
Rpd pdsrc pdl 50
Xpd_shift pdl pd pdb vssa vddd vssa vdda vssa level_up
XCpd pd vssa cparasitic c=500f
XCpdb pdb vssa cparasitic c=250f

Xbias ibias pd pdb vbn vcn vbp vcp vdda vssa bias

* Probed nMOS unit, drain held at mid-supply
XNsink nsrc vbn vssa vssa sg13_hv_nmos w=1u l=4u
XNcasc ndrn vcn nsrc vssa sg13_hv_nmos w=1u l=1u
Vnprobe nmid ndrn 0
Vnmid nmid 0 {vdd/2}

* Probed pMOS unit, drain held at mid-supply
XPsrc psrc vbp vdda vdda sg13_hv_pmos w=2u l=4u
XPcasc pdrn vcp psrc vdda sg13_hv_pmos w=2u l=1u
Vpprobe pdrn pmid 0
Vpmid pmid 0 {vdd/2}

* Remaining consumer units (sample_hold, comparator, column)
XNsinks nsrcs vbn vssa vssa sg13_hv_nmos w=1u l=4u m=7
XNcascs vdda vcn nsrcs vssa sg13_hv_nmos w=1u l=1u m=7
XPsrcs psrcs vbp vdda vdda sg13_hv_pmos w=2u l=4u m=7
XPcascs vssa vcp psrcs vdda sg13_hv_pmos w=2u l=1u m=7

* Pixel cascode gates on vcn, channels held at VSSA
XNpixel vssa vcn vssa vssa sg13_hv_nmos w=1u l=1u m=16

* Dark unit steered into dkr, its long source and cascodes on vbp and vcp
XDark vdda vssa vssa pd vbp vcp dkr vdda vssa dark_ramp

* Line wiring, about 50 fF each
XCvbn vbn vssa cparasitic c=50f
XCvcn vcn vssa cparasitic c=50f
XCvbp vbp vssa cparasitic c=50f
XCvcp vcp vssa cparasitic c=50f

.control
set num_threads=1
save v(vdda) v(pd) v(vbn) v(vcn) v(vbp) v(vcp) v(ibias) v(nsrc) v(psrc) i(vnprobe) i(vpprobe) i(vdda)
tran 2n 10u 0 5n

* Measure the power-down state before release
* Measures write to /dev/null so that only the summary figures are printed.
meas tran vdda_v avg v(vdda) from=1.5u to=1.9u > /dev/null
meas tran pd_vbn avg v(vbn) from=1.5u to=1.9u > /dev/null
meas tran pd_vcn avg v(vcn) from=1.5u to=1.9u > /dev/null
meas tran pd_vbp avg v(vbp) from=1.5u to=1.9u > /dev/null
meas tran pd_vcp avg v(vcp) from=1.5u to=1.9u > /dev/null
meas tran pd_ibias avg v(ibias) from=1.5u to=1.9u > /dev/null
meas tran pd_vdda_a avg i(vdda) from=1.5u to=1.9u > /dev/null
let half_vdda = vdda_v/2
let pd_vbn_mv = 1000*pd_vbn
let pd_vcn_mv = 1000*pd_vcn
let pd_vbp_below_vdda_mv = 1000*(vdda_v - pd_vbp)
let pd_vcp_below_vdda_mv = 1000*(vdda_v - pd_vcp)
let pd_ibias_mv = 1000*pd_ibias
let pd_vdda_na = -1e9*pd_vdda_a

* Take final values over the last 200 ns
meas tran vbn_v avg v(vbn) from=9.8u to=10u > /dev/null
meas tran vcn_v avg v(vcn) from=9.8u to=10u > /dev/null
meas tran vbp_v avg v(vbp) from=9.8u to=10u > /dev/null
meas tran vcp_v avg v(vcp) from=9.8u to=10u > /dev/null
meas tran nsrc_v avg v(nsrc) from=9.8u to=10u > /dev/null
meas tran psrc_v avg v(psrc) from=9.8u to=10u > /dev/null
meas tran unit_n_a avg i(vnprobe) from=9.8u to=10u > /dev/null
meas tran unit_p_a avg i(vpprobe) from=9.8u to=10u > /dev/null
meas tran active_vdda_a avg i(vdda) from=9.8u to=10u > /dev/null
let unit_n_ua = 1e6*unit_n_a
let unit_p_ua = 1e6*unit_p_a
let sink_drain_v = nsrc_v
let source_drain_v = vdda_v - psrc_v
let active_vdda_ua = -1e6*active_vdda_a

* Take the release as pd crossing half of VDDA
meas tran t_release when v(pd)=$&half_vdda fall=1 > /dev/null

* Find the last time each line is outside 1 mV of its final value
let late_vbn = vecmax(time * (abs(v(vbn) - vbn_v) gt 1m))
let late_vcn = vecmax(time * (abs(v(vcn) - vcn_v) gt 1m))
let late_vbp = vecmax(time * (abs(v(vbp) - vbp_v) gt 1m))
let late_vcp = vecmax(time * (abs(v(vcp) - vcp_v) gt 1m))
let settle_vbn_us = 1e6*(late_vbn - t_release)
let settle_vcn_us = 1e6*(late_vcn - t_release)
let settle_vbp_us = 1e6*(late_vbp - t_release)
let settle_vcp_us = 1e6*(late_vcp - t_release)

* Take the latest line, and report one still moving near the end as a failure
let last = 0
let last = 0.5*(last + late_vbn + abs(last - late_vbn))
let last = 0.5*(last + late_vcn + abs(last - late_vcn))
let last = 0.5*(last + late_vbp + abs(last - late_vbp))
let last = 0.5*(last + late_vcp + abs(last - late_vcp))
let settle_us = 1e6*(last - t_release)
if last > 9.5u
  echo "bias_wake: a bias line is still moving at the end of the run"
  let settle_us = 1e6
end

echo "vbn_v = $&vbn_v"
echo "vcn_v = $&vcn_v"
echo "vbp_v = $&vbp_v"
echo "vcp_v = $&vcp_v"
echo "unit_n_ua = $&unit_n_ua"
echo "unit_p_ua = $&unit_p_ua"
echo "sink_drain_v = $&sink_drain_v"
echo "source_drain_v = $&source_drain_v"
echo "active_vdda_ua = $&active_vdda_ua"
echo "pd_vbn_mv = $&pd_vbn_mv"
echo "pd_vcn_mv = $&pd_vcn_mv"
echo "pd_vbp_below_vdda_mv = $&pd_vbp_below_vdda_mv"
echo "pd_vcp_below_vdda_mv = $&pd_vcp_below_vdda_mv"
echo "pd_ibias_mv = $&pd_ibias_mv"
echo "pd_vdda_na = $&pd_vdda_na"
echo "settle_vbn_us = $&settle_vbn_us"
echo "settle_vcn_us = $&settle_vcn_us"
echo "settle_vbp_us = $&settle_vbp_us"
echo "settle_vcp_us = $&settle_vcp_us"
echo "settle_us = $&settle_us"
.endc

.end
