# unit devices: model, width, length and fingers of one unit, units a side or a device
set units {
    tail    {nfet_01v8 10 4  1 4}
    x       {nfet_01v8 50 2  4 2}
    y       {nfet_01v8 37.5 10 2 4}
    cascode {nfet_01v8 4  1  1 2}
    pcascode {pfet_01v8_lvt 4 1 1 2}
    load    {pfet_01v8 10 20 1 4}
}

# output matrix, as core.spice instantiates it
set wn 0.42
set wp 0.42
set lgn 0.35
set lgp 0.35
set wd 0.42

set grid 0.005
set device_gap 1.0
set track_pitch 0.8
set spine_pitch 1.0

proc ongrid {value} {
    global grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [ongrid $x0]um [ongrid $y0]um [ongrid $x1]um [ongrid $y1]um
    paint $layer
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}

proc stub {x y0 y1} {
    rect m2 [expr {$x - 0.13}] [expr {min($y0, $y1)}] [expr {$x + 0.13}] [expr {max($y0, $y1)}]
}

# tap rail, drawn as the generators draw guard rings
proc rail {kind x0 x1 y} {
    if {$kind eq "vss"} {
        set contact psc
        set diffusion psd
    } else {
        set contact nsc
        set diffusion nsd
    }
    rect li $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
    rect $contact [expr {$x0 + 0.3}] [expr {$y - 0.085}] [expr {$x1 - 0.3}] [expr {$y + 0.085}]
    rect $diffusion $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
    box values [ongrid [expr {$x0 + 0.3}]]um [ongrid [expr {$y - 0.085}]]um [ongrid [expr {$x1 - 0.3}]]um [ongrid [expr {$y + 0.085}]]um
    sky130::mcon_draw
    rect m1 $x0 [expr {$y - 0.25}] $x1 [expr {$y + 0.25}]
}

# one generator device a cell, measured from its saved view
proc unit {model w l nf} {
    global geometry
    set name [string map {. p} "core_${model}_w${w}_l${l}_f${nf}"]
    if {[info exists geometry($name)]} {
        return $name
    }
    load $name
    box values 0 0 0 0
    set parameters [sky130::sky130_fd_pr__${model}_defaults]
    dict set parameters w [expr {double($w) / $nf}]
    dict set parameters l $l
    dict set parameters nf $nf
    dict set parameters guard 0
    dict set parameters topc 0
    dict set parameters botc 1
    sky130::sky130_fd_pr__${model}_draw $parameters
    save $name

    set file [open $name.mag]
    set layer ""
    set scale 0.01
    set gate {}
    set contacts {}
    set bbox {1e9 1e9 -1e9 -1e9}
    foreach line [split [read $file] "\n"] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} {
            set scale [expr {0.01 * $a / $b}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x0 y0 x1 y1]} {
            set box [list [expr {$x0 * $scale}] [expr {$y0 * $scale}] [expr {$x1 * $scale}] [expr {$y1 * $scale}]]
            if {$layer eq "checkpaint"} continue
            lassign $bbox bx0 by0 bx1 by1
            set bbox [list [expr {min($bx0, [lindex $box 0])}] [expr {min($by0, [lindex $box 1])}] \
                          [expr {max($bx1, [lindex $box 2])}] [expr {max($by1, [lindex $box 3])}]]
            if {[string match {[np]mos*} $layer]} {
                lappend gate $box
            } elseif {$layer eq "viali"} {
                lappend contacts $box
            }
        }
    }
    close $file

    set bottom [lindex [lindex $gate 0] 1]
    set stripes {}
    set bars {}
    foreach box $contacts {
        lassign $box x0 y0 x1 y1
        if {$y1 < $bottom} {
            lappend bars [list [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]]
        } else {
            lappend stripes [list [expr {($x0 + $x1) / 2}] $y0 $y1]
        }
    }
    set geometry($name) [dict create bbox $bbox bottom $bottom \
        stripes [lsort -real -index 0 $stripes] bars $bars]
    return $name
}

