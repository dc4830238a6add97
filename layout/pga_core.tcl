# DEVICES
# name, type, total w and l as in spice/pga_core.spice (um), fingers drawn in
# each unit, units, nets (MOS d g s, resistor ends, capacitor top bottom).
# MOS units are parallel copies; resistor units are equal series segments.
# The mirror and Ib units have narrower fingers than the netlist's so that
# every group has an even count and can be placed symmetrically. A
# single-finger device is drawn as two fingers of half its width, whose
# joined gate bar meets the Metal1 minimum area.
set devices {
    XPI    pmos  2     0.5   2 1  {enb en vdd}
    XNI    nmos  1     0.5   2 1  {enb en vss}
    XMZ0   nmos  1     0.5   2 1  {ibias enb vss}
    XPZ1   pmos  1     0.5   2 1  {vbp en vdd}
    XPZ2   pmos  1     0.5   2 1  {vcp en vdd}
    XMZ3   nmos  1     0.5   2 1  {vcn enb vss}
    XMZ4   nmos  1     0.5   2 1  {yp enb vss}
    XMZ5   nmos  1     0.5   2 1  {yn enb vss}
    XMZ6   nmos  1     0.5   2 1  {xp enb vss}
    XMZ7   nmos  1     0.5   2 1  {xn enb vss}
    XPZ8   pmos  1     0.5   2 1  {tail en vdd}
    XPZ9   pmos  1     0.5   2 1  {oa en vdd}
    XMZ10  nmos  1     0.5   2 1  {dfp enb vss}
    XMZ11  nmos  1     0.5   2 1  {dfn enb vss}
    XMZ12  nmos  1     0.5   2 1  {dsp enb vss}
    XMZ13  nmos  1     0.5   2 1  {dsn enb vss}
    XMZ14  nmos  1     0.5   2 1  {dkp enb vss}
    XMZ15  nmos  1     0.5   2 1  {dkn enb vss}

    XMB0   nmos  4     1     2 1  {ibias ibias nb0}
    XRB0   rppd  0.5   57.5  - 2  {nb0 vss}
    XCB0   cmim  25.8  25.8  - 1  {ibias vss}
    XCB1   cmim  25.8  25.8  - 1  {ibias vss}
    XMB1   nmos  8     1     2 1  {vbp ibias nb1}
    XRB1   rppd  1     57.5  - 2  {nb1 vss}
    XMB2   nmos  8     1     2 1  {tail ibias nb2}
    XRB2   rppd  1     57.5  - 2  {nb2 vss}

    XPB1   pmos  10    1     2 1  {vbp vbp pb1}
    XRP1   rppd  0.5   76.8  - 4  {vdd pb1}
    XCP1   cmim  25.8  25.8  - 1  {vbp vdd}
    XPB2   pmos  10    1     2 1  {vcn vbp pb2}
    XRP2   rppd  0.5   76.8  - 4  {vdd pb2}

    XMCB   nmos  2.5   0.5   2 1  {vcn vcn ncb}
    XRCB   rppd  0.5   1     - 1  {ncb d0a}
    XRCB2  rppd  0.5   1     - 1  {d0b ncb}
    XCCB   cmim  25.8  25.8  - 1  {vcn vss}

    XIBP   pmos  100   1     2 10 {yp vbp sip}
    XRIP   rppd  5     76.8  - 4  {vdd sip}
    XM1P   nmos  200   0.5   2 10 {yp gp xp}
    XM2P   nmos  25    0.5   2 10 {xp yp vss}
    XIBN   pmos  100   1     2 10 {yn vbp sin}
    XRIN   rppd  5     76.8  - 4  {vdd sin}
    XM1N   nmos  200   0.5   2 10 {yn gn xn}
    XM2N   nmos  25    0.5   2 10 {xn yn vss}

    XRD0A  rppd  2     14.2  - 1  {xp d0a}
    XMD0   nmos  3.6   0.5   2 2  {d0a vsw d0b}
    XRD0B  rppd  2     14.2  - 1  {d0b xn}
    XRD1A  rppd  2     10.36 - 1  {xp d1a}
    XMD1   nmos  4.88  0.5   2 2  {d1a sd0 d1b}
    XRD1B  rppd  2     10.36 - 1  {d1b xn}
    XRD2A  rppd  4     10.17 - 1  {xp d2a}
    XMD2   nmos  9.96  0.5   2 2  {d2a sd1 d2b}
    XRD2B  rppd  4     10.17 - 1  {d2b xn}
    XRD3A  rppd  8     9.37  - 1  {xp d3a}
    XMD3   nmos  21.6  0.5   4 2  {d3a sd2 d3b}
    XRD3B  rppd  8     9.37  - 1  {d3b xn}

    XMW1   nmos  2     0.5   2 1  {vcn sk vck}
    XMW2   nmos  2     0.5   2 1  {vck skb vss}
    XMW3   nmos  2     0.5   2 1  {vcn skb vckb}
    XMW4   nmos  2     0.5   2 1  {vckb sk vss}

    XM3FP  nmos  25    0.5   2 10 {dfp yp vss}
    XMCFP  nmos  25    0.5   5 1  {outp vcn dfp}
    XM3SP  nmos  10.4  0.5   2 4  {dsp yp vss}
    XMCSP  nmos  10.4  0.5   2 1  {outp vck dsp}
    XMKP   nmos  32    1     4 1  {dkp ibias rkp}
    XRKP   rppd  4     57.5  - 2  {rkp vss}
    XMCKP  nmos  10    0.5   2 1  {outp vckb dkp}
    XM3FN  nmos  25    0.5   2 10 {dfn yn vss}
    XMCFN  nmos  25    0.5   5 1  {outn vcn dfn}
    XM3SN  nmos  10.4  0.5   2 4  {dsn yn vss}
    XMCSN  nmos  10.4  0.5   2 1  {outn vck dsn}
    XMKN   nmos  32    1     4 1  {dkn ibias rkn}
    XRKN   rppd  4     57.5  - 2  {rkn vss}
    XMCKN  nmos  10    0.5   2 1  {outn vckb dkn}

    XRLP   rppd  2     24.83 - 2  {vdd outp}
    XRLN   rppd  2     24.83 - 2  {vdd outn}
    XMSP   nmos  68    1     8 1  {outp ibias rsp}
    XRSP   rppd  8.5   57.5  - 2  {rsp vss}
    XMSN   nmos  68    1     8 1  {outn ibias rsn}
    XRSN   rppd  8.5   57.5  - 2  {rsn vss}

    XRMP   rppd  1     96    - 4  {outp cms}
    XRMN   rppd  1     96    - 4  {outn cms}
    XRR1   rppd  0.5   144.1 - 5  {vdd cmref}
    XRR2   rppd  0.5   144.1 - 5  {cmref rr1}
    XRR3   rppd  0.5   144.1 - 5  {rr1 rr2}
    XRR4   rppd  0.5   144.1 - 5  {rr2 rr3}
    XMRS   nmos  10    0.5   2 1  {rr3 en vss}
    XCR    cmim  18.3  18.3  - 1  {cmref vss}
    XME1   nmos  10    1     2 2  {oa cms tail}
    XME2   nmos  10    1     2 2  {vcp cmref tail}
    XPE1   pmos  5     0.5   2 1  {oa oa pe1}
    XRE1   rppd  0.5   30.6  - 2  {vdd pe1}
    XPE2   pmos  5     0.5   2 1  {vcp oa pe2}
    XRE2   rppd  0.5   30.6  - 2  {vdd pe2}
    XCC    cmim  25.8  25.8  - 1  {vcp vdd}
    XPCP   pmos  80    0.5   8 1  {outp vcp pcp}
    XRCP   rppd  8     30.6  - 2  {vdd pcp}
    XPCN   pmos  80    0.5   8 1  {outn vcp pcn}
    XRCN   rppd  8     30.6  - 2  {vdd pcn}

    DM1    nmos  40    0.5   2 2  {vss vss vss}
    DM2    nmos  10    0.5   2 4  {vss vss vss}
    DME    nmos  10    1     2 2  {vss vss vss}
    DIB    pmos  20    1     2 2  {vdd vdd vdd}
    DRL1   rppd  2     12.415 - 1 {vss vss}
    DRL2   rppd  2     12.415 - 1 {vss vss}
}

