Design notes
============

Each entry is a failure met while the design was built, with its cause and the fix that was made. The runs are ``signoff sim`` runs of the schematic unless an entry says otherwise.

Pixel and column
----------------

Large reset pedestal
   With a 0.5/0.5 um reset switch the pedestal on the column was 71 to 166 mV across the corners. It comes from the switch's channel charge, the column's coupling to the reset line and the overlap of all 16 reset switches, and it acts while rst falls and the switch still conducts. The reset switch is now the kit's minimum thick-oxide device (0.3/0.45 um), which halves the pedestal to 34, 58 and 89 mV at slow, tt and fast. The delta-difference sample cancels the rest, because both samples carry it.

Operating point lost with deselected pixels
   Deselected pixels leave pix and x floating, so gmin stepping failed and ngspice fell back to a transient operating point without saying so. The benches that start from an operating point give those nodes a 1 Tohm shunt (a few pA) and nodesets. In the noise bench a deselected column still failed at slow and 85 C, so its held copy keeps row 0 selected, and the open track switch isolates the column.

Loop break of the CTIA
   A behavioural servo on the input gate did not converge. The pixel is now written as ``pixel_core`` with its input gate on a port of its own, and ``pixel`` ties that gate to pix. The ctia_loop bench breaks the loop at the gate and feeds its DC level from the column through 1 GH, with a replica input device loading pix.

Wrong per-device noise sums
   When the .noise input source had no path to the output, ngspice wrote device sums about 10^4 too large. The held-phase run now injects a probe current at the sample-and-hold amplifier's input node.

Reset level picked from the coupling dip
   Interpolating the column at the rst crossing picked up the dip that rst couples into the column (0.545 V instead of 0.68 V). The linearity script now takes the last sample before the edge and starts its fit 1 us after the release, once the pedestal has settled.

Planted fault caught by stability, not swing
   The feedback select moved to the column side opens the CTIA loop near 1.98 V at the slow corner. The pixel's reset level there is only 0.76 V, so 1.25 V of swing remains, which still meets linear_swing. The loop's phase margin falls from 98 to 3.9 degrees at slow, so the fault is aimed at ctia_stability. The pixel is not made worse to let linear_swing catch it.

Via stack PCell failed on string parameters
   Passing the via counts of via_stack as strings raised a TypeError inside the PCell, and KLayout printed it and went on. The counts are now integers, and the layout script stops when any PCell draws nothing.

First DRC of the column
   The two load pMOS each had their own pSD 0.24 um apart (pSD.b), the load's poly contacts left 0.04 um2 of Metal1 (M1.d), and the via stacks left Metal2 to Metal4 islands under their minimum area (M2.d to M4.d). One pSD rectangle now covers both pMOS, and every contact and stack island has a 0.4 um square pad.

End pixels with a different feedback capacitance
   With the dummy plates beyond the end pixels on vssa, pixel 0 had 0.614 fF of wiring from x to col against 0.682 fF in the others, because the pixel below it had no bottom plate on col. Each top plate also couples 0.216 fF to each neighbouring top plate, and a deselected neighbour follows col through its own Cfb, so the end pixels lacked one such neighbour. Both dummy plates are now on col. The wiring from x to col plus the coupling to the neighbouring top plates is 1.115 fF in the inner pixels and 1.090 to 1.093 fF at the ends, 0.1% of Cfb. A column_gain run of pixels 0, 1, 8 and 15 at tt gave column steps within 0.04% of each other. Each dummy now also carries the col strip of a pixel (next entry), so the end pixels have the same neighbours as the inner ones.

Crosstalk between neighbouring pixels
   On the extracted column the frame bench's first_row figure was 3.09 mV at tt and 4.49 mV at slow, against 0.27 mV on the schematic. A lit pixel that is not selected drives its pix node below VSSA, so its feedback select and reset leak and its floating x node drifts. The top plates of neighbouring feedback capacitors faced each other with 0.216 fF between them, and the drift reached the selected pixel's integrating node through that coupling. Two runs of the gain deck at tt showed it: with both pixels lit throughout, the rows held 3.0 mV apart, and with each pixel lit only in its own row, 0.2 mV apart. Every top plate now lies between two TopMetal1 strips on col, and x is taken down at the right edge of its plate instead of through a tab below it. The strips and the 1.64 um TopMetal1 space on both sides of them set the pixel pitch at 8.8 um instead of 8 um, and the column is 29.7 x 166.3 um (4940 um2). Each x now couples 6 aF to each neighbouring x. The strips add about 0.8 fF from x to col, which the extracted Cfb includes. With both pixels lit throughout, rows 0 and 1 now hold within 0.17 mV of each other and of the case where each pixel is lit only in its own row, at tt and slow, and the frame bench gives first_row of 0.32 mV at tt and 0.23 mV at slow. The Metal5 under each strip belongs to its own pixel and stops 0.98 um short of the next bottom plate, so the Metal2 col track stays the only link between pixels and LVS still finds a cut in it.

Load not common-centroid
   The plan draws the column's pMOS source and cascode common-centroid with dummies. Each is a single device whose partner is the bias unit in another block, so there is nothing in the column to interleave it with, and they are drawn as one source and one cascode in a shared n-well. Their match to the bias units is left to the bias block's layout, which is not drawn.

Reset kick on vcn
   The full-height rst and vcn tracks were adjacent, with 32 fF between them, so every rst edge would kick the cascode gates of all 16 pixels. The vssa track now runs between them, which leaves 6.1 fF.

Pix labels off their metal
   Moving the pixel devices left the pix labels beside the pix wire, and LVS found the pix ports without their devices. The script now places each label on the pix contact that it draws.

Feedback capacitor read from a pixel subcircuit
   Once the column was simulated as extracted, the gain and model benches stopped with "no cap_cmim in a pixel subcircuit", because Magic's netlist is flat and renumbers its devices at every layout change. Cfb is now read by its nets: the pixel's cap_cmim from ``xpix0_xcore_x`` to ``col`` at the corner's cap_carea, plus every extracted capacitor between those two nets (1.652 fF for pixel 0 on the shielded layout). The noise script finds pixel 0's feedback select, select and reset the same way, by gate and channel nets, so each switch's noise is still checked for sign. The model bench's CTIA deck needs ``pixel_core`` with its gate on a port, which the flat column cannot give, so that deck places the schematic pixel beside the extracted column. The frame bench's post script holds each row's code against its own pixel's Cfb, because the end pixels may differ from the inner ones (6 aF today).

Feedback coupling that Cfb leaves out
   On the schematic the column step of column_gain reads 1.002 of 1/Cfb at tt. On the extracted column the effective feedback capacitance is 25.77 fF, against 24.64 fF of MIM and 0.876 fF of wiring from x to col. The rest is about the size of the top plates' coupling to their neighbours (0.43 fF) and of pix to col (0.09 fF), so column_gain read 0.988 to 0.992 on the first layout. With the col strips between the plates the coupling to the neighbouring plates is counted in Cfb, and column_gain reads 0.997 to 0.999 at the three corners. On the first layout the gain bench's held step was 4.6% smaller than on the schematic and Cfb 3.6% larger, so conversion_gain fell from 0.974 to 0.962 at tt.

Linearity drive short at a crossing
   The first crossing run (``make crossings``) could not measure the linear swing with fast transistors at 3.6 V and the passives at wcs, because the column stayed within 1% of its straight fit through the whole 3.5 nA drive. There the reset level is 0.585 V, Cfb is 28.7 fF and the column can swing 2.8 V, where 3.5 nA over 20 us carries it only 2.4 V. The bench now drives 4.5 nA (3.1 V on that Cfb). The linear swing at slow reads 2.102 V instead of 2.10 V (``signoff sim signoff/fractia.toml linearity --corner slow``, extracted column).

Pixel matching and fill
-----------------------

The pixel_spread bench lights each of the 16 pixels of the extracted column in turn, for one 6 us slot each, and reads the column step over a 3 us window of 4 nA. The row pixel_spread holds the spread of those steps (largest less smallest, over their mean) to 0.1%. The bench also prints each pixel's step against its own 1/Cfb, where Cfb is every extracted capacitor from its x or pix to col. The row pixel_sigma holds the sigma of the 16 steps over their mean in each of three fixed-seed mismatch samples to 1.8%. You can run it with ``signoff sim signoff/fractia.toml pixel_spread --corner tt,slow,fast -j 2``. Each run takes about 13 s.

The figures below come from that command on commit 90e3180 (extracted column, schematic bias). The fault figures come from the same command on a copy of that commit with ``tests/faults/col_strap_over_feedback.patch`` applied.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - pixel_spread, nominal
     - 0.019%
     - 0.017%
     - 0.020%
   * - pixel_sigma, seeds 1 to 3
     - 0.19, 0.29, 0.23%
     - 0.19, 0.29, 0.23%
     - 0.19, 0.29, 0.23%
   * - pixel_spread with the col strap over pixel 6
     - 1.58%
     - 1.45%
     - 1.74%

Mismatch of the feedback capacitors
   signoff's mismatch samples do apply mismatch to cap_cmim. A row with ``samples`` runs each sample with the kit's ``cap_typ_mismatch`` library, whose cap_cmim scales its capacitance by ``1 + (agauss(1, 0.01, 1) - 1) / sqrt(W L)`` with W and L in um, drawn for each instance. The extracted column's MIMs are instances of the kit's cap_cmim, so the sampled steps differ from pixel to pixel. The model gives a sigma of 1% / sqrt(16) = 0.25% for the 4 x 4 um MIM (this is a calculation from the model). The SG13G2 Process Specification (section 2.12, MIM Capacitor) lists the matching coefficient KCMIM with no value, so the model is the only source. The samples above read 0.19 to 0.29% and include the transistors' mismatch as well. The photo-response non-uniformity measured on the CTIA sensor of High-Performance CMOS Image Sensor and System for Imaging Tissue Hemodynamics (section 4.2, Characterization) is 1.8%, taken over the whole array and including its photodiodes, so Cfb mismatch leaves most of that figure to the photodiode. The random spread of 0.72 to 0.94% across the 16 pixels is well above the 0.1% of pixel_spread, which therefore holds only the layout's systematic part and runs without mismatch.

