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

Figures are from the schematic. The sense_poles, bias_startup and bias_loop figures come from
`signoff sim signoff/wolmatchline.toml BENCH --corner CORNER`, one corner at a time. The search figures
at tt and ss_cold come from the same command with the search deck's trtol = 2 step control; those at
ff_hot, sf_cold and fs_hot, and the other rows, from the CI run of release 0.1 (`bash .ci/run`, which
runs `signoff run` at every corner). None comes from an extraction or from the model yet.

| Row | Limit | Figure | Corners | Met |
|---|---|---|---|---|
| function_tt: wrong flags, full pattern | 0 | 0 | tt | yes |
| function: wrong flags, full pattern | 0 | 0 (tt, ss_cold, ff_hot, sf_cold), 15 (fs_hot) | all five | no |
| search_time: CLK edge to valid flags | 5.0 ns | 4.26 (tt), 7.08 (ss_cold), 3.44 (ff_hot), 6.77 (sf_cold), 3.47 (fs_hot) | all five | no |
| sense_poles: matched over one-bit-miss pole | 0.5 to 2 | 0.99 (tt), 1.08 (ss_cold), 0.97 (ff_hot), 0.69 (sf_cold), 1.19 (fs_hot) | all five | yes |
| bias_startup: all-zero to 1 % | 200 ns | 24.4 (tt), 27.8 (ss_cold), 23.6 (ff_hot), 24.9 (sf_cold), 26.6 (fs_hot) ns | all five | yes |
| bias_loop: peak loop gain | 0.9 | 0.60 (tt), 0.59 (ss_cold), 0.60 (ff_hot), 0.60 (sf_cold), 0.58 (fs_hot) | all five | yes |
| sense_errors, sense_separation: 100 mismatch runs at 1.62 V slow | 0 errors, mean above 6 sigma | not measured: the strobe falls outside the bench's 8 ns window | ss_cold at -40 C and 125 C | no |
| sensing_energy: VDDA energy per bit per search, one match | 10 fJ | 16.8 fJ | tt | no |
| search_power: all supplies, 100 MHz random searches | 1.0 mW | 0.98 mW | tt | yes |
| wake_up: PD release to the first correct search | 200 ns | 37.3 (tt), 36.5 (ff_hot), 39.7 (sf_cold); none within 100 ns at ss_cold and fs_hot | all five | no |
| pd_leakage (reported): supply current in PD, clock running | none | 185 uA (ff_hot); 56.6 uA at tt | ff_hot | stretch |

The sense_iv bench also prints the sensor threshold referred to the line, 168 to 222 mV over the
corners (191 mV at tt), and M1's saturation margin at that threshold, 352 mV at tt but only 2 mV at
sf_cold. Every row that is not met is in `signoff/pending` with its reason, together with the parts of
the specification not built yet (sequencer, model, drawn column, datasheet).

## Use

Two commands set up and check the project on a fresh machine:

| Command | What it does |
|---|---|
| `make sim` | the main job: netlists every schematic into `build/` and runs the whole-macro write-and-search bench at tt through `signoff sim`, printing its figures |
| `bash .ci/run` | installs what the checks use and runs the test command, `make check`: the project's pytest, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

`make duty40` runs the search pattern with a 40 % duty clock at ss_cold (`DUTY_CORNER` picks another
corner). It is a record run outside CI, from a copy of the project under `build/duty40/`.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 | every simulation |
| xschem | netlists the leaf schematics with the kit's xschemrc |
| SKY130 (sky130A under `$PDK_ROOT`) | device models, symbols, standard-cell loads |
| signoff | the project's sign-off: runs every bench at every corner and holds each figure to the specification |
| Python 3 with numpy and pytest | stimulus generator, flag checker and their tests |
| GNU make | the build |

signoff's last line is its verdict, and only SIGNOFF PASS is signed off. This release is meant to end SIGNOFF OPEN:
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
