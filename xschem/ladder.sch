v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -700 0 0 {name=p1 lab=vrefp}
C {iopin.sym} -600 -670 0 0 {name=p2 lab=vrefn}
C {opin.sym} -600 -640 0 0 {name=p3 lab=tap0}
C {opin.sym} -600 -610 0 0 {name=p4 lab=tap1}
C {opin.sym} -600 -580 0 0 {name=p5 lab=tap2}
C {opin.sym} -600 -550 0 0 {name=p6 lab=tap3}
C {opin.sym} -600 -520 0 0 {name=p7 lab=tap4}
C {opin.sym} -600 -490 0 0 {name=p8 lab=tap5}
C {opin.sym} -600 -460 0 0 {name=p9 lab=tap6}
C {opin.sym} -600 -430 0 0 {name=p10 lab=tap7}
C {opin.sym} -600 -400 0 0 {name=p11 lab=tap8}
C {opin.sym} -600 -370 0 0 {name=p12 lab=tap9}
C {opin.sym} -600 -340 0 0 {name=p13 lab=tap10}
C {opin.sym} -600 -310 0 0 {name=p14 lab=tap11}
C {opin.sym} -600 -280 0 0 {name=p15 lab=tap12}
C {opin.sym} -600 -250 0 0 {name=p16 lab=tap13}
C {opin.sym} -600 -220 0 0 {name=p17 lab=tap14}
C {opin.sym} -600 -190 0 0 {name=p18 lab=tap15}
C {opin.sym} -600 -160 0 0 {name=p19 lab=tap16}
C {ipin.sym} -600 -130 0 0 {name=p20 lab=pd}
C {ipin.sym} -600 -100 0 0 {name=p21 lab=pdb}
C {iopin.sym} -600 -70 0 0 {name=p22 lab=vdd}
C {iopin.sym} -600 -40 0 0 {name=p23 lab=vss}
T {reference ladder, vrefp at the top} -200 -800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -700 0 0 {name=M1 L=0.35 W=300 nf=30 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -730 0 1 {name=l1 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 20 -670 0 1 {name=l2 sig_type=std_logic lab=tap16}
C {lab_pin.sym} 20 -700 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -700 0 0 {name=l4 sig_type=std_logic lab=pd}
T {W 300 (30 x 10 um) L 0.35: 26 Ohm, 3.2 mV drop at 125 uA, matched to M2; off with Vgs +0.7 V in power-down} 70 -720 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 -500 0 0 {name=R16 W=4 L=1.86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -530 0 1 {name=l5 sig_type=std_logic lab=tap16}
C {lab_pin.sym} 0 -470 0 1 {name=l6 sig_type=std_logic lab=tap15}
C {lab_pin.sym} -20 -500 0 0 {name=l7 sig_type=std_logic lab=vss}
T {W 4 L 1.86: 250 Ohm each, 4 kOhm in all; 1.3 % body mismatch per segment} 30 -520 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 -400 0 0 {name=R15 W=4 L=1.86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -430 0 1 {name=l8 sig_type=std_logic lab=tap15}
C {lab_pin.sym} 0 -370 0 1 {name=l9 sig_type=std_logic lab=tap14}
C {lab_pin.sym} -20 -400 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -300 0 0 {name=R14 W=4 L=1.86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -330 0 1 {name=l11 sig_type=std_logic lab=tap14}
C {lab_pin.sym} 0 -270 0 1 {name=l12 sig_type=std_logic lab=tap13}
C {lab_pin.sym} -20 -300 0 0 {name=l13 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -200 0 0 {name=R13 W=4 L=1.86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -230 0 1 {name=l14 sig_type=std_logic lab=tap13}
C {lab_pin.sym} 0 -170 0 1 {name=l15 sig_type=std_logic lab=tap12}
C {lab_pin.sym} -20 -200 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -100 0 0 {name=R12 W=4 L=1.86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -130 0 1 {name=l17 sig_type=std_logic lab=tap12}
C {lab_pin.sym} 0 -70 0 1 {name=l18 sig_type=std_logic lab=tap11}
C {lab_pin.sym} -20 -100 0 0 {name=l19 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R11 W=4 L=1.86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l20 sig_type=std_logic lab=tap11}
C {lab_pin.sym} 0 30 0 1 {name=l21 sig_type=std_logic lab=tap10}
C {lab_pin.sym} -20 0 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 100 0 0 {name=R10 W=4 L=1.86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 70 0 1 {name=l23 sig_type=std_logic lab=tap10}
C {lab_pin.sym} 0 130 0 1 {name=l24 sig_type=std_logic lab=tap9}
C {lab_pin.sym} -20 100 0 0 {name=l25 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=R9 W=4 L=1.86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 1 {name=l26 sig_type=std_logic lab=tap9}
C {lab_pin.sym} 0 230 0 1 {name=l27 sig_type=std_logic lab=tap8}
C {lab_pin.sym} -20 200 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=R8 W=4 L=1.86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 270 0 1 {name=l29 sig_type=std_logic lab=tap8}
C {lab_pin.sym} 0 330 0 1 {name=l30 sig_type=std_logic lab=tap7}
C {lab_pin.sym} -20 300 0 0 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=R7 W=4 L=1.86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 370 0 1 {name=l32 sig_type=std_logic lab=tap7}
C {lab_pin.sym} 0 430 0 1 {name=l33 sig_type=std_logic lab=tap6}
C {lab_pin.sym} -20 400 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 500 0 0 {name=R6 W=4 L=1.86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 470 0 1 {name=l35 sig_type=std_logic lab=tap6}
C {lab_pin.sym} 0 530 0 1 {name=l36 sig_type=std_logic lab=tap5}
C {lab_pin.sym} -20 500 0 0 {name=l37 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=R5 W=4 L=1.86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 570 0 1 {name=l38 sig_type=std_logic lab=tap5}
C {lab_pin.sym} 0 630 0 1 {name=l39 sig_type=std_logic lab=tap4}
C {lab_pin.sym} -20 600 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 700 0 0 {name=R4 W=4 L=1.86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 670 0 1 {name=l41 sig_type=std_logic lab=tap4}
C {lab_pin.sym} 0 730 0 1 {name=l42 sig_type=std_logic lab=tap3}
C {lab_pin.sym} -20 700 0 0 {name=l43 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 800 0 0 {name=R3 W=4 L=1.86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 770 0 1 {name=l44 sig_type=std_logic lab=tap3}
C {lab_pin.sym} 0 830 0 1 {name=l45 sig_type=std_logic lab=tap2}
C {lab_pin.sym} -20 800 0 0 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 900 0 0 {name=R2 W=4 L=1.86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 870 0 1 {name=l47 sig_type=std_logic lab=tap2}
C {lab_pin.sym} 0 930 0 1 {name=l48 sig_type=std_logic lab=tap1}
C {lab_pin.sym} -20 900 0 0 {name=l49 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 1000 0 0 {name=R1 W=4 L=1.86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 970 0 1 {name=l50 sig_type=std_logic lab=tap1}
C {lab_pin.sym} 0 1030 0 1 {name=l51 sig_type=std_logic lab=tap0}
C {lab_pin.sym} -20 1000 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=M2 L=0.15 W=64 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l53 sig_type=std_logic lab=tap0}
C {lab_pin.sym} 20 1230 0 1 {name=l54 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 20 1200 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 1200 0 0 {name=l56 sig_type=std_logic lab=pdb}
T {W 64 (8 x 8 um) L 0.15: 26 Ohm, the same drop as M1 so the taps stay centred on 0.9 V} 70 1180 0 0 0.15 0.15 {}
T {wire loads} 600 -800 0 0 0.3 0.3 {}
C {capa.sym} 600 -650 0 0 {name=C1 m=1 value=5f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 600 -680 0 1 {name=l57 sig_type=std_logic lab=tap0}
C {lab_pin.sym} 600 -620 0 1 {name=l58 sig_type=std_logic lab=vss}
T {wire-load estimate} 630 -660 0 0 0.15 0.15 {}
C {capa.sym} 800 -650 0 0 {name=C2 m=1 value=5f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 800 -680 0 1 {name=l59 sig_type=std_logic lab=tap1}
C {lab_pin.sym} 800 -620 0 1 {name=l60 sig_type=std_logic lab=vss}
T {wire-load estimate} 830 -660 0 0 0.15 0.15 {}
C {capa.sym} 1000 -650 0 0 {name=C3 m=1 value=5f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 1000 -680 0 1 {name=l61 sig_type=std_logic lab=tap2}
C {lab_pin.sym} 1000 -620 0 1 {name=l62 sig_type=std_logic lab=vss}
T {wire-load estimate} 1030 -660 0 0 0.15 0.15 {}
C {capa.sym} 1200 -650 0 0 {name=C4 m=1 value=5f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 1200 -680 0 1 {name=l63 sig_type=std_logic lab=tap3}
C {lab_pin.sym} 1200 -620 0 1 {name=l64 sig_type=std_logic lab=vss}
T {wire-load estimate} 1230 -660 0 0 0.15 0.15 {}
C {capa.sym} 1400 -650 0 0 {name=C5 m=1 value=5f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 1400 -680 0 1 {name=l65 sig_type=std_logic lab=tap4}
C {lab_pin.sym} 1400 -620 0 1 {name=l66 sig_type=std_logic lab=vss}
T {wire-load estimate} 1430 -660 0 0 0.15 0.15 {}
C {capa.sym} 1600 -650 0 0 {name=C6 m=1 value=5f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 1600 -680 0 1 {name=l67 sig_type=std_logic lab=tap5}
C {lab_pin.sym} 1600 -620 0 1 {name=l68 sig_type=std_logic lab=vss}
T {wire-load estimate} 1630 -660 0 0 0.15 0.15 {}
C {capa.sym} 600 -450 0 0 {name=C7 m=1 value=5f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 600 -480 0 1 {name=l69 sig_type=std_logic lab=tap6}
C {lab_pin.sym} 600 -420 0 1 {name=l70 sig_type=std_logic lab=vss}
T {wire-load estimate} 630 -460 0 0 0.15 0.15 {}
C {capa.sym} 800 -450 0 0 {name=C8 m=1 value=5f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 800 -480 0 1 {name=l71 sig_type=std_logic lab=tap7}
C {lab_pin.sym} 800 -420 0 1 {name=l72 sig_type=std_logic lab=vss}
T {wire-load estimate} 830 -460 0 0 0.15 0.15 {}
C {capa.sym} 1000 -450 0 0 {name=C9 m=1 value=5f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 1000 -480 0 1 {name=l73 sig_type=std_logic lab=tap8}
C {lab_pin.sym} 1000 -420 0 1 {name=l74 sig_type=std_logic lab=vss}
T {wire-load estimate} 1030 -460 0 0 0.15 0.15 {}
C {capa.sym} 1200 -450 0 0 {name=C10 m=1 value=5f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 1200 -480 0 1 {name=l75 sig_type=std_logic lab=tap9}
C {lab_pin.sym} 1200 -420 0 1 {name=l76 sig_type=std_logic lab=vss}
T {wire-load estimate} 1230 -460 0 0 0.15 0.15 {}
C {capa.sym} 1400 -450 0 0 {name=C11 m=1 value=5f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 1400 -480 0 1 {name=l77 sig_type=std_logic lab=tap10}
C {lab_pin.sym} 1400 -420 0 1 {name=l78 sig_type=std_logic lab=vss}
T {wire-load estimate} 1430 -460 0 0 0.15 0.15 {}
C {capa.sym} 1600 -450 0 0 {name=C12 m=1 value=5f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 1600 -480 0 1 {name=l79 sig_type=std_logic lab=tap11}
C {lab_pin.sym} 1600 -420 0 1 {name=l80 sig_type=std_logic lab=vss}
T {wire-load estimate} 1630 -460 0 0 0.15 0.15 {}
C {capa.sym} 600 -250 0 0 {name=C13 m=1 value=5f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 600 -280 0 1 {name=l81 sig_type=std_logic lab=tap12}
C {lab_pin.sym} 600 -220 0 1 {name=l82 sig_type=std_logic lab=vss}
T {wire-load estimate} 630 -260 0 0 0.15 0.15 {}
C {capa.sym} 800 -250 0 0 {name=C14 m=1 value=5f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 800 -280 0 1 {name=l83 sig_type=std_logic lab=tap13}
C {lab_pin.sym} 800 -220 0 1 {name=l84 sig_type=std_logic lab=vss}
T {wire-load estimate} 830 -260 0 0 0.15 0.15 {}
C {capa.sym} 1000 -250 0 0 {name=C15 m=1 value=5f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 1000 -280 0 1 {name=l85 sig_type=std_logic lab=tap14}
C {lab_pin.sym} 1000 -220 0 1 {name=l86 sig_type=std_logic lab=vss}
T {wire-load estimate} 1030 -260 0 0 0.15 0.15 {}
C {capa.sym} 1200 -250 0 0 {name=C16 m=1 value=5f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 1200 -280 0 1 {name=l87 sig_type=std_logic lab=tap15}
C {lab_pin.sym} 1200 -220 0 1 {name=l88 sig_type=std_logic lab=vss}
T {wire-load estimate} 1230 -260 0 0 0.15 0.15 {}
C {capa.sym} 1400 -250 0 0 {name=C17 m=1 value=5f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 1400 -280 0 1 {name=l89 sig_type=std_logic lab=tap16}
C {lab_pin.sym} 1400 -220 0 1 {name=l90 sig_type=std_logic lab=vss}
T {wire-load estimate} 1430 -260 0 0 0.15 0.15 {}
