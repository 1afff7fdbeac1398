* Reference check

.subckt bias_check vbn pd col pd_chain vdda vssa

* missing-reference detector
* Two unit sinks on vbn against a pull-up that needs no bias. With the
* reference present the sinks are about five times stronger, so missing sits
* near VSSA. With IBIAS open vbn falls to VSSA and missing rises to VDDA. The
* pull-up is eight series pMOS at the model's longest channel, which give
* 0.36 to 0.41 uA over the corners and trip the flag below about 0.2 uA of
* reference. In power-down vbn is clamped, so the flag stays high at no
* current, and the chain is released once, when the bias has come up.
XNdet1 missing vbn vssa vssa sg13_hv_nmos w=1u l=4u         $ bias unit sink
XNdet2 missing vbn vssa vssa sg13_hv_nmos w=1u l=4u         $ bias unit sink, 1.8 uA in all at the weakest reference
XPpull1 pull1 vssa vdda vdda sg13_hv_pmos w=0.3u l=10u     $ narrowest, longest valid device
XPpull2 pull2 vssa pull1 vdda sg13_hv_pmos w=0.3u l=10u     $ series unit
XPpull3 pull3 vssa pull2 vdda sg13_hv_pmos w=0.3u l=10u     $ series unit
XPpull4 pull4 vssa pull3 vdda sg13_hv_pmos w=0.3u l=10u     $ series unit
XPpull5 pull5 vssa pull4 vdda sg13_hv_pmos w=0.3u l=10u     $ series unit
XPpull6 pull6 vssa pull5 vdda sg13_hv_pmos w=0.3u l=10u     $ series unit
XPpull7 pull7 vssa pull6 vdda sg13_hv_pmos w=0.3u l=10u     $ series unit
XPpull8 missing vssa pull7 vdda sg13_hv_pmos w=0.3u l=10u   $ series unit

* flag capacitor
* The flag's edges are slowed so that the whole-macro benches keep their
* time steps as the flag falls at wake-up.
XCflag missing vssa cap_cmim w=4u l=4u                      $ about 25 fF, ten times the stack's inner node

* chain power-down, pd or missing
XPn1 nm pd vdda vdda sg13_hv_pmos w=1u l=0.45u              $ NOR, light load on pd
XPn2 pd_chainb missing nm vdda sg13_hv_pmos w=1u l=0.45u    $ NOR, on the weak flag
XNn1 pd_chainb pd vssa vssa sg13_hv_nmos w=0.5u l=0.45u     $ NOR
XNn2 pd_chainb missing vssa vssa sg13_hv_nmos w=0.5u l=0.45u $ NOR
XPinv pd_chain pd_chainb vdda vdda sg13_hv_pmos w=2u l=0.45u  $ drives the clamps of the sample-and-hold and comparator
XNinv pd_chain pd_chainb vssa vssa sg13_hv_nmos w=1u l=0.45u  $ half the pMOS

* column clamp
* Without the reference no load holds the column, and the row controls'
* steps pushed it up to 0.63 V below VSSA. In power-down the lit pixels'
* leakage held it 0.23 V below VSSA, 3.83 V under the load cascode's gate.
* The clamp holds it at VSSA in both cases. It is weak, because a 0.5/1 um
* clamp let go of the column so sharply as PD fell that the frame bench
* stopped with a timestep too small at fast.
XNcol col pd_chain vssa vssa sg13_hv_nmos w=0.3u l=4u       $ small junction on col, weak so that it lets go gently

.ends bias_check
