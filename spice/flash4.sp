* flash4: 4-bit flash on the stage-2 residue, thresholds k Vref/8 for k = -7 .. 7

.subckt flash4 inp inn clk f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14
+ tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 pdb vdd vss

xc0 inp inn tap1 tap15 clk pdb f0 f0b vdd vss comparator
xc1 inp inn tap2 tap14 clk pdb f1 f1b vdd vss comparator
xc2 inp inn tap3 tap13 clk pdb f2 f2b vdd vss comparator
xc3 inp inn tap4 tap12 clk pdb f3 f3b vdd vss comparator
xc4 inp inn tap5 tap11 clk pdb f4 f4b vdd vss comparator
xc5 inp inn tap6 tap10 clk pdb f5 f5b vdd vss comparator
xc6 inp inn tap7 tap9 clk pdb f6 f6b vdd vss comparator
xc7 inp inn tap8 tap8 clk pdb f7 f7b vdd vss comparator
xc8 inp inn tap9 tap7 clk pdb f8 f8b vdd vss comparator
xc9 inp inn tap10 tap6 clk pdb f9 f9b vdd vss comparator
xc10 inp inn tap11 tap5 clk pdb f10 f10b vdd vss comparator
xc11 inp inn tap12 tap4 clk pdb f11 f11b vdd vss comparator
xc12 inp inn tap13 tap3 clk pdb f12 f12b vdd vss comparator
xc13 inp inn tap14 tap2 clk pdb f13 f13b vdd vss comparator
xc14 inp inn tap15 tap1 clk pdb f14 f14b vdd vss comparator

.ends flash4
