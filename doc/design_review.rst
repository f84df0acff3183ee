..  ----------------------------------------------------------------------------
..  design_review.rst  review findings, fixes and the runs that cover them
..  ----------------------------------------------------------------------------

=====================
tdc: design review
=====================

The plan was reviewed before any design work, and the converter as built was
reviewed again after its changes against the plan (doc/design.rst, section 5).
Each review worked concrete cases through the plan by reading and arithmetic.
The tables below keep every finding with its failing case, its severity, the
fix or the reason for none, and the test or run that covers it. Runs named
here are schematic simulations.

1. Review of the plan
=====================

The first table holds the findings on the plan, and the one fault found and
fixed before that review (row 0).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - no.
     - failing case
     - severity
     - fix
     - test or run
   * - 0
     - The taps rest low, so the first rising edge of every tap passes the
       half-settled tree and fires the amplifier early.
     - serious
     - Each tree input is gated by the filtered stop-first output of its own
       arbiter (cmux input gates).
     - transfer bench, every corner: codes on one line.
   * - 1
     - alpha = 2 t_c puts the end steps of the ideal law 5.9 % above the best
       line over +-0.6 t_c.
     - serious
     - alpha near 3 t_c, tau near 12 t_c, larger MIM loads.
     - ta bench prints all 12 incremental gains at every corner. The gain
       measurement's test takes the ideal law as its known answer.
   * - 2
     - Raw arbiter outputs disagree when the stop lands on a tap, and residue_a
       leaves 650 ps early (24 LSB).
     - serious
     - A metastability filter after each arbiter. The hold latch and the tree
       gate both take the filtered outputs.
     - `make neartap`: the stop stepped by 0.1 ps over +-2 ps around tap 6 at
       tt. Result in section 4.
   * - 3
     - c[j+1] can settle after tap j's second edge, a 16 LSB error.
     - serious
     - W2 sized for a miss rate below 1e-12 a conversion.
     - arbiter bench, row arbiter_miss at tt in CI: tau 21.2 ps, miss rate
       7.3e-16 for 1020 ps. Once at ss_cold: tau 30.9 ps, 2.9e-14 for 1380 ps
       (an estimate scaled from tt by the inverter delay ratio).
   * - 4
     - The power-down synchroniser, clocked by a gated ref, misses pd rising
       while ref is low.
     - serious
     - pd (and rst_n) set the synchroniser at once. Its release is taken on
       the falling edge of ref, and it clears valid.
     - Icarus bench tb_power: pd and rst_n asserted in both phases of ref,
       valid and the clock-gate enable checked every 125 ps.
   * - 5
     - A stop past the last tap gives a valid-looking code.
     - serious
     - The arbiter on the end tap raises ovr, and the code is clamped at 255.
     - transfer bench, every corner: stops 0.5, 2, 6, 10 and 15 t_c past the
       last tap, and a period with no stop.
   * - 6
     - With a pfet header on vdda, the clear fires while the rail recharges.
     - serious
     - No header is fitted, so the case cannot arise. sleep holds the clear.
     - wakeup bench, every corner: reset start, and pd released just after a
       falling edge of ref (the worst phase), each first valid code checked.
       Icarus bench tb_power: pd released at 125 phases.
   * - 7
     - The DNL budget used too little threshold mismatch.
     - serious
     - Coarse devices nfet 2.0/0.15 and pfet 4.0/0.15.
     - Not run yet: the linearity bench with 8 samples is not built (pending).
   * - 8
     - The coarse step assumed 25 ps a loaded inverter.
     - serious
     - Budgets re-based on the measured step.
     - stage bench, row stage_lsb at every corner: t_c 59.9 ps at tt, so
       t_c / 16 is 3.75 ps.
   * - 9
     - A W2 replica of 1 ps sigma is out of reach.
     - serious
     - Chains sized for 3 ps sigma, absorbed by the fine span.
     - Not run yet: the W2 offset with mismatch belongs to the linearity
       bench (pending).
   * - 10
     - A 5-bit trim steps 1.74 % at low gain, and an out-of-range target
       silently returns an end code.
     - minor
     - A 6-bit bank. The search reports an end code as a failure.
     - ta bench prints the chosen code and its neighbours' gains.
   * - 11
     - CI over its 30-minute aim.
     - minor
     - Small time steps only in the active part of each period, power-down
       alone at corners other than tt.
     - CPU time of each bench, recorded in the README from the CI run.

