# Khafil

Khafil is a fully differential second-order active-RC low-pass filter for the IHP SG13G2 1.2 V core. It sets a 2 MHz Butterworth corner in front of the monitor ADC of an optical-link transceiver and passes 0.8 Vppd at 0.54 V common mode with unity gain. The filter is a Tow-Thomas biquad with two OTAs. Each OTA is a two-stage amplifier whose split Miller capacitor, with Rx from the junction of its halves to a shared centre, makes its gain fall at -40 dB/decade through the pass band. A 4-bit capacitor array trims the corner.

The circuit is hand-written SPICE on the kit's devices (sg13_lv_nmos, sg13_lv_pmos, rppd, rhigh, cap_cmim) and is simulated in ngspice. Nothing is drawn yet, so every figure below comes from the schematic with estimated wire loads.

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
| khafil_lpf | spice/khafil_lpf.sp | top level: two cores, four trim arrays, the rppd network with the lift resistors, the bias |
| khafil_core | spice/khafil_core.sp | one OTA and its CMFB |
| khafil_ota | spice/khafil_ota.sp | NMOS pair, PMOS common-source second stage, split Cc with Rx |
| khafil_cmfb | spice/khafil_cmfb.sp | differential-difference CMFB amplifier with compensated rhigh sense dividers |
| khafil_bias | spice/khafil_bias.sp | mirror tree from the 10 uA bench current |
| khafil_trim | spice/khafil_trim.sp | 3.74 pF fixed plus 0.18, 0.36, 0.72 and 1.44 pF switched units |

| pin | use |
|---|---|
| inp, inn | input, 0.8 Vppd full scale at 0.54 V common mode, from 200 Ohm per side |
| outp, outn | output at 0.54 V common mode, into the ADC input (100 Ohm and 2 pF per side) |
| vcm | 0.54 V reference through at most 1 kOhm, which the replica dividers load with about 1.3 uA |
| ibias | 10 uA sunk into the IP |
| trim3..trim0 | static trim code, 1.2 V CMOS levels, 0111 nominal |
| vdd, vss | 1.08 to 1.32 V, -40 to 105 C |

## Results

All figures come from one run of `signoff run signoff/khafil.toml` on the schematic, with the worst value over the corners that each row names. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 105 C) and ff_cold (1.32 V, -40 C), with the passives at wcs for the slow corners and bcs for the fast one. The layout, the extraction and the model are not built yet, so no row is met on an extracted netlist.

| row | limit | worst | where | status |
|---|---|---|---|---|
| f-3dB, best trim code | 1.9 to 2.1 MHz | 1.958 MHz (code 3) | ss_cold | met, schematic |
| f-3dB, code 7 (corner_typical) | 1.9 to 2.1 MHz | 2.0005 MHz | tt | met, schematic |
| passband gain | -0.5 to 0.5 dB | -0.171 dB | ss_hot | met, schematic |
| OTA gain at 2 MHz, by injection | at least 32 dB | 36.0 dB | ss_hot | met, schematic |
| differential loop phase margin | at least 45 deg | 50.4 deg | ff_cold, OTA2, code 15 | met, schematic |
| CMFB loop phase margin | at least 45 deg | 55.7 deg | ff_cold, OTA2, code 0 | met, schematic |
| THD, 0.8 Vppd, 400 kHz | at most -60 dB | -73.1 dB | ss_hot | met, schematic |
| THD stretch | at most -70 dB | -86.9 dB | tt | met, schematic |
| output noise, 1 kHz to 4 MHz | at most 180 uVrms | 130.2 uVrms (resistors alone 95 uVrms) | tt | met, schematic |
| noise stretch | at most 120 uVrms | 130.2 uVrms | tt | missed, schematic |
| offset, mean + 3 sigma, 30 samples | within 20 mV | 8.0 mV | tt | met, schematic |
| power | at most 2.4 mW | 1.98 mW | tt | met, schematic |
| Python model against transistors | within 3% | not built | | pending |

