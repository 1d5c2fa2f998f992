# PARSA datasheet

PARSA is an 8-bit, 1 MS/s successive-approximation ADC hard macro for IHP SG13G2. It is made for a sensor node that sleeps between samples, so every static current path is cut in power-down and a valid code follows a release within 5 us.

## Design

The input is sampled on the bottom plates of the MSB half of a 4+4-bit split-capacitor array and of one input unit, through a CMOS transmission gate. The LSB half sits at vssa while the input is sampled. After the sampling instant each bottom plate is driven to vref or vssa by its own driver, one bit per clock cycle from the MSB down. Each driver is as many unit drivers in parallel as its plate has units, so every plate leaves vs on the same edge and settles with the same time constant, and the first decisions see no step from plates that move at different times. A bridge capacitor joins the two halves, and a 3-bit binary trim capacitor on the LSB side (trim[2:0]) removes the bridge-ratio error that would otherwise appear as a step at every rollover of the LSB half. Trim is chosen once for each process corner at 1.2 V and 27 C and then held.

The top plates (vx for the array, vn for a matched hold capacitor) are reset to vcm while the input is sampled. Fourteen attenuation units on vx, and fourteen on vn, halve the signal at the comparator, so one LSB of input is about 1.9 mV at vx. The comparator is a preamplifier with active loads followed by a StrongARM latch, clocked by comp_clk. A beta-multiplier reference on an rppd resistor, with its start-up circuit, biases the preamplifier (vbp) and drives vcm. The SAR logic is synthesisable SystemVerilog.

The array is drawn common-centroid by script and every converter figure below is simulated on its extracted netlist. The switches, comparator, bias and top-plate reset are schematics.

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

## Operation

### Conversion

A conversion takes 16 cycles of clk, counted from the rising edge at which sample and top_rst are asserted. The input is held at the sampling instant, which is the falling edge of sample in cycle 6. The top plates are released half a cycle earlier, so the charge that sets the code is fixed before the bottom-plate switches move.

| Cycle | sample | top_rst | comp_clk | Action |
|---|---|---|---|---|
| 0 | high | high | low | the MSB plates and the input unit go to vs and the LSB plates to vssa while vx, vn and vl are held, and dac is cleared on the falling edge |
| 1 to 4 | high | high | low | the MSB half and the input unit track vin |
| 5 | high | high | low | MSB trial (dac = 0x80) set on the falling edge, while sample still holds the plates |
| 6 | falls on the falling edge | falls on the rising edge | low | top plates released, then the input is held |
| 7 to 14 | low | low | pulses in the high phase | one bit a cycle, MSB in cycle 7 and LSB in cycle 14, each decision registered on the falling edge with the next trial |
| 15 | low | low | low | code loaded, ready and new_code asserted on the rising edge |

While sample is high every bottom-plate driver ignores its dac input. A comparator output that is high means the trial lies above the input, so the bit under test is cleared. code[7:0] changes only on the rising edge that starts cycle 15, and it holds its value for the following 16 cycles. new_code is high for that one cycle, so the node can latch each code once.

The conversion below is the first one after a power-down release, with vin at 150.5 LSB (0.588 V). The comparator's input (vx - vn) starts near -42 mV after the sampling instant, about 22 LSB at 1.89 mV an LSB, and the code is 150.

![First conversion after a release](plots/conversion.png)

This plot and the wake-up plot come from the waves bench of `make datasheet` at tt (gear integration, extracted array, commit f32f556).

### Wake-up

The release of pd or rst_n passes through a two-stage synchroniser. The analog blocks are powered (pd_a falls) once the release has been synchronised, and a wake count then holds sample and top_rst for 40 cycles (2.5 us), so that the bias, vcm and the plates settle before the first sampling instant. The first conversion follows directly, and ready rises on the 57th rising edge of clk after the release.

![Wake-up from power-down](plots/wakeup.png)

In the waves run, pd falls 40 ns into a clock period and ready rises 3.523 us later. The wakeup bench releases pd twice, once after a conversion at each end of the input range, and gives 3.53 us at every corner (table below).

### Power-down

