Level shifters to VDDA, toggling and held

.include design/level_up.spice

* Supplies
* vddc stands for the controller's switched rail. It drops to 0 in the
* middle of power-down to show the hold with the logic rail off.
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vddc vddc 0 pwl(0 {vddd} 1.3u {vddd} 1.4u 0 1.7u 0 1.8u {vddd})

* PD pin through 50 ohm, high from 1 us to 2 us
Vpd pdsrc 0 pwl(0 0 1u 0 1.001u {vddd} 2u {vddd} 2.001u 0)
Rpd pdsrc pdpin 50
Xpdbuf pdl pdpin vddd 0 sg13g2_buf_1
Xpd pdl pd_hv pdb_hv 0 vddd 0 vdda 0 level_up
XCpd pd_hv 0 cparasitic c=500f
XCpdb pdb_hv 0 cparasitic c=250f
* gates of the 14 select shifters left out
XCpd_selects pd_hv 0 cparasitic c=10f
XCpdb_selects pdb_hv 0 cparasitic c=60f

* Data clocks, 5 MHz with 1 ns edges through 50 ohm, odd shifters inverted
Vclk clksrc 0 pulse(0 {vddd} 100n 1n 1n 99n 200n)
Vclkb clkbsrc 0 pulse({vddd} 0 100n 1n 1n 99n 200n)
Rclk clksrc clk 50
Rclkb clkbsrc clkb 50

* Shifters on the switched rail, each behind a kit buffer
* Two of the 16 select shifters stand for all of them, one on each clock
* phase, because the others are the same circuit with the same load. The
* gates of the other 14 stay on pd_hv and pdb_hv as capacitors.
* Loads: a select line with its row's switch gates and run, the reset
* line of 16 pixels, and the sample-and-hold's switch pairs.
Xbuf_sel0 in_sel0 clk vddc 0 sg13g2_buf_1
Xsel0 in_sel0 out_sel0 pd_hv pdb_hv vddc 0 vdda 0 level_up_single
XCout_sel0 out_sel0 0 cparasitic c=60f
Xbuf_sel1 in_sel1 clkb vddc 0 sg13g2_buf_1
Xsel1 in_sel1 out_sel1 pd_hv pdb_hv vddc 0 vdda 0 level_up_single
XCout_sel1 out_sel1 0 cparasitic c=60f
Xbuf_rst in_rst clk vddc 0 sg13g2_buf_1
Xrst in_rst out_rst outb_rst pd_hv vddc 0 vdda 0 level_up
XCout_rst out_rst 0 cparasitic c=60f
XCoutb_rst outb_rst 0 cparasitic c=5f
Xbuf_samp in_samp clkb vddc 0 sg13g2_buf_1
Xsamp in_samp out_samp pd_hv pdb_hv vddc 0 vdda 0 level_up_single
XCout_samp out_samp 0 cparasitic c=50f
Xbuf_track in_track clk vddc 0 sg13g2_buf_1
Xtrack in_track out_track outb_track pd_hv vddc 0 vdda 0 level_up
XCout_track out_track 0 cparasitic c=200f
XCoutb_track outb_track 0 cparasitic c=200f
Xbuf_hold in_hold clkb vddc 0 sg13g2_buf_1
Xhold in_hold out_hold outb_hold pd_hv vddc 0 vdda 0 level_up
XCout_hold out_hold 0 cparasitic c=200f
XCoutb_hold outb_hold 0 cparasitic c=200f

.control
set num_threads=1
save i(vdda) v(vdda) v(vddd) v(pdl) v(pd_hv) v(pdb_hv)
save v(in_sel0) v(out_sel0)
save v(in_sel1) v(out_sel1)
save v(in_rst) v(out_rst) v(outb_rst)
save v(in_samp) v(out_samp)
save v(in_track) v(out_track) v(outb_track)
save v(in_hold) v(out_hold) v(outb_hold)

* Cap the step at 2 ns rather than at the 0.25 ns print step, which the
* run took as its maximum step. The edges set their own steps.
tran 0.25n 3u 0 2n

* Find the logic and analog mid-levels
* Measures write to /dev/null so that only the summary figures are printed.
meas tran vdda_v find v(vdda) at=10n > /dev/null
meas tran vddd_v find v(vddd) at=10n > /dev/null
let half_vdda = vdda_v/2
let half_vddd = vddd_v/2

