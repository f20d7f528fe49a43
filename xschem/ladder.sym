v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 460 60 460 {}
L 4 -60 -20 -60 460 {}
L 4 60 -20 60 460 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vrefp dir=inout}
L 7 -80 0 -60 0 {}
T {vrefp} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vrefn dir=inout}
L 7 -80 20 -60 20 {}
T {vrefn} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=tap0 dir=out}
L 7 -80 40 -60 40 {}
T {tap0} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=tap1 dir=out}
L 7 -80 60 -60 60 {}
T {tap1} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=tap2 dir=out}
L 7 -80 80 -60 80 {}
T {tap2} -55 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=tap3 dir=out}
L 7 -80 100 -60 100 {}
T {tap3} -55 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=tap4 dir=out}
L 7 -80 120 -60 120 {}
T {tap4} -55 114 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=tap5 dir=out}
L 7 -80 140 -60 140 {}
T {tap5} -55 134 0 0 0.15 0.15 {}
B 5 -82.5 157.5 -77.5 162.5 {name=tap6 dir=out}
L 7 -80 160 -60 160 {}
T {tap6} -55 154 0 0 0.15 0.15 {}
B 5 -82.5 177.5 -77.5 182.5 {name=tap7 dir=out}
L 7 -80 180 -60 180 {}
T {tap7} -55 174 0 0 0.15 0.15 {}
B 5 -82.5 197.5 -77.5 202.5 {name=tap8 dir=out}
L 7 -80 200 -60 200 {}
T {tap8} -55 194 0 0 0.15 0.15 {}
B 5 -82.5 217.5 -77.5 222.5 {name=tap9 dir=out}
L 7 -80 220 -60 220 {}
T {tap9} -55 214 0 0 0.15 0.15 {}
B 5 -82.5 237.5 -77.5 242.5 {name=tap10 dir=out}
L 7 -80 240 -60 240 {}
T {tap10} -55 234 0 0 0.15 0.15 {}
B 5 -82.5 257.5 -77.5 262.5 {name=tap11 dir=out}
L 7 -80 260 -60 260 {}
T {tap11} -55 254 0 0 0.15 0.15 {}
B 5 -82.5 277.5 -77.5 282.5 {name=tap12 dir=out}
L 7 -80 280 -60 280 {}
T {tap12} -55 274 0 0 0.15 0.15 {}
B 5 -82.5 297.5 -77.5 302.5 {name=tap13 dir=out}
L 7 -80 300 -60 300 {}
T {tap13} -55 294 0 0 0.15 0.15 {}
B 5 -82.5 317.5 -77.5 322.5 {name=tap14 dir=out}
L 7 -80 320 -60 320 {}
T {tap14} -55 314 0 0 0.15 0.15 {}
B 5 -82.5 337.5 -77.5 342.5 {name=tap15 dir=out}
L 7 -80 340 -60 340 {}
T {tap15} -55 334 0 0 0.15 0.15 {}
B 5 -82.5 357.5 -77.5 362.5 {name=tap16 dir=out}
L 7 -80 360 -60 360 {}
T {tap16} -55 354 0 0 0.15 0.15 {}
B 5 -82.5 377.5 -77.5 382.5 {name=pd dir=in}
L 7 -80 380 -60 380 {}
T {pd} -55 374 0 0 0.15 0.15 {}
B 5 -82.5 397.5 -77.5 402.5 {name=pdb dir=in}
L 7 -80 400 -60 400 {}
T {pdb} -55 394 0 0 0.15 0.15 {}
B 5 -82.5 417.5 -77.5 422.5 {name=vdd dir=inout}
L 7 -80 420 -60 420 {}
T {vdd} -55 414 0 0 0.15 0.15 {}
B 5 -82.5 437.5 -77.5 442.5 {name=vss dir=inout}
L 7 -80 440 -60 440 {}
T {vss} -55 434 0 0 0.15 0.15 {}
T {ladder} -30 465 0 0 0.2 0.2 {}
T {@name} -60 -35 0 0 0.2 0.2 {}
