* scbase: one timing-pixel channel = refchan's bias and CSA + the switched-capacitor baseline.
* Pins: in (sensor), out (to the discriminator, DC point = vref), vref, ibias (10 uA in),
* clk (the auto-zero clock, high = auto-zero; its source lives in the bench), vdd, vss.
* amp_out (the gain stage's output before the hold capacitor) is a net of this cell: the
* switched-capacitor benches probe it by that name in both views.
.subckt scbase in out vref ibias clk vdd vss
Xbias ibias pbias vcas ptat vref vdd vss refchan_bias
Xcsa in csa_out pbias vcas ibias vdd vss refchan_csa
Xsc csa_out out amp_out vref pbias clk vdd vss scbase_sc
.ends scbase
