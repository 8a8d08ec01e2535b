.subckt ota2 vdda vss inp inn outp outn cmc ib pd rst rstb ph1 ph1b ph2 ph2b vrefp vrefn

* power-down inverter
xpd1 pdb pd vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd2 pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* input pair
xin1 foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2  $ gm/id 13 at 5 uA, small for a light summing node
xin2 foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2  $ body on the tail keeps the source below 1.35 V at ss_cold
xtail tail ib vdda vdda sky130_fd_pr__pfet_01v8 w=30 l=1 nf=4 ad=4.35 as=6.52 pd=31.2 ps=46.7  $ 10 uA, two ib units

* folding sinks and cascodes
xsinkp foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=1.5 nf=2 ad=2.32 as=4.64 pd=16.6 ps=33.2  $ 10 uA
xncasp outp vcn foldp vss sky130_fd_pr__nfet_01v8 w=6 l=1.5 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6  $ 5 uA
xpcasp outp vcp srcp vdda sky130_fd_pr__pfet_01v8 w=11.25 l=1 nf=1 ad=3.26 as=3.26 pd=23.1 ps=23.1  $ 5 uA
xtopp srcp ib vdda vdda sky130_fd_pr__pfet_01v8 w=7.5 l=1 nf=1 ad=2.17 as=2.17 pd=15.6 ps=15.6  $ fixed 2.5 uA of the 5 uA source
xcmp srcp cmc vdda vdda sky130_fd_pr__pfet_01v8 w=7.5 l=1 nf=1 ad=2.17 as=2.17 pd=15.6 ps=15.6  $ cmfb-controlled 2.5 uA
xsinkn foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=1.5 nf=2 ad=2.32 as=4.64 pd=16.6 ps=33.2  $ 10 uA
xncasn outn vcn foldn vss sky130_fd_pr__nfet_01v8 w=6 l=1.5 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6  $ 5 uA
xpcasn outn vcp srcn vdda sky130_fd_pr__pfet_01v8 w=11.25 l=1 nf=1 ad=3.26 as=3.26 pd=23.1 ps=23.1  $ 5 uA
xtopn srcn ib vdda vdda sky130_fd_pr__pfet_01v8 w=7.5 l=1 nf=1 ad=2.17 as=2.17 pd=15.6 ps=15.6  $ fixed 2.5 uA of the 5 uA source
xcmn srcn cmc vdda vdda sky130_fd_pr__pfet_01v8 w=7.5 l=1 nf=1 ad=2.17 as=2.17 pd=15.6 ps=15.6  $ cmfb-controlled 2.5 uA

* bias from ib
xib ib ib vdda vdda sky130_fd_pr__pfet_01v8 w=15 l=1 nf=2 ad=2.17 as=4.35 pd=15.6 ps=31.2  $ 5 uA from the bias cell

* sink reference
xrp vbn ib vdda vdda sky130_fd_pr__pfet_01v8 w=15 l=1 nf=2 ad=2.17 as=4.35 pd=15.6 ps=31.2  $ 5 uA
xrc vbn vcn rx vss sky130_fd_pr__nfet_01v8 w=6 l=1.5 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
xrb rx vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1.5 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ sink density, its vds held equal to the sinks by xrc

* nmos cascode bias
xnp vcn ib vdda vdda sky130_fd_pr__pfet_01v8 w=7.5 l=1 nf=1 ad=2.17 as=2.17 pd=15.6 ps=15.6  $ 2.5 uA
xnd vcn vcn ny vss sky130_fd_pr__nfet_01v8 w=3 l=1.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnc ny vcn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ triode, about 0.2 V across the sinks

* pmos cascode bias
xpn vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 2.5 uA
xpd vcp vcp py vdda sky130_fd_pr__pfet_01v8 w=5.6 l=1 nf=1 ad=1.62 as=1.62 pd=11.8 ps=11.8
xpc py vcp vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=2.8 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ triode, about 0.25 V across the top sources

* replica of one output branch, the cmc preset
xqa qy vb vdda vdda sky130_fd_pr__pfet_01v8 w=7.5 l=1 nf=1 ad=2.17 as=2.17 pd=15.6 ps=15.6  $ 2.5 uA at the top-source density
xqd vb vcp qy vdda sky130_fd_pr__pfet_01v8 w=5.6 l=1 nf=1 ad=1.62 as=1.62 pd=11.8 ps=11.8
xqc vb vcn qx vss sky130_fd_pr__nfet_01v8 w=3 l=1.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xqb qx vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 2.5 uA at the sink density

* power-down clamps
xkib ib pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkvcp vcp pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkvb vb pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkcmc cmc pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkvbn vbn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkvcn vcn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* cmfb sense capacitors
* while rst is high they leave the outputs and hold (vrefp + vrefn)/2 against the replica, with cmc on it too
xsopan spa rstb outp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ lvt pair, a regular one barely conducts at 0.8 V at ss_cold
xsopap spa rst outp vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrpan spa rst vrefp vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrpap spa rstb vrefp vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcspa cmc spa sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4  $ 25 fF, half of one side's sense capacitor
xsopbn spb rstb outp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsopbp spb rst outp vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrpbn spb rst vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrpbp spb rstb vrefn vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcspb cmc spb sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xsonan sna rstb outn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsonap sna rst outn vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrnan sna rst vrefp vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrnap sna rstb vrefp vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcsna cmc sna sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xsonbn snb rstb outn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsonbp snb rst outn vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrnbn snb rst vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrnbp snb rstb vrefn vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcsnb cmc snb sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcmcbn cmc rst vb vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcmcbp cmc rstb vb vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cmfb refresh capacitors
* they join the sense capacitors in phase 1, when the integrator only holds its output, so the
* integrating phase drives the sense capacitors alone
xropan rpa ph1 outp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xropap rpa ph1b outp vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrrpan rpa ph2 vrefp vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrrpap rpa ph2b vrefp vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcrpa rcm rpa sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5  $ 43 fF, 1.7 times the sense half
xropbn rpb ph1 outp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xropbp rpb ph1b outp vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrrpbn rpb ph2 vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrrpbp rpb ph2b vrefn vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcrpb rcm rpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xronan rna ph1 outn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xronap rna ph1b outn vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrrnan rna ph2 vrefp vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrrnap rna ph2b vrefp vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcrna rcm rna sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xronbn rnb ph1 outn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xronbp rnb ph1b outn vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrrnbn rnb ph2 vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrrnbp rnb ph2b vrefn vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcrnb rcm rnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xrcmcn rcm ph1 cmc vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrcmcp rcm ph1b cmc vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrcmbn rcm ph2 vb vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrcmbp rcm ph2b vb vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

cw1 outp vss 5f
cw2 outn vss 5f
cw3 foldp vss 2f
cw4 foldn vss 2f
cw5 tail vss 2f
cw6 cmc vss 3f
cw7 inp vss 2f
cw8 inn vss 2f
.ends ota2
