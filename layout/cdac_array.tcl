# ============================================================================
# cdac_array.tcl   the 32-unit MIM array, drawn in Magic
# ============================================================================

drc off
set out_dir build/layout
file mkdir $out_dir

# ---- unit map --------------------------------------------------------------
# Thermometer pairs (2k, 2k+1) sit point-symmetric about the centre, so a
# linear gradient cancels in every pair; the pairs go near and far from the
# centre in turn. Top row first.
set unit_map {
    { 6 22 26 10  9 25 21  5}
    {14 30 18  2  1 17 29 13}
    {12 28 16  0  3 19 31 15}
    { 4 20 24  8 11 27 23  7}
}
set columns 8
set rows    4

# ---- geometry (um, from a unit's generator origin) -------------------------
set pitch_x    7.0                          ;# contact metal3 1.34 um from the next capm
set pitch_y    5.6                          ;# the generator's 1.2 um metal3 gap
set capm_x     -0.73                        ;# capm centre
set top_plate  {-2.535 -1.805 1.075 1.805}  ;# metal4 over the whole capm
set top_via    {-0.53 -1.39 0.65 1.39}      ;# two via4 cuts, clear of the capm contact
set top_hole   {-3.335 -2.205 1.475 2.205}  ;# shield 0.4 um off the top plate, 0.8 um west, where no lead runs
set lead_hole  {2.03 -2.54 3.31 2.54}       ;# shield 0.4 um off the contact strip
set top_line   {-0.74 0.86}                 ;# metal5 TOP, one a column
set vrefn_line {2.46 4.06}                  ;# metal5 VREFN over the contact strips
set lead_via   {1.75 -0.2 2.15 0.2}         ;# via2, bottom plate down to its lead
set lead_x0    1.95                         ;# the lead of row r runs at lead_x0 - r * lead_step
set lead_step  0.6
set lead_w     0.3

# The trunk lies 2 um beyond the dummy ring, out of the 8 um halo in which
# Magic couples it to the top row's bottom plates.
set x_lo      [expr {-1.5 * $pitch_x}]
set x_hi      [expr {($columns + 0.5) * $pitch_x}]
set ring_lo   [expr {-1.5 * $pitch_y}]
set ring_hi   [expr {($rows + 0.5) * $pitch_y}]
set y_lo      [expr {$ring_lo - 2.8}]
set trunk_lo  [expr {$ring_hi + 2.0}]
set trunk_hi  [expr {$trunk_lo + 1.6}]
set north_lo  [expr {$trunk_hi + 1.6}]
set y_hi      [expr {$north_lo + 1.8}]

# ---- drawing helpers -------------------------------------------------------
# Coordinates are shifted so that the cell's lower-left corner is (0, 0).
proc um {v} { return [format %.3fum $v] }

proc area {x0 y0 x1 y1} {
    global x_lo y_lo
    box values [um [expr {$x0 - $x_lo}]] [um [expr {$y0 - $y_lo}]] \
               [um [expr {$x1 - $x_lo}]] [um [expr {$y1 - $y_lo}]]
}

proc rect {layer x0 y0 x1 y1} {
    area $x0 $y0 $x1 $y1
    if {$layer eq "hole"} { erase m4 } else { paint $layer }
}

proc at {layer cx cy shape} {
    lassign $shape x0 y0 x1 y1
    rect $layer [expr {$cx + $x0}] [expr {$cy + $y0}] [expr {$cx + $x1}] [expr {$cy + $y1}]
}

proc tile_x {column} { global pitch_x; return [expr {$column * $pitch_x}] }
proc tile_y {row}    { global pitch_y; return [expr {$row * $pitch_y}] }

proc core {c r} {
    global columns rows
    return [expr {$c >= 0 && $c < $columns && $r >= 0 && $r < $rows}]
}

# ---- one unit --------------------------------------------------------------
# The generator draws at the origin of the cell in edit, so the unit is its own
# cell and is placed 60 times. Its capm contact covers the left half of the
# plate (ccov +50) and metal4 covers the rest: Magic stacks no via4 on a capm
# contact, so TOP's via4 sits on the right half.
load cdac_unit -silent
box values 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw \
    [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 4 l 4 ccov +50}]
lassign $top_plate x0 y0 x1 y1
box values [um $x0] [um $y0] [um $x1] [um $y1]
paint m4
load cdac_array -silent

# ---- VREFN bottom shield, metal1 -------------------------------------------
# One unbroken sheet under the whole cell, so that the bottom plates, their
# leads and TOP face VREFN, not the substrate, which moves with VSS. Being
# whole, it is the same under every unit. Via stacks in the dummy ring join
# it to VREFN.
rect m1 $x_lo $y_lo $x_hi $y_hi

