* LO buffer

* Buffer with its bias loop open between feedback and gate
* lo_buffer closes the loop, and the lo_loop testbench opens it here.
.subckt lo_buffer_core in out en vdd vss gate feedback

* Couple the tank node
* The top plate (PLUS) faces the tank, so the bottom plate's substrate
* capacitance lands on the gate net.
xcc in gate cap_cmim w=14u l=14u             $ 0.29 pF, 25x the gate net: 96% of the tank swing reaches the gate, and it sets the bias loop's dominant pole
xwire_in in vss cparasitic c=1.5f            $ tank-side wire to the plate
xwire_gate gate vss cparasitic c=2f          $ wire and bottom plate

* Invert the enable
xn_disable disable en vss vss sg13_lv_nmos w=0.3u l=0.13u   $ drives only the switch gate below
xp_disable disable en vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* Hold the gate at vdd while disabled
* first then rests at vss and out at vss, so div2's clock stops low. The
* supply is not switched, because a header in series with xp1 slowed its
* edges enough to stop the divider at ss_cold.
xp_clamp gate en vdd vdd sg13_lv_pmos w=0.3u l=0.13u   $ near minimum: it only holds leakage, and its drain sits on the tank-coupled net

* Self-biased first inverter
* The switching point sits at 0.55 V (ss_cold) to 0.68 V (ff_hot), where the
* NMOS runs at 1.5 to 65 uA/um and gm/ID of 28 to 6. At ss_cold an inverter
* with fan-out 1 has a small-signal gain below 1 at 2.44 GHz, so this stage
* works by large-signal switching and needs the light load on first.
* MOS junction areas are left at zero so that the kit wrapper computes them.
xn1 first gate vss vss sg13_lv_nmos w=1.2u l=0.13u             $ slews first near the rails at ss_cold down to 0.55 V amplitude, for a tank load near 12 fF
xp1 first gate vdd vdd sg13_lv_pmos w=2.4u l=0.13u    $ Wp = 2 Wn centres the switching point near vdd/2 at every corner
xwire_first first vss cparasitic c=1f

* Feed back through a resistor that opens while disabled
* The switch sits between the two halves, where the ripple is small. At the
* gate end its voltage-dependent resistance rectified the resistor's 2.4 GHz
* current and moved the bias by up to 20 mV at ss_cold.
xrf_first first resistor_end vss rhigh w=0.5u l=4.875u b=1        $ with xrf_gate 68 kohm typical (99 at ss_cold, 45 at ff_hot), half the first cut, so the gate slews from vdd and div2 toggles within 45 ns of en at ss_cold. The loop crosses unity at 18 to 125 MHz
xn_open resistor_end en resistor_middle vss sg13_lv_nmos w=1u l=0.13u      $ both near threshold at the bias point at ss_cold, so 1 um keeps the switch below the resistor there
xp_open resistor_end disable resistor_middle vdd sg13_lv_pmos w=1u l=0.13u
xrf_gate resistor_middle feedback vss rhigh w=0.5u l=4.875u b=1

* Restore the edges
xn2 second first vss vss sg13_lv_nmos w=0.5u l=0.13u   $ small, so that first stays light for swing and for the loop's second pole
xp2 second first vdd vdd sg13_lv_pmos w=1u l=0.13u     $ same ratio as the first inverter, so the thresholds track
xwire_second second vss cparasitic c=1f

* Drive the divider and the pin driver
xn3 out second vss vss sg13_lv_nmos w=1.5u l=0.13u   $ drives four clock gates of div2, the pin driver's 1/1.5 um input and the wire with full-swing edges
xp3 out second vdd vdd sg13_lv_pmos w=3u l=0.13u
xwire_out out vss cparasitic c=3f                    $ route to the divider and the pin driver
.ends lo_buffer_core

* Buffer with its bias loop closed
.subckt lo_buffer in out en vdd vss
xcore in out en vdd vss gate gate lo_buffer_core
.ends lo_buffer