The configuration adds rows of the project's own. The loop bench also runs at the fast process and 105 C at 1.08 and 1.32 V (OTA gain 41.2 dB, differential margin 52.1 deg at worst), where the input pair has the least drain headroom. The output common mode stays within 4.7 mV of vcm at every corner with vcm through 1 kOhm, and within 5.2 mV 6 us after a 1 us supply ramp from zero. Over the 30 mismatch samples the output common mode spreads from -14 to +16 mV, which signoff/pending records. The closed-loop poles (rows stability_differential and stability_common_mode, at least 0.4, and both again at the fast process and 105 C) are damped at least 0.708 differentially, where the least damped pair is the filter's own (ss_hot), and 0.741 in common mode (ff_cold, OTA2, code 0); at the fast process and 105 C at least 0.700 and 0.738 (`signoff sim` of the loop bench at each corner).

![Bode plot at tt](doc/bode.png)

![0.8 Vppd sine at tt](doc/sine.png)

The two plots are drawn by `make plots` (doc/plots.py) from the ac and thd benches at tt.

## Use

The checks need `signoff`, the project's sign-off command, which is installed on the design machines and in CI. Only a last line of SIGNOFF PASS from it is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. Until the model exists the verdict is SIGNOFF OPEN, with the one unbuilt row, model_f3db, on that list. ngspice and the IHP SG13G2 kit under PDK_ROOT are needed as well.

    make sim      # the Bode and sine benches at typical
    make check    # the pytest suite, then signoff run on each configuration in signoff/

`bash .ci/run` installs the Python packages of requirements.txt into build/venv and runs `make check`. On a clean clone it took 62 s of wall time and 3.7 CPU-minutes. `make plan-case` repeats the operating point that showed the planned NMOS second stage failing. The review findings, with the run that covers each, are in doc/design_review.rst, and the failures met while designing are in doc/design_notes.rst.

## Benches

Each bench is a plain ngspice deck in benches/ that includes benches/fixture.sp. The fixture feeds the input from 200 Ohm per side, loads each output with 100 Ohm and 2 pF, feeds vcm through 1 kOhm and the trim bits through 1 kOhm, and sinks 10 uA into ibias from a current source. The CPU times were taken with `signoff sim` at tt on one core.

| bench | prints | CPU time at tt |
|---|---|---|
| ac | f3db_hz, gain_dc_db at code 7, cm_error_mv | 1.7 s |
| trim | f3db_hz at the best of the 16 codes | 7.3 s |
| loop | ota_gain_db, pm_dm_deg, pm_cm_deg, zeta_dm, zeta_cm for each OTA at codes 0 and 15 | 4.3 s a corner |
| thd | thd_db of the last four periods at 400 kHz | 7.5 s |
| noise | vn_uvrms, and vn_resistors_uvrms from the resistors alone | 2.7 s |
| offset | vos_mv of one mismatch sample, cm_error_mv | 15.4 s for 30 samples |
| power | p_mw after a supply ramp from zero, startup_cm_mv | 2.5 s |

The loop bench opens each loop with a series voltage source and a current source (Middlebrook's method), at each OTA's outputs for the differential loop and at the CMFB output for the common-mode loop. Its copy of the filter, benches/loop_probe.sp, is generated from spice/khafil_lpf.sp and spice/khafil_core.sp by benches/probe.py. At OTA1's output the open loop has a pole in the right half-plane, because the loop through R2, OTA2, R3 and RQ does not pass the probe, so a phase margin there proves nothing alone. The bench therefore also fits one rational model (AAA) to the responses of each current injection run, whose poles are the closed loop's, and prints the least damping ratio of the poles up to 300 MHz, negative for a pole in the right half-plane: zeta_dm for the differential runs and zeta_cm for the common-mode runs. A fit that misses the responses by more than 1e-3 fails the bench. The margins, the damping ratios, the OTA gain at 2 MHz, the THD and the resistor-only noise are computed by benches/measure.py, which tests/test_measure.py checks against known answers, the damping ratios also on macromodel loops in ngspice: one stable although its open loop at the probe has a pole in the right half-plane, and two unstable ones, one of them a positive loop to which the phase margin gives +118.7 deg.
