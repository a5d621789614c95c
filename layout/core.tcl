# ==================================================================================================
# core.tcl : the ringamp twice and the cmfb, drawn in Magic
# ==================================================================================================
# Devices come from the kit's own generators; wires are painted here. Each node's tracks and spines
# sit where no track of a node in phase with it runs beside them further round the loop, and the
# ringamp's channels carry a grounded shield between each two tracks. A size change is one line of
# SIZE; the script stops with a message where the plan no longer fits.

# ==== sizes: one line a device (change a size here when the schematic moves) ==========================
# name  {kind W L fingers}     (W total, as in the schematic; each finger is W/fingers)
# name  {cap w l} / {res w l}
array set SIZE {
    XMB1  {p 6    0.5  3}   XMT1  {p 24   0.5  12}  XMB2  {p 3    0.5  2}   XMT2  {p 24   0.5  12}
    XM1N  {n 8    0.13 4}   XDL   {n 0.2  0.13 1}   XMC   {n 1    0.5  1}   XIZ1N {n 1    0.13 1}
    XIZ1P {p 2    0.13 1}   XSGN  {n 2    0.13 2}   XSGQ  {p 4    0.13 2}   XM2N  {n 8    0.13 4}
    XS2N  {n 2    0.13 2}   XS2Q  {p 4    0.13 2}   XM3P  {p 1    0.26 1}   XM3N  {n 0.5  0.26 1}
    XR3A  {n 1    0.13 1}   XR3B  {p 2    0.13 1}   XR3C  {n 1    0.13 1}   XR3D  {p 2    0.13 1}
    XCN   {cap 11.55 11.55} XC2   {cap 11.55 11.55} XC3P  {cap 12.65 12.65} XC3N  {cap 12.65 12.65}
    XCF   {cap 36 36}       XRF   {res 0.5 20}
}
# cmfb (and its bootsw, flattened: XBMn is bootsw's XMn). Where the schematic has one finger wider than
# 2 um (XBM3, XBM4, XBM5) the layout folds it into fingers of the same total width (LVS merges them).
array set SIZE {
    XCS   {cap 4.5 4.5}     XCR   {cap 2.6 2.6}
    XIPN  {n 0.5 0.13 1}    XIPP  {p 1 0.13 1}      XSWN  {n 0.3 0.13 1}   XSWP  {p 0.6 0.13 1}
    XSWON {n 3 0.13 2}      XSWOP {p 6 0.13 3}
    XSON  {n 8 0.13 4}      XSOAN {n 0.5 0.13 1}    XSOAP {p 1 0.13 1}     XSOBN {n 2 0.13 1}
    XSOBP {p 4 0.13 2}      XSOCN {n 1 0.13 1}      XSOCP {p 1 0.13 1}
    XCB   {cap 16.3 16.3}   XBM1  {n 2 0.13 1}      XBM2  {p 1 0.13 1}     XBM3  {n 6 0.13 3}
    XBM4  {n 3 0.13 2}      XBM5  {p 8 0.13 4}      XBM6  {n 2 0.13 1}     XBM7  {n 0.5 0.13 1}
    XBM8  {p 1 0.13 1}
}

# devices whose every source is on a supply ring (their source strips carry no via, see moscell)
array set RAIL {XM1F 1 XDL 1 XMC 1 XM2N 1 XM3N 1 XIZ1N 1 XMT1 1 XMT2 1 XM3P 1 XMB1 1 XMB2 1 XIZ1P 1
                XIPN 1 XSOAN 1 XSOBN 1 XSOCN 1 XBM1 1 XIPP 1 XSOAP 1 XSOBP 1 XSOCP 1 XBM8 1}

set OUT build/layout
file mkdir $OUT
cd $OUT
# the script owns this folder: start from no cell, so that no stale cell is read back
foreach f [glob -nocomplain *.mag *.ext *.gds] { file delete $f }
units microns
drc off
snap internal

# ==== drawing helpers (Magic commands only) ===========================================================
proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
    if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
proc via {layer x y {h 0.15}} { rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }
proc port_label {name layer x y idx} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port $name make $idx
}

# A MOS device cell from the kit's generator: one cell a size, origin at the gate's centre line.
# Gate contacts on one side only (botc), gates joined, source/drain vias to M2 on every strip.
# A device whose sources go to a supply ring (rail 1) has no vias on its source strips: they reach the
# ring in M1, and its drain strips see M1 only beside them, not M1 and M2 (less drain capacitance).
proc moscell {kind w l nf {rail 0}} {
    set type [expr {$kind eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    set name [string map {. p} "${kind}mos_w${w}_l${l}_f${nf}[expr {$rail ? {_r} : {}}]"]
    if {[lsearch [cellname list allcells] $name] < 0} {
        cellname create $name
        pushstack $name
        sg13g2::${type}_draw [dict merge [sg13g2::${type}_defaults] \
                   [dict create w $w l $l nf $nf guard 0 topc 0 botc 1 conn_gates 1 viagate 0 \
                        viasrc [expr {$rail ? 0 : 100}]]]
        popstack
    }
    return $name
}

proc capcell {w l} {
    set name [string map {. p} "cmim_w${w}_l${l}"]
    if {[lsearch [cellname list allcells] $name] < 0} {
        cellname create $name
        pushstack $name
        sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [dict create w $w l $l]]
        popstack
    }
    return $name
}
proc rescell {w l} {
    set name [string map {. p} "rppd_w${w}_l${l}"]
    if {[lsearch [cellname list allcells] $name] < 0} {
        cellname create $name
        pushstack $name
        sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] [dict create w $w l $l bar 0 guard 1]]
        popstack
        # Magic's GDS has no EXTBlock (111/0) over an rppd: it is given as a mask hint, the resistor's
        # poly (body and heads) grown 0.18 um. This Magic saves the hint empty, so fixhints writes it
        # into the saved .mag (in 5 nm units there) after writeall.
        set hx [expr {round(($w/2.0 + 0.18)/0.005)}]
        set hy [expr {round(($l/2.0 + 0.43 + 0.18)/0.005)}]
        set ::HINTS($name) "-$hx -$hy $hx $hy"
    }
    return $name
}

