# cesint_core layout

# Drawing helpers

proc f {v} {return [format %.3fum $v]}

proc rect {layer x1 y1 x2 y2} {
    box values [f [expr {min($x1,$x2)}]] [f [expr {min($y1,$y2)}]] \
        [f [expr {max($x1,$x2)}]] [f [expr {max($y1,$y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {w 0.26}} {
    rect $layer $x1 [expr {$y - $w/2}] $x2 [expr {$y + $w/2}]
}

proc vwire {layer x y1 y2 {w 0.26}} {
    rect $layer [expr {$x - $w/2}] $y1 [expr {$x + $w/2}] $y2
}

# vias centred on a point, metal first so the cut keeps both layers
proc via1 {x y} {
    rect m1 [expr {$x-0.13}] [expr {$y-0.23}] [expr {$x+0.13}] [expr {$y+0.23}]
    rect m2 [expr {$x-0.23}] [expr {$y-0.13}] [expr {$x+0.23}] [expr {$y+0.13}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x-0.24}] [expr {$y-0.14}] [expr {$x+0.24}] [expr {$y+0.14}]
    rect m3 [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.19}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x-0.21}] [expr {$y-0.21}] [expr {$x+0.21}] [expr {$y+0.21}]
    rect m4 [expr {$x-0.21}] [expr {$y-0.21}] [expr {$x+0.21}] [expr {$y+0.21}]
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}

# m1 to m3 on one spot
proc via12 {x y} {via1 $x $y; via2 $x $y}

proc pin {name layer x y {use signal}} {
    set h [expr {$layer eq "m3" ? 0.25 : 0.13}]
    rect $layer [expr {$x-0.25}] [expr {$y-$h}] [expr {$x+0.25}] [expr {$y+$h}]
    label $name c $layer
    port make
    port use $use
}

proc inner {name layer x y} {
    box values [f $x] [f $y] [f $x] [f $y]
    label $name c $layer
}

# Devices from the kit's generators

proc place {cell name x y orient} {
    box position 0 0
    getcell $cell $orient child 0 0 parent [f $x] [f $y]
    identify $name
}

# MOSFET centred on (x, y), w the total width; strips, gate pads and ring
# follow the generator's pitch of l + 0.29 um. Gates shorter than 0.26 um
# with several fingers get their contacts alternately below (even fingers)
# and above (odd fingers), at a pitch of 0.48 um.
proc mos {name type w l nf x y args} {
    global dev
    set fw [expr {double($w) / $nf}]
    set cell [magic::gencell_makecell sky130::$type w $fw l $l nf $nf \
        viagl 100 viagr 100 {*}$args]
    place $cell $name $x $y 0
    set intc [expr {$l < 0.26 && $nf > 1}]
    set pitch [expr {$intc ? 0.48 : $l + 0.29}]
    set gap [expr {[string match *pfet* $type] ? 0.32 : 0.275}]
    set dev($name,x) $x
    set dev($name,y) $y
    set dev($name,nf) $nf
    set dev($name,intc) $intc
    set dev($name,pitch) $pitch
    set dev($name,gy) [expr {$fw / 2 + $gap}]
    set dev($name,pad) [expr {max($l/2 - 0.02, 0.145)}]
    scan [cellname list property $cell FIXED_BBOX] "%d %d %d %d" x1 y1 x2 y2
    set dev($name,rx) [expr {$x2 * 0.005}]
    set dev($name,ry) [expr {$y2 * 0.005}]

    # short gates leave pads under the minimum m1 area
    if {$l < 0.4} {
        for {set k 0} {$k < $nf} {incr k} {
            foreach s {1 -1} {
                if {$intc && ($s > 0) != ($k % 2 == 1)} continue
                set yp [expr {$y + $s * $dev($name,gy)}]
                rect m1 [expr {[gx $name $k] - $dev($name,pad)}] [expr {$yp - $s * 0.115}] \
                    [expr {[gx $name $k] + $dev($name,pad)}] [expr {$yp + $s * 0.245}]
            }
        }
    }
}

# strip k of a device, 0 at the left
proc sd {name k} {
    global dev
    return [expr {$dev($name,x) + ($k - $dev($name,nf) / 2.0) * $dev($name,pitch)}]
}

proc gx {name k} {
    global dev
    return [expr {$dev($name,x) + ($k - ($dev($name,nf) - 1) / 2.0) * $dev($name,pitch)}]
}

proc ring {name side} {
    global dev
    switch $side {
        l {return [expr {$dev($name,x) - $dev($name,rx)}]}
        r {return [expr {$dev($name,x) + $dev($name,rx)}]}
        t {return [expr {$dev($name,y) + $dev($name,ry)}]}
        b {return [expr {$dev($name,y) - $dev($name,ry)}]}
    }
}

# gate pads joined and taken out past the ring to a via at y
proc gate {name side y} {
    global dev
    set s [expr {$side eq "t" ? 1 : -1}]
    set yp [expr {$dev($name,y) + $s * $dev($name,gy)}]
    set n $dev($name,nf)
    if {$n > 1} {
        rect m1 [expr {[gx $name 0] - $dev($name,pad)}] [expr {$yp - $s * 0.115}] \
            [expr {[gx $name [expr {$n-1}]] + $dev($name,pad)}] [expr {$yp + $s * 0.245}]
    }
    set xc [gx $name [expr {$n / 2}]]
    if {$n % 2 == 0} {set xc [expr {([gx $name [expr {$n/2-1}]] + [gx $name [expr {$n/2}]]) / 2}]}
    vwire m1 $xc $yp $y
    via1 $xc $y
    return $xc
}

# strip k tied to the ring beside it
proc tie {name k} {
    global dev
    set x [sd $name $k]
    set r [ring $name [expr {$k == 0 ? "l" : "r"}]]
    hwire m1 $dev($name,y) $x $r 0.3
}

# MIM capacitor centred on (x, y): top plate on m4, bottom plate on m3
# with its via3 strip on the right (on the left when turned by 180)
proc mim {name w l x y orient} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    place $cell $name $x $y $orient
}

# Front end

set nfet sky130_fd_pr__nfet_01v8
set nlvt sky130_fd_pr__nfet_01v8_lvt
set plvt sky130_fd_pr__pfet_01v8_lvt
set nnvt sky130_fd_pr__nfet_03v3_nvt

# Rows and tracks
#
# Devices sit in two rows, the sink at y 12 and the pixel and set point at
# y 32, with the capacitors above. Nets cross the rows on m2 tracks and
# join rows on m3.
set ::left 0.5

# set point at the far left, so BP stays away from A and B
proc setpoint {} {
    global nfet nlvt plvt
    mim xsp.CSP 14 14 9 58 180
    mos xsp.MSN $nlvt 8 0.15 1 3.5 32
    mos xsp.MSP $plvt 12 0.35 2 8.5 32
    mos xsp.MSG $nfet 1 0.15 1 13.5 32

    # gates to the left edge, above the sampler's tracks
    foreach {d y p} {xsp.MSN 38.4 INJ xsp.MSP 41.4 INJB xsp.MSG 42.0 HOLD} {
        set g [gate $d t $y]
        hwire m2 $y $::left $g
        pin $p m2 $::left $y
    }

    # BP up to the bottom plate
    foreach {d k} {xsp.MSN 0 xsp.MSP 1 xsp.MSG 1} {via1 [sd $d $k] 32.25}
    hwire m2 32.25 [sd xsp.MSN 0] [sd xsp.MSG 1]
    via2 11.0 32.25
    vwire m3 11.0 32.25 51.2 0.4
    inner BP m3 11.0 40

    # VSP from the left edge
    foreach {d k} {xsp.MSN 1 xsp.MSP 0 xsp.MSP 2} {via1 [sd $d $k] 31.75}
    hwire m2 31.75 $::left [sd xsp.MSP 2]
    pin VSP m2 $::left 31.75

    # supplies
    tie xsp.MSG 0
    via1 [ring xsp.MSN r] 31.0
    via1 [ring xsp.MSG l] 31.0
    via1 [ring xsp.MSG r] 31.0
    via1 [ring xsp.MSP l] 33.0
    via1 [ring xsp.MSP r] 33.0
}

