# Column amplifier capacitor array and switches
drc off
snap internal
# start empty (cwd is build output)
foreach f [glob -nocomplain *.mag] { file delete $f }
load cap_array
set PX 6.0 ;# unit pitch: capm to other metal3 1.34 um
set PY 4.6

# paint helpers, um on a 5 nm grid
proc g {v} { format %.3f [expr {round($v*200.0)/200.0}] }
proc pm {layer x1 y1 x2 y2} { box [g $x1]um [g $y1]um [g $x2]um [g $y2]um; paint $layer }
proc sq {layer cx cy s} { set h [expr {$s/2.0}]; pm $layer [expr {$cx-$h}] [expr {$cy-$h}] [expr {$cx+$h}] [expr {$cy+$h}] }
proc v1 {x y} { sq m1 $x $y 0.36; sq m2 $x $y 0.36; sq via1 $x $y 0.26 }
proc v2 {x y} { sq m2 $x $y 0.38; sq m3 $x $y 0.38; sq via2 $x $y 0.28 }
proc v3 {x y} { sq m3 $x $y 0.42; sq m4 $x $y 0.42; sq via3 $x $y 0.32 }
proc v4 {x y} { sq m4 $x $y 1.28; sq m5 $x $y 1.6; sq via4 $x $y 1.18 }

# unit cap_mim_m3_1 3 x 3, boundary corner at (x, y)
# m3 plate 0..4.86 x 0..3.4, capm 0.2..3.2, m4 top 0.395..3.005, m4 bottom contact 4.36..4.84
proc unit {name x y} {
    box [g $x]um [g $y]um [g $x]um [g $y]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 3 l 3
}

# placement, rows 6 .. -6, columns -5 .. 5
# I input (VIN, INN), O fixed feedback (OUT, INN), F switched (B, A), D dummy (AGND)
# columns by type: I and O chain INN upwards, F chains A upwards; dummies balance F's centroid
set plan {
    {I F I D D I F D I F I}
    {I F I D D I F D I F I}
    {I F I F D I F D I F I}
    {I F I F F I F F I F I}
    {I F I F F I F F I F I}
    {I F I F F I F F I F I}
    {I F I F F O F F I F I}
    {I F I F F I F F I F I}
    {I F I F F I F F I F I}
    {I F I F F I F F I F I}
    {I F I F F I F F I F I}
    {I F I F F I D F I F I}
    {I D I D D I D D I D I}
}
set M 6 ;# rows -M..M
set K 5 ;# columns -K..K

# ring: columns -6, 6 and row -7; row 7 apart (shifted)
array set T {}
for {set y -7} {$y <= 6} {incr y} {
    for {set x -6} {$x <= 6} {incr x} { set T($x,$y) D }
}
for {set r 0} {$r < 13} {incr r} {
    set y [expr {$M - $r}]
    set row [lindex $plan $r]
    for {set x -$K} {$x <= $K} {incr x} { set T($x,$y) [lindex $row [expr {$x + $K}]] }
}

# centroid check, in pitches from CF0
foreach g {I F} {
    set n 0; set sx 0; set sy 0
    foreach k [array names T] {
        if {$T($k) eq $g} { lassign [split $k ,] x y; incr n; incr sx $x; incr sy $y }
    }
    puts "group $g: $n units, centroid sum ($sx, $sy)"
}

# top and bottom plate nets
array set TOPNET {I INN O INN F A D AGND}
array set BOTNET {I VIN O OUT F B D AGND}

# units
set nI 0; set nF 1; set nD 0
for {set y -7} {$y <= 6} {incr y} {
    for {set x -6} {$x <= 6} {incr x} {
        set t $T($x,$y)
        switch $t {
            I { set nm CI$nI; incr nI }
            O { set nm CF0 }
            F { set nm CF$nF; incr nF }
            D { set nm CD$nD; incr nD }
        }
        unit $nm [expr {$x*$PX}] [expr {$y*$PY}]
    }
}
# top ring row, shifted: column lines pass between dummies
set SH 3.92
for {set x -6} {$x <= 7} {incr x} {
    unit CD$nD [expr {$x*$PX - $SH}] [expr {7*$PY}]; incr nD
}

