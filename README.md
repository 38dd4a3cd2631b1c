# Khafil

Khafil is a fully differential second-order active-RC low-pass filter for the IHP SG13G2 1.2 V core. It sets a 2 MHz Butterworth corner in front of the monitor ADC of an optical-link transceiver and passes 0.8 Vppd at 0.54 V common mode with unity gain. The filter is a Tow-Thomas biquad with two OTAs. Each OTA is a two-stage amplifier whose split Miller capacitor, with Rx from the junction of its halves to a shared centre, makes its gain fall at -40 dB/decade through the pass band. A 4-bit capacitor array trims the corner. The datasheet for integrators is [doc/datasheet.md](doc/datasheet.md).

The circuit is hand-written SPICE on the kit's devices (sg13_lv_nmos, sg13_lv_pmos, rppd, rhigh, cap_cmim) and is simulated in ngspice. The core (khafil_core, one OTA with its CMFB) is drawn, passes DRC and LVS under the kit's decks, and is simulated from its extraction in every bench of the filter. The bias, the trim arrays and the resistor network of the top level are still schematics with estimated wire loads.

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
| khafil_core | spice/khafil_core.sp | one OTA and its CMFB, drawn by layout/khafil_core.py |
| khafil_ota | spice/khafil_ota.sp | NMOS pair, PMOS common-source second stage, split Cc with Rx |
| khafil_cmfb | spice/khafil_cmfb.sp | differential-difference CMFB amplifier with compensated rhigh sense dividers and a resistor across the sense points |
| khafil_bias | spice/khafil_bias.sp | mirror tree from the 10 uA bench current |
| khafil_trim | spice/khafil_trim.sp | 3.74 pF fixed plus 0.18, 0.36, 0.72 and 1.44 pF switched units |

| pin | use |
|---|---|
| inp, inn | input, 0.8 Vppd full scale at 0.54 V common mode, from 200 Ohm per side. Each pin sources 5.1 uA into the driving stage, the lift current through Rin. |
| outp, outn | output at 0.54 V common mode, into the ADC input (100 Ohm and 2 pF per side) |
| vcm | 0.54 V reference through at most 1 kOhm. The CMFB's replica dividers run from vdd and push 1.38 uA into vcm, so its buffer must sink that current. |
| ibias | 10 uA ±10% sunk into the IP |
| trim3..trim0 | static trim code, 1.2 V CMOS levels, 0111 nominal |
| vdd, vss | 1.08 to 1.32 V, -40 to 105 C |

The DC pin currents are those that the ac bench prints at the operating point at tt (vcm_current_ua, inp_current_ua and inn_current_ua, each positive out of the IP), on the extracted core in `make sim` at commit 8ed4ab8.

## Results

The extracted figures come from one run of `signoff run signoff/khafil.toml` at commit 12957f0, which ended in SIGNOFF PASS, with the worst value over the corners that each row names. The schematic figures come from `signoff sim --schematic` of each bench at each corner, at commits a934cee and 848fb93, whose circuits are the same. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 105 C) and ff_cold (1.32 V, -40 C), with the passives at wcs for the slow corners and bcs for the fast one. Mismatch rows use 30 samples at tt.

| row | limit | schematic | extracted core | where (extracted) | status |
|---|---|---|---|---|---|
| f-3dB, best trim code | 1.9 to 2.1 MHz | 1.961 MHz (ss_hot), no figure at ss_cold | 2.045 MHz (code 2) | ss_cold | met |
| f-3dB, code 7 (corner_typical) | 1.9 to 2.1 MHz | 1.9934 MHz | 1.9956 MHz | tt | met |
| passband gain | -0.5 to 0.5 dB | -0.150 dB | -0.150 dB | ff_cold | met |
| OTA gain at 2 MHz, by injection | at least 32 dB | 35.59 dB | 35.37 dB | ss_hot | met |
| differential loop phase margin | at least 45 deg | 52.3 deg | 51.6 deg | ff_cold, code 15 | met |
| CMFB loop phase margin | at least 45 deg | 53.9 deg | 54.2 deg | ff_cold | met |
| THD, 0.8 Vppd, 400 kHz | at most -60 dB | -78.47 dB | -78.31 dB | ss_hot | met |
| THD stretch | at most -70 dB | -87.77 dB | -87.59 dB | tt | met |
| output noise, 1 kHz to 4 MHz | at most 180 uVrms | 115.53 uVrms | 115.61 uVrms (resistors alone 88.6) | tt | met |
| noise stretch | at most 120 uVrms | 115.53 uVrms | 115.61 uVrms | tt | met |
| offset, mean + 3 sigma | within 20 mV | 7.15 mV | 5.82 mV | tt | met |
| power | at most 2.4 mW | 2.247 mW | 2.247 mW | tt | met |
| Python model against transistors, f-3dB at codes 0, 7 and 15 | within 3% | not run | +0.037% | ss_cold, code 15 | met |

