* Ramp comparator

.subckt comparator ramp vin out pd vbn vbp vdda vssa

* tail
* One short device on vbp gives about nine times a bias unit's current with
* half a unit's gate area, so vbp carries less gate load than before.
Xtail tail vbp vdda vdda sg13_hv_pmos w=4u l=1u      $ about 9 uA, no cascode for headroom at 1.75 V

* input pair, n-well on the common source
* Each side is four units of 7.5/2 um, interleaved ABBAABBA in the layout.
Xinv1 d1 vin tail tail sg13_hv_pmos w=7.5u l=2u      $ 60 um2 a side, 0.8 mV of pair offset, weak inversion for gm per uA
Xinv2 d1 vin tail tail sg13_hv_pmos w=7.5u l=2u      $ unit of Xinv
Xinv3 d1 vin tail tail sg13_hv_pmos w=7.5u l=2u      $ unit of Xinv
Xinv4 d1 vin tail tail sg13_hv_pmos w=7.5u l=2u      $ unit of Xinv
Xinr1 d2 ramp tail tail sg13_hv_pmos w=7.5u l=2u     $ same as Xinv
Xinr2 d2 ramp tail tail sg13_hv_pmos w=7.5u l=2u     $ unit of Xinr
Xinr3 d2 ramp tail tail sg13_hv_pmos w=7.5u l=2u     $ unit of Xinr
Xinr4 d2 ramp tail tail sg13_hv_pmos w=7.5u l=2u     $ unit of Xinr

* first-stage load
* Diode loads with a smaller cross-coupled pair give a gain of a few on
* nodes that never saturate. A mirror load sat near the tail before the
* crossing and took 190 ns to come back at 5 mV per 100 ns.
* The loads are long, so that their gm per uA is a fraction of the pair's
* and their Vth mismatch reaches the input divided down.
* Each load is two units, drawn as two rows in common centroid.
Xd1a d1 d1 vssa vssa sg13_hv_nmos w=1u l=6u          $ diode, 12 um2 in two units, low gm per uA
Xd1b d1 d1 vssa vssa sg13_hv_nmos w=1u l=6u          $ unit of Xd1
Xd2a d2 d2 vssa vssa sg13_hv_nmos w=1u l=6u          $ same as Xd1
Xd2b d2 d2 vssa vssa sg13_hv_nmos w=1u l=6u          $ unit of Xd2
Xx1a d1 d2 vssa vssa sg13_hv_nmos w=0.7u l=6u        $ 0.7 of the diode, to stay clear of latching under Vth mismatch
Xx1b d1 d2 vssa vssa sg13_hv_nmos w=0.7u l=6u        $ unit of Xx1
Xx2a d2 d1 vssa vssa sg13_hv_nmos w=0.7u l=6u        $ same as Xx1
Xx2b d2 d1 vssa vssa sg13_hv_nmos w=0.7u l=6u        $ unit of Xx2

* second stage, both sides mirrored
* Both sides are taken so that o2 balances at zero input at every corner.
* One side against a bias unit left the trip point 2 to 4 mV off.
Xma1 ca d1 vssa vssa sg13_hv_nmos w=1u l=4u          $ 8 um2 in two units against Vth mismatch, about 3 uA at balance
Xma2 ca d1 vssa vssa sg13_hv_nmos w=1u l=4u          $ unit of Xma, ABBA with Xmb in the layout
Xmb1 cb d2 vssa vssa sg13_hv_nmos w=1u l=4u          $ same as Xma
Xmb2 cb d2 vssa vssa sg13_hv_nmos w=1u l=4u          $ unit of Xmb
* The cascodes' overlap couples the o2 swing into vbn, and through the bias
* into vbp and the sample-and-hold's load. At 1 um they limited the 3 uA
* and the trip came 1 mV early, so they are 4 um and no wider.
Xca pm vbn ca vssa sg13_hv_nmos w=4u l=0.5u          $ carries 3 uA with margin at slow
Xcb o2 vbn cb vssa sg13_hv_nmos w=4u l=0.5u          $ same as Xca
Xpd pm pm vdda vdda sg13_hv_pmos w=2u l=2u           $ narrow for a light o2, long for output resistance
Xpo o2 pm vdda vdda sg13_hv_pmos w=2u l=2u           $ same as Xpd

* threshold stage
* o2 rests near VSSA and only has to rise to the Vgs of Xdt at 1 uA, which
* tracks the corners. A logic threshold reached from VDDA cost 70 ns.
Xdt o3 o2 vssa vssa sg13_hv_nmos w=1.2u l=0.5u       $ small gate on o2, low Vgs at 1 uA
* Xdl is small because a bias unit here passed the 3 V fall of o3 into vbp,
* which moved VOUT through the sample-and-hold's load by several mV.
Xdl o3 vbp vdda vdda sg13_hv_pmos w=0.5u l=1u        $ bias unit's W/L, a sixteenth of its gate

* output NOR with power-down
* The NOR holds out at VSSA while pd is high and o3 floats.
Xnp1 np pd vdda vdda sg13_hv_pmos w=2u l=0.45u       $ minimum length, about 1 ns into level_down
Xnp2 out o3 np vdda sg13_hv_pmos w=2u l=0.45u        $ same as Xnp1
Xnn1 out o3 vssa vssa sg13_hv_nmos w=1u l=0.45u      $ half the series pMOS width
Xnn2 out pd vssa vssa sg13_hv_nmos w=1u l=0.45u      $ power-down clamp

.ends comparator
