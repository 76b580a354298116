# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sa_array.tcl
# reads build/netlist/sense_amp.spice, bias.spice and sa_array.spice (make layout), writes build/layout/sa_array.gds

set out build/layout
file mkdir $out
snap internal
drc off

proc fail {message} {
  puts stderr "sa_array.tcl: $message"
  exit 1
}

proc um {value} { return [expr {round($value * 200)}] }

proc rect {layer x1 y1 x2 y2} {
  box [um $x1] [um $y1] [um $x2] [um $y2]
  paint $layer
}

# contacts centred on (x, y), metal pads long in y
proc via1 {x y} {
  rect metal1 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
  rect metal2 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
  rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
  rect metal2 [expr {$x - 0.14}] [expr {$y - 0.20}] [expr {$x + 0.14}] [expr {$y + 0.20}]
  rect metal3 [expr {$x - 0.20}] [expr {$y - 0.20}] [expr {$x + 0.20}] [expr {$y + 0.20}]
  rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc via3 {x y} {
  rect metal3 [expr {$x - 0.20}] [expr {$y - 0.20}] [expr {$x + 0.20}] [expr {$y + 0.20}]
  rect metal4 [expr {$x - 0.20}] [expr {$y - 0.20}] [expr {$x + 0.20}] [expr {$y + 0.20}]
  rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
proc vline {layer x y1 y2 width} {
  set half [expr {$width / 2.0}]
  rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}
proc pin {name layer x y} {
  box [um $x] [um $y] [um $x] [um $y]
  label $name FreeSans 0.2 0 0 0 c $layer
  port make
}

# netlist

proc read_subckt {file name} {
  if {![file readable $file]} { fail "no netlist $file (run make netlists)" }
  set handle [open $file]
  set text [read $handle]
  close $handle
  regsub -all {\n\+} $text { } text
  regsub -all {'[^']*'} $text {0} text
  set pins {}
  set devices {}
  set inside 0
  foreach line [split $text "\n"] {
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] == 0 || [string index $line 0] eq "*"} continue
    set first [string tolower [lindex $words 0]]
    if {$first eq ".subckt" && [lindex $words 1] eq $name} {
      set inside 1
      set pins [lrange $words 2 end]
      continue
    }
    if {!$inside} continue
    if {$first eq ".ends"} break
    set params [dict create]
    foreach word $words {
      if {[regexp {^(\w+)=(\S+)$} $word -> key value]} { dict set params [string tolower $key] $value }
    }
    set instance [string range [lindex $words 0] 1 end]
    set model [lindex $words [expr {[string match *cap_mim* $line] ? 3 : 5}]]
    switch -glob -- $model {
      *nfet_01v8 - *pfet_01v8 {
        lassign [lrange $words 1 4] drain gate source body
        if {[dict get $params nf] != 1} { fail "$name $instance: only nf = 1 is drawn" }
        set type [expr {[string match *nfet* $model] ? "nfet" : "pfet"}]
        for {set copy 1} {$copy <= [dict get $params m]} {incr copy} {
          set unit [expr {[dict get $params m] > 1 ? "$instance.$copy" : $instance}]
          lappend devices [dict create name $unit type $type w [dict get $params w] l [dict get $params l] \
            d $drain g $gate s $source b $body]
        }
      }
      *cap_mim_m3_1 {
        lassign [lrange $words 1 2] top bottom
        if {[dict get $params w] != [dict get $params l] || [dict get $params mf] != 1} {
          fail "$name $instance: only a single square MIM unit is drawn"
        }
        lappend devices [dict create name $instance type cap w [dict get $params w] l [dict get $params l] \
          top $top bottom $bottom]
      }
      default { fail "$name: unknown device line '$line'" }
    }
  }
  if {!$inside} { fail "no subcircuit $name in $file" }
  return [list $pins $devices]
}

proc find_device {devices name} {
  foreach device $devices {
    if {[dict get $device name] eq $name} { return $device }
  }
  fail "no device $name to place"
}

