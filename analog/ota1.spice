.subckt ota1 vdda vss inp inn outp outn cmc ib pd rst rstb ph1 ph1b ph2 ph2b vrefp vrefn swap swapb

* power-down inverter
xpd1 pdb pd vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd2 pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* input pair
xin1 foldn gatep tail tail sky130_fd_pr__pfet_01v8_lvt w=96 l=0.5 nf=16 ad=13.92 as=15.66 pd=100.64 ps=113.22  $ gm/id 15 at 20 uA, so every other device's noise counts for less
xin2 foldp gaten tail tail sky130_fd_pr__pfet_01v8_lvt w=96 l=0.5 nf=16 ad=13.92 as=15.66 pd=100.64 ps=113.22  $ body on the tail keeps the source below 1.35 V at ss_cold
xtail tail ib vdda vdda sky130_fd_pr__pfet_01v8 w=120 l=1 nf=8 ad=17.4 as=21.8 pd=122 ps=153  $ 40 uA, four ib units

* input chopper, straight while swap is low
* the summing nodes sit near vrefn, where an nmos alone conducts; each node has one switch on
* swap and one on swapb, so their edges' feedthrough cancels
xsgp gatep swapb inp vss sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 310 Ohm at tt, 360 Ohm at ss_cold; 0.1% of the in-band noise
xsgn gaten swapb inn vss sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsxp gaten swap inp vss sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsxn gatep swap inn vss sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output chopper, outside the cmfb sense and the load capacitors so that a toggle swings only
* the cascode drains. lvt like the sense switches: a regular gate of this size has a dead band of
* 600 kOhm near 0.9 V at ss_cold, which took the phase margin to 55 deg off the common mode.
xogpn outp swapb innerp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ in series with the output, inside the loop: a zero far above the unity-gain frequency
xogpp outp swap innerp vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xognn outn swapb innern vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xognp outn swap innern vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xoxpn outn swap innerp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoxpp outn swapb innerp vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xoxnn outp swap innern vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoxnp outp swapb innern vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* folding sinks and cascodes
xsinkp foldp vbn degp vss sky130_fd_pr__nfet_01v8 w=64 l=2 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9  $ 40 uA; l=2 only, the gate area on vbn sets the wake-up
xdegp degp vss vss sky130_fd_pr__res_high_po w=0.69 l=2  $ 1.47 kOhm, 60 mV: gm R near 1 quarters the sink's flicker
xncasp innerp vcn foldp vss sky130_fd_pr__nfet_01v8 w=24 l=1.5 nf=4 ad=3.48 as=5.22 pd=25.2 ps=37.7  $ 20 uA, l=1.5 for gain
xpcasp innerp vcp srcp vdda sky130_fd_pr__pfet_01v8 w=45 l=1 nf=6 ad=6.52 as=8.7 pd=46.7 ps=62.3  $ 20 uA, vdsat 0.12 V
xtopp srcp ib vdda vdda sky130_fd_pr__pfet_01v8 w=30 l=1 nf=2 ad=4.35 as=8.7 pd=30.6 ps=61.2  $ fixed 10 uA of the 20 uA source
xcmp srcp cmc vdda vdda sky130_fd_pr__pfet_01v8 w=30 l=1 nf=2 ad=4.35 as=8.7 pd=30.6 ps=61.2  $ cmfb-controlled 10 uA
xsinkn foldn vbn degn vss sky130_fd_pr__nfet_01v8 w=64 l=2 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xdegn degn vss vss sky130_fd_pr__res_high_po w=0.69 l=2
xncasn innern vcn foldn vss sky130_fd_pr__nfet_01v8 w=24 l=1.5 nf=4 ad=3.48 as=5.22 pd=25.2 ps=37.7  $ 20 uA, l=1.5 for gain
xpcasn innern vcp srcn vdda sky130_fd_pr__pfet_01v8 w=45 l=1 nf=6 ad=6.52 as=8.7 pd=46.7 ps=62.3  $ 20 uA, vdsat 0.12 V
xtopn srcn ib vdda vdda sky130_fd_pr__pfet_01v8 w=30 l=1 nf=2 ad=4.35 as=8.7 pd=30.6 ps=61.2  $ fixed 10 uA of the 20 uA source
xcmn srcn cmc vdda vdda sky130_fd_pr__pfet_01v8 w=30 l=1 nf=2 ad=4.35 as=8.7 pd=30.6 ps=61.2  $ cmfb-controlled 10 uA

* bias from ib
xib ib ib vdda vdda sky130_fd_pr__pfet_01v8 w=30 l=1 nf=2 ad=4.35 as=8.7 pd=30.6 ps=61.2  $ 10 uA from the bias cell

