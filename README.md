# PARSA

PARSA is an 8-bit, 1 MS/s successive-approximation ADC hard macro for IHP SG13G2, made for a harvester-powered sensor node that sleeps between samples. It samples the input on the MSB half of a 4+4-bit split-capacitor array, resolves one bit per 16 MHz clock with a preamplified StrongARM comparator, and flags each code with ready. A 3-bit trim capacitor on the LSB side removes the bridge-ratio error at the LSB half's rollovers. In power-down every static current path is cut, and a valid code follows the release within 5 us.

The capacitor array is drawn common-centroid by script, and every bench of the converter simulates its extracted netlist. The other analog leaves are schematics, so the converter's figures below are those of the extracted array with schematic switches, comparator and bias.

```
            vref                                                     vdda vssa
             |
 vin --[sample_switch]-- vs --[bp_driver x5]-- bm3 bm2 bm1 bm0 bi    MSB half and input unit
                               [bp_driver x4]-- bl3 bl2 bl1 bl0       LSB half, at vssa while sampling
                                     |
        +----------------------------+---------------------------------------+
        | cap_array: MSB 8 4 2 1, input unit | bridge | LSB 8 4 2 1, trim     |
        |            attenuation units on vx, vn hold capacitor               |
        +-------|---------|------------------------|------------|------------+
                vx        vn            top_reset (vx, vn to vcm,   trim_switch <- trim[2:0]
                |         |             vx to vn, vl to vssa)
   bias (beta multiplier, start-up, vcm driver) --> vbp, vcm
                |         |
              [preamp] --> [latch] --> comp --------------------------------+
                                                                            v
 clk, rst_n, pd --------------------------------------------------> sar_logic (SystemVerilog, d_cosim)
                                              sample, top_rst, comp_clk, pd_a, dac[7:0], code[7:0], ready, new_code
```

## Results

Corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C, worst-case passives) and ff_hot (1.32 V, 85 C, best-case passives), with vref at 1.0 V and vin driven through a 1 kohm source.

The figures come from one `.ci/run` on a clean clone of commit 5b0e9bb with an empty HOME (`signoff run` on both configurations, gear integration, 40.7 min and 225.6 min of CPU on 8 cores), and the array's own rows from the same run's `signoff run signoff/cap_array.toml`. Two further clean-clone runs gave every figure exactly the same: commit f6ff0e3 (documents and the pending reason changed only) in 30.7 min and 179.6 min of CPU, and commit f32f556, whose sine bench runs its trim search's two weight runs side by side, in 27.1 min and 151.0 min of CPU (spec group 16.0 min, faults group 10.6 min).

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Code error, eight DC inputs at trim code 4 (convert) | at most 1 LSB | 0 | 0 | 0 |
| Code error after trim, 16 DC inputs (trimmed) | at most 1 LSB | 0 | 0 | 0 |
| Rollover step after trim, distance from 1 LSB (trimmed) | at most 0.3 LSB | 0.097 | 0.068 | 0.071 |
| Rollover step at trim code 4, from the weights, reported (trimmed) | none | 0.048 | 0.025 | 0.135 |
| Trim code chosen (trimmed) | | 3 | 4 | 2 |
| Worst departure of codes 63, 127 and 191 from their weights (trimmed) | at most 0.1 LSB | 0.033 | 0.043 | 0.031 |
| Comparator offset sigma, 30 seeds (offset) | at most 5 mV | 1.63 | | |
| Wake-up to the first valid code (wakeup) | at most 5 us | 3.53 | 3.53 | 3.53 |
| Lowest floating plate in power-down (wakeup) | at least -0.05 V | -0.009 | -0.009 | +0.005 |
| Power-down current, vdda, vref and vin (sleep) | at most 200 nA | | | 74.5 |
| Active power at 1 MS/s, inputs over the range (power) | at most 100 uW | 25.5 | | |
| Reference start-up (bias) | at most 2 us | 0.13 | 0.14 | 0.12 |
| Comparator threshold shift after residues of each sign (memory) | at most 0.1 LSB | 0.035 | 0.051 | 0.004 |
| Sampled input against the source at the sampling instant (convert) | at most 0.25 LSB | 0.007 | 0.022 | 0.077 |
| Near-Nyquist sine through 1 kohm, worst fit residue of 32 codes (sine) | at most 1 LSB | 0.531 | 0.586 | 0.491 |
| vcm within 5 mV after a release (wakeup) | at most 2.5 us | 0.29 | 0.77 | 0.25 |
| Array alone at trim code 4, worst rollover step from 1 LSB (array_weights, extracted) | at most 0.3 LSB | 0.047 | 0.022 | 0.126 |
| Array alone, trim code at which the worst step crosses 1 LSB (array_weights, extracted) | 3.0 to 4.0 | 3.57 | | |
| DNL after trim, worst of 40 mismatch draws (model) | at most 0.5 LSB | 0.416 | 0.374 | 0.354 |
| INL after trim, same draw, reported (model) | none | 0.225 | 0.202 | 0.194 |
| SNDR near Nyquist, stretch (model) | at least 47 dB | 48.63 | 48.36 | 48.65 |
| Input-referred noise, kT/C and preamplifier, estimate (model) | none | 0.089 LSB | 0.083 LSB | 0.102 LSB |
| Preamplifier threshold sigma at DC, 40 seeds (model) | none | 1.05 LSB | 1.03 LSB | 1.10 LSB |
| Model against transistors, 16 levels (trimmed) | at most 1 LSB | 0 | 0 | 0 |
| Model against transistors, transitions read by trimmed (trimmed) | none | 0.034 LSB | 0.049 LSB | 0.091 LSB |
| Logic bench, failed checks (logic) | none | 0 | | |
| Reset test, outputs unknown after reset (reset) | none | 0 | | |
| Routed logic, DRC and routing violations (flow) | none | 0 | | |
| Routed logic, worst setup or hold slack at the slow corner (flow) | at least 0 ns | 0.579 | | |
| Routed logic, worst setup or hold slack at the fast corner (flow) | at least 0 ns | 0.099 | | |
| Logic power at 1 MS/s, routed netlist (flow) | reported | 43.7 uW | | |

