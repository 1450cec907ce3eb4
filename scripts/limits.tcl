# Sign-off configuration reading

namespace eval limits {
    namespace export read_toml read_config limit_text
}

# Read a TOML subset
# Only what the sign-off files use is read: [[array]] and [table] headers, and
# one-line keys holding a string, a number, a boolean, an array or an inline table.
proc limits::toml_value {text} {
    set text [string trim $text]
    if {[regexp {^"((?:[^"\\]|\\.)*)"} $text -> string]} {
        return [subst -nocommands -novariables $string]
    }
    if {[string index $text 0] eq "\["} {
        set items {}
        foreach {-> quoted bare} [regexp -all -inline {"([^"]*)"|([-+0-9.eE]+)} $text] {
            lappend items [expr {$quoted ne "" ? $quoted : $bare}]
        }
        return $items
    }
    if {[string index $text 0] eq "\{"} {
        regexp {^\{[^\}]*\}} $text text
        return $text
    }
    regsub {\s*#.*$} $text {} text
    return $text
}

proc limits::read_toml {path} {
    set top [dict create]
    set records {}
    set current ""
    set line_number 0
    if {[catch {open $path r} channel]} {
        error "cannot read configuration $path: $channel"
    }
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[([\w.]+)\]\]} $line -> kind]} {
            if {$current ne ""} {
                lappend records $current
            }
            set current [dict create _kind $kind _file $path]
            continue
        }
        if {[regexp {^\[([\w.]+)\]} $line -> table]} {
            if {$current ne ""} {
                lappend records $current
            }
            set current [dict create _kind $table _file $path]
            continue
        }
        if {![regexp {^([\w-]+)\s*=\s*(.*)$} $line -> key text]} {
            error "$path:$line_number: cannot read \"$line\""
        }
        if {$current eq ""} {
            dict set top $key [toml_value $text]
        } else {
            dict set current $key [toml_value $text]
        }
    }
    if {$current ne ""} {
        lappend records $current
    }
    return [list $top $records]
}

# Follow the includes
proc limits::read_config {path} {
    lassign [read_toml $path] top records
    if {[dict exists $top include]} {
        foreach included [dict get $top include] {
            lappend records {*}[read_config $included]
        }
    }
    return $records
}

# Write a row's bounds
proc limits::limit_text {row} {
    set parts {}
    if {[dict exists $row min]} {
        lappend parts "at least [dict get $row min]"
    }
    if {[dict exists $row max]} {
        lappend parts "at most [dict get $row max]"
    }
    return [join $parts ", "]
}
