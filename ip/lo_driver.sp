* LO pin driver

.subckt lo_driver in out vdd vss

* Isolate the divider's clock
xn1 first in vss vss sg13_lv_nmos w=1u l=0.13u      $ 2.5 um of gate on the buffer output, beside div2's 4 um of clock gates
xp1 first in vdd vdd sg13_lv_pmos w=1.5u l=0.13u    $ Wp = 1.5 Wn in every stage keeps the pin duty near 0.5 over the corners
xwire_first first vss cparasitic c=1f

* Taper by about two and a half
xn2 second first vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xp2 second first vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xwire_second second vss cparasitic c=2f

* Drive the pin
xn3 out second vss vss sg13_lv_nmos w=5u l=0.13u ng=2       $ sized for the stated 50 fF pin load
xp3 out second vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=4
xwire_out out vss cparasitic c=5f                           $ route to the pin
.ends lo_driver