The shifts from the schematic to the extraction stay under 1 dB, 2 deg and 1% except in the least damping ratios of the closed-loop poles and in the mismatch rows, whose causes doc/design_review.rst gives. The schematic's trim bench at ss_cold stopped at code 0, where the operating point failed (doc/design_notes.rst).

The configuration adds rows of the project's own, all met on the extracted core except the stretch row compensation_advantage, which gates nothing (under Benches):

| own row | limit | extracted | where |
|---|---|---|---|
| OTA gain at 2 MHz, fast process at 105 C, 1.08 and 1.32 V | at least 32 dB | 40.57 dB | 1.08 V |
| differential margin there | at least 45 deg | 53.4 deg | 1.32 V |
| least damping of the closed-loop poles, differential | at least 0.4 | 0.693 | ff_cold |
| least damping of the closed-loop poles, common mode | at least 0.4 | 0.792 | ff_cold |
| both, fast process at 105 C | at least 0.4 | 0.707 and 0.836 | 1.08 V |
| output common mode less vcm, vcm through 1 kOhm | within 10 mV | 2.94 mV | ss_hot |
| output common mode over 30 mismatch samples | within 10 mV | -4.05 to +4.50 mV | tt |
| output common mode 6 us after a 1 us supply ramp | within 10 mV | 3.60 mV | ss_hot |
| least vds - vdsat over a period at full swing, per device group | at least 50 mV | 62.5 mV (input pair) | ss_hot |
| the same, fast process at 105 C and 1.08 V | at least 50 mV | 84.8 mV | |
| THD there | at most -60 dB | -79.99 dB | |
| output swing of the THD bench | at least 0.8 Vppd | 0.822 Vppd | ss_cold |
| THD over 30 mismatch samples | at most -60 dB | -87.35 dB | tt |
| OTA gain at 2 MHz over a Miller-compensated OTA of the same tt margin (stretch) | at least 10 dB | 1.50 dB, unmet | ss_hot |

| device group, least vds - vdsat at ss_hot | extracted |
|---|---|
| OTA tail | 85.0 mV |
| OTA input pair | 62.5 mV |
| first-stage loads | 336.5 mV |
| second-stage drivers | 107.8 mV |
| second-stage sinks | 107.7 mV |
| CMFB tails | 69.7 mV |
| CMFB pairs on the sense points | 80.2 mV |
| CMFB pairs on the vcm replica | 105.2 mV |

![Bode plot at tt](doc/bode.png)

![0.82 Vppd sine at tt](doc/sine.png)

`make plots` draws these and the datasheet's plots with doc/plots.py and doc/model_plots.py, all on the extracted core. Each PNG names its run (the `signoff sim` command and the commit) in its Source text, and the figures in its legend come from that run. The transistor plots in doc/ come from the runs at commit a894e86, which took 24 minutes and 41 CPU-minutes on two cores, and the model's from the model bench at every corner at commit 40ef6a6 (8.7 CPU-minutes). No circuit changed between them.

