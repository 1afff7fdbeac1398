# Fractia

Fractia is a column read-out macro for a head-mounted brain-imaging sensor on IHP SG13G2. One column holds 16 capacitive-transimpedance-amplifier (CTIA) pixels that share a pMOS load, a delta-difference sample-and-hold and an 8-bit single-slope converter. The analog part runs from VDDA (3.0 to 3.6 V) on thick-oxide devices. The conversion control is SystemVerilog on VDDD (1.08 to 1.32 V) behind a power switch, and a power-down pin (PD) lets the imager sleep between frames.

```
            VDDA domain                                                         VDDD domain
 pix0..15 ->+--------------------------+ col +-------------+ VOUT +------------+ comp +------------+
            | column                   |---->| sample_hold |--+-->| comparator |----->| level_down |--+
            | 16 pixels: input,        |     | DDS, C1, C2 |  |   | two-stage  |      +------------+  |
            | cascode, selects, reset, |     +------^------+  |   +-----^------+                      v
            | Cfb, Cdk on x with its   |            |         |         |           +-----------------------+
            | dkr select; pMOS load    |   RAMP ----+---------(---------+           | controller on its own |
            +-----^------------^-------+                      +--> VOUT pin         | switched rail: rows,  |
                  | dkr        |                                                    | wake-up wait, count,  |
            +-----+---------+  |                                                    | latch, dark pattern   |
            | dark_ramp     |<-(-- dark_on, dark_reset <-- level_up x 2 <-----------+  <-- DARK[4:0]        |
            | 36 nA unit,   |  |                                                    +-----------+-----------+
            | steering, dkr |  |                                                                |
            +---------------+  |                                                    CODE[7:0], ROW[3:0],
 IBIAS -> bias (cascode mirrors, PD gated) -> every bias line                       VALID, RAMP_GO
        -> bias_check: without IBIAS the chain is held as in PD; col at VSSA in both
   sel[15:0], rst, samp, hold, track <---- level_up x 20 <---- controller
   pd_hv <-------------------------------- level_up <-- power_switch <-- PD, CLK
```

A dark-current compensation path removes a programmed share of the photodiode's dark or background current. DARK[4:0] selects how many clock cycles of each row's integration a 36 nA copy of the bias unit is steered onto the line dkr, and each on-cycle raises dkr by about 6.3 mV at typical, which puts about 96 aC through the selected pixel's Cdk into its virtual ground. Code 31 cancels about 0.92 nA of the 1.52 nA full-scale photocurrent. With DARK = 0 the unit runs into its dump node and dkr holds still.

| Pin | Direction | Domain | Description |
|---|---|---|---|
| VDDA, VSSA | supply | 3.0 to 3.6 V | analog supply and ground |
| VDDD, VSSD | supply | 1.08 to 1.32 V | logic supply and ground |
| CLK | input | VDDD | conversion clock |
| PD | input | VDDD | power-down, active high |
| IBIAS | input | VDDA | 1 uA reference into the pin, at most 1 pF on the pin |
| RAMP | input | VDDA | single-slope ramp, rests at V0 |
| DARK[4:0] | input | VDDD | dark-compensation code, 0 is off, sampled at the start of each row |
| pix0 to pix15 | inout | VDDA | photodiode nodes |
| VOUT | output | VDDA | held analog level, VSSA in power-down; drives at most 100 fF; buffer it for a pad or a probe, because a larger load is still settling when the ramp starts |
| CODE[7:0], ROW[3:0], VALID | output | VDDD | last code, its row and a one-cycle strobe |
| RAMP_GO | output | VDDD | starts the ramp generator |

