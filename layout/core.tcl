# akimbo-gauge core layout (pvc, vbuf and ladder) from the kit's device generators

# hold cap side, re-centred on the extracted gain
set chold_size 25.05

# vbuf's nulling resistor
set rz_length 12

set project [file dirname [file dirname [file normalize [info script]]]]
file mkdir $project/build/layout
cd $project/build/layout

drc off
snap internal
box 0 0 0 0
cellname rename (UNNAMED) core
load core

# grid and painting

proc g {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [g [expr {min($x1, $x2)}]]
    set xb [g [expr {max($x1, $x2)}]]
    set ya [g [expr {min($y1, $y2)}]]
    set yb [g [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# vertical wire of width 0.2 (Metal2) or 0.3 (Metal4), with the end cap past the via
proc vwire {layer x y1 y2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    set low [expr {min($y1, $y2) - 0.15}]
    set high [expr {max($y1, $y2) + 0.15}]
    rect $layer [expr {$x - $half}] $low [expr {$x + $half}] $high
}

# device placement

array set core_device {}
array set generated {}
set serial 0

proc place {name generator parameters x y} {
    global generated serial
    set key "$generator $parameters"
    if {![info exists generated($key)]} {
        incr serial
        box 0 0 0 0
        magic::gencell $generator proto$serial {*}$parameters
        set generated($key) [instance list celldef proto$serial]
        select cell proto$serial
        delete
    }
    box [g $x]um [g $y]um [g $x]um [g $y]um
    getcell $generated($key) child 0 0 parent [g $x] [g $y]
    identify $name
}

# MOS without a ring (its group's tap strip serves it); x is its left edge, base
# the bottom of the tap strip
proc mos {name type w l nf x base} {
    global core_device
    set pitch [expr {$l + 0.38}]
    set half [expr {$nf * $pitch / 2.0 + 0.35}]
    set x0 [expr {$x + $half}]
    set y0 [expr {$base + 0.8 + $w / 2.0 + 0.095}]
    set parameters [list w $w l $l nf $nf guard 0 topc 1 botc 0 conn_gates 1]
    # Narrow and long devices get their source and drain vias below the diffusion,
    # because the kit's vias there come too close to the gate's Metal2.
    set small [expr {$w < 0.9 || $l >= 0.42}]
    if {$small} {
        lappend parameters viasrc 0 viadrn 0
    }
    # At 0.3 um the kit puts the gate contact's Metal1 0.16 um from the diffusion
    # contacts' (M1.b asks 0.18), so it is moved out by 0.04 um.
    if {$w < 0.4} {
        lappend parameters gate_to_polycont 0.26
    }
    place $name sg13g2::sg13_lv_$type $parameters $x0 $y0
    set core_device($name) [dict create type $type w $w l $l nf $nf x0 $x0 y0 $y0 \
        pitch $pitch half $half small $small]
    return [expr {$x + 2 * $half}]
}

proc rppd {name w l x base} {
    global core_device
    set half [expr {$w / 2.0 + 0.18}]
    set x0 [expr {$x + $half}]
    set y0 [expr {$base + $l / 2.0 + 0.61}]
    place $name sg13g2::rppd [list w $w l $l bar 0 guard 0] $x0 $y0
    set core_device($name) [dict create type rppd w $w l $l x0 $x0 y0 $y0 half $half]
    return [expr {$x + 2 * $half}]
}

proc cmim {name side x base} {
    global core_device
    set half [expr {$side / 2.0 + 0.6}]
    set x0 [expr {$x + $half}]
    set y0 [expr {$base + $half}]
    place $name sg13g2::cap_cmim [list w $side l $side] $x0 $y0
    set core_device($name) [dict create type cmim w $side x0 $x0 y0 $y0 half $half]
    return [expr {$x + 2 * $half}]
}

proc field {name key} {
    global core_device
    return [dict get $core_device($name) $key]
}

# channels: one Metal3 track a net, drawn at the end over every tap on it

array set track {}
array set taps {}

proc channel {name base nets} {
    global track
    set index 0
    foreach net $nets {
        # "free" leaves an empty track as spacing
        if {$net ne "free"} {
            set track($name,$net) [expr {$base + 0.45 + 0.6 * $index}]
        }
        incr index
    }
    return [expr {$base + 0.6 * $index + 0.6}]
}

proc tracky {channel net} {
    global track
    if {![info exists track($channel,$net)]} {
        error "no track for $net in $channel"
    }
    return $track($channel,$net)
}

proc tap {channel net x} {
    global taps
    lappend taps($channel,$net) $x
}

# Metal2 from (x, y) to the net's track, with Via2 on it
proc to_track {channel net x y} {
    set yt [tracky $channel $net]
    vwire metal2 $x $y $yt
    via via2 $x $yt
    tap $channel $net $x
}

# sources and drains (strips from the left: even, odd, even, ...) down to the channel below
proc sd {name channel even odd} {
    set nf [field $name nf]
    set pitch [field $name pitch]
    set x0 [field $name x0]
    set y0 [field $name y0]
    set w [field $name w]
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$x0 + ($i - $nf / 2.0) * $pitch}]
        set net [expr {$i % 2 == 0 ? $even : $odd}]
        if {[field $name small]} {
            set bottom [expr {$y0 - $w / 2.0 - 0.225}]
            rect metal1 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] [expr {$y0 + 0.005}]
            via via1 $x [expr {$bottom + 0.15}]
            to_track $channel $net $x [expr {$bottom + 0.15}]
        } else {
            to_track $channel $net $x $y0
        }
    }
}

