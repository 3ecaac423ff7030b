* two-node excerpt of an extracted section, values with unit prefixes
.subckt cpole_hi avdd avss out_ip out_in out_qp out_qn
Cw0 out_ip avss 40f
Cw1 avss out_in 12fF
Cw2 out_qp gate_ip 0.01p
Cw3 out_qn avss 8e-15
Cw4 out_qn out_qp 3e-15
.ends