None of the logic's benches reads an analog corner, so each prints one figure in the tt column. The flow's slack is taken from its own slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries with a 5% derate, and the logic power from the typical library (1.2 V, 25 C).

The rows for the MSB-side departure, the floating plates, the comparator's memory, the sampled input, the sine, vcm after a release and the array alone are the project's own. The rollover figure is the worst of the fifteen steps from the DAC's bit weights at the chosen trim code, widened by the largest departure of codes 15, 47, 63, 127 and 191 read from the converter's own transitions (0.033, 0.043 and 0.031 LSB). The comparator's memory at ss_cold reads 0.051 LSB against 0.043 LSB in the CI run of commit 79802a3. The memory bench holds the comparator, top_reset, the bias and the array, whose equaliser grew from 1 to 4 um with the sampling path, and the rise has not been traced further.

One LSB of input is 1.886, 1.895 and 1.874 mV at vx (trimmed, from the DAC's weight run), because the attenuation units halve the signal at the comparator. The 30 offset seeds at tt have a sigma of 1.63 mV and a mean of +0.18 mV, so the input-referred offset sigma is 0.86 LSB, with a 95% confidence interval of 0.69 to 1.16 LSB for a normal population (parsa.measure.sigma_interval, from the chi-square distribution over 29 degrees of freedom). The model's threshold sigma, the preamplifier's alone read at DC under 40 other MOS mismatch seeds, is 1.05 LSB at tt, with an interval of 0.86 to 1.35 LSB. The two intervals overlap from 0.86 to 1.16 LSB, so the 30 and 40 seeds do not show the two sigmas to differ, and the model, whose draws take the larger, is the more pessimistic.

The noise is an estimate, because ngspice has no periodic noise analysis. The preamplifier's output noise from .noise, with its bias and the latch as load, is integrated over its own bandwidth and divided by its gain (153, 146 and 175 uV rms at tt, ss_cold and ff_hot). The resets leave kT/C on vx, vl and vn (67, 57 and 77 uV rms of vx - vn). The two add to 0.089, 0.083 and 0.102 LSB rms at the input. The latch's own noise, divided by the preamplifier's gain of about 6, is left out. The kit's rppd strip of the bias makes the thermal noise of its resistance in .noise (ratio 1.00 at every corner), and KLU is not used because it breaks .noise.

While the top plates float, vx stays between 0.043 V and 0.694 V and vl between -0.023 V and 0.652 V (convert). When the plates return to vssa in cycle 0 with the resets closed, vl dips to -0.084, -0.071 and -0.101 V at tt, ss_cold and ff_hot. In the wakeup bench's power-downs the floating plates stay within 10 mV of vssa at every corner. The kick that sample's fall gives a plate near vssa, before its vssa switch closes, takes it to -0.28, -0.23 and -0.32 V for about a nanosecond (plate_kick_v, design notes).

CI time varies from run to run on the same tree. In the run of commit 5b0e9bb the spec group took 24.8 min, bound by CPU on 8 cores, and the faults group 15.4 min, in that of commit f6ff0e3 19.9 and 10.0 min, in that of commit f32f556 16.0 and 10.6 min, and in that of commit 3a2c493 31.2 and 19.9 min (52.7 min in all, 291 min of CPU), where trimmed at tt alone took 30.6 min. Two clean-clone runs of commit 9fc43f0, whose tree differs from 3a2c493 only in that bench's time-out of 30 min, failed the rows of trimmed at tt when that bench reached it, so trimmed now has 60 min. Nearly all of the faults group is the planted fault sampling_path_first_cut, whose sine bench runs at the three corners one after another. The sine bench now runs the two weight runs of its trim search side by side, which shortens each corner by one weight run (about 10 s at tt on an idle machine, and more under load). The cap_array configuration runs beside the converter's and takes under a minute.

The rows of the specification that are not met yet, and the parts not built yet, are listed in signoff/pending with their reasons, and `signoff run` prints them. Each block's shortest bench was also run at the crossings of the specification's ranges (`make crossings`, outside CI), and doc/crossings.md records the results.

## Model

parsa/model.py solves the charge equations of the array after sampling. vx, vl and every trim plate whose switch is off keep their charge, so a step of the bottom plates moves them by dv_f = -C_ff^-1 C_fd dv_d, where C is the nodal capacitance matrix. The capacitors are those of the extracted array at the corner's MIM density and temperature, and each MIM draws its own mismatch with a sigma of 1% over the square root of its area in um2. The capacitance that the devices add on vl and on the off trim plates is fitted to the DAC weight runs at trim codes 0 and 7, and the one on vx to one LSB at vx. The fitted model reproduces the weight runs within 0.0013, 0.0004 and 0.0125 LSB at tt, ss_cold and ff_hot.

Each of the 40 draws (mismatch_01 to mismatch_40) is trimmed by the search of parsa/trim.py, run on the model's conversions, and decides with the preamplifier threshold of its own MOS seed. Its DNL and INL come from its 255 transitions against the end-point line. The worst draw then converts a sine of -0.5 dBFS with 2039 cycles in 4096 samples at 1 MS/s through the sampling path, with the kT/C and preamplifier noise drawn for every sample and decision, for the SNDR. The draws at tt are trimmed to codes 3 and 4.

The first two decisions after sampling come while every plate is still leaving vs, so the transistors make them before the plates and the preamplifier have settled. benches/first_decision.sp drives the analog macro from sources as the logic does and reads the preamplifier's outputs at the instant of the MSB decision, and of bm2's after an MSB of 0 and after an MSB of 1, and again two cycles later, from inputs 1/2 LSB either side of each transition. The difference of the two zero crossings is that decision's shift, and every draw's comparator adds the three shifts to its threshold for those two decisions (msb_shift_lsb, bm2_low_shift_lsb and bm2_high_shift_lsb, printed by the model bench). The deck takes about a minute of CPU. Its shifts lie up to 0.055 LSB below the departures that trimmed reads from conversions at ss_cold, because the latch decides over a few nanoseconds in which the preamplifier still recovers, so the model's DNL at codes 63, 127 and 191 is the more pessimistic.

The sampling path comes from benches/tracking.sp at the corner, which holds the analog macro in the sampling phase and feeds it through 1 kohm. A DC sweep first holds the source at 0, 0.1, ... 1 V and reads each sampled plate and the input pin against it, and vx - vn. A ramp up and down over the input range then gives each plate's lag and vx - vn per unit slope at the same levels, on the rising and on the falling input, each from the node's held value. Each plate is a first-order path whose time constant is its lag at the input's level and for the sign of its slope, integrated through the 375 ns window from the plates that the last code left. The sampled input is the plates weighted by their units, with their static offsets at the instant, less vx - vn over the gain at vx. For another source resistance the source's own lag scales with it, and so does the input current's drop, which is found again at each level because the current follows the pin's voltage. The path is read on every run, so the model follows the leaves as drawn. parsa/tracking.py also gives the model's codes and their worst difference from the transistors' for the sine bench's stimulus (model.sine_agreement). The bench prints these figures of the path, which are not rows:

| Figure | Contents |
|---|---|
| path_lag_min_ns, path_lag_max_ns | lag of the sampled input behind a slow ramp, lowest and highest over 0 to 1 V and both slopes |
| dc_error_lsb | worst difference between the sampled input and the source for DC inputs a quarter LSB apart over 0 to 1 V, each converted after its own code, 1 kohm source |
| sine_error_lsb | worst residue of the sampled input before quantisation after a three-parameter fit at the known frequency, 0.49 V sine of 2039 cycles in 4096 samples, 1 kohm source |
| source_max_dc_kohm | largest source resistance that keeps dc_error_lsb within 1/2 LSB (0 where none does); the charge model leaves out the kick that vs and the sampled plates get when sample rises, so at tt and ss_cold this figure is no limit for the transistors |
| source_max_sine_kohm | largest source resistance that keeps sine_error_lsb within 1/2 LSB (0 where none does), from a record of 509 cycles in 1024 samples |
| input_current_na_0 to input_current_na_1000 | current into vin while sampling, with the source held at 0 to 1000 mV through 1 kohm |
| record64_rms_lsb, record64_worst_lsb, record64_sinad_db | fit residue of 64 codes of a 0.49 V sine of 31 cycles |
| slope150_rising_lsb, slope150_falling_lsb | mean fit residue of the codes within 5 of 150 on each slope, 1024 codes of 495 cycles |

The records and the source figures are converted by the nominal array at its own trim code without noise. The figures of each corner are in the design notes, under Whole converter (Model that sampled the sine exactly, and Largest source without the input's own current), and the datasheet gives the largest sources for the sine and, at ff_hot, for a DC input, and the input current.

The trimmed bench fits the same model to its weight run at the chosen trim code and converts the 16 levels with neither mismatch, noise nor offset, since the transistors run without them. Every level gives the same code on both at every corner.

Each run of the model bench writes curves.json into its run folder:

| Key | Contents |
|---|---|
| codes | output codes 0 to 255 |
| dnl_lsb | DNL of each code in the worst draw, null for codes 0 and 255 |
| inl_lsb | INL at the lower transition of each code in the worst draw, null for code 0 |
| draw | name of the worst draw |
| spectrum_bins | FFT bins 0 to 2048 of the sine record |
| spectrum_dbfs | power of each bin in dB of a full-scale sine |
| sndr_db | SNDR of the sine record |
| corner | corner of the run |

## Sine bench

The sine bench converts a sine of 0.49 V about vref/2 at 437.5 kHz (7 cycles in 16 conversions at 1 MS/s) through the 1 kohm source, on the transistors with the extracted array, in two records of 16 consecutive codes. The second record's sine leads the first by half a phase step (1/32 of its period), so the two together sample 32 phases. Each record is one transient in a process of its own, and both run side by side. parsa/sine.py holds the stimulus, its nominal sampling instants and its ngspice sources, and fits one sine of the known frequency with free amplitude, phase and offset (IEEE Std 1241) to both records together, each record's instants moved by its sine's lead. The row is the worst residue from that fit, and SINAD is printed beside it.

The converter runs at the trim code that the trim search picks in the corner's process, which the bench finds on its own. The charge model is fitted to the DAC's weight runs at trim codes 0 and 7, read in the corner's process at 1.2 V and 27 C, where trim is chosen, and parsa.trim's search runs on it. The model's search bisects each transition to 1/8192 LSB, where the transistors' search reads 1/64 LSB, and the bench prints its code as trim_code beside the widths of code 15 that it read.

A record that stops with "timestep too small" is run again from the start, with reltol tightened to 1e-4 from 100 ns before to 100 ns after each time at which it stopped, at most three times.

Each run writes sine.json into its run folder:

| Key | Contents |
|---|---|
| corner | corner of the run |
| vref | reference in volts |
| trim | trim code of the run |
| trim_widths_lsb | widths of code 15 that the model's search read, by trim code |
| frequency_hz | frequency of the sine |
| records | one entry a record, in record order (below) |
| sinad_db | SINAD of both records together |

| Key of a record | Contents |
|---|---|
| phase_rad | phase of the record's sine at the first nominal sampling instant |
| instants_s | sampling instants, where top_rst falls through vdd/2 |
| codes | the 16 codes, one for each instant |
| residues_lsb | each code less the fitted sine |
| model_codes | the charge model's codes of the same sine at the same instants |
| stopped_s | times at which earlier runs of the record stopped on too small a time step |

The model's codes come from the model set up at the corner from the DAC's weight runs at trim codes 0 and 7 and the sampling path's deck (benches/tracking.sp), which a process of its own runs beside the records. At tt the weight runs of the trim search serve, because its conditions are the corner's. Each record is solved from its own first conversion, as its transient runs. The bench prints the worst difference from the transistors' codes over both records as model_difference_lsb.

## Set-up and use

The project needs the IHP SG13G2 PDK under `PDK_ROOT` (default /opt/pdk), xschem, ngspice 45 with its shared library and XSPICE code models, Verilator, Icarus Verilog, Yosys and OpenROAD with the OpenROAD flow scripts under `FLOW_HOME` (default /opt/orfs/flow), Python 3.11, a Python with KLayout's module named by `PYTHON_EXE` (for the array's layout script), and `signoff`, the sign-off command that judges the figures against the specification. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list.

```
make demo     # builds the netlists and the logic, converts eight DC inputs at typical
make test     # pytest, then signoff run on every configuration in signoff/, side by side
make crossings   # each block's shortest bench at the crossings of the ranges
make datasheet   # the datasheet's plots, from the whole converter at tt and the drawn array
```

`make all` netlists the leaves, builds the logic's co-simulation library and draws build/gds/cap_array.gds. signoff/parsa.toml judges the whole converter on the extracted array, and signoff/cap_array.toml judges the drawn array alone (DRC, LVS, extraction and its own row). `make demo` prints each input voltage with its code. doc/datasheet.md describes the converter as a reference manual, with its timing, characteristics and plots. `make datasheet` redraws its plots under doc/plots/ and needs matplotlib, which it installs from doc/requirements.txt into build/venv. CI does not run it. `.ci/run` sets up a fresh machine (Debian packages, a Python venv from requirements.txt) and runs `make test`.

## Logic

sar_logic runs the conversion from clk and hands each code to the node with ready and new_code. new_code is a flop output, high for exactly one clock cycle from the rising edge that loads code, and it is cleared with every other flop by pd or rst_n without a clock. In the whole converter the logic is co-simulated through d_cosim, and spice/parsa.spice carries new_code out through its own output bridge.

### Logic bench

The logic bench (tb/sar_logic_tb.sv, built by Verilator with `--timing`) drives sar_logic from a behavioural array and comparator. The array holds vin at the falling edge of top_rst, and 2 ns after each rising edge of comp_clk the comparator sets comp high when vref dac / 256 lies above the held input. With this ideal comparator every code must equal floor(256 vin / vref).

| Check | Condition |
|---|---|
| codes | 1024 inputs at (i + 0.5) vref / 1024, then 0 and vref, each code exact, all 256 codes seen |
| ready after a release | exactly 57 rising edges (2 for the synchroniser, 40 for the wake count, 15 for the first conversion), after reset, after each power-down and after a reset in mid-conversion |
| new_code | one cycle wide, once for each sampling instant, with ready high and the new code on the same edge, and code unchanged between strobes |
| power-down | entered in mid-conversion with clk running, stopped high (comp_clk high) and stopped low. 10 ns after pd rises and again after 1 us with no clock edge, pd_a and top_rst are high, sample, comp_clk, ready and new_code are low and dac is 0 |
| reset in mid-conversion | the same power-down state 10 ns after rst_n falls and after three edges, then the exact ready count and correct codes |

The bench prints each check, and benches/logic.py counts the failures (4244 checks at commit 7dd62aa). A log without its closing tally, or with any line it cannot read, stops the bench with an error. The planted fault tests/faults/comparator_edge.patch registers comp on the rising edge. Applied to a copy of commit eba7042 under build/ and run by hand with `signoff sim signoff/parsa.toml logic`, it gave 1031 failures.

### Reset test

The reset test (tb/sar_logic_reset_tb.sv, Icarus with `-g2012`) starts with every flop unknown and asserts rst_n before the first clock edge. Each output is read with no clock edge yet, after three edges in reset, and at both edges of each of the 80 cycles after the release, which cover the wake count and the first code. An output that reads X or Z at any of these instants is counted.

### Routed flow

flow/flow.py runs the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2) on sar_logic with flow/config.mk and flow/constraint.sdc, then the KLayout deck of the flow (sg13g2_minimal). The settings that depart from the platform's defaults are listed below.

