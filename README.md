# biesd2

biesd2 is a second-order, one-bit, fully differential switched-capacitor
delta-sigma modulator for the SKY130 process. It is the housekeeping ADC of a
low-power microcontroller: 76 dB SNDR in a 7.8125 kHz band from a 2 MHz clock
(OSR 128), and ready 2 us after its power-down pin falls. Every block is a
hand-written ngspice netlist on the kit's devices.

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

All figures below are on the schematic (transistors), from one whole run,
`signoff run signoff/biesd2.toml` as `.ci/run` calls it through `make check`,
in a clean clone at commit 3524ba3, at the five corners of the configuration (tt; ss and ff at -40 C and 85 C, 1.62 V and 1.98 V). The
worst value over the corners is given with its corner. Rows not yet built are
in `signoff/pending`.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| function_tt: bitstream mean against the DC input, 256 cycles | at most 2 %FS | 0.47 %FS | tt, -0.45 FS | met |
| function: the same at every corner | at most 2 %FS | 1.25 %FS | ff_hot, -0.45 FS | met |
| wakeup: bias currents, tail currents and output CMs within 1% | at most 2 us | 0.94 us | every corner | met |
| wakeup_stretch | at most 1 us | 0.94 us | every corner | met (stretch) |
| wakeup_mismatch, 10 seeds at tt | at most 2 us | 0.94 us | every seed | met |
| settling, first-integrator step to 0.1% | at most 200 ns | 66.5 ns | ss_cold | met on the schematic; the extracted layout is pending |
| phase_margin, OTA1, phase 2 | at least 60 deg | 86.7 deg | ff_cold | met on the schematic; the extracted layout is pending |
| ota2_phase_margin, phase 2 | at least 60 deg | 87.4 deg | ff_hot | met |
| active_current | at most 500 uA | 164 uA | tt | met |
| powerdown_current, clock stopped | at most 1 uA | 0.017 uA | ff_hot | met |
| startup, after a 10 us supply ramp | at most 2 us | 0 us | every corner | met |
| sndr, sndr_mismatch, sndr_stretch, agreement | | | | pending: the model is not built |
| decimator and flow rows | | | | pending: the decimator is not built |
| noise_share, stage 2 in-band share, an estimate from .noise | at most 10 % | 1.35 % | tt | met |
| phase_margin_hold, OTA1, phase 1 | at least 60 deg | 75.2 deg | ff_cold | met |
| ota2_phase_margin_hold, phase 1 | at least 60 deg | 79.4 deg | ff_cold | met |
| cmfb1_margin, OTA1 common-mode loop | at least 45 deg | 72.3 deg | ff_cold | met |
| cmfb2_margin, OTA2 common-mode loop | at least 45 deg | 68.8 deg | ss_cold | met |
| settling_low_cm, input CM 0.7 V | at most 200 ns | 69.5 ns | ss_cold | met |
| wakeup_running_clock, pd just after a counted edge | at most 2 us | 0.94 us | every corner | met |
| clock_gap, 50% non-overlap | at most 15 ns | 6.30 ns | ss_hot | met |
| clock_strict_gap, every switch signal | at least 0 ns | 0.54 ns | ff_cold | met |
| delayed_phase_min / delayed_phase_max | 2 to 5 ns | 2.80 / 4.21 ns | ff_cold / ss_hot | met |
| comparator_decision, 1 mV | at most 20 ns | 2.28 ns | ss_cold | met |
| comparator_preset | 1 | 1 | every corner | met |

The same run printed, as diagnostics: the end-state-corrected DC mean within
0.074% of the input at every corner and input, y1 within 0.6 mV of zero at the
window's start, two clock cycles from `pd` to the first counted cycle, and an
in-band noise estimate of 38 uV rms at tt (`noise` bench), of which the
first integrator's summing-node noise is most. That estimate is above the
plan's 28 uV budget, which the SNDR rows will have to carry once the model
exists.

The planted start-up fault (`tests/faults/startup_branch.patch`) fails the
startup row in the same run, as it must.

### CPU time

Each ngspice run is one thread; signoff runs the corners side by side. The
times below are the wall time of each run in the whole run above, on 8 cores
with up to eight runs at once, summed over the runs of each bench.

| Bench | Runs | Minutes in all | Longest run |
|---|---|---|---|
| dc | 15 | 95.2 | 17.2 (ff_cold) |
| wakeup | 15 | 21.7 | 4.4 (ff_cold) |
| settling | 6 | 3.9 | 0.8 |
| clocks | 5 | 2.9 | 0.6 |
| comparator | 5 | 2.3 | 0.5 |
| cmfb | 5 | 1.8 | 0.5 |
| supply | 2 | 1.6 | 0.9 |
| loop1, loop2 | 10 | 2.1 | 0.3 |
| noise | 5 | 0.5 | 0.1 |
| startup | 5 | 0.4 | 0.1 |
| in all | | 132 | |