pd clears every flop of the logic without a clock, so the clock may stop while pd is high. In power-down sample is low, top_rst is high and pd_a is high. The bias cuts its branches, and vbp is pulled to vdda and vcm to vssa. The drivers of the MSB half and the input unit hold their plates at vssa for 50 to 155 ns after pd, while vcm and the top plates fall, and then let them float, so that no path runs from vin to vssa and no plate is pushed below vssa. The LSB drivers hold theirs at vssa. At ff_hot the converter then draws 74.5 nA from vdda, vref and vin, read 3 to 5 us after a power-down that follows a code of 255 with vin at 1.0 V, 11.1 nA of it from vin, and 66.0 nA after a code of 0 with vin at 0 V (sleep in the CI run of commit 5b0e9bb). The plates still charge through the off vs switches then, and in a run with 100 us of power-down the current fell to 69.5 nA within 20 us (design notes).

### Trim

trim[2:0] adds a binary-weighted capacitor to the LSB side of the bridge. At tt the worst of the fifteen rollover steps crosses 1 LSB at trim code 3.53 in the converter's weight runs and 3.57 on the array alone with the junctions of its switches, and the fifteen steps lie within 0.006 LSB of each other (model and array_weights at commit 0ad1fe2). One trim code moves every step by 0.05 to 0.14 LSB. The trim search reads the width of code 15 at several trim codes and picks the code whose width is closest to 1 LSB. The codes chosen by the trimmed bench are given in the table below.

## Characteristics

Corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C, worst-case passives) and ff_hot (1.32 V, 85 C, best-case passives), with vref at 1.0 V and vin driven through a 1 kohm source. Every figure below comes from one `.ci/run` on a clean clone of commit 5b0e9bb, which ran `signoff run` on signoff/parsa.toml and signoff/cap_array.toml with gear integration. The converter's figures are simulated on the extracted array with schematic switches, comparator and bias, and the model's come from the charge model fitted to the corner's block runs.

| Characteristic | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Code error, eight DC inputs at trim code 4 (LSB) | at most 1 | 0 | 0 | 0 | convert |
| Code error after trim, 16 DC inputs (LSB) | at most 1 | 0 | 0 | 0 | trimmed |
| Rollover step after trim, distance from 1 LSB (LSB) | at most 0.3 | 0.097 | 0.068 | 0.071 | trimmed |
| Rollover step at trim code 4, from the weights (LSB) | reported | 0.048 | 0.025 | 0.135 | trimmed |
| Trim code chosen | | 3 | 4 | 2 | trimmed |
| Departure of the transitions to 64, 128 and 192 from the weights, worst (LSB) | at most 0.1 | 0.033 | 0.043 | 0.031 | trimmed |
| One LSB of input at vx (mV) | | 1.886 | 1.895 | 1.874 | trimmed |
| Model against transistors, 16 levels (LSB) | at most 1 | 0 | 0 | 0 | trimmed |
| Comparator offset sigma, 30 seeds (mV) | at most 5 | 1.63 | | | offset |
| Comparator threshold shift after residues of each sign (LSB) | at most 0.1 | 0.035 | 0.051 | 0.004 | memory |
| Sampled input against the source at the sampling instant (LSB) | at most 0.25 | 0.007 | 0.022 | 0.077 | convert |
| Near-Nyquist sine through 1 kohm, worst fit residue of 32 codes (LSB) | at most 1 | 0.531 | 0.586 | 0.491 | sine |
| SINAD of the same 32 codes (dB) | | 48.56 | 50.28 | 48.58 | sine |
| Wake-up to the first valid code (us) | at most 5 | 3.53 | 3.53 | 3.53 | wakeup |
| vcm within 5 mV after a release (us) | at most 2.5 | 0.29 | 0.77 | 0.25 | wakeup |
| Lowest floating plate in power-down (V) | at least -0.05 | -0.009 | -0.009 | +0.005 | wakeup |
| Reference start-up (us) | at most 2 | 0.13 | 0.14 | 0.12 | bias |
| Power-down current, vdda, vref and vin (nA) | at most 200 | | | 74.5 | sleep |
| Active power at 1 MS/s, inputs over the range (uW) | at most 100 | 25.5 | | | power |
| DNL after trim, worst of 40 mismatch draws (LSB) | at most 0.5 | 0.416 | 0.374 | 0.354 | model |
| INL after trim, same draw (LSB) | reported | 0.225 | 0.202 | 0.194 | model |
| SNDR near Nyquist, stretch (dB) | at least 47 | 48.63 | 48.36 | 48.65 | model |
| Input-referred noise, kT/C and preamplifier, estimate (LSB rms) | | 0.089 | 0.083 | 0.102 | model |
| Preamplifier threshold sigma at DC, 40 seeds (LSB) | | 1.05 | 1.03 | 1.10 | model |
| Array alone at trim code 4, worst rollover step from 1 LSB (LSB) | at most 0.3 | 0.047 | 0.022 | 0.126 | array_weights (cap_array) |
| Array alone, trim code at which the worst step crosses 1 LSB | 3.0 to 4.0 | 3.57 | 4.24 | 2.55 | array_weights (cap_array) |
| Logic bench, failed checks | none | 0 | | | logic |
| Reset test, outputs unknown after reset | none | 0 | | | reset |
| Routed logic, DRC and routing violations | none | 0 | | | flow |
| Routed logic, worst slack at the slow and fast corners (ns) | at least 0 | 0.579 and 0.099 | | | flow |
| Logic power at 1 MS/s, routed netlist (uW) | reported | 43.7 | | | flow |

