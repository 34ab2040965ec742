# tuvk pex: Magic extraction with R and C (extract, extresist, ext2spice with the kit's
# extraction rules) of the cells `tuvk layout` saved, wrapped as the design's top subckt with
# the schematic's pins (build/<d>/pex/<top>.spice, a view a bench can include instead), then
# checked: no floating node, device values beside the schematic's, and an ngspice .op.
source [file join [file dirname [file normalize [info script]]] phys common.tcl]
source [file join [file dirname [file normalize [info script]]] phys reduce.tcl]
namespace eval ::tuvk::cmd {}
namespace eval ::tuvk::pex {}

# Entry point: tclsh kit/tuvk.tcl pex -design designs/<d> ?-build root?
proc ::tuvk::cmd::pex {args} {
    set d [::tuvk::phys::context pex $args]
    set top [dict get $d top]
    set mag [file join [dict get $d build] layout mag]
    if {![file isfile [file join $mag $top.mag]]} { ::tuvk::fail "pex: $mag/$top.mag missing (run layout first)" }
    set out [file join [dict get $d build] pex]
    file delete -force $out
    file mkdir $out
    set raw [file join $out raw ${top}_flat.spice]
    set rawc [file join $out raw ${top}_flat_c.spice]
    set t1 [::tuvk::phys::extract 900 [file join $out magic.log] $mag [file dirname $raw] [dict create \
        TUVK_TOP $top TUVK_MODE pex TUVK_SPICE [file tail $raw] TUVK_SPICE_C [file tail $rawc] \
        TUVK_LABELS [file join [dict get $d build] layout netlabels.txt]]]
    # TUVK_PEX_FULL=1: no reduction (every finger, every node), the reference to check it against
    set ::tuvk::red::full [expr {[info exists ::env(TUVK_PEX_FULL)] && $::env(TUVK_PEX_FULL) eq "1"}]
    set t0 [clock milliseconds]
    lassign [::tuvk::pex::wrap $d $raw $rawc [file join $out raw ${top}_flat.ext] \
        [file join $out raw ${top}_flat.res.ext] [file join $out $top.spice]] net stats
    set t2 [expr {([clock milliseconds] - $t0) / 1000.0}]
    ::tuvk::pex::inner_names [file join [dict get $d build] layout netlabels.txt] [file join $out $top.spice]
    set lines [list [format "pex %s: %s (Magic %.1f s, reduction %.1f s)" $top [file join $out $top.spice] $t1 $t2] \
        [format "  Magic R+C: %d nodes, %d C, %d R (smallest %.3g ohm), %d device instances (every finger its own)" \
            [dict get $stats raw_nodes] [dict get $stats raw_caps] [dict get $stats raw_res] [dict get $stats raw_rmin] [dict get $stats raw_devs]] \
        [format "  reduced:   %d nodes, %d parasitic C, %d parasitic R (smallest %.3g ohm), %d devices" \
            [dict get $stats nodes] [dict get $stats caps] [dict get $stats res] [dict get $stats rmin] [dict get $stats devs]] \
        [expr {$::tuvk::red::full ? "  TUVK_PEX_FULL=1: NOT reduced (every finger its own instance, every node kept), for checking the reduction only" : "  rules (kit/README.md: PEX): R extracted on every net; parallel fingers (same model, size and nets) tied per terminal and merged into one instance (m = fingers), the spread between fingers kept as one series R = Req - Rtie to their mean voltage ([dict get $stats corrections] such R, [dict get $stats impure] shared nodes tied without it); other non-terminal nodes eliminated exactly (star-mesh); what is left below 1 ohm shorted ([dict get $stats shorted] R); every C from the C-only extraction ([dict get $stats c_caps] C, couplings kept), lumped on each net's node of largest weight"}] \
        [format "  %d resistor body cap(s): to other nets split onto the resistor's ends (pi model), to its own bulk (%s fF) left to the device model" \
            [dict get $stats split] [dict get $stats dropped]]]
    lappend lines {*}[::tuvk::pex::compare $d $net $out]
    lassign [::tuvk::pex::opcheck $d [file join $out $top.spice] $out] ok oplines
    lappend lines {*}$oplines
    set f [open [file join $out summary.txt] w]; puts $f [join $lines \n]; close $f
    puts [join $lines \n]
    ::tuvk::phys::measures [file join $out measures.txt] [list pex_nodes [dict get $stats nodes] \
        pex_caps [dict get $stats caps] pex_res [dict get $stats res] pex_devs [dict get $stats devs] \
        pex_op $ok pex_seconds [expr {$t1 + $t2}]]
    return [expr {$ok ? 0 : 1}]
}

