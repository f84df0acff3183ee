..  ----------------------------------------------------------------------------
..  design.rst  the converter as built, with its timing
..  ----------------------------------------------------------------------------

=====================
tdc: design as built
=====================

1. Design
=========

The macro converts the interval from a rising edge of ref (32 MHz) to the
first rising edge of stop (the DCO, 2.4 GHz) that follows it into an 8-bit
code. It is built as described in the architecture plan, with the changes
listed in section 5. Timing figures below are from schematic simulations at
tt (1.8 V, 27 C), made by the benches named beside them.

.. code-block:: text

   ref  --> first gate (pd) --> r --> start buffer, W1/W2 pulse --> coarse line (front dummy,
                                                                    taps 0..11, end tap 12)
   ref  --> arm latch (held by clear)
   stop --> first gate (pd, window) --> 4 stages --> stop latch --> stop_level --> 13 arbiters
                                                        |                    c[12:0], sf[11:0]
                                                        +--> W2 replica (own chain, pulse NANDs,
                                                             coarse stage copy) --> stop_residue
   taps, sf, c --> cmux (input gates, 4-level buffered tree, dummy path) --> residue_a, residue_b
   residue_a, residue_b --> ta_core (gain about 8, trim[5:0]) --> amp_a, amp_b
   amp_a --> fine line (32 taps) ; amp_b --> 12-stage replica --> sample --> 32 fine arbiters f[31:0]
   logic: capture c, f on the falling edge of ref; dout = 16 j + popcount(f) - 8 on the next rise

2. Conversion
=============

1. The rising edge of ref passes the first gate (a NAND with pd) and starts
   the start pulse. The pulse falls at W1, one stage into an 11-stage W2
   chain, and rises again at W2 (1141 ps, residue bench). The arm latch takes
   ref straight from its pin and is set once the gated stop is low.
2. The stop pin passes a first gate that is open from the end of the clear
   until the stop latch is set. Four stages then delay it, so that the arm
   latch is set before a stop at ref reaches the stop latch. The arming
   sweep (`make arming`, with the logic in the loop) puts the arming point
   at -47.6 ps at tt and -57.6 ps at ss_cold. The stop latch takes the first
   rising stop edge after arming and ignores the rest, so a free-running
   DCO edge in about [-47.6 ps, 369 ps) at tt ([-57.6 ps, 359 ps) at
   ss_cold) is the one converted, except that an edge just past the arming
   point is captured late and reads a wrong code with valid high.
3. A stop at ref meets the coarse line about 0.55 coarse steps past tap 0
   (t_unr -36 ps, transfer bench). The end tap 12 is 12 coarse steps further
   (t_ovr 748 ps), so intervals from 0 to 748 ps convert at tt.
4. The arbiters hold c[i] for every tap ahead of the stop. Only the
   second rising edge of the last tap ahead of the stop passes the tree.
   The stop enters a W2 chain of its own, the pulse NANDs and a coarse stage
   copy, and its W2 edge passes the dummy path. The amplifier input is
   x = r - t_c / 2 plus a residue offset of 1.5 LSB at tt (residue bench).
5. The amplifier resolves within about 3.6 ns of its inputs. Its outputs
   start the fine line and, through a 12-stage replica, the sample edge.
   The fine arbiters hold their decisions while the taps and the sample stay
   high.
6. On the falling edge of ref the logic captures c and f. From about 3 ns to
   7 ns after that edge the front drives the clear, which resets the coarse
   arbiters, the stop and arm latches, and through the falling line every
   residue, the amplifier and the fine line. The end of the clear opens the
   stop window.
7. On the next rising edge dout, ovr, unr and valid are registered.

3. Pins
=======

The pins are those of the architecture plan, with the conditions below.

=========  =============================================================
pin        condition
=========  =============================================================
ref        duty cycle 45 % to 55 %. At ss_hot the clear ends 2.5 ns
           before ref rises at 50 % duty, and 0.9 ns before it at 55 %.
stop       Drive the DCO near 50 % duty through a balanced buffer. The
           testbenches use a pair of regular-Vt inverters and a 217 ps
           low phase. The kit's buffer cells, clkbuf among them, whose
           pfets are high-Vt, take 75 ps off the low phase at ss_cold,
           and no running-DCO edge is then captured, so every such code
           reads as a missing stop (transfer bench at ss_cold, design
           notes section 6 item 1). A DCO edge in about
           [-47.6 ps, 369 ps) at tt ([-57.6 ps, 359 ps) at ss_cold), one
           417 ps period from the arming point of `make arming`, is the
           one converted, but an edge just past the arming point is
           captured late and reads a wrong code with valid high. With no
           edge after the arming point in the period the code reads as a
           missing stop (ovr, 255).
=========  =============================================================

4. Power-down and reset
=======================

