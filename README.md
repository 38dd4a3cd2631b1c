# Khafil

Khafil is a fully differential second-order active-RC low-pass filter for the IHP SG13G2 1.2 V core. It sets a 2 MHz Butterworth corner in front of the monitor ADC of an optical-link transceiver and passes 0.8 Vppd at 0.54 V common mode with unity gain. The filter is a Tow-Thomas biquad with two OTAs. Each OTA is a two-stage amplifier with a split Miller capacitor: Rx runs from the junction of its halves to a shared centre, and a nulling resistor Rz sits in series with each output-side half. In the closed filter the OTA's unloaded gain (its output drive over its inputs' difference, with a series source at the output) stays flat near 54.5 dB up to 1 MHz and then falls at about -37 dB/decade from 2 to 5 MHz and -29 dB/decade across 1 to 10 MHz. At 2 MHz that is 49.6 dB at tt and 45.2 dB at the worst corner, 10.1 to 12.4 dB more than a Miller-compensated OTA with the same devices, currents and margin. The filter's network loads the output, so the gain that the loop sees at 2 MHz is several dB lower. A 4-bit capacitor array trims the corner. The datasheet for integrators is [doc/datasheet.md](doc/datasheet.md).

The circuit is hand-written SPICE on the kit's devices (sg13_lv_nmos, sg13_lv_pmos, rppd, rhigh, cap_cmim) and is simulated in ngspice. The core (khafil_core, one OTA with its CMFB) is drawn, passes DRC and LVS under the kit's decks, and is simulated from its extraction in every bench of the filter. The bias, the trim arrays and the resistor network of the top level are still schematics with estimated wire loads. The product's top, khafil_lpf_cal, adds the on-chip corner calibration of the specification's later work. An RC replica of the filter (khafil_cal, in transistors) and a five-step search (khafil_cal_ctrl, synthesisable SystemVerilog) find the trim code in 4.3 us from a 25 MHz reference clock, so that no die needs a trim code found by measurement. The Corner calibration section below describes it.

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

| subcircuit | file | contents |
|---|---|---|
| khafil_lpf_cal | spice/khafil_lpf_cal.sp | the product's top: khafil_lpf, khafil_cal and khafil_cal_ctrl |
| khafil_lpf | spice/khafil_lpf.sp | the filter: two cores, four trim arrays, the rppd network with the lift resistors, the bias |
| khafil_core | spice/khafil_core.sp | one OTA and its CMFB, drawn by layout/khafil_core.py |
| khafil_ota | spice/khafil_ota.sp | NMOS pair on a 180 uA tail, PMOS common-source second stage at 180 uA a side, split Cc of 2.85 pF halves with Rx 2.2 kOhm and Rz 1.5 kOhm |
| khafil_cmfb | spice/khafil_cmfb.sp | differential-difference CMFB amplifier with compensated rhigh sense dividers, a resistor across the sense points, and split tails with 3 kOhm between each pair's |
| khafil_bias | spice/khafil_bias.sp | cascoded mirror tree, 10 uA into each core's tail and sink diodes from the 10 uA at ibias |
| khafil_trim | spice/khafil_trim.sp | fixed capacitor and 0.18, 0.36, 0.72 and 1.44 pF switched units |
| khafil_cal | spice/khafil_cal.sp | the calibration's RC replica with its half-step unit, the rppd threshold divider and the clocked comparator, behind a PMOS header |
| khafil_cal_ctrl | rtl/khafil_cal_ctrl.sv | the search and the code mux; spice/khafil_cal_ctrl.sp is its simulation view, the RTL in Icarus through d_cosim with output buffers of the kit's devices |

| pin | use |
|---|---|
| inp, inn | input, 0.8 Vppd full scale at 0.54 V common mode, from 200 Ohm per side. Each pin sources 5.08 uA DC into the driving stage: the share of the lift current that leaves the first virtual ground through Rin. |
| outp, outn | output at 0.54 V common mode, into the ADC input (100 Ohm and 2 pF per side) |
| vcm | 0.54 V reference through at most 1 kOhm. The CMFB's replica dividers run from vdd and push 1.47 uA DC into vcm, so its buffer must sink that current. |
| ibias | 10 uA ±10% sunk into the IP |
| trim3..trim0 | static trim code, 1.2 V CMOS levels, 0111 nominal; in khafil_lpf_cal used while cal_en is low |
| cal_en | khafil_lpf_cal only: high, the arrays take the calibrated code; low, trim3..trim0 |
| cal_start | khafil_lpf_cal only: a rising edge starts a calibration, and one during a calibration is ignored |
| clk | khafil_lpf_cal only: 25 MHz reference clock, needed only during a calibration |
| rst_n | khafil_lpf_cal only: active-low asynchronous reset of the logic; the calibrated code is 7 after it |
| cal_done | khafil_lpf_cal only: high from the end of a calibration until the next starts or a reset |
| vdd, vss | 1.08 to 1.32 V, -40 to 105 C |

The DC pin currents are those that the ac bench prints at the operating point at tt (vcm_current_ua, inp_current_ua and inn_current_ua, each positive out of the IP), on the extracted core in `make sim` on a fresh clone at commit 0642ae0.

## Results

The figures come from the signoff run of `bash .ci/run` on a clean clone at commit 586388f with an empty HOME, on the extracted core, with the worst value over the corners that each row names. That run ended in SIGNOFF PASS on signoff/khafil.toml and on signoff/khafil_core.toml. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 105 C) and ff_cold (1.32 V, -40 C), with the passives at wcs for the slow corners and bcs for the fast one. Mismatch rows use 30 samples at tt, and the calibration's 8. signoff's table marks each row "met on the schematic", since the bias, the trim arrays, the resistor network and the replica had no layout yet in that run.

