* ragtune start-up from en at one DAC code: the bias tree, then the replica and comparator to the fourth transition of rep_out

.include ../spice/ragtune.spice

.param code=12

vavdd avdd 0 {vdd}
iref avdd iref 10u

* en midway between clock edges of the calibrate bench's clock, and the controller's outputs on its rising edges:
* rep_en two clocks after en is taken, bias_short low 16 clocks later and the first release after the 16-clock clamp
* The dc values are the settled state, for the operating point that the bias lines are held to.
ven en_source 0 dc {vdd} pwl(0 0 515.625n 0 517.625n {vdd})
vrepen rep_en_drive 0 dc {vdd} pwl(0 0 688.85n 0 688.97n {vdd})
vshort bias_short_drive 0 dc 0 pwl(0 {vdd} 1688.85n {vdd} 1688.97n 0)
vclamp rep_clamp_drive 0 dc {vdd} pwl(0 {vdd} 2688.85n {vdd} 2688.97n 0)
ren en_source en 1k
rrepen rep_en_drive rep_en 1k
rshort bias_short_drive bias_short 1k
rclamp rep_clamp_drive rep_clamp 1k
Cwire_en en 0 10f
Cwire_rep_en rep_en 0 30f
Cwire_bias_short bias_short 0 40f
Cwire_rep_clamp rep_clamp 0 30f

vcode0 code0 0 {vdd * (code - 2 * floor(code / 2))}
vcode1 code1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vcode2 code2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vcode3 code3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vcode4 code4 0 {vdd * floor(code / 16)}

vsource source 0 0.9
rip source in_ip 1k
rin source in_in 1k
rqp source in_qp 1k
rqn source in_qn 1k
cip out_ip 0 0.5p
cin out_in 0 0.5p
cqp out_qp 0 0.5p
cqn out_qn 0 0.5p

xdut avdd 0 in_ip in_in in_qp in_qn out_ip out_in out_qp out_qn iref en bias_short
+ code0 code1 code2 code3 code4 rep_en rep_clamp rep_out ragtune
crepout rep_out 0 20f

.control
save v(rep_out) v(rep_en) v(rep_clamp) i(vavdd) v(xdut.vbcn) v(xdut.vgate) v(xdut.vbn)
tran 2n 7.7u
meas tran enable when v(rep_en)=0.9 rise=1
meas tran fourth when v(rep_out)=0.9 cross=4
meas tran release when v(rep_clamp)=0.9 fall=1
meas tran vbcn_release find v(xdut.vbcn) when v(rep_clamp)=0.9 fall=1
meas tran vgate_release find v(xdut.vgate) when v(rep_clamp)=0.9 fall=1
meas tran supply_peak min i(vavdd)
let replica_us = (fourth - enable) * 1e6
let supply_peak_ma = -supply_peak * 1e3
* a failed meas would leave these unset, and print then fails the run
op
let vbcn_settled = v(xdut.vbcn)
let vgate_settled = v(xdut.vgate)
setplot tran1
let vbcn_error_mv = (vbcn_release - op1.vbcn_settled) * 1e3
let vgate_error_mv = (vgate_release - op1.vgate_settled) * 1e3
print replica_us vbcn_error_mv vgate_error_mv supply_peak_ma
.endc
.end
