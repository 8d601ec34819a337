# Comparator layout

# Device sizes (um): model, total width, length, fingers
set sizes {
    MIP   {pmos 0.5 0.13 1}
    MIN   {nmos 0.3 0.13 1}
    MBOFF {nmos 0.5 0.13 1}
    MPOFF {pmos 0.5 0.13 1}
    MB    {nmos 2 1 1}
    MN1   {nmos 2 1 1}
    MP1   {pmos 4 1 1}
    MP2   {pmos 4 1 1}
    MCB   {nmos 4 0.5 1}
    MP3   {pmos 4 1 1}
    MBS   {nmos 3 3 1}
    MSOFF {nmos 0.5 0.13 1}
    MEQ   {nmos 2 0.13 1}
    MLP   {pmos 1 0.13 1}
    MTA   {pmos 16 1 2}
    MTB   {pmos 16 1 2}
    MIA   {pmos 8 0.5 4}
    MIB   {pmos 8 0.5 4}
    MSP   {nmos 23.2 3 4}
    MSN   {nmos 23.2 3 4}
    MCP   {nmos 4 0.5 2}
    MCN   {nmos 4 0.5 2}
    ML1   {nmos 2 0.25 2}
    ML2   {nmos 2 0.25 2}
    MLT   {nmos 2 0.13 2}
    MLS   {nmos 30 1 15}
    ME1   {nmos 1 0.5 1}
    ME2   {nmos 1 0.5 1}
    MET   {nmos 0.5 0.13 1}
    MES   {nmos 0.42 2 1}
    MS1   {nmos 0.5 0.13 1}
    MS2   {nmos 0.5 0.13 1}
    MST   {nmos 4 1 2}
    MSL1  {nmos 2 0.13 2}
    MSL2  {nmos 2 0.13 2}
    MSLT  {nmos 4 0.13 2}
    MSLS  {nmos 32 1 16}
    RCB   {rppd 0.5 100 3}
    RDEG  {rppd 0.5 7.6 1}
    RLP   {rppd 0.5 25 1}
    RLN   {rppd 0.5 25 1}
    RSP   {rppd 0.5 25 1}
    RSN   {rppd 0.5 25 1}
}

# Fix the seed, so that the generated cell names repeat
random seed 1
drc off
snap internal
load comparator
set vias {}
array set taps {}

# Paint a box (um)
proc draw {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# Paint a via's pads and queue its cut. The cuts go in last, because paint
# over a via removes it
proc cut {level x y} {
    global vias
    set lower [lindex {m1 m2 m3} [expr {$level - 1}]]
    set upper [lindex {m2 m3 m4} [expr {$level - 1}]]
    if {$level == 1} {
        draw m1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
        draw m2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    } else {
        draw $lower [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        draw $upper [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
    lappend vias [list via$level $x $y]
}

# Run metal2 from a pin to a channel track
proc to_track {x y track} {
    global taps tracks
    set yt $tracks($track)
    draw m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $yt
    cut 2 $x $yt
    lappend taps($track) $x
}

# Join one net's channels with a metal4 riser
proc riser {x args} {
    global taps tracks
    set ys {}
    foreach track $args {
        lappend ys $tracks($track)
        cut 3 $x $tracks($track)
        lappend taps($track) $x
    }
    draw m4 [expr {$x - 0.15}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.15}] [tcl::mathfunc::max {*}$ys]
}

# Place a kit transistor with its diffusion centred on x y
proc place_mos {name x y side {size ""} {fingers ""}} {
    global sizes device
    if {$size eq ""} {set size $name}
    lassign [dict get $sizes $size] model width length count
    set finger [expr {$width / $count}]
    if {$fingers eq ""} {set fingers $count}
    box 0 0 0 0
    magic::gencell sg13g2::sg13_lv_$model $name w $finger l $length nf $fingers \
        topc [expr {$side eq "top"}] botc [expr {$side eq "bottom"}] \
        viasrc 0 viadrn 0 viagate 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    # The gate contacts' poly ends 0.37 beyond the diffusion
    set centre [expr {$side eq "top" ? $y2 - 0.37 - $finger / 2.0 : $y1 + 0.37 + $finger / 2.0}]
    move to [expr {$x1 + $x - ($x1 + $x2) / 2.0}] [expr {$y1 + $y - $centre}]
    set device($name) [list $x $y $finger $length $fingers $side]
    select clear
}

proc column_x {name i} {
    global device
    lassign $device($name) x y finger length fingers
    expr {$x + ($i - $fingers / 2.0) * ($length + 0.38)}
}

proc finger_x {name j} {
    global device
    lassign $device($name) x y finger length fingers
    expr {$x + ($j + 0.5 - $fingers / 2.0) * ($length + 0.38)}
}

proc band_y {name} {
    global device
    lassign $device($name) x y finger length fingers side
    expr {$side eq "top" ? $y + $finger / 2.0 + 0.22 : $y - $finger / 2.0 - 0.22}
}

# Run drain columns to a track
proc drain_to {name track args} {
    global device
    lassign $device($name) x0 y finger length fingers side
    foreach i $args {
        set x [column_x $name $i]
        # A narrow device's column is too small for Metal1's minimum area
        if {$finger < 0.4} {
            set away [expr {$side eq "top" ? -1 : 1}]
            draw m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$y + $away * ($finger / 2.0 + 0.3)}]
        }
        cut 1 $x $y
        to_track $x $y $track
    }
}

# Join the gate contacts of the listed fingers, out to x
proc gate_bar {name x {fingers ""}} {
    global device
    set count [lindex $device($name) 4]
    if {$fingers eq ""} {
        for {set j 0} {$j < $count} {incr j} {lappend fingers $j}
    }
    set yb [band_y $name]
    set xs [list $x]
    foreach j $fingers {lappend xs [finger_x $name $j]}
    draw m1 [expr {[tcl::mathfunc::min {*}$xs] - 0.08}] [expr {$yb - 0.08}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.08}] [expr {$yb + 0.08}]
}

