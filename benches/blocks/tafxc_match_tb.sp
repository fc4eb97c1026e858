* tafxc receiver bias and gain match, P0 held

.include ../../spice/tafxc_core.spice
.include ../../spice/tafxc_top.spice
.include ../adc.cir

* supply, bias and mode
vdd vdd 0 {vdd}
ibias vdd ibias 50u
vmode mode 0 {vdd}

* reset held, clock still
vrst rst_n 0 0
vclkp clkps 0 {vdd}
rclkp clkps clkp 50
vclkn clkns 0 0
rclkn clkns clkn 50

* 50 ohm port through a DC block
vrf rfsrc 0 dc 0 ac 1
rsrc rfsrc rfblk 50
cblk rfblk rfin 100n

xdut vdd 0 rfin clkp clkn ibias mode rst_n o1ip o1in o1qp o1qn o2ip o2in o2qp o2qn tafxc_top
xadc1i o1ip o1in 0 tafxc_adc
xadc1q o1qp o1qn 0 tafxc_adc
xadc2i o2ip o2in 0 tafxc_adc
xadc2q o2qp o2qn 0 tafxc_adc

.control
set num_threads=1
save v(rfin) v(rfsrc) v(xdut.xcore.xlnta1.rfp) v(xdut.xcore.xlnta1.rfn) v(xdut.xcore.xlnta2.rfp) v(xdut.xcore.xlnta2.rfn) v(xdut.xcore.rf1p) v(xdut.xcore.rf1n) v(xdut.xcore.rf2p) v(xdut.xcore.rf2n) v(o1ip) v(o1in) v(o2ip) v(o2in)
+ @n.xdut.xcore.xlnta1.xm1.nsg13_lv_nmos[ids] @n.xdut.xcore.xlnta2.xm1.nsg13_lv_nmos[ids]
+ @n.xdut.xcore.xlnta1.xm14.nsg13_lv_nmos[ids] @n.xdut.xcore.xlnta2.xm14.nsg13_lv_nmos[ids]
+ @n.xdut.xcore.xlnta1.xm1.nsg13_lv_nmos[gm] @n.xdut.xcore.xlnta2.xm1.nsg13_lv_nmos[gm]
+ @n.xdut.xcore.xlnta1.xm14.nsg13_lv_nmos[gm] @n.xdut.xcore.xlnta2.xm14.nsg13_lv_nmos[gm]
+ @n.xdut.xcore.xlnta1.xm17a.nsg13_lv_pmos[gm] @n.xdut.xcore.xlnta1.xm17b.nsg13_lv_pmos[gm] @n.xdut.xcore.xlnta1.xm17c.nsg13_lv_pmos[gm] @n.xdut.xcore.xlnta1.xm17d.nsg13_lv_pmos[gm] @n.xdut.xcore.xlnta1.xm17e.nsg13_lv_pmos[gm] @n.xdut.xcore.xlnta1.xm17f.nsg13_lv_pmos[gm] @n.xdut.xcore.xlnta1.xm17g.nsg13_lv_pmos[gm] @n.xdut.xcore.xlnta1.xm17h.nsg13_lv_pmos[gm]
+ @n.xdut.xcore.xlnta2.xm17a.nsg13_lv_pmos[gm] @n.xdut.xcore.xlnta2.xm17b.nsg13_lv_pmos[gm] @n.xdut.xcore.xlnta2.xm17c.nsg13_lv_pmos[gm] @n.xdut.xcore.xlnta2.xm17d.nsg13_lv_pmos[gm] @n.xdut.xcore.xlnta2.xm17e.nsg13_lv_pmos[gm] @n.xdut.xcore.xlnta2.xm17f.nsg13_lv_pmos[gm] @n.xdut.xcore.xlnta2.xm17g.nsg13_lv_pmos[gm] @n.xdut.xcore.xlnta2.xm17h.nsg13_lv_pmos[gm]
op

