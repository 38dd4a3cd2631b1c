* khafil_cal: RC replica, threshold divider and clocked comparator of the corner calibration
.subckt khafil_cal en dischg strobe r0 r1 r2 r3 r4 comp vdd vss

* enable and header
xmenp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmh top enb vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4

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

* Fixed capacitor. With the node's own parasitic of about 0.11 pF, the node is 0.025 pF above
* the trim array at the same code, which puts the replica's decisions where the table rounds best
* over the corners (model bench sweep).
xcf node vss cap_cmim w=49.46u l=49.46u

* units: the trim array's, and a half-step unit of 0.078 pF below them
xc0 node b0 cap_cmim w=7.16u l=7.16u
xc1 node b1 cap_cmim w=10.15u l=10.15u
xc2 node b2 cap_cmim w=14.37u l=14.37u
xc3 node b3 cap_cmim w=20.35u l=20.35u
xc4 node b4 cap_cmim w=28.81u l=28.81u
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
xmsbp sb strobe vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmsbn sb strobe vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmsdp sd sb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xmsdn sd sb vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* hold: sdd rises a short delay after sd and falls with it
xmh1p hd1 sd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmh1n hd1 sd vss vss sg13_lv_nmos w=0.3u l=10u ng=1
xmh2p sdd hd1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmh2n sdd hd1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmh3p sddb sdd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmh3n sddb sdd vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* sample window: from the strobe's rising edge until hold
xmw1p wp sb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmw2p win sdd wp vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmw1n win sb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmw2n win sdd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmwbp winb win vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmwbn winb win vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* Sampling. xs follows ts while strobe is low and joins the node only in the window, so the
* preamplifier's gate never loads the node while it charges; since xs starts at the tap, sharing
* its charge with the node cannot change the sign of node - tap. At hold, xs leaves the node and
* ts leaves the tap through equal switches, so both inputs take the same injected charge.
xmeqn xs sb ts vss sg13_lv_nmos w=1u l=0.13u ng=1
xmeqp xs sd ts vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmcxn xs win node vss sg13_lv_nmos w=4u l=0.13u ng=1
xmcxp xs winb node vdd sg13_lv_pmos w=4u l=0.13u ng=1
xmtrn ts sddb tap vss sg13_lv_nmos w=4u l=0.13u ng=1
xmtrp ts sdd tap vdd sg13_lv_pmos w=4u l=0.13u ng=1
xct tap vss cap_cmim w=25.8u l=25.8u

* preamplifier bias
xrb top nb vss rppd w=1u l=270u
xmb nb nb vss vss sg13_lv_nmos w=4u l=4u ng=1

* preamplifier
xmtl pcs nb vss vss sg13_lv_nmos w=8u l=4u ng=2
xmpx pox xs pcs vss sg13_lv_nmos w=48u l=4u ng=8
xmpt pot ts pcs vss sg13_lv_nmos w=48u l=4u ng=8
xrlx top pox vss rppd w=1u l=115u
xrlt top pot vss rppd w=1u l=115u

* latch clock, after the preamplifier has settled on the held sample
xmd1p dl1 sdd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmd1n dl1 sdd vss vss sg13_lv_nmos w=0.3u l=6u ng=1
xcd dl1 vss cap_cmim w=6u l=6u
xmd2p lclk dl1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmd2n lclk dl1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* StrongARM latch
xmlt lcs lclk vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xmli1 dx pox lcs vss sg13_lv_nmos w=12u l=1u ng=2
xmli2 dt pot lcs vss sg13_lv_nmos w=12u l=1u ng=2
xmln1 ox ot dx vss sg13_lv_nmos w=2u l=0.5u ng=1
xmln2 ot ox dt vss sg13_lv_nmos w=2u l=0.5u ng=1
xmlp1 ox ot vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
xmlp2 ot ox vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
xmrx dx lclk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmrt dt lclk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmrox ox lclk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmrot ot lclk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* output buffers
xmbxp oxb ox vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmbxn oxb ox vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmbtp otb ot vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmbtn otb ot vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* NOR latch: otb sets q when the node was above the tap
xmqp1 qp oxb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmqp2 q qb qp vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmqn1 q oxb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmqn2 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmqbp1 qbp otb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmqbp2 qb q qbp vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmqbn1 qb otb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmqbn2 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* output
xmop comp qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmon comp qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends khafil_cal
