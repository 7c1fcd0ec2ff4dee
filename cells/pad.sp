.subckt pad pad vss mis=0
* bond pad, ESD diodes and their wiring, lumped
Cpad pad vss {150f*cscale}
.ends pad