proc gate_to {name x track {fingers ""}} {
    gate_bar $name $x $fingers
    set yb [band_y $name]
    cut 1 $x $yb
    to_track $x $yb $track
}

# Extend source columns away from the gates to a metal1 bus
proc source_to {name y1 y2 columns {xa ""} {xb ""}} {
    global device
    lassign $device($name) x y finger length fingers side
    set end [expr {$side eq "top" ? $y - $finger / 2.0 + 0.07 : $y + $finger / 2.0 - 0.07}]
    set xs {}
    foreach i $columns {
        set xc [column_x $name $i]
        lappend xs $xc
        draw m1 [expr {$xc - 0.13}] $end [expr {$xc + 0.13}] [expr {$side eq "top" ? $y2 : $y1}]
    }
    if {$xa eq ""} {set xa [expr {[tcl::mathfunc::min {*}$xs] - 0.13}]}
    if {$xb eq ""} {set xb [expr {[tcl::mathfunc::max {*}$xs] + 0.13}]}
    draw m1 $xa $y1 $xb $y2
}

# Tie a source bus to a track
proc tie_to {x y track} {
    cut 1 $x $y
    to_track $x $y $track
}

# Place a kit rppd along x, centred on x y
proc place_res {name x y length} {
    box 0 0 0 0
    magic::gencell sg13g2::rppd $name w 0.5 l $length bar 0 guard 0
    select cell $name
    clockwise 90
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x1 + $x - ($x1 + $x2) / 2.0}] [expr {$y1 + $y - ($y1 + $y2) / 2.0}]
    select clear
    # Widen each head's metal2 outward, for a via2 clear of the kit's via1
    foreach sign {-1 1} {
        set inner [expr {$x + $sign * ($length / 2.0 + 0.055)}]
        set outer [expr {$x + $sign * ($length / 2.0 + 0.9)}]
        draw m2 $inner [expr {$y - 0.18}] $outer [expr {$y + 0.18}]
    }
}

proc head_x {x length sign} {
    expr {$x + $sign * ($length / 2.0 + 0.7)}
}

# Run a resistor head to a metal4 riser at xr
proc head_to {x y length sign xr} {
    set xh [head_x $x $length $sign]
    cut 2 $xh $y
    draw m3 $xh [expr {$y - 0.15}] $xr [expr {$y + 0.15}]
    cut 3 $xr $y
}

# Draw a supply rail over a tap row
proc supply_rail {y1 y2 x1 x2 diffusion contact} {
    global left right
    set ym [expr {($y1 + $y2) / 2.0}]
    draw m1 $left $y1 $right $y2
    draw $diffusion $x1 [expr {$ym - 0.25}] $x2 [expr {$ym + 0.25}]
    draw $contact [expr {$x1 + 0.1}] [expr {$ym - 0.08}] [expr {$x2 - 0.1}] [expr {$ym + 0.08}]
}

