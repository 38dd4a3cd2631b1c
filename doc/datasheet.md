# Khafil datasheet

Khafil is a fully differential second-order low-pass filter for the IHP SG13G2 1.2 V core. It sets a 2 MHz Butterworth corner with unity gain in front of a monitor ADC, and it passes a 0.8 Vppd differential signal at 0.54 V common mode with THD below -80 dB at 400 kHz over process, supply and temperature. A 4-bit code on four static pins trims the corner, so that the best code puts it within 2% of 2 MHz at every corner, and khafil_lpf_cal finds that code on chip.

The filter is an active-RC Tow-Thomas biquad with two OTAs. Each OTA is a two-stage amplifier with a split Miller capacitor: a resistor Rx runs from the junction of its halves to a shared centre, and a nulling resistor Rz sits in series with each output-side half. In the closed filter the OTA's unloaded gain (its output drive over its inputs' difference, with a series source at the output) is flat near 54.5 dB up to 1 MHz and falls at about -37 dB/decade from 2 to 5 MHz, -29 dB/decade across 1 to 10 MHz (doc/ota_gain.png). At 2 MHz it gives 45.3 to 53.8 dB over the corners, 10.1 to 12.4 dB more than a Miller-compensated OTA with the same devices, currents and margin (miller bench). The filter's network loads the output, so the gain that the loop sees at 2 MHz is several dB lower. Each OTA has its own continuous-time CMFB, and a cascoded mirror tree hands each core 10 uA from the 10 uA at ibias. Resistors are the kit's rppd, the CMFB sense resistors rhigh and every capacitor cap_cmim.

Every figure below comes from ngspice on the kit's models. The tables of characteristics, trim and model come from the run at commit 586388f, with the core (one OTA and its CMFB) simulated from its extracted layout and the other leaves from their schematics with estimated wire loads. Every leaf is drawn now, and the calibration's figures come from the run at commit f425717 on the extracted leaves (Corner calibration, Layout).

## Features

- 2 MHz second-order Butterworth low-pass, unity passband gain
- f-3dB within 1.9 to 2.1 MHz at every corner with the best of 16 trim codes
- on-chip corner calibration (khafil_lpf_cal) in 4.3 us from a 25 MHz clock, f-3dB within -0.43 to +3.75% at the corners, ss_cold's +3.75% being the open comparator fault (Open items), and within -3.98 to +3.87% over R·C 0.78 to 1.25 of nominal (model, every term at its worst)
- THD of -80.6 dB or better at 0.8 Vppd and 400 kHz, -89.0 dB at typical
- 118.2 uVrms of output noise from 1 kHz to 4 MHz at typical, for 67.5 dB of dynamic range (model)
- 1.72 mW from 1.2 V, bias included
- unloaded OTA gain of at least 45.3 dB at 2 MHz at every corner
- 1.08 to 1.32 V supply, -40 to 105 C
- core drawn in 36,840 um², DRC and LVS clean under the kit's decks

## Block diagram

One half is drawn. The other half is its mirror image, with p and n exchanged.

```
                 +----- RQ -----+               +----- C2 -----+
                 +----- C1 -----+               |  (trim)      |
                 |   (trim)     |               |              |
 inp --- Rin --- vg1n --[core1]-- o1p --- R2 --- vg2n --[core2]-- outp
                 |                              |
 outn --- R3 ----+                              |
 vdd --- Rlift1 -+             vdd --- Rlift2 --+

 vcm   -> the CMFB in each core          ibias -> khafil_bias -> both cores
 trim3..trim0 -> the four khafil_trim arrays
```

R3 takes the opposite output, which closes the outer loop with negative feedback. Rlift1 and Rlift2 lift the virtual grounds to about 0.62 V at 1.2 V, so that the NMOS input pairs keep their tail headroom when slow and hot. The top-level subcircuit is khafil_lpf in spice/khafil_lpf.sp.

## Pins

