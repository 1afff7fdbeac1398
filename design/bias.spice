* Bias generator

.subckt bias ibias pd pdb vbn vcn vbp vcp vdda vssa

* Reference sink
* The bench current lands on a unit sink wired as a diode. vbn is taken
* through a resistor that carries no DC current, so the line sees the same
* level but not the pin's own capacitance and disturbances.
XNref ibias ibias vssa vssa sg13_hv_nmos w=1u l=4u    $ unit sink, 1 uA at 1 uA in
XRpin ibias vbn vssa rppd w=0.5u l=40u                 $ about 20 kohm, 20 ns with the line load

* pMOS source line
* Every line after vbn carries two units, 2 uA, to keep wake-up near 1 us
* with the consumers' gate load. One unit per line left vcn 1.26 us late
* at the slow corner.
XNvbpa vbp vbn vssa vssa sg13_hv_nmos w=1u l=4u        $ unit sink
XNvbpb vbp vbn vssa vssa sg13_hv_nmos w=1u l=4u        $ unit sink
XPvbpa vbp vbp vdda vdda sg13_hv_pmos w=2u l=4u        $ unit source as a diode
XPvbpb vbp vbp vdda vdda sg13_hv_pmos w=2u l=4u        $ unit source as a diode

* pMOS cascode line
* The replica cascodes sit on a poly resistor, so a unit source below a
* cascode on vcp keeps about I*R of drain voltage. rppd is used because its
* spread (about 10 %) and drift are small next to a thick-oxide Vgs, which
* would give the most margin at the slow corner where headroom is scarce.
XNvcpa vcp vbn vssa vssa sg13_hv_nmos w=1u l=4u        $ unit sink
XNvcpb vcp vbn vssa vssa sg13_hv_nmos w=1u l=4u        $ unit sink
XPvcpa vcp vcp spc vdda sg13_hv_pmos w=2u l=1u         $ replica of the unit cascode
XPvcpb vcp vcp spc vdda sg13_hv_pmos w=2u l=1u         $ replica of the unit cascode
XRvcp vdda spc vssa rppd w=0.5u l=500u                 $ about 250 kohm, 0.5 V at 2 uA

* nMOS cascode line
XPsrca sca vbp vdda vdda sg13_hv_pmos w=2u l=4u        $ unit source
XPsrcb scb vbp vdda vdda sg13_hv_pmos w=2u l=4u        $ unit source
XPcasa vcn vcp sca vdda sg13_hv_pmos w=2u l=1u         $ unit cascode
XPcasb vcn vcp scb vdda sg13_hv_pmos w=2u l=1u         $ unit cascode
XNvcna vcn vcn snc vssa sg13_hv_nmos w=1u l=1u         $ replica of the unit cascode
XNvcnb vcn vcn snc vssa sg13_hv_nmos w=1u l=1u         $ replica of the unit cascode
XRvcn snc vssa vssa rppd w=0.5u l=500u                 $ about 250 kohm, 0.5 V at 2 uA

* Power-down clamps
* The pin clamp takes the bench current to VSSA while pd is high, so the pin
* sits within 2 mV of VSSA instead of floating up to the source's limit.
XSibias ibias pd vssa vssa sg13_hv_nmos w=1u l=0.45u   $ about 1.5 kohm on, 1.5 mV at 1 uA
XSvcn vcn pd vssa vssa sg13_hv_nmos w=1u l=0.45u       $ small switch, the line is a gate load only
XSvbp vbp pdb vdda vdda sg13_hv_pmos w=2u l=0.45u      $ small switch, the line is a gate load only
XSvcp vcp pdb vdda vdda sg13_hv_pmos w=2u l=0.45u      $ small switch, the line is a gate load only

.ends bias
