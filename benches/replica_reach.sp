* ragtune replica alone: ring frequency after release at codes 0 and 31, its tail line from a dac diode

.include ../build/xschem/comparator.spice
.include ../build/xschem/bias.spice

.param dac_current=18u

vavdd avdd 0 {vdd}
iref avdd iref 10u
ven en 0 {vdd}

* the dac's output diode, 12 units of 5/2 um, at the code's current of 1 uA a unit
xdiode vtail vtail avdd avdd sky130_fd_pr__pfet_01v8 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=12 m=12
idac vtail 0 {dac_current}

* the controller's enable and a clamp released 1.3 us later, through 1 kOhm with 2 ns edges
vrepen rep_en_drive 0 pwl(0 0 100n 0 102n {vdd})
vclamp rep_clamp_drive 0 pwl(0 {vdd} 1.4u {vdd} 1.402u 0)
rrepen rep_en_drive rep_en 1k
rclamp rep_clamp_drive rep_clamp 1k

xbias avdd 0 iref en vbn vbcn vgate 0 bias
xreplica avdd 0 vtail vgate rep_en rep_clamp rep_ip rep_in rep_qp rep_qn replica
xcomparator avdd 0 vbn vbcn rep_en rep_clamp rep_ip rep_in rep_out 0 comparator
xcomparator_dummy avdd 0 vbn vbcn rep_en rep_clamp rep_qp rep_qn rep_out_dummy 0 comparator
crep_out rep_out 0 20f

.control
set num_threads=1
save v(rep_ip) v(rep_in)

* code 0, 18 units
alterparam dac_current = 18u
reset
tran 2n 16u 0 2n
let ring = v(rep_ip) - v(rep_in)
meas tran low_third when ring = 0 rise=3 td=1.41u
meas tran low_eleventh when ring = 0 rise=11 td=1.41u
let ring_code0_mhz = 8 / (low_eleventh - low_third) / 1e6
print ring_code0_mhz
destroy all

* code 31, 49 units
alterparam dac_current = 49u
reset
tran 2n 10u 0 2n
let ring = v(rep_ip) - v(rep_in)
meas tran high_third when ring = 0 rise=3 td=1.41u
meas tran high_eleventh when ring = 0 rise=11 td=1.41u
let ring_code31_mhz = 8 / (high_eleventh - high_third) / 1e6
print ring_code31_mhz
.endc
.end