# Place one MOS: device key, x of its centre, row edge y (diffusion bottom for an up row, top for a down
# row), dir up/down (which way its gates face: "up" row = gates below, strips rise; "down" = mirrored),
# mirror 0/1 (left-right). Records its strips and gate in ::DEV(inst).
# The generator's geometry (gate contacts below only): the diffusion centred 0.095 um above the origin,
# strips L + 0.38 um apart, the gate bar 0.22 um below the diffusion.
proc mos {inst key x yedge dir mirror} {
    global SIZE DEV
    lassign $SIZE($key) kind W L nf
    set w [expr {double($W)/$nf}]
    # the rows and rings are drawn for fingers of at most 2 um: fold a wider device into more fingers
    if {$w > 2.0001} { error "$inst: fingers of $w um; give $key more fingers in SIZE" }
    set rail [expr {[info exists ::RAIL($key)] && $::RAIL($key)}]
    set cell [moscell $kind [format %g $w] $L $nf $rail]
    set yc 0.095
    set orient [expr {$dir eq "up" ? ($mirror ? "h" : "0") : ($mirror ? "180" : "v")}]
    if {$dir eq "up"} {set oy [expr {$yedge - $yc + $w/2.0}]; set sy 1} else {set oy [expr {$yedge + $yc - $w/2.0}]; set sy -1}
    set sx [expr {$mirror ? -1 : 1}]
    box values ${x}um ${oy}um ${x}um ${oy}um
    if {$orient eq "0"} {getcell $cell child 0 0} else {getcell $cell $orient child 0 0}
    # under 0.3 um the generator dogbones the diffusion round its contacts, which moves each strip
    # 0.03 um further from the gate
    set dog [expr {$w < 0.2999 ? 0.03 : 0.0}]
    set pitch [expr {$L + 0.38 + 2*$dog}]
    set hs [expr {max($w/2.0 - 0.075, 0.1) + 0.045}]
    # strip end on the channel side (top for up, bottom for down), in absolute y
    set yend [expr {$oy + $sy*($yc + $hs)}]
    set D {}; set S {}
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$x + $sx*($k - $nf/2.0)*$pitch}]
        if {$k % 2 == 0} {lappend D $xs} else {lappend S $xs}
    }
    set gy [expr {$oy + $sy*($yc - $w/2.0 - 0.22)}]
    # a narrow device's strips hold too little M1 (M1.d): lengthen them toward the channel
    if {$w < 0.45} {
        foreach xs [concat $D $S] {
            rect m1 [expr {$xs-0.15}] [expr {$yend - $sy*(2*$hs - 0.05 - $dog)}] [expr {$xs+0.15}] [expr {$yend + $sy*0.15}]
        }
    }
    set DEV($inst) [dict create rail $rail D $D S $S yend $yend len [expr {2*$hs}] gx $x gy $gy sy $sy half [expr {$nf*$pitch/2.0}]]
}

# Source/drain strips of a device to a track: an M2 stub from each strip's end to y, via2 there.
proc sd {inst term y net} {
    global DEV TRK
    set d $DEV($inst)
    foreach xs [dict get $d $term] {
        rect m2 [expr {$xs-0.1}] [dict get $d yend] [expr {$xs+0.1}] $y
        via via2 $xs $y
        lappend TRK($net,$y) $xs
    }
}
# The same from the strips' far end (the gate side), past the gate bar, to a gate-channel track.
proc sdfar {inst term y net} {
    global DEV TRK
    set d $DEV($inst)
    set sy [dict get $d sy]
    foreach xs [dict get $d $term] {
        set yf [expr {[dict get $d yend] - $sy*[dict get $d len]}]
        rect m2 [expr {$xs-0.1}] $yf [expr {$xs+0.1}] $y
        via via2 $xs $y
        lappend TRK($net,$y) $xs
    }
}
# Source/drain strips to a ring (power): M2 stub to the ring line at y, via1 onto it.
proc sdring {inst term y} {
    global DEV
    set d $DEV($inst)
    set sy [dict get $d sy]
    foreach xs [dict get $d $term] {
        if {$term eq "S" && [dict get $d rail]} {
            # M1 from the top of the strip's own M1 to the ring line
            rect m1 [expr {$xs-0.15}] [expr {[dict get $d yend] - $sy*0.1}] [expr {$xs+0.15}] $y
        } else {
            rect m2 [expr {$xs-0.1}] [dict get $d yend] [expr {$xs+0.1}] $y
            via via1 $xs $y
        }
    }
}
# Gate to a track: M1 stub out of the gate bar, via1 0.43 um out, M2 to the track, via2.
proc gate {inst y net} {
    global DEV TRK
    set d $DEV($inst)
    set gx [dict get $d gx]; set gy [dict get $d gy]; set sy [dict get $d sy]
    set yv [expr {$gy - $sy*0.43}]
    rect m1 [expr {$gx-0.15}] [expr {$gy}] [expr {$gx+0.15}] $yv
    via via1 $gx $yv
    rect m2 [expr {$gx-0.15}] $yv [expr {$gx+0.15}] $y
    via via2 $gx $y
    lappend TRK($net,$y) $gx
}
# Gate straight onto a ring line (dummies): M1 from the gate bar to y.
proc gatering {inst y} {
    global DEV
    set d $DEV($inst)
    set gx [dict get $d gx]; set gy [dict get $d gy]
    rect m1 [expr {$gx-0.15}] $gy [expr {$gx+0.15}] $y
}
# Diode: gate bar joined to the drain strip in M1 (the first drain strip).
proc diode {inst} {
    global DEV
    set d $DEV($inst)
    set xd [lindex [dict get $d D] 0]
    set gy [dict get $d gy]; set sy [dict get $d sy]
    rect m1 [expr {$xd-0.15}] [expr {$gy - $sy*0.08}] [expr {$xd+0.15}] [expr {$gy + $sy*0.45}]
}
# A spine (M4) of a net at x, joining its tracks at the given heights (via3) and reaching extra points.
proc spine {net x ys {extra {}}} {
    global TRK
    set all [concat $ys $extra]
    set lo [tcl::mathfunc::min {*}$all]; set hi [tcl::mathfunc::max {*}$all]
    rect m4 [expr {$x-0.15}] [expr {$lo-0.15}] [expr {$x+0.15}] [expr {$hi+0.15}]
    foreach y $ys { via via3 $x $y; lappend TRK($net,$y) $x }
}
# Draw every track (M3) from its leftmost to its rightmost tap.
proc tracks {} {
    global TRK
    foreach key [array names TRK] {
        lassign [split $key ,] net y
        set xs $TRK($key)
        rect m3 [expr {[tcl::mathfunc::min {*}$xs]-0.15}] [expr {$y-0.15}] [expr {[tcl::mathfunc::max {*}$xs]+0.15}] [expr {$y+0.15}]
    }
    array unset TRK
}
# A cap_cmim from the kit's generator, centred at (cx, bottom edge yb of its M5 plate + half).
# Bottom plate: an M5 tab below the plate at xb, via4 at yb-0.8. Top plate: a TM1 strap down past the
# plate at xt, TopVia1 onto an M5 island, via4 at yb-1.75 (xt "" leaves the top plate unstrapped).
proc cap {key cx yb xb xt} {
    global SIZE
    lassign $SIZE($key) kind w l
    set name [capcell $w $l]
    set hm [expr {$l/2.0 + 0.6}]
    set cy [expr {$yb + $hm}]
    box values ${cx}um ${cy}um ${cx}um ${cy}um
    getcell $name child 0 0
    if {$xb ne ""} {
        rect m5 [expr {$xb-0.5}] [expr {$yb-1.2}] [expr {$xb+0.5}] [expr {$yb+0.3}]
        via via4 $xb [expr {$yb-0.8}]
    }
    if {$xt ne ""} {
        rect m6 [expr {$xt-0.9}] [expr {$yb-2.55}] [expr {$xt+0.9}] [expr {$yb+1.8}]
        rect m5 [expr {$xt-0.75}] [expr {$yb-2.5}] [expr {$xt+0.75}] [expr {$yb-1.0}]
        via via5 $xt [expr {$yb-1.75}] 0.45
        via via4 $xt [expr {$yb-1.75}]
    }
    return [list $cx $cy]
}
# An rppd from the kit's generator (no bar, with its substrate ring), vertical, centred at (cx, cy).
proc res {key cx cy} {
    global SIZE
    lassign $SIZE($key) kind w l
    set name [rescell $w $l]
    box values ${cx}um ${cy}um ${cx}um ${cy}um
    getcell $name child 0 0
}
proc fixhints {} {
    foreach name [array names ::HINTS] {
        set f [open $name.mag r]; set t [read $f]; close $f
        if {[string first "MASKHINTS_EXTBLOCK" $t] < 0} {
            set t [string map [list "<< end >>" "<< properties >>\nstring MASKHINTS_EXTBLOCK $::HINTS($name)\n<< end >>"] $t]
        } else {
            regsub {string MASKHINTS_EXTBLOCK[^\n]*} $t "string MASKHINTS_EXTBLOCK $::HINTS($name)" t
        }
        set f [open $name.mag w]; puts -nonewline $f $t; close $f
    }
}
proc width {key} {
    global SIZE
    lassign $SIZE($key) kind W L nf
    set dog [expr {double($W)/$nf < 0.2999 ? 0.06 : 0.0}]
    return [expr {$nf*($L + 0.38 + $dog) + 0.3}]
}

