* ragtune replica and comparator alone, released from the clamp at codes 0, 12 and 31

.param code=12
.param period=1u
.param release1=1.4u
.param release2={release1 + 11.3 * period + 0.3u}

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
vrepen rep_en_drive 0 pwl(0 0 100n 0 102n {vdd})
vclamp rep_clamp_drive 0 pwl(0 {vdd} {release1} {vdd} {release1 + 2n} 0 {release2 - 0.3u} 0 {release2 - 0.3u + 2n} {vdd}
+ {release2} {vdd} {release2 + 2n} 0)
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

.control
set num_threads=1
save v(rep_out) v(avdd)

let worst_first = 0
let worst_gap = 0
let duty_low = 100
let duty_high = 0
let low_least = 1e3
let worst_first_us = 0
let worst_gap_us = 0

foreach code 0 12 31

  * the slowest corner's period, so the second release follows the first trial's tenth edge everywhere
  let slow_period = 1 / (0.87e6 * ((18 + $code) / 18) ^ 0.9)
  let release_first = 1.4e-6
  let release_second = release_first + 11.3 * slow_period + 0.3e-6
  let stop = release_second + 10.7 * slow_period
  alterparam code = $code
  alterparam period = $&slow_period
  reset
  tran 4n $&stop 0 4n

  let threshold = mean(v(avdd)) / 2
  foreach trial 1 2
    if $trial = 1
      let release = release_first
    else
      let release = release_second
    end

    * rising edges after release: the first, the second, the tenth and the largest gap
    let first_us = 99
    let gap_us = 99
    let first_periods = 99
    let gap_periods = 99
    let duty = 0
    let low_ns = 0
    let previous = release
    let largest = 0
    let found = 0
    let k = 1
    while k le 10
      let tedge = -1
      meas tran tedge when v(rep_out)=$&threshold rise=$&k from=$&release
      if tedge > 0
        let found = k
        if k = 1
          let edge_first = tedge
        else
          if tedge - previous > largest
            let largest = tedge - previous
          end
        end
        if k = 2
          let edge_second = tedge
        end
        let previous = tedge
      end
      let k = k + 1
    end

    if found = 10
      let ring_period = (previous - edge_second) / 8
      let first_us = (edge_first - release) * 1e6
      let gap_us = largest * 1e6
      let first_periods = (edge_first - release) / ring_period
      let gap_periods = largest / ring_period
      meas tran high_mean avg v(rep_out) from=$&edge_second to=$&previous
      let duty = high_mean / mean(v(avdd)) * 100
      let low_ns = (1 - high_mean / mean(v(avdd))) * ring_period * 1e9
      let ring_mhz = 1e-6 / ring_period
      echo code $code trial $trial: ring $&ring_mhz MHz, first edge $&first_us us, largest gap $&gap_us us, duty $&duty %
    else
      echo code $code trial $trial: $&found rising edges of ten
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
end

echo "first_edge_periods = $&worst_first"
echo "largest_gap_periods = $&worst_gap"
echo "first_edge_us = $&worst_first_us"
echo "largest_gap_us = $&worst_gap_us"
echo "duty_min_pct = $&duty_low"
echo "duty_max_pct = $&duty_high"
echo "low_min_ns = $&low_least"
.endc
.end
