* Fractia CTIA pixel

* The input gate has its own port here so that the loop bench can break the loop at the gate.
.subckt pixel_core gate pix col sel rst dkr vcn vssa

* amplifier path
* input: 2/1 um runs in moderate inversion near 1 uA (gm about 15 uS at typical), and 1 um length keeps flicker noise and Vgs mismatch low
XMIN n1 gate vssa vssa sg13_hv_nmos w=2u l=1u
* cascode: the same 1/1 um as the bias unit cascode, so vcn sets its source where the bias expects
XMCAS n2 vcn n1 vssa sg13_hv_nmos w=1u l=1u
* current-path select: short and narrow for a small junction on col, and it acts as a further cascode when col is high
XMSEL col sel n2 vssa sg13_hv_nmos w=0.6u l=0.5u

* feedback path
* feedback select at pix: carries only photocurrent near the reset level, so a small device passes it and keeps the junction on pix small
XMFBSEL x sel pix vssa sg13_hv_nmos w=0.5u l=0.5u
* Cfb: 4 x 4 um gives 24.6 fF at typical (6.5 uV per electron), bottom plate on col so that its substrate parasitic loads the driven node
XCFB x col cap_cmim w=4u l=4u
* reset: the kit's minimum hv size, which halves the pedestal of a 0.5/0.5 um switch (about 60 mV on col at typical), and the reference sample cancels the rest
XMRST col rst x vssa sg13_hv_nmos w=0.3u l=0.45u

* dark-current compensation
* Cdk hangs on x, which the feedback select joins to pix while the row is
* selected. On a deselected pixel x follows col, which never falls far below
* its reset level, whereas a lit pix runs below VSSA. Cdk on pix took dk below
* VSSA, opened the dkr select and drained dkr in other rows, so the line
* followed the scene.
* Cdk: 3.1 x 3.1 um gives 14.9 fF at typical, so a 6.7 mV step on dkr puts 100 aC on the virtual ground; bottom plate on dk so that its substrate parasitic loads the driven line
XCDK x dk cap_cmim w=3.1u l=3.1u
* dkr select: the kit's minimum width for a small junction on dkr, and 1 um long because at 85 C the off current of the 15 deselected 0.45 um selects moved an idle dkr by 2 mV a row
XMDKSEL dk sel dkr vssa sg13_hv_nmos w=0.3u l=1u

.ends pixel_core

.subckt pixel pix col sel rst dkr vcn vssa
XCORE pix pix col sel rst dkr vcn vssa pixel_core
.ends pixel
