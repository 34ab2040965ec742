nmosamp small-signal gain and bandwidth into 1 pF
* @measures gain_db f3db
Vdd vdd 0 {vdd}
Vss vss 0 0
Vin in 0 dc 1.0 ac 1
X1 vdd in out vss nmosamp
Cl out 0 1p
.control
ac dec 20 1k 10G
meas ac gain_db find vdb(out) at=1k
let g3 = gain_db - 3
meas ac f3db when vdb(out)=g3 fall=1
wrdata ac.txt vdb(out)
.endc
.end
