namespace eval weights {
    variable home [file dirname [file normalize [info script]]]
    variable keys {N M r p q units termination}
}

# READING

proc weights::fail {message} {
    return -code error -errorcode {WEIGHTS} $message
}

# Decimal only, because expr would read 010 as octal and 0x10 as hex.
proc weights::integer {value what} {
    if {![regexp {^-?[0-9]+$} $value]} {
        fail "$what is not an integer: '$value'"
    }
    scan $value %d number
    return $number
}

proc weights::integers {values count what} {
    if {![string is list $values]} {
        fail "$what is not a list: '$values'"
    }
    if {[llength $values] != $count} {
        fail "$what has [llength $values] values, M is $count"
    }
    set k 0
    lmap value $values {integer $value "$what\([incr k])"}
}

proc weights::read {path} {
    variable keys
    if {![file isfile $path]} {
        fail "set file not found: $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    # comments
    set body [join [lmap line [split $text \n] {
        expr {[string match #* [string trimleft $line]] ? "" : $line}
    }] \n]
    if {[catch {llength $body} count] || $count % 2} {
        fail "$path: not a list of keys and values"
    }
    set found [dict create]
    foreach {key value} $body {
        if {$key ni $keys} {
            fail "$path: unknown key '$key'"
        }
        if {[dict exists $found $key]} {
            fail "$path: key '$key' given twice"
        }
        dict set found $key $value
    }
    foreach key {N M r p q} {
        if {![dict exists $found $key]} {
            fail "$path: missing key '$key'"
        }
    }

    # numbers
    if {[catch {
        set result [dict create file $path]
        foreach key {N M r} {
            dict set result $key [integer [dict get $found $key] $key]
        }
        set N [dict get $result N]
        set M [dict get $result M]
        if {$N < 1 || $M < $N} {
            fail "N = $N and M = $M, need 1 <= N <= M"
        }
        dict set result p [integers [dict get $found p] $M p]
        dict set result q [integers [dict get $found q] $M q]
        set k 0
        foreach value [dict get $result p] {
            incr k
            if {$value < 1} {
                fail "p($k) = $value, must be 1 or more"
            }
        }
        set cdac [lmap key {units termination} {dict exists $found $key}]
        if {$cdac eq {1 0} || $cdac eq {0 1}} {
            fail "a CDAC set needs both units and termination"
        }
        if {$cdac eq {1 1}} {
            foreach key {units termination} {
                dict set result $key [integer [dict get $found $key] $key]
            }
        }
    } message options]} {
        if {[dict get $options -errorcode] ne {WEIGHTS}} {
            return -options $options $message
        }
        fail "$path: $message"
    }
    return $result
}

# CHECKS

# Eq. (5). q(M) has no term and is taken as 0, as Table 1 prints it.
proc weights::redundancy {p} {
    set M [llength $p]
    set tail 0
    set q {0}
    for {set k [expr {$M - 1}]} {$k >= 1} {incr k -1} {
        set next [lindex $p $k]
        set q [linsert $q 0 [expr {-$next + 1 + $tail}]]
        incr tail $next
    }
    return $q
}

# "a + b", or "a - b" for a negative b
proc weights::plus {a b} {
    expr {$b < 0 ? "$a - [expr {-$b}]" : "$a + $b"}
}

# Sum over k = 1..M-1 of 2^k q(k), the left-hand term of Eq. (6)
proc weights::weighted {q} {
    set sum 0
    for {set k 1} {$k < [llength $q]} {incr k} {
        incr sum [expr {2 ** $k * [lindex $q $k-1]}]
    }
    return $sum
}

proc weights::check {weightset} {
    dict with weightset {}
    set messages {}
    set sum [tcl::mathop::+ {*}$p]

    set half [expr {2 ** ($N - 1)}]
    if {[lindex $p 0] != $half} {
        lappend messages "Eq. (3): p(1) = [lindex $p 0] != 2^(N-1) = $half"
    }

    set full [expr {2 ** $N - 1}]
    if {$sum != $full + $r} {
        lappend messages "Eq. (4): sum of p(k) = $sum != 2^N - 1 + r = [plus $full $r]"
    }

    # Eq. (6) takes the declared r. With r from Eq. (4) it is an identity
    # once Eq. (3) holds, and could not fail.
    set recomputed [redundancy $p]
    set weighted [weighted $recomputed]
    set target [expr {2 ** $M - 2 ** $N}]
    if {$weighted + 2 * $r != $target} {
        lappend messages "Eq. (6): [plus $weighted [expr {2 * $r}]] != $target\
            (sum of 2^k q(k) plus 2r against 2^M - 2^N)"
    }

    set k 0
    foreach value $recomputed declared $q {
        incr k
        if {$value < 0} {
            lappend messages "Eq. (5): q($k) = $value is negative"
        }
        if {$value != $declared} {
            lappend messages "Eq. (5): q($k) = $value recomputed, $declared declared"
        }
    }

    if {[info exists units]} {
        if {$sum + $termination != $units} {
            lappend messages "unit count: sum of p(k) + termination =\
                $sum + $termination != $units units"
        }
    }
    return $messages
}

# Read and check, for generators. Every failing check is in the error.
proc weights::load {path} {
    set weightset [read $path]
    set messages [check $weightset]
    if {[llength $messages]} {
        fail "$path: [join $messages "\n$path: "]"
    }
    return $weightset
}

proc weights::design {} {
    variable home
    return [load [file join $home sets g10m12.tcl]]
}