| plot | shows | bench and corners |
|---|---|---|
| doc/bode.png | magnitude and phase, code 7 | ac at tt |
| doc/sine.png | the output at 0.84 Vppd in, 400 kHz | thd at tt |
| doc/corners.png | magnitude with each corner's best trim code | trim at every corner |
| doc/trim.png | f-3dB against trim code, with the limits of 1.9 and 2.1 MHz | trim at every corner |
| doc/loops.png | loop gain and phase of the differential and CMFB loops of both OTAs by injection, code 15, with the phase moved by whole turns so that the margin is read above -180 deg | loop at tt and ff_cold |
| doc/thd.png | THD against output swing, 0.1 to 1.0 Vppd out at 400 kHz | thd_sweep at tt and ss_hot |
| doc/noise.png | output noise density and its integral from 1 kHz | noise at tt |
| doc/model_vs_transistors.png | the model's magnitude against the transistors', code 7, and their difference | model at every corner |
| doc/model_spectrum.png | the model's spectrum of a 2^16-point record at 0.8 Vppd and 400 kHz, with its noise | model at tt |
| doc/model_sndr.png | the model's SNDR against output level, with the dynamic range | model at tt and ss_hot |
| doc/ota_gain.png | each OTA's gain by injection from 100 kHz to 100 MHz, code 15, against the Miller reference's, with each curve's slope from 1 to 10 MHz (drawn by `make plots`, not yet kept in doc/) | miller at tt and ss_hot |

The THD sweep (benches/thd_sweep.sp) is not part of CI. It lives in signoff/plots/khafil_plots.toml, which adds that bench to the filter's configuration, and its post script (benches/measure.py thd_sweep) prints swing_vppd and thd_db for each of its seven runs.

## Layout

![khafil_core as drawn](doc/layout.png)

The core is drawn by layout/khafil_core.py, a klayout.db script that places the kit's PCells (library SG13_dev) and wires them by hand. `make gds` writes build/gds/khafil_core.gds in a few seconds, and `make layout-plot` draws doc/layout.png from it (doc/layout_plot.py). Every device's W, L and ng, each resistor's w and l and each cap's side are constants at the top of the script.

The rows run across the core and are mirrored about its vertical axis, with the p half on the left. From the bottom up come the tail mirror, the input quad with the CMFB caps beside it, the CMFB pairs, the sink mirror and one n-well with the PMOS rows. The split Cc sits on top, its lower two caps (xcbp, xcbn) over the sense dividers, with Rx and xrc in the gap between the two halves. Sources and drains reach Metal2 tracks below their row and gates a Metal2 track above it. Metal3 spines join the tracks, the shared nets near the axis and each half's nets and the supplies outside the rows. Metal4 stubs bring the caps' plates to the spines. Substrate ties run between the NMOS bands, and n-well ties below, between and above the PMOS rows.

| devices | arrangement |
|---|---|
| xm1, xm2 | common-centroid quad, ABBA over BAAB, a dummy at each end of both rows (all terminals on vss) |
| xmbt, xmt, xmta, xmtb | one interdigitated mirror of two rows on ib_tail, one 4 um finger a unit, xmta and xmtb mirrored, xmbt at the centre |
| xm8, xm9, xmbs | interdigitated, one finger a unit, xm8 and xm9 exchanged across the axis, xmbs at the centre |
| xm3, xm4 | interdigitated, one 6 um finger a unit, exchanged across the axis, the odd finger of each at the centre of its row |
| xmd, xmr | interdigitated, mirrored |
| xma1, xma2, xmb1, xmb2 | common-centroid, two rows with dummies, a and b exchanged across the axis |
| xcap, xcbp / xcan, xcbn, xrxp / xrxn | mirrored about the axis |
| xrsp, xrup / xrsn, xrun / xrsr, xrur | one row of series units, p, r and n interleaved unit by unit |

Each divider resistor is drawn as straight series units (4 of 34.9 um and 14 of 36.035 um), joined alternately at the top and the bottom, so that the three dividers can be interleaved. LVS merges the units back into the schematic's resistors. xrc is the one bent resistor (three bends). Magic counts a bend as longer than the kit's model does, so its legs of 37.805 um split the difference: LVS reads 154.76 um (+0.5%) and the extracted netlist simulates 153.25 um (-0.5%) against the schematic's 154 um. The csr and cur caps sit beside csp and cup on the left, which is the one part of the core that is not mirrored.