| pin | direction | description |
|---|---|---|
| inp, inn | input | differential input, 0.8 Vppd full scale at 0.54 V common mode. Each pin sources 5.08 uA DC into the driving stage. |
| outp, outn | output | differential output at 0.54 V common mode |
| vcm | input | 0.54 V common-mode reference. The IP pushes 1.47 uA DC into it, which its buffer must sink. |
| ibias | input | 10 uA ±10% sunk into the IP |
| trim3..trim0 | input | static trim code, 1.2 V CMOS levels, 0111 nominal |
| vdd | supply | 1.08 to 1.32 V |
| vss | supply | ground |

Each input pin sources the share of the lift current (from vdd through Rlift1) that leaves the first virtual ground through Rin. The vcm current comes from the CMFB's replica dividers, which run from vdd. Both are the operating point at tt of the ac bench (vcm_current_ua, inp_current_ua and inn_current_ua), on the extracted core in `make sim` on a fresh clone at commit 0642ae0.

## Operating conditions

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.08 | 1.2 | 1.32 | V |
| temperature | -40 | 27 | 105 | C |
| input common mode | | 0.54 | | V |
| source impedance per side | | 200 | | Ohm |
| vcm source impedance | | | 1 | kOhm |
| bias current into ibias | 9 | 10 | 11 | uA |
| load per side (ADC input) | | 100 Ohm and 2 pF | | |

The trim code must be static. The corners of the figures are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 105 C) and ff_cold (1.32 V, -40 C), with rppd, rhigh and cap_cmim at their slow (wcs) corners with the slow transistors and at their fast (bcs) corners with the fast ones.

## Electrical characteristics

The figures come from the signoff run of `bash .ci/run` on a clean clone at commit 586388f, with the core extracted, which ended in SIGNOFF PASS. Min and max are taken over the four corners, or over the samples or runs that the conditions name, and typ is the value at tt. The table is written from that run's spec/values.csv by doc/characteristics.py.

| parameter | conditions | min | typ | max | unit |
|---|---|---|---|---|---|
| f-3dB, code 7 | tt | 1.9993 | 1.9993 | 1.9993 | MHz |
| f-3dB, best trim code | every corner | 1.9603 | 1.9997 | 2.0197 | MHz |
| passband gain at 1 kHz | code 7 | -0.163 | -0.157 | -0.145 | dB |
| THD, 0.8 Vppd at 400 kHz | code 7 | -93.1 | -89.0 | -80.6 | dB |
| THD, 30 mismatch samples | tt, code 7 | -89.0 | -88.9 | -88.8 | dB |
| output swing of the THD bench | 0.84 Vppd in | 0.819 | 0.822 | 0.823 | Vppd |
| output noise, 1 kHz to 4 MHz | tt, code 7 | 118.2 | 118.2 | 118.2 | uVrms |
| output offset, mean and 3 sigma | tt, 30 samples | -10.70 |  | 9.18 | mV |
| output common mode less vcm | vcm through 1 kOhm | -3.02 | 0.05 | 4.13 | mV |
| output common mode less vcm, mismatch | tt, 30 samples | -3.81 | 0.77 | 4.69 | mV |
| output common mode less vcm after start-up | 6 us after a 1 us ramp | -2.78 | 0.39 | 4.55 | mV |
| output common mode less vcm after start-up | vdd over 100 us, ibias 20 us later, codes 0 and 15 | -3.02 | 0.05 | 4.13 | mV |
| supply power, bias current included | tt, 1.2 V, 27 C | 1.718 | 1.718 | 1.718 | mW |
| supply power, bias current included | tt, 11 uA at ibias | 1.878 | 1.878 | 1.878 | mW |
| current into core 1's tail diode | 10 uA at ibias | 9.955 | 10.006 | 10.032 | uA |
| current into core 2's sink diode | 10 uA at ibias | 9.953 | 10.005 | 10.032 | uA |
| OTA gain at 2 MHz, by injection | codes 0 and 15, each OTA | 45.3 | 49.8 | 53.8 | dB |
| differential loop phase margin | codes 0 and 15, each OTA | 51.2 | 68.0 | 81.2 | deg |
| CMFB loop phase margin | codes 0 and 15, each OTA | 53.0 | 63.1 | 72.8 | deg |
| least damping of the closed-loop poles up to 500 MHz, differential | codes 0 and 15, each OTA | 0.557 | 0.632 | 0.740 |  |
| least damping of the closed-loop poles up to 500 MHz, common mode | codes 0 and 15, each OTA | 0.671 | 0.838 | 0.958 |  |
| model against transistors, f-3dB | codes 0, 2, 3, 7 and 15 | 0.128 | 0.197 | 0.316 | % |
| f-3dB, calibrated code | khafil_lpf_cal, every corner | 1.9926 | 2.0021 | 2.0486 | MHz |
| f-3dB, calibrated code, 8 mismatch samples | khafil_lpf_cal, tt | 1.9950 | 1.9996 | 2.0031 | MHz |
| worst calibrated f-3dB error over R·C 0.78 to 1.25 | model, every term at its worst | -3.67 | 3.05 | 3.72 | % |
| output within 1 mV after cal_en rises | from trim 0000, three tones | 0.104 | 0.257 | 0.287 | us |
| calibration comparator offset, mean and 3 sigma | tt, 30 samples | 0.34 |  | 1.45 | mV |
| replica current after cal_done | every corner | 0.0000 | 0.0001 | 0.0019 | uA |

