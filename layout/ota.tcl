# Column amplifier OTA, drawn from the kit's device generators

foreach f [glob -nocomplain *.mag] { file delete $f }      ;# fresh cells
load ota -force
snap internal

# ---- helpers
proc f {v} { format %.3f $v }
proc rect {layer x1 y1 x2 y2} {
    box values [f [expr {min($x1,$x2)}]]um [f [expr {min($y1,$y2)}]]um \
        [f [expr {max($x1,$x2)}]]um [f [expr {max($y1,$y2)}]]um
    paint $layer
}
# straight wire, square ends
proc wire {layer w x1 y1 x2 y2} {
    set h [expr {$w/2.0}]
    rect $layer [expr {min($x1,$x2)-$h}] [expr {min($y1,$y2)-$h}] \
        [expr {max($x1,$x2)+$h}] [expr {max($y1,$y2)+$h}]
}
# vias, 0.05 um metal margin
proc via1 {x y} { wire metal1 0.36 $x $y $x $y; wire metal2 0.36 $x $y $x $y; wire via1 0.26 $x $y $x $y }
proc via2 {x y} { wire metal2 0.38 $x $y $x $y; wire metal3 0.38 $x $y $x $y; wire via2 0.28 $x $y $x $y }
proc via3 {x y} { wire metal3 0.42 $x $y $x $y; wire metal4 0.42 $x $y $x $y; wire via3 0.32 $x $y $x $y }
proc shift {dx dy} {
    if {$dx >= 0} { move e [f $dx]um } else { move w [f [expr {-$dx}]]um }
    if {$dy >= 0} { move n [f $dy]um } else { move s [f [expr {-$dy}]]um }
}
# kit device centred at x y
proc dev {inst device x y args} {
    box 0 0 0 0
    magic::gencell sky130::$device $inst {*}$args
    set fb [cellname property [instance list celldef $inst] FIXED_BBOX]
    select clear
    select cell $inst
    shift [expr {$x + [lindex $fb 0]/200.0}] [expr {$y + [lindex $fb 1]/200.0}]
    select clear
}
proc label_at {name layer x y {port 0}} {
    box values [f [expr {$x-0.05}]]um [f [expr {$y-0.05}]]um [f [expr {$x+0.05}]]um [f [expr {$y+0.05}]]um
    label $name c $layer
    if {$port} { port make }
}
# finger columns and gates, pitch L + 0.29
proc col {x0 nf p j} { expr {$x0 + ($j - $nf/2.0)*$p} }
proc gat {x0 nf p k} { expr {$x0 + ($k - ($nf+1)/2.0)*$p} }

# ---- rows and columns, um
set yPU 0.0       ;# VBP sources, 2/2 units
set yPI -7.985    ;# input pair
set yPC -8.985    ;# PMOS cascodes
set ya  -20.16    ;# mirror sinks
set yn  -20.66    ;# NMOS cascodes
set yr  -26.475   ;# degeneration resistors
set yG  -27.63    ;# AGND rail
set xB  15.17     ;# PMOS cascodes, D1 side at -x
set xN  13.0      ;# NMOS cascode centres
set xO  15.5      ;# OUT's drop to the load

# ---- VBP sources, 20 x 2/2, dummy ends
# drains: S1, TAIL x 7, S2
dev PU sky130_fd_pr__pfet_01v8 0 $yPU w 2 l 2 nf 20 topc 0 viagt 100
set p 2.29
for {set j 1} {$j <= 19} {incr j 2} {
    set x [col 0 20 $p $j]
    rect metal1 [expr {$x-0.115}] 1.18 [expr {$x+0.115}] 1.6      ;# sources to AVDD
}
foreach {j k} {0 1 20 20} {                                       ;# dummies to AVDD
    set x [col 0 20 $p $j]
    set g [gat 0 20 $p $k]
    set e [expr {$x < $g ? $x-0.115 : $x+0.115}]
    rect metal1 [expr {$x-0.115}] -1.255 [expr {$x+0.115}] 1.6
    rect metal1 $e -1.255 $g -1.025
}
rect metal1 [expr {[gat 0 20 $p 2]-0.98}] -1.255 [expr {[gat 0 20 $p 19]+0.98}] -1.025  ;# VBP
for {set j 2} {$j <= 18} {incr j 2} { via1 [col 0 20 $p $j] 0.18 }
wire metal2 0.4 [col 0 20 $p 4] 0.18 [col 0 20 $p 16] 0.18            ;# TAIL

