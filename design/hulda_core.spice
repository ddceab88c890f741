.subckt hulda_core vrefp vrefn ch c1p c1n c2p c2n sh shb rs hd hdb avdd vss

* c1 and c2, eight 2 pF units each, bottom plate on vss
xc1a n1 vss cap_cmim w=36.5u l=36.5u
xc1b n1 vss cap_cmim w=36.5u l=36.5u
xc1c n1 vss cap_cmim w=36.5u l=36.5u
xc1d n1 vss cap_cmim w=36.5u l=36.5u
xc1e n1 vss cap_cmim w=36.5u l=36.5u
xc1f n1 vss cap_cmim w=36.5u l=36.5u
xc1g n1 vss cap_cmim w=36.5u l=36.5u
xc1h n1 vss cap_cmim w=36.5u l=36.5u
xc2a n2 vss cap_cmim w=36.5u l=36.5u
xc2b n2 vss cap_cmim w=36.5u l=36.5u
xc2c n2 vss cap_cmim w=36.5u l=36.5u
xc2d n2 vss cap_cmim w=36.5u l=36.5u
xc2e n2 vss cap_cmim w=36.5u l=36.5u
xc2f n2 vss cap_cmim w=36.5u l=36.5u
xc2g n2 vss cap_cmim w=36.5u l=36.5u
xc2h n2 vss cap_cmim w=36.5u l=36.5u

* hold capacitor, same units
xcha ch vss cap_cmim w=36.5u l=36.5u
xchb ch vss cap_cmim w=36.5u l=36.5u
xchc ch vss cap_cmim w=36.5u l=36.5u
xchd ch vss cap_cmim w=36.5u l=36.5u
xche ch vss cap_cmim w=36.5u l=36.5u
xchf ch vss cap_cmim w=36.5u l=36.5u
xchg ch vss cap_cmim w=36.5u l=36.5u
xchh ch vss cap_cmim w=36.5u l=36.5u

* charge switches
* no dummies, because each opens at its fixed reference and leaves a constant shift
* 32 um, so one phi1 through the 50 ohm source leaves a residue below 2e-6 at ss 2.97 V 70 C with cap wcs
xn_c1p vrefp c1p n1 vss sg13_hv_nmos w=32u l=0.45u ng=8 as=7.28p ad=6.08p ps=43.6u pd=35.0u
xn_c1n vrefn c1n n1 vss sg13_hv_nmos w=32u l=0.45u ng=8 as=7.28p ad=6.08p ps=43.6u pd=35.0u
xn_c2p vrefp c2p n2 vss sg13_hv_nmos w=32u l=0.45u ng=8 as=7.28p ad=6.08p ps=43.6u pd=35.0u
xn_c2n vrefn c2n n2 vss sg13_hv_nmos w=32u l=0.45u ng=8 as=7.28p ad=6.08p ps=43.6u pd=35.0u

* share switch, one device straight between the nodes, symmetric source and drain
xn_sh n2 sh n1 vss sg13_hv_nmos w=32u l=0.45u ng=8 as=6.68p ad=6.68p ps=39.3u pd=39.3u
* half-size dummies on both nodes, because the share opens at a signal-dependent voltage
xnd_sh1 n1 shb n1 vss sg13_hv_nmos w=16u l=0.45u ng=4 as=3.64p ad=3.04p ps=21.8u pd=17.5u
xnd_sh2 n2 shb n2 vss sg13_hv_nmos w=16u l=0.45u ng=4 as=3.64p ad=3.04p ps=21.8u pd=17.5u
* pmos half of the share gate, kept off
* Its p+ junctions to the avdd well grow with the node voltage and cancel the slope of the n+
* junctions and dummy channels. No terminal is on a reference, so vrefp can't forward-bias the
* well while avdd ramps. An odd finger count gives both nodes the same area, and 21 fingers of
* 68 um give the least dC/dV over the corners and both temperature ends.
xp_sh n2 avdd n1 avdd sg13_hv_pmos w=1428u l=0.45u ng=21 as=281.52p ad=281.52p ps=1504.28u pd=1504.28u

* reset switches, one on each node, no dummies because they open at vrefn
xn_rs1 vrefn rs n1 vss sg13_hv_nmos w=32u l=0.45u ng=8 as=7.28p ad=6.08p ps=43.6u pd=35.0u
xn_rs2 vrefn rs n2 vss sg13_hv_nmos w=32u l=0.45u ng=8 as=7.28p ad=6.08p ps=43.6u pd=35.0u

* hold switches, one on each node, the same device for equal parasitics
xn_hd1 ch hd n1 vss sg13_hv_nmos w=32u l=0.45u ng=8 as=7.28p ad=6.08p ps=43.6u pd=35.0u
xnd_hd1 n1 hdb n1 vss sg13_hv_nmos w=16u l=0.45u ng=4 as=3.64p ad=3.04p ps=21.8u pd=17.5u
xn_hd2 ch hd n2 vss sg13_hv_nmos w=32u l=0.45u ng=8 as=7.28p ad=6.08p ps=43.6u pd=35.0u
xnd_hd2 n2 hdb n2 vss sg13_hv_nmos w=16u l=0.45u ng=4 as=3.64p ad=3.04p ps=21.8u pd=17.5u
* half-size dummies on ch as well, because ch keeps the pedestal once the hold opens
xndc_hd1 ch hdb ch vss sg13_hv_nmos w=16u l=0.45u ng=4 as=3.64p ad=3.04p ps=21.8u pd=17.5u
xndc_hd2 ch hdb ch vss sg13_hv_nmos w=16u l=0.45u ng=4 as=3.64p ad=3.04p ps=21.8u pd=17.5u

.ends hulda_core
