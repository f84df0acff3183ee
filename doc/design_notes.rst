..  ----------------------------------------------------------------------------
..  design_notes.rst  design failures met, with cause and fix
..  ----------------------------------------------------------------------------

=======================
tdc: design notes
=======================

Each failure met while building the converter is kept here with its cause and
its fix. Figures are from schematic simulations at tt unless a corner is named.
Figures of trials that were not taken come from runs by hand of the named
bench on a copy of the tree holding the trial, not from a CI run.

1. Front and coarse line
========================

1. The first stop of a run was never captured. The stop latch powered up set,
   so the stop window stayed closed until the first clear. Cause: latches take
   an arbitrary state at power-up. Fix: rst_n low now sets the power-down
   synchroniser, which holds the clear, and every bench starts in reset.

2. The start edge and the arming of the stop latch were 260 ps late. The W2
   chain input and the clear chain input are long-channel gates of about 11 fF
   each, and both hung on the ref buffer. Fix: a 2/4 ref buffer, and the clear
   chain driven from an inverter of its own.

3. A stop at ref landed 2.4 coarse steps past tap 0, which left 9.6 steps of
   range (under 420 ps at ff_cold). A first correction added start delay and
   moved the boundary the wrong way, because a later tap 0 raises t_unr.
   Fix: a two-inverter start buffer and a five-stage stop path, which put
   t_unr near -1.5 t_c and the arming point near -45 ps.

4. The stop residue sat 38 ps early against t_c / 2, then 32 ps late after
   two minimum buffers were added. Fix: 1/2 buffers, which leave about 7 ps.

5. The coarse step was measured with the fine-line taps on the wrong rail,
   so the fine step came out at 41, 25 and 37 ps in turn. Fix: the stage
   bench reads the rising rail from stage 3 on, where the rails have met.

2. Simulation
=============

1. A front run of 36 ns took 85 s, because ngspice takes the print step as
   its largest time step. A 10 ps step was fast but moved edges by 2 ps.
   Fix: the whole-converter decks put a breakpoint grid of 10 ps on the active
   6.3 ns of each period, 100 ps elsewhere, and use KLU. Against a uniform
   5 ps step the coarse part moved by at most 0.5 ps and ran 2.8 times faster.

2. Parameters are not visible inside a .control block, so `val={vdd/2}` in a
   control-block meas fails. Fix: `let half = v(vdd)[0] / 2` and `val=$&half`.

3. .meas param lines in a deck that also runs from .control were evaluated
   twice, and the second pass failed. Fix: derived figures are computed with
   let in the control block.

4. The d_cosim bridges make ngspice cut trtol from 7 to 1 for the whole
   circuit. `set xtrtol=7` restores it, since the grid already holds the
   step in the active part. The gain in run time was small.

5. Whole-converter runs were killed by the kernel for lack of memory. Every
   run kept all node vectors (3 GB after a few periods), and the kit's device
   models take about 0.8 MB for each transistor, 2.1 GB for the converter and
   3.8 GB with the logic as kit cells. Fix: the decks save only the probed
   nodes, the benches start at most two runs, and CI runs two benches at a
   time.

6. Run folders given as relative paths broke by-hand runs, because ngspice
   runs inside the folder and the header path no longer resolved. Fix: run
   folders are made absolute.

7. A clean-clone CI run used 3.09 CPU hours in `signoff run`, over the
   2.5-hour budget. The nominal trim search was run again in each of the 8
   ta_mismatch samples and once more by power at tt, transfer's over-range
   periods ran on the fine grid though only their flags are read, and the
   residue bench simulated two power-down periods that the power bench
   already covers. Fix: a deck whose text, with its project includes
   expanded, has already run in the build gives that run's log (the trim
   search of transfer, ta and power at a corner, and the nominal search of
   every sample, whose header copy drops the unused seed). Transfer's
   periods that only have to read full scale with ovr run without the grid
   and leave t_unr and t_ovr to the others. The residue bench ends after
   its last conversion, and the power-down current is read in the first
   held period. The tree bench takes a 5 ps largest step in place of 2 ps.
   Single-corner schematic runs (`signoff sim signoff/tdc.toml`, one bench
   and corner each) gave the same figures where the deck was shared or
   unchanged (ta at ss_cold, ta_mismatch samples 1 to 3, residue at ss_hot,
   transfer at tt and ss_cold to 0.2 ps in t_ovr), fit_err 1.271 LSB in
   place of 1.216 at ff_cold, pd current 1.763 uA in place of 1.736 uA at
   ff_hot, and tree offsets within 0.02 LSB of the 2 ps step in samples 1
   and 2 at half the time. A PWL grid of 2 ps on the timed part of each
   tree slot and 20 ps elsewhere ran 1.7 times slower than the plain 2 ps
   step, and removing the grid from the residue bench's settling and
   power-down periods saved nothing, so neither is used. The next clean-clone
   CI still used 2.66 CPU hours with three benches at a time: the same
   residue deck took 283 s there against 208 s beside fewer runs, so up to
   six runs on the 8 cores cost about a quarter more CPU time each. CI now
   runs two benches at a time, and its clean-clone run on commit 34f49b9
   used 2.43 CPU hours in `signoff run`.

3. Time amplifier
=================

1. alpha was first set by a long-channel (1.15 um) slow inverter. It did not
   track the coarse step, so the gain ran 18 % high at ss_cold. The slow
   stage is now a short-channel inverter discharging a 24 fF MIM.
2. A stacked-nfet slow stage left a node floating between conversions, so
   the first conversion after reset was 20 ps faster. A single nfet
   (1.68/0.6) replaced the stack.
3. Each input pin drove two inverters, one with a long gate, so the tree
   edges grew to 700 ps and input thresholds became about 20 ps of offset.
   Each pin now feeds one small inverter.
4. Weak set drivers on large set-nfet gates gave slow, mismatch-sensitive set
   edges (150 ps). The drivers are now nfet 2/0.15 and pfet 4/0.15.
5. A 0.84 um reset pfet left the 300 fF latch nodes unsettled after 3 ns low,
   so each conversion depended on the one before. The pfet is 4 um, and the
   inputs must stay low at least 5 ns, which the converter gives.
6. A minimum-size output gate with a low threshold moved the output by about
   3 ps per mV of threshold, because the latch node falls slowly. It now uses
   1.5/0.5 and 0.75/0.5 devices.
