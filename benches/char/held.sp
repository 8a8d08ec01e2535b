biesd2 characterisation: both integrators held in phase 2, in-band noise and step response
.include @HEADER@
.include @NETLIST@

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vrefp refp 0 1.25
rrefp refp vrefp 50
vrefn refn 0 0.35
rrefn refn vrefn 50

* inputs at the common mode
vin vin 0 dc 0.8 ac 0
rinp vin vinp 1k
rinn vin vinn 1k

* phase 2 held with every reset released and the decision high, as the clock generator
* drives them in the modulator
vpd pd 0 0
vph1 ph1 0 0
vph1b ph1b 0 {vdd}
vph1d ph1d 0 0
vph1db ph1db 0 {vdd}
vph2 ph2 0 {vdd}
vph2b ph2b 0 0
vph2d ph2d 0 {vdd}
vph2db ph2db 0 0
vdacp dacp 0 {vdd}
vdacpb dacpb 0 0
vdacn dacn 0 0
vdacnb dacnb 0 {vdd}
vrst rst 0 0
vrstb rstb 0 {vdd}
vcmfbrst cmfbrst 0 0
vcmfbrstb cmfbrstb 0 {vdd}
vswap swap 0 0
vswapb swapb 0 {vdd}

* both integrators, with the comparator precharged and preset as the load of the second
xbias vdda 0 pd ib1 ib2 bias
xsc1 vdda 0 vinp vinn vrefp vrefn s1p s1n y1p y1n ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb rst rstb sc1
xota1 vdda 0 g1 s1p y1p y1n cmc1 ib1 pd cmfbrst cmfbrstb ph1 ph1b ph2 ph2b vrefp vrefn swap swapb ota1
xsc2 vdda 0 y1p y1n vrefp vrefn s2p s2n y2p y2n ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb rst rstb sc2
xota2 vdda 0 g2 s2p y2p y2n cmc2 ib2 pd cmfbrst cmfbrstb ph1 ph1b ph2 ph2b vrefp vrefn ota2
vclkc clkc 0 0
xcmp vddd 0 clkc y2p y2n vddd q qb comparator
cq q 0 20f
cqb qb 0 20f

* Bench-only DC paths as in the noise bench. In a held phase the summing nodes and cmc hold
* only charge, so each gets a noiseless resistor to the level the clocked circuit takes.
rf1p y1p s1p 10g noisy=0
rf1n y1n s1n 10g noisy=0
vsum1 sum1 0 0.35
rs1p s1p sum1 100meg noisy=0
rs1n s1n sum1 100meg noisy=0
bcm1 cmdc1 0 v=v(xota1.vb)+(v(y1p)+v(y1n)-v(vrefp)-v(vrefn))/2
rcm1 cmc1 cmdc1 100meg noisy=0
rf2p y2p s2p 10g noisy=0
rf2n y2n s2n 10g noisy=0
vsum2 sum2 0 0.41
rs2p s2p sum2 100meg noisy=0
rs2n s2n sum2 100meg noisy=0
bcm2 cmdc2 0 v=v(xota2.vb)+(v(y2p)+v(y2n)-v(vrefp)-v(vrefn))/2
rcm2 cmc2 cmdc2 100meg noisy=0

* differential outputs and ota inputs
eout1 out1 0 y1p y1n 1
ein1 in1 0 g1 s1p 1
eout2 out2 0 y2p y2n 1
ein2 in2 0 g2 s2p 1

* Offset nulls. These DC paths give each output about 100 times its ota's input offset,
* which under mismatch can saturate ota2, so a source in series with each ota's positive
* input takes the offset up. A first pass finds it with servo = 1, in unity feedback from
* the output. Later passes hold what it found (null1, null2) with servo = 0 and start from
* its node voltages.
bnull1 g1 s1n v={servo}*(-v(out1))+{null1}
bnull2 g2 s2n v={servo}*(-v(out2))+{null2}
.include @START@

