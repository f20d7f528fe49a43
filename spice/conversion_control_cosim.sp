* Conversion control in Icarus through d_cosim

.subckt conversion_control p1 pd rst_n ta0 ta1 ta2 ta3 ta4 ta5 tb0 tb1 tb2 tb3 tb4 tb5 tf0 tf1 tf2
+ tf3 tf4 tf5 tf6 tf7 tf8 tf9 tf10 tf11 tf12 tf13 tf14 en pre dout0 dout1 dout2 dout3 dout4 dout5
+ dout6 dout7 valid vdd vss

* inputs, one threshold at half the supply
* A single threshold keeps unknown states out of Icarus: p1 through X would clock twice.
abridge_in [ %vd(p1 vss) %vd(pd vss) %vd(rst_n vss) %vd(ta0 vss) %vd(ta1 vss) %vd(ta2 vss)
+ %vd(ta3 vss) %vd(ta4 vss) %vd(ta5 vss) %vd(tb0 vss) %vd(tb1 vss) %vd(tb2 vss) %vd(tb3 vss)
+ %vd(tb4 vss) %vd(tb5 vss) %vd(tf0 vss) %vd(tf1 vss) %vd(tf2 vss) %vd(tf3 vss) %vd(tf4 vss)
+ %vd(tf5 vss) %vd(tf6 vss) %vd(tf7 vss) %vd(tf8 vss) %vd(tf9 vss) %vd(tf10 vss) %vd(tf11 vss)
+ %vd(tf12 vss) %vd(tf13 vss) %vd(tf14 vss) ]
+ [ p1_d pd_d rst_n_d ta0_d ta1_d ta2_d ta3_d ta4_d ta5_d tb0_d tb1_d tb2_d tb3_d tb4_d tb5_d tf0_d
+ tf1_d tf2_d tf3_d tf4_d tf5_d tf6_d tf7_d tf8_d tf9_d tf10_d tf11_d tf12_d tf13_d tf14_d ] bridge_in
.model bridge_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=20p fall_delay=20p

* logic
acontrol [ p1_d pd_d rst_n_d ta0_d ta1_d ta2_d ta3_d ta4_d ta5_d tb0_d tb1_d tb2_d tb3_d tb4_d tb5_d
+ tf0_d tf1_d tf2_d tf3_d tf4_d tf5_d tf6_d tf7_d tf8_d tf9_d tf10_d tf11_d tf12_d tf13_d tf14_d ]
+ [ en_d pre_d dout0_d dout1_d dout2_d dout3_d dout4_d dout5_d dout6_d dout7_d valid_d ] control
.model control d_cosim simulation="ivlng" delay=100p
+ sim_args=["$ROOT/build/cosim/conversion_control.vvp"]

* outputs with kit-like edges
abridge_out [ en_d pre_d dout0_d dout1_d dout2_d dout3_d dout4_d dout5_d dout6_d dout7_d valid_d ]
+ [ %vd(en vss) %vd(pre vss) %vd(dout0 vss) %vd(dout1 vss) %vd(dout2 vss) %vd(dout3 vss)
+ %vd(dout4 vss) %vd(dout5 vss) %vd(dout6 vss) %vd(dout7 vss) %vd(valid vss) ] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f
+ t_rise=300p t_fall=300p

.ends conversion_control
