# Shifters are placed under the VDD stripes and their VDDH bars joined to the VDDH stripes here,
# after the power grid, because pdngen connects no core cell pin above Metal1.
set block [ord::get_db_block]
set tech [[ord::get_db] getTech]
set geometry $::env(RESULTS_DIR)/shifters.geometry
set plan $::env(RESULTS_DIR)/shifters.plan

proc box_text { box } {
  return "[$box xMin] [$box yMin] [$box xMax] [$box yMax]"
}

# GEOMETRY OUT
set out [open $geometry w]
set site_width ""
foreach row [$block getRows] {
  set site [$row getSite]
  if { [$site getName] == "ovel_dh" } {
    set site_width [$site getWidth]
  }
  puts $out "row [$row getName] [$site getName] [$row getOrient] [box_text [$row getBBox]]"
}
puts $out "site $site_width"
foreach net {VDD VSS VDDH VDDH} layer {TopMetal1 TopMetal1 Metal3 TopMetal1} {
  foreach swire [[$block findNet $net] getSWires] {
    foreach box [$swire getWires] {
      if { ![$box isVia] && [[$box getTechLayer] getName] == $layer } {
        puts $out "stripe $net $layer [box_text $box]"
      }
    }
  }
}
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [lsearch -exact $::env(OVEL_CELLS) [$master getName]] < 0 } {
    continue
  }
  set bars [list]
  foreach mpin [[$master findMTerm VDDH] getMPins] {
    foreach box [$mpin getGeometry] {
      if { [[$box getTechLayer] getName] == "Metal2" } {
        lappend bars [box_text $box]
      }
    }
  }
  if { [llength $bars] == 0 } {
    error "[$master getName] has no Metal2 bar on VDDH"
  }
  puts $out "shifter [$inst getName] [$master getName] [$master getWidth] [$master getHeight] [join $bars]"
}
close $out

exec env PYTHONPATH=$::env(OVEL_ROOT) $::env(OVEL_PYTHON) -m ovel straps $geometry $plan >@ stdout 2>@ stderr

# PLAN IN
set vddh [$block findNet VDDH]
set swire [odb::dbSWire_create $vddh ROUTED]
set metal2 [$tech findLayer Metal2]
set metal3 [$tech findLayer Metal3]
set via [odb::dbVia_create $block ovel_vddh_via2]
odb::dbBox_create $via $metal2 -145 -145 145 145
odb::dbBox_create $via [$tech findLayer Via2] -95 -95 95 95
odb::dbBox_create $via $metal3 -145 -145 145 145

set file [open $plan r]
while { [gets $file line] >= 0 } {
  set fields [split $line]
  switch -- [lindex $fields 0] {
    place {
      lassign $fields _ name x y orient
      set inst [$block findInst $name]
      $inst setOrient $orient
      $inst setLocation $x $y
      $inst setPlacementStatus FIRM        ;# FIXED in DEF
      puts "placed $name at $x $y $orient"
    }
    via {
      lassign $fields _ x y
      odb::dbSBox_create $swire $via $x $y STRIPE
    }
    stub {
      lassign $fields _ x1 y1 x2 y2
      odb::dbSBox_create $swire $metal3 $x1 $y1 $x2 $y2 STRIPE
    }
    default {
      error "$plan: cannot read '$line'"
    }
  }
}
close $file

foreach net {VDD VSS VDDH} {
  check_power_grid -net $net
}
