#!/usr/bin/env tclsh
# Hand model of the fast TIA with a bipolar input (seed 000_17a8edf1d3613ea9, sec. 4.2, fig. 9, app. B,
# eq. 4.75): a topology script that a design names in design.tcl (hand_model); kit/hand.tcl calls it
# through one interface (kit/README.md: hand analysis).
# Standalone: tclsh topologies/fasttia/hand.tcl gm 0.78 rpi 300 RC 35 Rf 4e3 Cf 60e-15 Cin 1.5e-12 CL 6e-12 T 300 Q 2e-15 tc 150e-12
# (the seed's example of sec. 4.2.4: tau 178 ps, zeta 1.09, Rm0 2.61 kOhm, sigma_b 449.9 uV.)
namespace eval ::tuvk::hand::model {
    # Inputs, SI: gm (S) and r_pi (ohm) of the input HBT, the collector load RC (ohm), Rf, Cf, the input
    # and collector capacitances Cin, CL (F), T (K, the corner's), the charge Q (C) and its collection
    # time tc (s) of the seed's rectangular current pulse (eq. 4.2).
    variable inputs {gm rpi RC Rf Cf Cin CL T Q tc}
    # Printed results in this order.
    variable results {wn zeta tau Rm0 Rm0_approx gain slope noise noise_b noise_c noise_rc noise_rf jitter}
    # Figures the design report sets beside an ngspice measure sim_<figure>, with their SI unit.
    variable compared {wn rad/s zeta 1 gain V/C slope V/s noise V jitter s}
    # Curves tuvk hand writes for the datasheet: figure, the input swept, from, to, points.
    variable sweeps {{jitter Q 1e-15 12e-15 45}}
    variable kB 1.380649e-23
}

# The model's figures from its inputs (dict of SI values), keyed as in $results.
proc ::tuvk::hand::model::figures {p} {
    dict for {name value} $p { set $name [expr {double($value)}] }
    set k $::tuvk::hand::model::kB
    set xi [expr {$CL * $Cin + $CL * $Cf + $Cin * $Cf}]
    set N [expr {$rpi * (1 + $gm * $RC) + $RC + $Rf}]
    # 4.44, 4.45
    set wn [expr {sqrt($N / ($Rf * $RC * $rpi * $xi))}]
    set zeta [expr {0.5 * ($rpi * $Cin * ($Rf + $RC) + $Rf * $Cf * ($rpi * (1 + $gm * $RC) + $RC)
                           + $RC * $CL * ($Rf + $rpi)) / sqrt($N * $Rf * $RC * $rpi * $xi)}]
    set tau [expr {1 / $wn}]
    # 4.48 and its approximation 4.49 (R* = Rf || RC, Rin = r_pi (Rf + RC) / N)
    set Rm0 [expr {($rpi * $gm * $RC * $Rf - $rpi) / $N}]
    set Rs [expr {$Rf * $RC / ($Rf + $RC)}]
    set Rin [expr {$rpi * ($Rf + $RC) / $N}]
    set Rm0_approx [expr {$gm * $Rs * $Rin}]
    # peak per charge of 4.70 (4.50 convolved with the rectangular pulse), at T_peak of 5.31
    set I0 [expr {$Q / $tc}]
    set x [expr {exp($tc / $tau)}]
    set Tp [expr {$x * $tc / ($x - 1)}]
    set vpk [expr {$I0 * $Rm0 * (exp(-($Tp - $tc) / $tau) * (1 + ($Tp - $tc) / $tau) - exp(-$Tp / $tau) * (1 + $Tp / $tau))}]
    set gain [expr {$vpk / $Q}]
    # 4.53 at its maximum: t = tc when tc < tau (4.73, 4.74), else t = tau (4.55)
    set ts [expr {min($tc, $tau)}]
    set slope [expr {$I0 * $Rm0 * $ts * exp(-$ts / $tau) / ($tau * $tau)}]
    # appendix B: base shot noise B.3, collector shot noise B.13 (R_out B.8), RC B.16, Rf B.20
    set Rout [expr {$RC * ($rpi + $Rf) / $N}]
    set noise_b [expr {sqrt($k * $T / (4 * $rpi * $tau) * ($gm * $Rs * $Rin) ** 2)}]
    set noise_c [expr {sqrt($k * $T * $gm / (4 * $tau) * ($Rout ** 2 + $Rs * $Rin * ($Cin + $Cf) ** 2 / $xi))}]
    set noise_rc [expr {sqrt($k * $T / (2 * $tau * $RC) * ($Rout ** 2 + $Rs * $Rin * $Cin / $CL))}]
    set noise_rf [expr {sqrt($k * $T * $Rf / (1 + ($Rf + $RC) / ($rpi * $gm * $RC)) ** 2 / (2 * $tau))}]
    set noise [expr {sqrt($noise_b ** 2 + $noise_c ** 2 + $noise_rc ** 2 + $noise_rf ** 2)}]
    # 4.75: the total noise over the steepest slope
    set jitter [expr {$noise / $slope}]
    set out [dict create]
    foreach name $::tuvk::hand::model::results { dict set out $name [set $name] }
    return $out
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] kit hand.tcl]
    ::tuvk::hand::script $::argv
}
