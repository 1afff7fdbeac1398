Power switch: wake-up, clock gate, reset hold and output pull-downs

.include design/power_switch.spice
.include design/level_up.spice

* Supplies
* The output loads have their own VDDD source so that pd_vddd_na counts
* only the macro's cells.
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vddload vddload 0 {vddd}

* PD and CLK pins through 50 ohm with 1 ns edges, PD low from 3 us to 5 us
Vpd pdsrc 0 pwl(0 {vddd} 3u {vddd} 3.001u 0 5u 0 5.001u {vddd})
Rpd pdsrc pdpin 50
Vclk clksrc 0 pulse(0 {vddd} 20n 1n 1n 49n 100n)
Rclk clksrc clkpin 50

Xpower pdpin clkpin pd_hv pdl clkc rstn o0 o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 o11 o12 o13 vddd vddc 0 power_switch
Xpd_shift pdl pd_hv pdb_hv 0 vddd 0 vdda 0 level_up
XCpd pd_hv 0 cparasitic c=500f
XCpdb pdb_hv 0 cparasitic c=250f

* Controller stand-in on the switched rail
* 48 kohm draws the controller's 25 uA mean at 1.2 V, and 20 pF stands for
* its cells and their wells. The clock and reset inputs are kit buffers.
Rctrl vddc 0 48k
Cctrl vddc 0 20p
Xclk_in clk_ctrl clkc vddc 0 sg13g2_buf_1
Xrst_in rst_ctrl rstn vddc 0 sg13g2_buf_1

* Logic outputs, driven high by kit buffers on the rail while it is up
* and loaded by one kit inverter each, as at the macro's pins
Xdrive0 o0 vddc vddc 0 sg13g2_buf_1
Xload0 load0 o0 vddload 0 sg13g2_inv_1
Xdrive1 o1 vddc vddc 0 sg13g2_buf_1
Xload1 load1 o1 vddload 0 sg13g2_inv_1
Xdrive2 o2 vddc vddc 0 sg13g2_buf_1
Xload2 load2 o2 vddload 0 sg13g2_inv_1
Xdrive3 o3 vddc vddc 0 sg13g2_buf_1
Xload3 load3 o3 vddload 0 sg13g2_inv_1
Xdrive4 o4 vddc vddc 0 sg13g2_buf_1
Xload4 load4 o4 vddload 0 sg13g2_inv_1
Xdrive5 o5 vddc vddc 0 sg13g2_buf_1
Xload5 load5 o5 vddload 0 sg13g2_inv_1
Xdrive6 o6 vddc vddc 0 sg13g2_buf_1
Xload6 load6 o6 vddload 0 sg13g2_inv_1
Xdrive7 o7 vddc vddc 0 sg13g2_buf_1
Xload7 load7 o7 vddload 0 sg13g2_inv_1
Xdrive8 o8 vddc vddc 0 sg13g2_buf_1
Xload8 load8 o8 vddload 0 sg13g2_inv_1
Xdrive9 o9 vddc vddc 0 sg13g2_buf_1
Xload9 load9 o9 vddload 0 sg13g2_inv_1
Xdrive10 o10 vddc vddc 0 sg13g2_buf_1
Xload10 load10 o10 vddload 0 sg13g2_inv_1
Xdrive11 o11 vddc vddc 0 sg13g2_buf_1
Xload11 load11 o11 vddload 0 sg13g2_inv_1
Xdrive12 o12 vddc vddc 0 sg13g2_buf_1
Xload12 load12 o12 vddload 0 sg13g2_inv_1
Xdrive13 o13 vddc vddc 0 sg13g2_buf_1
Xload13 load13 o13 vddload 0 sg13g2_inv_1

.control
set num_threads=1
save v(vddd) v(pdpin) v(pdl) v(pd_hv) v(vddc) v(rstn) v(clkc) v(o0) v(o1) v(o2) v(o3) v(o4) v(o5) v(o6) v(o7) v(o8) v(o9) v(o10) v(o11) v(o12) v(o13)
save i(vddd) i(vdda)
tran 0.5n 7u

