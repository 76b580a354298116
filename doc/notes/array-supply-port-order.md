# Cell array cut from VDD by its port order

## Failure

In every whole-macro deck, at every corner, the 512 latches of the cell array had no supply. They
held only the charge that an `.ic` or a write left on them. No bench read a latch node or the
array's supply current, so the benches passed.

## Cause

ngspice 45 reads a node name that stands 100th or later on a `.subckt` or instance line as a
reference to the parameter of the same name, where one exists, and prints no warning. Every deck
defines the parameter `vdd`. tcam_array had VDD 129th and VSS 130th on its port list and on
wolmatchline's `xarray` line; tcam_row had VSS 100th.

A scratch deck (not kept, `ngspice -b`) shows the limit: a subcircuit holding 1 kOhm from VDD to
VSS, fed from `{vdd}` with `.param vdd=1.8`, draws 1.8 mA with 98 ports ahead of VDD and nothing
with 99 ahead.

## Fix

VDD and VSS stand first on tcam_array's port list and its row lines (`tools/make_array.py`), on
wolmatchline's `xarray` line and on tcam_row's port list. No device or connection changed.

## Checks

- The array_latch row (`benches/array_latch.sp`, the project's own row in
  `signoff/wolmatchline.toml`) starts every latch of words 0 and 15 0.2 VDD off balance with all
  lines at VSS, and counts the latches not at their rails after 5 ns. At tt it read 64 of 64
  before the fix and 0 after (`signoff sim signoff/wolmatchline.toml array_latch --corner tt`).
- `tests/test_port_order.py` fails where a supply, or a name that a deck defines as a parameter,
  stands past the 99th node of a line.
