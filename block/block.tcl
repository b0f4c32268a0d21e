# Placement and supply straps of the obrail block, on the database of OpenROAD.

# template numbers, from doc/template.rst through block/generate.py
source $::env(OUT)/template.tcl

set phase_nets {DISCHG EVAL CX}
# the floorplan snaps the core to whole rows, so the lower margin is one row
set block_margin 2.52
set block_margin_left 6.24
set block_margin_bottom $site_height
# straps on Metal4 in the left margin, one for each supply and phase line
set strap_x {VSS 1.2 VPC 2.16 DISCHG 3.12 EVAL 4.08 CX 5.04}
set strap_width 0.4
set pad_size 0.4

proc um {value dbu} {
  return [expr {round($value * $dbu)}]
}

# instances r<row>_<slot>_<cell>, grouped by row and sorted by slot
proc block_rows {block} {
  set found {}
  foreach inst [$block getInsts] {
    if {![regexp {^r(\d+)_(\d+)_} [$inst getName] -> row slot]} {
      puts stderr "block flow: instance [$inst getName] has no row and slot in its name"
      exit 1
    }
    dict lappend found $row [list $slot $inst]
  }
  set rows {}
  foreach row [lsort -integer [dict keys $found]] {
    set ordered {}
    foreach entry [lsort -integer -index 0 [dict get $found $row]] {
      lappend ordered [lindex $entry 1]
    }
    lappend rows $ordered
  }
  return $rows
}

proc row_width {rows} {
  set dbu [[[ord::get_db] getTech] getDbUnitsPerMicron]
  set widest 0
  foreach row $rows {
    set width 0
    foreach inst $row {
      incr width [[$inst getMaster] getWidth]
    }
    set widest [expr {max($widest, $width)}]
  }
  return [expr {double($widest) / $dbu}]
}

proc place_rows {block rows x0 y0 dbu} {
  set site_rows [lsort -command {apply {{a b} {
    expr {[lindex [$a getOrigin] 1] - [lindex [$b getOrigin] 1]}
  }}} [$block getRows]]
  foreach row $rows site_row $site_rows {
    if {$row eq "" || $site_row eq ""} {
      puts stderr "block flow: [llength $rows] rows of cells for [llength $site_rows] site rows"
      exit 1
    }
    set x [um $x0 $dbu]
    set y [lindex [$site_row getOrigin] 1]
    set orient [$site_row getOrient]
    foreach inst $row {
      $inst setOrient $orient
      # the origin of a flipped cell is at its lower left corner too
      $inst setLocation $x $y
      $inst setPlacementStatus FIRM
      incr x [[$inst getMaster] getWidth]
    }
  }
}

proc box {wire layer x1 y1 x2 y2 dbu} {
  odb::dbSBox_create $wire $layer [um $x1 $dbu] [um $y1 $dbu] [um $x2 $dbu] [um $y2 $dbu] STRIPE
}

proc via {wire tech name x y dbu} {
  set cut [$tech findVia $name]
  if {$cut eq "NULL" || $cut eq ""} {
    puts stderr "block flow: the technology LEF has no via $name"
    exit 1
  }
  odb::dbSBox_create $wire $cut [um $x $dbu] [um $y $dbu] STRIPE
}

# One Metal4 strap for each net in the left margin. Each row's phase line is
# carried out to its strap on Metal2 and each VSS rail on Metal1, and a via
# stack joins them, with pads large enough for the minimum area on the way up.
proc draw_straps {block tech row_count x0 y0 y1 dbu} {
  set metal1 [$tech findLayer Metal1]
  set metal2 [$tech findLayer Metal2]
  set metal3 [$tech findLayer Metal3]
  set metal4 [$tech findLayer Metal4]
  set half [expr {$::pad_size / 2}]
  set rows [lsort -command {apply {{a b} {
    expr {[lindex [$a getOrigin] 1] - [lindex [$b getOrigin] 1]}
  }}} [$block getRows]]

  dict for {name x} $::strap_x {
    set net [$block findNet $name]
    if {$net eq "NULL" || $net eq ""} {
      puts stderr "block flow: no net $name"
      exit 1
    }
    $net setSpecial
    set wire [odb::dbSWire_create $net ROUTED]
    set w [expr {$::strap_width / 2}]
    box $wire $metal4 [expr {$x - $w}] [expr {$y0 - $::rail_width / 2}] \
      [expr {$x + $w}] [expr {$y1 + $::rail_width / 2}] $dbu

    # points where the strap meets the net in each row
    set points {}
    if {$name eq "VSS"} {
      for {set index 0} {$index <= $row_count} {incr index} {
        lappend points [expr {$y0 + $index * $::site_height}]
      }
    } else {
      foreach row $rows {
        set base [expr {double([lindex [$row getOrigin] 1]) / $dbu}]
        set offset [dict get $::phase_y $name]
        if {[$row getOrient] eq "MX"} {
          set offset [expr {$::site_height - $offset}]
        }
        lappend points [expr {$base + $offset}]
      }
    }

    foreach y $points {
      if {$name eq "VSS"} {
        set r [expr {$::rail_width / 2}]
        box $wire $metal1 [expr {$x - $half}] [expr {$y - $r}] [expr {$x0 + 0.3}] [expr {$y + $r}] $dbu
        via $wire $tech Via1_XX $x $y $dbu
        box $wire $metal2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] $dbu
      } else {
        set p [expr {$::phase_width / 2}]
        box $wire $metal2 [expr {$x - $half}] [expr {$y - $p}] [expr {$x0 + 0.3}] [expr {$y + $p}] $dbu
      }
      via $wire $tech Via2_XX $x $y $dbu
      box $wire $metal3 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] $dbu
      via $wire $tech Via3_XX $x $y $dbu
    }

    # the block's pin for this net, at the top of its strap
    set bterm [$block findBTerm $name]
    if {$bterm eq "NULL" || $bterm eq ""} {
      puts stderr "block flow: no port $name"
      exit 1
    }
    set pin [odb::dbBPin_create $bterm]
    odb::dbBox_create $pin $metal4 [um [expr {$x - $w}] $dbu] [um [expr {$y1 - 1.0}] $dbu] \
      [um [expr {$x + $w}] $dbu] [um [expr {$y1 + $::rail_width / 2}] $dbu]
    $pin setPlacementStatus FIRM
  }
}
