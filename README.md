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

## Capacitor scaling

The first integrator's sampling capacitor is sized from kT/C at 85 C: about
0.12 pF keeps its in-band noise at 50 uV rms for a -6 dBFS tone, and 0.5 pF is
used for margin. Noise entering at the second integrator reaches the input
divided by the first integrator's in-band gain, so Cs2 is a fifth of Cs1 and
OTA2 runs at about a quarter of OTA1's current. The `noise` bench estimates the
second stage's share of the in-band noise from `.noise`.

## Results

RESULTS_TABLE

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

## Power-down and wake-up

While `pd` is high every phase is low, the bias and both OTAs are clamped off,
and `rst`, `cmfbrst` and `latchrst` are high. When `pd` falls, the clock
generator synchronises on the next falling clock edge. `cmfbrst` falls at the
following rising edge, and `rst` one cycle later, at the start of a phase 1.
`latchrst` holds q = 1 through the first decision after that.

| Signal | While high |
|---|---|
| rst | summing nodes tied to vrefn, each integrator's outputs shorted P to N |
| cmfbrst | CMFB sense capacitors off the outputs and preset, cmc tied to the replica bias |
| latchrst | SR latch held at q = 1 |

## Use

`signoff` is a tool the project needs, installed on the build machine: it
runs the benches at every corner and holds each figure to its limit. Only a
last line of `SIGNOFF PASS` is signed off. Items not yet met are listed, with
their reasons, in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | runs the whole modulator at typical (the `dc` bench) and prints its figures |
| `make check` | the unit tests, then `signoff run` on each configuration in `signoff/` |
| `signoff sim signoff/biesd2.toml BENCH --corner tt` | one bench at one corner |

Both make targets install pytest from PyPI when it is missing. CI runs
`.ci/run`, which installs what it uses and calls `make check`.

## Files

| Folder | Contents |
|---|---|
| analog/ | one subcircuit a block, and modulator.spice |
| benches/ | ngspice decks, one a figure group |
| measure/ | the wake-up, settling, start-up and DC-mean measurements (Python) |
| tests/ | unit tests of measure/, planted faults in tests/faults/, test inputs in tests/cases/ |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review, design failures |
