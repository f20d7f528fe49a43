* each output pin drives a kit gate input and a short wire, about 20 fF
cload0 dout0 0 20f
cload1 dout1 0 20f
cload2 dout2 0 20f
cload3 dout3 0 20f
cload4 dout4 0 20f
cload5 dout5 0 20f
cload6 dout6 0 20f
cload7 dout7 0 20f
cloadv valid 0 20f
