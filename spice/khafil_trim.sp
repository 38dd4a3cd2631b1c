* khafil_trim: integrating capacitor, fixed part and 4-bit binary units
.subckt khafil_trim vg out t0 t1 t2 t3 vdd vss

* top plate on the virtual ground, bottom plate's parasitic on the output. 3.76 pF, which puts
* code 7 at 2.00 MHz at tt
xcf vg out cap_cmim w=50.01u l=50.01u

* Units of 1, 2, 4 and 8 squares of 0.156 pF, as drawn in the common-centroid array, so that codes
* 1 to 14 span the corners' R*C. With the perimeters counted, units 1, 2 and 3 come within
* +0.09%, +0.03% and -0.03% of the single 14.37, 20.35 and 28.81 um squares that they replace.
xc0 u0 out cap_cmim w=10.15u l=10.15u
xc1a u1 out cap_cmim w=10.15u l=10.15u
xc1b u1 out cap_cmim w=10.15u l=10.15u
xc2a u2 out cap_cmim w=10.15u l=10.15u
xc2b u2 out cap_cmim w=10.15u l=10.15u
xc2c u2 out cap_cmim w=10.15u l=10.15u
xc2d u2 out cap_cmim w=10.15u l=10.15u
xc3a u3 out cap_cmim w=10.15u l=10.15u
xc3b u3 out cap_cmim w=10.15u l=10.15u
xc3c u3 out cap_cmim w=10.15u l=10.15u
xc3d u3 out cap_cmim w=10.15u l=10.15u
xc3e u3 out cap_cmim w=10.15u l=10.15u
xc3f u3 out cap_cmim w=10.15u l=10.15u
xc3g u3 out cap_cmim w=10.15u l=10.15u
xc3h u3 out cap_cmim w=10.15u l=10.15u

* Series switches at the virtual ground, width in step with the unit. At ss_cold they have
* little overdrive, and their resistance in series with the units lowers Q and f-3dB in a way
* that the replica does not see, so they are three times the width that the units' time
* constant alone would need.
xms0 u0 tb0 vg vdd sg13_lv_pmos w=5.22u l=0.13u ng=1
xms1 u1 tb1 vg vdd sg13_lv_pmos w=10.44u l=0.13u ng=2
xms2 u2 tb2 vg vdd sg13_lv_pmos w=20.88u l=0.13u ng=4
xms3 u3 tb3 vg vdd sg13_lv_pmos w=41.76u l=0.13u ng=8
* ties: an off unit's inner plate goes to vdd
xmt0 u0 t0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmt1 u1 t1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmt2 u2 t2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmt3 u3 t3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* bit inverters
xmip0 tb0 t0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmin0 tb0 t0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmip1 tb1 t1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmin1 tb1 t1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmip2 tb2 t2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmin2 tb2 t2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmip3 tb3 t3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmin3 tb3 t3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends khafil_trim
