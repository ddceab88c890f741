hulda-dac switch steps, charge residue and hold response of the core in its own circuit
.include $ROOT/design/hulda_top.spice
.include $ROOT/design/hulda_phase.spice
.include $ROOT/design/hulda_ls.spice
.include $ROOT/design/hulda_det.spice
.include $ROOT/design/hulda_bias.spice
.include $ROOT/design/hulda_buf.spice

* Floating nodes must be read to about 1 uV. At ss_cold trap with reltol 3e-6 read them within 0.4 uV
* of gear with 1e-6 in 0.66 of its time, where gear with 1e-5 was 7 uV off.
.options method=trap reltol=3e-6 vntol=1e-9 abstol=1e-14

* supplies ramp up so the latches start from a defined state
vavdd avdd 0 pwl(0 0 100n {vdd})
vdvdd dvdd 0 pwl(0 0 100n {dvdd})

* references from the soc through 50 ohm
vrefp vrefp_src 0 0.7
rrefp vrefp_src vrefp 50
vrefn vrefn_src 0 0.3
rrefn vrefn_src vrefn 50

* the clock starts once bias and buffer have settled from the supply ramp
vclk clk_src 0 pulse(0 {dvdd} 600n 1n 1n 39.69n 81.38n)
rclk clk_src clk 50
vpd pd_src 0 0
rpd pd_src pd 50

* requests at dvdd level through 50 ohm, each launched at the clk falling edge before its clock
* clocks from the first clk edge:
* 0 reset; 1 c1p; 2 c2n; 3 share; 5 c1n; 6 c2p; 7 c2n and share; 9 to 11 hold from about 0.16 V
* 13 c1p c2p; 14 to 16 hold, the largest upward hold step
* 18 reset; 19 c1p and share; 21 reset; 22 c2p and share (the ratio pair)
* 24 c1p; 25 c2n; 26 c1n; 27 c2p; 28 c1n; 29 c2p; 30 c1p c2p and share; 32 c1p; 33 c2n; 34 c2p
* 35 to 37 hold
* A step is read only where no other switch moves before the next one closes, because each gate's
* wiring couples into both nodes. Clocks 7, 13 and 30 only set levels.
vc1p c1p_src 0 pwl(
+ 0 0 640.69n 0 641.69n {dvdd} 722.07n {dvdd}
+ 723.07n 0 1617.25n 0 1618.25n {dvdd} 1698.63n {dvdd}
+ 1699.63n 0 2105.53n 0 2106.53n {dvdd} 2186.91n {dvdd}
+ 2187.91n 0 2512.43n 0 2513.43n {dvdd} 2593.81n {dvdd}
+ 2594.81n 0 3000.71n 0 3001.71n {dvdd} 3082.09n {dvdd}
+ 3083.09n 0 3163.47n 0 3164.47n {dvdd} 3244.85n {dvdd}
+ 3245.85n 0)
rc1p c1p_src c1p 50
vc1n c1n_src 0 pwl(
+ 0 0 966.21n 0 967.21n {dvdd} 1047.59n {dvdd}
+ 1048.59n 0 2675.19n 0 2676.19n {dvdd} 2756.57n {dvdd}
+ 2757.57n 0 2837.95n 0 2838.95n {dvdd} 2919.33n {dvdd}
+ 2920.33n 0)
rc1n c1n_src c1n 50
vc2p c2p_src 0 pwl(
+ 0 0 1047.59n 0 1048.59n {dvdd} 1128.97n {dvdd}
+ 1129.97n 0 1617.25n 0 1618.25n {dvdd} 1698.63n {dvdd}
+ 1699.63n 0 2349.67n 0 2350.67n {dvdd} 2431.05n {dvdd}
+ 2432.05n 0 2756.57n 0 2757.57n {dvdd} 2837.95n {dvdd}
+ 2838.95n 0 2919.33n 0 2920.33n {dvdd} 3082.09n {dvdd}
+ 3083.09n 0 3326.23n 0 3327.23n {dvdd} 3407.61n {dvdd}
+ 3408.61n 0)
rc2p c2p_src c2p 50
vc2n c2n_src 0 pwl(
+ 0 0 722.07n 0 723.07n {dvdd} 803.45n {dvdd}
+ 804.45n 0 1128.97n 0 1129.97n {dvdd} 1210.35n {dvdd}
+ 1211.35n 0 2593.81n 0 2594.81n {dvdd} 2675.19n {dvdd}
+ 2676.19n 0 3244.85n 0 3245.85n {dvdd} 3326.23n {dvdd}
+ 3327.23n 0)
rc2n c2n_src c2n 50
vrst rst_src 0 pwl(
+ 0 0 559.31n 0 560.31n {dvdd} 640.69n {dvdd}
+ 641.69n 0 2024.15n 0 2025.15n {dvdd} 2105.53n {dvdd}
+ 2106.53n 0 2268.29n 0 2269.29n {dvdd} 2349.67n {dvdd}
+ 2350.67n 0)
rrst rst_src rst 50
vshare share_src 0 pwl(
+ 0 0 803.45n 0 804.45n {dvdd} 884.83n {dvdd}
+ 885.83n 0 1128.97n 0 1129.97n {dvdd} 1210.35n {dvdd}
+ 1211.35n 0 1291.73n 0 1292.73n {dvdd} 1535.87n {dvdd}
+ 1536.87n 0 1698.63n 0 1699.63n {dvdd} 1942.77n {dvdd}
+ 1943.77n 0 2105.53n 0 2106.53n {dvdd} 2186.91n {dvdd}
+ 2187.91n 0 2349.67n 0 2350.67n {dvdd} 2431.05n {dvdd}
+ 2432.05n 0 3000.71n 0 3001.71n {dvdd} 3082.09n {dvdd}
+ 3083.09n 0 3407.61n 0 3408.61n {dvdd} 3651.75n {dvdd}
+ 3652.75n 0)
rshare share_src share 50
vhold hold_src 0 pwl(
+ 0 0 1291.73n 0 1292.73n {dvdd} 1535.87n {dvdd}
+ 1536.87n 0 1698.63n 0 1699.63n {dvdd} 1942.77n {dvdd}
+ 1943.77n 0 3407.61n 0 3408.61n {dvdd} 3651.75n {dvdd}
+ 3652.75n 0)
rhold hold_src hold 50

xtop clk pd c1p c1n c2p c2n rst share hold vrefp vrefn vout avdd dvdd 0 hulda_top
cload vout 0 10p
rload vout 0 20k

.control
set num_threads=1
save v(xtop.xcore.n1) v(xtop.xcore.n2) v(xtop.ch) v(vout) v(vrefp) v(vrefn) v(avdd)
+ v(xtop.g_c1p) v(xtop.g_c1n) v(xtop.g_c2p) v(xtop.g_c2n) v(xtop.g_sh) v(xtop.g_rs) v(xtop.g_hd)
tran 1n 3780n
wrdata steps_wave.txt v(xtop.xcore.n1) v(xtop.xcore.n2) v(xtop.ch) v(vout) v(vrefp) v(vrefn) v(avdd)
+ v(xtop.g_c1p) v(xtop.g_c1n) v(xtop.g_c2p) v(xtop.g_c2n) v(xtop.g_sh) v(xtop.g_rs) v(xtop.g_hd)
.endc
.end
