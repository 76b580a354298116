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

Every figure in the first table is from the schematic, in `signoff run -j 3
signoff/wolmatchline.toml` on commit c9fd3ca (45 minutes on 8 cores, outside CI). None comes from
the model yet. A dash marks a corner at which the row is not taken.

| Row | Limit | tt | ss_cold | ff_hot | sf_cold | fs_hot | Met |
|---|---|---|---|---|---|---|---|
| function_tt: wrong flags, full pattern | 0 | 0 | - | - | - | - | yes (schematic column) |
| function: wrong flags, full pattern | 0 | 0 | 0 | 0 | 0 | 15 | no |
| search_time: CLK edge to valid flags | 5.0 ns | 4.263 | 7.077 | 3.435 | 6.649 | 3.440 | no |
| sense_poles: matched over one-bit-miss pole | 0.5 to 2 | 0.99 | 1.08 | 0.97 | 0.69 | 1.19 | yes |
| bias_startup: all-zero to 1 %, ns | 200 | 24.4 | 27.8 | 23.6 | 24.9 | 26.6 | yes |
| bias_loop: peak loop gain | 0.9 | 0.60 | 0.59 | 0.60 | 0.60 | 0.58 | yes |
| sense_errors, sense_separation: 100 mismatch runs each at -40 C and 125 C | 0 errors, mean above 6 sigma | - | fails: under mismatch, heavy matched lines are read as misses, already at tt | - | - | - | no |
| sensing_energy: VDDA energy per bit per search, one match | 10 fJ | 16.6 fJ | - | - | - | - | no |
| search_power: all supplies, 100 MHz random searches | 1.0 mW | 0.98 mW | - | - | - | - | yes (schematic column) |
| wake_up: PD release to the first correct search, ns | 200 | 37.2 | none | 36.5 | 39.7 | none | no |
| array_latch (the project's own): latches of words 0 and 15 not at their rails 5 ns after a start 0.2 VDD off balance | 0 | 0 | 0 | 0 | 0 | 0 | yes |
| pd_leakage (stretch, reported): supply current in PD, clock running | none | 56.6 uA | 47.7 uA | 185 uA | 44.4 uA | 122 uA | reported |

The mismatch rows fail: under mismatch, heavy matched lines are read as misses, already at tt. The
sense_mc bench at 1.62 V slow also sees the strobe at or after the end of its 8 ns window: 149 of the
200 samples have no strobe inside it. At ss_cold and fs_hot the wake bench sees no correct search
within the 100 ns after the release. The search deck uses trtol = 2, chosen by a halving check that
was run at tt and ss_cold outside CI (doc/runtime.rst). A search at 40 % duty cycle, run once with
`make duty40` at ss_cold, read every flag right with a search time of 7.061 ns.

Every figure is taken with BIAS1 BIAS0 = 00 (four VGREF legs), the default. 01, 10 and 11 set three,
five and six legs and are not characterised. At 10 the search power exceeds 1 mW.

MATCH[15:0] are read at the next CLK rise. VALID rises with the strobe, before the last flag settles,
so it is not a capture edge for MATCH.

The energy bench splits the VDDA charge of the measured search by the pfets that draw it (the run
of commit c9fd3ca above): the amplifiers' loops and followers take 6.49 fJ per bit, the currents into
the lines 4.42, the sensors 2.10, the bias 1.91, and the control-line drivers, which are what the
groups leave of the total, 1.65.

The power bench also prints the power drawn from the CLK pin's driver, which charges the input
registers' clock load: 0.047 mW at tt beside 0.982 mW from the supplies (`signoff sim
signoff/wolmatchline.toml power --corner tt` on the schematic, with the benches of the commit that
added the print). search_power takes the supplies only, as the specification sets it.

A sense column with strobed sensors, a replica word timing the strobe, SAEN gating and a PD clock
gate was built and measured in this release's work but is not merged. The first attempt read 16 flags
wrong at tt and drew 1.052 mW. The second, whose followers are never gated, reads every flag right at
tt but draws 1.021 mW at best, where the circuit above reads every flag right and draws 0.98 mW (all
`signoff sim ... --corner tt` on the schematic, outside CI). Its design, figures and causes are in
doc/notes/sense-column-strobed-attempt.md.

Benches set latches and hint operating points by `.ic` only, because signoff fails a run whose `.ic`
names a node that does not exist but not one whose `.nodeset` does (doc/notes/presets-missing-nodes.md).

### Drawn sense column

`layout/sa_array.tcl` draws the sixteen amplifiers and the bias on the kit's device generators, with
the mirrors common-centroid between shorted dummies and a guard ring round every device. `signoff run
signoff/sa_array.toml` passes DRC, LVS and extraction on it and catches its planted layout fault.
Its own row runs the column alone, a heavy matched word against fifteen lines of 40 fF, from the end
of the excitation to the heavy line's SOUT (heavy_trip; extracted from the clean-clone CI run of
commit f0c3fe0, schematic from `signoff sim ... --schematic` on the same tree):

| Column | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| schematic | 1.6 ns | 1.90 ns | 3.23 ns | 1.39 ns |
| extracted | 1.6 ns | 8.58 ns | 14.75 ns | 6.77 ns |

The first placement is one long row per amplifier and puts 10 to 32 fF of wire on its nodes, so the
drawn column is four to five times slower than the schematic. With it under the cell array the macro
reads every matched line as a miss at every corner and draws more than 1 mW while searching at tt, so
function, search_time, wake_up and search_power fail on the drawn column. Every other deck therefore
still simulates the schematic with its estimated wire loads (doc/notes/sa_array-layout.md).

| Column | One amplifier |
|---|---|
| ![sense column](doc/sa_array_layout.png) | ![sense amplifier](doc/sense_amp_layout.png) |

The sense_iv bench also prints the sensor threshold referred to the line (the run of commit c9fd3ca
above), 168 to 222 mV over the corners (191 mV at tt), and M1's saturation margin at that threshold, 352 mV at tt but only 2 mV at
sf_cold. Every row that is not met is in `signoff/pending` with its reason, together with the parts of
the specification not built yet (sequencer, model, datasheet).

## Use

Two commands set up and check the project on a fresh machine:

| Command | What it does |
|---|---|
| `make sim` | the main job: netlists every schematic into `build/` and runs the whole-macro write-and-search bench at tt through `signoff sim`, printing its figures |
| `bash .ci/run` | installs what the checks use and runs the test command, `make check`: the project's pytest, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

`make duty40` runs the search pattern with a 40 % duty clock at ss_cold (`DUTY_CORNER` picks another
corner). It is a record run outside CI, from a copy of the project under `build/duty40/`.
`make crossings` runs the bias and sense_iv benches at the five corner crossings of
`signoff/crossings/crossings.toml`, outside CI (doc/corner_crossings.rst).

## Tools

| Tool | Use |
|---|---|
| ngspice 45 | every simulation |
| xschem | netlists the leaf schematics with the kit's xschemrc |
| SKY130 (sky130A under `$PDK_ROOT`) | device models, symbols, standard-cell loads |
| signoff | the project's sign-off: runs every bench at every corner and holds each figure to the specification |
| Magic | draws the sense column from `layout/sa_array.tcl` with the kit's device generators |
| KLayout (Python module) | `tools/layout_png.py`, which writes the layout PNGs in `doc/` (not run in CI) |
| Python 3 with numpy and pytest | stimulus generator, flag checker and their tests |
| GNU make | the build |

signoff's last line is its verdict, and only SIGNOFF PASS is signed off. This release is meant to end SIGNOFF OPEN:
what fails is listed in `signoff/pending` with its reason.

## Layout of the repository

| Folder | Content |
|---|---|
| `xschem/` | leaf schematics: tcam_store, tcam_compare, row_decoder, write_driver, input_register, sl_driver, pulse_gen, sense_amp, output_latch, bias |
| `netlist/` | hand-written levels: tcam_cell, tcam_row, tcam_array (written by `tools/make_array.py`), dummy_column, sa_array, wolmatchline |
| `benches/` | one ngspice deck a bench, and the shared macro fixture |
| `layout/` | the sense column's Magic script |
| `signoff/` | the configurations (the macro and the drawn column), the locked limits copy and the pending list |
| `tests/` | pytest of the project's Python; `cases/` holds the patterns, `faults/` the planted faults |
| `tools/` | stimulus generator, array netlist writer, netlist check, drawn-column netlist writer, layout PNG writer |
| `doc/` | design review, design notes, corner crossings, run times |
