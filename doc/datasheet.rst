Fractia datasheet
=================

Fractia reads out one column of 16 CTIA pixels on IHP SG13G2 and converts each row's held level to an 8-bit code with a single-slope converter. You supply the clock, the ramp, a 1 uA reference and PD, and you read the held analog level on VOUT and the code on CODE. The column, the sample-and-hold and the comparator are drawn, and their figures come from their extracted netlists. The other blocks are schematics. Each figure names the bench that made it.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Min
     - Typ
     - Max
   * - VDDA
     - 3.0 V
     - 3.3 V
     - 3.6 V
   * - VDDD
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - Temperature
     - -40 C
     - 27 C
     - 85 C
   * - CLK
     -
     - 10 MHz
     -
   * - IBIAS, into the pin
     -
     - 1 uA, from a source with at most 1 pF on the pin
     -
   * - VOUT load, besides the macro's own comparator
     -
     -
     - at most 100 fF
   * - RAMP rest level V0, step
     -
     - 0.5 V, 5 mV a cycle
     -

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Description
   * - VDDA, VSSA
     - supply
     - 3.0 to 3.6 V
     - analog supply and ground
   * - VDDD, VSSD
     - supply
     - 1.08 to 1.32 V
     - logic supply and ground
   * - CLK
     - input
     - VDDD
     - conversion clock, may keep running in power-down
   * - PD
     - input
     - VDDD
     - power-down, active high
   * - IBIAS
     - input
     - VDDA
     - 1 uA reference into the pin, taken to VSSA in power-down
   * - RAMP
     - input
     - VDDA
     - single-slope ramp, rests at V0
   * - DARK[4:0]
     - input
     - VDDD
     - dark-compensation code, 0 is off, sampled at the start of each row
   * - pix0 to pix15
     - inout
     - VDDA
     - photodiode nodes
   * - VOUT
     - output
     - VDDA
     - held analog level, VSSA in power-down; drives at most 100 fF; buffer it for a pad or a probe, because a larger load is still settling when the ramp starts
   * - CODE[7:0], ROW[3:0], VALID
     - output
     - VDDD
     - last code, its row and a one-cycle strobe, all 0 in power-down
   * - RAMP_GO
     - output
     - VDDD
     - starts the ramp generator, 0 in power-down

Operation
---------

A row takes 484 cycles of the controller's clock, which is CLK inverted by the clock gate. The controller selects the row and resets its pixel for 6 cycles, lets it integrate for 204 cycles, and the sample-and-hold tracks the column during the last 10. It then samples, resets the pixel again for 6 cycles, releases the reset six cycles before the sample-and-hold releases C1, so that the column has settled when the track switch opens, and deselects the row. The light integrated in those six cycles is subtracted by the reference sample, so the net integration is 198 cycles. VOUT then holds ``V0 + (C1/C2)(vsig - vrst)`` for the 256 conversion cycles, while RAMP_GO is high and your ramp rises from V0 by 5 mV a cycle. The code is the count at which the ramp passed VOUT, after the controller has subtracted the two cycles of its comparator synchroniser. A level that the ramp never reaches gives 255, and one that is already below the ramp at RAMP_GO gives 0. CODE and ROW change, and VALID is high for one cycle, at the end of the row.

.. list-table::
   :header-rows: 1

   * - Phase
     - Cycles
     - sel[r]
     - rst
     - track
     - samp
     - hold
   * - reset
     - 6
     - 1
     - 1
     - 0
     - 1
     - 0
   * - integrate
     - 204
     - 1
     - 0
     - last 10
     - 1
     - 0
   * - sample
     - 2
     - 1
     - 0
     - 1
     - 0
     - 0, then 1
   * - reference
     - 12
     - 1
     - 1 for 6, then 0
     - 1
     - 0
     - 1
   * - release
     - 2
     - 1, then 0
     - 0
     - 0
     - 0
     - 1
   * - convert
     - 256
     - 0
     - 0
     - 0
     - 0
     - 1
   * - latch
     - 2
     - 0
     - 0
     - 0
     - 0
     - 1

Dark-current compensation
-------------------------

A dark or background current at the photodiode integrates like light and takes range from every code. You can remove a share of it with DARK[4:0]. The controller samples DARK at the start of each row and steers a 36 nA copy of the bias unit onto the line dkr for the integer nearest 198 x DARK/32 of the row's cycles, spread evenly from the first reset's release (cycle 6) to the signal sample (cycle 210), and for none in the reference interval. Each on-cycle raises dkr by about 6.3 mV at typical (5.8 to 7.0 mV over the corners), and the selected pixel's 14.9 fF Cdk carries that step into its virtual ground as about 96 aC against the photodiode's charge. dkr returns to its start level (0.27 to 0.57 V over the corners) while the row's first reset holds the pixel, in cycles 0 to 4. With DARK = 0 nothing is injected. In power-down the unit is off and dkr is clamped.

