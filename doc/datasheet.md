# Khafil datasheet

Khafil is a fully differential second-order low-pass filter for the IHP SG13G2 1.2 V core. It sets a 2 MHz Butterworth corner with unity gain in front of a monitor ADC, and it passes a 0.8 Vppd differential signal at 0.54 V common mode with THD below -78 dB at 400 kHz over process, supply and temperature. A 4-bit code on four static pins trims the corner, so that the best code puts it within 2.5% of 2 MHz at every corner.

The filter is an active-RC Tow-Thomas biquad with two OTAs. Each OTA is a two-stage amplifier whose split Miller capacitor, with a resistor Rx from the junction of its halves to a shared centre, makes its gain fall at -40 dB/decade through the pass band. At 2 MHz that leaves 1.5 to 5.0 dB more gain than a Miller-compensated OTA with the same devices, currents and margin gives (miller bench, run at commit 12957f0), less than the 10 dB we aimed at. Each OTA has its own continuous-time CMFB, and a mirror tree hands both cores their bias from one 10 uA bench current. Resistors are the kit's rppd, the CMFB sense resistors rhigh and every capacitor cap_cmim.

Every figure below comes from ngspice on the kit's models with the core (one OTA and its CMFB) simulated from its extracted layout, and the bias, the trim arrays and the resistor network from their schematics with estimated wire loads.

## Features

- 2 MHz second-order Butterworth low-pass, unity passband gain
- f-3dB within 1.9 to 2.1 MHz at every corner with the best of 16 trim codes
- THD of -78.3 dB or better at 0.8 Vppd and 400 kHz, -87.6 dB at typical
- 115.6 uVrms of output noise from 1 kHz to 4 MHz at typical, for 67.8 dB of dynamic range (model)
- 2.25 mW from 1.2 V, bias included
- 1.08 to 1.32 V supply, -40 to 105 C
- core drawn in 35,913 um², DRC and LVS clean under the kit's decks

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
| inp, inn | input | differential input, 0.8 Vppd full scale at 0.54 V common mode. Each pin sources 5.1 uA DC into the driving stage. |
| outp, outn | output | differential output at 0.54 V common mode |
| vcm | input | 0.54 V common-mode reference. The IP pushes 1.38 uA DC into it, which its buffer must sink. |
| ibias | input | 10 uA ±10% sunk into the IP |
| trim3..trim0 | input | static trim code, 1.2 V CMOS levels, 0111 nominal |
| vdd | supply | 1.08 to 1.32 V |
| vss | supply | ground |

Each input pin sources the share of the lift current (from vdd through Rlift1) that leaves the first virtual ground through Rin. The vcm current comes from the CMFB's replica dividers, which run from vdd. Both are the operating point at tt of the ac bench (vcm_current_ua, inp_current_ua and inn_current_ua), on the extracted core in `make sim` at commit 8ed4ab8.

## Operating conditions

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.08 | 1.2 | 1.32 | V |
| temperature | -40 | 27 | 105 | C |
| input common mode | | 0.54 | | V |
| source impedance per side | | 200 | | Ohm |
| vcm source impedance | | | 1 | kOhm |
| bias current into ibias | | 10 | | uA |
| load per side (ADC input) | | 100 Ohm and 2 pF | | |

The trim code must be static. The corners of the figures are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 105 C) and ff_cold (1.32 V, -40 C), with rppd, rhigh and cap_cmim at their slow (wcs) corners with the slow transistors and at their fast (bcs) corners with the fast ones.

## Electrical characteristics

The figures come from one run of `signoff run signoff/khafil.toml` at commit 12957f0 (SIGNOFF PASS), with the core extracted. Min and max are taken over the four corners, or over the samples or runs that the conditions name, and typ is the value at tt. The table is written from that run's spec/values.csv by doc/characteristics.py.

| parameter | conditions | min | typ | max | unit |
|---|---|---|---|---|---|
| f-3dB, code 7 | tt | 1.9956 | 1.9956 | 1.9956 | MHz |
| f-3dB, best trim code | every corner | 1.9646 | 1.9958 | 2.0450 | MHz |
| passband gain at 1 kHz | code 7 | -0.150 | -0.145 | -0.135 | dB |
| THD, 0.8 Vppd at 400 kHz | code 7 | -93.1 | -87.6 | -78.3 | dB |
| THD, 30 mismatch samples | tt, code 7 | -87.9 | -87.6 | -87.3 | dB |
| output swing of the THD bench | 0.84 Vppd in | 0.822 | 0.824 | 0.824 | Vppd |
| output noise, 1 kHz to 4 MHz | tt, code 7 | 115.6 | 115.6 | 115.6 | uVrms |
| output offset, mean and 3 sigma | tt, 30 samples | -5.37 |  | 5.82 | mV |
| output common mode less vcm | vcm through 1 kOhm | -0.87 | 0.72 | 2.94 | mV |
| output common mode less vcm, mismatch | tt, 30 samples | -4.05 | 0.97 | 4.50 | mV |
| output common mode less vcm after start-up | 6 us after a 1 us ramp | -0.46 | 1.24 | 3.60 | mV |
| supply power, bias current included | tt, 1.2 V, 27 C | 2.247 | 2.247 | 2.247 | mW |
| OTA gain at 2 MHz, by injection | codes 0 and 15, each OTA | 35.4 | 40.5 | 45.7 | dB |
| differential loop phase margin | codes 0 and 15, each OTA | 51.6 | 62.3 | 68.3 | deg |
| CMFB loop phase margin | codes 0 and 15, each OTA | 54.2 | 60.8 | 64.9 | deg |
| model against transistors, f-3dB | codes 0, 7 and 15 | -0.005 | -0.005 | 0.037 | % |

