# ----------------------------------------------------------------------------
# alsib_pump.tcl    Layout of the pump core and its drivers
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Sizes (um)
# ----------------------------------------------------------------------------
# W is the schematic's total width, shared by nf fingers. One entry sizes
# both devices of a pair, so the pairs stay equal.

#                  W      L      nf
set size(MN)     {10     0.5    2}
set size(MWA)    {90     0.5    12}
set size(MWB)    {96     0.5    8}
set size(MWC)    {1      0.5    1}
set size(MWD)    {1      2      1}
set size(MNX)    {1      0.5    1}
set size(MP)     {16     0.5    2}
set size(MPX)    {2      0.5    1}
set size(MB)     {6      0.5    1}
set size(MH)     {8      0.5    1}
set size(ML)     {4      0.5    1}

#                  side
set mim(C)       34
set mim(CB)      11
set mim(CT)      15
set mim(CPW)     5.75
set mim(CQ)      28

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# Each row: name, generator, size, then the nets of d g s b (MOS) or of the
# top and bottom plates (MIM).

set devices {
    MP1   phv  MP    N1   N3   VSS  VDD
    MW1B  nhv  MWB   PW1  N1   VBB  PW1
    MW1A  nhv  MWA   PW1  VBB  N1   PW1
    MN1   nhv  MN    N1   N6   VBB  PW1
    MW1C  nhv  MWC   PW1  N6   N1   PW1
    MW1D  nhv  MWD   PW1  P2   N1   PW1
    ML6   nhv  ML    P6   B6B  VSS  VSS
    MH6   phv  MH    P6   T5   T6   T6
    MB6   nhv  MB    VDD  T5   T6   VSS
    MP3   phv  MPX   N3   N4   VBB  VSS
    MN4   nhv  MNX   N6   N5   VBB  VBB
    MN3   nhv  MNX   N5   N6   VBB  VBB
    MP4   phv  MPX   N4   N3   VBB  VSS
    MB5   nhv  MB    VDD  T6   T5   VSS
    MH5   phv  MH    P5   T6   T5   T5
    ML5   nhv  ML    P5   B5B  VSS  VSS
    MW2D  nhv  MWD   PW2  P1   N2   PW2
    MW2C  nhv  MWC   PW2  N5   N2   PW2
    MN2   nhv  MN    N2   N5   VBB  PW2
    MW2A  nhv  MWA   PW2  VBB  N2   PW2
    MW2B  nhv  MWB   PW2  N2   VBB  PW2
    MP2   phv  MP    N2   N4   VSS  VDD
    C1    mim  C     N1   P1
    CPW1  mim  CPW   PW1  N1
    C3    mim  CB    N3   P3
    C6    mim  CT    N6   P6
    CB6   mim  CQ    T6   Q6
    CB5   mim  CQ    T5   Q5
    C5    mim  CT    N5   P5
    C4    mim  CB    N4   P4
    CPW2  mim  CPW   PW2  N2
    C2    mim  C     N2   P2
}

# Standard cells in groups: name, cell and the nets of its signal pins
set cells(clock) {
    xi0   inv_1            {A GCLK Y G0B}
    xi1   inv_2            {A G0B  Y G0}
    xd1   clkdlybuf4s50_1  {A G0   X G1}
    xd1b  inv_1            {A G1   Y G1B}
    xd2   clkdlybuf4s15_1  {A G1   X G2}
    xd2b  inv_1            {A G2   Y G2B}
    xd3   clkdlybuf4s50_1  {A G2   X G3}
    xd3b  inv_1            {A G3   Y G3B}
    xl5   nand2_1          {A G0B  B G3B  Y X5}
    xl4   nor2_1           {A G0B  B G3B  Y X4}
    xl2   nand2_1          {A G1   B G2   Y X2}
    xl1   nand2_1          {A G1B  B G2B  Y X1}
    xl3   nor2_1           {A G0   B G3   Y X3}
    xl6   nand2_1          {A G0   B G3   Y X6}
    xb2a  inv_1            {A X2   Y B2A}
    xb2b  inv_4            {A B2A  Y B2B}
    xb2c  inv_16           {A B2B  Y P2}
    xb2d  nand2_4          {A B2B  B B2B  Y P2}
    xb4a  inv_1            {A X4   Y B4A}
    xb4b  inv_2            {A B4A  Y B4B}
    xb4c  inv_8            {A B4B  Y P4}
    xb3a  inv_1            {A X3   Y B3A}
    xb3b  inv_2            {A B3A  Y B3B}
    xb3c  inv_8            {A B3B  Y P3}
    xb1a  inv_1            {A X1   Y B1A}
    xb1b  inv_4            {A B1A  Y B1B}
    xb1c  inv_16           {A B1B  Y P1}
    xb1d  nand2_4          {A B1B  B B1B  Y P1}
}
set cells(left) {
    xb6a  inv_1            {A X6   Y B6A}
    xb6b  inv_2            {A B6A  Y B6B}
    xb6c  inv_8            {A B6B  Y Q6}
}
set cells(right) {
    xb5c  inv_8            {A B5B  Y Q5}
    xb5b  inv_2            {A B5A  Y B5B}
    xb5a  inv_1            {A X5   Y B5A}
}