The offset rows give the mean less and plus three sigma of 30 mismatch samples, with the trim untouched, since the trim does not act on offset. The output common mode over mismatch gives the extremes of the 30 samples. The OTA gain and the loop margins are taken by current and voltage injection inside the closed filter at codes 0 and 15, never by cutting a loop.

## The model

The Python package khafil_model is a model of the filter: the Tow-Thomas equations around each OTA's measured gain A(jω), with the negative conductance of the finite gain at each virtual ground, each trim array's capacitance per code with its switch resistance and plate capacitance, the resistors at the corner, the noise of every resistor and of each OTA, and each OTA's third-order term at 400 kHz. The model bench fits it at each corner from runs of its blocks, each cut from the filter's netlist (benches/model), and holds its f-3dB against the transistor filter's at codes 0, 2, 3, 7 and 15. The model then runs the records that are too long for transistors. To use it, put the root of a clone of the project on PYTHONPATH and read the model.json that a model bench run leaves in its folder with khafil_model.from_description. The model's response, output noise and HD3 are then available at any frequency and code.

| corner | f-3dB error, codes 0, 2, 3, 7 and 15 (%) | noise (uVrms) | HD3, model (dB) | THD, transistors (dB) | dynamic range (dB) | SNDR at full scale (dB) |
|---|---|---|---|---|---|---|
| tt | +0.197, +0.166, +0.154, +0.104, +0.067 | 118.8 | -89.6 | -89.0 | 67.5 | 67.6 |
| ss_cold | +0.128, +0.093, +0.088, +0.062, +0.046 | 98.5 | -87.3 | -86.2 | 69.2 | 69.2 |
| ss_hot | +0.142, +0.119, +0.110, +0.071, +0.049 | 137.7 | -81.6 | -80.6 | 66.3 | 66.2 |
| ff_cold | +0.316, +0.250, +0.223, +0.163, +0.102 | 102.1 | -93.6 | -93.1 | 68.8 | 68.9 |

The model's figures come from the model bench in the CI run at commit 586388f, and the transistors' THD from its thd bench. The row model_f3db allows ±3%. Every error is positive, and at each corner the largest is at code 0. The cause of that lean has not been traced. The transistors' noise at tt is 118.2 uVrms.

The dynamic range is a 0.8 Vppd sine against the output noise from 1 kHz to 4 MHz. The SNDR comes from a coherent record of 2^16 points at 16.384 MHz with the model's noise drawn from a fixed seed. The model gives HD3 alone, and the transistors give THD over nine harmonics.

## Trim

Each integrating capacitor is a khafil_trim: a fixed capacitor of 3.76 pF plus binary units of 0.156, 0.312, 0.624 and 1.248 pF, each switched at the virtual ground by a PMOS. Code 7 gives 4.85 pF and code 15 6.10 pF (trim runs of the model bench at tt), so codes 1 to 14 span the corners' R·C of about 0.80 to 1.23 of nominal with a spare code at each end. A step moves f-3dB by 4.5% near code 0 and 2.7% near code 15. The best code at each corner is the one whose f-3dB lies nearest 2 MHz, and it can leave up to half a step of error.

