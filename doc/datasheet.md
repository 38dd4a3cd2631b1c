# Khafil datasheet

Khafil is a fully differential second-order low-pass filter for the IHP SG13G2 1.2 V core. It sets a 2 MHz Butterworth corner with unity gain in front of a monitor ADC, and it passes a 0.8 Vppd differential signal at 0.54 V common mode with THD below -80 dB at 400 kHz over process, supply and temperature. A 4-bit code on four static pins trims the corner, so that the best code puts it within 2.3% of 2 MHz at every corner.

The filter is an active-RC Tow-Thomas biquad with two OTAs. Each OTA is a two-stage amplifier with a split Miller capacitor: a resistor Rx runs from the junction of its halves to a shared centre, and a nulling resistor Rz sits in series with each output-side half. In the closed filter the OTA's gain is flat near 54.5 dB up to 1 MHz, since it drives the filter's resistors, and falls at about -37 dB/decade from 2 to 5 MHz, -29 dB/decade across 1 to 10 MHz (doc/ota_gain.png). At 2 MHz it gives 45.2 to 53.8 dB over the corners, 10.1 to 12.4 dB more than a Miller-compensated OTA with the same devices, currents and margin (miller bench). Each OTA has its own continuous-time CMFB, and a cascoded mirror tree hands each core 10 uA from the 10 uA at ibias. Resistors are the kit's rppd, the CMFB sense resistors rhigh and every capacitor cap_cmim.

Every figure below comes from ngspice on the kit's models with the core (one OTA and its CMFB) simulated from its extracted layout, and the bias, the trim arrays and the resistor network from their schematics with estimated wire loads.

## Features

- 2 MHz second-order Butterworth low-pass, unity passband gain
- f-3dB within 1.9 to 2.1 MHz at every corner with the best of 16 trim codes
- on-chip corner calibration (khafil_lpf_cal) in 4.3 us from a 25 MHz clock, f-3dB within -2.2 to +2.2% at every corner
- THD of -80.6 dB or better at 0.8 Vppd and 400 kHz, -89.0 dB at typical
- 118.3 uVrms of output noise from 1 kHz to 4 MHz at typical, for 67.5 dB of dynamic range (model)
- 1.72 mW from 1.2 V, bias included
- OTA gain of at least 45.2 dB at 2 MHz at every corner, the 44 dB that a corner calibration of R·C alone needs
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

The figures come from one run of `signoff run signoff/khafil.toml` at commit 0642ae0, with the core extracted. The run ended in SIGNOFF OPEN, whose open rows were those of the corner calibration, not built then. The whole configuration with the calibration ended in SIGNOFF PASS on a clean clone at commit 88c766b. Min and max are taken over the four corners, or over the samples or runs that the conditions name, and typ is the value at tt. The table is written from that run's spec/values.csv by doc/characteristics.py.

| parameter | conditions | min | typ | max | unit |
|---|---|---|---|---|---|
| f-3dB, code 7 | tt | 2.0021 | 2.0021 | 2.0021 | MHz |
| f-3dB, best trim code | every corner | 1.9542 | 2.0026 | 2.0386 | MHz |
| passband gain at 1 kHz | code 7 | -0.163 | -0.157 | -0.145 | dB |
| THD, 0.8 Vppd at 400 kHz | code 7 | -93.1 | -89.0 | -80.6 | dB |
| THD, 30 mismatch samples | tt, code 7 | -89.0 | -89.0 | -88.9 | dB |
| output swing of the THD bench | 0.84 Vppd in | 0.819 | 0.822 | 0.823 | Vppd |
| output noise, 1 kHz to 4 MHz | tt, code 7 | 118.3 | 118.3 | 118.3 | uVrms |
| output offset, mean and 3 sigma | tt, 30 samples | -8.17 |  | 9.95 | mV |
| output common mode less vcm | vcm through 1 kOhm | -3.02 | 0.05 | 4.12 | mV |
| output common mode less vcm, mismatch | tt, 30 samples | -7.04 | 0.26 | 4.83 | mV |
| output common mode less vcm after start-up | 6 us after a 1 us ramp | -2.78 | 0.39 | 4.54 | mV |
| output common mode less vcm after start-up | vdd over 100 us, ibias 20 us later, codes 0 and 15 | -3.02 | 0.05 | 4.12 | mV |
| supply power, bias current included | tt, 1.2 V, 27 C | 1.718 | 1.718 | 1.718 | mW |
| supply power, bias current included | tt, 11 uA at ibias | 1.878 | 1.878 | 1.878 | mW |
| current into core 1's tail diode | 10 uA at ibias | 9.955 | 10.006 | 10.032 | uA |
| current into core 2's sink diode | 10 uA at ibias | 9.953 | 10.005 | 10.032 | uA |
| OTA gain at 2 MHz, by injection | codes 0 and 15, each OTA | 45.2 | 49.8 | 53.8 | dB |
| differential loop phase margin | codes 0 and 15, each OTA | 50.3 | 67.8 | 82.5 | deg |
| CMFB loop phase margin | codes 0 and 15, each OTA | 52.7 | 62.8 | 73.3 | deg |
| least damping of the closed-loop poles up to 500 MHz, differential | codes 0 and 15, each OTA | 0.537 | 0.617 | 0.748 |  |
| least damping of the closed-loop poles up to 500 MHz, common mode | codes 0 and 15, each OTA | 0.674 | 0.852 | 0.958 |  |
| model against transistors, f-3dB | codes 0, 7 and 15 | 0.145 | 0.242 | 0.364 | % |