* Charge steps on the summing nodes, each delivered in 1 ns by ideal current sources,
* which leave the feedback factor alone. A small step at 5 ns gives the linear time
* constant, and large ones at 100 ns and 200 ns the slew rate. The output steps, 2 q/ci
* with ci of 2 pF and 0.2 pF, are +20 mV, -400 mV and +400 mV.
.param small1=20f large1=400f small2=2f large2=40f
iqp1 0 s1p dc 0 ac 0 pwl(0 0 5n 0 5.1n {-small1/1n} 6n {-small1/1n} 6.1n 0 100n 0 100.1n {large1/1n} 101n {large1/1n} 101.1n 0 200n 0 200.1n {-large1/1n} 201n {-large1/1n} 201.1n 0)
iqn1 0 s1n dc 0 ac 0 pwl(0 0 5n 0 5.1n {small1/1n} 6n {small1/1n} 6.1n 0 100n 0 100.1n {-large1/1n} 101n {-large1/1n} 101.1n 0 200n 0 200.1n {large1/1n} 201n {large1/1n} 201.1n 0)
iqp2 0 s2p dc 0 ac 0 pwl(0 0 5n 0 5.1n {-small2/1n} 6n {-small2/1n} 6.1n 0 100n 0 100.1n {large2/1n} 101n {large2/1n} 101.1n 0 200n 0 200.1n {-large2/1n} 201n {-large2/1n} 201.1n 0)
iqn2 0 s2n dc 0 ac 0 pwl(0 0 5n 0 5.1n {small2/1n} 6n {small2/1n} 6.1n 0 100n 0 100.1n {-large2/1n} 101n {-large2/1n} 101.1n 0 200n 0 200.1n {large2/1n} 201n {large2/1n} 201.1n 0)

.tran 1n 300n

.control
set num_threads=1

* DC gain and output swing. A differential DC current on the summing nodes sets each
* output (about 20 GOhm times the current) and each ota's gain is read at 10 Hz across its
* own pins. The swing on each side is where that gain has fallen to half its value at zero
* output, found by bisecting the target output five times between 0 and 1.5 V.
alter iqp1 acmag=1
alter iqn1 acmag=1
alter iqn1 acphase=180
alter iqp2 acmag=1
alter iqn2 acmag=1
alter iqn2 acphase=180
setplot new
set results = $curplot
let out1 = 0
let out2 = 0
let gain1 = 0
let gain2 = 0
foreach side 0 1 -1
  let pass = 0
  repeat 6
    foreach k 1 2
      if pass = 0
        let middle$k = 1.5
      else
        let middle$k = (low$k + high$k)/2
      end
      let current = -($side)*middle$k/2e10
      let opposite = -current
      alter iqp$k dc=$&current
      alter iqn$k dc=$&opposite
    end
    op
    set point = $curplot
    let {$results}.out1 = v(out1)
    let {$results}.out2 = v(out2)
    ac lin 1 10 10
    let {$results}.gain1 = mag(v(out1)/v(in1))
    let {$results}.gain2 = mag(v(out2)/v(in2))
    destroy $curplot
    destroy $point
    setplot $results
    foreach k 1 2
      if $side = 0
        let centre$k = gain$k
        let centre_out$k = out$k
        let half$k = gain$k/2
      else
        if pass = 0
          let low$k = 0
          let low_out$k = centre_out$k
          let low_gain$k = centre$k
        end
        if pass > 0 & gain$k > half$k
          let low$k = middle$k
          let low_out$k = out$k
          let low_gain$k = gain$k
        else
          let high$k = middle$k
          let high_out$k = out$k
          let high_gain$k = gain$k
        end
      end
    end
    let pass = pass + 1
    if $side = 0
      break
    end
  end
  if $side = 0
    continue
  end
  foreach k 1 2
    * an ota whose gain never halves is held to the farthest output it reached
    if high_gain$k > half$k
      let edge = high_out$k
    else
      let edge = low_out$k + (high_out$k - low_out$k)*(low_gain$k - half$k)/(low_gain$k - high_gain$k)
    end
    if $side > 0
      let upper$k = edge
    else
      let lower$k = edge
    end
  end