# ---- input pair, AABBBBAA, dummy ends
# X1 fingers 2 3 8 9, X2 fingers 4 to 7
dev PI sky130_fd_pr__pfet_01v8_lvt 0 $yPI w 5 l 1 nf 10 viagt 100
set p 1.29
set yT [expr {$yPI+1.6}]
set yF1 [expr {$yPI+0.4}]
set yF2 [expr {$yPI-0.8}]
set yPt [expr {$yPI+2.82}]
set yPb [expr {$yPI-2.82}]
foreach j {0 1 3 5 7 9 10} { via1 [col 0 10 $p $j] $yT }
foreach j {2 8} { via1 [col 0 10 $p $j] $yF1 }
foreach j {4 6} { via1 [col 0 10 $p $j] $yF2 }
wire metal2 0.4 [col 0 10 $p 0] $yT [col 0 10 $p 10] $yT              ;# TAIL
wire metal2 0.4 [col 0 10 $p 2] $yF1 [col 0 10 $p 8] $yF1             ;# F1
wire metal2 0.4 [col 0 10 $p 4] $yF2 [col 0 10 $p 6] $yF2             ;# F2
foreach {j k} {0 1 10 10} {                                       ;# dummies to TAIL
    set x [col 0 10 $p $j]
    set g [gat 0 10 $p $k]
    set e [expr {$x < $g ? $x-0.115 : $x+0.115}]
    rect metal1 [expr {$x-0.115}] [expr {$yPI-2.5}] [expr {$x+0.115}] [expr {$yPb+0.115}]
    rect metal1 $e [expr {$yPb-0.115}] $g [expr {$yPb+0.115}]
}
rect metal1 [expr {[gat 0 10 $p 4]-0.48}] [expr {$yPt-0.115}] [expr {[gat 0 10 $p 7]+0.48}] [expr {$yPt+0.115}]  ;# INN
foreach {a b} {2 3 8 9} {
    rect metal1 [expr {[gat 0 10 $p $a]-0.48}] [expr {$yPb-0.115}] [expr {[gat 0 10 $p $b]+0.48}] [expr {$yPb+0.115}]
}
set yINP [expr {$yPb-0.1}]
via1 [col 0 10 $p 2] $yINP
via1 [col 0 10 $p 8] $yINP
wire metal2 0.4 [col 0 10 $p 2] $yINP [col 0 10 $p 8] $yINP         ;# INP
# tail to pair and its well
foreach x {-2.58 2.58} {
    wire metal2 0.4 $x 0.18 $x $yT
    via1 $x [expr {$yPI+3.33}]
}

