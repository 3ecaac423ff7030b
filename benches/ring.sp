* ragtune replica and comparator alone, released from the clamp at codes 0, 12 and 31

.param code=12
.param period=1u
.param release1=2.1u
.param release2={release1 + 11.3 * period + 1u}

* foursigma=1 runs the nominal replica, then the replica with 4-sigma mismatch injected at its nodes, decaying and growing
.param foursigma=0

* envelope=1 instead fits the real part of the first trial's ring at code 12, for mismatch samples
.param envelope=0
.param offset_i=0
.param offset_q=0
.param real_resistance=1e12

* kit mismatch (Pelgrom terms) and the replica sizes that the injection is sized from
.param pelgrom_nfet=3.36m
.param pelgrom_pfet=5.86m
.param threshold_step=1m
.param pair_w=200 pair_l=0.5
.param load_w=62.14 load_l=3
.param im_w=68
.param node_load_w=192
.csparam four_sigma={foursigma} envelope_fit={envelope}
.csparam pelgrom_nfet_c={pelgrom_nfet} pelgrom_pfet_c={pelgrom_pfet} threshold_step_c={threshold_step}
.csparam pair_area={pair_w * pair_l} load_area={load_w * load_l}
.csparam load_ratio={load_w / im_w} node_ratio={node_load_w / im_w}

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

* the controller's sequence: enable, the 1 us settle, the first 1 us clamp, a trial, a 1 us clamp, a trial
vrepen rep_en_sequence 0 pwl(0 0 100n 0 102n {vdd})
vclamp rep_clamp_sequence 0 pwl(0 {vdd} {release1} {vdd} {release1 + 2n} 0 {release2 - 1u} 0 {release2 - 1u + 2n} {vdd}
+ {release2} {vdd} {release2 + 2n} 0)
vshort bias_short_sequence 0 pwl(0 {vdd} {release1 - 1u} {vdd} {release1 - 1u + 2n} 0)
rshort bias_short_sequence bias_short 1k
Cwire_bias_short bias_short 0 40f
vrepen_hold rep_en_drive rep_en_sequence 0
vclamp_hold rep_clamp_drive rep_clamp_sequence 0
rrepen rep_en_drive rep_en 1k
rclamp rep_clamp_drive rep_clamp 1k
Cwire_rep_en rep_en 0 30f
Cwire_rep_clamp rep_clamp 0 30f

xbias avdd 0 iref en vbn vbcn vgate 0 bias
xdac avdd 0 vbn vbcn code0 code1 code2 code3 code4 vtail idac
xreplica avdd 0 vtail vgate rep_en rep_clamp rep_ip rep_in rep_qp rep_qn replica
xcomparator avdd 0 vbn vbcn rep_en rep_clamp rep_ip rep_in rep_out bias_short comparator
xcomparator_dummy avdd 0 vbn vbcn rep_en rep_clamp rep_qp rep_qn rep_out_dummy bias_short comparator
Cwire_rep_out rep_out 0 20f

* one load finger and one pair finger held at the replica's voltages, for their own gm/Id and the loads' gm slope
eload_copy load_node 0 rep_ip 0 1
xload_copy load_node load_node 0 0 sky130_fd_pr__nfet_01v8 W=31.07 L=3 ad=9.0103 as=9.0103 pd=62.72 ps=62.72
epair_source pair_source 0 xreplica.tail_i 0 1
epair_drain pair_drain 0 rep_in 0 1
xpair_copy pair_drain vgate pair_source pair_source sky130_fd_pr__pfet_01v8 W=25 L=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58

* injected mismatch: an input pair offset as a current, and a real part as a resistor (negative for growth)
* the offset currents rise with the replica's tails in a transient, because a pair offset needs its tail current
* The real part ramps in with the tails too. A negative resistor across the nodes of the replica while it is off
* gives the starting point several solutions, and ngspice picked one far off zero in some netlists.
ioffset_i rep_ip rep_in dc {offset_i} pwl(0 0 100n 0 300n {offset_i})
ioffset_q rep_qp rep_qn dc {offset_q} ac 0 pwl(0 0 100n 0 300n {offset_q})
vinjection injection_ramp 0 dc 1 pwl(0 0 100n 0 300n 1)
breal_i rep_ip rep_in i = v(rep_ip, rep_in) * v(injection_ramp) / real_resistance
breal_q rep_qp rep_qn i = v(rep_qp, rep_qn) * v(injection_ramp) / real_resistance
btemperature temperature 0 v=temper

.control
set num_threads=1
save v(rep_out) v(avdd) v(rep_ip) v(rep_in) v(rep_qp) v(rep_qn) v(temperature)