The pixel whose row is selected integrates its photocurrent on its own 25 fF feedback capacitor, so the conversion gain is 1/Cfb (6.5 uV per electron). The feedback select sits on the photodiode side of Cfb, so it carries only photocurrent and never limits the column's swing. The sample-and-hold takes the difference between the end of integration and the level just after a second reset, and holds `VOUT = V0 + (C1/C2)(vsig - vrst)`, where V0 = 0.5 V is the ramp's rest level. The ramp's rest level is also the sample-and-hold reference, so the code's zero follows the ramp and the macro needs no internal voltage reference. The controller counts clock cycles from RAMP_GO until the comparator turns, through a two-flop synchroniser whose latency it subtracts. If IBIAS is left open, a reference check holds the sample-and-hold and the comparator in their power-down state and clamps the column to VSSA, so VOUT sits at VSSA and every row reads 255, where a dark row reads 0 or 1.

## Results

The figures below come from the clean-clone `.ci/run` of commit 5fa348b, held to two cores, which ran `signoff run` on `signoff/column.toml`, `signoff/comparator.toml`, `signoff/dark_ramp.toml`, `signoff/fractia.toml` and `signoff/sample_hold.toml`. The run passed: four configurations ended in SIGNOFF PASS and `signoff/fractia.toml` in SIGNOFF OPEN, because two rows of the dark path, dark_residual and dark_idle, are missed and signoff cannot credit the planted steering fault while dark_idle fails without it; all three are listed in `signoff/pending`. Each row's worst figure in the run's reports agrees with the tables below. The column, the dark ramp, the sample-and-hold and the comparator are drawn, and every bench that holds one of them simulates Magic's extracted netlist of it. The other blocks are schematics. signoff labels the rows of `signoff/fractia.toml` "met on the schematic", because that configuration is of kind models, but the run folders' netlists hold the extracted blocks (the gain bench reads 1.892 fF of extracted wiring from x and pix to the column). The specification's rows are in `signoff/fractia.limits.toml`, and the project's own rows are in `signoff/fractia.toml` and the drawn blocks' configurations.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| conversion_gain (Cfb = MIM plus extracted wiring from x and pix to col) | 0.9 to 1.1 of 1/Cfb | 0.983 | 0.983 | 0.982 | gain |
| linear_swing | at least 1.0 V at slow | | 2.09 V | | linearity |
| offset, code path referred to VOUT, sigma of 30 samples | at most 3 mV | 1.74 mV (mean 1.5 mV) | 1.44 mV (mean 5.1 mV) | 2.03 mV (mean -4.5 mV) | offset |
| noise at 85 C, dark unit at code 31 | at most 2.5 mV | 1.26 mV | 1.19 mV | 1.33 mV | noise (.noise estimate with kT/C terms) |
| noise_stretch at 85 C | at most 1.5 mV | 1.26 mV | 1.19 mV | 1.33 mV | noise |
| wake_up, PD falling to VOUT and the column within 2 mV, 1 pF on IBIAS | at most 5 us | 1.73 us | 1.74 us | 1.70 us | frame (logic in d_cosim) |
| active_power | at most 330 uW at tt | 91.5 uW | | | power (macro deck, controller from its Liberty figures) |
| powerdown_current | at most 500 nA at fast | | | 10.0 nA (6.1 nA VDDA, 3.9 nA VDDD) | powerdown (controller as kit cells) |
| function_typical | at most 5% at tt | 1.76% | | | frame |
| function | at most 2 LSB | 0.16 LSB | 0.54 LSB | 0.83 LSB | frame |
| first_row | at most 2 mV | 0.31 mV | 0.38 mV | 0.22 mV | frame |
| ctia_stability, worst of four states | at least 60 deg | 87.1 | 87.0 | 87.3 | ctia_loop (extracted column, schematic selected pixel) |
| sh_stability | at least 60 deg | 88.7 | 89.4 | 87.6 | sh_loop |
| model_gain | at most 5% | 0.13% | 0.16% | 0.14% | model (command) |
| logic_bench, logic_gates, logic_reset | 0 | 0, 0, 0 | | | Verilator bench, the same bench on the kit-cell netlist in Icarus, Icarus reset test |
| flow_violations, setup_slack, hold_slack | 0, at least 0 ns, at least 0 ns | 0, 78.2 ns, 0.14 ns | | | kit's OpenROAD flow, timed at slow and fast with a 5% derate |
| comparator_delay, worst of 0.505, 0.55 and 1.75 V | at most 50 ns | 38.2 ns | 46.8 ns | 28.5 ns | comparator |
| level_up_delay (worst of four supply pairs) | at most 10 ns | 2.20 ns | 2.69 ns | 1.95 ns | level_up |
| level_up_function, level_up_hold | 0 | 0 | 0 | 0 | level_up |
| bias_wake, with the dark ramp on vbp and vcp | at most 1.0 us | 0.83 us | 0.86 us | 0.89 us | bias_wake |
| rail_wake, reset_hold | at most 1.0 us | 0.10, 0.11 us | 0.16, 0.18 us | 0.07, 0.08 us | power_switch |
| controller_wake | 0 errors | 0 | 0 | 0 | wake (controller as kit cells) |
| powerdown_vout, powerdown_comparator, powerdown_logic | at most 10 mV | 0.49, 0.49, 0.36 mV | 0.39, 0.39, 0.28 mV | 0.58, 0.58, 0.43 mV | wake, against 10 Mohm pulls to the opposite rail |
| rail_at_pd_entry | at most 1.5 V | 1.216 V | 1.095 V | 1.333 V | wake |
| dark_level | within 5 mV of V0 | 0.61 mV | 2.40 mV | -1.66 mV | gain |
| held_droop, RAMP_GO to the last conversion cycle | within 1 mV | -0.53 mV | -0.40 mV | 0.01 mV | gain |
| pixel_spread, 16 pixels' conversion gain, largest less smallest over the mean | at most 0.1% | 0.061% | 0.057% | 0.065% | pixel_spread (extracted column) |
| pixel_sigma, sigma over the mean in each of three mismatch samples at tt | at most 1.8% | 0.29, 0.28, 0.21% | | | pixel_spread |
| no_reference_vout, no_reference_column, with IBIAS open | at most 10 mV | 0.005, 0.043 mV | 0.004, 0.030 mV | 0.006, 0.045 mV | no_reference |
| no_reference_code, comparator's logic output with IBIAS open | at most 10 mV | 0.0001 mV | 0.000001 mV | 0.006 mV | no_reference |
| reference_present_flag | at most 100 mV | 25.6 mV | 21.7 mV | 30.3 mV | no_reference |
| dark_range, compensated current at DARK = 31 | at least 0.70 nA | 0.921 nA | 0.928 nA | 0.918 nA | dark (extracted column and dark ramp) |
| dark_step_positive, dark_step_spread, steps per code from 0 to 1, 1 to 16 and 16 to 31 | above 0, within 50% of their mean | 20.7 mV, 19.6% | 19.5 mV, 5.3% | 22.5 mV, 25.8% | dark |
| dark_residual, dark current at half the range and code 16 (not met, in `signoff/pending`) | within 1 code step of V0 | -1.15 steps | -0.68 steps | -1.29 steps | dark |
| dark_idle, dkr's movement in a row at DARK = 0 (not met at fast, in `signoff/pending`) | under 1 mV | 0.72 mV | 0.56 mV | 1.41 mV | dark |
| dark_headroom, VDDA less the top of dkr at DARK = 31 | at least 0.6 V | 1.66 V | 1.31 V | 1.98 V | dark |
| column_gain (`signoff/column.toml`) | 0.97 to 1.01 of 1/Cfb | 1.001 | 1.002 | 1.003 | column_gain |
| dark_ramp_unit (`signoff/dark_ramp.toml`), unit current into dkr | 30 to 50 nA | 36.1 nA | 36.1 nA | 36.2 nA | dark_ramp_unit (extracted dark ramp) |
| held_gain (`signoff/sample_hold.toml`) | 0.97 to 1.01 | 0.985 | 0.986 | 0.984 | sample_hold_gain |
| comparator_trip, worst of 0.505, 0.55 and 1.75 V (`signoff/comparator.toml`) | 0 to 2.5 mV | 1.91 mV | 2.34 mV | 1.41 mV | comparator_trip |

