# Khafil

Khafil is a fully differential second-order active-RC low-pass filter for the IHP SG13G2 1.2 V core. It sets a 2 MHz Butterworth corner in front of the monitor ADC of an optical-link transceiver and passes 0.8 Vppd at 0.54 V common mode with unity gain. The filter is a Tow-Thomas biquad with two OTAs. Each OTA is a two-stage amplifier whose split Miller capacitor, with Rx from the junction of its halves to a shared centre, makes its gain fall at -40 dB/decade through the pass band. A 4-bit capacitor array trims the corner.

The circuit is hand-written SPICE on the kit's devices (sg13_lv_nmos, sg13_lv_pmos, rppd, rhigh, cap_cmim) and is simulated in ngspice. One core (khafil_core) is drawn and passes DRC and LVS, as described under Layout. The filter's own configuration still simulates the schematic, so every figure under Results comes from the schematic with estimated wire loads.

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

All figures come from one run of `signoff run signoff/khafil.toml` on the schematic, with the worst value over the corners that each row names. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 105 C) and ff_cold (1.32 V, -40 C), with the passives at wcs for the slow corners and bcs for the fast one. The model is not built yet, and no row of this table is run on the extracted core yet.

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

## Layout

![khafil_core as drawn](doc/layout.png)

The core is drawn by layout/khafil_core.py, a klayout.db script that places the kit's PCells (library SG13_dev) and wires them by hand. `make gds` writes build/gds/khafil_core.gds in a few seconds, and `make layout-plot` draws doc/layout.png from it (doc/layout_plot.py). Every device's W, L and ng, each resistor's w and l and each cap's side are constants at the top of the script, so a retune is a one-line edit there.

The rows run across the core and are mirrored about its vertical axis, with the p half on the left. From the bottom up come the tail mirror, the input quad with the CMFB caps beside it, the CMFB pairs, the sink mirror and one n-well with the PMOS rows. The split Cc sits on top, its lower two caps (xcbp, xcbn) over the sense dividers, with Rx and xrc in the gap between the two halves. Sources and drains reach Metal2 tracks below their row and gates a Metal2 track above it. Metal3 spines join the tracks, the shared nets near the axis and each half's nets and the supplies outside the rows. Metal4 stubs bring the caps' plates to the spines. Substrate ties run between the NMOS bands and n-well ties at both ends of the well.

| devices | arrangement |
|---|---|
| xm1, xm2 | common-centroid quad, ABBA over BAAB, a dummy at each end of both rows (all terminals on vss) |
| xmbt, xmt, xmta, xmtb | one interdigitated mirror of two rows on ib_tail, xmta and xmtb mirrored, xmbt at the centre |
| xm8, xm9, xmbs | interdigitated, one finger a unit, xm8 and xm9 exchanged across the axis, xmbs at the centre |
| xm3, xm4 | interdigitated, one finger a unit, exchanged across the axis |
| xmd, xmr | interdigitated, mirrored |
| xma1, xma2, xmb1, xmb2 | common-centroid, two rows with dummies, a and b exchanged across the axis |
| xcap, xcbp / xcan, xcbn, xrxp / xrxn | mirrored about the axis |
| xrsp, xrup / xrsn, xrun / xrsr, xrur | one row of series units, p, r and n interleaved unit by unit |

Each divider resistor is drawn as straight series units (4 of 34.9 um and 14 of 36.035 um), joined alternately at the top and the bottom, so that the three dividers can be interleaved. LVS merges the units back into the schematic's resistors. xrc is the one bent resistor (three bends). Magic counts a bend as longer than the kit's model does, so its legs of 37.805 um split the difference: LVS reads 154.76 um (+0.5%) and the extracted netlist simulates 153.25 um (-0.5%) against the schematic's 154 um. The csr and cur caps sit beside csp and cup on the left, which is the one part of the core that is not mirrored.

`signoff run signoff/khafil_core.toml` checks DRC with the kit's KLayout deck, LVS with Magic and netgen, and then simulates the extracted core in benches/core.sp. That bench closes the core as the lossless integrator, with Rin of 122.2 um rppd, about 5 pF of cap_cmim as the feedback and the lift as in the filter. Each output drives the ADC input (100 Ohm and 2 pF) and the next stage's 15.9 kOhm rppd. The OTA gain at 2 MHz is the output drive over the virtual grounds' difference, with a series source at each output (benches/measure.py core). The planted layout fault (tests/faults/layout_quad.patch) puts the drain of one xm1 unit on x1n, and LVS catches it.

| figure | extracted | schematic |
|---|---|---|
| OTA gain at 2 MHz, tt | 39.83 dB | 40.07 dB |
| OTA gain at 2 MHz, ss_cold | 39.36 dB | 39.56 dB |
| OTA gain at 2 MHz, ss_hot | 35.23 dB | 35.44 dB |
| OTA gain at 2 MHz, ff_cold | 44.48 dB | 44.78 dB |
| area | 33,924 um² | |
| wiring capacitance | 1,529 fF | |

The row core_gain_2mhz asks for at least 32 dB at every corner.

## Use

The checks need `signoff`, the project's sign-off command, which is installed on the design machines and in CI. Only a last line of SIGNOFF PASS from it is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. Until the model exists, signoff/khafil.toml ends in SIGNOFF OPEN, with the one unbuilt row, model_f3db, on that list. signoff/khafil_core.toml, the drawn core's configuration, ends in SIGNOFF PASS. ngspice, KLayout and the IHP SG13G2 kit under PDK_ROOT are needed as well.

    make sim          # the Bode and sine benches at typical
    make gds          # the drawn core, build/gds/khafil_core.gds
    make layout-plot  # doc/layout.png from it
    make check        # the pytest suite, then signoff run on each configuration in signoff/

`bash .ci/run` installs the Python packages of requirements.txt into build/venv and runs `make check`. On a clean clone it took 62 s of wall time and 3.7 CPU-minutes before the core was drawn. The core's GDS and its own run (DRC, LVS, extraction, the core bench and the layout fault) add about 12 s of wall time, measured alone. `make plan-case` repeats the operating point that showed the planned NMOS second stage failing. The review findings, with the run that covers each, are in doc/design_review.rst, and the failures met while designing are in doc/design_notes.rst.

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

The core bench (benches/core.sp, in signoff/khafil_core.toml) stands apart. It simulates the extracted core alone, as described under Layout, prints ota_gain_db and takes about 4 s at tt with its extraction.

The loop bench opens each loop with a series voltage source and a current source (Middlebrook's method), at each OTA's outputs for the differential loop and at the CMFB output for the common-mode loop. Its copy of the filter, benches/loop_probe.sp, is generated from spice/khafil_lpf.sp and spice/khafil_core.sp by benches/probe.py. At OTA1's output the open loop has a pole in the right half-plane, because the loop through R2, OTA2, R3 and RQ does not pass the probe, so a phase margin there proves nothing alone. The bench therefore also fits one rational model (AAA) to the responses of each current injection run, whose poles are the closed loop's, and prints the least damping ratio of the poles up to 300 MHz, negative for a pole in the right half-plane: zeta_dm for the differential runs and zeta_cm for the common-mode runs. A fit that misses the responses by more than 1e-3 fails the bench. The margins, the damping ratios, the OTA gain at 2 MHz, the THD and the resistor-only noise are computed by benches/measure.py, which tests/test_measure.py checks against known answers, the damping ratios also on macromodel loops in ngspice: one stable although its open loop at the probe has a pole in the right half-plane, and two unstable ones, one of them a positive loop to which the phase margin gives +118.7 deg.
