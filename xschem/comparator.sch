v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=avdd}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=avss}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=vbn}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=vbcn}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=rep_en}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=rep_clamp}
C {ipin.sym} -400 -60 0 0 {name=p7 lab=in_p}
C {ipin.sym} -400 -20 0 0 {name=p8 lab=in_n}
C {opin.sym} -400 20 0 0 {name=p9 lab=rep_out}
C {ipin.sym} -400 60 0 0 {name=p10 lab=bias_short}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=avdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=rep_en}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=rep_en_b}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=avdd}
T {enable inverter, logic size} -20 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=M2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=rep_en_b}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=rep_en}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=avss}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=avss}
T {enable inverter, logic size} 300 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=M3 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=vbn}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=rep_en}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=bias_wait}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=avss}
T {gate tie switch, carries no dc, twice the width since M_BIAS_WAIT is in series} 620 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=M4 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=bias_on}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=rep_en_b}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=avss}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=avss}
T {turns every sink off} 940 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=M_PRE_P W=20 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 lab=pre_n}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=pre_gate_p}
C {lab_pin.sym} 1300 30 0 1 {name=l19 lab=avss}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=avss}
T {a mirror unit of vbn at its gate bias, about 5 uA at every code} 1260 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M_PRE_N W=20 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -30 0 1 {name=l21 lab=pre_p}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=pre_gate_n}
C {lab_pin.sym} 1620 30 0 1 {name=l23 lab=avss}
C {lab_pin.sym} 1620 0 0 1 {name=l24 lab=avss}
T {a mirror unit of vbn at its gate bias, about 5 uA at every code} 1580 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 220 0 0 {name=R_LOAD_P W=1 L=114 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 190 0 1 {name=l25 lab=avdd}
C {lab_pin.sym} 0 250 0 1 {name=l26 lab=pre_p}
C {lab_pin.sym} -20 220 0 0 {name=l27 lab=avss}
T {37 k, gain of about 5} -20 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 220 0 0 {name=R_LOAD_N W=1 L=114 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 190 0 1 {name=l28 lab=avdd}
C {lab_pin.sym} 320 250 0 1 {name=l29 lab=pre_n}
C {lab_pin.sym} 300 220 0 0 {name=l30 lab=avss}
T {37 k, gain of about 5} 300 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 220 0 0 {name=C_COUPLE_P model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 640 190 0 1 {name=l31 lab=gate_p}
C {lab_pin.sym} 640 250 0 1 {name=l32 lab=pre_p}
T {0.2 pF, bottom plate on the preamp side} 620 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 220 0 0 {name=C_COUPLE_N model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 190 0 1 {name=l33 lab=gate_n}
C {lab_pin.sym} 960 250 0 1 {name=l34 lab=pre_n}
T {0.2 pF, bottom plate on the preamp side} 940 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1280 220 0 0 {name=R_BIAS_P W=0.35 L=1100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1280 190 0 1 {name=l35 lab=gate_p}
C {lab_pin.sym} 1280 250 0 1 {name=l36 lab=vbcn}
C {lab_pin.sym} 1260 220 0 0 {name=l37 lab=avss}
T {1.1 M, 0.25 us with the coupling capacitor, so no dc offset ahead of the pair reaches it} 1260 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 220 0 0 {name=R_BIAS_N W=0.35 L=1100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 190 0 1 {name=l38 lab=gate_n}
C {lab_pin.sym} 1600 250 0 1 {name=l39 lab=vbcn}
C {lab_pin.sym} 1580 220 0 0 {name=l40 lab=avss}
T {1.1 M, 0.25 us with the coupling capacitor, so no dc offset ahead of the pair reaches it} 1580 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=M_TAIL W=4 L=2 nf=1 mult=8 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 410 0 1 {name=l41 lab=tail}
C {lab_pin.sym} -20 440 0 0 {name=l42 lab=bias_on}
C {lab_pin.sym} 20 470 0 1 {name=l43 lab=avss}
C {lab_pin.sym} 20 440 0 1 {name=l44 lab=avss}
T {8 units, for speed at the larger mirrors} -20 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 440 0 0 {name=M_PAIR_P W=32 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.0091 nrs=0.0091 sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 410 0 1 {name=l45 lab=drain_p}
C {lab_pin.sym} 300 440 0 0 {name=l46 lab=gate_p}
C {lab_pin.sym} 340 470 0 1 {name=l47 lab=tail}
C {lab_pin.sym} 340 440 0 1 {name=l48 lab=avss}
T {low density, so the tail keeps about 0.17 V at ss_cold} 300 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 440 0 0 {name=M_PAIR_N W=32 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.0091 nrs=0.0091 sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 410 0 1 {name=l49 lab=drain_n}
C {lab_pin.sym} 620 440 0 0 {name=l50 lab=gate_n}
C {lab_pin.sym} 660 470 0 1 {name=l51 lab=tail}
C {lab_pin.sym} 660 440 0 1 {name=l52 lab=avss}
T {low density, so the tail keeps about 0.17 V at ss_cold} 620 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 440 0 0 {name=M_LOAD_P W=8 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 410 0 1 {name=l53 lab=avdd}
C {lab_pin.sym} 940 440 0 0 {name=l54 lab=drain_p}
C {lab_pin.sym} 980 470 0 1 {name=l55 lab=drain_p}
C {lab_pin.sym} 980 440 0 1 {name=l56 lab=avdd}
T {diode loads keep the pair drains still} 940 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 440 0 0 {name=M_LOAD_N W=8 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1300 410 0 1 {name=l57 lab=avdd}
C {lab_pin.sym} 1260 440 0 0 {name=l58 lab=drain_n}
C {lab_pin.sym} 1300 470 0 1 {name=l59 lab=drain_n}
C {lab_pin.sym} 1300 440 0 1 {name=l60 lab=avdd}
T {diode loads keep the pair drains still} 1260 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 440 0 0 {name=M_COPY_P W=8 L=2 nf=1 mult=4 model=pfet_01v8 spiceprefix=X ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 410 0 1 {name=l61 lab=avdd}
C {lab_pin.sym} 1580 440 0 0 {name=l62 lab=drain_p}
C {lab_pin.sym} 1620 470 0 1 {name=l63 lab=sink}
C {lab_pin.sym} 1620 440 0 1 {name=l64 lab=avdd}
T {output stage at four times the pair current, for speed} 1580 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=M_COPY_N W=8 L=2 nf=1 mult=4 model=pfet_01v8 spiceprefix=X ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 630 0 1 {name=l65 lab=avdd}
C {lab_pin.sym} -20 660 0 0 {name=l66 lab=drain_n}
C {lab_pin.sym} 20 690 0 1 {name=l67 lab=stage2}
C {lab_pin.sym} 20 660 0 1 {name=l68 lab=avdd}
T {output stage at four times the pair current, for speed} -20 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 660 0 0 {name=M_SINK W=4 L=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 630 0 1 {name=l69 lab=sink}
C {lab_pin.sym} 300 660 0 0 {name=l70 lab=sink}
C {lab_pin.sym} 340 690 0 1 {name=l71 lab=avss}
C {lab_pin.sym} 340 660 0 1 {name=l72 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 640 660 0 0 {name=M_SINK_OUT W=4 L=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 630 0 1 {name=l73 lab=stage2}
C {lab_pin.sym} 620 660 0 0 {name=l74 lab=sink}
C {lab_pin.sym} 660 690 0 1 {name=l75 lab=avss}
C {lab_pin.sym} 660 660 0 1 {name=l76 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 960 660 0 0 {name=M_HYS W=0.42 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 630 0 1 {name=l77 lab=hysteresis}
C {lab_pin.sym} 940 660 0 0 {name=l78 lab=bias_on}
C {lab_pin.sym} 980 690 0 1 {name=l79 lab=avss}
C {lab_pin.sym} 980 660 0 1 {name=l80 lab=avss}
T {about 0.1 uA, steered to hold the present state, about 3 mV at the input} 940 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 660 0 0 {name=M_HYS_P W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1300 630 0 1 {name=l81 lab=drain_p}
C {lab_pin.sym} 1260 660 0 0 {name=l82 lab=rep_out}
C {lab_pin.sym} 1300 690 0 1 {name=l83 lab=hysteresis}
C {lab_pin.sym} 1300 660 0 1 {name=l84 lab=avss}
T {steers the hysteresis current, logic size} 1260 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 660 0 0 {name=M_HYS_N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 630 0 1 {name=l85 lab=drain_n}
C {lab_pin.sym} 1580 660 0 0 {name=l86 lab=stage2}
C {lab_pin.sym} 1620 690 0 1 {name=l87 lab=hysteresis}
C {lab_pin.sym} 1620 660 0 1 {name=l88 lab=avss}
T {steers the hysteresis current, logic size} 1580 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=M_OFF W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 850 0 1 {name=l89 lab=avdd}
C {lab_pin.sym} -20 880 0 0 {name=l90 lab=rep_en}
C {lab_pin.sym} 20 910 0 1 {name=l91 lab=stage2}
C {lab_pin.sym} 20 880 0 1 {name=l92 lab=avdd}
T {holds rep_out low while off} -20 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 880 0 0 {name=M_CLAMP_INV_P W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 850 0 1 {name=l93 lab=avdd}
C {lab_pin.sym} 300 880 0 0 {name=l94 lab=rep_clamp}
C {lab_pin.sym} 340 910 0 1 {name=l95 lab=clamp_b}
C {lab_pin.sym} 340 880 0 1 {name=l96 lab=avdd}
T {clamp inverter, logic size} 300 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 880 0 0 {name=M_CLAMP_INV_N W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 850 0 1 {name=l97 lab=clamp_b}
C {lab_pin.sym} 620 880 0 0 {name=l98 lab=rep_clamp}
C {lab_pin.sym} 660 910 0 1 {name=l99 lab=avss}
C {lab_pin.sym} 660 880 0 1 {name=l100 lab=avss}
T {clamp inverter, logic size} 620 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 880 0 0 {name=M_HOLD W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 850 0 1 {name=l101 lab=avdd}
C {lab_pin.sym} 940 880 0 0 {name=l102 lab=clamp_b}
C {lab_pin.sym} 980 910 0 1 {name=l103 lab=stage2}
C {lab_pin.sym} 980 880 0 1 {name=l104 lab=avdd}
T {holds rep_out low while clamped, so the first rising edge follows the release} 940 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 880 0 0 {name=M_INV_P W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1300 850 0 1 {name=l105 lab=avdd}
C {lab_pin.sym} 1260 880 0 0 {name=l106 lab=stage2}
C {lab_pin.sym} 1300 910 0 1 {name=l107 lab=rep_out}
C {lab_pin.sym} 1300 880 0 1 {name=l108 lab=avdd}
T {output inverter, 20 fF load} 1260 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 880 0 0 {name=M_INV_N W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 850 0 1 {name=l109 lab=rep_out}
C {lab_pin.sym} 1580 880 0 0 {name=l110 lab=stage2}
C {lab_pin.sym} 1620 910 0 1 {name=l111 lab=avss}
C {lab_pin.sym} 1620 880 0 1 {name=l112 lab=avss}
T {output inverter, 20 fF load} 1580 930 0 0 0.2 0.2 {}
C {capa.sym} 0 1100 0 0 {name=Cwire_pre_p m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1070 0 1 {name=l113 lab=pre_p}
C {lab_pin.sym} 0 1130 0 1 {name=l114 lab=avss}
T {route to the coupling capacitor} -20 1150 0 0 0.2 0.2 {}
C {capa.sym} 320 1100 0 0 {name=Cwire_pre_n m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 320 1070 0 1 {name=l115 lab=pre_n}
C {lab_pin.sym} 320 1130 0 1 {name=l116 lab=avss}
T {route to the coupling capacitor} 300 1150 0 0 0.2 0.2 {}
C {capa.sym} 640 1100 0 0 {name=Cwire_gate_p m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 640 1070 0 1 {name=l117 lab=gate_p}
C {lab_pin.sym} 640 1130 0 1 {name=l118 lab=avss}
T {short route to the pair} 620 1150 0 0 0.2 0.2 {}
C {capa.sym} 960 1100 0 0 {name=Cwire_gate_n m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 960 1070 0 1 {name=l119 lab=gate_n}
C {lab_pin.sym} 960 1130 0 1 {name=l120 lab=avss}
T {short route to the pair} 940 1150 0 0 0.2 0.2 {}
C {capa.sym} 1280 1100 0 0 {name=Cwire_stage2 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1280 1070 0 1 {name=l121 lab=stage2}
C {lab_pin.sym} 1280 1130 0 1 {name=l122 lab=avss}
T {short route to the inverter} 1260 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1320 0 0 {name=C_IN_P model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1290 0 1 {name=l400 lab=pre_gate_p}
C {lab_pin.sym} 0 1350 0 1 {name=l401 lab=in_p}
T {0.5 pF, bottom plate on the replica side, so the pin load holds at every code} -20 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1320 0 0 {name=M_ZERO_P W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 1290 0 1 {name=l402 lab=pre_gate_p}
C {lab_pin.sym} 300 1320 0 0 {name=l403 lab=rep_clamp}
C {lab_pin.sym} 340 1350 0 1 {name=l404 lab=bias_on}
C {lab_pin.sym} 340 1320 0 1 {name=l405 lab=avss}
T {sets the gate to bias_on while clamped, when the damped replica sits at its own offset} 300 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1320 0 0 {name=M_GATE_OFF_P W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 1290 0 1 {name=l406 lab=pre_gate_p}
C {lab_pin.sym} 620 1320 0 0 {name=l407 lab=rep_en_b}
C {lab_pin.sym} 660 1350 0 1 {name=l408 lab=avss}
C {lab_pin.sym} 660 1320 0 1 {name=l409 lab=avss}
T {holds the preamp off while disabled} 620 1370 0 0 0.2 0.2 {}
C {capa.sym} 160 1540 0 0 {name=Cwire_pre_gate_p m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 160 1510 0 1 {name=l410 lab=pre_gate_p}
C {lab_pin.sym} 160 1570 0 1 {name=l411 lab=avss}
T {short route to the preamp} 140 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 1320 0 0 {name=C_IN_N model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 1290 0 1 {name=l420 lab=pre_gate_n}
C {lab_pin.sym} 960 1350 0 1 {name=l421 lab=in_n}
T {0.5 pF, bottom plate on the replica side, so the pin load holds at every code} 940 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1320 0 0 {name=M_ZERO_N W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1300 1290 0 1 {name=l422 lab=pre_gate_n}
C {lab_pin.sym} 1260 1320 0 0 {name=l423 lab=rep_clamp}
C {lab_pin.sym} 1300 1350 0 1 {name=l424 lab=bias_on}
C {lab_pin.sym} 1300 1320 0 1 {name=l425 lab=avss}
T {sets the gate to bias_on while clamped, when the damped replica sits at its own offset} 1260 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1320 0 0 {name=M_GATE_OFF_N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 1290 0 1 {name=l426 lab=pre_gate_n}
C {lab_pin.sym} 1580 1320 0 0 {name=l427 lab=rep_en_b}
C {lab_pin.sym} 1620 1350 0 1 {name=l428 lab=avss}
C {lab_pin.sym} 1620 1320 0 1 {name=l429 lab=avss}
T {holds the preamp off while disabled} 1580 1370 0 0 0.2 0.2 {}
C {capa.sym} 1120 1540 0 0 {name=Cwire_pre_gate_n m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1120 1510 0 1 {name=l430 lab=pre_gate_n}
C {lab_pin.sym} 1120 1570 0 1 {name=l431 lab=avss}
T {short route to the preamp} 1100 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1760 0 0 {name=M_SHORT_INV_P W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1730 0 1 {name=l440 lab=avdd}
C {lab_pin.sym} -20 1760 0 0 {name=l441 lab=bias_short}
C {lab_pin.sym} 20 1790 0 1 {name=l442 lab=bias_short_b}
C {lab_pin.sym} 20 1760 0 1 {name=l443 lab=avdd}
T {bias_short inverter, logic size} -20 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1760 0 0 {name=M_SHORT_INV_N W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 1730 0 1 {name=l444 lab=bias_short_b}
C {lab_pin.sym} 300 1760 0 0 {name=l445 lab=bias_short}
C {lab_pin.sym} 340 1790 0 1 {name=l446 lab=avss}
C {lab_pin.sym} 340 1760 0 1 {name=l447 lab=avss}
T {bias_short inverter, logic size} 300 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1760 0 0 {name=M_BIAS_WAIT W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 1730 0 1 {name=l448 lab=bias_wait}
C {lab_pin.sym} 620 1760 0 0 {name=l449 lab=bias_short_b}
C {lab_pin.sym} 660 1790 0 1 {name=l450 lab=bias_on}
C {lab_pin.sym} 660 1760 0 1 {name=l451 lab=avss}
T {in series with M3, so the gates join vbn only once bias_short falls and the fast vgate copy is off, the pair at the old switch's resistance} 620 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1760 0 0 {name=M_PRECHARGE_EN W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 1730 0 1 {name=l452 lab=avdd}
C {lab_pin.sym} 940 1760 0 0 {name=l453 lab=rep_en_b}
C {lab_pin.sym} 980 1790 0 1 {name=l454 lab=precharge_en}
C {lab_pin.sym} 980 1760 0 1 {name=l455 lab=avdd}
T {precharge on while rep_en and bias_short are both high} 940 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1760 0 0 {name=M_PRECHARGE_WAIT W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1300 1730 0 1 {name=l456 lab=precharge_en}
C {lab_pin.sym} 1260 1760 0 0 {name=l457 lab=bias_short_b}
C {lab_pin.sym} 1300 1790 0 1 {name=l458 lab=precharge_top}
C {lab_pin.sym} 1300 1760 0 1 {name=l459 lab=avdd}
T {precharge on while rep_en and bias_short are both high} 1260 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 1760 0 0 {name=R_PRECHARGE W=0.35 L=323 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1730 0 1 {name=l460 lab=precharge_top}
C {lab_pin.sym} 1600 1790 0 1 {name=l461 lab=precharge}
C {lab_pin.sym} 1580 1760 0 0 {name=l462 lab=avss}
T {300 k, about 1 uA a diode unit at 1.8 V} 1580 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1980 0 0 {name=M_PRECHARGE W=4 L=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1950 0 1 {name=l463 lab=precharge}
C {lab_pin.sym} -20 1980 0 0 {name=l464 lab=precharge}
C {lab_pin.sym} 20 2010 0 1 {name=l465 lab=avss}
C {lab_pin.sym} 20 1980 0 1 {name=l466 lab=avss}
T {four units of the vbn diode at about their current, so bias_on waits within some 15 mV of vbn} -20 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1980 0 0 {name=M_PRECHARGE_TIE W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 1950 0 1 {name=l467 lab=precharge}
C {lab_pin.sym} 300 1980 0 0 {name=l468 lab=bias_short}
C {lab_pin.sym} 340 2010 0 1 {name=l469 lab=bias_on}
C {lab_pin.sym} 340 1980 0 1 {name=l470 lab=avss}
T {holds bias_on at the diode until bias_short falls, so joining vbn draws little charge from it} 300 2030 0 0 0.2 0.2 {}
