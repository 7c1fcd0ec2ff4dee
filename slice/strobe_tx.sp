.subckt heath_strobe_tx gate ck4 ck4b oe pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 sl0 sl1 sl2 pad vdd vss mis=0
* gated last stage
* A 0101 strobe at the full bit rate is ck4 itself, so the stage sends gate while ck4 is
* high and its grounded odd input while ck4 is low. gate may change only while ck4 is low.
* The stage and driver are those of heath_tx, which keeps the strobe's edges on the data's.
Xs4 gate vss ck4 ck4b ser vdd vss mux2 mis={mis}
Xdrv ser oe pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 sl0 sl1 sl2 pad vdd vss driver mis={mis}
Xpad pad vss pad

Cw_ser ser vss {cwire*cscale}
.ends heath_strobe_tx
