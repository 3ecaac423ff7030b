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
xcomparator avdd 0 vbn vbcn rep_en rep_clamp rep_ip rep_in rep_out comparator
xcomparator_dummy avdd 0 vbn vbcn rep_en rep_clamp rep_qp rep_qn rep_out_dummy comparator
Cwire_rep_out rep_out 0 20f

* test currents into each node pair
ioffset_i rep_ip rep_in 0
ioffset_q rep_qp rep_qn 0
btemperature temperature 0 v=temper
