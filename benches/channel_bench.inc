* Bench surroundings of the whole channel (included by the modulator, startup and power
* decks): IREF, photodiode and the decimator's loads. The including deck sets {iin} (the
* photodiode's DC current), drives vdd_s, vddl_s and clk_s, and instantiates
*   XMOD vdd vddl 0 in iref clk dout clkl modulator
* Simulator tolerances of the whole-modulator transients (the 3 ns step limit is on each
* deck's tran line). reltol 1e-3 and the 3 ns limit (DR-12): at 4 uA,
* typical, 1e-3 ran in 184 s against 353 s at 1e-4 (2 ns limit), the same 256 bits, states
* within 12 mV; at 2 uA the 3 ns limit ran in 180 s against 221 s at 2 ns, the density
* one bit in 256 apart (the window's own grain)
* abstol 10 pA, vntol 10 uV: with the defaults (1 pA, 1 uV) the step collapsed at a clock
* edge at slow and fast, 6 uA, and in startup at slow (design failures); 10 pA over a clock
* is 2e-18 C against 1.6 pC
* cshunt 1 fF from every node to ground: the extracted COA's resistor segments bring internal
* nodes with no capacitance of their own, and a run at fast, 6 uA stopped with "timestep too
* small" at node vdd at 24.9 us without it, and at typical, 4 uA with 5 ns clock edges 0.1 fF was
* not enough (1 fF is about 10 um of wire, below any real node's own)
* chgtol 0.1 fC (default 10 fC): the truncation-error test compares each capacitor's charge
* error with reltol x charge or chgtol; 10 fC is more than the charge that a clock edge moves on
* this circuit's fF nodes, so steps grew across the edges and Newton then failed there
* ("timestep too small" at node vdd, at 1, 3 and 5 ns edges). With 0.1 fC typical 4 uA ran
* through with 1 and 3 ns edges where it had stopped (schematic, design failures)
.options method=gear reltol=1e-3 abstol=1e-11 vntol=1e-5 cshunt=1e-15 chgtol=1e-16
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
