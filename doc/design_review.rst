Design review
=============

The plan was checked in independent readings that started from the requirements and the plan
alone, and later cases were added from a second reading. Each finding keeps its ID. A finding is
*covered* when the test or run named beside it exists and runs in ``signoff run``, and *open*
when that test or run is still missing. Open items also stand in ``signoff/pending``.
The R3 rows come from the review of the first circuit. The R4 rows come from a reading of the
first class-AB cell and the overload deck, with runs on copies of their run folders; the cell has
changed since (headroom fix), and the rows give the figures of the cell in the repository.
The figures in the last column come from the whole run named in the README's results, unless a
row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - ff_hot, en low, clk running: the sequencer's flops, clock pins, clkgen drivers and decap
       fill leak 0.6 to 1.15 uA before the analog paths.
     - serious
     - Sequencer clock gated by en through the kit's clock-gating cell, minimum-size cells,
       clkgen behind its own header, itemised sleep budget of 0.65 uA.
     - ``sleep`` deck at ff_hot with the gate netlist and clk running (row ``sleep_current``).
       Covered. The sleep deck gives 0.44 uA at ff_hot, inputs included.
   * - DR2
     - ff_hot: INT1's noise gain of 2.5, the output OTA's hold-phase noise and the flicker noise
       of small input devices exceed the OTA share of the noise budget.
     - serious
     - Branch noise weighted by its own noise gain, OTAs get 70 uV, input devices of at least
       70 um2, estimate must hold 92 uV at ff_hot.
     - ``noise`` command bench (rows ``noise``, ``dynamic_range``). Covered. After the OTA
       redesign of R3.1 the estimate is 76.1 uV at tt, 67.5 uV at ss_cold and 86.6 uV at ff_hot,
       with dynamic range 67.8 dB at worst.
   * - DR3
     - ff_hot, 1.32 V: a flipped-voltage-follower tail leaves saturation with vicm at 0.3 V.
     - serious
     - Class-AB action by adaptive biasing; bounds that grow with the supply are checked at
       ff_hot.
     - ``ota_op`` bench, worst saturation margin over the full output swing (row
       ``ota_saturation``). Covered. The worst margin is 21.7 mV, at ff_hot.
   * - DR4
     - ss_cold: vicm is still about 30 mV high at the reset release after the OTAs kick the
       virtual grounds.
     - minor
     - bias_en follows en without a register, a low-resistance divider leg holds vicm and vocm
       during reset, and vicm has its own step in the wake-up table.
     - ``wakeup`` deck, vicm error at the release, en at several clk phases (row
       ``vicm_at_release``). Covered, at ss_cold with en at four clk phases: 0.24 to 0.25 mV.
   * - DR5
     - INT1 with beta of 0.5 at 3 MHz needs 0.98 us to settle to 0.01 %.
     - minor
     - Unity-gain target of 4 MHz with the integrating-phase load at every corner.
     - ``ota_ac`` bench prints unity-gain frequency and settling (row ``ota_settling``), and the
       model bench runs it at each corner for the model's transconductance. Covered. Settling
       takes 616 ns at ss_cold against 800 ns, and the model's transconductance is 263 to 342 uS.
   * - DR6
     - ss_cold: near 0.65 V both devices of the input transmission gate have about 0.1 V of
       overdrive.
     - minor
     - Each gate sized at its weak point, 15 uA budget for clkgen and drivers.
     - ``tgate`` bench, worst on-resistance from 0.37 V to 0.77 V (row ``tgate_ron``).
       Covered. The worst on-resistance is 3318 ohm, at ss_cold.
   * - DR7
     - ss_cold: an undegenerated CMFB pair saturates at 1.4 times full scale and the outputs
       lose their common mode at twice full scale.
     - minor
     - CMFB pair degenerated to sense at least 0.3 V a side.
     - ``overload`` deck, twice full scale at 20 kHz to 75 us and full scale after it (row
       ``overload_recovery``, 120 us, from the charge equations). Covered at every corner: recovery
       in 30.0 us at tt, 50.0 us at ff_hot and 44.0 us at ss_cold, against 120 us.
   * - DR8
     - Power-up with en high leaves the counter anywhere, and ready can rise before int_rst.
     - minor
     - en must be low while VDD rises and for two clk periods after, and every unused state
       returns to sleep.
     - Sequencer reset test in Icarus (row ``sequencer_reset``) and a start from every state in
       its self-checking bench (row ``sequencer_bench``). Covered. The reset test counts no
       unknown output, and the bench starts from all 32 synchroniser and counter codes with no
       failure. It first found ready rising together with the release from a forced count of 5,
       and ready now also waits for the release.
   * - DR9
     - Five captured periods after 300 us and an idle gate-level sequencer made tone10k half of
       the CI time.
     - minor
     - 200 us of settling, two captured periods that must agree within -90 dB, and the
       sequencer through d_cosim in the tone decks, since replaced by an XSPICE logic view (R3.4).
     - The tone decks' own settling check. Covered. The tone decks run 200 us before two
       captured periods, which must agree within -90 dB of full scale, and the sequencer runs
       as an XSPICE logic view built from rtl/sequencer.sv (R3.4).
   * - R2.1
     - Sleep at ff_hot with the inputs at 0.66 V: complements from a header-switched supply
       fall to 0 V, every transmission-gate PMOS conducts, and current flows from inp/inn
       through the sampling capacitors' bottom plates into the divider, unseen at VDD.
     - serious
     - The final complement drivers of clkgen run from VDD, so every gate PMOS stays off in
       sleep, and the sleep figure adds the current drawn from inp and inn.
     - ``clkgen`` bench (complement level with run low) and the ``sleep`` deck. Covered. The complements stay at VDD in sleep at every corner (row ``sleep_complements``), and the sleep figure adds the input currents.
   * - R2.2
     - Phase margin is required on the extracted OTA, but no layout, extraction or analog
       configuration was planned, so a schematic margin would pass as extracted.
     - serious
     - Draw the OTA with its CMFB as a Magic Tcl script, add a configuration of kind analog with
       DRC, LVS and extraction, and take pm_dm and pm_cm from the extracted netlist.
     - ``signoff/ota.toml`` (kind analog): the kit's DRC deck, LVS, extraction, the row
       ``phase_margin`` on the extracted core and the layout fault ``crossed_load``; in
       ``signoff/cullalias.toml`` every deck simulates the extracted OTA, so ``pm_dm`` and
       ``pm_cm`` are taken from it. Covered. The extracted core keeps 58.8 deg at ff_hot
       (common mode; 71.4 deg differential), against 61.6 deg on the schematic
       (``signoff sim signoff/ota.toml stability --schematic`` on commit 1cdc7bb).
   * - R2.3
     - The wake-up deck starts with empty integrators, so it passes even when an integrator's
       reset does not work.
     - serious
     - The wake-up deck runs a full-scale burst and a short sleep first, and wake_time fails
       unless every integrator's differential output is near zero before the release.
     - ``wakeup`` deck. Covered. The deck measures the second wake-up and reports a failed wake-up when an integrator keeps more than 5 mV.
   * - R3.1
     - ff_hot: the noise estimate is 205 uV against 106 uV (dynamic range 60.3 dB against 66):
       output branches copying three times the pair's current, a 12 to 14 MHz loop, NMOS
       mirrors of 4 to 12 um2.
     - serious
     - Plan shares of kT/C 62, INT1 45, INT2 and INT3 35, hold 35 uV. OTA redrawn as a
       current-mirror cell with output copies at a ratio of 1, NMOS mirrors and sinks of at least
       40 um2 at low gm/Id, class AB from rectifier-driven boosts that are off at rest (the OTA document).
     - ``noise`` command bench, each term printed at every corner (rows ``noise``,
       ``dynamic_range``). Covered: 76.1 uV at tt, 67.5 uV at ss_cold and 86.6 uV at ff_hot, with
       dynamic range 67.8 dB at worst.
   * - R3.2
     - Seven kit flops with tiehi and two buf_1, clocked as in the decks, stop at 128 ns at tt;
       whole-circuit decks stop on clock edges at every corner. The kit's PSP103 has no Newton
       limiting.
     - serious
     - Settled supply in every whole-circuit deck, clkgen edges no faster than needed, the
       tighter tolerance set in the short startup deck; the limited build of the kit's own
       PSP103 (``make psp103``), equal to the kit's in ids, gm, gds, gmb and four capacitances,
       for the stand-ins of R3.7.
     - tests/cases/clock_edge_stop.sp with its pytest, tests/test_psp103_limited.py, and the
       whole run: every whole-circuit deck runs to its end at tt and ff_hot and in every mismatch sample, and the startup, wakeup, sleep and overload decks also at ss_cold; tone10k and tone20k stop at ss_cold (R3.7). Open for those two.
   * - R3.3
     - One whole run took 437 CPU-minutes; CI on 2 cores in 120 minutes allows about 220.
     - serious
     - ngspice's own tolerances with gear in the whole-circuit decks (reltol 3e-4 in tone20k),
       settled supply, the XSPICE logic view of the sequencer, a leaner clkgen (49 devices) and
       OTA (56).
     - The CPU time of the whole ``.ci/run`` on a clean clone, with each bench's time in the
       table of CPU time in doc/: 141.8 CPU-minutes for the whole ``.ci/run`` of 2026-12-24 on a
       clean clone of commit 398d3fe, 140.0 of them in the filter's benches (the model 11.0, its
       fault 11.3, the sequencer's flow 0.6) and 0.7 in those of the OTA's own configuration.
   * - R3.4
     - ss_cold: the Icarus co-simulation stops tone10k and tone20k with a time reversal at 17
       and 21 us.
     - serious
     - The co-simulation is gone. The tone, overload and wakeup decks use an XSPICE logic view
       of the sequencer, built from rtl/sequencer.sv by ``make sequencer`` and compared with the
       committed copy by signoff's rebuilt check; the sleep and startup decks keep the gate
       netlist.
     - tests/test_netlist_to_xspice.py and the tone decks at ss_cold. No time reversal is left;
       the tone decks still stop at ss_cold under the kit's model, for R3.2's cause (R3.7).
   * - R3.5
     - ss_cold, beta 0.5: a 4 to 5 MHz loop cannot settle a 0.3 V step to 0.01 % in 0.8 us.
     - serious
     - At least 5 MHz with the integrating-phase load at ss_cold, 55 deg as the floor.
     - ``ota_ac`` and ``stability`` at every corner (rows ``ota_settling``, ``pm_dm``,
       ``pm_cm``). Covered: 616 ns at ss_cold with 6.3 MHz of unity gain, pm_dm 71.4 deg and
       pm_cm 58.8 deg at worst, on the extracted OTA.
   * - R3.6
     - The first run budget left out the fault reruns.
     - serious
     - The fault reruns (no_startup, the startup deck at every corner; ladder_ratio, the model
       bench at every corner; early_ready, the sequencer's testbench) count in the whole run's
       time.
     - The whole run's CPU time (R3.3). Covered.
   * - R3.7
     - A 'tool:' row stops its row from gating CI, so a later miss of that row would pass.
     - serious
     - Beside each 'tool:' row a row of our own at the same limit, on a command bench that runs
       the same deck through ngspice with the limited PSP103 (benches/limited_run.py).
     - Rows ``gain_10k_limited``, ``thd_limited`` and ``gain_20k_limited`` at ss_cold. Covered: 0.0030 dB, -86.2 dB and 0.060 dB. The
       overload deck now runs to its end at ss_cold under signoff, so ``overload_recovery_limited``
       and its 'tool:' row were removed.
   * - R3.8
     - The kT/C share was below the measured value (62 uV at ff_hot).
     - minor
     - The table carries 62 uV.
     - The kT/C term of the ``noise`` bench. Covered: 53.8 uV at tt and 62.0 uV at ff_hot.
   * - R4.1
     - Overload at twice full scale: the boost chains of INT2 in its hold phase, with less load
       than the ota_ac bench's, could switch on and off in a limit cycle (reading of the first
       class-AB cell).
     - serious
     - Output stacks and boost chains of the headroom fix; each node of a boost chain bleeds.
     - ``overload`` deck at every corner (row ``overload_recovery``): recovery in 30.0 us at tt,
       50.0 us at ff_hot and 44.0 us at ss_cold, against 120 us. No block bench of INT2 in its
       hold phase alone was run.
   * - R4.2
     - Overload at ff_hot: sink boosts stronger than source boosts pull the output common mode
       down, by 374 mV in the first class-AB cell.
     - serious
     - Balanced boosts, the CMFB supplying each sink's remaining current (note on the boost's
       common mode).
     - The ``overload`` deck's cm_shift_mv, printed with no row of its own: 11.0 mV at tt, 11.0 mV at ff_hot and
       12.7 mV at ss_cold.
   * - R4.3
     - ss_cold: the tone and overload decks stop under the kit's model, so their rows are not
       judged there by signoff.
     - minor
     - 'tool:' rows with stand-ins (R3.7).
     - As R3.7.
   * - R5.1
     - ss_cold under mismatch: 4 of 40 bias cores fell back to near zero current after the kick.
     - serious
     - 77 kohm cascode resistor, cascodes four times as wide.
     - ``bias_current_low_mismatch``, 40 samples. Covered: lowest 3.08 uA (run of c3f9baa).