# column chains: top plates in m4, bottom plates in m3
for {set y -7} {$y < 6} {incr y} {
    for {set x -6} {$x <= 6} {incr x} {
        set a $T($x,$y); set b $T($x,[expr {$y+1}])
        set X [expr {$x*$PX}]; set Y [expr {$y*$PY}]
        if {$TOPNET($a) eq $TOPNET($b) && $a ne "D"} {
            pm m4 [expr {$X+1.5}] [expr {$Y+3.0}] [expr {$X+1.9}] [expr {$Y+$PY+0.4}]
        }
        if {$BOTNET($a) eq $BOTNET($b) && $a ne "O"} {
            pm m3 [expr {$X+3.5}] [expr {$Y+3.4}] [expr {$X+4.86}] [expr {$Y+$PY}]
        }
    }
}
# dummies: top plate to bottom contact
for {set y -7} {$y <= 6} {incr y} {
    for {set x -6} {$x <= 6} {incr x} {
        if {$T($x,$y) eq "D"} {
            set X [expr {$x*$PX}]; set Y [expr {$y*$PY}]
            pm m4 [expr {$X+2.9}] [expr {$Y+1.2}] [expr {$X+4.5}] [expr {$Y+2.2}]
        }
    }
}
for {set x -6} {$x <= 7} {incr x} {
    set X [expr {$x*$PX - $SH}]; set Y [expr {7*$PY}]
    pm m4 [expr {$X+2.9}] [expr {$Y+1.2}] [expr {$X+4.5}] [expr {$Y+2.2}]
}
# ring bridges: m3, or m2 under an INN line
for {set x -6} {$x <= 6} {incr x} {
    set X [expr {$x*$PX - $SH}]; set Y [expr {7*$PY}]
    if {$x > -6 && $x < 6 && $T($x,0) ne "F"} {
        v2 [expr {$X+3.49}] [expr {$Y+1.7}]
        v2 [expr {$X+$PX+3.49}] [expr {$Y+1.7}]
        pm m2 [expr {$X+3.3}] [expr {$Y+1.51}] [expr {$X+$PX+3.68}] [expr {$Y+1.89}]
    } else {
        pm m3 [expr {$X+4.86}] $Y [expr {$X+$PX}] [expr {$Y+3.4}]
    }
}
# column top dummies to the ring; bottom ring bridged
for {set x -6} {$x <= 6} {incr x} {
    set X [expr {$x*$PX}]
    if {$T($x,6) eq "D"} { pm m3 [expr {$X+3.5}] [expr {6*$PY+3.4}] [expr {$X+4.86}] [expr {7*$PY}] }
    if {$x < 6} { pm m3 [expr {$X+4.86}] [expr {-7*$PY}] [expr {$X+$PX}] [expr {-7*$PY+3.4}] }
}

