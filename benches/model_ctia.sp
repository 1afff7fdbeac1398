* CTIA open-loop gain and input capacitance

.include design/bias.spice
.include design/column.spice
.include design/pixel.spice

.options rshunt=1e12

* Supplies and bias
Vdda vdda 0 {vdd}
Iref 0 ibias 1u
Rref ibias 0 10meg
Vpd pd 0 0
Vpdb pdb 0 {vdd}
Xbias ibias pd pdb vbn vcn vbp vcp vdda 0 bias
Vcarea carea 0 {cap_carea}

* Column with every row deselected
Xcol p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 col
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 vcn vbp vcp vdda 0 column
Cp0 p0 0 30f               $ photodiode
Cp1 p1 0 30f               $ photodiode
Cp2 p2 0 30f               $ photodiode
Cp3 p3 0 30f               $ photodiode
Cp4 p4 0 30f               $ photodiode
Cp5 p5 0 30f               $ photodiode
Cp6 p6 0 30f               $ photodiode
Cp7 p7 0 30f               $ photodiode
Cp8 p8 0 30f               $ photodiode
Cp9 p9 0 30f               $ photodiode
Cp10 p10 0 30f             $ photodiode
Cp11 p11 0 30f             $ photodiode
Cp12 p12 0 30f             $ photodiode
Cp13 p13 0 30f             $ photodiode
Cp14 p14 0 30f             $ photodiode
Cp15 p15 0 30f             $ photodiode

* Selected pixel with its loop broken at the input gate
* The 1 GH paths set the integrating level (col = gate + lift) at DC and are
* open at AC, where pix sees the capacitive divider of Cfb against Cin. Keep
* the header's tolerances, because reltol 1e-5 or tighter lost the fast
* corner's operating point and left steps of the sweep unconverged.
Xamp gate pix col vdda 0 0 vcn 0 pixel_core
Cpd pix 0 30f              $ photodiode
Xrin rn1 pix 0 0 sg13_hv_nmos w=2u l=1u          $ pixel_core's input device, the gate load that the broken loop takes off pix
Xrcas vdda vcn rn1 0 sg13_hv_nmos w=1u l=1u      $ pixel_core's cascode above it
Vlift col cls 0.1
Ldc cls gdc 1g
Vinj gate gdc dc 0 ac 1
Lbreak gate pix 1g
.nodeset v(gate)=0.6 v(pix)=0.6 v(col)=0.7

.control
set num_threads=1
save gate col pix carea

* Sweep the lift over the swing
op
dc Vlift 0.05 1.5 0.01
wrdata ctia_dc.txt v(col) v(gate)

* Take the divider at mid-swing, the 0.1 V pedestal plus half of the 1.2 V full swing
alter Vlift dc = 0.7
ac lin 1 100k 100k
let divider = real(v(pix) / v(col))
let divider_phase = imag(v(pix) / v(col))
echo "divider = $&divider"
echo "divider_phase = $&divider_phase"

* Report the kit's MIM area capacitance
op
let carea_value = v(carea)
echo "cap_carea = $&carea_value"
.endc

.end
