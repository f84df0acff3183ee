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
tt (1.8 V, 27 C).

.. code-block:: text

   ref  --> first gate (pd) --> r --+--> arm latch -----------------+
                                    +--> start buffer, W1/W2 pulse --> coarse line (front dummy,
                                                                      taps 0..11, end tap 12)
   stop --> first gate (pd, window) --> 5 stages --> stop latch --> stop_level --> 13 arbiters
                                                        |                    c[12:0], sf[11:0]
                                                        +--> W2 replica --> stop_residue
   taps, sf, c --> cmux (input gates, 4-level buffered tree, dummy path) --> residue_a, residue_b
   residue_a, residue_b --> ta_core (gain about 9, trim[5:0]) --> amp_a, amp_b
   amp_a --> fine line (32 taps) ; amp_b --> 14-stage replica --> sample --> 32 fine arbiters f[31:0]
   logic: capture c, f on the falling edge of ref; dout = 16 j + popcount(f) - 8 on the next rise

2. Conversion
=============

1. The rising edge of ref passes the first gate (a NAND with pd) and sets
   the arm latch once the gated stop is low. The start line rises about
   280 ps after ref at tap 0, falls at W1 (about 0.48 ns) and rises again
   at W2 (about 1.08 ns).
2. The stop pin passes a first gate that is open only from the end of the
   clear until the stop latch is set. Five minimum stages then delay it, so
   that the arm latch is set before a stop at ref arrives. The stop latch
   takes the first rising stop edge after arming and ignores the rest.
   Arming falls about 45 ps before ref, so a free-running DCO edge in
   [-45 ps, 372 ps) is the one converted.
3. A stop at ref meets the coarse line about 1.9 coarse steps past tap 0
   (t_unr -113 ps). The end tap 12 is 12 coarse steps further (t_ovr
   640 ps), so intervals from 0 to 640 ps convert at tt. With t_c of 44.4 ps
   at ff_cold the same span is about 450 ps.
4. The arbiters hold c[i] for every tap ahead of the stop. Only the
   second rising edge of the last tap ahead of the stop passes the tree,
   and the stop, delayed by a copy of the W2 chain, passes the dummy path.
   The amplifier input is x = r - t_c / 2 plus a path offset of about 7 ps.
5. The amplifier (alpha 179 ps, tau 797 ps, gain 8.98 at trim code 27)
   resolves 2.8 to 3.6 ns after its inputs. Its outputs start the fine line
   and, through a 14-stage replica, the sample edge.
6. On the falling edge of ref the logic captures c and f. About 1 ns later
   the front starts a clear of about 3 ns, which resets the arbiters, the
   stop and arm latches, and through the falling line every residue.
7. On the next rising edge dout, ovr, unr and valid are registered.

3. Pins
=======

The pins are those of the architecture plan. The behaviour of stop differs,
as section 5 says.

4. Power-down and reset
=======================

pd blocks ref and stop at their first gates and sets the logic's
synchroniser at once. rst_n low sets the same synchroniser. While it is set,
sleep holds the analog clear, so every latch is cleared before the first
conversion. The synchroniser is released by the first falling edge of ref
with pd low and rst_n high, and the clear pulse of that edge follows. No
header is fitted on vdda.

5. Changes against the plan
===========================

The table lists each change, with its reason.

============================  ==================================================
change                        reason
============================  ==================================================
stop taken by edge, armed     a free-running DCO would otherwise set the stop
by ref, window-gated          latch while ref is low, and every code would be 0
stop meets tap 0 about        intervals from 0 ps up must convert with no dead
1.5 t_c late                  zone at tap 0
rst_n sets the synchroniser   latches powered up set would give a wrong first
                              code with valid high
tree levels buffered          four passive gates took 330 ps of RC delay
fine sample by a 14-stage     the sample edge tracks the fine step
replica line
trim code searched once per   a die gets its corner's code, so mismatch of the
corner, held for mismatch     amplifier gain must show in the DNL
samples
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
0.17 to 0.5 um long           header planned for vdda is not needed
============================  ==================================================
