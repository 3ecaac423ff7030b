replica_ring: replica released from its clamp, ring frequency and amplitude over ten periods

.include build/xschem/replica.spice
.include build/xschem/comparator.spice
.include build/xschem/bias.spice
* corner runs replace the section, the supply and the temperature below
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param supply=1.8 idac=30u release=1u
.temp 27
.option reltol=1e-4

vdd avdd 0 {supply}
vdd_dac avdd_dac 0 {supply}
vss avss 0 0

* dac diode, bias and tail lines
xdac vtail vtail avdd_dac avdd_dac sky130_fd_pr__pfet_01v8 L=2 W=60 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
idac vtail avss {idac}
iref avdd_dac iref 10u
ven en 0 {supply}
xbias avdd_dac avss iref en vbn vbcn vgate avss bias
vrep_en rep_en 0 {supply}
vrep_clamp rep_clamp 0 pwl(0 {supply} {release} {supply} {release + 2n} 0)

xrep avdd avss vtail vgate rep_en rep_clamp out_ip out_in out_qp out_qn replica

* comparator on the I nodes and its dummy on the Q nodes, as at the top level
xcomparator avdd_dac avss vbn vbcn rep_en rep_clamp out_ip out_in rep_out avss comparator
xcomparator_dummy avdd_dac avss vbn vbcn rep_en rep_clamp out_qp out_qn rep_out_dummy avss comparator
crep_out rep_out avss 20f

* common-mode injection, idle unless the loop gain is measured
icm_ip avss out_ip dc 0 ac 0
icm_in avss out_in dc 0 ac 0
icm_qp avss out_qp dc 0 ac 0
icm_qn avss out_qn dc 0 ac 0

.control
set num_threads=1
set noaskquit
foreach code 0 12 31
  if $code = 0
    alterparam idac = 18u
  end
  if $code = 12
    alterparam idac = 30u
  end
  if $code = 31
    alterparam idac = 49u
  end
  reset
  tran 1n 16u 0 2n
  let ring = v(out_ip) - v(out_in)
  let quad = v(out_qp) - v(out_qn)
  meas tran step_i find ring at=0.99u
  meas tran step_q find quad at=0.99u
  meas tran first when ring = 0 cross=1 td=1.001u
  meas tran third when ring = 0 cross=3 td=1.001u
  meas tran nineteenth when ring = 0 cross=19 td=1.001u
  meas tran last when ring = 0 cross=21 td=1.001u
  meas tran peak_first max ring from=$&first to=$&third
  meas tran peak_last max ring from=$&nineteenth to=$&last
  let ring_frequency = 10 / (last - first)
  let ratio = peak_last / peak_first
  echo code $code: ring $&ring_frequency Hz, ten-period amplitude ratio $&ratio, step i $&step_i q $&step_q
  set plot_$code = $curplot
end
let f0 = {$plot_0}.ring_frequency
let f12 = {$plot_12}.ring_frequency
let f31 = {$plot_31}.ring_frequency
let exponent = ln(f31 / f0) / ln(49 / 18)
print f0 f12 f31 exponent

* common-mode loop gain at the nominal code
* the clamp switches sit across the differential nodes, so the clamped operating point serves
alterparam idac = 30u
reset
alter icm_ip acmag = 1u
alter icm_in acmag = 1u
ac dec 20 1k 100meg
set iq_plot = $curplot
let forward = (v(out_qp) + v(out_qn)) / (v(out_ip) + v(out_in))
alter icm_ip acmag = 0
alter icm_in acmag = 0
alter icm_qp acmag = 1u
alter icm_qn acmag = 1u
ac dec 20 1k 100meg
let loop_gain = mag({$iq_plot}.forward * (v(out_ip) + v(out_in)) / (v(out_qp) + v(out_qn)))
meas ac cm_loop max loop_gain
.endc
.end
