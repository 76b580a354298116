# Sense column with strobed sensors and a replica strobe (not merged)

The release-0.2 sense column was rebuilt to the revised plan: sixteen sensors that decide at STRB,
one replica word whose amplifier has the only continuous sensor and times STRB, SAEN and SAENB gating
of every branch, the line thresholds VTH and VTHR from the bias, and a pulse generator with a PD
clock gate. The first attempt works as a circuit but misses two rows that the release-0.1 circuit
meets, function_tt and search_power. The second attempt (the last section) meets function_tt but not
search_power, so the column is not on main. Its schematics were on a branch that a stop does not keep.
This note holds what is needed to rebuild it and the figures it gave. Every run below is
`signoff sim signoff/wolmatchline.toml BENCH --corner ...` on the schematic of that branch, outside
CI, and none of its run folders is kept. The whole-macro power and energy runs were made before the
last pulse-generator and sense-column commits of the branch, and the search run after them (the
first search run, before them, read 18 flags wrong).

## Circuit

### Amplifier (one per line, seventeen)

The release-0.1 loop is kept (M1 0.5/1, M4 follower in its own well, C1 3.2 x 3.2 um MIM into G,
M6 reset of G to VGREF, M8 feed, M2 diode and M3A/M3B mirror, M7 excitation, M9 line reset) and the
current-threshold sensor M10 to M17 and PRE are removed, so no matched device loads D1.

| Device | W/L, um | Connection | Reason |
|---|---|---|---|
| MH | 1/0.15 pfet | VDDA to M5's source, gate SAENB | follower head switch |
| M5 | 1.3/0.5 pfet | on VBFOL | 2.6 times the bias follower current, for LS's pole at ss_cold |
| M4 | 4/0.25 pfet | gate ML, source LS, own well | |
| MHR, M5R, M4R | as MH, M5, M4 | gate of M4R on VTH, source REF | local reference follower, keeps the sensors' kick off the VTH line |
| CR, M6R, M1R | as C1, M6, M1 | on REF | the same capacitive load as LS, so that the strobe kicks both equally |
| MF | 1/0.15 nfet | M1's foot, gate SAEN | |
| MFS | 0.42/0.15 nfet | M8 to D1, gate SAEN | |
| M2, M3A, M3B | 2/0.25 pfet | mirror, k = 2 | lower overdrive for M1's margin at sf_cold |

### Strobed sensor (sixteen)

A StrongARM latch: pair MNL (LS) and MNR (REF) 2/0.5 nfet on a 3/0.15 tail switched by STRB,
cross-coupled nfets 0.84/0.15 and pfets 0.42/0.15, precharge pfets 0.42/0.15 on STRB, an output
inverter on the LS side (SOUT high means match) and a dummy inverter on the other side. A plain
half-latch (pfets only as loads) kept drawing the tail current through the losing side, so at
ss_cold both nodes fell and a line at half the threshold read as a match. The nfet cross pair cures
that.

### Replica sensor (one)

nfet pair 6/0.3 on LS and REF (REF from VTHR), tail 0.5/1 on VGREF with a SAEN foot switch, pfet
current-source loads 0.5/0.5 on VBFOL, extra follower current (0.5/0.5 on VBFOL behind SAENB
switches) on both LS and REF because the replica's LS could not follow its line, two inverters and a
NOR with SAENB that holds RSOUT low while the column is off.

### Bias

VBSN and its starved-chain leg are removed. Two pfet legs of the mirror (1/1 on NB2, each I_B/2)
drive a res_high_po_0p35 string, 37 um from VTHR to VTH and 62 um from VTH to VSS, so that VTHR is
1.6 times VTH, with 12 x 12 um and 6 x 6 um MIM units on VTH and VTHR.

### Pulse generator and top level

STRB is a NAND of RSOUT, ARM and the register clear through one VDDA inverter. CAP, the output
latches' clock, is STRB delayed by five inverters. The clear taken before the CAP driver ends STRB,
drops SAEN and raises MLRST. GCLK is CLK ANDed with PD latched while CLK is low, and clocks the input
registers and the row decoder. A search whose RSOUT never comes is ended at the next clock rise. The
replica word is sixteen tcam_cell instances with the word line at VDD, the bit lines tied to store 0,
and SL and SLB at VSS. Block testbench times (scratch deck, real loads, RSOUT driven through 1 kOhm),
in ns after the CLK rise:

| Event | tt | ss_cold | ff_hot |
|---|---|---|---|
| SAEN rises | 0.43 | 0.68 | 0.34 |
| MLRST falls | 0.88 | 1.30 | 0.71 |
| EXCB low | 1.00 to 1.21 | 1.47 to 1.88 | 0.81 to 0.92 |
| STRB to CAP, ps | 314 | 475 | 243 |
| CAP to STRB fall, ps | 200 | 260 | 175 |

## Figures

sense_iv (`--corner tt,ss_cold,ff_hot,sf_cold,fs_hot`):

| Figure | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| pole_ratio | 1.19 | 1.27 | 0.61 | 1.01 | 1.24 |
| threshold_mv (strobed, on ML) | 183.5 | 146.3 | 202.5 | 198.6 | 147.8 |
| replica_threshold_mv | 320.9 | 272.5 | 343.6 | 364.3 | 267.5 |
| sensor_delay_ns (replica) | 0.96 | 1.50 | 0.95 | 1.70 | 1.29 |
| strobe_resolve_ns | 0.27 | 0.29 | 0.32 | 0.24 | 0.64 |
| pair_margin_mv | 338 | 50 | 711 | -4 | 844 |
| m1_margin_mv | 508 | 265 | 829 | 160 | 907 |

Under mismatch (`sense_iv --corner ss_cold --samples 30`) the strobed threshold had a sigma of
55.8 mV on a mean of 150 mV and the replica threshold a sigma/mean of 0.35, and ten bias samples
gave VTH a sigma of 47 mV on 127 mV. The bias legs that copy I_B into the resistor string set most
of that spread. VTH spans 143 to 198 mV over the corners, and sixteen sensors firing move it by 21
to 47 mV in the bias testbench.

Whole macro at tt:

| Bench | Figure | Release 0.1 on main |
|---|---|---|
| search | 16 wrong flags, t_search 4.729 ns, RSOUT 4.13 ns and STRB 4.28 ns after the clock, VTH kick 28 mV | 0 wrong flags, 4.264 ns |
| power | 1.052 mW (VDDA 249 uA, VDD 335 uA) | 0.982 mW |
| energy | 17.57 fJ/bit: amplifiers 3.64, lines 4.14, strobed sensors 3.54, replica 1.88, bias 2.06, control lines 2.32 | 16.8 fJ/bit |

sense_mc, a cut deck of four rows of compare stacks, the replica word, the real pulse generator and
five amplifiers, ran a sample in 9.8 s on average (14.1 s at most). At ss_cold with 10 samples, 8
of 10 read a flag wrong at -40 C and at 125 C, with separation sigma/mean 0.81 and 0.89. The drawn
column (the netlist-driven script extended to the new cells) passed DRC, LVS and extraction at
228,810 um2, and its replica trip from the end of EXC was 4.33, 5.69 and 2.89 ns on the schematic at
tt, ss_cold and ff_hot.

## Why the search fails at tt

Inner nodes saved in the search run show every heavy matched line read as a miss, while the light
words 14 and 15 match. In the fully masked search, at STRB (3.18 ns after the clock) line 0 stands at
0.425 V against VTH at 0.20 V, yet LS0 - REF0 is -2 mV. Both followers are off between searches and
are enabled only 0.45 ns before MLRST falls. Their outputs are pulled up only by M5's current, into
C1 (held at G by M6 until MLRST falls) or its twin CR, so LS and REF are still rising 2 ns later
(REF from 0.82 to 1.00 V while VTH is constant). The comparison is then between two settling nodes
and not between the line and VTH. The replica sees the same lag, which is why its trip comes 1.5 to
2 times the sense_iv delay after its line crosses VTHR.

