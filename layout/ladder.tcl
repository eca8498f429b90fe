# ------------------------------------------------------------------------------
# ladder.tcl  the buffered differential ladder, drawn in Magic
# ------------------------------------------------------------------------------
# Run from the project root: magic -dnull -noconsole -rcfile RC layout/ladder.tcl

source layout/ladder_sizes.tcl
set python $::env(PYTHON_EXE)
set kit $::env(PDK_ROOT)/ihp-sg13g2
file mkdir build/pcells

units microns
drc off
snap internal

# ---- kit cells ----------------------------------------------------------------

# The npn13G2 and ptap1 come from the kit's library GDS, rppd and cmim from the
# KLayout PCells, one process each; readonly keeps their layers as drawn.
exec $python layout/pcells.py rppd build/pcells/rcf.gds w=${rcf_w}u l=${rcf_l}u
exec $python layout/pcells.py cmim build/pcells/ccf.gds w=${ccf_w}u l=${ccf_l}u
gds readonly true
gds read $kit/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
gds read build/pcells/rcf.gds
gds read build/pcells/ccf.gds

load ladder
box 0 0 0 0

# one cell from Magic's own kit generators, its scratch instance removed
proc generated {kind params} {
    set before [cellname list children ladder]
    magic::gencell sg13g2::$kind scratch {*}$params
    foreach c [cellname list children ladder] {
        if {$c ni $before} {set made $c}
    }
    select cell scratch
    delete
    return $made
}
# rsil heads with dot contacts (bar 0): six a head at w = 2 um, 0.3 mA each.
# The sink's drains and sources get no generator vias: its Metal2 would short
# the drain strap to the sources.
set fine   [generated rsil [list w $fine_w l $fine_l bar 0 guard 0 vias 0]]
set coarse [generated rsil [list w $coarse_w l $coarse_l bar 0 guard 0 vias 0]]
set sink   [generated sg13_hv_nmos [list w [expr {double($sink_w) / $sink_ng}] l $sink_l \
               nf $sink_ng guard 0 conn_gates 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]]

proc rect {type x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $type
}

proc place {cell orient x y} {
    getcell $cell $orient child 0 0 parent $x $y
}

proc pin {name type x y} {
    box $x $y $x $y
    label $name c $type
}

# ---- floorplan ----------------------------------------------------------------

# Fine tap k sits at x = k*pitch. Follower pair j (A west, B east of the
# line x = 4j*pitch) lies on the centre line y = 0; side A is mirrored to
# y > 0 and side B to y < 0, so B_k lies under A_k.
set pitch    7.2
set col      6.3
set row      6.71
set n_rows   [expr {$n_inst / 2}]
set n_pairs  [expr {$n_fine / $step + 1}]
set y_coarse 30.0
set y_trunk  32.5
set y_gnd    38.5
set y_sink   51.7
set y_vbnh   57.5
set y_fine   64.5
set y_top    68.5
set fine_head   [expr {$fine_l / 2.0 + 0.095}]
set coarse_head [expr {$coarse_l / 2.0 + 0.095}]
set x_east   [expr {$n_fine * $pitch}]

# ---- fine arrays: 32 segments and a dummy at each end --------------------------

foreach s {1 -1} {
    set y [expr {$s * $y_fine}]
    for {set k -1} {$k <= $n_fine} {incr k} {
        place $fine 90 [expr {$k * $pitch + $pitch / 2}] $y
    }
    for {set k 0} {$k <= $n_fine} {incr k} {
        set x [expr {$k * $pitch}]
        rect metal1 [expr {$x - $pitch / 2 + $fine_head}] [expr {$y - 0.98}] [expr {$x + $pitch / 2 - $fine_head}] [expr {$y + 0.98}]
    }

    # dummies shorted to the end taps
    foreach {x_dummy x_tap} [list [expr {-$pitch / 2}] 0 [expr {$x_east + $pitch / 2}] $x_east] {
        set sign [expr {$x_dummy < $x_tap ? -1 : 1}]
        set x_outer [expr {$x_dummy + $sign * ($fine_head + 0.21)}]
        set x_via [expr {$x_tap + $sign * 1.65}]
        rect metal1 [expr {$x_dummy + $sign * $fine_head}] [expr {$y - 0.98}] [expr {$x_outer + $sign * 0.45}] [expr {$y + 0.98}]
        rect via1 $x_outer [expr {$y - 0.6}] [expr {$x_outer + $sign * 0.4}] [expr {$y + 0.6}]
        rect via1 $x_via [expr {$y - 0.6}] [expr {$x_via + $sign * 0.5}] [expr {$y + 0.6}]
        rect metal2 $x_outer [expr {$y - 0.6}] $x_via [expr {$y + 0.6}]
    }
}

