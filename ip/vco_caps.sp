* VCO fixed tank capacitors

.subckt vco_caps outp outn

* Band-centre trim, about 137 fF differential
* Set against the drawn core's extraction (top). 6.6 um keeps 124 fF at ff_hot,
* above the 120 fF that caps_differential asks for. The varactors take the rest
* of the trim.
* The two caps face opposite ways, so that each tank node carries one bottom plate.
xc1 outp outn cap_cmim w=6.6u l=6.6u
xc2 outn outp cap_cmim w=6.6u l=6.6u

.ends vco_caps
