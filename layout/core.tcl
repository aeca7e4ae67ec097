# memory core: S/H1 and S/H2 (mem_n) and S/H3 (mem_p) side by side, drawn into build/layout/core.mag
# run from the project root in magic's batch mode with the sky130A rc file

# fingers, and the order of devices along each row; every other size comes from the netlists
set fingers {
    mem_n {xm1 2 xm2 2 xm3 4 xm3l 1 xja 2 xjac 4 xjb 2 xop 1 xpp 1}
    mem_p {xm1 2 xm2 4 xm3 1 xm3s 1 xm4 1 xm4c 1 xm4l 1 xja 1 xjac 2 xjb 2 xoxp 2}
}
set rows {
    mem_n {
        nleft {xm3 xm2 xpn xon} pleft {xm3l xjb xjac xpp xop}
        nright {xm1} pright {xja}
    }
    mem_p {
        nleft {xm3 xm3s xm4c xm4l xjac xpn xocn xoxn} pleft {xm2 xm4 xpp xocp xoxp}
        nright {xja xjb} pright {xm1}
    }
}
set memories {sh1 mem_n sh2 mem_n sh3 mem_p}
set ports {BUS CMP PARKP PARKN VDD VSS VBP VBPC VBN VBNC S1 S1B O1 O1B P1 P1B S2 S2B O2 O2B P2 P2B
    S3 S3B OX OXB OC OCB P3 P3B}
set pinmap {
    sh1 {S S1 SB S1B O O1 OB O1B P P1 PB P1B}
    sh2 {S S2 SB S2B O O2 OB O2B P P2 PB P2B}
    sh3 {S S3 SB S3B OX OX OXB OXB OC OC OCB OCB P P3 PB P3B}
}
set shared {BUS CMP PARKP PARKN VBP VBPC VBN VBNC VDD VSS}

# netlists
proc read_cell {cell} {
    set f [open cells/$cell.spice]
    set text [read $f]
    close $f
    set devices {}
    set caps {}
    foreach line [split $text \n] {
        set line [lindex [split $line \$] 0]
        if {![regexp -nocase {^x(\S+)\s+(.*)$} $line -> name rest]} continue
        set words [regexp -all -inline {\S+} $rest]
        set params {}
        foreach w $words {
            if {[regexp {^(\w+)=(\S+)$} $w -> k v]} { dict set params [string tolower $k] $v }
        }
        set model [lindex $words [expr {[llength $words] - [dict size $params] - 1}]]
        set name x[string tolower $name]
        switch -glob $model {
            *cap_mim_m3_1 { dict set caps $name [list [lrange $words 0 1] [dict get $params w] [dict get $params l]] }
            *nfet_01v8_lvt { dict set devices $name [list nlvt [lrange $words 0 2] [dict get $params w] [dict get $params l]] }
            *nfet_01v8 { dict set devices $name [list n [lrange $words 0 2] [dict get $params w] [dict get $params l]] }
            *pfet_01v8_lvt { dict set devices $name [list plvt [lrange $words 0 2] [dict get $params w] [dict get $params l]] }
            *pfet_01v8 { dict set devices $name [list p [lrange $words 0 2] [dict get $params w] [dict get $params l]] }
            default { error "$cell: no layout for $model" }
        }
    }
    return [list $devices $caps]
}
foreach cell {mem_n mem_p} { set netlist($cell) [read_cell $cell] }

# drawing primitives, in microns
snap internal
proc um {v} { return [expr {round($v / 0.005)}] }
proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}
proc clear {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    erase $layer
}
proc via1 {x y} {
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    rect m1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    rect m2 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
}
proc via2 {x y} {
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
    rect m2 [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.19}]
    rect m3 [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]
}
proc via3 {x y} {
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect m3 [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]
    rect m4 [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]
}
proc vm1 {x ya yb} { rect m1 [expr {$x-0.13}] [expr {min($ya,$yb)-0.16}] [expr {$x+0.13}] [expr {max($ya,$yb)+0.16}] }
proc hm2 {y xa xb} { rect m2 [expr {min($xa,$xb)-0.16}] [expr {$y-0.13}] [expr {max($xa,$xb)+0.16}] [expr {$y+0.13}] }

