.subckt sc1 vdda vss vinp vinn vrefp vrefn sump sumn outp outn ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb rst rstb

* sampling capacitors, top plate toward the summing node
xcsp tp bp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.5 pF, kT/C at 85 C with margin
xcsn tn bn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* integrating capacitors, four units of Cs1 each for a1 = 1/4
xcip1 sump outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcip2 sump outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcip3 sump outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcip4 sump outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin1 sumn outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin2 sumn outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin3 sumn outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin4 sumn outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* top plate to vrefn in phase 1
xm1 tp ph1 vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ node near 0.35 V, nmos alone conducts; l=0.18, the l=0.15 bins stall Newton below 0 C
xm2 tn ph1 vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58

* top plate to the summing node in phase 2
xm3 tp ph2 sump vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, it injects onto the virtual ground
xm4 tn ph2 sumn vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input sampling, opened after the top plate
xm5 bp ph1d vinp vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ lvt: a regular gate is 70 to 480 kOhm at mid-rail, ss_cold
xm6 bp ph1db vinp vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm7 bn ph1d vinn vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm8 bn ph1db vinn vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* feedback dac, bit high
xm9 bp dacp vrefp vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ in the charge path of phase 2
xm10 bp dacpb vrefp vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm11 bn dacp vrefn vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm12 bn dacpb vrefn vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* feedback dac, bit low
xm13 bp dacn vrefn vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm14 bp dacnb vrefn vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm15 bn dacn vrefp vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm16 bn dacnb vrefp vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reset: summing nodes to vrefn, outputs shorted
xm17 sump rst vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm18 sumn rst vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm19 outp rst outn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ outputs may rest anywhere, so both types, lvt for mid-rail
xm20 outp rstb outn vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends sc1
