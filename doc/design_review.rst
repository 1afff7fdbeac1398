Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who read only the specification and the plan. Each finding below is a failing case that they worked through by hand. The plan was changed as the table says, and no limit was eased. A second reading of the plan later found one more case (number 10), which is folded into the power switch.

The first circuit was then read as a design review reads it, with its benches, run times and pending list. Findings 11 to 19 of that reading are in the table below with the rows that now cover them.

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
     - The cause of each slow bench was found and mended without dropping a row, corner or check (design notes, section Run time). Each bench's limit is at least twice its run time, and CI takes 25 to 27 minutes on 8 cores. The whole run still takes 157 to 173 CPU-minutes against 160, and the frame bench's fast corner 22 to 24 minutes against 20, so the aim stays in ``signoff/pending``.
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
