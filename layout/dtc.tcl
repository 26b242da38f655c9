# DTC layout: Magic Tcl, run by `make layout` from the project root, writes build/layout/dtc.{mag,gds}

set stdcells $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
addpath $stdcells
drc off
load dtc -silent
snap internal

# um on the 5 nm grid
proc g {v} { return [expr {round($v * 200) / 200.0}] }
proc um {v} { return "[format %.3f [g $v]]um" }
proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc via3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Supply straps under the device row: vdd on metal3, vss on metal2
set VDD_LOW -3.4
set VDD_HIGH -1.4
set VSS_LOW -6.2
set VSS_HIGH -4.2

# a metal1 drop at x from y down to a supply strap
proc drop {x y supply} {
    if {$supply eq "vss"} {
        rect m1 [expr {$x - 0.115}] -5.4 [expr {$x + 0.115}] $y
        via1 $x -5.2
    } else {
        rect m1 [expr {$x - 0.115}] -1.96 [expr {$x + 0.115}] $y
        via1 $x -1.8
        rect m2 [expr {$x - 0.14}] -2.8 [expr {$x + 0.14}] -1.8
        via2 $x -2.6
    }
}

# stubs: net, x, y where the metal2 stub starts, and whether it rises to the channel or falls into it
set stubs {}
proc stub {net x y {way up}} {
    global stubs
    lappend stubs [list $net [g $x] $y $way]
}
proc connect {net x y} {
    if {$net eq "vdd" || $net eq "vss"} {
        drop $x $y $net
    } else {
        via1 $x $y
        stub $net $x $y
    }
}