# gate bar up to the channel above, over a finger
proc gate {name channel net} {
    set dx [expr {[field $name nf] % 2 ? 0 : [field $name pitch] / 2.0}]
    set x [expr {[field $name x0] + $dx}]
    set y [expr {[field $name y0] + [field $name w] / 2.0 + 0.125}]
    to_track $channel $net $x $y
}

# tap strip along the bottom of a group (psc in the substrate, nsc in a well),
# tied down to the channel at both ends
proc tapstrip {type x1 x2 base channel net} {
    set diffusion [dict get {psc psd nsc nsd} $type]
    rect $diffusion [expr {$x1 - 0.1}] [expr {$base - 0.05}] [expr {$x2 + 0.1}] [expr {$base + 0.35}]
    rect $type $x1 $base $x2 [expr {$base + 0.3}]
    foreach x [list [expr {$x1 + 0.2}] [expr {$x2 - 0.2}]] {
        via via1 $x [expr {$base + 0.15}]
        to_track $channel $net $x [expr {$base + 0.15}]
    }
}

# well over a PMOS group and its tap strip
proc well {x1 x2 base height} {
    rect nwell [expr {$x1 - 0.4}] [expr {$base - 0.4}] [expr {$x2 + 0.4}] [expr {$base + $height}]
}

# resistor head (top or bottom) to the channel above or below
proc head {name end channel net} {
    set y0 [field $name y0]
    set reach [expr {[field $name l] / 2.0 + 0.24}]
    set y [expr {$end eq "top" ? $y0 + $reach : $y0 - $reach}]
    to_track $channel $net [field $name x0] $y
}

# Metal2 bar between two resistor heads at the same end
proc bridge {first second end} {
    set y0 [field $first y0]
    set reach [expr {[field $first l] / 2.0 + 0.24}]
    set y [expr {$end eq "top" ? $y0 + $reach : $y0 - $reach}]
    rect metal2 [field $first x0] [expr {$y - 0.15}] [field $second x0] [expr {$y + 0.15}]
}

# MIM top plate: TopMetal1 out below the cap onto a Metal5 island, then Metal4 down
proc plate {name channel net dx} {
    set x [expr {[field $name x0] + $dx}]
    set y0 [field $name y0]
    set edge [expr {$y0 - [field $name half]}]
    set yv [expr {$edge - 0.61}]
    rect metal6 [expr {$x - 0.82}] [expr {$yv - 0.63}] [expr {$x + 0.82}] $y0
    rect via5 [expr {$x - 0.31}] [expr {$yv - 0.31}] [expr {$x + 0.31}] [expr {$yv + 0.31}]
    via via4 $x $yv
    set yt [tracky $channel $net]
    vwire metal4 $x $yv $yt 0.3
    via via3 $x $yt
    tap $channel $net $x
}

