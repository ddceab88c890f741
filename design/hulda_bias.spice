.subckt hulda_bias ibias pd avdd vss

* power-down inverter
xmpi pdb pd avdd avdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic only, no static current
xmni pdb pd vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic only, no static current

* beta multiplier
xmp1 nb pg avdd avdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 2.5 uA at 0.9 V source-gate, long L for ro
xmp2 pg pg avdd avdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matched to mp1
xmn1 nb nb vss vss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit device of the ratio
xmn2 pg nb nr vss sg13_hv_nmos w=16u l=2u ng=4 as=3.2p ad=3.2p ps=20u pd=20u ; ratio 4 sets 1 - 1/sqrt(K) = 0.5
xr1 nr vss vss rppd w=0.5u l=71u b=0 ; 36 kohm for 2.5 uA at tt

* output mirror into the buffer diode
xmn3 ibias nb vss vss sg13_hv_nmos w=8u l=2u ng=2 as=1.6p ad=1.6p ps=10u pd=10u ; twice mn1 for 5 uA

* start-up
xcsu pdb su cap_cmim w=3u l=3u ; about 14 fF, as much as the injector gate, so pdb lifts su to about half of avdd
xmss su nb vss vss sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; four times mn1, drains su within tens of ns once the reference runs
xmsi pg su vss vss sg13_hv_nmos w=0.3u l=8u as=0.1p ad=0.1p ps=1.28u pd=1.28u ; injector, long so that it tips the loop without driving it past its final current
xmsd su pd vss vss sg13_hv_nmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u ; holds su and the injector off in power-down

* wire estimates
cwbias ibias vss 5f ; half of the route to hulda_buf
cwnb nb vss 2f ; gate route across the mirrors
cwpg pg vss 2f ; gate route across the mirrors

* power-down clamp
xmnc1 nb pd vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds nb at vss
xmpc1 pg pdb avdd avdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds pg at avdd

.ends hulda_bias
