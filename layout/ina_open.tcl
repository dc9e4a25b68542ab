# ina_open: lead_bias, ina_cascodes, ota_p, ota_n, ina_mirror and ina_res
# placed from the kit's generators and wired on met1 to met4

# finger sizes, W and L in um
set pair     {10 4}    ;# M1 M2, 20 fingers each
set load     {15 20}   ;# M3 M4, 4 fingers each
set driver   {7.5 8}   ;# MD MC, 4 fingers each
set copycas  {5 1}     ;# MCC, 2 fingers
set source   {6 4}     ;# MT 10 fingers, MB 4, MB0 2, MB1 1
set cascode  {6 1}     ;# MTC 5 fingers, MBC 4
set mirror   {3 8}     ;# MM1 MM2, 4 fingers each
set mircas   {6 1}     ;# MM3 MM4, 12 fingers each
set diodep   {1.6 6}   ;# MP0
set dioden   {0.42 7}  ;# MN0 MN1
set pseudo   {0.42 1}  ;# MLP1 MLP2 MLN1 MLN2
set settle   {4 0.5}   ;# MSP MSN
set runit    20.5      ;# res_high_po_1p41 unit of R_G, R_F, R3, R4 and RZ
set miller   27.5      ;# cap_mim_m3_1 unit side, CC1 to CC4

set pitch 0.8          ;# met2 tracks
set rpitch 2.0         ;# resistor units
set gap 0.42           ;# diffusion to diffusion between segments
set width 410          ;# channel tracks run across the whole cell

# drawing helpers, all in um

proc ongrid {v} {expr {round($v * 200.0) / 200.0}}

proc rect {layer x0 y0 x1 y1} {
    box values [ongrid $x0]um [ongrid $y0]um [ongrid $x1]um [ongrid $y1]um
    paint $layer
}

proc via {level x y} {
    set lower [lindex {m1 m2 m3} [expr {$level - 1}]]
    set upper [lindex {m2 m3 m4} [expr {$level - 1}]]
    set half [lindex {0.13 0.14 0.16} [expr {$level - 1}]]
    rect $lower [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect $upper [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# kit cells, made once for each parameter set
proc device {name args} {
    global made
    set key [list $name {*}$args]
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sky130::sky130_fd_pr__$name {*}$args]
        load ina_open
    }
    return $made($key)
}

# bounding box of one layer inside a kit cell
proc extent {cell layer} {
    global extents
    if {![info exists extents($cell,$layer)]} {
        load $cell
        box values -10000000 -10000000 10000000 10000000
        select area $layer
        set extents($cell,$layer) [lmap v [select bbox] {magic::i2u $v}]
        select clear
        load ina_open
    }
    return $extents($cell,$layer)
}

# an instance whose layer box has its lower-left corner at x y
proc put {cell layer x y} {
    lassign [extent $cell $layer] x0 y0
    box values 0 0 0 0
    getcell $cell child 0 0 parent [ongrid [expr {$x - $x0}]]um [ongrid [expr {$y - $y0}]]um
}

# nets: the ports and globals keep their names, the rest take the block's prefix
proc net {name} {
    global ports prefix
    if {[dict exists $ports $name]} {return [dict get $ports $name]}
    if {$name in {vdd vss ib vcasn vcasp}} {return $name}
    return $prefix$name
}

# met2 track across the current span; the ring's own net lands on the ring at both ends
proc track {name y {span {}}} {
    global tracks ringnet
    if {$span eq {}} {set span $::span}
    lassign $span x0 x1
    rect m2 $x0 [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]
    lappend tracks($name) [list $y $x0 $x1 m2]
    if {$name eq $ringnet && $span eq $::span} {
        via 1 $x0 $y
        via 1 $x1 $y
    }
}

# met3 strap at x over every track of one net that it crosses, stretched to reach;
# channel tracks only note where they are met and are drawn by channel
proc strap {name x {reach {}}} {
    global tracks landings
    set name [net $name]
    set hits {}
    foreach t $tracks($name) {
        lassign $t y x0 x1 layer
        if {$x >= $x0 && $x <= $x1} {lappend hits $t}
    }
    set ys [lmap t $hits {lindex $t 0}]
    if {$reach ne {}} {lappend ys $reach}
    set ys [lsort -real $ys]
    rect m3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.2}]
    foreach t $hits {
        lassign $t y x0 x1 layer
        switch $layer {
            m1 {via 1 $x $y; via 2 $x $y}
            m2 {via 2 $x $y}
            channel {lappend landings($name) $x}
        }
    }
}