| corner | best code | f-3dB | the code on the other side of 2 MHz |
|---|---|---|---|
| tt | 7 | 1.9997 MHz (-0.02%) | 2.0699 MHz at code 6 |
| ss_cold | 2 | 1.9903 MHz (-0.49%) | 2.0761 MHz at code 1 |
| ss_hot | 2 | 1.9603 MHz (-1.99%) | 2.0457 MHz at code 1 |
| ff_cold | 14 | 2.0197 MHz (+0.98%) | 1.9664 MHz at code 15 |

The figures come from the trim bench in the CI run at commit 586388f (`bash .ci/run` on a clean clone).

rppd moves about 2.5% between -40 and 105 C, so f-3dB drifts at a fixed code once the calibration has set it. At the typical process and 1.2 V, code 7 gives 2.0124 MHz at -40 C and 1.9754 MHz at 105 C, -1.84% (`make drift`, the trim bench at -40 and 105 C, at commit fd003b7, the circuit of commit 586388f), and the drift runs from -1.18% at code 0 to -2.17% at code 15 over the range. A calibrated code should therefore be found again after the die's temperature has moved by 50 K, which moves f-3dB by at most 0.75%.

## Corner calibration

khafil_lpf_cal is the filter with its calibration: khafil_lpf, the RC replica khafil_cal and the search logic khafil_cal_ctrl. The replica charges a copy of the trim array through eight of the network's rppd units (127 kOhm) from vdd. A comparator compares the charged node with a tap of 37 of 57 rppd units of a divider exactly 16 cycles of the 25 MHz clock (640 ns) after the discharge ends. The tap sits at 0.643 of vdd at the strobe at tt (0.642 to 0.644 over the corners), a little below 37/57 because of the header's drop, so the node reaches it after about 1.03 time constants. R and C are the filter's own devices and unit sizes, and the comparison is ratiometric, so the decision tracks the filter's R·C over process and temperature.

The replica has the trim array's units and a half-step unit of 0.078 pF below them, so its code has five bits and each replica code moves 8·R·C by about 10 ns. At tt, 8·R·C runs from 491.3 ns at replica code 0 through 629.2 ns at code 14 to 795.6 ns at code 31 on the drawn replica (replica run of the model bench in the CI run at commit f425717). The search sets one replica bit a trial, most significant first, and keeps a bit when the node has crossed the tap. A table in the logic then maps the replica's code to the filter's. The table below gives both, with 8·R·C at tt from the replica run.

| replica code | 8·R·C at tt | filter code | replica code | 8·R·C at tt | filter code |
|---|---|---|---|---|---|
| 0 | 491.3 ns | 1 | 16 | 649.4 ns | 8 |
| 1 | 500.8 ns | 1 | 17 | 658.9 ns | 9 |
| 2 | 511.3 ns | 2 | 18 | 669.4 ns | 9 |
| 3 | 520.6 ns | 2 | 19 | 678.6 ns | 10 |
| 4 | 531.0 ns | 3 | 20 | 689.0 ns | 10 |
| 5 | 540.6 ns | 3 | 21 | 698.5 ns | 11 |
| 6 | 550.4 ns | 4 | 22 | 708.4 ns | 11 |
| 7 | 559.7 ns | 4 | 23 | 717.6 ns | 12 |
| 8 | 570.6 ns | 5 | 24 | 728.0 ns | 12 |
| 9 | 580.1 ns | 5 | 25 | 737.5 ns | 13 |
| 10 | 590.5 ns | 6 | 26 | 747.9 ns | 13 |
| 11 | 599.7 ns | 6 | 27 | 757.1 ns | 14 |
| 12 | 609.9 ns | 7 | 28 | 767.1 ns | 14 |
| 13 | 619.4 ns | 7 | 29 | 776.6 ns | 15 |
| 14 | 629.2 ns | 7 | 30 | 786.4 ns | 15 |
| 15 | 638.4 ns | 8 | 31 | 795.6 ns | 15 |

