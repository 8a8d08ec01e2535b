biesd2 characterisation: comparator offset and decision time
.include @HEADER@
.include @NETLIST@

vddd vddd 0 {vdd}

* clock as clkc in the modulator, rising through half supply at 2 ns and 32 ns
vclk clks 0 pulse(0 {vdd} 1n 2n 2n 13n 30n)
rclk clks clk 50

* preset released while the clock is low, as latchrst is
vrst rsts 0 pwl(0 {vdd} 0.3n {vdd} 0.4n 0)
rrst rsts rst 50

* The differential input about 0.8 V is a level plus an overdrive whose sign is -1 for the
* first decision and +1 for the second. The search holds the overdrive at 0 and decides once.
vlevel level 0 0
voverdrive overdrive 0 0
vsign sign 0 pwl(0 -1 24n -1 25n 1)
binp ps 0 v=0.8+(v(level)+v(overdrive)*v(sign))/2
binn ns 0 v=0.8-(v(level)+v(overdrive)*v(sign))/2
rinp ps inp 1k
rinn ns inn 1k

xcmp vddd 0 clk inp inn rst q qb comparator
cq q 0 20f
cqb qb 0 20f

.control
set num_threads=1

* threshold by fourteen halvings of -50 mV to 50 mV, one decision each, with q still high
* at 10 ns meaning the input was above it
setplot new
set results = $curplot
let low = -0.05
let high = 0.05
let middle = 0
let decided = 0
repeat 14
  let middle = (low + high)/2
  alter vlevel dc=$&middle
  tran 0.05n 10n
  meas tran q_end find v(q) at=10n
  let {$results}.decided = q_end gt v(vddd)[0]/2
  destroy $curplot
  setplot $results
  if decided
    let high = middle
  else
    let low = middle
  end
end

* the model adds its offset to the input, so the offset is minus the threshold
let threshold = (low + high)/2
let offset = -threshold
echo "cmp_offset = $&offset"

* decision time for 1 mV beyond the threshold, q and qb both past half supply, down then up
alter vlevel dc=$&threshold
alter voverdrive dc=1m
tran 0.01n 45n
let half = v(vddd)[0]/2
meas tran downq trig v(clk) val=$&half rise=1 targ v(q) val=$&half fall=1
meas tran downqb trig v(clk) val=$&half rise=1 targ v(qb) val=$&half rise=1
meas tran upq trig v(clk) val=$&half rise=2 targ v(q) val=$&half rise=1 td=20n
meas tran upqb trig v(clk) val=$&half rise=2 targ v(qb) val=$&half fall=1 td=20n
let delay = downq
if downqb gt delay
  let delay = downqb
end
if upq gt delay
  let delay = upq
end
if upqb gt delay
  let delay = upqb
end
echo "cmp_delay = $&delay"
.endc
.end