end
foreach k 1 2
  let gain = centre$k
  let upper = upper$k
  let lower = lower$k
  let swing = upper
  if -lower < swing
    let swing = -lower
  end
  echo "ota_gain$k = $&gain"
  echo "ota_upper$k = $&upper"
  echo "ota_lower$k = $&lower"
  echo "ota_swing$k = $&swing"
end
alter iqp1 acmag=0
alter iqn1 acmag=0
alter iqp2 acmag=0
alter iqn2 acmag=0
alter iqp1 dc=0
alter iqn1 dc=0
alter iqp2 dc=0
alter iqn2 dc=0

* plots noise1 to noise8, as in the noise bench
noise v(s1p,s1n) vin dec 20 30 7.8125k 1
let direct = onoise_total
set direct1 = $&direct
print all > inband1.txt
noise v(s1p,s1n) vin dec 20 7.8125k 10g 1
let wide = onoise_total
set wide1 = $&wide
noise v(s2p,s2n) vin dec 20 30 7.8125k 1
noise v(s2p,s2n) vin dec 20 7.8125k 10g 1
let wide = onoise_total
set wide2 = $&wide

let cs1 = 0.5p
let cs2 = 0.1p
let cd2 = 50f
let a1 = 0.25
let osr = 128
let fs = 2meg
let kt = boltz*($temp + 273.15)

setplot noise5
let shaped = onoise_spectrum^2*(2*pi*frequency/noise8.fs/noise8.a1)^2
let running = integ(shaped)
let last = running[length(running) - 1]
set direct2 = $&last
setplot noise8

let ktc1 = 2*kt/cs1
let stage1 = $direct1^2 + (ktc1 + $wide1^2)/osr
let share2 = (cs2 + cd2)/cs2
let stage2 = share2^2*$direct2 + (2*kt/cs2 + 2*kt*cd2/cs2^2 + (share2*$wide2)^2)*pi^2/(3*a1^2*osr^3)
let inband_uv = 1e6*sqrt(stage1 + stage2)
let direct1_uv = 1e6*$direct1
echo "inband_uv = $&inband_uv"
echo "direct1_uv = $&direct1_uv"

* step response, with the time constant from the small step, whose error falls from 20% to
* 2% in ln 10 time constants, and the slew rate from 80% to 40% of the way still to go on
* each large step after the kick the other way
save v(y1p) v(y1n) v(y2p) v(y2n)
run
let y1 = v(y1p) - v(y1n)
let y2 = v(y2p) - v(y2n)
foreach k 1 2
  let y = y$k
  meas tran start$k find y at=4n
  meas tran settled$k find y at=95n
  meas tran bottom$k find y at=195n
  meas tran top$k find y at=299n
  let error = abs(y - settled$k)/abs(settled$k - start$k)
  meas tran far$k when error=0.2 fall=last from=6.2n to=95n
  meas tran near$k when error=0.02 fall=last from=6.2n to=95n
  meas tran kickup$k max y from=101.1n to=130n
  meas tran kickdown$k min y from=201.1n to=230n
  let down = (y - bottom$k)/(kickup$k - bottom$k)
  let up = (y - top$k)/(kickdown$k - top$k)
  meas tran down80$k when down=0.8 fall=1 td=101.1n
  meas tran down40$k when down=0.4 fall=1 td=101.1n
  meas tran up80$k when up=0.8 fall=1 td=201.1n
  meas tran up40$k when up=0.4 fall=1 td=201.1n
  let tau = (near$k - far$k)/ln(10)
  let slewdown = 0.4*(kickup$k - bottom$k)/(down40$k - down80$k)
  let slewup = 0.4*(top$k - kickdown$k)/(up40$k - up80$k)
  let slew = slewdown
  if slewup < slewdown
    let slew = slewup
  end
  echo "ota_tau$k = $&tau"
  echo "ota_slew$k = $&slew"
  echo "ota_slew_down$k = $&slewdown"
  echo "ota_slew_up$k = $&slewup"
end
.endc
.end
