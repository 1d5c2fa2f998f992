# Design notes

Each entry is a failure met while designing, with its cause and the fix now in the design. Figures are schematic.

## Whole converter

**Codes lost at ff_hot for high inputs.** With vin near full scale, the MSB trial took vx to about -0.15 V at ff_hot, where vcm sits at 0.29 V. The off vx reset switch and the equaliser, whose gates sit at vssa, then conducted (48 nA for a 1/0.13 um device at -0.15 V, against 0.7 nA at 0 V), and vn fell by 7 mV within a bit cycle. The codes for 213.5 and 252.5 LSB came out as 212 and 245. Fourteen attenuation units on vx, and fourteen more on vn to keep the two matched, halve the swing at vx. vx now stays above -0.002 V in every conversion at ff_hot, and the eight inputs convert exactly at all three corners.

**Full-scale step not settled at ss_cold.** After a conversion near zero, an input near full scale kicked vx up to 0.91 V when sample rose. The vx reset, a 1 um NMOS whose source sat at vcm (0.45 V) with 0.63 V of gate drive, discharged it with a time constant of about 150 ns, so vx was still 31 mV above vn at the sampling instant and 252.5 LSB converted as 235. The attenuation units had doubled vx's capacitance, which made this worse. The vx and vn resets are now complementary (2 um NMOS and 2 um PMOS each, identical) and the equaliser is 1 um. The convert bench alternates the ends of the range, so every conversion follows a large step.

**Bottom plates pulled through vssa on the MSB trial.** The MSB trial was set on the same clock edge that ends sampling. The driver's vssa path was faster than its dac path, so the MSB plate dipped towards vssa before it reached vref and took vx down to -0.43 V for a moment. The logic now sets the MSB trial a full cycle earlier, on the falling edge in cycle 5, while sample still holds the plates at vs. That is half a cycle before the sampling instant, so the edge on the drivers' dac inputs has settled when the top plates open.

**vx followed the plates below vssa between conversions.** The plates returned to vssa at the end of cycle 15, while the top plates still floated, and vx went about 1 V below vcm. The plates now return in cycle 0, once top_rst holds vx, vn and vl.

**vl pulled below vssa when the LSB plates return.** In cycle 0 the LSB plates fall from vref to vssa within a few nanoseconds while the vl reset holds vl. With a 0.5 um reset vl dipped to -0.50 V at ss_cold, -0.53 V at tt and -0.55 V at ff_hot (vl_reset_min of `signoff sim signoff/parsa.toml convert`), which forward-biased the drain junctions of the vl reset and of the off trim switches. The vl reset is now 4 um at minimum length, and vl stays above -0.082 V at ss_cold, -0.097 V at tt and -0.116 V at ff_hot in the same runs. The wider reset leaks about 7.6 nA at ff_hot when off (1.9 nA/um at L = 0.13 um). vl sits high only during the LSB trials, about 250 ns, so the lost charge stays under 2 fC, or 0.035 LSB at 55 fC an LSB at vl. Its drain adds about 2 fF of junction capacitance to C_L (estimated from the drain area), a 0.2% change of the bridge ratio.

**Sampling instant read mid-edge.** The first vcm measure in convert took the sampling instant where the reset gate crossed vdd/2. By then the gate's own feedthrough had pulled vcm down by 10 to 17 mV and the plates by 1.8 mV at ff_hot, the same at every input, which read as a settling error. The instant is now where top_rst crosses vdd/2, before the reset gates move.

**Simulation time.** The first bottom-plate driver used a 40-device feedback interlock. Nine of them made up 78% of the converter's devices, and a microsecond of the converter took 12.4 s of CPU at tt. The driver now orders its switches with a three-inverter chain on sample and with skewed inverters on dac (16 devices), which is 3.4 times faster at the dac level. Note that after the sampling instant the top-plate charge is fixed, so a brief overlap among the bottom-plate switches changes no code.

**Time step limited by the deck.** `tran 0.1n` let ngspice take no step longer than 0.1 ns (22,700 points and 111 s for a microsecond that switched nothing). The decks give a 5 ns maximum step.

**Time step too small at a crossing.** convert stopped with "timestep too small" at ss with -40 C, 1.08 V and best-case passives, 5.564 us into the run, at a comparator decision in the third conversion (`make crossings` on commit ad611c8). The same deck with method=gear and reltol=1e-4 converts all eight inputs exactly in 294 s of CPU, against about 130 s for the trapezoidal rule. The crossings configuration runs with gear, and the sign-off corners keep the trapezoidal rule, under which they pass.

**Conversion widths against bit weights.** At ss with 1.2 V and 27 C, the trim search read code 15 as 0.875, 1.141 and 1.219 LSB wide at trim codes 2, 3 and 5, while the bit weights at ss_cold give 0.81, 0.92 and 1.15 LSB. Two causes were found. The comparator leaned towards its last decision (see "Decisions that lean towards the last one"), and code 15 follows a +16 LSB residue where code 47 follows a -16 LSB one. With the first-cut comparator, trimmed at ss_cold read code 15 within 0.005 LSB of its weights and code 47 0.167 LSB narrower, a rollover figure of 0.360 LSB (`signoff sim signoff/parsa.toml trimmed --corner ss_cold` at commit 099c773, schematic array). Second, at ngspice's default reltol of 1e-3 a transition moves with the time steps. On the extracted array at ff_hot and trim code 1, the 47 to 48 transition read 47.988 LSB at the default, and 48.035 LSB both with gear integration at reltol 1e-4 throughout and with reltol tightened to 1e-4 after the wake (parsa.bench's converter deck run by hand from build/, 7 bisection steps each). The trimmed bench therefore reads the widths of codes 15 and 47 at the corner, each in a process of its own with reltol 1e-4 once the converter is awake, and its rollover figure is the worst step from the bit weights widened by the larger departure of those two widths from their weights. Reading all fifteen rollovers from conversions would take about 170 more conversions a corner, beyond CI's 30 minutes. The search itself still runs at the default tolerance, so the widths it reads carry up to about 0.1 LSB of integration error (under the trapezoidal rule at tt it read code 15 as 0.969 LSB at trim code 2 and 0.859 LSB at code 3), which can cost it one trim code. The trim search changes trim inside a top_rst pulse, with vl held at vssa, so that no off trim capacitor keeps a charge from the last code.

**Model that sampled the sine exactly.** The model had no sampling bandwidth, so its SNDR read 48.9 dB at every corner (clean-clone CI run of commit 79802a3), while near-Nyquist sines on the whole converter left 0.80 LSB rms of fit residue at ss_cold against 0.29 LSB at tt (Design review, Review of the built specification, case 17). At ss_cold the sampling path's time constant depends on vin, because the transmission gate's NMOS has little drive near 0.6 V and every sampled plate has the same 3 um vs switch whatever its units.