# MIM bottom plate: Via4 on the Metal5 margin, then Metal4 down
proc bottom {name channel net dx} {
    set x [expr {[field $name x0] + $dx}]
    set yv [expr {[field $name y0] - [field $name w] / 2.0 - 0.3}]
    via via4 $x $yv
    set yt [tracky $channel $net]
    vwire metal4 $x $yv $yt 0.3
    via via3 $x $yt
    tap $channel $net $x
}

# Metal4 riser through several channels
proc riser {net x channels {width 0.3}} {
    set ys {}
    foreach channel $channels {
        set yt [tracky $channel $net]
        lappend ys $yt
        via via3 $x $yt
        tap $channel $net $x
    }
    set ys [lsort -real $ys]
    vwire metal4 $x [lindex $ys 0] [lindex $ys end] $width
}

proc draw_tracks {} {
    global taps track
    foreach key [array names taps] {
        set xs [lsort -real $taps($key)]
        set y $track($key)
        rect metal3 [expr {[lindex $xs 0] - 0.25}] [expr {$y - 0.15}] \
            [expr {[lindex $xs end] + 0.25}] [expr {$y + 0.15}]
    }
}

proc port_label {net channel index} {
    global taps track
    set x [lindex [lsort -real $taps($channel,$net)] 0]
    set y $track($channel,$net)
    box [g [expr {$x - 0.1}]]um [g [expr {$y - 0.1}]]um [g [expr {$x + 0.1}]]um [g [expr {$y + 0.1}]]um
    label $net c metal3
    port make $index
}


# Metal4 riser slots left of the devices, supplies outermost
set slot_start -5.0
set slot $slot_start
proc next_slot {} {
    global slot
    set x $slot
    set slot [expr {$slot - 0.7}]
    return $x
}
set vss_x -1.5
set vdd_x -3.3

# converter and buffer, bottom row NMOS

set y 0
# N2 is vbuf's high-impedance node: its tracks and riser sit beside VSS or a free track,
# away from N1, VIN, the bias nets and the clock nets. VIN, the buffer's output, keeps a
# free track on both sides, away from the tail node NT, the cascode node NC and CS.
set y [channel PC0 $y {N2 VSS N1 NB VBPC free VIN free CS DUMP CKB CKD DNB DLY RSB NK1 RSTCAP}]
set base [expr {$y + 0.6}]
set x 0
foreach {name w l nf drain gatenet source} {
    xmnv1 0.3 0.5 1 DUMP OVR VSS
    xmnk1 0.5 0.13 1 CKB CLK VSS
    xmnk2 0.5 0.13 1 CKD CKB VSS
    xmnk3 0.3 0.5 1 DNB DN VSS
    xmnk4 0.5 0.13 1 DLY DNB VSS
    xmnk5 1 0.13 1 RSB CLK NK1
    xmnk6 1 0.13 1 NK1 DLY VSS
    xmnk7 1 0.13 1 RSTCAP RSB VSS
    xmswo 2 0.13 1 CS DUMP VSS
    xmbc2 2 1 1 NB NB VSS
    xmbc3 2 1 1 VBPC NB VSS
    xmld1 2.5 1 1 N1 N1 VSS
    xmld2 2.5 1 1 N2 N1 VSS
    xmout 8.8 0.4 5 VSS N2 VIN
} {
    set x [expr {[mos $name nmos $w $l $nf $x $base] + 0.6}]
    sd $name PC0 $drain $source
    set gate_of($name) $gatenet
}
tapstrip psc -0.5 [expr {$x - 0.3}] $base PC0 VSS
set y [expr {$base + 9 + 2.1}]
set y [channel PC1g $y {N1 NB free N2 free DUMP OVR CLK CKB DN DNB DLY RSB}]
foreach name [array names gate_of] {
    gate $name PC1g $gate_of($name)
}
array unset gate_of

# PMOS row: clock logic, mirror array, cascode and output stage sources

