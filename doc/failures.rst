Design failures
===============

Each failure met while designing biesd2, with its cause and the fix.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - sc1 input switches barely conducted near mid-rail at ss_cold
     - Regular transmission gates (2 and 4 um) measured 70 kOhm at 0.8 V and
       480 kOhm at 0.9 V at 1.62 V and -40 C, a time constant of up to 240 ns
       on Cs1.
     - lvt devices in every gate that passes a mid-rail voltage (input
       sampling, output shorts, the Cd2 short, y1 sampling, the CMFB output
       switches); under 6.5 kOhm.
   * - CMFB capacitors cut off from the outputs at high frequency
     - The same regular gates on the OTA outputs at 0.8 to 0.9 V.
     - lvt output switches in both CMFBs.
   * - y1 common mode 1.1% off at the release of rst at ss_cold
     - The replica that sets the cmc preset had not settled by the end of
       the preset.
     - Replica current doubled to 10 uA in OTA1.
   * - ss_cold bias never started after the supply ramp
     - The start-up latch could power up in the state that holds the start
       device off.
     - A 9 um^2 MIM capacitor from the latch node to vdda sets its state
       during the ramp.
   * - Bias current spread of 12% (sigma) under mismatch
     - lvt mirror devices without degeneration.
     - About 0.1 V of source resistance on the PMOS mirror; 7%.
   * - Start-up bench showed ringing that the circuit does not have
     - Trapezoidal integration on the stiff start-up transient.
     - The bench uses ``method=gear``.
   * - Comparator offset above 1 mV with no mismatch
     - The NAND and AOI gates of the SR latch loaded the two StrongARM
       outputs unequally.
     - Equal two-inverter buffers on both outputs.
   * - Delayed-phase fall delay spread 2.2 to 2.9 times over the corners
     - A plain long-channel delay is slowest at ss_hot and fastest at
       ff_cold.
     - A long NMOS in series with a stacked wide PMOS pull-up, whose
       slowest corners differ.
   * - No strict non-overlap between the phases and their complements
     - The feedback NOR of the non-overlap generator switched as fast as the
       phases.
     - A stacked pull-up and a MOS capacitor on that NOR's output.
   * - Noise estimate four times too high
     - The first version referred the OTA's output noise in phase 2 to the
       input through a1, but only the summing-node noise left on the
       sampling capacitor stays in the integrator.
     - The estimate takes the summing-node noise, as the ``noise`` deck
       explains.
   * - Loop benches found a metastable clock generator
     - With the clock held, a DC solution leaves the reset flip-flops
       anywhere; nodesets and a transient operating point did not fix it.
     - The loop, CMFB and noise benches tie the flip-flop outputs to vddd and
       print an error if a phase or reset is off its rail.
   * - A 256-cycle dc run took 10.7 CPU-minutes at ss_cold
     - Default tolerances and a 5 ns step limit.
     - A 20 ns step limit. Looser tolerances (``reltol=3e-3``,
       ``vntol=1e-5``) were tried as well and withdrawn: the mean hid
       decisions taken against the sign of y2 (next row).
   * - Comparator decisions against the sign of y2 in the whole-circuit run
     - The dc deck's loosened tolerances: the loop corrects each wrong
       decision, so the 256-cycle mean still met its row.
     - Default tolerances in every whole-circuit deck, and the dc bench
       counts each decision against the sign of y2 held before the
       comparator's clock edge (``decision_errors``).
   * - Decisions against the sign of y2 remained at default tolerances (1 or
       2 in 314 cycles at tt, in a 160 us run of the dc deck with a -6 dBFS
       tone in place of the DC input)
     - At the default charge tolerance (1e-14 C) the comparator's few-fF
       regenerating nodes escaped the step control, so a step near a
       nanosecond spanned the decision and the latch resolved by the
       predictor: a standalone comparator with a 20 ns step limit
       alternated its decision under a steady 16 mV input, and decided
       right with ``chgtol=1e-15``, with ``method=gear`` or with a 0.05 ns
       step limit.
     - ``chgtol=1e-15`` in the dc deck (``method=gear`` also cleared the tone
       run, at twice the CPU time).
       With it, and the refresh below back in phase 1, the same tone run
       gave no decision against y2 in 314 cycles. The clean-clone run still
       found 3 at ff_hot, so the row stays pending.
   * - Moving OTA2's CMFB refresh to phase 2 held y2's common mode outside 1%
       for 3.2 us at ff_hot in the wakeup bench
     - The refresh capacitors joined the outputs in phase 1, as the
       comparator decided, and their charge sharing shrank y2 by about 16% at
       the decision; the move to phase 2 was tried for that reason.
     - Withdrawn: the refresh is back in phase 1 (wake-up 0.94 us at ff_hot).
       The shrink keeps the sign of y2, and with the charge tolerance above
       the comparator resolves it.
   * - 100 fF capacitors on the comparator inputs, to absorb its kick-back,
       gave 12 decisions against y2 in the same tone run
     - The kick-back was not the cause; the step control above was.
     - Not kept.
   * - The comparator preset (``latchrst``) rose for a cycle in the middle of a
       tone run, forcing q = 1
     - The flip-flop that releases the preset was clocked by every phase 2
       and lost its held state once, at the default charge tolerance.
     - The release is a static set-reset latch, set in the first phase 2
       after ``rst`` falls and cleared by ``pd``, with no clock after that.
   * - The wake-up figure rose to 4.4 us at tt when each tail was read as its
       node voltage
     - OTA2's tail node follows its summing node, which moves from vrefn to
       its working 0.41 V at 26% a cycle, while the tail current settles in
       under a microsecond.
     - Each tail current is read on a replica of the tail device, driven with
       the gate and drain voltages of the real one.
   * - The second integrator's noise share rose to 23% once OTA1 was quiet
     - Its in-band 1/f noise had been referred through the first
       integrator's gain at the band edge, which overstates 1/f noise by about
       ten times.
     - The bench weights the in-band spectrum by (2 pi f/fs)^2/a1^2 at each
       frequency.
   * - A dc run at ff_cold took three times the CPU of tt, with about 15
       Newton iterations a time point
     - The kit's nfet_01v8 bins at l = 0.15 um from w = 0.84 um, and every
       nfet_01v8_lvt bin at l = 0.15 um, converge badly below 0 C at tt
       and ff: an inverter chain with such NMOS took 13 iterations a time
       point at ff, -40 C against 4 at 85 C. Found by halving the circuit
       down to the clock generator and then to one inverter chain. The
       delay resistor, the MOS capacitors, rshunt and gear had no effect.
     - l = 0.18 um for those regular NMOS (two 2 um fingers for the
       comparator's tail) and l = 0.25 um for every lvt NMOS, with the sc1
       input switches widened to 3 um. A 12 us dc run at ff_cold now takes
       6 iterations a time point, as at tt.
   * - The settling figure moved with the supply (step_mv 521.6 at ff_hot
       for a 337 mV step)
     - The step's initial value was read at the 50% point of the ph2 rise,
       where the edge's feedthrough kick is already under way.
     - The initial value is read 10 ns before ph2 rises; a unit test
       synthesises a kicked step.
   * - A straight swap of the clock generator's high-threshold PMOS for
       regular ones left no margin on the delayed phases (2.17 to 4.95 ns)
     - A stack of regular PMOS spreads 2.2 times over the corners.
     - The delay is a poly resistor (res_high_po, about 36 kOhm) into a
       120 fF gate capacitor, which spreads 1.3 times; 2.8 to 4.2 ns.
   * - The comparator bench printed the minimum of q instead of 0 or 1
     - ``>`` in a ``.control`` ``let`` is output redirection.
     - ``gt``.
   * - The comparator bench lost its first 1 mV decision
     - Its reset was released while the clock was high, so the latch took
       the pending decision.
     - The bench releases the reset while the clock is low, as ``latchrst``
       is in the modulator.
   * - The clean-clone CI run at cb43cd7 stopped at signoff's 30-minute limit
       on each of the three ss_cold dc runs
     - With the charge tolerance at 1e-15 C a 256-cycle run takes about half
       again the time points, and eight runs shared the eight cores; ss_cold
       took the longest.
     - The dc bench allows 60 minutes (``minutes = 60``); the CPU miss stays
       in the README until it is won back at its cause.
   * - Decisions against y2 of 15 to 19 mV at ff_hot, with the charge
       tolerance at 1e-15 C
     - The trapezoidal rule took one step of about 0.6 ns across the
       comparator's clock edge, and the latch regenerated to the wrong side
       inside it. The circuit is fastest at ff_hot, so the error control of
       the few-fF latch nodes let it pass there and nowhere else.
     - The dc deck integrates with Gear at the default tolerances. The same
       cycles then resolve with the sign of y2 (-16 mV gave a 0), as they do
       with the trapezoidal rule at 1e-16 C. Gear takes about 1.5 times the
       time points, so the dc bench allows 90 minutes a run.
   * - The model's parameters would not compile as a file of ``defparam``
       lines
     - Icarus accepts ``defparam`` only inside a module.
     - ``write_defparams`` wraps them in a module of their own, which
       elaborates as a second root beside the testbench.
   * - The model bench stopped with an error on a broken OTA2 instead of
       printing a low SNDR
     - The swing search stopped the run when an OTA's gain never fell to half
       within the searched outputs, which is what a gain of about 1 does.
     - Such an OTA is held to the farthest output it reached; the run goes on
       and the model shows the damage (36.6 dB at tt with OTA2's cascodes on
       the wrong bias).
   * - A one-digit slip in OTA2's cascode bias (l=0.4 for l=4 in the triode
       device) did not move the SNDR row
     - It cut OTA2's gain tenfold, to 205; the model still gives about
       79 dB with a gain of 30, because the second integrator's leak is shaped
       by the first.
     - The planted model fault takes the cascode gates off their bias net
       instead, which the model bench carries to 36.6 dB.
   * - A held-phase deck under mismatch put OTA2 in saturation
     - The bench-only DC paths give each output about 100 times its OTA's
       input offset, 12 mV for OTA2 in one tt sample.
     - The characterisation deck cancels each OTA's offset with a source found
       in a first pass. The loop, cmfb and noise benches run no mismatch
       samples, so they keep the plain DC paths.
   * - The planted OTA2 fault was not caught in the clean-clone run at
       50490be
     - Under the fault OTA2's output common mode never settled, so the
       characterisation's wake-up measurement stopped the model bench at
       ss_cold and ff_cold, and signoff counts a run without a figure as no
       catch.
     - A block that never settles within the 3.8 us wake-up record is given
       the record's end as its wake-up time and the run goes on (bf5cd9e);
       every corner then printed 36.3 to 36.8 dB under the fault.
   * - ``make plots`` stopped before drawing the curves
     - ``doc/plots/curves.py`` imports the project's ``measure`` package and
       was run from its own folder.
     - The target runs it with ``PYTHONPATH=.``.
   * - A model decision still in flight when ``pd`` rose could reach
       ``dout``
     - The decision is scheduled ``CMP_DELAY`` after the clock edge and
       overwrote the power-down preset if ``pd`` rose within that delay.
     - ``dout`` is the decision ORed with ``pd``.
   * - The transistor dc deck took 18 to 22 minutes, against 5 CPU-minutes
     - Device evaluation, not the solve, takes the time: 563 MOSFETs, of
       which 190 were ota1's extracted fingers, each a transistor of its own
       in Magic's netlist (the input pair alone 64), where 104 distinct
       devices suffice.
     - The benches simulate the extraction with each transistor's parallel
       fingers merged (``layout/merge.tcl``). A whole 264-cycle dc deck at
       tt without mismatch (where mult plays no part), both netlists run side
       by side under the same load: 1,018 CPU-seconds merged against
       1,275, with 50,973 and 50,962 accepted time points and 333,623 and
       333,317 Newton iterations.
       Still above 5 CPU-minutes; the rest is listed as ``cpu_time`` in
       ``signoff/pending``.
   * - The first merge (38dd7d7) carried only m, and a whole CI run showed no
       gain
     - The kit divides a device's mismatch by its ``mult`` parameter, not by
       m, so each merged device drew the mismatch of a single finger. The CI
       run that followed had nine simulations on eight cores (a tone run
       beside it), and each dc run took 1,190 to 1,327 s, inside the spread
       of the two runs before; a 24 us run had promised a third less.
     - Reverted (03f1948), measured on two whole dc decks side by side (the
       entry above), and merged again as ``m=N mult=N`` (2ec176c), the kit's
       own schematic convention. The CPU of a change is read from whole runs
       of equal load, not from a short run or from runs of different load.
   * - The wake-up fallback of the characterisation recognised an unsettled
       record by the text of measure.wake's error
     - A reworded message would have turned the fallback into a failed run.
     - measure.wake takes ``--unsettled SECONDS`` and raises a distinct
       error for an unsettled record (01cd41e).
   * - layout/merge.tcl could join a finger turned round whose drain and
       source areas differ
     - The first merge keyed each transistor on its pair of source/drain nets
       in either order, so a finger with its larger junction on the other net
       would have been counted with the wrong areas. The extraction of ota1
       and sc1 holds no such pair, so no netlist was wrong.
     - A finger turned round joins only where its ad/as, pd/ps and nrd/nrs
       are equal (e207d58, with a test); both merged netlists are byte for
       byte as before.
   * - One of ten mismatch samples at tt woke in 1.94 us, under one cycle
       from the 2 us limit
     - While ``cmfbrst`` is high, OTA1's cmc is preset to the replica bias
       ``vb``, but the mismatched output branches of that sample needed
       21 mV less. At the release cmc moved by that amount and took charge
       from the gates of the CMFB devices, which left the output common mode
       a further 21 mV off, and refresh capacitors of 1.67 times the sense
       half took off only 60% of it a cycle.
     - Refresh capacitors three times the sense half (160 fF, efe71e0): each
       phase 1 leaves a quarter of the error, and the larger capacitance on
       cmc shrinks the error at the release. The ten samples wake in 0.94 to
       1.44 us; cmfb1_margin falls by about 4 degrees, to 75 at the worst.
   * - The smaller clock generator's phase-1 delay came out at 2.26 ns at tt
     - The delay's MOS capacitor was netlisted with its drain on the delay
       node, which made it a diode to ground.
     - Source, drain and body of the capacitor on the rail.
   * - The smaller clock generator missed strict non-overlap by 0.40 ns at tt
     - The DAC select complements follow ``ph2db`` through transmission
       gates and reached 90% about 0.5 ns after it, while phase 1's gate
       fired as soon as ``ph2db`` crossed its threshold.
     - Wider select gates, a 1 um PMOS on the gate's feedback input so that
       it holds until ``ph2db`` is near its rail, and an l = 2 um pull-down
       stack. The worst strict gap is 0.59 ns at ff_cold (0.58 ns before).
   * - Delayed phases of the smaller clock generator spread from 2.85 to
       4.89 ns
     - Phase 2 was gated by a NOR on ``ph1d``, two loaded inverters after the
       RC node, and those inverters spread like any transistor delay.
     - Both phases use the same AND gate on the other phase's delayed
       complement, one inverter after its RC node: 2.76 to 4.21 ns.
   * - The smaller clock generator's wake-up rose to 1.2 to 1.94 us
     - ``cmfbrst`` was set by ``ph1b`` and fell about 1.3 ns after phase 1
       rose, so the CMFB refresh capacitors joined the outputs while cmc was
       still tied to the replica. y2's common mode started 25 mV low.
     - The ``cmfbrst`` stage is set by ``en`` and the rising clock, so the
       CMFB preset ends about 7 ns before phase 1 begins; 0.94 us at every
       corner without mismatch.
   * - ``.options bypass=1`` in the dc deck changed the bitstream
     - ngspice skips a device whose terminal voltages have not moved within
       its tolerance, and the small differences that follow part the
       bitstreams: five of the six ff-corner decks of the run at dbd2d10
       differed from decision 16 to 93 on, one by a count of ones.
     - The deck runs without bypass, although it took about a third of the
       CPU.
   * - The dc deck's CPU-seconds in the CI run at dbd2d10 were more than
       twice those of the same deck run alone
     - CPU-seconds on this machine grow with its load: the ff_hot deck at
       0.55 FS took 711 CPU-seconds among ten simulations on eight cores and
       321 beside two, with the same time points and bits.
     - The CPU of a change is read from decks run side by side under the same
       load, and the README gives the CI figures with their load.
   * - The chopped integrator lost 12 to 22% of a held 0.6 V at every toggle
     - swap toggled at the rise of phase 1, where the CMFB refresh
       capacitors kick y1 and, through Ci1, the summing nodes (72 mV apart at
       ss_cold at that instant). The input chopper then carried the input
       pair's gate charge across, with the same sign at both toggles of a
       cycle pair, and left residual offsets of hundreds of uV.
     - The chop stage is a flip-flop on ph2d's fall, and phase 1's gate waits
       for a replica of the swap path, so swap and swapb reach their rails
       before any phase-1 switch turns on (row ``chop_lead``).
   * - OTA1's output transmission gates had a dead band near 0.9 V at
       ss_cold
     - Regular-threshold gates w = 4 and 8 um rose to 623 kOhm at 0.9 V at
       1.62 V and -40 C, which took the phase margin to 55 deg with the
       outputs 0.1 V off their common mode.
     - lvt gates as in the CMFB sense switches (nfet_01v8_lvt w = 4 l = 0.25,
       pfet_01v8_lvt w = 8 l = 0.35): at most 2.9 kOhm, and 86.7 deg at the
       same offset.
   * - The model's agreement at ss_cold fell to 55 to 154 %FS after the
       chopper switches went into OTA1
     - In the characterisation's held deck, Newton's gmin and source stepping
       both failed at ss_cold, and the transient operating point that ngspice
       falls back on stopped with OTA1's outputs near 0.1 V: the servo read a
       70 mV offset and the gain as 1.6. The cmfb bench's held phase 1 did
       the same with its outputs near vdd. Both benches had converged
       before, without the switches.
     - The first pass of the held deck and benches/held.inc give ``.nodeset``
       values for OTA1's outputs, cascode drains, folding nodes, tail and
       both cmc nodes; true gmin stepping then converges, and the
       characterised gain is 66.15 dB again.
   * - The suppression row read 4.9 dB on one mismatch sample with 1 uA
       applied
     - The applied offset (about 3.3 mV) nearly cancelled that sample's own
       offset of the opposite sign, and the chopped residual (tens of uV,
       set mostly outside the chopper) does not shrink with it.
     - 5 uA (about 16.8 mV), twice the largest offset of the ten samples:
       36.6 to 45.9 dB at 61f9655.
   * - The wake-up took 3.96 us at ss_cold where ``pd`` fell 2 ns before a
       falling clock edge (wakeup bench at 07c68c6, on the circuit of
       298fe47)
     - The reset sequence counted from the first falling edge after ``pd``,
       so the CMFB preset could end 253 ns after ``pd``, before OTA1's bias
       nodes and replica had settled from their power-down clamps, and the
       CMFB was released with that error on its capacitors. The bench's two wakes put ``pd``
       250 and 490 ns before that edge, so it never showed.
     - The preset ends at the third clock edge after ``pd``, 500 to 750 ns
       later, from a second chain of stages that starts on the low clock
       level; ``rst`` keeps its edge. The wakeup bench has a third wake with
       ``pd`` 2 ns before a falling edge.
   * - Starting the phases at the release of the preset, where that is a
       falling edge, took the wake-up at tt to 1.7 us (wakeup bench on that
       variant, which was not committed)
     - No phase ran under the preset, so the CMFB refresh capacitors met vb
       first in the phase 2 that began with the release, with the charge
       they had kept through power-down. y1's common mode settled 4% high
       through that phase 2 and stayed over 1% off for two more cycles. The
       cause was not isolated further.
     - The phases start at the first falling edge after ``pd`` as before, so
       where the preset ends on a falling edge one phase 1 runs under it and
       the refresh capacitors follow vb from the start: 1.2 us at tt (CI run
       at d772e0a).
