Design review
=============

The plan was reviewed before design work by reviewers who saw only the
specification and the plan, and who worked by reading and hand calculation.
A second reading of the plan added two cases, the power-down entry (10) and
vcm's slope at the sampling instant (16).
Each row gives the failing case, its severity, the fix now in the design and
the run that covers it. Rows 1 to 10 keep the figures of the first cut, which
were schematic throughout. Rows 11 to 16 give figures from runs with the drawn
array extracted and the other leaves schematic, made with
``signoff sim signoff/parsa.toml BENCH --corner tt,ss_cold,ff_hot`` with gear
integration at commit dfd2c19, or later where a row says so. Rows 7 and 8
name their own runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The LSB half sampled vin and was then driven only by its own nibble,
       so vl swung far below vssa at ff_hot and charge was lost through the
       vl reset and the off trim switches.
     - critical
     - Only the MSB half and one input unit sample vin. The LSB plates and vl
       sit at vssa while sampling.
     - ``convert`` prints vl and vx extremes while the top plates float. At
       tt, ss_cold and ff_hot vl stays within -0.020 to 0.916 V and vx within
       -0.002 to 0.696 V. The plates' return to vssa in cycle 0, with the
       resets closed, is row 14.
   * - 2
     - After power-down the top plates need about 1 to 1.7 pC from vcm at the
       first sampling window, so the first code could be wrong while ready
       was high.
     - critical
     - sample and top_rst stay high through a 40-cycle wake count, and the
       vcm driver holds vcm within 50 mV through the sampling window.
     - ``wakeup`` converts the opposite extreme, powers down with the clock
       stopped, and prints wake_us only when the first ready code is within
       1 LSB. 3.53 us at tt, ss_cold and ff_hot, codes 2 and 252. ``bias``
       prints the vcm error 375 ns after a plate step (under 13 mV).
   * - 3
     - Equal reset switches on unequal vx and vn capacitances inject unequal
       charge, 1 to 2 LSB of systematic offset.
     - critical
     - vn's hold capacitance equals vx's total, the resets are identical and
       an equaliser shorts vx to vn during reset.
     - ``offset`` with the bias, top_reset, cap_array and the comparator, one
       seed a run. 30 seeds at tt give a sigma of 1.86 mV and a mean of
       +0.007 mV, and the offset without mismatch is -0.14 mV.
   * - 4
     - The preamplifier's tail, mirrored from a weak-inversion reference,
       leaked 210 nA in power-down at ff_hot.
     - critical
     - Every static path has a series cut device and the preamplifier has a
       pd port.
     - ``sleep`` at ff_hot: 39.5 nA. ``leakage`` tallies each leaf on its own
       supply (README).
   * - 5
     - The sampling path's weakest input at ss_cold is near 0.6 to 0.7 V, not
       mid-scale.
     - major
     - Long-channel NMOS in the sampling gates, sized at that input. vcm sits
       low for the NMOS resets.
     - ``convert`` includes 0.650 V and 0.701 V at every corner, error 0 LSB.
       ``sampling`` swept vin at ss_cold during design (settled to 1/4 LSB by
       186 ns of 375 ns). At the four crossings of the ranges (Crossings) it
       settles by 116 ns at worst, within 0.013 LSB.
   * - 6
     - The bias bench passed a dead reference or one stuck at a wrong point.
     - major
     - startup_us is printed only when the current lies within 25% of
       n UT ln(K)/R and the start-up branch carries under 1% of it, after a
       pd release and after a supply ramp.
     - ``bias``: 0.13, 0.14 and 0.12 us at tt, ss_cold and ff_hot, with the
       current at 1.06, 0.96 and 1.17 of n UT ln(K)/R.
   * - 7
     - The trimmed bench restarted the operating point for each conversion,
       about 1,800 s a corner.
     - major
     - Each sequence is one transient that stops, alters vin and trim, and
       resumes. Rollover steps come from the DAC's bit weights, widened by
       the departure of codes 15 and 47 read from conversions (row 11).
     - ``trimmed``: about 76 to 88 conversions a corner, the widths of a
       search round and the sequences after the search side by side. CPU
       times are in the README.
   * - 8
     - With nominal at trim code 4 the trim range was lopsided.
     - minor
     - The bridge is sized on the extracted array, 6.26 um.
     - ``dac_weights`` on the schematic array put a 1 LSB step at trim code
       3.6 at tt. With the extracted array and the 4 um vl reset, the first
       step reads 0.971 LSB at trim code 2 and 1.118 LSB at code 4 at tt,
       and the worst of the fifteen steps crosses 1 LSB near code 2.85.
       ``trimmed`` picks codes 2, 4 and 2 at tt, ss_cold and ff_hot (CI run
       of commit 0e4a518). A 6.28 um bridge that put code 15 at mid-trim
       made the rollover and DNL figures worse, so it was not kept (design
       notes). The search reads its widths at the default tolerance, so its
       pick can be one code off the static centre.
   * - 9
     - The power and wake budgets did not add up.
     - minor
     - Budgets recomputed (40 uW, 3.6 us).
     - ``power``: 23.6 uW at tt with inputs over the range (row 15).
       ``wakeup``: 3.53 us.
   * - 10
     - The sensor node stops clk when it raises pd. A power-down taken on a
       clock edge is never entered, the analog blocks stay biased and a stale
       code keeps ready high after the wake.
     - critical
     - pd and rst_n clear the logic without a clock, which is its power-down
       state, and only the release is synchronised.
     - ``sleep`` and ``wakeup`` stop the clock at the pd edge and restart it
       at release. ``logic_cosim`` checks entry with the clock stopped.
   * - 16
     - Equalising vx and vn cancels vcm's level but not its slope. While vcm
       moves at the sampling instant, current flows through the 16 sampling
       units (about 0.88 pF) and the sampling path (1 kohm source,
       sample_switch, the driver's vs switch), so the plates are not at vin.
       A slope of 1 V/us gives 0.88 uA, 8.8 mV across 10 kohm, 2.3 LSB.
     - major
     - vcm's settling current times the path's resistance must stay below
       1/4 LSB at the sampling instant. The vcm driver meets this as built.
     - ``convert`` prints, at each sampling instant after steps of both
       signs, the weighted MSB plates and input unit against the source.
       Worst of eight: 0.003, 0.031 and 0.013 LSB at tt, ss_cold and ff_hot,
       held by the project's row sample_error (at most 1/4 LSB).

Review of the first cut
-----------------------

A review of the first cut, by reading and hand calculation, and of the
waveforms of a convert run at ss_cold, found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The preamplifier's cross-coupled load saturates once the residue at
       vx passes 12 to 15 LSB, and its collapsed output recovers in 100 to
       200 ns at ss_cold, against 31 ns between a trial and the next
       decision. Each decision leans towards the last one, and codes 15 and
       47, which follow residues of opposite sign, move apart, so one trim
       code cannot centre both.
     - critical
     - The latch shorts the preamplifier outputs once it has decided and
       releases them when comp_clk falls and the next trial is set, so every
       decision starts balanced. The rollover figure now holds for the
       converter's own transitions.
     - ``memory`` finds the threshold after residues of +-16 and +-64 LSB at
       vx, held by the project's row comparator_memory (at most 0.1 LSB).
       Worst shift 0.031, 0.043 and 0.004 LSB at tt, ss_cold and ff_hot
       (0.320 and 0.688 LSB at tt and ss_cold with the first cut's
       comparator). ``trimmed`` reads the transitions of codes 15 and 47
       from conversions. They depart from the bit weights by at most
       0.023 LSB, and the rollover figures are 0.091, 0.077 and 0.104 LSB
       (CI runs of commits 0e4a518 and 79802a3; 0.360 LSB at ss_cold with the first
       cut's comparator).
   * - 12
     - The 14 attenuation units halve the signal at the comparator, so one
       LSB at vx is about 1.9 mV, and the comparator's offset and noise in
       LSB are twice what the plan assumed.
     - major
     - None in this design. Offset and noise are reported in LSB. An
       offset-cancelled comparator, or an input that lets vcm sit mid-rail
       without the attenuation, is left to a later design.
     - ``trimmed`` prints one LSB at vx from the DAC's weight run: 1.916,
       1.925 and 1.905 mV at tt, ss_cold and ff_hot. ``offset`` gives a
       sigma of 1.62 mV and a mean of +0.21 mV over 30 seeds at tt, so the
       input-referred offset sigma is 0.85 LSB. ``model`` estimates the
       input-referred noise from .noise of the preamplifier and kT/C of
       vx, vl and vn at 0.088, 0.082 and 0.100 LSB rms at tt, ss_cold and
       ff_hot (CI runs of commits 0e4a518 and 79802a3).
   * - 13
     - The vcm driver recovers slowly. After a downward full-scale step at
       ss_cold, vx, vn and vcm fall to 0.25 V and take about 250 ns of the
       375 ns sampling window to return, and after a release vcm ramps for
       about 0.55 us.
     - major
     - None needed. vcm is back within 3.9 mV of its level at every
       sampling instant, and its remaining slope moves the sampled input by
       under 0.04 LSB (row 16). vcm settles within 5 mV 0.76 us after a
       release at ss_cold, well inside the 2.5 us wake count.
     - ``convert`` prints vcm against its level before the step and vcm's
       mean slope over the last 20 ns at each sampling instant. Worst of
       eight: 0.14, 3.9 and 0.08 mV and 0.007, 0.074 and 0.004 V/us at tt,
       ss_cold and ff_hot. ``wakeup`` prints vcm_settle_us after both
       releases: 0.28, 0.76 and 0.25 us, held by the project's row vcm_wake
       (at most 2.5 us, the wake count).
   * - 14
     - The LSB plates' return to vssa in cycle 0 pulls vl to -0.37 V at
       ss_cold and -0.55 V at ff_hot for a few nanoseconds, forward-biasing
       the junctions of the vl reset and the trim switches.
     - minor
     - The vl reset is 4 um wide (was 0.5 um) at minimum length. Off, it
       leaks about 7.6 nA at ff_hot while vl sits high in the LSB trials,
       under 0.035 LSB.
     - ``convert`` prints vl_reset_min: -0.095, -0.080 and -0.114 V at tt,
       ss_cold and ff_hot (-0.53, -0.50 and -0.55 V with the 0.5 um reset,
       schematic array).
   * - 15
     - The power bench held a mid-scale input, and the logic's comment said
       the MSB trial is set half a cycle before sample falls while the code
       sets it a full cycle before.
     - minor
     - ``power`` converts 2, 252, 37, 213 and 96 LSB, alternating ends as
       ``convert`` does. The code is kept, because half a cycle before
       sample falls is the sampling instant itself, and the comment and the
       design notes now say a full cycle.
     - ``power``: 24.0 uW at tt (limit 100 uW).

Review of the built specification
---------------------------------

With every row of the specification met, a review of the built design
converted inputs that no bench used (random DC levels, a comparator probe and
near-Nyquist sines) and worked cases through the leaf netlists by hand and by
short runs of single leaves. Unless a row says otherwise, its figures come
from the clean-clone CI run of commit 62c23d2 (``.ci/run``, gear
integration, extracted array with schematic leaves).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - Every converter bench held a DC input. Near-Nyquist sines through
       1 kohm left a sine-fit residue of 0.80 LSB rms, worst 1.92 LSB, at
       ss_cold, because the transmission gate's NMOS had little drive near
       0.6 to 0.8 V and every driver had the same 3 um vs switch whatever
       its plate.
     - critical
     - The transmission gate is 60 um wide in 12 fingers (NMOS 0.5 um,
       PMOS 0.2 um long), each driver's vs switch is 5 um a unit of its
       plate, and the equaliser in top_reset is 4 um, because the input
       current through the vx reset parted vx from vn while sampling. The
       gate's worst on resistance over 0 to 1 V at ss_cold fell from 2.75 to
       0.26 kohm and the bm3 switch's from 6.82 to 0.39 kohm
       (``path_resistance``, design notes). The model reads the path's lag
       against vin from ``benches/tracking.sp`` at the corner.
     - ``sine``, the project's row sine_residue (at most 1 LSB): 16 codes of
       a 437.5 kHz sine of 0.49 V, worst residue 0.378, 0.531 and 0.622 LSB
       and SINAD 50.6, 48.9 and 50.1 dB at tt, ss_cold and ff_hot. On the
       first-cut path it read 1.03 LSB at ss_cold (commit fd86791). The
       model converts the same sine within 0, 1 and 1 code of the
       transistors, and its SNDR is 48.66, 48.62 and 48.67 dB.
   * - 18
     - The worst of the fifteen rollover steps crossed 1 LSB near trim code
       2.85 at tt, not mid-trim, and the fifteen steps spread over about
       0.07 LSB at one trim code.
     - major
     - Metal4 on vssa covers the slots of the bus rows, which had coupled
       the top plates unequally to the buses, and every MSB and LSB unit has
       a plate of its own top net on both sides. The bridge is 7.24 um and
       the trim units 2.5 um.
     - ``array_weights`` in signoff/cap_array.toml, with the junctions of
       the vl reset and the trim switches on vl: trim centre 3.57, 4.24 and
       2.55 at tt, ss_cold and ff_hot, spread 0.0055, 0.0051 and 0.0055 LSB.
       The project's row array_trim_centre holds 3.0 to 4.0 at tt.
   * - 19
     - The planted fault vcm_cut cannot fail power_down_current, because
       vbp is pulled to vdda in power-down and already holds the vcm
       replica's current source off.
     - major
     - vcm_cut stays as a listed miss in signoff/pending. A second circuit
       fault, tests/faults/bias_startup_stuck.patch, ties the start-up
       device's gate to pd_n, so that it never lets go.
     - The faults group of ``signoff run``: bias_startup_stuck fails
       bias_startup (no start-up time at any corner, the reference at 1.6
       to 2.1 times n UT ln(K)/R). With vcm_cut the converter draws
       45.5 nA in power-down at ff_hot against 44.5 nA without it.
   * - 21
     - The logic power row had no corner limit, so the flow ran three times.
     - minor
     - The lock holds logic_power at tt alone.
     - ``flow`` runs once in each ``signoff run``.
   * - 22
     - In power-down vin reached vssa through the off transmission gate, the
       off vs switches and the plates' ground switches, 45.6 nA at ff_hot
       that sleep did not count. The widened path raised it to 340 nA.
     - minor
     - The five sampled drivers let their plates float while pd is high,
       and sleep counts vin's current through a sense source at the pin,
       with vin at 1.0 V.
     - ``sleep``: 44.5 nA at ff_hot, of which vdda 44.50, vref -0.05 and vin
       0.07 nA, against the specification's 200 nA.

Review of the sampling path's landing
-------------------------------------

The landed design with the widened sampling path was rerun on a clean clone
and converted a held-out sine, inputs beyond each end of the range, random DC
levels and inputs in 0.05 LSB steps across the MSB and bm2 transitions. One
reviewer read the changed leaves, benches and model. Unless a row says
otherwise, its figures come from the clean-clone CI run of commit 5b0e9bb
(``.ci/run``, gear integration, extracted array with schematic leaves).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - The transition from code 127 to 128 lay 0.2 to 0.35 LSB below the
       line of the other transitions, so the level at 127.75 LSB converted
       as 128 at tt and ss_cold, and the model, which decides every bit with
       one static threshold, did not carry it.
     - critical
     - Each driver's vs switch had been scaled with its plate while its
       pass-gate inverters, enable chain and vref and vssa switches stayed
       the unit's, so bm3 left vs late and settled slowly. vx - vn dipped to
       -150 mV at tt as the other plates fell first, and the preamplifier
       had not recovered by the MSB decision 31 ns later. Every device of
       the driver is now units copies of the unit driver. The model's
       comparator adds the shifts of the MSB decision and of bm2's after an
       MSB of 0 and of 1, read by ``benches/first_decision.sp`` at the
       corner.
     - ``trimmed`` reads codes 63, 127 and 191 by bisection at every corner,
       and the project's row msb_departure holds the worst departure at
       0.1 LSB: 0.033, 0.043 and 0.031 LSB at tt, ss_cold and ff_hot, where
       the transition to 128 alone had departed by -0.34 LSB at tt (design
       notes). code_error and model_agreement read 0 at every corner, the
       model's transitions lie within 0.034, 0.049 and 0.091 LSB of the
       transistors' (model_transition_diff_lsb), and dnl_trimmed reads 0.416,
       0.374 and 0.354 LSB with the shifts in.
   * - 24
     - The tracking deck took half the difference of a rising and a falling
       ramp, which cancels the input's own current, so the model's largest
       source dropped the static error (about 0.08 LSB a kohm at the bottom
       of the range at ff_hot).
     - major
     - The tracking deck holds the source at each level beside the ramps.
       The model takes the lag by the slope's sign and scales the static
       drop with the source. The gate's NMOS keeps its 0.5 um length,
       because 0.3 um raised its on resistance at ss_cold by a third and cut
       the input current by less than a fifth.
     - ``model`` prints the largest source for a DC input and for the sine
       and the input current against vin at every corner, and the datasheet
       states 4.91, 4.50 and 12.17 kohm for the sine and 5.80 kohm for a DC
       input at ff_hot (row 27). The sine bench at 12.19 kohm at ff_hot
       gave a worst residue of 0.629 LSB against the model's 0.666 LSB
       (design notes).
   * - 25
     - The sine row ran at trim code 4 at every corner and saw 16 fixed
       phases, about half the worst error of a 64-code record.
     - major
     - The sine bench finds the corner process's trim code with the model's
       search on weight runs at 1.2 V and 27 C, and converts two records of
       16 codes half a phase step apart, 32 phases in all.
     - ``sine`` at every corner: 0.531, 0.586 and 0.491 LSB at trim codes 4,
       4 and 3, SINAD 48.6, 50.3 and 48.6 dB. The planted fault
       tests/faults/sampling_path_first_cut.patch puts back the first-cut
       gate, vs switches and equaliser and fails sine_residue at ss_cold
       (0.538, 1.769 and 0.561 LSB at tt, ss_cold and ff_hot).
   * - 26
     - In power-down the sampled plates floated at once, and vcm's fall to
       vssa pushed them to -0.20 V at tt and -0.28 V at ss_cold after a last
       code of 0, so the thin-oxide switches with gates at vdda saw up to
       1.45 V, and the current read after pd depended on the last code.
     - minor
     - Each driver floats its plate only after a delay of 50 to 155 ns
       (thick-oxide NMOS discharging a thick-oxide gate capacitor), so the
       plates stay on vssa until vcm and the top plates have fallen.
     - ``wakeup`` prints the lowest floating plate through its two
       power-downs, after codes of 252 and 2, held by the project's row
       plate_excursion at -50 mV: -0.009, -0.009 and +0.005 V at tt, ss_cold
       and ff_hot. ``sleep`` reads the current 3 to 5 us after a power-down
       that follows a code of 0 and one of 255, and takes the larger: 74.5 nA
       at ff_hot. The kick of the vs switches' charge as sample falls, which
       takes a plate near vssa to -0.32 V for about a nanosecond at every
       sampling instant, is printed apart and has not been fixed (design
       notes).
   * - 27
     - On the transistors a DC input through 45.3 kohm at tt or 45.6 kohm at
       ss_cold converted over 1/2 LSB off: sample's rise kicks vs and the
       plates, which the charge model omits.
     - major
     - The datasheet withdraws both figures.
     - none
