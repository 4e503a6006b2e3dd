Design review
=============

The plan was reviewed before any design work, against the specification and the locked limits, by reading and hand calculation. The findings D1 to D9 come from that review and D11 from a second reading of the plan. D10 was found in simulation of the first cut and changes the plan's common-mode feedback. D12 to D17 come from an independent review of that proportional-integral CMFB and of the first cut's benches, read against the drawn core that followed; D18 and D19 are that review's smaller points. R1 to R3 come from a review of the finished design, against figures the sign-off did not see, and L1 to L4 from the same review's reading of the drawn core. R4 came from the sign-off once it judged the trim at every corner. Figures named "extracted" come from ``signoff run signoff/furdrv.toml``, which simulates the drawn core from its extraction. Each finding is covered by the test or run named in its row. Rows are the specification's limits in ``signoff/furdrv.limits.toml`` and the project's own rows in ``signoff/furdrv.toml``; tests are in ``tests/``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - The trim was sized at the OTA input, but the offset with the input shorted reaches the output through the noise gain of 1.99 and is read at INP and INN through the signal gain of 0.99. Each code would be 474 uV against the 250 uV step limit.
     - serious
     - Offsets are referred to INP and INN. The unit current is 59 uV times gm1 (95.7 nA for gm1 = 1.61 mS at tt), which gives a 240.2 uV step in ``signoff run signoff/furdrv.toml``.
     - ``test_offset_of_a_source_at_inp``, ``test_offset_at_the_ota_input_counts_twice``; rows trim_step, trim_range, offset_trimmed
   * - D2
     - CMC drove the folding sinks ahead of the Miller stage, which already integrates, and a mirror-loaded error amplifier added a second pole near 4 MHz, so the common-mode loop had two integrators and no phase margin.
     - serious
     - CMC is a low-impedance diode node, with its pole estimated near 380 MHz from the diode's gm and the sinks' gate capacitance. The error amplifier's own pole is now compensated by a PI zero (see D10).
     - rows pm_common_mode (bench stb_cm) at every corner
   * - D3
     - During a supply ramp at slow_cold the starved pair lets the fixed sinks pull both outputs high, and ngspice accepts that latch as an operating point.
     - serious
     - Most of the sink is under CMFB control, and every bench that depends on the operating point voids its run when the output common mode is more than 10 mV from VOCM.
     - row startup (from zero and from both outputs held at VDD); the check in settle, thd, function, noise, supply and trim
   * - D4
     - A ratio mismatch of R_IN and R_F, each carrying 0.2 V, is offset, and 0.69 um wide resistors give about 1.9 mV sigma at the OTA input.
     - serious
     - Every R_IN and R_F is two interleaved 2.5 kOhm units of res_high_po, 2.85 um wide at first and 5.73 by 42.79 um once the macro was drawn (note on the feedback network's layout). The pair is 300 um2 per device.
     - rows offset_trimmed, offset_trimmed_cold, offset_trimmed_hot on 30 samples with resistor mismatch
   * - D5
     - The settling bench read the CDAC at two clock edges, so the 2 us value carried the switch-off pedestal of 0.4 to 8 mV.
     - serious
     - The settle bench closes the switches once and keeps them closed past 2 us. The model will take R_FLT, C_FLT and C_DAC at its corner's values.
     - ``test_settling_error_known_residue_after_the_rising_edge``; rows settling, model_agreement
   * - D6
     - Loading the models for every trim measurement would cost hours.
     - moderate
     - One ngspice process a sample in pipe mode, codes by ``alter``, temperature by ``option temp``, full sweep only in the mismatch-free run.
     - bench trim: 30 samples in 3.5 minutes on three processes (``signoff sim signoff/furdrv.toml trim --corner tt --samples 30 -j 3``)
   * - D7
     - HD3 is suppressed by the loop gain at 328 kHz, not 109 kHz, and an output driver near weak inversion gives -76.3 dBc at fast_cold.
     - moderate
     - The drivers are 10/0.5 um and the output loads 33 PMOS units. The least overdrive is 155 mV (122 uA, during the full-scale kick-back at fast_cold, ``make margins``). The kick-back current is bounded by the sizer (see D17).
     - row thd at every corner; the driver's least current and overdrive in the margins bench at every corner and crossing (``make margins``, recorded in ``doc/margins.md``)
   * - D8
     - With unit mismatch the 31 to 32 transition of the trim DAC has a sigma of about 44 uV.
     - moderate
     - Range and step are judged on the mismatch-free run. Each unit has its own instance and its own identical cascode, 6.3 um2 of source for about 2.4 % sigma.
     - rows trim_step and trim_range (mismatch-free), offset_trimmed (30 samples)
   * - D9
     - At ss with res and cap low an output at 1.3 V feeds 140 uA into the feedback path and 75 uA into the kick-back, almost cutting off a 250 uA class-A stage.
     - moderate
     - Each output load is 33 PMOS units (about 370 uA at tt). The sense resistors are 60 kOhm.
     - settle and thd at the crossing ss_hot_rc_low in ``sweeps/crossings.toml`` (met on the extracted core); the driver's least current there in ``doc/margins.md``
   * - D10
     - The plan's CMFB has a loop transconductance near 0.9 mS, so any mismatch between its balanced current and what the folding nodes need stays as CM error. Over 30 mismatch samples the first cut spread from -21 to +12 mV, and 15 samples failed the 10 mV check.
     - serious
     - Mirror-loaded error amplifier with 8 kOhm and 18 pF on its output (PI zero near 1.1 MHz, about 85 dB of DC gain; 4 kOhm and 75 pF since D12), and a degenerated mirror into the CMC diode. The operating-point check of ``signoff run signoff/furdrv.toml`` read -1.2 to -1.9 mV at the four corners, and all 30 trim samples passed it. Its independent review gave D12 to D16.
     - rows pm_common_mode, startup; the check in every operating-point bench; bench trim on 30 samples
   * - D11
     - Half the sink under CMFB control does not ensure start-up: at slow_cold with both outputs near 1.7 V the CMFB share is off, and escape needs the fixed sink below the PMOS cascode current plus leftovers. A die whose NMOS-to-PMOS bias ratio is 3 % high can stay latched.
     - serious
     - The fixed sink is at most 80 % of the PMOS cascode load in its branch (5 against 7 units, 0.70 to 0.75 over the corners in scratch operating points of the first stage).
     - row startup at every corner; project row startup_mismatch_slow_cold (start from outputs held at VDD on 30 fixed-seed samples at slow_cold)
   * - D12
     - The common-mode margin was 48.6 deg at tt and 46.9 at fast_cold against 45, and about 9 deg of its excess phase came from the error amplifier's mirror pole near 30 MHz (loads 7.5/3 um at 5 uA). A smaller mirror gained the phase but raised the worst start-from-VDD CM error on 30 samples at slow_cold from 5.41 to 7.68 mV.
     - serious
     - The amplifier runs at 20 uA with 5/1.5 um loads, which moves the mirror pole past 80 MHz. R_Z is 4 kOhm and the lag 75 pF (PI zero near 0.5 MHz), because the loop's phase peaks at its crossover and a lower zero lifts the peak. Schematic: 58.7 to 64.7 deg; extracted: 55.7 to 62.0 deg, above the 55 deg target at every corner (design note on the mirror pole, with the scratch runs that chose the change). The systematic CM error is 0.1 to 0.6 mV and startup_mismatch_slow_cold 2.63 mV extracted. At the crossing ss_hot_rc_low the extracted margin is 50.7 deg, the loop's thinnest case and under the target.
     - pm_common_mode at every corner and ``sweeps/crossings.toml`` pm_common_mode at every crossing, on the extracted core; pm_common_mode_core in ``signoff/furdrv_core.toml``; startup_mismatch_slow_cold
   * - D13
     - The lag capacitor was an nfet_01v8 of 600/4 um with its gate on lag, 7 mV above threshold at slow_cold, where its capacitance fell to 15.3 pF against 17.8 at tt.
     - serious
     - The lag capacitor is a pfet_01v8_lvt with source, drain and well on VDD, now 100 fingers of 10/10 um. Its least overdrive over the kick-back is 0.27 V or more at every corner and crossing (``make margins``).
     - the lag's overdrive in ``doc/margins.md``; stb_cm and startup at every corner and crossing
   * - D14
     - The folding sinks kept 84 mV at fast_cold and the PMOS cascodes 87 mV in the kick-back at slow_hot. Printing every first-stage device added the PMOS loads, at 58 mV at fast_cold.
     - moderate
     - VCN from a 1/10 diode, PMOS cascodes of 210/1 um and the VCP diode at 0.12 of the unit. Every first-stage device keeps 107 mV or more at the four corners. At the crossing ss_hot_rc_low the PMOS cascodes keep 88 mV, missed after three recorded attempts (design note on the first-stage margins).
     - the margins bench on the schematic at every corner and crossing (``make margins``, recorded in ``doc/margins.md``)
   * - D15
     - The benches printed margins from device probes of the schematic, which the extracted core renumbers, so every deck would have voided its run once the core was drawn.
     - moderate
     - The signed-off decks read only nets. The probes live in ``benches/headroom.spice``, included only by ``benches/margins.sp``, a bench that no row uses and that runs with ``signoff sim ... --schematic``. The kick-back stimulus is shared with the settle deck.
     - every row met on the extracted core in ``signoff run signoff/furdrv.toml``; ``make margins``
   * - D16
     - stb_cm rebuilt the core from its blocks to break CMC, so on a drawn core its margin would still have been the schematic's.
     - moderate
     - The core has the ports CMCY and CMCX, joined by a wire in ``furdrv``. stb_cm breaks the loop between them around the core as drawn.
     - pm_common_mode in ``signoff/furdrv.toml`` and pm_common_mode_core in ``signoff/furdrv_core.toml``, both on the extracted core
   * - D17
     - THD at tt was -81.2 dBc against the -84 dBc stretch. The HD3 comes from the tracking current of the sampling switches' channel charge across R_FLT, not from the OTA. A lower R_FLT passes a larger kick-back current, which took the VON driver to 144 mV of overdrive at fast_cold.
     - moderate
     - The sizer weighs three bounds on R_FLT: settling, THD (25.6 dB a decade of R_FLT, from the runs) and a kick-back current of 150 uA. At 8 pF no R_FLT meets all three, so it takes C_FLT = 10 pF and R_FLT = 1.8 kOhm. Attempts 1 to 3 are in the design note on the THD stretch. Extracted: -84.85 dBc at tt, -84.38 at fast_cold, noise 109.1 uV at tt.
     - thd at every corner, thd_stretch at tt, noise, settling; the driver's overdrive in ``doc/margins.md``; ``tests/test_sizer.py``
   * - D18
     - The start-up deck read the common mode at one instant, so slow ringing could pass unseen.
     - minor
     - The deck reads the largest deviation over the last 5 us of each start.
     - row startup; startup_mismatch_slow_cold
   * - D19
     - The loop-gain post-processing printed no phase below the crossover, though the common-mode loop starts near -180 deg. The reviewer took this to be two integrators below the PI zero and the loop to be free of conditional stability.
     - minor
     - The post prints ``lead_below_deg``, the least phase above -180 deg below the first crossover. On the extracted core it reads -60.6 deg at tt and -60.7 to -63.0 deg at the other corners; in a scratch run on the schematic the dip lay near 25 kHz, where the loop gain was 77 dB. That case proves the reviewer's picture wrong: the loop gain is -19400 at 0.1 Hz (phase 180 deg with a flat magnitude, in a scratch stb_cm sweep from 0.1 Hz at tt on the schematic), because the OTA broken at CMC has its own positive common-mode loop (the start-up latch of D3 and D11), which gives the open loop one right-half-plane pole. The Nyquist count on the same record is one counterclockwise encirclement of -1, so the closed loop is stable, and the phase is back above -180 deg at 317 kHz with 44 dB of gain, which is how far the CMFB gain could fall before the loop turned unstable. With the 75 pF lag the extracted core's record at tt (``signoff run signoff/furdrv.toml --release`` of 2026-12-23) comes back above -180 deg at 278 kHz with 41.3 dB. Start-up from zero and from the outputs at VDD, where the error amplifier saturates, settles at every corner, crossing and sample.
     - stb_cm's ``lead_below_deg``; ``tests/test_measure.py`` lead cases; startup and startup_mismatch_slow_cold
   * - R1
     - Near Nyquist the transistors distorted far more than the THD row showed: with 31 periods in 64 samples (484 kHz) the sampled output read -71.6 dBc at tt on the extracted core, against -84.9 dBc at 109 kHz, because the switches' tracking current grows with frequency and flowed through R_FLT of 1.8 kOhm. The linear model's SNDR was about 2 dB too high for the same reason.
     - serious
     - R_FLT is 750 Ohm with 16 pF of MIM across the pair (32 pF a side for a differential signal, none to VSS, so the common-mode loop does not see it). The sizer bounds R_FLT five ways, with a THD bound near Nyquist and a loop bound from below; three filter attempts are in the design note on THD near Nyquist. The transistors' thd_nyquist deck reads -80.64, -74.60, -78.19 and -80.48 dBc at tt, slow_cold, slow_hot and fast_cold (the model bench's rerun of the deck, ``signoff sim signoff/furdrv.toml model --corner tt,slow_cold,slow_hot,fast_cold -j 4``). At the slow corners the rest arises across the bench switch, whose on-resistance varies with the signal while it carries C_DAC times the signal's slope (-74.55 dBc with the bench switch, -85.77 dBc with a linear one, at slow_cold); the -80 dBc row is missed at slow_cold and slow_hot and the -76 dBc row at slow_cold, and both stay pending with these figures. C_F grew to 2.74 pF with the larger pair of R3, which keeps the differential margin at 67.5 deg or more at ss_hot_rc_low (design note on C_F after the pair grew).
     - rows thd_nyquist, thd_nyquist_limit, thd, sndr_model, model_thd_nyquist, pm_differential and pm_common_mode at every corner and crossing; ``test_nyquist_bound``, ``test_nyquist_bound_is_the_tighter_thd_bound``, ``test_loop_bound`` and their wrong-slope cases in ``tests/test_sizer.py``; ``test_nyquist_record`` in ``tests/test_post.py``
   * - R2
     - model_agreement could not fail: it compared errors at 250 ns, where both are microvolts. Early in the window the model and the transistors parted, and the model's closed-loop output impedance was zero, so a slower loop gave the same kick-back residue.
     - serious
     - The model's driver sits behind the loop's closed-loop output impedance, a series R and L with the open loop's R and C, fitted below half its resonance on a sweep taken at the settle deck's full-scale output. The switch's resistance and charge come from tables every 50 mV, and the loop's own HD3 near Nyquist from a tone deck. Early errors at 25 and 50 ns agree within 0.94 and 2.12 % at every corner (`signoff run signoff/furdrv.toml` of 2026-12-23); at 100 ns the transistors' error is near its zero crossing, and the row is missed at fast_cold after three recorded attempts (design note on the model that follows the transistors).
     - rows model_early_25ns, model_early_50ns, model_early_100ns, model_thd_nyquist, model_agreement and sndr_model at every corner; ``test_half_the_loop_bandwidth_grows_the_residue``, ``test_a_linear_switch_gives_no_third_harmonic``, ``test_a_cubic_switch_charge_gives_the_third_harmonic_of_hand``, ``test_bad_parameters_are_refused`` in ``tests/test_model.py``; ``test_output_impedance_is_fitted_below_half_its_resonance`` in ``tests/test_model_bench.py``
   * - R3
     - The trim reached only 2.4 to 3.1 sigma of the untrimmed offset (2.53 and 3.07 mV sigma in two draws against a reach of 7.56 mV).
     - serious
     - The CMFB sinks went to 48/1.6 um, the fixed sinks to 60/2.9 um and the input pair to 1008/0.85 um; the CMC diode grew to 32/1.6 um to keep the common-mode pole, R_Z to 1.05 kOhm and xr_mirs to 1.37 kOhm. The untrimmed sigma on the extracted core is 1140 uV over the 30 samples, against 1890 uV, with a reach of 7.61 mV, steps of at most 241.7 uV and trimmed offsets of at most 114.0 uV (``signoff sim signoff/furdrv.toml trim --corner tt -j 4``). The attempts are in the design note on trim yield.
     - row offset_untrimmed_sigma (signoff's sigma statistic over the 30 samples), with trim_step, trim_range, offset_trimmed, offset_trimmed_cold and offset_trimmed_hot
   * - R4
     - Judged at every corner, the trim step spread 223 to 260 uV.
     - serious
     - Units copy a replica pair across 41.9 mV of VOCM; design note on the trim step over the corners.
     - trim_step, trim_range at every corner and crossing
   * - L1
     - About 0.89 mA entered the OTA's PMOS block through one via1 and a 0.29 um metal1 strip, against 0.29 mA a via1 and 2.8 mA/um of metal1 (technology LEF, Tj = 90 C), and the supply pins sat under the trim DAC, 120 to 130 um of 3 um metal2 from the OTA.
     - serious
     - The core's supplies are two 4 um metal4 straps over the OTA's PMOS and NMOS blocks, mirrored about its axis, with metal2 straps and via arrays on every rail; the least margin against the kit's figures is 2.7 times (CMFB sinks and drivers, 887 uA at ff_cold_rc_high). The macro carries the straps on to its bottom edge in metal4 of the same width.
     - the tables in the design notes on the supply wiring of the drawn core and on the layout of the whole macro; DRC and LVS in ``signoff/furdrv_core.toml`` and ``signoff/furdrv_macro.toml``
   * - L2
     - The folding sinks, CMFB sinks, PMOS loads and the CMFB mirror were interdigitated ABAB, so each side's centroid lay one pitch from the other's; the NMOS cascodes had no dummies.
     - moderate
     - ABBA rows for both sink groups and the PMOS cascodes (offset 0), the loads as near as their 7 units a side allow (0.41 um), the mirror in two fingers a side (offset 0), dummies at both ends of each NMOS cascode. The cascodes themselves and the CMFB sense resistors stay mirrored, not interleaved; the layout note gives why their share of the offset is small.
     - the centroid table in the design note on the layout of the drawn core, read by ``layout/centroids.py``; LVS
   * - L3
     - VOP's channel track ran beside FOLDN alone: VOP and VON differed by 4.1 % and FOLDP and FOLDN by 3.2 % in extracted capacitance.
     - moderate
     - The channel gives each pair adjacent tracks of one span between supply tracks, and a drop that crosses one half crosses the other. In the core's extraction the pairs differ by at most 0.45 %. In the whole macro's, every pair but VOP and VON holds within 0.52 %; VOP and VON differ by 1.18 % since the trim reference's VBT track joined the channel, which is listed in ``signoff/pending``.
     - the capacitance tables in the design notes on the layout of the drawn core and of the whole macro
   * - L4
     - The input pair's n-well had taps only at its top and bottom and no p-tap ring around it.
     - moderate
     - The n-tap ring is closed on four sides and a p-tap ring on VSS surrounds the well.
     - DRC and LVS of the drawn core in ``signoff/furdrv_core.toml``

Two of the smaller points of the same review are now covered. The supply rejection is measured at the differential output on the CDAC, at each corner and on the 30 mismatch samples at tt (rows psrr_100k, psrr_1m, psrr_100k_mismatch and psrr_1m_mismatch), and the start-up bench also starts with IBIAS arriving 5 us after the supply ramp, which the startup row's figure includes (``cm_error_late_mv`` in its log).
