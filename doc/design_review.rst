Design review
=============

The plan was reviewed before any circuit existed, a second set of cases was
read against the plan later, and the first transistor cut, the plan for the
drawn channel and the plan for the second floating bias were read again (C1 to
C4, D1 to D5, E1 to E6). Each row below is a case
that held, with the failing case, its severity, the fix now in the design, and
the bench or run that covers it. "Now" names what exists and runs in CI;
"later" names what is still on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the pair's well on S and the follower's drain at vss, C_S is 25 to
       60 fF. S can only fall at 2 I0/C_S (0.74 V/s at the fast corner) against
       the 7.85 V/s of a 0.25 V, 5 Hz output, so S turns into a peak detector and
       feeds a rectified current of about I0 into the OTA input.
     - serious
     - The floating bias bootstraps S. The follower's drain moves with S
       through a cascode, and the pair's and the settle switch's wells sit on
       W, a low-impedance copy of S. Target C_S of 2 fF or less.
     - Now: pr_dynamic at every corner (5 Hz sine and one-sided pulses, DC and
       harmonics of the current into a, lag of S), with the project row
       pr_rectification, unmet at fast; pr_dc's C_S estimate; the model
       bench's comparison with pr_dynamic at tt and fast (model_rectified,
       model_third) and its C_S on the extracted pemlin_pr (model_cs);
       model_thd at every corner; the baseline record of make records.
   * - R2
     - A model that takes the OTA from .ac alone misses the OTA's own THD term,
       which dominates at typical and slow, so model and transistors differ by
       10 to 37 dB. An ngspice transient at default tolerances also has a floor
       above the slow corner's true THD.
     - serious
     - The model takes the OTA's static transfer with its output limits from a
       DC sweep (ota_dc). The thd deck runs at ngspice's default reltol, and its
       figure must move less than 1 dB with reltol ten times tighter.
     - Now: ota_dc prints the OTA's gain over the swing at every corner
       (ota_gain_swing); the tolerance runs of thd at tt, slow and fast are
       recorded in runs/; model_thd and dynamic_range from the model bench,
       whose OTA is its static transfer from a DC sweep with the CMFB and bias.
   * - R3
     - A well on S leaks 130 to 280 fA at 70 C, all of it through device b. S
       sits 80 to 190 mV below the output, the pair turns one-sided, and THD at
       ss, 1.62 V, 70 C reaches -40 to -37.5 dB.
     - serious
     - The wells sit on W, fed from vdd through the floating bias. The schematic
       carries the kit's n-well-to-substrate diode at the estimated well area
       and perimeter on W and X.
     - Now: pr_dc at every corner (pr_symmetry, currents into a at +0.25 and
       -0.25 V within 10%, unmet at fast), pr_rest (pr_offset, DC difference
       of b and a below Vt), thd and ac at the fast corner; the crossing run at
       ss, 1.62 V, 70 C in runs/crossings.txt, where pr_symmetry and
       pr_rectification miss as at fast.
   * - R4
     - With the tone on from the start, both outputs swing 125 mV, so "within
       50 mV of vcm" never holds and the power-up bench gives no settle time.
     - serious
     - powerup holds settle for 20 ms, keeps the tone and the 50 Hz common mode
       off until 100 ms, takes settle_ms before 100 ms and SINAD over 1 to 2 s.
     - Now: powerup at every corner (startup) and at tt (function_tt).
   * - R5
     - The kit's PSP model puts a fixed 1e-15 S across every MOS, which ngspice's
       gmin does not reach. It adds 6 to 32% to the pair's conductance at
       typical and floors fHP near 2.4 mHz at the slow corner.
     - minor
     - The model carries the shunt as a known term. The datasheet marks
       slow-corner fHP as limited by the device model.
     - Now: pr_dc prints the conductance at codes 0, 4 and 7 at every corner;
       with the second floating bias the pair carries 116 to 145 fS at code 4
       (extracted pemlin_pr), far above the shunt. The model bench, which
       carries the settle switch's shunt as its own term, does not run on the
       second bias yet (signoff/pending).
   * - R6
     - The tail's output conductance times the mismatch of the CMFB-controlled
       sinks returns common mode as differential. With 20 um2 sinks this gives
       58 dB against the 55 dB row.
     - minor
     - The CMFB-controlled devices are 100 um2 or more, and the tail is
       cascoded or given 0.25 V.
     - Now: cmrr, worst of 30 mismatch samples at tt; the run with capacitor
       mismatch off in runs/cmrr_caps_matched_tt.txt (108.7 dB against
       86.6 dB on the schematic), so the capacitors set the figure.
   * - R7
     - At matched small-signal fHP the conventional channel self-biases and
       cancels its even harmonics, so in a steady 5 Hz sine it is only about
       3 dB worse, against the 15 dB stretch row.
     - minor
     - None to the requirement. The stretch row stays and may print unmet; the
       datasheet compares the channels with large one-sided waves and offset
       steps, where the technique matters.
     - Now: thd_ref at tt; the model's records for both channels (make
       records, runs/records_CORNER.txt).
   * - S1
     - In the plan's floating bias the follower and the diode both run from X to
       G, so the net current into X, G and W together is the vdd source less
       the two sinks, whatever S does. X cannot follow S, and a code change on
       the ground side drives all three nodes to a rail.
     - serious
     - The follower's drain returns to vss through a PMOS cascode whose gate
       follows S, so the follower takes the remainder of the vdd source, which
       exceeds the sum of the sinks at every code.
     - Now: pr_dc, pr_rest and pr_dynamic at every corner, and every channel
       bench, run the floating bias with the cascode.
   * - S2
     - Only the leaves get layout keys, and the benches join extracted leaves
       with schematic wiring. A drawn top level that swapped xp and xn, or that
       added 6 fF from each output to the far input (0.51 dB of gain), would
       pass every row.
     - serious
     - A configuration of kind analog lists pemlin_channel as a drawn cell with
       its own layout key, and the extracted rows come from that whole-channel
       netlist; the leaf configuration keeps the block checks.
     - Now: signoff/pemlin_channel.toml (kind analog) runs DRC, LVS and
       extraction of the whole drawn channel and holds its gain row on the
       extracted netlist; signoff/pemlin.toml judges every channel row on the
       same extraction.
   * - C1
     - Cut at the OTA outputs, the common-mode loop gain shows two
       right-half-plane open-loop poles (phase +45 degrees at 1 Hz, +180 near
       10 kHz). The Miller capacitors from cmc to the outputs straddle that cut,
       so the open loop there is the channel with its Miller loop broken, and a
       phase margin read modulo 360 degrees says nothing about a loss of loop
       gain in overload.
     - serious
     - The compensation is kept and the capacitors move to the driver side of
       the cut: pemlin_cmfb brings them out on their own ports (millerp,
       millern), which the channel joins to the outputs, and the loop bench
       keeps them with the OTA, so the Miller loop stays closed. The loop gain
       then starts at -90 degrees and crosses near 30 kHz with 47 to 67 degrees
       of margin over the corners (extracted leaves), with no right-half-plane
       pole. A cut at the sense gates was bridged by the extracted coupling from
       millerp to the sense gate.
     - Now: loop (stability_cm) at every corner, on the listed leaves with the
       channel's wiring, because the probe needs a cut wire; cm_recovery
       (project rows cm_recovery and cm_ringing) on the extracted channel at
       every corner, a 5 uA common-mode kick into both outputs for 1 ms. A
       10 uA kick stops ngspice at the release on the W well diodes, recorded
       in runs/cm_recovery_kick_tt.txt.
   * - C2
     - ac, noise, cmrr and fhp_match ran on generated copies of the channel
       with DC holds inside, so they would never simulate the drawn channel.
     - serious
     - The holds sit in benches/channel_holds.spice on the instance's inner nets
       (xdut.sp, xdut.xp), so they hold whatever netlist signoff supplies; the
       copies and their generator are gone. The ac deck prints the held
       operating point per side.
     - Now: held_bias and held_well (project rows) at every corner; a test
       checks that every small-signal deck includes the holds and every deck
       with the channel includes the well diodes.
   * - C3
     - The code trims little and not at all at slow: g0 at codes 0, 4 and 7 is
       1.27, 1.34 and 1.48 fS at slow, where the kit's MOS shunt sets it, and
       fHP at code 4 spans about 2 mHz to 0.26 Hz over the corners.
     - minor
     - The second floating bias (below) sets the pair's current from a replica
       of its own device, so the code sets the corner at every corner.
     - Now: pr_dc prints g0 at codes 0, 4 and 7 at every corner; the project
       rows hp_corner_floor (code 4 at least 0.05 Hz) and code_span (code 7
       over code 0 at least 6) at every corner.
   * - C4
     - In record the differential output sat about -16 mV off after the settle
       release. The cause is the bench, not charge injection: the pulse ended
       at 1 ms with the 10 Hz tone already on, so Cin stored 0.16 mV of tone,
       which the channel then shows times 100 and lets decay with the
       high-pass time constant through the 1 to 2 s window at fast.
     - minor
     - The tone and the interference in record start 1 ms after the release.
       The release step itself, from a bench with the electrode offset but no
       tone, is -0.002 mV at tt on the schematic. On the extracted channel with
       the first floating bias it was 8 to 20 mV, because S jumped towards vdd
       at the release; with the second bias S stays with a (release prints
       V(S) - V(a) 10 ms after the release).
     - Now: release (release_step at every corner, and release_offset over 10
       mismatch samples at tt); record (function) at every corner.
   * - D1
     - Once every cell has a layout key the rows simulate the extraction of the
       GDS, so a fault patched into design/ alone moves no figure, and faults
       aimed at rows that already fail catch nothing.
     - serious
     - Circuit slips go into the layout script and the schematic together
       (build "make gds") and aim at rows that pass without them.
     - Now: the fault tests/faults/loop_mirror_diode_short.patch (the replica
       loop's PMOS mirror diode drawn 2 um long instead of 8 um) must fail
       hp_corner; the fault
       tests/faults/follower_well_supply.patch (the floating bias's well on vdd,
       build "make layout") must fail model_cs, a figure of the model's fit;
       on a patched copy the model bench at tt read C_S at 27.1 fF against
       2 fF.
   * - D2
     - Listing pemlin_channel stops the run, because its schematic lacks the
       leaves and the n-well diodes, which Magic does not extract; an element on
       a missing inner net joins a fresh node without a word.
     - serious
     - The channel's [[cell]] schematic lists the six design files; the well
       diodes, at the drawn well sizes, and the nodesets sit in
       benches/channel_wells.spice; sp, sn, wp, wn, xpbias, xnbias, xp, xn and
       cmc are labelled in the top cell.
     - Now: held_bias and held_well at every corner; the wiring tests.
   * - D3
     - With extraction, CI could grow past 30 minutes (long records on the
       extracted netlist, serial extraction, one extraction per fault).
     - serious
     - The two configurations run side by side; THD under mismatch is a make
       target at fast (make mismatch), not a CI row; CI mismatch runs only on
       the short release and cmrr benches.
     - Now: the clean-clone time is stated in the README.
   * - D4
     - A 1 V common-mode step at the electrodes moves xp and xn out of the input
       pair's range and leaves charge that drains through saturated
       pseudo-resistors for hundreds of seconds.
     - serious
     - The recovery bench drives a common-mode current pulse into both outputs
       instead.
     - Now: cm_recovery at every corner.
   * - D5
     - Benches share no results, so R1's comparison of pr_dynamic with the
       model needs the model bench to rerun it; the stability rows' about text
       is locked and cannot say that loop runs on the leaves.
     - minor
     - The model bench reruns the 5 Hz transient of pemlin_pr (with the model);
       the README and this table say that loop runs on the listed leaves with
       the channel's wiring.
     - Now: the model bench, with model_rectified and model_third at tt and
       fast.

Second floating bias
--------------------

The first floating bias set V(G) - V(S) as the difference of two gate-source
voltages at different current densities, which carries nothing of the pair's
own threshold: on the extraction code 4 gave 1.9 mHz at slow, 6.6 mHz at tt and
0.27 Hz at fast. Four cases of the plan for its replacement (E1, E3, E5, E6)
are rows below, and the cases that turned up while it was built follow them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - A diode-connected replica cannot put G above its source, and the fast
       corner needs G 40 to 155 mV above S; in triode the replica holds the
       pair at 21 to 29 fA at every code.
     - serious
     - The replica XMq (20 um x 1 um, source and well on W) has a drain of its
       own, replica_drain, and two 1 um x 8 um mirrors return its current to G
       against the coded reference, so G settles where the replica carries
       the reference, on either side of S. A hand DC run of XMq alone (ff, 70 C)
       gives 0.27 to 0.41 pA of drain leakage over 0.05 to 0.5 V of drain:
       about 4% of the code-4 reference (8.3 pA) and a third of the code-0
       one (0.92 pA), so at fast code 0 the pair carries less than intended
       and the junction floor on a sets its conductance.
     - Now: pr_dc prints V(G) - V(S) at codes 0, 4 and 7 at every corner
       (extracted pemlin_pr: -37, -132 and -153 mV at tt; -179, -263 and
       -282 mV at slow; +231, +59 and +32 mV at fast); hp_corner_floor and
       code_span at every corner; make crossings for the two 70 C crossings.
   * - E3
     - The buffer's input device brings its gate-drain overlap onto S; C_S must
       stay under about 1.7 fF at code 4 and 0.3 fF at code 0.
     - serious
     - No new device sits on S. The replica's source is W, which the well driver
       XMw already copies from X at the follower's current density, and the
       follower keeps its bootstrap (well on X, drain through the cascode on
       level).
     - Now: pr_dc prints C_S at codes 0 and 4 (extracted: 0.37, 0.37 and
       0.44 fF at code 0, 0.37, 0.37 and 0.38 fF at code 4, at tt, slow and
       fast); model_cs at code 4. Code 0 sits above the 0.3 fF estimate; a
       hand run of pr_dynamic at code 0 on the extracted pemlin_pr gave 5.5%
       rectified at tt and 5.9% at slow, against 10%.
   * - E5
     - A slip of the new bias that moves fHP by only 2 stays inside the 0.05 to
       0.5 Hz window, so no row would catch it.
     - serious
     - The planted fault shortens the PMOS diode of the mirror that returns the
       replica's current to G from 8 um to 2 um, in the schematic and the
       layout script alike. G then gets about a quarter of the replica's
       current and fHP at code 4 rises about four to five times, past 0.5 Hz.
     - Now: tests/faults/loop_mirror_diode_short.patch must fail hp_corner.
   * - E6
     - At fast, ota_dc's operating point fell back to a transient one, so
       offset_v and idd_ua came from a transient with a 1 F servo.
     - minor
     - The servo drives the OTA's input at full scale, so its loop gain is the
       OTA's own, and the open-loop sweep runs at ngspice's default abstol, at
       which no point falls back.
     - Now: ota_dc (ota_gain_swing) at every corner.

Found while building it, each with a note under doc/failures/:

- With a code of (k+1) units the conductance at fast spanned only 4.6 times,
  because the p+ junctions on a add a floor that does not scale with the code
  (code_span_junction_floor.md). The reference is (2k+1) units.
- With 2 um x 2 um mirrors the NMOS diode at fast and code 0 sat below 3 Vt
  and the loop settled 14% short (replica_mirror_headroom.md). The mirrors are
  1 um x 8 um.
- A cap_cmim on G stalled every transient on its series resistor at the
  configuration's abstol (bias_capacitor_mim.md). G's capacitor is a PMOS in
  the X well.
- On the schematic without wiring S, X, W and G ring together after the
  release, since nothing ties the group to a fixed node (source_ringing.md).
  The extraction carries S's wiring, and pemlin_chop's schematic a 0.5 fF load
  on each S.
- During settle the first bias pulled G low, which dragged X down and threw S
  towards vdd at the release (settle_release_source_jump.md). Settle now adds
  leg 2 of the ladder (512 units) to G's reference, so the pair conducts about
  100 times more while X stays one V_SG above S, and at the release the loop
  brings G back at its own pace.
- On the extracted channel ngspice stopped at the settle release on the W well
  diode in record, powerup, thd_ref and some release samples
  (settle_release_timestep.md), 0.2 to 0.5 us into the fixture's 1 us fall
  of settle. The fixture's settle now falls in 10 ns, as a CMOS pin does.

Why this design: it reaches the rows with the devices that the first bias
already had. The follower, its cascode and the well driver stay as they were,
so S gains no capacitance, and W, already a low-impedance copy of S, serves as
the buffer's output S' of the plan. One short, wide replica at 800 times the
pair's current per device keeps its own drain leakage small against the
reference at codes 4 to 7, and the loop adds only the replica, two mirrors, G's
capacitor and the ladder. Each pseudo-resistor's bias draws 45 nA into X and
20 nA of local reference; the channel draws 7.24 uW at tt (power, extracted).

Chopper variant
---------------

Two cases of the plan concern pemlin_chop, which is a schematic with estimated
wire loads at this cut.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E2
     - A chopper at only the folding nodes leaves the PMOS current sources in
       baseband, about 40 uV sigma at the input; one at the input pair's
       drains leaves the NMOS sinks, about 100 uV sigma with their flicker.
       The ripple loop sees only what is chopped, so chop_offset fails by 4 to
       10 times.
     - serious
     - pemlin_ota_chop has choppers at both low-impedance pairs, the folding
       nodes and the PMOS cascodes' sources, on the same phases. Both make
       before they break, because opening a folding node stops a current
       source (doc/failures/chop_folding_node_gap.md). The noise estimate
       removes flicker only for the devices ahead of the folding chopper.
     - Now: chop_offset and chop_ripple over 10 mismatch samples at tt, and
       chop_ripple_held beside them; ota_dc prints the offset in each static
       phase; chop_noise. Later: corners of the offset, and the drawn cell.
   * - E4
     - A pseudo-resistor across the chopped Cf has its far end stepping by the
       output every half period; S rides the peaks, a rectified femtoampere
       current lifts the input common mode, and every edge is a fast step on a
       femtoampere node.
     - serious
     - In pemlin_chop each pemlin_pr runs from its OTA input to vcm. Both ends
       then stay within millivolts, and 4 f_chop Cf (about 3 nS at 8192 Hz)
       dwarfs the pair's conductance, so the gain holds.
     - Now: chop_gain, chop_gain_10hz and chop_function at every corner, whose
       records run through every clock edge from power-up.

Design decisions of the chopper variant:

- f_chop is 8192 Hz. It sits above 20 times the 250 Hz band and far below
  the folding pole (2.8 MHz at tt in ota_ac, schematic), and its period, 2^-13 s,
  is exact in binary, which the simulator's clock breakpoints need
  (doc/failures/chop_pulse_breakpoint.md).
- The main loop's bandwidth with 10 pF loads is about 3.9 kHz (ota_ac at tt,
  schematic), below f_chop,
  so the output recovers from each clock edge over most of a half period and
  carries a ripple that grows with the signal. The figures of the chopped
  records are taken on averages over whole chopper periods, as an ADC that
  integrates over a chopper period sees the output.
- A settle-controlled transmission gate across each feedback capacitor empties
  it after power-up and gives the operating point a DC loop
  (doc/failures/chop_operating_point.md).
- The pseudo-resistors' wells are carried as capacitance in the schematic
  (doc/failures/chop_well_diode_edges.md), and the chopped channel decks run
  at abstol 1e-13 (doc/failures/chop_capacitor_array_abstol.md).
- The ripple loop senses the output through 100 fF, demodulates with the same
  phases and integrates on 4 pF; its correcting pair steers 60 nA between the
  folding nodes. Its crossing is near 280 Hz, so it settles in a few
  milliseconds and tracks the 10 Hz signal.