| Setting | Value | Reason |
|---|---|---|
| CORNERS | slow fast | each corner repaired, with 0.1 ns of setup and hold margin |
| CORE_MARGIN | 20 um | at 17.5 um the ring's via stacks lie within 1 um of the pins on the left and right edges |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | the library's fanout limit of 8 |
| MAKE_TRACKS | 0.48 um in x and 0.42 um in y on Metal1 to Metal5 | the cells' own grid |
| FASTROUTE_TCL | layer adjustment 0.3 | |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | decap cells are left out of the fill |

The SDC sets a 62.5 ns clock with 0.25 ns uncertainty, input and output delays of 20% of the period, and a derate of 0.95 early and 1.05 late. rst_n and pd are not timed, because they clear the flops without a clock and their release reaches the state only through the two-stage synchroniser. comp_clk is clk gated by compare_enable, which changes on the falling edge while clk is low. OpenSTA does not infer a gating check on that AND gate, so the gating is covered by the logic bench and not by the flow's slack.

After the flow, the routed netlist is read with its extracted SPEF in one OpenSTA session for each corner, and the worst setup and hold slack are reported. At the slow corner setup slack is 17.58 ns and hold slack 0.579 ns, and at the fast corner 18.11 ns and 0.099 ns (commit 7dd62aa). Violations are the detailed router's remaining DRC count, the antenna check after routing and the items of the KLayout deck. The deck's 15 density rules (AFil, GFil, MxFil, Mx.j/k and TMx.c/d) are printed but not counted, because they judge a chip's whole area and its fill. Metal fill from the flow (USE_FILL) was tried once and left every one of them open except the two TopMetal rules. Logic power is read with the typical library from 64 conversions of a full-scale sine at 1 MS/s, simulated in Icarus (tb/sar_logic_activity_tb.sv). Only the ports' activity is annotated from that simulation, and OpenSTA propagates it to the inner nets.