* Find the supply levels
* Measures write to /dev/null so that only the summary figures are printed.
meas tran vddd_v find v(vddd) at=10n > /dev/null
let half = vddd_v/2
let rail_ok = 0.95*vddd_v
let low = 0.05*vddd_v

* Leakage in power-down with the clock running, over 20 cycles
meas tran pd_vddd_a avg i(vddd) from=1u to=3u > /dev/null
meas tran pd_vdda_a avg i(vdda) from=1u to=3u > /dev/null
let pd_vddd_na = -1e9*pd_vddd_a
let pd_vdda_na = -1e9*pd_vdda_a

* Wake-up from PD falling
meas tran t_pd_fall when v(pdpin)=half fall=1 > /dev/null
meas tran t_rail when v(vddc)=rail_ok rise=last > /dev/null
meas tran t_rstn when v(rstn)=half rise=1 > /dev/null
meas tran rstn_vddc_v find v(vddc) when v(rstn)=half rise=1 > /dev/null
let rail_us = 1e6*(t_rail - t_pd_fall)
let rstn_us = 1e6*(t_rstn - t_pd_fall)
let rstn_rail_fraction = rstn_vddc_v/vddd_v

* Peak in-rush from VDDD at wake-up
meas tran inrush_a min i(vddd) from=3u to=3.5u > /dev/null
let inrush_ma = -1e3*inrush_a

