Design review
=============

The plan was reviewed before any circuit was drawn, and the table below keeps each finding with
its failing case, its fix and the test or run that covers it. Findings R1 to R10 come from the
first review of the plan. S1 to S3 come from a second reading of the plan and the specification,
in which nothing was simulated. Each S case was then checked against the design as built.
T1 to T9 are failures of the first cut's simulations, each measured on the landed design before
it was fixed, and T10 on are failures met while those were mended. Rows that a run still misses stand in the pending list with their figures.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A plain RC power-on reset lags a 1 ms ramp by millivolts, so it never asserts and
       ``rst_n`` can be high at 0.7 V.
     - serious
     - The POR senses the rail level, so it releases at a rail level between 0.6 and 0.8 V on
       both ramps. A trip before the first release clears the count.
     - ``reset_held_*``, ``reset_confirm_*`` (logic in d_cosim, outputs read as analog nodes,
       POR release level printed), ``por_release_level`` of ``por_block``
   * - R2
     - After slow to fast at slow_hot, code 0, the first 19 ns auto-zero leaves about 40 mV on
       the top plate, and with the rail inside the hysteresis band ``flag`` rises.
     - serious
     - After each enable of the fast header the logic holds auto-zero for four clock cycles and
       counts none of their decisions.
     - ``startup_az`` (fast mode after an enable), the mode change inside the band in
       ``function``
   * - R3
     - At slow_cold and 0.9 V a CMOS starved inverter and a mid-rail transmission gate have no
       headroom, so code 0 lands about 60 mV high and hysteresis collapses.
     - serious
     - Pseudo-NMOS stages with 1 um NMOS inputs under the mode-selected header, a long NMOS
       auto-zero switch, and a VREF gate that works on its PMOS near the low end.
     - ``comparator_block`` at 0.88 V, ``thr_*_c0``, ``hyst_*`` and ``startup_az`` at
       slow_cold
   * - R4
     - A ramped threshold search needs 2,560 slow bursts a run and cannot fit in CI.
     - serious
     - Bisection by the circuit's own decisions from a bench-side controller, nine taps a run,
       only the blocks that the rows need.
     - ``thr_fast``, ``thr_slow``, CPU times in the README
   * - R5
     - The only configuration is of kind models, so no DRC, LVS or extraction would check the
       drawn core.
     - serious
     - Each drawn block gets its layout key and a configuration of kind analog.
     - pending, with the layout of the comparator, attenuator and switches
   * - R6
     - At ff, triode headers and 20 flip-flops take the fast-mode current to 100 to 108 uA.
     - minor
     - Long saturated headers on long-channel stages, logic budgeted at 20 uA.
     - ``current_fast`` at every process corner
   * - R7
     - A POR that discharges through a diode re-arms only near 0.3 V, so a dip to 0.5 V for a
       few microseconds gives no reset.
     - minor
     - The POR asserts again by level.
     - dip to 0.5 V for 5 us in ``function``, ``por_block``
   * - R8
     - Charge injection of a 2 um by 1 um auto-zero switch is about 40 mV of rail before any
       cancellation.
     - serious
     - A half-size dummy and a slow turn-off edge, with C_sum raised to 1 pF if needed.
     - ``thr_*`` at fast_cold. The model's injection term is pending with the model.
   * - R9
     - The flag path at a 0.85 V rail is never simulated, because d_cosim logic works at any
       rail and the Liberty stops at 1.08 V.
     - serious
     - ``droop_fast`` and ``current_fast`` use the synthesised gate netlist at transistor
       level. The slow-mode benches stopped ngspice on it and use the logic in d_cosim.
     - ``droop_fast`` at slow_cold, code 0. The logic's own slow-mode current is pending.
   * - R10
     - A POR capacitor left at VDD minus a PMOS threshold keeps the Schmitt's input device
       conducting for as long as the rail is up.
     - serious
     - After release the Schmitt's output shifts the sensing level by the hysteresis only, and no
       device idles at its threshold.
     - ``current_slow`` at every process corner, ``idd_por_ua`` of ``por_block``
   * - S1
     - Once released, a POR whose feedback pulls the sensing capacitor to the rail reads high
       at any rail, so a sag to 0.4 V for 20 us gives no reset.
     - serious
     - The diode drop stays in the sensing path after release, and the feedback moves the level
       by the hysteresis only.
     - dip to 0.4 V for 20 us in ``function``, ``dip04_asserts`` of ``por_block``
   * - S2
     - With the tap stepped by ``trip``, one noisy conversion at 0.895 V on a 0.910 V rail
       steps the tap to 0.92 V, and the next clean conversion trips too, so ``flag`` rises after
       one low conversion. The reverse releases ``rst_n`` after one comparison above the release
       point.
     - serious
     - The tap follows the confirmed state: segment i goes to VSS when i is at most
       ``thr + flag``. Threshold benches set the tap of the state under test.
     - one-conversion spike inside the band in ``function``
   * - S3
     - At auto-zero stage 3 sits at its own trip point near 0.3 V, and an ordinary latch input
       on a low rail reads that as clear, so unresolved conversions on a rising rail can
       release ``rst_n``.
     - serious
     - The latch input is a pseudo-NMOS stage that switches below stage 3's auto-zero level.
     - ``unresolved_trip`` of ``comparator_block``
   * - T1
     - The threshold deck at a fixed 0.9 V rail ran 3 us, but with one ``stop`` and ``resume``
       and nothing altered it stopped 5 ns after the resume. Six of eight typ samples of
       ``thr_fast`` stopped this way.
     - serious
     - No run is paused. Each probe is its own transient from the same mismatch draw.
     - ``thr_fast``, ``thr_slow``
   * - T2
     - After a stopped transient, ``resume`` restarted from zero and the search read old
       measures, logging 403 decisions in one sample.
     - serious
     - A stopped probe is run once more on half the longest step, a second stop ends the
       search, and no figure is printed. The decision is read from the probe's own last point.
     - ``test_missing_decision_node_fails``, ``thr_fast``, ``thr_slow``
   * - T3
     - With trapezoidal integration at reltol 1e-3, ``cmp`` and the comparator's delay nodes
       alternated by about 10 mV at every point, and gate-level flip-flops changed state
       inside one long step.
     - serious
     - Benches around the whole monitor use gear at reltol 1e-3. The threshold probes use
       trapezoidal integration at reltol 1e-5, which is converged (T7).
     - notes on rail decoupling and on the solver's tolerances
   * - T4
     - A B source that switches ``clk`` between two clocks jumps in zero time, and the
       gate-level function deck stopped 12 ns after the change to slow mode.
     - serious
     - Clocks are pulse trains with real edges and a count of pulses each, in series, and
       the mode changes while the clock is low.
     - ``function``, ``droop_slow``, ``current_slow``
   * - T5
     - The gate-level logic costs about 150 s a simulated microsecond, so the function deck on
       it could not finish, while the same deck with the logic in d_cosim ran at typ.
     - serious
     - The function, reset and slow-mode benches use the logic in d_cosim. The gate netlist
       stays in ``current_fast`` and ``droop_fast``, with short windows.
     - ``function_typ``, ``function_all``, ``reset_*``, ``droop_slow``, ``current_slow``
   * - T6
     - ``por_block`` at slow_cold gave 1.3 mV of hysteresis, so a slow ramp with ripple at the
       release level can release and assert the POR again and again.
     - serious
     - A ratioed level detector whose upper device is partly shorted once ``por_n`` is
       released, which gives 45 to 64 mV of hysteresis.
     - ``por_hysteresis``, ``por_release_level``, ``por_ripple_release``
   * - T7
     - At the default ``chgtol`` of 10 fC the code-0 threshold moved by +4 mV with gear and
       -5 mV with trapezoidal integration against tighter settings, and reltol 1e-4 alone was
       still 1.8 to 1.9 mV off at the slow corners.
     - serious
     - Threshold probes use trapezoidal integration at reltol 1e-5, which matched gear at
       reltol 1e-6 within 0.31 mV at every corner in both modes.
     - note on the solver's tolerances
   * - T8
     - The kit flip-flop inside ``out_latch`` follows D while ``strobe`` is low, and a slowly
       rising sense node flipped it mid-compare with internal nodes jumping 0.8 V in one step,
       which stopped the d_cosim runs.
     - serious
     - ``out_latch`` is a regenerative stage of its own that decides at the ``strobe`` edge
       and holds until the next one, and an unresolved comparator still reads as a trip.
     - ``unresolved_reads_trip*``, every bench around the monitor
   * - T9
     - The plan's 0.5 s a fast conversion was four to five times low, and converged threshold
       figures cost about twice as much again.
     - serious
     - Threshold windows after code 0 follow the previous tap, slow probes are one burst,
       conversions before the window are left out, and quiet spans take long steps.
     - CPU time of the clean-clone CI run with each bench's share, in the README
   * - T10
     - At fast_cold a 1 ns droop from 1.32 V to 0.85 V, long after the POR's release, turns
       on its dip kick, so the monitor resets instead of flagging, and a bench that read the
       first ``flag`` edge counted that as a 57 ns detection.
     - serious
     - The POR's kick now only enables a decision on the rail's own level, set near 0.55 to
       0.8 V, so a droop to 0.85 V resets nothing (note on POR dip detection). The slow-mode
       droop bench takes the last ``flag`` edge and requires ``flag`` and ``rst_n`` high at
       the end. It gave 88.6 us at fast_cold with the new POR (signoff sim, schematic).
     - ``droop_slow`` at fast_cold, ``por_droop085`` of ``por_block``
   * - T11
     - A threshold probe's operating point at slow_cold failed after the direct Newton
       iteration, gmin stepping and source stepping, so its run printed no figure, and a
       retry that converged still left an ngspice error in the log.
     - serious
     - The probes skip the direct Newton iteration (``noopiter``). No failure in 242
       operating points at slow_cold, against 4 in 59 before, and each probe costs less.
     - ``thr_fast`` and ``thr_slow`` at slow_cold, note on the probe's operating point
   * - T12
     - The function bench resumed fast mode 5.2 us after the dip to 0.4 V, before the
       power-on reset's release at the slow corners, so ``rst_n`` was read too early.
     - minor
     - Each fast span after a dip starts 7 us after the rail is back.
     - ``function`` at the slow corners
   * - T13
     - A dip to 0.5 V that comes soon after a release is not caught at slow_cold, because the
       POR's dip kick compares the rail with its delay node, which is still charging.
     - serious
     - The kick compares the rail with a 0.4 pF store that follows the rail through a long
       PMOS, however long ago the release was, and a rail-level decision empties the detector
       (note on POR dip detection).
     - ``por_dip05_early`` of ``por_block``, ``function`` at slow_cold
   * - T14
     - ``droop_fast`` at slow_cold with the gate-level logic does not flag the droop to
       0.85 V within 260 ns, while the same bench with the logic in d_cosim flags it in
       123.3 ns.
     - serious
     - None yet. The gate netlist's timing at 0.85 V and ss -40 C is the suspect.
     - ``droop_fast`` at slow_cold, pending
   * - T15
     - In ``reset_fast`` the logic's undefined ``rst_n`` below 0.45 V crossed half the rail
       just above 0.3 V at slow_cold, and the measurement took it for the release.
     - minor
     - The release counts from 0.7 V, where the held check starts, and the bench's clock
       stops after the release, armed only once the logic has been reset.
     - ``reset_fast``, test of the reset measurement
   * - T16
     - At slow_hot two mismatch samples latched trips 25 to 32 mV above their thresholds at
       the lowest codes: the comparator's output drifts back during the compare, and the
       latch decides in a race with the start of auto-zero on the same edge.
     - serious
     - None yet.
     - ``thr_fast`` at slow_hot, pending, note on marginal decisions at slow_hot
   * - T17
     - The ripple bench put its 40 mV, 100 ps-edged ripple in series with the rail source,
       ahead of the 1 Ohm and 1 nF of the tile's decoupling, so the monitor's VDD pin saw
       edges of about 2 ns, softer than the specification's ripple on VDD.
     - serious
     - The ripple source sits between the decoupled rail and the monitor's VDD pin.
     - ``ripple`` at every corner
   * - T18
     - A bench whose transient stopped early could print a passing figure. A trial copy of
       ``current_fast`` with a 20 ns longest step stopped at 2.4 us and printed 0 uA, because
       its average over a window past the end came back as 0, and the check on ``rst_n`` read
       a vector that its failed measure had never made.
     - serious
     - Every measure that a check reads starts from a value that fails the check, in the
       current, droop, ripple and reset benches.
     - tests of the bench measures and of the reset measurement
   * - T19
     - The threshold of a conversion depends on the rail of the conversion before it. With
       the conversion before 10 mV higher, code 0 moved up by 4 mV at typ, 5.5 mV at
       slow_cold and 34.5 mV at slow_hot (sample 1), so one 20 ns auto-zero does not clear
       the previous compare.
     - serious
     - None yet. The threshold benches hold the rail through both conversions of a probe,
       which is the static threshold of the specification, and a droop or ripple across a
       conversion is left to the droop, ripple and function benches.
     - note on the cost of a threshold probe, ``thr_fast`` at slow_hot, pending
   * - T20
     - At reltol 3e-5 one fast probe of slow_hot sample 6 stopped ngspice 15.4 ns into its
       first auto-zero. Its retry on half the step finished, but the error in the log voids
       the whole run, so the sample has no figure. At reltol 1e-5 the same probe ran through.
     - minor
     - None yet. The choice between reltol 1e-5 for ``thr_fast`` and its cost is open (note
       on the CPU time of CI).
     - ``thr_fast`` at slow_hot, pending
   * - W1
     - At typ and 0.892 V stage 2 was released 1.4 ns after stage 1, while stage 1 still
       rang, and the VREF gates opened later and kicked the floating top plate by 76 mV. The
       chain was still moving at the strobe, and a 40 ns compare moved the fast-mode
       threshold from 0.892 to 0.900 V.
     - serious
     - Stage 2 waits for stage 1 on a delay from the bias, stage 3 follows, and only then do
       the VREF gates open (dummies in step) and the plates move. The fast headers run from a
       constant-gm bias, which keeps more of their current at a low rail.
     - ``settle`` (``settle_long``) at every corner, note on a sequenced release
   * - W2
     - Strobe and auto-zero started on one edge in both modes, with only the comparator's
       1 ns close delay between the latch's decision and the chain's reset.
     - serious
     - Fast mode: the close delay drives the switches too (``az_late``), so the plates stay
       driven and VREF off until the latch has decided. Slow mode: compare holds half an
       oscillator period past the strobe.
     - ``comparator_block``, ``settle``, the logic bench (auto-zero only after the strobe)
   * - W3
     - A slow-mode burst was cut off by the next clock edge, and its old decision was
       counted again, so one spike raised ``flag``.
     - serious
     - A burst starts only when none runs and always runs to its end, and its decision is
       counted once, after it has finished.
     - ``logic_bench`` (mode and clock changes at every phase of a burst), fault
       ``logic_one_decision``
   * - W4
     - CI took 558 CPU-minutes, and the rest of the specification adds about 110.
     - serious
     - Pending, see the row ``cpu_budget``.
     - CPU figure of the clean-clone CI run in the README
   * - W5
     - At slow_cold a droop 50 mV below threshold tripped once and then read clear, because
       the chain swung to the clear side first and was still climbing back at the strobe.
     - serious
     - W1's fix.
     - ``droop_fast`` at slow_cold on the gate netlist
   * - X1
     - Stage 1's output time constant near 10 ns at slow_hot could not fit the settled
       order into 20 ns.
     - serious
     - Constant-gm bias of the fast headers, stage 1 at 19 uA at typ, 14 fF coupling
       capacitors into 2 um by 0.5 um stages.
     - ``settle`` at slow_hot and slow_cold
   * - X2
     - One-conversion probes read 3 to 11 mV off because the operating point leaves the plate
       drivers' floating stack nodes at other levels.
     - serious
     - On the sequenced chain one conversion read code 0 high by 0.1 to 1.6 mV, the most at
       slow_cold. The probes stay at two conversions.
     - note on the cost of a threshold probe, note on the solver setting and conversions of
       a threshold probe
   * - X3
     - The ripple bench could not meet a 60-minute budget.
     - serious
     - Not yet taken up.
     - CPU figure of the clean-clone CI run in the README
   * - T21
     - With the VREF gates opened together with stage 1's release, the floating bottom plates
       kept a net kick of 14 mV at typ until they were driven, stage 2 stored it, and it came
       back as an offset once the plates moved.
     - serious
     - The VREF gates opened only after the comparator was released, until the dummies in
       step and the reservoir of T22 cut the kick to about 2 mV. T28 moved them back.
     - ``settle``, note on a sequenced release
   * - T22
     - Behind the source's 5 kOhm, the reference side of each VREF gate rose 150 mV as the
       gates opened, so more than half of their channel charge reached the floating plates
       and lifted the top plate by 12 mV at slow_hot before the drive.
     - serious
     - A 100 fF reservoir on VREF and dummies of 0.52 of their gates.
     - ``settle``, note on the VREF gate kick
   * - T23
     - With the real array in the comparator block bench, the charge that the plates return
       to the reference after a compare 50 mV from threshold left stage 1 5.3 mV from balance
       after one auto-zero at slow_hot.
     - serious
     - A 6 um by 0.5 um auto-zero switch, a wider stage 1 input and a shorter close delay.
     - ``comparator_az_settle`` at every corner, note on auto-zero after a compare far from
       threshold
   * - T24
     - The bias's first start-up overshot and relaxed for 100 ns, so the first auto-zero after
       an enable missed by 8.6 mV at slow_hot.
     - serious
     - A follower start-up into the NMOS diode and a faster bias loop.
     - ``startup_az`` at every corner, note on start-up of the constant-gm bias
   * - T25
     - The comparator block bench read its resolve time at the first crossing after ``az``
       fell, which with the new order is a kick early in the compare (2.2 ns at slow_cold).
     - minor
     - The bench reads the last crossing to the decided side before each strobe.
     - ``comparator_resolve``
   * - T26
     - The follower start-up of the bias never turned off. Its gate sat at 0.53 V at typ, it
       added 5 uA to the loop, and the headers' currents followed the rail through it.
     - serious
     - A start-up that senses a copy of the loop current and goes to the rail once the loop
       runs, and a loop resistor of 45 um in place of 60 um.
     - ``startup_az`` at every corner, note on start-up of the constant-gm bias
   * - T27
     - The latch's input stage and stage 3 kicked the bias line in compare, and the loop's node
       relaxed over tens of ns, so stage 1's current moved by the strobe (-1.16 mV of
       ``settle_long`` at fast_cold).
     - serious
     - Stage 1's header alone on the loop's node, every other load on a diode-connected copy.
     - ``settle_long`` at every corner, note on the bias line kicked in compare
   * - T28
     - The VREF gates' residual kick, opened after stage 3's release, drove the free chain to
       the trip side 12 ns before the strobe at slow_cold (+1.3 mV of ``settle_long``).
     - serious
     - The VREF gates open with stage 1's release and the plates are driven after
       ``released_n``. The kick returns as a fixed offset of about 2 mV of top plate.
     - ``settle`` at every corner, note on the VREF gate kick
   * - T29
     - Floating stack nodes of the switches' and the comparator's gate logic were kicked
       beyond the rails in compare, and the gate-level benches stopped ngspice on clock edges
       (droop_fast at slow_cold, current_fast in its ss run).
     - serious
     - A keeper on every series node of the project's own gates, node shunts of 10 fA/V in the
       benches, and a 0.5 ns longest step in the two gate-level benches.
     - ``droop_fast`` and ``current_fast`` at every corner, note on floating stack nodes
   * - T30
     - The POR's leakage lift, an NMOS sized for slow_hot, leaked 17 times as much at ff and
       125 C and held the monitor in reset. At tt and 125 C it released at 1.05 V.
     - serious
     - A lift from PMOS leakage capped by a PMOS copy of the sensor. The 0.5 V dips at tt and
       ff at 125 C are still missed.
     - ``crossings`` rows of ``por_block``, note on the POR lift capped by a copy of the sensor
   * - T31
     - The POR released at 0.543 V at sf, and at fs its 10 us ramp left ``hold`` low so the RC
       delay alone set the release.
     - serious
     - The capped lift, 0.43 pF on ``sense`` and 100 fF from the rail to ``hold``.
     - ``crossings`` rows of ``por_block`` at sf_typ and fs_typ, note on crossed corners
   * - T32
     - In slow mode at ff, 125 C and 0.85 V the slow headers give too little current against
       the NMOS, the top plate drifts within the compare, and the latch's pull-up barely beats
       its input's leakage, so every compare reads as a trip.
     - serious
     - The slow mode runs the constant-gm bias on a longer resistor in place of the slow
       headers, which lifts stage 1's auto-zero level from 43 to 128 mV there and gives the
       latch's input stage 13 times its input's leakage.
     - ``crossings`` rows of ``comparator_block`` at ff_hot_085, ``current_slow``, note on
       slow-mode bias against hot leakage
   * - T33
     - With the capped POR lift the POR's delay at slow_cold grew to 6.74 us, and the
       whole-monitor benches that start their clock at a fixed time judged the monitor at
       slow_cold before ``rst_n`` had released.
     - serious
     - The benches take their times from named parameters, with at least 1 us between the
       latest release at slow_cold and the first judgement. The function bench's fast spans
       start 10 us after each return of the rail, since there the POR released at 9 us.
     - ``droop_fast``, ``droop_slow``, ``ripple_flags`` and ``function_all`` at slow_cold, note
       on start times of the whole-monitor benches
   * - T34
     - A threshold probe at slow_cold stopped ngspice on the stage 2 release, and its retry on
       half the step stopped at the same instant, so ``thr_slow`` gave no figure for one sample.
     - moderate
     - A stopped probe is retried on a step set by its bench (1 ns in slow mode, 0.5 ns in fast
       mode).
     - ``thr_slow`` at slow_cold, note on threshold probe stops on the stage 2 release
   * - T35
     - The 1 ms ramp of ``reset_slow`` stopped ngspice in the last cycle of a burst at slow_hot
       and slow_cold, with trapezoidal integration ringing on the oscillator's enable.
     - moderate
     - Damped trapezoidal integration (``xmu`` 0.4) in that bench.
     - ``reset_slow`` at every corner, note on stops at the end of a slow-mode burst
   * - T36
     - On a fast rail edge the series nodes of the POR's long PMOS chains (the sensor and its
       segmented copy) swing to -4 V in simulation, as the model draws the channel's charge
       through them. ngspice stopped on the POR alone at slow_cold 6 ns after the rail came
       back from a 0.5 V dip, and the function bench at slow_cold at the same point of its rail.
     - serious
     - Not yet mended. Fewer series nodes, or a capacitance to the rail on each, are the first
       candidates, to be checked again with the ripple case.
     - ``function_all`` at slow_cold, note on long PMOS chains that swing below VSS
   * - T37
     - At ff and 125 C off auto-zero switches leaked a slow compare held one oscillator
       period, and twice as long moved code 0 by 23 mV.
     - serious
     - Strobe on the falling oscillator edge, after the high phase.
     - ``settle_slow_long``, ``thr_slow_*`` at ff_hot
   * - T38
     - At ff and 125 C in slow mode stage 2 is released while stage 1 still moves and the bottom
       plates float, so a release 1.5 ns later moved code 0's mean + 3 sigma from +12.6 to
       +19.8 mV.
     - serious
     - Not yet mended.
     - ``thr_slow_*`` and ``settle_slow_*`` at ff_hot, note on the slow-mode decision held too
       long when hot
