biesd2 supply current: 20 cycles active, then clock stopped and pd high
.param chop=0
.include $ROOT/analog/modulator.spice

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vrefp refp 0 1.25
rrefp refp vrefp 50
vrefn refn 0 0.35
rrefn refn vrefn 50

* small dc input
vinp ip 0 0.8225
rinp ip vinp 1k
vinn in 0 0.7775
rinn in vinn 1k

* 24 clock cycles, then the clock stops low and pd rises
vclk clks 0 pulse(0 {vdd} 250n 2n 2n 248n 500n 24)
rclk clks clk 50
vpd pds 0 pwl(0 {vdd} 1.1u {vdd} 1.102u 0 12.2u 0 12.202u {vdd})
rpd pds pd 50

* chopper off unless a row sets chop
vchop chops 0 {chop * vdd}
rchop chops chop 50

xmod vdda vddd 0 clk pd chop vinp vinn vrefp vrefn dout doutb modulator
cdout dout 0 20f
cdoutb doutb 0 20f

.tran 5n 20u
.save i(vdda) i(vddd)

.control
run
meas tran active_vdda avg i(vdda) from=6.25u to=11.25u
meas tran active_vddd avg i(vddd) from=6.25u to=11.25u
meas tran down_vdda avg i(vdda) from=18u to=20u
meas tran down_vddd avg i(vddd) from=18u to=20u
let vdda_ua = -active_vdda * 1e6
let vddd_ua = -active_vddd * 1e6
let active_ua = vdda_ua + vddd_ua
let pd_vdda_ua = -down_vdda * 1e6
let pd_vddd_ua = -down_vddd * 1e6
let pd_ua = pd_vdda_ua + pd_vddd_ua
echo "active_ua = $&active_ua"
echo "vdda_ua = $&vdda_ua"
echo "vddd_ua = $&vddd_ua"
echo "pd_ua = $&pd_ua"
echo "pd_vdda_ua = $&pd_vdda_ua"
echo "pd_vddd_ua = $&pd_vddd_ua"
.endc
.end
