# Pixel pair: two 4T pixels mirrored about one n-well on COL
set top pixel_pair
# cells are build output: start from none
file delete {*}[glob -nocomplain *.mag]
load $top
snap internal
drc off

# place a kit device with its gate centre at (x, y) um; flip mirrors it
proc place {inst dev x y flip args} {
    box values 200um 200um 200um 200um
    magic::gencell sky130::$dev $inst guard 0 {*}$args
    select cell $inst
    if {$flip} {sideways}
    select cell $inst
    lassign [box values] llx lly
    select clear
    select area [expr {[string match *pfet* $dev] ? "pfet" : "nfet"}]
    lassign [select bbox] gx1 gy1 gx2 gy2
    select clear
    select cell $inst
    move to [expr {round($x*200 - ($gx1+$gx2)/2.0 + $llx)}] [expr {round($y*200 - ($gy1+$gy2)/2.0 + $lly)}]
    select clear
}
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
# the same shape on both sides of the axis x = 0
proc pair {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}
proc via1 {x y} {
    foreach {l d} {m1 0.18 m2 0.18 via1 0.13} {
        rect $l [expr {$x-$d}] [expr {$y-$d}] [expr {$x+$d}] [expr {$y+$d}]
    }
}
# a labelled shape, a port unless told
proc pin {name layer x1 y1 x2 y2 {port 1}} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    if {$port} {port make}
}

# rows: n-well at y = 0, FD capacitors below it, TX and RST below them
set wcf 0.8    ;# FD capacitor W, as in the schematic
set yc [expr {-1.40 - $wcf/2}]
set yn [expr {-2.40 - $wcf}]
proc dy {d} {expr {$::yn + $d}}

set P sky130_fd_pr__pfet_01v8
set N sky130_fd_pr__nfet_01v8
foreach {s f} {B 0 A 1} {
    set k [expr {$f ? -1 : 1}]
    # n-well row: COL | RS | S | SF | AGND
    place xrs$s $P [expr {$k*0.5}]   0 $f w 1.5 l 0.15 topc 1 botc 0 viadrn 0 viasrc 0 viagate 100 gate_to_polycont 0.36
    place xsf$s $P [expr {$k*0.955}] 0 $f w 1.5 l 0.18 topc 0 botc 0 viadrn 0 viasrc 100
    # FD capacitor, its gate joined to the follower's, AGND shared on the axis
    place xcf$s $N [expr {$k*0.57}] $yc $f w $wcf l 0.85 topc 0 botc 1 viadrn 100 viasrc 100 viagate 0
    # VRST | RST | FD | TX | PD
    place xrst$s $N [expr {$k*0.5}]   $yn $f w 0.42 l 0.15 topc 0 botc 1 viadrn 100 viasrc 0 viagate 100 gate_to_polycont 0.68
    place xtx$s  $N [expr {$k*1.115}] $yn $f w 0.42 l 0.5  topc 0 botc 1 viadrn 0 viasrc 100 viagate 100
}

# n-well on COL, its tap above the axis
rect nwell -1.515 -1.06 1.515 1.37
rect nsd -0.21 1.02 0.21 1.19
rect nsc -0.085 1.02 0.085 1.19
rect li -0.085 0.60 0.085 1.27
rect li -0.365 0.60 0.365 0.77

# FD: follower gate into the capacitor gate, its pad strapped to the diffusion
pair poly 0.80 -1.30 1.045 -0.86
pin FDA li -0.805 [dy 0.23] -0.635 [dy 0.65] 0
pin FDB li 0.635 [dy 0.23] 0.805 [dy 0.65] 0

# AGND: follower drains to the FD capacitors, substrate taps, one line
pair m1 1.075 -1.45 1.255 -0.70
rect m1 -0.115 -1.45 0.115 -0.40
foreach x {-1.64 1.64} {
    box values [expr {$x-0.085}]um [expr {$yc-0.215}]um [expr {$x+0.085}]um [expr {$yc+0.215}]um
    sky130::subconn_draw
}
pair li 1.055 [expr {$yc-0.085}] 1.555 [expr {$yc+0.085}]
foreach x {-1.19 0 1.19} {via1 $x -0.45}

# COL line from the tap
rect mcon -0.085 1.02 0.085 1.19
via1 0 1.105

# ports in the schematic's order
pin COL m2 -1.80 0.925 1.80 1.285
pin PDA m1 -1.625 [dy -0.21] -1.395 [dy 0.21]
pin PDB m1 1.395 [dy -0.21] 1.625 [dy 0.21]
pin TXA m1 -1.345 [dy -0.60] -0.885 [dy -0.37]
pin TXB m1 0.885 [dy -0.60] 1.345 [dy -0.37]
pin RSTA m1 -0.645 [dy -1.00] -0.355 [dy -0.70]
pin RSTB m1 0.355 [dy -1.00] 0.645 [dy -0.70]
pin RSA_N m1 -0.645 0.995 -0.355 1.30
pin RSB_N m1 0.355 0.995 0.645 1.30
pin VRST m1 -0.395 [dy -0.21] 0.395 [dy 0.21]
pin AGND m2 -1.80 -0.63 1.80 -0.27

# Magic's own check in the log, then the cells and the GDS
select top cell
drc on
drc check
drc catchup
puts "DRC count: [drc list count total]"
writeall force {*}[cellname list children $top]
save $top
gds write $::env(GDS_OUT)
quit -noprompt