# rows, bottom to top: kind, then devices as {model w l nf drain gate source}
proc abba {count a b} {
    set order {}
    for {set i 0} {$i < $count} {incr i} {
        if {$i % 2 == 0} {
            lappend order $a $b
        } else {
            lappend order $b $a
        }
    }
    return $order
}

# a row of two matched devices, p and n given as drain, gate and source
proc pair_row {group p n} {
    global units
    lassign [dict get $units $group] model w l nf count
    set row {}
    foreach side [abba $count p n] {
        lappend row [concat [list $model $w $l $nf] [expr {$side eq "p" ? $p : $n}]]
    }
    return $row
}

set rows {}

lassign [dict get $units tail] model w l nf count
set row {}
for {set i 0} {$i < $count} {incr i} {
    lappend row [list $model $w $l $nf tail tailbias vss]
}
lappend rows [list n $row]

lappend rows [list n [pair_row x {xa xp tail} {xb xn tail}]]

# y quad: every row and every column holds each device once, about one centroid
lassign [dict get $units y] model w l nf count
set quad {
    a {ya yp xa}
    b {yb yn xa}
    c {ya yn xb}
    d {yb yp xb}
}
set squares {{a b c d} {c d a b} {b a d c} {d c b a}}
for {set r 0} {$r < $count} {incr r} {
    set row {}
    foreach device [lindex $squares [expr {$r % 4}]] {
        lassign [dict get $quad $device] drain gate source
        lappend row [list $model $w $l $nf $drain $gate $source]
    }
    lappend rows [list n $row]
}

lappend rows [list n [pair_row cascode {cellp cascbias ya} {celln cascbias yb}]]

# output matrix, mirrored about the centre line, with the select drivers in rows of their own
# between the nfet and pfet switches. A driver beside a switch couples its net into one
# core output more than the other, and the exchange rectifies that into offset.
set row [list \
    [list nfet_01v8_lvt $wn $lgn 1 cellp straight sum_p] \
    [list nfet_01v8_lvt $wn $lgn 1 cellp cross sum_n] \
    [list nfet_01v8_lvt $wn $lgn 1 celln cross sum_p] \
    [list nfet_01v8_lvt $wn $lgn 1 celln straight sum_n]]
lappend rows [list n $row]
set row [list \
    [list nfet_01v8 $wd 0.15 1 straight selb vss] \
    [list nfet_01v8 0.42 0.15 1 selb so vss] \
    [list nfet_01v8 0.42 0.15 1 selpass vdd so] \
    [list nfet_01v8 $wd 0.15 1 cross selpass vss]]
lappend rows [list n $row]
set row [list \
    [list pfet_01v8 [expr {2 * $wd}] 0.15 1 straight selb vdd] \
    [list pfet_01v8 0.84 0.15 1 selb so vdd] \
    [list pfet_01v8 0.84 0.15 1 selpass vss so] \
    [list pfet_01v8 [expr {2 * $wd}] 0.15 1 cross selpass vdd]]
lappend rows [list p $row]
set row [list \
    [list pfet_01v8_lvt $wp $lgp 1 cellp cross sum_p] \
    [list pfet_01v8_lvt $wp $lgp 1 cellp straight sum_n] \
    [list pfet_01v8_lvt $wp $lgp 1 celln straight sum_p] \
    [list pfet_01v8_lvt $wp $lgp 1 celln cross sum_n]]
lappend rows [list p $row]

lappend rows [list p [pair_row pcascode {cellp pcascbias lp} {celln pcascbias ln}]]

# loads in rows of two units a side, with a dummy at each end
lassign [dict get $units load] model w l nf count
set dummy [list $model $w $l $nf vdd vdd vdd]
for {set r 0} {$r < $count / 2} {incr r} {
    set row [list $dummy]
    set first [expr {$r % 2 == 0 ? "p" : "n"}]
    set second [expr {$r % 2 == 0 ? "n" : "p"}]
    foreach side [abba [expr {$count / 2}] $first $second] {
        if {$side eq "p"} {
            lappend row [list $model $w $l $nf lp loadbias vdd]
        } else {
            lappend row [list $model $w $l $nf ln loadbias vdd]
        }
    }
    lappend row $dummy
    lappend rows [list p $row]
}

