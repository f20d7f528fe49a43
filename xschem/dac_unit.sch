v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=cp}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=cn}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=cminus}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=cplus}
C {ipin.sym} -600 -280 0 0 {name=p5 lab=p2}
C {ipin.sym} -600 -250 0 0 {name=p6 lab=p2b}
C {iopin.sym} -600 -220 0 0 {name=p7 lab=vrefp}
C {iopin.sym} -600 -190 0 0 {name=p8 lab=vrefn}
C {iopin.sym} -600 -160 0 0 {name=p9 lab=vdd}
C {iopin.sym} -600 -130 0 0 {name=p10 lab=vss}
T {reference switch decode} -600 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -400 0 0 {name=MP_cplusb L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -370 0 1 {name=l2 sig_type=std_logic lab=cplusb}
C {lab_pin.sym} 20 -400 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l4 sig_type=std_logic lab=cplus}
T {W 1 / 2 L 0.15: decode inverter, drives two gates} 70 -420 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -280 0 0 {name=MN_cplusb L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -310 0 1 {name=l5 sig_type=std_logic lab=cplusb}
C {lab_pin.sym} 20 -250 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -280 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -280 0 0 {name=l8 sig_type=std_logic lab=cplus}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -400 0 0 {name=MP_cminusb L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -370 0 1 {name=l10 sig_type=std_logic lab=cminusb}
C {lab_pin.sym} 220 -400 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -400 0 0 {name=l12 sig_type=std_logic lab=cminus}
C {sky130_fd_pr/nfet_01v8.sym} 200 -280 0 0 {name=MN_cminusb L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -310 0 1 {name=l13 sig_type=std_logic lab=cminusb}
C {lab_pin.sym} 220 -250 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -280 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 -280 0 0 {name=l16 sig_type=std_logic lab=cminus}
T {decode pfets are hvt: with p2 low, power-down holds the plus, minus and short drivers and some gates off with the full supply across them} 0 -470 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 -400 0 0 {name=MP_both_cplus L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -370 0 1 {name=l18 sig_type=std_logic lab=both}
C {lab_pin.sym} 420 -400 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -400 0 0 {name=l20 sig_type=std_logic lab=cplus}
T {W 1 / 1 L 0.15: settles in the 6 ns between latch and p2} 470 -420 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 560 -400 0 0 {name=MP_both_cminus L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 580 -430 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -370 0 1 {name=l22 sig_type=std_logic lab=both}
C {lab_pin.sym} 580 -400 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 -400 0 0 {name=l24 sig_type=std_logic lab=cminus}
C {sky130_fd_pr/nfet_01v8.sym} 400 -280 0 0 {name=MN_both_cplus L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -310 0 1 {name=l25 sig_type=std_logic lab=both}
C {lab_pin.sym} 420 -250 0 1 {name=l26 sig_type=std_logic lab=both_1}
C {lab_pin.sym} 420 -280 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 -280 0 0 {name=l28 sig_type=std_logic lab=cplus}
C {sky130_fd_pr/nfet_01v8.sym} 560 -280 0 0 {name=MN_both_cminus L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -310 0 1 {name=l29 sig_type=std_logic lab=both_1}
C {lab_pin.sym} 580 -250 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 -280 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 -280 0 0 {name=l32 sig_type=std_logic lab=cminus}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 -400 0 0 {name=MP_either_cplusb L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 820 -430 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -370 0 1 {name=l34 sig_type=std_logic lab=either}
C {lab_pin.sym} 820 -400 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -400 0 0 {name=l36 sig_type=std_logic lab=cplusb}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 960 -400 0 0 {name=MP_either_cminusb L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 980 -430 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 -370 0 1 {name=l38 sig_type=std_logic lab=either}
C {lab_pin.sym} 980 -400 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 -400 0 0 {name=l40 sig_type=std_logic lab=cminusb}
C {sky130_fd_pr/nfet_01v8.sym} 800 -280 0 0 {name=MN_either_cplusb L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -310 0 1 {name=l41 sig_type=std_logic lab=either}
C {lab_pin.sym} 820 -250 0 1 {name=l42 sig_type=std_logic lab=either_1}
C {lab_pin.sym} 820 -280 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 -280 0 0 {name=l44 sig_type=std_logic lab=cplusb}
C {sky130_fd_pr/nfet_01v8.sym} 960 -280 0 0 {name=MN_either_cminusb L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -310 0 1 {name=l45 sig_type=std_logic lab=either_1}
C {lab_pin.sym} 980 -250 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 -280 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 -280 0 0 {name=l48 sig_type=std_logic lab=cminusb}
T {both = !(cplus cminus), either = cplus + cminus} 1200 -420 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -100 0 0 {name=MP_plusb_p2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -70 0 1 {name=l50 sig_type=std_logic lab=plusb}
C {lab_pin.sym} 20 -100 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=l52 sig_type=std_logic lab=p2}
T {nand3: stack of 3, so nfets at 1.5 um} 70 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 160 -100 0 0 {name=MP_plusb_cplus L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 180 -130 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -70 0 1 {name=l54 sig_type=std_logic lab=plusb}
C {lab_pin.sym} 180 -100 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 -100 0 0 {name=l56 sig_type=std_logic lab=cplus}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 320 -100 0 0 {name=MP_plusb_cminus L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 340 -130 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 -70 0 1 {name=l58 sig_type=std_logic lab=plusb}
C {lab_pin.sym} 340 -100 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 -100 0 0 {name=l60 sig_type=std_logic lab=cminus}
C {sky130_fd_pr/nfet_01v8.sym} 0 20 0 0 {name=MN_plusb_p2 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -10 0 1 {name=l61 sig_type=std_logic lab=plusb}
C {lab_pin.sym} 20 50 0 1 {name=l62 sig_type=std_logic lab=plusb_1}
C {lab_pin.sym} 20 20 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 20 0 0 {name=l64 sig_type=std_logic lab=p2}
C {sky130_fd_pr/nfet_01v8.sym} 160 20 0 0 {name=MN_plusb_cplus L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -10 0 1 {name=l65 sig_type=std_logic lab=plusb_1}
C {lab_pin.sym} 180 50 0 1 {name=l66 sig_type=std_logic lab=plusb_2}
C {lab_pin.sym} 180 20 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 20 0 0 {name=l68 sig_type=std_logic lab=cplus}
C {sky130_fd_pr/nfet_01v8.sym} 320 20 0 0 {name=MN_plusb_cminus L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -10 0 1 {name=l69 sig_type=std_logic lab=plusb_2}
C {lab_pin.sym} 340 50 0 1 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 20 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 20 0 0 {name=l72 sig_type=std_logic lab=cminus}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 -100 0 0 {name=MP_minusb_p2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -70 0 1 {name=l74 sig_type=std_logic lab=minusb}
C {lab_pin.sym} 620 -100 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -100 0 0 {name=l76 sig_type=std_logic lab=p2}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 760 -100 0 0 {name=MP_minusb_cplusb L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 780 -130 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -70 0 1 {name=l78 sig_type=std_logic lab=minusb}
C {lab_pin.sym} 780 -100 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 -100 0 0 {name=l80 sig_type=std_logic lab=cplusb}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 920 -100 0 0 {name=MP_minusb_cminusb L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 940 -130 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 -70 0 1 {name=l82 sig_type=std_logic lab=minusb}
C {lab_pin.sym} 940 -100 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 -100 0 0 {name=l84 sig_type=std_logic lab=cminusb}
C {sky130_fd_pr/nfet_01v8.sym} 600 20 0 0 {name=MN_minusb_p2 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -10 0 1 {name=l85 sig_type=std_logic lab=minusb}
C {lab_pin.sym} 620 50 0 1 {name=l86 sig_type=std_logic lab=minusb_1}
C {lab_pin.sym} 620 20 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 20 0 0 {name=l88 sig_type=std_logic lab=p2}
C {sky130_fd_pr/nfet_01v8.sym} 760 20 0 0 {name=MN_minusb_cplusb L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -10 0 1 {name=l89 sig_type=std_logic lab=minusb_1}
C {lab_pin.sym} 780 50 0 1 {name=l90 sig_type=std_logic lab=minusb_2}
C {lab_pin.sym} 780 20 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 20 0 0 {name=l92 sig_type=std_logic lab=cplusb}
C {sky130_fd_pr/nfet_01v8.sym} 920 20 0 0 {name=MN_minusb_cminusb L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 -10 0 1 {name=l93 sig_type=std_logic lab=minusb_2}
C {lab_pin.sym} 940 50 0 1 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 20 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 20 0 0 {name=l96 sig_type=std_logic lab=cminusb}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 -100 0 0 {name=MP_shortb_p2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -70 0 1 {name=l98 sig_type=std_logic lab=shortb}
C {lab_pin.sym} 1220 -100 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -100 0 0 {name=l100 sig_type=std_logic lab=p2}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1360 -100 0 0 {name=MP_shortb_both L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1380 -130 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 -70 0 1 {name=l102 sig_type=std_logic lab=shortb}
C {lab_pin.sym} 1380 -100 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 -100 0 0 {name=l104 sig_type=std_logic lab=both}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1520 -100 0 0 {name=MP_shortb_either L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1540 -130 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 -70 0 1 {name=l106 sig_type=std_logic lab=shortb}
C {lab_pin.sym} 1540 -100 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 -100 0 0 {name=l108 sig_type=std_logic lab=either}
C {sky130_fd_pr/nfet_01v8.sym} 1200 20 0 0 {name=MN_shortb_p2 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -10 0 1 {name=l109 sig_type=std_logic lab=shortb}
C {lab_pin.sym} 1220 50 0 1 {name=l110 sig_type=std_logic lab=shortb_1}
C {lab_pin.sym} 1220 20 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 20 0 0 {name=l112 sig_type=std_logic lab=p2}
C {sky130_fd_pr/nfet_01v8.sym} 1360 20 0 0 {name=MN_shortb_both L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -10 0 1 {name=l113 sig_type=std_logic lab=shortb_1}
C {lab_pin.sym} 1380 50 0 1 {name=l114 sig_type=std_logic lab=shortb_2}
C {lab_pin.sym} 1380 20 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 20 0 0 {name=l116 sig_type=std_logic lab=both}
C {sky130_fd_pr/nfet_01v8.sym} 1520 20 0 0 {name=MN_shortb_either L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 -10 0 1 {name=l117 sig_type=std_logic lab=shortb_2}
C {lab_pin.sym} 1540 50 0 1 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 20 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 20 0 0 {name=l120 sig_type=std_logic lab=either}
T {plates shorted only when cplus and cminus differ (one segment or a bubble)} 1200 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 200 0 0 {name=MP_plus L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 230 0 1 {name=l122 sig_type=std_logic lab=plus}
C {lab_pin.sym} 20 200 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l124 sig_type=std_logic lab=plusb}
T {W 2 / 4 L 0.15: drives about 0.3 pF of switch gates in well under 1 ns} 70 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MN_plus L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l125 sig_type=std_logic lab=plus}
C {lab_pin.sym} 20 350 0 1 {name=l126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 320 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 320 0 0 {name=l128 sig_type=std_logic lab=plusb}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 200 0 0 {name=MP_minus L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 230 0 1 {name=l130 sig_type=std_logic lab=minus}
C {lab_pin.sym} 220 200 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 200 0 0 {name=l132 sig_type=std_logic lab=minusb}
C {sky130_fd_pr/nfet_01v8.sym} 200 320 0 0 {name=MN_minus L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 290 0 1 {name=l133 sig_type=std_logic lab=minus}
C {lab_pin.sym} 220 350 0 1 {name=l134 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 320 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 320 0 0 {name=l136 sig_type=std_logic lab=minusb}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 200 0 0 {name=MP_short L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 230 0 1 {name=l138 sig_type=std_logic lab=short}
C {lab_pin.sym} 420 200 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 200 0 0 {name=l140 sig_type=std_logic lab=shortb}
C {sky130_fd_pr/nfet_01v8.sym} 400 320 0 0 {name=MN_short L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 290 0 1 {name=l141 sig_type=std_logic lab=short}
C {lab_pin.sym} 420 350 0 1 {name=l142 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 320 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 320 0 0 {name=l144 sig_type=std_logic lab=shortb}
T {reference switches and plate short, lvt transmission gates} -600 460 0 0 0.3 0.3 {}
T {In power-down the plates float near 0.12 V within a few mV of each other, so the lvt plate short has almost no voltage across it.} -600 500 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MN_cp_vrefp L=0.35 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l145 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 20 630 0 1 {name=l146 sig_type=std_logic lab=cp}
C {lab_pin.sym} 20 600 0 1 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l148 sig_type=std_logic lab=plus}
T {W 16 (4 x 4 um) L 0.35: about 0.4 kOhm at 0.95 V at slow_cold with the pfet} 70 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 740 0 0 {name=MP_cp_vrefp L=0.35 W=40 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 710 0 1 {name=l149 sig_type=std_logic lab=cp}
C {lab_pin.sym} 20 770 0 1 {name=l150 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 20 740 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 740 0 0 {name=l152 sig_type=std_logic lab=plusb}
T {W 40 (8 x 5 um) L 0.35: pfet carries the upper references} 70 720 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 600 0 0 {name=MN_cn_vrefn L=0.35 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l153 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 620 630 0 1 {name=l154 sig_type=std_logic lab=cn}
C {lab_pin.sym} 620 600 0 1 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 600 0 0 {name=l156 sig_type=std_logic lab=plus}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 740 0 0 {name=MP_cn_vrefn L=0.35 W=40 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 710 0 1 {name=l157 sig_type=std_logic lab=cn}
C {lab_pin.sym} 620 770 0 1 {name=l158 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 620 740 0 1 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 740 0 0 {name=l160 sig_type=std_logic lab=plusb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 900 0 0 {name=MN_cp_vrefn L=0.35 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l161 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 20 930 0 1 {name=l162 sig_type=std_logic lab=cp}
C {lab_pin.sym} 20 900 0 1 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 900 0 0 {name=l164 sig_type=std_logic lab=minus}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1040 0 0 {name=MP_cp_vrefn L=0.35 W=40 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l165 sig_type=std_logic lab=cp}
C {lab_pin.sym} 20 1070 0 1 {name=l166 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 20 1040 0 1 {name=l167 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1040 0 0 {name=l168 sig_type=std_logic lab=minusb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 900 0 0 {name=MN_cn_vrefp L=0.35 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 870 0 1 {name=l169 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 620 930 0 1 {name=l170 sig_type=std_logic lab=cn}
C {lab_pin.sym} 620 900 0 1 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 900 0 0 {name=l172 sig_type=std_logic lab=minus}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1040 0 0 {name=MP_cn_vrefp L=0.35 W=40 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1010 0 1 {name=l173 sig_type=std_logic lab=cn}
C {lab_pin.sym} 620 1070 0 1 {name=l174 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 620 1040 0 1 {name=l175 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 1040 0 0 {name=l176 sig_type=std_logic lab=minusb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 600 0 0 {name=MN_plates L=0.35 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l177 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1220 630 0 1 {name=l178 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1220 600 0 1 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 600 0 0 {name=l180 sig_type=std_logic lab=short}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 740 0 0 {name=MP_plates L=0.35 W=40 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 710 0 1 {name=l181 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1220 770 0 1 {name=l182 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1220 740 0 1 {name=l183 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 740 0 0 {name=l184 sig_type=std_logic lab=shortb}
