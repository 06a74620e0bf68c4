=====================
Spidra design review
=====================

The plan was reviewed before any design work by reviewers who had only the specification and the
plan. Each fault below was shown with a concrete failing case. The table gives the case, its
severity, the fix taken into the design, and the test or row that covers it.

1 Findings of the first review
==============================

The first review found the faults listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The next word reaches the 16C plate through the bridge, a NAND2 and the driver before S1
       opens, so Ct keeps part of the plate's fall and the 511 to 512 carry grows by about 0.9 LSB.
     - serious
     - w changes on the falling clock edge inside the reset clock, while en is low. The one
       exception is its return to zero in the first track clock, while S1, S2 and the balance
       switch tie the array to the input.
     - ``logic`` bench, row logic_bench (w change while share is high or on a rising edge fails), and the
       ``dac`` bench driving w with the converter's timing (carry_dnl).
   * - 2
     - A single-step MSB level has S2 closed since reset, while a two-step level closes S2 onto the
       released vdac. The two carry different S2 charge and the carry DNL is about -0.7 LSB.
     - serious
     - Every 10-bit trial is a two-step level, with a zero LSB word for the MSB trials. A 10-bit
       frame takes 20 steps.
     - ``logic`` bench (20 steps in a 10-bit frame, 5 in a 5-bit frame), ``dac`` bench (carry_dnl) and
       ``adc10`` (codes_10bit).
   * - 3
     - With vdac at 0 at the sampling edge, the comparator input pair is steered, and the charge of
       its input capacitance moves onto the hold capacitor at each decision, 1.3 to 4 LSB at the
       code-512 centre.
     - serious
     - The balance switch in th holds vdac at vin during tracking and opens with the track switch,
       so the comparator is in its decision state when the sample is taken.
     - ``th_kick`` bench, which prints V(vhold) at each strobe minus the held value at 0, 0.25 and
       0.5 V, and holds the last one to 0.25 LSB (row strobe_kick), and codes_10bit.
   * - 4
     - Plain diode loads with a gain of 4 put the PMOS input pair in triode below about 0.4 V input,
       and the gain falls below 1 at 0 V.
     - serious
     - The diode loads are paired with NMOS sinks gated by the opposite output (0.9 of the diode),
       which keeps the pair out of triode and sets the gain by a ratio of like devices. Sinks fed
       from the bias mirror left the gain between 1.9 and 5.8 over the corners. The StrongARM has a
       PMOS input pair.
     - ``cmp_noise`` at 0, 0.25 and 0.5 V at every corner (noise), printing the gain and the pair's
       drain-source margin.
   * - 5
     - The noise budget did not come out in volts squared, and 4 uA cannot reach 0.16 mV at 85 C.
     - serious
     - The budget uses v^2 = 2kT gamma (1 + k + s)/(A C_L), with A C_L of about 550 fF and about
       8 uA in the preamplifier.
     - noise at every corner, power at typical.
   * - 6
     - At ss, 0 C with cap wcs, the 16C driver and the preamplifier pole leave 0.23 to 0.47 LSB of
       unsettled error after 110 ns.
     - serious
     - Drivers pull up through an NMOS and a PMOS in parallel, with channels of 0.26 to 0.5 um,
       and the terminating branch is matched to the unit driver. The preamplifier's outputs are
       shorted until vdac has settled (fault 12), so its own pole no longer meets a full step.
     - codes_10bit and carry_dnl at the slow corner.
   * - 7
     - The devices alone use most of the parasitic budget p, and the capacitance held with Ct gives
       q of 0.005 to 0.012.
     - minor
     - p <= 0.05 and q <= 0.006, with Ct at the edge of the array next to S2, and 16p carried into
       the code-row error sum.
     - carry_dnl, carry_dnl_mismatch and codes_10bit.
   * - 8
     - S2 leaks Ct's held charge at ff, 85 C, about 0.12 LSB per um of S2.
     - minor
     - S2 is kept narrow. A longer channel was not taken, because a longer channel leaks more in
       this kit.
     - carry_dnl at the fast corner, and the model once it is built.

2 Cases of the second review
============================

