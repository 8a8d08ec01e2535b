biesd2 in-band noise referred to the input, an estimate from .noise
.param clkhigh=0
.include $ROOT/benches/held.inc

* ngspice has no periodic noise analysis, so this is an estimate, with both integrators held
* in phase 2. The Cs1 top plate moves between vrefn and the summing node, with no correlated
* double sampling, so the summing-node noise inside the band reaches the input one to one and
* is integrated directly; the rest folds into the band and divides by the oversampling ratio,
* together with the phase-1 kT/C of Cs1. The second integrator counts the same way, referred
* to the input through the first integrator's gain: its in-band spectrum weighted by
* (2 pi f/fs)^2/a1^2, and the pi^2/(3 a1^2 osr^3) weighting for what folds.

* The chopped mode's in-band noise, inband_chopped_uv, is an estimate from .noise as well, put
* together by measure.noise from totals.txt, inband1.txt and fs2.txt. Chopping at fs/2 takes
* OTA1's in-band 1/f noise out of the band and brings in OTA1's 1/f noise from the band of the
* same width below fs/2, so that band is run too. The chopper switches conduct, straight, in
* the held phase, and both totals already count their thermal noise.

.control
* plots noise1 to noise8: the spectrum, then the totals, of each run in turn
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

* design values: capacitors, a1, oversampling ratio, clock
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
let stage2_share_pct = 100*stage2/stage1
let inband_uv = 1e6*sqrt(stage1 + stage2)
let direct1_uv = 1e6*$direct1
let sampled1_uv = 1e6*sqrt((ktc1 + $wide1^2)/osr)
let wide1_uv = 1e6*$wide1
let wide2_uv = 1e6*$wide2
echo "inband_uv = $&inband_uv"
echo "stage2_share_pct = $&stage2_share_pct"
echo "direct1_uv = $&direct1_uv"
echo "sampled1_uv = $&sampled1_uv"
echo "wide1_uv = $&wide1_uv"
echo "wide2_uv = $&wide2_uv"
print stage1 stage2 direct1_uv > totals.txt

* band below fs/2 that chopping folds into the signal band
noise v(s1p,s1n) vin lin 11 992.1875k 1meg 1
print all > fs2.txt
.endc
.end
