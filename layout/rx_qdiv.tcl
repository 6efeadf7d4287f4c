# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/rx_qdiv.tcl
# writes build/layout/rx_qdiv.mag and build/layout/rx_qdiv.gds (make layout)
#
# Gate-matrix floorplan: PMOS row under the vdd rail, NMOS row over the vss rail, and a channel of
# metal2 tracks between them. Every device has its drain on the column line, its sources 0.51 um to
# either side, and its gate contact 0.95 um to one side on a poly bar, so drain, source and gate each
# leave on their own metal1 line. Latch A with the I and IB buffers is drawn left of the centre line,
# latch B with Q and QB as its mirror image, so the four phases see the same wiring and loads, and ck
# and ckb reach the two latches' clocked devices at mirrored columns.

set out build/layout
file mkdir $out
cd $out
file delete -force rx_qdiv.mag rx_qdiv.gds
load rx_qdiv -silent
box values 0 0 0 0
snap internal

proc rect {layer x0 y0 x1 y1} {
    box values [expr {min($x0,$x1)}]um [expr {min($y0,$y1)}]um [expr {max($x0,$x1)}]um [expr {max($y0,$y1)}]um
    paint $layer
}

# vertical rows, um
set rail_vss {0 0.6}
set n_top 3.95
set track_pitch 0.45
set track_low 4.95
# Empty tracks separate the four latch nodes. Next to each other, a and b (ab and bb) coupled
# about 3 fF, and since B copies A inverted, A's switching pushed B's nodes toward their next
# edge while B's pushed A's away: latch A wrote 11 ps slower than B at slow. The two buffer
# chains each have one reset track beside them.
set tracks {ap ah ckb ck ib_chain rst - a - b - ab - bb - rstb i_chain aw at}
set p_bottom [expr {$track_low + [llength $tracks] * $track_pitch + 0.5}]
set rail_vdd [list [expr {$p_bottom + 3.35}] [expr {$p_bottom + 3.95}]]

# Outward from the centre line: the clocked stack (c7), the write devices, the cross-coupled pair,
# reset, then the I and IB buffers interleaved, outputs outermost. The clocked columns of the two
# latches face each other across the centre, so ck and ckb stay about 3 um long, and a and ab reach
# the other latch's write gates over equal lengths. Pitch 2 um, 2.5 um where two gate contacts face
# each other across a column gap.
set columns {
    c7 -1.25 c7b -3.75 c9 -5.75 c5 -7.75 c8 -9.75 c6 -11.75 c10 -13.75 c4 -15.75
    c11 -17.75 c3 -19.75 c12 -21.75 c2 -23.75 c13 -25.75 c1 -27.75 reset -29.75
}

# latch A and its buffers; each row: column, name, type, w, fingers, drain, gate, source, gate side
set half_a {
    c1  M45 p 6   2 ib   ib2  vdd  right
    c1  M46 n 5   2 ib   ib2  vss  right
    c2  M43 p 2.4 2 ib2  ib1  vdd  right
    c2  M44 n 1.2 1 ib2  ib1  vss  right
    c3  M41 p 1   1 ib1  a    vdd  right
    c3  M42 n 0.5 1 ib1  a    vss  right
    c4  M18 p 1   1 a    vdd  vdd  rail
    c4  M15 n 1   1 a    rst  vss  right
    c5  M12 p 3   2 a    b    ap   right
    c5  M8  n 1.5 1 a    b    aw   right
    c6  M3  p 0.3 1 a    ab   vdd  right
    c6  M4  n 0.3 1 a    ab   vss  right
    c7  M13 p 2   2 ap   ckb  ah   right
    c7  M9  n 1.5 1 aw   ck   at   left
    c7b M14 p 6   2 ah   rst  vdd  right
    c7b M10 n 3   2 at   rstb vss  right
    c8  M5  p 0.3 1 ab   a    vdd  right
    c8  M6  n 0.3 1 ab   a    vss  right
    c9  M11 p 3   2 ab   bb   ap   right
    c9  M7  n 1.5 1 ab   bb   aw   right
    c10 M16 p 1   1 ab   rstb vdd  right
    c10 M17 n 1   1 ab   vss  vss  rail
    c11 M35 p 1   1 i1   ab   vdd  right
    c11 M36 n 0.5 1 i1   ab   vss  right
    c12 M37 p 2.4 2 i2   i1   vdd  right
    c12 M38 n 1.2 1 i2   i1   vss  right
    c13 M39 p 6   2 i    i2   vdd  right
    c13 M40 n 5   2 i    i2   vss  right
}

