# PPG photodiode channel: datasheet

The photodiode channel of a wearable heart-rate (PPG) chip on IHP SG13G2: a current-input,
second-order, continuous-time delta-sigma modulator on one 3.3 V supply, whose two
integrators use the current operational amplifier (COA) of Awad and Soliman, followed by a
sinc3 decimator by 128 on the kit's standard cells (1.2 V). It turns 0 to 8 uA of
photodiode current into 22-bit words at 40 kS/s over a 20 kHz band.

Every figure below names the run that made it and says whether it comes from the model, the
schematic or the extracted layout. "CI" is `.ci/run` on a clean clone (`signoff run` of
signoff/ppg_adc.toml and signoff/coa.toml, whose report is build/signoff/*/report.json);
"`signoff sim`" marks a design-time run of one bench at one corner; "sweeps" the recorded
make targets (doc/sweeps.md); "crossings" the crossing corners (doc/crossings.md).

## Block diagram

```
 photodiode: Ipd || Cpd (10 to 50 pF), anode at VSS
   |
   IN --[Rs 47k]-- X1 ---+---[C1 5p]---+ N1 --[R2 176k]-- X2 ---+---[C2 2p]---+ N2 --> comparator INN
                         |             |                        |  [RD2 47k]  |     VCM -> INP
                    COA1 X  Y=VCM   OUTN                   COA2 X  to VRET    OUTN
                         |  OUTP -[150k]-> VRET                 |  OUTP -[150k]-> VRET
   dac OUT1 (0 / 8 uA) --+               dac OUT2 (-/+ 2 uA) ----+
   dac DUMP1, DUMP2 -> VRET;   D, DB <- comparator's SR latch (3.3 V)

   CLK 3.3 V -> comparator (StrongARM + NOR SR latch) -> Q, QB -> dac D, DB
                                           Q -> level_shifter -> DOUT (1.2 V)
   CLK -> level_shifter -> CLKL (1.2 V);   DOUT, CLKL -> decimator -> data[21:0], valid
   IREF (8 uA sunk by the user) -> bias: VBN VBNC VBP VBPC, VCM from VSS, VRET at the X level
```

## Pins

| pin | direction | domain | carries |
|---|---|---|---|
| VDD | supply | 3.3 V analog | modulator, bias, DAC, comparator (20 pF on-chip decoupling) |
| VDDL | supply | 1.2 V logic | level shifters' outputs, decimator (5 pF on-chip decoupling) |
| VSS | ground | both | photodiode anode, substrate |
| IN | input | analog | photodiode cathode: 0 to 8 uA out of the pin; sits at the COA's X level, about VCM - 0.17 V |
| IREF | input | analog | reference: the user sinks 8 uA from it (1 Gohm of leakage allowed) |
| CLK | input | 3.3 V | 5.12 MHz clock, 1 to 5 ns edges; the comparator decides on its rising edge |
| DOUT | output | 1.2 V | the bitstream, 1 = DAC on (ones-density = Ipd / 8 uA), valid half a period after CLK rises |
| CLKL | output | 1.2 V | CLK shifted to 1.2 V, for the decimator |
| clk, rst_n, din | decimator inputs | 1.2 V | CLKL, asynchronous active-low reset, DOUT (registered on clk's falling edge) |
| data[21:0], valid | decimator outputs | 1.2 V | unsigned sinc3 word, 0 (dark) to 2^21 (8 uA), 2^20 at 4 uA; valid a one-clock pulse with each word, 40 kS/s |

## Operating conditions

| quantity | min | typical | max | note |
|---|---|---|---|---|
| VDD | 3.135 | 3.3 | 3.465 V | corners slow / typical / fast |
| VDDL | 1.08 | 1.2 | 1.32 V | |
| temperature | 0 | 27 | 70 C | |
| IREF | | 8 | | uA sunk, from a reference; IDAC1 is a 1:1 copy |
| clock | | 5.12 | | MHz, 50 ohm source, 1 to 5 ns edges (sweeps) |
| photodiode current | 0 | | 8 | uA; 0.1 and 7.9 uA run with integrator 2 at its rail (overload) |
| photodiode capacitance | 10 | 20 | 50 | pF (sweeps) |

## Results

RESULTS_TABLE

## Main curves

![SNDR against input level](plots/sndr_vs_level.png)

![output spectrum at -6 dBFS](plots/spectrum.png)

![input-referred noise density](plots/input_noise.png)

![COA current gain and phase](plots/coa_gain_phase.png)

![COA layout](plots/coa_layout.png)

## Start-up, overload and the photodiode capacitance

STARTUP_OVERLOAD

## Layout

LAYOUT

## Not met

NOT_MET
