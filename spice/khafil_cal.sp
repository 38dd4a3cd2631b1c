* khafil_cal: RC replica, threshold divider and clocked comparator of the corner calibration
.subckt khafil_cal en dischg strobe r0 r1 r2 r3 r4 comp vdd vss

* enable and headers
* The enable inverter's NMOS is off while the block is idle, so it is a stack of two long devices,
* which leak far less than one when fast and hot; 1 um widths still pull enb down well within the
* first discharge.
xmenp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmenn1 enb en ens vss sg13_lv_nmos w=1u l=0.5u ng=1
xmenn2 ens en vss vss sg13_lv_nmos w=1u l=0.5u ng=1
* analog header, 0.5 um long so that it leaks little when fast and hot; about 200 Ohm on, far below
* the string's 127 kOhm
xmh top enb vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8
* The comparator's logic and latch have a header of their own, so that their current never
* moves top; 16 um keeps dtop's dip small when the latch fires.
xmhd dtop enb vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4
* dtop decoupling, 0.94 pF. A MIM capacitor, since a MOS capacitor rising from 0 V with en
* stalled ngspice.
xcdtop dtop vss cap_cmim w=25u l=25u

* eight network units
xr1 top s1 vss rppd w=2u l=122.2u
xr2 s1 s2 vss rppd w=2u l=122.2u
xr3 s2 s3 vss rppd w=2u l=122.2u
xr4 s3 s4 vss rppd w=2u l=122.2u
xr5 s4 s5 vss rppd w=2u l=122.2u
xr6 s5 s6 vss rppd w=2u l=122.2u
xr7 s6 s7 vss rppd w=2u l=122.2u
xr8 s7 node vss rppd w=2u l=122.2u

* discharge
xmd node dischg vss vss sg13_lv_nmos w=16u l=0.13u ng=4

* Fixed capacitor, placed by the model bench's sweep at the four corners with the drawn trim
* arrays and this drawn replica, whose node carries about 0.17 pF of its own at code 14: 0.07 pF
* below the node with a 49.40 um square gave the least worst calibrated error
xcf node vss cap_cmim w=48.93u l=48.93u

