# Sibtau

Sibtau is a tunable true-time-delay hard macro for the receive channels of a wideband phased-array
radio on IHP SG13G2 at 1.2 V. One cell gives about 60 to 80 ps of group delay from 0.5 to 4 GHz,
trimmed by a 3-bit code, and sleeps behind a power-down pin with a sequenced wake-up. The delay
comes from a second-order Pade all-pass whose tank is a gate-resistor active inductor (one
sg13_lv_nmos with a passive gate resistor), tuned by a binary-weighted bank of rppd units with PMOS
switches.

```
            vb (always on)                      servo holds d at vbr
              |                                     |
 in --+-- Rterm / Rb --+                     +-- PMOS load
      |                |                     |
      +------------- M1 gate ---- R1 ------- d ---- follower (drain switch) --- out --> next cell
                        |                                            keeper --+
                     M1 source = tank node t
                        +-- Mi: drain vdd, gate through the Rp bank to vbi
                        +-- Ms: sink Is, mirrored from the bias block
                        +-- gyrator capacitor from Mi's gate to t
 iref, pd, clk, rst_n, code[2:0] -- sequencer -- bias_en, bank_en, bank[2:0], out_en, ready
                                   bias block -- Is, If, servo bias, vb, vbr, vbi
```

## Results

The chain's figures come from one `signoff run signoff/sibtau.toml` over the four corners tt
(1.2 V, 27 C), slow_cold (ss, 1.14 V, -40 C), fast_hot (ff, 1.26 V, 105 C) and slow_hot (ss,
1.14 V, 105 C), at code 4 unless stated. Every row simulates the drawn delay core as extracted
(capacitance only) with the other blocks as schematics, which signoff labels a schematic run. The
worst value is given with its corner, and the bench that made it names the figure.

| row | limit | worst figure | status |
|---|---|---|---|
| delay flatness, 0.5 to 4 GHz (`ac.delay_dev_pct`) | at most 15% | 48.7% at slow_cold (38.0% at tt) | missed, open |
| delay monotonic in code (`codes.delay_step_min_ps`) | at least 0 ps | 0.68 ps at fast_hot | met |
| delay range, longest over shortest (`codes.delay_ratio`) | at least 1.4 | 1.129 at slow_hot | missed, open |
| longest delay (`codes.delay_max_ps`) | at most 95 ps | 87.6 ps at slow_hot | met |
| gain ripple (`ac.gain_flat_db`) | at most 1.5 dB | 1.25 dB at fast_hot | met |
| gain floor (`ac.gain_min_db`) | at least -6 dB | -16.7 dB at slow_hot (-13.7 dB at tt) | missed, open |
| input P1dB at 2 GHz (`p1db.p1db_dbm`) | at least -8 dBm | -10.4 dBm at slow_cold (-7.4 dBm at tt) | missed at slow_cold, open |
| step ringing at 2 ns, every code (`step.ring_ratio`) | at most 0.1 | 0.015 at fast_hot | met |
| wake-up with the sequencer (`wake.settle_ns`) | at most 200 ns | 198 ns at slow_cold (155 ns at tt) | met |
| power-down current at 105 C (`pd.idd_ua`) | at most 5 uA | 3.94 uA at fast_hot | met |
| active power (`tran.power_mw`) | at most 20 mW at tt | 8.1 mW at tt | met |
| 1 GHz tone delay at tt (`tran.delay_ps`) | 60 to 90 ps | 65.7 ps at tt | met |
| 1 GHz tone delay, every corner (`tran.delay_ps`) | 50 to 95 ps | 54.1 ps at fast_hot, 83.2 ps at slow_hot | met |
| servo phase margin (`servo.phase_margin_deg`) | at least 45 deg | 82.8 deg at tt | met |
| delay after a supply ramp (`startup.delay_ps`) | 50 to 95 ps | 51.6 ps at fast_hot, 90.5 ps at slow_cold | met |
| monotonic with mismatch, 10 samples (`codes.delay_step_min_ps`) | at least 0 ps | 0.79 ps | met |
| gain ripple with mismatch, 10 samples (`ac.gain_flat_db`) | at most 1.5 dB | 4.79 dB, 1 of 10 samples | missed, open |
| model against the cell (`model.delay_err_pct`) | at most 10% | not built | open |
| sequencer bench, reset test, slack and routing | as locked | not built | open |
| drawn core alone, 1 GHz delay at code 4 (`core.delay_1g_ps`) | 50 to 95 ps | 51.9 ps at fast_hot, 77.2 ps at slow_hot (62.8 ps at tt), extracted | met |
| input noise at 1 GHz, stretch (`noise.vn_in_nv`) | at most 4 nV/rtHz | 10.1 at tt, 15.5 at slow_hot | stretch, missed |
| delay spread with mismatch, stretch (`ac.delay_1g_ps`) | sigma/mean at most 0.0167 | 0.161 over 30 samples | stretch, missed |

