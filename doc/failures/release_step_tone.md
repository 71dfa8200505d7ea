# Output offset after the settle release in the record bench

In the record bench the differential output sat about -16 mV off zero after the settle pulse ended at 1 ms (tt and slow), and at fast it started near -12 mV and decayed through the 1 to 2 s window, which held the function row to 43.1 dB at fast (schematic).

Cause. The bench, not the channel. The 10 Hz tone ran from t = 0, so when the pulse ended at 1 ms the input stood at 2.5 mV times sin(2 pi 10 Hz times 1 ms), about 0.16 mV differential. The pulse leaves the channel at zero output for whatever input it sees at the release, so the channel afterwards shows 100 times the difference from that sample, an offset of -15.7 mV that decays with the high-pass time constant (24 s at tt, 0.57 s at fast). A bench with the 100 mV electrode offset and no tone gives a release step of -0.002 mV at tt.

Fix. The record bench starts the tone and the 50 Hz interference 1 ms after the release. The release bench prints the release step at every corner, and over 10 mismatch samples at tt, as the project rows release_step and release_offset. In use, the datasheet states that the output restarts from the input's value at the moment settle falls.
