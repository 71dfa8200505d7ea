* pemlin channel holds: DC state of a settle pulse for the small-signal benches
* With the settle switches open, Newton cannot resolve the femtoampere balance
* at S and the OTA inputs. These 1e30 H inductors are shorts at DC and, at 6e24
* ohm at 1 uHz, ten decades above the pseudo-resistor, open for every signal.
* They reach the inner nets of the instance xdut, so they hold whatever netlist
* of pemlin_channel the run supplies.
Lholdsp xdut.sp xdut.xp 1e30
Lholdsn xdut.sn xdut.xn 1e30
Lholdxp xdut.xp outn 1e30
Lholdxn xdut.xn outp 1e30
