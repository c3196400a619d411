# =============================================================================
# unit_array.tcl   Magic drawing of the unit cell array
# =============================================================================
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
#     layout/unit_array.tcl, from the project's root with OUTPUT set to the GDS path

drc off
snap internal

set root    [file dirname [file dirname [file normalize [info script]]]]
set output  $::env(OUTPUT)
set python  [expr {[info exists ::env(PYTHON)] ? $::env(PYTHON) : "python3"}]

# -----------------------------------------------------------------------------
# Pitches and positions inside a site, um
# -----------------------------------------------------------------------------

set pitch_x     17.4
set pitch_y     15.6
set sites       18

set source_x    8.7             ;# source centre, the device turned so its gate runs along the row
set source_y    2.95
set switch_y    6.6             ;# switch centre
set sum_x       4.4             ;# sum switch and sum column
set dmp_x       13.0            ;# dump switch and dump column
set track_y0    8.5             ;# lowest switch-line track
set track_pitch 0.5
set track_width 0.24
set tracks      14              ;# seven segments in the busiest row

set array_w [expr {$sites * $pitch_x}]
set array_h [expr {$sites * $pitch_y}]

# side straps and spines, left for vss, vbn and sw, mirrored on the right for swb
set vss_strap   3.0             ;# width of each side's vss strap
set vbn_strap   {3.5 5.5}
set vss_taps    {2.0 15.4}      ;# via stacks from each site's rail to Metal5
set spine_first 7.0
set spine_pitch 0.6
set spine_width 0.3

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

