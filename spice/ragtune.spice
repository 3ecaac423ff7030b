* ragtune analog top

.include filter.spice

.subckt ragtune avdd avss in_ip in_in in_qp in_qn out_ip out_in out_qp out_qn iref en bias_short
+ code0 code1 code2 code3 code4 rep_en rep_clamp rep_out
xbias avdd avss iref en vbn vbcn vgate bias_short bias
xdac avdd avss vbn vbcn code0 code1 code2 code3 code4 vtail idac
xfilter avdd avss vtail vgate bias_short in_ip in_in in_qp in_qn out_ip out_in out_qp out_qn filter

* replica ring squared for the controller
xreplica avdd avss vtail vgate rep_en rep_clamp rep_ip rep_in rep_qp rep_qn replica
xcomparator avdd avss vbn vbcn rep_en rep_clamp rep_ip rep_in rep_out bias_short comparator

* the Q nodes carry an equal comparator, so the four replica nodes see one load
xcomparator_dummy avdd avss vbn vbcn rep_en rep_clamp rep_qp rep_qn rep_out_dummy bias_short comparator
.ends ragtune
