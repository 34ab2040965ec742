# The pin map: the roles the benches drive and probe, mapped to a design's own pins (pinmap.tsv), so
# one set of benches serves every channel of a kind. A bench instantiates the design under test as
#     X<name> @dut role=node role=node ...
# and the kit writes the call in the subcircuit's own pin order; what a role needs (the reference
# voltage, the bias current and its direction, the output's polarity) reaches the bench as
# .param tuvk_<...> and control vectors. A clock pin (role clock) is driven by the kit's own pulse
# source on node tuvk_clk in every deck unless the bench wires clock=<node> itself.
namespace eval ::tuvk::pinmap {
    variable columns {role pin needs}
    # role -> the keys of its needs (a key without '=' is a word that must be there), and how often
    # it may appear (one, or many for tie pins)
    variable roles {
        input    {needs {sensor}              count one}
        output   {needs {dc polarity}         count one}
        vref     {needs {voltage}             count one}
        ibias    {needs {current direction}   count one}
        vdd      {needs {supply}              count one}
        vss      {needs {ground}              count one}
        tie_high {needs {}                    count many}
        tie_low  {needs {}                    count many}
        clock    {needs {period duty}         count one}
    }
    # the clock source: high (the phase a switched-capacitor block runs its auto-zero in) from the
    # operating point to this time (s), so every analysis at the op sees that phase settled; off the
    # 200 ps grid of the jitter benches' noise sources (a clock breakpoint on it, 5 ns, stopped
    # ngspice 45 with "timestep too small" at that instant)
    variable clock_start 5.03e-9
    # its edges (s)
    variable clock_edge 1e-9
    # tie roles take the bench node of this role
    variable ties {tie_high vdd tie_low vss}
}

# The design's pin map, or "" when it has none (its benches then call the subckt by its pins). Checked:
# known roles with their needs, every pin a pin of the subckt, every pin mapped once.
proc ::tuvk::pinmap::load {d} {
    variable columns
    variable roles
    set file [file join [dict get $d dir] pinmap.tsv]
    if {![file isfile $file]} { return "" }
    set pins [dict get $d pins]
    set pm [dict create file $file pin {} role {}]
    foreach r [::tuvk::table::read $file $columns] {
        set where "$file line [dict get $r line]"
        set role [dict get $r role]
        set pin [dict get $r pin]
        if {![dict exists $roles $role]} { ::tuvk::fail "$where: unknown role '$role' (roles: [join [dict keys $roles] {, }])" }
        if {[lsearch -exact $pins $pin] < 0} { ::tuvk::fail "$where: pin '$pin' is not a pin of [dict get $d top] (pins: [join $pins { }])" }
        if {[dict exists $pm pin $pin]} { ::tuvk::fail "$where: pin '$pin' mapped twice" }
        if {[dict get $roles $role count] eq "one" && [dict exists $pm role $role]} { ::tuvk::fail "$where: role '$role' mapped twice" }
        dict set pm pin $pin $role
        dict lappend pm role $role $pin
        dict set pm needs $role [::tuvk::pinmap::needs $role [dict get $r needs] $where]
    }
    foreach pin $pins {
        if {![dict exists $pm pin $pin]} { ::tuvk::fail "$file: pin '$pin' of [dict get $d top] is left unconnected (no line maps it to a role)" }
    }
    return $pm
}

# Parse and check one role's needs (key=value words, or the role's own flag word): dict key -> value.
proc ::tuvk::pinmap::needs {role text where} {
    variable roles
    set want [dict get $roles $role needs]
    set got [dict create]
    foreach w [expr {$text in {"" -} ? {} : [regexp -all -inline {\S+} $text]}] {
        if {[regexp {^([a-z_]+)=(\S+)$} $w -> k v]} { dict set got $k $v } else { dict set got $w 1 }
    }
    foreach k $want {
        if {![dict exists $got $k]} { ::tuvk::fail "$where: role $role needs '$k' ([join [lmap k $want {::tuvk::pinmap::form $k}] { }])" }
    }
    foreach k [dict keys $got] {
        if {$k ni $want} { ::tuvk::fail "$where: role $role has no need '$k' ([expr {$want eq "" ? "it takes none" : [join [lmap k $want {::tuvk::pinmap::form $k}] { }]}])" }
    }
    foreach {k ok} {current number voltage number direction {in out} polarity {positive negative} dc {vref}
            period number duty number} {
        if {![dict exists $got $k]} continue
        set v [dict get $got $k]
        if {$ok eq "number" ? [catch {::tuvk::spice::num $v}] : $v ni $ok} {
            ::tuvk::fail "$where: $k '$v' must be [expr {$ok eq "number" ? "a number (SPICE units)" : [join $ok { or }]}]"
        }
    }
    ::tuvk::pinmap::clock_check $got $where
    return $got
}

