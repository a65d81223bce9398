# Sibtau

Sibtau is a tunable true-time-delay hard macro for the receive channels of a wideband phased-array
radio on IHP SG13G2 at 1.2 V. One cell gives about 66 to 73 ps of group delay at 1 GHz at tt (51 to
92 ps over the corners), usable from 0.5 to 4 GHz and trimmed by a 3-bit code, and sleeps behind
a power-down pin with a sequenced wake-up. The delay comes from a second-order Pade all-pass whose
tank is a gate-resistor active inductor (one sg13_lv_nmos with a passive gate resistor), tuned by a
binary-weighted bank of rppd units with PMOS switches. A common-source gain stage, AC-coupled from
the all-pass, drives the next cell.

```
            vb (always on)                      servo holds d at vbr
              |                                     |
 in --+-- Rterm / Rb --+                     +-- PMOS load
      |                |                     |
      +------------- M1 gate ---- R1 ------- d --||-- gain stage (RD, footer) -- out --> next cell
                        |                          3 pF   gate preset     keeper --+
                     M1 source = tank node t
                        +-- Mi: drain vdd, gate through the Rp bank to vbi
                        +-- Ms: sink Is, mirrored from the bias block
                        +-- gyrator capacitor from Mi's gate to t
 iref, pd, clk, rst_n, code[2:0] -- sequencer -- bias_en, bank_en, bank[2:0], out_en, ready
                                   bias block -- Is, the stage's bias, servo bias, vb, vbr, vbi
```

## Results

The chain's figures come from one `signoff run signoff/sibtau.toml` over the four corners tt
(1.2 V, 27 C), slow_cold (ss, 1.14 V, -40 C), fast_hot (ff, 1.26 V, 105 C) and slow_hot (ss,
1.14 V, 105 C), at code 4 unless stated. Every row simulates the drawn delay core as extracted
(capacitance only) with the other blocks as schematics, which signoff labels a schematic run, and
the cell drives the next cell through 14.7 pF of MIM. The model's and the logic's rows come from
the model in Icarus, and the sequencer's slack and routing from the kit's stock OpenROAD flow. The
worst value is given with its corner, and the bench that made it names the figure. The same figures
stand in the datasheet (`doc/datasheet.rst`), whose table of rows `tools/check.tcl` holds to each
sign-off run's own report.

| row | limit | worst figure | status |
|---|---|---|---|
| delay flatness, 0.5 to 4 GHz (`ac.delay_dev_pct`) | at most 15% | 44.2% at slow_cold (30.0% at tt) | missed, out of reach |
| delay monotonic in code (`codes.delay_step_min_ps`) | at least 0 ps | 0.55 ps at slow_hot | met |
| delay range, longest over shortest (`codes.delay_ratio`) | at least 1.4 | 1.114 at slow_hot | missed, open |
| longest delay (`codes.delay_max_ps`) | at most 95 ps | 91.9 ps at slow_cold, 91.8 ps at slow_hot | met |
| gain ripple (`ac.gain_flat_db`) | at most 1.5 dB | 1.13 dB at fast_hot | met |
| gain floor (`ac.gain_min_db`) | at least -6 dB | -11.1 dB at slow_hot (-8.0 dB at tt) | missed, open |
| input P1dB at 2 GHz (`p1db.p1db_dbm`) | at least -8 dBm | -10.5 dBm at slow_cold (-7.5 dBm at tt) | missed at the slow corners and also with typical devices at low supply or at -40 C, out of reach |
| step ringing at 2 ns, every code (`step.ring_ratio`) | at most 0.1 | 0.0086 at slow_hot | met |
| wake-up with the sequencer, from a settled sleep (`wake.settle_ns`) | at most 200 ns | 133 ns at fast_hot (126 ns at tt, 124 ns at slow_cold) | met |
| wake-up with the sequencer, pd released 900 ns after a supply ramp with pd high, a row of the project (`first_wake.settle_ns`) | at most 200 ns | 162 ns at fast_hot (128 ns at tt, 126 ns at slow_cold, 129 ns at slow_hot) | met |
| ready after the tone has settled, a row of the project (`wake.ready_margin_ns`) | at least 0 ns | 88.2 ns at fast_hot (95.2 ns at tt) | met |
| ready after the tone has settled, first wake-up after a power-up asleep, a row of the project (`first_wake.ready_margin_ns`) | at least 0 ns | 59.2 ns at fast_hot (93.2 ns at tt) | met |
| power-down current at 105 C, with the sequencer's routed netlist (`pd.idd_ua`) | at most 5 uA | 4.85 uA at fast_hot | met |
| active power (`tran.power_mw`) | at most 20 mW at tt | 10.2 mW at tt | met |
| 1 GHz tone delay at tt (`tran.delay_ps`) | 60 to 90 ps | 74.0 ps at tt | met |
| 1 GHz tone delay, every corner (`tran.delay_ps`) | 50 to 95 ps | 63.6 ps at fast_hot, 91.4 ps at slow_hot | met |
| servo phase margin (`servo.phase_margin_deg`) | at least 45 deg | 82.5 deg at tt | met |
| delay after a supply ramp (`startup.delay_ps`) | 50 to 95 ps | 60.5 ps at fast_hot, 89.8 ps at slow_hot | met |
| monotonic with mismatch, 10 samples (`codes.delay_step_min_ps`) | at least 0 ps | 0.55 ps, sample 8 | met |
| gain ripple with mismatch, 10 samples (`ac.gain_flat_db`) | at most 1.5 dB | 1.08 dB, sample 4 | met |
| model against the cell, codes 0, 4 and 7 (`model.delay_err_pct`) | at most 10% | 1.72% at fast_hot (0.87% at tt) | met |
| sequencer bench (`logic.failures`) | 0 | 0 | met |
| sequencer reset test (`logic.reset_unknowns`) | 0 | 0 | met |
| sequencer setup slack, slow and fast, 5% derate (`flow.setup_slack_ns`) | at least 0 ns | 6.31 ns | met |
| sequencer hold slack, slow and fast, 5% derate (`flow.hold_slack_ns`) | at least 0 ns | 0.072 ns | met |
| sequencer detailed-route violations (`flow.route_violations`) | 0 | 0 | met |
| drawn core alone, 1 GHz delay at code 4 (`core.delay_1g_ps`) | 50 to 95 ps | 51.1 ps at fast_hot, 79.1 ps at slow_cold (63.8 ps at tt), extracted | met |
| input noise at 1 GHz, stretch (`noise.vn_in_nv`) | at most 4 nV/rtHz | 12.1 at tt, 18.0 at slow_hot | stretch, missed |
| delay spread with mismatch, stretch (`ac.delay_1g_ps`) | sigma/mean at most 0.0167 | 0.036 over 30 samples | stretch, missed |