# Stack vias from a metal1 rail to metal4
proc via_stack {x y} {
    draw m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    draw m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    cut 1 $x $y
    cut 2 $x $y
    cut 3 $x $y
}

# Label a port
proc pin {net layer x y} {
    box $x $y $x $y
    label $net c $layer
}

# Channel tracks (metal3). The vss tracks shield each differential pair from
# the next. mn lies under mp, so that the slave's gate stubs and the ELD gate
# stubs run beside each other for the same length on both sides of the axis.
array set tracks {
    C1.slx 4.4   C1.bias 5.1   C1.clkb 5.8   C1.st 6.5   C1.slt 7.2
    C2.vcas 10.3 C2.vss1 11.0  C2.sp 11.7    C2.sn 12.4  C2.vss2 13.1  C2.mn 13.8  C2.mp 14.5
    C2.vss3 15.2 C2.sump 15.9  C2.sumn 16.6
    C3.sump 20.6 C3.sumn 21.3  C3.vss 22.0   C3.et 22.7  C3.lt 23.4    C3.cbot 24.1 C3.lx 24.8
    C3.bias 25.5 C3.clk 26.2   C3.clkb 26.9
    C5.bias 37.9 C5.sbias 38.6 C5.pb 39.3    C5.pdb 40.0 C5.pd 40.7    C5.vss1 41.4 C5.sump 42.1
    C5.sumn 42.8 C5.vss2 43.5  C5.v2p 44.2   C5.v2n 44.9
    C6.sa 49.1   C6.sb 49.8    C6.vss 50.5   C6.pb 51.2  C6.vcas 51.9  C6.pdb 52.6  C6.pd 53.3
    C6.sbias 54.0
}
set left -20.2
set right 24.0

# Supply rails and taps
supply_rail 0 0.75 -17.6 17.6 psd psc
supply_rail 30.0 30.8 -19.9 23.7 psd psc
supply_rail 63.1 63.9 -8.7 12.0 nsd nsc
draw nwell -9.0 54.49 12.3 64.2

# Slave tails
place_mos MST -13.38 2.45 top
place_mos MSLS 0 2.45 top
place_mos MSLT 12.81 2.45 top
source_to MST 0 0.75 {0 2}
source_to MSLS 0 0.75 {1 3 5 7 9 11 13 15}
drain_to MST C1.st 1
drain_to MSLS C1.slx 0 2 4 6 8 10 12 14 16
drain_to MSLT C1.slt 1
gate_to MST -15.36 C1.bias
gate_bar MSLS -12.69
gate_to MSLT 11.7 C1.clkb

# The clock switch's source joins the tail's end column under the gate vias
source_to MSLT 1.0 1.3 {0 2} 10.91 13.45
source_to MSLS 1.0 1.3 {16} 10.91 13.45

# Slave preamp and latch, mirrored about x = 0
place_mos MS2 -3.255 8.55 top
place_mos MSL1 -1.11 8.8 top
place_mos MSL2 1.11 8.8 top
place_mos MS1 3.255 8.55 top
source_to MSL1 7.8 8.1 {0 2} -1.75 1.75
source_to MSL2 7.8 8.1 {0 2} -1.75 1.75
source_to MS2 7.8 8.1 {0}
source_to MS1 7.8 8.1 {1}
tie_to 0 7.95 C1.slt
tie_to -3.51 7.95 C1.st
tie_to 3.51 7.95 C1.st
drain_to MS2 C2.sp 1
drain_to MSL1 C2.sp 1
drain_to MSL2 C2.sn 1
drain_to MS1 C2.sn 0
gate_to MS2 -4.11 C2.mn
gate_to MSL1 -2.22 C2.sn
gate_to MSL2 2.22 C2.sp
gate_to MS1 4.11 C2.mp

