* Level shifter to VDDA

.subckt level_up in out outb pd vddl vssl vdda vssa

* Complement drive on the logic rail
* Thick-oxide devices leak far less than thin-oxide ones at the fast corner,
* which matters for the pd shifter, whose logic rail stays on in power-down.
XNinv inb in vssl vssl sg13_hv_nmos w=0.5u l=0.45u      $ drives one pull-down gate
XPinv inb in vddl vddl sg13_hv_pmos w=2u l=0.45u        $ 4x the nMOS, weak at 1.08 V gate drive

* Local power-down complement
XNpdb pdb pd vssa vssa sg13_hv_nmos w=0.5u l=0.45u      $ minimum, drives one enable gate
XPpdb pdb pd vdda vdda sg13_hv_pmos w=0.5u l=0.45u      $ minimum, static in both modes

* Pull-downs
* The pull-downs see only 0.24 V of overdrive at ss, -40 C and 1.08 V while
* the latch pMOS has the full 3.6 V, so they are made wide and the latch
* pMOS narrow and long.
XNpull1 na in ena vssa sg13_hv_nmos w=4u l=0.45u        $ wide for the 0.24 V overdrive case
XNena ena pdb vssa vssa sg13_hv_nmos w=4u l=0.45u       $ enable, fully on, opens the in side in power-down
XNpull2 nb inb vssa vssa sg13_hv_nmos w=4u l=0.45u      $ same as the in side so both edges match
XNhold nb pd vssa vssa sg13_hv_nmos w=0.5u l=0.45u      $ power-down hold, no contention because the in side is open

* Cross-coupled latch
XPlat1 na nb vdda vdda sg13_hv_pmos w=0.5u l=1u         $ narrow and long so the weak pull-downs can flip it
XPlat2 nb na vdda vdda sg13_hv_pmos w=0.5u l=1u         $ narrow and long so the weak pull-downs can flip it

* Output buffers
XNo1 ob1 nb vssa vssa sg13_hv_nmos w=0.5u l=0.45u       $ first stage, small to keep the latch node light
XPo1 ob1 nb vdda vdda sg13_hv_pmos w=1u l=0.45u         $ first stage
XNo2 out ob1 vssa vssa sg13_hv_nmos w=3u l=0.45u        $ drives up to 0.5 pF in a few ns
XPo2 out ob1 vdda vdda sg13_hv_pmos w=6u l=0.45u        $ twice the nMOS for equal edges
XNb1 bb1 na vssa vssa sg13_hv_nmos w=0.5u l=0.45u       $ first stage, small to keep the latch node light
XPb1 bb1 na vdda vdda sg13_hv_pmos w=1u l=0.45u         $ first stage
XNb2 outb bb1 vssa vssa sg13_hv_nmos w=3u l=0.45u       $ drives up to 0.5 pF in a few ns
XPb2 outb bb1 vdda vdda sg13_hv_pmos w=6u l=0.45u       $ twice the nMOS for equal edges

.ends level_up

* Level shifter to VDDA with one light output

.subckt level_up_single in out pd pdb vddl vssl vdda vssa

* Complement drive on the logic rail
XNinv inb in vssl vssl sg13_hv_nmos w=0.5u l=0.45u      $ drives one pull-down gate
XPinv inb in vddl vddl sg13_hv_pmos w=2u l=0.45u        $ 4x the nMOS, weak at 1.08 V gate drive

* Pull-downs
* The enable takes pdb from the pd shifter, so the shifter needs no local
* complement of pd.
XNpull1 na in ena vssa sg13_hv_nmos w=4u l=0.45u        $ wide for the 0.24 V overdrive case
XNena ena pdb vssa vssa sg13_hv_nmos w=4u l=0.45u       $ enable, fully on, opens the in side in power-down
XNpull2 nb inb vssa vssa sg13_hv_nmos w=4u l=0.45u      $ same as the in side so both edges match
XNhold nb pd vssa vssa sg13_hv_nmos w=0.5u l=0.45u      $ power-down hold, no contention because the in side is open

* Cross-coupled latch
XPlat1 na nb vdda vdda sg13_hv_pmos w=0.5u l=1u         $ narrow and long so the weak pull-downs can flip it
XPlat2 nb na vdda vdda sg13_hv_pmos w=0.5u l=1u         $ narrow and long so the weak pull-downs can flip it

* Output inverter
* One inverter from na gives the same polarity as nb. Its loads are a select
* line or the samp gate, 40 to 60 fF. The reset line keeps the two-output
* shifter, because its slower edge here raised the held level by 13 mV.
XNo out na vssa vssa sg13_hv_nmos w=1u l=0.45u          $ about 1 ns into 60 fF
XPo out na vdda vdda sg13_hv_pmos w=2u l=0.45u          $ twice the nMOS for equal edges

.ends level_up_single
