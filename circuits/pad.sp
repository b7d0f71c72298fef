* pad and esd, lumped
.subckt pad p vss
Cpad p vss {150f*cscale} $ bump, pad and esd diodes per pin
.ends pad
