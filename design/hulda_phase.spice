.subckt hulda_phase clk pd c1p c1n c2p c2n rst share hold sw_c1p sw_c1n sw_c2p sw_c2n sw_rst sw_share sw_hold run vdd_sw dvdd vss

* power-down input on dvdd
* leaks under 1 nA at ff 70 C
XNPD1 pdn pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* leaks under 1 nA at ff 70 C
XPPD1 pdn pd dvdd dvdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* drives the header gate and five gate inputs
XNPD2 pdi pdn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* drives the header gate and five gate inputs
XPPD2 pdi pdn dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* leaks under 1 nA at ff 70 C
XNRUN run pdi vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* leaks under 1 nA at ff 70 C
XPRUN run pdi dvdd dvdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* header
* 80 um, vdd_sw droops under 50 mV with only 1.08 V of gate drive at ss
XHDR vdd_sw pdi dvdd dvdd sg13_hv_pmos w=80u l=0.4u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u
* holds vdd_sw through the clock edges
XCSW vdd_sw vss cap_cmim w=30u l=30u

* clock gate
* first gate on clk
XNCKB1 ckb_s0 run vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* first gate on clk
XNCKB2 ckb clk ckb_s0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* first gate on clk
XPCKB1 ckb clk vdd_sw vdd_sw sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* first gate on clk
XPCKB2 ckb run vdd_sw vdd_sw sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* drives the phi2 gate
XNCK ck ckb vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
* drives the phi2 gate
XPCK ck ckb vdd_sw vdd_sw sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* non-overlap pair
* fans out to about ten gates, three pmos in series
XPPHI11 phi1_s0 phi2d vdd_sw vdd_sw sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* fans out to about ten gates, three pmos in series
XPPHI12 phi1_s1 ckb phi1_s0 vdd_sw sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* fans out to about ten gates, three pmos in series
XPPHI13 phi1 pdi phi1_s1 vdd_sw sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* fans out to about ten gates, three pmos in series
XNPHI11 phi1 phi2d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* fans out to about ten gates, three pmos in series
XNPHI12 phi1 ckb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* fans out to about ten gates, three pmos in series
XNPHI13 phi1 pdi vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* fans out to two gates, three pmos in series
XPPHI21 phi2_s0 phi1d vdd_sw vdd_sw sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* fans out to two gates, three pmos in series
XPPHI22 phi2_s1 ck phi2_s0 vdd_sw sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* fans out to two gates, three pmos in series
XPPHI23 phi2 pdi phi2_s1 vdd_sw sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* fans out to two gates, three pmos in series
XNPHI21 phi2 phi1d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* fans out to two gates, three pmos in series
XNPHI22 phi2 ck vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* fans out to two gates, three pmos in series
XNPHI23 phi2 pdi vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* drives the latch clocks and the delay
XNPHI1B phi1b phi1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* drives the latch clocks and the delay
XPPHI1B phi1b phi1 vdd_sw vdd_sw sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* drives the delay
XNPHI2B phi2b phi2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* drives the delay
XPPHI2B phi2b phi2 vdd_sw vdd_sw sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* gap delays
* sets most of the gap, because rppd and cmim vary less over the corners than gate delay
XR1 phi1b phi1r vss rppd w=0.5u l=33u b=0
* with xr1 about 1.7 ns rc at tt
XC1 phi1r vss cap_cmim w=8u l=8u
* restores the rc edge
XND1 phi1d phi1r vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* restores the rc edge
XPD1 phi1d phi1r vdd_sw vdd_sw sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* matches xr1
XR2 phi2b phi2r vss rppd w=0.5u l=33u b=0
* matches xc1
XC2 phi2r vss cap_cmim w=8u l=8u
* restores the rc edge
XND2 phi2d phi2r vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* restores the rc edge
XPD2 phi2d phi2r vdd_sw vdd_sw sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* clock-low window for the hold
* rises before phi1 falls, so the hold stays closed across the gap
XPCL1 cl_s0 clk vdd_sw vdd_sw sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* rises before phi1 falls, so the hold stays closed across the gap
XPCL2 cl pdi cl_s0 vdd_sw sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* rises before phi1 falls, so the hold stays closed across the gap
XNCL1 cl clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* rises before phi1 falls, so the hold stays closed across the gap
XNCL2 cl pdi vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* share and hold latches, transparent in phi1
* minimum
XNSHARET share_m phi1 share vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* minimum
XPSHARET share_m phi1b share vdd_sw sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* minimum
XNSHAREA share_mb share_m vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* minimum
XPSHAREA share_mb share_m vdd_sw vdd_sw sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* drives one gate and the keeper
XNSHAREB share_q share_mb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* drives one gate and the keeper
XPSHAREB share_q share_mb vdd_sw vdd_sw sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* keeper
XNSHAREK share_m phi1b share_q vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* keeper
XPSHAREK share_m phi1 share_q vdd_sw sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* minimum
XNHOLDT hold_m phi1 hold vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* minimum
XPHOLDT hold_m phi1b hold vdd_sw sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* minimum
XNHOLDA hold_mb hold_m vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* minimum
XPHOLDA hold_mb hold_m vdd_sw vdd_sw sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* drives one gate and the keeper
XNHOLDB hold_q hold_mb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* drives one gate and the keeper
XPHOLDB hold_q hold_mb vdd_sw vdd_sw sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* keeper
XNHOLDK hold_m phi1b hold_q vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* keeper
XPHOLDK hold_m phi1 hold_q vdd_sw sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* phi1 gating
* minimum
XNGC1P1 gc1p_s0 phi1 vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
* minimum
XNGC1P2 c1p_n c1p gc1p_s0 vss sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
* minimum
XPGC1P1 c1p_n c1p vdd_sw vdd_sw sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
* minimum
XPGC1P2 c1p_n phi1 vdd_sw vdd_sw sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
* drives one shifter input and its wire
XNOC1P sw_c1p c1p_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* drives one shifter input and its wire
XPOC1P sw_c1p c1p_n vdd_sw vdd_sw sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* minimum
XNGC1N1 gc1n_s0 phi1 vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
* minimum
XNGC1N2 c1n_n c1n gc1n_s0 vss sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
* minimum
XPGC1N1 c1n_n c1n vdd_sw vdd_sw sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
* minimum
XPGC1N2 c1n_n phi1 vdd_sw vdd_sw sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
* drives one shifter input and its wire
XNOC1N sw_c1n c1n_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* drives one shifter input and its wire
XPOC1N sw_c1n c1n_n vdd_sw vdd_sw sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* minimum
XNGC2P1 gc2p_s0 phi1 vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
* minimum
XNGC2P2 c2p_n c2p gc2p_s0 vss sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
* minimum
XPGC2P1 c2p_n c2p vdd_sw vdd_sw sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
* minimum
XPGC2P2 c2p_n phi1 vdd_sw vdd_sw sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
* drives one shifter input and its wire
XNOC2P sw_c2p c2p_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* drives one shifter input and its wire
XPOC2P sw_c2p c2p_n vdd_sw vdd_sw sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* minimum
XNGC2N1 gc2n_s0 phi1 vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
* minimum
XNGC2N2 c2n_n c2n gc2n_s0 vss sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
* minimum
XPGC2N1 c2n_n c2n vdd_sw vdd_sw sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
* minimum
XPGC2N2 c2n_n phi1 vdd_sw vdd_sw sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
* drives one shifter input and its wire
XNOC2N sw_c2n c2n_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* drives one shifter input and its wire
XPOC2N sw_c2n c2n_n vdd_sw vdd_sw sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* minimum
XNGRST1 grst_s0 phi1 vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
* minimum
XNGRST2 rst_n rst grst_s0 vss sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
* minimum
XPGRST1 rst_n rst vdd_sw vdd_sw sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
* minimum
XPGRST2 rst_n phi1 vdd_sw vdd_sw sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
* drives one shifter input and its wire
XNORST sw_rst rst_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* drives one shifter input and its wire
XPORST sw_rst rst_n vdd_sw vdd_sw sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* share and hold gating
* minimum
XNGH11 gh1_s0 phi1 vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
* minimum
XNGH12 hold_n1 hold gh1_s0 vss sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
* minimum
XPGH11 hold_n1 hold vdd_sw vdd_sw sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
* minimum
XPGH12 hold_n1 phi1 vdd_sw vdd_sw sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
* latched hold and (clock low or request)
* The request term keeps the hold shut across the clk edges inside a hold of several clocks,
* where cl falls before phi1 rises.
* minimum
XNGH21 gh2_s0 cl vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
* minimum
XNGH23 gh2_s0 hold vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
* minimum
XNGH22 hold_n2 hold_q gh2_s0 vss sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
* minimum
XPGH21 hold_n2 hold_q vdd_sw vdd_sw sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
* two in series, doubled
XPGH22 hold_n2 cl gh2_p vdd_sw sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* two in series, doubled
XPGH23 gh2_p hold vdd_sw vdd_sw sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* minimum
XNGSH1 gsh_s0 phi2 vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
* minimum
XNGSH2 share_n share_q gsh_s0 vss sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
* minimum
XPGSH1 share_n share_q vdd_sw vdd_sw sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
* minimum
XPGSH2 share_n phi2 vdd_sw vdd_sw sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
* drives one shifter input and its wire
XNOHD1 ohd_s0 hold_n2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* drives one shifter input and its wire
XNOHD2 sw_hold hold_n1 ohd_s0 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* drives one shifter input and its wire
XPOHD1 sw_hold hold_n1 vdd_sw vdd_sw sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* drives one shifter input and its wire
XPOHD2 sw_hold hold_n2 vdd_sw vdd_sw sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* drives one shifter input and its wire
XNOSH1 osh_s0 hold_n2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* drives one shifter input and its wire
XNOSH2 osh_s1 hold_n1 osh_s0 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* drives one shifter input and its wire
XNOSH3 sw_share share_n osh_s1 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* drives one shifter input and its wire
XPOSH1 sw_share share_n vdd_sw vdd_sw sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* drives one shifter input and its wire
XPOSH2 sw_share hold_n1 vdd_sw vdd_sw sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* drives one shifter input and its wire
XPOSH3 sw_share hold_n2 vdd_sw vdd_sw sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* wire estimates
CW_phi1 phi1 vss 8f
CW_phi2 phi2 vss 5f
CW_ckb ckb vss 4f
CW_pdi pdi vss 10f
CW_run run vss 10f
CW_sw_c1p sw_c1p vss 10f
CW_sw_c1n sw_c1n vss 10f
CW_sw_c2p sw_c2p vss 10f
CW_sw_c2n sw_c2n vss 10f
CW_sw_rst sw_rst vss 10f
CW_sw_share sw_share vss 10f
CW_sw_hold sw_hold vss 10f
.ends
