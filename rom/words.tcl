source [file join [file dirname [file dirname [file normalize [info script]]]] design ratio.tcl]

namespace eval rom {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable words 16
    variable bits 12
    variable rows 8
    variable bitlines 24
}

# the 16 words of a contents file as integers, word 0 first
proc rom::read_words {path} {
    variable words
    set text [ratio::read_text $path "contents file"]

    set result {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[string index $line 0] eq "#"} {
            if {[llength $result] > 0} {
                error "$path line $number: comment after the first word"
            }
            continue
        }
        if {![regexp {^[0-9A-F]{3}$} $line]} {
            error "$path line $number: \"$line\" is not three hex digits in upper case"
        }
        lappend result [scan $line %x]
    }
    if {[llength $result] != $words} {
        error "$path holds [llength $result] words, not $words"
    }
    return $result
}

# row and bitline of bit b of word w
proc rom::site {word bit} {
    return [list [expr {$word >> 1}] [expr {2 * $bit + ($word & 1)}]]
}

# stored bits as a list of rows, each a list over the bitlines
proc rom::grid {words} {
    variable rows
    variable bitlines
    set grid {}
    for {set row 0} {$row < $rows} {incr row} {
        set line {}
        for {set bitline 0} {$bitline < $bitlines} {incr bitline} {
            set word [expr {2 * $row + ($bitline & 1)}]
            lappend line [expr {([lindex $words $word] >> ($bitline >> 1)) & 1}]
        }
        lappend grid $line
    }
    return $grid
}
