Bias output too slow to charge the DAC gate line
================================================

With iref alone charging the DAC's gate line (about 2.3 pF of unit gates in weak inversion), ichg settled 5.2 us after the supply passed 1.4 V at ss, over the 5 us limit.

The bias now contains a boost follower that charges the line from vdd while a comparator device on the line carries less than a quarter-size copy of the core current. It turns off about 50 mV below the final line voltage, and settling then takes 2.4 us at ss.

The figures are from the schematic, in signoff sim runs of the bias and bias_loop benches and of design-time decks of the bias that were not kept, at the corners named.
