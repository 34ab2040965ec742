# tuvk yield: the interval and Cpk against values computed here another way; the per-run loop; the
# statistical corner's library lines.

tcltest::test yield-wilson-1 {Wilson 95 % interval equals the roots of (p^ - p)^2 = z^2 p (1 - p) / n} -body {
    set z 1.959963984540054
    set res {}
    foreach {k n} {40 40 38 40 0 10 250 500 1 3} {
        # the interval's ends solve (n + z^2) p^2 - (2k + z^2) p + k^2/n = 0
        set a [expr {$n + $z * $z}]
        set b [expr {-(2.0 * $k + $z * $z)}]
        set c [expr {double($k) * $k / $n}]
        set root [expr {sqrt($b * $b - 4 * $a * $c)}]
        set lo [expr {(-$b - $root) / (2 * $a)}]
        set hi [expr {(-$b + $root) / (2 * $a)}]
        lassign [::tuvk::yield::wilson $k $n] wlo whi
        lappend res [expr {abs($wlo - $lo) < 1e-12 && abs($whi - $hi) < 1e-12}]
    }
    set res
} -result {1 1 1 1 1}

tcltest::test yield-wilson-2 {known ends: 0 of 10 passes gives 0 .. z^2/(n + z^2); 40 of 40 gives n/(n + z^2) .. 1} -body {
    lassign [::tuvk::yield::wilson 0 10] lo0 hi0
    lassign [::tuvk::yield::wilson 40 40] lo40 hi40
    list [format %.4f $lo0] [format %.4f $hi0] [format %.4f $lo40] [format %.4f $hi40]
} -result {0.0000 0.2775 0.9124 1.0000}

tcltest::test yield-cpk-1 {Cpk one-sided for min and max, the worse side for a range, none for sigma 0} -body {
    # values 1..5: mean 3, sample sigma sqrt(10/4)
    set s [expr {sqrt(10.0 / 4)}]
    set mean [::math::statistics::mean {1 2 3 4 5}]
    set sigma [::math::statistics::stdev {1 2 3 4 5}]
    list [expr {abs([::tuvk::yield::cpk $mean $sigma "" 9] - 6 / (3 * $s)) < 1e-12}] \
         [expr {abs([::tuvk::yield::cpk $mean $sigma 0 ""] - 3 / (3 * $s)) < 1e-12}] \
         [expr {abs([::tuvk::yield::cpk $mean $sigma 0 9] - 1 / $s) < 1e-12}] \
         [::tuvk::yield::cpk 3 0 0 9]
} -result {1 1 1 {}}

tcltest::test yield-stats-1 {row statistics: passes counted against a range, percentages and interval} -body {
    set r [dict create id hp cmp range limit 1..3 unit MHz]
    set s [::tuvk::yield::row_stats $r {0.9 1.5 2.0 2.5 3.1}]
    lassign [::tuvk::yield::wilson 3 5] lo hi
    list [dict get $s n] [dict get $s pass] [dict get $s pass_pct] \
        [expr {[dict get $s ci95_lo] == [format %.1f [expr {100 * $lo}]]}] [dict get $s mean]
} -result {5 3 60.0 1 2}

tcltest::test yield-perrun-1 {a Monte Carlo row's x_rms is judged per run on |x|; x_sigma has no per-run value} -body {
    list [::tuvk::yield::per_run offset_rms {offset} here] [::tuvk::yield::per_run gain {gain} here] \
        [catch {::tuvk::yield::per_run offset_sigma {offset} here} msg] $msg
} -result {{offset 1} {gain 0} 1 {here: measure 'offset_sigma' has no per-run value (a Monte Carlo row needs x_rms, x_mean, x_min or x_max)}}

tcltest::test yield-loop-1 {an ordinary bench is looped per run: every reset reseeded with the run's seed, measures echoed per run} -body {
    set b [::tuvk::yield::looped [dict create body {op {  reset} {tran 1n 10n}} measures {a b} permeasures {}]]
    set body [dict get $b body]
    set resets [lsearch -all $body *reset]
    set seeded [lmap i $resets { expr {[lindex $body [expr {$i - 1}]] eq {setseed $&tuvk_rseed}} }]
    list [dict get $b permeasures] [dict get $b measures] [llength $resets] $seeded \
        [expr {[lsearch $body {echo "a $&a" >> measures.txt}] > [lindex $resets end]}] [lindex $body end]
} -result {{a b} {} 2 {1 1} 1 end}