# latch B is latch A with b for a and ab for b, so it copies the inverse and the pair counts by four
array set to_b {
    a b  ab bb  b ab  bb a  aw bw  at bt  ap bp  ah bh  ck ckb  ckb ck
    i1 q1  i2 q2  i q  ib1 qb1  ib2 qb2  ib qb  rst rst  rstb rstb  vdd vdd  vss vss
}
array set b_name {
    M45 M57 M46 M58 M43 M55 M44 M56 M41 M53 M42 M54 M18 M34 M15 M31 M12 M28 M8 M24 M3 M19 M4 M20
    M13 M29 M9 M25 M14 M30 M10 M26 M5 M21 M6 M22 M11 M27 M7 M23 M16 M32 M17 M33 M35 M47 M36 M48
    M37 M49 M38 M50 M39 M51 M40 M52
}

# pins: net -> list of {x y_from y_to} metal1 lines that reach into the channel
array set lines {}
proc line {net x y0 y1} {
    global lines
    lappend lines($net) [list $x $y0 $y1]
    rect metal1 [expr {$x - 0.08}] $y0 [expr {$x + 0.08}] $y1
}

# one device: drain contact on the column line x, sources at x -+ 0.51 (mirrored by side), l = 0.13
proc device {x side type w fingers drain gate source gate_at} {
    global n_top p_bottom rail_vss rail_vdd
    set finger_w [expr {double($w) / $fingers}]
    if {$type eq "p"} {
        set y0 $p_bottom; set y1 [expr {$p_bottom + $finger_w}]
        set diff pdiff; set fet pmos; set cont pdiffc
        set channel_edge $y0; set rail [lindex $rail_vdd 0]
    } else {
        set y1 $n_top; set y0 [expr {$n_top - $finger_w}]
        set diff ndiff; set fet nmos; set cont ndiffc
        set channel_edge $y1; set rail [lindex $rail_vss 1]
    }

    # diffusion, gates, contacts
    set sources [list [expr {$x - $side * 0.51}]]
    set gates [list [expr {$x - $side * 0.255}]]
    if {$fingers == 2} {
        lappend sources [expr {$x + $side * 0.51}]
        lappend gates [expr {$x + $side * 0.255}]
    }
    set far [expr {$fingers == 2 ? $x + $side * 0.66 : $x + $side * 0.15}]
    rect $diff [expr {$x - $side * 0.66}] $y0 $far $y1
    foreach g $gates { rect $fet [expr {$g - 0.065}] $y0 [expr {$g + 0.065}] $y1 }
    foreach c [concat $sources $x] {
        rect $cont [expr {$c - 0.08}] [expr {$y0 + 0.07}] [expr {$c + 0.08}] [expr {$y1 - 0.07}]
    }

    # gate bar 0.2 um off the diffusion, toward the channel or toward the rail, and its contact
    set toward_channel [expr {$gate_at ne "rail"}]
    set below [expr {($type eq "p") == $toward_channel}]
    if {$below} {
        set bar0 [expr {$y0 - 0.5}]; set bar1 [expr {$y0 - 0.2}]
        set cap0 $y1; set cap1 [expr {$y1 + 0.18}]
    } else {
        set bar0 [expr {$y1 + 0.2}]; set bar1 [expr {$y1 + 0.5}]
        set cap0 [expr {$y0 - 0.18}]; set cap1 $y0
    }
    set pad_x [expr {$gate_at eq "left" ? $x - $side * 0.95 : $x + $side * 0.95}]
    set xs [concat $gates $pad_x]
    rect poly [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] $bar0 [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] $bar1
    foreach g $gates {
        rect poly [expr {$g - 0.065}] $cap0 [expr {$g + 0.065}] $cap1
        if {$below} {
            rect poly [expr {$g - 0.065}] $bar1 [expr {$g + 0.065}] $y0
        } else {
            rect poly [expr {$g - 0.065}] $y1 [expr {$g + 0.065}] $bar0
        }
    }
    set bar_y [expr {($bar0 + $bar1) / 2.0}]
    rect polycont [expr {$pad_x - 0.08}] [expr {$bar_y - 0.08}] [expr {$pad_x + 0.08}] [expr {$bar_y + 0.08}]
    rect metal1 [expr {$pad_x - 0.08}] [expr {$bar_y - 0.13}] [expr {$pad_x + 0.08}] [expr {$bar_y + 0.13}]

    # metal1 lines: rails directly, channel nets as lines from the device edge
    set contact_far [expr {$type eq "p" ? $y1 - 0.02 : $y0 + 0.02}]
    set contact_near [expr {$type eq "p" ? $y0 + 0.02 : $y1 - 0.02}]
    foreach c $sources {
        if {$source in {vdd vss}} {
            rect metal1 [expr {$c - 0.08}] $contact_near [expr {$c + 0.08}] $rail
        } else {
            line $source $c $contact_far $channel_edge
        }
    }
    line $drain $x $contact_far $channel_edge
    if {$toward_channel} {
        line $gate $pad_x $bar_y $bar_y
    } else {
        rect metal1 [expr {$pad_x - 0.08}] $bar_y [expr {$pad_x + 0.08}] $rail
    }
}

