comparator on a replica-like ring at 2 MHz, the smallest ring it squares, and its operating point
.include build/xschem/bias.spice
.include build/xschem/comparator.spice
* corner runs replace the section, the supply, the temperature and the node current below
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param supply=1.8
.temp 27
.param node_current=12.5u
.param ring=10m
.param offset=9m
.param source_resistance=30k
.param node_capacitance=9p
.param ramp=10u
* the source amplitude is raised by |1 + j w R C| so the pins see the ring itself
.param gain={sqrt(1+(6.2832*2e6*source_resistance*node_capacitance)**2)}
.csparam supply_level={supply}
.csparam ring_level={ring}

* supplies
vbias_supply avdd_bias 0 {supply}
vcmp_supply avdd_cmp 0 {supply}
vref_supply avdd_ref 0 {supply}
iref avdd_ref iref 10u
xbias avdd_bias 0 iref supply_on vbn vbcn vgate 0 bias
vbias_en supply_on 0 {supply}

* common mode from a copy of one replica node's loads at the code-12 current
inode avdd_ref common {node_current}
xnode common common 0 0 sky130_fd_pr__nfet_01v8 L=3 W=192 nf=1 ad=55.68 as=55.68 pd=384.58 ps=384.58 nrd=0.0015 nrs=0.0015 sa=0 sb=0 sd=0
cnode common 0 10p

* rep_en from the controller, high at 1 us
vrep_en_step rep_en_step 0 pwl(0 0 1u 0 1.001u {supply})
vrep_en_hold rep_en_source rep_en_step 0
rrep_en rep_en_source rep_en 1k

* clamp from rep_en to the release at 3 us
vrep_clamp_step rep_clamp_step 0 pwl(0 {supply} 3u {supply} 3.002u 0)
vrep_clamp_hold rep_clamp_source rep_clamp_step 0
rrep_clamp rep_clamp_source rep_clamp 1k

* a dc offset steps in at the release, as a released replica's own offset would, and the ring grows from 0 to {ring} over {ramp}
vsine sine 0 sin(0 1 2meg)
bstimulus stimulus 0 v = (time > 3u ? offset : 0) + ring * gain * min(1, max(0, (time - 3u) / ramp)) * v(sine)

* replica nodes, 30 k and 9 pF each
bsource_p source_p_raw 0 v = v(common) + v(stimulus) / 2
bsource_n source_n_raw 0 v = v(common) - v(stimulus) / 2
vac_p source_p source_p_raw dc 0 ac 0
vac_n source_n source_n_raw dc 0 ac 0
rsource_p source_p in_p {source_resistance}
rsource_n source_n in_n {source_resistance}
cnode_p in_p 0 {node_capacitance}
cnode_n in_n 0 {node_capacitance}
vsense_p in_p in_p_pin 0
vsense_n in_n in_n_pin 0

xcmp avdd_cmp 0 vbn vbcn rep_en rep_clamp in_p_pin in_n_pin rep_out 0 comparator
cload rep_out 0 20f

.control
set num_threads=1
save v(avdd_cmp) v(rep_out) v(in_p_pin) v(in_n_pin) i(vcmp_supply) v(xcmp.tail) v(rep_en) i(vsense_p) v(xcmp.gate_p) v(xcmp.gate_n)
tran 1n 16u 0 1n

let vdiff = v(in_p_pin) - v(in_n_pin)
let threshold = supply_level / 2

* held low before rep_en
meas tran off_max max v(rep_out) from=0.05u to=1u

* the first rising edge after the ring starts gives the least ring that toggles rep_out
meas tran first_rise when v(rep_out)=$&threshold rise=1 from=3.2u
let smallest_ring = ring_level * (first_rise - 3e-6) / 10e-6

* delay from the ring's rising zero crossing to rep_out, on a full ring
meas tran dc_level avg vdiff from=13u to=16u
let centred = vdiff - dc_level
meas tran tzero when centred=0 rise=1 from=14u
meas tran trise when v(rep_out)=$&threshold rise=1 from=$&tzero
let delay = trise - tzero
meas tran high_mean avg v(rep_out) from=13u to=16u

meas tran current_on avg i(vcmp_supply) from=2u to=3u
meas tran current_off avg i(vcmp_supply) from=0.2u to=0.9u
meas tran tail_min min v(xcmp.tail) from=2u to=16u

let smallest_ring = smallest_ring * 1e3
let delay = delay * 1e9
let duty = high_mean / supply_level * 100
let current_on = -current_on * 1e6
let current_off = -current_off * 1e6
echo "rep_out_off_max_v $&off_max"
echo "smallest_ring_mv $&smallest_ring"
echo "delay_from_zero_ns $&delay"
echo "duty_pct $&duty"
echo "current_on_ua $&current_on"
echo "current_off_ua $&current_off"
echo "tail_min_v $&tail_min"

* hysteresis: twice the least ring that toggles rep_out, on a slow ramp with no offset
alterparam offset=0
alterparam ring=4m
alterparam ramp=40u
reset
tran 1n 44u 0 2n
let threshold = supply_level / 2

* the first rise followed by another within a period starts the toggling, so a lone settling glitch is passed over
let hysteresis_rise = 0
let k = 1
while k < 40
  let after = k + 1
  let rise_this = 0
  let rise_next = 0
  meas tran rise_this when v(rep_out)=$&threshold rise=$&k from=3.2u
  meas tran rise_next when v(rep_out)=$&threshold rise=$&after from=3.2u
  if rise_next - rise_this < 0.6e-6
    if rise_this > 0
      let hysteresis_rise = rise_this
      let k = 40
    end
  end
  let k = k + 1
end
if hysteresis_rise > 0
  let hysteresis = 2 * 4e-3 * (hysteresis_rise - 3e-6) / 40e-6 * 1e3
  echo "hysteresis_mv $&hysteresis"
else
  echo "hysteresis_mv missing: rep_out never toggled on the ramp"
end

* operating point while on, inputs at the common mode
alterparam offset=0
alterparam ring=0
reset
alter vrep_en_hold dc=$&supply_level
let release = -supply_level
alter vrep_clamp_hold dc=$&release
op
let tail_v = v(xcmp.tail)
echo "op tail_v $&tail_v"
print v(common) v(xcmp.pre_p) v(xcmp.pre_n) v(xcmp.gate_p) v(xcmp.gate_n) v(xcmp.tail) v(xcmp.drain_p) v(xcmp.drain_n) v(xcmp.sink) v(xcmp.stage2) v(rep_out) v(vbn) v(vbcn)
print i(vcmp_supply)

* input capacitance of one pin at 2 MHz while on, at the node currents of codes 0, 12 and 31
foreach current 7.5u 12.5u 20.4u
  alterparam node_current=$current
  reset
  let release = -supply_level
  alter vrep_en_hold dc=$&supply_level
  alter vrep_clamp_hold dc=$&release
  alter vac_p ac=1
  ac lin 1 2meg 2meg
  let input_capacitance = imag(i(vsense_p) / v(in_p_pin)) / (6.2832 * 2e6) * 1e15
  echo "input_capacitance_ff at $current: $&input_capacitance"
end
.endc
.end