| row | limit | extracted core | where | status |
|---|---|---|---|---|
| f-3dB, best trim code | 1.9 to 2.1 MHz | 1.9603 MHz (code 2) | ss_hot | met |
| f-3dB, code 7 (corner_typical) | 1.9 to 2.1 MHz | 1.9993 MHz | tt | met |
| passband gain | -0.5 to 0.5 dB | -0.163 dB | ss_hot | met |
| OTA gain at 2 MHz, by injection, unloaded: output drive over the inputs' difference | at least 32 dB | 45.25 dB | ss_hot | met |
| differential loop phase margin | at least 45 deg | 51.2 deg | ff_cold, code 15 | met |
| CMFB loop phase margin | at least 45 deg | 53.0 deg | ff_cold | met |
| THD, 0.8 Vppd, 400 kHz | at most -60 dB | -80.59 dB | ss_hot | met |
| THD stretch | at most -70 dB | -88.95 dB | tt | met |
| output noise, 1 kHz to 4 MHz | at most 180 uVrms | 118.19 uVrms (resistors alone 88.6) | tt | met |
| noise stretch | at most 120 uVrms | 118.19 uVrms | tt | met |
| offset, mean ± 3 sigma | within 20 mV | -10.70 mV (mean + 3 sigma 9.18 mV) | tt | met |
| power | at most 2.4 mW | 1.718 mW | tt | met |
| Python model against transistors, f-3dB at codes 0, 2, 3, 7 and 15 | within 3% | +0.316% | ff_cold, code 0 | met |
| f-3dB with the calibrated code, khafil_lpf_cal in one run with its logic (cal_f3db) | 1.9 to 2.1 MHz | 2.0486 MHz (code 1), 1.9926 MHz (code 2) | ss_hot, ss_cold | met |
| the same over 8 mismatch samples (cal_f3db_mismatch) | 1.9 to 2.1 MHz | 1.9950 to 2.0031 MHz, code 7 | tt | met |
| failed checks of the calibration logic's self-checking bench (cal_logic) | 0 | 0 | RTL | met |
| outputs unknown after reset (cal_reset) | 0 | 0 | RTL | met |
| the logic through the stock OpenROAD flow, 5% derate (cal_flow_*) | no violation, slack at least 0 | 0 violations; setup 23.3 ns, hold 0.12 ns | hold at the fast corner | met |

### On the drawn leaves

With every leaf drawn and simulated from its extraction (khafil_core, khafil_trim, khafil_rnet, khafil_bias and khafil_cal), the same configuration passes every row in the CI run at commit f425717. The calibration table and the replica's fixed capacitor were set again on the drawn leaves (doc/design_notes.rst, The calibration on the drawn leaves). The rows that moved most and the calibration's own rows:

| row | figure on the drawn leaves, worst |
|---|---|
| f-3dB, best trim code (f3db_trimmed) | 2042887 Hz (at least 1900000, at most 2100000) at ss_hot; 4 values from 1.9852e+06 to 2.0429e+06 |
| f-3dB, code 7 (corner_typical) | 1988561 Hz (at least 1900000, at most 2100000) at tt |
| passband gain (passband_gain) | -0.1626801 dB (at least -0.5, at most 0.5) at ss_hot; 4 values from -0.16268 to -0.14501 |
| OTA gain at 2 MHz (ota_gain_2mhz) | 45.2402 dB (at least 32) at ss_hot; 16 values from 45.24 to 53.786 |
| differential margin (pm_differential) | 51.188 deg (at least 45) at ff_cold; 16 values from 51.188 to 80.352 |
| CMFB margin (pm_common_mode) | 52.535 deg (at least 45) at ff_cold; 16 values from 52.535 to 72.141 |
| THD, 0.8 Vppd, 400 kHz (thd) | -80.557 dB (at most -60) at ss_hot; 4 values from -93.063 to -80.557 |
| output noise (noise) | 118.0475 uVrms (at most 180) at tt |
| output offset, mean ± 3 sigma (offset) | -8.826888 mV (at least -20, at most 20) at tt, 3sigma of 30 samples; 2 values from -8.8269 to 8.1381 |
| power at tt (power) | 1.717607 mW (at most 2.4) at tt |
| model against transistors (model_f3db) | 0.2458 % (at least -3, at most 3) at ff_cold; 4 values from 0.1013 to 0.2458 |
| f-3dB with the calibrated code (cal_f3db) | 2074970 Hz (at least 1900000, at most 2100000) at ss_cold; 4 values from 1.9915e+06 to 2.075e+06 |
| the same, 8 mismatch samples (cal_f3db_mismatch) | 1986040 Hz (at least 1900000, at most 2100000) at tt sample 4; 8 values from 1.986e+06 to 1.9969e+06 |
| worst calibrated error over R·C, model (cal_error_model) | -3.981 % (at least -5, at most 5) at ss_cold; 4 values from -3.981 to 3.869 |
| the same, aimed at 4% (stretch) (cal_error_model_aim) | -3.981 % (at least -4, at most 4) at ss_cold; 4 values from -3.981 to 3.869 |
| output settled after cal_en rises (cal_settle) | 0.2927 us (at most 1) at ff_cold; 4 values from 0.1104 to 0.2927 |
| comparator offset, 30 samples (cal_comparator_offset) | 1.150735 mV (at least -2, at most 2) at tt, 3sigma of 30 samples; 2 values from -0.93642 to 1.1507 |
| differential margin aimed at 50 deg, fast and hot (stretch) (pm_differential_aim_fast_hot) | 49.355 deg (at least 50) at ff_cold temp=105 vdd=1.32; 8 values from 49.355 to 65.693, 2 outside, missed |
| power aimed at 1.6 mW (stretch) (power_aim) | 1.717607 mW (at most 1.6) at tt, missed |

At ss_cold the drawn comparator decides 39.0 ns after the strobe's edge, at the end of the 40 ns cycle in which the logic reads it, and the cal bench there keeps replica code 1 where the model predicts 3, so the die lands at 2.0750 MHz (+3.75%) inside the row. This is listed in signoff/pending until the strobe cycle or the comparator changes. The detailed tables below come from the run at commit 586388f, with the leaves as schematics.

The configuration adds rows of the project's own. All of them are met, except two stretch rows that gate nothing, power_aim and pm_differential_aim_fast_hot, which stay in signoff/pending with their best figures after three recorded attempts each (doc/design_notes.rst):