# ---- array exits
set YI1 36.2  ;# INN header (metal4), above the top ring
set YI2 36.6
set YB  39.3  ;# B header (metal3) centre
set YA1 40.8  ;# A header (metal5), clear of INN
set YA2 42.4
set YV  -33.4 ;# VIN header (metal2) centre
set cols_I {}; set cols_F {}
for {set x -$K} {$x <= $K} {incr x} {
    if {$T($x,0) eq "F"} { lappend cols_F $x } else { lappend cols_I $x }
}
# INN up through the ring; VIN down under it
foreach x $cols_I {
    set X [expr {$x*$PX}]
    pm m4 [expr {$X+1.5}] [expr {6*$PY+3.0}] [expr {$X+1.9}] $YI2
    v2 [expr {$X+3.49}] [expr {-6*$PY+1.7}]
    pm m2 [expr {$X+3.3}] [expr {$YV-0.2}] [expr {$X+3.68}] [expr {-6*$PY+1.7}]
}
pm m4 [expr {-$K*$PX+1.5}] $YI1 [expr {$K*$PX+1.9}] $YI2
pm m2 [expr {-$K*$PX+3.3}] [expr {$YV-0.2}] [expr {$K*$PX+3.68}] [expr {$YV+0.2}]
# A in m5 over the ring, B in m2 under it
foreach x $cols_F {
    set X [expr {$x*$PX}]
    set yt 6
    while {$T($x,$yt) ne "F"} { incr yt -1 }
    set Y [expr {$yt*$PY}]
    pm m4 [expr {$X+1.5}] [expr {$Y+2.9}] [expr {$X+1.9}] [expr {$Y+3.1}]
    v4 [expr {$X+1.7}] [expr {$Y+3.64}]
    pm m5 [expr {$X+0.9}] [expr {$Y+2.84}] [expr {$X+2.5}] $YA2
    v2 [expr {$X+3.49}] [expr {$Y+1.7}]
    pm m2 [expr {$X+3.3}] [expr {$Y+1.7}] [expr {$X+3.68}] $YB
    v2 [expr {$X+3.49}] $YB
}
set xF1 [expr {[lindex $cols_F 0]*$PX}]
set xF2 [expr {[lindex $cols_F end]*$PX}]
pm m5 [expr {$xF1+0.9}] $YA1 [expr {$xF2+2.5}] $YA2
pm m3 [expr {$xF1+3.2}] [expr {$YB-0.25}] [expr {$xF2+3.78}] [expr {$YB+0.25}]
# OUT: CF0's plate, m2 under column 1 to band L
set YTOP 42.0 ;# band L OUT track
v2 4.09 1.74
pm m2 3.9 1.55 6.8 1.93
pm m2 6.4 1.55 6.8 $YTOP
# VIN bypass under CF0
v2 3.49 [expr {$PY+1.7}]
v2 3.49 [expr {-$PY+1.7}]
pm m2 3.3 [expr {-$PY+1.7}] 3.68 [expr {$PY+1.7}]

# ---- switches and logic, above the array
# n row (gates up), p row (gates down); m2 tracks:
# band L under n row, band G between rows, band U over p row
set bandL {OUT AGND VREF B A NL LBM LB LN AZ1B G64B G64D INN}
set bandG {AZ1 AZ1B G64 G64B G64D LB LN}
set bandU {AVDD AZ1B G64B G64D LB LNM LN B OUT}
array set TY {}
set i 0; foreach n $bandL { set TY(L,$n) [expr {42.0 + 0.7*$i}]; incr i }
set i 0; foreach n $bandG { set TY(G,$n) [expr {57.4 + 0.7*$i}]; incr i }
set i 0; foreach n $bandU { set TY(U,$n) [expr {68.6 + 0.7*$i}]; incr i }
set YNB 51.3 ;# n row bottom
set YPB 62.5 ;# p row bottom
array set XS {}
proc track {band net x} { global XS; lappend XS($band,$net) $x }

