# Loads the library into Magic's interpreter.

set laccell_lib [file dirname [file normalize [info script]]]
foreach part {kit draw mos tap route unitcap guardring caparray check} {
    source [file join $laccell_lib $part.tcl]
}
