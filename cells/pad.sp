.subckt pad pad vss mis=0 share=1
* bond pad, ESD diodes and their wiring, lumped
* share is 0 on the second cell of a pin whose driver already carries the pad
Cpad pad vss {share*150f*cscale}
.ends pad
