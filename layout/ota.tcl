# ==========================================================================
# ota.tcl        drawn core of the gain-boosted telescopic OTA
# ==========================================================================

# --------------------------------------------------------------------------
# Devices
# --------------------------------------------------------------------------

# One row per schematic device, sized per drawn finger: every unit is a
# single-finger device in its own guard ring unless the fingers list below
# says otherwise, and netgen merges the parallel units back into the
# schematic's W. A narrow unit keeps the schematic's finger width, because
# the narrow-width shift of a wider tail unit moved the output common mode
# by 19 mV.
#   name   model  w       l     units  gate       drain        source
set devices {
    MT1    n      2.925   1     12     ibias      tail         vss
    MT2    n      2.925   1     12     ibias      tail         vss
    MT3    n      2.925   1     12     cmc        tail         vss
    DT     n      2.925   1     4      vss        vss          vss
    M1     nl     9       0.25  8      inp        xa           tail
    M2     nl     9       0.25  8      inn        xb           tail
    MC1    nl     20      0.3   4      gna        outn         xa
    MC2    nl     20      0.3   4      gnb        outp         xb
    DC     nl     20      0.3   2      vss        vss          vss
    MC3    pl     12.5    0.35  8      gpa        outn         ya
    MC4    pl     12.5    0.35  8      gpb        outp         yb
    DM     pl     12.5    0.35  2      vdd        vdd          vdd
    ML1    pl     20      1     12     vpb        ya           vdd
    ML2    pl     20      1     12     vpb        yb           vdd
    DL     pl     20      1     2      vdd        vdd          vdd
    MB0    n      2       1     1      ibias      ibias        vss
    MB1    pl     4       1     1      vpbb       vpbb         vdd
    MB2    n      2       1     1      ibias      vpbb         vss
    MB3    pl     4       1     1      vpbb       vcnb         vdd
    MB4    n      0.42    3     1      vcnb       vcnb         vss
    MB5    pl     1       1     1      vcpb       vcpb         vdd
    MB6    n      2       1     1      ibias      vcpb         vss
    MB7    pl     4       0.5   1      vpbc       vpbc         refp
    MB8    n      2       1     1      ibias      vpbc         vss
    MB9    pl     4       0.5   1      vpbc       vpb          rb
    MB10   pl     9.41    1     1      vpb        rb           vdd
    MB11   n      2       1     1      ibias      vpb          vss
    MB12   pl     2       1     1      vpbb       refn         vdd
    MB13   pl     20      1     4      vpb        rc           vdd
    MB14   pl     16      0.5   2      vpbc       cmbias       rc
    MB15A  nl     12      0.25  1      inp        cmbias       rz
    MB15B  nl     12      0.25  1      inn        cmbias       rz
    MB16A  n      2.925   1     2      ibias      rz           vss
    MB16B  n      2.785   1     2      ibias      rz           vss
    MB17   n      2.925   1     2      cmbias     rz           vss
    MB18   n      0.6     2     1      vnl        vnl          vss
    MB19   pl     4       1     1      vpbb       vnl          vdd
    MB20   pl     6       1.5   1      vpl        vpl          vdd
    MB21   n      2       1     1      ibias      vpl          vss
    MNA1   pl     12      1     1      vpbb       bnat         vdd
    MNA2   pl     10      0.5   1      refn       bnaf1        bnat
    MNA3   pl     10      0.5   1      xa         bnaf2        bnat
    MNA4   n      2.6     2     1      vnl        bnaf1        vss
    MNA5   n      2.6     2     1      vnl        bnaf2        vss
    MNA6   n      10      0.5   1      vcnb       bnad         bnaf1
    MNA7   n      10      0.5   1      vcnb       gna          bnaf2
    MNA8   pl     12      1.5   1      bnad       bnad         vdd
    MNA9   pl     12      1.5   1      bnad       gna          vdd
    MNB1   pl     12      1     1      vpbb       bnbt         vdd
    MNB2   pl     10      0.5   1      refn       bnbf1        bnbt
    MNB3   pl     10      0.5   1      xb         bnbf2        bnbt
    MNB4   n      2.6     2     1      vnl        bnbf1        vss
    MNB5   n      2.6     2     1      vnl        bnbf2        vss
    MNB6   n      10      0.5   1      vcnb       bnbd         bnbf1
    MNB7   n      10      0.5   1      vcnb       gnb          bnbf2
    MNB8   pl     12      1.5   1      bnbd       bnbd         vdd
    MNB9   pl     12      1.5   1      bnbd       gnb          vdd
    MPA1   n      6       1     1      ibias      bpat         vss
    MPA2   n      12      0.5   1      refp       bpaf1        bpat
    MPA3   n      12      0.5   1      ya         bpaf2        bpat
    MPA4   pl     15      1.5   1      vpl        bpaf1        vdd
    MPA5   pl     15      1.5   1      vpl        bpaf2        vdd
    MPA6   pl     16      0.5   1      vcpb       bpad         bpaf1
    MPA7   pl     16      0.5   1      vcpb       gpa          bpaf2
    MPA8   n      2       1     1      bpad       bpad         vss
    MPA9   n      2       1     1      bpad       gpa          vss
    MPB1   n      6       1     1      ibias      bpbt         vss
    MPB2   n      12      0.5   1      refp       bpbf1        bpbt
    MPB3   n      12      0.5   1      yb         bpbf2        bpbt
    MPB4   pl     15      1.5   1      vpl        bpbf1        vdd
    MPB5   pl     15      1.5   1      vpl        bpbf2        vdd
    MPB6   pl     16      0.5   1      vcpb       bpbd         bpbf1
    MPB7   pl     16      0.5   1      vcpb       gpb          bpbf2
    MPB8   n      2       1     1      bpbd       bpbd         vss
    MPB9   n      2       1     1      bpbd       gpb          vss
    MX1    p      1       0.15  1      slow       slowb        vdd
    MX2    n      0.42    0.15  1      slow       slowb        vss
    MS1    p      4       0.15  1      slow       rp           vdd
    MS2    n      4       0.15  1      slowb      rn           tail
    MS3    n      1       0.15  1      slow       refp_sink    vss
    MS4    p      1       0.15  1      slowb      refp_feed    vdd
    MS5    n      1       0.15  1      slow       refn_sink    vss
    MS6    p      1       0.15  1      slowb      refn_feed    vdd
    MP1    pl     8       1     1      vpbb       refp         refp_feed
    MP2    pl     4       1     1      vpbb       refn_gate    refn_feed
    MD1    n      0.5     2     1      vdd        vdd          refp_foot
    MD2    n      0.5     4     1      refn_gate  refn_gate    tail
    MD3    nl     5       1     1      refp       refp         refp_foot
    MD4    nl     5       1     1      refn_gate  refn_gate    refn
    MK1    n      4       1     1      ibias      refp_foot    refp_sink
    MK2    n      4       1     1      ibias      refn         refn_sink
    MB22   n      1       1     1      ibias      ibias        ibias_switch
    MS7    n      1       0.15  1      slow       ibias_switch vss
    MSC1   n      1       0.15  1      slow       gna          gnas
    MSC2   n      1       0.15  1      slow       gnb          gnbs
}