7. A series-nfet detector read latch 1's winner on its top device and latch
   2's on its bottom device, which gave a 265 ps offset. Symmetric detectors
   replaced it.
8. A trim MIM switched at its bottom plate to vss floated below ground and
   clamped on the junction, so the gain depended on the previous conversion.
   Each trim cell now switches on the top side.
9. A 6-bit linear bank with steps below 1 % spans a gain ratio of at most
   1.63, short of 6.5 to 11 (1.69). The bank spans 7.34 to 11.30 at tt, with
   about 10 % margin to the target at ss_cold (code 63) and ss_hot (code 0).
10. PWL times with 5 significant digits lost 10 ps late in a run, and
    absolute meas times with 7 digits lost 0.1 ps. The bench writes PWL times
    in ps and measures differences with trig and targ.

4. Arbiters and tree
====================

1. tau was 37 ps at tt with 0.84 um cross-coupled devices, because the input
   devices and filter loaded the pair. Wider cross-coupled devices (2.52 um)
   and minimum filter pfets gave 23 ps.
2. tau was 107 ps at ss_cold with standard-Vt cross-coupled devices, whose
   gates sit near threshold at 1.62 V and -20 C. Low-Vt devices give 30.9 ps
   at ss_cold and 21.2 ps at tt, with no leakage path at rest.
3. Four passive transmission gates in series took about 400 ps, 330 ps of it
   RC. Each level is now buffered, which keeps the total near 418 ps. The
   buffers add path mismatch (design review, section 3).
4. `>` and `<` in an ngspice `let` redirect output, so the error count was
   silently wrong and a stray file appeared. Use `gt` and `lt`.
5. reltol 1e-5 let the -1 fs point at ss_cold resolve to the wrong side.
   The tau bench uses reltol 1e-6, abstol 1e-14, vntol 1e-8.
6. The coarse arbiter's offset read 1.52 ps sigma over 8 samples, but
   widening any device group of the arbiter four times left every sample
   within 0.05 ps. The spread came from the bench's own drivers, whose
   mismatch changed the shape of the tap edge. Fix: the drivers sit in a
   subcircuit with its own MC_MM_SWITCH=0, which makes only its devices
   nominal, and the arbiter's own offset reads 0.02 ps. A 19 % wider
   tap-side input nfet moved the balance by only 0.2 ps.
7. With nominal drivers the fine arbiter's own offset read 2.0 ps sigma,
   against 1.3 ps. Four times the width of one group at a time gave 1.0 ps
   (input nfets), 0.54 ps (cross nfets), 1.7 ps (cross pfets) and 2.1 ps
   (input pfets). Cross nfets 2.52 wide gave 0.86 ps and load no fine tap,
   but the 32 arbiters then raised the supply current at tt from 399.6 to
   410.9 uA (clean-clone CI run), past its 400 uA limit. The change was
   taken back, and the row stands in signoff/pending until current is
   found for it elsewhere.

8. The tree bench (`python3 -m tdc.tree`) puts each of the 12 paths in turn
   against the dummy path. The buffered tree gave a worst path offset of
   0.12 LSB on nominal devices and 3.53 LSB at seed 3 at tt, with 500 ps of
   delay and 36 uA. A one-level selector onto a keeper-held bus (design
   review, section 7) gave 0.045 LSB nominal and 1.14 LSB at seed 3 with
   0.84 um tap nfets, then 0.38 to 0.97 LSB over 8 samples with 1.26 um tap
   nfets, 163 ps of delay and 16 uA. Its bus floated low at ss_cold when the
   selection changed before the tap fell, which a keeper cured, and the
   review found that the clear leaves it low as well. The mismatch split
   was read two ways: with the other devices nominal, the tap nfet alone
   gave 1.07 ps at 0.84 um, while 10 mV offsets on single devices put the
   gate's output pfet and the bus pull-down ahead of a 2.52 um tap nfet.
   The selector is not taken until the review's findings are fixed.

9. The coarse arbiter's offset spread over the 8 samples was 0.016 ps
   sigma, which looked too small. The mismatch bench now prints the
   threshold shift that each sample drew for the arbiter's input pair and
   cross pair (tap side less stop side). Two samples at tt (`signoff sim
   signoff/tdc.toml mismatch --corner tt --samples 2`) drew input pairs of
   -27.0 and +2.1 mV and cross pairs of 13.5 and 20.8 mV, yet their offsets
   differed by 0.01 ps, so the devices do vary and the bench reads c, the
   output that the logic captures. The arbiter is simply insensitive: on
   nominal devices a 50 % wider tap-side input nfet moved the balance by
   0.55 ps and a doubled tap-side input pfet by 0.74 ps, because the pair
   decides after both inputs are fully on, where 30 mV is a few percent of
   the drive.

The one-level selector of item 8 was then rebuilt with the review's
findings fixed (design review, section 7) and run in the converter with
the front of that time. Items 10 to 18 were met on the way. It was not
taken: it drew about as much current as the buffered tree, and with it
the arbiter miss rate and the residue offset missed rows that the tree
meets (items 15, 16 and 18). Its figures come from `signoff sim` runs on a
copy of the tree holding it.

10. A tree bench sample of the selector took about 6 minutes, against about
   2 for the buffered tree, because the dummy bus carried eleven whole paths
   (decode, gate and driver) to copy the main bus's load. An unselected path
   shows the bus only its driver, so the dummy's off paths are now drivers
   alone, and a sample takes about 4 minutes.

11. The first cut of the fixed selector (tap nfet 1.26 um in a NAND3 on 4 um
    sf and decode nfets, output pfet 5.04/0.27, 2.25 times the area of the
    trial's at the same W/L, bus pull-down 9/0.15, bus wire of minimum
    width) gave worst path offsets of 0.52 to 1.13 LSB over 8 samples at tt
    (tree bench, run by signoff sim) and 22.2 uA. A nominal run read the
    stages of path 0: tap to gate 36 ps, gate to driver 70 ps, driver to bus
    45 ps, bus wire 3.5 ps against 0.3 ps for the middle paths, root 49 ps.
    The longer output pfet had made its stage the slowest, and the wire
    bowed the end paths about 3 ps late. Fix: output pfet 6.72/0.18 and a
    bus 0.56 um wide (about 2 ohm a segment).

