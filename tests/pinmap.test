# The pin map (kit/pinmap.tcl): a foreign subckt's pins behind the roles the benches use; every error
# names the file and line.

# A design dict for a subckt 'ext' with pins in another team's order, its pinmap.tsv written from rows.
proc ::tt::pm_design {rows} {
    set dir [file join $::tt::build pinmap]
    file mkdir $dir
    set f [open [file join $dir pinmap.tsv] w]
    fconfigure $f -encoding utf-8
    puts $f "# a test pin map\nrole\tpin\tneeds"
    foreach r $rows { puts $f [join $r \t] }
    close $f
    dict create dir $dir top ext pins {VDDA VSSA IREF DIN EN AOUT VTH}
}

set ::tt::pm_good {
    {vdd VDDA supply} {vss VSSA ground} {ibias IREF {current=10u direction=out}} {input DIN sensor}
    {tie_high EN -} {output AOUT {dc=vref polarity=positive}} {vref VTH voltage=1.2}
}

tcltest::test pinmap-1 {a bench's @dut call in the subckt's own order, ties to the supply, the needs as .param and control lines} -body {
    set d [::tt::pm_design $::tt::pm_good]
    set pm [::tuvk::pinmap::load $d]
    set b [dict create file b.spice pre {{Vdd vdd 0 3.3} {Xch @dut input=in output=out vref=vr ibias=ib vdd=vdd vss=0}}]
    list [::tuvk::pinmap::expand $d $pm $b] {*}[::tuvk::pinmap::params $pm]
} -result {{{Vdd vdd 0 3.3} {Xch vdd 0 ib in vdd out vr ext}} {{.param tuvk_vref=1.2 tuvk_ibias=-1e-05}} {{let tuvk_polarity = 1}}}

tcltest::test pinmap-2 {bad pin maps: unknown role, a pin the subckt lacks, a pin left unconnected, a pin or role twice, a need missing, misspelt or out of range} -body {
    set cases {
        {{vdd VDDA supply} {vdd2 VSSA ground}}                      "line 4: unknown role 'vdd2'"
        {{vdd VDDX supply}}                                         "line 3: pin 'VDDX' is not a pin of ext"
        {{vdd VDDA supply}}                                         "pin 'VSSA' of ext is left unconnected"
        {{vdd VDDA supply} {vss VDDA ground}}                       "line 4: pin 'VDDA' mapped twice"
        {{vdd VDDA supply} {vdd VSSA supply}}                       "line 4: role 'vdd' mapped twice"
        {{ibias IREF current=10u}}                                  "line 3: role ibias needs 'direction'"
        {{ibias IREF {current=10u direction=up}}}                   "line 3: direction 'up' must be in or out"
        {{vref VTH voltage=high}}                                   "line 3: voltage 'high' must be a number"
        {{output AOUT {dc=vref polarity=positive gain=2}}}           "line 3: role output has no need 'gain'"
    }
    lmap {rows why} $cases {
        catch {::tuvk::pinmap::load [::tt::pm_design $rows]} msg
        string match "*build/tests/pinmap/pinmap.tsv*$why*" $msg
    }
} -result {1 1 1 1 1 1 1 1 1}

tcltest::test pinmap-3 {a bench against the map: a role it wires that the map lacks, a pin whose role it does not wire, no pin map at all} -body {
    set d [dict replace [::tt::pm_design [lrange $::tt::pm_good 0 end-1]] pins {VDDA VSSA IREF DIN EN AOUT}]
    set pm [::tuvk::pinmap::load $d]
    set res {}
    foreach {line why} {
        {Xch @dut input=in output=out vref=vr ibias=ib vdd=vdd vss=0}   "pinmap.tsv: no pin for role 'vref', which b.spice line 2 wires (an unmapped role)"
        {Xch @dut input=in output=out ibias=ib vdd=vdd}                  "b.spice line 2: pin 'VSSA' (role vss) would be left unconnected: the bench wires no 'vss'"
        {Xch @dut input=in output out}                                    "b.spice line 2: 'output' is not role=node"
    } {
        catch {::tuvk::pinmap::expand $d $pm [dict create file b.spice pre [list $line]]} msg
        lappend res [string match *$why $msg]
    }
    catch {::tuvk::pinmap::expand [dict replace $d dir nowhere] "" [dict create file b.spice pre {{Xch @dut input=in}}]} msg
    lappend res [string match "b.spice line 2: the bench wires the design by role (@dut), but nowhere has no pinmap.tsv" $msg]
} -result {1 1 1 1}

tcltest::test pinmap-4 {a clock pin: the kit's pulse source on tuvk_clk (high from the operating point to 5.03 ns, then low for period*(1-duty)), the clock's figures as .param and control lines, a bench's own clock node} -body {
    set d [dict replace [::tt::pm_design [concat $::tt::pm_good {{clock CK {period=10u duty=0.1}}}]] pins {VDDA VSSA IREF DIN EN AOUT VTH CK}]
    set pm [::tuvk::pinmap::load $d]
    set b [dict create file b.spice pre {{Xch @dut input=in output=out vref=vr ibias=ib vdd=vdd vss=0} {Xch2 @dut input=in output=out vref=vr ibias=ib vdd=vdd vss=0 clock=myck}}]
    list [::tuvk::pinmap::expand $d $pm $b] {*}[::tuvk::pinmap::params $pm]
} -result {{{Xch vdd 0 ib in vdd out vr tuvk_clk ext} {Xch2 vdd 0 ib in vdd out vr myck ext}} {{.param tuvk_vref=1.2 tuvk_ibias=-1e-05 tuvk_clk_period=1e-05 tuvk_clk_duty=0.1 tuvk_clk_start=5.03e-09} {Vtuvk_clk tuvk_clk 0 pulse({vdd} 0 5.03e-09 1e-09 1e-09 8.999e-06 1e-05)}} {{let tuvk_polarity = 1} {let tuvk_clk_period = 1e-05} {let tuvk_clk_duty = 0.1} {let tuvk_clk_start = 5.03e-09}}}

tcltest::test pinmap-5 {bad clock needs: a missing duty, a duty outside 0..1, a period shorter than its edges, a misspelt need} -body {
    set cases {
        {{clock CK period=10u}}                     "line 3: role clock needs 'duty'"
        {{clock CK {period=10u duty=1}}}            "line 3: duty '1' must lie between 0 and 1"
        {{clock CK {period=2n duty=0.5}}}           "line 3: period '2n' must be longer than"
        {{clock CK {period=10u duty=0.1 phase=0}}}  "line 3: role clock has no need 'phase'"
    }
    lmap {rows why} $cases {
        catch {::tuvk::pinmap::load [dict replace [::tt::pm_design $rows] pins {CK}]} msg
        string match "*pinmap.tsv*$why*" $msg
    }
} -result {1 1 1 1}