# tap rows and walls, with li, mcon and met1 over the contacts
proc tap {kind x1 y1 x2 y2 {metal 1}} {
    if {$kind eq "p"} { set d psd; set c psc } else { set d nsd; set c nsc }
    rect $d $x1 $y1 $x2 $y2
    rect $c [expr {$x1+0.12}] [expr {$y1+0.12}] [expr {$x2-0.12}] [expr {$y2-0.12}]
    rect li [expr {$x1+0.04}] [expr {$y1+0.04}] [expr {$x2-0.04}] [expr {$y2-0.04}]
    if {!$metal} return
    rect mcon [expr {$x1+0.12}] [expr {$y1+0.12}] [expr {$x2-0.12}] [expr {$y2-0.12}]
    rect m1 $x1 [expr {$y1+0.06}] $x2 [expr {$y2-0.06}]
}

# one transistor with vertical poly: diffusion from (x0,y0), gate bar towards the channel
# (side 1 above, -1 below); cover puts a stripe's single contact at the end "near" or "far"
# from the channel. Returns the stripe centres and the gate pad centre.
proc mos {kind x0 y0 fw l nf side {cover {}} {padright 0}} {
    switch $kind {
        n    { set diff ndiff; set dc ndc; set gate nfet }
        nlvt { set diff ndiff; set dc ndc; set gate nfetlvt }
        p    { set diff pdiff; set dc pdc; set gate pfet }
        plvt { set diff pdiff; set dc pdc; set gate pfetlvt }
    }
    set sd 0.29
    set pitch [expr {$l + $sd}]
    set x1 [expr {$x0 + $nf*$l + ($nf+1)*$sd}]
    set y1 [expr {$y0 + $fw}]
    rect $diff $x0 $y0 $x1 $y1
    if {$side > 0} {
        set edge $y1; set far [expr {$y0 - 0.13}]
    } else {
        set edge $y0; set far [expr {$y1 + 0.13}]
    }
    set stripes {}
    for {set i 0} {$i <= $nf} {incr i} {
        set xc [expr {$x0 + 0.145 + $i*$pitch}]
        lappend stripes $xc
        set k0 [expr {$y0+0.06}]
        set k1 [expr {$y1-0.06}]
        set end [lindex $cover $i]
        if {$end ne ""} {
            if {($end eq "near") == ($side > 0)} { set k0 [expr {$k1-0.17}] } else { set k1 [expr {$k0+0.17}] }
        }
        rect $dc [expr {$xc-0.085}] $k0 [expr {$xc+0.085}] $k1
        rect li [expr {$xc-0.085}] [expr {$k0-0.08}] [expr {$xc+0.085}] [expr {$k1+0.08}]
        rect mcon [expr {$xc-0.085}] $k0 [expr {$xc+0.085}] $k1
        rect m1 [expr {$xc-0.13}] [expr {$k0-0.06}] [expr {$xc+0.13}] [expr {$k1+0.06}]
    }
    for {set i 0} {$i < $nf} {incr i} {
        set xg [expr {$x0 + $sd + $i*$pitch}]
        rect poly $xg $far [expr {$xg+$l}] [expr {$edge + $side*0.49}]
        rect $gate $xg $y0 [expr {$xg+$l}] $y1
    }
    set xl [expr {$x1 - $sd}]
    set xpc [expr {$xl - $l/2.0 + 0.085}]
    set c0 [expr {$edge + $side*0.24}]
    set c1 [expr {$edge + $side*0.41}]
    set yg [expr {($c0+$c1)/2.0}]
    if {$padright} {
        set xg [expr {$x1+0.30}]
        rect poly [expr {$x0+$sd}] [expr {$edge + $side*0.16}] [expr {$x1+0.465}] [expr {$edge + $side*0.49}]
        rect pc [expr {$xg-0.085}] $c0 [expr {$xg+0.085}] $c1
        rect li [expr {$xg-0.165}] $c0 [expr {$xg+0.165}] $c1
    } else {
        set xg [expr {$x0-0.30}]
        rect poly [expr {$x0-0.465}] [expr {$edge + $side*0.16}] [expr {max($xl, $xpc+0.05)}] [expr {$edge + $side*0.49}]
        # a lone finger takes its gate contact at the pad only, so no gate li runs over its stripes
        if {$nf == 1} { set xpc [expr {$x0-0.215}] }
        rect pc [expr {$x0-0.385}] $c0 $xpc $c1
        rect li [expr {$x0-0.465}] $c0 [expr {$xpc+0.08}] $c1
    }
    rect mcon [expr {$xg-0.085}] $c0 [expr {$xg+0.085}] $c1
    rect m1 [expr {$xg-0.13}] [expr {$yg-0.145}] [expr {$xg+0.13}] [expr {$yg+0.145}]
    return [list $stripes [list $xg $yg] $x1]
}

