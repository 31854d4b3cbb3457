# Design note

The channel on one 3.3 V supply (sg13_hv devices), a 1.2 V logic supply for the decimator,
and the blocks of the channel's architecture (blocks, ports and budgets). Every figure is a
schematic simulation and names its bench and corner (slow = ss, 3.135 V, 0 C, res and cap
wcs; typical = tt, 3.3 V, 27 C; fast = ff, 3.465 V, 70 C). "run 2" is a `signoff run` of
signoff/ppg_adc.toml made on 2026-12-23 (figures in the README's table).

## Loop

CIFB, NRZ, one bit, fs = 5.12 MHz. Ipd enters X1 through Rs = 47 kohm (rppd), which keeps
the photodiode's 20 pF off the COA's virtual ground (input pole 170 kHz; DR-6). C1 = 5 pF
and C2 = 2 pF are cap_cmim (top plate on the virtual ground), R2 = 176 kohm rppd. IDAC1 =
8 uA into X1 sets the full scale; IDAC2 = 4 uA, steered beside a fixed 2 uA sink, gives
X2 -/+ 2 uA and the loop's zero at tz = C1 R2 IDAC2 / IDAC1 = 440 ns = 2.25 T, inside the
planned 2 to 2.5 T so that excess delay and the R and C corners keep margin (DR-9). The
sizes of Rs, R2, C1 and C2 come from sizing/modulator.py, which measures rppd's sheet
resistance (256.9 ohm per um at w = 1 um, plus 70 ohm of heads, typical).

A difference-equation model of this loop (ideal integrators, 20 ns excess delay, a design-
time script, not part of the project) kept the states within +-0.45 V of VCM at -6 dBFS.
On transistors (run 2, modulator, 4 uA) N1 stays within 1.23 to 1.81 V and N2 within 1.30
to 2.12 V over the three corners, inside the +-0.6 V the COA outputs are sized for.

Two levels in analog/modulator.sp: `loop_filter` (bias, Rs, both integrators, DAC, wire
loads, with D and DB as ports, so that the DC benches hold D) and `modulator` (loop_filter,
comparator, two level shifters).

The whole-modulator decks run with reltol 1e-3, abstol 10 pA, vntol 10 uV, a 3 ns step
limit and rshunt = 1 Tohm (a DC-point aid: at most 3.3 pA a node, 4e-7 of IDAC1); the design
failures list says why each was needed.

## DAC

IDAC1 and IDAC2 are degenerated, cascoded PMOS copies of the bias cell's IREF leg: the unit
is 8 uA in a w = 16 um, l = 4 um PMOS over 100 kohm of rppd (0.8 V of degeneration, raised
from 0.6 V for noise), cascode l = 1 um at VBPC; IDAC2 is the half unit (W / 2, R x 2). The
full scale is IDAC1 alone, a 1:1 copy of the bench's 8 uA, so no R or C corner moves it:
dac_char (run 2) gives IDAC1 = 8.0006 / 8.0012 / 8.0016 uA at slow / typical / fast (DR-5),
and 8.0003 to 8.0016 uA with OUT1 50 mV either side of VCM. No filter sits on the bias lines
(DR-3). The DAC held on gives 0.10 nA of input noise (dac_noise, design-time, typical; its
share is 0.12 nA).

Steering: PMOS pairs (w = 1 um, l = 0.4 um), active-low, D on the DUMP side. Each gate is
driven by one of four cross-coupled NOR2 (make-before-break, DR-11): a switch gate falls
fast (the pull-down through a long limiter NMOS, about 5 ns, so that its Cgs coupling keeps
the pair's summed current above 0.93 of IDAC1) and rises only after the other gate of its
pair has fallen. Overlap (run 2, dac_char): 3.6 / 4.1 / 5.1 ns. The dumps go to VRET.

Inter-symbol error: after its pattern, dac_char drives D on for 1, 2, 3, 5 and 8 clocks,
each after 4 clocks off, and prints each pulse's charge error against an ideal NRZ pulse,
its window holding the pulse's rise, fall and settling tail; isi_fc is the largest in
magnitude. Worst (the 1-clock pulse each time): -0.20 / -0.80 / -1.93 fC at slow / typical /
fast, against the 0.78 fC that the cut inter-symbol budget allows (design review cases,
case 1). Pulses of 3 to 8 clocks stay within 0.06 / 0.13 / 0.41 fC, so a 1-clock pulse
delivers less charge than a settled rise and fall: the drivers' or the cascode node's
state after one clock is not yet the settled one. After a rise IDAC1 overshoots by 45 nA
at 20 ns and rings by about 1 nA for some 800 ns (fast, design-time run). Open (pending).

## Bias

From IREF (8 uA sunk by the user, 1 Gohm of leakage allowed, DR-5): the degenerated PMOS
unit diode-connected through its cascode (VBP, VBPC), a 2 x copy into a high-swing NMOS
cascode reference (VBN, VBNC at 0.5 uA per um, l = 4 um). No start-up circuit is needed:
IREF alone drives the cell. VCM = VDD / 2 by two 200 kohm rppd and 10 pF cap_cmim (tau 1 us,
DR-3). VRET is an open-loop PMOS source follower at 20 uA class A (DR-10) whose gate comes
from a PMOS translinear chain that puts VRET at VCM: VRET - VCM = -8 mV (bias_startup,
design-time, typical); its ripple under the dumps in the whole modulator is 4.3 / 5.7 /
7.2 mV peak to peak (run 2, modulator, 4 uA). After a 10 us supply ramp every line settles
within 2.9 us of the ramp's end (bias_startup, typical). Supply current 58 uA with IREF's
8 uA and the 20 uA follower (bias_startup, typical).

## Comparator and level shifters

The comparator is a 3.3 V StrongARM (input pair W x L = 4 um2, 5 mV sigma of dVT) with
inverters on its outputs and a NOR SR latch; kickback is neutralised by NMOS gate capacitors
on INP and INN driven from CLK delayed by two inverters. Its sizes and their reasons are in
analog/comparator.sp and sizing/comparator.py; the failures met on the way (hysteresis,
kickback turned into an offset) are in the design failures list. The level shifters are two
sg13_hv inverters on VDDL whose first stage takes the 3.3 V swing on its gates, with no
static current. Power of the whole analog part at 4 uA, typical: 0.589 mW (run 2, power),
plus 0.45 uW from VDDL and 0.10 uW of clock drive.

## COA: from the split-supply COA to one 3.3 V supply

Source: Awad and Soliman, "Current Operational Amplifier (COA): CMOS Realization and Active
Compensation", section 2 (2.1.1 the CCII+ input stage, Fig. 3; 2.1.2 the class AB floating
transconductor, Fig. 4 and eq. 9 to 16; 2.1.3 the COA parameters, eq. 19 to 23; 2.3 the modified
COA with its offset-cancelling pair, Fig. 7). The cell is `analog/coa.sp`, its sizes come from
`sizing/coa.py`. Every figure below is a schematic simulation and names its bench and corner
(slow = ss, 3.135 V, 0 C, res and cap wcs; typical = tt, 3.3 V, 27 C; fast = ff, 3.465 V, 70 C).

### What changes and why

The paper runs on +-2.5 V with Y grounded. Its CCII+ holds X at Y through composite NMOS-PMOS
pairs (VTn + |VTp| + overdrives above Y) and its transconductor stacks two CMOS pairs between its
output gates (eq. 16: VDD - VSS >= 2 VTn + 2 |VTp| + ...). With Y at VCM = VDD/2 on one supply,
1.57 V stand above Y at slow, against about 2.3 V plus body effect (DR-1). The cell therefore:

- **X stage**: a class AB pair of complementary followers, MNX (NMOS, source X, gate A) and MPX
  (PMOS, source X, gate B), driven from Y through the level shifters MPA (A = Y + VSGp, fed from
  VDD by MPSA) and MNB (B = Y - VGSn, sunk by a cascoded VBN unit). One VGSn + VSGp translinear
  loop, VSG(MPA) + VGS(MNB) = VGS(MNX) + VSG(MPX), sets the X-pair quiescent current:
  3.61 uA (coa_op, typical), 2.40 uA (coa_op, slow). The drain currents of MNX and MPX are copied
  1:1 to Z by wide-swing cascoded mirrors degenerated by rppd (29.6 kohm, DR-6), so Iz = Ix.
- **Local loop** (allowed by the architecture if its stability is shown): half-size copies of
  I(MNX) into B (MZP3) and of I(MPX) out of A (MZN3). For a signal at X it is positive feedback
  of gain below one (all four loop devices in weak inversion), which raises the X-pair
  transconductance; for the common mode it is negative feedback that steadies the quiescent
  current. X impedance, open loop, OUTN into 176 kohm: 3.7 kohm at 1 kHz, 4.2 kohm at 15 MHz
  (a design-time deck, typical, schematic, not kept in the project; no bench here prints it). Its stability
  is shown by the whole loop: coa_loop's phase margins below, with no other crossing of |T| = 1.
- **Z and C_Z**: the PMOS mirror drives ZP, the NMOS mirror ZN; the floating class-AB pair
  MFP1/MFN1 joins them, so ZP and ZN move together as the one high-impedance node Z (paper
  section 2.1.3). C_Z is split, 0.28 pF cap_cmim from ZP to VDD and 0.28 pF from ZN to VSS
  (each half referred to the rail of the gates it drives), plus about 0.2 pF of device
  capacitance; GBW = (gm13 + gm14)/C_Z as in the paper's eq. 23.
- **Transconductor**: the paper's four equal CMOS pairs M13/14, M15/16, M17/18, M19/20 (PMOS
  6/1 um, NMOS 2.25/1 um; standby about 3.6 to 4 uA each, typical). The gates are driven by
  Monticelli-type floating class-AB controls instead of the paper's level-shifting composite pairs,
  so that between the rails the stack is VSG(M13) + VDS(floating pair) + VGS(M14): one VSGp, one
  VGSn and the floating device's Vdsat. The standby current is set by replica stacks at 1 uA
  (VGS(M14) + VGS(MFN) = VGS(MR14) + VGS(MRFN), and the PMOS mirror image). M17/M18 sit at node W
  as a class-AB diode (floating pair MFP2/MFN2 with matched 4 uA sources) and M19/M20 copy them.
  High-swing cascodes on both outputs.
