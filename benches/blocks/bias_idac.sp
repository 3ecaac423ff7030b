bias and idac from a 10 uA reference, code sweep at vtail
* run from the project's root: ngspice -b benches/blocks/bias_idac.sp (tt, 1.8 V, 27 C)
* or at a corner: signoff sim benches/crossed/crossed.toml bias_idac --corner NAME
.include build/xschem/bias.spice
.include build/xschem/idac.spice
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8

* supplies, split to read each block
vbias_supply avdd_bias 0 {vdd}
vdac_supply avdd_dac 0 {vdd}
vtail_supply avdd_tail 0 {vdd}
vdrain tail_drain 0 {vdd-0.3}
vref_supply avdd_ref 0 {vdd}
iref avdd_ref iref 10u

ven en_source 0 pwl(0 0 200n 0 201n {vdd})
ren en_source en 1k

xbias avdd_bias 0 iref en vbn vbcn vgate 0 bias
xdac avdd_dac 0 vbn vbcn code0 code1 code2 code3 code4 vtail idac

* vgate carries only the bias resistors of the sections
rgate_load vgate 0 100meg

* 40 filter tails on vtail, one read alone
vsense_tail avdd_tail tail_top 0
xtail_one tail_drain vtail tail_top avdd_tail sky130_fd_pr__pfet_01v8 W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xtail_rest tail_drain vtail avdd_tail avdd_tail sky130_fd_pr__pfet_01v8 W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=39 m=39

* code counter from the controller, 0.5 us a code from 5 us on
vcode0 code0_source 0 pulse(0 {vdd} 5.5u 1n 1n 0.499u 1u)
vcode1 code1_source 0 pulse(0 {vdd} 6u 1n 1n 0.999u 2u)
vcode2 code2_source 0 pulse(0 {vdd} 7u 1n 1n 1.999u 4u)
vcode3 code3_source 0 pulse(0 {vdd} 9u 1n 1n 3.999u 8u)
vcode4 code4_source 0 pulse(0 {vdd} 13u 1n 1n 7.999u 16u)
rcode0 code0_source code0 500
rcode1 code1_source code1 500
rcode2 code2_source code2 500
rcode3 code3_source code3 500
rcode4 code4_source code4 500

* second dac at code 31, vtail ramped down before the code sweep for the sink compliance
xcompliance avdd_compliance 0 vbn vbcn high high high high high force idac
vhigh high 0 {vdd}
* its supply sits at 0.6 V so its own diode stays off and vforce reads the sinks alone
vcompliance_supply avdd_compliance 0 0.6
vforce force 0 pwl(0 0.6 2u 0.6 5u 0.1)

.control
set num_threads=1
save @m.xdac.xm1.msky130_fd_pr__pfet_01v8[id] v(vtail) v(vgate) v(vbn) v(vbcn) i(vsense_tail) i(vdac_supply) i(vbias_supply) i(vref_supply) v(xdac.source4) v(xdac.drain4) i(vforce) v(force)
tran 2n 22.5u 0 2n

let itail = i(vsense_tail)
let idac_total = -i(vdac_supply)
let start = 5u
let window = 0.5u

* per code, read at the end of its window
let code = 0
let previous = 0
let monotonic = 1
let settle_worst = 0
while code lt 32
  let tread = start + (code + 1) * window - 5n
  meas tran vtail_now find v(vtail) at=$&tread
  meas tran itail_now find itail at=$&tread
  meas tran diode_now find @m.xdac.xm1.msky130_fd_pr__pfet_01v8[id] at=$&tread
  if code = 0
    let vtail_code0 = vtail_now
    let itail_code0 = itail_now
    let diode_code0 = diode_now
  end
  if code = 12
    let vtail_code12 = vtail_now
    let itail_code12 = itail_now
    let diode_code12 = diode_now
  end
  if code = 31
    let vtail_code31 = vtail_now
    let itail_code31 = itail_now
    let diode_code31 = diode_now
    meas tran vds_mirror find v(xdac.source4) at=$&tread
    meas tran vdrain_bit4 find v(xdac.drain4) at=$&tread
    let vds_cascode = vdrain_bit4 - vds_mirror
  end
  if code gt 0
    if itail_now le previous
      let monotonic = 0
    end
  end
  let previous = itail_now

  * settling, last exit from a 1 % band around the final value
  let tfrom = start + code * window
  let outside = abs(itail - itail_now) gt 0.01 * itail_now
  let inside_window = (time ge tfrom) * (time le tread)
  let settle = vecmax(outside * inside_window * (time - tfrom))
  if settle gt settle_worst
    let settle_worst = settle
  end
  let code = code + 1
end

* wrap from 31 to 0
let tfrom = start + 32 * window
let tread = tfrom + window - 5n
meas tran itail_wrap find itail at=$&tread
let outside = abs(itail - itail_wrap) gt 0.01 * itail_wrap
let inside_window = (time ge tfrom) * (time le tread)
let settle_wrap = vecmax(outside * inside_window * (time - tfrom))
if settle_wrap gt settle_worst
  let settle_worst = settle_wrap
end

meas tran vbn_off find v(vbn) at=150n
meas tran vbcn_off find v(vbcn) at=150n
meas tran vgate_now find v(vgate) at=$&start
meas tran ibias find i(vbias_supply) at=$&start
meas tran iref_read find i(vref_supply) at=$&start
let bias_current = -ibias - iref_read
meas tran idac_all find idac_total at=$&start

* compliance of one sink at code 31
let isink = abs(i(vforce))
meas tran ifull find isink at=2u
let level = 0.99 * ifull
let compliance = vecmax((isink lt level) * (time ge 2u) * (time le start) * v(force))
let headroom = vtail_code31 - compliance

let diode_code0 = diode_code0 * 1e6
let diode_code12 = diode_code12 * 1e6
let diode_code31 = diode_code31 * 1e6
let itail_code0 = itail_code0 * 1e6
let itail_code12 = itail_code12 * 1e6
let itail_code31 = itail_code31 * 1e6
let settle_worst = settle_worst * 1e6
let settle_wrap = settle_wrap * 1e6
let bias_current = bias_current * 1e6
let idac_all = idac_all * 1e6
echo "vtail_code0_v = $&vtail_code0"
echo "vtail_code12_v = $&vtail_code12"
echo "vtail_code31_v = $&vtail_code31"
echo "diode_code0_ua = $&diode_code0"
echo "diode_code12_ua = $&diode_code12"
echo "diode_code31_ua = $&diode_code31"
echo "tail_unit_code0_ua = $&itail_code0"
echo "tail_unit_code12_ua = $&itail_code12"
echo "tail_unit_code31_ua = $&itail_code31"
echo "monotonic = $&monotonic"
echo "settle_worst_us = $&settle_worst"
echo "settle_wrap_us = $&settle_wrap"
echo "vgate_v = $&vgate_now"
echo "vbn_off_v = $&vbn_off"
echo "vbcn_off_v = $&vbcn_off"
echo "bias_current_ua = $&bias_current"
echo "dac_current_ua = $&idac_all"
echo "vds_mirror_code31_v = $&vds_mirror"
echo "vds_cascode_code31_v = $&vds_cascode"
echo "sink_compliance_v = $&compliance"
echo "sink_headroom_v = $&headroom"
.endc
.end
