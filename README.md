# wolmatchline

wolmatchline is a 16-word by 16-bit ternary CAM hard macro for SKY130 (nfet_01v8 and pfet_01v8 only)
that senses its match lines by stability. Each search compares a ternary key with all sixteen stored
words at once. Every match line is reset to ground, given a small excitation charge and shunted by a
negative conductance from its sense amplifier, so a matched line grows to the rail while a line with a
conducting compare stack decays. The negative conductance is set by a beta-multiplier bias whose
degeneration is a replica of the compare stack, so the matched-line pole and the one-bit-miss pole stay
near equidistant from the origin over process, supply and temperature. Release 0.1 is the whole macro at
transistor level, writing and searching its pattern at typical.

```
 DATA CARE ADDR WE ---> input registers (CLK rise) --+--> write drivers --- BLA/BLAB/BLB/BLBB x16 --+
                                                      +--> row decoder ----- WL[15:0] -----------+   |
                                                      +--> SL drivers ------ SL/SLB x16 -----+   v   v
 CLK SE PD --> pulse generator: search register, dummy SL --> MLRST, PRE, EXCB   |   16 x 16 ternary cells
                                starved strobe chain (VBSN) --> STRB, VALID      v        | ML[15:0]
 BIAS[1:0] PD --> beta multiplier (replica-stack degeneration) --> VGREF, VBFEED, VBFOL, VBSN
                                                                         v                v
                                                        16 stability sense amplifiers --> output latches --> MATCH[15:0]
```

## Results

Every figure below comes from the schematic (xschem leaf cells under the hand-written levels), in a run
of `signoff sim signoff/wolmatchline.toml BENCH --corner CORNER` recorded in `doc/runtime.rst`. No figure
comes from an extraction or from the model yet. The specification's limits are in
`signoff/wolmatchline.limits.toml`; every row not yet met is listed in `signoff/pending`.

RESULTS_TABLE

## Use

Two commands set up and check the project on a fresh machine:

| Command | What it does |
|---|---|
| `make sim` | the main job: netlists every schematic into `build/` and runs the whole-macro write-and-search bench at tt through `signoff sim`, printing its figures |
| `bash .ci/run` | installs what the checks use and runs the test command, `make check`: the project's pytest, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

## Tools

| Tool | Use |
|---|---|
| ngspice 45 | every simulation |
| xschem | netlists the leaf schematics with the kit's xschemrc |
| SKY130 (sky130A under `$PDK_ROOT`) | device models, symbols, standard-cell loads |
| signoff | the project's sign-off: runs every bench at every corner and holds each figure to the specification |
| Python 3 with numpy and pytest | stimulus generator, flag checker and their tests |
| GNU make | the build |

signoff's last line is its verdict, and only SIGNOFF PASS is signed off. This release ends SIGNOFF OPEN:
what fails is listed in `signoff/pending` with its reason.

## Layout of the repository

| Folder | Content |
|---|---|
| `xschem/` | leaf schematics: tcam_cell, row_decoder, write_driver, input_register, sl_driver, pulse_gen, sense_amp, output_latch, bias |
| `netlist/` | hand-written levels: tcam_row, tcam_array (written by `tools/make_array.py`), dummy_column, sa_array, wolmatchline |
| `benches/` | one ngspice deck a bench, and the shared macro fixture |
| `signoff/` | the configuration, the locked limits copy and the pending list |
| `tests/` | pytest of the project's Python; `cases/` holds the patterns, `faults/` the planted faults |
| `tools/` | stimulus generator, array netlist writer, netlist check |
| `doc/` | design review, design notes, run times |
