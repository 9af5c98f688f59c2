set top mrf_halfcol
set output build/layout/mrf_halfcol.gds
set device_count 0
array set device_origin {}
array set implant_hints {PSDM {} NSDM {}}

# FLOOR PLAN
# Port A is drawn at x < 0 and port B is its mirror image. The periphery spans y = bottom_y to
# periphery_height, and row 7 of the cells sits directly above it. The output well stays 1.27 um
# clear of the bottom edge, so the other half column may bring its own well up to that edge.
set cell_height 4.65
set periphery_height 14.95
set column_top [expr {$periphery_height + 8 * $cell_height}]
set edge 4.1
set bottom_y 2.05
set vvdd_low_line 4.2
set rel_line 3.5
set vdd_tap_y 4.9
set bl_top_end_y 5.75

# cell rows, from the cell's bottom rail
set foot_y 0.95
set nfa_y 1.27
set stack_y 1.84
set pad_y 2.39
set write_y 3.105
set write_pad_y 3.59
set write_n_y 4.075
set pull_up_y 3.59
array set track {rwl_b 0.3 rwl_a 0.95 wd_b 1.65 wd_a 2.35 wd_a_n 3.65 wd_b_n 4.3}

# column lines, at |x|
set bitline_x 2.51
set rwl_x 1.7
set wwl_n_x 1.0
set wwl_x 3.68
set wd_x 3.32

