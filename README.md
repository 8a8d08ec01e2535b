# biesd2

biesd2 is a second-order, one-bit, fully differential switched-capacitor
delta-sigma modulator for the SKY130 process. It is the housekeeping ADC of a
low-power microcontroller: 76 dB SNDR in a 7.8125 kHz band from a 2 MHz clock
(OSR 128), and ready 2 us after its power-down pin falls. Every block is a
hand-written ngspice netlist on the kit's devices. A real-number SystemVerilog
model and a sinc3 decimator come with it; `doc/datasheet.rst` is the datasheet.

```
           vrefp vrefn                  vrefp vrefn
               |                            |
 vinp ---+-[ sc1 ]--[ ota1 ]--y1--+--[ sc2 ]--[ ota2 ]--y2--[ comparator ]--+-- dout
 vinn ---+  Cs1 0.5p  Ci1 2p      |  Cs2 0.1p  Ci2 0.2p                     |   doutb
            a1 = 1/4              |  Cd2 50f   c2 = 1/2, b2 = 1/4           |
               ^                  |      ^                                  |
               +------- dacp / dacn (phase 2 delayed AND bit) ---------------+
                                       |
 clk, pd --------------------------[ clockgen ]-- ph1 ph2 ph1d ph2d rst cmfbrst latchrst clkc
 pd ------------------------------[ bias ]------- ib1 (10 uA), ib2 (5 uA)
```

The loop is the Boser-Wooley structure with two delaying integrators, both
sampling in phase 1 and integrating in phase 2:

    y1[n+1] = y1[n] + a1 (x[n] - v[n])
    y2[n+1] = y2[n] + c2 y1[n] - b2 v[n]
    v[n]    = sign(y2[n])

Full scale is the differential reference, vrefp - vrefn = 0.9 V.

## Capacitor scaling and noise

The first integrator's sampling capacitor is sized from kT/C at 85 C: about
0.12 pF keeps its in-band noise at 50 uV rms for a -6 dBFS tone, and 0.5 pF is
used for margin. Noise entering at the second integrator reaches the input
divided by the first integrator's in-band gain, so Cs2 is a fifth of Cs1 and
OTA2 runs at about a quarter of OTA1's current.

The Cs1 top plate moves between vrefn and the summing node, so there is no
correlated double sampling: OTA1's summing-node noise inside the band reaches
the input one to one, 1/f noise included. The `noise` bench integrates that
part directly from 30 Hz to 7.8125 kHz and adds the wideband part and the
phase-1 kT/C over the oversampling ratio (an estimate from `.noise`, as ngspice
has no periodic noise analysis). OTA1 is built for it. Its NMOS folding sinks,
whose 1/f noise dominated, sit on 1.47 kOhm poly degeneration resistors, the
PMOS input pair runs at a gm/Id of about 15, and two 0.375 pF MIM capacitors
across the outputs narrow the differential noise bandwidth.

## Results

The figures below come from `.ci/run` in a clean clone at commit d772e0a with
the specification beside it and an empty HOME (`signoff run` on
`signoff/biesd2.toml` and `signoff/integrator1.toml`, five corners: tt; ss and
ff at -40 C and 85 C, 1.62 V and 1.98 V). ota1 and sc1 were simulated from
their extracted layouts (parallel fingers merged, see Layout) and the other
blocks from their schematics; the SNDR rows come from the model with block
parameters characterised at each corner. The worst value over the corners is
given; `doc/characteristics.rst` has every row at every corner, with its
source, generated from the same run.

That run ended `SIGNOFF PASS` for both configurations: 161 pytest tests
passed, the layout was built, every row of the specification and of the
project was met at every corner, and every planted fault was caught. A second
clean-clone run at 099e811, which changed documents alone, printed the same
value for every row and also ended `SIGNOFF PASS` for both. signoff
noted that the held-phase benches `loop1` and `loop2` reached their operating
point at ss_cold only through ngspice's transient fallback, three times each,
as they also do on the circuit of 298fe47 with the same phase margins.