2. Second review of the plan
============================

The second table holds the cases of a second reading of the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - no.
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - Intervals just above 0 ps fall below the first tap, and range_ps,
       read from unr to ovr, cannot show it.
     - serious
     - The stop meets the coarse line about 1.5 coarse steps past tap 0
       (t_unr -113 ps at tt). range_ps counts from 0 ps and is cut at the
       first flagged sample between 0 and 420 ps.
     - transfer bench, every corner: samples at 0 and 420 ps must convert
       unflagged on the line.
   * - 2
     - Trimming every mismatch sample hides amplifier gain mismatch from the
       DNL row.
     - serious
     - The trim code is searched once per corner on nominal devices and held
       for every mismatch sample.
     - Not built yet: the rule is part of the linearity bench (pending).
   * - 3
     - A running DCO sets the stop latch before ref, so every code is 0.
     - serious
     - The stop latch is armed by ref and takes the first rising stop edge
       after arming. A window closes the stop's first gate outside ref-high
       until capture.
     - transfer bench: a running DCO for 0 to 300 ps. power bench: the DCO
       runs through every converting period.
   * - 4
     - With a header, the wake-up clear can overlap the first conversion.
     - serious
     - No header is fitted, so the clear pulse of the releasing edge ends
       11 ns before the first conversion.
     - wakeup bench: pd released just after a falling edge of ref, the first
       valid code checked against the next.
   * - 5
     - After power-up without a pd cycle, the first valid code comes from
       uncleared latches.
     - serious
     - rst_n low sets the power-down synchroniser, which holds the clear.
     - wakeup bench, reset case. Icarus reset test.

3. Review of the design as built
================================

The third table holds the findings on the design as built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - no.
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - Arming falls at -45 ps, after t_unr, so unr never asserts. A lone stop
       before arming that stays high past ref gives ovr and full scale.
     - serious
     - The behaviour is kept and documented: a stop before arming is not
       taken, and with no later edge the period reads as a missing stop (ovr,
       255). range_ps needs no unr edge, since it counts from 0 ps, where a
       sample must convert. unr stays as a guard.
     - transfer bench: the period whose stop ends before ref must give ovr.
   * - 2
     - A DCO edge that meets arming leaves the arm latch hovering, and the
       late stop_level gives a code anywhere in the period, unflagged.
     - serious
     - Not fixed yet. The fix is to take the arming decision at the input of
       the stop stages, so that it settles while the edge crosses them. Listed
       in signoff/pending.
     - To come: a 2.4 GHz stop whose phase steps by 0.1 ps across +-3 ps of
       the arming point, at tt and ss_cold.
   * - 3
     - Buffers in the tree add about 1.8 ps of path-to-path sigma, 0.48 LSB,
       which the DNL budget does not hold.
     - serious
     - Not fixed yet. Passive paths with one shared buffer after the root are
       planned. Listed in signoff/pending with the linearity bench.
     - To come: the 12 tree paths with mismatch at ss_cold, and the dnl row.
   * - 4
     - Holding the corner's trim code puts amplifier gain mismatch into every
       coarse boundary at once, up to 0.4 LSB sigma.
     - serious
     - Not fixed yet. The DNL budget gets a gain-mismatch line, and the offset
       inverters and latches are to be sized for 0.6 % gain sigma.
     - To come: linearity at ss_cold and ff_hot with the corner's trim code.
   * - 5
     - The stop path toggles at 2.4 GHz while the window is open, about
       45 uA that a one-edge power bench never sees.
     - minor
     - The power bench drives a free-running DCO through every converting
       period at tt.
     - power bench at tt, row supply_current.

4. Near-tap run
===============

`make neartap` stepped the stop across coarse tap 6 at tt, with the logic in
the loop, after a trim search (code 27). The locating run put the tap at
276.1 ps at the pins and the LSB at 3.94 ps, and the bench drivers added
3.1 ps of skew, which the requested intervals carry. The 41 stops, measured
at the pins from 2.02 ps before to 2.02 ps after the tap, gave code 99,
and code 100 at the last one. None was flagged, and the largest distance from
the line of slope 1/LSB was 0.52 LSB against 1 LSB. Corner and mismatch runs
of this case were not made.

