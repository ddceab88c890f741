hulda-dac avdd ramp with dvdd absent
.include design/hulda_top.spice

* dvdd and the logic stay at 0 V while avdd ramps over 100 us
vavdd avdd 0 pwl(0 0 100u {vdd})
vdvdd dvdd 0 0
vrefp vrefp_src 0 0.7
rrefp vrefp_src vrefp 50
vrefn vrefn_src 0 0.3
rrefn vrefn_src vrefn 50
vlow low_src 0 0
rlow low_src low 50

xtop low low low low low low low low low vrefp vrefn vout avdd dvdd 0 hulda_top
cload vout 0 10p
rload vout 0 20k

.control
set num_threads=1
save i(vavdd) i(vrefp) i(vrefn) v(xtop.pd_av) v(xtop.g_c1p) v(xtop.g_c1n) v(xtop.g_c2p) v(xtop.g_c2n)
+ v(xtop.g_sh) v(xtop.g_rs) v(xtop.g_hd) v(avdd)
tran 10n 120u
meas tran vrefp_peak max i(vrefp) from=0 to=120u
meas tran vrefp_low min i(vrefp) from=0 to=120u
meas tran vrefn_peak max i(vrefn) from=0 to=120u
meas tran iavdd_end avg i(vavdd) from=110u to=120u
meas tran pd_av_end find v(xtop.pd_av) at=120u
let gates = v(xtop.g_c1p) + v(xtop.g_c1n) + v(xtop.g_c2p) + v(xtop.g_c2n) + v(xtop.g_sh) + v(xtop.g_rs) + v(xtop.g_hd)
meas tran gate_sum_max max gates
let vrefp_out_na = -vrefp_low*1e9
let vrefp_in_na = vrefp_peak*1e9
let vrefn_in_na = vrefn_peak*1e9
let iavdd_end_na = -iavdd_end*1e9
print vrefp_out_na vrefp_in_na vrefn_in_na iavdd_end_na pd_av_end gate_sum_max
.endc
.end
