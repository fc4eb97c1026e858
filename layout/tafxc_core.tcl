# tafxc_core layout

# LNTA transistors: name, type, W, L (um), fingers, drain, gate, source
set lnta_mos {
    {M1   n    150   0.2  30  cg_d     gcg      RFIN    }
    {M43  n    150  0.13  30  RFP      vcgc     cg_d    }
    {M2   n     20     1   4  RFIN     vtail    tail_s  }
    {M7   n     15     1   2  IGM      IGM      igm_s   }
    {M3   n     60     1   8  pb       IGM      sink_s  }
    {M5A  p   22.5   0.2   4  pb_c     pb       VDD     }
    {M5B  p   22.5   0.2   4  pb_c     pb       VDD     }
    {M42  p     75  0.13  16  pb       vcasp    pb_c    }
    {M6   p    5.6   0.2   1  vtail_r  pb       VDD     }
    {M4   n   3.33     1   1  vtail_r  vtail_r  tail_rs }
    {M9   n     40     2   8  gcg_r    gcg_r    vhold   }
    {M10  p      1  0.13   1  modeb    MODE     VDD     }
    {M11  n    0.5  0.13   1  modeb    MODE     VSS     }
    {M12  n      2  0.13   1  gcg      modeb    VSS     }
    {M13  n      2  0.13   1  vtail    modeb    VSS     }
    {M14  n    200  0.13  40  csn_d    csn_g    VSS     }
    {M15  n    200  0.13  40  RFN      vcasn    csn_d   }
    {M16  p    300  0.13  60  RFN      vcasp    csp_d   }
    {M17A p   22.5   0.2   4  csp_d    csp_g    VDD     }
    {M17B p   22.5   0.2   4  csp_d    csp_g    VDD     }
    {M17C p   22.5   0.2   4  csp_d    csp_g    VDD     }
    {M17D p   22.5   0.2   4  csp_d    csp_g    VDD     }
    {M17E p   22.5   0.2   4  csp_d    csp_g    VDD     }
    {M17F p   22.5   0.2   4  csp_d    csp_g    VDD     }
    {M17G p   22.5   0.2   4  csp_d    csp_g    VDD     }
    {M17H p   22.5   0.2   4  csp_d    csp_g    VDD     }
    {M41  p 170.28   0.5  66  vbn_r    ean_a    VDD     }
    {M44  n     40  0.13   8  vbn_r    vcasn    rep_d   }
    {M19A n      5  0.13   1  rep_d    vbn_r    VSS     }
    {M19B n      5  0.13   1  rep_d    vbn_r    VSS     }
    {M19C n      5  0.13   1  rep_d    vbn_r    VSS     }
    {M19D n      5  0.13   1  rep_d    vbn_r    VSS     }
    {M19E n      5  0.13   1  rep_d    vbn_r    VSS     }
    {M19F n      5  0.13   1  rep_d    vbn_r    VSS     }
    {M19G n      5  0.13   1  rep_d    vbn_r    VSS     }
    {M19H n      5  0.13   1  rep_d    vbn_r    VSS     }
    {M45  p    5.6   0.2   1  eab_c    pb       VDD     }
    {M46  p     10  0.13   2  eab      vcasp    eab_c   }
    {M47  n     20     2   5  eab      eab      VSS     }
    {M20  n     10   0.5   2  IEA      IEA      VSS     }
    {M21  n      4   0.5   1  vcasp    IEA      VSS     }
    {M38  p    3.5  0.13   1  vcasp    vcasp    casp_s  }
    {M22  n      4   0.5   1  pe       IEA      VSS     }
    {M23  p     10     1   2  pe       pe       VDD     }
    {M24  p     10     1   2  vcasn    pe       VDD     }
    {M39  n   1.75  0.13   1  vcasn    vcasn    casn_s  }
    {M36  p     10     1   2  vretp    pe       VDD     }
    {M37  p    100     1  20  vretn    pe       VDD     }
    {M25  p    120   0.3  24  RFP      eap_g    load_s  }
    {M26  n      2     1   1  eap_a    RFP      eap_t   }
    {M27  n      2     1   1  eap_b    vref     eap_t   }
    {M28  n      4   0.5   1  eap_t    IEA      VSS     }
    {M29  p   2.15   0.3   1  eap_a    eap_a    eap_as  }
    {M30  p   2.15   0.3   1  eap_b    eap_a    eap_bs  }
    {M31  n     80   0.5  16  ean_a    RFN      ean_sa  }
    {M32  n     80   0.5  16  ean_out  vrefn    ean_sb  }
    {M33  n     16     2   4  ean_t    eab      VSS     }
    {M34  p  10.32   0.5   4  ean_a    ean_a    VDD     }
    {M35  p  10.32   0.5   4  ean_out  ean_out  VDD     }
}

