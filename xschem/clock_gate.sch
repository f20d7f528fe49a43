v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -700 0 0 {name=p_p1 lab=p1}
C {ipin.sym} -600 -670 0 0 {name=p_p1e lab=p1e}
C {ipin.sym} -600 -640 0 0 {name=p_p2 lab=p2}
C {ipin.sym} -600 -610 0 0 {name=p_p2e lab=p2e}
C {ipin.sym} -600 -580 0 0 {name=p_en lab=en}
C {ipin.sym} -600 -550 0 0 {name=p_pre lab=pre}
C {opin.sym} -400 -700 0 0 {name=p_s1 lab=s1}
C {opin.sym} -400 -670 0 0 {name=p_s1b lab=s1b}
C {opin.sym} -400 -640 0 0 {name=p_s1e lab=s1e}
C {opin.sym} -400 -610 0 0 {name=p_s1eb lab=s1eb}
C {opin.sym} -400 -580 0 0 {name=p_s2 lab=s2}
C {opin.sym} -400 -550 0 0 {name=p_s2b lab=s2b}
C {opin.sym} -400 -520 0 0 {name=p_s2e lab=s2e}
C {opin.sym} -400 -490 0 0 {name=p_s2eb lab=s2eb}
C {opin.sym} -400 -460 0 0 {name=p_c1 lab=c1}
C {opin.sym} -400 -430 0 0 {name=p_c2 lab=c2}
C {opin.sym} -400 -400 0 0 {name=p_cpre lab=cpre}
C {opin.sym} -400 -370 0 0 {name=p_cpreb lab=cpreb}
C {iopin.sym} -200 -700 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -200 -670 0 0 {name=p_vss lab=vss}
T {Clock gate: every switch phase and comparator clock is held off while en is low} -600 -800 0 0 0.4 0.4 {}
T {Each gate has the devices of the hd cell of the same drive (nand2_4, clkinv_8 and so on), hvt pfets included. The parallel fingers of a cell are one instance with mult, whose junctions are those of fingers that share their diffusions, (N + 1) / 2N of a lone finger's. With nf in place of mult the kit's binned models lose about 9% of a 1 um pfet's current, and a 0.42 um nfet of 16 fingers has no valid model. The cells as the kit lists them are 279 instances, which a whole-ADC run spends about 30 s expanding; these are 64.} -600 -760 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=Ms1_gate_n0 L=0.15 W=0.65 nf=1 mult=4
ad="'W * 0.29 * 5 / 8'" pd="'2 * (W + 0.29) * 5 / 8'"
as="'W * 0.29 * 5 / 8'" ps="'2 * (W + 0.29) * 5 / 8'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=lk1 sig_type=std_logic lab=s1_n}
C {lab_pin.sym} 20 -370 0 1 {name=lk2 sig_type=std_logic lab=s1_gate_mid}
C {lab_pin.sym} 20 -400 0 1 {name=lk3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -400 0 0 {name=lk4 sig_type=std_logic lab=en}
C {sky130_fd_pr/nfet_01v8.sym} 140 -400 0 0 {name=Ms1_gate_n1 L=0.15 W=0.65 nf=1 mult=4
ad="'W * 0.29 * 5 / 8'" pd="'2 * (W + 0.29) * 5 / 8'"
as="'W * 0.29 * 5 / 8'" ps="'2 * (W + 0.29) * 5 / 8'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 -430 0 1 {name=lk5 sig_type=std_logic lab=s1_gate_mid}
C {lab_pin.sym} 160 -370 0 1 {name=lk6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 160 -400 0 1 {name=lk7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 -400 0 0 {name=lk8 sig_type=std_logic lab=p1}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 280 -400 0 0 {name=Ms1_gate_p2 L=0.15 W=1 nf=1 mult=4
ad="'W * 0.29 * 5 / 8'" pd="'2 * (W + 0.29) * 5 / 8'"
as="'W * 0.29 * 5 / 8'" ps="'2 * (W + 0.29) * 5 / 8'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 300 -430 0 1 {name=lk9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 -370 0 1 {name=lk10 sig_type=std_logic lab=s1_n}
C {lab_pin.sym} 300 -400 0 1 {name=lk11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 -400 0 0 {name=lk12 sig_type=std_logic lab=en}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 420 -400 0 0 {name=Ms1_gate_p3 L=0.15 W=1 nf=1 mult=4
ad="'W * 0.29 * 5 / 8'" pd="'2 * (W + 0.29) * 5 / 8'"
as="'W * 0.29 * 5 / 8'" ps="'2 * (W + 0.29) * 5 / 8'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 440 -430 0 1 {name=lk13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 -370 0 1 {name=lk14 sig_type=std_logic lab=s1_n}
C {lab_pin.sym} 440 -400 0 1 {name=lk15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 -400 0 0 {name=lk16 sig_type=std_logic lab=p1}
T {gates p1 with en, four fingers to drive both branches} -60 -365 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -440 0 0 {name=Ms1_drive_p0 L=0.15 W=1 nf=1 mult=12
ad="'W * 0.29 * 13 / 24'" pd="'2 * (W + 0.29) * 13 / 24'"
as="'W * 0.29 * 13 / 24'" ps="'2 * (W + 0.29) * 13 / 24'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 320 -470 0 1 {name=lk17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -410 0 1 {name=lk18 sig_type=std_logic lab=s1}
C {lab_pin.sym} 320 -440 0 1 {name=lk19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -440 0 0 {name=lk20 sig_type=std_logic lab=s1_n}
C {sky130_fd_pr/nfet_01v8.sym} 440 -440 0 0 {name=Ms1_drive_n1 L=0.15 W=0.42 nf=1 mult=8
ad="'W * 0.29 * 9 / 16'" pd="'2 * (W + 0.29) * 9 / 16'"
as="'W * 0.29 * 9 / 16'" ps="'2 * (W + 0.29) * 9 / 16'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -470 0 1 {name=lk21 sig_type=std_logic lab=s1}
C {lab_pin.sym} 460 -410 0 1 {name=lk22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 -440 0 1 {name=lk23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -440 0 0 {name=lk24 sig_type=std_logic lab=s1_n}
T {TG gates of stage-1 sampling and stage-2 amplifying (about 0.5 pF), pfets 1.5 times the nfet width for equal rise and fall} 260 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 150 -340 0 0 {name=Ms1_split_p0 L=0.15 W=1 nf=1 mult=3
ad="'W * 0.29 * 4 / 6'" pd="'2 * (W + 0.29) * 4 / 6'"
as="'W * 0.29 * 4 / 6'" ps="'2 * (W + 0.29) * 4 / 6'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 170 -370 0 1 {name=lk25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 170 -310 0 1 {name=lk26 sig_type=std_logic lab=s1_p}
C {lab_pin.sym} 170 -340 0 1 {name=lk27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 130 -340 0 0 {name=lk28 sig_type=std_logic lab=s1_n}
C {sky130_fd_pr/nfet_01v8.sym} 290 -340 0 0 {name=Ms1_split_n1 L=0.15 W=0.42 nf=1 mult=2
ad="'W * 0.29 * 3 / 4'" pd="'2 * (W + 0.29) * 3 / 4'"
as="'W * 0.29 * 3 / 4'" ps="'2 * (W + 0.29) * 3 / 4'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 310 -370 0 1 {name=lk29 sig_type=std_logic lab=s1_p}
C {lab_pin.sym} 310 -310 0 1 {name=lk30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 310 -340 0 1 {name=lk31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 270 -340 0 0 {name=lk32 sig_type=std_logic lab=s1_n}
T {small stage, the only delay between the pair} 110 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -340 0 0 {name=Ms1b_drive_p0 L=0.15 W=1 nf=1 mult=12
ad="'W * 0.29 * 13 / 24'" pd="'2 * (W + 0.29) * 13 / 24'"
as="'W * 0.29 * 13 / 24'" ps="'2 * (W + 0.29) * 13 / 24'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 320 -370 0 1 {name=lk33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -310 0 1 {name=lk34 sig_type=std_logic lab=s1b}
C {lab_pin.sym} 320 -340 0 1 {name=lk35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -340 0 0 {name=lk36 sig_type=std_logic lab=s1_p}
C {sky130_fd_pr/nfet_01v8.sym} 440 -340 0 0 {name=Ms1b_drive_n1 L=0.15 W=0.42 nf=1 mult=8
ad="'W * 0.29 * 9 / 16'" pd="'2 * (W + 0.29) * 9 / 16'"
as="'W * 0.29 * 9 / 16'" ps="'2 * (W + 0.29) * 9 / 16'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -370 0 1 {name=lk37 sig_type=std_logic lab=s1b}
C {lab_pin.sym} 460 -310 0 1 {name=lk38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 -340 0 1 {name=lk39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -340 0 0 {name=lk40 sig_type=std_logic lab=s1_p}
T {same devices as the true side, so both edges match} 260 -320 0 0 0.25 0.25 {}
C {capa.sym} 650 -430 0 0 {name=Cwire_s1 m=1 value=150f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 650 -460 0 1 {name=l10 sig_type=std_logic lab=s1}
C {lab_pin.sym} 650 -400 0 1 {name=l11 sig_type=std_logic lab=vss}
T {estimated wire load, 150f} 670 -440 0 0 0.25 0.25 {}
C {capa.sym} 850 -430 0 0 {name=Cwire_s1b m=1 value=150f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 850 -460 0 1 {name=l12 sig_type=std_logic lab=s1b}
C {lab_pin.sym} 850 -400 0 1 {name=l13 sig_type=std_logic lab=vss}
T {estimated wire load, 150f} 870 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -180 0 0 {name=Ms2_gate_n0 L=0.15 W=0.65 nf=1 mult=4
ad="'W * 0.29 * 5 / 8'" pd="'2 * (W + 0.29) * 5 / 8'"
as="'W * 0.29 * 5 / 8'" ps="'2 * (W + 0.29) * 5 / 8'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -210 0 1 {name=lk41 sig_type=std_logic lab=s2_n}
C {lab_pin.sym} 20 -150 0 1 {name=lk42 sig_type=std_logic lab=s2_gate_mid}
C {lab_pin.sym} 20 -180 0 1 {name=lk43 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -180 0 0 {name=lk44 sig_type=std_logic lab=en}
C {sky130_fd_pr/nfet_01v8.sym} 140 -180 0 0 {name=Ms2_gate_n1 L=0.15 W=0.65 nf=1 mult=4
ad="'W * 0.29 * 5 / 8'" pd="'2 * (W + 0.29) * 5 / 8'"
as="'W * 0.29 * 5 / 8'" ps="'2 * (W + 0.29) * 5 / 8'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 -210 0 1 {name=lk45 sig_type=std_logic lab=s2_gate_mid}
C {lab_pin.sym} 160 -150 0 1 {name=lk46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 160 -180 0 1 {name=lk47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 -180 0 0 {name=lk48 sig_type=std_logic lab=p2}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 280 -180 0 0 {name=Ms2_gate_p2 L=0.15 W=1 nf=1 mult=4
ad="'W * 0.29 * 5 / 8'" pd="'2 * (W + 0.29) * 5 / 8'"
as="'W * 0.29 * 5 / 8'" ps="'2 * (W + 0.29) * 5 / 8'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 300 -210 0 1 {name=lk49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 -150 0 1 {name=lk50 sig_type=std_logic lab=s2_n}
C {lab_pin.sym} 300 -180 0 1 {name=lk51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 -180 0 0 {name=lk52 sig_type=std_logic lab=en}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 420 -180 0 0 {name=Ms2_gate_p3 L=0.15 W=1 nf=1 mult=4
ad="'W * 0.29 * 5 / 8'" pd="'2 * (W + 0.29) * 5 / 8'"
as="'W * 0.29 * 5 / 8'" ps="'2 * (W + 0.29) * 5 / 8'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 440 -210 0 1 {name=lk53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 -150 0 1 {name=lk54 sig_type=std_logic lab=s2_n}
C {lab_pin.sym} 440 -180 0 1 {name=lk55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 -180 0 0 {name=lk56 sig_type=std_logic lab=p2}
T {gates p2 with en, four fingers to drive both branches} -60 -145 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -220 0 0 {name=Ms2_drive_p0 L=0.15 W=1 nf=1 mult=12
ad="'W * 0.29 * 13 / 24'" pd="'2 * (W + 0.29) * 13 / 24'"
as="'W * 0.29 * 13 / 24'" ps="'2 * (W + 0.29) * 13 / 24'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 320 -250 0 1 {name=lk57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -190 0 1 {name=lk58 sig_type=std_logic lab=s2}
C {lab_pin.sym} 320 -220 0 1 {name=lk59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -220 0 0 {name=lk60 sig_type=std_logic lab=s2_n}
C {sky130_fd_pr/nfet_01v8.sym} 440 -220 0 0 {name=Ms2_drive_n1 L=0.15 W=0.42 nf=1 mult=8
ad="'W * 0.29 * 9 / 16'" pd="'2 * (W + 0.29) * 9 / 16'"
as="'W * 0.29 * 9 / 16'" ps="'2 * (W + 0.29) * 9 / 16'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -250 0 1 {name=lk61 sig_type=std_logic lab=s2}
C {lab_pin.sym} 460 -190 0 1 {name=lk62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 -220 0 1 {name=lk63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -220 0 0 {name=lk64 sig_type=std_logic lab=s2_n}
T {TG gates of stage-1 amplifying and stage-2 sampling (about 0.5 pF), pfets 1.5 times the nfet width for equal rise and fall} 260 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 150 -120 0 0 {name=Ms2_split_p0 L=0.15 W=1 nf=1 mult=3
ad="'W * 0.29 * 4 / 6'" pd="'2 * (W + 0.29) * 4 / 6'"
as="'W * 0.29 * 4 / 6'" ps="'2 * (W + 0.29) * 4 / 6'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 170 -150 0 1 {name=lk65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 170 -90 0 1 {name=lk66 sig_type=std_logic lab=s2_p}
C {lab_pin.sym} 170 -120 0 1 {name=lk67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 130 -120 0 0 {name=lk68 sig_type=std_logic lab=s2_n}
C {sky130_fd_pr/nfet_01v8.sym} 290 -120 0 0 {name=Ms2_split_n1 L=0.15 W=0.42 nf=1 mult=2
ad="'W * 0.29 * 3 / 4'" pd="'2 * (W + 0.29) * 3 / 4'"
as="'W * 0.29 * 3 / 4'" ps="'2 * (W + 0.29) * 3 / 4'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 310 -150 0 1 {name=lk69 sig_type=std_logic lab=s2_p}
C {lab_pin.sym} 310 -90 0 1 {name=lk70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 310 -120 0 1 {name=lk71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 270 -120 0 0 {name=lk72 sig_type=std_logic lab=s2_n}
T {small stage, the only delay between the pair} 110 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -120 0 0 {name=Ms2b_drive_p0 L=0.15 W=1 nf=1 mult=12
ad="'W * 0.29 * 13 / 24'" pd="'2 * (W + 0.29) * 13 / 24'"
as="'W * 0.29 * 13 / 24'" ps="'2 * (W + 0.29) * 13 / 24'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 320 -150 0 1 {name=lk73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -90 0 1 {name=lk74 sig_type=std_logic lab=s2b}
C {lab_pin.sym} 320 -120 0 1 {name=lk75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -120 0 0 {name=lk76 sig_type=std_logic lab=s2_p}
C {sky130_fd_pr/nfet_01v8.sym} 440 -120 0 0 {name=Ms2b_drive_n1 L=0.15 W=0.42 nf=1 mult=8
ad="'W * 0.29 * 9 / 16'" pd="'2 * (W + 0.29) * 9 / 16'"
as="'W * 0.29 * 9 / 16'" ps="'2 * (W + 0.29) * 9 / 16'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -150 0 1 {name=lk77 sig_type=std_logic lab=s2b}
C {lab_pin.sym} 460 -90 0 1 {name=lk78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 -120 0 1 {name=lk79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -120 0 0 {name=lk80 sig_type=std_logic lab=s2_p}
T {same devices as the true side, so both edges match} 260 -100 0 0 0.25 0.25 {}
C {capa.sym} 650 -210 0 0 {name=Cwire_s2 m=1 value=150f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 650 -240 0 1 {name=l23 sig_type=std_logic lab=s2}
C {lab_pin.sym} 650 -180 0 1 {name=l24 sig_type=std_logic lab=vss}
T {estimated wire load, 150f} 670 -220 0 0 0.25 0.25 {}
C {capa.sym} 850 -210 0 0 {name=Cwire_s2b m=1 value=150f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 850 -240 0 1 {name=l25 sig_type=std_logic lab=s2b}
C {lab_pin.sym} 850 -180 0 1 {name=l26 sig_type=std_logic lab=vss}
T {estimated wire load, 150f} 870 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=Ms1e_gate_n0 L=0.15 W=0.65 nf=1 mult=2
ad="'W * 0.29 * 3 / 4'" pd="'2 * (W + 0.29) * 3 / 4'"
as="'W * 0.29 * 3 / 4'" ps="'2 * (W + 0.29) * 3 / 4'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 10 0 1 {name=lk81 sig_type=std_logic lab=s1e_n}
C {lab_pin.sym} 20 70 0 1 {name=lk82 sig_type=std_logic lab=s1e_gate_mid}
C {lab_pin.sym} 20 40 0 1 {name=lk83 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 40 0 0 {name=lk84 sig_type=std_logic lab=en}
C {sky130_fd_pr/nfet_01v8.sym} 140 40 0 0 {name=Ms1e_gate_n1 L=0.15 W=0.65 nf=1 mult=2
ad="'W * 0.29 * 3 / 4'" pd="'2 * (W + 0.29) * 3 / 4'"
as="'W * 0.29 * 3 / 4'" ps="'2 * (W + 0.29) * 3 / 4'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 10 0 1 {name=lk85 sig_type=std_logic lab=s1e_gate_mid}
C {lab_pin.sym} 160 70 0 1 {name=lk86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 160 40 0 1 {name=lk87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 40 0 0 {name=lk88 sig_type=std_logic lab=p1e}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 280 40 0 0 {name=Ms1e_gate_p2 L=0.15 W=1 nf=1 mult=2
ad="'W * 0.29 * 3 / 4'" pd="'2 * (W + 0.29) * 3 / 4'"
as="'W * 0.29 * 3 / 4'" ps="'2 * (W + 0.29) * 3 / 4'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 300 10 0 1 {name=lk89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 70 0 1 {name=lk90 sig_type=std_logic lab=s1e_n}
C {lab_pin.sym} 300 40 0 1 {name=lk91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 40 0 0 {name=lk92 sig_type=std_logic lab=en}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 420 40 0 0 {name=Ms1e_gate_p3 L=0.15 W=1 nf=1 mult=2
ad="'W * 0.29 * 3 / 4'" pd="'2 * (W + 0.29) * 3 / 4'"
as="'W * 0.29 * 3 / 4'" ps="'2 * (W + 0.29) * 3 / 4'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 440 10 0 1 {name=lk93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 70 0 1 {name=lk94 sig_type=std_logic lab=s1e_n}
C {lab_pin.sym} 440 40 0 1 {name=lk95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 40 0 0 {name=lk96 sig_type=std_logic lab=p1e}
T {gates p1e with en, two fingers to drive both branches} -60 75 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 0 0 0 {name=Ms1e_drive_p0 L=0.15 W=1 nf=1 mult=6
ad="'W * 0.29 * 7 / 12'" pd="'2 * (W + 0.29) * 7 / 12'"
as="'W * 0.29 * 7 / 12'" ps="'2 * (W + 0.29) * 7 / 12'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=lk97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 30 0 1 {name=lk98 sig_type=std_logic lab=s1e}
C {lab_pin.sym} 320 0 0 1 {name=lk99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=lk100 sig_type=std_logic lab=s1e_n}
C {sky130_fd_pr/nfet_01v8.sym} 440 0 0 0 {name=Ms1e_drive_n1 L=0.15 W=0.42 nf=1 mult=4
ad="'W * 0.29 * 5 / 8'" pd="'2 * (W + 0.29) * 5 / 8'"
as="'W * 0.29 * 5 / 8'" ps="'2 * (W + 0.29) * 5 / 8'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -30 0 1 {name=lk101 sig_type=std_logic lab=s1e}
C {lab_pin.sym} 460 30 0 1 {name=lk102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 0 0 1 {name=lk103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=lk104 sig_type=std_logic lab=s1e_n}
T {top-plate switches of stage 1 alone (about 0.2 pF), pfets 1.5 times the nfet width for equal rise and fall} 260 20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 150 100 0 0 {name=Ms1e_split_p0 L=0.15 W=0.84 nf=1 mult=2
ad="'W * 0.29 * 3 / 4'" pd="'2 * (W + 0.29) * 3 / 4'"
as="'W * 0.29 * 3 / 4'" ps="'2 * (W + 0.29) * 3 / 4'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 170 70 0 1 {name=lk105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 170 130 0 1 {name=lk106 sig_type=std_logic lab=s1e_p}
C {lab_pin.sym} 170 100 0 1 {name=lk107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 130 100 0 0 {name=lk108 sig_type=std_logic lab=s1e_n}
C {sky130_fd_pr/nfet_01v8.sym} 290 100 0 0 {name=Ms1e_split_n1 L=0.15 W=0.42 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 310 70 0 1 {name=lk109 sig_type=std_logic lab=s1e_p}
C {lab_pin.sym} 310 130 0 1 {name=lk110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 310 100 0 1 {name=lk111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 270 100 0 0 {name=lk112 sig_type=std_logic lab=s1e_n}
T {small stage, the only delay between the pair} 110 120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 100 0 0 {name=Ms1eb_drive_p0 L=0.15 W=1 nf=1 mult=6
ad="'W * 0.29 * 7 / 12'" pd="'2 * (W + 0.29) * 7 / 12'"
as="'W * 0.29 * 7 / 12'" ps="'2 * (W + 0.29) * 7 / 12'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=lk113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 130 0 1 {name=lk114 sig_type=std_logic lab=s1eb}
C {lab_pin.sym} 320 100 0 1 {name=lk115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 100 0 0 {name=lk116 sig_type=std_logic lab=s1e_p}
C {sky130_fd_pr/nfet_01v8.sym} 440 100 0 0 {name=Ms1eb_drive_n1 L=0.15 W=0.42 nf=1 mult=4
ad="'W * 0.29 * 5 / 8'" pd="'2 * (W + 0.29) * 5 / 8'"
as="'W * 0.29 * 5 / 8'" ps="'2 * (W + 0.29) * 5 / 8'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 70 0 1 {name=lk117 sig_type=std_logic lab=s1eb}
C {lab_pin.sym} 460 130 0 1 {name=lk118 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 100 0 1 {name=lk119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 100 0 0 {name=lk120 sig_type=std_logic lab=s1e_p}
T {same devices as the true side, so both edges match} 260 120 0 0 0.25 0.25 {}
C {capa.sym} 650 10 0 0 {name=Cwire_s1e m=1 value=80f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 650 -20 0 1 {name=l36 sig_type=std_logic lab=s1e}
C {lab_pin.sym} 650 40 0 1 {name=l37 sig_type=std_logic lab=vss}
T {estimated wire load, 80f} 670 0 0 0 0.25 0.25 {}
C {capa.sym} 850 10 0 0 {name=Cwire_s1eb m=1 value=80f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 850 -20 0 1 {name=l38 sig_type=std_logic lab=s1eb}
C {lab_pin.sym} 850 40 0 1 {name=l39 sig_type=std_logic lab=vss}
T {estimated wire load, 80f} 870 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=Ms2e_gate_n0 L=0.15 W=0.65 nf=1 mult=2
ad="'W * 0.29 * 3 / 4'" pd="'2 * (W + 0.29) * 3 / 4'"
as="'W * 0.29 * 3 / 4'" ps="'2 * (W + 0.29) * 3 / 4'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=lk121 sig_type=std_logic lab=s2e_n}
C {lab_pin.sym} 20 290 0 1 {name=lk122 sig_type=std_logic lab=s2e_gate_mid}
C {lab_pin.sym} 20 260 0 1 {name=lk123 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 260 0 0 {name=lk124 sig_type=std_logic lab=en}
C {sky130_fd_pr/nfet_01v8.sym} 140 260 0 0 {name=Ms2e_gate_n1 L=0.15 W=0.65 nf=1 mult=2
ad="'W * 0.29 * 3 / 4'" pd="'2 * (W + 0.29) * 3 / 4'"
as="'W * 0.29 * 3 / 4'" ps="'2 * (W + 0.29) * 3 / 4'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 230 0 1 {name=lk125 sig_type=std_logic lab=s2e_gate_mid}
C {lab_pin.sym} 160 290 0 1 {name=lk126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 160 260 0 1 {name=lk127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 260 0 0 {name=lk128 sig_type=std_logic lab=p2e}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 280 260 0 0 {name=Ms2e_gate_p2 L=0.15 W=1 nf=1 mult=2
ad="'W * 0.29 * 3 / 4'" pd="'2 * (W + 0.29) * 3 / 4'"
as="'W * 0.29 * 3 / 4'" ps="'2 * (W + 0.29) * 3 / 4'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 300 230 0 1 {name=lk129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 290 0 1 {name=lk130 sig_type=std_logic lab=s2e_n}
C {lab_pin.sym} 300 260 0 1 {name=lk131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 260 0 0 {name=lk132 sig_type=std_logic lab=en}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 420 260 0 0 {name=Ms2e_gate_p3 L=0.15 W=1 nf=1 mult=2
ad="'W * 0.29 * 3 / 4'" pd="'2 * (W + 0.29) * 3 / 4'"
as="'W * 0.29 * 3 / 4'" ps="'2 * (W + 0.29) * 3 / 4'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 440 230 0 1 {name=lk133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 290 0 1 {name=lk134 sig_type=std_logic lab=s2e_n}
C {lab_pin.sym} 440 260 0 1 {name=lk135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 260 0 0 {name=lk136 sig_type=std_logic lab=p2e}
T {gates p2e with en, two fingers to drive both branches} -60 295 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 220 0 0 {name=Ms2e_drive_p0 L=0.15 W=1 nf=1 mult=6
ad="'W * 0.29 * 7 / 12'" pd="'2 * (W + 0.29) * 7 / 12'"
as="'W * 0.29 * 7 / 12'" ps="'2 * (W + 0.29) * 7 / 12'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 320 190 0 1 {name=lk137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 250 0 1 {name=lk138 sig_type=std_logic lab=s2e}
C {lab_pin.sym} 320 220 0 1 {name=lk139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 220 0 0 {name=lk140 sig_type=std_logic lab=s2e_n}
C {sky130_fd_pr/nfet_01v8.sym} 440 220 0 0 {name=Ms2e_drive_n1 L=0.15 W=0.42 nf=1 mult=4
ad="'W * 0.29 * 5 / 8'" pd="'2 * (W + 0.29) * 5 / 8'"
as="'W * 0.29 * 5 / 8'" ps="'2 * (W + 0.29) * 5 / 8'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 190 0 1 {name=lk141 sig_type=std_logic lab=s2e}
C {lab_pin.sym} 460 250 0 1 {name=lk142 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 220 0 1 {name=lk143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 220 0 0 {name=lk144 sig_type=std_logic lab=s2e_n}
T {top-plate switches of stage 2 alone (about 0.2 pF), pfets 1.5 times the nfet width for equal rise and fall} 260 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 150 320 0 0 {name=Ms2e_split_p0 L=0.15 W=0.84 nf=1 mult=2
ad="'W * 0.29 * 3 / 4'" pd="'2 * (W + 0.29) * 3 / 4'"
as="'W * 0.29 * 3 / 4'" ps="'2 * (W + 0.29) * 3 / 4'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 170 290 0 1 {name=lk145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 170 350 0 1 {name=lk146 sig_type=std_logic lab=s2e_p}
C {lab_pin.sym} 170 320 0 1 {name=lk147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 130 320 0 0 {name=lk148 sig_type=std_logic lab=s2e_n}
C {sky130_fd_pr/nfet_01v8.sym} 290 320 0 0 {name=Ms2e_split_n1 L=0.15 W=0.42 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 310 290 0 1 {name=lk149 sig_type=std_logic lab=s2e_p}
C {lab_pin.sym} 310 350 0 1 {name=lk150 sig_type=std_logic lab=vss}
C {lab_pin.sym} 310 320 0 1 {name=lk151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 270 320 0 0 {name=lk152 sig_type=std_logic lab=s2e_n}
T {small stage, the only delay between the pair} 110 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 320 0 0 {name=Ms2eb_drive_p0 L=0.15 W=1 nf=1 mult=6
ad="'W * 0.29 * 7 / 12'" pd="'2 * (W + 0.29) * 7 / 12'"
as="'W * 0.29 * 7 / 12'" ps="'2 * (W + 0.29) * 7 / 12'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 320 290 0 1 {name=lk153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 350 0 1 {name=lk154 sig_type=std_logic lab=s2eb}
C {lab_pin.sym} 320 320 0 1 {name=lk155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 320 0 0 {name=lk156 sig_type=std_logic lab=s2e_p}
C {sky130_fd_pr/nfet_01v8.sym} 440 320 0 0 {name=Ms2eb_drive_n1 L=0.15 W=0.42 nf=1 mult=4
ad="'W * 0.29 * 5 / 8'" pd="'2 * (W + 0.29) * 5 / 8'"
as="'W * 0.29 * 5 / 8'" ps="'2 * (W + 0.29) * 5 / 8'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 290 0 1 {name=lk157 sig_type=std_logic lab=s2eb}
C {lab_pin.sym} 460 350 0 1 {name=lk158 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 320 0 1 {name=lk159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 320 0 0 {name=lk160 sig_type=std_logic lab=s2e_p}
T {same devices as the true side, so both edges match} 260 340 0 0 0.25 0.25 {}
C {capa.sym} 650 230 0 0 {name=Cwire_s2e m=1 value=80f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 650 200 0 1 {name=l49 sig_type=std_logic lab=s2e}
C {lab_pin.sym} 650 260 0 1 {name=l50 sig_type=std_logic lab=vss}
T {estimated wire load, 80f} 670 220 0 0 0.25 0.25 {}
C {capa.sym} 850 230 0 0 {name=Cwire_s2eb m=1 value=80f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 850 200 0 1 {name=l51 sig_type=std_logic lab=s2eb}
C {lab_pin.sym} 850 260 0 1 {name=l52 sig_type=std_logic lab=vss}
T {estimated wire load, 80f} 870 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 480 0 0 {name=Men_inv_p0 L=0.15 W=1 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=lk161 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 510 0 1 {name=lk162 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 20 480 0 1 {name=lk163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 480 0 0 {name=lk164 sig_type=std_logic lab=en}
C {sky130_fd_pr/nfet_01v8.sym} 140 480 0 0 {name=Men_inv_n1 L=0.15 W=0.65 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 450 0 1 {name=lk165 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 160 510 0 1 {name=lk166 sig_type=std_logic lab=vss}
C {lab_pin.sym} 160 480 0 1 {name=lk167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 480 0 0 {name=lk168 sig_type=std_logic lab=en}
T {en complement for the clock gates, static within a burst} -40 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 580 0 0 {name=Mc1_gate_p0 L=0.15 W=1 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=lk169 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 610 0 1 {name=lk170 sig_type=std_logic lab=c1_gate_mid}
C {lab_pin.sym} 20 580 0 1 {name=lk171 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 580 0 0 {name=lk172 sig_type=std_logic lab=en_b}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 140 580 0 0 {name=Mc1_gate_p1 L=0.15 W=1 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 160 550 0 1 {name=lk173 sig_type=std_logic lab=c1_gate_mid}
C {lab_pin.sym} 160 610 0 1 {name=lk174 sig_type=std_logic lab=c1_gate_nor}
C {lab_pin.sym} 160 580 0 1 {name=lk175 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 580 0 0 {name=lk176 sig_type=std_logic lab=p1e}
C {sky130_fd_pr/nfet_01v8.sym} 280 580 0 0 {name=Mc1_gate_n2 L=0.15 W=0.65 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 550 0 1 {name=lk177 sig_type=std_logic lab=c1_gate_nor}
C {lab_pin.sym} 300 610 0 1 {name=lk178 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 580 0 1 {name=lk179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 580 0 0 {name=lk180 sig_type=std_logic lab=en_b}
C {sky130_fd_pr/nfet_01v8.sym} 420 580 0 0 {name=Mc1_gate_n3 L=0.15 W=0.65 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 550 0 1 {name=lk181 sig_type=std_logic lab=c1_gate_nor}
C {lab_pin.sym} 440 610 0 1 {name=lk182 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 580 0 1 {name=lk183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 580 0 0 {name=lk184 sig_type=std_logic lab=p1e}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 560 580 0 0 {name=Mc1_gate_p4 L=0.15 W=1 nf=1 mult=4
ad="'W * 0.29 * 5 / 8'" pd="'2 * (W + 0.29) * 5 / 8'"
as="'W * 0.29 * 5 / 8'" ps="'2 * (W + 0.29) * 5 / 8'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 580 550 0 1 {name=lk185 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 610 0 1 {name=lk186 sig_type=std_logic lab=c1_n}
C {lab_pin.sym} 580 580 0 1 {name=lk187 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 580 0 0 {name=lk188 sig_type=std_logic lab=c1_gate_nor}
C {sky130_fd_pr/nfet_01v8.sym} 700 580 0 0 {name=Mc1_gate_n5 L=0.15 W=0.65 nf=1 mult=4
ad="'W * 0.29 * 5 / 8'" pd="'2 * (W + 0.29) * 5 / 8'"
as="'W * 0.29 * 5 / 8'" ps="'2 * (W + 0.29) * 5 / 8'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 550 0 1 {name=lk189 sig_type=std_logic lab=c1_n}
C {lab_pin.sym} 720 610 0 1 {name=lk190 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 580 0 1 {name=lk191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 580 0 0 {name=lk192 sig_type=std_logic lab=c1_gate_nor}
T {low when en is high and p1e low} -60 615 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 580 0 0 {name=Mc1_drive_p0 L=0.15 W=1 nf=1 mult=24
ad="'W * 0.29 * 25 / 48'" pd="'2 * (W + 0.29) * 25 / 48'"
as="'W * 0.29 * 25 / 48'" ps="'2 * (W + 0.29) * 25 / 48'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 320 550 0 1 {name=lk193 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 610 0 1 {name=lk194 sig_type=std_logic lab=c1}
C {lab_pin.sym} 320 580 0 1 {name=lk195 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 580 0 0 {name=lk196 sig_type=std_logic lab=c1_n}
C {sky130_fd_pr/nfet_01v8.sym} 440 580 0 0 {name=Mc1_drive_n1 L=0.15 W=0.42 nf=1 mult=16
ad="'W * 0.29 * 17 / 32'" pd="'2 * (W + 0.29) * 17 / 32'"
as="'W * 0.29 * 17 / 32'" ps="'2 * (W + 0.29) * 17 / 32'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 550 0 1 {name=lk197 sig_type=std_logic lab=c1}
C {lab_pin.sym} 460 610 0 1 {name=lk198 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 580 0 1 {name=lk199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 580 0 0 {name=lk200 sig_type=std_logic lab=c1_n}
T {21 StrongARM clock inputs and a long run (about 0.6 pF), 0.3 ns edges} 260 600 0 0 0.25 0.25 {}
C {capa.sym} 650 550 0 0 {name=Cwire_c1 m=1 value=250f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 650 520 0 1 {name=l60 sig_type=std_logic lab=c1}
C {lab_pin.sym} 650 580 0 1 {name=l61 sig_type=std_logic lab=vss}
T {estimated wire load, 250f} 670 540 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 740 0 0 {name=Mc2_gate_p0 L=0.15 W=0.42 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 710 0 1 {name=lk201 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 770 0 1 {name=lk202 sig_type=std_logic lab=c2_gate_mid}
C {lab_pin.sym} 20 740 0 1 {name=lk203 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 740 0 0 {name=lk204 sig_type=std_logic lab=en_b}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 140 740 0 0 {name=Mc2_gate_p1 L=0.15 W=0.42 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 160 710 0 1 {name=lk205 sig_type=std_logic lab=c2_gate_mid}
C {lab_pin.sym} 160 770 0 1 {name=lk206 sig_type=std_logic lab=c2_gate_nor}
C {lab_pin.sym} 160 740 0 1 {name=lk207 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 740 0 0 {name=lk208 sig_type=std_logic lab=p2e}
C {sky130_fd_pr/nfet_01v8.sym} 280 740 0 0 {name=Mc2_gate_n2 L=0.15 W=0.42 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 710 0 1 {name=lk209 sig_type=std_logic lab=c2_gate_nor}
C {lab_pin.sym} 300 770 0 1 {name=lk210 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 740 0 1 {name=lk211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 740 0 0 {name=lk212 sig_type=std_logic lab=en_b}
C {sky130_fd_pr/nfet_01v8.sym} 420 740 0 0 {name=Mc2_gate_n3 L=0.15 W=0.42 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 710 0 1 {name=lk213 sig_type=std_logic lab=c2_gate_nor}
C {lab_pin.sym} 440 770 0 1 {name=lk214 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 740 0 1 {name=lk215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 740 0 0 {name=lk216 sig_type=std_logic lab=p2e}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 560 740 0 0 {name=Mc2_gate_p4 L=0.15 W=1 nf=1 mult=2
ad="'W * 0.29 * 3 / 4'" pd="'2 * (W + 0.29) * 3 / 4'"
as="'W * 0.29 * 3 / 4'" ps="'2 * (W + 0.29) * 3 / 4'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 580 710 0 1 {name=lk217 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 770 0 1 {name=lk218 sig_type=std_logic lab=c2_n}
C {lab_pin.sym} 580 740 0 1 {name=lk219 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 740 0 0 {name=lk220 sig_type=std_logic lab=c2_gate_nor}
C {sky130_fd_pr/nfet_01v8.sym} 700 740 0 0 {name=Mc2_gate_n5 L=0.15 W=0.65 nf=1 mult=2
ad="'W * 0.29 * 3 / 4'" pd="'2 * (W + 0.29) * 3 / 4'"
as="'W * 0.29 * 3 / 4'" ps="'2 * (W + 0.29) * 3 / 4'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 710 0 1 {name=lk221 sig_type=std_logic lab=c2_n}
C {lab_pin.sym} 720 770 0 1 {name=lk222 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 740 0 1 {name=lk223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 740 0 0 {name=lk224 sig_type=std_logic lab=c2_gate_nor}
T {low when en is high and p2e low} -60 775 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 740 0 0 {name=Mc2_drive_p0 L=0.15 W=1 nf=1 mult=6
ad="'W * 0.29 * 7 / 12'" pd="'2 * (W + 0.29) * 7 / 12'"
as="'W * 0.29 * 7 / 12'" ps="'2 * (W + 0.29) * 7 / 12'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 320 710 0 1 {name=lk225 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 770 0 1 {name=lk226 sig_type=std_logic lab=c2}
C {lab_pin.sym} 320 740 0 1 {name=lk227 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 740 0 0 {name=lk228 sig_type=std_logic lab=c2_n}
C {sky130_fd_pr/nfet_01v8.sym} 440 740 0 0 {name=Mc2_drive_n1 L=0.15 W=0.42 nf=1 mult=4
ad="'W * 0.29 * 5 / 8'" pd="'2 * (W + 0.29) * 5 / 8'"
as="'W * 0.29 * 5 / 8'" ps="'2 * (W + 0.29) * 5 / 8'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 710 0 1 {name=lk229 sig_type=std_logic lab=c2}
C {lab_pin.sym} 460 770 0 1 {name=lk230 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 740 0 1 {name=lk231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 740 0 0 {name=lk232 sig_type=std_logic lab=c2_n}
T {6 comparators (about 0.17 pF), the same load per unit of drive as c1} 260 760 0 0 0.25 0.25 {}
C {capa.sym} 650 710 0 0 {name=Cwire_c2 m=1 value=80f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 650 680 0 1 {name=l67 sig_type=std_logic lab=c2}
C {lab_pin.sym} 650 740 0 1 {name=l68 sig_type=std_logic lab=vss}
T {estimated wire load, 80f} 670 700 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 900 0 0 {name=Mcpreb_drive_p0 L=0.15 W=1 nf=1 mult=6
ad="'W * 0.29 * 7 / 12'" pd="'2 * (W + 0.29) * 7 / 12'"
as="'W * 0.29 * 7 / 12'" ps="'2 * (W + 0.29) * 7 / 12'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 320 870 0 1 {name=lk233 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 930 0 1 {name=lk234 sig_type=std_logic lab=cpreb}
C {lab_pin.sym} 320 900 0 1 {name=lk235 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 900 0 0 {name=lk236 sig_type=std_logic lab=pre}
C {sky130_fd_pr/nfet_01v8.sym} 440 900 0 0 {name=Mcpreb_drive_n1 L=0.15 W=0.42 nf=1 mult=4
ad="'W * 0.29 * 5 / 8'" pd="'2 * (W + 0.29) * 5 / 8'"
as="'W * 0.29 * 5 / 8'" ps="'2 * (W + 0.29) * 5 / 8'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 870 0 1 {name=lk237 sig_type=std_logic lab=cpreb}
C {lab_pin.sym} 460 930 0 1 {name=lk238 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 900 0 1 {name=lk239 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 900 0 0 {name=lk240 sig_type=std_logic lab=pre}
T {CMFB preset switches of both OTAs, static within a burst} 260 920 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 150 980 0 0 {name=Mcpre_split_p0 L=0.15 W=0.84 nf=1 mult=2
ad="'W * 0.29 * 3 / 4'" pd="'2 * (W + 0.29) * 3 / 4'"
as="'W * 0.29 * 3 / 4'" ps="'2 * (W + 0.29) * 3 / 4'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 170 950 0 1 {name=lk241 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 170 1010 0 1 {name=lk242 sig_type=std_logic lab=pre_b}
C {lab_pin.sym} 170 980 0 1 {name=lk243 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 130 980 0 0 {name=lk244 sig_type=std_logic lab=pre}
C {sky130_fd_pr/nfet_01v8.sym} 290 980 0 0 {name=Mcpre_split_n1 L=0.15 W=0.42 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 310 950 0 1 {name=lk245 sig_type=std_logic lab=pre_b}
C {lab_pin.sym} 310 1010 0 1 {name=lk246 sig_type=std_logic lab=vss}
C {lab_pin.sym} 310 980 0 1 {name=lk247 sig_type=std_logic lab=vss}
C {lab_pin.sym} 270 980 0 0 {name=lk248 sig_type=std_logic lab=pre}
T {small stage for the true side} 110 1000 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 980 0 0 {name=Mcpre_drive_p0 L=0.15 W=1 nf=1 mult=6
ad="'W * 0.29 * 7 / 12'" pd="'2 * (W + 0.29) * 7 / 12'"
as="'W * 0.29 * 7 / 12'" ps="'2 * (W + 0.29) * 7 / 12'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 320 950 0 1 {name=lk249 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 1010 0 1 {name=lk250 sig_type=std_logic lab=cpre}
C {lab_pin.sym} 320 980 0 1 {name=lk251 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 980 0 0 {name=lk252 sig_type=std_logic lab=pre_b}
C {sky130_fd_pr/nfet_01v8.sym} 440 980 0 0 {name=Mcpre_drive_n1 L=0.15 W=0.42 nf=1 mult=4
ad="'W * 0.29 * 5 / 8'" pd="'2 * (W + 0.29) * 5 / 8'"
as="'W * 0.29 * 5 / 8'" ps="'2 * (W + 0.29) * 5 / 8'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 950 0 1 {name=lk253 sig_type=std_logic lab=cpre}
C {lab_pin.sym} 460 1010 0 1 {name=lk254 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 980 0 1 {name=lk255 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 980 0 0 {name=lk256 sig_type=std_logic lab=pre_b}
T {same devices as the complement} 260 1000 0 0 0.25 0.25 {}
C {capa.sym} 650 870 0 0 {name=Cwire_cpre m=1 value=80f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 650 840 0 1 {name=l75 sig_type=std_logic lab=cpre}
C {lab_pin.sym} 650 900 0 1 {name=l76 sig_type=std_logic lab=vss}
T {estimated wire load, 80f} 670 860 0 0 0.25 0.25 {}
C {capa.sym} 850 870 0 0 {name=Cwire_cpreb m=1 value=80f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 850 840 0 1 {name=l77 sig_type=std_logic lab=cpreb}
C {lab_pin.sym} 850 900 0 1 {name=l78 sig_type=std_logic lab=vss}
T {estimated wire load, 80f} 870 860 0 0 0.25 0.25 {}