12. With those two changes the tree bench gave 0.37 to 0.75 LSB over the
    8 samples (6 of 8 above 0.45) with 162 ps of path delay and 22.6 uA.
    The spread of the 12 offsets within a sample stayed near 1.5 ps. By
    the review's split scaled to these sizes, the 1.26 um tap nfet, now
    under a gate load twice the trial's and in a three-high stack, had
    become the largest term. Fix: tap nfet 2.52 um on 6 um sf and decode
    nfets.

13. With the 2.52 um tap nfet the tree bench gave 0.18 to 0.47 LSB over the
    8 samples, with sample 1 alone above 0.45 (0.471 LSB, path 0 2.0 ps
    from the mean), 146 ps of path delay, 23.4 uA and t_c 68.0 to 68.5 ps
    against 66.1 to 66.7 ps with the 1.26 um nfet. The same sample and path
    were the worst in all three sizings (5.2, 4.0 and 2.0 ps), falling with
    the tap nfet's area. This is the third recorded attempt, so
    tree_path_mismatch stays pending with 0.47 LSB as its best figure, and
    the per-step offsets are left to the logic's correction.

14. The arbiter bench's decode delay was first read from the timing deck's
    arbiters, whose hold latches are cleared only by the front's clear, so
    a latch could start set from the operating point and its c never rose
    (ff_hot: the measure found no trigger). The decode is now driven by an
    arbiter of its own that a clear pulse resets at the start.

15. With the decode built from two NAND2 gates and a NOR2 on c and cb, the
    arbiter bench put the miss rate at 1.4e-11 at tt and 9.3e-11 to
    3.1e-10 at the other corners, against 1e-12. The decode took 214 ps at
    tt and 323 ps at ss_cold from cb, and cb itself falls about 160 ps
    after c, a stage of the hold latch later. A late c of tap j+1 must
    deselect path j through that cb. Fix: the next tap's c enters each
    decode directly, on a 1.68 um nfet of a NOR3 after the two NAND2 gates,
    and the bench counts the deselect from c plus one coarse step, or the
    select of path j+1, whichever is later. The deselect then took 72 ps at
    tt, but the select through the NAND2 and the NOR3's series pfets took
    234 ps at tt and 375 ps at ss_cold, and the miss rate read 1.0e-11 at
    tt, 4.7e-11 at ss_cold and 1.5e-11 at ss_hot. The NAND2 nfets were made
    1.26 um and the NOR3 pfets 4.2 um for a faster select, which took it to
    185 ps at tt and 298 ps at ss_cold, and the miss rate to 1.2e-12 at tt,
    3.9e-12 at ss_cold and 2.9e-11 at ff_hot (ss_hot and ff_cold were not
    rerun). A select in one stage, which needs the
    arbiter's early complement of c, or a longer W2, is still to be made.

16. The residue offset moved about 2.2 LSB up with the selector: 3.69 LSB
    at tt (tap 5), 2.06 at ss_cold, 5.03 at ss_hot, 2.64 at ff_cold and
    4.55 at ff_hot (residue bench, signoff sim; tt, ss_cold and ss_hot with
    the first decode of item 15, ff_cold and ff_hot with its NOR3),
    against 1.52 LSB at tt and -0.08 to 3.28 with the buffered tree. The
    front's W2 trim (the 0.2 um entry inverter of the start side, section 8
    item 7) was set for the tree's balance of path and dummy, and ss_hot and
    ff_hot now miss the +-4 LSB row. The tree bench puts the selector's path 0.6 ps
    ahead of its dummy on average, so the shift comes from the converter's
    own loads, which were not isolated. The fix, a longer entry inverter in
    the front (about 0.23 um by the slope of item 7), was not made, because
    the front was being rebuilt at the same time.

17. With the trial selector the first conversions after reset read one
    coarse step high at ss_cold and ss_hot (section 8, item 11). With the
    selector as built and the committed front the transfer bench gave 13
    and 25 for the first two conversions at ss_cold (-6.7 and 63.0 ps, on
    the line of the rest, fit error 2.875 LSB) and 11 and 23 at ss_hot
    (-7.1 and 62.7 ps, fit error 1.255 LSB), where the trial had read 24
    and 40 (signoff sim transfer at each corner, schematic). The cause was
    first put on the bus state after reset: in the trial each pull-up was
    gated by sf and the decode together, so no path held the bus until an
    sf rose. The residue bench does not confirm it. Run by hand at ss_cold
    on a copy holding the trial selector, and on a copy of the selector as
    built without its clear pfet, residue_a stayed below 0.1 mV from the
    end of each clear to the next edge, from reset and from tap 11 down to
    tap 3, and both converted normally (note that this bench releases sleep
    from the start, unlike the transfer). The other difference found is
    the trial's enable, which put sf at the top of a five-high stack and
    rose up to 408 ps after it at ss_cold; the selector takes sf straight
    into its NAND3. Which of the two made the step was not isolated.

18. The power bench at tt with the selector (trim code 17) gave 401.4 uA,
    past the 400 uA limit (399.6 uA with the tree). The selector drew 38.4
    uA against 41.1 uA for the tree, not the 16 uA of the trial, and the
    coarse arbiters 40.0 uA against 35.8 uA. The decode walks up the paths
    as the arbiters resolve and back down at the clear, and the decodes,
    their 6 um nfets in the input gates and the wide NOR3 pfets of item 15
    toggle at each step. Not fixed: a decode that changes only once a
    conversion, or smaller decode and sf nfets, is the way back under the
    limit.

5. Logic
========

1. `ref` and `cell` are SystemVerilog keywords. The port is `ref_clk`,
   renamed to `ref` in synthesis, and the gate instance is `gate_cell`.
2. read_slang put bus ports first, which scrambled the SPICE pin order. The
   synthesis reads with read_verilog -sv and checks the pin order.
3. write_spice left the cells' supply pins open, because Liberty cells have
   none. The script builds blackboxes in the kit's SPICE pin order and ties
   VPWR and VPB to vddd, VGND and VNB to vss.
4. ngspice's Icarus shim carries 32 bits a port and gives the first node to
   the leftmost bit, so one 48-bit input vector came out unknown. The wrapper
   has two ascending input ports.
5. The `.param vddd` is not visible in `.control`, so a threshold written with
   it read every bit as 0. Thresholds in control blocks use `v(vddd)[0] / 2`.
6. An rst_n edge at time 0 was missed in Icarus, which left unknowns until
   the first falling edge of ref. The benches assert reset at 0.1 ns.

