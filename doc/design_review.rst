Design review
=============

The plan was read by reviewers with no part in it, who were given only the
requirements and the plan. Each of the first fifteen findings was worked as a
concrete failing case by reading the plan and recomputing its budgets, without
simulation: the first thirteen at the first reading, the next two at a second
reading. Findings 16 to 20 came from a reading of the first landed netlists and
benches, checked with short runs of the reviewer's own decks at one corner each.
Findings 21 to 25 came from a reading of the work planned beyond the
specification, checked by runs of an ideal loop through ``measure/spectrum.py``;
finding 26 from a reading of the generated tables. Findings 22 to 25 shaped
the chopped first integrator. Findings 27 to 31 came from one reviewer with no
part in the chopper, who read its netlists, the clock generator and OTA1's
layout script before the layout was redrawn, and checked each case with short
runs of copies of the project's decks at tt and ss_cold. The same reading
gave six rules for drawing the switches (equal coupling of swap and swapb to
both gates, a common group on the axis, mirrored output gates with their own
tracks); the layout meets five of them and places the two gates' switches
mirrored rather than common-centroid, since a row of four in common centroid
would pair swap with swapb across the axis. The fix column
says what the design does now, and the last column names the bench or test that
exercises the case. Where that bench is not yet met, the item stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - The switched-capacitor CMFB wakes with undefined charge and moves it once
       per refresh. From a 0.3 V error with a refresh capacitor of a quarter of
       the sense capacitor it needs 16 refreshes (8 us) to reach 8 mV.
     - blocks wake-up
     - Reset is held after ``pd`` falls. While ``cmfbrst`` is high the sense
       capacitors are disconnected from the outputs and preset (output plates on
       vrefp and vrefn halves, control plates and ``cmc`` on the replica bias);
       the refresh capacitor is at least 1.5 times the sense capacitor.
     - ``wakeup`` at every corner and over ten mismatch seeds; ``cmfb``.
   * - 2
     - Resetting by shorting Ci1 leaves the summing node at the output CM
       (0.8 V, not 0.35 V). It relaxes at 18% per cycle, and the input pair's
       tail current is off by more than 1% for 3.7 to 5.4 us.
     - blocks wake-up
     - During ``rst`` the summing nodes are tied to vrefn and each integrator's
       outputs are shorted P to N, so Ci carries its working CM charge.
     - ``wakeup`` watches each OTA's tail current and prints each summing-node
       CM.
   * - 3
     - The second integrator's summing-node CM had no restoring path and
       floated on parasitics near the input pair's headroom edge.
     - degrades margin
     - Cs2 and Cd2 tops go to vss in phase 1 and the Cs2 bottoms to vrefp in
       phase 2, which sets the CM at 0.45 V and restores 26% per cycle.
     - ``wakeup`` prints each summing-node CM.
   * - 4
     - The 256-cycle window started at ``pd`` falling, so wake cycles, stale
       charge on Cs1 and a first decision of sign(0) were counted (1.8% of full
       scale at +0.55 FS).
     - blocks the function rows
     - The window counts from the release of ``rst`` at the start of a phase 1;
       the SR latch holds q = 1 through the first decision (``latchrst``); the
       model starts from the same state.
     - ``dc`` prints y1 at the window's start and the cycles from ``pd`` to the
       first counted cycle; unit tests of the window in ``tests/test_measure.py``.
   * - 5
     - The end-state term of the 256-cycle mean is not common to the model and
       the transistors, whose bitstreams diverge; gaps of two steps (1.56% of
       full scale) were seen between perturbed ideal loops.
     - degrades margin on agreement
     - Agreement budget of two steps for divergence plus 0.4% for model error;
       the ``dc`` bench prints the mean corrected by its own end state.
     - Unit tests of the corrected mean (``tests/test_measure.py``); the model
       comparison comes with the model.
   * - 6
     - Phase 1 is the worse stability case (feedback factor 0.74 to 0.91 for
       OTA1, 0.5 to 0.8 for OTA2, lighter load) and had no bench; nor had the
       CMFB loops.
     - verification gap
     - Loop benches hold each phase in turn; a ``cmfb`` bench probes each CM
       loop at ``cmc``; OTA2 is compensated for phase 1.
     - ``loop1``, ``loop2`` (``pm_deg``, ``pm_hold_deg``) and ``cmfb`` at every
       corner.
   * - 7
     - The CPU budget did not close: the dc bench alone took 120 CPU-minutes.
     - process gap
     - A budget of 5 CPU-minutes per 256-cycle run and 170 in all; wake-up
       steady values read at 10 us.
     - The README records the CPU time of the dc runs and of the whole CI
       run. Not met: at 2ec176c the transistor deck of a 256-cycle dc run took
       15 to 20 minutes under eight-way load (1,018 CPU-seconds at tt, run
       beside the same deck on the unmerged extraction) and the whole
       clean-clone CI run 50 minutes (59 at e207d58, the same work); the
       README's CPU section gives the cause and what was tried.
   * - 8
     - Power-down leakage shares added up to exactly 1 uA, and a clock
       generator of minimum inverters alone leaks about 0.2 uA at ff, 85 C.
     - degrades margin
     - 0.8 uA budget; no chains of minimum inverters: the delayed phases come
       from a poly resistor into a gate capacitor and the non-overlap from a
       stacked pull-up, and every logic PMOS is 0.2 um long; vdda and vddd
       are separate, so each domain's current is printed. The plan asked for
       long-channel or stacked delay devices; with the kit's regular PMOS they
       spread 2.2 times over the corners and missed the 2 to 5 ns window, so
       the resistor took their place.
     - ``supply`` at ff_hot, from a transient with the clock stopped.
   * - 9
     - The 82 dB stretch row lies outside the noise budget at Cs1 = 0.5 pF.
     - stretch margin
     - None in this design; Cs1 = 1 pF is the route once the specification
       stands.
     - ``model`` at every corner against ``sndr_stretch``: at tt the model
       gives 81.7 dB (``signoff sim signoff/biesd2.toml model --corner tt`` at
       ffda691), short of 82 dB as the finding says; the stretch row is
       printed and gates nothing.
   * - 10
     - sc1 and sc2 had no vdda or vss for their switches' wells, and the CMFB
       switches, which pass vrefp and vrefn, need transmission gates.
     - cannot be built or checked
     - Ports added; CMFB switches are transmission gates driven by ph1b and
       ph2b.
     - The operating point of ``loop1``; LVS of sc1 once drawn.
   * - 11
     - A wake-up figure read as the last sample outside 1% can be a period
       early.
     - verification gap
     - The figure is the first sample after which every watched value stays
       within 1%.
     - Unit test: a sequence whose last outside sample is at 1.99 us gives
       2.49 us.
   * - 12
     - The first integrator's gate CM is 1.15 V less the input CM, up to
       0.45 V, while headroom was checked at 0.35 V.
     - degrades margin
     - Headroom budgeted at 0.45 V.
     - ``settling`` at ss_cold with an input CM of 0.7 V (project row).
   * - 13
     - The decimator's ready flag could not clear with the clock stopped in
       power-down.
     - logic fault
     - ``pd`` clears ``ready`` and the filter state asynchronously.
     - ``decimator``: ``tb/decimator_tb.sv`` raises ``pd`` with the clock
       stopped and requires ``ready``, ``first``, the word and the filter
       state clear without an edge; ``tb/reset_tb.sv`` checks every output
       for X or Z with the clock stopped too. Both met at 04c5cfa
       (``signoff sim signoff/biesd2.toml decimator flow --corner tt``:
       failures 0, reset_unknowns 0).
   * - 14
     - Nothing set the OTA output CM during reset: with ``cmc`` tied to the
       replica and the outputs only shorted to each other, they can rest from
       0.4 to 1.2 V. A release at 0.4 V lifts the summing nodes through Ci1 by
       about 0.36 V, so the input pair's tail collapses at ss_cold for about
       3.5 us.
     - blocks wake-up
     - The CMFB preset (``cmfbrst``) ends one cycle before ``rst``, so the
       closed CMFB sets the outputs while the summing nodes are still held at
       vrefn.
     - ``wakeup`` (tail currents and output CMs per cycle).
   * - 15
     - The wake-up bench started the clock as ``pd`` fell, the favourable
       alignment. With the clock running and ``pd`` falling just after the
       counted edge, reset ends half a cycle later and the 2 us row is missed
       with no run to show it.
     - verification gap
     - The bench keeps the clock running through power-down and also drops
       ``pd`` just after a counted (falling) edge; ``wake_us`` is the worse of
       the two.
     - ``wakeup`` (``wake1_us``, ``wake2_us``, ``wake_us``).
   * - 16
     - The ``noise`` bench integrated the first summing node from 1 kHz and
       divided all of it by the oversampling ratio, as if the 1/f noise were
       white once sampled. The Cs1 top plate moves between vrefn and the
       summing node, with no correlated double sampling, so the in-band part
       reaches the input one to one: 28.3 uV at tt from a direct integral,
       about 47 uV in all at tt and 51 uV at ss_hot, 75.5 dB at ss_hot with
       quantization noise.
     - verification gap that hides a failing row
     - The bench integrates 30 Hz to 7.8125 kHz directly, adds the sampled
       part (2kT/Cs1 and the wideband summing-node noise over the
       oversampling ratio), and prints ``inband_uv`` and its 1/f part
       ``flicker_uv``; the second integrator is counted the same way.
     - ``noise`` at every corner: project rows ``noise_inband`` (37 uV),
       ``noise_inband_stretch`` (24 uV) and ``noise_share``; unit tests of
       ``measure/noise.py``.
   * - 17
     - OTA1's NMOS folding sinks (40 uA at a vdsat of 0.09 V, gm above the
       input pair's) gave 89% of the in-band power, nearly all 1/f, and 40%
       of the sampled wideband part at ss_hot.
     - blocks the SNDR row
     - OTA1 redesigned at the cause: each sink sits on a 1.47 kOhm
       res_high_po degeneration resistor (gm R near 1) at l = 2 um, the input
       pair is larger and at a higher gm/Id (w = 96 um, l = 0.5 um, gm/Id about
       15), so every other device's noise counts for less, and two 0.375 pF MIM
       capacitors across the outputs narrow the differential noise bandwidth.
       Cs1 stays at 0.5 pF.
     - ``noise``, ``settling``, ``loop1``, ``cmfb``, ``wakeup`` and ``supply``
       at every corner: in-band noise 17.2 to 20.1 uV, settling 140.5 ns at
       ss_cold on the extracted cells (clean-clone run at cb43cd7).
   * - 18
     - The loop2, cmfb and noise benches held OTA2's summing-node CM at
       0.45 V, while the running circuit settles at 0.41 V.
     - verification gap (minor)
     - The held-phase benches share one include (``benches/held.inc``) whose
       DC paths hold the second summing node at 0.41 V.
     - Operating points of ``loop2``, ``cmfb`` and ``noise``.
   * - 19
     - The settling measurement read the step's initial value at the 50%
       point of the ph2 rise, where the feedthrough kick is already under
       way: step_mv 521.6 at ff_hot for a 337 mV step, a 0.1% band 1.5 times
       too wide.
     - verification gap
     - The initial value is read 10 ns before ph2 rises.
     - ``settling`` at every corner (``step_mv``); a unit test with a kicked
       step edge.
   * - 20
     - The dc deck's options (reltol=3e-3, vntol=1e-5, abstol=1e-10) made the
       comparator resolve against the sign of y2: 13 of 78 decisions with
       |y2| above 10 mV in a -6 dBFS run at tt, 500 of 4,096 over a long run
       (67.8 dB noise-free SNDR against 85.0 dB at default tolerances), and
       still 58 at default tolerances. The 256-cycle mean hid all of it.
     - verification gap that hides a failing row
     - Every whole-circuit deck runs at the default tolerances, and the dc
       deck integrates with Gear. With the trapezoidal rule the step across
       the comparator's clock edge was left uncontrolled, because the
       regenerating nodes hold a few fF: the charge tolerance had to be
       tightened to 1e-15 C before tt resolved every decision, and ff_hot
       still resolved against y2 of 15 to 19 mV in a sub-nanosecond step
       over the regeneration. Gear at the default tolerances and the
       trapezoidal rule at 1e-16 C both resolved every decision there. The
       dc bench counts each decision against the sign of y2.
     - ``dc`` at every corner and input: project row ``decision_errors`` at
       most 0; unit tests of the count. Scratch runs of the dc deck at ff_hot
       (-0.45 and 0.05 FS, and a -6 dBFS tone over 314 cycles) gave no
       decision against y2 with Gear; the trapezoidal rule at 1e-15 C gave 5
       in each.
   * - 21
     - One 4,096-cycle transistor tone against one model record measures
       chance: with the tone at bin 5 only seven bins set the noise, and the
       two bitstreams part within a few cycles. An ideal loop from start
       states under 1 uV apart spreads from 82.2 to 84.6 dB (5 to 95%), and
       one record cannot resolve HD2 below about -98 dBc or HD3 below about
       -90 dBc.
     - wrong figure, and a model tuned to chance
     - The transistor figure is set beside the model's median and 5 to 95%
       range over 50 noise-off records of the same length that differ in the
       tone's start; a harmonic under the floor that 95% of those records stay
       under is reported as below it. Records that differ in the tone's start
       spread wider than start states 1 uV apart (the ideal loop over 200
       such records: 80.5 to 90.6 dB), and the floors read -86 to -87 dBc for
       HD2 and -80 to -82 dBc for HD3.
     - ``make spectrum`` at 2a13414: 82.0 dB on transistors at tt against the
       model's 84.1 dB median (79.9 to 88.1 dB), 83.6 dB at ff_hot against
       85.5 dB (81.2 to 91.1 dB), no decision against y2, HD2 and HD3 below
       their floors at both corners; tests of ``measure/spectrum.py``.
   * - 22
     - The chopped mode's whole-circuit rows at every corner, a fault rerun
       on a whole-circuit row and wake-up in both modes would add about 90
       CPU-minutes to a run budgeted at 170.
     - blocks the work
     - The chopped function, decision and agreement rows run at tt, ss_cold
       and ff_hot only, with that reason in each row; the planted fault
       (``chop_no_toggle``) aims at the short suppression bench; wake-up in
       chopped mode runs at every corner.
     - The README's CPU section: each new run's CPU, and the summed CPU of
       a whole run estimated from them (about 450 to 500 CPU-minutes).
   * - 23
     - Every chopped-mode row passes with a chopper stuck: the corners carry
       no mismatch, so OTA1's offset is near zero.
     - verification gap
     - The ``chop`` bench reads OTA1's offset from the first integrator's
       drift in both modes of one mismatch sample, with a known offset
       applied inside the chopper; the model's chopped 1/f part is scaled by
       the ratio the same bench gives at each corner.
     - ``chop_suppression_db`` over ten mismatch samples at tt (36.6 to
       45.9 dB at 61f9655); the fault ``chop_no_toggle`` holds swap low, so
       both runs of a sample are one circuit, and ``tests/test_chop.py``
       checks that two equal runs read 0 dB.
   * - 24
     - A chop phase derived from clk lands within a gate delay of ph2's fall;
       an error alternating with chop of 0.1% of y1 costs about 2 dB of SNDR
       while every DC row still passes.
     - verification gap
     - The chop stage is a flip-flop on ph2d's fall, so each toggle follows
       ph2d, and y1's error after a toggle is held to 0.3%.
     - ``chop_order`` at every corner (clocks), ``chop_settling`` on the
       extracted cells at every corner.
   * - 25
     - An 82 dB row in chopped mode has no budget at ff_hot, and chopper
       switches of about 1 kOhm in series with OTA1's gates add roughly 45% to
       its input-pair white noise.
     - wrong figure, an unmeetable row
     - The chopped mode is held to the specification's 76 dB with 82 dB as
       its stretch. The input switches are NMOS w = 4 um, 310 Ohm at tt and
       360 Ohm at ss_cold; with the output gates they are about 3% of the
       chopped in-band noise power.
     - ``sndr_chopped`` and ``sndr_chopped_stretch`` at every corner (model);
       ``noise.inband_chopped_uv``, an estimate from .noise.
   * - 26
     - The electrical-characteristics table marked every transistor row
       ``schematic``, settling and phase margin included, which run on the
       extracted ota1 and sc1, so no figure said whether it came from the
       model, a schematic or an extracted layout.
     - wrong label
     - ``doc/characteristics.tcl`` writes each row's source from its bench:
       ``model``, ``extracted ota1 and sc1`` (every bench that instantiates
       the first integrator), ``extracted ota1`` (startup), ``schematic``
       (clocks, comparator) and ``logic`` (decimator, flow); a bench it does
       not know stops it.
     - ``tests/test_characteristics.py`` checks the table against the decks
       and the configuration's cells; ``doc/characteristics.rst`` is
       regenerated from the clean-clone run.
   * - 27
     - swap toggled at the rise of phase 1, where the CMFB refresh capacitors
       kick y1 and, through Ci1, the summing nodes (72 mV apart at ss_cold at
       that instant); the input chopper then carried the input pair's gate
       charge across with the same sign at both toggles. y1 held at 0.6 V lost
       12 to 22% at a toggle, and seven of ten mismatch samples kept a chopped
       residual of hundreds of uV.
     - blocks the work
     - The chop stage toggles on ph2d's fall, and phase 1's gate waits for a
       replica of the swap path, so swap and swapb are at their rails before
       any switch of phase 1 turns on.
     - ``chop_lead`` at every corner (clocks); ``chop_settling`` and
       ``chop_suppression_db``.
   * - 28
     - OTA1's output transmission gates of regular threshold had a dead band
       at ss_cold, 623 kOhm at 0.9 V, which took the phase margin to 55 deg
       with the outputs 0.1 V off their common mode.
     - blocks the drawing
     - lvt gates as in the CMFB sense switches (nfet_01v8_lvt w = 4 l = 0.25,
       pfet_01v8_lvt w = 8 l = 0.35), at most 2.9 kOhm.
     - ``phase_margin`` and ``phase_margin_hold`` on the extracted cells at
       every corner. No bench runs the loop off its common mode.
   * - 29
     - A suppression ratio against a sample's own offset is meaningless for
       a sample whose offset is small: the chopped residual (20 to 130 uV)
       does not follow OTA1's offset.
     - verification gap
     - The bench applies 5 uA at a folding node (about 16 mV at OTA1's
       input), twice the largest offset of the ten samples, beside each
       sample's own; ``make offsets`` tabulates every sample's offset in both
       modes without it.
     - ``chop_suppression_db`` over ten samples at tt; ``doc/offsets.rst``.
   * - 30
     - ``chop_order`` checks the toggle only against ph2d, not against the
       rise of phase 1.
     - verification gap
     - A second clocks row times the toggle's end against the first switch of
       phase 1.
     - ``chop_lead`` at every corner.
   * - 31
     - The input switches' comment claimed 5% of the input pair's thermal
       noise; .noise gives 12.8% of xin1's, about 0.1% of the in-band noise.
     - minor
     - The comment gives the measured resistances and share.
     - ``noise`` at every corner.
   * - 32
     - ``pd`` 2 ns before a falling clock edge ended ``cmfbrst`` 253 ns
       later, before OTA1's bias settled: 3.96 us at ss_cold.
     - blocks wakeup
     - The preset ends at the third clock edge after ``pd``.
     - ``wakeup``, third wake, every corner and sample.
   * - 33
     - The documents gave the bench's 1.2 us wake-up as the worst over every
       phase of ``pd``; after a long power-down at ss_hot, ``pd`` just before
       a falling edge is slower.
     - minor
     - Both wake-up sections narrowed.
     - None; documents only.
