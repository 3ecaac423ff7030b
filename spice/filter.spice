* ragtune filter: cpole_lo into cpole_hi

.subckt filter avdd avss vtail vgate bias_short in_ip in_in in_qp in_qn out_ip out_in out_qp out_qn
xlo avdd avss vtail vgate bias_short in_ip in_in in_qp in_qn mid_ip mid_in mid_qp mid_qn cpole_lo
xhi avdd avss vtail vgate bias_short mid_ip mid_in mid_qp mid_qn out_ip out_in out_qp out_qn cpole_hi
.ends filter
