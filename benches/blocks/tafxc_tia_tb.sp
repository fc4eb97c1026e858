tafxc_tia block bench
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../build/tafxc_tia.spice
.param vdd=1.2
.temp 27
* KLU breaks .noise, so the sparse solver is kept for the whole run
.options sparse

* supply and bias sink
vdd vdd 0 {vdd}
ibias itia 0 50u
cbias itia 0 0.1p
xtia vdd 0 inp inn outp outn itia tafxc_tia

* mixer side: LNTA current, 10 pF coupling, switch, switch capacitance
isp1 0 sp dc 0 ac 0.5 sin(0 50u 20meg)
isp2 0 sp dc 0 ac 0 sin(0 55u 30meg)
rop sp 0 3k noisy=0
ccp sp mp 10p
rswp mp np 20 noisy=0
vap np inp 0
csp inp 0 0.2p
isn1 0 sn dc 0 ac 0.5 180 sin(0 -50u 20meg)
isn2 0 sn dc 0 ac 0 sin(0 -55u 30meg)
ron sn 0 3k noisy=0
ccn sn mn 10p
rswn mn nn 20 noisy=0
van nn inn 0
csn inn 0 0.2p

* noiseless common-mode probes
ecmi1 cmi_half 0 inp 0 0.5
ecmi2 cmi cmi_half inn 0 0.5
ecmo1 cmo_half 0 outp 0 0.5
ecmo2 cmo cmo_half outn 0 0.5

* ADC input model
rlp outp lp 50
clp lp 0 2p
rln outn ln 50
cln ln 0 2p
rld outp outn 5k

* Loop breaks. Each loop is opened in series with a feedback element (Rf with Cf for the
* differential loop, the sense resistor with its capacitor for the common-mode loop). The
* series voltage injection is applied as its Norton equivalent: a replica of the element,
* driven by the injection source, and current-controlled sources that copy its current
* into the cell. The replicas must keep the sizes of XRF1/XCF1 and XRS1/XCS1.
vinf rfa 0 dc 0 ac 0
xrfr rfa rfb 0 rppd w=3u l=11.29u m=1 b=0
xcfr rfa rfb cap_cmim w=51.5u l=51.5u m=1
vmf rfb 0 0
ff1 outn inp vmf 0.5
ff2 outp inn vmf -0.5
ijd1 0 outn dc 0 ac 0
ijd2 0 outp dc 0 ac 0
vinc rsa 0 dc 0 ac 0
xrsr rsa rsb 0 rppd w=1u l=38.42u m=1 b=0
xcsr rsa rsb cap_cmim w=14.09u l=14.09u m=1
vmc rsb 0 0
fc1 outp xtia.cms vmc 0.5
fc2 outn xtia.cms vmc 0.5
ijc1 0 outp dc 0 ac 0
ijc2 0 outn dc 0 ac 0

.control
set num_threads=1

* operating point
op
let vout_cm = (v(outp)+v(outn))/2
let vin_cm = (v(inp)+v(inn))/2
let idd_ma = -i(vdd)*1000
let tail_vds = v(vdd)-v(xtia.tail)
echo "vout_cm = $&vout_cm"
echo "vin_cm = $&vin_cm"
echo "idd_ma = $&idd_ma"
echo "tail_vds = $&tail_vds"

* transimpedance against the differential pin current, and the in-circuit open-loop gain
ac dec 40 100k 10g
let vd = v(outp)-v(outn)
let id = i(vap)-i(van)
let zt = db(vd/id)
meas ac zt_db find zt at=10e6
meas ac zt_low find zt at=1e6
let zt_edge = zt_low-3
meas ac f3db_hz when zt=zt_edge fall=1
let f3db_mhz = f3db_hz/1e6
let aol = vd/(v(inp)-v(inn))
let aol_product = mag(aol)*frequency
meas ac gbw_hz find aol_product at=30e6
meas ac ugf_hz when aol_product=frequency fall=1
let gbw_mhz = gbw_hz/1e6
let ugf_mhz = ugf_hz/1e6
echo "f3db_mhz = $&f3db_mhz"
echo "gbw_mhz = $&gbw_mhz"
echo "ugf_mhz = $&ugf_mhz"

* differential loop, Middlebrook double injection: voltage run
alter @isp1[acmag]=0
alter @isn1[acmag]=0
alter @vinf[acmag]=1
ac dec 40 100k 10g
let va = v(outn)-v(outp)
let tv = -va/(va+1)
let yf = i(vmf)

