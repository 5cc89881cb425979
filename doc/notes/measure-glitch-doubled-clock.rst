Glitches counted as periods
===========================

The first joined macro read 2.09 MHz with a duty cycle of 63%, and the period
measurement called it oscillating. The output carried a 5 ns glitch after every
rising edge, so rising crossings came alternately 1.19 us and 5 ns apart, and each
of those spans had exactly one falling crossing and a full swing. The measurement
now also requires every period of the window to lie within 25% of the median and
its high and low times to be at least 10% of it. A pytest case with a glitch at
every edge covers it.

The figures are from the schematic, in a design-time deck of the whole macro at tt that was not kept.