# Booster units drawn with two fingers share their drain, as the
# schematic's nf 2 devices do. Each booster's inner nodes then carry about
# a fifth less capacitance, worth 2 degrees of the PMOS booster's margin at ff.
set fingers {
    MNA1 2  MNA2 2  MNA3 2  MNA6 2  MNA7 2
    MNB1 2  MNB2 2  MNB3 2  MNB6 2  MNB7 2
    MPA1 2  MPA4 2  MPA5 2  MPB1 2  MPB4 2  MPB5 2
}

# C5 and C6 join gna and gnb through MSC1 and MSC2 in the slow mode only:
# 88 fF more on each booster output keeps the NMOS boosters' loop margin at
# ff there. They sit at the ends of the cascode row, so that the booster
# blocks keep their place beside the cascodes and gna and gnb stay short;
# the switched plates' own tracks carry the length instead.
# Capacitors give the top plate first, resistors the end at the top.
#   name   kind   w       l     top     bottom
set passives {
    CL1    cap    28      28    outp    vss
    CL2    cap    28      28    outn    vss
    C5     cap    6.5     6.5   gnas    vss
    C6     cap    6.5     6.5   gnbs    vss
    C3     cap    7.5     7.5   gpa     vss
    C4     cap    7.5     7.5   gpb     vss
    R1     res    0.35    28.5  refp    rp
    R2     res    0.35    25    rn      refn
}

