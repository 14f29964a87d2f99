* VCO fixed tank capacitors

.subckt vco_caps outp outn

* Band-centre trim, about 65 fF differential
* Trimmed from 7.3 um to 4.6 um against the drawn core's extraction, which
* adds about 97 fF to the tank at tt.
* The two caps face opposite ways, so that each tank node carries one bottom plate.
xc1 outp outn cap_cmim w=4.6u l=4.6u
xc2 outn outp cap_cmim w=4.6u l=4.6u

.ends vco_caps
