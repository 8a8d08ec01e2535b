biesd2 datasheet
================

biesd2 is a second-order, one-bit, fully differential switched-capacitor
delta-sigma modulator for the SKY130 process, with a sinc3 decimator. It is the
housekeeping ADC of a low-power microcontroller: a 7.8125 kHz band from a
2 MHz clock (OSR 128), 76 dB SNDR for a -6 dBFS sine, and ready to convert 2 us
after its power-down pin falls. There is no trim, and every figure is
untrimmed.

The modulator is the Boser-Wooley loop with two delaying integrators, both
sampling in phase 1 and integrating in phase 2::

    y1[n+1] = y1[n] + a1 (x[n] - v[n])          a1 = Cs1/Ci1 = 1/4
    y2[n+1] = y2[n] + c2 y1[n] - b2 v[n]        c2 = 1/2, b2 = 1/4
    v[n]    = sign(y2[n])

Full scale is the differential reference, vrefp - vrefn = 0.9 V, and 0 dBFS is
a sine of 0.9 V differential peak.

Block diagram
-------------

::

               vrefp vrefn                  vrefp vrefn
                   |                            |
     vinp ---+-[ sc1 ]--[ ota1 ]--y1--+--[ sc2 ]--[ ota2 ]--y2--[ comparator ]--+-- dout --[ decimator ]-- word
     vinn ---+  Cs1 0.5p  Ci1 2p      |  Cs2 0.1p  Ci2 0.2p                     |   doutb
                                      |  Cd2 50f                                |
                   ^                  |      ^                                  |
                   +------- dacp / dacn (phase 2 delayed AND bit) ---------------+
                                           |
     clk, pd -----------------------[ clockgen ]-- ph1 ph2 ph1d ph2d rst cmfbrst latchrst clkc
     pd ---------------------------[ bias ]------- ib1 (10 uA), ib2 (5 uA)

Pins
----

Modulator (``modulator``, analog):

========= ========= ==================================================================
Pin       Direction Function
========= ========= ==================================================================
vdda      supply    bias, OTAs and switch wells
vddd      supply    clock generator and comparator
vss       supply    ground
clk       input     2 MHz clock, 50% duty; phase 1 while high
pd        input     power-down, active high
chop      input     chopped first integrator while high; change it only in power-down
vinp vinn input     differential input, common mode 0.8 V
vrefp     input     1.25 V reference
vrefn     input     0.35 V reference
dout      output    bit, 1 for a positive decision, valid from a few ns after a rising
                    clk edge to the next one
doutb     output    complement of dout
========= ========= ==================================================================

Decimator (``decimator``, synthesisable logic):

========= ========= ====== ==========================================================
Pin       Direction Width  Function
========= ========= ====== ==========================================================
clk       input     1      the modulator clock
pd        input     1      power-down, active high; clears every register without a clock
bitstream input     1      the modulator's dout
word      output    22     sinc3 output, the 0/1 bitstream times 128^3 (2^21 at all ones)
strobe    output    1      high for one cycle with each new word, one in 128 cycles
ready     output    1      rises with the first word whose whole window follows the reset
first     output    1      high only while that first whole-window word is on ``word``
========= ========= ====== ==========================================================

Operating conditions
--------------------

=========================== ============================== ===========================
Quantity                    Range                          Note
=========================== ============================== ===========================
vdda, vddd                  1.62 to 1.98 V                 both at the same supply
temperature                 -40 to 85 C
clk                         2 MHz, 50% duty                2 ns edges in the benches
vrefp, vrefn                1.25 V, 0.35 V                 50 Ohm source in the benches
input common mode           0.8 V within 0.1 V
input source impedance      1 kOhm a side                  as in the benches
full scale                  0.9 V differential peak        vrefp - vrefn
=========================== ============================== ===========================

Process corners: tt at 1.8 V and 27 C; ss at 1.62 V and ff at 1.98 V, each at
-40 C and 85 C, with the passives at their matching extreme (ss with high
resistance and capacitance, ff with low).

