* ragtune sections: common-mode loop gain of the drawn cpole_lo and cpole_hi on a real bias

vavdd avdd 0 {vdd}

* dac diode with its code current set below, gate bias line, resistors released
xdac vtail vtail avdd avdd sky130_fd_pr__pfet_01v8 L=2 W=60 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
idac vtail 0 30u
vgate_source gate_source 0 0.25
rgate gate_source vgate 10k
vshort bias_short 0 0

* inputs through the 1 kOhm source, cpole_lo into cpole_hi, outputs into the 0.5 pF pin load
vsource source 0 0.9
rip source in_ip 1k
rin source in_in 1k
rqp source in_qp 1k
rqn source in_qn 1k
xlo avdd 0 vtail vgate bias_short in_ip in_in in_qp in_qn mid_ip mid_in mid_qp mid_qn cpole_lo
xhi avdd 0 vtail vgate bias_short mid_ip mid_in mid_qp mid_qn out_ip out_in out_qp out_qn cpole_hi
cip out_ip 0 0.5p
cin out_in 0 0.5p
cqp out_qp 0 0.5p
cqn out_qn 0 0.5p

* common-mode injection, one pair at a time
ilo_ip 0 mid_ip dc 0 ac 0
ilo_in 0 mid_in dc 0 ac 0
ilo_qp 0 mid_qp dc 0 ac 0
ilo_qn 0 mid_qn dc 0 ac 0
ihi_ip 0 out_ip dc 0 ac 0
ihi_in 0 out_in dc 0 ac 0
ihi_qp 0 out_qp dc 0 ac 0
ihi_qn 0 out_qn dc 0 ac 0

.control
set num_threads=1
set cells = ( lo hi )
set ips = ( mid_ip out_ip )
set ins = ( mid_in out_in )
set qps = ( mid_qp out_qp )
set qns = ( mid_qn out_qn )

* codes 0, 12 and 31 of the dac
foreach current 18u 30u 49u
  alter idac dc = $current
  foreach index 1 2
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

    let {$cell}_loop_gain = vecmax(mag({$first}.forward * backward))
    echo dac current $current
    print {$cell}_loop_gain
    set second = $curplot
    destroy $first
    destroy $second
  end
end
.endc
.end
