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

* The charges come first and need no buffer, so the clock starts 200 ns after the supply ramp.
* The first hold comes 1.9 us in, once bias and buffer have settled.
vclk clk_src 0 pulse(0 {dvdd} 300n 1n 1n 39.69n 81.38n)
rclk clk_src clk 50
vpd pd_src 0 0
rpd pd_src pd 50

* requests at dvdd level through 50 ohm, each launched at the clk falling edge before its clock
* clocks from the first clk edge, with the level each step is read at:
* 0 reset; 1 c1n at vrefn; 2 c1p and share, the first of the ratio pair; 4 c1n, 5 c2n at mid-scale
* 6 share at vrefn; 8 reset; 9 c2n at vrefn; 10 c2p and share, the second of the ratio pair
* 12 c1p, 13 c2p at mid-scale; 14 share at vrefp; 16 c1p, 17 c2p, 18 c1n, 19 c2n at vrefp
* 20 to 22 hold from about 0.18 V; 24 c1p, 25 c2p at the held level
* 26 to 28 hold, the largest upward hold step; 29 share at the held level; 31 c1p, 32 c2p
* 33 to 35 hold; 37 c1n, 38 c2n; 39 to 41 hold; 42 share; 44 c1n, 45 c2n; 46 to 48 hold; 50 c1p, 51 c2p
* Holds read at five levels, each followed by a step on either node at its level. A step is read only
* where no other switch moves before the next one closes, because each gate's wiring couples into both
* nodes, so a charge read leaves its phi2 empty and a hold or share read leaves the next phi1 empty.
* Clocks 2 and 10 only set levels.
vc1p c1p_src 0 pwl(
+ 0 0 422.07n 0 423.07n {dvdd} 503.45n {dvdd}
+ 504.45n 0 1235.87n 0 1236.87n {dvdd} 1317.25n {dvdd}
+ 1318.25n 0 1561.39n 0 1562.39n {dvdd} 1642.77n {dvdd}
+ 1643.77n 0 2212.43n 0 2213.43n {dvdd} 2293.81n {dvdd}
+ 2294.81n 0 2782.09n 0 2783.09n {dvdd} 2863.47n {dvdd}
+ 2864.47n 0 4328.31n 0 4329.31n {dvdd} 4409.69n {dvdd}
+ 4410.69n 0)
rc1p c1p_src c1p 50
vc1n c1n_src 0 pwl(
+ 0 0 340.69n 0 341.69n {dvdd} 422.07n {dvdd}
+ 423.07n 0 584.83n 0 585.83n {dvdd} 666.21n {dvdd}
+ 667.21n 0 1724.15n 0 1725.15n {dvdd} 1805.53n {dvdd}
+ 1806.53n 0 3270.37n 0 3271.37n {dvdd} 3351.75n {dvdd}
+ 3352.75n 0 3840.03n 0 3841.03n {dvdd} 3921.41n {dvdd}
+ 3922.41n 0)
rc1n c1n_src c1n 50
vc2p c2p_src 0 pwl(
+ 0 0 1073.11n 0 1074.11n {dvdd} 1154.49n {dvdd}
+ 1155.49n 0 1317.25n 0 1318.25n {dvdd} 1398.63n {dvdd}
+ 1399.63n 0 1642.77n 0 1643.77n {dvdd} 1724.15n {dvdd}
+ 1725.15n 0 2293.81n 0 2294.81n {dvdd} 2375.19n {dvdd}
+ 2376.19n 0 2863.47n 0 2864.47n {dvdd} 2944.85n {dvdd}
+ 2945.85n 0 4409.69n 0 4410.69n {dvdd} 4491.07n {dvdd}
+ 4492.07n 0)
rc2p c2p_src c2p 50
vc2n c2n_src 0 pwl(
+ 0 0 666.21n 0 667.21n {dvdd} 747.59n {dvdd}
+ 748.59n 0 991.73n 0 992.73n {dvdd} 1073.11n {dvdd}
+ 1074.11n 0 1805.53n 0 1806.53n {dvdd} 1886.91n {dvdd}
+ 1887.91n 0 3351.75n 0 3352.75n {dvdd} 3433.13n {dvdd}
+ 3434.13n 0 3921.41n 0 3922.41n {dvdd} 4002.79n {dvdd}
+ 4003.79n 0)
rc2n c2n_src c2n 50
vrst rst_src 0 pwl(
+ 0 0 259.31n 0 260.31n {dvdd} 340.69n {dvdd}
+ 341.69n 0 910.35n 0 911.35n {dvdd} 991.73n {dvdd}
+ 992.73n 0)
rrst rst_src rst 50
vshare share_src 0 pwl(
+ 0 0 422.07n 0 423.07n {dvdd} 503.45n {dvdd}
+ 504.45n 0 747.59n 0 748.59n {dvdd} 828.97n {dvdd}
+ 829.97n 0 1073.11n 0 1074.11n {dvdd} 1154.49n {dvdd}
+ 1155.49n 0 1398.63n 0 1399.63n {dvdd} 1480.01n {dvdd}
+ 1481.01n 0 1886.91n 0 1887.91n {dvdd} 2131.05n {dvdd}
+ 2132.05n 0 2375.19n 0 2376.19n {dvdd} 2700.71n {dvdd}
+ 2701.71n 0 2944.85n 0 2945.85n {dvdd} 3188.99n {dvdd}
+ 3189.99n 0 3433.13n 0 3434.13n {dvdd} 3758.65n {dvdd}
+ 3759.65n 0 4002.79n 0 4003.79n {dvdd} 4246.93n {dvdd}
+ 4247.93n 0)
rshare share_src share 50
vhold hold_src 0 pwl(
+ 0 0 1886.91n 0 1887.91n {dvdd} 2131.05n {dvdd}
+ 2132.05n 0 2375.19n 0 2376.19n {dvdd} 2619.33n {dvdd}
+ 2620.33n 0 2944.85n 0 2945.85n {dvdd} 3188.99n {dvdd}
+ 3189.99n 0 3433.13n 0 3434.13n {dvdd} 3677.27n {dvdd}
+ 3678.27n 0 4002.79n 0 4003.79n {dvdd} 4246.93n {dvdd}
+ 4247.93n 0)
rhold hold_src hold 50

xtop clk pd c1p c1n c2p c2n rst share hold vrefp vrefn vout avdd dvdd 0 hulda_top
cload vout 0 10p
rload vout 0 20k

.control
set num_threads=1
save v(xtop.xcore.n1) v(xtop.xcore.n2) v(xtop.ch) v(vout) v(vrefp) v(vrefn) v(avdd)
+ v(xtop.g_c1p) v(xtop.g_c1n) v(xtop.g_c2p) v(xtop.g_c2n) v(xtop.g_sh) v(xtop.g_rs) v(xtop.g_hd)
tran 1n 4540n
wrdata steps_wave.txt v(xtop.xcore.n1) v(xtop.xcore.n2) v(xtop.ch) v(vout) v(vrefp) v(vrefn) v(avdd)
+ v(xtop.g_c1p) v(xtop.g_c1n) v(xtop.g_c2p) v(xtop.g_c2n) v(xtop.g_sh) v(xtop.g_rs) v(xtop.g_hd)
.endc
.end
