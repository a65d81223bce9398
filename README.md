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

RESULTS_TABLE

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
Verilog 13, Tcl 8.6) and the `signoff` command, which is the project's sign-off. Its last line
says what a run achieved, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item stands in `signoff/pending`, each with its reason and, for a missed figure, its best
value.

Build the sequencer's simulation file:

    make

Run the whole chain at the typical corner and print its figures (or pass `CORNER=slow_cold`):

    make typical

Run the tests and the sign-off of every configuration in `signoff/`, ending with a line
`N passed, N failed`:

    tclsh tools/check.tcl

## Files

| path | contents |
|---|---|
| `spice/` | one hand-written subcircuit for each block, and the top cell |
| `rtl/sibtau_seq.sv` | wake-up sequencer and code register |
| `benches/` | ngspice benches, one for each row of the specification, and block benches |
| `tools/measure.tcl` | measurements that the benches' figures come from |
| `tools/figures.tcl` | prints a bench's figures from the data that its deck wrote |
| `tests/` | tests of the measurements |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `doc/` | design review, design failures and the records of attempts at missed rows |
