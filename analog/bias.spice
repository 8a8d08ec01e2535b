.subckt bias vdda vss pd ib1 ib2

* local pd inverter
xi1p pdb pd vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1n pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* core, NMOS side: one unit nfet w=2 l=2 per 2.5 uA, cascoded by w=2 l=0.5 units
xm1 n1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit, gm/id 12 at 2.5 uA
xm1cas vbn vcn n1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrc1 vcn rc1 vss sky130_fd_pr__res_high_po w=0.35 l=70  $ I*Rc sets vcn - vbn, so vds of xm1 and the outputs near 0.3 V
xrc2 rc1 vbn vss sky130_fd_pr__res_high_po w=0.35 l=70
xm2a n2 vbn nr vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ K = 4
xm2b n2 vbn nr vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2c n2 vbn nr vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2d n2 vbn nr vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2cas vbp vcn n2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr1 vss r1 vss sky130_fd_pr__res_high_po w=0.69 l=29.1  $ sets the current: 10 uA out at tt
xr2 r1 nr vss sky130_fd_pr__res_high_po w=0.69 l=29.1

* core, PMOS side: lvt, so the stack fits 1.62 V at ss_cold; the source
* resistors (0.1 V at tt) about halve the current's spread from lvt mismatch
xrs3a vdda rs3 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrs3b rs3 s3 vss sky130_fd_pr__res_high_po w=0.35 l=20
xm3a vbp vbp s3 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3b vbp vbp s3 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrs4a vdda rs4 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrs4b rs4 s4 vss sky130_fd_pr__res_high_po w=0.35 l=20
xm4a vcn vbp s4 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4b vcn vbp s4 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* outputs: xm1 units, same cascode; ib moving from 0.6 to 0.9 V below vdda
* changes the current by under 0.04%, to 1.2 V below by under 0.2%
xmo1a no1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo1b no1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo1c no1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo1d no1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc1 ib1 vcn no1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo2a no2 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo2b no2 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc2 ib2 vcn no2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* start-up: latch x/y; x high (core off) turns xms on, which pulls vbp into vbn.
* Once vbn rises, xmpd pulls x low, y goes high and turns xmpu off: no static current.
* xcx keeps x up with vdda while the supply ramps; pd precharges x high for a fast wake.
xms vbp x ns vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsw ns pdb vbn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ opens the start path in pd
xmpd x vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ overpowers xmpu once vbn is up
xmpu x y vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak
xmyp y x vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmyn y x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmxp x pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcx x vdda sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ power-up state of the latch

* power-down clamps
xclp vbp pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcln vbn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclc vcn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

cw1 vbn vss 5f
cw2 vcn vss 5f
cw3 vbp vdda 3f
cw4 ib1 vss 20f
cw5 ib2 vss 20f
.ends bias
