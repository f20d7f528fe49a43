v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -500 0 0 {name=p1 lab=inp}
C {ipin.sym} -700 -470 0 0 {name=p2 lab=inn}
C {ipin.sym} -700 -440 0 0 {name=p3 lab=refp}
C {ipin.sym} -700 -410 0 0 {name=p4 lab=refn}
C {ipin.sym} -700 -380 0 0 {name=p5 lab=clk}
C {ipin.sym} -700 -230 0 0 {name=p10 lab=pdb}
C {opin.sym} -700 -350 0 0 {name=p6 lab=outp}
C {opin.sym} -700 -320 0 0 {name=p7 lab=outn}
C {iopin.sym} -700 -290 0 0 {name=p8 lab=vdd}
C {iopin.sym} -700 -260 0 0 {name=p9 lab=vss}
T {StrongARM latch, double input pair} -700 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=M0 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 530 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 500 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 500 0 0 {name=l4 sig_type=std_logic lab=ckd}
T {W 1 L 0.15: turns on two inverter delays after clk, once the gate switches are open} 370 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=M1 L=0.5 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l5 sig_type=std_logic lab=xa}
C {lab_pin.sym} 20 330 0 1 {name=l6 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 300 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=l8 sig_type=std_logic lab=gip}
T {W 16 (4 x 4 um) L 0.5, all four equal: 2 x 5.46 mV um / sqrt(WL) = 3.9 mV sigma for the double pair} 70 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 300 0 0 {name=M2 L=0.5 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l9 sig_type=std_logic lab=xb}
C {lab_pin.sym} 620 330 0 1 {name=l10 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 300 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 300 0 0 {name=l12 sig_type=std_logic lab=gin}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 300 0 0 {name=M3 L=0.5 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l13 sig_type=std_logic lab=xb}
C {lab_pin.sym} 220 330 0 1 {name=l14 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 300 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 300 0 0 {name=l16 sig_type=std_logic lab=grp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=M4 L=0.5 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l17 sig_type=std_logic lab=xa}
C {lab_pin.sym} 420 330 0 1 {name=l18 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 300 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 300 0 0 {name=l20 sig_type=std_logic lab=grn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l21 sig_type=std_logic lab=on}
C {lab_pin.sym} 20 130 0 1 {name=l22 sig_type=std_logic lab=xa}
C {lab_pin.sym} 20 100 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=l24 sig_type=std_logic lab=op}
T {W 2 L 0.15 lvt: regeneration at slow_cold with 1.71 V} 70 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 100 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l25 sig_type=std_logic lab=op}
C {lab_pin.sym} 620 130 0 1 {name=l26 sig_type=std_logic lab=xb}
C {lab_pin.sym} 620 100 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 100 0 0 {name=l28 sig_type=std_logic lab=on}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=M7 L=0.35 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -70 0 1 {name=l30 sig_type=std_logic lab=on}
C {lab_pin.sym} 20 -100 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=l32 sig_type=std_logic lab=op}
T {W 3 L 0.35 (lvt minimum): a standard pfet (|Vt| 1.1 V cold) would wait for its node to drop below 0.6 V} 70 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -100 0 0 {name=M8 L=0.35 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -70 0 1 {name=l34 sig_type=std_logic lab=op}
C {lab_pin.sym} 620 -100 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -100 0 0 {name=l36 sig_type=std_logic lab=on}
C {sky130_fd_pr/pfet_01v8.sym} -300 -100 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -130 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 -70 0 1 {name=l38 sig_type=std_logic lab=on}
C {lab_pin.sym} -280 -100 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -320 -100 0 0 {name=l40 sig_type=std_logic lab=clk}
T {W 1 L 0.15: precharge in well under the 5 ns low phase} -230 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -100 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -130 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -70 0 1 {name=l42 sig_type=std_logic lab=op}
C {lab_pin.sym} 920 -100 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 -100 0 0 {name=l44 sig_type=std_logic lab=clk}
C {sky130_fd_pr/pfet_01v8.sym} -300 100 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 70 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 130 0 1 {name=l46 sig_type=std_logic lab=xa}
C {lab_pin.sym} -280 100 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -320 100 0 0 {name=l48 sig_type=std_logic lab=clk}
C {sky130_fd_pr/pfet_01v8.sym} 900 100 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 130 0 1 {name=l50 sig_type=std_logic lab=xb}
C {lab_pin.sym} 920 100 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 100 0 0 {name=l52 sig_type=std_logic lab=clk}
T {xa and xb are precharged too, so no charge from the last decision is left} -300 220 0 0 0.15 0.15 {}
T {NAND SR latch, holds through precharge} 1600 -600 0 0 0.3 0.3 {}
T {on and op see only equal inverters, never the latch state} 1100 -440 0 0 0.15 0.15 {}
T {pfets of the inverters and the latch are hvt: reset holds about 7 um of them off with the full supply across them, and a standard pfet leaks about 0.18 uA per um at fast_hot} 1100 -470 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1100 -400 0 0 {name=MP_on_1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1120 -430 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 -370 0 1 {name=l54 sig_type=std_logic lab=on_1}
C {lab_pin.sym} 1120 -400 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 -400 0 0 {name=l56 sig_type=std_logic lab=on}
T {W 1 / 1 stacked with pdb: small, fixed load on the latch nodes} 1170 -420 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -280 0 0 {name=MN_on_1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -310 0 1 {name=l57 sig_type=std_logic lab=on_1}
C {lab_pin.sym} 1120 -250 0 1 {name=l58 sig_type=std_logic lab=on_stack}
C {lab_pin.sym} 1120 -280 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 -280 0 0 {name=l60 sig_type=std_logic lab=on}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1300 -400 0 0 {name=MP_on_2 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1320 -430 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 -370 0 1 {name=l62 sig_type=std_logic lab=on_2}
C {lab_pin.sym} 1320 -400 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 -400 0 0 {name=l64 sig_type=std_logic lab=on_1}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -280 0 0 {name=MN_on_2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -310 0 1 {name=l65 sig_type=std_logic lab=on_2}
C {lab_pin.sym} 1320 -250 0 1 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 -280 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 -280 0 0 {name=l68 sig_type=std_logic lab=on_1}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1100 100 0 0 {name=MP_op_1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1120 70 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 130 0 1 {name=l70 sig_type=std_logic lab=op_1}
C {lab_pin.sym} 1120 100 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 100 0 0 {name=l72 sig_type=std_logic lab=op}
C {sky130_fd_pr/nfet_01v8.sym} 1100 220 0 0 {name=MN_op_1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 190 0 1 {name=l73 sig_type=std_logic lab=op_1}
C {lab_pin.sym} 1120 250 0 1 {name=l74 sig_type=std_logic lab=op_stack}
C {lab_pin.sym} 1120 220 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 220 0 0 {name=l76 sig_type=std_logic lab=op}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1300 100 0 0 {name=MP_op_2 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1320 70 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 130 0 1 {name=l78 sig_type=std_logic lab=op_2}
C {lab_pin.sym} 1320 100 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 100 0 0 {name=l80 sig_type=std_logic lab=op_1}
C {sky130_fd_pr/nfet_01v8.sym} 1300 220 0 0 {name=MN_op_2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 190 0 1 {name=l81 sig_type=std_logic lab=op_2}
C {lab_pin.sym} 1320 250 0 1 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 220 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 220 0 0 {name=l84 sig_type=std_logic lab=op_1}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 -400 0 0 {name=MPspa L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1620 -430 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 -370 0 1 {name=l86 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1620 -400 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 -400 0 0 {name=l88 sig_type=std_logic lab=on_2}
T {W 2 / 2 L 0.15: drives a logic input and the DAC decode} 1670 -420 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 -400 0 0 {name=MPspb L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1820 -430 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 -370 0 1 {name=l90 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1820 -400 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 -400 0 0 {name=l92 sig_type=std_logic lab=outn}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -250 0 0 {name=MNspa L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -280 0 1 {name=l93 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1620 -220 0 1 {name=l94 sig_type=std_logic lab=sp_mid}
C {lab_pin.sym} 1620 -250 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 -250 0 0 {name=l96 sig_type=std_logic lab=on_2}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -130 0 0 {name=MNspb L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -160 0 1 {name=l97 sig_type=std_logic lab=sp_mid}
C {lab_pin.sym} 1620 -100 0 1 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 -130 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 -130 0 0 {name=l100 sig_type=std_logic lab=outn}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 100 0 0 {name=MPsna L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1620 70 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 130 0 1 {name=l102 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1620 100 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 100 0 0 {name=l104 sig_type=std_logic lab=op_2}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 100 0 0 {name=MPsnb L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1820 70 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 130 0 1 {name=l106 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1820 100 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 100 0 0 {name=l108 sig_type=std_logic lab=outp}
C {sky130_fd_pr/nfet_01v8.sym} 1600 250 0 0 {name=MNsna L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 220 0 1 {name=l109 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1620 280 0 1 {name=l110 sig_type=std_logic lab=sn_mid}
C {lab_pin.sym} 1620 250 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 250 0 0 {name=l112 sig_type=std_logic lab=op_2}
C {sky130_fd_pr/nfet_01v8.sym} 1600 370 0 0 {name=MNsnb L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 340 0 1 {name=l113 sig_type=std_logic lab=sn_mid}
C {lab_pin.sym} 1620 400 0 1 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 370 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 370 0 0 {name=l116 sig_type=std_logic lab=outp}
T {wire loads} 1300 560 0 0 0.3 0.3 {}
C {capa.sym} 1300 700 0 0 {name=C1 m=1 value=2f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 1300 670 0 1 {name=l117 sig_type=std_logic lab=on}
C {lab_pin.sym} 1300 730 0 1 {name=l118 sig_type=std_logic lab=vss}
T {wire-load estimate} 1330 690 0 0 0.15 0.15 {}
C {capa.sym} 1500 700 0 0 {name=C2 m=1 value=2f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 1500 670 0 1 {name=l119 sig_type=std_logic lab=op}
C {lab_pin.sym} 1500 730 0 1 {name=l120 sig_type=std_logic lab=vss}
T {wire-load estimate} 1530 690 0 0 0.15 0.15 {}
C {capa.sym} 1700 700 0 0 {name=C3 m=1 value=1f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 1700 670 0 1 {name=l121 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1700 730 0 1 {name=l122 sig_type=std_logic lab=vss}
T {wire-load estimate} 1730 690 0 0 0.15 0.15 {}
C {capa.sym} 1900 700 0 0 {name=C4 m=1 value=1f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 1900 670 0 1 {name=l123 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1900 730 0 1 {name=l124 sig_type=std_logic lab=vss}
T {wire-load estimate} 1930 690 0 0 0.15 0.15 {}
C {capa.sym} 2100 700 0 0 {name=C5 m=1 value=3f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 2100 670 0 1 {name=l125 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2100 730 0 1 {name=l126 sig_type=std_logic lab=vss}
T {wire-load estimate} 2130 690 0 0 0.15 0.15 {}
C {capa.sym} 2300 700 0 0 {name=C6 m=1 value=3f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 2300 670 0 1 {name=l127 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2300 730 0 1 {name=l128 sig_type=std_logic lab=vss}
T {wire-load estimate} 2330 690 0 0 0.15 0.15 {}
C {capa.sym} 2500 700 0 0 {name=C7 m=1 value=3f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 2500 670 0 1 {name=l129 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2500 730 0 1 {name=l130 sig_type=std_logic lab=vss}
T {wire-load estimate} 2530 690 0 0 0.15 0.15 {}
T {tail clock, delayed behind the gate switches} -700 900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -600 1000 0 0 {name=MI1P L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} -580 970 0 1 {name=l201 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -580 1030 0 1 {name=l202 sig_type=std_logic lab=ckb}
C {lab_pin.sym} -580 1000 0 1 {name=l203 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -620 1000 0 0 {name=l204 sig_type=std_logic lab=clk}
C {sky130_fd_pr/nfet_01v8.sym} -600 1120 0 0 {name=MI1N L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 1090 0 1 {name=l205 sig_type=std_logic lab=ckb}
C {lab_pin.sym} -580 1150 0 1 {name=l206 sig_type=std_logic lab=vss}
C {lab_pin.sym} -580 1120 0 1 {name=l207 sig_type=std_logic lab=vss}
C {lab_pin.sym} -620 1120 0 0 {name=l208 sig_type=std_logic lab=clk}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -400 1000 0 0 {name=MI2P L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} -380 970 0 1 {name=l209 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -380 1030 0 1 {name=l210 sig_type=std_logic lab=ckd}
C {lab_pin.sym} -380 1000 0 1 {name=l211 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -420 1000 0 0 {name=l212 sig_type=std_logic lab=ckb}
C {sky130_fd_pr/nfet_01v8.sym} -400 1120 0 0 {name=MI2N L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 1090 0 1 {name=l213 sig_type=std_logic lab=ckd}
C {lab_pin.sym} -380 1150 0 1 {name=l214 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 1120 0 1 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} -420 1120 0 0 {name=l216 sig_type=std_logic lab=ckb}
T {W 1 / 0.5: ckb opens the nfet switches and ckd starts the tail one inverter delay later} -530 1180 0 0 0.15 0.15 {}
T {gate switches and boost capacitors} -100 900 0 0 0.3 0.3 {}
T {Each input gate is held on its own node while clk is high, so the gates draw their charge from the boost capacitor and the device itself, never from the source. Kicks are then alike on the input and reference pairs whatever drives them.} -100 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1050 0 0 {name=MSIPN L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1020 0 1 {name=l217 sig_type=std_logic lab=gip}
C {lab_pin.sym} 20 1080 0 1 {name=l218 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 1050 0 1 {name=l219 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 1050 0 0 {name=l220 sig_type=std_logic lab=ckb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1170 0 0 {name=MSIPP L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1140 0 1 {name=l221 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 1200 0 1 {name=l222 sig_type=std_logic lab=gip}
C {lab_pin.sym} 20 1170 0 1 {name=l223 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1170 0 0 {name=l224 sig_type=std_logic lab=clk}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 1300 0 0 {name=CBIP model=cap_mim_m3_1 W=2.75 L=2.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 120 1270 0 1 {name=l226 sig_type=std_logic lab=gip}
C {lab_pin.sym} 120 1330 0 1 {name=l227 sig_type=std_logic lab=ckd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1050 0 0 {name=MSINN L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1020 0 1 {name=l228 sig_type=std_logic lab=gin}
C {lab_pin.sym} 320 1080 0 1 {name=l229 sig_type=std_logic lab=inn}
C {lab_pin.sym} 320 1050 0 1 {name=l230 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 1050 0 0 {name=l231 sig_type=std_logic lab=ckb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1170 0 0 {name=MSINP L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1140 0 1 {name=l232 sig_type=std_logic lab=inn}
C {lab_pin.sym} 320 1200 0 1 {name=l233 sig_type=std_logic lab=gin}
C {lab_pin.sym} 320 1170 0 1 {name=l234 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 1170 0 0 {name=l235 sig_type=std_logic lab=clk}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1300 0 0 {name=CBIN model=cap_mim_m3_1 W=2.75 L=2.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 1270 0 1 {name=l237 sig_type=std_logic lab=gin}
C {lab_pin.sym} 420 1330 0 1 {name=l238 sig_type=std_logic lab=ckd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1050 0 0 {name=MSRPN L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1020 0 1 {name=l239 sig_type=std_logic lab=grp}
C {lab_pin.sym} 620 1080 0 1 {name=l240 sig_type=std_logic lab=refp}
C {lab_pin.sym} 620 1050 0 1 {name=l241 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 1050 0 0 {name=l242 sig_type=std_logic lab=ckb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1170 0 0 {name=MSRPP L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1140 0 1 {name=l243 sig_type=std_logic lab=refp}
C {lab_pin.sym} 620 1200 0 1 {name=l244 sig_type=std_logic lab=grp}
C {lab_pin.sym} 620 1170 0 1 {name=l245 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 1170 0 0 {name=l246 sig_type=std_logic lab=clk}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1300 0 0 {name=CBRP model=cap_mim_m3_1 W=2.75 L=2.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 1270 0 1 {name=l248 sig_type=std_logic lab=grp}
C {lab_pin.sym} 720 1330 0 1 {name=l249 sig_type=std_logic lab=ckd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1050 0 0 {name=MSRNN L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 1020 0 1 {name=l250 sig_type=std_logic lab=grn}
C {lab_pin.sym} 920 1080 0 1 {name=l251 sig_type=std_logic lab=refn}
C {lab_pin.sym} 920 1050 0 1 {name=l252 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 1050 0 0 {name=l253 sig_type=std_logic lab=ckb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1170 0 0 {name=MSRNP L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 1140 0 1 {name=l254 sig_type=std_logic lab=refn}
C {lab_pin.sym} 920 1200 0 1 {name=l255 sig_type=std_logic lab=grn}
C {lab_pin.sym} 920 1170 0 1 {name=l256 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1170 0 0 {name=l257 sig_type=std_logic lab=clk}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 1300 0 0 {name=CBRN model=cap_mim_m3_1 W=2.75 L=2.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 1020 1270 0 1 {name=l259 sig_type=std_logic lab=grn}
C {lab_pin.sym} 1020 1330 0 1 {name=l260 sig_type=std_logic lab=ckd}
T {nfet lvt W 0.42 L 0.15 with pfet lvt W 0.42 L 0.35: smallest sizes, for little charge injection; together they pass 0.65 to 1.15 V at slow_cold} 50 1050 0 0 0.15 0.15 {}
T {15 fF each: ckd lifts the held gates while the source falls. Without them the gates follow the source and the pair takes about 2.7 ns at tt.} 150 1360 0 0 0.15 0.15 {}
T {wire loads on the held gates} 1300 900 0 0 0.3 0.3 {}
C {capa.sym} 1300 1000 0 0 {name=C8 m=1 value=1f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 1300 970 0 1 {name=l261 sig_type=std_logic lab=gip}
C {lab_pin.sym} 1300 1030 0 1 {name=l262 sig_type=std_logic lab=vss}
T {wire-load estimate} 1330 990 0 0 0.15 0.15 {}
C {capa.sym} 1500 1000 0 0 {name=C9 m=1 value=1f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 1500 970 0 1 {name=l263 sig_type=std_logic lab=gin}
C {lab_pin.sym} 1500 1030 0 1 {name=l264 sig_type=std_logic lab=vss}
T {wire-load estimate} 1530 990 0 0 0.15 0.15 {}
C {capa.sym} 1700 1000 0 0 {name=C10 m=1 value=1f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 1700 970 0 1 {name=l265 sig_type=std_logic lab=grp}
C {lab_pin.sym} 1700 1030 0 1 {name=l266 sig_type=std_logic lab=vss}
T {wire-load estimate} 1730 990 0 0 0.15 0.15 {}
C {capa.sym} 1900 1000 0 0 {name=C11 m=1 value=1f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 1900 970 0 1 {name=l267 sig_type=std_logic lab=grn}
C {lab_pin.sym} 1900 1030 0 1 {name=l268 sig_type=std_logic lab=vss}
T {wire-load estimate} 1930 990 0 0 0.15 0.15 {}
C {capa.sym} 2100 1000 0 0 {name=C12 m=1 value=1f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 2100 970 0 1 {name=l269 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 2100 1030 0 1 {name=l270 sig_type=std_logic lab=vss}
T {wire-load estimate} 2130 990 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 -200 0 0 {name=MN_on_1b L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 -230 0 1 {name=lronn0 sig_type=std_logic lab=on_stack}
C {lab_pin.sym} 1200 -170 0 1 {name=lronn1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 -200 0 1 {name=lronn2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 -200 0 0 {name=lronn3 sig_type=std_logic lab=pdb}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1180 -400 0 0 {name=MP_on_1b L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1200 -430 0 1 {name=lronp0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 -370 0 1 {name=lronp1 sig_type=std_logic lab=on_1}
C {lab_pin.sym} 1200 -400 0 1 {name=lronp2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 -400 0 0 {name=lronp3 sig_type=std_logic lab=pdb}
T {NAND with pdb: pdb low holds on_1 high, so the latch input after it is low} 1240 -220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 300 0 0 {name=MN_op_1b L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 270 0 1 {name=lropn0 sig_type=std_logic lab=op_stack}
C {lab_pin.sym} 1200 330 0 1 {name=lropn1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 300 0 1 {name=lropn2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 300 0 0 {name=lropn3 sig_type=std_logic lab=pdb}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1180 100 0 0 {name=MP_op_1b L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1200 70 0 1 {name=lropp0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 130 0 1 {name=lropp1 sig_type=std_logic lab=op_1}
C {lab_pin.sym} 1200 100 0 1 {name=lropp2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 100 0 0 {name=lropp3 sig_type=std_logic lab=pdb}
T {NAND with pdb: pdb low holds op_1 high, so the latch input after it is low} 1240 280 0 0 0.15 0.15 {}
