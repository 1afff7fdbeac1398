* Fractia whole-macro bench circuit

.include design/fractia.spice
.include benches/ctrl_cosim.spice

* Relax the relative tolerance for these long runs, which took 33 minutes of
* CPU at 1e-4. The held levels move by far less than a code.
.options reltol=1e-3

* Use the KLU solver, which took 14% less time than the default one over
* the first 10 us, with the same time points and iterations.
.options klu

* Give floating nodes a path to ground and every node 100 aF, because the
* operating point failed at the slow corner with the row selects all off.
* The 1 Tohm shunt takes under 1 pA from a pixel, 0.1% of its photocurrent.
* It also drains the sample-and-hold's input node, which raises the held
* levels by about 1 mV, but with 100 Tohm the operating point fails at slow.
* With 10 aF the frame bench stopped at tt 0.13 us after PD fell, once the
* dark ramp's nodes were held at VDDA in power-down.
.options rshunt=1e12 cshunt=1e-16

* Light and timing
* The light is 0.9 nA, 60% of the 1.2 V full scale on the nominal 25 fF
* feedback capacitor over 20 us. The post script takes the ideal codes over
* the controller's net integration of 198 cycles.
.param cfb_nominal=25f fraction=0.6 t_sizing=20u
.param i_light={fraction*1.2*cfb_nominal/t_sizing}
.param t_pd=1u

* Supplies
vvdda VDDA 0 {vdd}
vvddd VDDD 0 {vddd}
vvssa VSSA 0 0
vvssd VSSD 0 0

* Copies of the supplies for the measurements
vlevel_vdd level_vdd 0 {vdd}
vlevel_vddd level_vddd 0 {vddd}

* Clock from 50 ohm with 0.5 ns edges, PD with 1 ns
* With 1 ns clock edges the fast corner took half as long again, in steps
* rejected as the clock gate switched inside the edge.
vclk clk_source 0 pulse(0 {vddd} 50n 0.5n 0.5n 49n 100n)
rclk clk_source CLK 50
vpd pd_source 0 pwl(0 {vddd} {t_pd} {vddd} {t_pd+1n} 0)
rpd pd_source PD 50

* Dark code 0, each bit tied to VSSD through 50 ohm
rdark0 DARK0 VSSD 50
rdark1 DARK1 VSSD 50
rdark2 DARK2 VSSD 50
rdark3 DARK3 VSSD 50
rdark4 DARK4 VSSD 50

* Reference current with 10 Mohm and 1 pF beside it, the source that the
* datasheet names: in power-down IBIAS sits at VSSA, so after PD falls the
* reference charges this capacitance again before the bias lines settle
ibias 0 IBIAS 1u
rbias IBIAS 0 10Meg
cbias IBIAS 0 1p

* Ramp generator, 5 mV a cycle from 0.5 V while RAMP_GO is high, from 1 kohm.
* The 1 nF state charges at 50 uA while RAMP_GO is high and is reset through
* 10 ohm while it is low; ramp_on turns between the two smoothly within
* 0.1 V of VDDD/2.
.func ramp_on(x) {0.5*(1 + tanh(50*(x - vddd/2)))}
bramp_charge 0 ramp_state i = 50u*ramp_on(v(RAMP_GO)) - (1 - ramp_on(v(RAMP_GO)))*v(ramp_state)/10
cramp_state ramp_state 0 1n
bramp_sum ramp_out 0 v = 0.5 + v(ramp_state)
rramp ramp_out RAMP 1k

* Photodiodes, rows 0 and 1 lit
ipd0 pix0 0 {i_light}
cpd0 pix0 0 30f
ipd1 pix1 0 {i_light}
cpd1 pix1 0 30f
ipd2 pix2 0 0
cpd2 pix2 0 30f
ipd3 pix3 0 0
cpd3 pix3 0 30f
ipd4 pix4 0 0
cpd4 pix4 0 30f
ipd5 pix5 0 0
cpd5 pix5 0 30f
ipd6 pix6 0 0
cpd6 pix6 0 30f
ipd7 pix7 0 0
cpd7 pix7 0 30f
ipd8 pix8 0 0
cpd8 pix8 0 30f
ipd9 pix9 0 0
cpd9 pix9 0 30f
ipd10 pix10 0 0
cpd10 pix10 0 30f
ipd11 pix11 0 0
cpd11 pix11 0 30f
ipd12 pix12 0 0
cpd12 pix12 0 30f
ipd13 pix13 0 0
cpd13 pix13 0 30f
ipd14 pix14 0 0
cpd14 pix14 0 30f
ipd15 pix15 0 0
cpd15 pix15 0 30f

* Macro
xdut VDDA VSSA VDDD VSSD CLK PD IBIAS RAMP DARK0 DARK1 DARK2 DARK3 DARK4 pix0 pix1 pix2 pix3 pix4 pix5 pix6 pix7 pix8 pix9 pix10 pix11 pix12 pix13 pix14 pix15 VOUT CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 ROW0 ROW1 ROW2 ROW3 VALID RAMP_GO fractia

* Loads: 100 fF on VOUT, a kit cell input on each logic output
* The load cells have a supply of their own, so that they stay out of VDDD's current.
vvload VLOAD 0 {vddd}
cvout VOUT 0 100f
xload_code0 load_code0 CODE0 VLOAD VSSD sg13g2_inv_1
xload_code1 load_code1 CODE1 VLOAD VSSD sg13g2_inv_1
xload_code2 load_code2 CODE2 VLOAD VSSD sg13g2_inv_1
xload_code3 load_code3 CODE3 VLOAD VSSD sg13g2_inv_1
xload_code4 load_code4 CODE4 VLOAD VSSD sg13g2_inv_1
xload_code5 load_code5 CODE5 VLOAD VSSD sg13g2_inv_1
xload_code6 load_code6 CODE6 VLOAD VSSD sg13g2_inv_1
xload_code7 load_code7 CODE7 VLOAD VSSD sg13g2_inv_1
xload_row0 load_row0 ROW0 VLOAD VSSD sg13g2_inv_1
xload_row1 load_row1 ROW1 VLOAD VSSD sg13g2_inv_1
xload_row2 load_row2 ROW2 VLOAD VSSD sg13g2_inv_1
xload_row3 load_row3 ROW3 VLOAD VSSD sg13g2_inv_1
xload_valid load_valid VALID VLOAD VSSD sg13g2_inv_1
xload_ramp_go load_ramp_go RAMP_GO VLOAD VSSD sg13g2_inv_1
