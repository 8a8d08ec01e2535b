biesd2 ota2 loop gain in the integrating configuration, phase 2 and phase 1 held
.param clkhigh=0
.include $ROOT/benches/held.inc

.control
set noaskquit

* Tian's method on the differential halves: run 1 injects voltage (v1 at o2p, i1 into the
* probe), run 2 injects current (v2, i2), and t = -1/(1 - 1/(2 (i1 v2 - v1 i2) + v1 + i2)).
* gain_db is the ota's own differential gain at 1 kHz, solved from the same two runs.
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
  print v(ph1) v(ph2) v(o2p) v(o2n) v(s2p) v(s2n) v(cmc2)

  alter vpr2p acmag=1
  alter vpr2n acmag=1
  alter vpr2n acphase=180
  ac dec 40 1k 1g
  set first = $curplot
  let v1 = (v(o2p) - v(o2n))/2
  let i1 = (vpr2p#branch - vpr2n#branch)/2
  let u1 = (v(s2n) - v(s2p))/2
  alter vpr2p acmag=0
  alter vpr2n acmag=0
  alter ipr2p acmag=1
  alter ipr2n acmag=1
  alter ipr2n acphase=180
  ac dec 40 1k 1g
  alter ipr2p acmag=0
  alter ipr2n acmag=0
  let v1 = {$first}.v1
  let i1 = {$first}.i1
  let u1 = {$first}.u1
  let v2 = (v(o2p) - v(o2n))/2
  let i2 = (vpr2p#branch - vpr2n#branch)/2
  let loop = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
  let loopdb = db(loop)
  let loopph = 180/pi*cph(loop)
  meas ac ugf$phase when loopdb=0
  meas ac phu$phase find loopph when loopdb=0
  let u2 = (v(s2n) - v(s2p))/2
  let ota = db((v1*(i2 - 1) - v2*i1)/(u1*(i2 - 1) - u2*i1))
  meas ac gain$phase find ota at=1e3
  let pm = 180 + phu$phase
  let ugfm = ugf$phase/1e6
  if $phase = 2
    echo "pm_deg = $&pm"
    echo "ugf_mhz = $&ugfm"
    echo "gain_db = $&gain2"
  else
    echo "pm_hold_deg = $&pm"
    echo "ugf_hold_mhz = $&ugfm"
    echo "gain_hold_db = $&gain1"
  end
end
.endc
.end