5. Review of the first cut
==========================

The first cut was reviewed by reading and by the waveforms of one 150 ps
conversion at tt and ss_cold. The table holds its findings, with the three
serious findings of section 3 that were still open.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - no.
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - A DCO edge that meets arming leaves the arm latch hovering (section 3,
       finding 2).
     - serious
     - Not fixed. The sweep shows it: 48 of 61 codes at tt and 61 of 61 at
       ss_cold wrong and unflagged, because an edge just past the arming
       point is captured up to 95 ps late. A capture that samples armed on
       the stop's rising edge is to be built (design notes, section 8,
       items 8 and 9). Listed in signoff/pending.
     - `make arming`: a 2.4 GHz stop stepped by 0.1 ps across +-3 ps of the
       arming point at tt and ss_cold, logic in the loop.
   * - 2
     - Buffered tree paths add about 1.8 ps of path-to-path sigma (section 3,
       finding 3); measured, it is 4.6 ps.
     - serious
     - Not fixed. Measured at 1.35 to 3.53 LSB worst path offset over 8
       samples at tt, 4.6 ps RMS path sigma (tree bench, final CI run). A one-level selector reached 0.38 to 0.97 LSB but was
       not taken (section 7). Listed in signoff/pending.
     - tree bench, row tree_path_mismatch with 8 samples at tt.
   * - 3
     - Held trim puts amplifier gain mismatch into every boundary (section 3,
       finding 4).
     - serious
     - Not fixed. The latch set nfet is the largest term (design notes,
       section 10, item 6). Wider cross nfets and longer input inverters
       gave 2.47 % but more supply current than the row allows, and a larger
       set nfet moves the gain's corner spread beyond the trim bank.
     - ta_mismatch bench, row ta_gain_mismatch with 8 samples (pending).
   * - 4
     - The arbiter row took W2 and t_c at tt from the command line, and
       ss_cold, the worst corner, was never judged.
     - serious
     - The arbiter bench measures W2 and t_c of the corner in a run of its
       own (front, loaded coarse chain). The row holds at every corner.
     - arbiter bench, row arbiter_miss at every corner.
   * - 5
     - The wake-time and supply-current arithmetic had no test; a swapped
       sign would pass.
     - minor
     - The arithmetic is in functions of its own.
     - tests/test_wake_power.py: known answers, both orders, negative
       figures, missing figures.
   * - 6
     - The residue offset moved 52 ps, about 9 fine codes, from tt to
       ss_cold, which was the whole ss_cold miss of the function row.
     - serious
     - The stop side enters a W2 chain of its own with a rising edge, then
       the pulse NANDs and a coarse stage copy into tap-like loads.
     - residue bench at every corner, row residue_offset (+-4 LSB): +1.51 LSB
       at tt, -0.14 at ss_cold, +3.03 at ff_hot.
   * - 7
     - The W2 chain against its replica was estimated at 7 ps sigma at tt and
       15 to 19 ps at ss_cold, against about 6 codes of fine headroom.
     - serious
     - Not fixed. Measured at 7.2 ps at tt and 14.8 ps at ss_cold; see
       section 6, findings 1 and 2.
     - residue_pair bench, row w2_pair_mismatch with 8 samples (pending).
       The fine-window headroom row comes with the fix.
   * - 8
     - alpha follows a long nfet and not the coarse step, 2.98 t_c at tt and
       2.58 t_c at ss_cold.
     - minor
     - Not fixed. A slow path of coarse-stage copies tracked t_c, but the
       latch's tau did not, and the gain at a fixed code then spread beyond
       the bank (design notes, section 10). alpha is 2.68 t_c at tt, 2.43 at
       ss_cold and 3.25 at ff_hot, and ta_gain is at most 3.94 % on the
       schematic, so 1.06 % is left for the extraction.
     - ta bench prints alpha_tc at every corner; ta_gain on the extracted
       core is pending.
   * - 9
     - The trim and stage benches loaded their chains more lightly than the
       converter, so the held gain could be off by about 2 %.
     - minor
     - Every coarse tap of the trim chain carries an arbiter, a tree gate and
       the tap wire, and every fine stage a fine arbiter, as in tdc_core. The
       stage bench takes t_c from the rising step alone.
     - transfer bench prints codes_per_step at every corner.
   * - 10
     - stop_residue dipped 0.31 V below ground at tt and 0.37 V at ss_cold.
     - serious
     - The replica's long-channel outputs carry the loads of their start-side
       twins.
     - residue bench, row residue_dip (at least -100 mV): -75 mV at tt,
       -89 mV at ss_cold, -56 mV at ff_hot.

