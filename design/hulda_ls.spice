.subckt hulda_ls in pd out outb vddi avdd vss

* latch
* hv nmos gives only 34 uA/um at 1.08 V and ss -10 C, so it must be 20 times xpa
XNA na in vss vss sg13_hv_nmos w=8u l=0.45u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
* source on in and gate on vddi, so no input inverter is needed; same drive as xna, 13 times xpb
XNB nb vddi in vss sg13_hv_nmos w=8u l=0.45u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
* narrow and long, so that xna wins with 1.08 V of gate drive at ss -10 C
XPA na nb avdd avdd sg13_hv_pmos w=0.4u l=1u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
* wider than xpa for a faster rise of nb, and its gate ties na to avdd at power-up
XPB nb na avdd avdd sg13_hv_pmos w=0.6u l=1u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* keeper, holds na low with both inputs off
XKA na nb vss vss sg13_hv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* keeper, holds nb low with both inputs off
XKB nb na vss vss sg13_hv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* holds nb low against xpb
XND nb pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* tips the power-up race: na follows avdd, nb stays at vss
XCA na avdd cap_cmim w=2u l=2u
* tips the power-up race: na follows avdd, nb stays at vss
XCB nb vss cap_cmim w=2u l=2u

* outputs
* Both outputs follow nb, which rises late and falls early, so a switch closes late and opens
* early. Taken from na, whose rise is the slow one, they would eat most of the non-overlap.
* light load on nb
XP1 x nb avdd avdd sg13_hv_pmos w=1.5u l=0.4u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* light load on nb
XN1 x nb vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* drives 0.4 pF of switch gates
XP2 out x avdd avdd sg13_hv_pmos w=12u l=0.4u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
* drives 0.4 pF of switch gates
XN2 out x vss vss sg13_hv_nmos w=5u l=0.45u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
* half of xp2, because nb rises slowly and a larger stage on it draws crowbar current
XP3 outb nb avdd avdd sg13_hv_pmos w=6u l=0.4u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
* half of xn2, because nb rises slowly and a larger stage on it draws crowbar current
XN3 outb nb vss vss sg13_hv_nmos w=2.5u l=0.45u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
.ends