# a matched group: each device cut in two halves, mirrored about the group's centre; a device too
# narrow to halve stands whole at the centre
proc mirrored {devices names} {
  set first {}
  set middle {}
  foreach name $names {
    set device [find_device $devices $name]
    if {[dict get $device w] / 2.0 < 0.42} {
      lappend middle $device
      continue
    }
    dict set device w [expr {[dict get $device w] / 2.0}]
    lappend first [dict set device name "${name}_a"]
  }
  set second {}
  foreach device [lreverse $first] {
    lappend second [dict set device name [regsub {_a$} [dict get $device name] {_b}]]
  }
  return [concat $first $middle $second]
}

# a group placed in the order given, whole devices
proc ordered {devices names} {
  set group {}
  foreach name $names { lappend group [find_device $devices $name] }
  return $group
}

# shorted dummies of the group's outer device at both ends
proc with_dummies {group tag} {
  set dummy [lindex $group 0]
  set rail [dict get $dummy b]
  foreach terminal {d g s} { dict set dummy $terminal $rail }
  set last [lindex $group end]
  set right $last
  foreach terminal {d g s} { dict set right $terminal [dict get $last b] }
  return [concat [list [dict set dummy name ${tag}_dummy_left]] $group [list [dict set right name ${tag}_dummy_right]]]
}

# devices in the preferred order of base names (a group stands where its first member is named),
# then every other device in netlist order
proc arrange {devices groups {order {}}} {
  set base {}
  foreach device $devices { lappend base [dict get $device name] }
  set grouped {}
  foreach group $groups {
    set names {}
    foreach device $group { lappend names [regsub {_[ab]$} [dict get $device name] {}] }
    lappend grouped [list $names $group]
  }
  set arranged {}
  set taken {}
  foreach name [concat $order $base] {
    if {[lsearch -exact $taken $name] >= 0} continue
    set placed 0
    foreach entry $grouped {
      lassign $entry names group
      if {[lsearch -exact $names $name] >= 0} {
        set arranged [concat $arranged $group]
        set taken [concat $taken $names]
        set placed 1
        break
      }
    }
    if {$placed} continue
    set index [lsearch -exact $base $name]
    if {$index < 0} continue
    lappend arranged [lindex $devices $index]
    lappend taken $name
  }
  return $arranged
}

# generator geometry (nf = 1, guard ring with its bottom bar in metal 1)
proc half_width {device} {
  if {[dict get $device type] eq "cap"} { return [expr {[dict get $device w] / 2.0 + 0.93}] }
  return [expr {[dict get $device l] / 2.0 + 0.98}]
}
proc height {device} {
  switch [dict get $device type] {
    nfet { return [expr {[dict get $device w] + 2.10}] }
    pfet { return [expr {[dict get $device w] + 2.19}] }
    cap { return [expr {[dict get $device l] + 0.4}] }
  }
}

# the generators draw about the device's centre, which is the centre of its bounding box
proc centre {name x y} {
  select cell $name
  lassign [box values] x1 y1 x2 y2
  move to [expr {[um $x] - ($x2 - $x1) / 2}] [expr {[um $y] - ($y2 - $y1) / 2}]
  select clear
}