# Pin access points in each cell, on its li1 pin shapes, at least 0.4 um
# apart in x so that their metal 2 stubs clear each other
#                    width  pins
array set access {
    inv_1            {1.38  A {0.45 1.195}  Y {0.9 1.975}}
    inv_2            {1.38  A {0.27 1.2}    Y {0.69 1.975}}
    inv_4            {2.3   A {0.3 1.2}     Y {1.57 2.07}}
    inv_8            {4.14  A {1.2 1.2}     Y {2.525 2.07}}
    inv_16           {7.36  A {1.2 1.195}   Y {2.425 2.07}}
    clkdlybuf4s50_1  {3.68  A {0.31 1.18}   X {3.39 2.08}}
    clkdlybuf4s15_1  {3.68  A {0.32 1.19}   X {3.4 2.1}}
    nand2_1          {1.38  A {1.11 1.2}    B {0.26 1.19}  Y {0.7 1.975}}
    nand2_4          {4.14  A {3.4 1.2}     B {0.5 1.2}    Y {1.52 2.07}}
    nor2_1           {1.38  A {1.12 1.2}    B {0.26 1.2}   Y {0.68 0.56}}
}

# Row from left to right. The delay line, the phase gates and the four main
# drivers share the left group, so that only driver outputs, X5 and X6 leave
# it. Long delay line nets moved the phase edges and cost 7 uA of output
# current. MP1 and MP2 sit inward of their wells to keep N3 and N4 short,
# because C3 and C4 are a ninth of C1 and C2 and a fF there takes nine times
# more of the swing. A dnw group sits in one p-well in deep n-well, whose
# n-well ring is on VDD. The MIM row is mirrored about the centre of MN4 and
# MN3.
set row {
    cells clock
    gap 5
    dnw {MW1B MW1A MN1 MW1C MW1D}
    gap 5
    MP1
    gap 3
    cells left
    gap 3
    ML6 gap 1.5 MH6 gap 1.5 MB6
    gap 1.5
    MP3
    gap 5
    dnw {MN4 MN3}
    gap 5
    MP4
    gap 1.5
    MB5 gap 1.5 MH5 gap 1.5 ML5
    gap 3
    cells right
    gap 3
    MP2
    gap 5
    dnw {MW2D MW2C MN2 MW2A MW2B}
}
set axis {MN4 MN3}

# MIM groups, left of the axis and right of it
set caps {
    {C1 CPW1 C3 C6 CB6}
    {CB5 C5 C4 CPW2 C2}
}

# metal 3 tracks: gap between tracks, width of power tracks
set trackgap   1.0
set powerwidth 1.0
set power      {VDD VSS VBB}

set output build/layout/alsib_pump.gds

# ----------------------------------------------------------------------------
# Drawing primitives
# ----------------------------------------------------------------------------