# pixel under Cint, follower drains and reset switch on VDD
proc pixel {} {
    global nfet nlvt nnvt
    mim xpix.CINT 22.2 22.2 31 54 0
    mos xpix.MCLR $nfet 1 0.5 1 21 32
    mos xpix.MRST $nlvt 3 0.5 1 24.5 32
    mos xpix.MF $nnvt 16 0.9 4 30.5 32
    mos xpix.MSEL $nlvt 1 0.5 1 36 32

    # PD from the top plates down to the row
    rect m4 16.0 52.0 19.9 64.0
    vwire m4 26.5 40.8 43.6 0.6
    via3 26.5 41.0
    vwire m3 26.5 15.0 41.0 0.4
    via2 26.5 32.25
    via1 [sd xpix.MCLR 1] 32.25
    via1 [sd xpix.MRST 0] 32.25
    hwire m2 32.25 [sd xpix.MCLR 1] 26.5
    set g [gate xpix.MF t 35.6]
    hwire m2 35.6 26.5 $g
    via2 26.5 35.6
    pin PD m3 26.5 39.5

    # VDD drains, and the rail on to the sampler
    foreach {d k} {xpix.MRST 1 xpix.MF 1 xpix.MF 3} {via1 [sd $d $k] 33.0}
    hwire m2 33.0 $::left 47.2
    pin VDD m2 $::left 33.0 power

    # COL from the follower to the select switch and on to the sampler
    foreach {d k} {xpix.MF 0 xpix.MF 2 xpix.MF 4 xpix.MSEL 0} {via1 [sd $d $k] 31.75}
    hwire m2 31.75 [sd xpix.MF 0] 46.0
    inner COL m2 40.0 31.75

    # SNK down to the sink
    via1 [sd xpix.MSEL 1] 32.25
    hwire m2 32.25 [sd xpix.MSEL 1] 38.0
    via2 38.0 32.25
    vwire m3 38.0 14.0 32.25 0.4
    inner SNK m3 38.0 25.0

    # controls to the left edge
    foreach {d y p} {xpix.MRST 36.6 RST xpix.MCLR 37.2 CLR xpix.MSEL 37.8 SEL} {
        set g [gate $d t $y]
        hwire m2 $y $::left $g
        pin $p m2 $::left $y
    }

    # VSS: clamp source, rings and Cint's bottom plate
    tie xpix.MCLR 0
    foreach d {xpix.MCLR xpix.MRST xpix.MF xpix.MSEL} {
        via1 [ring $d l] 31.0
        via1 [ring $d r] 31.0
    }
    vwire m3 40.0 31.0 43.0 0.4
    via2 40.0 31.0
}

# sink row: enable switches, the mirror's units side by side, the
# conditioning switch and its steering switch
proc sink {} {
    global nfet nlvt
    mos xsnk.MBEN $nlvt 3 0.5 1 4 12
    mos xsnk.MOFF $nfet 0.42 0.5 1 7.5 12
    set p 6.03  ;# unit rings 0.6 um apart
    set x0 12.5
    mos xsnk.MD $nfet 10 4 1 $x0 12
    mos xsnk.MS $nfet 10 4 1 [expr {$x0 + $p}] 12
    mos xsnk.MC $nfet 4 4 1 [expr {$x0 + 2*$p}] 12
    mos xsnk.MP $nfet 5 4 1 [expr {$x0 + 3*$p}] 12
    mos xsnk.MCSW $nfet 0.42 0.5 1 35.3 12
    mos xsnk.MCSV $nfet 0.42 0.5 1 37.8 12

    # NB: enable switch, off switch, diode and every mirror gate
    foreach {d k} {xsnk.MBEN 0 xsnk.MOFF 1 xsnk.MD 1} {via1 [sd $d $k] 12.0}
    hwire m2 12.0 [sd xsnk.MBEN 0] [sd xsnk.MD 1]
    via2 [sd xsnk.MD 1] 12.0
    vwire m3 [sd xsnk.MD 1] 12.0 18.6 0.4
    via2 [sd xsnk.MD 1] 18.6
    set g1 [gate xsnk.MD t 18.6]
    foreach d {xsnk.MS xsnk.MC} {gate $d t 18.6}
    set g2 [gate xsnk.MP t 18.6]
    hwire m2 18.6 $g1 $g2

    # NC: the unit, the conditioning switch and its steering switch to VDD
    via1 [sd xsnk.MC 1] 13.5
    hwire m2 13.5 [sd xsnk.MC 1] 36.35
    via2 36.35 13.5
    vwire m3 36.35 12.0 13.5 0.4
    via2 36.35 12.0
    via1 [sd xsnk.MCSW 1] 12.0
    via1 [sd xsnk.MCSV 0] 12.0
    hwire m2 12.0 [sd xsnk.MCSW 1] [sd xsnk.MCSV 0]

    # PD into the conditioning switch
    hwire m2 15.0 26.5 34.2
    via2 26.5 15.0
    via2 34.2 15.0
    vwire m3 34.2 12.0 15.0 0.4
    via2 34.2 12.0
    via1 [sd xsnk.MCSW 0] 12.0
    hwire m2 12.0 34.2 [sd xsnk.MCSW 0]

    # VDD down from the pixel row
    via1 [sd xsnk.MCSV 1] 12.0
    hwire m2 12.0 [sd xsnk.MCSV 1] 39.0
    via2 39.0 12.0
    via2 39.0 33.0
    vwire m3 39.0 12.0 33.0 0.4

    # SNK and PB out to the right
    via1 [sd xsnk.MS 1] 14.0
    hwire m2 14.0 [sd xsnk.MS 1] 38.0
    via2 38.0 14.0
    via1 [sd xsnk.MP 1] 13.0
    hwire m2 13.0 [sd xsnk.MP 1] 46.0
    inner PB m2 45.0 13.0

    # IBIAS and the enables to the left and bottom
    via1 [sd xsnk.MBEN 1] 13.0
    hwire m2 13.0 $::left [sd xsnk.MBEN 1]
    pin IBIAS m2 $::left 13.0
    foreach {d y p} {xsnk.MBEN 9.0 BEN xsnk.MOFF 10.3 BENB xsnk.MCSW 10.3 COND xsnk.MCSV 10.3 CONDB} {
        set g [gate $d b $y]
        pin $p m2 $g $y
    }

    # VSS: sources, rings, and up to the pixel row
    foreach d {xsnk.MOFF xsnk.MD xsnk.MS xsnk.MC xsnk.MP} {tie $d 0}
    foreach d {xsnk.MBEN xsnk.MOFF xsnk.MD xsnk.MS xsnk.MC xsnk.MP xsnk.MCSW xsnk.MCSV} {
        via1 [ring $d l] 11.3
        via1 [ring $d r] 11.3
    }
    hwire m2 11.3 1.0 [ring xsnk.MCSV r]
    vwire m3 1.0 11.3 31.0 0.4
    via2 1.0 11.3
    via2 1.0 31.0
    hwire m2 31.0 1.0 40.0
    pin VSS m3 1.0 20.0 ground
}

