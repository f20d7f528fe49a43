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
C {sky130_stdcells/nand2_4.sym} 0 -400 0 0 {name=xs1_gate VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 -420 0 0 {name=l1 sig_type=std_logic lab=en}
C {lab_pin.sym} -60 -380 0 0 {name=l2 sig_type=std_logic lab=p1}
C {lab_pin.sym} 60 -400 0 1 {name=l3 sig_type=std_logic lab=s1_n}
T {gates p1 with en, 4x to drive both branches} -60 -365 0 0 0.25 0.25 {}
C {sky130_stdcells/clkinv_8.sym} 300 -440 0 0 {name=xs1_drive VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 260 -440 0 0 {name=l4 sig_type=std_logic lab=s1_n}
C {lab_pin.sym} 340 -440 0 1 {name=l5 sig_type=std_logic lab=s1}
T {TG gates of stage-1 sampling and stage-2 amplifying (about 0.5 pF), a clock cell for equal rise and fall} 260 -420 0 0 0.25 0.25 {}
C {sky130_stdcells/clkinv_2.sym} 150 -340 0 0 {name=xs1_split VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 110 -340 0 0 {name=l6 sig_type=std_logic lab=s1_n}
C {lab_pin.sym} 190 -340 0 1 {name=l7 sig_type=std_logic lab=s1_p}
T {small stage, the only delay between the pair} 110 -320 0 0 0.25 0.25 {}
C {sky130_stdcells/clkinv_8.sym} 300 -340 0 0 {name=xs1b_drive VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 260 -340 0 0 {name=l8 sig_type=std_logic lab=s1_p}
C {lab_pin.sym} 340 -340 0 1 {name=l9 sig_type=std_logic lab=s1b}
T {same cell as the true side, so both edges match} 260 -320 0 0 0.25 0.25 {}
C {capa.sym} 650 -430 0 0 {name=Cwire_s1 m=1 value=150f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 650 -460 0 1 {name=l10 sig_type=std_logic lab=s1}
C {lab_pin.sym} 650 -400 0 1 {name=l11 sig_type=std_logic lab=vss}
T {estimated wire load, 150f} 670 -440 0 0 0.25 0.25 {}
C {capa.sym} 850 -430 0 0 {name=Cwire_s1b m=1 value=150f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 850 -460 0 1 {name=l12 sig_type=std_logic lab=s1b}
C {lab_pin.sym} 850 -400 0 1 {name=l13 sig_type=std_logic lab=vss}
T {estimated wire load, 150f} 870 -440 0 0 0.25 0.25 {}
C {sky130_stdcells/nand2_4.sym} 0 -180 0 0 {name=xs2_gate VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 -200 0 0 {name=l14 sig_type=std_logic lab=en}
C {lab_pin.sym} -60 -160 0 0 {name=l15 sig_type=std_logic lab=p2}
C {lab_pin.sym} 60 -180 0 1 {name=l16 sig_type=std_logic lab=s2_n}
T {gates p2 with en, 4x to drive both branches} -60 -145 0 0 0.25 0.25 {}
C {sky130_stdcells/clkinv_8.sym} 300 -220 0 0 {name=xs2_drive VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 260 -220 0 0 {name=l17 sig_type=std_logic lab=s2_n}
C {lab_pin.sym} 340 -220 0 1 {name=l18 sig_type=std_logic lab=s2}
T {TG gates of stage-1 amplifying and stage-2 sampling (about 0.5 pF), a clock cell for equal rise and fall} 260 -200 0 0 0.25 0.25 {}
C {sky130_stdcells/clkinv_2.sym} 150 -120 0 0 {name=xs2_split VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 110 -120 0 0 {name=l19 sig_type=std_logic lab=s2_n}
C {lab_pin.sym} 190 -120 0 1 {name=l20 sig_type=std_logic lab=s2_p}
T {small stage, the only delay between the pair} 110 -100 0 0 0.25 0.25 {}
C {sky130_stdcells/clkinv_8.sym} 300 -120 0 0 {name=xs2b_drive VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 260 -120 0 0 {name=l21 sig_type=std_logic lab=s2_p}
C {lab_pin.sym} 340 -120 0 1 {name=l22 sig_type=std_logic lab=s2b}
T {same cell as the true side, so both edges match} 260 -100 0 0 0.25 0.25 {}
C {capa.sym} 650 -210 0 0 {name=Cwire_s2 m=1 value=150f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 650 -240 0 1 {name=l23 sig_type=std_logic lab=s2}
C {lab_pin.sym} 650 -180 0 1 {name=l24 sig_type=std_logic lab=vss}
T {estimated wire load, 150f} 670 -220 0 0 0.25 0.25 {}
C {capa.sym} 850 -210 0 0 {name=Cwire_s2b m=1 value=150f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 850 -240 0 1 {name=l25 sig_type=std_logic lab=s2b}
C {lab_pin.sym} 850 -180 0 1 {name=l26 sig_type=std_logic lab=vss}
T {estimated wire load, 150f} 870 -220 0 0 0.25 0.25 {}
C {sky130_stdcells/nand2_2.sym} 0 40 0 0 {name=xs1e_gate VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 20 0 0 {name=l27 sig_type=std_logic lab=en}
C {lab_pin.sym} -60 60 0 0 {name=l28 sig_type=std_logic lab=p1e}
C {lab_pin.sym} 60 40 0 1 {name=l29 sig_type=std_logic lab=s1e_n}
T {gates p1e with en, 2x to drive both branches} -60 75 0 0 0.25 0.25 {}
C {sky130_stdcells/clkinv_4.sym} 300 0 0 0 {name=xs1e_drive VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 260 0 0 0 {name=l30 sig_type=std_logic lab=s1e_n}
C {lab_pin.sym} 340 0 0 1 {name=l31 sig_type=std_logic lab=s1e}
T {top-plate switches of stage 1 alone (about 0.2 pF), a clock cell for equal rise and fall} 260 20 0 0 0.25 0.25 {}
C {sky130_stdcells/clkinv_1.sym} 150 100 0 0 {name=xs1e_split VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 110 100 0 0 {name=l32 sig_type=std_logic lab=s1e_n}
C {lab_pin.sym} 190 100 0 1 {name=l33 sig_type=std_logic lab=s1e_p}
T {small stage, the only delay between the pair} 110 120 0 0 0.25 0.25 {}
C {sky130_stdcells/clkinv_4.sym} 300 100 0 0 {name=xs1eb_drive VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 260 100 0 0 {name=l34 sig_type=std_logic lab=s1e_p}
C {lab_pin.sym} 340 100 0 1 {name=l35 sig_type=std_logic lab=s1eb}
T {same cell as the true side, so both edges match} 260 120 0 0 0.25 0.25 {}
C {capa.sym} 650 10 0 0 {name=Cwire_s1e m=1 value=80f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 650 -20 0 1 {name=l36 sig_type=std_logic lab=s1e}
C {lab_pin.sym} 650 40 0 1 {name=l37 sig_type=std_logic lab=vss}
T {estimated wire load, 80f} 670 0 0 0 0.25 0.25 {}
C {capa.sym} 850 10 0 0 {name=Cwire_s1eb m=1 value=80f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 850 -20 0 1 {name=l38 sig_type=std_logic lab=s1eb}
C {lab_pin.sym} 850 40 0 1 {name=l39 sig_type=std_logic lab=vss}
T {estimated wire load, 80f} 870 0 0 0 0.25 0.25 {}
C {sky130_stdcells/nand2_2.sym} 0 260 0 0 {name=xs2e_gate VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 240 0 0 {name=l40 sig_type=std_logic lab=en}
C {lab_pin.sym} -60 280 0 0 {name=l41 sig_type=std_logic lab=p2e}
C {lab_pin.sym} 60 260 0 1 {name=l42 sig_type=std_logic lab=s2e_n}
T {gates p2e with en, 2x to drive both branches} -60 295 0 0 0.25 0.25 {}
C {sky130_stdcells/clkinv_4.sym} 300 220 0 0 {name=xs2e_drive VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 260 220 0 0 {name=l43 sig_type=std_logic lab=s2e_n}
C {lab_pin.sym} 340 220 0 1 {name=l44 sig_type=std_logic lab=s2e}
T {top-plate switches of stage 2 alone (about 0.2 pF), a clock cell for equal rise and fall} 260 240 0 0 0.25 0.25 {}
C {sky130_stdcells/clkinv_1.sym} 150 320 0 0 {name=xs2e_split VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 110 320 0 0 {name=l45 sig_type=std_logic lab=s2e_n}
C {lab_pin.sym} 190 320 0 1 {name=l46 sig_type=std_logic lab=s2e_p}
T {small stage, the only delay between the pair} 110 340 0 0 0.25 0.25 {}
C {sky130_stdcells/clkinv_4.sym} 300 320 0 0 {name=xs2eb_drive VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 260 320 0 0 {name=l47 sig_type=std_logic lab=s2e_p}
C {lab_pin.sym} 340 320 0 1 {name=l48 sig_type=std_logic lab=s2eb}
T {same cell as the true side, so both edges match} 260 340 0 0 0.25 0.25 {}
C {capa.sym} 650 230 0 0 {name=Cwire_s2e m=1 value=80f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 650 200 0 1 {name=l49 sig_type=std_logic lab=s2e}
C {lab_pin.sym} 650 260 0 1 {name=l50 sig_type=std_logic lab=vss}
T {estimated wire load, 80f} 670 220 0 0 0.25 0.25 {}
C {capa.sym} 850 230 0 0 {name=Cwire_s2eb m=1 value=80f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 850 200 0 1 {name=l51 sig_type=std_logic lab=s2eb}
C {lab_pin.sym} 850 260 0 1 {name=l52 sig_type=std_logic lab=vss}
T {estimated wire load, 80f} 870 220 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_1.sym} 0 480 0 0 {name=xen_inv VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 480 0 0 {name=l53 sig_type=std_logic lab=en}
C {lab_pin.sym} 40 480 0 1 {name=l54 sig_type=std_logic lab=en_b}
T {en complement for the clock gates, static within a burst} -40 500 0 0 0.25 0.25 {}
C {sky130_stdcells/or2_4.sym} 0 580 0 0 {name=xc1_gate VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 560 0 0 {name=l55 sig_type=std_logic lab=en_b}
C {lab_pin.sym} -60 600 0 0 {name=l56 sig_type=std_logic lab=p1e}
C {lab_pin.sym} 60 580 0 1 {name=l57 sig_type=std_logic lab=c1_n}
T {low when en is high and p1e low} -60 615 0 0 0.25 0.25 {}
C {sky130_stdcells/clkinv_16.sym} 300 580 0 0 {name=xc1_drive VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 260 580 0 0 {name=l58 sig_type=std_logic lab=c1_n}
C {lab_pin.sym} 340 580 0 1 {name=l59 sig_type=std_logic lab=c1}
T {21 StrongARM clock inputs and a long run (about 0.6 pF), 0.3 ns edges} 260 600 0 0 0.25 0.25 {}
C {capa.sym} 650 550 0 0 {name=Cwire_c1 m=1 value=250f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 650 520 0 1 {name=l60 sig_type=std_logic lab=c1}
C {lab_pin.sym} 650 580 0 1 {name=l61 sig_type=std_logic lab=vss}
T {estimated wire load, 250f} 670 540 0 0 0.25 0.25 {}
C {sky130_stdcells/or2_2.sym} 0 740 0 0 {name=xc2_gate VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 720 0 0 {name=l62 sig_type=std_logic lab=en_b}
C {lab_pin.sym} -60 760 0 0 {name=l63 sig_type=std_logic lab=p2e}
C {lab_pin.sym} 60 740 0 1 {name=l64 sig_type=std_logic lab=c2_n}
T {low when en is high and p2e low} -60 775 0 0 0.25 0.25 {}
C {sky130_stdcells/clkinv_4.sym} 300 740 0 0 {name=xc2_drive VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 260 740 0 0 {name=l65 sig_type=std_logic lab=c2_n}
C {lab_pin.sym} 340 740 0 1 {name=l66 sig_type=std_logic lab=c2}
T {6 comparators (about 0.17 pF), the same load per unit of drive as c1} 260 760 0 0 0.25 0.25 {}
C {capa.sym} 650 710 0 0 {name=Cwire_c2 m=1 value=80f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 650 680 0 1 {name=l67 sig_type=std_logic lab=c2}
C {lab_pin.sym} 650 740 0 1 {name=l68 sig_type=std_logic lab=vss}
T {estimated wire load, 80f} 670 700 0 0 0.25 0.25 {}
C {sky130_stdcells/clkinv_4.sym} 300 900 0 0 {name=xcpreb_drive VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 260 900 0 0 {name=l69 sig_type=std_logic lab=pre}
C {lab_pin.sym} 340 900 0 1 {name=l70 sig_type=std_logic lab=cpreb}
T {CMFB preset switches of both OTAs, static within a burst} 260 920 0 0 0.25 0.25 {}
C {sky130_stdcells/clkinv_1.sym} 150 980 0 0 {name=xcpre_split VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 110 980 0 0 {name=l71 sig_type=std_logic lab=pre}
C {lab_pin.sym} 190 980 0 1 {name=l72 sig_type=std_logic lab=pre_b}
T {small stage for the true side} 110 1000 0 0 0.25 0.25 {}
C {sky130_stdcells/clkinv_4.sym} 300 980 0 0 {name=xcpre_drive VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 260 980 0 0 {name=l73 sig_type=std_logic lab=pre_b}
C {lab_pin.sym} 340 980 0 1 {name=l74 sig_type=std_logic lab=cpre}
T {same cell as the complement} 260 1000 0 0 0.25 0.25 {}
C {capa.sym} 650 870 0 0 {name=Cwire_cpre m=1 value=80f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 650 840 0 1 {name=l75 sig_type=std_logic lab=cpre}
C {lab_pin.sym} 650 900 0 1 {name=l76 sig_type=std_logic lab=vss}
T {estimated wire load, 80f} 670 860 0 0 0.25 0.25 {}
C {capa.sym} 850 870 0 0 {name=Cwire_cpreb m=1 value=80f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 850 840 0 1 {name=l77 sig_type=std_logic lab=cpreb}
C {lab_pin.sym} 850 900 0 1 {name=l78 sig_type=std_logic lab=vss}
T {estimated wire load, 80f} 870 860 0 0 0.25 0.25 {}
