# Chopped transients crawling on the capacitor array at abstol 1e-18

At the channel's abstol of 1e-18 A, a chopped transient took bursts of nanosecond steps after every clock edge and ran for hours per millisecond.

Cause. pemlin_caps holds 272 cap_cmim units, each with the kit's 55 mohm series resistor. Every clock edge moves charge through them, and the current tolerance of 1e-18 A on each of those internal nodes is far below the rounding of the picoampere currents that flow there.

Fix. The chopped channel benches set abstol 1e-13 in their fixture, benches/chop/fixture.spice. The OTA inputs of pemlin_chop carry their signal at f_chop through 4 f_chop Cf (about 3 nS), so no figure there rests on femtoampere currents; the pseudo-resistors only set the inputs' DC level. The block benches keep the project's 1e-18.
