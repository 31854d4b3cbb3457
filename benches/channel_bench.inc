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
* cshunt 10 fF from every circuit node to ground (not the devices' internal nodes): a
* convergence aid, about 100 um of wire or one small device's junctions, which the schematic
* blocks' inner nodes lack and the extracted COA's nodes have more of. With 1 fF the runs
* stopped now and then with "timestep too small" in the middle of a falling clock edge; with
* 10 fF and the default charge tolerance every run of CI's set went through (design failures)
* klu: the sparse solver for the extracted COA's 4,000 equations (factor time 23 s to 9 s of
* 107 s for 10 us at typical, 4 uA; the same time points)
.options method=gear reltol=1e-3 abstol=1e-11 vntol=1e-5 cshunt=1e-14 klu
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
