Design review findings
======================

The plan of Khafil was read by reviewers before any circuit existed, and a second reading added
one more case. The first table below is our record of each finding against the filter as it is
now built, revision 2 of the core. Every figure comes from one ``signoff run signoff/khafil.toml``
with the drawn core extracted (capacitance only) at commit 0642ae0, which ended in SIGNOFF OPEN on
the corner calibration's rows alone, unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run, and its figure
   * - R1
     - At DC the lift resistors add to the conductance at each virtual ground, so the OTA offsets
       reach the output with gains of 5.6 (OTA1) and 2.3 (OTA2). The planned pair gave about
       33 mV against 20 mV.
     - serious
     - Input pair of 96/2 um a side (192 um2 of gate), for an estimated sigma of the threshold
       step near 0.4 mV.
     - offset, 30 samples at tt: mean + 3 sigma 9.95 mV, mean - 3 sigma -8.17 mV
   * - R2
     - The OTA gain at 2 MHz is nearly a negative real number, so it acts as a negative
       conductance at each virtual ground and raises Q and f-3dB at code 7.
     - serious
     - RQ (10.8 kOhm) and the fixed capacitor were set on the loaded transistor OTA.
     - ac at tt: 2.0021 MHz at code 7. trim: best codes 7 (tt), 3 (ss_cold), 2 (ss_hot) and 13
       (ff_cold), each inside 0 to 15, worst 1.9542 MHz at ss_cold. model: the model carries
       A(jω) and the ΣG/A term and meets the transistors' f-3dB within 0.365% at codes 0, 7 and
       15 at every corner
   * - R3
     - Loaded with the whole trim array and the ADC, the planned OTA gives only 30 to 31 dB at
       2 MHz at ss_hot.
     - serious
     - Revision 2: tail 180 uA for gm1 near 1.35 mS, split Cc of 2.85 pF a half with Rx of
       2.2 kOhm and Rz of 1.5 kOhm in each output-side half, and 180 uA in each second-stage
       half, sized on the extracted filter at ss_cold, ss_hot and ff_cold.
     - loop at every corner, codes 0 and 15: OTA gain at least 45.24 dB (ss_hot), differential
       margin at least 50.3 deg (ff_cold, code 15)
   * - R4
     - A configuration of kind models has no DRC, LVS or extraction, so a drawn core would never
       be judged.
     - serious
     - The core has its own configuration of kind analog (signoff/khafil_core.toml), and the
       filter's configuration simulates the core's extraction.
     - ``signoff run signoff/khafil_core.toml`` at commit 0642ae0: SIGNOFF PASS (drc, lvs, pex,
       and the core's gain at 2 MHz of at least 45.39 dB at ss_hot)
   * - R5
     - Tying the split-Cc centre to vss leaves the differential margin unchanged, so that fault
       would never be caught.
     - moderate
     - The planted fault shorts Rx on both sides with a Metal1 strap in the layout
       (tests/faults/rx_shorted.patch).
     - faults: caught by pm_differential at 15 of the 16 runs, 19.2 deg at ff_cold and 46.7 deg
       at best
   * - R6
     - A fault on the MSB trim switch shows only at ff_cold, and a model that reads the same
       array moves with the transistors.
     - moderate
     - The slip goes on bit 1, caught by corner_typical.
     - tests/faults/trim_bit1.patch puts the bit-1 switch's gate on vdd, and corner_typical
       catches it. ac at tt on a copy with the patch applied (``signoff sim signoff/khafil.toml
       ac --corner tt`` at commit 39d1a8f, extracted core): 2.1712 MHz at code 7, against
       1.9956 MHz without it. The model moves with the transistors, since its trim run reads
       the same array: model bench at tt on a copy of commit 3b6bab6 with the patch applied,
       code 7 model 2.1740 MHz against transistors 2.1740 MHz (1.9980 and 1.9981 MHz without
       it), code 15 1.6113 against 1.6112 MHz, code 0 unchanged at 2.8152 MHz.
   * - R7
     - The rhigh sense divider of the CMFB puts a pole at 14 to 20 MHz, near the common-mode
       crossover, for a margin of 32 to 41 deg.
     - serious
     - Each divider has cap_cmim across both resistors (18 and 6.6 um square across Rs and Ru),
       a little above Rs·Cs = Ru·(Cu + Cnode), where the common-mode margin at ff_cold peaked.
     - loop, codes 0 and 15: CMFB margin at least 52.7 deg (ff_cold)
   * - R8
     - The replica dividers carry about 1.3 uA through vcm, so a high-impedance reference would
       move the common mode. They run from vdd, so the IP pushes that current into vcm (B4).
     - moderate
     - vcm is specified from at most 1 kOhm with a buffer that sinks 1.47 uA, and every bench
       feeds it through 1 kOhm.
     - ac at every corner (output_common_mode): within 4.12 mV of vcm at the pin (ss_hot)
   * - R9
     - With gm1 of 0.45 mS the OTAs add 81 to 102 uVrms of noise, so the total misses the target.
     - moderate
     - gm1 near 1.35 mS at tt (R3), loads of 54/0.55 um, and higher lift resistors.
     - noise at tt: 118.3 uVrms, of which the resistors give 88.6 uVrms, so the 120 uVrms
       stretch is met.
   * - S1
     - Fast and hot, the NMOS second stage of the plan holds the input pair's drains at its own
       Vgs, while the lift puts the gates at 0.75 to 0.85 V. The pair leaves
       saturation, and no locked corner runs there.
     - serious
     - PMOS common-source drivers with NMOS current-source loads. The pair's drains then sit at
       vdd less the driver's Vsg. The lift was lowered to 0.62 V so that the pair also keeps its
       drain headroom at ss_hot (A2).
     - ``make plan-case`` on the plan's stage: pair Vds 16 to 23 mV against a Vdsat of 0.22
       to 0.39 V at tt and fast-hot. loop at ff, 105 C, 1.08 and 1.32 V (rows
       ota_gain_fast_hot and pm_differential_fast_hot): at least 48.58 dB and 48.8 deg
   * - S2
     - With the PMOS drivers, OTA1's output common mode returns to its own input through RQ and
       R3, and a rise at the input raises the tail current through its output resistance. That
       is a positive common-mode loop that only the CMFB holds.
     - moderate
     - None needed while the CMFB outweighs it. By injection at cmc (loop bench at tt, code 15)
       the common-mode loop gain at 1 kHz is 34 (30.7 dB) for OTA1 against 3,600 (71 dB) for
       OTA2, whose output has no resistive path to its own input. Both carry the same sign
       in the probe's convention (phase near 180 deg, as doc/loops.png shows), which is the sign
       of OTA2's plain CMFB loop, so OTA1's positive loop lowers its loop gain without reversing
       it. An earlier reading of -41 and +4900, with opposite signs, does not hold in this
       bench. These loop gains are revision 1's. The closed-loop poles judge the loop.
     - stability_common_mode: the closed-loop poles seen from cmc are damped at least 0.675 at
       every corner. startup: within 4.12 mV of vcm at codes 0 and 15 at every corner after a
       100 us supply ramp (B3)

S1 held for the plan as the second reading stated it, and more widely than stated, since with
our 64/2 um pair the plan's stage already fails at tt. S2 is our own finding.

The OTA's compensation follows Panov, "Overview of frequency compensations in the CMOS
operational amplifiers, Part two: Advanced solutions", section "Two-stage OpAmp with -40dB/decade
slope of the gain". Rx breaks the Miller compensation at low frequencies, and the negative zero at
1/(2π·2Cc·Rx), near 13 MHz here, restores the phase at the crossing. That is why shorting Rx (R5)
takes the margin away. In the closed filter the gain does not fall at -40 dB/decade through the
pass band, though. The filter's resistors hold it flat near 54.5 dB up to 1 MHz, it falls at
-36.5 dB/decade from 2 to 5 MHz and the zero flattens it above 10 MHz, for -29.4 dB/decade across
1 to 10 MHz at tt against the Miller reference's -19.6 (B1, doc/ota_gain.png).

As-built findings
-----------------

The schematic filter as first built was read and simulated again, device by device, and six more
findings came of it. Each row gives the figure before the fix (from that reading) and after it,
on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run, and its figure
   * - A1
     - Output common mode over 30 mismatch samples at tt from -14.2 to +16.3 mV, against 10 mV.
       The OTA tail and the CMFB tails had their own bias diodes, whose errors the loop must make
       up at the DDA input.
     - serious
     - One tail reference per core (xmbt, 8/2 um, 16 um2) for the OTA tail and both CMFB tails.
       The remaining spread was estimated by device group from the kit's mismatch figures, not
       run device by device. It put 1.9 mV of the output's sigma in the DDA pairs (8/1 um), 2.1
       mV in the rhigh dividers (0.5 um wide) and about 1 mV in the mirror ratios, against
       3.1 mV measured (offset at tt). The pairs are now 20/2 um, the dividers 1 um wide, and
       the CMFB diodes' fingers trim out the loads' higher vds.
     - output_common_mode_mismatch, 30 samples at tt within 10 mV: -7.04 to +4.83 mV
   * - A2
     - At ss_hot the DDA pairs sat 14 mV below saturation at DC and 112 mV below at the swing
       peaks, and OTA2's pair kept 6 mV.
     - serious
     - Sense level from 0.72 to 0.69 V at 1.2 V, 119 kOhm across the two sense points (the
       differential swing there falls from 0.77 to 0.21 of the output's), wider first-stage loads
       and CMFB diodes for a lower Vsg, and the lift from 0.70 to 0.62 V.
     - headroom rows, least vds - vdsat over a period at 0.82 Vppd, every corner: tail 83.6,
       pair 61.6, loads 326.1, drivers 106.3, sinks 112.4, DDA tails 58.1, sense pairs 59.4,
       replica pairs 92.2 mV (all at ss_hot); fast process at 105 C and 1.08 V 82.3 mV; THD
       there -81.6 dB (thd_fast_hot)
   * - A3
     - OTA1's open loop at its output has a pole in the right half-plane, so its 66.8 deg of
       margin proved nothing.
     - serious
     - The loop bench fits the closed-loop poles to the responses of each current injection
       (AAA) and prints the least damping ratio, negative for a pole in the right half-plane.
       Tests run it on a loop held stable although its open loop at the probe has a pole at
       +0.74 MHz (0.4335 against 0.4335 from the closed form) and on unstable loops (-0.188, and
       -1 for a positive loop whose phase margin reads +118.7 deg). The listed miss on the phase
       margin of a positive loop stays, since the margin still can't tell.
     - stability_differential and stability_common_mode (at least 0.5, poles up to 500 MHz),
       every corner and the fast process at 105 C: 0.537 and 0.675, both at ss_cold
   * - A4
     - The THD bench gave 0.784 Vppd at the output, and without mismatch HD2 cancelled.
     - moderate
     - The bench drives 0.84 Vppd, and THD is judged over mismatch as well.
     - thd_swing, every corner at least 0.8 Vppd: 0.819 (ss_hot). thd_mismatch, 30 samples
       at tt: -88.9 dB at worst
   * - A5
     - The trim steps 5.7 to 6.0% at codes 0 to 1, so the best code can sit near 3% off.
     - note
     - None. The rounding stays in the budget.
     - f3db_trimmed: 1.954 MHz (-2.29%, code 3) at ss_cold, 2.039 MHz (+1.93%, code 2) at
       ss_hot, 2.003 MHz at tt and 2.024 MHz at ff_cold
   * - A6
     - The split Cc of revision 1 (four 5 pF caps) was larger than the integrating
       capacitance, but halving it cost margin at ff_cold.
     - note
     - Revision 2 takes the halves to 2.85 pF with Rz in the output-side halves (B1).
     - pm_differential at ff_cold: 50.3 deg extracted

Second as-built review
----------------------

The drawn and extracted filter of revision 1 was read again, netlists, benches, layout script and
documents, and five more findings came of it, with one from the review of the calibration's plan
that revision 2 must meet. Each row gives the figure on revision 2 from the run at commit 0642ae0.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run, and its figure
   * - B1
     - The compensation did not do what the documents claimed. The OTA flattened below 1 MHz
       and fell at about -35 dB/decade from 1 to 10 MHz, and at 2 MHz it gave only 1.50 dB
       (ss_hot) to 5.03 dB (ff_cold) more than the Miller reference, while the split Cc took
       37% of the core.
     - serious
     - Revision 2: Rz of 1.5 kOhm in series with each output-side half, halves of 2.85 pF with
       Rx of 2.2 kOhm, 180 uA a side in the second stage, and the CMFB pairs degenerated by
       3 kOhm between split tails for the common-mode margin. The documents state the measured
       slope. The Miller reference is re-sized to 1.15 pF and 1.7 kOhm for Khafil's least
       differential margin at tt on the extracted core (53.42 deg on both sides).
     - miller at every corner (compensation_advantage, at least 10 dB): 11.46 dB (tt),
       10.94 dB (ss_cold), 10.11 dB (ss_hot), 12.39 dB (ff_cold). doc/ota_gain.png (miller at tt
       and ss_hot, ``make plots``): flat at 54.5 dB up to 1 MHz, -36.5 dB/decade from 2 to 5 MHz,
       -29.4 dB/decade across 1 to 10 MHz against -19.6 for the Miller reference. The split Cc is
       four caps of 43.6 um square in a core of 36,840 um².
   * - B2
     - The bias handed each core 11.1 uA at tt (10.2 uA at ss_cold), because its L = 1 um PMOS
       outputs saw 0.86 V of Vsd against 0.5 V in their diode. Nearly all of the filter's
       current scales with it. The core bench biased the core with ideal 10 uA sources.
     - serious
     - Cascoded mirrors in khafil_bias, with low-voltage PMOS cascodes and NMOS cascodes under
       a diode-connected cascode. ibias is specified as 10 uA ±10%, and the core bench biases the
       core through khafil_bias from 10 uA at ibias.
     - bias, every corner and fast and hot: 9.953 to 10.064 uA into each diode (rows within 3%).
       power at tt: 1.718 mW, and 1.878 mW with 11 uA at ibias (power_high_bench_current, at
       most 2.4 mW)
   * - B3
     - A unique operating point was not shown. The loop bench needed a 1 TOhm shunt at code 0,
       the schematic trim bench had no operating point at ss_cold, code 0, one offset sample
       converged only by the transient fallback, and the start-up row covered code 7 alone.
     - moderate
     - The shunt is gone from the loop bench. The nodes behind the failures are the bodies of the
       extracted rhigh and rppd units, which Magic writes as nets with no DC path, and on the
       schematic a fold in ngspice's gmin homotopy at ss_cold (design notes, operating points
       that needed a fallback or a shunt). A start-up bench ramps vdd over 100 us with ibias
       20 us later.
     - startup at codes 0 and 15, every corner: output common mode within 4.12 mV of vcm
       (ss_hot) and differential output within 1e-6 mV of its operating point; over 30
       mismatch samples within 1e-5 mV. No bench of the run ended on the transient fallback.
       Still open: the schematic trim bench at ss_cold falls back at codes 6, 8 and 10
       (``signoff sim --schematic`` at commit 70e4d23, not part of CI), and the body nets stay in
       the extraction.
   * - B4
     - The datasheet said that vcm is drawn on by 1.3 uA, but the replica dividers run from vdd,
       so the IP pushes that current into vcm. Each input pin sources about 5 uA, which no
       document stated.
     - moderate
     - The pin tables of the README and the datasheet give both DC currents with their sign.
     - ac at tt prints vcm_current_ua = 1.47 uA and inp_current_ua = inn_current_ua = 5.08 uA
       out of the IP (``make sim`` on a fresh clone at commit 0642ae0)
   * - B5
     - Comments disagreed with the netlists (khafil_cmfb's load fingers, khafil_bias's
       current), and the loop and model benches fell back to the schematic core when the
       extracted netlist was missing.
     - moderate
     - The comments give the netlists' sizes and currents. Every command bench stops with an
       error when the netlist that signoff hands over is missing or holds no khafil_core.
     - tests/test_netlist_lookup.py runs each command bench's netlist lookup with the extraction
       absent and expects the error
   * - R10
     - The corner calibration measures R·C alone, and the filter's f-3dB moves with the OTA's
       gain at 2 MHz through ΣG/A: +8.4% at 35 dB against 50 dB.
     - serious
     - Revision 2 gives at least 44 dB at 2 MHz at every corner.
     - loop, every corner (ota_gain_calibration, at least 44 dB): 45.24 dB at ss_hot, and
       48.58 dB at the fast process, 105 C and 1.08 V. The cal bench and the model's ΣG/A term
       per corner come with the calibration, which is not built yet (signoff/pending).

The lesser points of the same reading are met as well. The sense dividers are drawn
common-centroid and the second-stage drivers interleaved in two rows (doc/layout.png).
The common-mode time constant of the Cc centre is judged by the start-up bench, which samples
40 us after the bench current arrives. ``make sim`` builds the GDS first and ran on a fresh
clone at commit 0642ae0.

Corner calibration
------------------

The plan of the calibration was reviewed by reading and small numerical models before it was
built. R10 is in the table above. The figures below come from the signoff run of the CI run at
commit 586388f, with the core extracted, unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run, and its figure
   * - R11
     - One fixed tap can't round to the nearest code at every step, the node parasitic shifts
       the low codes, and comparator offset adds its share, so a slow die could land near
       2.1 MHz.
     - serious
     - A half-step unit on the replica (now 0.078 pF) and a fifth trial, with a table from the
       replica's code to the filter's (Calibration between the corners, below); the tap of 37 of
       57 divider units with the replica's fixed capacitor placed by the model's sweep; two
       preamplifier stages, each storing its offset while dischg is high, ahead of the StrongARM
       latch.
     - cal at every corner in the CI run at commit 586388f: codes 7, 2, 1 and 14 at tt, ss_cold, ss_hot and ff_cold, f-3dB from -0.37% (ss_cold) to +2.43% (ss_hot). Over 8 mismatch
       samples at tt: replica code 12 or 13, code 7 in every sample, 1.9950 to 2.0031 MHz. cal_block, 30 samples at tt: mean - 3 sigma 0.340 mV and mean + 3 sigma 1.445 mV (cal_comparator_offset, within 2 mV)
   * - R12
     - A cal bench that reads the code from the logic and simulates the filter apart never runs
       the path from the search to the arrays; a reversed bus would pass.
     - serious
     - One transient of the whole khafil_lpf_cal at each corner: calibrate, then three tones
       give f0, Q and f-3dB; the code is read at two of the arrays' switch gates, and each
       trial's charge is timed at the replica's pins.
     - cal at every corner: codes 7, 2, 1 and 14 at the switch gates, the table's code for the replica's
       code at both arrays (cal_code_agrees); every charge 639.945 to 639.975 ns
   * - R13
     - Without an enable the replica's string and divider would draw about 10 uA with the
       calibrated code in use.
     - moderate
     - en from the logic, high from cal_start to cal_done, drives the replica's PMOS header,
       which feeds the string, the divider and the comparator's preamplifier.
     - cal_replica_current, every corner: at most 1.9 nA (ss_hot); cal_replica_current_fast_hot (cal_block,
       fast at 105 C): 64.7 nA at 1.08 V and 70.4 nA at 1.32 V, against 0.1 uA
   * - R14
     - A drawn top that leaves out khafil_cal and the logic could not pass LVS against the
       netlist, and the replica's parasitic would never be extracted.
     - moderate
     - khafil_cal is drawn as a leaf, and layout/khafil_lpf_cal.py places it with the other leaves
       and the logic's block from the flow; the top's LVS matches the logic as the flow's standard
       cells, and the filter's benches simulate the extracted replica.
     - signoff/khafil_lpf_cal.toml in the CI run at commit f425717: DRC clean, LVS matched, top
       f-3dB at code 7 1.9892 MHz; the cal bench on the extracted replica at every corner, codes
       7, 1, 1 and 14 at tt, ss_cold, ss_hot and ff_cold (the ss_cold decision is listed in signoff/pending)

Calibration between the corners
-------------------------------

The third as-built reading (C1 to C5) and the review of the changed plan (R16, R19 and R21) found
that the calibration held at the four corner dies only, and that its bench could pass a broken
search. The figures below come from the signoff run of the CI run at commit 586388f on a
clean clone (``bash .ci/run``), unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run, and its figure
   * - C1
     - Rounding to a whole code (up to 3% at code 0), the OTA term at the low codes (+2.0 to
       +3.4%) and a comparator offset of 6.1 mV (3 sigma) put a slow, hot die 2% below the wcs
       R*C near +4.3%, and +6.0% with the offset against it.
     - serious
     - A table from the replica's code to the filter's, chosen from the model's sweep at the four
       corners; the trim unit narrowed to 0.156 pF (R16); a comparator with two stored
       preamplifier stages; the budget restated in README and the datasheet.
     - model at every corner, cal_error_model: +3.054% (tt), -3.671% (ss_cold), +3.716% (ss_hot) and +2.863% (ff_cold), so the aim of 4% is met as well; cal at the four crossings of
       transistors and passives (``make crossings``, commit 800894e): -1.44 to +1.44%, codes as
       the model predicts (design notes); cal_block over 30 samples: mean - 3 sigma 0.340 mV and mean + 3 sigma 1.445 mV (cal_comparator_offset, within 2 mV)
   * - C2
     - The documents gave the tap as 1 - exp(-640/636) and 8RC as 636 ns at code 14, while the
       netlist's divider is 37 of 57 units.
     - moderate
     - README and the datasheet give the built tap (37 of 57 units, 0.643 of vdd at the strobe
       at tt with the header's drop) and 8RC at each replica code from the model's replica run;
       the table is set from those runs.
     - model at tt (replica run): 486.0 ns at replica code 0 to 791.9 ns at code 31, 624.0 ns at
       code 14, sampled 5.8 ns after the strobe
   * - C3
     - The cal rows passed with fewer than five trials, since the running extremes started
       where they already met their rows and a failed meas kept its value; the half-step unit left
       open passed every corner.
     - serious
     - Edges and levels taken in Python from the simulator's own time points; a trial without its
       strobe is not counted and a search without trials prints no charge; rows cal_trials,
       cal_done and cal_code_agrees.
     - cal at every corner and 8 samples: five trials, cal_done high and the table's code at both arrays in every run; tests/test_measure.py runs the measurement
       on records with a missing strobe and a missing trial (trials 4) and without trials (no
       charge figure)
   * - C4
     - No clock accuracy was stated, and the code is held after cal_done while rppd drifts with
       temperature.
     - moderate
     - The clock is required within 100 ppm and counted in the model's sweep; the datasheet gives
       the drift at a fixed code and recalibration after a change of 50 K.
     - trim at the typical process, -40 and 105 C (commit 2a84135): f-3dB at code 7 from
       2.0124 to 1.9754 MHz, -1.2% (code 0) to -2.2% (code 15) over the range
   * - C5
     - A code change dumps the units' charge on the virtual grounds, and no bench looked at the
       output afterwards.
     - moderate
     - The cal bench runs the tones through the search with the trim pins at 0000 and raises
       cal_en after cal_done; the kick settled well inside 1 us, so the off units' plates stay tied
       to vdd.
     - cal_settle at every corner: kick 3.3 (ss_hot) to 39.1 mV (ff_cold), settled within 1 mV in 0.104 to 0.287 us; code step from 0 to 15 fast and hot at 1.08 V
       (``make crossings``, commit 800894e): 38.8 mV, 0.281 us
   * - R16
     - With every term at its worst, the as-built steps and the best table on half steps still
       reached +5.2% near R*C 1.215.
     - serious
     - Trim unit 0.156 pF with switches three times wider, the replica's half step 0.078 pF and its
       fixed capacitor placed by the model; the sweep applies the offset band, replica mismatch
       and clock in both senses.
     - model, cal_error_model (within 5%) and cal_error_model_aim (within 4%): +3.054% (tt), -3.671% (ss_cold), +3.716% (ss_hot) and +2.863% (ff_cold), so the aim of 4% is met as well
   * - R19
     - CI at 150 CPU-minutes was out of reach with the drawn leaves and the cascade still to come.
     - serious
     - The extracted core's fingers merged into one device with m (178 devices to 21), THD from
       two periods after one of settling, the cal bench's tones over 2 us and its clock stopped
       after the search. No row's corners or samples were cut.
     - ``bash .ci/run`` on a clean clone: 16 min 41 s of wall time and 109.2 CPU-minutes (6,506 s user, 47 s system) on 8 cores at commit 586388f, with an empty HOME; SIGNOFF PASS on both configurations
   * - R21
     - The settling row never saw a unit switch in under signal.
     - moderate
     - As C5: cal_en rises with the tones running, from trim 0000 to the calibrated code.
     - cal_settle at every corner: kick 3.3 (ss_hot) to 39.1 mV (ff_cold), settled within 1 mV in 0.104 to 0.287 us

Schematic and extracted core, revision 1
----------------------------------------

The worst corner of each row of revision 1, on the schematic (``signoff sim --schematic`` of each
bench at each corner, mismatch at tt, at commits a934cee and 848fb93, whose circuits are the same)
and on the extracted core (``signoff run`` at commit 12957f0). Revision 2 of the present sizes has
not been run on the schematic through every bench. Its first cut lost 3.6 deg of differential
margin at tt to extraction, and the design notes give why and what the drawing and the sizes
changed for it. The
schematic has no estimated wire loads in the core. Its trim bench at ss_cold stopped at code 0,
where the operating point failed (see the design notes), so its worst trimmed corner is from the
other three corners.

.. list-table::
   :header-rows: 1
   :widths: 34 20 20 26

   * - row
     - schematic
     - extracted
     - shift
   * - f-3dB, best code
     - 1.961 MHz (ss_hot)
     - 2.045 MHz (ss_cold), 1.965 MHz (ss_hot)
     - +0.2% at ss_hot
   * - f-3dB, code 7, tt
     - 1.9934 MHz
     - 1.9956 MHz
     - +0.11%
   * - OTA gain at 2 MHz
     - 35.59 dB (ss_hot)
     - 35.37 dB (ss_hot)
     - -0.21 dB
   * - core alone, gain at 2 MHz
     - 35.46 dB (ss_hot)
     - 35.25 dB (ss_hot)
     - -0.21 dB
   * - differential margin
     - 52.3 deg (ff_cold)
     - 51.6 deg (ff_cold)
     - -0.75 deg
   * - common-mode margin
     - 53.9 deg (ff_cold)
     - 54.2 deg (ff_cold)
     - +0.3 deg
   * - least damping, differential
     - 0.715 (ff_cold)
     - 0.693 (ff_cold)
     - -3.1%
   * - least damping, common mode
     - 0.756 (ff_cold)
     - 0.792 (ff_cold)
     - +4.8%
   * - THD, 400 kHz
     - -78.47 dB (ss_hot)
     - -78.31 dB (ss_hot)
     - +0.16 dB
   * - noise, tt
     - 115.53 uVrms
     - 115.61 uVrms
     - +0.07%
   * - offset, mean + 3 sigma
     - 7.15 mV
     - 5.82 mV
     - -19%
   * - output common mode over mismatch
     - -3.7 to +4.3 mV
     - -4.1 to +4.5 mV
     - other draws
   * - power, tt
     - 2.2466 mW
     - 2.2465 mW
     - 0.00%
   * - least headroom
     - 62.5 mV (pair, ss_hot)
     - 62.5 mV (pair, ss_hot)
     - 0.0 mV

Three shifts pass 1%. The least damped differential pole at ff_cold and code 15 is a pair of the
OTA's own near 85 MHz, and the capacitance that the extraction adds at x1 and at the outputs
moves it from 86.8 MHz and 0.715 to 83.0 MHz and 0.693 (pole fits of the two runs). The least
damped common-mode pole is the CMFB loop's pair, which the wiring at cmc and the sense points
slows from 24.1 MHz (code 0) to 21.0 MHz (code 15) and damps more. The mismatch rows are drawn
afresh: the extraction has one device for each finger, and each gets its own draw, so the 30
samples differ from the schematic's, and a change of 19% in a 3-sigma estimate from 30 samples is
within its own spread.

Crossings
---------

``make crossings`` runs the loop, trim, THD and headroom benches on the extracted core at five
crossings outside the locked corners (signoff/crossings/khafil_crossings.toml). Recorded at commit
0642ae0 on revision 2, the fifth crossing by the same ``signoff sim`` command alone, since the
make target stops at the first crossing with a missed row. Every row of the specification holds
at all five. One own row misses: at the fast process, -40 C and 1.32 V with slow passives, the
least damping of the differential closed-loop poles is 0.4988 against 0.5, a pair at 301 MHz at
code 15 (OTA1), the second stage closed on itself through Rz, whose slow (high) value there damps
it least. Its margins there are 58.9 deg and above. The miss is listed in signoff/pending. The
stretch aim of 50 deg differential margin also misses at the slow process with fast passives at
105 C (48.7 deg at 1.08 V), as it does at the fast process and 105 C in CI.

.. list-table::
   :header-rows: 1

   * - crossing
     - f-3dB, best code
     - OTA gain at 2 MHz
     - margin, dm / cm
     - damping, dm / cm
     - THD
     - least headroom
   * - ss, -40 C, 1.32 V, slow passives
     - 1.959 MHz (3)
     - 50.01 dB
     - 60.4 / 59.9 deg
     - 0.530 / 0.652
     - -92.5 dB
     - 125.0 mV (tail)
   * - ss, 105 C, 1.08 V, fast passives
     - 1.967 MHz (13)
     - 47.89 dB
     - 48.7 / 51.3 deg
     - 0.550 / 0.787
     - -80.8 dB
     - 60.0 mV (DDA tail)
   * - ss, -40 C, 1.08 V, fast passives
     - 2.032 MHz (12)
     - 51.90 dB
     - 51.2 / 53.9 deg
     - 0.599 / 0.810
     - -86.4 dB
     - 84.9 mV (DDA tail)
   * - ff, -40 C, 1.32 V, slow passives
     - 1.977 MHz (3)
     - 50.79 dB
     - 58.9 / 59.6 deg
     - 0.4988 / 0.650
     - -93.3 dB
     - 181.2 mV (sink)
   * - ff, 105 C, 1.08 V, slow passives
     - 2.032 MHz (2)
     - 45.99 dB
     - 57.0 / 58.1 deg
     - 0.679 / 0.829
     - -81.4 dB
     - 81.4 mV (DDA sense pairs)

The fast process at 105 C and 1.08 V with fast passives is judged in CI by the rows with
``at = {temp = 105, vdd = 1.08}``, since signoff can express that crossing with a locked corner's
passives. The passives of a corner can't be changed by ``at``, so the crossings of transistors
against passives stay outside CI.