6. Benches
==========

1. The kit's buffer, with its high-Vt pfets, took 75 ps off the low phase of a
   2.4 GHz stop at ss_cold, and the stop path's minimum first gate took the
   rest, so the stop never looked low and the converter armed only after the
   DCO burst. Transfer at ss_cold lost every running-DCO period. Fix: ref and
   stop are driven by a balanced inverter pair of the bench's own, and the
   stop's first gate is 0.84/0.84.

2. The first near-tap run stepped the requested interval across the tap, but
   the bench drivers put the pins 10.6 ps earlier, so the 41 stops all fell
   8 to 12 ps before tap 6. Its codes (96 and 97, none flagged) said nothing
   about the tap. Fix: the near-tap bench measures the driver skew in its
   locating run and adds it to every requested interval.

3. A transfer run at ff_cold stopped with a time step too small on the branch
   of the ideal source that held trim5. The trim switch gates kick back on the
   pin when the latch nodes move. Fix: the benches drive each trim pin through
   1 kOhm, as a register would.

7. Corners, current and power-down
==================================

1. The coarse line alone leaked 2.35 uA at ff_hot. With the line resting low,
   the second inverter's 4.0/0.15 pfet of each of the 15 stages is off with
   the full supply across it. A pfet_01v8_hvt in its place leaked 2.3 nA but
   made t_c 70 to 74 ps at ff_cold and ff_hot, slower than the 66.5 ps at tt,
   because the kit's hvt pfet at ff runs slower than at tt. The fine line
   would not track that. A 4.0/0.18 pfet made t_c 18 % slower. Fix: the
   second pfet is 5.0/0.17, which leaks 79 nA for the whole line at ff_hot
   and keeps t_c at 65.2 ps at tt.

2. With the first pfet cut to 2.0 um, to take gate load off the stage before,
   t_c fell to 60.8 ps but the falling edge took 90 ps a stage. At tt the
   converter gave fine codes 1 and 0 for intervals of 300 and 420 ps. The low
   pulse of each tap shrank by 29 ps a stage, so the stop-first outputs of the
   upper taps rose after their second edge and residue_a left late. Fix: the
   first pfet is 4.0 um again, which makes the fall 66.1 ps against a rise of
   65.2 ps.

3. The 13 arbiters and their tree gates leaked 4.4 uA at ff_hot. Fix: every
   arbiter pfet outside the NAND pair is 0.18 long, and those that pull the
   resolved edges up are 30 % wider, which brings the line and the arbiters
   to 126 nA. The tree gates' 2.0/0.15 output pfets made the other 1.24 uA,
   and every pfet of the tree is now 0.18 long. At ss_cold the longer pfets alone had raised the arbiter miss
   rate from 4.3e-13 to 9.2e-10, with the outputs 65 ps later.

4. Tap 12 drives no tree gate, so the last coarse stage ran 2.1 ps fast,
   0.54 LSB at the top boundary. Fix: a tree gate of the same kind loads
   tap 12 in tdc_core.

5. The trim search took 225 s at tt once its chains were loaded as in the
   converter, because the idle chains were simulated through every trial.
   Fix: the chains run in an ngspice session of their own, and the search
   takes their t_c and t_f. The search now takes 48 s.

6. The whole-converter decks held a 10 ps grid up to the amplifier inputs
   and 40 ps to the end of the fine line. A 20 ps and 80 ps grid gave the
   same codes at 0, 150, 300 and 420 ps at tt, with the pin intervals within
   0.3 ps, in 27 % less CPU time. The decks use 20 and 80 ps.

7. The mismatch bench's stop driver ended on a single inverter, so the stop
   fell while the tap rose and the balance search failed. The driver is now
   two inverters.

8. At ss_cold the arbiter bench put the balance point beyond its +-20 ps
   search, so a point 1 ps from the found balance resolved to the wrong side.
   The search spans +-60 ps, fails when the balance lies at its edge, and
   each run is 4 ns long so that a slow output has resolved.

9. The power-down run at ss_cold had stopped on singular-matrix warnings of
   its operating point, at nodes of devices that are all off at -20 C. Once
   the power-down periods ran without the fine grid and the pfets were
   lengthened, the run ended without a warning (0.81 uA). Which change cured
   it was not isolated.

8. Stop residue and front
=========================

1. The stop residue moved 9 fine codes between tt and ss_cold. The start side
   crossed its W2 chain with a rising input into the pulse NANDs, the stop side
   with a falling input into almost no load. Fix: the stop side enters a W2
   chain of its own with a rising edge, then the pulse NANDs and a coarse
   stage copy into tap-like loads. The residue bench puts the offset within
   2 LSB of its tt value at every corner.

2. A long first stop gate (L 1.0, then 0.35) could not swing within the DCO's
   217 ps low phase at ss_cold, so the stop was never captured. The gate is
   0.15 long again.

3. With a 0.84 um arming stack the arm latch never set within a DCO low phase
   at ss_hot. The stack is 1.26 um, with a 2.0 um pfet in the latch.

4. A faster W2 chain shortened the low phase between W1 and W2. Tap 5's
   stop-first output then rose after its second edge, and the residue came
   about 15 ns late. At ss_cold a short low phase also moved the offset by
   -7 to -14 LSB from tap to tap. Fix: W1 is taken after the first stage of an
   11-stage chain.

5. Taking the capture from s_n through a NOR3 added 90 ps and moved a stop at
   ref to about 3 coarse steps past tap 0. The change was taken back.

6. The residue bench first placed its DCO stops by the latency of a single
   pulse, 12 ps early. It now calibrates on a running DCO.

7. With the W2 pair built, the residue offset was +4.8 LSB at tt. The second
   entry inverter of the start side is 0.2 long, which puts it at +1.5 LSB.

8. The arming sweep (`make arming`, tdc/arming.py) stepped a 2.4 GHz stop by
   0.1 ps over +-3 ps of the arming point with the logic in the loop. On
   the front as built 48 of 61 codes at tt (arming point -47.6 ps, code 25)
   and 61 of 61 at ss_cold (-57.6 ps, code 48) were wrong and unflagged:
   an edge just past the arming point read 29 down to 6 at tt where about 0
   was due. Run on the front alone, such an edge reaches stop_level up to
   95 ps late at 0.1 ps past the arming point and 18 ps late at 5 ps,
   because it meets the stop latch while the arm latch is still resolving,
   so the capture is timed by ref and armed rather than by the stop.

