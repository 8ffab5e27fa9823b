# Fascil block power grid (sourced by flow.tcl; docs/block.md).  The kit platform's
# pdn.tcl wants a die of ~200 um; this one suits a small block: Metal1 rails on the
# rows (0.60 um: the cells' two 0.30 halves), a VDD/VSS ring on Metal3 (horizontal) /
# Metal4 (vertical) in the die margin, the rails joined to the ring's vertical sides
# (Metal1 -> Metal4 via stacks), the ring's Metal4 sides are the block's supply pins.
step "power: Metal1 rails on the rows, ring on Metal3/Metal4"
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name core -voltage_domains CORE -pins {Metal4}
add_pdn_ring -grid core -layers {Metal3 Metal4} -widths {1.2 1.2} -spacings {0.6 0.6} \
  -core_offsets {1.2 1.2}
add_pdn_stripe -grid core -layer Metal1 -width 0.60 -followpins -extend_to_core_ring
add_pdn_connect -grid core -layers {Metal1 Metal4}
add_pdn_connect -grid core -layers {Metal3 Metal4}
pdngen
# pdngen cuts the followpins over block instances (plus a halo), so the two rails a
# current-mode row shares with its neighbours are missing across it: draw them again
# from end to end of the other followpins of the same net (they are the macros' own
# rail halves plus the neighbouring row cells' halves, which they overlap exactly).
proc redraw_rail {block net_name y half} {
  global dbu
  set net [$block findNet $net_name]
  set x0 ""; set x1 ""
  foreach sw [$net getSWires] {
    foreach box [$sw getWires] {
      if {[$box isVia] || [[$box getTechLayer] getName] ne "Metal1"} { continue }
      if {$x0 eq "" || [$box xMin] < $x0} { set x0 [$box xMin] }
      if {$x1 eq "" || [$box xMax] > $x1} { set x1 [$box xMax] }
    }
  }
  set sw [odb::dbSWire_create $net ROUTED]
  set layer [[$block getTech] findLayer Metal1]
  odb::dbSBox_create $sw $layer $x0 [expr {$y - $half}] $x1 [expr {$y + $half}] FOLLOWPIN
  puts "rail $net_name y [expr {$y / double($dbu)}] x [expr {$x0 / double($dbu)}]..[expr {$x1 / double($dbu)}]"
}
set rails {}
foreach {inst x y orient} $::env(MACROS) {
  set yb [expr {round($y * $dbu)}]
  set yt [expr {$yb + round($::env(ROW_H) * $dbu)}]
  if {$orient eq "MX"} { set bottom VDD; set top VSS } else { set bottom VSS; set top VDD }
  foreach {yy n} [list $yb $bottom $yt $top] {
    if {[dict exists $rails $yy] && [dict get $rails $yy] ne $n} {
      error "macro $inst: rail at $yy dbu would be both [dict get $rails $yy] and $n"
    }
    dict set rails $yy $n
  }
}
dict for {yy net_name} $rails { redraw_rail $block $net_name $yy [expr {round(0.30 * $dbu)}] }

