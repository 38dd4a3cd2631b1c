* khafil_trim: integrating capacitor, fixed part and 4-bit binary units
.subckt khafil_trim vg out t0 t1 t2 t3 vdd vss

* top plate on the virtual ground, bottom plate's parasitic on the output
xcf vg out cap_cmim w=48.64u l=48.64u

* units 0.18, 0.36, 0.72, 1.44 pF
xc0 u0 out cap_cmim w=10.95u l=10.95u
xc1 u1 out cap_cmim w=15.49u l=15.49u
xc2 u2 out cap_cmim w=21.91u l=21.91u
xc3 u3 out cap_cmim w=30.98u l=30.98u

* series switches at the virtual ground, width in step with the unit
xms0 u0 tb0 vg vdd sg13_lv_pmos w=2u l=0.13u ng=1
xms1 u1 tb1 vg vdd sg13_lv_pmos w=4u l=0.13u ng=1
xms2 u2 tb2 vg vdd sg13_lv_pmos w=8u l=0.13u ng=2
xms3 u3 tb3 vg vdd sg13_lv_pmos w=16u l=0.13u ng=4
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

* estimated wire loads
cw_vg vg vss 10f
cw_out out vss 10f
.ends khafil_trim
