# ============================================================================
# core.tcl            drawn core: residue OTA and window
# ============================================================================

# NMOS rows lie below a channel of Metal3 tracks and PMOS rows above it. Each
# device pin reaches its net's track on a Metal4 column of its own, so the
# wiring needs no crossing checks and every track carries exactly one net.
# The fast nets of a cell skip the channel and join on Metal5 lanes over the
# inner rows, which keeps their columns short.

set output [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
set drawn  [expr {[info exists env(CORE_CELLS)] ? $env(CORE_CELLS) : "residue_ota window"}]

# ----------------------------------------------------------------------------
# Pitches (um)
# ----------------------------------------------------------------------------

set pitch        0.6    ;# Metal4 columns
set track        0.8    ;# Metal3 tracks
set lane         2.0    ;# Metal5 lanes of fast nets
set half         0.15   ;# half width of bars and via pads
set wire         0.1    ;# half width of tracks and columns
set cut          0.13   ;# half size of a Via1 to Via4 box
set step         0.5    ;# rise of a via stack per level
set slot_gap     1.2
set cap_gap      4.0    ;# keeps TopMetal1 tabs of neighbours 1.64 apart
set diff_edge    2.1    ;# row edge to diffusion: tap, source bar, drain bar
set source_bar   1.0
set drain_bar    1.6
set contact      0.38   ;# finger pitch is L plus this
set gate_row     0.22   ;# diffusion edge to gate contact centre
set gate_shift   0.095  ;# generator origin to diffusion centre
set stack_pitch  1.3    ;# series devices, joined by Metal1
set stack_margin 2.4    ;# stack ends, room for the end pins

# ----------------------------------------------------------------------------
# Residue OTA sizes (xschem/generate/residue_ota.py)
# ----------------------------------------------------------------------------

# name  type  W      L     ng  drain     gate     source   reason
set residue_ota_devices {
  {MB   n  10    2     5   ibias     ibias    gnd      "ibias diode, 5 uA in five 2u fingers"}
  {MSK  n  24    2     12  vout      ibias    gnd      "minimum load, 2.4x ibias"}
  {MFN  n  2     2     1   pfloor    ibias    gnd      "floor, ibias/5"}
  {MFP  p  4     2     2   pfloor    pfloor   vin      "floor diode"}
  {MFO  p  4     2     2   nadapt    pfloor   vin      "floor into adaptive diode, 1 uA"}
  {MSL  p  40    2     20  slim      pfloor   vin      "sense clamp, 10 uA"}
  {MSE  p  0.6   0.13  1   nadapt    vctrl    slim     "sense, 1/100 of the residue"}
  {MA   n  2     1     1   nadapt    nadapt   gnd      "adaptive diode"}
  {MRF  n  0.15  5     1   nadapt    vin      nadf     "adaptive filter into CA"}
  {MRS  n  0.5   0.5   1   nadapt    biased_n nadf     "filter bypass during the hold"}
  {MT   n  4     1     2   tail      nadf     gnd      "tail, 2 Ia"}
  {MBP  n  2     1     1   vbp       nadf     gnd      "vbp branch, Ia"}
  {MBQ  n  2     1     1   vbpc      nadf     gnd      "vbpc branch, Ia"}
  {MPB  p  32    2     16  vbp       vbp      vin      "vbp diode, sources carry 3 Ia"}
  {MPQ  p  2     1     1   vbpc      vbpc     vin      "vbpc diode"}
  {MPN  p  16    2     8   vbnc      vbp      vin      "vbnc branch, Ia/2"}
  {MNC  n  1     2     1   vbnc      vbnc     gnd      "vbnc diode"}
  {MPR  p  16    2     8   vbnc2     vbp      vin      "vbnc2 branch, Ia/2"}
  {MNT  n  6     0.2   2   vbnc2     vbnc2    nrep     "replica of MKT"}
  {MNR  n  8     4     2   nrep      nrep     gnd      "replica of MNM"}
  {MIR  n  96    1     24  fold_out  vref     tail     "input, W/L 96"}
  {MIF  n  96    1     24  fold_mir  vfb      tail     "input, matched to MIR"}
  {MSO  p  96    2     48  fold_out  vbp      vin      "source, weak inversion"}
  {MSM  p  96    2     48  fold_mir  vbp      vin      "source, matched to MSO"}
  {MCO  p  32    0.5   8   vctrl     vbpc     fold_out "cascode, 2 Ia"}
  {MCM  p  32    0.5   8   mirror    vbpc     fold_mir "cascode, matched to MCO"}
  {MKM  n  32    1     8   mirror    vbnc     ncm      "mirror cascode"}
  {MKO  n  32    1     8   nkt       vbnc     nco      "Ahuja cascode"}
  {MKT  n  8     0.2   2   vctrl     vbnc2    nkt      "top cascode"}
  {MNM  n  32    4     8   ncm       mirror   gnd      "mirror, W/L 8"}
  {MNO  n  32    4     8   nco       mirror   gnd      "mirror, matched to MNM"}
  {MR   p  60    0.13  12  vout      vctrl    vin      "residue, three pass units"}
  {CC   c  60    60    1   vout      nkt      -        "Ahuja into MKT source"}
  {CCP  c  33    33    1   vout      fold_out -        "Ahuja into MCO source, 1.6 pF"}
  {CA   c  36    36    1   nadf      gnd      -        "adaptive bias filter, 2 pF"}
  {CBN  c  18    18    1   vbnc      gnd      -        "cascode gate bypass, 0.5 pF"}
  {CBP  c  18    18    1   vin       vbpc     -        "cascode gate bypass, 0.5 pF"}
  {MHS  n  1     2     1   biased_n  vbnc     gnd      "start-up hold, vbnc sense"}
  {MHL  p  0.5   2     1   biased_n  pfloor   vin      "start-up hold, floor/8 load"}
  {MHP  p  0.5   0.5   1   release   biased_n vin      "hold inverter, minimum size"}
  {MHN  n  0.5   0.5   1   release   biased_n gnd      "hold inverter, minimum size"}
  {MHD  p  0.5   0.5   1   vctrl     release  vin      "hold, leaks under 5 nA at ff"}
}

# Rows from the channel outward
set residue_ota_bottom {
  {DUMMY:MIR MIR MIF MIF MIR DUMMY:MIR MKM MKO MKO MKM MNT MNR MRF MRS MKT}
  {MNM MNO MNO MNM MNM MNO MNO MNM MB MSK MFN MT MA MBP MBQ MT MNC MHS MHN}
  {CC CCP CA CBN CBP}
}
set residue_ota_top {
  {MSM MSO MCM MCO MCO MCM MR MHD MSE MPQ MHP MHL}
  {MSO MSM MPN MPB MPR MPB}
  {MSL MFP MFO MFO MFP}
}
set residue_ota_ports {vin gnd vref vfb vout ibias vctrl}
set residue_ota_labels {}

# ----------------------------------------------------------------------------
# Window sizes (xschem/generate/window.py)
# ----------------------------------------------------------------------------

# A stack line adds its series count and the prefix of its inner nets.
# name  type  W      L     ng  drain       gate        source      reason
set window_devices {
  {M1   n  5     4     5   ibias       ibias       gnd         "ibias diode, 1 um fingers"}
  {M2   n  2     4     2   vbp         ibias       gnd         "vbp branch"}
  {M3   p  4     4     1   vbp         vbp         vin         "vbp diode, long PMOS"}
  {M4   p  4     4     1   vbn         vbp         vin         "delay-cell bias out"}
  {M5   n  1     1     1   vbn         vbn         gnd         "vbn diode"}
  {C1   c  20    20    1   vbn         gnd         -           "vbn decoupling"}
  {M6   p  0.4   0.13  1   unit_drain  gnd         vin         "unit replica, 1/32 of a pass unit" 32 unit_stack}
  {M38  n  2     20    1   unit_drain  sink_gate   gnd         "unit replica sink"}
  {M39  n  2     2     1   vin         unit_drain  unit_shift  "servo level shift"}
  {M40  n  1     13    1   unit_shift  ibias       gnd         "level shift bias"}
  {M41  p  1     4     1   unit_tail   vbp         vin         "servo tail"}
  {M42  p  2     2     1   unit_mirror unit_shift  unit_tail   "servo pair"}
  {M43  p  2     2     1   sink_gate   ref_shift   unit_tail   "servo pair"}
  {M44  n  0.5   8     1   unit_mirror unit_mirror gnd         "servo mirror"}
  {M45  n  0.5   8     1   sink_gate   unit_mirror gnd         "servo mirror"}
  {C4   c  20    20    1   sink_gate   unit_drain  -           "servo compensation, holds vth_lo"}
  {M46  p  1.2   0.13  1   low_drain   vth_lo      vin         "lower replica stack" 32 low_stack}
  {M78  n  2.68  20    1   low_drain   sink_gate   gnd         "lower replica sink"}
  {M79  n  2     2     1   vin         vref        ref_shift   "vref level shift"}
  {M80  n  1     13    1   ref_shift   ibias       gnd         "level shift bias"}
  {M81  n  2     2     1   vin         low_drain   low_shift   "servo level shift"}
  {M82  n  1     13    1   low_shift   ibias       gnd         "level shift bias"}
  {M83  p  1     4     1   low_tail    vbp         vin         "servo tail"}
  {M84  p  2     2     1   low_mirror  low_shift   low_tail    "servo pair"}
  {M85  p  2     2     1   vth_lo      ref_shift   low_tail    "servo pair"}
  {M86  n  1     2     1   low_mirror  low_mirror  gnd         "servo mirror"}
  {M87  n  1     2     1   vth_lo      low_mirror  gnd         "servo mirror"}
  {C5   c  8     8     1   vth_lo      low_drain   -           "servo compensation"}
  {C7   c  20    20    1   vth_lo      gnd         -           "kickback hold, 0.6 pF"}
  {M88  p  2.4   0.13  1   vth_hi      vth_hi      vin         "upper replica stack" 32 high_stack}
  {M120 n  1.36  40    1   vth_hi      sink_gate   gnd         "upper replica sink"}
  {C9   c  20    20    1   vth_hi      gnd         -           "kickback hold, 0.6 pF"}
  {M121 p  40    4     10  dn_tail     vbp         vin         "preamp tail, 20 uA"}
  {M122 p  24    0.2   8   dn_tail     vctrl       dn_a        "preamp pair, output on the inner strips"}
  {M123 p  24    0.2   8   dn_tail     vth_hi      dn_b        "preamp pair"}
  {M124 n  0.36  1.6   1   dn_a        vin         gnd         "triode load, short for little channel charge"}
  {M125 n  0.36  1.6   1   dn_b        vin         gnd         "triode load"}
  {M126 p  44    4     11  dn_tail2    vbp         vin         "second-stage tail, 22 uA"}
  {M127 p  4     0.13  1   dn_mirror   dn_b        dn_tail2    "second-stage pair, weak inversion"}
  {M128 p  4     0.13  1   dn_stage2   dn_a        dn_tail2    "second-stage pair"}
  {M129 n  0.75  1     1   dn_mirror   dn_mirror   gnd         "second-stage mirror"}
  {M130 n  0.75  1     1   dn_stage2   dn_mirror   gnd         "second-stage mirror"}
  {M131 n  8     0.13  1   dn_tail2    dn_tail2    dn_stage2   "clamp from the tail, rests near the trip"}
  {M132 p  0.75  0.13  1   dn_inv      dn_stage2   vin         "inverter, trip toward the rest level"}
  {M133 n  2     0.13  1   dn_inv      dn_stage2   gnd         "inverter"}
  {M134 p  1.5   0.13  1   dn          dn_inv      vin         "output inverter"}
  {M135 n  1     0.13  1   dn          dn_inv      gnd         "output inverter"}
  {M136 p  0.4   4     1   dn_hyst     vbp         vin         "hysteresis source, 0.2 uA"}
  {M137 p  0.3   0.13  1   dn_stage2   dn_inv      dn_hyst     "hysteresis switch, on while asserted"}
  {M138 p  0.3   0.13  1   dn_mirror   dn          dn_hyst     "hysteresis switch, on while released"}
  {M139 p  36    4     9   up_tail     vbp         vin         "preamp tail, 18 uA"}
  {M140 p  24    0.25  8   up_tail     vctrl       up_a        "preamp pair, output on the inner strips"}
  {M141 p  24    0.25  8   up_tail     vth_lo      up_b        "preamp pair"}
  {M142 n  0.3   1.6   1   up_a        vin         gnd         "triode load, short for little channel charge"}
  {M143 n  0.3   1.6   1   up_b        vin         gnd         "triode load"}
  {M144 p  40    4     10  up_tail2    vbp         vin         "second-stage tail, 20 uA"}
  {M145 p  4     0.13  1   up_mirror   up_a        up_tail2    "second-stage pair, weak inversion"}
  {M146 p  4     0.13  1   up_stage2   up_b        up_tail2    "second-stage pair"}
  {M147 n  0.75  1     1   up_mirror   up_mirror   gnd         "second-stage mirror"}
  {M148 n  0.75  1     1   up_stage2   up_mirror   gnd         "second-stage mirror"}
  {M149 n  6     0.13  1   up_tail2    up_tail2    up_stage2   "clamp from the tail, rests near the trip"}
  {M150 p  0.75  0.13  1   up_inv      up_stage2   vin         "inverter, trip toward the rest level"}
  {M151 n  1.5   0.13  1   up_inv      up_stage2   gnd         "inverter"}
  {M152 p  1.5   0.13  1   up          up_inv      vin         "output inverter"}
  {M153 n  1     0.13  1   up          up_inv      gnd         "output inverter"}
  {M154 p  0.4   4     1   up_hyst     vbp         vin         "hysteresis source, 0.2 uA"}
  {M155 p  0.3   0.13  1   up_stage2   up_inv      up_hyst     "hysteresis switch, on while asserted"}
  {M156 p  0.3   0.13  1   up_mirror   up          up_hyst     "hysteresis switch, on while released"}
}

set window_bottom {
  {M135 M133 M131 M130 M129 M125 M124 M39 M40 M44 M45 M79 M80 M81 M82 M86 M87
   M142 M143 M147 M148 M149 M151 M153}
  {M120 M38 M78 M1 M2 M5}
  {C1 C4 C5 C7 C9}
}
set window_top {
  {M134 M132 M137 M138 M136 M128 M127 DUMMY:M122 M122 M123 M123 M122 DUMMY:M122 M121 M126
   DUMMY:M140 M140 M141 M141 M140 DUMMY:M140 M145 M146 M154 M156 M155 M150 M152 M144 M139}
  {M41 M3 M4 M83 M6 M42 M43 M46 M84 M85 M88}
}
set window_ports  {vin gnd vref vctrl ibias up dn vbn vbp unit_mirror low_mirror}
set window_fast   {up_a up_b up_stage2 up_mirror up_inv up_hyst dn_a dn_b dn_stage2 dn_mirror dn_inv dn_hyst}
set window_labels {vth_lo vth_hi}

# ----------------------------------------------------------------------------
# Geometry helpers
# ----------------------------------------------------------------------------

proc um {value} {
    return [format "%.3fum" [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc via {level x y} {
    global cut
    rect via$level [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
}

# Vias from metal $from up to Metal4, climbing $direction per level. Returns
# the height of the last via, where the Metal4 column starts.
proc stack {x y from direction} {
    global half step
    set pad 0.18
    for {set level $from} {$level < 4} {incr level} {
        set here [expr {$y + $direction * ($level - $from) * $step}]
        set next [expr {$here + $direction * $step}]
        via $level $x $here
        rect metal$level [expr {$x - $half}] [expr {$here - $direction * $pad}] \
            [expr {$x + $half}] [expr {$here + $direction * $pad}]
        if {$level < 3} {
            rect metal[expr {$level + 1}] [expr {$x - $half}] [expr {$here - $direction * $pad}] \
                [expr {$x + $half}] [expr {$next + $direction * $pad}]
        }
    }
    return $here
}

# ----------------------------------------------------------------------------
# Device table
# ----------------------------------------------------------------------------

proc finger_width {w ng} {
    return [expr {double($w) / $ng}]
}

proc device_width {type w l ng} {
    global contact stack_pitch stack_margin
    if {$type eq "c"} {
        return [expr {$w + 1.2}]
    }
    if {[string index $type 0] eq "s"} {
        return [expr {$ng * $stack_pitch + 2 * $stack_margin}]
    }
    set width [expr {$ng * ($l + $contact) + $contact}]
    return [expr {$type eq "p" ? $width + 0.62 : $width}]
}

# Parts of each row. A name repeated in a cell's rows splits the device into that
# many equal parts, DUMMY:NAME is one finger of NAME with every pin on the
# bulk, and a stack line (a series count after its reason) stays whole.
proc expand_row {devices row names} {
    foreach entry $devices {
        set table([lindex $entry 0]) $entry
        set count([lindex $entry 0]) 0
    }
    foreach name $names {
        if {![string match DUMMY:* $name]} {incr count($name)}
    }
    set parts {}
    foreach name $row {
        if {[string match DUMMY:* $name]} {
            lassign $table([string range $name 6 end]) _ type w l ng
            set bulk [expr {$type eq "n" ? "gnd" : "vin"}]
            lappend parts [list DUMMY $type [finger_width $w $ng] $l 1 $bulk $bulk $bulk]
            continue
        }
        lassign $table($name) _ type w l ng drain gate source reason series prefix
        if {$series ne ""} {
            lappend parts [list $name s$type $w $l $series $drain $gate $source $prefix]
            continue
        }
        set share $count($name)
        if {$ng % $share != 0} {
            error "$name: $ng fingers do not split into $share parts"
        }
        lappend parts [list $name $type [expr {double($w) / $share}] $l [expr {$ng / $share}] \
                           $drain $gate $source]
    }
    return $parts
}

# ----------------------------------------------------------------------------
# Placement and columns
# ----------------------------------------------------------------------------

# A slot holds one part. Columns are taken left to right from a set shared by
# both rows, so a Metal4 column never serves two pins.
proc take_columns {left right wanted} {
    global pitch used
    set first [expr {int(ceil(($left + 0.3) / $pitch))}]
    set last  [expr {int(floor(($right - 0.3) / $pitch))}]
    set free {}
    for {set column $first} {$column <= $last} {incr column} {
        if {![info exists used($column)]} {lappend free $column}
    }
    if {[llength $free] < $wanted} {return {}}
    set chosen {}
    set count [llength $free]
    for {set i 0} {$i < $wanted} {incr i} {
        lappend chosen [lindex $free [expr {int(($i + 0.5) * $count / $wanted)}]]
    }
    foreach column $chosen {set used($column) 1}
    return $chosen
}

proc spaced {columns} {
    foreach a [lrange $columns 0 end-1] b [lrange $columns 1 end] {
        if {$b - $a < 2} {return 0}
    }
    return 1
}

proc release_columns {columns} {
    global used
    foreach column $columns {unset -nocomplain used($column)}
}

# Stack pins: the drain end in the left margin, the gate along the stack and
# the source end in the right margin.
proc take_stack_columns {left right margin} {
    set columns {}
    foreach {from to} [list $left [expr {$left + $margin}] \
                           [expr {$left + $margin}] [expr {$right - $margin}] \
                           [expr {$right - $margin}] $right] {
        set column [take_columns $from $to 1]
        if {$column eq {}} {
            release_columns $columns
            return {}
        }
        lappend columns {*}$column
    }
    return $columns
}

proc place_row {parts start {fast_nets {}}} {
    global pitch slot_gap cap_gap stack_margin used
    set x $start
    set slots {}
    foreach part $parts {
        lassign $part name type w l ng
        if {[string index $type 0] eq "s"} {
            set margin $stack_margin
            set columns {}
            while {$columns eq {}} {
                set width [device_width $type $w $l $ng]
                set width [expr {$width + 2 * ($margin - $stack_margin)}]
                set columns [take_stack_columns $x [expr {$x + $width}] $margin]
                set margin [expr {$margin + $pitch}]
            }
            lappend slots [list $part $x [expr {$x + $width}] $columns]
            set x [expr {$x + $width + $slot_gap}]
            continue
        }
        set width [device_width $type $w $l $ng]
        if {$type eq "c"} {
            set wanted 2
            set gap $cap_gap
        } else {
            set wanted 3
            set gap $slot_gap
        }
        set fast 0
        if {$type ne "c"} {
            foreach net [lrange $part 5 7] {
                if {$net in $fast_nets} {set fast 1}
            }
        }
        set room [expr {$fast ? 2 * $wanted + 1 : $wanted + 1}]
        set width [expr {max($width, $room * $pitch)}]
        set columns [take_columns $x [expr {$x + $width}] $wanted]
        while {$columns eq {} || ($fast && ![spaced $columns])} {
            release_columns $columns
            set width [expr {$width + $pitch}]
            set columns [take_columns $x [expr {$x + $width}] $wanted]
        }

        # A fast pin keeps the columns beside it empty
        if {$fast} {
            lassign $part _ _ _ _ _ drain gate source
            foreach column $columns net [list $drain $source $gate] {
                if {$net ni $fast_nets} continue
                foreach side {-1 1} {set used([expr {$column + $side}]) 1}
            }
        }
        lappend slots [list $part $x [expr {$x + $width}] $columns]
        set x [expr {$x + $width + $gap}]
    }
    return [list $slots $x]
}

# ----------------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------------

# Each net gets one Metal3 track spanning its columns. Tracks are packed left
# edge first.
proc assign_tracks {pins} {
    global pitch
    set spans {}
    foreach net [dict keys $pins] {
        set xs {}
        foreach pin [dict get $pins $net] {lappend xs [expr {[lindex $pin 0] * $pitch}]}
        lappend spans [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    set spans [lsort -real -index 1 $spans]
    set ends {}
    set tracks {}
    foreach span $spans {
        lassign $span net left right
        set chosen -1
        for {set t 0} {$t < [llength $ends]} {incr t} {
            if {[lindex $ends $t] + 2 * $pitch <= $left} {set chosen $t; break}
        }
        if {$chosen < 0} {
            set chosen [llength $ends]
            lappend ends $right
        } else {
            lset ends $chosen $right
        }
        dict set tracks $net [list $chosen $left $right]
    }
    return [list $tracks [llength $ends]]
}

# Fast nets stay out of the channel. The pins of each side join on a Metal5
# lane over the inner row, just inside its source and drain straps, and the
# top pin nearest the bottom pins carries the net across. Lanes of a side are
# packed left edge first from the row edge. Returns, for each net, the lane
# and span of each side and the crossing column.
proc assign_lanes {pins nets} {
    global pitch
    set lanes {}
    set spans {top {} bottom {}}
    foreach net $nets {
        set columns {top {} bottom {}}
        foreach pin [dict get $pins $net] {
            lassign $pin column side
            dict lappend columns $side $column
        }
        set top [dict get $columns top]
        set bottom [dict get $columns bottom]
        if {[llength $top] > 0 && [llength $bottom] > 0} {
            set centre [expr {([tcl::mathfunc::min {*}$bottom] + [tcl::mathfunc::max {*}$bottom]) / 2.0}]
            set cross [lindex [lsort -command [list nearer $centre] $top] 0]
            dict set lanes $net cross $cross
            dict lappend columns bottom $cross
        }
        foreach side {top bottom} {
            set list [dict get $columns $side]
            if {[llength $list] == 0} continue
            set left  [expr {[tcl::mathfunc::min {*}$list] * $pitch}]
            set right [expr {[tcl::mathfunc::max {*}$list] * $pitch}]
            dict lappend spans $side [list $net $left $right]
        }
    }
    foreach side {top bottom} {
        set ends {}
        foreach span [lsort -real -index 1 [dict get $spans $side]] {
            lassign $span net left right
            set chosen -1
            for {set k 0} {$k < [llength $ends]} {incr k} {
                if {[lindex $ends $k] + 2 * $pitch <= $left} {set chosen $k; break}
            }
            if {$chosen < 0} {
                set chosen [llength $ends]
                lappend ends $right
            } else {
                lset ends $chosen $right
            }
            dict set lanes $net $side [list $chosen $left $right]
        }
    }
    return $lanes
}

proc nearer {centre a b} {
    return [expr {abs($a - $centre) < abs($b - $centre) ? -1 : 1}]
}

# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

proc mos_height {type w ng} {
    global diff_edge gate_row
    set wf [expr {[string index $type 0] eq "s" ? $w : [finger_width $w $ng]}]
    return [expr {$diff_edge + $wf + $gate_row + 2.0}]
}

# Draws one MOS part. base is the row edge and direction points from the
# row edge toward the channel. Returns pins as {column net y}.
proc draw_mos {slot base direction} {
    global pitch half contact diff_edge source_bar drain_bar gate_row gate_shift
    lassign $slot part left right columns
    lassign $part name type w l ng drain gate source
    set wf [finger_width $w $ng]
    set x [expr {($left + $right) / 2.0}]
    set near [expr {$base + $direction * $diff_edge}]
    set centre [expr {$near + $direction * $wf / 2.0}]
    set device sg13_lv_[expr {$type eq "n" ? "nmos" : "pmos"}]
    set topc [expr {$direction > 0}]
    set botc [expr {$direction < 0}]

    # A single finger keeps the generator's gate metal to the contact alone,
    # because its strap to the source and drain columns is too close to them
    # on fingers under 0.3 um.
    set strap [expr {$ng > 1}]
    box 0 0 0 0
    magic::gencell sg13g2::$device ${name}_tmp w [format %.3f $wf] l $l nf $ng m 1 \
        conn_gates $strap topc $topc botc $botc viasrc 0 viadrn 0 viagate 0 full_metal 1 guard 0
    select cell ${name}_tmp
    set def [instance list celldef ${name}_tmp]
    delete
    getcell $def child 0 0 parent [um $x] [um [expr {$centre + $direction * $gate_shift}]]
    select clear

    # Source and drain straps
    set yd [expr {$base + $direction * $drain_bar}]
    set ys [expr {$base + $direction * $source_bar}]
    rect metal2 $left [expr {$yd - $half}] $right [expr {$yd + $half}]
    rect metal2 $left [expr {$ys - $half}] $right [expr {$ys + $half}]
    set finger [expr {$l + $contact}]
    for {set i 0} {$i <= $ng} {incr i} {
        set xi [expr {$x + ($i - $ng / 2.0) * $finger}]
        set bar [expr {$i % 2 == 0 ? $yd : $ys}]
        rect metal1 [expr {$xi - 0.13}] [expr {$bar - $direction * 0.2}] \
            [expr {$xi + 0.13}] [expr {$near + $direction * 0.1}]
        via 1 $xi $bar
    }

    # Gate strap out to its column. The source column lies between the drain
    # and gate columns, so the Metal4 of a gate never runs beside its own drain.
    lassign $columns dcol scol gcol
    set gy [expr {$near + $direction * ($wf + $gate_row)}]
    set gx [expr {$gcol * $pitch}]
    if {$strap} {
        set first [expr {$x - $ng / 2.0 * $finger}]
        set last  [expr {$x + $ng / 2.0 * $finger}]
        rect metal1 [expr {min($first, $gx - $half)}] [expr {$gy - 0.08}] \
            [expr {max($last, $gx + $half)}] [expr {$gy + 0.08}]
        set rise 0.0
    } else {
        set rise 0.4
        rect metal1 [expr {$x - 0.08}] [expr {$gy - $direction * 0.08}] \
            [expr {$x + 0.08}] [expr {$gy + $direction * 0.5}]
        rect metal1 [expr {min($x - 0.08, $gx - $half)}] [expr {$gy + $direction * 0.3}] \
            [expr {max($x + 0.08, $gx + $half)}] [expr {$gy + $direction * 0.5}]
    }
    set gy [expr {$gy + $direction * $rise}]
    rect metal1 [expr {$gx - $half}] [expr {$gy - $direction * 0.08}] \
        [expr {$gx + $half}] [expr {$gy + $direction * 0.30}]
    set gtop [stack $gx [expr {$gy + $direction * 0.11}] 1 $direction]
    set dtop [stack [expr {$dcol * $pitch}] $yd 2 $direction]
    set stop [stack [expr {$scol * $pitch}] $ys 2 $direction]
    return [list [list $dcol $drain $dtop] [list $gcol $gate $gtop] [list $scol $source $stop]]
}

# Series stack of single-finger devices. Each source is joined to the next
# drain on Metal1, so only the two ends and the common gate have pins.
proc draw_stack {slot base direction} {
    global pitch half contact diff_edge source_bar drain_bar gate_row gate_shift
    global stack_pitch
    lassign $slot part left right columns
    lassign $part name type w l count drain gate source prefix
    set kind [expr {[string index $type 1] eq "n" ? "nmos" : "pmos"}]
    set margin [expr {($right - $left - $count * $stack_pitch) / 2.0}]
    set near [expr {$base + $direction * $diff_edge}]
    set centre [expr {$near + $direction * $w / 2.0}]
    set finger [expr {$l + $contact}]
    set topc [expr {$direction > 0}]
    set botc [expr {$direction < 0}]

    box 0 0 0 0
    magic::gencell sg13g2::sg13_lv_$kind ${name}_tmp w [format %.3f $w] l $l nf 1 m 1 \
        conn_gates 1 topc $topc botc $botc viasrc 0 viadrn 0 viagate 0 full_metal 1 guard 0
    select cell ${name}_tmp
    set def [instance list celldef ${name}_tmp]
    delete
    for {set j 0} {$j < $count} {incr j} {
        set x [expr {$left + $margin + ($j + 0.5) * $stack_pitch}]
        getcell $def child 0 0 parent [um $x] [um [expr {$centre + $direction * $gate_shift}]]
        if {$j > 0} {
            rect metal1 [expr {$x - $stack_pitch + $finger / 2.0 - 0.13}] [expr {$centre - 0.1}] \
                [expr {$x - $finger / 2.0 + 0.13}] [expr {$centre + 0.1}]
            label ${prefix}_[expr {$count - $j}] FreeSans 0.1 0 0 0 c metal1
        }
    }
    select clear

    # End straps
    set first [expr {$left + $margin + 0.5 * $stack_pitch - $finger / 2.0}]
    set last  [expr {$right - $margin - 0.5 * $stack_pitch + $finger / 2.0}]
    set yd [expr {$base + $direction * $drain_bar}]
    set ys [expr {$base + $direction * $source_bar}]
    rect metal2 $left [expr {$yd - $half}] [expr {$first + 0.15}] [expr {$yd + $half}]
    rect metal2 [expr {$last - 0.15}] [expr {$ys - $half}] $right [expr {$ys + $half}]
    foreach {xi bar} [list $first $yd $last $ys] {
        rect metal1 [expr {$xi - 0.13}] [expr {$bar - $direction * 0.2}] \
            [expr {$xi + 0.13}] [expr {$near + $direction * 0.1}]
        via 1 $xi $bar
    }

    # Common gate
    lassign $columns dcol gcol scol
    set gy [expr {$near + $direction * ($w + $gate_row)}]
    set gx [expr {$gcol * $pitch}]
    rect metal1 [expr {min($first, $gx - $half)}] [expr {$gy - 0.08}] \
        [expr {max($last, $gx + $half)}] [expr {$gy + 0.08}]
    rect metal1 [expr {$gx - $half}] [expr {$gy - $direction * 0.08}] \
        [expr {$gx + $half}] [expr {$gy + $direction * 0.30}]
    set gtop [stack $gx [expr {$gy + $direction * 0.11}] 1 $direction]
    set dtop [stack [expr {$dcol * $pitch}] $yd 2 $direction]
    set stop [stack [expr {$scol * $pitch}] $ys 2 $direction]
    return [list [list $dcol $drain $dtop] [list $gcol $gate $gtop] [list $scol $source $stop]]
}

# MIM capacitor below the channel. Its top plate rises on TopMetal1 to a
# TopVia1 off the plate, and its bottom plate on a Metal5 tab.
proc draw_cap {slot edge} {
    global pitch half
    lassign $slot part left right columns
    lassign $part name type w l _ top bottom
    set x [expr {($left + $right) / 2.0}]
    set y [expr {$edge - 3.5 - $l / 2.0}]
    box 0 0 0 0
    magic::gencell sg13g2::cap_cmim ${name}_tmp w $w l $l lmax 75 wmax 75
    select cell ${name}_tmp
    set def [instance list celldef ${name}_tmp]
    delete
    getcell $def child 0 0 parent [um $x] [um $y]
    select clear

    lassign $columns bcol tcol
    set plate [expr {$y + $l / 2.0 + 0.6}]
    set bx [expr {$bcol * $pitch}]
    rect metal5 [expr {min($x, $bx) - 0.3}] [expr {$plate - 0.3}] [expr {max($x, $bx) + 0.3}] [expr {$plate + 0.3}]
    rect metal5 [expr {$bx - 0.3}] [expr {$plate - 0.3}] [expr {$bx + 0.3}] [expr {$plate + 1.0}]
    via 4 $bx [expr {$plate + 0.7}]
    rect metal4 [expr {$bx - $half}] [expr {$plate + 0.5}] [expr {$bx + $half}] [expr {$plate + 0.9}]

    set tx [expr {$tcol * $pitch}]
    set tab [expr {$plate + 2.2}]
    rect metal6 [expr {min($x, $tx) - 1.0}] [expr {$y + $l / 2.0 - 3.0}] [expr {max($x, $tx) + 1.0}] [expr {$y + $l / 2.0 - 0.2}]
    rect metal6 [expr {$tx - 1.0}] [expr {$y + $l / 2.0 - 3.0}] [expr {$tx + 1.0}] [expr {$tab + 1.0}]
    rect via5 [expr {$tx - 0.31}] [expr {$tab - 0.31}] [expr {$tx + 0.31}] [expr {$tab + 0.31}]
    rect metal5 [expr {$tx - 0.45}] [expr {$tab - 0.45}] [expr {$tx + 0.45}] [expr {$tab + 1.0}]
    via 4 $tx [expr {$tab + 0.7}]
    rect metal4 [expr {$tx - $half}] [expr {$tab + 0.5}] [expr {$tx + $half}] [expr {$tab + 0.9}]
    return [list [list $tcol $top [expr {$tab + 0.7}]] [list $bcol $bottom [expr {$plate + 0.7}]]]
}

# Substrate or well tie along a row
proc draw_tap {type right y} {
    set diffusion [expr {$type eq "n" ? "psd" : "nsd"}]
    set contact   [expr {$type eq "n" ? "psc" : "nsc"}]
    rect $diffusion -1.0 [expr {$y - 0.25}] $right [expr {$y + 0.25}]
    rect $contact -0.8 [expr {$y - 0.13}] [expr {$right - 0.2}] [expr {$y + 0.13}]
    rect metal1 -1.0 [expr {$y - 0.2}] $right [expr {$y + 0.2}]
}

# Metal1 spine joining the ties of one side, with a column from the tie
# next to the channel
proc draw_spine {bases column direction} {
    global pitch
    set low  [tcl::mathfunc::min {*}$bases]
    set high [tcl::mathfunc::max {*}$bases]
    rect metal1 -1.0 [expr {$low - 0.2}] -0.6 [expr {$high + 0.2}]
    return [stack [expr {$column * $pitch}] [lindex $bases 0] 1 $direction]
}

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

proc row_height {parts} {
    set height 0
    foreach part $parts {
        lassign $part name type w l ng
        if {$type eq "c"} {
            set height [expr {max($height, $l + 5.0)}]
        } else {
            set height [expr {max($height, [mos_height $type $w $ng])}]
        }
    }
    return $height
}

proc draw_part {slot base direction edge} {
    set type [lindex $slot 0 1]
    if {$type eq "c"} {
        return [draw_cap $slot $edge]
    } elseif {[string index $type 0] eq "s"} {
        return [draw_stack $slot $base $direction]
    }
    return [draw_mos $slot $base $direction]
}

# Rows are listed from the channel outward. Pins of outer rows climb on their
# own columns across the inner rows.
proc draw_cell {cell} {
    global ${cell}_devices ${cell}_bottom ${cell}_top ${cell}_ports ${cell}_labels ${cell}_fast
    global pitch track lane half wire used output
    array unset used
    set devices [set ${cell}_devices]

    load $cell
    select top cell
    erase *
    foreach instance [cellname list childinst $cell] {
        select cell $instance
        delete
    }

    # Columns: top rows first, then bottom rows around them
    set fast_nets [expr {[info exists ${cell}_fast] ? [set ${cell}_fast] : {}}]
    set names [concat {*}[set ${cell}_top] {*}[set ${cell}_bottom]]
    set tap(top)    [take_columns -0.6 2.4 1]
    set tap(bottom) [take_columns -0.6 2.4 1]
    set width 0
    foreach side {top bottom} {
        set rows($side) {}
        foreach row [set ${cell}_$side] {
            set parts [expand_row $devices $row $names]
            lassign [place_row $parts 3.0 $fast_nets] slots end
            lappend rows($side) [list $slots $end [row_height $parts]]
            set width [expr {max($width, $end)}]
        }
    }

    # Pins of every net
    set pins [dict create]
    dict lappend pins gnd [list $tap(bottom) bottom]
    dict lappend pins vin [list $tap(top) top]
    foreach side {top bottom} {
        foreach row $rows($side) {
            foreach slot [lindex $row 0] {
                lassign [lindex $slot 0] name type w l ng drain gate source
                lassign [lindex $slot 3] c1 c2 c3
                if {$type eq "c"} {
                    dict lappend pins $drain [list $c2 $side]
                    dict lappend pins $gate  [list $c1 $side]
                } elseif {$type eq "n" || $type eq "p"} {
                    dict lappend pins $drain  [list $c1 $side]
                    dict lappend pins $source [list $c2 $side]
                    dict lappend pins $gate   [list $c3 $side]
                } else {
                    dict lappend pins $drain  [list $c1 $side]
                    dict lappend pins $gate   [list $c2 $side]
                    dict lappend pins $source [list $c3 $side]
                }
            }
        }
    }
    set lanes [assign_lanes $pins $fast_nets]
    set lane_pins [dict filter $pins key {*}$fast_nets]
    set pins [dict remove $pins {*}$fast_nets]
    lassign [assign_tracks $pins] tracks count
    set channel [expr {[lindex $rows(bottom) 0 2] + 0.6}]
    set ceiling [expr {$channel + ($count + 1) * $track + 0.6}]

    # Bottom rows, downward from the channel
    set ends [dict create]
    set bases {}
    set base 0.0
    foreach row $rows(bottom) {
        lassign $row slots end height
        if {[llength $bases] > 0} {set base [expr {$base - 1.0 - $height}]}
        lappend bases $base
        if {![info exists inner(bottom)]} {set inner(bottom) $base}
        if {[lindex $slots 0 0 1] ne "c"} {draw_tap n $end $base}
        foreach slot $slots {
            foreach pin [draw_part $slot $base 1 [expr {$base + $height}]] {
                dict set ends [lindex $pin 0] [lindex $pin 2]
            }
        }
    }
    set floor [expr {$base - 0.5}]
    dict set ends $tap(bottom) [draw_spine $bases $tap(bottom) 1]

    # Top rows, upward from the channel
    set bases {}
    set base $ceiling
    foreach row $rows(top) {
        lassign $row slots end height
        set base [expr {$base + $height}]
        lappend bases $base
        if {![info exists inner(top)]} {set inner(top) $base}
        draw_tap p $end $base
        foreach slot $slots {
            foreach pin [draw_part $slot $base -1 0] {
                dict set ends [lindex $pin 0] [lindex $pin 2]
            }
        }
        set base [expr {$base + 1.0}]
    }
    set roof [expr {$base - 0.5}]
    dict set ends $tap(top) [draw_spine $bases $tap(top) -1]
    rect nwell -1.6 [expr {$ceiling - 0.3}] [expr {$width + 0.6}] [expr {$roof + 0.3}]

    # Channel
    foreach net [dict keys $tracks] {
        lassign [dict get $tracks $net] index left right
        set y [expr {$channel + ($index + 1) * $track}]
        rect metal3 [expr {$left - 0.25}] [expr {$y - $wire}] [expr {$right + 0.25}] [expr {$y + $wire}]
        foreach pin [dict get $pins $net] {
            lassign $pin column side
            set x [expr {$column * $pitch}]
            set from [dict get $ends $column]
            via 3 $x $y
            rect metal3 [expr {$x - $half}] [expr {$y - 0.2}] [expr {$x + $half}] [expr {$y + 0.2}]
            foreach end [list $from $y] {
                rect metal4 [expr {$x - $half}] [expr {$end - 0.2}] [expr {$x + $half}] [expr {$end + 0.2}]
            }
            rect metal4 [expr {$x - $wire}] [expr {min($from, $y)}] [expr {$x + $wire}] [expr {max($from, $y)}]
        }
        dict set track_y $net $y
    }

    # Lanes of the fast nets
    set reach_top    [expr {$inner(top) - 2.6}]
    set reach_bottom [expr {$inner(bottom) + 2.6}]
    foreach net [dict keys $lanes] {
        set lane_y {}
        foreach side {top bottom} {
            if {![dict exists $lanes $net $side]} continue
            lassign [dict get $lanes $net $side] index left right
            if {$side eq "top"} {
                set y [expr {$inner(top) - 2.6 - $index * $lane}]
                set reach_top [expr {min($reach_top, $y)}]
            } else {
                set y [expr {$inner(bottom) + 2.6 + $index * $lane}]
                set reach_bottom [expr {max($reach_bottom, $y)}]
            }
            dict set lane_y $side $y
            rect metal5 [expr {$left - 0.25}] [expr {$y - 0.15}] [expr {$right + 0.25}] [expr {$y + 0.15}]
        }
        set reach {}
        foreach pin [dict get $lane_pins $net] {
            lassign $pin column side
            dict set reach $column [list [dict get $ends $column] [dict get $lane_y $side]]
        }
        if {[dict exists $lanes $net cross]} {
            set column [dict get $lanes $net cross]
            dict set reach $column [list [dict get $ends $column] [dict get $lane_y top] [dict get $lane_y bottom]]
        }
        foreach column [dict keys $reach] {
            set x [expr {$column * $pitch}]
            set ys [dict get $reach $column]
            foreach end $ys {
                rect metal4 [expr {$x - $half}] [expr {$end - 0.25}] [expr {$x + $half}] [expr {$end + 0.25}]
            }
            rect metal4 [expr {$x - $wire}] [tcl::mathfunc::min {*}$ys] [expr {$x + $wire}] [tcl::mathfunc::max {*}$ys]

            # Pads closer than a space apart are joined, so no notch opens between them
            set sorted [lsort -real $ys]
            foreach low [lrange $sorted 0 end-1] high [lrange $sorted 1 end] {
                if {$high - $low < 1.0} {
                    rect metal4 [expr {$x - $half}] $low [expr {$x + $half}] $high
                }
            }
            foreach end [lrange $ys 1 end] {
                via 4 $x $end
                rect metal5 [expr {$x - 0.2}] [expr {$end - 0.2}] [expr {$x + 0.2}] [expr {$end + 0.2}]
            }
        }
    }
    if {$reach_top - $reach_bottom < $lane} {
        error "$cell: the top and bottom lanes of the fast nets meet"
    }

    # Ports in the schematic's order, then probed nets
    set index 0
    foreach net [concat [set ${cell}_ports] [set ${cell}_labels]] {
        incr index
        lassign [dict get $tracks $net] _ left
        set y [dict get $track_y $net]
        box [um [expr {$left - 0.25}]] [um [expr {$y - $wire}]] [um [expr {$left + 0.25}]] [um [expr {$y + $wire}]]
        label $net FreeSans 0.2 0 0 0 c metal3
        if {$index <= [llength [set ${cell}_ports]]} {
            port make $index
        }
    }

    select top cell
    puts "$cell: [llength $rows(top)] top and [llength $rows(bottom)] bottom rows, $count tracks,\
          [format %.1f [expr {$width + 1.6}]] x [format %.1f [expr {$roof - $floor}]] um"
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

file mkdir $output
foreach cell $drawn {
    draw_cell $cell
}
catch {cellname delete (UNNAMED)}
cd $output
foreach cell $drawn {
    load $cell
    select top cell
    writeall force
    gds write $cell.gds
}
quit -noprompt
