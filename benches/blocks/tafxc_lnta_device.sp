* tafxc LNTA device noise and speed

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.temp 27

* bias each device as in the pair bench at typical
.param vs_cg=0.484 vg_cg=0.962 vd_cg=0.624
.param vg_csn=0.574 vd_csn=0.272
.param vdd=1.2 vg_csp=0.493 vd_csp=0.857
.param vg_tail=0.855

* common gate, W 150u L 0.2u as 30 fingers
vgcg gcg 0 {vg_cg} ac 1
vscg scg 0 {vs_cg}
vdcg dcg 0 {vd_cg}
xcg dcg gcg scg 0 sg13_lv_nmos w=150u l=0.2u ng=30
hcg ocg 0 vdcg 1

* common source NMOS, W 200u as 40 fingers
vgcsn gcsn 0 {vg_csn} ac 1
vdcsn dcsn 0 {vd_csn}
xcsn dcsn gcsn 0 0 sg13_lv_nmos w=200u l=0.13u ng=40
hcsn ocsn 0 vdcsn 1

* common source PMOS, eight 22.5u units at L 0.2u taken as one device
vsup sup 0 {vdd}
vgcsp gcsp 0 {vg_csp} ac 1
vdcsp dcsp 0 {vd_csp}
xcsp dcsp gcsp sup sup sg13_lv_pmos w=180u l=0.2u ng=36
hcsp ocsp 0 vdcsp 1

* CG tail with its degeneration, drain at RFIN
vgtl gtl 0 {vg_tail} ac 1
vdtl dtl 0 {vs_cg}
xtl dtl gtl stl 0 sg13_lv_nmos w=20u l=1u ng=4
xrtl stl 0 0 rppd w=9u l=10.2u m=1 b=0
htl otl 0 vdtl 1

* mixer switch on, gate at the supply, source and drain at the TIA common mode
vgsw gsw 0 {vdd}
vssw ssw 0 0.35
vdsw dsw 0 0.351
xsw dsw gsw ssw 0 sg13_lv_nmos w=144u l=0.13u ng=72

.control
set num_threads=1
op
let kt4 = 4 * 1.380649e-23 * (273.15 + 27)
let gm_cg = @n.xcg.nsg13_lv_nmos[gm]
let gm_csn = @n.xcsn.nsg13_lv_nmos[gm]
let gm_csp = @n.xcsp.nsg13_lv_pmos[gm]
let cgg_cg = @n.xcg.nsg13_lv_nmos[cgg] + @n.xcg.nsg13_lv_nmos[cgsol] + @n.xcg.nsg13_lv_nmos[cgdol]
let cgg_csn = @n.xcsn.nsg13_lv_nmos[cgg] + @n.xcsn.nsg13_lv_nmos[cgsol] + @n.xcsn.nsg13_lv_nmos[cgdol]
let cgg_csp = @n.xcsp.nsg13_lv_pmos[cgg] + @n.xcsp.nsg13_lv_pmos[cgsol] + @n.xcsp.nsg13_lv_pmos[cgdol]
let id_cg_ma = @n.xcg.nsg13_lv_nmos[ids] * 1e3
let id_csn_ma = @n.xcsn.nsg13_lv_nmos[ids] * 1e3
let id_csp_ma = @n.xcsp.nsg13_lv_pmos[ids] * 1e3
let ft_cg_ghz = gm_cg / (2 * pi * cgg_cg) * 1e-9
let ft_csn_ghz = gm_csn / (2 * pi * cgg_csn) * 1e-9
let ft_csp_ghz = gm_csp / (2 * pi * cgg_csp) * 1e-9
let gamma_cg_op = @n.xcg.nsg13_lv_nmos[sid] / (kt4 * gm_cg)
let gamma_csn_op = @n.xcsn.nsg13_lv_nmos[sid] / (kt4 * gm_csn)
let gamma_csp_op = @n.xcsp.nsg13_lv_pmos[sid] / (kt4 * gm_csp)
let gm_cs = gm_csn + gm_csp
let ft_cs_ghz = gm_cs / (2 * pi * (cgg_csn + cgg_csp)) * 1e-9
let ron_ohm = 1e-3 / @n.xsw.nsg13_lv_nmos[ids]
print id_cg_ma id_csn_ma id_csp_ma ron_ohm
print ft_cg_ghz ft_csn_ghz ft_csp_ghz ft_cs_ghz
print gamma_cg_op gamma_csn_op gamma_csp_op

* read the drain current noise at 500 MHz through noiseless transresistances
noise v(ocg) vgcg lin 1 500e6 500e6
noise v(ocsn) vgcsn lin 1 500e6 500e6
noise v(ocsp) vgcsp lin 1 500e6 500e6
noise v(otl) vgtl lin 1 500e6 500e6
setplot op1
let gamma_cg = noise1.onoise_spectrum^2 / (kt4 * gm_cg)
let gamma_csn = noise2.onoise_spectrum^2 / (kt4 * gm_csn)
let gamma_csp = noise3.onoise_spectrum^2 / (kt4 * gm_csp)
let gamma_cs = (gamma_csn * gm_csn + gamma_csp * gm_csp) / gm_cs
let gn_tail_ms = noise4.onoise_spectrum^2 / kt4 * 1e3
let id_tail_ma = @n.xtl.nsg13_lv_nmos[ids] * 1e3
print gamma_cg gamma_csn gamma_csp gamma_cs
print gn_tail_ms id_tail_ma
.endc
.end