# double sampler mirrored about the comparator's axis; A and B come down
# to the comparator as a pair either side of it
set ::axis 129.0
set ::pair 36.0  ;# where the comparator's quad takes A and B on
set ::abx 0.8    ;# A and B either side of the VSS shield on the axis

proc sampler {} {
    global nlvt plvt
    set c $::axis

    # bottom-plate strips between the top plates
    mim xsam.CHA 14 14 [expr {$c - 9.3}] 56 0
    mim xsam.CHB 14 14 [expr {$c + 9.3}] 56 180

    # one contact a strip, COL's via at the bottom end and A's or B's at the
    # top: full strips put 0.23 fF across each gate, these 0.04 fF
    set bot {diffcov 20 viadrn +35 viasrc -35}
    set top {diffcov 20 viadrn -35 viasrc +35}
    mos xsam.MN1 $nlvt 2 0.35 1 [expr {$c - 5.2}] 44 {*}$bot
    mos xsam.MP1 $plvt 2 0.35 1 [expr {$c - 2.1}] 44 {*}$bot
    mos xsam.MP2 $plvt 2 0.35 1 [expr {$c + 2.1}] 44 {*}$top
    mos xsam.MN2 $nlvt 2 0.35 1 [expr {$c + 5.2}] 44 {*}$top

    # COL up from the pixel row into A's gate from the left, and round the
    # capacitors into B's gate from the right, so that COL never crosses A
    # or B
    set xr [expr {$c + 19.2}]
    set yr 65.0
    vwire m3 46.0 31.75 $yr 0.4
    vwire m3 $xr 43.315 $yr 0.4
    hwire m1 $yr 46.0 $xr
    foreach x [list 46.0 $xr] {
        via12 $x $yr
        via2 $x 43.315
    }
    via2 46.0 31.75
    foreach {d k} {xsam.MN1 0 xsam.MP1 0 xsam.MP2 1 xsam.MN2 1} {via1 [sd $d $k] 43.315}
    hwire m2 43.315 46.0 [sd xsam.MP1 0]
    hwire m2 43.315 [sd xsam.MP2 1] $xr

    # VSS on m3 over COL where it passes the plates, from the bottom-plate
    # strips
    rect m3 [expr {$c - 25}] [expr {$yr - 0.55}] [expr {$c + 17}] [expr {$yr + 0.55}]
    foreach x [list [expr {$c - 1.63}] [expr {$c + 1.63}]] {
        vwire m4 $x 63.0 [expr {$yr + 0.21}] 0.48
        via3 $x $yr
    }

    # A and B: hold capacitor above, comparator below
    foreach {n s t1 t2} {A -1 xsam.MN1 xsam.MP1 B 1 xsam.MN2 xsam.MP2} {
        set k [expr {$s < 0 ? 1 : 0}]
        via1 [sd $t1 $k] 44.685
        via1 [sd $t2 $k] 44.685
        set xp [expr {$c + $s * $::abx}]
        hwire m2 44.685 [sd $t1 $k] $xp
        set xu [expr {$c + $s * 3.65}]
        via2 $xu 44.685
        vwire m3 $xu 44.685 47.2 0.4
        via3 $xu 47.2
        vwire m4 $xu 47.0 49.6 0.6
        via2 $xp 44.685
        vwire m3 $xp $::pair 44.685 0.4
        inner $n m3 $xp 42.0

        # VSS under the riser beside COL's end
        rect m2 [expr {$xp - 0.3}] 43.185 [expr {$xp + 0.3}] 44.13
        foreach sd {l r} {via1 [ring $t1 $sd] 44.0}
    }

    # VSS between COL's line and A's and B's, tied to the nfets' rings
    hwire m2 44.0 [ring xsam.MN1 l] [ring xsam.MN2 r]

    # VSS on the axis between A and B, up past the capacitors' plates
    vwire m3 $c 42.6 47.6 0.3
    rect m2 [expr {$c - 0.15}] 44.555 [expr {$c + 0.15}] 44.815
    via2 $c 44.685
    via3 $c 47.2
    vwire m4 $c 46.8 49.8 0.42

    # gates to the left edge
    foreach {d y p} {xsam.MN1 39.0 S1 xsam.MP1 39.6 S1B xsam.MN2 40.2 S2 xsam.MP2 40.8 S2B} {
        set g [gate $d b $y]
        hwire m2 $y $::left $g
        pin $p m2 $::left $y
    }

    # VDD to the wells, VSS to the rings and bottom plates
    vwire m3 47.0 33.0 45.4 0.4
    via2 47.0 33.0
    via2 47.0 45.4
    foreach d {xsam.MP1 xsam.MP2} {
        via1 [ring $d l] 45.4
        via1 [ring $d r] 45.4
    }
    hwire m2 45.4 47.0 [ring xsam.MP2 r]
    foreach d {xsam.MN1 xsam.MN2} {
        via1 [ring $d l] 42.6
        via1 [ring $d r] 42.6
    }
    foreach x [list [expr {$c - 15}] [expr {$c + 15}]] {
        vwire m3 $x 42.6 49.2 0.4
        via2 $x 42.6
    }
    via2 40.0 42.6
    hwire m2 42.6 40.0 [expr {$c + 15}]
}

# Comparator
#
# The comparator and its trim arrays are separate procedures on the same
# axis as the sampler, so either can be redrawn alone.
set pfet sky130_fd_pr__pfet_01v8
set phvt sky130_fd_pr__pfet_01v8_hvt