# ==== ringamp ========================================================================================
# Floor plan (um): NMOS row (gates down) on y = 0, PMOS row (gates up) with its diffusion top at 28.3;
# between them the NMOS source/drain channel (from 3.5) and the PMOS one (from 14.0); gate channels
# below the NMOS row (from -2.2 down) and above the PMOS row (from 30.7 up). The INP half (P nets) is
# on the left, the INN half mirrored on the right; the input pair sits common-centroid on the centre line.
# Coupling capacitors above in two rows, the 2 pF filter capacitors on top, the filter resistors beside.
proc yG {i} {expr {-2.2 - 0.6*$i}}
# source/drain channels: signal tracks 1.2 um apart with a grounded shield track between each two
# (VSS in the NMOS channel, VDD in the PMOS one): without them, tracks of nodes in phase around the
# loop (GN next to X, G2 next to OUT) coupled 4 fF and the extracted loop rang (design notes)
set TP 1.2
set NCH 3.5
set PCH [expr {$NCH + 8*$TP + 0.9}]
proc yN {i} {expr {$::NCH + $::TP*$i}}
proc yP {i} {expr {$::PCH + $::TP*$i}}
set PTOP [expr {$PCH + 9*$TP}]
proc yT {i} {expr {$::PTOP + 0.75 + 4.1 + 1.05 + 0.6*$i}}
# track indices: bottom gate channel, NMOS s/d channel, PMOS s/d channel, top gate channel
# The auto-zero switches' drains (GN, G2) leave on the gate side, away from their sources (O1, X), so
# that no stub of a stage's input runs beside one of its output; the busiest nets sit next to the rows.
array set G {GNP 0 AZ 1 GNN 2 VCMFB 3 G2 4 GN3 5}
array set N {O1P 0 O1N 1 X 2 OUT 3 GP 4 GN3 5 AZB 6 VB3PF 7 VB3NF 8}
array set P {AZB 0 IB2 1 IB1 2 VB3NF 3 VB3PF 4 GN3 5 GP 6 OUT 7 X 8 O1 9}
array set T {IB1 0 IB2 1 GN 2 AZB 3 G2 4 AZ 5 GP 6}
set NRING {-1.3 2.7}
set PRING [list [expr {$PTOP + 0.75}] [expr {$PTOP + 0.75 + 4.1}]]
set YN_ROW 0.0
set YP_ROW [expr {$PTOP + 0.75 + 2.75}]
set GAP 0.6
# spines (x of the INP half; the INN half mirrors them)
array set SPX {GN -24.0 G2 -12.5 O1 -9.0 GP -2.2 X -4.5 OUT -3.35}
set CAPA_Y [expr {[yT 6] + 2.7}]
# lower edge: where the outputs and VCMFB end for the level above
set YEDGE -8.0
# capacitor plates (M5) are the MIM's side + 1.2 um; rows 3.6 um apart (the top-plate straps
# need 1.64 um of TM1 space); plates 1.5 um apart in a row, 2 um across the centre line
proc plate {key} { expr {[lindex $::SIZE($key) 2] + 1.2} }
set CAPB_Y [expr {$CAPA_Y + max([plate XC2], [plate XCN]) + 3.6}]
set CAPF_Y [expr {$CAPB_Y + max([plate XC3P], [plate XC3N]) + 3.6}]
set CXA(XC2)  [expr {1.0 + [plate XC2]/2.0}]
set CXA(XC3P) [expr {1.0 + [plate XC3P]/2.0}]
set CXA(XC3N) [expr {1.0 + [plate XC3P] + 1.5 + [plate XC3N]/2.0}]
# GN3 rises through the row-A gap onto XC3N's plate: the gap opens wider than 1.5 um when row B's
# plates are the larger ones, so the spine is placed from the plates rather than from SPX
set gap0 [expr {1.0 + [plate XC2]}]
set SPX(GN3) [expr {-max($gap0 + 0.75, 1.0 + [plate XC3P] + 1.5 + 0.6)}]
set gap1 [expr {max($gap0 + 1.5, -$SPX(GN3) + 0.75)}]
set CXA(XCN)  [expr {$gap1 + [plate XCN]/2.0}]
set CXA(XCF)  [expr {0.75 + [plate XCF]/2.0}]
# each capacitor terminal must lie on its own plate: a bottom-plate tab (1 um of M5) within it, a
# top-plate strap (1.8 um of TM1) well over the top plate
foreach {key net in} {XC2 G2 0.5 XC2 O1 1.0 XCN GN 0.5 XC3P GP 0.5 XC3P X 1.0 XC3N GN3 0.5} {
    if {abs(-$SPX($net) - $CXA($key)) > [plate $key]/2.0 - $in} {
        error "the $net spine (x = $SPX($net)) misses the plate of $key: move it in SPX"
    }
}
# the filter plates must reach the supply spines
if {0.75 + [plate XCF] < 29.0 + 0.5 + 0.6} { error "XCF's plate no longer reaches the supply spines at 29 um" }

load ringamp -force
box values 0 0 0 0
# every device cell first (the kit's generators), each in its own cell
set SIZE(XM1F) [list n [expr {[lindex $SIZE(XM1N) 1]/[lindex $SIZE(XM1N) 3]}] [lindex $SIZE(XM1N) 2] 1]
foreach key [array names SIZE] {
    lassign $SIZE($key) kind a b nf
    switch $kind {
        n - p { moscell $kind [format %g [expr {double($a)/$nf}]] $b $nf [expr {[info exists RAIL($key)] && $RAIL($key)}] }
        cap { capcell $a $b }
        res { rescell $a $b }
    }
}
set vss_ring [lindex $NRING 0]
set vss_top  [lindex $NRING 1]
set vdd_bot  [lindex $PRING 0]

# ---- NMOS row: the input pair, common-centroid, dummies at both ends ----------------------------------
# slot pattern (left to right): dummy A B A B | B A B A dummy (A = XM1NP, INP side; B = XM1NN)
set CC {D A B A B B A B A D}
set SLOT [expr {[width XM1F] + $GAP}]
for {set j -5} {$j < 5} {incr j} {
    set kind [lindex $CC [expr {$j+5}]]
    set x [expr {($j+0.5)*$SLOT}]
    set inst "cc$j"
    mos $inst XM1F $x $YN_ROW up [expr {$j >= 0}]
    sdring $inst S $vss_top
    switch $kind {
        D { sdring $inst D $vss_top; gatering $inst $vss_ring }
        A { sd $inst D [yN $N(O1P)] O1P; gate $inst [yG $G(GNP)] GNP }
        B { sd $inst D [yN $N(O1N)] O1N; gate $inst [yG $G(GNN)] GNN }
    }
}
set ccedge [expr {5*$SLOT + $GAP/2.0}]

