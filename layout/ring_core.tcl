cellname create ring_core
load ring_core
units microns

proc r {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# a node wire, whose centre-line length is summed per node
proc wire {node layer x1 y1 x2 y2} {
    global drawn
    r $layer $x1 $y1 $x2 $y2
    set drawn($node) [expr {$drawn($node) + max(abs($x2 - $x1), abs($y2 - $y1))}]
}

# a rectangle of half width dx and half height dy about x y
proc centred {layer x y dx dy} {
    r $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

proc via1 {x y} {
    centred m1 $x $y 0.13 0.16
    centred m2 $x $y 0.16 0.13
    centred via1 $x $y 0.13 0.13
}

# m3 pads are stretched to the m3 minimum area
proc via2 {x y} {
    centred m2 $x $y 0.185 0.14
    centred m3 $x $y 0.2 0.35
    centred via2 $x $y 0.14 0.14
}

proc via3 {x y} {
    centred m3 $x $y 0.2 0.35
    centred m4 $x $y 0.2 0.2
    centred via3 $x $y 0.16 0.16
}

proc mcon {x y} {
    centred li $x $y 0.085 0.085
    centred m1 $x $y 0.145 0.145
    centred mcon $x $y 0.085 0.085
}

# a kit device generator cell, centred on x y
proc device {name type x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$type $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {$x - ($x1 + $x2) / 2.0}]
    set dy [expr {$y - ($y1 + $y2) / 2.0}]
    move [expr {$dx < 0 ? "w" : "e"}] [format %.3fum [expr {abs($dx)}]]
    move [expr {$dy < 0 ? "s" : "n"}] [format %.3fum [expr {abs($dy)}]]
    select clear
}

proc pin {name layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make
}

# gate contacts stay in li so that drain metal can cross them, and the offsets below follow
# the kit generator's geometry for these sizes
set nodes 5
set mos {l 0.15 guard 0 viagate 0}
set keeper {w 0.42 l 1 nf 1 guard 0 viagate 0}

# tile k holds stage k above bank k, in the folded order 0 4 1 3 2 that keeps ring neighbours
# within two tiles of each other
set pitch 14.5
array set slot {0 0 4 1 1 2 3 3 2 4}
set right [expr {($nodes - 1) * $pitch}]
set yn 0.0
set yp 5.3
set yd -3.9
set ycap -19.2
array set line {connect2 -5.5 connect1 -6.1 connect0 -6.7 keep2 -7.3 keep1 -7.9 keep0 -8.5}
for {set k 0} {$k < $nodes} {incr k} {
    set track($k) [expr {0.6 + 1.2 * $k}]
    set drawn($k) 0.0
}

# rails, taps and the ring n-well
r nwell 0.4 [expr {$yp - 3.2}] [expr {$right + 4.8}] [expr {$yp + 4.3}]
r nsd 0.6 [expr {$yp + 3.55}] [expr {$right + 4.6}] [expr {$yp + 3.95}]
r li 0.6 [expr {$yp + 3.6}] [expr {$right + 4.6}] [expr {$yp + 3.9}]
r nsc 0.8 [expr {$yp + 3.665}] [expr {$right + 4.4}] [expr {$yp + 3.835}]
r m1 0.0 [expr {$yp + 3.45}] [expr {$right + 5.0}] [expr {$yp + 4.05}]
r mcon 0.8 [expr {$yp + 3.665}] [expr {$right + 4.4}] [expr {$yp + 3.835}]
r psd 0.3 -2.55 [expr {$right + 13.7}] -2.15
r li 0.3 -2.5 [expr {$right + 13.7}] -2.2
r psc 0.5 -2.435 [expr {$right + 13.5}] -2.265
r m1 -10.0 -2.65 [expr {$right + 14.0}] -2.05
r mcon 0.5 -2.435 [expr {$right + 13.5}] -2.265

# node tracks over the stages, each between two vss shields
# gate straps and node straps cross all five tracks, so every node has the same drawn length
for {set k 0} {$k < $nodes} {incr k} {
    wire $k m2 0.1 [expr {$track($k) - 0.15}] [expr {$right + 5.8}] [expr {$track($k) + 0.15}]
}
r m1 -0.45 -2.6 -0.15 [expr {$track(4) + 0.76}]
for {set j 0} {$j <= $nodes} {incr j} {
    set y [expr {$track(0) - 0.6 + 1.2 * $j}]
    r m2 -0.6 [expr {$y - 0.15}] [expr {$right + 5.8}] [expr {$y + 0.15}]
    via1 -0.3 $y
}

# band lines
foreach name [array names line] {
    r m2 -8.5 [expr {$line($name) - 0.15}] [expr {$right + 13.3}] [expr {$line($name) + 0.15}]
}

for {set k 0} {$k < $nodes} {incr k} {
    set x [expr {$slot($k) * $pitch}]
    set xs [expr {$x + 2.6}]
    set direct [expr {($k + 1) % $nodes}]
    set skip [expr {($k + 2) % $nodes}]

    # stage k, regions s d s f s f s f for two direct and five feedforward fingers
    # poly bars join the gates, whose contacts alternate top and bottom at this length
    device n$k sky130_fd_pr__nfet_01v8 $xs $yn w 2.7 nf 7 {*}$mos
    device p$k sky130_fd_pr__pfet_01v8 $xs $yp w 5.4 nf 7 {*}$mos
    r poly [expr {$xs - 1.515}] 1.46 [expr {$xs + 1.515}] 1.79
    r poly [expr {$xs - 1.515}] [expr {$yp - 3.185}] [expr {$xs + 1.515}] [expr {$yp - 2.83}]
    r li [expr {$xs - 2.35}] 1.54 [expr {$xs + 1.125}] 1.71
    r li [expr {$xs - 2.35}] [expr {$yp - 3.105}] [expr {$xs + 1.605}] [expr {$yp - 2.935}]
    r li [expr {$xs - 2.35}] 1.46 [expr {$xs - 2.02}] 1.79
    r li [expr {$xs - 2.35}] [expr {$yp - 3.185}] [expr {$xs - 2.02}] [expr {$yp - 2.855}]
    mcon [expr {$xs - 2.185}] 1.625
    mcon [expr {$xs - 2.185}] [expr {$yp - 3.02}]
    wire $k m1 [expr {$xs - 2.335}] [expr {$track(0) - 0.16}] [expr {$xs - 2.035}] [expr {$track(4) + 0.16}]
    via1 [expr {$xs - 2.185}] $track($k)
    for {set i 0} {$i < 8} {incr i} {
        set xr [expr {$xs - 1.68 + 0.48 * $i}]
        if {$i % 2 == 0} {
            r m1 [expr {$xr - 0.115}] -2.1 [expr {$xr + 0.115}] -1.3
            r m1 [expr {$xr - 0.115}] [expr {$yp + 2.65}] [expr {$xr + 0.115}] [expr {$yp + 3.5}]
        } else {
            set node [expr {$i == 1 ? $direct : $skip}]
            wire $node m1 [expr {$xr - 0.115}] 1.3 [expr {$xr + 0.115}] [expr {$yp - 2.65}]
            via1 $xr $track($node)
        }
    }

    # switches and keepers, gates down to the band lines
    device sw2_$k sky130_fd_pr__nfet_01v8 [expr {$x + 1.6}] $yd w 1 nf 4 {*}$mos
    device sw1_$k sky130_fd_pr__nfet_01v8 [expr {$x + 7.0}] $yd w 1 nf 2 {*}$mos
    device sw0_$k sky130_fd_pr__nfet_01v8 [expr {$x + 12.95}] $yd w 1 nf 1 {*}$mos
    device keep2_$k sky130_fd_pr__nfet_01v8 [expr {$x + 4.0}] $yd {*}$keeper
    device keep1_$k sky130_fd_pr__nfet_01v8 [expr {$x + 9.0}] $yd {*}$keeper
    device keep0_$k sky130_fd_pr__nfet_01v8 [expr {$x + 11.2}] $yd {*}$keeper
    r poly [expr {$x + 0.805}] [expr {$yd - 0.94}] [expr {$x + 2.395}] [expr {$yd - 0.61}]
    r poly [expr {$x + 6.685}] [expr {$yd - 0.94}] [expr {$x + 7.315}] [expr {$yd - 0.61}]
    foreach {xg name top} [list 0.88 connect2 0.69 6.76 connect1 0.69 12.95 connect0 0.69 \
            4.0 keep2 0.4 9.0 keep1 0.4 11.2 keep0 0.4] {
        set xg [expr {$x + $xg}]
        set yc [expr {$yd - $top - 0.55}]
        r li [expr {$xg - 0.085}] [expr {$yc - 0.1}] [expr {$xg + 0.085}] [expr {$yd - $top}]
        mcon $xg $yc
        r m1 [expr {$xg - 0.15}] [expr {$line($name) - 0.16}] [expr {$xg + 0.15}] $yc
        via1 $xg $line($name)
    }
    foreach xr {0.64 1.6 2.56 6.52 7.48 13.17} {
        r m1 [expr {$x + $xr - 0.115}] -2.6 [expr {$x + $xr + 0.115}] [expr {$yd + 0.45}]
    }

    # bottom plates from the switch drains and keeper sources, in m3
    foreach {x1 x2 xv} {1.12 3.355 2.75 7.0 8.355 7.7 11.845 12.73 13.09} {
        r m2 [expr {$x + $x1 - 0.185}] [expr {$yd - 0.13}] [expr {$x + max($x2, $xv) + 0.185}] [expr {$yd + 0.13}]
        via1 [expr {$x + $x1}] $yd
        via1 [expr {$x + $x2}] $yd
        via2 [expr {$x + $xv}] $yd
    }
    via1 [expr {$x + 2.08}] $yd
    r m3 [expr {$x + 2.6}] -9.0 [expr {$x + 2.9}] $yd
    r m3 [expr {$x + 7.55}] -9.0 [expr {$x + 7.85}] $yd
    r m3 [expr {$x + 12.94}] -21.95 [expr {$x + 13.24}] $yd
    r m3 [expr {$x + 12.3}] -21.95 [expr {$x + 13.24}] -21.45

    # keeper drains up to the node
    wire $k m1 [expr {$x + 9.53}] [expr {$yd - 0.15}] [expr {$x + 10.67}] [expr {$yd + 0.15}]
    foreach xv {4.645 10.1} {
        via1 [expr {$x + $xv}] $yd
        via2 [expr {$x + $xv}] $yd
        via3 [expr {$x + $xv}] $yd
    }
    wire $k m4 [expr {$x + 4.45}] [expr {$yd - 0.25}] [expr {$x + 10.3}] [expr {$yd + 0.25}]

    # MIM units, bit 2 in the left column and bits 1 and 0 in the right
    device cap2_$k sky130_fd_pr__cap_mim_m3_1 [expr {$x + 2.83}] $ycap w 3.8 l 3.8 ny 4
    device cap1_$k sky130_fd_pr__cap_mim_m3_1 [expr {$x + 9.65}] [expr {$ycap + 5.48}] w 3.72 l 3.72 ny 2
    device cap0_$k sky130_fd_pr__cap_mim_m3_1 [expr {$x + 9.65}] [expr {$ycap - 2.5}] w 3.69 l 3.69
    wire $k m4 [expr {$x + 8.66}] -20.2 [expr {$x + 9.18}] -19.0
    wire $k m4 [expr {$x + 1.84}] -8.6 [expr {$x + 2.36}] -7.55
    wire $k m4 [expr {$x + 8.66}] -8.6 [expr {$x + 9.18}] -7.55
    wire $k m4 [expr {$x + 1.84}] -8.05 [expr {$x + 9.18}] -7.55

    # node strap up to the track
    wire $k m4 [expr {$x + 5.0}] -8.05 [expr {$x + 5.5}] [expr {$track(4) + 0.4}]
    via3 [expr {$x + 5.25}] $track($k)
    via2 [expr {$x + 5.25}] $track($k)
}

# band decode, cells upside down under the vss rail
set xd -10.0
box values [format %.3fum $xd] -5.07um [format %.3fum $xd] -5.07um
getcell sky130_fd_sc_hd__tapvpwrvgnd_1 v
for {set b 0} {$b < 3} {incr b} {
    set xb [expr {$xd + 0.46 + 2.76 * $b}]
    box values [format %.3fum $xb] -5.07um [format %.3fum $xb] -5.07um
    getcell sky130_fd_sc_hd__inv_1 v
    identify xconnect$b
    box values [format %.3fum [expr {$xb + 1.38}]] -5.07um [format %.3fum [expr {$xb + 1.38}]] -5.07um
    getcell sky130_fd_sc_hd__inv_1 v
    identify xkeep$b

    # band pin, connect(b) on into keep(b), and both down to their lines
    mcon [expr {$xb + 0.485}] -3.51
    set band($b) [list [expr {$xb + 0.355}] -3.65 [expr {$xb + 0.615}] -3.36]
    mcon [expr {$xb + 0.935}] -3.54
    mcon [expr {$xb + 1.865}] -3.51
    r m1 [expr {$xb + 0.805}] -3.65 [expr {$xb + 1.995}] -3.36
    mcon [expr {$xb + 2.315}] -3.54
    foreach {xv name} [list [expr {$xb + 1.4}] connect$b [expr {$xb + 2.315}] keep$b] {
        via1 $xv -3.52
        via2 $xv -3.52
        r m3 [expr {$xv - 0.15}] [expr {$line($name) - 0.35}] [expr {$xv + 0.15}] -3.52
        via2 $xv $line($name)
    }
}

# ports, in the order of the schematic
pin vring m1 0.0 [expr {$yp + 3.45}] 1.0 [expr {$yp + 4.05}]
for {set b 0} {$b < 3} {incr b} { pin band$b m1 {*}$band($b) }
for {set k 0} {$k < $nodes} {incr k} {
    pin ph$k m2 0.1 [expr {$track($k) - 0.15}] 0.5 [expr {$track($k) + 0.15}]
}
pin vdd m1 -10.0 -5.31 -9.54 -4.83
pin vss m1 -10.0 -2.65 -9.0 -2.05

for {set k 0} {$k < $nodes} {incr k} {
    puts [format "drawn length of ph%d: %.2f um" $k $drawn($k)]
}
select top cell
file mkdir build/layout
gds write build/layout/ring_core.gds
quit -noprompt
