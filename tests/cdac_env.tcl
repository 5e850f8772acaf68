# Inputs that signoff gives a cdac command bench, made here for the tests
# and for runs by hand: the header of a corner, .spiceinit and the variables.

namespace eval ::cdac_env {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    variable corners {
        tt      {process tt vdd 1.8 temp 27 passives typ}
        ss_cold {process ss vdd 1.62 temp -40 passives high}
        ff_hot  {process ff vdd 1.98 temp 125 passives low}
    }
}

# The kit section written out as signoff does, with the passive corner swapped in.
proc ::cdac_env::header {path corner {seed ""}} {
    variable pdk
    variable corners
    set setting [dict get $corners $corner]
    set library [file join $pdk sky130A libs.tech combined sky130.lib.spice]
    set file [open $library]
    set text [read $file]
    close $file
    set section [dict get $setting process][expr {$seed eq "" ? "" : "_mm"}]
    set start [string first "\n.lib $section\n" $text]
    if {$start < 0} {
        error "no section $section in $library"
    }
    set body [string range $text $start [string first "\n.endl" $text $start]]
    set passives [dict get $setting passives]
    if {$passives ne "typ"} {
        set body [string map [list res_nom res_$passives cap_nom cap_$passives \
            res_typical__cap_typical res_${passives}__cap_$passives] $body]
    }
    set lines [list "* $corner"]
    foreach line [split $body \n] {
        if {[regexp {^\.include\s+(\S+)} $line -> name]} {
            lappend lines ".include [file join [file dirname $library] $name]"
        } elseif {[string match .* $line] && ![string match .lib* $line]} {
            lappend lines $line
        }
    }
    lappend lines ".option seed=[expr {$seed eq "" ? 1 : $seed}] klu" ".temp [dict get $setting temp]" \
        ".param vdd=[dict get $setting vdd]"
    set file [open $path w]
    puts $file [join $lines \n]
    close $file
    return $path
}

# Folder, header, .spiceinit and environment of one run.
proc ::cdac_env::prepare {folder corner netlist {seed ""}} {
    variable corners
    file mkdir $folder
    set init [open [file join $folder .spiceinit] w]
    puts $init "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $init
    dict create SIGNOFF_HEADER [header [file join $folder header.spice] $corner $seed] \
        SIGNOFF_NETLIST [file normalize $netlist] SIGNOFF_DIR [file normalize $folder] \
        SIGNOFF_VDD [dict get $corners $corner vdd] SIGNOFF_CORNER $corner SIGNOFF_SEED $seed \
        SPICE_USERINIT_DIR [file normalize $folder]
}

# Runs the command as signoff would, with ngspice replaced by a script that
# prints a stored output when one is given. Returns {exit-status output}.
proc ::cdac_env::command {bench folder netlist {output ""} {corner tt}} {
    variable root
    file delete -force $folder
    set settings [::cdac_env::prepare $folder $corner $netlist]
    # env entries are set and restored one by one, since array unset ::env
    # stops later changes from reaching child processes
    set saved [dict create]
    foreach key [list PATH {*}[dict keys $settings]] {
        dict set saved $key [expr {[info exists ::env($key)] ? [list $::env($key)] : {}}]
    }
    try {
        dict for {key value} $settings {
            set ::env($key) $value
        }
        if {$output ne ""} {
            set bin [file join $folder bin]
            file mkdir $bin
            set fake [open [file join $bin ngspice] w]
            puts $fake "#!/bin/sh\ncat '$output'"
            close $fake
            file attributes [file join $bin ngspice] -permissions 0755
            set ::env(PATH) $bin:$::env(PATH)
        }
        set status [catch {exec tclsh [file join $root benches $bench.tcl] 2>@1} text]
    } finally {
        dict for {key value} $saved {
            if {[llength $value] == 0} {
                unset -nocomplain ::env($key)
            } else {
                set ::env($key) [lindex $value 0]
            }
        }
    }
    list $status $text
}