# ---- the two halves ----------------------------------------------------------------------------------
# s: net suffix (P or N), m: mirror, sign: -1 left, +1 right
foreach {s m sign} {P 0 -1 N 1 1} {
    set O1 O1$s; set GNx GN$s; set Xx X$s; set G2x G2$s; set OUTx OUT$s; set GPx GP$s; set GN3x GN${s}3
    # NMOS row, from the pair outwards
    set cur $ccedge
    foreach key {XDL XSGN XMC XM2N XS2N XM3N XR3A XR3C} {
        set wd [width $key]
        set XPOS($key) [expr {$sign*($cur + $wd/2.0)}]
        mos $key$s $key $XPOS($key) $YN_ROW up $m
        set cur [expr {$cur + $wd + $GAP}]
    }
    set nedge($s) $cur
    sd XDL$s D [yN $N($O1)] $O1; sdring XDL$s S $vss_top; diode XDL$s
    sd XMC$s D [yN $N($O1)] $O1; sdring XMC$s S $vss_top; gate XMC$s [yG $G(VCMFB)] VCMFB
    sdfar XSGN$s D [yG [expr {$s eq "P" ? $G(GNP) : $G(GNN)}]] $GNx; sd XSGN$s S [yN $N($O1)] $O1; gate XSGN$s [yG $G(AZ)] AZ
    sd XM2N$s D [yN $N(X)] $Xx; sdring XM2N$s S $vss_top; gate XM2N$s [yG $G(G2)] $G2x
    sdfar XS2N$s D [yG $G(G2)] $G2x; sd XS2N$s S [yN $N(X)] $Xx; gate XS2N$s [yG $G(AZ)] AZ
    sd XM3N$s D [yN $N(OUT)] $OUTx; sdring XM3N$s S $vss_top; gate XM3N$s [yG $G(GN3)] $GN3x
    sd XR3A$s D [yN $N(GP)] $GPx; sd XR3A$s S [yN $N(VB3PF)] VB3PF; gate XR3A$s [yG $G(AZ)] AZ
    sd XR3C$s D [yN $N(GN3)] $GN3x; sd XR3C$s S [yN $N(VB3NF)] VB3NF; gate XR3C$s [yG $G(AZ)] AZ

    # PMOS row, from the shared diode XMB1 outwards
    set cur [expr {[width XMB1]/2.0 + $GAP}]
    foreach key {XMT1 XSGQ XS2Q XMT2 XM3P XR3B XR3D} {
        set wd [width $key]
        set XPOS($key) [expr {$sign*($cur + $wd/2.0)}]
        mos $key$s $key $XPOS($key) $YP_ROW down $m
        set cur [expr {$cur + $wd + $GAP}]
    }
    set pedge($s) $cur
    sd XMT1$s D [yP $P(O1)] $O1; sdring XMT1$s S $vdd_bot; gate XMT1$s [yT $T(IB1)] IB1
    sd XMT2$s D [yP $P(X)] $Xx; sdring XMT2$s S $vdd_bot; gate XMT2$s [yT $T(IB2)] IB2
    sdfar XSGQ$s D [yT $T(GN)] $GNx; sd XSGQ$s S [yP $P(O1)] $O1; gate XSGQ$s [yT $T(AZB)] AZB
    sdfar XS2Q$s D [yT $T(G2)] $G2x; sd XS2Q$s S [yP $P(X)] $Xx; gate XS2Q$s [yT $T(AZB)] AZB
    sd XM3P$s D [yP $P(OUT)] $OUTx; sdring XM3P$s S $vdd_bot; gate XM3P$s [yT $T(GP)] $GPx
    sd XR3B$s D [yP $P(GP)] $GPx; sd XR3B$s S [yP $P(VB3PF)] VB3PF; gate XR3B$s [yT $T(AZB)] AZB
    sd XR3D$s D [yP $P(GN3)] $GN3x; sd XR3D$s S [yP $P(VB3NF)] VB3NF; gate XR3D$s [yT $T(AZB)] AZB

    # spines of this half's nets
    spine $GNx  [expr {$sign*-$SPX(GN)}] [list [yG [expr {$s eq "P" ? $G(GNP) : $G(GNN)}]] [yT $T(GN)]] [list [expr {$CAPA_Y-0.8}]]
    spine $G2x  [expr {$sign*-$SPX(G2)}]  [list [yG $G(G2)] [yT $T(G2)]] [list [expr {$CAPA_Y-0.8}]]
    spine $O1   [expr {$sign*-$SPX(O1)}]  [list [yN $N($O1)] [yP $P(O1)]] [list [expr {$CAPA_Y-1.75}]]
    spine $GPx  [expr {$sign*-$SPX(GP)}]  [list [yN $N(GP)] [yP $P(GP)] [yT $T(GP)]] [list [expr {$CAPB_Y-0.8}]]
    spine $Xx   [expr {$sign*-$SPX(X)}]   [list [yN $N(X)] [yP $P(X)]] [list [expr {$CAPB_Y-1.75}]]
    spine $GN3x [expr {$sign*-$SPX(GN3)}] [list [yG $G(GN3)] [yN $N(GN3)] [yP $P(GN3)]] [list [expr {$CAPB_Y-0.8}]]
    # the outputs also reach the cell's lower edge (the cmfb joins them there in the core)
    spine $OUTx [expr {$sign*-$SPX(OUT)}] [list [yN $N(OUT)] [yP $P(OUT)]] [list $YEDGE]

    # coupling capacitors: the top plate (first terminal in the schematic) is the TM1 plate
    # row A: XC2 (bottom plate G2) inside, so that the stage-3 spines (GP, X) pass under a plate of
    # opposite phase; XCN (G1) outside; XC3N's spine (GN3) in the gap between them
    cap XC2  [expr {$sign*$CXA(XC2)}]  $CAPA_Y [expr {$sign*-$SPX(G2)}] [expr {$sign*-$SPX(O1)}]
    cap XCN  [expr {$sign*$CXA(XCN)}]  $CAPA_Y [expr {$sign*-$SPX(GN)}] ""
    cap XC3P [expr {$sign*$CXA(XC3P)}] $CAPB_Y [expr {$sign*-$SPX(GP)}] [expr {$sign*-$SPX(X)}]
    cap XC3N [expr {$sign*$CXA(XC3N)}] $CAPB_Y [expr {$sign*-$SPX(GN3)}] ""
    # the two stage-3 capacitors share their top plate (X): one TM1 strap across
    set cyb [expr {$CAPB_Y + [lindex $SIZE(XC3P) 2]/2.0 + 0.6}]
    rect m6 [expr {$sign*$CXA(XC3P)}] [expr {$cyb-1.0}] [expr {$sign*$CXA(XC3N)}] [expr {$cyb+1.0}]
}
# shared PMOS: the IB1 diode at the centre, the IB2 diode and the AZ inverter at the left end
mos XMB1 XMB1 0 $YP_ROW down 0
sd XMB1 D [yP $P(IB1)] IB1; sdring XMB1 S $vdd_bot; gate XMB1 [yT $T(IB1)] IB1
set cur $pedge(P)
foreach key {XMB2 XIZ1P} {
    set wd [width $key]
    set XPOS($key) [expr {-($cur + $wd/2.0)}]
    mos $key $key $XPOS($key) $YP_ROW down 0
    set cur [expr {$cur + $wd + $GAP}]
}
set pedge(P) $cur
sd XMB2 D [yP $P(IB2)] IB2; sdring XMB2 S $vdd_bot; gate XMB2 [yT $T(IB2)] IB2
sd XIZ1P D [yP $P(AZB)] AZB; sdring XIZ1P S $vdd_bot; gate XIZ1P [yT $T(AZ)] AZ
set cur $nedge(P)
set XPOS(XIZ1N) [expr {-($cur + [width XIZ1N]/2.0)}]
mos XIZ1N XIZ1N $XPOS(XIZ1N) $YN_ROW up 0
sd XIZ1N D [yN $N(AZB)] AZB; sdring XIZ1N S $vss_top; gate XIZ1N [yG $G(AZ)] AZ
# the rings close 0.6 um beyond the longer row, never inside the supply spines (29 um)
set redge [expr {max($cur + [width XIZ1N], $pedge(P), $pedge(N), $nedge(N))}]
set RING_X [expr {max(29.85, ceil(($redge + 0.6)/0.05 - 1e-6)*0.05)}]
puts "ringamp rows: nmos to [expr {$cur + [width XIZ1N]}] um, pmos to $pedge(P) um, ring at $RING_X"