# ---- PMOS cascodes, 4 x 7/2
set p 2.29
foreach {s X S D} {-1 XPC1 S1 D1 1 XPC2 S2 OUT} {
    set x0 [expr {$s*$xB}]
    dev $X sky130_fd_pr__pfet_01v8 $x0 $yPC w 7 l 2 nf 4 viagt 100
    set yS [expr {$yPC+2.5}]
    set yD [expr {$yPC-2.0}]
    set xs [col 0 20 2.29 [expr {$s < 0 ? 2 : 18}]]              ;# S1, S2 from the source row
    foreach j {1 3} { via1 [col $x0 4 $p $j] $yS }
    foreach j {0 2 4} { via1 [col $x0 4 $p $j] $yD }
    wire metal2 0.4 $xs 0.18 $xs $yS
    wire metal2 0.4 $xs $yS [col $x0 4 $p [expr {$s < 0 ? 3 : 1}]] $yS
    wire metal2 0.4 [col $x0 4 $p 0] $yD [col $x0 4 $p 4] $yD
    set yg [expr {$yPC-3.82}]
    rect metal1 [expr {[gat $x0 4 $p 1]-0.98}] [expr {$yg-0.115}] [expr {[gat $x0 4 $p 4]+0.98}] [expr {$yg+0.115}]
    rect metal1 [expr {$x0-0.15}] $yg [expr {$x0+0.15}] -14.5        ;# to VBPC
    via1 $x0 -14.5
    set xa [expr {$s*19.8}]                                         ;# n-well ring to AVDD
    via1 $xa 1.655
    via1 $xa [expr {$yPC+4.33}]
    wire metal2 0.4 $xa 1.655 $xa [expr {$yPC+4.33}]
}
wire metal2 0.4 [expr {-$xB}] -14.5 $xB -14.5                        ;# VBPC

# ---- mirror sinks, ABBA, 2 x 6.75/3 each
set units {-6.645 F1 R1 -2.215 F2 R2 2.215 R2 F2 6.645 R1 F1}
set yM(F1) [expr {$ya+2.0}]
set yM(F2) [expr {$ya+1.0}]
set yM(R1) [expr {$ya-1.0}]
set yM(R2) [expr {$ya-2.0}]
set i 0
foreach {x0 left right} $units {
    dev XN$i sky130_fd_pr__nfet_01v8 $x0 $ya w 6.75 l 3 nf 1 viagb 100
    via1 [expr {$x0-1.645}] $yM($left)
    via1 [expr {$x0+1.645}] $yM($right)
    incr i
}
set yD1 [expr {$ya+3.65}]
rect metal1 -10.8 [expr {$yD1-0.115}] 8.125 [expr {$yD1+0.115}]      ;# D1, the sinks' gates
rect metal1 -8.85 [expr {$ya-4.275}] 8.85 [expr {$ya-4.045}]         ;# ring to AGND, joined
wire metal2 0.4 -8.29 $yM(F1) 8.29 $yM(F1)                           ;# F1
wire metal2 0.4 -3.86 $yM(F2) 3.86 $yM(F2)                           ;# F2
wire metal2 0.4 -5.0 $yM(R1) 5.6 $yM(R1)                             ;# R1
wire metal2 0.4 -0.57 $yM(R2) 4.3 $yM(R2)                            ;# R2

# ---- NMOS cascodes, 2 x 8/1 (model bin)
set p 1.29
foreach {s X F D yF yD} [list -1 XNC1 F1 D1 $yM(F1) [expr {$ya+0.3}] \
                               1 XNC2 F2 OUT $yM(F2) [expr {$ya+2.7}]] {
    set x0 [expr {$s*$xN}]
    dev $X sky130_fd_pr__nfet_01v8 $x0 $yn w 8 l 1 nf 2 viagb 100
    via1 $x0 $yF
    foreach j {0 2} { via1 [col $x0 2 $p $j] $yD }
    wire metal2 0.4 [col $x0 2 $p 0] $yD [expr {$s < 0 ? -11.3 : $xO}] $yD
    set yg [expr {$yn+4.275}]
    rect metal1 [expr {[gat $x0 2 $p 1]-0.48}] [expr {$yg-0.115}] [expr {[gat $x0 2 $p 2]+0.48}] [expr {$yg+0.115}]
    rect metal1 [expr {$x0-0.15}] $yg [expr {$x0+0.15}] -15.3        ;# to VBNC
    via1 $x0 -15.3
    wire metal1 0.4 $x0 [expr {$yn-4.785}] $x0 $yG                  ;# ring to AGND
}
wire metal2 0.4 [expr {-$xN}] $yM(F1) -8.29 $yM(F1)                  ;# F1 to XNC1
wire metal2 0.4 3.86 $yM(F2) $xN $yM(F2)                             ;# F2 to XNC2
wire metal2 0.4 [expr {-$xN}] -15.3 $xN -15.3                         ;# VBNC