# name, kind, w, l, column, left, right, gate
set devs {
    SAZD  n 0.42 0.15  0 INN  INN  AZ1B
    S1    n 4    0.15  1 INN  A    G64B
    SAZ   n 0.84 0.15  2 INN  OUT  AZ1
    S2    n 0.42 0.15  3 A    VREF G64D
    S4    n 0.42 0.15  4 VREF B    G64D
    S3N   n 4    0.15  5 B    OUT  G64B
    SN    n 0.42 0.15  6 OUT  NL   LN
    SG1   n 2    0.5   7 NL   AGND LB
    IA1N  n 0.42 0.15  8 AGND AZ1B AZ1
    IG1N  n 0.42 0.15  9 AGND G64B G64
    IG2N  n 0.42 0.15 10 AGND G64D G64B
    LBN1  n 0.42 0.15 11 LB   LBM  G64
    LBN2  n 0.42 0.15 12 LBM  AGND AZ1B
    LNN1  n 0.42 0.15 13 LN   AGND LB
    LNN2  n 0.42 0.15 14 AGND LN   AZ1
    S3P   p 4    0.15  5 B    OUT  G64D
    IA1P  p 0.84 0.15  8 AVDD AZ1B AZ1
    IG1P  p 0.84 0.15  9 AVDD G64B G64
    IG2P  p 0.84 0.15 10 AVDD G64D G64B
    LBP1  p 0.84 0.15 11 AVDD LB   G64
    LBP2  p 0.84 0.15 12 LB   AVDD AZ1B
    LNP1  p 0.84 0.15 13 AVDD LNM  LB
    LNP2  p 0.84 0.15 14 LNM  LN   AZ1
}
set X0 -24.0
set DP 2.4
foreach {nm k w l c left right gate} $devs {
    set ox [expr {$X0 + $DP*$c}]
    # boundary bottom on the row line
    set fx [expr {$l > 0.3 ? 0.965 : 0.79}]
    set oy [expr {$k eq "n" ? $YNB : $YPB}]
    box [g [expr {$ox-$fx}]]um [g $oy]um [g [expr {$ox-$fx}]]um [g $oy]um
    if {$k eq "n"} {
        magic::gencell sky130::sky130_fd_pr__nfet_01v8 $nm w $w l $l viagl 100 topc 1 botc 0
    } else {
        magic::gencell sky130::sky130_fd_pr__pfet_01v8 $nm w $w l $l viagl 100 topc 0 botc 1
    }
    set fb [cellname property [instance list celldef $nm] FIXED_BBOX]
    if {abs([lindex $fb 0]*0.005 + $fx) > 0.001} { error "$nm: boundary [lindex $fb 0] not at -$fx um" }
    set oy [expr {$oy - [lindex $fb 1]*0.005}]
    set sx [expr {$l > 0.3 ? 0.395 : 0.22}]
    set bx [expr {$l > 0.3 ? -0.965 : -0.79}]
    if {$k eq "n"} {
        set ys [expr {$oy - ($w/2.0 + 0.155)}]; set yg [expr {$oy + $w/2.0 + 0.12}]
        set bS L; set body AGND
    } else {
        set ys [expr {$oy + $w/2.0 + 0.18}]; set yg [expr {$oy - $w/2.0 - 0.14}]
        set bS U; set body AVDD
    }
    # source, drain, body to tracks
    set xr [expr {$ox+$sx}]
    set yr $ys
    if {$nm eq "SAZ"} {
        # OUT steps away from INN
        pm m1 [expr {$xr-0.115}] [expr {$ys-0.45}] [expr {$ox+1.0}] [expr {$ys+0.05}]
        set xr [expr {$ox+0.885}]
        set yr [expr {$ys-0.2}]
    }
    foreach {net x px y1} [list $left [expr {$ox-$sx}] [expr {$ox-$sx-0.06}] $ys $right $xr [expr {$xr+0.06}] $yr $body [expr {$ox+$bx}] [expr {$ox+$bx}] $oy] {
        set yt $TY($bS,$net)
        pm m1 [expr {$x-0.115}] [expr {min($y1,$yt)}] [expr {$x+0.115}] [expr {max($y1,$yt)}]
        v1 $px $yt
        track $bS $net $px
    }
    # gate to band G
    set yt $TY(G,$gate)
    pm m1 [expr {$ox-0.115}] [expr {min($yg,$yt)}] [expr {$ox+0.115}] [expr {max($yg,$yt)}]
    v1 $ox $yt
    track G $gate $ox
}
# shared n-well, logic p devices
pm nwell [expr {$X0+8*$DP-1.06}] [expr {$YPB-0.4}] [expr {$X0+14*$DP+1.06}] [expr {$YPB+2.6}]