End pixels read 0.02% high against Cfb
   Rows 0 and 15 read 0.9993 of 1/Cfb at tt against 0.9991 for the inner rows, while their steps agree within 0.02%. Each x couples 6 aF to each neighbouring x, and a deselected neighbour's x follows col through its own MIM, so that coupling acts as feedback that Cfb leaves out. The end pixels have the dummy on col as one neighbour instead, and that 6 aF is counted in their Cfb. This is left as it is, because it is a counting difference and the steps themselves set the row.

Spread of the ratios hid a strap
   The first pixel_spread figure was the spread of each pixel's step against its own 1/Cfb. A col strap over one Cfb adds extracted capacitance from x to col, which that pixel's Cfb then counts, so its ratio stays at 0.9991 while its gain falls 1.6%. The row now takes the spread of the steps themselves, and the ratios are printed for reference.

Fill blocking lost the extraction of the plates
   The kit's TopMetal fill keeps no distance from MIM, so the column now blocks fill over one pitch around every Cfb and its dummies, and the sample-and-hold over its whole C1/C2 array and ring. The first layout drew each metal's own nofill datatype (Metal1.nofill to TopMetal2.nofill). Magic reads those as obstructions on the metal planes, and the extracted wiring from x to col of pixel 0 fell from 1.652 to 0.077 fF, x to vssa from 1.294 to 0.205 fF, and the column's extracted wiring from 662 to 608 fF, although no metal had moved. The metals are now blocked with NoMetFiller, which both of the kit's metal fill scripts honour and Magic keeps on a plane of its own, and Activ and GatPoly with their nofill datatypes. The extraction then gives 1.652 fF from x to col again and 661.7 fF in all (``signoff run signoff/column.toml``).

Real dummies beside the end pixels
   The dummies beyond rows 0 and 15 are now kit MIMs with both plates on col. The top plate reaches col through its own stack and a Metal5 bridge to the bottom plate. Magic extracts them as cap_cmim from col to col, and LVS drops them as shorted devices, as it does the sample-and-hold's dummies on vssa. The column stays 29.70 x 166.32 um (4940 um2) and the sample-and-hold 65.72 x 56.75 um (3730 um2, 113 fF of extracted wiring). Both end in SIGNOFF PASS (``signoff run signoff/column.toml`` and ``signoff run signoff/sample_hold.toml`` on the tree of commit a16a647), with column_gain at 0.998, 0.999 and 0.997 and held_gain at 0.985, 0.986 and 0.984 at tt, slow and fast.

Sample-and-hold and comparator
------------------------------

Slow comparator with a mirror load
   With a high-gain mirror load the first stage sat near its tail voltage before the crossing and took about 190 ns to recover at 5 mV per 100 ns. The first stage now has diode loads with a cross-coupled pair at 0.7 of their size, which gives moderate gain on nodes that never saturate.

Comparator trip point moved by the bias
   When the second stage compared one side against a bias unit, the trip point moved by several mV with drain voltages and corner, and every 1 mV is 20 ns at this ramp. Both sides are now mirrored into one output node, which puts the trip point within 0.1 mV of the crossing at all three corners.

Comparator output swing
   Letting the output node fall from VDDA to a logic threshold cost about 70 ns, and diode clamps that limited the swing leaked at ff and 85 C and tripped the comparator 8 mV early. The polarity is flipped, so the output node rests near VSSA and only rises to the Vgs of a 1 uA threshold stage, followed by a NOR that holds the output low in power-down. Miller charge from the second stage held the first-stage node on a plateau, so that stage is cascoded from vbn.

Dark offset of 42 mV
   Charge injection from the samp switch added 25 mV and the nMOS track switch 17 mV. A local inverter drives a dummy of 0.8 times the width on g from the complement of samp, and a half-width nMOS dummy on a is driven from trackb. A pMOS dummy on a as well over-compensated by 5 mV and was removed.

Droop at fast and 85 C
   Well leakage of the 2 um pMOS track switch charged node a during the 25.6 us conversion, a droop of 3 mV. The switch was made 1 um wide, which gave 1.15 mV on the schematic. The next entry has the droop of the drawn block.

Droop of the held level
   On the drawn blocks the held level fell by 1.87, 1.51 and 3.14 mV at tt, slow and fast from RAMP_GO to the last conversion cycle, by the same amount in both lit rows (gain bench, extracted column, sample-and-hold and comparator, commit d0324c0). A copy of the deck with probes showed node a, the floating plate of C1, rising by 5 mV over the conversion at fast, while g, vbp and vcp held within 0.1 mV. Three paths reached a:

   - The ramp's Metal2 stub at Xramp ran beside those of Xtdn, with 0.43 fF from ramp to a, so the ramp's 1.28 V rise lifted a by about 2.4 mV. With that capacitor taken out of the extracted netlist the droop at fast fell to -0.78 mV, and a still rose by 2.3 mV with the pMOS track switch removed.
   - The deselected column sits at VDDA through the conversion. The pMOS track switch, at the minimum length of 0.45 um, leaked from it into a with no gate drive. A length of 1 um halved that part at fast (-1.60 mV in all).
   - The column takes until about 0.4 us after RAMP_GO to reach VDDA after the deselect, and its 0.086 fF to a moved the held level by about -0.7 mV at fast in that time.

   Xramp and Xhldn now stand at the far end of the nMOS group from the a devices, which leaves no capacitance from ramp to a in the extraction and 0.060 fF from col to a. The pMOS track switch is 1 um long. The block is 66.3 x 56.8 um, and ``signoff run signoff/sample_hold.toml -j 2`` passes DRC and LVS with held_gain at 0.9851, 0.9858 and 0.9842 and the deselect step at -0.56, -0.45 and -0.66 mV (tt, slow, fast).

   The benches' 1 Tohm node shunt hid part of the droop. It drained g in hold and raised the held level by 0.94 mV over a conversion at tt with the ramp held flat, against 0.005 mV with a 100 Tohm shunt. The gain and offset benches now use 100 Tohm. The row held_droop holds the change within 1 mV at every corner, and it reads -0.46, -0.34 and 0.08 mV at tt, slow and fast (gain bench, extracted blocks, commit 8ccc8a1).

No nMOS cascode in the sample-and-hold amplifier
   A cascode on vcn would hold the input device's drain near 0.5 V and leave no room for a 0.5 V output in the dark. The amplifier is a long nMOS input into a cascoded pMOS load, so the vbn and vcn ports of sample_hold are unused.

Comparator offset missing from the offset row
   The offset row took the held level before the conversion, so the comparator's random offset never reached it, though it is in every code. The offset bench now converts the dark row with the ramp from V0 and reports the ramp level at the comparator's edge, read at the logic side of level_down, less V0 (offset_mv). It still reports the held level as dark_mv. With the first comparator, 2 of 30 samples at tt had tripped before the ramp started, which gives code 0, and the other 28 gave 5.1 mV sigma.

Comparator sized for offset
   The input pair (5/1 um), the 2 um loads and the 0.8/0.5 um second stage gave 5.3 mV sigma in a deck of 30 comparators, mostly from the loads and the pair. The pair is now 30/2 um, the loads 6 um long so that their gm per uA is a fraction of the pair's, and the second stage 2/4 um. The tail is one 4/1 um device on vbp at about 9 uA. This gives 1.4 mV sigma with a stiff input (0.8 mV pair, 0.8 mV loads, 0.7 mV second stage) and delays of 26.8, 36.1 and 16.6 ns at tt, slow and fast. With 1 um cascodes the current was limited and the trip came 1 mV early, so the cascodes are 4 um.

Kickback through the bias lines
   With the sizes above, the offset bench still gave 3.02 mV sigma at tt, against 1.4 mV for the comparator alone, and its samples fell into two groups. Around the trip, VOUT rose by 3 to 5 mV for about 100 ns and pushed the comparator back. The threshold stage's load, a full bias unit on vbp, passed the 3 V fall of o3 into vbp, which moved the comparator's tail and the sample-and-hold's load current. The o2 swing also reaches vbn through the cascodes. The load is now 0.5/1 um, which cut the kick at a 50 kohm source from 8 to 2.9 mV, and the offset bench gives 2.27 mV sigma over 30 samples at tt. A stiff vbn would bring the comparator to about 1.5 mV at a 50 kohm source, so separate bias lines for the comparator are the next step if the offset must fall further.

Lag in the code at 60% of full scale
   The function row's 1.24 LSB at tt in the first sign-off run is made up as follows. The frame run put held level 1 at 144.263 LSB above V0 with code 145. The controller gives floor(x + L) for a lag L in LSB, so the error is 0.5 LSB of mid-code reference plus 0.737 LSB to the next code edge, which L had passed. Of L, 0.347 LSB is the comparator bench's delay (34.7 ns, with its systematic offset) and 0.022 LSB the RAMP_GO delay. At least 0.37 LSB (about 1.8 mV) is not explained by any bench. VOUT moving after RAMP_GO, where the held level is read, and the comparator's kick onto VOUT are the likely causes. The row allows L up to 1.5 LSB for every level. The frame bench carries no mismatch, so the comparator's random offset of about 2 mV sigma (0.4 LSB) is in real codes but not in that row.

Column coupled to the floating C1 plate
   On the first layout the track switches took col and a up side by side on Metal2 to Metal3 tracks two rows apart, and ``signoff extract signoff/sample_hold.toml sample_hold`` gave 2.01 fF from col to a. Once the track switch opens, a floats, so every later column step reaches the held level through that capacitance and C1. Scaled from the layout below, the 2.5 V step of a row's deselect would have moved the held level by about 19 mV; the first layout itself was not simulated. col now leaves both track switches downward to a track below the row, the pMOS track switch has its gate contact beside the device so that the col stub clears it, and the nMOS track switch sits next to the substrate tie instead of the a-side dummy. The coupling is 0.086 fF, and the sample_hold_gain bench's deselect step (0.8 V to VDDA in 100 ns, 0.3 us after the track switch opens) moves the held level by -0.82, -0.66 and -1.03 mV at tt, slow and fast on the extracted block (``signoff run signoff/sample_hold.toml -j 2``), against 0.03, 0.04 and -0.02 mV on the schematic (``signoff sim signoff/sample_hold.toml sample_hold_gain --corner tt,slow,fast --schematic -j 2``). The rest is the coupling between the two strips of each track switch.