| Row | Limit | Worst | Where | Status | Run |
|---|---|---|---|---|---|
| sndr (model) | at least 76 dB | 80.68 dB | ss_cold | met | CI d772e0a |
| sndr_mismatch, 10 seeds at tt (model) | at least 76 dB | 80.59 dB | tt | met | CI d772e0a |
| sndr_stretch (model) | at least 82 dB | 80.68 dB | ss_cold | missed (stretch) at tt, ss_cold, ff_hot; met at ss_hot, ff_cold | CI d772e0a |
| agreement, model against transistors | at most 2 %FS | 0.78 %FS | ss_cold, ss_hot | met | CI d772e0a |
| function_tt | at most 2 %FS | 0.47 %FS | tt | met | CI d772e0a |
| function | at most 2 %FS | 0.47 %FS | every corner | met | CI d772e0a |
| decision_errors | at most 0 | 0 | every corner and input | met | CI d772e0a |
| wakeup, three phases of pd | at most 2 us | 1.2 us | every corner | met | CI d772e0a |
| wakeup_running_clock, pd just after a falling edge | at most 2 us | 0.94 us | every corner | met | CI d772e0a |
| wakeup_mismatch, 10 seeds at tt | at most 2 us | 1.44 us | tt | met | CI d772e0a |
| wakeup_mismatch_margin, 10 seeds at tt | at most 1.5 us | 1.44 us | tt | met | CI d772e0a |
| wakeup_stretch | at most 1 us | 1.2 us | every corner | missed (stretch) at every corner | CI d772e0a |
| settling, extracted ota1 and sc1 | at most 200 ns | 145.0 ns | ss_cold | met | CI d772e0a |
| settling_low_cm, input CM 0.7 V | at most 200 ns | 146.2 ns | ss_cold | met | CI d772e0a |
| phase_margin, extracted ota1 and sc1 | at least 60 deg | 84.9 deg | ff_hot | met | CI d772e0a |
| phase_margin_hold | at least 60 deg | 82.6 deg | ff_hot | met | CI d772e0a |
| ota2_phase_margin / hold | at least 60 deg | 87.4 / 79.7 deg | ff_hot / ff_cold | met | CI d772e0a |
| cmfb1_margin / cmfb2_margin | at least 45 deg | 75.6 / 69.6 deg | ss_hot / ss_cold | met | CI d772e0a |
| noise_inband, an estimate from .noise | at most 37 uV | 20.1 uV | ff_hot | met | CI d772e0a |
| noise_inband_stretch | at most 24 uV | 20.1 uV | ff_hot | met (stretch) | CI d772e0a |
| noise_share | at most 10 % | 8.9 % | ss_hot | met | CI d772e0a |
| active_current | at most 500 uA | 166 uA | tt | met | CI d772e0a |
| powerdown_current | at most 1 uA | 0.017 uA | ff_hot | met | CI d772e0a |
| startup | at most 2 us | 0 us | every corner | met | CI d772e0a |
| clock_gap / clock_strict_gap | at most 15 / at least 0 ns | 10.84 / 0.83 ns | ss_hot / ff_cold | met | CI d772e0a |
| delayed_phase_min / max | 2 to 5 ns | 2.76 / 4.22 ns | ff_cold / ss_hot | met | CI d772e0a |
| comparator_decision / comparator_preset | at most 20 ns / 1 | 2.36 ns / 1 | ss_cold | met | CI d772e0a |
| decimator_bench, decimator_reset | 0 failures, 0 unknowns | 0, 0 | | met | CI d772e0a |
| flow_violations | 0 | 0 | | met | CI d772e0a |
| flow_setup_slack / flow_hold_slack | at least 0 ns | 130.0 / 0.239 ns | slow / fast | met | CI d772e0a |

In the same run the planted faults were caught: the start-up branch fails
`startup` (20 us at tt), OTA2's cascodes on the wrong bias take the model to
36.3 to 36.8 dB at every corner and fail `sndr`, the dropped comb delay fails
`decimator_bench` (5,287 failures), the chopper whose next state is wired from
its own output fails `chop_suppression_db` (about 0 dB on every sample),
and the unwired Ci1 unit is refused by LVS in `integrator1`.