The tail mirror's fingers are 4 um and the loads' and CMFB diodes' 6 um, wider than matching alone would ask. The extraction has one device for each finger, and with 80 fingers on ib_tail and 60 on cmc the filter's operating point failed to converge at ss_cold.

`signoff run signoff/khafil_core.toml` checks DRC with the kit's KLayout deck, LVS with Magic and netgen, and then simulates the extracted core in benches/core.sp. That bench closes the core as the lossless integrator, with Rin of 122.2 um rppd, about 5 pF of cap_cmim as the feedback and the lift as in the filter. Each output drives the ADC input (100 Ohm and 2 pF) and the next stage's 15.9 kOhm rppd. The OTA gain at 2 MHz is the output drive over the virtual grounds' difference, with a series source at each output (benches/measure.py core). The planted layout fault (tests/faults/layout_quad.patch) puts the drain of one xm1 unit on x1n, and LVS catches it. Its last run at commit 281377d ended in SIGNOFF PASS.

| figure | extracted (signoff run at 281377d) | schematic (signoff sim --schematic at 281377d) |
|---|---|---|
| core gain at 2 MHz, tt | 39.85 dB | 40.09 dB |
| core gain at 2 MHz, ss_cold | 39.38 dB | 39.59 dB |
| core gain at 2 MHz, ss_hot | 35.25 dB | 35.46 dB |
| core gain at 2 MHz, ff_cold | 44.50 dB | 44.81 dB |
| area | 35,913 um² | |
| wiring capacitance | 1,468 fF | |

The row core_gain_2mhz asks for at least 32 dB at every corner.

## Use

The checks need `signoff`, the project's sign-off command, which is installed on the design machines and in CI. Only a last line of SIGNOFF PASS from it is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. Both configurations, signoff/khafil.toml and the drawn core's signoff/khafil_core.toml, end in SIGNOFF PASS (runs at commit 12957f0). signoff/pending still lists the unmet stretch aim of the Miller comparison, the own rule script that is not written and one listed test miss, each with its reason. ngspice, KLayout and the IHP SG13G2 kit under PDK_ROOT are needed as well, and a python3 with the packages of requirements.txt first on the PATH, for example from a virtual environment:

    python3 -m venv build/venv && build/venv/bin/pip install -r requirements.txt
    export PATH=$PWD/build/venv/bin:$PATH

The make targets run from the project's root:

    make sim          # the GDS, then f-3dB and THD at typical (ac and thd benches, no mismatch samples)
    make gds          # the drawn core, build/gds/khafil_core.gds
    make layout-plot  # doc/layout.png from it
    make check        # the pytest suite, the GDS, then signoff run on each configuration in signoff/
    make crossings    # loop, trim, THD and headroom at five crossings outside the locked corners
    make plots        # the plots in doc/, about 41 CPU-minutes

On a fresh clone at commit 8ed4ab8, `make sim` built the GDS, extracted the core and ran the ac and thd benches in 186 CPU-seconds (user and system) and 105 s of wall time on two of the machine's eight cores. It printed f3db_hz = 1.9956e+06 and thd_db = -87.585 at tt. It also runs the thd bench at 105 C and 1.08 V, because `--corner tt` moves the fast-hot THD row to tt with its own temperature and supply.

`bash .ci/run` installs the Python packages of requirements.txt into build/venv and runs `make check`. On a clean clone at commit 33f8be6, with an empty HOME, it took 17 min 46 s of wall time and 112 CPU-minutes on 8 cores, and both configurations ended in SIGNOFF PASS. `make plan-case` repeats the operating point that showed the planned NMOS second stage failing. The review findings, with the run that covers each and the crossings, are in doc/design_review.rst, and the failures met while designing are in doc/design_notes.rst.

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
| A1(jω), A2(jω) at codes 0, 7 and 15, and each OTA's input capacitance | each integrator cut from the filter with its core, trim arrays, resistors, wire loads, ADC load and the filter's own bias, AC from 1 kHz to 1 GHz; A is fitted by a rational function (AAA), with 7 to 11 poles and within 1e-5 of every sample in the run at commit 12957f0, and a fit that misses by more than 1e-3 fails the bench |
| each OTA's input noise, white level and 1/f corner | the same block with its virtual grounds held, .noise referred to the input |
| each OTA's k3 at 400 kHz | the same block driven so that its output swings 0.8 Vppd at 400 kHz, transient, from the third harmonic at the virtual ground |

