# Real-number model of the channel

`ppg_channel_model.sv` is the modulator of `analog/modulator.sp` written as its equations
in SystemVerilog `real` arithmetic. It runs in Verilator (`verilator --binary --timing`, the
default, used by model_sndr) and in Icarus (`iverilog -g2012`, `--sim icarus`, used by agreement
for its 320 bits); both write the same bits
(2^16 bits of the -6 dBFS tone at the default figures: the two files are byte for byte the
same, 11 s against 55 s):

    module ppg_channel_model (input logic clk, input real iin, output logic dout);

`clk` is the 5.12 MHz clock (the comparator decides on its rising edge), `iin` the
photodiode current in amperes (0 to 8e-6, drained from IN), `dout` the bit decided at the
last rising edge (1 = DAC on). The header of the file gives every equation; in short:

| part | equation (v1, v2: N1, N2 minus VCM) | parameters |
|---|---|---|
| photodiode | CPD dvin/dt = -(iin + in) - vin/RPD - (vin - VX1)/RS | CPD 20 pF, RS 47 k, RPD 1 G, VX1 |
| DAC | id1 = D IDAC1 into X1; id2 = (1 - D) IDAC2 - ISINK2 into X2 | IDAC1, IDAC2, ISINK2 |
| integrator 1 | u1 = irs + id1 - ir2; dio1/dt = wp (A0 (u1 - io1) - io1); C1 dv1/dt = -(io1 + ir2) | C1 5 pF, COA_GAIN_DB, COA_UGF_MHZ |
| R2 | ir2 = (v1 - XY_OFFSET)/R2 | R2 176 k, XY_OFFSET |
| integrator 2 | u2 = ir2 + id2; dio2/dt = wp (A0 (u2 - io2) - io2); C2 dv2/dt = -io2 | C2 2 pF |
| comparator | D = 1 when -v2 > COMP_OFFSET (N2 below VCM); the DAC follows COMP_DELAY + DAC_DELAY later | COMP_OFFSET_MV, COMP_DELAY_NS, DAC_DELAY_NS |
| DAC charge | ISI_FC into X1 once per rise-and-fall pair of D (at the fall) | ISI_FC |
| noise | in: S(f) = W^2 + F^2 (1 kHz/f)^alpha, seeded (white held per clock, flicker from twelve first-order processes) | NOISE_WHITE, NOISE_FLICKER, NOISE_ALPHA, SEED |

The COA is a one-pole current amplifier, A0 = 10^(gain/20), A0 wp = 2 pi UGF. Each clock
period is integrated in 64 steps when its closing edge arrives; the COA outputs exactly
over a step, the node voltages by forward Euler, the DAC's switching instant as a fraction
of its step. Defaults are design values; the benches set every figure from their own
simulations of the corner.

## Where the figures come from

`model/blocks.py`, run inside the command benches `model_sndr` and `agreement` (signoff
sets the corner, `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`):

| figures | deck |
|---|---|
| coa_gain_db, coa_ugf_mhz, x1_v, xy_offset_mv | `benches/coa_ac.sp` as it stands |
| idac1_ua, idac2_ua, isink_ua, isi_fc, dac_delay_ns | `benches/dac_char.sp` as it stands (outputs at the loop's virtual-ground level), its 0.05 ns step limit raised to 0.2 ns and the DAC's delay measured too (`blocks.dac_deck`) |
| comp_offset_mv, comp_delay_ns | `benches/comparator_char.sp` as it stands |
| noise_rms_na, noise_white_pa, noise_flicker_1khz_pa, noise_alpha, noise_fc_hz | `benches/model_sndr.noise.sp` (noise.sp's set-up, spectrum written, 100 Hz to 20 kHz), fitted by `fit_noise` |

The DAC's figures need its outputs at the loop's virtual-ground level, as dac_char now
holds them: the steering switches' common node follows whichever side is on, so a voltage
between OUT1 and DUMP1 (VRET) moves charge at each switching. An earlier form of this
bench held OUT1 at a level computed with a wrong X - Y offset, 234 mV above the dumps
(slow corner, schematic DAC): it read isi_fc = -50 fC and 44 dB of model SNDR; with the
outputs at the virtual-ground level the error is below 1 fC.

## Files

- `ppg_channel_model.sv`: the model. `tb_ppg_tone.sv`: tone or DC testbench writing a bit
  file (measure/sndr.py's format); `run_model.py` writes its `model_run.svh` and runs it.
- `blocks.py`: the block decks and the noise fit. `check_noise.py`: the noise generator
  against known answers. `records.py`: the long records of `mk/model.mk`.
- `records.md`: the last results of `make model-records` (written by make).

## Figures (model)

`signoff sim signoff/ppg_adc.toml model_sndr` (the COA extracted from build/gds/coa.gds, the
other cells schematic), one ngspice thread and one Icarus run a corner (before the benches
moved to Verilator, which gives the same bits), noise seed 1:

| corner | sndr_db | coa_gain_db | coa_ugf_mhz | idac1_ua | isi_fc | comp_offset_mv | comp_delay_ns | noise_rms_na (fit) | bench time |
|---|---|---|---|---|---|---|---|---|---|
| typical | 76.34 | 100.2 | 16.02 | 8.0012 | -0.11 | 0.26 | 1.15 | 0.228 (0.217) | 291 s |
| slow | 76.13 | 106.2 | 16.67 | 8.0001 | -0.40 | -0.16 | 1.25 | 0.204 (0.194) | 355 s |
| fast | 75.97 | 87.9 | 14.92 | 8.0016 | 0.08 | 0.72 | 1.12 | 0.258 (0.246) | 258 s |

(make model-figures, 2026-12-24, on a machine running other simulations beside it; the
model itself takes about 40 s of each.) The noise fit's slope is 1.12 to 1.15 and it stays
within 0.9 dB of the .noise spectrum. The inter-symbol charge matters: on an earlier set of
slow-corner figures (design-time model runs, isi_fc = -3.3 fC from an earlier DAC and bias
state) the model gave 67.3 dB, and 77.2 dB with that charge set to zero.
The long records are in `records.md`.