9. Three fronts were tried against it. Taking the arm decision on s_n with
   three ref-gated settling stages before the stop latch lost every DCO
   edge at ss_cold, because s and the gate signal overlapped for only
   116 ps. A NAND of the gate and arm_n in the latch, with 3:1 settling
   stages, caught the ss_cold edges but left taken edges 68 ps late at
   0.1 ps and drew 0.7 uA more. Delaying ref to the arm gate by two
   inverters cut the late tail to 8 ps at tt but moved the arming point to
   -15 ps and left ss_cold wrong. No sizing removes the tail. The fix to
   build is a capture that samples armed on the stop's rising edge.

10. The transfer's scatter at ss_cold comes from the stop path. With a
    running DCO its 217 ps low phase does not let the first gate and the two
    stop inverters settle, so a DCO edge reaches stop_level 11.7 ps (about
    2 codes) earlier than a lone stop edge, against 3.6 ps at tt. The
    transfer bench drives the intervals up to 300 ps with a running DCO and
    those from 380 ps up with a lone stop, so the upper samples sit about 2
    codes below the line of the lower ones. The residue offset per tap
    (`python3 -m tdc.residue --taps 1 3 6 9 11`) moves linearly, from 2.38
    to 4.16 LSB at tt and 0.71 to 2.37 LSB at ss_cold, and the fitted line
    absorbs it. The stop-first outputs lead the second edges by 380 ps or
    more at every tap.

11. Wider stop stages (first gate 0.84/1.26, the three inverters up to
    0.84/2.0) settle within the DCO's low phase: the difference between a DCO
    edge and a lone edge fell from 11 to 12 ps to 3 to 4 ps at ss_cold and
    from 8 to 10 ps to 2 to 4 ps at ss_hot, and the transfer at ss_cold gave
    0.62 LSB. They draw 6 uA more at tt, because they toggle at the DCO rate
    through the window, which the supply row cannot take with the present
    tree. Run together with the one-level selector of section 4 item 8, the
    amplifier sizes of section 10 item 8 and the wider fine arbiter of
    section 4 item 7, the transfer gave 0.77 LSB at tt and 0.62 at ss_cold,
    but 15.4 LSB at ss_hot, where the first two DCO conversions read 24 and
    40, one coarse step above their place. The committed front with the
    selector showed the same step at ss_cold. Its cause is not found, so
    none of these changes is taken yet.

A stop capture that decides on the DCO's falling edge, half a period ahead
of the edge that it takes, with a late-capture flag and a start delay, was
built and run in the converter (items 12 to 23). It was not taken, because
with it the supply current at tt rose past its limit (item 23). Its figures
come from `signoff sim` runs on a copy of the tree holding it.

12. The capture decides on the DCO's falling edge (design review, section 9).
    A first flop of the three-latch kind (six NANDs) had to pass three gates
    in each DCO high phase after its clock fell, and at tt its D path
    settled only as the next falling edge arrived, so every taken edge came
    late. Because ref stays high for the whole window, the master and the
    slave only need to set, so each is now a set-only NAND latch cleared by
    the clear, with two gates from clock to take.

13. Minimum inverters from s0 to s, loaded by the flop's clock inputs, made
    90 ps edges and a runt of the DCO's 200 ps high phase at ss_hot. They
    are 1.0/2.0 and 1.68/3.36 now. They toggle only while the window is
    open, about one nanosecond a period.

14. The late mutex first read every taken edge as late. Its filter loaded q1
    with gates and q2 with a source, an offset of several ps; it is mirrored
    now. The copy's pulse then released too slowly to let the mutex recover
    within the DCO low phase, so the copy won at ss_hot and ss_cold (a
    403.2 ps DCO at ss_cold, and lone stops armed 120 ps ahead). Fix: a
    3.36 um release pfet on the copy gate and 1.68 um pfets in the mutex.
    Wider pfets on the stop set gate itself loaded stop_set_n so much that
    the stop latch no longer flipped within a DCO high phase at ss_hot, so it
    keeps its 0.42 um pfets. With 0.3 fF on the copy's input the copy reaches
    the mutex 3.4 to 6.5 ps after the taken edge at ss_cold and 7.2 ps at tt
    (front alone, 4 DCO phases), about one LSB.

15. A start delay of inverters could not place the window inside the line at
    both ff_cold and ss_hot. The window starts at the DCO's fixed low phase
    plus the decision delay, while the line scales with the corner. On the
    front alone the window start less tap 0 (at the stop pin) was 200 ps at
    ff_cold, 142 ps at tt and 84 ps at ss_hot with inverters only, and the
    line must hold the 417 ps window in 551 ps at ff_cold. Most of the start
    delay was then made a res_high_po resistor (0.35 x 11 um) into a 4 x 4 um
    MIM, and the decision chain given twelve inverters. The kit keeps
    passives nominal at its transistor corners, which the front-alone bench
    used, but the sign-off corners take high passives at ss and low ones at
    ff. In the converter at ss_cold tap 0 therefore came 146 ps later than
    on the bench, and the window started 35 ps below tap 0 (transfer,
    ss_cold). With every delay scaling, the window start less tap 0 is the
    DCO low phase (217 ps) plus k Y, where k is the corner's delay factor
    (0.74 at ff_cold, 1.4 at ss_cold) and Y the decision and stop path less
    the start path at tt. It must lie between 15 ps and the range less the
    window less 15 ps at every corner, which leaves Y between about -144 and
    -132 ps. The transfer runs gave Y near -175 ps at tt and -180 ps at
    ss_cold.

16. The front-alone deck stopped with a time step too small on the stop
    source's branch at a later edge of ref, with a maximum step of 10 ps. A
    maximum of 20 ps (or 5 ps) runs. The window and arming decks use 20 ps.

17. Lone stops first armed on a fall 120 ps ahead of them and were all
    flagged late, see item 14. A lone stop is now one DCO cycle ahead of
    its edge, so it is taken from a on, like a running DCO's edge.