The model now reads the path from benches/tracking.sp at the corner. The deck holds the analog macro in the sampling phase (sample and top_rst high, trim code 4) and ramps the source from -0.05 to 1.05 V and back at 1 V/us through 1 kohm. At 0, 0.1, ... 1 V it reads the lag of each sampled plate and of the 1 kohm node behind the source, and vx - vn per unit slope, as half the difference between the two ramps, so that static errors cancel. It takes about 6 s of CPU (user time of its batch run from the model bench's run folder, ss_cold and tt). In the model each plate is a first-order path whose time constant is its lag at the input's level. It is integrated through the 375 ns window from the plates that the last code left, exactly for an input that is linear over each 1 ns step. The sampled input is the plates weighted by their units, less vx - vn divided by the gain at vx. vx - vn follows the plates' current through the resets and the equaliser, and at ss_cold it is the larger part of the lag. The DNL draws stay at DC.

| Corner | bm3 at 0, 0.6 and 1 V (ns) | bm0 at 0, 0.6 and 1 V (ns) | vx - vn per slope (ns) | Sampled input over 0 to 1 V (ns) |
|---|---|---|---|---|
| tt | 1.76, 2.81, 1.99 | 1.53, 2.16, 1.62 | 0.39 | 2.47 to 3.42 |
| ss_cold | 1.76, 8.17, 2.19 | 1.55, 5.11, 1.76 | 3.76 to 4.29 | 9.31 to 15.10 |
| ff_hot | 1.73, 2.09, 1.77 | 1.49, 1.72, 1.49 | 0.20 | 2.04 to 2.35 |

The model bench then gives the following (`signoff sim signoff/parsa.toml model --corner tt`, `ss_cold` and `ff_hot` at commit 8aa3050). The records of 64 and 1024 codes are converted by the nominal array at its own trim code without noise, and the transistors' figures are those of the design review's case 17.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| SNDR near Nyquist, worst draw with noise (sndr_db) | 48.58 dB | 44.21 dB | 48.70 dB |
| 64 codes of 31 cycles, fit residue rms, model (transistors) | 0.30 (0.29) LSB | 0.42 (0.80) LSB | 0.30 (0.28) LSB |
| same record, worst residue, model (transistors) | 0.65 LSB | 0.97 (1.92) LSB | 0.56 LSB |
| same record, SINAD, model (transistors) | 49.5 dB | 46.5 (40.9) dB | 49.4 dB |
| codes within 5 of 150, mean residue on the rising slope, model (transistors) | -0.15 LSB | -1.04 (-1.2) LSB | +0.03 LSB |
| same on the falling slope, model (transistors) | +0.14 LSB | +1.17 (+0.5) LSB | +0.08 LSB |
| sine error at 1 kohm (sine_error_lsb) | 0.149 LSB | 1.297 LSB | 0.040 LSB |
| largest source within 1/2 LSB (source_max_kohm) | 28.3 kohm | none | 57.6 kohm |

The model shows the slope-dependent error at ss_cold, about 1 LSB near code 150, and the small errors at tt and ff_hot. At ss_cold it gives about half the transistors' rms and worst residue, and equal errors on the two slopes where the transistors read -1.2 and +0.5 LSB. The remainder has not been traced.

The sine error is the worst residue of the sampled input, before quantisation, after a three-parameter fit at the known frequency, for a 0.49 V sine of 2039 cycles in 4096 samples. A larger source scales the 1 kohm node's own lag, which falls by about 10% from 0 to 1 V with the junctions on vs. At tt the error therefore grows with the source. Beyond that, a full-scale step from the last code leaves 1/2 LSB after 375 ns at a time constant of 60 ns, about 50 kohm with the 1.2 pF that the source charges. At ss_cold the error exceeds 1/2 LSB already with no source resistance, the search's first point, so no source keeps it within 1/2 LSB on the present path and the bench prints 0.

A whole-converter transient of the sine bench's stimulus (16 conversions at 1 MS/s of a 437.5 kHz sine of 0.49 V about 0.5 V from t = 0, trim code 4) was run by hand from build/ on the converter deck of parsa.bench, on the circuit of commit 8aa3050. model.sine_agreement, given its codes, its sampling instants (top_rst at vdd/2) and the model bench's block runs, found a worst difference of 1 code at ss_cold and at tt. At ss_cold the model read one code higher in 8 of the 16 conversions and never lower. Without the path the model's codes were up to 5 codes from the transistors' at ss_cold (143.5 LSB at the source converted as 138).

**Near-Nyquist sine distorted at ss_cold.** Every converter bench held a DC input, so nothing judged the sampling path at speed. The sine bench converts 16 consecutive codes of a 437.5 kHz sine (7 cycles in 16 conversions) of 0.49 V about vref/2 through the 1 kohm source at trim code 4, and fits a sine of the known frequency with free amplitude, phase and offset (IEEE Std 1241). On the first-cut path it left a worst residue of 1.03 LSB and a SINAD of 42.9 dB at ss_cold, against the row's 1 LSB (`signoff sim signoff/parsa.toml sine --corner ss_cold` at commit fd86791). Only four of its 16 levels fall where the path is weakest, so it misses by little, where the 64-code transistor records of the design review (Review of the built specification) had left 1.92 LSB.

Two causes were found. The first is the on resistance of the gate and the vs switches (see Sampling path resistance against vin), which gave the path an estimated lag of 1.3 ns near 0 V and 6.3 ns at 0.6 V. Widening them alone left 1.02 LSB and 44.3 dB (same command at commit 25f852b). The second is the top plates. While sampling, the input current through the 16 units (1.2 uA at the sine's steepest) flows into vx and through the vx reset to vcm, and the 1 um equaliser let vx part from vn by most of that drop. In the same deck at ss_cold, run by hand from build/ with vx, vn and vcm saved, vx stood 7.4 mV above vn just before the sampling instant on the rising slope and 3.8 mV below it on the falling one, which reads as 12.5 and 7.7 ns of delay. The switches sit near threshold with vcm at 0.46 V and 1.08 V of gate drive, and vcm moves by about 12 mV with the same current, so the drop is far from proportional to the slope and the fit cannot take it as a delay. A 4 um equaliser cuts the drops to 2.1 and -1.1 mV and the delays to 4.6 and 3.5 ns. A 10/0.3 um equaliser in two fingers brought the sine to 0.62 LSB at ss_cold, but convert at ff_hot then read five of its eight inputs one code low (both runs on an uncommitted netlist over commit 25f852b). Its channel charge is six times the 4 um device's and its leakage at ff_hot five times as high per um, which were not told apart, so the equaliser keeps minimum length. The reset_n pull-up (1/1 um) and the reset pull-down (2/0.45 um) were widened so that the reset edge stays as fast under the equaliser's gate.

With both changes (commit 38b71c1, `signoff sim signoff/parsa.toml BENCH --corner CORNER` for each bench and corner) the converter gives:

| Row | tt | ss_cold | ff_hot |
|---|---|---|---|
| Sine, worst residue (LSB) | 0.531 | 0.593 | 0.560 |
| Sine, rms residue (LSB) | 0.278 | 0.343 | 0.281 |
| Sine, SINAD (dB) | 50.07 | 48.26 | 49.96 |
| Code error, eight DC inputs (convert, LSB) | 0 | 0 | 0 |
| Sampled input against the source (convert, LSB) | 0.008 | 0.021 | 0.076 |
| Wake-up to the first valid code (wakeup, us) | 3.53 | 3.53 | 3.53 |
| vcm within 5 mV after a release (wakeup, us) | 0.42 | 0.98 | 0.24 |
| Active power (power, uW) | 24.87 | | |
| Power-down current from vdda, vref and vin (sleep, nA) | | | 44.5 |

The sine bench runs through at ss_cold at the default tolerance in about 6.5 min of one core. After a release at ss_cold vcm settles in 0.98 us, against 0.76 us in the CI run of commit 79802a3. A copy of commit 25f852b, with the wider path and floating plates but the first-cut equaliser, gives the same 0.98 us, so the change comes from the path or its power-down state. It was not looked into further, and the row allows 2.5 us.

**Sine row that could barely fail.** The sine bench converted 16 codes at trim code 4 at every corner, while the trim search picks 3, 4 and 3 at tt, ss_cold and ff_hot, and its 16 phases saw about half the worst error of a 64-code record (Design review, Review of the sampling path's landing, case 25). The bench now runs at the code of the trim search on the charge model, fitted to the DAC's weight runs at trim codes 0 and 7 in the corner's process at 1.2 V and 27 C. It converts two records of 16 codes whose sines lie half a phase step apart, 32 phases in all, in two transients side by side, and fits one sine to both. One record of 32 codes would have saved one wake, which took 13 to 18 s of CPU at ss_cold against about 13 s for each conversion after it (the record's deck run by hand from build/), but doubled the wall time of a run.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Code 15 in the model's search (LSB at trim codes) | 0.943, 1.047 at 3, 4 | 0.879, 0.985, 1.070 at 3, 4, 5 | 0.969, 1.018, 1.119 at 2, 3, 4 |
| Trim code of the run (trim_code) | 4 | 4 | 3 |
| Code 15 in the transistors' search (LSB at trim codes) | 0.953, 1.047 at 3, 4 | 0.984, 1.063 at 4, 5 | 0.969, 1.016 at 2, 3 |
| Trim code of the transistors' search | 3 | 4 | 3 |
| Worst residue over 32 phases (residue_lsb) | 0.519 LSB | 0.622 LSB | 0.580 LSB |
| rms residue (residue_rms_lsb) | 0.323 LSB | 0.290 LSB | 0.332 LSB |
| SINAD (sinad_db) | 48.76 dB | 49.70 dB | 48.53 dB |
| Model against transistors (model_difference_lsb) | 0 | 1 | 1 |
| Wall and CPU time of the run | 5.4 and 10.3 min | 7.1 and 12.6 min | 4.8 and 9.3 min |

The sine figures come from `signoff sim signoff/parsa.toml sine --corner tt`, `ss_cold` and `ff_hot` at commit ac9afa1. The transistors' search was read by hand from build/ on the same headers and netlist, with the search sequences of benches/trimmed.py started as trimmed starts them at each process (commit 940a412, whose circuit and trimmed bench are those of ac9afa1). The model and the transistors agree at ss_cold and ff_hot. At tt the transistors' search reads codes 3 and 4 as 61/64 and 67/64 LSB wide, equally far from 1 LSB at its resolution of 1/64 LSB, and takes the lower code, 3. The model reads 0.943 and 1.047 LSB there and takes 4.

The model's search first read at the same 1/64 LSB and picked 3, 4 and 2. Its transition to code 16 lies within 0.005 LSB of 16 LSB (w_bm0 reads 16.002 LSB at tt and 16.005 LSB at ff), on an edge of that grid, so its widths followed the grid. At tt a comparator threshold moved by 0.005 LSB turned its pick from 3 to 4 (by hand on the model of the tt weight runs), and at ff it read 62/64 and 66/64 LSB at codes 2 and 3, a tie, where the transistors read 62/64 and 65/64 LSB and take 3. It now bisects to 1/8192 LSB and takes the code whose step the model puts nearest 1 LSB. Where the transistors' search meets a tie at its own resolution, as at tt, the two can differ by one code.

**Sine record stopped at a latch decision.** With the two records, the first stopped at ss_cold with "timestep too small" at 6.628 us, 2.8 ns after a comp_clk edge, while the latch resolved 0.2 mV at vx (outa and outb 60 mV apart and still moving). This is the kind of stop described under Timestep too small in the converter benches. The same deck, run by hand from build/ with the nodes of the comparator saved, stopped at the same time. Stopped once at 3.0 us with nothing changed, it ran through, and so it did with reltol 1e-4 from 6.55 us, so the stop depends on the time steps that led to that decision. Fifty Newton iterations a time point (itl4), set before the run, left the stop where it was. ngspice's resume after the stop appeared to run the transient again from zero (twice the time points, and the same stop). With reltol 1e-4 from the wake on, a conversion took 26 s of CPU at ss_cold against 13 s at the default 1e-3. A record that stops so now runs again from its start in a process of its own, with reltol 1e-4 from 100 ns before to 100 ns after each time at which it stopped, at most three times. At ss_cold the first record stopped once and then ran through, which cost about 70 s of CPU (`signoff sim signoff/parsa.toml sine --corner ss_cold` at commits 940a412 and ac9afa1).

**Planted fault: the first cut's sampling path.** tests/faults/sampling_path_first_cut.patch puts back the first cut's transmission gate (one 6 um NMOS at 0.5 um and one 6 um PMOS at 0.13 um), 3 um vs switches in every bottom-plate driver whatever its units, and the 1 um equaliser. Only the device lines change. The sine bench then reads as follows (`signoff sim signoff/parsa.toml sine --corner CORNER` on a copy of commit ac9afa1 under build/ with the patch applied).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Trim code of the run | 4 | 4 | 3 |
| Worst residue over 32 phases | 0.584 LSB | 1.784 LSB | 0.626 LSB |
| SINAD | 48.44 dB | 42.87 dB | 49.50 dB |
| Worst residue of the first record alone, fitted by itself | 0.505 LSB | 1.202 LSB | 0.361 LSB |
| Worst residue of the second record alone, fitted by itself | 0.648 LSB | 1.745 LSB | 0.729 LSB |
| Wall and CPU time of the run | 4.6 and 8.7 min | 4.4 and 8.5 min | 4.3 and 8.4 min |

The row fails at ss_cold with 0.78 LSB to spare, where the path's time constant follows vin most, and passes at tt and ff_hot, where the model bench had also put the first-cut path's sine error at 0.15 and 0.04 LSB against 1.30 LSB at ss_cold (at commit 8aa3050, see Model that sampled the sine exactly). At ss_cold the first record alone reads 1.20 LSB and the second 1.75 LSB, so the phases that a record of 16 holds still move the figure by half an LSB. The clean figures of the same corners are given under Sine row that could barely fail.

Together the sine bench at three corners took about 32 min of CPU on the clean tree and 26 min under the fault. The bench of 16 codes at trim code 4 took 4.3 min of CPU at tt (the same command at commit 542b982), against 10.3 min now.

**Largest source impedance.** With the path in the model, the largest source that keeps the sampled input of a 0.49 V near-Nyquist sine within 1/2 LSB of its fitted sine is 4.93, 4.81 and 15.66 kohm at tt, ss_cold and ff_hot, against 0.095, 0.201 and 0.041 LSB at 1 kohm (source_max_kohm and sine_error_lsb of `signoff sim signoff/parsa.toml model --corner tt,ss_cold,ff_hot` at commit 64abc5f). The error grows with the source because the input current, which the junctions of the wide gate make depend on vin, flows through it. The sine bench on a copy of the same commit with a 4.7 kohm source left a worst residue of 0.90 and 0.72 LSB at tt and ss_cold (SINAD 46.5 and 48.2 dB), against 0.38 and 0.53 LSB with 1 kohm (`signoff sim signoff/parsa.toml sine --corner tt,ss_cold`). The model there still assumed 1 kohm and differed from the transistors by 3 codes, which is the phase of the larger source.

**Largest source without the input's own current.** benches/tracking.sp read each lag as half the difference between the rising and the falling ramp, which cancels every error that does not reverse with the slope. The model therefore left out the input's own current. While sampling at ff_hot the switches' NMOS draw gate current through their oxide, and 336 nA leaves the macro at 0 V (323 nA at 10 mV), about 0.09 LSB a kohm at the bottom of the range. Through the 15.66 kohm that the model gave as the largest source at ff_hot, a 10 mV input would read about 1.3 LSB high (Design review, Review of the sampling path's landing, case 24).

The deck now holds the source at each level by a DC sweep and reads every node against it, then takes each lag on the rising and on the falling ramp from that held value. It takes about 4 s of CPU a corner against 3 s before (user time of the batch run, build/). The model takes the lags of the input's slope over each 1 ns step, adds each plate's static offset at the instant, and scales the input current's drop with the source. Because the current falls with the pin's voltage, that drop is found again at each level. A DC input is read as the worst sampled input against the source over 0 to 1 V, a quarter LSB apart, each converted after its own code, so it also holds the plates' settling from the last code. The model bench gives the following (`signoff sim signoff/parsa.toml model --corner tt`, and `ss_cold` and `ff_hot`, at commit 5599995).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Sampled input's lag on a rising input over 0 to 1 V (ns) | 2.21 to 2.93 | 4.96 to 5.96 | 2.36 to 2.70 |
| same on a falling input (ns) | 2.13 to 2.91 | 3.96 to 4.93 | 2.28 to 2.69 |
| Static offset of the sampled input at 0 V through 1 kohm (uV) | 36.2 | 2.9 | 346.2 |
| Input current at 0 and 1 V (nA) | -35.2, +1.69 | -2.87, +0.34 | -335.8, +13.7 |
| DC error at 1 kohm (dc_error_lsb) | 0.009 LSB | 0.001 LSB | 0.089 LSB |
| Sine error at 1 kohm (sine_error_lsb) | 0.096 LSB | 0.269 LSB | 0.053 LSB |
| Largest source for a DC input (source_max_dc_kohm) | 45.8 kohm | 46.1 kohm | 5.82 kohm |
| Largest source for the sine (source_max_sine_kohm) | 4.89 kohm | 4.49 kohm | 12.19 kohm |

At ss_cold the sampled input lags about 1 ns more on a rising input than on a falling one, because vx - vn per unit slope is 1.29 to 1.45 ns on a rising input and 0.91 to 1.02 ns on a falling one. At tt and ss_cold the DC figure comes from the settling from the last code, and at ff_hot from the input current at 0 V. On the ideal array of the tests and the paths of these runs (parsa.tracking, build/), setting the static offsets to zero moves the DC figures from 45.6 and 46.3 kohm to 45.5 and 45.9 kohm at tt and ss_cold and from 5.82 to 45.5 kohm at ff_hot, and the sine's figure at ff_hot from 12.19 to 16.2 kohm, so the input current costs a quarter of it there.

The sine bench on a copy of commit 5599995 with the bench's source set to 12.19 kohm, and the model's path moved to the same source, gave a worst residue of 0.629 LSB, an rms residue of 0.327 LSB and a SINAD of 48.6 dB at ff_hot. The model's codes of the same sine at the same instants gave 0.666 LSB, 0.304 LSB and 49.2 dB, differed from the transistors' by one code at 2 of the 16 instants and left 0.43 LSB of residue before quantisation. Through 1 kohm the bench gives 0.622 LSB, 0.275 LSB and 50.1 dB (`signoff sim signoff/parsa.toml sine --corner ff_hot` at commit 5599995). Quantisation sets most of the worst residue of 16 codes, so the larger source shows in the rms residue and SINAD.

**Input current in power-down.** sleep summed the currents of vdda and vref. With vin at 1.0 V through the 1 kohm source and a sense source at the pin, the first-cut converter drew 45.6 nA from vin at ff_hot besides 41.6 nA from vdda, 87.1 nA in all (the present sleep deck on a copy of commit fd86791 under build/). The path ran from vin through the off gate's NMOS, whose length raises its leakage, to vs, through the off vs switches of the five sampled drivers, and down their plates' on vssa switches. With the widened path the same deck read 340 nA from vin (on a copy of commit f6ff4fc), 385 nA in all, beyond the specification's 200 nA. The five sampled drivers now let their plates float while pd is high. A pd input holds the vssa switch's gate low through a thick-oxide NMOS and cuts its pull-up with a 0.6/0.3 um PMOS, and the vref and vs switches are already open because dac and sample are low. The LSB drivers take their pd from vssa and keep their plates at vssa. Every path from vin now crosses an off switch into a floating node, so vin draws 0.07 nA and vref returns 0.05 nA, and the converter draws 44.5 nA in all (sleep at commit 38b71c1). sleep counts vin's current in pd_current_na. With vin at 0 V instead, vdda supplies 47.3 nA and 4.8 nA of it leaves through vin (the same deck with vin at 0 V at commit 38b71c1, through a copy of the configuration under build/). On the copy of commit f6ff4fc, whose plates stay at vssa in power-down, wakeup also stopped at ss_cold with "timestep too small" 36 ns after the first pd edge.

**Plates pushed below vssa at power-down entry.** With the sampled plates floating in power-down, vcm and the top plates fell to vssa after pd and pushed the plates down through their units. After a last code of 0 they went to -0.20 V at tt, -0.28 V at ss_cold and -0.125 V at ff_hot, and bm3 still stood at -0.14 V 4 us after pd at ss_cold (Design review, Review of the sampling path's landing, case 26). The thin-oxide switches whose gates sit at vdda then saw up to 1.45 V, and the current read 2 to 4 us after pd depended on the last code. Each driver now floats its plate only after a delay. pd passes through an inverter whose 0.3/10 um thick-oxide NMOS discharges a 4/4 um thick-oxide gate capacitor (hold_n), and a second inverter gives pd_late, which drives the float device and the pull-up cut in place of pd. Until pd_late rises the plate stays on its vssa switch, because dac and sample are already low. The delay is 75 ns at tt, 155 ns at ss_cold and 50 ns at ff_hot (the driver alone with a pd step, through a copy of the configuration under build/), and a release ends it within 5 ns through a 0.3/1 um PMOS. A first version used a thin-oxide capacitor, whose gate current (hold_n high in the four LSB drivers, whose pd is tied to vssa) drew 277 nA at ff_hot.

The sleep bench converts 0 V, enters power-down, releases with vin at 1.0 V, converts 255 and enters power-down again. Every sampled plate stays above -10 mV from each entry until 6 us after it at every corner, and vs above -0.10 V (at ss_cold after the code of 0). The figure of power_down_current is the larger of the two currents read 3 to 5 us after each entry, each summing the pins that deliver current. At ff_hot that is 74.5 nA, after the code of 255 with vin at 1.0 V, of which vin supplies 11.1 nA. The plates then still charge through the off vs switches. In a run of the same deck with 100 us in each power-down, the plates settled within 20 us, bm3 at 0.132 V and vs at 0.169 V, and the current fell to 63.9 nA from vdda and 5.6 nA from vin (same deck with longer power-down phases at ff_hot, through a copy of the configuration under build/), so the bench's window reads about 5 nA high.

**Plates kicked below vssa as sample falls.** The wakeup bench's second power-down comes 290 ns into a sampling phase with vin at 2.5 LSB, and every sampled plate went to -0.32 V at ff_hot 0.7 ns after pd rose (wakeup with each plate's minimum and its time measured, through a copy of the configuration under build/, commit b5faf14). The same kick comes at every sampling instant near the bottom of the range. In convert at ff_hot the plates reached -0.34 V 0.5 ns after sample fell in the first conversion, at 2.5 LSB (same kind of run of convert). Near 0 V the vs switch's NMOS, 5 um a unit at 0.5 um, holds about 17 fC a unit of channel charge and its PMOS none, and the charge lands on the plate in the gap that the driver keeps before its vssa switch closes. The plate returns within about a nanosecond, so its junction passes almost no charge, but the PMOS vs switch, whose gate then sits at vdda, sees about 1.66 V across its oxide for that time. This has not been fixed. The wakeup bench prints the kick as plate_kick_v, and plate_excursion holds the plates from 0.3 us after each entry, once they float.

## Array and switches

**Wrong bit weights from raw toggles.** Toggling each bit from a fixed base read w_bm2 as 64.165 LSB and a false -0.44 LSB rollover error, because vx's capacitance (preamplifier gate, junctions) is nonlinear. Reading vx before the top plates opened also left out the reset injection. The weight bench now nulls each bit against a sampled input equal to its ideal weight, so every weight is read near vcm after the plates open.

**Driver leakage.** The first driver leaked 5.6 nA at ff_hot against its 4.4 nA share. Minimum-width sg13_lv NMOS leak as much at 0.15 um as at 0.3 um, and a 0.13 um PMOS stack leaked 0.8 nA. Thick-oxide NMOS where a node sits high in power-down, and long PMOS where it sits low, brought the present driver to 1.2 nA.

**Break-before-make by equal inverters.** Equal dac inverters closed the vssa switch and opened the vref switch at the same instant. Skewed sizes now give a gap of at least 0.18 ns at every corner.

**Trim centre moved by the drawn array's wiring.** The 6.145 um bridge was sized on the schematic, which carried 10 fF of estimated load on vl. The extracted array has about 41 fF from vl to vssa and the substrate, most of it the vl strap over its vssa shield, and the first rollover step at trim code 4 rose to 1.66 LSB, beyond the trim range (benches/dac_weights.sp on the extracted array at tt, run as a bench of a copy of signoff/parsa.toml with `signoff sim`). The bridge became 6.26 um. With it the first rollover step at tt is 0.96 LSB at trim code 3 and 1.07 LSB at code 4, so the nominal sits between codes 3 and 4, about a third of a code above 3, and one code moves the step by about 0.10 LSB. The array alone at code 4 (array_weights, `signoff run signoff/cap_array.toml`) is 0.054, 0.058 and 0.123 LSB from 1 LSB at tt, ss_cold and ff_hot.

The trimmed bench on the extracted array, with the comparator's equaliser, the 4 um vl reset and gear integration (`signoff sim signoff/parsa.toml trimmed --corner tt,ss_cold` at commit 58add9e and `--corner ff_hot` at 6dd5ebd), gives:

| Corner | Code-15 widths read by the search (LSB) | Trim code | Code error (LSB) | Worst static step after trim (LSB) | Departure of codes 15 and 47 (LSB) | Rollover figure (LSB) | At trim code 4 (LSB) |
|---|---|---|---|---|---|---|---|
| tt | 0.828 at 1, 1.047 at 2, 1.266 at 5 | 2 | 0 | -0.088 | -0.002, -0.002 | 0.091 | 0.118 |
| ss_cold | 0.844 at 2, 0.875 at 3, 1.047 at 4, 1.109 at 5 | 4 | 0 | +0.054 | -0.007, -0.023 | 0.077 | 0.054 |
| ff_hot | 0.875 at 2, 0.984 at 3, 1.016 at 4, 1.203 at 5 | 3 | 0 | +0.134 | -0.009, -0.009 | 0.142 | 0.232 |

In an earlier run under the trapezoidal rule (commit 9f234ac) the search picked codes 2, 3 and 1, and the input at 127.75 LSB converted as 128 at tt and ss_cold, a code error of 1 LSB. The MSB transition lies close to 0.25 LSB low, from the MSB weight's fringe shortfall (w_bm3 reads 127.97 LSB) and the comparator's systematic offset, so that input has little margin. At ff_hot the search, which reads at 1.2 V and 27 C, picks code 3, where the static step at 1.32 V and 85 C is 0.13 LSB long.

**Top plates coupled to the bottom-plate buses.** A TopMetal1 top plate couples to any Metal5 or Metal3 within a few micrometres, and a femtofarad between vx and a bottom-plate bus moves a rollover step by about 0.29 LSB. Every gap between rows therefore holds one TopMetal1 line, either the strap of both neighbouring rows' top plate or a vssa shield where the rows' top plates differ, and a vssa Metal5 mesh fills every space between bottom plates. The bottom-plate buses run on Metal3 under their own row of plates and leave by Metal2 trunks on the right, under that mesh. The extracted couplings from vx to the LSB buses and from vl to the MSB buses are then below 0.03 fF each, and they stay so with plates on vl at the ends of the LSB rows because the trunks keep 4 um from the array (see the next entry). The bridge sits left of the array at the height of the vl strap, with its Metal5 plate tied to the vx trunk, so that no vx metal crosses the LSB rows.

**Rollover steps spread by the bus tracks and the row ends.** At one trim code the fifteen rollover steps of the array alone lay within 0.060 LSB of each other (1.054 LSB at code 15 to 16 and 0.994 LSB at code 127 to 128 at trim code 4, tt, extracted), and trim cannot remove that part. w_bm3 read 127.97 LSB against 16.009 for w_bm0. Divided by its units, the coupling from vx to each MSB bus was 0.577 fF for bm3, 0.595 fF for bm2, 0.601 fF for bm1 and 0.619 fF for bm0. Layout variants, each extracted with `signoff extract signoff/cap_array.toml cap_array` and read through parsa.model, found two causes. Four of the eight bm3 units end an MSB row beside a vssa dummy, whose top plate does not fringe onto their bottom plates, but plates of the row's own top net at the row ends brought the spread only to 0.056 LSB. Most of it came from the Metal3 tracks, which couple to the top plates by about 0.014 fF through each slot they cross between bottom plates. A track crosses every slot from its bus's first unit to the row's end, whatever the number of units, so a bus of few units reads heavy. In the upper MSB row the bm0 track crosses five slots for its one unit, and the bm3 track nine for four units. Tracks run the full width of their rows doubled the spread to 0.118 LSB, and attenuation units in every place above and below the MSB rows changed it by less than 0.001 LSB.

Three changes remove both causes. Metal4 on vssa covers the slots round every unit of the four bus rows and is tied to the Metal5 mesh by Via4 in every column slot. The MSB rows end in attenuation units, and the LSB rows end in vl dummies (top plate on vl, bottom plate on vssa), as does the LSB half's spare place. vx keeps its 30 units, so the rows above and below the MSB rows now hold five attenuation units each. The bus trunks moved from 1.3 to 4.3 um off the array's edge, because the vl dummies of the last column coupled up to 0.015 fF to the nearest MSB trunks there. Every MSB bus then couples 0.571 to 0.575 fF a unit to vx, and vl couples at most 0.026 fF to any MSB bus. The spread is 0.0055, 0.0051 and 0.0055 LSB at tt, ss_cold and ff_hot (array_weights in `signoff run signoff/cap_array.toml` at commit 0ad1fe2), and 0.0048 LSB in the converter's weight runs at tt.

**vn hold capacitance after extraction.** With the bottom plates held, vx has 1.819 pF and vn 1.787 pF in the extracted array (the capacitors of the netlist that the model run of commit 0ad1fe2 simulated, summed at the typical MIM density), 1.8% apart before the identical preamplifier inputs and resets are added. Before the row ends and the Metal4 over the slots were drawn they were 1.789 and 1.783 pF. One more vn unit would put vn 1.3% above vx, so the 31 vn units stay.

**Planted fault over the bm3 trunk.** A vx lead laid on Metal3 over the bm3 trunk adds 2.9 fF from vx to bm3. DRC and LVS still pass, and array_rollover rises to 0.67, 0.55 and 0.81 LSB at tt, ss_cold and ff_hot, against its limit of 0.3 LSB (faults of `signoff run signoff/cap_array.toml` at commit 0ad1fe2). At ff_hot the worst step then lies above 1 LSB at every trim code, and the bench prints no trim centre there.

**CI past 30 minutes.** With the model, the logic's benches and three runs of the flow added, the clean-clone CI run of commit 77cffa9 took 30.4 min on 8 cores, with 210 min of CPU. It was bound by CPU, and trimmed's bisections were most of it. Each transition is now read in a narrower window, by five steps in +-0.375 LSB in the search and four steps in +-0.125 LSB at the corner, in place of six steps in +-0.5 LSB. This keeps the corner's resolution at 1/64 LSB. With five steps in +-0.25 LSB at the corner, the CI run of commit 0e4a518 took 26.8 min and 192 min of CPU, with the same trim codes and rollover figures at tt and ff_hot. The same tree took 30.3 min and 211 min of CPU in a second run (commit 71b89a3, documents changed only), so the corner's reading was cut to four steps. The CI run of commit 79802a3 then took 27.7 min and 193 min of CPU, with every figure unchanged.

**CI past 30 minutes with the sine and the MSB-side widths.** With the widths of codes 63, 127 and 191 at every corner, the sine bench's 32 phases at its own trim code, the planted fault sampling_path_first_cut and the first-decision deck in two benches, the clean-clone CI run of commit 5b0e9bb took 40.7 min and 225.6 min of CPU on 8 cores, against 26.7 min for the tree before them. The spec group took 24.8 min, bound by CPU, with trimmed's ss_cold corner its longest bench (the search 8 min, then its corner transients 16 min under the load of the other benches). The faults group took 15.4 min, nearly all of it the sine bench of the planted fault run at tt, ss_cold and ff_hot one after another, about 5 min each, while the other four faults finished within 3 min. Three changes came before that run and were kept: the first code a sequence reads is that of the conversion after the wake's own, which saves a conversion a transient, the levels and the corner's widths share transients two to a transient, and the corner's widths are read to 1/32 LSB in three bisection steps. The cap_array configuration now runs beside the converter's, which saves less than a minute. A second clean-clone run, of commit f6ff0e3 with documents changed only, gave the same figures in 30.7 min and 179.6 min of CPU (spec group 19.9 min, faults group 10.0 min, about 3.3 min a corner for the fault's sine bench), so the machine's own speed moved the first run by a third. The sine bench then ran its trim search's two weight runs one after the other before its records, 1.4 min at ss_cold in the loaded spec group of the first run and 18 s at tt on an idle machine, and now runs them side by side (`signoff sim signoff/parsa.toml sine --corner tt`, 183 s of wall time, the same codes and figures). The clean-clone run of commit f32f556 then took 27.1 min and 151.0 min of CPU, with the spec group at 16.0 min and the faults group at 10.6 min, and every figure the same as in the two runs before.

**Sequences that cost a wake each.** With the sine bench added, the clean-clone CI run of commit 7d3db2f took 29.8 min and 196 min of CPU, although trimmed stopped at ss_cold at once (below). In that tree every transition of the search and of the rollover widths, and each quarter of the levels, ran in a sequence of its own. A sequence first runs the wake and one conversion, about three conversions of CPU (convert at ss_cold takes 44.8 s to its first code and about 15 s for each one after), so the nine extra sequences of a corner cost about 27 conversions and raised the load to 23 processes on 8 cores. Each search width and each rollover width is again one sequence, the levels take two sequences of eight conversions, and the search starts at trim codes 3 and 4, either side of the nominal, so that one round reads both widths when they bracket 1 LSB.

**Search widths that followed the time steps.** At the default tolerance the search's widths of code 15 carried up to about 0.08 LSB of integration error. In the clean-clone CI run of commit 62c23d2 it read 0.883, 1.023 and 1.047 LSB at trim codes 2, 3 and 4 at tt, against 0.944 LSB at code 3 from the bit weights, and the widths at ff read 1.117 LSB at code 3 and 0.953 at code 4, the wrong way round. From two neighbouring codes such widths give no usable slope, so the search needed a second round at tt and ss_cold. The search now reads with the tolerance tightened once the converter is awake, as the rollover widths are read. It then read 0.953 and 1.047 LSB at codes 3 and 4 at tt, within 0.01 LSB of the weights, and finished in one round (`signoff sim signoff/parsa.toml trimmed --corner tt,ss_cold,ff_hot` at commit b1038b8). The transition to code 16 is the same at every trim code, because code 16 has no LSB plate on (15.977 LSB at codes 3 and 4 in that run, and 16.012 LSB at codes 2, 3 and 4 at the default tolerance), so the search reads it once. At tt, where the search's conditions are the corner's, its width of code 15 at the chosen code also stands for the corner's.

**MSB transition below 127.75 LSB.** With the widened path and the 4 um equaliser, the level at 127.75 LSB converted as 128 at tt and ss_cold, so the code error after trim was 1 LSB there, within the specification's 1 LSB, and the model, which had neither offset nor the comparator's own decisions, gave 127 (CI run of commit 62c23d2). The cause was the first decision after sampling (see MSB-side transitions moved by the plates' timing).

**MSB-side transitions moved by the plates' timing.** The transition from code 127 to 128 lay 0.34 LSB below the line of the bit weights at tt. Code 127 read 0.594 LSB wide at trim code 3 where its weights give 0.935 LSB (the rollover sequence of benches/trimmed.py for code 127, `signoff sim` on a copy of signoff/parsa.toml under build/, at commit 542b982). Every driver's vs switch had been scaled with its plate, but each driver kept the unit's pass-gate inverters, enable chain and vref and vssa switches. When sample fell, the bm3 driver's 0.3 um PMOS had to lift the gate of a 40 um PMOS and its 0.6 um NMOS to pull down a 40 um NMOS gate, so bm3 left vs about 1 ns after bm0, and then settled through a vref switch sized for one unit. The other plates fell to vssa first. In a converter transient at tt with 127.75 LSB at the source, run by hand from build/ with the plates and the preamplifier's outputs saved, vx - vn dipped to -150 mV 3 ns after sample fell, the preamplifier's outputs went 270 mV apart, and 31 ns later, at the MSB decision, they still stood -2.1 mV apart where the settled gain gives +2.1 mV. The first decision therefore leant towards keeping the MSB. bm2's decision follows bm3's return and leant the same way, by less.

Every device of the driver except the vs switches is now a set of units parallel copies of the unit driver (m=units), and the vs switches already had 5 um a unit, so each plate leaves vs on the same edge and settles with the same time constant. In the same transient vx - vn dips to -50 mV for about 2 ns, the common charge injection of the vs switches, and the preamplifier's outputs stand +2.14 mV apart at the decision. Code 127 then reads 0.922 LSB wide at tt, a departure of -0.013 LSB from its weights, and code 63 0.938 LSB (-0.001 LSB), where they read -0.341 and -0.033 LSB before (same sequences on the circuit of commit 1cc98e7, run before it was committed). In the CI run of commit 5b0e9bb, which reads each transition to 1/32 LSB, the worst of the three departures is 0.033, 0.043 and 0.031 LSB at tt, ss_cold and ff_hot. At ss_cold (trim code 4) the departures are -0.006 and -0.012 LSB, and at ff_hot (trim code 3) +0.039 and +0.029 LSB. The drivers' power-down current at ff_hot rose from 12.3 to 31.2 nA (`make leakage`), because the unit's leakage is multiplied with it.

trimmed now reads codes 63, 127 and 191 at the corner beside codes 15 and 47, and the project's row msb_departure holds the worst of their departures. benches/first_decision.sp reads the same effect at block level. It drives the analog macro from sources as the logic does and reads the preamplifier's outputs at the instant of the MSB decision, and of bm2's after an MSB of 0 and of 1, and again two cycles later, from inputs 1/2 LSB either side of each transition. The difference of the two zero crossings is the transition's shift, which the model's comparator adds to those two decisions. At tt it gives -0.032, -0.012 and -0.052 LSB (`signoff sim` of the deck through a copy of the configuration under build/), and at ss_cold -0.031, -0.027 and -0.098 LSB, where the converter's departures are -0.006, -0.012 and -0.043 LSB. Read 1 and 2 ns after the instant, the shifts at ss_cold shrink to -0.082 and -0.070 LSB for bm2's after an MSB of 1, because the latch decides over a few nanoseconds while the preamplifier still recovers. The deck reads at the instant, so the model's DNL at these codes is the more pessimistic. With the shifts, dnl_trimmed reads 0.416, 0.374 and 0.354 LSB (CI run of commit 5b0e9bb).

**Operating point that did not converge.** At ss with 1.2 V and 27 C, the conditions of the trim search, the whole converter's operating point failed in gmin stepping, source stepping and the transient operating point, so trimmed stopped at ss_cold before its first conversion (clean-clone CI run of commit 7d3db2f). The logic's outputs are all low at the operating point, before its reset acts, so top_rst is low and vx, vn and vl float on leakage alone. The same deck converged with the first-cut equaliser or the first-cut reset driver in top_reset, and with rshunt=1e12, but not with a larger gmin, more iterations or .nodeset on the plates. The converter decks of the command benches now start vx, vn and vl at vssa with .ic, where power-down holds them, and the operating point converges (benches/trimmed.py's search sequence at trim code 2, by hand on that run's header and netlist). With the drivers scaled with their plates, convert's operating point failed the same way at the crossing of ss with 1.32 V and -40 C (`make crossings` at commit 5f29c2f), and convert.sp now starts the top plates at vssa too (Crossings, Results).

**Bridge fault that stopped the model at ff_hot.** With tests/faults/bridge_unit.patch applied, the model bench stopped at ff_hot because the capacitance fitted on vl had to fall below zero (no fit between 0 and 2 pF, CI run of commit 7d3db2f). At ff_hot the off vl reset leaks while the weight deck reads each bit, which reads as less capacitance on vl, and the fit of the clean array there already gives only 1.55 fF against 3.76 fF at tt. The fit may now go down to -20 fF. On the weight runs of that fault run it gives -0.27 fF, and the clean fits are unchanged.

**Bridge grown for a mid-trim code 15, then put back.** The vl reset grew to 4 um after the bridge was sized, and its junction and the trim switches' junctions add to C_L. The first rollover step of the converter at tt then read 0.971 LSB at trim code 2 and 1.118 LSB at code 4 (weights of the CI run of commit 0e4a518), so code 15 was centred near trim code 2.4, not 3.5. A 6.28 um bridge moved the first step of the array alone at code 4 from 1.054 to 0.968 LSB at tt. The converter's first step then read 0.931 and 1.032 LSB at codes 3 and 4, a centre near 3.7, and the search picked codes 3, 4 and 2 at tt, ss_cold and ff_hot (CI run of commit 6065150). The worst of the fifteen steps, though, sits about 0.06 LSB below code 15's, so the rollover figures became 0.138, 0.102 and 0.058 LSB, against 0.091, 0.077 and 0.104 LSB with the 6.26 um bridge. The model's worst DNL at ff_hot rose from 0.267 to 0.325 LSB. The same run also lost one of the 30 offset seeds at tt to "timestep too small" on node pd. The bridge went back to 6.26 um, where the worst step crossed 1 LSB near trim code 2.85 at tt (-0.088 LSB at code 2, +0.118 LSB at code 4), 0.65 codes below mid-trim, until the spread was removed (see Trim centre at mid-trim).

**Trim centre at mid-trim.** With the spread removed, the bridge was sized so that the worst of the fifteen steps crosses 1 LSB at trim code 3.5 at tt. The five vl dummies put about 0.3 pF more on vl (1.31 pF with the bottom plates held, against 0.99 pF before), so the bridge grew to 7.24 um. The trim units grew from 2.2 to 2.5 um, so that one trim code stays about the same share of C_L and the trim range about the same in LSB. A step of 0.005 um, the layout grid, moves the centre by about 0.2 codes.

The array's own bench reads the bit weights at all eight trim codes and prints the trim centre, the trim code interpolated where the worst step crosses 1 LSB, and the spread. The centre at tt is held by a row of the project's own (array_trim_centre, 3.5 +- 0.5). Without devices the array alone puts the centre at 4.05 at tt (its extracted netlist through parsa.model), half a code above the converter's, because the vl reset's and the trim switches' junctions add to C_L. The bench therefore loads vl with an off sg13_lv NMOS of the vl reset's size and the trim plates with three switches of trim_switch's size, their gates set by the trim code. The same corners through the converter come from the model bench, whose array is fitted to the converter's weight runs at trim codes 0 and 7 and reproduces them within 0.001, 0.0002 and 0.012 LSB.

| Corner | Centre, array bench | Spread (LSB) | array_rollover at code 4 (LSB) | Centre, converter | Trim codes of the 40 draws | dnl_trimmed (LSB) |
|---|---|---|---|---|---|---|
| tt | 3.57 | 0.0055 | 0.047 | 3.53 | 3, 4 | 0.380 |
| ss_cold | 4.24 | 0.0051 | 0.022 | 4.23 | 4, 5 | 0.343 |
| ff_hot | 2.55 | 0.0055 | 0.126 | 1.87 | 1, 2, 3 | 0.443 |

The array bench's figures are from `signoff run signoff/cap_array.toml` and the others from `signoff sim signoff/parsa.toml model --corner tt` (and ss_cold, ff_hot), all at commit 0ad1fe2. The converter's weight runs at tt (the weights sequence of benches/trimmed.py at trim codes 2 to 5, on the header and netlist of that model run) give first rollover steps of 0.895, 0.947, 1.051 and 1.134 LSB, worst steps of -0.110, -0.058, +0.051 and +0.134 LSB, and a centre at 3.53. At ff_hot the converter's centre lies 0.7 codes below the array bench's. The off vl reset leaks about 7.6 nA there, and the weight deck reads each bit 65 ns after its step, so the charge lost meanwhile reads as more capacitance on vl (the model's fit puts 7.3 fF of devices on vl at ff_hot against 4.1 fF at tt). The array bench reads each step within 7 ns. A copy of it that steps the buses 100 ns apart and reads 65 ns after each step gave centres of 3.57 at tt and 1.97 at ff_hot (`signoff sim signoff/cap_array.toml array_weights` at commit 0ad1fe2, deck changed in the work tree only). The row is held at tt, where the centres agree within 0.05 code.

dnl_trimmed was 0.231, 0.263 and 0.267 LSB before. The worst draw is now mismatch_16 at every corner, whose w_bm3 lies 0.37 LSB below twice w_bm2 at ff_hot (-0.443 LSB at code 127). The draws follow the order of the MIMs in the extracted netlist, which the new layout changed, so these are 40 new draws. Over 200 further draws at tt, computed with parsa.model from the fit of the tt run, the worst |DNL| of a draw has a median of 0.123 LSB and a 90th percentile of 0.203 LSB on the new array, against 0.112 and 0.197 LSB on the old one. Part of that rise is the nominal's place between codes 3 and 4, about half a trim step (0.05 LSB) from either.

**Planted fault: bridge as a plain unit.** tests/faults/bridge_unit.patch draws the bridge at 6 x 6 um, the size of a unit, in the layout and the schematic. With the first array it put the model's first rollover step at trim code 0 at 1.97, 1.90 and 2.10 LSB at tt, ss_cold and ff_hot, beyond the trim range. Every draw was trimmed to code 0, and dnl_trimmed read 1.16, 1.09 and 1.29 LSB against the specification's 0.5 LSB (faults of `signoff run signoff/parsa.toml --only faults -j 1` at commit 8ecb3d8). With the larger C_L of the present array the steps at tt reach 5.19 LSB at code 0 and 5.61 LSB at code 7. The search's window then reached only 5 LSB from code 15, so the model bench stopped with no figure for some draws, which a fault check does not count as a failure. The window now moves up to four times, 9 LSB in the model. Every draw is again trimmed to code 0, and dnl_trimmed reads 4.46 LSB at tt (`signoff sim signoff/parsa.toml model --corner tt` on a copy of commit 0ad1fe2 under build/, with the patch and the search of commit bb8684f).

**Array bench figures voided by its post.** The first post script of array_weights exited with an error when the worst step crossed 1 LSB at no trim code. Under the vx_route_over_bm3 fault that happens at ff_hot, and signoff then dropped every figure of that run, so array_rollover had no value there and the fault check counted no failure. The post now prints a line saying why there is no centre and exits normally. A missing centre still fails the row at tt.

**Weights lost between transients.** A vector made by `let` inside the array bench's loop over trim codes belongs to the plot of that code's transient, and the next `tran` hides it, so the code-4 figures printed empty. Vectors that must outlast the loop are made before the first transient, in ngspice's constant plot.

**Conversion time on the extracted array.** One conversion costs about 15 s of CPU at ss_cold on the extracted array, and about 13 s with the array's schematic, against the plan's 10 s. These are the differences in user time between convert and a copy stopped after its first code (132.9 s and 44.8 s extracted, 119.8 s and 43.5 s schematic, `signoff sim signoff/parsa.toml convert --corner ss_cold`), divided by the six conversions between them.

**Sampling path resistance against vin.** The first-cut gate was a 6/0.5 um NMOS beside a 6/0.13 um PMOS, and every driver's vs switch a 3 um pair, so bm3 (8 units) settled eight times slower than bm0. At ss_cold the NMOS has little drive from 0.5 to 0.8 V and the PMOS about 0.3 V of overdrive there. The gate is now 60 um NMOS at 0.5 um and 60 um PMOS at 0.2 um, each in 12 fingers, since 0.2 um gives the PMOS a lower threshold than 0.13 um. Each driver's vs switch is 5 um of each a unit of its plate, through the driver's units parameter (8, 4, 2, 1 and 1 on the sampled drivers, 1 on the LSB drivers, which never sample). The resistance of each switch with 1 mV across it, held on as while sampling, is below in kohm (`signoff sim signoff/parsa.toml path_resistance --corner CORNER`, commit 5285c33 before and 38b71c1 after).

| Corner, switch | 0 V | 0.1 | 0.2 | 0.3 | 0.4 | 0.5 | 0.6 | 0.7 | 0.8 | 0.9 | 1.0 V |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, gate before | 0.267 | 0.295 | 0.333 | 0.390 | 0.478 | 0.608 | 0.723 | 0.764 | 0.714 | 0.581 | 0.461 |
| tt, vs switch before, every plate | 0.546 | 0.605 | 0.688 | 0.811 | 1.002 | 1.289 | 1.538 | 1.605 | 1.456 | 1.149 | 0.909 |
| tt, gate after | 0.027 | 0.030 | 0.034 | 0.039 | 0.048 | 0.062 | 0.078 | 0.095 | 0.104 | 0.091 | 0.073 |
| tt, bm3 after | 0.040 | 0.045 | 0.050 | 0.059 | 0.073 | 0.093 | 0.117 | 0.142 | 0.156 | 0.136 | 0.109 |
| tt, bm0 and bi after | 0.322 | 0.356 | 0.404 | 0.473 | 0.582 | 0.745 | 0.938 | 1.139 | 1.246 | 1.086 | 0.872 |
| ss_cold, gate before | 0.229 | 0.266 | 0.324 | 0.425 | 0.627 | 1.148 | 2.754 | 2.181 | 1.052 | 0.671 | 0.499 |
| ss_cold, vs switch before, every plate | 0.474 | 0.555 | 0.683 | 0.910 | 1.375 | 2.645 | 6.818 | 4.413 | 2.085 | 1.326 | 0.984 |
| ss_cold, gate after | 0.023 | 0.027 | 0.033 | 0.043 | 0.064 | 0.119 | 0.259 | 0.236 | 0.133 | 0.091 | 0.070 |
| ss_cold, bm3 after | 0.035 | 0.040 | 0.049 | 0.065 | 0.096 | 0.178 | 0.389 | 0.354 | 0.200 | 0.136 | 0.104 |
| ss_cold, bm0 and bi after | 0.277 | 0.323 | 0.394 | 0.519 | 0.772 | 1.425 | 3.112 | 2.834 | 1.599 | 1.090 | 0.834 |
| ff_hot, gate before | 0.309 | 0.332 | 0.362 | 0.401 | 0.449 | 0.479 | 0.479 | 0.460 | 0.435 | 0.408 | 0.376 |
| ff_hot, vs switch before, every plate | 0.628 | 0.676 | 0.739 | 0.822 | 0.922 | 0.985 | 0.982 | 0.939 | 0.882 | 0.820 | 0.747 |
| ff_hot, gate after | 0.031 | 0.033 | 0.036 | 0.040 | 0.046 | 0.051 | 0.055 | 0.058 | 0.062 | 0.065 | 0.064 |
| ff_hot, bm3 after | 0.047 | 0.050 | 0.055 | 0.061 | 0.068 | 0.076 | 0.082 | 0.087 | 0.093 | 0.097 | 0.097 |
| ff_hot, bm0 and bi after | 0.373 | 0.400 | 0.437 | 0.485 | 0.547 | 0.606 | 0.654 | 0.698 | 0.740 | 0.774 | 0.773 |

bm2 and bm1 read a half and a quarter of bm0 after the change. With 55 fF a unit, the path's lag to bm3, (1 kohm + gate) 16 units + bm3 8 units, spans 1.36 to 2.26 ns at tt, 1.29 to 6.30 ns at ss_cold and 1.43 to 1.73 ns at ff_hot before, and 0.92 to 1.04, 0.92 to 1.28 and 0.93 to 0.98 ns after, so the 1 kohm source now sets most of it. Every plate sees the same lag, since each switch scales with its plate. The top plates open first, so the injection of the wider switches lands on plates that are driven afterwards.

**Wide devices read as one finger.** A 60 um sg13_lv PMOS drawn as one finger read 2.2 kohm at 0.8 V at ss_cold, against 133 ohm for the same width in 12 fingers of 5 um, and 1.6 kohm for one finger of 5 um (an operating point of the kit's models, build/). Up to about 15 um the model scales with a single finger's width. The gate's devices are 12 fingers of 5 um, and each vs switch has one finger of 5 um a unit.

**Input current of the wider gate while sampling.** With sample high at ff_hot, the gate's 60 um NMOS draws 138 nA through its oxide at 1.31 V between gate and channel (13.7 nA for the first-cut 6 um), and the vs switches' NMOS add to it. At a vin of 10 mV, 321 nA flows out of the macro into the source and the plates sit 0.33 mV above it, 19 nA at 0.5 V and -10 nA at 0.9 V (operating points of the gate and the five drivers, build/). This is why convert's sampled input at ff_hot is 0.076 LSB off at its 2.5 LSB input, against 0.013 LSB on the first-cut path, within the row's 0.25 LSB. In power-down the gate's NMOS has its gate at vssa and draws none of it.

**Gate NMOS length against its oxide current.** The gate's NMOS sets part of the input current while sampling through its gate area (60 x 0.5 um), so shorter devices of the same width were compared with it. The on resistance is from path_resistance at ss_cold (`signoff sim signoff/parsa.toml path_resistance --corner ss_cold` at commit 542b982, and on a copy of commit 5599995 with the NMOS at 0.3 um), and for 0.2 and 0.13 um from the same deck's circuit run by hand. The gate's own current is an operating point of the gate alone at ff_hot with vin and vs at 0 V, and the input current is that of benches/tracking.sp at ff_hot, both on netlists edited by hand under build/. The model's figures are those of parsa.tracking on the ideal array of the tests and each tracking run.

| Gate NMOS, 60 um | 0.5 um | 0.3 um | 0.2 um | 0.13 um |
|---|---|---|---|---|
| On resistance at 0.5, 0.6 and 0.7 V, ss_cold (kohm) | 0.119, 0.259, 0.236 | 0.118, 0.341, 0.241 | 0.165, 0.546, 0.243 | 0.445, 0.726, 0.243 |
| Gate alone, current out of vin at 0 V while sampling, ff_hot (nA) | 144 | 87 | 52 | 23 |
| Whole input current at 0 V while sampling, ff_hot (nA) | 336 | 279 | 245 | 215 |
| Model, sine error through 1 kohm at ss_cold (LSB) | 0.232 | 0.268 | 0.396 | 0.560 |
| Model, largest source for the sine at tt, ss_cold and ff_hot (kohm) | 4.89, 4.67, 12.19 | 6.61, 6.64, 12.98 | 8.19, 8.19, 13.46 | 9.77, none, 13.32 |
| Model, largest source for a DC input at ff_hot (kohm) | 5.82 | 7.02 | 8.02 | 9.12 |

The gate's NMOS draws less than half of the input current, and the 80 um of vs switch NMOS at 0.5 um in the sampled drivers draw most of the rest, so even 0.13 um would move the DC figure at ff_hot only to 9.1 kohm. A shorter channel has a higher threshold, so the on resistance rises near 0.6 V, where the PMOS conducts little at ss_cold, and the model's sine error through 1 kohm at ss_cold grows. At 0.3 um the model's sine error at ss_cold is 0.259, 0.267, 0.283, 0.300, 0.318 and 0.379 LSB at 0.5, 1, 2, 3, 4 and 5 kohm, against 0.217, 0.232, 0.263, 0.327, 0.430 and 0.535 LSB at 0.5 um, so it helps only above about 2.5 kohm. On the transistors at 0.3 um, the sine bench at ss_cold gave the same 16 codes as at 0.5 um (worst residue 0.531 LSB, `signoff sim signoff/parsa.toml sine --corner ss_cold` on the copy and at commit 5599995). In power-down the sampled plates float, so the length barely moves vin's current, 0.066 nA at 0.3 um against 0.072 nA, with 44.51 and 44.52 nA in all (`signoff sim signoff/parsa.toml sleep --corner ff_hot`, same trees). No shorter length is better through the 1 kohm source at ss_cold, so the gate keeps 0.5 um.

**Bit weights misread from the sampling switches' gate current.** dac_weights samples vs from its source through 1 kohm and took each phase's sampled level as the bit's ideal weight. With the wider vs switches, their NMOS gate current at ff_hot (about 90 nA at 10 mV, see Input current of the wider gate while sampling) holds vs above its source, most of all at the small levels of the LSB phases. The deck then read w_bl0 as 0.942 LSB against 0.978 LSB on the first-cut path, and the rollover step at trim code 4 as 0.353 LSB against 0.232 LSB. The model's fit to the weight runs at trim codes 0 and 7 found no off-trim capacitance that matched, and the model bench stopped at ff_hot. The deck now reads each phase's sampled level from the plates, weighted by their units, as the top plates open. On the first-cut circuit this moves w_bl0 to 0.988 LSB and the step to 0.202 LSB, and the present circuit reads 0.991 LSB and 0.192 LSB (the deck at ff_hot through a copy of the configuration under build/, on a copy of commit fd86791 and at commit 80d1c81). The model bench then gives a worst DNL of 0.235, 0.263 and 0.260 LSB and an SNDR of 48.94, 48.89 and 48.79 dB at tt, ss_cold and ff_hot (`signoff sim signoff/parsa.toml model` at commit 80d1c81). trimmed reads its weights from the same deck and was not rerun.

## Comparator and bias

**Slow decision at ss_cold.** The StrongARM input pair at L = 0.2 um met the preamplifier's low output common mode with a high threshold, and a 1 mV decision took 23 ns. Inputs of 4/0.5 um and longer preamplifier loads bring it to 3.1 ns.

**Metastable output latch at power-up.** The NAND set-reset latch settled between states at the operating point and drew 13 to 46 uA in power-down. An idle detector now clears comp when both preamplifier outputs sit at vssa.

**Decisions that repeated the last one.** At ff_hot the NAND gates loaded the StrongARM outputs with a capacitance that depended on the stored state, so 1 to 3 mV inputs were decided wrongly. Buffer inverters and a NOR latch fixed it. A spike coupled from the NOR gate into the idle node is taken through two inverters.

**Decision that depends on the integrator.** At ss with -40 C and 1.32 V, and at ff with 85 C, 1.32 V and worst-case passives, the comparator bench resolved its 1 mV inputs the same way for both signs under the trapezoidal rule, although the preamplifier outputs alternated by -3.9 and +2.9 mV. Under gear integration with reltol=1e-4 it decides correctly in 2.04 and 0.91 ns (`make crossings`, Crossings). convert converts exactly at both crossings under either rule. The case is open until the reworked comparator is run there under both methods.

**Start-up detector current.** A start-up detector with a pull-up that stayed on drew 150 nA, 15% of the reference. The detector now latches and turns its pull-up off once the loop runs.

**A cut device that nothing misses.** Without the series PMOS above the vcm driver's current source, the converter draws 42.0 nA in power-down at ff_hot against 40.8 nA with it (`signoff sim signoff/parsa.toml sleep --corner ff_hot` on a copy with tests/faults/vcm_cut.patch applied, and without it, both on the schematic array at commit f28126c). In power-down vbp is pulled to vdda, so the 9/0.5 um current source is already off and leaks only about 1.2 nA. The cut device stays, because every static path has one, but power_down_current cannot catch its loss.

**Planted fault: a start-up device that never lets go.** tests/faults/bias_startup_stuck.patch ties the gate of the injecting NMOS (M20) to pd_n in place of the detector's output su. The start-up branch then carries 2.31 uA at tt, 0.89 uA at ss_cold and 3.89 uA at ff_hot, and the reference settles at 1.80, 1.07 and 2.58 uA against 0.95, 0.68 and 1.25 uA for n UT ln(K)/R, so bias prints no start-up time at any corner and bias_startup fails (`signoff sim signoff/parsa.toml bias --corner tt,ss_cold,ff_hot` on a copy of commit eba9b43 with the patch applied).

**Reference current over temperature.** With a weak-inversion PMOS mirror the current rose to 1.7 times n UT ln(K)/R when hot. A long PMOS mirror in strong inversion and a separate vbp branch keep it within 25% at every corner.

**Decisions that lean towards the last one.** The preamplifier's cross-coupled load saturates once the residue at vx passes about 12 to 15 LSB, and its collapsed output takes longer to recover than the 31 ns between a trial and the next decision. In a convert run of the first cut at ss_cold with the comparator's nodes saved (the bench's own deck, run from build/), the preamplifier outputs still stood 400 to 515 mV apart 2 ns after every trial that followed a residue of 50 mV or more at vx. The decision at 5.375 us, on -10.6 mV at vx after +50 mV, saw -56.4 mV between the outputs where the settled gain gives -59.3 mV, so it leant by about 0.5 mV at vx towards the last decision. vcm stayed within 0.449 to 0.451 V.

The memory bench makes one decision on a residue of +16, -16, +64 or -64 LSB at vx, sets the next trial on the falling edge of comp_clk as the converter does, and finds the threshold of the next decision by ten bisection steps. One LSB at vx is 1.90 mV at tt and 1.91 mV at ss_cold, from a plate step. With the first-cut comparator (`signoff sim signoff/parsa.toml memory --corner tt,ss_cold`, and `--corner ff_hot`) the thresholds at vx were as follows.

| Corner | After +16 LSB (mV) | After -16 LSB (mV) | After +64 LSB (mV) | After -64 LSB (mV) | Shift, 16 LSB (LSB) | Shift, 64 LSB (LSB) |
|---|---|---|---|---|---|---|
| tt | -0.107 | +0.107 | -0.285 | +0.322 | -0.113 | -0.320 |
| ss_cold | -0.258 | +0.310 | -0.557 | +0.759 | -0.297 | -0.688 |
| ff_hot | -0.136 | -0.114 | -0.151 | -0.107 | -0.012 | -0.023 |

The comparator_memory row failed at tt and ss_cold.

The row's limit of 0.1 LSB comes from the rollovers. The 15 to 16 transition is decided right after a +16 LSB residue and the 47 to 48 transition right after a -16 LSB one, while the lower transitions of both codes follow residues of about 1 LSB. A shift s between the two signs therefore widens code 15 by about s/2 and narrows code 47 by about s/2. One trim code moves both widths alike, so it leaves at least s/2 on one of them, and the trim search, which centres code 15 as converted, leaves the whole of s on code 47. The rollover row allows 0.3 LSB, and the static steps after trim already take up to 0.19 LSB at ss_cold, so s must stay at about 0.1 LSB or below.

The latch now shorts its inputs, which are the preamplifier outputs, once it has decided, so every decision starts from equal outputs. A 4/0.13 um NMOS across inp and inn is driven by eq. Two weak PMOS branches raise eq only while one StrongARM output is low and the other high (outa low with clear low, or outb low with set low), and two NMOS stacks hold it low while outa and outb are both high. The switch therefore stays open while both outputs fall together in a slow decision, and it opens again as soon as comp_clk falls and the StrongARM resets, which is when the next trial is set. In the same kind of convert run with the equaliser, eq rose 1.6 to 3.6 ns after comp_clk and fell 0.49 ns after it, and the closed switch left at most 4.5 mV between the outputs. With the equaliser the memory bench gives the following (same commands).

| Corner | Shift, 16 LSB (LSB) | Shift, 64 LSB (LSB) |
|---|---|---|
| tt | -0.004 | -0.023 |
| ss_cold | -0.012 | -0.035 |
| ff_hot | -0.004 | -0.004 |

The offset sigma over 30 seeds at tt is now 2.07 mV with a mean of +0.15 mV (`signoff sim signoff/parsa.toml offset --corner tt --samples 30`), against 1.86 mV before, because the detector's gates add mismatched load to outa and outb. The converter still converts the eight inputs exactly at all three corners (`convert`) and wakes in 3.53 us (`wakeup`), the active power at tt is 23.7 uW (`power`), and the power-down current at ff_hot is 40.2 nA (`sleep`), of which the latch draws 17.6 nA against 16.8 nA before (`leakage`).

With the equaliser the trim search at ss_cold reads code 15 as 0.859, 0.875, 1.000 and 1.172 LSB wide at trim codes 2, 3, 4 and 5, and picks trim code 4, where the rollover step after trim is 0.043 LSB (`signoff sim signoff/parsa.toml trimmed --corner ss_cold`, 21 min). These widths lie within 0.05 LSB of the bit weights, against up to 0.22 LSB before, so most of the departure noted under Conversion widths against bit weights came from this memory. The rest is of the size that the default reltol leaves in a single transition.

**Timestep too small in the converter benches.** With the first version of the equaliser, the levels sequence of trimmed stopped at ss_cold with 'timestep too small' at 5.628 us, 2 ns after a comp_clk edge, while eq was rising. The first-cut latch ran through the same sequence. With an estimated wire load of 3 fF on eq that sequence ran through, but the power bench then stopped the same way at tt, 1.3 ns into a decision on its mid-scale input, where the StrongARM resolves slowly. The power deck ran through with method=gear or with reltol 1e-4, so the stop is numerical. The detector's four inner nodes had only junctions on them. With wire estimates of 0.5 fF on each of them and 3 fF on eq, both runs go through. The converter benches still run at the default tolerances, so a stop of this kind can come back with another change to the circuit.

**Equaliser that injected into one input.** A first equaliser put two switches in series across the inputs in each of two branches, one gated by set and outb and the other by clear and outa, with the set and clear switches both on the inp side. When a branch opened its channel charge went into inp, and a probe of the memory bench (build/, reltol 1e-3) put every threshold at -2.1 mV at tt and -1.5 mV at ss_cold. A single switch between inp and inn splits its charge evenly between them.

**Offset run that stalled.** With the extracted array, one of the 30 offset seeds at tt stopped with "timestep too small" on node vs at the comparator's clock edge (`signoff sim signoff/parsa.toml offset --corner tt --samples 30`), and the row then had no figure. The offset bench now runs with gear integration at reltol 1e-4, and all 30 seeds give a sigma of 1.63 mV with a mean of +0.22 mV (same command, commit eb54a7b). With the widened path, the array of matched neighbours and the 4 um equaliser, seed 10 at tt stopped the same way on node bl0 one nanosecond after the clock edge in the clean-clone CI run of commit 7d3db2f. The same deck ran through at reltol 1e-5, and with a 0.2 ns maximum step at 1e-4, and its offset moved from -1.921 to -1.976 mV at 1e-5. The bench now runs at reltol 1e-5, which costs about 40% more CPU, and all 30 seeds give a sigma of 1.63 mV (`signoff sim signoff/parsa.toml offset --corner tt --samples 30` at commit 62c23d2).

**Thresholds that followed the time steps.** At ngspice's default reltol of 1e-3 the same deck put the threshold after a +2 LSB residue at -0.037 LSB or at -0.162 LSB at ss_cold, depending only on whether an unrelated source had an edge at 60 ns. Tolerances of 1e-3 on nodes near 0.4 V allow errors of a few hundred microvolts, which is the size of the effect. The memory bench runs at reltol 1e-5, where the first cut's thresholds after +-2 and +-64 LSB agree with those at 1e-6 within one bisection step (0.004 LSB).

**Wrong 1 mV decisions from the time step.** With the equaliser in place, comparator.sp counted wrong decisions at ff_hot at the default reltol and its 0.5 ns maximum step. The same deck with a 0.05 ns step, or at reltol 1e-4, decided every cycle correctly, and the bench now runs at reltol 1e-5. The decision times at tt, ss_cold and ff_hot are 1.46, 3.58 and 0.90 ns (`signoff sim signoff/parsa.toml comparator --corner tt,ss_cold,ff_hot`), against 1.35, 3.29 and 0.84 ns for the first cut in the same deck. The detector's gates on outa and outb cost the 0.3 ns at ss_cold.

## Logic and co-simulation

**Co-simulation library named after nothing.** ngspice's vlnggen names the library after the first argument that ends in `.v`. With only `.sv` sources it wrote a hidden `.so` and still exited with status 0. The Makefile links the wrapper in as `sar_cosim.v`, removes the old library first and checks that the new one exists.

**Comparisons read as redirection.** In an ngspice control block, `>` in a `let` line is taken as output redirection. It wrote stray files into the run folder and voided a pulse count. Control blocks use `gt` and `lt`.

**No deriv in a control-block measure.** ngspice 45 refuses `meas tran ... deriv` inside .control ("function 'deriv' currently not supported") and the failed measure voids the run. convert takes vcm's slope as its mean over the 20 ns before the sampling instant.

**Interpolated code value.** `meas find` on the bench's code readout returned 253 + 2.8e-14, so an exact comparison counted an error. Codes are compared within half a code.

**Router stuck on one spacing violation.** The first routed run of sar_logic ended every detailed-routing iteration with one Metal3 spacing violation between the clk pin and VDD, near the left edge of the die. At the stock core margin of 17.5 um the outer power ring lies within about 1 um of the die edge, and the via stacks where the Metal1 rails meet it reach the Metal3 pins on the left and right edges. The margin is now 20 um, and the router finishes with no violation.

**Flow runs overwriting each other.** signoff runs the flow bench once for each corner of the logic power row, and the three runs of the first `signoff sim signoff/parsa.toml flow` worked in the same folder at once. Each deleted the others' synthesis results, and the ss_cold and ff_hot runs stopped in synthesis. Each run now builds the layout in its own run folder, at the cost of three identical flows of about 3 min of CPU each.
