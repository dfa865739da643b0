# Each weighted inverter has its calibration switch against its right
# edge, so that FG, OUT and the feedback gate join through the edge pins.
# A net whose only pins are such a facing pair is marked special, so that
# the routers leave it to the abutment and no floating gate gets a wire.
proc place_pair { inverter switch x row } {
  set block [ord::get_db_block]
  set dbu [[$block getTech] getDbUnitsPerMicron]
  set site_row [lindex [$block getRows] $row]
  if { $site_row eq "" } {
    error "no row $row for $inverter"
  }
  set inv [$block findInst $inverter]
  set sw [$block findInst $switch]
  if { $inv eq "NULL" || $sw eq "NULL" } {
    error "no instance $inverter or $switch to abut"
  }
  set orient [$site_row getOrient]
  set y [expr {[lindex [$site_row getOrigin] 1] / double($dbu)}]
  set width [expr {[[$inv getMaster] getWidth] / double($dbu)}]
  place_inst -name $inverter -location [list $x $y] -orientation $orient -status FIRM
  place_inst -name $switch -location [list [expr {$x + $width}] $y] -orientation $orient -status FIRM

  set edge [[$inv getBBox] xMax]
  set joined 0
  foreach iterm [$inv getITerms] {
    set net [$iterm getNet]
    if { $net eq "NULL" || [$net getSigType] ne "SIGNAL" || [llength [$net getBTerms]] > 0 } {
      continue
    }
    set terms [$net getITerms]
    if { [llength $terms] != 2 } {
      continue
    }
    set other [lindex [lsearch -all -inline -not -exact $terms $iterm] 0]
    if { [$other getInst] ne $sw } {
      continue
    }
    set near [$iterm getBBox]
    set far [$other getBBox]
    if { [$near xMax] != $edge } {
      continue
    }
    if { [$far xMin] != $edge || [$near yMin] >= [$far yMax] || [$far yMin] >= [$near yMax] } {
      error "[$net getName]: pin [[$iterm getMTerm] getName] of $inverter does not meet\
        pin [[$other getMTerm] getName] of $switch at x = [expr {$edge / double($dbu)}] um"
    }
    $net setSpecial
    incr joined
    puts "abutment net [$net getName]"
  }
  if { $joined == 0 } {
    error "$inverter and $switch share no abutment net"
  }
}
