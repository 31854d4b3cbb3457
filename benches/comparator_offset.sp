comparator offset, the comparator alone: input-referred offset at the trip point
* signoff supplies the models, .temp, .param vdd and the cell (comparator, drawn: its extracted
* netlist). No other cell, so that the row comparator_offset of signoff/comparator.toml judges
* the drawn comparator alone (comparator_char holds the bias cell and the level shifter, which
* are not drawn). Figure:
*   offset_mv  V(INP) - V(INN) at the trip point, by bisection: 13 single decisions over
*              +-40 mV of INN (0.01 mV), Q read after CLK has fallen
* The comparator's surroundings in the channel, as comparator_char has them:
*   INP on VCM, made as the bias cell makes it: 8 uA into its 802 um rppd (XRV, about 206 kohm,
*     following the corner), with its cap_cmim (XCV, about 5 pF) and 0.14 pF of wire and COA
*     inputs; Vkp carries INP's current
*   INN from COA2's output: 1 Mohm, and C2 = 2 pF to X2, which sits at VCM's DC level (a 1 s
*     filter: it does not follow the decision's kick) plus Voff, the search variable
*   Q and QB: the DAC's steering drivers, 20 fF each; Q also the level shifter's gates (5 fF)

Vvdd vdds 0 {vdd}
Rvdd vdds vdd 1
* CLK: 5.12 MHz, 1 ns edges, 50 ohm; the first rising edge at 20 ns
Vclk clks 0 PULSE(0 {vdd} 20n 1n 1n 96.65625n 195.3125n)
Rclk clks clk 50

* VCM
Ivcm vdd vcm 8u
XRV vcm 0 0 rppd w=1u l=802.1u b=0
XCV vcm 0 cap_cmim w=57.7u l=57.7u
Cw vcm 0 0.14p
Vkp vcm inp 0

* X2: VCM's DC level, filtered by 1 s; Voff moves it for the search
Efol fols 0 vcm 0 1
Rfol fols fol 1G
Cfol fol 0 1
Voff x2 fol 0
Rout x2 inn 1Meg
Cc2 inn x2 2p

XDUT vdd 0 inp inn clk q qb comparator
Cq  q  0 25f
Cqb qb 0 20f

.options method=gear reltol=1e-4
.save v(q) v(qb) v(vdd)

.control
set num_threads=1
* Voff's window [low, high] holds the trip point and halves with each decision: Q high and QB
* low (INP still wins) puts the trip above Voff. A failed measure leaves no value and stops.
set low = -0.04
set high = 0.04
repeat 13
  let voff = ($low + $high)/2
  alter Voff dc = voff
  tran 0.05n 130n
  meas tran qhigh find v(q) at=125n
  meas tran qblow find v(qb) at=125n
  if (qhigh > v(vdd)[0]/2) & (qblow < v(vdd)[0]/2)
    set low = "$&voff"
  else
    set high = "$&voff"
  end
  destroy all
end
let offset_mv = -500*($low + $high)
echo "offset_mv = $&offset_mv"
.endc
.end
