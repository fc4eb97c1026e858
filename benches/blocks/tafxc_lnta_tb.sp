* tafxc LNTA pair bench

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vsupply=1.2

.include ../../build/tafxc_lnta.spice
.include ../../build/tafxc_mixer.spice
.include ../../spice/tafxc_core.spice

* drive supply, mode and bias currents
vdd vdd 0 {vsupply}
vmode mode 0 {vsupply}
igm1 vdd igm1 200u
igm2 vdd igm2 200u
iea1 vdd iea1 50u
iea2 vdd iea2 50u

* hold P0 on in both receivers
vp0_1 p0_1 0 {vsupply}
vp90_1 p90_1 0 0
vp180_1 p180_1 0 0
vp270_1 p270_1 0 0
vp0_2 p0_2 0 {vsupply}
vp90_2 p90_2 0 0
vp180_2 p180_2 0 0
vp270_2 p270_2 0 0

* feed RFIN from 50 ohm through a DC block
vs src 0 dc 0 ac 1
rs src blk 50
cblk blk rfsense 1n
vin rfsense rfin 0

xcore vdd 0 rfin mode igm1 igm2 iea1 iea2 p0_1 p90_1 p180_1 p270_1 p0_2 p90_2 p180_2 p270_2
+ i1p i1n q1p q1n i2p i2n q2p q2n tafxc_core

* load each mixer output with a TIA input model
* Rf to the 0.5 V output and 2.5k to VSS set 0.35 V. The virtual ground is 25 ohm through 1 uF to a quiet 0.35 V node.
vcm vcm 0 0.35
vout tiaout 0 0.5
.subckt tiain in tiaout vcm
rf in tiaout 1.1k
rb in 0 2.5k
rg in g 25
vam g c 0
cg c vcm 1u
.ends tiain
xt1 i1p tiaout vcm tiain
xt2 i1n tiaout vcm tiain
xt3 q1p tiaout vcm tiain
xt4 q1n tiaout vcm tiain
xt5 i2p tiaout vcm tiain
xt6 i2n tiaout vcm tiain
xt7 q2p tiaout vcm tiain
xt8 q2n tiaout vcm tiain

* inject a test current across the drain and source of receiver 1's CG
* The internal node name holds only for the flattened schematic netlist.
iinj xcore.xlnta1.rfp rfin dc 0 ac 0

.control
set num_threads=1
save v(rfin) v(xcore.xlnta1.rfp) v(xcore.xlnta1.rfn) v(xcore.xlnta2.rfp) v(xcore.xlnta2.rfn) v(xcore.xlnta1.gcg) i(vdd) i(vin)
+ i(v.xt1.vam) i(v.xt2.vam) i(v.xt5.vam) i(v.xt6.vam) v(xcore.xlnta1.csp_g) v(xcore.xlnta1.eap_g)
+ @n.xcore.xlnta1.xm1.nsg13_lv_nmos[gm] @n.xcore.xlnta1.xm14.nsg13_lv_nmos[gm] @n.xcore.xlnta1.xm17a.nsg13_lv_pmos[gm] @n.xcore.xlnta1.xm17b.nsg13_lv_pmos[gm] @n.xcore.xlnta1.xm17c.nsg13_lv_pmos[gm] @n.xcore.xlnta1.xm17d.nsg13_lv_pmos[gm] @n.xcore.xlnta1.xm17e.nsg13_lv_pmos[gm] @n.xcore.xlnta1.xm17f.nsg13_lv_pmos[gm] @n.xcore.xlnta1.xm17g.nsg13_lv_pmos[gm] @n.xcore.xlnta1.xm17h.nsg13_lv_pmos[gm]
+ @n.xcore.xlnta1.xm1.nsg13_lv_nmos[gmb] @n.xcore.xlnta1.xm1.nsg13_lv_nmos[ids] @n.xcore.xlnta1.xm14.nsg13_lv_nmos[ids]

* print the operating point
op
let idd_ma = -i(vdd) * 1e3
let lnta_ma = idd_ma / 2
let gm_cg_ms = @n.xcore.xlnta1.xm1.nsg13_lv_nmos[gm] * 1e3
let gmb_cg_ms = @n.xcore.xlnta1.xm1.nsg13_lv_nmos[gmb] * 1e3
let gm_csp = @n.xcore.xlnta1.xm17a.nsg13_lv_pmos[gm] + @n.xcore.xlnta1.xm17b.nsg13_lv_pmos[gm] + @n.xcore.xlnta1.xm17c.nsg13_lv_pmos[gm] + @n.xcore.xlnta1.xm17d.nsg13_lv_pmos[gm] + @n.xcore.xlnta1.xm17e.nsg13_lv_pmos[gm] + @n.xcore.xlnta1.xm17f.nsg13_lv_pmos[gm] + @n.xcore.xlnta1.xm17g.nsg13_lv_pmos[gm] + @n.xcore.xlnta1.xm17h.nsg13_lv_pmos[gm]
let gm_cs_ms = (@n.xcore.xlnta1.xm14.nsg13_lv_nmos[gm] + gm_csp) * 1e3
let i_cg_ma = @n.xcore.xlnta1.xm1.nsg13_lv_nmos[ids] * 1e3
let i_cs_ma = @n.xcore.xlnta1.xm14.nsg13_lv_nmos[ids] * 1e3
let v_rfin = v(rfin)
let v_rfp = v(xcore.xlnta1.rfp)
let v_rfn = v(xcore.xlnta1.rfn)
let v_rfp2 = v(xcore.xlnta2.rfp)
let v_rfn2 = v(xcore.xlnta2.rfn)
let v_gcg = v(xcore.xlnta1.gcg)
let v_cspg = v(xcore.xlnta1.csp_g)
let v_loadg = v(xcore.xlnta1.eap_g)
print lnta_ma i_cg_ma i_cs_ma gm_cg_ms gmb_cg_ms gm_cs_ms v_rfin v_rfp v_rfn v_rfp2 v_rfn2 v_gcg v_cspg v_loadg

* measure the input match with both receivers on
ac dec 40 100e6 1e9
let zin = v(rfin) / i(vin)
let s11 = (zin - 50) / (zin + 50)
let s11db = db(s11)
meas ac s11_db max s11db
let rzin = real(zin)
meas ac rin_100meg find rzin at=100e6
let crf = imag(1 / zin) / (2 * pi * frequency) * 1e12
meas ac c_rfin_pf find crf at=1e9

* measure the transconductance to the TIA inputs at 510 MHz
ac lin 1 510e6 510e6
let ione = i(v.xt1.vam) - i(v.xt2.vam)
let itwo = i(v.xt5.vam) - i(v.xt6.vam)
let gm_rx_ms = mag(ione / v(rfin)) * 1e3
let gm_rx2_ms = mag(itwo / v(rfin)) * 1e3
print gm_rx_ms gm_rx2_ms

* compare the CG noise reaching each receiver's output
alter vs acmag=0
alter iinj acmag=1
ac lin 1 510e6 510e6
let ione = i(v.xt1.vam) - i(v.xt2.vam)
let itwo = i(v.xt5.vam) - i(v.xt6.vam)
let cg_own_db = db(ione)
let cg_other_db = db(itwo)
let cg_cancel_db = db(itwo) - db(ione)
let cg_phase_deg = (cph(itwo) - cph(ione)) * 180 / pi
print cg_own_db cg_other_db cg_cancel_db cg_phase_deg
.endc
.end