# ---- coarse arrays ------------------------------------------------------------

foreach s {1 -1} {
    set y [expr {$s * $y_coarse}]
    set period [expr {$step * $pitch}]
    for {set j 0} {$j < $n_pairs - 1} {incr j} {
        place $coarse 90 [expr {($j + 0.5) * $period}] $y
    }
    for {set j 0} {$j < $n_pairs} {incr j} {
        set x [expr {$j * $period}]
        set west [expr {$j == 0 ? $x - 11.4 : $x - $period / 2 + $coarse_head}]
        set east [expr {$j == $n_pairs - 1 ? $x + 11.4 : $x + $period / 2 - $coarse_head}]
        rect metal1 $west [expr {$y - 0.98}] $east [expr {$y + 0.98}]
    }
}

# ---- followers: 16 npn13G2 a block, the A and B blocks of a pair side by side -

# u runs away from the pair's line, d = -1 for A (west, wired north) and +1
# for B (east, wired south). The npn13G2 cells keep their own orientation.
proc follower {x0 d} {
    global col row n_rows y_trunk y_coarse y_fine
    set s [expr {-$d}]
    set y_first [expr {-($n_rows - 1) / 2.0 * $row}]
    set y_last  [expr {-$y_first}]
    set ux {{u} {upvar x0 x0 d d; expr {$x0 + $d * $u}}}

    # devices and row strips
    for {set r 0} {$r < $n_rows} {incr r} {
        set y [expr {$y_first + $r * $row}]
        place npn13G2 0 [apply $ux [expr {$col / 2}]] $y
        place npn13G2 0 [apply $ux [expr {1.5 * $col}]] $y
        rect metal2 [apply $ux 0.3] [expr {$y - 0.785}] [apply $ux [expr {1.5 * $col + 0.925}]] [expr {$y + 0.77}]
        rect via2 [apply $ux 0.5] [expr {$y - 0.6}] [apply $ux 1.3] [expr {$y + 0.6}]
        rect metal1 [apply $ux [expr {$col / 2 - 0.925}]] [expr {$y + 1.01}] [apply $ux 14.0] [expr {$y + 1.25}]
        rect via1 [apply $ux 13.4] [expr {$y + 0.93}] [apply $ux 14.0] [expr {$y + 1.33}]
        rect metal1 [apply $ux [expr {$col / 2 - 0.975}]] [expr {$y - 1.26}] [apply $ux 11.2] [expr {$y - 1.02}]
        rect via1 [apply $ux 10.8] [expr {$y - 1.34}] [apply $ux 11.2] [expr {$y - 0.94}]
    }

    # Collector rail out at the block's edge to its trunk; the narrow base rail
    # lands on its coarse tap just outside the block, to keep the coarse taps light.
    if {$d < 0} {
        rect metal2 [apply $ux 13.4] [expr {$y_first + 0.93}] [apply $ux 14.0] [expr {$y_trunk + 5.0}]
        rect metal2 [apply $ux 10.8] [expr {$y_first - 1.34}] [apply $ux 11.2] [expr {$y_coarse + 0.6}]
    } else {
        rect metal2 [apply $ux 13.4] [expr {$y_last + 1.33}] [apply $ux 14.0] [expr {-$y_trunk - 5.0}]
        rect metal2 [apply $ux 10.8] [expr {$y_last - 0.94}] [apply $ux 11.2] [expr {-$y_coarse - 0.6}]
    }
    rect via1 [apply $ux 10.8] [expr {$s * ($y_coarse - 0.6)}] [apply $ux 11.2] [expr {$s * ($y_coarse + 0.6)}]

    # emitter spine to the fine tap, over its sink
    set y_end [expr {$d < 0 ? $y_first - 0.6 : $y_last + 0.6}]
    rect metal3 [apply $ux 0.5] $y_end [apply $ux 1.3] [expr {$s * ($y_fine + 0.6)}]
    rect via2 [apply $ux 0.5] [expr {$s * ($y_fine - 0.6)}] [apply $ux 1.3] [expr {$s * ($y_fine + 0.6)}]
    rect via1 [apply $ux 0.5] [expr {$s * ($y_fine - 0.6)}] [apply $ux 1.3] [expr {$s * ($y_fine + 0.6)}]
}

