* fasttia: the fast-TIA reference channel = refchan's bias block + the fast
* TIA + refchan's gm-C stage (AC coupling, baseline restorer at vref).
* Pins as refchan: in (sensor), out (to the discriminator, DC point = vref),
* vref, ibias (10 uA in), vdd (3.3 V), vss.
.subckt fasttia in out vref ibias vdd vss
Xbias ibias pbias vcas ptat vref vdd vss refchan_bias
Xtia in csa_out pbias vcas ibias vdd vss fasttia_tia
Xgmc csa_out out vref pbias ptat vdd vss refchan_gmc
.ends fasttia