The table was chosen from the model bench's sweeps at the four corners so that each rounding boundary falls where the filter's own f-3dB, the OTA's finite gain included, crosses 2 MHz, and the worst calibrated error over the whole R·C range is least. The search never chooses code 0, which stays for the trim pins, and code 15 takes the replica codes above 28, which only a die with a shorter R·C than the fast corner reaches.

| pin | direction | description |
|---|---|---|
| cal_en | input | high: the arrays take the calibrated code; low: trim3..trim0 drive them |
| cal_start | input | a rising edge starts a calibration. It passes a two-flop synchroniser, so a pulse shorter than two clock cycles can be lost. An edge during a calibration is ignored. |
| clk | input | 25 MHz reference clock within ±100 ppm, needed only during a calibration |
| rst_n | input | active-low asynchronous reset; the calibrated code is 7 after it |
| cal_done | output | high from the end of a calibration until the next starts or a reset |

The other pins are those of the filter (Pins). The replica's enable rises on the third clock edge after cal_start. Each trial holds the replica discharged for 4 cycles, charges it for 16 and strobes the comparator for one, 21 cycles a trial and 105 for the five, and cal_done rises 4.28 us after cal_start. The replica's header is on only during the search, so the replica, its divider and the comparator draw nothing once cal_done is high, and the clock may then be stopped.

| event | behaviour |
|---|---|
| cal_start during a calibration | ignored, and not kept for later |
| cal_start high when reset ends | counts as a rising edge and starts a calibration |
| cal_en changed during a calibration | the code mux follows at once; the arrays keep the previous calibrated code until the search ends |
| clock stopped during a calibration | everything holds, the enable included. A trial stopped while charging strobes a node that charged too long, and cal_start is ignored until the search ends, so pulse rst_n and then start a new calibration. |
| rst_n low | asynchronous reset: enable off, the replica held discharged, code 7 |

Raising cal_en changes the arrays' code, and the units that switch in move their inner plates from vdd to the virtual grounds. The output is then not valid for a short time. With cal_en raised after cal_done on a filter that ran at code 0 under three tones, the output departs from its settled tones by 3.1 mV (ss_hot) to 39.9 mV (ff_cold) and stays within 1 mV of them after 0.110 to 0.293 us (cal bench in the CI run at commit f425717). A step of the trim pins from code 0 to 15 at the fast process, 105 C and 1.08 V with fast passives kicks the output by 38.8 mV and settles within 1 mV in 0.281 us (`make code-step` at commit 800894e). A step back from 15 to 0 kicks the output further; `make code-step` runs only the step up. Allow 1 us after a code change.

The cal bench runs the whole khafil_lpf_cal in one transient at each corner, with the logic's RTL in Icarus inside ngspice. The tones at 0.25, 1.5 and 2.5 MHz run through the search with the trim pins at 0000 and cal_en low, and cal_en rises after cal_done. The gains of the settled tones give the filter's passband gain, f0, Q and f-3dB. The code is read at two of the arrays' switch gates.

| corner | replica code | calibrated code | trim bench's best code | f-3dB, calibrated | f0 | Q | replica current after cal_done |
|---|---|---|---|---|---|---|---|
| tt | 13 | 7 | 7 | 1.9915 MHz (-0.43%) | 2.0721 MHz | 0.681 | 0.1 nA |
| ss_cold | 1 | 1 | 2 | 2.0750 MHz (+3.75%) | 2.1561 MHz | 0.681 | below 1 pA |
| ss_hot | 1 | 1 | 1 | 2.0457 MHz (+2.29%) | 2.1152 MHz | 0.685 | 1.9 nA |
| ff_cold | 28 | 14 | 14 | 2.0003 MHz (+0.01%) | 2.0871 MHz | 0.679 | 10 pA |