* differential loop: current run
alter @vinf[acmag]=0
alter @ijd1[acmag]=0.5
alter @ijd2[acmag]=-0.5
ac dec 40 100k 10g
let yf = ac2.yf
let ib = (v(outn)-v(inp))*yf-(v(outp)-v(inn))*yf
let ti = (1-ib)/ib
let tdm = (ac2.tv*ti-1)/(ac2.tv+ti+2)
let tdm_db = db(tdm)
let tdm_ph = 180/pi*cph(tdm)
meas ac lg30_db find tdm_db at=30e6
meas ac fc_dm_hz when tdm_db=0 fall=1
meas ac ph_dm find tdm_ph when tdm_db=0 fall=1
let pm_dm_deg = 180+ph_dm
* wrap into -180 to 180 degrees, since the unwrapped phase can start a turn away
if pm_dm_deg gt 180
  let pm_dm_deg = pm_dm_deg-360
end
echo "pm_dm_deg = $&pm_dm_deg"
alter @ijd1[acmag]=0
alter @ijd2[acmag]=0

* common-mode loop: voltage run
alter @vinc[acmag]=1
ac dec 40 100k 10g
let va = v(outp)+v(outn)
let tv = -va/(va+1)
let ys = i(vmc)

* common-mode loop: current run
alter @vinc[acmag]=0
alter @ijc1[acmag]=0.5
alter @ijc2[acmag]=0.5
ac dec 40 100k 10g
let ys = ac4.ys
let ib = (v(outp)-v(xtia.cms))*ys+(v(outn)-v(xtia.cms))*ys
let ti = (1-ib)/ib
let tcm = (ac4.tv*ti-1)/(ac4.tv+ti+2)
let tcm_db = db(tcm)
let tcm_ph = 180/pi*cph(tcm)
meas ac lgcm_dc_db find tcm_db at=1e5
meas ac fc_cm_hz when tcm_db=0 fall=1
meas ac ph_cm find tcm_ph when tcm_db=0 fall=1
let pm_cm_deg = 180+ph_cm
* wrap into -180 to 180 degrees, since the unwrapped phase can start a turn away
if pm_cm_deg gt 180
  let pm_cm_deg = pm_cm_deg-360
end
echo "pm_cm_deg = $&pm_cm_deg"
alter @ijc1[acmag]=0
alter @ijc2[acmag]=0

* Noise. The replica resistors are noisy, so their copies are switched off first.
alter @ff1[gain]=0
alter @ff2[gain]=0
alter @fc1[gain]=0
alter @fc2[gain]=0
alter @isp1[acmag]=0.5
alter @isn1[acmag]=0.5
noise v(outp,outn) isp1 dec 10 1e6 1e8
setplot previous
let on10 = onoise_spectrum[10]
let in_pa_rthz = on10/10^(ac1.zt_db/20)*1e12
echo "in_pa_rthz = $&in_pa_rthz"

* common-mode noise at the inputs, which the held-phase estimate carries to RFIN
noise v(cmi) isp1 dec 10 1e6 1e8
setplot previous
let cmi_nv_rthz = onoise_spectrum[10]*1e9
echo "cmi_nv_rthz = $&cmi_nv_rthz"

* two tones at 20 and 30 MHz, IM3 at 10 MHz over a 1 us Hann window
tran 0.25n 1.2u 0 0.25n
let vdt = v(outp)-v(outn)
linearize vdt
let t0 = 200n
let tw = 1u
let win = (time ge t0)*0.5*(1-cos(2*pi*(time-t0)/tw))
let nw = mean(win)
let c10 = mean(vdt*win*cos(2*pi*10e6*time))/nw
let s10 = mean(vdt*win*sin(2*pi*10e6*time))/nw
let c20 = mean(vdt*win*cos(2*pi*20e6*time))/nw
let s20 = mean(vdt*win*sin(2*pi*20e6*time))/nw
let c30 = mean(vdt*win*cos(2*pi*30e6*time))/nw
let s30 = mean(vdt*win*sin(2*pi*30e6*time))/nw
let a10 = 2*sqrt(c10^2+s10^2)
let a20 = 2*sqrt(c20^2+s20^2)
let a30 = 2*sqrt(c30^2+s30^2)
let im3_dbc = db(a10/((a20+a30)/2))
let tone20_mv = a20*1000
let tone30_mv = a30*1000

* figures
echo "zt_db = $&ac1.zt_db"
echo "lg30_db = $&ac3.lg30_db"
let fc_dm_mhz = ac3.fc_dm_hz/1e6
let fc_cm_mhz = ac5.fc_cm_hz/1e6
echo "fc_dm_mhz = $&fc_dm_mhz"
echo "fc_cm_mhz = $&fc_cm_mhz"
echo "lgcm_dc_db = $&ac5.lgcm_dc_db"
echo "tone20_mv = $&tone20_mv"
echo "tone30_mv = $&tone30_mv"
echo "im3_dbc = $&im3_dbc"
.endc
.end
