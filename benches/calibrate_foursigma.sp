* ragtune whole circuit with 4-sigma replica mismatch injected: calibration from enable, then calibrate's probes

.param probe=0.05m
.param offset_i=0 offset_q=0 real_resistance=1e12

vavdd avdd 0 {vdd}
iref avdd iref 10u

* clock, reset and enable as in calibrate
vclk clock_source 0 pulse(0 {vdd} 0 2n 2n 29.25n 62.5n)
rclk clock_source clk 50
vrst reset_source 0 pwl(0 0 203.125n 0 205.125n {vdd})
rrst reset_source rst_n 1k
ven enable_source 0 pwl(0 0 515.625n 0 517.625n {vdd})
ren enable_source en 1k
Cwire_clk clk 0 20f
Cwire_rst_n rst_n 0 10f
Cwire_en_bench en 0 10f

* calibrate's probes alone: complex tones at +1.5, +2.0 and +2.5 MHz from 48 us, and the Q path's 2 MHz tone
* leading from 53.125 us, which gives -2 MHz. Every source starts where its own sine crosses zero.
vip sip ip_low sin(0.9 {probe} 2meg 48u 0 0)
vin sin in_low sin(0.9 {probe} 2meg 48u 0 180)
vqp sqp qp_low sin(0.9 {probe} 2meg 48.125u 0 0)
vqn sqn qn_low sin(0.9 {probe} 2meg 48.125u 0 180)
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


* Injected mismatch, sized as benches/ring.sp sizes it at code 12: an input pair offset as a current across each
* node pair, and a real part as a resistor (negative for growth). Both follow rep_en through 0.2 us, since a pair
* offset needs its tail current and would drive an idle replica's nodes below ground, and a negative resistor across
* the nodes of an idle replica gives its operating point more than one solution. The elements reach into xdut by
* the flattened names of its nodes.
boffset_i xdut.rep_ip xdut.rep_in i={offset_i} * v(tails) / {vdd}
boffset_q xdut.rep_qp xdut.rep_qn i={offset_q} * v(tails) / {vdd}
rtails rep_en tails 1meg
ctails tails 0 0.2p
breal_i xdut.rep_ip xdut.rep_in i=v(xdut.rep_ip, xdut.rep_in) * v(tails) / ({vdd} * {real_resistance})
breal_q xdut.rep_qp xdut.rep_qn i=v(xdut.rep_qp, xdut.rep_qn) * v(tails) / ({vdd} * {real_resistance})

.control
save v(out_ip) v(out_in) v(out_qp) v(out_qn) v(sip) v(sin) v(sqp) v(sqn) v(en) v(done) v(rep_out) v(rep_clamp)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(xdut.rep_ip) v(xdut.rep_in)
tran 2n 58u 0 5n
meas tran enabled when v(en)=0.9 rise=1
meas tran finished when v(done)=0.9 rise=1
let done_us = (finished - enabled) * 1e6
print done_us
wrdata tone.data v(out_ip)-v(out_in) v(sip)-v(sin) v(out_qp)-v(out_qn) v(sqp)-v(sqn)
wrdata trials.data v(rep_clamp) v(xdut.rep_ip)-v(xdut.rep_in) v(rep_out) v(code0) v(code1) v(code2) v(code3) v(code4)
.endc