6. Review of the changed plan
=============================

The changes of section 5 of the design as built were reviewed by reading
and arithmetic, given the specification, the plan and the design as built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - no.
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - The W2 pair overruns the fine window at ss_cold. The top of a coarse
       step has 0.5 t_c less the systematic offset, 24 to 38 ps, against a
       pair sigma of 14.8 ps, so 0.5 % to 5.5 % of dies read f = 32 at the
       top of every step, a code about 2.6 LSB wide.
     - serious
     - Not fixed. The fine sample is to move to the measured mean residue,
       and the pair sigma is to be cut until the window holds 4 sigma at
       every corner.
     - residue_pair bench, row w2_pair_mismatch (pending); the headroom row
       and a linearity run with the pair offset at +-3 sigma come with the
       fix.
   * - 2
     - The same offset shifts the residue along the amplifier's curve. At
       +2 sigma the boundary term is 0.25 LSB at tt and 0.44 LSB at ss_cold,
       which takes the DNL budget past 0.9 LSB.
     - serious
     - Not fixed, as finding 1. A pair sigma of about 5.5 ps at tt and 4 ps
       at ss_cold is needed.
     - as finding 1; the dnl row on the model (pending).
   * - 3
     - At ss_hot the clear ends 2.5 ns before ref rises at 50 % duty. With
       ref high for 60 % of the period the clear ends 0.6 ns after ref
       rises, and a code unrelated to the DCO is reported valid.
     - serious
     - The pins table requires a ref duty cycle of 45 % to 55 %, which
       leaves 0.9 ns at ss_hot. A clear end that scales with t_c is the
       fix to make if a wider duty range is wanted.
     - Not run: transfer at ss_hot with a 55 % duty ref.
   * - 4
     - Arming now leads a stop at ref by only 14 to 39 ps, so a stop before
       ref is not converted and unr cannot assert; such a stop gives ovr.
     - minor
     - Kept and written down: a DCO edge before arming is not converted,
       and a period with no later edge reads as a missing stop. range_ps
       counts from 0 ps.
     - transfer bench: the period whose stop ends before ref gives ovr.
   * - 5
     - The arming NAND takes ref from the pin and could toggle in
       power-down.
     - minor
     - None needed. Its third input is the inverted clear, which sleep holds
       low in power-down, so the NAND output stays high.
     - power bench at ff_hot: front 0.003 uA in power-down with ref running.
   * - 6
     - The stretch LSB at tt is lost, 65.2 / 16 = 4.08 ps.
     - minor
     - None. The 0.17 um pfet of the coarse stage, which cuts its leakage
       30 times, costs about 2 ps of t_c. The stretch row gates nothing.
     - transfer bench, row lsb_typical.
   * - 7
     - The design as built no longer matched the changes (replica length,
       W1, arming lead, clear timing, power-down gating of ref).
     - minor
     - doc/design.rst rewritten.
     - none, a document

7. Review of a one-level residue selector
=========================================