# spine columns, inner to outer, left and right
set spines {
    {vss vss} {vdd vdd} {tail tail} {xa xb} {ya yb} {yp yn} {cellp celln}
    {lp ln} {sum_p sum_n} {so so} {selb selb} {selpass selpass} {straight straight}
    {cross cross} {loadbias loadbias}
}
set pairs {{xa xb} {ya yb} {xp xn} {yp yn} {cellp celln} {lp ln} {sum_p sum_n}}
set selects {so selb selpass straight cross}
set ports {xp xn yp yn sum_p sum_n so tailbias cascbias pcascbias loadbias vdd vss}

# devices and their widths
set count [llength $rows]
set left 0
for {set r 0} {$r < $count} {incr r} {
    set cells($r) {}
    set width [expr {-$device_gap}]
    foreach device [lindex $rows $r 1] {
        set name [unit {*}[lrange $device 0 3]]
        lappend cells($r) $name
        lassign [dict get $geometry($name) bbox] x0 y0 x1 y1
        set width [expr {$width + $x1 - $x0 + $device_gap}]
    }
    set rowwidth($r) $width
    set left [expr {min($left, -$width / 2)}]
}
set right [expr {-$left}]

load core
box values 0 0 0 0

# nets of each channel: source and drain below, gates above
proc rail_net {r} {
    global rows count
    set below [expr {$r > 0 ? [lindex $rows [expr {$r - 1}] 0] : "n"}]
    set above [expr {$r < $count ? [lindex $rows $r 0] : "p"}]
    if {$r == 0} {set below $above}
    if {$r == $count} {set above $below}
    return [expr {$below eq "n" || $above eq "n" ? "vss" : "vdd"}]
}

# track order in a channel: each pair mirrored about the common nets, in alternate order
# from one channel to the next, and the select nets fenced by vss tracks on every side,
# because they would otherwise face a pair across a rail or a nearly empty matrix row.
# Drain pairs get a vss track next to the rail when a bias or select net lies across it,
# since one member of the pair would face that net alone.
proc arrange {c part nets {facing {}}} {
    global pairs selects
    set first {}
    set second {}
    foreach pair $pairs {
        lassign $pair a b
        if {$a in $nets} {lappend first $a}
        if {$b in $nets} {set second [linsert $second 0 $b]}
    }
    set common {}
    set fence 0
    foreach net $nets {
        if {$net ni $first && $net ni $second} {lappend common $net}
        if {$net in $selects} {set fence 1}
    }
    set between [expr {$fence && [llength $first] > 0}]
    set order {}
    foreach net $first {lappend order [list $c,$part,$net $net]}
    if {$between} {lappend order [list $c,$part-fence1,vss vss]}
    foreach net $common {lappend order [list $c,$part,$net $net]}
    if {$between} {lappend order [list $c,$part-fence2,vss vss]}
    foreach net $second {lappend order [list $c,$part,$net $net]}
    if {$c % 2} {set order [lreverse $order]}
    if {$fence} {
        set order [linsert $order 0 [list $c,$part-fence0,vss vss]]
        lappend order [list $c,$part-fence3,vss vss]
    } elseif {[llength $first] > 0} {
        set paired [concat {*}$pairs]
        foreach net $facing {
            if {$net ni $paired} {
                lappend order [list $c,$part-fence4,vss vss]
                break
            }
        }
    }
    return $order
}

for {set c 0} {$c <= $count} {incr c} {
    set lower {}
    set upper {}
    set railnet($c) [rail_net $c]
    if {$c > 0} {
        foreach device [lindex $rows [expr {$c - 1}] 1] {
            foreach net [list [lindex $device 4] [lindex $device 6]] {
                if {$net ne $railnet($c) && $net ni $lower} {lappend lower $net}
            }
        }
    }
    if {$c < $count} {
        foreach device [lindex $rows $c 1] {
            set net [lindex $device 5]
            if {$net ne $railnet($c) && $net ni $upper} {lappend upper $net}
        }
    }
    set tracks($c,lower) [arrange $c lower $lower $upper]
    set tracks($c,upper) [arrange $c upper $upper]
}