# tail: the mirror's eleven 10/2 units as 22 fingers in three rows, the PB
# diode beside the last row with the CMPB switch; TAIL and TS leave on m3
# columns right of the quad
proc cmp_tail {y0} {
    global pfet phvt
    set c $::axis
    set pitch 7.7
    set y1 [expr {$y0 - $pitch}]
    set y2 [expr {$y0 - 2 * $pitch}]
    mos xcmp.MTa $pfet 40 2 8 $c $y0
    mos xcmp.MTb $pfet 40 2 8 $c $y1
    mos xcmp.MPB $pfet 10 2 2 [expr {$c - 9.57}] $y2
    mos xcmp.MTc $pfet 30 2 6 [expr {$c + 1.33}] $y2
    mos xcmp.MSW $phvt 8 0.15 4 [expr {$c + 10.9}] $y2
    rect nwell [expr {[ring xcmp.MPB l] - 0.4}] [expr {[ring xcmp.MTc b] - 0.4}] \
        [expr {[ring xcmp.MSW r] + 0.4}] [expr {[ring xcmp.MTa t] + 0.4}]
    set xb [expr {$c - 11.4}]
    set xs [expr {$c + 10.8}]
    set xt [expr {$c + 9.6}]

    # each row: VDD on even strips, TS on odd ones, PB on the gates
    foreach {d y} [list xcmp.MTa $y0 xcmp.MTb $y1 xcmp.MTc $y2] {
        set nf $::dev($d,nf)
        for {set k 0} {$k <= $nf} {incr k} {
            via1 [sd $d $k] [expr {$k % 2 ? $y - 0.5 : $y + 1.5}]
        }
        foreach sd {l r} {via1 [ring $d $sd] [expr {$y + 1.5}]}
        hwire m2 [expr {$y + 1.5}] [expr {$c - 12.4}] [ring $d r]
        via2 [expr {$c - 12.4}] [expr {$y + 1.5}]
        hwire m2 [expr {$y - 0.5}] [sd $d 1] $xs
        via2 $xs [expr {$y - 0.5}]
        set yp [expr {$y + $::dev($d,ry) + 0.6}]
        set g [gate $d t $yp]
        hwire m2 $yp $xb $g
        via2 $xb $yp
    }
    vwire m3 $xs [expr {$y2 - 0.5}] [expr {$y0 - 0.5}] 0.4

    # PB diode
    foreach k {0 2} {via1 [sd xcmp.MPB $k] [expr {$y2 + 1.5}]}
    foreach sd {l r} {via1 [ring xcmp.MPB $sd] [expr {$y2 + 1.5}]}
    via1 [sd xcmp.MPB 1] [expr {$y2 - 1.5}]
    hwire m2 [expr {$y2 - 1.5}] $xb [sd xcmp.MPB 1]
    via2 $xb [expr {$y2 - 1.5}]
    set g [gate xcmp.MPB t [expr {$y2 + $::dev(xcmp.MPB,ry) + 0.6}]]
    vwire m3 $xb [expr {$y2 - 1.5}] [expr {$y0 + $::dev(xcmp.MTa,ry) + 0.6}] 0.4
    set ::cmp(pb) [list $xb [expr {$y0 + $::dev(xcmp.MTa,ry) + 0.6}]]

    # CMPB switch: TS on even strips, TAIL on odd ones, gates alternate
    # above and below
    for {set k 0} {$k <= 4} {incr k} {
        via1 [sd xcmp.MSW $k] [expr {$k % 2 ? $y2 + 0.5 : $y2 - 0.5}]
    }
    foreach sd {l r} {via1 [ring xcmp.MSW $sd] [expr {$y2 + 1.5}]}
    hwire m2 [expr {$y2 + 1.5}] [ring xcmp.MSW l] [ring xcmp.MSW r]
    hwire m2 [expr {$y2 + 0.5}] $xt [sd xcmp.MSW 3]
    via2 $xt [expr {$y2 + 0.5}]
    set ym [expr {$::dev(xcmp.MSW,ry) + 0.6}]
    set ::cmp(cmpb) {}
    foreach {side sg} {t 1 b -1} {
        set yg [expr {$y2 + $sg * $ym}]
        lappend ::cmp(cmpb) [gate xcmp.MSW $side $yg] $yg
    }
    set ::cmp(tail) $xt
    set ::cmp(tail_top) [expr {$y2 + 0.5}]
}

# input pair as a common-centroid quad of halves, INP top left and bottom
# right; A and B come down between the halves
proc cmp_pair {y1 y2} {
    global plvt
    set c $::axis
    set dx 4.3
    set nf 10
    foreach {d x y} [list MIPa -$dx $y1 MINa $dx $y1 MINb -$dx $y2 MIPb $dx $y2] {
        mos xcmp.$d $plvt 23 0.35 $nf [expr {$c + $x}] $y
    }
    rect nwell [expr {[ring xcmp.MIPa l] - 0.4}] [expr {[ring xcmp.MINb b] - 0.4}] \
        [expr {[ring xcmp.MINa r] + 0.4}] [expr {[ring xcmp.MIPa t] + 0.4}]

    # TAIL on the even strips, drains on the odd ones
    foreach {d y} [list xcmp.MIPa $y1 xcmp.MINa $y1 xcmp.MINb $y2 xcmp.MIPb $y2] {
        for {set k 0} {$k <= $nf} {incr k} {
            via1 [sd $d $k] [expr {$k % 2 ? $y - 0.5 : $y + 0.5}]
        }
    }
    set xt $::cmp(tail)
    foreach y [list $y1 $y2] {
        hwire m2 [expr {$y + 0.5}] [sd xcmp.MIPa 0] $xt
        via2 $xt [expr {$y + 0.5}]
    }

    # wells on VDD
    foreach d {xcmp.MIPa xcmp.MINa xcmp.MINb xcmp.MIPb} {
        set y $::dev($d,y)
        foreach sd {l r} {via1 [ring $d $sd] [expr {$y + 1.35}]}
        hwire m2 [expr {$y + 1.35}] [expr {$c - 12.4}] [ring $d r]
        via2 [expr {$c - 12.4}] [expr {$y + 1.35}]
    }

    # A and B: top halves from above, bottom halves from below
    set ya [expr {$y1 + 2.4}]
    set ga [gate xcmp.MIPa t $ya]
    set gb [gate xcmp.MINa t $ya]
    set xa [expr {$c - $::abx}]
    set xb [expr {$c + $::abx}]
    hwire m2 $ya $ga $xa
    hwire m2 $ya $xb $gb
    via2 $xa $ya
    via2 $xb $ya
    set yga [expr {$y2 - 2.4}]
    set ygb [expr {$y2 - 3.0}]
    set ga [gate xcmp.MIPb b $yga]
    set gb [gate xcmp.MINb b $ygb]

    # VDD on m1 across the gap between the rows, joining the rings' bars:
    # the short gates' pads of the two rows face each other there
    foreach {d u} {xcmp.MINb xcmp.MIPa xcmp.MIPb xcmp.MINa} {
        rect m1 [expr {[ring $d l] - 0.115}] [expr {[ring $d t] - 0.025}] \
            [expr {[ring $d r] + 0.115}] [expr {[ring $u b] + 0.025}]

        # and a VDD poly line between the gates' heads, tied to that m1
        set yp [expr {([ring $d t] + [ring $u b]) / 2}]
        set xo [expr {[ring $d l] + 0.4}]
        rect poly [expr {[ring $d l] + 0.16}] [expr {$yp - 0.165}] \
            [expr {[ring $d r] - 0.16}] [expr {$yp + 0.165}]
        rect li [expr {$xo - 0.165}] [expr {$yp - 0.085}] [expr {$xo + 0.165}] [expr {$yp + 0.085}]
        rect pc [expr {$xo - 0.085}] [expr {$yp - 0.085}] [expr {$xo + 0.085}] [expr {$yp + 0.085}]
        rect mcon [expr {$xo - 0.085}] [expr {$yp - 0.085}] [expr {$xo + 0.085}] [expr {$yp + 0.085}]
    }

    # A and B change sides in the gap between the rows, A on m2 under a VSS
    # patch, B on m4 over it, so that each riser passes only its own halves
    set yj [ring xcmp.MIPa b]
    set yu [expr {$yj + 0.93}]
    set yl [expr {$yj - 0.92}]
    set ym [expr {$yj - 1.52}]
    vwire m3 $xa $yu $::pair 0.4
    vwire m3 $xb $yu $::pair 0.4
    via2 $xa $yu
    vwire m2 $xa $yj $yu
    hwire m2 $yj [expr {$xa - 0.13}] [expr {$xb + 0.13}]
    vwire m2 $xb $yl $yj
    via2 $xb $yl
    via3 $xb $yu
    vwire m4 $xb $yj $yu 0.3
    hwire m4 $yj [expr {$xa - 0.15}] [expr {$xb + 0.15}] 0.3
    vwire m4 $xa $ym $yj 0.3
    via3 $xa $ym
    rect m3 [expr {$c - 3.0}] [expr {$yj - 0.42}] [expr {$c + 3.0}] [expr {$yj + 0.42}]

    # bottom halves: A on the right, B on the left, each from its own riser
    vwire m3 $xb $yga $yl 0.4
    vwire m3 $xa $ygb $ym 0.4
    hwire m2 $yga $xb $ga
    hwire m2 $ygb $gb $xa
    via2 $xb $yga
    via2 $xa $ygb

    # VSS on m2 between the ends of A's and B's gate lines
    foreach y [list $ya [expr {($yga + $ygb) / 2}]] {via2 $c $y}

    # VSS shield between A and B, up to the sampler's VSS rail; without it
    # B's step when S2 closes kicks the held A through 4 fF
    vwire m3 $c $ygb 42.6 0.3
    via2 $c 42.6

    # XP and XN crossed below the quad
    set ::cmp(xp) [expr {$y2 - 3.6}]
    set ::cmp(xn) [expr {$y2 - 4.2}]
    set last [expr {$nf - 1}]
    foreach {d y n} [list xcmp.MIPa $y1 xp xcmp.MINa $y1 xn xcmp.MINb $y2 xn xcmp.MIPb $y2 xp] {
        hwire m2 [expr {$y - 0.5}] [sd $d 1] [sd $d $last]
    }
    set xl [expr {[ring xcmp.MIPa l] - 0.8}]
    set xr [expr {[ring xcmp.MINa r] + 0.8}]
    hwire m2 [expr {$y1 - 0.5}] $xl [sd xcmp.MIPa $last]
    hwire m2 [expr {$y1 - 0.5}] [sd xcmp.MINa 1] $xr
    foreach {x yt n} [list $xl $y1 xp $xr $y1 xn [sd xcmp.MINb 4] $y2 xn [sd xcmp.MIPb 4] $y2 xp] {
        via2 $x [expr {$yt - 0.5}]
        via2 $x $::cmp($n)
        vwire m3 $x $::cmp($n) [expr {$yt - 0.5}] 0.4
    }
    hwire m2 $::cmp(xp) $xl [sd xcmp.MIPb 4]
    hwire m2 $::cmp(xn) [sd xcmp.MINb 4] $xr
    set ::cmp(xl) $xl
    set ::cmp(xr) $xr
}

