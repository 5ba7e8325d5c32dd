set root [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build layout]
file mkdir $build
snap internal

# schematic

proc read_netlist {path} {
    global subckt
    set fh [open $path]
    set lines {}
    foreach raw [split [read $fh] \n] {
        set line [string tolower [string trim $raw]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $fh
    set cell ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set head [lindex $words 0]
        if {$head eq ".subckt"} {
            set cell [lindex $words 1]
            dict set subckt $cell ports [lrange $words 2 end]
            dict set subckt $cell parts {}
        } elseif {$head eq ".ends"} {
            set cell ""
        } elseif {$cell ne "" && [string index $head 0] eq "x"} {
            set nets {}
            set params {}
            foreach word [lrange $words 1 end] {
                if {[string first = $word] > 0} {
                    lassign [split $word =] key value
                    dict set params $key $value
                } else {
                    lappend nets $word
                }
            }
            set parts [dict get $subckt $cell parts]
            lappend parts [list $head [lindex $nets end] [lrange $nets 0 end-1] $params]
            dict set subckt $cell parts $parts
        }
    }
}

proc flatten {cell prefix netmap} {
    global subckt devices
    foreach part [dict get $subckt $cell parts] {
        lassign $part name model nets params
        set mapped {}
        foreach net $nets {
            if {[dict exists $netmap $net]} {
                lappend mapped [dict get $netmap $net]
            } else {
                lappend mapped $prefix$net
            }
        }
        if {[dict exists $subckt $model]} {
            set inner {}
            foreach port [dict get $subckt $model ports] net $mapped {
                dict set inner $port $net
            }
            flatten $model $prefix$name. $inner
        } else {
            dict set devices $prefix$name [list $model $mapped $params]
        }
    }
}

set subckt {}
set devices {}
foreach name {eritau_core eritau_ota eritau_tg eritau_tg_a} {
    read_netlist [file join $root cells $name.spice]
}
set top eritau_core
set ports [dict get $subckt $top ports]
set identity {}
foreach port $ports {dict set identity $port $port}
flatten $top "" $identity

proc model {name} {global devices; return [lindex [dict get $devices $name] 0]}
proc nets {name} {global devices; return [lindex [dict get $devices $name] 1]}
proc param {name key {default ""}} {
    global devices
    set params [lindex [dict get $devices $name] 2]
    if {[dict exists $params $key]} {return [dict get $params $key]}
    return $default
}

# the instances NAME0, NAME1, ... in order of their index
proc stack {prefix} {
    global devices
    set found {}
    foreach name [dict keys $devices] {
        if {[regexp "^[string map {. \\.} $prefix](\[0-9\]+)\$" $name -> index]} {
            lappend found [list $index $name]
        }
    }
    if {$found eq {}} {error "no instances $prefix*"}
    set names {}
    foreach item [lsort -integer -index 0 $found] {lappend names [lindex $item 1]}
    return $names
}

proc halves {names} {
    set cut [expr {([llength $names] + 1) / 2}]
    return [list [lrange $names 0 $cut-1] [lrange $names $cut end]]
}

# pieces: one generated device each, fingers in series through shared diffusion

proc um {value} {return [expr {round($value * 200.0)}]}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc piece {names} {
    set first [lindex $names 0]
    set kind [model $first]
    lassign [nets $first] drain gate source bulk
    set fingers 0
    foreach name $names {
        lassign [nets $name] d g s b
        set nf [param $name nf 1]
        set wf [expr {[param $name w] / $nf}]
        set l [param $name l]
        if {[model $name] ne $kind || $g ne $gate || $b ne $bulk} {
            error "$name does not share model, gate and bulk with $first"
        }
        if {[info exists width] && (abs($wf - $width) > 1e-6 || $l != $length)} {
            error "$name differs in finger size from $first"
        }
        set width $wf
        set length $l
        incr fingers $nf
    }
    if {$fingers > 1 && $length < 0.185} {error "$first: fingers shorter than 0.185 um"}
    foreach start [list $drain $source] {
        set contacts [list $start]
        set at $start
        foreach name $names {
            lassign [nets $name] d g s b
            if {$at ne $d && $at ne $s} {set contacts {}; break}
            for {set i 0} {$i < [param $name nf 1]} {incr i} {
                set at [expr {$at eq $d ? $s : $d}]
                lappend contacts $at
            }
        }
        if {$contacts ne {}} break
    }
    if {$contacts eq {}} {error "no series chain through $names"}
    return [dict create model $kind w $width l $length nf $fingers gate $gate bulk $bulk \
        contacts $contacts dummy 0]
}

# a device with every terminal on the well or substrate net, dropped by LVS
proc dummy {like net} {
    set spec [piece [list $like]]
    dict set spec nf 1
    dict set spec gate $net
    dict set spec bulk $net
    dict set spec contacts [list $net $net]
    dict set spec dummy 1
    return $spec
}

# the kit draws one 0.17 um contact with 0.06 um of diffusion each side between gates;
# below 0.185 um it stretches the pitch of a multi-finger device, so piece refuses those
proc pitch {spec} {return [expr {[dict get $spec l] + 0.29}]}
proc span {spec} {return [expr {[dict get $spec nf] * [pitch $spec]}]}
proc contact_x {spec i} {
    return [expr {[dict get $spec x] + ($i - [dict get $spec nf] / 2.0) * [pitch $spec]}]
}
proc contact_of {spec net} {
    set i [lsearch [dict get $spec contacts] $net]
    if {$i < 0} {error "no $net contact in [dict get $spec gate] piece"}
    return [contact_x $spec $i]
}
proc last_contact {specs net} {
    set x -1e9
    foreach spec $specs {
        set i 0
        foreach contact [dict get $spec contacts] {
            if {$contact eq $net} {set x [expr {max($x, [contact_x $spec $i])}]}
            incr i
        }
    }
    return $x
}

# a piece turned so that its contact on net comes first or last
proc turned {spec net side} {
    set contacts [dict get $spec contacts]
    if {([lindex $contacts 0] eq $net) != ($side eq "first")} {
        dict set spec contacts [lreverse $contacts]
    }
    return $spec
}

set gap 1.0

proc sequential {specs} {
    global gap
    set placed {}
    set at 0.0
    foreach spec $specs {
        dict set spec x [expr {$at + [span $spec] / 2.0}]
        set at [expr {$at + [span $spec] + $gap}]
        lappend placed $spec
    }
    return $placed
}

proc shifted {specs dx} {
    set moved {}
    foreach spec $specs {
        dict set spec x [expr {[dict get $spec x] + $dx}]
        lappend moved $spec
    }
    return $moved
}

# rows of equal slots, so that matched pieces share their centres in x
proc aligned {rows} {
    global gap
    set widths {}
    foreach row $rows {
        set i 0
        foreach spec $row {
            set w [span $spec]
            if {[llength $widths] <= $i} {lappend widths $w} elseif {$w > [lindex $widths $i]} {lset widths $i $w}
            incr i
        }
    }
    set result {}
    foreach row $rows {
        set at 0.0
        set placed {}
        foreach spec $row w [lrange $widths 0 [expr {[llength $row] - 1}]] {
            dict set spec x [expr {$at + $w / 2.0}]
            set at [expr {$at + $w + $gap}]
            lappend placed $spec
        }
        lappend result $placed
    }
    return $result
}

# floorplan, bottom to top

set rows {}
proc row {name kind specs} {
    global rows
    set bulk [dict get [lindex $specs 0] bulk]
    foreach spec $specs {
        if {[dict get $spec bulk] ne $bulk} {error "row $name mixes wells"}
    }
    lappend rows [dict create name $name kind $kind tap $bulk pieces $specs]
}

# steering switches and their inverters
set steer {}
foreach bit {3 2 1 0} {
    lappend steer xota.xib${bit}n xota.xsp${bit}l xota.xsp${bit}d xota.xsn${bit}l xota.xsn${bit}d
}
foreach slice {a3 a2 a1 a0} {
    lappend steer xota.xs${slice}pl xota.xs${slice}pd xota.xs${slice}nl xota.xs${slice}nd
}
set steering {}
foreach name $steer {lappend steering [piece [list $name]]}

# nmos loads and mirrors in rows left, right, right, left: a piece for each load segment, since
# fingered segments share diffusion in pairs only, the upper half of each load with its mirror
proc load_halves {load mirror} {
    set names [stack $load]
    set cut [expr {[llength $names] / 2}]
    set upper {}
    foreach name [lrange $names 0 [expr {$cut - 1}]] {lappend upper [piece [list $name]]}
    set lower {}
    foreach name [lrange $names $cut end] {lappend lower [piece [list $name]]}
    set names [stack $mirror]
    lappend upper [piece [lrange $names 0 0]] [piece [lrange $names 1 end]]
    return [list $upper $lower]
}
lassign [load_halves xota.xnld xota.xnlm] left_upper left_lower
lassign [load_halves xota.xnrd xota.xnrm] right_upper right_lower
lassign [aligned [list $left_upper $right_upper $right_lower $left_lower]] first second third fourth
row loads_1 n $first
row loads_2 n $second
row loads_3 n $third
row loads_4 n $fourth

# dump diodes, cascodes and the cascode bias replica
lassign [aligned [list \
    [list [piece [stack xota.xndp1]] [piece [list xota.xncl]] [piece [stack xota.xnrp]]] \
    [list [piece [stack xota.xndp2]] [piece [list xota.xncr]] [piece [stack xota.xnsp]]]]] first second
row dump_1 n $first
row dump_2 n $second
set out_x [contact_of [lindex $second 1] out]

# switch pieces, nmos and pmos, each side in sequence from x = 0
proc switch_pieces {switches} {
    global devices
    set nside {}
    set pside {}
    foreach switch $switches {
        foreach name [list $switch.xdna $switch.xn $switch.xdnb] {
            if {[dict exists $devices $name]} {lappend nside [piece [list $name]]}
        }
        foreach name [list $switch.xdpa $switch.xp $switch.xdpb] {
            if {[dict exists $devices $name]} {lappend pside [piece [list $name]]}
        }
    }
    return [list [sequential $nside] [sequential $pside]]
}

# output switches between the output cascodes, so that out stays a short stub and va, vaz and
# cm carry the length: the three out contacts within 2.8 um with the quiet cm between them,
# the dummies outside, and the last out contact on the drain column of xota.xncr
proc output_pieces {device dummy} {
    set specs {}
    foreach {name side} [list xocm.$dummy "" xamp.$dummy "" xamp.$device last \
            xocm.$device first xaz.$device first xaz.$dummy ""] {
        set spec [piece [list $name]]
        if {$side ne ""} {set spec [turned $spec out $side]}
        lappend specs $spec
    }
    return [sequential $specs]
}
foreach {name kind device dummy} {output_n n xn xdna output_p p xp xdpa} {
    set specs [output_pieces $device $dummy]
    row $name $kind [shifted $specs [expr {$out_x - [last_contact $specs out]}]]
}

# pmos cascodes, replica and inverters, the output cascode over its nmos twin
set specs [sequential [list [piece [list xota.xpcd]] [piece [stack xota.xprp]]]]
set output [list [piece [list xota.xpco]]]
foreach bit {3 2 1 0} {lappend output [piece [list xota.xib${bit}p]]}
set output [sequential $output]
set output [shifted $output [expr {$out_x - [contact_of [lindex $output 0] out]}]]
set replica [lindex $specs end]
if {[contact_x [lindex $output 0] 0] < [contact_x $replica [dict get $replica nf]] + $gap} {
    # the cascode and its replica go to the right of the inverters where they do not fit on the left
    set last [lindex $output end]
    set specs [shifted $specs [expr {[contact_x $last [dict get $last nf]] + $gap - [contact_x [lindex $specs 0] 0]}]]
    set specs [concat $output $specs]
} else {
    set specs [concat $specs $output]
}
row cascode p $specs

# return mirror as a cross-coupled quad
lassign [halves [stack xota.xpmd]] mirror_a mirror_b
lassign [halves [stack xota.xpmo]] output_a output_b
lassign [aligned [list \
    [list [piece $mirror_a] [piece $output_a]] \
    [list [piece $output_b] [piece $mirror_b]]]] first second
row mirror_1 p $first
row mirror_2 p $second

# tail units, the auxiliary tail and the cascode bias source between main-tail units
set main [stack xota.xqtm]
set auxiliary [stack xota.xqta]
set bias [stack xota.xqcn]
set q [expr {2 * ([llength $main] / 8)}]
set even [expr {2 * ([llength $bias] / 2)}]
row tail_1 p [sequential [list [piece [lrange $main 0 [expr {$q - 1}]]] [piece $auxiliary] \
    [piece [lrange $main $q [expr {2 * $q - 1}]]]]]
row tail_2 p [sequential [list [piece [concat \
    [lrange $main [expr {2 * $q}] [expr {3 * $q - 1}]] [lrange $bias 0 [expr {$even - 1}]] \
    [lrange $main [expr {3 * $q}] end] [lrange $bias $even end]]]]]

# input pairs: rows P N N P, each slice split in two halves at one slot
proc pair_rows {name slices} {
    set plus_first {}
    set minus_first {}
    set minus_second {}
    set plus_second {}
    foreach slice $slices {
        lassign $slice plus minus
        # a slice of one segment sits in the first two rows only
        lassign [halves [stack $plus]] a b
        lappend plus_first [piece $a]
        if {$b ne {}} {lappend plus_second [piece $b]}
        lassign [halves [stack $minus]] a b
        lappend minus_first [piece $a]
        if {$b ne {}} {lappend minus_second [piece $b]}
    }
    set like [lindex [stack [lindex $slices 0 0]] 0]
    set well [lindex [nets $like] 3]
    set grid {}
    foreach pieces [list $plus_first $minus_first $minus_second $plus_second] {
        lappend grid [concat [list [dummy $like $well]] $pieces [list [dummy $like $well]]]
    }
    set i 1
    foreach placed [aligned $grid] {
        row ${name}_$i p $placed
        incr i
    }
}
pair_rows auxiliary {{xota.xpa2p xota.xpa2n} {xota.xpa1p xota.xpa1n} {xota.xpa0p xota.xpa0n}
    {xota.xpabp xota.xpabn} {xota.xpa3p xota.xpa3n}}
pair_rows main {{xota.xppb xota.xpnb} {xota.xpp3 xota.xpn3} {xota.xpp2 xota.xpn2}
    {xota.xpp1 xota.xpn1} {xota.xpp0 xota.xpn0}}

# input select, sample and reset switches, the inputs on the left and va on the right
lassign [switch_pieces {xs128 xs16 xsin xsmp xrst}] nside pside
# switches and steering right-aligned with the widest row, so that their tracks to the columns stay short
set widest 0.0
foreach r $rows {
    foreach spec [dict get $r pieces] {
        set widest [expr {max($widest, [contact_x $spec [dict get $spec nf]])}]
    }
}
set steering [sequential $steering]
set last [lindex $steering end]
set rows [linsert $rows 0 [dict create name steering kind n tap vss \
    pieces [shifted $steering [expr {$widest - [contact_x $last [dict get $last nf]]}]]]]
set last [lindex $nside end]
set dx [expr {$widest - [contact_x $last [dict get $last nf]]}]
row switch_n n [shifted $nside $dx]
row switch_p p [shifted $pside $dx]

# wiring plan

# phase lines and the inputs leave the switches to the left, everything else to the right
set phases [lrange $ports 12 end]
set left [concat $phases vin tap16 tap128 vsel]
# switch rows: their shield net and their group
set shield {switch_n vss switch_p vdd output_n vss output_p vdd}
set group {switch_n select switch_p select output_n output output_p output}
# phase tracks under the switches bottom to top and phase columns from the switches out, a dash
# for a shield track or an empty column; the lines that switch on the sample edge (smp, the
# selects, ocm) sit between shields or quiet lines, since their coupling moves the charge the
# switches leave on va, and the skewed smp and smpb between shields only
set phase_order {
    select {sel_t128 - sel_t128b - sel_t16b - sel_t16 rstb sel_in rst sel_inb - smp - smpb -}
    output {ampb ocmb amp azb ocm az -}
}
set column_order {
    select {- smp - - smpb - - sel_inb rst sel_in rstb sel_t16 - sel_t16b - sel_t128b - sel_t128}
    output {- ocm az ocmb azb amp ampb}
}
set phase_pitch 0.6
# tracks under the shield, bottom to top; in the output rows out is nearest its contacts, the
# quiet cm keeps it from va, and vaz is alone above the shield
set inner_nets {select {va} output {out cm va}}
# out joins its column on the output cascode drains, at the end facing the switches; the kit
# starts the drain's m1 about 0.18 um above the gate contact row, so the vias sit 0.45 um in
set landing {dump_2 top cascode bottom}

set uses {}
proc use {net {count 1}} {
    global uses
    dict incr uses $net $count
}
foreach r $rows {
    use [dict get $r tap]
    foreach spec [dict get $r pieces] {
        if {[dict get $spec dummy]} continue
        use [dict get $spec gate]
        foreach net [dict get $spec contacts] {use $net}
    }
}
foreach port $ports {use $port 2}

# rows bottom to top
set trunk_points {}
proc point {net y} {
    global trunk_points
    dict lappend trunk_points $net $y
}

set y 0.0
set previous_kind ""
set previous_well ""
set previous_top 0.0
set placed_rows {}
foreach r $rows {
    set kind [dict get $r kind]
    set tap [dict get $r tap]
    # the kit's gate-to-poly-contact distances for pfet and nfet
    set gtp [expr {$kind eq "p" ? 0.32 : 0.275}]

    # one gate net in the row: a continuous m1 rail in place of a track
    set gates {}
    foreach spec [dict get $r pieces] {
        if {![dict get $spec dummy] && [lsearch $gates [dict get $spec gate]] < 0} {
            lappend gates [dict get $spec gate]
        }
    }
    set rail [expr {[llength $gates] == 1 ? [lindex $gates 0] : ""}]
    set wired {}
    foreach spec [dict get $r pieces] {
        if {[dict get $spec dummy]} continue
        set nets [dict get $spec contacts]
        if {$rail eq ""} {lappend nets [dict get $spec gate]}
        foreach net $nets {
            if {[dict get $uses $net] > 1 && [lsearch $wired $net] < 0} {lappend wired $net}
        }
    }
    if {[dict exists $landing [dict get $r name]]} {set wired [lsearch -all -inline -not -exact $wired out]}

    # va, or the group's inner nets, next to the devices with a shield above them
    set inner {va}
    if {[dict exists $group [dict get $r name]]} {
        set inner [dict get $inner_nets [dict get $group [dict get $r name]]]
    }
    set near {}
    set far {}
    set order {}
    set under {}
    foreach net [lsort $wired] {
        if {$net in $inner} continue
        if {[lsearch $left $net] >= 0} {lappend far $net} else {lappend near $net}
    }
    foreach net $inner {
        if {$net in $wired} {lappend order $net}
    }
    if {[dict exists $shield [dict get $r name]]} {
        set guard [dict get $shield [dict get $r name]]
        set lines [dict get $phase_order [dict get $group [dict get $r name]]]
        lappend order $guard
        set near [lsearch -all -inline -not -exact $near $guard]
        # phase lines under the devices, so that no phase track or riser runs beside vsel,
        # which floats while the sample switch turns off, or beside va and vaz
        foreach net $lines {
            if {$net eq "-" || [lsearch $far $net] >= 0} {lappend under $net}
        }
        # vsel and the inputs next to the shield
        set inputs {}
        foreach net $far {
            if {$net in $phases && $net ni $lines} {error "no phase track for $net"}
            if {$net ni $phases && $net ne "vsel"} {lappend inputs $net}
        }
        if {"vsel" in $far} {set inputs [concat vsel $inputs]}
        set near [concat $inputs $near]
        set far {}
    }
    set order [concat $order $near $far]

    # nwells of other nets keep 1.27 um apart, ndiff 0.34 um from nwell
    if {$previous_kind ne ""} {
        if {$kind eq "p" && $previous_kind eq "p" && $tap ne $previous_well} {
            set y [expr {max($y, $previous_top + 1.6)}]
        } elseif {$kind ne $previous_kind} {
            set y [expr {max($y, $previous_top + 1.0)}]
        }
    }
    set wmax 0.0
    foreach spec [dict get $r pieces] {set wmax [expr {max($wmax, [dict get $spec w])}]}
    set tap_y [expr {$y + 0.455}]
    set gate_y [expr {$tap_y + 0.6}]
    set tracks {}
    set under_guard {}
    if {$under ne {}} {
        set ty $tap_y
        foreach net $under {
            set ty [expr {$ty + $phase_pitch}]
            if {$net eq "-"} {lappend under_guard $ty} else {dict set tracks $net $ty}
        }
        set gate_y [expr {$ty + 0.6}]
    }
    set diff_top [expr {$gate_y + $gtp + $wmax}]
    set ty [expr {$diff_top + 0.45}]
    foreach net $order {
        dict set tracks $net $ty
        set ty [expr {$ty + 0.5}]
    }
    set top_y [expr {$ty - 0.5 + 0.16}]
    if {$order eq {}} {set top_y [expr {$diff_top + 0.3}]}
    set x0 1e9
    set x1 -1e9
    foreach spec [dict get $r pieces] {
        set x0 [expr {min($x0, [contact_x $spec 0] - 0.5)}]
        set x1 [expr {max($x1, [contact_x $spec [dict get $spec nf]] + 1.0)}]
    }
    dict set r gtp $gtp
    dict set r rail $rail
    dict set r base $y
    dict set r tap_y $tap_y
    dict set r gate_y $gate_y
    dict set r diff_top $diff_top
    dict set r tracks $tracks
    dict set r under_guard $under_guard
    dict set r x0 $x0
    dict set r x1 $x1
    lappend placed_rows $r
    point $tap $tap_y
    if {$rail ne ""} {point $rail $gate_y}
    if {[dict exists $landing [dict get $r name]]} {
        foreach spec [dict get $r pieces] {
            if {"out" in [dict get $spec contacts]} {set drain_w [dict get $spec w]}
        }
        if {[dict get $landing [dict get $r name]] eq "top"} {
            dict set r land [expr {$gate_y + $gtp + $drain_w - 0.3}]
        } else {
            dict set r land [expr {$gate_y + $gtp + 0.45}]
        }
        lset placed_rows end $r
        point out [dict get $r land]
    }
    set previous_kind $kind
    set previous_well $tap
    set previous_top [expr {$diff_top + 0.6}]
    set y [expr {$top_y + 0.25}]
}
set rows $placed_rows
set rows_top $y

# trunks: one m3 column for each net that leaves its row
foreach r $rows {
    dict for {net ty} [dict get $r tracks] {point $net $ty}
}
set trunked {}
dict for {net ys} $trunk_points {
    set count [llength $ys]
    if {[lsearch $ports $net] >= 0} {incr count}
    if {$count > 1} {lappend trunked $net}
}

set rows_x1 -1e9
foreach r $rows {
    set rows_x1 [expr {max($rows_x1, [dict get $r x1])}]
}

# capacitor banks, two units across, beside the rows' top
proc unit {w l} {
    global units
    set key "$w $l"
    if {![dict exists $units $key]} {
        set name [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l]
        load $name
        select top cell
        dict set units $key [list $name {*}[box values]]
    }
    return [dict get $units $key]
}
set units {}
set banks {}
set cap_top $rows_top
foreach plate {va vaz} {
    set members {}
    foreach name [dict keys $devices] {
        if {[model $name] eq "sky130_fd_pr__cap_mim_m3_1" && [lindex [nets $name] 0] eq $plate} {
            lappend members $name
        }
    }
    set w [param [lindex $members 0] w]
    set l [param [lindex $members 0] l]
    set bottom [lindex [nets [lindex $members 0]] 1]
    foreach name $members {
        if {[param $name w] != $w || [param $name l] != $l || [lindex [nets $name] 1] ne $bottom} {
            error "$name differs from its bank"
        }
    }
    lassign [unit $w $l] cell ux0 uy0 ux1 uy1
    set across [expr {min(2, [llength $members])}]
    set down [expr {([llength $members] + $across - 1) / $across}]
    set uh [expr {($uy1 - $uy0) / 200.0}]
    set bank_top [expr {$cap_top - 1.5}]
    set bank_bottom [expr {$bank_top - $down * $uh - ($down - 1) * 2.0}]
    set strap_y [expr {$cap_top - 0.5}]
    dict set banks $plate [dict create members $members w $w l $l cell $cell unit [list $ux0 $uy0 $ux1 $uy1] \
        across $across down $down upper $bank_top lower $bank_bottom strap $strap_y bottom $bottom]
    point $plate $strap_y
    point $bottom [expr {($bank_top + $bank_bottom) / 2.0}]
    set cap_top [expr {$bank_bottom - 4.0}]
}

# column x for every trunk, shared where spans do not overlap
proc columns {nets x step} {
    global trunk_points
    set used {}
    set result {}
    foreach net $nets {
        set ys [dict get $trunk_points $net]
        set low [expr {[tcl::mathfunc::min {*}$ys] - 1.0}]
        set high [expr {[tcl::mathfunc::max {*}$ys] + 1.5}]
        set c 0
        while 1 {
            set free 1
            foreach span [lindex [concat $used {{}}] $c] {
                lassign $span a b
                if {$low < $b && $a < $high} {set free 0; break}
            }
            if {$free} break
            incr c
        }
        while {[llength $used] <= $c} {lappend used {}}
        lset used $c [concat [lindex $used $c] [list [list $low $high]]]
        dict set result $net [expr {$x + $c * $step}]
    }
    return [list $result [llength $used]]
}

set right_nets {}
set left_nets {}
foreach net $trunked {
    if {[lsearch $left $net] >= 0} {lappend left_nets $net} elseif {$net ni {vss va vaz out}} {lappend right_nets $net}
}
set pitch_m3 0.8

# vaz with vdd beside it, away from the ota's inner nodes
set right_nets [concat vaz vdd [lsearch -all -inline -not -exact $right_nets vdd]]
lassign [columns $right_nets [expr {$rows_x1 + 2.0}] $pitch_m3] column count
set va_x [expr {$rows_x1 + 2.0 + $count * $pitch_m3 + 0.2}]
set vss_x [expr {$va_x + $pitch_m3 + 0.3}]
dict set column va $va_x
dict set column vss $vss_x
dict set column out $out_x

# left columns of each switch group, the inputs and vsel nearest the switches, so that their
# tracks cross no phase column
dict for {name order} $column_order {
    set left_x 1e9
    set nets {}
    foreach r $rows {
        if {![dict exists $group [dict get $r name]] || [dict get $group [dict get $r name]] ne $name} continue
        set left_x [expr {min($left_x, [dict get $r x0] - 2.0)}]
        foreach net [dict keys [dict get $r tracks]] {
            if {$net in $left_nets && $net ni $nets} {lappend nets $net}
        }
    }
    set inputs {}
    foreach net $left_nets {
        if {$net in $nets && $net ni $phases && $net ne "vsel"} {lappend inputs $net}
    }
    if {"vsel" in $nets} {set inputs [concat vsel $inputs]}
    lassign [columns $inputs $left_x -$pitch_m3] left_column count
    set column [dict merge $column $left_column]
    set x [expr {$left_x - ($count - 1) * $pitch_m3}]
    foreach net $order {
        set x [expr {$x - $pitch_m3}]
        if {$net ne "-"} {dict set column $net $x}
    }
    foreach net $nets {
        if {$net in $phases && $net ni $order} {error "no column for $net"}
    }
}
foreach net $left_nets {
    if {![dict exists $column $net]} {error "$net leaves a row of no switch group"}
}

# drawing

cellname create $top
load $top
box values 0 0 0 0

set generated {}
proc generate {spec} {
    global generated
    set kind [dict get $spec model]
    set params [list w [dict get $spec w] l [dict get $spec l] nf [dict get $spec nf] \
        guard 0 topc 0 botc 1]
    set key "$kind $params"
    if {![dict exists $generated $key]} {
        dict set generated $key [magic::gencell_makecell sky130::$kind {*}$params]
        load [dict get $generated $key]
    }
    return [dict get $generated $key]
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}
proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal3 [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
    rect metal4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

set track_extent {}
proc reach {net row x} {
    global track_extent
    set key "$row $net"
    if {[dict exists $track_extent $key]} {
        lassign [dict get $track_extent $key] a b
        dict set track_extent $key [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        dict set track_extent $key [list $x $x]
    }
}

set wells {}
set well_net ""
foreach r $rows {
    set name [dict get $r name]
    set kind [dict get $r kind]
    set tap [dict get $r tap]
    set tracks [dict get $r tracks]
    set tap_y [dict get $r tap_y]
    set gate_y [dict get $r gate_y]
    set x0 [dict get $r x0]
    set x1 [dict get $r x1]

    # devices
    set rail_from ""
    set rail_to ""
    foreach spec [dict get $r pieces] {
        set cell [generate $spec]
        load $top
        set w [dict get $spec w]
        set center_y [expr {$gate_y + [dict get $r gtp] + $w / 2.0}]
        box values 0 0 0 0
        getcell $cell child 0 0 parent [um [dict get $spec x]] [um $center_y]
        set nf [dict get $spec nf]
        set first [contact_x $spec 0]
        set last [contact_x $spec $nf]
        if {[dict get $spec dummy]} {
            rect metal1 [expr {$first - 0.13}] [expr {$tap_y - 0.115}] [expr {$last + 0.13}] [expr {$center_y + $w / 2.0}]
            continue
        }
        set i 0
        foreach net [dict get $spec contacts] {
            if {[dict exists $tracks $net]} {
                set cx [contact_x $spec $i]
                set ty [dict get $tracks $net]
                rect metal1 [expr {$cx - 0.13}] $center_y [expr {$cx + 0.13}] [expr {$ty + 0.16}]
                via1 $cx $ty
                reach $net $name $cx
            } elseif {$net eq "out" && [dict exists $r land]} {
                set cx [contact_x $spec $i]
                if {abs($cx - [dict get $column out]) > 0.001} {error "out contact off its column in $name"}
                via1 $cx [dict get $r land]
                via2 $cx [dict get $r land]
            }
            incr i
        }
        set gate [dict get $spec gate]
        set riser [expr {$last + 0.29}]
        rect metal1 [expr {$first + 0.145}] [expr {$gate_y - 0.115}] [expr {$riser + 0.26}] [expr {$gate_y + 0.115}]
        if {$rail_from eq ""} {set rail_from [expr {$first + 0.145}]}
        set rail_to [expr {$riser + 0.26}]
        if {[dict get $r rail] eq "" && [dict exists $tracks $gate]} {
            set ty [dict get $tracks $gate]
            rect metal1 $riser $gate_y [expr {$riser + 0.26}] [expr {$ty + 0.16}]
            via1 [expr {$riser + 0.13}] $ty
            reach $gate $name [expr {$riser + 0.13}]
        }
    }

    # gate rail, over the dummy on m2 to its column
    set rail [dict get $r rail]
    if {$rail ne ""} {
        rect metal1 $rail_from [expr {$gate_y - 0.115}] $rail_to [expr {$gate_y + 0.115}]
        if {[lsearch $trunked $rail] >= 0} {
            set jx [expr {$rail_to - 0.13}]
            set cx [dict get $column $rail]
            via1 $jx $gate_y
            rect metal2 [expr {min($jx, $cx) - 0.19}] [expr {$gate_y - 0.14}] [expr {max($jx, $cx) + 0.19}] [expr {$gate_y + 0.14}]
            via2 $cx $gate_y
        }
    }

    # tap stripe, with its own column contact
    set tap_diff [expr {$kind eq "p" ? "nsd" : "psd"}]
    set tap_contact [expr {$kind eq "p" ? "nsc" : "psc"}]
    rect $tap_diff $x0 [expr {$tap_y - 0.205}] $x1 [expr {$tap_y + 0.205}]
    rect $tap_contact [expr {$x0 + 0.12}] [expr {$tap_y - 0.085}] [expr {$x1 - 0.12}] [expr {$tap_y + 0.085}]
    rect li [expr {$x0 + 0.04}] [expr {$tap_y - 0.085}] [expr {$x1 - 0.04}] [expr {$tap_y + 0.085}]
    rect mcon [expr {$x0 + 0.12}] [expr {$tap_y - 0.085}] [expr {$x1 - 0.12}] [expr {$tap_y + 0.085}]
    rect metal1 [expr {$x0 + 0.06}] [expr {$tap_y - 0.115}] [expr {$x1 - 0.06}] [expr {$tap_y + 0.115}]
    set cx [dict get $column $tap]
    rect metal1 [expr {min($x0 + 0.06, $cx - 0.3)}] [expr {$tap_y - 0.115}] [expr {max($x1 - 0.06, $cx + 0.3)}] [expr {$tap_y + 0.115}]
    via1 $cx $tap_y
    via2 $cx $tap_y

    if {$kind eq "p"} {
        set edge [list [expr {$x0 - 0.3}] [dict get $r base] [expr {$x1 + 0.3}] [expr {[dict get $r diff_top] + 0.6}]]
        if {$well_net eq $tap} {
            lassign [lindex $wells end] a b c d
            lset wells end [list [expr {min($a, [lindex $edge 0])}] $b [expr {max($c, [lindex $edge 2])}] [lindex $edge 3]]
        } else {
            lappend wells $edge
        }
        set well_net $tap
    } else {
        set well_net ""
    }

    # shield tracks among the phase lines out to their columns and over the tap, tied to the tap
    set guards [dict get $r under_guard]
    if {$guards ne {}} {
        set gx0 [expr {$x0 + 0.03}]
        foreach net [dict keys $tracks] {
            if {$net in $phases} {set gx0 [expr {min($gx0, [dict get $column $net] - 0.5)}]}
        }
        foreach gy [concat $tap_y $guards] {
            rect metal2 $gx0 [expr {$gy - 0.14}] [expr {$x1 + 0.66}] [expr {$gy + 0.14}]
            foreach gx [list [expr {$x0 + 0.19}] [expr {$x1 + 0.5}]] {
                via1 $gx $gy
            }
        }
        foreach gx [list [expr {$x0 + 0.19}] [expr {$x1 + 0.5}]] {
            rect metal1 [expr {$gx - 0.13}] $tap_y [expr {$gx + 0.13}] [lindex $guards end]
        }
    }

    # tracks to their columns, the shield over the whole row
    dict for {net ty} $tracks {
        if {[dict exists $shield $name] && [dict get $shield $name] eq $net} {
            reach $net $name [expr {$x0 + 0.2}]
            reach $net $name [expr {$x1 - 0.2}]
        }
        if {[lsearch $trunked $net] >= 0} {
            set cx [dict get $column $net]
            reach $net $name $cx
            via2 $cx $ty
        }
        lassign [dict get $track_extent "$name $net"] a b
        rect metal2 [expr {$a - 0.3}] [expr {$ty - 0.14}] [expr {$b + 0.3}] [expr {$ty + 0.14}]
    }
}
foreach well $wells {rect nwell {*}$well}

# sampling and auto-zero capacitors, bottom plates on vss or cm
set cap_x [expr {$vss_x + 4.0}]
dict for {plate bank} $banks {
    dict with bank {
        lassign $unit ux0 uy0 ux1 uy1
        set uw [expr {($ux1 - $ux0) / 200.0}]
        set uh [expr {($uy1 - $uy0) / 200.0}]
        set right [expr {$cap_x + $across * $uw + ($across - 1) * 2.0}]
        set straps {}
        for {set i 0} {$i < [llength $members]} {incr i} {
            set col [expr {$i % $across}]
            set rank [expr {$i / $across}]
            set ox [expr {$cap_x + $col * ($uw + 2.0) - $ux0 / 200.0}]
            set oy [expr {$upper - $rank * ($uh + 2.0) - $uy1 / 200.0}]
            box values 0 0 0 0
            getcell $cell child 0 0 parent [um $ox] [um $oy]
            # top plate centre, from the kit's 0.2 um margin of the bottom plate
            set plate_x [expr {$ox + $ux0 / 200.0 + 0.2 + $w / 2.0}]
            if {$rank == $down - 1} {
                rect metal4 [expr {$plate_x - 0.5}] [expr {$oy + $l / 2.0 - 1.5}] [expr {$plate_x + 0.5}] [expr {$strap + 0.3}]
            }
            lappend straps $plate_x
        }
        rect metal3 $cap_x $lower $right $upper
        set mid [expr {($upper + $lower) / 2.0}]
        if {$bottom eq "vss"} {
            rect metal3 [expr {$vss_x - 0.19}] [expr {$mid - 1.0}] [expr {$cap_x + 0.5}] [expr {$mid + 1.0}]
        } else {
            # to its column on metal4, over the va and vss columns
            set jx [expr {$cap_x - 2.0}]
            set bx [dict get $column $bottom]
            rect metal3 [expr {$jx - 0.21}] [expr {$mid - 1.0}] [expr {$cap_x + 0.5}] [expr {$mid + 1.0}]
            via3 $jx $mid
            rect metal4 [expr {$bx - 0.3}] [expr {$mid - 0.3}] [expr {$jx + 0.3}] [expr {$mid + 0.3}]
            via3 $bx $mid
        }
        set px [dict get $column $plate]
        rect metal4 [expr {$px - 0.3}] [expr {$strap - 0.3}] [expr {[tcl::mathfunc::max {*}$straps] + 0.5}] [expr {$strap + 0.3}]
        via3 $px $strap
    }
}

# trunks and port labels
foreach net $trunked {
    set x [dict get $column $net]
    set ys [dict get $trunk_points $net]
    set low [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    if {[lsearch $ports $net] >= 0} {set high [expr {$high + 1.0}]}
    rect metal3 [expr {$x - 0.19}] $low [expr {$x + 0.19}] $high
}
set index 1
foreach port $ports {
    set x [dict get $column $port]
    set high [expr {[tcl::mathfunc::max {*}[dict get $trunk_points $port]] + 1.3}]
    box values [um [expr {$x - 0.19}]] [um [expr {$high - 0.8}]] [um [expr {$x + 0.19}]] [um $high]
    label $port c metal3
    port $port make $index
    incr index
}

# output
select top cell
set bbox [box values]
puts "eritau_core: [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 200.0}] x [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 200.0}] um"
drc style drc(full)
drc check
drc catchup
puts "magic drc: [drc list count total]"
gds write [file join $build $top.gds]
quit -noprompt