set y [channel PC1s $y {NT VDD NX VBP NB OVR CS VBPC free VIN free NC DUMP CKB CKD DNB DLY RSB RSTCAP}]
set base [expr {$y + 0.6}]
set x 0

# clock logic and small devices first, above their NMOS
foreach {name w l drain gatenet} {
    xmbc4 0.5 1.5 VBPC VBPC
    xmovr 1 0.13 OVR UP
    xmpv1 0.5 0.5 DUMP OVR
    xmpk1 1 0.13 CKB CLK
    xmpk2 1 0.13 CKD CKB
    xmpk3 0.5 0.5 DNB DN
    xmpk4 1 0.13 DLY DNB
    xmpk5 1 0.13 RSB CLK
    xmpk6 1 0.13 RSB DLY
    xmpk7 2 0.13 RSTCAP RSB
} {
    set x [expr {[mos $name pmos $w $l 1 $x $base] + 0.6}]
    sd $name PC1s $drain VDD
    set gate_of($name) $gatenet
}

# common-centroid row of 4u/1u units: MREF pairs mirrored about the middle,
# MBC1 and MOVP either side of it, dummies at both ends
for {set i 0} {$i < 45} {incr i} {
    switch -- $i {
        0 - 44 {set drain VDD; set gatenet VDD; set name xdummy_src$i}
        11 - 16 - 28 - 33 {set drain VBP; set gatenet VBP; set name xmref_$i}
        21 {set drain NB; set gatenet VBP; set name xmbc1}
        23 {set drain OVR; set gatenet VBP; set name xmovp}
        default {set drain NX; set gatenet VBP; set name xmsrc_$i}
    }
    set x [expr {[mos $name pmos 4 1 1 $x $base] + 0.6}]
    sd $name PC1s $drain VDD
    set gate_of($name) $gatenet
}
set x [expr {[mos xmcas pmos 8 0.4 8 $x $base] + 0.6}]
sd xmcas PC1s NX CS
set gate_of(xmcas) VBPC
foreach name {xmt1 xmt2 xmt3 xmt4} {
    set x [expr {[mos $name pmos 4 1 1 $x $base] + 0.6}]
    sd $name PC1s NT VDD
    set gate_of($name) VBP
}
for {set i 1} {$i <= 26} {incr i} {
    set x [expr {[mos xmo$i pmos 4 1 1 $x $base] + 0.6}]
    sd xmo$i PC1s NC VDD
    set gate_of(xmo$i) VBP
}
set x [expr {[mos xmco pmos 8 0.4 6 $x $base] + 0.6}]
sd xmco PC1s VIN NC
set gate_of(xmco) VBPC
tapstrip nsc -0.5 [expr {$x - 0.3}] $base PC1s VDD
well -0.5 [expr {$x - 0.3}] $base [expr {8 + 1.9}]
set y [expr {$base + 8 + 2.1}]
set y [channel PC2g $y {VDD VBP VBPC UP OVR CLK CKB DN DNB DLY RSB}]
foreach name [array names gate_of] {
    gate $name PC2g $gate_of($name)
}
array unset gate_of

# hold-cap row: steering pair, reset, overload sense, input pair, resistors

set y [channel PC2s $y {free N2 VSS VCAP CS OVR N1 free NT free CKD DN}]
set base [expr {$y + 0.6}]
set vcap_x 1.0
set x 2.0
set well_left $x
set x [expr {[mos xmswc pmos 8 0.13 2 $x $base] + 0.6}]
sd xmswc PC2s CS VCAP
set x [expr {[mos xmswd pmos 8 0.13 2 $x $base] + 0.6}]
sd xmswd PC2s CS VSS
tapstrip nsc [expr {$well_left - 0.3}] [expr {$x - 0.3}] $base PC2s CS
well [expr {$well_left - 0.3}] [expr {$x - 0.3}] $base [expr {8 + 1.9}]
set x [expr {$x + 2.5}]
set group_left $x
set x [expr {[mos xmrst nmos 2 0.5 1 $x $base] + 0.6}]
sd xmrst PC2s VCAP VSS
set x [expr {[mos xmovn nmos 1.5 1 1 $x $base] + 0.6}]
sd xmovn PC2s OVR VSS
tapstrip psc [expr {$group_left - 0.3}] [expr {$x - 0.3}] $base PC2s VSS
set x [expr {$x + 2.5}]