# Sink: sources drop straight onto the GND bus, the gate bar rises to VBNH and
# the drains are strapped on Metal2 under the spine, so the spine above the
# strap carries no DC current.
proc sink {x0 d} {
    global sink y_sink y_gnd y_vbnh sink_ng
    set s [expr {-$d}]
    set xc [expr {$x0 + $d * 3.0}]
    set yc [expr {$s * $y_sink}]
    place $sink [expr {$s > 0 ? 0 : 180}] $xc $yc
    set half [expr {$sink_ng * 0.44}]
    for {set i 0} {$i <= $sink_ng} {incr i} {
        set x [expr {$xc - $half + $i * 0.88}]
        if {$i % 2} {
            rect metal1 [expr {$x - 0.15}] [expr {$yc - $s * 4.0}] [expr {$x + 0.15}] [expr {$s * ($y_gnd + 8.0)}]
        } else {
            rect metal1 [expr {$x - 0.25}] [expr {$yc - $s * 3.4}] [expr {$x + 0.25}] [expr {$yc - $s * 2.0}]
            rect via1 [expr {$x - 0.25}] [expr {$yc - $s * 3.3}] [expr {$x + 0.25}] [expr {$yc - $s * 2.1}]
        }
    }
    rect metal2 [expr {$xc - $half - 0.15}] [expr {$yc - $s * 3.3}] [expr {$xc + $half + 0.15}] [expr {$yc - $s * 2.1}]
    rect via2 [expr {$x0 + $d * 0.5}] [expr {$yc - $s * 3.3}] [expr {$x0 + $d * 1.3}] [expr {$yc - $s * 2.1}]
    rect metal1 [expr {$xc - $half}] [expr {$yc + $s * 4.71}] [expr {$xc + $half}] [expr {$s * $y_vbnh}]
}

for {set j 0} {$j < $n_pairs} {incr j} {
    set x [expr {$j * $step * $pitch}]
    foreach d {-1 1} {
        follower $x $d
        sink $x $d
        place ptap1 0 [expr {$x + $d * 9.0}] [expr {-$d * ($y_gnd + 3.6)}]
    }
}

# ---- rails: VCF trunks, GND and VBNH buses --------------------------------------

set x_west -15.0
set x_join [expr {$x_east + 15.6}]
set x_rcf  [expr {$x_join + 8.0}]
set x_ccf  [expr {$x_rcf + $rcf_w + 12.0}]
set x_gnd  [expr {$x_ccf + $ccf_w + 8.0}]
foreach s {1 -1} {
    rect metal2 -14.0 [expr {$s * $y_trunk}] [expr {$x_join + 6.0}] [expr {$s * ($y_trunk + 5.0)}]
    rect metal1 $x_west [expr {$s * $y_gnd}] [expr {$x_gnd + 8.0}] [expr {$s * ($y_gnd + 8.0)}]
    rect metal1 [expr {$x_west - 5.0}] [expr {$s * $y_vbnh}] [expr {$x_east + 12.0}] [expr {$s * ($y_vbnh + 1.0)}]
    rect via1 [expr {$x_west - 5.0}] [expr {$s * $y_vbnh}] [expr {$x_west - 3.5}] [expr {$s * ($y_vbnh + 1.0)}]
    rect via2 [expr {$x_west - 5.0}] [expr {$s * $y_vbnh}] [expr {$x_west - 3.5}] [expr {$s * ($y_vbnh + 1.0)}]
}
rect metal3 [expr {$x_west - 5.0}] [expr {-$y_vbnh - 1.0}] [expr {$x_west - 3.5}] [expr {$y_vbnh + 1.0}]
rect metal2 $x_join [expr {-$y_trunk - 5.0}] [expr {$x_join + 6.0}] [expr {$y_trunk + 5.0}]
rect metal1 $x_gnd [expr {-$y_gnd - 8.0}] [expr {$x_gnd + 8.0}] [expr {$y_gnd + 8.0}]

