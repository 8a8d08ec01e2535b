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

* swap toggles in the gap after every phase 2 while chop and enable are high. The master follows d
* while ph2d is high, and the slave copies it while ph2 and ph2d are both low. The slave closes as
* ph2 rises, before ph2d opens the master, so a new state cannot reach t in the same phase 2. At
* ph2d's fall the two overlap for ph2db's lag, far shorter than the loop through tb and d.
* chop low forces swap low and swapb high in the gates themselves, so that a DC solution with
* the clock held cannot leave OTA1's choppers half on, whatever state the latches rest in.
.subckt clockgen_chop chop enable ph2 ph2b ph2d ph2db swap swapb replica vddd vss

* next state, high while chop or enable is low
xdn1 d tb n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width, overpowers the keeper through the pass gate
xdn2 n1 enable n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width
xdn3 n2 chop vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width
xdp1 d tb vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width
xdp2 d enable vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width
xdp3 d chop vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width

* master, set while enable is low
xmn d ph2d m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width
xmp d ph2db m vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width
xmbn mb m vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives t through the slave's pass gates
xmbp mb m vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives t through the slave's pass gates
xmkn m mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper
xmkp m mb vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper
xclr m enable vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ overpowers the keeper

* slave, open whenever the phases rest, so the clear acts on the master and t follows it
xsn2 mb ph2b x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as wide as xsn, in series
xsp2 mb ph2 x vddd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as wide as xsp, in series
xsn x ph2db t vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ sets the edge at t, which both drivers follow
xsp x ph2d t vddd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets the edge at t, which both drivers follow
xtn1 tb t n3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice minimum for the stack
xtn2 n3 chop vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice minimum for the stack
xtp1 tb t vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ rises as fast as it falls, for the matched paths below
xtp2 tb chop vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static, minimum width
xskn t tb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper
xskp t tb vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper

* drivers for about 100 fF each. Both are two stages from tb, the pass gate in swap's path
* standing in for the inverter in swapb's, so that the outputs cross together.
xpassn tb vddd tbd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches the delay of xtbb
xpassp tb vss tbd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the delay of xtbb
xtbb tb tbb vddd vss clockgen_inv wn=0.84 wp=2
xswap tbd swap vddd vss clockgen_inv wn=2 wp=5 $ wider nmos for the slower edge behind the pass gate
xswapb tbb swapb vddd vss clockgen_inv wn=1.7 wp=5

* Phase 1 waits for this copy of the path from ph2db to swap, which carries ph2db as data, so that
* every toggle reaches the rails before phase 1 kicks the summing nodes. It runs with chop low as
* well, which keeps one timing in both modes.
xrsn2 ph2db vddd rx vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ copies xsn2
xrsp2 ph2db vss rx vddd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies xsp2
xrsn rx vddd rt vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ copies xsn
xrsp rx vss rt vddd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies xsp
xrtn1 rtb rt rn3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ copies xtn1
xrtn2 rn3 vddd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ copies xtn2
xrtp1 rtb rt vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies xtp1
xrpassn rtb vddd rtbd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ copies xpassn
xrpassp rtb vss rtbd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies xpassp
xrswap rtbd replica vddd vss clockgen_inv wn=2 wp=5 $ copies xswap
xrload replica vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF, the load on swap

cw1 d vss 0.5f
cw2 m vss 0.5f
cw3 mb vss 0.5f
cw4 t vss 1f
cw5 tb vss 0.5f
cw6 tbd vss 0.3f
cw7 x vss 0.3f
cw8 rx vss 0.3f
cw9 rt vss 1f
cw10 rtb vss 0.5f
cw11 rtbd vss 0.3f
.ends clockgen_chop

.subckt clockgen vddd vss clk pd q qb ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb rst rstb cmfbrst cmfbrstb latchrst clkc chop swap swapb

xckb clk ckb vddd vss clockgen_inv wn=0.64 wp=1.5

* reset sequence, each stage but xcmfb a half cycle
xsync pd ckb pd sync syncb vddd vss clockgen_stage
xen syncb clk pd en enb vddd vss clockgen_stage
xrise enb ckb pd rise riseb vddd vss clockgen_stage
xcount cmfbrst clk pd count countb vddd vss clockgen_stage

* The CMFB preset ends at the third clock edge after pd falls, 500 to 750 ns later whatever pd's
* phase, so that both otas' bias nodes and replicas have settled from their clamps. rise alone
* comes 250 ns after pd where pd falls just before a falling edge; this second chain starts on
* the low level, so that one of the two counts three edges. Where the third edge is a falling
* one, one phase 1 runs under the preset and the phase 2 after it recharges the refresh capacitors.
xlow pd clk pd low lowb vddd vss clockgen_stage
xhigh lowb ckb pd high highb vddd vss clockgen_stage
xfall highb clk pd fall fallb vddd vss clockgen_stage
xcmfb riseb fallb pd cmfb_done cmfbrst vddd vss clockgen_stage wn=0.6 wp=2
xrst countb ckb pd rst_done rst vddd vss clockgen_stage wn=1 wp=3
xcmfbrstb cmfbrst cmfbrstb vddd vss clockgen_inv wn=0.6 wp=2
xrstb rst rstb vddd vss clockgen_inv wn=1 wp=3

* comparator preset released in the first phase 2 after rst falls, then held statically:
* a flip-flop re-clocked every cycle upset its held state in a whole-circuit run
xlatch rst ph2b pd latch_done latchrst vddd vss clockgen_stage

* phases, only one of whose gates conducts at a time
xfoot foot en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak stack sets the gap, en at the bottom sees no swing

* phase 1, held until the swap replica has switched
xgate1 clk en swapreplica foot ph1off vddd vss clockgen_gate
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

* chop phase, enabled from the phase 2 in which latchrst falls, so that the first toggle comes a
* whole phase after the enable and never races the master's closing edge
xchop chop latch_done ph2 ph2b ph2d ph2db swap swapb swapreplica vddd vss clockgen_chop

cw1 ckb vss 2f
cw2 en vss 2f
cw3 ph1 vss 1f
cw4 ph2 vss 1f
.ends clockgen