# input pair in its own well: A B A A B A between dummies
set well_left $x
set index 0
foreach unit {dummy a b a a b a dummy} {
    set name xmin_$unit$index
    set x [expr {[mos $name pmos 2 0.5 1 $x $base] + 0.6}]
    switch -- $unit {
        a {sd $name PC2s N1 NT; set gate_of($name) VIN}
        b {sd $name PC2s N2 NT; set gate_of($name) VCAP}
        dummy {sd $name PC2s NT NT; set gate_of($name) NT}
    }
    incr index
}
tapstrip nsc [expr {$well_left - 0.3}] [expr {$x - 0.3}] $base PC2s NT
well [expr {$well_left - 0.3}] [expr {$x - 0.3}] $base [expr {2 + 1.9}]
set x [expr {$x + 2.5}]

# zero resistor and the delay resistor in eight series pieces
set x [expr {[rppd xrz 0.5 $rz_length $x $base] + 0.8}]
head xrz bottom PC2s N2
set pieces 8
set piece_length 12.5
for {set i 1} {$i <= $pieces} {incr i} {
    set x [expr {[rppd xrdly$i 0.5 $piece_length $x $base] + 0.8}]
}
head xrdly1 bottom PC2s CKD
head xrdly$pieces bottom PC2s DN
for {set i 1} {$i < $pieces} {incr i} {
    bridge xrdly$i xrdly[expr {$i + 1}] [expr {$i % 2 ? "top" : "bottom"}]
}
set y [expr {$base + max($rz_length, $piece_length) + 1.22 + 0.8}]
set y [channel PC3 $y {NT VSS VDD VBP VBPC VCAP UPB UP RSTCAP free VIN free NZ free DN}]
gate xmswc PC3 UPB
gate xmswd PC3 UP
gate xmrst PC3 RSTCAP
gate xmovn PC3 VCAP
foreach name [array names gate_of] {
    gate $name PC3 $gate_of($name)
}
array unset gate_of
head xrz top PC3 NZ

# caps over the hold-cap row
set base [expr {$y + 1.6}]
set x 0
# name, side, top plate, bottom plate, tap offset from the middle
foreach {name side top bottom_net offset} [list \
        xchold $chold_size VCAP VSS 6 \
        xcbp 20 VDD VBP 5 \
        xcbpc 14 VDD VBPC 5 \
        xcdly 10 DN VSS 2.5 \
        xcc 10 NZ VIN 2.5] {
    set x [expr {[cmim $name $side $x $base] + 1.5}]
    plate $name PC3 $top -$offset
    bottom $name PC3 $bottom_net $offset
}
set converter_top [expr {$base + 30}]

# risers of the converter and buffer
riser VCAP $vcap_x {PC2s PC3}
foreach {net channels} {
    N1 {PC0 PC1g PC2s}
    NB {PC0 PC1g PC1s}
    free {}
    N2 {PC0 PC1g PC2s}
    free {}
    VBPC {PC0 PC1s PC2g PC3}
    free {}
    VIN {PC0 PC1s PC3}
    free {}
    CS {PC0 PC1s PC2s}
    DUMP {PC0 PC1g PC1s}
    CKB {PC0 PC1g PC1s PC2g}
    CKD {PC0 PC1s PC2s}
    DNB {PC0 PC1g PC1s PC2g}
    DLY {PC0 PC1g PC1s PC2g}
    RSB {PC0 PC1g PC1s PC2g}
    RSTCAP {PC0 PC1s PC3}
    OVR {PC1g PC1s PC2g PC2s}
    CLK {PC1g PC2g}
    DN {PC1g PC2g PC2s PC3}
    VBP {PC1s PC2g PC3}
    NT {PC1s PC2s PC3}
    UP {PC2g PC3}
} {
    set x [next_slot]
    if {$net ne "free"} {
        riser $net $x $channels
    }
}

