cell array alone: latches started near balance must regenerate to the rails
* The array's 512 latches hold a word only while its VDD reaches them. Words 0 and 15 (the rows
* next to and farthest from the column drivers) start every latch 0.2 VDD off balance, with the
* word, bit, search and match lines held at VSS. After 5 ns each of their 64 latches must stand
* at its rails; a latch cut from VDD only sinks towards VSS and stays unsettled.

.include $ROOT/netlist/tcam_cell.sp
.include $ROOT/netlist/tcam_row.sp
.include $ROOT/netlist/tcam_array.sp

* KLU, as the whole-macro decks select it
.option klu

vdd vdd 0 {vdd}
.csparam vdd_value={vdd}

* ports in tcam_array's order: VDD and VSS, then WL0-15, four bit lines a column, two search
* lines a column and ML0-15, all at VSS
xarr vdd 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 tcam_array

* A and BB at 0.6 VDD, AB and B at 0.4 VDD: every latch a little off balance towards A = 1, B = 0
* word 0
.ic v(xarr.xrow0.xcell0.a)={0.6*vdd} v(xarr.xrow0.xcell0.ab)={0.4*vdd} v(xarr.xrow0.xcell0.b)={0.4*vdd} v(xarr.xrow0.xcell0.bb)={0.6*vdd}
.ic v(xarr.xrow0.xcell1.a)={0.6*vdd} v(xarr.xrow0.xcell1.ab)={0.4*vdd} v(xarr.xrow0.xcell1.b)={0.4*vdd} v(xarr.xrow0.xcell1.bb)={0.6*vdd}
.ic v(xarr.xrow0.xcell2.a)={0.6*vdd} v(xarr.xrow0.xcell2.ab)={0.4*vdd} v(xarr.xrow0.xcell2.b)={0.4*vdd} v(xarr.xrow0.xcell2.bb)={0.6*vdd}
.ic v(xarr.xrow0.xcell3.a)={0.6*vdd} v(xarr.xrow0.xcell3.ab)={0.4*vdd} v(xarr.xrow0.xcell3.b)={0.4*vdd} v(xarr.xrow0.xcell3.bb)={0.6*vdd}
.ic v(xarr.xrow0.xcell4.a)={0.6*vdd} v(xarr.xrow0.xcell4.ab)={0.4*vdd} v(xarr.xrow0.xcell4.b)={0.4*vdd} v(xarr.xrow0.xcell4.bb)={0.6*vdd}
.ic v(xarr.xrow0.xcell5.a)={0.6*vdd} v(xarr.xrow0.xcell5.ab)={0.4*vdd} v(xarr.xrow0.xcell5.b)={0.4*vdd} v(xarr.xrow0.xcell5.bb)={0.6*vdd}
.ic v(xarr.xrow0.xcell6.a)={0.6*vdd} v(xarr.xrow0.xcell6.ab)={0.4*vdd} v(xarr.xrow0.xcell6.b)={0.4*vdd} v(xarr.xrow0.xcell6.bb)={0.6*vdd}
.ic v(xarr.xrow0.xcell7.a)={0.6*vdd} v(xarr.xrow0.xcell7.ab)={0.4*vdd} v(xarr.xrow0.xcell7.b)={0.4*vdd} v(xarr.xrow0.xcell7.bb)={0.6*vdd}
.ic v(xarr.xrow0.xcell8.a)={0.6*vdd} v(xarr.xrow0.xcell8.ab)={0.4*vdd} v(xarr.xrow0.xcell8.b)={0.4*vdd} v(xarr.xrow0.xcell8.bb)={0.6*vdd}
.ic v(xarr.xrow0.xcell9.a)={0.6*vdd} v(xarr.xrow0.xcell9.ab)={0.4*vdd} v(xarr.xrow0.xcell9.b)={0.4*vdd} v(xarr.xrow0.xcell9.bb)={0.6*vdd}
.ic v(xarr.xrow0.xcell10.a)={0.6*vdd} v(xarr.xrow0.xcell10.ab)={0.4*vdd} v(xarr.xrow0.xcell10.b)={0.4*vdd} v(xarr.xrow0.xcell10.bb)={0.6*vdd}
.ic v(xarr.xrow0.xcell11.a)={0.6*vdd} v(xarr.xrow0.xcell11.ab)={0.4*vdd} v(xarr.xrow0.xcell11.b)={0.4*vdd} v(xarr.xrow0.xcell11.bb)={0.6*vdd}
.ic v(xarr.xrow0.xcell12.a)={0.6*vdd} v(xarr.xrow0.xcell12.ab)={0.4*vdd} v(xarr.xrow0.xcell12.b)={0.4*vdd} v(xarr.xrow0.xcell12.bb)={0.6*vdd}
.ic v(xarr.xrow0.xcell13.a)={0.6*vdd} v(xarr.xrow0.xcell13.ab)={0.4*vdd} v(xarr.xrow0.xcell13.b)={0.4*vdd} v(xarr.xrow0.xcell13.bb)={0.6*vdd}
.ic v(xarr.xrow0.xcell14.a)={0.6*vdd} v(xarr.xrow0.xcell14.ab)={0.4*vdd} v(xarr.xrow0.xcell14.b)={0.4*vdd} v(xarr.xrow0.xcell14.bb)={0.6*vdd}
.ic v(xarr.xrow0.xcell15.a)={0.6*vdd} v(xarr.xrow0.xcell15.ab)={0.4*vdd} v(xarr.xrow0.xcell15.b)={0.4*vdd} v(xarr.xrow0.xcell15.bb)={0.6*vdd}
* word 15
.ic v(xarr.xrow15.xcell0.a)={0.6*vdd} v(xarr.xrow15.xcell0.ab)={0.4*vdd} v(xarr.xrow15.xcell0.b)={0.4*vdd} v(xarr.xrow15.xcell0.bb)={0.6*vdd}
.ic v(xarr.xrow15.xcell1.a)={0.6*vdd} v(xarr.xrow15.xcell1.ab)={0.4*vdd} v(xarr.xrow15.xcell1.b)={0.4*vdd} v(xarr.xrow15.xcell1.bb)={0.6*vdd}
.ic v(xarr.xrow15.xcell2.a)={0.6*vdd} v(xarr.xrow15.xcell2.ab)={0.4*vdd} v(xarr.xrow15.xcell2.b)={0.4*vdd} v(xarr.xrow15.xcell2.bb)={0.6*vdd}
.ic v(xarr.xrow15.xcell3.a)={0.6*vdd} v(xarr.xrow15.xcell3.ab)={0.4*vdd} v(xarr.xrow15.xcell3.b)={0.4*vdd} v(xarr.xrow15.xcell3.bb)={0.6*vdd}
.ic v(xarr.xrow15.xcell4.a)={0.6*vdd} v(xarr.xrow15.xcell4.ab)={0.4*vdd} v(xarr.xrow15.xcell4.b)={0.4*vdd} v(xarr.xrow15.xcell4.bb)={0.6*vdd}
.ic v(xarr.xrow15.xcell5.a)={0.6*vdd} v(xarr.xrow15.xcell5.ab)={0.4*vdd} v(xarr.xrow15.xcell5.b)={0.4*vdd} v(xarr.xrow15.xcell5.bb)={0.6*vdd}
.ic v(xarr.xrow15.xcell6.a)={0.6*vdd} v(xarr.xrow15.xcell6.ab)={0.4*vdd} v(xarr.xrow15.xcell6.b)={0.4*vdd} v(xarr.xrow15.xcell6.bb)={0.6*vdd}
.ic v(xarr.xrow15.xcell7.a)={0.6*vdd} v(xarr.xrow15.xcell7.ab)={0.4*vdd} v(xarr.xrow15.xcell7.b)={0.4*vdd} v(xarr.xrow15.xcell7.bb)={0.6*vdd}
.ic v(xarr.xrow15.xcell8.a)={0.6*vdd} v(xarr.xrow15.xcell8.ab)={0.4*vdd} v(xarr.xrow15.xcell8.b)={0.4*vdd} v(xarr.xrow15.xcell8.bb)={0.6*vdd}
.ic v(xarr.xrow15.xcell9.a)={0.6*vdd} v(xarr.xrow15.xcell9.ab)={0.4*vdd} v(xarr.xrow15.xcell9.b)={0.4*vdd} v(xarr.xrow15.xcell9.bb)={0.6*vdd}
.ic v(xarr.xrow15.xcell10.a)={0.6*vdd} v(xarr.xrow15.xcell10.ab)={0.4*vdd} v(xarr.xrow15.xcell10.b)={0.4*vdd} v(xarr.xrow15.xcell10.bb)={0.6*vdd}
.ic v(xarr.xrow15.xcell11.a)={0.6*vdd} v(xarr.xrow15.xcell11.ab)={0.4*vdd} v(xarr.xrow15.xcell11.b)={0.4*vdd} v(xarr.xrow15.xcell11.bb)={0.6*vdd}
.ic v(xarr.xrow15.xcell12.a)={0.6*vdd} v(xarr.xrow15.xcell12.ab)={0.4*vdd} v(xarr.xrow15.xcell12.b)={0.4*vdd} v(xarr.xrow15.xcell12.bb)={0.6*vdd}
.ic v(xarr.xrow15.xcell13.a)={0.6*vdd} v(xarr.xrow15.xcell13.ab)={0.4*vdd} v(xarr.xrow15.xcell13.b)={0.4*vdd} v(xarr.xrow15.xcell13.bb)={0.6*vdd}
.ic v(xarr.xrow15.xcell14.a)={0.6*vdd} v(xarr.xrow15.xcell14.ab)={0.4*vdd} v(xarr.xrow15.xcell14.b)={0.4*vdd} v(xarr.xrow15.xcell14.bb)={0.6*vdd}
.ic v(xarr.xrow15.xcell15.a)={0.6*vdd} v(xarr.xrow15.xcell15.ab)={0.4*vdd} v(xarr.xrow15.xcell15.b)={0.4*vdd} v(xarr.xrow15.xcell15.bb)={0.6*vdd}

.control
set num_threads=1
tran 0.1n 5n uic
* A latch is settled when its high node is above 0.9 VDD and its low node below 0.1 VDD.
* ngspice reads a '.' after $name as part of the name, so the node names are put together
* from variables that each end where the next '$' or ')' begins.
let last = length(time) - 1
let high_min = 0.9 * $&vdd_value
let low_max = 0.1 * $&vdd_value
set cell = .xcell
set a = .a
set ab = .ab
set b = .b
set bb = .bb
let unsettled = 0
foreach word 0 15
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let unsettled = unsettled + ((v(xarr.xrow$word$cell$bit$a)[last] lt high_min) | (v(xarr.xrow$word$cell$bit$ab)[last] gt low_max))
    let unsettled = unsettled + ((v(xarr.xrow$word$cell$bit$bb)[last] lt high_min) | (v(xarr.xrow$word$cell$bit$b)[last] gt low_max))
  end
end
echo "unsettled_latches = $&unsettled"
.endc
.end