# latch: PMOS on their own XP and XN wells, NMOS and resets below,
# mirrored about the axis
proc cmp_latch {y1 y2} {
    global nfet nlvt plvt
    set c $::axis
    mos xcmp.MLP $plvt 2 0.5 1 [expr {$c - 2.0}] $y1
    mos xcmp.MLN $plvt 2 0.5 1 [expr {$c + 2.0}] $y1
    mos xcmp.MRXP $nfet 0.42 0.15 1 [expr {$c - 6.4}] $y2
    mos xcmp.MRON $nfet 0.42 0.15 1 [expr {$c - 4.3}] $y2
    mos xcmp.MNP $nlvt 1 0.35 1 [expr {$c - 2.0}] $y2
    mos xcmp.MNN $nlvt 1 0.35 1 [expr {$c + 2.0}] $y2
    mos xcmp.MROP $nfet 0.42 0.15 1 [expr {$c + 4.3}] $y2
    mos xcmp.MRXN $nfet 0.42 0.15 1 [expr {$c + 6.4}] $y2
    mos xcmp.MRT $nfet 0.42 0.15 1 [expr {$c + 8.5}] $y2

    # cross-coupled gates
    set xn [expr {$c - 1.0}]
    set xq [expr {$c + 1.0}]
    foreach {p n yl xo} [list xcmp.MLP xcmp.MNP [expr {$y2 + 3.0}] $xq xcmp.MLN xcmp.MNN [expr {$y2 + 2.4}] $xn] {
        set x $::dev($p,x)
        vwire m1 $x [expr {$y2 + $::dev($n,gy)}] [expr {$y1 - $::dev($p,gy)}]
        via1 $x $yl
        hwire m2 $yl $x $xo
        via2 $xo $yl
    }

    # OUTN left of the axis, OUTP right
    set yd [expr {$y1 - 0.5}]
    foreach {p n r x} [list xcmp.MLP xcmp.MNP xcmp.MRON $xn xcmp.MLN xcmp.MNN xcmp.MROP $xq] {
        set k [expr {$x < $c ? 1 : 0}]
        via1 [sd $p $k] $yd
        via1 [sd $n $k] $y2
        via1 [sd $r $k] $y2
        hwire m2 $yd [sd $p $k] $x
        hwire m2 $y2 [sd $r $k] $x
        via2 $x $yd
        via2 $x $y2
        vwire m3 $x $::cmp(lo) $yd 0.4
    }

    # XP and XN: sources, wells and resets up to the buses
    set xl [expr {$::dev(xcmp.MRXP,x) - 0.9}]
    set xr [expr {$::dev(xcmp.MRXN,x) + 0.9}]
    tie xcmp.MLP 0
    tie xcmp.MLN 1
    set ys [expr {$y1 + 0.7}]
    foreach {p r k x n} [list xcmp.MLP xcmp.MRXP 0 $xl xp xcmp.MLN xcmp.MRXN 1 $xr xn] {
        via1 [sd $p $k] $ys
        via1 [sd $r $k] $y2
        hwire m2 $ys [sd $p $k] $x
        hwire m2 $y2 [sd $r $k] $x
        via2 $x $ys
        via2 $x $y2
        via2 $x $::cmp($n)
        vwire m3 $x $y2 $::cmp($n) 0.4
    }

    # TAIL reset, off the tail's column
    set xt $::cmp(tail)
    via1 [sd xcmp.MRT 1] $y2
    hwire m2 $y2 [sd xcmp.MRT 1] $xt
    via2 $xt $y2
    vwire m3 $xt $y2 $::cmp(tail_top) 0.4

    # VSS sources and rings
    foreach {d k} {xcmp.MRXP 1 xcmp.MRON 0 xcmp.MNP 0 xcmp.MNN 1 xcmp.MROP 1 xcmp.MRXN 0 xcmp.MRT 0} {
        tie $d $k
    }
    set yv [expr {$y2 + 0.7}]
    foreach d {xcmp.MRXP xcmp.MRON xcmp.MNP xcmp.MNN xcmp.MROP xcmp.MRXN xcmp.MRT} {
        via1 [ring $d l] $yv
        via1 [ring $d r] $yv
    }
    hwire m2 $yv [ring xcmp.MRXP l] [ring xcmp.MRT r]
    set ::cmp(vss) $yv

    # CMPB on the resets
    set yc [expr {$y2 - 1.8}]
    foreach d {xcmp.MRXP xcmp.MRON xcmp.MROP xcmp.MRXN xcmp.MRT} {gate $d b $yc}
    hwire m2 $yc $::dev(xcmp.MRXP,x) $::dev(xcmp.MRXN,x)
    set ::cmp(cmpb_lo) $yc
}

