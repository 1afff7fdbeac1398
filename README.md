# Fractia

Fractia is a column read-out macro for a head-mounted brain-imaging sensor on IHP SG13G2. One column holds 16 capacitive-transimpedance-amplifier (CTIA) pixels that share a pMOS load, a delta-difference sample-and-hold and an 8-bit single-slope converter. The analog part runs from VDDA (3.0 to 3.6 V) on thick-oxide devices. The conversion control is SystemVerilog on VDDD (1.08 to 1.32 V) behind a power switch, and a power-down pin (PD) lets the imager sleep between frames.

```
            VDDA domain                                                         VDDD domain
 pix0..15 ->+--------------------------+ col +-------------+ VOUT +------------+ comp +------------+
            | column                   |---->| sample_hold |--+-->| comparator |----->| level_down |--+
            | 16 pixels: input,        |     | DDS, C1, C2 |  |   | two-stage  |      +------------+  |
            | cascode, selects, reset, |     +------^------+  |   +-----^------+                      v
            | Cfb; shared pMOS load    |            |         |         |           +-----------------------+
            +------------^-------------+   RAMP ----+---------(---------+           | controller on its own |
                         |                                    +--> VOUT pin         | switched rail: rows,  |
 IBIAS -> bias (cascode mirrors, PD gated) -> every bias line                       | wake-up wait, count,  |
                                                                                    | latch                 |
   sel[15:0], rst, samp, hold, track <---- level_up x 20 <--------------------------+-----------+-----------+
   pd_hv <-------------------------------- level_up <-- power_switch <-- PD, CLK     CODE[7:0], ROW[3:0],
                                                                                     VALID, RAMP_GO
```

The pixel whose row is selected integrates its photocurrent on its own 25 fF feedback capacitor, so the conversion gain is 1/Cfb (6.5 uV per electron). The feedback select sits on the photodiode side of Cfb, so it carries only photocurrent and never limits the column's swing. The sample-and-hold takes the difference between the end of integration and the level just after a second reset, and holds `VOUT = V0 + (C1/C2)(vsig - vrst)`, where V0 = 0.5 V is the ramp's rest level. The ramp's rest level is also the sample-and-hold reference, so the code's zero follows the ramp and the macro needs no internal voltage reference. The controller counts clock cycles from RAMP_GO until the comparator turns, through a two-flop synchroniser whose latency it subtracts.

## Results

The figures below come from the sign-off run of commit e4bd192 in a clean clone (`.ci/run`, which ran `signoff run` on `signoff/column.toml` and `signoff/fractia.toml`, both ending in SIGNOFF PASS). The column is drawn, and every bench that holds the column simulates Magic's extracted netlist of it. The other blocks are schematics. signoff labels the rows of `signoff/fractia.toml` "met on the schematic", because that configuration is of kind models, but the run folders' netlists hold the extracted column (the gain bench reads 1.652 fF of extracted wiring from x to the column). The specification's rows are in `signoff/fractia.limits.toml`, and the project's own rows are in `signoff/fractia.toml` and `signoff/column.toml`.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| conversion_gain (Cfb = MIM plus extracted wiring, 26.29 fF at tt) | 0.9 to 1.1 of 1/Cfb | 0.970 | 0.971 | 0.969 | gain |
| linear_swing | at least 1.0 V at slow | | 2.10 V | | linearity |
| offset, code path referred to VOUT | at most 3 mV sigma | 1.64 mV (30 samples, mean 6.1 mV) | | | offset |
| noise at 85 C | at most 2.5 mV | 1.17 mV | 1.11 mV | 1.24 mV | noise (.noise estimate with kT/C terms) |
| noise_stretch at 85 C | at most 1.5 mV | 1.17 mV | 1.11 mV | 1.24 mV | noise |
| wake_up | at most 5 us | 0.36 us | 0.38 us | 0.34 us | frame (logic in d_cosim) |
| active_power | at most 330 uW at tt | 82.5 uW | | | power (command) |
| powerdown_current | at most 500 nA at fast | | | 9.5 nA (5.1 nA VDDA, 4.4 nA VDDD) | powerdown (controller as kit cells) |
| function_typical | at most 5% at tt | 2.16% | | | frame |
| function | at most 2 LSB | 0.66 LSB | 0.69 LSB | 0.33 LSB | frame |
| first_row | at most 2 mV | 0.32 mV | 0.23 mV | 0.37 mV | frame |
| ctia_stability | at least 60 deg | 96.2 | 97.0 | 95.4 | ctia_loop (extracted column, schematic selected pixel) |
| sh_stability | at least 60 deg | 88.8 | 89.4 | 87.8 | sh_loop |
| model_gain | at most 5% | 0.44% | 0.43% | 0.42% | model (command) |
| logic_bench, logic_gates, logic_reset | 0 | 0, 0, 0 | | | Verilator bench, the same bench on the kit-cell netlist in Icarus, Icarus reset test |
| flow_violations, setup_slack, hold_slack | 0, at least 0 ns, at least 0 ns | 0, 78.2 ns, 0.14 ns | | | kit's OpenROAD flow, timed at slow and fast with a 5% derate |
| comparator_delay | at most 50 ns | 26.8 ns | 36.1 ns | 16.6 ns | comparator |
| level_up_delay (worst of four supply pairs) | at most 10 ns | 2.20 ns | 2.69 ns | 1.95 ns | level_up |
| level_up_function, level_up_hold | 0 | 0 | 0 | 0 | level_up |
| bias_wake | at most 1.0 us | 0.73 us | 0.74 us | 0.72 us | bias_wake |
| rail_wake, reset_hold | at most 1.0 us | 0.10, 0.11 us | 0.16, 0.18 us | 0.07, 0.08 us | power_switch |
| controller_wake | 0 errors | 0 | 0 | 0 | wake (controller as kit cells) |
| column_gain (`signoff/column.toml`) | 0.97 to 1.01 of 1/Cfb | 0.998 | 0.999 | 0.997 | column_gain |