# FLOORPLAN
# Rows from the bottom, each centred on the line between the two halves
# (the P half on the left). A name stands for the device's next unit.
set rows {
    {flip XCB0 XCCB XCB1}
    {abut XRSP XRSP XRKP XRKP XRB1 XRB1 XRB0 XRB0 XRB2 XRB2 XRKN XRKN XRSN XRSN}
    {XMSP XMKP XMB1 XMZ0 XMB0 XMB2 XMKN XMSN}
    {XMZ14 XMZ12 XMZ10 XMCFP XMCSP XMCKP XMW1 XMW2 XMW3 XMW4 XMCKN XMCSN XMCFN XMZ11 XMZ13 XMZ15}
    {abut DM2 XM2P XM2N XM3FP XM3FN XM2P XM2N XM3FP XM3FN XM3SP XM3SN XM2P XM2N
     XM3FP XM3FN XM2P XM2N XM3FP XM3FN XM3SP XM3SN XM2P XM2N XM3FP XM3FN DM2}
    {abut DM2 XM3FN XM3FP XM2N XM2P XM3SN XM3SP XM3FN XM3FP XM2N XM2P XM3FN XM3FP
     XM3SN XM3SP XM2N XM2P XM3FN XM3FP XM2N XM2P XM3FN XM3FP XM2N XM2P DM2}
    {flip abut XMZ6 XRD3A XRD2A XRD1A XRD0A XRCB XMD3 XMD2 XMD1 XMD0 XMCB
     XMD0 XMD1 XMD2 XMD3 XRCB2 XRD0B XRD1B XRD2B XRD3B XMZ7}
    {gatedown abut XMZ4 DM1 XM1P XM1N XM1N XM1P XM1P XM1N XM1N XM1P XM1P XM1N
     XM1N XM1P XM1P XM1N XM1N XM1P XM1P XM1N XM1N XM1P DM1 XMZ5}
    {flip abut XPB1 DIB XIBP XIBN XIBN XIBP XIBP XIBN XIBN XIBP XIBP XIBN
     XIBN XIBP XIBP XIBN XIBN XIBP XIBP XIBN XIBN XIBP DIB XPB2}
    {abut XRP1 XRP1 XRP1 XRP1 XRIP XRIN XRIN XRIP XRIP XRIN XRIN XRIP XRP2 XRP2 XRP2 XRP2}
    {XPZ8 XPZ1 XPI XPCP XPE1 XPE2 XPCN XPZ2 XPZ9}
    {abut XRCP XRCP XRE1 XRE1 XRE2 XRE2 XRCN XRCN}
    {abut DRL1 XRLP XRLN XRMP XRMN XRMN XRMP XRMP XRMN XRMN XRMP XRLN XRLP DRL2}
    {abut XRR1 XRR2 XRR3 XRR4 XRR1 XRR2 XRR3 XRR4 XRR1 XRR2 XRR3 XRR4
     XRR1 XRR2 XRR3 XRR4 XRR1 XRR2 XRR3 XRR4}
    {abut XNI XMRS DME XME1 XME2 XME2 XME1 DME XMZ3}
    {XCR XCC XCP1}
}

