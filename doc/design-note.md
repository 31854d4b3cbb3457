# Design note

The channel on one 3.3 V supply (sg13_hv devices), a 1.2 V logic supply for the decimator,
and the blocks of the channel's architecture (blocks, ports and budgets). Each figure names
its bench and corner (slow = ss, 3.135 V, 0 C, res and cap wcs; typical = tt, 3.3 V, 27 C;
fast = ff, 3.465 V, 70 C) and says whether it comes from the schematic, the extracted COA or
the model. "`signoff sim`" figures are design-time runs of one bench at one corner, made
while designing (2026-12-24) on the cells as committed with them; "run 2" is the
`signoff run` of 2026-12-23 on the first cut. The sign-off figures of the committed design
are in the README's results table.

## Loop

CIFB, NRZ, one bit, fs = 5.12 MHz. Ipd enters X1 through Rs = 47 kohm (rppd), which keeps
the photodiode's 20 pF off the COA's virtual ground (input pole 170 kHz; DR-6). C1 = 10 pF
and C2 = 2 pF are cap_cmim (top plate on the virtual ground), R2 = 88 kohm rppd (5 pF and
176 kohm, the plan's values, until integrator 1's swing at the range's edges; Overload below). IDAC1 =
8 uA into X1 sets the full scale; IDAC2 = 4 uA, steered beside a fixed 2 uA sink, gives
X2 -/+ 2 uA and the loop's zero at tz = C1 R2 IDAC2 / IDAC1 = 440 ns = 2.25 T, inside the
planned 2 to 2.5 T so that excess delay and the R and C corners keep margin (DR-9). The
sizes of Rs, R2, C1 and C2 come from sizing/modulator.py, which measures rppd's sheet
resistance (256.9 ohm per um at w = 1 um, plus 70 ohm of heads, typical).

A difference-equation model of this loop (ideal integrators, 20 ns excess delay, a design-
time script, not part of the project) kept the states within +-0.45 V of VCM at -6 dBFS.
On transistors (run 2, modulator, 4 uA, with C1 = 5 pF and R2 = 176 kohm) N1 stayed within
1.23 to 1.81 V and N2 within 1.30 to 2.12 V over the three corners, inside the +-0.6 V the COA
outputs are sized for.

Two levels in analog/modulator.sp: `loop_filter` (bias, Rs, both integrators, DAC, wire
loads, with D and DB as ports, so that the DC benches hold D) and `modulator` (loop_filter,
comparator, two level shifters).

Integrator 1's OUTN and integrator 2's OUTN are the states; each COA's OUTP (the paper's other
balanced output, unused here) returns to VRET through 150 kohm of rppd (XRO1, XRO2). In
normal running OUTP carries the integrator's current (up to 8 uA) and swings up to 1.2 V
about VRET, inside its compliance (coa_op: hr_outp 0.66 V at slow with Y at the bias's VCM);
when an integrator saturates, its Z node rails and the pair 13/14 turns fully on: through
150 kohm it draws at most about 12 uA, where the plain connection let COA2's saturated OUTP
pull VRET, the dumps' node, down by 1.3 V (overload, typical, before the resistors; review
R-4). With the resistors VRET moved by 65 mV with 100 kohm (overload, typical, schematic).

X sits 0.16 to 0.18 V below Y (the COA's mid-rail Y terminal, below), so with the loop's
mean current in R2 at zero N1's mean sits that far below VCM; N1's range at 2, 4 and 6 uA
stays inside the output's +-0.6 V (modulator bench's n1_min, n1_max).

On-chip decoupling: 20 pF cap_cmim on VDD and 5 pF on VDDL in the modulator. Without it the
cells met the bench's supply only through its 1 ohm, and whole-modulator runs stopped with
"timestep too small" at node vdd at clock edges (design failures).

The whole-modulator decks run with reltol 1e-4, abstol 10 pA, vntol 10 uV, a 3 ns step
limit, KLU and rshunt = 1 Tohm (a DC-point aid: at most 3.3 pA a node, 4e-7 of IDAC1); the
design failures list says why each was needed. No node gets capacitance that it does not have
(no cshunt, review R-11): the blocks carry their junction areas, the COA its extracted wiring,
and the nets between blocks their estimated wire loads, as in the block benches that feed the
model. With reltol 1e-3 runs stopped with "timestep too small" at a clock edge now and then
(review R-15). The cause, found on the comparator, level shifters and supplies alone
(benches/clock_cluster.sp, make clock-cluster) with a trace of the Newton iterate that each
PSP instance is handed (dev/newton_trap, make newton-trace): while the StrongARM regenerates
(or is reset, at a falling edge), the step control proposed steps (170 to 280 ps in the first
traced stop) several times the latch's time constant; the
implicit step equation of the regenerating pair is then nearly singular, Newton swings between
the latch's two states, and the kit's PSP models have no voltage limiting ($limit), so an
iterate runs beyond the rails (tens of volts, then kilovolts, then NaN); ngspice retries the shorter step from that same iterate, so no step recovers.
Two step controls cure it, and both are needed: reltol 1e-4, and a breakpoint 0.3 ns before
each clock edge (benches/channel_bench.inc), because after a breakpoint ngspice limits the step
to a tenth of the shorter of the step it had set before and the gap to the next breakpoint it
knows (its dctran.c): 300 ps after the 3 ns limit, long enough to cross the whole decision at
fast. With both, the cluster's 18 runs (three corners, 3 and 5 ns edges, three triangles) went
through, 17 with no model evaluation at a node beyond +-5 V; with reltol 1e-3 and the
breakpoints 7 of 18 stopped. They cost about twice the time of a whole-modulator run (design
failures).

## Comparator and level shifters

The comparator is a 3.3 V StrongARM (input pair W x L = 4 um2, 5 mV sigma of dVT) with
inverters on its outputs and a NOR SR latch; kickback is neutralised by NMOS gate capacitors
on INP and INN driven from CLK delayed by two inverters. Its sizes and their reasons are in
analog/comparator.sp and sizing/comparator.py; the failures met on the way (hysteresis,
kickback turned into an offset) are in the design failures list. CLK drives the tail and the
reset switches directly. A local clock buffer (two inverters) was tried for review R-15 and
taken out again: the stops it was meant to cure are numerical (Loop, above), and with the
clock's 1 ns edges it only added a second sharp edge inside each clock edge (20% more time
points in the power run); the loop meets its density with 1, 3 and 5 ns clock edges without it
(doc/sweeps.md). The level shifters are two
sg13_hv inverters on VDDL whose first stage takes the 3.3 V swing on its gates, with no
static current. The comparator's INN presents 21.5 fF with CLK low and 25.7 fF with CLK high
(AC at 10 MHz on the comparator cell, typical, schematic, design time); coa_ac loads N2 with
26 fF for it. Power at 4 uA, typical: 0.625 mW analog from VDD, 0.45 uW from VDDL, 0.10 uW
of clock drive and 0.059 mW of decimator logic (power bench, `signoff sim`, extracted COA).

## Overload, start-up and the range's edges

benches/overload.sp (dev/channel.toml, `make overload`; schematic, design time) drives 4 uA,
0.1 uA, 7.9 uA, 12 uA (over full scale) and 4 uA again, then stops the clock. At 0.1 and
7.9 uA (97.5% of full scale) integrator 2 sits at a rail: a second-order loop's states grow
as 1 / (1 - |u|), and N2 clips first, as the plan asks.