To set the code, measure the dark current with DARK = 0 from a dark frame and take the nearest code from the curve below, or from DARK = 32 x I_dark / I_full, where I_full is the compensation at code 31 times 198/192. The remainder below one code step goes with the usual dark frame. Note that a code with the pixel's own current below the compensated one drives the column below its reset level, and far below it the CTIA leaves its range.

.. image:: records/dark_compensation.png
   :alt: Compensated current against DARK, model lines with the dark bench's transistor points at tt, slow and fast

The figures come from the dark bench (column, sample-and-hold, comparator, bias and dark ramp, the column and the dark ramp extracted, controls through the level shifters with the phase table's on-cycle pattern) in the clean-clone run of commit 120d611. The curve is the model with its charge per on-cycle (95.8 to 96.4 aC over the corners) fitted to the bench's points at codes 0, 1, 16 and 31 (``make dark-record`` on the dark runs of the clean-clone run of commit 120d611). The points lie within 1.3 to 2.2% of the range from the lines. The first code steps are larger than the later ones, because an on-cycle between long off-times carries about a third more charge, so the residual at half the range and code 16 reads -1.15, -0.68 and -1.29 code steps at tt, slow and fast, outside the intended one step at tt and fast (design notes).

Power modes and wake-up
-----------------------

While PD is high, a thick-oxide header switches off the controller's rail, the bias pulls every gate line to its off rail, the level shifters are held in their off state, and thick-oxide pull-downs hold every logic output at 0. Only the PD input stage, the clock gate and the reset hold stay on VDDD. When PD falls, the rail comes up within about 0.2 us, and the reset hold releases the controller only once the rail is above 70 to 85% of VDDD. The controller then waits 48 cycles in the sample-and-hold's unity-feedback state with row 0 selected and its reset closed, so the column has settled at its reset level before row 0 starts.

.. list-table::
   :header-rows: 1

   * - Mode (clean-clone run of commit 120d611)
     - Condition
     - VDDA current
     - VDDD current
     - Source
   * - Active, converting a row
     - tt, 3.3 V, 1.2 V, 27 C
     - 19.1 uA (63.1 uW)
     - 23.7 uA (28.4 uW, of which the controller 28.4 uW)
     - power bench, macro deck with the logic in d_cosim over row 0, and the controller's Liberty power under its gate-level switching activity over the same row
   * - Power-down
     - fast, 3.6 V, 1.32 V, 85 C
     - 6.1 nA
     - 3.9 nA
     - powerdown bench, controller as kit cells, bench reference excluded

After PD falls, VOUT and the column are within 2 mV of their settled levels after 1.73, 1.74 and 1.70 us at tt, slow and fast with 1 pF on IBIAS (frame bench, ``signoff sim`` at each corner on commit e44f87f), against 5 us. In power-down IBIAS is taken to VSSA, so after PD falls the reference charges the pin again, and more capacitance there lengthens wake-up. In power-down every output sits at a defined level. VOUT and the comparator output are held at VSSA, and every logic output at VSSD, within 0.6 mV against a 10 Mohm pull to the opposite rail at every corner (wake bench). When PD rises, the controller's switched rail peaks 13 to 16 mV above VDDD, at most 1.33 V at fast, under the 1.5 V rating of the thin-oxide devices. These levels come from the clean-clone run of commit 120d611.

Missing reference
-----------------

If IBIAS is left open, a reference check holds the sample-and-hold and the comparator in their power-down state and clamps the column to VSSA. VOUT then sits at VSSA and the comparator never turns, so every row reads 255, where a dark row reads 0 or 1 and VOUT sits within a few mV of V0. The check compares two bias unit sinks on vbn with a pull-up of about 0.4 uA that needs no bias, so it trips below about 0.2 uA of reference. It draws that 0.4 uA from VDDA while the macro is active and nothing in power-down. The no_reference bench holds VOUT and the column within 10 mV of VSSA and the comparator's logic output low through a whole row at every corner, and the flag below 100 mV with the reference present.

Figures
-------

The table lists every figure with the bench that made it. The figures come from the clean-clone ``.ci/run`` of commit 5fa348b, held to two cores, with the column, the sample-and-hold, the comparator and the dark ramp extracted and the other blocks as schematics. The run passed: the column, comparator, dark ramp and sample-and-hold configurations ended in SIGNOFF PASS, and the macro's in SIGNOFF OPEN, with the two dark rows and the planted steering fault that ``signoff/pending`` lists. The specification's limits are in the second column.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Measured (tt / slow / fast)
     - Source
   * - Conversion gain, x 1/Cfb, Cfb being the MIM and its extracted wiring from x and pix to col
     - 0.9 to 1.1
     - 0.983 / 0.983 / 0.982
     - gain bench, extracted blocks
   * - Linear swing at slow
     - at least 1.0 V
     - 2.09 V at slow
     - linearity bench, extracted blocks
   * - Offset of the code, referred to VOUT, sigma of 30 samples
     - at most 3 mV
     - 1.74 / 1.44 / 2.03 mV (means 1.5 / 5.1 / -4.5 mV)
     - offset bench, extracted blocks
   * - Output noise at 85 C, dark unit at code 31
     - at most 2.5 mV, stretch 1.5 mV
     - 1.26 / 1.19 / 1.33 mV (1.22 / 1.16 / 1.30 mV without the dark unit's term)
     - noise bench, .noise estimate with kT/C terms, extracted blocks, with the schematic halves of the sample-and-hold for the held level's terms
   * - CTIA phase margin, worst of the two integrating states and reset closed with track open and closed
     - at least 60 deg
     - 87.1 / 87.0 / 87.3 deg
     - ctia_loop bench, extracted column with a schematic selected pixel
   * - Sample-and-hold phase margin
     - at least 60 deg
     - 88.7 / 89.4 / 87.6 deg
     - sh_loop bench, extracted sample-and-hold
   * - Comparator delay, worst of the crossings at 0.505, 0.55 and 1.75 V
     - at most 50 ns
     - 38.2 / 46.8 / 28.5 ns
     - comparator bench, extracted comparator
   * - Level shifter delay, worst supply pair
     - at most 10 ns
     - 2.20 / 2.69 / 1.95 ns
     - level_up bench, schematic
   * - Wake-up, PD falling to VOUT and the column within 2 mV, 1 pF on IBIAS
     - at most 5 us
     - 1.73 / 1.74 / 1.70 us
     - frame bench, logic in d_cosim, extracted blocks
   * - Codes against the injected charge, 60% of full scale
     - at most 5% at tt
     - 1.76% at tt
     - frame bench, extracted blocks
   * - Codes against their held levels
     - at most 2 LSB
     - 0.16 / 0.54 / 0.83 LSB
     - frame bench, extracted blocks
   * - First row against the second
     - at most 2 mV
     - 0.31 / 0.38 / 0.22 mV
     - frame bench, extracted blocks
   * - Active power at tt
     - at most 330 uW
     - 91.5 uW (macro 63.1 uW, controller 28.4 uW)
     - power bench, macro over row 0 with the logic in d_cosim, and the controller's Liberty power under its gate-level activity over row 0
   * - Power-down current at fast, both supplies
     - at most 500 nA
     - 10.0 nA (VDDA 6.1 nA, VDDD 3.9 nA)
     - powerdown bench, controller as kit cells
   * - Model against transistors, conversion gain
     - at most 5%
     - 0.13 / 0.16 / 0.14%
     - model bench, extracted blocks, with the schematic halves of the sample-and-hold for the model's own decks
   * - Column conversion gain, x 1/Cfb
     - 0.97 to 1.01
     - 1.001 / 1.002 / 1.003
     - column_gain bench of ``signoff/column.toml``, extracted column
   * - Held gain of the sample-and-hold alone
     - 0.97 to 1.01
     - 0.985 / 0.986 / 0.984
     - sample_hold_gain bench of ``signoff/sample_hold.toml``, extracted sample-and-hold
   * - Comparator trip behind a 5 mV per 100 ns ramp, worst of 0.505, 0.55 and 1.75 V
     - 0 to 2.5 mV
     - 1.91 / 2.34 / 1.41 mV
     - comparator_trip bench of ``signoff/comparator.toml``, extracted comparator
   * - Dark level, held dark row less V0
     - within 5 mV
     - 0.61 / 2.40 / -1.66 mV
     - gain bench, extracted blocks
   * - Held level's change from RAMP_GO to the last conversion cycle
     - within 1 mV
     - -0.53 / -0.40 / 0.01 mV
     - gain bench, extracted blocks
   * - Spread of the 16 pixels' conversion gain, largest less smallest over the mean
     - at most 0.1%
     - 0.061 / 0.057 / 0.065%
     - pixel_spread bench, extracted column
   * - Sigma of the 16 pixels' conversion gain over the mean, three mismatch samples at tt
     - at most 1.8%
     - 0.29, 0.28, 0.21%
     - pixel_spread bench, extracted column with the kit's MIM and transistor mismatch
   * - VOUT and the column with IBIAS open, against VSSA
     - at most 10 mV
     - under 0.05 mV at every corner
     - no_reference bench, extracted blocks
   * - Power-down levels of VOUT, the comparator and the logic outputs against 10 Mohm pulls
     - at most 10 mV
     - 0.58 mV at worst (fast)
     - wake bench, controller as kit cells
   * - Controller rail at power-down entry
     - at most 1.5 V
     - 1.216 / 1.095 / 1.333 V
     - wake bench, controller as kit cells
   * - Dark compensation at DARK = 31
     - at least 0.70 nA
     - 0.921 / 0.928 / 0.918 nA
     - dark bench, extracted column and dark ramp
   * - Dark code steps, 0 to 1, 1 to 16 and 16 to 31, worst deviation from their mean
     - within 50%
     - 19.6 / 5.3 / 25.8%
     - dark bench
   * - Residual at half the range and code 16, in code steps from V0
     - within 1 step (not met, listed)
     - -1.15 / -0.68 / -1.29
     - dark bench
   * - dkr's movement in a row at DARK = 0
     - under 1 mV (not met at fast, listed)
     - 0.72 / 0.56 / 1.41 mV
     - dark bench
   * - VDDA less the top of dkr at DARK = 31
     - at least 0.6 V
     - 1.66 / 1.31 / 1.98 V
     - dark bench
   * - Dark unit current into dkr
     - 30 to 50 nA
     - 36.1 / 36.1 / 36.2 nA
     - ``signoff/dark_ramp.toml``, extracted dark ramp
   * - Column area
     -
     - 32.8 x 166.3 um, 5463 um2
     - ``signoff/column.toml``, drawn column
   * - Dark ramp area
     -
     - 152.7 x 19.4 um, 2963 um2
     - ``signoff/dark_ramp.toml``, drawn dark ramp
   * - Sample-and-hold area
     -
     - 66.3 x 56.7 um, 3761 um2
     - ``signoff/sample_hold.toml``, drawn sample-and-hold
   * - Comparator area
     -
     - 51.8 x 45.8 um, 2373 um2
     - ``signoff/comparator.toml``, drawn comparator
   * - Model DNL, INL at tt
     -
     - 0.005 LSB, 0.18 LSB
     - model record, ``make records`` at commit 9ca1486, extracted blocks
   * - Model SNR at full well (197,560 electrons)
     -
     - 51.3 dB
     - model record, ``make records`` at commit 9ca1486, extracted blocks

Crossings
---------

Each block's shortest benches were also run once at the crossings of the operating ranges, outside CI (``make crossings``): ss at -40 C with VDDA 3.6 V and VDDD 1.08 V, ff at 85 C with VDDA 3.0 V and VDDD 1.08 V, and each process corner with the resistors, capacitors and HBTs at the opposite end. Every row held there, with the three drawn blocks extracted (``make crossings`` at commit 3d2cdf0). The crossings were not run again after the repairs of the sample-and-hold and the reference check of commit 2a273c3. The crossings record in doc/records lists every figure with the run that made it.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst at a crossing
   * - conversion_gain
     - 0.9 to 1.1
     - 0.969 (ss, -40 C, 3.0 V, passives bcs)
   * - linear_swing
     - at least 1.0 V
     - 2.10 V (ss, -40 C, 3.0 V, passives bcs)
   * - ctia_stability
     - at least 60 deg
     - 85.6 deg (ss, -40 C, 3.0 V, passives bcs)
   * - sh_stability
     - at least 60 deg
     - 87.7 deg (ff, 85 C, 3.0 V)
   * - comparator_delay
     - at most 50 ns
     - 46.6 ns (ss, -40 C, 3.0 V, passives bcs)
   * - level_up_delay
     - at most 10 ns
     - 2.69 ns (ss, -40 C, 3.0 V and 1.08 V)
   * - bias_wake
     - at most 1.0 us
     - 0.77 us (ff, 85 C, 3.6 V, passives wcs)
   * - rail_wake, reset_hold
     - at most 1.0 us
     - 0.16 us, 0.18 us (ss, -40 C, 3.6 V)
   * - dark_level
     - within 5 mV of V0
     - 4.01 mV (ss, -40 C, 3.6 V)

The four drawn blocks are shown below: the column with each pixel's Cfb and Cdk, the dark ramp with its 0.5 pF dkr capacitor beside the device row, the sample-and-hold with C1 and C2 as eight unit capacitors in a common-centroid array inside a ring of dummies, and the comparator with its input pair and loads in common-centroid rows with dummies at both ends.

.. image:: column_layout.png

.. image:: dark_ramp_layout.png

.. image:: sample_hold_layout.png

.. image:: comparator_layout.png

The model's records are plotted below. Both plots come from the model at typical, with parameters from the model bench at tt on the extracted blocks (``make records`` at commit 9ca1486).

.. image:: records/dnl_inl.png

.. image:: records/photon_transfer.png
