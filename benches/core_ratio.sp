hulda_core capacitor ratio by charge sharing with the roles swapped, gates driven straight
.include design/hulda_core.spice
.options reltol=1e-5 vntol=1e-8 abstol=1e-14

vavdd avdd 0 {vdd}
vrefp vrefp_src 0 0.7
rrefp vrefp_src vrefp 50
vrefn vrefn_src 0 0.3
rrefn vrefn_src vrefn 50

* switch gates at avdd levels with 1 ns edges through 100 ohm, about a shifter's output stage,
* each with its complement for the dummies that need it; c1 charged first, c2 in the second pass
.subckt gates on off hi=3.3 t1=0 t2=0 t3=0 t4=0
von on_src 0 pwl(0 0 {t1} 0 {t1 + 1n} {hi} {t2} {hi} {t2 + 1n} 0 {t3} 0 {t3 + 1n} {hi} {t4} {hi} {t4 + 1n} 0)
ron on_src on 100
voff off_src 0 pwl(0 {hi} {t1} {hi} {t1 + 1n} 0 {t2} 0 {t2 + 1n} {hi} {t3} {hi} {t3 + 1n} 0 {t4} 0 {t4 + 1n} {hi})
roff off_src off 100
.ends gates
xrs g_rs g_rsb gates hi={vdd} t1=200n t2=240n t3=600n t4=640n
xc1p g_c1p g_c1pb gates hi={vdd} t1=250n t2=290n t3=2u t4=2.1u
xc2p g_c2p g_c2pb gates hi={vdd} t1=650n t2=690n t3=2u t4=2.1u
xsh g_sh g_shb gates hi={vdd} t1=300n t2=340n t3=700n t4=740n

* idle switches open, their dummies closed
vidle idle 0 0
vidleb idleb 0 {vdd}

xcore vrefp vrefn ch g_c1p idle g_c2p idle
+ g_sh g_shb g_rs idle idleb avdd 0 hulda_core

.control
set num_threads=1
save v(xcore.n1) v(xcore.n2) v(vrefn) v(vrefp)
tran 0.2n 800n
meas tran c1_first avg v(xcore.n1) from=360n to=380n
meas tran c1_second avg v(xcore.n2) from=360n to=380n
meas tran c2_first avg v(xcore.n1) from=760n to=780n
meas tran c2_second avg v(xcore.n2) from=760n to=780n
meas tran low avg v(vrefn) from=360n to=380n
meas tran high avg v(vrefp) from=360n to=380n
let with_c1 = (c1_first + c1_second)/2 - low
let with_c2 = (c2_first + c2_second)/2 - low
let ratio_error_pct = 100*(with_c1/with_c2 - 1)
print ratio_error_pct

* the two shares add up to the reference step unless charge is lost whichever capacitor is charged
let share_error_pct = 100*((with_c1 + with_c2)/(high - low) - 1)
print share_error_pct
.endc
.end