# ---- VREFN shield, metal4 --------------------------------------------------
# One sheet over the whole cell, opened around each unit's top plate and
# contact strip: TOP has VREFN beside it, and the leads have VREFN above them
# wherever no bottom plate covers them. The shield is on VREFN, the quiet
# reference ground, so that TOP's capacitance to it carries no VSS bounce.
#
# The cell has no substrate tap, so VREFN is not joined to the substrate:
# the extraction names it untied_substrate, which signoff ties to node 0.
rect m4 $x_lo $y_lo $x_hi $y_hi
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        at hole [tile_x $c] [tile_y $r] $top_hole
        at hole [tile_x $c] [tile_y $r] $lead_hole
    }
}

# ---- units and the dummy ring ----------------------------------------------
# A dummy's plates join the metal4 sheet, so both are on VREFN. The dummies
# that no lead runs under (all but the south row's inner eight) join the
# metal1 sheet too, through via1 and via2 where a unit's lead via would be.
set place [open $out_dir/cdac_array.place w]
puts $place "# cdac_array.place   written by layout/cdac_array.tcl"
puts $place "# kind  unit  column  row  x_um  y_um (capm centre)"
for {set r -1} {$r <= $rows} {incr r} {
    for {set c -1} {$c <= $columns} {incr c} {
        set x [tile_x $c]
        set y [tile_y $r]
        area $x $y $x $y
        getcell cdac_unit child 0 0
        set where [format "%3d %3d %8.3f %8.3f" $c $r [expr {$x + $capm_x}] $y]
        if {![core $c $r]} {
            puts $place "dummy     - $where"
            if {$c < 0 || $c >= $columns || $r == $rows} {
                at via1 $x $y $lead_via
                at via2 $x $y $lead_via
            }
            continue
        }
        set unit [lindex $unit_map [expr {$rows - 1 - $r}] $c]
        set unit_at($unit) [list $c $r]
        puts $place [format "unit  %3d %s" $unit $where]
    }
}
close $place

# ---- TOP, metal5 -----------------------------------------------------------
# A line down each column from the trunk to the bottom row, on the top plates
# and on the shield's row gaps.
lassign $top_line t0 t1
for {set c 0} {$c < $columns} {incr c} {
    set x [tile_x $c]
    rect m5 [expr {$x + $t0}] [expr {-$pitch_y / 2.0}] [expr {$x + $t1}] $trunk_hi
    for {set r 0} {$r < $rows} {incr r} {
        at via4 $x [tile_y $r] $top_via
    }
}
rect m5 [expr {[tile_x 0] + $t0}] $trunk_lo [expr {[tile_x [expr {$columns - 1}]] + $t1}] $trunk_hi

# ---- VREFN, metal5 ---------------------------------------------------------
# Lines between the TOP lines, blocks over the dummy columns and a line north
# of the trunk, joined to the sheet in the dummy rows.
lassign $vrefn_line v0 v1
proc vrefn_via {x y} { rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}] }
for {set c -1} {$c < $columns} {incr c} {
    set edge [expr {$c < 0 || $c == $columns - 1}]
    set x0 [expr {$c < 0 ? $x_lo : [tile_x $c] + $v0}]
    set x1 [expr {$c == $columns - 1 ? $x_hi : [tile_x $c] + $v1}]
    set y1 [expr {$edge ? $y_hi : $trunk_lo - 1.6}]
    rect m5 $x0 $ring_lo $x1 $y1
    foreach r [list -1 $rows] {
        vrefn_via [expr {[tile_x $c] + ($v0 + $v1) / 2.0}] [tile_y $r]
    }
}
rect m5 $x_lo $north_lo $x_hi $y_hi
for {set c -1} {$c <= $columns} {incr c} {
    vrefn_via [tile_x $c] [expr {($north_lo + $y_hi) / 2.0}]
}

# ---- bottom-plate leads, metal2, to the south edge -------------------------
# The lead of row r takes its own track, left of the leads of the rows below,
# so no lead crosses another; each runs under bottom plates and the shield.
set half [expr {$lead_w / 2.0}]
for {set unit 0} {$unit < 32} {incr unit} {
    lassign $unit_at($unit) c r
    set x [tile_x $c]
    set y [tile_y $r]
    set track [expr {$x + $lead_x0 - $r * $lead_step}]
    at via2 $x $y $lead_via
    rect m2 [expr {$track - $half}] [expr {$y - $half}] [expr {$x + [lindex $lead_via 2]}] [expr {$y + $half}]
    rect m2 [expr {$track - $half}] $y_lo [expr {$track + $half}] [expr {$y + $half}]
    set lead_end($unit) [list [expr {$track - $half}] $y_lo [expr {$track + $half}] [expr {$y_lo + 0.3}]]
}

# ---- ports, in the schematic's order ---------------------------------------
proc pin {name layer index x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make $index
}
for {set unit 0} {$unit < 32} {incr unit} {
    pin B$unit m2 [expr {$unit + 1}] {*}$lead_end($unit)
}
pin TOP m5 33 [expr {[tile_x 0] + $t0}] $trunk_lo [expr {[tile_x 0] + $t1}] $trunk_hi
pin VREFN m5 34 $x_lo $north_lo [expr {$x_lo + 1.8}] $y_hi

# ---- output ----------------------------------------------------------------
select top cell
gds write $out_dir/cdac_array.gds
quit -noprompt
