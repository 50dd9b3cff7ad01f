# follower_amp core layout

# Devices
# Instance as in the leaf netlists, kit model, drain, gate, source and body
# nets, and the group that places it. W, L and fingers are read from the leaf
# netlists (build/layout/sizes.tcl). The leaves share no inner net name, so
# their nets keep their own names here.
#   name         model          drain    gate     source   body     group
set devices {
    XMN1         nfet_01v8_lvt  dn1      inn      cn       cn       pair_n
    XMN2         nfet_01v8_lvt  dn2      inp      cn       cn       pair_n
    XMP1         pfet_01v8_lvt  dp1      inn      cp       cp       pair_p
    XMP2         pfet_01v8_lvt  dp2      inp      cp       cp       pair_p
    XMTAILN      nfet_01v8      cn       tailn    vss      vss      input_n
    XMTAILP      pfet_01v8      cp       tailp    vdd      vdd      tail_p
    XMSWITCHN    nfet_01v8      mp       switchn  cn       vss      input_n
    XMSWITCHP    pfet_01v8      mn       switchp  cp       vdd      misc_p
    XMMIRN_IN    nfet_01v8      mn       mn       vss      vss      mirror_n
    XMMIRN_OUT   nfet_01v8      cn       mn       vss      vss      mirror_n
    XMMIRP_IN    pfet_01v8      mp       mp       vdd      vdd      mirror_p
    XMMIRP_OUT   pfet_01v8      cp       mp       vdd      vdd      mirror_p

    XMREF        nfet_01v8      ibias    ibias    vss      vss      bias_n
    XMSK_TP      nfet_01v8      tailp    ibias    vss      vss      bias_n
    XMSK_SRC     nfet_01v8      srcp     ibias    vss      vss      bias_n
    XMSK_FP      nfet_01v8      floatp   ibias    vss      vss      bias_n
    XMSK_SWP     nfet_01v8      switchp  ibias    vss      vss      bias_n
    XMSK_CP      nfet_01v8      cascp    ibias    vss      vss      bias_n
    XMTN_REF     nfet_01v8      tailn    tailn    vss      vss      bias_n
    XMTN_REP     nfet_01v8      sna      tailn    vss      vss      bias_n
    XMSWN_REP    nfet_01v8      switchn  switchn  sna      vss      bias_n
    XMCN_REP     nfet_01v8      cnx      cnx      vss      vss      bias_n
    XMFN_REP     nfet_01v8_lvt  floatn   floatn   fna      vss      bias_n
    XMO2_REP     nfet_01v8_lvt  fna      fna      vss      vss      bias_n
    XMTP_REF     pfet_01v8      tailp    tailp    vdd      vdd      tail_p
    XMSO_TN      pfet_01v8      tailn    tailp    vdd      vdd      tail_p
    XMSO_CN      pfet_01v8      cascn    tailp    vdd      vdd      tail_p
    XMSO_FN      pfet_01v8      floatn   tailp    vdd      vdd      tail_p
    XMSO_SWN     pfet_01v8      switchn  tailp    vdd      vdd      tail_p
    XMTP_REP     pfet_01v8      spa      tailp    vdd      vdd      tail_p
    XMSWP_REP    pfet_01v8      switchp  switchp  spa      vdd      misc_p
    XMCP_REP     pfet_01v8      cpx      cpx      vdd      vdd      misc_p
    XMO1_REP     pfet_01v8_lvt  fpa      fpa      vdd      vdd      misc_p
    XMSRC_REF    pfet_01v8      srcp     srcp     vdd      vdd      source_ref
    XMFP_REP     pfet_01v8_lvt  floatp   floatp   fpa      fpa      float_rep

    XMSRC1       pfet_01v8      dn1      srcp     vdd      vdd      source
    XMSRC2       pfet_01v8      dn2      srcp     vdd      vdd      source
    XMCP1        pfet_01v8      x1       cascp    dn1      vdd      misc_p
    XMCP2        pfet_01v8      gp       cascp    dn2      vdd      misc_p
    XMFLP1       pfet_01v8_lvt  y1       floatp   x1       x1       float_p
    XMFLN1       nfet_01v8_lvt  x1       floatn   y1       vss      sum_n
    XMABP        pfet_01v8_lvt  gn       floatp   gp       gp       class_ab_p
    XMABN        nfet_01v8_lvt  gp       floatn   gn       vss      sum_n
    XMCN1        nfet_01v8      y1       cascn    dp1      vss      sum_n
    XMCN2        nfet_01v8      gn       cascn    dp2      vss      sum_n
    XMM1         nfet_01v8      dp1      y1       vss      vss      sum_mirror
    XMM2         nfet_01v8      dp2      y1       vss      vss      sum_mirror

    XMO1         pfet_01v8_lvt  out      gp       vdd      vdd      output_p
    XMO2         nfet_01v8_lvt  out      gn       vss      vss      output_n
}

# Capacitors and resistors
# A capacitor lists its top plate first. Resistor bodies lie on the substrate.
# A resistor's L and a capacitor's W and L are read from the leaf netlists.
#   name         model              plus     minus      group
set passives {
    XC1          cap_mim_m3_1       gp       miller_p   miller_c
    XC2          cap_mim_m3_1       gn       miller_n   miller_c
    XR1          res_high_po_1p41   out      miller_p   miller_r
    XR2          res_high_po_1p41   out      miller_n   miller_r
    XRCP         res_high_po_0p35   cascp    cpx        bias_r
    XRCN         res_high_po_0p35   cnx      cascn      bias_r
}

# Matched groups
# Each holds two devices of one model, L and finger width. The fourth field is
# the net of a dummy finger at each end of every row, or "-" for none.
# centroid: one row of pairs of fingers, mirrored about the middle
# interdigit: alternating pairs of fingers, each row starting with the other
#   device and holding as many pairs of one device as of the other
# ratio: the smaller device of a mirror between two halves of the larger
# Any other group gets one strip of diffusion for each of its devices.
set groups {
    pair_n      centroid    1   cn
    pair_p      centroid    1   cp
    mirror_n    ratio       1   -
    mirror_p    ratio       1   -
    source      interdigit  2   -
    sum_mirror  interdigit  1   -
}

