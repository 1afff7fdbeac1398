* Ramp comparator

.subckt comparator ramp vin out pd vbn vbp vdda vssa

* tail
Xtail1 tail vbp vdda vdda sg13_hv_pmos w=2u l=4u     $ pMOS bias unit, 1 uA
Xtail2 tail vbp vdda vdda sg13_hv_pmos w=2u l=4u     $ pMOS bias unit, 2 uA in all, no cascode for headroom at 1.75 V

* input pair, n-well on the common source
Xinv d1 vin tail tail sg13_hv_pmos w=5u l=1u         $ weak inversion, Vsg near Vth leaves the tail 0.2 V at 1.75 V, slow
Xinr d2 ramp tail tail sg13_hv_pmos w=5u l=1u        $ same as Xinv

* first-stage load
* Diode loads with a smaller cross-coupled pair give a gain of a few on
* nodes that never saturate. A mirror load sat near the tail before the
* crossing and took 190 ns to come back at 5 mV per 100 ns.
Xd1 d1 d1 vssa vssa sg13_hv_nmos w=1u l=2u           $ diode, 2 um2 against Vth mismatch
Xd2 d2 d2 vssa vssa sg13_hv_nmos w=1u l=2u           $ same as Xd1
Xx1 d1 d2 vssa vssa sg13_hv_nmos w=0.7u l=2u         $ 0.7 of the diode, to stay clear of latching under Vth mismatch
Xx2 d2 d1 vssa vssa sg13_hv_nmos w=0.7u l=2u         $ same as Xx1

* second stage, both sides mirrored
* Both sides are taken so that o2 balances at zero input at every corner.
* One side against a bias unit left the trip point 2 to 4 mV off.
Xma ca d1 vssa vssa sg13_hv_nmos w=0.8u l=0.5u       $ about 1.1 uA at balance, short for a light load on d1
Xmb cb d2 vssa vssa sg13_hv_nmos w=0.8u l=0.5u       $ same as Xma
Xca pm vbn ca vssa sg13_hv_nmos w=1u l=0.5u          $ cascode on vbn keeps Miller charge off d1
Xcb o2 vbn cb vssa sg13_hv_nmos w=1u l=0.5u          $ cascode on vbn keeps Miller charge off d2
Xpd pm pm vdda vdda sg13_hv_pmos w=1u l=2u           $ narrow for a light o2, long for output resistance
Xpo o2 pm vdda vdda sg13_hv_pmos w=1u l=2u           $ same as Xpd

* threshold stage
* o2 rests near VSSA and only has to rise to the Vgs of Xdt at 1 uA, which
* tracks the corners. A logic threshold reached from VDDA cost 70 ns.
Xdt o3 o2 vssa vssa sg13_hv_nmos w=1.2u l=0.5u       $ small gate on o2, low Vgs at 1 uA
Xdl o3 vbp vdda vdda sg13_hv_pmos w=2u l=4u          $ pMOS bias unit, draws 1 uA only after the crossing

* output NOR with power-down
* The NOR holds out at VSSA while pd is high and o3 floats.
Xnp1 np pd vdda vdda sg13_hv_pmos w=2u l=0.45u       $ minimum length, about 1 ns into level_down
Xnp2 out o3 np vdda sg13_hv_pmos w=2u l=0.45u        $ same as Xnp1
Xnn1 out o3 vssa vssa sg13_hv_nmos w=1u l=0.45u      $ half the series pMOS width
Xnn2 out pd vssa vssa sg13_hv_nmos w=1u l=0.45u      $ power-down clamp

.ends comparator
