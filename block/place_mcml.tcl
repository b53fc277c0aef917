# -----------------------------------------------------------------------------
# place_mcml.tcl: the MCML cluster abutting in one row
# -----------------------------------------------------------------------------
# Abutting cells join their VBN and VBP tracks into one strap. The converters end the cluster,
# each abutting a kit buffer and latch. The cells are FIRM, so placement moves the other kit
# cells around them. Every net on an MCML pin is dont_touch, so that
# no repair step buffers it with a CMOS cell (design review, DR-3).
set block [ord::get_db_block]
set cluster {cli cbi uc0 ub0 ub1 ua0 ub2 ul0 um0 cbo clo}
set rows [$block getRows]
set row [lindex $rows [expr {[llength $rows] / 2}]]
set y [lindex [$row getOrigin] 1]
set site_w [[$row getSite] getWidth]
set row_x0 [lindex [$row getOrigin] 0]
set total 0
foreach name $cluster {
  set inst [$block findInst $name]
  if {$inst eq "NULL"} { error "place_mcml: no instance $name" }
  incr total [[$inst getMaster] getWidth]
}
set row_w [expr {[$row getSiteCount] * $site_w}]
set x [expr {$row_x0 + (($row_w - $total) / 2 / $site_w) * $site_w}]
foreach name $cluster {
  set inst [$block findInst $name]
  $inst setOrient [$row getOrient]
  $inst setLocation $x $y
  $inst setPlacementStatus FIRM
  set x [expr {$x + [[$inst getMaster] getWidth]}]
}
set mcml_nets {}
foreach inst [$block getInsts] {
  if {![string match mcml_* [[$inst getMaster] getName]]} { continue }
  foreach it [$inst getITerms] {
    set net [$it getNet]
    if {$net ne "NULL" && [[$it getMTerm] getSigType] ne "POWER" && [[$it getMTerm] getSigType] ne "GROUND"} {
      lappend mcml_nets [$net getName]
    }
  }
}
set mcml_nets [lsort -unique $mcml_nets]
# The nets only: a dont_touch instance is also skipped by the PDN step's global_connect, which
# would leave the cells' VDD and VSS pins off the supply nets in the database.
set_dont_touch [get_nets $mcml_nets]
puts "place_mcml: [llength $cluster] cells abutting in a [$row getOrient] row at y = [expr {$y / 1000.0}] um; dont_touch on [llength $mcml_nets] nets: $mcml_nets"