# ---- follower collector supply: RCF and its MIM --------------------------------

place rcf 0 $x_rcf 0
set x1 [expr {$x_rcf + 0.1}]
set x2 [expr {$x_rcf + $rcf_w - 0.1}]
rect metal1 $x1 -1.3 $x2 -0.13
rect via1 [expr {$x1 + 0.2}] -1.15 [expr {$x2 - 0.2}] -0.55
rect metal2 $x_join -8.0 [expr {$x2 + 0.1}] -0.45
set y_vcc [expr {$rcf_l + 0.13}]
rect metal1 $x1 $y_vcc $x2 [expr {$y_vcc + 1.17}]
rect via1 [expr {$x1 + 0.2}] [expr {$y_vcc + 0.45}] [expr {$x2 - 0.2}] [expr {$y_vcc + 1.05}]
rect metal2 [expr {$x1 - 0.1}] [expr {$y_vcc + 0.35}] [expr {$x2 + 0.1}] [expr {$y_vcc + 7.8}]

# VCF climbs to TopMetal1 beside the MIM; its bottom plate drops to GND
place ccf 0 $x_ccf [expr {-$ccf_l / 2.0}]
set x3 [expr {$x2 + 0.1}]
rect metal2 [expr {$x3 - 8.0}] -8.0 [expr {$x3 + 4.0}] -2.0
foreach layer {via2 via3 via4} {
    rect $layer [expr {$x3 - 7.0}] -7.5 [expr {$x3 + 3.5}] -2.5
}
rect metal6 [expr {$x3 - 7.0}] -8.5 [expr {$x_ccf + 2.0}] -1.0
rect via5 [expr {$x3 - 6.5}] -7.0 [expr {$x3 + 2.5}] -2.5
rect metal5 [expr {$x_ccf + $ccf_w}] -5.0 [expr {$x_gnd + 7.0}] 5.0
foreach layer {via4 via3 via2 via1} {
    rect $layer [expr {$x_gnd + 1.0}] -4.0 [expr {$x_gnd + 7.0}] 4.0
}

# ---- ports --------------------------------------------------------------------

for {set k 0} {$k <= $n_fine} {incr k} {
    set x [expr {$k * $pitch}]
    rect via1 [expr {$x + 0.5}] [expr {$y_fine - 0.6}] [expr {$x + 1.3}] [expr {$y_fine + 0.6}]
    rect metal2 [expr {$x + 0.5}] [expr {$y_fine - 0.6}] [expr {$x + 1.3}] $y_top
    pin A$k metal2 [expr {$x + 0.9}] [expr {$y_top - 0.4}]
    foreach layer {via1 via2 via3} {
        rect $layer [expr {$x + 1.65}] [expr {-$y_fine - 0.6}] [expr {$x + 2.15}] [expr {-$y_fine + 0.6}]
    }
    rect metal4 [expr {$x + 1.65}] [expr {-$y_fine - 0.6}] [expr {$x + 2.15}] $y_top
    pin B$k metal4 [expr {$x + 1.9}] [expr {$y_top - 0.4}]
}
pin LA  metal1 -8.0 $y_coarse
pin CBA metal1 [expr {$x_east + 8.0}] $y_coarse
pin LB  metal1 -8.0 [expr {-$y_coarse}]
pin CBB metal1 [expr {$x_east + 8.0}] [expr {-$y_coarse}]
pin VBNH metal1 [expr {$x_west - 1.0}] [expr {$y_vbnh + 0.5}]
pin GND metal1 [expr {$x_gnd + 4.0}] [expr {$y_gnd + 4.0}]
pin VCC metal2 [expr {$x_rcf + $rcf_w / 2.0}] [expr {$y_vcc + 4.0}]

select top cell
gds write build/ladder.gds
quit -noprompt
