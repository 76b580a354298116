# Sense column: first drawing

`layout/sa_array.tcl` draws the column from the netlists that xschem writes and from the column
netlist without its wire estimates (`tools/lvs_netlist.py`), so a change of a device, a pin or the
number of amplifiers reaches the layout without an edit. Each cell (the amplifier and the bias) is
one row of the kit's device generators with their guard rings: nfets first, then the coupling
capacitor, then pfets in wells of their own body net, then the VDDA pfets under one well. Gates go up
to metal-3 tracks above the row (a gate of 0.5 um or longer goes down between its strips), drains,
sources, bodies and capacitor plates down to tracks below it, and a net with terminals on both sides
is bridged in metal 2 through the free gap between devices nearest its terminals. Tracks are packed
from the left, pins reach the left edge, and the high-impedance bias lines (VGREF, VBFEED, VBFOL)
sit on rows of their own with an empty row on either side. The mirror M2, M3A, M3B and the sensor
copy M10 are cut in halves, mirrored about the group's centre and flanked by shorted dummies (a
device too narrow to halve stands whole at the centre); the bias has its nfet units (MB2A, MB2B,
MB1, MB2C, MB2D), its pfet loop (MP1, MP2, MP2, MP1) and its six VGREF legs likewise. The amplifiers
are stacked above the bias and joined by metal-4 lines at the column's left edge, each bias line
between quiet lines and each switching control between ground lines.

`signoff run signoff/sa_array.toml` passes DRC (the kit's KLayout deck and Magic's full rules),
LVS and extraction, and its layout fault (a dummy's drain left on a mirror node) is caught by LVS.
The column measures 269 by 359 um, an amplifier 65 by 20 um.

## Why the macro decks still simulate the schematic

heavy_trip runs the column alone: a heavy matched word on ML0, fifteen lines of 40 fF, and the
controls from PWL sources with the pulse generator's tt timing. From the end of EXC to SOUT0 at half
VDDA (drawn: the clean-clone CI run of commit f0c3fe0; schematic: `signoff sim signoff/sa_array.toml heavy_trip --schematic` on the same tree):

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| schematic | 1.90 ns | 3.23 ns | 1.39 ns |
| drawn column | 8.58 ns | 14.75 ns | 6.77 ns |

Wire and coupling capacitance of amplifier 0's nodes in the extraction at tt: S 31.6 fF, ML 22.4 fF
inside the column, D1 12.4 fF, LS 12.1 fF and G 9.8 fF. The mirror devices of this amplifier are
small (0.42 and 0.84 um), so D1's wire alone adds more than their gates. The drawn column is four to
five times slower, so the search bench on it reads every matched line as a miss and function_tt
would be lost. The macro decks keep the schematic with its estimated loads until the column is
compact.

Two faults of the first cut were found and mended on the way, both in a drawing of the SAEN-gated
amplifier that is still being designed (branch r02). The metal-4 lines first ran the switching
controls beside the bias lines, and SAEN coupled 183 fF into VBFOL and 195 fF into VBFEED along the
column: VBFOL rose from 0.62 to 1.15 V at the enable and the followers stopped. Every bias line now
runs between quiet lines.
The pin tracks inside each amplifier then ran side by side for up to 100 um of thick metal 3 and
coupled the same way, so the bias lines were given rows of their own. The first device order also
spread G, LS and D1 across the row; the G reset, M1 and the follower now stand next to the
capacitor.

Two more faults came up while the script was made. The kit's search path holds an SRAM library
with a cell named sense_amp, which Magic loaded in place of the new cell, so the drawn cells are named
wml_sense_amp and wml_bias. Halving a mirror device below the generator's 0.42 um minimum width made
the generator draw it at 0.42 um, and LVS found the release-0.1 mirror (0.42 and 0.84 um legs) twice
as wide as the schematic; a device too narrow to halve now stands whole at the group's centre.

## Next step

Two rows per amplifier (nfets under pfets with one routing channel between) and the sensor stage
beside the mirror, aiming at wire loads near the schematic's estimates; then the column replaces the
schematic in every deck that instantiates sa_array, loses its estimated control-line loads, and the
rows of the specification are taken on it.
