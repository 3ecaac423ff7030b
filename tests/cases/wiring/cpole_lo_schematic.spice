* tails of a section at 4.4 times the replica's current
.subckt cpole_lo avdd avss vtail
XM_TAIL_I tail_i vtail avdd avdd sky130_fd_pr__pfet_01v8 L=2 W=220 nf=1 mult=1 m=1
XM_TAIL_Q tail_q vtail avdd avdd sky130_fd_pr__pfet_01v8 L=2 W=220 nf=1 mult=1 m=1
XM_IN_IP out_in gate_ip tail_i tail_i sky130_fd_pr__pfet_01v8 L=0.5 W=880 nf=1 mult=1 m=1
.ends
