* khafil_cal_ctrl: simulation view of the calibration logic, its RTL run in Icarus through d_cosim
.subckt khafil_cal_ctrl clk rst_n cal_start cal_en trim3 trim2 trim1 trim0 comp
+ code3 code2 code1 code0 r4 r3 r2 r1 r0 en dischg strobe cal_done vdd vss

* inputs to logic levels
ain [clk rst_n cal_start cal_en trim3 trim2 trim1 trim0 comp]
+ [d_clk d_rst_n d_cal_start d_cal_en d_trim3 d_trim2 d_trim1 d_trim0 d_comp] input_levels
.model input_levels adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}

* The model card khafil_cal_logic (d_cosim with the compiled RTL) comes from the deck, since only
* the deck can name the run's copy of the RTL. Vector ports go most significant bit first.
alogic [d_clk d_rst_n d_cal_start d_cal_en d_trim3 d_trim2 d_trim1 d_trim0 d_comp]
+ [d_code3 d_code2 d_code1 d_code0 d_r4 d_r3 d_r2 d_r1 d_r0 d_en d_dischg d_strobe d_cal_done]
+ khafil_cal_logic

* outputs to 1.2 V levels
aout [d_code3 d_code2 d_code1 d_code0 d_r4 d_r3 d_r2 d_r1 d_r0 d_en d_dischg d_strobe d_cal_done]
+ [a_code3 a_code2 a_code1 a_code0 a_r4 a_r3 a_r2 a_r1 a_r0 a_en a_dischg a_strobe a_cal_done]
+ output_levels
.model output_levels dac_bridge out_low=0 out_high={vdd} t_rise=0.1n t_fall=0.1n

* output buffers of the kit's devices, so that each analog input sees a real gate's drive
xbcode3 a_code3 code3 vdd vss khafil_cal_ctrl_buffer
xbcode2 a_code2 code2 vdd vss khafil_cal_ctrl_buffer
xbcode1 a_code1 code1 vdd vss khafil_cal_ctrl_buffer
xbcode0 a_code0 code0 vdd vss khafil_cal_ctrl_buffer
xbr4 a_r4 r4 vdd vss khafil_cal_ctrl_buffer
xbr3 a_r3 r3 vdd vss khafil_cal_ctrl_buffer
xbr2 a_r2 r2 vdd vss khafil_cal_ctrl_buffer
xbr1 a_r1 r1 vdd vss khafil_cal_ctrl_buffer
xbr0 a_r0 r0 vdd vss khafil_cal_ctrl_buffer
xben a_en en vdd vss khafil_cal_ctrl_buffer
xbdischg a_dischg dischg vdd vss khafil_cal_ctrl_buffer
xbstrobe a_strobe strobe vdd vss khafil_cal_ctrl_buffer
xbcal_done a_cal_done cal_done vdd vss khafil_cal_ctrl_buffer
.ends khafil_cal_ctrl

* two inverters, near a standard cell's buffer of drive 2
.subckt khafil_cal_ctrl_buffer a y vdd vss
xpa mid a vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xna mid a vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xpb y mid vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2
xnb y mid vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2
.ends khafil_cal_ctrl_buffer
