* Fractia pixel column

.include design/pixel.spice

.subckt column pix0 pix1 pix2 pix3 pix4 pix5 pix6 pix7 pix8 pix9 pix10 pix11 pix12 pix13 pix14 pix15 col
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ rst dkr vcn vbp vcp vdda vssa

* shared load
* source: the bias unit pMOS (2/4 um, 1 uA), so the column current tracks IBIAS
XMLOAD nl vbp vdda vdda sg13_hv_pmos w=2u l=4u
* cascode: the bias unit pMOS cascode (2/1 um), which keeps the load's output resistance high up to about vcp plus a threshold on col (2.4 V at slow)
XMLCAS col vcp nl vdda sg13_hv_pmos w=2u l=1u

* pixels
XPIX0 pix0 col sel0 rst dkr vcn vssa pixel
XPIX1 pix1 col sel1 rst dkr vcn vssa pixel
XPIX2 pix2 col sel2 rst dkr vcn vssa pixel
XPIX3 pix3 col sel3 rst dkr vcn vssa pixel
XPIX4 pix4 col sel4 rst dkr vcn vssa pixel
XPIX5 pix5 col sel5 rst dkr vcn vssa pixel
XPIX6 pix6 col sel6 rst dkr vcn vssa pixel
XPIX7 pix7 col sel7 rst dkr vcn vssa pixel
XPIX8 pix8 col sel8 rst dkr vcn vssa pixel
XPIX9 pix9 col sel9 rst dkr vcn vssa pixel
XPIX10 pix10 col sel10 rst dkr vcn vssa pixel
XPIX11 pix11 col sel11 rst dkr vcn vssa pixel
XPIX12 pix12 col sel12 rst dkr vcn vssa pixel
XPIX13 pix13 col sel13 rst dkr vcn vssa pixel
XPIX14 pix14 col sel14 rst dkr vcn vssa pixel
XPIX15 pix15 col sel15 rst dkr vcn vssa pixel

.ends column
