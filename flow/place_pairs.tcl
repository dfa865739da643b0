# Each weighted inverter has its calibration switch against its right
# edge, so that FG, OUT and the feedback gate join through the edge pins.
# A net that joins only the two is marked special, so that the routers
# leave it to the abutment and the floating gate gets no routed wire.
proc place_pair { inverter switch x row } {
  set block [ord::get_db_block]
  set dbu [[$block getTech] getDbUnitsPerMicron]
  set site_row [lindex [$block getRows] $row]
  set orient [$site_row getOrient]
  set y [expr {[lindex [$site_row getOrigin] 1] / double($dbu)}]
  set inv [$block findInst $inverter]
  set sw [$block findInst $switch]
  if { $inv eq "NULL" || $sw eq "NULL" } {
    error "no instance $inverter or $switch to abut"
  }
  set width [expr {[[$inv getMaster] getWidth] / double($dbu)}]
  place_inst -name $inverter -location [list $x $y] -orientation $orient -status FIRM
  place_inst -name $switch -location [list [expr {$x + $width}] $y] -orientation $orient -status FIRM

  foreach iterm [$inv getITerms] {
    set net [$iterm getNet]
    if { $net eq "NULL" || [$net getSigType] ne "SIGNAL" || [llength [$net getBTerms]] > 0 } {
      continue
    }
    set local 1
    foreach other [$net getITerms] {
      if { [$other getInst] ne $inv && [$other getInst] ne $sw } {
        set local 0
      }
    }
    if { $local } {
      $net setSpecial
      puts "abutment net [$net getName]"
    }
  }
}

place_pair u_pre u_pre_sw 40.32 2
place_pair u_main u_main_sw 40.32 5
