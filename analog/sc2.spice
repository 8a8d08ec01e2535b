.subckt sc2 vdda vss y1p y1n vrefp vrefn sump sumn outp outn ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb rst rstb

* sampling capacitors, two 50 fF units for c2 = 1/2
xcsp1 tp bsp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ unit 50 fF, set by matching, not noise
xcsp2 tp bsp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn1 tn bsn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn2 tn bsn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* dac capacitors, one unit for b2 = 1/4
xcdp tp bdp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdn tn bdn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* integrating capacitors, four units
xcip1 sump outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcip2 sump outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcip3 sump outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcip4 sump outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcin1 sumn outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcin2 sumn outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcin3 sumn outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcin4 sumn outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* tops to vss in phase 1, which sets the summing-node common mode
xm1 tp ph1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm2 tn ph1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* tops to the summing node in phase 2
xm3 tp ph2 sump vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm4 tn ph2 sumn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* y1 sampling
xm5 bsp ph1d y1p vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ lvt for y1 near mid-rail at ss_cold
xm6 bsp ph1db y1p vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm7 bsn ph1d y1n vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm8 bsn ph1db y1n vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sampling bottoms both to vrefp in phase 2
xm9 bsp ph2d vrefp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm10 bsp ph2db vrefp vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm11 bsn ph2d vrefp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm12 bsn ph2db vrefp vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dac bottoms shorted in phase 1, no common-mode charge
xm13 bdp ph1d bdn vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ the short sits near mid-rail
xm14 bdp ph1db bdn vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* feedback dac, bit high
xm15 bdp dacp vrefp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm16 bdp dacpb vrefp vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm17 bdn dacp vrefn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm18 bdn dacpb vrefn vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* feedback dac, bit low
xm19 bdp dacn vrefn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm20 bdp dacnb vrefn vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm21 bdn dacn vrefp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm22 bdn dacnb vrefp vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset: summing nodes to vrefn, outputs shorted
xm23 sump rst vrefn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm24 sumn rst vrefn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm25 outp rst outn vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm26 outp rstb outn vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads, with the metal3 bottom plates to substrate
cw1 tp vss 2f
cw2 tn vss 2f
cw3 bsp vss 3f
cw4 bsn vss 3f
cw5 bdp vss 2f
cw6 bdn vss 2f
cw7 sump vss 2f
cw8 sumn vss 2f
cw9 outp vss 8f
cw10 outn vss 8f
.ends sc2