g coupled to the output beside C2
   On the first layout the g track ran between the vout and vssa tracks, with 2.57 fF from g to vout. In hold that capacitance sits in parallel with C2, so by the ratio of the capacitances it would have lowered the held gain by about 1.3%. g now has the track nearest the devices, with vssa on the next one, and only one vout stub crosses it. The extraction gives 0.78 fF from g to vout, 2.929 fF from g to a and 2.822 fF from g to b, and the held gain reads 0.9851, 0.9858 and 0.9841 at tt, slow and fast on the extracted block against 0.9845, 0.9853 and 0.9835 on the schematic (same commands).

Metal4 islands under the C2 vias
   The first DRC of the sample-and-hold found four Metal4 islands of 0.058 um2 under the Via3 to C2's bottom plates (M4.d, ``signoff run signoff/sample_hold.toml --only drc,lvs -j 2``). Each now has a 0.4 um square pad.

Extracted comparator slowed by its wiring
   On the first layout the comparator_trip bench read 4.88 and 4.95 mV at tt, 5.08 and 5.15 mV at slow and 4.42 and 4.64 mV at fast on the extracted comparator, against 1.33 and 1.40, 1.80 and 1.86, 0.66 and 0.88 mV on the schematic (``signoff sim signoff/comparator.toml comparator_trip --corner tt,slow,fast``, with and without ``--schematic``). At this ramp every 1 mV is 20 ns. The pMOS row sat at the top of the cell and the cascodes at the bottom, so o2 and o3 ran side by side on Metal3 for about 40 um. The 5.4 fF between them acts as Miller capacitance around the threshold stage, because o3 falls by the full supply while o2 rises. The d1 and d2 tracks were also neighbours in every channel, with 27.7 fF between them. Removing the o2 and o3 capacitors from the extracted netlist brought tt to 2.09 mV, and removing those of d1 and d2 brought it to 3.79 mV. The pMOS row now lies under the output stage, with Xpo under Xcb, so o2 is one short track between the two drains. Xdt takes its gate contact between its own strips on the track side, and the o3, out and pm tracks are shared by the two rows. The d1 and d2 tracks are separated by vssa or tail everywhere, and the two load rows share their gate tracks, with their gate contacts offset along the 6 um gates so that the stubs of the two rows never meet. Wiring on o2 is now 2.1 fF, on d1 34.2 fF and on d2 34.0 fF, with 1.8 fF between d1 and d2. The row reads 1.82 and 1.90 mV at tt, 2.27 and 2.33 mV at slow and 1.17 and 1.41 mV at fast (``signoff run signoff/comparator.toml -j 2``, extracted).

Delay of the extracted comparator
   The wiring still adds about 10 ns at every corner. With the delay measurement of benches/comparator.sp applied to the decks of the sign-off run above, the extracted comparator gives 36.3 and 37.9 ns at tt, 45.3 and 46.6 ns at slow and 23.4 and 28.3 ns at fast for the crossings at 0.55 and 1.75 V, against 26.6 and 27.9, 36.0 and 37.2, 13.6 and 17.8 ns on the schematic. The slow corner keeps 3.4 ns of margin to the specification's 50 ns. Most of the remaining load is the d1 and d2 tracks, which span the common-centroid rows. On an intermediate layout, halving their capacitance in the extracted netlist moved the slow trip by 0.22 mV (4.4 ns).

First DRC of the comparator
   The first sign-off DRC found three faults (``signoff run signoff/comparator.toml --only drc,lvs``). A stub from Xdt's gate contact to the o2 track was 0.2 um wide between a 0.26 um contact pad and a 0.29 um via pad 0.165 um apart, which left two Metal1 notches (M1.b). Two stubs that met one track 0.28 um apart gave overlapping Via1 cuts (V1.a). The tail track in the lowest channel ended at its only via, 0.08 um2 of Metal2 (M2.d). Stubs shorter than 0.6 um now take the via pad's width, a stub within 0.5 um of a via on the same track joins it on Metal1 instead of placing a second cut, and every track is at least 0.8 um long.

Comparator's nMOS far from a substrate tie
   The substrate ties at the ends of the two load rows and the mirror row alone leave the middle units of those rows 22.0, 20.7 and 20.6 um from the nearest tie, against the kit's 20 um for every part of an nMOS diffusion (LU.b). The kit's KLayout deck does not flag them, because it flags only a diffusion that no part of comes within its sized tie region. One more tie sits on the vssa track between the load rows, on the common axis, so it is equally far from the two units of each matched pair, and every part of the cell's nMOS diffusion is within 15.6 um of a tie (measured point by point on the drawn cell of commit 5fa348b with a script run once outside CI, and the kit's deck run with its default tables less density passes). With the tie the comparator_trip row reads 1.91, 2.34 and 1.41 mV at tt, slow and fast and the extracted wiring is 125 fF (``signoff run signoff/comparator.toml -j 2`` on the same tree, and the clean-clone run of that commit).

Comparator crossing near V0
   The comparator rows crossed at 0.55 V and 1.75 V, while every dark code crosses near V0, where the ramp starts at 0.5 V (0.475 V in the offset bench) and the input pair has its least drain-source margin. Both comparator benches now cross at 0.505 V as well, with the ramp starting 50 mV below. On the extracted comparator the trip reads 1.79, 2.27 and 0.75 mV at tt, slow and fast at 0.505 V, against 1.83, 2.28 and 1.17 mV at 0.55 V, and the delay 35.8, 45.3 and 15.2 ns against 36.6, 45.5 and 23.6 ns (``signoff sim signoff/comparator.toml comparator_trip --corner tt,slow,fast -j 2`` and ``signoff sim signoff/fractia.toml comparator --corner tt,slow,fast -j 2``). Only the fast corner moves, by 0.42 mV (0.08 LSB) toward an earlier trip, where the pair's drains sit at the diode loads' Vgs and the pair leaves saturation at the lowest ramp. The input stage is not changed for it. Both rows hold with margin at 0.505 V, and a lower diode Vgs would need wider loads in the drawn common-centroid rows, which would move the offset and the slow delay that the other rows hold.

Dark level above V0
   The held dark level sat 8 to 16 mV above V0, because both resets lasted 10 cycles and the second ended two cycles before the track switch opened, while the column was still settling from the reset's release. Both resets now last 6 cycles, so the column settles for 6 cycles (0.6 us) before the track switch opens. The first release comes 4 cycles earlier, so the net integration stays at 198 cycles, and the light of the last 6 cycles is subtracted by the reference sample as before. The gain bench converts a dark row after two lit rows and prints its held level less the ramp's rest level. With the schematic sample-and-hold and the samp dummy at 0.8 um the gain bench (``signoff sim signoff/fractia.toml gain --corner tt,slow,fast``) read -1.25, 1.62 and -6.77 mV at tt, slow and fast, and with the dummy at 0.7 um 0.96, 3.09 and -0.72 mV. So the timing removed the settling error, and the dummy centres what is left.

Dark level of the drawn sample-and-hold
   The extracted sample-and-hold moved the dark level up by 1.8 to 3.2 mV (3.74, 5.89 and 2.48 mV at tt, slow and fast with the 0.7 um dummy), past the 5 mV of the row dark_level at slow. Each 0.1 um of dummy width moves it by -1.8, -1.5 and -2.5 mV at the three corners (1.91, 4.39 and -0.01 mV at 0.8 um). At 0.85 um, in the schematic and the layout alike, it reads 0.85, 3.64 and -2.56 mV (``signoff sim signoff/fractia.toml gain --corner tt,slow,fast``, extracted column, sample-and-hold and comparator).

Dark level with the 100 Tohm shunt
   With the node shunt raised from 1 Tohm to 100 Tohm the dark level fell by about 2 mV and read -1.08, 1.59 and -5.34 mV at tt, slow and fast with the 0.85 um samp dummy, outside the row dark_level at fast. The dummy is now 0.75 um, and the gain bench reads 0.96, 2.92 and -1.07 mV (commit 8ccc8a1, extracted blocks).

Code offset below V0
   With the dark level near V0, 7 of the offset bench's 30 samples at tt gave no figure, because the comparator's edge came before the ramp left V0: their code offset was below V0, where the macro gives code 0. The bench's ramp now steps 25 mV below V0 once the dark level is read and rises from there, so the figure is measured on both sides of V0. Over the 30 samples at tt the code offset reads 2.03 mV sigma, from -1.71 to 5.51 mV with a mean of 2.24 mV, and the dark level 1.10 mV mean and 0.40 mV sigma (``signoff sim signoff/fractia.toml offset --corner tt``). The last sign-off run had 1.64 mV sigma with the ramp starting at V0 and the dark level 5.5 mV above it, where the comparator started 6 mV from its trip point instead of 20 to 30 mV. Which of the changes raised the sigma is not isolated. With the drawn sample-and-hold and comparator, whose matched devices are now units of their own and draw their mismatch unit by unit, the same bench reads 1.41 mV sigma, from -1.46 to 5.22 mV (``signoff sim signoff/fractia.toml offset --corner tt``).

Offset bench at three corners
   The offset row now runs at tt, slow and fast, and 30 runs of the full row took 12.4 CPU-minutes a corner in the sign-off run of commit ec5223c. A dark row needs only a short integration for its offset, because the delta-difference sample subtracts two samples of the same dark pixel. The bench now closes the track switch 1.4 us after the first reset's release instead of 19.4 us, keeps every later edge on its cycle of the phase table, and ends 2 us into the ramp with a 100 ns step limit. At tt on the tree of commit 8ccc8a1 the short bench gives 1.442 mV sigma and a 2.10 mV mean over 30 samples, and the full-length bench (``make offset-full-length``, which sets track_start=20e-6) gives 1.440 mV and 2.12 mV. With the earlier 1 Tohm shunt the sigmas were 1.372 and 1.407 mV, but the short bench's mean was 1.9 mV lower, because the shunt put a small current onto the dark pixel through the integration.

   The saving is smaller than the integration's share of the run, so the aim of three corners at the cost of one is not met. Timed one at a time on one core (``ngspice -b`` on the first sample's deck with ``rusage all``), the bench of commit 7d99929 took 17.0 s at tt, and the short bench takes 11.9, 10.7 and 6.9 s at tt, slow and fast, or 29.5 s for the three corners. About ten control edges pass through the level shifters in either bench, and each costs about 80 time points at steps near 20 ps while a shifter regenerates. The integration between them costs little. At slow the default solver spent 10.9 s of a 23 s run factoring, so the bench now uses KLU, which gave the same figures to 0.02 mV at tt, slow and fast and 1.444 mV sigma over the 30 samples at tt. A relative tolerance of 1e-3 halved the time of one run but moved its dark level by 1.1 mV, a truncation tolerance of 20 moved it by 0.4 mV, and a 0.1 fF shunt capacitance on every node moved the offset by 0.07 mV, so none of them was kept.