18. `make arming` was rewritten for the new decision point: the front alone
    brackets the window start a and bisects it to 0.2 ps, then the whole
    converter with the logic in the loop converts a running 2.4 GHz DCO
    whose edge steps by 0.1 ps over a +-3 ps. At tt the front alone put a at
    582.4 ps (stop latency 448.6 ps). The converter run was stopped after 4
    of its 8 runs for lack of time: the 2 references and the 30 points from
    a - 3.0 to a - 0.1 ps all took their own edge (codes 18 and 19, the
    reference 90 ps later read 40 and the next edge 117), none flagged and
    none wrong. So the converter's decision point lies more than 3 ps before
    the front-alone one, probably because the converter deck runs with
    xtrtol 7 and a 100 ps maximum step outside its grid, and the sweep did
    not cross it. ss_cold was not run. The decision point must be located
    in the converter's own deck before the sweep means anything.

19. Residual rate, by arithmetic from the front-alone bisection at tt. A
    phase 0.2 ps past the decision point was taken 6.7 ps late and one
    0.4 ps past it 0.8 ps late. With t_late = tau ln(d0 / d) these give
    tau = 8.5 ps and d0 = 0.44 ps, two points only, so the figures below are
    estimates. A capture later than the flag's threshold (about 7 ps at tt)
    needs the phase within 0.19 ps of the decision point, 4.6e-4 of a
    uniformly spread DCO phase, and is flagged and dropped. A capture late
    by more than 1 LSB (4.1 ps) but less than the threshold is not flagged
    and needs the phase between 0.19 and 0.27 ps past the point, 1.9e-4 of
    conversions, each at most 1.75 LSB wrong. Late captures of more than
    the threshold are unflagged only if the mutex misjudges a lead larger
    than its bias, which its offset (not measured) decides.

20. With the start delay driven straight from r (two inverters fewer), the
    transfer at ff_cold put the window at [469, 886) ps against t_unr 269 ps
    and t_ovr 850 ps: 200 ps to spare below and 36 ps past the end tap
    above, so the top of the window reads over range. The line's range
    there is 580 ps, 163 ps more than the window, so the start must come
    about 100 ps later at ff_cold while at ss_cold (high passives) it came
    35 ps too late. A start delay whose corner spread matches the decision
    path's, built from the same gates as the stop path rather than a poly
    resistor, is the next step. With this start delay ss_cold gave 139 ps
    below and 559 ps above the window, 0.33 LSB of fit error and a lone-stop
    offset of 0.57 LSB (transfer, ss_cold). tt was not rerun with it.

21. The front draws more, not less. The residue bench at tt (schematic,
    trim code 32, running DCO) read the front's supply at 59.52 uA against
    58.51 uA for the front before this work, run the same way. The window
    that now opens at ref's rise saves the DCO's toggling of the stop path
    for about 8 ns a period, but the wider stop inverters, the twelve-stage
    decision chain, the flop, the copy gate with its 3.36 um pfet, the
    mutex that toggles every DCO cycle in the window, and the start delay's
    MIM and slow ramp take more than that. By arithmetic the supply at tt
    is then about 400.6 uA against the 400 uA limit; the power bench was
    not rerun.

22. With the present front at tt (schematic, signoff sim, one corner each):
    wakeup 78.23 ns with no wake error, arbiter miss rate 1.2e-15, residue
    offset 1.67 LSB and lowest stop_residue -75.7 mV. ss_hot and ff_hot were
    not run for any bench, and the power bench was not run.

23. With the 11 um start-delay resistor the transfer bench gave window
    margins (below, above) of 151.5 and 215.2 ps at tt, 133.3 and 549.3 ps
    at ss_hot and 208.7 and -9.1 ps at ff_hot. A 14 um resistor gave 144.9
    and 18.0 ps at ff_cold but 8.4 and 674.1 ps at ss_hot. By interpolation
    no resistor length leaves more than about 13 ps at both ends, so a
    start delay that spreads less over the corners is still needed. Over
    the five corners the transfer met range, lsb and function: fit errors
    of 0.50 LSB at tt, 0.33 at ss_cold, 0.39 at ss_hot, 0.83 at ff_cold and
    0.65 at ff_hot (11 um), every in-range sample on a running DCO. The
    power bench at tt, with the extracted amplifier core
    of section 13 cut to alpha of 3.0 t_c, gave 420.5 uA against 400: front
    60.7, coarse line 58.7, coarse arbiters 42.1, tree 38.7, amplifier
    81.4, fine line 64.2, fine arbiters 17.3 and logic 57.5 uA, against
    58.1, 58.7, 35.8, 41.1, 75.6, 64.3, 18.3 and 47.7 uA before. The window
    sits higher in the line than the old [-22, 395) ps, so more arbiters and
    more of the logic toggle in each conversion. The front is therefore not
    taken until the current is found, as the review of the corners work
    asked first (design review, section 8, finding 21).

9. Fine side
============

1. The symmetric fine stage scaled down to 0.84/1.68 made t_f 59 ps, because
   the fixed 1 fF wire and the tap loads dominate its nodes, and the trim
   target rose to 15, beyond the bank. Fix: each rail's inverter is sized for
   the one edge that it makes in a conversion.

2. Keeping only the cross-coupled devices that help each edge left the rails
   one inverter apart, and the steps alternated between 16 and 40 ps. All four
   devices are kept.

3. The fine mismatch deck lost its search results, because `let` after a
   `tran` writes into the transient plot and `destroy all` removed it. The
   vectors are now made before the first `tran`.

4. The fine arbiter's balance search window was too narrow for the slow
   sample edge, whose balance lies near -190 ps of source skew. The window
   is centred on it.

5. The planted coarse-stage fault stopped applying once the stage's second
   pfet became 5.0/0.17, so signoff could not run it. The patch now slips
   the decimal point of the new length (1.7 for 0.17).

10. Time amplifier
==================

1. The set drivers and output inverters of ta_core leaked 1.19 uA at ff_hot.
   Their pfets are 4.8/0.18 and the trim-complement pfets 0.5 long, which
   brings ta_core to 0.17 uA. The longer set drivers cut the gain at a given
   code by about 6 %, and putting the slow-path pfets at 0.18 raised alpha by
   6 %, so those stay at 0.15.

2. A slow path made of coarse-stage copies made alpha follow t_c (4.11 t_c
   at tt, 4.10 at ss_cold), but the gain at a fixed code then spread 1.4 to
   1.7 times over the corners, more than the bank covers with steps below
   1 %. The latch's tau does not track t_c: a long nfet latch gains gm at
   cold, a pfet latch loses it. No latch that tracks was found, so the slow
   stage that discharges a MIM through a long nfet stays. alpha is 2.25 t_c
   at ss_cold against 2.68 at tt, and ta_gain at ss_cold is 4.56 %.