# One MOSFET as nf fingers of equal width in one diffusion, gate pad on the left, drains strapped above
# and sources below. The tap on the right ties the body, and a pfet has its own n-well. With dummies, a
# shorted finger closes each end. A plate driver (align = its bit) is moved right until its drain strap
# reaches a place where its stub can rise past the bank's plate lines.
set X 0.0
set last_kind ""
proc mos {kind l w nf gate drain source {dummies 0} {align ""}} {
    global X last_kind
    if {$last_kind ne "" && $last_kind ne $kind} { set X [expr {$X + 0.6}] }
    set last_kind $kind
    set l [expr {double($l)}]
    set wf [g [expr {double($w) / $nf}]]
    set sd 0.34
    set end 0.32
    set pitch [expr {$l + $sd}]
    set diff [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
    set contact [expr {$kind eq "n" ? "ndiffc" : "pdiffc"}]
    set first [expr {$dummies ? -1 : 0}]
    set last [expr {$dummies ? $nf : $nf - 1}]
    set dvia ""
    set X0 $X
    if {$align ne ""} {
        # drains from j = 1, every other strip; the strap reaches 0.16 past the last
        set x0 [expr {$X + 1.1}]
        set low [expr {$x0 + $end + $pitch - 0.17 + 0.05}]
        set high [expr {$x0 + $end + ($nf - ($nf % 2 ? 0 : 1)) * $pitch - 0.17}]
        set dvia [plate_spot $align $low $high]
        set X [expr {$X + max(0.0, $dvia - $high)}]
    }
    set x0 [g [expr {$X + 1.1 - $first * $pitch}]]
    set xl [expr {$x0 + $first * $pitch}]
    set xr [expr {$x0 + 2 * $end + ($last + 1) * $l + $last * $sd}]
    rect $diff $xl 0 $xr $wf

    # fingers and gate bar
    set bar [expr {$dummies ? 0.75 : 0.47}]
    for {set i $first} {$i <= $last} {incr i} {
        set px [expr {$x0 + $end + $i * $pitch}]
        if {$i < 0 || $i >= $nf} {
            # dummy gates are tied to the strips beside them
            if {$i < 0} {
                rect poly $px -0.63 [expr {$px + $l}] [expr {$wf + 0.13}]
                rect pc [expr {$px + $l / 2 - 0.085}] -0.55 [expr {$px + $l / 2 + 0.085}] -0.38
                rect li [expr {$px + $l / 2 - 0.165}] -0.55 [expr {$px + $l / 2 + 0.165}] -0.38
                rect viali [expr {$px + $l / 2 - 0.085}] -0.55 [expr {$px + $l / 2 + 0.085}] -0.38
                rect m1 [expr {$px + $l / 2 - 0.145}] -0.8 [expr {$px + $l / 2 + 0.145}] -0.35
            } else {
                rect poly $px -0.13 [expr {$px + $l}] [expr {$wf + 0.63}]
                rect pc [expr {$px + $l / 2 - 0.085}] [expr {$wf + 0.38}] [expr {$px + $l / 2 + 0.085}] [expr {$wf + 0.55}]
                rect li [expr {$px + $l / 2 - 0.165}] [expr {$wf + 0.38}] [expr {$px + $l / 2 + 0.165}] [expr {$wf + 0.55}]
                rect viali [expr {$px + $l / 2 - 0.085}] [expr {$wf + 0.38}] [expr {$px + $l / 2 + 0.085}] [expr {$wf + 0.55}]
                rect m1 [expr {$px + $l / 2 - 0.145}] [expr {$wf + 0.35}] [expr {$px + $l / 2 + 0.145}] [expr {$wf + $bar + 0.36}]
            }
            continue
        }
        rect poly $px -0.13 [expr {$px + $l}] [expr {$wf + ($dummies ? 0.5 : 0.4)}]
    }
    set ybar [expr {$wf + ($dummies ? 0.4 : 0.3)}]
    set gx [expr {$x0 - 0.765}]
    if {$dummies} {
        # gate pad over the middle source strip, below the raised drain bar
        set gx [expr {$x0 + $end + 2 * int($nf / 4) * $pitch - 0.17}]
        rect poly [expr {$x0 + $end}] [expr {$ybar - 0.1}] [expr {$x0 + $end + ($nf - 1) * $pitch + $l}] [expr {$ybar + 0.1}]
        rect poly [expr {$gx - 0.17}] [expr {$ybar - 0.165}] [expr {$gx + 0.17}] [expr {$ybar + 0.165}]
    } else {
        rect poly [expr {$x0 - 0.93}] [expr {$ybar - 0.1}] [expr {$x0 + $end + ($nf - 1) * $pitch + $l}] [expr {$ybar + 0.1}]
        rect poly [expr {$x0 - 0.93}] [expr {$ybar - 0.165}] [expr {$x0 - 0.6}] [expr {$ybar + 0.165}]
    }
    rect pc [expr {$gx - 0.085}] [expr {$ybar - 0.085}] [expr {$gx + 0.085}] [expr {$ybar + 0.085}]
    rect li [expr {$gx - 0.165}] [expr {$ybar - 0.085}] [expr {$gx + 0.165}] [expr {$ybar + 0.085}]
    rect viali [expr {$gx - 0.085}] [expr {$ybar - 0.085}] [expr {$gx + 0.085}] [expr {$ybar + 0.085}]
    rect m1 [expr {$gx - 0.16}] [expr {$ybar - 0.2}] [expr {$gx + 0.16}] [expr {$ybar + 0.2}]
    connect $gate $gx $ybar

    # source and drain strips
    set drains {}
    set sources {}
    for {set j $first} {$j <= $last + 1} {incr j} {
        set cx [expr {$x0 + $end + $j * $pitch - 0.17}]
        rect $contact [expr {$cx - 0.085}] 0.06 [expr {$cx + 0.085}] [expr {$wf - 0.06}]
        rect li [expr {$cx - 0.085}] -0.02 [expr {$cx + 0.085}] [expr {$wf + 0.02}]
        rect viali [expr {$cx - 0.085}] 0.08 [expr {$cx + 0.085}] [expr {$wf - 0.08}]
        set role [expr {$j % 2 ? "d" : "s"}]
        if {$j < 0} { set role s }
        if {$j > $nf} { set role [expr {$nf % 2 ? "d" : "s"}] }
        if {$role eq "d"} {
            rect m1 [expr {$cx - 0.115}] 0.02 [expr {$cx + 0.115}] [expr {$wf + $bar + 0.36}]
            lappend drains $cx
        } else {
            rect m1 [expr {$cx - 0.115}] -0.8 [expr {$cx + 0.115}] [expr {$wf - 0.02}]
            lappend sources $cx
        }
    }
    set dtop [expr {$wf + $bar}]
    set dx [lindex $drains end]
    rect m1 [expr {[lindex $drains 0] - 0.115}] $dtop [expr {$dx + 0.16}] [expr {$dtop + 0.36}]
    if {$dvia ne ""} { set dx $dvia }
    connect $drain $dx [expr {$dtop + 0.18}]
    set sx [lindex $sources end]
    if {$source eq "vdd" || $source eq "vss"} {
        rect m1 [expr {[lindex $sources 0] - 0.115}] -0.8 [expr {$sx + 0.115}] -0.5
        foreach cx $sources { drop $cx -0.8 $source }
        set xt [expr {$xr + 0.4}]
    } else {
        set xs [expr {$xr + 0.55}]
        rect m1 [expr {[lindex $sources 0] - 0.115}] -0.8 [expr {$xs + 0.16}] -0.5
        connect $source $xs -0.65
        set xt [expr {$xr + 1.05}]
    }

    # body tie
    set supply [expr {$kind eq "n" ? "vss" : "vdd"}]
    set tap [expr {$kind eq "n" ? "psd" : "nsd"}]
    set tapc [expr {$kind eq "n" ? "psc" : "nsc"}]
    if {$dummies} {
        # guard ring of n-tap around the matched units
        set gl [expr {$xl - 1.0}]
        set gr [expr {$xr + 0.8}]
        set gb -1.6
        set gt [expr {$wf + $bar + 1.2}]
        foreach {x1 y1 x2 y2} [list $gl $gb $gr [expr {$gb + 0.41}] $gl [expr {$gt - 0.41}] $gr $gt \
                                    $gl $gb [expr {$gl + 0.41}] $gt [expr {$gr - 0.41}] $gb $gr $gt] {
            rect $tap $x1 $y1 $x2 $y2
        }
        rect $tapc [expr {$gl + 0.12}] [expr {$gb + 0.12}] [expr {$gr - 0.12}] [expr {$gb + 0.29}]
        rect $tapc [expr {$gl + 0.12}] [expr {$gt - 0.29}] [expr {$gr - 0.12}] [expr {$gt - 0.12}]
        rect $tapc [expr {$gl + 0.12}] [expr {$gb + 0.12}] [expr {$gl + 0.29}] [expr {$gt - 0.12}]
        rect $tapc [expr {$gr - 0.29}] [expr {$gb + 0.12}] [expr {$gr - 0.12}] [expr {$gt - 0.12}]
        foreach {x1 y1 x2 y2} [list $gl $gb $gr [expr {$gb + 0.41}] $gl [expr {$gt - 0.41}] $gr $gt \
                                    $gl $gb [expr {$gl + 0.41}] $gt [expr {$gr - 0.41}] $gb $gr $gt] {
            rect li [expr {$x1 + 0.04}] [expr {$y1 + 0.04}] [expr {$x2 - 0.04}] [expr {$y2 - 0.04}]
        }
        rect viali [expr {$gl + 0.12}] [expr {$gb + 0.12}] [expr {$gr - 0.12}] [expr {$gb + 0.29}]
        rect m1 [expr {$gl + 0.09}] [expr {$gb - 0.1}] [expr {$gr - 0.09}] [expr {$gb + 0.35}]
        rect nwell [expr {$gl - 0.3}] [expr {$gb - 0.3}] [expr {$gr + 0.3}] [expr {$gt + 0.3}]
        set X [expr {$gr + 0.5}]
        return [list $xl $xr]
    }
    rect $tap $xt 0 [expr {$xt + 0.41}] $wf
    rect $tapc [expr {$xt + 0.12}] 0.12 [expr {$xt + 0.29}] [expr {$wf - 0.12}]
    rect li [expr {$xt + 0.12}] 0.04 [expr {$xt + 0.29}] [expr {$wf - 0.04}]
    rect viali [expr {$xt + 0.12}] 0.12 [expr {$xt + 0.29}] [expr {$wf - 0.12}]
    rect m1 [expr {$xt + 0.09}] 0.06 [expr {$xt + 0.32}] [expr {$wf - 0.06}]
    drop [expr {$xt + 0.205}] 0.06 $supply
    set X [expr {$xt + 0.41 + 0.5}]
    if {$kind eq "p"} { rect nwell [expr {$X0 - 0.25}] -0.3 [expr {$X + 0.25}] [expr {$wf + 0.3}] }
    return [list $xl $xr]
}

# Kit standard cells in one row on the device row's baseline. A pin is taken from the cell's first label of
# its name, on local interconnect, and rises on metal2 from there.
proc pins {cell} {
    global stdcells
    set found {}
    set file [open $stdcells/$cell.mag]
    foreach line [split [read $file] \n] {
        if {[lindex $line 0] eq "flabel" && [lindex $line 1] eq "locali"} {
            set name [lindex $line end]
            if {![dict exists $found $name]} {
                set x [expr {([lindex $line 3] + [lindex $line 5]) / 400.0}]
                set y [expr {([lindex $line 4] + [lindex $line 6]) / 400.0}]
                dict set found $name [list $x $y]
            }
        }
    }
    close $file
    return $found
}
proc width {cell} {
    global stdcells
    set file [open $stdcells/$cell.mag]
    regexp {FIXED_BBOX 0 0 (\d+)} [read $file] -> units
    close $file
    return [expr {$units / 200.0}]
}
set instances 0
proc std {cell args} {
    global X instances
    set name sky130_fd_sc_hd__$cell
    box values [um $X] 0um [um $X] 0um
    getcell $name child 0 0 parent [um $X] 0um
    incr instances
    set found [pins $name]
    foreach {pin net} $args {
        # a pin given as NAME@X,Y is taken at that point of its local interconnect
        if {[regexp {^(\w+)@([0-9.]+),([0-9.]+)$} $pin -> pin px py]} {
        } else {
            lassign [dict get $found $pin] px py
        }
        set x [expr {$X + $px}]
        set y [expr {$py}]
        rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        via1 $x $y
        stub $net $x $y
    }
    set X [expr {$X + [width $name]}]
}
# two taps side by side, with the supply jumpers between them
proc taps {} {
    global X
    std tapvpwrvgnd_1
    std tapvpwrvgnd_1
    set x [expr {$X - 0.46}]
    rect m1 [expr {$x - 0.115}] -5.4 [expr {$x + 0.115}] 0
    via1 $x -5.2
    via1 $x 2.72
    rect m2 [expr {$x - 0.1}] -2.8 [expr {$x + 0.1}] 2.72
    via2 $x -2.6
}

# Bits of the code bank. A unit and its mirror through the centre take the same bit, so every bit from 1 up
# has its centroid in the middle, and the ordered-dither value spreads each bit over the array. The mirror of
# the one bit-0 unit is left empty.
proc bayer {r c} {
    set v 0
    for {set k 0} {$k < 3} {incr k} {
        set rb [expr {($r >> $k) & 1}]
        set cb [expr {($c >> $k) & 1}]
        set v [expr {$v | ((($rb ^ $cb) | ($cb << 1)) << (2 * (2 - $k)))}]
    }
    return $v
}
array set unit {}
for {set r 0} {$r < 8} {incr r} {
    for {set c 0} {$c < 16} {incr c} {
        set v [expr {2 * [bayer $r [expr {$c % 8}]] + ($c >= 8)}]
        if {$v < 64} { set bit 7 } elseif {$v < 96} { set bit 6 } elseif {$v < 112} { set bit 5 } \
        elseif {$v < 120} { set bit 4 } elseif {$v < 124} { set bit 3 } elseif {$v < 126} { set bit 2 } \
        elseif {$v < 127} { set bit 1 } else { set bit 0 }
        set unit($r,$c) $bit
        set unit([expr {15 - $r}],[expr {15 - $c}]) [expr {$bit ? $bit : "none"}]
    }
}
set PX 3.8
set PY 3.2
proc colx {c} { global col0 PX; return [expr {$col0 + $c * $PX}] }

# Lanes of the plate lines under a column. The two big bits sit apart, with a bit that few columns hold
# between them, to keep their plates from coupling along the whole column.
set LANES {7 0 6 1 5 2 4 3}
proc lanex {c bit} {
    global LANES
    return [expr {[colx $c] - 0.1 + [lsearch $LANES $bit] * 0.42 + 0.14}]
}

# Where a plate driver's drain stub can rise into the plate tracks: clear of the bank's columns, in the gap
# between two columns, or on a line of its own bit. Gives the highest place in low to high, else the next.
proc plate_spot {bit low high} {
    global col0 PX unit
    set before [expr {$col0 - 0.4}]
    set after [expr {$col0 + 15 * $PX + 3.42}]
    if {$high <= $before} { return $high }
    if {$low >= $after} { return $low }
    if {$low <= $before} { return $before }
    set spots {}
    for {set c 0} {$c < 15} {incr c} { lappend spots [expr {$col0 + $c * $PX + 3.41}] }
    for {set c 0} {$c < 16} {incr c} {
        for {set r 0} {$r < 16} {incr r} {
            if {$unit($r,$c) eq $bit} {
                lappend spots [lanex $c $bit]
                break
            }
        }
    }
    set spots [lsort -real $spots]
    set best ""
    foreach x $spots { if {$x >= $low && $x <= $high} { set best $x } }
    if {$best ne ""} { return $best }
    foreach x $spots { if {$x > $high} { return $x } }
    return $after
}

# Device row, left to right: the 57 source units in their guard ring, the latch and clear-pulse cells, the
# start path, the ramp group, the plate drivers under the bank and the code inverters
set X 0.0
mos p 1 456 57 vbias source_drain vdd 1
foreach s $stubs { if {[lindex $s 0] eq "vbias"} { set vbias_x [lindex $s 1] } }

set X [expr {$X + 1.6}]
taps
std nor2_1 A stop B idle Y@0.69,0.57 run
std nor2_1 A run B armed_bar Y@0.69,0.57 armed
std nor2_1 A start_b B armed Y@0.69,0.57 armed_bar
std inv_1 A sensed_b Y stop
std inv_1 A stop Y trip_b
std inv_2 A trip_b Y trip
std nand2_1 A out B wipe_b Y@0.685,1.19 held
std nand2_2 A sensed_b B held Y out
std inv_1 A clear Y clear_b
std inv_1 A clear_b Y clear_d
std dlygate4sd1_1 A clear_d X@2.615,1.19 clear_mid
std dlygate4sd1_1 A clear_mid X@2.615,1.19 clear_late
std inv_1 A clear_late Y clear_late_b
std nand2_1 A clear_d B clear_late_b Y@0.685,1.19 wipe_b
taps
set X [expr {$X + 2.0}]
set last_kind ""

# start path, inverters and AOI
mos p 0.15 4 1 start start_b vdd
mos n 0.15 3 1 start start_b vss
mos p 0.15 8 1 start_b start_i vdd
mos n 0.15 2 1 start_b start_i vss
mos p 0.15 4 1 start_i aoi_mid vdd
mos p 0.15 4 1 armed aoi_mid vdd
mos p 0.15 4 1 run idle aoi_mid
mos n 0.15 12 2 start_i idle aoi_low
mos n 0.15 12 2 armed aoi_low vss
mos n 0.15 2 1 run idle vss
mos n 0.15 15 3 idle idle_b vss
mos p 0.15 30 4 idle idle_b vdd

# ramp group: reset and sense nfets, sense pfet and cascode, next to the bank's ramp spine
mos p 0.15 40 6 vss ramp source_drain
mos p 0.15 40 6 ramp sensed_b vdd
mos n 0.15 20 4 ramp sensed_b vss
mos n 0.15 20 4 idle ramp vss
set col0 [expr {$X + 4.5}]

# Plate drivers of each bit, NAND pair and inverter. The small bits go first, under the bank, because a long
# plate track would outweigh their few units.
set nand_up {0.42 0.42 0.67 1.33 2.67 5.33 10.67 21.33}
set plate_up {0.5 1 4 8 16 32 64 128}
set nand_down {0.42 0.42 1.06 2.14 4.26 8.54 17.06 34.14}
set plate_down {0.42 0.42 0.8 1.6 3.2 6.4 12.8 25.6}
proc fingers {w} { return [expr {max(1, int(ceil($w / 6.0)))}] }
for {set bit 0} {$bit < 8} {incr bit} {
    set w [lindex $nand_up $bit]
    mos p 0.15 $w [fingers $w] idle_b plate_b$bit vdd
    mos p 0.15 $w [fingers $w] code_i$bit plate_b$bit vdd
    set w [lindex $plate_up $bit]
    mos p 0.15 $w [fingers $w] plate_b$bit plate$bit vdd 0 $bit
    set w [lindex $nand_down $bit]
    mos n 0.15 $w [fingers $w] idle_b plate_b$bit stack$bit
    mos n 0.15 $w [fingers $w] code_i$bit stack$bit vss
    set w [lindex $plate_down $bit]
    mos n 0.15 $w [fingers $w] plate_b$bit plate$bit vss 0 $bit
}

# code inverters
set X [expr {$X + 1.6}]
taps
for {set bit 0} {$bit < 8} {incr bit} {
    std inv_1 A code$bit Y code_b$bit
    std inv_1 A code_b$bit Y code_i$bit
    if {$bit % 4 == 3} { taps }
}
set row_right [expr {$X + 1.0}]

# Capacitors above the channel: the vbias hold capacitor over the source units, the four fixed plates next to
# the ramp group, and the code bank of 16 by 16 units inside a ring of dummy units over the plate drivers
set FIXED 9.55
set fixed_right [expr {$col0 - 4.0}]
set fixed_left [expr {$fixed_right - 1.2 - 2 * $FIXED - 0.84 - 0.14}]
set spine [expr {$col0 - 0.4}]

# plate lines: one metal2 line a bit under every column that holds the bit, from its top unit down
set lines {}
for {set c 0} {$c < 16} {incr c} {
    for {set bit 0} {$bit < 8} {incr bit} {
        set top -1
        for {set r 0} {$r < 16} {incr r} { if {$unit($r,$c) eq $bit} { set top $r } }
        if {$top >= 0} {
            set x [lanex $c $bit]
            lappend lines [list $bit $x $top]
            stub plate$bit $x 0 down
        }
    }
}
stub vbias $vbias_x 0 down

# Channel: one metal3 track a net, shared along the channel where nets do not overlap, and the eight plate
# tracks on top next to the bank
set PITCH 0.7
set ybase 11.0
array set left {}
array set right {}
foreach s $stubs {
    lassign $s net x
    if {$net eq "ramp"} continue
    if {![info exists left($net)] || $x < $left($net)} { set left($net) $x }
    if {![info exists right($net)] || $x > $right($net)} { set right($net) $x }
}
# a net's track runs at least 1 um past its stubs, 0.3 um past a lone stub's 1 um
foreach net [array names left] {
    set from($net) [expr {min($left($net), $right($net) - 1.0) - 0.3}]
    set to($net) [expr {max($right($net), $left($net) + 1.0) + 0.3}]
}
set shared {}
foreach net [array names left] {
    if {![string match plate? $net]} { lappend shared [list $net $from($net)] }
}
set ends {}
array set track {}
foreach item [lsort -real -index 1 $shared] {
    set net [lindex $item 0]
    set placed 0
    for {set t 0} {$t < [llength $ends]} {incr t} {
        if {[lindex $ends $t] + 0.5 < $from($net)} {
            set track($net) $t
            lset ends $t $to($net)
            set placed 1
            break
        }
    }
    if {!$placed} {
        set track($net) [llength $ends]
        lappend ends $to($net)
    }
}
set shared_tracks [llength $ends]
# the plate tracks take every other track, which halves their coupling to each other
for {set bit 0} {$bit < 8} {incr bit} { set track(plate$bit) [expr {$shared_tracks + 2 * $bit}] }
proc tracky {net} { global track ybase PITCH; return [expr {$ybase + 0.5 + $track($net) * $PITCH}] }
set ytop [expr {$ybase + 0.5 + ($shared_tracks + 15) * $PITCH}]
set yramp [expr {$ytop + 0.6}]
set ybank [expr {$yramp + 3.0}]
puts "channel: $shared_tracks shared tracks, top at $ytop"

# stubs must not meet another net's stub
set spans {}
foreach s $stubs {
    lassign $s net x y way
    if {$net eq "ramp"} { set y2 $yramp } else { set y2 [tracky $net] }
    if {$way eq "down"} { set y $ybank }
    lappend spans [list $net $x [expr {min($y, $y2)}] [expr {max($y, $y2)}] $way]
}
set spans [lsort -real -index 1 $spans]
for {set i 0} {$i < [llength $spans]} {incr i} {
    lassign [lindex $spans $i] net x y1 y2 way
    for {set j [expr {$i + 1}]} {$j < [llength $spans]} {incr j} {
        lassign [lindex $spans $j] other xo o1 o2 oway
        if {$xo - $x >= 0.455} break
        # the plate lines under the bank are drawn at their own pitch of 0.42 um, and a stub's via pad is as
        # wide as a line
        if {$way eq "down" && $oway eq "down"} continue
        if {($way eq "down" || $oway eq "down") && $xo - $x >= 0.415} continue
        if {$other ne $net && $o1 < $y2 && $y1 < $o2} {
            error "stubs of $net and $other meet near x = $x"
        }
    }
}

# tracks and stubs
foreach net [array names left] {
    set y [tracky $net]
    rect m3 $from($net) [expr {$y - 0.2}] $to($net) [expr {$y + 0.2}]
}
set ramp_left 1e9
foreach s $stubs {
    lassign $s net x y way
    if {$way eq "down"} continue
    if {$net eq "ramp"} {
        rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $yramp
        via2 $x $yramp
        via3 $x $yramp
        set ramp_left [expr {min($ramp_left, $x)}]
        continue
    }
    set y2 [tracky $net]
    rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $y2
    via2 $x $y2
}

# ramp: one metal4 bus from the ramp group to the bank's spine, clear of the plate lines
rect m4 [expr {$ramp_left - 0.3}] [expr {$yramp - 0.3}] [expr {$spine + 0.15}] [expr {$yramp + 0.3}]

# fixed plates: one vss bottom plate, tops joined on metal4 and dropped to the ramp bus
set fy [expr {$ybank}]
rect m3 $fixed_left $fy [expr {$fixed_right + 0.2}] [expr {$fy + 0.28 + 2 * $FIXED + 0.84}]
for {set i 0} {$i < 2} {incr i} {
    for {set j 0} {$j < 2} {incr j} {
        set cx [expr {$fixed_left + 1.2 + $i * ($FIXED + 0.84)}]
        set cy [expr {$fy + 0.14 + $j * ($FIXED + 0.84)}]
        rect mimcap $cx $cy [expr {$cx + $FIXED}] [expr {$cy + $FIXED}]
        rect mimcc [expr {$cx + 0.08}] [expr {$cy + 0.08}] [expr {$cx + $FIXED - 0.08}] [expr {$cy + $FIXED - 0.08}]
        rect m4 $cx $cy [expr {$cx + $FIXED}] [expr {$cy + $FIXED}]
    }
}
rect m4 [expr {$fixed_left + 1.2}] [expr {$fy + 0.14 + $FIXED}] [expr {$fixed_right - 0.14}] [expr {$fy + 0.14 + $FIXED + 0.84}]
rect m4 [expr {$fixed_left + 1.2 + $FIXED}] [expr {$fy + 0.14}] [expr {$fixed_left + 1.2 + $FIXED + 0.84}] [expr {$fy + 0.14 + 2 * $FIXED + 0.84}]
rect m4 [expr {$fixed_left + 1.2 + $FIXED}] [expr {$yramp - 0.3}] [expr {$fixed_left + 1.2 + $FIXED + 0.84}] [expr {$fy + 0.14}]
for {set y [expr {$fy + 1.0}]} {$y < $fy + 2 * $FIXED} {set y [expr {$y + 2.0}]} { via3 [expr {$fixed_left + 0.5}] $y }

# code bank: a unit has its bottom plate on metal3 over the plate lines, the capacitor above the line vias,
# and its top plate on metal4, tied along the row to the ramp. Dummies tie top to bottom and join the vss ring.
# A unit's plate is wide only along its row of line vias, so the ramp's row strip crosses no plate but its own.
# Dummies keep whole plates, which join into the vss ring.
proc plate {x y {full 0}} {
    global PY
    rect m3 [expr {$x - 0.2}] $y [expr {$x + 3.2}] [expr {$y + ($full ? 2.0 : 0.55)}]
    rect m3 [expr {$x + 0.76}] $y [expr {$x + 2.24}] [expr {$y + 2.0}]
    rect mimcap [expr {$x + 0.9}] [expr {$y + 0.66}] [expr {$x + 2.1}] [expr {$y + 1.86}]
    rect mimcc [expr {$x + 0.98}] [expr {$y + 0.74}] [expr {$x + 2.02}] [expr {$y + 1.78}]
}
proc rowy {r} { global ybank PY; return [expr {$ybank + ($r + 1) * $PY}] }
for {set r -1} {$r <= 16} {incr r} {
    for {set c -1} {$c <= 16} {incr c} {
        set x [colx $c]
        set y [rowy $r]
        if {$r < 0 || $r > 15 || $c < 0 || $c > 15} {
            plate $x $y 1
            rect m4 [expr {$x + 0.9}] [expr {$y + 0.09}] [expr {$x + 2.1}] [expr {$y + 1.86}]
            via3 [expr {$x + 1.5}] [expr {$y + 0.3}]
            if {$c < 16 && ($r < 0 || $r > 15)} { rect m3 [expr {$x + 3.2}] $y [expr {$x + 3.6}] [expr {$y + 2.0}] }
            if {$r < 16 && ($c < 0 || $c > 15)} { rect m3 [expr {$x - 0.2}] [expr {$y + 2.0}] [expr {$x + 3.2}] [expr {$y + $PY}] }
            continue
        }
        if {$unit($r,$c) eq "none"} continue
        plate $x $y
        rect m4 [expr {$x + 0.9}] [expr {$y + 0.66}] [expr {$x + 2.1}] [expr {$y + 1.86}]
        set bit $unit($r,$c)
        via2 [lanex $c $bit] [expr {$y + 0.3}]
    }
    if {$r >= 0 && $r <= 15} {
        set y [rowy $r]
        rect m4 [expr {$spine - 0.15}] [expr {$y + 1.11}] [expr {[colx 15] + 2.1}] [expr {$y + 1.41}]
    }
}
rect m3 [expr {$fixed_right + 0.1}] [rowy -1] [expr {[colx -1] - 0.1}] [expr {[rowy -1] + 2.0}]
rect m4 [expr {$spine - 0.15}] [expr {$yramp - 0.3}] [expr {$spine + 0.15}] [expr {[rowy 15] + 1.41}]
foreach line $lines {
    lassign $line bit x top
    set y2 [tracky plate$bit]
    rect m2 [expr {$x - 0.14}] $y2 [expr {$x + 0.14}] [expr {[rowy $top] + 0.49}]
    via2 $x $y2
}

# vbias hold capacitor: 15 plates of 10 um on one vdd bottom plate, tops on one metal4 sheet that drops to
# the source units' gate stub
set vx 0.0
set vy $ybank
rect m3 -3.4 $vy [expr {$vx + 32.52}] [expr {$vy + 0.28 + 50 + 4 * 0.84}]
for {set i 0} {$i < 3} {incr i} {
    for {set j 0} {$j < 5} {incr j} {
        set cx [expr {$vx + 0.14 + $i * 10.84}]
        set cy [expr {$vy + 0.14 + $j * 10.84}]
        rect mimcap $cx $cy [expr {$cx + 10}] [expr {$cy + 10}]
        rect mimcc [expr {$cx + 0.08}] [expr {$cy + 0.08}] [expr {$cx + 9.92}] [expr {$cy + 9.92}]
    }
}
rect m4 [expr {$vx + 0.14}] [expr {$vy + 0.14}] [expr {$vx + 32.38}] [expr {$vy + 0.14 + 50 + 4 * 0.84}]
rect m4 [expr {$vx + 30.0}] [expr {$vy - 2.0}] [expr {$vbias_x + 0.3}] [expr {$vy + 0.14}]
rect m3 [expr {$vbias_x - 0.3}] [expr {$vy - 2.0}] [expr {$vbias_x + 0.3}] [expr {$vy - 1.4}]
via3 $vbias_x [expr {$vy - 1.7}]
via2 $vbias_x [expr {$vy - 1.7}]
rect m2 [expr {$vbias_x - 0.1}] [tracky vbias] [expr {$vbias_x + 0.1}] [expr {$vy - 1.7}]

# supplies: straps under the row, joined by metal4 to the hold capacitor's vdd plate at the left and to
# the fixed plates' and dummies' vss plate
set xend [expr {$row_right + 0.5}]
rect m3 -3.4 $VDD_LOW $xend $VDD_HIGH
rect m2 -1.0 $VSS_LOW $xend $VSS_HIGH
rect m4 -3.3 -3.2 -2.3 [expr {$vy + 50}]
for {set y -2.9} {$y < -1.6} {set y [expr {$y + 0.6}]} { via3 -2.8 $y }
for {set y [expr {$vy + 1.0}]} {$y < $vy + 50} {set y [expr {$y + 2.0}]} { via3 -2.8 $y }
rect m4 [expr {$fixed_left + 0.2}] -5.6 [expr {$fixed_left + 0.8}] [expr {$fy + 2 * $FIXED}]
rect m3 [expr {$fixed_left + 0.2}] -5.6 [expr {$fixed_left + 0.8}] -4.8
via3 [expr {$fixed_left + 0.5}] -5.2
via2 [expr {$fixed_left + 0.5}] -5.2
if {$ramp_left - 0.3 < $fixed_left + 1.2} { error "the ramp bus meets the vss drop" }

# ports, labelled on their tracks and straps
set index 0
foreach net {start code0 code1 code2 code3 code4 code5 code6 code7 clear vbias out trip} {
    set x [expr {$left($net) + 0.0}]
    set y [tracky $net]
    box values [um [expr {$x - 0.15}]] [um [expr {$y - 0.15}]] [um [expr {$x + 0.15}]] [um [expr {$y + 0.15}]]
    label $net c m3
    port make [incr index]
}
box values [um 0] [um [expr {$VDD_LOW + 0.5}]] [um 1] [um [expr {$VDD_HIGH - 0.5}]]
label vdd c m3
port make [incr index]
box values [um 0] [um [expr {$VSS_LOW + 0.5}]] [um 1] [um [expr {$VSS_HIGH - 0.5}]]
label vss c m2
port make [incr index]

select top cell
puts "dtc: [box values]"
file mkdir build/layout
cd build/layout
save dtc
gds write dtc
cd ../..
quit -noprompt