Electrical characteristics
--------------------------

The specification's rows, with where each figure comes from:

=============================== =============== ==================================================
Characteristic                  Limit           Source
=============================== =============== ==================================================
SNDR, -6 dBFS, 7.8125 kHz band  at least 76 dB  model, block parameters from the corner
SNDR under mismatch, 10 seeds   at least 76 dB  model, at tt
wake-up from power-down         at most 2 us    extracted ota1 and sc1, other blocks schematic
first-integrator settling, 0.1% at most 200 ns  extracted ota1 and sc1
OTA1 phase margin               at least 60 deg extracted ota1 and sc1
active supply current           at most 500 uA  extracted ota1 and sc1, other blocks schematic, tt
power-down current              at most 1 uA    extracted ota1 and sc1, other blocks schematic,
                                                ff_hot, clock stopped
model against transistors       at most 2 %FS   256-cycle mean at three DC inputs
=============================== =============== ==================================================

Main figures from the clean-clone CI run at commit d772e0a (``.ci/run``, that is
``signoff run signoff/biesd2.toml``), worst over each corner's inputs. Rows
marked extracted come from the extracted ota1 and sc1 with the other blocks'
schematics. The wake-up row is the ``wakeup`` bench's figure (see Power-down
and wake-up):

=============================== ======== ======== ======== ======== ======== ===========
Characteristic                  tt       ss_cold  ss_hot   ff_cold  ff_hot   From
=============================== ======== ======== ======== ======== ======== ===========
SNDR, -6 dBFS (dB)              81.4     80.7     82.5     82.3     81.6     model
wake-up (us)                    1.2      1.2      1.2      1.2      1.2      extracted
settling to 0.1% (ns)           105.3    145.0    131.2    85.1     78.7     extracted
OTA1 phase margin (deg)         85.6     86.4     86.4     84.9     84.9     extracted
DC transfer error (%FS)         0.47     0.47     0.47     0.47     0.47     extracted
model against transistors (%FS) 0.00     0.78     0.78     0.00     0.00     both
in-band noise, estimate (uV)    18.7     17.2     19.9     17.2     20.1     extracted
=============================== ======== ======== ======== ======== ======== ===========

At tt the active supply current is 166 uA, and with the clock stopped and
``pd`` high the analog blocks draw 0.017 uA at ff_hot. Over ten mismatch
samples at tt the model gives 80.6 to 82.2 dB and the wake-up 1.2 to 1.44 us.
No decision of the comparator went against the sign of its input (|y2| above
10 mV) in any dc run. The table after the next paragraph holds every row of
the sign-off configuration at every corner from the same run, with its source.

The characterised block parameters at tt, from the model bench of the same
run: OTA1 65.8 dB gain, 11.6 ns settling time constant, 13.9 V/us slew and
0.79 V differential swing; OTA2 66.7 dB, 6.2 ns, 45.4 V/us and 0.79 V;
input-referred in-band noise 15.8 uV white and 10.0 uV 1/f; comparator offset
0.003 mV without mismatch (-5.2 to 2.2 mV over the ten samples) and 1.41 ns
decision time; wake-up 1.2 us. That run's model gives 81.4 dB.

.. include:: characteristics.rst

Power-down and wake-up
----------------------

While ``pd`` is high every phase is low, the bias and both OTAs are clamped
off, and ``rst``, ``cmfbrst`` and ``latchrst`` are high. The clock may be
stopped. When ``pd`` falls the phases start at the next falling clock edge.
``cmfbrst`` falls at the third clock edge after ``pd``, 500 to 750 ns later
whatever the phase of ``pd``, once both OTAs' bias nodes and replica biases
have left their power-down clamps, and ``rst`` falls at the start of the second
phase 1. The comparator's latch holds q = 1 through the first decision after
that, so the first counted bit is always 1, as in the model. The sequence is
held in static stages that stop switching once set and that ``pd`` clears
without a clock.

