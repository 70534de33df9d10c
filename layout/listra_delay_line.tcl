# LISTRA delay line: seventeen elements and an end dummy on each side, drawn from the kit's device generators
# Run by make layout, from build/layout, where it writes listra_delay_line.gds

drc off
snap internal

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Signal wires near minimum width, to keep the phase nets light
proc hwire {layer x1 x2 y {half 0.1}} { rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}] }
proc vwire {layer x y1 y2} {
    set half [expr {$layer eq "m3" ? 0.2 : 0.085}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Column pitch and the rows, bottom to top (diffusion edges, um)
set pitch 8.0
set columns 19
set width [expr {$pitch * $columns}]
set ns_bottom 2.6
set nw_bottom 5.5
set pw_bottom 9.25
set ps_bottom 11.65

# The element is mirrored about its centre: outp side on the left, outn side on the
# right, so the two outputs never run side by side
set x_sw1 2.2
set x_k1 3.5
set x_k2 5.0
set x_sw2 6.3
set x_phase_p 1.5
set x_phase_n 0.2
set x_outp 2.76
set x_outn 5.74
set x_strap 7.95

# Horizontal tracks and rails. The four middle tracks lie over the tap rings, and their
# order keeps the p and n of one phase from running next to each other.
set y_bottom_track 5.05
set y_top_track 11.15
set y_outp 7.05
set y_inp 7.6
set y_outn 8.15
set y_inn 8.7
set y_vss 3.6
set y_vdda [expr {$ps_bottom + 2.0}]
set y_vctrl [expr {$ns_bottom - 0.4}]
set y_vbp [expr {$ps_bottom + 4.43}]
set y_vss_ring 1.17
set y_vdda_ring [expr {$ps_bottom + 5.2}]
set ptap_top 7.51
set ntap_bottom 8.15

# Devices, generated once: key, kind, w, l, fingers, gate contacts above and below, and the
# generator's origin above the diffusion's lower edge. The generator's w is one finger's width,
# so the starving devices (8 and 4 um in the schematic) are two fingers of 4 and 2 um.
set devices {
    ps pfet 4    0.5  2 1 0 2.18
    pw pfet 1.5  0.15 1 0 1 0.57
    pk pfet 0.42 0.5  1 0 1 0.03
    nw nfet 1    0.15 1 1 0 0.655
    nk nfet 0.42 0.5  1 1 0 0.365
    ns nfet 2    0.5  2 0 1 0.845
}

cellname rename (UNNAMED) listra_device_set
foreach {key kind w l nf top bottom offset} $devices {
    set before [cellname list children listra_device_set]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${kind}_01v8 g_$key w $w l $l nf $nf guard 0 topc $top botc $bottom
    foreach child [cellname list children listra_device_set] {
        if {[lsearch $before $child] < 0} { set device($key) $child }
    }
    set origin($key) $offset
}

proc place {key x diffusion_bottom} {
    global device origin
    set y [expr {$diffusion_bottom + $origin($key)}]
    box [um $x] [um $y] [um $x] [um $y]
    getcell $device($key) child 0 0 parent [um $x] [um $y]
}

# Terminal x of each half: stack node, switch drain, keeper drain, keeper source
set half_outp [list [expr {$x_sw1 - 0.22}] [expr {$x_sw1 + 0.22}] [expr {$x_k1 - 0.395}] [expr {$x_k1 + 0.395}]]
set half_outn [list [expr {$x_sw2 + 0.22}] [expr {$x_sw2 - 0.22}] [expr {$x_k2 + 0.395}] [expr {$x_k2 - 0.395}]]

# Twelve devices of an element, the same in the element and in the dummy
proc place_devices {} {
    global x_sw1 x_sw2 x_k1 x_k2 ns_bottom nw_bottom pw_bottom ps_bottom
    foreach {x stack} [list $x_sw1 [expr {$x_sw1 - 0.22}] $x_sw2 [expr {$x_sw2 + 0.22}]] {
        place ps $stack $ps_bottom
        place pw $x $pw_bottom
        place nw $x $nw_bottom
        place ns $stack $ns_bottom
    }
    foreach x [list $x_k1 $x_k2] {
        place pk $x $pw_bottom
        place nk $x $nw_bottom
    }
}

# Wiring common to the element and the dummy: starving devices on the rails, stacks joined,
# keeper sources on the rails
proc common_wiring {} {
    global half_outp half_outn ns_bottom nw_bottom pw_bottom ps_bottom y_vss y_vdda x_strap y_vss_ring y_vdda_ring
    foreach half [list $half_outp $half_outn] {
        lassign $half stack switch_drain keeper_drain keeper_source
        foreach source [list [expr {$stack - 0.79}] [expr {$stack + 0.79}]] {
            via1 $source $y_vdda
            via1 $source $y_vss
        }
        vwire m1 $stack [expr {$pw_bottom + 1.3}] [expr {$ps_bottom + 0.2}]
        vwire m1 $stack [expr {$ns_bottom + 1.8}] [expr {$nw_bottom + 0.2}]
        vwire m1 $keeper_source [expr {$pw_bottom + 0.2}] [expr {$y_vdda + 0.16}]
        via1 $keeper_source $y_vdda
        vwire m1 $keeper_source [expr {$y_vss - 0.16}] [expr {$nw_bottom + 0.2}]
        via1 $keeper_source $y_vss
    }
    vwire m2 $x_strap $y_vdda $y_vdda_ring
    via1 $x_strap $y_vdda_ring
    vwire m2 $x_strap $y_vss_ring $y_vss
    via1 $x_strap $y_vss_ring
}

# drains of a half onto the output tracks above and below
proc join_drains {half} {
    global pw_bottom nw_bottom y_top_track y_bottom_track
    lassign $half stack switch_drain keeper_drain keeper_source
    foreach x [list $switch_drain $keeper_drain] {
        vwire m1 $x [expr {$pw_bottom + 0.2}] [expr {$y_top_track + 0.16}]
        via1 $x $y_top_track
        vwire m1 $x [expr {$y_bottom_track - 0.16}] [expr {$nw_bottom + 0.2}]
        via1 $x $y_bottom_track
    }
}

# an element's output wiring: tracks above and below each half, metal3 between them,
# and the middle tracks on to the next column
proc output_wires {} {
    global half_outp half_outn x_outp x_outn y_outp y_outn y_top_track y_bottom_track x_k1 pitch x_phase_p x_phase_n
    foreach {half x y} [list $half_outp $x_outp $y_outp $half_outn $x_outn $y_outn] {
        lassign $half stack switch_drain keeper_drain
        hwire m2 $switch_drain $keeper_drain $y_top_track
        hwire m2 $switch_drain $keeper_drain $y_bottom_track
        vwire m3 $x [expr {$y_bottom_track - 0.2}] [expr {$y_top_track + 0.2}]
        via2 $x $y_bottom_track
        via2 $x $y
        via2 $x $y_top_track
    }
    hwire m2 $x_outp [expr {$pitch + $x_phase_p}] $y_outp
    hwire m2 $x_k1 [expr {$pitch + $x_phase_n}] $y_outn
}

# Element: inp/inn from the left, outp/outn to the next column
cellname create listra_element
load listra_element
place_devices
common_wiring
join_drains $half_outp
join_drains $half_outn
output_wires

# gates: each switch and keeper pair joined across the middle
foreach {x pad_bottom pad_top y} [list \
        $x_sw1 [expr {$nw_bottom + 1.16}] [expr {$pw_bottom - 0.205}] $y_inn \
        $x_k1 [expr {$nw_bottom + 0.58}] [expr {$pw_bottom - 0.235}] $y_outn \
        $x_k2 [expr {$nw_bottom + 0.58}] [expr {$pw_bottom - 0.235}] $y_outp \
        $x_sw2 [expr {$nw_bottom + 1.16}] [expr {$pw_bottom - 0.205}] $y_inp] {
    vwire m1 $x $pad_bottom $pad_top
    via1 $x $y
}

# middle tracks: inputs from the phase wires, outputs on to the next column
hwire m2 $x_phase_p $x_sw2 $y_inp
hwire m2 $x_phase_n $x_sw1 $y_inn
# phase wires to the lower edge, equal in every column
vwire m3 $x_phase_p 0 [expr {$y_inp + 0.2}]
via2 $x_phase_p $y_outp
via2 $x_phase_p $y_inp
vwire m3 $x_phase_n 0 [expr {$y_inn + 0.2}]
via2 $x_phase_n $y_outn
via2 $x_phase_n $y_inn

# Dummy: every terminal on its own rail, starving gates on the rails too
cellname create listra_element_dummy
load listra_element_dummy
place_devices
common_wiring
foreach half [list $half_outp $half_outn] {
    lassign $half stack switch_drain keeper_drain keeper_source
    via1 $stack $y_vdda
    via1 $stack $y_vss
    foreach {x to} [list $switch_drain $stack $keeper_drain $keeper_source] {
        vwire m1 $x [expr {$pw_bottom + 0.2}] [expr {$y_top_track + 0.13}]
        hwire m1 $x $to $y_top_track 0.13
        vwire m1 $x [expr {$y_bottom_track - 0.13}] [expr {$nw_bottom + 0.2}]
        hwire m1 $x $to $y_bottom_track 0.13
    }
}
foreach {x pad} [list $x_sw1 1.16 $x_sw2 1.16 $x_k1 0.58 $x_k2 0.58] {
    vwire m1 $x [expr {$nw_bottom + $pad}] $ptap_top
    rect m1 [expr {$x - 0.13}] [expr {$ptap_top - 0.35}] [expr {$x + 0.13}] [expr {$ptap_top - 0.06}]
    rect mcon [expr {$x - 0.085}] [expr {$ptap_top - 0.29}] [expr {$x + 0.085}] [expr {$ptap_top - 0.12}]
}
foreach {x pad} [list $x_sw1 0.205 $x_sw2 0.205 $x_k1 0.235 $x_k2 0.235] {
    vwire m1 $x $ntap_bottom [expr {$pw_bottom - $pad}]
    rect m1 [expr {$x - 0.13}] [expr {$ntap_bottom + 0.06}] [expr {$x + 0.13}] [expr {$ntap_bottom + 0.35}]
    rect mcon [expr {$x - 0.085}] [expr {$ntap_bottom + 0.12}] [expr {$x + 0.085}] [expr {$ntap_bottom + 0.29}]
}
foreach stack [list [expr {$x_sw1 - 0.22}] [expr {$x_sw2 + 0.22}]] {
    rect m1 [expr {$stack - 0.625}] [expr {$ps_bottom + 4.205}] [expr {$stack + 0.625}] [expr {$y_vdda_ring - 0.1}]
    rect m1 [expr {$stack - 0.625}] [expr {$y_vss_ring + 0.1}] [expr {$stack + 0.625}] [expr {$ns_bottom - 0.16}]
}

# The line
cellname create listra_delay_line
load listra_delay_line
for {set column 0} {$column < $columns} {incr column} {
    set x [expr {$column * $pitch}]
    set cell [expr {$column == 0 || $column == $columns - 1 ? "listra_element_dummy" : "listra_element"}]
    box [um $x] 0um [um $x] 0um
    getcell $cell child 0 0 parent [um $x] 0um
}

# ph0 carries an element's output wiring in the left dummy column, joined to none of its
# devices, so the reference buffer drives the same wire as every element does
output_wires

# Rails along the whole row
set left -1.0
set right [expr {$width + 1.0}]
hwire m2 0 $width $y_vdda 0.25
hwire m2 0 $width $y_vss 0.25

# Bias lines on metal1 over the elements' starving gates, out to both ends on metal3
# past the dummies, whose gates sit on the rails
set bus_left [expr {$pitch - 0.53}]
set bus_right [expr {($columns - 1) * $pitch - 0.53}]
foreach y [list $y_vbp $y_vctrl] {
    rect m1 [expr {$bus_left - 0.15}] [expr {$y - 0.225}] [expr {$bus_right + 0.15}] [expr {$y + 0.225}]
    foreach x [list $bus_left $bus_right] {
        via1 $x $y
        via2 $x $y
    }
    rect m3 [expr {$left - 1.5}] [expr {$y - 0.25}] [expr {$bus_left + 0.2}] [expr {$y + 0.25}]
    rect m3 [expr {$bus_right - 0.2}] [expr {$y - 0.25}] [expr {$right + 1.5}] [expr {$y + 0.25}]
}

# Guard rings: n-tap around the PMOS rows, p-tap around the NMOS rows
proc ring {diff contact bottom top left right} {
    foreach {x1 y1 x2 y2} [list $left $bottom $right [expr {$bottom + 0.41}] \
                                $left [expr {$top - 0.41}] $right $top \
                                $left $bottom [expr {$left + 0.41}] $top \
                                [expr {$right - 0.41}] $bottom $right $top] {
        rect $diff $x1 $y1 $x2 $y2
        rect li $x1 $y1 $x2 $y2
    }
    set inner 0.12
    rect $contact [expr {$left + 0.5}] [expr {$bottom + $inner}] [expr {$right - 0.5}] [expr {$bottom + $inner + 0.17}]
    rect $contact [expr {$left + 0.5}] [expr {$top - $inner - 0.17}] [expr {$right - 0.5}] [expr {$top - $inner}]
    rect $contact [expr {$left + $inner}] [expr {$bottom + 0.5}] [expr {$left + $inner + 0.17}] [expr {$top - 0.5}]
    rect $contact [expr {$right - $inner - 0.17}] [expr {$bottom + 0.5}] [expr {$right - $inner}] [expr {$top - 0.5}]
}
ring psd psc [expr {$y_vss_ring - 0.205}] $ptap_top $left $right
ring nsd nsc $ntap_bottom [expr {$y_vdda_ring + 0.205}] $left $right
rect nwell [expr {$left - 0.4}] [expr {$ntap_bottom - 0.3}] [expr {$right + 0.4}] [expr {$y_vdda_ring + 0.6}]

# Rail metal on the outer ring sides
foreach y [list $y_vss_ring $y_vdda_ring] {
    rect m1 [expr {$left + 0.3}] [expr {$y - 0.2}] [expr {$right - 0.3}] [expr {$y + 0.2}]
    rect mcon [expr {$left + 0.5}] [expr {$y - 0.085}] [expr {$right - 0.5}] [expr {$y + 0.085}]
}

# Ports
proc pin {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}
for {set k 0} {$k <= 16} {incr k} {
    set x [expr {($k + 1) * $pitch}]
    pin ph${k}p m3 [expr {$x + $x_phase_p - 0.2}] 0 [expr {$x + $x_phase_p + 0.2}] 0.4
    pin ph${k}n m3 [expr {$x + $x_phase_n - 0.2}] 0 [expr {$x + $x_phase_n + 0.2}] 0.4
}
foreach x [list [expr {$left - 1.5}] [expr {$right + 1.0}]] {
    pin vbp m3 $x [expr {$y_vbp - 0.25}] [expr {$x + 0.5}] [expr {$y_vbp + 0.25}]
    pin vctrl m3 $x [expr {$y_vctrl - 0.25}] [expr {$x + 0.5}] [expr {$y_vctrl + 0.25}]
}
pin vdda m1 0 [expr {$y_vdda_ring - 0.2}] 1 [expr {$y_vdda_ring + 0.2}]
pin vss m1 0 [expr {$y_vss_ring - 0.2}] 1 [expr {$y_vss_ring + 0.2}]

# Written where magic runs
gds write listra_delay_line
quit -noprompt
