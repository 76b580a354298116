# Presets on missing nodes

Benches set latches by `.ic` and used to hint operating points by `.nodeset`. A name in either card
can stop existing without any edit to the bench, for example when an extracted view renames the
inner nets of a cell, and ngspice then runs on without the preset.

## What ngspice and signoff do

ngspice-45, run as signoff runs it (batch mode, the `.spiceinit` of the kit notes), was given a small
deck with presets on one real node and on three missing ones, under `tran ... uic` and without `uic`.

| Card | ngspice prints (stderr) | Run | signoff sim |
|---|---|---|---|
| `.ic v(x1.zz)=0.5`, no such net | `Warning : IC on non-existent node - x1.zz, ignored` | goes on, exit status 0 | run fails: `ngspice: IC on non-existent node - x1.zz, ignored` |
| `.nodeset v(x1.yy)=0.3`, no such net | `Warning : Nodeset on non-existent node - x1.yy, ignored` | goes on, exit status 0 | run passes with its figures |
| `.ic v(x1.a)=1`, where `a` is a port of the subcircuit | the same warning as a missing net | goes on, exit status 0 | run fails |

`set strict_errorhandling` changes none of this. The signoff column comes from a scratch
configuration (not kept) that ran the output latch at tt three times: with an `.ic` on a missing
node, with a `.nodeset` on a missing node, and with both on real nodes. Only the first failed.

Note the port case: a net that enters a subcircuit as a port carries the caller's name, so a preset
must name the net on the caller's side.

## Rule

Benches set and hint nodes by `.ic` only, never by `.nodeset`, so a preset that names a missing node
fails the run. A hint is written as `.ic` only where the node sits at a known level before the first
clock edge (a disabled enable or a line held at ground), because without `uic` the operating point
holds the node there. `tests/test_presets.py` fails when a bench holds a `.nodeset`.

A deck run by hand, outside signoff, still only prints the warning, so check its log for
`non-existent node`.
