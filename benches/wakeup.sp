biesd2 wake-up: clock starting just before pd falls, then pd falling just after and just before a falling clock edge
.param chop=0
.include $ROOT/analog/modulator.spice

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vrefp refp 0 1.25
rrefp refp vrefp 50
vrefn refn 0 0.35
rrefn refn vrefn 50

* mid-scale input
vinp ip 0 0.8
rinp ip vinp 1k
vinn in 0 0.8
rinn in vinn 1k

* first wake with pd falling 2 ns after the clock's first rising edge at 0.5 us, where the
* reset sequence ends the CMFB preset at a falling edge 750 ns later, the latest release. The
* edge and pd must not coincide, or either order may win. The clock runs on through two more
* power-downs: pd falls 10 ns after the falling edge at 14.75 us, where the preset ends at a
* rising edge 740 ns later, and 2 ns before the one at 28.75 us, where it ends 502 ns later,
* the earliest release.
vclk clks 0 pulse(0 {vdd} 0.5u 2n 2n 248n 500n)
rclk clks clk 50
vpd pds 0 pwl(0 {vdd} 0.502u {vdd} 0.504u 0 11u 0 11.002u {vdd} 14.76u {vdd} 14.762u 0
+ 25u 0 25.002u {vdd} 28.748u {vdd} 28.75u 0)
rpd pds pd 50

* chopper off unless a row sets chop
vchop chops 0 {chop * vdd}
rchop chops chop 50

xmod vdda vddd 0 clk pd chop vinp vinn vrefp vrefn dout doutb modulator
cdout dout 0 20f
cdoutb doutb 0 20f

.tran 5n 39u

* ib1 and ib2 are read as the drain currents of the bias cell's output cascodes (xmc1, xmc2),
* which stays a schematic. Each tail current is read on a replica of the ota's tail device,
* driven through unity-gain sources with the gate and drain voltages of the real one, because
* an extracted ota renumbers its devices. The replica sizes must follow ota1 and ota2.
erg1 rg1 0 xmod.ib1 0 1
erd1 rd1 0 xmod.xota1.tail 0 1
xrt1 rd1 rg1 vdda vdda sky130_fd_pr__pfet_01v8 w=120 l=1 nf=8 ad=17.4 as=21.8 pd=122 ps=153
erg2 rg2 0 xmod.ib2 0 1
erd2 rd2 0 xmod.xota2.tail 0 1
xrt2 rd2 rg2 vdda vdda sky130_fd_pr__pfet_01v8 w=30 l=1 nf=4 ad=4.35 as=6.52 pd=31.2 ps=46.7
.save v(clk) v(pd) v(xmod.y1p) v(xmod.y1n) v(xmod.y2p) v(xmod.y2n) v(xmod.s1p) v(xmod.s1n) v(xmod.s2p) v(xmod.s2n)
+ @m.xmod.xbias.xmc1.msky130_fd_pr__nfet_01v8[id] @m.xmod.xbias.xmc2.msky130_fd_pr__nfet_01v8[id]
+ @m.xrt1.msky130_fd_pr__pfet_01v8[id] @m.xrt2.msky130_fd_pr__pfet_01v8[id]

.control
run
let clk = v(clk)
let pd = v(pd)
let ib1 = @m.xmod.xbias.xmc1.msky130_fd_pr__nfet_01v8[id]
let ib2 = @m.xmod.xbias.xmc2.msky130_fd_pr__nfet_01v8[id]
let tail1 = @m.xrt1.msky130_fd_pr__pfet_01v8[id]
let tail2 = @m.xrt2.msky130_fd_pr__pfet_01v8[id]
let y1cm = (v(xmod.y1p) + v(xmod.y1n)) / 2
let y2cm = (v(xmod.y2p) + v(xmod.y2n)) / 2
let s1cm = (v(xmod.s1p) + v(xmod.s1n)) / 2
let s2cm = (v(xmod.s2p) + v(xmod.s2n)) / 2
linearize clk pd ib1 ib2 tail1 tail2 y1cm y2cm s1cm s2cm
set wr_singlescale
set wr_vecnames
wrdata wakeup.dat clk pd ib1 ib2 tail1 tail2 y1cm y2cm s1cm s2cm
.endc
.end
