v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p_pd lab=pd}
C {ipin.sym} -600 -370 0 0 {name=p_pdb lab=pdb}
C {opin.sym} -450 -340 0 0 {name=p_ibias1 lab=ibias1}
C {opin.sym} -450 -310 0 0 {name=p_ibias2 lab=ibias2}
C {opin.sym} -450 -280 0 0 {name=p_vcmi lab=vcmi}
C {opin.sym} -450 -250 0 0 {name=p_vcas lab=vcas}
C {iopin.sym} -450 -220 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -450 -190 0 0 {name=p_vss lab=vss}
T {beta multiplier} -100 -90 0 0 0.3 0.3 {}
T {lvt: diode stack fits 1.71 V} -60 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP1 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=ng}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 0 0 0 {name=MP2 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 240 30 0 1 {name=l5 sig_type=std_logic lab=pg}
C {lab_pin.sym} 200 0 0 0 {name=l6 sig_type=std_logic lab=pg}
C {lab_pin.sym} 240 -30 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 440 0 0 0 {name=MN1 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -30 0 1 {name=l9 sig_type=std_logic lab=ng}
C {lab_pin.sym} 420 0 0 0 {name=l10 sig_type=std_logic lab=ng}
C {lab_pin.sym} 460 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {K = 4} 600 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 0 0 0 {name=MN2 L=2 W=4 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -30 0 1 {name=l13 sig_type=std_logic lab=pg}
C {lab_pin.sym} 640 0 0 0 {name=l14 sig_type=std_logic lab=ng}
C {lab_pin.sym} 680 30 0 1 {name=l15 sig_type=std_logic lab=rs}
C {lab_pin.sym} 680 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {sets 10 uA at tt} 820 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 880 0 0 0 {name=RS W=1 L=25.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 880 -30 0 1 {name=l17 sig_type=std_logic lab=rs}
C {lab_pin.sym} 880 30 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 0 0 0 {name=l19 sig_type=std_logic lab=vss}
T {start-up} -100 110 0 0 0.3 0.3 {}
T {weak pull-up, off in pd} -60 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MU1 L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l20 sig_type=std_logic lab=su}
C {lab_pin.sym} -20 200 0 0 {name=l21 sig_type=std_logic lab=ng}
C {lab_pin.sym} 20 170 0 1 {name=l22 sig_type=std_logic lab=up}
C {lab_pin.sym} 20 200 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 220 200 0 0 {name=MU2 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 230 0 1 {name=l24 sig_type=std_logic lab=up}
C {lab_pin.sym} 200 200 0 0 {name=l25 sig_type=std_logic lab=pd}
C {lab_pin.sym} 240 170 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 200 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 440 200 0 0 {name=MU3 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 170 0 1 {name=l28 sig_type=std_logic lab=su}
C {lab_pin.sym} 420 200 0 0 {name=l29 sig_type=std_logic lab=ng}
C {lab_pin.sym} 460 230 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 200 0 1 {name=l31 sig_type=std_logic lab=vss}
T {pulls pg low while ng is off} 600 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 200 0 0 {name=MU4 L=1 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 170 0 1 {name=l32 sig_type=std_logic lab=pg}
C {lab_pin.sym} 640 200 0 0 {name=l33 sig_type=std_logic lab=su}
C {lab_pin.sym} 680 230 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 200 0 1 {name=l35 sig_type=std_logic lab=vss}
T {OTA reference currents} -100 310 0 0 0.3 0.3 {}
T {same as MN1: 1:1 sink} -60 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MO1 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l36 sig_type=std_logic lab=ibias1}
C {lab_pin.sym} -20 400 0 0 {name=l37 sig_type=std_logic lab=ng}
C {lab_pin.sym} 20 430 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 220 400 0 0 {name=MO2 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 370 0 1 {name=l40 sig_type=std_logic lab=ibias2}
C {lab_pin.sym} 200 400 0 0 {name=l41 sig_type=std_logic lab=ng}
C {lab_pin.sym} 240 430 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 400 0 1 {name=l43 sig_type=std_logic lab=vss}
T {cascode gate: a tap of the same divider} -100 510 0 0 0.3 0.3 {}
T {vcas = 0.29 vdd, so the pair gets 0.14 vdd} -60 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=RV3 W=0.35 L=54.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 570 0 1 {name=l44 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 0 630 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l46 sig_type=std_logic lab=vss}
T {holds vcas through the cascode gate kicks} 160 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 600 0 0 {name=CVC model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l47 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 220 630 0 1 {name=l48 sig_type=std_logic lab=vss}
T {top-plate common mode} -100 710 0 0 0.3 0.3 {}
T {hvt, W 4: low leak in pd, low drop awake} -60 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 800 0 0 {name=MV L=0.35 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l54 sig_type=std_logic lab=vtop}
C {lab_pin.sym} -20 800 0 0 {name=l55 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 770 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 800 0 1 {name=l57 sig_type=std_logic lab=vdd}
T {divider: vcmi = 0.43 vdd, room for pair and cascode at ff} 160 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 220 800 0 0 {name=RV1 W=0.35 L=106.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 220 770 0 1 {name=l58 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 220 830 0 1 {name=l59 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 200 800 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 440 800 0 0 {name=RV2 W=0.35 L=25.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 440 770 0 1 {name=l61 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 440 830 0 1 {name=l62 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 420 800 0 0 {name=l63 sig_type=std_logic lab=vss}
T {absorbs top-plate kicks} 600 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 800 0 0 {name=CV model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 660 770 0 1 {name=l64 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 660 830 0 1 {name=l65 sig_type=std_logic lab=vss}
T {power-down clamps} -100 910 0 0 0.3 0.3 {}
T {hvt: an lvt would leak into pg when awake} -60 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1000 0 0 {name=MD1 L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l66 sig_type=std_logic lab=pg}
C {lab_pin.sym} -20 1000 0 0 {name=l67 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 20 970 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1000 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 220 1000 0 0 {name=MD2 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 970 0 1 {name=l70 sig_type=std_logic lab=ng}
C {lab_pin.sym} 200 1000 0 0 {name=l71 sig_type=std_logic lab=pd}
C {lab_pin.sym} 240 1030 0 1 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 1000 0 1 {name=l73 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 1000 0 0 {name=MD3 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 970 0 1 {name=l74 sig_type=std_logic lab=su}
C {lab_pin.sym} 420 1000 0 0 {name=l75 sig_type=std_logic lab=pd}
C {lab_pin.sym} 460 1030 0 1 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 1000 0 1 {name=l77 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 1000 0 0 {name=MD5 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 970 0 1 {name=l82 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 860 1000 0 0 {name=l83 sig_type=std_logic lab=pd}
C {lab_pin.sym} 900 1030 0 1 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 1000 0 1 {name=l85 sig_type=std_logic lab=vss}
