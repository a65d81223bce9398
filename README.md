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

The chain's figures come from the schematic, from one `signoff run
signoff/sibtau.toml` over the four corners tt (1.2 V, 27 C), slow_cold (ss, 1.14 V, -40 C),
fast_hot (ff, 1.26 V, 105 C) and slow_hot (ss, 1.14 V, 105 C), at code 4 unless stated. The
worst value is given with its corner, and the bench that made it names the figure.

| row | limit | worst figure | status |
|---|---|---|---|
| delay flatness, 0.5 to 4 GHz (`ac.delay_dev_pct`) | at most 15% | 50.7% at slow_cold (39.2% at tt) | missed, open |
| delay monotonic in code (`codes.delay_step_min_ps`) | at least 0 ps | 1.08 ps at fast_hot | met |
| delay range, longest over shortest (`codes.delay_ratio`) | at least 1.4 | 1.196 at fast_hot | missed, open |
| longest delay (`codes.delay_max_ps`) | at most 95 ps | 94.4 ps at slow_cold | met |
| gain ripple (`ac.gain_flat_db`) | at most 1.5 dB | 1.48 dB at fast_hot | met |
| gain floor (`ac.gain_min_db`) | at least -6 dB | -17.3 dB at slow_hot (-14.1 dB at tt) | missed, open |
| input P1dB at 2 GHz (`p1db.p1db_dbm`) | at least -8 dBm | -10.1 dBm at slow_cold (-7.3 dBm at tt) | missed at slow_cold, open |
| step ringing at 2 ns, every code (`step.ring_ratio`) | at most 0.1 | 0.015 at fast_hot | met |
| wake-up with the sequencer (`wake.settle_ns`) | at most 200 ns | 316 ns at slow_cold (172 ns at tt) | missed at slow_cold, open |
| power-down current at 105 C (`pd.idd_ua`) | at most 5 uA | 3.84 uA at fast_hot | met |
| active power (`tran.power_mw`) | at most 20 mW at tt | 8.0 mW at tt | met |
| 1 GHz tone delay at tt (`tran.delay_ps`) | 60 to 90 ps | 67.1 ps at tt | met |
| 1 GHz tone delay, every corner (`tran.delay_ps`) | 50 to 95 ps | 54.5 ps at fast_hot, 84.8 ps at slow_cold | met |
| servo phase margin (`servo.phase_margin_deg`) | at least 45 deg | 82.8 deg at fast_hot | met |
| delay after a supply ramp (`startup.delay_ps`) | 50 to 95 ps | 52.0 ps at fast_hot, 84.0 ps at slow_cold | met |
| monotonic with mismatch, 10 samples (`codes.delay_step_min_ps`) | at least 0 ps | 0.47 ps | met |
| gain ripple with mismatch, 10 samples (`ac.gain_flat_db`) | at most 1.5 dB | 1.99 dB, 2 of 10 samples | missed, open |
| model against the cell (`model.delay_err_pct`) | at most 10% | not built | open |
| sequencer bench, reset test, slack and routing | as locked | not built | open |
| extracted all-pass core, 1 GHz delay at code 4 (`core.delay_1g_ps`) | 50 to 95 ps | 37.7 ps at tt, 21.2 ps at slow_cold, 55.7 ps at fast_hot, 27.1 ps at slow_hot (extracted) | met at fast_hot only, open |
| input noise at 1 GHz, stretch (`noise.vn_in_nv`) | at most 4 nV/rtHz | 11.0 at tt, 16.9 at slow_hot | stretch, missed |
| delay spread with mismatch, stretch (`ac.delay_1g_ps`) | sigma/mean at most 0.0167 | 0.132 over 30 samples | stretch, missed |

The last table row comes from `signoff run signoff/sibtau_core.toml`, which checks the drawn
all-pass core with its Rp bank (`sibtau_apcore`, 60 by 42 um) on its own: zero DRC errors, an LVS
match and a capacitance-only extraction that its core bench simulates. The chain keeps the first-cut
core, because the drawn core, run in the chain, missed the delay rows by a wider margin and also
missed the 1 GHz tone delay at tt (`doc/attempts/delay_and_gain_3.rst`).

Every open row stands in `signoff/pending` with its figure and cause, and the design failures
behind them are in `doc/failures.rst`.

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

Build the drawn core's GDS from its Magic script (part of `make`):

    make layout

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
| `layout/` | Magic Tcl script that draws the all-pass core with its Rp bank, and its KLayout steps |
| `rtl/sibtau_seq.sv` | wake-up sequencer and code register |
| `benches/` | ngspice benches, one for each row of the specification, and block benches |
| `tools/measure.tcl` | measurements that the benches' figures come from |
| `tools/figures.tcl` | prints a bench's figures from the data that its deck wrote |
| `tests/` | tests of the measurements |
| `signoff/` | the sign-off configurations (the cell, and the drawn core), the locked limits and the list of open items |
| `doc/` | design review, design failures, the runs at the crossings of the ranges and the records of attempts at missed rows |
