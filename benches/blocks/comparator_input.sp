comparator_input: input capacitance of the comparator at the replica's common mode, codes 0, 12 and 31

.include build/pex/replica.spice
.include build/xschem/comparator.spice
.include build/xschem/bias.spice
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param supply=1.8 idac=18u
.temp 27

vdd avdd 0 {supply}
iref avdd iref 10u
ven en 0 {supply}
xbias avdd 0 iref en vbn vbcn vgate 0 bias

* dac diode at the code's current, replica clamped, comparator and dummy as at the top level
xdiode vtail vtail avdd avdd sky130_fd_pr__pfet_01v8 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=12 m=12
idac vtail 0 {idac}
vrep_en rep_en 0 {supply}
vrep_clamp rep_clamp 0 {supply}
vrep_on rep_on 0 {supply}
vrep_open rep_open 0 0
xrep avdd 0 vtail vgate rep_en rep_clamp out_ip out_in out_qp out_qn replica
xcomparator avdd 0 vbn vbcn rep_en rep_open out_ip out_in rep_out 0 comparator
xcomparator_dummy avdd 0 vbn vbcn rep_en rep_open out_qp out_qn rep_out_dummy 0 comparator

* a third comparator, released, driven differentially at the replica's common mode
vtest_p test_p 0 dc 0.55 ac 0.5
vtest_n test_n 0 dc 0.55 ac 0.5 180
xtest avdd 0 vbn vbcn rep_on rep_open test_p test_n test_out 0 comparator

.control
set num_threads=1
foreach current 18u 30u 49u
  alterparam idac = $current
  reset
  op
  let common = (v(out_ip) + v(out_in)) / 2
  echo dac current $current, replica common mode $&common V
  alter vtest_p dc = $&common
  alter vtest_n dc = $&common
  ac lin 1 2meg 2meg
  let cin_ff = -imag(i(vtest_p)) / (2 * pi * 2e6 * 0.5) * 1e15
  print cin_ff
end
.endc
.end
