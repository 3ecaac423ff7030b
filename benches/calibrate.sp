* ragtune whole circuit: calibration from enable with ragtune_ctrl in d_cosim, then a 2 MHz complex tone and probes

.include ../spice/ragtune.spice

.param amplitude=0.25m probe=0.05m

vavdd avdd 0 {vdd}
iref avdd iref 10u

* clock, reset and enable with real edges through their source resistance
vclk clock_source 0 pulse(0 {vdd} 0 2n 2n 29.25n 62.5n)
rclk clock_source clk 50
* rst_n and en cross half the supply midway between a rising and a falling clock edge, so the solver's time
* points cannot decide which clock edge takes them
vrst reset_source 0 pwl(0 0 203.125n 0 205.125n {vdd})
rrst reset_source rst_n 1k
ven enable_source 0 pwl(0 0 515.625n 0 517.625n {vdd})
ren enable_source en 1k
Cwire_clk clk 0 20f
Cwire_rst_n rst_n 0 10f
Cwire_en_bench en 0 10f

* complex +2 MHz tone, Q lagging I, through 1 kOhm per pin
vip sip ip_cut sin(0.9 {amplitude} 2meg 0 0 0)
vin sin in_cut sin(0.9 {amplitude} 2meg 0 0 180)
vqp sqp qp_cut sin(0.9 {amplitude} 2meg 0 0 -90)
vqn sqn qn_cut sin(0.9 {amplitude} 2meg 0 0 90)

* From 48 us the 2 MHz tone falls to the probe level and complex tones at +1.5 and +2.5 MHz join it, and from
* 53.125 us the Q path's 2 MHz tone leads, which gives -2 MHz. The tone gain compresses by about 0.4 dB at the
* function's level, so the probes are five times smaller. Every source starts where its own sine crosses zero.
vip_cut ip_cut ip_low sin(0 {amplitude - probe} 2meg 48u 0 180)
vin_cut in_cut in_low sin(0 {amplitude - probe} 2meg 48u 0 0)
vqp_cut qp_cut qp_low sin(0 {amplitude - probe} 2meg 48.125u 0 180)
vqn_cut qn_cut qn_low sin(0 {amplitude - probe} 2meg 48.125u 0 0)
vip_low ip_low ip_high sin(0 {probe} 1.5meg 48u 0 0)
vin_low in_low in_high sin(0 {probe} 1.5meg 48u 0 180)
vqp_low qp_low qp_high sin(0 {probe} 1.5meg {48u + 1 / 6meg} 0 0)
vqn_low qn_low qn_high sin(0 {probe} 1.5meg {48u + 1 / 6meg} 0 180)
vip_high ip_high 0 sin(0 {probe} 2.5meg 48u 0 0)
vin_high in_high 0 sin(0 {probe} 2.5meg 48u 0 180)
vqp_high qp_high qp_image sin(0 {probe} 2.5meg 48.1u 0 0)
vqn_high qn_high qn_image sin(0 {probe} 2.5meg 48.1u 0 180)
vqp_image qp_image 0 sin(0 {2 * probe} 2meg 53.125u 0 180)
vqn_image qn_image 0 sin(0 {2 * probe} 2meg 53.125u 0 0)
rip sip in_ip 1k
rin sin in_in 1k
rqp sqp in_qp 1k
rqn sqn in_qn 1k
cip out_ip 0 0.5p
cin out_in 0 0.5p
cqp out_qp 0 0.5p
cqn out_qn 0 0.5p

xdut avdd 0 in_ip in_in in_qp in_qn out_ip out_in out_qp out_qn iref en bias_short
+ code0 code1 code2 code3 code4 rep_en rep_clamp rep_out ragtune

* controller: a single threshold keeps slow edges from reaching Verilog as x
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=80p fall_delay=80p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=120p t_fall=100p
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ragtune_ctrl_cosim.vvp"] delay=0.35n
adigital [clk rst_n en rep_out] [clk_d rst_n_d en_d rep_out_d] to_digital
acontrol [clk_d rst_n_d en_d rep_out_d]
+ [code4_d code3_d code2_d code1_d code0_d rep_en_d rep_clamp_d bias_short_d done_d] control
aanalog [code4_d code3_d code2_d code1_d code0_d rep_en_d rep_clamp_d bias_short_d done_d]
+ [code4_drive code3_drive code2_drive code1_drive code0_drive rep_en_drive rep_clamp_drive bias_short_drive done_drive] to_analog

* output drivers of about a buf_2
rcode4 code4_drive code4 1k
rcode3 code3_drive code3 1k
rcode2 code2_drive code2 1k
rcode1 code1_drive code1 1k
rcode0 code0_drive code0 1k
rrepen rep_en_drive rep_en 1k
rclamp rep_clamp_drive rep_clamp 1k
rshort bias_short_drive bias_short 1k
rdone done_drive done 1k
Cwire_code4 code4 0 15f
Cwire_code3 code3 0 15f
Cwire_code2 code2 0 15f
Cwire_code1 code1 0 15f
Cwire_code0 code0 0 15f
Cwire_rep_en rep_en 0 30f
Cwire_rep_clamp rep_clamp 0 30f
Cwire_bias_short bias_short 0 40f
Cwire_done done 0 20f
Cwire_rep_out rep_out 0 20f

.control
save v(out_ip) v(out_in) v(out_qp) v(out_qn) v(sip) v(sin) v(sqp) v(sqn) v(avdd) i(vavdd) v(en) v(done) v(rep_out) v(rep_clamp)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(xdut.rep_ip) v(xdut.rep_in)
tran 2n 58u 0 5n
meas tran enabled when v(en)=0.9 rise=1
meas tran finished when v(done)=0.9 rise=1
let done_us = (finished - enabled) * 1e6
meas tran current avg i(vavdd) from=44u to=48u
meas tran supply avg v(avdd) from=44u to=48u
let power_mw = -current * supply * 1e3
meas tran level0 avg v(code0) from=44u to=48u
meas tran level1 avg v(code1) from=44u to=48u
meas tran level2 avg v(code2) from=44u to=48u
meas tran level3 avg v(code3) from=44u to=48u
meas tran level4 avg v(code4) from=44u to=48u
let code = floor(level0 / supply + 0.5) + 2 * floor(level1 / supply + 0.5) + 4 * floor(level2 / supply + 0.5) + 8 * floor(level3 / supply + 0.5) + 16 * floor(level4 / supply + 0.5)
print done_us power_mw code
wrdata tone.data v(out_ip)-v(out_in) v(sip)-v(sin) v(out_qp)-v(out_qn) v(sqp)-v(sqn)
wrdata trials.data v(rep_clamp) v(xdut.rep_ip)-v(xdut.rep_in) v(rep_out) v(code0) v(code1) v(code2) v(code3) v(code4)
.endc
.end
