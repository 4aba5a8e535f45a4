* ------------------------------------------------------------------------
* flat_filter.spice    a flat hpf1 netlist in the form of an extraction
* ------------------------------------------------------------------------
* A few devices of each kind that the probe and hold edits look for, with
* net names as Magic gives them to the nets of the OTA instance xota.

.subckt hpf1 inp inn outp outn refp refn vcm vcmi ibias ck1 ck1d ck2 ck2d
+ ck1b ck1db ck2b ck2db ck2p ck2n ck2pb ck2nb vdd vss
X0 outp xota_vbpc xota_srcp vdd sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=10 l=0.25
X1 outp xota_vbnc xota_foldp vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=10 l=0.5
X2 outn xota_vbpc xota_srcn vdd sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=10 l=0.25
X3 outn xota_vbnc xota_foldn vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=10 l=0.5
X4 xota_cm1a ck2 outp vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 l=0.15
X5 xota_cmc outp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
X6 sumn outp sky130_fd_pr__cap_mim_m3_1 w=20 l=20
X7 sumn outp sky130_fd_pr__cap_mim_m3_1 w=20 l=20
X8 sump outn sky130_fd_pr__cap_mim_m3_1 w=20 l=20
X9 crn ck1d outp vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=5 l=0.15
X10 xota_foldp sump xota_tail xota_tail sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=20 l=0.25
X11 xota_foldn sumn xota_tail xota_tail sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=20 l=0.25
C0 outp sumn 0.52f
C1 outp vss 3.1f
.ends