# LNTA rppd resistors: name, W, L (um), ends
set lnta_res {
    {R2    0.5   48.38  RFIN     vhold   }
    {R1      9    10.2  tail_s   VSS     }
    {R3      3    10.2  igm_s    VSS     }
    {R24    12    10.2  sink_s   VSS     }
    {R27   1.5    10.2  tail_rs  VSS     }
    {R4    0.5   194.3  vtail_r  vtail   }
    {R25     2      25  VDD      gcg_r   }
    {R29   0.5   194.3  VDD      vcgc    }
    {R5      2      60  vhold    VSS     }
    {R6    0.5   194.3  gcg_r    gcg     }
    {R7    0.5   972.8  vbn_r    csn_g   }
    {R8    0.5    1946  pb       csp_g   }
    {R10   0.5      50  VDD      casp_s  }
    {R11   0.5   26.97  casn_s   VSS     }
    {R26     2     135  VDD      vref    }
    {R12     2      83  vref     vrefn   }
    {R22     2     218  vrefn    VSS     }
    {R21   0.5   58.11  vretp    VSS     }
    {R23   0.5   5.325  vretn    VSS     }
    {R13     4   2.812  VDD      load_s  }
    {R14   0.5   9.458  RFP      vretp   }
    {R15   0.5   19.19  VDD      eap_as  }
    {R16   0.5   19.19  VDD      eap_bs  }
    {R17   0.5     973  eap_b    eap_g   }
    {R18   0.5    3.62  RFN      vretn   }
    {R19   0.5     1.0  ean_sa   ean_t   }
    {R20   0.5     1.0  ean_sb   ean_t   }
}

# LNTA cap_cmim capacitors: name, side (um), top plate, bottom plate
set lnta_cap {
    {C1    57.68  vtail    VSS     }
    {C16   57.68  vcgc     VSS     }
    {C2    36.46  vhold    VSS     }
    {C3    57.68  gcg      VSS     }
    {C4    51.56  RFIN     csn_g   }
    {C5     44.0  RFIN     csp_g   }
    {C7    57.68  vcasp    VDD     }
    {C8    57.68  vcasn    VSS     }
    {C9    57.68  vref     VSS     }
    {C14   57.68  vrefn    VSS     }
    {C13   57.68  vretp    VSS     }
    {C15   57.68  vretn    VSS     }
    {C10   81.57  eap_g    VDD     }
    {C11    81.6  RFP      OUTP    }
    {C12    81.6  RFN      OUTN    }
}

# mixer switches
set mixer_mos {
    {M1   n    144  0.13  72  RFP  P0    IP }
    {M2   n    144  0.13  72  RFN  P0    IN }
    {M3   n    144  0.13  72  RFP  P90   QP }
    {M4   n    144  0.13  72  RFN  P90   QN }
    {M5   n    144  0.13  72  RFP  P180  IN }
    {M6   n    144  0.13  72  RFN  P180  IP }
    {M7   n    144  0.13  72  RFP  P270  QN }
    {M8   n    144  0.13  72  RFN  P270  QP }
}

# Rows of the left half, listed from the centre line outwards. The right
# half is its mirror image with the receivers swapped. "DEV own" is a whole
# device of receiver 1 on the left, "DEV other" one of receiver 2. "DEV 1"
# and "DEV 2" are quarters of a matched device for receiver 1 or 2 on the
# left, so that each matched device is a common centroid about the centre
# line (1 2 2 1 | 2 1 1 2) and every net of receiver 2 is the mirror image
# of the same net of receiver 1. A third number gives a quarter its own
# finger count where the fingers do not divide by four. Rows above the
# channel run upwards, rows below it downwards.
set rows_above {
    {mos {L.M16 1} {L.M16 2} {L.M16 2} {L.M16 1}
         {L.M17A own} {L.M17B other} {L.M17C other} {L.M17D own}
         {L.M17E own} {L.M17F other} {L.M17G other} {L.M17H own}
         {dummy p 11.25 0.2 2}
         {L.M25 own} {L.M5A own} {L.M5B own} {L.M42 own} {L.M6 own} {L.M45 own} {L.M46 own} {L.M41 own}
         {L.M23 own} {L.M24 own} {L.M36 own} {L.M37 own}
         {L.M38 own} {L.M29 own} {L.M30 own} {L.M34 own} {L.M35 own}
         {L.M10 own} {dummy p 1 0.13 2}}
    {res {L.R2 own} {L.R8 own} {L.R17 own} {L.R7 own} {L.R4 own} {L.R6 own} {L.R29 own}
         {L.R5 own} {L.R25 own} {L.R10 own} {L.R11 own} {L.R26 own} {L.R12 own}
         {L.R22 own} {L.R21 own} {L.R23 own} {L.R14 own} {L.R15 own}
         {L.R16 own} {L.R18 own} {L.R19 own} {L.R20 own} {L.R27 own} {L.R3 own}
         {L.R1 own} {L.R24 own} {L.R13 own}}
    {cap {L.C5 own} {L.C10 own} {L.C7 own} {L.C9 own} {L.C14 own}}
    {cap {L.C11 own} {L.C13 own} {L.C15 own} {L.C8 own}}
}
set rows_below {
    {mos {L.M2 own} {L.M1 1 8} {L.M1 2 7} {L.M1 2 8} {L.M1 1 7}
         {L.M43 2 8} {L.M43 1 7} {L.M43 1 8} {L.M43 2 7}
         {L.M14 1} {L.M14 2} {L.M14 2} {L.M14 1} {L.M15 2} {L.M15 1} {L.M15 1} {L.M15 2}
         {dummy n 5 0.13 4}
         {L.M7 own} {L.M3 own} {L.M4 own} {L.M9 own}
         {L.M11 own} {L.M12 own} {L.M13 own} {L.M19A own} {L.M19B own} {L.M19C own} {L.M19D own}
         {L.M19E own} {L.M19F own} {L.M19G own} {L.M19H own} {L.M44 own} {L.M47 own} {L.M20 own}
         {L.M21 own} {L.M22 own} {L.M39 own} {L.M26 own} {L.M27 own}
         {L.M28 own} {L.M31 own} {L.M32 own} {L.M33 own}
         {dummy n 1 0.13 2}}
    {mos {X.M1 1} {X.M1 2} {X.M1 2} {X.M1 1} {X.M2 2} {X.M2 1} {X.M2 1} {X.M2 2}
         {X.M5 1} {X.M5 2} {X.M5 2} {X.M5 1} {X.M6 2} {X.M6 1} {X.M6 1} {X.M6 2}
         {X.M3 1} {X.M3 2} {X.M3 2} {X.M3 1} {X.M4 2} {X.M4 1} {X.M4 1} {X.M4 2}
         {X.M7 1} {X.M7 2} {X.M7 2} {X.M7 1} {X.M8 2} {X.M8 1} {X.M8 1} {X.M8 2}
         {dummy n 2 0.13 2}}
    {cap {L.C4 own} {L.C12 own} {L.C1 own} {L.C3 own}}
    {cap {L.C2 own} {L.C16 own}}
}