3. A short-channel slow nfet made alpha track (3.87 and 3.83 t_c at tt and
   ss_cold) but its offset time spread about 10 % over three seeds. It was
   not taken.

4. With a 5 ps step the sweep's input edges moved by up to 0.15 ps, which put
   up to 2 % on single incremental gains. The sweep runs on a 2 ps step.

5. Seed-by-seed figures of the amplifier mismatch bench moved when its deck
   changed, because the chain devices took mismatch draws ahead of ta_core.
   The sample deck holds no chains, and seeds are compared within one deck
   form only.

6. The gain sigma with the code held was 2.76 % and its dominant term was
   not known. A run with one device group mismatched at a time (seeds 1 to
   4 at tt, code 25 searched on nominal devices and held, subcircuit-local
   MC_MM_SWITCH=0 on the others) gave the RMS gain deviations below. The
   slow-stage MIM, first suspected, is negligible.

   =====================================  ==============
   group with mismatch                    gain deviation
   =====================================  ==============
   latch set nfet, 3.0/0.4                1.71 %
   latch cross nfet                       1.03 %
   output first stage                     0.73 %
   slow nfet                              0.53 %
   set drivers                            0.40 %
   slow pfet and pre-inverter             0.31 %
   bank switches and MIMs                 0.17 %
   fixed load MIM                         0.11 %
   set pfet, cross pfet, slow MIM, input  below 0.11 % each
   =====================================  ==============

   Cross nfets of 5.6/2.52 and input inverters of 1.26/2.52 at L 0.3, with
   the fixed MIM cut to 7.55 x 7.55 for the cross gates' load, gave a gain
   sigma of 2.47 % (ta_mismatch, 8 samples at tt, code 25) and an input
   offset sigma of 6.2 ps, from 12 ps.

7. A larger set nfet cuts the largest term but moves the gain's corner
   spread beyond the bank. Set nfet 8/0.3 with cross nfets 7.92/3.56 and no
   fixed MIM gave 1.33 % at tt, but code 63 reached only a gain of 7.41 at
   ss_cold against 8.38, because a load made mostly of gate capacitance
   shrinks at ss. Set nfet 6/0.8 put tt at code 0 (8.53 against 8.23), and
   with the fixed MIM cut to 6.74 ff_hot at code 0 (9.32 against 8.15). A
   doubled output stage alone left 2.39 %. The present sizes span codes 14
   (ff_hot) to 54 (ss_cold), so the bank needs more reach, or the gain
   better corner tracking, before the set nfet can grow.

8. The new sizes widened the gain's corner spread, so at the crossings the
   trim search ended on code 0 at ff, 1.62 V and 85 C (8.33 against a target
   of 8.12) and on code 63 at ss, 1.98 V and -20 C (8.25 against 8.39). The
   bank's MIM areas and switch widths were made 1.3 times larger, so a step
   is about 1.7 fF, and the fixed MIM cut to 88 fF (6.52 x 6.52) to centre
   the codes. The ta bench then gave code 7 (1.95 %) at ff, 1.62 V and 85 C,
   and 3.14 % at tt and 4.21 % at ss_cold, against 2.80 % and 3.89 % before,
   because more of the node is now gate capacitance. With these sizes and
   nothing else changed, the transfer gave 0.59 LSB at tt, 0.96 at ss_cold
   and 0.99 at ss_hot, but the power bench put the supply current at tt at
   403.1 uA (amplifier 77.1 uA against 75.6), past its 400 uA limit. The
   sizes are not taken until current is found for them.

9. The amplifier mismatch bench ran the nominal 13-point sweep again for
   every sample, and then the sample's own, 125 s a sample at tt. The
   sample's gain is now taken as the trim search takes the gain of every
   code, from two conversions at x = -t_c/2 and +t_c/2, and compared with
   the gain that the nominal search recorded for the held code. Two samples
   at tt (`signoff sim signoff/tdc.toml ta_mismatch --corner tt --samples
   2`) gave gain deviations of -1.93 and +3.62 %, against -1.85 and +3.63 %
   from the sweeps, in 57 s a sample.

11. Open
========

1. The amplifier gain with the trim code held has a sigma of 2.76 % over the
   8 samples of the CI run at tt (ta_mismatch bench, code 22), against 0.6 %.
   A run by hand over seeds 1 to 8 gave 2.79 % and an input offset sigma of
   12.0 ps. The latch set nfet is the largest term (section 10, item 6).
   The row ta_gain_mismatch stands in signoff/pending.

2. The W2 chain against its stop replica has a sigma of 7.2 ps at tt and
   14.8 ps at ss_cold, against 3 ps. For a given W2 the product of the delay
   variance and the chain's energy is about fixed, so 3 ps needs several
   times the chain current. The row w2_pair_mismatch stands in
   signoff/pending.

3. The function row misses at ss_cold. The first cut gave 3.95 LSB there,
   because the residue offset moved 9 fine codes from tt. With the stop
   replica rebuilt (section 8, item 1) the offset holds within 2 LSB and the
   row gave 3.25 LSB. The worst sample is the one 30 ps below the end tap
   (1016.5 ps, code 189), which is judged against the line fitted through
   the samples below 420 ps and lies 3.2 codes below it; the samples up to
   420 ps scatter up to 1.7 codes about a line through all of them, and the
   converter makes 16.38 codes a coarse step at ss_cold against 15.96 at tt.
   The cause was found in a third attempt (section 8, item 10): the stop
   path's latency differs by about 2 codes between a running DCO and a lone
   stop at ss_cold. Wider stop stages (section 8, item 11) and the amplifier
   sizes of section 10, item 8 each brought the row under 3 LSB at ss_cold,
   but each took the supply current at tt past 400 uA.

12. Crossings
=============

