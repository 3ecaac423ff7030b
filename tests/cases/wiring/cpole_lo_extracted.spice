* two-node excerpt of an extracted section, values in F as Magic writes them
.subckt cpole_lo avdd avss out_ip out_in out_qp out_qn
X0 tail_i vtail avdd avdd sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=220 l=2
Cw0 avss out_ip 1.5e-13
Cw1 out_ip out_in 5e-14
Cw2 avdd out_qp 2.0e-14
Cw3 out_qn avss 1e-14
.ends
