.subckt hulda_buf inp inn out ibias pd avdd vss

* power-down inverter
xmpi pdb pd avdd avdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic only, no static current
xmni pdb pd vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic only, no static current

* bias diode and tail
xmpd ibias ibias avdd avdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit of the 5 uA reference
xmp5 tail ibias avdd avdd sg13_hv_pmos w=16u l=2u ng=4 as=3.4p ad=2.72p ps=21.7u pd=17.4u ; 20 uA tail, 4 units, a larger tail overshoots more at release

* input pair and mirror
* the pair's well sits on avdd, not on the tail: the body effect lifts |vt| so the pair stays
* saturated at 0.3 V in, and the well capacitance no longer couples tail noise onto the floating ch.
* it also leaves about 0.8 pF of gate-to-well capacitance on ch without bootstrap
xmp1 d1 inn tail avdd sg13_hv_pmos w=640u l=1u ng=32 as=116p ad=109p ps=692u pd=651u ; weak inversion, short l keeps the channel charge that couples tail noise small
xmp2 n1 inp tail avdd sg13_hv_pmos w=640u l=1u ng=32 as=116p ad=109p ps=692u pd=651u ; matched to mp1, 640 um2 for 1/f
xmn3 d1 d1 vss vss sg13_hv_nmos w=32u l=16u ng=4 as=8.16p ad=5.44p ps=50u pd=33.4u ; low gm and 512 um2 for mirror noise, first-stage gain
xmn4 n1 d1 vss vss sg13_hv_nmos w=32u l=16u ng=4 as=8.16p ad=5.44p ps=50u pd=33.4u ; matched to mn3

* output stage
xmp7 out ibias avdd avdd sg13_hv_pmos w=112u l=2u ng=28 as=20.4p ad=19.0p ps=130u pd=122u ; 140 uA, driver keeps 70 uA over the 0.7 V load at ss_cold
xmn6 out n1 vss vss sg13_hv_nmos w=60u l=0.5u ng=6 as=10p ad=10p ps=70u pd=70u ; wide for gm at low driver current

* miller compensation
xrz n1 nz vss rppd w=1u l=45u b=0 ; 11.7 kohm, lhp zero near 4 MHz lifts the phase through the crossover
xcc nz out cap_cmim w=50u l=50u ; 3.75 pF, slower slew keeps the release overshoot under 50 mV

* wire estimates
cwout out vss 10f ; output route to the macro pin
cwbias ibias vss 5f ; half of the route from hulda_bias
cwtail tail vss 8f ; tail route across the wide pair
cwn1 n1 vss 4f ; driver gate route past the pair

* driver gate start-up
* after a release n1 is tied to a diode replica of the driver until x has charged, so the driver
* already sinks about its operating current when the output source turns on. while n1 is tied, vout
* rests at a level that the replica and the load set, so from a lower ch it first rises past ch and
* then returns to it. the replica's own supply is cut once x is high
xmpx x ibias avdd avdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1.25 uA, x crosses the inverter about 0.6 us after the bias flows
xcx x vss cap_cmim w=18u l=18u ; 0.5 pF, with xmpx holds the replica about 0.8 us after the release at ss_cold
xmnx x pd vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; empties x in power-down
xmpp pre x avdd avdd sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long, the slow ramp on x crosses it
xmnp pre x vss vss sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long, the slow ramp on x crosses it
xmps rs x avdd avdd sg13_hv_pmos w=8u l=0.5u ng=2 as=1.52p ad=1.36p ps=10.7u pd=8.68u ; replica supply, off once x is high
xmpr rep ibias rs avdd sg13_hv_pmos w=28u l=2u ng=7 as=5.1p ad=4.8p ps=33u pd=30.5u ; 35 uA, a quarter of mp7, charges cc to the driver's bias within 0.1 us
xmnr rep rep vss vss sg13_hv_nmos w=16u l=0.5u ng=2 as=3.0p ad=2.7p ps=20.8u pd=17.7u ; small enough that vout rests within 8 mV of ch while tied, 20u left it 30 mV above at ff_hot
xmns n1 pre rep vss sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; ties n1 to the replica while pre is high

* power-down clamp
xmpc ibias pdb avdd avdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; shuts every pmos source
xmnc n1 pd vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; shuts the driver

.ends hulda_buf