# pitches and limits (um)
set column 0.7
set track 0.7
set row_gap 3.0
set segment_max 40.0
set cap_unit_max 30.0
set centre_gap 2.1

# subcircuit pins as the core connects them
set lnta_pins {VDD VDD VSS VSS RFIN RFIN OUTP rf@p OUTN rf@n MODE MODE IGM IGM@ IEA IEA@}
set mixer_pins {RFP rf@p RFN rf@n P0 P0_@ P90 P90_@ P180 P180_@ P270 P270_@
    IP I@P IN I@N QP Q@P QN Q@N VSS VSS}
set ports {VDD VSS RFIN MODE IGM1 IGM2 IEA1 IEA2 P0_1 P90_1 P180_1 P270_1
    P0_2 P90_2 P180_2 P270_2 I1P I1N Q1P Q1N I2P I2N Q2P Q2N}
set probes {xlnta1_eap_g xlnta1_csn_g xlnta2_eap_g xlnta2_csn_g
    xlnta1_RFP xlnta1_RFN xlnta2_RFP xlnta2_RFN}

# ---------------------------------------------------------------------------

proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box values [on_grid $x0]um [on_grid $y0]um [on_grid $x1]um [on_grid $y1]um
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Map a local net of receiver rx to its net in the core
proc core_net {cell rx net} {
    global lnta_pins mixer_pins
    set pins [expr {$cell eq "L" ? $lnta_pins : $mixer_pins}]
    if {[dict exists $pins $net]} {
        return [string map [list @ $rx] [dict get $pins $net]]
    }
    return [expr {$cell eq "L" ? "xlnta${rx}_$net" : "xmix${rx}_$net"}]
}

# The same net in the other receiver
proc mirror_net {net} {
    if {[regexp {^(xlnta|xmix)([12])_(.*)$} $net -> cell rx rest]} {
        return "$cell[expr {3 - $rx}]_$rest"
    }
    foreach {a b} {rf1 rf2 IGM1 IGM2 IEA1 IEA2 _1 _2 I1 I2 Q1 Q2} {
        if {[string first $a $net] >= 0} {return [string map [list $a $b] $net]}
        if {[string first $b $net] >= 0} {return [string map [list $b $a] $net]}
    }
    return $net
}

proc table_row {cell name} {
    global lnta_mos lnta_res lnta_cap mixer_mos
    set tables [expr {$cell eq "L" ? [list $lnta_mos $lnta_res $lnta_cap] : [list $mixer_mos]}]
    foreach table $tables {
        foreach row $table {
            if {[lindex $row 0] eq $name} {return $row}
        }
    }
    error "no device $cell.$name"
}

# ---------------------------------------------------------------------------
# Generated cells and their geometry

proc read_mag {def} {
    set file [open $def.mag]
    set text [read $file]
    close $file
    set scale 0.01
    if {[regexp {magscale 1 2} $text]} {set scale 0.005}
    set shapes [dict create]
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend shapes $layer [list [expr {$a * $scale}] [expr {$b * $scale}] \
                [expr {$c * $scale}] [expr {$d * $scale}]]
        }
    }
    return $shapes
}

