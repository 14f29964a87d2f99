* VCO varactors

.subckt vco_varactor outp outn vtune vss

* Accumulation varactor bank, wells on vtune
* Nine cells of 9.52/0.8 um by 10 give 638 fF of small-signal swing from vtune
* 0.1 to 1.1 V (varactor_ac at tt). The width places the band. Each 0.1 um
* lowers it by about 9 MHz, and 9.52 um leaves vtune 0.1 V at ss, 1.08 V,
* 85 C with best-case passives and vtune 0.6 V at tt about equally far below
* and above 2.400 GHz.
* Above about 52 C the kit's well diode dsubw gets a negative junction
* potential under ngspice's default TLEVC = 0 law, and transient and AC
* analyses fail. Benches must set altermod PATH.xvN:dsubw tlevc = 1 for
* every cell below.
xv1 outp vtune outn vss sg13_hv_svaricap w=9.52u l=0.8u Nx=10
xv2 outp vtune outn vss sg13_hv_svaricap w=9.52u l=0.8u Nx=10
xv3 outp vtune outn vss sg13_hv_svaricap w=9.52u l=0.8u Nx=10
xv4 outp vtune outn vss sg13_hv_svaricap w=9.52u l=0.8u Nx=10
xv5 outp vtune outn vss sg13_hv_svaricap w=9.52u l=0.8u Nx=10
xv6 outp vtune outn vss sg13_hv_svaricap w=9.52u l=0.8u Nx=10
xv7 outp vtune outn vss sg13_hv_svaricap w=9.52u l=0.8u Nx=10
xv8 outp vtune outn vss sg13_hv_svaricap w=9.52u l=0.8u Nx=10
xv9 outp vtune outn vss sg13_hv_svaricap w=9.52u l=0.8u Nx=10

.ends vco_varactor
