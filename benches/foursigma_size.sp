* ragtune replica and comparator alone at code 12, for the 4-sigma injection of the calibrate copies

.param code=12

vavdd avdd 0 {vdd}
iref avdd iref 10u
ven en 0 {vdd}

vcode0 code0_drive 0 {vdd * (code - 2 * floor(code / 2))}
vcode1 code1_drive 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vcode2 code2_drive 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vcode3 code3_drive 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vcode4 code4_drive 0 {vdd * floor(code / 16)}
rcode0 code0_drive code0 1k
rcode1 code1_drive code1 1k
rcode2 code2_drive code2 1k
rcode3 code3_drive code3 1k
rcode4 code4_drive code4 1k

* replica on, clamped or released by vclamp
vrepen rep_en_drive 0 {vdd}
vclamp rep_clamp_drive 0 0
rrepen rep_en_drive rep_en 1k
rclamp rep_clamp_drive rep_clamp 1k

xbias avdd 0 iref en vbn vbcn vgate 0 bias
xdac avdd 0 vbn vbcn code0 code1 code2 code3 code4 vtail idac
xreplica avdd 0 vtail vgate rep_en rep_clamp rep_ip rep_in rep_qp rep_qn replica
xcomparator avdd 0 vbn vbcn rep_en rep_clamp rep_ip rep_in rep_out 0 comparator
xcomparator_dummy avdd 0 vbn vbcn rep_en rep_clamp rep_qp rep_qn rep_out_dummy 0 comparator
Cwire_rep_out rep_out 0 20f

* one load finger and one pair finger held at the replica's voltages, for their own gm/Id and the loads' gm slope
eload_copy load_node 0 rep_ip 0 1
xload_copy load_node load_node 0 0 sky130_fd_pr__nfet_01v8 W=31.07 L=3 ad=9.0103 as=9.0103 pd=62.72 ps=62.72
epair_source pair_source 0 xreplica.tail_i 0 1
epair_drain pair_drain 0 rep_in 0 1
xpair_copy pair_drain vgate pair_source pair_source sky130_fd_pr__pfet_01v8 W=25 L=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58

* test currents into each node pair
ioffset_i rep_ip rep_in 0
ioffset_q rep_qp rep_qn 0