proc um {value} { return [format "%.3fum" $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Via tile of 0.29 um around a point: one cut with its enclosures.
proc via {layer x y} {
    rect $layer [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}

proc pad {layer x y} {
    rect $layer [expr {$x - 0.2}] [expr {$y - 0.145}] [expr {$x + 0.2}] [expr {$y + 0.145}]
}

# Places a kit device from its generator with its bounding box centred on x, y.
proc device {name x y parameters} {
    box 0 0 0 0
    magic::gencell sg13g2::sg13_lv_nmos $name {*}$parameters
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move [um [expr {$x - ($x2 - $x1) / 2.0 - $x1}]] [um [expr {$y - ($y2 - $y1) / 2.0 - $y1}]]
    select clear
}

proc place {cell x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
}

proc port_label {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------

# Source: one finger, turned by 90 degrees, so the common diffusion runs along
# its top, the vss diffusion along its bottom and the gate contacts sit at
# both ends, where the row's vbn line passes straight through.
set source [sg13g2::sg13_lv_nmos_defaults]
dict set source w 16.26
dict set source l 3.26
dict set source nf 1
dict set source guard 0
dict set source topc 1
dict set source botc 1
dict set source viasrc 0
dict set source viadrn 0
dict set source viagate 0

# Switch: one finger, left diffusion on the common node, right one the drain.
set switch [sg13g2::sg13_lv_nmos_defaults]
dict set switch w 2.45
dict set switch l 0.26
dict set switch nf 1
dict set switch guard 0
dict set switch topc 1
dict set switch botc 0
dict set switch viasrc 100
dict set switch viadrn 0
dict set switch viagate 0

# -----------------------------------------------------------------------------
# Site parts common to active and dummy sites
# -----------------------------------------------------------------------------

proc site_rails {} {
    global pitch_x source_x source_y
    # substrate ties under the vss rail, every row, well inside 20 um of each N+ area
    rect psd 0.3 0.1 [expr {$pitch_x - 0.3}] 0.5
    rect psc 0.45 0.15 [expr {$pitch_x - 0.45}] 0.45
    rect metal1 0 0.1 $pitch_x 0.5

    # vss diffusion down to the rail
    rect metal1 [expr {$source_x - 7.9}] 0.5 [expr {$source_x + 7.9}] [expr {$source_y - 1.69}]

    # vbn line through both gate contacts, shared along the row
    rect metal1 0 [expr {$source_y - 0.15}] $pitch_x [expr {$source_y + 0.15}]

    # rail up to the row's vss line in Metal5
    global vss_taps
    foreach x $vss_taps {
        foreach layer {metal2 metal3 metal4} {
            rect $layer [expr {$x - 0.25}] 0.1 [expr {$x + 0.25}] 0.5
        }
        foreach layer {via1 via2 via3 via4} {
            via $layer $x 0.3
        }
    }
}

proc turned_source {name} {
    global source_x source_y source
    device $name $source_x $source_y $source
    select cell $name
    rotate 90
    lassign [box values] x1 y1 x2 y2
    move [um [expr {$source_x - ($x2 + $x1) / 2.0}]] [um [expr {$source_y - ($y2 + $y1) / 2.0}]]
    select clear
}

# -----------------------------------------------------------------------------
# Active site: source, switch pair, common node, drain stacks
# -----------------------------------------------------------------------------

load unit_site
site_rails
turned_source unit_source
device unit_switch_sum $sum_x $switch_y $switch
device unit_switch_dmp $dmp_x $switch_y $switch

foreach x [list $sum_x $dmp_x] {
    # common diffusion of the switch down to the source's
    rect metal1 [expr {$x - 0.45}] [expr {$source_y + 1.69}] [expr {$x - 0.19}] [expr {$switch_y - 1.2}]

    # drain up to the column line in Metal3
    rect metal2 [expr {$x + 0.12}] [expr {$switch_y - 0.4}] [expr {$x + 0.52}] [expr {$switch_y + 0.2}]
    rect via2 [expr {$x + 0.175}] [expr {$switch_y - 0.245}] [expr {$x + 0.465}] [expr {$switch_y + 0.045}]
}
save unit_site

# -----------------------------------------------------------------------------
# Dummy site: the source alone, both diffusions on vss, gate on vbn
# -----------------------------------------------------------------------------

load dummy_site
site_rails
turned_source dummy_source
foreach y [list [expr {$source_y - 1.82}] [expr {$source_y + 1.82}]] {
    rect metal1 [expr {$source_x - 0.2}] [expr {$y - 0.145}] [expr {$source_x + 0.2}] [expr {$y + 0.145}]
    via via1 $source_x $y
}
rect metal2 [expr {$source_x - 0.2}] [expr {$source_y - 1.97}] [expr {$source_x + 0.2}] [expr {$source_y + 1.97}]
save dummy_site

# -----------------------------------------------------------------------------
# Array
# -----------------------------------------------------------------------------

load unit_array

# Sites from tools/unit_array.py, which also types out the netlist
set segment_at [dict create]
foreach line [split [exec $python $root/tools/unit_array.py --placement] "\n"] {
    if {[llength $line] != 3} { continue }
    lassign $line row column label
    dict set segment_at $row,$column $label
}
if {[dict size $segment_at] != $sites * $sites} {
    error "placement has [dict size $segment_at] sites, expected [expr {$sites * $sites}]"
}

proc spine_x {side segment} {
    global spine_first spine_pitch spine_width array_w
    set offset [expr {$spine_first + $spine_pitch * $segment}]
    if {$side eq "left"} {
        return [list [expr {-$offset - $spine_width}] [expr {-$offset}]]
    }
    return [list [expr {$array_w + $offset}] [expr {$array_w + $offset + $spine_width}]]
}

for {set segment 0} {$segment < 19} {incr segment} {
    set spine_low($segment)  $array_h
    set spine_high($segment) 0
}

for {set row 0} {$row < $sites} {incr row} {
    set y0 [expr {$row * $pitch_y}]

    # sites
    set segments {}
    for {set column 0} {$column < $sites} {incr column} {
        set label [dict get $segment_at $row,$column]
        set x0 [expr {$column * $pitch_x}]
        if {$label eq "D"} {
            place dummy_site $x0 $y0
        } else {
            place unit_site $x0 $y0
            if {[lsearch $segments $label] < 0} { lappend segments $label }
        }
    }

    # vbn line out to the side straps
    set vbn_y [expr {$y0 + $source_y}]
    foreach side {left right} {
        if {$side eq "left"} {
            set vbn_x [expr {-([lindex $vbn_strap 0] + [lindex $vbn_strap 1]) / 2.0}]
            rect metal1 [expr {$vbn_x - 0.5}] [expr {$vbn_y - 0.15}] 0 [expr {$vbn_y + 0.15}]
        } else {
            set vbn_x [expr {$array_w + ([lindex $vbn_strap 0] + [lindex $vbn_strap 1]) / 2.0}]
            rect metal1 $array_w [expr {$vbn_y - 0.15}] [expr {$vbn_x + 0.5}] [expr {$vbn_y + 0.15}]
        }
        rect metal1 [expr {$vbn_x - 0.5}] [expr {$vbn_y - 0.15}] [expr {$vbn_x + 0.5}] [expr {$vbn_y + 0.15}]
        rect metal2 [expr {$vbn_x - 0.5}] [expr {$vbn_y - 0.15}] [expr {$vbn_x + 0.5}] [expr {$vbn_y + 0.15}]
        rect via1 [expr {$vbn_x - 0.45}] [expr {$vbn_y - 0.145}] [expr {$vbn_x - 0.05}] [expr {$vbn_y + 0.145}]
        rect via2 [expr {$vbn_x + 0.05}] [expr {$vbn_y - 0.145}] [expr {$vbn_x + 0.45}] [expr {$vbn_y + 0.145}]
    }

    # switch-line tracks, sw lines to the left spines and swb lines to the right
    if {[llength $segments] == 0} { continue }
    if {2 * [llength $segments] > $tracks} { error "row $row needs more than $tracks tracks" }
    set segments [lsort -integer $segments]
    foreach segment $segments {
        set index [lsearch $segments $segment]
        foreach side {left right} offset {0 1} {
            set yc [expr {$y0 + $track_y0 + $track_width / 2.0 + $track_pitch * (2 * $index + $offset)}]
            lassign [spine_x $side $segment] x1 x2
            set xc [expr {($x1 + $x2) / 2.0}]
            pad metal2 $xc $yc
            via via2 $xc $yc
            set spine_low($segment)  [expr {min($spine_low($segment), $yc - 0.5)}]
            set spine_high($segment) [expr {max($spine_high($segment), $yc + 0.5)}]

            # gate taps of this segment's sites
            set far $xc
            for {set column 0} {$column < $sites} {incr column} {
                if {[dict get $segment_at $row,$column] ne $segment} { continue }
                set x [expr {$column * $pitch_x + ($side eq "left" ? $sum_x : $dmp_x)}]
                rect metal1 [expr {$x - 0.13}] [expr {$y0 + $switch_y + 1.27}] [expr {$x + 0.13}] [expr {$yc + 0.145}]
                pad metal2 $x $yc
                via via1 $x $yc
                set far [expr {$side eq "left" ? max($far, $x) : min($far, $x)}]
            }

            # track from the spine to the farthest tap only, to keep the line load low
            set left  [expr {min($xc, $far) - 0.2}]
            set right [expr {max($xc, $far) + 0.2}]
            rect metal2 $left [expr {$yc - $track_width / 2.0}] $right [expr {$yc + $track_width / 2.0}]
        }
    }
}

# spines
for {set segment 0} {$segment < 19} {incr segment} {
    foreach side {left right} name [list sw$segment swb$segment] {
        lassign [spine_x $side $segment] x1 x2
        rect metal3 $x1 $spine_low($segment) $x2 $spine_high($segment)
        port_label $name metal3 $x1 $spine_low($segment) $x2 [expr {$spine_low($segment) + 0.5}]
    }
}

# vbn straps
foreach side {left right} {
    lassign $vbn_strap a b
    if {$side eq "left"} {
        rect metal3 [expr {-$b}] 0 [expr {-$a}] $array_h
    } else {
        rect metal3 [expr {$array_w + $a}] 0 [expr {$array_w + $b}] $array_h
    }
}
port_label vbn metal3 [expr {-[lindex $vbn_strap 1]}] 0 [expr {-[lindex $vbn_strap 0]}] 1

# vss in Metal5, a wide line over each row and a strap on each side where
# the supply joins. Lines of 14 um stay below the 30 um that needs slits.
for {set row 0} {$row < $sites} {incr row} {
    set y0 [expr {$row * $pitch_y}]
    rect metal5 0 $y0 $array_w [expr {$y0 + 14.0}]
}
rect metal5 [expr {-$vss_strap}] 0 0 $array_h
rect metal5 $array_w 0 [expr {$array_w + $vss_strap}] $array_h
port_label vss metal5 [expr {-$vss_strap}] 0 0 [expr {$array_h}]
box [um $array_w] 0 [um [expr {$array_w + $vss_strap}]] [um $array_h]
label vss c metal5

# sum and dump columns, joined above and below the array in Metal4
for {set column 1} {$column < $sites - 1} {incr column} {
    set x [expr {$column * $pitch_x + $sum_x + 0.32}]
    rect metal3 [expr {$x - 0.3}] [expr {$pitch_y + 5.5}] [expr {$x + 0.3}] [expr {$array_h + 2.5}]
    rect via3 [expr {$x - 0.2}] [expr {$array_h + 1.0}] [expr {$x + 0.2}] [expr {$array_h + 2.0}]
    set x [expr {$column * $pitch_x + $dmp_x + 0.32}]
    rect metal3 [expr {$x - 0.3}] -2.5 [expr {$x + 0.3}] [expr {($sites - 2) * $pitch_y + 7.5}]
    rect via3 [expr {$x - 0.2}] -2.0 [expr {$x + 0.2}] -1.0
}
rect metal4 0 [expr {$array_h + 0.5}] $array_w [expr {$array_h + 2.5}]
rect metal4 0 -2.5 $array_w -0.5
port_label sum metal4 0 [expr {$array_h + 0.5}] 2 [expr {$array_h + 2.5}]
port_label dmp metal4 0 -2.5 2 -0.5

save unit_array
gds write $output
quit -noprompt