The cut sense_mc deck at tt (`--samples 0`, with VBFOL, LS and REF saved in a scratch copy) shows
where the lag comes from. Between searches M4 and M4R keep conducting below threshold with their
heads off, so LS falls to 0.33 V and REF to 0.50 V, about 0.45 V under their levels in a search.
After SAEN rises both climb at about 0.2 V/ns on M5's current alone. When the 34 follower heads of
the column turn on, their gate-source capacitance lifts VBFOL from 0.640 to 0.690 V, which cuts M5's
current, and VBFOL is still 0.678 V 2.5 ns later. The deck has only five amplifiers, so the whole
macro's VBFOL moves further, which is why the macro fails at tt where the cut deck reads every flag
right.

## What the next attempt must change

- The follower outputs must start each search at their operating point: a follower that stays
  biased at a trickle between searches, a preset of LS and REF to their levels while MLRST is high, or
  a sensor input that does not go through a gated follower. VBFOL must not move when the heads
  switch: a decoupled line, or follower loads biased from a line of their own that no switch
  touches.
- The strobed sensors cost 3.5 fJ/bit against a budget of 1.0. Much of it is crowbar current while
  STRB rises with the precharge pfets still on, and the 2/0.5 pair's drain junctions.
- VTH's corner spread, mismatch and kick need a bias leg with matched area and a buffered or
  sampled line.
- The power row needs about 60 uW less than this circuit: the register clock now counts on VDD
  (the clock gate moved it there from the CLK pin), so VDDA must come down towards its 0.24 mW budget.

## Second attempt

The second attempt started from the branch of the first (the schematics above, with main's presets,
wake stop and energy groups merged in) and changed one thing at a time. Every figure below is from
`signoff sim signoff/wolmatchline.toml BENCH --corner ...` on the schematic, outside CI; the steps are
cumulative, and no run folder is kept.

| Step | Change | search at tt | power at tt | energy at tt |
|---|---|---|---|---|
| 1 | followers never gated: head switches MH and MHR removed (SAENB leaves the amplifiers), M5 and M5R 0.5/0.5 (about 2.8 uA) | 0 wrong flags, 4.77 ns | 1.161 mW (VDDA 306 uA, VDD 339 uA) | 21.46 fJ/bit |
| 2 | M5 and M5R 0.5/1 (about 1.2 uA), M4 and M4R 2/0.25, the replica's extra follower current removed, strobed-sensor tail 1.5 um and output inverters 0.84 um | 0 wrong, 8.21 ns (replica SOUT 7.52 ns) | 1.144 mW | - |
| 3 | the replica's extra follower current back as one ungated 0.5/0.5 pfet on each of its LS and REF, strobed sensor as in the first attempt again | 0 wrong, 5.82 ns | 1.078 mW (VDDA 263 uA, VDD 336 uA) | 20.09 fJ/bit |
| 4 | IFEED raised (M8 0.65/1), a reset pfet on the replica sensor's X, and the register clock gate made a transmission gate from CLK | 0 wrong, 5.96 ns | 1.039 mW (VDDA 262 uA, VDD 314 uA) | 18.81 fJ/bit |
| 5 | M5 and M5R 0.5/1.5 (about 0.8 uA), M4 and M4R 1.4/0.35 | 0 wrong, 5.64 ns | 1.032 mW (VDDA 259 uA, VDD 314 uA) | - |
| 6 | VTHR string 30 um instead of 37 um (VTHR 1.65 times VTH at tt), SAENB driver 1/0.5 for the replica alone | 0 wrong, 5.56 ns | 1.021 mW (VDDA 254 uA, VDD 313 uA), 0.056 mW more from the CLK pin | 19.06 fJ/bit |
| 7 | IFEED raised again (M8 0.75/1) | - | 1.025 mW | - |

The energy run of step 3 was made with the replica's extra follower pfets at 0.5/1, before they became
0.5/0.5; its search and power runs had 0.5/0.5.

What the steps show:

- The cause named in the first attempt holds. With the followers never gated, LS and REF hold their
  levels between searches, G is not kicked when MLRST falls (0.786 V against VGREF 0.797 V, 3.5 ns after
  the release with ML held at 0 V, in a scratch deck of the bias and one amplifier), and the whole macro reads every flag
  right at tt at every step.
