* stage1: first 2.5-bit stage, six comparators and mdac1

.subckt stage1 inp inn outp outn ps psb pse pseb pa pab clk t0 t1 t2 t3 t4 t5
+ tap3 tap5 tap7 tap9 tap11 tap13 vrefp vrefn vcmi vcmo vcas ibias pre preb pdb vdd vss

* sub-ADC, thresholds -5/8 .. +5/8 Vref
xc0 inp inn tap3 tap13 clk pdb t0 t0b vdd vss comparator
xc1 inp inn tap5 tap11 clk pdb t1 t1b vdd vss comparator
xc2 inp inn tap7 tap9 clk pdb t2 t2b vdd vss comparator
xc3 inp inn tap9 tap7 clk pdb t3 t3b vdd vss comparator
xc4 inp inn tap11 tap5 clk pdb t4 t4b vdd vss comparator
xc5 inp inn tap13 tap3 clk pdb t5 t5b vdd vss comparator

* residue amplifier, unit j pairs the comparators at +-(2j+1)/8
xmdac inp inn outp outn ps psb pse pseb pa pab t3 t2 t4 t1 t5 t0
+ vrefp vrefn vcmi vcmo vcas ibias pre preb vdd vss mdac1

.ends stage1
