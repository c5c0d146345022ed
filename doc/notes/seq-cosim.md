# Sequencer in ngspice through d_cosim

The test sequencer `hmix_seq` (`rtl/hmix_seq.sv`) runs inside the analog decks as an Icarus Verilog simulation, loaded by the XSPICE model `d_cosim` through ngspice's `ivlng` shim. The subcircuit `hmix_logic` in `rtl/hmix_seq_analog.inc` wraps it with bridges and one kit `sg13g2_buf_1` per output, powered from VDDL, so the rest of the netlist sees real cell outputs.

## Building

Build the simulation file before any deck that uses the sequencer:

```
make -C rtl
```

This runs `iverilog -g2012 -Wall -s hmix_seq_cosim -o build/rtl/hmix_seq.vvp rtl/hmix_seq.sv rtl/hmix_seq_cosim.sv`. The shim takes its ports from the first root module it finds, so the wrapper must be the only root (hence `-s`). No other flag is needed. `make -C rtl lint` runs Verilator's lint on both files.

## Using it in a deck

The model card of `d_cosim` sits inside `hmix_logic`, with its image given as `$ROOT/build/rtl/hmix_seq.vvp`. Both the project's runner (`hmix.spice`) and the sign-off tool read the project's included files into the deck and fill in `$ROOT`, and both link the image into the run folder, because ngspice lowers the case of that path.

```
.include $ROOT/rtl/hmix_seq_analog.inc
xlogic vddl 0 test strobe latch ci2 ci1 ci0 cq2 cq1 cq0
+ oci2 oci1 oci0 ocq2 ocq1 ocq0 tc2 tc1 tc0 tben selq hmix_logic
```

The kit's `sg13g2_stdcell.spice` must be included once ahead of it. The project runner already does so, and a second include only gives 84 redefinition warnings.

| Subcircuit port | Direction | Meaning |
|---|---|---|
| VDDL, GND | supply | logic rail of the output buffers |
| TEST, STROBE, LATCH | input | tester pins at VDDL levels |
| CI2..CI0, CQ2..CQ0 | input | code pins, most significant bit first |
| OCI2..OCI0, OCQ2..OCQ0 | output | codes that drive the trim DACs |
| TC2..TC0 | output | TCODE, the code of the selected channel |
| TBEN | output | test buffer enable |
| SELQ | output | Q channel selected |

The pins are sampled at half of the `vddl` parameter with equal low and high thresholds. A threshold band would turn every slow edge into an unknown state, and Icarus treats 0 to x and x to 1 as two rising edges of STROBE. The bridge delays are set to 50 ps and the `d_cosim` output delay to 100 ps. With the defaults of 1 ns each, STROBE to TCODE took 2.1 ns instead of 0.29 ns.

Only one `hmix_logic` instance per deck has been tried.

## Port order of the wrapper

ngspice sorts scalar Verilog ports in its own order, so the wrapper `hmix_seq_cosim` has one input vector and one output vector. The first node of a port list in the netlist is the highest bit, as in a Verilog concatenation.

| Vector | Bits, highest first |
|---|---|
| `pins[8:0]` | test, strobe, latch, codei_pin[2:0], codeq_pin[2:0] |
| `outs[10:0]` | codei[2:0], codeq[2:0], tcode[2:0], tbuf_en, sel_q |

## Known-answer deck

`benches/blocks/seq_cosim.sp` drives the pins with 100 ps edges and reads the buffer outputs at 28 points: normal mode with two pairs of codes (100 and 011, then 001 and 110, so a reversed bit order shows), then eleven strobes in STEP_I (the counter wraps), a latch into STEP_Q, six strobes, a latch into DONE, strobes and pin changes in DONE, a strobe while TEST is low, and a second reset. It prints each group as a number (`at290n_codei = 3`) and `seq_cosim_errors`, the count of wrong bits, which must be 0. Run it with:

```
python3 -m hmix.spice benches/blocks/seq_cosim.sp --corner tt --dir build/work/logic/seq1
```

The deck catches a reversed bit order in the wrapper (80 wrong bits) and an I code that is not held on the move to Q (20 wrong bits). With `--set vddl=0` the transient runs and every buffer output stays at 0 V, so the checks fail and the delay measurement stops the deck, as expected.

## Problems met

- The reset is asynchronous on the falling edge of TEST, as synthesis needs. An Icarus bench that declares `test = 0` at time zero gives no edge, and the registers stay unknown once TEST rises. Drive TEST from x or 1 to 0 at the start. The shim writes 0 to every input when the simulation starts, which is an edge from the undriven state, so the decks reset correctly.
- Icarus 13 returns 1 from `$isunknown` on some concatenations of known values (for example `{a}` of a wire vector, or `{b, b}` of a one-bit variable). Check unknowns with `(^{...}) === 1'bx` or on a declared vector instead.
- A `meas` result in a `.control` block is a vector of the transient plot, and after `linearize` it is out of scope ("no such variable"). Copy it into a variable with `set` before `linearize`.
