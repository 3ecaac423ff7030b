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
C {ipin.sym} -400 -140 0 0 {name=p5 lab=bias_short}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=in_ip}
C {ipin.sym} -400 -60 0 0 {name=p7 lab=in_in}
C {ipin.sym} -400 -20 0 0 {name=p8 lab=in_qp}
C {ipin.sym} -400 20 0 0 {name=p9 lab=in_qn}
C {opin.sym} -400 60 0 0 {name=p10 lab=out_ip}
C {opin.sym} -400 100 0 0 {name=p11 lab=out_in}
C {opin.sym} -400 140 0 0 {name=p12 lab=out_qp}
C {opin.sym} -400 180 0 0 {name=p13 lab=out_qn}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M_TAIL_I W=220 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=63.8 as=63.8 pd=440.58 ps=440.58 nrd=0.00132 nrs=0.00132 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -330 0 1 {name=l14 lab=avdd}
C {lab_pin.sym} 20 -270 0 1 {name=l15 lab=tail_i}
C {lab_pin.sym} -20 -300 0 0 {name=l16 lab=vtail}
C {lab_pin.sym} 20 -300 0 1 {name=l17 lab=avdd}
T {44 dac units (110 uA), L as in the dac diode} -40 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 -300 0 0 {name=M_IN_IP W=880 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=255.2 as=255.2 pd=1760.58 ps=1760.58 nrd=0.00033 nrs=0.00033 sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 -330 0 1 {name=l18 lab=tail_i}
C {lab_pin.sym} 340 -270 0 1 {name=l19 lab=out_in}
C {lab_pin.sym} 300 -300 0 0 {name=l20 lab=gate_ip}
C {lab_pin.sym} 340 -300 0 1 {name=l21 lab=tail_i}
T {short L halves the gate load, its gds is in the trim} 280 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -300 0 0 {name=M_IN_IN W=880 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=255.2 as=255.2 pd=1760.58 ps=1760.58 nrd=0.00033 nrs=0.00033 sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 -330 0 1 {name=l22 lab=tail_i}
C {lab_pin.sym} 660 -270 0 1 {name=l23 lab=out_ip}
C {lab_pin.sym} 620 -300 0 0 {name=l24 lab=gate_in}
C {lab_pin.sym} 660 -300 0 1 {name=l25 lab=tail_i}
T {short L halves the gate load, its gds is in the trim} 600 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 -300 0 0 {name=M_TAIL_Q W=220 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=63.8 as=63.8 pd=440.58 ps=440.58 nrd=0.00132 nrs=0.00132 sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 -330 0 1 {name=l26 lab=avdd}
C {lab_pin.sym} 980 -270 0 1 {name=l27 lab=tail_q}
C {lab_pin.sym} 940 -300 0 0 {name=l28 lab=vtail}
C {lab_pin.sym} 980 -300 0 1 {name=l29 lab=avdd}
T {44 dac units (110 uA), L as in the dac diode} 920 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -300 0 0 {name=M_IN_QP W=880 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=255.2 as=255.2 pd=1760.58 ps=1760.58 nrd=0.00033 nrs=0.00033 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1300 -330 0 1 {name=l30 lab=tail_q}
C {lab_pin.sym} 1300 -270 0 1 {name=l31 lab=out_qn}
C {lab_pin.sym} 1260 -300 0 0 {name=l32 lab=gate_qp}
C {lab_pin.sym} 1300 -300 0 1 {name=l33 lab=tail_q}
T {short L halves the gate load, its gds is in the trim} 1240 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -300 0 0 {name=M_IN_QN W=880 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=255.2 as=255.2 pd=1760.58 ps=1760.58 nrd=0.00033 nrs=0.00033 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -330 0 1 {name=l34 lab=tail_q}
C {lab_pin.sym} 1620 -270 0 1 {name=l35 lab=out_qp}
C {lab_pin.sym} 1580 -300 0 0 {name=l36 lab=gate_qn}
C {lab_pin.sym} 1620 -300 0 1 {name=l37 lab=tail_q}
T {short L halves the gate load, its gds is in the trim} 1560 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M_RE_IP W=324.41 L=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=94.0789 as=94.0789 pd=649.4 ps=649.4 nrd=0.00089 nrs=0.00089 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l38 lab=out_ip}
C {lab_pin.sym} 20 30 0 1 {name=l39 lab=avss}
C {lab_pin.sym} -20 0 0 0 {name=l40 lab=out_ip}
C {lab_pin.sym} 20 0 0 1 {name=l41 lab=avss}
T {diode, 1 + r units, trimmed for gds and M_IM drain charge} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=M_IM_IP W=246.4 L=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=71.456 as=71.456 pd=493.38 ps=493.38 nrd=0.00118 nrs=0.00118 sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 -30 0 1 {name=l42 lab=out_ip}
C {lab_pin.sym} 340 30 0 1 {name=l43 lab=avss}
C {lab_pin.sym} 300 0 0 0 {name=l44 lab=out_qp}
C {lab_pin.sym} 340 0 0 1 {name=l45 lab=avss}
T {14 of 48 units sets k = 4.65} 280 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=M_NEG_IP W=273.99 L=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=79.4571 as=79.4571 pd=548.56 ps=548.56 nrd=0.00106 nrs=0.00106 sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 -30 0 1 {name=l46 lab=out_ip}
C {lab_pin.sym} 660 30 0 1 {name=l47 lab=avss}
C {lab_pin.sym} 620 0 0 0 {name=l48 lab=out_in}
C {lab_pin.sym} 660 0 0 1 {name=l49 lab=avss}
T {cross-coupled, r units less the same trim} 600 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M_RE_IN W=324.41 L=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=94.0789 as=94.0789 pd=649.4 ps=649.4 nrd=0.00089 nrs=0.00089 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 270 0 1 {name=l50 lab=out_in}
C {lab_pin.sym} 20 330 0 1 {name=l51 lab=avss}
C {lab_pin.sym} -20 300 0 0 {name=l52 lab=out_in}
C {lab_pin.sym} 20 300 0 1 {name=l53 lab=avss}
T {diode, 1 + r units, trimmed for gds and M_IM drain charge} -40 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 300 0 0 {name=M_IM_IN W=246.4 L=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=71.456 as=71.456 pd=493.38 ps=493.38 nrd=0.00118 nrs=0.00118 sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 270 0 1 {name=l54 lab=out_in}
C {lab_pin.sym} 340 330 0 1 {name=l55 lab=avss}
C {lab_pin.sym} 300 300 0 0 {name=l56 lab=out_qn}
C {lab_pin.sym} 340 300 0 1 {name=l57 lab=avss}
T {14 of 48 units sets k = 4.65} 280 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 300 0 0 {name=M_NEG_IN W=273.99 L=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=79.4571 as=79.4571 pd=548.56 ps=548.56 nrd=0.00106 nrs=0.00106 sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 270 0 1 {name=l58 lab=out_in}
C {lab_pin.sym} 660 330 0 1 {name=l59 lab=avss}
C {lab_pin.sym} 620 300 0 0 {name=l60 lab=out_ip}
C {lab_pin.sym} 660 300 0 1 {name=l61 lab=avss}
T {cross-coupled, r units less the same trim} 600 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M_RE_QP W=324.41 L=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=94.0789 as=94.0789 pd=649.4 ps=649.4 nrd=0.00089 nrs=0.00089 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 570 0 1 {name=l62 lab=out_qp}
C {lab_pin.sym} 20 630 0 1 {name=l63 lab=avss}
C {lab_pin.sym} -20 600 0 0 {name=l64 lab=out_qp}
C {lab_pin.sym} 20 600 0 1 {name=l65 lab=avss}
T {diode, 1 + r units, trimmed for gds and M_IM drain charge} -40 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 600 0 0 {name=M_IM_QP W=246.4 L=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=71.456 as=71.456 pd=493.38 ps=493.38 nrd=0.00118 nrs=0.00118 sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 570 0 1 {name=l66 lab=out_qp}
C {lab_pin.sym} 340 630 0 1 {name=l67 lab=avss}
C {lab_pin.sym} 300 600 0 0 {name=l68 lab=out_in}
C {lab_pin.sym} 340 600 0 1 {name=l69 lab=avss}
T {14 of 48 units sets k = 4.65} 280 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 600 0 0 {name=M_NEG_QP W=273.99 L=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=79.4571 as=79.4571 pd=548.56 ps=548.56 nrd=0.00106 nrs=0.00106 sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 570 0 1 {name=l70 lab=out_qp}
C {lab_pin.sym} 660 630 0 1 {name=l71 lab=avss}
C {lab_pin.sym} 620 600 0 0 {name=l72 lab=out_qn}
C {lab_pin.sym} 660 600 0 1 {name=l73 lab=avss}
T {cross-coupled, r units less the same trim} 600 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M_RE_QN W=324.41 L=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=94.0789 as=94.0789 pd=649.4 ps=649.4 nrd=0.00089 nrs=0.00089 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 870 0 1 {name=l74 lab=out_qn}
C {lab_pin.sym} 20 930 0 1 {name=l75 lab=avss}
C {lab_pin.sym} -20 900 0 0 {name=l76 lab=out_qn}
C {lab_pin.sym} 20 900 0 1 {name=l77 lab=avss}
T {diode, 1 + r units, trimmed for gds and M_IM drain charge} -40 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 900 0 0 {name=M_IM_QN W=246.4 L=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=71.456 as=71.456 pd=493.38 ps=493.38 nrd=0.00118 nrs=0.00118 sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 870 0 1 {name=l78 lab=out_qn}
C {lab_pin.sym} 340 930 0 1 {name=l79 lab=avss}
C {lab_pin.sym} 300 900 0 0 {name=l80 lab=out_ip}
C {lab_pin.sym} 340 900 0 1 {name=l81 lab=avss}
T {14 of 48 units sets k = 4.65} 280 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 900 0 0 {name=M_NEG_QN W=273.99 L=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=79.4571 as=79.4571 pd=548.56 ps=548.56 nrd=0.00106 nrs=0.00106 sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 870 0 1 {name=l82 lab=out_qn}
C {lab_pin.sym} 660 930 0 1 {name=l83 lab=avss}
C {lab_pin.sym} 620 900 0 0 {name=l84 lab=out_qp}
C {lab_pin.sym} 660 900 0 1 {name=l85 lab=avss}
T {cross-coupled, r units less the same trim} 600 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 0 0 0 {name=C_I_A model=cap_mim_m3_1 W=30 L=21.25 MF=4 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l86 lab=out_ip}
C {lab_pin.sym} 1100 30 0 1 {name=l87 lab=out_in}
T {half of the path capacitor, four units of the drawn array} 1060 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 0 0 0 {name=C_I_B model=cap_mim_m3_1 W=30 L=21.25 MF=4 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l88 lab=out_in}
C {lab_pin.sym} 1420 30 0 1 {name=l89 lab=out_ip}
T {half of the path capacitor, four units of the drawn array} 1380 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 0 0 0 {name=C_Q_A model=cap_mim_m3_1 W=30 L=21.25 MF=4 spiceprefix=X}
C {lab_pin.sym} 1740 -30 0 1 {name=l90 lab=out_qp}
C {lab_pin.sym} 1740 30 0 1 {name=l91 lab=out_qn}
T {half of the path capacitor, four units of the drawn array} 1700 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2060 0 0 0 {name=C_Q_B model=cap_mim_m3_1 W=30 L=21.25 MF=4 spiceprefix=X}
C {lab_pin.sym} 2060 -30 0 1 {name=l92 lab=out_qn}
C {lab_pin.sym} 2060 30 0 1 {name=l93 lab=out_qp}
T {half of the path capacitor, four units of the drawn array} 2020 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1300 0 0 {name=C_CPL_IP model=cap_mim_m3_1 W=30 L=30 MF=11 spiceprefix=X}
C {lab_pin.sym} 0 1270 0 1 {name=l94 lab=gate_ip}
C {lab_pin.sym} 0 1330 0 1 {name=l95 lab=in_ip}
T {over ten times the pair gate capacitance} -40 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 1300 0 0 {name=R_BIAS_IP W=0.35 L=437 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 1270 0 1 {name=l98 lab=gate_ip}
C {lab_pin.sym} 320 1330 0 1 {name=l99 lab=vgate}
C {lab_pin.sym} 300 1300 0 0 {name=l100 lab=avss}
T {20 kHz corner, noise under 2 nV/rtHz at 2 MHz} 280 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1300 0 0 {name=M_SHORT_IP W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {lab_pin.sym} 500 1270 0 1 {name=l101 lab=gate_ip}
C {lab_pin.sym} 500 1330 0 1 {name=l102 lab=vgate}
C {lab_pin.sym} 460 1300 0 0 {name=l103 lab=bias_short}
C {lab_pin.sym} 500 1300 0 1 {name=l104 lab=avss}
T {fast settling switch, off in operation} 440 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1300 0 0 {name=C_CPL_IN model=cap_mim_m3_1 W=30 L=30 MF=11 spiceprefix=X}
C {lab_pin.sym} 800 1270 0 1 {name=l105 lab=gate_in}
C {lab_pin.sym} 800 1330 0 1 {name=l106 lab=in_in}
T {over ten times the pair gate capacitance} 760 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1120 1300 0 0 {name=R_BIAS_IN W=0.35 L=437 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1120 1270 0 1 {name=l109 lab=gate_in}
C {lab_pin.sym} 1120 1330 0 1 {name=l110 lab=vgate}
C {lab_pin.sym} 1100 1300 0 0 {name=l111 lab=avss}
T {20 kHz corner, noise under 2 nV/rtHz at 2 MHz} 1080 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1300 0 0 {name=M_SHORT_IN W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1300 1270 0 1 {name=l112 lab=gate_in}
C {lab_pin.sym} 1300 1330 0 1 {name=l113 lab=vgate}
C {lab_pin.sym} 1260 1300 0 0 {name=l114 lab=bias_short}
C {lab_pin.sym} 1300 1300 0 1 {name=l115 lab=avss}
T {fast settling switch, off in operation} 1240 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1300 0 0 {name=C_CPL_QP model=cap_mim_m3_1 W=30 L=30 MF=11 spiceprefix=X}
C {lab_pin.sym} 1600 1270 0 1 {name=l116 lab=gate_qp}
C {lab_pin.sym} 1600 1330 0 1 {name=l117 lab=in_qp}
T {over ten times the pair gate capacitance} 1560 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1920 1300 0 0 {name=R_BIAS_QP W=0.35 L=437 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1920 1270 0 1 {name=l120 lab=gate_qp}
C {lab_pin.sym} 1920 1330 0 1 {name=l121 lab=vgate}
C {lab_pin.sym} 1900 1300 0 0 {name=l122 lab=avss}
T {20 kHz corner, noise under 2 nV/rtHz at 2 MHz} 1880 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1300 0 0 {name=M_SHORT_QP W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2100 1270 0 1 {name=l123 lab=gate_qp}
C {lab_pin.sym} 2100 1330 0 1 {name=l124 lab=vgate}
C {lab_pin.sym} 2060 1300 0 0 {name=l125 lab=bias_short}
C {lab_pin.sym} 2100 1300 0 1 {name=l126 lab=avss}
T {fast settling switch, off in operation} 2040 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 1300 0 0 {name=C_CPL_QN model=cap_mim_m3_1 W=30 L=30 MF=11 spiceprefix=X}
C {lab_pin.sym} 2400 1270 0 1 {name=l127 lab=gate_qn}
C {lab_pin.sym} 2400 1330 0 1 {name=l128 lab=in_qn}
T {over ten times the pair gate capacitance} 2360 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2720 1300 0 0 {name=R_BIAS_QN W=0.35 L=437 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2720 1270 0 1 {name=l131 lab=gate_qn}
C {lab_pin.sym} 2720 1330 0 1 {name=l132 lab=vgate}
C {lab_pin.sym} 2700 1300 0 0 {name=l133 lab=avss}
T {20 kHz corner, noise under 2 nV/rtHz at 2 MHz} 2680 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2880 1300 0 0 {name=M_SHORT_QN W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2900 1270 0 1 {name=l134 lab=gate_qn}
C {lab_pin.sym} 2900 1330 0 1 {name=l135 lab=vgate}
C {lab_pin.sym} 2860 1300 0 0 {name=l136 lab=bias_short}
C {lab_pin.sym} 2900 1300 0 1 {name=l137 lab=avss}
T {fast settling switch, off in operation} 2840 1350 0 0 0.2 0.2 {}
