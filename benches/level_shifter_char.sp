level shifter characterisation: delays A -> Y, average and static current
* signoff supplies the models, .temp, .param vdd/vddl and the cell level_shifter.
* The clock instance: A is CLK (5.12 MHz, 1 ns edges, 50 ohm, 0 to VDD); Y drives a
* standard-cell input (5 fF) and 20 fF of wire.
* Figures:
*   tpd_rise_ns  A rising (VDD/2) -> Y rising (VDDL/2)
*   tpd_fall_ns  A falling (VDD/2) -> Y falling (VDDL/2)
*   iavg_ua      average current from VDDL and VDD together over 4 periods
*   ileak_hi_pa, ileak_lo_pa  VDDL + VDD current late in the high and the low half-period

Vvdd  vdds  0 {vdd}
Rvdd  vdds  vdd 1
Vvddl vddls 0 {vddl}
Rvddl vddls vddl 1

Va as 0 PULSE(0 {vdd} 20n 1n 1n 96.65625n 195.3125n)
Ra as a 50

XDUT vdd vddl 0 a y level_shifter
Cin  y 0 5f
Cw   y 0 20f

.options method=gear reltol=1e-4
.save v(a) v(y) v(vdd) v(vddl) i(Vvdd) i(Vvddl)

.control
set num_threads=1
tran 0.02n 1000n
let vh = v(vdd)[0]/2
let vl = v(vddl)[0]/2
let T = 195.3125e-9
* third period: A rises at 20 ns + 2T, falls half a period later
let tr = 20e-9 + 2*T - 2e-9
let tf = tr + T/2
meas tran dr trig v(a) val=$&vh rise=1 td=$&tr targ v(y) val=$&vl rise=1 td=$&tr
meas tran df trig v(a) val=$&vh fall=1 td=$&tf targ v(y) val=$&vl fall=1 td=$&tf
let tpd_rise_ns = 1e9*dr
let tpd_fall_ns = 1e9*df
let ta = 20e-9 + T - 5e-9
let tb = ta + 4*T
meas tran il avg i(Vvddl) from=$&ta to=$&tb
meas tran ih avg i(Vvdd)  from=$&ta to=$&tb
let iavg_ua = -1e6*(il + ih)
* static: the last 20 ns of the high half and of the low half of period 4
let th1 = 20e-9 + 4*T + 70e-9
let th2 = th1 + 20e-9
let tl1 = th1 + T/2
let tl2 = tl1 + 20e-9
meas tran lhl avg i(Vvddl) from=$&th1 to=$&th2
meas tran lhh avg i(Vvdd)  from=$&th1 to=$&th2
meas tran lll avg i(Vvddl) from=$&tl1 to=$&tl2
meas tran llh avg i(Vvdd)  from=$&tl1 to=$&tl2
let ileak_hi_pa = -1e12*(lhl + lhh)
let ileak_lo_pa = -1e12*(lll + llh)
echo "tpd_rise_ns = $&tpd_rise_ns"
echo "tpd_fall_ns = $&tpd_fall_ns"
echo "iavg_ua = $&iavg_ua"
echo "ileak_hi_pa = $&ileak_hi_pa"
echo "ileak_lo_pa = $&ileak_lo_pa"
.endc
.end
