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
