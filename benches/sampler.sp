* nailpipe sampler on-resistance

* supply and clocks from a driver with 100 Ohm and 0.2 ns edges
vdd vdd 0 {vdd}
vclk clk_drive 0 pulse(0 {vdd} 2n 0.2n 0.2n 40n 100n)
rclk clk_drive clk 100
vclkb clkb_drive 0 pulse({vdd} 0 2n 0.2n 0.2n 40n 100n)
rclkb clkb_drive clkb 100

* input ramps 0.6 to 1.2 V and back at 0.2 V/ns, so the load draws about 40 uA
vsrc src 0 pwl(0 0.6 10n 0.6 13n 1.2 20n 1.2 23n 0.6)
rsrc src in_drive 50
vsense in_drive in 0

* one stage-1 MIM unit (200 fF) as the load, top plate on vcmi
xdut in out clk clkb vdd 0 sampler
vload out plate 0
xload vcmi plate sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8 mf=1 m=1
vcmi vcmi 0 0.55

.tran 5p 30n
.save v(in) v(out) i(vsense) i(vload)

.control
run
let drop = v(in) - v(out)
let current = (i(vsense) + i(vload)) / 2

* Ron = drop across the gate over the mean of its input and output currents,
* where the input ramp passes each level, rising and falling; the worse of the
* two is kept. The gate-channel capacitance draws as much current as the load,
* and the mean is the current at the middle of the channel, so neither end's
* current alone gives the resistance.
let levels = vector(11) * 0.05 + 0.65
let r_on = vector(11) * 0
let failed = 0
let k = 0
while k < 11
  let level = levels[k]
  let t_up = -1
  let t_down = -1
  meas tran t_up when v(in)=$&level rise=1 td=5n
  meas tran t_down when v(in)=$&level fall=1 td=15n
  if t_up < 0 or t_down < 0
    echo error: input never crossed $&level V
    let failed = 1
    break
  end
  meas tran drop_up find drop at=$&t_up
  meas tran i_up find current at=$&t_up
  meas tran drop_down find drop at=$&t_down
  meas tran i_down find current at=$&t_down
  let r_up = drop_up / i_up
  let r_down = drop_down / i_down
  if r_up <= 0 or r_down <= 0 or i_up < 20u or i_down > -20u
    echo error: no ramp current through the sampler at $&level V
    let failed = 1
    break
  end
  let r_on[k] = max(r_up, r_down)
  echo level $&level V r_on_up $&r_up r_on_down $&r_down
  let k = k + 1
end

if failed = 0
  let r_max = vecmax(r_on)
  let r_spread = vecmax(r_on) - vecmin(r_on)
  echo r_on_max_ohm = $&r_max
  echo r_on_spread_ohm = $&r_spread
end
.endc
.end
