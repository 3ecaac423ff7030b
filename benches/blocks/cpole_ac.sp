cpole_ac: cpole_lo into cpole_hi, complex response, image rejection, noise and common-mode loop gain
* run from the project's root after make netlists: ngspice -b benches/blocks/cpole_ac.sp

.include build/xschem/cpole_lo.spice
.include build/xschem/cpole_hi.spice
* corner runs replace the section, the supply and the temperature below
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param supply=1.8 idac=30u
.temp 27

* supplies, one per cell for the power figures
vdd_lo avdd_lo 0 {supply}
vdd_hi avdd_hi 0 {supply}
vdd_dac avdd_dac 0 {supply}
vss avss 0 0

* dac diode and bias lines
xdac vtail vtail avdd_dac avdd_dac sky130_fd_pr__pfet_01v8 L=2 W=60 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
idac vtail avss {idac}
vgate_src gate_src 0 0.25
rgate gate_src vgate 10k
vbias_short bias_short 0 0

* complex source, +f (q lags i) by default
vsrc_ip src_ip 0 dc 0 ac 0.5 0
vsrc_in src_in 0 dc 0 ac 0.5 180
vsrc_qp src_qp 0 dc 0 ac 0.5 -90
vsrc_qn src_qn 0 dc 0 ac 0.5 90
rsrc_ip src_ip in_ip 1k noisy=0
rsrc_in src_in in_in 1k noisy=0
rsrc_qp src_qp in_qp 1k noisy=0
rsrc_qn src_qn in_qn 1k noisy=0

xlo avdd_lo avss vtail vgate bias_short in_ip in_in in_qp in_qn mid_ip mid_in mid_qp mid_qn cpole_lo
xhi avdd_hi avss vtail vgate bias_short mid_ip mid_in mid_qp mid_qn out_ip out_in out_qp out_qn cpole_hi
cload_ip out_ip avss 0.5p
cload_in out_in avss 0.5p
cload_qp out_qp avss 0.5p
cload_qn out_qn avss 0.5p

* common-mode injection, idle unless the loop gain is measured
icm_lo_ip avss mid_ip dc 0 ac 0
icm_lo_in avss mid_in dc 0 ac 0
icm_lo_qp avss mid_qp dc 0 ac 0
icm_lo_qn avss mid_qn dc 0 ac 0
icm_hi_ip avss out_ip dc 0 ac 0
icm_hi_in avss out_in dc 0 ac 0
icm_hi_qp avss out_qp dc 0 ac 0
icm_hi_qn avss out_qn dc 0 ac 0

.control
set num_threads=1
set noaskquit

* operating point
op
let power_lo = -i(vdd_lo)
let power_hi = -i(vdd_hi)
let tail_sd_lo = v(avdd_lo) - v(xlo.tail_i)
let tail_sd_hi = v(avdd_hi) - v(xhi.tail_i)
print power_lo power_hi v(vtail) v(mid_ip) v(out_ip) tail_sd_lo tail_sd_hi

* positive frequency
ac lin 701 0.5meg 4meg
set pos_plot = $curplot
let gain_db = db(v(out_ip) - v(out_in))
let lo_db = db(v(mid_ip) - v(mid_in))
let hi_db = db((v(out_ip) - v(out_in)) / (v(mid_ip) - v(mid_in)))
let lo_slope = deriv(lo_db)
let hi_slope = deriv(hi_db)
meas ac peak_db max gain_db
let edge_db = peak_db - 3
meas ac f_low when gain_db = edge_db rise=1
meas ac f_high when gain_db = edge_db fall=last
meas ac gain_2m find gain_db at=2meg
let centre = (f_low + f_high) / 2
let bandwidth = f_high - f_low
print centre bandwidth f_low f_high gain_2m

* section poles, imaginary part at the peak and real part from the half width
meas ac lo_peak max lo_db
meas ac hi_peak max hi_db
meas ac lo_imag when lo_slope = 0 cross=1
meas ac hi_imag when hi_slope = 0 cross=1
let lo_edge = lo_peak - 3
let hi_edge = hi_peak - 3
meas ac lo_fa when lo_db = lo_edge rise=1
meas ac lo_fb when lo_db = lo_edge fall=1
meas ac hi_fa when hi_db = hi_edge rise=1
meas ac hi_fb when hi_db = hi_edge fall=1
let lo_real = (lo_fb - lo_fa) / 2
let hi_real = (hi_fb - hi_fa) / 2
let replica_target = (lo_imag * 17 / 14 + hi_imag * 17 / 20) / 2
print lo_imag lo_real hi_imag hi_real replica_target

* negative frequency, the image
alter vsrc_qp acphase = 90
alter vsrc_qn acphase = -90
ac lin 3 1.999meg 2.001meg
let image_db = db(v(out_ip) - v(out_in))
let image_rejection = {$pos_plot}.gain_2m - image_db[1]
print image_rejection

* i input alone, then q input alone
alter vsrc_qp acmag = 0
alter vsrc_qn acmag = 0
ac lin 3 1.999meg 2.001meg
set ii_plot = $curplot
let h_ii = mag(v(out_ip) - v(out_in))
alter vsrc_qp acmag = 0.5
alter vsrc_qn acmag = 0.5
alter vsrc_ip acmag = 0
alter vsrc_in acmag = 0
ac lin 3 1.999meg 2.001meg
let h_qi = mag(v(out_ip) - v(out_in))
let h_both = sqrt(h_qi^2 + {$ii_plot}.h_ii^2)
set qi_plot = $curplot
alter vsrc_ip acmag = 0.5
alter vsrc_in acmag = 0.5
noise v(out_ip, out_in) vsrc_ip lin 3 1.999meg 2.001meg
setplot previous
let input_noise = onoise_spectrum[1] / {$qi_plot}.h_both[1]
print onoise_spectrum[1] input_noise

* common-mode loop gain of each cell
alter vsrc_ip acmag = 0
alter vsrc_in acmag = 0
alter vsrc_qp acmag = 0
alter vsrc_qn acmag = 0
alter icm_lo_ip acmag = 1u
alter icm_lo_in acmag = 1u
ac dec 20 1k 100meg
set iq_plot = $curplot
let forward = (v(mid_qp) + v(mid_qn)) / (v(mid_ip) + v(mid_in))
alter icm_lo_ip acmag = 0
alter icm_lo_in acmag = 0
alter icm_lo_qp acmag = 1u
alter icm_lo_qn acmag = 1u
ac dec 20 1k 100meg
let loop_lo = mag({$iq_plot}.forward * (v(mid_ip) + v(mid_in)) / (v(mid_qp) + v(mid_qn)))
meas ac cm_loop_lo max loop_lo
alter icm_lo_qp acmag = 0
alter icm_lo_qn acmag = 0
alter icm_hi_ip acmag = 1u
alter icm_hi_in acmag = 1u
ac dec 20 1k 100meg
set iq_plot = $curplot
let forward = (v(out_qp) + v(out_qn)) / (v(out_ip) + v(out_in))
alter icm_hi_ip acmag = 0
alter icm_hi_in acmag = 0
alter icm_hi_qp acmag = 1u
alter icm_hi_qn acmag = 1u
ac dec 20 1k 100meg
let loop_hi = mag({$iq_plot}.forward * (v(out_ip) + v(out_in)) / (v(out_qp) + v(out_qn)))
meas ac cm_loop_hi max loop_hi
.endc
.end