The 30 offset seeds at tt have a mean of +0.18 mV, so the input-referred offset sigma of the whole comparator is 0.86 LSB (95% confidence interval 0.69 to 1.16 LSB). The model bench reads the preamplifier's threshold alone at DC under 40 seeds of its own and finds 1.05 LSB at tt (0.86 to 1.35 LSB), so the offset seen by a user is about 1 LSB rms, or about 3 LSB at three sigma. ngspice has no periodic noise analysis, so the noise is an estimate: kT/C of vx, vl and vn plus the preamplifier's input-referred noise from .noise, without the latch. It is 0.08 to 0.10 LSB rms. The sine runs at the trim code that the charge model's search picks from weight runs at 1.2 V and 27 C (4, 4 and 3), which at tt and ff_hot lies one code above the transistors' pick, where the transistors' search reads codes 3 and 4 (tt) and 2 and 3 (ff_hot) equally far from 1 LSB at its resolution of 1/64 LSB. The logic's figures carry no analog corner, and the flow's slack is read with its own slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries with a 5% derate.

## Input

While sample is high, vin charges the sampled plates through the transmission gate and the vs switch of each sampled driver. The NMOS of these switches (60 um in the gate and 5 um a unit in the drivers, all at L = 0.5 um) then draw gate current through their oxide into the channel, which leaves the macro through vin at the bottom of the range. The table gives the current into vin while sampling, with the source held through 1 kohm. It rises steeply with supply and temperature. In power-down vin draws up to 11.1 nA at ff_hot while the floating plates charge (Power-down, above).

| vin (V) | tt (nA) | ss_cold (nA) | ff_hot (nA) |
|---|---|---|---|
| 0 | -35.3 | -2.87 | -336.6 |
| 0.1 | -21.0 | -1.63 | -205.6 |
| 0.2 | -12.0 | -0.89 | -121.1 |
| 0.3 | -6.57 | -0.46 | -66.0 |
| 0.4 | -3.33 | -0.22 | -30.7 |
| 0.5 | -1.46 | -0.09 | -8.47 |
| 0.6 | -0.34 | 0.01 | 5.52 |
| 0.7 | 0.38 | 0.08 | 14.6 |
| 0.8 | 0.91 | 0.15 | 21.0 |
| 0.9 | 1.39 | 0.23 | 26.0 |
| 1 | 1.94 | 0.34 | 30.7 |

The source resistance adds the input current's drop to the sampled input and slows the settling of the plates from the last code within the 375 ns window. The largest source resistances below keep the sampled input within 1/2 LSB of the source.

| Largest source resistance (kohm) | tt | ss_cold | ff_hot |
|---|---|---|---|
| DC input, 0 to 1 V | not established | not established | 5.80 |
| 0.49 V sine about vref/2 near Nyquist, residue from its fitted sine | 4.91 | 4.50 | 12.17 |