The wakeup bench wakes the modulator three times: with `pd` falling 2 ns
after the clock's first rising edge, and with the clock running and `pd`
falling 10 ns after and 2 ns before a falling clock edge. The third is the
shortest wait for the end of the CMFB preset (500 ns) and wakes in 0.955 us at
every corner; the first, in which the preset ends at a falling edge 750 ns
after `pd`, sets the figure. In the run above `pd` and the clock's first edge
fell together, and every corner and sample took that same path; the bench now
puts `pd` 2 ns after the edge so that the order cannot change.
`doc/crossed.rst` has the crossed corners from `make crossed` at a75c7f7 (the
circuit of dbd2d10, before the chopper and the present reset sequence): every
row met at the eight crossings.

### Chopped mode

The chopped first integrator (`chop` high) has its own rows, from the same run
(ota1 and sc1 extracted, the clocks bench a schematic):

| Row | Limit | Figure | Run |
|---|---|---|---|
| chop_suppression_db, 10 samples at tt | at least 20 dB | 37.1 to 46.1 dB | CI d772e0a |
| chop_order | at least 0 ns | 0.80 to 1.67 ns over the corners | CI d772e0a |
| chop_lead | at least 0 ns | 0.86 to 2.66 ns over the corners | CI d772e0a |
| chop_settling | at most 0.3 % | 0.029 to 0.095 % over the corners | CI d772e0a |
| wakeup_chopped | at most 2 us | 1.2 us at every corner | CI d772e0a |
| sndr_chopped | at least 76 dB | 81.89 dB (ss_hot) to 82.98 dB (ss_cold) | CI d772e0a |
| sndr_chopped_stretch | at least 82 dB | missed at ss_hot (81.89 dB), met at the other corners | CI d772e0a |
| function_chopped, decision_errors_chopped, agreement_chopped, at 0.05 FS | 2 %FS, 0, 2 %FS | at most 0.47 %FS, 0, at most 0.78 %FS at tt, ss_cold and ff_hot | CI d772e0a |

The in-band noise in chopped mode, an estimate from .noise printed by the
noise bench of the same run, is 13.8 to 17.5 uV over the corners against 17.2
to 20.1 uV unchopped.

### CPU time

Each ngspice run is one thread; signoff runs up to eight at once on 8 cores.
The dc bench prints ngspice's own account of its transistor deck
(`transistor_cpu_s`, the analysis CPU-seconds from `rusage`, with the accepted
and rejected time points and the Newton iterations); it is a measurement of
the machine and gets no row. The three figures against the plan, from two
clean-clone runs (`/usr/bin/time -v .ci/run`) of the same circuit and benches,
at d772e0a and at 099e811, which differs from it in documents alone. Both
printed the same value for every row:

| Figure | Plan | d772e0a | 099e811 | Status |
|---|---|---|---|---|
| 256-cycle dc transistor deck (264 simulated cycles) | at most 300 CPU-s | 417 to 544 CPU-s | 243 to 293 CPU-s | met in the second run only |
| whole `.ci/run` on 8 cores | at most 30 min | 45 min | 29 min | met in the second run only |
| summed CPU of `.ci/run` (user and system) | at most 170 CPU-min | 286 CPU-min | 171 CPU-min | missed |

Each run covers the 18 dc decks (15 unchopped, 3 chopped), every chopped row,
the wakeup bench's third wake (39 us transients against 25 us before) and four
faults on the models configuration. The CPU-seconds of this machine depend on
its load and state, not on the work alone: the two runs above did the same
work, and the ff_hot deck at 0.55 FS took 711 CPU-seconds inside the run at
dbd2d10 (ten simulations on eight cores) and 321 CPU-seconds when run again
alone, with the same 39,831 accepted time points and the same bitstream. At
171 to 286 CPU-minutes the summed CPU would take one and a half to two and a
half hours on two cores, past the 120-minute limit of a change at the upper
end; no run on two cores was made. The three figures stay listed as
`cpu_time` in `signoff/pending`.

