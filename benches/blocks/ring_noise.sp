ring_noise: replica and comparator at the smallest ring (ss_hot, code 0) with seeded transient noise sized from .noise

.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/ss.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/ss/specialized_cells.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_high__cap_high__lin.spice
.temp 85
.param vdd=1.62

.include build/xschem/bias.spice
.include build/xschem/idac.spice
.include build/xschem/replica.spice
.include build/xschem/comparator.spice

.param period=1.2u
.param release1=1.4u
.param release2={release1 + 11.3 * period + 0.3u}

vavdd avdd 0 {vdd}
iref avdd iref 10u
ven en 0 {vdd}
rcode0 0 code0 1k
rcode1 0 code1 1k
rcode2 0 code2 1k
rcode3 0 code3 1k
rcode4 0 code4 1k

vrepen rep_en_sequence 0 pwl(0 0 100n 0 102n {vdd})
vclamp rep_clamp_sequence 0 pwl(0 {vdd} {release1} {vdd} {release1 + 2n} 0 {release2 - 0.3u} 0 {release2 - 0.3u + 2n} {vdd}
+ {release2} {vdd} {release2 + 2n} 0)
vrepen_hold rep_en_drive rep_en_sequence 0
vclamp_hold rep_clamp_drive rep_clamp_sequence 0
rrepen rep_en_drive rep_en 1k
rclamp rep_clamp_drive rep_clamp 1k
Cwire_rep_en rep_en 0 30f
Cwire_rep_clamp rep_clamp 0 30f

xbias avdd 0 iref en vbn vbcn vgate 0 bias
xdac avdd 0 vbn vbcn code0 code1 code2 code3 code4 vtail idac
xreplica avdd 0 vtail vgate rep_en rep_clamp rep_ip rep_in rep_qp rep_qn replica
xcomparator avdd 0 vbn vbcn rep_en rep_clamp rep_ip rep_in rep_out 0 comparator
xcomparator_dummy avdd 0 vbn vbcn rep_en rep_clamp rep_qp rep_qn rep_out_dummy 0 comparator
Cwire_rep_out rep_out 0 20f

* the whole noise of replica, comparator and dummy, referred to one current between the I nodes
inoise rep_ip rep_in dc 0 ac 0 pwl(0 0 1 0)

* the preamp gates float once released, so .noise needs their bias; 10 GOhm adds 0.1 nS to a 1 uS node
rhold_p xcomparator.pre_gate_p xcomparator.bias_on 10g
rhold_n xcomparator.pre_gate_n xcomparator.bias_on 10g
rhold_dummy_p xcomparator_dummy.pre_gate_p xcomparator_dummy.bias_on 10g
rhold_dummy_n xcomparator_dummy.pre_gate_n xcomparator_dummy.bias_on 10g

.control
set num_threads=1
let supply = @vavdd[dc]
let ring_hz = 0
let density = 0
let noise_sigma = 0
let sample_step = 10e-9

* released operating point: the ring frequency from the response peak
alter vrepen_hold dc = $&supply
let unclamp = -supply
alter vclamp_hold dc = $&unclamp
alter inoise acmag = 1u
ac dec 400 0.4meg 4meg
let response = mag(v(rep_ip) - v(rep_in))
let peak = response[0]
let ring_hz = real(frequency[0])
let n = 1
while n < length(response)
  if response[$&n] > peak
    let peak = response[$&n]
    let ring_hz = real(frequency[$&n])
  end
  let n = n + 1
end
alter inoise acmag = 0

* input-referred noise current at the ring frequency, seen at the second stage's pair
let low_hz = 0.999 * ring_hz
let high_hz = 1.001 * ring_hz
noise v(xcomparator.gate_p, xcomparator.gate_n) inoise lin 3 $&low_hz $&high_hz
setplot noise1
let density = inoise_spectrum[1]
setplot const
let density_pa = density * 1e12
let ring_mhz = ring_hz / 1e6
echo ring $&ring_mhz MHz, input-referred noise $&density_pa pA/rtHz

* seeded white noise: linear interpolation of independent samples keeps the one-sided density S at sigma = S / sqrt(2 dt)
let noise_sigma = density / sqrt(2 * sample_step)
let ring_period = 1.03 / ring_hz
let release_first = 1.4e-6
let release_second = release_first + 11.3 * ring_period + 0.3e-6
let stop = release_second + 10.7 * ring_period
let samples = floor(stop / sample_step) + 2
setseed 7731
let values = sgauss(vector(samples)) * noise_sigma
let points = vector(2 * samples)
let k = 0
while k < samples
  let at_time = 2 * k
  let at_value = 2 * k + 1
  let points[$&at_time] = k * sample_step
  let points[$&at_value] = values[$&k]
  let k = k + 1
end
alterparam period = $&ring_period
reset
save v(rep_out) v(avdd)
let release_first = 1.4e-6
let release_second = release_first + 11.3 * ring_period + 0.3e-6
let window_end = 0
let release = 0

* the same sequence without (0) and then with (1) the noise source
foreach noisy 0 1
if $noisy = 1
  alter @inoise[pwl] = points
end
tran 5n $&stop 0 5n

* every rising edge in each trial, against the ten that the controller needs, and the shortest low phase
let threshold = mean(v(avdd)) / 2
foreach trial 1 2
  if $trial = 1
    let release = release_first
    let window_end = release_second - 0.3e-6
  else
    let release = release_second
    let window_end = stop
  end
  let rises = 0
  let shortest_low = 1
  let last_fall = -1
  let k = 1
  while k le 40
    let tedge = -1
    let tfall = -1
    meas tran tedge when v(rep_out)=$&threshold rise=$&k from=$&release
    meas tran tfall when v(rep_out)=$&threshold fall=$&k from=$&release
    if tedge > 0
      if tedge < window_end
        let rises = rises + 1
        if last_fall > 0
          if tedge - last_fall < shortest_low
            let shortest_low = tedge - last_fall
          end
        end
      end
    end
    if tfall > 0
      let last_fall = tfall
    end
    let k = k + 1
  end
  let low_ns = shortest_low * 1e9
  let expected = floor((window_end - release) * ring_hz)
  echo noise $noisy trial $trial: $&rises rising edges in the trial, about $&expected ring periods, shortest low phase $&low_ns ns
end
end
.endc
.end
