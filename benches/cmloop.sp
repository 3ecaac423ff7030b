* ragtune common-mode loop gain of each complex-pole cell at every DAC code

.include ../spice/ragtune.spice

vavdd avdd 0 {vdd}
iref avdd iref 10u
ven en 0 {vdd}
vshort bias_short 0 0
vrepen rep_en 0 {vdd}
vclamp rep_clamp 0 0

* code bits, 0 or 1, driven at the supply
vbit0 bit0 0 0
vbit1 bit1 0 0
vbit2 bit2 0 1
vbit3 bit3 0 1
vbit4 bit4 0 0
bcode0 code0 0 v=v(bit0)*v(avdd)
bcode1 code1 0 v=v(bit1)*v(avdd)
bcode2 code2 0 v=v(bit2)*v(avdd)
bcode3 code3 0 v=v(bit3)*v(avdd)
bcode4 code4 0 v=v(bit4)*v(avdd)

* inputs through the 1 kOhm source, outputs into the 0.5 pF pin load
vsource source 0 0.9
rip source in_ip 1k
rin source in_in 1k
rqp source in_qp 1k
rqn source in_qn 1k
cip out_ip 0 0.5p
cin out_in 0 0.5p
cqp out_qp 0 0.5p
cqn out_qn 0 0.5p

xdut avdd 0 in_ip in_in in_qp in_qn out_ip out_in out_qp out_qn iref en bias_short
+ code0 code1 code2 code3 code4 rep_en rep_clamp rep_out ragtune
crepout rep_out 0 20f

* common-mode injection, one pair at a time
ilo_ip 0 xdut.xfilter.mid_ip dc 0 ac 0
ilo_in 0 xdut.xfilter.mid_in dc 0 ac 0
ilo_qp 0 xdut.xfilter.mid_qp dc 0 ac 0
ilo_qn 0 xdut.xfilter.mid_qn dc 0 ac 0
ihi_ip 0 out_ip dc 0 ac 0
ihi_in 0 out_in dc 0 ac 0
ihi_qp 0 out_qp dc 0 ac 0
ihi_qn 0 out_qn dc 0 ac 0
irep_ip 0 xdut.rep_ip dc 0 ac 0
irep_in 0 xdut.rep_in dc 0 ac 0
irep_qp 0 xdut.rep_qp dc 0 ac 0
irep_qn 0 xdut.rep_qn dc 0 ac 0

.control
set cells = ( lo hi rep )
set ips = ( xdut.xfilter.mid_ip out_ip xdut.rep_ip )
set ins = ( xdut.xfilter.mid_in out_in xdut.rep_in )
set qps = ( xdut.xfilter.mid_qp out_qp xdut.rep_qp )
set qns = ( xdut.xfilter.mid_qn out_qn xdut.rep_qn )
let code = 0
while code < 32
  setplot const
  let bit0 = code - 2 * floor(code / 2)
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit2 = floor(code / 4) - 2 * floor(code / 8)
  let bit3 = floor(code / 8) - 2 * floor(code / 16)
  let bit4 = floor(code / 16)
  alter vbit0 dc = $&bit0
  alter vbit1 dc = $&bit1
  alter vbit2 dc = $&bit2
  alter vbit3 dc = $&bit3
  alter vbit4 dc = $&bit4

  foreach index 1 2 3
    set cell = $cells[$index]
    set ip = $ips[$index]
    set in = $ins[$index]
    set qp = $qps[$index]
    set qn = $qns[$index]

    * into the I nodes, read Q over I
    alter i{$cell}_ip acmag = 1
    alter i{$cell}_in acmag = 1
    ac dec 10 1k 100meg
    let forward = (v($qp) + v($qn)) / (v($ip) + v($in))
    set first = $curplot
    alter i{$cell}_ip acmag = 0
    alter i{$cell}_in acmag = 0

    * into the Q nodes, read I over Q
    alter i{$cell}_qp acmag = 1
    alter i{$cell}_qn acmag = 1
    ac dec 10 1k 100meg
    let backward = (v($ip) + v($in)) / (v($qp) + v($qn))
    alter i{$cell}_qp acmag = 0
    alter i{$cell}_qn acmag = 0

    let loop_gain = vecmax(mag({$first}.forward * backward))
    echo cell $cell code $&code
    print loop_gain
    set second = $curplot
    destroy $first
    destroy $second
  end
  setplot const
  let code = code + 1
end
.endc
.end
