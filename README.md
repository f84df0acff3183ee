# tdc: two-step time-to-digital converter on SKY130

`tdc` is a hard macro for the all-digital PLL of a 2.4 GHz radio. It converts
the interval from a rising edge of the 32 MHz reference to the next rising edge
of the DCO into an 8-bit code, with a mean LSB of 4.1 ps at typical over more
than a full 417 ps DCO period. A coarse line of inverter stages and NAND
arbiters finds the coarse step. A tree mux passes the residue to a latch-based
time amplifier, a pair of capacitively loaded NAND SR latches whose offset
delay comes from two unequally sized inverters, with a gain near 8 set by a
static 6-bit trim. The amplified residue runs down a fine line with its own
arbiters, and logic on sky130_fd_sc_hd encodes and combines both codes.

```
 ref  -> front -- start (rise, fall at W1, rise at W2) --> coarse line, 12 taps + end tap
 stop -> front -- stop_level --------------------------> 13 arbiters --> c[12:0] --> logic
            |   -- stop_residue (own W2 chain) ---+          | c, sf steer the tree
            |                                     v          v
            |                   cmux: gates, tree, dummy --> residue_a, residue_b
 trim[5:0] -------------------------------------------> ta_core (gain ~8) --> amp_a, amp_b
                                 amp_a -> fine line; amp_b -> replica -> sample -> 32 arbiters -> f[31:0]
 logic: capture on the falling edge of ref, dout = 16 j + popcount(f) - 8 on the next rising edge
```

## Results