During ``rst`` the summing nodes are tied to vrefn and each integrator's outputs
are shorted, so the integrating capacitors carry their working common-mode
charge; the CMFB capacitors sit on their steady references and cmc on a
replica bias. The wake-up time is counted from ``pd`` falling until both bias
currents, both tail currents and both output common modes stay within 1% of
their steady values, read once a cycle, 200 ns after each rising clock edge.
While the preset holds, the output common modes run open loop and drift far
from their working level; once the CMFB takes over they settle within a phase.
The ``wakeup`` bench's first wake, with ``pd`` 2 ns after a rising clock edge
and the modulator powered down since the start of the run, is the slowest of
its three: the preset ends at a falling edge 750 ns later and the next reading
comes 450 ns after that, 1.2 us at every corner (CI run at d772e0a). Its wake
with ``pd`` 2 ns before a falling edge, the shortest preset (500 ns), follows
3.75 us of power-down and takes 0.955 us. After a long power-down at ss_hot
that phase can take longer than the 1.2 us given here, within the
specification's 2 us: while ``pd`` is high, leakage pulls the integrators'
outputs towards ground, and after the shorter preset y1's common mode can still
be more than 1% off at the first reading. 1.2 us is the bench's figure, not
the worst case over every phase of ``pd``.

Under mismatch the replica's cmc can be some 20 mV off what the output branches
need, and the release moves OTA1's output common mode as far again; OTA1's
CMFB refresh capacitors are three times the sense half, so each phase 1 leaves
a quarter of that error. Over ten mismatch samples at tt the wake-up is 1.2 to
1.44 us in the same run.

.. image:: wakeup_tt.png

The curve is the first wake-up of the ``wakeup`` bench at tt from the same run,
the slowest of its three: the clock starts with ``pd``'s fall, and the preset
ends at a falling edge 750 ns later. ``ib1`` is on the right-hand scale.

Decimator
---------

The decimator is a sinc3 filter at OSR 128: three wrapping 22-bit integrators
at the bit rate and three combs at the word rate. Every register takes the bit
on the falling clock edge, half a cycle from the comparator's decision, and
changes on that edge, so a consumer reads ``word`` and the flags on the rising
edge. It counts from ``pd`` falling exactly as the clock generator does
(two cycles, ``RESET_CYCLES = 2``). Words close on counted cycles 125 + 128n.
The third word is the first whose 382-bit window lies wholly after the release
of ``rst``: it raises ``ready`` and ``first``, 381.5 cycles (190.75 us) after
that release and 191.75 us after the first falling edge that follows ``pd``.
The two earlier words are partial and are marked by ``strobe`` alone. The
filter's group delay is 190.5 cycles.

The decimator's bench compares every word with the sinc3 weights applied to
the recorded bits, over DC inputs, a sine and wake-ups with the clock running
and stopped; ``signoff sim signoff/biesd2.toml decimator flow --corner tt`` at
04c5cfa printed no failures and no unknown output after reset. Through the
kit's stock OpenROAD flow on sky130hd at 2 MHz, with the slow (ss, 100 C,
1.60 V) and fast (ff, -40 C, 1.95 V) libraries and a 5% derate, the routed
block had no violation, 130.0 ns of setup slack and 0.239 ns of hold slack.

Layout
------

The first integrator (ota1 and sc1) is drawn from the kit's device generators
by two Magic scripts (``layout/ota1.tcl``, ``layout/sc1.tcl``), and every bench
simulates the extraction of these two cells (capacitance only). From 2ec176c on
the parallel fingers of each extracted transistor are merged into one device
written ``m=N mult=N``: the same circuit, with the mismatch of N fingers drawn
once. The other blocks are schematics.

========= ================ ===================================================================
Cell      Size             Drawn as
========= ================ ===================================================================
ota1      154.5 x 146.9 um input pair in two ABBA rows with dummies at both ends; matched pairs
                           mirrored about one axis; guard rings on every row; the input
                           chopper in its own ring on the axis, the output gates mirrored
                           beside the cascodes