Bias, level shifters and power switch
-------------------------------------

Slow bias wake-up
   With one unit current per line, vcn settled 1.26 us after PD fell at the slow corner, because each line waits for the one before it and the cascode lines settle through about 0.5 Mohm. Each line now carries two units with half the resistor, which settles in 0.72 to 0.74 us. The bias draws 7 uA instead of about 4 uA.

Cascode margin tracking the wrong way
   A wide diode gave 0.46 V of drain margin at slow but only 0.24 V at fast, backwards for the corner where headroom is scarce. Replica cascodes on an rppd resistor, whose spread is about 10%, now give 0.18 to 0.27 V.

Inverted reset hold
   The first cut made rstn = OR(pdl, railok), so rstn was high in power-down. The power_switch bench caught it. It is now rstn = NOR(pdl, railn).

Always-on leakage
   Thin-oxide gates on VDDD leaked 34 nA at fast. Lengthening them to 0.3 um made it worse, because the thin-oxide nMOS leaks about 20 nA/um off at 0.3 um against 4 nA/um at 0.13 um. The always-on logic and the level shifter's input inverter are thick-oxide devices now, and the power switch leaks 4 nA from VDDD at fast.

Netlist measures in the level shifter bench
   Netlist .meas results are not available as vectors once tran runs inside .control, so every figure failed. The measures moved into the control section.

Missing reference read as a dark image
   With IBIAS open every code read 0, as a black image does, VOUT floated (it crept by 235 mV in a conversion) and the column sat up to 0.63 V below VSSA. A reference check (``design/bias_check.spice``) now compares two unit sinks on vbn with a pull-up of eight series 0.3/10 um pMOS that needs no bias (0.36 to 0.41 uA over the corners). With the reference present the flag sits at 22 to 30 mV. Without it the flag rises to VDDA, a NOR with PD holds the sample-and-hold and the comparator in their power-down state, and a 0.3/4 um nMOS clamps the column to VSSA. VOUT then sits at VSSA and the comparator never turns, so every row reads 255, where a dark row reads 0 or 1. The no_reference bench runs one row of the chain with the pin open and holds VOUT within 6 uV and the column within 47 uV of VSSA, and the comparator's logic output at 6 uV or less, at every corner (``signoff sim signoff/fractia.toml no_reference``, extracted column, sample-and-hold and comparator). The check costs 1.2 uW at tt (active_power 87.24 against 86.02 uW) and nothing in power-down, where vbn is clamped, so the flag stays high at no current.

   The column clamp also closes in power-down. The lit pixels' leakage had held the column 0.23 V below VSSA there (frame bench at fast), 3.83 V under the gate of the load cascode, for as long as PD stayed high.

   The first cuts failed in four ways. One 0.3/200 um pMOS lay beyond the model's 10 um channel-length range, so the pull-up is a stack. With the stack gated by PD its inner nodes floated in power-down, and as PD fell the model's channel charge, drawn from a floating drain, took one of them to -11.6 V (``make stress``). A 0.5/1 um column clamp let go of the column so sharply at wake-up that the frame bench stopped with a timestep too small 8 ns after PD fell at fast, so the clamp is 0.3/4 um. With the flag held low in power-down, it rose as PD fell and fell again once the bias came up, so the chain's clamps let go, closed and let go again, and the wake bench stopped with a timestep too small at slow and fast, and the frame bench at tt and slow once a capacitor slowed the flag. The pull-up is now always on and the flag stays high through power-down, so the chain is released once, when the bias has come up, and the 25 fF flag capacitor keeps that edge slow.

Whole macro
-----------

Charge taken over 20 us
   The gain and frame post scripts and the model took the injected charge over 20 us, while the controller integrates for 198 cycles net: the signal sample at cycle 210 less the first reset's release at cycle 6, less the 6 cycles from the second reset's release to the track switch opening. So conversion_gain read about 1% low and the ideal code of function_typical was 1% high. The scripts and the model now take the net integration from ``fractia/phases.py``, and a test checks every phase edge of the gain and offset benches against that table. Cfb now also counts the extracted capacitance from pix to col (0.086 fF), because pix is the virtual ground. At commit d0324c0, before the droop repair, the gain bench read 0.9837, 0.9843 and 0.9828 at tt, slow and fast (0.971, 0.972 and 0.970 before) with a Cfb of 24.64 fF plus 1.737 fF of wiring at tt, and the frame bench at tt read function_typical 1.59% (2.89% before), function 0.41 LSB and first_row 0.32 mV (extracted blocks). The model bench, whose model now takes the same times, reads model_gain 0.06% at tt (commit 133fd11).


