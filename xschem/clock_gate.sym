v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -20 120 -20 {}
L 4 -120 260 120 260 {}
L 4 -120 -20 -120 260 {}
L 4 120 -20 120 260 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=p1 dir=in}
L 4 -140 0 -120 0 {}
T {p1} -115 -6 0 0 0.15 0.15 {}
B 5 -142.5 17.5 -137.5 22.5 {name=p1e dir=in}
L 4 -140 20 -120 20 {}
T {p1e} -115 14 0 0 0.15 0.15 {}
B 5 -142.5 37.5 -137.5 42.5 {name=p2 dir=in}
L 4 -140 40 -120 40 {}
T {p2} -115 34 0 0 0.15 0.15 {}
B 5 -142.5 57.5 -137.5 62.5 {name=p2e dir=in}
L 4 -140 60 -120 60 {}
T {p2e} -115 54 0 0 0.15 0.15 {}
B 5 -142.5 77.5 -137.5 82.5 {name=en dir=in}
L 4 -140 80 -120 80 {}
T {en} -115 74 0 0 0.15 0.15 {}
B 5 -142.5 97.5 -137.5 102.5 {name=pre dir=in}
L 4 -140 100 -120 100 {}
T {pre} -115 94 0 0 0.15 0.15 {}
B 5 137.5 -2.5 142.5 2.5 {name=s1 dir=out}
L 4 120 0 140 0 {}
T {s1} 115 -6 0 1 0.15 0.15 {}
B 5 137.5 17.5 142.5 22.5 {name=s1b dir=out}
L 4 120 20 140 20 {}
T {s1b} 115 14 0 1 0.15 0.15 {}
B 5 137.5 37.5 142.5 42.5 {name=s1e dir=out}
L 4 120 40 140 40 {}
T {s1e} 115 34 0 1 0.15 0.15 {}
B 5 137.5 57.5 142.5 62.5 {name=s1eb dir=out}
L 4 120 60 140 60 {}
T {s1eb} 115 54 0 1 0.15 0.15 {}
B 5 137.5 77.5 142.5 82.5 {name=s2 dir=out}
L 4 120 80 140 80 {}
T {s2} 115 74 0 1 0.15 0.15 {}
B 5 137.5 97.5 142.5 102.5 {name=s2b dir=out}
L 4 120 100 140 100 {}
T {s2b} 115 94 0 1 0.15 0.15 {}
B 5 137.5 117.5 142.5 122.5 {name=s2e dir=out}
L 4 120 120 140 120 {}
T {s2e} 115 114 0 1 0.15 0.15 {}
B 5 137.5 137.5 142.5 142.5 {name=s2eb dir=out}
L 4 120 140 140 140 {}
T {s2eb} 115 134 0 1 0.15 0.15 {}
B 5 137.5 157.5 142.5 162.5 {name=c1 dir=out}
L 4 120 160 140 160 {}
T {c1} 115 154 0 1 0.15 0.15 {}
B 5 137.5 177.5 142.5 182.5 {name=c2 dir=out}
L 4 120 180 140 180 {}
T {c2} 115 174 0 1 0.15 0.15 {}
B 5 137.5 197.5 142.5 202.5 {name=cpre dir=out}
L 4 120 200 140 200 {}
T {cpre} 115 194 0 1 0.15 0.15 {}
B 5 137.5 217.5 142.5 222.5 {name=cpreb dir=out}
L 4 120 220 140 220 {}
T {cpreb} 115 214 0 1 0.15 0.15 {}
B 5 -142.5 137.5 -137.5 142.5 {name=vdd dir=inout}
L 4 -140 140 -120 140 {}
T {vdd} -115 134 0 0 0.15 0.15 {}
B 5 -142.5 157.5 -137.5 162.5 {name=vss dir=inout}
L 4 -140 160 -120 160 {}
T {vss} -115 154 0 0 0.15 0.15 {}
T {@symname} -40 265 0 0 0.2 0.2 {}
T {@name} -40 -40 0 0 0.2 0.2 {}
