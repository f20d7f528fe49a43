* mixed: parallel fingers both ways round, a series pair, unequal L, unequal W, coupling capacitors
.subckt cell a b g vdd vss
X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=0.15
X1 vss g a vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.15
X2 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=0.15
X3 a g mid vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X4 mid g b vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X5 b g vdd vdd sky130_fd_pr__pfet_01v8_hvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X6 vdd g b vdd sky130_fd_pr__pfet_01v8_hvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X7 b g vdd vdd sky130_fd_pr__pfet_01v8_hvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X8 b mid vss sky130_fd_pr__res_high_po_0p35 l=40
X9 vss vss sky130_fd_pr__cap_mim_m3_1 l=9.81 w=9.81
X10 vss vss sky130_fd_pr__cap_mim_m3_1 l=9.81 w=9.81
X11 a b sky130_fd_pr__cap_mim_m3_1 l=9.81 w=9.81
C0 a b 1e-15
C1 b a 2.5e-16
C2 a vss 3e-16
C3 mid vss 4e-17
.ends cell