Where the time goes, from `rusage all` on the dc deck at tt and 0.05 FS, run
side by side under the same load on the clock generator of 192 transistors
(efe71e0) and on the one of 95 (2a13414): 1,105 against 601 CPU-seconds,
50,996 against 39,436 accepted time points, 18,622 against 13,614 rejected,
332,595 against 230,159 Newton iterations, and no decision against y2 in
either. Device evaluation is about three quarters of the analysis time; the
deck held 380 MOSFETs at 2a13414, of which OTA1 (extracted) had 104, OTA2 73,
the clock generator 95 (165 now, with the chop phase and the present reset
sequence), the bias 31, the comparator 31, sc2 26 and sc1 20.

The time points come from the clock generator. Halving the circuit to the
clock generator alone, with q and qb held, leaves 4,435 accepted and 1,570
rejected points in 12 us (26% rejected), the same share as the whole deck;
about 125 of the 150 accepted points a cycle fall in the 10 ns after the two
clock edges, in three bunches: the falling phase, its delayed phase 3 ns
later, and the rising phase after the non-overlap gap. No node stands out:
making the non-overlap gates' pull-down stacks fast (l = 0.18 instead of 2 um)
took 6% of the accepted and 14% of the rejected points away and broke strict
non-overlap, and a 100 ns step limit in place of 20 ns took 6% of the points
away; neither was kept. Gear takes about half again the time points of the
trapezoidal rule, which at the default charge tolerance let the comparator
resolve against y2, so the deck keeps Gear. `.options bypass=1` took about a
third of the CPU but changed the bitstream in five of the six decks of the ff
corners of the run at dbd2d10 (first difference at decisions 16 to 93, and
135 ones against 134 in one; no decision against y2 in any), so the deck runs
without it.

The tone runs of `make spectrum` are 4,104 cycles each of the same circuit:
at 2a13414 they took 9,395 CPU-seconds at tt and 10,117 at ff_hot (616,505 and
623,559 accepted time points), side by side with the CI run and the other
work of that session.

The transistor tone, from those runs, against the model's spread over 50
noise-off records of the same length at the same corner: 82.0 dB at tt
(model median 84.1 dB, 79.9 to 88.1 dB between 5 and 95%) and 83.6 dB at
ff_hot (85.5 dB, 81.2 to 91.1 dB), every decision with the sign of y2, and HD2
and HD3 below what one record can resolve at both corners. The datasheet's
Transistor tone section gives the table.

## Blocks

| Cell | File | Ports |
|---|---|---|
| bias | analog/bias.spice | vdda vss pd ib1 ib2 |
| ota1 | analog/ota1.spice | vdda vss inp inn outp outn cmc ib pd rst rstb ph1 ph1b ph2 ph2b vrefp vrefn swap swapb |
| ota2 | analog/ota2.spice | vdda vss inp inn outp outn cmc ib pd rst rstb ph1 ph1b ph2 ph2b vrefp vrefn |
| sc1 | analog/sc1.spice | vdda vss vinp vinn vrefp vrefn sump sumn outp outn ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb rst rstb |
| sc2 | analog/sc2.spice | vdda vss y1p y1n vrefp vrefn sump sumn outp outn, then the phases as sc1 |
| comparator | analog/comparator.spice | vddd vss clk inp inn rst q qb |
| clockgen | analog/clockgen.spice | vddd vss clk pd q qb ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb rst rstb cmfbrst cmfbrstb latchrst clkc chop swap swapb |
| modulator | analog/modulator.spice | vdda vddd vss clk pd chop vinp vinn vrefp vrefn dout doutb |

`modulator.spice` only connects the leaf cells. In it each sc cell's `sump`
meets the OTA's `inn` and `sumn` meets `inp`, so y1 = outp - outn rises with
the input.

## Layout