The second review read the plan against the specification without simulation. Each case was then
run on the shortest bench that shows it, as listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - At ff, 85 C, an input that falls from 0.25 V to 0 V after sampling leaks the hold capacitor
       through the off NMOS of the track switch for the whole conversion.
     - serious
     - The hold switch's gate is taken to a negative rail in hold, made by a small clock-driven
       pump, and the switch, its dummies and the 1.5 pF hold capacitor were sized against the
       dummy's gate leakage. The bench showed -30 LSB before the fix and 0.16 LSB after it.
     - ``th`` bench, row hold_droop, and adc10, whose input drops to 0 V after its last sample.
   * - 10
     - Only the carry rows would see the extracted array, so a gain error from the drawn array's
       wiring would pass the code rows.
     - serious
     - Every bench that holds a DAC row or a code row simulates the extracted dac_core, which the
       sign-off configuration does by giving dac_core its layout.
     - dac, adc10, adc5, adc_modes, adc_startup, th_kick and the model bench, all on the extracted
       core.
   * - 11
     - If a frame started at the sample, the first 10-bit frame after 5-bit mode would convert a
       sample tracked for only 5 clocks.
     - serious
     - A frame starts with tracking, and the mode sampled at that clock sets the frame's track
       length.
     - ``logic`` bench (a 5-bit to 10-bit change gets 23 track clocks) and ``adc_modes`` (a 5-bit to
       10-bit change with a full-scale input step).

3 Faults found in simulation
============================

The first whole-converter runs showed the faults listed in the following table. Each fix changed a
block's ports or budget, so it is recorded here with the other findings.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - Every reset clock drives vdac to 0 while vhold stays at the input, so the preamplifier is
       driven to one side at every step. With the cross-coupled load it had not recovered at the
       strobe, and codes 511 and 512 came back 4 LSB high at the slow corner.
     - serious
     - cmp takes the phase-1 output rst and shorts its preamplifier outputs from the reset clock
       until vdac has settled (44 to 76 ns into the share clock). The preamplifier pole is now
       15 to 22 ns, since only a small signal has to settle after the release.
     - ``cmp_decide`` (0.25 LSB overdrive after full-scale steps, both signs, at every corner),
       codes_10bit.
   * - 13
     - The hold-side fix of case 9 needs a negative rail, which th cannot make without a clock.
     - minor
     - th takes clk and runs a small pump for its hold-gate rail.
     - hold_droop, and the whole-converter decks.
   * - 14
     - The comparator's input capacitance averaged over a step from 0 V is 2.5 to 6 fF, not the
       1.2 fF of the budget, so p reaches 0.076 at the fast corner against 0.05, and the gain
       error at code 512 is -0.62 to -0.72 LSB, most of the code rows' margin.
     - minor
     - None yet. The input pair was cut from 6 um to 4 um, as far as noise allows at the fast
       corner.
     - ``dac`` bench (gain_error_lsb, p_est), codes_10bit.
   * - 15
     - In a 30-sample mismatch run at the slow corner, the lone unit plate was still slewing at the
       strobe in one sample, because its PMOS pull-up had only Vref of gate drive, and the
       31 to 32 carry read 1.51 LSB.
     - serious
     - An NMOS pull-up with vdd - Vref of drive sits beside the PMOS in every driver, and the
       dummy resistor of Ct's branch was shortened to match the stronger unit driver.
     - carry_dnl_mismatch (worst sample 0.42 LSB).
   * - 16
     - With 0 V sampled at the fast corner, the gate leakage of the hold-side NMOS dummy, which is
       on in hold, raises vhold by 0.72 LSB by the last decision.
     - minor
     - The dummy's gate is driven to vgh = (1 - k) vdd in hold, which cuts its tunnelling current
       by about 3.5 (note 26).
     - strobe_kick, at every corner.

4 Review of the first circuit
=============================