# --------------------------------------------------------------------------
# Floor plan
# --------------------------------------------------------------------------

# Rows from the bottom, each with the tracks of the channel above it, lowest
# first. Nets joined by a slash share one track on opposite halves. Gate
# tracks of the short-channel devices (M1, M2, MC1, MC2, MB15 and the
# slow-mode switches) must lie above their source and drain tracks, because
# the gate's via stack sits between the two diffusion drops. The two tail
# rows mirror each other, so that MT1 and MT2 share a centroid in both
# directions. Each booster is one block, its NMOS and PMOS halves side by
# side at the end of the cascode row that it drives, so that its inner nets
# stay in one channel. Spread over several rows on trunks, that wiring left
# the PMOS boosters 36 to 39 degrees of phase margin at ff and ss.
set rows {
    passive {R1 CL1 CL2 R2}
        {vss outp outn refp rp/rn refn}
    slow {MX1 MS1 MS4 MP1 MD1 MD3 MK1 MS3 MX2 MS2 MS5 MK2 MD4 MD2 MP2 MS6}
        {vss vdd tail ibias vpbb refp refn rp/rn refp_feed/refn_feed
         refp_foot/refn_gate refp_sink/refn_sink slowb slow}
    tail_low {DT MT2 MT2 MT3 MT2 MT2 MT3 MT2 MT2 MT3 MT3 MT1 MT1 MT3 MT1 MT1
              MT3 MT1 MT1 DT}
        {vss tail ibias cmc}
    tail {MS7 MB22 MB0 MB2 MB4 DT MT1 MT1 MT3 MT1 MT1 MT3 MT1 MT1 MT3
          MT3 MT2 MT2 MT3 MT2 MT2 MT3 MT2 MT2 DT MB6 MB8 MB11}
        {vss ibias_switch tail ibias cmc vpbb vcnb vcpb vpbc vpb slow}
    pair {MB16A MB16A MB17 MB15A M1 M2 M2 M1 M1 M2 M2 M1 MB15B MB17 MB16B
          MB16B}
        {vss ibias rz cmbias tail xa xb inp inn}
    cross {MB18 M2 M1 M1 M2 M2 M1 M1 M2 MB21}
        {vss ibias vnl vpl tail xa xb inp inn}
    cascode_n {C5 MNA1 MNA2 MNA3 MNA8 MNA9 MNA4 MNA6 MNA5 MNA7 MSC1 DC MC1
               MC2 MC2 MC1 MC1 MC2 MC2 MC1 DC MSC2 MNB7 MNB5 MNB6 MNB4 MNB9
               MNB8 MNB3 MNB2 MNB1 C6}
        {vss vdd bnat/bnbt bnaf1/bnbf1 bnaf2/bnbf2 bnad/bnbd vpbb refn vnl
         vcnb xa xb outn outp gna gnb gnas/gnbs slow}
    cascode_p {C3 MPA1 MPA2 MPA3 MPA8 MPA9 MPA6 MPA7 MPA4 MPA5 DM MC3 MC4 MC4
               MC3 MC3 MC4 MC4 MC3 MC4 MC3 MC3 MC4 MC4 MC3 MC3 MC4 DM MPB5 MPB4
               MPB7 MPB6 MPB9 MPB8 MPB3 MPB2 MPB1 C4}
        {vdd vss bpat/bpbt bpaf1/bpbf1 bpaf2/bpbf2 bpad/bpbd ibias refp vpl
         vcpb ya yb outn outp gpa gpb}
    load {DL ML1 ML2 ML2 ML1 ML1 ML2 ML2 ML1 ML1 ML2 ML2 ML1 ML2 ML1 ML1 ML2
          ML2 ML1 ML1 ML2 ML2 ML1 ML1 ML2 DL}
        {vdd ya yb vpb}
    bias {MB1 MB3 MB5 MB7 MB12 MB19 MB13 MB14 MB13 MB13 MB14 MB13 MB20 MB9
          MB10}
        {vdd vpbb vcnb vcpb vpbc refp refn vnl rc cmbias vpb rb vpl}
}

