* disc_bit: one static latch of the trim register, transparent while wr = 1.
* Written from the column data line d through the transmission gate
* XTN/XTP; the inverter XIN/XIP gives xb; while wr = 0 the clocked inverter
* XFP1/XFP2/XFN2/XFN1 closes the loop from xb back to x (static hold). The
* DAC takes b = x and its complement bb = xb. Read: while rd = 1 the
* clocked inverter XRP1/XRP2/XRN2/XRN1 drives not(xb) = x onto the column
* read line q (released otherwise, so a column of pixels shares it).
.subckt disc_bit d wr wrb rd rdb q b bb vdd vss
XTN b wr d vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XTP b wrb d vdd sg13_hv_pmos w=1.2u l=0.45u ng=1 m=1
XIN bb b vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XIP bb b vdd vdd sg13_hv_pmos w=1.2u l=0.45u ng=1 m=1
XFP1 f1 bb vdd vdd sg13_hv_pmos w=1.2u l=0.45u ng=1 m=1
XFP2 b wr f1 vdd sg13_hv_pmos w=1.2u l=0.45u ng=1 m=1
XFN2 b wrb f2 vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XFN1 f2 bb vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XRP1 r1 bb vdd vdd sg13_hv_pmos w=1.2u l=0.45u ng=1 m=1
XRP2 q rdb r1 vdd sg13_hv_pmos w=1.2u l=0.45u ng=1 m=1
XRN2 q rd r2 vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XRN1 r2 bb vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
.ends disc_bit
* disc_reg: the 6-bit trim register of one pixel: six disc_bit latches on
* the column data lines d0..d5 and read lines q0..q5, with the row's write
* and read strobes wr and rd (their complements made here).
.subckt disc_reg d0 d1 d2 d3 d4 d5 wr rd q0 q1 q2 q3 q4 q5 b0 b1 b2 b3 b4 b5 bb0 bb1 bb2 bb3 bb4 bb5 vdd vss
XWN wrb wr vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XWP wrb wr vdd vdd sg13_hv_pmos w=1.2u l=0.45u ng=1 m=1
XDN rdb rd vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XDP rdb rd vdd vdd sg13_hv_pmos w=1.2u l=0.45u ng=1 m=1
Xb0 d0 wr wrb rd rdb q0 b0 bb0 vdd vss disc_bit
Xb1 d1 wr wrb rd rdb q1 b1 bb1 vdd vss disc_bit
Xb2 d2 wr wrb rd rdb q2 b2 bb2 vdd vss disc_bit
Xb3 d3 wr wrb rd rdb q3 b3 bb3 vdd vss disc_bit
Xb4 d4 wr wrb rd rdb q4 b4 bb4 vdd vss disc_bit
Xb5 d5 wr wrb rd rdb q5 b5 bb5 vdd vss disc_bit
.ends disc_reg