The bench then simulates the transistor filter at codes 0, 7 and 15 and prints f3db_err_pct, the worst of the model's three errors in f-3dB, which the locked row model_f3db holds within ±3%. It also prints, at code 7, the model's noise, HD3 at full scale, dynamic range and the SNDR of a coherent record of 2^16 points with the model's noise drawn from a fixed seed (model_noise_uvrms, model_hd3_db, model_dynamic_range_db, model_sndr_db), and leaves the fitted model in model.json of its run folder for doc/model_plots.py. tests/test_model.py checks the model against known answers: an ideal Butterworth biquad, the finite-gain DC gain in closed form, the noise gains of the design review (R3 ΣG at vg1 and (1 + R2/Rlift2) R3/RQ), a white-noise record and integral, a pure third-order term, and the trim's admittance, and it checks that a missing or garbled run file fails.

Across the four corners the model's f-3dB stays within 0.04% of the transistors' at codes 0, 7 and 15 (worst +0.037% at ss_cold, code 15, in the run at commit 12957f0), against the ±3% of the row model_f3db. Its noise at tt is 115.8 uVrms against the noise bench's 115.6, and its HD3 at full scale lies 0.9 to 1.6 dB below the transistors' THD at every corner (-79.4 against -78.3 dB at ss_hot). Under the planted trim fault it moves with the transistors (doc/design_review.rst, R6). The datasheet gives its figures at each corner.

The bench has three parts. blocks.py runs the blocks and fits them (the fits themselves are in fitting.py), predict.py gives the fitted model's f-3dB at each code and its figures at code 7, and compare.py runs the transistor filter and takes the error.

The benches, the tests and the plot scripts import the model as `import khafil_model` from the project's root, and an integrator does the same from a clone, with its root on PYTHONPATH and no install step. A model bench run leaves model.json in its folder, which gives the fitted model at that corner:

    export PYTHONPATH=/path/to/khafil
    python3 -c 'import json, khafil_model; m = khafil_model.from_description(json.load(open("model.json"))); print(m.f3db(7))'

Filter.response, noise_density and hd3_db then give the response, the output noise density and HD3 at any frequency and code, and khafil_model.record a coherent long record.

Our first model took its blocks' bias from 10 uA bench sources and came out 0.93% high at code 0, since khafil_bias hands each core 11.1 uA (doc/design_notes.rst).

## Benches

Each bench includes benches/fixture.sp. The fixture feeds the input from 200 Ohm per side, loads each output with 100 Ohm and 2 pF, feeds vcm through 1 kOhm and the trim bits through 1 kOhm, and sinks 10 uA into ibias from a current source. The CPU times were taken with `signoff sim` of each bench alone at tt on the extracted core, with the extraction and the fast-hot runs of the rows with `at` included.

| bench | prints | CPU time at tt |
|---|---|---|
| ac | f3db_hz, gain_dc_db at code 7, cm_error_mv, and the DC currents out of the IP at vcm and each input pin, vcm_current_ua, inp_current_ua and inn_current_ua | 8 s |
| trim | f3db_hz at the best of the 16 codes, and each code's f-3dB and the best code's response for the plots | 85 s |
| loop | ota_gain_db, pm_dm_deg, pm_cm_deg, zeta_dm, zeta_cm for each OTA at codes 0 and 15 | 23 s a run, three runs at tt |
| thd | thd_db of the last four periods at 400 kHz, swing_v | 77 s a run, two runs at tt |
| noise | vn_uvrms, and vn_resistors_uvrms from the resistors alone | 14 s |
| offset | vos_mv of one mismatch sample, cm_error_mv | 178 s for 30 samples |
| power | p_mw after a supply ramp from zero, startup_cm_mv | 8 s |
| headroom | least vds - vdsat of each device group over a period at 0.84 Vppd in | 55 s a run, two runs at tt |
| model | f3db_err_pct, the worst error of the model's f-3dB against the transistors' at codes 0, 7 and 15, and the model's noise, HD3, dynamic range and SNDR at code 7 | 105 s |
| miller | khafil_gain_db, miller_gain_db and advantage_db, the least OTA gain at 2 MHz of the filter around Khafil's core and around a Miller-compensated OTA, with each one's least differential margin, and khafil_slope_db_dec and miller_slope_db_dec, the least steep slope of each side's OTA gain from 1 to 10 MHz | 17 s |