# Master cascodes, ELD pair and latch, mirrored
place_mos MCP -6.28 18.4 bottom
place_mos ME1 -3.64 17.9 bottom
place_mos ML1 -1.33 17.9 bottom
place_mos ML2 1.33 17.9 bottom
place_mos ME2 3.64 17.9 bottom
place_mos MCN 6.28 18.4 bottom
place_mos MCB 8.84 19.4 bottom
drain_to MCP C2.mp 1
drain_to ML1 C2.mp 1
drain_to ML2 C2.mn 1
drain_to MCN C2.mn 1
drain_to ME1 C2.sump 0
drain_to ME2 C2.sumn 1
drain_to MCB C2.vcas 0
gate_to MCP -7.76 C2.vcas
gate_to ME1 -4.9 C2.sp
gate_to ML1 -2.56 C2.mn
gate_to ML2 2.56 C2.mp
gate_to ME2 4.9 C2.sn
gate_to MCN 7.76 C2.vcas
gate_to MCB 9.88 C2.vcas
source_to MCP 19.6 19.9 {0 2}
source_to MCN 19.6 19.9 {0 2}
source_to ME1 18.6 18.9 {1}
source_to ME2 18.6 18.9 {0}
source_to ML1 18.6 18.9 {0 2} -2.09 2.09
source_to ML2 18.6 18.9 {0 2} -2.09 2.09
source_to MCB 21.6 21.9 {1}
tie_to -6.28 19.75 C3.sump
tie_to 6.28 19.75 C3.sumn
tie_to -3.2 18.75 C3.et
tie_to 3.2 18.75 C3.et
tie_to 0 18.75 C3.lt
tie_to 9.28 21.75 C3.cbot

# Master latch and ELD tails
place_mos MET -14.655 27.95 bottom
place_mos MES -12.49 27.95 bottom
place_mos MLS 0 28.7 bottom
place_mos MLT 11.81 28.2 bottom
source_to MES 30.0 30.8 {1}
source_to MLS 30.0 30.8 {0 2 4 6 8 10 12 14}
source_to MET 28.4 28.7 {1} -14.53 -13.55
source_to MES 28.4 28.7 {0} -14.53 -13.55
source_to MLT 28.9 29.2 {0 2}
drain_to MLS C3.lx 1 3 5 7 9 11 13 15
drain_to MLT C3.lt 1
drain_to MET C3.et 0
gate_to MET -15.51 C3.clkb
gate_to MES -10.83 C3.bias
gate_bar MLS -10.83
gate_to MLT 12.92 C3.clk
tie_to 12.32 29.05 C3.lx

# Latch precharge in its own well, right of the latch enable, its source
# and well tap on the vdd riser
place_mos MLP 14.2 27.95 bottom
draw nwell 13.2 26.6 16.3 29.3
draw nsd 15.25 27.75 15.95 28.15
draw nsc 15.35 27.87 15.85 28.03
draw m1 14.33 27.85 15.95 28.05
via_stack 15.6 27.95
drain_to MLP C3.lt 0
gate_to MLP 14.9 C3.clk

# Master sinks and bias. The sinks have their own diode at their length, so
# that their current follows the tails over the corners
place_mos MN1 -18.6 32.1 top
place_mos MB -16.5 32.1 top
place_mos MSP -7.98 34.0 top
place_mos MSN 7.98 34.0 top
place_mos MBOFF 16.0 32.85 top
place_mos MIN 17.2 32.95 top
place_mos MSOFF 19.2 32.85 top
place_mos MBS 21.8 32.6 top
source_to MN1 30.0 30.8 {1}
source_to MB 30.0 30.8 {1}
source_to MSP 30.0 30.8 {0 2 4}
source_to MSN 30.0 30.8 {0 2 4}
source_to MBOFF 30.0 30.8 {1}
source_to MIN 30.0 30.8 {0}
source_to MSOFF 30.0 30.8 {1}
source_to MBS 30.0 30.8 {1}
drain_to MN1 C5.pb 0
drain_to MB C5.bias 0
drain_to MSP C5.sump 1 3
drain_to MSN C5.sumn 1 3
drain_to MBOFF C5.bias 0
drain_to MIN C5.pdb 1
drain_to MSOFF C5.sbias 0
drain_to MBS C5.sbias 0
gate_bar MN1 -16.5
gate_to MB -15.5 C5.bias
gate_bar MSP 0
gate_to MSN -0.9 C5.sbias
gate_bar MBOFF 17.2
gate_to MIN 18.2 C5.pd
gate_bar MSOFF 18.2
gate_to MBS 20.9 C5.sbias

# Summing-node equalizer on the axis between the sinks. Its gate is tapped
# on both sides, so that clk couples into sump and sumn alike, and runs down
# to clk on the axis, between the drain columns of MLS
place_mos MEQ 0 33.8 bottom
drain_to MEQ C5.sump 0
drain_to MEQ C5.sumn 1
gate_bar MEQ -0.7
gate_bar MEQ 0.7
cut 1 -0.7 [band_y MEQ]
cut 1 0.7 [band_y MEQ]
draw m2 -0.8 [expr {[band_y MEQ] - 0.1}] 0.8 [expr {[band_y MEQ] + 0.1}]
to_track 0 [band_y MEQ] C3.clk