- **Polarity** (a change from the brief's mapping): a CCII+ lowers Z for current into X. The
  pair driven straight from Z (13/14) then sources current at its output: it is the paper's
  non-inverting output (its eq. 19 and 17 give i_o+ from gm13 + gm14; its eq. 10 names the same
  pair I_O-). Integrator 1 needs the pin on N1 to sink the current that enters X, so OUTN is
  pair 19/20 (the copy of 17/18, fed from 15/16) and OUTP is pair 13/14. The loop through C1 is
  negative feedback in coa_loop at every corner (phase margins below).
- **Bias**: only VBN/VBNC are used (0.5 uA per um of width at L = 4 um). The PMOS bias VPB and the
  cascode gates VPCZ, VPCO, VNCZ and VNCO are made inside the cell from VBN units. VBP and VBPC are
  ports only.

### Stack table (DR-1)

benches/coa_op.sp, slow corner (ss, 3.135 V, 0 C), schematic, COA alone with OUTN held at VCM by
the bench servo. VGS are the simulated ones, body effect included (NMOS bodies on VSS; PMOS wells
on their sources except the Z-mirror cascodes). Y = 1.5675 V, X = 1.4136 V. All values in V.

| stack | elements (simulated) | headroom left |
|---|---|---|
| Y up | VSG(MPA) 0.766 + Vdsat(MPSA) 0.171, under VDD - Y = 1.567 | 0.630 |
| Y down | VGS(MNB) 0.819 + Vdsat(MNSBC) 0.131 + Vdsat(MNSB) 0.197, under Y | 0.421 |
| X up | Vdsat(MNX) 0.104 + VSG(MZP1) 0.838 + IR(RZP1) 0.078, under VDD - X = 1.721 | 0.700 |
| X down | Vdsat(MPX) 0.099 + VGS(MZN1) 0.762 + IR(RZN1) 0.078, under X | 0.475 |
| Z, PMOS side | IR 0.078 + Vdsat(MZP2) 0.131 + Vdsat(MZP2C) 0.151, under VSG(M13) | 0.573 |
| Z, NMOS side | IR 0.078 + Vdsat(MZN2) 0.123 + Vdsat(MZN2C) 0.136, under VGS(M14) | 0.519 |
| OUTN at VCM + 0.6 V | VSD(M19) 0.282 + Vdsat(M19C) 0.166 | 0.519 |
| OUTN at VCM - 0.6 V | VDS(M20) 0.309 + Vdsat(M20C) 0.142 | 0.517 |
| OUTP at VRET (VCM) | up: VSD(M13) 0.259 + Vdsat(M13C) 0.182; down: VDS(M14) 0.298 + Vdsat(M14C) 0.148 | 1.126 / 1.121 |

Every device in these stacks is saturated at slow; the smallest margin, VDS - Vdsat, is M13's
0.081 V (its VSD is set by VPCO), the next M14's 0.122 V.

**Translinear stack of the transconductor** (same run): VTn(M14) 0.681 + |VTp|(M13) 0.749 +
Vov(M14) 0.174 + Vov(M13) 0.184 + Vdsat(MFN1) 0.110 + 0.3 = 2.199 V <= 3.135 V, with 0.936 V to
spare. The paper's form (two composite pairs, eq. 16) would need about one more VTn + |VTp|
(1.43 V here) and would not close.

### The mid-rail Y terminal

Y is a gate-only input (MPA and MNB), so the VCM divider carries no current from it. X does not sit
exactly at Y: the NMOS level shifter MNB carries body effect at B (VT 0.80 V) that the PMOS MPX
(well on X) does not, and the loop puts the difference between X and Y. X - Y = -0.176 V typical,
-0.154 V slow, -0.207 V fast (coa_ac / coa_op). In integrator 1 this only sets the photodiode's
bias (1.41 to 1.53 V, within the planned 1.2 to 1.6 V): no DC path leaves X1 except the 1 Gohm
shunt (0.2 nA). In integrator 2 it makes R2 carry a DC current of about 1.1 uA from N1 into X2,
which the loop absorbs by moving N1's mean; the open item below asks for it to be trimmed out.

### Why the offset-cancelling pair goes

The paper's pair MC1/MC2 (section 2.3, Fig. 7) cancels the X-to-Y *voltage* offset of its
composite-pair input (channel-length modulation and body effect, 2.4 mV in its Table 1). The
offset row of this channel is a *current* (|mean| + 3 sigma <= 300 nA, typical, 30 seeds). An X-Y
voltage offset becomes a current in integrator 1 only through the DC path at X1, which is the
1 Gohm photodiode shunt: even the whole 0.18 V shift above gives 0.2 nA. The current offset comes
from the Z mirrors: 30 mismatch seeds of COA1 (mos_tt_mismatch, res_typ_mismatch, seeds 1 to 30,
design-time deck, schematic) give a mean of 0.1 nA and sigma of 100 nA, |mean| + 3 sigma = 300 nA.
A pair at X would not touch that, and it would add a second VGS stack above Y, which DR-1 rules
out. What the offset needs is larger Z-mirror devices (see the open items), not the pair.

### Figures (schematic)

| figure | slow | typical | fast | bench |
|---|---|---|---|---|
| dc_gain_db | 89.6 | 83.8 | 71.1 | coa_ac |
| ugf_mhz | 16.2 | 15.2 | 14.1 | coa_ac |
| pm_deg (worse integrator) | 55.5 | 60.0 | 62.7 | coa_loop |
| X-pair quiescent, uA | 2.40 | 3.61 | | coa_op |
| supply current of one COA, uA | 45.4 | 46.8 | | coa_op |

The requirement binds gain and UGF at slow (70 dB, 15 MHz) and phase margin at every corner
(55 deg). coa_loop runs with the project's bias, dac (held at D = 0) and comparator cells (CLK
low); integrator 2 is the worse one at every corner. coa_ac uses bench-made VBN/VBNC and bench
sources for VCM and VRET (its header says so). Planted fault tests/faults/coa_comp_cap_wrong_node.patch
(half of C_Z moved from ZN to DN), on a copy, typical: pm_deg 43.1 with it, 60.0 without.

### Open items of the COA

- **Noise**: COA1's share, from .noise in the coa_ac setup (typical, schematic, 100 Hz to
  20 kHz, input-referred), is 0.71 nA against 0.15 nA; 97% of it is flicker noise of the four
  Z-mirror devices (MZN1/2 0.36 nA, MZP1/2 0.33 nA each). Mirrors quiet enough (about 25 times the
  gate area, or five times the degeneration) put their pole below the crossover and lose the phase
  margin; with this sizing the mirrors' pole is near 60 MHz. This needs a topology change (for
  example a large, degenerated low-frequency mirror with a fast capacitively coupled path beside it).
- **Offset**: |mean| + 3 sigma = 300 nA (above), against "well under 250 nA". Same cause: small
  Z-mirror devices.
- **X-pair quiescent at slow** is 2.40 uA, below the 3 to 5 uA range (typical 3.61 uA): the body
  effect term in the translinear loop grows as it gets colder.
- **X - Y offset** of -0.15 to -0.21 V (above).
- Not yet run: the 8 uA class AB step at X and the +-0.6 V, 8 uA swing at OUTN (transient);
  coa_ac and coa_op with the bias cell (they use bench-made VBN/VBNC and VCM/VRET sources).
