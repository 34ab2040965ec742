# The pin map: the roles the benches drive and probe, mapped to a design's own pins (pinmap.tsv), so
# one set of benches serves every channel of a kind. A bench instantiates the design under test as
#     X<name> @dut role=node role=node ...
# and the kit writes the call in the subcircuit's own pin order; what a role needs (the reference
# voltage, the bias current and its direction, the output's polarity) reaches the bench as
# .param tuvk_<...> and control vectors.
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
    }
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
    foreach {k ok} {current number voltage number direction {in out} polarity {positive negative} dc {vref}} {
        if {![dict exists $got $k]} continue
        set v [dict get $got $k]
        if {$ok eq "number" ? [catch {::tuvk::spice::num $v}] : $v ni $ok} {
            ::tuvk::fail "$where: $k '$v' must be [expr {$ok eq "number" ? "a number (SPICE units)" : [join $ok { or }]}]"
        }
    }
    return $got
}

# How a need is written, for messages.
proc ::tuvk::pinmap::form {k} {
    dict get {sensor sensor supply supply ground ground dc dc=vref polarity polarity=positive|negative
        voltage voltage=<V> current current=<A> direction direction=in|out} $k
}

# What the benches read from the pin map: .param lines (tuvk_vref in V, tuvk_ibias in A, positive
# into the pin) and control lines (tuvk_polarity: +1 for a positive-going output pulse, -1 for negative).
proc ::tuvk::pinmap::params {pm} {
    set par {}
    set ctl {}
    if {[dict exists $pm needs vref]} { lappend par [format tuvk_vref=%.6g [::tuvk::spice::num [dict get $pm needs vref voltage]]] }
    if {[dict exists $pm needs ibias]} {
        set i [::tuvk::spice::num [dict get $pm needs ibias current]]
        lappend par [format tuvk_ibias=%.6g [expr {[dict get $pm needs ibias direction] eq "in" ? $i : -$i}]]
    }
    if {[dict exists $pm needs output]} { lappend ctl "let tuvk_polarity = [expr {[dict get $pm needs output polarity] eq "positive" ? 1 : -1}]" }
    list [expr {$par eq "" ? {} : [list ".param [join $par]"]}] $ctl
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
        if {![dict exists $wired $from]} { ::tuvk::fail "$where: pin '$pin' (role $role) would be left unconnected: the bench wires no '$from'" }
        dict get $wired $from
    }]
    return "$name [join $nodes] [dict get $d top]"
}
