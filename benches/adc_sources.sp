* Board around nailpipe: supply, reference, clock phases and reset, each through a source impedance

.param tper = {1u / fs_mhz}
.param tedge = 200p

* supply and reference, with board decoupling
vsupply vsup 0 {vdd}
rsupply vsup vdd 0.5
csupply vdd 0 100n
vrefp_src vrefp_s 0 1.15
rrefp vrefp_s vrefp 2
crefp vrefp 0 10n
vrefn_src vrefn_s 0 0.65
rrefn vrefn_s vrefn 2
crefn vrefn 0 10n
vcm_src vcm_s 0 0.9
rcm vcm_s vcm 20
ccm vcm 0 1n

* non-overlapping phases, 5 ns gap, early phases fall 1 ns ahead
vp1 p1_s 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5u / fs_mhz - 5n} {1u / fs_mhz})
vp1e p1e_s 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5u / fs_mhz - 6n} {1u / fs_mhz})
vp2 p2_s 0 pulse(0 {vdd} {0.5u / fs_mhz} {tedge} {tedge} {0.5u / fs_mhz - 5n} {1u / fs_mhz})
vp2e p2e_s 0 pulse(0 {vdd} {0.5u / fs_mhz} {tedge} {tedge} {0.5u / fs_mhz - 6n} {1u / fs_mhz})
rp1 p1_s p1 50
rp1e p1e_s p1e 50
rp2 p2_s p2 50
rp2e p2e_s p2e 50

* logic reset released after 30 ns
vrst rst_s 0 pwl(0 0 30n 0 31n {vdd})
rrst rst_s rst_n 50
