.subckt hulda_buf inp inn out ibias pd avdd vss

* power-down inverter
xmpi pdb pd avdd avdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic only, no static current
xmni pdb pd vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic only, no static current

* bias diode and tail
xmpd ibias ibias avdd avdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit of the 5 uA reference
xmp5 tail ibias avdd avdd sg13_hv_pmos w=16u l=2u ng=4 as=3.2p ad=3.2p ps=20u pd=20u ; 20 uA tail, 4 units

* input pair and mirror
xmp1 d1 inn tail tail sg13_hv_pmos w=160u l=4u ng=8 as=28p ad=28p ps=180u pd=180u ; wide for gm, long for first-stage gain
xmp2 n1 inp tail tail sg13_hv_pmos w=160u l=4u ng=8 as=28p ad=28p ps=180u pd=180u ; matched to mp1
xmn3 d1 d1 vss vss sg13_hv_nmos w=32u l=8u ng=4 as=6p ad=6p ps=40u pd=40u ; long L for 50 dB, narrow to keep the mirror pole high
xmn4 n1 d1 vss vss sg13_hv_nmos w=32u l=8u ng=4 as=6p ad=6p ps=40u pd=40u ; matched to mn3

* output stage
xmp7 out ibias avdd avdd sg13_hv_pmos w=88u l=2u ng=22 as=15p ad=15p ps=100u pd=100u ; 110 uA, twice the 0.7 V load at ss_cold
xmn6 out n1 vss vss sg13_hv_nmos w=60u l=0.5u ng=6 as=10p ad=10p ps=70u pd=70u ; wide for gm at low driver current

* miller compensation
xrz n1 nz vss rppd w=1u l=33u b=0 ; 8.6 kohm puts a lhp zero near 1.3 gbw
xcc nz out cap_cmim w=37u l=37u ; 2.1 pF sets gbw

* wire estimates
cwout out vss 10f ; output route to the macro pin
cwbias ibias vss 5f ; half of the route from hulda_bias
cwn1 n1 vss 2f ; driver gate route

* power-down clamp
xmpc ibias pdb avdd avdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; shuts every pmos source
xmnc n1 pd vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; shuts the driver

.ends hulda_buf