tcltest::test yield-corner-1 {<base>_stat+mismatch: the stat section's parameters and statistics, the mismatch model files, no nominal model file} -body {
    set lines [::tuvk::corners::lib_lines {mos mos_tt_stat+mismatch res res_typ cap cap_typ_stat+mismatch}]
    set inc [lmap l $lines { if {[regexp {^\.include (\S+)} $l -> f]} { file tail $f } else continue }]
    list [lsearch -all -inline $inc sg13g2_moshv*] [lsearch -all -inline $inc capacitors*] \
        [llength [lsearch -all $lines {.lib *cornerMOShv.lib*}]] [llength [lsearch -all $lines {.lib *cornerRES.lib res_typ}]] \
        [expr {[lsearch $lines {.param sg13g2_hv_nmos_vfbo_norm*}] >= 0}] [expr {[lsearch $lines {.param sg13g2_hv_nmos_vfbo *}] >= 0}]
} -result {{sg13g2_moshv_stat.lib sg13g2_moshv_mismatch.lib sg13g2_moshv_mod_mismatch.lib} {capacitors_stat.lib capacitors_mod_mismatch.lib} 0 1 1 0}

tcltest::test yield-corner-2 {a _stat+mismatch value whose sections the library lacks is bad input naming the section} -body {
    catch {::tuvk::corners::check {name x mos mos_xx_stat+mismatch res res_typ cap cap_typ vdd 3.3 temp 27 sets yield} here} msg
    string range $msg 0 60
} -result {here: 'mos_xx_stat+mismatch' needs section 'mos_xx', which co}

tcltest::test yield-typical-1 {rows without Monte Carlo: the main run's value at the typical corner in the same view or the step, ERROR kept, none without a main run} -body {
    set o [dict create d [dict create yield_typical tt]]
    set rows [dict create \
        j [dict create id j quantity jitter cmp max limit 60 unit ps bench jitter] \
        a [dict create id a quantity area cmp max limit 150 unit um bench layout] \
        w [dict create id w quantity walk cmp max limit 100 unit ps bench walk]]
    set vs [list \
        [dict create row j corner ff view schematic value 70 verdict FAIL note -] \
        [dict create row j corner tt view extracted value 70 verdict FAIL note -] \
        [dict create row j corner tt view schematic value 25 verdict PASS note -] \
        [dict create row a corner - view layout value 141 verdict PASS note -] \
        [dict create row w corner tt view schematic value - verdict ERROR note "timed out"]]
    set j [::tuvk::yield::typical_row $o [dict get $rows j] schematic $vs]
    set x [::tuvk::yield::typical_row $o [dict get $rows j] extracted $vs]
    set a [::tuvk::yield::typical_row $o [dict get $rows a] extracted $vs]
    set w [::tuvk::yield::typical_row $o [dict get $rows w] schematic $vs]
    set n [::tuvk::yield::typical_row $o [dict get $rows j] schematic none]
    list [dict get $j n] [dict get $j mean] [dict get $j pass_pct] [dict get $x mean] [dict get $x pass_pct] [dict get $a mean] [dict get $a source] \
        [dict get $w note] [dict get $n pass_pct] [string match "not judged*" [dict get $n note]]
} -result {1 25 100.0 70 0.0 141 {main run (step layout)} {ERROR: timed out} - 1}

tcltest::test yield-main-1 {the rows without Monte Carlo come from the main run's build root when -main names one} -setup {
    set root [file join $::tt::build ymain]
    file delete -force $root
    ::tuvk::table::write [file join $root main refchan verdicts.tsv] $::tuvk::verdict::columns \
        [list [dict create row area corner - view layout value 137.5 unit um limit <=150 brief x verdict PASS margin 12.5 note -]]
    set d [dict create name refchan build [file join $root mc refchan]]
} -body {
    list [llength [::tuvk::yield::main_verdicts $d [file join $root main]]] [::tuvk::yield::main_verdicts $d ""]
} -result {1 none}
