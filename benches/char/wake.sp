biesd2 characterisation: wake-up of the bias and both integrators
.include @HEADER@
.include @NETLIST@

* supplies and references
vdda vdda 0 {vdd}
vrefp refp 0 1.25
rrefp refp vrefp 50
vrefn refn 0 0.35
rrefn refn vrefn 50

* mid-scale input
vinp ip 0 0.8
rinp ip vinp 1k
vinn in 0 0.8
rinn in vinn 1k

* pd falls 2 ns after the rising clock edge at 0.2 us, the phase that keeps the CMFB preset longest
vclk clk 0 pulse(0 {vdd} 0.2u 2n 2n 248n 500n)
vpd pd 0 pwl(0 {vdd} 0.202u {vdd} 0.204u 0)

* Phases follow the clock generator: phase 2 from the first falling clock edge after pd (0.45 us)
* and phase 1 from the next rising one, with 5 ns of non-overlap and delayed phases 3 ns late.
* cmfbrst ends at the third edge after pd (0.95 us), and rst at the start of a phase 1 (1.2 us).
* The decision alternates, as at mid-scale.
vph1 ph1 0 pulse(0 {vdd} 0.706u 0.5n 0.5n 244.5n 500n)
vph1b ph1b 0 pulse({vdd} 0 0.706u 0.5n 0.5n 244.5n 500n)
vph1d ph1d 0 pulse(0 {vdd} 0.706u 0.5n 0.5n 247.5n 500n)
vph1db ph1db 0 pulse({vdd} 0 0.706u 0.5n 0.5n 247.5n 500n)
vph2 ph2 0 pulse(0 {vdd} 0.456u 0.5n 0.5n 244.5n 500n)
vph2b ph2b 0 pulse({vdd} 0 0.456u 0.5n 0.5n 244.5n 500n)
vph2d ph2d 0 pulse(0 {vdd} 0.456u 0.5n 0.5n 247.5n 500n)
vph2db ph2db 0 pulse({vdd} 0 0.456u 0.5n 0.5n 247.5n 500n)
vdacp dacp 0 pulse(0 {vdd} 0.456u 0.5n 0.5n 247.5n 1u)
vdacpb dacpb 0 pulse({vdd} 0 0.456u 0.5n 0.5n 247.5n 1u)
vdacn dacn 0 pulse(0 {vdd} 0.956u 0.5n 0.5n 247.5n 1u)
vdacnb dacnb 0 pulse({vdd} 0 0.956u 0.5n 0.5n 247.5n 1u)
vcmfbrst cmfbrst 0 pwl(0 {vdd} 0.951u {vdd} 0.9515u 0)
vcmfbrstb cmfbrstb 0 pwl(0 0 0.951u 0 0.9515u {vdd})
vrst rst 0 pwl(0 {vdd} 1.201u {vdd} 1.2015u 0)
vrstb rstb 0 pwl(0 0 1.201u 0 1.2015u {vdd})
vswap swap 0 0
vswapb swapb 0 {vdd}

* bias currents read in series with the otas' bias inputs
xbias vdda 0 pd ib1 ib2 bias
vib1 ib1 ib1ota 0
vib2 ib2 ib2ota 0
xsc1 vdda 0 vinp vinn vrefp vrefn s1p s1n y1p y1n ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb rst rstb sc1
xota1 vdda 0 s1n s1p y1p y1n cmc1 ib1ota pd cmfbrst cmfbrstb ph1 ph1b ph2 ph2b vrefp vrefn swap swapb ota1
xsc2 vdda 0 y1p y1n vrefp vrefn s2p s2n y2p y2n ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb rst rstb sc2
xota2 vdda 0 s2n s2p y2p y2n cmc2 ib2ota pd cmfbrst cmfbrstb ph1 ph1b ph2 ph2b vrefp vrefn ota2

* Each tail current is read on a replica of the ota's tail device, driven through
* unity-gain sources with the gate and drain voltages of the real one, as in the wakeup
* bench. The replica sizes must follow ota1 and ota2.
erg1 rg1 0 ib1ota 0 1
erd1 rd1 0 xota1.tail 0 1
xrt1 rd1 rg1 vdda vdda sky130_fd_pr__pfet_01v8 w=120 l=1 nf=8 ad=17.4 as=21.8 pd=122 ps=153
erg2 rg2 0 ib2ota 0 1
erd2 rd2 0 xota2.tail 0 1
xrt2 rd2 rg2 vdda vdda sky130_fd_pr__pfet_01v8 w=30 l=1 nf=4 ad=4.35 as=6.52 pd=31.2 ps=46.7

* The record ends 3.8 us after pd falls, against 10 us in the wakeup bench, so the steady
* values come from the sample 3.7 us after it.
.tran 5n 4u 0 20n

.control
set num_threads=1
save v(clk) v(pd) vib1#branch vib2#branch v(y1p) v(y1n) v(y2p) v(y2n) @m.xrt1.msky130_fd_pr__pfet_01v8[id] @m.xrt2.msky130_fd_pr__pfet_01v8[id]
run
let clk = v(clk)
let pd = v(pd)
let ib1 = vib1#branch
let ib2 = vib2#branch
let tail1 = @m.xrt1.msky130_fd_pr__pfet_01v8[id]
let tail2 = @m.xrt2.msky130_fd_pr__pfet_01v8[id]
let y1cm = (v(y1p) + v(y1n))/2
let y2cm = (v(y2p) + v(y2n))/2
linearize clk pd ib1 ib2 tail1 tail2 y1cm y2cm
set wr_singlescale
set wr_vecnames
wrdata wake.dat clk pd ib1 ib2 tail1 tail2 y1cm y2cm
.endc
.end
