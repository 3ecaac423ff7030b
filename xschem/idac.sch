v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=avdd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=avss}
C {ipin.sym} -300 80 0 0 {name=p3 lab=vbn}
C {ipin.sym} -300 120 0 0 {name=p4 lab=vbcn}
C {ipin.sym} -300 160 0 0 {name=p5 lab=code0}
C {ipin.sym} -300 200 0 0 {name=p6 lab=code1}
C {ipin.sym} -300 240 0 0 {name=p7 lab=code2}
C {ipin.sym} -300 280 0 0 {name=p8 lab=code3}
C {ipin.sym} -300 320 0 0 {name=p9 lab=code4}
C {iopin.sym} -300 360 0 0 {name=p10 lab=vtail}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=5 L=2 nf=1 mult=12 model=pfet_01v8 spiceprefix=X ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0}
T {12 tail units, 60/2 total, mirrors 1:12 into each tail} -20 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=avdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vtail}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vtail}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=M2 W=4 L=2 nf=1 mult=18 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
T {18 fixed units} 300 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=fixed}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=vbn}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=avss}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=M3 W=4 L=1 nf=1 mult=18 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
T {18 fixed cascode units} 620 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=vtail}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=vbcn}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=fixed}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
T {bit inverter, logic size} 940 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=avdd}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=code0}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=code0_b}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=M5 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0}
T {bit inverter, logic size} 1260 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 lab=code0_b}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=code0}
C {lab_pin.sym} 1300 30 0 1 {name=l19 lab=avss}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M6 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
T {1 mirror units} 1580 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -30 0 1 {name=l21 lab=source0}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 1620 30 0 1 {name=l23 lab=avss}
C {lab_pin.sym} 1620 0 0 1 {name=l24 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=M7 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
T {1 cascode units} -20 270 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 190 0 1 {name=l25 lab=drain0}
C {lab_pin.sym} -20 220 0 0 {name=l26 lab=vbcn}
C {lab_pin.sym} 20 250 0 1 {name=l27 lab=source0}
C {lab_pin.sym} 20 220 0 1 {name=l28 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 320 220 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
T {steers to vtail, about 1 mV drop} 300 270 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 190 0 1 {name=l29 lab=vtail}
C {lab_pin.sym} 300 220 0 0 {name=l30 lab=code0}
C {lab_pin.sym} 340 250 0 1 {name=l31 lab=drain0}
C {lab_pin.sym} 340 220 0 1 {name=l32 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 640 220 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
T {dumps to avdd so the bias lines see no step} 620 270 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 190 0 1 {name=l33 lab=avdd}
C {lab_pin.sym} 620 220 0 0 {name=l34 lab=code0_b}
C {lab_pin.sym} 660 250 0 1 {name=l35 lab=drain0}
C {lab_pin.sym} 660 220 0 1 {name=l36 lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 960 220 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
T {bit inverter, logic size} 940 270 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 190 0 1 {name=l37 lab=avdd}
C {lab_pin.sym} 940 220 0 0 {name=l38 lab=code1}
C {lab_pin.sym} 980 250 0 1 {name=l39 lab=code1_b}
C {lab_pin.sym} 980 220 0 1 {name=l40 lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 1280 220 0 0 {name=M11 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0}
T {bit inverter, logic size} 1260 270 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 190 0 1 {name=l41 lab=code1_b}
C {lab_pin.sym} 1260 220 0 0 {name=l42 lab=code1}
C {lab_pin.sym} 1300 250 0 1 {name=l43 lab=avss}
C {lab_pin.sym} 1300 220 0 1 {name=l44 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 220 0 0 {name=M12 W=4 L=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
T {2 mirror units} 1580 270 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 190 0 1 {name=l45 lab=source1}
C {lab_pin.sym} 1580 220 0 0 {name=l46 lab=vbn}
C {lab_pin.sym} 1620 250 0 1 {name=l47 lab=avss}
C {lab_pin.sym} 1620 220 0 1 {name=l48 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=M13 W=4 L=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
T {2 cascode units} -20 490 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 410 0 1 {name=l49 lab=drain1}
C {lab_pin.sym} -20 440 0 0 {name=l50 lab=vbcn}
C {lab_pin.sym} 20 470 0 1 {name=l51 lab=source1}
C {lab_pin.sym} 20 440 0 1 {name=l52 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 320 440 0 0 {name=M14 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
T {steers to vtail, about 1 mV drop} 300 490 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 410 0 1 {name=l53 lab=vtail}
C {lab_pin.sym} 300 440 0 0 {name=l54 lab=code1}
C {lab_pin.sym} 340 470 0 1 {name=l55 lab=drain1}
C {lab_pin.sym} 340 440 0 1 {name=l56 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 640 440 0 0 {name=M15 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
T {dumps to avdd so the bias lines see no step} 620 490 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 410 0 1 {name=l57 lab=avdd}
C {lab_pin.sym} 620 440 0 0 {name=l58 lab=code1_b}
C {lab_pin.sym} 660 470 0 1 {name=l59 lab=drain1}
C {lab_pin.sym} 660 440 0 1 {name=l60 lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 960 440 0 0 {name=M16 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
T {bit inverter, logic size} 940 490 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 410 0 1 {name=l61 lab=avdd}
C {lab_pin.sym} 940 440 0 0 {name=l62 lab=code2}
C {lab_pin.sym} 980 470 0 1 {name=l63 lab=code2_b}
C {lab_pin.sym} 980 440 0 1 {name=l64 lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 1280 440 0 0 {name=M17 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0}
T {bit inverter, logic size} 1260 490 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 410 0 1 {name=l65 lab=code2_b}
C {lab_pin.sym} 1260 440 0 0 {name=l66 lab=code2}
C {lab_pin.sym} 1300 470 0 1 {name=l67 lab=avss}
C {lab_pin.sym} 1300 440 0 1 {name=l68 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 440 0 0 {name=M18 W=4 L=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
T {4 mirror units} 1580 490 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 410 0 1 {name=l69 lab=source2}
C {lab_pin.sym} 1580 440 0 0 {name=l70 lab=vbn}
C {lab_pin.sym} 1620 470 0 1 {name=l71 lab=avss}
C {lab_pin.sym} 1620 440 0 1 {name=l72 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=M19 W=4 L=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
T {4 cascode units} -20 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 630 0 1 {name=l73 lab=drain2}
C {lab_pin.sym} -20 660 0 0 {name=l74 lab=vbcn}
C {lab_pin.sym} 20 690 0 1 {name=l75 lab=source2}
C {lab_pin.sym} 20 660 0 1 {name=l76 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 320 660 0 0 {name=M20 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
T {steers to vtail, about 1 mV drop} 300 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 630 0 1 {name=l77 lab=vtail}
C {lab_pin.sym} 300 660 0 0 {name=l78 lab=code2}
C {lab_pin.sym} 340 690 0 1 {name=l79 lab=drain2}
C {lab_pin.sym} 340 660 0 1 {name=l80 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 640 660 0 0 {name=M21 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
T {dumps to avdd so the bias lines see no step} 620 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 630 0 1 {name=l81 lab=avdd}
C {lab_pin.sym} 620 660 0 0 {name=l82 lab=code2_b}
C {lab_pin.sym} 660 690 0 1 {name=l83 lab=drain2}
C {lab_pin.sym} 660 660 0 1 {name=l84 lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 960 660 0 0 {name=M22 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
T {bit inverter, logic size} 940 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 630 0 1 {name=l85 lab=avdd}
C {lab_pin.sym} 940 660 0 0 {name=l86 lab=code3}
C {lab_pin.sym} 980 690 0 1 {name=l87 lab=code3_b}
C {lab_pin.sym} 980 660 0 1 {name=l88 lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 1280 660 0 0 {name=M23 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0}
T {bit inverter, logic size} 1260 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 630 0 1 {name=l89 lab=code3_b}
C {lab_pin.sym} 1260 660 0 0 {name=l90 lab=code3}
C {lab_pin.sym} 1300 690 0 1 {name=l91 lab=avss}
C {lab_pin.sym} 1300 660 0 1 {name=l92 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 660 0 0 {name=M24 W=4 L=2 nf=1 mult=8 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
T {8 mirror units} 1580 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 630 0 1 {name=l93 lab=source3}
C {lab_pin.sym} 1580 660 0 0 {name=l94 lab=vbn}
C {lab_pin.sym} 1620 690 0 1 {name=l95 lab=avss}
C {lab_pin.sym} 1620 660 0 1 {name=l96 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=M25 W=4 L=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
T {8 cascode units} -20 930 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 850 0 1 {name=l97 lab=drain3}
C {lab_pin.sym} -20 880 0 0 {name=l98 lab=vbcn}
C {lab_pin.sym} 20 910 0 1 {name=l99 lab=source3}
C {lab_pin.sym} 20 880 0 1 {name=l100 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 320 880 0 0 {name=M26 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
T {steers to vtail, about 1 mV drop} 300 930 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 850 0 1 {name=l101 lab=vtail}
C {lab_pin.sym} 300 880 0 0 {name=l102 lab=code3}
C {lab_pin.sym} 340 910 0 1 {name=l103 lab=drain3}
C {lab_pin.sym} 340 880 0 1 {name=l104 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 640 880 0 0 {name=M27 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
T {dumps to avdd so the bias lines see no step} 620 930 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 850 0 1 {name=l105 lab=avdd}
C {lab_pin.sym} 620 880 0 0 {name=l106 lab=code3_b}
C {lab_pin.sym} 660 910 0 1 {name=l107 lab=drain3}
C {lab_pin.sym} 660 880 0 1 {name=l108 lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 960 880 0 0 {name=M28 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
T {bit inverter, logic size} 940 930 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 850 0 1 {name=l109 lab=avdd}
C {lab_pin.sym} 940 880 0 0 {name=l110 lab=code4}
C {lab_pin.sym} 980 910 0 1 {name=l111 lab=code4_b}
C {lab_pin.sym} 980 880 0 1 {name=l112 lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 1280 880 0 0 {name=M29 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0}
T {bit inverter, logic size} 1260 930 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 850 0 1 {name=l113 lab=code4_b}
C {lab_pin.sym} 1260 880 0 0 {name=l114 lab=code4}
C {lab_pin.sym} 1300 910 0 1 {name=l115 lab=avss}
C {lab_pin.sym} 1300 880 0 1 {name=l116 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 880 0 0 {name=M30 W=4 L=2 nf=1 mult=16 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
T {16 mirror units} 1580 930 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 850 0 1 {name=l117 lab=source4}
C {lab_pin.sym} 1580 880 0 0 {name=l118 lab=vbn}
C {lab_pin.sym} 1620 910 0 1 {name=l119 lab=avss}
C {lab_pin.sym} 1620 880 0 1 {name=l120 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=M31 W=4 L=1 nf=1 mult=16 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
T {16 cascode units} -20 1150 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1070 0 1 {name=l121 lab=drain4}
C {lab_pin.sym} -20 1100 0 0 {name=l122 lab=vbcn}
C {lab_pin.sym} 20 1130 0 1 {name=l123 lab=source4}
C {lab_pin.sym} 20 1100 0 1 {name=l124 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 320 1100 0 0 {name=M32 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0}
T {steers to vtail, about 1 mV drop} 300 1150 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 1070 0 1 {name=l125 lab=vtail}
C {lab_pin.sym} 300 1100 0 0 {name=l126 lab=code4}
C {lab_pin.sym} 340 1130 0 1 {name=l127 lab=drain4}
C {lab_pin.sym} 340 1100 0 1 {name=l128 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 640 1100 0 0 {name=M33 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0}
T {dumps to avdd so the bias lines see no step} 620 1150 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 1070 0 1 {name=l129 lab=avdd}
C {lab_pin.sym} 620 1100 0 0 {name=l130 lab=code4_b}
C {lab_pin.sym} 660 1130 0 1 {name=l131 lab=drain4}
C {lab_pin.sym} 660 1100 0 1 {name=l132 lab=avss}
C {capa.sym} -40 1700 0 0 {name=Cwire_vtail m=1 value=150f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -40 1670 0 1 {name=lw_vtail_top lab=vtail}
C {lab_pin.sym} -40 1730 0 1 {name=lw_vtail_bottom lab=avss}
T {vtail line to every tail, estimate} -80 1750 0 0 0.2 0.2 {}
