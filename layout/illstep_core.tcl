# ----------------------------------------------------------------------------
# illstep_core.tcl    steering core layout for Magic
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

set q1_count      8        ;# 0.875 mA each at 7 mA
set pair_rows     8        ;# instances in each column
# Columns left to right, A = Q2 and B = Q3: 6 x 8 = 48 Q2 and 12 x 8 = 96 Q3.
# The pattern is mirror-symmetric, so both arrays share one centroid, and
# the columns that face each other across a collector rail (1-2, 3-4, ...)
# belong to one array, because those rails merge.
set pair_pattern  {A B B B B A A B B B B A A B B B B A}
set r2_size       {2.0 1.4}   ;# R2, rppd 216 Ohm, width and length
set r3_size       {2.0 7.45}  ;# R3, rppd 1.00 kOhm
set c2_side       36.0     ;# 1.95 pF at Q2's bases
set cx_side       11.0     ;# 0.18 pF at Q3's bases
set trace_length  12.0     ;# emitter trace, bus centre to star pad
set trace_width   3.0
set trace_layer   m6       ;# TopMetal1

set out_dir       build/layout

# ----------------------------------------------------------------------------
# Grid of the kit's npn13G2 cell
# ----------------------------------------------------------------------------

# Pitch at which the pSD rings of neighbours just touch.
set pitch_x       6.7
set pitch_y       7.11
set npn_bottom   -3.33
set npn_top       3.78