* results, and every scalar that outlives one analysis, live in the const plot
let supply = @vavdd[dc]
let worst_first = 0
let worst_gap = 0
let duty_low = 100
let duty_high = 0
let low_least = 1e3
let worst_first_us = 0
let worst_gap_us = 0
let worst_pull = 0
let worst_shift = 0
let ring_hz = 0
let ring_period = 0
let step_max = 0
let released_i = 0
let released_q = 0
let released_i_i = 0
let released_q_i = 0
let released_i_q = 0
let released_q_q = 0
let clamped_i = 0
let clamped_q = 0
let clamped_i_i = 0
let clamped_q_i = 0
let clamped_i_q = 0
let clamped_q_q = 0
let resistance = 1e12
let least_i = 0
let least_q = 0
let largest_i = 0
let largest_q = 0
let load_gm_id = 0
let load_gm = 0
let load_slope = 0
let copy_threshold = 0
let shifted_threshold = 0
let gm_high = 0
let gm_low = 0
let pair_gm_id = 0
let test = 1e-6
let cases = 1
let case = 1
let release_first = 2.1e-6
let release_second = 0
let release = 0
let stop = 0
let negative = 0
let unclamp = 0
let trial_hz = vector(2)
let nominal_hz = vector(2)
let fit_start = 0
let fit_end = 0

set codes = ( 0 12 31 )
if envelope_fit > 0
  set codes = ( 12 )
