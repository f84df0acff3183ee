..  ----------------------------------------------------------------------------
..  design_notes.rst  design failures met, with cause and fix
..  ----------------------------------------------------------------------------

=======================
tdc: design notes
=======================

Each failure met while building the converter is kept here with its cause and
its fix. Figures are from schematic simulations at tt unless a corner is named.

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
   nodes, the benches start at most two runs, and CI runs three benches at a
   time.

6. Run folders given as relative paths broke by-hand runs, because ngspice
   runs inside the folder and the header path no longer resolved. Fix: run
   folders are made absolute.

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

7. Open
=======

1. At ss_cold the fine code sits about 10 codes above its place at tt (fine
   codes 25 to 32 against 11 to 24), so near the top of a coarse step it
   saturates at 32 and the transfer bends: 3.95 LSB from the line against
   3 LSB. The other corners stay within 1.6 LSB. The cause is not found yet.
   The candidates are the stop-residue replica against the start path, and the
   sample replica of the fine line, which track temperature differently from
   the coarse line. The row stands in signoff/pending.

2. The power-down run at ss_cold stops on singular-matrix warnings of its
   operating point, at body and drain nodes of devices that are all off at
   -20 C. ngspice goes on, but the bench takes any singular matrix as a
   failed run, so the row has no value there. The row stands in
   signoff/pending.
