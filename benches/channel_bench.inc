* Bench surroundings of the whole channel (included by the modulator, startup and power
* decks): IREF, photodiode and the decimator's loads. The including deck sets {iin} (the
* photodiode's DC current), drives vdd_s, vddl_s and clk_s, and instantiates
*   XMOD vdd vddl 0 in iref clk dout clkl modulator
* Simulator tolerances of the whole-modulator transients (the 3 ns step limit is on each
* deck's tran line). reltol 1e-4 (review R-15): at a clock edge the comparator's latch
* regenerates (and is reset) with a time constant of tens of picoseconds; with reltol 1e-3 the
* step control proposed steps of 170 to 280 ps there, Newton swung between the latch's two
* states, and with no voltage limiting in the kit's PSP models (OSDI) an iterate ran to
* kilovolts; ngspice then retries from that iterate and every shorter step fails ("timestep
* too small", design failures). With 1e-4 and the breakpoints below every run of the
* clock-cluster deck (three corners, 3 and 5 ns edges), of the edge sweep and of the sign-off
* went through; either alone left stops.
* abstol 10 pA, vntol 10 uV: with the defaults (1 pA, 1 uV) the step collapsed at a clock
* edge at slow and fast, 6 uA, and in startup at slow (design failures); 10 pA over a clock
* is 2e-18 C against 1.6 pC
* Breakpoints 0.3 ns before each clock edge (Vbrk drives only its own resistor; the including
* deck sets tclk0, its clock's first rising edge, and its Vclk starts there). After a
* breakpoint ngspice limits the step to a tenth of the step it had set before (or of the gap to
* the next breakpoint it knows): with the 3 ns limit the first step
* into a clock edge was 300 ps, across the comparator's whole decision at fast (a run with
* 1 ns edges, fast, 4 uA stopped there at reltol 1e-4; design failures). Landing 0.3 ns
* before the edge makes that first step at most 30 ps.
Vbrk brk 0 pulse(0 1 {tclk0-0.3n} 0.3n 0.3n {tper/2-0.3n} {tper})
Rbrk brk 0 1meg
* No cshunt: every node carries only the capacitance that it has (devices' junction areas,
* the extracted COA's wiring, the estimated wire loads in analog/modulator.sp), the same
* circuit as the block benches that feed the model (review R-11).
* klu: the sparse solver for the extracted COA's 4,000 equations (factor time 23 s to 9 s of
* 107 s for 10 us at typical, 4 uA; the same time points)
.options method=gear reltol=1e-4 abstol=1e-11 vntol=1e-5 klu
.param tper = 195.3125n
* supplies through 1 ohm, clock from 50 ohm
Rvdd vdd_s vdd 1
Rvddl vddl_s vddl 1
Rclk clk_s clk 50
* IREF: 8 uA sunk from the pin, with 1 Gohm in parallel (0.03% of IDAC; DR-5)
Iref iref 0 8u
Rref iref 0 1G
* photodiode: Ipd from IN to VSS, Cpd 20 pF, 1 Gohm shunt (anode at VSS)
Ipd in 0 {iin}
.param cpd = 20p
Cpd in 0 {cpd}
Rpd in 0 1G
* the decimator's inputs: one standard-cell input (about 5 fF) and 20 fF of wire each
Cdout dout 0 25f
Cclkl clkl 0 25f
