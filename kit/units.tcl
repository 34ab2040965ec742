# Units a spec row may use, as SI factors: a measure comes out of ngspice in SI.
namespace eval ::tuvk::units {
    variable factor [dict create \
        V 1 mV 1e-3 uV 1e-6 µV 1e-6 \
        A 1 mA 1e-3 uA 1e-6 µA 1e-6 nA 1e-9 \
        s 1 ms 1e-3 us 1e-6 µs 1e-6 ns 1e-9 ps 1e-12 fs 1e-15 \
        Hz 1 kHz 1e3 MHz 1e6 GHz 1e9 \
        C 1 pC 1e-12 fC 1e-15 \
        F 1 pF 1e-12 fF 1e-15 \
        Ohm 1 kOhm 1e3 MOhm 1e6 \
        W 1 mW 1e-3 uW 1e-6 µW 1e-6 \
        m 1 mm 1e-3 um 1e-6 µm 1e-6 nm 1e-9 \
        um2 1e-12 µm2 1e-12 mm2 1e-6 \
        V/C 1 mV/fC 1e12 V/V 1 dB 1 % 1e-2 1 1]
}

# Is this a unit the kit can scale?
proc ::tuvk::units::known {unit} {
    variable factor
    dict exists $factor $unit
}

# A unit as printed beside a number: the dimensionless 1 (a damping factor, a ratio) as nothing.
proc ::tuvk::units::shown {unit} {
    expr {$unit eq "1" ? "" : $unit}
}

# Express an SI value in the given unit (e.g. 4e12 V/C -> 4 mV/fC).
proc ::tuvk::units::from_si {value unit} {
    variable factor
    expr {$value / [dict get $factor $unit]}
}
