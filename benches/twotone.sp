* ragtune two-tone: whole circuit at one code, tones through the source resistors

* code bits, 0 or 1, driven at the supply
vbit0 bit0 0 0
vbit1 bit1 0 0
vbit2 bit2 0 1
vbit3 bit3 0 1
vbit4 bit4 0 0
bcode0 code0 0 v=v(bit0)*v(avdd)
bcode1 code1 0 v=v(bit1)*v(avdd)
bcode2 code2 0 v=v(bit2)*v(avdd)
bcode3 code3 0 v=v(bit3)*v(avdd)
bcode4 code4 0 v=v(bit4)*v(avdd)

vavdd avdd 0 {vdd}
iref avdd iref 10u
ven en 0 {vdd}
vshort bias_short 0 0
vrepen rep_en 0 {vdd}
vclamp rep_clamp 0 pwl(0 {vdd} 300n {vdd} 302n 0)

* tones and the forced swings start from zero and rise over ramp, so the coupling capacitors keep their charge
.func envelope(t) {0.5 - 0.5*cos(pi*min(t/ramp, 1))}
.func tone_i(t) {cos(2*pi*f_low*t) + cos(2*pi*f_high*t)}
.func tone_q(t) {sin(2*pi*f_low*t) + sin(2*pi*f_high*t)}

* complex tones of amplitude v(tone) per path, Q lagging I, through 1 kOhm source resistors
vtone tone 0 dc 0
bip sip 0 v=0.9 + v(tone)*envelope(time)*tone_i(time)/2
bin sin 0 v=0.9 - v(tone)*envelope(time)*tone_i(time)/2
bqp sqp 0 v=0.9 + v(tone)*envelope(time)*tone_q(time)/2
bqn sqn 0 v=0.9 - v(tone)*envelope(time)*tone_q(time)/2
vaip sip aip dc 0 ac 0
vain sin ain dc 0 ac 0 180
vaqp sqp aqp dc 0 ac 0
vaqn sqn aqn dc 0 ac 0 180
rip aip in_ip 1k noisy=0
rin ain in_in 1k noisy=0
rqp aqp in_qp 1k noisy=0
rqn aqn in_qn 1k noisy=0
cip out_ip 0 0.5p
cin out_in 0 0.5p
cqp out_qp 0 0.5p
cqn out_qn 0 0.5p

xdut avdd 0 in_ip in_in in_qp in_qn out_ip out_in out_qp out_qn iref en bias_short
+ code0 code1 code2 code3 code4 rep_en rep_clamp rep_out ragtune
crepout rep_out 0 20f
