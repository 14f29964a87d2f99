* VCO fixed tank capacitors

.subckt vco_caps outp outn

* Band-centre trim, about 145 fF differential
* Set against the drawn core's extraction (top). At 6.4 um the band's lower
* edge at ss_hot came within 11 MHz of 2.400 GHz, and at 7.3 um the band
* centre at tt fell to 2.411 GHz, so 6.85 um splits the margins.
* The two caps face opposite ways, so that each tank node carries one bottom plate.
xc1 outp outn cap_cmim w=6.85u l=6.85u
xc2 outn outp cap_cmim w=6.85u l=6.85u

.ends vco_caps