| own row | limit | extracted | where |
|---|---|---|---|
| OTA gain at 2 MHz for the corner calibration, unloaded: output drive over the inputs' difference | at least 44 dB | 45.25 dB | ss_hot |
| the same, fast process at 105 C, 1.08 and 1.32 V | at least 44 dB | 48.59 dB | 1.08 V |
| OTA gain at 2 MHz over a Miller-compensated OTA of the same tt margin (compensation_advantage) | at least 10 dB | 10.11 dB (11.46 tt, 10.95 ss_cold, 12.39 ff_cold) | ss_hot |
| differential margin, fast process at 105 C | at least 45 deg | 49.4 deg | 1.32 V |
| differential margin aimed at 50 deg (stretch), every corner | at least 50 deg | 51.2 deg | ff_cold |
| the same, fast process at 105 C (stretch) | at least 50 deg | 49.4 deg, unmet | 1.32 V |
| common-mode margin aimed at 50 deg (stretch), every corner and fast and hot | at least 50 deg | 53.0 deg (51.6 deg fast and hot) | ff_cold |
| least damping of the closed-loop poles up to 500 MHz, differential | at least 0.5 | 0.558 | ss_cold |
| the same, common mode | at least 0.5 | 0.671 | ss_cold |
| both, fast process at 105 C | at least 0.5 | 0.564 and 0.790 | 1.32 V |
| THD aimed at -70 dB at every corner (stretch) | at most -70 dB | -80.59 dB | ss_hot |
| power | at most 1.8 mW | 1.718 mW | tt |
| power aimed at 1.6 mW (stretch) | at most 1.6 mW | 1.718 mW, unmet | tt |
| power with 11 uA at ibias | at most 2.4 mW | 1.878 mW | tt |
| current into each core's tail and sink diodes, 10 uA at ibias | 9.7 to 10.3 uA | 9.953 to 10.032 uA | ss_cold, tt |
| the same, fast process at 105 C | 9.7 to 10.3 uA | 10.033 to 10.064 uA | 1.32 V |
| output common mode less vcm, vcm through 1 kOhm | within 10 mV | 4.13 mV | ss_hot |
| output common mode over 30 mismatch samples | within 10 mV | -3.81 to +4.69 mV | tt |
| start-up, vdd over 100 us and ibias 20 us later, codes 0 and 15: output common mode less vcm at the end | within 10 mV | 4.13 mV | ss_hot |
| the same: differential output less its operating point | within 5 mV | below 1e-6 mV; over 30 mismatch samples below 2e-5 mV | every corner |
| output common mode 6 us after a 1 us supply ramp (power bench) | within 10 mV | 4.55 mV | ss_hot |
| least vds - vdsat over a period at full swing, per device group | at least 50 mV | 58.1 mV (CMFB tails) | ss_hot |
| the same, fast process at 105 C and 1.08 V | at least 50 mV | 82.2 mV | |
| THD there | at most -60 dB | -81.55 dB | |
| output swing of the THD bench | at least 0.8 Vppd | 0.819 Vppd | ss_hot |
| THD over 30 mismatch samples | at most -60 dB | -88.85 dB | tt |
| worst calibrated f-3dB error over R·C 0.78 to 1.25, model with every term at its worst (cal_error_model) | within 5% | +3.72% (-3.67% at ss_cold) | ss_hot |
| the same, aimed at 4% (stretch) | within 4% | +3.72% | ss_hot |
| each trial's charge time | 639 to 641 ns | 639.945 to 639.975 ns | ss_hot, ff_cold |
| trials in a search (cal_trials) | exactly 5 | 5 | every corner |
| cal_done risen (cal_done) | 1 | 1 | every corner |
| both arrays' code equal to the table's for the replica's code (cal_code_agrees) | 1 | 1 | every corner |
| output within 1 mV after cal_en rises on the calibrated code, from trim 0000 under three tones (cal_settle) | at most 1 us | 0.287 us (kick 39.1 mV) | ff_cold |
| replica current after cal_done | below 0.1 uA | 1.9 nA | ss_hot |
| the same, fast process at 105 C, 1.08 and 1.32 V (cal_block) | below 0.1 uA | 70.4 nA | 1.32 V |
| comparator offset of khafil_cal alone, mean ± 3 sigma of 30 samples (cal_comparator_offset) | within 2 mV | 0.34 to 1.45 mV | tt |

| device group, least vds - vdsat at ss_hot | extracted |
|---|---|
| OTA tail | 83.6 mV |
| OTA input pair | 61.6 mV |
| first-stage loads | 326.1 mV |
| second-stage drivers | 106.2 mV |
| second-stage sinks | 112.3 mV |
| CMFB tails | 58.1 mV |
| CMFB pairs on the sense points | 59.4 mV |
| CMFB pairs on the vcm replica | 92.2 mV |

The planted faults are caught in the same run: the Rx short by pm_differential (25.0 deg at ff_cold), the bit-1 trim fault by corner_typical (2.1435 MHz at tt) and the logic's wrong sense by cal_logic (18,122 failed checks). The cal bench's operating point at ss_cold converged only by ngspice's transient fallback, which signoff notes. Its search and tones then run as at the other corners (five trials, the table's code at both arrays), so the note is left standing.

The schematic of the present sizes has not been run through every bench. The first cut of revision 2 on the schematic (2.5 pF halves, Rx 3.3 kOhm, Rz 1.8 kOhm) is tabled at every corner in doc/design_notes.rst, and the shifts that extraction brought, with the changes they forced, in the note on damping and margin lost to extraction.

![Bode plot at tt](doc/bode.png)

![0.82 Vppd sine at tt](doc/sine.png)

![OTA gain against the Miller reference](doc/ota_gain.png)

`make plots` draws these and the datasheet's plots with doc/plots.py and doc/model_plots.py, all on the extracted core. Each PNG names its run (the `signoff sim` command and the commit) in its Source text, and the figures in its legend come from that run. The plots in doc/ come from the runs of `make plots` at commit 0642ae0, started side by side and not timed, before the trim was narrowed, so doc/trim.png and doc/corners.png show the earlier steps. On revision 1 (commit a894e86) the same runs took 41 CPU-minutes, most of them in the THD sweep, and the model runs about 8 more.

| plot | shows | bench and corners |
|---|---|---|
| doc/bode.png | magnitude and phase, code 7 | ac at tt |
| doc/sine.png | the output at 0.84 Vppd in, 400 kHz | thd at tt |
| doc/corners.png | magnitude with each corner's best trim code | trim at every corner |
| doc/trim.png | f-3dB against trim code, with the limits of 1.9 and 2.1 MHz | trim at every corner |
| doc/loops.png | loop gain and phase of the differential and CMFB loops of both OTAs by injection, code 15, with the phase moved by whole turns so that the margin is read above -180 deg | loop at tt and ff_cold |
| doc/thd.png | THD against output swing, 0.1 to 1.0 Vppd out at 400 kHz | thd_sweep at tt and ss_hot |
| doc/noise.png | output noise density and its integral from 1 kHz | noise at tt |
| doc/ota_gain.png | each OTA's gain by injection in the closed filter from 100 kHz to 100 MHz, code 15, against the Miller reference's, with each curve's slope from 1 to 10 MHz | miller at tt and ss_hot |
| doc/model_vs_transistors.png | the model's magnitude against the transistors', code 7, and their difference | model at every corner |
| doc/model_spectrum.png | the model's spectrum of a 2^16-point record at 0.8 Vppd and 400 kHz, with its noise | model at tt |
| doc/model_sndr.png | the model's SNDR against output level, with the dynamic range | model at tt and ss_hot |