* Units: the trim array's unit of 0.156 pF, once for bit 1 and two, four and eight times for bits
* 2 to 4, as drawn, and a half-step unit of 0.078 pF below them
xc0 node b0 cap_cmim w=7.16u l=7.16u
xc1 node b1 cap_cmim w=10.15u l=10.15u
xc2_1 node b2 cap_cmim w=10.15u l=10.15u
xc2_2 node b2 cap_cmim w=10.15u l=10.15u
xc3_1 node b3 cap_cmim w=10.15u l=10.15u
xc3_2 node b3 cap_cmim w=10.15u l=10.15u
xc3_3 node b3 cap_cmim w=10.15u l=10.15u
xc3_4 node b3 cap_cmim w=10.15u l=10.15u
xc4_1 node b4 cap_cmim w=10.15u l=10.15u
xc4_2 node b4 cap_cmim w=10.15u l=10.15u
xc4_3 node b4 cap_cmim w=10.15u l=10.15u
xc4_4 node b4 cap_cmim w=10.15u l=10.15u
xc4_5 node b4 cap_cmim w=10.15u l=10.15u
xc4_6 node b4 cap_cmim w=10.15u l=10.15u
xc4_7 node b4 cap_cmim w=10.15u l=10.15u
xc4_8 node b4 cap_cmim w=10.15u l=10.15u
xms0 b0 r0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xms1 b1 r1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xms2 b2 r2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xms3 b3 r3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xms4 b4 r4 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xmt0 b0 rb0 node vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmt1 b1 rb1 node vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmt2 b2 rb2 node vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmt3 b3 rb3 node vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmt4 b4 rb4 node vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmip0 rb0 r0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmin0 rb0 r0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmip1 rb1 r1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmin1 rb1 r1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmip2 rb2 r2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmin2 rb2 r2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmip3 rb3 r3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmin3 rb3 r3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmip4 rb4 r4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmin4 rb4 r4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* threshold divider, 37 units under the tap and 20 above
xdt1 top t1 vss rppd w=2u l=20u
xdt2 t1 t2 vss rppd w=2u l=20u
xdt3 t2 t3 vss rppd w=2u l=20u
xdt4 t3 t4 vss rppd w=2u l=20u
xdt5 t4 t5 vss rppd w=2u l=20u
xdt6 t5 t6 vss rppd w=2u l=20u
xdt7 t6 t7 vss rppd w=2u l=20u
xdt8 t7 t8 vss rppd w=2u l=20u
xdt9 t8 t9 vss rppd w=2u l=20u
xdt10 t9 t10 vss rppd w=2u l=20u
xdt11 t10 t11 vss rppd w=2u l=20u
xdt12 t11 t12 vss rppd w=2u l=20u
xdt13 t12 t13 vss rppd w=2u l=20u
xdt14 t13 t14 vss rppd w=2u l=20u
xdt15 t14 t15 vss rppd w=2u l=20u
xdt16 t15 t16 vss rppd w=2u l=20u
xdt17 t16 t17 vss rppd w=2u l=20u
xdt18 t17 t18 vss rppd w=2u l=20u
xdt19 t18 t19 vss rppd w=2u l=20u
xdt20 t19 tap vss rppd w=2u l=20u
xdb1 tap d1 vss rppd w=2u l=20u
xdb2 d1 d2 vss rppd w=2u l=20u
xdb3 d2 d3 vss rppd w=2u l=20u
xdb4 d3 d4 vss rppd w=2u l=20u
xdb5 d4 d5 vss rppd w=2u l=20u
xdb6 d5 d6 vss rppd w=2u l=20u
xdb7 d6 d7 vss rppd w=2u l=20u
xdb8 d7 d8 vss rppd w=2u l=20u
xdb9 d8 d9 vss rppd w=2u l=20u
xdb10 d9 d10 vss rppd w=2u l=20u
xdb11 d10 d11 vss rppd w=2u l=20u
xdb12 d11 d12 vss rppd w=2u l=20u
xdb13 d12 d13 vss rppd w=2u l=20u
xdb14 d13 d14 vss rppd w=2u l=20u
xdb15 d14 d15 vss rppd w=2u l=20u
xdb16 d15 d16 vss rppd w=2u l=20u
xdb17 d16 d17 vss rppd w=2u l=20u
xdb18 d17 d18 vss rppd w=2u l=20u
xdb19 d18 d19 vss rppd w=2u l=20u
xdb20 d19 d20 vss rppd w=2u l=20u
xdb21 d20 d21 vss rppd w=2u l=20u
xdb22 d21 d22 vss rppd w=2u l=20u
xdb23 d22 d23 vss rppd w=2u l=20u
xdb24 d23 d24 vss rppd w=2u l=20u
xdb25 d24 d25 vss rppd w=2u l=20u
xdb26 d25 d26 vss rppd w=2u l=20u
xdb27 d26 d27 vss rppd w=2u l=20u
xdb28 d27 d28 vss rppd w=2u l=20u
xdb29 d28 d29 vss rppd w=2u l=20u
xdb30 d29 d30 vss rppd w=2u l=20u
xdb31 d30 d31 vss rppd w=2u l=20u
xdb32 d31 d32 vss rppd w=2u l=20u
xdb33 d32 d33 vss rppd w=2u l=20u
xdb34 d33 d34 vss rppd w=2u l=20u
xdb35 d34 d35 vss rppd w=2u l=20u
xdb36 d35 d36 vss rppd w=2u l=20u
xdb37 d36 vss vss rppd w=2u l=20u

