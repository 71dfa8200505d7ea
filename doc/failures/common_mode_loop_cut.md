# Common-mode loop gain with right-half-plane poles

The common-mode loop gain of the first cut, probed at the OTA outputs, fell at 20 dB per decade from 118 dB at 1 Hz while its phase climbed from +45 degrees through +90 at 10 Hz to +180 near 10 kHz, with 25 to 30 dB of gain still left (loop, every corner, schematic). That is the signature of two right-half-plane open-loop poles. The closed loop was stable, but only while the loop gain stayed up, and the phase margin of 47 to 65 degrees, read modulo 360 degrees, could not show it.

Cause. The CMFB compensates its loop with two 1 pF Miller capacitors from cmc to the outputs. With the probe at the OTA outputs these capacitors sit on the load side of the cut, so the open loop that the probe measures is the channel with its own Miller loop (cmc, OTA common-mode sinks, output, capacitor, cmc) broken as well. Moving both capacitors from the outputs to vss, or removing them, gave an ordinary loop with two left-half-plane poles (phase 0 to -180 degrees), which confirmed the cut as the source.

Fix. The capacitors stay, and pemlin_cmfb brings them out on their own ports, millerp and millern, which the channel joins to outp and outn. The loop bench cuts the common-mode loop at the CMFB's sense gates, the one unilateral point of the loop, with the Miller loop closed. There the loop gain falls from 91 dB at 1 Hz at -88 degrees and crosses near 30 kHz at -121 degrees, a margin of 59 degrees (tt, schematic), with no right-half-plane pole. The differential loop keeps its cut at the OTA outputs, where the capacitors cancel. A large-signal bench, cm_recovery, kicks both outputs with 5 uA for 1 ms on the extracted channel at every corner.
