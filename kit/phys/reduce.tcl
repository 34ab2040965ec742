# tuvk pex: reduction of Magic's R+C extraction into a netlist a transient can afford, with the
# capacitances taken from Magic's C-only extraction (kit/README.md: PEX, extraction rules).
#
# Inputs: rc = ext2spice with extresist (devices on the resistor networks' terminal nodes, the
# networks as R cards; its C cards are not used), c = ext2spice without extresist (every net one
# node: ground and coupling capacitances as Magic's extractor computes them), res.ext (rnode
# records, whose capacitance field only weights where a net's capacitance sits along its network).
#
# Rules, per net with a resistor network:
#  1. Fingers (MOS only: any other device, e.g. an npn13G2, is kept as one instance as is): MOS
#     instances with the same model, the same parameters other than ad/as/pd/ps and
#     the same nets on d, g, s, b (d/s either way round) are fingers of one device (a "group").
#     On each net, a group's terminal nodes for one role (d, g, s or b) are tied into one node.
#  2. The spread of resistance between the fingers that the tie removes is put back as one series
#     resistor Rc = Req - Rtie between the tied node and the device terminal, where, with every
#     other terminal of the net held at 0 V, Req = (1/N^2) sum_jk Z_jk (Z the network's
#     transfer resistances among the N finger terminals) is the resistance to the fingers' MEAN
#     voltage and Rtie the resistance to the tied node. Identical fingers respond to the mean of
#     their terminal voltages, so this keeps exactly, at low frequency: the DC drop of equal finger
#     currents, the thermal noise of the network seen by the device (4kT Req) and the Elmore delay
#     of its input capacitance (C_total Req). Not kept: how the fingers' spread moves the drop
#     that OTHER devices on the same net see from this group's current (the shared path is kept,
#     the finger-by-finger spread along it is not): on refchan the bias mirror's sources move by
#     about 1 mV, supply current -0.9 % against the unreduced netlist. A node shared by two groups
#     (common diffusion) is tied without correction (counted in the summary).
#  3. Every node that is not a device terminal, a tied node or a named node (pin, label) is
#     eliminated exactly (star-mesh / Kron reduction: the DC resistances between the kept nodes
#     are unchanged); its capacitance weight moves to its neighbours in proportion to their
#     conductance (its DC voltage is that weighted mean of theirs). On a net with more than
#     `dense` kept nodes (a supply) only nodes of degree 2 (series) are eliminated: eliminating
#     the rest joins its terminals pairwise (a dense matrix, every extracted transient about twice
#     as slow on refchan), while keeping them changes no resistance between kept nodes.
#  4. Then the fingers of a group share every node: one instance, m = N, ad/as/pd/ps the mean
#     over the fingers (sums kept: junction areas and perimeters are linear in the model).
#  5. Capacitance: each net's ground and coupling capacitances (C-only extraction, exact totals)
#     sit on its kept node of largest rnode weight (the folded weights of rule 3; negative rnode
#     weights, which Magic's per-tile split produces, count as 0). A net without weights (the
#     substrate net) holds its capacitance at its named node. The resistances left are tens of
#     ohms against tens to hundreds of fF (time constants of ps); spreading every net's
#     capacitance over all its kept nodes by weight instead moved gain, rise, noise and PSRR of
#     refchan by < 0.1 %, but fills the matrix (2500 capacitors instead of 160, twice the time).
#  6. Resistances below 1 ohm left between kept nodes are shorted (their ends merged, a pin or
#     label name kept). At the channel's currents (about 1.3 mA in all) that moves a DC voltage
#     by about a mV at most, and 4kT x 1 ohm is a few % of the input device's channel noise
#     (4kT gamma/gm, about 35 ohm); on refchan gain, rise, noise and PSRR moved by < 0.1 %. What
#     it buys: conductances of up to 300 S (3 mohm) next to a few fF made ngspice's last
#     transient step fail (timestep 1e-23 at tstop, walk bench), a stiffness no circuit needs.
#     On a dense net (rule 3) only resistances below rshort_dense (0.1 ohm) are shorted: its mesh
#     keeps many 0.1-1 ohm pieces whose sum is the supply path (ohms, a mV at these currents:
#     refchan's PTAT tail moves by 3 % per mV).
namespace eval ::tuvk::red {
    # 1: no reduction at all (every finger its own instance, every node kept, capacitance spread
    # over all nodes by weight): the reference the reduced netlist is checked against
    variable full 0
    # rule 6: resistances below this (ohm) left after the reduction are shorted
    variable rshort 1.0
    # rule 3: on a net with more kept nodes than this, only series nodes (degree 2) are eliminated
    variable dense 16
    # rule 6 on such a net: its resistors below this (ohm) are shorted
    variable rshort_dense 0.1
}