On the transistors a steady DC input through 45.3 kohm at tt or 45.6 kohm at ss_cold is converted more than 1/2 LSB off, because vs and the sampled plates are kicked when sample rises and the charge model leaves that kick out, so the DC figure at tt and ss_cold is not established.

The DC figure at ff_hot is the worst over inputs a quarter LSB apart, each converted after its own code, and the input current at 0 V sets it. The sine's figure is the worst residue of a record of 509 cycles in 1024 samples at 1 MS/s after a three-parameter fit at the known frequency, which takes out offset and gain, so the sine bears a larger source than a DC input at ff_hot. The variation of the path's lag with vin, mostly from the switches' gate and junction capacitance, sets it at tt and ss_cold. Both are before quantisation. The current, the DC figure and the sine's figures come from the charge model with the corner's sampling path (model bench in the CI run of commit 5b0e9bb). With every device of the drivers scaled with its plate, the current in the upper half of the range at ff_hot rose from 13.7 to 30.7 nA at 1.0 V, while the largest sources moved by less than 1% (model bench at commit 5599995, before that change). The whole converter's sine bench at ff_hot through 12.19 kohm left a worst residue of 0.63 LSB and a SINAD of 48.6 dB, against 0.62 LSB and 50.1 dB through 1 kohm, and the model's codes of the same sine differed from the transistors' by at most one code (on a copy of commit 5599995 with the bench's source set to 12.19 kohm, and `signoff sim signoff/parsa.toml sine --corner ff_hot` at that commit).

## Linearity and spectrum

The model (parsa/model.py) solves the charge equations of the extracted array at the corner, with a mismatch draw for every capacitor and the preamplifier threshold of the same seed. Each of its 40 draws is trimmed by the same search that runs on the transistors. The worst draw at tt after trim is shown below, with its spectrum for a -0.5 dBFS sine of 2039 cycles in 4096 samples, kT/C and comparator noise included (model bench at tt of `make datasheet`, commit f32f556, the same figures as in the CI runs).

![DNL and INL of the worst draw](plots/linearity.png)

Every large step is a rollover of the LSB half (code 16m - 1), where the MSB units change over. The worst is -0.416 LSB at code 127, the change from the lower MSB units to the MSB itself, and the other rollovers stay within 0.071 LSB. Codes 63, 127 and 191 also carry the shifts that the first two decisions add (-0.012, -0.032 and -0.052 LSB at tt, from benches/first_decision.sp), which widen codes 64, 128 and 192 by as much. Elsewhere the DNL stays within 0.04 LSB.

![Model spectrum](plots/spectrum.png)

## Capacitor array

The array is drawn by layout/cap_array.py and measures 162.8 um by 140.0 um. Its units sit in a grid of 10 columns and 12 rows, with dummies around the edge. The two MSB rows and the two LSB rows between them are point-symmetric about the middle of the vl strap. Every MSB and LSB unit has a plate of its own top net on both sides, so the MSB rows end in attenuation units and the LSB rows in vl dummies, whose bottom plates are on vssa. Each of the rows above and below them contains five attenuation units on vx, and the four rows at one end contain the 31 units of the vn hold capacitor. The bridge sits to the left of the array at the height of the vl strap, and the trim capacitors sit to the right of the array, beside the bus trunks. The bottom-plate buses run on Metal3 under their own row, under Metal4 on vssa wherever they pass a slot between bottom plates, and leave by Metal2 trunks 4.3 um to the right of the array.

![Drawn capacitor array](plots/array.png)

The plot shows Metal2 in blue, Metal3 in green, Metal4 in ochre, Metal5 in orange, the MIM layer in grey hatching and TopMetal1 in purple hatching. It is drawn from build/gds/cap_array.gds by doc/array_plot.py, which `make datasheet` runs.

## Making the plots

`make datasheet` builds the netlists, the logic and the array, runs the waves bench at tt on the whole converter (doc/datasheet.toml, about a minute of CPU) and the model bench at tt, and writes the PNGs under doc/plots/ with doc/plots.py and doc/array_plot.py. It needs matplotlib, which it installs from doc/requirements.txt into build/venv, and a Python with KLayout's module named by PYTHON_EXE. CI does not run this target.