The offset row gives the mean less and plus three sigma of 30 mismatch samples, with the trim untouched, since the trim does not act on offset. The output common mode over mismatch gives the extremes of the 30 samples. The OTA gain and the loop margins are taken by current and voltage injection inside the closed filter at codes 0 and 15, never by cutting a loop.

## The model

The Python package khafil_model is a model of the filter: the Tow-Thomas equations around each OTA's measured gain A(jω), with the negative conductance of the finite gain at each virtual ground, each trim array's capacitance per code with its switch resistance and plate capacitance, the resistors at the corner, the noise of every resistor and of each OTA, and each OTA's third-order term at 400 kHz. The model bench fits it at each corner from runs of its blocks, each cut from the filter's netlist (benches/model), and holds its f-3dB against the transistor filter's at codes 0, 7 and 15. The model then runs the records that are too long for transistors. To use it, put the root of a clone of the project on PYTHONPATH and read the model.json that a model bench run leaves in its folder with khafil_model.from_description. The model's response, output noise and HD3 are then available at any frequency and code.

| corner | f-3dB error, codes 0, 7 and 15 (%) | noise (uVrms) | HD3, model (dB) | THD, transistors (dB) | dynamic range (dB) | SNDR at full scale (dB) |
|---|---|---|---|---|---|---|
| tt | -0.002, -0.005, -0.001 | 115.8 | -88.5 | -87.6 | 67.8 | 67.8 |
| ss_cold | -0.004, -0.005, +0.037 | 95.5 | -85.8 | -84.2 | 69.4 | 69.4 |
| ss_hot | +0.022, +0.004, 0.000 | 134.0 | -79.4 | -78.3 | 66.5 | 66.3 |
| ff_cold | +0.004, +0.011, +0.017 | 99.7 | -94.1 | -93.1 | 69.1 | 69.1 |

The model's figures come from the model bench of the same run, and the transistors' THD from its thd bench. The row model_f3db allows ±3%. The transistors' noise at tt is 115.6 uVrms.

The dynamic range is a 0.8 Vppd sine against the output noise from 1 kHz to 4 MHz. The SNDR comes from a coherent record of 2^16 points at 16.384 MHz with the model's noise drawn from a fixed seed. The model gives HD3 alone, and the transistors give THD over nine harmonics.

## Trim

The best code at each corner is the one whose f-3dB lies nearest 2 MHz. The integrating capacitance runs from 0.75 to 1.29 of its code-7 value in binary steps of 0.18 pF (3.75, 5.02 and 6.46 pF at codes 0, 7 and 15, from the trim runs of the model bench at tt in the run at commit 12957f0), so each step moves f-3dB by 3.0% near code 15 to 5.5% near code 0, and the best code can leave up to half a step of error. In the run above the trim bench chose code 7 at tt, 2 at ss_cold, 3 at ss_hot and 13 at ff_cold, and the worst of them is 2.045 MHz (+2.25%) at ss_cold.

## Typical curves

All curves come from `make plots`, each PNG naming its run in its metadata. The transistor curves were drawn from runs at commit a894e86 and the model's from runs at commit 40ef6a6, whose circuits are the same as those of the table above.

![Magnitude at every corner with its best code](corners.png)

![f-3dB against trim code at every corner](trim.png)

![Loop gain and phase of both loops by injection](loops.png)

![THD against output swing at tt and ss_hot](thd.png)

![Output noise density and its integral at tt](noise.png)

![Model against transistors](model_vs_transistors.png)

![Model spectrum at full scale](model_spectrum.png)

![Model SNDR against output level](model_sndr.png)

![Layout of the core](layout.png)

## Layout

khafil_core, one OTA with its CMFB, split Cc, Rx and sense dividers, is drawn by layout/khafil_core.py and takes 35,913 um² (`signoff run signoff/khafil_core.toml` at commit 12957f0, SIGNOFF PASS). The input pair is a common-centroid quad with dummies and the mirrors are interdigitated. The filter holds two cores. The trim arrays, the bias and the resistor network are not drawn yet, and their figures use estimated wire loads.

## Integration

- vcm must come from a source of 1 kOhm or less that can sink the current given under Pins.
- The stage that drives inp and inn must sink the current that each pin sources (Pins).
- ibias takes 10 uA from a current source. The bias has no start-up circuit, since it is not self-biased, and the filter settles within 10 mV of its output common mode 6 us after a 1 us supply ramp from zero.
- The outputs are meant to drive an ADC input of about 100 Ohm and 2 pF per side, the load of every figure here. Other loads have not been simulated.
- Noise figures come from ngspice's .noise. THD and swing come from transients of the transistors.

## Open items

These are listed in signoff/pending with their reasons.

| item | state |
|---|---|
| compensation advantage over Miller compensation | own stretch aim of 10 dB, unmet after three recorded attempts: 1.5 dB at ss_hot, 3.2 dB at tt (miller bench) |
| own script for LU.b and wide-metal spacing | not written, since the kit's DRC deck that signoff runs checks both rules |
| phase margin of a positive-feedback loop | listed test miss, so stability is judged by the closed-loop poles |