# ladder, above the converter

set slot $slot_start
set y [expr {$converter_top + 3.0}]
set ladder_bottom $y
set ons {}
set offs {}
for {set k 0} {$k < 8} {incr k} {
    lappend ons on$k
    lappend offs off$k
}

# gate inverters: SEL to off, off to on
set y [channel LC1 $y [concat VSS VDD $offs $ons]]
set base [expr {$y + 0.6}]
set x 0
for {set k 0} {$k < 8} {incr k} {
    set wide [expr {$k == 7 ? 2 : 1}]
    set well_left $x
    set x [expr {[mos xmpi$k pmos 2 0.13 1 $x $base] + 0.6}]
    sd xmpi$k LC1 off$k VDD
    set x [expr {[mos xmpd$k pmos 4 0.13 [expr {2 * $wide}] $x $base] + 0.6}]
    sd xmpd$k LC1 on$k VDD
    tapstrip nsc [expr {$well_left - 0.3}] [expr {$x - 0.3}] $base LC1 VDD
    well [expr {$well_left - 0.3}] [expr {$x - 0.3}] $base [expr {4 + 1.9}]
    set x [expr {$x + 2.5}]
    set group_left $x
    set x [expr {[mos xmni$k nmos 1 0.13 1 $x $base] + 0.6}]
    sd xmni$k LC1 off$k VSS
    set x [expr {[mos xmnd$k nmos 4 0.13 $wide $x $base] + 0.6}]
    sd xmnd$k LC1 on$k VSS
    tapstrip psc [expr {$group_left - 0.3}] [expr {$x - 0.3}] $base LC1 VSS
    set x [expr {$x + 1.9}]
}
set y [expr {$base + 4 + 2.1}]
set y [channel LC2g $y [concat {SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7} $offs]]
for {set k 0} {$k < 8} {incr k} {
    gate xmpi$k LC2g SEL$k
    gate xmni$k LC2g SEL$k
    gate xmpd$k LC2g off$k
    gate xmnd$k LC2g off$k
}

# one row of window switches, each an NMOS from the sub-ladder's end hub to the chain
# node of window k, then the gates' channel above the row
proc switch_row {switches gates hub nodes fingers y} {
    global ons
    set y [channel $switches $y [concat VSS $hub [lsearch -all -inline -not -exact $nodes VSS]]]
    set base [expr {$y + 0.6}]
    set x 0
    for {set k 0} {$k < 8} {incr k} {
        set node [lindex $nodes $k]
        set left $x
        set x [expr {[mos xmn$hub$k nmos 10 0.13 [lindex $fingers $k] $x $base] + 0.6}]
        sd xmn$hub$k $switches $node $hub
        tapstrip psc [expr {$left - 0.3}] [expr {$x - 0.3}] $base $switches VSS
        set x [expr {$x + 1.9}]
    }
    set y [expr {$base + 10 + 2.1}]
    set y [channel $gates $y $ons]
    for {set k 0} {$k < 8} {incr k} {
        gate xmn$hub$k $gates on$k
    }
    return $y
}

# switches from the sub-ladder's bottom SB to the lower chain, and from its top ST to the upper chain
set y [switch_row LC2s LC3g SB {VSS B1 B2 B3 B4 B5 B6 B7} {18 18 18 18 18 18 18 26} $y]
set y [switch_row LC3s LC4g ST {T0 T1 T2 T3 T4 T5 T6 VREF} {12 12 12 12 14 16 26 42} $y]