# Vertical trunks join the channels, left and right of the rows. Supplies,
# tail and ibias run on both sides, the A half's nets on the left and the B
# half's on the right, in mirrored columns counted outwards. The outputs run
# in the outermost columns, well clear of the inputs, because 1.8 fF between
# an input and an output trunk moved the interstage gain by 0.7%.
set trunks {
    vss     {0 0}    vdd     {1 1}    tail    {2 2}    ibias   {3 3}
    inp     {4 -}    inn     {- 4}    slow    {5 -}
    xa      {6 -}    xb      {- 6}    ya      {7 -}    yb      {- 7}
    vpbb    {8 -}    vpbc    {- 8}    vcnb    {9 -}    vpb     {- 9}
    vcpb    {10 -}   cmc     {- 10}   refn    {11 -}   refp    {- 11}
    vnl     {12 -}   vpl     {- 12}   cmbias  {13 -}   rn      {- 13}
    rp      {14 -}                    outp    {15 -}   outn    {- 15}
}

set ports  {vdd vss inp inn outp outn cmc cmbias ibias slow}
set probes {
    tail refn refp xa xb ya yb gna gnb gpa gpb
    bnat bnbt bnaf1 bnbf1 bnaf2 bnbf2 bnad bnbd
    bpat bpbt bpaf1 bpbf1 bpaf2 bpbf2 bpad bpbd
}

# --------------------------------------------------------------------------
# Drawing rules
# --------------------------------------------------------------------------

set unit_gap      0.3
set well_gap      2.0
set passive_gap   2.0
set track_pitch   0.8
set track_width   0.4
set drop_width    0.2
set trunk_width   0.4
set trunk_pitch   0.8
set channel_edge  0.8
set cap_clearance 1.0
set corridor      3.0

set models {
    n   sky130_fd_pr__nfet_01v8
    nl  sky130_fd_pr__nfet_01v8_lvt
    p   sky130_fd_pr__pfet_01v8
    pl  sky130_fd_pr__pfet_01v8_lvt
}

# --------------------------------------------------------------------------
# Geometry helpers
# --------------------------------------------------------------------------