* strobe buffers: sd follows strobe, sb is its complement
xmsbp sb strobe dtop dtop sg13_lv_pmos w=2u l=0.13u ng=1
xmsbn sb strobe vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmsdp sd sb dtop dtop sg13_lv_pmos w=4u l=0.13u ng=1
xmsdn sd sb vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* hold: 5 ns after the strobe at tt, from an RC of rppd and MIM, whose delay moves far less over
* the corners than a starved inverter's
xmh1p h1 sd dtop dtop sg13_lv_pmos w=1u l=0.13u ng=1
xmh1n h1 sd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* 58 kOhm
xrh h1 hd1 vss rppd w=0.5u l=111u
* 96 fF
xch hd1 vss cap_cmim w=8u l=8u
xmh2p hd2 hd1 dtop dtop sg13_lv_pmos w=1u l=0.13u ng=1
xmh2n hd2 hd1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* 30 fF on the first inverter after the RC. Without it ngspice sometimes stopped with "timestep
* too small" where that inverter's output left the rail.
xchd2 hd2 vss cap_cmim w=4.5u l=4.5u
* sharp edges for the sampling switches
xmh3p holdb hd2 dtop dtop sg13_lv_pmos w=2u l=0.13u ng=1
xmh3n holdb hd2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmh4p hold holdb dtop dtop sg13_lv_pmos w=2u l=0.13u ng=1
xmh4n hold holdb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* hold2, about 1 ns after hold: the window closes and the latch stops its precharge
xmh5p hd5 hold dtop dtop sg13_lv_pmos w=1u l=0.13u ng=1
xmh5n hd5 hold vss vss sg13_lv_nmos w=0.3u l=2u ng=1
xmh6p hold2 hd5 dtop dtop sg13_lv_pmos w=1u l=0.13u ng=1
xmh6n hold2 hd5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* window: from the strobe's rising edge until hold2
xmw1p wp sb dtop dtop sg13_lv_pmos w=2u l=0.13u ng=1
xmw2p win hold2 wp dtop sg13_lv_pmos w=2u l=0.13u ng=1
xmw1n win sb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmw2n win hold2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmwbp winb win dtop dtop sg13_lv_pmos w=2u l=0.13u ng=1
xmwbn winb win vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* Sampling on the bottom plate. Until hold, xs and ts sit at ref while sx follows the node in the
* window and st sits on the tap. When hold rises, xs and ts leave ref through equal switches at
* equal voltages, so they take equal charge whatever the node does; sx then returns to the tap,
* and xs - ts is (tap - node) at hold, scaled by the divider of xcsx and the pair's gate.
* 150 fF each: about 0.5 of the difference reaches the pair, and the node, 5 pF, loses 3% of
* node - tap to the window
xcsx xs sx cap_cmim w=10u l=10u
xcst ts st cap_cmim w=10u l=10u
* st's switch, always on, matches sx's, so that both plates see the same impedance
xmssn st dtop tap vss sg13_lv_nmos w=4u l=0.13u ng=1
xmssp st vss tap vdd sg13_lv_pmos w=4u l=0.13u ng=1
* 4 um, so that sx follows the node's ramp closely
xmsxn sx win node vss sg13_lv_nmos w=4u l=0.13u ng=1
xmsxp sx winb node vdd sg13_lv_pmos w=4u l=0.13u ng=1
* 1 um: holds sx at the tap outside the window; small, since it kicks the tap when it opens
xmstn sx winb tap vss sg13_lv_nmos w=1u l=0.13u ng=1
xmstp sx win tap vdd sg13_lv_pmos w=1u l=0.13u ng=1
* 2 um: xs carries the current of xcsx while sx follows the ramp
xmrxn xs holdb ref vss sg13_lv_nmos w=2u l=0.13u ng=1
xmrxp xs hold ref vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmrtn ts holdb ref vss sg13_lv_nmos w=2u l=0.13u ng=1
xmrtp ts hold ref vdd sg13_lv_pmos w=2u l=0.13u ng=1
xct tap vss cap_cmim w=25.8u l=25.8u

* ref: the tap through 39 kOhm and 0.94 pF, which keep the sampling switches' charge off the tap
xrref tap ref vss rppd w=1u l=150u
xcref ref vss cap_cmim w=25u l=25u

* offset storage clock: az follows dischg, from minimum inverters for the eight switches' gates
xmazbp azb dischg dtop dtop sg13_lv_pmos w=1u l=0.13u ng=1
xmazbn azb dischg vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmazp az azb dtop dtop sg13_lv_pmos w=1u l=0.13u ng=1
xmazn az azb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* preamplifier bias, about 9 uA at tt
xrb top nb vss rppd w=1u l=270u
xmb nb nb vss vss sg13_lv_nmos w=4u l=4u ng=1

* First stage, gain near 7. Its offset is stored on xccx and xcct while dischg is high, with xs
* and ts both at ref, so the pair is small (8 um2), which keeps its gate a third of xcsx.
xmtail1 pcs nb vss vss sg13_lv_nmos w=8u l=4u ng=2
xmpx pox xs pcs vss sg13_lv_nmos w=16u l=0.5u ng=4
xmpt pot ts pcs vss sg13_lv_nmos w=16u l=0.5u ng=4
* 50 kOhm loads, 0.4 V of drop
xrlx top pox vss rppd w=1u l=192u
xrlt top pot vss rppd w=1u l=192u
* 0.2 pF, large against the second stage's gate
xccx ix pox cap_cmim w=11.5u l=11.5u
xcct it pot cap_cmim w=11.5u l=11.5u
* 1 um: little charge left on ix and it when the storage ends
xmzxn ix az tap vss sg13_lv_nmos w=1u l=0.13u ng=1
xmzxp ix azb tap vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmztn it az tap vss sg13_lv_nmos w=1u l=0.13u ng=1
xmztp it azb tap vdd sg13_lv_pmos w=1u l=0.13u ng=1