# channel tracks under the blocks, each only as long as its straps need, with its pin at the left end
proc channel {names} {
    global landings pitch
    set i 0
    foreach name $names {
        set y [expr {1 + $i * $pitch}]
        set xs [lsort -real $landings($name)]
        rect m2 [expr {[lindex $xs 0] - 1}] [expr {$y - 0.2}] [expr {[lindex $xs end] + 0.3}] [expr {$y + 0.2}]
        foreach x $xs {via 2 $x $y}
        pin $name [expr {[lindex $xs 0] - 0.7}] $y
        incr i
    }
}

# guard ring on its centre line: p taps, or n taps in an n-well, or n taps
# around a deep n-well that reaches the centre line
proc ring {kind name x0 y0 x1 y1} {
    global tracks
    lassign [expr {$kind eq "p" ? "psd psc" : "nsd nsc"}] tap contact
    foreach {a b c d} [list $x0 $y0 $x1 $y0 $x0 $y1 $x1 $y1 $x0 $y0 $x0 $y1 $x1 $y0 $x1 $y1] {
        rect $tap [expr {$a - 0.3}] [expr {$b - 0.3}] [expr {$c + 0.3}] [expr {$d + 0.3}]
        rect li [expr {$a - 0.2}] [expr {$b - 0.2}] [expr {$c + 0.2}] [expr {$d + 0.2}]
        rect m1 [expr {$a - 0.25}] [expr {$b - 0.25}] [expr {$c + 0.25}] [expr {$d + 0.25}]
        rect $contact [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        rect mcon [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
    }
    if {$kind eq "n"} {rect nwell [expr {$x0 - 0.6}] [expr {$y0 - 0.6}] [expr {$x1 + 0.6}] [expr {$y1 + 0.6}]}
    if {$kind eq "deep"} {
        # the n-well is only a frame, 0.6 out and 1.1 in, so the inside stays an isolated p-well
        rect dnwell $x0 $y0 $x1 $y1
        rect nwell [expr {$x0 - 0.6}] [expr {$y0 - 0.6}] [expr {$x1 + 0.6}] [expr {$y0 + 1.1}]
        rect nwell [expr {$x0 - 0.6}] [expr {$y1 - 1.1}] [expr {$x1 + 0.6}] [expr {$y1 + 0.6}]
        rect nwell [expr {$x0 - 0.6}] [expr {$y0 - 0.6}] [expr {$x0 + 1.1}] [expr {$y1 + 0.6}]
        rect nwell [expr {$x1 - 1.1}] [expr {$y0 - 0.6}] [expr {$x1 + 0.6}] [expr {$y1 + 0.6}]
    }
    lappend tracks($name) [list $y0 $x0 $x1 m1] [list $y1 $x0 $x1 m1]
}

# tap bar across the span on li, joined to the ring at both ends;
# vcm05 rings are the isolated p-well of the lead switches
proc tapbar {y} {
    global span ringnet
    lassign [expr {$ringnet in {vss vcm05} ? "psd psc" : "nsd nsc"}] tap contact
    lassign $span x0 x1
    rect $tap $x0 [expr {$y - 0.25}] $x1 [expr {$y + 0.25}]
    rect li $x0 [expr {$y - 0.165}] $x1 [expr {$y + 0.165}]
    rect $contact [expr {$x0 + 0.5}] [expr {$y - 0.085}] [expr {$x1 - 0.5}] [expr {$y + 0.085}]
}

# fingers of an array of two-finger units sharing their source, one letter a unit,
# with a dummy finger at each end when dummy names its gate net
proc fingers {pattern units source dummy} {
    set gates {}
    set contacts [list $source]
    if {$dummy ne ""} {
        lappend gates $dummy
        lappend contacts $source
    }
    foreach letter [split $pattern ""] {
        lassign [dict get $units $letter] gate drain
        lappend gates $gate $gate
        lappend contacts $drain $source
    }
    if {$dummy ne ""} {
        lappend gates $dummy
        lappend contacts $source
    }
    return [list $gates $contacts]
}

# MOS segments side by side, centred on cx, above base; a segment is
# {device w l gates contacts}, a net for each finger and each source or drain.
# Source and drain nets get tracks over the diffusion (or below it when the
# narrowest segment has no room), gate nets get tracks above the gate contacts.
# Returns the base of the next row.
proc mosrow {cx base segments} {
    global pitch gap

    # a tap bar under every row keeps each diffusion within the latch-up distance
    tapbar [expr {$base + 0.3}]
    set base [expr {$base + 0.9}]

    set total [expr {-$gap}]
    set sd {}
    set gn {}
    set wmin 1e9
    set wmax 0
    foreach segment $segments {
        lassign $segment name w l gates contacts
        set total [expr {$total + [llength $gates] * ($l + 0.29) + 0.29 + $gap}]
        set wmin [expr {min($wmin, $w)}]
        set wmax [expr {max($wmax, $w)}]
        foreach n $contacts {if {[net $n] ni $sd} {lappend sd [net $n]}}
        foreach n $gates {if {[net $n] ni $gn} {lappend gn [net $n]}}
    }
    set pad [expr {[string match pfet* $name] ? 0.32 : 0.275}]

    set count [llength $sd]
    if {$count * $pitch + 0.4 <= $wmin} {
        set y $base
        set i 0
        foreach n $sd {
            dict set sdy $n [expr {$y + $wmin / 2.0 + ($i - ($count - 1) / 2.0) * $pitch}]
            incr i
        }
    } else {
        set y [expr {$base + ($count - 1) * $pitch + 1.0}]
        set i 0
        foreach n $sd {
            dict set sdy $n [expr {$y - 0.8 - $i * $pitch}]
            incr i
        }
    }
    set i 0
    foreach n $gn {
        dict set gy $n [expr {$y + $wmax + $pad + 0.7 + $i * $pitch}]
        incr i
    }
    dict for {n ty} $sdy {track $n $ty}
    dict for {n ty} $gy {track $n $ty}

    set x [expr {$cx - $total / 2.0 + 0.29}]
    foreach segment $segments {
        lassign $segment name w l gates contacts
        set nf [llength $gates]
        set layer [dict get {pfet_01v8_lvt pmoslvt pfet_01v8 pmos nfet_01v8 nmos nfet_01v8_lvt nmoslvt} $name]
        put [device $name w $w l $l nf $nf guard 0 botc 0] $layer $x $y
        set step [expr {$l + 0.29}]
        set k 0
        foreach n $contacts {
            set cx0 [expr {$x - 0.145 + $k * $step}]
            set ty [dict get $sdy [net $n]]
            if {$ty < $y} {rect m1 [expr {$cx0 - 0.115}] [expr {$ty - 0.2}] [expr {$cx0 + 0.115}] [expr {$y + 0.1}]}
            via 1 $cx0 $ty
            incr k
        }
        set k 0
        foreach n $gates {
            set gx [expr {$x + $l / 2.0 + $k * $step}]
            set ty [dict get $gy [net $n]]
            rect m1 [expr {$gx - 0.15}] [expr {$y + $w + $pad - 0.1}] [expr {$gx + 0.15}] [expr {$ty + 0.2}]
            via 1 $gx $ty
            incr k
        }
        set x [expr {$x + $nf * $step + 0.29 + $gap}]
    }
    return [expr {[lindex [dict values $gy] end] + 1.0}]
}

# res_high_po units at rpitch, centred on cx, above base; a unit is {bottom top},
# d for a dummy (shorted on met1 and tied to vss) or - for an empty place.
# Nets named in below and above leave on tracks; any other net joins the two pads
# that carry it, neighbours on met1 and others on met2. Returns the next base.
proc resrow {cx base units below above} {
    global pitch rpitch runit
    set cell [device res_high_po_1p41 l $runit guard 0]
    lassign [extent $cell ppolyres] bx0 by0 bx1 by1
    lassign [extent $cell xpolycontact] px0 py0 px1 py1
    set lower [expr {$base + ([llength $below] - 1) * $pitch + 1.0}]
    set shift [expr {$lower - $py0}]
    set ends [list [expr {($py0 + $by0) / 2.0 + $shift}] [expr {($py1 + $by1) / 2.0 + $shift}]]
    set top [expr {$py1 + $shift}]
    set leave {}
    set i 0
    foreach n $below {
        dict set leave [list $n below] [expr {$lower - 0.8 - $i * $pitch}]
        incr i
    }
    set i 0
    foreach n $above {
        dict set leave [list $n above] [expr {$top + 0.8 + $i * $pitch}]
        incr i
    }
    dict for {key ty} $leave {track [net [lindex $key 0]] $ty}
    set joins {}

    set x0 [expr {$cx - ([llength $units] - 1) * $rpitch / 2.0}]
    set i 0
    foreach unit $units {
        set x [expr {$x0 + $i * $rpitch}]
        incr i
        if {$unit eq "-"} continue
        put $cell ppolyres [expr {$x - ($bx1 - $bx0) / 2.0}] [expr {$by0 + $shift}]
        if {$unit eq "d"} {
            rect m1 [expr {$x - 0.3}] [lindex $ends 0] [expr {$x + 0.3}] [lindex $ends 1]
            set unit {vss -}
        }
        foreach n $unit end $ends side {below above} {
            if {$n eq "-"} continue
            if {[dict exists $leave [list $n $side]]} {
                set ty [dict get $leave [list $n $side]]
                rect m1 [expr {$x - 0.2}] [expr {min($end, $ty) - 0.2}] [expr {$x + 0.2}] [expr {max($end, $ty) + 0.2}]
                via 1 $x $ty
            } else {
                dict lappend joins [list $n $end] $x
            }
        }
    }
    dict for {key xs} $joins {
        lassign $key n end
        lassign [lsort -real $xs] xa xb
        if {[expr {$xb - $xa}] < 1.5 * $rpitch} {
            rect m1 $xa [expr {$end - 0.5}] $xb [expr {$end + 0.5}]
        } else {
            rect m2 [expr {$xa - 0.2}] [expr {$end - 0.3}] [expr {$xb + 0.2}] [expr {$end + 0.3}]
            via 1 $xa $end
            via 1 $xb $end
        }
    }
    return [expr {$top + 0.8 + [llength $above] * $pitch + 0.6}]
}

# one OTA on its p-tap ring from x0 y0: drivers, resistors and loads on the
# substrate, then the input pair, cascodes and sources in an n-well on vdd
proc ota {side x0 y0 inp inn out copy} {
    global span ringnet ports prefix pair load driver copycas source cascode
    set prefix ${side}_
    set ports [dict create inp $inp inn $inn out $out copy $copy]
    set cx [expr {$x0 + 66}]
    set span [list [expr {$x0 + 0.5}] [expr {$x0 + 131.5}]]
    set ringnet vss

    set y [mosrow $cx [expr {$y0 + 2}] [list \
        [list nfet_01v8 {*}$driver {*}[fingers ABBA {A {o1 out} B {o1 c1}} vss vss]] \
        [list nfet_01v8 {*}$copycas {vcasn vcasn} {c1 copy c1}]]]

    # R3 and R4 interdigitated, then RZ
    set y [resrow $cx $y {
        d {s3 a1} {s4 b1} {b2 b1} {a2 a1} {a2 a3} {b2 b3} {b4 b3} {a4 a3}
        {a4 a5} {b4 b5} {b6 b5} {a6 a5} {a6 a7} {b6 b7} {vss b7} {vss a7} d
        - - d {z r1} {r2 r1} {r2 r3} {r4 r3} {r4 r5} {r6 r5} {r6 o1} d
    } {s3 s4 vss z} {o1}]

    # M3 and M4 as a cross-coupled quad
    set dummy [list nfet_01v8_lvt {*}$load vss {vss vss}]
    set m3 [list nfet_01v8_lvt {*}$load {d2 d2} {s3 d2 s3}]
    set m4 [list nfet_01v8_lvt {*}$load {d2 d2} {s4 o1 s4}]
    set y [mosrow $cx $y [list $dummy $m3 $m4 $dummy]]
    set y [mosrow $cx $y [list $dummy $m4 $m3 $dummy]]
    tapbar [expr {$y + 0.3}]

    set nwell [expr {$y + 2}]
    set span [list [expr {$cx - 50}] [expr {$cx + 50}]]
    set ringnet vdd
    # input pair in two rows, dummies on their own diffusion because tail is no supply
    set units {A {inp o1} B {inn d2}}
    set dummy [list pfet_01v8_lvt {*}$pair vdd {vdd vdd}]
    set y [mosrow $cx [expr {$nwell + 1.5}] [list $dummy [list pfet_01v8_lvt {*}$pair {*}[fingers ABABABABAB $units tail ""]] $dummy]]
    set y [mosrow $cx $y [list $dummy [list pfet_01v8_lvt {*}$pair {*}[fingers BABABABABA $units tail ""]] $dummy]]
    set y [mosrow $cx $y [list \
        [list pfet_01v8_lvt {*}$cascode {vcasp vcasp vcasp vcasp vcasp} {t1 tail t1 tail t1 tail}] \
        [list pfet_01v8_lvt {*}$cascode {vcasp vcasp vcasp vcasp} {b1 out b1 out b1}]]]
    set y [mosrow $cx $y [list [list pfet_01v8_lvt {*}$source {*}[fingers TTTTTBB {T {ib t1} B {ib b1}} vdd vdd]]]]
    ring n vdd {*}[lindex $span 0] $nwell [lindex $span 1] $y
    ring p vss [expr {$x0 + 0.5}] [expr {$y0 + 0.5}] [expr {$x0 + 131.5}] [expr {$y + 2}]
    return [expr {$y + 2.5}]
}

# Miller capacitors as one column, top plates led out above it and bottom
# plates below it on met4 to the straps at top and bottom
proc mim {x y top bottom} {
    global miller
    set cell [device cap_mim_m3_1 w $miller l $miller nx 1 ny 4]
    put $cell mimcap $x $y
    lassign [extent $cell mimcap] cx0 cy0 cx1 cy1
    lassign [extent $cell via3] vx0 vy0 vx1 vy1
    lassign [extent $cell m4] mx0 my0 mx1 my1
    set dx [expr {$x - $cx0}]
    set dy [expr {$y - $cy0}]
    set plate [expr {($cx0 + $cx1) / 2.0 + $dx}]
    set contact [expr {($vx0 + $vx1) / 2.0 + $dx}]
    set high [expr {$my1 + $dy}]
    set low [expr {$my0 + $dy}]
    rect m4 [expr {$plate - 0.26}] [expr {$high - 0.5}] [expr {$plate + 0.26}] [expr {$high + 1.8}]
    rect m4 [expr {$top - 0.2}] [expr {$high + 1.0}] [expr {$plate + 0.26}] [expr {$high + 1.8}]
    rect m4 [expr {$contact - 0.26}] [expr {$low - 1.8}] [expr {$contact + 0.26}] [expr {$low + 0.5}]
    rect m4 [expr {$bottom - 0.2}] [expr {$low - 1.8}] [expr {$contact + 0.26}] [expr {$low - 1.0}]
    return [list [expr {$high + 1.4}] [expr {$low - 1.4}] [expr {$vx1 + $dx}]]
}

# cascode bias, R_G with R_F and the lead bias on one p-tap ring, the mirror
# on its own rings above them
proc centre {x0 y0} {
    global span ringnet ports prefix source diodep dioden pseudo settle mirror mircas
    set prefix ""
    set ports {}
    set cx [expr {$x0 + 33}]
    set span [list [expr {$x0 + 0.5}] [expr {$x0 + 65.5}]]
    set ringnet vss
    set y [mosrow $cx [expr {$y0 + 2}] [list [list nfet_01v8 {*}$dioden {vcasn vcasn} {vcasn vss vcasp}]]]

    # R_G between five R_F units on each side
    set y [resrow $cx $y {
        d {ina_out f1} {f2 f1} {f2 f3} {f4 f3} {f4 f5} {x_n x_p}
        {f6 f5} {f6 f7} {f8 f7} {f8 f9} {vref06 f9} d
    } {ina_out x_n vref06 vss} {x_p}]

    set nwell [expr {$y + 1}]
    set span [list [expr {$x0 + 3}] [expr {$x0 + 35}]]
    set ringnet vdd
    set bias [mosrow [expr {$x0 + 19}] [expr {$nwell + 1.5}] [list \
        [list pfet_01v8_lvt {*}$source {ib ib ib} {vcasn vdd ib vdd}] \
        [list pfet_01v8_lvt {*}$diodep vcasp {vdd vcasp}]]]
    ring n vdd [expr {$x0 + 3}] $nwell [expr {$x0 + 35}] $bias

    # lead elements, each anti-series pair in its own n-well on its middle node
    foreach lead {lead_p lead_n} mid {mid_p mid_n} left {40 53} {
        set span [list [expr {$x0 + $left}] [expr {$x0 + $left + 10}]]
        set ringnet $mid
        set top [mosrow [expr {$x0 + $left + 5}] [expr {$nwell + 1.5}] [list [list pfet_01v8 {*}$pseudo [list $lead vcm05] [list $lead $mid vcm05]]]]
        ring n $mid {*}[lindex $span 0] $nwell [lindex $span 1] $top
    }

    # S_L pair in a p-well on vcm05 over a deep n-well on vdd, kept 4.5 um from
    # every other n-well (nwell.7)
    set deep [expr {$top + 5.2}]
    set span [list [expr {$x0 + 42.5}] [expr {$x0 + 62}]]
    set ringnet vcm05
    set y [mosrow [expr {$x0 + 52.25}] [expr {$deep + 3.5}] [list [list nfet_01v8 {*}$settle {settle_hi settle_hi} {lead_p vcm05 lead_n}]]]
    ring p vcm05 {*}[lindex $span 0] [expr {$deep + 2}] [lindex $span 1] $y
    ring deep vdd [expr {$x0 + 40.5}] $deep [expr {$x0 + 64}] [expr {$y + 2}]

    # mirror: MM1 and MM2 in two rows, MM3 and MM4 as ABBA units
    set guard [expr {max($bias + 2, $y + 5.5)}]
    set span [list [expr {$x0 + 6}] [expr {$x0 + 60}]]
    set ringnet vdd
    set units {A {copy_p a1} B {copy_p a2}}
    set y [mosrow $cx [expr {$guard + 4}] [list [list pfet_01v8_lvt {*}$mirror {*}[fingers AB $units vdd vdd]]]]
    set y [mosrow $cx $y [list [list pfet_01v8_lvt {*}$mirror {*}[fingers BA $units vdd vdd]]]]
    set segments [list [list pfet_01v8_lvt {*}$mircas vdd {vdd vdd}]]
    foreach letter [split ABBAABBAABBA ""] {
        set drain [dict get {A {a1 copy_p} B {a2 ina_out}} $letter]
        lappend segments [list pfet_01v8_lvt {*}$mircas {vcasp vcasp} [list {*}$drain [lindex $drain 0]]]
    }
    lappend segments [list pfet_01v8_lvt {*}$mircas vdd {vdd vdd}]
    set y [mosrow $cx $y $segments]
    ring n vdd [expr {$x0 + 6}] [expr {$guard + 2}] [expr {$x0 + 60}] $y
    ring p vss [expr {$x0 + 4}] $guard [expr {$x0 + 62}] [expr {$y + 2}]
    ring p vss [expr {$x0 + 0.5}] [expr {$y0 + 0.5}] [expr {$x0 + 65.5}] [expr {$y + 4}]
}

proc pin {name x y} {
    box values [ongrid [expr {$x - 0.1}]]um [ongrid [expr {$y - 0.1}]]um [ongrid [expr {$x + 0.1}]]um [ongrid [expr {$y + 0.1}]]um
    label $name c metal2
    port make
}

# layout, which leaves magic with a non-zero status on any error

if {[catch {
    snap internal
    cellname create ina_open
    load ina_open
    set tracks() {}
    set ringnet ""

    set ports {}
    set prefix ""
    set pins {vss vdd ib vcasn vcasp lead_p x_p fb_p copy_p vref06 vcm05 fb_n ina_out x_n lead_n settle_hi}
    set i 0
    foreach name $pins {
        lappend tracks($name) [list [expr {1 + $i * $pitch}] 0 $width channel]
        incr i
    }
    set base [expr {2 + $i * $pitch}]

    set xn 0
    foreach side {p n} inp {lead_p lead_n} inn {fb_p fb_n} out {x_p x_n} copy {copy_p ina_out} {
        set x0($side) $xn
        set top [ota $side $xn $base $inp $inn $out $copy]
        set joins($side) [mim [expr {$xn + 136}] [expr {($base + $top) / 2.0 - 60}] [expr {$xn + 61}] [expr {$xn + 62.2}]]
        set xn [expr {[lindex $joins($side) 2] + 4}]
        if {$side eq "p"} {
            set xc $xn
            centre $xc $base
            set xn [expr {$xc + 70}]
        }
    }

    # straps of each OTA, the last two reach the Miller capacitors
    foreach {side inp inn out copy} {p lead_p fb_p x_p copy_p n lead_n fb_n x_n ina_out} {
        set prefix ${side}_
        set xs $x0($side)
        set ports [dict create inp $inp inn $inn out $out copy $copy]
        set x [expr {$xs + 20}]
        foreach name {o1 d2 tail t1 b1 s3 s4 copy inp inn ib vcasn vcasp vdd vss} {
            strap $name $x
            set x [expr {$x + 1.2}]
        }
        lassign $joins($side) top bottom
        strap out [expr {$xs + 61}] $top
        strap z [expr {$xs + 62.2}] $bottom
        via 3 [expr {$xs + 61}] $top
        via 3 [expr {$xs + 62.2}] $bottom
    }

    # straps of the centre column
    set prefix ""
    set ports {}
    set x [expr {$xc + 5}]
    foreach name {vss vdd vcasn vcasp ib x_p x_n vref06 ina_out copy_p a1 a2} {
        strap $name $x
        set x [expr {$x + 1.2}]
    }

    # straps of the lead bias, at the same place in each well
    foreach name {lead_p vcm05 lead_n vcm05 settle_hi vdd} dx {47.4 48.6 60.4 61.6 50.9 52.1} {
        strap $name [expr {$xc + $dx}]
    }

    channel $pins

    select top cell
    file mkdir build/layout
    gds write build/layout/ina_open.gds
} message]} {
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
