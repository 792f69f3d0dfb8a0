# ============================================================================
#  test_lef.tcl    LEF abstract text of a cell
# ============================================================================

proc pair {} {
    return [jeml::source::read [repo_path tests cases ecl_pair_1.tcl]]
}

# {layer {x0 y0 x1 y1}} of every OBS rectangle in a LEF file.
proc obstructions_of {text} {
    set found {}
    set inside 0
    foreach line [split $text \n] {
        if {[string trim $line] eq "OBS"} {
            set inside 1
        } elseif {$inside && [regexp {^\s*LAYER (\S+) ;} $line -> layer]} {
            continue
        } elseif {$inside && [regexp {^\s*RECT (\S+) (\S+) (\S+) (\S+) ;} $line -> x0 y0 x1 y1]} {
            lappend found [list $layer [list $x0 $y0 $x1 $y1]]
        } elseif {$inside} {
            break
        }
    }
    return $found
}

proc pin_block {text net} {
    set lines [split $text \n]
    set first [lsearch -exact $lines "  PIN $net"]
    set last [lsearch -exact $lines "  END $net"]
    if {$first < 0 || $last < $first} {
        error "no PIN $net block"
    }
    return [lrange $lines $first $last]
}

# ---- committed abstract ----------------------------------------------------------

# The committed LEF, written again from its own obstructions, must come back
# unchanged: pins, rails, size and order all follow from the source.
check lef/buf-matches-committed {
    set committed [read_text [repo_path lef ecl_buf_1.lef]]
    set obstructions [obstructions_of $committed]
    expect_true {[llength $obstructions] > 0} "obstructions in lef/ecl_buf_1.lef"
    set cell [jeml::source::read [repo_path cells ecl_buf_1.tcl]]
    expect_equal [jeml::lef::text $cell $obstructions] $committed "ecl_buf_1 LEF"
}

# ---- pair abstract ---------------------------------------------------------------

check lef/pair-header {
    set lines [split [jeml::lef::text [pair] {}] \n]
    expect_equal [lrange $lines 0 10] [list \
        "VERSION 5.7 ;" \
        "BUSBITCHARS \"\[\]\" ;" \
        "DIVIDERCHAR \"/\" ;" \
        "" \
        "MACRO ecl_pair_1" \
        "  CLASS CORE ;" \
        "  ORIGIN 0 0 ;" \
        "  FOREIGN ecl_pair_1 0 0 ;" \
        "  SIZE 19.200 BY 25.20 ;" \
        "  SYMMETRY X ;" \
        "  SITE ecl_site ;"]
    expect_equal [lrange $lines end-3 end] [list "END ecl_pair_1" "" "END LIBRARY" ""]
}

check lef/pair-signal-pin {
    expect_equal [pin_block [jeml::lef::text [pair] {}] Y_N] [list \
        "  PIN Y_N" \
        "    DIRECTION OUTPUT ;" \
        "    USE SIGNAL ;" \
        "    PORT" \
        "      LAYER Metal2 ;" \
        "        RECT 18.620 10.080 18.820 15.120 ;" \
        "    END" \
        "  END Y_N"]
}

check lef/pair-rails {
    set text [jeml::lef::text [pair] {}]
    expect_equal [pin_block $text VEE] [list \
        "  PIN VEE" \
        "    DIRECTION INOUT ;" \
        "    USE GROUND ;" \
        "    SHAPE ABUTMENT ;" \
        "    PORT" \
        "      LAYER Metal1 ;" \
        "        RECT 0.000 -1.000 19.200 1.000 ;" \
        "    END" \
        "  END VEE"]
    expect_contains "    USE POWER ;" [pin_block $text VCC]
    expect_contains "        RECT 0.000 24.200 19.200 26.200 ;" [pin_block $text VCC]
}

check lef/pair-bias-tracks {
    set text [jeml::lef::text [pair] {}]
    foreach {net rect} {VCS {0.000 3.060 19.200 3.660} VREF {0.000 3.900 19.200 4.500}} {
        set block [pin_block $text $net]
        expect_contains "    DIRECTION INPUT ;" $block "PIN $net"
        expect_contains "    USE ANALOG ;" $block "PIN $net"
        expect_contains "      LAYER Metal3 ;" $block "PIN $net"
        expect_contains "        RECT $rect ;" $block "PIN $net"
    }
}

check lef/pin-order {
    set text [jeml::lef::text [pair] {}]
    expect_equal [regexp -all -inline -line {^  PIN \S+$} $text] \
        {{  PIN Y} {  PIN Y_N} {  PIN A} {  PIN A_N} {  PIN VCC} {  PIN VEE} {  PIN VCS} {  PIN VREF}}
}

# A layer name is written once for each run of its rectangles.
check lef/obstruction-layers {
    set obstructions {
        {Metal1 {0 0 1 1}}
        {Metal1 {2 0 3 1.5}}
        {Metal2 {0.25 5 4 5.4}}
        {Metal1 {6 6 7 7}}
    }
    set lines [split [jeml::lef::text [pair] $obstructions] \n]
    set first [lsearch -exact $lines "  OBS"]
    expect_equal [lrange $lines $first $first+8] [list \
        "  OBS" \
        "    LAYER Metal1 ;" \
        "      RECT 0.000 0.000 1.000 1.000 ;" \
        "      RECT 2.000 0.000 3.000 1.500 ;" \
        "    LAYER Metal2 ;" \
        "      RECT 0.250 5.000 4.000 5.400 ;" \
        "    LAYER Metal1 ;" \
        "      RECT 6.000 6.000 7.000 7.000 ;" \
        "  END"]
}

check lef/pin-shapes {
    set shapes [jeml::lef::pin_shapes [pair]]
    expect_equal [lindex $shapes 0] {Y Metal2 {18.140 10.08 18.340 15.12}}
    expect_equal [lindex $shapes 4] {VCC Metal1 {0 24.200 19.200 26.200}}
    expect_equal [lindex $shapes 7] {VREF Metal3 {0 3.900 19.200 4.500}}
}

# The row's bias cell drives VCS and VREF, so the pins point out of it.
check lef/driven-bias-output {
    set cell [pair]
    dict set cell drives {VCS}
    set text [jeml::lef::text $cell {}]
    expect_contains "    DIRECTION OUTPUT ;" [pin_block $text VCS] "PIN VCS"
    expect_contains "    DIRECTION INPUT ;" [pin_block $text VREF] "PIN VREF"
}