The drawn core's row comes from `signoff run signoff/sibtau_core.toml`, which checks the delay core
with its Rp bank (`sibtau_core`) on its own: zero DRC errors, an LVS match, and a capacitance-only
extraction that its core bench biases with the cell's own input, bias, servo, preset and follower
blocks. That configuration ends SIGNOFF PASS. An all-pass core was also drawn and run in the chain,
where it missed the delay rows by a wider margin and the 1 GHz tone delay at tt
(`doc/attempts/delay_and_gain_3.rst`), so the cell keeps the first-cut core.

Every open row stands in `signoff/pending` with its figure and cause, and the design failures
behind them are in `doc/failures.rst`.

## Layout

The delay core `sibtau_core` is drawn by `layout/sibtau_core.tcl` from the kit's Magic device
generators, at the sizes of `spice/sibtau_core.spice`. The cell is 49.1 by 41.7 um (2046 um2).
The PMOS load and RL's switch sit under the vdd rail at the top, with M1, R1 and RL below them.
Mi and Ms share the next row, so that t runs on one metal3 band under M1's sources, and Cx sits
over Mi's left end between t and Mi's gate strap. The Rp bank's units sit side by side under Mi
between two dummies shorted to their guard rings, with their switches in two rows below and the enable
and gate logic at the bottom. The bias inverter, Md and the mirror diode stand at the right edge,
and XCG lies over the lower right, with its top plate joined to is_ref beside the diode.

Every finger's via1 covers only the half of the finger under its own strap band, which halves the
drain to source coupling of full-height metal2. The extraction gives 354 fF of wiring in all, of
which about 80 fF is on t, 50 fF on d and 26 fF on gi. More than half of that on each of these
nets belongs to the devices themselves: the fingers' metal1 on t and d, and Mi's gate poly on gi.

| port | layer | place |
|---|---|---|
| in | Metal2 | below R1, left edge |
| d | Metal3 | over R1's upper end, left edge |
| vpg | Metal2 | the load's gate strap |
| is_ref | Metal3 | beside the mirror diode, right edge |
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
| out | analog out | about 0.2 to 0.3 V, held by a keeper asleep | follower output |
| iref | analog in | 20 uA into the pin, opened in sleep | reference current from the chip's bias block |
| code[2:0] | digital in | 0 or vdd | delay code, 0 shortest, 7 longest |
| pd | digital in | high sleeps | power-down request |
| clk, rst_n | digital in | | sequencer clock (100 MHz) and asynchronous reset |
| ready | digital out | | high once the wake-up sequence has ended |
| vdd, vss | supply | 1.14 to 1.26 V | |

The analog part is the subcircuit `sibtau` in `spice/sibtau.spice`. The sequencer `sibtau_seq` in
`rtl/sibtau_seq.sv` drives its pins bias_en, bank_en, b0 to b2 and out_en through the kit's
standard-cell buffers. A source must reach `in` through a coupling capacitor of about 1 nF, and
`out` must reach the next cell the same way.

## Use

You need the tools of the IHP SG13G2 flow on PATH (ngspice 45 with the kit's OSDI models, Icarus
Verilog 13, Magic 8.3, KLayout 0.30, Tcl 8.6) and the `signoff` command, which is the project's sign-off. Its last line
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
of met and missed rows (or pass `CORNER=slow_cold`). It fails only where a bench could not run:

    make typical

Run the tests and the sign-off of every configuration in `signoff/`, ending with a line
`N passed, N failed`:

    tclsh tools/check.tcl

## Files

| path | contents |
|---|---|
| `spice/` | one hand-written subcircuit for each block, and the top cell |
| `layout/` | Magic Tcl script that draws the delay core with its Rp bank, and its KLayout steps |
| `rtl/sibtau_seq.sv` | wake-up sequencer and code register |
| `benches/` | ngspice benches, one for each row of the specification, and block benches |
| `tools/measure.tcl` | measurements that the benches' figures come from |
| `tools/figures.tcl` | prints a bench's figures from the data that its deck wrote |
| `tests/` | tests of the measurements |
| `signoff/` | the sign-off configurations (the cell, and the drawn core), the locked limits and the list of open items |
| `doc/` | design review, design failures, the runs at the crossings of the ranges and the records of attempts at missed rows |