The rows marked out of reach are marked so in the locked limits, each with three recorded attempts
(`doc/failures.rst` and `doc/attempts/`), and are printed unmet. The kit draws mismatch for every
cap_cmim, so the MIM between the cells changed the draws that the fixed seeds give, and the
mismatch rows are other samples than before the MIM (`doc/attempts/gain_flatness_mismatch_1.rst`).
The level detector in the bias block, the matching resize, the gain stage and the prime's devices
changed the draws again, so the mismatch figures above come from other samples than those of the
attempts' records. The bias was sized for matching (`doc/attempts/delay_mismatch_1.rst`), which took
the 1 GHz delay's spread from 0.175 to 0.033 of the mean and the worst ripple over the 10 samples
from 1.46 to 1.19 dB in the run that followed it, for about 2.2 mA. A common-source gain stage,
AC-coupled from the core's output, replaced
the output follower. It lifts the cell by 5.2 to 5.8 dB at every corner for 4.1 ps at slow_hot, and
the gain floor is still missed by 5 dB at slow_hot (`doc/attempts/gain_stage_1.rst`).

The drawn core's row comes from `signoff run signoff/sibtau_core.toml`, which checks the delay core
with its Rp bank (`sibtau_core`) on its own: zero DRC errors, an LVS match, and a capacitance-only
extraction that its core bench biases with the cell's own input, bias, servo, preset and gain
stage blocks. That configuration ends SIGNOFF PASS. The kit's own DRC script, with every rule but
density, reports no violation in the drawn core either. Its M3.e check does not flag two lines that
are both wider than 0.39 um, so a space check of the merged metal3 was run by hand on this drawing:
no space under 0.24 um beside a line wider than 0.39 um over a run of more than 1 um. An all-pass
core was also drawn and run in the chain, where it missed the delay rows by a wider margin and the
1 GHz tone delay at tt (`doc/attempts/delay_and_gain_3.rst`), so the cell keeps the first-cut core.