Integrator 1's excursion there has three parts. With the ones-density d near 0 or 1, N1's
mean moves by R2 IDAC2 (d - 1/2) (about 0.35 V with 176 kohm); the clock's ripple on it is
Q / C1 (about 0.25 V with 5 pF); and both sit on COA2's X-Y offset, 0.16 to 0.18 V below VCM
(pending: coa_x_y_offset). With the plan's C1 = 5 pF and R2 = 176 kohm, N1 reached 0.85 /
0.87 / 0.83 V from VCM (typical / slow / fast) against the plan's 0.6 V. The first two parts
scale with R2 and 1 / C1 alike, so C1 doubled to 10 pF and R2 halved to 88 kohm leave C1 R2,
the loop and its zero unchanged and halve them: N1 now stays within 0.52 / 0.56 / 0.44 V of
VCM. Costs: 3300 um2 more of MIM (81.6 um square against 57.7 um; R2's rppd is 342 um shorter);
R2's noise rises by the square root of 2 but enters through integrator 1's gain (about 0.003
nA in band); the larger C1 raised coa_loop's margin at typical from 62.3 to 63.9 deg and coa_loop_load's
from 60.6 to 62.9 deg (`signoff sim signoff/ppg_adc.toml`, typical, extracted COA, schematic
bias, DAC and comparator; before: CI-14).

After 12 uA the density is right again within 64 clocks (recovery_err 0 at the three corners).
A saturated COA's Z node rails; its pair 15/16 is held to about 30 uA by the current limiters
ML15/ML16 (review R-8; without them it drove the class-AB diode at W with about 0.34 mA and
the channel drew 4.7 times its running current). The channel now draws 1.18 / 1.16 / 1.19
times its running current over full scale and 1.12 / 1.15 / 1.18 times with the clock
stopped (typical / slow / fast). With OUTP returned through 150 kohm, VRET moves by 32 / 29 /
40 mV in overload (it moved by 1.3 V with OUTP on VRET directly, and by 49 / 58 / 61 mV while
VRET's follower ran at 26 uA: its pull-up is now 60 uA, design failures). Figures: `signoff
sim dev/channel.toml overload`, the three corners, on the work tree of the C1 change
(schematic COA and bias, reltol 1e-4 and the clock-edge breakpoints, 2026-12-25). Before it
(`make overload`, the tree of dd63e08): N1 0.85 / 0.87 / 0.83 V, VRET 31 / 30 / 41 mV,
1.16 / 1.14 / 1.17 and 1.15 / 1.13 / 1.12 times, recovery_err 0 / 0 / +0.0078.

The whole-modulator decks start near the loop's running state: the DC point is taken with
the integrators' outputs at 1.65 V, their virtual grounds at 1.5 V and the photodiode at
1.3 V (.ic), then released. With the clock stopped, the DC point is otherwise the open
loop's (both integrators at a rail, X1 far below its level), and at slow, 6 uA the loop
needed 100 clocks to leave it, inside the counted window (density_err +0.027). The
start-up bench keeps the real start, a supply ramp from 0 V.

## Supply rejection

benches/psr.sp holds the loop filter at 4 uA (DAC on, bench servo) and compares N2's response
to VDD ripple with its response to the photodiode current: the input current that a volt of
ripple stands for, worst over 1 to 20 kHz. With VCM from VSS it is 0.038 to 0.041 uA/V over
the corners (`signoff sim`, schematic); the project's own row psr holds it to 0.1 uA/V.

## Layout of the COA

layout/coa.py draws the COA core from the kit's PCells (KLayout's Python module, one PCell
at a time) placed in rows and wired on hand-assigned tracks with gdstk; every size and net
is read from analog/coa.sp, so the drawing follows the netlist. The four output pairs are
split into two units each, common-centroid (dummy ABCD DCBA dummy) in a PMOS and an NMOS
row; the Z mirrors and their cascodes in ABBA order with dummies; the degeneration resistors
interleaved segment by segment (12 segments of 48.75 um); both C_Z halves under the Z block
(at opposite ends ZP and ZN carried 57 fF each and the extracted UGF fell to 16.26 MHz); the
current limiters ML15 and ML16 beside the output pairs' cascodes, in the same n-well (PMOS)
and row (NMOS), so s15 and s16 stay short. 104.5 x 287.2 um. The kit's deck (through signoff/coa.toml) gives zero DRC errors and an LVS
match; extraction is capacitance only. The extracted COA lost about 8 degrees of phase margin
in integrator 2 (W and GP2 carry 45 and 40 fF of wiring, the mirror gates DP and DN 30 fF):
50.0 deg at slow. RD2, 47 kohm from X2 to VRET (X's level), takes part of C2's feedback
current at the crossover as Rs does at X1, and gives 58.0 / 61.0 / 63.1 deg at slow /
typical / fast on the extracted COA (coa_loop, `signoff sim`); at DC it carries only
(VRET - X2) / 47 kohm, about 0.1 uA, which moves N1's mean by 20 mV. With the limiters and
C_Z at 0.231 pF (review R-8), on the extracted COA: phase margin 58.8 / 61.0 / 62.6 deg, UGF
16.24 / 15.83 / 14.93 MHz, DC gain 103.4 / 97.7 / 85.6 dB, channel noise 0.205 / 0.228 /
0.259 nA at slow / typical / fast (coa_loop, coa_ac, noise; `signoff sim
signoff/ppg_adc.toml`); signoff/coa.toml: SIGNOFF PASS, coa_ugf 16.24 MHz at slow.

The kit's PCell library writes each preprocessed PCell module to a fixed-name file in the
temporary folder, runs it and removes it, so two layout builds at once (the sign-off builds
its planted faults' copies side by side) can take each other's file away. layout/kit.py,
which the three layout scripts share, gives each build a temporary folder of its own before
it imports the library (design failures, "the kit's PCell library races").

## Matching plan of the DAC

The full scale is IDAC1 against IREF. IDAC1's source (dac) copied the IREF leg's device (bias)
across two cells, and nothing held the two together on a die. The reference leg (its rppd
degeneration RP0, the diode-connected PMOS MP0, its cascode MPC0, the VBP-VBPC resistor RB1, the
pin resistor RB2 and the IREF clamp MDI) has moved from bias into dac, unchanged, so that the three
sources that VBP sets sit in one array. Ports: dac = VDD VSS IREF OUT1 OUT2 DUMP1 DUMP2 D DB VBN
VBNC VBP VBPC (VBP and VBPC now made in the DAC and sent to the bias cell and the COAs); bias =
VDD VSS VBN VBNC VBP VBPC VCM VRET. The architecture's budgets move with the leg's 8 uA: bias
<= 37 uA (the 45 uA with IREF less the leg), DAC IREF + IDAC1 + 1.5 IDAC2 + <= 2 uA (24 uA).
The circuit is the same, only its nodes are numbered otherwise: at typical, schematic
(`signoff sim`, the tree before and after the move, each in its own folder), dac_char
(idac1 8.0012 uA, isi_fc +0.269 fC, overlap 3.11 ns, min_sum_frac 0.951, drivers 1.355 uA),
dac_noise (0.1011 nA), bias_startup (settle 9.98 us, VRET ripple 31.3 mV), comparator_char
(offset 0.308 mV, delay 1.141 ns, vcm_tau_us 1.087), coa_loop (63.92 deg, extracted COA; 62.36
and 65.00 at slow and fast), noise (0.2290 nA) and psr (0.0410 uA/V) gave the same figures to
four digits or more. The supply figures follow the leg: bias_startup's bias_idd_ua 105.06 ->
97.06 uA (iref_leg_ua 8.00; bias_with_ref_ua, the old figure, 105.06), dac_char's idd_ua 13.36
-> 21.36 uA and dac_supply_ua 15.36 -> 23.36 uA (dac_steer_ua, the old figure, 15.36; drv_ua
still the drivers alone). coa_loop's DC point needed a first guess for VBP and VBPC after the move
(design failures).

The array as drawn (layout/dac.py; bottom of the cell at the bottom):

    resistors  D RABBBBAR RABBBBAR RABBBBAR RABBBBAR D  |  RB1 RB1  RB2 RB2
    sources    D  R  A  B  A  R  D      each letter one 4 x 4 um PMOS finger (l = 4 um)
               D  A  R  B  R  A  D
    cascodes   D  R  A  B  A  R  D      4 x 1 um fingers, each in its source finger's column
               D  A  R  B  R  A  D
    PMOS row   B2 A1 SO2 SO1 | SD1 SD2 B1 A2        the drivers' PMOS and the switches, one n-well
    NMOS row   MK MKC  B2 A1 | B1 A2  MDI           the drivers' NMOS; sink and IREF clamp at the ends
    (R: reference MP0/MPC0/RP0, A: IDAC1 MS1/MC1/RS1, B: IDAC2 MS2/MC2/RS2, D: dummy at VDD;
    A1, B1 the NOR drivers of GO1 and GD1, B2, A2 those of GO2 and GD2; | the axis)

The centroid of R, A and B is the array's centre, in the sources, the cascodes and the
resistors. Two things differ from the plan. Each finger sits in an n-well of its own at its
source, not in one well at VDD: the netlist ties each source's body to its source (the
degeneration node, so that no body effect enters the copies), which differs between R, A and B;
all fourteen wells are alike and every finger is drawn the same way round. The degeneration
resistors (R 100 kohm in 8, A 100 kohm in 8, B 200 kohm in 16 segments of 48.61 um) interleave as
R A B B B B A R, four times, since B has twice the segments; a dummy segment (both ends at VDD)
at each end. VBP and VBPC leave the DAC for the bias cell's copies (VCM, the NMOS reference, the
VRET pull-up) and the COAs. The steering pairs and the four NOR drivers are mirror-symmetric about
the axis (the left half is the right half reflected, OUT and DUMP, GO and GD, D and DB exchanged),
the switches' sources (C1, C2) towards the axis, the drivers' drains too; GO1 and GD1 run on
tracks whose neighbours are each other's images, with drops of equal length.

## Layout of the DAC

layout/dac.py draws the DAC from the kit's PCells (one at a time) wired on hand-ordered tracks
with gdstk, every size and net read from analog/dac.sp; layout/kit.py holds what it shares with
layout/coa.py. 84.2 x 144.1 um (12,130 um2). Figures the script prints: largest distance from N+
outside an n-well to a substrate tie 3.20 um (LU.b allows 20 um; all NMOS sit in the bottom row
over its ptap); no line wider than 0.3 um (Metal1) or 0.39 um (Metal2 to Metal5) has a
neighbour within 5 um. signoff/dac.toml: zero DRC errors in the kit's deck and an LVS match;
extraction is capacitance only: 625 fF of wiring in all, C1 13.1 fF, GO1 / GD1 17.6 / 17.9 fF,
GO2 / GD2 20.5 / 20.5 fF, OUT1 / DUMP1 0.85 / 0.82 fF, VBP 71 fF, IREF 6.8 fF (the schematic's
estimated 1.5 fF on each gate net is gone from analog/dac.sp).

Extracted DAC with the bias cell's schematic (dac_char, `signoff sim`, 2026-12-25): isi_fc -0.18
/ -0.45 / -0.13 fC at typical / slow / fast (limit +-0.78; schematic +0.27 at typical),
min_sum_frac 0.948 / 0.932 / 0.939, overlap 4.2 / 5.7 / 3.6 ns, IDAC1 8.0012 / 8.0000 / 8.0016
uA. signoff judges a row on drawn cells only, and dac_char holds the bias cell, so
signoff/dac.toml's row isi reads benches/dac_isi.sp: the DAC alone, with dac_char's pattern,
windows and figures, its bias lines made by the bench (VBN and VBNC from NMOS diodes, VCM from 8
uA into the bias cell's rppd, the bias cell's three PMOS copies on VBP and VBPC, OUT1 and OUT2
165 mV below VCM, VRET behind its follower's 1 kohm and 20 pF). `signoff run
signoff/dac.toml` (the tree of this section, 2026-12-25): SIGNOFF PASS, DRC zero errors, LVS
match, isi -0.25 / -0.10 / -0.28 fC extracted (typical / slow / fast). The bench's OUT2 sink
reads 1.91 uA (dac_char 2.01): its VBNC diode is not the bias cell's high-swing cascode level;
the row reads OUT1 alone. The first drawings gave +0.70 to +3.78 fC at typical: a switching net
beside IREF's track kicks the reference leg; the bench's first versions missed too (design
failures). signoff/ppg_adc.toml gives the DAC its layout, so every channel bench that holds the
DAC runs on its extracted netlist: at typical dac_char -0.18 fC, coa_loop 63.88 deg (63.92 with
the DAC's schematic), noise 0.2290 nA, psr 0.0389 uA/V (`signoff sim`, 2026-12-25).

A point the bench showed: while both switches of a pair conduct (the make-before-break overlap,
4 to 6 ns), the split between OUT1 and DUMP1 follows the difference of their levels, since each
switch carries 8 uA at about 20 mV. With the dumps on an ideal source 5 mV below OUT1 the isi read
-0.44 fC at typical, -0.25 with VRET's follower behind them (hand runs). This is why VRET follows
X's replica within 10 mV (the benches refuse a figure beyond it).

## Matching plan of the comparator

One vertical axis of symmetry; the right half is the left half's mirror image, each device
flipped (layout/comparator.py). Rows bottom up, left and right of the axis (|):

    row 4 (PMOS)   NB2  NB1  I1P  |  I2P  NA1  NA2         inverters' and SR latch's PMOS
    row 3 (PMOS)    R3   R1   M5  |  M6   R2   R4          reset switches, cross-coupled PMOS
    row 2 (NMOS)   NB4 NB3 I1N M3 |  M4 I2N NA3 NA4        set side (OP, SP, QB) left, reset right
    row 1 (NMOS)   D1 dum M1a M2a | M2b M1b dum D2         A B B A, drains DP DN | DN DP
    row 0 (both)     C1N C2N  [MT]     (n-well) C1P C2P    tail on the axis, S in its middle

The input pair is split into two units of 2 um each, A B B A, so a gradient across the pair
cancels; M2a and M1b are drawn flipped, so that each device has one unit of each orientation
and the drains stand DP DN | DN DP: DP and DN have the same neighbours (their own gate and the
other drain). Unit-sized dummies (every terminal on VSS) and then the neutralisers D1, D2 close
the row. M3/M4, M5/M6 and R1..R4 face each other across the axis with the OP and ON drains
innermost. The tail MT has two fingers with S in the middle, on the axis; the clock delay for
CLKD sits beside it, its NMOS left and its PMOS in an n-well of their own on the right (the one
row that is not an image). Ties: a ptap strip under each NMOS row, an ntap strip in each n-well;
VDD and VSS reach every channel on Metal4.

Wiring: above each row a channel of Metal3 tracks, reached by Metal2 drops from the devices'
contacts; Metal4 columns, placed as mirror pairs, join a net's tracks in several channels.
A net pair that must reach both halves swaps tracks at the axis, one net on Metal3 and the
other on a Metal4 bridge, so each net has half its length on each track:

    channel 1   CLKD | S | INN~INP crossing | DP~DN crossing | VSS
    channel 2   VSS | Q,QB | QB,Q | SP,RN | DP,DN | OP~ON crossing | VDD   (X,Y: X left, Y right)
    channel 3   CLK | ON,OP | DP,DN | OP,ON | VDD                        (DP/DN between OP and ON)
    channel 4   NB,NA | SP,RN | OP,ON | QB~Q crossing | VDD

CLKD is kept off INP and INN (S between); the first drawing had CLKD beside INP alone (design
failures). The layout script prints the wiring capacitance of OP against ON and of DP against
DN (measure/netcaps.py on signoff's extracted netlist; `make comparator-caps`).

## Layout of the comparator

layout/comparator.py draws the comparator from the kit's PCells (one at a time) and wires it by
hand on the tracks above; every size and net comes from analog/comparator.sp, and the script
refuses a right-half device that is not the image of its left twin. The tail was redrawn as two
fingers of 1 um (netlist and sizing/comparator.py with it); the other devices are as sized.
PMOS of L = 0.4 um get their gate contact beside the source stripe, where the Metal2 drops of
their stripes leave no room between them. 20.64 x 47.39 um, 978 um2. lu_max_um 4.40 (LU.b
allows 20 um); no wide line on Metal1 to Metal5 or TopMetal2 has a neighbour within 5 um. The
kit's deck (signoff/comparator.toml) gives zero DRC errors and an LVS match; the extraction is
capacitance only.

Extracted wiring (`make comparator-caps` on c0160de; the signoff run's extraction is the same):
OP 15.59 fF and ON 15.53 fF (OP - ON = +0.057 fF; 5.39 fF between them), DP 9.60 fF and DN
9.56 fF (DP - DN = +0.041 fF; 1.96 fF between them). The residue is the crossings' own: the net
that crosses on Metal3 has about 1.6 um more Metal3 than the one on the Metal4 bridge. A second
set of crossings in channel 3 (DP/DN and OP/ON with the roles exchanged) to even this out was
tried and not kept: DP - DN rose to +0.106 fF and the wiring on DP to 11.9 fF, and the offset
moved by -1.3 to -1.5 mV from the schematic's against +0.4 to +0.9 mV with one crossing each
(comparator_char, extracted, three corners, work-tree variants of 2026-12-25).

The project's row comparator_offset (signoff/comparator.toml, bench comparator_offset: the
comparator alone, VCM made as the bias cell makes it) holds the extracted comparator's offset
within +-5 mV at every corner; 1 fF more on DP alone moves the schematic's offset by 31 mV, on
OP alone by 18 mV (hand runs of comparator_char, typical), so the row catches a drawn imbalance
of about 0.15 fF. `signoff run signoff/comparator.toml` on the tree of f509cfa: SIGNOFF PASS;
offset 1.02 / 0.34 / 1.55 mV extracted against 0.37 / -0.46 / 1.17 mV schematic (typical /
slow / fast).

The wiring on OP, ON, DP and DN is large against the devices' own capacitance. comparator_char
on the extracted comparator (`signoff sim signoff/comparator.toml comparator_char`, the tree of
f509cfa, three corners) against the schematic (`signoff sim dev/comparator.toml`, the tree of
c6602bd), typical / slow / fast: decision 2.16 / 2.32 / 2.29 ns against 1.15 / 1.21 / 1.22 ns;
current 4.12 / 3.71 / 4.68 uA against 2.33 / 2.03 / 2.72 uA; charge that INP puts onto VCM in a
decision -4.7 / -5.1 / -4.6 fC against -1.0 / -1.4 / -0.7 fC (the wiring from S and CLKD to
the inputs adds to the neutralisers' share), VCM's excursion 0.94 / 0.90 / 1.00 mV against 1.06
/ 0.52 / 1.60 mV and what it leaves for the next decision 0.02 mV; no wrong decision. The
real-number model reads them: model_sndr runs comparator_char on the channel's netlist, which
holds the extracted comparator (fast: delay 2.28 ns, kick on VCM -4.6 fC, sndr 75.36 dB with the
DAC and the COA extracted, `signoff sim`, 2026-12-25).

## Real-number model

model/ppg_channel_model.sv is the loop of analog/modulator.sp as equations (model/README.md):
two integrators with the COA as a one-pole current amplifier (gain and UGF from coa_ac at the
corner), C1, R2, C2, Rs and Cpd, RD2's current into X2, the DAC's currents, the comparator's
offset and delay, its kickback on VCM, the DAC's inter-symbol charge once per rise-and-fall
pair, each output's swing limits, and a seeded input-noise generator fitted to the corner's
.noise spectrum (white plus flicker of fitted slope) and scaled to its total. model_sndr
simulates those block figures at its corner and runs a -6 dBFS tone at 2.5 kHz for 2^16
bits; agreement compares the model's and the transistors' ones-density at 6 uA.

Kickback (review R-13). The comparator's INP is VCM, the bias cell's cascoded 8 uA into 206
kohm with 5 pF; comparator_char now drives INP from that cell. A decision takes 1.0 to 1.1 fC
from VCM at typical (1.3 to 1.4 at slow, 0.73 at fast) and the reset gives it back; VCM's peak
move in a decision is 1.03 mV at typical, and what a decision and its reset leave for the next
decision is under 0.01 mV, against 0.3 to 1.1 mV of offset. VCM's time constant is 1.08 us at
typical (1.32 slow, 0.89 fast) where the old bench's 80 kohm and 4 pF recovered in 0.32 us. In
the model the kick moves VCM, the COAs' Y with it, X1 and X2 by 0.84 of the move (the X stage's
NMOS follower with its body effect; coa_ac's AC drive moved into VCM, 1 kHz) and N1 and N2
through C1 and C2; the comparator sees the remaining 0.16 of it, Rs sees X1's move against the
photodiode's node, and VRET follows VCM by the same 0.84 (the bias cell's replica of the X
stage), so RD2's current does not move. Over six noise seeds at typical the kick moves the
model's SNDR by +0.05 dB (76.35 against 76.30 dB, seed scatter 0.4 to 0.5 dB) and ten times the
kick by -0.15 dB (model, design time, model_sndr's figures of the corner): the kickback on
VCM does not limit the loop.

RD2 and the output limits (review R-17). RD2 carries (V(VRET) - V(X2)) / 47 kohm into X2: VRET
sits 5.6 / 5.0 / 4.7 mV above X2 at the loop's operating point at typical / slow / fast
(model_sndr.noise.sp), about 0.1 uA, which moves N1's mean by about 20 mV. The outputs' limits,
in place of a fixed 1.4 V either side of VCM, come from model_sndr.clip.sp (the loop filter
held at 8 uA of error each way, both integrators railed): N1 + 1.49 / - 1.56 V, N2 + 1.61 / -
1.63 V from VCM at typical; N1 + 1.21 / - 1.72, N2 + 1.29 / - 1.79 at slow; N1 + 1.75 / - 1.39, N2
+ 1.93 / - 1.47 at fast (extracted COA): the rails less a few tens of mV, moving with VCM and
VDD. The -6 dBFS tone never reaches them; they matter at the range's edges and in overload.

Noise (review R-17). The fit is scaled to the .noise total, the noise row's figure: 0.2284 /
0.2049 / 0.2586 nA at typical / slow / fast, where the fit alone carried 0.2175 / 0.1944 /
0.2468 nA. Most of the gap is not the fit's: ngspice's .noise total is 4.5% (rms) above the
integral of the spectrum that the same run writes. The model is noise-limited at -6 dBFS (82.2 dB
at typical with the noise off), so the scale costs SNDR: 0.22 dB on the mean of six seeds at
typical (76.35 against 76.57 dB; model, design time), 0.42 dB were the noise alone to set it.

## Crossings

Each block's shortest bench, one whole-modulator transient at 4 uA and the model's SNDR, once
at each crossing of the specification's ranges that the three corners leave out
(dev/crossings.toml, `make crossings`, 2026-12-25, commit f32ef8a; COA, DAC and comparator
extracted, the bias cell and the level shifters schematic; the full table, with every run,
is in "Crossings of the specification's ranges", written by measure/crossings.py). (a) ss,
3.135 V, 0 C, res/cap wcs; (b) ff, 3.135 V, 70 C, bcs; (c) ss, 3.135 V, 70 C, wcs; (d1) ss,
3.3 V, 27 C, bcs; (d2) ff, 3.3 V, 27 C, wcs.

| bench | figure | (a) | (b) | (c) | (d1) | (d2) |
|---|---|---|---|---|---|---|
| coa_ac | dc_gain_db / ugf_mhz (bind at slow only) | 103.4 / 17.5 | 88.6 / 16.4 | 99.8 / 14.8 | 102.1 / 18.6 | 82.9 / 15.8 |
| coa_loop | pm_deg (>= 55) | 61.9 | 64.6 | 64.3 | 61.4 | 65.0 |
| coa_loop_load | pm_load_deg (>= 55) | 60.3 | 63.3 | 62.6 | 60.1 | 63.6 |
| coa_op | least VDS - Vdsat, V | 0.022 | 0.057 | 0.023 | 0.019 | -0.036 (MZP2) |
| noise | in_rms_na (<= 0.3) | 0.206 | 0.258 | 0.229 | 0.236 | 0.213 |
| dac_char | isi_fc (within 0.78) | -0.45 | 0.16 | -0.60 | -0.11 | -1.23 MISS |
| comparator_char | offset mV / delay ns | 0.33 / 2.31 | 1.29 / 2.33 | 0.52 / 2.78 | 0.98 / 2.68 | 0.96 / 1.84 |
| bias_startup | settle_us (aim 15) | 12.1 | 9.98 | 12.4 | 9.98 | 11.6 |
| psr | uA/V (<= 0.1) | 0.045 | 0.037 | 0.076 | 0.036 | 0.042 |
| modulator, 4 uA | density_err (+-0.02) | 0.0000 | -0.0039 | 0.0000 | 0.0000 | 0.0000 |
| model_sndr | sndr_db (>= 70) | 75.7 | 75.2 | 74.7 | 75.5 | 72.8 |

Every run went through. Misses: the DAC's isi at (d2), fast transistors with slow passives
(-0.70 fC with the DAC schematic in the run of 1518326; the lone pulse's error, cause not
traced), where the model's SNDR is the range's lowest, 72.8 dB; and the Z mirror MZP2 36 mV out
of saturation there, where the X pair's current drops 0.39 V across the 150 kohm of res wcs.
Both stand on the pending list. The lowest UGF of the range is at (c), 14.8 MHz; the limit
binds at slow only.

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
  1.73 uA (coa_op, typical), 1.19 uA (slow), 2.33 uA (fast). The plan's 3 to 5 uA (DR-6) was
  lowered on purpose: the Z copy's noise current grows with it (below), and the class AB pair
  takes the DAC's 8 uA steps far above its quiescent current anyway.
- **Z copy** (review R-1): the drain currents of MNX and MPX are copied 1:1 to Z by wide-swing
  cascoded mirrors, each device over 150 kohm of rppd (IR 0.26 V at typical, gm R about 5)
  with 1 pF of cap_cmim across each resistor. In band the degeneration cuts the mirrors' flicker
  current by (R + 1/gm)^2 against the undegenerated 1/gm^2, and their mismatch with it; above
  1.06 MHz the caps bypass it, so the mirrors keep their speed at the crossover. The two sides
  of each mirror carry the same R || C (the local loop's half copies 2 R with C / 2), so the
  ratio is 1 at every frequency and no pole-zero doublet forms from the bypass itself; only
  the resistors' and caps' mismatch leaves one, at 1 MHz, far above the band. The cascode
  gates VPCZ = VDD - 1.51 V and VNCZ = 1.35 V share the Z side's headroom between mirror and
  cascode at fast, the corner with the least (coa_op: 0.05 V above saturation each). Noise
  0.72 nA became 0.22 nA at typical, offset sigma 96 nA became 23 nA (Figures).
- **Local loop** (allowed by the architecture if its stability is shown): half-size copies of
  I(MNX) into B (MZP3) and of I(MPX) out of A (MZN3). For a signal at X it is positive feedback
  of gain below one (all four loop devices in weak inversion), which raises the X-pair
  transconductance; for the common mode it is negative feedback that steadies the quiescent
  current. X impedance, open loop, OUTN into 176 kohm (R2 before it was halved): 3.7 kohm at 1 kHz, 4.2 kohm at 15 MHz
  (a design-time deck, typical, schematic, not kept in the project; no bench here prints it). Its stability
  is shown by the whole loop: coa_loop's phase margins below, with no other crossing of |T| = 1.
- **Z and C_Z**: the PMOS mirror drives ZP, the NMOS mirror ZN; the floating class-AB pair
  MFP1/MFN1 joins them, so ZP and ZN move together as the one high-impedance node Z (paper
  section 2.1.3). C_Z is split, 0.231 pF cap_cmim from ZP to VDD and 0.231 pF from ZN to VSS
  (each half referred to the rail of the gates it drives), plus about 0.2 pF of device
  capacitance; GBW = (gm13 + gm14)/C_Z as in the paper's eq. 23, where in this COA the loop's
  output OUTN copies the pair 15/16 (through W), so its gm is the one that counts. C_Z was
  0.322 pF until the limiters of M15/M16 took about a fifth of that gm (design failures).
- **Transconductor**: the paper's four equal CMOS pairs M13/14, M15/16, M17/18, M19/20 (PMOS
  6/1 um, NMOS 2.25/1 um; standby about 3.7 uA each, typical). The gates are driven by
  Monticelli-type floating class-AB controls instead of the paper's level-shifting composite pairs,
  so that between the rails the stack is VSG(M13) + VDS(floating pair) + VGS(M14): one VSGp, one
  VGSn and the floating device's Vdsat. The standby current is set by replica stacks at 1 uA
  (VGS(M14) + VGS(MFN) = VGS(MR14) + VGS(MRFN), and the PMOS mirror image). M17/M18 sit at node W
  as a class-AB diode (floating pair MFP2/MFN2 with matched 4 uA sources) and M19/M20 copy them.
  High-swing cascodes on both outputs. M15 and M16 reach their rails through current limiters
  (below, Saturated current).
- **Polarity** (a change from the first pin mapping): a CCII+ lowers Z for current into X. The
  pair driven straight from Z (13/14) then sources current at its output: it is the paper's
  non-inverting output (its eq. 19 and 17 give i_o+ from gm13 + gm14; its eq. 10 names the same
  pair I_O-). Integrator 1 needs the pin on N1 to sink the current that enters X, so OUTN is
  pair 19/20 (the copy of 17/18, fed from 15/16) and OUTP is pair 13/14. The loop through C1 is
  negative feedback in coa_loop at every corner (phase margins below).
- **Bias**: only VBN/VBNC are used (0.5 uA per um of width at L = 4 um). The PMOS bias VPB and the
  cascode gates VPCZ, VPCO, VNCZ and VNCO are made inside the cell from VBN units. VBP and VBPC are
  ports only.

### Stack table (DR-1)

benches/coa_op.sp, slow corner (ss, 3.135 V, 0 C, res wcs), schematic (`signoff sim dev/coa.toml
coa_op --corner slow`), COA alone with OUTN held at VCM by the bench servo and Y at the VCM
that the bias cell makes at that corner (8 uA into 206 kohm of rppd: 1.806 V at res wcs, the
least room above Y). VGS are the simulated ones, body effect included (NMOS bodies on VSS;
PMOS wells on their sources except the Z-mirror devices). Y = 1.806 V, X = 1.623 V. Values in V.

| stack | elements (simulated) | headroom left |
|---|---|---|
| Y up | VSG(MPA) 0.774 + Vdsat(MPSA) 0.171, under VDD - Y = 1.329 | 0.383 |
| Y down | VGS(MNB) 0.863 + Vdsat(MNSBC) 0.131 + Vdsat(MNSB) 0.197, under Y | 0.616 |
| X up | Vdsat(MNX) 0.104 + VSG(MZP1) 0.844 + IR(RZP1) 0.196, under VDD - X = 1.512 | 0.369 |
| X down | Vdsat(MPX) 0.101 + VGS(MZN1) 0.758 + IR(RZN1) 0.196, under X | 0.568 |
| Z, PMOS side | IR 0.196 + Vdsat(MZP2) 0.115 + Vdsat(MZP2C) 0.128, under VSG(M13) | 0.530 |
| Z, NMOS side | IR 0.196 + Vdsat(MZN2) 0.110 + Vdsat(MZN2C) 0.118, under VGS(M14) | 0.464 |
| OUTN at VCM + 0.6 V | VSD(M19) 0.282 + Vdsat(M19C) 0.166 | 0.281 |
| OUTN at VCM - 0.6 V | VDS(M20) 0.311 + Vdsat(M20C) 0.141 | 0.754 |
| OUTP at VRET | up: VSD(M13) 0.235 + Vdsat(M13C) 0.198 | 0.655 |

Every device in these stacks is saturated at slow; the smallest margin, VDS - Vdsat, is M13's
0.040 V (its VSD is set by VPCO), the next M14's 0.089 V. At fast (same bench) the Z side has
the least room: 0.129 V (PMOS) and 0.118 V (NMOS) with the mirror and cascode each about 0.05 V
above saturation; X down keeps 0.206 V.

**Translinear stack of the transconductor** (same run): VTn(M14) 0.681 + |VTp|(M13) 0.749 +
Vov(M14) 0.206 + Vov(M13) 0.219 + Vdsat(MFN1) 0.100 + 0.3 = 2.256 V <= 3.135 V, with 0.879 V to
spare. The paper's form (two composite pairs, eq. 16) would need about one more VTn + |VTp|
(1.43 V here) and would not close.

### The mid-rail Y terminal

Y is a gate-only input (MPA and MNB), so VCM's resistor carries no current from it. X does not sit
exactly at Y: the NMOS level shifter MNB carries body effect at B that the PMOS MPX (well on X)
does not, and the loop puts the difference between X and Y: X - Y = -0.165 V typical, -0.183 V
slow, -0.159 V fast (coa_op, dac_char's reference COA). In integrator 1 this only sets the
photodiode's bias: no DC path leaves X1 except the 1 Gohm shunt (0.2 nA). In integrator 2 the
loop absorbs it by moving N1's mean the same amount below VCM. Where it did harm, the DAC's
dumps sitting at VCM while OUT1 sat at X (review R-7), the dumps now follow a replica of the X
stage (Bias), within 10 mV of OUT1. Trimming X onto Y itself needs VSG(MPX) = VGS(MNB), an NMOS
against a PMOS threshold with body effect on one side only; it is not done (pending list).

### Why the offset-cancelling pair goes

The paper's pair MC1/MC2 (section 2.3, Fig. 7) cancels the X-to-Y *voltage* offset of its
composite-pair input (channel-length modulation and body effect, 2.4 mV in its Table 1). The
offset row of this channel is a *current* (|mean| + 3 sigma <= 300 nA, typical, 30 seeds). An X-Y
voltage offset becomes a current in integrator 1 only through the DC path at X1, which is the
1 Gohm photodiode shunt: even the whole 0.18 V shift above gives 0.2 nA. The current offset comes
from the Z mirrors: with the first cut's lightly degenerated mirrors the offset bench gave a
sigma of 96 nA (run 2); with the 150 kohm degeneration it is 23 nA, |mean| + 3 sigma = 76 nA
(offset bench, 30 seeds, typical, `signoff sim`, schematic). A pair at X would not touch that,
and it would add a second VGS stack above Y, which DR-1 rules out.

### Figures (schematic, design time)

| figure | slow | typical | fast | bench |
|---|---|---|---|---|
| dc_gain_db | 100.4 | 95.5 | 83.2 | coa_ac |
| ugf_mhz | 17.40 | 17.16 | 16.45 | coa_ac |
| pm_deg (worse integrator) | 61.6 | 64.1 | 65.9 | coa_loop |
| input noise of the channel, nA | 0.206 | 0.230 | 0.260 | noise |
| X-pair quiescent, uA | 1.19 | 1.73 | 2.33 | coa_op (Y at the bias's VCM) |
| supply current of one COA, uA | 45.9 | 46.1 | 46.9 | coa_op |

The requirement binds gain and UGF at slow (70 dB, 15 MHz) and phase margin at every corner
(55 deg). The first four rows are those with the limiters of M15/M16 and C_Z at 0.231 pF
(review R-8; `signoff sim dev/coa.toml`, noise from signoff/ppg_adc.toml with --schematic); before
them 102.8 dB and 16.77 MHz at slow. coa_loop runs with the project's bias, dac (held at D = 0)
and comparator cells (CLK low); with RD2 in the bench, integrator 1 is the worse one at every
corner. coa_ac is a bench of the COA alone: bench-
made VBN/VBNC, VCM made as the bias cell makes it (8 uA into 206 kohm of rppd), VRET at X's
level, each OUTP into it through 150 kohm, N2 loaded by the comparator's input (26 fF). The
extracted COA's figures are in the README's table (the sign-off runs simulate it).

### Open items of the COA

- **X - Y offset** of -0.16 to -0.18 V (above; pending list).
- **Saturated current** (review R-8, fixed): when an integrator rails, its Z node rails. The
  pair 15/16 drove the class-AB diode M17/M18 at W with full gate drive, about 0.34 mA per
  saturated COA, and the channel drew 4.7 times its running current (overload, typical: 184 uA
  running, 858 uA over full scale, 848 uA with the clock stopped). Now a current limiter sits in
  series with each source: ML15, a PMOS 36/1 um on the local VPB, and ML16, an NMOS 20/1 um on
  VBN, both saturating at about 30 uA (their bias diode's VGS at L = 1 um: 0.81 and 1.47 uA/um),
  which tracks the bias over the corners. In-loop peaks of M15/M16 (overload deck with 0 V
  probes, schematic): at most 10.4 uA at 4 uA in, 18.4 uA at 0.1 uA in (integrator 1 at slow,
  the largest seen; before the limiters 19.0 uA at typical), so the limit is 1.6 times the
  largest peak and 2.9 times the 4 uA one; the limiters stay in triode in normal running
  (they saturate only where integrator 2 rails by design at 0.1 and 7.9 uA: 30 to 35 uA). The
  pair 13/14 is held by OUTP's 150 kohm return (about 12 uA), and the pair 19/20 copies W,
  which the limiters now bound. At standby the limiters sit in triode at 14 mV, which takes
  about a fifth of the pair 15/16's gm (degeneration and 12% less standby): C_Z went from
  0.322 to 0.231 pF per half to give the UGF back (design failures). The channel: 1.24 times
  its running current over full scale and 1.23 with the clock stopped (typical), within 1.26
  at every corner (overload section).

### The COA under load and at every corner (reviews R-10, R-12)

coa_loop holds each OUTN at no current, but in the loop OUTN carries the error current every
clock: integrator 1 D x 8 uA - Ipd (-8 to +8 uA), integrator 2 R2's current and IDAC2. The
project's row coa_pm_load reads benches/coa_loop_load.py: coa_loop's circuit with a DC load
on each OUTN (IL1 = -8, -4, +4, +8 uA, IL2 = 0.75 IL1), the worst margin of the eight.

- What fell: sourcing, M16 takes the load and MFN1 of the floating pair starves, so the
  floating pair no longer holds ZP and ZN together at the UGF (at +4 uA, 15 MHz: ZP 133 deg and
  ZN 48 deg from X, against 91 and 68 deg at no load; schematic, typical). M15 + M16's class-AB
  gm also rises with the load (81 to 97 uS at +4 uA), moving the crossing up into that lag.
  Extracted, the worst margin was 50.95 / 50.46 deg at typical / slow.
- Mend (design failures, three attempts): XCZZ, 0.46 pF from ZP to ZN, ties the two at high
  frequency whatever the floating pair carries; C_Z's halves to the rails still set the
  common mode, the dominant pole. The replica stacks went from 1 to 1.25 uA, so the four
  output pairs' standby rose by about 1.25 (about 4.6 uA): more gm (UGF), and an 8 uA load
  moves the class-AB gm less against it. MCPO went from 5.5 to 6.5 um long (VPCO about 50 mV
  lower) so that M13 stays 22 mV in saturation at slow. Cost: 6.8 uA more per COA (coa_op,
  typical, schematic: 52.2 against 45.4 uA), 0.45 pF of MIM (17.4 x 17.4 um in the C_Z row).
- Figures (extracted COA, `signoff sim`, 2026-12-25, slow / typical / fast): worst margin
  under load 58.13 / 60.57 / 62.12 deg (before 50.46 / 50.95 / no DC point); no load 59.64 /
  62.26 / 63.93 deg; coa_ac UGF 17.46 / 17.16 / 16.29 MHz (before 16.24 / 15.83 / 14.93), the
  project's row coa_ugf_corners (at least 15 MHz at every corner, review R-12); gain 104.7 /
  99.3 / 90.0 dB. Noise 0.205 / 0.228 / 0.258 nA, psr 0.047 / 0.042 / 0.040 uA/V, model SNDR
  75.84 / 76.31 / 75.41 dB (`signoff sim`, same day). CI-13 (a9e46f2) read the same figures (CI-14, with VRET's 60 uA pull-up, the same COA figures and
  model SNDR 76.69 / 76.16 / 75.54 dB);
  there the offset row (schematic mismatch, typical, 30 seeds) read 80.7 nA, abs(mean) + 3
  sigma, against 52.3 in CI-11 (limit 300; the mismatch contributions were not split), and the
  channel's power 0.735 mW against 0.681.
- The loaded bench's DC point: ngspice failed to find it from the plain guesses at some corners
  and loads (design failures), so the bench reaches each load by a 16-step DC sweep and starts
  coa_loop.sp's own DC point from it. The DAC's cross-coupled NOR drivers take a nodeset of
  their static state in coa_loop.inc: without it the unloaded point at fast failed too.
- The stretch row (76 dB, model) is met at slow and typical and missed at fast in CI-14 (76.69 /
  76.16 / 75.54 dB; 75.84 / 76.31 / 75.41 in CI-13, before VRET's pull-up). At fast the model's SNDR follows its noise: 0.258 nA (.noise) and 0.247 nA in
  the fitted shape give about 75.2 dB on their own at -6 dBFS; 76 dB there needs about
  0.225 nA, about 25% less noise power. Not attempted here.

## Cell notes

The notes that opened each cell's netlist, kept here (the cells now open with a title line).

### coa

```
coa: current operational amplifier (COA), IHP SG13G2 sg13_hv devices, one 3.3 V supply.
After Awad and Soliman, "Current Operational Amplifier (COA): CMOS Realization and Active
Compensation" (section 2: CCII+ input, class AB floating output transconductor, C_Z at the one
high-impedance node), adapted to a mid-rail Y on one supply (doc/design-note.md, DR-1):
- X stage: class AB complementary followers MNX/MPX driven from Y through level shifters
MPA (node A = Y + VSGp) and MNB (node B = Y - VGSn); one VGSn + VSGp translinear loop
(MPA, MNB, MNX, MPX) sets the X-pair quiescent current (3.6 uA typical).
- Local loop (lowers the X impedance): half-size copies of I(MNX) into B (MZP3) and of I(MPX)
out of A (MZN3). Differential mode: positive feedback, gain < 1 (weak inversion); common
mode: negative feedback that steadies the quiescent current. Stability: coa_loop and coa_ac.
- Z: I(MNX) and I(MPX) copied 1:1 by degenerated, wide-swing cascoded mirrors into ZP and ZN,
which a floating class-AB pair (MFP1/MFN1) ties together: one high-impedance node Z,
compensated by C_Z = CZP + CZN (cap_cmim). GBW = (gm13 + gm14) / C_Z (paper eq. 23).
- Output: four equal CMOS pairs. M13/M14 and its copy M15/M16 are driven from Z; M15/M16 feed
node W, where M17/M18 sit as a class-AB diode (floating pair MFP2/MFN2, sources MPT2/MNB2);
M19/M20 copy M17/M18; M15/M16 reach the rails through current limiters ML15/ML16 (about
30 uA, review R-8). Polarity: a CCII+ lowers Z for current into X, so the pair driven
from Z is the non-inverting output (OUTP, the paper's eq. 19) and the mirrored pair 19/20 is
the inverting one (OUTN): current into X is sunk at OUTN, as integrator 1 needs.
High-swing cascodes (M13C, M14C, M19C, M20C) on both outputs.
- Class-AB standby: loops VGS(M14) + VGS(MFN) = VGS(MR14) + VGS(MRFN) and
VSG(M13) + VSG(MFP) = VSG(MR13) + VSG(MRFP) (replica stacks at 1.25 uA since review R-10); between the rails the
stack is VSG(M13) + VDS(floating pair) + VGS(M14): one VSGp + one VGSn + a cascode Vdsat.
- Bias: only VBN/VBNC are used (0.5 uA per um at L = 4 um); the PMOS bias VPB and the cascode
gates VPCZ, VPCO, VNCZ, VNCO are made here. VBP and VBPC are not used.
Sizes: sizing/coa.py (targets, gm/ID tables). Junctions: diffusion stripes 0.6 um long, W/ng
wide; ad/as = stripes x (W/ng) x 0.6 um, pd/ps = stripes x 2 (W/ng + 0.6 um) (ng even: ng/2
drain and ng/2 + 1 source stripes). Supply current 52.2 uA (coa_op, typical, schematic; 45.4 uA before review R-10).
```

### comparator

```
comparator: 3.3 V StrongARM latch with a NOR SR latch after it (IHP SG13G2, sg13_hv)
Decides on CLK rising; Q = 1 (VDD) when V(INP) > V(INN). While CLK is low the StrongARM
resets (OP, ON, DP, DN at VDD) and the SR latch holds Q/QB for the whole period.
Sizes come from sizing/comparator.py (targets stated there); names match its print-out.
Nodes: S tail node; CLKB, CLKD inverted and delayed clock; DP/DN drains of the input pair (INP/INN side); OP/ON latch outputs
(OP falls when INP > INN); SP = not OP, RN = not ON (set and reset of the SR latch).
Junctions, estimated from W and fingers with the kit's own rule (z1 = 0.34 um of end
diffusion): ng = 1, as = ad = W * 0.34u, ps = pd = 2 * (W + 0.34u).
No estimated wire loads inside: all nets are short and local (under 20 um).
```

### dac

```
dac: one-bit current DAC, IDAC1 = 8 uA into OUT1, bipolar +-2 uA into OUT2
Ports (architecture.md leaf table; IREF since the reference leg moved in): VDD VSS IREF OUT1 OUT2
DUMP1 DUMP2 D DB VBN VBNC VBP VBPC
D = 1: IDAC1 -> OUT1, IDAC2 -> DUMP2 (OUT2 nets -2 uA through the sink).
D = 0: IDAC1 -> DUMP1, IDAC2 -> OUT2 (OUT2 nets +2 uA).
Sources: degenerated PMOS unit copies (W x k, R8 / k, cascode at VBPC);
R8 = 100 kohm (0.8 V), raised from 75 kohm for the noise budget (see bias.sp).
No filter on VBP/VBPC/VBN/VBNC (DR-3): the gates see the bias lines directly.
Steering: PMOS pairs, active-low. Each pair's gates come from a cross-coupled
NOR2 pair (make-before-break, DR-11): a gate can rise (switch off) only after
the other gate of its pair has fallen (switch on); falls are fast (NMOS
pull-down), rises are slow (two long PMOS in series), so both switches of a
pair overlap for ~2 ns and are never both off, even while D and DB are both
high or both low for a gate delay.
GO1 = NOR(D,  GD1)   GD1 = NOR(DB, GO1)     (pair 1: D drives the DUMP side)
GD2 = NOR(D,  GO2)   GO2 = NOR(DB, GD2)     (pair 2)
D and DB each load two NOR inputs (~4 fF).
Junctions: ad as pd ps from the kit's formulas (z1 = 0.34u, z2 = 0.38u):
ng = 1: ad = as = W z1, pd = ps = 2 (W + z1); even ng: ad = W z2 / 2,
as = (W/ng)(2 z1 + (ng-2)/2 z2), pd = (W/ng + z2) ng,
ps = 2((W/ng)(2 + (ng-2)/2) + 2 z1 + (ng-2)/2 z2).
```

### level_shifter

```
level_shifter: 3.3 V input A to a VDDL (1.2 V) output Y = A (IHP SG13G2, sg13_hv)
Two thick-oxide inverters on VDDL. The first takes the 3.3 V swing on its gates (rated
for it): at A = 3.3 V its PMOS sees VGS = +2.1 V (off), at A = 0 its NMOS is off, so
neither state draws static current and VDD is not needed (the port stays for the
architecture's port list). Both PMOS pull up with only VGS = -VDDL: at slow (VDDL
1.08 V, |VTp| about 0.75 V cold) the overdrive is about 0.3 V, so the PMOS are made
wide (sizing/level_shifter.py). Y drives a standard-cell input (5 fF) and 20 fF of wire.
Junctions, estimated from W with the kit's rule (z1 = 0.34 um): ng = 1,
as = ad = W * 0.34u, ps = pd = 2 * (W + 0.34u).
```

### modulator

```
PPG photodiode channel: second-order continuous-time delta-sigma modulator (CIFB, NRZ,
one-bit current DAC), fs = 5.12 MHz, full scale 0..8 uA into IN. Not a leaf: decks
.include it; its leaf cells (bias, coa, dac, comparator, level_shifter) come from the
signoff configuration's [library].
Loop: e1 = D*IDAC1 - Ipd into X1 is integrated on C1 (V(N1) = -int e1 / C1); R2 turns
N1 into a current into X2, where the DAC's bipolar OUT2 (-+IDAC2/2) also enters; C2
integrates, and the comparator decides on N2 against VCM (D = Q = 1 when N2 < VCM).
The loop zero sits at tz = C1*R2*IDAC2/IDAC1 = 10 pF * 88 kohm * 4/8 = 440 ns = 2.25 T
(architecture: 2 to 2.5 T, so that excess delay and the RC corners keep margin).
A difference-equation run of this loop (ideal integrators, 20 ns excess delay) gave
states within +-0.45 V of VCM at -6 dBFS and quantisation-limited SNDR near 83 dB.
Two levels: loop_filter (bias, Rs, both integrators, DAC, wire loads; D and DB in,
the states out for probing and for the DC benches that hold D) and modulator
(loop_filter + comparator + level shifters: the channel).
Ports of modulator: VDD (3.3 V analog), VDDL (1.2 V logic), VSS, IN (photodiode
cathode), IREF (the bench sinks 8 uA from it), CLK (3.3 V), DOUT, CLKL (1.2 V).
```
