# Model and records

The Python model in `fractia/model.py` follows one pixel's charge to the held output and the code. It reads its parameters from short block simulations at one corner, and you use it for records that are too long for transistor runs, such as the full 8-bit DNL and INL and the photon-transfer curve. Every CSV table and plot in this folder comes from the model, not from a transistor run.

## Transfer

The CTIA turns the charge Q on the island into a column step of Q / (Cfb + (Cin + Cfb) / A), where A is the open-loop gain of the pixel amplifier with the column load and Cin is the capacitance on pix apart from Cfb. A is taken along the swing, so the model integrates dQ = (Cfb + (Cin + Cfb) / A(v)) dv from the level after the reset pedestal.

The delta-difference sample-and-hold balances the charge on the amplifier input g in hold:

C2 (VOUT - V0) + Cgd (VOUT - Vtrip) - (C1 + C2 + Cgd + Cg) (g - Vtrip) = C1 (vsig - vrst)

Here Vtrip is the unity-feedback level, Cgd the input device's gate-drain capacitance and Cg the rest of the capacitance on g. The model solves this on the amplifier's own DC transfer, so the gain of 200 at a 0.5 V output and of 530 at 1.8 V (typical) both count. The signal sample integrates for 20.4 us from the first reset's release. Light keeps integrating for the 0.6 us between the second reset and the opening of the track switch, so the reference sample carries 3 % of the signal and the held step is 0.99 of the 20 us charge.

The comparator's delay and offset act together as a lag behind the ramp. The lag is measured at 0.55 V and 1.75 V and taken as linear in between. A code is the count at which the ramp, rising 5 mV a clock from V0 = 0.5 V, passes the held level plus that lag. It is 0 below the ramp's start and 255 when the ramp never passes.

Noise at the held output adds the two frozen resets (kT on Cin + Cfb, carried onto Cfb), the two sample-and-hold samplings and the amplifier and hold terms of the noise bench's .noise run. The records take the last two from a noise run at the same corner and temperature.

## Parameters

The model bench (`python3 -m fractia.model_bench`, bench `model`) takes every parameter from the corner's header and netlist. The typical figures below come from `make records` at commit 9ca1486, with the column, the sample-and-hold and the comparator extracted. The sample-and-hold's decks of the model bench take its two halves, sh_network and sh_amp, from the schematic, because the extracted block is flat:

| Parameter | Source | Typical |
|---|---|---|
| Cfb, C1, C2 | cap_cmim sizes in the netlist, with the corner's cap_carea, and for Cfb the extracted wiring from x to the column | 26.29 fF (24.64 fF of MIM), 200.0 fF, 200.0 fF (four units each) |
| A | DC sweep of the pixel with the loop broken at its gate and 16 deselected pixels on the column | 8691 at 0.7 V above the gate level |
| Cin | divider of Cfb against pix at 100 kHz, same circuit | 38.9 fF |
| Amplifier transfer, Vtrip | DC sweep of sh_amp, and its unity-feedback level | 0.751 V |
| Cg, Cgd | charge balance on g at 1 kHz in hold, and g against the output with both held | 54.5 fF, 1.92 fF |
| Comparator lag | benches/comparator.sp as it stands | 36.4 ns at 0.55 V, 37.9 ns at 1.75 V (extracted comparator) |
| Pedestal | dark level of the transistor gain run less the model's own | -5.1 mV |

The pedestal is the one fitted figure. It holds the switch injection that the model does not compute, and it does not enter the gain.

## Agreement with the transistors

The bench runs benches/gain.sp again at the corner (rows at 20 % and 70 % of full scale), reads the same figures as fractia/gain.py, and compares the model's conversion gain at the same two photocurrents. The specification's limit is 5 %. At typical, in the `make records` run of commit 9ca1486 with the drawn blocks extracted, the model gives 0.98402 of 1/Cfb and the transistors 0.98345, an error of 0.06 %. The sign-off run's model_gain row holds the slow and fast corners (README, Results).

One corner takes about 35 s of CPU, 27 s of which is the transistor gain run.

## Records

Run `make records` to simulate the model and noise benches at typical (27 C) into build/records and write this folder from them. To redraw the plots from the committed parameters without a simulation, run `python3 -m fractia.records --parameters doc/records/model_parameters.json`.

| File | Contents |
|---|---|
| model_parameters.json | the parameters used, with the run they came from in `source` |
| dnl_inl.csv, dnl_inl.png | photocurrent at each code edge, DNL and INL (end-point line) |
| photon_transfer.csv, photon_transfer.png | signal, shot, read and quantization noise and SNR from 1 electron to full well |

At typical the model gives (`make records` at commit 9ca1486, drawn blocks extracted):

| Figure | Value |
|---|---|
| First code that light reaches | 1 (dark level 0.4 mV below V0) |
| Worst DNL | 0.005 LSB |
| Worst INL | 0.18 LSB |
| Read noise | 1.067 mV |
| Full well (1.2 V over Cfb) | 197,560 electrons |
| SNR at full well | 51.3 dB |

The DNL and INL are those of the transfer from light to code, because the ramp itself is ideal in the model. The quantization noise (1.44 mV) is larger than the read noise, and shot noise passes it only above about 60,000 electrons.

## What is not modelled

- Mismatch. The offset row's sigma comes only from the offset bench.
- Switch injection as a function of level. It is lumped into the pedestal.
- Clipping of the pixel past the swing of its DC sweep (1.5 V above the gate level). The last gain of the sweep is kept beyond it.
- Ramp nonlinearity, clock jitter and the droop of the held level during conversion (0.46 mV in 25 us at typical).
- Noise of the comparator and the clock.

## Dark compensation

`make dark-record` runs the dark bench at tt, slow and fast and writes `dark_compensation.csv` and `dark_compensation.png` with `fractia.dark_record`. The model's compensated current of a code is N(code) q / 19.8 us, where N is the integer nearest 198 x code / 32 and q the charge that one on-cycle puts on the virtual ground. q is fitted through the origin to the bench's compensated currents at codes 1, 16 and 31 (95.8, 96.4 and 96.0 aC at fast, slow and tt), and the largest deviation of a transistor point from the fitted line is 1.3 to 2.2% of the range. The files in this folder were made by `fractia.dark_record` from the dark runs of the clean-clone CI run of commit 120d611 (extracted column and dark ramp), so unlike the other records here their points come from transistors and their lines from the model.