proc bounds {rects} {
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x0 [expr {min($x0, $a)}]; set y0 [expr {min($y0, $b)}]
        set x1 [expr {max($x1, $c)}]; set y1 [expr {max($y1, $d)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

proc all_rects {shapes} {
    set all {}
    dict for {layer rects} $shapes {
        if {$layer ne "checkpaint" && $layer ne "labels" && $layer ne "properties"} {
            set all [concat $all $rects]
        }
    }
    return $all
}

proc generate {device args} {
    global generated
    set key [list $device {*}$args]
    if {[info exists generated($key)]} {return $generated($key)}
    box values 0 0 0 0
    magic::gencell sg13g2::$device scratch {*}$args
    set def [instance list celldef scratch]
    select cell scratch
    delete
    writeall force $def
    set shapes [read_mag $def]
    set generated($key) [list $def $shapes]
    return $generated($key)
}

# ---------------------------------------------------------------------------
# Items: each entry of a row becomes one item with its nets, size and pins

proc mos_item {type w l nf nets side} {
    # gate bar away from the channel, straps towards it
    set toward [expr {$side eq "below" ? 1 : -1}]
    set topc [expr {$toward < 0}]
    set device [expr {$type eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]

    # The guard ring sits 0.45 um out, because the maximal deck wants 0.3 um
    # from pSD to a gate end without contact (pSD.i, pSD.j). Drain and source
    # vias cover 70% of the strip to stay 0.21 um from the gate bar (M2.b).
    # On fingers under 1 um they are drawn below with their metal2 ends
    # across the strip, because the generator's ends reach the gate vias.
    set finger [on_grid [expr {double($w) / $nf}]]
    set small [expr {$finger < 1.0}]
    set cover [expr {$small ? 0 : 70}]
    lassign [generate $device w $finger l $l nf $nf guard 1 \
        topc $topc botc [expr {1 - $topc}] conn_gates 1 viasrc $cover viadrn $cover \
        viagate 100 full_metal 1 doports 0 set_y_to_guard 0.45] def shapes
    set contacts [expr {$type eq "n" ? "ndiffc" : "pdiffc"}]
    set ties [expr {$type eq "n" ? "psubdiffcont" : "nsubdiffcont"}]
    set strips {}
    foreach r [dict get $shapes $contacts] {
        lassign $r a b c d
        lappend strips [list [expr {($a + $c) / 2.0}] $b $d]
    }
    set strips [lsort -real -index 0 $strips]
    lassign [bounds [dict get $shapes $contacts]] - sy0 - sy1
    # gate bar from its full-height pieces, without the bulges at its vias
    set pieces {}
    set spans [dict create]
    foreach r [dict get $shapes metal2] {
        lassign $r a b c d
        if {$d > $sy0 && $b < $sy1} continue
        lappend pieces $r
        if {$d - $b >= 0.15} {dict incr spans [list $b $d] [expr {round(($c - $a) * 1000)}]}
    }
    set most 0
    dict for {span total} $spans {
        if {$total > $most} {set most $total; lassign $span by0 by1}
    }
    lassign [bounds $pieces] bx0 - bx1 -
    set bar [list $bx0 $by0 $bx1 $by1]
    set ring [bounds [dict get $shapes $ties]]
    set box [bounds [all_rects $shapes]]
    set width [expr {max([lindex $ring 2] - [lindex $ring 0] + 4.0, 6.0)}]
    return [dict create kind mos def $def type $type nets $nets toward $toward \
        strips $strips bar $bar small $small ring $ring box $box width $width]
}

proc res_item {w l nets side} {
    global segment_max column
    set toward [expr {$side eq "below" ? 1 : -1}]
    set count [expr {2 * int(ceil($l / (2.0 * $segment_max)))}]
    set piece [on_grid [expr {double($l) / $count}]]
    lassign [generate rppd w $w l $piece guard 0 bar 0 doports 0] def shapes
    set top {}
    foreach r [dict get $shapes metal2] {
        if {[lindex $r 1] > 0} {lappend top $r}
    }
    set heads [bounds $top]
    set step [expr {int(ceil(($w + 1.0) / $column))}]
    return [dict create kind res def $def nets $nets toward $toward count $count \
        step $step heads $heads box [bounds [all_rects $shapes]] \
        width [expr {$count * $step * $column}]]
}

proc cap_item {size nets side} {
    global cap_unit_max
    set toward [expr {$side eq "below" ? 1 : -1}]
    set n [expr {int(ceil($size / $cap_unit_max))}]
    set unit [on_grid [expr {double($size) / $n}]]
    lassign [generate cap_cmim w $unit l $unit nx $n ny $n doports 0] def shapes
    set plate [bounds [dict get $shapes metal5]]
    set units [lsort -real -index 0 [dict get $shapes mimcapcontact]]
    return [dict create kind cap def $def nets $nets toward $toward units $units \
        plate $plate box [bounds [all_rects $shapes]] \
        width [expr {[lindex $plate 2] - [lindex $plate 0] + 4.0}]]
}

# Build the items of one row entry, for the left half and its mirror
proc entry_items {entry side} {
    lassign $entry what role count
    if {$what eq "dummy"} {
        lassign $entry - type w l nf
        set rail [expr {$type eq "n" ? "VSS" : "VDD"}]
        set item [mos_item $type $w $l $nf [list $rail $rail $rail $rail] $side]
        return [list $item $item]
    }
    lassign [split $what .] cell name
    set row [table_row $cell $name]
    set rxs [expr {$role in {2 other} ? {2 1} : {1 2}}]
    set items {}
    foreach rx $rxs {
        set nets {}
        switch -glob $name {
            M* {
                lassign $row - type w l nf d g s
                set bulk [expr {$type eq "n" ? "VSS" : "VDD"}]
                foreach net [list $d $g $s] {lappend nets [core_net $cell $rx $net]}
                lappend nets $bulk
                if {$role in {1 2} && $count ne ""} {
                    set w [expr {double($w) * $count / $nf}]
                    set nf $count
                } elseif {$role in {1 2}} {
                    if {$nf % 4} {error "$cell.$name has $nf fingers, which do not split into quarters"}
                    set w [expr {$w / 4.0}]
                    set nf [expr {$nf / 4}]
                }
                lappend items [mos_item $type $w $l $nf $nets $side]
            }
            R* {
                lassign $row - w l a b
                lappend items [res_item $w $l [list [core_net $cell $rx $a] [core_net $cell $rx $b]] $side]
            }
            C* {
                lassign $row - size a b
                lappend items [cap_item $size [list [core_net $cell $rx $a] [core_net $cell $rx $b]] $side]
            }
        }
    }
    return $items
}

# ---------------------------------------------------------------------------
# Pins: each drawn terminal asks for a column stub down or up to its track

set pins {}

proc pin {net layer xlo xhi y toward {draw {}}} {
    global pins
    lappend pins [list $net $layer $xlo $xhi $y $toward $draw]
}

proc draw_mos {item x y flip} {
    dict with item {}
    set e [expr {$toward > 0 ? [lindex $ring 3] : [lindex $ring 1]}]
    getcell $def child 0 0 parent [on_grid $x]um [on_grid $y]um
    lassign $nets d g s b
    set edge [expr {$y + $e}]
    set ys [expr {$edge + $toward * 0.8}]
    set yd [expr {$edge + $toward * 1.5}]
    set x0 [expr {$x - $width / 2.0 + 0.3}]
    set x1 [expr {$x + $width / 2.0 - 0.3}]

    # strap source and drain strips on metal3
    set index 0
    foreach strip $strips {
        lassign $strip cx sy0 sy1
        set cx [expr {$x + $cx}]
        set ymid [expr {$y + ($sy0 + $sy1) / 2.0}]
        set yto [expr {$index % 2 ? $ys : $yd}]
        rect metal2 [expr {$cx - 0.1}] $ymid [expr {$cx + 0.1}] [expr {$yto + $toward * 0.2}]
        if {$small} {
            rect metal2 [expr {$cx - 0.145}] [expr {$ymid - 0.1}] [expr {$cx + 0.145}] [expr {$ymid + 0.1}]
            square via1 $cx $ymid 0.2
        }
        rect via2 [expr {$cx - 0.1}] [expr {$yto - 0.15}] [expr {$cx + 0.1}] [expr {$yto + 0.15}]
        incr index
    }
    rect metal3 $x0 [expr {$ys - 0.15}] $x1 [expr {$ys + 0.15}]
    rect metal3 $x0 [expr {$yd - 0.15}] $x1 [expr {$yd + 0.15}]
    pin $s metal3 [expr {$x0 + 0.3}] [expr {$x1 - 0.3}] $ys $toward
    pin $d metal3 [expr {$x0 + 0.3}] [expr {$x1 - 0.3}] $yd $toward

    # stretch the gate bar across the slot
    lassign $bar bx0 by0 bx1 by1
    rect metal2 $x0 [expr {$y + $by0}] [expr {$x + $bx0}] [expr {$y + $by1}]
    rect metal2 [expr {$x + $bx1}] [expr {$y + $by0}] $x1 [expr {$y + $by1}]
    # take the gate from the stretched end, away from the vias on the bar
    set yg [expr {$y + ($by0 + $by1) / 2.0}]
    if {$flip} {
        pin $g metal2 [expr {$x0 + 0.3}] [expr {$x + $bx0 - 0.45}] $yg $toward
    } else {
        pin $g metal2 [expr {$x + $bx1 + 0.45}] [expr {$x1 - 0.3}] $yg $toward
    }

    # tie the guard ring from a pad beside its near corner
    lassign $ring rx0 ry0 rx1 ry1
    set yb [expr {$edge - $toward * 0.2}]
    if {$flip} {
        set corner [expr {$x + $rx1}]
        set far [column_near [expr {$corner + 2.7}]]
        rect metal1 [expr {$corner - 0.16}] [expr {$yb - 0.2}] [expr {$far + 0.2}] [expr {$yb + 0.2}]
        pin $b metal1 [expr {$far - 2.1}] $far $yb $toward
    } else {
        set corner [expr {$x + $rx0}]
        set far [column_near [expr {$corner - 2.7}]]
        rect metal1 [expr {$far - 0.2}] [expr {$yb - 0.2}] [expr {$corner + 0.16}] [expr {$yb + 0.2}]
        pin $b metal1 $far [expr {$far + 2.1}] $yb $toward
    }
}

proc draw_res {item x y flip} {
    global column
    dict with item {}
    lassign $heads hx0 hy0 hx1 hy1
    # near head at y, segments stacked away from the channel
    set centre [expr {$y - $toward * $hy1}]
    set hc [expr {($hy0 + $hy1) / 2.0}]
    set near [expr {$centre + $toward * $hc}]
    set far [expr {$centre - $toward * $hc}]
    set columns {}
    for {set i 0} {$i < $count} {incr i} {
        set offset [expr {($i * $step + $step / 2) * $column}]
        lappend columns [column_near [expr {$flip ? $x - $width / 2.0 + $offset : $x + $width / 2.0 - $offset}]]
    }
    for {set i 0} {$i < $count} {incr i} {
        set cx [lindex $columns $i]
        getcell $def child 0 0 parent [on_grid $cx]um [on_grid $centre]um
        if {$i > 0} {
            set yj [expr {$i % 2 ? $far : $near}]
            set px [lindex $columns [expr {$i - 1}]]
            rect metal2 $px [expr {$yj - 0.15}] $cx [expr {$yj + 0.15}]
        }
    }
    lassign $nets a b
    foreach c [list [lindex $columns 0] [lindex $columns end]] {square metal2 $c $near 0.4}
    pin $a metal2 [lindex $columns 0] [lindex $columns 0] $near $toward
    pin $b metal2 [lindex $columns end] [lindex $columns end] $near $toward
}

proc draw_cap {item x y flip} {
    dict with item {}
    lassign $plate px0 py0 px1 py1
    # align the unit nearest the centre and the channel with a column
    set edge [expr {$toward > 0 ? $py1 : $py0}]
    set best {}
    foreach u $units {
        lassign $u ux0 uy0 ux1 uy1
        set near [expr {$toward > 0 ? $uy1 : -$uy0}]
        set score [expr {$near * 1000 + ($flip ? -1 : 1) * ($ux0 + $ux1)}]
        if {$best eq "" || $score > [lindex $best 0]} {
            set best [list $score [expr {($ux0 + $ux1) / 2.0}] [expr {$toward > 0 ? $uy1 : $uy0}] $u]
        }
    }
    lassign $best - ucx uedge unit
    set ox [expr {[column_near [expr {$x + $ucx}]] - $ucx}]
    set oy [expr {$y - $edge - $toward * 2.4}]
    getcell $def child 0 0 parent [on_grid $ox]um [on_grid $oy]um
    lassign $nets top bottom

    # join the columns of units, which the generator leaves apart
    foreach u $units {
        set yc [expr {$oy + ([lindex $u 1] + [lindex $u 3]) / 2.0}]
        set x0 [expr {$ox + $px0 + 0.3}]
        set x1 [expr {$ox + $px1 - 0.3}]
        rect metal5 $x0 [expr {$yc - 1.0}] $x1 [expr {$yc + 1.0}]
        rect metal6 $x0 [expr {$yc - 1.0}] $x1 [expr {$yc + 1.0}]
    }
    set pe [expr {$oy + $edge}]
    set inner [expr {$oy + $uedge - $toward * 1.0}]
    pin $top metal5 [expr {$ox + [lindex $unit 0] + 1.0}] [expr {$ox + [lindex $unit 2] - 1.0}] \
        [expr {$pe + $toward * 1.4}] $toward [list cap_tab [expr {$ox + $ucx}] $inner [expr {$pe + $toward * 2.3}]]

    # bottom plate: via in the same unit's plate margin, outside the MIM
    set yb [expr {$oy + $uedge + $toward * 0.5}]
    pin $bottom metal5 [expr {$ox + [lindex $unit 0] + 0.5}] [expr {$ox + [lindex $unit 2] - 0.5}] $yb $toward
}

# top plate tab from the unit centre to an island at column c
proc cap_tab {centre inner outer c} {
    set island [expr {$inner < $outer ? $outer - 0.9 : $outer + 0.9}]
    rect metal6 [expr {min($c, $centre) - 0.9}] $inner [expr {max($c, $centre) + 0.9}] $outer
    square metal5 $c $island 1.0
    square via5 $c $island 0.62
}

proc column_near {x} {
    global column
    return [expr {(floor($x / $column) + 0.5) * $column}]
}

# ---------------------------------------------------------------------------
# Floorplan

file mkdir build/layout
cd build/layout
file delete {*}[glob -nocomplain *.mag *.gds]
cellname rename (UNNAMED) tafxc_core
units microns
snap internal

puts "tafxc_core: generating devices"
set placed {}
foreach side {above below} {
    set list [expr {$side eq "above" ? $rows_above : $rows_below}]
    set index 0
    foreach row $list {
        set kind [lindex $row 0]
        set cursor [expr {-$centre_gap / 2.0}]
        foreach entry [lrange $row 1 end] {
            lassign [entry_items $entry $side] left right
            set w [dict get $left width]
            set x [expr {$cursor - $w / 2.0}]
            lappend placed [list $side $index $left $x 0]
            lappend placed [list $side $index $right [expr {-$x}] 1]
            set cursor [expr {$cursor - $w - ($kind eq "cap" ? 3.0 : 0.0)}]
        }
        incr index
    }
}
puts "tafxc_core: [llength $placed] items placed"

# Share a track between a net of one half and its mirror
set halves [dict create]
set sides [dict create]
foreach p $placed {
    lassign $p side index item x flip
    foreach net [dict get $item nets] {
        dict set halves $net [expr {$x < 0 ? "left" : "right"}] 1
        dict set sides $net $side 1
    }
}
set tracks [dict create]
set order {}
foreach group {below both above} {
    set nets [lsort [dict keys $halves]]
    if {$group eq "both"} {
        # Shield RFIN between the supply tracks, one empty track away, to
        # keep its capacitance and its coupling to the CG drains low
        foreach net {VSS - RFIN - VDD} {
            if {$net ne "-"} {dict set tracks $net [list [llength $order] [llength $order]]}
            lappend order $net
        }
    }
    foreach net $nets {
        set s [dict keys [dict get $sides $net]]
        set g [expr {[llength $s] == 2 ? "both" : [lindex $s 0]}]
        if {$g ne $group || [dict exists $tracks $net]} continue
        set other [mirror_net $net]
        set n [llength $order]
        set m [expr {$n + 1}]
        dict set tracks $net [list $n $n]
        lappend order $net
        if {$other ne $net && ![dict exists $tracks $other]} {
            set one [dict keys [dict get $halves $net]]
            set two [expr {[dict exists $halves $other] ? [dict keys [dict get $halves $other]] : {}}]
            if {[llength $one] == 1 && [llength $two] == 1 && $one ne $two} {
                dict set tracks $other [list $n $n]
            } elseif {[llength $one] == 2 && [llength $two] == 2} {
                # Swap the two tracks at the centre line, so that both
                # receivers' nets see the same wiring
                dict set tracks $net [list $n $m]
                dict set tracks $other [list $m $n]
                lappend order $other
            } else {
                dict set tracks $other [list $m $m]
                lappend order $other
            }
        }
    }
}
set height [expr {([llength $order] + 1) * $track}]
puts "tafxc_core: [llength $order] tracks, channel [format %.1f $height] um"

# Stack the rows outwards from the channel
set row_edge(above) [expr {$height + $row_gap}]
set row_edge(below) [expr {-$row_gap}]
foreach side {above below} {
    set toward [expr {$side eq "below" ? 1 : -1}]
    for {set index 0} {1} {incr index} {
        set depth 0
        set found 0
        foreach p $placed {
            lassign $p s i item
            if {$s ne $side || $i != $index} continue
            set found 1
            set box [dict get $item box]
            switch [dict get $item kind] {
                mos {
                    set r [dict get $item ring]
                    set e [expr {$toward > 0 ? [lindex $r 3] : [lindex $r 1]}]
                    set reach [expr {$toward > 0 ? $e - [lindex $box 1] : [lindex $box 3] - $e}]
                    set depth [expr {max($depth, $reach + 1.9)}]
                }
                res {
                    set h [dict get $item heads]
                    set depth [expr {max($depth, 2 * [lindex $h 3] + 0.2)}]
                }
                cap {
                    set pl [dict get $item plate]
                    set depth [expr {max($depth, [lindex $pl 3] - [lindex $pl 1] + 2.6)}]
                }
            }
        }
        if {!$found} break
        set row_y($side,$index) $row_edge($side)
        set row_edge($side) [expr {$row_edge($side) - $toward * ($depth + $row_gap)}]
    }
}

puts "tafxc_core: drawing devices"
set pairs {}
foreach {left right} $placed {
    set drawn {}
    foreach p [list $left $right] {
        lassign $p side index item x flip
        set toward [expr {$side eq "below" ? 1 : -1}]
        set near $row_y($side,$index)
        set pins {}
        switch [dict get $item kind] {
            mos {
                set r [dict get $item ring]
                set e [expr {$toward > 0 ? [lindex $r 3] : [lindex $r 1]}]
                draw_mos $item $x [expr {$near - $e - $toward * 1.9}] $flip
            }
            res {draw_res $item $x $near $flip}
            cap {draw_cap $item $x $near $flip}
        }
        lappend drawn $pins
    }
    foreach a [lindex $drawn 0] b [lindex $drawn 1] {lappend pairs [list $a $b]}
}

# ---------------------------------------------------------------------------
# Wiring: one metal4 stub per pin, from the pin to its net's metal3 track

set layers {metal1 metal2 metal3 metal4 metal5}
set vias {via1 via2 via3 via4}

proc stack {layer x y} {
    global layers vias
    set from [lsearch $layers $layer]
    for {set k $from} {$k < 3} {incr k} {
        square [lindex $layers [expr {$k + 1}]] $x $y 0.4
        square [lindex $vias $k] $x $y 0.3
    }
    if {$layer eq "metal5"} {
        square metal4 $x $y 0.4
        square via4 $x $y 0.3
    }
}

array set busy {}
proc free {c lo hi} {
    global busy
    if {![info exists busy($c)]} {return 1}
    foreach span $busy($c) {
        if {$lo < [lindex $span 1] + 0.5 && $hi > [lindex $span 0] - 0.5} {return 0}
    }
    return 1
}

proc track_y {net side} {
    global tracks track
    return [expr {([lindex [dict get $tracks $net] [expr {$side eq "right"}]] + 1) * $track}]
}

set reach [dict create]
set ordered {}
foreach pair $pairs {
    lassign [lindex $pair 0] net layer xlo xhi y
    set span [expr {abs($y - [track_y $net left])}]
    set choices [expr {int(floor($xhi / $column - 0.5)) - int(ceil($xlo / $column - 0.5))}]
    lappend ordered [list [expr {min($choices, 8)}] $span $pair]
}
set ordered [lsort -decreasing -real -index 1 $ordered]
set ordered [lsort -increasing -integer -index 0 $ordered]
foreach entry $ordered {
    set pair [lindex $entry 2]
    lassign $pair one two
    lassign $one net layer xlo xhi y toward draw
    set mnet [lindex $two 0]
    set mdraw [lindex $two 6]
    if {abs([lindex $two 2] + $xhi) > 0.001 || abs([lindex $two 4] - $y) > 0.001} {
        error "pin $net at [format %.2f $xlo] has no mirror image"
    }
    set yt [track_y $net left]
    set ym [track_y $mnet right]
    set lo [expr {min($y, $yt)}]; set hi [expr {max($y, $yt)}]
    set mlo [expr {min($y, $ym)}]; set mhi [expr {max($y, $ym)}]
    set first [expr {int(ceil($xlo / $column - 0.5))}]
    set last [expr {int(floor($xhi / $column - 0.5))}]
    if {$xhi - $xlo < 0.01} {
        set first [expr {int(round($xlo / $column - 0.5))}]
        set last $first
    }
    set centre [expr {($first + $last) / 2.0}]
    set candidates {}
    for {set i $first} {$i <= $last} {incr i} {
        if {$i < -2} {lappend candidates [list [expr {abs($i - $centre)}] $i]}
    }
    set done 0
    foreach candidate [lsort -real -index 0 $candidates] {
        set c [format %.3f [expr {([lindex $candidate 1] + 0.5) * $column}]]
        set mc [format %.3f [expr {-$c}]]
        if {[free $c $lo $hi] && [free $mc $mlo $mhi]} {
            lappend busy($c) [list $lo $hi]
            lappend busy($mc) [list $mlo $mhi]
            foreach {n cc tt hook} [list $net $c $yt $draw $mnet $mc $ym $mdraw] {
                if {$hook ne ""} {{*}$hook $cc}
                stack $layer $cc $y
                rect metal4 [expr {$cc - 0.15}] [expr {$y - $toward * 0.2}] [expr {$cc + 0.15}] [expr {$tt + $toward * 0.2}]
                square via3 $cc $tt 0.3
                dict lappend reach $n $cc
            }
            set done 1
            break
        }
    }
    if {!$done} {error "no free column for $net at [format %.2f $xlo]..[format %.2f $xhi], y [format %.2f $y]"}
}
puts "tafxc_core: [expr {2 * [llength $pairs]}] pins wired"

# Draw each track between its outermost stubs
dict for {net xs} $reach {
    set yl [track_y $net left]
    set yr [track_y $net right]
    # run a swapped pair over the same length, so that neither receiver's
    # net is shorter
    if {$yl != $yr} {set xs [concat $xs [dict get $reach [mirror_net $net]]]}
    set xs [lsort -real $xs]
    set x0 [expr {[lindex $xs 0] - 0.25}]
    set x1 [expr {[lindex $xs end] + 0.25}]
    if {$yl == $yr} {
        rect metal3 $x0 [expr {$yl - 0.15}] $x1 [expr {$yl + 0.15}]
    } elseif {$yl < $yr} {
        # cross upwards on metal2 just left of the centre line
        rect metal3 $x0 [expr {$yl - 0.15}] -0.2 [expr {$yl + 0.15}]
        rect metal2 -0.5 [expr {$yl - 0.15}] -0.2 [expr {$yr + 0.15}]
        square via2 -0.35 $yl 0.3
        square via2 -0.35 $yr 0.3
        rect metal3 -0.5 [expr {$yr - 0.15}] $x1 [expr {$yr + 0.15}]
    } else {
        # cross downwards on metal4 over the partner's jog
        rect metal3 $x0 [expr {$yl - 0.15}] -0.85 [expr {$yl + 0.15}]
        rect metal4 -1.2 [expr {$yl - 0.15}] 1.2 [expr {$yl + 0.15}]
        rect metal4 0.9 [expr {$yr - 0.15}] 1.2 [expr {$yl + 0.15}]
        square via3 -1.05 $yl 0.3
        square via3 1.05 $yr 0.3
        rect metal3 0.85 [expr {$yr - 0.15}] $x1 [expr {$yr + 0.15}]
    }
}

# ---------------------------------------------------------------------------
# Labels

proc label_track {net index} {
    global reach
    # put the label between two stubs of one half, off their vias
    set xs [lsort -real [dict get $reach $net]]
    set side [expr {[lindex $xs [expr {[llength $xs] / 2}]] < 0 ? "left" : "right"}]
    set half {}
    foreach x $xs {
        if {($x < 0) == ($side eq "left")} {lappend half $x}
    }
    set k [expr {[llength $half] / 2}]
    if {[llength $half] > 1} {
        set x [expr {([lindex $half [expr {$k - 1}]] + [lindex $half $k]) / 2.0}]
    } else {
        set x [expr {$half + ($half < 0 ? 0.35 : -0.35)}]
    }
    set yt [track_y $net $side]
    box values [on_grid [expr {$x - 0.1}]]um [on_grid [expr {$yt - 0.1}]]um [on_grid [expr {$x + 0.1}]]um [on_grid [expr {$yt + 0.1}]]um
    label $net c metal3
    if {$index > 0} {port make $index}
}

set index 1
foreach net $ports {
    label_track $net $index
    incr index
}
foreach net $probes {label_track $net 0}

# ---------------------------------------------------------------------------
# Output

select top cell
puts "tafxc_core: bounding box [box values]"
save tafxc_core
gds write tafxc_core.gds

# Copy pSD to EXTBlock (111/0) in every rppd cell, because Magic leaves
# EXTBlock out of its GDS and the rppd is then no device
set fix {
import sys, klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
body, psd, block = (layout.layer(n, 0) for n in (128, 14, 111))
for cell in layout.each_cell():
    if not cell.shapes(body).is_empty():
        region = db.Region(cell.shapes(psd))
        if region.is_empty():
            region = db.Region(cell.shapes(body)).sized(180)
        cell.shapes(block).insert(region.merged())
layout.write(sys.argv[1])
}
exec $env(PYTHON_EXE) -c $fix tafxc_core.gds

# Write the schematic for LVS without the estimated wire loads, which the
# drawn core replaces with its own extracted capacitance
set out [open tafxc_core.lvs.spice w]
foreach path {../../spice/tafxc_core.spice ../tafxc_lnta.spice ../tafxc_mixer.spice} {
    set file [open $path]
    foreach line [split [read $file] \n] {
        if {![regexp -nocase {cparasitic} $line]} {puts $out $line}
    }
    close $file
}
close $out
puts "tafxc_core: wrote tafxc_core.lvs.spice"
puts "tafxc_core: wrote tafxc_core.mag and tafxc_core.gds"
quit -noprompt
