hulda-dac charge residue of one phi1 on the c1 node
.include design/hulda_core.spice
.include design/hulda_ls.spice
.options reltol=1e-6 vntol=1e-9
* 0.7 uV at 0.7 V is about 2e-6 of the step, ten times finer than e^-11; 1e-5 resolved only about the
* limit itself, and 1e-7 stops on a timestep too small

* supplies ramp up so the latches start from a defined state
vavdd avdd 0 pwl(0 0 100n {vdd})
vdvdd dvdd 0 pwl(0 0 100n {dvdd})
vrefp vrefp_src 0 0.7
rrefp vrefp_src vrefp 50
vrefn vrefn_src 0 0.3
rrefn vrefn_src vrefn 50

* reset to vrefn, then one long charge to vrefp read at the end of phi1 and much later
vrs rs_src 0 pwl(0 0 200n 0 201n {dvdd} 260n {dvdd} 261n 0)
rrs rs_src rs 50
vc1p c1p_src 0 pwl(0 0 300n 0 301n {dvdd} 700n {dvdd} 701n 0)
rc1p c1p_src c1p 50
vidle idle_src 0 0
ridle idle_src idle 50

xls_pd dvdd 0 run_av pd_av dvdd avdd 0 hulda_ls
xls_c1p c1p pd_av g_c1p g_c1pb dvdd avdd 0 hulda_ls
xls_c2p idle pd_av g_c2p g_c2pb dvdd avdd 0 hulda_ls
xls_c1n idle pd_av g_c1n g_c1nb dvdd avdd 0 hulda_ls
xls_c2n idle pd_av g_c2n g_c2nb dvdd avdd 0 hulda_ls
xls_sh idle pd_av g_sh g_shb dvdd avdd 0 hulda_ls
xls_rs rs pd_av g_rs g_rsb dvdd avdd 0 hulda_ls
xls_hd idle pd_av g_hd g_hdb dvdd avdd 0 hulda_ls
xcore vrefp vrefn ch g_c1p g_c1n g_c2p g_c2n
+ g_sh g_shb g_rs g_hd g_hdb avdd 0 hulda_core

.control
set num_threads=1
save v(xcore.n1) v(g_c1p) v(avdd)
tran 0.05n 690n
meas tran avdd_volts find v(avdd) at=150n
let half = avdd_volts/2
meas tran closed when v(g_c1p)=$&half rise=1
* phi1 lasts half a period less two non-overlap gaps of 2 ns
let phi1_end = closed + 40.69e-9 - 4e-9
meas tran early find v(xcore.n1) at=$&phi1_end
meas tran settled find v(xcore.n1) at=680n
let residue = abs(settled - early)/0.4
let residue_limit = exp(-11)
print residue residue_limit
.endc
.end
