.subckt hulda_top clk pd c1p c1n c2p c2n rst share hold vrefp vrefn vout avdd dvdd vss

xphase clk pd c1p c1n c2p c2n rst share hold
+ sw_c1p sw_c1n sw_c2p sw_c2n sw_rst sw_share sw_hold run vdd_sw dvdd vss hulda_phase

* level shifters, input side on the switched supply
xls_c1p sw_c1p pd_av g_c1p g_c1pb vdd_sw avdd vss hulda_ls
xls_c1n sw_c1n pd_av g_c1n g_c1nb vdd_sw avdd vss hulda_ls
xls_c2p sw_c2p pd_av g_c2p g_c2pb vdd_sw avdd vss hulda_ls
xls_c2n sw_c2n pd_av g_c2n g_c2nb vdd_sw avdd vss hulda_ls
xls_sh sw_share pd_av g_sh g_shb vdd_sw avdd vss hulda_ls
xls_rs sw_rst pd_av g_rs g_rsb vdd_sw avdd vss hulda_ls
xls_hd sw_hold pd_av g_hd g_hdb vdd_sw avdd vss hulda_ls

* power-down shifter stays on dvdd, its outb is pd_av
xls_pd run dvdd_lost run_av pd_av dvdd avdd vss hulda_ls

* forces pd_av when dvdd is gone while avdd stays up
xdet dvdd_lost dvdd avdd vss hulda_det

xcore vrefp vrefn ch g_c1p g_c1n g_c2p g_c2n
+ g_sh g_shb g_rs g_hd g_hdb avdd vss hulda_core

xbias ibias pd_av avdd vss hulda_bias
xbuf ch vout vout ibias pd_av avdd vss hulda_buf

* gate wires run the width of the array
cw_c1p g_c1p vss 30f
cw_c1n g_c1n vss 30f
cw_c2p g_c2p vss 30f
cw_c2n g_c2n vss 30f
cw_sh g_sh vss 30f
cw_shb g_shb vss 30f
cw_rs g_rs vss 40f
cw_hd g_hd vss 40f
cw_hdb g_hdb vss 40f
cw_pd pd_av vss 60f
cw_ch ch vss 20f
cw_out vout vss 50f
.ends hulda_top
