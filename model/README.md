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

| part | equation (v1, v2: N1, N2 minus VCM0, VCM's undisturbed level) | parameters |
|---|---|---|
| photodiode | CPD dvin/dt = -(iin + in) - vin/RPD - irs, irs = (vin - vx1)/RS | CPD 20 pF, RS 47 k, RPD 1 G, VX1 |
| DAC | id1 = D IDAC1 into X1; id2 = (1 - D) IDAC2 - ISINK2 into X2 | IDAC1, IDAC2, ISINK2 |
| VCM | VCM = VCM0 + vk; dvk/dt = -vk/VCM_TAU; at each decision vk += KICK_QD/VCM_C, at the clock's fall after it vk -= KICK_QD/VCM_C | VCM_TAU_US, VCM_C_PF, KICK_Q0_FC, KICK_Q1_FC |
| X levels | vx1 = VX1 + GYX1 vk, vx2 = VCM0 + XY_OFFSET + GYX2 vk; C1 and C2 carry X's moves to N: dv1 = GYX1 dvk, dv2 = GYX2 dvk | GYX1, GYX2 |
| integrator 1 | u1 = irs + id1 - ir2; dio1/dt = wp (A0 (u1 - io1) - io1); C1 dv1/dt = -(io1 + ir2) | C1 10 pF, COA_GAIN_DB, COA_UGF_MHZ |
| R2 | ir2 = (V(N1) - V(X2))/R2 = (v1 - XY_OFFSET - GYX2 vk)/R2 | R2 88 k, XY_OFFSET |
| RD2 | ird2 = (V(VRET) - V(X2))/RD2 into X2, V(VRET) - V(X2) = VRET_X2 + (GRET - GYX2) vk | RD2 47 k, VRET_X2, GRET |
| integrator 2 | u2 = ir2 + id2 + ird2; dio2/dt = wp (A0 (u2 - io2) - io2); C2 dv2/dt = -io2 | C2 2 pF |
| outputs | V1_LO <= v1 <= V1_HI, V2_LO <= v2 <= V2_HI (the rails do not move with VCM) | V1_HI, V1_LO, V2_HI, V2_LO |
| comparator | D = 1 when V(INP) - V(INN) = vk - v2 > COMP_OFFSET (N2 below VCM); the DAC follows COMP_DELAY + DAC_DELAY later | COMP_OFFSET_MV, COMP_DELAY_NS, DAC_DELAY_NS |
| DAC charge | ISI_FC into X1 once per rise-and-fall pair of D (at the fall) | ISI_FC |
| noise | in: S(f) = W^2 + F^2 (1 kHz/f)^alpha, seeded (white held per clock, flicker from twelve first-order processes) | NOISE_WHITE, NOISE_FLICKER, NOISE_ALPHA, SEED |

The COA is a one-pole current amplifier, A0 = 10^(gain/20), A0 wp = 2 pi UGF. Each clock
period is integrated in 64 steps when its closing edge arrives; the COA outputs exactly
over a step, the node voltages by forward Euler, the DAC's switching instant as a fraction
of its step, VCM's decay exactly over a step. Defaults are design values or typical figures;
the benches set every figure from their own simulations of the corner.

Kickback (review R-13): the comparator's INP is VCM, the bias cell's 206 kohm with 5 pF. A
decision takes about 1 fC from it (comparator_char, INP on the bias cell), the reset gives it
back half a period later, and VCM's 1.1 us time constant holds the difference. The COAs' Y
is VCM too, so X1, X2 and, through C1 and C2, N1 and N2 follow 0.84 of the move; the
comparator sees the rest, and Rs sees X1's share against the photodiode's node. RD2 (review
R-17) carries (V(VRET) - V(X2))/47 kohm into X2, about 0.1 uA: VRET sits 5 to 6 mV above X2 at
the loop's operating point (model_sndr.noise.sp) and follows VCM as X does.

## Where the figures come from

`model/blocks.py`, run inside the command benches `model_sndr` and `agreement` (signoff
sets the corner, `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`):

| figures | deck |
|---|---|
| coa_gain_db, coa_ugf_mhz, x1_v, xy_offset_mv | `benches/coa_ac.sp` as it stands |
| coa_yx1, coa_yx2 (GYX1, GYX2) | the same deck, then its AC drive moved into VCM: \|V(X)/V(VCM)\| at 1 kHz (`blocks.coa_deck`) |
| idac1_ua, idac2_ua, isink_ua, isi_fc, dac_delay_ns | `benches/dac_char.sp` as it stands (outputs at the loop's virtual-ground level), its 0.05 ns step limit raised to 0.2 ns and the DAC's delay measured too (`blocks.dac_deck`) |
| comp_offset_mv, comp_delay_ns, kick_vcm_q0_fc, kick_vcm_q1_fc, vcm_tau_us, vcm_c_pf, vcm_vret_gain (GRET) | `benches/comparator_char.sp` as it stands: INP on the bias cell's VCM; it also prints kick_fc, iavg_ua, errors (0, or the bench stops), the reset's charges, vcm_kick_mv, vcm_next_mv, vcm_r_kohm |
| noise_rms_na, noise_white_pa, noise_flicker_1khz_pa, noise_alpha, noise_fc_hz, vret_x2_mv | `benches/model_sndr.noise.sp` (noise.sp's set-up, spectrum written, 100 Hz to 20 kHz), fitted by `fit_noise`; VRET - X2 at its operating point |
| n1_hi_v, n1_lo_v, n2_hi_v, n2_lo_v (V1_HI ... V2_LO) | `benches/model_sndr.clip.sp`: the loop filter with D held and no servo, 8 uA of error each way, both integrators railed (DC points) |

The noise: `fit_noise` fits W, F and alpha to the spectrum by least squares on the power
density's relative error (`fit_shape`), then scales W and F together so that the spectrum's
rms over 100 Hz to 20 kHz is the run's .noise total, the noise row's figure, never below it
(review R-17). The scale is 1.048 to 1.054: ngspice's .noise total is 4.5% (rms) above the
integral of the spectrum the same run writes, and the shape fit is within 0.3% of that
integral. A total more than 10% from its spectrum's integral stops the bench
(`tests/test_noise_fit.py`).

The clip levels come from the short deck, not from benches/overload.sp (138 us of the whole
modulator, 5.5 to 7 minutes a corner on the schematic COA): held at full error, each output
sits where it goes at its limit. In the running loop at 0.1 and 7.9 uA (overload, dev/channel.toml,
`signoff sim`, schematic COA, design time) N2 reaches VCM + 1.38 / - 1.81 V at slow, + 1.71 /
- 1.65 V at typical and + 2.04 / - 1.50 V at fast, where its short deck's levels (extracted COA)
are + 1.29 / - 1.79, + 1.61 / - 1.63 and + 1.93 / - 1.47 V: the loop's extremes are the rails plus
the 1 to 70 mV that edges couple beyond them, the deck's the rails less 20 to 45 mV. N1 stays
within 0.91 / 0.75 / 0.78 V of VCM there, inside its limits.

The DAC's figures need its outputs at the loop's virtual-ground level, as dac_char now
holds them: the steering switches' common node follows whichever side is on, so a voltage
between OUT1 and DUMP1 (VRET) moves charge at each switching. An earlier form of this
bench held OUT1 at a level computed with a wrong X - Y offset, 234 mV above the dumps
(slow corner, schematic DAC): it read isi_fc = -50 fC and 44 dB of model SNDR; with the
outputs at the virtual-ground level the error is below 1 fC.

## Files

- `ppg_channel_model.sv`: the model. `tb_ppg_tone.sv`: tone or DC testbench writing a bit
  file (measure/sndr.py's format); `run_model.py` writes its `model_run.svh` and runs it.
- `blocks.py`: the block decks and the noise fit (scaled to the .noise total);
  `tests/test_noise_fit.py` tests the fit. `check_noise.py`: the noise generator against known
  answers. `records.py`: the long records of `mk/model.mk`.
- `records.md`: the last results of `make model-records` (written by make).

## Figures (model)

`signoff sim signoff/ppg_adc.toml model_sndr --corner C -j 1` (the COA extracted from
build/gds/coa.gds, the other cells schematic), one ngspice thread, the model in Verilator,
noise seed 1, 2026-12-25. "Before": commit d3ce44a (the bench and model before reviews R-13
and R-17; the same sndr_db as CI-8); "after": this branch with them.

| corner | sndr_db before / after | comp_offset_mv | comp_delay_ns | kick_fc | VCM: decision's charge (fC), tau (us) | noise carried (nA): fit before / after, .noise | clip N1, N2 (V from VCM) | bench time |
|---|---|---|---|---|---|---|---|---|
| slow | 76.468 / 75.838 | -0.161 / -0.532 | 1.255 / 1.207 | 3.68 / 2.95 | -1.32 (Q=0), -1.38 (Q=1); 1.32 | 0.1944 / 0.2049, 0.2049 | +1.21 -1.72, +1.29 -1.79 (before: +-1.4) | 90 / 176 s |
| typical | 76.514 / 75.917 | 0.259 / 0.308 | 1.145 / 1.141 | 5.35 / 5.34 | -1.01, -1.10; 1.08 | 0.2175 / 0.2284, 0.2284 | +1.49 -1.56, +1.61 -1.63 | 89 / 146 s |
| fast | 75.687 / 75.301 | 0.718 / 1.128 | 1.123 / 1.219 | 7.35 / 7.41 | -0.73, -0.73; 0.89 | 0.2468 / 0.2586, 0.2586 | +1.75 -1.39, +1.93 -1.47 | 93 / 171 s |

After, the other figures as before (coa_gain_db 103.4 / 97.7 / 85.6, coa_ugf_mhz 16.24 / 15.83
/ 14.93, idac1_ua 8.0001 / 8.0012 / 8.0016, isi_fc -0.41 / -0.11 / +0.08 at slow / typical /
fast), and new: coa_yx1 0.841 / 0.841 / 0.839, coa_yx2 0.845 / 0.845 / 0.842, vcm_vret_gain
0.844 / 0.845 / 0.844, vret_x2_mv 5.0 / 5.6 / 4.7, noise_fit_scale 1.054 / 1.050 / 1.048. The
comparator bench takes 57 to 66 s where it took 25 s (the bias cell in each of its 13
bisection runs), so a model_sndr run 146 to 176 s against 89 to 93 s.

Where the SNDR went (typical, design time, the model with the after figures, six noise seeds
each, mean and spread): all 76.35 dB (sd 0.51), without the kick 76.30 (0.41), with ten times
the kick 76.20 (0.28), with the noise not scaled 76.57 (0.52). The noise's scale is the one
change that moves SNDR by more than the seeds' spread of the mean (about 0.2 dB); one seed
alone scatters by 0.5 dB, so the before / after differences of a single run are mostly that
scatter. sndr (70 dB) is met with 5 dB to spare; sndr_stretch (76 dB, gates nothing) is now
missed at every corner.

agreement (`signoff sim signoff/ppg_adc.toml agreement --corner C -j 1`, the whole modulator
on the extracted COA at 6 uA against the model with the same run's figures): before (CI-8)
-0.0039 / 0.000 / 0.000; after -0.0039 / 0.000 / 0.000 (model 0.750 at each corner, transistors 0.754 / 0.750 / 0.750;
the whole-modulator transients 536 / 563 / 497 s, no numerical stop; runs of 2026-12-25).

The inter-symbol charge matters: on an earlier set of slow-corner figures (design-time model
runs, isi_fc = -3.3 fC from an earlier DAC and bias state) the model gave 67.3 dB, and 77.2 dB
with that charge set to zero. The long records are in `records.md`.
