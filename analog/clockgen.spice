.subckt clockgen_inv a y vddd vss wn=0.42 wp=1
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.18 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ l=0.18, the l=0.15 bins from 0.84 um stall Newton below 0 C
xp y a vddd vddd sky130_fd_pr__pfet_01v8 w={wp} l=0.2 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ l=0.2 for leakage
cw1 y vss 0.3f
.ends clockgen_inv

.subckt clockgen_nand2 a b y vddd vss wn=0.84 wp=1
xna y a stack vss sky130_fd_pr__nfet_01v8 w={wn} l=0.18 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ twice the inverter for the stack
xnb stack b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.18 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ twice the inverter for the stack
xpa y a vddd vddd sky130_fd_pr__pfet_01v8 w={wp} l=0.2 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ l=0.2 for leakage
xpb y b vddd vddd sky130_fd_pr__pfet_01v8 w={wp} l=0.2 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ l=0.2 for leakage
cw1 y vss 0.5f
cw2 stack vss 0.2f
.ends clockgen_nand2

.subckt clockgen_nor2 a b y vddd vss wn=0.42 wp=2
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.18 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ minimum width
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.18 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ minimum width
xpa stack a vddd vddd sky130_fd_pr__pfet_01v8 w={wp} l=0.2 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ wide for the stack, l=0.2 for leakage
xpb y b stack vddd sky130_fd_pr__pfet_01v8 w={wp} l=0.2 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ wide for the stack, l=0.2 for leakage
cw1 y vss 0.5f
cw2 stack vss 0.2f
.ends clockgen_nor2

* y rises only through the stacked pull-up into its load capacitor, which sets the non-overlap gap
.subckt clockgen_norfb a fb y vddd vss
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width
xnb y fb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width
xpa s1 a vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of five sets the gap
xpb s2 fb s1 vddd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of five sets the gap
xpc s3 fb s2 vddd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of five sets the gap
xpd s4 fb s3 vddd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of five sets the gap
xpe y fb s4 vddd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of five sets the gap
xc vss y vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate capacitor, about 20 fF
cw1 y vss 0.5f
cw2 s4 vss 0.2f
.ends clockgen_norfb

* y follows a and rises through a poly resistor into a gate capacitor, an rc that spreads
* far less over the corners than a transistor delay
.subckt clockgen_delay a y vddd vss
xn1 mid a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width
xp1 mid a vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ l=0.2 for leakage
xn2 y mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast fall of y
xp2 top mid vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small beside the resistor
xr top y vss sky130_fd_pr__res_high_po w=0.35 l=35 $ about 36 kOhm, with xc 3 ns to half rail
xc vddd y vddd vddd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ inverted over the whole rise, about 120 fF
cw1 mid vss 0.5f
cw2 top vss 0.5f
cw3 y vss 0.5f
.ends clockgen_delay

* drives y from a while en is high
.subckt clockgen_clkinv a en enb y vddd vss
xn1 y en n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width
xn2 n1 a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width
xp1 y enb p1 vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches the stacked pull-down
xp2 p1 a vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches the stacked pull-down
cw1 y vss 0.3f
.ends clockgen_clkinv

* rising-edge flip-flop, q held low while clr is high
.subckt clockgen_dff d ck ckb clr q vddd vss
xin d ckb ck master vddd vss clockgen_clkinv
xmaster master clr master_q vddd vss clockgen_nor2 wn=0.42 wp=0.84
xhold master_q ck ckb master vddd vss clockgen_clkinv
xpass master_q ck ckb slave vddd vss clockgen_clkinv
xslave slave clr q vddd vss clockgen_nor2 wn=0.42 wp=0.84
xkeep q ckb ck slave vddd vss clockgen_clkinv
cw1 master vss 0.5f
cw2 slave vss 0.5f
.ends clockgen_dff

.subckt clockgen vddd vss clk pd q qb ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb rst rstb cmfbrst cmfbrstb latchrst clkc

* clock input
xckb clk ckb vddd vss clockgen_inv wn=0.64 wp=1.5
xck ckb ck vddd vss clockgen_inv wn=0.64 wp=1.5

* reset sequence
xen vddd ckb ck pd en vddd vss clockgen_dff
xcmfb en ck ckb pd cmfb_done vddd vss clockgen_dff
xrst cmfb_done ck ckb pd rst_done vddd vss clockgen_dff