The first integrator is drawn: `layout/ota1.tcl` and `layout/sc1.tcl` are Magic
scripts that draw each device with the kit's generators and place and wire it
explicitly. `make gds` writes `build/gds/ota1.gds` and `build/gds/sc1.gds`;
`make layout` also extracts each with `signoff extract layout/extract.toml`
(capacitance only; it refuses a layout that does not match its schematic) and
merges its parallel transistors with `layout/merge.tcl` into
`build/extracted/CELL_merged.spice`, the netlist that every other bench
simulates (the `extracted` key of both configurations). Magic gives each drawn
finger a transistor of its own, 190 in ota1 where 104 distinct devices of one
to 32 fingers suffice. A merged device carries `m=N mult=N`, as the kit's
xschem symbols write it: m multiplies the device, and the kit divides its
mismatch by mult, so one draw stands for N fingers. The fingers share their
nets, so the merge changes no circuit; it takes a fifth of the CPU of a dc run
(1,018 against 1,275 CPU-seconds for the dc deck at tt, side by side at
2ec176c). The schematics of the drawn cells carry no wire-load estimates.

| Cell | Size | Drawn as |
|---|---|---|
| ota1 | 154.5 x 146.9 um | input pair in two ABBA rows with dummy fingers at both ends; every matched pair, the degeneration resistors and the load capacitors mirrored about one axis; each PMOS row in an n-well ring, each NMOS and resistor row in a substrate ring; the four input chopper switches in their own substrate ring on the axis, under a metal2 plate on vss, and the eight output gates mirrored beside the cascodes; swap and swapb couple to gatep and gaten within 0.0001 fF of each other |
| sc1 | 178.2 x 78.1 um | Cs1 and Ci1 from 0.5 pF MIM units in one array, the integrating units of each side point-symmetric about the centre and the two sampling units mirrored across it, a ring of 18 dummies; metal4 top plates to the summing nodes in a centre channel, metal3 bottom plates to the switches beside the array |

`signoff/integrator1.toml` holds the drawn cells alone (DRC, LVS, extraction
and the settling row), with the other blocks' schematics included in the
settling deck. Its planted fault (`tests/faults/ci1_unit_unwired.patch`) leaves
one integrating unit unwired, which LVS must refuse. `make plots` draws
`doc/layout_ota1.png` and `doc/layout_sc1.png` from the GDS with KLayout
(`doc/plots/layout_png.py`).

![ota1](doc/layout_ota1.png)
![sc1](doc/layout_sc1.png)

## Power-down and wake-up

While `pd` is high every phase is low, the bias and both OTAs are clamped off,
and `rst`, `cmfbrst` and `latchrst` are high. When `pd` falls, the phases start
at the next falling clock edge. `cmfbrst` falls at the third clock edge after
`pd`, 500 to 750 ns later whatever the phase of `pd`, once both OTAs' bias
nodes and replica biases have left their power-down clamps. `rst` falls at the
start of the second phase 1. `latchrst` holds q = 1 through the first decision
after that and falls in the following phase 2.

| Signal | While high |
|---|---|
| rst | summing nodes tied to vrefn, each integrator's outputs shorted P to N |
| cmfbrst | CMFB sense capacitors off the outputs and preset, cmc tied to the replica bias |
| latchrst | SR latch held at q = 1 |

The sequence is held in ten static set/clear stages, each set by the one before
it and a clock level and cleared by `pd` alone, so they stop switching once the
sequence is over and `pd` clears them with the clock stopped. The end of the
CMFB preset waits for two chains of three stages that start on opposite clock
levels, so that one of them always counts three edges. Where the third edge is
a rising one, `cmfbrst` falls shortly before phase 1 begins, so the preset has
ended when the refresh capacitors meet the outputs. Where it is a falling one,
one phase 1 has run under the preset, and the phase 2 that follows recharges
the refresh capacitors before they meet the sense capacitors.

The wake-up time counts from `pd` falling until both bias currents, both tail
currents and both output common modes stay within 1% of their steady values,
read once a cycle, 200 ns after each rising clock edge. While the preset holds,
the output common modes run open loop and drift far from their working level;
once the CMFB takes over they settle within a phase. The wakeup bench's first
wake, with `pd` 2 ns after a rising edge and the modulator powered down since
the start of the run, is the slowest of its three: the preset ends at a falling
edge 750 ns later, and the next reading, 450 ns after that, is the first within
1%, so the bench gives 1.2 us at every corner (CI run at d772e0a). The stretch
row of 1 us is therefore missed at every corner. The bench's wake with `pd`
just before a falling edge, the shortest preset (500 ns), follows 3.75 us of
power-down. After a long power-down at ss_hot that phase can take longer than
the 1.2 us given here, within the specification's 2 us: while `pd` is high,
leakage pulls the integrators' outputs towards ground, and after the shorter
preset y1's common mode can still be more than 1% off at the first reading.
1.2 us is the bench's figure, not the worst case over every phase of `pd`.

