v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=avdd}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=avss}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=vtail}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=vgate}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=rep_en}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=rep_clamp}
C {opin.sym} -400 -60 0 0 {name=p7 lab=out_ip}
C {opin.sym} -400 -20 0 0 {name=p8 lab=out_in}
C {opin.sym} -400 20 0 0 {name=p9 lab=out_qp}
C {opin.sym} -400 60 0 0 {name=p10 lab=out_qn}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M_TAIL_I W=25 L=2 nf=1 mult=2 model=pfet_01v8 spiceprefix=X ad=7.25 as=7.25 pd=50.58 ps=50.58 nrd=0.0116 nrs=0.0116 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -330 0 1 {name=l11 lab=avdd}
C {lab_pin.sym} 20 -270 0 1 {name=l12 lab=tail_i}
C {lab_pin.sym} -20 -300 0 0 {name=l13 lab=tail_gate}
C {lab_pin.sym} 20 -300 0 1 {name=l14 lab=avdd}
T {10 dac units (25 uA) as two of cpole_hi's tail fingers, L as in the dac diode} -40 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 -300 0 0 {name=M_IN_IP W=25 L=0.5 nf=1 mult=8 model=pfet_01v8 spiceprefix=X ad=7.25 as=7.25 pd=50.58 ps=50.58 nrd=0.0116 nrs=0.0116 sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 -330 0 1 {name=l15 lab=tail_i}
C {lab_pin.sym} 340 -270 0 1 {name=l16 lab=out_in}
C {lab_pin.sym} 300 -300 0 0 {name=l17 lab=vgate}
C {lab_pin.sym} 340 -300 0 1 {name=l18 lab=tail_i}
T {cpole_hi's eight fingers, so the tails see the same Vsd and gds} 280 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -300 0 0 {name=M_IN_IN W=25 L=0.5 nf=1 mult=8 model=pfet_01v8 spiceprefix=X ad=7.25 as=7.25 pd=50.58 ps=50.58 nrd=0.0116 nrs=0.0116 sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 -330 0 1 {name=l19 lab=tail_i}
C {lab_pin.sym} 660 -270 0 1 {name=l20 lab=out_ip}
C {lab_pin.sym} 620 -300 0 0 {name=l21 lab=vgate}
C {lab_pin.sym} 660 -300 0 1 {name=l22 lab=tail_i}
T {cpole_hi's eight fingers, so the tails see the same Vsd and gds} 600 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 -300 0 0 {name=M_TAIL_Q W=25 L=2 nf=1 mult=2 model=pfet_01v8 spiceprefix=X ad=7.25 as=7.25 pd=50.58 ps=50.58 nrd=0.0116 nrs=0.0116 sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 -330 0 1 {name=l23 lab=avdd}
C {lab_pin.sym} 980 -270 0 1 {name=l24 lab=tail_q}
C {lab_pin.sym} 940 -300 0 0 {name=l25 lab=tail_gate}
C {lab_pin.sym} 980 -300 0 1 {name=l26 lab=avdd}
T {10 dac units (25 uA) as two of cpole_hi's tail fingers, L as in the dac diode} 920 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -300 0 0 {name=M_IN_QP W=25 L=0.5 nf=1 mult=8 model=pfet_01v8 spiceprefix=X ad=7.25 as=7.25 pd=50.58 ps=50.58 nrd=0.0116 nrs=0.0116 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1300 -330 0 1 {name=l27 lab=tail_q}
C {lab_pin.sym} 1300 -270 0 1 {name=l28 lab=out_qn}
C {lab_pin.sym} 1260 -300 0 0 {name=l29 lab=vgate}
C {lab_pin.sym} 1300 -300 0 1 {name=l30 lab=tail_q}
T {cpole_hi's eight fingers, so the tails see the same Vsd and gds} 1240 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -300 0 0 {name=M_IN_QN W=25 L=0.5 nf=1 mult=8 model=pfet_01v8 spiceprefix=X ad=7.25 as=7.25 pd=50.58 ps=50.58 nrd=0.0116 nrs=0.0116 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -330 0 1 {name=l31 lab=tail_q}
C {lab_pin.sym} 1620 -270 0 1 {name=l32 lab=out_qp}
C {lab_pin.sym} 1580 -300 0 0 {name=l33 lab=vgate}
C {lab_pin.sym} 1620 -300 0 1 {name=l34 lab=tail_q}
T {cpole_hi's eight fingers, so the tails see the same Vsd and gds} 1560 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M_RE_IP W=31.07 L=3 nf=1 mult=2 model=nfet_01v8 spiceprefix=X ad=9.0103 as=9.0103 pd=62.72 ps=62.72 nrd=0.00933 nrs=0.00933 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l35 lab=out_ip}
C {lab_pin.sym} 20 30 0 1 {name=l36 lab=avss}
C {lab_pin.sym} -20 0 0 0 {name=l37 lab=out_ip}
C {lab_pin.sym} 20 0 0 1 {name=l38 lab=avss}
T {diode, sized with M_NEG for a real part near zero} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=M_IM_IP W=34 L=3 nf=1 mult=2 model=nfet_01v8 spiceprefix=X ad=9.86 as=9.86 pd=68.58 ps=68.58 nrd=0.00853 nrs=0.00853 sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 -30 0 1 {name=l39 lab=out_ip}
C {lab_pin.sym} 340 30 0 1 {name=l40 lab=avss}
C {lab_pin.sym} 300 0 0 0 {name=l41 lab=out_qp}
C {lab_pin.sym} 340 0 0 1 {name=l42 lab=avss}
T {17 of 48 units sets the ring at 2 MHz} 280 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=M_NEG_IP W=30.93 L=3 nf=1 mult=2 model=nfet_01v8 spiceprefix=X ad=8.9697 as=8.9697 pd=62.44 ps=62.44 nrd=0.00938 nrs=0.00938 sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 -30 0 1 {name=l43 lab=out_ip}
C {lab_pin.sym} 660 30 0 1 {name=l44 lab=avss}
C {lab_pin.sym} 620 0 0 0 {name=l45 lab=out_in}
C {lab_pin.sym} 660 0 0 1 {name=l46 lab=avss}
T {M_RE plus the node gds and drain-charge term, real part near zero} 600 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M_RE_IN W=31.07 L=3 nf=1 mult=2 model=nfet_01v8 spiceprefix=X ad=9.0103 as=9.0103 pd=62.72 ps=62.72 nrd=0.00933 nrs=0.00933 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 270 0 1 {name=l47 lab=out_in}
C {lab_pin.sym} 20 330 0 1 {name=l48 lab=avss}
C {lab_pin.sym} -20 300 0 0 {name=l49 lab=out_in}
C {lab_pin.sym} 20 300 0 1 {name=l50 lab=avss}
T {diode, sized with M_NEG for a real part near zero} -40 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 300 0 0 {name=M_IM_IN W=34 L=3 nf=1 mult=2 model=nfet_01v8 spiceprefix=X ad=9.86 as=9.86 pd=68.58 ps=68.58 nrd=0.00853 nrs=0.00853 sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 270 0 1 {name=l51 lab=out_in}
C {lab_pin.sym} 340 330 0 1 {name=l52 lab=avss}
C {lab_pin.sym} 300 300 0 0 {name=l53 lab=out_qn}
C {lab_pin.sym} 340 300 0 1 {name=l54 lab=avss}
T {17 of 48 units sets the ring at 2 MHz} 280 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 300 0 0 {name=M_NEG_IN W=30.93 L=3 nf=1 mult=2 model=nfet_01v8 spiceprefix=X ad=8.9697 as=8.9697 pd=62.44 ps=62.44 nrd=0.00938 nrs=0.00938 sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 270 0 1 {name=l55 lab=out_in}
C {lab_pin.sym} 660 330 0 1 {name=l56 lab=avss}
C {lab_pin.sym} 620 300 0 0 {name=l57 lab=out_ip}
C {lab_pin.sym} 660 300 0 1 {name=l58 lab=avss}
T {M_RE plus the node gds and drain-charge term, real part near zero} 600 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M_RE_QP W=31.07 L=3 nf=1 mult=2 model=nfet_01v8 spiceprefix=X ad=9.0103 as=9.0103 pd=62.72 ps=62.72 nrd=0.00933 nrs=0.00933 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 570 0 1 {name=l59 lab=out_qp}
C {lab_pin.sym} 20 630 0 1 {name=l60 lab=avss}
C {lab_pin.sym} -20 600 0 0 {name=l61 lab=out_qp}
C {lab_pin.sym} 20 600 0 1 {name=l62 lab=avss}
T {diode, sized with M_NEG for a real part near zero} -40 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 600 0 0 {name=M_IM_QP W=34 L=3 nf=1 mult=2 model=nfet_01v8 spiceprefix=X ad=9.86 as=9.86 pd=68.58 ps=68.58 nrd=0.00853 nrs=0.00853 sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 570 0 1 {name=l63 lab=out_qp}
C {lab_pin.sym} 340 630 0 1 {name=l64 lab=avss}
C {lab_pin.sym} 300 600 0 0 {name=l65 lab=out_in}
C {lab_pin.sym} 340 600 0 1 {name=l66 lab=avss}
T {17 of 48 units sets the ring at 2 MHz} 280 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 600 0 0 {name=M_NEG_QP W=30.93 L=3 nf=1 mult=2 model=nfet_01v8 spiceprefix=X ad=8.9697 as=8.9697 pd=62.44 ps=62.44 nrd=0.00938 nrs=0.00938 sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 570 0 1 {name=l67 lab=out_qp}
C {lab_pin.sym} 660 630 0 1 {name=l68 lab=avss}
C {lab_pin.sym} 620 600 0 0 {name=l69 lab=out_qn}
C {lab_pin.sym} 660 600 0 1 {name=l70 lab=avss}
T {M_RE plus the node gds and drain-charge term, real part near zero} 600 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M_RE_QN W=31.07 L=3 nf=1 mult=2 model=nfet_01v8 spiceprefix=X ad=9.0103 as=9.0103 pd=62.72 ps=62.72 nrd=0.00933 nrs=0.00933 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 870 0 1 {name=l71 lab=out_qn}
C {lab_pin.sym} 20 930 0 1 {name=l72 lab=avss}
C {lab_pin.sym} -20 900 0 0 {name=l73 lab=out_qn}
C {lab_pin.sym} 20 900 0 1 {name=l74 lab=avss}
T {diode, sized with M_NEG for a real part near zero} -40 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 900 0 0 {name=M_IM_QN W=34 L=3 nf=1 mult=2 model=nfet_01v8 spiceprefix=X ad=9.86 as=9.86 pd=68.58 ps=68.58 nrd=0.00853 nrs=0.00853 sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 870 0 1 {name=l75 lab=out_qn}
C {lab_pin.sym} 340 930 0 1 {name=l76 lab=avss}
C {lab_pin.sym} 300 900 0 0 {name=l77 lab=out_ip}
C {lab_pin.sym} 340 900 0 1 {name=l78 lab=avss}
T {17 of 48 units sets the ring at 2 MHz} 280 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 900 0 0 {name=M_NEG_QN W=30.93 L=3 nf=1 mult=2 model=nfet_01v8 spiceprefix=X ad=8.9697 as=8.9697 pd=62.44 ps=62.44 nrd=0.00938 nrs=0.00938 sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 870 0 1 {name=l79 lab=out_qn}
C {lab_pin.sym} 660 930 0 1 {name=l80 lab=avss}
C {lab_pin.sym} 620 900 0 0 {name=l81 lab=out_qp}
C {lab_pin.sym} 660 900 0 1 {name=l82 lab=avss}
T {M_RE plus the node gds and drain-charge term, real part near zero} 600 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 0 0 0 {name=C_I_A model=cap_mim_m3_1 W=29.99 L=18.24 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l83 lab=out_ip}
C {lab_pin.sym} 1100 30 0 1 {name=l84 lab=out_in}
T {half of the path capacitor, trimmed for tracking against the extracted sections} 1060 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 0 0 0 {name=C_I_B model=cap_mim_m3_1 W=29.99 L=18.24 MF=1 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l85 lab=out_in}
C {lab_pin.sym} 1420 30 0 1 {name=l86 lab=out_ip}
T {half of the path capacitor, trimmed for tracking against the extracted sections} 1380 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 0 0 0 {name=C_Q_A model=cap_mim_m3_1 W=29.99 L=18.24 MF=1 spiceprefix=X}
C {lab_pin.sym} 1740 -30 0 1 {name=l87 lab=out_qp}
C {lab_pin.sym} 1740 30 0 1 {name=l88 lab=out_qn}
T {half of the path capacitor, trimmed for tracking against the extracted sections} 1700 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2060 0 0 0 {name=C_Q_B model=cap_mim_m3_1 W=29.99 L=18.24 MF=1 spiceprefix=X}
C {lab_pin.sym} 2060 -30 0 1 {name=l89 lab=out_qn}
C {lab_pin.sym} 2060 30 0 1 {name=l90 lab=out_qp}
T {half of the path capacitor, trimmed for tracking against the extracted sections} 2020 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=M_EN_PASS W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1270 0 1 {name=l91 lab=vtail}
C {lab_pin.sym} 20 1330 0 1 {name=l92 lab=tail_gate}
C {lab_pin.sym} -20 1300 0 0 {name=l93 lab=rep_en}
C {lab_pin.sym} 20 1300 0 1 {name=l94 lab=avss}
T {passes vtail to the tails while enabled} -40 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 1300 0 0 {name=M_EN_OFF W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 1270 0 1 {name=l95 lab=avdd}
C {lab_pin.sym} 340 1330 0 1 {name=l96 lab=tail_gate}
C {lab_pin.sym} 300 1300 0 0 {name=l97 lab=rep_en}
C {lab_pin.sym} 340 1300 0 1 {name=l98 lab=avdd}
T {pulls the tail gates to avdd while disabled} 280 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1300 0 0 {name=M_CLAMP_IP W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1300 1270 0 1 {name=l107 lab=out_ip}
C {lab_pin.sym} 1300 1330 0 1 {name=l108 lab=copy_ip}
C {lab_pin.sym} 1260 1300 0 0 {name=l109 lab=rep_clamp}
C {lab_pin.sym} 1300 1300 0 1 {name=l110 lab=avss}
T {damping switch, wide against the copy's 1/gm} 1240 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1300 0 0 {name=M_COPY_IP W=31.405 L=3 nf=1 mult=2 model=nfet_01v8 spiceprefix=X ad=9.1075 as=9.1075 pd=63.39 ps=63.39 nrd=0.00923 nrs=0.00923 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 1270 0 1 {name=l111 lab=copy_ip}
C {lab_pin.sym} 1620 1330 0 1 {name=l112 lab=avss}
C {lab_pin.sym} 1580 1300 0 0 {name=l113 lab=copy_ip}
C {lab_pin.sym} 1620 1300 0 1 {name=l114 lab=avss}
T {two M_RE fingers, a quarter of the node gm, so the ring decays in about 0.2 us at code 0 and is settled within the 1 us clamp} 1560 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1500 0 0 {name=M_CLAMP_IN W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1300 1470 0 1 {name=l200 lab=out_in}
C {lab_pin.sym} 1300 1530 0 1 {name=l201 lab=copy_in}
C {lab_pin.sym} 1260 1500 0 0 {name=l202 lab=rep_clamp}
C {lab_pin.sym} 1300 1500 0 1 {name=l203 lab=avss}
T {damping switch, wide against the copy's 1/gm} 1240 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1500 0 0 {name=M_COPY_IN W=31.405 L=3 nf=1 mult=2 model=nfet_01v8 spiceprefix=X ad=9.1075 as=9.1075 pd=63.39 ps=63.39 nrd=0.00923 nrs=0.00923 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 1470 0 1 {name=l204 lab=copy_in}
C {lab_pin.sym} 1620 1530 0 1 {name=l205 lab=avss}
C {lab_pin.sym} 1580 1500 0 0 {name=l206 lab=copy_in}
C {lab_pin.sym} 1620 1500 0 1 {name=l207 lab=avss}
T {two M_RE fingers, a quarter of the node gm, so the ring decays in about 0.2 us at code 0 and is settled within the 1 us clamp} 1560 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1900 0 0 {name=M_CLAMP_QP W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1300 1870 0 1 {name=l300 lab=out_qp}
C {lab_pin.sym} 1300 1930 0 1 {name=l301 lab=copy_qp}
C {lab_pin.sym} 1260 1900 0 0 {name=l302 lab=rep_clamp}
C {lab_pin.sym} 1300 1900 0 1 {name=l303 lab=avss}
T {damping switch, wide against the copy's 1/gm} 1240 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1900 0 0 {name=M_COPY_QP W=31.405 L=3 nf=1 mult=2 model=nfet_01v8 spiceprefix=X ad=9.1075 as=9.1075 pd=63.39 ps=63.39 nrd=0.00923 nrs=0.00923 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 1870 0 1 {name=l304 lab=copy_qp}
C {lab_pin.sym} 1620 1930 0 1 {name=l305 lab=avss}
C {lab_pin.sym} 1580 1900 0 0 {name=l306 lab=copy_qp}
C {lab_pin.sym} 1620 1900 0 1 {name=l307 lab=avss}
T {two M_RE fingers, a quarter of the node gm, so the ring decays in about 0.2 us at code 0 and is settled within the 1 us clamp} 1560 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 2100 0 0 {name=M_CLAMP_QN W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1300 2070 0 1 {name=l320 lab=out_qn}
C {lab_pin.sym} 1300 2130 0 1 {name=l321 lab=copy_qn}
C {lab_pin.sym} 1260 2100 0 0 {name=l322 lab=rep_clamp}
C {lab_pin.sym} 1300 2100 0 1 {name=l323 lab=avss}
T {damping switch, wide against the copy's 1/gm} 1240 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2100 0 0 {name=M_COPY_QN W=31.405 L=3 nf=1 mult=2 model=nfet_01v8 spiceprefix=X ad=9.1075 as=9.1075 pd=63.39 ps=63.39 nrd=0.00923 nrs=0.00923 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 2070 0 1 {name=l324 lab=copy_qn}
C {lab_pin.sym} 1620 2130 0 1 {name=l325 lab=avss}
C {lab_pin.sym} 1580 2100 0 0 {name=l326 lab=copy_qn}
C {lab_pin.sym} 1620 2100 0 1 {name=l327 lab=avss}
T {two M_RE fingers, a quarter of the node gm, so the ring decays in about 0.2 us at code 0 and is settled within the 1 us clamp} 1560 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 1300 0 0 {name=C_KICK model=cap_mim_m3_1 W=5.9 L=5.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 1920 1270 0 1 {name=l340 lab=out_ip}
C {lab_pin.sym} 1920 1330 0 1 {name=l341 lab=rep_clamp}
T {the falling clamp pulls out_ip down by about 14 mV, so the ring starts low at its own offset} 1880 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 1500 0 0 {name=C_KICK_DUMMY model=cap_mim_m3_1 W=5.9 L=5.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 1920 1470 0 1 {name=l342 lab=out_in}
C {lab_pin.sym} 1920 1530 0 1 {name=l343 lab=avss}
T {balances C_KICK on out_in} 1880 1550 0 0 0.2 0.2 {}