The THD sweep (benches/thd_sweep.sp) is not part of CI. It lives in signoff/plots/khafil_plots.toml, which adds that bench to the filter's configuration, and its post script (benches/measure.py thd_sweep) prints swing_vppd and thd_db for each of its seven runs.

## Corner calibration

khafil_lpf_cal calibrates its own corner. On a rising edge of cal_start, the logic runs five trials on the replica khafil_cal, each 4 clock cycles of discharge, 16 of charge through eight rppd units into a copy of the trim array, and a strobe of the comparator against a tap of 37 of 57 rppd units of a divider (0.643 of vdd at the strobe at tt, after the header's drop). The replica's code is searched from the most significant bit, with a half-step unit of 0.078 pF last, and a table in the logic maps it to the filter's code. The table and the replica's fixed capacitor were set on the drawn leaves from the model bench's sweeps at the four corners. cal_done rises 4.28 us after cal_start at 25 MHz, and the replica's header is then off. The datasheet gives the pins, the special cases, the table, 8·R·C at each replica code, the error budget, the drift after calibration and the output's recovery after a code change.

| corner | replica code | calibrated code | trim bench's best code | f-3dB, calibrated | model's worst over R·C 0.78 to 1.25 |
|---|---|---|---|---|---|
| tt | 13 | 7 | 7 | 1.9915 MHz (-0.43%) | +3.68% |
| ss_cold | 1 | 1 | 2 | 2.0750 MHz (+3.75%) | -3.98% |
| ss_hot | 1 | 1 | 1 | 2.0457 MHz (+2.29%) | +3.87% |
| ff_cold | 28 | 14 | 14 | 2.0003 MHz (+0.01%) | +3.74% |

The figures come from the cal and model benches in the CI run at commit f425717, on the drawn and extracted leaves. At ss_cold the replica keeps code 1 where the model predicts 3: the drawn comparator decides 39.0 ns after the strobe's edge there, at the end of the 40 ns strobe cycle in which the logic reads it, so a late decision can clear a bit that should stay. That die still lands inside the row at +3.75%, and the fault is listed in signoff/pending.

The comparator has two preamplifier stages, each storing its own offset on its coupling capacitors while dischg is high, ahead of a StrongARM latch. It samples when hold rises, 6.7 (ff_cold) to 13.4 ns (ss_cold) after the strobe's edge on the drawn replica. Over 30 mismatch samples of the drawn khafil_cal alone at tt (cal_block bench in the same run), its input-referred offset lies from -0.94 mV (mean - 3 sigma) to 1.15 mV (mean + 3 sigma).

The model bench sweeps the calibration over R·C from 0.78 to 1.25 of nominal (471 points) at each corner. It applies the replica's decision from a run of khafil_cal alone at all 32 codes, the comparator's offset from 0.02 to 2.20 mV (each corner's offset without mismatch, with 3 sigma either side), the replica's mismatch (±0.3%), the clock (±100 ppm), the table and the fitted filter's f-3dB at the chosen code, each term at its worst in both senses, and prints cal_error_worst_pct. The table was chosen from those sweeps with `python3 -m benches.model.table` on the four corners' model runs. Its rows cal_error_model (within 5%) and cal_error_model_aim (within 4%) are met at every corner. tests/test_model.py checks that with ideal OTAs and no offset the worst error is half the largest step, that the offset's sign moves the error its own way, and that a code beyond the fitted OTAs fails.

The cal bench (benches/cal.sp) runs khafil_lpf_cal at each corner in one ngspice transient, on the extracted core, with rtl/khafil_cal_ctrl.sv in Icarus through d_cosim. The clock and the control inputs come from 1.2 V sources through 1 kOhm with 1 ns edges, and the logic's outputs reach the analog blocks through buffers of the kit's devices (spice/khafil_cal_ctrl.sp). Three tones at 0.25, 1.5 and 2.5 MHz run from the start with the trim pins at 0000 and cal_en low. cal_en rises after cal_done, the clock stops, and benches/measure.py fits the three settled gains to a second-order low-pass for f0, Q and the f-3dB. It takes the edges and levels from the simulator's own time points, counts a trial only with its strobe, reads the code at two of the arrays' switch gates against the table, and takes the kick and settling of the output after cal_en rises. Over 8 mismatch samples at tt in the same run, the replica's code is 12 or 13, the calibrated code 7 in every sample, and the f-3dB 1.9860 to 1.9969 MHz.

`make crossings` runs the cal bench at four crossings of transistors and passives and `make code-step` a step of the trim pins from code 0 to 15 (doc/design_notes.rst, Calibration at the crossings). At commit 800894e the calibrated f-3dB there lay from -1.44 to +1.44%, with the codes that the model predicts, and the code step kicked the output by 38.8 mV and settled within 1 mV in 0.281 us.

The logic bench (benches/logic/run.py) runs a self-checking Icarus testbench around a model of the replica and comparator, built from the replica run's times. It sweeps R·C over 0.78 to 1.25 of nominal in 48 steps at comparator offsets of 0 and ±2 mV, checks each result against the search's exact answer and the table, and checks the trial timing, a reset during a search, cal_start during a search, cal_en toggled and a stopped clock. A reset test counts outputs that are unknown after reset. The flow bench (benches/flow/run.py) runs the kit's stock OpenROAD flow on the logic (flow/khafil_cal_ctrl) under build/flow and reads the route violations and each corner's slack with that corner's Liberty alone. The planted logic fault (tests/faults/cal_logic_sense.patch) keeps bit 3 on the wrong sense of the comparator, and the logic bench catches it.

## Layout

![khafil_lpf_cal as drawn](doc/layout.png)

The whole filter is drawn from its leaves. Each leaf is a klayout.db script that places the kit's PCells (library SG13_dev) and wires them by hand, with the layers, shapes, via stacks and PCell placement that they share in layout/drawing.py, and `make gds` draws them one after the other into build/gds. `make top` runs the logic through the kit's stock OpenROAD flow, and layout/khafil_lpf_cal.py places the leaves' cells and the logic's block (the flow's 6_final.gds) on one wiring channel and joins them with straight wires, with no general router. It also writes the LEF abstract (`make lef`, build/lef/khafil_lpf_cal.lef). The xschem symbols xschem/khafil_lpf_cal.sym and xschem/khafil_lpf.sym are written by xschem/symbols.py, and tests/test_symbols.py holds their pins against the subcircuits' port order.

Above the channel stand, from the left, the replica khafil_cal, the first core between its two trim arrays, the network khafil_rnet, and the second core between its arrays, so that each core's virtual grounds reach their arrays through the channel beside the core. The bias hangs below the channel under the replica, and the logic's block below it at the far left, away from the virtual grounds, with every one of its pins on its top edge (the flow's PLACE_PINS_ARGS). A pin at a leaf's bottom edge runs straight down on Metal3 to its net's Metal4 track in the channel. A pin at a leaf's side leaves into the gap beside the leaf and comes down on Metal5, the lowest pin nearest the leaf, so that no stub crosses a vertical of its own side. Where a vertical from above and one from below would meet, the net from above takes the higher track, and the script stops if the tracks can't be ordered so. The logic's supplies reach the channel on TopMetal1 from its rings. Every pin of the filter is a Metal4 track's end at the left edge.

| block | contents | area | wiring capacitance | own row, worst | verdict |
|---|---|---|---|---|---|
| khafil_core | one OTA with its CMFB (two in the filter) | 37,015 um² | 1,536 fF | core_gain_2mhz: 45.3803 dB (at least 32) at ss_hot | SIGNOFF PASS |
| khafil_trim | one integrating capacitor (four) | 9,989 um² | 339 fF | trim_span: 1.633268 (at least 1.58) at ss_cold | SIGNOFF PASS |
| khafil_rnet | the rppd network | 13,853 um² | 1,083 fF | rnet_ratio: 0.01989639 % (at least -0.5, at most 0.5) at ff_cold | SIGNOFF PASS |
| khafil_bias | the mirror tree | 5,917 um² | 341 fF | bias_block_outputs: -0.4748548 % (at least -3, at most 3) at ss_cold | SIGNOFF PASS |
| khafil_cal | the replica and comparator | 75,548 um² | 3,610 fF | cal_offset_drawn: 1.5155 mV (at least -2, at most 2) at ss_cold | SIGNOFF PASS |
| khafil_lpf_cal | the whole filter | 589,759 um² | 13,032 fF | top_f3db_code7: 1989229 Hz (at least 1900000, at most 2100000) at tt | SIGNOFF PASS |

Each block's figures come from its own configuration in the CI run at commit f425717 (`bash .ci/run` on a clean clone). Every one passes DRC under the kit's KLayout deck and LVS with Magic and netgen, and the top's LVS sees the logic as the flow's standard cells.

![khafil_core as drawn](doc/layout_core.png)

The core is drawn by layout/khafil_core.py, a klayout.db script that places the kit's PCells (library SG13_dev) and wires them by hand. `make gds` writes build/gds/khafil_core.gds in a few seconds, and `make layout-plot` draws doc/layout_core.png from it and doc/layout.png from the top (doc/layout_plot.py). Every device's W, L and ng, each resistor's w and l and each cap's side are constants at the top of the script.

The rows run across the core and are mirrored about its vertical axis, with the p half on the left. From the bottom up come the tail mirror with the CMFB tails, the input quad with the CMFB caps of the outputs beside it, the CMFB pairs with their degeneration resistors, the sink mirror, and one n-well with the first-stage loads, the CMFB diodes and two rows of drivers. Above them lie the sense dividers, and the split Cc on top of them. Sources and drains reach Metal2 tracks below their row and gates a Metal2 track above it. Metal3 spines join the tracks, the shared nets near the axis and each half's nets and the supplies outside the rows; the spines of the first-stage outputs x1p and x1n run 25 um from the axis, just outside the rows and clear of the other spines, since those nodes carry the second pole. Metal4 stubs bring the caps' plates to the spines. Substrate ties run between the NMOS bands, and n-well ties below, between and above the PMOS rows.

| devices | arrangement |
|---|---|
| xm1, xm2 | common-centroid quad, ABBA over BAAB, a dummy at each end of both rows (all terminals on vss) |
| xmbt, xmt, xmta1, xmta2, xmtb1, xmtb2 | one interdigitated mirror of two rows on ib_tail, 8 um fingers, the split CMFB tails spread along both rows and mirrored, xmbt at the centre |
| xm8, xm9, xmbs | interdigitated in two rows, one finger a unit, xm8 and xm9 exchanged between the rows, xmbs at the centre |
| xm3, xm4 | interdigitated in two rows, one 6 um finger a unit, exchanged between the rows, the odd finger of each at the centre of its row |
| xm6, xm7 | interdigitated in two rows, exchanged between the rows, the odd finger of each at the centre of its row |
| xmd, xmr | interdigitated, mirrored |
| xma1, xma2, xmb1, xmb2 | two rows with dummies, a and b in their own rows, mirrored |
| xrda, xrdb | beside the CMFB pairs, each across its own pair's split tails |
| xcap, xcbp, xrzp / xcan, xcbn, xrzn, xrxp / xrxn | mirrored about the axis; on each side the cap from x1 to j stands on the one from z to out, with Rz rising from z to j in the gap between the two sides |
| xrsp, xrup / xrsn, xrun / xrsr, xrur | common-centroid: one row of series units in the order p r n n r p, each chain starting at its middle with its four sense units, so that the three dividers share one centroid and a gradient along the row leaves their ratios alone |

Each divider resistor is drawn as straight series units (4 of 34.9 um and 14 for the upper resistor), joined alternately at the top and the bottom. LVS merges the units back into the schematic's resistors. xrc is the one bent resistor (three bends). Magic counts a bend as longer than the kit's model does, so its legs split the difference between the two counts.

The tail mirror's fingers are 8 um and the loads' and CMFB diodes' 6 um, wider than matching alone would ask. The extraction has one device for each finger, and with 54 fingers on ib_tail and 44 on cmc the extracted filter had no operating point at ss_cold (doc/design_notes.rst).

`signoff run signoff/khafil_core.toml` checks DRC with the kit's KLayout deck, LVS with Magic and netgen, and then simulates the extracted core in benches/core.sp. That bench closes the core as the lossless integrator, with Rin of 122.2 um rppd, about 5 pF of cap_cmim as the feedback and the lift as in the filter, and biases it through khafil_bias from 10 uA at ibias, as in the filter. Each output drives the ADC input (100 Ohm and 2 pF) and the next stage's 15.9 kOhm rppd. The OTA gain at 2 MHz is the output drive over the virtual grounds' difference, with a series source at each output (benches/measure.py core). The planted layout fault (tests/faults/layout_quad.patch) puts the drain of one xm1 unit on x1n, and LVS catches it. Its run at commit 0642ae0 ended in SIGNOFF PASS.

| figure | extracted (signoff run at 0642ae0) |
|---|---|
| core gain at 2 MHz, tt | 49.80 dB |
| core gain at 2 MHz, ss_cold | 49.67 dB |
| core gain at 2 MHz, ss_hot | 45.39 dB |
| core gain at 2 MHz, ff_cold | 53.81 dB |
| area | 36,840 um² |
| wiring capacitance | 1,469 fF |

The row core_gain_2mhz asks for at least 32 dB at every corner.

## Use

The checks need `signoff`, the project's sign-off command, which is installed on the design machines and in CI. Only a last line of SIGNOFF PASS from it is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. Every configuration in signoff/ ends in SIGNOFF PASS at commit f425717: the filter (khafil.toml), each drawn leaf (khafil_core, khafil_trim, khafil_rnet, khafil_bias and khafil_cal) and the drawn top (khafil_lpf_cal). signoff/pending lists, each with its reason, the fourth-order cascade that is not built yet, the comparator's late decision at ss_cold on the drawn replica, the two unmet stretch aims (power_aim and pm_differential_aim_fast_hot), the damping miss and the missed margin aim at two crossings, the own rule script that is not written and one listed test miss. ngspice with its d_cosim support for Icarus, Icarus Verilog, KLayout, Yosys, OpenROAD with OpenROAD-flow-scripts under FLOW_HOME, and the IHP SG13G2 kit under PDK_ROOT are needed as well, and a python3 with the packages of requirements.txt first on the PATH, for example from a virtual environment:

    python3 -m venv build/venv && build/venv/bin/pip install -r requirements.txt
    export PATH=$PWD/build/venv/bin:$PATH

The make targets run from the project's root:

    make sim          # the GDS, then f-3dB and THD at typical (ac and thd benches, no mismatch samples)
    make gds          # the drawn core, build/gds/khafil_core.gds
    make top          # the logic through the flow, then the whole filter and its LEF
    make layout-plot  # doc/layout.png of the whole filter and doc/layout_core.png of one core
    make check        # the pytest suite, the GDS, then signoff run on each configuration in signoff/
    make crossings    # loop, trim, THD and headroom at five crossings outside the locked corners, the cal bench at four, and the code step
    make code-step    # the trim pins stepped from code 0 to 15 under the cal bench's tones, fast and hot at 1.08 V
    make drift        # f-3dB at every code at the typical process, -40 and 105 C
    make plots        # the plots in doc/

On a fresh clone at commit 0642ae0, `make sim` built the GDS, extracted the core and ran the ac and thd benches in 380 CPU-seconds (user and system) on the machine's eight cores, and 4 min 18 s of wall time while other runs shared the cores. It printed f3db_hz = 2.0021e+06 and thd_db = -88.967 at tt. It also runs the thd bench at 105 C and 1.08 V, because `--corner tt` moves the fast-hot THD row to tt with its own temperature and supply.

`bash .ci/run` installs the Python packages of requirements.txt into build/venv and runs `make check`. On a clean clone beside ../shared at commit c2cacc5, with every leaf and the top drawn and an empty HOME, it took 21 min 8 s of wall time and 120.9 CPU-minutes (7,179 s user and 78 s system, from /usr/bin/time) on 8 cores, within the 180 CPU-minutes that CI may use and the 150 aimed at. The pytest suite passed (286 tests, 1 listed miss), and all seven configurations ended in SIGNOFF PASS. The run at commit f425717, whose figures the results give and whose drawn geometry is the same, took 22 min 37 s and 129.7 CPU-minutes. Before the leaves were drawn, on a clean clone at commit 586388f, with an empty HOME, it took 16 min 41 s of wall time and 109.2 CPU-minutes (6,506 s user and 47 s system, from /usr/bin/time) on 8 cores. The pytest suite passed (275 tests, 1 listed miss), and both signoff/khafil.toml and signoff/khafil_core.toml ended in SIGNOFF PASS. The budget is 180 CPU-minutes, aimed at 150, so that CI still lands within 120 minutes on a 2-core machine once the leaves are drawn and the cascade is added. No row's corners or samples were cut to get there: the extraction's parallel fingers are merged into one device with m (178 devices to 21 a core, layout/merge_fingers.py, handed to signoff with `extracted`), THD is taken from two periods after one of settling, and the cal bench's tones run over 2 us with the clock stopped after the search. `make plan-case` repeats the operating point that showed the planned NMOS second stage failing. The review findings, with the run that covers each and the crossings, are in doc/design_review.rst, and the failures met while designing are in doc/design_notes.rst.

## Model

The package khafil_model is the filter's model in numpy and scipy. It solves the Tow-Thomas equations of the differential half circuit for the two virtual grounds and the two outputs, with each OTA written as out = -A(jω)(vg - e):

    Y1 vg1 - (GQ + Yc1) o1 + G3 out = Gin vin + i1        o1 = -A1 (vg1 - e1)
    Y2 vg2 - G2 o1 - Yc2 out = i2                         out = -A2 (vg2 - e2)

Y1 and Y2 hold every admittance at each virtual ground (the resistors, the lift, the trim array's capacitance from its output and from its switches and plates, the OTA's input and the wiring). With vg = -o/A each enters the loop as Y/A, the negative conductance that raises Q and f-3dB when A at 2 MHz is nearly a negative real number. The sources i1 and i2 carry the resistors' noise currents and e1 and e2 each OTA's input noise or its third harmonic, k3 o³/4, so the same equations give the response, the output noise and HD3.

Its parameters come from runs that the model bench (the package benches/model, run as `python3 -m benches.model`) makes at each corner through signoff's header and netlist, with the extracted core:

| parameter | block run |
|---|---|
| each resistor's value and the capacitance at its ends | one kit rppd of each size in the filter, DC and 2 MHz |
| Yc and the switch and plate capacitance of each code | khafil_trim alone at each of the 16 codes, its virtual ground at its operating level, Y parameters at 2 MHz |
| A1(jω), A2(jω) at codes 0, 2, 3, 7 and 15, and each OTA's input capacitance | each integrator cut from the filter with its core, trim arrays, resistors, wire loads, ADC load and the filter's own bias, AC from 1 kHz to 1 GHz; A is fitted by the rational function (AAA) of least degree that meets every sample within 1e-5 (11 poles for each OTA at tt in the model run of `make plots` at commit 0642ae0), and a fit that misses any sample by more than 1e-3 fails the bench |
| each OTA's input noise, white level and 1/f corner | the same block with its virtual grounds held, .noise referred to the input |
| each OTA's k3 at 400 kHz | the same block driven so that its output swings 0.8 Vppd at 400 kHz, transient, from the third harmonic at the virtual ground |

The bench then simulates the transistor filter at codes 0, 2, 3, 7 and 15 and prints f3db_err_pct, the worst of the model's five errors in f-3dB, which the locked row model_f3db holds within ±3%. It also prints, at code 7, the model's noise, HD3 at full scale, dynamic range and the SNDR of a coherent record of 2^16 points with the model's noise drawn from a fixed seed (model_noise_uvrms, model_hd3_db, model_dynamic_range_db, model_sndr_db), and leaves the fitted model in model.json of its run folder for doc/model_plots.py. tests/test_model.py checks the model against known answers: an ideal Butterworth biquad, the finite-gain DC gain in closed form, the noise gains of the design review (R3 ΣG at vg1 and (1 + R2/Rlift2) R3/RQ), a white-noise record and integral, a pure third-order term, and the trim's admittance, and it checks that a missing or garbled run file fails.

Across the four corners the model's f-3dB stays within 0.32% of the transistors' at codes 0, 2, 3, 7 and 15 (worst +0.316% at ff_cold, code 0, in the signoff run of the CI run at commit 586388f), against the ±3% of the row model_f3db. On revision 1 it stayed within 0.04%. Every error of revision 2 is positive, and at each corner the largest is at code 0, the highest f-3dB. Its cause has not been traced. Its noise at tt is 118.8 uVrms against the noise bench's 118.2, and its HD3 at full scale lies 0.5 to 1.1 dB below the transistors' THD at every corner (-81.6 against -80.6 dB at ss_hot). Under the planted trim fault it moves with the transistors (doc/design_review.rst, R6). The datasheet gives its figures at each corner.

The bench has five parts. blocks.py runs the blocks and fits them (the fits themselves are in fitting.py), replica.py runs khafil_cal alone at its 32 codes and takes each code's charge and the comparator's sampling instant, predict.py gives the fitted model's f-3dB at each code and its figures at code 7, calibrate.py sweeps the calibration over R·C (Corner calibration), and compare.py runs the transistor filter and takes the error. table.py, run by hand on the four corners' model runs, prints the table that the logic holds.

The benches, the tests and the plot scripts import the model as `import khafil_model` from the project's root, and an integrator does the same from a clone, with its root on PYTHONPATH and no install step. A model bench run leaves model.json in its folder, which gives the fitted model at that corner:

    export PYTHONPATH=/path/to/khafil
    python3 -c 'import json, khafil_model; m = khafil_model.from_description(json.load(open("model.json"))); print(m.f3db(7))'

Filter.response, noise_density and hd3_db then give the response, the output noise density and HD3 at any frequency and code, and khafil_model.record a coherent long record.

Our first model took its blocks' bias from 10 uA bench sources and came out 0.93% high at code 0, since khafil_bias then handed each core 11.1 uA (doc/design_notes.rst). The model bench cuts each block from the filter's netlist with the filter's own bias.

## Benches

Each bench includes benches/fixture.sp. The fixture feeds the input from 200 Ohm per side, loads each output with 100 Ohm and 2 pF, feeds vcm through 1 kOhm and the trim bits through 1 kOhm, and sinks 10 uA into ibias from a current source. The CPU times were taken with `/usr/bin/time signoff sim signoff/khafil.toml BENCH --corner tt -j 1` of each bench alone on a clean clone at commit 586388f, user and system time, with the extraction, the mismatch samples at tt and the runs of the rows with `at` included. Four ran side by side on the eight cores.

| bench | prints | CPU time at tt |
|---|---|---|
| ac | f3db_hz, gain_dc_db at code 7, cm_error_mv, and the DC currents out of the IP at vcm and each input pin, vcm_current_ua, inp_current_ua and inn_current_ua | 13 s |
| trim | f3db_hz at the best of the 16 codes, and each code's f-3dB and the best code's response for the plots | 26 s |
| loop | ota_gain_db, pm_dm_deg, pm_cm_deg, zeta_dm, zeta_cm for each OTA at codes 0 and 15 | 145 s, three runs |
| thd | thd_db of two periods at 400 kHz after one of settling, swing_v | 1,146 s, 32 runs (tt, fast and hot, 30 mismatch samples) |
| noise | vn_uvrms, and vn_resistors_uvrms from the resistors alone | 10 s |
| offset | vos_mv of one mismatch sample, cm_error_mv | 107 s for 30 samples |
| power | p_mw after a supply ramp from zero, startup_cm_mv | 10 s, two runs |
| bias | tail1_ua, sink1_ua, tail2_ua and sink2_ua, the current that khafil_bias delivers into each core's tail and sink diodes | 15 s, three runs |
| startup | cm_error_mv and diff_error_mv at codes 0 and 15: the output common mode less vcm and the differential output less its operating point, 40 us after the bench current arrives, with vdd ramped over 100 us and the bench current 20 us after it | 258 s, with the 30 mismatch samples of startup_difference_mismatch |
| headroom | least vds - vdsat of each device group over a period at 0.84 Vppd in | 92 s, two runs |
| model | f3db_err_pct, the worst error of the model's f-3dB against the transistors' at codes 0, 2, 3, 7 and 15, the model's noise, HD3, dynamic range and SNDR at code 7, and cal_error_worst_pct, the worst calibrated error over R·C 0.78 to 1.25 | 151 s |
| miller | khafil_gain_db, miller_gain_db and advantage_db, the least OTA gain at 2 MHz of the filter around Khafil's core and around a Miller-compensated OTA, with each one's least differential margin, and khafil_slope_db_dec and miller_slope_db_dec, the least steep slope of each side's OTA gain from 1 to 10 MHz | 29 s |
| cal | f3db_hz, f0_hz, q and passband_db of khafil_lpf_cal after its own calibration, replica_code, code_first and code_last (the code at two arrays' switch gates), code_agrees, trials, done, cal_time_us, charge_ns_min and charge_ns_max, kick_mv and settle_us after cal_en rises, replica_ua | 2,031 s, nine runs (tt and 8 mismatch samples) |
| cal_block | offset_mv of khafil_cal's comparator alone, from a search on its input, decision_ns, and replica_ua, the replica's idle current | 445 s, 32 runs (30 mismatch samples at tt, fast and hot at 1.08 and 1.32 V) |
| logic | failures and unknown_outputs of the logic's testbench and reset test, no corners | 1 s |
| flow | route_violations, setup and hold slack at the slow and fast corners, derate_percent, no corners | 86 s |

The leaves were schematics in those runs. On the drawn leaves at commit f9ba685 one cal run at tt takes 86 CPU-seconds with KLU (411 without), the model bench at tt 230 s and cal_block's two fast and hot runs 36 s, since those three run the extracted replica's transients with KLU.

The drawn leaves' and the top's configurations each hold one bench on that block alone, timed the same way with `signoff sim signoff/NAME.toml BENCH --corner tt -j 1` on the files of commit f9ba685.

| configuration | bench | prints | CPU time at tt |
|---|---|---|---|
| khafil_core | core | ota_gain_db, the core's gain at 2 MHz closed as the lossless integrator | not timed alone |
| khafil_trim | trim_block | c0_pf, c7_pf, c15_pf and span, the array's capacitance from vg to out at codes 0, 7 and 15 at 2 MHz | 2 s |
| khafil_rnet | rnet_block | ratio_error_pct, the worst error of RQ/Rin, R2/Rin and R3/Rin on either side and of each resistor against its twin | 2 s |
| khafil_bias | bias_block | spread_pct, the worst output current into a core's reference diode less the 10 uA at ibias | 2 s |
| khafil_cal | cal_block | offset_mv of the drawn comparator without mismatch, decision_ns, replica_ua | see cal_block above |
| khafil_lpf_cal | top | f3db_hz of the whole extracted filter at code 7 through the trim pins, with KLU | 39 s |

The loop and headroom benches are commands (benches/run.py) that write their deck for whichever netlist stands in the core, schematic or extracted. Every command bench (loop, headroom, model and miller) stops with an error when the netlist that signoff hands over is missing or holds no khafil_core, so the schematic core never stands in for a missing extraction (tests/test_netlist_lookup.py). The loop bench opens each loop with a series voltage source and a current source (Middlebrook's method), at each OTA's outputs for the differential loop and at the CMFB output for the common-mode loop. benches/probe.py writes the probed copy of the filter in the run's folder, with the core opened at cmc: between the OTA and CMFB instances of the schematic, or in the flat extraction at the gates of the OTA's PMOS loads, found by the devices. At OTA1's output the open loop has a pole in the right half-plane, because the loop through R2, OTA2, R3 and RQ does not pass the probe, so a phase margin there proves nothing alone. The bench therefore also fits one rational model (AAA) to the responses of each current injection run, whose poles are the closed loop's, and prints the least damping ratio of the poles up to 500 MHz, 4.5 times the highest unity crossing (112 MHz, ff_cold), negative for a pole in the right half-plane: zeta_dm for the differential runs and zeta_cm for the common-mode runs. A fit that misses the responses by more than 1e-3 fails the bench.

The headroom bench copies the terminal voltages of each signal-path device of both cores onto a replica of the same size through ideal controlled sources, which load nothing, and takes vds and vdsat from the replica's operating point, since the extraction renumbers the devices themselves. benches/run.py writes the replicas from the schematic's devices and sizes, with the names of the nets in whichever netlist stands in the core.

The margins, the damping ratios, the OTA gain at 2 MHz (of both benches), the THD and the resistor-only noise are computed by benches/measure.py, which tests/test_measure.py checks against known answers, the damping ratios also on macromodel loops in ngspice: one stable although its open loop at the probe has a pole in the right half-plane, and two unstable ones, one of them a positive loop to which the phase margin gives +118.7 deg. tests/test_probe.py checks the probed copies and the decks that benches/run.py writes.

The miller bench (benches/miller/run.py) is a comparison and not part of the IP. It runs the loop bench's differential injections twice, on the filter around Khafil's core and around khafil_core_miller, which is khafil_cmfb with an OTA of the same devices and currents compensated by a plain Miller capacitor and a nulling resistor. That OTA has 1.15 pF and 1.7 kOhm, sized for Khafil's least differential margin at tt on the extracted core (53.42 deg on both sides). Khafil's side is the extracted core and the Miller side a schematic. The row compensation_advantage asks for 10 dB more gain at 2 MHz than the Miller OTA gives, and it gates: the advantage is 11.46 dB at tt, 10.94 dB at ss_cold, 10.11 dB at ss_hot and 12.39 dB at ff_cold.

The miller bench also prints the slope of each OTA's gain from 1 to 10 MHz, taken between its values at the two ends of that decade (benches/measure.py), and the least steep over both OTAs and codes 0 and 15 on each side: -29.4 dB/decade for Khafil's OTA against -19.6 for the Miller OTA at tt, and -30.4 against -19.6 at ss_hot (`signoff sim signoff/khafil.toml miller --corner tt,ss_hot` of `make plots` at commit 0642ae0). doc/ota_gain.png draws both from 100 kHz to 100 MHz at code 15. Khafil's OTA stays flat at 54.5 dB up to 1 MHz at tt and falls at -36.5 dB/decade from 2 to 5 MHz and at -25 to -28 dB/decade from 10 to 50 MHz, while the Miller OTA's gain is already 10.5 dB down at 1 MHz and falls at -19.8 dB/decade from 2 to 5 MHz. The slope of -40 dB/decade of the compensation's reference (Panov, Part two, "Two-stage OpAmp with -40dB/decade slope of the gain") shows only near 2 to 5 MHz, since below 1 MHz the filter's resistors set the OTA's gain, and above it the zero of the split Cc, 1/(2π·2Cc·Rx) near 13 MHz, flattens it; the gain at 2 MHz is what the compensation buys.

The core bench (benches/core.sp, in signoff/khafil_core.toml) stands apart. It simulates the extracted core alone, as described under Layout, and prints ota_gain_db.