# GEOMETRY
proc u {value} {
    return [format "%.3fum" [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

proc wire {layer width x1 y1 x2 y2} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

proc mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
}

proc via1 {x y {direction v}} {
    set dx [expr {$direction eq "h" ? 0.16 : 0.13}]
    set dy [expr {$direction eq "h" ? 0.13 : 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect m2 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.16}] [expr {$x + 0.19}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

# met2 stub from a pad to a met3 line, as wide as the vias where they nearly meet
proc drop {x y line_y} {
    via1 $x $y
    wire m2 [expr {abs($line_y - $y) < 0.6 ? 0.28 : 0.14}] $x $y $x $line_y
    via2 $x $line_y
}

# Implant that Magic adds to what it generates, so that implants near the column edge reach
# it and the seam with the next column leaves no gap
proc implant {layer x1 y1 x2 y2} {
    global implant_hints
    box [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    lappend implant_hints($layer) {*}[box values]
}

proc tap {kind x y} {
    set implant [expr {$kind eq "p" ? "psd" : "nsd"}]
    rect $implant [expr {$x - 0.205}] [expr {$y - 0.145}] [expr {$x + 0.205}] [expr {$y + 0.145}]
    rect ${kind}sc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
}

# li stub from a diffusion contact to a met1 track
proc stub {x y1 y2} {
    rect li [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
}

# Internal series nodes are left uncontacted, as the schematics draw them: the contact that
# the generator puts there is erased with its li.
proc uncontact {x y w} {
    box [u [expr {$x - 0.135}]] [u [expr {$y - $w / 2 - 0.02}]] [u [expr {$x + 0.135}]] [u [expr {$y + $w / 2 + 0.02}]]
    erase li
}

# DEVICES
# The generators draw at the origin of the edit cell, so each kind of device is drawn once in
# a cell of its own, then placed by its gate centre and flattened into the top cell. No subcell
# is left, so no GDS cell can be mistaken for a listed schematic cell.
proc device {kind w l x y pads {gate_to_pad ""}} {
    global top device_count device_origin
    set name [format "dev_%s_%03d_%03d_%s" $kind [expr {round($w * 100)}] [expr {round($l * 100)}] $pads]
    if {$gate_to_pad ne ""} {
        append name [format "_%03d" [expr {round($gate_to_pad * 1000)}]]
    }
    if {![info exists device_origin($name)]} {
        switch $kind {
            n {set generator sky130_fd_pr__nfet_01v8; set gate nfet}
            p {set generator sky130_fd_pr__pfet_01v8; set gate pfet}
            h {set generator sky130_fd_pr__pfet_01v8_hvt; set gate pfethvt}
            l {set generator sky130_fd_pr__pfet_01v8_lvt; set gate pfetlvt}
        }
        load $name -quiet
        set p [sky130::${generator}_defaults]
        dict set p w $w
        dict set p l $l
        dict set p guard 0
        dict set p viasrc 0
        dict set p viadrn 0
        dict set p viagate 0
        dict set p topc [expr {[string first t $pads] >= 0}]
        dict set p botc [expr {[string first b $pads] >= 0}]
        if {$gate_to_pad ne ""} {
            dict set p gate_to_polycont $gate_to_pad
        }
        sky130::${generator}_draw $p
        select top cell
        select clear
        select area $gate
        set b [select bbox]
        select clear
        set device_origin($name) [list [expr {([lindex $b 0] + [lindex $b 2]) * 0.0025}] \
            [expr {([lindex $b 1] + [lindex $b 3]) * 0.0025}]]
        load $top
    }
    lassign $device_origin($name) gx gy
    box 0 0 0 0
    getcell $name child [u $gx] [u $gy] parent [u $x] [u $y]
    incr device_count
    identify device$device_count
    flatten -doinplace device$device_count
}

proc pin {name layer x1 y1 x2 y2} {
    box [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    label $name c $layer
    port make
}

# BIT CELL
# One port of a cell. s is -1 for port A and 1 for port B, y0 the cell's bottom rail.
proc cell_port {y0 s port row} {
    global cell_height foot_y nfa_y stack_y pad_y write_y write_pad_y write_n_y track
    global bitline_x rwl_x wwl_n_x wwl_x wd_x
    set X [list apply {{s v} {expr {$s * $v}}} $s]
    set Y [list apply {{y0 v} {expr {$y0 + $v}}} $y0]

    # read stack: nfa, select on wwl_n, data device on q, bitline, data device on wd, select
    # on wwl, nfa. The two foot fingers sit under the selects, with their drains under the
    # nfa ends of the stack and their sources inside.
    foreach {x w gpc} {1.7 0.42 0.34 2.24 0.55 "" 2.78 0.55 "" 3.32 0.42 0.34} {
        device n $w 0.15 [{*}$X $x] [{*}$Y $stack_y] t $gpc
    }
    device n 0.42 0.15 [{*}$X 1.7] [{*}$Y $foot_y] b
    device n 0.42 0.15 [{*}$X 3.32] [{*}$Y $foot_y] b
    uncontact [{*}$X 1.97] [{*}$Y $stack_y] 0.55
    uncontact [{*}$X 3.05] [{*}$Y $stack_y] 0.55

    # nfa, with the two ends joined in met1 between the rows
    rect li [{*}$X 1.395] [{*}$Y $foot_y] [{*}$X 1.565] [{*}$Y $stack_y]
    rect li [{*}$X 3.455] [{*}$Y $foot_y] [{*}$X 3.625] [{*}$Y $stack_y]
    mcon [{*}$X 1.48] [{*}$Y $nfa_y]
    mcon [{*}$X 3.54] [{*}$Y $nfa_y]
    wire m1 0.14 [{*}$X 1.48] [{*}$Y $nfa_y] [{*}$X 3.54] [{*}$Y $nfa_y]

    # rwl: the generated pad contacts of the foot are replaced by a poly bar with one contact
    # between the foot sources, so their vss straps can cross it in li
    foreach x {1.7 3.32} {
        box [u [{*}$X [expr {$x - 0.17}]]] [u [{*}$Y 0.375]] [u [{*}$X [expr {$x + 0.17}]]] [u [{*}$Y 0.555]]
        erase li
    }
    rect poly [{*}$X 1.535] [{*}$Y 0.3] [{*}$X 3.485] [{*}$Y 0.63]
    rect polycont [{*}$X 2.425] [{*}$Y 0.38] [{*}$X 2.595] [{*}$Y 0.55]
    rect li [{*}$X 2.345] [{*}$Y 0.38] [{*}$X 2.675] [{*}$Y 0.55]
    mcon [{*}$X 2.51] [{*}$Y 0.465]
    rect m1 [{*}$X 1.54] [{*}$Y 0.305] [{*}$X 2.625] [{*}$Y 0.625]
    drop [{*}$X $rwl_x] [{*}$Y 0.465] [{*}$Y $track(rwl_$port)]
    pin rwl_$port$row m3 -3.9 [{*}$Y [expr {$track(rwl_$port) - 0.15}]] -3.6 [{*}$Y [expr {$track(rwl_$port) + 0.15}]]

    # bitline, on the drain that both data devices share
    mcon [{*}$X $bitline_x] [{*}$Y $stack_y]
    via1 [{*}$X $bitline_x] [{*}$Y $stack_y]

    # wwl_n, on its line well inside the bitline
    mcon [{*}$X 1.7] [{*}$Y $pad_y]
    rect m1 [{*}$X $wwl_n_x] [{*}$Y [expr {$pad_y - 0.145}]] [{*}$X 1.815] [{*}$Y [expr {$pad_y + 0.145}]]
    via1 [{*}$X $wwl_n_x] [{*}$Y $pad_y] h

    # wwl, on the select and on the shared pad of the write devices, through its line at the
    # cell's edge. Port A takes its via below the pad, clear of the via on its wd track.
    set wwl_via_y [expr {$port eq "a" ? 1.78 : $pad_y}]
    mcon [{*}$X 3.32] [{*}$Y $pad_y]
    rect m1 [{*}$X 3.205] [{*}$Y [expr {$pad_y - 0.145}]] [{*}$X 3.81] [{*}$Y [expr {$pad_y + 0.145}]]
    rect m1 [{*}$X 3.55] [{*}$Y [expr {$wwl_via_y - 0.16}]] [{*}$X 3.81] [{*}$Y [expr {$pad_y + 0.145}]]
    via1 [{*}$X $wwl_x] [{*}$Y $wwl_via_y]
    mcon [{*}$X 2.78] [{*}$Y $write_pad_y]
    rect m1 [{*}$X 2.665] [{*}$Y [expr {$write_pad_y - 0.145}]] [{*}$X 3.81] [{*}$Y [expr {$write_pad_y + 0.145}]]
    via1 [{*}$X $wwl_x] [{*}$Y $write_pad_y]

    # wd on the bypass data device and the write access device
    mcon [{*}$X 2.78] [{*}$Y $pad_y]
    rect m1 [{*}$X 2.665] [{*}$Y [expr {$pad_y - 0.145}]] [{*}$X 3.04] [{*}$Y [expr {$pad_y + 0.145}]]
    rect m1 [{*}$X 2.87] [{*}$Y [expr {$pad_y - 0.145}]] [{*}$X 3.04] [{*}$Y $write_y]
    mcon [{*}$X 3.015] [{*}$Y $write_y]
    rect m1 [{*}$X 2.9] [{*}$Y [expr {$write_y - 0.145}]] [{*}$X 3.45] [{*}$Y [expr {$write_y + 0.145}]]
    drop [{*}$X $wd_x] [{*}$Y $write_y] [{*}$Y $track(wd_$port)]
    # The wd stub runs on down the cell, and with the wd_n drop above it stands between the
    # bitline and wwl, which would otherwise lift the bitline as the read starts. Both move
    # well before the wordlines rise, so the keeper has restored the bitline by then.
    wire m2 0.14 [{*}$X $wd_x] [{*}$Y 0.12] [{*}$X $wd_x] [{*}$Y [expr {$port eq "a" ? 3.255 : 3.68}]]
    pin wd_$port$row m3 -3.9 [{*}$Y [expr {$track(wd_$port) - 0.15}]] -3.6 [{*}$Y [expr {$track(wd_$port) + 0.15}]]

    # wd_n. Port A's track passes the wwl via of the write pad, so its drop steps inward.
    set wd_n_x [expr {$port eq "a" ? $wd_x - 0.05 : $wd_x}]
    mcon [{*}$X 3.015] [{*}$Y $write_n_y]
    rect m1 [{*}$X 2.9] [{*}$Y [expr {$write_n_y - 0.145}]] [{*}$X 3.45] [{*}$Y [expr {$write_n_y + 0.145}]]
    drop [{*}$X $wd_n_x] [{*}$Y $write_n_y] [{*}$Y $track(wd_${port}_n)]
    wire m2 0.14 [{*}$X $wd_n_x] [{*}$Y $write_n_y] [{*}$X $wd_n_x] [{*}$Y 4.43]
    pin wd_${port}_n$row m3 -3.9 [{*}$Y [expr {$track(wd_${port}_n) - 0.15}]] -3.6 [{*}$Y [expr {$track(wd_${port}_n) + 0.15}]]

    # q on the stored-bit data device
    mcon [{*}$X 2.24] [{*}$Y $pad_y]
    rect m1 [{*}$X 2.125] [{*}$Y [expr {$pad_y - 0.145}]] [{*}$X 2.355] [{*}$Y $write_y]

    # vss of the foot
    rect li [{*}$X 1.835] [{*}$Y 0] [{*}$X 2.005] [{*}$Y $foot_y]
    rect li [{*}$X 3.015] [{*}$Y 0] [{*}$X 3.185] [{*}$Y $foot_y]

    # vss of the storage nfet, which port A has beside its wd device and port B beside wd_n
    set storage_y [expr {$port eq "a" ? $write_y : $write_n_y}]
    rect li [{*}$X 1.4] [{*}$Y [expr {$storage_y - 0.085}]] [{*}$X 2.03] [{*}$Y [expr {$storage_y + 0.085}]]
    rect li [{*}$X 1.4] [{*}$Y $storage_y] [{*}$X 1.57] [{*}$Y $cell_height]
}

proc bit_cell {y0 row} {
    global write_y write_n_y pull_up_y edge
    cell_port $y0 -1 a $row
    cell_port $y0 1 b $row
    set Y [list apply {{y0 v} {expr {$y0 + $v}}} $y0]

    # STORAGE AND WRITE DEVICES
    # Both ports write q from the lower row and qb from the upper row, so q and qb each run on
    # one straight met1 bar across the cell. The storage nfet of q sits on port A's side and
    # that of qb on port B's side.
    device n 0.42 0.18 -2.78 [{*}$Y $write_y] t
    device n 0.42 0.30 -2.24 [{*}$Y $write_y] t
    device n 0.42 0.18 -2.78 [{*}$Y $write_n_y] b
    device n 0.42 0.18 2.78 [{*}$Y $write_y] t
    device n 0.42 0.18 2.78 [{*}$Y $write_n_y] b
    device n 0.42 0.30 2.24 [{*}$Y $write_n_y] b
    device h 0.42 0.15 -0.27 [{*}$Y $pull_up_y] t
    device h 0.42 0.15 0.27 [{*}$Y $pull_up_y] b

    # q
    rect m1 -2.65 [{*}$Y [expr {$write_y - 0.19}]] 2.65 [{*}$Y [expr {$write_y + 0.145}]]
    mcon -2.535 [{*}$Y $write_y]
    mcon 2.545 [{*}$Y $write_y]
    mcon 0.27 [{*}$Y [expr {$pull_up_y - 0.53}]]
    rect li -0.575 [{*}$Y [expr {$write_y - 0.085}]] -0.405 [{*}$Y $pull_up_y]
    mcon -0.49 [{*}$Y $write_y]
    rect li 2.155 [{*}$Y [expr {$write_y + 0.06}]] 2.63 [{*}$Y [expr {$write_y + 0.23}]]
    rect li 2.155 [{*}$Y [expr {$write_y + 0.06}]] 2.405 [{*}$Y [expr {$write_y + 0.485}]]

    # qb
    rect m1 -2.65 [{*}$Y [expr {$write_n_y - 0.145}]] 2.65 [{*}$Y [expr {$write_n_y + 0.19}]]
    mcon -2.545 [{*}$Y $write_n_y]
    mcon 2.535 [{*}$Y $write_n_y]
    mcon -0.27 [{*}$Y [expr {$pull_up_y + 0.53}]]
    rect li 0.405 [{*}$Y $pull_up_y] 0.575 [{*}$Y [expr {$write_n_y + 0.085}]]
    mcon 0.49 [{*}$Y $write_n_y]
    rect li -2.405 [{*}$Y [expr {$write_y + 0.485}]] -2.155 [{*}$Y [expr {$write_n_y - 0.06}]]
    rect li -2.63 [{*}$Y [expr {$write_n_y - 0.23}]] -2.155 [{*}$Y [expr {$write_n_y - 0.06}]]

    # vdd and the n-well tap
    mcon 0 [{*}$Y $pull_up_y]
    via1 0 [{*}$Y $pull_up_y]
    tap n 0 [{*}$Y 1.5]
    mcon 0 [{*}$Y 1.5]
    via1 0 [{*}$Y 1.5]

    rail $y0
}

proc rail {y} {
    global edge
    rect li [expr {-$edge}] [expr {$y - 0.085}] $edge [expr {$y + 0.085}]
    rect m1 [expr {-$edge - 0.13}] [expr {$y - 0.16}] [expr {$edge + 0.13}] [expr {$y + 0.16}]
    foreach x {-3.7 -2.5 -1.2 1.2 2.5 3.7} {
        rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
    foreach x {-3.7 -1.2 1.2 3.7} {
        tap p $x $y
    }
    foreach s {-1 1} {
        implant PSDM [expr {$s * 3.7}] [expr {$y - 0.27}] [expr {$s * $edge}] [expr {$y + 0.27}]
    }
    via1 [expr {-$edge}] $y
    via1 $edge $y
}

# PERIPHERY
# From the cells down: precharge and keeper, the latch core, and the output stage on vdd at
# the edge that meets the other half column. Each latch's set inputs sit side by side on
# shared poly pads, bl_top at |x| 0.74 and bl_bot at 1.38, with the same via stack on each.
proc periphery_port {s port} {
    global periphery_height vvdd_low_line rel_line vdd_tap_y bottom_y bl_top_end_y edge
    set X [list apply {{s v} {expr {$s * $v}}} $s]
    set pch_line [expr {$port eq "a" ? 13.4 : 12.75}]
    set rst_line [expr {$port eq "a" ? 8.2 : 7.55}]
    set x_bar_y 9.99
    set x_lane 1.06

    # PRECHARGE AND KEEPER
    device n 0.42 0.15 [{*}$X 2.875] 14.3 b
    device p 0.84 0.15 [{*}$X 0.54] 13.075 t
    device p 0.42 1.0 [{*}$X 2.0] 13.285 t
    device p 0.42 0.15 [{*}$X 2.875] 13.285 t

    # sense nfet: vss to the cells' bottom rail, kb down lane 3.2
    stub [{*}$X 2.655] 14.5 $periphery_height
    tap p [{*}$X 2.655] $periphery_height
    mcon [{*}$X 3.095] 14.3
    via1 [{*}$X 3.2] 14.3
    wire m2 0.14 [{*}$X 3.2] 12.75 [{*}$X 3.2] 14.3
    # sense gates
    mcon [{*}$X 2.875] 13.815
    wire m1 0.29 [{*}$X 2.51] 13.815 [{*}$X 2.875] 13.815
    via1 [{*}$X 2.51] 13.815
    # precharge gate
    mcon [{*}$X 0.54] 13.815
    drop [{*}$X 0.54] 13.815 $pch_line
    # precharge source, joined to the vvdd tap at the centre
    stub [{*}$X 0.32] 11.79 12.65
    # precharge and keeper drains
    stub [{*}$X 0.76] 12.25 12.65
    stub [{*}$X 1.355] 12.25 13.07
    mcon [{*}$X 0.76] 12.25
    mcon [{*}$X 1.355] 12.25
    wire m1 0.29 [{*}$X 0.62] 12.25 [{*}$X 2.51] 12.25
    via1 [{*}$X 0.62] 12.25
    via1 [{*}$X 2.51] 12.25
    # sense pfet and keeper sources
    stub [{*}$X 2.65] 11.79 13.07
    mcon [{*}$X 2.65] 11.79
    # sense pfet drain on kb
    stub [{*}$X 3.095] 12.75 13.07
    mcon [{*}$X 3.095] 12.75
    via1 [{*}$X 3.2] 12.75
    wire m1 0.29 [{*}$X 2.0] 12.75 [{*}$X 3.2] 12.75

    # LATCH CORE
    # The lvt set pfets sit side by side on x, each over its clear nfet, bl_top at |x| 0.74
    # and bl_bot at 1.38. x rises between them on lane 1.06, so each set input takes its via
    # 0.12 um outward from its pad, one the mirror image of the other.
    foreach x {0.74 1.38} {
        device l 1.68 0.35 [{*}$X $x] 10.6 b
    }
    foreach x {2.48 3.02 3.56} {
        device p 0.42 0.15 [{*}$X $x] 9.97 b
    }
    foreach x {0.74 1.38 2.48 3.02 3.56} {
        device n 0.42 0.15 [{*}$X $x] 8.955 t
    }
    implant PSDM [{*}$X 3.56] 9.635 [{*}$X $edge] 10.305
    implant NSDM [{*}$X 3.56] 8.62 [{*}$X $edge] 9.29
    uncontact [{*}$X 0.96] 8.955 0.42
    uncontact [{*}$X 1.16] 8.955 0.42
    uncontact [{*}$X 2.75] 9.97 0.42

    # set inputs
    foreach {x via_x} {0.74 0.62 1.38 1.50} {
        mcon [{*}$X $x] 9.44
        via1 [{*}$X $via_x] 9.44
    }
    # pull-up contacts to vvdd, x and hold
    foreach x {0.42 1.70} { stub [{*}$X $x] 11.0 11.79 ; mcon [{*}$X $x] 11.79 }
    stub [{*}$X 3.29] 10.19 11.79
    mcon [{*}$X 3.29] 11.79
    stub [{*}$X 3.78] 10.19 11.33
    mcon [{*}$X 3.78] 11.33
    # x: pull-ups, the feedback gates and the lane to the output stage, on a bar over the
    # p row rather than above it, away from hold and the vvdd stubs
    mcon [{*}$X 1.06] $x_bar_y
    mcon [{*}$X 2.26] $x_bar_y
    wire m1 0.23 [{*}$X $x_lane] $x_bar_y [{*}$X 3.56] $x_bar_y
    via1 [{*}$X $x_lane] $x_bar_y
    mcon [{*}$X 3.56] 9.44
    wire m1 0.23 [{*}$X 3.56] 9.44 [{*}$X 3.56] $x_bar_y
    # hold: both feedback drains and the hold gates, through lane 2.48
    wire m1 0.29 [{*}$X 2.48] 11.33 [{*}$X 3.78] 11.33
    via1 [{*}$X 2.48] 11.33
    mcon [{*}$X 2.48] 9.44
    via1 [{*}$X 2.48] 9.44
    wire m2 0.14 [{*}$X 2.48] 8.45 [{*}$X 2.48] 11.33
    via1 [{*}$X 2.48] 8.45
    wire m1 0.29 [{*}$X 2.48] 8.45 [{*}$X 3.78] 8.45
    mcon [{*}$X 3.78] 8.45
    stub [{*}$X 3.78] 8.45 8.8
    # rst
    mcon [{*}$X 3.02] 9.44
    drop [{*}$X 3.02] 9.44 $rst_line
    # n2
    mcon [{*}$X 1.60] 8.955
    mcon [{*}$X 2.75] 8.955
    wire m1 0.29 [{*}$X 1.60] 8.955 [{*}$X 2.75] 8.955
    # pull-down contacts: x to its lane, vss to the rail of the channel
    mcon [{*}$X 0.52] 8.955
    wire m1 0.29 [{*}$X 0.52] 8.955 [{*}$X $x_lane] 8.955
    via1 [{*}$X $x_lane] 8.955
    foreach x {2.26 3.29} { stub [{*}$X $x] 7.99 8.8 ; mcon [{*}$X $x] 7.99 ; tap p [{*}$X $x] 7.99 }
    wire m2 0.14 [{*}$X $x_lane] 6.375 [{*}$X $x_lane] $x_bar_y

    # OUTPUT STAGE
    # The nand stack runs vss, rel, nz, x, z from the centre out, so x lands on its pad from
    # the lane above and z sits next to the output pair.
    foreach x {0.5 1.04} {
        device n 1.26 0.15 [{*}$X $x] 7.28 b
    }
    device n 0.84 0.15 [{*}$X 2.04] 7.07 b
    device h 0.64 0.15 [{*}$X 0.5] 5.735 t
    device h 0.64 0.15 [{*}$X 1.04] 5.735 t
    device p 2.5 0.15 [{*}$X 2.04] 4.805 t
    uncontact [{*}$X 0.77] 7.28 1.26

    # pull-down contacts: z, vss and rd
    mcon [{*}$X 1.26] 7.0
    wire m1 0.23 [{*}$X 1.26] 7.0 [{*}$X 2.04] 7.0
    foreach x {0.28 1.82} { stub [{*}$X $x] 7.42 7.99 ; mcon [{*}$X $x] 7.99 }
    stub [{*}$X 2.26] 7.42 7.56
    mcon [{*}$X 2.26] 7.47
    wire m1 0.29 [{*}$X 2.26] 7.47 [{*}$X 2.6] 7.47
    via1 [{*}$X 2.6] 7.47
    # gates: rel from its line, x from its lane, z from both drains
    mcon [{*}$X 0.5] 6.375
    drop [{*}$X 0.5] 6.375 $rel_line
    mcon [{*}$X 1.04] 6.375
    via1 [{*}$X $x_lane] 6.375
    mcon [{*}$X 2.04] 6.375
    wire m1 0.23 [{*}$X 2.04] 5.735 [{*}$X 2.04] 7.0
    # pull-up contacts: vdd, z, rd and the output pfet's source on the vvdd line
    stub [{*}$X 0.28] $vdd_tap_y 5.42
    stub [{*}$X 1.26] $vdd_tap_y 5.42
    mcon [{*}$X 1.26] $vdd_tap_y
    mcon [{*}$X 0.77] 5.735
    wire m1 0.23 [{*}$X 0.77] 5.735 [{*}$X 2.04] 5.735
    mcon [{*}$X 1.82] 3.75
    wire m1 0.29 [{*}$X 1.82] 3.75 [{*}$X 2.6] 3.75
    via1 [{*}$X 2.6] 3.75
    mcon [{*}$X 2.26] $vvdd_low_line
    drop [{*}$X 2.2] $vvdd_low_line $vvdd_low_line
    # rd rises beside z rather than over it, and steps in to its pin at the edge
    set rd_jog_y [expr {$bottom_y + 0.35}]
    wire m2 0.14 [{*}$X 2.6] $rd_jog_y [{*}$X 2.6] 7.47
    wire m2 0.14 [{*}$X 2.02] $rd_jog_y [{*}$X 2.6] $rd_jog_y
    wire m2 0.14 [{*}$X 2.02] $bottom_y [{*}$X 2.02] $rd_jog_y

    # BITLINES
    # bl_top comes down from the cells at |x| 2.51 to the sense gates and the precharge drains,
    # and reaches its set input at 0.62. bl_bot rises from the other half column at 1.50.
    # bl_top runs on past its set input into the output stage and ends there, so that from
    # the precharge drains it carries as much wire as bl_bot does from the bottom edge, and both
    # set inputs see the same load.
    wire m2 0.14 [{*}$X 2.51] 12.25 [{*}$X 2.51] $periphery_height
    wire m2 0.14 [{*}$X 0.62] 6.75 [{*}$X 0.62] 12.25
    wire m2 0.14 [{*}$X 0.16] 6.75 [{*}$X 0.62] 6.75
    wire m2 0.14 [{*}$X 0.16] $bl_top_end_y [{*}$X 0.16] 6.75
    wire m2 0.14 [{*}$X 1.50] $bottom_y [{*}$X 1.50] 9.44

    pin bl_${port}_bot m2 [{*}$X 1.43] $bottom_y [{*}$X 1.57] [expr {$bottom_y + 0.25}]
    pin rd_$port m2 [{*}$X 1.95] $bottom_y [{*}$X 2.09] [expr {$bottom_y + 0.25}]
    pin pch_${port}_n m3 -3.9 [expr {$pch_line - 0.15}] -3.6 [expr {$pch_line + 0.15}]
    pin rst_$port m3 -3.9 [expr {$rst_line - 0.15}] -3.6 [expr {$rst_line + 0.15}]
}

proc periphery {} {
    global edge periphery_height vvdd_low_line rel_line vdd_tap_y bottom_y
    periphery_port -1 a
    periphery_port 1 b

    # keeper gates, down to the kb track of each port
    mcon -2.0 13.815
    wire m1 0.23 -2.0 12.75 -2.0 13.815
    mcon 2.0 13.815
    wire m1 0.23 2.0 12.75 2.0 13.815

    # supplies
    rect li -0.405 11.705 0.405 11.985
    wire m1 0.29 -3.29 11.79 3.29 11.79
    tap n 0 11.9
    mcon 0 11.9
    foreach x {-1.1 1.1} {
        via1 $x 11.79
        via2 $x 11.79
    }
    # The output pfets' sources take vvdd from a second line across the output stage, which
    # a met4 strap over each port joins to the first.
    foreach x {-1.1 1.1} {
        via3 $x 11.79
        via3 $x $vvdd_low_line
        wire m4 0.3 $x $vvdd_low_line $x 11.79
    }
    wire m1 0.29 [expr {-$edge}] 7.99 $edge 7.99
    via1 [expr {-$edge}] 7.99
    via1 $edge 7.99
    # vdd of the output well rises to the cells on met4, which leaves met2 on the centre line
    # free for the ends of the two bl_top runs
    rect li -0.365 [expr {$vdd_tap_y - 0.085}] 0.365 [expr {$vdd_tap_y + 0.085}]
    wire m1 0.29 -1.26 $vdd_tap_y 1.26 $vdd_tap_y
    tap n 0 $vdd_tap_y
    mcon 0 $vdd_tap_y
    via1 0 $vdd_tap_y
    via2 0 $vdd_tap_y
    via3 0 $vdd_tap_y
    rect m3 -0.4 [expr {$vdd_tap_y - 0.19}] 0.4 [expr {$vdd_tap_y + 0.19}]
    set vdd_via_y [expr {$periphery_height - 0.45}]
    wire m4 0.3 0 $vdd_tap_y 0 $vdd_via_y
    via3 0 $vdd_via_y
    via2 0 $vdd_via_y
    rect m3 -0.4 [expr {$vdd_via_y - 0.19}] 0.4 [expr {$vdd_via_y + 0.19}]
    wire m2 0.14 0 $vdd_via_y 0 $periphery_height

    # lines across the periphery
    foreach y [list 13.4 12.75 11.79 8.2 7.55 $vvdd_low_line $rel_line] {
        wire m3 0.3 [expr {-$edge}] $y $edge $y
    }

    # write wordlines step outward to pass the periphery, wwl_n below the bitline's last via
    set jog_y [expr {$periphery_height - 0.3}]
    foreach s {-1 1} {
        wire m2 0.14 [expr {$s * 1.0}] $jog_y [expr {$s * 1.0}] $periphery_height
        wire m2 0.14 [expr {$s * 1.0}] $jog_y [expr {$s * 1.7}] $jog_y
        wire m2 0.14 [expr {$s * 1.7}] 11.79 [expr {$s * 1.7}] $jog_y
        wire m2 0.14 [expr {$s * 1.7}] 11.79 [expr {$s * 3.4}] 11.79
        wire m2 0.14 [expr {$s * 3.4}] $bottom_y [expr {$s * 3.4}] 11.79
        wire m2 0.14 [expr {$s * 3.68}] $jog_y [expr {$s * 3.68}] $periphery_height
        wire m2 0.14 [expr {$s * 3.68}] $jog_y [expr {$s * 3.7}] $jog_y
        wire m2 0.14 [expr {$s * 3.7}] $bottom_y [expr {$s * 3.7}] $jog_y
    }

    pin vvdd m3 -3.9 11.64 -3.6 11.94
    pin rel m3 -3.9 [expr {$rel_line - 0.15}] -3.6 [expr {$rel_line + 0.15}]
}

# DRAW
proc draw {} {
    global top output periphery_height cell_height column_top edge track implant_hints bottom_y
    global bitline_x wwl_n_x wwl_x
    load $top

    periphery
    for {set row 0} {$row < 8} {incr row} {
        bit_cell [expr {$periphery_height + (7 - $row) * $cell_height}] $row
    }
    rail $column_top

    # lines along the column
    set top_y [expr {$column_top + 0.3}]
    foreach s {-1 1} {
        wire m2 0.14 [expr {$s * $bitline_x}] $periphery_height [expr {$s * $bitline_x}] $top_y
        wire m2 0.14 [expr {$s * $wwl_n_x}] $periphery_height [expr {$s * $wwl_n_x}] $top_y
        wire m2 0.14 [expr {$s * $wwl_x}] $periphery_height [expr {$s * $wwl_x}] $top_y
        wire m2 0.28 [expr {$s * $edge}] $bottom_y [expr {$s * $edge}] $top_y
    }
    wire m2 0.14 0 $periphery_height 0 $top_y
    for {set row 0} {$row < 8} {incr row} {
        set y0 [expr {$periphery_height + (7 - $row) * $cell_height}]
        foreach {name y} [array get track] {
            wire m3 0.3 [expr {-$edge}] [expr {$y0 + $y}] $edge [expr {$y0 + $y}]
        }
    }

    # N-WELLS
    # The generators' own wells also cover the gate pads, which the shared pads between p and n
    # rows cannot allow, so they are replaced by the vvdd well of the periphery, the vdd well
    # of the output stage and the vdd stripe of the cells.
    select top cell
    erase nwell
    rect nwell [expr {-$edge - 0.01}] 9.54 [expr {$edge + 0.01}] 13.715
    rect nwell -2.585 3.32 2.585 6.275
    rect nwell -0.85 [expr {$periphery_height + 0.05}] 0.85 $top_y

    set pin_y [expr {$top_y - 0.25}]
    pin wwl_a m2 [expr {-$wwl_x - 0.07}] $pin_y [expr {-$wwl_x + 0.07}] $top_y
    pin wwl_a_n m2 [expr {-$wwl_n_x - 0.07}] $pin_y [expr {-$wwl_n_x + 0.07}] $top_y
    pin wwl_b m2 [expr {$wwl_x - 0.07}] $pin_y [expr {$wwl_x + 0.07}] $top_y
    pin wwl_b_n m2 [expr {$wwl_n_x - 0.07}] $pin_y [expr {$wwl_n_x + 0.07}] $top_y
    pin vdd m2 -0.07 $pin_y 0.07 $top_y
    pin vss m2 [expr {-$edge - 0.14}] $pin_y [expr {-$edge + 0.14}] $top_y

    foreach layer {PSDM NSDM} {
        property MASKHINTS_$layer $implant_hints($layer)
    }

    select top cell
    file mkdir [file dirname $output]
    gds write $output
}

if {[catch draw message]} {
    puts stderr "mrf_halfcol.tcl: $message"
    exit 1
}
quit -noprompt
