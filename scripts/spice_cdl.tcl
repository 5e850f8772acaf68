# Writes the CDL view of a cell's SPICE schematic for the ihp-sg13g2 KLayout
# LVS deck. Called as: tclsh scripts/spice_cdl.tcl SCHEMATIC OUT
# Sub-cells that the schematic places are read from NAME.spice beside it.

namespace eval ::cdl {
    # kit device: element letter, terminals, parameters (the first two needed)
    variable devices {
        sg13_lv_nmos {element M terminals {d g s b} parameters {w l ng m}}
        sg13_lv_pmos {element M terminals {d g s b} parameters {w l ng m}}
        sg13_hv_nmos {element M terminals {d g s b} parameters {w l ng m}}
        sg13_hv_pmos {element M terminals {d g s b} parameters {w l ng m}}
        cap_cmim     {element C terminals {plus minus} parameters {w l m}}
    }
    # The deck extracts no MiM whose plates are on one net, such as a
    # dummy unit tied to vss, so such a unit is left out of the CDL too.
    variable shorted_left_out {cap_cmim}
    variable scales {t 1e12 g 1e9 meg 1e6 k 1e3 {} 1 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
}

# A SPICE number with an optional scale suffix, in SI units
proc ::cdl::number {text} {
    variable scales
    if {![regexp -nocase {^((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf]?)$} $text -> mantissa suffix]} {
        error "'$text' is not a number"
    }
    return [expr {[scan $mantissa %g] * [dict get $scales [string tolower $suffix]]}]
}

# Lines of a file with continuations joined, each as {line_number text}
proc ::cdl::lines {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set joined {}
    set number 0
    foreach raw [split $text \n] {
        incr number
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {[llength $joined] == 0} {
                error "$path line $number: a continuation with no line before it"
            }
            lset joined end 1 "[lindex $joined end 1] [string range $line 1 end]"
            continue
        }
        lappend joined [list $number $line]
    }
    return $joined
}

# The subcircuits of one file: name -> {ports {} body {{line_number words} ...}}
proc ::cdl::read_file {path} {
    set circuits [dict create]
    set open ""
    foreach entry [lines $path] {
        lassign $entry number line
        set where "$path line $number"
        set words [split [regsub -all {\s+} $line " "] " "]
        set keyword [string tolower [lindex $words 0]]
        switch -glob -- $keyword {
            .subckt {
                if {$open ne ""} {
                    error "$where: .subckt inside $open"
                }
                if {[llength $words] < 2} {
                    error "$where: .subckt without a name"
                }
                set open [lindex $words 1]
                if {[dict exists $circuits $open]} {
                    error "$where: subcircuit $open is defined twice"
                }
                foreach port [lrange $words 2 end] {
                    if {[string first = $port] >= 0} {
                        error "$where: subcircuit parameter '$port' is not supported"
                    }
                }
                dict set circuits $open [dict create ports [lrange $words 2 end] body {}]
            }
            .ends {
                if {$open eq ""} {
                    error "$where: .ends without .subckt"
                }
                if {[llength $words] > 1 && [lindex $words 1] ne $open} {
                    error "$where: .ends [lindex $words 1] closes $open"
                }
                set open ""
            }
            .end {}
            x* {
                if {$open eq ""} {
                    error "$where: instance outside a subcircuit"
                }
                dict with circuits $open {
                    lappend body [list $number $words]
                }
            }
            default {
                error "$where: '$line' is no subcircuit line or X instance"
            }
        }
    }
    if {$open ne ""} {
        error "$path: subcircuit $open has no .ends"
    }
    if {[dict size $circuits] == 0} {
        error "$path: no subcircuit"
    }
    return $circuits
}

# An X line's words as name, nets, model and key=value words
proc ::cdl::split_instance {words where} {
    set first [lsearch -glob $words *=*]
    set model_index [expr {$first < 0 ? [llength $words] - 1 : $first - 1}]
    if {$model_index < 1} {
        error "$where: instance [lindex $words 0] has no model"
    }
    list [lindex $words 0] [lrange $words 1 $model_index-1] [lindex $words $model_index] [lrange $words $model_index+1 end]
}

