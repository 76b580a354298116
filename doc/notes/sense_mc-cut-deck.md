# sense_mc: the cut deck

The sense_mc testbench holds only what sets the flags and the separation of its three rows: the heavy
matched word and the far-column misses through the B stack (column 15) and the A stack (column 14).
It was cut from about 2,050 MOS devices to about 920, because expansion and the operating point cost
about 10 ms a device in every sample. The rows, the key, the window, the presets and the printed
figures are unchanged.

## What the deck holds

| Part | Held as | Left out |
|---|---|---|
| rows | sixteen `tcam_compare` stacks a row, data gates tied to VDD or VSS by the stored word, and `ml_wire` | the storage latches (192 devices a word), which only hold those gates at a rail |
| search lines | one `sl_driver` each for columns 14, 15 and 1, and one instance with m=13 for the thirteen key-0 columns | twelve driver instances |
| dummy line | its `sl_driver`, the dummy column's wire and sixteen compare gates (nfet, L 0.32, W 0.42, drain and source at VSS) | the dummy cells' latches and their other three stack devices |
| sense column | `sa_array` unchanged: the bias and sixteen amplifiers, thirteen of them on 40 fF lines | nothing |
| timing and flags | `pulse_gen` and three `output_latch` | nothing |

The m=13 instance drives the 39 compare gates of its columns with the edge of one driver, and it
loads SLEN as the thirteen drivers do. Its thirteen copies share one mismatch draw, so their edges
move together under mismatch. `tests/test_sense_mc.py` checks that each row misses only where
intended and that the dummy line matches the dummy column.

Four other cuts were tried at tt and moved a figure by more than the deck's step-control noise
(23 ps and 9 mV), so they were dropped:

| Cut | separation_mv | t_strobe_ns |
|---|---|---|
| none (deck before the cut) | 579.93 | 5.9105 |
| one plain driver for the thirteen key-0 columns, 39 gates on its line, 60 fF on SLEN for the other drivers' gates | 548.52 | 5.9158 |
| the same without the 60 fF on SLEN | 566.74 | 5.7957 |
| thirteen spare amplifiers replaced by their gate capacitance on the control and bias lines | 507.25 | 5.9102 |
| thirteen spare amplifiers as one amplifier with m=13 on 520 fF | 567.70 | 5.8784 |

The coupling of the key-0 lines into stacks whose upper device is off still moves the separation
when those lines rise late, and the drivers' gates on SLEN set when the dummy line starts. The spare amplifiers switch with the three that are read and disturb
the shared bias lines, which capacitors do not. Why one amplifier with m=13 differs from thirteen
copies was not found.

## Figures before and after

Nominal samples (`signoff sim signoff/wolmatchline.toml sense_mc --corner CORNER --samples 0 -j 1`).
At ss_cold the strobe comes after the 8 ns window both before and after the cut, so the run fails
on its measures. The ss_cold row with a 14 ns window comes from the same decks run by hand with
`tran 0.1n 14n` and the flags read at 13.9 ns.

| Run | Before | After |
|---|---|---|
| tt | 0 errors, 579.93 mV, 5.9105 ns | 0 errors, 577.62 mV, 5.9105 ns |
| ss_cold, 8 ns window | no strobe, 2 errors | no strobe, 2 errors |
| ss_cold, 14 ns window | 0 errors, 459.498 mV, 8.39926 ns | 0 errors, 459.506 mV, 8.39938 ns |

Ten fixed-seed samples (`signoff sim signoff/wolmatchline.toml sense_mc --corner ss_cold --samples 10 -j 1`).
The mismatch draws follow the order in which devices are expanded, so a seed draws other values
once devices are removed, and the two sets compare as sets, not sample by sample. Every sample
without a strobe in the window prints 2 errors (the flags at 7.9 ns are still the preset ones).

| Case | Before: samples with a strobe | After: samples with a strobe |
|---|---|---|
| 1.62 V, -40 C | 1 of 10: sample 6, 0 errors, 381.04 mV, 7.0455 ns | 3 of 10: sample 1, 2 errors, 415.77 mV, 7.3814 ns; sample 6, 2 errors, 346.18 mV, 7.7943 ns; sample 8, 2 errors, 433.89 mV, 7.7793 ns |
| 1.62 V, 125 C | 1 of 10: sample 6, 2 errors, 499.04 mV, 7.4715 ns | 1 of 10: sample 1, 2 errors, 497.02 mV, 7.6767 ns |
| 1.5 V, -40 C | none | none |

Paired samples need the same draws in the blocks both decks share. In scratch copies of the two
decks with the pulse generator, the sense column and the output latches moved to the top, so that
they are expanded first and draw the same values for a seed, samples at 1.62 V and -40 C with the
14 ns window paired up as below. What still differs is the draws of the compare stacks and the
search-line drivers.

| Seed | Before | After |
|---|---|---|
| 1 | 422.77 mV, 9.6742 ns | 421.44 mV, 9.6729 ns |
| 2 | 686.55 mV, 11.6807 ns | 681.77 mV, 11.6403 ns |
| 3 | 351.99 mV, 7.7880 ns | 360.33 mV, 7.7888 ns |
| 4 | 494.28 mV, 10.1031 ns | 494.32 mV, 10.1059 ns |
| 5 | 313.25 mV, 7.7094 ns | 315.67 mV, 7.7224 ns |
| 11 | no strobe in 14 ns | no strobe in 14 ns |

Every sample with a strobe read its flags right. With the decks as committed, seeds 1 to 11 at the
same case and window all read their flags right and gave 452.5 mV mean and 58.8 mV sigma of
separation before the cut, and 453.3 mV and 61.9 mV after.

## Run time

| Run | Before | After |
|---|---|---|
| seed 1, 1.62 V, -40 C, alone (ngspice `rusage`) | 16.8 s (6.4 s expansion, 2.4 s parsing, 5.6 s transient) | 8.0 s (3.4 s, 1.4 s, 3.3 s) |
| seed 1, 1.62 V, 125 C, alone | not run | 7.5 s |
| seed 3, 1.5 V, -40 C, alone, gmin stepping | not run | 8.3 s |
| the 30 samples above, beside other runs | 13 min 25 s, 804 s CPU (26.8 s a sample) | 4 min 39 s, 278 s CPU (9.3 s a sample) |

A sample holds 0.76 GB instead of 1.66 GB. Two of the ten 1.5 V samples after the cut still fall
back to gmin stepping.