* Second stage, gain near 7, stored in the same way, so that the latch's offset is divided by
* about 15 from the node. Tail, pair, loads and capacitors as in the first stage.
xmtail2 qcs nb vss vss sg13_lv_nmos w=8u l=4u ng=2
xmqx qox ix qcs vss sg13_lv_nmos w=16u l=0.5u ng=4
xmqt qot it qcs vss sg13_lv_nmos w=16u l=0.5u ng=4
xr2x top qox vss rppd w=1u l=192u
xr2t top qot vss rppd w=1u l=192u
xcdx lx qox cap_cmim w=11.5u l=11.5u
xcdt lt qot cap_cmim w=11.5u l=11.5u
* 96 fF on each output: the latch's kick through xcdx and xcdt otherwise met the two outputs at
* different impedances and gave this stage's offset back
xcqx qox vss cap_cmim w=8u l=8u
xcqt qot vss cap_cmim w=8u l=8u
xmlxn lx az tap vss sg13_lv_nmos w=1u l=0.13u ng=1
xmlxp lx azb tap vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmltn lt az tap vss sg13_lv_nmos w=1u l=0.13u ng=1
xmltp lt azb tap vdd sg13_lv_pmos w=1u l=0.13u ng=1

* latch clock: 13 ns after hold at tt from an RC, and low as soon as the strobe falls
xmd1p d0 hold dtop dtop sg13_lv_pmos w=1u l=0.13u ng=1
xmd1n d0 hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* 80 kOhm
xrd d0 dl1 vss rppd w=0.5u l=154u
* 0.2 pF
xcd dl1 vss cap_cmim w=11.5u l=11.5u
* NOR of dl1 and sb, with 2 um PMOS for its stack
xmd2p lp dl1 dtop dtop sg13_lv_pmos w=2u l=0.13u ng=1
xmd3p lclk sb lp dtop sg13_lv_pmos w=2u l=0.13u ng=1
xmd2n lclk dl1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmd3n lclk sb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* 30 fF, as on hd2
xclclk lclk vss cap_cmim w=4.5u l=4.5u

* StrongARM latch
xmlt lcs lclk vss vss sg13_lv_nmos w=8u l=0.13u ng=2
* inputs 16 um2, crossed NMOS 2 um2: their mismatch is most of what is left of the offset
xmli1 dx lx lcs vss sg13_lv_nmos w=16u l=1u ng=4
xmli2 dt lt lcs vss sg13_lv_nmos w=16u l=1u ng=4
xmln1 ox ot dx vss sg13_lv_nmos w=4u l=0.5u ng=1
xmln2 ot ox dt vss sg13_lv_nmos w=4u l=0.5u ng=1
xmlp1 ox ot dtop dtop sg13_lv_pmos w=2u l=0.5u ng=1
xmlp2 ot ox dtop dtop sg13_lv_pmos w=2u l=0.5u ng=1
* Precharge, off from hold2 on, well before the tail turns on, so that its devices' mismatch no
* longer unbalances the start of the decision as lclk rises slowly.
xmrx dx hold2 dtop dtop sg13_lv_pmos w=2u l=0.26u ng=1
xmrt dt hold2 dtop dtop sg13_lv_pmos w=2u l=0.26u ng=1
xmrox ox hold2 dtop dtop sg13_lv_pmos w=2u l=0.26u ng=1
xmrot ot hold2 dtop dtop sg13_lv_pmos w=2u l=0.26u ng=1

* output buffers
xmbxp oxb ox dtop dtop sg13_lv_pmos w=1u l=0.13u ng=1
xmbxn oxb ox vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmbtp otb ot dtop dtop sg13_lv_pmos w=1u l=0.13u ng=1
xmbtn otb ot vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* NOR latch: otb sets q when the node was above the tap
xmqp1 qp oxb dtop dtop sg13_lv_pmos w=2u l=0.13u ng=1
xmqp2 q qb qp dtop sg13_lv_pmos w=2u l=0.13u ng=1
xmqn1 q oxb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmqn2 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmqbp1 qbp otb dtop dtop sg13_lv_pmos w=2u l=0.13u ng=1
xmqbp2 qb q qbp dtop sg13_lv_pmos w=2u l=0.13u ng=1
xmqbn1 qb otb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmqbn2 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* output, held low while en is low, when dtop is off
xmop comp qb dtop dtop sg13_lv_pmos w=2u l=0.13u ng=1
xmon comp qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* small: it only holds comp while dtop is off
xmoff comp enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends khafil_cal