# vertical stack
set y 0
for {set c 0} {$c <= $count} {incr c} {
    set y [expr {$y + 1.0}]
    foreach entry $tracks($c,lower) {
        set track([lindex $entry 0]) $y
        set y [expr {$y + $track_pitch}]
    }
    set y [expr {$y + 0.4}]
    set railat($c) $y
    set y [expr {$y + 0.6}]
    if {$c < $count && [lindex $rows $c 0] eq "p" && ($c == 0 || [lindex $rows [expr {$c - 1}] 0] eq "n")} {
        set wellbottom [expr {$y + 0.5}]
        set y [expr {$y + 1.5}]
    }
    foreach entry $tracks($c,upper) {
        set y [expr {$y + $track_pitch}]
        set track([lindex $entry 0]) $y
    }
    if {$c == $count} break

    set below 0
    foreach name $cells($c) {
        lassign [dict get $geometry($name) bbox] x0 y0 x1 y1
        set below [expr {max($below, [dict get $geometry($name) bottom] - $y0)}]
    }
    set base($c) [expr {$y + 1.0 + $below}]
    set rowtop 0
    foreach name $cells($c) {
        lassign [dict get $geometry($name) bbox] x0 y0 x1 y1
        set rowtop [expr {max($rowtop, $y1 + $base($c) - [dict get $geometry($name) bottom])}]
    }
    set y $rowtop
}

# devices and their connections
for {set c 0} {$c < $count} {incr c} {
    set x [expr {-$rowwidth($c) / 2}]
    set index 0
    foreach name $cells($c) device [lindex $rows $c 1] {
        lassign $device model w l nf drain gate source
        lassign [dict get $geometry($name) bbox] x0 y0 x1 y1
        set ox [expr {$x - $x0}]
        set oy [expr {$base($c) - [dict get $geometry($name) bottom]}]
        box values 0 0 0 0
        getcell $name child 0 0 parent [ongrid $ox]um [ongrid $oy]um

        # right half mirrored: the drain takes the right-hand stripe
        set mirrored [expr {$index >= [llength $cells($c)] / 2.0}]
        set k 0
        foreach stripe [dict get $geometry($name) stripes] {
            lassign $stripe sx sy0 sy1
            set sx [expr {$sx + $ox}]
            set top [expr {$sy1 + $oy}]
            set net [expr {($k % 2 == 0) != $mirrored ? $drain : $source}]
            set above [expr {$c + 1}]
            if {$net eq $railnet($above)} {
                rect m1 [expr {$sx - 0.115}] [expr {$top - 0.1}] [expr {$sx + 0.115}] $railat($above)
            } else {
                via1 $sx [expr {$top - 0.18}]
                set key $above,lower,$net
                stub $sx [expr {$top - 0.18}] $track($key)
                via2 $sx $track($key)
                lappend reach($key) $sx
            }
            incr k
        }
        foreach bar [dict get $geometry($name) bars] {
            lassign $bar gx gy
            set gx [expr {$gx + $ox}]
            set gy [expr {$gy + $oy}]
            rect m1 [expr {$gx - 0.13}] [expr {$gy - 0.2}] [expr {$gx + 0.13}] $gy
            via1 $gx [expr {$gy - 0.2}]
            if {$gate eq $railnet($c)} {
                stub $gx [expr {$gy - 0.2}] $railat($c)
                via1 $gx $railat($c)
            } else {
                set key $c,upper,$gate
                stub $gx [expr {$gy - 0.2}] $track($key)
                via2 $gx $track($key)
                lappend reach($key) $gx
            }
        }
        set x [expr {$x + $x1 - $x0 + $device_gap}]
        incr index
    }
}
set welltop [expr {$railat($count) + 1.0}]

