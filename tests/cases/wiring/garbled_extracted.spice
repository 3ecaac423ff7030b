* a wiring capacitor whose value is cut off
.subckt cpole_hi avdd avss out_ip out_in out_qp out_qn
Cw0 out_ip avss 4.0e-1x3
.ends
