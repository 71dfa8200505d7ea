# Time step too small at the seventh clock period

Chopped transients stopped with 'timestep too small' at the same clock edge every time: the 7th period at 10 kHz and at 5 kHz, the 21st at 10.0123 kHz. The circuit was quiet there.

Cause. The failure followed the clock's period and edge, not the circuit, which points at the breakpoints that ngspice places at each corner of the pulse source: with a period and edge that binary floating point does not hold exactly, two of them can land closer than the minimum step. This was not traced inside ngspice. The option minbreak did not move the failure.

Fix. f_chop is 8192 Hz, a period of 2^-13 s, and the clock edge 2^-25 s (29.8 ns), both exact in binary, and no chopped transient has stopped at an edge since. 8192 Hz also sits where the design wants f_chop: above 20 times the 250 Hz band and a quarter of the 2.8 MHz folding pole is far above it.
