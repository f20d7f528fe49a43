v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p_inp lab=inp}
C {ipin.sym} -600 -370 0 0 {name=p_inn lab=inn}
C {opin.sym} -450 -340 0 0 {name=p_outp lab=outp}
C {opin.sym} -450 -310 0 0 {name=p_outn lab=outn}
C {ipin.sym} -600 -280 0 0 {name=p_vcmo lab=vcmo}
C {ipin.sym} -600 -250 0 0 {name=p_vcas lab=vcas}
C {iopin.sym} -450 -220 0 0 {name=p_ibias lab=ibias}
C {ipin.sym} -600 -190 0 0 {name=p_p1 lab=p1}
C {ipin.sym} -600 -160 0 0 {name=p_p1b lab=p1b}
C {ipin.sym} -600 -130 0 0 {name=p_p2 lab=p2}
C {ipin.sym} -600 -100 0 0 {name=p_p2b lab=p2b}
C {ipin.sym} -600 -70 0 0 {name=p_pd lab=pd}
C {ipin.sym} -600 -40 0 0 {name=p_pdb lab=pdb}
C {iopin.sym} -450 -10 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -450 20 0 0 {name=p_vss lab=vss}
T {reference diode and tail} -100 -90 0 0 0.3 0.3 {}
T {L=1 for mirror accuracy, 8 wide for tail headroom} -60 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MB L=1.0 W=8.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {4 x 10 uA tail} 160 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 0 0 0 {name=MT L=1.0 W=8.0 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 240 -30 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 0 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 240 30 0 1 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 240 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {input pair and cascodes} -100 110 0 0 0.3 0.3 {}
T {wide: saturated at 0.25 V, fast_hot} -60 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=M1 L=1.0 W=40.0 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 200 0 0 {name=l10 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 230 0 1 {name=l11 sig_type=std_logic lab=c1}
C {lab_pin.sym} 20 200 0 1 {name=l12 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 200 0 0 {name=M2 L=1.0 W=40.0 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 240 170 0 1 {name=l13 sig_type=std_logic lab=tail}
C {lab_pin.sym} 200 200 0 0 {name=l14 sig_type=std_logic lab=inn}
C {lab_pin.sym} 240 230 0 1 {name=l15 sig_type=std_logic lab=c2}
C {lab_pin.sym} 240 200 0 1 {name=l16 sig_type=std_logic lab=tail}
T {same density as the pair} 380 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 200 0 0 {name=MC1 L=1.0 W=40.0 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 170 0 1 {name=l17 sig_type=std_logic lab=c1}
C {lab_pin.sym} 420 200 0 0 {name=l18 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 460 230 0 1 {name=l19 sig_type=std_logic lab=x1}
C {lab_pin.sym} 460 200 0 1 {name=l20 sig_type=std_logic lab=c1}
T {so the pair gets vcmi - vcas} 600 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 200 0 0 {name=MC2 L=1.0 W=40.0 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 170 0 1 {name=l21 sig_type=std_logic lab=c2}
C {lab_pin.sym} 640 200 0 0 {name=l22 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 680 230 0 1 {name=l23 sig_type=std_logic lab=x2}
C {lab_pin.sym} 680 200 0 1 {name=l24 sig_type=std_logic lab=c2}
T {first-stage loads, common mode by averaging} -100 310 0 0 0.3 0.3 {}
T {lvt keeps x low for the cascode} -60 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=ML1 L=2.0 W=16.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l25 sig_type=std_logic lab=x1}
C {lab_pin.sym} -20 400 0 0 {name=l26 sig_type=std_logic lab=cm1}
C {lab_pin.sym} 20 430 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 400 0 0 {name=ML2 L=2.0 W=16.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 240 370 0 1 {name=l29 sig_type=std_logic lab=x2}
C {lab_pin.sym} 200 400 0 0 {name=l30 sig_type=std_logic lab=cm1}
C {lab_pin.sym} 240 430 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 400 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 440 400 0 0 {name=RA1 W=0.35 L=1200.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 440 370 0 1 {name=l33 sig_type=std_logic lab=x1}
C {lab_pin.sym} 440 430 0 1 {name=l34 sig_type=std_logic lab=cm1}
C {lab_pin.sym} 420 400 0 0 {name=l35 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 660 400 0 0 {name=RA2 W=0.35 L=1200.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 660 370 0 1 {name=l36 sig_type=std_logic lab=x2}
C {lab_pin.sym} 660 430 0 1 {name=l37 sig_type=std_logic lab=cm1}
C {lab_pin.sym} 640 400 0 0 {name=l38 sig_type=std_logic lab=vss}
T {holds cm1 on the x common mode} 820 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 400 0 0 {name=CA1 model=cap_mim_m3_1 W=10.0 L=10.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 880 370 0 1 {name=l39 sig_type=std_logic lab=x1}
C {lab_pin.sym} 880 430 0 1 {name=l40 sig_type=std_logic lab=cm1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 400 0 0 {name=CA2 model=cap_mim_m3_1 W=10.0 L=10.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 370 0 1 {name=l41 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1100 430 0 1 {name=l42 sig_type=std_logic lab=cm1}
T {output stage} -100 510 0 0 0.3 0.3 {}
T {8 units, the replica has one} -60 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MD1 L=1.0 W=6.0 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l43 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 600 0 0 {name=l44 sig_type=std_logic lab=x1}
C {lab_pin.sym} 20 630 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 600 0 0 {name=MD2 L=1.0 W=6.0 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 240 570 0 1 {name=l47 sig_type=std_logic lab=outn}
C {lab_pin.sym} 200 600 0 0 {name=l48 sig_type=std_logic lab=x2}
C {lab_pin.sym} 240 630 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 600 0 1 {name=l50 sig_type=std_logic lab=vss}
T {the whole load on ctl, 8/1 hvt: saturated at the residue top, no leak in pd} 380 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 440 600 0 0 {name=MP1 L=1.0 W=8.0 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 460 570 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 600 0 0 {name=l52 sig_type=std_logic lab=ctl}
C {lab_pin.sym} 460 630 0 1 {name=l53 sig_type=std_logic lab=outp}
C {lab_pin.sym} 460 600 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 660 600 0 0 {name=MP2 L=1.0 W=8.0 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 680 570 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 600 0 0 {name=l56 sig_type=std_logic lab=ctl}
C {lab_pin.sym} 680 630 0 1 {name=l57 sig_type=std_logic lab=outn}
C {lab_pin.sym} 680 600 0 1 {name=l58 sig_type=std_logic lab=vdd}
T {Miller compensation} -100 710 0 0 0.3 0.3 {}
T {about 7.5 kOhm} -60 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 800 0 0 {name=RZ1 W=0.35 L=8.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 770 0 1 {name=l59 sig_type=std_logic lab=z1}
C {lab_pin.sym} 0 830 0 1 {name=l60 sig_type=std_logic lab=x1}
C {lab_pin.sym} -20 800 0 0 {name=l61 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 220 800 0 0 {name=RZ2 W=0.35 L=8.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 220 770 0 1 {name=l62 sig_type=std_logic lab=z2}
C {lab_pin.sym} 220 830 0 1 {name=l63 sig_type=std_logic lab=x2}
C {lab_pin.sym} 200 800 0 0 {name=l64 sig_type=std_logic lab=vss}
T {510 fF: 70 deg in mdac1} 380 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 800 0 0 {name=CC1 model=cap_mim_m3_1 W=16.0 L=16.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 440 770 0 1 {name=l65 sig_type=std_logic lab=outp}
C {lab_pin.sym} 440 830 0 1 {name=l66 sig_type=std_logic lab=z1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 800 0 0 {name=CC2 model=cap_mim_m3_1 W=16.0 L=16.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 660 770 0 1 {name=l67 sig_type=std_logic lab=outn}
C {lab_pin.sym} 660 830 0 1 {name=l68 sig_type=std_logic lab=z2}
T {outputs and first stage shorted except in the amplify phase} -100 910 0 0 0.3 0.3 {}
T {x1 to x2, or the first stage rails} -60 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1000 0 0 {name=SXn L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l69 sig_type=std_logic lab=x1}
C {lab_pin.sym} -20 1000 0 0 {name=l70 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 20 1030 0 1 {name=l71 sig_type=std_logic lab=x2}
C {lab_pin.sym} 20 1000 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 1000 0 0 {name=SOn L=0.35 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 240 970 0 1 {name=l73 sig_type=std_logic lab=outp}
C {lab_pin.sym} 200 1000 0 0 {name=l74 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 240 1030 0 1 {name=l75 sig_type=std_logic lab=outn}
C {lab_pin.sym} 240 1000 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 1000 0 0 {name=SOp L=0.35 W=4.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 970 0 1 {name=l77 sig_type=std_logic lab=outn}
C {lab_pin.sym} 420 1000 0 0 {name=l78 sig_type=std_logic lab=p2}
C {lab_pin.sym} 460 1030 0 1 {name=l79 sig_type=std_logic lab=outp}
C {lab_pin.sym} 460 1000 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {switched-capacitor CMFB} -100 1110 0 0 0.3 0.3 {}
T {392 fF, so the loads' gate cap divides less} -60 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=CM1 model=cap_mim_m3_1 W=14.0 L=14.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 1 {name=l81 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 1230 0 1 {name=l82 sig_type=std_logic lab=ctl}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 1200 0 0 {name=CM2 model=cap_mim_m3_1 W=14.0 L=14.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l83 sig_type=std_logic lab=outn}
C {lab_pin.sym} 220 1230 0 1 {name=l84 sig_type=std_logic lab=ctl}
T {2x sense: 67% per refresh} 380 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 1200 0 0 {name=CS1 model=cap_mim_m3_1 W=19.6 L=19.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 440 1170 0 1 {name=l85 sig_type=std_logic lab=sp1}
C {lab_pin.sym} 440 1230 0 1 {name=l86 sig_type=std_logic lab=sc1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 1200 0 0 {name=CS2 model=cap_mim_m3_1 W=19.6 L=19.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 660 1170 0 1 {name=l87 sig_type=std_logic lab=sp2}
C {lab_pin.sym} 660 1230 0 1 {name=l88 sig_type=std_logic lab=sc2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 1200 0 0 {name=SA1n L=0.35 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 1170 0 1 {name=l89 sig_type=std_logic lab=sp1}
C {lab_pin.sym} 860 1200 0 0 {name=l90 sig_type=std_logic lab=p1}
C {lab_pin.sym} 900 1230 0 1 {name=l91 sig_type=std_logic lab=outp}
C {lab_pin.sym} 900 1200 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 1200 0 0 {name=SA1p L=0.35 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 1170 0 1 {name=l93 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1080 1200 0 0 {name=l94 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 1120 1230 0 1 {name=l95 sig_type=std_logic lab=sp1}
C {lab_pin.sym} 1120 1200 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 1200 0 0 {name=SA2n L=0.35 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1340 1170 0 1 {name=l97 sig_type=std_logic lab=sp2}
C {lab_pin.sym} 1300 1200 0 0 {name=l98 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1340 1230 0 1 {name=l99 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1340 1200 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 1200 0 0 {name=SA2p L=0.35 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1560 1170 0 1 {name=l101 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1520 1200 0 0 {name=l102 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 1560 1230 0 1 {name=l103 sig_type=std_logic lab=sp2}
C {lab_pin.sym} 1560 1200 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 1200 0 0 {name=SB1n L=0.35 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 1170 0 1 {name=l105 sig_type=std_logic lab=sc1}
C {lab_pin.sym} 1740 1200 0 0 {name=l106 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1780 1230 0 1 {name=l107 sig_type=std_logic lab=ctl}
C {lab_pin.sym} 1780 1200 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1400 0 0 {name=SB1p L=0.35 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l109 sig_type=std_logic lab=ctl}
C {lab_pin.sym} -20 1400 0 0 {name=l110 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 20 1430 0 1 {name=l111 sig_type=std_logic lab=sc1}
C {lab_pin.sym} 20 1400 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 1400 0 0 {name=SB2n L=0.35 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 240 1370 0 1 {name=l113 sig_type=std_logic lab=sc2}
C {lab_pin.sym} 200 1400 0 0 {name=l114 sig_type=std_logic lab=p1}
C {lab_pin.sym} 240 1430 0 1 {name=l115 sig_type=std_logic lab=ctl}
C {lab_pin.sym} 240 1400 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 1400 0 0 {name=SB2p L=0.35 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 1370 0 1 {name=l117 sig_type=std_logic lab=ctl}
C {lab_pin.sym} 420 1400 0 0 {name=l118 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 460 1430 0 1 {name=l119 sig_type=std_logic lab=sc2}
C {lab_pin.sym} 460 1400 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 1400 0 0 {name=SC1n L=0.35 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 1370 0 1 {name=l121 sig_type=std_logic lab=sp1}
C {lab_pin.sym} 640 1400 0 0 {name=l122 sig_type=std_logic lab=p2}
C {lab_pin.sym} 680 1430 0 1 {name=l123 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 680 1400 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 1400 0 0 {name=SC1p L=0.35 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 1370 0 1 {name=l125 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 860 1400 0 0 {name=l126 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 900 1430 0 1 {name=l127 sig_type=std_logic lab=sp1}
C {lab_pin.sym} 900 1400 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 1400 0 0 {name=SC2n L=0.35 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 1370 0 1 {name=l129 sig_type=std_logic lab=sp2}
C {lab_pin.sym} 1080 1400 0 0 {name=l130 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1120 1430 0 1 {name=l131 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 1120 1400 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 1400 0 0 {name=SC2p L=0.35 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1340 1370 0 1 {name=l133 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 1300 1400 0 0 {name=l134 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 1340 1430 0 1 {name=l135 sig_type=std_logic lab=sp2}
C {lab_pin.sym} 1340 1400 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1540 1400 0 0 {name=SD1n L=0.35 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1560 1370 0 1 {name=l137 sig_type=std_logic lab=sc1}
C {lab_pin.sym} 1520 1400 0 0 {name=l138 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1560 1430 0 1 {name=l139 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1560 1400 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 1400 0 0 {name=SD1p L=0.35 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 1370 0 1 {name=l141 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1740 1400 0 0 {name=l142 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 1780 1430 0 1 {name=l143 sig_type=std_logic lab=sc1}
C {lab_pin.sym} 1780 1400 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1600 0 0 {name=SD2n L=0.35 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l145 sig_type=std_logic lab=sc2}
C {lab_pin.sym} -20 1600 0 0 {name=l146 sig_type=std_logic lab=p2}
C {lab_pin.sym} 20 1630 0 1 {name=l147 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 20 1600 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 1600 0 0 {name=SD2p L=0.35 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 240 1570 0 1 {name=l149 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 200 1600 0 0 {name=l150 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 240 1630 0 1 {name=l151 sig_type=std_logic lab=sc2}
C {lab_pin.sym} 240 1600 0 1 {name=l152 sig_type=std_logic lab=vdd}
T {preset while pd is high} -100 1710 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1800 0 0 {name=SE1n L=0.35 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l153 sig_type=std_logic lab=sp1}
C {lab_pin.sym} -20 1800 0 0 {name=l154 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 1830 0 1 {name=l155 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 20 1800 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 1800 0 0 {name=SE1p L=0.35 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 240 1770 0 1 {name=l157 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 200 1800 0 0 {name=l158 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 240 1830 0 1 {name=l159 sig_type=std_logic lab=sp1}
C {lab_pin.sym} 240 1800 0 1 {name=l160 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 1800 0 0 {name=SE2n L=0.35 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 1770 0 1 {name=l161 sig_type=std_logic lab=sp2}
C {lab_pin.sym} 420 1800 0 0 {name=l162 sig_type=std_logic lab=pd}
C {lab_pin.sym} 460 1830 0 1 {name=l163 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 460 1800 0 1 {name=l164 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 1800 0 0 {name=SE2p L=0.35 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 1770 0 1 {name=l165 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 640 1800 0 0 {name=l166 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 680 1830 0 1 {name=l167 sig_type=std_logic lab=sp2}
C {lab_pin.sym} 680 1800 0 1 {name=l168 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 1800 0 0 {name=SF1n L=0.35 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 1770 0 1 {name=l169 sig_type=std_logic lab=sc1}
C {lab_pin.sym} 860 1800 0 0 {name=l170 sig_type=std_logic lab=pd}
C {lab_pin.sym} 900 1830 0 1 {name=l171 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 900 1800 0 1 {name=l172 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 1800 0 0 {name=SF1p L=0.35 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 1770 0 1 {name=l173 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1080 1800 0 0 {name=l174 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1120 1830 0 1 {name=l175 sig_type=std_logic lab=sc1}
C {lab_pin.sym} 1120 1800 0 1 {name=l176 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 1800 0 0 {name=SF2n L=0.35 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1340 1770 0 1 {name=l177 sig_type=std_logic lab=sc2}
C {lab_pin.sym} 1300 1800 0 0 {name=l178 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1340 1830 0 1 {name=l179 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1340 1800 0 1 {name=l180 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 1800 0 0 {name=SF2p L=0.35 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1560 1770 0 1 {name=l181 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1520 1800 0 0 {name=l182 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1560 1830 0 1 {name=l183 sig_type=std_logic lab=sc2}
C {lab_pin.sym} 1560 1800 0 1 {name=l184 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 1800 0 0 {name=SG1n L=0.35 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 1770 0 1 {name=l185 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1740 1800 0 0 {name=l186 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1780 1830 0 1 {name=l187 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 1780 1800 0 1 {name=l188 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2000 0 0 {name=SG1p L=0.35 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l189 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} -20 2000 0 0 {name=l190 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 20 2030 0 1 {name=l191 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 2000 0 1 {name=l192 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 2000 0 0 {name=SG2n L=0.35 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 240 1970 0 1 {name=l193 sig_type=std_logic lab=outn}
C {lab_pin.sym} 200 2000 0 0 {name=l194 sig_type=std_logic lab=pd}
C {lab_pin.sym} 240 2030 0 1 {name=l195 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 240 2000 0 1 {name=l196 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 2000 0 0 {name=SG2p L=0.35 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 1970 0 1 {name=l197 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 420 2000 0 0 {name=l198 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 460 2030 0 1 {name=l199 sig_type=std_logic lab=outn}
C {lab_pin.sym} 460 2000 0 1 {name=l200 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 2000 0 0 {name=SHn L=0.35 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 1970 0 1 {name=l201 sig_type=std_logic lab=ctl}
C {lab_pin.sym} 640 2000 0 0 {name=l202 sig_type=std_logic lab=pd}
C {lab_pin.sym} 680 2030 0 1 {name=l203 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 680 2000 0 1 {name=l204 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 2000 0 0 {name=SHp L=0.35 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 1970 0 1 {name=l205 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 860 2000 0 0 {name=l206 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 900 2030 0 1 {name=l207 sig_type=std_logic lab=ctl}
C {lab_pin.sym} 900 2000 0 1 {name=l208 sig_type=std_logic lab=vdd}
T {vcmfb: replica of one output half, held at vcmo} -100 2110 0 0 0.3 0.3 {}
T {one MD unit} -60 2245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2200 0 0 {name=MRD L=1.0 W=6.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l209 sig_type=std_logic lab=rep}
C {lab_pin.sym} -20 2200 0 0 {name=l210 sig_type=std_logic lab=cm1}
C {lab_pin.sym} 20 2230 0 1 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2200 0 1 {name=l212 sig_type=std_logic lab=vss}
T {one MP unit} 160 2245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 220 2200 0 0 {name=MRP L=1.0 W=8.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 240 2170 0 1 {name=l213 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 2200 0 0 {name=l214 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 240 2230 0 1 {name=l215 sig_type=std_logic lab=rep}
C {lab_pin.sym} 240 2200 0 1 {name=l216 sig_type=std_logic lab=vdd}
T {lowers the rep pole; no current at balance} 380 2245 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 440 2200 0 0 {name=RL W=0.35 L=22.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 440 2170 0 1 {name=l217 sig_type=std_logic lab=rep}
C {lab_pin.sym} 440 2230 0 1 {name=l218 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 420 2200 0 0 {name=l219 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 2200 0 0 {name=MAB L=1.0 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 2170 0 1 {name=l220 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 2200 0 0 {name=l221 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 680 2230 0 1 {name=l222 sig_type=std_logic lab=nb}
C {lab_pin.sym} 680 2200 0 1 {name=l223 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 880 2200 0 0 {name=MAN L=2.0 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 2170 0 1 {name=l224 sig_type=std_logic lab=nb}
C {lab_pin.sym} 860 2200 0 0 {name=l225 sig_type=std_logic lab=nb}
C {lab_pin.sym} 900 2230 0 1 {name=l226 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 2200 0 1 {name=l227 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2200 0 0 {name=MAT L=2.0 W=4.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 2170 0 1 {name=l228 sig_type=std_logic lab=atail}
C {lab_pin.sym} 1080 2200 0 0 {name=l229 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1120 2230 0 1 {name=l230 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 2200 0 1 {name=l231 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1320 2200 0 0 {name=MA1 L=1.0 W=4.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 2170 0 1 {name=l232 sig_type=std_logic lab=ad}
C {lab_pin.sym} 1300 2200 0 0 {name=l233 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1340 2230 0 1 {name=l234 sig_type=std_logic lab=atail}
C {lab_pin.sym} 1340 2200 0 1 {name=l235 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1540 2200 0 0 {name=MA2 L=1.0 W=4.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 2170 0 1 {name=l236 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1520 2200 0 0 {name=l237 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 1560 2230 0 1 {name=l238 sig_type=std_logic lab=atail}
C {lab_pin.sym} 1560 2200 0 1 {name=l239 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 2200 0 0 {name=MA3 L=1.0 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 2170 0 1 {name=l240 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1740 2200 0 0 {name=l241 sig_type=std_logic lab=ad}
C {lab_pin.sym} 1780 2230 0 1 {name=l242 sig_type=std_logic lab=ad}
C {lab_pin.sym} 1780 2200 0 1 {name=l243 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2400 0 0 {name=MA4 L=1.0 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l244 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 2400 0 0 {name=l245 sig_type=std_logic lab=ad}
C {lab_pin.sym} 20 2430 0 1 {name=l246 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 20 2400 0 1 {name=l247 sig_type=std_logic lab=vdd}
T {dominant pole of the replica loop} 160 2445 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 2400 0 0 {name=CD model=cap_mim_m3_1 W=16.0 L=16.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 220 2370 0 1 {name=l248 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 220 2430 0 1 {name=l249 sig_type=std_logic lab=vdd}
T {2/4 lvt: equalizes the outputs well inside the idle phase} 160 1045 0 0 0.15 0.15 {}
T {0.5/1 lvt at L 0.35: mid-rail, little charge} 820 1245 0 0 0.15 0.15 {}
T {same size as the refresh switches} -60 1845 0 0 0.15 0.15 {}
T {a quarter of MB: about 2.5 uA} 600 2245 0 0 0.15 0.15 {}
T {about 5 uA tail} 1040 2245 0 0 0.15 0.15 {}
T {4/1 nfet pair at 0.9 V} 1260 2245 0 0 0.15 0.15 {}
T {lvt mirror: vcmfb near the MP gates} 1700 2245 0 0 0.15 0.15 {}