* comparator preset released in the first phase 2 after rst falls, then held by a static
* latch: a flip-flop re-clocked every cycle upset its held state in a whole-circuit run
xlatchs rst_done ckb latch_setb vddd vss clockgen_nand2
xlatchsi latch_setb latch_set vddd vss clockgen_inv
xlatchq pd latch_hold latch_done vddd vss clockgen_nor2
xlatchh latch_done latch_set latch_hold vddd vss clockgen_nor2

* non-overlap
xoff1 ck en ph1_off vddd vss clockgen_nand2
xoff2 ckb en ph2_off vddd vss clockgen_nand2
xon1 ph1_off ph2d ph1_on vddd vss clockgen_norfb
xon2 ph2_off ph1d ph2_on vddd vss clockgen_norfb

* phase 1
xdrive1 ph1_on ph1_drive vddd vss clockgen_inv wn=1 wp=3
xdrive1b ph1_drive ph1b_drive vddd vss clockgen_inv wn=0.7 wp=2
xph1 ph1_drive ph1 vddd vss clockgen_inv wn=1.5 wp=6
xph1b ph1b_drive ph1b vddd vss clockgen_inv wn=1.5 wp=6
xclkc ph1_drive clkc vddd vss clockgen_inv wn=0.6 wp=2
xdelay1 ph1_drive ph1_delayed vddd vss clockgen_delay
xdrive1db ph1_delayed ph1db_drive vddd vss clockgen_inv wn=0.7 wp=2
xdrive1d ph1db_drive ph1d_drive vddd vss clockgen_inv wn=1 wp=3
xph1db ph1db_drive ph1db vddd vss clockgen_inv wn=1.5 wp=6
xph1d ph1d_drive ph1d vddd vss clockgen_inv wn=1.5 wp=6

* phase 2
xdrive2 ph2_on ph2_drive vddd vss clockgen_inv wn=1 wp=3
xdrive2b ph2_drive ph2b_drive vddd vss clockgen_inv wn=0.7 wp=2
xph2 ph2_drive ph2 vddd vss clockgen_inv wn=1.5 wp=6
xph2b ph2b_drive ph2b vddd vss clockgen_inv wn=1.5 wp=6
xdelay2 ph2_drive ph2_delayed vddd vss clockgen_delay
xdrive2db ph2_delayed ph2db_drive vddd vss clockgen_inv wn=0.7 wp=2
xdrive2d ph2db_drive ph2d_drive vddd vss clockgen_inv wn=1 wp=3
xph2db ph2db_drive ph2db vddd vss clockgen_inv wn=1.5 wp=6
xph2d ph2d_drive ph2d vddd vss clockgen_inv wn=1.5 wp=6

* dac selects
xselp ph2d_drive qb dacpb_drive vddd vss clockgen_nor2
xseln ph2d_drive q dacnb_drive vddd vss clockgen_nor2
xdrivep dacpb_drive dacp_drive vddd vss clockgen_inv
xdriven dacnb_drive dacn_drive vddd vss clockgen_inv
xdacp dacp_drive dacp vddd vss clockgen_inv wn=0.8 wp=3
xdacpb dacpb_drive dacpb vddd vss clockgen_inv wn=0.8 wp=3
xdacn dacn_drive dacn vddd vss clockgen_inv wn=0.8 wp=3
xdacnb dacnb_drive dacnb vddd vss clockgen_inv wn=0.8 wp=3

* reset outputs
xdrivec cmfb_done cmfbrstb_drive vddd vss clockgen_inv
xcmfbrst cmfb_done cmfbrst vddd vss clockgen_inv wn=0.6 wp=2
xcmfbrstb cmfbrstb_drive cmfbrstb vddd vss clockgen_inv wn=0.6 wp=2
xdriver rst_done rstb_drive vddd vss clockgen_inv
xrstout rst_done rst vddd vss clockgen_inv wn=1 wp=4
xrstbout rstb_drive rstb vddd vss clockgen_inv wn=1 wp=4
xlatchrst latch_done latchrst vddd vss clockgen_inv

cw1 ck vss 5f
cw2 ckb vss 5f
cw3 en vss 3f
cw4 ph1_drive vss 3f
cw5 ph2_drive vss 3f
cw6 ph1d_drive vss 2f
cw7 ph2d_drive vss 2f
cw8 ph1db_drive vss 2f
cw9 ph2db_drive vss 2f
cw10 rst_done vss 2f
cw11 cmfb_done vss 2f
.ends clockgen
