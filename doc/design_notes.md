# Design notes

Each entry is a failure met while designing, with its cause and the fix now in the design. Figures are schematic.

## Whole converter

**Codes lost at ff_hot for high inputs.** With vin near full scale, the MSB trial took vx to about -0.15 V at ff_hot, where vcm sits at 0.29 V. The off vx reset switch and the equaliser, whose gates sit at vssa, then conducted (48 nA for a 1/0.13 um device at -0.15 V, against 0.7 nA at 0 V), and vn fell by 7 mV within a bit cycle. The codes for 213.5 and 252.5 LSB came out as 212 and 245. Fourteen attenuation units on vx, and fourteen more on vn to keep the two matched, halve the swing at vx. vx now stays above -0.002 V in every conversion at ff_hot, and the eight inputs convert exactly at all three corners.

**Full-scale step not settled at ss_cold.** After a conversion near zero, an input near full scale kicked vx up to 0.91 V when sample rose. The vx reset, a 1 um NMOS whose source sat at vcm (0.45 V) with 0.63 V of gate drive, discharged it with a time constant of about 150 ns, so vx was still 31 mV above vn at the sampling instant and 252.5 LSB converted as 235. The attenuation units had doubled vx's capacitance, which made this worse. The vx and vn resets are now complementary (2 um NMOS and 2 um PMOS each, identical) and the equaliser is 1 um. The convert bench alternates the ends of the range, so every conversion follows a large step.

**Bottom plates pulled through vssa on the MSB trial.** The MSB trial was set on the same clock edge that ends sampling. The driver's vssa path was faster than its dac path, so the MSB plate dipped towards vssa before it reached vref and took vx down to -0.43 V for a moment. The logic now sets the MSB trial half a cycle earlier, while sample still holds the plates at vs.

**vx followed the plates below vssa between conversions.** The plates returned to vssa at the end of cycle 15, while the top plates still floated, and vx went about 1 V below vcm. The plates now return in cycle 0, once top_rst holds vx, vn and vl. The LSB plates' fast fall still pulls vl to about -0.55 V for a few nanoseconds through its 0.5 um reset switch. That dip is listed as open.

**Simulation time.** The first bottom-plate driver used a 40-device feedback interlock. Nine of them made up 78% of the converter's devices, and a microsecond of the converter took 12.4 s of CPU at tt. The driver now orders its switches with a three-inverter chain on sample and with skewed inverters on dac (16 devices), which is 3.4 times faster at the dac level. Note that after the sampling instant the top-plate charge is fixed, so a brief overlap among the bottom-plate switches changes no code.

**Time step limited by the deck.** `tran 0.1n` let ngspice take no step longer than 0.1 ns (22,700 points and 111 s for a microsecond that switched nothing). The decks give a 5 ns maximum step.

**Conversion widths against bit weights.** At ss with 1.2 V and 27 C, the trim search read code 15 as 0.875, 1.141 and 1.219 LSB wide at trim codes 2, 3 and 5, while the bit weights at ss_cold give 0.81, 0.92 and 1.15 LSB. A rerun of trim code 3 alone with inputs from both sides gave the same transitions, so no conversion history is involved. The transitions read from conversions thus depart from the static weights by up to 0.1 LSB each, and the search picks trim code 2 at ss, whose weight-based step is 0.19 LSB short of 1 LSB. The cause is not found yet. The trim search changes trim inside a top_rst pulse, with vl held at vssa, so that no off trim capacitor keeps a charge from the last code.

## Array and switches

**Wrong bit weights from raw toggles.** Toggling each bit from a fixed base read w_bm2 as 64.165 LSB and a false -0.44 LSB rollover error, because vx's capacitance (preamplifier gate, junctions) is nonlinear. Reading vx before the top plates opened also left out the reset injection. The weight bench now nulls each bit against a sampled input equal to its ideal weight, so every weight is read near vcm after the plates open.

**Driver leakage.** The first driver leaked 5.6 nA at ff_hot against its 4.4 nA share. Minimum-width sg13_lv NMOS leak as much at 0.15 um as at 0.3 um, and a 0.13 um PMOS stack leaked 0.8 nA. Thick-oxide NMOS where a node sits high in power-down, and long PMOS where it sits low, brought the present driver to 1.2 nA.

**Break-before-make by equal inverters.** Equal dac inverters closed the vssa switch and opened the vref switch at the same instant. Skewed sizes now give a gap of at least 0.18 ns at every corner.

## Comparator and bias

**Slow decision at ss_cold.** The StrongARM input pair at L = 0.2 um met the preamplifier's low output common mode with a high threshold, and a 1 mV decision took 23 ns. Inputs of 4/0.5 um and longer preamplifier loads bring it to 3.1 ns.

**Metastable output latch at power-up.** The NAND set-reset latch settled between states at the operating point and drew 13 to 46 uA in power-down. An idle detector now clears comp when both preamplifier outputs sit at vssa.

**Decisions that repeated the last one.** At ff_hot the NAND gates loaded the StrongARM outputs with a capacitance that depended on the stored state, so 1 to 3 mV inputs were decided wrongly. Buffer inverters and a NOR latch fixed it. A spike coupled from the NOR gate into the idle node is taken through two inverters.

**Start-up detector current.** A start-up detector with a pull-up that stayed on drew 150 nA, 15% of the reference. The detector now latches and turns its pull-up off once the loop runs.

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

**Thresholds that followed the time steps.** At ngspice's default reltol of 1e-3 the same deck put the threshold after a +2 LSB residue at -0.037 LSB or at -0.162 LSB at ss_cold, depending only on whether an unrelated source had an edge at 60 ns. Tolerances of 1e-3 on nodes near 0.4 V allow errors of a few hundred microvolts, which is the size of the effect. The memory bench runs at reltol 1e-5, where the first cut's thresholds after +-2 and +-64 LSB agree with those at 1e-6 within one bisection step (0.004 LSB).

**Wrong 1 mV decisions from the time step.** With the equaliser in place, comparator.sp counted wrong decisions at ff_hot at the default reltol and its 0.5 ns maximum step. The same deck with a 0.05 ns step, or at reltol 1e-4, decided every cycle correctly, and the bench now runs at reltol 1e-5. The decision times at tt, ss_cold and ff_hot are 1.46, 3.58 and 0.90 ns (`signoff sim signoff/parsa.toml comparator --corner tt,ss_cold,ff_hot`), against 1.35, 3.29 and 0.84 ns for the first cut in the same deck. The detector's gates on outa and outb cost the 0.3 ns at ss_cold.

## Logic and co-simulation

**Co-simulation library named after nothing.** ngspice's vlnggen names the library after the first argument that ends in `.v`. With only `.sv` sources it wrote a hidden `.so` and still exited with status 0. The Makefile links the wrapper in as `sar_cosim.v`, removes the old library first and checks that the new one exists.

**Comparisons read as redirection.** In an ngspice control block, `>` in a `let` line is taken as output redirection. It wrote stray files into the run folder and voided a pulse count. Control blocks use `gt` and `lt`.

**Interpolated code value.** `meas find` on the bench's code readout returned 253 + 2.8e-14, so an exact comparison counted an error. Codes are compared within half a code.