The drawn column passes the kit's DRC with no error and matches its schematic in LVS. It measures 29.7 x 166.3 um (column.area_um2 = 4940 um2, 662 fF of extracted wiring), and `doc/column_layout.png` shows it. The planted layout fault (the column line cut between pixels 7 and 8) is caught by LVS, and the two circuit and logic faults by ctia_stability and logic_bench.

The rows that the specification takes on the extracted column, beside the same benches on the schematic column:

| Row | Schematic column | Extracted column |
|---|---|---|
| conversion_gain, tt / slow / fast | 0.974 / 0.973 / 0.974 | 0.970 / 0.971 / 0.969 |
| linear_swing at slow | 2.13 V | 2.10 V |
| noise at 85 C, tt / slow / fast | 1.35 / 1.29 / 1.42 mV | 1.17 / 1.11 / 1.24 mV |
| column_gain at tt | 1.002 | 0.998 |

The schematic figures come from a `signoff sim signoff/fractia.toml gain linearity noise --schematic` run of commit db7d737 (the schematic column without wire loads), and the schematic column_gain from a `signoff sim signoff/column.toml column_gain --corner tt --schematic` run, where Cfb is the MIM alone. The extracted column's larger Cfb (1.65 fF of wiring) lowers the held step and the reset noise term, and its 66 fF on the column line narrows the amplifier's noise bandwidth. The power figure is the macro over row 0 with the logic in d_cosim (61.6 uW from VDDA) plus the controller's kit cells alone over 20 cycles of the wake-up wait (20.8 uW). The model's records (DNL, INL and photon transfer at typical) are in `doc/records/` and were not made again on the extracted column.

Parts that are not built yet, and review findings not acted on yet, are listed with their reasons in `signoff/pending`, which CI prints.

Note these limits of the current design:

- The power bench takes the controller's share from the kit's typical Liberty figures under the gate-level switching activity of row 0, not from a transient of its cells. The controller power record in `doc/records/` (`make power-record`, outside CI) compares the estimate with transients of the kit cells over the wake-up wait and 20 cycles of the conversion, where it reads 6% and 13% high.
- A dark row holds within a few millivolts of V0, on either side of it (row dark_level), and a level below the ramp's start gives code 0. The code offset of the offset bench's 30 samples at tt lies between -1.5 and 5.2 mV, so a dark pixel reads code 0 or 1.
- The bench's 10 Mohm beside IBIAS takes about 90 nA at the pin's 0.9 V, so every bias unit runs at 0.88 to 0.95 uA instead of 1 uA (bias_wake bench, unit_n_ua and unit_p_ua at tt, slow and fast).
- In the frame bench every pixel's photodiode is lit throughout, as in a sensor, so a deselected lit pixel's pix node runs below VSSA, clamped by the junctions, until its row's reset. The col strips of the drawn column keep it from coupling into the selected pixel (design notes).
- The frame bench carries no mismatch, so the comparator's random offset (about 2 mV sigma in the code path with the sample-and-hold) reaches real codes but not the function rows.

## Run time

Each bench run is one ngspice thread, so its elapsed time is its CPU time, except the power bench, which runs its two decks side by side. The table gives the runs of the sign-off run of commit e4bd192 in a clean clone on 8 cores, taken from the times of each run's files in `build/signoff/fractia/spec`, because `report.json` gives only the whole check's time. `.ci/run` took 1,641 s (27 minutes) and 173 CPU-minutes in all (user time of the whole run, builds and pytest included). The run of commit 7863152 before it, with the same benches but for the model bench's fix, took 1,516 s and 157 CPU-minutes. Every bench's `minutes` is at least twice its longest run here.

| Bench | Runs | CPU minutes in all | Longest run, minutes |
|---|---|---|---|
| frame | 3 | 62.0 | 24.4 (fast) |
| wake | 3 | 44.7 | 15.1 |
| power | 1 | 15.1 elapsed, about 22 of CPU in two decks | 15.1 |
| flow | 1 | 12.3 (two cores) | 12.3 |
| offset | 30 | 9.4 | 0.4 |
| powerdown | 1 | 7.1 | 7.1 |
| level_up | 12 | 5.8 | 0.6 |
| power_switch, sh_loop, model, gain | 3 each | 4.1, 3.9, 3.8, 3.0 | 1.7 |
| comparator, noise, ctia_loop, bias_wake, linearity, logic benches | 1 to 3 each | under 0.6 each | |
| column (`signoff/column.toml`: DRC, LVS, extraction, column_gain and its fault) | | under 1 | |
| whole run | | 173 | |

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

## Layout of the repository

| Folder | Contents |
|---|---|
| design/ | one SPICE subcircuit a block, and the top level `fractia.spice` |
| layout/ | the KLayout scripts that draw the column, the sample-and-hold and the comparator from the kit's PCells, and the script that pictures them |
| rtl/ | the conversion control, its d_cosim wrapper and its synthesis script |
| benches/ | plain ngspice testbenches, one a figure group |
| fractia/ | measurement scripts and the model, in Python |
| flow/ | the OpenROAD flow configuration and timing script of the control |
| tests/ | pytest tests, logic benches, test cases and planted faults |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | design review, design notes and the datasheet |
