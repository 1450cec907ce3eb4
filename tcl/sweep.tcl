# Sweep file reading

namespace eval sweep {
    namespace export read_lines data_lines is_decimal

    # Plain decimals only. A leading zero before another digit is refused
    # because Tcl reads 017 as octal 15.
    variable decimal_pattern {^[-+]?((0|[1-9][0-9]*)(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable largest 1.7976931348623157e308
}

# Read the lines of a file
#
# The error starts with prefix, so that it names the proc that wanted the file.
proc sweep::read_lines {path prefix} {
    if {![file readable $path]} {
        error "$prefix: sweep file $path is missing or unreadable"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

# Read the data lines of a file
#
# Blank lines and lines starting with # are skipped. Each other line gives a
# list of its line number, its trimmed text and its words.
proc sweep::data_lines {path prefix} {
    set result {}
    set number 0
    foreach line [read_lines $path $prefix] {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} {
            continue
        }
        lappend result [list $number $text [regexp -all -inline {\S+} $text]]
    }
    return $result
}

# Tell whether a word is a finite decimal number
#
# Hex, octal, binary, NaN and Inf all pass string is double, and 1e400 passes
# it as Inf. Once a word is accepted here, expr double() gives its value.
proc sweep::is_decimal {word} {
    variable decimal_pattern
    variable largest

    if {![regexp $decimal_pattern $word]} {
        return 0
    }
    if {[catch {expr {abs(double($word)) <= $largest}} finite]} {
        return 0
    }
    return $finite
}
