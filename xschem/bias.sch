v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=avdd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=avss}
C {ipin.sym} -300 80 0 0 {name=p3 lab=iref}
C {ipin.sym} -300 120 0 0 {name=p4 lab=en}
C {opin.sym} -300 160 0 0 {name=p5 lab=vbn}
C {opin.sym} -300 200 0 0 {name=p6 lab=vbcn}
C {opin.sym} -300 240 0 0 {name=p7 lab=vgate}
C {ipin.sym} -300 280 0 0 {name=p8 lab=bias_short}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
T {enable inverter, logic size} -20 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=avdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=en_b}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=M2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0}
T {enable inverter, logic size} 300 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=en_b}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=avss}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=M3 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
T {gate tie switch, carries no dc} 620 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=iref}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=en}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=vbn}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=M4 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
T {takes iref while off} 940 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=iref}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=en_b}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=avss}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=M5 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
T {clamps vbn off} 1260 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 lab=vbn}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=en_b}
C {lab_pin.sym} 1300 30 0 1 {name=l19 lab=avss}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M6 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
T {clamps vbcn off} 1580 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -30 0 1 {name=l21 lab=vbcn}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=en_b}
C {lab_pin.sym} 1620 30 0 1 {name=l23 lab=avss}
C {lab_pin.sym} 1620 0 0 1 {name=l24 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=M7 W=4 L=1 nf=1 mult=10 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
T {10 cascode units for 10 uA} -20 270 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 190 0 1 {name=l25 lab=iref}
C {lab_pin.sym} -20 220 0 0 {name=l26 lab=vbcn}
C {lab_pin.sym} 20 250 0 1 {name=l27 lab=ref}
C {lab_pin.sym} 20 220 0 1 {name=l28 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 320 220 0 0 {name=M8 W=4 L=2 nf=1 mult=10 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
T {10 mirror units for 10 uA} 300 270 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 190 0 1 {name=l29 lab=ref}
C {lab_pin.sym} 300 220 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} 340 250 0 1 {name=l31 lab=avss}
C {lab_pin.sym} 340 220 0 1 {name=l32 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 640 220 0 0 {name=M9 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
T {one unit, no cascode so it starts} 620 270 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 190 0 1 {name=l33 lab=pbias}
C {lab_pin.sym} 620 220 0 0 {name=l34 lab=vbn}
C {lab_pin.sym} 660 250 0 1 {name=l35 lab=avss}
C {lab_pin.sym} 660 220 0 1 {name=l36 lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 960 220 0 0 {name=M10 W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
T {pmos diode, 1 uA} 940 270 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 190 0 1 {name=l37 lab=avdd}
C {lab_pin.sym} 940 220 0 0 {name=l38 lab=pbias}
C {lab_pin.sym} 980 250 0 1 {name=l39 lab=pbias}
C {lab_pin.sym} 980 220 0 1 {name=l40 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 1280 220 0 0 {name=M11 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
T {holds the pmos mirror off} 1260 270 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 190 0 1 {name=l41 lab=avdd}
C {lab_pin.sym} 1260 220 0 0 {name=l42 lab=en}
C {lab_pin.sym} 1300 250 0 1 {name=l43 lab=pbias}
C {lab_pin.sym} 1300 220 0 1 {name=l44 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 220 0 0 {name=M12 W=2 L=4 nf=1 mult=12 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
T {12 uA into the cascode diode, so the comparator bias network barely pulls vbcn at the first release} 1580 270 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 190 0 1 {name=l45 lab=avdd}
C {lab_pin.sym} 1580 220 0 0 {name=l46 lab=pbias}
C {lab_pin.sym} 1620 250 0 1 {name=l47 lab=vbcn}
C {lab_pin.sym} 1620 220 0 1 {name=l48 lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=M13 W=2.8 L=4 nf=1 mult=3 model=nfet_01v8 spiceprefix=X ad=0.812 as=0.812 pd=6.18 ps=6.18 nrd=0.1036 nrs=0.1036 sa=0 sb=0 sd=0}
T {3 units of 4 uA each, so vbcn keeps its voltage and about 0.15 V stays on the mirror} -20 490 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 410 0 1 {name=l49 lab=vbcn}
C {lab_pin.sym} -20 440 0 0 {name=l50 lab=vbcn}
C {lab_pin.sym} 20 470 0 1 {name=l51 lab=avss}
C {lab_pin.sym} 20 440 0 1 {name=l52 lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 320 440 0 0 {name=M14 W=2 L=4 nf=1 mult=5 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
T {5 uA for vgate} 300 490 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 410 0 1 {name=l53 lab=avdd}
C {lab_pin.sym} 300 440 0 0 {name=l54 lab=pbias}
C {lab_pin.sym} 340 470 0 1 {name=l55 lab=vgate}
C {lab_pin.sym} 340 440 0 1 {name=l56 lab=avdd}
C {sky130_fd_pr/res_high_po.sym} 640 440 0 0 {name=R1 W=1 L=143 model=res_high_po spiceprefix=X mult=1}
T {50 k, 0.25 V at 5 uA, settles in about 2 us} 620 490 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 410 0 1 {name=l57 lab=vgate}
C {lab_pin.sym} 640 470 0 1 {name=l58 lab=avss}
C {lab_pin.sym} 620 440 0 0 {name=l59 lab=avss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 440 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
T {10.8 pF, 7 k at 2 MHz} 940 490 0 0 0.2 0.2 {}
C {lab_pin.sym} 960 410 0 1 {name=l60 lab=vgate}
C {lab_pin.sym} 960 470 0 1 {name=l61 lab=avss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 440 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
T {0.8 pF against switching kicks} 1260 490 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 410 0 1 {name=l62 lab=vbn}
C {lab_pin.sym} 1280 470 0 1 {name=l63 lab=avss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 440 0 0 {name=C3 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
T {0.8 pF against switching kicks} 1580 490 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 410 0 1 {name=l64 lab=vbcn}
C {lab_pin.sym} 1600 470 0 1 {name=l65 lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=M15 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
T {bias_short inverter, logic size} -20 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 630 0 1 {name=l66 lab=avdd}
C {lab_pin.sym} -20 660 0 0 {name=l67 lab=bias_short}
C {lab_pin.sym} 20 690 0 1 {name=l68 lab=bias_short_b}
C {lab_pin.sym} 20 660 0 1 {name=l69 lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 320 660 0 0 {name=M16 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0}
T {bias_short inverter, logic size} 300 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 630 0 1 {name=l70 lab=bias_short_b}
C {lab_pin.sym} 300 660 0 0 {name=l71 lab=bias_short}
C {lab_pin.sym} 340 690 0 1 {name=l72 lab=avss}
C {lab_pin.sym} 340 660 0 1 {name=l73 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 640 660 0 0 {name=M17 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
T {connects the fast copy to vbn, carries no dc} 620 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 630 0 1 {name=l74 lab=vbn}
C {lab_pin.sym} 620 660 0 0 {name=l75 lab=bias_short}
C {lab_pin.sym} 660 690 0 1 {name=l76 lab=fast_vbn}
C {lab_pin.sym} 660 660 0 1 {name=l77 lab=avss}
C {sky130_fd_pr/res_high_po.sym} 960 660 0 0 {name=R2 W=1 L=143 model=res_high_po spiceprefix=X mult=1}
T {one R1 segment, about 0.2 us with the M18 gates, so the copy sees little of the start-up overshoot of vbn} 940 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 960 630 0 1 {name=l78 lab=fast_vbn}
C {lab_pin.sym} 960 690 0 1 {name=l79 lab=fast_gate}
C {lab_pin.sym} 940 660 0 0 {name=l80 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 1280 660 0 0 {name=M18 W=4 L=2 nf=1 mult=60 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
T {60 copies of the M9 unit} 1260 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 630 0 1 {name=l81 lab=fast_pbias}
C {lab_pin.sym} 1260 660 0 0 {name=l82 lab=fast_gate}
C {lab_pin.sym} 1300 690 0 1 {name=l83 lab=avss}
C {lab_pin.sym} 1300 660 0 1 {name=l84 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 660 0 0 {name=M19 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
T {holds the copy off} 1580 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 630 0 1 {name=l85 lab=fast_gate}
C {lab_pin.sym} 1580 660 0 0 {name=l86 lab=bias_short_b}
C {lab_pin.sym} 1620 690 0 1 {name=l87 lab=avss}
C {lab_pin.sym} 1620 660 0 1 {name=l88 lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=M20 W=2 L=4 nf=1 mult=60 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
T {60 copies of the M10 diode} -20 930 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 850 0 1 {name=l89 lab=avdd}
C {lab_pin.sym} -20 880 0 0 {name=l90 lab=fast_pbias}
C {lab_pin.sym} 20 910 0 1 {name=l91 lab=fast_pbias}
C {lab_pin.sym} 20 880 0 1 {name=l92 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 320 880 0 0 {name=M21 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
T {holds the copy off, as M11} 300 930 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 850 0 1 {name=l93 lab=avdd}
C {lab_pin.sym} 300 880 0 0 {name=l94 lab=bias_short}
C {lab_pin.sym} 340 910 0 1 {name=l95 lab=fast_pbias}
C {lab_pin.sym} 340 880 0 1 {name=l96 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 640 880 0 0 {name=M22 W=2 L=4 nf=1 mult=300 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
T {300 copies of the M14 unit, 300 uA} 620 930 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 850 0 1 {name=l97 lab=avdd}
C {lab_pin.sym} 620 880 0 0 {name=l98 lab=fast_pbias}
C {lab_pin.sym} 660 910 0 1 {name=l99 lab=fast_out}
C {lab_pin.sym} 660 880 0 1 {name=l100 lab=avdd}
C {sky130_fd_pr/res_high_po.sym} 960 880 0 0 {name=R3 W=1 L=143 model=res_high_po spiceprefix=X mult=60}
T {60 R1 segments in parallel, the same voltage as R1 at 60 times the current} 940 930 0 0 0.2 0.2 {}
C {lab_pin.sym} 960 850 0 1 {name=l101 lab=fast_out}
C {lab_pin.sym} 960 910 0 1 {name=l102 lab=avss}
C {lab_pin.sym} 940 880 0 0 {name=l103 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 1280 880 0 0 {name=M23 W=20 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0}
T {joins the copy to vgate, 0.2 k against the 0.8 k of R3} 1260 930 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 850 0 1 {name=l104 lab=fast_out}
C {lab_pin.sym} 1260 880 0 0 {name=l105 lab=bias_short}
C {lab_pin.sym} 1300 910 0 1 {name=l106 lab=vgate}
C {lab_pin.sym} 1300 880 0 1 {name=l107 lab=avss}
C {capa.sym} -40 1700 0 0 {name=Cwire_vbn m=1 value=60f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -40 1670 0 1 {name=lw_vbn_top lab=vbn}
C {lab_pin.sym} -40 1730 0 1 {name=lw_vbn_bottom lab=avss}
T {bias line, estimate} -80 1750 0 0 0.2 0.2 {}
C {capa.sym} 280 1700 0 0 {name=Cwire_vbcn m=1 value=60f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 280 1670 0 1 {name=lw_vbcn_top lab=vbcn}
C {lab_pin.sym} 280 1730 0 1 {name=lw_vbcn_bottom lab=avss}
T {bias line, estimate} 240 1750 0 0 0.2 0.2 {}
C {capa.sym} 600 1700 0 0 {name=Cwire_vgate m=1 value=100f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 1670 0 1 {name=lw_vgate_top lab=vgate}
C {lab_pin.sym} 600 1730 0 1 {name=lw_vgate_bottom lab=avss}
T {bias line, estimate} 560 1750 0 0 0.2 0.2 {}
