hulda-dac buffer settling on the two largest hold steps
.include design/hulda_core.spice
.include design/hulda_ls.spice
.include design/hulda_bias.spice
.include design/hulda_buf.spice

* 50 uV windows on 0.5 V need a tighter tolerance than the default
.options reltol=1e-5 vntol=1e-7

* supplies ramp up so the latches start from a defined state
vavdd avdd 0 pwl(0 0 100n {vdd})
vdvdd dvdd 0 pwl(0 0 100n {dvdd})
vrefp vrefp_src 0 0.7
rrefp vrefp_src vrefp 50
vrefn vrefn_src 0 0.3
rrefn vrefn_src vrefn 50

* requests at dvdd level, 1 ns edges, 50 ohm
* both capacitors charge together, so c1p drives the c2p shifter too and hd drives share
* the two measured holds last three clocks, as in a frame
vc1p c1p_src 0 pwl(
+ 0 0 3640n 0 3641n {dvdd} 3676n {dvdd} 3677n 0 5082n 0 5083n {dvdd} 5118n {dvdd}
+ 5119n 0 5212n 0 5213n {dvdd} 5248n {dvdd} 5249n 0 5342n 0 5343n {dvdd} 5378n {dvdd}
+ 5379n 0 5472n 0 5473n {dvdd} 5508n {dvdd} 5509n 0 5602n 0 5603n {dvdd} 5638n {dvdd}
+ 5639n 0 5732n 0 5733n {dvdd} 5768n {dvdd} 5769n 0 5862n 0 5863n {dvdd} 5898n {dvdd}
+ 5899n 0 5992n 0 5993n {dvdd} 6028n {dvdd} 6029n 0)
rc1p c1p_src c1p 50
vrs rs_src 0 pwl(
+ 0 0 2400n 0 2401n {dvdd} 2436n {dvdd} 2437n 0 2530n 0 2531n {dvdd} 2566n {dvdd}
+ 2567n 0 2660n 0 2661n {dvdd} 2696n {dvdd} 2697n 0 2790n 0 2791n {dvdd} 2826n {dvdd}
+ 2827n 0 2920n 0 2921n {dvdd} 2956n {dvdd} 2957n 0 3050n 0 3051n {dvdd} 3086n {dvdd}
+ 3087n 0 3180n 0 3181n {dvdd} 3216n {dvdd} 3217n 0 3310n 0 3311n {dvdd} 3346n {dvdd}
+ 3347n 0 6322n 0 6323n {dvdd} 6358n {dvdd} 6359n 0)
rrs rs_src rs 50
vhd hd_src 0 pwl(
+ 0 0 2442n 0 2443n {dvdd} 2520n {dvdd} 2521n 0 2572n 0 2573n {dvdd} 2650n {dvdd}
+ 2651n 0 2702n 0 2703n {dvdd} 2780n {dvdd} 2781n 0 2832n 0 2833n {dvdd} 2910n {dvdd}
+ 2911n 0 2962n 0 2963n {dvdd} 3040n {dvdd} 3041n 0 3092n 0 3093n {dvdd} 3170n {dvdd}
+ 3171n 0 3222n 0 3223n {dvdd} 3300n {dvdd} 3301n 0 3352n 0 3353n {dvdd} 3430n {dvdd}
+ 3431n 0 3682n 0 3683n {dvdd} 3926n {dvdd} 3927n 0 5124n 0 5125n {dvdd} 5202n {dvdd}
+ 5203n 0 5254n 0 5255n {dvdd} 5332n {dvdd} 5333n 0 5384n 0 5385n {dvdd} 5462n {dvdd}
+ 5463n 0 5514n 0 5515n {dvdd} 5592n {dvdd} 5593n 0 5644n 0 5645n {dvdd} 5722n {dvdd}
+ 5723n 0 5774n 0 5775n {dvdd} 5852n {dvdd} 5853n 0 5904n 0 5905n {dvdd} 5982n {dvdd}
+ 5983n 0 6034n 0 6035n {dvdd} 6112n {dvdd} 6113n 0 6364n 0 6365n {dvdd} 6608n {dvdd}
+ 6609n 0)
rhd hd_src hd 50
vidle idle_src 0 0
ridle idle_src idle 50

* drivers, core, bias and buffer as at top level
xls_pd dvdd 0 run_av pd_av dvdd avdd 0 hulda_ls
xls_c1p c1p pd_av g_c1p g_c1pb dvdd avdd 0 hulda_ls
xls_c2p c1p pd_av g_c2p g_c2pb dvdd avdd 0 hulda_ls
xls_c1n idle pd_av g_c1n g_c1nb dvdd avdd 0 hulda_ls
xls_c2n idle pd_av g_c2n g_c2nb dvdd avdd 0 hulda_ls
xls_sh hd pd_av g_sh g_shb dvdd avdd 0 hulda_ls
xls_rs rs pd_av g_rs g_rsb dvdd avdd 0 hulda_ls
xls_hd hd pd_av g_hd g_hdb dvdd avdd 0 hulda_ls
xcore vrefp vrefn ch g_c1p g_c1n g_c2p g_c2n
+ g_sh g_shb g_rs g_hd g_hdb avdd 0 hulda_core
xbias ibias pd_av avdd 0 hulda_bias
xbuf ch vout vout ibias pd_av avdd 0 hulda_buf
cload vout 0 10p
rload vout 0 20k

.control
set num_threads=1
save v(vout) v(g_hd) v(ch)
tran 0.5n 7.76u
linearize v(vout) v(g_hd)
wrdata settle_wave.txt v(vout) v(g_hd)
.endc
.end