# one cell: devices in a row, nfets, then caps, then the pfets on VDDA, then pfets in wells of
# their own; gates are routed up to metal-3 tracks above the row, drains, sources, bodies and
# plates down to tracks below it, and a net with both is bridged beside the row
proc draw_cell {cellname pins placed supply ground {quiet {}}} {
  load $cellname -force
  box 0 0 0 0

  set nfets {}; set caps {}; set pfets {}; set wells {}
  foreach device $placed {
    switch [dict get $device type] {
      nfet {
        if {[dict get $device b] ne $ground} { fail "$cellname [dict get $device name]: nfet body must be $ground" }
        lappend nfets $device
      }
      cap { lappend caps $device }
      pfet {
        if {[dict get $device b] eq $supply} { lappend pfets $device } else { lappend wells $device }
      }
    }
  }

  # placement
  set x 0.0
  set spacing 0.35
  set terminals {}
  set gaps {}
  set row_top 0.0
  set cap_plates {}
  foreach {kind list gap} [list nfet $nfets 0.6 cap $caps 0.6 well $wells 1.4 pfet $pfets 1.4] {
    if {[llength $list] == 0} continue
    set group_start $x
    foreach device $list {
      set half [half_width $device]
      set xc [expr {$x + $half}]
      set yc [expr {[height $device] / 2.0}]
      set row_top [expr {max($row_top, [height $device])}]
      set name [string map {. _} [dict get $device name]]
      box [um $xc] [um $yc] [um $xc] [um $yc]
      if {$kind eq "cap"} {
        set w [dict get $device w]
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $w
        centre $name $xc $yc
        # top plate and the bottom plate's metal-4 landing, each taken down in metal 4
        lappend cap_plates [list [dict get $device top] [expr {$xc - 0.73}] $yc]
        lappend cap_plates [list [dict get $device bottom] [expr {$xc + $w / 2.0 + 0.67}] $yc]
      } else {
        set w [dict get $device w]
        set l [dict get $device l]
        magic::gencell sky130::sky130_fd_pr__[dict get $device type]_01v8 $name \
          w $w l $l nf 1 m 1 guard 1 viagb 100
        centre $name $xc $yc
        set strip [expr {$l / 2.0 + 0.145}]
        # the lower gate pad alone is under the minimum metal-1 area
        rect metal1 [expr {$xc - 0.145}] 0.55 [expr {$xc + 0.145}] 0.70
        if {$l >= 0.5} {
          # long gate: its via fits between the strips, so the gate goes down with them
          rect metal1 [expr {$xc - 0.13}] 0.60 [expr {$xc + 0.13}] 0.98
          lappend terminals [list [dict get $device g] down $xc 0.79]
        } else {
          # short gate: the upper pad is taken up in metal 1 to a via clear of the strips
          set gate_top [expr {$yc + $w / 2.0 + ([dict get $device type] eq "nfet" ? 0.39 : 0.435)}]
          rect metal1 [expr {$xc - 0.13}] [expr {$gate_top - 0.05}] [expr {$xc + 0.13}] [expr {$gate_top + 0.38}]
          lappend terminals [list [dict get $device g] up $xc [expr {$gate_top + 0.19}]]
        }
        lappend terminals [list [dict get $device s] down [expr {$xc - $strip}] $yc]
        lappend terminals [list [dict get $device d] down [expr {$xc + $strip}] $yc]
        if {$kind eq "well"} {
          lappend terminals [list [dict get $device b] down [expr {$xc - $half + 0.4}] 0.265]
        }
      }
      set step [expr {$kind eq "well" ? $gap : $spacing}]
      lappend gaps [expr {$x + 2 * $half + $step / 2.0}]
      set x [expr {$x + 2 * $half + $step}]
    }
    if {$kind ne "well"} {
      set x [expr {$x - $spacing}]
      lset gaps end [expr {$x + $gap / 2.0}]
    }
    if {$kind eq "nfet" || $kind eq "pfet"} {
      # body rail along the guard-ring bars, which sit at one height
      rect metal1 [expr {$group_start + 0.29}] 0.15 [expr {$x - 0.29}] 0.38
      lappend terminals [list [expr {$kind eq "nfet" ? $ground : $supply}] down [expr {$group_start + 0.4}] 0.265]
    }
    if {$kind eq "pfet"} {
      # one well for the whole group
      set group_top 0.0
      foreach device $list { set group_top [expr {max($group_top, [height $device])}] }
      rect nwell $group_start 0 $x $group_top
    }
    if {$kind ne "well"} { set x [expr {$x + $gap}] }
  }
  set row_end $x
  foreach plate $cap_plates {
    lassign $plate net px py
    lappend terminals [list $net plate $px $py]
  }

  # a net with terminals above and below is bridged in metal 2 through the free gap between
  # devices nearest its terminals
  set spans [dict create]
  foreach terminal $terminals {
    lassign $terminal net side tx
    set side [expr {$side eq "up" ? "up" : "down"}]
    dict lappend spans $net,$side $tx
  }
  foreach net $pins {
    if {![dict exists $spans $net,down] && ![dict exists $spans $net,up]} { fail "$cellname: pin $net has no device" }
  }
  set bridges {}
  foreach key [dict keys $spans *,up] {
    set net [string range $key 0 end-3]
    if {![dict exists $spans $net,down]} continue
    set xs [concat [dict get $spans $net,up] [dict get $spans $net,down]]
    set mean [expr {[tcl::mathop::+ {*}$xs] / double([llength $xs])}]
    set best -1
    set index 0
    foreach gx $gaps {
      if {$gx ne "used" && ($best < 0 || abs($gx - $mean) < abs([lindex $gaps $best] - $mean))} { set best $index }
      incr index
    }
    if {$best < 0} { fail "$cellname: no free gap to bridge $net" }
    set bx [lindex $gaps $best]
    lset gaps $best used
    lappend bridges [list $net $bx]
    dict lappend spans $net,up $bx
    dict lappend spans $net,down $bx
  }

  # tracks packed left to right, pins reaching the left edge
  set left -0.5
  set intervals {}
  dict for {key xs} $spans {
    lassign [split $key ,] net side
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    set pin_side [expr {[dict exists $spans $net,down] ? "down" : "up"}]
    if {[lsearch -exact $pins $net] >= 0 && $side eq $pin_side} { set x1 $left }
    lappend intervals [list $x1 $x2 $net $side]
  }
  # quiet nets (high-impedance bias lines) first, each with an empty row on either side, so that
  # no switching line runs beside them
  set ordered {}
  foreach net $quiet {
    foreach interval $intervals {
      if {[lindex $interval 2] eq $net} { lappend ordered $interval }
    }
  }
  foreach interval [lsort -real -index 0 $intervals] {
    if {[lsearch -exact $quiet [lindex $interval 2]] < 0} { lappend ordered $interval }
  }
  set track_y [dict create]
  set track_x [dict create]
  foreach side {down up} {
    set ends {}
    foreach interval $ordered {
      lassign $interval x1 x2 net interval_side
      if {$interval_side ne $side} continue
      if {[lsearch -exact $quiet $net] >= 0} {
        lappend ends $x2 1e9
        set row [expr {[llength $ends] - 2}]
        set y [expr {$side eq "down" ? -1.6 - 0.7 * $row : $row_top + 1.6 + 0.7 * $row}]
        dict set track_y $net,$side $y
        rect metal3 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
        continue
      }
      set row 0
      while {$row < [llength $ends] && [lindex $ends $row] + 0.8 > $x1} { incr row }
      if {$row == [llength $ends]} { lappend ends $x2 } else { lset ends $row $x2 }
      set y [expr {$side eq "down" ? -1.6 - 0.7 * $row : $row_top + 1.6 + 0.7 * $row}]
      dict set track_y $net,$side $y
      rect metal3 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    }
    set rows($side) [llength $ends]
  }
  set bottom [expr {-1.6 - 0.7 * ($rows(down) - 1) - 0.5}]
  set top [expr {$row_top + 1.6 + 0.7 * ($rows(up) - 1) + 0.5}]
  set right [expr {$row_end + 0.5}]

  # landings of one net on one track closer than the metal-2 spacing allows are joined in
  # metal 2 and share one via
  set landings [dict create]
  foreach terminal $terminals {
    lassign $terminal net side tx
    if {$side ne "plate"} { dict lappend landings $net,$side $tx }
  }
  set shared_via {}
  dict for {key xs} $landings {
    set y [dict get $track_y $key]
    set xs [lsort -real $xs]
    foreach xa [lrange $xs 0 end-1] xb [lrange $xs 1 end] {
      if {$xb - $xa < 0.45} {
        rect metal2 [expr {$xa - 0.14}] [expr {$y - 0.2}] [expr {$xb + 0.14}] [expr {$y + 0.2}]
        lappend shared_via $key,$xb
      }
    }
  }

  # stubs
  foreach terminal $terminals {
    lassign $terminal net side tx ty
    if {$side eq "plate"} {
      set y [dict get $track_y $net,down]
      vline metal4 $tx $ty $y 0.4
      via3 $tx $y
      continue
    }
    set y [dict get $track_y $net,$side]
    via1 $tx $ty
    vline metal2 $tx $ty $y 0.14
    if {[lsearch -exact $shared_via $net,$side,$tx] < 0} { via2 $tx $y }
  }
  foreach bridge $bridges {
    lassign $bridge net bx
    set y1 [dict get $track_y $net,down]
    set y2 [dict get $track_y $net,up]
    via2 $bx $y1
    vline metal2 $bx $y1 $y2 0.14
    via2 $bx $y2
  }

  # pins on their tracks at the left end
  set pin_y [dict create]
  foreach net $pins {
    set side [expr {[dict exists $track_y $net,down] ? "down" : "up"}]
    set y [dict get $track_y $net,$side]
    pin $net metal3 [expr {$left + 0.2}] $y
    dict set pin_y $net $y
  }
  return [list $left $right $bottom $top $pin_y]
}