# output buffers, NOR latch and DEC inverter: one column a gate, PMOS over
# NMOS, nets on m2 tracks between the rows
proc cmp_logic {yp yn} {
    global nfet phvt
    set c $::axis
    # column: name, x, PMOS width, gate net, output strip, output net
    set cols {
        D   -10.4 0.84 q    1 -
        2R  -8.3  0.84 onb  1 r
        1R  -6.2  1.26 outn 1 onb
        1A  -4.1  0.84 r    0 q
        1B  -2.0  0.84 qb   0 x
        2B   2.0  0.84 q    1 x
        2A   4.1  0.84 s    1 qb
        1S   6.2  1.26 outp 0 opb
        2S   8.3  0.84 opb  0 s
        O   10.4  0.84 qb   0 dec
    }
    foreach {net dy} {q 1.6 qb 2.2 r 2.8 opb 2.8 onb 3.4 s 3.4 outn 4.0 outp 4.0} {
        set track($net) [expr {$yn + $dy}]
    }
    foreach {n dx w g k o} $cols {
        set x [expr {$c + $dx}]
        set p xcmp.MP$n
        set m xcmp.MN$n
        mos $p $phvt $w 0.15 1 $x $yp
        mos $m $nfet 0.42 0.15 1 $x $yn
        set pins($n) $x

        # shared gate
        vwire m1 $x [expr {$yn + $::dev($m,gy)}] [expr {$yp - $::dev($p,gy)}]
        via1 $x $track($g)
        lappend span($g) $x

        # output: PMOS strip over NMOS strip on m3
        if {$o eq "x"} continue
        set xo [sd $p $k]
        set yo [expr {$yp - 0.25}]
        via12 $xo $yo
        via12 [sd $m $k] $yn
        vwire m3 $xo $yn $yo 0.4
        if {$o ne "-" && $o ne "dec"} {
            via2 $xo $track($o)
            lappend span($o) $xo
        }
        set ::cmp(out$n) $xo
    }

    # series PMOS of the NOR gates
    foreach {a b} {1A 1B 2B 2A} {
        set ka [expr {$pins($a) < $pins($b) ? 1 : 0}]
        set xa [sd xcmp.MP$a $ka]
        set xb [sd xcmp.MP$b [expr {1 - $ka}]]
        via1 $xa [expr {$yp + 0.25}]
        via1 $xb [expr {$yp + 0.25}]
        hwire m2 [expr {$yp + 0.25}] $xa $xb
    }

    # NMOS B of each NOR gate drives its output alone
    foreach {n net} {1B q 2B qb} {
        set k [expr {$net eq "q" ? 0 : 1}]
        set x [sd xcmp.MN$n $k]
        via12 $x $yn
        vwire m3 $x $yn $track($net) 0.4
        via2 $x $track($net)
        lappend span($net) $x
    }

    # latch outputs into the first buffers
    foreach {net x} [list outn [expr {$c - 1.0}] outp [expr {$c + 1.0}]] {
        via2 $x $track($net)
        lappend span($net) $x
    }
    foreach net [array names span] {
        set xs [lsort -real $span($net)]
        hwire m2 $track($net) [lindex $xs 0] [lindex $xs end]
    }

    # sources on the rings, rings on the rails
    foreach {n dx w g k o} $cols {
        if {$n ni {1A 2A}} {tie xcmp.MP$n [expr {1 - $k}]}
        tie xcmp.MN$n [expr {1 - $k}]
        foreach sd {l r} {
            via1 [ring xcmp.MP$n $sd] [expr {$yp + 0.8}]
            via1 [ring xcmp.MN$n $sd] [expr {$yn - 0.7}]
        }
    }
    set x1 [ring xcmp.MPD l]
    set x2 [ring xcmp.MPO r]
    hwire m2 [expr {$yp + 0.8}] $x1 $x2
    hwire m2 [expr {$yn - 0.7}] $x1 $x2
    set ::cmp(vdd_lo) [expr {$yp + 0.8}]
    set ::cmp(vss_lo) [expr {$yn - 0.7}]
}

# comparator without its trim arrays: blocks top to bottom, then supplies,
# PB from the sink and the pins on the bottom edge
proc comparator {} {
    set c $::axis
    cmp_tail 33.6
    cmp_pair 12.4 7.7
    set ::cmp(lo) -10.3  ;# the logic's OUTN and OUTP track
    cmp_latch 0.6 -4.3
    cmp_logic -8.1 -14.3
    set ypin -16.5

    # the switch's row shares the mirror's VDD and TS tracks
    set y2 $::dev(xcmp.MSW,y)
    hwire m2 [expr {$y2 + 1.5}] [ring xcmp.MTc r] [ring xcmp.MSW r]
    hwire m2 [expr {$y2 - 0.5}] [sd xcmp.MTc 1] [sd xcmp.MSW 4]

    # VDD spine on the left: tail rows and quad wells join it in their
    # procedures, the logic here, and it rises to the sampler's rail
    set xv [expr {$c - 12.4}]
    via2 $xv $::cmp(vdd_lo)
    hwire m2 $::cmp(vdd_lo) $xv [ring xcmp.MPD l]
    via2 $xv 45.4
    vwire m3 $xv $::cmp(vdd_lo) 45.4 0.4

    # VSS spine on the right: latch, logic, sampler rail
    set xs [expr {$c + 13.0}]
    foreach {y x1} [list $::cmp(vss) [ring xcmp.MRT r] $::cmp(vss_lo) [ring xcmp.MPO r] 42.6 $xs] {
        via2 $xs $y
        hwire m2 $y $x1 $xs
    }
    vwire m3 $xs $::cmp(vss_lo) 42.6 0.4

    # PB from the sink's mirror, over the left trim array
    lassign $::cmp(pb) xb yb
    set xp 48.2
    set yp 38.2
    vwire m3 $xb $yb $yp 0.4
    via2 $xb $yp
    hwire m2 $yp $xp $xb
    via2 $xp $yp
    via2 $xp 13.0
    vwire m3 $xp 13.0 $yp 0.4
    hwire m2 13.0 46.0 $xp

    # CMPB spine: both gate rows of the tail switch and the resets
    set xc [expr {$c + 12.0}]
    foreach {xg yg} $::cmp(cmpb) {
        hwire m2 $yg $xg $xc
        via2 $xc $yg
    }
    hwire m2 $::cmp(cmpb_lo) $::dev(xcmp.MRXN,x) $xc
    via2 $xc $::cmp(cmpb_lo)
    vwire m3 $xc $ypin [lindex $::cmp(cmpb) 1] 0.4
    pin CMPB m3 $xc $ypin

    # DEC out; CMP is a port of the core with no device on it
    vwire m3 $::cmp(outO) $ypin $::dev(xcmp.MNO,y) 0.4
    pin DEC m3 $::cmp(outO) $ypin
    pin CMP m3 [expr {$c + 7.5}] $ypin
}

# Trim arrays
#
# A unit is two 1.1 um MIM in series: C0 from X to Z1, C1 to Y. A bleed
# holds Z1 near VSS and an lvt switch takes Y to VSS. The units of a cell
# are two generator arrays, C0 over C1, joined by m4 strips down each column
# and m4 bars between the arrays; each bar leaves on one side through via3,
# where the cell's devices stand.
# unit side and the generator's array pitch for it
set ::unit 1.12
set ::unit_std $::unit
set ::series 2

# bits 0 to 3 and the half unit: larger MIMs, because a cell of few units
# carries the fixed wiring of its bars, vias and switch on Y (about 1.3 fF
# in a one-unit cell against 0.4 fF a unit in the 16-unit cells, in the
# C-only extraction of commit 9775f6b)
set ::units {0 1.31 1 1.22 2 1.15 3 1.13 h 1.31}

# fixed capacitor on each integration node, as in xschem/trim_array.py
set ::fixed 3.0
set ::chain {x}
for {set k 1} {$k < $::series} {incr k} {lappend ::chain z$k}
set ::mim_px [expr {$::unit + 3.06}]
set ::mim_py [expr {$::unit + 1.6}]

# from a unit's top plate (capm centre) to its via3 strip and plate edges
proc strip {} {return [expr {$::unit / 2 + 1.4}]}
proc plate_l {} {return [expr {$::unit / 2 + 0.2}]}
proc plate_r {} {return [expr {$::unit / 2 + 1.66}]}

# generator array of 1.1 um units centred on (x, y); column x of the units
proc bank {name x y nx ny} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
        w $::unit l $::unit nx $nx ny $ny]
    place $cell $name $x $y 0
    set xs {}
    for {set j 0} {$j < $nx} {incr j} {
        lappend xs [expr {$x + ($j - ($nx - 1) / 2.0) * $::mim_px - 0.73}]
    }
    return $xs
}

