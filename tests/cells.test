# The three xschem leaves written by scripts must be the scripts' output:
# a schematic edited by hand, or a script changed without writing its
# schematic again, fails here.

proc generate {script args} {
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
        fail "PYTHON_EXE is not set, the generators cannot be run"
    }
    set out [scratch_file ""]
    exec $::env(PYTHON_EXE) [project_path cells $script] {*}$args out=$out
    return [read_bytes $out]
}

foreach cell {vref_core vref_ota vref_startup} {
    test "${cell}_schematic_is_generated" [string map [list CELL $cell] {
        set written [generate CELL_sch.py]
        set committed [read_bytes [project_path cells CELL.sch]]
        if {$written ne $committed} {
            fail "cells/CELL.sch differs from the output of cells/CELL_sch.py"
        }
        check [string match "*Written by cells/CELL_sch.py*" $committed] "cells/CELL.sch does not name its generator"
    }]
}

# A size given on the command line reaches the schematic, and only there.
test ota_size_override {
    set written [generate vref_ota_sch.py cc=20.0e-6]
    check [string match "*name=CC model=cap_cmim w=20.0e-6 l=20.0e-6*" $written] "the CC size did not reach the schematic"
    check [expr {$written ne [read_bytes [project_path cells vref_ota.sch]]}] "the override changed nothing"
}

test startup_stack_override {
    set written [generate vref_startup_sch.py mk_n=3]
    check [string match {*name=MK\[3:1\] *} $written] "the kick stack did not become three devices"
}

test generator_refuses_bare_argument {
    check_error {generate vref_startup_sch.py mk_n} "*not name=value*"
}
