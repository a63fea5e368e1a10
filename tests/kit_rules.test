set kit_rules_script [project_path layout kit_rules.py]

# Case layouts are written at test time, because no GDS is committed.
proc kit_rules_folder {} {
    if {[info exists ::kit_rules_cases]} {
        return $::kit_rules_cases
    }
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
        fail "PYTHON_EXE is not set, the kit rule cases cannot be written"
    }
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $base kit_rules_[pid]_[clock microseconds]]
    file mkdir $folder
    lappend ::testlib::temp_files $folder
    exec $::env(PYTHON_EXE) [case_path kit_rules_cases.py] $folder
    set ::kit_rules_cases $folder
    return $folder
}

# Returns {status figures notes stderr}, figures as a dict.
proc kit_rules {args} {
    set folder [kit_rules_folder]
    set status [catch {exec $::env(PYTHON_EXE) $::kit_rules_script {*}$args 2>@1} output options]
    if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        fail "kit_rules.py did not run: $output"
    }
    set figures [dict create]
    set notes {}
    set errors {}
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {[dict exists $figures $name]} {
                fail "$name is printed twice"
            }
            dict set figures $name $value
        } elseif {[string match "note: *" $line]} {
            lappend notes $line
        } elseif {[string trim $line] ne ""} {
            lappend errors $line
        }
    }
    return [list $status $figures $notes [join $errors "\n"]]
}

proc kit_case {name} {
    file join [kit_rules_folder] $name
}

proc check_figures {figures expected} {
    check_equal [lsort [dict keys $figures]] [lsort [dict keys $expected]]
    dict for {name value} $expected {
        check_near [dict get $figures $name] $value 0.002
    }
}

# LU.B

# The farthest N+ point (20.9, 0) lies 19.9 um from the tie's edge at x = 1.
test kit_rules_lub_inside {
    lassign [kit_rules [kit_case lub_inside.gds]] status figures
    check_equal $status 0
    check_near [dict get $figures lub_max_um] 19.9 0.002
    check_near [dict get $figures lub_margin_um] 0.1 0.002
}

test kit_rules_lub_outside {
    lassign [kit_rules [kit_case lub_outside.gds] lub] status figures
    check_equal $status 0
    check_near [dict get $figures lub_max_um] 20.1 0.002
    check_near [dict get $figures lub_margin_um] -0.1 0.002
}

# The far corner (16, 18) of the N+ sees the tie's corner (1, 1) at
# hypot(15, 17) = 22.6716 um.
test kit_rules_lub_diagonal {
    lassign [kit_rules [kit_case lub_diagonal.gds]] status figures
    check_equal $status 0
    check_near [dict get $figures lub_max_um] 22.6716 0.002
}

test kit_rules_lub_no_tie {
    lassign [kit_rules [kit_case lub_no_tie.gds]] status figures notes message
    check {$status != 0}
    check_equal [dict size $figures] 0
    check {[string match "*no contacted substrate tie*" $message]} "error message"
}

# WIDE-LINE SPACING

# Expected figures as drawn by kit_rules_cases.py. Layers and rules that have
# no wide line print a note and no figure.
test kit_rules_space_inside {
    lassign [kit_rules [kit_case space_inside.gds]] status figures notes
    check_equal $status 0
    check_figures $figures {
        space_wide_metal1_um 0.23 space_wide_metal1_margin_um 0.01
        space_wide_metal2_um 0.25 space_wide_metal2_margin_um 0.01
        space_wide_metal3_um 0.40 space_wide_metal3_margin_um 0.16
        space_wide10_metal3_um 0.61 space_wide10_metal3_margin_um 0.01
        space_wide_metal4_um 0.30 space_wide_metal4_margin_um 0.06
        space_wide_metal5_um 0.25 space_wide_metal5_margin_um 0.01
        space_wide_topmetal2_um 5.1 space_wide_topmetal2_margin_um 0.1
    }
    check {[lsearch -glob $notes "*no metal4 line wider than 10 um*"] >= 0} "metal4 note"
    check {[lsearch -glob $notes "*no N+ Activ*"] >= 0} "LU.b note"
}

test kit_rules_space_outside {
    lassign [kit_rules [kit_case space_outside.gds]] status figures
    check_equal $status 0
    check_figures $figures {
        space_wide_metal1_um 0.21 space_wide_metal1_margin_um -0.01
        space_wide_metal2_um 0.23 space_wide_metal2_margin_um -0.01
        space_wide_metal3_um 0.40 space_wide_metal3_margin_um 0.16
        space_wide10_metal3_um 0.59 space_wide10_metal3_margin_um -0.01
        space_wide_metal4_um 0.30 space_wide_metal4_margin_um 0.06
        space_wide_metal5_um 0.23 space_wide_metal5_margin_um -0.01
        space_wide_topmetal2_um 4.9 space_wide_topmetal2_margin_um -0.1
    }
}

# INPUT ERRORS

proc check_refused {arguments pattern} {
    lassign [kit_rules {*}$arguments] status figures notes message
    check {$status != 0} "exit status"
    check_equal [dict size $figures] 0
    check {[string match $pattern $message]} "error \"$message\" matches \"$pattern\""
}

test kit_rules_missing_file {
    check_refused [list [kit_case no_such_file.gds]] "*does not exist*"
}

test kit_rules_garbled_file {
    set path [scratch_file "not a layout\n"]
    check_refused [list $path] "*not a GDS file*"
}

test kit_rules_truncated_file {
    set data [read_bytes [kit_case space_inside.gds]]
    set path [scratch_file [string range $data 0 [expr {[string length $data] / 2}]]]
    check_refused [list $path] "*cannot be read*"
}

test kit_rules_top_cell {
    check_refused [list [kit_case two_tops.gds]] "*2 top cells*"
    check_refused [list [kit_case two_tops.gds] third] "*no cell third*"
    lassign [kit_rules [kit_case two_tops.gds] first] status
    check_equal $status 0
}

test kit_rules_no_cell {
    set path [kit_case empty.gds]
    exec $::env(PYTHON_EXE) -c "import klayout.db as db; db.Layout().write('$path')"
    check_refused [list $path] "*no top cell*"
}

test kit_rules_layer_table {
    check_refused [list --layers [kit_case no_such.lyp] [kit_case lub_inside.gds]] "*layer table*does not exist*"
    set path [scratch_file "<layer-properties><properties><name>Activ.drawing</name><source>1/0@1</source></properties></layer-properties>\n"]
    check_refused [list --layers $path [kit_case lub_inside.gds]] "*lacks Cont.drawing*"
    set path [scratch_file "<layer-properties><properties>\n"]
    check_refused [list --layers $path [kit_case lub_inside.gds]] "*not readable XML*"
}
