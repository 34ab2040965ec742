* refchan: one timing-pixel channel = bias + CSA + gm-C stage.
* Pins: in (sensor), out (to the discriminator, DC point = vref),
* vref (the discriminator's reference line), ibias (10 uA bias current in),
* vdd (3.3 V), vss.
.subckt refchan in out vref ibias vdd vss
Xbias ibias pbias vcas ptat vref vdd vss refchan_bias
Xcsa in csa_out pbias vcas ibias vdd vss refchan_csa
Xgmc csa_out out vref pbias ptat vdd vss refchan_gmc
.ends refchan