The logic power row is held at tt alone, so signoff runs the flow bench once in each run, and the flow builds the layout in its own run folder.

## Power-down current by leaf

Each leaf on its own supply in its power-down state at ff_hot (`make leakage`, commit 1cc98e7).

| Leaf | Current (nA) |
|---|---|
| nine bp_driver | 31.2 (9.3 for the bm3 driver) |
| latch and its clock buffer | 17.6 |
| bias and vcm driver | 6.1 |
| top_reset | 5.0 |
| preamp | 2.9 |
| sample_switch | 1.5 |
| vref | -0.1 |
| sum | 64.1 |

Every driver is its plate's number of unit drivers in parallel, so the MSB half's drivers leak 16 units' worth. The vl reset, 4 um wide, is most of top_reset's share. In power-down the sampled plates float once the drivers' delay has passed, so vin draws only what charges them through the off vs switches (sleep, below), and the whole converter's figure is given with the results.

## CPU time

One ngspice thread, user time, on the development machine while other runs shared its cores.

| Run | Simulated time | CPU time (s) |
|---|---|---|
| convert at ss_cold, 8 conversions | 10.8 us | 133 |
| one conversion at ss_cold, from convert less a copy stopped after its first code | 1 us | about 15 |
| one conversion at ff_hot with reltol 1e-4 after the wake | 1 us | 31 |
| offset, 30 seeds at tt | 30 x 12 decisions | 616 |
| trimmed at ff_hot, commit 16b9ac0 | 71 conversions, the weight runs and the first decisions | 2,568 |
| make crossings, five benches at four corners | | 1,658 |
| logic, Verilator build and 1,037 codes | about 1 ms | 23 |
| flow, ORFS to the routed layout, its DRC, slack and power | | 187 |
| waves at tt (make datasheet), the wake and one conversion | 5.7 us | 57 |
| model at tt, with its weight runs and 41 preamplifier runs | 40 draws | 83 |
| trimmed at tt with the model's agreement, commit 1060c06 | 76 conversions and the weight runs | 1,921 |