* print the bias currents of both receivers
let icg1 = @n.xdut.xcore.xlnta1.xm1.nsg13_lv_nmos[ids] * 1e3
let icg2 = @n.xdut.xcore.xlnta2.xm1.nsg13_lv_nmos[ids] * 1e3
let ics1 = @n.xdut.xcore.xlnta1.xm14.nsg13_lv_nmos[ids] * 1e3
let ics2 = @n.xdut.xcore.xlnta2.xm14.nsg13_lv_nmos[ids] * 1e3
let gmcg1 = @n.xdut.xcore.xlnta1.xm1.nsg13_lv_nmos[gm] * 1e3
let gmcg2 = @n.xdut.xcore.xlnta2.xm1.nsg13_lv_nmos[gm] * 1e3
let gmp1 = @n.xdut.xcore.xlnta1.xm17a.nsg13_lv_pmos[gm] + @n.xdut.xcore.xlnta1.xm17b.nsg13_lv_pmos[gm] + @n.xdut.xcore.xlnta1.xm17c.nsg13_lv_pmos[gm] + @n.xdut.xcore.xlnta1.xm17d.nsg13_lv_pmos[gm] + @n.xdut.xcore.xlnta1.xm17e.nsg13_lv_pmos[gm] + @n.xdut.xcore.xlnta1.xm17f.nsg13_lv_pmos[gm] + @n.xdut.xcore.xlnta1.xm17g.nsg13_lv_pmos[gm] + @n.xdut.xcore.xlnta1.xm17h.nsg13_lv_pmos[gm]
let gmcs1 = (@n.xdut.xcore.xlnta1.xm14.nsg13_lv_nmos[gm] + gmp1) * 1e3
let gmp2 = @n.xdut.xcore.xlnta2.xm17a.nsg13_lv_pmos[gm] + @n.xdut.xcore.xlnta2.xm17b.nsg13_lv_pmos[gm] + @n.xdut.xcore.xlnta2.xm17c.nsg13_lv_pmos[gm] + @n.xdut.xcore.xlnta2.xm17d.nsg13_lv_pmos[gm] + @n.xdut.xcore.xlnta2.xm17e.nsg13_lv_pmos[gm] + @n.xdut.xcore.xlnta2.xm17f.nsg13_lv_pmos[gm] + @n.xdut.xcore.xlnta2.xm17g.nsg13_lv_pmos[gm] + @n.xdut.xcore.xlnta2.xm17h.nsg13_lv_pmos[gm]
let gmcs2 = (@n.xdut.xcore.xlnta2.xm14.nsg13_lv_nmos[gm] + gmp2) * 1e3
let dcg = 100 * (icg1 - icg2) / (icg1 + icg2) * 2
let dcs = 100 * (ics1 - ics2) / (ics1 + ics2) * 2
let rfin_dc = v(rfin)
let rf1p_dc = v(xdut.xcore.xlnta1.rfp)
let rf1n_dc = v(xdut.xcore.xlnta1.rfn)
let rf2p_dc = v(xdut.xcore.xlnta2.rfp)
let rf2n_dc = v(xdut.xcore.xlnta2.rfn)
echo "icg1_ma = $&icg1"
echo "icg2_ma = $&icg2"
echo "ics1_ma = $&ics1"
echo "ics2_ma = $&ics2"
echo "gm_cg1_ms = $&gmcg1"
echo "gm_cg2_ms = $&gmcg2"
echo "gm_cs1_ms = $&gmcs1"
echo "gm_cs2_ms = $&gmcs2"
echo "icg_diff_pct = $&dcg"
echo "ics_diff_pct = $&dcs"
echo "rfin_dc_v = $&rfin_dc"
echo "rf1p_dc_v = $&rf1p_dc"
echo "rf1n_dc_v = $&rf1n_dc"
echo "rf2p_dc_v = $&rf2p_dc"
echo "rf2n_dc_v = $&rf2n_dc"

* held-phase gain from the available input to each LNTA's differential output
ac lin 1 510e6 510e6
let vavail = v(rfsrc) / 2
let g1 = db((v(xdut.xcore.rf1p) - v(xdut.xcore.rf1n)) / vavail)
let g2 = db((v(xdut.xcore.rf2p) - v(xdut.xcore.rf2n)) / vavail)
let gd = g1 - g2
echo "held_gain1_db = $&g1"
echo "held_gain2_db = $&g2"
echo "held_gain_diff_db = $&gd"
.endc
.end