# leaf cells

lassign [read_subckt build/netlist/sense_amp.spice sense_amp] amp_pins amp_devices
set mirror [with_dummies [mirrored $amp_devices {M2 M3A M3B M10}] mirror]
# the nodes of the loop (G, LS, D1) kept short: the G reset and M1 next to the coupling
# capacitor, the follower beside it, then the mirror
set amp_order {M23 M30 M17 M15 M12 M21 M11C M11B M11A M9 M18 M27 M28 M6 M24 M1 C1 M4
  M26 M2 M19 M25 M5 M8 M7 M13 M14 M16 M20 M22 M29}
set amp_row [arrange $amp_devices [list $mirror] $amp_order]
lassign [draw_cell wml_sense_amp $amp_pins $amp_row VDDA VSS {VGREF VBFEED VBFOL VLSREF}] amp_left amp_right amp_bottom amp_top amp_pin_y

lassign [read_subckt build/netlist/bias.spice bias] bias_pins bias_devices
set units [with_dummies [ordered $bias_devices {MB2A MB2B MB1 MB2C MB2D}] units]
set loop [with_dummies [ordered $bias_devices {MP1.1 MP2.1 MP2.2 MP1.2}] loop]
set legs [with_dummies [mirrored $bias_devices {MG1 MG2 MG3 MG4 MG5 MG6}] legs]
set bias_row [arrange $bias_devices [list $units $loop $legs]]
lassign [draw_cell wml_bias $bias_pins $bias_row VDDA VSS] bias_left bias_right bias_bottom bias_top bias_pin_y