# spines
set netchannels [dict create]
set railchannels [dict create]
foreach key [array names track] {
    lassign [split $key ,] c part net
    dict lappend netchannels $net $c,$part
}
for {set c 0} {$c <= $count} {incr c} {
    dict lappend railchannels $railnet($c) $c
}
set spinex [dict create]
set k 0
foreach pair $spines {
    lassign $pair a b
    set xl [expr {$left - 2.0 - $k * $spine_pitch}]
    set xr [expr {$right + 2.0 + $k * $spine_pitch}]
    foreach net [lsort -unique $pair] {
        set needed [expr {[dict exists $railchannels $net] || \
            ([dict exists $netchannels $net] && [llength [dict get $netchannels $net]] > 1)}]
        if {!$needed} continue
        set xs {}
        if {$net eq $a} {lappend xs $xl}
        if {$net eq $b} {lappend xs $xr}
        dict set spinex $net $xs
    }
    incr k
}
set outer [expr {$right + 2.0 + $k * $spine_pitch}]

dict for {net xs} $spinex {
    set ys {}
    if {[dict exists $netchannels $net]} {
        foreach key [dict get $netchannels $net] {lappend ys $track($key,$net)}
    }
    if {[dict exists $railchannels $net]} {
        foreach c [dict get $railchannels $net] {lappend ys $railat($c)}
    }
    set ys [lsort -real $ys]
    foreach sx $xs {
        rect m2 [expr {$sx - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$sx + 0.2}] [expr {[lindex $ys end] + 0.2}]
        set spinetop($net) [lindex $ys end]
        if {[dict exists $netchannels $net]} {
            foreach key [dict get $netchannels $net] {
                via2 $sx $track($key,$net)
                lappend reach($key,$net) $sx
            }
        }
        if {[dict exists $railchannels $net]} {
            foreach c [dict get $railchannels $net] {via1 $sx $railat($c)}
        }
    }
}

# tracks, with each fence as long as the longest track of its channel
foreach key [array names track] {
    set c [lindex [split $key ,] 0]
    foreach x $reach($key) {
        if {![info exists span($c)]} {set span($c) [list $x $x]}
        lassign $span($c) x0 x1
        set span($c) [list [expr {min($x0, $x)}] [expr {max($x1, $x)}]]
    }
}
foreach key [array names track] {
    lassign [split $key ,] c part
    set xs [lsort -real $reach($key)]
    if {[string match *fence* $part]} {set xs $span($c)}
    set ty $track($key)
    rect m3 [expr {[lindex $xs 0] - 0.19}] [expr {$ty - 0.2}] [expr {[lindex $xs end] + 0.19}] [expr {$ty + 0.2}]
}

# rails and well
for {set c 0} {$c <= $count} {incr c} {
    rail $railnet($c) [expr {-$outer - 0.5}] [expr {$outer + 0.5}] $railat($c)
}
rect nwell [expr {-$outer - 1.5}] $wellbottom [expr {$outer + 1.5}] $welltop

# ports
set index 1
foreach net $ports {
    if {[dict exists $spinex $net]} {
        set px [lindex [dict get $spinex $net] 0]
        set py $spinetop($net)
        set layer metal2
        set h 0.2
    } else {
        set key [lindex [array names track *,$net] 0]
        set px [lindex [lsort -real $reach($key)] 0]
        set py $track($key)
        set layer metal3
        set h 0.15
    }
    box values [ongrid [expr {$px - 0.1}]]um [ongrid [expr {$py - $h}]]um [ongrid [expr {$px + 0.1}]]um [ongrid [expr {$py + $h}]]um
    label $net c $layer
    port make $index
    incr index
}

select top cell
lassign [box values] bx0 by0 bx1 by1
puts [format "core: %.2f x %.2f um" [expr {($bx1 - $bx0) * $grid}] [expr {($by1 - $by0) * $grid}]]
drc style drc(full)
drc check
drc catchup
puts "drc: [drc listall count total]"
save core
gds write core
quit -noprompt
