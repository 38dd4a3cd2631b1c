Design review findings
======================

The plan of Khafil was read by reviewers before any circuit existed, and a second reading added
one more case. The first table below is our record of each finding against the filter as it is
now built. Every figure comes from one ``signoff run signoff/khafil.toml`` with the drawn core
extracted (capacitance only) at commit 12957f0, which ended in SIGNOFF PASS, unless the row names
another run.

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
     - Input pair of 64/2 um a side (128 um2 of gate), for an estimated sigma of the threshold
       step near 0.5 mV.
     - offset, 30 samples at tt: mean + 3 sigma 5.8 mV, mean - 3 sigma -5.4 mV
   * - R2
     - The OTA gain at 2 MHz is nearly a negative real number, so it acts as a negative
       conductance at each virtual ground and raises Q and f-3dB at code 7.
     - serious
     - RQ (10.8 kOhm) and the fixed capacitor (3.74 pF) were set on the loaded transistor OTA.
     - ac at tt: 1.9956 MHz at code 7. trim: best codes 7 (tt), 2 (ss_cold), 3 (ss_hot) and 13
       (ff_cold), each inside 0 to 15, worst 2.045 MHz at ss_cold. model: the model carries
       A(jω) and the ΣG/A term and meets the transistors' f-3dB within 0.037% at codes 0, 7 and
       15 at every corner
   * - R3
     - Loaded with the whole trim array and the ADC, the planned OTA gives only 30 to 31 dB at
       2 MHz at ss_hot.
     - serious
     - Tail 110 uA for gm1 of 0.90 mS at tt (ngspice operating point of the ac bench's
       netlist), split Cc of 5 pF a half with Rx of 1.6 kOhm, and 300 uA in each second-stage
       half, sized on the closed filter at ss_hot and ff_cold.
     - loop at every corner, codes 0 and 15: OTA gain at least 35.4 dB (ss_hot), differential
       margin at least 51.6 deg (ff_cold, code 15)
   * - R4
     - A configuration of kind models has no DRC, LVS or extraction, so a drawn core would never
       be judged.
     - serious
     - The core has its own configuration of kind analog (signoff/khafil_core.toml), and the
       filter's configuration simulates the core's extraction.
     - ``signoff run signoff/khafil_core.toml``: SIGNOFF PASS (drc, lvs, pex, and the core's
       gain at 2 MHz of at least 35.25 dB at ss_hot)
   * - R5
     - Tying the split-Cc centre to vss leaves the differential margin unchanged, so that fault
       would never be caught.
     - moderate
     - The planted fault shorts Rx on both sides with a Metal1 strap in the layout
       (tests/faults/rx_shorted.patch).
     - faults: caught by pm_differential at every corner, 6.8 to 27.7 deg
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
     - Each divider has cap_cmim across both resistors (384 fF across Rs, 65 fF across Ru), near
       Rs·Cs = Ru·(Cu + Cnode), where the common-mode margin at ff_cold peaked.
     - loop, codes 0 and 15: CMFB margin at least 54.2 deg (ff_cold)
   * - R8
     - The replica dividers draw about 1.3 uA from vcm, so a high-impedance reference would
       move the common mode.
     - moderate
     - vcm is specified from at most 1 kOhm, and every bench feeds it through 1 kOhm.
     - ac at every corner (output_common_mode): within 2.9 mV of vcm at the pin (ss_hot)
   * - R9
     - With gm1 of 0.45 mS the OTAs add 81 to 102 uVrms of noise, so the total misses the target.
     - moderate
     - gm1 of 0.90 mS at tt (R3), loads of 66/1 um, whose larger gate area lowers their
       flicker noise, and higher lift resistors.
     - noise at tt: 115.6 uVrms, of which the resistors give 88.6 uVrms, so the 120 uVrms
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
       ota_gain_fast_hot and pm_differential_fast_hot): at least 40.6 dB and 53.4 deg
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
       bench. The closed-loop poles judge the loop.
     - stability_common_mode: the closed-loop poles seen from cmc are damped at least 0.79 at
       every corner. power (startup row): within 3.6 mV of vcm 6 us after a supply ramp at every
       corner

S1 held for the plan as the second reading stated it, and more widely than stated, since with
our 64/2 um pair the plan's stage already fails at tt. S2 is our own finding.

