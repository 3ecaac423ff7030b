* ragtune tuned response: circuit of the trim search from en, AC and noise runs

* code bits, 0 or 1, driven at the supply; the trim search from en writes its steps into vstep
vbit0 bit0 step0 0
vbit1 bit1 step1 0
vbit2 bit2 step2 1
vbit3 bit3 step3 1
vbit4 bit4 step4 0
vstep0 step0 0 pwl(0 0 1 0)
vstep1 step1 0 pwl(0 0 1 0)
vstep2 step2 0 pwl(0 0 1 0)
vstep3 step3 0 pwl(0 0 1 0)
vstep4 step4 0 pwl(0 0 1 0)
bcode0 code0_drive 0 v=v(bit0)*v(avdd)
bcode1 code1_drive 0 v=v(bit1)*v(avdd)
bcode2 code2_drive 0 v=v(bit2)*v(avdd)
bcode3 code3_drive 0 v=v(bit3)*v(avdd)
bcode4 code4_drive 0 v=v(bit4)*v(avdd)

vavdd avdd 0 {vdd}
iref avdd iref 10u

* the other controller outputs and en, with the settled ring's release at 1 us
ven en_drive 0 pwl(0 {vdd} 1 {vdd})
vrepen rep_en_drive 0 pwl(0 {vdd} 1 {vdd})
vshort bias_short_drive 0 pwl(0 0 1 0)
vclamp rep_clamp_drive 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)

* drive of about a buf_2
ren en_drive en 1k
rrepen rep_en_drive rep_en 1k
rshort bias_short_drive bias_short 1k
rclamp rep_clamp_drive rep_clamp 1k
rcode0 code0_drive code0 1k
rcode1 code1_drive code1 1k
rcode2 code2_drive code2 1k
rcode3 code3_drive code3 1k
rcode4 code4_drive code4 1k
Cwire_en en 0 10f
Cwire_rep_en rep_en 0 30f
Cwire_bias_short bias_short 0 40f
Cwire_rep_clamp rep_clamp 0 30f
Cwire_code0 code0 0 15f
Cwire_code1 code1 0 15f
Cwire_code2 code2 0 15f
Cwire_code3 code3 0 15f
Cwire_code4 code4 0 15f

* unit differential input on I or Q, through noiseless 1 kOhm source resistors
vip sip 0 dc 0.9 ac 0.5
vin sin 0 dc 0.9 ac 0.5 180
vqp sqp 0 dc 0.9 ac 0
vqn sqn 0 dc 0.9 ac 0 180
rip sip in_ip 1k noisy=0
rin sin in_in 1k noisy=0
rqp sqp in_qp 1k noisy=0
rqn sqn in_qn 1k noisy=0
cip out_ip 0 0.5p
cin out_in 0 0.5p
cqp out_qp 0 0.5p
cqn out_qn 0 0.5p

xdut avdd 0 in_ip in_in in_qp in_qn out_ip out_in out_qp out_qn iref en bias_short
+ code0 code1 code2 code3 code4 rep_en rep_clamp rep_out ragtune
crepout rep_out 0 20f

* The settled ring: a current into the replica's Q nodes for its AC pole, and resistors across both node pairs
* that take its real part out. They reach into xdut by the flattened names of its nodes.
isettle xdut.rep_qp xdut.rep_qn dc 0 ac 0
rsettle_i xdut.rep_ip xdut.rep_in 1e12
rsettle_q xdut.rep_qp xdut.rep_qn 1e12
