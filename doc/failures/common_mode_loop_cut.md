# Common-mode loop gain with right-half-plane poles

The common-mode loop gain of the first cut, probed at the OTA outputs, fell at 20 dB per decade from 118 dB at 1 Hz while its phase climbed from +45 degrees through +90 at 10 Hz to +180 near 10 kHz, with 25 to 30 dB of gain still left (loop, every corner, schematic). That is the signature of two right-half-plane open-loop poles. The closed loop was stable, but only while the loop gain stayed up, and the phase margin of 47 to 65 degrees, read modulo 360 degrees, could not show it.

Cause. The CMFB compensates its loop with two 1 pF Miller capacitors from cmc to the outputs. With the probe at the OTA outputs these capacitors sit on the load side of the cut, so the open loop that the probe measures is the channel with its own Miller loop (cmc, OTA common-mode sinks, output, capacitor, cmc) broken as well. Moving both capacitors from the outputs to vss, or removing them, gave an ordinary loop with two left-half-plane poles (phase 0 to -180 degrees), which confirmed the cut as the source.

Fix. The capacitors stay, and pemlin_cmfb brings them out on their own ports, millerp and millern, which the channel joins to outp and outn. The loop bench keeps them on the driver side of its cut at the OTA outputs, together with the OTA, so the Miller loop stays closed and the common-mode loop passes the cut once, as in a two-stage amplifier cut after its second stage. The loop gain then falls from about 91 dB at 1 Hz at -90 degrees and crosses near 30 kHz, with margins of 58.5, 66.6 and 47.3 degrees at tt, slow and fast (loop, extracted leaves), and no right-half-plane pole.

A cut at the CMFB's sense gates, tried first, gave the same clean loop on the schematic (58.9 degrees at tt) but not on the extracted leaves: there the loop gain started at 79 dB and -167 degrees at 1 Hz. The extracted CMFB couples millerp to the sense gate inside the cell, and across that cut this coupling is large against the gate's own capacitance, so it bridges the probe. At the OTA outputs the load side carries 10 pF and the same coupling does not matter.

The differential loop uses the same cut, where the two capacitors cancel at cmc. A large-signal bench, cm_recovery, kicks both outputs with 5 uA for 1 ms on the extracted channel at every corner.