# band joins in m3, between devices
proc gapx {c} { global X0 DP; expr {$X0 + $DP*$c + $DP/2.0} }
foreach {net c bands} {AZ1B 8 {L G U} G64B 9 {L G U} G64D 10 {L G U} LB 11 {L G U} LN 13 {L G U} B 4 {L U} OUT 5 {L U}} {
    set x [gapx $c]
    set ys {}
    foreach b $bands { lappend ys $TY($b,$net); v2 $x $TY($b,$net); track $b $net $x }
    pm m3 [expr {$x-0.15}] [tcl::mathfunc::min {*}$ys] [expr {$x+0.15}] [tcl::mathfunc::max {*}$ys]
}
# B to the B header
set x [gapx 4]
pm m3 [expr {$x-0.15}] $YB [expr {$x+0.15}] $TY(L,B)
# A to the A header
set x [gapx 2]
v2 $x $TY(L,A); track L A $x
v3 $x [expr {$TY(L,A)-0.6}]
pm m3 [expr {$x-0.19}] [expr {$TY(L,A)-0.6}] [expr {$x+0.19}] $TY(L,A)
pm m4 [expr {$x-0.2}] [expr {($YA1+$YA2)/2}] [expr {$x+0.2}] [expr {$TY(L,A)-0.6}]
v4 $x [expr {($YA1+$YA2)/2}]
# INN to the INN header
set x [expr {$X0-1.5}]
v2 [expr {$x+0.5}] $TY(L,INN); track L INN [expr {$x+0.5}]
v3 $x $TY(L,INN)
pm m3 $x [expr {$TY(L,INN)-0.19}] [expr {$x+0.5}] [expr {$TY(L,INN)+0.19}]
pm m4 [expr {$x-0.2}] $YI1 [expr {$x+0.2}] $TY(L,INN)
# AGND to the dummy ring
set x -31.0
v2 $x $TY(L,AGND); track L AGND $x
pm m3 [expr {$x-0.2}] [expr {7*$PY+2.0}] [expr {$x+0.2}] $TY(L,AGND)
# OUT from CF0
track L OUT 6.6

# CG1 15 x 15 (NL, OUT), clear of the INN header
set XG 12.0
set YG 52.0
box [g $XG]um [g $YG]um [g $XG]um [g $YG]um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 CG1 w 15 l 15
v2 [expr {$XG+15.49}] [expr {$YG+0.6}]
pm m2 [expr {$XG+15.3}] $TY(L,OUT) [expr {$XG+15.68}] [expr {$YG+0.6}]
track L OUT [expr {$XG+15.49}]
# NL into CG1's top plate
set x [expr {$XG-1.4}]
track L NL $x
pm m2 [expr {$x-0.19}] $TY(L,NL) [expr {$x+0.19}] [expr {$YG+0.6}]
v2 $x [expr {$YG+0.6}]
v3 $x [expr {$YG+0.6}]
pm m3 [expr {$x-0.21}] [expr {$YG+0.3}] [expr {$x+0.21}] [expr {$YG+0.9}]
pm m4 $x [expr {$YG+0.4}] [expr {$XG+0.8}] [expr {$YG+0.8}]

# tracks over their taps' span
foreach key [array names XS] {
    lassign [split $key ,] b net
    set xs $XS($key)
    pm m2 [expr {[tcl::mathfunc::min {*}$xs]-0.18}] [expr {$TY($b,$net)-0.18}] [expr {[tcl::mathfunc::max {*}$xs]+0.18}] [expr {$TY($b,$net)+0.18}]
}

# ---- ports, then probed nets
set p 1
foreach {name layer x y} [list \
    VIN metal2 0.0 $YV  INN metal4 0.0 [expr {($YI1+$YI2)/2}]  OUT metal2 [expr {$XG+10}] $TY(L,OUT) \
    VREF metal2 [expr {$X0+3*$DP+1.2}] $TY(L,VREF)  AZ1 metal2 [expr {$X0+8*$DP}] $TY(G,AZ1) \
    G64 metal2 [expr {$X0+9*$DP}] $TY(G,G64)  AVDD metal2 [expr {$X0+9*$DP}] $TY(U,AVDD) \
    AGND metal2 [expr {$X0+5}] $TY(L,AGND)] {
    box [g $x]um [g $y]um [g $x]um [g $y]um
    label $name c $layer
    port make $p
    incr p
}
foreach {name layer x y} [list \
    AZ1B metal2 [expr {$X0+8*$DP}] $TY(G,AZ1B)  LB metal2 [expr {$X0+11*$DP}] $TY(G,LB) \
    LN metal2 [expr {$X0+13*$DP+1.2}] $TY(G,LN)  A metal5 0.0 [expr {($YA1+$YA2)/2}] \
    B metal3 0.0 $YB  NL metal2 [expr {$X0+15.5}] $TY(L,NL)] {
    box [g $x]um [g $y]um [g $x]um [g $y]um
    label $name c $layer
}

# ---- save
select top cell
writeall force {*}[cellname list children cap_array]
save cap_array
gds write $::env(GDS_OUT)
quit -noprompt
