.subckt heath_deser d strobe rst c0 c1 c2 c3 c4 c5 q0 q1 q2 q3 q4 q5 q6 q7 wclk vdd vss mis=0
* Counting serial bit 0 at the first rising strobe edge after rst falls, the j-th rising edge
* of wclk (j = 1, 2, ...) follows strobe edge 8j+7 and finds bits 8j-7 to 8j on q0 to q7.

* bit clock
xdelay strobe strobe_late c0 c1 c2 c3 c4 c5 vdd vss dline mis={mis}
xclock strobe_late ck ckb vdd vss clkbuf mis={mis}

* sampling
xsample d ck ckb even odd vdd vss sampler mis={mis}

* dividers
* The 2 GHz divider toggles on falling strobe edges, half a strobe period after the sampler
* outputs change. The 1 GHz divider toggles on falling ck2 edges for the same reason.
xdiv_2g ckb rst ck2 ck2b vdd vss div2 mis={mis}
xdiv_1g ck2b rst ck1 wclk vdd vss div2 mis={mis}

* 2 GHz stage
xdemux_even even ck2 ck2b even_early even_late vdd vss demux2 mis={mis}
xdemux_odd odd ck2 ck2b odd_early odd_late vdd vss demux2 mis={mis}

* 1 GHz stage
xdemux_oe odd_early ck1 wclk q0 q4 vdd vss demux2 mis={mis}
xdemux_ee even_early ck1 wclk q1 q5 vdd vss demux2 mis={mis}
xdemux_ol odd_late ck1 wclk q2 q6 vdd vss demux2 mis={mis}
xdemux_el even_late ck1 wclk q3 q7 vdd vss demux2 mis={mis}

Cw_strobe_late strobe_late vss {cwire*cscale}
Cw_ck ck vss {cwire*cscale}
Cw_ckb ckb vss {cwire*cscale}
Cw_even even vss {cwire*cscale}
Cw_odd odd vss {cwire*cscale}
Cw_ck2 ck2 vss {cwire*cscale}
Cw_ck2b ck2b vss {cwire*cscale}
Cw_ck1 ck1 vss {cwire*cscale}
Cw_even_early even_early vss {cwire*cscale}
Cw_even_late even_late vss {cwire*cscale}
Cw_odd_early odd_early vss {cwire*cscale}
Cw_odd_late odd_late vss {cwire*cscale}
.ends heath_deser
