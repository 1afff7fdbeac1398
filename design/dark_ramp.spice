* Dark-current compensation ramp

.subckt dark_ramp on onb reset pd vbp vcp dkr vdda vssa

* Unit current
* The unit is the bias generator's 2/4 um source scaled by 1/25 at the same
* width-to-length density, so it follows IBIAS and is off whenever the bias
* generator pulls vbp to VDDA in power-down.
XMSRC src vbp vdda vdda sg13_hv_pmos w=1u l=50u          $ 1/25 of the 2/4 um unit, about 37 nA at 0.94 uA

* Steering pair
* The pair sits between the source and two matched cascodes, so the common
* node src stays at the same level whichever way the unit is steered and
* the charge of an on-cycle does not depend on the level of dkr.
XMON ona onb src vdda sg13_hv_pmos w=0.3u l=0.45u        $ minimum, little charge injected at each edge
XMOFF offa on src vdda sg13_hv_pmos w=0.3u l=0.45u       $ matches the on side so both edges cancel

* Matched cascodes
XMCASON dkr vcp ona vdda sg13_hv_pmos w=1u l=12.5u       $ 1/25 of the 2/1 um unit cascode, same source level
XMCASOFF dump vcp offa vdda sg13_hv_pmos w=1u l=12.5u    $ matches the dkr side

* Dump node and start level
* The dump node carries the unit in every off-cycle and in the reset cycles,
* so a wide diode in weak inversion gives dkr a start level well below the
* level at which the pixel's dkr select stops passing at the slow corner.
XMDUMP dump dump vssa vssa sg13_hv_nmos w=20u l=0.45u    $ wide for a low Vgs at 37 nA, about 0.44 V at typical

* dkr capacitor and reset
XCDKR dkr vssa cap_cmim w=18.2u l=18.2u                   $ 0.5 pF, about 6.5 mV a cycle with the selected Cdk
XMRST dkr reset dump vssa sg13_hv_nmos w=0.3u l=0.45u    $ minimum for a small junction on dkr, settles in about 20 ns

* Power-down clamps
* The dkr clamp goes to the dump node, which its own clamp takes to VSSA in
* power-down, so in operation it sees no drain-source voltage and leaks
* nothing from an idle dkr at 85 C.
XMPDDKR dkr pd dump vssa sg13_hv_nmos w=0.3u l=0.45u     $ minimum, dkr is a capacitor only
XMPDDUMP dump pd vssa vssa sg13_hv_nmos w=0.3u l=0.45u   $ minimum, the diode is off in power-down

* Unit nodes held at VDDA in power-down
* src, offa and ona are held at VDDA, near their working level of about
* 2.85 V. Held at VSSA, the unit's 37 nA took 2.5 us to charge them after
* wake-up, and their rise pulled vcp through the cascodes' gates and put the
* first row 6 mV off the second. src and offa are joined through the off
* side's switch, whose gate is low in power-down, so one clamp holds both.
XMPDBN pdb pd vssa vssa sg13_hv_nmos w=0.3u l=0.45u      $ minimum, drives two clamp gates
XMPDBP pdb pd vdda vdda sg13_hv_pmos w=0.3u l=0.45u      $ minimum, static in both modes
XMPDSRC src pdb vdda vdda sg13_hv_pmos w=0.3u l=0.45u    $ minimum, the source is off in power-down
XMPDONA ona pdb vdda vdda sg13_hv_pmos w=0.3u l=0.45u    $ minimum, both switches of ona are off in power-down

.ends dark_ramp
