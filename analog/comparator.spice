.subckt comparator vddd vss clk inp inn rst q qb

* tail
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.18 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ l=0.18 and 2 um fingers: the wider l=0.15 bins stall Newton below 0 C

* input pair
xinp1 dp inp tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ area for 20 mV offset at 3 sigma
xinp2 dp inp tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ area for 20 mV offset at 3 sigma
xinn1 dn inn tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ area for 20 mV offset at 3 sigma
xinn2 dn inn tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ area for 20 mV offset at 3 sigma

* cross-coupled latch, on falls when inp is above inn
xln1 on op dp vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ l=0.3 for matching
xln2 op on dn vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ l=0.3 for matching
xlp1 on op vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ l=0.3 for matching
xlp2 op on vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ l=0.3 for matching

* precharge
xpdp dp clk vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on in power-down, so l may be short
xpdn dn clk vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on in power-down, so l may be short
xpon on clk vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on in power-down, so l may be short
xpop op clk vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on in power-down, so l may be short

* buffers, the same load on both latch nodes
xbn1 onb on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum load on the latch
xbp1 onb on vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ l=0.2 for leakage
xbn2 setb onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width
xbp2 setb onb vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ l=0.2 for leakage
xbn3 opb op vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum load on the latch
xbp3 opb op vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ l=0.2 for leakage
xbn4 resetb opb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width
xbp4 resetb opb vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ l=0.2 for leakage

* set-reset latch, q = nand(setb, qb), qb = not(resetb q + rst)
xqn1 q setb qn1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice minimum for the stack
xqn2 qn1 qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice minimum for the stack
xqp1 q setb vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.2 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ drives the dac select gates, l=0.2 for leakage
xqp2 q qb vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.2 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ drives the dac select gates, l=0.2 for leakage
xqbn1 qb resetb qbn1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice minimum for the stack
xqbn2 qbn1 q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice minimum for the stack
xqbn3 qb rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ preset pull-down
xqbp1 qbp resetb vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.2 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ drives the dac select gates, l=0.2 for leakage
xqbp2 qbp q vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.2 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ drives the dac select gates, l=0.2 for leakage
xqbp3 qb rst qbp vddd sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ wide for the stack of two

cw1 dp vss 1f
cw2 dn vss 1f
cw3 on vss 2f
cw4 op vss 2f
cw5 onb vss 0.5f
cw6 opb vss 0.5f
cw7 setb vss 0.5f
cw8 resetb vss 0.5f
cw9 q vss 2f
cw10 qb vss 2f
.ends comparator
