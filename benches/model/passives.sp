* model: ladder thresholds with the board's reference, and the spread of the MIM units

* The model bench places .param lines for unit1_w, unit1_l, unit2_w and unit2_l above this deck,
* taken from the MIM units of the two MDACs' netlists.

vdd vdd 0 {vdd}

* reference as the board feeds it, ladder on with pd low
vrefp_src vrefp_s 0 1.15
rrefp vrefp_s vrefp 2
crefp vrefp 0 10n
vrefn_src vrefn_s 0 0.65
rrefn vrefn_s vrefn 2
crefn vrefn 0 10n
vpd pdd 0 0
rpd pdd pd 50
vpdb pdbd 0 {vdd}
rpdb pdbd pdb 50
xladder vrefp vrefn tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8
+ tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 pd pdb vdd 0 ladder

* sixteen separate units of each stage (a: stage 1, b: stage 2), each driven by its own 1 V AC
* source, so that each instance takes its own mismatch draw and shows its own current
vua1 ua1 0 dc 0 ac 1
xua1 ua1 0 sky130_fd_pr__cap_mim_m3_1 w={unit1_w} l={unit1_l} mf=1 m=1
vua2 ua2 0 dc 0 ac 1
xua2 ua2 0 sky130_fd_pr__cap_mim_m3_1 w={unit1_w} l={unit1_l} mf=1 m=1
vua3 ua3 0 dc 0 ac 1
xua3 ua3 0 sky130_fd_pr__cap_mim_m3_1 w={unit1_w} l={unit1_l} mf=1 m=1
vua4 ua4 0 dc 0 ac 1
xua4 ua4 0 sky130_fd_pr__cap_mim_m3_1 w={unit1_w} l={unit1_l} mf=1 m=1
vua5 ua5 0 dc 0 ac 1
xua5 ua5 0 sky130_fd_pr__cap_mim_m3_1 w={unit1_w} l={unit1_l} mf=1 m=1
vua6 ua6 0 dc 0 ac 1
xua6 ua6 0 sky130_fd_pr__cap_mim_m3_1 w={unit1_w} l={unit1_l} mf=1 m=1
vua7 ua7 0 dc 0 ac 1
xua7 ua7 0 sky130_fd_pr__cap_mim_m3_1 w={unit1_w} l={unit1_l} mf=1 m=1
vua8 ua8 0 dc 0 ac 1
xua8 ua8 0 sky130_fd_pr__cap_mim_m3_1 w={unit1_w} l={unit1_l} mf=1 m=1
vua9 ua9 0 dc 0 ac 1
xua9 ua9 0 sky130_fd_pr__cap_mim_m3_1 w={unit1_w} l={unit1_l} mf=1 m=1
vua10 ua10 0 dc 0 ac 1
xua10 ua10 0 sky130_fd_pr__cap_mim_m3_1 w={unit1_w} l={unit1_l} mf=1 m=1
vua11 ua11 0 dc 0 ac 1
xua11 ua11 0 sky130_fd_pr__cap_mim_m3_1 w={unit1_w} l={unit1_l} mf=1 m=1
vua12 ua12 0 dc 0 ac 1
xua12 ua12 0 sky130_fd_pr__cap_mim_m3_1 w={unit1_w} l={unit1_l} mf=1 m=1
vua13 ua13 0 dc 0 ac 1
xua13 ua13 0 sky130_fd_pr__cap_mim_m3_1 w={unit1_w} l={unit1_l} mf=1 m=1
vua14 ua14 0 dc 0 ac 1
xua14 ua14 0 sky130_fd_pr__cap_mim_m3_1 w={unit1_w} l={unit1_l} mf=1 m=1
vua15 ua15 0 dc 0 ac 1
xua15 ua15 0 sky130_fd_pr__cap_mim_m3_1 w={unit1_w} l={unit1_l} mf=1 m=1
vua16 ua16 0 dc 0 ac 1
xua16 ua16 0 sky130_fd_pr__cap_mim_m3_1 w={unit1_w} l={unit1_l} mf=1 m=1
vub1 ub1 0 dc 0 ac 1
xub1 ub1 0 sky130_fd_pr__cap_mim_m3_1 w={unit2_w} l={unit2_l} mf=1 m=1
vub2 ub2 0 dc 0 ac 1
xub2 ub2 0 sky130_fd_pr__cap_mim_m3_1 w={unit2_w} l={unit2_l} mf=1 m=1
vub3 ub3 0 dc 0 ac 1
xub3 ub3 0 sky130_fd_pr__cap_mim_m3_1 w={unit2_w} l={unit2_l} mf=1 m=1
vub4 ub4 0 dc 0 ac 1
xub4 ub4 0 sky130_fd_pr__cap_mim_m3_1 w={unit2_w} l={unit2_l} mf=1 m=1
vub5 ub5 0 dc 0 ac 1
xub5 ub5 0 sky130_fd_pr__cap_mim_m3_1 w={unit2_w} l={unit2_l} mf=1 m=1
vub6 ub6 0 dc 0 ac 1
xub6 ub6 0 sky130_fd_pr__cap_mim_m3_1 w={unit2_w} l={unit2_l} mf=1 m=1
vub7 ub7 0 dc 0 ac 1
xub7 ub7 0 sky130_fd_pr__cap_mim_m3_1 w={unit2_w} l={unit2_l} mf=1 m=1
vub8 ub8 0 dc 0 ac 1
xub8 ub8 0 sky130_fd_pr__cap_mim_m3_1 w={unit2_w} l={unit2_l} mf=1 m=1
vub9 ub9 0 dc 0 ac 1
xub9 ub9 0 sky130_fd_pr__cap_mim_m3_1 w={unit2_w} l={unit2_l} mf=1 m=1
vub10 ub10 0 dc 0 ac 1
xub10 ub10 0 sky130_fd_pr__cap_mim_m3_1 w={unit2_w} l={unit2_l} mf=1 m=1
vub11 ub11 0 dc 0 ac 1
xub11 ub11 0 sky130_fd_pr__cap_mim_m3_1 w={unit2_w} l={unit2_l} mf=1 m=1
vub12 ub12 0 dc 0 ac 1
xub12 ub12 0 sky130_fd_pr__cap_mim_m3_1 w={unit2_w} l={unit2_l} mf=1 m=1
vub13 ub13 0 dc 0 ac 1
xub13 ub13 0 sky130_fd_pr__cap_mim_m3_1 w={unit2_w} l={unit2_l} mf=1 m=1
vub14 ub14 0 dc 0 ac 1
xub14 ub14 0 sky130_fd_pr__cap_mim_m3_1 w={unit2_w} l={unit2_l} mf=1 m=1
vub15 ub15 0 dc 0 ac 1
xub15 ub15 0 sky130_fd_pr__cap_mim_m3_1 w={unit2_w} l={unit2_l} mf=1 m=1
vub16 ub16 0 dc 0 ac 1
xub16 ub16 0 sky130_fd_pr__cap_mim_m3_1 w={unit2_w} l={unit2_l} mf=1 m=1

.control
op
foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let level = v(tap$n)
  echo "tap_v$n = $&level"
end
let level = v(vrefp) - v(vrefn)
echo "vref_v = $&level"

* C = -Im(I) / (2 pi f), where I flows from the source's + node through it
ac lin 1 1meg 1meg
foreach unit a b
  foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
    let current_re = real(i(vu$unit$n))
    let current_im = imag(i(vu$unit$n))
    echo "unit_re_$unit$n = $&current_re"
    echo "unit_im_$unit$n = $&current_im"
  end
end
.endc

.end