The figures below come from schematic simulations at tt (1.8 V, 27 C) unless
a corner is given, made by the benches named, as the final CI run's `signoff
run` made them. The amplifier core is drawn (layout/), and its gain row is
judged on its extraction by `signoff run signoff/ta_core.toml`, as marked.
The converter's benches simulate the schematic core. With the drawn core as
extracted, which is the one on the chip, the supply-current row is not met.
The logic is simulated as the kit's cell netlists, which carry no junction
areas and no wiring, so its share of the supply and power-down currents is a
lower bound. The real-number model is not built, so no figure comes from a
model.

| figure | value | limit | bench and corner |
|---|---|---|---|
| input range, counted from 0 ps | 748 ps (worst 551 ps at ff_cold) | at least 420 ps | transfer, every corner |
| mean LSB | 4.10 ps (worst 5.68 ps at ss_hot) | at most 8 ps (stretch 4 ps at tt, missed) | transfer, every corner |
| largest distance from the fitted line | 0.69 LSB (1.27 at ff_cold, 1.12 at ss_hot, 0.66 at ff_hot, 3.25 at ss_cold, unmet) | at most 3 LSB | transfer, every corner |
| codes per coarse step | 15.96 (15.93 to 16.37) | 16 when trimmed | transfer, every corner |
| residue offset at the amplifier inputs | 1.52 LSB (-0.08 to 3.28) | within +-4 LSB | residue, every corner |
| lowest level of stop_residue | -75 mV (worst -89 mV at ss_cold) | at least -100 mV | residue, every corner |
| amplifier gain error over +-0.6 t_c, extracted core | 1.92 % (worst 2.88 % at ff_cold) | at most 5 % | ta in signoff/ta_core.toml, every corner |
| amplifier alpha, tau, gain, trim code, extracted core | 237 ps (3.63 t_c), 965 ps, 8.20, 37 | | ta in signoff/ta_core.toml, tt |
| amplifier gain error, schematic core | 3.28 % (worst 3.94 % at ss_cold) | | ta, every corner |
| wake-up from pd to the first valid code | 78.2 ns (78.2 to 78.3) | at most 100 ns | wakeup, every corner |
| power-down current, logic's share a lower bound | 0.98 uA (worst 1.76 uA at ff_hot) | at most 5 uA | power, every corner |
| supply current at 32 MHz, schematic amplifier core, logic's share a lower bound | 399.6 uA | at most 400 uA | power, tt |
| supply current at 32 MHz, drawn amplifier core as extracted (the one on the chip), logic's share a lower bound | 418.0 uA, of which the amplifier 92.8 uA (unmet) | at most 400 uA | power, tt, `signoff sim signoff/tdc.toml power --corner tt` on a copy with the extraction |
| arbiter miss rate | 1.2e-15 (worst 1.2e-14 at ff_hot) | at most 1e-12 | arbiter, every corner |
| coarse stage deviation, worst of 12 | 0.38 LSB, worst of 8 samples | at most 0.45 LSB | mismatch, 8 samples at tt |
| coarse and fine arbiter offset sigma | 0.02 ps and 2.0 ps (fine unmet) | 1 ps and 1.3 ps | mismatch, 8 samples at tt |
| tree path against the dummy path, worst of 12 from their mean | 3.53 LSB, worst of 8 samples (1.35 to 3.53, unmet) | at most 0.45 LSB | tree, 8 samples at tt |
| W2 path against its replica, sigma | 7.19 ps (unmet) | 3 ps | residue_pair, 8 samples at tt |
| amplifier gain sigma, trim held | 2.76 % (unmet) | 0.6 % | ta_mismatch, 8 samples at tt |
| DNL, INL, model match | not built | 0.9 LSB, 3 LSB, 1 LSB | |

The supply current at tt divides among the blocks as the next table shows,
against the allotment of doc/design.rst, whose total of 340 uA leaves 15 %
for mismatch and layout (uA), with the schematic amplifier core. The front,
tree, amplifier and fine line are over their allotments. The logic's figure
is a lower bound.

| front | coarse line | coarse arbiters | tree | amplifier | fine line | fine arbiters | logic | total |
|---|---|---|---|---|---|---|---|---|
| 58.1 (45) | 58.7 (60) | 35.8 (36) | 41.1 (20) | 75.6 (65) | 64.3 (40) | 18.3 (25) | 47.7 (49) | 399.6 (340) |

## CI time

The final clean-clone CI run (`.ci/run`, commit 34f49b9; the later commit
changes only documents) passed in 65.4 minutes of wall time on this 8-core
machine. `signoff run -j 2` took 511 s of wall time and 849 s of user time
for signoff/ta_core.toml (SIGNOFF PASS) and 3333 s of wall time and 7916 s of
user time for signoff/tdc.toml (SIGNOFF OPEN, only pending rows failing):
2.43 CPU hours in all, within the budget of 2.5 hours. The table gives the
wall time of each bench at each corner, or of each mismatch sample at tt, in
seconds, from the run folders' file times of that run. Transfer at every
corner and wakeup and power at tt start two ngspice runs at once, so their CPU
time is up to twice the figure. The trim search of transfer, ta and power at
a corner, and the nominal search of the ta_mismatch samples, run once and are
shared (design notes, section 2, item 7).

| bench | tt | ss_cold | ss_hot | ff_cold | ff_hot | time-out |
|---|---|---|---|---|---|---|
| transfer | 308 | 311 | 290 | 352 | 311 | 3600 |
| wakeup | 144 | 154 | 147 | 171 | 127 | 2400 |
| power | 1028 | 104 | 108 | 121 | 99 | 2400 |
| ta | 85 | 99 | 94 | 87 | 88 | 1200 |
| ta, extracted core (ta_core.toml) | 173 | 185 | 169 | 156 | 166 | 1200 |
| residue | 273 | 267 | 202 | 248 | 199 | 720 |
| arbiter | 62 | 69 | 58 | 63 | 61 | 600 |
| stage | 11 | 11 | 10 | 12 | 11 | 1800 |

| bench, 8 samples at tt | each sample | time-out |
|---|---|---|
| ta_mismatch | 61 for the first, 6 to 8 for the others | 1200 |
| tree | 53 to 62 | 600 |
| mismatch | 25 to 31 | 600 |
| residue_pair | 1 to 2 | 300 |

## Use

A fresh Debian machine of the `chip` kind has every tool used here except the
Python test runner. The main job, the whole converter on transistors at
typical with the logic in the loop, converting a few intervals and printing
the codes (about 5 minutes):

```
make convert
```

Runs too long for CI, whose results are recorded in doc/design_notes.rst
and doc/design_review.rst: `make neartap` (the stop stepped across one coarse
tap), `make arming` (a 2.4 GHz stop stepped by 0.1 ps across the arming
point at tt and ss_cold, logic in the loop; it fails today) and `make
crossings` (each block's shortest bench at the crossings of supply,
temperature and passives). The amplifier core's layout is drawn by `make
layout` (part of `make build`), which writes build/layout/ta_core.gds.

The tests (Python measurement scripts, Icarus logic benches, the synthesised
logic in ngspice):

```
python3 -m pip install pytest numpy && make test
```

Sign-off is made by the machine's `signoff` command, which this project needs
and does not contain: `signoff run signoff/tdc.toml` for the converter and
`signoff run signoff/ta_core.toml` for the drawn amplifier core. Only its last
line, SIGNOFF PASS, is signed off. Items not yet met are listed in
signoff/pending, which CI prints. CI (`.ci/run`) builds the logic and the
layout, runs the tests and then `signoff run` on every configuration in
signoff/.

Every package that the specification names is served on this machine
(ngspice with d_cosim, Icarus Verilog, Yosys, OpenROAD, KLayout with its
Python module), so no substitute is used.

## Files

The files are laid out as the table shows.

| folder | contents |
|---|---|
| circuit/ | one SPICE subcircuit a block; tdc_core and tdc_top are the upper levels |
| rtl/ | SystemVerilog of the logic, one module a file |
| synth/ | Yosys script onto sky130_fd_sc_hd, writing the cell netlist for ngspice |
| benches/ | plain ngspice decks |
| tdc/ | Python command benches and measurement scripts |
| tests/ | pytest tests, Icarus benches, planted faults |
| signoff/ | sign-off configurations (converter and amplifier core), locked limits and the pending list |
| layout/ | klayout.db script of the amplifier core and its picture |
| doc/ | design as built, design notes and design review |