pd blocks ref and stop at their first gates and sets the logic's
synchroniser at once. rst_n low sets the same synchroniser. While it is set,
sleep holds the analog clear, so every latch is cleared before the first
conversion, and the arm latch, whose ref input comes from the pin, stays
reset. The synchroniser is released by the first falling edge of ref with pd
low and rst_n high, and the clear pulse of that edge follows. No header is
fitted on vdda. The pfets that are off in power-down are 0.17 um long or
longer in every block, because a 0.15 um pfet leaks about 40 nA/um at
ff_hot. A few short ones remain where speed needs them, in the amplifier's
offset path and latches. The power bench measured 0.55 uA for the whole
analog core at ff_hot.

5. Changes against the plan
===========================

The table lists each change, with its reason.

============================  ==================================================
change                        reason
============================  ==================================================
stop taken by edge, armed     a free-running DCO would otherwise set the stop
by ref, window-gated          latch while ref is low, and every code would be 0
stop meets tap 0 about half   intervals from 0 ps up must convert with no dead
a coarse step late            zone at tap 0
rst_n sets the synchroniser   latches powered up set would give a wrong first
                              code with valid high
tree levels buffered          four passive gates took 330 ps of RC delay
fine sample by a 12-stage     the sample edge tracks the fine step
replica line
trim code searched once per   a die gets its corner's code, so mismatch of the
corner, held for mismatch     amplifier gain must show in the DNL. A code holds
samples                       only for the supply and temperature at which it
                              was searched, and must be searched again when
                              either moves.
stop residue entered by a     the replica crosses the start side's transitions:
rising edge through its own   an 11-stage W2 chain, the pulse NANDs and a coarse
W2 chain, pulse NANDs and a   stage copy into tap-like loads, so the residue
coarse stage copy             offset tracks the corners
W1 taken after the first      the upper taps keep a low pulse long enough for
stage of the W2 chain         their stop-first outputs to rise before the second
                              edge
clear from about 3 to 7 ns    its end opens the stop window, so the DCO toggles
after ref falls               the stop path only for the last few ns before ref
fine arbiter without filter   tap and sample stay high from the decision until
or hold latch                 the clear, so the NAND pair holds its own result
                              until the capture
fine stage sized for its one  each rail flips once a conversion and back at the
edge, 12-stage sample         clear; the fine side draws a third of its former
replica                       current with half the devices
pfets off in power-down are   a 0.15 um pfet leaks about 40 nA/um at ff_hot; the
mostly 0.17 to 0.5 um long    header planned for vdda is not needed
============================  ==================================================

6. Budgets
==========

The supply current at tt and 32 MHz, converting every period with a
free-running DCO on stop, is allotted as the next table shows. The allotment
holds 340 uA, which leaves 15 % of the 400 uA limit for mismatch and layout.
The measured figures come from the power bench at tt (schematic, trim code
22) of the final CI run. The logic is simulated as the kit's cell netlists,
which carry no junction areas and no wiring, so its figure is a lower bound
of its share. The amplifier core in these figures is the schematic one. With
the drawn core as extracted, which is the one on the chip, the supply current
at tt is 418.0 uA (power bench at tt on a copy of the tree with the
extraction), so the supply-current row is not met.

=================  ==========  ========
block              allotment   measured
=================  ==========  ========
front              45          58.1
coarse line        60          58.7
coarse arbiters    36          35.8
tree               20          41.1
amplifier          65          75.6
fine line          40          64.3
fine arbiters      25          18.3
logic              49          47.7
total              340         399.6
=================  ==========  ========

The front draws most of its current in the stop path, which the DCO toggles
from the end of the clear until the stop is captured. The tree's buffered
levels toggle on every path whose tap leads the stop. The fine line's 35
stages and 12 replica stages hold about 44 uA at the present fine step.

The power-down current is allotted 2 uA to the analog core and 1.5 uA to the
logic at ff_hot. The power bench measured 0.55 uA and 1.21 uA there, with
the logic as the kit's cell netlists without junction areas or wiring, so
the logic's figure is a lower bound.

The DNL budget is set by the coarse boundaries, where the terms below add.
The row itself is judged on the real-number model, which is not built yet;
the figures here are the block benches' sigmas at tt (8 samples) and the
arithmetic that joins them, with an LSB of 4.1 ps and a gain of 8.2.

======================================  ==================  ==============
term                                    sigma               at a boundary
======================================  ==================  ==============
coarse stage delay (mismatch bench)     0.6 ps              0.15 LSB
tree path against the dummy path        4.6 ps              1.13 LSB
fine arbiter offset, both ends          2.0 ps / 8.2 x 1.4  0.08 LSB
amplifier gain with the trim held       2.76 % of 16 codes  0.44 LSB
======================================  ==================  ==============

The tree figure is the RMS over the 8 samples of the spread of the 12 path
offsets (tree bench). The root sum is (0.15^2 + 1.13^2 + 0.08^2 +
0.44^2)^0.5 = 1.22 LSB, so the worst of 12 boundaries, near 2.8 sigma, is
about 3.4 LSB, with trim resolution (0.07 LSB) and amplifier curvature
(0.03 LSB) on top. The limit is 0.9 LSB. The tree paths must come down about
eight times and the held-trim gain about three times before the dnl row can
hold, and the W2 pair (7.2 ps sigma at
tt, a shift of the fine window per die) adds a curvature term of 0.11 LSB at
one sigma.