# v2 pair: A B B A A B B A with end dummies, each unit in a well at its source
place_mos MIAL -9.2 46.7 bottom MIA 2
place_mos MIB1 -4.6 46.7 bottom MIB 2
place_mos MIAC 0 46.7 bottom MIA 2
place_mos MIB2 4.6 46.7 bottom MIB 2
place_mos MIAR 9.2 46.7 bottom MIA 2
foreach x {-9.2 -4.6 0 4.6 9.2} {
    draw nwell [expr {$x - 1.34}] 45.39 [expr {$x + 1.34}] 48.86
}
foreach {x1 x2} {-10.2 -8.2 -5.4 -3.8 -0.8 0.8 3.8 5.4 8.2 10.2} {
    draw nsd $x1 48.15 $x2 48.55
    draw nsc [expr {$x1 + 0.1}] 48.27 [expr {$x2 - 0.1}] 48.43
}
source_to MIAL 48.1 48.6 {0 1} -10.83 -8.45
source_to MIB1 48.1 48.6 {1} -5.5 -3.7
source_to MIAC 48.1 48.6 {1} -0.9 0.9
source_to MIB2 48.1 48.6 {1} 3.7 5.5
source_to MIAR 48.1 48.6 {1 2} 8.45 10.83
drain_to MIAL C5.sumn 2
drain_to MIB1 C5.sump 0 2
drain_to MIAC C5.sumn 0 2
drain_to MIB2 C5.sump 0 2
drain_to MIAR C5.sumn 0
gate_to MIAL -7.72 C5.v2p {1}
gate_to MIB1 -6.08 C5.v2n
gate_to MIB1 -3.12 C5.v2n
gate_to MIAC -1.48 C5.v2p
gate_to MIAC 1.48 C5.v2p
gate_to MIB2 3.12 C5.v2n
gate_to MIB2 6.08 C5.v2n
gate_to MIAR 7.72 C5.v2p {0}
foreach {name x j} {MIAL -10.68 0 MIAR 10.68 1} {
    gate_bar $name $x [list $j]
    cut 1 $x [band_y $name]
    draw m2 [expr {$x - 0.1}] [band_y $name] [expr {$x + 0.1}] 48.35
    cut 1 $x 48.35
}
tie_to -9.64 48.35 C6.sa
tie_to -5.2 48.35 C6.sb
tie_to 0 48.35 C6.sa
tie_to 5.2 48.35 C6.sb
tie_to 9.64 48.35 C6.sa

# Degeneration under the tails' channel
set degeneration [lindex [dict get $sizes RDEG] 2]
place_res RDEG 0 51.55 $degeneration
foreach {sign track} {-1 C6.sa 1 C6.sb} {
    set x [head_x 0 $degeneration $sign]
    to_track $x 51.55 $track
}

# PMOS tails and bias
place_mos MIP -7.6 62.55 bottom
place_mos MP1 -5.2 60.8 bottom
place_mos MTA -2.0 58.8 bottom
place_mos MTB 2.0 58.8 bottom
place_mos MP2 5.2 60.8 bottom
place_mos MPOFF 7.6 62.55 bottom
place_mos MP3 10.3 60.8 bottom
source_to MIP 63.1 63.9 {1}
source_to MP1 63.1 63.9 {1}
source_to MTA 63.1 63.9 {0 2}
source_to MTB 63.1 63.9 {0 2}
source_to MP2 63.1 63.9 {0}
source_to MPOFF 63.1 63.9 {0}
source_to MP3 63.1 63.9 {0}
drain_to MIP C6.pdb 0
drain_to MP1 C6.pb 0
drain_to MTA C6.sa 1
drain_to MTB C6.sb 1
drain_to MP2 C6.vcas 1
drain_to MPOFF C6.pb 1
drain_to MP3 C6.sbias 1
gate_to MIP -8.455 C6.pd
gate_to MP1 -6.49 C6.pb
gate_to MTA -0.3 C6.pb
gate_to MTB 0.3 C6.pb
gate_to MP2 6.49 C6.pb
gate_to MPOFF 8.455 C6.pdb
gate_to MP3 11.59 C6.pb

