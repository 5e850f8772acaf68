package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root weights]
package require weights

set design [weights::read [file join $root weights sets g10m12.tcl]]
set example [weights::read [file join $root weights sets example3.tcl]]

proc case_file {name} {
    file join $::root tests cases $name
}

proc read_error {path} {
    list [catch {weights::read $path} message] $message
}

# Reads a set from text, then checks it. The file name is left out of the
# message.
proc read_text {text} {
    set path [makeFile $text weights_set.tcl]
    if {[catch {weights::read $path} result]} {
        set outcome [list 1 [string map [list "$path: " ""] $result]]
    } else {
        set outcome [list 0 [weights::check $result]]
    }
    removeFile weights_set.tcl
    return $outcome
}

# TABLE 1 AND EXAMPLE 3

test weights-table1-q {Eq. (5) gives the generalized 10-bit 12-step q(k) of Table 1} {
    weights::redundancy {512 246 113 65 37 21 13 7 4 2 2 1}
} {20 40 23 14 9 4 3 2 2 0 0 0}

test weights-design-set {the design set reads as declared and passes every check} {
    list [dict get $design p] [dict get $design q] [dict get $design r] \
        [dict get $design units] [dict get $design termination] [weights::check $design]
} {{512 246 113 65 37 21 13 7 4 2 2 1} {20 40 23 14 9 4 3 2 2 0 0 0} 0 1024 1 {}}

test weights-design-load {generators get the design set through weights::design} {
    dict get [weights::design] p
} {512 246 113 65 37 21 13 7 4 2 2 1}

test weights-example3 {Example 3 recomputes q = 2 1 1 1 0 0 and passes} {
    list [weights::redundancy [dict get $example p]] [weights::check $example]
} {{2 1 1 1 0 0} {}}

# CHECK LIMITS

# Eq. (3), (4) and (6) are tied by the Appendix identity, so an error in one
# of them always shows in a second.
test weights-eq3-past {p(1) one above 2^(N-1)} {
    weights::check [dict replace $example p {17 7 4 2 1 1}]
} {{Eq. (3): p(1) = 17 != 2^(N-1) = 16} {Eq. (4): sum of p(k) = 32 != 2^N - 1 + r = 31 + 0}}

test weights-eq3-below {p(1) one below 2^(N-1)} {
    weights::check [dict replace $example p {15 7 4 2 1 1}]
} {{Eq. (3): p(1) = 15 != 2^(N-1) = 16} {Eq. (4): sum of p(k) = 30 != 2^N - 1 + r = 31 + 0}}

test weights-eq4-past {declared r one above the sum of p(k)} {
    weights::check [dict replace $example r 1]
} {{Eq. (4): sum of p(k) = 31 != 2^N - 1 + r = 31 + 1} {Eq. (6): 32 + 2 != 32 (sum of 2^k q(k) plus 2r against 2^M - 2^N)}}

test weights-eq4-below {declared r one below the sum of p(k)} {
    weights::check [dict replace $example r -1]
} {{Eq. (4): sum of p(k) = 31 != 2^N - 1 + r = 31 - 1} {Eq. (6): 32 - 2 != 32 (sum of 2^k q(k) plus 2r against 2^M - 2^N)}}

test weights-eq6-declared-r {p(4) = 75 with the declared r = 0 fails Eq. (6)} {
    set messages [weights::check [dict replace $design p {512 246 113 75 37 21 13 7 4 2 2 1}]]
    lsearch -inline -glob $messages {Eq. (6):*}
} {Eq. (6): 3052 + 0 != 3072 (sum of 2^k q(k) plus 2r against 2^M - 2^N)}

test weights-eq6-past {p(4) one above the table with the declared r = 0} {
    set messages [weights::check [dict replace $design p {512 246 113 66 37 21 13 7 4 2 2 1}]]
    lsearch -inline -glob $messages {Eq. (6):*}
} {Eq. (6): 3070 + 0 != 3072 (sum of 2^k q(k) plus 2r against 2^M - 2^N)}

test weights-q-negative-past {a recomputed q(1) of -1 fails, alone} {
    weights::check [dict replace $example p {16 9 4 1 1 1} q {-1 0 2 1 0 0} r 1]
} {{Eq. (5): q(1) = -1 is negative}}

test weights-q-zero {a recomputed q(k) of 0 passes} {
    weights::check [dict replace $example p {16 8 4 1 1 1} q {0 0 2 1 0 0} r 0]
} {}

test weights-q-declared-past {declared q(2) one above the recomputed one} {
    weights::check [dict replace $example q {2 2 1 1 0 0}]
} {{Eq. (5): q(2) = 1 recomputed, 2 declared}}

test weights-q-last-declared {a declared q(M) other than 0 fails} {
    weights::check [dict replace $example q {2 1 1 1 0 1}]
} {{Eq. (5): q(6) = 0 recomputed, 1 declared}}