# a MIM capacitor with its bottom plate in the met3 already drawn
proc mim {x y w l} {
    rect mimcap $x $y [expr {$x+$w}] [expr {$y+$l}]
    rect m4 [expr {$x+0.195}] [expr {$y+0.195}] [expr {$x+$w-0.195}] [expr {$y+$l-0.195}]
    rect mimcc [expr {$x+0.2}] [expr {$y+0.2}] [expr {$x+$w-0.2}] [expr {$y+$l-0.2}]
}

file mkdir build/layout
foreach f [glob -nocomplain build/layout/*.mag] { file delete $f }
cellname rename (UNNAMED) core
load core
cellname filepath core build/layout

# row heights from the largest finger of each row
set hn 0
set hp 0
foreach {inst cell} $memories {
    lassign $netlist($cell) devices
    dict for {name d} $devices {
        lassign $d kind nets w l
        set nf [expr {[dict exists [dict get $fingers $cell] $name] ? [dict get $fingers $cell $name] : 1}]
        set fw [expr {$w / double($nf)}]
        if {abs($fw / 0.005 - round($fw / 0.005)) > 1e-6} { error "$cell $name: a finger of $fw um is off the 5 nm grid" }
        if {[string match n* $kind]} { set hn [expr {max($hn, $fw)}] } else { set hp [expr {max($hp, $fw)}] }
    }
}
set yvss 0.5
set yn [expr {$yvss + 0.25 + 0.6 + $hn}]

# placement along x: every device as {memory name fingers x0 cover}
proc width_of {l nf} { return [expr {$nf*$l + ($nf+1)*0.29}] }
set placed {}
set xmem 1.0
foreach {inst cell} $memories {
    lassign $netlist($cell) devices caps
    set nf_of [dict get $fingers $cell]
    set order [dict get $rows $cell]
    dict set left $inst $xmem
    foreach side {n p} {
        set x $xmem
        foreach name [dict get $order ${side}left] {
            set nf [expr {[dict exists $nf_of $name] ? [dict get $nf_of $name] : 1}]
            lappend placed [list $inst $name $nf $x {}]
            set x [expr {$x + [width_of [lindex [dict get $devices $name] 3] $nf] + 1.0}]
        }
        set end($side) $x
    }

    # gate switch and dummy, behind a tap wall on each row
    set q [expr {max($end(n), $end(p)) + 0.6}]
    dict set wall $inst [expr {$q - 0.9}]
    # the switches take their gate pads on the right, away from their output stripes, with the
    # nMOS switch shifted so the two pads do not share a column; the dummies' pads share one
    set wsn [width_of [lindex [dict get $devices xsn] 3] 1]
    set wsp [width_of [lindex [dict get $devices xsp] 3] 1]
    set xsw(n) [expr {$q + 0.65}]
    set xsw(p) $q
    set xd(n) [expr {max($xsw(n) + $wsn, $xsw(p) + $wsp) + 1.2}]
    set xd(p) $xd(n)
    foreach side {n p} {
        set w [expr {$side eq "n" ? $wsn : $wsp}]
        dict set shield $inst $side [expr {0.01 * round(100 * ($xsw($side) + (0.145 + $w + 0.3) / 2.0))}]
    }
    set xq(n) [expr {$xd(n) + [width_of [lindex [dict get $devices xdn] 3] 1]}]
    set xq(p) [expr {$xd(p) + [width_of [lindex [dict get $devices xdp] 3] 1]}]
    foreach {side switch dummy} {n xsn xdn p xsp xdp} {
        lappend placed [list $inst $switch 1 $xsw($side) {near far}]
        lappend placed [list $inst $dummy 1 $xd($side) {far far}]
    }
    set xs [expr {max($xq(n), $xq(p)) + 1.0}]
    dict set stack $inst $xs
    set capx [expr {$xs + 1.75}]
    dict set capat $inst $capx
    foreach side {n p} {
        set x [expr {$capx + 1.0}]
        foreach name [dict get $order ${side}right] {
            set nf [expr {[dict exists $nf_of $name] ? [dict get $nf_of $name] : 1}]
            lappend placed [list $inst $name $nf $x {}]
            set x [expr {$x + [width_of [lindex [dict get $devices $name] 3] $nf] + 1.0}]
        }
        set end($side) $x
    }
    set xmem [expr {max($end(n), $end(p), $capx + [lindex [dict get $caps xch] 1] + 0.5) + 2.0}]
    dict set right $inst [expr {$xmem - 1.0}]
}
set xcore $xmem

# stubs into the channel: net names are global for ports and shared nets, else per memory
proc global_net {inst net} {
    global pinmap shared
    if {[dict exists $pinmap $inst $net]} { return [dict get $pinmap $inst $net] }
    if {$net in $shared} { return $net }
    return $inst/$net
}

# each memory's output has a track on either edge of the channel, joined at the memory's left end,
# so no output stub runs beside the gate switch's S and SB stubs across the channel
proc channel_net {inst net row} {
    if {$net eq "out"} { set net out_$row }
    return [global_net $inst $net]
}
set stubs {}
foreach item $placed {
    lassign $item inst name nf x0 cover
    set cell [dict get $memories $inst]
    set devices [lindex $netlist($cell) 0]
    lassign [dict get $devices $name] kind nets w l
    lassign $nets d g s
    set row [string index $kind 0]
    set rail [expr {$row eq "n" ? "VSS" : "VDD"}]
    set stripe_nets {}
    for {set i 0} {$i <= $nf} {incr i} { lappend stripe_nets [expr {$i % 2 ? $d : $s}] }
    if {$cover ne "" && [lindex $stripe_nets 0] eq "hold"} { set stripe_nets [lreverse $stripe_nets] }
    set pitch [expr {$l + 0.29}]
    set i 0
    foreach net $stripe_nets {
        set x [expr {$x0 + 0.145 + $i*$pitch}]
        if {$net ne $rail && $net ne "hold"} { lappend stubs [list $row [channel_net $inst $net $row] $x stripe] }
        incr i
    }
    set padright [expr {$name in {xsn xsp}}]
    set xpad [expr {$padright ? $x0 + [width_of $l $nf] + 0.3 : $x0 - 0.3}]
    if {$g ne "hold"} { lappend stubs [list $row [channel_net $inst $g $row] $xpad pad] }
    dict set geometry $inst $name [list $kind $row [expr {$w/double($nf)}] $l $nf $x0 $stripe_nets $g $cover]
}

# the top plate of each gate2 capacitor lands on its track at the memory's left end
foreach {inst cell} $memories {
    if {[dict exists [lindex $netlist($cell) 1] xcc]} {
        lappend stubs [list c [global_net $inst gate2] [expr {[dict get $left $inst] + 1.0}] island]
    }
}
foreach {inst cell} $memories {
    foreach row {n p} { lappend stubs [list c $inst/out_$row [expr {[dict get $left $inst] - 0.75}] join] }
}
# the level shifter's supply reaches VDD through a track joined to xm4's source
lappend stubs [list p VDD [expr {[lindex [dict get $geometry sh3 xm4] 5] + 0.145}] stripe]

# tracks: an n stub over a p stub in the same column puts its net lower; nets on one
# level must not overlap. Levels are filled from the bottom, leftmost first.
set span {}
foreach stub $stubs {
    lassign $stub row net x
    if {[dict exists $span $net]} {
        lassign [dict get $span $net] a b
        dict set span $net [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
    } else {
        dict set span $net [list $x $x]
    }
}
set below {}
dict for {net range} $span { dict set below $net {} }
foreach a $stubs {
    lassign $a ra na xa
    if {$ra ne "n"} continue
    foreach b $stubs {
        lassign $b rb nb xb
        if {$rb eq "p" && $na ne $nb && abs($xa - $xb) < 0.41} {
            if {$na ni [dict get $below $nb]} { dict lappend below $nb $na }
        }
    }
}
foreach {inst cell} $memories {
    lassign [dict get $span $inst/out_n] a b
    dict for {net range} $span {
        lassign $range u v
        if {$net ni [list $inst/out_n $inst/out_p] && $u < $b + 0.8 && $v > $a - 0.8} {
            if {"$inst/out_n" ni [dict get $below $net]} { dict lappend below $net $inst/out_n }
        }
    }
    lassign [dict get $span $inst/out_p] a b
    dict for {net range} $span {
        lassign $range u v
        if {$net ni [list $inst/out_n $inst/out_p] && $u < $b + 0.8 && $v > $a - 0.8} {
            if {$net ni [dict get $below $inst/out_p]} { dict lappend below $inst/out_p $net }
        }
    }
}

# each bias net runs between two VSS tracks, because a kick from a switching net
# settles only with the bias cell's slow time constant
set biasnets {VBP VBPC VBN VBNC}

# each switch's S and SB share one item two tracks high, so the pair runs side by side
set item_of {}
dict for {net range} $span { dict set item_of $net $net }
foreach {inst cell} $memories {
    set s [global_net $inst S]
    set sb [global_net $inst SB]
    set pair pair:$inst
    if {$s in [dict get $below $sb]} { set members [list $s $sb] } else { set members [list $sb $s] }
    dict set item_of $s $pair
    dict set item_of $sb $pair
    lassign [dict get $span $s] a b
    lassign [dict get $span $sb] u v
    dict set span $s [list [expr {min($a,$u)}] [expr {max($b,$v)}]]
    dict set span $sb [dict get $span $s]
    dict set pairs $pair $members
}
set items {}
dict for {net item} $item_of {
    lassign [dict get $span $net] a b
    if {[dict exists $items $item]} {
        lassign [dict get $items $item] a0 b0 lower
        dict set items $item [list [expr {min($a,$a0)}] [expr {max($b,$b0)}] $lower]
    } else {
        dict set items $item [list $a $b {}]
    }
}
dict for {net lowers} $below {
    set item [dict get $item_of $net]
    foreach lower $lowers {
        set other [dict get $item_of $lower]
        if {$other ne $item} { dict set items $item [lreplace [dict get $items $item] 2 2 [linsert [lindex [dict get $items $item] 2] end $other]] }
    }
}
set top {}
set busy {}
set todo [dict keys $items]
set k 0
while {[llength $todo]} {
    set ready {}
    foreach item $todo {
        lassign [dict get $items $item] a b lowers
        set ok 1
        foreach lower $lowers {
            if {![dict exists $top $lower] || [dict get $top $lower] >= $k} { set ok 0 }
        }
        if {$ok} { lappend ready [list $item $a $b] }
    }
    if {![llength $ready] && ([dict size $top] == 0 || [tcl::mathfunc::max {*}[dict values $top]] < $k)} {
        error "tracks: the columns order these nets in a cycle: $todo"
    }
    foreach entry [lsort -real -index 1 $ready] {
        lassign $entry item a b
        set height [expr {[dict exists $pairs $item] ? 2 : ($item in $::biasnets ? 3 : 1)}]
        set free 1
        for {set j $k} {$j < $k + $height} {incr j} {
            if {[dict exists $busy $j]} {
                foreach span_used [dict get $busy $j] {
                    lassign $span_used u v
                    if {$a < $v + 0.8 && $b > $u - 0.8} { set free 0 }
                }
            }
        }
        if {!$free} continue
        for {set j $k} {$j < $k + $height} {incr j} { dict lappend busy $j [list $a $b] }
        dict set top $item [expr {$k + $height - 1}]
        if {$height == 2} {
            lassign [dict get $pairs $item] lower upper
            dict set level $lower $k
            dict set level $upper [expr {$k + 1}]
        } elseif {$height == 3} {
            dict set level $item [expr {$k + 1}]
        } else {
            dict set level $item $k
        }
        set todo [lsearch -all -inline -not -exact $todo $item]
    }
    incr k
}
set ntracks [expr {1 + max([tcl::mathfunc::max {*}[dict values $level]], [tcl::mathfunc::max {*}[dict values $top]])}]
puts "core: [dict size $span] nets on $ntracks tracks"


# heights
set yc0 [expr {$yn + 1.5}]
proc track {net} { return [expr {$::yc0 + 0.3 + 0.5*[dict get $::level $net]}] }
set yp [expr {$yc0 + 0.6 + 0.5*($ntracks - 1) + 1.5}]
set yvdd [expr {$yp + $hp + 0.85}]

# supply rails, n-well
tap p -0.5 [expr {$yvss-0.3}] [expr {$xcore+0.5}] [expr {$yvss+0.3}]
tap n -0.5 [expr {$yvdd-0.3}] [expr {$xcore+0.5}] [expr {$yvdd+0.3}]
rect nwell -0.9 [expr {$yp-1.4}] [expr {$xcore+0.9}] [expr {$yvdd+0.6}]

# the pMOS row is taller than the latch-up rule allows from its top rail alone, so a second
# n-tap row runs below it in li only, under the stubs, joined to VDD at the tap walls
tap n -0.5 [expr {$yp-1.205}] [expr {$xcore+0.5}] [expr {$yp-0.795}] 0

# devices and their stubs
dict for {inst names} $geometry {
    dict for {name geo} $names {
        lassign $geo kind row fw l nf x0 stripe_nets g cover
        if {$row eq "n"} {
            set side 1
            set y0 [expr {$yn - $fw}]
            if {$name eq "xdn"} { set y0 [expr {$yn - [lindex [dict get $names xsn] 2]}] }
            set near [expr {$y0 + $fw - 0.2}]
            set far [expr {$y0 + 0.2}]
            set rail VSS
            set yrail $yvss
        } else {
            set side -1
            set y0 $yp
            if {$name eq "xdp"} { set y0 [expr {$yp + [lindex [dict get $names xsp] 2] - $fw}] }
            set near [expr {$y0 + 0.2}]
            set far [expr {$y0 + $fw - 0.2}]
            set rail VDD
            set yrail $yvdd
        }
        # the memory transistor turns its gate bar away from the channel, so no track sees the hold node
        if {$g eq "hold"} { set side [expr {-$side}] }
        lassign [mos $kind $x0 $y0 $fw $l $nf $side $cover [expr {$name in {xsn xsp}}]] xs pad x1
        if {$g eq "hold"} {
            # a VSS strip on met2 between the memory transistor's gate ends and the tracks
            set yg [expr {$row eq "n" ? $yn + 0.44 : $yp - 0.44}]
            set xv [expr {[dict get $capat $inst] - 0.5}]
            rect m2 [expr {$xv-0.13}] [expr {$yg-0.13}] [expr {$x1+0.2}] [expr {$yg+0.13}]
            via2 $xv [expr {$row eq "n" ? $yg - 0.1 : $yg + 0.1}]
        }
        foreach x $xs net $stripe_nets {
            if {$net eq $rail} {
                vm1 $x $far $yrail
                if {$inst eq "sh3" && $name eq "xm4"} { set net VDD } else continue
            }
            if {$net eq "hold"} {
                dict lappend holds $inst [list $row $x $far]
                continue
            }
            set ty [track [channel_net $inst $net $row]]
            vm1 $x $near $ty
            via1 $x $ty
        }
        lassign $pad xg yg
        if {$g eq "hold"} {
            dict lappend holds $inst [list $row $xg $yg]
        } else {
            set ty [track [channel_net $inst $g $row]]
            vm1 $xg $yg $ty
            via1 $xg $ty
        }
    }
}

# tracks, and the joints of the output's two tracks
foreach {inst cell} $memories {
    set x [expr {[dict get $left $inst] - 0.75}]
    vm1 $x [track $inst/out_n] [track $inst/out_p]
    via1 $x [track $inst/out_n]
    via1 $x [track $inst/out_p]
}
dict for {net range} $span {
    lassign $range a b
    hm2 [track $net] $a $b
}

# bias shields, tied to the plate away from the capacitors and the gate2 openings
set openings {}
foreach {inst cell} $memories {
    set caps [lindex $netlist($cell) 1]
    set capx [dict get $capat $inst]
    lappend openings [list [expr {$capx - 0.5}] [expr {$capx + [lindex [dict get $caps xch] 1] + 0.5}]]
    if {[dict exists $caps xcc]} {
        set xi [expr {[dict get $left $inst] + 1.0}]
        lappend openings [list [expr {$xi - 1.6}] [expr {$xi + 2.25 + [lindex [dict get $caps xcc] 1]}]]
    }
}
foreach net $biasnets {
    lassign [dict get $span $net] a b
    foreach side {-1 1} {
        set y [expr {[track $net] + 0.5*$side}]
        hm2 $y [expr {$a - 0.3}] [expr {$b + 0.3}]
        set n [expr {max(1, int(ceil(($b - $a + 0.6) / 5.0)))}]
        set tied 0
        for {set i 0} {$i <= $n} {incr i} {
            set x [expr {$a - 0.3 + $i * ($b - $a + 0.6) / $n}]
            set clear 1
            foreach opening $openings {
                lassign $opening xa xb
                if {$x > $xa && $x < $xb} { set clear 0 }
            }
            if {$clear} {
                via2 $x $y
                incr tied
            }
        }
        if {!$tied} { error "the $net shield at $y um has no way to the plate" }
    }
}

# VSS stubs between each switch's output stub and its gate stub, tied to the plate
dict for {inst x} $shield {
    set x [dict get $x n]
    vm1 $x $yn [track $inst/out_n]
    via1 $x [expr {$yn + 1.0}]
    via2 $x [expr {$yn + 1.0}]
    set x [dict get $shield $inst p]
    vm1 $x $yp [track $inst/out_p]
    via1 $x [expr {$yp - 1.2}]
    via2 $x [expr {$yp - 1.2}]
}

# tap walls between the steering devices and the gate switch
dict for {inst x} $wall {
    tap p [expr {$x-0.205}] [expr {$yvss}] [expr {$x+0.205}] [expr {$yn+0.3}]
    tap n [expr {$x-0.205}] [expr {$yp-1.205}] [expr {$x+0.205}] [expr {$yvdd}]
}

# one VSS shield plate over the whole core, in which every capacitor but S/H3's hold capacitor
# is drawn; that one returns to VDD on an island of its own
rect m3 -0.6 [expr {$yvss-0.3}] [expr {$xcore-0.4}] [expr {$yvdd+0.3}]

# hold node: straps on met2 at the far side of each row, a stack to met4 at each strap's end,
# and a met4 spine into the capacitor's top plate. Only VSS or VDD metal faces it.
dict for {inst points} $holds {
    set cell [dict get $memories $inst]
    set names [dict get $geometry $inst]
    set ysn [expr {$yn - [lindex [dict get $names xsn] 2] - 0.5}]
    set ysp [expr {$yp + [lindex [dict get $names xsp] 2] + 0.5}]
    set xs [dict get $stack $inst]
    set reach(n) $xs
    set reach(p) $xs
    foreach point $points {
        lassign $point row x y
        set ys [expr {$row eq "n" ? $ysn : $ysp}]
        vm1 $x $y $ys
        via1 $x $ys
        set reach($row) [expr {max($reach($row), $x)}]
    }
    foreach {row switch ys} [list n xsn $ysn p xsp $ysp] {
        lassign [dict get $names $switch] kind r fw l nf x0
        hm2 $ys [expr {$x0 + 0.145 + $l + 0.29}] $reach($row)
    }
    foreach ys [list $ysn $ysp] {
        clear m3 [expr {$xs-0.7}] [expr {$ys-0.7}] [expr {$xs+0.7}] [expr {$ys+0.7}]
        via2 $xs $ys
        via3 $xs $ys
    }
    lassign [dict get [lindex $netlist($cell) 1] xch] nets w l
    set capx [dict get $capat $inst]
    if {[lindex $nets 1] eq "VSS"} {
        set capy [expr {$yvss + 1.0}]
    } else {
        set capy [expr {$yp + 2.0}]
        clear m3 [expr {$capx-1.45}] [expr {$capy-1.45}] [expr {$capx+$w+1.45}] [expr {$yvdd+0.3}]
        rect m3 [expr {$capx-0.4}] [expr {$capy-0.4}] [expr {$capx+$w+0.4}] [expr {$yvdd+0.3}]
        for {set x [expr {$capx + 0.5}]} {$x < $capx + $w} {set x [expr {$x + 3.0}]} {
            via1 $x $yvdd
            via2 $x $yvdd
        }
    }
    mim $capx $capy $w $l
    set ym [expr {max($capy + 0.6, min($capy + $l - 0.6, ($ysn + $ysp) / 2.0))}]
    rect m4 [expr {$xs-0.3}] [expr {min($ysn, $ym)}] [expr {$xs+0.3}] [expr {max($ysp, $ym)}]
    rect m4 $xs [expr {$ym-0.3}] [expr {$capx+0.5}] [expr {$ym+0.3}]
}

# gate2 capacitors of the nMOS memories, on their tracks
foreach {inst cell} $memories {
    set caps [lindex $netlist($cell) 1]
    if {![dict exists $caps xcc]} continue
    lassign [dict get $caps xcc] nets w l
    set xi [expr {[dict get $left $inst] + 1.0}]
    set yi [track [global_net $inst gate2]]
    clear m3 [expr {$xi-0.7}] [expr {$yi-0.7}] [expr {$xi+0.7}] [expr {$yi+0.7}]
    via2 $xi $yi
    via3 $xi $yi
    mim [expr {$xi + 1.75}] [expr {$yi - $l/2.0}] $w $l
    rect m4 $xi [expr {$yi-0.3}] [expr {$xi+2.25}] [expr {$yi+0.3}]
}

# plate tied to the VSS rail every few microns
for {set x 0.5} {$x < $xcore - 1.0} {set x [expr {$x + 3.0}]} {
    via1 $x $yvss
    via2 $x $yvss
}

# ports, in the schematic's order
set n 0
foreach name $ports {
    incr n
    if {$name eq "VSS"} {
        box values [um -0.45] [um $yvss] [um -0.45] [um $yvss]
        label $name c m1
    } elseif {$name eq "VDD"} {
        box values [um -0.45] [um $yvdd] [um -0.45] [um $yvdd]
        label $name c m1
    } else {
        set x [expr {[lindex [dict get $span $name] 0] - 0.145}]
        box values [um $x] [um [track $name]] [um $x] [um [track $name]]
        label $name c m2
    }
    port make $n
}

save build/layout/core.mag
gds write build/layout/core.gds
puts "core: [format %.1f $xcore] x [format %.1f [expr {$yvdd + 0.3}]] um"
quit -noprompt
