* VCO varactors

.subckt vco_varactor outp outn vtune vss

* Accumulation varactor bank, wells on vtune
* Nine cells of 9.35/0.8 um by 10 give 626 fF of small-signal swing from vtune
* 0.1 to 1.1 V (varactor_ac at tt). The drawn bank's thick tank lines add about
* 50 fF of fixed capacitance, so w came down from 9.74 um with the fixed caps to
* hold the core's capacitance at vtune 0.6 V, and the band centre, where it was.
* Above about 52 C the kit's well diode dsubw gets a negative junction
* potential under ngspice's default TLEVC = 0 law, and transient and AC
* analyses fail. Benches must set altermod PATH.xvN:dsubw tlevc = 1 for
* every cell below.
xv1 outp vtune outn vss sg13_hv_svaricap w=9.35u l=0.8u Nx=10
xv2 outp vtune outn vss sg13_hv_svaricap w=9.35u l=0.8u Nx=10
xv3 outp vtune outn vss sg13_hv_svaricap w=9.35u l=0.8u Nx=10
xv4 outp vtune outn vss sg13_hv_svaricap w=9.35u l=0.8u Nx=10
xv5 outp vtune outn vss sg13_hv_svaricap w=9.35u l=0.8u Nx=10
xv6 outp vtune outn vss sg13_hv_svaricap w=9.35u l=0.8u Nx=10
xv7 outp vtune outn vss sg13_hv_svaricap w=9.35u l=0.8u Nx=10
xv8 outp vtune outn vss sg13_hv_svaricap w=9.35u l=0.8u Nx=10
xv9 outp vtune outn vss sg13_hv_svaricap w=9.35u l=0.8u Nx=10

.ends vco_varactor