Under mismatch the cmc preset, taken from a replica bias, can be some 20 mV off
what the output branches need, and the release moves OTA1's output common mode
as far again. OTA1's CMFB refresh capacitors are three times the sense half
(160 fF), so that each phase 1 leaves a quarter of the error. Over the ten
mismatch samples at tt the wake-up is 1.2 to 1.44 us in the same run, inside
the project row `wakeup_mismatch_margin` (at most 1.5 us).

## Benches

The benches are plain ngspice decks, except `dc`, `model`, `decimator` and
`flow`, which are Tcl command benches. `dc`, `wakeup` and `supply` run the whole
modulator; `dc` counts every decision that goes against the sign of y2 held
before the comparator's clock edge. `loop1`, `loop2`, `cmfb` and `noise` hold
one phase of the whole modulator after its reset sequence and share
`benches/held.inc`, which holds the clock generator's state, pulls the
comparator's decision high and gives the charge-only nodes their bench-only DC
paths; each probe is written once and run for both phases.

The dc deck integrates with Gear at the default tolerances. With the
trapezoidal rule a sub-nanosecond step across the comparator's clock edge could
land the regenerating latch on the wrong side (see `doc/failures.rst`).

## Model

`model/biesd2.sv` is a real-number SystemVerilog model of the modulator for the
chip's simulations, with the modulator's ports (real-valued inputs and
references). Each phase 2 moves both integrators toward their ideal charge
transfer with the finite-gain pole and gain errors, slews, then settles with
one pole for 230 ns, and clips at the output swing. The input carries a white
sampled noise and an in-band 1/f noise (octave-spaced first-order processes
from a seeded generator), the comparator has an offset and a decision time, and
the OTAs' speed follows the bias current, which reaches 1% of its final value at
the wake-up time. The reset sequence is counted in clock edges as in the clock
generator, and the latch holds q = 1 through the first counted decision.
With `chop` high the 1/f part that reaches the input alternates in sign every
cycle, as the chopper moves it to fs/2, and only CHOP_SUPPRESSION of it, with
the residual offset CHOP_RESIDUAL, stays in the band.

| Parameter | Meaning |
|---|---|
| OTA1_GAIN, OTA2_GAIN | DC gain (V/V) |
| OTA1_TAU, OTA2_TAU | linear settling time constant in phase 2 (s) |
| OTA1_SLEW, OTA2_SLEW | differential output slew rate (V/s) |
| OTA1_SWING, OTA2_SWING | differential output limit (V) |
| NOISE_WHITE, NOISE_FLICKER | input-referred in-band noise, white and 1/f parts (V rms) |
| CMP_OFFSET, CMP_DELAY | comparator offset (V) and decision time (s) |
| WAKE | bias and output common modes within 1% after pd falls (s) |
| CHOP_SUPPRESSION | share of OTA1's 1/f part left in the band in chopped mode, from the chop bench with 1 uA applied at a folding node |
| CHOP_RESIDUAL | input-referred offset left in chopped mode, from the same run (V) |
| SEED | noise generator's seed |

The `model` bench characterises the blocks at the run's corner and mismatch
sample (`benches/blocks.tcl`: both integrators held in phase 2 for gain, swing,
noise, time constant and slew, the comparator alone, and a short wake-up of the
bias and both integrators), writes the parameters as `defparam` lines, runs
65,536 counted cycles of a -6 dBFS tone at 2.411 kHz in Icarus
(`model/tone_tb.sv`) and prints the SNDR from `measure/spectrum.py`
(Blackman-Harris window, DC bins left out, band edge 7.8125 kHz), with HD2 and
HD3 beside it. The `dc`
bench runs the transistor deck, characterises the blocks the same way and runs
the model on the same input and window, and prints `model_gap_pct`. The
`tone_model` bench of `make spectrum` runs the model with its noise off over 50
records of the transistor tone's length (4,096 cycles, the tone at bin 5) that
differ only in the tone's start, k/50 of a clock period, and prints the median
SNDR with its 5% and 95% points, and the floors of HD2 and HD3: the level that
95% of the records stay under in each harmonic's bins, below which one record
of this length cannot read a harmonic.

