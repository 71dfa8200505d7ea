# Tone records past their time-outs with the configurations side by side

`make signoff` started the three configurations side by side. Each signoff run keeps as many simulations going as the machine has cores (eight here), so up to 24 ngspice processes shared eight cores. Once pemlin_pr had its replica-loop bias and the channel's transient benches ran on the extraction at tighter truncation tolerances, the long runs no longer fitted their time-outs: in one clean-clone .ci/run, signoff/pemlin.toml stopped thd, record and powerup at tt after 20 minutes, and signoff/pemlin_chop.toml stopped its record at tt after 45 minutes. Run alone with ngspice on one core, pemlin_chop's record at tt took 1311 s for its 32.5 ms, a third of that time beside a CI run.

## Fix

`make signoff` runs the configurations one after another, each into its own log, and prints the logs and the pending list after the last one. In the first clean-clone run in that order, signoff/pemlin.toml still stopped thd and record at slow and powerup at every corner after 20 minutes, with up to four other simulations beside it on the machine, so thd and record now have 40 minutes, powerup 90, and thd_ref and the model bench 60 (signoff/pemlin.toml). The next clean-clone run, with nothing beside it, passed in 5689 s.