The offset row gives the mean less and plus three sigma of 30 mismatch samples, with the trim untouched, since the trim does not act on offset. The output common mode over mismatch gives the extremes of the 30 samples. The OTA gain and the loop margins are taken by current and voltage injection inside the closed filter at codes 0 and 15, never by cutting a loop.

## The model

The Python package khafil_model is a model of the filter: the Tow-Thomas equations around each OTA's measured gain A(jω), with the negative conductance of the finite gain at each virtual ground, each trim array's capacitance per code with its switch resistance and plate capacitance, the resistors at the corner, the noise of every resistor and of each OTA, and each OTA's third-order term at 400 kHz. The model bench fits it at each corner from runs of its blocks, each cut from the filter's netlist (benches/model), and holds its f-3dB against the transistor filter's at codes 0, 7 and 15. The model then runs the records that are too long for transistors. To use it, put the root of a clone of the project on PYTHONPATH and read the model.json that a model bench run leaves in its folder with khafil_model.from_description. The model's response, output noise and HD3 are then available at any frequency and code.

| corner | f-3dB error, codes 0, 7 and 15 (%) | noise (uVrms) | HD3, model (dB) | THD, transistors (dB) | dynamic range (dB) | SNDR at full scale (dB) |
|---|---|---|---|---|---|---|
| tt | +0.242, +0.100, +0.060 | 118.8 | -89.6 | -89.0 | 67.5 | 67.6 |
| ss_cold | +0.145, +0.074, +0.090 | 98.2 | -87.3 | -86.1 | 69.2 | 69.2 |
| ss_hot | +0.172, +0.054, +0.025 | 137.7 | -81.7 | -80.6 | 66.3 | 66.2 |
| ff_cold | +0.365, +0.161, +0.086 | 102.1 | -93.6 | -93.1 | 68.8 | 68.9 |

The model's figures come from the model bench of the same run, and the transistors' THD from its thd bench. The row model_f3db allows ±3%. Every error is positive, and at each corner the largest is at code 0; the cause of that lean has not been traced. The transistors' noise at tt is 118.3 uVrms.

The dynamic range is a 0.8 Vppd sine against the output noise from 1 kHz to 4 MHz. The SNDR comes from a coherent record of 2^16 points at 16.384 MHz with the model's noise drawn from a fixed seed. The model gives HD3 alone, and the transistors give THD over nine harmonics.

## Trim

The best code at each corner is the one whose f-3dB lies nearest 2 MHz. The integrating capacitance runs from 0.74 to 1.30 of its code-7 value in binary steps of about 0.18 pF (3.56, 4.82 and 6.27 pF at codes 0, 7 and 15, from the trim runs of the model bench at tt at commit 0642ae0), so each step moves f-3dB by 3.1% near code 15 to 5.7 to 6.0% near code 0, and the best code can leave up to half a step of error. In the run above the trim bench chose code 7 at tt (2.0026 MHz), 3 at ss_cold (1.9542 MHz, -2.29%), 2 at ss_hot (2.0386 MHz, +1.93%) and 13 at ff_cold (2.0243 MHz, +1.21%). At ss_cold the codes on either side of 2 MHz give 2.0570 and 1.9542 MHz.

