.subckt modulator vdda vddd vss clk pd chop vinp vinn vrefp vrefn dout doutb

xbias vdda vss pd ib1 ib2 bias

* first integrator
xsc1 vdda vss vinp vinn vrefp vrefn s1p s1n y1p y1n ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb rst rstb sc1
xota1 vdda vss s1n s1p y1p y1n cmc1 ib1 pd cmfbrst cmfbrstb ph1 ph1b ph2 ph2b vrefp vrefn swap swapb ota1

* second integrator
xsc2 vdda vss y1p y1n vrefp vrefn s2p s2n y2p y2n ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb rst rstb sc2
xota2 vdda vss s2n s2p y2p y2n cmc2 ib2 pd cmfbrst cmfbrstb ph1 ph1b ph2 ph2b vrefp vrefn ota2

* quantizer and clocks
xcmp vddd vss clkc y2p y2n latchrst dout doutb comparator
xclk vddd vss clk pd dout doutb ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb rst rstb cmfbrst cmfbrstb latchrst clkc chop swap swapb clockgen
.ends modulator