The signoff part of the run took 23 minutes. A 256-cycle dc run at ss_cold
took 3.7 to 4.4 minutes there, and 4.8 CPU-minutes when timed alone
(`/usr/bin/time` on `signoff sim`, a 40 us record scaled to 132 us), within
the plan's 5 CPU-minutes. ff_cold misses it: each dc run there takes about
17 minutes, because the clock generator needs about 17 Newton iterations per
time point at ff_cold against 5 at tt. Swapping the delay resistor, the MOS
capacitors and the logic PMOS length each left that count unchanged; the
cause is still open.

## Blocks

| Cell | File | Ports |
|---|---|---|
| bias | analog/bias.spice | vdda vss pd ib1 ib2 |
| ota1, ota2 | analog/ota1.spice, analog/ota2.spice | vdda vss inp inn outp outn cmc ib pd rst rstb ph1 ph1b ph2 ph2b vrefp vrefn |
| sc1 | analog/sc1.spice | vdda vss vinp vinn vrefp vrefn sump sumn outp outn ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb rst rstb |
| sc2 | analog/sc2.spice | vdda vss y1p y1n vrefp vrefn sump sumn outp outn, then the phases as sc1 |
| comparator | analog/comparator.spice | vddd vss clk inp inn rst q qb |
| clockgen | analog/clockgen.spice | vddd vss clk pd q qb ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb rst rstb cmfbrst cmfbrstb latchrst clkc |
| modulator | analog/modulator.spice | vdda vddd vss clk pd vinp vinn vrefp vrefn dout doutb |

`modulator.spice` only connects the leaf cells. In it each sc cell's `sump`
meets the OTA's `inn` and `sumn` meets `inp`, so y1 = outp - outn rises with
the input.

## Layout

The first integrator is drawn: `layout/ota1.tcl` and `layout/sc1.tcl` are Magic
scripts that draw each device with the kit's generators and place and wire it
explicitly. `make layout` writes `build/gds/ota1.gds` and `build/gds/sc1.gds`.
Every other bench simulates the extracted netlists of these two cells, and
their schematics carry no wire-load estimates.

| Cell | Size | Drawn as |
|---|---|---|
| ota1 | 137.2 x 127.7 um | input pair in two ABBA rows with dummy fingers at both ends; every matched pair, the degeneration resistors and the load capacitors mirrored about one axis; each PMOS row in an n-well ring, each NMOS and resistor row in a substrate ring |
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
and `rst`, `cmfbrst` and `latchrst` are high. When `pd` falls, the clock
generator synchronises on the next falling clock edge. `cmfbrst` falls at the
following rising edge, and `rst` one cycle later, at the start of a phase 1.
`latchrst` holds q = 1 through the first decision after that and falls in the
following phase 2; a static latch then holds it low until `pd` rises again.

| Signal | While high |
|---|---|
| rst | summing nodes tied to vrefn, each integrator's outputs shorted P to N |
| cmfbrst | CMFB sense capacitors off the outputs and preset, cmc tied to the replica bias |
| latchrst | SR latch held at q = 1 |

## Benches

The benches are plain ngspice decks. `dc`, `wakeup` and `supply` run the whole
modulator; `dc` counts every decision that goes against the sign of y2 held
before the comparator's clock edge. `loop1`, `loop2`, `cmfb` and `noise` hold
one phase of the whole modulator after its reset sequence and share
`benches/held.inc`, which holds the clock generator's state, pulls the
comparator's decision high and gives the charge-only nodes their bench-only DC
paths; each probe is written once and run for both phases.

## Use

`signoff` is a tool the project needs, installed on the build machine: it
runs the benches at every corner and holds each figure to its limit. Only a
last line of `SIGNOFF PASS` is signed off. Items not yet met are listed, with
their reasons, in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | runs the whole modulator at typical (the `dc` bench) and prints its figures |
| `make layout` | builds the drawn cells' GDS in `build/gds/` |
| `make check` | the unit tests, the layout, then `signoff run` on each configuration in `signoff/` |
| `make crossed` | each block's shortest bench at the crossed corners, outside CI, into `doc/crossed.rst` |
| `make plots` | the layout pictures in `doc/` |
| `signoff sim signoff/biesd2.toml BENCH --corner tt` | one bench at one corner |

The make targets install pytest from PyPI when it is missing. CI runs
`.ci/run`, which installs what it uses and calls `make check`.

## Files

| Folder | Contents |
|---|---|
| analog/ | one subcircuit a block, and modulator.spice |
| layout/ | Magic scripts of the drawn cells |
| benches/ | ngspice decks, one a figure group, and the held-phase include |
| measure/ | the wake-up, settling, start-up, DC-mean, decision and noise measurements (Python) |
| tests/ | unit tests of measure/, planted faults in tests/faults/, test inputs in tests/cases/ |
| signoff/ | the configurations, the locked limits and the pending list |
| crossed/ | the crossed-corner configuration and its table script |
| doc/ | design review, design failures, crossed corners, layout pictures |
