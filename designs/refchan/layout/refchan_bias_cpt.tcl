# refchan_bias_cpt: the bias block's ptat filter capacitor XCPT (subckt refchan_bias: cap_cmim,
# top plate ptat, bottom plate vdd), alone in a leaf cell so that the top cell can lay it over the
# CSA's load, where metal5 and TopMetal1 are free. The top cell joins its plates (geo: the
# device's terminal rectangles, cell coordinates, the device centred at 0 0).
namespace eval ::refchan_bias_cpt {
    namespace path ::tuvk::lay
    begin refchan_bias_cpt refchan_bias
    variable geo [device XCPT 0 0]
    variable bbox [dict get $geo bbox]
}