# Rails relative to the emitter centre, base and collector on one side of
# it. The emitter rail is on Metal3 and the collector rail on Metal2 beside
# it. The pair's base rails are on Metal4, because any capacitance from b3
# to C3 or GND adds to CX, and Q1's stay on Metal2. A collector rail runs
# out to the cell edge and merges with its mirrored neighbour's, which is
# the same net.
set emitter_rail  {-0.925 0.925}
set base_rail     {1.15 1.65}
set coll_rail     {2.6 3.35}
set gap           0.6

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc tag {text layer x y} {
    box [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um \
        [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
    label $text c $layer
}

proc place {cell name x y} {
    load illstep_core
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
    identify $name
}

# Via stack between two metals, numbered 1 (Metal1) to 6 (TopMetal1).
# TopVia1 is kept 0.45 um inside the box for its TopMetal1 enclosure.
proc stack {from to x1 y1 x2 y2} {
    for {set level $from} {$level < $to} {incr level} {
        set inset [expr {$level == 5 ? 0.45 : 0.0}]
        rect m$level $x1 $y1 $x2 $y2
        rect m[expr {$level + 1}] $x1 $y1 $x2 $y2
        rect via$level [expr {$x1 + $inset}] [expr {$y1 + $inset}] \
            [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
}

# Rails of one npn13G2 column at x, on the side given by +1 or -1, the
# links from its B and C bars, and vias down onto its emitter pads. The
# emitter rail joins a Metal3 bus directly, or a Metal4 bus through Via3.
proc column_rails {x side rows y0 base_to coll_to emitter_to emitter_bus base_layer} {
    global base_rail emitter_rail coll_rail pitch_y
    set base_level [string index $base_layer 1]
    set top [expr {$y0 + ($rows - 1) * $pitch_y}]
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$y0 + $row * $pitch_y}]
        rect m1 [expr {$x + $side * 0.975}] [expr {$y - 1.26}] [expr {$x + $side * 1.65}] [expr {$y - 1.02}]
        stack 1 $base_level [expr {$x + $side * 1.15}] [expr {$y - 1.39}] [expr {$x + $side * 1.65}] [expr {$y - 0.89}]
        rect m1 [expr {$x + $side * 0.925}] [expr {$y + 1.01}] [expr {$x + $side * 3.1}] [expr {$y + 1.25}]
        rect via1 [expr {$x + $side * 2.6}] [expr {$y + 0.88}] [expr {$x + $side * 3.1}] [expr {$y + 1.38}]
        rect via2 [expr {$x - 0.75}] [expr {$y - 0.65}] [expr {$x + 0.75}] [expr {$y + 0.65}]
    }
    foreach rail [list $base_rail $coll_rail] to [list $base_to $coll_to] layer [list $base_layer m2] \
            low [list [expr {$y0 - 1.39}] [expr {$y0 + 0.88}]] \
            high [list [expr {$top - 0.89}] [expr {$top + 1.38}]] {
        lassign $rail near far
        set x1 [expr {$x + $side * $near}]
        set x2 [expr {$x + $side * $far}]
        lassign $to y1 y2
        rect $layer $x1 [expr {min($y1, $low)}] $x2 [expr {max($y2, $high)}]
        rect [expr {$layer eq "m2" ? "via2" : "via3"}] $x1 $y1 $x2 $y2
    }
    lassign $emitter_rail x1 x2
    lassign $emitter_to y1 y2
    set x1 [expr {$x + $x1}]
    set x2 [expr {$x + $x2}]
    rect m3 $x1 [expr {min($y1, $y0 - 0.65)}] $x2 [expr {max($y2, $top + 0.65)}]
    if {$emitter_bus eq "m4"} {
        rect via3 $x1 $y1 $x2 $y2
    }
}

# A MIM capacitor drawn as the kit's cap_cmim generator draws it, which
# stops at 30 um, so C2 is painted here. Returns the Metal5 plate.
proc mim {side cx cy} {
    set half [expr {$side / 2.0}]
    rect mimcap [expr {$cx - $half}] [expr {$cy - $half}] [expr {$cx + $half}] [expr {$cy + $half}]
    set inner [expr {$half - 0.2}]
    rect mimcc [expr {$cx - $inner}] [expr {$cy - $inner}] [expr {$cx + $inner}] [expr {$cy + $inner}]
    set outer [expr {$half + 0.6}]
    rect m5 [expr {$cx - $outer}] [expr {$cy - $outer}] [expr {$cx + $outer}] [expr {$cy + $outer}]
    return [list [expr {$cx - $outer}] [expr {$cy - $outer}] [expr {$cx + $outer}] [expr {$cy + $outer}]]
}

# ----------------------------------------------------------------------------
# Kit cells
# ----------------------------------------------------------------------------

set columns [llength $pair_pattern]
if {$columns % 2 != 0 || [lreverse $pair_pattern] ne $pair_pattern} {
    error "pair_pattern must have an even number of columns and be mirror-symmetric"
}
for {set column 1} {$column < $columns - 1} {incr column 2} {
    if {[lindex $pair_pattern $column] ne [lindex $pair_pattern [expr {$column + 1}]]} {
        error "pair_pattern columns $column and [expr {$column + 1}] share a collector rail but not an array"
    }
}

file delete -force $out_dir/illstep_core.gds $out_dir/illstep_core_traces.txt

drc off
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
foreach name {R2 R3} size [list $r2_size $r3_size] {
    lassign $size width length
    set resistor($name) [magic::gencell_makecell sg13g2::rppd w $width l $length \
        bar 0 guard 0 doports 0]
    set r_length($name) $length
}
load illstep_core -silent

# ----------------------------------------------------------------------------
# Floorplan, from Q1 at the bottom to the capacitors at the top
# ----------------------------------------------------------------------------

set q1_y        0.0

set e1_bus      [list [expr {$q1_y + $npn_bottom - $gap - 3.0}] \
                      [expr {$q1_y + $npn_bottom - $gap}]]
set b1_bus      [list [expr {$q1_y + $npn_bottom - $gap - 3.0 - $gap - 1.5}] \
                      [expr {$q1_y + $npn_bottom - $gap - 3.0 - $gap}]]
set tail_bus    [list [expr {$q1_y + $npn_top + $gap}] \
                      [expr {$q1_y + $npn_top + $gap + 3.0}]]

# The star pads sit above the tail bus. The E3 bus lies one bus pitch below
# the E2 bus, so its trace, of the same length, ends that much lower.
set e3_end      [expr {[lindex $tail_bus 1] + 2.0}]
set e2_end      [expr {$e3_end + 3.0 + $gap}]
set e3_bus      [list [expr {$e3_end + $trace_length - 1.5}] \
                      [expr {$e3_end + $trace_length + 1.5}]]
set e2_bus      [list [expr {$e2_end + $trace_length - 1.5}] \
                      [expr {$e2_end + $trace_length + 1.5}]]

set pair_y      [expr {[lindex $e2_bus 1] + $gap - $npn_bottom}]
set pair_top    [expr {$pair_y + ($pair_rows - 1) * $pitch_y + $npn_top}]
set b2_bus      [list [expr {$pair_top + $gap}] [expr {$pair_top + $gap + 1.0}]]
set b3_bus      [list [expr {[lindex $b2_bus 1] + $gap}] [expr {[lindex $b2_bus 1] + $gap + 1.0}]]
set out_bus     [list [expr {[lindex $b3_bus 1] + $gap}] [expr {[lindex $b3_bus 1] + $gap + 3.0}]]
set c3_bus      [list [expr {[lindex $out_bus 1] + $gap}] [expr {[lindex $out_bus 1] + $gap + 3.0}]]

set pair_left   [expr {-$columns * $pitch_x / 2.0}]
set pair_right  [expr {$columns * $pitch_x / 2.0}]
set q1_left     [expr {-$q1_count * $pitch_x / 2.0}]
set q1_right    [expr {$q1_count * $pitch_x / 2.0}]

# ----------------------------------------------------------------------------
# Q1, one row, collectors up to the tail bus
# ----------------------------------------------------------------------------

for {set index 0} {$index < $q1_count} {incr index} {
    set x [expr {$q1_left + ($index + 0.5) * $pitch_x}]
    place npn13G2 Q1_$index $x $q1_y
    column_rails $x [expr {$index % 2 ? 1 : -1}] 1 $q1_y $b1_bus $tail_bus $e1_bus m3 m2
}
foreach bus [list $b1_bus $e1_bus $tail_bus] {
    rect m3 [expr {$q1_left + 0.6}] [lindex $bus 0] [expr {$q1_right - 0.6}] [lindex $bus 1]
}
tag B1 m3 [expr {$q1_left + 2.0}] [expr {[lindex $b1_bus 0] + 0.75}]
tag E1 m3 [expr {$q1_left + 2.0}] [expr {[lindex $e1_bus 0] + 1.5}]

# ----------------------------------------------------------------------------
# Q2 and Q3 in the columns of pair_pattern
# ----------------------------------------------------------------------------

set count(Q2) 0
set count(Q3) 0
for {set column 0} {$column < $columns} {incr column} {
    set x [expr {$pair_left + ($column + 0.5) * $pitch_x}]
    set array [expr {[lindex $pair_pattern $column] eq "A" ? "Q2" : "Q3"}]
    set side [expr {$column % 2 ? 1 : -1}]
    for {set row 0} {$row < $pair_rows} {incr row} {
        place npn13G2 ${array}_$count($array) $x [expr {$pair_y + $row * $pitch_y}]
        incr count($array)
    }
    lappend column_x($array) $x
    if {$array eq "Q2"} {
        column_rails $x $side $pair_rows $pair_y $b2_bus $out_bus $e2_bus m4 m4
    } else {
        column_rails $x $side $pair_rows $pair_y $b3_bus $c3_bus $e3_bus m4 m4
    }
}

# ----------------------------------------------------------------------------
# Emitter buses, traces and the star point
# ----------------------------------------------------------------------------

set trace_x(E2) [expr {-3.0 - $trace_width / 2.0}]
set trace_x(E3) [expr {3.0 + $trace_width / 2.0}]
set trace_end(E2) $e2_end
set trace_end(E3) $e3_end
set emitter_bus(E2) $e2_bus
set emitter_bus(E3) $e3_bus

foreach name {E2 E3} {
    lassign $emitter_bus($name) y1 y2
    rect m4 [expr {$pair_left + 0.6}] $y1 [expr {$pair_right - 0.6}] $y2
    set x1 [expr {$trace_x($name) - $trace_width / 2.0}]
    set x2 [expr {$trace_x($name) + $trace_width / 2.0}]
    stack 4 6 $x1 $y1 $x2 $y2
    rect $trace_layer $x1 $trace_end($name) $x2 $y2
    tag $name $trace_layer $trace_x($name) [expr {$trace_end($name) + 0.5}]
}

# TAIL comes up from Q1 between the two trace ends
rect m3 -1.0 [lindex $tail_bus 1] 1.0 $e2_end
stack 3 6 -1.0 $e3_end 1.0 $e2_end
tag TAIL m6 0.0 [expr {($e3_end + $e2_end) / 2.0}]

# ----------------------------------------------------------------------------
# Base, collector and output buses
# ----------------------------------------------------------------------------

set r3_x        [expr {$pair_left - 2.5}]
set r2_x        [expr {$r3_x - 4.0}]
set c2_tab      [list [expr {$r2_x - 4.5}] [expr {$r2_x - 2.0}]]

# The base buses are kept narrow, because b3's capacitance adds to CX. Each
# widens into a pad for its capacitor's TopVia1 stack past the other's end.
set cx_tab      [list [expr {$pair_right + 0.5}] [expr {$pair_right + 3.0}]]
set pad_height  2.5
rect m3 [lindex $c2_tab 0] [lindex $b2_bus 0] [expr {$pair_right - 0.6}] [lindex $b2_bus 1]
rect m3 [lindex $c2_tab 0] [lindex $b2_bus 0] [lindex $c2_tab 1] [expr {[lindex $b2_bus 0] + $pad_height}]
rect m3 [expr {$r3_x - 0.5}] [lindex $b3_bus 0] [lindex $cx_tab 1] [lindex $b3_bus 1]
rect m3 [lindex $cx_tab 0] [expr {[lindex $b3_bus 1] - $pad_height}] [lindex $cx_tab 1] [lindex $b3_bus 1]
rect m3 [expr {$pair_left + 0.6}] [lindex $out_bus 0] [expr {$pair_right + 3.0}] [lindex $out_bus 1]
rect m3 [expr {$pair_left + 0.6}] [lindex $c3_bus 0] [expr {$pair_right + 3.0}] [lindex $c3_bus 1]
tag OUT m3 [expr {$pair_right + 2.0}] [expr {[lindex $out_bus 0] + 1.5}]
tag C3 m3 [expr {$pair_right + 2.0}] [expr {[lindex $c3_bus 0] + 1.5}]

# ----------------------------------------------------------------------------
# R2 and R3 side by side, VB2 and VB3 at their far ends
# ----------------------------------------------------------------------------

set r_half      [expr {max($r_length(R2), $r_length(R3)) / 2.0 + 0.61}]
set r_y         [expr {[lindex $c3_bus 1] + $gap + $r_half}]
foreach {name x bus} [list R2 $r2_x $b2_bus R3 $r3_x $b3_bus] {
    place $resistor($name) $name $x $r_y
    set pad [expr {$r_length($name) / 2.0 + 0.1}]
    rect m2 [expr {$x - 0.5}] [lindex $bus 0] [expr {$x + 0.5}] [expr {$r_y - $pad}]
    rect via2 [expr {$x - 0.5}] [lindex $bus 0] [expr {$x + 0.5}] [lindex $bus 1]
    rect m2 [expr {$x - 0.5}] [expr {$r_y + $pad}] [expr {$x + 0.5}] [expr {$r_y + $r_half + 2.0}]
    tag VB[string index $name 1] m2 $x [expr {$r_y + $r_half + 1.5}]
}

# ----------------------------------------------------------------------------
# C2 and CX above the buses, top plates down to B2 and B3
# ----------------------------------------------------------------------------

set plate_y     [expr {$r_y + $r_half + 2.0 + $gap}]
set c2_x        [expr {[lindex $c2_tab 0] + $c2_side / 2.0 + 0.6}]
set c2_y        [expr {$plate_y + $c2_side / 2.0 + 0.6}]
set c2_plate    [mim $c2_side $c2_x $c2_y]
set cx_x        [expr {[lindex $cx_tab 1] - $cx_side / 2.0 - 0.6}]
set cx_y        [expr {$plate_y + $cx_side / 2.0 + 0.6}]
set cx_plate    [mim $cx_side $cx_x $cx_y]

lassign $c2_tab x1 x2
set y1 [lindex $b2_bus 0]
stack 3 6 $x1 $y1 $x2 [expr {$y1 + $pad_height}]
rect m6 $x1 $y1 $x2 [expr {$c2_y - $c2_side / 2.0 + 1.0}]

lassign $cx_tab x1 x2
set y2 [lindex $b3_bus 1]
stack 3 6 $x1 [expr {$y2 - $pad_height}] $x2 $y2
rect m6 $x1 [expr {$y2 - $pad_height}] $x2 [expr {$cx_y - $cx_side / 2.0 + 1.0}]

# ----------------------------------------------------------------------------
# Substrate ring, GND, and the bottom plates down to it
# ----------------------------------------------------------------------------

select top cell
lassign [box values] left bottom right top
set left   [expr {$left - 2.0}]
set bottom [expr {$bottom - 2.0}]
set right  [expr {$right + 2.0}]
set top    [expr {$top + 2.0}]
foreach {x1 y1 x2 y2} [list \
        $left $bottom $right [expr {$bottom + 1.0}] \
        $left [expr {$top - 1.0}] $right $top \
        $left $bottom [expr {$left + 1.0}] $top \
        [expr {$right - 1.0}] $bottom $right $top] {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.25}] [expr {$y1 + 0.25}] [expr {$x2 - 0.25}] [expr {$y2 - 0.25}]
}
tag GND m1 [expr {$left + 0.5}] [expr {($bottom + $top) / 2.0}]