Mismatch margin of the function row
   The frame bench carries no mismatch, so the comparator's and the sample-and-hold's random offset reaches real codes but not the row function. The margin below adds three sigma of the code offset (the offset bench's sigma over 30 samples, at 5 mV per LSB) to the frame bench's worst code error at the same corner, against the row's 2 LSB. The figures come from the clean-clone ``.ci/run`` of commit 2a273c3, with the extracted column, sample-and-hold and comparator.

   ======  ================  ============  =================  =========
   Corner  Frame code error  Offset sigma  Three sigma (LSB)  Sum (LSB)
   ======  ================  ============  =================  =========
   tt      1.00 LSB          1.28 mV       0.77               1.77
   slow    0.67 LSB          1.20 mV       0.72               1.39
   fast    0.43 LSB          1.47 mV       0.88               1.31
   ======  ================  ============  =================  =========

   The tt figure rose from 0.41 LSB before the droop repair, because the held level rose by 2.2 mV and put the code one step higher. The offset means are 2.72, 5.94 and -1.35 mV at tt, slow and fast.

Relational operators in control scripts
   The first power-down run failed on ``let x = x + (a > b)``, because the control language reads ``>`` as output redirection. The benches use ``gt`` and ``lt``.

Vector names that shadow nodes
   The frame bench's ``let code0 = 0`` replaced the waveform of the node CODE0, because ngspice names a node's vector after the node. Its codes then read from a constant. The vectors are named row0_code and row1_code now.

Wake-up reference taken on the track edge
   The first frame run measured 25 us of wake-up, because it read VOUT's reference at the middle of the track switch's edge, when the switch's kick had already moved VOUT. The reference is now read 10 ns before the edge, at the start of cycle 248.

Wake-up missed by 44 ns
   The first complete frame run at tt gave a wake-up of 5.044 us against 5 us, with every code and level within its row. VOUT had settled 2.1 us after PD fell, but row 0's start moved it by more than 2 mV for about 40 ns. With no row selected during the wait, the column sits at VDDA, and its 2.5 V step to the reset level reaches VOUT through the open track switch's overlap capacitance. The controller now selects row 0 with its reset closed for the whole wait, so the column has settled at its reset level before row 0 starts. Later rows still see the step at their start, outside the wake-up window. The step itself is not removed, so this treats only its effect on row 0. Every row's deselect at cycle 225 also moves the column by about 2.5 V while VOUT holds, and what that step does to the held level has not been measured. A clamp that keeps the unselected column near its reset level would treat it at its cause.

Wake-up on the chain
   The wake-up figure watched VOUT alone, which during the wait is the sample-and-hold's amplifier in unity feedback and blind to the bias lines and the column. The frame bench now also reads the column, held at row 0's reset level through the wait, within 2 mV of its level 10 ns before row 0's reset is released, and the four bias lines within 1 mV of theirs. wake_us is the later of VOUT's and the column's last departure from their bands, and the bias lines' time is printed beside it. At tt VOUT settled 0.363 us after PD fell, the bias lines 0.511 us and the column 0.615 us, so wake_us is 0.615 us instead of 0.36 us (``signoff sim signoff/fractia.toml frame --corner tt``, extracted column).

Clock-pin energy counted twice
   The first estimate of the controller's power from the kit's Liberty file read 45.7 uW over the wake-up wait, where the transient of its kit cells gave 20.8 uW. In the kit's flip-flop the clock pin has internal-power groups with when conditions and one without, which Liberty reads as the default for the states that the others leave out, but OpenSTA's report added it beside them. The power bench now gives each such default group the condition that no other group of its pin holds, in a copy of the Liberty file, and the estimate reads 22.1 uW over the wait and 25.5 uW over 20 cycles of the conversion, against 20.8 and 22.6 uW from the transients (controller power record, ``make power-record``).

Bench loads on the macro's supply
   The power-down bench's load cells took their leakage from VDDD, so the 35.1 nA of the first sign-off run includes them. The load cells of the whole-macro benches now have a supply of their own.

Wake bench too long at slow
   In the first sign-off run the wake bench at the slow corner had not finished after its 40 minutes, while tt and fast took 24 minutes each. The run now ends 1.6 us after PD falls instead of 2 us, which still covers the reset release and 11 cycles of the wait, and its limit is 60 minutes.

Frame run time
   The first frame run did not finish in 30 minutes of CPU time. A 12 us slice took 3 min 47 s at a relative tolerance of 1e-4 and 2 min 5 s at 1e-3, so the frame bench sets 1e-3 for itself.

Frame bench stopped at the comparator's edge
   With 1 pF on IBIAS the frame bench stopped at tt with "timestep too small" at 41.89 us, while the comparator's output and its level shifter switched at row 0's code. ngspice named the ramp generator's switch, but a ramp reset through a discontinuous current source with no switch stopped at the same time and named no device. The ramp generator now resets its state through 10 ohm that turns on smoothly within 0.1 V of VDDD/2, and the bench runs through at every corner; slow and fast gave the same figures with either generator (``signoff sim signoff/fractia.toml frame`` on commit e44f87f). Why the edge stopped the run is not isolated.

Operating point of the unpowered controller
   With the controller as kit cells and its rail off, the operating point of the wake bench failed through gmin and source stepping. A 1 Tohm shunt on every node lets it converge. The power-down bench does not use the shunt, because it would add current to the figure it measures.

Power record stopped on the clock input
   ``make power-record`` runs the controller's kit cells alone for 35 us to reach the conversion phase. With KLU it ran through but selected row 0 eleven cycles early, where the gate-level logic bench in Icarus and the d_cosim runs agree on the expected cycle, so the KLU result was discarded. With the default solver, gear integration, a 1 Tohm shunt and 10 aF on every node it stopped with "timestep too small" on the clock input at 9.9 us. The record now starts its conversion transient 2.5 cycles before its window, with every flip-flop preset to its state in the gate-level run, KLU and 10 aF on every node, and checks every flip-flop's state at the window's end against that run. Both of its transients ran through with no flip-flop in the wrong state, in 13 and 14 CPU-minutes.

Wake bench stopped on the CLK node
   After the wait state changed, the wake bench stopped with "timestep too small" on CLK at the moment the reset was released, with gear or trapezoidal integration. 10 aF from every node to ground (ngspice's cshunt) lets it run through, with the same result as 100 aF and a lower gmin.

Power-down levels read through the shunt
   The wake bench gives every node 1 Tohm to ground, so an output left floating in power-down would read 0 V, and the power-down bench's vout_mv and outputs_high gated nothing. The wake bench now pulls VOUT and the comparator output toward VDDA and every logic output toward VDDD through 10 Mohm, from sources of their own, and reports the highest level of each group before the first wake (0.1 to 0.29 us, from the operating point) and 100 to 150 ns after PD rises again. Driven levels read 0.28 to 0.58 mV at the three corners (``signoff sim signoff/fractia.toml wake --corner tt,slow,fast``). With CODE5's pull-down removed in a copy of a run, pd_logic_max_mv read 527 mV at tt and 177 mV at fast. With the VOUT and comparator clamps removed, pd_vout_mv and pd_comparator_mv read 3.30 V at tt and 3.60 V at fast.

Pulls that moved the wake check
   With the pulls on for the whole run, the glitch on VALID during the rail's ramp rose from 0.15 V to 0.53 V at tt, near the 0.6 V threshold of controller_wake. While the rail is low the controller's output drivers are weak, and the output pull-downs have already let go. The pulls now follow PD, and the glitch reads 0.16 V (``signoff sim signoff/fractia.toml wake --corner tt``).

Rail at power-down entry
   With the d_cosim controller, the switched rail had risen 78 mV above VDDD when PD rose mid-row. The wake bench now raises PD again at 1.9 us, at the end of the wake-up window, and runs to 2.05 us. With the controller as kit cells, the rail peaks 16 to 20 mV above VDDD, 13 to 41 ns after PD rises (1.220, 1.099 and 1.336 V at tt, slow and fast, ``signoff sim signoff/fractia.toml wake``). The limit is the 1.5 V maximum drain-source voltage of the kit's low-voltage MOS models, so the header's turn-off is unchanged. The cause of the smaller rise is not isolated, and the kit-cell controller's far larger rail capacitance is the likely reason.

Device stress
-------------

``make stress`` (outside CI) runs the frame and powerdown benches at fast (ff, 3.6 V, 1.32 V, 85 C), then runs each deck again with every kit device's largest drain-source and gate-source voltage measured, and tabulates them by device class. The gate-source figure is the larger of gate to source and gate to drain, because the switches conduct both ways. Power-down is the powerdown bench with the controller as kit cells, wake-up the frame bench's 5 us after PD falls, and operation the rest of its two rows. The figures come from the run of commit 0269d86 (extracted column, sample-and-hold and comparator). The flag capacitor of the reference check came after it and loads one node of that block only.

.. list-table::
   :header-rows: 1

   * - Class
     - Power-down (V)
     - Wake-up (V)
     - Operation (V)
     - Rating that the design takes
   * - Thick-oxide nMOS, drain-source
     - 3.600
     - 3.680
     - 3.661
     - 3.6 V steady, drain breakdown at least 5.3 V
   * - Thick-oxide nMOS, gate-source
     - 3.600
     - 3.869 (pd level shifter)
     - 4.035 (hold level shifter)
     - 3.6 V steady
   * - Thick-oxide pMOS, drain-source
     - 3.600
     - 3.873 (pd level shifter)
     - 4.039 (hold level shifter)
     - 3.6 V steady, drain breakdown at least 5.3 V
   * - Thick-oxide pMOS, gate-source
     - 3.600
     - 3.873 (pd level shifter)
     - 4.039 (hold level shifter)
     - 3.6 V steady
   * - Thin-oxide nMOS and pMOS, any two terminals
     - 1.320
     - 1.329
     - 1.352 (RAMP_GO buffer)
     - 1.5 V
   * - MIM
     - 0.571
     - 1.033
     - 2.453
     - 15 V
   * - rppd
     - 0.000
     - 0.568
     - 0.586
     - no voltage limit is stated

The ratings come from the kit's documents. The SG13G2 Process Specification (sections 2.4 HV-NMOS and 2.5 HV-PMOS) states a gate-source voltage of at most 3.3 V at 27 C and a drain breakdown of at least 5.3 V, and the thick-oxide model header gives 3.3 V as the largest drain-source voltage of its measurement data. The kit's I/O library, on the same thick-oxide devices, is characterised up to 3.6 V (its Liberty corner fast_1p32V_3p6V_m40C), and the specification's VDDA reaches 3.6 V, so the design takes 3.6 V in steady state. For the thin-oxide devices it takes the 1.5 V of their model header, under the 1.65 V at 125 C of the process specification (sections 2.1 and 2.2), as the row rail_at_pd_entry does. The MIM's breakdown is at least 15 V (section 2.12).

No device passes its rating in steady state. Before the column clamp closed in power-down, the lit pixels held the column 0.23 V below VSSA there, and the load cascode saw 3.83 V from gate to drain for as long as PD stayed high. That case is mended (entry Missing reference read as a dark image). The level shifters' latch nodes still ring past the rails at each input edge, because the input's edge reaches the latch node through the wide pull-down's gate-drain capacitance, and the drain junctions clamp them 0.27 to 0.44 V beyond the rails. On the level_up bench at fast a latch node stays below -0.1 V for 0.49 ns and above VDDA + 0.1 V for 0.12 ns (one run, outside CI). The kit's documents give no rating for pulses of that length, so the circuit is not changed for them. A MOS capacitor on each latch node driven from the opposite input took the undershoot from 0.45 to 0.20 to 0.25 V, but not under the rail, because the input inverter's delay keeps the two kicks apart, so it was not kept.

Run time
--------

Truncation tolerance lowered by d_cosim
   ngspice lowers trtol from 7 to 1 for the whole circuit when a deck holds XSPICE devices, as it prints in its log. The first 10 us of the frame bench then took 259 s, with 5,551 accepted and 1,194 rejected time points. ``set xtrtol=7`` gave 3,611 accepted and 80 rejected points in 153 s. The power bench's macro run sets it too. Together with KLU the held levels moved by 3.5 mV (0.7 LSB) and the codes stayed the same.

Level shifters sized for their loads
   The 21 level shifters held 378 of the frame bench's 720 PSP devices, each with two output buffers sized for 0.5 pF. The select and samp shifters (``level_up_single``) now have one 1/2 um inverter from the latch and take pdb from the pd shifter, 10 devices instead of 18. The 10 us frame slice took 110 s instead of 153 s, and the power-down current at fast fell from 12.3 to 9.2 nA. The reset shifter keeps both buffers, because the slower edge of a single inverter on the 16-pixel reset line raised the held levels by 13 mV (3 codes). Keeping samp, or sel0 and sel1, on the full shifter changed nothing.

Solver and integration trials
   KLU saved 14% of the frame slice with the same time points. In the wake bench it gave the same figures as the default solver (reset release, rail level, errors and the VALID peak) in half the time. Trapezoidal integration saved 7% of the frame slice and was not kept. A tanh clock with a switchless ramp generator had 1,011 rejected steps and took 196 s against 110 s. A relative tolerance of 1e-3 stopped the wake run and the power bench's cells run with "timestep too small" on CLK.

Wake bench cost
   The kit-cell controller is 305 cells and 3,854 devices (76 flip-flops), not the 1,600 devices first estimated, which gives 16,735 equations. Loading the devices takes 90% of the run, and a quarter of its time steps are rejected. With KLU and the smaller shifters a tt run took 13.5 CPU-minutes instead of 28.3.

Level shifter bench step
   ``tran 0.25n 3u`` made the 0.25 ns print step the maximum step. With a 2 ns maximum step a run takes 109 s instead of 3 to 4 minutes, and the delay moves by 0.001 ns.

Power-down operating point
   Gmin stepping, true gmin stepping and source stepping all fail before the transient operating point succeeds at fast, which costs about 40% of the power-down run. A 1 Pohm shunt and skipping straight to the transient operating point did not help. This is not mended.

Power bench lost the one-output shifter
   The power bench dropped the whole level_up file because the netlist holds level_up, and ngspice stopped with "unknown subckt level_up_single". The bench now keeps the subcircuits of a cell's file that the netlist lacks. The model bench met the same failure in a clean-clone CI run, once the gain deck's select and samp shifters had one output as in the macro, and its block decks now keep those subcircuits too.

Whole run over its budget
   A sign-off run with the changes above, on 7 cores beside another designer's runs, cost 198 CPU-minutes in 34 minutes (frame 17.2, 19.9 and 22.9 minutes at tt, slow and fast, wake about 12.5 a corner, level_up 17.7 over its 12 runs, offset 12.2). The power-down bench did not finish within its 30-minute limit there. Each bench was then cut where its time went, at one corner each. The wake bench lets PD fall at 0.3 us instead of 1 us, because its operating point already holds the power-down state, and it still checks the 1.6 us after PD falls. That saved almost nothing (12.2 minutes at tt against 12.3), because the time goes into the controller's cells once its rail is up. The power-down bench uses KLU (6.4 minutes instead of 16.6, 9.49 nA against 9.19 nA before). The level_up bench keeps two of the 16 identical select shifters, one on each clock phase, with the gates of the other 14 as capacitors on pd_hv and pdb_hv, and loads each select line with 60 fF, the extracted line's 37 to 59 fF plus its gates (a run takes 0.4 minutes instead of 1.5, and the worst delay at tt, 3.0 V and 1.08 V moved from 2.29 to 2.20 ns). The frame bench ends at 103.5 us, once row 1's code has settled. A 50 ns maximum step saved 7% of a 10 us slice, but the whole run at tt stopped at 42 us with a timestep too small at the ramp generator's reset switch, so the step stays at 10 ns. A 2 ns clock edge cost 17% more, and trapezoidal integration saved 5% and was not kept. The power bench runs its macro and controller decks side by side, so that the bench takes 14 minutes instead of 21, with the same CPU time. The offset bench's maximum step is 20 ns, as before the code's offset was added to it (10.3 CPU-minutes for 30 samples instead of 16, and 2.24 mV sigma against 2.27 mV). The offset and gain benches then drove their select and samp switches through full two-output shifters, where the macro has one-output shifters. With the macro's shifters the offset row reads 1.64 mV sigma over the same 30 samples instead of 2.24 mV (sign-off run of commit e4bd192), because the single inverter's slower samp edge injects less charge, and conversion_gain at tt is unchanged at 0.970.

Run time still over its aim
   The clean-clone sign-off runs of commits 7863152 and e4bd192 took 157 and 173 CPU-minutes, against an aim of 160, in 25 and 27 minutes on 8 cores. With the power bench's controller taken from its switching activity, the run of commit 3d2cdf0, which also simulates the drawn sample-and-hold and comparator as extracted, took 165.6 CPU-minutes in 31.3 minutes, and the same benches at commit 4b0001c 178.3 CPU-minutes in 33.5 minutes. The frame bench's fast corner took 22.4, 24.4, 22.5 and 24.4 minutes in those runs, and each wake run 12.6 to 16.3. The frame bench's limit is now 60 minutes and the wake bench's 40, twice their longest runs with some room. The frame bench spends about 36 time points a clock cycle at the clock source's breakpoints, each evaluating some 600 PSP devices. Of the trials against it, a 50 ns maximum step stopped the run, a 2 ns clock edge cost 17% more, a tanh clock and a sine clock squared by kit inverters cost more in rejected steps, and trapezoidal integration saved 5% in a slice at tt (a whole run, below, was faster at fast but less accurate). The wake bench's time goes into the 3,854 devices of the kit-cell controller once its rail is up, and its relative tolerance cannot be relaxed at slow and fast. With the frame bench's 20 ns step limit and 0.5 ns clock edges (below), the clean-clone run of commit ec5223c took 160.1 CPU-minutes of user time in 28.0 minutes, and its longest run, the frame bench at slow, 17.8 minutes. The run of commit 1e0b3db, with the same benches, took 171.9 CPU-minutes in 31.9 minutes, with 18.3 minutes for its longest run, because the same wake decks took 45.7 minutes in all instead of 36.5, and the run of commit 82b8a25 165.3 CPU-minutes in 30.3 minutes, with 17.5 minutes for its longest run. Builds and pytest take about 0.5 of those CPU-minutes. The CPU and 30-minute aims stay listed in ``signoff/pending``, because only the first of those three runs met them, and CI runs on this machine have spread by about 10%.

Wake bench tolerance
   The wake bench at tt took 12.9 minutes with 2,732 accepted and 987 rejected time points. At a relative tolerance of 3e-4 it took 8.7 minutes with 1,954 and 593, and its figures did not move (reset release 0.0857 us after PD falls, rail at release 1.0 of VDDD, the select 1 peak 0.33 V). Trapezoidal integration took 9.3 minutes, and with both changes the run stopped with "timestep too small" on the clock at 0.36 us. In the clean-clone sign-off run of commit 01e8362, 3e-4 stopped with "timestep too small" on CLK at slow (0.411 us) and fast (0.331 us), just after the reset's release, so no figure of the wake bench was measured there. At slow and fast, 2e-4 stopped at the same times, as did 3e-4 with 100 aF on every node or with 100 fF on CLK. The bench is back at 1e-4, which runs through at every corner.

Sample-and-hold loop bench on the drawn block
   With the extracted sample-and-hold the sh_loop bench took 8.4 CPU-minutes over its three corners instead of 3.9, because each of its 7,260 DC points solves all five copies of the block. It now finds each gate level in three passes (10 mV, 0.2 mV, then 10 uV) instead of two (2 mV, then 10 uV), with 2,065 points, and every gate level and margin reads the same to the printed digit (5.3 CPU-minutes, ``signoff sim signoff/fractia.toml sh_loop --corner tt,slow,fast``).

Power-down bench tolerance tried
   At a relative tolerance of 3e-4 the power-down bench saved 1.6 minutes, but its VDDD current read 5.30 nA against 4.38 nA, so it keeps 1e-4.

Sine clock through kit inverters tried
   In a 12 us slice of the frame bench at tt, the pulse clock took 4,303 accepted and 79 rejected time points and 14,157 iterations in 118 s. A sine source squared by two kit inverters before CLK, which has no breakpoints, took 2,698 accepted but 1,376 rejected points and 28,081 iterations in 215 s, and was not kept. About 36 time points a clock cycle fall at the pulse source's four breakpoints, where ngspice restarts with a tenth of the step.

Controller power from switching activity
   The power bench ran the controller's kit cells in ngspice over 20 cycles of the wake-up wait beside the macro deck, 15.1 minutes elapsed and about 22 CPU-minutes. It now simulates the gate-level netlist in Icarus over two rows and has OpenSTA take the kit's typical Liberty power under the switching activity of row 0, conversion included. The run at tt took 8.1 minutes, most of it in the macro deck, and gave 24.3 uW for the controller over the row against 20.8 uW over the wait from the cells. ``make power-record`` compares the estimate with transients of the kit cells over the wait and over 20 cycles of the conversion, started with every flip-flop preset from the gate-level run, and keeps the comparison in the controller power record in doc/records.

Frame bench step limit of 20 ns
   With a 20 ns maximum step instead of 10 ns the whole frame bench ran through at every corner, without the stop at the ramp generator's reset switch that a 50 ns limit met. Run beside the 10 ns bench on the same loaded machine, its tt, slow and fast runs took 840, 970 and 1,269 s against 937, 1,052 and 1,301 s (6% less in all, ``signoff sim signoff/fractia.toml frame --corner tt,slow,fast``). No held level moved by more than 0.12 mV and no code changed. The wake-up time reads 10 ns later, because the margin added to the last time step outside each band is now the 20 ns step. The power bench's macro deck took 467 s instead of 505 s with the same limit, and the row's power read 86.02 uW against 86.019 uW. Both keep 20 ns.

Frame bench clock edge of 0.5 ns
   At fast the frame bench rejected about five steps a clock cycle, at tt under one. The rejections fall inside the rising 1 ns edge, where at fast the clock gate switches while the step grows again from a tenth of the edge. Over an 8 us slice with the 20 ns limit, 0.5 ns edges took 10,057, 10,332 and 9,481 Newton iterations at tt, slow and fast against 9,131, 10,183 and 12,962 with 1 ns edges, 0.7 ns edges 9,481, 10,566 and 9,887, and 0.2 ns edges cost more than 0.5 ns at both tt and fast. Run side by side on the same loaded machine, the whole bench with 0.5 ns edges took 982, 1,034 and 896 s against 890, 1,027 and 1,326 s (10% less in all, and the longest run 22% shorter). The codes did not change, the held levels moved by at most 0.4 mV (at slow, 0.4 mV nearer the 1.11222 V that a relative tolerance of 1e-4 gives for row 0), and the wake-up time by at most 7 ns. The clock is still a real edge from 50 ohm. The power bench's macro deck, which takes the frame bench's circuit, has the same clock, and its row power read 86.023 uW. The other benches keep 1 ns edges. In the wake bench, 0.5 ns edges changed the Newton iterations by +3%, 0% and -6% at tt, slow and fast, so it keeps 1 ns.

Integration method checked against a tighter reference
   With trapezoidal integration the whole frame bench took 956, 1,017 and 1,019 s at tt, slow and fast, and in an 8 us slice at fast the rejected steps fell from 404 to 40. The codes did not change, but row 0's held level moved by -0.4, +2.3 and +0.4 mV. Runs to 29 us at slow with a relative tolerance of 1e-4 gave that level as 1.11222 V with Gear and with trapezoidal integration alike (8 uV apart), so at 1e-3 Gear reads 1.1 mV high and trapezoidal integration 3.4 mV (0.7 LSB). At 5e-4, trapezoidal integration took 99 s at tt and 96 s at fast over the 8 us slice, against 85 s and 116 s for Gear at 1e-3, which saves nothing. The frame bench keeps Gear at 1e-3.

Newton and breakpoint options tried
   A node tolerance of 10 uV or a current tolerance of 10 pA left the 8 us slice's 9,771 Newton iterations almost unchanged (9,807 and 9,776), so the 3.3 iterations a time point are not set by those tolerances. A minimum breakpoint spacing of 1.5 ns, meant to merge the two ends of each 1 ns clock edge, left every time point where it was, in the slice and in a three-element deck alike. Loading the matrix took 102 s of a 12 us slice's 122 s, and in a profile of a 3 us slice the PSP model's code and the maths library under it took about two thirds of the time, so the lever is fewer device evaluations.

Clock gate load in the frame bench
   In the frame bench the clock gate drives only d_cosim's input bridge. With the controller's sg13g2_buf_8 clock buffer behind it and 213 fF for the 77 clock pins (the Liberty pin capacitance), the 8 us slice took 146 s at tt and 162 s at fast instead of 85 s and 116 s. With the buffer's 8.6 fF input alone it took 98 s and 105 s. The bench keeps the bridge alone, and the wake bench, which has the kit-cell controller, simulates the clock gate with its real load.

Wake bench steps
   At tt the wake bench takes about 148 time points a clock cycle, some 60 of them in the 1.5 ns after each clock edge while the flip-flops and the counter logic switch, at steps of 10 to 30 ps. A 10 ns maximum step instead of 5 ns gave 2,851 accepted points instead of 2,989 and took no less time. With a truncation tolerance of 20 instead of 7, the run stopped with a timestep too small at every corner, between PD's fall and just after the reset's release (0.386 us at tt, 0.411 us at slow, 0.332 us at fast), as did 50 at slow. At tt it stopped as rst_n rose through mid-rail with CLK high, while the internal latch of the first reset synchroniser flip-flop flipped. Trapezoidal integration stopped at 0.411 us at slow and 0.332 us at fast. ngspice named CLK as the node in trouble each time. The bench keeps Gear at 1e-4 and a truncation tolerance of 7.

Two-core run with the offset row at three corners
   The clean-clone ``.ci/run`` of commit 2a273c3, held to two cores with ``taskset -c 0,1``, took 2,773 s (46.2 minutes) and 83.6 CPU-minutes of user time, with all four configurations at SIGNOFF PASS. The offset row's 90 runs took 11.3 minutes, the frame bench 8.5 minutes at its longest corner and the wake bench 6.9. The two-core run of commit 44a8e95 had taken 69.5 minutes and 124 CPU-minutes with frame and wake runs of 12 to 13 and 10 to 11 minutes a corner. Why the whole-macro benches ran faster here was not isolated, and no 8-core run of this commit was made.

Conversion control
------------------

d_cosim bit order
   The first co-simulation ran with no clock, because d_cosim maps the nets of an instance's vector most significant bit first. The clock net landed on the comparator bit. The controller wrapper in ``benches/ctrl_cosim.spice`` now lists both vectors most significant bit first, and the phase times of a short check deck matched the RTL to the cycle.

Outputs above bit 31 lost in d_cosim
   In the first whole-macro run VALID rose with row 1's select and stayed high for 22 us. The d_cosim shim for Verilator tests each output bit with a 32-bit shift, so bits 32 and 33 of the 34-bit output vector read bits 0 and 1. The wrapper now sends the row select as an index and an enable (23 outputs in all), and the controller's d_cosim subcircuit decodes it with XSPICE gates. A short deck of the logic alone showed VALID pulsing for one cycle at the end of each row.

A second d_cosim library beside the first
   Two builds of the wrapper, each with half of the outputs, crashed ngspice when both were loaded, because the two libraries export the same symbols. The index-and-enable wrapper needs only one.

No clock buffer in the synthesised netlist
   The kit-cell controller took its 77 clock pins straight from the clock gate, which is sized for one cell input. The wake bench stopped with "timestep too small" at the CLK node within 1 us of the first clock edges, at relative tolerances of 1e-4 and 1e-3 and with a 100 fF load on the pin. The synthesis script now marks the flip-flops' clock pins and inserts one sg13g2_buf_8, as a clock tree would, and the wake bench runs through.

Hold repair stopped the flow
   Clock tree synthesis stopped with RSZ-0060 after 103 hold buffers, because the constraint file applied its 0.5 ns clock uncertainty to hold checks too. The uncertainty is now 0.5 ns for setup and 0.05 ns for hold, and the flow routes with no violation.

Liberty cells without directions
   Yosys's check reported every flop output as undriven, because the mapped cells were unknown modules. The synthesis script now reads the Liberty file as a cell library first.

Dark-compensation control
-------------------------

Wake bench stopped at the reset release
   Once the controller carried the row's dark code, the on-cycle accumulator and the two new outputs (92 flip-flops instead of 76), the wake bench at tt stopped with a timestep too small on CLK at 0.387 us, as the reset was released. The deck of commit 44b68db, with the same schematic column and 10 aF on every node, ran through. The bench now puts 100 aF on every node, which an earlier entry found to give the same result as 10 aF, and runs through with no wake error at tt, slow and fast. At tt the reset is released 0.0886 us after PD falls against 0.0856 us at 44b68db, most likely because the larger controller loads the switched rail more, and the VALID glitch reads 0.161 V against 0.163 V (``signoff sim`` wake with the column's layout left out, so the column is its schematic, commit 58dfe94 at all three corners and commit 44b68db at tt).

Power and model benches
-----------------------

Power bench as a plain deck
   The macro part of the power bench is the plain deck ``benches/power_macro.sp``, a copy of the frame bench's circuit that stops at row 0's VALID, and ``fractia.power`` runs after it as its post script. A change to the frame bench's stimulus does not reach the power deck, so you must copy it there by hand. The gate-level testbench dumps only the window that it measures, from 1 ps before row 0's first clock edge to 1 ps before VALID, so that OpenSTA counts the first edge and not the closing one, and OpenSTA reads that VCD itself. At tt the bench gave 86.023 uW (61.665 uW from VDDA, 0.057 uW from VDDD and 24.302 uW for the controller) at commit 6bdeb4a, the same as the command bench at commit 7d99929 (``signoff sim signoff/fractia.toml power --corner tt``, extracted column, sample-and-hold and comparator, the other blocks as schematics). ``make power-record`` now compares the estimate with the kit cells over the wake-up wait only. Its conversion window is no longer run, because that transient had to start from every flip-flop preset to its state in the gate-level run.

Wire-load names read as numbers
   The copy of the kit's Liberty file with conditioned clock-pin groups is now written with liberty-parser. Its writer turns the model names of the area-based wire-load selection into numbers (``0_1k`` becomes ``1.0k``), and OpenSTA then warns that the models are not found. The copy leaves that group out, because the bench names its wire-load model itself. The estimate over row 0 read 24.3020 uW against 24.3016 uW with the earlier copy and the earlier VCD.

Model bench decks
   The model bench's CTIA and sample-and-hold decks are ``benches/model_ctia.sp`` and ``benches/model_sh.sp``, run like the gain and comparator decks. The CTIA deck carries its own copy of the pixel's input device and cascode, so the bench fails when that copy differs from pixel_core. At tt every model parameter was the same as in the run at commit 7d99929, and model_gain read 0.362% (``signoff sim signoff/fractia.toml model --corner tt``, commit 7bc750e, extracted column, sample-and-hold and comparator).

Dark-current compensation
-------------------------

Track edge echoed on dkr
   In the first dark bench run at tt (``signoff sim`` with the schematic column, on the tree that became commit d18f174), dkr fell by 7.3 mV in the DARK = 0 row, against a 1 mV limit. The fall came 20 us into the row, as the track switch closed. The switch's edge kicks the selected pixel's pix by about 0.26 V, and dkr follows pix through Cdk until the loop has settled a few hundred ns later. No charge is lost, and dkr was back within 0.03 mV at the signal sample. The idle figure now takes dkr's extremes from one cycle after the pixel's reset release (0.7 us) to just before the track switch (19.95 us), where pix is a settled virtual ground, plus its level at the signal sample, so an echo that has not returned by the sample still counts.

Residual row with no times
   The residual run stopped with "unknown parameter on .tran", because a ``tran`` command in the control section takes no brace expression, and its measurements then failed because the first run's vectors belong to that run's plot. The deck now computes each stop time with ``let`` and passes it as ``$&stop``, and sets the measurement times again after the second ``tran``. The post script fails on any "failed!" or "Error" line in the log, because a failed ``meas`` keeps its old value.

Reversed path gave no figures
   With the steering pair's gates swapped, the post script stopped on the negative mean step and on the negative residual light, so the planted fault left every dark row unmeasured instead of failing dark_idle. The script now reports a reversed path's figures with their signs and stops only on input it cannot read. On a copy of commit 6455fd3 with the patch applied and the script of commit 41d74ba, run at tt with the schematic column, dark_idle read 1403.5 mV and dark_range -1.016 nA. The same run on a copy of commit 8aa14cd read 1399.6 mV and -1.013 nA.

Idle dkr drained by the deselected selects
   At fast (85 C) the DARK = 0 row's dkr fell by 1.97 mV between the pixel's reset release and the signal sample (commit 1c36db8, schematic column), against a 1 mV limit, while tt and slow read 0.03 and 0.02 mV. A dark deselected pixel's dk sits near VSSA, so each of the 15 off dkr selects (0.3/0.45 um, gate at VSSA) carried about 3.5 pA of off current from dkr, 52 pA in all. The dkr selects are now 1 um long, and the dark ramp's own power-down clamp of dkr goes to the dump node instead of VSSA, so that it sees no drain-source voltage in operation. In a one-row run at fast the drift fell to 0.17 mV, and to 0.35 mV with 1.5 um selects and the old clamp.

Dark bench run time
   The dark bench took 4.6, 10.4 and 4.5 minutes of wall time at tt, slow and fast (commit 8aa14cd, schematic column, two runs side by side on a shared machine), against an aim of about 3 minutes a corner. The five-row run takes about 28,600 time points and the one-row residual run about 16,100. The residual row and the main run's DARK = 16 row each steer the unit on and off 99 times, and every edge through the level shifter costs many short steps, so these two rows take most of the time. Slow needs about the same number of points as tt but more iterations at each. No faster setting was tried.

Dark-compensation layout
------------------------

Each pixel of the drawn column carries its Cdk (3.1 x 3.1 um) over the select tracks and its dkr select (0.3/1 um) at the left edge. The dkr track runs the full height at the far left, so the whole width of the pixel lies between dk or dkr and the x and col nets. The top plate is led out to the left on TopMetal1 and reaches x through a stack and a lane on Metal3 from the reset and feedback-select joint, and a vssa strap on TopMetal1 runs between neighbouring Cdk. The bottom plate is dk, joined to the select by a stack beside it. Fill is blocked over one pitch around every Cdk, and the dummy rows beyond pixels 0 and 15 carry a dummy Cdk with both plates on vssa beside their dummy Cfb.

The dark ramp is drawn as one device row with Metal3 tracks above and below it, like the sample-and-hold. The steering pair stands in one orientation between two dummies held off on vdda, with the on side's cascode right after it, so that ona stays short. The unit source matches the bias unit in another block and has no partner in the ramp. The 0.5 pF capacitor stands beside the row with its bottom plate on vssa, and the dkr track runs under it to a stack past its right edge.

The column's area, capacitances and column_gain come from ``signoff run signoff/column.toml`` on the tree of commit 28368a8. The dark ramp's area and dark_ramp_unit come from ``signoff run signoff/dark_ramp.toml`` on the tree of commit 9df824d, with ``design/dark_ramp.spice`` as of commit a880313. The pixel_spread and gain figures come from ``signoff sim signoff/fractia.toml pixel_spread --corner tt`` and ``signoff sim signoff/fractia.toml gain --corner tt`` on commit fa9d617, whose column layout is the same (extracted column, the other blocks as schematics), and the strap figure from the same pixel_spread command on a copy of fa9d617 with ``tests/faults/col_strap_over_feedback.patch`` applied.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - column area
     - 32.84 x 166.32 um (5463 um2, 4940 um2 before Cdk)
   * - dark ramp area
     - 162.45 x 19.40 um (3152 um2)
   * - Cfb of pixel 0 at tt
     - 24.64 fF MIM plus 1.738 fF wiring
   * - Cdk of pixel 0 at tt
     - 14.91 fF MIM plus 0.472 fF wiring from pix to dk
   * - extracted coupling from dk or dkr to x or col
     - none
   * - column_gain at tt, slow, fast
     - 1.002, 1.003, 1.001
   * - pixel_spread at tt
     - 0.019%
   * - pixel_sigma at tt, seeds 1 to 3
     - 0.29, 0.28, 0.21%
   * - conversion_gain, dark_level, held_droop at tt
     - 0.984, 1.17 mV, -0.46 mV
   * - pixel_spread at tt with the col strap over pixel 6
     - 1.59%
   * - dark_ramp_unit at tt, slow, fast
     - 36.4, 36.4, 36.6 nA

Select coupling on the new lines
   The pix lane now crosses the rst, vcn and select tracks on its way to Cdk, so pix of pixel 0 couples 0.107 fF to rst (0.045 fF before) and 0.275 fF to sel0 (0.082 fF before). The rst part is the same in every row, so the reference sample removes it. dark_level reads 1.17 mV at tt against 0.98 mV before Cdk. The dkr track couples 2.17 fF to sel0, its only neighbour, which would kick dkr by about 12 mV at a sel0 edge on 0.6 pF (a calculation). sel0 changes only at the start and end of row 0, and the first reset of the next row returns dkr to its start level.

First DRC of the dark ramp
   The 0.3 um strips of the small devices left Metal1 islands under 0.09 um2 (M1.d), and the long pMOS put most of their diffusion more than 20 um from a well tie at either end (LU.a). Every narrow strip now has a 0.4 um wide pad, and one well tie runs along the whole pMOS row. Well ties at the ends of the row beside that one then left nBuLay notches (NBL.b), so the row has the long tie alone.

Dump diode stubs beside dkr
   With the dump diode drawn as one 20 um finger, the upper tracks sat above it and every source and drain stub ran 20 um up. The reset switch's dkr and dump stubs ran side by side and dkr had 1.94 fF to dump, which moves at every steering edge. The diode is now four 5 um fingers, which LVS matches as one 20/0.45 um device, and that left 0.74 fF. Once the dkr clamp went to dump instead of vssa, its two stubs ran side by side as well (1.43 fF), so both switches on dkr now take their dump side down to the lower dump track, and dkr has 0.35 fF to dump.

Dark-ramp capacitor over the tracks
   The first layout placed the 0.5 pF capacitor over the device row. Once the row had shrunk, the dkr stack lay inside the bottom plate and extraction found dkr shorted to vssa. The capacitor now stands beside the row.

Held droop at fast after Cdk
   With Cdk on pix in every pixel, held_droop at fast read 1.009 mV on the drawn column, outside the row's 1 mV, against 0.075 mV on the drawn column of commit ac7c61c before Cdk (``signoff sim signoff/fractia.toml gain --corner fast``, tree of commit 1d14aff and of ac7c61c, extracted column). dark_level at fast moved from -1.08 to 1.64 mV, and slow reads 2.90 mV and -0.33 mV. With the column simulated as a schematic (its ``[[cell]]`` entry left out on a copy of each tree), the two trees read 5.74 and 6.66 mV, so the rise of about 0.9 mV comes with Cdk in the schematic and not with the layout's wiring. In the drawn run, dk of pixel 0 sits 0.07 to 0.10 V below VSSA through row 0's conversion, with its dkr select off. With Cdk on x (entry Lit deselected pixels drained dkr) held_droop at fast reads 0.013 mV.

Dark path in the macro
----------------------

The figures of this section come from ``signoff run signoff/fractia.toml`` on commit ad02e7b on 8 cores, with the column, the sample-and-hold, the comparator and the dark ramp extracted, unless an entry names another run.

Lit deselected pixels drained dkr
   With Cdk on pix, first_row read 3.5 to 6.1 mV against 2 mV in the frame bench (commit 74a2f7c), and dkr fell by 12 mV through row 1's integration at tt while it held within 0.3 mV in row 0 (a probe run of the same deck). Pixel 0 stays lit after its row, so its pix runs down toward the junction clamp below VSSA and dk follows it through Cdk. Once dk is a few hundred mV below VSSA, the dkr select of that pixel, whose gate is at VSSA, conducts and recharges dk from dkr, so a scene in other rows moves the line. Cdk now hangs on x, which the feedback select joins to pix while the row is selected, so the injected charge still reaches the virtual ground. On a deselected pixel x follows col through Cfb, and col does not fall far below its reset level, so dk stays above VSSA. After the change first_row reads 0.50 and 0.29 mV at slow and fast, and held_droop at fast 0.013 mV. With Cdk on x the fifteen deselected pixels' dk nodes follow col instead, and in the dark bench, whose lit row swings col by about 0.9 V, they move dkr by 0.72 and 1.41 mV at tt and fast through their off selects, so dark_idle is missed at fast and stands in ``signoff/pending``.

Neighbouring Cdk coupled their x nodes
   With Cdk on x, each Cdk coupled 0.12 fF to the next pixel's, whose x floats and follows col, so that coupling acted as extra feedback capacitance. The end pixels have one such neighbour and the inner ones two, and pixel_spread read 0.44% against 0.1% (``signoff sim signoff/fractia.toml pixel_spread --corner tt``, tree of commit 9bf4665 before the strap). A vssa strap on TopMetal1 now runs between neighbouring Cdk, and a Metal3 shield along the x lane made no difference, so it was not kept. pixel_spread reads 0.061, 0.057 and 0.065% at tt, slow and fast, and conversion_gain rose from 0.974 to 0.983 at tt.

Dark unit's nodes woke slowly
   bias_wake read 2.55 to 2.98 us against 1 us once the dark ramp was drawn (run of commit 74a2f7c). The power-down clamps held src, offa and ona at VSSA, and after wake-up the 37 nA unit took about 2.5 us to charge them and the extracted wiring to about 2.85 V. Their rise pulled vcp through the gates of the two 12.5 um long cascodes. The unit's nodes are now held at VDDA in power-down by two pMOS clamps and a local inverter of pd, and bias_wake reads 0.83, 0.86 and 0.89 us at tt, slow and fast.

Isolated on-cycles carry extra charge
   A single on-cycle between long off-times puts about a third more charge on dkr than the unit's current over one cycle (the DARK = 1 row of the dark bench reads 4.8 mV at VOUT a step against 3.6 mV from dkr's own rise, tt). When the on side's switch opens, ona drains through its cascode into dkr for several microseconds, and the charge that restores ona at the next on-cycle comes mostly from src, which the unit refills during the off-time while it runs into the dump. Runs of consecutive on-cycles show the effect once, so the code-16 pattern, which alternates on and off cycles, compensates about 4% more than its share of code 31, and the residual row at half the range and code 16 reads below V0. The residual at fast read -1.13 code steps against +-1 on commit 74a2f7c. Three changes were tried, each at fast with ``signoff sim signoff/fractia.toml dark --corner fast``: the src track moved away from ona and offa in the ramp's layout (-1.01 steps), the on side's switch and cascode drawn side by side to shorten ona (-1.06), and Cdk moved to x with the shield strap (-1.29 steps at fast and -1.15 at tt, run of commit ad02e7b). A ramp whose unused cascode keeps its source charged, or a dump node that follows dkr, would remove the effect, and neither was built. The row stands in ``signoff/pending``.

