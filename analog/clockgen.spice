.subckt clockgen_inv a y vddd vss wn=0.42 wp=1
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.18 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ l=0.18, the l=0.15 bins from 0.84 um stall Newton below 0 C
xp y a vddd vddd sky130_fd_pr__pfet_01v8 w={wp} l=0.2 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ l=0.2 for leakage
cw1 y vss 0.3f
.ends clockgen_inv

* s rises once setb1 and setb2 are both low and stays high until clr. The set stack and clr
* overpower the long keeper, so the stage holds its state statically without a clock.
.subckt clockgen_stage setb1 setb2 clr s sb vddd vss wn=0.42 wp=1
xs1 mid setb1 vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overpowers the keeper
xs2 s setb2 mid vddd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overpowers the keeper
xclr s clr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width
xn sb s vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.18 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ sized for the load on sb
xp sb s vddd vddd sky130_fd_pr__pfet_01v8 w={wp} l=0.2 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ sized for the load on sb
xkn s sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper
xkp s sb vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper
cw1 s vss 0.5f
cw2 sb vss 0.5f
.ends clockgen_stage

* y falls once ck, en and other are all high, its stack closed by a footer on en shared by both
* phases. The long pull-down stack makes the fall slow, which keeps this phase off until the
* other phase's last complement is at its rail.
.subckt clockgen_gate ck en other foot y vddd vss
xpck y ck vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast release
xpen y en vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width
xpother y other vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds y until other is near its rail
xnother y other n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak stack sets the gap
xnck n1 ck foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak stack sets the gap
cw1 y vss 2f
.ends clockgen_gate

* y falls with a and rises through a poly resistor into a gate capacitor, an rc that spreads
* far less over the corners than a transistor delay
.subckt clockgen_delay a y vddd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast fall
xp top a vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small beside the resistor
xr top y vss sky130_fd_pr__res_high_po w=0.35 l=28 $ about 29 kOhm
xc vddd y vddd vddd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ inverted over the whole rise, about 120 fF
cw1 top vss 0.5f
cw2 y vss 0.5f
.ends clockgen_delay

* passes a to y while sel is high
.subckt clockgen_select a sel selb y vddd vss
xn y sel a vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ follows a within 0.2 ns into 60 fF
xp y selb a vddd sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ follows a within 0.2 ns into 60 fF
.ends clockgen_select

.subckt clockgen vddd vss clk pd q qb ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb rst rstb cmfbrst cmfbrstb latchrst clkc

xckb clk ckb vddd vss clockgen_inv wn=0.64 wp=1.5

* reset sequence, one stage a half cycle
xsync pd ckb pd sync syncb vddd vss clockgen_stage
xen syncb clk pd en enb vddd vss clockgen_stage
xcmfb enb ckb pd cmfb_done cmfbrst vddd vss clockgen_stage wn=0.6 wp=2
xcount cmfbrst clk pd count countb vddd vss clockgen_stage
xrst countb ckb pd rst_done rst vddd vss clockgen_stage wn=1 wp=3
xcmfbrstb cmfbrst cmfbrstb vddd vss clockgen_inv wn=0.6 wp=2
xrstb rst rstb vddd vss clockgen_inv wn=1 wp=3

* comparator preset released in the first phase 2 after rst falls, then held statically:
* a flip-flop re-clocked every cycle upset its held state in a whole-circuit run
xlatch rst ph2b pd latch_done latchrst vddd vss clockgen_stage

* phases, only one of whose gates conducts at a time
xfoot foot en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak stack sets the gap, en at the bottom sees no swing

* phase 1
xgate1 clk en ph2db foot ph1off vddd vss clockgen_gate
xph1 ph1off ph1 vddd vss clockgen_inv wn=1.5 wp=4
xph1b ph1 ph1b vddd vss clockgen_inv wn=1.5 wp=4
xclkc ph1off clkc vddd vss clockgen_inv wn=0.6 wp=1.5
xdelay1 ph1 ph1late vddd vss clockgen_delay
xph1d ph1late ph1d vddd vss clockgen_inv wn=1.5 wp=4
xph1db ph1d ph1db vddd vss clockgen_inv wn=1.5 wp=4

* phase 2
xgate2 ckb en ph1db foot ph2off vddd vss clockgen_gate
xph2 ph2off ph2 vddd vss clockgen_inv wn=1.5 wp=4
xph2b ph2 ph2b vddd vss clockgen_inv wn=1.5 wp=4
xdelay2 ph2 ph2late vddd vss clockgen_delay
xph2d ph2late ph2d vddd vss clockgen_inv wn=2 wp=6 $ also drives one dac select
xph2db ph2d ph2db vddd vss clockgen_inv wn=2 wp=6 $ also drives one dac select

* dac selects, steered from ph2d and ph2db; q moves only in phase 1, while both are at rest
xdacp ph2d q qb dacp vddd vss clockgen_select
xdacn ph2d qb q dacn vddd vss clockgen_select
xdacpb ph2db q qb dacpb vddd vss clockgen_select
xdacnb ph2db qb q dacnb vddd vss clockgen_select
xdacpoff dacp qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds only
xdacnoff dacn q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds only
xdacpboff dacpb q vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds only
xdacnboff dacnb qb vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds only

cw1 ckb vss 2f
cw2 en vss 2f
cw3 ph1 vss 1f
cw4 ph2 vss 1f
.ends clockgen