The figures come from the cal bench in the CI run at commit f425717, on the extracted leaves. Every search took five trials, with every charge 639.930 to 639.970 ns. Over 8 mismatch samples at tt in the same run the calibrated code is 7 in every sample and the f-3dB 1.9860 to 1.9969 MHz. At ss_cold the replica keeps code 1 where the model predicts 3, because the drawn comparator decides 39.0 ns after the strobe's edge, at the end of the strobe cycle in which the logic reads it (cal_block of khafil_cal), so that die calibrates to +3.75%. This is an open fault (Open items). The replica's current after cal_done rises to about 70 nA at the fast process, 105 C and 1.32 V, the header's leakage (cal_block bench).

### Error budget

The calibrated f-3dB errs by the sum of these terms. The model bench sweeps the calibration at each corner over R·C from 0.78 to 1.25 of nominal (471 points), with the corner's fitted OTAs, the replica's decision from the replica run, the table, and the filter's f-3dB at the chosen code. Each term is taken at its worst in both senses.

| term | size |
|---|---|
| rounding to a filter code | half the step at each code: ±2.3% near code 0 to ±1.4% near code 15, with the table's boundaries placed on the filter's own crossings of 2 MHz |
| OTA term, the finite gain's shift of f-3dB at fixed R·C | +1.6 to +2.9% at code 0 and -0.2 to +0.3% at code 15 (model bench, every corner), taken into the table |
| comparator offset | 0.02 to 2.20 mV, each corner's offset without mismatch with 3 sigma of 30 samples either side; 1 mV moves the decision by about 0.23% of R·C |
| comparator sampling instant | 6.7 (ff_cold) to 13.4 ns (ss_cold) after the strobe's edge on the drawn replica, taken from a strobed replica run |
| replica against filter, R and C mismatch | ±0.3% |
| reference clock | ±100 ppm |

| corner | worst calibrated error over R·C 0.78 to 1.25 | at R·C |
|---|---|---|
| tt | +3.68% | 0.969 |
| ss_cold | -3.98% | 1.037 |
| ss_hot | +3.87% | 0.978 |
| ff_cold | +3.74% | 0.962 |

The figures come from the model bench in the CI run at commit f425717, on the drawn leaves. Every corner meets the ±5% of the specification and the ±4% that we aim at, ss_cold by 0.02%. The drawn comparator (cal_block bench, 30 mismatch samples at tt in the same run) has an input-referred offset of -0.94 mV at mean - 3 sigma and 1.15 mV at mean + 3 sigma. A die calibrated anywhere in the range and then moved by 50 K drifts by at most 0.75% more (Trim), which keeps it within 4.8%.

The logic synthesises to 173 cells of the kit's standard cells with 29 flip-flops (synthesis report of the flow run in the CI run at commit f425717). Through the kit's stock OpenROAD flow at 25 MHz with a 5% derate, with every pin on the block's top edge, it routes with no violation, with 23.3 ns of setup slack and 0.30 ns of hold slack at the slow corner and 23.7 and 0.13 ns at the fast one (flow bench of the same run).

## Typical curves

All curves come from `make plots` at commit 0642ae0, each PNG naming its run in its metadata. That was before the trim was narrowed to its present units, so the trim and corner plots show the earlier steps (3.1 to 6.0%), and the other curves the same core with the earlier trim arrays.

![Magnitude at every corner with its best code](corners.png)

![f-3dB against trim code at every corner](trim.png)

![Loop gain and phase of both loops by injection](loops.png)

![OTA gain by injection against the Miller reference, tt and ss_hot](ota_gain.png)

![THD against output swing at tt and ss_hot](thd.png)

![Output noise density and its integral at tt](noise.png)

![Model against transistors](model_vs_transistors.png)

![Model spectrum at full scale](model_spectrum.png)

![Model SNDR against output level](model_sndr.png)

![Layout of one core](layout_core.png)

## Layout

![The whole filter as drawn](layout.png)

khafil_lpf_cal is drawn whole: the two cores, the four trim arrays, the resistor network, the bias, the replica and the logic's standard-cell block, joined on one wiring channel. It measures 1,052.8 by 560.2 um (0.590 mm²) and passes DRC under the kit's KLayout deck and LVS against its netlist, with the logic as the flow's standard cells (the CI run at commit f425717). The architecture's estimate was 0.17 mm². This first floorplan stands every leaf on one side of the channel and leaves the space above the short leaves empty.