# the column as the drawn-column netlist joins it: the bias at the bottom, then the amplifiers in
# netlist order, amplifier 0 nearest the bias

proc read_column {file} {
  if {![file readable $file]} { fail "no netlist $file (run make layout)" }
  set handle [open $file]
  set text [read $handle]
  close $handle
  regsub -all {\n\+} $text { } text
  set ports {}
  set instances {}
  foreach line [split $text "\n"] {
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] == 0 || [string index $line 0] eq "*"} continue
    switch -glob -- [string tolower [lindex $words 0]] {
      .subckt { set ports [lrange $words 2 end] }
      .ends {}
      x* { lappend instances [list [lindex $words 0] [lindex $words end] [lrange $words 1 end-1]] }
      default { fail "unexpected line in $file: '$line'" }
    }
  }
  return [list $ports $instances]
}
lassign [read_column build/netlist/sa_array.spice] column_ports column_instances

set cells [dict create sense_amp [list wml_sense_amp $amp_pins $amp_left $amp_bottom $amp_top $amp_pin_y] \
  bias [list wml_bias $bias_pins $bias_left $bias_bottom $bias_top $bias_pin_y]]
set stacked {}
foreach instance $column_instances {
  lassign $instance name subckt nets
  if {![dict exists $cells $subckt]} { fail "the column holds $subckt, which is not drawn" }
  lassign [dict get $cells $subckt] cell pins
  if {[llength $pins] != [llength $nets]} { fail "$name: [llength $nets] nets for [llength $pins] pins" }
  if {$subckt eq "bias"} { set stacked [concat [list $instance] $stacked] } else { lappend stacked $instance }
}