* Check the held levels in power-down and the active levels
meas tran clkc_pd_max max v(clkc) from=0.5u to=3u > /dev/null
meas tran rstn_pd_max max v(rstn) from=0.5u to=3u > /dev/null
meas tran clkc_on_max max v(clkc) from=4u to=5u > /dev/null
meas tran clkc_on_min min v(clkc) from=4u to=5u > /dev/null
meas tran rstn_on_min min v(rstn) from=4u to=5u > /dev/null
meas tran clkc_pd2_max max v(clkc) from=5.1u to=7u > /dev/null
meas tran rstn_pd2_max max v(rstn) from=5.1u to=7u > /dev/null
let fail_count = (clkc_pd_max gt low) + (rstn_pd_max gt low) + (clkc_on_max lt rail_ok) + (clkc_on_min gt low) + (rstn_on_min lt rail_ok)
let fail_count = fail_count + (clkc_pd2_max gt low) + (rstn_pd2_max gt low)
meas tran o0_pd_max max v(o0) from=0.5u to=3u > /dev/null
meas tran o0_on find v(o0) at=4.9u > /dev/null
meas tran o0_pd_end find v(o0) at=7u > /dev/null
let fail_count = fail_count + (o0_pd_max gt low) + (o0_on lt rail_ok) + (o0_pd_end gt low)
meas tran o1_pd_max max v(o1) from=0.5u to=3u > /dev/null
meas tran o1_on find v(o1) at=4.9u > /dev/null
meas tran o1_pd_end find v(o1) at=7u > /dev/null
let fail_count = fail_count + (o1_pd_max gt low) + (o1_on lt rail_ok) + (o1_pd_end gt low)
meas tran o2_pd_max max v(o2) from=0.5u to=3u > /dev/null
meas tran o2_on find v(o2) at=4.9u > /dev/null
meas tran o2_pd_end find v(o2) at=7u > /dev/null
let fail_count = fail_count + (o2_pd_max gt low) + (o2_on lt rail_ok) + (o2_pd_end gt low)
meas tran o3_pd_max max v(o3) from=0.5u to=3u > /dev/null
meas tran o3_on find v(o3) at=4.9u > /dev/null
meas tran o3_pd_end find v(o3) at=7u > /dev/null
let fail_count = fail_count + (o3_pd_max gt low) + (o3_on lt rail_ok) + (o3_pd_end gt low)
meas tran o4_pd_max max v(o4) from=0.5u to=3u > /dev/null
meas tran o4_on find v(o4) at=4.9u > /dev/null
meas tran o4_pd_end find v(o4) at=7u > /dev/null
let fail_count = fail_count + (o4_pd_max gt low) + (o4_on lt rail_ok) + (o4_pd_end gt low)
meas tran o5_pd_max max v(o5) from=0.5u to=3u > /dev/null
meas tran o5_on find v(o5) at=4.9u > /dev/null
meas tran o5_pd_end find v(o5) at=7u > /dev/null
let fail_count = fail_count + (o5_pd_max gt low) + (o5_on lt rail_ok) + (o5_pd_end gt low)
meas tran o6_pd_max max v(o6) from=0.5u to=3u > /dev/null
meas tran o6_on find v(o6) at=4.9u > /dev/null
meas tran o6_pd_end find v(o6) at=7u > /dev/null
let fail_count = fail_count + (o6_pd_max gt low) + (o6_on lt rail_ok) + (o6_pd_end gt low)
meas tran o7_pd_max max v(o7) from=0.5u to=3u > /dev/null
meas tran o7_on find v(o7) at=4.9u > /dev/null
meas tran o7_pd_end find v(o7) at=7u > /dev/null
let fail_count = fail_count + (o7_pd_max gt low) + (o7_on lt rail_ok) + (o7_pd_end gt low)
meas tran o8_pd_max max v(o8) from=0.5u to=3u > /dev/null
meas tran o8_on find v(o8) at=4.9u > /dev/null
meas tran o8_pd_end find v(o8) at=7u > /dev/null
let fail_count = fail_count + (o8_pd_max gt low) + (o8_on lt rail_ok) + (o8_pd_end gt low)
meas tran o9_pd_max max v(o9) from=0.5u to=3u > /dev/null
meas tran o9_on find v(o9) at=4.9u > /dev/null
meas tran o9_pd_end find v(o9) at=7u > /dev/null
let fail_count = fail_count + (o9_pd_max gt low) + (o9_on lt rail_ok) + (o9_pd_end gt low)
meas tran o10_pd_max max v(o10) from=0.5u to=3u > /dev/null
meas tran o10_on find v(o10) at=4.9u > /dev/null
meas tran o10_pd_end find v(o10) at=7u > /dev/null
let fail_count = fail_count + (o10_pd_max gt low) + (o10_on lt rail_ok) + (o10_pd_end gt low)
meas tran o11_pd_max max v(o11) from=0.5u to=3u > /dev/null
meas tran o11_on find v(o11) at=4.9u > /dev/null
meas tran o11_pd_end find v(o11) at=7u > /dev/null
let fail_count = fail_count + (o11_pd_max gt low) + (o11_on lt rail_ok) + (o11_pd_end gt low)
meas tran o12_pd_max max v(o12) from=0.5u to=3u > /dev/null
meas tran o12_on find v(o12) at=4.9u > /dev/null
meas tran o12_pd_end find v(o12) at=7u > /dev/null
let fail_count = fail_count + (o12_pd_max gt low) + (o12_on lt rail_ok) + (o12_pd_end gt low)
meas tran o13_pd_max max v(o13) from=0.5u to=3u > /dev/null
meas tran o13_on find v(o13) at=4.9u > /dev/null
meas tran o13_pd_end find v(o13) at=7u > /dev/null
let fail_count = fail_count + (o13_pd_max gt low) + (o13_on lt rail_ok) + (o13_pd_end gt low)

echo "rail_us = $&rail_us"
echo "rstn_us = $&rstn_us"
echo "rstn_rail_fraction = $&rstn_rail_fraction"
echo "inrush_ma = $&inrush_ma"
echo "pd_vddd_na = $&pd_vddd_na"
echo "pd_vdda_na = $&pd_vdda_na"
echo "fail_count = $&fail_count"
.endc

.end
