* VCO fixed tank capacitors

.subckt vco_caps outp outn

* Band-centre trim, about 125 fF differential
* Trimmed from 7.3 um to 6.4 um against the drawn core's extraction, which
* adds about 97 fF to the tank at tt. This centres the band between ss_hot,
* where the lower edge is highest, and ff_hot, where the upper edge is lowest.
* The two caps face opposite ways, so that each tank node carries one bottom plate.
xc1 outp outn cap_cmim w=6.4u l=6.4u
xc2 outn outp cap_cmim w=6.4u l=6.4u

.ends vco_caps