# shared spines
spine AZB -0.9 [list [yN $N(AZB)] [yP $P(AZB)] [yT $T(AZB)]]
spine AZ   1.5 [list [yG $G(AZ)] [yT $T(AZ)]]
spine VCMFB -6.5 [list [yG $G(VCMFB)]] [list $YEDGE]
spine IB1  0.5 [list [yP $P(IB1)] [yT $T(IB1)]]
spine IB2 -27.0 [list [yP $P(IB2)] [yT $T(IB2)]]
spine VB3NF -26.0 [list [yN $N(VB3NF)] [yP $P(VB3NF)]] [list [expr {$CAPF_Y-1.75}]]
spine VB3PF  26.0 [list [yN $N(VB3PF)] [yP $P(VB3PF)]] [list [expr {$CAPF_Y-1.75}]]
# supplies: stacks onto the rings, spines up to the filter capacitors' bottom plates
foreach {xs ys} [list -29.0 $vss_top 29.0 $vdd_bot] {
    via via1 $xs $ys; via via2 $xs $ys; via via3 $xs $ys
    via m2 $xs $ys 0.25; via m3 $xs $ys 0.25
    rect m4 [expr {$xs-0.15}] [expr {$ys-0.15}] [expr {$xs+0.15}] [expr {$CAPF_Y-0.65}]
}
# shields: between each two signal tracks, VSS in the NMOS channel, VDD in the PMOS one
for {set i 0} {$i < 8} {incr i} {
    set ys [expr {[yN $i] + $TP/2.0}]
    rect m3 [expr {-$RING_X + 0.3}] [expr {$ys-0.15}] [expr {max(28.6, $RING_X - 0.3)}] [expr {$ys+0.15}]
    via via3 -29.0 $ys
}
for {set i 0} {$i < 9} {incr i} {
    set ys [expr {[yP $i] + $TP/2.0}]
    rect m3 [expr {min(-28.6, -$RING_X + 0.3)}] [expr {$ys-0.15}] [expr {$RING_X - 0.3}] [expr {$ys+0.15}]
    via via3 29.0 $ys
}
rect m4 28.85 [expr {[yP 0] + 0.45}] 29.15 $vdd_bot
# filter capacitors: VB3NF over VSS on the left, VB3PF over VDD on the right
cap XCF [expr {-$CXA(XCF)}] $CAPF_Y -29.0 -26.0
cap XCF $CXA(XCF) $CAPF_Y  29.0  26.0
# filter resistors beside the rows; their substrate rings strapped to the NMOS ring (VSS)
set RY [expr {[yN $N(VB3NF)] - 1.5 + 10.24}]
set XRF [expr {$RING_X + 4.15}]
foreach {xr net trk} [list [expr {-$XRF}] VB3NF [yN $N(VB3NF)] $XRF VB3PF [yN $N(VB3PF)]] {
    res XRF $xr $RY
    set yt [expr {$RY - 10.24}]
    rect m2 [expr {$xr-0.15}] [expr {$yt-0.15}] [expr {$xr+0.15}] $trk
    via via2 $xr $trk
    lappend TRK($net,$trk) $xr
    set sg [expr {$xr < 0 ? 1 : -1}]
    rect m1 [expr {$xr + $sg*0.73}] [expr {$yt-0.4}] [expr {-$sg*$RING_X}] [expr {$yt-0.1}]
    rect m1 [expr {-$sg*$RING_X - 0.15}] [lindex $NRING 1] [expr {-$sg*$RING_X + 0.15}] [expr {$yt-0.1}]
    rect m2 [expr {$xr-0.18}] [expr {$RY+10.1}] [expr {$xr+0.18}] [expr {$RY+10.9}]
}
tracks

# ---- rings -------------------------------------------------------------------------------------------
box values [expr {-$RING_X}]um [lindex $NRING 0]um ${RING_X}um [lindex $NRING 1]um
sg13g2::subconn_guard_draw
box values [expr {-$RING_X}]um [lindex $PRING 0]um ${RING_X}um [lindex $PRING 1]um
sg13g2::nwell_draw

# ---- ports, in the subcircuit's order ----------------------------------------------------------------
set i 0
set ay [expr {$CAPA_Y + [plate XCN]/2.0}]
foreach {name layer px py} [list \
    INP m6 [expr {-$CXA(XCN)}] $ay   INN m6 $CXA(XCN) $ay   OUTP m4 $SPX(OUT) [expr {[yN $N(OUT)]+0.3}]   OUTN m4 [expr {-$SPX(OUT)}] [expr {[yN $N(OUT)]+0.3}] \
    EN m3 -24.0 -7.0   AZ m4 1.5 10.0   CODE3 m3 -22.0 -7.0   CODE2 m3 -20.0 -7.0   CODE1 m3 -18.0 -7.0   CODE0 m3 -16.0 -7.0 \
    VCMFB m4 -6.5 [expr {$YEDGE+0.3}]   IB1 m4 0.5 [expr {[yT $T(IB1)]-0.3}]   IB2 m4 -27.0 [expr {[yT $T(IB2)]-0.3}] \
    VB3N m2 [expr {-$XRF}] [expr {$RY+10.5}]   VB3P m2 $XRF [expr {$RY+10.5}] \
    O1P m4 $SPX(O1) [expr {([yN $N(O1P)] + [yP $P(O1)])/2.0}]   O1N m4 [expr {-$SPX(O1)}] [expr {([yN $N(O1N)] + [yP $P(O1)])/2.0}] \
    XP m4 $SPX(X) [expr {([yN $N(X)] + [yP $P(X)])/2.0}]   XN m4 [expr {-$SPX(X)}] [expr {([yN $N(X)] + [yP $P(X)])/2.0}] \
    VDD m1 0 [lindex $PRING 1]   VSS m1 0 [lindex $NRING 0]] {
    if {$layer eq "m3" && $py == -7.0} { rect m3 [expr {$px-0.5}] -7.2 [expr {$px+0.5}] -6.8 }
    if {$layer eq "m6"} { rect m6 [expr {$px-1.0}] [expr {$py-1.0}] [expr {$px+1.0}] [expr {$py+1.0}] }
    lappend RPORTS $name $layer $px $py
    port_label $name $layer $px $py [incr i]
}
puts "ringamp drawn"

