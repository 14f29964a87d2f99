* bauvco analog top
.subckt bauvco outp outn vtune iref vrefn vrefp en b4 b3 b2 b1 b0 strobe comp lo_p lo_n div2_out vdd vss

* buffer the digital pins
xbufen en en_core vdd vss pin_buffer
xbuf4 b4 c4 vdd vss pin_buffer
xbuf3 b3 c3 vdd vss pin_buffer
xbuf2 b2 c2 vdd vss pin_buffer
xbuf1 b1 c1 vdd vss pin_buffer
xbuf0 b0 c0 vdd vss pin_buffer
xbufstrobe strobe clk_cmp vdd vss pin_buffer
xbufcomp decision comp vdd vss pin_buffer
xbufdiv div2_q div2_out vdd vss pin_buffer

* oscillator core and the NMOS pair's gate bias
xcore outp outn vtune c0 c1 c2 c3 c4 en_core iref vbd vbn vdd vss vco_core
xnbias vbn en_core vbd vdd vss nbias

* amplitude detector and comparator
xdet outp outn vrefn vrefp vbd en_core vpk vrep vdd vss detector
xcmp vpk vrep clk_cmp decision decision_b vdd vss comparator

* LO buffers, divider input stage and pin drivers
* The dummy stage on lo_n matches the load that div2 puts on lo_p.
xlop outp lo_p_int en_core vdd vss lo_buffer
xlon outn lo_n_int en_core vdd vss lo_buffer
xdiv lo_p_int div2_q en_core vdd vss div2
xdummy lo_n_int dummy_q en_core vdd vss div2
xdrvp lo_p_int lo_p vdd vss lo_driver
xdrvn lo_n_int lo_n vdd vss lo_driver

* estimated wire loads of the routing between blocks
xwirecmp clk_cmp vss cparasitic c=3f
xwireen en_core vss cparasitic c=20f
.ends
