coa_op: operating point of the COA at the run's corner: every stack hung from Y, X and the outputs, and the transconductor's translinear stack
* One COA, bench-made bias, VCM as the bias cell makes it; stack headrooms hr_* (design note, stack table).
VSUP vsup 0 {vdd}
RSUP vsup vdd 1
* VCM as the bias cell makes it: 8 uA into 206 kohm of rppd (the corner's resistance), 10 pF
IVCM 0 vcm 8u
XRV vcm 0 0 rppd w=1u l=802.1u b=0
CVCM vcm 0 10p
* VRET at X's level (VCM - 0.16 V) through 150 kohm, as in the modulator
EVR vrets 0 vcm 0 1
VRO vrets vreto -0.16
RRET vreto vret 150k
IREF vdd vbn 8u
RIREF vdd vbn 1G
XMB vbn vbn 0 0 sg13_hv_nmos w=16u l=4u ad=9.6e-12 as=9.6e-12 pd=33.2e-6 ps=33.2e-6
IREFC vdd vbnc 2u
XMBC vbnc vbnc 0 0 sg13_hv_nmos w=1u l=7u ad=0.6e-12 as=0.6e-12 pd=3.2e-6 ps=3.2e-6
XCOA1 vdd 0 x vcm outp n1 vbn vbnc 0 0 coa
VRP outp vret 0
XR2 n1 vcm 0 rppd w=1u l=342.2u b=0
ES1 s1 0 n1 vcm 1
RS1 s1 s1f 1G
CS1 s1f 0 1
GS1 0 x s1f 0 100u
.nodeset v(n1)={vdd/2} v(s1f)=0
.options method=gear reltol=1e-4
.control
set num_threads=1
op
let vddv = v(vdd)
let yv = v(vcm)
let xv = v(x)
let n1v = v(n1)
echo "v_vdd = $&vddv"
echo "v_y = $&yv"
echo "v_x = $&xv"
echo "v_outn = $&n1v"
let iq = @n.xcoa1.xmnx.nsg13_hv_nmos[ids]
let iq_ua = iq*1e6
let idd_ua = -i(vsup)*1e6 - 10
echo "iq_x_ua = $&iq_ua"
echo "idd_coa_ua = $&idd_ua"

let mpa_vgs = abs(@n.xcoa1.xmpa.nsg13_hv_pmos[vgs])
let mpa_vds = abs(@n.xcoa1.xmpa.nsg13_hv_pmos[vds])
let mpa_vdsat = abs(@n.xcoa1.xmpa.nsg13_hv_pmos[vdss])
let mpa_vth = abs(@n.xcoa1.xmpa.nsg13_hv_pmos[vth])
let mpa_sat = mpa_vds - mpa_vdsat
echo "mpa_vgs = $&mpa_vgs"
echo "mpa_vds = $&mpa_vds"
echo "mpa_vdsat = $&mpa_vdsat"
echo "mpa_sat = $&mpa_sat"
let mpsa_vgs = abs(@n.xcoa1.xmpsa.nsg13_hv_pmos[vgs])
let mpsa_vds = abs(@n.xcoa1.xmpsa.nsg13_hv_pmos[vds])
let mpsa_vdsat = abs(@n.xcoa1.xmpsa.nsg13_hv_pmos[vdss])
let mpsa_vth = abs(@n.xcoa1.xmpsa.nsg13_hv_pmos[vth])
let mpsa_sat = mpsa_vds - mpsa_vdsat
echo "mpsa_vgs = $&mpsa_vgs"
echo "mpsa_vds = $&mpsa_vds"
echo "mpsa_vdsat = $&mpsa_vdsat"
echo "mpsa_sat = $&mpsa_sat"
let mnb_vgs = abs(@n.xcoa1.xmnb.nsg13_hv_nmos[vgs])
let mnb_vds = abs(@n.xcoa1.xmnb.nsg13_hv_nmos[vds])
let mnb_vdsat = abs(@n.xcoa1.xmnb.nsg13_hv_nmos[vdss])
let mnb_vth = abs(@n.xcoa1.xmnb.nsg13_hv_nmos[vth])
let mnb_sat = mnb_vds - mnb_vdsat
echo "mnb_vgs = $&mnb_vgs"
echo "mnb_vds = $&mnb_vds"
echo "mnb_vdsat = $&mnb_vdsat"
echo "mnb_sat = $&mnb_sat"
let mnsb_vgs = abs(@n.xcoa1.xmnsb.nsg13_hv_nmos[vgs])
let mnsb_vds = abs(@n.xcoa1.xmnsb.nsg13_hv_nmos[vds])
let mnsb_vdsat = abs(@n.xcoa1.xmnsb.nsg13_hv_nmos[vdss])
let mnsb_vth = abs(@n.xcoa1.xmnsb.nsg13_hv_nmos[vth])
let mnsb_sat = mnsb_vds - mnsb_vdsat
echo "mnsb_vgs = $&mnsb_vgs"
echo "mnsb_vds = $&mnsb_vds"
echo "mnsb_vdsat = $&mnsb_vdsat"
echo "mnsb_sat = $&mnsb_sat"
let mnsbc_vgs = abs(@n.xcoa1.xmnsbc.nsg13_hv_nmos[vgs])
let mnsbc_vds = abs(@n.xcoa1.xmnsbc.nsg13_hv_nmos[vds])
let mnsbc_vdsat = abs(@n.xcoa1.xmnsbc.nsg13_hv_nmos[vdss])
let mnsbc_vth = abs(@n.xcoa1.xmnsbc.nsg13_hv_nmos[vth])
let mnsbc_sat = mnsbc_vds - mnsbc_vdsat
echo "mnsbc_vgs = $&mnsbc_vgs"
echo "mnsbc_vds = $&mnsbc_vds"
echo "mnsbc_vdsat = $&mnsbc_vdsat"
echo "mnsbc_sat = $&mnsbc_sat"
let mnx_vgs = abs(@n.xcoa1.xmnx.nsg13_hv_nmos[vgs])
let mnx_vds = abs(@n.xcoa1.xmnx.nsg13_hv_nmos[vds])
let mnx_vdsat = abs(@n.xcoa1.xmnx.nsg13_hv_nmos[vdss])
let mnx_vth = abs(@n.xcoa1.xmnx.nsg13_hv_nmos[vth])
let mnx_sat = mnx_vds - mnx_vdsat
echo "mnx_vgs = $&mnx_vgs"
echo "mnx_vds = $&mnx_vds"
echo "mnx_vdsat = $&mnx_vdsat"
echo "mnx_sat = $&mnx_sat"
let mpx_vgs = abs(@n.xcoa1.xmpx.nsg13_hv_pmos[vgs])
let mpx_vds = abs(@n.xcoa1.xmpx.nsg13_hv_pmos[vds])
let mpx_vdsat = abs(@n.xcoa1.xmpx.nsg13_hv_pmos[vdss])
let mpx_vth = abs(@n.xcoa1.xmpx.nsg13_hv_pmos[vth])
let mpx_sat = mpx_vds - mpx_vdsat
echo "mpx_vgs = $&mpx_vgs"
echo "mpx_vds = $&mpx_vds"
echo "mpx_vdsat = $&mpx_vdsat"
echo "mpx_sat = $&mpx_sat"
let mzp1_vgs = abs(@n.xcoa1.xmzp1.nsg13_hv_pmos[vgs])
let mzp1_vds = abs(@n.xcoa1.xmzp1.nsg13_hv_pmos[vds])
let mzp1_vdsat = abs(@n.xcoa1.xmzp1.nsg13_hv_pmos[vdss])
let mzp1_vth = abs(@n.xcoa1.xmzp1.nsg13_hv_pmos[vth])
let mzp1_sat = mzp1_vds - mzp1_vdsat
echo "mzp1_vgs = $&mzp1_vgs"
echo "mzp1_vds = $&mzp1_vds"
echo "mzp1_vdsat = $&mzp1_vdsat"
echo "mzp1_sat = $&mzp1_sat"
let mzp1c_vgs = abs(@n.xcoa1.xmzp1c.nsg13_hv_pmos[vgs])
let mzp1c_vds = abs(@n.xcoa1.xmzp1c.nsg13_hv_pmos[vds])
let mzp1c_vdsat = abs(@n.xcoa1.xmzp1c.nsg13_hv_pmos[vdss])
let mzp1c_vth = abs(@n.xcoa1.xmzp1c.nsg13_hv_pmos[vth])
let mzp1c_sat = mzp1c_vds - mzp1c_vdsat
echo "mzp1c_vgs = $&mzp1c_vgs"
echo "mzp1c_vds = $&mzp1c_vds"
echo "mzp1c_vdsat = $&mzp1c_vdsat"
echo "mzp1c_sat = $&mzp1c_sat"
let mzn1_vgs = abs(@n.xcoa1.xmzn1.nsg13_hv_nmos[vgs])
let mzn1_vds = abs(@n.xcoa1.xmzn1.nsg13_hv_nmos[vds])
let mzn1_vdsat = abs(@n.xcoa1.xmzn1.nsg13_hv_nmos[vdss])
let mzn1_vth = abs(@n.xcoa1.xmzn1.nsg13_hv_nmos[vth])
let mzn1_sat = mzn1_vds - mzn1_vdsat
echo "mzn1_vgs = $&mzn1_vgs"
echo "mzn1_vds = $&mzn1_vds"
echo "mzn1_vdsat = $&mzn1_vdsat"
echo "mzn1_sat = $&mzn1_sat"
let mzn1c_vgs = abs(@n.xcoa1.xmzn1c.nsg13_hv_nmos[vgs])
let mzn1c_vds = abs(@n.xcoa1.xmzn1c.nsg13_hv_nmos[vds])
let mzn1c_vdsat = abs(@n.xcoa1.xmzn1c.nsg13_hv_nmos[vdss])
let mzn1c_vth = abs(@n.xcoa1.xmzn1c.nsg13_hv_nmos[vth])
let mzn1c_sat = mzn1c_vds - mzn1c_vdsat
echo "mzn1c_vgs = $&mzn1c_vgs"
echo "mzn1c_vds = $&mzn1c_vds"
echo "mzn1c_vdsat = $&mzn1c_vdsat"
echo "mzn1c_sat = $&mzn1c_sat"
let mzp2_vgs = abs(@n.xcoa1.xmzp2.nsg13_hv_pmos[vgs])
let mzp2_vds = abs(@n.xcoa1.xmzp2.nsg13_hv_pmos[vds])
let mzp2_vdsat = abs(@n.xcoa1.xmzp2.nsg13_hv_pmos[vdss])
let mzp2_vth = abs(@n.xcoa1.xmzp2.nsg13_hv_pmos[vth])
let mzp2_sat = mzp2_vds - mzp2_vdsat
echo "mzp2_vgs = $&mzp2_vgs"
echo "mzp2_vds = $&mzp2_vds"
echo "mzp2_vdsat = $&mzp2_vdsat"
echo "mzp2_sat = $&mzp2_sat"
let mzp2c_vgs = abs(@n.xcoa1.xmzp2c.nsg13_hv_pmos[vgs])
let mzp2c_vds = abs(@n.xcoa1.xmzp2c.nsg13_hv_pmos[vds])
let mzp2c_vdsat = abs(@n.xcoa1.xmzp2c.nsg13_hv_pmos[vdss])
let mzp2c_vth = abs(@n.xcoa1.xmzp2c.nsg13_hv_pmos[vth])
let mzp2c_sat = mzp2c_vds - mzp2c_vdsat
echo "mzp2c_vgs = $&mzp2c_vgs"
echo "mzp2c_vds = $&mzp2c_vds"
echo "mzp2c_vdsat = $&mzp2c_vdsat"
echo "mzp2c_sat = $&mzp2c_sat"
let mzn2_vgs = abs(@n.xcoa1.xmzn2.nsg13_hv_nmos[vgs])
let mzn2_vds = abs(@n.xcoa1.xmzn2.nsg13_hv_nmos[vds])
let mzn2_vdsat = abs(@n.xcoa1.xmzn2.nsg13_hv_nmos[vdss])
let mzn2_vth = abs(@n.xcoa1.xmzn2.nsg13_hv_nmos[vth])
let mzn2_sat = mzn2_vds - mzn2_vdsat
echo "mzn2_vgs = $&mzn2_vgs"
echo "mzn2_vds = $&mzn2_vds"
echo "mzn2_vdsat = $&mzn2_vdsat"
echo "mzn2_sat = $&mzn2_sat"
let mzn2c_vgs = abs(@n.xcoa1.xmzn2c.nsg13_hv_nmos[vgs])
let mzn2c_vds = abs(@n.xcoa1.xmzn2c.nsg13_hv_nmos[vds])
let mzn2c_vdsat = abs(@n.xcoa1.xmzn2c.nsg13_hv_nmos[vdss])
let mzn2c_vth = abs(@n.xcoa1.xmzn2c.nsg13_hv_nmos[vth])
let mzn2c_sat = mzn2c_vds - mzn2c_vdsat
echo "mzn2c_vgs = $&mzn2c_vgs"
echo "mzn2c_vds = $&mzn2c_vds"
echo "mzn2c_vdsat = $&mzn2c_vdsat"
echo "mzn2c_sat = $&mzn2c_sat"
let m13_vgs = abs(@n.xcoa1.xm13.nsg13_hv_pmos[vgs])
let m13_vds = abs(@n.xcoa1.xm13.nsg13_hv_pmos[vds])
let m13_vdsat = abs(@n.xcoa1.xm13.nsg13_hv_pmos[vdss])
let m13_vth = abs(@n.xcoa1.xm13.nsg13_hv_pmos[vth])
let m13_sat = m13_vds - m13_vdsat
echo "m13_vgs = $&m13_vgs"
echo "m13_vds = $&m13_vds"
echo "m13_vdsat = $&m13_vdsat"
echo "m13_sat = $&m13_sat"
let m13c_vgs = abs(@n.xcoa1.xm13c.nsg13_hv_pmos[vgs])
let m13c_vds = abs(@n.xcoa1.xm13c.nsg13_hv_pmos[vds])
let m13c_vdsat = abs(@n.xcoa1.xm13c.nsg13_hv_pmos[vdss])
let m13c_vth = abs(@n.xcoa1.xm13c.nsg13_hv_pmos[vth])
let m13c_sat = m13c_vds - m13c_vdsat
echo "m13c_vgs = $&m13c_vgs"
echo "m13c_vds = $&m13c_vds"
echo "m13c_vdsat = $&m13c_vdsat"
echo "m13c_sat = $&m13c_sat"
let m14_vgs = abs(@n.xcoa1.xm14.nsg13_hv_nmos[vgs])
let m14_vds = abs(@n.xcoa1.xm14.nsg13_hv_nmos[vds])
let m14_vdsat = abs(@n.xcoa1.xm14.nsg13_hv_nmos[vdss])
let m14_vth = abs(@n.xcoa1.xm14.nsg13_hv_nmos[vth])
let m14_sat = m14_vds - m14_vdsat
echo "m14_vgs = $&m14_vgs"
echo "m14_vds = $&m14_vds"
echo "m14_vdsat = $&m14_vdsat"
echo "m14_sat = $&m14_sat"
let m14c_vgs = abs(@n.xcoa1.xm14c.nsg13_hv_nmos[vgs])
let m14c_vds = abs(@n.xcoa1.xm14c.nsg13_hv_nmos[vds])
let m14c_vdsat = abs(@n.xcoa1.xm14c.nsg13_hv_nmos[vdss])
let m14c_vth = abs(@n.xcoa1.xm14c.nsg13_hv_nmos[vth])
let m14c_sat = m14c_vds - m14c_vdsat
echo "m14c_vgs = $&m14c_vgs"
echo "m14c_vds = $&m14c_vds"
echo "m14c_vdsat = $&m14c_vdsat"
echo "m14c_sat = $&m14c_sat"
let m19_vgs = abs(@n.xcoa1.xm19.nsg13_hv_pmos[vgs])
let m19_vds = abs(@n.xcoa1.xm19.nsg13_hv_pmos[vds])
let m19_vdsat = abs(@n.xcoa1.xm19.nsg13_hv_pmos[vdss])
let m19_vth = abs(@n.xcoa1.xm19.nsg13_hv_pmos[vth])
let m19_sat = m19_vds - m19_vdsat
echo "m19_vgs = $&m19_vgs"
echo "m19_vds = $&m19_vds"
echo "m19_vdsat = $&m19_vdsat"
echo "m19_sat = $&m19_sat"
let m19c_vgs = abs(@n.xcoa1.xm19c.nsg13_hv_pmos[vgs])
let m19c_vds = abs(@n.xcoa1.xm19c.nsg13_hv_pmos[vds])
let m19c_vdsat = abs(@n.xcoa1.xm19c.nsg13_hv_pmos[vdss])
let m19c_vth = abs(@n.xcoa1.xm19c.nsg13_hv_pmos[vth])
let m19c_sat = m19c_vds - m19c_vdsat
echo "m19c_vgs = $&m19c_vgs"
echo "m19c_vds = $&m19c_vds"
echo "m19c_vdsat = $&m19c_vdsat"
echo "m19c_sat = $&m19c_sat"
let m20_vgs = abs(@n.xcoa1.xm20.nsg13_hv_nmos[vgs])
let m20_vds = abs(@n.xcoa1.xm20.nsg13_hv_nmos[vds])
let m20_vdsat = abs(@n.xcoa1.xm20.nsg13_hv_nmos[vdss])
let m20_vth = abs(@n.xcoa1.xm20.nsg13_hv_nmos[vth])
let m20_sat = m20_vds - m20_vdsat
echo "m20_vgs = $&m20_vgs"
echo "m20_vds = $&m20_vds"
echo "m20_vdsat = $&m20_vdsat"
echo "m20_sat = $&m20_sat"
let m20c_vgs = abs(@n.xcoa1.xm20c.nsg13_hv_nmos[vgs])
let m20c_vds = abs(@n.xcoa1.xm20c.nsg13_hv_nmos[vds])
let m20c_vdsat = abs(@n.xcoa1.xm20c.nsg13_hv_nmos[vdss])
let m20c_vth = abs(@n.xcoa1.xm20c.nsg13_hv_nmos[vth])
let m20c_sat = m20c_vds - m20c_vdsat
echo "m20c_vgs = $&m20c_vgs"
echo "m20c_vds = $&m20c_vds"
echo "m20c_vdsat = $&m20c_vdsat"
echo "m20c_sat = $&m20c_sat"
let mfn1_vgs = abs(@n.xcoa1.xmfn1.nsg13_hv_nmos[vgs])
let mfn1_vds = abs(@n.xcoa1.xmfn1.nsg13_hv_nmos[vds])
let mfn1_vdsat = abs(@n.xcoa1.xmfn1.nsg13_hv_nmos[vdss])
let mfn1_vth = abs(@n.xcoa1.xmfn1.nsg13_hv_nmos[vth])
let mfn1_sat = mfn1_vds - mfn1_vdsat
echo "mfn1_vgs = $&mfn1_vgs"
echo "mfn1_vds = $&mfn1_vds"
echo "mfn1_vdsat = $&mfn1_vdsat"
echo "mfn1_sat = $&mfn1_sat"
let mfp1_vgs = abs(@n.xcoa1.xmfp1.nsg13_hv_pmos[vgs])
let mfp1_vds = abs(@n.xcoa1.xmfp1.nsg13_hv_pmos[vds])
let mfp1_vdsat = abs(@n.xcoa1.xmfp1.nsg13_hv_pmos[vdss])
let mfp1_vth = abs(@n.xcoa1.xmfp1.nsg13_hv_pmos[vth])
let mfp1_sat = mfp1_vds - mfp1_vdsat
echo "mfp1_vgs = $&mfp1_vgs"
echo "mfp1_vds = $&mfp1_vds"
echo "mfp1_vdsat = $&mfp1_vdsat"
echo "mfp1_sat = $&mfp1_sat"
* IR drops of the Z-mirror degeneration
let irp = v(vdd) - v(xcoa1.sp1)
let irn = v(xcoa1.sn1)
echo "ir_zp = $&irp"
echo "ir_zn = $&irn"
* stacks hung from Y: up, VSG(MPA) + Vdsat(MPSA); down, VGS(MNB) + Vdsat(MNSBC) + Vdsat(MNSB)
let hr_y_up = v(vdd) - v(vcm) - mpa_vgs - mpsa_vdsat
let hr_y_dn = v(vcm) - mnb_vgs - mnsbc_vdsat - mnsb_vdsat
echo "hr_y_up = $&hr_y_up"
echo "hr_y_dn = $&hr_y_dn"
* stacks hung from X: up, Vdsat(MNX) + VSG(MZP1) + IR (the wide-swing input side stands at VDD - IR - VSG)
let hr_x_up = v(vdd) - v(x) - mnx_vdsat - mzp1_vgs - irp
let hr_x_dn = v(x) - mpx_vdsat - mzn1_vgs - irn
echo "hr_x_up = $&hr_x_up"
echo "hr_x_dn = $&hr_x_dn"
* Z: each mirror output (IR + main + cascode) under the output pair's VGS
let hr_zp = v(xcoa1.zp) - (v(vdd) - irp - mzp2_vdsat - mzp2c_vdsat)
let hr_zp = -hr_zp
let hr_zn = v(xcoa1.zn) - irn - mzn2_vdsat - mzn2c_vdsat
echo "hr_zp = $&hr_zp"
echo "hr_zn = $&hr_zn"
* outputs at VCM +- 0.6 V: up, VSD(M19) + Vdsat(M19C); down, VDS(M20) + Vdsat(M20C); OUTP at VRET
let hr_outn_up = v(vdd) - (v(vcm) + 0.6) - m19_vds - m19c_vdsat
let hr_outn_dn = (v(vcm) - 0.6) - m20_vds - m20c_vdsat
let hr_outp_up = v(vdd) - v(outp) - m13_vds - m13c_vdsat
let hr_outp_dn = v(outp) - m14_vds - m14c_vdsat
echo "hr_outn_up = $&hr_outn_up"
echo "hr_outn_dn = $&hr_outn_dn"
echo "hr_outp_up = $&hr_outp_up"
echo "hr_outp_dn = $&hr_outp_dn"
* transconductor: VSG(M13) + VDS(floating pair MFN1) + VGS(M14) spans the rails; the check is
* VTn + |VTp| + 2 Vov + Vdsat(floating/cascode) + 0.3 V <= VDD
let tl_vtn = m14_vth
let tl_vtp = m13_vth
let tl_vovn = m14_vgs - m14_vth
let tl_vovp = m13_vgs - m13_vth
let tl_vdsat = mfn1_vdsat
let tl_stack = tl_vtn + tl_vtp + tl_vovn + tl_vovp + tl_vdsat + 0.3
let hr_tl = v(vdd) - tl_stack
echo "tl_vtn = $&tl_vtn"
echo "tl_vtp = $&tl_vtp"
echo "tl_vovn = $&tl_vovn"
echo "tl_vovp = $&tl_vovp"
echo "tl_vdsat = $&tl_vdsat"
echo "tl_stack_v = $&tl_stack"
echo "hr_tl = $&hr_tl"
.endc
.end
