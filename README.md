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

The figures below come from the sign-off run (`signoff run signoff/fractia.toml`) of commit 48fe1b9 in a clean clone, on the schematic, because no block is drawn yet. The exceptions are powerdown_current and controller_wake at slow, noted in their rows. The specification's rows are in `signoff/fractia.limits.toml`, and the project's own rows are in `signoff/fractia.toml`.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| conversion_gain | 0.9 to 1.1 of 1/Cfb | 0.974 | 0.974 | 0.973 | gain |
| linear_swing | at least 1.0 V at slow | | 2.11 V | | linearity |
| offset | at most 3 mV sigma | 0.94 mV (30 samples) | | | offset |
| noise at 85 C | at most 2.5 mV | 1.24 mV | 1.17 mV | 1.33 mV | noise (.noise estimate with kT/C terms) |
| noise_stretch at 85 C | at most 1.5 mV | 1.24 mV | 1.17 mV | 1.33 mV | noise |
| wake_up | at most 5 us | 0.39 us | 0.41 us | 0.37 us | frame (logic in d_cosim); the bench has since added its 10 ns maximum step to the figure, so that it is never early, which moves these by at most 0.01 us |
| active_power | at most 330 uW at tt | 57.2 uW | | | power (command) |
| powerdown_current | at most 500 nA at fast | | | 15.0 nA (10.6 nA VDDA, 4.4 nA VDDD) | powerdown (controller as kit cells), from `signoff sim` after its load cells moved to a supply of their own; the sign-off run gave 35.1 nA with their leakage in VDDD |
| function_typical | at most 5% at tt | 0.76% | | | frame |
| function | at most 2 LSB | 1.24 LSB | 0.11 LSB | 0.88 LSB | frame |
| first_row | at most 2 mV | 0.27 mV | 0.19 mV | 0.36 mV | frame |
| ctia_stability | at least 60 deg | 97.6 | 98.5 | 96.8 | ctia_loop |
| sh_stability | at least 60 deg | 84.0 | 83.4 | 84.4 | sh_loop |
| model_gain | at most 5% | 0.029% | 0.073% | 0.043% | model (command) |
| logic_bench, logic_gates, logic_reset | 0 | 0, 0, 0 | | | Verilator bench, the same bench on the kit-cell netlist in Icarus, Icarus reset test |
| flow_violations, setup_slack, hold_slack | 0, at least 0 ns, at least 0 ns | 0, 78.2 ns, 0.14 ns | | | kit's OpenROAD flow, timed at slow and fast with a 5% derate |
| comparator_delay | at most 50 ns | 34.7 ns | 37.0 ns | 30.5 ns | comparator |
| level_up_delay (worst of four supply pairs) | at most 10 ns | 2.07 ns | 2.54 ns | 1.92 ns | level_up |
| level_up_function, level_up_hold | 0 | 0 | 0 | 0 | level_up |
| bias_wake | at most 1.0 us | 0.73 us | 0.74 us | 0.72 us | bias_wake |
| rail_wake, reset_hold | at most 1.0 us | 0.10, 0.11 us | 0.16, 0.18 us | 0.07, 0.08 us | power_switch |
| controller_wake | 0 errors | 0 | 0 (from `signoff sim` of the shortened bench, reset released 0.15 us after PD with the rail at 97.6% of VDDD) | 0 | wake (controller as kit cells) |

The power figure is the macro over row 0 with the logic in d_cosim (36.3 uW from VDDA, 0.06 uW from VDDD) plus the controller's kit cells alone over the 10 cycles after reset (20.8 uW). The model's records (DNL, INL and photon transfer at typical) are in `doc/records/`.

Parts that are not built yet are listed with their reasons in `signoff/pending`, which CI prints. Every row of the specification that has a bench is met on the schematic.

Note these limits of the first cut:

- Every block is judged as a schematic with estimated wire loads. The drawn column is not built yet.
- The power bench takes the controller's share from its kit cells alone over the 10 cycles after the reset is released, when the controller waits with its counters held, and not over the conversion phase. `make power-record` is meant to run the cells over 64 conversion cycles (about an hour of CPU time, outside CI). Its one run so far stopped with "timestep too small" on the clock input at 9.9 us, long before the conversion phase, so there is no conversion-phase figure yet.
- The comparator's random offset is 6.2 mV sigma (1.2 LSB) at tt over 30 samples, measured once with a trip measurement in a copy of the offset bench. No row covers it, because the offset row holds the sample-and-hold's output.
- The dark level sits 8 to 16 mV (2 to 3 codes) above V0 (offset bench, one run at slow and one at fast, and the 30-sample run at tt). About 11 to 13 mV of it comes from the column, which is still settling after the second reset when the track switch opens. The offset row is a sigma, so the mean does not count against it, but it is in every code.
- The bench's 10 Mohm beside IBIAS takes about 90 nA at the pin's 0.9 V, so every bias unit runs at 0.88 to 0.95 uA instead of 1 uA (bias_wake bench, unit_n_ua and unit_p_ua at tt, slow and fast).
- In the frame bench the photodiode of row 1 is lit during row 0 too, so its pix node runs below VSSA, clamped by the junctions, until row 1's reset.

## Run time

Each bench run is one ngspice thread, so its elapsed time is its CPU time. The table gives the runs of the sign-off run of commit 48fe1b9 on 8 cores, taken from the times of each run's files in `build/signoff/fractia/spec`, because `report.json` gives only the whole check's time (3,304 s for spec, 11 s for faults). That CI run took 55 minutes, past the 30-minute aim. It is set by the frame bench (about 30 minutes a corner) and by the wake bench, whose slow corner did not finish in its 40 minutes there. The wake bench has since been shortened from 2 us to 1.6 us after PD falls, and its limit raised to 60 minutes. Its slow corner then took 33.4 minutes in a `signoff sim` run, so the next CI run should take about 35 to 40 minutes.

| Bench | Runs | CPU minutes in all | Longest run, minutes |
|---|---|---|---|
| frame | 3 | 82.9 | 29.6 |
| wake | 3 | 48.2 for tt and fast, and slow stopped at its 40-minute limit | 24.1 (tt and fast) |
| level_up | 12 | 36.9 | 4.6 |
| power | 1 | 26.3 | 26.3 |
| powerdown | 1 | 8.7 | 8.7 |
| flow | 1 | 6.1 (two cores) | 6.1 |
| offset | 30 | 4.8 | 0.2 |
| model | 3 | 2.1 | 0.7 |
| power_switch, sh_loop, gain | 3 each | 1.9, 1.8, 1.6 | 0.7 |
| comparator, noise, ctia_loop, bias_wake, linearity, logic benches | 1 to 3 each | under 0.5 each | |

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

`make check` installs the packages in `requirements.txt`, builds the control for d_cosim and as kit cells, draws the column into `build/column.gds`, runs pytest, and then runs `signoff run` on each configuration in `signoff/`: `signoff/column.toml` (the drawn column, kind analog, with DRC, LVS, extraction and its own row) and `signoff/fractia.toml` (every row of the specification, with the column simulated as extracted). CI runs the same command through `.ci/run`, which needs PDK_ROOT set and prints `signoff/pending` and each configuration's verdict.

## Layout of the repository

| Folder | Contents |
|---|---|
| design/ | one SPICE subcircuit a block, and the top level `fractia.spice` |
| layout/ | the KLayout script that draws the column from the kit's PCells, and its picture |
| rtl/ | the conversion control, its d_cosim wrapper and its synthesis script |
| benches/ | plain ngspice testbenches, one a figure group |
| fractia/ | measurement scripts and the model, in Python |
| flow/ | the OpenROAD flow configuration and timing script of the control |
| tests/ | pytest tests, logic benches, test cases and planted faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design notes and the datasheet |