- Gating the followers a second way does not help: with a head and a foot switch frozen at the end of a
  search, LS starts the next one 120 to 220 mV above its level and G is 33 to 70 mV lower than with
  continuous followers half a nanosecond after the release (scratch deck, third of four cycles, 2.8 uA
  followers). A trickle current of one eighth leaves LS
  138 mV low, and the step slews at the follower current into the 26 fF that LS carries while G is held.
- Less follower current saves less than it costs: the LS pole slows the loop and the replica, the search
  gets longer, and the loops, lines and replica sensor stay enabled longer. Step 5, which also lifted LS with
  M4, moved VDDA by only 4 uA for 34 followers cut from 1.2 to 0.8 uA.
- The transmission-gate clock gate moves the register clock load back to the CLK pin, as in release 0.1
  (0.056 mW from the pin's driver, printed by the power bench beside the supplies); a buffered gate put
  it on VDD.
- VDDA by group at step 4 (energy bench, one search): amplifiers' loops and followers 0.69 pC, lines
  0.52 pC, strobed sensors 0.49 pC, replica amplifier and sensor 0.38 pC, bias 0.28 pC, control lines
  0.32 pC. A strobed sensor takes 28 to 36 fC a decision in a block bench, and in the energy run of
  step 3, 21 of sensor 0's 37 fC came through the precharge pfet of the side that fell; the replica sensor's tail is 28 uA for the whole enabled window.

Side effects found on the way:

- sense_iv at fs_hot: with M4 at 2/0.25 and 1.2 uA, LS sits at 0.82 V when the line is at the replica
  threshold, the strobe kicks LS and REF down by about 0.12 V, and the strobed sensor does not resolve
  within the bench's 1 ns strobe, so the bench stops and sense_poles has no value there. M4 at 1.4/0.35
  lifts LS by about 0.1 V and the sensor resolves in 1.03 ns (step 5); at step 7 it fails again (the lower VTHR of step 6
  gives it less input; step 6 alone was not run at fs_hot). A pair of 2/0.35 resolves in about 0.85 ns in a scratch copy. In the
  macro CAP follows STRB by about 0.3 ns at tt, so at fs_hot the latches would capture before the
  sensors resolve; the macro was not run at fs_hot.
- At step 5, at the five corners: sense_poles 0.55 to 1.29 (ff_hot lowest), threshold 150 to 205 mV,
  replica threshold 273 to 401 mV, replica sensor delay 1.51 ns at tt and 2.13 ns at ss_cold (limits 0.6
  and 1.0 ns), strobed resolution 0.25 to 1.03 ns, pair margin -31 mV at sf_cold and 45 mV at ss_cold
  (at least 100 mV), and M1's margin 161 mV at sf_cold. sense_mc at tt (nominal) read no flag wrong with
  a separation of 261 mV; the wake bench gave 48.4 ns at tt; bias_startup and bias_loop stayed met.
- VDD at step 7, from the channel charge of every pfet tied to VDD over the power bench's random
  searches (a scratch copy of its deck; the charge includes crowbar current, so the sum, about 350 uA,
  is above the 313 uA of the supply): 17 search-line drivers 8.0 uA each, 37 input registers 2.4 uA
  each, 16 output latches 1.5 uA each, 16 write drivers 1.0 uA each (their data gates follow the key),
  the row decoder 4.5 uA and the pulse generator 83 uA. The pulse generator's share is spread over many
  gates: the SLEN driver 11.3 uA, the ARM driver 7.1 uA, the gates on the register clear about 17 uA,
  the dummy-line detector 3.9 uA and the CAP driver 3.8 uA. Its drivers were sized for speed and not
  yet for charge, which is the nearest place to find the 21 uW that the second attempt lacks.
- Tried and undone: halving the bias's MN2 moved VTH from 180 to 354 mV; a 1.5 um strobed-sensor tail
  with a ten-unit replica tail made fs_hot fail and lifted the replica threshold to 342 mV.

So the column now works at tt but draws 1.021 mW at best against the 1.0 mW that main meets, and it is
not merged. The power is spread over every group, so no single change closes it; the next attempt needs
the search itself faster (the replica sensor's delay is 2.5 times its limit, and every enabled branch
runs for the whole 5 ns window), a strobed sensor with smaller switched nodes, and LS held higher at
fs_hot.