test weights-units-past {one unit more than the weights and termination need} {
    weights::check [dict replace $design units 1025]
} {{unit count: sum of p(k) + termination = 1023 + 1 != 1025 units}}

test weights-units-short {one unit fewer than the weights and termination need} {
    weights::check [dict replace $design units 1023]
} {{unit count: sum of p(k) + termination = 1023 + 1 != 1023 units}}

test weights-termination-missing {no termination unit} {
    weights::check [dict replace $design termination 0]
} {{unit count: sum of p(k) + termination = 1023 + 0 != 1024 units}}

# SET FILES

test weights-file-missing {a missing set file} {
    read_error [case_file weights_no_such_set.tcl]
} [list 1 "set file not found: [case_file weights_no_such_set.tcl]"]

test weights-file-empty {an empty set file} {
    read_error [case_file weights_empty.tcl]
} [list 1 "[case_file weights_empty.tcl]: missing key 'N'"]

test weights-file-brace {an unbalanced brace} {
    read_error [case_file weights_garbled_brace.tcl]
} [list 1 "[case_file weights_garbled_brace.tcl]: not a list of keys and values"]

test weights-file-letter {a letter among the weights} {
    read_error [case_file weights_non_numeric.tcl]
} [list 1 "[case_file weights_non_numeric.tcl]: p(5) is not an integer: 'l'"]

test weights-file-hex {a hexadecimal q(k)} {
    read_error [case_file weights_hex.tcl]
} [list 1 "[case_file weights_hex.tcl]: q(3) is not an integer: '0x1'"]

test weights-file-fraction {a fractional N} {
    read_error [case_file weights_fraction.tcl]
} [list 1 "[case_file weights_fraction.tcl]: N is not an integer: '5.0'"]

test weights-file-missing-key {no q(k)} {
    read_error [case_file weights_missing_q.tcl]
} [list 1 "[case_file weights_missing_q.tcl]: missing key 'q'"]

test weights-file-short {five weights for six steps} {
    read_error [case_file weights_short_p.tcl]
} [list 1 "[case_file weights_short_p.tcl]: p has 5 values, M is 6"]

test weights-file-unknown {an unknown key} {
    read_error [case_file weights_unknown_key.tcl]
} [list 1 "[case_file weights_unknown_key.tcl]: unknown key 'over_range'"]

test weights-file-twice {a key given twice} {
    read_error [case_file weights_twice.tcl]
} [list 1 "[case_file weights_twice.tcl]: key 'r' given twice"]

test weights-file-cdac-half {units without termination} {
    read_error [case_file weights_units_alone.tcl]
} [list 1 "[case_file weights_units_alone.tcl]: a CDAC set needs both units and termination"]

test weights-file-zero-weight {a weight of 0} {
    read_error [case_file weights_zero_weight.tcl]
} [list 1 "[case_file weights_zero_weight.tcl]: p(5) = 0, must be 1 or more"]

# A one-step 1-bit set is the smallest that reads.
test weights-file-n-range {N of 0 fails, N of 1 reads} {
    list [read_text "N 0\nM 1\nr 0\np {1}\nq {0}"] [read_text "N 1\nM 1\nr 0\np {1}\nq {0}"]
} {{1 {N = 0 and M = 1, need 1 <= N <= M}} {0 {}}}

test weights-file-m-range {M one below N fails, M equal to N reads} {
    list [read_text "N 5\nM 4\nr 0\np {16 8 4 2}\nq {0 0 0 0}"] \
        [read_text "N 5\nM 5\nr 0\np {16 8 4 2 1}\nq {0 0 0 0 0}"]
} {{1 {N = 5 and M = 4, need 1 <= N <= M}} {0 {}}}

# CHECK COMMAND

proc run_check {args} {
    set status [catch {exec tclsh [file join $::root weights check.tcl] {*}$args} output]
    list $status $output
}

test weights-command-pass {the check command passes the design set} {
    run_check [file join $root weights sets g10m12.tcl]
} [list 0 "PASS [file join $root weights sets g10m12.tcl]"]

test weights-command-garbled {the check command fails a garbled file} {
    run_check [case_file weights_garbled_brace.tcl]
} [list 1 "FAIL [case_file weights_garbled_brace.tcl]: not a list of keys and values\nchild process exited abnormally"]

# The fault is applied to a copy, as the fault check does.
test weights-fault-p4-75 {the p(4) = 75 patch makes the check command fail on Eq. (6)} -setup {
    set copy [makeDirectory weights_fault]
    file delete -force $copy
    file mkdir $copy
    file copy [file join $root weights] $copy
} -body {
    exec patch -s -p1 -d $copy < [file join $root tests faults weights_p4_75.patch]
    set status [catch {
        exec tclsh [file join $copy weights check.tcl] [file join $copy weights sets g10m12.tcl]
    } output]
    list $status [string match "*Eq. (6): 3052 + 0 != 3072*" $output]
} -cleanup {
    file delete -force $copy
} -result {1 1}

cleanupTests