The first circuit, its benches and one sign-off run on a clean clone were read again before the
array was drawn. The faults found are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - The hold-gate rail sat at -0.58 V at typical, so the level shifter and gate inverters held
       vdd - vneg = 1.78 V across sg13_lv terminal pairs, beyond the kit's 1.6 V rating.
     - serious
     - The rail is a switched ratio pump, vneg = -0.18 vdd, so vdd - vneg is at most 1.18 vdd
       (1.56 V at 1.32 V) whatever the thresholds.
     - Own row rail_stress (``th``, largest vdd - vneg over a run from a dead supply), every corner,
       and the crossings.
   * - 18
     - The NMOS devices with their source at vneg forward biased their n+ to the substrate, 0.2 nA
       for one device at typical, next to the hold node.
     - serious
     - The NMOS devices at vneg sit in an isolated p-well (the kit's isolbox) tied to vneg, with
       its n-isolation at vdd, so no n+ at vneg faces the substrate; the shallow rail keeps the
       well junction reversed by vdd - vneg.
     - Own row rail_junctions (``th``, summed forward junction current from the device model,
       checked against a body sense source in each run), every corner and the crossings;
       ``th`` prints the smallest vdd - vneg, the well junction's reverse bias.
   * - 19
     - The noise figure held the StrongARM in reset, and its integration-phase noise, 0.4 to
       0.6 mV at the input, was left out.
     - serious
     - The latch integrates onto 185 fF on each of dp and dn, and the figure is the root sum of
       the preamplifier's .noise and the latch term referred through the gain.
     - noise (``cmp_noise`` prints both terms and the root sum), every corner.
   * - 20
     - The drawn array adds 11 to 18 fF or more to vdac, and the raw error at codes 511 and 512,
       already 1 LSB, grows by about 0.1 LSB for each fF.
     - serious
     - codes_10bit takes its inputs on the converter's own endpoint line, found in the same run,
       as the specification takes every error, and the raw error is printed beside it. The drawn
       array does not keep the plan's budget of p <= 0.15 and q - c <= 0.006. The dac12 bench
       gives p = 0.30 to 0.33 and q - c = 0.026 to 0.028 under the model's definitions with the
       wider comparator pair, the route estimates and the present Ct (0.16 to 0.20 and 0.013 to
       0.019 before the pair was widened). p only moves the gain, and the code rows on the
       endpoint line are met.
     - codes_10bit and the own row codes_10bit_raw (``adc10``, open), carry_dnl on the extracted
       core (``dac``, both configurations), and the dac12 bench's p_model and q_minus_c_model.
   * - 21
     - The first circuit had no stability or start-up row, though the preamplifier's load is a
       positive-feedback loop and the hold-gate pump starts from a dead supply.
     - serious
     - Two rows: preamp_stability and startup.
     - ``cmp_hyst`` (30 mismatch samples at slow and fast), ``adc_startup`` (every corner), and the
       planted fault that exchanges the load widths.
   * - 22
     - The track switch's comment credited the 10 kohm source with the settling, while the 0.5 um
       NMOS is about 88 kohm at ss, 0 C with 0.5 V in.
     - minor
     - The comment now gives the switch's own time constant, about 185 ns at ss.
     - ``th`` prints the error after a full-scale step tracked for 1.25 us, and adc5 at the slow
       corner.

5 Review of the landed converter
================================

The converter as signed off, its benches and the plan of a 12-bit mode were read again. The
findings that concern the 10-bit and 5-bit modes are listed in the following table. Numbers in
brackets are the review's own.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23 (15)
     - The model's block runs gave p = 0.158 to 0.186 and q - c = 0.014 to 0.018, over the plan's
       budget, while row 20 said the drawn array kept it and the pending reason quoted the dac
       bench's own p of 0.11 to 0.14, which counts 1C's bottom-plate coupling as unit capacitance.
     - serious
     - The dac12 bench prints p and q - c under the model's definitions (p_model, q_minus_c_model)
       from the cleared step of code 16 and the group capacitances of a second core, the dac bench
       prints its own estimates, and row 20 and the pending reason of codes_10bit_raw state them.
     - ``dac`` and ``dac12`` at every corner.
   * - 24 (16)
     - cmp, nol and dac_drv carried no route capacitance, and the top only the clock's.
     - serious
     - A floorplan around the core gives each route a length, and Magic on test lines with the
       core's extraction set-up gives the capacitance per um (``make route-capacitance``). The
       routes between blocks are in spice/routes.sp, the inner routes in each block's file.
     - Every row, rerun with the estimates at every corner.
   * - 25 (17)
     - th was NMOS-only, against the specification's CMOS transmission gate with half-size
       dummies, and its resistance varied tenfold over the range at ss, 1.08 V, 0 C.
     - serious
     - The PMOS half and its half-size dummy are back, the PMOS gate swinging from vneg to vdd.
       A full-scale 29.3 kHz sine from 10 kohm is held with at most 0.36 LSB of error at slow
       once gain, offset and delay are fitted out (4.2 LSB with the NMOS alone). The PMOS
       junctions add hold drift at fast (note 39).
     - Own row sampling_error (``th_sine``, slow), hold_droop, rail_stress, rail_junctions and
       strobe_kick (met at slow and typ since the vhold side of the input pair is neutralised,
       open at fast, see signoff/pending).
   * - 26 (18)
     - adc5 converted codes 0 to 7 and 24 to 31 only.
     - serious
     - Sixteen code centres from 0 to 31, with 7, 8, 15, 16, 23 and 24 among them, still
       alternating low and high.
     - codes_5bit at every corner.
   * - 27 (19)
     - Review row 16 called strobe_kick open, the core's extraction held a floating node, the
       dead-supply decks reached their operating point only through the transient fallback,
       the datasheet said the platform had no clock-gating cell, and the README did not open with
       the block diagram and results.
     - minor
     - Row 16 is corrected. The floating node is the body of the dummy resistor, which Magic
       extracts as a node of its own (note 38). adc_modes and adc_startup start from the dead
       circuit's state with uic (note 41). The datasheet names sg13g2_lgcp_1 and sg13g2_slgcp_1,
       which the platform lists as dont-use. The README opens as a datasheet's first page.
     - The documents, and ``adc_modes`` and ``adc_startup`` at every corner with no fallback.
   * - 28 (21)
     - The 12-bit noise target could not be reached by current alone, because flicker is set by
       the pair's area and the latch term by a gain ratio.
     - serious
     - The pair is six times its former area (24 um x 0.3 um), the latch integrates onto 490 fF,
       the tail is gated by bias_en around the sample and each compared step, and boost raises it
       3.7 times with 390 fF switched onto each preamplifier output. The 10-bit power fell from
       15.2 to 7.2 uW at typ.
     - noise and own rows noise_boost and power_gated, cmp_noise printing the flicker, white and
       latch terms in both settings, decisions and preamp_stability in both settings, and the
       logic bench for bias_en and boost.
   * - 33
     - The carry rows hold the comparator's other input at 0.25 V; in conversion it lies at the
       carry, and the 31-32 carry at fast reads larger.
     - minor
     - Each carry row names this condition.
     - Datasheet sections 5 and 6.

6 Review of the 12-bit mode
===========================

The plan of the 12-bit three-step mode was reviewed before design work, and the model then found
one more fault in its fix of the hold drift. The findings are listed in the following table.
Numbers in brackets are the review's own.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29 (20)
     - At ff, 1.08 V, 85 C the hold drift of about 9 V/s moves vhold by 1.2 LSB between the MSB
       decision and the last trial, and a plain binary search loses code 2047.
     - serious
     - 13 trials, the weight-4 trial taken twice, and the code the clipped sum of the kept
       weights. Its six clocks come from tracking, which keeps 17 clocks.
     - The logic bench (a rising hold that only the second weight-4 trial recovers), adc12 at
       every corner, and the model's 12-bit yield and SNDR with the drift at the 12-bit strobe
       times.
   * - 30
     - The search of row 29 only adds weights, so a weight kept early stays kept when the held
       value later falls. The model with th's drift at fast, 1.08 V (+11.3, -7.5 and -20.9 V/s
       at 0.05, 0.25 and 0.45 V) missed 96 codes on the nominal array.
     - serious
     - Trials 0 to 9 compare 2 LSB above their level and add only their weight, so the last
       three trials correct a held value that moves by up to 2 LSB either way (note 54).
     - The logic bench (a falling hold, 2048.6 LSB at the sample, code 2047), the model's
       known-answer test of a falling hold, and model_yield_12bit.
   * - 31 (22)
     - Sizing Ct from q - c would have made it about 2.5 fF smaller and moved every 12-bit carry
       by about 2 LSB, and about half of the fast corner's loss of held charge was S2 leakage.
     - serious
     - S2's gate goes to a local rail of about -0.15 V while Ct is held (a pump in nol, its NMOS
       devices in an isolated p-well), and Ct was sized from the dac bench's three-step carries
       at slow and fast, 10 um by 10.065 um (notes 56 to 58).
     - Own rows carry_dnl_12bit and s2_rail_stress (``dac12``) at every corner, the 10-bit carry
       rows in both configurations, and model_match_12bit.
   * - 32 (23)
     - A mode change from 01 to 10 whose bits arrive apart could insert a 5-bit frame, the plan
       had no port for a logic-controlled comparator bias, and an adc12 deck that mirrored adc10
       would simulate about 245 us.
     - minor
     - The mode is taken at a frame start only when two successive clocks agree, bias_en and
       boost run from spidra_ctrl to cmp, and adc12 places its endpoint line from two end
       conversions with no ideal-centre frames (149 us).
     - The logic bench (every ordered pair of mode codes, skewed bits), adc_modes and
       adc_modes12 (every change between the three modes with a full-scale step) and the CI time.