## Corner calibration

khafil_lpf_cal is the filter with its calibration: khafil_lpf, the RC replica khafil_cal and the search logic khafil_cal_ctrl. The replica charges a copy of the trim array through eight of the network's rppd units (127 kOhm) from vdd, and a StrongARM comparator compares the charged node with an rppd tap at 1 - exp(-640/636) of vdd exactly 16 cycles of the 25 MHz clock after the discharge ends. At tt and replica code 14 the time constant 8·R·C is 636 ns, so the node crosses the tap right at the strobe. The comparison is ratiometric, and R and C are the filter's own devices and unit sizes, so the decision tracks the filter's R·C over process and temperature. A five-step search sets one replica bit a trial, most significant first, with a half-step unit of 0.09 pF last, and keeps a bit when the node has crossed the tap. The filter's code is (replica + 1) / 2 with 15 as the ceiling, so the rounding is measured rather than built into the tap.

| pin | direction | description |
|---|---|---|
| cal_en | input | high: the arrays take the calibrated code; low: trim3..trim0 drive them |
| cal_start | input | a rising edge starts a calibration; an edge during one is ignored |
| clk | input | 25 MHz reference clock, needed only during a calibration |
| rst_n | input | active-low asynchronous reset; the calibrated code is 7 after it |
| cal_done | output | high from the end of a calibration until the next starts or a reset |

The other pins are those of the filter (Pins). cal_start passes a two-flop synchroniser, so the replica's enable rises on the third clock edge after it. Each trial holds the replica discharged for 4 cycles, charges it for 16 and strobes the comparator for one, 21 cycles a trial and 105 for the five, and cal_done rises 4.28 us after cal_start. The replica's header is on only during the search, so the replica, its divider and the comparator's preamplifier draw nothing once cal_done is high, and the clock may then be stopped.

| event | behaviour |
|---|---|
| cal_start during a calibration | ignored, and not kept for later |
| cal_start high when reset ends | counts as a rising edge and starts a calibration |
| cal_en changed during a calibration | the code mux follows at once; the arrays keep the previous calibrated code until the search ends |
| clock stopped | everything holds, the enable included; a search stopped while charging strobes a node that charged too long, so start a new one |
| rst_n low | asynchronous reset: enable off, the replica held discharged, code 7 |

The cal bench runs the whole khafil_lpf_cal in one transient at each corner, with the logic's RTL in Icarus inside ngspice: reset, cal_start, the search, then three tones at 0.25, 1.5 and 2.5 MHz whose gains give the filter's passband gain, f0, Q and f-3dB. The code is read at two of the arrays' switch gates. The trim bench's best code is the one nearest 2 MHz (Trim).

| corner | replica code | calibrated code | trim bench's best code | f-3dB, calibrated | f0 | Q | replica current after cal_done |
|---|---|---|---|---|---|---|---|
| tt | 14 | 7 | 7 | 2.0057 MHz (+0.29%) | 2.0912 MHz | 0.679 | 0.7 nA |
| ss_cold | 5 | 3 | 3 | 1.9572 MHz (-2.14%) | 2.0509 MHz | 0.676 | below 1 pA |
| ss_hot | 4 | 2 | 2 | 2.0423 MHz (+2.12%) | 2.1143 MHz | 0.684 | 2.3 nA |
| ff_cold | 27 | 14 | 13 | 1.9649 MHz (-1.76%) | 2.0548 MHz | 0.677 | 0.3 nA |

The figures come from `signoff sim signoff/khafil.toml cal` at every corner on the files of commit a4071b5, with the core extracted. The calibrated code lies within one code of the trim bench's best at every corner, and at ff_cold it is the next code up, whose f-3dB is 1.76% low against the best code's 1.21% high. Over 8 mismatch samples at tt (`signoff sim signoff/khafil.toml cal --corner tt --samples 8`, same files), the replica's code is 13 or 14, the calibrated code 7 in every sample, and the f-3dB 1.9997 to 2.0087 MHz (row cal_f3db_mismatch).

The calibrated f-3dB errs by the sum of these terms. The architecture's budget is in the first column and our figure, where we have one, in the second.

