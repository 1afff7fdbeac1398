* Controller power switch and always-on logic

.subckt power_switch pd clk pd_hv pdl clkc rstn o0 o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 o11 o12 o13
+ vddd vddc vssd

* The always-on gates use thick-oxide devices. At ff, 85 C, 1.32 V a
* thin-oxide nMOS leaks about 4 nA per um when off (20 nA per um at
* l=0.3u, where the halo no longer helps) and its gate leaks when on, while
* a thick-oxide device leaks well under 0.1 nA. They are hand-written rather
* than kit cells for that reason and to fix the stack order of the clock gate.

* PD input stage
XNpd1 pdn pd vssd vssd sg13_hv_nmos w=0.5u l=0.45u          $ light load on the PD pin
XPpd1 pdn pd vddd vddd sg13_hv_pmos w=2u l=0.45u            $ 4x the nMOS, thick-oxide pMOS is weak at 1.08 V
XNpd2 pdl pdn vssd vssd sg13_hv_nmos w=1u l=0.45u           $ drives the pd_hv shifter and the gates below
XPpd2 pdl pdn vddd vddd sg13_hv_pmos w=4u l=0.45u           $ 4x the nMOS

* Header gate driver
* The pull-down is weak on purpose. The header then turns on over 70 to
* 160 ns, which keeps the in-rush into the controller's rail near 1 mA
* instead of tens of mA. Turn-off stays fast.
XNhg hgate pdn vssd vssd sg13_hv_nmos w=0.5u l=2u           $ slow turn-on of the header
XPhg hgate pdn vddd vddd sg13_hv_pmos w=4u l=0.45u          $ fast turn-off of the header

* Controller header
* A thick-oxide pMOS leaks about 30 times less than a minimum-length thin-oxide
* one of the same on-resistance at ff, 85 C, 1.32 V, so it is used despite its
* 1.08 V gate drive at slow.
XPhead vddc hgate vddd vddd sg13_hv_pmos w=400u l=0.45u ng=40  $ about 70 ohm at slow, 2 mV at the 25 uA mean load, 4 nA off at fast

* Clock gate, NOR of clk and pdl with pdl on the upper pMOS
XPcg1 cgmid pdl vddd vddd sg13_hv_pmos w=4u l=0.45u         $ upper, off in power-down so clk moves no supply node
XPcg2 clkc clk cgmid vddd sg13_hv_pmos w=4u l=0.45u         $ lower, 4x the nMOS like the upper
XNcg1 clkc clk vssd vssd sg13_hv_nmos w=1u l=0.45u          $ drives one kit buffer input
XNcg2 clkc pdl vssd vssd sg13_hv_nmos w=0.5u l=0.45u        $ holds clkc low in power-down

* Rail detector
* A weak thick-oxide nMOS against a strong thin-oxide pMOS sets the trip
* point at 70 % of VDDD at slow and 85 % at fast, well above the level at
* which the kit flip-flops hold state. The pMOS is on in power-down, where
* a thin-oxide pMOS leaks little.
XPdet railb vddc vddd vddd sg13_lv_pmos w=4u l=0.13u        $ strong, sets the trip point high
XNdet railb vddc vssd vssd sg13_hv_nmos w=0.3u l=8u         $ weak, sets the trip point high
XPdet2 railok railb vddd vddd sg13_hv_pmos w=2u l=0.45u     $ restores the slow edge
XNdet2 railok railb vssd vssd sg13_hv_nmos w=0.5u l=0.45u    $ minimum, a quarter of the pMOS for a thick-oxide inverter
XPdet3 railn railok vddd vddd sg13_hv_pmos w=2u l=0.45u     $ same inverter again for the complement
XNdet3 railn railok vssd vssd sg13_hv_nmos w=0.5u l=0.45u    $ minimum

* Reset hold, rstn = NOR(pdl, railn)
XPrs1 rsmid pdl vddd vddd sg13_hv_pmos w=4u l=0.45u         $ series pair, drives one kit cell input
XPrs2 rstn railn rsmid vddd sg13_hv_pmos w=4u l=0.45u       $ series pair, drives one kit cell input
XNrs1 rstn pdl vssd vssd sg13_hv_nmos w=0.5u l=0.45u        $ minimum, parallel pull-downs need no strength
XNrs2 rstn railn vssd vssd sg13_hv_nmos w=0.5u l=0.45u      $ minimum

* Output pull-downs
XNo0 o0 pd_hv vssd vssd sg13_hv_nmos w=0.5u l=0.45u         $ minimum, outputs carry only a cell input
XNo1 o1 pd_hv vssd vssd sg13_hv_nmos w=0.5u l=0.45u
XNo2 o2 pd_hv vssd vssd sg13_hv_nmos w=0.5u l=0.45u
XNo3 o3 pd_hv vssd vssd sg13_hv_nmos w=0.5u l=0.45u
XNo4 o4 pd_hv vssd vssd sg13_hv_nmos w=0.5u l=0.45u
XNo5 o5 pd_hv vssd vssd sg13_hv_nmos w=0.5u l=0.45u
XNo6 o6 pd_hv vssd vssd sg13_hv_nmos w=0.5u l=0.45u
XNo7 o7 pd_hv vssd vssd sg13_hv_nmos w=0.5u l=0.45u
XNo8 o8 pd_hv vssd vssd sg13_hv_nmos w=0.5u l=0.45u
XNo9 o9 pd_hv vssd vssd sg13_hv_nmos w=0.5u l=0.45u
XNo10 o10 pd_hv vssd vssd sg13_hv_nmos w=0.5u l=0.45u
XNo11 o11 pd_hv vssd vssd sg13_hv_nmos w=0.5u l=0.45u
XNo12 o12 pd_hv vssd vssd sg13_hv_nmos w=0.5u l=0.45u
XNo13 o13 pd_hv vssd vssd sg13_hv_nmos w=0.5u l=0.45u

.ends power_switch