# ==== cmfb (with the booster bootsw flattened in) =====================================================
# Same plan as the ringamp: NMOS row (gates down) on y = 0, PMOS row (gates up) at 27.7 in two wells:
# VDD (inverters, transmission gates, XBM8) and, at the right end, the booster's CT well (XBM2, XBM5,
# body CT). Capacitors above: the two sense capacitors (bottom plates joined: VCMFB), the two refresh
# capacitors, the booster's Cb and the lead capacitor CL (bottom plate VCMFB, a second spine); the lead
# resistor's two halves (RL) stand beside the rows' right end, their substrate rings strapped to the
# NMOS ring.
# cmfb-only sizes: VCMFB's PH1 gate (XS1EN/XS1EP), CL and RL's halves
array set SIZE {
    XSEN  {n 2 0.13 1}      XSEP  {p 4 0.13 2}      XCL   {cap 18.2 18.2}  XRL   {res 0.5 20}
}
load cmfb -force
box values 0 0 0 0
set C_NRING {-1.3 2.7}
set C_PRING {24.95 29.05}
set C_YN 0.0
set C_YP 27.7
proc cG {i} {expr {-2.2 - 0.6*$i}}
proc cN {i} {expr {3.5 + 0.6*$i}}
proc cP {i} {expr {14.0 + 0.6*$i}}
proc cT {i} {expr {30.1 + 0.6*$i}}
array set CG {PH1 0 PH2 1 GSO 2 SOB 3 SO 4 SOX 5 VDD 6}
array set CN {PH1B 0 PH2B 1 SOB 2 SO 3 SOX 4 RTP 5 RTN 6 RBP 7 RBN 8 VCM 9 VBCM 10 OUTP 11 OUTN 12 VCMFB 13 CB 14 GSO 15 X 16}
array set CP {PH1B 0 PH2B 1 SOB 2 SO 3 SOX 4 RTP 5 RTN 6 RBP 7 RBN 8 VCM 9 VBCM 10 OUTP 11 OUTN 12 VCMFB 13 X 14 GSO 15 VDD 16}
array set CT {PH1 0 PH2 1 PH1B 2 PH2B 3 SOB 4 SO 5 X 6 GSO 7}
set cvss_ring [lindex $C_NRING 0]
set cvss_top  [lindex $C_NRING 1]
set cvdd_bot  [lindex $C_PRING 0]

# NMOS row: {instance size-key drain gate source}; a net "VSS" on a strip goes to the ring
set NROW {
    XIPN  XIPN  PH1B PH1  VSS     XIQN  XIPN  PH2B PH2  VSS     XSOAN XSOAN SOB  PH1  VSS
    XSOBN XSOBN SO   SOB  VSS     XSOCN XSOCN SOX  SO   VSS
    XS1AN XSWN  RTP  PH1  VCM     XS2AN XSWON RTP  PH2  OUTP    XSOPN XSON  OUTP GSO  VCM
    XS1CN XSWN  RBP  PH1  VBCM    XS2CN XSWN  RBP  PH2  VCMFB   XS2DN XSWN  RBN  PH2  VCMFB
    XS1DN XSWN  RBN  PH1  VBCM    XSONN XSON  OUTN GSO  VCM     XS2BN XSWON RTN  PH2  OUTN
    XS1BN XSWN  RTN  PH1  VCM
    XBM1  XBM1  CB   SOX  VSS     XBM3  XBM3  GSO  VDD  SO      XBM4  XBM4  CB   GSO  VCM
    XBM6  XBM6  X    SO   CB      XBM7  XBM7  X    GSO  CB
    XS1EN XSEN  VCMFB PH1 VBCM
}
set PROW {
    XIPP  XIPP  PH1B PH1  VDD     XIQP  XIPP  PH2B PH2  VDD     XSOAP XSOAP SOB  PH1  VDD
    XSOBP XSOBP SO   SOB  VDD     XSOCP XSOCP SOX  SO   VDD
    XS1AP XSWP  RTP  PH1B VCM     XS2AP XSWOP RTP  PH2B OUTP    XS1CP XSWP  RBP  PH1B VBCM
    XS2CP XSWP  RBP  PH2B VCMFB   XS2DP XSWP  RBN  PH2B VCMFB   XS1DP XSWP  RBN  PH1B VBCM
    XS2BP XSWOP RTN  PH2B OUTN    XS1BP XSWP  RTN  PH1B VCM
    XBM8  XBM8  X    SO   VDD     XS1EP XSEP  VCMFB PH1B VBCM
}
set CTROW {
    XBM2  XBM2  CT   GSO  VDD     XBM5  XBM5  GSO  X    CT
}
# One cmfb row from x0 rightwards: each device's drain and source go to the row's rail (sdring at
# yring) when on railnet, else to the channel track chan(index of the net in the array arr); its gate to
# the gate track gchan(index in garr). Returns the x after the last device.
proc crow {row x0 yedge dir railnet yring chan arr gchan garr} {
    upvar #0 $arr A $garr G
    set cur $x0
    foreach {inst key d g sn} $row {
        set wd [width $key]
        mos $inst $key [expr {$cur + $wd/2.0}] $yedge $dir 0
        set cur [expr {$cur + $wd + $::GAP}]
        foreach {term net} [list D $d S $sn] {
            if {$net eq $railnet} { sdring $inst $term $yring } else { sd $inst $term [$chan $A($net)] $net }
        }
        gate $inst [$gchan $G($g)] $g
    }
    return $cur
}
set c_nright [crow $NROW 0.0 $C_YN up VSS $cvss_top cN CN cG CG]
set c_pright [crow $PROW 0.0 $C_YP down VDD $cvdd_bot cP CP cT CT]
# the CT well: its own ring (tied to CT), 2.5 um of space to the VDD well
set ct_x0 [expr {$c_pright + 1.5}]
set cur [crow $CTROW [expr {$ct_x0 + 1.2}] $C_YP down CT $cvdd_bot cP CP cT CT]
set ct_x1 [expr {$cur + 0.6}]
set c_x0 -1.2
set c_x1 [expr {max($c_nright, $ct_x1) + 0.6}]
puts "cmfb rows: nmos to $c_nright, pmos to $c_pright, CT well $ct_x0 .. $ct_x1"

# capacitors: XCSP, XCSN (plates joined), XCRP, XCRN, XCB, from c1 rightwards
# plates 1 um apart; each terminal's spine: the bottom-plate tab 0.6 um inside the plate's left edge,
# the top-plate strap 1.3 um inside its right edge
set c1 3.0
set CAPY 36.5
set CX(XCSP) $c1
set CX(XCSN) [expr {$c1 + [plate XCS] + 1.0}]
set CX(XCRP) [expr {$CX(XCSN) + [plate XCS]/2.0 + 1.0 + [plate XCR]/2.0}]
set CX(XCRN) [expr {$CX(XCRP) + [plate XCR] + 1.0}]
set CX(XCB)  [expr {$CX(XCRN) + [plate XCR]/2.0 + 1.0 + [plate XCB]/2.0}]
proc tab {key cx} { expr {$cx - [plate $key]/2.0 + 0.6} }
proc strap {key cx} { expr {$cx + [plate $key]/2.0 - 1.3} }
array set SP [list \
    VCMFB [tab XCS $CX(XCSP)] OUTP [strap XCS $CX(XCSP)] OUTN [strap XCS $CX(XCSN)] \
    RBP [tab XCR $CX(XCRP)] RTP [strap XCR $CX(XCRP)] RBN [tab XCR $CX(XCRN)] RTN [strap XCR $CX(XCRN)] \
    CB [tab XCB $CX(XCB)] CT [strap XCB $CX(XCB)]]