The drawn blocks pass the kit's DRC with no error and match their schematics in LVS. The column measures 32.8 x 166.3 um (5463 um2, 766 fF of extracted wiring, 4940 um2 before each pixel gained its Cdk and dkr select), the dark ramp 152.7 x 19.4 um (2963 um2, 119 fF), the sample-and-hold 66.3 x 56.7 um (3761 um2, 114 fF) and the comparator 51.8 x 45.8 um (2373 um2, 125 fF), and `doc/` holds a picture of each. Fill is blocked over every feedback capacitor, every Cdk, the dkr capacitor and the C1/C2 array. The two planted layout faults are caught, the column line cut between pixels 7 and 8 by LVS and a TopMetal2 strap on col over pixel 6's feedback capacitor by pixel_spread. The three circuit faults are caught by ctia_stability, model_gain and dark_idle (the dark ramp's steering pair with its gates swapped), and the logic fault by logic_bench.

The rows that the specification takes on extracted blocks, beside the same benches on the schematics, both on the tree of commit 3d2cdf0, before the repairs of the integration time, the held level's droop and the dark level:

| Row | Schematics | Extracted blocks |
|---|---|---|
| conversion_gain, tt / slow / fast | 0.974 / 0.973 / 0.973 | 0.971 / 0.972 / 0.970 |
| offset at tt, sigma of 30 samples (mean) | 1.35 mV (5.3 mV) | 1.41 mV (1.9 mV) |
| dark_level, tt / slow / fast | 2.70 / 5.37 / 4.09 mV | 0.85 / 3.64 / -2.56 mV |
| comparator_delay, tt / slow / fast | 28.0 / 37.2 / 17.9 ns | 37.9 / 46.6 / 28.3 ns |
| column_gain, tt / slow / fast | 1.002 / 1.003 / 1.001 | 0.998 / 0.999 / 0.997 |
| held_gain, tt / slow / fast | 0.985 / 0.985 / 0.983 | 0.985 / 0.986 / 0.984 |
| comparator_trip, worst, tt / slow / fast | 1.40 / 1.86 / 0.88 mV | 1.90 / 2.33 / 1.41 mV |

The schematic figures come from `signoff sim` runs with `--schematic` on the tree of commit 3d2cdf0 (`signoff/fractia.toml` gain and comparator at the three corners and offset at tt, and each drawn block's own bench in its configuration), where Cfb and the gain's reference are the MIM alone. The extracted figures are those of the sign-off run above. The drawn sample-and-hold moves the dark level up by 1.8 to 3.2 mV, so its samp dummy is sized for the drawn block (0.85 um), and with that size the schematic reads 5.37 mV at slow, outside the row's 5 mV. The layout's wiring on the comparator's internal nodes adds about 10 ns to its delay at every corner (design notes). The power figure is the macro over row 0 with the logic in d_cosim (63.1 uW from VDDA) plus the controller's Liberty power under the gate-level switching activity of row 0 (28.4 uW, of which about 4.1 uW are the dark registers' clock with DARK = 0). The controller power record in `doc/records/` is from before the dark logic (24.3 uW) and was not made again. The model's records (DNL, INL and photon transfer at typical) are in `doc/records/` and were made again on the drawn blocks.

The items that are still missed are listed with their reasons and attempts in `signoff/pending`, which CI prints: the offset bench's cost at three corners, and the dark path's residual at half the range and dkr's stillness at DARK = 0 at fast.

Note these limits of the current design:

- The power bench takes the controller's share from the kit's typical Liberty figures under the gate-level switching activity of row 0, not from a transient of its cells. The controller power record in `doc/records/` (`make power-record`, outside CI) compares the estimate with a transient of the kit cells over the wake-up wait, where it reads 6% high.
- A dark row holds within a few millivolts of V0, on either side of it (row dark_level), and a level below the ramp's start gives code 0. The code offset of the offset bench's 30 samples lies between 0.1 and 6.1 mV at tt, 3.5 and 9.1 mV at slow and -4.5 and 2.6 mV at fast (clean-clone run of commit 2a273c3), so a dark pixel reads code 0 or 1.
- The bench's 10 Mohm beside IBIAS takes about 90 nA at the pin's 0.9 V, so every bias unit runs at 0.88 to 0.95 uA instead of 1 uA (bias_wake bench, unit_n_ua and unit_p_ua at tt, slow and fast).
- In the frame bench every pixel's photodiode is lit throughout, as in a sensor, so a deselected lit pixel's pix node runs below VSSA, clamped by the junctions, until its row's reset. The col strips of the drawn column keep it from coupling into the selected pixel (design notes).
- The frame bench carries no mismatch, so the random offset of the comparator and the sample-and-hold (1.44 to 2.03 mV sigma in the code path, clean-clone run of commit 6255219) reaches real codes but not the function rows. Three sigma of that offset added to the frame's worst code error at the same corner gives 1.21, 1.40 and 2.05 LSB at tt, slow and fast against the function row's 2 LSB, so a three-sigma sample at fast would miss the row. The design notes' margin table holds the run of commit 2a273c3, before the dark path, when the sigma was 1.20 to 1.47 mV; what raised it since is not isolated.
- The frame, wake and power benches keep a 1 Tohm node shunt, because their operating point fails at slow with 100 Tohm. The shunt drains the sample-and-hold's input node and raises their held levels by about 1 mV against the gain and offset benches, which use 100 Tohm.
- The dark path misses two rows of its own, listed in `signoff/pending`. A single on-cycle between long off-times carries about a third more charge than the unit's current over one cycle, so code 16 compensates about 4% more than its share of code 31 and the residual at half the range reads 1.15 and 1.29 code steps below V0 at tt and fast. With DARK = 0, dkr moves 1.41 mV at fast in the dark bench's lit row, because the deselected pixels' dk nodes follow col through their Cdk on x and reach dkr through their off selects (design notes, section Dark path in the macro).
- The dark registers of the controller are clocked every cycle, so the path costs about 4 uW of controller power with DARK = 0. A clock gate that removed it made the wake bench stop at slow and fast and is not in the design.
- The level shifters' latch nodes ring up to 0.44 V past the rails for under 0.5 ns at each input edge, so a thick-oxide device sees up to 4.04 V for that time at fast and 3.6 V. Every device stays within its rating in steady state (design notes, section Device stress).

## Run time

Each bench run is one ngspice thread, so its elapsed time is close to its CPU time on an idle core. The table gives the runs of the clean-clone `.ci/run` of commit 5fa348b held to two cores (`taskset -c 0,1`, so that signoff runs two jobs), taken from the times of each run's files in `build/signoff/fractia/spec` and `build/signoff/fractia/faults`, because `report.json` gives only the whole check's time. The run passed, and it took 10,981 s (183.0 minutes) and 294.2 CPU-minutes of user time, builds and pytest included: over the CI's 120 minutes and the aim of 100 minutes on two cores (MISSED). The macro's specification rows took 122.1 minutes and its fault runs 58.7. The machine of this run was slower than that of the clean-clone run of commit 6255219 (136.8 minutes, 221.2 CPU-minutes), from which this commit differs by one substrate tie in the comparator's layout: the wake bench took 47.6 minutes against 36.7, and the dark bench 56.4 against 39.3. The clean-clone run of commit 2a273c3 before the dark path took 46.2 minutes and 83.6 CPU-minutes, so the dark path's cost is far over its allowance of 10 minutes, most of it the dark bench and the planted steering fault's copy of it. Two runs were over the aim of 20 minutes for any one run: the dark bench at slow (33.5 minutes) and the planted fault's copy of it at slow (46.8 minutes by its files' times, more than the dark bench's `minutes` of 40; signoff, which counts a run's CPU time against it, passed the run). The dark bench's rows of codes 16 and its residual row steer the unit on and off 99 times each, and each edge through the level shifter costs many short time steps. The dark bench's `minutes` of 40 is less than twice its 33.5-minute run; those of the frame (60), wake (40), power (45) and flow (25) benches are more than twice theirs. No 8-core run of this commit was timed as a whole.

| Bench | Runs | Minutes in all | Longest run, minutes |
|---|---|---|---|
| dark | 3 | 56.4 | 33.5 |
| wake | 3 | 47.6 | 16.7 |
| frame | 3 | 42.1 | 14.7 |
| offset | 90 | 20.0 | 0.3 |
| fault runs (dark with the steering fault applied, by each run's log) | 3 | 69.3 | 46.8 |
| fault runs (model, ctia_loop, logic and pixel_spread with a patch applied) | 10 | 19.1 | 6.7 |
| flow, power, model, level_up, powerdown, gain | 1, 1, 3, 12, 1, 3 | 10.9 (two threads), 9.0, 6.4, 5.6, 5.8, 6.4 | 10.9, 9.0, 3.5, 0.7, 5.8, 3.6 |
| sh_loop, power_switch, pixel_spread, comparator | 3, 3, 6, 3 | 3.3, 2.4, 2.3, 1.7 | 1.4, 0.9, 0.4, 0.7 |
| no_reference, ctia_loop, noise, linearity, bias_wake, logic benches | 1 to 3 each | 1.4 or less each | |
| whole `.ci/run` (CPU, user time) | | 294.2 | |

## Running it

You need the tools of the `chip` machine on the PATH (ngspice 45, Verilator, Yosys with read_slang, Icarus Verilog, OpenROAD with the flow in `$FLOW_HOME`, Magic and Netgen for signoff's LVS), a Python with the klayout module in `$PYTHON_EXE` (or python3), the IHP SG13G2 kit under `$PDK_ROOT`, and the project's sign-off tool, `signoff`. Only a sign-off run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

Run the main job, the whole macro waking from power-down and converting rows 0 and 1 at the typical corner, which prints both rows' held levels and codes:

```
make frame
```

Run the tests (Python packages, unit tests, then every sign-off check):

```
make check
```

`make check` installs the packages in `requirements.txt`, builds the control for d_cosim and as kit cells, draws the column, the sample-and-hold and the comparator into `build/`, runs pytest, and then runs `signoff run` on each configuration in `signoff/`: `signoff/column.toml`, `signoff/sample_hold.toml` and `signoff/comparator.toml` (the drawn blocks, kind analog, each with DRC, LVS, extraction and a row of its own) and `signoff/fractia.toml` (every row of the specification, with the three drawn blocks simulated as extracted). CI runs the same command through `.ci/run`, which needs PDK_ROOT set and prints `signoff/pending` and each configuration's verdict.

The records that take too long for CI are make targets, run by hand, whose results go into `doc/records/` and the design notes:

| Target | What it makes | Cost |
|---|---|---|
| `make records` | the model's DNL, INL and photon-transfer records at typical | a few minutes |
| `make crossings` | each block's shortest benches at the crossings of the ranges | about 20 minutes on 4 cores |
| `make power-record` | the controller's power estimate against a transient of its kit cells | about 10 minutes |
| `make stress` | every device's largest drain-source and gate-source voltage at fast | about 35 minutes on 2 cores |
| `make offset-full-length` | the offset bench with the full 20 us integration at tt, against which the short bench was checked | about 10 minutes on 2 cores |

## Layout of the repository

| Folder | Contents |
|---|---|
| design/ | one SPICE subcircuit a block, and the top level `fractia.spice` |
| layout/ | the KLayout scripts that draw the column, the sample-and-hold and the comparator from the kit's PCells, their shared kit access, and the script that pictures them |
| rtl/ | the conversion control, its d_cosim wrapper and its synthesis script |
| benches/ | plain ngspice testbenches, one a figure group |
| fractia/ | measurement scripts and the model, in Python |
| flow/ | the OpenROAD flow configuration and timing script of the control |
| tests/ | pytest tests, logic benches, test cases and planted faults |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | design review, design notes and the datasheet |