# Resistor bank, loads nearest the core
set load [lindex [dict get $sizes RLP] 2]
set segment [expr {round([lindex [dict get $sizes RCB] 2] / 3.0 / 0.02) * 0.02}]
set middle [expr {[lindex [dict get $sizes RCB] 2] - 2 * $segment}]
place_res RSP 0 -1.6 $load
place_res RLP 0 -2.9 $load
place_res RLN 0 -4.2 $load
place_res RSN 0 -5.5 $load
place_res RCB1 0 -6.8 $segment
place_res RCB2 0 -8.1 $middle
place_res RCB3 0 -9.4 $segment
head_to 0 -1.6 $load -1 -16.4
head_to 0 -1.6 $load 1 15.6
head_to 0 -2.9 $load -1 -14.8
head_to 0 -2.9 $load 1 15.6
head_to 0 -4.2 $load -1 -15.6
head_to 0 -4.2 $load 1 14.8
head_to 0 -5.5 $load -1 -15.6
head_to 0 -5.5 $load 1 16.4
head_to 0 -6.8 $segment -1 -13.0
head_to 0 -9.4 $segment 1 17.2
# The last head lies next to the vss riser, so its metal3 is padded to the
# minimum area
draw m3 16.9 -9.55 17.7 -9.25
set x [head_x 0 $segment 1]
draw m2 [expr {$x - 0.18}] -8.1 [expr {$x + 0.18}] -6.8
set x [head_x 0 $middle -1]
draw m2 [expr {$x - 0.18}] -9.4 [expr {$x + 0.18}] -8.1

# Risers between channels
riser -8.4 C2.sump C3.sump C5.sump
riser 8.4 C2.sumn C3.sumn C5.sumn
riser 11.0 C2.vcas C6.vcas
riser -12.0 C1.bias C3.bias C5.bias
# clkb rises on the axis, so that it crosses mp and mn, and sp and sn, alike
riser 0 C1.clkb C3.clkb
riser -10.0 C5.pb C6.pb
riser 10.0 C5.pdb C6.pdb
riser -11.0 C5.pd C6.pd
riser 12.5 C5.sbias C6.sbias
set tracks(bank.cbot) -6.8
riser -13.0 bank.cbot C3.cbot

# Loads to their channel
foreach {x net lowest} {-16.4 sp -1.6 -14.8 mp -2.9 14.8 mn -4.2 16.4 sn -5.5} {
    set tracks(bank.$net) $lowest
    riser $x bank.$net C2.$net
}

# Supply risers
draw m4 -15.75 -5.5 -15.45 63.5
draw m4 15.45 -2.9 15.75 63.5
via_stack -15.6 63.5
via_stack 15.6 63.5
draw m4 -17.35 0.375 -17.05 50.5
draw m4 17.05 -9.4 17.35 50.5
foreach x {-17.2 17.2} {
    via_stack $x 0.375
    via_stack $x 30.4
    foreach track {C2.vss1 C2.vss2 C2.vss3 C3.vss C5.vss1 C5.vss2 C6.vss} {
        cut 3 $x $tracks($track)
        lappend taps($track) $x
    }
}

# The A B B A row taps its pairs of tracks at different places, so each
# track of such a pair also covers the mirror of its partner
foreach {one other} {C5.sump C5.sumn C5.v2p C5.v2n C6.sa C6.sb} {
    set first $taps($one)
    foreach x $taps($other) {lappend taps($one) [expr {-$x}]}
    foreach x $first {lappend taps($other) [expr {-$x}]}
}

# Switching tracks that cross the sump and sumn risers are made symmetric
# about the axis, so that they couple into both summing nodes alike
foreach track {C3.et C3.lt C3.lx C3.clkb C3.clk} {
    foreach x $taps($track) {lappend taps($track) [expr {-$x}]}
}

# Give clk's single via a track long enough to label
lappend taps(C3.clk) 13.8

# Tracks over their taps, then the via cuts
foreach track [array names taps] {
    if {[string match bank.* $track]} continue
    set xs $taps($track)
    set y $tracks($track)
    draw m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$y - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$y + 0.15}]
}
foreach item $vias {
    lassign $item layer x y
    draw $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Ports, labelled once the metal under them is drawn
foreach {track x} {
    C2.sp -16.0 C2.sn 16.0 C2.mp -14.2 C2.mn 14.2 C2.sump -6.0 C2.sumn 6.0
    C3.clk 13.6 C3.clkb -14.5 C5.v2p -2.5 C5.v2n 2.5 C5.pd 13.5 C5.bias -13.5
} {
    pin [lindex [split $track .] 1] m3 $x $tracks($track)
}
pin vdd m1 -17.7 63.5
pin vss m1 -17.7 0.375

select top cell
gds write comparator_magic.gds
puts "written comparator_magic.gds"
quit -noprompt