The loop and headroom benches are commands (benches/run.py) that write their deck for whichever netlist stands in the core, schematic or extracted. Every command bench (loop, headroom, model and miller) stops with an error when the netlist that signoff hands over is missing or holds no khafil_core, so the schematic core never stands in for a missing extraction (tests/test_netlist_lookup.py). The loop bench opens each loop with a series voltage source and a current source (Middlebrook's method), at each OTA's outputs for the differential loop and at the CMFB output for the common-mode loop. benches/probe.py writes the probed copy of the filter in the run's folder, with the core opened at cmc: between the OTA and CMFB instances of the schematic, or in the flat extraction at the gates of the OTA's PMOS loads, found by the devices. At OTA1's output the open loop has a pole in the right half-plane, because the loop through R2, OTA2, R3 and RQ does not pass the probe, so a phase margin there proves nothing alone. The bench therefore also fits one rational model (AAA) to the responses of each current injection run, whose poles are the closed loop's, and prints the least damping ratio of the poles up to 300 MHz, negative for a pole in the right half-plane: zeta_dm for the differential runs and zeta_cm for the common-mode runs. A fit that misses the responses by more than 1e-3 fails the bench.

The headroom bench copies the terminal voltages of each signal-path device of both cores onto a replica of the same size through ideal controlled sources, which load nothing, and takes vds and vdsat from the replica's operating point, since the extraction renumbers the devices themselves. benches/run.py writes the replicas from the schematic's devices and sizes, with the names of the nets in whichever netlist stands in the core.

The margins, the damping ratios, the OTA gain at 2 MHz (of both benches), the THD and the resistor-only noise are computed by benches/measure.py, which tests/test_measure.py checks against known answers, the damping ratios also on macromodel loops in ngspice: one stable although its open loop at the probe has a pole in the right half-plane, and two unstable ones, one of them a positive loop to which the phase margin gives +118.7 deg. tests/test_probe.py checks the probed copies and the decks that benches/run.py writes.

The miller bench (benches/miller/run.py) is a comparison and not part of the IP. It runs the loop bench's differential injections twice, on the filter around Khafil's core and around khafil_core_miller, which is khafil_cmfb with an OTA of the same devices and currents compensated by a plain Miller capacitor and a nulling resistor. That OTA is sized for Khafil's least differential margin at tt. Khafil's side is the extracted core and the Miller side a schematic. The stretch row compensation_advantage asks for 10 dB more gain at 2 MHz than the Miller OTA gives, and it is not met: the advantage is 1.50 dB at ss_hot and 5.03 dB at best, at ff_cold. Three attempts with smaller Cc halves and a larger Rx, recorded in doc/design_notes.rst, reach 10 dB only where both loop margins fall below 45 deg at ff_cold, so the row stays unmet and listed in signoff/pending.

The miller bench also prints the slope of each OTA's gain from 1 to 10 MHz, taken between its values at the two ends of that decade (benches/measure.py), and the least steep over both OTAs and codes 0 and 15 on each side. The runs `signoff sim signoff/khafil.toml miller --corner tt -j 1` and the same at ss_hot, at commit 654dbda, gave -35.0 dB/decade for Khafil's OTA against -19.7 for the Miller OTA at tt, and -34.8 against -19.8 at ss_hot.

The core bench (benches/core.sp, in signoff/khafil_core.toml) stands apart. It simulates the extracted core alone, as described under Layout, and prints ota_gain_db.
