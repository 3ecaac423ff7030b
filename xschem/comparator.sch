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
C {ipin.sym} -300 160 0 0 {name=p5 lab=rep_en}
C {ipin.sym} -300 200 0 0 {name=p6 lab=in_p}
C {ipin.sym} -300 240 0 0 {name=p7 lab=in_n}
C {opin.sym} -300 280 0 0 {name=p8 lab=rep_out}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
T {enable inverter, logic size} -20 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=avdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=rep_en}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=rep_en_b}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=M2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0}
T {enable inverter, logic size} 300 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=rep_en_b}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=rep_en}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=avss}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=M3 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
T {gate tie switch, carries no dc} 620 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=vbn}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=rep_en}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=bias_on}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=M4 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
T {turns every sink off} 940 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=bias_on}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=rep_en_b}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=avss}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=M5 W=4 L=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
T {4 units, works down to about 0.1 V} 1260 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=bias_on}
C {lab_pin.sym} 1300 30 0 1 {name=l19 lab=avss}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M6 W=10 L=0.5 nf=1 mult=30 model=nfet_01v8 spiceprefix=X ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0}
T {very low density so the tail keeps 0.1 V at 0.62 V input, 150 um2 for offset} 1580 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -30 0 1 {name=l21 lab=drain_p}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=in_p}
C {lab_pin.sym} 1620 30 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 1620 0 0 1 {name=l24 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=M7 W=10 L=0.5 nf=1 mult=30 model=nfet_01v8 spiceprefix=X ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0}
T {very low density so the tail keeps 0.1 V at 0.62 V input, 150 um2 for offset} -20 270 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 190 0 1 {name=l25 lab=drain_n}
C {lab_pin.sym} -20 220 0 0 {name=l26 lab=in_n}
C {lab_pin.sym} 20 250 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 20 220 0 1 {name=l28 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 320 220 0 0 {name=M8 W=10 L=0.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0}
T {cascode hides the pair drains, low density for pair vds} 300 270 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 190 0 1 {name=l29 lab=out_a}
C {lab_pin.sym} 300 220 0 0 {name=l30 lab=vbcn}
C {lab_pin.sym} 340 250 0 1 {name=l31 lab=drain_p}
C {lab_pin.sym} 340 220 0 1 {name=l32 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 640 220 0 0 {name=M9 W=10 L=0.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0}
T {cascode hides the pair drains, low density for pair vds} 620 270 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 190 0 1 {name=l33 lab=out_b}
C {lab_pin.sym} 620 220 0 0 {name=l34 lab=vbcn}
C {lab_pin.sym} 660 250 0 1 {name=l35 lab=drain_n}
C {lab_pin.sym} 660 220 0 1 {name=l36 lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 960 220 0 0 {name=M10 W=2 L=4 nf=1 mult=6 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
T {3 uA source, gm/I well below the pair} 940 270 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 190 0 1 {name=l37 lab=avdd}
C {lab_pin.sym} 940 220 0 0 {name=l38 lab=pbias}
C {lab_pin.sym} 980 250 0 1 {name=l39 lab=out_a}
C {lab_pin.sym} 980 220 0 1 {name=l40 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 1280 220 0 0 {name=M11 W=2 L=4 nf=1 mult=6 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
T {3 uA source, gm/I well below the pair} 1260 270 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 190 0 1 {name=l41 lab=avdd}
C {lab_pin.sym} 1260 220 0 0 {name=l42 lab=pbias}
C {lab_pin.sym} 1300 250 0 1 {name=l43 lab=out_b}
C {lab_pin.sym} 1300 220 0 1 {name=l44 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 220 0 0 {name=M12 W=2 L=4 nf=1 mult=2 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
T {source reference at 1 uA} 1580 270 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 190 0 1 {name=l45 lab=avdd}
C {lab_pin.sym} 1580 220 0 0 {name=l46 lab=pbias}
C {lab_pin.sym} 1620 250 0 1 {name=l47 lab=pbias}
C {lab_pin.sym} 1620 220 0 1 {name=l48 lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=M13 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
T {one unit} -20 490 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 410 0 1 {name=l49 lab=pbias}
C {lab_pin.sym} -20 440 0 0 {name=l50 lab=bias_on}
C {lab_pin.sym} 20 470 0 1 {name=l51 lab=avss}
C {lab_pin.sym} 20 440 0 1 {name=l52 lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 320 440 0 0 {name=M14 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
T {holds the sources off} 300 490 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 410 0 1 {name=l53 lab=avdd}
C {lab_pin.sym} 300 440 0 0 {name=l54 lab=rep_en}
C {lab_pin.sym} 340 470 0 1 {name=l55 lab=pbias}
C {lab_pin.sym} 340 440 0 1 {name=l56 lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 640 440 0 0 {name=M15 W=1 L=0.5 nf=1 mult=6 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
T {diode load, gain of about 2} 620 490 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 410 0 1 {name=l57 lab=out_a}
C {lab_pin.sym} 620 440 0 0 {name=l58 lab=out_a}
C {lab_pin.sym} 660 470 0 1 {name=l59 lab=avss}
C {lab_pin.sym} 660 440 0 1 {name=l60 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 960 440 0 0 {name=M17 W=1 L=0.5 nf=1 mult=6 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
T {diode load, gain of about 2} 940 490 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 410 0 1 {name=l61 lab=out_b}
C {lab_pin.sym} 940 440 0 0 {name=l62 lab=out_b}
C {lab_pin.sym} 980 470 0 1 {name=l63 lab=avss}
C {lab_pin.sym} 980 440 0 1 {name=l64 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 1280 440 0 0 {name=M19 W=4 L=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
T {second stage, small to keep the preamp fast} 1260 490 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 410 0 1 {name=l65 lab=mirror}
C {lab_pin.sym} 1260 440 0 0 {name=l66 lab=out_a}
C {lab_pin.sym} 1300 470 0 1 {name=l67 lab=avss}
C {lab_pin.sym} 1300 440 0 1 {name=l68 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 440 0 0 {name=M20 W=4 L=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
T {second stage, small to keep the preamp fast} 1580 490 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 410 0 1 {name=l69 lab=stage2}
C {lab_pin.sym} 1580 440 0 0 {name=l70 lab=out_b}
C {lab_pin.sym} 1620 470 0 1 {name=l71 lab=avss}
C {lab_pin.sym} 1620 440 0 1 {name=l72 lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=M21 W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
T {short mirror for speed} -20 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 630 0 1 {name=l73 lab=avdd}
C {lab_pin.sym} -20 660 0 0 {name=l74 lab=mirror}
C {lab_pin.sym} 20 690 0 1 {name=l75 lab=mirror}
C {lab_pin.sym} 20 660 0 1 {name=l76 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 320 660 0 0 {name=M22 W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
T {short mirror for speed} 300 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 630 0 1 {name=l77 lab=avdd}
C {lab_pin.sym} 300 660 0 0 {name=l78 lab=mirror}
C {lab_pin.sym} 340 690 0 1 {name=l79 lab=stage2}
C {lab_pin.sym} 340 660 0 1 {name=l80 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 640 660 0 0 {name=M23 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
T {holds rep_out low while off} 620 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 630 0 1 {name=l81 lab=avdd}
C {lab_pin.sym} 620 660 0 0 {name=l82 lab=rep_en}
C {lab_pin.sym} 660 690 0 1 {name=l83 lab=stage2}
C {lab_pin.sym} 660 660 0 1 {name=l84 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 960 660 0 0 {name=M24 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
T {output inverter, 20 fF load} 940 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 630 0 1 {name=l85 lab=avdd}
C {lab_pin.sym} 940 660 0 0 {name=l86 lab=stage2}
C {lab_pin.sym} 980 690 0 1 {name=l87 lab=rep_out}
C {lab_pin.sym} 980 660 0 1 {name=l88 lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 1280 660 0 0 {name=M25 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0}
T {output inverter, 20 fF load} 1260 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 630 0 1 {name=l89 lab=rep_out}
C {lab_pin.sym} 1260 660 0 0 {name=l90 lab=stage2}
C {lab_pin.sym} 1300 690 0 1 {name=l91 lab=avss}
C {lab_pin.sym} 1300 660 0 1 {name=l92 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 660 0 0 {name=M16 W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
T {about 80 nA, gives 3 mV of hysteresis} 1580 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 630 0 1 {name=l93 lab=hysteresis}
C {lab_pin.sym} 1580 660 0 0 {name=l94 lab=bias_on}
C {lab_pin.sym} 1620 690 0 1 {name=l95 lab=avss}
C {lab_pin.sym} 1620 660 0 1 {name=l96 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=M18 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
T {steers the hysteresis current, logic size} -20 930 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 850 0 1 {name=l97 lab=out_a}
C {lab_pin.sym} -20 880 0 0 {name=l98 lab=rep_out}
C {lab_pin.sym} 20 910 0 1 {name=l99 lab=hysteresis}
C {lab_pin.sym} 20 880 0 1 {name=l100 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 320 880 0 0 {name=M26 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
T {steers the hysteresis current, logic size} 300 930 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 850 0 1 {name=l101 lab=out_b}
C {lab_pin.sym} 300 880 0 0 {name=l102 lab=stage2}
C {lab_pin.sym} 340 910 0 1 {name=l103 lab=hysteresis}
C {lab_pin.sym} 340 880 0 1 {name=l104 lab=avss}
C {capa.sym} 640 880 0 0 {name=Cwire_stage2 m=1 value=3f footprint=1206 device="ceramic capacitor"}
T {short route to the inverter} 620 930 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 850 0 1 {name=l105 lab=stage2}
C {lab_pin.sym} 640 910 0 1 {name=l106 lab=avss}