set ports {vdd vss gp gn outp outn sd0 sd1 sd2 sk skb ibias en vsw}
set power {vdd vss}
set signals {yp yn xp xn outp outn gp gn}   ;# pairs, nearest their pins
set halves {yp yn xp xn outp outn gp gn dfp dfn dsp dsn dkp dkn sip sin pcp pcn rsp rsn rkp rkn
    d0a d0b d1a d1b d2a d2b d3a d3b}

# RULES (um)
set grid      0.005
set gap       1.2     ;# ring to ring between units
set margin    0.9     ;# unit edge to the first track
set wire      0.2
set rail      0.6     ;# width of vdd and vss tracks and trunks
set space     0.24
set wide      1.2     ;# beside the signal tracks of the two halves
set wide_trunk 2.0    ;# beside their trunks
set endcap    0.15

proc snap {value} {
    global grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc rect {x1 y1 x2 y2 layer} {
    set left [snap [expr {min($x1, $x2)}]]
    set bottom [snap [expr {min($y1, $y2)}]]
    set right [snap [expr {max($x1, $x2)}]]
    set top [snap [expr {max($y1, $y2)}]]
    box ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc square {x y size layer} {
    set half [expr {$size / 2.0}]
    rect [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] $layer
}

proc width_of {net} {
    global power wire rail
    if {[lsearch $power $net] >= 0} {return $rail}
    return $wire
}

# DEVICE GEOMETRY
# Half sizes of the generator's fixed box and the terminal points, taken from
# the sg13g2 generators: gate pitch l + 0.38, rings 0.51 beside the outer
# contacts and 0.37 + ring past the finger ends, rppd heads 0.28 past the
# body. The last two values are the clearance beside the fixed box and below
# it. The MOS rings sit further out than the generator's 0.22 because the gate
# bars beside them loaded the mirror gates.
set ring 0.6
proc shape {type w l fingers units} {
    global ring
    if {$type eq "cmim"} {
        return [list [expr {$w / 2.0 + 0.6}] [expr {$l / 2.0 + 0.6}] $w $l 0.0 3.8]
    }
    if {$type eq "rppd"} {
        set segment [expr {$l / $units}]
        return [list [expr {$w / 2.0 + 0.56}] [expr {$segment / 2.0 + 0.99}] $w $segment 0.0 0.0]
    }
    set finger [expr {double($w) / ($fingers * $units)}]
    set pitch [expr {$l + 0.38}]
    set side [expr {$type eq "pmos" ? 0.6 : 0.0}]
    return [list [expr {$fingers * $pitch / 2.0 + 0.51}] [expr {$finger / 2.0 + 0.37 + $ring}] $finger $l $side 0.0]
}

# Terminal list: net, x, y, direction, first layer
proc terminals {type x y shape fingers nets flip gatedown} {
    lassign $shape hx hy w l
    set found {}
    switch $type {
        nmos - pmos {
            lassign $nets drain gate source
            set body [expr {$type eq "nmos" ? "vss" : "vdd"}]
            set pitch [expr {$l + 0.38}]
            set reach [expr {$w / 2.0 - 0.075}]
            for {set i 0} {$i <= $fingers} {incr i} {
                set xs [expr {$x + ($i - $fingers / 2.0) * $pitch}]
                set net [expr {$i % 2 ? $drain : $source}]
                if {($i + $flip) % 2} {
                    lappend found [list $net $xs [expr {$y + $reach}] up metal2]
                } else {
                    lappend found [list $net $xs [expr {$y - $reach}] down metal2]
                }
            }
            set xg [expr {$x + (0.5 - $fingers / 2.0) * $pitch}]
            if {$gatedown} {
                lappend found [list $gate $xg [expr {$y - $w / 2.0 - 0.22}] down metal1]
            } else {
                lappend found [list $gate $xg [expr {$y + $w / 2.0 + 0.22}] up metal1]
            }
            lappend found [list $body [expr {$x - $hx}] [expr {$y - $hy}] down metal1]
        }
        rppd {
            lassign $nets top bottom
            set head [expr {$l / 2.0 + 0.28}]
            lappend found [list $top $x [expr {$y + $head}] up metal2]
            lappend found [list $bottom $x [expr {$y - $head}] down metal2]
            lappend found [list vss [expr {$x - $hx}] [expr {$y - $hy}] down metal1]
        }
        cmim {
            # A flipped capacitor row has its tabs on the top edge.
            lassign $nets top bottom
            set sign [expr {$flip ? 1 : -1}]
            set direction [expr {$flip ? "up" : "down"}]
            set edge [expr {$y + $sign * $hy}]
            lappend found [list $top [expr {$x - $hx + 2.0}] [expr {$edge + $sign * 2.6}] $direction metal6]
            lappend found [list $bottom [expr {$x + $hx - 0.5}] [expr {$edge + $sign * 0.6}] $direction metal5]
        }
    }
    return $found
}

# UNITS
# Every occurrence in the floorplan takes the next unit of its device.
array set device {}
foreach {name type w l fingers units nets} $devices {
    set device($name) [list $type $w $l $fingers $units $nets]
    set used($name) 0
}

# Units of one height in an "abut" row share their ring sides.
set placed {}
set rowhalf {}
set rowflip {}
set rowgate {}
set rowindex 0
foreach row $rows {
    set flip 0
    set gatedown 0
    set abut 0
    while {[lindex $row 0] in {flip gatedown abut}} {
        set [lindex $row 0] 1
        set row [lrange $row 1 end]
    }
    lappend rowflip $flip
    lappend rowgate $gatedown
    set centres {}
    set half 0.0
    set x 0.0
    set previous {}
    foreach name $row {
        lassign $device($name) type w l fingers units nets
        set s [shape $type $w $l $fingers $units]
        lassign $s hx hy wf lf side below
        if {$previous ne ""} {
            lassign $previous ptype phx phy pside
            if {$abut && $ptype eq $type && $phy == $hy && $type in {nmos pmos rppd}} {
                set x [expr {$x + $phx + $hx}]
            } else {
                set x [expr {$x + $phx + $pside + $gap + $hx + $side}]
            }
        } else {
            set left [expr {-$hx - $side}]
        }
        lappend centres $x
        set previous [list $type $hx $hy $side]
        set half [expr {max($half, $hy + $below)}]
    }
    set right [expr {$x + $hx + $side}]
    set shift [expr {-($left + $right) / 2.0}]
    lappend rowhalf $half
    foreach name $row centre $centres {
        incr used($name)
        lappend placed [list $rowindex $name $used($name) [snap [expr {$centre + $shift}]]]
    }
    incr rowindex
}

foreach name [array names used] {
    set units [lindex $device($name) 4]
    if {$used($name) != $units} {
        error "$name has $units units in the table and $used($name) in the floorplan"
    }
}

# Series segments get inner nets name_1, name_2 and so on.
proc unit_nets {name index} {
    global device
    lassign $device($name) type w l fingers units nets
    if {$type ne "rppd" || $units == 1} {return $nets}
    lassign $nets first last
    set top [expr {$index == 1 ? $first : "${name}_[expr {$index - 1}]"}]
    set bottom [expr {$index == $units ? $last : "${name}_$index"}]
    return [list $top $bottom]
}

# TRACKS
# Channel c lies under row c: its lower group takes the upward terminals of
# row c-1, its upper group the downward terminals of row c. One track per net
# in each group.
set count [llength $rows]
set pins {}
foreach entry $placed {
    lassign $entry row name index x
    lassign $device($name) type w l fingers units nets
    set s [shape $type $w $l $fingers $units]
    foreach pin [terminals $type $x 0.0 $s $fingers [unit_nets $name $index] \
            [lindex $rowflip $row] [lindex $rowgate $row]] {
        lassign $pin net px py direction layer
        if {$direction eq "up"} {
            set key "[expr {$row + 1}] low $net"
        } else {
            set key "$row high $net"
        }
        lappend pins [list $key $row $px $py $direction $layer $net]
        lappend span($key) $px
    }
}

foreach key [array names span] {
    lassign $key channel group net
    lappend groups($channel,$group) $net
    lappend keys($net) $key
}

# The two halves' nets take the tracks nearest their pins, signals first and
# spaced wider. Each pair swaps places from one channel to the next, so that
# neither half always gets the longer wires.
proc signal {net} {
    global signals
    return [expr {[lsearch $signals $net] >= 0}]
}

proc track_order {nets channel} {
    global halves
    set ranked {}
    foreach net $nets {
        set rank [lsearch $halves $net]
        if {$rank < 0} {
            set rank 100
        } elseif {$channel % 2} {
            set rank [expr {$rank ^ 1}]
        }
        lappend ranked [list $rank $net]
    }
    set order {}
    foreach entry [lsort -integer -index 0 [lsort -index 1 $ranked]] {
        lappend order [lindex $entry 1]
    }
    return $order
}

# TRUNKS
# A net with tracks in more than one group gets a Metal4 trunk, clear of the
# other trunks. The pairs of nets of the two halves get trunks at mirrored
# places, signal pairs first; any other net goes near the middle of its pins.
proc clear_at {net x low high} {
    global trunks space wide_trunk
    foreach other $trunks {
        lassign $other onet ox olow ohigh
        set apart [expr {[signal $net] || [signal $onet] ? $wide_trunk : $space}]
        set need [expr {([width_of $net] + [width_of $onet]) / 2.0 + $apart}]
        if {abs($ox - $x) < $need && $olow <= $high && $ohigh >= $low} {return 0}
    }
    return 1
}

proc reach {net} {
    global keys span
    set xs {}
    set low 1e9
    set high -1e9
    foreach key $keys($net) {
        set xs [concat $xs $span($key)]
        set low [expr {min($low, [lindex $key 0])}]
        set high [expr {max($high, [lindex $key 0])}]
    }
    set middle [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    return [list $middle $low $high]
}

set trunks {}
set step 0.5
set nets {}
foreach net [concat $halves [lsort [array names keys]]] {
    if {[info exists keys($net)] && [llength $keys($net)] > 1 && $net ni $nets} {
        lappend nets $net
    }
}
foreach net $nets {
    if {[info exists trunkx($net)]} continue
    lassign [reach $net] middle low high
    set index [lsearch $halves $net]
    set partner [lindex $halves [expr {$index ^ 1}]]
    if {$index >= 0 && $partner in $nets} {
        lassign [reach $partner] pmiddle plow phigh
        set low [expr {min($low, $plow)}]
        set high [expr {max($high, $phigh)}]
        set apart [expr {[width_of $net] / 2.0 + $wide_trunk}]
        for {set d [expr {ceil($apart / $step) * $step}]} {$d < 200} {set d [expr {$d + $step}]} {
            if {[clear_at $net [expr {-$d}] $low $high] && [clear_at $partner $d $low $high]} break
        }
        if {$d >= 200} {error "no room for the trunks of $net and $partner"}
        lappend trunks [list $net [expr {-$d}] $low $high] [list $partner $d $low $high]
        set trunkx($net) [expr {-$d}]
        set trunkx($partner) $d
        continue
    }
    for {set try 0} {$try < 400} {incr try} {
        set offset [expr {($try % 2 ? -1 : 1) * (($try + 1) / 2) * $step}]
        set candidate [expr {round(($middle + $offset) / $step) * $step}]
        if {[clear_at $net $candidate $low $high]} break
    }
    if {$try >= 400} {error "no room for the trunk of $net"}
    lappend trunks [list $net $candidate $low $high]
    set trunkx($net) $candidate
}
foreach net $nets {
    foreach key $keys($net) {lappend span($key) $trunkx($net)}
}

# HEIGHTS
# Tracks are stacked from the bottom of each channel; the two groups are kept
# apart so that wires from above and below never meet.
set y 0.0
for {set c 0} {$c <= $count} {incr c} {
    set y [expr {$y + $margin}]
    foreach group {low high} {
        if {![info exists groups($c,$group)]} continue
        set previous 0.0
        set last ""
        set order [track_order $groups($c,$group) $c]
        if {$group eq "high"} {set order [lreverse $order]}
        foreach net $order {
            set half [expr {[width_of $net] / 2.0}]
            set gapy [expr {[signal $net] || [signal $last] ? $wide : $space}]
            set y [expr {$y + $previous + $half + $gapy}]
            set tracky($c,$group,$net) [snap $y]
            set previous $half
            set last $net
        }
        set y [expr {$y + $previous + 0.4}]
    }
    set y [expr {$y + $margin}]
    if {$c < $count} {
        set half [lindex $rowhalf $c]
        set rowy($c) [snap [expr {$y + $half}]]
        set y [expr {$y + 2 * $half}]
    }
}

# DRAWING
load pga_core
select top cell

foreach entry $placed {
    lassign $entry row name index x
    lassign $device($name) type w l fingers units nets
    lassign [shape $type $w $l $fingers $units] hx hy wf lf
    set y $rowy($row)
    box [snap [expr {$x - $hx}]]um [snap [expr {$y - $hy}]]um [snap [expr {$x - $hx}]]um [snap [expr {$y - $hy}]]um
    set instance ${name}_$index
    switch $type {
        nmos - pmos {
            # Vias only at the ends that the wires leave from, to keep the
            # source-drain coupling down. The generator's drains are the
            # even contacts.
            if {[lindex $rowflip $row]} {
                set vias {viadrn -10 viasrc +10}
            } else {
                set vias {viadrn +10 viasrc -10}
            }
            magic::gencell sg13g2::sg13_hv_$type $instance w $wf l $lf nf $fingers \
                    guard 1 viagate 0 conn_gates 1 set_y_to_guard $ring {*}$vias
        }
        rppd {
            magic::gencell sg13g2::rppd $instance w $wf l [snap $lf] bar 0
        }
        cmim {
            magic::gencell sg13g2::cap_cmim $instance w $wf l $lf
        }
    }
}
select clear

# Capacitor tabs: the top plate leaves on TopMetal1 to a TopVia1, the bottom
# plate on a Metal5 tongue.
foreach entry $placed {
    lassign $entry row name index x
    lassign $device($name) type w l fingers units nets
    if {$type ne "cmim"} continue
    lassign [shape $type $w $l $fingers $units] hx hy
    set sign [expr {[lindex $rowflip $row] ? 1 : -1}]
    set edge [expr {$rowy($row) + $sign * $hy}]
    set xt [expr {$x - $hx + 2.0}]
    rect [expr {$xt - 1.0}] [expr {$edge + $sign * 3.4}] [expr {$xt + 1.0}] [expr {$edge - $sign * 2.5}] metal6
    rect [expr {$xt - 0.6}] [expr {$edge + $sign * 3.2}] [expr {$xt + 0.6}] [expr {$edge + $sign * 2.0}] metal5
    square $xt [expr {$edge + $sign * 2.6}] 0.62 via5
    set xb [expr {$x + $hx - 0.5}]
    rect [expr {$xb - 0.5}] [expr {$edge + $sign * 1.2}] [expr {$xb + 0.5}] [expr {$edge - $sign * 0.5}] metal5
}

# Pins down or up to their tracks, with the vias that each first layer needs
foreach pin $pins {
    lassign $pin key row px py direction layer net
    lassign $key channel group
    set ty $tracky($channel,$group,$net)
    set py [expr {$py + $rowy($row)}]
    switch $layer {
        metal1 {
            rect [expr {$px - 0.15}] [expr {$py - 0.11}] [expr {$px + 0.15}] [expr {$py + 0.11}] metal1
            square $px $py 0.2 via1
        }
        metal5 - metal6 {
            square $px $py 0.2 via4
            square $px $py 0.4 metal4
            square $px $py 0.2 via3
            square $px $py 0.4 metal3
            square $px $py 0.2 via2
        }
    }
    if {$direction eq "up"} {
        rect [expr {$px - 0.1}] [expr {$py - $endcap}] [expr {$px + 0.1}] [expr {$ty + $endcap}] metal2
    } else {
        rect [expr {$px - 0.1}] [expr {$ty - $endcap}] [expr {$px + 0.1}] [expr {$py + $endcap}] metal2
    }
    square $px $ty 0.2 via2
}

# Tracks on Metal3, at least 1 um long for the minimum area
foreach key [array names span] {
    lassign $key channel group net
    set ty $tracky($channel,$group,$net)
    set half [expr {[width_of $net] / 2.0}]
    set left [expr {[tcl::mathfunc::min {*}$span($key)] - $endcap}]
    set right [expr {[tcl::mathfunc::max {*}$span($key)] + $endcap}]
    if {$right - $left < 1.0} {set right [expr {$left + 1.0}]}
    rect $left [expr {$ty - $half}] $right [expr {$ty + $half}] metal3
}

# Trunks on Metal4, with a via on each of their tracks
foreach trunk $trunks {
    lassign $trunk net tx
    set half [expr {[width_of $net] / 2.0}]
    set ys {}
    foreach key $keys($net) {
        lassign $key channel group
        set ty $tracky($channel,$group,$net)
        lappend ys $ty
        square $tx $ty [width_of $net] via3
    }
    set bottom [expr {[tcl::mathfunc::min {*}$ys] - $half - 0.05}]
    set top [expr {[tcl::mathfunc::max {*}$ys] + $half + 0.05}]
    rect [expr {$tx - $half}] $bottom [expr {$tx + $half}] $top metal4
}

# LABELS
# Every port, and every inner net as well, so that the extracted netlist keeps
# the schematic's net names for the benches that reach inside the core.
set inner {}
foreach net [lsort [array names keys]] {
    if {[lsearch -exact $ports $net] < 0} {lappend inner $net}
}
foreach net [concat $ports $inner] {
    if {![info exists keys($net)]} {
        puts "port $net reaches no device"
        continue
    }
    if {[info exists trunkx($net)]} {
        set key [lindex $keys($net) 0]
        lassign $key channel group
        set ty $tracky($channel,$group,$net)
        set tx $trunkx($net)
        set half [expr {[width_of $net] / 2.0}]
        box [snap [expr {$tx - $half}]]um [snap [expr {$ty - $half}]]um [snap [expr {$tx + $half}]]um [snap [expr {$ty + $half}]]um
        label $net c metal4
    } else {
        set key [lindex $keys($net) 0]
        lassign $key channel group
        set ty $tracky($channel,$group,$net)
        set x [tcl::mathfunc::min {*}$span($key)]
        set half [expr {[width_of $net] / 2.0}]
        box [snap $x]um [snap [expr {$ty - $half}]]um [snap [expr {$x + 0.2}]]um [snap [expr {$ty + $half}]]um
        label $net c metal3
    }
    if {[lsearch -exact $ports $net] >= 0} {port make}
}

# OUTPUT
select top cell
set area [box values]
puts "pga_core box (um): $area"
file mkdir build/gds
gds write build/gds/pga_core.gds
quit -noprompt