The first three rows were measured with the trapezoidal rule. Gear integration, which every run now uses, costs about 15% more. One conversion on the extracted array costs about 15 s at ss_cold, against the plan's budget of 10 s.

trimmed reads about 50 to 60 conversions a corner: 10 and 5 for the code-15 widths of the search's first round (a second round adds 10 or 15), 16 levels, and 6 for each width at the corner, of codes 15, 47, 63, 127 and 191 (at tt the search's own reading of code 15 stands for the corner's). Each transition is read by five bisection steps within +-0.25 LSB in the search, which resolves 1/64 LSB, and by three within +-0.125 LSB at the corner, which resolves 1/32 LSB. The widths are read at reltol 1e-4 once the converter is awake, because at the default of 1e-3 a transition moves with the time steps by up to 0.05 LSB. A transient first spends about two conversions' CPU on its operating point, the wake and the wake's own conversion, and the first code that a sequence reads is that of the next conversion. The widths of one search round run side by side in processes of their own. After the search the weight runs, the first-decision deck and three or four transients run side by side, each transient holding a levels part and an MSB-side width, or two widths. With the widths of codes 63, 127 and 191 each in a transient of its own and the extra conversion after each wake, trimmed at ff_hot took 2,568 s of CPU and 12.1 min (`signoff sim signoff/parsa.toml trimmed --corner ff_hot` at commit 16b9ac0). The CI runs of earlier trees are in the design notes (CI past 30 minutes).