* Delays in active mode, input pin to output, 50 % to 50 %
meas tran dr_sel0 trig v(in_sel0) val=$&half_vddd rise=2 targ v(out_sel0) val=$&half_vdda rise=2 > /dev/null
meas tran df_sel0 trig v(in_sel0) val=$&half_vddd fall=2 targ v(out_sel0) val=$&half_vdda fall=2 > /dev/null
meas tran dr_sel1 trig v(in_sel1) val=$&half_vddd rise=2 targ v(out_sel1) val=$&half_vdda rise=2 > /dev/null
meas tran df_sel1 trig v(in_sel1) val=$&half_vddd fall=2 targ v(out_sel1) val=$&half_vdda fall=2 > /dev/null
meas tran dr_rst trig v(in_rst) val=$&half_vddd rise=2 targ v(out_rst) val=$&half_vdda rise=2 > /dev/null
meas tran df_rst trig v(in_rst) val=$&half_vddd fall=2 targ v(out_rst) val=$&half_vdda fall=2 > /dev/null
meas tran dbr_rst trig v(in_rst) val=$&half_vddd fall=2 targ v(outb_rst) val=$&half_vdda rise=2 > /dev/null
meas tran dbf_rst trig v(in_rst) val=$&half_vddd rise=2 targ v(outb_rst) val=$&half_vdda fall=2 > /dev/null
meas tran dr_samp trig v(in_samp) val=$&half_vddd rise=2 targ v(out_samp) val=$&half_vdda rise=2 > /dev/null
meas tran df_samp trig v(in_samp) val=$&half_vddd fall=2 targ v(out_samp) val=$&half_vdda fall=2 > /dev/null
meas tran dr_track trig v(in_track) val=$&half_vddd rise=2 targ v(out_track) val=$&half_vdda rise=2 > /dev/null
meas tran df_track trig v(in_track) val=$&half_vddd fall=2 targ v(out_track) val=$&half_vdda fall=2 > /dev/null
meas tran dbr_track trig v(in_track) val=$&half_vddd fall=2 targ v(outb_track) val=$&half_vdda rise=2 > /dev/null
meas tran dbf_track trig v(in_track) val=$&half_vddd rise=2 targ v(outb_track) val=$&half_vdda fall=2 > /dev/null
meas tran dr_hold trig v(in_hold) val=$&half_vddd rise=2 targ v(out_hold) val=$&half_vdda rise=2 > /dev/null
meas tran df_hold trig v(in_hold) val=$&half_vddd fall=2 targ v(out_hold) val=$&half_vdda fall=2 > /dev/null
meas tran dbr_hold trig v(in_hold) val=$&half_vddd fall=2 targ v(outb_hold) val=$&half_vdda rise=2 > /dev/null
meas tran dbf_hold trig v(in_hold) val=$&half_vddd rise=2 targ v(outb_hold) val=$&half_vdda fall=2 > /dev/null
meas tran dr_pd trig v(pdl) val=$&half_vddd rise=1 targ v(pd_hv) val=$&half_vdda rise=1 > /dev/null
meas tran df_pd trig v(pdl) val=$&half_vddd fall=1 targ v(pd_hv) val=$&half_vdda fall=1 > /dev/null
meas tran dbr_pd trig v(pdl) val=$&half_vddd fall=1 targ v(pdb_hv) val=$&half_vdda rise=1 > /dev/null
meas tran dbf_pd trig v(pdl) val=$&half_vddd rise=1 targ v(pdb_hv) val=$&half_vdda fall=1 > /dev/null

* Levels settled after an edge, active and after wake-up
meas tran hi_sel0 find v(out_sel0) at=390n > /dev/null
meas tran lo_sel0 find v(out_sel0) at=290n > /dev/null
meas tran wake_hi_sel0 find v(out_sel0) at=2.39u > /dev/null
meas tran wake_lo_sel0 find v(out_sel0) at=2.29u > /dev/null
meas tran pd_max_sel0 max v(out_sel0) from=1.1u to=2u > /dev/null
meas tran hi_sel1 find v(out_sel1) at=290n > /dev/null
meas tran lo_sel1 find v(out_sel1) at=390n > /dev/null
meas tran wake_hi_sel1 find v(out_sel1) at=2.29u > /dev/null
meas tran wake_lo_sel1 find v(out_sel1) at=2.39u > /dev/null
meas tran pd_max_sel1 max v(out_sel1) from=1.1u to=2u > /dev/null
meas tran hi_rst find v(out_rst) at=390n > /dev/null
meas tran lo_rst find v(out_rst) at=290n > /dev/null
meas tran bhi_rst find v(outb_rst) at=290n > /dev/null
meas tran blo_rst find v(outb_rst) at=390n > /dev/null
meas tran wake_hi_rst find v(out_rst) at=2.39u > /dev/null
meas tran wake_lo_rst find v(out_rst) at=2.29u > /dev/null
meas tran pd_max_rst max v(out_rst) from=1.1u to=2u > /dev/null
meas tran pd_bmin_rst min v(outb_rst) from=1.1u to=2u > /dev/null
meas tran hi_samp find v(out_samp) at=290n > /dev/null
meas tran lo_samp find v(out_samp) at=390n > /dev/null
meas tran wake_hi_samp find v(out_samp) at=2.29u > /dev/null
meas tran wake_lo_samp find v(out_samp) at=2.39u > /dev/null
meas tran pd_max_samp max v(out_samp) from=1.1u to=2u > /dev/null
meas tran hi_track find v(out_track) at=390n > /dev/null
meas tran lo_track find v(out_track) at=290n > /dev/null
meas tran bhi_track find v(outb_track) at=290n > /dev/null
meas tran blo_track find v(outb_track) at=390n > /dev/null
meas tran wake_hi_track find v(out_track) at=2.39u > /dev/null
meas tran wake_lo_track find v(out_track) at=2.29u > /dev/null
meas tran pd_max_track max v(out_track) from=1.1u to=2u > /dev/null
meas tran pd_bmin_track min v(outb_track) from=1.1u to=2u > /dev/null
meas tran hi_hold find v(out_hold) at=290n > /dev/null
meas tran lo_hold find v(out_hold) at=390n > /dev/null
meas tran bhi_hold find v(outb_hold) at=390n > /dev/null
meas tran blo_hold find v(outb_hold) at=290n > /dev/null
meas tran wake_hi_hold find v(out_hold) at=2.29u > /dev/null
meas tran wake_lo_hold find v(out_hold) at=2.39u > /dev/null
meas tran pd_max_hold max v(out_hold) from=1.1u to=2u > /dev/null
meas tran pd_bmin_hold min v(outb_hold) from=1.1u to=2u > /dev/null
meas tran pd_hv_on find v(pd_hv) at=1.9u > /dev/null
meas tran pd_hv_off find v(pd_hv) at=2.9u > /dev/null
meas tran pdb_hv_on find v(pdb_hv) at=2.9u > /dev/null
meas tran pdb_hv_off find v(pdb_hv) at=1.9u > /dev/null

