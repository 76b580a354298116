# Search power with the gated amplifiers (open)

The integration of release 0.2 (branch r02: replica strobe, SAEN-gated amplifiers, clock gate,
bias start-up boost, commit 3929886) misses search_power, which release 0.1 met. The runs below are
`signoff sim signoff/wolmatchline.toml BENCH --corner CORNER` on that commit, outside CI, and none is
kept.

| Bench | Corner | Figure |
|---|---|---|
| power | tt | 1.187 mW (VDDA 0.571 mW, VDD 0.616 mW), against 1.0 mW; release 0.1 gave 0.982 mW (VDDA 236 uA, VDD 309 uA) |
| energy | tt | 23.96 fJ/bit: amplifiers 12.56, lines 5.55, control drivers 3.66, bias 2.19 |
| search | ss_cold | 0 wrong flags, 5.758 ns |
| search | sf_cold | 0 wrong flags, 5.999 ns |
| wake | ss_cold, sf_cold, fs_hot | 48.4, 29.3 and 28.3 ns to the first correct search |

sense_mc on commit dfa39eb (the same amplifier, before the bias boost), 100 samples each at
1.62 V, slow: at -40 C 4 samples with a wrong flag, separation sigma over mean 0.182, strobe margin
sigma over mean 0.58 (least -0.55 ns); at 125 C 2 samples, 0.169 and 0.51 (least -0.26 ns).

The seventeen amplifiers draw 179 uA on average over the measured cycle, against about 105 uA from
their enabled current and duty. The switched mirror supply, the LS hold and the SAEN, SAENB and
SAENBD nodes of every amplifier are charged and emptied in every search, so the gating costs about as
much charge as the standing current it removes at 100 MHz. VDD also rose by 33 uA (clock gate,
replica strobe and reset stages of the pulse generator). The branch is not merged until the search
power is back under 1 mW; the next step is a breakdown of the VDDA charge per node group of one
amplifier, then fewer switched nodes.