To cut the tree's path-to-path offsets, a one-level selector was built in
place of the buffered tree: each tap drives a NAND with a static enable
(sf[j] and the binary-search decode of c equal to j), whose inverter pulls a
shared bus low through a wide nfet; the pull-ups are gated by the enable, and
one root inverter with a keeper drives residue_a. The dummy path is the same
circuit, enabled, on a bus of its own. On the tree bench (8 samples at tt)
it gave worst path offsets of 0.38 to 0.97 LSB against 3.5 LSB for the
buffered tree, and 16 uA against 36 uA. It was reviewed by reading the
specification and the plan and by scratch ngspice decks with kit devices,
without the real coarse line, arbiters or front. The findings below kept it
out of the design; the buffered tree stays until they are fixed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - no.
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - The clear drops c and sf about 50 ps before the line reset reaches
       the selected tap, so the enable falls with the tap high and the bus
       is left low, residue_a high. The next conversion from a lower tap
       starts with the bus at 0.67 V (0.57 V at ss_cold) and gives no
       residue_a edge. After a supply ramp the bus settles at 0.3 to 0.4 V.
     - serious
     - A pfet on each bus, driven by the clear and held in power-down,
       identical on both buses. A 1.0/0.18 pfet cured both cases in a copy
       and added 0.3 ps to every path and to the dummy alike.
     - To come with the selector: back-to-back conversions from a high tap
       to a low one at every corner, with residue_a checked low from the
       end of the clear to its edge.
   * - 2
     - Path offsets of 1.10 ps sigma between adjacent paths (0.27 LSB),
       worst 2.63 ps, which takes the DNL estimate to about 0.99 LSB against
       0.9. The gate's output pfet (0.49 ps) and the bus pull-down (0.34 ps)
       set about 80 % of the variance, the tap nfet 0.21 ps at 2.52 um.
     - serious
     - Enlarge the output pfet and the pull-down by area at the same W/L;
       they load no tap. Then bring the tap nfet back towards 1.3 um.
     - tree bench, row tree_path_mismatch with 8 samples.
   * - 3
     - The decoded enable rises 408 ps after sf at ss_cold (190 ps at tt),
       so an arbiter must resolve that much earlier than the second edge.
       At 23 ps of regeneration time constant, 190 ps costs a factor of
       about 3000 in the miss rate, which the arbiter bench does not see.
     - serious
     - Take sf straight into the tap gate (a NAND3 of tap, sf and the
       decode), build the decode from fast two-input gates, and count the
       enable delay in the arbiter bench's deadline.
     - To come with the selector: the arbiter bench's deadline less the
       enable delay at every corner; the stop stepped through the
       metastable point of tap j+1 at ss_cold with the decode of the
       captured c compared with the path used.
   * - 4
     - The bus was written as one lumped 10 fF. Split into 12 RC segments
       (100 um of met1) with the root at one end, the delay rises 0.16 ps a
       path, 1.7 ps from path 0 to 11, an INL bow of 0.42 LSB.
     - minor
     - Root driven from the middle of the bus, the wire written as
       distributed RC, the dummy's driver at the mean position.
     - tree bench on a distributed-wire netlist, and later on extraction.
   * - 5
     - The wider tap nfet raises t_c by about 1 % (1.26 um) to 5 % (2.5 um),
       so the LSB at tt moves from 4.1 to about 4.3 ps.
     - minor
     - Size the tap nfet as finding 2 allows, and load tap 12 and the front
       dummy stages with the same gate.
     - stage and trim benches, which load the chain as the converter does.
   * - 6
     - The specification and the plan describe a transmission-gate tree;
       the selector is a keeper-held bus.
     - minor
     - Recorded as a change against the plan in the design as built if the
       selector is taken.
     - none, a document

The review also checked three cases without a fault. For all 2048 patterns
of c[11:1] exactly one path is enabled, and it is the tap that the logic's
decode reports. The dummy path's nominal delay is within 0.13 ps of a
selected path's, and its mismatch against the path mean (-1.7 to +1.5 ps per
die) shifts the fine window without adding DNL. In power-down the selector
drew 65 nA at ff_hot.

8. Review of the corners and mismatch work
==========================================

