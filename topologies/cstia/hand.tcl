#!/usr/bin/env tclsh
# Hand model of the CS-TIA (seed 000_17a8edf1d3613ea9, sec. 3, 4.1, app. A, eq. 5.3): a topology
# script that a design names in design.tcl (hand_model); kit/hand.tcl calls it through one interface
# (kit/README.md: hand analysis): the variables inputs, results, compared, sweeps and the proc figures.
# Standalone: tclsh topologies/cstia/hand.tcl gm 0.013 RD 2000 Rf 11e3 Cf 50e-15 Cin 6.2e-12 CL 0.2e-12 gamma 0.67 T 300 Q 9e-15
namespace eval ::tuvk::hand::model {
    # Inputs of the model, SI: S, ohm, ohm, F, F, F, 1, K, C (T is the corner's temperature).
    variable inputs {gm RD Rf Cf Cin CL gamma T Q}
    # Printed results in this order; wn_approx (3.20) follows on its own line.
    variable results {wn zeta tau gain slope noise noise_m1 jitter wn_approx}
    # Figures the design report sets beside an ngspice measure sim_<figure>, with their SI unit.
    variable compared {wn rad/s zeta 1 gain V/C slope V/s noise V jitter s}
    # Curves tuvk hand writes for the datasheet: figure, the input swept, from, to, points.
    variable sweeps {{jitter Q 1e-15 12e-15 45}}
    variable kB 1.380649e-23
}

# The model's figures from its inputs (dict of SI values), keyed as in $results.
proc ::tuvk::hand::model::figures {p} {
    # doubles throughout: an input written 2000 must not turn R* into an integer division
    dict for {name value} $p { set $name [expr {double($value)}] }
    set k $::tuvk::hand::model::kB
    set Rs [expr {$Rf * $RD / ($Rf + $RD)}]
    set G0 [expr {$gm * $Rs - $Rs / $Rf}]
    set xi [expr {$CL * $Cin + $CL * $Cf + $Cin * $Cf}]
    # 3.19 (exact) and 3.20 (1 + G0 ~ gm R*, independent of RD)
    set wn [expr {sqrt((1 + $G0) / ($Rs * $Rf * $xi))}]
    set wn_approx [expr {sqrt($gm / ($Rf * $xi))}]
    # 3.21
    set zeta [expr {0.5 * ($Rf * ($Cin + $Cf * (1 + $G0)) + $Rs * $CL) / sqrt((1 + $G0) * $Rs * $Rf * $xi)}]
    set tau [expr {1 / $wn}]
    # 4.28 (peak per charge, V/C) and 4.21 (slope at t = tc, V/s)
    set gain [expr {$Rf / (exp(1) * $tau)}]
    set slope [expr {$Q * $gm / $xi}]
    # A.10: the closed form with the zero of the noise transfer neglected
    set noise [expr {sqrt($k * $T / (2 * $tau) * ($gamma / $gm + 1 / ($gm * $gm * $RD) + $Rf))}]
    # A.18, A.19, A.20 read as voltages: only k_B T gamma/2 (k_B T/2R_D, k_B T/2) under the root,
    # the rest outside, as eq. 4.32-4.34 write them and as A.15-A.17 give with tau from 3.20; the
    # printed A.18-A.20 put everything under the root (not volts), and A.20's R_f exponent must be
    # +1/4 (it is A.10's R_f term with tau = sqrt(R_f xi/g_m)).
    set cc [expr {($Cf + $Cin) / pow($xi, 0.75)}]
    set noise_m1 [expr {sqrt($k * $T * $gamma / 2) * $cc * pow($gm * $Rf, 0.25)}]
    set noise_rd [expr {sqrt($k * $T / (2 * $RD)) * $cc * pow($Rf / $gm, 0.25)}]
    set noise_rf [expr {sqrt($k * $T / 2) * pow($gm * $Rf / $xi, 0.25)}]
    # 5.3 with the total that App. A calls correct: A.10 underestimates M1 and R_D, so the jitter
    # divides sqrt(A.18^2 + A.19^2 + A.20^2), not the A.10 noise, by the 4.21 slope.
    set jitter [expr {sqrt($noise_m1**2 + $noise_rd**2 + $noise_rf**2) / $slope}]
    set out [dict create]
    foreach name $::tuvk::hand::model::results { dict set out $name [set $name] }
    return $out
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] kit hand.tcl]
    ::tuvk::hand::script $::argv
}
