* tails of the replica, gated by the enable
.subckt replica avdd avss vtail
XM_TAIL_I tail_i tail_gate avdd avdd sky130_fd_pr__pfet_01v8 L=2 W=50 nf=1 mult=1 m=1
XM_TAIL_Q tail_q tail_gate avdd avdd sky130_fd_pr__pfet_01v8 L=2 W=50 nf=1 mult=1 m=1
.ends
