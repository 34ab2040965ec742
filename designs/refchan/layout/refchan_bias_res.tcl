# refchan_bias_res: the bias block's five long rppd (subckt refchan_bias: XRT, XRP0, XRP1, XRF,
# XRV), turned flat and stacked 2.6 um apart, bottom up from the longest. The top cell places this
# strip under its channel of metal4 tracks (the resistors are poly: the channel's metal3 stubs and
# metal4 tracks pass over them). Each resistor's left end (its inner net: sr, sp0, sp1, pd, vcasr)
# lies under that net's bus line of refchan_bias, whose x the parent gives in `lefts` before
# drawing; its right end (vss, vdd, vdd, pbias, vcas) is a channel net. Both ends end in a via2
# (XRT's vss end only in its metal2 pad: the parent takes it back along the strip on metal2):
# conn points <inst>.l and <inst>.r for the parent.
namespace eval ::refchan_bias_res {
    namespace path ::tuvk::lay
    begin refchan_bias_res refchan_bias

    variable lefts      ;# inst -> x of its left end (set by the parent)
    variable order {XRT XRP0 XRP1 XRF XRV}
    variable ends [dict create]
    set kr 0
    foreach inst $order {
        set y [expr {0.5 + 2.6 * $kr}]   ;# the resistor's bottom edge
        set r [device $inst 0 0 -orient 90]
        set hx [expr {[lindex [dict get $r heads] 0 0] - 0.3}]   ;# left via's x with the device at 0
        set hy [lindex [dict get $r bbox] 1]
        select cell $inst; delete
        set r [device $inst [expr {[dict get $lefts $inst] - $hx}] [expr {$y - $hy}] -orient 90]
        set e [resends $r]
        foreach {key side} {bot l top r} {
            lassign [dict get $e $key] ex ey
            # (XRT's vss end goes back on metal2: no via2 there, under the channel's stubs)
            if {!($inst eq "XRT" && $side eq "r")} { via m2 m3 $ex $ey }
            conn $inst.$side m3 $ex $ey
            dict set ends $inst.$side [list $ex $ey]
        }
        incr kr
    }
    variable bbox [list 0 0 [tcl::mathfunc::max {*}[lmap {k v} $ends {expr {[lindex $v 0] + 0.5}}]] [expr {0.5 + 2.6 * ($kr - 1) + 1.4}]]
}
