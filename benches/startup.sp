* ragtune replica and comparator start-up from rep_en at one DAC code

.include ../spice/ragtune.spice

.param code=12

vavdd avdd 0 {vdd}
iref avdd iref 10u
ven en 0 {vdd}
vshort bias_short 0 0

* the controller's sequence: rep_en with the clamp held over the 1 us settle and the first 0.3 us clamp
vrepen rep_en 0 pwl(0 0 100n 0 102n {vdd})
vclamp rep_clamp 0 pwl(0 {vdd} 1400n {vdd} 1402n 0)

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
save v(rep_out) v(rep_en)
tran 2n 7u
meas tran enable when v(rep_en)=0.9 rise=1
meas tran fourth when v(rep_out)=0.9 cross=4
let replica_us = (fourth - enable) * 1e6
print replica_us
.endc
.end