sc1       178.2 x 78.1 um  Cs1 and Ci1 from 0.5 pF MIM units in one common-centroid array with
                           a ring of dummies; top plates to the summing nodes, bottom plates
                           toward the switches
========= ================ ===================================================================

.. image:: layout_ota1.png
.. image:: layout_sc1.png

Curves
------

.. image:: spectrum_model_tt.png

Output spectrum of the model at tt, 65,536 counted cycles of a -6 dBFS tone at
2.411 kHz (Blackman-Harris window), from the model bench of the CI run at
d772e0a (81.4 dB).

.. image:: settling_ss_cold.png

Largest step of the first integrator, extracted, at ss_cold, from the
``integrator1`` configuration of the CI run at d772e0a (145.0 ns to 0.1%).

Transistor tone
---------------

``make spectrum`` runs a -6 dBFS sine at 2441.4 Hz, bin 5 of 4,096 counted
cycles, through the whole modulator on transistors at tt and at ff_hot, with
ota1 and sc1 from their extracted layouts and the other blocks from their
schematics. ngspice's devices are silent in transient, so the figure carries
no device noise. A record of this length holds only seven noise bins, and two
bitstreams from nearly the same start part within a few cycles, so one record
against one record measures chance. The transistor figure is therefore set
beside the model's spread at the same corner: the model with its noise off,
characterised at that corner, over 50 records of the same length that differ
only in the tone's start (k/50 of a clock period). A harmonic is given where it
stands above the floor that 95% of those records stay under in its bins, and
as below the floor otherwise, because one record cannot read it there.

Both runs are ``make spectrum`` at 2a13414 (the circuit of the CI run at
dbd2d10), the tone decks and the model records side by side:

===================================== ================ ================
                                      tt               ff_hot
===================================== ================ ================
transistor SNDR, no device noise (dB) 82.0             83.6
decisions against y2 (|y2| > 10 mV)   0 of 4096        0 of 4096
transistor HD2 (dBc)                  below the floor  below the floor
transistor HD3 (dBc)                  below the floor  below the floor
model SNDR, median of 50 (dB)         84.1             85.5
model SNDR, 5 to 95% (dB)             79.9 to 88.1     81.2 to 91.1
HD2 / HD3 floor (dBc)                 -85.8 / -80.3    -87.1 / -81.8
transistor run (CPU-s)                9,395            10,117
===================================== ================ ================

At both corners the transistor SNDR lies inside the model's 5 to 95% range,
every decision went with the sign of y2, and neither harmonic stands above
what the record can resolve (tt: HD2 -89.7 dBc and HD3 -82.5 dBc as read,
against floors of -85.8 and -80.3 dBc; ff_hot: -95.3 and -83.7 dBc against
-87.1 and -81.8 dBc).

.. image:: spectrum_transistors_tt.png
.. image:: spectrum_transistors_ff_hot.png

Chopped mode
------------

With ``chop`` high the first integrator is chopped. Chopper switches inside
OTA1 cross its input-pair gates between the summing nodes and its cascode
drains between the outputs, so OTA1's offset and 1/f noise are carried to
fs/2, out of the band, while the summing nodes, the integrating capacitors,
the CMFB sense and the output load stay where they are. The input switches are
NMOS (the summing nodes sit near vrefn), the output switches lvt transmission
gates. The chop phase ``swap`` toggles once a cycle on ph2d's fall, and the
clock generator holds phase 1 back until a replica of the swap path has
switched, so every toggle is over before the CMFB refresh capacitors join the
outputs and before sc2 starts to sample y1. ``pd`` clears the chop state
through ``latchrst``, and the first toggle comes in the cycle after the
comparator preset is released. With ``chop`` low the switches rest straight,
and phase 1 waits for the replica in both modes, so the timing is the same.

The figures of the chopped mode, from the clean-clone CI run at d772e0a, with
ota1 and sc1 extracted; the clocks bench is a schematic:

=============================== ============== ==========================================
Row                             Limit          Figure
=============================== ============== ==========================================
chop_suppression_db, 10 samples at least 20 dB 37.1 to 46.1 dB at tt
chop_order                      at least 0 ns  0.80 to 1.67 ns over the corners
chop_lead                       at least 0 ns  0.86 to 2.66 ns over the corners
chop_settling                   at most 0.3%   0.029 to 0.095% over the corners
wakeup_chopped                  at most 2 us   1.2 us at every corner
function_chopped                at most 2 %FS  0.31 to 0.47 %FS at tt, ss_cold and ff_hot
decision_errors_chopped         0              0 at tt, ss_cold and ff_hot
agreement_chopped               at most 2 %FS  0 to 0.78 %FS at tt, ss_cold and ff_hot
sndr_chopped                    at least 76 dB 81.89 to 82.98 dB over the corners (model)
sndr_chopped_stretch            at least 82 dB missed at ss_hot (81.89 dB), met elsewhere
=============================== ============== ==========================================

The suppression bench reads OTA1's offset from the first integrator's drift
over 16 cycles in each mode of one mismatch sample, with 5 uA applied at a
folding node (about 16.8 mV at OTA1's input) beside the sample's own offset.
Over the ten samples of the CI run at d772e0a the unchopped offset was 8.4 to
25.4 mV and the chopped residual 107 to 288 uV. A residual of this size is left whatever OTA1's offset:
on the extracted cells at tt without mismatch it is 102 uV against an
unchopped offset of -21 uV, and most of it comes with sc1's extraction (58 uV
with sc1 extracted and ota1 a schematic, 9 uV the other way round). The
charge that each toggle's switches leave on the summing nodes divides between
the two sides as their capacitances do, so a difference in the summing-node
wiring leaves a charge of one sign at both toggles of a cycle pair.

The noise estimate from .noise (``noise`` bench at the five corners in the
same run) gives 13.8 to 17.5 uV in the band in chopped mode against 17.2 to
20.1 uV unchopped: OTA1's in-band 1/f part (9.7 to 10.3 uV) is taken out, its
1/f part in the band below fs/2 (0.58 to 0.61 uV) counted in its place, and
the chopper switches' thermal noise is in both. The model scales its 1/f part
by the ratio of chopped to unchopped offset that the same bench shows at each
corner with 1 uA applied (0.036 at tt, a residual of 124 uV against about
3.4 mV), which can only overstate what stays in the band.

``make offsets`` runs the whole circuit at 0 of full scale for 256 cycles at
tt over the ten mismatch samples in both modes and writes ``doc/offsets.rst``.
The run at 61f9655 was stopped after all ten samples unchopped and the first
two chopped, to leave the machine to the CI run, and the table was written
from the runs it had finished. Unchopped, the input offset spreads from -8.9
to +8.9 mV (sigma 5.2 mV over ten samples); chopped, samples 1 and 2 (-8.9 and
+3.9 mV unchopped) read -0.042 and -0.005 mV. The other eight chopped samples
were not run. In sample 8 unchopped one decision went against the sign of y2
held at 23.4 mV; no row counts decisions under mismatch, and the cause (the
comparator's own mismatch offset is the likely one) was not measured.

Pending
-------

``signoff/pending`` lists what is not yet done, each with its reason, and CI
prints it. Every row of the specification is met at every corner in the run
above. The stretch rows are printed and gate nothing: 82 dB SNDR is missed at
tt (81.4 dB), ss_cold (80.7 dB) and ff_hot (81.6 dB), 82 dB in chopped mode at
ss_hot (81.89 dB), and the 1 us wake-up at every corner (1.2 us). The whole CI
run took 29 to 45 minutes and 171 to 286 CPU-minutes in two clean-clone runs of
the same work, against 30 minutes and 170 CPU-minutes, and a 256-cycle
transistor deck 243 to 544 CPU-seconds against 300 (see the README's CPU
section). The offset table's chopped column holds
two of its ten samples. The programmable oversampling ratio is not built.
