# pga_foa: the drawn flexible op-amp core of tunable-baseband-pga (IHP SG13G2, all devices sg13_lv).
# One Magic script: the kit's generators draw each device of cells/pga_foa.spice (sizes and nets read
# from that netlist) and this script places them in rows and wires them by hand:
#  - every row block has a channel of Metal2 tracks below its devices (sources, drains, taps, resistor
#    ends) and one above (gates); each terminal drops a Metal1 stub and a Via1 onto its net's track,
#    in the order of the hand-written table 'trackrank';
#  - each track runs to its net's Metal3 spine in the spine column at x = 0 (table 'spines');
#  - p-side rows (outp, n1p, ...) sit left of the spines and their n-side mirrors right, at the same
#    heights, so a p net's track never meets an n net's track (p spines left of n spines);
#  - the MIM arrays (Cc with the X caps, Cpn) run their plates' nets on Metal5 / Metal4 to the spines.
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/pga_foa.tcl
# writes build/layout/pga_foa.mag and pga_foa.gds (then scripts/extblock.py adds EXTBlock over rppd).

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir $root/build/layout
cd $root/build/layout
foreach f [glob -nocomplain *.mag] {file delete $f}
drc off
snap internal

# ---------------------------------------------------------------- the netlist
proc um {s} {
    if {[regexp {^([-0-9.e+]+)u$} $s -> n]} {return [expr {round($n * 1000) / 1000.0}]}
    return [expr {round($s * 1e9) / 1000.0}]
}
set fh [open $root/cells/pga_foa.spice]; set text [read $fh]; close $fh
regsub -all {\n\+} $text " " text
foreach line [split $text \n] {
    if {[regexp {^\.subckt pga_foa (.*)$} $line -> ports]} {set ports [string tolower $ports]}
    if {![regexp {^(X\S+)\s+(.*)$} $line -> name rest]} continue
    set nets {}; set pars {}
    foreach wd [regexp -all -inline {\S+} $rest] {
        if {[regexp {^(\w+)=(\S+)$} $wd -> k v]} {dict set pars $k $v
        } elseif {[regexp {^(sg13_lv_[np]mos|rppd|cap_cmim)$} $wd]} {set model $wd
        } else {lappend nets [string tolower $wd]}
    }
    set dev($name) [list $model $nets $pars]
    set used($name) 0
}

# p-side nets and their n-side mirrors; all other nets are shared
set pairs {outp outn n1p n1n xsp xsn pp pn crbp crbn ctbp ctbn}
foreach k {0 1 2 3} {lappend pairs g2p$k g2n$k c1p$k c1n$k cr${k}p cr${k}n ct${k}p ct${k}n bpp$k bpn$k tp$k tn$k}
foreach {a b} $pairs {set nm($a) $b; set nm($b) $a}
proc mnet {n} {expr {[info exists ::nm($n)] ? $::nm($n) : $n}}
# a device's mirror: same model and sizes, nets mirrored (sources and drains may swap)
proc mdev {d} {
    lassign $::dev($d) model nets pars
    set want [lmap n $nets {mnet $n}]
    set swap [lreplace $want 0 2 [lindex $want 2] [lindex $want 1] [lindex $want 0]]
    foreach o [array names ::dev] {
        lassign $::dev($o) m2 n2 p2
        if {$m2 eq $model && $p2 eq $pars && ($n2 eq $want || ($model ne "cap_cmim" && $n2 eq $swap))} {return $o}
    }
    error "no mirror for $d"
}

