* Bench surroundings of the whole channel (included by the modulator, startup and power
* decks): IREF, photodiode and the decimator's loads. The including deck sets {iin} (the
* photodiode's DC current), drives vdd_s, vddl_s and clk_s, and instantiates
*   XMOD vdd vddl 0 in iref clk dout clkl modulator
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
Cpd in 0 20p
Rpd in 0 1G
* the decimator's inputs: one standard-cell input (about 5 fF) and 20 fF of wire each
Cdout dout 0 25f
Cclkl clkl 0 25f
