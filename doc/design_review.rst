Design review findings
======================

The plan of Khafil was read by reviewers before any circuit existed, and a second reading added
one more case. The table below is our record of each finding against the filter as it is now
built. Every figure comes from one ``signoff run signoff/khafil.toml`` on the schematic, with
estimated wire loads, unless the row names another run. Nothing is drawn yet, so no finding has
been checked on an extracted core.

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
     - offset, 30 samples at tt: mean + 3 sigma 8.0 mV
   * - R2
     - The OTA gain at 2 MHz is nearly a negative real number, so it acts as a negative
       conductance at each virtual ground and raises Q and f-3dB at code 7.
     - serious
     - RQ (10.8 kOhm) and the fixed capacitor (3.74 pF) were set on the loaded transistor OTA.
     - ac at tt: 2.0005 MHz at code 7. trim: best codes 7 (tt), 3 (ss_cold, ss_hot) and 13
       (ff_cold), each inside 0 to 15 with room, worst 1.958 MHz at ss_cold
   * - R3
     - Loaded with the whole trim array and the ADC, the planned OTA gives only 30 to 31 dB at
       2 MHz at ss_hot.
     - serious
     - Tail 110 uA for gm1 of 0.90 mS at tt (ngspice operating point of the ac bench's
       netlist), split Cc of 5 pF a half with Rx of 1.45 kOhm, sized on
       the closed filter at ss_hot and ff_cold.
     - loop at every corner, codes 0 and 15: OTA gain at least 36.0 dB (ss_hot), differential
       margin at least 50.4 deg (ff_cold, OTA2, code 15)
   * - R4
     - A configuration of kind models has no DRC, LVS or extraction, so a drawn core would never
       be judged.
     - serious
     - The core gets its own configuration of kind analog when it is drawn.
     - not built yet (khafil_core_layout and khafil_core_config in signoff/pending)
   * - R5
     - Tying the split-Cc centre to vss leaves the differential margin unchanged, so that fault
       would never be caught.
     - moderate
     - The planted fault shorts Rx on both sides (tests/faults/rx_shorted.patch).
     - faults: caught by pm_differential at every corner, 7.8 to 32.9 deg
   * - R6
     - A fault on the MSB trim switch shows only at ff_cold, and a model that reads the same
       array moves with the transistors.
     - moderate
     - The slip goes on bit 1, caught by corner_typical.
     - not built yet, since it comes with the model (fault_trim_bit1 in signoff/pending)
   * - R7
     - The rhigh sense divider of the CMFB puts a pole at 14 to 20 MHz, near the common-mode
       crossover, for a margin of 32 to 41 deg.
     - serious
     - Each divider has cap_cmim across both resistors (200 fF across Rs, 42 fF across Ru), so that
       Rs·Cs = Ru·(Cu + Cnode).
     - loop, codes 0 and 15: CMFB margin at least 61.3 deg at ss_cold and 55.7 deg at ff_cold
   * - R8
     - The replica dividers draw about 1.3 uA from vcm, so a high-impedance reference would
       move the common mode.
     - moderate
     - vcm is specified from at most 1 kOhm, and every bench feeds it through 1 kOhm.
     - ac at every corner (output_common_mode): within 4.7 mV of vcm at the pin (ss_cold)
   * - R9
     - With gm1 of 0.45 mS the OTAs add 81 to 102 uVrms of noise, so the total misses the target.
     - moderate
     - gm1 of 0.90 mS at tt (R3). The stretch goal would need larger capacitors as well.
     - noise at tt: 130.2 uVrms, of which the resistors give 95 uVrms. The 120 uVrms stretch
       is missed and listed.
   * - S1
     - Fast and hot, the NMOS second stage of the plan holds the input pair's drains at its own
       Vgs, while the lift puts the gates at 0.75 to 0.85 V. The pair leaves
       saturation, and no locked corner runs there.
     - serious
     - PMOS common-source drivers with NMOS current-source loads. The pair's drains then sit at
       vdd less the driver's Vsg. The lift was lowered to 0.70 V so that the pair also keeps its
       tail headroom at ss_hot.
     - ``make plan-case`` on the plan's stage: pair Vds 16 to 23 mV against a Vdsat of 0.22
       to 0.39 V at tt and fast-hot. loop at ff, 105 C, 1.08 and 1.32 V (rows
       ota_gain_fast_hot and pm_differential_fast_hot): at least 41.2 dB and 52.1 deg
   * - S2
     - With the PMOS drivers, OTA1's output common mode returns to its own input through RQ and
       R3, and a rise at the input raises the tail current through its output resistance. That
       is a positive common-mode loop that only the CMFB holds.
     - moderate
     - None needed while the CMFB outweighs it. The common-mode loop gain at cmc is -41 at 1 kHz
       for OTA1 against +4900 for OTA2, whose output has no resistive path to its own input, so
       the CMFB outweighs OTA1's positive loop about forty times.
     - loop at tt, code 0 (read from the bench's wrdata files): OTA1 CMFB margin 62.3 deg. power
       (startup row): within 5.2 mV of vcm 6 us after a supply ramp at every corner

S1 held for the plan as the second reading stated it, and more widely than stated, since with
our 64/2 um pair the plan's stage already fails at tt. S2 is our own finding.

The OTA's compensation follows Panov, "Overview of frequency compensations in the CMOS
operational amplifiers, Part two: Advanced solutions", section "Two-stage OpAmp with -40dB/decade
slope of the gain". Rx breaks the Miller compensation at low frequencies, so the gain falls at
-40 dB/decade through the pass band, and the negative zero at 1/(2·Cc·Rx), near 11 MHz here,
restores the phase at the crossing. That is why shorting Rx (R5) takes the margin away.