# Floorplan
# Bands from the bottom up, islands from the left. An island is one ring of
# kind psub (nfets on the substrate), nwell, iso (nfets in a p-well inside deep
# n-well), res (standing resistors) or cap, and holds groups, or one row of a
# group as group/row. A fourth field stretches the island over that many
# bands, at their right-hand end. Keep an iso island among psub and res
# islands, because its deep n-well must stay 4.5 um from any other n-well.
set floorplan {
    {
        {iso_pair    iso    {pair_n}}
        {n_input     psub   {input_n mirror_n}}
        {n_fold      psub   {sum_n}}
        {n_out       psub   {output_n}}
        {r_bias      res    {bias_r}       3}
    }
    {
        {n_bias      psub   {bias_n}}
        {n_sum       psub   {sum_mirror}}
    }
    {
        {p_pair      nwell  {pair_p}}
        {p_misc      nwell  {mirror_p misc_p}}
    }
    {
        {p_tail      nwell  {tail_p source_ref}}
        {p_out       nwell  {output_p}}
        {p_float     nwell  {float_p}}
        {p_class_ab  nwell  {class_ab_p}}
        {p_float_rep nwell  {float_rep}}
    }
    {
        {p_source_0  nwell  {source/0}}
        {c_miller    cap    {miller_c}     2}
        {r_miller    res    {miller_r}     2}
    }
    {
        {p_source_1  nwell  {source/1}}
    }
}

# Port order of follower_amp, and the net of the substrate
set ports {inp inn out ibias vdd vss}
set substrate vss

# Wiring rules (um)
set rule(track_width)   0.30
set rule(track_pitch)   0.45
set rule(stub_width)    0.26
set rule(trunk_width)   0.40
set rule(trunk_pitch)   0.80
set rule(channel_gap)   0.50
set rule(strip_gap)     0.80
set rule(vt_gap)        1.40  ;# between strips of different models
set rule(ring_x)        0.60
set rule(ring_y)        0.55
set rule(island_gap)    1.60  ;# clears n-well to n-well spacing
set rule(res_gap)       2.00
set rule(res_ring)      1.00
set rule(cap_gap)       2.50
set rule(iso_gap)       0.70  ;# p-tap ring to the n-well ring inside deep n-well

# Geometry

proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc paint_rect {layer x0 y0 x1 y1} {
    set x0 [grid $x0]; set y0 [grid $y0]; set x1 [grid $x1]; set y1 [grid $y1]
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc centred_rect {layer x y width height} {
    paint_rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

proc via1_at {x y} {
    centred_rect m1 $x $y 0.26 0.38
    centred_rect m2 $x $y 0.38 0.30
    centred_rect via1 $x $y 0.26 0.26
}

proc via2_at {x y} {
    centred_rect m2 $x $y 0.48 0.30
    centred_rect m3 $x $y 0.40 0.48
    centred_rect via2 $x $y 0.28 0.28
}

proc via3_at {x y} {
    centred_rect m3 $x $y 0.60 0.60
    centred_rect m4 $x $y 0.60 0.60
    centred_rect via3 $x $y 0.32 0.32
}

# Rectangles of a saved cell in um, by layer
proc read_cell {cell} {
    set scale 0.005
    set rects [dict create]
    set layer ""
    set file [open $cell.mag r]
    while {[gets $file line] >= 0} {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} {
            set scale [expr {0.01 * $a / $b}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
            if {$layer ne "checkpaint"} {
                dict lappend rects $layer [list [expr {$x0 * $scale}] [expr {$y0 * $scale}] \
                    [expr {$x1 * $scale}] [expr {$y1 * $scale}]]
            }
        }
    }
    close $file
    return $rects
}

proc bbox_of {rectlist} {
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    foreach r $rectlist {
        lassign $r a b c d
        set x0 [expr {min($x0, $a)}]; set y0 [expr {min($y0, $b)}]
        set x1 [expr {max($x1, $c)}]; set y1 [expr {max($y1, $d)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

proc all_rects {rects} {
    set all {}
    dict for {layer list} $rects {lappend all {*}$list}
    return $all
}

# Kit devices, one cell for each parameter set
set generated [dict create]
set scratch 0
proc generate {device params} {
    global generated scratch
    set key "$device $params"
    if {[dict exists $generated $key]} {return [dict get $generated $key]}
    incr scratch

    # Draw at the origin and keep only the cell
    set inst scratch_$scratch
    box 0um 0um 0um 0um
    select clear
    magic::gencell sky130::$device $inst {*}$params
    set cell [instance list celldef $inst]
    if {$cell eq ""} {error "the generator drew no $device for {$params}"}
    select clear
    select cell $inst
    delete
    select clear

    # Rename the cell at once. The toolkit names a cell by a short hash of its
    # parameters, and on a clash the next device is drawn into the older cell.
    set name [string map {sky130_fd_pr__ {}} $device]_$scratch
    cellname rename $cell $name
    set cell $name

    # Save it, to be read back
    load $cell
    save $cell
    load follower_amp
    dict set generated $key $cell
    return $cell
}

# Place a cell with its own origin at x y, on the 5 nm internal grid
proc place {cell name x y} {
    box 0um 0um 0um 0um
    select clear
    getcell $cell child 0 0 parent [expr {round($x * 200)}] [expr {round($y * 200)}]
    identify $name
    select clear
}

# Tables

proc read_tables {} {
    global devices passives groups device passive group_rule
    set device [dict create]
    foreach {name type drain gate source body group} $devices {
        if {[dict exists $device $name]} {error "device $name is listed twice"}
        dict set device $name [dict create type $type d $drain g $gate s $source b $body group $group]
    }
    set passive [dict create]
    foreach {name kind plus minus group} $passives {
        if {[dict exists $passive $name] || [dict exists $device $name]} {error "$name is listed twice"}
        dict set passive $name [dict create kind $kind plus $plus minus $minus group $group]
    }
    set group_rule [dict create]
    foreach {name kind rows dummy} $groups {
        dict set group_rule $name [dict create kind $kind rows $rows dummy $dummy]
    }
}

# Sizes of every device and passive from the leaf netlists
#
# The tables and the leaves must name the same instances, so a device added to
# or dropped from a leaf stops the layout rather than leaving it out or
# drawing a stale one.
proc read_sizes {path} {
    global device passive sizes
    if {![file exists $path]} {error "no $path, which layout/sizes.py writes from the leaf netlists"}
    uplevel #0 [list source $path]

    # Match the instances both ways
    set listed [concat [dict keys $device] [dict keys $passive]]
    set unread {}
    foreach name $listed {
        if {![dict exists $sizes $name]} {lappend unread $name}
    }
    set unplaced {}
    dict for {name read} $sizes {
        if {$name ni $listed} {lappend unplaced "$name ([dict get $read leaf])"}
    }
    if {[llength $unread] > 0} {
        error "the leaf netlists lack [join $unread {, }], which the tables hold"
    }
    if {[llength $unplaced] > 0} {
        error "the tables lack [join $unplaced {, }], which the leaf netlists hold"
    }

    # Fill in the sizes, once the models agree
    dict for {name row} $device {
        set read [dict get $sizes $name]
        if {[dict get $read model] ne [dict get $row type]} {
            error "$name is a [dict get $read model] in [dict get $read leaf] but a [dict get $row type] in the tables"
        }
        set nf [dict get $read nf]
        if {$nf < 1 || $nf != int($nf)} {error "device $name has nf $nf"}
        foreach key {w l} {dict set device $name $key [dict get $read $key]}
        dict set device $name nf [expr {int($nf)}]
    }
    dict for {name row} $passive {
        set read [dict get $sizes $name]
        if {[dict get $read model] ne [dict get $row kind]} {
            error "$name is a [dict get $read model] in [dict get $read leaf] but a [dict get $row kind] in the tables"
        }
        dict set passive $name size [dict remove $read leaf model]
    }
    puts "layout: sizes of [dict size $sizes] instances from $path"
}

# Names in a group, from the device table or, with "passive", the passives
proc members {group {table device}} {
    upvar #0 $table rows
    set list {}
    dict for {name row} $rows {
        if {[dict get $row group] eq $group} {lappend list $name}
    }
    return $list
}

# Finger arrangement

proc repeat {item count} {
    set list {}
    for {set i 0} {$i < $count} {incr i} {lappend list $item}
    return $list
}

# Two fingers for each entry
proc doubled {order} {
    set fingers {}
    foreach name $order {lappend fingers $name $name}
    return $fingers
}

# Rows of fingers of a matched group
proc arrange {group} {
    global device group_rule
    set kind [dict get $group_rule $group kind]
    set rows [dict get $group_rule $group rows]
    set names [members $group]
    if {[llength $names] != 2} {error "group $group needs two devices, has $names"}
    lassign $names a b
    set nfa [dict get $device $a nf]
    set nfb [dict get $device $b nf]
    set result {}
    switch $kind {
        centroid {
            if {$rows != 1} {error "group $group: a common centroid has one row"}
            if {$nfa != $nfb || $nfa % 4 != 0} {
                error "group $group needs equal fingers in fours ($a $nfa, $b $nfb)"
            }
            set half {}
            for {set i 0} {$i < $nfa / 2} {incr i} {
                lappend half [expr {$i % 2 == 0 ? $a : $b}]
            }
            lappend result [doubled [concat $half [lreverse $half]]]
        }
        interdigit {
            if {$nfa != $nfb || $nfa % 2 != 0 || $nfa / 2 < $rows} {
                error "group $group needs equal fingers in pairs, at least one on each of $rows rows ($a $nfa, $b $nfb)"
            }
            # Spread the pairs over the rows, the first rows taking one more
            set pairs [expr {$nfa / 2}]
            for {set r 0} {$r < $rows} {incr r} {
                set order [expr {$r % 2 == 0 ? [list $a $b] : [list $b $a]}]
                set count [expr {$pairs / $rows + ($r < $pairs % $rows ? 1 : 0)}]
                lappend result [doubled [concat {*}[repeat $order $count]]]
            }
        }
        ratio {
            if {$rows != 1} {error "group $group: a ratio group has one row"}
            if {$nfa > $nfb} {lassign [list $b $a $nfb $nfa] a b nfa nfb}
            if {$nfb % 2 != 0} {error "group $group needs an even count of fingers for $b"}
            lappend result [concat [repeat $b [expr {$nfb / 2}]] [repeat $a $nfa] \
                [repeat $b [expr {$nfb / 2}]]]
        }
        default {error "group $group has an unknown arrangement $kind"}
    }
    if {[dict get $group_rule $group dummy] ne "-"} {
        set result [lmap row $result {concat dummy $row dummy}]
    }
    return $result
}

# Smallest W or L of a finger that the kit's generator draws as asked
#
# The generator widens a smaller finger to its minimum and only says so on
# stderr, which LVS would catch much later, so the script checks first.
proc kit_minimum {type key} {
    return [dict get [sky130::sky130_fd_pr__${type}_defaults] $key]
}

# Shortest L at which the gate contacts of neighbouring fingers fit in a row
#
# The contact poly of one finger must keep poly spacing from the next, and
# fingers sit L plus twice the gate to diffusion contact distance apart.
proc row_contact_lmin {} {
    set rules $sky130::ruleset
    return [grid [expr {[dict get $rules contact_size] + 2 * [dict get $rules poly_surround] +
        [dict get $rules poly_spacing] - 2 * [dict get $rules gate_to_diffcont]}]]
}

# Net of each contact column, from the left
#
# Fingers of two devices can share a column only on a common net, so a group
# that cannot be walked this way is refused rather than drawn open.
proc assign_columns {fingers dummy} {
    global device
    foreach start {s d} {
        set first [lindex $fingers 0]
        if {$first eq "dummy"} {
            set net $dummy
        } else {
            set net [dict get $device $first $start]
        }
        set columns [list $net]
        set ok 1
        foreach finger $fingers {
            if {$finger eq "dummy"} {
                set ends [list $dummy $dummy]
            } else {
                set ends [list [dict get $device $finger s] [dict get $device $finger d]]
            }
            if {$net eq [lindex $ends 0]} {
                set net [lindex $ends 1]
            } elseif {$net eq [lindex $ends 1]} {
                set net [lindex $ends 0]
            } else {
                set ok 0
                break
            }
            lappend columns $net
        }
        if {$ok} {return $columns}
    }
    error "fingers {$fingers} cannot share their diffusion"
}

# Strips of diffusion for a group, or for one row as group/row
proc strips_of {ref} {
    global device group_rule
    set row_index ""
    regexp {^([^/]+)/(\d+)$} $ref -> ref row_index
    set strips {}
    if {[dict exists $group_rule $ref]} {
        set dummy [dict get $group_rule $ref dummy]
        set rows [arrange $ref]
        for {set r 0} {$r < [llength $rows]} {incr r} {
            if {$row_index ne "" && $r != $row_index} {continue}
            lappend strips [make_strip ${ref}_$r [lindex $rows $r] $dummy]
        }
    } else {
        foreach name [members $ref] {
            lappend strips [make_strip $name [repeat $name [dict get $device $name nf]] -]
        }
    }
    return $strips
}

# One kit device with a finger for each entry, and its contacts read back
proc make_strip {name fingers dummy} {
    global device
    set model [lsearch -inline -not -exact $fingers dummy]
    set type [dict get $device $model type]
    set l [dict get $device $model l]
    set unit [expr {double([dict get $device $model w]) / [dict get $device $model nf]}]
    foreach finger [lsort -unique $fingers] {
        if {$finger eq "dummy"} {continue}
        set a [dict get $device $finger]
        if {[dict get $a type] ne $type || [dict get $a l] != $l ||
            abs(double([dict get $a w]) / [dict get $a nf] - $unit) > 0.001} {
            error "strip $name mixes $finger and $model, which differ in type, L or finger width"
        }
    }
    set gates {}
    foreach finger $fingers {
        lappend gates [expr {$finger eq "dummy" ? $dummy : [dict get $device $finger g]}]
    }

    # Round the finger to the 5 nm grid, since W over nf from the leaves need
    # not fall on it, and say what was drawn. L is the leaf's own and must be
    # on the grid already.
    set finger_width [grid $unit]
    if {abs($finger_width - $unit) > 1e-6} {
        puts [format "layout: strip %s has fingers of W %.3f um for %.4f um, to the 5 nm grid" \
            $name $finger_width $unit]
    }
    if {abs([grid $l] - $l) > 1e-6} {error "strip $name has fingers of L $l um, off the 5 nm grid"}
    foreach {key value} [list wmin $finger_width lmin $l] {
        if {$value < [kit_minimum $type $key]} {
            error "strip $name has fingers of W $finger_width and L $l, under the kit's $key of [kit_minimum $type $key] um"
        }
    }

    # Draw gate contacts on top only, so that sources and drains leave below
    #
    # Below its own min_allc of 0.26 um the generator alternates the gate
    # contacts between top and bottom whatever topc and botc say, and a bottom
    # contact shorts the source and drain stubs. Turn that off with min_allc
    # 0, and make room for the row with min_effl, below which the generator
    # spaces fingers as if they were that long.
    set params [list w $finger_width l $l nf [llength $fingers] guard 0 topc 1 botc 0 \
        min_allc 0 min_effl [row_contact_lmin] full_metal 1 viasrc 100 viadrn 100 viagate 100]
    set cell [generate sky130_fd_pr__$type $params]

    # Read back contact columns and gate contacts
    set rects [read_cell $cell]
    set diffc [expr {[string match n* $type] ? "ndiffc" : "pdiffc"}]
    set columns [lsort -real -index 0 [lmap r [dict get $rects $diffc] {
        lassign $r x0 y0 x1 y1
        list [expr {($x0 + $x1) / 2.0}] $y0 $y1
    }]]
    set pads [lsort -real -index 0 [lmap r [dict get $rects polycont] {
        lassign $r x0 y0 x1 y1
        list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]
    }]]
    if {[llength $columns] != [llength $fingers] + 1 || [llength $pads] != [llength $fingers]} {
        error "strip $name: the generator drew [llength $columns] contacts and [llength $pads] gates"
    }

    # Check that every gate contact lies above the diffusion
    set diffusion_top [tcl::mathfunc::max {*}[lmap column $columns {lindex $column 2}]]
    foreach pad $pads {
        if {[lindex $pad 1] < $diffusion_top} {
            error "strip $name: the generator drew a gate contact below the diffusion"
        }
    }
    return [dict create name $name cell $cell type $type fingers $fingers \
        nets [assign_columns $fingers $dummy] gates $gates \
        columns $columns pads $pads bbox [bbox_of [all_rects $rects]]]
}

# Islands
# Each island is planned in its own frame: what it holds, its ring and
# outline, and where each net leaves it, up to the gate channel or down to the
# source and drain channel.

proc grow {rect dx {dy ""}} {
    if {$dy eq ""} {set dy $dx}
    lassign $rect x0 y0 x1 y1
    return [list [expr {$x0 - $dx}] [expr {$y0 - $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

proc shift {rect dx dy} {
    lassign $rect x0 y0 x1 y1
    return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

proc plan_island {entry} {
    global rule device substrate
    lassign $entry name kind refs
    set items {}
    set bodies {}
    set exits {}
    set cursor 0.0
    set last_type ""
    switch $kind {
        psub - nwell - iso {
            # Strips side by side, contact tops aligned
            foreach ref $refs {
                foreach strip [strips_of $ref] {
                    set type [dict get $strip type]
                    if {$last_type ne ""} {
                        set gap [expr {$type eq $last_type ? $rule(strip_gap) : $rule(vt_gap)}]
                        set cursor [expr {$cursor + $gap}]
                    }
                    set last_type $type
                    foreach finger [dict get $strip fingers] {
                        if {$finger eq "dummy"} {continue}
                        set body [dict get $device $finger b]
                        if {$body ni $bodies} {lappend bodies $body}
                    }
                    lassign [dict get $strip bbox] bx0 by0 bx1 by1
                    set top -1e9
                    foreach column [dict get $strip columns] {set top [expr {max($top, [lindex $column 2])}]}
                    set dx [grid [expr {$cursor - $bx0}]]
                    set dy [grid [expr {-$top}]]
                    lappend items [dict create kind mos cell [dict get $strip cell] \
                        name [dict get $strip name] x $dx y $dy \
                        bbox [shift [dict get $strip bbox] $dx $dy]]
                    foreach column [dict get $strip columns] net [dict get $strip nets] {
                        lassign $column x y0 y1
                        lappend exits [list down $net [expr {$x + $dx}] [expr {$y0 + $dy + 0.1}] m1]
                    }
                    foreach pad [dict get $strip pads] net [dict get $strip gates] {
                        lassign $pad x y
                        lappend exits [list up $net [expr {$x + $dx}] [expr {$y + $dy}] m1]
                    }
                    set cursor [expr {$cursor + $bx1 - $bx0}]
                }
            }
        }
        res {
            foreach ref $refs {
                foreach member [members $ref passive] {
                    lassign [plan_resistor $member $cursor] item item_exits width
                    lappend items $item
                    lappend exits {*}$item_exits
                    set cursor [expr {$cursor + $width + $rule(res_gap)}]
                }
            }
        }
        cap {
            foreach ref $refs {
                foreach member [members $ref passive] {
                    lassign [plan_capacitor $member $cursor] item item_exits width
                    lappend items $item
                    lappend exits {*}$item_exits
                    set cursor [expr {$cursor + $width + $rule(cap_gap)}]
                }
            }
        }
        default {error "island $name has an unknown kind $kind"}
    }
    # One body for each ring
    switch $kind {
        psub - res {lappend bodies $substrate}
        cap {lappend bodies -}
    }
    set bodies [lsort -unique $bodies]
    if {[llength $bodies] != 1} {error "island $name holds devices with the bodies $bodies"}
    set body [lindex $bodies 0]
    set content [bbox_of [lmap item $items {dict get $item bbox}]]
    set island [dict create name $name kind $kind body $body items $items content $content]

    # Rings, wells and the body ties
    switch $kind {
        psub - nwell {
            set ring [grid_rect [grow $content $rule(ring_x) $rule(ring_y)]]
            dict set island ring $ring
            set outline [grow $ring 0.3]
            lappend exits {*}[ring_exits $ring $body]
        }
        iso {
            # Tie the n-well ring over the deep n-well edge to vdd
            set ring [grid_rect [grow $content $rule(ring_x) $rule(ring_y)]]
            set dnwell [grid_rect [grow $ring [expr {0.085 + $rule(iso_gap) + 1.03}]]]
            dict set island ring $ring
            dict set island dnwell $dnwell
            set outline [grow $dnwell 0.5]
            lappend exits {*}[ring_exits $ring $body]
            lassign $dnwell x0 y0 x1 y1
            lappend exits [list down vdd [expr {$x0 - 0.03}] [expr {$y0 + 1.0}] m1]
            lappend exits [list down vdd [expr {$x1 + 0.03}] [expr {$y0 + 1.0}] m1]
        }
        res {
            set ring [grid_rect [grow $content $rule(res_ring)]]
            dict set island ring $ring
            set outline [grow $ring 0.3]
            lappend exits {*}[ring_exits $ring $body]
        }
        cap {
            set outline [grow $content 0.5]
        }
    }
    dict set island outline $outline
    dict set island exits $exits
    lassign $outline ox0 oy0 ox1 oy1
    puts [format "layout: island %s is %.1f x %.1f um" $name [expr {$ox1 - $ox0}] [expr {$oy1 - $oy0}]]
    return $island
}

proc grid_rect {rect} {
    return [lmap v $rect {grid $v}]
}

# Body ties from the left and right sides of a ring
proc ring_exits {ring net} {
    lassign $ring x0 y0 x1 y1
    return [list [list down $net $x0 [expr {$y0 + 0.5}] m1] [list down $net $x1 [expr {$y0 + 0.5}] m1]]
}

# A standing resistor, its first net leaving upwards
proc plan_resistor {name cursor} {
    global passive
    set row [dict get $passive $name]
    set cell [generate sky130_fd_pr__[dict get $row kind] [concat [dict get $row size] guard 0]]
    set rects [read_cell $cell]
    lassign [bbox_of [all_rects $rects]] bx0 by0 bx1 by1
    set ends [lsort -real -index 1 [lmap r [dict get $rects xpolycontact] {
        lassign $r x0 y0 x1 y1
        list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]
    }]]
    if {[llength $ends] != 2} {error "resistor $name: the generator drew [llength $ends] ends"}
    set x [grid [expr {$cursor - $bx0}]]
    set item [dict create kind passive cell $cell name $name x $x y 0 \
        bbox [list [expr {$x + $bx0}] $by0 [expr {$x + $bx1}] $by1]]
    set exits [list [list up [dict get $row plus] $x [lindex $ends 1 1] m1] \
        [list down [dict get $row minus] $x [lindex $ends 0 1] m1]]
    return [list $item $exits [expr {$bx1 - $bx0}]]
}

# A MIM capacitor, both plates leaving downwards on metal3
#
# The top plate comes out on metal4 and drops to metal3 1.9 um below the
# plate, because unrelated metal3 must keep 1.34 um from the MIM layer
# (capm.11). The bottom plate leaves a quarter of the width to the right.
proc plan_capacitor {name cursor} {
    global passive
    set row [dict get $passive $name]
    set size [dict get $row size]
    set w [dict get $size w]
    set l [dict get $size l]

    # Lift the generator's limit of 30 um on a side, past which it draws a
    # smaller plate and says so only on stderr. The kit's model and rule deck
    # set no such limit, and the plate drawn is checked.
    set cell [generate sky130_fd_pr__[dict get $row kind] [concat $size wmax $w lmax $l]]
    set rects [read_cell $cell]
    set plate {}
    foreach layer {mimcap mimcapcontact} {
        if {[dict exists $rects $layer]} {lappend plate {*}[dict get $rects $layer]}
    }
    lassign [bbox_of $plate] px0 py0 px1 py1
    if {abs($px1 - $px0 - $w) > 0.001 || abs($py1 - $py0 - $l) > 0.001} {
        error "capacitor $name: the generator drew [expr {$px1 - $px0}] x [expr {$py1 - $py0}] um"
    }
    set half_w [expr {$w / 2.0 + 0.93}]
    set half_l [expr {$l / 2.0 + 0.2}]
    set x [grid [expr {$cursor + $half_w}]]
    set top_x [expr {$x - 0.73}]
    set via_y [expr {-$l / 2.0 - 1.9}]
    set item [dict create kind cap cell $cell name $name x $x y 0 \
        top_x $top_x via_y $via_y top_y [expr {-$l / 2.0 + 0.6}] \
        bbox [list [expr {$x - $half_w}] [expr {$via_y - 0.3}] [expr {$x + $half_w}] $half_l]]
    set exits [list [list down [dict get $row plus] $top_x $via_y m3] \
        [list down [dict get $row minus] [expr {$x + $w / 4.0}] [expr {-$half_l + 0.1}] m3]]
    return [list $item $exits [expr {2 * $half_w}]]
}

# Bands and channels
# Each band has a channel of metal2 tracks below it (sources, drains, bodies)
# and one above it (gates). Every exit runs straight to its net's track.
# Channels are numbered from the bottom, two for each band. An island that
# spans several bands stands to the right of them, reaches down to the lower
# channel of its first band and up to the upper channel of its last.

proc plan_bands {} {
    global floorplan rule bands islands width
    set bands {}
    set islands {}
    set count [llength $floorplan]
    set natural {}
    for {set b 0} {$b < $count} {incr b} {
        lappend bands [dict create height 0.0]
        lappend natural 0.0
    }

    # Islands of one band side by side, tops aligned
    set spanning {}
    set b 0
    foreach band_entry $floorplan {
        set x 0.0
        foreach entry $band_entry {
            set island [plan_island $entry]
            set span [expr {[llength $entry] > 3 ? [lindex $entry 3] : 1}]
            if {$b + $span > $count} {error "island [lindex $entry 0] spans past the top band"}
            dict set island first $b
            dict set island last [expr {$b + $span - 1}]
            dict set island down_channel [expr {2 * $b}]
            dict set island up_channel [expr {2 * ($b + $span - 1) + 1}]
            if {$span > 1} {
                lappend spanning $island
                continue
            }
            lassign [dict get $island outline] ox0 oy0 ox1 oy1
            dict set island dx [grid [expr {$x - $ox0}]]
            lset bands $b [dict merge [lindex $bands $b] \
                [dict create height [expr {max([dict get [lindex $bands $b] height], $oy1 - $oy0)}]]]
            set x [expr {$x + $ox1 - $ox0}]
            lset natural $b $x
            set x [expr {$x + $rule(island_gap)}]
            lappend islands $island
        }
        incr b
    }

    for {set b 0} {$b < $count} {incr b} {
        puts [format "layout: band %d holds %.1f um of islands" $b [lindex $natural $b]]
    }

    # Spanning islands to the right of everything in their bands
    foreach island $spanning {
        set x 0.0
        for {set b [dict get $island first]} {$b <= [dict get $island last]} {incr b} {
            set x [expr {max($x, [lindex $natural $b] + $rule(island_gap))}]
        }
        lassign [dict get $island outline] ox0 oy0 ox1 oy1
        dict set island dx [grid [expr {$x - $ox0}]]
        for {set b [dict get $island first]} {$b <= [dict get $island last]} {incr b} {
            lset natural $b [expr {$x + $ox1 - $ox0}]
        }
        lappend islands $island
    }
    set width [tcl::mathfunc::max {*}$natural]
}

# Where each net meets each channel
proc collect_exits {} {
    global islands
    set uses [dict create]
    foreach island $islands {
        set dx [dict get $island dx]
        foreach exit [dict get $island exits] {
            lassign $exit side net x
            set channel [dict get $island [expr {$side eq "up" ? "up_channel" : "down_channel"}]]
            dict lappend uses [list $channel $net] [expr {$x + $dx}]
        }
    }
    return $uses
}

# Rows of a channel, shared by tracks that do not overlap
proc pack_tracks {extents} {
    set order [lsort -real -index 1 [lmap {net range} $extents {list $net {*}$range}]]
    set row_end {}
    set rows [dict create]
    foreach entry $order {
        lassign $entry net x0 x1
        set found -1
        for {set r 0} {$r < [llength $row_end]} {incr r} {
            if {[lindex $row_end $r] + 0.6 < $x0} {set found $r; break}
        }
        if {$found < 0} {
            set found [llength $row_end]
            lappend row_end $x1
        } else {
            lset row_end $found $x1
        }
        dict set rows $net $found
    }
    return [list $rows [llength $row_end]]
}

# Drawing

# Tap ring on its contact centre lines, as the kit's guard rings are drawn
proc draw_ring {ring tap contact well} {
    lassign $ring x0 y0 x1 y1
    set h 0.085
    set inset [expr {$h + 0.31}]

    # Tap and local interconnect all round, contacts clear of the corners
    foreach layer [list $tap li] {
        paint_rect $layer [expr {$x0 - $h}] [expr {$y0 - $h}] [expr {$x1 + $h}] [expr {$y0 + $h}]
        paint_rect $layer [expr {$x0 - $h}] [expr {$y1 - $h}] [expr {$x1 + $h}] [expr {$y1 + $h}]
        paint_rect $layer [expr {$x0 - $h}] [expr {$y0 - $h}] [expr {$x0 + $h}] [expr {$y1 + $h}]
        paint_rect $layer [expr {$x1 - $h}] [expr {$y0 - $h}] [expr {$x1 + $h}] [expr {$y1 + $h}]
    }
    paint_rect $contact [expr {$x0 + $inset}] [expr {$y0 - $h}] [expr {$x1 - $inset}] [expr {$y0 + $h}]
    paint_rect $contact [expr {$x0 + $inset}] [expr {$y1 - $h}] [expr {$x1 - $inset}] [expr {$y1 + $h}]
    paint_rect $contact [expr {$x0 - $h}] [expr {$y0 + $inset}] [expr {$x0 + $h}] [expr {$y1 - $inset}]
    paint_rect $contact [expr {$x1 - $h}] [expr {$y0 + $inset}] [expr {$x1 + $h}] [expr {$y1 - $inset}]

    # Tie the left and right sides up to metal1
    foreach x [list $x0 $x1] {
        box [grid [expr {$x - $h}]]um [grid [expr {$y0 + $h}]]um [grid [expr {$x + $h}]]um [grid [expr {$y1 - $h}]]um
        sky130::mcon_draw vert
    }

    # Well to 0.18 um past the tap
    set g [expr {$h + 0.18}]
    paint_rect $well [expr {$x0 - $g}] [expr {$y0 - $g}] [expr {$x1 + $g}] [expr {$y1 + $g}]
}

proc draw_island {island} {
    set dx [dict get $island dx]
    set dy [dict get $island dy]
    set kind [dict get $island kind]

    # Wells first, so that the devices' own wells merge into them
    if {[dict exists $island ring]} {
        set ring [shift [dict get $island ring] $dx $dy]
        switch $kind {
            nwell {draw_ring $ring nsd nsc nwell}
            default {draw_ring $ring psd psc pwell}
        }
    }
    # Deep n-well with the kit's n-well ring, tied up to metal1 on its sides
    if {$kind eq "iso"} {
        lassign [shift [dict get $island dnwell] $dx $dy] x0 y0 x1 y1
        box ${x0}um ${y0}um ${x1}um ${y1}um
        sky130::deep_nwell_draw
        foreach x [list [expr {$x0 - 0.03}] [expr {$x1 + 0.03}]] {
            box [grid [expr {$x - 0.085}]]um [grid [expr {$y0 + 0.3}]]um [grid [expr {$x + 0.085}]]um [grid [expr {$y1 - 0.3}]]um
            sky130::mcon_draw vert
        }
        lassign [grow $ring 0.085] x0 y0 x1 y1
        paint_rect pwell $x0 $y0 $x1 $y1
    }

    # Devices, and the top plate's way out of each capacitor
    foreach item [dict get $island items] {
        set x [expr {[dict get $item x] + $dx}]
        set y [expr {[dict get $item y] + $dy}]
        place [dict get $item cell] [dict get $item name] $x $y
        if {[dict get $item kind] eq "cap"} {
            set tx [expr {[dict get $item top_x] + $dx}]
            set ty [expr {[dict get $item via_y] + $dy}]
            paint_rect m4 [expr {$tx - 0.5}] [expr {[dict get $item top_y] + $dy}] [expr {$tx + 0.5}] [expr {$ty - 0.3}]
            via3_at $tx $ty
        }
    }
}

# Stub from an exit straight to its track, and the via onto the track
proc draw_exit {exit dx dy track_y} {
    global rule
    lassign $exit side net x y layer
    set x [expr {$x + $dx}]
    set y [expr {$y + $dy}]
    set over [expr {$side eq "down" ? -0.19 : 0.19}]
    if {$layer eq "m1"} {
        set half [expr {$rule(stub_width) / 2.0}]
        paint_rect m1 [expr {$x - $half}] $y [expr {$x + $half}] [expr {$track_y + $over}]
        via1_at $x $track_y
    } else {
        paint_rect m3 [expr {$x - 0.3}] $y [expr {$x + 0.3}] [expr {$track_y + 1.3 * $over}]
        via2_at $x $track_y
    }
    return $x
}

# Check that the floorplan places every group once
proc check_floorplan {} {
    global floorplan device passive group_rule
    set used {}
    foreach band_entry $floorplan {
        foreach entry $band_entry {
            foreach ref [lindex $entry 2] {
                if {$ref in $used} {error "floorplan places $ref twice"}
                lappend used $ref
            }
        }
    }
    set wanted {}
    dict for {name row} $device {
        set group [dict get $row group]
        if {[dict exists $group_rule $group] && [dict get $group_rule $group rows] > 1} {
            for {set r 0} {$r < [dict get $group_rule $group rows]} {incr r} {
                if {"$group/$r" ni $wanted} {lappend wanted $group/$r}
            }
        } elseif {$group ni $wanted} {
            lappend wanted $group
        }
    }
    dict for {name row} $passive {
        if {[dict get $row group] ni $wanted} {lappend wanted [dict get $row group]}
    }
    foreach ref $wanted {
        if {$ref ni $used} {error "the floorplan does not place $ref"}
    }
    foreach ref $used {
        if {$ref ni $wanted} {error "the floorplan places $ref, which holds nothing"}
    }
}

# Free trunk slot nearest the target
#
# Trunks are metal3 lines on a fixed pitch. Two trunks share a slot only where
# the ranges of channels they join do not meet.
proc find_slot {target c0 c1 blocked} {
    global rule slots width
    set count [expr {int($width / $rule(trunk_pitch))}]
    set best ""
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$rule(trunk_pitch) / 2.0 + $k * $rule(trunk_pitch)}]
        set free 1
        foreach range $blocked {
            lassign $range b0 b1
            if {$x > $b0 && $x < $b1} {set free 0}
        }
        if {[dict exists $slots $k]} {
            foreach span [dict get $slots $k] {
                lassign $span s0 s1
                if {$c0 <= $s1 && $c1 >= $s0} {set free 0}
            }
        }
        if {$free && ($best eq "" || abs($x - $target) < abs($best_x - $target))} {
            set best $k
            set best_x $x
        }
    }
    if {$best eq ""} {error "no free trunk slot for channels $c0 to $c1"}
    dict lappend slots $best [list $c0 $c1]
    return [grid $best_x]
}

proc main {} {
    global bands islands rule ports slots width

    read_tables
    read_sizes $::sizes_file
    check_floorplan
    load follower_amp
    plan_bands
    set uses [collect_exits]

    # Keep trunks off the capacitors
    set blocked {}
    foreach island $islands {
        if {[dict get $island kind] ne "cap"} {continue}
        lassign [shift [dict get $island outline] [dict get $island dx] 0] ox0 oy0 ox1 oy1
        lappend blocked [list [expr {$ox0 - 1.0}] [expr {$ox1 + 1.0}]]
    }

    # Trunks, longest first
    set channels [dict create]
    set net_x [dict create]
    dict for {key xs} $uses {
        lassign $key channel net
        dict lappend channels $net $channel
        dict lappend net_x $net {*}$xs
    }
    set order [lsort -integer -decreasing -index 1 [lmap net [dict keys $channels] {
        set cs [dict get $channels $net]
        list $net [expr {[tcl::mathfunc::max {*}$cs] - [tcl::mathfunc::min {*}$cs]}]
    }]]
    set slots [dict create]
    set trunks [dict create]
    foreach entry $order {
        set net [lindex $entry 0]
        set cs [lsort -integer [dict get $channels $net]]
        if {[llength $cs] < 2} {continue}
        set xs [dict get $net_x $net]
        set target [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
        set x [find_slot $target [lindex $cs 0] [lindex $cs end] $blocked]
        dict set trunks $net $x
        foreach channel $cs {dict lappend uses [list $channel $net] $x}
    }

    # Tracks of each channel packed into rows, and the rows stacked with the
    # bands. A band grows where a spanning island needs more height.
    set half [expr {$rule(track_width) / 2.0}]
    set track_y [dict create]
    set y 0.0
    for {set index 0} {$index < [llength $bands]} {incr index} {
        foreach side {down up} {
            set channel [expr {2 * $index + ($side eq "up" ? 1 : 0)}]
            set extents {}
            dict for {key xs} $uses {
                if {[lindex $key 0] != $channel} {continue}
                lappend extents [lindex $key 1] [list [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] \
                    [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]]
            }
            lassign [pack_tracks $extents] rows count
            set y [expr {$y + $rule(channel_gap)}]
            dict for {net row} $rows {
                # Row 0 lies next to the band
                set r [expr {$side eq "down" ? $count - 1 - $row : $row}]
                dict set track_y $channel $net [grid [expr {$y + $half + $r * $rule(track_pitch)}]]
            }
            set y [expr {$y + $count * $rule(track_pitch) + $rule(channel_gap)}]
            if {$side eq "down"} {
                set bottom $y
                set top [expr {$y + [dict get [lindex $bands $index] height]}]
                foreach island $islands {
                    if {[dict get $island last] != $index} {continue}
                    lassign [dict get $island outline] ox0 oy0 ox1 oy1
                    if {$index == [dict get $island first]} {
                        set start $bottom
                    } else {
                        set start [dict get [lindex $bands [dict get $island first]] bottom]
                    }
                    set top [expr {max($top, $start + $oy1 - $oy0)}]
                }
                lset bands $index [dict merge [lindex $bands $index] [dict create bottom $bottom top $top]]
                set y $top
            }
            set tracks($side) $count
        }
        puts [format "layout: band %d is %.1f um high, with %d tracks below and %d above" \
            $index [expr {$top - $bottom}] $tracks(down) $tracks(up)]
    }
    puts [format "layout: planned %.1f x %.1f um" $width $y]

    # Islands and their exits
    foreach island $islands {
        set top [dict get [lindex $bands [dict get $island last]] top]
        set dy [grid [expr {$top - [lindex [dict get $island outline] 3]}]]
        dict set island dy $dy
        draw_island $island
        foreach exit [dict get $island exits] {
            set channel [dict get $island [expr {[lindex $exit 0] eq "up" ? "up_channel" : "down_channel"}]]
            draw_exit $exit [dict get $island dx] $dy [dict get $track_y $channel [lindex $exit 1]]
        }
    }

    # Tracks
    dict for {key xs} $uses {
        lassign $key channel net
        set y [dict get $track_y $channel $net]
        paint_rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$y - $half}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + $half}]
    }

    # Trunks
    dict for {net x} $trunks {
        set ys [lsort -real [lmap channel [dict get $channels $net] {dict get $track_y $channel $net}]]
        paint_rect m3 [expr {$x - $rule(trunk_width) / 2.0}] [expr {[lindex $ys 0] - 0.3}] \
            [expr {$x + $rule(trunk_width) / 2.0}] [expr {[lindex $ys end] + 0.3}]
        foreach y $ys {via2_at $x $y}
        dict set trunks $net [list $x [expr {([lindex $ys 0] + [lindex $ys end]) / 2.0}]]
    }
    puts "layout: [dict size $trunks] trunks drawn"

    # Ports at the middle of their trunks
    set index 0
    foreach net $ports {
        incr index
        if {![dict exists $trunks $net]} {error "port $net has no trunk"}
        lassign [dict get $trunks $net] x y
        box [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
        label $net c metal3
        port make $index
    }

    # Size, rule check and output
    select top cell
    lassign [box values] x0 y0 x1 y1
    set w [expr {($x1 - $x0) * 0.005}]
    set h [expr {($y1 - $y0) * 0.005}]
    puts [format "layout: follower_amp is %.2f x %.2f um, %.0f um2" $w $h [expr {$w * $h}]]
    drc check
    drc catchup
    set errors [drc list count total]
    puts "layout: Magic DRC errors: $errors"
    save follower_amp
    gds write follower_amp.gds
    puts "layout: wrote [pwd]/follower_amp.gds"
}

set outdir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
set sizes_file [file normalize $outdir/sizes.tcl]
file mkdir $outdir
cd $outdir
file delete {*}[glob -nocomplain *.mag *.gds]
snap internal
if {[catch {main} message]} {
    puts stderr "layout: FAILED, $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
