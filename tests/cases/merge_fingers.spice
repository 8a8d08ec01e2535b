* written for tests/test_merge.py: fingers of one device, in both orientations, beside
* devices that differ in one thing each
.subckt pair vdd vss inp inn outp outn tail bias
X0 tail inp outn vdd sky130_fd_pr__pfet_01v8_lvt ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.5
X1 outn inp tail vdd sky130_fd_pr__pfet_01v8_lvt ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.5
X2 tail inp outn vdd sky130_fd_pr__pfet_01v8_lvt ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.5 m=2
X3 tail inn outp vdd sky130_fd_pr__pfet_01v8_lvt ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.5
X4 tail inp outn vdd sky130_fd_pr__pfet_01v8_lvt ad=0.435 pd=3.29 as=0.435 ps=3.29 w=2 l=0.5
X5 tail inp outn vdd sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.5
X6 tail inp outn tail sky130_fd_pr__pfet_01v8_lvt ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.5
X7 outp outn sky130_fd_pr__cap_mim_m3_1 l=6.5 w=6.5
X8 outp outn sky130_fd_pr__cap_mim_m3_1 l=6.5 w=6.5
X9 vdd bias tail vdd sky130_fd_pr__pfet_01v8
+ ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=1
X10 vdd bias tail vdd sky130_fd_pr__pfet_01v8 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=1
C0 outp vss 1.5f
C1 outp vss 1.5f
.ends pair
.subckt other a b g s
X0 a g b s sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends other
.subckt third a b g s
X0 a g b s sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends third
.subckt sides a b g s
X0 a g b s sky130_fd_pr__nfet_01v8 ad=0.2 as=0.4 pd=1 ps=2 w=1 l=0.15
X1 a g b s sky130_fd_pr__nfet_01v8 ad=0.2 as=0.4 pd=1 ps=2 w=1 l=0.15
X2 b g a s sky130_fd_pr__nfet_01v8 ad=0.2 as=0.4 pd=1 ps=2 w=1 l=0.15
.ends sides