The OTA's compensation follows Panov, "Overview of frequency compensations in the CMOS
operational amplifiers, Part two: Advanced solutions", section "Two-stage OpAmp with -40dB/decade
slope of the gain". Rx breaks the Miller compensation at low frequencies, so the gain falls at
-40 dB/decade through the pass band, and the negative zero at 1/(2·Cc·Rx), near 10 MHz here,
restores the phase at the crossing. That is why shorting Rx (R5) takes the margin away.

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
       3.1 mV measured (offset at tt). The pairs are now 16/2 um, the dividers 1 um wide, and
       the CMFB diodes' fingers trim out the loads' higher vds.
     - output_common_mode_mismatch, 30 samples at tt within 10 mV: -4.1 to +4.5 mV (schematic:
       -3.7 to +4.3 mV, signoff sim)
   * - A2
     - At ss_hot the DDA pairs sat 14 mV below saturation at DC and 112 mV below at the swing
       peaks, and OTA2's pair kept 6 mV.
     - serious
     - Sense level from 0.72 to 0.68 V at 1.2 V, 100 kOhm across the two sense points (the
       differential swing there falls from 0.72 to 0.18 of the output's), first-stage loads and
       CMFB diodes three times wider for a lower Vsg, and the lift from 0.70 to 0.62 V.
     - headroom rows, least vds - vdsat over a period at 0.82 Vppd, every corner: tail 85.0,
       pair 62.5, loads 336.5, drivers 107.8, sinks 107.7, DDA tails 69.7, sense pairs 80.2,
       replica pairs 105.2 mV (all at ss_hot); fast process at 105 C and 1.08 V 84.8 mV; THD
       there -80.0 dB (thd_fast_hot)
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
     - stability_differential and stability_common_mode (at least 0.4), every corner and the
       fast process at 105 C: 0.693 (ff_cold, code 15, an OTA pair at 83 MHz) and 0.792
       (ff_cold, code 15, the CMFB pair at 21 MHz)
   * - A4
     - The THD bench gave 0.784 Vppd at the output, and without mismatch HD2 cancelled.
     - moderate
     - The bench drives 0.84 Vppd, and THD is judged over mismatch as well.
     - thd_swing, every corner at least 0.8 Vppd: 0.822 (ss_cold). thd_mismatch, 30 samples
       at tt: -87.3 dB at worst
   * - A5
     - The trim steps 5.5% at codes 0 to 1, so the best code can sit 2.45% off at ss_cold.
     - note
     - None. The rounding stays in the budget.
     - f3db_trimmed: 2.045 MHz (+2.25%, code 2) at ss_cold, 1.965 MHz (-1.77%, code 3) at
       ss_hot, 1.996 MHz at tt and 2.002 MHz at ff_cold
   * - A6
     - The split Cc (40 pF) is larger than the integrating capacitance, but halving it costs
       margin at ff_cold.
     - note
     - None. The margin is kept for extraction.
     - pm_differential at ff_cold: 51.6 deg extracted, 52.3 deg on the schematic

Schematic and extracted core
----------------------------

The worst corner of each row, on the schematic (``signoff sim --schematic`` of each bench at each
corner, mismatch at tt, at commits a934cee and 848fb93, whose circuits are the same) and on the
extracted core (the run above). The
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
crossings outside the locked corners (signoff/crossings/khafil_crossings.toml). Recorded once, at
commit 281377d. No row fails at any of them.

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
     - 2.039 MHz (2)
     - 40.15 dB
     - 54.8 / 58.9 deg
     - 0.725 / 0.767
     - -90.4 dB
     - 122.5 mV (tail)
   * - ss, 105 C, 1.08 V, fast passives
     - 1.988 MHz (13)
     - 39.40 dB
     - 53.4 / 53.2 deg
     - 0.699 / 0.798
     - -79.3 dB
     - 61.3 mV (pair)
   * - ss, -40 C, 1.08 V, fast passives
     - 2.027 MHz (12)
     - 43.50 dB
     - 52.4 / 55.2 deg
     - 0.716 / 0.842
     - -85.4 dB
     - 96.1 mV (DDA tail)
   * - ff, -40 C, 1.32 V, slow passives
     - 2.038 MHz (2)
     - 41.39 dB
     - 54.0 / 58.2 deg
     - 0.707 / 0.792
     - -92.2 dB
     - 174.7 mV (sink)
   * - ff, 105 C, 1.08 V, slow passives
     - 2.045 MHz (2)
     - 36.52 dB
     - 56.6 / 59.4 deg
     - 0.718 / 0.905
     - -79.0 dB
     - 85.9 mV (pair)

The fast process at 105 C and 1.08 V with fast passives is judged in CI by the rows with
``at = {temp = 105, vdd = 1.08}``, since signoff can express that crossing with a locked corner's
passives. The passives of a corner can't be changed by ``at``, so the crossings of transistors
against passives stay outside CI.