foreach plate [list $c2_plate $cx_plate] {
    set x [expr {([lindex $plate 0] + [lindex $plate 2]) / 2.0}]
    rect m5 [expr {$x - 1.0}] [lindex $plate 3] [expr {$x + 1.0}] [expr {$top - 0.1}]
    stack 1 5 [expr {$x - 1.0}] [expr {$top - 1.0}] [expr {$x + 1.0}] $top
}

rect m3 [expr {$right - 6.0}] [expr {$top - 5.0}] [expr {$right - 3.0}] [expr {$top - 2.0}]
tag VCC m3 [expr {$right - 4.5}] [expr {$top - 3.5}]

# ----------------------------------------------------------------------------
# GDS, with EXTBlock over the resistors
# ----------------------------------------------------------------------------

file mkdir $out_dir
set gds $out_dir/illstep_core.gds
select top cell
gds write $gds

# Magic writes rppd without EXTBlock (111/0), and the DRC deck and Magic's
# own GDS reader both need it, so it is added with KLayout over each PolyRes
# body as the kit's own rppd cell draws it (0.2 um across, 0.61 um along).
if {![info exists env(PYTHON_EXE)]} {
    error "PYTHON_EXE (a Python with the klayout module) is not set"
}
exec $env(PYTHON_EXE) - $gds << {
import sys
import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
body, block = layout.layer(128, 0), layout.layer(111, 0)
for cell in layout.each_cell():
    for shape in cell.shapes(body).each():
        box = shape.dbbox()
        across, along = (0.2, 0.61) if box.height() > box.width() else (0.61, 0.2)
        cell.shapes(block).insert(box.enlarged(across, along))
layout.write(sys.argv[1])
}

