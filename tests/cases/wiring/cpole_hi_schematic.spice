* tails of a section at the replica's current, one of them as two copies
.subckt cpole_hi avdd avss vtail
XM_TAIL_I tail_i vtail avdd avdd sky130_fd_pr__pfet_01v8 L=2 W=50 nf=1 mult=1 m=1
XM_TAIL_Q tail_q vtail avdd avdd sky130_fd_pr__pfet_01v8 L=2 W=25
+ nf=1 mult=2 m=2
.ends