The corners and mismatch work was reviewed by reading its netlists, benches
and records, by a clean-clone CI run and by short runs of single blocks and
of the whole converter. Its findings, and what was done with each, are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - no.
     - failing case
     - severity
     - fix
     - test or run
   * - 17
     - A flop that samples armed on the stop's rising edge decides at the
       edge that it passes, so an edge inside its aperture leaves up to
       tau ln(T0/delta) late. About 3 % of conversions at tt were more than
       1 LSB wrong and unflagged with the DCO phase spread.
     - serious
     - Built and run, not taken. A front that decides on the DCO's falling
       edge, half a period ahead of the edge that it takes (a master latch
       on the DCO high phase, a slave on the low phase), with a copy of the
       stop set gate and a NAND mutex that raise late when the taken edge
       leaves more than about 1 LSB behind its copy, and a start delay that
       places the taken window [a, a + T) inside the line, met range, lsb
       and function at every corner, but with it the supply current at tt
       was 420.5 uA (design notes, section 8, items 12 to 23).
     - `make arming` on that front at tt ran 32 of 63 conversions, all on
       their own edge and none wrong, but did not cross the converter's
       decision point; ss_cold was not run. The hazard stays open
       (signoff/pending, arming_metastability).
   * - 18
     - The transfer line mixed running-DCO samples with lone stops, whose
       latency differs by about 2 codes at ss_cold, which was the function
       miss there (3.25 LSB).
     - serious
     - Built with the front of finding 17 and not taken with it: every
       in-range sample a running DCO, at the window's ends and inside it, at
       417 ps and at the band edges (2402 and 2480 MHz), and lone stops,
       each one DCO cycle before its edge, for the range and their own
       offset against the line. The window of the front as built, from
       the arming sweep, is stated in doc/design.rst, sections 2 and 3.
     - transfer on that front at every corner: function 0.50 LSB at tt,
       0.33 at ss_cold, 0.39 at ss_hot, 0.83 at ff_cold and 0.65 at ff_hot
       (schematic, `signoff sim`). The row stays pending with the present
       front (3.25 LSB at ss_cold).
   * - 19
     - The amplifier layout put every device in one row and every net on
       packed channel tracks, about 100 fF on each latch node and 18.5 fF
       between the latches, and ta_gain was 25.9 % at ss_cold.
     - serious
     - Redrawn as two mirrored latch blocks with their loads above their
       devices, a vss shield between the latches and hand-assigned tracks.
       Each node carries 33.1 fF of wiring and none to the other latch.
       Each latch node still runs about 45 um, against about 15 um asked
       (signoff/pending, ta_core_node_wire), and with the extraction in the
       converter the supply current at tt read 418.0 uA, so the converter's
       benches simulate the schematic core
       (ta_core_extraction_in_converter).
     - signoff/ta_core.toml: drc, lvs, pex, ta_gain on the extraction at
       every corner, and the planted layout fault.
   * - 20
     - A current mismatch inside a latch integrates for about tau, so the
       gain sigma with the trim held is about 2.9 sigma_e; 0.6 % needs
       about 12 times the cross-nfet area.
     - serious
     - No more sizing. The row stays pending with its best figure; a
       background calibration of the gain is the next work.
     - ta_mismatch, 8 samples at tt (signoff/pending, ta_gain_mismatch).
   * - 21
     - The supply current at tt had no margin for layout (399.6 uA).
     - serious
     - Not met. The one-level selector did not save current (38.4 uA
       against 41.1 uA for the tree, its decode toggling at every decision
       and clear), and the front of finding 17, which opens the stop window
       at ref's rise, drew more with the window higher in the line. Neither
       is taken. Cutting the fine line (64.3 uA against 40 allotted) is the
       next lever.
     - power at tt (399.6 uA with the present design; 401.4 uA with the
       selector, 420.5 uA with the new front and the extracted core). The
       logic there is the kit's cell netlists without junction areas or
       wiring, so its share is a lower bound.
   * - 22
     - The residue offset row read one tap near tap 5, while the offset
       moves about 0.17 LSB a tap.
     - minor
     - Not done with the present front. On the front of finding 17 the
       residue bench placed its stops at the lowest, middle and highest
       taps that the taken window reaches and judged the worst (1.66 LSB at
       tt, 0.96 LSB at ff_cold); it comes with that front.
     - residue at every corner (to come).
   * - 23
     - The coarse arbiter's offset spread over 8 samples (0.016 ps) looked
       too small.
     - minor
     - Checked. The mismatch bench prints the threshold shifts drawn for
       the arbiter's input and cross pairs in each sample (-27.0 and +2.1 mV
       on the input pair in two samples at tt), and the arbiter is simply
       insensitive to them (design notes, section 4, item 9).
     - mismatch, 8 samples at tt: arb_input_dvth_mv and arb_cross_dvth_mv.