cap XCS $CX(XCSP) $CAPY $SP(VCMFB) $SP(OUTP)
cap XCS $CX(XCSN) $CAPY "" $SP(OUTN)
rect m5 $CX(XCSP) [expr {$CAPY+1.0}] $CX(XCSN) [expr {$CAPY+2.0}]
cap XCR $CX(XCRP) $CAPY $SP(RBP) $SP(RTP)
cap XCR $CX(XCRN) $CAPY $SP(RBN) $SP(RTN)
cap XCB $CX(XCB)  $CAPY $SP(CB) $SP(CT)
# CL at the row's right end: its bottom plate (VCMFB) by a second VCMFB spine, its top plate (NL1) by a
# strap down to RL
set CX(XCL)  [expr {$CX(XCB) + [plate XCB]/2.0 + 1.0 + [plate XCL]/2.0}]
array set SP [list VCMFBL [tab XCL $CX(XCL)] NL1 [strap XCL $CX(XCL)]]
cap XCL $CX(XCL)  $CAPY $SP(VCMFBL) $SP(NL1)
# the other spines, on free columns
set free {}
for {set xs [expr {$c_x0 + 0.8}]} {$xs < $c_x1 - 0.5} {set xs [expr {$xs + 0.8}]} {
    set ok 1
    foreach n [array names SP] { if {abs($xs - $SP($n)) < 0.75} {set ok 0} }
    if {$ok} {lappend free $xs}
}
foreach n {PH1 PH2 PH1B PH2B VCM VBCM SOB SO SOX GSO X VDD} {
    set SP($n) [lindex $free 0]; set free [lrange $free 1 end]
}
set ytopA [expr {$CAPY-0.8}]; set ytopT [expr {$CAPY-1.75}]
spine PH1  $SP(PH1)  [list [cG $CG(PH1)] [cT $CT(PH1)]]
spine PH2  $SP(PH2)  [list [cG $CG(PH2)] [cT $CT(PH2)]]
spine PH1B $SP(PH1B) [list [cN $CN(PH1B)] [cP $CP(PH1B)] [cT $CT(PH1B)]]
spine PH2B $SP(PH2B) [list [cN $CN(PH2B)] [cP $CP(PH2B)] [cT $CT(PH2B)]]
spine RTP  $SP(RTP)  [list [cN $CN(RTP)] [cP $CP(RTP)]] [list $ytopT]
spine RTN  $SP(RTN)  [list [cN $CN(RTN)] [cP $CP(RTN)]] [list $ytopT]
spine RBP  $SP(RBP)  [list [cN $CN(RBP)] [cP $CP(RBP)]] [list $ytopA]
spine RBN  $SP(RBN)  [list [cN $CN(RBN)] [cP $CP(RBN)]] [list $ytopA]
spine VCM  $SP(VCM)  [list [cN $CN(VCM)] [cP $CP(VCM)]]
spine VBCM $SP(VBCM) [list [cN $CN(VBCM)] [cP $CP(VBCM)]]
spine OUTP $SP(OUTP) [list [cN $CN(OUTP)] [cP $CP(OUTP)]] [list $ytopT]
spine OUTN $SP(OUTN) [list [cN $CN(OUTN)] [cP $CP(OUTN)]] [list $ytopT]
spine VCMFB $SP(VCMFB) [list [cN $CN(VCMFB)] [cP $CP(VCMFB)]] [list $ytopA]
spine SOB  $SP(SOB)  [list [cN $CN(SOB)] [cP $CP(SOB)] [cG $CG(SOB)] [cT $CT(SOB)]]
spine SO   $SP(SO)   [list [cN $CN(SO)] [cP $CP(SO)] [cG $CG(SO)] [cT $CT(SO)]]
spine SOX  $SP(SOX)  [list [cN $CN(SOX)] [cP $CP(SOX)] [cG $CG(SOX)]]
spine CB   $SP(CB)   [list [cN $CN(CB)]] [list $ytopA]
spine GSO  $SP(GSO)  [list [cN $CN(GSO)] [cP $CP(GSO)] [cG $CG(GSO)] [cT $CT(GSO)]]
spine X    $SP(X)    [list [cN $CN(X)] [cP $CP(X)] [cT $CT(X)]]
# VDD: a stack on the VDD ring's lower line, a jog in M3, the spine down to XBM3's gate track
set xv [expr {$c_x0 + 0.6}]
via via1 $xv $cvdd_bot; via via2 $xv $cvdd_bot; via m2 $xv $cvdd_bot 0.25
rect m3 [expr {min($xv,$SP(VDD))-0.15}] [expr {$cvdd_bot-0.15}] [expr {max($xv,$SP(VDD))+0.15}] [expr {$cvdd_bot+0.15}]
spine VDD $SP(VDD) [list [cG $CG(VDD)] [cP $CP(VDD)] $cvdd_bot]
# CT: a stack on the CT ring's upper line, a jog in M3 to the spine up to Cb's top plate
set ytop [lindex $C_PRING 1]
set xc [expr {$ct_x0 + 0.5}]
via via1 $xc $ytop; via via2 $xc $ytop; via m2 $xc $ytop 0.25
rect m3 [expr {min($xc,$SP(CT))-0.15}] [expr {$ytop-0.15}] [expr {max($xc,$SP(CT))+0.15}] [expr {$ytop+0.15}]
spine CT $SP(CT) [list $ytop] [list $ytopT]
spine VCMFB $SP(VCMFBL) [list [cP $CP(VCMFB)]] [list $ytopA]
# RL: two rppd halves beside the rows (XRLB on the VSS side), upright, heads at RLY +- 10.24
set RLY 10.5
set xrb [expr {$c_x1 + 2.3}]
set xra [expr {$xrb + 3.5}]
res XRL $xrb $RLY
res XRL $xra $RLY
set rlo [expr {$RLY - 10.24}]
set rhi [expr {$RLY + 10.24}]
# NL2: the two lower heads joined in M2
rect m2 [expr {$xrb-0.15}] [expr {$rlo-0.15}] [expr {$xra+0.15}] [expr {$rlo+0.15}]
# VSS: XRLB's upper head onto its own substrate ring (M1); both rings strapped to the NMOS ring in M1
rect m1 [expr {$xrb-0.15}] [expr {$rhi-0.1}] [expr {$xrb+0.15}] [expr {$RLY+11.0}]
rect m2 [expr {$xrb-0.18}] [expr {$RLY+10.1}] [expr {$xrb+0.18}] [expr {$RLY+10.9}]
rect m1 [expr {$c_x1-0.1}] 0.9 [expr {$xrb-0.75}] 1.3
rect m1 [expr {$xrb+0.75}] 0.9 [expr {$xra-0.75}] 1.3
# NL1: XRLA's upper head up in M2, across in M3 below the capacitor row, up in M4 to CL's strap
set yj [expr {$CAPY - 3.1}]
rect m2 [expr {$xra-0.15}] [expr {$rhi-0.15}] [expr {$xra+0.15}] $yj
via via2 $xra $yj
rect m3 [expr {$xra-0.15}] [expr {$yj-0.15}] [expr {$SP(NL1)+0.15}] [expr {$yj+0.15}]
via via3 $SP(NL1) $yj
rect m4 [expr {$SP(NL1)-0.15}] [expr {$yj-0.15}] [expr {$SP(NL1)+0.15}] [expr {$ytopT+0.15}]
tracks

