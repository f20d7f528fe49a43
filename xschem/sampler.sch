v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=in}
C {opin.sym} -300 -170 0 0 {name=p2 lab=out}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=clk}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=clkb}
C {iopin.sym} -300 -80 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -50 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=M1 L=0.35 W=40 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 130 0 1 {name=l2 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 100 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=l4 sig_type=std_logic lab=clk}
T {W 40 (8 x 5 um) L 0.35: with M2, below 200 Ohm at 0.95 V, slow_cold} 70 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=M2 L=0.35 W=100 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l5 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 -70 0 1 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -100 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=l8 sig_type=std_logic lab=clkb}
T {W 100 (20 x 5 um) L 0.35: carries the upper half of the range at ss, 1.71 V} 70 -120 0 0 0.15 0.15 {}