load sa_array -force
box 0 0 0 0
set gap 0.6
set y 0.0
set placed {}
set uses [dict create]
foreach instance $stacked {
  lassign $instance name subckt nets
  lassign [dict get $cells $subckt] cell pins left bottom top pin_y
  set base [expr {$y - $bottom}]
  box 0 [um $y] 0 [um $y]
  getcell $cell child 0 [um $bottom]
  identify $name
  lappend placed [list $name $subckt $nets $base]
  foreach pin $pins net $nets { dict lappend uses $net [list $name $pin] }
  set y [expr {$y + $top - $bottom + $gap}]
}
set column_top [expr {$y - $gap}]

# nets used once are ports on their own track; the others run on metal-4 lines to the left of the
# column, each bias line between quiet lines and the switching controls outermost between ground
# lines
set supplies {VSS VDDA}
set controls {MLRST PRE EXCB SAEN}
set bus {VSS}
dict for {net users} $uses {
  if {[llength $users] < 2 || [lsearch -exact $supplies $net] >= 0 || [lsearch -exact $controls $net] >= 0} continue
  if {[lsearch -exact $column_ports $net] >= 0} continue
  lappend bus $net [expr {[string match VBF* [string toupper $net]] ? "VDDA" : "VSS"}]
}
dict for {net users} $uses {
  if {[llength $users] < 2 || [lsearch -exact $supplies $net] >= 0 || [lsearch -exact $controls $net] >= 0} continue
  if {[lsearch -exact $column_ports $net] < 0} continue
  lappend bus $net
}
lappend bus VDDA
foreach net $controls {
  if {[dict exists $uses $net]} { lappend bus $net VSS }
}
set line_x [dict create]
set index 0
foreach net $bus {
  set x [expr {-1.3 - 0.8 * $index}]
  dict lappend line_x $net $x
  vline metal4 $x 0 $column_top 0.3
  incr index
}
proc tap {lines cell_left y} {
  set far [tcl::mathfunc::min {*}$lines]
  rect metal3 [expr {$far - 0.2}] [expr {$y - 0.2}] [expr {$cell_left + 0.4}] [expr {$y + 0.2}]
  foreach x $lines { via3 $x $y }
}
foreach entry $placed {
  lassign $entry name subckt nets base
  lassign [dict get $cells $subckt] cell pins left bottom top pin_y
  foreach pin $pins net $nets {
    set py [expr {$base + [dict get $pin_y $pin]}]
    if {[dict exists $line_x $net]} {
      tap [dict get $line_x $net] $left $py
    } elseif {[lsearch -exact $column_ports $net] >= 0} {
      rect metal3 $left [expr {$py - 0.2}] [expr {$left + 0.6}] [expr {$py + 0.2}]
      pin $net metal3 [expr {$left + 0.3}] $py
    } else {
      fail "$name $pin: net $net is neither a port nor shared"
    }
  }
}
foreach net $column_ports {
  if {[dict exists $line_x $net]} { pin $net metal4 [lindex [dict get $line_x $net] 0] 0.5 }
  if {![dict exists $uses $net]} { fail "port $net reaches no cell" }
}

select top cell
gds write build/layout/sa_array.gds
puts "sa_array.tcl: wrote build/layout/sa_array.gds"
quit -noprompt
