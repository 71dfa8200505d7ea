# Model THD at tt after the settle release

The model bench (pemlin/model_bench.py) compares the model's THD at 5 Hz and
1 Vpp with its own run of the thd deck on the extracted channel. The first
three versions of the model missed that comparison at tt by 1.4 to 14.4 dB, or
met it for the wrong reason.

## Cause

The thd deck holds settle for 1 ms and then releases it. On the extracted
channel S jumps to 1.45 V at tt when settle falls (see
settle_release_source_jump.md), far above both terminals, and then falls at the
rate that the pair's reverse currents allow. At tt it is still at 0.93 to
1.22 V during the THD window from 1.0 to 1.8 s. While S sits above the signal
the pair is off and S does not move with the output, so the distortion that S's
motion couples into the OTA input (1.46 fF from S to a) is missing from the
transistor figure until S comes down. Above about 1 V the follower leaves its
range, and the small-signal C_S grows from 0.36 fF to 30 fF.

## Attempts

| attempt | model | model THD at tt | transistors | error |
|---|---|---|---|---|
| 1 | pair I-V from the sweeps with S as a port, C_S only, S from rest | -78.5 dB | -77.0 dB | 1.4 dB |
| 2 | with the couplings of a to S and b from the 5 Hz admittances, S from rest | -62.6 dB | -77.0 dB | 14.4 dB |
| 3 | as 2, S starting where a block run of the settle pulse leaves it, C_S(S) from an .ac at 29 levels | -73.3 dB | -77.0 dB | 3.7 dB |
| 4 | as 3, C_S above the follower's range from the fall of S after the release | -78.6 dB | -77.0 dB | 1.5 dB |

Attempt 1 agreed for the wrong reason: against pr_dynamic it missed the third
harmonic of the current into a by 40 dB, because it had no coupling from S to
a. Attempt 3 followed S down to 1.2 V, then let it fall about 0.15 s early,
because the .ac points miss the large-signal capacitance between 1.1 and 1.3 V.

## Fix

A block run of pemlin_pr with a and b on vcm (benches/model/pr_release.sp)
holds settle for 1 ms, releases it and records S for 2 s. Its S matches the S
of the extracted channel in the THD record to within 2 mV at 1.0 and 1.5 s, so
the fall does not depend on the signal. Above vcm + 0.35 V the model takes C_S
as the DC current into S from its tables over the recorded rate of fall; below
that it keeps the .ac values. The DC tables were also made finer near zero
(the asinh scale of each table now follows its current 5 mV from zero), which
brought the model's high-pass corner at fast from 0.37 Hz to the extraction's
0.27 Hz.

The S jump itself remains a fault of the circuit, listed on signoff/pending as
settle_release.