# both halves, mirrored about x = 0, and the reset inverter at the left end
array set column_x $columns
foreach {column name type w fingers drain gate source gate_at} $half_a {
    device $column_x($column) 1 $type $w $fingers $drain $gate $source $gate_at
    device [expr {-$column_x($column)}] -1 $type $w $fingers \
        $to_b($drain) $to_b($gate) $to_b($source) $gate_at
}
device $column_x(reset) 1 p 1 1 rstb rst vdd right
device $column_x(reset) 1 n 0.5 1 rstb rst vss right

# channel: each net's metal1 lines are carried to its track, a via1 there, the track spans its lines
array set track_of {
    bp ap  bh ah  bw aw  bt at  i1 i_chain  i2 i_chain  ib1 ib_chain  ib2 ib_chain
    q1 i_chain  q2 i_chain  qb1 ib_chain  qb2 ib_chain  i out  ib out  q out  qb out
}
proc track_y {net} {
    global tracks track_low track_pitch track_of
    set name [expr {[info exists track_of($net)] ? $track_of($net) : $net}]
    if {$name eq "out"} { set name ib_chain }
    set index [lsearch -exact $tracks $name]
    if {$index < 0} { error "no track for $net" }
    return [expr {$track_low + (([llength $tracks] - 1) - $index) * $track_pitch}]
}

# an output's two drain lines share one column and meet in metal1 alone
foreach net [lsort [array names lines]] {
    set y [track_y $net]
    set low 1e9; set high -1e9
    foreach pin $lines($net) {
        lassign $pin x y0 y1
        rect metal1 [expr {$x - 0.08}] $y1 [expr {$x + 0.08}] $y
        set low [expr {min($low, $x)}]; set high [expr {max($high, $x)}]
    }
    if {[info exists track_of($net)] && $track_of($net) eq "out"} continue
    foreach pin $lines($net) {
        set x [lindex $pin 0]
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
        rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    # both reset tracks run the same length on both sides of the centre, so that their coupling
    # to the tracks beside them is the same in both halves
    if {$net in {rst rstb}} {
        set reset_x [lmap pin [concat $lines(rst) $lines(rstb)] {expr {abs([lindex $pin 0])}}]
        set high [tcl::mathfunc::max {*}$reset_x]; set low [expr {-$high}]
    }
    rect metal2 [expr {$low - 0.15}] [expr {$y - 0.12}] [expr {$high + 0.15}] [expr {$y + 0.12}]
    set end [expr {$low - 0.12}]
    box values ${end}um ${y}um ${end}um ${y}um
    label $net c metal2
}

# rails over their taps, the n-well under the PMOS row
set left -30.7; set right 28.9
lassign $rail_vss v0 v1
rect metal1 $left $v0 $right $v1
rect psubdiff [expr {$left + 0.2}] [expr {$v0 + 0.15}] [expr {$right - 0.2}] [expr {$v1 - 0.15}]
rect psubdiffcont [expr {$left + 0.27}] [expr {$v0 + 0.22}] [expr {$right - 0.27}] [expr {$v1 - 0.22}]
lassign $rail_vdd v0 v1
rect metal1 $left $v0 $right $v1
rect nwell [expr {$left - 0.1}] [expr {$p_bottom - 0.6}] [expr {$right + 0.1}] [expr {$v1 + 0.3}]
rect nsubdiff [expr {$left + 0.2}] [expr {$v0 + 0.15}] [expr {$right - 0.2}] [expr {$v1 - 0.15}]
rect nsubdiffcont [expr {$left + 0.27}] [expr {$v0 + 0.22}] [expr {$right - 0.27}] [expr {$v1 - 0.22}]

# ports: rails, clock and reset tracks, phase outputs on their drain lines
proc port_label {net layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $net c $layer
    port make
}
port_label vdd metal1 [expr {$left + 0.1}] [expr {[lindex $rail_vdd 0] + 0.3}]
port_label vss metal1 [expr {$left + 0.1}] [expr {[lindex $rail_vss 0] + 0.3}]
foreach net {i ib q qb} {
    set x [lindex [lindex $lines($net) 0] 0]
    port_label $net metal1 $x [expr {[track_y $net] + 0.4}]
}
foreach net {ck ckb rst} {
    set x [expr {[tcl::mathfunc::min {*}[lmap pin $lines($net) {lindex $pin 0}]] - 0.12}]
    port_label $net metal2 $x [track_y $net]
}

select top cell
drc check
drc catchup
set errors [drc listall count total]
puts "magic drc: $errors"
if {$errors != 0} { puts [drc listall why] }
save rx_qdiv
gds write rx_qdiv
quit -noprompt
