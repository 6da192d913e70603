# clkbuf: spine far end short of full swing

The first sizing (driver n 9 um, p 18 um, first inverter p/n ratio 2) reached only 0.11 to 1.17 V at the far end of the spine with a duty cycle of 27 to 31% (`benches/blocks/clkbuf_spine.sp` at tt). The p/n ratio of 2 put every trip point below mid-rail, and the driver could not charge 0.3 pF through its pull-up within half a 3.2 GHz period.

We moved every stage to a p/n width ratio of 3 and grew the chain to a driver of n 15 um and p 45 um with a taper near 3. The far end now swings from 0.05 to 1.71 V with a 50.0% duty cycle for 8.4 mW, against the 9 mW budget. The bias resistor was also cut from 100 kohm to 25 kohm. With 100 kohm and 76 fF the bias settles in tens of nanoseconds, and the far-end frequency read 3.214 GHz rather than 3.2 GHz 5 ns into the run.