## Decimator

`rtl/decimator.sv` is a sinc3 decimator at OSR 128 with a 22-bit output word
(the 0/1 bitstream times 128^3), clocked by the modulator clock. It takes the bit
on the falling clock edge, counts from `pd` falling as the clock generator does,
and raises `ready` and `first` with the first word whose whole 382-bit window
follows the release of `rst`, 381.5 cycles after it. `pd` clears every register
without a clock.

| Port | Direction | Width | Meaning |
|---|---|---|---|
| clk | input | 1 | modulator clock |
| pd | input | 1 | power-down, active high |
| bitstream | input | 1 | the modulator's dout |
| word | output | 22 | sinc3 output, 2^21 at all ones |
| strobe | output | 1 | one cycle high with each word, one in 128 cycles |
| ready | output | 1 | high from the first whole-window word until pd |
| first | output | 1 | high only while the first whole-window word is on `word` |

`tb/decimator_tb.sv` runs the model into the decimator (DC at -0.45, 0.05 and
0.55 of full scale, a sine, and a wake-up after `pd` with the clock stopped) and
compares every word with the sinc3 weights applied to the recorded bits.
`tb/reset_tb.sv` is the Icarus reset test. `flow/flow.tcl` takes the decimator
through the kit's stock OpenROAD flow on sky130hd, with the slow and fast
corners and a 5% derate, and prints the routing violations and the worst
slacks.

## Use

`signoff` is a tool the project needs, installed on the build machine: it
runs the benches at every corner and holds each figure to its limit. Only a
last line of `SIGNOFF PASS` is signed off. Items not yet met are listed, with
their reasons, in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | runs the whole modulator at typical (the `dc` bench) and prints its figures |
| `make gds` | builds the drawn cells' GDS in `build/gds/` |
| `make layout` | the GDS and the merged extracted netlists in `build/extracted/` |
| `make check` | the unit tests, the layout, then `signoff run` on each configuration in `signoff/` |
| `make crossed` | each block's shortest bench at the crossed corners, outside CI, into `doc/crossed.rst` |
| `make offsets` | OTA1's offset in both modes over the ten mismatch samples at tt, from the whole circuit at 0 of full scale, outside CI, into `doc/offsets.rst` |
| `make spectrum` | 4,096 cycles of a -6 dBFS tone on transistors at tt and ff_hot beside the model's spread over 50 records, outside CI (hours) |
| `make plots` | the layout pictures and the datasheet's curves in `doc/` |
| `make characteristics` | `doc/characteristics.rst` from the last `make check` |
| `signoff sim signoff/biesd2.toml BENCH --corner tt` | one bench at one corner |

The make targets install pytest from PyPI when it is missing, and `make plots`
matplotlib. CI runs
`.ci/run`, which installs what it uses and calls `make check`.

## Files

| Folder | Contents |
|---|---|
| analog/ | one subcircuit a block, and modulator.spice |
| layout/ | Magic scripts of the drawn cells, the extraction configuration and the transistor merge |
| benches/ | ngspice decks, one a figure group, the held-phase include, the command benches, and the characterisation decks in benches/char/ |
| model/ | the real-number model and its tone testbench |
| rtl/, tb/, flow/ | the decimator, its benches and its flow script |
| measure/ | the wake-up, settling, start-up, DC-mean, decision, noise, chopper, spectrum and tone-bit measurements (Python) |
| tests/ | unit tests of measure/ and of layout/merge.tcl, planted faults in tests/faults/, test inputs in tests/cases/ |
| signoff/ | the configurations, the locked limits and the pending list |
| crossed/, spectrum/, offsets/ | the configurations of the runs outside CI, and their table scripts |
| doc/ | datasheet, design review, design failures, crossed corners, offsets, pictures and their scripts |
