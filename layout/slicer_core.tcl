# slicer_core layout for Magic in batch (make layout), written to slicer_core.gds in the working folder

set pdk $env(PDK_ROOT)/ihp-sg13g2

# finger pitch of the kit's transistors at l = 0.13 um, and the stub width on Metal2
set pitch 0.51
set stubwidth 0.2

proc um {value} { return [format "%.3fum" [expr {round($value * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# shapes drawn so far, per layer, for the short and spacing check
array set drawn {}

proc record {layer net x1 y1 x2 y2} {
    global drawn
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    foreach item [array names drawn $layer,*] {
        foreach shape $drawn($item) {
            lassign $shape other a1 b1 a2 b2
            if {$other eq $net} continue
            set dx [expr {max($a1 - $x2, $x1 - $a2)}]
            set dy [expr {max($b1 - $y2, $y1 - $b2)}]
            if {$dx < 0.2095 && $dy < 0.2095 && !($dx > 0 && $dy > 0 && hypot($dx, $dy) >= 0.2095)} {
                error "$layer: $net too close to $other near ([format %.3f $x1], [format %.3f $y1])"
            }
        }
    }
    lappend drawn($layer,$net) [list $net $x1 $y1 $x2 $y2]
}

proc wire {layer net x1 y1 x2 y2} {
    record $layer $net $x1 $y1 $x2 $y2
    rect $layer $x1 $y1 $x2 $y2
}

# Pins wait in a list per net and channel until the net's track is drawn.
array set pins {}

proc pin {net channel x y direction} {
    global pins
    lappend pins($net,$channel) [list $x $y $direction]
}

# Kit transistor centred on its diffusion at (x, y). The gate contacts face the gate channel
# (up or down), source and drain stripes face the other way. Even stripes carry the first net,
# odd stripes the second, counted from the left, or from the right when flipped. With a tongue,
# the gate leaves sideways on Metal1 by that offset and the stripes face the gate's side.
# Without gatevia, a wide device takes the narrow device's gate tongue, since the generator's
# gate via pad is too wide for another gate one finger pitch away.
proc mos {name type w nf x y gate nets gatenet sdchannel gatechannel {flip 0} {tongue 0} {gatevia 1}} {
    global pitch
    set activewidth [expr {0.3 + $pitch * $nf}]
    set topc [expr {$gate eq "up"}]
    set botc [expr {$gate ne "up"}]
    set sign [expr {$gate eq "up" ? 1 : -1}]
    set viagate [expr {$w >= 1.0 && $tongue == 0 && $gatevia ? 100 : 0}]
    set conn [expr {$nf > 1}]
    if {$type eq "p"} {
        set left [expr {$activewidth / 2 + 0.31}]
        set below [expr {$gate eq "up" ? $w / 2 + 0.31 : $w / 2 + 0.37}]
    } else {
        set left [expr {$activewidth / 2}]
        set below [expr {$gate eq "up" ? $w / 2 + 0.18 : $w / 2 + 0.37}]
    }
    set x0 [expr {$x - $left}]
    set y0 [expr {$y - $below}]
    box [um $x0] [um $y0] [um $x0] [um $y0]
    # Wide devices get contacts on the middle 40% of each stripe only: their stripes face
    # stripes of another net, and the shorter Metal1 couples much less.
    set coverage [expr {$w >= 1.5 ? 40 : 100}]
    magic::gencell sg13g2::sg13_lv_${type}mos $name w $w l 0.13 nf $nf topc $topc botc $botc \
        conn_gates $conn viagate $viagate viasrc 0 viadrn 0 diffcov $coverage
    select cell $name
    lassign [box values] bx1 by1
    if {abs($bx1 - $x0) > 0.003 || abs($by1 - $y0) > 0.003} {
        error "$name placed at $bx1 $by1, not $x0 $y0"
    }
    select clear

    # Source and drain stripes stay on Metal1, with one Via1 at the channel end of their
    # contacts, so that neighbouring stripes couple on one metal only.
    set away [expr {$tongue == 0 ? -$sign : $sign}]
    set end [expr {$y + $away * ($coverage / 100.0 * ($w / 2 - 0.07) - 0.15)}]
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [expr {$x + ($i - $nf / 2.0) * $pitch}]
        set index [expr {$flip ? $nf - $i : $i}]
        set net [lindex $nets [expr {$index % 2}]]
        square via1 $sx $end 0.2
        wire metal2 $net [expr {$sx - 0.1}] [expr {$end - 0.15}] [expr {$sx + 0.1}] [expr {$end + 0.15}]
        pin $net $sdchannel $sx $end $away
    }

    # gate contacts, joined by the generator on more than one finger
    set gy [expr {$y + $sign * ($w / 2 + 0.22)}]
    if {$tongue != 0} {
        set vx [expr {$x + $tongue}]
        set reach [expr {$tongue > 0 ? 0.15 : -0.15}]
        rect metal1 $x [expr {$gy - 0.1}] [expr {$vx + $reach}] [expr {$gy + 0.1}]
        square metal1 $vx $gy 0.3
        square via1 $vx $gy 0.2
        wire metal2 $gatenet [expr {$vx - 0.1}] [expr {$gy - 0.15}] [expr {$vx + 0.1}] [expr {$gy + 0.15}]
        pin $gatenet $gatechannel $vx $gy $sign
    } elseif {$viagate} {
        record metal2 $gatenet [expr {$x - 0.1}] [expr {$gy - 0.145}] [expr {$x + 0.1}] [expr {$gy + 0.145}]
        if {$nf > 1} {
            # fill the notches between the finger contacts and the stub
            set half [expr {($nf - 1) * $pitch / 2 + 0.1}]
            wire metal2 $gatenet [expr {$x - $half}] [expr {$gy - 0.145}] [expr {$x + $half}] [expr {$gy + 0.145}]
        }
        pin $gatenet $gatechannel $x $gy $sign
    } else {
        # A narrow device gets its gate via away from the stripes, on a Metal1 tongue.
        set vy [expr {$gy + $sign * 0.45}]
        rect metal1 [expr {$x - 0.13}] $gy [expr {$x + 0.13}] [expr {$vy + $sign * 0.15}]
        square via1 $x $vy 0.2
        wire metal2 $gatenet [expr {$x - 0.1}] [expr {$vy - 0.15}] [expr {$x + 0.1}] [expr {$vy + 0.15}]
        pin $gatenet $gatechannel $x $vy $sign
    }
}

# Standard cell from the kit with its origin at (x, y), a via on the Metal1 of each pin named
# in pinnets, a list of pins and their nets.
proc stdcell {name cell x y pinnets channel} {
    array set places {
        sg13g2_inv_1,A {0.47 1.685} sg13g2_inv_1,Y {0.97 2.4}
        sg13g2_inv_2,A {0.445 1.685} sg13g2_inv_2,Y {1.32 1.685}
        sg13g2_nand2_1,A {1.435 1.685} sg13g2_nand2_1,B {0.475 1.685} sg13g2_nand2_1,Y {0.96 2.4}
    }
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell
    identify $name
    select clear
    foreach {pinname net} $pinnets {
        lassign $places($cell,$pinname) px py
        set px [expr {$x + $px}]
        set py [expr {$y + $py}]
        square via1 $px $py 0.2
        wire metal2 $net [expr {$px - 0.1}] [expr {$py - 0.15}] [expr {$px + 0.1}] [expr {$py + 0.15}]
        pin $net $channel $px $py 1
    }
}

# Horizontal Metal3 track of one net in one or more channels: Metal2 stubs from every waiting
# pin, a via at each, and the track across them and any extra points (risers, ports).
proc track {net channels y {extra {}} {width 0.24}} {
    global pins stubwidth
    set xs $extra
    foreach channel $channels {
        if {![info exists pins($net,$channel)]} { error "no pins of $net in $channel" }
        foreach p $pins($net,$channel) {
            lassign $p px py direction
            set far [expr {$y + ($y > $py ? 0.15 : -0.15)}]
            wire metal2 $net [expr {$px - $stubwidth / 2}] $py [expr {$px + $stubwidth / 2}] $far
            square via2 $px $y 0.2
            lappend xs $px
        }
        unset pins($net,$channel)
    }
    set xs [lsort -real $xs]
    set x1 [expr {[lindex $xs 0] - 0.15}]
    set x2 [expr {[lindex $xs end] + 0.15}]
    if {$x2 - $x1 < 0.8} {
        set middle [expr {($x1 + $x2) / 2}]
        set x1 [expr {$middle - 0.4}]
        set x2 [expr {$middle + 0.4}]
    }
    set half [expr {$width / 2}]
    wire metal3 $net $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# Vertical Metal4 riser joining tracks of one net at the given heights, with Via3 at each;
# it also reaches the heights in "reach", where it ends at a port or a Via4.
proc riser {net x ys {width 0.24} {reach {}}} {
    set all [lsort -real [concat $ys $reach]]
    set half [expr {$width / 2}]
    wire metal4 $net [expr {$x - $half}] [expr {[lindex $all 0] - 0.15}] \
        [expr {$x + $half}] [expr {[lindex $all end] + 0.15}]
    foreach y $ys { square via3 $x $y 0.2 }
}

# Vertical Metal2 link joining Metal3 tracks of one net at the given heights, with Via2 at each.
proc link {net x ys {width 0.2}} {
    set ys [lsort -real $ys]
    set half [expr {$width / 2}]
    wire metal2 $net [expr {$x - $half}] [expr {[lindex $ys 0] - 0.15}] \
        [expr {$x + $half}] [expr {[lindex $ys end] + 0.15}]
    foreach y $ys { square via2 $x $y 0.2 }
}

# Horizontal Metal3 jumper with no pins, for ports and straps.
proc jumper {net y x1 x2 {width 0.24}} {
    set half [expr {$width / 2}]
    wire metal3 $net [expr {min($x1, $x2) - 0.15}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + 0.15}] [expr {$y + $half}]
}

# Tap strip, diffusion under Metal1 with its contacts; ptap on the substrate, ntap in the well.
proc tapstrip {kind x1 y1 x2 y2} {
    if {$kind eq "p"} { set diff psd; set cont psc } else { set diff nsd; set cont nsc }
    rect $diff $x1 $y1 $x2 $y2
    rect $cont [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect metal1 $x1 $y1 $x2 $y2
}

# Via stack from Metal1 up to Metal4 at one point, with landing pads wide enough for min area.
proc stack {x y {from 1} {to 4}} {
    for {set level $from} {$level < $to} {incr level} {
        square metal$level $x $y 0.4
        square via$level $x $y 0.2
        square metal[expr {$level + 1}] $x $y 0.4
    }
}

# Stubs of one net straight onto a Metal1 strip below or above, through Via1.
proc tie {net channel y} {
    global pins stubwidth
    foreach p $pins($net,$channel) {
        lassign $p px py direction
        set far [expr {$y + ($y > $py ? 0.15 : -0.15)}]
        wire metal2 $net [expr {$px - $stubwidth / 2}] $py [expr {$px + $stubwidth / 2}] $far
        square via1 $px $y 0.2
    }
    unset pins($net,$channel)
}

proc leftover {} {
    global pins
    if {[array size pins] > 0} { error "pins left unrouted: [array names pins]" }
}

# Converter, drawn left of the axis with its axis side near x = -0.6. The reference converter
# is the same cell mirrored.
proc converter {} {
    set yn 10.7
    set yp 17.9
    set bottom -1.2

    # input switches; the PMOS sits in a well of its own, tied to the input
    mos Min_p p 2.0 8 -4.0 $yp up {in bp} pg_in Mp Pg
    mos Min_n n 2.0 4 -3.6 $yn down {in bp} ng_in Mn Ng
    mos Mref_p p 1.0 1 -9.125 $yp up {vref bp} pg_ref Mp Pg
    mos Mref_n n 0.5 1 -9.125 $yn down {vref bp} ng_ref Mn Ng

    # crossing detector, every terminal on cross facing the channel between the rows
    mos Md_n n 3.35 2 -10.79 $yn up {vss cross} bp M Mn 0 1.0
    # The gain-2 load shares the first load's drain stripe, so that it adds almost no junction
    # on cross.
    mos Md_load p 1.0 1 -10.535 $yp up {vdd cross} det_b M Pg 1 0 0
    mos Md_boost p 1.0 1 -11.045 $yp up {vdd cross} boost_b M Pg 0 0 0
    mos Md_rst n 1.0 1 -12.455 $yn down {vss cross} det_b M Ng
    mos Md2_p p 0.5 1 -12.2 $yp down {vdd fire} cross Pg M
    mos Md2_n n 2.0 2 -13.865 $yn up {vss fire} cross Ng M
    mos Md2_rst p 1.5 1 -13.28 $yp down {vdd fire} top_rst_b Pg M
    mos Md3_p p 2.0 3 -15.2 $yp up {vdd edge} fire M Pg
    mos Md3_n n 1.0 1 -15.275 $yn down {vss edge} fire M Ng
    mos Md3_rst n 1.0 1 -16.99 $yn down {vss edge} det_b M Ng

    # top plate reset
    mos Mrst p 2.0 4 -17.63 $yp up {vdd top} top_rst_b M Pg

    # input select: NAND gates on the PMOS switch gates, pass gates on the NMOS switch gates
    mos Ms_pin_p p 2.0 4 -20.57 $yp up {vdd pg_in} in_en M Pg
    mos Ms_pin_c p 1.0 1 -22.745 $yp up {vdd pg_in} cal_b M Pg
    mos Ms_pin_n n 2.0 3 -20.315 $yn down {pg_in pin_s} in_en M Ng
    mos Ms_pin_s n 2.0 3 -23.0 $yn down {pin_s vss} cal_b M Ng
    mos Ms_pref_p p 1.0 1 -24.155 $yp up {vdd pg_ref} in_en M Pg
    mos Ms_pref_c p 1.0 1 -25.565 $yp up {vdd pg_ref} cal M Pg
    mos Ms_pref_n n 1.0 1 -24.92 $yn down {pg_ref pref_s} in_en M Ng
    mos Ms_pref_s n 1.0 1 -26.33 $yn down {pref_s vss} cal M Ng
    mos Ms_nin_p p 2.0 2 -28.03 $yp up {ng_in in_en} cal M Pg
    mos Ms_nin_n n 2.0 2 -28.03 $yn down {ng_in in_en} cal_b M Ng
    mos Ms_nin_off n 0.5 1 -31.51 $yn down {ng_in vss} cal M Ng
    mos Ms_nref_p p 1.0 1 -29.695 $yp up {ng_ref in_en} cal_b M Pg
    mos Ms_nref_n n 1.0 1 -29.695 $yn down {ng_ref in_en} cal M Ng
    mos Ms_nref_off n 0.5 1 -32.92 $yn down {ng_ref vss} cal_b M Ng

    # control gates, on the guard ring's lower side
    stdcell Xcal_inv sg13g2_inv_1 -19.3 0.25 {A cal Y cal_b} Ng
    stdcell Xdet_inv sg13g2_inv_2 -12.0 0.25 {A top_rst_b Y det_b} Ng
    stdcell Xboost_nand sg13g2_nand2_1 -10.08 0.25 {A top_rst_b B gain2 Y boost_b} Ng

    # wells, taps and guard ring
    rect nwell -30.45 16.3 -8.41 20.55
    rect nwell -6.5 16.3 -1.5 20.55
    tapstrip n -30.15 19.85 -8.71 20.21
    tapstrip n -6.2 19.85 -1.8 20.21
    tapstrip p -36.1 8.3 -0.6 8.66
    tapstrip p -36.6 -0.95 -0.6 -0.45
    tapstrip p -36.6 22.8 -0.6 23.3
    tapstrip p -36.6 -0.95 -36.1 23.3
    tapstrip p -1.1 -0.95 -0.6 23.3
    rect metal1 -19.3 -0.75 -10.08 0.1
    tie vss Ng 8.48
    tie vdd Pg 20.03

    # gate channel of the NMOS row
    track ng_in Ng 7.9 {-30.6}
    track ng_ref Ng 7.4 {-32.2}
    track cal_b Ng 6.9 {-30.0}
    track det_b Ng 6.9 {-11.2}
    track cal Ng 6.4 {-27.3}
    track top_rst_b Ng 6.4 {-16.3}
    track in_en Ng 5.9 {-26.7}
    track fire Ng 5.9 {-14.6}
    track boost_b Ng 2.65 {-7.1}
    track gain2 Ng 1.935

    # source and drain channel between the rows
    track vdd M 16.2 {-34.2} 0.44
    track ng_in M 15.6 {-30.6}
    track pg_ref M 15.6 {-25.0}
    track pg_in M 15.6 {-22.0}
    track top M 15.6 {-18.4}
    track cross M 15.6
    track bp Mp 15.6 {-2.49}
    track in_en M 15.1 {-26.7}
    track top_rst_b M 15.1 {-16.3}
    track in Mp 15.1 {-2.0}
    track ng_ref M 14.6 {-32.2}
    track vref {Mp Mn} 14.6 {-1.3}
    track pref_s M 14.1
    track pin_s M 14.1
    track edge M 14.1 {-15.6}
    track bp Mn 13.6 {-2.49}
    track in Mn 13.0 {-2.0}
    track vss M 13.0 {-35.4} 0.44

    # gate channel of the PMOS row
    track det_b Pg 22.2 {-11.2}
    track in_en Pg 21.7 {-26.7}
    track top_rst_b Pg 21.7 {-16.3}
    track fire Pg 21.7 {-14.6}
    track cal Pg 21.2 {-27.3}
    track pg_ref Pg 21.2 {-25.0}
    track cal_b Pg 20.7 {-30.0}
    track pg_in Pg 20.7 {-22.0}
    track boost_b Pg 19.07 {-7.1}

    leftover

    # risers between the channels, and down to the ports
    riser vref -1.3 {14.6} 0.24 $bottom
    riser det_b -11.2 {6.9 22.2}
    riser fire -14.6 {5.9 21.7}
    riser gain2 -9.605 {1.935} 0.24 $bottom
    riser edge -15.6 {14.1} 0.24 $bottom
    riser top_rst_b -16.3 {6.4 15.1 21.7} 0.24 $bottom
    link boost_b -7.1 {2.65 19.07}
    wire metal2 boost_b -11.145 18.45 -10.945 19.22
    wire metal2 boost_b -9.22 2.0 -9.02 2.8
    wire metal2 gain2 -9.705 1.25 -9.505 2.085
    riser pg_in -22.0 {15.6 20.7}
    riser pg_ref -25.0 {15.6 21.2}
    riser in_en -26.7 {5.9 15.1 21.7} 0.24 $bottom
    riser cal -27.3 {6.4 21.2} 0.24 $bottom
    riser cal_b -30.0 {6.9 20.7}
    riser ng_in -30.6 {7.9 15.6}
    riser ng_ref -32.2 {7.4 14.6}
    riser in -2.0 {13.0 15.1 20.03} 0.24 $bottom
    # the switch PMOS's well tap joins the input
    stack -2.0 20.03 1 3

    # supply straps, fed by the channel tracks, the tap strips and the inverters' rails
    riser vdd -34.2 {4.03 16.2 20.03} 0.8 $bottom
    riser vss -35.4 {-0.7 8.48 13.0} 0.8 $bottom
    rect metal1 -34.4 3.83 -10.08 4.23
    rect metal1 -34.4 19.85 -30.15 20.21
    stack -34.2 4.03 1 3
    stack -34.2 20.03 1 3
    stack -35.4 -0.7 1 3
    stack -35.4 8.48 1 3

    # Sampling capacitor: the ramp node on its Metal5 electrode and the bottom plate bp on its
    # TopMetal1 electrode, the one further from the substrate.
    set capx -8.8
    set capy 24.5
    box [um $capx] [um $capy] [um $capx] [um $capy]
    magic::gencell sg13g2::cap_cmim Cs w 7.3 l 7.3
    set yc [expr {$capy + 4.25}]

    # Bottom plate down to its switches: TopMetal1 tab, TopVia1, Metal5 island, Via4, riser.
    # TopVia1 must stay 1.17 um from the MIM edge, so the island sits below the plate.
    set island [expr {$yc - 5.15}]
    rect metal6 -3.31 [expr {$island - 0.63}] -1.67 [expr {$yc - 3.0}]
    square via5 -2.49 $island 0.62
    square via4 -2.49 $island 0.2
    riser bp -2.49 {15.6 13.6} 0.24 $island

    # ramp node: Metal5 strap from the plate to the reset PMOS riser
    rect metal5 -18.65 24.6 $capx 25.4
    square via4 -18.4 25.0 0.2
    riser top -18.4 15.6 0.24 25.0
}

# Time comparator, symmetric about x = 0 with the signal side on the left, its lowest track at y.
proc comparator {y} {
    set yn [expr {$y + 4.2}]
    set yp [expr {$y + 10.4}]
    set bottom [expr {$y - 1.35}]
    # The two sides' gate tracks keep another track between them, so that they couple less, and
    # each side has one near and one far gate track, so that they load alike.
    foreach {name value} {ng0 -0.35 ng1 0.15 ng2 0.65 vss 6.3 foot 6.9 tail 7.45 side 8.0 out 8.5 \
                          vdd 9.1 pg0 12.9 pg1 13.4 pg2 13.9 ptap 1.72 ntap 12.28} {
        set at($name) [expr {$y + $value}]
    }

    # precharge and equalizer
    mos Meq p 2.0 1 0.0 $yp up {side_sig side_ref} en M Pg
    mos Mpre_s p 2.0 2 -1.41 $yp up {vdd side_sig} en M Pg
    mos Mpre_r p 2.0 2 1.41 $yp up {vdd side_ref} en M Pg 1

    # cross-coupled pair, input pair and tail
    mos Mp_s p 2.0 2 -3.075 $yp up {vdd side_sig} side_ref M Pg
    mos Mp_r p 2.0 2 3.075 $yp up {vdd side_ref} side_sig M Pg 1
    mos Mtail n 3.5 4 0.0 $yn down {vss tail} en M Ng
    mos Mn_s n 3.0 4 -2.94 $yn down {tail foot_sig} side_ref M Ng
    mos Mn_r n 3.0 4 2.94 $yn down {tail foot_ref} side_sig M Ng 1
    mos Min_s n 3.0 2 -5.37 $yn down {foot_sig side_sig} sig M Ng
    mos Min_r n 3.0 2 5.37 $yn down {foot_ref side_ref} ref M Ng 1

    # output drivers
    mos Mp_qb p 1.5 2 -4.995 $yp up {vdd qb} side_sig M Pg
    mos Mp_q p 1.5 2 4.995 $yp up {vdd q} side_ref M Pg 1
    mos Mn_qb n 1.0 1 -7.035 $yn down {vss qb} side_sig M Ng
    mos Mn_q n 1.0 1 7.035 $yn down {vss q} side_ref M Ng 1

    # feet and tail held at ground while en is low, with the inverter for en_b, left of the
    # supply risers
    mos Men_p p 1.0 1 -12.0 $yp up {vdd en_b} en M Pg
    mos Men_n n 0.5 1 -12.0 $yn down {vss en_b} en M Ngl
    mos Mpre_t n 1.5 2 -13.8 $yn down {tail vss} en_b M Ngb

    # wells and taps
    rect nwell -12.8 [expr {$yp - 1.35}] 6.0 [expr {$at(ntap) + 0.5}]
    tapstrip n -12.5 [expr {$at(ntap) - 0.18}] 5.7 [expr {$at(ntap) + 0.18}]
    tapstrip p -14.8 [expr {$at(ptap) - 0.18}] 7.7 [expr {$at(ptap) + 0.18}]

    # gate channels
    track side_ref Ng $at(ng2) {4.2}
    track sig Ng $at(ng1) {-5.6}
    track en Ng $at(ng1)
    track ref Ng $at(ng1) {5.6}
    track side_sig Ng $at(ng0) {-4.2}
    track en Ngl $at(ng1) {-11.4}
    track en_b Ngb $at(ng1) {-12.8}
    track side_sig Pg $at(pg0) {-4.2}
    track en Pg $at(pg1) {-11.4}
    track side_ref Pg $at(pg2) {4.2}

    # source and drain channel
    track vdd M $at(vdd) {-9.0 9.0} 0.44
    track qb M $at(out) {-7.6}
    track q M $at(out) {7.6}
    track side_sig M $at(side) {-4.2}
    track side_ref M $at(side) {4.2}
    track foot_sig M $at(foot)
    track foot_ref M $at(foot)
    track en_b M $at(foot) {-12.8}
    track tail M $at(tail)
    track vss M $at(vss) {-10.0 10.0} 0.44
    leftover

    # risers and ports
    riser side_sig -4.2 [list $at(ng0) $at(side) $at(pg0)]
    riser side_ref 4.2 [list $at(ng2) $at(side) $at(pg2)]
    riser en 0.0 [list $at(ng1) $at(pg1)] 0.24 $bottom
    riser en -11.4 [list $at(ng1) $at(pg1)]
    riser en_b -12.8 [list $at(ng1) $at(foot)]
    riser sig -5.6 $at(ng1) 0.24 $bottom
    riser ref 5.6 $at(ng1) 0.24 $bottom
    riser qb -7.6 $at(out) 0.24 $bottom
    riser q 7.6 $at(out) 0.24 $bottom
    foreach side {-1 1} {
        rect metal1 [expr {$side * 5.7}] [expr {$at(ntap) - 0.18}] [expr {$side * 9.2}] [expr {$at(ntap) + 0.18}]
        rect metal1 [expr {$side * 7.7}] [expr {$at(ptap) - 0.18}] [expr {$side * 10.2}] [expr {$at(ptap) + 0.18}]
        stack [expr {$side * 9.0}] $at(ntap) 1 3
        stack [expr {$side * 10.0}] $at(ptap) 1 3
    }
}

# Top cell: converters mirrored about x = 0, buses below them, comparator under the buses.
proc place {cell name x y {mirror 0}} {
    global cellbox
    lassign $cellbox($cell) x1 y1 x2 y2
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell
    identify $name
    if {$mirror} {
        sideways
        set left [expr {$x - $x2}]
    } else {
        set left [expr {$x + $x1}]
    }
    move to [um $left] [um [expr {$y + $y1}]]
    lassign [box values] a1 b1 a2 b2
    if {abs($a1 - $left) > 0.003 || abs($b1 - $y - $y1) > 0.003} { error "$name placed at $a1 $b1, not $left" }
    select clear
}

proc portlabel {name layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

proc slicer_core {} {
    set comparator_y -21.2
    place vtc Xsig 0 0
    place vtc Xref 0 0 1
    place time_comparator Xcmp 0 $comparator_y

    # shared controls and the reference, then the supplies
    jumper vref -2.0 -1.3 2.0
    jumper top_rst_b -2.5 -16.3 16.3
    jumper cal -3.0 -27.3 27.3
    jumper in_en -3.5 -26.7 26.7
    jumper gain2 -1.5 -9.605 9.605
    jumper vdd -4.3 -35.4 35.4 0.8
    jumper vss -5.5 -35.4 35.4 0.8
    foreach side {-1 1} {
        set x [expr {$side * 27.3}]
        riser cal $x -3.0 0.24 -1.35
        riser top_rst_b [expr {$side * 16.3}] -2.5 0.24 -1.35
        riser in_en [expr {$side * 26.7}] -3.5 0.24 -1.35
        riser gain2 [expr {$side * 9.605}] -1.5 0.24 -1.35
        riser vdd [expr {$side * 34.2}] -4.3 0.8 -1.35
        riser vss [expr {$side * 35.4}] -5.5 0.8 -1.35
        riser vref [expr {$side * 1.3}] -2.0 0.24 -1.35
        riser vdd [expr {$side * 9.0}] [list -4.3 [expr {$comparator_y + 9.1}] [expr {$comparator_y + 12.28}]] 0.5
        riser vss [expr {$side * 10.0}] [list -5.5 [expr {$comparator_y + 6.3}] [expr {$comparator_y + 1.72}]] 0.5
    }
    riser vref 2.0 -2.0 0.24 -1.35

    # ramp node: the two plates' Metal5 joined on the axis
    rect metal5 -0.6 27.0 0.6 30.5

    # ports
    set low [expr {$comparator_y - 1.35}]
    foreach {name layer x y} [list pad metal4 -2.0 -1.2 edge_sig metal4 -15.6 -1.2 edge_ref metal4 15.6 -1.2 \
            vref metal3 0.0 -2.0 top_rst_b metal3 0.0 -2.5 cal metal3 0.0 -3.0 in_en metal3 0.0 -3.5 \
            vdd metal3 0.0 -4.3 vss metal3 0.0 -5.5 top metal5 0.0 28.75 \
            late_sig metal4 -5.6 $low late_ref metal4 5.6 $low cmp_en metal4 0.0 $low \
            q metal4 7.6 $low qb metal4 -7.6 $low] {
        portlabel $name $layer $x $y
    }
    portlabel gain2 metal3 0.0 -1.5
}

# build
random seed 1
gds readonly true
gds read $pdk/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
units microns

if {[catch {
    load vtc
    converter
    select top cell
    set cellbox(vtc) [box values]
    array unset drawn
    load time_comparator
    comparator 0.0
    select top cell
    set cellbox(time_comparator) [box values]
    array unset drawn
    load slicer_core
    slicer_core
    select top cell
    gds write slicer_core.gds
} message]} {
    puts stderr "slicer_core layout failed: $message"
    exit 1
}
quit -noprompt
