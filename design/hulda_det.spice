.subckt hulda_det force dvdd avdd vss

* sense
xmp0 top top avdd avdd sg13_hv_pmos w=0.3u l=8u as=0.1p ad=0.1p ps=1.28u pd=1.28u ; diode drop holds mp1 near threshold while dvdd is up, 39 nA at ff_hot
xmp1 sense dvdd top avdd sg13_hv_pmos w=0.3u l=40u as=0.1p ad=0.1p ps=1.28u pd=1.28u ; pull-up, gains about 1 V of gate drive when dvdd is gone
xmn1 sense dvdd vss vss sg13_hv_nmos w=0.3u l=12u as=0.1p ad=0.1p ps=1.28u pd=1.28u ; long, so that it loses to mp1 below about 0.7 V of dvdd

* output
* both inverters run from top, because sense reaches only top and an inverter on avdd
* would then conduct for as long as dvdd stays away
xmp2 senseb sense top avdd sg13_hv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u ; small load on sense
xmn2 senseb sense vss vss sg13_hv_nmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u ; small load on sense
xmp3 force senseb top avdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the shifter's pd gate and its route
xmn3 force senseb vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives the shifter's pd gate and its route

* wire estimates
cwsense sense vss 1f ; short, inside the cell
cwforce force vss 10f ; route to the power-down shifter

.ends hulda_det