proc grid {value} { return [expr {int(round($value * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

# Centres are snapped before the half sizes are added, so that a via
# never loses a grid step to rounding and drops its cut.
proc square {layer x y width {height {}}} {
    if {$height eq {}} { set height $width }
    set cx [grid $x]
    set cy [grid $y]
    set dx [grid [expr {$width/2}]]
    set dy [grid [expr {$height/2}]]
    box values [expr {$cx - $dx}] [expr {$cy - $dy}] [expr {$cx + $dx}] [expr {$cy + $dy}]
    paint $layer
}

proc via1 {x y {m1_width 0.32}} {
    square m1 $x $y $m1_width 0.32
    square m2 $x $y 0.28 0.37
    square via1 $x $y 0.26
}

proc via2 {x y} {
    square m2 $x $y 0.28 0.37
    square via2 $x $y 0.28
}

proc via3 {x y} {
    square m3 $x $y 0.38 0.32
    square m4 $x $y 0.4
    square via3 $x $y 0.32
}

proc generate {device parameters} {
    set key [list $device $parameters]
    if {![dict exists $::generated $key]} {
        dict set ::generated $key [magic::gencell_makecell sky130::$device {*}$parameters]
    }
    return [dict get $::generated $key]
}

# The generator leaves its cells unsaved, so each one is written once to
# build/layout/cells to read back where its contacts and ring lie.
proc shapes {cell} {
    if {[dict exists $::geometry $cell]} { return [dict get $::geometry $cell] }
    load $cell
    save build/layout/cells/$cell
    set file [open build/layout/cells/$cell.mag]
    set layer {}
    set found {}
    foreach line [split [read $file] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            dict lappend found $layer [list [expr {$x1/200.0}] [expr {$y1/200.0}] \
                [expr {$x2/200.0}] [expr {$y2/200.0}]]
        }
    }
    close $file
    dict set ::geometry $cell $found
    return $found
}

proc extent {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# --------------------------------------------------------------------------
# Unit cells
# --------------------------------------------------------------------------

# Each unit is described by its outline, its drops (net, kind, x and the
# y where the drop leaves the unit, all relative to the cell's origin) and
# its well, which decides the gap to its neighbours.
proc mos_unit {model w l fingers gate drain source body} {
    set p [sky130::${model}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $fingers
    dict set p botc 0
    set cell [generate $model $p]
    set s [shapes $cell]
    set pfet [string match *pfet* $model]
    set ring [dict get $s [expr {$pfet ? "nsubdiffcont" : "psubdiffcont"}]]
    lassign [extent $ring] x1 y1 x2 y2
    set contacts {}
    foreach r [dict get $s viali] {
        lassign $r a b c d
        lappend contacts [list [expr {($a + $c)/2}] [expr {($b + $d)/2}]]
    }
    set gate_y [lindex [lsort -real -index 1 $contacts] end 1]
    set pins {}
    set index 0
    foreach contact [lsort -real -index 0 $contacts] {
        lassign $contact x y
        if {abs($y - $gate_y) < 0.01} {
            lappend pins [list $gate gate $x $y]
        } else {
            lappend pins [list [expr {$index % 2 ? $drain : $source}] diffusion $x $y]
            incr index
        }
    }
    lappend pins [list $body ring [expr {$x1 + 0.085}] [expr {$y2 - 0.085}]]
    return [list $cell [list $x1 $y1 $x2 $y2] $pins \
        [expr {$pfet ? "nwell/$body" : "substrate"}]]
}

proc cap_unit {w l top bottom} {
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w $w
    dict set p l $l
    set cell [generate sky130_fd_pr__cap_mim_m3_1 $p]
    set s [shapes $cell]
    lassign [extent [dict get $s metal3]] x1 y1 x2 y2
    lassign [extent [dict get $s mimcapcontact]] a b c d
    set strip [lindex [lsort -real -index 0 [dict get $s via3]] end]
    set strip_x [expr {([lindex $strip 0] + [lindex $strip 2])/2}]
    return [list $cell [list $x1 $y1 $x2 $y2] [list \
        [list $top    plate [expr {($a + $c)/2}] [expr {$d - 0.3}]] \
        [list $bottom plate $strip_x [expr {[lindex $strip 3] - 0.3}]]] \
        substrate]
}

# The lower end is carried sideways on metal2 to clear the upper contact.
proc res_unit {w l top bottom} {
    set p [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
    dict set p l $l
    set cell [generate sky130_fd_pr__res_high_po_0p35 $p]
    set s [shapes $cell]
    lassign [extent [dict get $s psubdiffcont]] x1 y1 x2 y2
    set ends [lsort -real -index 1 [dict get $s viali]]
    set low  [expr {([lindex $ends 0 1] + [lindex $ends 0 3])/2}]
    set high [expr {([lindex $ends 1 1] + [lindex $ends 1 3])/2}]
    return [list $cell [list $x1 $y1 $x2 $y2] [list \
        [list $top    diffusion 0 $high] \
        [list $bottom jog       0 $low] \
        [list vss     ring [expr {$x1 + 0.085}] [expr {$y2 - 0.085}]]] \
        substrate]
}

# --------------------------------------------------------------------------
# Cell
# --------------------------------------------------------------------------

file delete -force build/layout/cells
file mkdir build/layout/cells
addpath build/layout/cells
snap internal
set geometry  [dict create]
set generated [dict create]

set placed [dict create]
foreach {row members tracks} $rows {
    foreach member $members { dict incr placed $member }
}
foreach {name model w l count gate drain source} $devices {
    if {![dict exists $placed $name] || [dict get $placed $name] != $count} {
        error "$name has $count units in the table but a different number in the rows"
    }
}

set units [dict create]
foreach {name model w l count gate drain source} $devices {
    set body [expr {[string match p* $model] ? "vdd" : "vss"}]
    set nf [expr {[dict exists $fingers $name] ? [dict get $fingers $name] : 1}]
    dict set units $name [mos_unit [dict get $models $model] $w $l $nf $gate $drain $source $body]
}
foreach {name kind w l top bottom} $passives {
    dict set units $name [${kind}_unit $w $l $top $bottom]
}

cellname create ota
load ota
box values 0 0 0 0

# --------------------------------------------------------------------------
# Rows, drops and tracks
# --------------------------------------------------------------------------

set y 0.0
set spans [dict create]
set channels {}

# A drop closer than 0.5 um to one of its own net stops short of the
# channel on a metal2 bar to its neighbour, because two via2 cuts that
# close break the via spacing. Diffusion drops land on a narrow metal1
# pad, which keeps the source and drain pads of an L 0.15 device apart.
proc drop {kind x y0 y1 cut} {
    set half [expr {$::drop_width/2}]
    switch $kind {
        diffusion {
            via1 $x $y0 0.26
            rect m2 [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
        }
        jog {
            set x2 [expr {$x + 0.6}]
            via1 $x $y0
            rect m2 [expr {$x - 0.14}] [expr {$y0 - 0.13}] [expr {$x2 + $half}] [expr {$y0 + 0.13}]
            rect m2 [expr {$x2 - $half}] $y0 [expr {$x2 + $half}] $y1
            set x $x2
        }
        ring {
            square mcon $x $y0 0.17
            square m1 $x $y0 0.32
            via1 $x $y0
            rect m2 [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
        }
        gate {
            rect m1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] [expr {$y1 + 0.16}]
            via1 $x $y1
        }
        plate {
            rect m4 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] [expr {$y1 + 0.2}]
            via3 $x $y1
            return $x
        }
    }
    if {$cut} {
        via2 $x $y1
    } else {
        square m2 $x $y1 0.28 0.37
    }
    return $x
}

# Neighbours in different wells keep the wider well gap, which covers the
# spacing of two wells at different potentials. Every unit hangs from the
# top of its row, so that a short unit keeps short drops into the channel.
# A capacitor hangs lower by cap_clearance, which keeps its plates the MIM
# spacing away from the channel's metal3.
proc clearance {cell} {
    return [expr {[string match *cap_mim* $cell] ? $::cap_clearance : 0.0}]
}

foreach {row members tracks} $rows {
    set lefts {}
    set width 0.0
    set top 0.0
    set previous {}
    foreach member $members {
        lassign [dict get $units $member] cell outline pins well
        lassign $outline x1 y1 x2 y2
        if {$previous ne {}} {
            if {$row eq "passive"} {
                set gap $passive_gap
            } elseif {$well ne $previous} {
                set gap $well_gap
            } else {
                set gap $unit_gap
            }
            set width [expr {$width + $gap}]
        }
        lappend lefts $width
        set width [expr {$width + $x2 - $x1}]
        set top [expr {max($top, $y2 - $y1 + [clearance $cell])}]
        set previous $well
    }
    puts "row $row: [format %.2f $width] x [format %.2f $top] um at y [format %.2f $y]"

    set track_y [dict create]
    set index 0
    foreach entry $tracks {
        foreach net [split $entry /] {
            dict set track_y $net [expr {$y + $top + $channel_edge + $index * $track_pitch}]
        }
        incr index
    }
    lappend channels $row $track_y

    foreach member $members left $lefts {
        lassign [dict get $units $member] cell outline pins
        lassign $outline x1 y1 x2 y2
        set x [expr {$left - $width/2}]
        set origin_x [expr {$x - $x1}]
        set origin_y [expr {$y + $top - [clearance $cell] - $y2}]
        box values [grid $origin_x] [grid $origin_y] [grid $origin_x] [grid $origin_y]
        getcell $cell child 0 0
        set last [dict create]
        foreach pin [lsort -real -index 2 $pins] {
            lassign $pin net kind px py
            if {![dict exists $track_y $net]} { error "row $row has no track for $net" }
            set ty [dict get $track_y $net]
            set near 0
            if {[dict exists $last $net]} {
                lassign [dict get $last $net] lx lkind
                set near [expr {$px - $lx < 0.5}]
            }
            if {$near} {
                set by [expr {$y + $top + 0.25}]
                set dx [drop $kind [expr {$origin_x + $px}] [expr {$origin_y + $py}] $by 0]
                set bx [expr {$origin_x + $lx}]
                if {$lkind eq "gate"} { via1 $bx $by }
                rect m2 [expr {$bx - 0.14}] [expr {$by - 0.185}] [expr {$dx + 0.14}] [expr {$by + 0.185}]
            } else {
                set dx [drop $kind [expr {$origin_x + $px}] [expr {$origin_y + $py}] $ty 1]
            }
            dict set last $net [list $px $kind]
            dict lappend spans $row/$net $dx
        }
    }
    set y [expr {$y + $top + 2 * $channel_edge + ($index - 1) * $track_pitch + 1.0}]
}

# --------------------------------------------------------------------------
# Trunks
# --------------------------------------------------------------------------

set half_width 0.0
foreach {key xs} $spans {
    foreach value $xs { set half_width [expr {max($half_width, abs($value))}] }
}
set inner [expr {$half_width + $corridor}]

proc trunk_x {side column} {
    set offset [expr {$::inner + $column * $::trunk_pitch}]
    return [expr {$side eq "left" ? -$offset : $offset}]
}

set lengths [dict create]
foreach {row track_y} $channels {
    dict for {net ty} $track_y {
        set xs [dict get $spans $row/$net]
        if {[dict exists $trunks $net]} {
            lassign [dict get $trunks $net] left right
            if {$left ne "-"}  { lappend xs [trunk_x left $left] }
            if {$right ne "-"} { lappend xs [trunk_x right $right] }
            dict lappend lengths $net $ty
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        set half [expr {$track_width/2}]
        rect m3 $x1 [expr {$ty - $half}] $x2 [expr {$ty + $half}]
    }
}

set label_y [dict create]
dict for {net columns} $trunks {
    if {![dict exists $lengths $net]} { error "trunk $net meets no channel" }
    set ys [dict get $lengths $net]
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    foreach side {left right} column $columns {
        if {$column eq "-"} { continue }
        set tx [trunk_x $side $column]
        set half [expr {$trunk_width/2}]
        rect m2 [expr {$tx - $half}] $y1 [expr {$tx + $half}] $y2
        foreach ty $ys { via2 $tx $ty }
        dict set label_y $net [list $tx $y2]
    }
}

# --------------------------------------------------------------------------
# Labels
# --------------------------------------------------------------------------

foreach net [concat $ports $probes] {
    if {[dict exists $label_y $net]} {
        lassign [dict get $label_y $net] lx ly
        set ly [expr {$ly - 0.05}]
        set layer m2
    } else {
        foreach {row track_y} $channels {
            if {[dict exists $track_y $net]} {
                set ly [dict get $track_y $net]
                set lx [expr {[lindex [dict get $spans $row/$net] 0]}]
                set layer m3
                break
            }
        }
    }
    box values [grid $lx] [grid $ly] [grid $lx] [grid $ly]
    label $net c $layer
    if {$net in $ports} {
        port make [expr {[lsearch $ports $net] + 1}]
    }
}

# --------------------------------------------------------------------------
# Output
# --------------------------------------------------------------------------

select top cell
lassign [box values] llx lly urx ury
puts [format "ota: %.2f x %.2f um" [expr {($urx - $llx)/200.0}] [expr {($ury - $lly)/200.0}]]
gds write build/layout/ota.gds
cd build/layout
save ota
quit -noprompt