* Leakage of the bench's shifters from VDDA with the logic rail off
meas tran pd_vdda_a avg i(vdda) from=1.45u to=1.65u > /dev/null
let pd_vdda_na = -1e9*pd_vdda_a

* Take the worst delay over every shifter and edge
let delay = 0
let delay = max(delay, max(dr_sel0, df_sel0))
let delay = max(delay, max(dr_sel1, df_sel1))
let delay = max(delay, max(max(dr_rst, df_rst), max(dbr_rst, dbf_rst)))
let delay = max(delay, max(dr_samp, df_samp))
let delay = max(delay, max(max(dr_track, df_track), max(dbr_track, dbf_track)))
let delay = max(delay, max(max(dr_hold, df_hold), max(dbr_hold, dbf_hold)))
let delay = max(delay, max(max(dr_pd, df_pd), max(dbr_pd, dbf_pd)))
let delay_ns = 1e9*delay

* Count outputs that miss their rail by more than 5 %
let high = 0.95*vdda_v
let low = 0.05*vdda_v
let fail_count = 0
let fail_count = fail_count + (hi_sel0 lt high) + (lo_sel0 gt low)
let fail_count = fail_count + (wake_hi_sel0 lt high) + (wake_lo_sel0 gt low)
let fail_count = fail_count + (hi_sel1 lt high) + (lo_sel1 gt low)
let fail_count = fail_count + (wake_hi_sel1 lt high) + (wake_lo_sel1 gt low)
let fail_count = fail_count + (hi_rst lt high) + (lo_rst gt low) + (bhi_rst lt high) + (blo_rst gt low)
let fail_count = fail_count + (wake_hi_rst lt high) + (wake_lo_rst gt low)
let fail_count = fail_count + (hi_samp lt high) + (lo_samp gt low)
let fail_count = fail_count + (wake_hi_samp lt high) + (wake_lo_samp gt low)
let fail_count = fail_count + (hi_track lt high) + (lo_track gt low) + (bhi_track lt high) + (blo_track gt low)
let fail_count = fail_count + (wake_hi_track lt high) + (wake_lo_track gt low)
let fail_count = fail_count + (hi_hold lt high) + (lo_hold gt low) + (bhi_hold lt high) + (blo_hold gt low)
let fail_count = fail_count + (wake_hi_hold lt high) + (wake_lo_hold gt low)
let fail_count = fail_count + (pd_hv_on lt high) + (pd_hv_off gt low) + (pdb_hv_on lt high) + (pdb_hv_off gt low)

* Count outputs that leave the off state while pd is high
let hold_fail_count = 0
let hold_fail_count = hold_fail_count + (pd_max_sel0 gt low)
let hold_fail_count = hold_fail_count + (pd_max_sel1 gt low)
let hold_fail_count = hold_fail_count + (pd_max_rst gt low) + (pd_bmin_rst lt high)
let hold_fail_count = hold_fail_count + (pd_max_samp gt low)
let hold_fail_count = hold_fail_count + (pd_max_track gt low) + (pd_bmin_track lt high)
let hold_fail_count = hold_fail_count + (pd_max_hold gt low) + (pd_bmin_hold lt high)

echo "delay_ns = $&delay_ns"
echo "fail_count = $&fail_count"
echo "hold_fail_count = $&hold_fail_count"
echo "pd_vdda_na = $&pd_vdda_na"
.endc

.end
