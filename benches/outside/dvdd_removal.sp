hulda-dac dvdd removed during a conversion with avdd up
.include design/hulda_top.spice

.param tper = {1/12.288e6}
.param tframe = {16*tper}
.param tstart = 300n
.param tlate = 1n
.param tremove = 2.2u
.param tfall = 500n

* supplies ramp up so the latches start from a defined state, then dvdd falls to 0 V
vavdd avdd 0 pwl(0 0 100n {vdd})
vdvdd dvdd_src 0 pwl(0 0 100n {dvdd} {tremove} {dvdd} {tremove + tfall} 0)
rdvdd dvdd_src dvdd 1

* references from the soc through 50 ohm
vrefp vrefp_src 0 0.7
rrefp vrefp_src vrefp 50
vrefn vrefn_src 0 0.3
rrefn vrefn_src vrefn 50

* logic in place: unit patterns scaled by dvdd, so that every output dies with its supply
* frame of 16 clocks, each request set just after clk falls: rst 0, charges 1 to 12, share 1 to 15, hold 13 to 15
vclk_unit clk_unit 0 pulse(0 1 10n 1n 1n {tper/2 - 1n} {tper})
vbits_unit bits_unit 0 pulse(0 1 {tstart + 1*tper + tper/2 + tlate} 1n 1n {12*tper - 1n} {tframe})
vrst_unit rst_unit 0 pulse(0 1 {tstart + tper/2 + tlate} 1n 1n {tper - 1n} {tframe})
vc1p_unit c1p_unit 0 pulse(0 1 {tstart + 1*tper + tper/2 + tlate} 1n 1n {tper - 1n} {4*tper})
vc2n_unit c2n_unit 0 pulse(0 1 {tstart + 2*tper + tper/2 + tlate} 1n 1n {tper - 1n} {4*tper})
vc1n_unit c1n_unit 0 pulse(0 1 {tstart + 3*tper + tper/2 + tlate} 1n 1n {tper - 1n} {4*tper})
vc2p_unit c2p_unit 0 pulse(0 1 {tstart + 4*tper + tper/2 + tlate} 1n 1n {tper - 1n} {4*tper})
vshare_unit share_unit 0 pulse(0 1 {tstart + 1*tper + tper/2 + tlate} 1n 1n {15*tper - 1n} {tframe})
vhold_unit hold_unit 0 pulse(0 1 {tstart + 13*tper + tper/2 + tlate} 1n 1n {3*tper - 1n} {tframe})

bclk clk_src 0 v = v(clk_unit)*v(dvdd)
brst rst_src 0 v = v(rst_unit)*v(dvdd)
bc1p c1p_src 0 v = v(c1p_unit)*v(bits_unit)*v(dvdd)
bc2n c2n_src 0 v = v(c2n_unit)*v(bits_unit)*v(dvdd)
bc1n c1n_src 0 v = v(c1n_unit)*v(bits_unit)*v(dvdd)
bc2p c2p_src 0 v = v(c2p_unit)*v(bits_unit)*v(dvdd)
bshare share_src 0 v = v(share_unit)*v(dvdd)
bhold hold_src 0 v = v(hold_unit)*v(dvdd)
vpd pd_src 0 0

rclk clk_src clk 50
rrst rst_src rst 50
rc1p c1p_src c1p 50
rc2n c2n_src c2n 50
rc1n c1n_src c1n 50
rc2p c2p_src c2p 50
rshare share_src share 50
rhold hold_src hold 50
rpd pd_src pd 50

xtop clk pd c1p c1n c2p c2n rst share hold vrefp vrefn vout avdd dvdd 0 hulda_top
cload vout 0 10p
rload vout 0 20k

* a second detector on its own supply meter gives the detector's own current, loaded like
* the one inside by the power-down shifter's pd gate and its route
vcopy avdd avdd_copy 0
xcopy lost_copy dvdd avdd_copy 0 hulda_det
xload 0 lost_copy 0 0 sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
set num_threads=1
save i(vavdd) i(vcopy) v(avdd) v(dvdd) v(vout) v(xtop.pd_av) v(xtop.dvdd_lost)
+ v(xtop.g_c1p) v(xtop.g_c1n) v(xtop.g_c2p) v(xtop.g_c2n) v(xtop.g_sh) v(xtop.g_rs) v(xtop.g_hd)
+ v(xtop.g_c1pb) v(xtop.g_c1nb) v(xtop.g_c2pb) v(xtop.g_c2nb) v(xtop.g_shb) v(xtop.g_rsb) v(xtop.g_hdb)
tran 1n 8u
meas tran avdd_volts find v(avdd) at=1u
meas tran dvdd_volts find v(dvdd) at=1u
let avdd_half = avdd_volts/2
let dvdd_half = dvdd_volts/2

* the macro converts before the removal
let gates = v(xtop.g_c1p) + v(xtop.g_c1n) + v(xtop.g_c2p) + v(xtop.g_c2n) + v(xtop.g_sh) + v(xtop.g_rs) + v(xtop.g_hd)
meas tran gates_converting max gates from=1.6u to=2.2u
meas tran pd_av_converting max v(xtop.pd_av) from=1u to=2.2u
meas tran detector_converting avg i(vcopy) from=1u to=2.2u
let detector_na = 1e9*detector_converting
let converting_gate_v = gates_converting
let converting_pd_av_v = pd_av_converting
print detector_na converting_gate_v converting_pd_av_v

* response to the removal
meas tran dvdd_gone when v(dvdd)=$&dvdd_half fall=1
meas tran forced when v(xtop.dvdd_lost)=$&avdd_half rise=1 td=2.2u
meas tran asserted when v(xtop.pd_av)=$&avdd_half rise=1 td=2.2u
let force_us = 1e6*(forced - dvdd_gone)
let pd_av_us = 1e6*(asserted - dvdd_gone)
print force_us pd_av_us

* state and current once dvdd is gone, complement gates as their total drop from avdd
meas tran iavdd_after avg i(vavdd) from=7u to=8u
meas tran detector_after avg i(vcopy) from=7u to=8u
meas tran pd_av_after min v(xtop.pd_av) from=7u to=8u
meas tran gates_after max gates from=7u to=8u
let drops = 7*v(avdd) - v(xtop.g_c1pb) - v(xtop.g_c1nb) - v(xtop.g_c2pb) - v(xtop.g_c2nb) - v(xtop.g_shb) - v(xtop.g_rsb) - v(xtop.g_hdb)
meas tran drops_after max drops from=7u to=8u
meas tran vout_after max v(vout) from=7u to=8u
let iavdd_after_na = -1e9*iavdd_after
let detector_after_na = 1e9*detector_after
let pd_av_after_v = pd_av_after
let gate_after_v = gates_after
let gate_drop_after_v = drops_after
let vout_after_mv = 1e3*vout_after
print iavdd_after_na detector_after_na pd_av_after_v gate_after_v gate_drop_after_v vout_after_mv
.endc
.end
