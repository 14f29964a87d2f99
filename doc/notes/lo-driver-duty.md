# LO pin driver duty and the divider's clock

The reviewed plan hung a 0.5/1, 2/4, 8/16 um driver on div2's clock node for 100 fF pins. At ss_cold and ss_hot the pins swung only 0.6 to 1.12 V and div2's clock 0.12 to 0.98 V, so div2 failed. The driver's first stage loaded the clock node too much for the slow edges at 1.08 V.

The driver now starts with its own small stage (1/1.5 um) beside div2's clock gates. Its stages use Wp = 1.5 Wn, because Wp = 2 Wn stretched the pin's high time to a duty of 0.55 to 0.59 at ss_cold, and at 0.95 V some cycles missed full swing.

The stated pin load is 50 fF. With 100 fF the LO path drew 1.44 mA at tt, which left the macro too little of its 5.0 mA budget, so the driver was halved for 50 fF (0.32 mA a pin at tt, lo_div).
