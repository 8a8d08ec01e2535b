biesd2 loop gain of each ota's common-mode feedback at cmc, phase 2 and phase 1 held
.param clkhigh=0
.include $ROOT/benches/held.inc

* Probe. cmc is one node, with the cmfb capacitors and the control gates on it, so no
* series source can be put there. Two injections give the return ratio exactly instead:
* cmc driven through 1 F (a short at AC, open at DC) with the output CM measured, then cmc
* held at AC ground with a CM current into the outputs. With ys the capacitive coupling
* from the outputs to cmc, yl the output CM admittance, gm the control transconductance
* and yc the admittance of cmc, t = gm ys/(yc (yl + ys) - ys^2).
vforce1 force1 0 dc 0 ac 0
cforce1 force1 cmc1 1
icm1p 0 y1p dc 0 ac 0
icm1n 0 y1n dc 0 ac 0
vforce2 force2 0 dc 0 ac 0
cforce2 force2 cmc2 1
icm2p 0 y2p dc 0 ac 0
icm2n 0 y2n dc 0 ac 0

.control
set noaskquit
foreach phase 2 1
  if $phase = 2
    alterparam clkhigh=0
  else
    alterparam clkhigh=1
  end
  reset
  op
  if v(ph$phase) < 0.9*v(vddd) | v(rst) > 0.1*v(vddd) | v(cmfbrst) > 0.1*v(vddd) | v(latchrst) > 0.1*v(vddd)
    echo "Error: the clock generator is not held in phase $phase with its resets released"
  end
  if $phase = 1
    if abs(v(xcmp.op) - v(xcmp.on)) < 0.8*v(vddd)
      echo "Error: the comparator has not decided"
    end
  end
  print v(ph1) v(ph2) v(y1p) v(y2p) v(cmc1) v(cmc2) v(s1p) v(s2p)

  foreach ota 1 2
    alter vforce$ota acmag=1
    ac dec 40 10k 1g
    set first = $curplot
    let vo = (v(y{$ota}p) + v(y{$ota}n))/2
    let is = -vforce{$ota}#branch
    alter vforce$ota acmag=0
    alter icm{$ota}p acmag=0.5
    alter icm{$ota}n acmag=0.5
    ac dec 40 10k 1g
    alter icm{$ota}p acmag=0
    alter icm{$ota}n acmag=0
    let voa = {$first}.vo
    let isa = {$first}.is
    let vob = (v(y{$ota}p) + v(y{$ota}n))/2
    let ys = vforce{$ota}#branch/vob
    let yls = 1/vob
    let gm = ys - yls*voa
    let yc = isa + ys*voa
    let loop = gm*ys/(yc*yls - ys*ys)
    let loopdb = db(loop)
    let loopph = 180/pi*cph(loop)
    meas ac ugf{$ota}{$phase} when loopdb=0
    meas ac phu{$ota}{$phase} find loopph when loopdb=0
    let pm = 180 + phu{$ota}{$phase}
    set pm{$ota}{$phase}v = $&pm
    let ugfm = ugf{$ota}{$phase}/1e6
    set ugf{$ota}{$phase}v = $&ugfm
  end
end

* worst of the two phases
let p12 = $pm12v
let p11 = $pm11v
let p22 = $pm22v
let p21 = $pm21v
let cmfb1 = min(p12, p11)
let cmfb2 = min(p22, p21)
echo "cmfb1_pm_deg = $&cmfb1"
echo "cmfb2_pm_deg = $&cmfb2"
echo "cmfb1_pm_integrate_deg = $&p12"
echo "cmfb1_pm_hold_deg = $&p11"
echo "cmfb2_pm_integrate_deg = $&p22"
echo "cmfb2_pm_hold_deg = $&p21"
echo "cmfb1_ugf_mhz = $ugf12v"
echo "cmfb2_ugf_mhz = $ugf22v"
.endc
.end
