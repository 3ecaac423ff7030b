* ragtune model: block ports of the whole circuit at one code, replica released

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
vclamp rep_clamp 0 0

* inputs through noiseless 1 kOhm source resistors, as in the tuned bench
vip sip 0 dc 0.9 ac 0
vin sin 0 dc 0.9 ac 0 180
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

* port probes, differential AC currents into each block's output nodes, off until a run turns one on
imid_ip 0 xdut.xfilter.mid_ip dc 0 ac 0
imid_in 0 xdut.xfilter.mid_in dc 0 ac 0 180
imid_qp 0 xdut.xfilter.mid_qp dc 0 ac 0
imid_qn 0 xdut.xfilter.mid_qn dc 0 ac 0 180
iout_ip 0 out_ip dc 0 ac 0
iout_in 0 out_in dc 0 ac 0 180
iout_qp 0 out_qp dc 0 ac 0
iout_qn 0 out_qn dc 0 ac 0 180
irep_ip 0 xdut.rep_ip dc 0 ac 0
irep_in 0 xdut.rep_in dc 0 ac 0 180
irep_qp 0 xdut.rep_qp dc 0 ac 0
irep_qn 0 xdut.rep_qn dc 0 ac 0 180