# resistor row: chains and sub-ladder interleaved, B(k) T(k) S(2k-1) S(2k),
# each piece's ends alternating top and bottom so every node sits in one channel
set y [channel LC4s $y {VSS B2 B4 B6 T0 T2 T4 T6 SB TAP2 TAP4 TAP6 TAP8 TAP10 TAP12 TAP14 ST}]
set base [expr {$y + 0.6}]
set x 0
set order {dummy8_0 dummy1_0}
for {set k 1} {$k <= 7} {incr k} {
    lappend order xrb$k xrt$k xrs[expr {2 * $k - 1}] xrs[expr {2 * $k}]
}
lappend order xrs15 xrs16 dummy1_1 dummy8_1
foreach name $order {
    set sub [expr {[string match xrs* $name] || [string match dummy8* $name]}]
    if {$sub} {
        set x [expr {[rppd $name 8 1.84 $x $base] + 0.8}]
    } else {
        set x [expr {[rppd $name 1 1.86 $x $base] + 0.8}]
    }
}
set taps_all {}
for {set j 1} {$j <= 15} {incr j} {
    lappend taps_all TAP$j
}
set y [expr {$base + 1.86 + 1.22 + 0.8}]
set y [channel LC5 $y [concat {VSS B1 B3 B5 B7 T1 T3 T5 VREF} $taps_all]]
proc chain_node {prefix k} {
    if {$prefix eq "B" && $k == 0} {return VSS}
    if {$prefix eq "T" && $k == 7} {return VREF}
    if {$prefix eq "TAP" && $k == 0} {return SB}
    if {$prefix eq "TAP" && $k == 16} {return ST}
    return $prefix$k
}
foreach {prefix device count} {B xrb 7 T xrt 7 TAP xrs 16} {
    for {set k 1} {$k <= $count} {incr k} {
        set upper [chain_node $prefix $k]
        set lower [chain_node $prefix [expr {$k - 1}]]
        if {$k % 2} {
            head $device$k top LC5 $upper
            head $device$k bottom LC4s $lower
        } else {
            head $device$k top LC5 $lower
            head $device$k bottom LC4s $upper
        }
    }
}
foreach name {dummy8_0 dummy1_0 dummy1_1 dummy8_1} {
    head $name top LC5 VSS
    head $name bottom LC4s VSS
}

# tap caps
set base [expr {$y + 1.6}]
set x 0
for {set j 1} {$j <= 15} {incr j} {
    set x [expr {[cmim xc$j 6.0 $x $base] + 1.3}]
    plate xc$j LC5 TAP$j -2
    bottom xc$j LC5 VSS 2.5
}

# risers of the ladder
for {set k 0} {$k < 8} {incr k} {
    riser on$k [next_slot] {LC1 LC3g LC4g}
    riser off$k [next_slot] {LC1 LC2g}
}
riser SB [next_slot] {LC2s LC4s}
riser ST [next_slot] {LC3s LC4s}
foreach k {1 3 5 7} {
    riser B$k [next_slot] {LC2s LC5}
}
foreach k {2 4 6} {
    riser B$k [next_slot] {LC2s LC4s}
}
foreach k {0 2 4 6} {
    riser T$k [next_slot] {LC3s LC4s}
}
foreach k {1 3 5} {
    riser T$k [next_slot] {LC3s LC5}
}
riser VREF [next_slot] {LC3s LC5}
foreach j {2 4 6 8 10 12 14} {
    riser TAP$j [next_slot] {LC4s LC5}
}

# supplies
riser VSS $vss_x {PC0 PC2s PC3 LC1 LC2s LC3s LC4s LC5} 1.2
riser VDD $vdd_x {PC1s PC2g PC3 LC1} 1.2

draw_tracks

# ports, in the order of the core's subcircuit
set index 1
foreach {net channel} {
    UP PC3 UPB PC3 CLK PC1g RSTCAP PC3 VCAP PC3 VIN PC3 VBP PC3 VBPC PC3 VREF LC5
    SEL0 LC2g SEL1 LC2g SEL2 LC2g SEL3 LC2g SEL4 LC2g SEL5 LC2g SEL6 LC2g SEL7 LC2g
    TAP1 LC5 TAP2 LC5 TAP3 LC5 TAP4 LC5 TAP5 LC5 TAP6 LC5 TAP7 LC5 TAP8 LC5
    TAP9 LC5 TAP10 LC5 TAP11 LC5 TAP12 LC5 TAP13 LC5 TAP14 LC5 TAP15 LC5
    VDD PC3 VSS PC3
} {
    port_label $net $channel $index
    incr index
}

select top cell
puts "core: [box values]"
save core
gds write core.gds
quit -noprompt