Noise bench with the dark unit
   The noise bench now runs with the dark unit steered into dkr, as at code 31. The unit's noise charge over the signal interval reaches the column through Cdk, so the bench takes dkr's voltage noise as a difference across the 20.4 us interval and scales it by the column's step per volt on dkr, which it reads from a noise run's gain with dkr as the input (0.60 at every corner). The unit's node voltages are set with ``.nodeset``, because at fast gmin stepping failed on its long devices at 40 nA, and dkr is held at VSSA, because at its 0.3 V start level the operating point failed at fast. The dark term reads 0.26 to 0.31 mV and the output noise 1.19 to 1.33 mV at slow and fast, 85 C. Cdk's capacitance on the virtual ground raises the other terms by about 6% even with DARK = 0 (1.16 and 1.30 mV at slow and fast without the dark term, against 1.10 and 1.23 mV before Cdk in the clean-clone run of commit 2a273c3).

Dark logic's clock when the code is 0
   The dark registers (the row's code, the accumulator and the two outputs, 16 flip-flops) raise the controller's share of the power row from 24.30 to 28.39 uW at tt with DARK = 0, because their clock pins toggle every cycle (power bench at tt on commit 68c513c, schematic column). A clock gate from the kit's sg13g2_lgcp_1, open while the row's code is not 0 and for each edge that samples DARK or moves dark_reset, brought it to 24.59 uW and passed the logic benches, the reset test and the flow, but the wake bench, which runs the controller as kit cells, stopped with "timestep too small" at slow and fast while the controller's rail rose. The gate is not in the design, so the path costs about 4 uW of controller power when it is off.

Poly contact under GatPoly's nofill datatype
   Once the dkr select was 1 um long, its gate contact lay inside Cdk's fill block, and Magic left the gate unconnected, so LVS found 16 extra nets. The block now starts right of the contact.

Cost of the dark path
   The table gives each block's current, area and share of the active power at tt with DARK = 0. The unit current and the ramp's area come from ``signoff run signoff/dark_ramp.toml`` (extracted ramp), the column's area from ``signoff run signoff/column.toml``, and the power from ``signoff sim signoff/fractia.toml power --corner tt`` on commit 4ec6946 (91.53 uW, of which 63.08 uW from VDDA and 28.39 uW for the controller), against 87.24 uW (62.88 and 24.30 uW) in the clean-clone run of commit 2a273c3 before the path.

   .. list-table::
      :header-rows: 1

      * - Block
        - Current
        - Area
        - Active power at tt
      * - dark ramp (unit, steering, dkr capacitor, reset, clamps)
        - 36.1 nA from VDDA, none in power-down
        - 2963 um2
        - 0.12 uW
      * - Cdk and dkr select in each pixel
        - none
        - column 5463 um2, 4940 um2 before
        - none
      * - two level shifters, dark_on and dark_reset
        - switching only
        - schematic, not drawn
        - included below
      * - controller's dark registers and pattern logic
        - switching only
        - 302 to 461 cells in the flow
        - 4.09 uW
      * - the path in all
        -
        -
        - about 4.3 uW, 4.7% of 91.53 uW
