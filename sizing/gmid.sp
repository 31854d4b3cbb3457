gm/ID characterisation of sg13_hv_nmos and sg13_hv_pmos (IHP SG13G2)
* Run by sizing/gmid_tables.py, which writes gmid_corner.inc beside a copy of this deck
* (the model .lib lines of one corner and its .temp) and reads the wrdata files back.
* One W = 10 um device of each kind; L, VSB, VDS and VGS are swept. The PMOS is biased
* as the mirror image of the NMOS (source at 0, gate, drain and body negated), so one
* set of sources serves both and every table is in magnitudes. Noise: the PSP operating-point
* values sid (white drain-current noise, A^2/Hz) and sfl (flicker drain-current noise at
* 1 Hz, A^2/Hz), as ngspice gives them for the OSDI devices.
.include gmid_corner.inc
.param lval=1u
XN dn g 0 bn sg13_hv_nmos w=10u l={lval} ng=1
XP dp gp 0 bp sg13_hv_pmos w=10u l={lval} ng=1
Vg g 0 0.6
Vd dn 0 0.6
Vb bn 0 0
Egp gp 0 g 0 -1
Edp dp 0 dn 0 -1
Ebp bp 0 bn 0 -1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach l 0.45 0.6 0.8 1 2 4 8
  alterparam lval = {$l}u
  reset
  save dn g @n.xn.nsg13_hv_nmos[ids] @n.xn.nsg13_hv_nmos[gm] @n.xn.nsg13_hv_nmos[gds] @n.xn.nsg13_hv_nmos[cgg] @n.xn.nsg13_hv_nmos[vth] @n.xn.nsg13_hv_nmos[vdss] @n.xn.nsg13_hv_nmos[sid] @n.xn.nsg13_hv_nmos[sfl]
  save @n.xp.nsg13_hv_pmos[ids] @n.xp.nsg13_hv_pmos[gm] @n.xp.nsg13_hv_pmos[gds] @n.xp.nsg13_hv_pmos[cgg] @n.xp.nsg13_hv_pmos[vth] @n.xp.nsg13_hv_pmos[vdss] @n.xp.nsg13_hv_pmos[sid] @n.xp.nsg13_hv_pmos[sfl]
  foreach vsb 0 0.6 1.2 1.8
    alter Vb dc = -$vsb
    dc Vg 0.2 2.6 0.02 Vd 0.15 1.95 0.3
    wrdata nmos_l{$l}_vsb{$vsb}.dat v(dn) v(g) @n.xn.nsg13_hv_nmos[ids] @n.xn.nsg13_hv_nmos[gm] @n.xn.nsg13_hv_nmos[gds] @n.xn.nsg13_hv_nmos[cgg] @n.xn.nsg13_hv_nmos[vth] @n.xn.nsg13_hv_nmos[vdss] @n.xn.nsg13_hv_nmos[sid] @n.xn.nsg13_hv_nmos[sfl]
    wrdata pmos_l{$l}_vsb{$vsb}.dat v(dn) v(g) @n.xp.nsg13_hv_pmos[ids] @n.xp.nsg13_hv_pmos[gm] @n.xp.nsg13_hv_pmos[gds] @n.xp.nsg13_hv_pmos[cgg] @n.xp.nsg13_hv_pmos[vth] @n.xp.nsg13_hv_pmos[vdss] @n.xp.nsg13_hv_pmos[sid] @n.xp.nsg13_hv_pmos[sfl]
    destroy all
  end
end
quit
.endc
.end
