* refchan_hit: one pixel's channel from the sensor to a digital hit: the reference
* channel refchan (CSA + gm-C stage, designs/refchan) and the leading-edge
* discriminator disc with its trim DAC and register (designs/disc), both by
* reference (design.tcl names their netlist files).
* Pins: in (sensor), hit (digital hit), vref (1.5 V reference line of both),
* ibias (refchan's 10 uA), idisc (the discriminator's 5 uA), d0..d5 wr rd q0..q5
* (the trim register's column data lines, row strobes and column read lines),
* vdd, vss. Inner net ana: refchan's output, the discriminator's input.
.subckt refchan_hit in hit vref ibias idisc d0 d1 d2 d3 d4 d5 wr rd q0 q1 q2 q3 q4 q5 vdd vss
Xch in ana vref ibias vdd vss refchan
Xd ana vref idisc hit d0 d1 d2 d3 d4 d5 wr rd q0 q1 q2 q3 q4 q5 vdd vss disc
.ends refchan_hit