9. Review of the changed capture and selector
=============================================

The stop capture of finding 17 and the one-level selector were reviewed by
reading and arithmetic, given only the specification, the plan and a
description of the two blocks as built, without simulation. The findings
are below. Neither block was taken (section 8, findings 17 and 21), so the
findings are kept for the next attempt at them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - no.
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - A single stop pulse has one rising edge, and the capture needs a
       falling edge past the decision point before the edge that it takes,
       so a lone stop is never taken. The earliest taken edge of a running
       DCO (573 ps at tt) lies after t_unr (530 ps), so unr cannot assert.
     - serious
     - On that front, lone stops were driven one DCO cycle before their
       edge, so a falling edge precedes each one, and the design as built
       stated that the DCO must run from ref's rise.
     - transfer: range from lone stops on both sides of the window at every
       corner; a period with no stop reads ovr.
   * - 2
     - The late flag can miss a late capture at the release of the mutex:
       after a late capture both requests fall, the copy's wide release
       pfet lets it fall first, and the grant passes to go, which sets
       ontime. A capture up to the DCO high phase late (about 35 LSB at
       ss_hot) would then go unflagged. The designed lead of the copy (3 to
       7 ps) is also about 2 sigma of the pair's mismatch, so on a few
       percent of dies every code could be flagged.
     - serious
     - Not fixed. Set the late latch from "copy granted and go requesting"
       through the filter, and make the designed skew at least 5 sigma of
       the measured pair mismatch.
     - To come: a front bench that steps the slave's arrival through the DCO
       high phase in 1 ps steps, and a mismatch run of the flag pair at
       ff_cold and ss_hot.
   * - 3
     - The window's start a follows the DCO low phase, so it moves with the
       DCO duty, which nothing bounds; at 57 % duty and 2480 MHz the low
       margin at tt would be gone. At ff_cold both margins together are only
       about 140 ps.
     - serious
     - Not fixed. Bound the DCO duty in the pins table (the benches drive
       48 %), or decide on rising edges so that a does not depend on duty,
       and rebalance the start delay. With an 11 um start-delay resistor the
       top of the window lay 36 ps past the end tap at ff_cold and 9 ps at
       ff_hot; the resistor's share of the delay spreads less over the
       corners than gates do (1.36 against about 2 from ff_cold to ss_hot).
     - To come with that front: the window margins at every corner, at the
       duty bounds.
   * - 4
     - The slave's enable s_n rises one stage before s falls, so take can
       rise while s is still high and stop_set_n can show a runt at a DCO
       falling edge, which would set the stop latch a high phase early.
     - serious
     - Not fixed. Take the slave's enable from a stage after s.
     - To come: the lowest level of stop_set_n at every DCO falling edge,
       at every corner and in the mismatch run. On nominal devices the front
       alone showed no dip of stop_set_n below 0.8 of the supply before the
       capture at ss_hot and ff_hot, and the transfer's codes lay on the line
       at every corner.
   * - 5
     - A master that resolves slowly leaves a residual rate of late captures:
       about 120 ps to resolve at ss_cold gives 2e-4 to 3.5e-3 dropped codes
       for tau of 25 to 45 ps, periodic on a channel with few phases.
     - minor
     - An estimate from the front alone is in the design notes (section 8,
       item 19); the PLL must hold its last phase when valid is low.
     - To come: a model of the decision with tau from the ss_cold bench.
   * - 6
     - The background calibration cannot see its inputs on integer
       channels (2432 and 2464 MHz, one DCO phase) and sees only a few
       phases on others.
     - serious
     - For the calibration work: freeze the loop unless a histogram check
       passes, and expose its state.
     - The calibration's own benches.
   * - 7
     - The supply current was not recomputed for the new blocks.
     - serious
     - Measured: 420.5 uA at tt with that front and the extracted core,
       against 400 uA, which is why the front is not taken.
     - power at tt.
   * - 8
     - The polarity of r was not stated; dec must be low when the stop
       window opens.
     - minor
     - r follows ref (a NAND with pd_n and an inverter), and dec is r
       delayed by twelve inverters, so dec is low when the window opens.
     - the window locate on that front alone.
