package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] slokara-raw-[pid]]
file mkdir $scratch
source [file join $root meas raw.tcl]

proc numbers {values} {
    lmap value $values {expr {double($value)}}
}

proc scratch_file {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# hand-written plots
test raw-real "a real plot reads back exactly" -body {
    set plot [raw_read [file join $cases real.raw]]
    list [dict get $plot kind] [dict get $plot points] [dict get $plot names] \
        [numbers [raw_vector $plot time]] [numbers [raw_vector $plot v(in)]] \
        [numbers [raw_vector $plot i(vcc)]]
} -result {real 3 {time v(in) i(vcc)} {0.0 1e-12 2e-12} {0.0 0.5 -1.25} {0.0015 -0.002 0.00325}}

test raw-complex "a complex plot reads back exactly, re before im" -body {
    set plot [raw_read [file join $cases complex.raw]]
    list [dict get $plot kind] [numbers [raw_real $plot frequency]] \
        [lmap value [raw_vector $plot v(out)] {numbers $value}]
} -result {complex {40000000000.0 45000000000.0} {{0.125 -3.0} {-0.75 0.25}}}

test raw-case "vector names match without regard to case" -body {
    numbers [raw_vector [raw_read [file join $cases real.raw]] V(IN)]
} -result {0.0 0.5 -1.25}

test raw-typed "a typed let vector written as v(name) or i(name) is found by its bare name" -setup {
    set path [file join $scratch typed.raw]
    raw_write $path typed {Transient Analysis} {time v(vcc) i(icc) v(x) i(x)} {{0 1} {1.5 1.4} {0.02 0.03} {1 2} {3 4}}
} -body {
    set plot [raw_read $path]
    list [numbers [raw_vector $plot vcc]] [numbers [raw_vector $plot icc]] [catch {raw_vector $plot x} message] $message
} -result {{1.5 1.4} {0.02 0.03} 1 {typed.raw: vector x is ambiguous (v(x), i(x))}}

test raw-round-trip "what raw_write writes, raw_read reads" -setup {
    set path [file join $scratch round.raw]
} -body {
    raw_write $path round {AC Analysis} {frequency vd1} {{{45e9 0} {46e9 0}} {{1.5 -2.25} {0.001 3e3}}} complex
    set plot [raw_read $path]
    lmap value [raw_vector $plot vd1] {numbers $value}
} -result {{1.5 -2.25} {0.001 3000.0}}

# refused inputs
test raw-garbled "a garbled file fails" -body {
    raw_read [file join $cases garbled.raw]
} -returnCodes error -match glob -result {garbled.raw: point 1 of vout is not a number*}

test raw-missing "a missing file fails" -body {
    raw_read [file join $cases absent.raw]
} -returnCodes error -match glob -result {absent.raw: no such raw file*}

test raw-truncated "a truncated file fails" -body {
    raw_read [file join $cases truncated.raw]
} -returnCodes error -match glob -result {truncated.raw: truncated at point 2 of 4}

test raw-cut "a file cut inside its header fails" -setup {
    set channel [open [file join $cases real.raw]]
    set text [read $channel]
    close $channel
    set path [scratch_file cut.raw [string range $text 0 [string first Variables: $text]+11]]
} -body {
    raw_read $path
} -returnCodes error -match glob -result {cut.raw: no Values: line*}

test raw-second-plot "a second plot in the same file fails" -setup {
    set channel [open [file join $cases real.raw]]
    set text [read $channel]
    close $channel
    set path [scratch_file twice.raw $text$text]
} -body {
    raw_read $path
} -returnCodes error -result {twice.raw: text after the last of 3 points (one plot a file is supported)}

test raw-binary "a binary raw file fails" -setup {
    set path [scratch_file binary.raw "Title: x\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\nBinary:\n"]
} -body {
    raw_read $path
} -returnCodes error -result {binary.raw: binary raw file, the deck must set filetype=ascii}

test raw-count "a variable count that does not match fails" -body {
    raw_read [file join $cases count.raw]
} -returnCodes error -result {count.raw: header announces 3 variables but lists 2}

test raw-number "a non-numeric value fails" -body {
    raw_read [file join $cases nonnumeric.raw]
} -returnCodes error -result {nonnumeric.raw: point 0 of vout is not a number: 'nan'}

test raw-vector "a vector that is not there fails" -body {
    raw_vector [raw_read [file join $cases real.raw]] vout
} -returnCodes error -result {real.raw: no vector vout (it holds time, v(in), i(vcc))}

test raw-kind "a real plot is refused where a complex one is expected" -body {
    raw_expect [raw_read [file join $cases real.raw]] complex
} -returnCodes error -match glob -result {real.raw: Transient Analysis is a real plot, expected complex}

cleanupTests
file delete -force $scratch