Every pin is a Metal4 shape at the left edge of the block, 1 um long, 0.38 um wide (3 um for vdd and vss). The LEF abstract (`make lef`) obstructs every other metal layer over the whole block and Metal4 away from the pins.

| pin | y from the bottom edge (um) |
|---|---|
| vdd | 169.495 |
| vcm | 163.395 |
| trim3 | 162.595 |
| trim2 | 161.795 |
| trim1 | 160.995 |
| trim0 | 160.195 |
| rst_n | 158.595 |
| outp | 153.795 |
| outn | 152.995 |
| inp | 150.595 |
| inn | 149.795 |
| ibias | 145.795 |
| clk | 139.395 |
| cal_start | 138.595 |
| cal_en | 137.795 |
| cal_done | 136.995 |
| vss | 134.095 |

| leaf | area (um²) | drawn as |
|---|---|---|
| khafil_core (two) | 37,015 | a common-centroid input quad with dummies, interdigitated mirrors, second-stage drivers interleaved in two rows, the three sense dividers common-centroid |
| khafil_trim (four) | 9,989 | 15 unit capacitors of 0.156 pF in a common-centroid array (33133, 22022, 33133) inside a ring of 20 dummies, the fixed capacitor below it, the switches at the virtual-ground edge |
| khafil_rnet | 13,853 | 26 straight rppd units in one row, interleaved p and n with Rin, R2, R3 and RQ in the middle and the lift units outside, a dummy at each end |
| khafil_bias | 5,917 | the NMOS and PMOS mirrors interdigitated (0 1 2 2 1 0 and 0 1 2 3 4 4 3 2 1 0), a dummy at each end of every row, ties between the rows |
| khafil_cal | 75,548 | the string and divider units as the network's, the switched units as the trim array's, the comparator mirrored with its pairs common-centroid |

The figures come from each leaf's own configuration in the CI run at commit f425717.

## Integration

- vcm must come from a source of 1 kOhm or less that can sink the current given under Pins.
- The stage that drives inp and inn must sink the current that each pin sources (Pins).
- ibias takes 10 uA ±10% from a current source. Each core receives 9.95 to 10.06 uA of it at every corner (bias bench), and the power at tt is 1.878 mW with 11 uA at ibias. The bias has no start-up circuit, since it is not self-biased. With vdd ramped over 100 us and ibias arriving 20 us later, the filter ends within 4.2 mV of vcm in common mode at codes 0 and 15 at every corner, with its differential output at its operating point (startup bench); after a 1 us supply ramp it is within 4.6 mV of vcm 6 us later.
- The outputs are meant to drive an ADC input of about 100 Ohm and 2 pF per side, the load of every figure here. Other loads have not been simulated.
- Noise figures come from ngspice's .noise. THD and swing come from transients of the transistors.

## Open items

These are listed in signoff/pending with their reasons.

| item | state |
|---|---|
| the comparator's decision at ss_cold | fault on the drawn replica: it decides 39.0 ns after the strobe's edge, at the end of the 40 ns cycle in which the logic reads it, and the die there calibrates to 2.0750 MHz (+3.75%) where the model predicts code 2 |
| damping of 0.5 at the fast process, -40 C, 1.32 V with slow passives | own row missed at a crossing outside the corners: 0.4973 |
| differential margin of 50 deg at the slow process, 105 C with fast passives | own stretch aim missed at a crossing outside the corners: 49.1 deg at 1.32 V |
| fourth-order cascade | not built |
| power aimed at 1.6 mW | own stretch aim, unmet after three recorded attempts: 1.718 mW at tt |
| differential margin of 50 deg at the fast process and 105 C | own stretch aim, unmet after three recorded attempts: 49.4 deg at 1.32 V (the specification's 45 deg is met) |
| own script for LU.b and wide-metal spacing | not written, since the kit's DRC deck that signoff runs checks both rules |
| phase margin of a positive-feedback loop | listed test miss, so stability is judged by the closed-loop poles |
