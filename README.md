# PARSA

PARSA is an 8-bit, 1 MS/s successive-approximation ADC hard macro for IHP SG13G2, made for a harvester-powered sensor node that sleeps between samples. It samples the input on the MSB half of a 4+4-bit split-capacitor array, resolves one bit per 16 MHz clock with a preamplified StrongARM comparator, and flags each code with ready. A 3-bit trim capacitor on the LSB side removes the bridge-ratio error at the LSB half's rollovers. In power-down every static current path is cut, and a valid code follows the release within 5 us.

This is a first cut at transistor level: every analog leaf is a schematic, nothing is drawn yet, and the figures below are schematic figures.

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
                                              sample, top_rst, comp_clk, pd_a, dac[7:0], code[7:0], ready
```

## Results

Corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C, worst-case passives) and ff_hot (1.32 V, 85 C, best-case passives), with vref at 1.0 V.

Every figure below comes from the clean-clone CI run of `signoff run signoff/parsa.toml` on this tree (16 min on 8 cores), and every one is schematic: no block is drawn yet.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Code error, eight DC inputs at trim code 4 (convert) | at most 1 LSB | 0 | 0 | 0 |
| Code error after trim, 16 DC inputs (trimmed) | at most 1 LSB | 0 | 0 | 0 |
| Rollover step after trim, distance from 1 LSB (trimmed) | at most 0.3 LSB | 0.048 | 0.193 | 0.046 |
| Rollover step at trim code 4, reported (trimmed) | none | 0.048 | 0.043 | 0.087 |
| Trim code chosen (trimmed) | | 4 | 2 | 3 |
| Comparator offset sigma, 30 seeds (offset) | at most 5 mV | 1.86 | | |
| Wake-up to the first valid code (wakeup) | at most 5 us | 3.53 | 3.53 | 3.53 |
| Power-down current (sleep) | at most 200 nA | | | 39.5 |
| Active power at 1 MS/s (power) | at most 100 uW | 23.5 | | |
| Reference start-up (bias) | at most 2 us | 0.13 | 0.14 | 0.12 |
| DNL after trim, 40 draws (model) | at most 0.5 LSB | not built | | |
| SNDR near Nyquist, stretch (model) | at least 47 dB | not built | | |
| Model against transistors (trimmed) | at most 1 LSB | not built | | |
| Logic bench, reset test, routed slack and violations | | not built | | |

In the same runs vx stays between -0.002 V and 0.696 V and vl between -0.020 V and 0.916 V while the top plates float (convert). The 30 offset seeds at tt have a mean of +0.007 mV (read from the same run's logs), and the offset without mismatch is -0.14 mV (`signoff sim signoff/parsa.toml offset --corner tt --samples 0`).

The rows of the specification that are not met yet, and the parts not built yet, are listed in signoff/pending with their reasons, and `signoff run` prints them.

## Set-up and use

The project needs the IHP SG13G2 PDK under `PDK_ROOT` (default /opt/pdk), xschem, ngspice 45 with its shared library and XSPICE code models, Verilator, Python 3.11, and `signoff`, the sign-off command that judges the figures against the specification. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list.

```
make demo     # builds the netlists and the logic, converts eight DC inputs at typical
make test     # pytest, then signoff run on every configuration in signoff/
```

`make demo` prints each input voltage with its code. `.ci/run` sets up a fresh machine (Debian packages, a Python venv from requirements.txt) and runs `make test`.

## Power-down current by leaf

Each leaf on its own supply in its power-down state at ff_hot (`make leakage`, schematic).

| Leaf | Current (nA) |
|---|---|
| latch and its clock buffer | 16.8 |
| nine bp_driver | 10.7 (1.19 for one) |
| bias and vcm driver | 6.1 |
| preamp | 2.9 |
| top_reset | 2.4 |
| sample_switch | 0.5 |
| vref | 0.0 |
| sum | 39.4 |

The whole converter draws 39.5 nA from vdda and vref in power-down at ff_hot (`sleep`, schematic), against the specification's limit of 200 nA.

## CPU time

One ngspice thread, measured as user time of `signoff sim signoff/parsa.toml BENCH --corner tt` on the development machine.

| Run | Simulated time | CPU time (s) |
|---|---|---|
| convert, 8 conversions | 10.8 us | 92 |
| wakeup, 2 power-downs | 19.5 us | 88 |
| power, 4 conversions | 7.8 us | 55 |
| sleep (ff_hot) | 7.8 us | 33 |
| bias, 2 start-ups | 6 us | 9 |
| offset, one seed | 10 decisions | 11 |
| trimmed, 72 conversions, 2 wake-ups and the weight runs | about 80 us | 791 |

The whole converter costs about 7 s of CPU a simulated microsecond at tt, so about 7 s a conversion (`power`: 55 s for 7.8 us, `convert`: 92 s for 10.8 us). The clean-clone CI run took 16 min on 8 cores, led by trimmed at its three corners in parallel.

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

A conversion takes 16 clock cycles. After a release of pd or rst_n the logic waits two cycles for synchronisation and 40 cycles for the bias, vcm and the plates to settle, so ready rises 3.53 us after the release.

## Layout of the sources

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols, and the MOS symbols that carry junction areas |
| spice/ | the hierarchy above the leaves: dac, comparator, parsa_analog, parsa |
| rtl/ | sar_logic.sv and its d_cosim wrapper |
| benches/ | ngspice decks and the trimmed command bench |
| parsa/ | trim search, measurements and the ngspice session used by the trimmed bench |
| signoff/ | parsa.toml, the locked limits and the pending list |
| doc/ | design review table and design notes |
