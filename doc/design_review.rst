Design review
=============

The plan was reviewed before any design work, against the specification and the locked limits, by reading and hand calculation. The findings D1 to D9 come from that review and D11 from a second reading of the plan. D10 was found in simulation of the first cut and changes the plan's common-mode feedback. Each finding is covered by the test or run named in its row. Rows are the specification's limits in ``signoff/furdrv.limits.toml`` and the project's own rows in ``signoff/furdrv.toml``; tests are in ``tests/``.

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
     - Offsets are referred to INP and INN. The unit current is 59 uV times gm1 (95.7 nA for gm1 = 1.61 mS at tt), which gives a 240.1 uV step in ``signoff run signoff/furdrv.toml``.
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
     - Every R_IN and R_F is two interleaved 2.5 kOhm units of res_high_po, 2.85 um wide. The pair is 300 um2 per device.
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
     - The drivers are 10/0.5 um and the output loads 33 PMOS units. The least overdrive is 164 mV (133 uA, during the full-scale kick-back at fast_cold) and 205 mV or more in the thd and function benches at every corner (``signoff run signoff/furdrv.toml``). Every operating-point bench prints the driver's least current and overdrive.
     - row thd at every corner
   * - D8
     - With unit mismatch the 31 to 32 transition of the trim DAC has a sigma of about 44 uV.
     - moderate
     - Range and step are judged on the mismatch-free run. Each unit has its own instance and its own identical cascode, 6.3 um2 of source for about 2.4 % sigma.
     - rows trim_step and trim_range (mismatch-free), offset_trimmed (30 samples)
   * - D9
     - At ss with res and cap low an output at 1.3 V feeds 140 uA into the feedback path and 75 uA into the kick-back, almost cutting off a 250 uA class-A stage.
     - moderate
     - Each output load is 33 PMOS units (about 370 uA at tt). The sense resistors are 60 kOhm.
     - settle and thd at the crossings (``make crossings``, not built yet and on the pending list)
   * - D10
     - The plan's CMFB has a loop transconductance near 0.9 mS, so any mismatch between its balanced current and what the folding nodes need stays as CM error. Over 30 mismatch samples the first cut spread from -21 to +12 mV, and 15 samples failed the 10 mV check.
     - serious
     - Mirror-loaded error amplifier with 8 kOhm and 18 pF on its output (PI zero near 1.1 MHz, about 85 dB of DC gain), and a degenerated mirror into the CMC diode. The operating-point check of ``signoff run signoff/furdrv.toml`` reads -1.2 to -1.9 mV at the four corners, and all 30 trim samples pass it. Its independent review is still open.
     - rows pm_common_mode, startup; the check in every operating-point bench; bench trim on 30 samples
   * - D11
     - Half the sink under CMFB control does not ensure start-up: at slow_cold with both outputs near 1.7 V the CMFB share is off, and escape needs the fixed sink below the PMOS cascode current plus leftovers. A die whose NMOS-to-PMOS bias ratio is 3 % high can stay latched.
     - serious
     - The fixed sink is at most 80 % of the PMOS cascode load in its branch (5 against 7 units, 0.70 to 0.75 over the corners in scratch operating points of the first stage).
     - row startup at every corner; project row startup_mismatch_slow_cold (start from outputs held at VDD on 30 fixed-seed samples at slow_cold)
