# tdc: two-step time-to-digital converter on SKY130

`tdc` is a hard macro for the all-digital PLL of a 2.4 GHz radio. It converts
the interval from a rising edge of the 32 MHz reference to the next rising edge
of the DCO into an 8-bit code, with a mean LSB near 3.8 ps at typical over more
than a full 417 ps DCO period. A coarse line of inverter stages and NAND
arbiters finds the coarse step. A tree mux passes the residue to a latch-based
time amplifier, a pair of capacitively loaded NAND SR latches whose offset
delay comes from two unequally sized inverters, with a gain near 9 set by a
static 6-bit trim. The amplified residue runs down a fine line with its own
arbiters, and logic on sky130_fd_sc_hd encodes and combines both codes.

```
 ref  -> front -- start (rise, fall at W1, rise at W2) --> coarse line, 12 taps + end tap
 stop -> front -- stop_level --------------------------> 13 arbiters --> c[12:0] --> logic
            |   -- stop_residue --+                          | c, sf steer the tree
            |                     v                          v
            |                   cmux: gates, tree, dummy --> residue_a, residue_b
 trim[5:0] -------------------------------------------> ta_core (gain ~9) --> amp_a, amp_b
                                 amp_a -> fine line; amp_b -> replica -> sample -> 32 arbiters -> f[31:0]
 logic: capture on the falling edge of ref, dout = 16 j + popcount(f) - 8 on the next rising edge
```

## Results

The figures below come from schematic simulations of the benches named, at
tt (1.8 V, 27 C) unless a corner is given. No layout is drawn yet, and the
real-number model is not built, so no figure comes from either.

| figure | value | limit | bench and corner |
|---|---|---|---|
| input range, counted from 0 ps | 651.2 ps (worst 467.4 ps at ff_cold) | at least 420 ps | transfer, every corner |
| mean LSB | 3.95 ps (worst 5.44 ps at ss_hot) | at most 8 ps (stretch 4 ps at tt) | transfer, every corner |
| largest distance from the fitted line | 0.59 LSB (1.55 at ff_cold, 3.95 at ss_cold, unmet) | at most 3 LSB | transfer, every corner |
| codes with the stop within 2 ps of tap 6 | 41 of 41 within 0.52 LSB of the line, none flagged | within 1 LSB | near-tap run (`make neartap`), tt |
| coarse step t_c and t_c / 16 | 59.9 ps, 3.75 ps (85.0 ps, 5.31 ps at ss_cold) | | stage, every corner |
| amplifier gain error over +-0.6 t_c | 2.81 % (worst 3.44 % at ss_cold) | at most 5 %, on the extracted layout | ta, every corner |
| amplifier alpha, tau, trim code | 179 ps, 797 ps, 27 | | ta, tt |
| wake-up from pd to the first valid code | 78.2 ns | at most 100 ns | wakeup, every corner |
| power-down current | 1.07 uA (27.4 uA at ff_hot, unmet; the ss_cold run stops on a singular operating point) | at most 5 uA | power, every corner |
| supply current at 32 MHz | 554.5 uA (unmet) | at most 400 uA | power, tt |
| arbiter regeneration tau, miss rate | 21.2 ps, 1.4e-15 a conversion | at most 1e-12 | arbiter, tt |
| DNL, INL, model match | not built | 0.9 LSB, 3 LSB, 1 LSB | |

The supply current at tt divides among the blocks as the next table shows,
against the allotment of the architecture plan (uA).

| front and W2 chains | coarse line | coarse arbiters | tree | amplifier | fine line | fine arbiters | logic | total |
|---|---|---|---|---|---|---|---|---|
| 79.1 (60) | 57.4 (70) | 40.2 (20) | 38.3 (8) | 69.2 (65) | 131.2 (40) | 90.4 (25) | 52.8 (40) | 558.5 (328) |

## CI time

The whole CI run on 8 cores took about 55 minutes, of which `signoff run`
took 50 (3,004 s for the spec check), with three benches at a time. The
table gives the wall time of each bench at each corner, in seconds. Transfer,
wakeup and power at tt each start two ngspice runs at once, so their CPU time
is up to twice the figure.

| bench | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| transfer | 622 | 718 | 677 | 683 | 569 |
| wakeup | 355 | 434 | 388 | 371 | 322 |
| power | 1336 | 260 | 431 | 416 | 349 |
| ta | 177 | 196 | 189 | 169 | 184 |
| stage | 17 | 18 | 16 | 16 | 14 |
| arbiter | 34 | | | | |

## Use

A fresh Debian machine of the `chip` kind has every tool used here except the
Python test runner. The main job, the whole converter on transistors at
typical with the logic in the loop, converting a few intervals and printing
the codes (about 15 minutes):

```
make convert
```

The tests (Python measurement scripts, Icarus logic benches, the synthesised
logic in ngspice):

```
python3 -m pip install pytest numpy && make test
```

Sign-off is made by the machine's `signoff` command, which this project needs
and does not contain: `signoff run signoff/tdc.toml`. Only its last line,
SIGNOFF PASS, is signed off. Items not yet met are listed in signoff/pending,
which CI prints. CI (`.ci/run`) builds the logic, runs the tests and then
`signoff run` on every configuration in signoff/.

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
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | design as built, design notes and design review |