# One X instance as a CDL line: a kit device becomes an M or C line with w
# and l in um, and a cell of ours stays an X line. Returns {line cell},
# where cell is empty for a device.
proc ::cdl::instance {words where circuits} {
    variable devices
    lassign [split_instance $words $where] name nets model assignments
    set parameters [dict create]
    foreach assignment $assignments {
        if {![regexp {^([A-Za-z_]\w*)=(\S+)$} $assignment -> key value]} {
            error "$where: '$assignment' of $name is not key=value"
        }
        set key [string tolower $key]
        if {[dict exists $parameters $key]} {
            error "$where: $name gives $key twice"
        }
        if {[catch {number $value} si]} {
            error "$where: $key of $name: $si"
        }
        dict set parameters $key $si
    }

    if {[dict exists $circuits $model]} {
        if {[dict size $parameters] > 0} {
            error "$where: $name of $model has parameters, which our cells do not take"
        }
        set ports [dict get $circuits $model ports]
        if {[llength $nets] != [llength $ports]} {
            error "$where: $name has [llength $nets] nets, but $model has [llength $ports] ports"
        }
        return [list "$name [join $nets] $model" $model]
    }
    if {![dict exists $devices $model]} {
        error "$where: $name is of '$model', which is neither a device the deck extracts ([join [dict keys $devices] {, }]) nor a cell with a schematic"
    }

    set device [dict get $devices $model]
    set terminals [dict get $device terminals]
    if {[llength $nets] != [llength $terminals]} {
        error "$where: $model $name has [llength $nets] nets, not [llength $terminals] ($terminals)"
    }
    set allowed [dict get $device parameters]
    foreach key [dict keys $parameters] {
        if {$key ni $allowed} {
            error "$where: $model $name has parameter $key, not one of $allowed"
        }
    }
    set prefix ""
    if {$model in $::cdl::shorted_left_out && [llength [lsort -unique $nets]] == 1} {
        set prefix "* left out, every terminal on [lindex $nets 0]: "
    }
    set line "$prefix[dict get $device element][string range $name 1 end] [join $nets] $model"
    foreach key $allowed {
        if {![dict exists $parameters $key]} {
            if {$key in {w l}} {
                error "$where: $model $name has no $key"
            }
            continue
        }
        set value [dict get $parameters $key]
        if {$key in {w l}} {
            if {$value <= 0} {
                error "$where: $model $name has $key = 0"
            }
            append line " $key=[format %.6g [expr {$value * 1e6}]]u"
        } else {
            if {$value < 1 || $value != round($value)} {
                error "$where: $model $name has $key = [format %.6g $value], not a whole number of 1 or more"
            }
            append line " $key=[expr {round($value)}]"
        }
    }
    return [list $line {}]
}

# CDL text of the schematic and of every cell of ours below it. A model
# that no file read so far defines is looked for as MODEL.spice beside the
# schematic.
proc ::cdl::convert {path} {
    variable devices
    set folder [file dirname $path]
    set circuits [read_file $path]
    set sources [dict create]
    foreach name [dict keys $circuits] {
        dict set sources $name $path
    }

    set done {}
    set pending [dict keys $circuits]
    set text {}
    while {[llength $pending] > 0} {
        set pending [lassign $pending name]
        if {$name in $done} continue
        lappend done $name
        set source [dict get $sources $name]
        set lines [list ".SUBCKT $name [join [dict get $circuits $name ports]]"]
        foreach entry [dict get $circuits $name body] {
            lassign $entry number words
            set where "$source line $number"
            set model [lindex [split_instance $words $where] 2]
            set candidate [file join $folder $model.spice]
            if {![dict exists $circuits $model] && ![dict exists $devices $model] && [file isfile $candidate]} {
                set more [read_file $candidate]
                if {![dict exists $more $model]} {
                    error "$candidate does not define subcircuit $model"
                }
                dict for {other definition} $more {
                    if {[dict exists $circuits $other]} {
                        error "$candidate defines $other, which [dict get $sources $other] defines already"
                    }
                    dict set circuits $other $definition
                    dict set sources $other $candidate
                }
            }
            lassign [instance $words $where $circuits] line cell
            lappend lines $line
            if {$cell ne ""} {
                lappend pending $cell
            }
        }
        if {[llength [lsearch -all -not -glob [lrange $lines 1 end] {\**}]] == 0} {
            error "$source: subcircuit $name holds no device or instance"
        }
        lappend lines .ENDS
        lappend text [join $lines \n]
    }
    return [join $text \n\n]
}

proc ::cdl::main {argv} {
    if {[llength $argv] != 2} {
        error "usage: tclsh spice_cdl.tcl SCHEMATIC OUT"
    }
    lassign $argv schematic out
    set body [convert $schematic]
    set partial $out.partial
    set channel [open $partial w]
    puts $channel "* CDL of $schematic for the ihp-sg13g2 KLayout LVS deck, generated by scripts/spice_cdl.tcl\n"
    puts $channel $body
    close $channel
    file rename -force $partial $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {cdl::main $argv} message]} {
        puts stderr "spice_cdl: $message"
        exit 1
    }
}