Four planted faults stand as `[[fault]]` entries, each a patch in `tests/faults/` that signoff
applies to a copy: two bank bits crossed at the core's instance (caught by the monotonic row), R1
drawn at half its length in the layout script (caught by the 1 GHz tone delay at tt), a ready one
cycle early (caught by the sequencer bench), and a bank unit wired to the wrong gate in the layout
(caught by LVS in the drawn core's configuration).

Every open row stands in `signoff/pending` with its figure and cause, and the design failures
behind them are in `doc/failures.rst`. The design review and what each finding changed are in
`doc/design_review.rst`.

## Model

`model/sibtau_model.sv` is a timed real-number model of the cell for system simulations. It steps
the core's small-signal network by the trapezoidal rule every 2 ps: KCL at the tank node t, at d, at
Mi's gate and at Ms's gate, then the gain stage's gate behind its 3 pF coupling capacitor from d,
the stage's drain at out, and the next cell's input behind the 14.7 pF coupling. Every element is
measured by the model bench (`make bench BENCH=model CORNER=tt`) on the whole cell at that corner's
own bias, by AC current injected at each node in turn, and the Rp bank at every code. Nothing is
fitted to the cell's delay.

| port or parameter | type | function |
|---|---|---|
| code[2:0] | input logic | bank code, takes effect at once |
| bias_en, bank_en, out_en | input logic | the sequencer's enables; vout is 0 unless all three are high |
| vin | input real | input signal about the bias point, in V, sampled every 2 ps |
| vout | output real | output signal at `out`, in V |
| PARAMETERS | string | parameter file written by the model bench; empty keeps the built-in tt set. Icarus 13 takes it only as a literal or a macro |
| SETTLE_NS | real | wake-up settling after bias_en rises, to within 0.5 dB: about 105 ns at tt and 103 ns at slow_cold (wake bench) |

The model is linear. It knows no compression, no DC levels and no noise.

## Layout

The delay core `sibtau_core` is drawn by `layout/sibtau_core.tcl` from the kit's Magic device
generators, at the sizes of `spice/sibtau_core.spice`. The cell is 49.1 by 41.7 um (2046 um2).
The PMOS load and RL's switch sit under the vdd rail at the top, with M1, R1 and RL below them.
Mi and Ms share the next row, so that t runs on one metal3 band under M1's sources, and Cx sits
over Mi's left end between t and Mi's gate strap. The Rp bank's units sit side by side under Mi
between two dummies shorted to their guard rings, with their switches in two rows below and the enable
and gate logic at the bottom. The bias inverter and Md stand at the right edge. The mirror diode,
six 3 um fingers, lies below the sink's row at the right, partly under XCG, which covers the lower
right with its top plate joined to is_ref.

Every finger's via1 covers only the half of the finger under its own strap band, which halves the
drain to source coupling of full-height metal2. The extraction gives 354 fF of wiring in all, of
which about 80 fF is on t, 50 fF on d and 26 fF on gi. More than half of that on each of these
nets belongs to the devices themselves: the fingers' metal1 on t and d, and Mi's gate poly on gi.

| port | layer | place |
|---|---|---|
| in | Metal2 | below R1, left edge |
| d | Metal3 | over R1's upper end, left edge |
| vpg | Metal2 | the load's gate strap |
| is_ref | Metal3 | over the mirror diode's drains, right edge |
| bias_en | Metal2 | top of the right column |
| vbi | Metal4 | right end of the upper switch row |
| b0, b1, b2 | Metal2 | bottom edge of the logic |
| bank_en | Metal3 | bottom edge of the logic |
| vdd | Metal3 | left end of the top rail |
| vss | Metal3 | right end of Ms's source band |

## Pins

| pin | direction | level | function |
|---|---|---|---|
| in | analog in | vb, about 0.91 to 0.95 V, asleep and awake | RF input, DC-coupled to M1's gate |
| term | analog | | top of the 50 ohm termination; tie to `in` on the first cell of a line, leave open on later cells |
| out | analog out | about 0.5 to 0.67 V awake; asleep held by a weak keeper near 0.6 V, but falls well below its awake level with fast devices at 105 C | gain stage's drain, drives the next cell through 14.7 pF |
| iref | analog in | 20 uA into the pin, opened in sleep | reference current from the chip's bias block |
| code[2:0] | digital in | 0 or vdd | delay code, 0 shortest, 7 longest |
| pd | digital in | high sleeps | power-down request |
| clk, rst_n | digital in | | sequencer clock (100 MHz) and asynchronous reset |
| ready | digital out | | high once the wake-up sequence has ended and vb is at its level; after a supply ramp the delay still settles for up to about a microsecond after ready rises |
| vdd, vss | supply | 1.14 to 1.26 V | |

The analog part is the subcircuit `sibtau` in `spice/sibtau.spice`. The sequencer `sibtau_seq` in
`rtl/sibtau_seq.sv` drives its pins bias_en, bank_en, b0 to b2 and out_en through the kit's
standard-cell buffers, and reads vb_ok, the bias block's level detector. After pd falls it asserts
bias_en, then after 8 cycles loads the code and asserts bank_en, after 2 more asserts out_en, and
raises ready 10 cycles later, about 221 ns after pd's fall at 100 MHz, or later if vb_ok has not
yet risen. After a supply ramp with pd high, the bias block primes the pins on its own: a detector
sees vb far below its reference, and the block runs vb's follower and pull-up, with its current
outputs off, while the gain stage precharges `out`, until the pull-up lets go. The input's
coupling capacitor and the 14.7 pF to the next cell are then charged before the first wake-up. The prime ends 0.60 to 0.81 us
after the start of a 100 ns ramp (fast_hot and slow_cold, first_wake bench), and a first wake-up
900 ns after the ramp settles in 126 to 162 ns. A wake-up that begins before the prime has ended
was not run; it starts with the capacitors partly charged, and ready waits for vb_ok. The kit's
OR gate at the clk pin stops the clock in sleep ahead of every register and of
the kit's clock-gating cell sg13g2_lgcp_1. A source must reach `in` through a coupling capacitor of
about 1 nF. `out` reaches the next cell on chip through 14.7 pF of MIM (two 70 by 70 um
cap_cmim). `doc/datasheet.rst` describes the cell for its users.

## Use

You need the tools of the IHP SG13G2 flow on PATH (ngspice 45 with the kit's OSDI models, Icarus
Verilog 13, Magic 8.3, KLayout 0.30, Yosys and OpenROAD with the stock flow in $FLOW_HOME, Tcl 8.6 with
tcllib) and the `signoff` command, which is the project's sign-off. Its last line
says what a run achieved, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item stands in `signoff/pending`, each with its reason and, for a missed figure, its best
value.

Build the sequencer's simulation file:

    make

Build the drawn core's GDS from its Magic script (part of `make`), and redraw its picture
`doc/layout.png`:

    make layout
    make picture

Run the whole chain at the typical corner and print every bench's figures with a closing summary
of met and missed rows (or pass `CORNER=slow_cold`). The benches run side by side, one ngspice of
one thread on each core (or `JOBS=N`), so the chain takes about as long as the wake bench, about
ten minutes. Each bench's figures are printed as it ends, and the summary last. It fails only where
a bench could not run:

    make typical

Run the sequencer's self-checking bench and its reset test in Icarus:

    make logic

Take the sequencer through the kit's stock OpenROAD flow, time it at the slow and fast corners
and write its transistor netlist `build/flow/sequencer_gates.inc` (part of `make`; the pd bench
simulates the committed copy in `benches/`, and sign-off checks that the two are equal). The
netlist comes from OpenROAD's `write_cdl` of the final database on the kit's standard-cell SPICE,
with the cells that hold no devices left out and each port that shares a net with another port or
a supply bridged by a zero-volt source:

    make flow

Run a wake-up 10 us after a power-up asleep at every corner, about an hour of one core each,
recorded in `doc/powerup.rst` (the sign-off's first_wake bench releases pd after 1 us):

    make powerup

Redraw the datasheet's plots and its table of rows from the last sign-off runs (`make plots`
installs gnuplot if it is missing):

    make plots
    make datasheet

Run the tests and the sign-off of every configuration in `signoff/`, ending with a line
`N passed, N failed`:

    tclsh tools/check.tcl

## Files

| path | contents |
|---|---|
| `spice/` | one hand-written subcircuit for each block, and the top cell |
| `layout/` | Magic Tcl script that draws the delay core with its Rp bank, and its KLayout steps |
| `rtl/sibtau_seq.sv` | wake-up sequencer and code register |
| `flow/` | the sequencer's configuration, constraints and hooks for the kit's OpenROAD flow, and the OpenROAD sessions that time the routed database and write it as CDL |
| `model/sibtau_model.sv` | timed real-number model of the cell |
| `benches/` | ngspice benches, one for each row of the specification, block benches, the model bench's decks and tone testbench (`benches/model/`), and the sequencer's SystemVerilog testbench and reset test |
| `tools/measure.tcl` | measurements that the benches' figures come from |
| `tools/model.tcl` | the model bench: measures the network, writes the model's parameters, compares the model with the cell |
| `tools/logic.tcl` | the logic bench: runs the sequencer's testbench and reset test and counts their failures |
| `tools/flow.tcl` | the flow bench: runs the flow, times the routed sequencer one corner at a time and converts its CDL to the transistor netlist |
| `tools/kit_cells.tcl` | takes the kit's models of the cells that the RTL instantiates |
| `tools/typical.tcl` | runs the chain's benches side by side at one corner |
| `tools/plots.tcl`, `tools/datasheet.tcl` | the datasheet's plots and its table of rows, from a sign-off run |
| `tools/figures.tcl` | prints a bench's figures from the data that its deck wrote |
| `tests/` | tests of the measurements and of the model and logic benches' own code, their inputs (`tests/cases/`) and the planted faults (`tests/faults/`) |
| `signoff/` | the sign-off configurations (the cell, and the drawn core), the locked limits and the list of open items |
| `doc/` | the datasheet with its plots and table of rows, the sleep budget, the power-up runs, design review, design failures, the runs at the crossings of the ranges and the records of attempts at missed rows |