Each block's shortest bench was run once at the crossings that the
specification's ranges allow, on the schematic, by `make crossings`
(tdc/crossings.py; the stage deck was rerun after a fault of the runner that
dropped the fine line's upper level). The passive crossings are the kit's
hh and ll sections, tt transistors with high and low resistors and
capacitors. The table gives the figures that the benches printed.

==================  =======  ==============  ==============  ===========  ==================
crossing            t_c, ps  trim target,    ta: code,       arbiter      residue offset,
                             stage bench     gain error      miss rate    lowest level
==================  =======  ==============  ==============  ===========  ==================
ss, 1.98 V, -20 C   61.0     8.06            58, 3.73 %      1.1e-14      -0.02 LSB, -82 mV
ff, 1.62 V, 85 C    68.8     7.86            failed          6.4e-18      3.26 LSB, -64 mV
tt, passives high   65.3     7.94            23, 2.75 %      1.2e-15      1.56 LSB, -75 mV
tt, passives low    65.3     7.94            23, 3.73 %      1.2e-15      1.56 LSB, -75 mV
==================  =======  ==============  ==============  ===========  ==================

With high or low passives the trim code stays at 23, because tau (latch
MIMs) and alpha (slow-stage MIM) move together, by 764 against 660 ps and
2.88 against 2.50 t_c, and the gain follows their ratio. The gain error
moves with alpha, to 3.73 % with low passives.

At ff, 1.62 V and 85 C the trim search ended on code 0: the gain there is
8.24 at code 0 against a target of 8.10, so the bank does not reach down to
it, and the converter would run 1.7 % high in gain, about 0.3 code at each
coarse boundary. At ss, 1.98 V and -20 C the code is 58, five codes from the
end. The case stands in signoff/pending; the bank needs about 3 % more range
at its low end, or the amplifier's gain a smaller swing with temperature at
low supply.

13. Amplifier layout
====================

Figures in this section come from `signoff sim signoff/ta_core.toml ta`
on the extracted core (Magic, capacitance only), with the stage chains as
schematics, and from that configuration's pex netlist, except where a run by
hand is named.

1. The first drawing placed every device in one row and every net on packed
   channel tracks. Each latch node carried about 100 fF of track, q1b ran
   beside q2b with 18.5 fF between them, and ta_gain was 25.9 % at ss_cold.
   The core is now two mirrored latch blocks with their MIMs above their
   devices and a vss shield between them (layout/README).

2. A vss plane over the whole core put 36 fF of wiring on each latch node,
   about 5 fF of it from the met1 tracks and met2 columns under the plane.
   The plane is open over the channel and joined across it at both ends
   and at the shield, which gave 31 fF.

3. Magic refused a MIM 1.1 um from the bottom plate of another net (capm.11
   needs 1.34 um) and met3 islands 0.35 um from the plane (met3.3d needs
   0.4 um beside wide met3). Islands keep 0.45 um from the plane, and the
   half bit's own bottom plate 1.1 um.

4. With ra and rb crossing the shield, ra carried 6.2 fF and alpha rose from
   175 ps on the schematic to 233 ps (3.58 t_c) at tt, and the trim search
   at ss_cold ended on code 63 (gain 7.63 against a target of 8.36). Only
   ia_n and ib_n cross the shield now, because each feeds both set drivers
   of its path, so its wire moves the offset and not alpha.

5. Contacts drawn on the 0.5 um column grid gave drain areas of 0.57 w
   against the schematic's 0.29 w. Contacts now sit at the least distance
   from the gate and each strip jogs on met1 to its column. The gain at a
   given code barely moved (alpha 245 ps, code 44 at tt).

6. The wire of the offset paths is what raises alpha. With every wire
   capacitor of ra, rb, slow_a, slow_b, ia_n, ib_n and the set lines taken
   out of the extracted netlist, a run of `python3 -m tdc.ta` by hand on
   that netlist at tt ended its search on code 0
   (gain 8.22 against 8.20), so those wires cost about 20 % of alpha. Six
   channel tracks and inverter strips one column (1.0 um) from their gates
   raised the gain at code 63 at ss_cold to 8.27, still short of 8.36.

7. Moving each latch's loser half next to the set drivers, so that the slow
   set line became the shorter, cut the gain by about 4 % at tt (code 63,
   gain 7.92). In that drawing the slow set line coupled 1.94 fF to its own
   latch node, against 1.02 fF before. The halves were put back.

8. The slow set line of each latch was about 2 fF heavier than the fast one,
   because it runs to the far NAND half. The fast line now runs as far along
   its track as the slow one, which brought alpha to 237 ps at tt and the
   ss_cold search to code 62 with a gain error of 1.95 %.

9. The first analog configuration listed the stage chains, arbiters and tree
   as cells with no layout, so that the ta bench's netlist held them. signoff
   then judged ta_gain as met on the schematic only and failed the row. The
   configuration now takes those schematics as included subcircuits and lists
   ta_core alone.

10. With the extracted core in the converter the supply current at tt is
    418.0 uA against the 400 uA limit (`signoff sim signoff/tdc.toml power
    --corner tt`), and the amplifier draws 92.8 uA against 75.6 uA on the
    schematic. The trim code rose from 24 to 37 to hold the gain against the
    larger alpha, and each latch node carries 33 fF of wire, so every
    conversion recharges about 50 fF more on each winning node. The latch
    node wire of the plan (about 5 fF) and offset-path wire light enough to
    keep alpha near 175 ps are what would win the current back. The converter's benches
    therefore simulate the schematic core (signoff/pending,
    ta_core_extraction_in_converter).

11. The slow-stage MIM and the fixed load MIM were cut by about the wire
    that the drawing adds, to 2.9 um and 8.3 um, in the schematic and the
    script alike. On the extraction alpha was then 3.0 t_c at tt, the trim
    codes 28 at tt, 53 at ss_cold, 19 at ss_hot, 46 at ff_cold and 20 at
    ff_hot, the gain errors 2.09 to 3.71 % (worst at ff_cold), and the
    amplifier drew 67.5 uA in the ta bench at tt against 74.8 uA with the
    first sizes (`signoff run signoff/ta_core.toml`, SIGNOFF PASS, and
    `signoff sim` at ss_cold and ff_hot). In the converter with the front of
    section 8, items 12 to 23, the supply current at tt was still 420.5 uA,
    so the cut was not taken with the front, and the converter's benches
    simulate the schematic core until current is found.

12. lvs refuses the schematic's ideal wire-estimate capacitor on each latch
    node. Removing it from circuit/ta_core.sp moved the converter's trim
    code at tt from 22 to 24, and the supply current at tt read 401.4 uA in
    a clean-clone CI run, against 399.6 uA before: the amplifier moved by
    0.3 uA and the logic by 1.4 uA with the codes that it handled. The
    schematic keeps the estimate, which the converter's benches need while
    they simulate the schematic core, and `make layout` writes a copy
    without it for lvs.
