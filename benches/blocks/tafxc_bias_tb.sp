tafxc_bias block bench

* select the corner
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.temp 27

.include ../../build/tafxc_bias.spice

* ramp the supplies from 0 V in 1 us for the start-up run
* The operating point uses their DC value.
Vdd vdd 0 DC {vdd} PWL(0 0 1u {vdd})
Vddl vddl 0 DC {vdd} PWL(0 0 1u {vdd})

* push the reference current into IBIAS
Ibias 0 ibias 50u

Xbias vdd 0 ibias igm1 igm2 iea1 iea2 t1i t1q t2i t2q tafxc_bias

* load each IGM with four 5/0.13 units and each IEA with a diode near 0.5 V
Vmg1 igm1 gd1 0
Vmg2 igm2 gd2 0
Xg1 gd1 gd1 0 0 sg13_lv_nmos w=20u l=0.13u ng=4 as=5.1e-12 ad=3.4e-12 ps=30.7u pd=20.4u
Xg2 gd2 gd2 0 0 sg13_lv_nmos w=20u l=0.13u ng=4 as=5.1e-12 ad=3.4e-12 ps=30.7u pd=20.4u
Vme1 iea1 ed1 0
Vme2 iea2 ed2 0
Xe1 ed1 ed1 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68u pd=8.68u
Xe2 ed2 ed2 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68u pd=8.68u

* load each TIA sink with a PMOS diode from the supply
Vmt1 td1 t1i 0
Vmt2 td2 t1q 0
Vmt3 td3 t2i 0
Vmt4 td4 t2q 0
Xt1 td1 td1 vddl vddl sg13_lv_pmos w=10u l=1u ng=2 as=2.6e-12 ad=1.9e-12 ps=14.1u pd=11.4u
Xt2 td2 td2 vddl vddl sg13_lv_pmos w=10u l=1u ng=2 as=2.6e-12 ad=1.9e-12 ps=14.1u pd=11.4u
Xt3 td3 td3 vddl vddl sg13_lv_pmos w=10u l=1u ng=2 as=2.6e-12 ad=1.9e-12 ps=14.1u pd=11.4u
Xt4 td4 td4 vddl vddl sg13_lv_pmos w=10u l=1u ng=2 as=2.6e-12 ad=1.9e-12 ps=14.1u pd=11.4u

.options method=gear reltol=1e-4

.control
set num_threads=1

* measure the operating point
op
echo "tafxc_bias: operating point"
let igm_ua = 1e6*i(vmg1)
let igm2_ua = 1e6*i(vmg2)
let gm_unit_ms = 1e3*@n.xg1.nsg13_lv_nmos[gm]
let iea_ua = 1e6*i(vme1)
let iea2_ua = 1e6*i(vme2)
let itia_ua = 1e6*i(vmt1)
let itia2_ua = 1e6*i(vmt2)
let itia3_ua = 1e6*i(vmt3)
let itia4_ua = 1e6*i(vmt4)
let v_igm = v(igm1)
let v_iea = v(iea1)
let v_itia = v(t1i)
let idd_ma = 1e3*(-i(vdd) - i(vmg1) - i(vmg2) - i(vme1) - i(vme2))
print igm_ua igm2_ua gm_unit_ms iea_ua iea2_ua itia_ua itia2_ua itia3_ua itia4_ua v_igm v_iea v_itia idd_ma
let igm_op = igm_ua
let iea_op = iea_ua

* start up from a supply ramp
echo "tafxc_bias: start-up from 0 V"
tran 2n 4u 0 5n
meas tran igm_end find i(vmg1) at=4u
meas tran iea_end find i(vme1) at=4u
let err_igm_pct = 100*abs(1e6*igm_end - op1.igm_op)/op1.igm_op
let err_iea_pct = 100*abs(1e6*iea_end - op1.iea_op)/op1.iea_op
let error_pct = err_igm_pct
if err_iea_pct gt error_pct
  let error_pct = err_iea_pct
end
meas tran t_settle when i(vmg1)=0.95*op1.igm_op*1e-6 rise=1
print err_igm_pct err_iea_pct error_pct t_settle
.endc
.end