box values ${c_x0}um [lindex $C_NRING 0]um ${c_x1}um [lindex $C_NRING 1]um
sg13g2::subconn_guard_draw
box values ${c_x0}um [lindex $C_PRING 0]um ${c_pright}um [lindex $C_PRING 1]um
sg13g2::nwell_draw
box values ${ct_x0}um [lindex $C_PRING 0]um ${ct_x1}um [lindex $C_PRING 1]um
sg13g2::nwell_draw

set i 0
foreach {name layer px py} [list \
    OUTP m4 $SP(OUTP) [expr {[cN $CN(OUTP)]+0.3}]   OUTN m4 $SP(OUTN) [expr {[cN $CN(OUTN)]+0.3}] \
    VCMFB m4 $SP(VCMFB) [expr {[cN $CN(VCMFB)]+0.3}]   VCM m4 $SP(VCM) [expr {[cN $CN(VCM)]+0.3}] \
    VBCM m4 $SP(VBCM) [expr {[cN $CN(VBCM)]+0.3}]   PH1 m4 $SP(PH1) [expr {[cG $CG(PH1)]+0.3}] \
    PH2 m4 $SP(PH2) [expr {[cG $CG(PH2)]+0.3}]   VDD m1 [expr {$c_pright/2.0}] [lindex $C_PRING 1] \
    VSS m1 [expr {$c_nright/2.0}] [lindex $C_NRING 0]] {
    lappend CPORTS $name $layer $px $py
    port_label $name $layer $px $py [incr i]
}
puts "cmfb drawn"

# ==== core: the main ringamp, its replica beside it (same orientation), the cmfb below the main ======
# The cmfb is turned upside down so that its rows face the main ringamp's lower edge, where the main's
# OUTP, OUTN and VCMFB end; three M5 wires join them (M5 is free over both cells' rows and channels).
load ringamp
select top cell
lassign [box values] rx0 ry0 rx1 ry1
load cmfb
select top cell
lassign [box values] cx0 cy0 cx1 cy1
load core -force
box values 0 0 0 0
getcell ringamp child 0 0
set xrep [expr {$rx1 - $rx0 + 4.0}]
box values ${xrep}um 0um ${xrep}um 0um
getcell ringamp child 0 0
# the cmfb, turned over (y -> -y): its OUTP spine under the main's OUTP pin
set xo [expr {$SPX(OUT) - $SP(OUTP)}]
set yo [expr {$YEDGE - 4.0 + $cy0}]
box values ${xo}um ${yo}um ${xo}um ${yo}um
getcell cmfb v child 0 0
foreach {net xm} [list VCMFB -6.5 OUTP $SPX(OUT) OUTN [expr {-$SPX(OUT)}]] {
    set xc [expr {$xo + $SP($net)}]
    set yc [expr {$yo - [cN $CN($net)] - 0.3}]
    set yj [expr {$YEDGE - 2.0}]
    # the three wires run side by side: a jog longer than this would cross its neighbour
    if {abs($xc - $xm) > 1.5} { error "core: the cmfb's $net spine lies [expr {$xc - $xm}] um off the main's pin" }
    via via4 $xm [expr {$YEDGE + 0.15}]
    via via4 $xc $yc
    rect m5 [expr {$xm-0.25}] [expr {$YEDGE + 0.4}] [expr {$xm+0.25}] [expr {$yj-0.25}]
    rect m5 [expr {min($xm,$xc)-0.25}] [expr {$yj-0.25}] [expr {max($xm,$xc)+0.25}] [expr {$yj+0.25}]
    rect m5 [expr {$xc-0.25}] [expr {$yj+0.25}] [expr {$xc+0.25}] [expr {$yc-0.15}]
}
# supplies: the replica's VSS and VDD spines strapped to the main's in M5 over the rows; the cmfb's VDD
# spine to the main's VDD spine
foreach {xs ys} [list -29.0 [yP 3] 29.0 [yP 1]] {
    via via4 $xs $ys; via via4 [expr {$xs + $xrep}] $ys
    rect m5 [expr {$xs-0.25}] [expr {$ys-0.25}] [expr {$xs+$xrep+0.25}] [expr {$ys+0.25}]
}
set xcv [expr {$xo + $SP(VDD)}]
set ycv [expr {$yo - [cG $CG(VDD)] - 0.3}]
set yj [expr {$YEDGE - 3.0}]
via via4 $xcv $ycv
rect m5 [expr {$xcv-0.25}] [expr {$ycv-0.15}] [expr {$xcv+0.25}] [expr {$yj+0.25}]
rect m5 [expr {$xcv-0.25}] [expr {$yj-0.25}] 29.25 [expr {$yj+0.25}]
rect m5 28.75 [expr {$yj-0.25}] 29.25 [yP 1]
# VSS: the cmfb's NMOS ring (its corner) to the main's VSS spine, in M5 round the main's left side
set xs [expr {$xo + $c_x0}]
set ys [expr {$yo - [lindex $C_NRING 0]}]
via via1 $xs $ys; via via2 $xs $ys; via via3 $xs $ys; via via4 $xs $ys
via m2 $xs $ys 0.25; via m3 $xs $ys 0.25; via m4 $xs $ys 0.25
set yv [expr {$YEDGE - 4.5}]
rect m5 [expr {$xs-0.25}] [expr {$ys-0.25}] [expr {$xs+0.25}] [expr {$yv+0.25}]
rect m5 -31.25 [expr {$yv-0.25}] [expr {$xs+0.25}] [expr {$yv+0.25}]
rect m5 -31.25 [expr {$yv-0.25}] -30.75 5.25
rect m5 -31.25 4.75 -28.75 5.25
via via4 -29.0 5.0
if {$xcv < -$SPX(OUT) + 1.0} { error "core: the cmfb's VDD spine (x = $xcv) would cross the OUTN wire" }
# ports: each instance's ports labelled again on a patch of the same metal in the core (replica: R_)
set i 0
proc patch {layer x y} {
    set h [expr {$layer eq "m6" ? 1.0 : ($layer eq "m1" ? 0.07 : 0.1)}]
    rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}
foreach {name layer px py} $RPORTS {
    if {$name in {VDD VSS}} continue
    patch $layer $px $py
    port_label $name $layer $px $py [incr i]
}
foreach {name layer px py} $RPORTS {
    if {$name in {VDD VSS}} continue
    set x [expr {$px + $xrep}]
    patch $layer $x $py
    port_label R_$name $layer $x $py [incr i]
}
foreach {name layer px py} $CPORTS {
    if {$name ni {VCM VBCM PH1 PH2}} continue
    set x [expr {$xo + $px}]; set y [expr {$yo - $py}]
    patch $layer $x $y
    port_label $name $layer $x $y [incr i]
}
foreach {name layer px py} $RPORTS {
    if {$name ni {VDD VSS}} continue
    patch $layer $px $py
    port_label $name $layer $px $py [incr i]
}
puts "core drawn"
writeall force
fixhints
# a GDS of the core for the picture (signoff writes its own from the .mag files)
load core
gds write core
puts "layout written"
quit -noprompt
