* Operating point of the extracted tiehi and tielo at tt, 1.20 V and 25 C
* Run with ngspice -b in a folder that also holds the kit's .spiceinit and build/extracted/tiehi.spice and
* tielo.spice, with PDK=ihp-sg13g2. Each cell has its own supply, so each current is one cell's alone.
.lib cornerMOSlv.lib mos_tt
.include tiehi.spice
.include tielo.spice
.temp 25

VHIGH_VDD high_vdd 0 1.2
VHIGH_VSS high_vss 0 0
VLOW_VDD low_vdd 0 1.2
VLOW_VSS low_vss 0 0
XHIGH l_hi high_vdd high_vss tiehi
XLOW l_lo low_vdd low_vss tielo

.control
op
print v(l_hi) v(high_vdd)-v(l_hi) v(xhigh.net_low) i(vhigh_vdd) i(vhigh_vss)
print v(l_lo) v(low_vdd)-v(xlow.net_high) v(xlow.net_high) i(vlow_vdd) i(vlow_vss)
.endc
.end