| term | budget | measured |
|---|---|---|
| rounding with the half-step unit | ±1.2% | the trim steps are 3.1 to 6.0% (Trim); the calibrated codes at tt, ss_cold and ss_hot are the nearest codes, at -2.3 to +1.9% on the trim bench |
| comparator offset, 2 mV | ±0.5% | 6.1 mV at mean + 3 sigma (sigma 1.99 mV over 20 mismatch samples of khafil_cal alone, a bench not landed yet), about ±1.5%, so the 2 mV aim is not met (Open items); with the replica's mismatch, the replica's code moves by at most one half step over 8 mismatch samples of the cal bench at tt (13 or 14) |
| replica node parasitic, after the fixed capacitor is reduced | ±0.3% | the replica's fixed capacitor is 47.94 um square against the trim array's 48.64 um, for the node's own parasitic (khafil_cal) |
| OTA term (the finite gain's shift of f-3dB at fixed R·C) | ±0.8% | +0.41% (ss_cold) to +1.19% (ff_cold) at code 7, +2.0 to +3.4% at code 0 and -0.3 to +0.2% at code 15 (model bench) |
| replica against filter, R and C mismatch | ±0.3% | with the comparator's offset: 1.9997 to 2.0087 MHz over 8 mismatch samples at tt, -0.02% to +0.43% |
| total | ±3.1% | -2.14% to +2.12% over the corners |

The OTA term comes from the model: it is the model's f-3dB with the fitted OTAs against the same model with ideal ones (model_gain_term_pct and the lines before it, model bench at every corner on the files of commit a4071b5). Its spread at code 7, 0.41 to 1.19%, is centred near +0.8%, and the tap at 1 - exp(-640/636) with 636 ns at tt leaves the ideal filter at code 7 0.73% below 2 MHz (1.9855 MHz in the same model), so the tap is centred on the spread within 0.1%. The term grows toward code 0, where the slow corners calibrate.

The logic synthesises to 168 cells of the kit's standard cells with 29 flip-flops. Through the kit's stock OpenROAD flow at 25 MHz with a 5% derate it routes with no violation, with 23.3 ns of setup slack and 0.29 ns of hold slack at the slow corner and 23.7 and 0.12 ns at the fast one (flow bench).

## Typical curves

All curves come from `make plots` at commit 0642ae0, the circuits of the table above, each PNG naming its run in its metadata.

![Magnitude at every corner with its best code](corners.png)

![f-3dB against trim code at every corner](trim.png)

![Loop gain and phase of both loops by injection](loops.png)

![OTA gain by injection against the Miller reference, tt and ss_hot](ota_gain.png)

![THD against output swing at tt and ss_hot](thd.png)

![Output noise density and its integral at tt](noise.png)

![Model against transistors](model_vs_transistors.png)

![Model spectrum at full scale](model_spectrum.png)

![Model SNDR against output level](model_sndr.png)

![Layout of the core](layout.png)

## Layout

khafil_core, one OTA with its CMFB, split Cc, Rx, Rz and sense dividers, is drawn by layout/khafil_core.py and takes 36,840 um² (`signoff run signoff/khafil_core.toml` at commit 0642ae0, SIGNOFF PASS). The input pair is a common-centroid quad with dummies, the three sense dividers are interleaved common-centroid, the mirrors are interdigitated and the second-stage drivers are interleaved in two rows. The filter holds two cores. The trim arrays, the bias and the resistor network are not drawn yet, and their figures use estimated wire loads.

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
| drawn leaves and top: khafil_rnet, khafil_trim, khafil_bias and khafil_cal drawn, and khafil_lpf_cal drawn with its LEF | not built; they are schematics with estimated wire loads |
| damping of 0.5 at the fast process, -40 C, 1.32 V with slow passives | own row missed at a crossing outside the corners: 0.4988 |
| fourth-order cascade | not built |
| power aimed at 1.6 mW | own stretch aim, unmet after three recorded attempts: 1.718 mW at tt |
| differential margin of 50 deg at the fast process and 105 C | own stretch aim, unmet after three recorded attempts: 48.8 deg at 1.32 V, 49.3 deg at 1.08 V (the specification's 45 deg is met) |
| own script for LU.b and wide-metal spacing | not written, since the kit's DRC deck that signoff runs checks both rules |
| comparator offset of khafil_cal within 2 mV (3 sigma) | unmet: 6.1 mV at mean + 3 sigma over 20 samples, no attempt recorded yet |
| phase margin of a positive-feedback loop | listed test miss, so stability is judged by the closed-loop poles |
