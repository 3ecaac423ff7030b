* ragtune replica and comparator alone, released from the clamp at codes 0, 12 and 31

.param code=12
.param period=1u
.param release1=1.4u
.param release2={release1 + 11.3 * period + 0.3u}

* foursigma=1 runs the replica with 4-sigma mismatch injected at its nodes in place of the plain ring
.param foursigma=0
.param offset_i=0
.param offset_q=0
.param real_resistance=1e12

* kit mismatch (Pelgrom terms) and the replica sizes that the injection is sized from
.param pelgrom_nfet=3.36m
.param pelgrom_pfet=5.86m
.param pair_w=200 pair_l=0.5
.param load_w=62.14 load_l=3
.param im_w=68
.param node_load_w=192
.param slope_factor=1.3
.csparam four_sigma={foursigma}
.csparam pelgrom_nfet_c={pelgrom_nfet} pelgrom_pfet_c={pelgrom_pfet}
.csparam pair_area={pair_w * pair_l} load_area={load_w * load_l}
.csparam load_ratio={load_w / im_w} node_ratio={node_load_w / im_w} slope={slope_factor}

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

* the controller's sequence: enable, the 1 us settle with the first 0.3 us clamp, a trial, a 0.3 us clamp, a trial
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
xcomparator avdd 0 vbn vbcn rep_en rep_clamp rep_ip rep_in rep_out comparator
xcomparator_dummy avdd 0 vbn vbcn rep_en rep_clamp rep_qp rep_qn rep_out_dummy comparator
Cwire_rep_out rep_out 0 20f

* injected mismatch: an input pair offset as a current, and a real part as a resistor (negative for growth)
* the offset currents rise with the replica's tails in a transient, because a pair offset needs its tail current
ioffset_i rep_ip rep_in dc {offset_i} pwl(0 0 100n 0 300n {offset_i})
ioffset_q rep_qp rep_qn dc {offset_q} ac 0 pwl(0 0 100n 0 300n {offset_q})
rreal_i rep_ip rep_in {real_resistance}
rreal_q rep_qp rep_qn {real_resistance}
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
let celsius = 27
let resistance = 1e12
let least_i = 0
let least_q = 0
let largest_i = 0
let largest_q = 0
let end_1 = 0
let end_2 = 0
let pull_1 = 0
let pull_2 = 0
let test = 1e-6
let cases = 1
let case = 1
let release_first = 1.4e-6
let release_second = 0
let release = 0
let stop = 0
let negative = 0
let unclamp = 0
let ring_level = 0

foreach code 0 12 31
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
  let celsius = v(temperature)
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
  let step_max = ring_period / 40

  if four_sigma > 0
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
    let thermal_voltage = 8.617e-5 * (celsius + 273.15)

    * 4 sigma of one input pair's offset, as the half of gm_in * dVt that it moves into one node and out of the other
    let pair_sigma = sqrt(2) * pelgrom_pfet_c / sqrt(pair_area)
    let offset_current = 4 * pair_sigma * gm_im * node_ratio / 2

    * 4 sigma of gm_RE - gm_NEG, two devices a node averaged over four nodes, at weak-inversion gm/Id
    let load_sigma = pelgrom_nfet_c / sqrt(load_area)
    let real_sigma = gm_load * load_sigma / (slope * thermal_voltage) / sqrt(2)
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
      let shift_q = clamped_q - released_q + (clamped_q_i - released_q_i) * current_i + (clamped_q_q - released_q_q) * current_q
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
    let least_mv = least * 1e3
    let largest_mv = largest * 1e3
    let resistance_k = resistance / 1e3
    echo code $code: 4 sigma offset $&offset_mv mV at the released nodes, real part $&resistance_k kOhm, clamp error along I $&least_mv and $&largest_mv mV
    let cases = 2
  end

  let case = 1
  while case le cases
    if four_sigma > 0
      if case = 1
        alterparam offset_i = $&least_i
        alterparam offset_q = $&least_q
        alterparam real_resistance = $&resistance
      else
        alterparam offset_i = $&largest_i
        alterparam offset_q = $&largest_q
        let negative = -resistance
        alterparam real_resistance = $&negative
      end
    end
    alterparam period = $&ring_period
    reset

    * the released level with the injection, where the grown ring's analog crossings are timed
    if four_sigma > 0
      alter vrepen_hold dc = $&supply
      alter vclamp_hold dc = $&unclamp
      op
      let ring_level = v(rep_ip) - v(rep_in)
    end
    alter vrepen_hold dc = 0
    alter vclamp_hold dc = 0
    let release_first = 1.4e-6
    let release_second = release_first + 11.3 * ring_period + 0.3e-6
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
      let ring_end = 0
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
        let first_us = (rises[1] - release) * 1e6
        let gap_us = largest_gap * 1e6
        let first_periods = (rises[1] - release) / trial_period
        let gap_periods = largest_gap / trial_period
        let edge_second = rises[2]
        let edge_last = rises[10]
        meas tran high_mean avg v(rep_out) from=$&edge_second to=$&edge_last
        let duty = high_mean / mean(v(avdd)) * 100
        let low_ns = shortest_low * 1e9
        let trial_mhz = 1e-6 / trial_period
        if four_sigma > 0
          let crossings = vector(11)
          let ring_i = v(rep_ip) - v(rep_in)
          let k = 3
          while k le 10
            let crossing = -1
            let after = rises[$&k] - 0.5 * trial_period
            meas tran crossing when ring_i=$&ring_level rise=1 from=$&after
            let crossings[$&k] = crossing
            let k = k + 1
          end
          let ring_end = (crossings[5] - crossings[3]) / (crossings[10] - crossings[8])
        end
        echo code $code case $&case trial $trial: ring $&trial_mhz MHz, first edge $&first_us us, largest gap $&gap_us us, duty $&duty %, shortest low $&low_ns ns
      else
        echo code $code case $&case trial $trial: $&found rising edges of ten
      end
      if $trial = 1
        let end_1 = ring_end
      else
        let end_2 = ring_end
      end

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

    * pull: the ring's own last two periods in each trial against the two after the skipped ones, worst of the grown ring
    if four_sigma > 0
      let pull_1 = 99
      let pull_2 = 99
      if end_1 > 0
        let pull_1 = 100 * (end_1 - 1)
      end
      if end_2 > 0
        let pull_2 = 100 * (end_2 - 1)
      end
      echo code $code case $&case: pull at the end of each trial $&pull_1 % and $&pull_2 %
      if case = 2
        if abs(pull_1) > abs(worst_pull)
          let worst_pull = pull_1
        end
        if abs(pull_2) > abs(worst_pull)
          let worst_pull = pull_2
        end
      end
    end
    let case = case + 1
  end
end

echo "first_edge_periods = $&worst_first"
echo "largest_gap_periods = $&worst_gap"
echo "first_edge_us = $&worst_first_us"
echo "largest_gap_us = $&worst_gap_us"
echo "duty_min_pct = $&duty_low"
echo "duty_max_pct = $&duty_high"
echo "low_min_ns = $&low_least"
if four_sigma > 0
  echo "pull_pct = $&worst_pull"
end
.endc
.end