end
foreach code $codes
  alterparam code = $code
  alterparam offset_i = 0
  alterparam offset_q = 0
  alterparam real_resistance = 1e12
  reset

  * released operating point: the ring frequency sets the sequence, the transfers size the injection
  alter vrepen_hold dc = $&supply
  let unclamp = -supply
  alter vclamp_hold dc = $&unclamp
  op
  let released_i = v(rep_ip) - v(rep_in)
  let released_q = v(rep_qp) - v(rep_qn)
  let load_gm = @m.xload_copy.msky130_fd_pr__nfet_01v8[gm]
  let load_gm_id = load_gm / @m.xload_copy.msky130_fd_pr__nfet_01v8[id]
  let pair_gm_id = @m.xpair_copy.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xpair_copy.msky130_fd_pr__pfet_01v8[id])
  alter ioffset_q acmag = 1u
  ac dec 200 0.5meg 5meg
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
  alter ioffset_q acmag = 0

  * 3 percent of margin, so the second release follows the first trial's tenth edge
  let ring_period = 1.03 / ring_hz
  let step_max = ring_period / 200

  * envelope of the released I and Q rings about their released levels, fitted over the eight counted periods
  if envelope_fit > 0
    alterparam period = $&ring_period
    reset
    alter vrepen_hold dc = 0
    alter vclamp_hold dc = 0
    let fit_start = release_first + 2 * ring_period
    let fit_end = fit_start + 8 * ring_period
    let stop = fit_end + 0.1e-6
    tran $&step_max $&stop 0 $&step_max
    let ring_i = v(rep_ip) - v(rep_in) - released_i
    let ring_q = v(rep_qp) - v(rep_qn) - released_q
    let window = (time >= fit_start) * (time <= fit_end)

    * the linearized plot cannot see the const plot, so the figure is printed from there
    linearize ring_i ring_q window
    let log_envelope = ln(sqrt(ring_i ^ 2 + ring_q ^ 2) + 1e-9)
    let time_mean = mean(window * time) / mean(window)
    let log_mean = mean(window * log_envelope) / mean(window)
    let growth_rate = mean(window * (time - time_mean) * (log_envelope - log_mean)) / mean(window * (time - time_mean) ^ 2)
    let fitted_khz = -growth_rate / (2 * 3.14159265) / 1e3
    echo "real_khz = $&fitted_khz"
    setplot const
    let cases = 0
  end

  let sized = four_sigma * (envelope_fit = 0)
  if sized > 0
    * gm slope of the load finger against the kit's threshold term, which is how a threshold offset moves gm
    let copy_threshold = @m.xload_copy.msky130_fd_pr__nfet_01v8[delvto]
    let shifted_threshold = copy_threshold - threshold_step_c
    alter @m.xload_copy.msky130_fd_pr__nfet_01v8[delvto] = $&shifted_threshold
    op
    let gm_high = @m.xload_copy.msky130_fd_pr__nfet_01v8[gm]
    let shifted_threshold = copy_threshold + threshold_step_c
    alter @m.xload_copy.msky130_fd_pr__nfet_01v8[delvto] = $&shifted_threshold
    op
    let gm_low = @m.xload_copy.msky130_fd_pr__nfet_01v8[gm]
    alter @m.xload_copy.msky130_fd_pr__nfet_01v8[delvto] = $&copy_threshold
    let load_slope = (gm_high - gm_low) / (2 * threshold_step_c) / load_gm

    * offset transfers for 1 uA into each path, released and clamped
    alter ioffset_i dc = $&test
    op
    let released_i_i = (v(rep_ip) - v(rep_in) - released_i) / test
    let released_q_i = (v(rep_qp) - v(rep_qn) - released_q) / test
    alter ioffset_i dc = 0
    alter ioffset_q dc = $&test
    op
    let released_i_q = (v(rep_ip) - v(rep_in) - released_i) / test
    let released_q_q = (v(rep_qp) - v(rep_qn) - released_q) / test
    alter ioffset_q dc = 0
    alter vclamp_hold dc = 0
    op
    let clamped_i = v(rep_ip) - v(rep_in)
    let clamped_q = v(rep_qp) - v(rep_qn)
    alter ioffset_i dc = $&test
    op
    let clamped_i_i = (v(rep_ip) - v(rep_in) - clamped_i) / test
    let clamped_q_i = (v(rep_qp) - v(rep_qn) - clamped_q) / test
    alter ioffset_i dc = 0
    alter ioffset_q dc = $&test
    op
    let clamped_i_q = (v(rep_ip) - v(rep_in) - clamped_i) / test
    let clamped_q_q = (v(rep_qp) - v(rep_qn) - clamped_q) / test
    alter ioffset_q dc = 0

    * a current through the Q pair's nodes moves the released I path by 2/gm_IM, and the loads share its gm per um
    let gm_im = 2 / sqrt(released_i_q ^ 2 + released_q_q ^ 2)
    let gm_load = gm_im * load_ratio

    * 4 sigma of one input pair's offset, as the half of gm_in * dVt that it moves into one node and out of the
    * other. The pair carries the node's current, so its gm is the node's load gm scaled by the two gm/Id.
    let pair_sigma = sqrt(2) * pelgrom_pfet_c / sqrt(pair_area)
    let offset_current = 4 * pair_sigma * gm_im * node_ratio * pair_gm_id / load_gm_id / 2

    * 4 sigma of gm_RE - gm_NEG, two devices a node averaged over four nodes. Node voltages that the offsets move
    * cancel in that average, because every node is the gate of one M_RE and one M_NEG.
    let load_sigma = pelgrom_nfet_c / sqrt(load_area)
    let real_sigma = gm_load * load_sigma * load_slope / sqrt(2)
    let resistance = 2 / (4 * real_sigma)

    * the release kick moves the I path down, so the clamp's error along +I shrinks the ring and along -I grows it
    let least = -1e3
    let largest = 1e3
    let angle = 0
    while angle < 360
      let radians = angle * 3.14159265 / 180
      let current_i = offset_current * cos(radians)
      let current_q = offset_current * sin(radians)
      let shift_i = clamped_i - released_i + (clamped_i_i - released_i_i) * current_i + (clamped_i_q - released_i_q) * current_q
      if shift_i > least
        let least = shift_i
        let least_i = current_i
        let least_q = current_q
      end
      if shift_i < largest
        let largest = shift_i
        let largest_i = current_i
        let largest_q = current_q
      end
      let angle = angle + 10
    end
    let offset_mv = 2 * offset_current / gm_im * 1e3
    let real_us = 4 * real_sigma * 1e6
    let real_khz = 4 * real_sigma / gm_im * ring_hz / 1e3
    let least_mv = least * 1e3
    let largest_mv = largest * 1e3
    let resistance_k = resistance / 1e3
    echo code $code: loads at gm/Id $&load_gm_id /V and gm slope $&load_slope /V, pairs at $&pair_gm_id /V, 4 sigma offset $&offset_mv mV at the released nodes, real part $&real_us uS a node, $&real_khz kHz small-signal ($&resistance_k kOhm), clamp error along I $&least_mv and $&largest_mv mV
    let cases = 3
  end

  * case 1 is the nominal replica, 2 the 4-sigma decay and 3 the 4-sigma growth
  let case = 1
  while case le cases
    alterparam offset_i = 0
    alterparam offset_q = 0
    alterparam real_resistance = 1e12
    if case = 2
      alterparam offset_i = $&least_i
      alterparam offset_q = $&least_q
      alterparam real_resistance = $&resistance
    end
    if case = 3
      alterparam offset_i = $&largest_i
      alterparam offset_q = $&largest_q
      let negative = -resistance
      alterparam real_resistance = $&negative
    end
    alterparam period = $&ring_period
    reset

    alter vrepen_hold dc = 0
    alter vclamp_hold dc = 0
    let release_second = release_first + 11.3 * ring_period + 1e-6
    let stop = release_second + 10.7 * ring_period
    tran $&step_max $&stop 0 $&step_max

    let threshold = mean(v(avdd)) / 2
    foreach trial 1 2
      if $trial = 1
        let release = release_first
      else
        let release = release_second
      end

      * the first ten rising edges after release, and the fall after each
      let first_us = 99
      let gap_us = 99
      let first_periods = 99
      let gap_periods = 99
      let duty = 0
      let low_ns = 0
      let counted_hz = 0
      let rises = vector(11)
      let falls = vector(11)
      let found = 0
      let k = 1
      while k le 10
        let tedge = -1
        meas tran tedge when v(rep_out)=$&threshold rise=$&k from=$&release
        if tedge > 0
          if found = k - 1
            let found = k
            let rises[$&k] = tedge
          end
        end
        let tfall = -1
        meas tran tfall when v(rep_out)=$&threshold fall=$&k from=$&release
        if tfall > 0
          let falls[$&k] = tfall
        end
        let k = k + 1
      end

      * the shortest single low phase between two counted rises
      if found = 10
        let largest_gap = 0
        let shortest_low = 1
        let k = 2
        while k le 10
          let before = k - 1
          let gap = rises[$&k] - rises[$&before]
          if gap > largest_gap
            let largest_gap = gap
          end
          let low = rises[$&k] - falls[$&before]
          if falls[$&before] < rises[$&before]
            let low = 0
          end
          if low < shortest_low
            let shortest_low = low
          end
          let k = k + 1
        end
        let trial_period = (rises[10] - rises[2]) / 8
        let counted_hz = 1 / trial_period
        let first_us = (rises[1] - release) * 1e6
        let gap_us = largest_gap * 1e6
        let first_periods = (rises[1] - release) / trial_period
        let gap_periods = largest_gap / trial_period
        let edge_second = rises[2]
        let edge_last = rises[10]
        let high_mean = 0
        meas tran high_mean avg v(rep_out) from=$&edge_second to=$&edge_last
        let duty = high_mean / mean(v(avdd)) * 100
        let low_ns = shortest_low * 1e9
        let trial_mhz = 1e-6 / trial_period
        echo code $code case $&case trial $trial: ring $&trial_mhz MHz, first edge $&first_us us, largest gap $&gap_us us, duty $&duty %, shortest low $&low_ns ns
      else
        echo code $code case $&case trial $trial: $&found rising edges of ten
      end
      let index = $trial - 1
      let trial_hz[$&index] = counted_hz

      if first_periods > worst_first
        let worst_first = first_periods
      end
      if gap_periods > worst_gap
        let worst_gap = gap_periods
      end
      if first_us > worst_first_us
        let worst_first_us = first_us
      end
      if gap_us > worst_gap_us
        let worst_gap_us = gap_us
      end
      if duty < duty_low
        let duty_low = duty
      end
      if duty > duty_high
        let duty_high = duty
      end
      if low_ns < low_least
        let low_least = low_ns
      end
    end

    * the nominal replica's second trial against its first, and each injected case against the nominal, on the
    * counted rises of rep_out as the controller counts them
    if case = 1
      let shift = 99
      if trial_hz[0] > 0
        if trial_hz[1] > 0
          let shift = 100 * (trial_hz[1] / trial_hz[0] - 1)
        end
      end
      echo code $code: second trial against the first $&shift %
      if abs(shift) > abs(worst_shift)
        let worst_shift = shift
      end
      let nominal_hz[0] = trial_hz[0]
      let nominal_hz[1] = trial_hz[1]
    else
      let index = 0
      while index < 2
        let pull = 99
        if trial_hz[$&index] > 0
          if nominal_hz[$&index] > 0
            let pull = 100 * (trial_hz[$&index] / nominal_hz[$&index] - 1)
          end
        end
        echo code $code case $&case: counted ring against the nominal replica's $&pull %
        if abs(pull) > abs(worst_pull)
          let worst_pull = pull
        end
        let index = index + 1
      end
    end
    let case = case + 1
  end
end

if envelope_fit = 0
  echo "first_edge_periods = $&worst_first"
  echo "largest_gap_periods = $&worst_gap"
  echo "first_edge_us = $&worst_first_us"
  echo "largest_gap_us = $&worst_gap_us"
  echo "duty_min_pct = $&duty_low"
  echo "duty_max_pct = $&duty_high"
  echo "low_min_ns = $&low_least"
  echo "trial_shift_pct = $&worst_shift"
  if four_sigma > 0
    echo "pull_pct = $&worst_pull"
  end
end
.endc
.end
