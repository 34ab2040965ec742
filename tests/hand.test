# Hand analysis (kit/hand.tcl with the CS-TIA model topologies/cstia/hand.tcl): the standalone script
# against the seed's formulas worked here by another route, its bad-argument line, and the design
# report's flags (tests/cases/designs/handcase).

# Run the CS-TIA hand model as a script; returns dict rc out err.
proc ::tt::hand_script {args} {
    set errfile [file join $::tt::build stderr.hand.[pid]]
    set rc 0
    if {[catch {exec [info nameofexecutable] topologies/cstia/hand.tcl {*}$args 2> $errfile} out opts]} {
        set code [dict get $opts -errorcode]
        set rc [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
        set out [string trim [regsub {child process exited abnormally$} $out ""]]
    }
    set f [open $errfile]
    set err [string trim [read $f]]
    close $f
    file delete $errfile
    dict create rc $rc out $out err $err
}

# The seed's figures for the given inputs, worked independently of the model script: the M1, R_D and R_f
# noise by A.15 (transfer 1/gm with the zero tau_zN = R_f (C_f + C_in), dominant term, tau from
# 3.20) and A.9 (R_f's current 4kT/R_f through R_f), not by the closed forms A.18-A.20.
proc ::tt::hand_expected {gm RD Rf Cf Cin CL gamma T Q} {
    set k 1.380649e-23
    set pi [expr {acos(-1)}]
    set Rs [expr {1.0 / (1.0 / $Rf + 1.0 / $RD)}]
    set G0 [expr {$gm * $Rs - $Rs / $Rf}]
    set xi [expr {$CL * $Cin + $CL * $Cf + $Cin * $Cf}]
    set wn [expr {sqrt((1 + $G0) / ($Rs * $Rf * $xi))}]
    set tau [expr {1 / $wn}]
    set ta [expr {sqrt($Rf * $xi / $gm)}]
    set bw [expr {$pi / 4 / (2 * $pi * $ta)}]
    set zn2 [expr {($Rf * ($Cf + $Cin) / $ta) ** 2}]
    set m1 [expr {sqrt(4 * $k * $T * $gamma / $gm * $bw * $zn2)}]
    set rd [expr {sqrt(4 * $k * $T / $RD / $gm ** 2 * $bw * $zn2)}]
    set rf [expr {sqrt(4 * $k * $T / $Rf * $Rf ** 2 * $bw)}]
    set slope [expr {$Q * $gm / $xi}]
    dict create wn $wn \
        zeta [expr {($Rf * ($Cin + $Cf * (1 + $G0)) + $Rs * $CL) / (2 * sqrt((1 + $G0) * $Rs * $Rf * $xi))}] \
        tau $tau gain [expr {$Rf / exp(1) / $tau}] slope $slope \
        noise [expr {sqrt($k * $T * $wn / 2 * ($gamma / $gm + 1 / ($gm ** 2 * $RD) + $Rf))}] \
        noise_m1 $m1 jitter [expr {sqrt($m1 ** 2 + $rd ** 2 + $rf ** 2) / $slope}] \
        wn_approx [expr {1 / $ta}]
}

# Names whose printed value is further than rel from the expected one (printed with 6 digits).
proc ::tt::hand_off {out expected rel} {
    set got [dict create {*}[regexp -all -inline {\S+} $out]]
    set off {}
    dict for {name want} $expected {
        if {![dict exists $got $name] || abs([dict get $got $name] / $want - 1) > $rel} { lappend off $name }
    }
    list [dict keys $got] $off
}

set ::tt::hand_example {gm 0.013 RD 2000 Rf 11e3 Cf 50e-15 Cin 6.2e-12 CL 0.2e-12 gamma 0.67 T 300 Q 9e-15}

tcltest::test hand-1 {the issue's example: the names in order, each value as the seed's formulas give it} -body {
    set r [::tt::hand_script {*}$::tt::hand_example]
    list [dict get $r rc] {*}[::tt::hand_off [dict get $r out] [::tt::hand_expected {*}[dict values $::tt::hand_example]] 1e-5]
} -result {0 {wn zeta tau gain slope noise noise_m1 jitter wn_approx} {}}

tcltest::test hand-2 {any order, and integers such as RD 2000 Rf 11000 are not integer-divided} -body {
    set r [::tt::hand_script Q 9e-15 T 300 gamma 0.67 CL 0.2e-12 Cin 6.2e-12 Cf 50e-15 RD 2000 Rf 11000 gm 0.013]
    list [dict get $r rc] [lindex [::tt::hand_off [dict get $r out] [::tt::hand_expected {*}[dict values $::tt::hand_example]] 1e-5] 1]
} -result {0 {}}

tcltest::test hand-3 {a missing, a non-numeric and an unknown argument: one line on stderr, exit 2} -body {
    set args [dict remove $::tt::hand_example Q]
    lmap extra {{} {Q 9fC} {Q 9e-15 Vth 0.3}} {
        set r [::tt::hand_script {*}$args {*}$extra]
        list [dict get $r rc] [llength [split [dict get $r err] \n]] [dict get $r out]
    }
} -result {{2 1 {}} {2 1 {}} {2 1 {}}}

tcltest::test hand-4 {design report: a >30 % gap without a note is flagged and fails, a noted one prints the note, a missing figure is ERROR} -body {
    set r [::tt::tuvk hand -design [::tt::design handcase]]
    set rows [::tuvk::table::read [file join $::tt::build handcase hand report.tsv] {corner figure unit hand ngspice ratio why}]
    set by [dict create]
    foreach row $rows { dict set by [dict get $row figure] $row }
    # the case's inputs are the issue's example at the corner temperature (27 C)
    set want [::tt::hand_expected {*}[dict values [dict replace $::tt::hand_example T 300.15]]]
    list [dict get $r rc] [lmap f {wn zeta gain slope noise jitter} {dict get $by $f why}] \
        [dict get $by slope ngspice] \
        [expr {abs([dict get $by wn hand] / [dict get $want wn] - 1) < 1e-3}] \
        [file isfile [file join $::tt::build handcase hand report.txt]] \
        [string match "*(no explanation written)*" [dict get $r out]]
} -result {1 {{} {(no explanation written)} {gain note from the handcase} {ERROR: measure sim_slope missing or zero} {} {}} ERROR 1 1 1}

tcltest::test hand-5 {sourced by the kit, hand.tcl only defines: the command is listed and nothing ran} -body {
    set r [::tt::tuvk_env {} commands]
    list [dict get $r rc] [expr {"hand" in [split [dict get $r out] \n]}]
} -result {0 1}

tcltest::test hand-6 {tuvk hand writes the model's curves for the datasheet: 45 points of jitter over Q, the 9 fC point the report's hand jitter} -body {
    ::tt::tuvk hand -design [::tt::design handcase]
    set rows [::tuvk::table::read [file join $::tt::build handcase hand sweep_tt.tsv] {figure input x y}]
    set want [dict get [::tt::hand_expected {*}[dict values [dict replace $::tt::hand_example T 300.15 Q 9e-15]]] jitter]
    set at9 [lsearch -inline -index 0 [lmap r $rows {list [expr {abs([dict get $r x] - 9e-15) < 1e-20}] [dict get $r y]}] 1]
    list [llength $rows] [lsort -unique [lmap r $rows {dict get $r figure}]] [expr {abs([lindex $at9 1] / $want - 1) < 1e-6}]
} -result {45 jitter 1}

tcltest::test hand-7 {a design without hand_model, and a hand_model that is no model script: one line, exit 2} -body {
    set dir [file join $::tt::build handbad]
    file delete -force $dir
    file copy [::tt::design handcase] $dir
    set f [open [file join $dir design.tcl] r]; set text [read $f]; close $f
    set f [open [file join $dir design.tcl] w]; puts $f [regsub -line {^hand_model .*$} $text ""]; close $f
    set a [::tt::tuvk hand -design $dir]
    set f [open [file join $dir design.tcl] w]; puts $f [regsub -line {^hand_model .*$} $text "hand_model handnet.spice"]; close $f
    set b [::tt::tuvk hand -design $dir]
    list [dict get $a rc] [string match "*design.tcl: missing key 'hand_model'*" [dict get $a err]] \
        [dict get $b rc] [string match "*handnet.spice is not a hand model Tcl script: *" [dict get $b err]]
} -result {2 1 2 1}