# ---------------------------------------------------------------- drawing helpers (um, 5 nm grid)
proc lmax {l} {lindex [lsort -real $l] end}
proc lmin {l} {lindex [lsort -real $l] 0}
proc g {v} {expr {round($v * 200) / 200.0}}
proc rect {layer x1 y1 x2 y2} {
    box values [g [expr {min($x1, $x2)}]]um [g [expr {min($y1, $y2)}]]um [g [expr {max($x1, $x2)}]]um [g [expr {max($y1, $y2)}]]um
    paint $layer
}
set vias {}
# vias are painted last, over the metals; TopVia1 (via5) takes a 0.62 um square, the others 0.2 um
proc via {type x y} {lappend ::vias $type $x $y}
proc paint_vias {} {
    foreach {type x y} $::vias {
        set h [expr {$type eq "via5" ? 0.31 : 0.1}]
        rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}
# a kit device drawn once into its own cell, placed by its origin
proc place {gen pars x y} {
    set cell [string map {. p - m} "d_[join [concat $gen [dict values $pars]] _]"]
    if {[lsearch [cellname list allcells] $cell] < 0} {
        load $cell -silent
        box values 0 0 0 0
        sg13g2::${gen}_draw [dict merge [sg13g2::${gen}_defaults] $pars]
        save $cell
        load pga_foa
    }
    box values 0 0 0 0
    getcell $cell child 0 0 parent [g $x]um [g $y]um
}

# ---------------------------------------------------------------- elements of a row
# An element is a dict: kind, class (n, or p:BODY), hx (half width), below/above (extent under and over
# the row's diffusion top), terms {dx dir attach net} and what draws it.
proc finger_split {d nf} {
    incr ::used($d) $nf
    return $::dev($d)
}
proc mos {type wf l nf strips gates body} {
    set wf [expr {double($wf)}]; set l [expr {double($l)}]
    set p [expr {$l + 0.38}]
    set terms {}
    for {set i 0} {$i <= $nf} {incr i} {lappend terms [list [expr {($i - $nf / 2.0) * $p}] down [expr {-$wf + 0.15}] [lindex $strips $i]]}
    if {[llength $gates] == 1} {
        lappend terms [list 0 up 0.22 [lindex $gates 0]]
    } else {
        for {set j 0} {$j < $nf} {incr j} {lappend terms [list [expr {($j + 0.5 - $nf / 2.0) * $p}] up 0.22 [lindex $gates $j]]}
    }
    dict create kind mos type $type wf $wf l $l nf $nf cg [expr {[llength $gates] == 1}] \
        class [expr {$type eq "n" ? "n" : "p:$body"}] hx [expr {$nf * $p / 2.0 + 0.15}] reach -0.25 \
        below [expr {$wf + ($type eq "p" ? 0.31 : 0.18)}] above 0.37 terms $terms
}
# DEV or DEV:NF (NF of its fingers), pair:A:B (one finger of A and one of B on a shared source),
# in:DEV (one finger of an input device), dummy:W:L:NF (shorted to vss), tap (substrate), ntap:NET (well),
# res:DEV:N (N segments in series)
proc element {spec} {
    set f [split $spec :]
    switch -glob -- [lindex $f 0] {
        tap {return [dict create kind tap type n class n hx 0.15 below 1.0 above 0 reach -0.25 terms {{0 down -0.85 vss}}]}
        ntap {set n [lindex $f 1]; return [dict create kind tap type p class p:$n hx 0.15 below 1.0 above 0 reach -0.25 terms [list [list 0 down -0.85 $n]]]}
        dummy {lassign $f - w l nf; return [mos n $w $l $nf [lrepeat [expr {$nf + 1}] vss] vss vss]}
        pair {
            lassign $f - a b
            lassign [finger_split $a 1] model na pa
            lassign [finger_split $b 1] - nb
            set wf [expr {[um [dict get $pa w]] / [dict get $pa ng]}]
            return [mos n $wf [um [dict get $pa l]] 2 [list [lindex $na 0] [lindex $na 2] [lindex $nb 0]] \
                [list [lindex $na 1] [lindex $nb 1]] vss]
        }
        in {
            lassign [finger_split [lindex $f 1] 1] model nets pars
            set wf [expr {[um [dict get $pars w]] / [dict get $pars ng]}]
            return [mos n $wf [um [dict get $pars l]] 1 [list [lindex $nets 0] [lindex $nets 2]] [list [lindex $nets 1]] vss]
        }
        res {
            lassign $f - d n
            lassign $::dev($d) - nets pars
            set ::used($d) 1
            set w [um [dict get $pars w]]; set ls [expr {[um [dict get $pars l]] / $n}]
            set pitch [expr {$w + 0.9}]; set x0 [expr {-($n - 1) * $pitch / 2.0}]
            set bot [expr {0.22 - $ls - 0.56}]
            set terms [list [list $x0 down $bot [lindex $nets 0]]]
            set xl [expr {-$x0}]
            lappend terms [expr {$n % 2 ? [list $xl up 0.22 [lindex $nets 1]] : [list $xl down $bot [lindex $nets 1]]}]
            return [dict create kind res type n class r w $w ls $ls n $n pitch $pitch hx [expr {-$x0 + $w / 2 + 0.2}] \
                below [expr {$ls + 0.67}] above 0.55 reach [expr {$bot - 0.55}] terms $terms]
        }
        default {
            set d [lindex $f 0]
            lassign $::dev($d) model nets pars
            set ng [dict get $pars ng]
            set nf [expr {[llength $f] > 1 ? [lindex $f 1] : $ng}]
            incr ::used($d) $nf
            lassign $nets dn gn sn bn
            set strips {}
            for {set i 0} {$i <= $nf} {incr i} {lappend strips [expr {$i % 2 ? $sn : $dn}]}
            return [mos [string index $model 8] [expr {[um [dict get $pars w]] / $ng}] [um [dict get $pars l]] $nf $strips [list $gn] $bn]
        }
    }
}
proc mirror_spec {spec} {
    set f [split $spec :]
    switch -glob -- [lindex $f 0] {
        tap - dummy* {return $spec}
        ntap {return ntap:[mnet [lindex $f 1]]}
        pair {return pair:[mdev [lindex $f 1]]:[mdev [lindex $f 2]]}
        in {return in:[mdev [lindex $f 1]]}
        res {return res:[mdev [lindex $f 1]]:[lindex $f 2]}
        default {return [join [lreplace $f 0 0 [mdev [lindex $f 0]]] :]}
    }
}
# gap between diffusions (or resistor blocks) of neighbours
proc gap {a b} {
    set ca [dict get $a class]; set cb [dict get $b class]
    if {$ca eq "r" || $cb eq "r"} {return 0.6}
    if {$ca eq $cb} {return 0.45}
    if {[string match p:* $ca] && [string match p:* $cb]} {return 2.9}
    return 1.4
}

# ---------------------------------------------------------------- floorplan (bottom to top)
# the four sections' input pairs: one common-centroid row, section 3 on even places, 2 on 1 5 9 13,
# 1 on 3 11, 0 on 7; the right half mirrored so that xsp and xsn share the centroid too. Each side has its
# own tail (the pair is degenerated between them), so a place holds two input fingers, and its two tail
# fingers share their vss source
set order {3 2 3 1 3 2 3 0 3 2 3 1 3 2 3}
set inputs {dummy:3:0.35:2}; set tails {tap dummy:2:2:1}
foreach s $order i [lsearch -all $order *] {
    lappend inputs {*}[expr {$i <= 7 ? "in:XM1${s}p in:XM1${s}n" : "in:XM1${s}n in:XM1${s}p"}]
    lappend tails [expr {$i <= 7 ? "pair:XMT${s}p:XMT${s}n" : "pair:XMT${s}n:XMT${s}p"}]
}
lappend inputs dummy:3:0.35:2; lappend tails dummy:2:2:1 tap
# two towers, p side left and its n-side mirror right (a "pair"), or own rows on either side; full-width
# rows (centre, ring, the MIM arrays) start above both towers
set bands [list \
    pair {tap XM33p:16 tap XM33p:16 tap} \
    pair {tap XM33p:16 tap XM33p:16 tap} \
    pair {tap XM32p:16 tap XM32p:16 tap} \
    pair {tap XM31p:16 tap XM3bp:8 tap} \
    pair {tap XM3bp:8 tap XM30p:8 tap} \
    pair {ntap:vdd XM23p:8 XM22p ntap:vdd XM23p:8 XM21p XM20p ntap:vdd XMS0e XMS1e XMS2e XMS3e XMB4 ntap:vdd XML3p ntap:vdd XML2p XML1p XML0p ntap:vdd} \
    pair {ntap:g2p0 XMTG0pp ntap:g2p1 XMTG1pp ntap:g2p2 XMTG2pp ntap:g2p3 XMTG3pp ntap:g2p3 tap XMTG0pn XMTG1pn XMTG2pn XMTG3pn XMU4p tap} \
    left {tap XMB0 XMD2 XMD6 tap XMB1 XMIenn XMD5 XMU3 XMU1 tap XMD1 XMD4 tap} \
    left {tap XMIs0n XMS0a XMS0b XMIs1n XMS1a XMS1b XMIs2n XMS2a XMS2b XMIs3n XMS3a XMS3b XMIc0n XMIc1n XMIc2n XMIc3n tap} \
    right {ntap:vdd XMC4 ntap:vdd XMC7 ntap:vdd XMIenp XMB2 XMB3 XMD8 ntap:vdd} \
    right {ntap:vdd XMC5 ntap:vdd XMC8 ntap:vdd XMD7 XMD3 XMU2 ntap:vdd} \
    right {ntap:vdd XMIs0p XMS0c XMIs1p XMS1c XMIs2p XMS2c XMIs3p XMS3c ntap:vdd XMIc0p XMIc1p XMIc2p XMIc3p ntap:vdd} \
    centre {tap res:XRCp:20 tap XMC1 XMC3:11 tap XMC3:10 XMC2 tap res:XRCn:20 tap} \
    centre [concat {tap XMK3p XMK2p XMK1p XMK0p} $tails {XMK0n XMK1n XMK2n XMK3n tap}] \
    centre {tap res:XRD3:8 tap res:XRD2:8 tap res:XRD1:8 tap res:XRD0:8 tap} \
    ring $inputs \
    cc {} \
    pair {ntap:n1p XMTCbpp XMTC0pp XMTC1pp XMTC2pp XMTC3pp ntap:n1p tap XMPp0 XMPp1 XMPp2 XMPp3 tap} \
    pair {tap XMTCbpn XMTC0pn XMTC1pn XMTC2pn XMTC3pn tap XMTH0p XMTH1p XMTH2p XMTH3p tap res:XRCbp:2 res:XRC0p:2 res:XRC1p:2 res:XRC2p:2 res:XRC3p:2 tap} \
    cpn {}]

# the order of tracks in a channel, nearest the devices first; a p net and its mirror share a rank;
# vss runs between X's two tracks in the input array's gate channel
set trackrank {xsp vss xsn vdd {outp outn} {n1p n1n} ib en enb vcm vocm cma cmb cmt sla slb sr vbp vcas sd
    {c1p0 c1n0} {c1p1 c1n1} {c1p2 c1n2} {c1p3 c1n3} {tp0 tn0} {tp1 tn1} {tp2 tn2} {tp3 tn3} gn0 gn1 gn2 gn3
    sec0 sec1 sec2 sec3 secb0 secb1 secb2 secb3 sl0 sl1 sl2 sl3 cc0 cc1 cc2 cc3 ccb0 ccb1 ccb2 ccb3
    {g2p0 g2n0} {g2p1 g2n1} {g2p2 g2n2} {g2p3 g2n3} {crbp crbn} {cr0p cr0n} {cr1p cr1n} {cr2p cr2n} {cr3p cr3n}
    {ctbp ctbn} {ct0p ct0n} {ct1p ct1n} {ct2p ct2n} {ct3p ct3n} {pp pn} {bpp0 bpn0} {bpp1 bpn1} {bpp2 bpn2} {bpp3 bpn3}
    cpn0 cpn1 cpn2 cpn3}
set r 0
foreach grp $trackrank {foreach n $grp {set rank($n) $r}; incr r}
# wide tracks and spines for the supplies and outputs
proc twidth {n} {expr {$n in {vss vdd outp outn} ? 0.6 : 0.2}}
proc swidth {n} {expr {$n in {vss vdd outp outn} ? 1.0 : 0.2}}
# space beside a wide line (Mn.e) or between thin ones
# and 0.6 um beside the high-impedance nodes (X, the first stage's outputs, the Miller nodes) and the
# common-mode feedback's sense and load nodes (vocm, cma), whose wiring capacitance sits in that loop
proc space {a b {na {}} {nb {}}} {
    foreach n [concat $na $nb] {if {[regexp {^(xs[pn]|n1[pn]|c[rt][0-3b][pn]|vocm|cma)$} $n]} {return 0.6}}
    expr {max($a, $b) > 0.39 ? 0.26 : 0.22}
}
# spine columns from left to right; nets in one column lie at different heights (checked). p nets stay
# left of their n mirrors, for the MIM arrays' tracks; X has quiet neighbours (nothing at its height, vdd, vss)
set spines {outp {g2p3 c1p3 pp} {g2p2 c1p2 bpp3} {g2p1 c1p1 bpp2} {g2p0 c1p0 bpp1} {sec3 tp3 bpp0} {sec2 tp2 ct3p}
    {sec1 tp1 ct2p} {sec0 tp0 ct1p} {secb3 ct0p} {secb2 ctbp} {secb1 cr3p} {secb0 cr2p} {sl3 cr1p} {sl2 cr0p} {sl1 crbp}
    {cma xsp} vdd n1p {gn3 cpn3} {gn2 cpn2} {gn1 cpn1} {gn0 cpn0} {sl0 cc3} {en cc2} {enb cc1} {vbp cc0} {sd ccb3}
    ccb2 ccb1 ccb0 n1n vss xsn crbn cr0n cr1n cr2n cr3n ctbn {vcas ct0n} {vocm ct1n} {vcm ct2n} {ib ct3n} tn0 tn1 tn2 tn3
    {cmb bpn0} {g2n0 c1n0 bpn1} {g2n1 c1n1 bpn2} {g2n2 c1n2 bpn3} {g2n3 c1n3 pn} outn}

# ---------------------------------------------------------------- rows: elements, places, channels
# a row block: elements placed left to right from x = 0; the right-hand mirror of a p-side row takes
# the mirrored devices in reverse order, so its tracks lie at the same heights with mirrored nets
proc build {specs} {
    set els [lmap s $specs {element $s}]
    set x 0; set prev {}
    foreach e $els {
        if {$prev ne ""} {set x [expr {$x + [gap $prev $e]}]}
        dict set e cx [expr {$x + [dict get $e hx]}]
        set x [expr {$x + 2 * [dict get $e hx]}]
        lappend out $e; set prev $e
    }
    set bot {}; set top {}
    foreach e $out {
        foreach t [dict get $e terms] {
            lassign $t dx dir - net
            if {$dir eq "down"} {lappend bot $net} else {lappend top $net}
        }
    }
    list $out $x [lsort -unique $bot] [lsort -unique $top]
}
set blocks {}
foreach {kind specs} $bands {
    switch $kind {
        pair {
            lappend blocks [list L [build $specs]]
            lappend blocks [list R [build [lreverse [lmap s $specs {mirror_spec $s}]]]]
        }
        left {lappend blocks [list L [build $specs]]}
        right {lappend blocks [list R [build $specs]]}
        centre - ring {lappend blocks [list [expr {$kind eq "ring" ? "G" : "C"}] [build $specs]]}
        default {lappend blocks [list $kind {}]}
    }
}
# the MIM arrays, outer column first (the right-hand arrays are their mirrors): D a dummy, b the base
# unit, c the X cap at the inner end. Units 1:2:4:8 share each array's centre. Cc rows have a channel
# between them; Cpn rows sit on their own Metal4 tracks, with the base unit at the inner end.
set ccrows {{D 3 2 3 1 0 3 2 3 c} {D 3 2 3 b 1 3 2 3}}
set cprows {{D 3 2 3 2 3 D} {D 1 3 0 3 1 D} {D 3 2 3 2 3 D}}
set ccnets {ctbp ct0p ct1p ct2p ct3p xsp}
set cpnets {vss pp bpp0 bpp1 bpp2 bpp3}

# spines: every port, and every net that meets more than one channel
foreach b $blocks {
    lassign $b side body
    if {$side in {L R C G}} {
        foreach ch [lrange $body 2 3] {foreach n $ch {incr chans($n)}}
    }
}
foreach n [concat $ccnets [lmap n $ccnets {mnet $n}] outp outn $cpnets [lmap n $cpnets {mnet $n}]] {incr chans($n)}
set need $ports
foreach n [array names chans] {if {$chans($n) > 1} {lappend need $n}}
set columns [lmap c $spines {set c [lmap n $c {expr {$n in $need ? $n : [continue]}}]; expr {$c eq "" ? [continue] : $c}}]
if {[llength [lsort -unique [join $spines]]] != [llength [join $spines]]} {error "a net has two spines"}
set spines [join $columns]
set miss [lmap n [lsort -unique $need] {expr {$n in $spines ? [continue] : $n}}]
if {$miss ne ""} {error "these nets need a spine: $miss"}
set miss [lmap n [array names chans] {expr {[info exists rank($n)] ? [continue] : $n}}]
if {$miss ne ""} {error "these nets have no track rank: $miss"}
proc cwidth {c} {lmax [lmap n $c {swidth $n}]}
set x 0; set wp 0.2; set cp {}
foreach c $columns {
    set w [cwidth $c]
    set x [expr {$x + [space $w $wp $c $cp]}]; set cp $c
    foreach n $c {set sx($n) [expr {$x + $w / 2}]}
    set x [expr {$x + $w}]; set wp $w
}
set half [expr {($x - 0.22) / 2}]
foreach n [array names sx] {set sx($n) [g [expr {$sx($n) - 0.22 - $half}]]}
puts "spines: [llength $spines] in [llength $columns] columns, [format %.2f [expr {2 * $half}]] um wide"

# ---------------------------------------------------------------- drawing
load pga_foa
proc track {layer net y w x1 x2} {
    if {$x2 - $x1 < 0.4} {set x1 [expr {$x1 - 0.2}]; set x2 [expr {$x2 + 0.2}]}
    if {[info exists ::sx($net)]} {
        set x1 [expr {min($x1, $::sx($net))}]; set x2 [expr {max($x2, $::sx($net))}]
        lappend ::spans($net) $y
        lappend ::stack($net,$y) $layer
    }
    rect $layer [expr {$x1 - 0.2}] [expr {$y - $w / 2}] [expr {$x2 + 0.2}] [expr {$y + $w / 2}]
}
proc channel {nets y0 up} {
    # tracks from y0 away from the devices (up = 0: downwards), nearest rank first; returns {net y} and the far edge
    set nets [lsort -command {apply {{a b} {expr {$::rank($a) - $::rank($b)}}}} $nets]
    set y $y0; set out {}; set wp 0.2; set np {}
    foreach n $nets {
        set w [twidth $n]
        set sp [expr {$out eq "" ? 0.3 : [space $w $wp $n $np]}]; set wp $w; set np $n
        set c [expr {$up ? $y + $sp + $w / 2 : $y - $sp - $w / 2}]
        lappend out $n [g $c]
        set y [expr {$up ? $c + $w / 2 : $c - $w / 2}]
    }
    list $out $y
}
proc draw_element {e cx dtop} {
    switch [dict get $e kind] {
        mos {
            set wf [dict get $e wf]
            place sg13_lv_[dict get $e type]mos [list w $wf l [dict get $e l] nf [dict get $e nf] guard 0 \
                conn_gates [dict get $e cg] topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0 full_metal 1] \
                $cx [expr {$dtop - $wf / 2 + 0.095}]
        }
        tap {
            lassign [expr {[dict get $e type] eq "n" ? {psd psc} : {nsd nsc}}] d c
            rect $d [expr {$cx - 0.15}] [expr {$dtop - 1.0}] [expr {$cx + 0.15}] $dtop
            rect $c [expr {$cx - 0.08}] [expr {$dtop - 0.93}] [expr {$cx + 0.08}] [expr {$dtop - 0.07}]
            rect metal1 [expr {$cx - 0.13}] [expr {$dtop - 0.98}] [expr {$cx + 0.13}] [expr {$dtop - 0.02}]
        }
        res {
            set w [dict get $e w]; set ls [dict get $e ls]; set n [dict get $e n]; set p [dict get $e pitch]
            set x0 [expr {$cx - ($n - 1) * $p / 2.0}]
            for {set i 0} {$i < $n} {incr i} {
                place rppd [list w $w l [g $ls] guard 0 bar 0 vias 0 doports 0] [expr {$x0 + $i * $p}] [expr {$dtop + 0.22 - $ls / 2 - 0.28}]
                # series jumpers, alternately over the top and the bottom heads
                if {$i < $n - 1} {
                    set y [expr {$i % 2 ? $dtop + 0.22 - $ls - 0.56 : $dtop + 0.22}]
                    rect metal1 [expr {$x0 + $i * $p - $w / 2 + 0.02}] [expr {$y - 0.08}] [expr {$x0 + ($i + 1) * $p + $w / 2 - 0.02}] [expr {$y + 0.08}]
                }
            }
        }
    }
}

# ---------------------------------------------------------------- the MIM arrays
proc unit {d w y x} {
    place cap_cmim [list w $w l $w doports 0] $x $y
    if {$d ne ""} {set ::used($d) [expr {$::used($d) + $w * $w}]}
}
proc byrank {nets} {lsort -command {apply {{a b} {expr {$::rank($a) - $::rank($b)}}}} $nets}
# Cc (and the X caps): bottom plates on one Metal5 plate per row (outp); tops (TopMetal1) leave each unit
# in a 1.64 um stub into the channel between the rows, through TopVia1 onto their net's Metal5 track
proc draw_cc {y0} {
    set u [um [dict get [lindex $::dev(XCC0p) 2] w]]; set cb [um [dict get [lindex $::dev(XCBp) 2] w]]
    set px 9.4
    set yA [expr {$y0 + 0.6 + $u / 2}]; set topA [expr {$yA + $u / 2}]
    set vA [expr {$topA + 1.0}]; set vB [expr {$topA + 2.2}]; set plA [expr {$topA + 2.8}]
    set ty [expr {$plA + 0.6 + 0.31}]
    foreach n [byrank $::ccnets] {set yt($n) $ty; set yt([mnet $n]) $ty; set last $ty; set ty [expr {$ty + 1.02}]}
    set plB [expr {$last + 0.31 + 1.2}]
    set yB [expr {$plB + 0.6 + $u / 2}]; set top [expr {$yB + $u / 2 + 0.6}]
    set nc [llength [lindex $::ccrows 1]]
    set xcb [expr {-1.2 - $cb / 2}]; set xl [expr {$xcb - 8.0}]
    foreach sg {1 -1} {
        set out [expr {$sg > 0 ? "outp" : "outn"}]
        set x0 [expr {$xl - ($nc - 1) * $px}]
        rect metal5 [expr {$sg * ($x0 - $u / 2 - 0.6)}] $y0 [expr {$sg * -0.6}] $plA
        rect metal5 [expr {$sg * ($x0 - $u / 2 - 0.6)}] $plB [expr {$sg * -0.6}] $top
        foreach yv [list [expr {$y0 + 0.3}] [expr {$top - 0.3}]] {lappend ::spans($out) $yv; lappend ::stack($out,$yv) metal5}
        array unset xs
        foreach row $::ccrows r {0 1} {
            set y [expr {$r ? $yB : $yA}]
            set k 0
            foreach code $row {
                set x [expr {$sg * ($k == $nc ? $xcb : $xl - ($nc - 1 - $k) * $px)}]; incr k
                set s [expr {$code eq "c" ? $x : $x + ($r ? 2.5 : -2.5) * $sg}]
                if {$code eq "D"} {
                    unit {} $u $y $x
                    set yv [expr {$r ? $vB : $vA}]
                } else {
                    set d [expr {$code eq "c" ? "XCBp" : "XCC${code}p"}]
                    if {$sg < 0} {set d [mdev $d]}
                    unit $d [expr {$code eq "c" ? $cb : $u}] $y $x
                    set net [lindex $::dev($d) 1 0]
                    set yv $yt($net); lappend xs($net) $s
                }
                set edge [expr {$r ? $y - $u / 2 + 0.5 : $y + ($code eq "c" ? $cb : $u) / 2 - 0.5}]
                rect metal6 [expr {$s - 0.82}] [expr {min($edge, $yv - 0.63)}] [expr {$s + 0.82}] [expr {max($edge, $yv + 0.63)}]
                via via5 $s $yv
            }
        }
        foreach n [array names xs] {
            track metal5 $n $yt($n) 0.62 [expr {[lmin $xs($n)] - 0.21}] [expr {[lmax $xs($n)] + 0.21}]
        }
    }
    expr {$top + 1.0}
}
# Cpn: tops joined by TopMetal1 straps (pp) along each row, down the end columns and to the base unit;
# each unit's own Metal5 island drops a Via4 onto its net's Metal4 track under the row, which runs to the
# spine. The dummies at both ends tie their islands to the tops through TopVia1 on an island tab; pp
# leaves through the inner dummy of the middle row, next to the spines.
proc draw_cpn {y0} {
    set u [um [dict get [lindex $::dev(XCPp0) 2] w]]; set bu [um [dict get [lindex $::dev(XCPpb) 2] w]]
    set px [expr {$u + 1.8}]; set nr [llength $::cprows]; set nc [llength [lindex $::cprows 0]]
    set ym [expr {$y0 + 0.6 + $u / 2 + ($nr - 1) * $px / 2.0}]
    set xb [expr {-1.5 - $bu / 2}]; set xl [expr {$xb - $bu / 2 - 3.5 - $u / 2}]; set x0 [expr {$xl - ($nc - 1) * $px}]
    set yA [expr {$ym - ($nr - 1) * $px / 2.0}]; set yZ [expr {$ym + ($nr - 1) * $px / 2.0}]
    set h [expr {$u / 2 - 0.2}]
    foreach sg {1 -1} {
        array unset xs; array unset yt
        set r 0
        foreach row $::cprows {
            set y [expr {$ym + ($r - ($nr - 1) / 2.0) * $px}]
            set mid [expr {abs($y - $ym) < $px / 2}]
            # this row's tracks: its units' bottom plates; in the middle row also vss (base) and pp
            set nets [lmap c $row {expr {$c eq "D" ? [continue] : "bpp$c"}}]
            if {$mid} {lappend nets vss pp}
            set t [expr {$y - 0.3 * ([llength [lsort -unique $nets]] - 1)}]
            foreach n [byrank [lsort -unique $nets]] {set yt($r,$n) $t; set yt($r,[mnet $n]) $t; set t [expr {$t + 0.6}]}
            set k 0
            foreach code $row {
                set x [expr {$sg * ($xl - ($nc - 1 - $k) * $px)}]
                if {$code eq "D"} {
                    unit {} $u $y $x
                    # island tab and TopVia1, outward at the outer end, inward at the inner end
                    set o [expr {$k == 0 ? -1 : 1}]
                    set e [expr {$x + $sg * $o * ($u / 2 + 0.6)}]
                    rect metal5 $e [expr {$y - $u / 2 - 0.6}] [expr {$e + $sg * $o * 1.7}] [expr {$y + $u / 2 + 0.6}]
                    via via5 [expr {$e + $sg * $o * 0.85}] $y
                    rect metal6 [expr {$x + $sg * $o * $h}] [expr {$y - 0.82}] [expr {$e + $sg * $o * 1.48}] [expr {$y + 0.82}]
                    set pnet [expr {$sg > 0 ? "pp" : "pn"}]
                    if {$k > 0 && $mid} {via via4 $x $yt($r,$pnet); lappend xs($r,$pnet) $x}
                } else {
                    set d XCPp$code; if {$sg < 0} {set d [mdev $d]}
                    unit $d $u $y $x
                    set net [lindex $::dev($d) 1 1]
                    via via4 $x $yt($r,$net); lappend xs($r,$net) $x
                }
                # strap to the next unit of the row
                if {$k < $nc - 1} {rect metal6 [expr {$x + $sg * $h}] [expr {$y - 0.82}] [expr {$x + $sg * ($px - $h)}] [expr {$y + 0.82}]}
                incr k
            }
            if {$mid} {set rb $r}
            incr r
        }
        # straps down the two end columns, and from the middle row's inner dummy to the base unit
        foreach x [list [expr {$sg * $x0}] [expr {$sg * $xl}]] {
            rect metal6 [expr {$x - 0.82}] [expr {$yA + $h}] [expr {$x + 0.82}] [expr {$yZ - $h}]
        }
        rect metal6 [expr {$sg * ($xl + $h)}] [expr {$ym - 0.82}] [expr {$sg * ($xb - $bu / 2 + 0.5)}] [expr {$ym + 0.82}]
        set d XCPpb; if {$sg < 0} {set d [mdev $d]}
        unit $d $bu $ym [expr {$sg * $xb}]
        via via4 [expr {$sg * $xb}] $yt($rb,vss); lappend xs($rb,vss) [expr {$sg * $xb}]
        foreach key [array names xs] {
            lassign [split $key ,] r n
            track metal4 $n $yt($r,$n) 0.3 [lmin $xs($key)] [lmax $xs($key)]
        }
    }
    expr {$yZ + $u / 2 + 0.6 + 1.0}
}

# a right-hand row crosses the spine column on Metal4, so that it never meets a left-hand row's Metal2
proc rtrack {net y w x1 x2 xe} {
    rect metal2 [expr {min($x1 - 0.2, $xe - 0.25)}] [expr {$y - $w / 2}] [expr {$x2 + 0.2}] [expr {$y + $w / 2}]
    rect metal3 [expr {$xe - 0.36}] [expr {$y - 0.1}] [expr {$xe + 0.36}] [expr {$y + 0.1}]
    via via2 $xe $y; via via3 $xe $y
    rect metal4 [expr {$::sx($net) - 0.2}] [expr {$y - 0.1}] [expr {$xe + 0.2}] [expr {$y + 0.1}]
    lappend ::spans($net) $y
    lappend ::stack($net,$y) metal4
}
set yl 0; set yr 0
foreach b $blocks {
    lassign $b side body
    set y [switch $side {L {set yl} R {set yr} default {expr {max($yl, $yr)}}}]
    if {$side in {cc cpn}} {
        set y0 $y; set y [draw_$side $y]; set yl $y; set yr $y
        puts [format "block %s: y %.1f..%.1f" $side $y0 $y]; continue
    }
    lassign $body els width bot top
    set ybase $y
    set ring [expr {$side eq "G"}]
    set off [switch $side {L {expr {-$half - 1.0 - $width}} R {expr {$half + 1.0}} default {expr {-$width / 2.0}}}]
    set below [lmax [concat 0 [lmap e $els {dict get $e below}]]]
    set above [lmax [concat 0 [lmap e $els {dict get $e above}]]]
    set reach [lmin [lmap e $els {dict get $e reach}]]
    # bottom channel (it may run over the devices, whose strips it reaches from below), devices, top channel
    set ylo [expr {$y + ($ring ? 1.0 : 0.0)}]
    lassign [channel $bot 0 0] tb depth
    set dtop [g [expr {max($ylo + 0.3 + $below, $ylo - $depth - $reach - 0.3)}]]
    foreach {n c} $tb {set ty($n) [expr {$c + $dtop + $reach + 0.3}]}
    lassign [channel $top [expr {$dtop + $above}] 1] tt ytop
    set yend [expr {$ytop + 0.3 + ($ring ? 1.0 : 0.0)}]
    array unset xs
    foreach e $els {
        set cx [expr {$off + [dict get $e cx]}]
        draw_element $e $cx $dtop
        foreach t [dict get $e terms] {
            lassign $t dx dir att net
            set tx [expr {$cx + $dx}]; set a [expr {$dtop + $att}]
            set yt [expr {$dir eq "down" ? $ty($net) : [dict get $tt $net]}]
            if {$dir eq "down"} {rect metal1 [expr {$tx - 0.13}] [expr {min($yt - 0.2, $a)}] [expr {$tx + 0.13}] [expr {max($yt + 0.2, $a + 0.08)}]
            } else {rect metal1 [expr {$tx - 0.13}] [expr {$a - 0.06}] [expr {$tx + 0.13}] [expr {$yt + 0.2}]}
            via via1 $tx $yt
            lappend xs($dir,$net) $tx
        }
    }
    # one n well over each run of p elements on one body
    set run {}
    foreach e [concat $els {{class end}}] {
        if {$run ne "" && [dict get $e class] ne [dict get [lindex $run 0] class]} {
            if {[string match p:* [dict get [lindex $run 0] class]]} {
                set e0 [lindex $run 0]; set e1 [lindex $run end]
                set wmax [lmax [lmap r $run {expr {[dict get $r kind] eq "tap" ? 1.0 : [dict get $r wf]}}]]
                rect nwell [expr {$off + [dict get $e0 cx] - [dict get $e0 hx] - 0.4}] [expr {$dtop - $wmax - 0.4}] \
                    [expr {$off + [dict get $e1 cx] + [dict get $e1 hx] + 0.4}] [expr {$dtop + 0.45}]
            }
            set run {}
        }
        lappend run $e
    }
    # the tracks
    foreach {dir list} [list down $tb up $tt] {
        foreach {n c} $list {
            set yt [expr {$dir eq "down" ? $ty($n) : $c}]
            set xl [lmin $xs($dir,$n)]; set xr [lmax $xs($dir,$n)]
            if {$ring && $n eq "vss" && $dir eq "down"} {
                set xl [expr {$off - 1.15}]; set xr [expr {$off + $width + 1.15}]; via via1 $xl $yt; via via1 $xr $yt
            }
            if {$side eq "R" && [info exists sx($n)]} {rtrack $n $yt [twidth $n] $xl $xr [expr {$half + 0.6}]
            } else {track metal2 $n $yt [twidth $n] $xl $xr}
        }
    }
    # the guard ring around the input array: substrate tie, contacted all round, on vss
    if {$ring} {
        set x1 [expr {$off - 1.3}]; set x2 [expr {$off + $width + 1.3}]; set y2 [expr {$yend}]
        foreach {a b c d} [list $x1 $y $x2 [expr {$y + 0.3}] $x1 [expr {$y2 - 0.3}] $x2 $y2 $x1 $y [expr {$x1 + 0.3}] $y2 [expr {$x2 - 0.3}] $y $x2 $y2] {
            rect psd $a $b $c $d
            rect metal1 $a $b $c $d
        }
        foreach {a b c d} [list [expr {$x1 + 0.07}] [expr {$y + 0.07}] [expr {$x2 - 0.07}] [expr {$y + 0.23}] \
                               [expr {$x1 + 0.07}] [expr {$y2 - 0.23}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}] \
                               [expr {$x1 + 0.07}] [expr {$y + 0.45}] [expr {$x1 + 0.23}] [expr {$y2 - 0.45}] \
                               [expr {$x2 - 0.23}] [expr {$y + 0.45}] [expr {$x2 - 0.07}] [expr {$y2 - 0.45}]] {
            rect psc $a $b $c $d
        }
    }
    puts [format "block %s: x %.1f..%.1f, y %.1f..%.1f, %d+%d tracks" $side $off [expr {$off + $width}] $ybase $yend [llength [dict keys $tb]] [llength [dict keys $tt]]]
    set y [expr {$yend + 1.0}]
    switch $side {L {set yl $y} R {set yr $y} default {set yl $y; set yr $y}}
}