# ----------------------------------------------------------------------------
# Emitter paths for the inductance script
# ----------------------------------------------------------------------------

# Each path is its trace, which carries the whole current, its bus, taken as
# two halves as long as the farther reach from the trace, and its column
# rails. Bus and rails collect the current along their length.
array set layer_name {m3 Metal3 m4 Metal4 m5 Metal5 m6 TopMetal1 m7 TopMetal2}
array set array_of {E2 Q2 E3 Q3}
set table [open $out_dir/illstep_core_traces.txt w]
puts $table "# emitter paths of illstep_core, from the star pad into each array"
puts $table [format "%-6s %-10s %10s %10s %9s %6s" name layer length_um width_um parallel feed]
foreach name {E2 E3} {
    lassign $emitter_bus($name) y1 y2
    set centre [expr {($y1 + $y2) / 2.0}]
    set reach 0.0
    foreach x $column_x($array_of($name)) {
        set reach [expr {max($reach, abs($x - $trace_x($name)))}]
    }
    set rail [expr {$pair_y + ($pair_rows - 1) * $pitch_y - $centre}]
    set rails [llength $column_x($array_of($name))]
    set rail_width [expr {[lindex $emitter_rail 1] - [lindex $emitter_rail 0]}]
    foreach {layer length width parallel feed} [list \
            $layer_name($trace_layer) [expr {$centre - $trace_end($name)}] $trace_width 1 end \
            Metal4 $reach [expr {$y2 - $y1}] 2 along \
            Metal3 $rail $rail_width $rails along] {
        puts $table [format "%-6s %-10s %10.3f %10.3f %9d %6s" $name $layer $length $width $parallel $feed]
    }
}
close $table
puts "illstep_core: $count(Q2) Q2, $count(Q3) Q3, $q1_count Q1, written to $gds"
quit -noprompt
