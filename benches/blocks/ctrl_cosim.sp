ragtune_ctrl in ngspice through d_cosim and Icarus

* run from the project's root after make rtl: ngspice -b benches/blocks/ctrl_cosim.sp
.model ctrl d_cosim simulation="ivlng" sim_args=["build/rtl/ragtune_ctrl_cosim.vvp"] delay=0.35n

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

.param supply=1.8
.param rep_mhz=1.9

* stimulus
vdd vdd 0 {supply}
vclk clk_src 0 pulse(0 {supply} 0 2n 2n 29.25n 62.5n)
rclk clk_src clk 50
* rst_n and en cross half the supply midway between a rising and a falling clock edge, so the solver's time
* points cannot decide which clock edge takes them
vrst rst_src 0 pwl(0 0 203.125n 0 205.125n {supply})
rrst rst_src rst_n 1k
ven en_src 0 pwl(0 0 1.015625u 0 1.017625u {supply})
ren en_src en 1k
vrep rep_src 0 pulse(0 {supply} 100n 5n 5n {0.5u/rep_mhz - 5n} {1u/rep_mhz})
rrep rep_src rep_out 1k

Cwire_clk clk 0 20f
Cwire_rst_n rst_n 0 10f
Cwire_en en 0 10f
Cwire_rep_out rep_out 0 10f

* input buffers
* a single threshold keeps slow edges from passing through x, which Verilog
* takes as a second posedge
.model to_digital adc_bridge in_low={supply/2} in_high={supply/2} rise_delay=80p fall_delay=80p
adc_in [clk rst_n en rep_out] [clk_d rst_n_d en_d rep_out_d] to_digital

* controller, first node of each vector is the msb
actrl [clk_d rst_n_d en_d rep_out_d]
+ [code4_d code3_d code2_d code1_d code0_d rep_en_d rep_clamp_d bias_short_d done_d] ctrl

* output drivers, about a sky130 hd buf_2
.model to_analog dac_bridge out_low=0 out_high={supply} out_undef={supply/2} t_rise=120p t_fall=100p
adac_out [code4_d code3_d code2_d code1_d code0_d rep_en_d rep_clamp_d bias_short_d done_d]
+ [code4_drv code3_drv code2_drv code1_drv code0_drv rep_en_drv rep_clamp_drv bias_short_drv done_drv] to_analog

.subckt driver in out
rout in out 1k
.ends

.subckt gate_load in vdd
xn nout in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp nout in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

xd4 code4_drv code4 driver
xd3 code3_drv code3 driver
xd2 code2_drv code2 driver
xd1 code1_drv code1 driver
xd0 code0_drv code0 driver
xden rep_en_drv rep_en driver
xdcl rep_clamp_drv rep_clamp driver
xdbs bias_short_drv bias_short driver
xddn done_drv done driver

* next stage loads
* code bits each switch one idac branch, rep_en and rep_clamp fan out over the
* replica and comparator, bias_short over the four bias resistors of the filter
xl4 code4 vdd gate_load m=2
xl3 code3 vdd gate_load m=2
xl2 code2 vdd gate_load m=2
xl1 code1 vdd gate_load m=2
xl0 code0 vdd gate_load m=2
xlen rep_en vdd gate_load m=4
xlcl rep_clamp vdd gate_load m=4
xlbs bias_short vdd gate_load m=4
xldn done vdd gate_load m=1
Cwire_code4 code4 0 15f
Cwire_code3 code3 0 15f
Cwire_code2 code2 0 15f
Cwire_code1 code1 0 15f
Cwire_code0 code0 0 15f
Cwire_rep_en rep_en 0 30f
Cwire_rep_clamp rep_clamp 0 30f
Cwire_bias_short bias_short 0 40f
Cwire_done done 0 20f

.tran 1n 45u

.meas tran t_en when v(en)='supply/2' rise=1
.meas tran t_done when v(done)='supply/2' rise=1
.meas tran done_us param='(t_done - t_en) * 1e6'
.meas tran bit4 find v(code4) at=44u
.meas tran bit3 find v(code3) at=44u
.meas tran bit2 find v(code2) at=44u
.meas tran bit1 find v(code1) at=44u
.meas tran bit0 find v(code0) at=44u
.meas tran code param='16 * (bit4 > supply / 2) + 8 * (bit3 > supply / 2) + 4 * (bit2 > supply / 2) + 2 * (bit1 > supply / 2) + (bit0 > supply / 2)'

.control
set num_threads=1
.endc

.end