# one bit: middle array centred on (x, y), exits and devices on side s
# (1 right, -1 left); returns the switch gate's via and the X exit
proc trim_bit {tag x y nx ny s} {
    global nfet nlvt
    set n [expr {$nx * $ny}]
    set h [expr {$ny * $::mim_py / 2}]
    set step [expr {2 * $h + 1.1}]

    # arrays and column strips: top plates up to the bar above, bottom
    # plates down to the bar below
    set mid [expr {($::series - 1) / 2.0}]
    set nets {x}
    for {set k 1} {$k < $::series} {incr k} {lappend nets z$k}
    for {set k 0} {$k < $::series} {incr k} {
        set yk [expr {$y + ($mid - $k) * $step}]
        set cols [bank $tag.C$k $x $yk $nx $ny]
        foreach xc $cols {
            vwire m4 $xc [expr {$yk - $h}] [expr {$yk + $h + 0.8}] 0.52
            vwire m4 [expr {$xc + [strip]}] [expr {$yk - $h - 0.8}] [expr {$yk + $h}] 0.52
        }
    }
    set x1 [expr {[lindex $cols 0] - 0.26}]
    set x2 [expr {[lindex $cols end] + [plate_r]}]
    set xe [expr {$s > 0 ? [lindex $cols end] + [plate_r] + 0.69 : [lindex $cols 0] - $::unit / 2 - 1.65}]
    set xd [expr {$xe + $s * 2.4}]

    # bars X, Z1 and on, Y leave through via3
    set i 0
    foreach net [concat $nets y] {
        set yb [expr {$y + ($mid - $i) * $step + $h + 0.55}]
        if {$net eq "y"} {set yb [expr {$y - $mid * $step - $h - 0.55}]}
        set bar($net) $yb
        rect m4 [expr {min($x1, $xe)}] [expr {$yb - 0.25}] [expr {max($x2, $xe)}] [expr {$yb + 0.25}]
        via3 $xe $yb
        via2 $xe $yb
        rect m3 [expr {$xe - 0.25}] [expr {$yb - 0.25}] [expr {$xe + 0.25}] [expr {$yb + 0.25}]
        incr i
    }

    # bleeds on the inner nodes, gates tied to their rings
    set nf [expr {$n > 1 ? 2 : 1}]
    set w [expr {$n * 0.42}]
    foreach net [lrange $nets 1 end] {
        set d $tag.MB$net
        mos $d $nfet $w 0.15 $nf $xd $bar($net)
        for {set k 0} {$k < $nf} {incr k} {
            foreach sg {1 -1} {
                if {$nf > 1 && ($sg > 0) != ($k % 2 == 1)} continue
                hwire m1 [expr {$bar($net) + $sg * $::dev($d,gy)}] [gx $d $k] \
                    [ring $d [expr {$k % 2 ? "r" : "l"}]] 0.23
            }
        }
    }

    # switch from Y to VSS
    set d $tag.MSW
    mos $d $nlvt $w 0.35 $nf $xd $bar(y)
    set yg [expr {$bar(y) - $::dev($d,ry) - 0.6}]
    set xg [gate $d b $yg]

    # strips: VSS at the ends, the bar's net in the middle
    foreach net [concat [lrange $nets 1 end] y] {
        set d [expr {$net eq "y" ? "$tag.MSW" : "$tag.MB$net"}]
        tie $d 0
        if {$nf > 1} {tie $d $nf}
        via1 [sd $d 1] $bar($net)
        hwire m2 $bar($net) $xe [sd $d 1]
    }
    return [list $xg $yg $xe $bar(x)]
}

# one trim array beside the comparator, s = 1 on the left (XP, switched by
# TRB) and -1 on the right (XN, by TRD): bit 5 as two bit-4 cells and bit 4
# in the column next to the comparator, bits 3 to 0 in the outer one with the
# half unit beside bit 0; each column's channel carries VSS, X and the
# switch gates down to the drivers
proc trim_array {tag s node} {
    set c $::axis
    set edge [expr {$c - $s * ($s > 0 ? 13.2 : 14.0)}]
    set bot -32.1

    # column: cells (name bit nx ny y outward shift), channel lines from the
    # comparator outward
    set colA {5a 5 8 2 27.6 0 5b 5 8 2 4.3 0 4 4 8 2 -19.0 0}
    set colB {3 3 4 2 27.6 0 2 2 2 2 8.85 0 1 1 2 1 -5.45 0 0 0 1 1 -19.55 0 h h 1 1 -21.45 9.6}
    set xin $edge
    foreach col [list $colA $colB] {
        set bits {}
        foreach {name b nx ny y dx} $col {if {$b ne "h"} {lappend bits $b}}
        set bits [lsort -integer -unique $bits]
        set nt [llength $bits]
        set i 0
        foreach b $bits {
            set xt($b) [expr {$xin - $s * 0.8 * ($nt - 1 - $i)}]
            incr i
        }
        set xx [expr {$xin - $s * 0.8 * $nt}]
        set xv [expr {$xx - $s * 0.8}]
        set xd [expr {$xv - $s * 2.01}]
        set xe [expr {$xd - $s * 2.4}]
        set far $xe
        foreach {name b nx ny y dx} $col {
            set u [expr {[dict exists $::units $b] ? [dict get $::units $b] : $::unit_std}]
            set ::unit $u
            set ::mim_px [expr {$u + 3.06}]
            set ::mim_py [expr {$u + 1.6}]
            set off [expr {($nx - 1) / 2.0 * $::mim_px}]
            set xb [expr {$s > 0 ? $xe - [plate_r] - 0.69 + 0.73 - $off : $xe + $::unit / 2 + 1.65 + 0.73 + $off}]
            set xb [expr {$xb - $s * $dx}]
            lassign [trim_bit $tag$name $xb $y $nx $ny $s] xg yg xo yo
            set far [expr {$s > 0 ? min($far, $xb - 0.73 - $off - [plate_l]) : max($far, $xb - 0.73 + $off + [plate_r])}]

            # switch gate to its line (the half unit's leaves downward
            # from the switch), X to the column's X line
            if {$b eq "h"} {
                set ::trim($tag,half) [list $xg $yg $xv]
            } else {
                hwire m2 $yg $xg $xt($b)
                via2 $xt($b) $yg
                vwire m3 $xt($b) $bot $yg 0.4
                set ::trim($tag,t$b) $xt($b)
            }
            hwire m2 $yo $xo $xx
            via2 $xx $yo

            # device rings to the VSS line
            foreach d [concat [lmap k [lrange $::chain 1 end] {string cat MB $k}] MSW] {
                set d $tag$name.$d
                set r [ring $d [expr {$s > 0 ? "r" : "l"}]]
                set yr [expr {$::dev($d,y) + $::dev($d,ry) - 0.2}]
                via1 $r $yr
                hwire m2 $yr $r $xv
                via2 $xv $yr
            }
        }
        set top [expr {[lindex $col 4] + 4.05 * [lindex $col 3] + 1.9}]
        vwire m3 $xx $bot $top 0.4
        vwire m3 $xv $bot $top 0.4
        lappend ::trim($tag,x) $xx
        lappend ::trim($tag,vss) $xv
        set xin [expr {$far - $s * 1.6}]
    }

    # fixed capacitor above the outer column: top plate up to a bar on
    # the column's X line, bottom plate down to one on its VSS line
    set ::unit $::fixed
    set ::mim_py [expr {$::fixed + 1.6}]
    set yf [expr {$top + $::fixed / 2 + 2.6}]
    set xf [lindex [bank $tag.CF [expr {$xv - $s * ($::fixed + 4.0)}] $yf 1 1] 0]
    set h [expr {$::mim_py / 2}]
    set ytop [expr {$yf + $h + 0.55}]
    set ybot [expr {$yf - $h - 0.55}]
    vwire m4 $xf [expr {$yf - $h}] [expr {$yf + $h + 0.8}] 0.52
    vwire m4 [expr {$xf + [strip]}] [expr {$yf - $h - 0.8}] [expr {$yf + $h}] 0.52
    set x1 [expr {$xf - 0.26}]
    set x2 [expr {$xf + [strip] + 0.26}]
    rect m4 [expr {min($x1, $xx)}] [expr {$ytop - 0.25}] [expr {max($x2, $xx)}] [expr {$ytop + 0.25}]
    rect m4 [expr {min($x1, $xv)}] [expr {$ybot - 0.25}] [expr {max($x2, $xv)}] [expr {$ybot + 0.25}]
    via3 $xx $ytop
    via3 $xv $ybot
    vwire m3 $xx $top $ytop 0.4
    vwire m3 $xv $top $ybot 0.4

    # X on the comparator's bus
    set xbus [lindex $::trim($tag,x) 0]
    hwire m2 $::cmp($node) $xbus $::cmp([expr {$s > 0 ? "xl" : "xr"}])
    via2 $xbus $::cmp($node)
    set ::trim($tag,bot) $bot
}