# ---------------------------------------------------------------- spines, ports, vias
foreach n $spines {
    if {![info exists spans($n)]} continue
    set w [swidth $n]
    set ys [lsort -real $spans($n)]
    rect metal3 [expr {$sx($n) - $w / 2}] [expr {[lindex $ys 0] - 0.4}] [expr {$sx($n) + $w / 2}] [expr {[lindex $ys end] + 0.4}]
    foreach yv [lsort -unique -real $ys] {
        if {"metal2" in $stack($n,$yv)} {via via2 $sx($n) $yv}
        if {"metal4" in $stack($n,$yv) || "metal5" in $stack($n,$yv)} {via via3 $sx($n) $yv}
        if {"metal5" in $stack($n,$yv)} {
            rect metal4 [expr {$sx($n) - 0.2}] [expr {$yv - 0.2}] [expr {$sx($n) + 0.2}] [expr {$yv + 0.2}]
            via via4 $sx($n) $yv
        }
    }
    set stop($n) [lindex $ys end]
    puts [format "spine %s x %.2f y %.1f..%.1f" $n $sx($n) [lindex $ys 0] [lindex $ys end]]
}
# columns shared by spines must hold them at different heights
foreach c $columns {
    set r [lsort -real -index 0 [lmap n $c {list [lmin $spans($n)] [lmax $spans($n)] $n}]]
    foreach a [lrange $r 0 end-1] b [lrange $r 1 end] {
        if {[lindex $a 1] + 1.5 > [lindex $b 0]} {error "spines [lindex $a 2] and [lindex $b 2] overlap in one column"}
    }
}
paint_vias
set i 0
foreach p $ports {
    incr i
    box values [g [expr {$sx($p) - 0.1}]]um [g [expr {$stop($p) + 0.05}]]um [g [expr {$sx($p) + 0.1}]]um [g [expr {$stop($p) + 0.25}]]um
    label $p c metal3
    select area label
    port make $i
}
# two internal nets named in the extraction: the stability bench (benches/stab.py) cuts the common-mode
# feedback at the gate on vocm whose drain is cma (MC1)
foreach n {vocm cma} {
    box values [g [expr {$sx($n) - 0.1}]]um [g [expr {$stop($n) + 0.05}]]um [g [expr {$sx($n) + 0.1}]]um [g [expr {$stop($n) + 0.25}]]um
    label $n c metal3
}
# every device drawn once, whole
foreach d [array names dev] {
    lassign $dev($d) model nets pars
    switch $model {
        cap_cmim {set want [expr {[um [dict get $pars w]] * [um [dict get $pars l]]}]}
        rppd {set want 1}
        default {set want [dict get $pars ng]}
    }
    if {abs($used($d) - $want) > 0.01 * $want} {error "$d drawn $used($d), wants $want"}
}
select top cell
puts "pga_foa: [box width] x [box height] um"
save pga_foa
gds write pga_foa.gds
quit -noprompt