# ---- fold nodes down, metal3
foreach x {-3.2 3.2} { via2 $x $yF1; wire metal3 0.4 $x $yF1 $x $yM(F1); via2 $x $yM(F1) }
foreach x {-0.6 0.6} { via2 $x $yF2; wire metal3 0.4 $x $yF2 $x $yM(F2); via2 $x $yM(F2) }

# ---- D1
set yPD [expr {$yPC-2.0}]
via2 -11.3 $yPD
wire metal3 0.4 -11.3 $yPD -11.3 [expr {$ya+0.3}]
via2 -11.3 [expr {$ya+0.3}]
via2 -11.3 $yD1
wire metal2 0.38 -11.3 $yD1 -10.8 $yD1
via1 -10.8 $yD1

# ---- degeneration resistors, one ring
# R1 upper, R2 lower
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 XRS l 8 nx 2 viagl 100 viagr 100 viagt 100 viagb 100
select clear
select cell XRS
rotate 90
select cell XRS
set bb [box values]
shift [expr {0 - ([lindex $bb 0]+[lindex $bb 2])/400.0}] [expr {$yr - ([lindex $bb 1]+[lindex $bb 3])/400.0}]
select clear
set yR1 [expr {$yr+0.415}]
set yR2 [expr {$yr-0.415}]
wire metal2 0.4 5.6 $yM(R1) 5.6 $yR1
via1 5.6 $yR1
wire metal2 0.4 4.3 $yM(R2) 4.3 $yR2
via1 4.3 $yR2
rect metal1 -6.76 [expr {$yr-0.54}] -5.9 [expr {$yr+0.54}]           ;# left ends to the ring
rect metal1 -6.76 [expr {$yr+1.04}] 6.76 [expr {$yr+1.27}]           ;# ring corners filled
foreach x {-6.0 6.0} { wire metal1 0.4 $x [expr {$ya-4.16}] $x [expr {$yr+1.155}] }

# ---- output load, top plate on OUT
set xc 20.93
set yc -24.5
dev XCL sky130_fd_pr__cap_mim_m3_1 $xc $yc w 6 l 6
set yPD [expr {$yPC-2.0}]
via2 $xO $yPD
wire metal3 0.4 $xO $yPD $xO $yc
via2 $xO [expr {$ya+2.7}]
via3 $xO $yc
wire metal4 0.6 $xO $yc [expr {$xc-3.0}] $yc
rect metal3 [expr {$xc+1.4}] -28.9 [expr {$xc+2.4}] [expr {$yc-3.1}]
via2 [expr {$xc+1.8}] -28.6
wire metal2 0.4 [expr {$xc+1.8}] -28.6 [expr {$xc+1.8}] $yG
via1 [expr {$xc+1.8}] $yG

# ---- AGND rail, labels and ports
rect metal1 -23.47 [expr {$yG-0.3}] 23.47 [expr {$yG+0.3}]
rect metal2 -22.0 -26.3 -21.4 -25.7                                  ;# VBN, unused
label_at VBN metal2 -21.7 -26.0 1
label_at AVDD metal1 0 1.655 1
label_at AGND metal1 0 $yG 1
label_at VBP metal1 0 -1.14 1
label_at INN metal1 0 $yPt 1
label_at INP metal2 0 $yINP 1
label_at VBPC metal2 0 -14.5 1
label_at VBNC metal2 0 -15.3 1
label_at OUT metal3 $xO -21.0 1
label_at TAIL metal2 0 0.18
label_at D1 metal3 -11.3 -14.0

# ---- save
select top cell
writeall force {*}[cellname list children ota]
save ota
gds write $::env(GDS_OUT)
quit -noprompt
