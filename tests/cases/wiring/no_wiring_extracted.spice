* devices only, as from an extraction that was not asked for capacitance
.subckt cpole_hi avdd avss out_ip out_in out_qp out_qn
X0 out_ip out_ip avss avss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=10 l=3
.ends
