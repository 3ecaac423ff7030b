comparator on a 2 MHz replica ring, then a slow triangle for the trip points
.include ../../build/xschem/bias.spice
.include ../../build/xschem/comparator.spice
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param supply=1.8
.temp 27
.param common=0.55
.param ring=10m
.param source_resistance=30k
.param node_capacitance=9p
* the source amplitude is raised by |1 + j w R C| so the pins see the ring itself
.param drive={ring*sqrt(1+(6.2832*2e6*source_resistance*node_capacitance)**2)}

* supplies
vbias_supply avdd_bias 0 {supply}
vcmp_supply avdd_cmp 0 {supply}
vref_supply avdd_ref 0 {supply}
iref avdd_ref iref 10u
xbias avdd_bias 0 iref supply_on vbn vbcn vgate bias
vbias_en supply_on 0 {supply}

* rep_en from the controller, high at 1 us
vrep_en_step rep_en_step 0 pwl(0 0 1u 0 1.001u 1.8)
vrep_en_hold rep_en_source rep_en_step 0
rrep_en rep_en_source rep_en 1k

* ring until 10 us, then a 1 mV/us triangle
vsine sine 0 sin(0 {drive} 2meg)
vtriangle triangle 0 pwl(0 0 10u 0 15u 10m 25u -10m 35u 10m 40u 0)
bstimulus stimulus 0 v = time < 10u ? v(sine) : v(triangle)

* replica nodes, 30 k and 9 pF each
bsource_p source_p_raw 0 v = common + v(stimulus) / 2
bsource_n source_n_raw 0 v = common - v(stimulus) / 2
vac_p source_p source_p_raw dc 0 ac 0
vac_n source_n source_n_raw dc 0 ac 0
rsource_p source_p in_p {source_resistance}
rsource_n source_n in_n {source_resistance}
cnode_p in_p 0 {node_capacitance}
cnode_n in_n 0 {node_capacitance}
vsense_p in_p in_p_pin 0
vsense_n in_n in_n_pin 0

xcmp avdd_cmp 0 vbn vbcn rep_en in_p_pin in_n_pin rep_out comparator
cload rep_out 0 20f

.control
set num_threads=1
save v(rep_out) v(in_p_pin) v(in_n_pin) i(vcmp_supply) v(xcmp.tail) v(rep_en) i(vsense_p)
tran 1n 40u 0 1n

let vdiff = v(in_p_pin) - v(in_n_pin)

* held low before rep_en
meas tran off_max max v(rep_out) from=0.05u to=1u

* rising edges of rep_out, counted in each ring period from 2 us
let period = 0.5u
let first = 2u
let periods = 16
let count = 0
let edges_min = 100
let edges_max = 0
while count lt periods
  let tfrom = first + count * period
  let tto = tfrom + period
  let rises = 0
  let k = 1
  while k lt 6
    let tedge = -1
    meas tran tedge when v(rep_out)=0.9 rise=$&k from=$&tfrom to=$&tto
    if tedge gt 0
      let rises = rises + 1
    end
    let k = k + 1
  end
  if rises lt edges_min
    let edges_min = rises
  end
  if rises gt edges_max
    let edges_max = rises
  end
  let count = count + 1
end

* delay from the ring's zero crossing and from the upper trip point
meas tran tzero when vdiff=0 rise=1 from=5u
meas tran trise when v(rep_out)=0.9 rise=1 from=$&tzero

* trip points on the triangle
meas tran trip_up find vdiff when v(rep_out)=0.9 rise=1 from=25u to=35u
meas tran trip_down find vdiff when v(rep_out)=0.9 fall=1 from=15u to=25u
let hysteresis = trip_up - trip_down
let offset = (trip_up + trip_down) / 2
let tlook = tzero - 100n
meas tran ttrip when vdiff=$&trip_up rise=1 from=$&tlook
let delay_zero = trise - tzero
let delay_trip = trise - ttrip

meas tran current_on avg i(vcmp_supply) from=2u to=9u
meas tran current_off avg i(vcmp_supply) from=0.2u to=0.9u
meas tran tail_min min v(xcmp.tail) from=2u to=9u
meas tran tail_mean avg v(xcmp.tail) from=2u to=9u
meas tran ring_peak max vdiff from=5u to=9u

let ring_peak = ring_peak * 1e3
let delay_zero = delay_zero * 1e9
let delay_trip = delay_trip * 1e9
let trip_up = trip_up * 1e3
let trip_down = trip_down * 1e3
let hysteresis = hysteresis * 1e3
let offset = offset * 1e3
let current_on = -current_on * 1e6
let current_off = -current_off * 1e6
echo "rep_out_off_max_v $&off_max"
echo "edges_per_period_min $&edges_min"
echo "edges_per_period_max $&edges_max"
echo "ring_peak_mv $&ring_peak"
echo "delay_from_zero_ns $&delay_zero"
echo "delay_from_trip_ns $&delay_trip"
echo "trip_up_mv $&trip_up"
echo "trip_down_mv $&trip_down"
echo "hysteresis_mv $&hysteresis"
echo "offset_mv $&offset"
echo "current_on_ua $&current_on"
echo "current_off_ua $&current_off"
echo "tail_mean_v $&tail_mean"
echo "tail_min_v $&tail_min"

* input capacitance of one pin at 2 MHz while on
alter vrep_en_hold dc=1.8
alter vac_p ac=1
ac lin 1 2meg 2meg
let input_capacitance = imag(i(vsense_p) / v(in_p_pin)) / (6.2832 * 2e6) * 1e15

echo "input_capacitance_ff $&input_capacitance"
.endc
.end