* sink reference
xrp vbn ib vdda vdda sky130_fd_pr__pfet_01v8 w=30 l=1 nf=2 ad=4.35 as=8.7 pd=30.6 ps=61.2  $ 10 uA
xrc vbn vcn rx vss sky130_fd_pr__nfet_01v8 w=12 l=1.5 nf=1 ad=3.48 as=3.48 pd=24.6 ps=24.6
xrb rx vbn degr vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ sink density, its vds held equal to the sinks by xrc
xdegr degr vss vss sky130_fd_pr__res_high_po w=0.69 l=3.9  $ 2.36 kOhm under xrb, xqb and xpn: the sinks' 60 mV at their 25 uA

* nmos cascode bias
xnp vcn ib vdda vdda sky130_fd_pr__pfet_01v8 w=15 l=1 nf=1 ad=4.35 as=4.35 pd=30.6 ps=30.6  $ 5 uA
xnd vcn vcn ny vss sky130_fd_pr__nfet_01v8 w=6 l=1.5 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
xnc ny vcn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ triode, about 0.2 V across each sink and its resistor

* pmos cascode bias
xpn vcp vbn degr vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 5 uA
xpd vcp vcp py vdda sky130_fd_pr__pfet_01v8 w=11.25 l=1 nf=1 ad=3.26 as=3.26 pd=23.1 ps=23.1
xpc py vcp vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=1.4 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ triode, about 0.25 V across the top sources

* replica of one output branch, the cmc preset
xqa qy vb vdda vdda sky130_fd_pr__pfet_01v8 w=30 l=1 nf=1 ad=8.7 as=8.7 pd=60.6 ps=60.6  $ 10 uA at the top-source density, for a fast preset
xqd vb vcp qy vdda sky130_fd_pr__pfet_01v8 w=22.5 l=1 nf=1 ad=6.52 as=6.52 pd=45.6 ps=45.6
xqc vb vcn qx vss sky130_fd_pr__nfet_01v8 w=12 l=1.5 nf=1 ad=3.48 as=3.48 pd=24.6 ps=24.6
xqb qx vbn degr vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 10 uA at the sink density

* power-down clamps
xkib ib pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkvcp vcp pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkvb vb pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkcmc cmc pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkvbn vbn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkvcn vcn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* cmfb sense capacitors
* while rst is high they leave the outputs and hold (vrefp + vrefn)/2 against the replica, with cmc on it too
xsopan spa rstb outp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ lvt pair, a regular one barely conducts at 0.8 V at ss_cold
xsopap spa rst outp vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrpan spa rst vrefp vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrpap spa rstb vrefp vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcspa cmc spa sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ 53 fF, half of one side's sense capacitor
xsopbn spb rstb outp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsopbp spb rst outp vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrpbn spb rst vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrpbp spb rstb vrefn vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcspb cmc spb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xsonan sna rstb outn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsonap sna rst outn vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrnan sna rst vrefp vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrnap sna rstb vrefp vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcsna cmc sna sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xsonbn snb rstb outn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsonbp snb rst outn vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrnbn snb rst vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrnbp snb rstb vrefn vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcsnb cmc snb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmcbn cmc rst vb vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcmcbp cmc rstb vb vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cmfb refresh capacitors
* they join the sense capacitors in phase 1, when the integrator only holds its output, so the
* integrating phase drives the sense capacitors alone
xropan rpa ph1 outp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xropap rpa ph1b outp vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrrpan rpa ph2 vrefp vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrrpap rpa ph2b vrefp vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcrpa rcm rpa sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8  $ 160 fF, three times the sense half: each phase 1 leaves a quarter of the preset error
xropbn rpb ph1 outp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xropbp rpb ph1b outp vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrrpbn rpb ph2 vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrrpbp rpb ph2b vrefn vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcrpb rcm rpb sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8
xronan rna ph1 outn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xronap rna ph1b outn vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrrnan rna ph2 vrefp vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrrnap rna ph2b vrefp vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcrna rcm rna sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8
xronbn rnb ph1 outn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xronbp rnb ph1b outn vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrrnbn rnb ph2 vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrrnbp rnb ph2b vrefn vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcrnb rcm rnb sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8
xrcmcn rcm ph1 cmc vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrcmcp rcm ph1b cmc vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrcmbn rcm ph2 vb vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrcmbp rcm ph2b vb vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output load
* across the outputs, so it narrows the differential noise bandwidth and leaves the cmfb loop alone
xclp outp outn sky130_fd_pr__cap_mim_m3_1 w=13.56 l=13.56  $ 0.375 pF each, 0.75 pF across: settling to 0.1% in 125 ns at ss_cold
xcln outn outp sky130_fd_pr__cap_mim_m3_1 w=13.56 l=13.56
.ends ota1