## Pins

| Pin | Direction | Function |
|---|---|---|
| vin | analog in | input, 0 to vref |
| vref | analog in | 1.0 V reference |
| vdda, vssa | supply | analog supply, 1.08 to 1.32 V |
| vddd, vssd | supply | logic supply, at vdda |
| clk | in | 16 MHz conversion clock, may stop while pd is high |
| rst_n | in | asynchronous reset, low active |
| pd | in | power-down, asynchronous entry, synchronised release |
| trim[2:0] | in | static bridge trim code |
| code[7:0] | out | last code |
| ready | out | high from the first valid code after a release until pd |
| new_code | out | high for one clock cycle from the rising edge that loads each code |

A conversion takes 16 clock cycles. After a release of pd or rst_n the logic waits two cycles for synchronisation and 40 cycles for the bias, vcm and the plates to settle, so ready rises 3.53 us after the release.

## Layout of the sources

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols, and the MOS symbols that carry junction areas |
| spice/ | the hierarchy above the leaves: dac, comparator, parsa_analog, parsa |
| rtl/ | sar_logic.sv and its d_cosim wrapper |
| tb/ | the logic bench, the reset test and the activity run for the logic's power |
| flow/ | the ORFS configuration, SDC, track and routing settings, and flow.py |
| benches/ | ngspice decks and the trimmed and model command benches |
| parsa/ | trim search, measurements, the charge model, the ngspice session of the command benches, and the readers of the logic's reports |
| layout/ | the script that draws cap_array common-centroid |
| signoff/ | parsa.toml, cap_array.toml, their locked limits and the pending list |
| crossings/ | the configuration of `make crossings` |
| tests/ | pytest cases and, under faults/, the planted faults as patches |
| doc/ | datasheet and its plots, design review table, design notes and the crossings |