# Net of a node: Magic names a network's nodes <net>.t<k> (device terminals) and <net>.n<k>; the
# reduction names the tie of merged fingers <net>.t<k>.m (a pin less than 1 ohm away is shorted onto it).
proc ::tuvk::red::net {n} { string trimright [regsub {\.[tn][0-9]+(\.m)?$} $n {}] # }

# Cards of an ext2spice file: {kind name nodes model params value} with kind X, R or C.
proc ::tuvk::red::cards {file} {
    set out {}; set ports {}
    foreach card [::tuvk::spice::cards $file] {
        set w [::tuvk::spice::words $card]
        set h [string index [lindex $w 0] 0]
        if {[string tolower [lindex $w 0]] eq ".subckt"} { set ports [lrange $w 2 end]; continue }
        switch -nocase -- $h {
            X {
                set params [lmap p [lrange $w 1 end] { if {![string match *=* $p]} continue; set p }]
                set np [expr {[llength $w] - 2 - [llength $params]}]
                lappend out [list X [lindex $w 0] [lrange $w 1 $np] [lindex $w [expr {$np + 1}]] $params {}]
            }
            R - C { lappend out [list [string toupper $h] [lindex $w 0] [lrange $w 1 2] {} {} [::tuvk::spice::num [lindex $w 3]]] }
        }
    }
    list $ports $out
}

# rnode weights of res.ext: node -> capacitance field (relative weights only), negatives as 0.
proc ::tuvk::red::weights {file} {
    set w [dict create]
    if {![file exists $file]} { return $w }
    set f [open $file]
    foreach line [split [read $f] \n] {
        if {[regexp {^rnode "([^"]+)" \S+ (\S+)} $line -> n c]} { dict set w $n [expr {max(0.0, $c)}] }
    }
    close $f
    return $w
}

# --- canonical form of Magic's output (run before anything else, so that every later step, its
# dict orders and its floating-point sums, sees the same input whatever Magic's own numbering)
#
# Magic numbers the nodes of a resistor network (<net>.t<k>, <net>.n<k>) and orders its cards by
# hash tables keyed on memory addresses: two runs of one layout (address randomisation, another
# build path) give the same circuit under other node numbers, in another card order, and now and
# then with a node drawn at the other end of a contact (the same graph). The kit names every such
# node by its place in the circuit instead: colour refinement (Weisfeiler-Leman) over the graph of
# nodes, resistors (value) and devices (model, parameters, terminal role), started from the named
# nodes (pins, labels, nets without network) and each node's net; nodes that the refinement cannot
# tell apart are told apart by their rnode position in res.ext, then by name (such nodes are
# symmetric in the circuit, so any choice gives the same netlist). Nodes are then renumbered
# <net>.t<k> / <net>.n<k> (t: device terminal, as Magic) in that canonical order, and the cards
# are sorted.

# res.ext rnode positions: node -> {x y} (only a tie-break for symmetric nodes).
proc ::tuvk::red::positions {file} {
    set p [dict create]
    if {![file exists $file]} { return $p }
    set f [open $file]
    foreach {- n x y} [regexp -all -inline -line {^rnode "([^"]+)" \S+ \S+ (-?[0-9]+) (-?[0-9]+)} [read $f]] { dict set p $n [list $x $y] }
    close $f
    return $p
}

# Replace each node's colour by the rank of its signature among all signatures (canonical: ranks
# come from sorting the signature strings, never from the input order).
proc ::tuvk::red::rank {sigVar} {
    upvar $sigVar sig
    set r [dict create]; set k 0
    foreach s [lsort -unique [dict values $sig]] { dict set r $s [incr k] }
    dict map {n s} $sig { dict get $r $s }
}

# Refine node colours col over the cards until the number of colour classes stops growing.
proc ::tuvk::red::refine {col inc devc resv} {
    set ncls [llength [lsort -unique [dict values $col]]]
    while 1 {
        set sig [dict create]
        dict for {n c} $col {
            set parts {}
            foreach i [dict get $inc $n] {
                lassign $i kind k role
                if {$kind eq "X"} {
                    lassign [dict get $devc $k] dc dn
                    lappend parts [list X $dc $role [lmap m $dn {dict get $col $m}]]
                } else {
                    lassign [dict get $resv $k] v ends
                    lappend parts [list R $v [lsort [lmap m $ends {dict get $col $m}]]]
                }
            }
            dict set sig $n [list $c [lsort $parts]]
        }
        set col [rank sig]
        set n2 [llength [lsort -unique [dict values $col]]]
        if {$n2 == $ncls} { return $col }
        set ncls $n2
    }
}

# Cards {kind name nodes model params value} of the R+C run renamed and sorted canonically, and
# the weights dict renamed: returns {cards weights}.
proc ::tuvk::red::canon {cards wts pos} {
    set inc [dict create]; set devc [dict create]; set resv [dict create]
    set k 0
    foreach c $cards {
        lassign $c kind name nodes model params val
        incr k
        switch -- $kind {
            X { dict set devc $k [list [list $model [lsort $params]] $nodes] }
            R { dict set resv $k [list $val $nodes] }
            default continue
        }
        set role 0
        foreach n $nodes {
            if {![dict exists $inc $n]} { dict set inc $n {} }
            dict lappend inc $n [list $kind $k [incr role]]
        }
    }
    # start: a named node is itself, any other node only its net (and whether Magic made it a terminal)
    set col [dict create]
    foreach n [lsort [dict keys $inc]] {
        dict set col $n [expr {[net $n] eq $n ? [list = $n] : [list ~ [net $n] [regexp {\.t[0-9]+$} $n]]}]
    }
    set col [rank col]
    set col [refine $col $inc $devc $resv]
    # individualise what the refinement leaves tied: lowest-ranked class first, by rnode position, then name
    while {[llength [lsort -unique [dict values $col]]] < [dict size $col]} {
        set members [dict create]
        dict for {n c} $col { dict lappend members $c $n }
        set c [lindex [lsort -integer [lmap {c ms} $members { if {[llength $ms] < 2} continue; set c }]] 0]
        set ms [dict get $members $c]
        set pick [lindex [lsort -command [list ::tuvk::red::bypos $pos] $ms] 0]
        dict for {n x} $col { dict set col $n [expr {2 * $x - ($n eq $pick ? 1 : 0)}] }
        set col [refine $col $inc $devc $resv]
    }
    # new names in canonical order, numbered per net and kind (t: device terminal)
    set map [dict create]; set cnt [dict create]
    foreach n [lsort -command [list ::tuvk::red::bycol $col] [dict keys $col]] {
        set base [net $n]
        if {$base eq $n} { dict set map $n $n; continue }
        set t [expr {[regexp {\.t[0-9]+$} $n] ? "t" : "n"}]
        dict incr cnt $base.$t
        dict set map $n $base.$t[expr {[dict get $cnt $base.$t] - 1}]
    }
    set out {}
    foreach c $cards {
        lassign $c kind name nodes model params val
        set nodes [lmap n $nodes {expr {[dict exists $map $n] ? [dict get $map $n] : $n}}]
        if {$kind in {R C}} { set nodes [lsort $nodes] }
        lappend out [list $kind $name $nodes $model $params $val]
    }
    set out [lsort -command ::tuvk::red::bycard $out]
    set k 0
    set out [lmap c $out { lset c 1 [lindex $c 0][incr k]; set c }]
    set w2 [dict create]
    foreach n [lsort [dict keys $wts]] {
        if {[dict exists $map $n]} { dict set w2 [dict get $map $n] [dict get $wts $n] }
    }
    list $out $w2
}

proc ::tuvk::red::bycol {col a b} {
    expr {[dict get $col $a] - [dict get $col $b]}
}
proc ::tuvk::red::bypos {pos a b} {
    set pa [expr {[dict exists $pos $a] ? [dict get $pos $a] : {}}]
    set pb [expr {[dict exists $pos $b] ? [dict get $pos $b] : {}}]
    foreach x $pa y $pb {
        if {$x eq "" || $y eq ""} break
        if {$x != $y} { return [expr {$x < $y ? -1 : 1}] }
    }
    string compare $a $b
}
# Cards by kind, nodes, model, parameters, value (names are Magic's and carry no meaning).
proc ::tuvk::red::bycard {a b} {
    foreach i {0 2 3 4} {
        set r [string compare [lindex $a $i] [lindex $b $i]]
        if {$r} { return $r }
    }
    set x [lindex $a 5]; set y [lindex $b 5]
    if {$x eq "" || $y eq ""} { return [string compare $x $y] }
    expr {$x < $y ? -1 : ($x > $y ? 1 : 0)}
}

# Union-find root of node n in the parent dict named pVar.
proc ::tuvk::red::find {pVar n} {
    upvar $pVar p
    while {[dict exists $p $n] && [dict get $p $n] ne $n} { set n [dict get $p $n] }
    return $n
}

# Add conductance g between a and b (a != b) in adjacency dict adj (node -> {nb g}).
proc ::tuvk::red::link {adjVar a b g} {
    upvar $adjVar adj
    if {$a eq $b} return
    foreach {x y} [list $a $b $b $a] {
        if {[dict exists $adj $x $y]} { dict set adj $x $y [expr {[dict get $adj $x $y] + $g}] } else { dict set adj $x $y $g }
    }
}

# Merge node set `nodes` into node `rep` (sums conductances, drops links inside the set).
proc ::tuvk::red::tie {adj nodes rep} {
    set s [dict create]; foreach n $nodes { dict set s $n 1 }
    set out [dict create]
    dict for {a nbs} $adj {
        set ra [expr {[dict exists $s $a] ? $rep : $a}]
        if {![dict exists $out $ra]} { dict set out $ra [dict create] }
        dict for {b g} $nbs {
            set rb [expr {[dict exists $s $b] ? $rep : $b}]
            if {$ra eq $rb} continue
            dict set out $ra $rb [expr {([dict exists $out $ra $rb] ? [dict get $out $ra $rb] : 0.0) + $g}]
        }
    }
    return $out
}

# Star-mesh elimination of every node not in keep (dict), least connected first. Weights (dict
# node -> w) of an eliminated node move to its neighbours by conductance; injected currents inj
# (dict) likewise, and the eliminations are returned for back-substitution.
# Returns {adj weights inj steps}.
proc ::tuvk::red::eliminate {adj keep weights inj {maxdeg ""}} {
    set steps {}
    set todo [dict create]
    dict for {n nbs} $adj { if {![dict exists $keep $n]} { dict set todo $n [dict size $nbs] } }
    while {[dict size $todo]} {
        # least degree first (ties by name, so the result does not depend on dict order)
        set best ""; set bd 0
        dict for {n d} $todo { if {$best eq "" || $d < $bd} { set best $n; set bd $d } }
        if {$maxdeg ne "" && $bd > $maxdeg} break
        set i $best
        dict unset todo $i
        set nbs [dict get $adj $i]
        set G 0.0; dict for {j g} $nbs { set G [expr {$G + $g}] }
        set wi [expr {[dict exists $weights $i] ? [dict get $weights $i] : 0.0}]
        set ji [expr {[dict exists $inj $i] ? [dict get $inj $i] : 0.0}]
        lappend steps [list $i $G $ji $nbs]
        dict unset adj $i
        dict unset weights $i
        dict unset inj $i
        if {$G == 0.0} continue
        set js [dict keys $nbs]
        foreach j $js {
            set gj [dict get $nbs $j]
            dict unset adj $j $i
            if {$wi != 0.0} { dict set weights $j [expr {([dict exists $weights $j] ? [dict get $weights $j] : 0.0) + $wi * $gj / $G}] }
            if {$ji != 0.0} { dict set inj $j [expr {([dict exists $inj $j] ? [dict get $inj $j] : 0.0) + $ji * $gj / $G}] }
        }
        set k 0
        foreach j $js {
            set gj [dict get $nbs $j]
            foreach l [lrange $js [incr k] end] {
                link adj $j $l [expr {$gj * [dict get $nbs $l] / $G}]
            }
        }
        foreach j $js { if {[dict exists $todo $j]} { dict set todo $j [dict size [dict get $adj $j]] } }
    }
    list $adj $weights $inj $steps
}

# Node voltages with the nodes of gnd held at 0 V and currents inj (dict node -> A) injected.
proc ::tuvk::red::solve {adj gnd inj} {
    set adj [tie $adj $gnd @gnd]
    lassign [eliminate $adj [dict create @gnd 1] {} $inj] - - - steps
    set v [dict create @gnd 0.0]
    foreach s [lreverse $steps] {
        lassign $s i G ji nbs
        if {$G == 0.0} { dict set v $i 0.0; continue }
        set sum $ji
        dict for {j g} $nbs { set sum [expr {$sum + $g * [dict get $v $j]}] }
        dict set v $i [expr {$sum / $G}]
    }
    return $v
}

# The whole reduction. Returns dict: ports, devs {{name model nodes params} ..} (merged), res
# {{a b ohm} ..}, caps {{a b F} ..} (before the resistor-body split, which the caller does),
# nodeof (net -> node holding an unnetworked net), stats.
proc ::tuvk::red::reduce {rcfile cfile resext} {
    lassign [cards $rcfile] ports rc
    lassign [cards $cfile] cports cc
    # canonical input (see canon above): node names and card order independent of Magic's
    lassign [canon $rc [weights $resext] [positions $resext]] rc wts
    set ports [lsort $ports]
    set cc [lsort -command bycard [lmap c $cc { lset c 2 [lsort [lindex $c 2]] }]]
    set rawn [dict create]; set rawc 0
    foreach c $rc {
        if {[lindex $c 0] eq "C"} { incr rawc; continue }
        foreach m [lindex $c 2] { dict set rawn $m 1 }
    }
    # --- devices and groups of fingers (rule 1)
    set groups [dict create]    ;# key -> list of {name nodes(d g s b oriented) areas(ad as pd ps) model params}
    set singles {}
    set ndev 0
    foreach c $rc {
        lassign $c kind name nodes model params
        if {$kind ne "X"} continue
        incr ndev
        if {$::tuvk::red::full} { lappend singles [list $name $model $nodes $params]; continue }
        if {[llength $nodes] == 4 && [regexp {(nmos|pmos)$} $model]} {
            set area [dict create ad 0 as 0 pd 0 ps 0]
            set rest {}
            foreach p $params {
                regexp {^([^=]+)=(.*)$} $p -> k v
                if {[string tolower $k] in {ad as pd ps}} { dict set area [string tolower $k] [::tuvk::spice::num $v] } else { lappend rest [string tolower $p] }
            }
            lassign $nodes d g s b
            set dn [net $d]; set sn [net $s]
            if {[string compare $dn $sn] > 0} {
                lassign [list $s $d] d s
                set area [dict create ad [dict get $area as] as [dict get $area ad] pd [dict get $area ps] ps [dict get $area pd]]
            }
            set key [list $model [lsort $rest] [net $d] [net $g] [net $s] [net $b]]
            dict lappend groups $key [list $name [list $d $g $s $b] $area $model $rest]
        } else {
            lappend singles [list $name $model $nodes $params]
        }
    }
    # --- resistor networks per net
    set adj [dict create]   ;# net -> adjacency
    set shorts {}
    set nres 0; set rmin ""
    foreach c $rc {
        lassign $c kind name nodes - - val
        if {$kind ne "R"} continue
        incr nres
        lassign $nodes a b
        set n [net $a]
        if {[net $b] ne $n} { error "pex: resistor $name joins two nets ($a, $b)" }
        if {$rmin eq "" || $val < $rmin} { set rmin $val }
        if {$val <= 0} { lappend shorts [list $a $b]; continue }
        set x [expr {[dict exists $adj $n] ? [dict get $adj $n] : [dict create]}]
        link x $a $b [expr {1.0 / $val}]
        dict set adj $n $x
    }
    if {[llength $shorts]} { error "pex: zero-ohm resistors in the extraction: $shorts" }
    # terminal incidences per node: node -> list of owners ({group role} or {single name})
    set owner [dict create]
    set gi 0; set gnames [dict create]
    dict for {key fs} $groups {
        dict set gnames $key [incr gi]
        foreach f $fs {
            foreach role {d g s b} n [lindex $f 1] { dict lappend owner $n [list $gi $role] }
        }
    }
    foreach s $singles { foreach n [lindex $s 2] { dict lappend owner $n [list single [lindex $s 0]] } }
    foreach p $ports { dict lappend owner $p [list port $p] }
    # --- ties (rule 1) and their corrections (rule 2): union of each group-role's nodes
    set parent [dict create]
    dict for {key fs} $groups {
        if {[llength $fs] < 2} continue
        foreach ri {0 1 2 3} {
            set ns [lmap f $fs {lindex $f 1 $ri}]
            set r0 [find parent [lindex $ns 0]]
            foreach n $ns {
                set r [find parent $n]
                if {$r ne $r0} { dict set parent $r $r0 }
                if {![dict exists $parent $r0]} { dict set parent $r0 $r0 }
            }
        }
    }
    set comps [dict create]   ;# rep -> nodes
    foreach n [dict keys $parent] { dict lappend comps [find parent $n] $n }
    set repof [dict create]    ;# node -> representative (tied nodes) 
    set corr [dict create]     ;# rep -> Rc (ohm)
    set impure 0
    set rep2 [dict create]
    dict for {r ns} $comps {
        set ns [lsort -unique $ns]
        set rep [lindex [lsort -dictionary $ns] 0]
        foreach n $ns { dict set repof $n $rep }
        dict set rep2 $rep $ns
    }
    set comps $rep2
    set ncorr 0
    dict for {rep ns} $comps {
        set owners [lsort -unique [concat {*}[lmap n $ns {dict get $owner $n}]]]
        set n1 [net $rep]
        if {[llength $owners] != 1 || [lindex $owners 0 0] in {single port}} { incr impure; continue }
        if {[llength $ns] < 2 || ![dict exists $adj $n1]} continue
        # finger count per node (one owner entry per finger terminal)
        set cnt [dict create]; set N 0
        foreach n $ns { dict set cnt $n [llength [dict get $owner $n]]; incr N [dict get $cnt $n] }
        set x [dict get $adj $n1]
        set gnd {}
        foreach n [dict keys $x] {
            if {[dict exists $cnt $n]} continue
            if {[dict exists $owner $n] || [net $n] eq $n} { lappend gnd $n }
        }
        if {![llength $gnd]} continue
        set inj [dict create]; dict for {n c} $cnt { dict set inj $n [expr {double($c) / $N}] }
        set v [solve $x $gnd $inj]
        set req 0.0; dict for {n c} $cnt { set req [expr {$req + $c * [dict get $v $n] / $N}] }
        set v2 [solve [tie $x $ns @tie] $gnd [dict create @tie 1.0]]
        set rc [expr {$req - [dict get $v2 @tie]}]
        if {$rc > 0} { dict set corr $rep $rc; incr ncorr }
    }
    # --- Kron reduction per net (rule 3)
    set fold [dict create]   ;# net -> {node weight}
    set densenet [dict create]
    set res {}
    dict for {n x} $adj {
        set ties [dict create]
        foreach m [dict keys $x] { if {[dict exists $repof $m]} { dict lappend ties [dict get $repof $m] $m } }
        set w [dict create]
        foreach m [dict keys $x] { if {[dict exists $wts $m]} { set k [expr {[dict exists $repof $m] ? [dict get $repof $m] : $m}]; dict set w $k [expr {([dict exists $w $k] ? [dict get $w $k] : 0.0) + [dict get $wts $m]}] } }
        dict for {rep ms} $ties { set x [tie $x $ms $rep] }
        set keep [dict create]
        foreach m [dict keys $x] { if {[dict exists $owner $m] || [dict exists $comps $m] || [net $m] eq $m} { dict set keep $m 1 } }
        if {$::tuvk::red::full} { dict for {m -} $x { dict set keep $m 1 } }
        # a net with many terminals (a supply) keeps its inner nodes of degree 3 and more: their
        # elimination would join its terminals pairwise, a dense matrix (rule 3)
        set maxdeg [expr {[dict size $keep] > $::tuvk::red::dense ? 2 : ""}]
        if {$maxdeg ne ""} { dict set densenet $n 1 }
        lassign [eliminate $x $keep $w {} $maxdeg] x w
        # every kept node exists, even one left without resistors
        foreach m [dict keys $keep] { if {![dict exists $w $m]} { dict set w $m 0.0 } }
        dict set fold $n $w
        dict for {a nbs} $x {
            dict for {b g} $nbs { if {[string compare $a $b] < 0} { lappend res [list $a $b [expr {1.0 / $g}]] } }
        }
    }
    # corrections as series resistors to the device-side node <rep>.m
    set devnode [dict create]
    dict for {rep rc} $corr {
        dict set devnode $rep $rep.m
        lappend res [list $rep $rep.m $rc]
    }
    # --- short resistances below rshort (rule 6): union of their ends, a named node (pin, label)
    # or a tied node naming the union; parallel resistors left between two unions are combined
    set lp [dict create]
    set nshort 0
    if {!$::tuvk::red::full} {
        foreach x [lsort -real -index 2 $res] {
            lassign $x a b v
            if {$v >= $::tuvk::red::rshort} break
            if {[dict exists $densenet [net $a]] && $v >= $::tuvk::red::rshort_dense} continue
            set ra [find lp $a]; set rb [find lp $b]
            if {$ra eq $rb} continue
            # keep a pin/label name, else a tied node's, else the first
            if {[net $rb] eq $rb || ([net $ra] ne $ra && [dict exists $comps $rb])} { lassign [list $rb $ra] ra rb }
            dict set lp $rb $ra
            if {![dict exists $lp $ra]} { dict set lp $ra $ra }
            incr nshort
        }
    }
    set res2 [dict create]
    foreach x $res {
        lassign $x a b v
        set a [find lp $a]; set b [find lp $b]
        if {$a eq $b} continue
        set key [lsort [list $a $b]]
        dict set res2 $key [expr {([dict exists $res2 $key] ? [dict get $res2 $key] : 0.0) + 1.0 / $v}]
    }
    set res [lmap {key g} $res2 { list {*}$key [expr {1.0 / $g}] }]
    dict for {n w} $fold {
        set w2 [dict create]
        dict for {m x} $w { set m [find lp $m]; dict set w2 $m [expr {([dict exists $w2 $m] ? [dict get $w2 $m] : 0.0) + $x}] }
        dict set fold $n $w2
    }
    # --- devices (rule 4)
    set devs {}
    set k 0
    set wsum [dict create]
    dict for {key fs} $groups {
        set N [llength $fs]
        set f0 [lindex $fs 0]
        set nodes [lmap m [lindex $f0 1] {
            set r [expr {[dict exists $repof $m] ? [dict get $repof $m] : $m}]
            find lp [expr {[dict exists $devnode $r] ? [dict get $devnode $r] : $r}]
        }]
        set sum [dict create ad 0.0 as 0.0 pd 0.0 ps 0.0]
        foreach f $fs { dict for {p v} [lindex $f 2] { dict set sum $p [expr {[dict get $sum $p] + $v}] } }
        set params [lindex $f0 4]
        set params [lmap p $params { if {[string match m=* $p]} continue; set p }]
        foreach p {ad as pd ps} { lappend params [format %s=%.6g $p [expr {[dict get $sum $p] / $N}]] }
        lappend params m=$N
        lappend devs [list X[incr k] [lindex $f0 3] $nodes $params]
    }
    foreach s $singles {
        lassign $s name model nodes params
        lappend devs [list X[incr k] $model [lmap m $nodes {find lp [expr {[dict exists $repof $m] ? [dict get $repof $m] : $m}]}] $params]
    }
    # node holding a net that has no resistor network
    set nodeof [dict create]
    foreach dv $devs { foreach m [lindex $dv 2] { if {![dict exists $adj [net $m]]} { dict set nodeof [net $m] $m } } }
    foreach p $ports { if {![dict exists $adj $p]} { dict set nodeof $p $p } }
    # --- capacitances (rule 5)
    set caps [dict create]
    set ncin 0
    foreach c $cc {
        lassign $c kind name nodes - - val
        if {$kind ne "C"} continue
        incr ncin
        set ends {}
        foreach m $nodes {
            set n [net $m]
            if {[dict exists $fold $n]} {
                set w [dict get $fold $n]
                set tot 0.0; dict for {a b} $w { set tot [expr {$tot + $b}] }
                if {$tot > 0} {
                    if {$::tuvk::red::full} {
                        lappend ends [dict map {a b} $w { expr {$b / $tot} }]
                    } else {
                        lappend ends [dict create [lindex [lsort -real -decreasing -stride 2 -index 1 $w] 0] 1.0]
                    }
                } else {
                    set main [expr {[dict exists $w $n] ? $n : [lindex [lsort -dictionary [dict keys $w]] 0]}]
                    lappend ends [dict create $main 1.0]
                }
            } elseif {[dict exists $nodeof $n]} {
                lappend ends [dict create [dict get $nodeof $n] 1.0]
            } else {
                lappend ends [dict create $m 1.0]   ;# e.g. a resistor body: the caller splits it
            }
        }
        lassign $ends ea eb
        # ground side (a net without weights, e.g. the substrate net): one node, spread the other
        # side; a coupling between two spread nets: half spread on each side against the other
        # side's heaviest node (n_A + n_B capacitors, not n_A * n_B)
        if {[dict size $ea] > 1 && [dict size $eb] > 1} {
            set pieces {}
            foreach {x y} [list $ea $eb $eb $ea] {
                set top [lindex [lsort -real -decreasing -stride 2 -index 1 $y] 0]
                dict for {a fa} $x { lappend pieces [list $a $top [expr {0.5 * $fa}]] }
            }
        } else {
            set pieces {}
            dict for {a fa} $ea { dict for {b fb} $eb { lappend pieces [list $a $b [expr {$fa * $fb}]] } }
        }
        foreach p $pieces {
            lassign $p a b f
            if {$a eq $b || $f == 0} continue
            set key [lsort [list $a $b]]
            dict set caps $key [expr {([dict exists $caps $key] ? [dict get $caps $key] : 0.0) + $val * $f}]
        }
    }
    set capl {}
    dict for {key v} $caps { lappend capl [list {*}$key $v] }
    set rmin2 ""; foreach r $res { if {$rmin2 eq "" || [lindex $r 2] < $rmin2} { set rmin2 [lindex $r 2] } }
    return [dict create ports $ports devs $devs res $res caps $capl nodeof $nodeof stats [dict create \
        raw_devs $ndev raw_res $nres raw_rmin $rmin raw_nodes [dict size $rawn] raw_caps $rawc c_caps $ncin groups [dict size $groups] \
        ties [dict size $comps] corrections $ncorr impure $impure rmin $rmin2 shorted $nshort]]
}
