* Level shifter to the logic rail

.subckt level_down in out vddl vssl

* Thick-gate input inverter
* The thick-oxide pMOS has only the logic rail as gate drive (1.08 V at
* slow, near its threshold), so it is made four times the nMOS width.
XNin mid in vssl vssl sg13_hv_nmos w=0.5u l=0.45u      $ minimum, full VDDA gate drive
XPin mid in vddl vddl sg13_hv_pmos w=2u l=0.45u        $ weak at 1.08 V gate drive, 4x the nMOS

* Logic-rail output inverter
XNout out mid vssl vssl sg13_lv_nmos w=0.5u l=0.13u    $ drives one kit cell input
XPout out mid vddl vddl sg13_lv_pmos w=1u l=0.13u      $ twice the nMOS for equal edges

.ends level_down
