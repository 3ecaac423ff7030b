* ragtune two-tone copies: cpole_lo into cpole_hi with their outputs forced

* bias lines held at the in-situ values of the whole circuit
vavdd avdd 0 {vdd}
vtail vtail 0 dc 0.6
vgate vgate 0 dc 0.25
vshort bias_short 0 0

* tones and the forced swings start from zero and rise over ramp, so the coupling capacitors keep their charge
.func envelope(t) {0.5 - 0.5*cos(pi*min(t/ramp, 1))}

xcopy_lo avdd 0 vtail vgate bias_short copy_in_ip copy_in_in copy_in_qp copy_in_qn
+ copy_mid_ip copy_mid_in copy_mid_qp copy_mid_qn cpole_lo
xcopy_hi avdd 0 vtail vgate bias_short copy_mid_ip copy_mid_in copy_mid_qp copy_mid_qn
+ copy_out_ip copy_out_in copy_out_qp copy_out_qn cpole_hi
ccopy_ip copy_out_ip 0 0.5p
ccopy_in copy_out_in 0 0.5p
ccopy_qp copy_out_qp 0 0.5p
ccopy_qn copy_out_qn 0 0.5p

* copy inputs driven straight at the pins with a complex tone of amplitude v(pair_lo) at f_pair
vpair_lo pair_lo 0 dc 0
bcopy_ip copy_in_ip 0 v=0.9 + v(pair_lo)*envelope(time)*cos(2*pi*f_pair*time)/2
bcopy_in copy_in_in 0 v=0.9 - v(pair_lo)*envelope(time)*cos(2*pi*f_pair*time)/2
bcopy_qp copy_in_qp 0 v=0.9 + v(pair_lo)*envelope(time)*sin(2*pi*f_pair*time)/2
bcopy_qn copy_in_qn 0 v=0.9 - v(pair_lo)*envelope(time)*sin(2*pi*f_pair*time)/2

* forced outputs: the in-situ operating point, plus a differential and a common-mode swing of each path
* that follow a curve through the sweep variable scan (DC) or, on cpole_lo's, a tone into cpole_hi's pair (transient)
vscan scan 0 dc 0
vpair_hi pair_hi 0 dc 0

vspan_lo span_lo 0 dc 0
bd_lo_i d_lo_i 0 v=v(span_lo)*sin(2*pi*turns_di*v(scan)) + v(pair_hi)*envelope(time)*cos(2*pi*f_pair*time)
bc_lo_i c_lo_i 0 v=v(span_lo)*common_share*sin(2*pi*turns_ci*v(scan))
bd_lo_q d_lo_q 0 v=v(span_lo)*sin(2*pi*turns_dq*v(scan)) + v(pair_hi)*envelope(time)*sin(2*pi*f_pair*time)
bc_lo_q c_lo_q 0 v=v(span_lo)*common_share*sin(2*pi*turns_cq*v(scan))
vop_lo_ip op_lo_ip 0 dc 0.55 ac 0
vop_lo_in op_lo_in 0 dc 0.55 ac 0
vop_lo_qp op_lo_qp 0 dc 0.55 ac 0
vop_lo_qn op_lo_qn 0 dc 0.55 ac 0
bf_lo_ip f_lo_ip 0 v=v(op_lo_ip) + v(c_lo_i) + v(d_lo_i)/2
bf_lo_in f_lo_in 0 v=v(op_lo_in) + v(c_lo_i) - v(d_lo_i)/2
bf_lo_qp f_lo_qp 0 v=v(op_lo_qp) + v(c_lo_q) + v(d_lo_q)/2
bf_lo_qn f_lo_qn 0 v=v(op_lo_qn) + v(c_lo_q) - v(d_lo_q)/2
vm_lo_ip f_lo_ip copy_mid_ip 0
vm_lo_in f_lo_in copy_mid_in 0
vm_lo_qp f_lo_qp copy_mid_qp 0
vm_lo_qn f_lo_qn copy_mid_qn 0

vspan_hi span_hi 0 dc 0
bd_hi_i d_hi_i 0 v=v(span_hi)*sin(2*pi*turns_di*v(scan))
bc_hi_i c_hi_i 0 v=v(span_hi)*common_share*sin(2*pi*turns_ci*v(scan))
bd_hi_q d_hi_q 0 v=v(span_hi)*sin(2*pi*turns_dq*v(scan))
bc_hi_q c_hi_q 0 v=v(span_hi)*common_share*sin(2*pi*turns_cq*v(scan))
vop_hi_ip op_hi_ip 0 dc 0.55 ac 0
vop_hi_in op_hi_in 0 dc 0.55 ac 0
vop_hi_qp op_hi_qp 0 dc 0.55 ac 0
vop_hi_qn op_hi_qn 0 dc 0.55 ac 0
bf_hi_ip f_hi_ip 0 v=v(op_hi_ip) + v(c_hi_i) + v(d_hi_i)/2
bf_hi_in f_hi_in 0 v=v(op_hi_in) + v(c_hi_i) - v(d_hi_i)/2
bf_hi_qp f_hi_qp 0 v=v(op_hi_qp) + v(c_hi_q) + v(d_hi_q)/2
bf_hi_qn f_hi_qn 0 v=v(op_hi_qn) + v(c_hi_q) - v(d_hi_q)/2
vm_hi_ip f_hi_ip copy_out_ip 0
vm_hi_in f_hi_in copy_out_in 0
vm_hi_qp f_hi_qp copy_out_qp 0
vm_hi_qn f_hi_qn copy_out_qn 0