# Rewrite Magic's flat extraction as `.subckt <top> <design pins>`, reduced by kit/phys/reduce.tcl
# (devices and resistor networks from the R+C run rc, capacitances from the C-only run c). Magic
# 8.3.629 leaves a resistor's body as a node no device touches: its coupling to other nets goes half
# to each end (the "pi" model newer Magic writes), its capacitance to the resistor's own bulk net is
# dropped because the kit's rppd/rsil/rhigh models already include it. Any other floating node and
# any negative capacitance are refused.
# Returns {net stats}: net = {nodes {..} caps {{a b F} ..} res {..} devs {{model nodes params} ..}}.
proc ::tuvk::pex::wrap {d rcfile cfile ext resext dst} {
    set top [dict get $d top]
    set r [::tuvk::red::reduce $rcfile $cfile $resext]
    set bodies [dict create]
    foreach {- model q} [regexp -all -inline -line {^device rsubckt (\S+) (.*)$} [::tuvk::phys::slurp $ext]] {
        set names [lmap {- n} [regexp -all -inline {"([^"]*)"} $q] {set n}]
        dict set bodies [lindex $names 1] [list $model [lsort [lmap n [lrange $names 2 3] {string trimright $n #}]]]
    }
    set ports [dict get $r ports]
    set net [dict create caps {} res {} devs {}]
    set body {}
    foreach dv [::tuvk::pex::emitters $d [dict get $r devs]] {
        lassign $dv name model nodes params
        dict lappend net devs [list $model $nodes $params]
        lappend body "$name [join $nodes] $model [join $params]"
    }
    set k 0
    foreach rr [dict get $r res] {
        lassign $rr a b v
        dict lappend net res [list $a $b $v]
        lappend body [format "R%d %s %s %.6g" [incr k] $a $b $v]
    }
    set split 0
    set dropped 0.0
    set neg {}
    set caps [dict create]
    foreach c [dict get $r caps] {
        lassign $c a b val
        if {$val < 0} { lappend neg $c; continue }
        set ra [::tuvk::pex::resistor $net $bodies $a]
        set rb [::tuvk::pex::resistor $net $bodies $b]
        set pieces [list [list $a $b $val]]
        if {$ra ne "" || $rb ne ""} {
            incr split
            # Body to the resistor's own bulk net: the kit's model already holds it (ca, cp).
            if {($ra ne "" && [::tuvk::pex::nets $b] eq [::tuvk::pex::nets [lindex $ra 2]])
                || ($rb ne "" && [::tuvk::pex::nets $a] eq [::tuvk::pex::nets [lindex $rb 2]])} {
                set dropped [expr {$dropped + $val}]
                continue
            }
            set ea [expr {$ra eq "" ? [list $a] : [lrange $ra 0 1]}]
            set eb [expr {$rb eq "" ? [list $b] : [lrange $rb 0 1]}]
            set pieces {}
            foreach x $ea { foreach y $eb { lappend pieces [list $x $y [expr {$val / [llength $ea] / [llength $eb]}]] } }
        }
        foreach p $pieces {
            lassign $p x y v
            if {$x eq $y} continue
            set key [lsort [list $x $y]]
            dict set caps $key [expr {([dict exists $caps $key] ? [dict get $caps $key] : 0.0) + $v}]
        }
    }
    if {[llength $neg]} { error "pex: negative capacitance in Magic's C extraction: [lrange $neg 0 4]" }
    set k 0
    dict for {key v} $caps {
        dict lappend net caps [list {*}$key $v]
        lappend body [format "C%d %s %s %.6g" [incr k] {*}$key $v]
    }
    if {[lsort [dict get $d pins]] ne [lsort $ports]} {
        error "pex: extracted ports {$ports} differ from design pins {[dict get $d pins]}"
    }
    # A node no device or resistor touches only floats: that is a layout bug, not something to hide.
    set conducting [dict create]
    foreach p $ports { dict set conducting $p 1 }
    foreach dv [dict get $net devs] { foreach n [lindex $dv 1] { dict set conducting $n 1 } }
    foreach rr [dict get $net res] { foreach n [lrange $rr 0 1] { dict set conducting $n 1 } }
    set nodes [dict keys $conducting]
    foreach c [dict get $net caps] {
        foreach n [lrange $c 0 1] {
            if {![dict exists $conducting $n]} { error "pex: node $n has only capacitors (floating) in $cfile" }
        }
    }
    dict set net nodes $nodes
    set st [dict get $r stats]
    set f [open $dst w]
    puts $f "* $top extracted by tuvk pex (Magic: extract, extresist, ext2spice) from the cells tuvk layout saved (layout/mag)"
    puts $f "* reduced (kit/phys/reduce.tcl): [dict get $st raw_devs] finger instances -> [llength [dict get $net devs]], [dict get $st raw_res] R -> [llength [dict get $net res]]"
    puts $f ".subckt $top [dict get $d pins]"
    puts $f [join $body \n]
    puts $f ".ends $top"
    close $f
    set rmin [expr {[llength [dict get $net res]] ? [tcl::mathfunc::min {*}[lmap x [dict get $net res] {lindex $x 2}]] : 0}]
    return [list $net [dict merge $st [dict create nodes [llength $nodes] caps [llength [dict get $net caps]] \
        res [llength [dict get $net res]] devs [llength [dict get $net devs]] split $split \
        dropped [format %.3g [expr {$dropped * 1e15}]] rmin $rmin]]]
}

# A child's inner net, labelled <inst>__<net> (kit/phys/magic_run.tcl), gets its schematic name
# <inst>.<net> (pieces <inst>__<net>.t<k> alike) in the extracted netlist file.
proc ::tuvk::pex::inner_names {labels file} {
    if {![file isfile $labels]} return
    set map {}
    # longest names first: string map tries its keys in order at each place (Xtia__n10 before Xtia__n1)
    foreach n [lsort -command {apply {{a b} {expr {[string length $b] - [string length $a]}}}} \
                   [lmap line [split [::tuvk::phys::slurp $labels] \n] {lindex $line 0}]] {
        if {[string first __ $n] > 0} { lappend map $n [string map {__ .} $n] }
    }
    if {![llength $map]} return
    set text [string map $map [::tuvk::phys::slurp $file]]
    set f [open $file w]; puts -nonewline $f $text; close $f
}

# Magic 8.3.629 extracts a multi-emitter npn13g2 as one device with the size of one emitter
# (le=70n we=0.9u, w and l swapped) and no emitter count, which the model needs (Nx). Each such
# card gets the count of its schematic instance: the one on the same pin-named nets (c b e s),
# else the one left; KLayout's LVS, which counts the emitter windows, has checked that count.
# Cards become `<nodes> npn13G2 Nx=<n>`; other devices pass unchanged. A card without a schematic
# instance stops pex.
proc ::tuvk::pex::emitters {d devs} {
    set sch [lmap i [::tuvk::spice::flatten [::tuvk::spice::parse [dict get $d netlist]] [dict get $d top]] {
        if {[lindex $i 1] ne "npn13G2"} continue
        set i
    }]
    set pins [dict get $d pins]
    lmap dv $devs {
        lassign $dv name model nodes params
        if {$model ne "npn13g2"} { set dv } else {
            set en [lmap n $nodes {lindex [::tuvk::pex::nets [list $n]] 0}]
            set best -1; set score -1
            for {set k 0} {$k < [llength $sch]} {incr k} {
                set sn [lindex $sch $k 2]
                set sc [llength [lmap a $sn b $en { if {$a ni $pins || $a ne $b} continue; set a }]]
                if {$sc > $score} { set best $k; set score $sc }
            }
            if {$best < 0} { error "pex: extracted npn13g2 $name ([join $en]) has no schematic npn13G2 instance left" }
            set p [lindex $sch $best 3]
            set sch [lreplace $sch $best $best]
            list $name npn13G2 $nodes [list Nx=[expr {[dict exists $p nx] ? int([dict get $p nx]) : 1}]]
        }
    }
}

# For a resistor body node (named in the .ext device record, no device terminal in the netlist):
# the resistor's {end1 end2 bulk} nodes; "" for any other node.
proc ::tuvk::pex::resistor {net bodies n} {
    if {![dict exists $bodies $n]} { return "" }
    lassign [dict get $bodies $n] model ends
    foreach dv [dict get $net devs] {
        set t [lrange [lindex $dv 1] 0 2]
        if {[lindex $dv 0] eq $model && [::tuvk::pex::nets [lrange $t 0 1]] eq $ends} { return $t }
    }
    error "pex: no resistor found for body node $n"
}

# Device values beside the schematic's (R and C devices valued by the kit's own models in
# ngspice), and the parasitic capacitance on each pin net.
proc ::tuvk::pex::compare {d net out} {
    set ckts [::tuvk::spice::parse [dict get $d netlist]]
    set lines {}
    set deck {}
    set devs [dict get $net devs]
    set used {}
    set map [dict create]   ;# schematic net -> extracted net, learnt from the devices matched so far
    set pins [dict get $d pins]
    foreach p $pins { dict set map $p $p }
    # devices with more pin-named ends first, so that they pin down the others
    set todo [lsort -integer -decreasing -index 0 [lmap i [::tuvk::spice::flatten $ckts [dict get $d top]] {
        if {[lindex $i 1] ni {rppd rsil rhigh cap_cmim}} continue
        list [llength [lmap n [lrange [lindex $i 2] 0 1] { if {$n ni $pins} continue; set n }]] $i
    }]]
    foreach item $todo {
        lassign [lindex $item 1] path model nodes params
        set ends [lsort [lrange $nodes 0 1]]
        # The extracted device on the same nets; nets inside the top cell carry Magic's generated
        # names (only pins are labelled), so else the unused one of the same model and size that
        # shares most pin-named ends (identical devices on unnamed nets are interchangeable here).
        set hits {}
        set best ""; set score -1
        for {set k 0} {$k < [llength $devs]} {incr k} {
            lassign [lindex $devs $k] m en ep
            if {$m ne $model || $k in $used} continue
            set enets [::tuvk::pex::nets [lrange $en 0 1]]
            if {$enets eq $ends} { lappend hits $k; continue }
            if {![::tuvk::pex::same_size $params $ep]} continue
            set sc [llength [lmap e $ends { if {![dict exists $map $e] || [dict get $map $e] ni $enets} continue; set e }]]
            if {$sc > $score} { set best $k; set score $sc }
        }
        if {![llength $hits] && $best ne ""} { set hits [list $best] }
        lappend used {*}$hits
        if {[llength $hits] == 1} {
            # learn the net names: an end already known fixes the other one
            set en [::tuvk::pex::nets [lrange [lindex $devs [lindex $hits 0] 1] 0 1]]
            foreach e $ends {
                if {[dict exists $map $e] && [dict get $map $e] in $en} {
                    set other [lindex $ends [expr {1 - [lsearch $ends $e]}]]
                    set eo [lindex $en [expr {1 - [lsearch $en [dict get $map $e]]}]]
                    if {![dict exists $map $other]} { dict set map $other $eo }
                }
            }
        }
        set ext [lmap k $hits {join [lindex $devs $k 2]}]
        set enets [expr {[llength $hits] ? [::tuvk::pex::nets [lrange [lindex $devs [lindex $hits 0] 1] 0 1]] : $ends}]
        set between 0.0
        foreach c [dict get $net caps] {
            if {[::tuvk::pex::nets [lrange $c 0 1]] eq $enets} { set between [expr {$between + [lindex $c 2]}] }
        }
        set sp [join [lmap {a b} $params {string cat $a = [format %.6g $b]}]]
        lappend deck [list "$path schematic" $model $sp]
        foreach e $ext { lappend deck [list "$path extracted" $model $e] }
        lappend lines [format "  %s %s %s: schematic %s | extracted %s | parasitic C between its nets %.3g fF" \
            $path $model [join $ends -] $sp [expr {[llength $ext] ? [join $ext " + "] : "NOT FOUND"}] \
            [expr {$between * 1e15}]]
    }
    lappend lines {*}[::tuvk::pex::values $d $deck [file join $out values]]
    set pinc {}
    foreach p [dict get $d pins] {
        set sum 0.0
        foreach c [dict get $net caps] {
            if {$p in [::tuvk::pex::nets [lrange $c 0 1]]} { set sum [expr {$sum + [lindex $c 2]}] }
        }
        lappend pinc "$p [format %.2f [expr {$sum * 1e15}]]"
    }
    lappend lines "  parasitic C per pin net (fF): [join $pinc {, }]"
    return $lines
}

# Same w and l (within 1 %) in schematic params (dict, SI) and extracted ones ({l=6u w=0.5u}).
proc ::tuvk::pex::same_size {params ext} {
    foreach p $ext {
        if {![regexp {^([wl])=(.*)$} $p -> k v] || ![dict exists $params $k]} continue
        set a [dict get $params $k]
        if {abs([::tuvk::spice::num $v] - $a) > 0.01 * abs($a)} { return 0 }
    }
    return 1
}

# Net names of extracted nodes (extresist's inp.t0 / inp.n3 are pieces of net inp, the reduction's
# inp.t0.m the device side of a finger-spread resistor), sorted.
proc ::tuvk::pex::nets {nodes} {
    lsort [lmap n $nodes {string trimright [regsub {(\.[tn][0-9]+)?(\.m)?$} $n {}] #}]
}

# Value of each R/C device by the kit's typical models: R from an .op at 1 V, C from the
# current at 1 MHz; one deck for all (no operating point of the design is involved).
proc ::tuvk::pex::values {d devs dir} {
    if {![llength $devs]} { return {} }
    set cards {}; set ctl {op}; set ac {}; set names {}
    set k 0
    foreach dv $devs {
        lassign $dv label model params
        incr k
        if {$model eq "cap_cmim"} {
            lappend cards "V$k a$k 0 dc 0 ac 1" "X$k a$k 0 cap_cmim $params"
            lappend ac "let c$k = abs(imag({\$p}.v$k#branch)) / (2 * 3.14159265358979 * 1e6)"
            lappend names c$k
        } else {
            lappend cards "V$k a$k 0 dc 1 ac 0" "X$k a$k 0 0 $model $params"
            lappend ctl "let r$k = 1 / abs({\$p}.v$k#branch)"
            lappend names r$k
        }
    }
    # the values live in the const plot, where the measures are echoed at the end
    set ctl [linsert $ctl 1 {set p = $curplot} {setplot const}]
    lappend ctl "ac lin 1 1e6 1e6" {set p = $curplot} {setplot const} {*}$ac
    set o [::tuvk::pex::simulate $d $dir {} $cards $ctl $names 0]
    set lines {}
    set k 0
    foreach dv $devs name $names {
        set label [lindex $dv 0]
        if {![dict get $o ok]} {
            lappend lines "  value $label: not obtained ([dict get $o reason])"
        } elseif {[string match c* $name]} {
            lappend lines [format "  value %s: %.4g fF" $label [expr {[dict get $o values $name] * 1e15}]]
        } else {
            lappend lines [format "  value %s: %.5g ohm" $label [dict get $o values $name]]
        }
    }
    return $lines
}

# Operating point of the extracted view and of the schematic with the same biases (design.tcl
# keys pex_bias: pin -> volts, and optional pex_isrc: pin -> amps into the pin), each checked against
# the design's op_sane like every deck; a failing .op, an unphysical point or a missing result fails
# pex. Prints the held pins' currents and the other pins' voltages.
proc ::tuvk::pex::opcheck {d pex out} {
    if {![dict exists $d pex_bias]} { return [list 0 [list "  .op check: FAIL, design.tcl has no pex_bias (pin -> volts)"]] }
    set bias [dict get $d pex_bias]
    set isrc [expr {[dict exists $d pex_isrc] ? [dict get $d pex_isrc] : {}}]
    set cards [list "X1 [dict get $d pins] [dict get $d top]"]
    dict for {p v} $bias { lappend cards "V$p $p 0 dc $v" }
    dict for {p a} $isrc { lappend cards "I$p 0 $p dc $a" }
    set free [lmap p [dict get $d pins] { if {[dict exists $bias $p]} continue; set p }]
    set ctl [list op {*}[lmap p [dict keys $bias] {string cat "let i_$p = -i(v$p)"}] {*}[lmap p $free {string cat "let v_$p = v($p)"}]]
    set names [concat [lmap p [dict keys $bias] {string cat i_ $p}] [lmap p $free {string cat v_ $p}]]
    set ok 1
    set res {}
    foreach {view files} [list extracted [list $pex] schematic [dict get $d netlist]] {
        set o [::tuvk::pex::simulate $d [file join $out op_$view] $files $cards $ctl $names 1]
        if {![dict get $o ok]} { set ok 0; dict set res $view "ERROR: [dict get $o reason]"; continue }
        dict set res $view [join [concat [lmap p [dict keys $bias] {format "%s %.4g uA" $p [expr {[dict get $o values i_$p] * 1e6}]}] \
            [lmap p $free {format "%s %.4g V" $p [dict get $o values v_$p]}]] {, }]
    }
    set held [expr {[dict size $isrc] ? " with [join [lmap {p a} $isrc {format "%s %g A" $p $a}] {, }] in" : ""}]
    return [list $ok [list "  .op check: [expr {$ok ? "PASS" : "FAIL"}] (currents into the held pins, voltages of the others$held; op_sane checked)" \
        "    extracted: [dict get $res extracted]" "    schematic: [dict get $res schematic]"]]
}

# A deck of the kit's own (no bench file): circuit cards and control lines at the typical models,
# written and run by the kit's deck writer and runner in dir; its measures are the named vectors.
# opcheck 1 checks its operating points against op_sane like a bench's. Returns the outcome.
proc ::tuvk::pex::simulate {d dir netlist cards control measures opcheck} {
    set b [dict create file "tuvk pex" title "* tuvk pex check" pre $cards body $control post {} \
               measures $measures permeasures {} timeout "" runs ""]
    set c [dict create name tt mos mos_tt res res_typ cap cap_typ vdd 3.3 temp 27]
    # a design with SiGe HBTs names their corner library (corners.tsv column hbt)
    set cf [file join [dict get $d dir] corners.tsv]
    if {[file isfile $cf] && [::tuvk::corners::has_hbt $cf]} { dict set c hbt hbt_typ }
    set deck [dict create design $d bench $b corner $c view pex netlist $netlist nodeset {} \
                  timeout 300 chunk "" seed 1 runs 1 dir $dir opcheck $opcheck]
    ::tuvk::deck::write $deck
    ::tuvk::measure::deck $deck [dict get [::tuvk::run::decks [list $deck] 1] $dir]
}