proc grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [grid [expr {min($x1, $x2)}]]
    set xb [grid [expr {max($x1, $x2)}]]
    set ya [grid [expr {min($y1, $y2)}]]
    set yb [grid [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc square {layer x y half {halfy {}}} {
    if {$halfy eq {}} {set halfy $half}
    rect $layer [expr {$x - $half}] [expr {$y - $halfy}] [expr {$x + $half}] [expr {$y + $halfy}]
}

# vias, metals first so that the cut keeps both layers
proc mcon {x y} {
    square m1 $x $y 0.16
    square mcon $x $y 0.085
}

proc via1 {x y} {
    square m1 $x $y 0.13 0.16
    square m2 $x $y 0.13 0.16
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square m2 $x $y 0.14 0.185
    square m3 $x $y 0.165
    square via2 $x $y 0.14
}

proc via3 {x y} {
    square m3 $x $y 0.16 0.205
    square m4 $x $y 0.165
    square via3 $x $y 0.16
}

# ----------------------------------------------------------------------------
# Devices and cells
# ----------------------------------------------------------------------------
# The kit's generators draw each device centred on its own origin. Pins are
# kept as {net channel x y}: source, drain and cell pins go down to the
# lower channel on metal 2, gate and MIM pins up to the upper one.

set pins {}

proc pin {net channel x y} {
    global pins
    lappend pins [list $net $channel [grid $x] [grid $y]]
}

# The toolkit's gencell names cells by a hash that collides (w 5 nf 2 and
# w 1 nf 1 share one), so each size gets a cell named here instead.
proc generate {cell device parameters} {
    if {[cellname list exists $cell] eq 0} {
        set parameters [dict merge [sky130::${device}_defaults] $parameters]
        load $cell
        sky130::${device}_draw $parameters
        load alsib_pump
    }
    return $cell
}

proc place_cell {cell x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
}

proc mos_width {name} {
    global device
    lassign [dict get $device($name) size] total length fingers
    return [expr {$fingers * ($length + 0.29) + 1.94}]
}

proc draw_mos {name xc} {
    global device
    set d $device($name)
    lassign [dict get $d size] total length fingers
    lassign [dict get $d nets] drain gate source body
    set kind [dict get $d kind]
    set width [expr {$total / double($fingers)}]
    set generator [dict get {nhv nfet_g5v0d10v5 phv pfet_g5v0d10v5} $kind]
    set cell [generate alsib_pump_[dict get $d key] sky130_fd_pr__$generator \
                  [list w $width l $length nf $fingers guard 1]]
    place_cell $cell $xc 0

    # pad offset and guard ring centre line, from the generators' rules
    set pitch  [expr {$length + 0.29}]
    set padoff [dict get {nhv 0.16 phv 0.205} $kind]
    set ringx  [expr {$fingers / 2.0 * $pitch + 0.67}]
    set ringy  [expr {$width / 2.0 + [dict get {nhv 0.965 phv 1.01} $kind]}]

    # source and drain strips alternate from the left
    for {set i 0} {$i <= $fingers} {incr i} {
        set x [expr {$xc + ($i - $fingers / 2.0) * $pitch}]
        via1 $x 0
        pin [expr {$i % 2 ? $drain : $source}] low $x 0
    }

    # gate pads tied along the top
    set padlow [expr {$width / 2.0 + $padoff}]
    set first [expr {$xc + (0.5 - $fingers / 2.0) * $pitch}]
    set last  [expr {$xc + ($fingers / 2.0 - 0.5) * $pitch}]
    rect m1 [expr {$first - 0.16}] $padlow [expr {$last + 0.16}] [expr {$padlow + 0.23}]
    via1 $first [expr {$padlow + 0.16}]
    pin $gate high $first [expr {$padlow + 0.16}]

    # body through the guard ring's lower left corner
    set bx [expr {$xc - $ringx}]
    set by [expr {-$ringy}]
    mcon $bx $by
    via1 $bx $by
    pin $body low $bx $by

    return [list [expr {-$ringy - 0.6}] [expr {$ringy + 0.6}]]
}

proc draw_mim {name x0 y0} {
    global device mim
    set side $mim([dict get $device($name) size])
    set cell [generate alsib_pump_[dict get $device($name) size] sky130_fd_pr__cap_mim_m3_1 [list w $side l $side]]
    place_cell $cell [expr {$x0 + $side / 2.0 + 0.93}] [expr {$y0 + $side / 2.0 + 0.2}]
}

proc dnw_ring {x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    sky130::mvdeep_nwell_draw
    set bx [expr {$x1 - 0.03}]
    set by [expr {$y1 - 0.03}]
    mcon $bx $by
    via1 $bx $by
    pin VDD low $bx $by
}

# Two taps side by side carry the rails down to VSS and VDD.
proc draw_taps {x y} {
    place_cell sky130_fd_sc_hd__tapvpwrvgnd_1 $x $y
    place_cell sky130_fd_sc_hd__tapvpwrvgnd_1 [expr {$x + 0.46}] $y
    via1 [expr {$x + 0.23}] $y
    pin VSS low [expr {$x + 0.23}] $y
    via1 [expr {$x + 0.69}] [expr {$y + 2.72}]
    pin VDD low [expr {$x + 0.69}] [expr {$y + 2.72}]
    return [expr {$x + 0.92}]
}

# taps at both ends and after every six cells
proc draw_cells {x group} {
    global access
    set y -1.36
    set count 0
    foreach {name type nets} $group {
        if {$count % 6 == 0} {set x [draw_taps $x $y]}
        incr count
        place_cell sky130_fd_sc_hd__$type $x $y
        set pinxy [lrange $access($type) 1 end]
        foreach {pinname net} $nets {
            lassign [dict get $pinxy $pinname] px py
            mcon [expr {$x + $px}] [expr {$y + $py}]
            via1 [expr {$x + $px}] [expr {$y + $py}]
            pin $net low [expr {$x + $px}] [expr {$y + $py}]
        }
        set x [expr {$x + [lindex $access($type) 0]}]
    }
    return [draw_taps $x $y]
}

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

drc off
addpath $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
cellname create alsib_pump
load alsib_pump
box values 0 0 0 0

for {set i 0} {$i < [llength $devices]} {incr i [expr {3 + [llength $nets]}]} {
    lassign [lrange $devices $i end] name kind key
    set nets [lrange $devices [expr {$i + 3}] [expr {$i + ($kind eq "mim" ? 4 : 6)}]]
    set device($name) [dict create kind $kind key $key nets $nets \
                           size [expr {$kind eq "mim" ? $key : $size($key)}]]
}

# devices, cells and deep n-well groups
set cursor 0
set rowlow -1.86
set rowhigh 1.94
for {set i 0} {$i < [llength $row]} {incr i} {
    set item [lindex $row $i]
    if {$item in {gap cells dnw}} {set argument [lindex $row [incr i]]}
    switch $item {
        gap   {set cursor [expr {$cursor + $argument}]}
        cells {set cursor [draw_cells $cursor $cells($argument)]}
        dnw {
            set start $cursor
            set cursor [expr {$cursor + 3.0}]
            set low 0
            set high 0
            foreach name $argument {
                set at($name) [expr {$cursor + [mos_width $name] / 2.0}]
                lassign [draw_mos $name $at($name)] y1 y2
                set cursor [expr {$cursor + [mos_width $name]}]
                set low [expr {min($low, $y1)}]
                set high [expr {max($high, $y2)}]
            }
            set x2 [grid [expr {$cursor + 2.4}]]
            set y1 [grid [expr {$low - 2.4}]]
            set y2 [grid [expr {$high + 2.4}]]
            dnw_ring [grid [expr {$start + 0.6}]] $y1 $x2 $y2
            set cursor [expr {$x2 + 0.6}]
            set rowlow [expr {min($rowlow, $y1 - 0.6)}]
            set rowhigh [expr {max($rowhigh, $y2 + 0.6)}]
        }
        default {
            set at($item) [expr {$cursor + [mos_width $item] / 2.0}]
            lassign [draw_mos $item $at($item)] y1 y2
            set cursor [expr {$cursor + [mos_width $item]}]
            set rowlow [expr {min($rowlow, $y1)}]
            set rowhigh [expr {max($rowhigh, $y2)}]
        }
    }
}

# MIM plate pins first, at their offset from the MIM row's lower edge. The
# generator's capm starts 0.2 um in from a MIM's left edge, and its bottom
# plate contact on metal 4 lies 1.4 um beyond the capm's right edge.
proc mim_side {name} {
    global device mim
    return $mim([dict get $device($name) size])
}
set centre [expr {($at([lindex $axis 0]) + $at([lindex $axis 1])) / 2.0}]
lassign $caps leftgroup rightgroup
set x [expr {$centre - 0.8 + 1.6}]
foreach name $leftgroup {set x [expr {$x - [mim_side $name] - 2.04 - 1.6}]}
foreach name [concat $leftgroup $rightgroup] {
    if {$name eq [lindex $rightgroup 0]} {set x [expr {$centre + 0.8}]}
    set side [mim_side $name]
    lassign [dict get $device($name) nets] top bottom
    set capx($name) $x
    pin $top cap [expr {$x + 0.2 + $side / 2.0}] 0.6
    pin $bottom cap [expr {$x + 0.2 + $side + 1.4}] 0.2
    set x [expr {$x + $side + 2.04 + 1.6}]
}

# ----------------------------------------------------------------------------
# Channels
# ----------------------------------------------------------------------------
# Each net gets one metal 3 track in each channel that it has pins in, and
# nets whose spans do not overlap share a line. Pins reach their track on
# metal 2, MIM plates on metal 4. A net in both channels is bridged across
# the row on metal 4, at the one of its own pins that lengthens its two
# tracks least and keeps 1 um from other metal 4. That includes its own
# MIM risers unless it lands on one, because same-net metal 4 closer than
# 0.3 um fails m4.2.

proc channel_of {channel} {
    return [expr {$channel eq "low" ? "low" : "high"}]
}

foreach p $pins {
    lassign $p net channel x
    lappend xs($net,[channel_of $channel]) $x
    if {$channel eq "cap"} {lappend metal4 [list $net $x]}
}

# bridges
foreach key [lsort [array names xs *,low]] {
    set net [lindex [split $key ,] 0]
    if {![info exists xs($net,high)]} continue
    set all [concat $xs($net,low) $xs($net,high)]
    set middle [expr {([tcl::mathfunc::min {*}$all] + [tcl::mathfunc::max {*}$all]) / 2.0}]
    set order {}
    foreach x $all {
        set added 0
        foreach channel {low high} {
            set left  [tcl::mathfunc::min {*}$xs($net,$channel)]
            set right [tcl::mathfunc::max {*}$xs($net,$channel)]
            set added [expr {$added + max(0, $left - $x) + max(0, $x - $right)}]
        }
        lappend order [list $added [expr {round(abs($x - $middle) / 0.0025)}] $x]
    }

    # Distances are counted in half grid steps, so that a tie stays a tie and
    # the stable sort gives it to the low channel pin. A two-pin net always
    # ties, and float rounding had put the bridge of P3 over the PW1 well,
    # which raised its forward bias.
    set order [lsort -real -index 0 [lsort -integer -index 1 $order]]
    foreach candidate $order {
        set x [lindex $candidate 2]
        set clear 1
        foreach other $metal4 {
            lassign $other onet ox
            set gap [expr {abs($ox - $x)}]
            if {$gap < 1.0 && ($onet ne $net || $gap > 0.001)} {set clear 0; break}
        }
        if {$clear} break
    }
    if {!$clear} {error "no clear place for the bridge of $net"}
    set bridgex($net) $x
    lappend metal4 [list $net $x]
}

# tracks, packed into lines from the row outwards, power first
proc pack {channel start direction} {
    global xs track trackgap powerwidth power
    set spans {}
    foreach key [array names xs *,$channel] {
        set net [lindex [split $key ,] 0]
        set width [expr {$net in $power ? $powerwidth : 0.4}]
        lappend spans [list $net [expr {[tcl::mathfunc::min {*}$xs($key)] - 0.3}] \
                                 [expr {[tcl::mathfunc::max {*}$xs($key)] + 0.3}] $width]
    }
    set lines {}
    set spans [lsort -real -decreasing -index 3 [lsort -real -index 1 $spans]]
    foreach span $spans {
        lassign $span net left right width
        set index 0
        foreach line $lines {
            lassign $line lwidth lend
            if {$lwidth == $width && $lend + $trackgap <= $left} break
            incr index
        }
        if {$index == [llength $lines]} {lappend lines [list $width $right]} else {lset lines $index 1 $right}
        set onto($net) $index
    }
    set y $start
    set index 0
    foreach line $lines {
        set width [lindex $line 0]
        set liney($index) [grid [expr {$y + $direction * $width / 2.0}]]
        set y [expr {$y + $direction * ($width + $trackgap)}]
        incr index
    }
    foreach span $spans {
        lassign $span net left right width
        set track($channel,$net) $liney($onto($net))
        rect m3 $left [expr {$liney($onto($net)) - $width / 2.0}] $right [expr {$liney($onto($net)) + $width / 2.0}]
    }
    return $y
}

foreach net [array names bridgex] {
    lappend xs($net,low) $bridgex($net)
    lappend xs($net,high) $bridgex($net)
}
pack low [expr {$rowlow - 1.0}] -1
set capbase [expr {[pack high [expr {$rowhigh + 1.0}] 1] + 2.0}]

# MIM row
foreach name [array names capx] {
    draw_mim $name $capx($name) $capbase
}

# bridges and stubs
foreach net [array names bridgex] {
    set x $bridgex($net)
    rect m4 [expr {$x - 0.2}] $track(low,$net) [expr {$x + 0.2}] $track(high,$net)
    via3 $x $track(low,$net)
    via3 $x $track(high,$net)
}
foreach p $pins {
    lassign $p net channel x y
    set ty $track([channel_of $channel],$net)
    if {$channel eq "cap"} {
        set y [expr {$capbase + $y}]
        rect m4 [expr {$x - 0.2}] $ty [expr {$x + 0.2}] $y
        via3 $x $ty
    } else {
        rect m2 [expr {$x - 0.1}] $ty [expr {$x + 0.1}] $y
        via2 $x $ty
    }
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set port 0
foreach net {VDD VSS GCLK VBB} {
    set channel [expr {[info exists track(low,$net)] ? "low" : "high"}]
    set x [tcl::mathfunc::min {*}$xs($net,$channel)]
    set y $track($channel,$net)
    box values [grid $x]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.2}]]um [grid [expr {$y + 0.1}]]um
    label $net c m3
    port make [incr port]
}

file mkdir [file dirname $output]
gds write $output
quit -noprompt
