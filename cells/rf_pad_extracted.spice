* rf pad as drawn: the kit's ESD pair and the wiring capacitance that Magic finds on this layout.
* Magic can't extract the ESD devices, so the pair is written here as placed.
.subckt rf_pad pad vdd vss
xd1 vdd pad vss diodevdd_2kv m=1
xd2 vdd pad vss diodevss_2kv m=1

* Pad metal to substrate: the TopMetal2 octagon and its tab are 5382 um2 and 281 um, at the kit's
* 3.233 aF/um2 and 31.175 aF/um 17.4 fF and 8.8 fF, and the tab's Metal3 adds 2.3 fF, so 28.4 fF.
* Magic finds 31.7 fF for the same metal alone. The rest of cpad is the Metal3 bus and the pad's
* Metal2 fingers inside the ESD cells over their substrate rings.
cpad pad vss 50.1f
cpad_vdd pad vdd 13.8f
csupply vdd vss 46.3f
.ends rf_pad
