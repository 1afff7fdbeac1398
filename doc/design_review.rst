Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who read only the specification and the plan. Each finding below is a failing case that they worked through by hand. The plan was changed as the table says, and no limit was eased. A second reading of the plan later found one more case (number 10), which is folded into the power switch.

The first circuit was then read as a design review reads it, with its benches, run times and pending list. Findings 11 to 19 of that reading are in the table below with the rows that now cover them.

The macro was read once more with its column, sample-and-hold and comparator drawn and extracted, with the extracted netlists, the layout scripts and their pictures. Findings 20 to 27 of that reading follow.

The plan's dark-current compensation path was reviewed by reading and hand calculation before it was designed. Findings 28, 30, 32, 34 and 35 of that review are acted on in the table, and the other findings of the same review belong to the second column, which is not built.

The last column names the bench, row or logic-bench case that covers each finding. Where that part is not built yet, the row stands in ``signoff/pending`` and the column says so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Power-down at ff, 85 C, 1.32 V with CLK running. About 40 kit flip-flops leak 10 to 24 nA each and a latch clock gate burns 0.1 to 0.3 uA on CLK edges, 0.6 to 1.8 uA in all against 500 nA.
     - critical
     - The controller sits behind a pMOS header that PD opens. Only the PD input stage, a NOR clock gate with PD on the upper pMOS and the reset hold stay on VDDD. Level shifters hold their off state with a thick-oxide device on pd_hv, and logic outputs are held at 0 by thick-oxide pull-downs.
     - powerdown bench at fast, VDDA and VDDD apart (row powerdown_current); power_switch bench; logic_reset row
   * - 2
     - At ss, -40 C, 3.0 V an nMOS switch with its gate at VDDA stops passing near 1.8 V. A feedback select on the column side of Cfb opens the CTIA loop there, and a column-to-C1 nMOS switch clips the 70% point of the gain bench.
     - major
     - The feedback select sits between pix and x, Cfb runs from x to the column, and reset from the column to x. Track and hold switches are CMOS.
     - linearity at slow (row linear_swing); gain at slow; sh_loop with VOUT at 1.8 V; the planted fault feedback_select_on_column
   * - 3
     - The reference sample was taken with reset closed, so the first reset's pedestal (about 27 mV) stayed in every held level, and the typical code error reached about 5.2% against 5%.
     - major
     - Reset is released two cycles before C1 is released, so both samples carry the same pedestal. Cfb rises to about 25 fF to keep the noise near 1.2 mV.
     - frame (row function_typical); offset bench, which prints the mean dark level; noise; the logic bench checks rst falling at cycle 222 and track at 224
   * - 4
     - Latching a binary counter on the asynchronous comparator edge captures a torn count, and a plain two-flop synchroniser adds 2 counts, so the slow corner reaches 3 to 4 LSB against 2 LSB.
     - major
     - Two-flop synchroniser, latch on the synchronised edge, the fixed latency of 2 subtracted in the RTL and in the reference model, comparator delay under 50 ns at slow.
     - logic bench, whose comparator edges sweep 0.03 to 0.97 of the clock period (row logic_bench); frame (row function); comparator bench (row comparator_delay)
   * - 5
     - A pixel at full well plus pedestal put VOUT above the ramp's last step, so the comparator never turned and CODE kept the last row's value. A held level already below the ramp at RAMP_GO gave no edge either.
     - major
     - 255 when no edge arrives by the last cycle, 0 when the comparator has already turned at RAMP_GO. Full swing is 1.2 V at the held output.
     - logic bench cases for a comparator that never turns and one that turned before RAMP_GO; linearity past full swing; the model's DNL and INL record (not built yet, listed in ``signoff/pending``)
   * - 6
     - At ss, -40 C, 3.0 V a pMOS comparator pair with a cascoded tail loses its tail at a 1.775 V input, so the top 30 codes would lose the comparator.
     - major
     - pMOS input pair with its n-well tied to its common source, and a plain wide tail.
     - comparator bench, crossings at 0.55 V and 1.75 V at every corner (row comparator_delay)
   * - 7
     - With the logic's reset state at samp 0 and hold 0, VOUT ran to a rail during the 4.8 us wait, so the wake-up time was about 27 us or meaningless.
     - major
     - The reset and wait state is the unity-feedback state (samp 1, hold 0, track 0), the amplifier input is clamped with VOUT in power-down, and wake_us is the last time VOUT leaves 2 mV of its value at cycle 248.
     - frame (rows wake_up and first_row); the logic bench checks the wait state on every cycle; the wait also holds row 0 in reset, so the column's step at the row's start stays out of the wake-up window (design notes)
   * - 8
     - The level shifter's worst case, ss at -40 C with VDDA 3.6 V and VDDD 1.08 V, lies in no locked corner, and a shifter sized at the slow corner may not flip there.
     - major
     - The level_up bench runs every corner at VDDA 3.0 and 3.6 V and VDDD 1.08 and 1.32 V.
     - level_up bench (row level_up_delay)
   * - 9
     - A power bench with the controller as kit cells over a 484-cycle row takes 20 to 50 minutes on one core.
     - major
     - power is a command bench: one row of the macro with the logic in d_cosim, plus the controller's cells alone over 64 conversion cycles as an upper bound.
     - power bench (row active_power; listed in ``signoff/pending`` until it is built)
   * - 10
     - PD is the only reset source. When PD falls, the header turns on but the switched rail needs about 1 us, so reset is released before the flip-flops have a supply, and they can wake with several sel lines high, the wait skipped, or VALID high with a false code.
     - major
     - The power switch holds an always-on active-low reset that PD asserts and that releases only after the switched rail is up. The controller's own two-flop reset synchroniser then releases it on the clock.
     - power_switch bench (rstn after the rail); the logic bench checks that row 0 starts exactly 50 edges after the release
   * - 11
     - The sign-off run of the first circuit cost about 270 CPU-minutes (frame 83, wake about 90, level_up 37, power 26), so a 2-core CI machine needs well over its 120 minutes. The wake bench spent 24 to 40 minutes on 2.6 us, and frame 30 minutes a corner.
     - critical
     - The cause of each slow bench was found and mended without dropping a row, corner or check (design notes, section Run time). Each bench's limit is at least twice its run time, and CI takes 25 to 27 minutes on 8 cores. Those runs took 157 to 173 CPU-minutes against 160 on 8 cores. Measured on two cores, the clean-clone run of commit 2a273c3 took 46.2 minutes and 83.6 CPU-minutes with its longest run at 8.5 minutes, inside the aims of 80 minutes on two cores and 20 minutes for one run, so the aim is no longer in ``signoff/pending``.
     - the run-time table of the README, taken from the sign-off run; the time that ``.ci/run`` prints
   * - 12
     - The offset row held the dark VOUT before the conversion, so the comparator's random offset (6.2 mV sigma at tt) never reached it, though it sits in every code. The code-referred offset was about 6.3 mV sigma against 3 mV.
     - major
     - The offset bench converts the dark row and prints the ramp level at the comparator's edge less V0. The comparator was resized for offset within its 50 ns delay (design notes, section Sample-and-hold and comparator).
     - offset bench, 30 fixed-seed samples (row offset); comparator bench (row comparator_delay)
   * - 13
     - The power-down bench printed VOUT's level and a count of logic outputs above 0.1 V, but no row held them and VOUT's clamp was judged nowhere, so an output left floating in power-down would have passed.
     - major
     - The wake bench pulls VOUT and the comparator output toward VDDA, and every logic output toward VDDD, through 10 Mohm while PD is high, and reads them before the first wake and after PD rises again. A floating output reads hundreds of millivolts there.
     - wake bench at every corner (rows powerdown_vout, powerdown_comparator, powerdown_logic)
   * - 14
     - The CTIA loop bench tested two integrating states with a feedback factor near 0.4. With reset closed the factor is near 1 and the crossover near 18 MHz, where the margin is 85.7 degrees, about 10 degrees under the printed figure.
     - minor
     - The loop bench adds the reset-closed state with the track switch closed and open, and the row takes the worst of the four states.
     - ctia_loop bench (row ctia_stability), 85.6 to 86.0 degrees at the three corners in the sign-off run of commit 3d2cdf0
   * - 15
     - wake_us watched VOUT, which during the wait is the sample-and-hold's amplifier in unity feedback and blind to the bias lines and the column. It read 0.39 us while the bias lines need about 0.7 us, and a bias line taking 4.5 us would not have moved it.
     - minor
     - The frame bench takes the later of VOUT's and the column's last departure from their 2 mV bands, the column being held at row 0's reset level through the wait, and prints the bias lines' settling within 1 mV beside it. At tt VOUT settles in 0.40 us, the bias lines in 0.49 us and the column in 0.63 us (sign-off run of commit 3d2cdf0).
     - frame bench at every corner (rows wake_up and first_row)
   * - 16
     - Once the column is extracted, the wiring between x and the column adds to the real feedback capacitance, and 1 fF of it is 4% of gain that a row dividing by the drawn MIM alone would not see.
     - major
     - Cfb is taken from the extracted netlist as pixel 0's MIM, by the kit's area and perimeter equation at the corner, plus every extracted capacitor between x and the column.
     - gain bench on the extracted column (row conversion_gain); column_gain bench of the drawn column (row column_gain of ``signoff/column.toml``)
   * - 17
     - The controller's switched rail rose 78 mV above VDDD within 30 ns of PD rising and then floated (tt, with the d_cosim controller as its only load). At fast with VDDD at 1.32 V the real controller might take it past the thin-oxide rating.
     - minor
     - The wake bench raises PD again after the wake-up window, with the controller as kit cells, and prints the rail's peak. It rises 16 to 20 mV above VDDD, to 1.336 V at fast (sign-off run of commit 3d2cdf0), under the 1.5 V rating, so the header is unchanged.
     - wake bench at every corner (row rail_at_pd_entry)
   * - 18
     - The power row's controller share was taken over 20 cycles of the wake-up wait, where the count, latch and row sequencing never toggle.
     - minor
     - The power bench takes the controller's share over the whole of row 0, conversion included, from the kit's Liberty power under the switching activity of the gate-level netlist. A record outside CI (``make power-record``) compares it with transients of the kit cells over the wait and over 20 cycles of the conversion, where the estimate is 6% and 13% above them.
     - power bench at tt (row active_power); controller power record (``make power-record``)
   * - 19
     - The held dark level sat 8 to 16 mV above V0, because the column still settled after the second reset when the track switch opened, and it cost every code 2 to 3 LSB of range.
     - minor
     - Both resets last 6 cycles instead of 10, so the column settles for 6 cycles before the track switch opens, with the net integration unchanged, and the samp switch's dummy is 0.85 um wide, which centres the drawn sample-and-hold's dark level over the corners. The gain bench reads the held level of a dark row less V0.
     - gain bench at every corner (row dark_level, within 5 mV)
   * - 20
     - The gain, frame and model benches took the injected charge over 20 us, while the phase table integrates for 198 cycles net (the signal sample at cycle 210 less the release at cycle 6, less the 6 cycles from the second reset's release to the track switch opening). conversion_gain read about 1% low and the ideal code of function_typical was 1% high. Cfb also left out the 0.086 fF from pix to the column.
     - major
     - The net integration comes from one module that follows the phase table, and a test holds it to the controller's parameters and the gain bench's edges to the table. Cfb counts every extracted capacitor from x or pix to the column (1.737 fF of wiring for pixel 0 instead of 1.652 fF, in the clean-clone run of commit 2a273c3).
     - gain bench (row conversion_gain), frame bench (row function_typical), model bench (row model_gain); tests of the phase table and of the benches' edges
   * - 21
     - The offset row ran its 30 samples at tt only, though the specification states every row at every corner, and the frame's function row carries no mismatch. At slow 0.96 LSB plus three sigma of the 1.41 mV code offset (0.85 LSB) came to 1.81 LSB against 2.
     - major
     - The locked offset row runs at tt, slow and fast. The offset bench closes the track switch 1.4 us after the first release instead of 19.4 us, which gives the same sigma at tt within 0.01 mV, and solves with KLU. The design notes give the function row's mismatch margin at each corner. The bench's cost at three corners is still about 1.7 times its old cost at one, so that aim stays in ``signoff/pending`` with its three attempts.
     - offset bench at every corner (row offset, 30 samples each); design notes, section Sample-and-hold and comparator
   * - 22
     - The held level fell 3.3 mV over the conversion at fast (0.66 LSB) and 1.3 mV at slow, also at -40 C, so well leakage was not its only cause. About 0.95 mV came with the deselect and the rest drifted linearly over the ramp. No row held it.
     - minor
     - The ramp's Metal2 stub beside the floating C1 plate (0.43 fF from ramp to a) lifted a as the ramp rose. The ramp and hold switches now stand at the far end of the nMOS group, the pMOS track switch is 1 um long against its leakage from the deselected column, and the gain and offset benches use a 100 Tohm node shunt, because 1 Tohm drained g. The samp dummy is 0.75 um, which recentres the dark level.
     - gain bench at every corner (new row held_droop, within 1 mV)
   * - 23
     - The comparator rows crossed at 0.55 V and 1.75 V, but every dark code crosses near V0, where the input pair keeps 41 mV of drain-source margin at fast and leaves saturation at 0.45 V. The trip moved by 0.42 mV between 0.55 V and 0.505 V at fast.
     - minor
     - Both comparator benches cross at 0.505 V too, with the ramp from 0.455 V. The trip there reads 1.79, 2.27 and 0.75 mV and the delay 35.8, 45.3 and 15.2 ns at tt, slow and fast on the extracted comparator (clean-clone run of commit 2a273c3), inside both rows. The input stage is not changed, because only the fast corner moves, by 0.08 LSB toward an earlier trip, and wider loads in the drawn common-centroid rows would move the offset and the slow delay.
     - comparator bench (row comparator_delay) and comparator_trip bench of ``signoff/comparator.toml``, each at three crossings
   * - 24
     - No check compared pixels, because the gain and column_gain benches read pixel 0 only. A MIM one grid step wider, a TopMetal2 strap on col over one Cfb and a floating fill tile over one Cfb each passed every check. No fill-blocking layer was drawn, although the kit's TopMetal fill keeps no distance from MIM, and the column's end dummies were bare plates.
     - major
     - The pixel_spread bench lights all 16 pixels of the extracted column in turn, and its row holds the spread of their column steps to 0.1% at every corner, with a second row on the sigma of the 16 steps in three mismatch samples. NoMetFiller and the nofill layers of Activ and GatPoly block fill over every Cfb and its dummies and over the whole C1/C2 array, and the column's end dummies are kit MIMs with both plates on col. A second layout fault straps col on TopMetal2 over pixel 6's Cfb.
     - pixel_spread bench (rows pixel_spread and pixel_sigma), and the fault ``col_strap_over_feedback``, which only that row catches (1.45 to 1.74% against 0.1%, ``signoff sim`` on a patched copy of commit 90e3180)
   * - 25
     - At fast and 3.6 V every off device across VDDA sees 3.6 V and the deselected selects 3.50 to 3.58 V, while the kit's thick-oxide model header gives 3.3 V as the largest drain-source voltage of its measurement data, and signoff does not check voltages across devices.
     - minor
     - ``make stress`` takes every device's largest drain-source and gate-source voltage from the frame and powerdown benches at fast, and the design notes (section Device stress) hold them by class against the rating that the design takes and its source in the kit's documents.
     - the stress record of the design notes, outside CI
   * - 26
     - With IBIAS open every code read 0 as a black image does, VOUT floated (235 mV of creep in a conversion) and the column sat up to 0.63 V below VSSA, so nothing told a missing reference from a dark scene.
     - minor
     - A reference check compares two unit sinks on vbn with a pull-up that needs no bias. Without the reference it holds the sample-and-hold and the comparator in their power-down state and clamps the column to VSSA, so VOUT sits at VSSA and every row reads 255.
     - no_reference bench at every corner (rows no_reference_vout, no_reference_column, no_reference_code and reference_present_flag)
   * - 27
     - power.py was 909 lines, with a VCD reader, a VCD window writer, a Liberty rewriter and decks held as Python strings, and model_bench.py held its CTIA and sample-and-hold decks as strings too.
     - minor
     - The gate-level testbench dumps only the window that it measures and OpenSTA reads that VCD. The Liberty copy is conditioned with liberty-parser, because OpenSTA adds the kit flip-flops' unconditioned clock-pin power at full weight. The macro run is the plain deck ``benches/power_macro.sp``, and the model bench runs ``benches/model_ctia.sp`` and ``benches/model_sh.sp`` as block decks. power.py is 314 lines, and the power figure reads 86.023 uW at tt before and after (``signoff sim`` at tt on commits 7d99929 and 6bdeb4a).
     - power bench at tt (row active_power); model bench (row model_gain), with every model parameter unchanged at the three corners
   * - 28
     - dkr was planned as a floating line with every pixel's Cdk on it. A lit deselected pixel clamped at its junction loaded it with 10 fF and a dark one with 7.7 fF, so a scene in other rows moved the compensation by about 4%, and with DARK = 0 each deselected pixel coupled 0.125 fF into the selected virtual ground, which put first_row at 2.3 to 2.9 mV.
     - critical
     - Each pixel's Cdk reaches dkr through a 0.3/1 um switch on its row select, so only the selected pixel loads the line. Cdk hangs on x rather than pix, because with it on pix a lit deselected pixel took dk below VSSA, opened its switch and drained dkr by 12 mV in the next row (first_row 3.5 to 6.1 mV). On a deselected pixel x follows col, so dk stays above VSSA. A vssa strap on TopMetal1 between neighbouring Cdk keeps every x from its neighbours.
     - first_row in the frame bench (0.50 and 0.29 mV at slow and fast, run of commit ad02e7b); dark bench rows at every corner, of which dark_idle and dark_residual stand in ``signoff/pending``. The crosstalk bench with DARK = 31 belongs to the second column and is not built.
   * - 30
     - The range at DARK = 31 was 0.73 nA only at nominal bias and load. With the bias units at 0.88 to 0.95 uA and dkr at 0.87 pF it was 0.59 to 0.63 nA, under 0.70.
     - major
     - Cdk of 14.9 fF, a unit of 37 nA (1/25 of the bias unit, 0.94 uA with the bench's 10 Mohm beside IBIAS) and 0.54 pF on dkr. The dark bench takes the range with the bench's own reference and a stand-in for a second column's selected Cdk and switch on dkr.
     - dark bench, row dark_range: 0.921 and 0.918 nA at tt and fast (run of commit ad02e7b, extracted column and dark ramp)
   * - 32
     - The plan's CI figure was not recomputed for the added devices, the larger controller and a 32-code step sweep at three corners, about 80 CPU-minutes more.
     - major
     - The dark bench measures four codes (0, 1, 16 and 31) and the residual row, and the model covers every code from those points (``make dark-record``). The frame bench runs with DARK = 0, and the noise bench carries the unit at code 31 in its existing runs.
     - the README's run-time table
   * - 34
     - "DARK of every 32 cycles" over the 204-cycle window gives 198 on-cycles at DARK = 31, "nearest 198 x DARK/32" gives 192, one code step apart.
     - minor
     - One rule: the integer nearest 198 x DARK/32, a half rounded up, spread by an accumulator over cycles 6 to 209, none in the reference interval. The phase table's generator writes the on-cycles of every code, which the logic bench reads as its reference.
     - logic bench (count, cycles and spread of every code, a DARK change inside a row), logic_gates, and the test of the listing against the phase table
   * - 35
     - At DARK = 31 with no light the column falls 3 to 4 mV an on-cycle below its reset level and leaves the CTIA's range, so a step bench with a dark pixel reads no steps.
     - minor
     - The dark bench lights the pixel at 1.2 nA, above the 0.92 nA range, while it measures the steps of codes 0, 1, 16 and 31.
     - dark bench, rows dark_step_positive and dark_step_spread
   * - 36
     - A few pF on IBIAS nearly used up the 5 us wake-up, and a pad on VOUT was still settling when the ramp started.
     - major
     - Datasheet limits IBIAS to 1 pF and VOUT's load to 100 fF.
     - frame bench, row wake_up, with 1 pF on IBIAS