# A clock's period must hold its two edges, and its duty (the high fraction) lie strictly in 0..1.
proc ::tuvk::pinmap::clock_check {got where} {
    variable clock_edge
    if {[dict exists $got period] && [::tuvk::spice::num [dict get $got period]] <= 4 * $clock_edge} {
        ::tuvk::fail "$where: period '[dict get $got period]' must be longer than [expr {4 * $clock_edge}] s (the clock's edges are $clock_edge s)"
    }
    if {[dict exists $got duty] && ([::tuvk::spice::num [dict get $got duty]] <= 0 || [::tuvk::spice::num [dict get $got duty]] >= 1)} {
        ::tuvk::fail "$where: duty '[dict get $got duty]' must lie between 0 and 1 (the fraction of the period the clock is high)"
    }
}

# How a need is written, for messages.
proc ::tuvk::pinmap::form {k} {
    dict get {sensor sensor supply supply ground ground dc dc=vref polarity polarity=positive|negative
        voltage voltage=<V> current current=<A> direction direction=in|out
        period period=<s> duty duty=<0..1>} $k
}

# What the benches read from the pin map: .param lines (tuvk_vref in V, tuvk_ibias in A, positive
# into the pin; with a clock, its source and tuvk_clk_period/duty/start) and control lines
# (tuvk_polarity: +1 for a positive-going output pulse, -1 for negative; the clock's figures).
proc ::tuvk::pinmap::params {pm} {
    set par {}
    set ctl {}
    if {[dict exists $pm needs vref]} { lappend par [format tuvk_vref=%.6g [::tuvk::spice::num [dict get $pm needs vref voltage]]] }
    if {[dict exists $pm needs ibias]} {
        set i [::tuvk::spice::num [dict get $pm needs ibias current]]
        lappend par [format tuvk_ibias=%.6g [expr {[dict get $pm needs ibias direction] eq "in" ? $i : -$i}]]
    }
    if {[dict exists $pm needs output]} { lappend ctl "let tuvk_polarity = [expr {[dict get $pm needs output polarity] eq "positive" ? 1 : -1}]" }
    set src {}
    if {[dict exists $pm needs clock]} {
        lassign [::tuvk::pinmap::clock $pm] cpar line cctl
        lappend par {*}$cpar
        lappend src $line
        lappend ctl {*}$cctl
    }
    list [concat [expr {$par eq "" ? {} : [list ".param [join $par]"]}] $src] $ctl
}

# The clock role's .param words, its source line (node tuvk_clk: high at the operating point until
# clock_start, then low for period*(1-duty) and high for period*duty, edge to edge) and control lines.
proc ::tuvk::pinmap::clock {pm} {
    variable clock_start
    variable clock_edge
    set t [::tuvk::spice::num [dict get $pm needs clock period]]
    set k [::tuvk::spice::num [dict get $pm needs clock duty]]
    set par [list [format tuvk_clk_period=%.6g $t] [format tuvk_clk_duty=%.6g $k] [format tuvk_clk_start=%.6g $clock_start]]
    set low [format %.6g [expr {$t * (1 - $k) - $clock_edge}]]
    set src [format "Vtuvk_clk tuvk_clk 0 pulse({vdd} 0 %.6g %.6g %.6g %s %.6g)" $clock_start $clock_edge $clock_edge $low $t]
    set ctl [list [format "let tuvk_clk_period = %.6g" $t] [format "let tuvk_clk_duty = %.6g" $k] [format "let tuvk_clk_start = %.6g" $clock_start]]
    list $par $src $ctl
}

# A bench's lines with every '@dut' instance written as a call of the top in its own pin order.
proc ::tuvk::pinmap::expand {d pm b} {
    set n 1
    lmap line [dict get $b pre] {
        incr n
        if {![regexp -nocase {^\s*(x\S*)\s+@dut\M(.*)$} $line -> name rest]} { set line } else {
            ::tuvk::pinmap::call $d $pm $name $rest "[dict get $b file] line $n"
        }
    }
}

# One '@dut' call: role=node words -> "<name> <nodes in pin order> <top>".
proc ::tuvk::pinmap::call {d pm name rest where} {
    variable ties
    if {$pm eq ""} { ::tuvk::fail "$where: the bench wires the design by role (@dut), but [dict get $d dir] has no pinmap.tsv" }
    set wired [dict create]
    foreach w [regexp -all -inline {\S+} $rest] {
        if {![regexp {^([a-z_]+)=(\S+)$} $w -> role node]} { ::tuvk::fail "$where: '$w' is not role=node" }
        dict set wired $role $node
    }
    foreach role [dict keys $wired] {
        if {![dict exists $pm role $role]} { ::tuvk::fail "[dict get $pm file]: no pin for role '$role', which $where wires (an unmapped role)" }
    }
    set nodes [lmap pin [dict get $d pins] {
        set role [dict get $pm pin $pin]
        set from [expr {[dict exists $ties $role] ? [dict get $ties $role] : $role}]
        if {$role eq "clock" && ![dict exists $wired clock]} { dict set wired clock tuvk_clk }
        if {![dict exists $wired $from]} { ::tuvk::fail "$where: pin '$pin' (role $role) would be left unconnected: the bench wires no '$from'" }
        dict get $wired $from
    }]
    return "$name [join $nodes] [dict get $d top]"
}