# trim drivers under the sink: the XP array's inverters (TRIM to TRB) in
# the lower row, the XN array's (TRB to TRD) in the upper, one column
# (PMOS over NMOS) a bit or half a bit; each bit's TRIM, TRB and TRD
# risers stand in the gap left of its first column
proc trim_drivers {} {
    global nfet phvt
    set c 22.0
    set cols {0 0.84 1 0.84 2 1.68 3 3.36 4 6.72 5 6.72 5 6.72}
    set rows {td -7.0 -15.36 ti -23.2 -31.56}
    set ych -39.3
    set ypin -48.1
    foreach {row yp yn} $rows {
        set yo [expr {$yn + 2.915}]
        set yg [expr {$yn + 3.6}]
        set k 0
        foreach {b wp} $cols {
            set x [expr {$c + ($k - 3) * 3.5 + 1.5}]
            set p x$row.MP$k
            set n x$row.MN$k
            mos $p $phvt $wp 0.15 1 $x $yp
            mos $n $nfet [expr {$wp / 2}] 0.15 1 $x $yn
            vwire m1 $x [expr {$yn + $::dev($n,gy)}] [expr {$yp - $::dev($p,gy)}]
            via1 $x $yg
            via12 [sd $p 1] [expr {$yp - 0.25}]
            via12 [sd $n 1] $yn
            vwire m3 [sd $p 1] $yn [expr {$yp - 0.25}] 0.4
            via2 [sd $p 1] $yo
            tie $p 0
            tie $n 0
            foreach sd {l r} {
                via1 [ring $p $sd] [expr {$yp + 0.8}]
                via1 [ring $n $sd] [expr {$yn - 0.7}]
            }
            if {![info exists first($b)]} {set first($b) $x}
            set last($b) [sd $p 1]
            incr k
        }
        set x1 [expr {$c - 3 * 3.5 + 1.5 - 0.79}]
        set x2 [expr {$c + 3 * 3.5 + 1.5 + 0.79}]
        hwire m2 [expr {$yp + 0.8}] $x1 39.0
        hwire m2 [expr {$yn - 0.7}] 1.0 $x2
        via2 39.0 [expr {$yp + 0.8}]
        via2 1.0 [expr {$yn - 0.7}]
        foreach b {0 1 2 3 4 5} {
            set gy($row,$b) $yg
            set oy($row,$b) $yo
        }
    }

    # risers and the gate and output tracks of each bit
    foreach b {0 1 2 3 4 5} {
        set xr [expr {$first($b) - 2.2}]
        set xb [expr {$first($b) - 1.5}]
        set xd [expr {$first($b) - 0.8}]
        hwire m2 $gy(ti,$b) $xr $last($b)
        hwire m2 $oy(ti,$b) $xb $last($b)
        hwire m2 $gy(td,$b) $xb $last($b)
        hwire m2 $oy(td,$b) $xd $last($b)
        via2 $xr $gy(ti,$b)
        via2 $xb $oy(ti,$b)
        via2 $xb $gy(td,$b)
        via2 $xd $oy(td,$b)
        set ytb [expr {$ych - 0.6 * (2 + $b)}]
        set ytd [expr {$ych - 0.6 * (8 + $b)}]
        vwire m3 $xr $ypin $gy(ti,$b) 0.4
        pin TRIM$b m3 $xr $ypin
        vwire m3 $xb $ytb $gy(td,$b) 0.4
        vwire m3 $xd $ytd $oy(td,$b) 0.4
        via2 $xb $ytb
        via2 $xd $ytd

        # TRB to the left array's switch gates, TRD to the right's
        set xl $::trim(xtrp,t$b)
        set xn $::trim(xtrn,t$b)
        hwire m2 $ytb $xl $xb
        hwire m2 $ytd $xd $xn
        via2 $xl $ytb
        via2 $xn $ytd
        vwire m3 $xl $ytb $::trim(xtrp,bot) 0.4
        vwire m3 $xn $ytd $::trim(xtrn,bot) 0.4
    }

    # X lines of each array's two columns, VSS lines of both arrays
    foreach tag {xtrp xtrn} {
        lassign $::trim($tag,x) xa xb
        hwire m2 $ych $xa $xb
        foreach x [list $xa $xb] {
            via2 $x $ych
            vwire m3 $x $ych $::trim($tag,bot) 0.4
        }
        foreach x $::trim($tag,vss) {
            via2 $x [expr {$ych - 0.6}]
            vwire m3 $x [expr {$ych - 0.6}] $::trim($tag,bot) 0.4
        }
    }
    # half unit: HALF from the bottom edge on the left, the right one held off
    lassign $::trim(xtrp,half) xg yg
    via2 $xg $yg
    vwire m3 $xg $ypin $yg 0.4
    pin HALF m3 $xg $ypin
    lassign $::trim(xtrn,half) xg yg xv
    hwire m2 $yg $xg $xv
    via2 $xv $yg

    set xs [concat $::trim(xtrp,vss) $::trim(xtrn,vss)]
    hwire m2 [expr {$ych - 0.6}] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    set xs [expr {$::axis + 13.0}]
    via2 $xs [expr {$ych - 0.6}]
    vwire m3 $xs [expr {$ych - 0.6}] $::cmp(vss_lo) 0.4

    # supplies from the sink's VSS column and the pixel row's VDD drop
    vwire m3 1.0 -32.3 11.3 0.4
    vwire m3 39.0 -22.4 12.0 0.4
}

# Build

# a Tcl error must fail make rather than leave Magic at its prompt
if {[catch {
    cellname create cesint_core
    load cesint_core
    setpoint
    pixel
    sink
    sampler
    comparator
    trim_array xtrp 1 xp
    trim_array xtrn -1 xn
    trim_drivers
    select top cell
    gds write cesint_core.gds

    # the set point alone, drawn by the same procedure, for the bench's
    # reference charge: Magic extracts a MIM with more plate-to-plate
    # capacitance than its schematic device has
    cellname create setpoint
    load setpoint
    setpoint
    hwire m2 33.0 $::left [ring xsp.MSP r]
    pin VDD m2 $::left 33.0 power
    hwire m2 31.0 $::left [ring xsp.MSG r]
    pin VSS m2 $::left 31.0 ground
    pin PD m4 9 58
    select top cell
    gds write setpoint.gds
} err]} {
    puts stderr "cesint_core: $err"
    exit 1
}
quit -noprompt
