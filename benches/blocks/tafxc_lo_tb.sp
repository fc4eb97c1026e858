tafxc_lo block bench

* select the corner
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.temp 27

.include ../../build/tafxc_lo.spice

.param fghz=2 tedge=30p trel=2n
.param fck={fghz*1e9}
.param tper={1/fck} thigh={0.5/fck-tedge}

* supply the divider and the mixer common mode
Vdd vdd 0 {vdd}
Vcm cm 0 0.35

* drive the clocks through 50 ohm and release the reset after the operating point
Vck ck_src 0 PULSE(0 {vdd} 0.2n {tedge} {tedge} {thigh} {tper})
Vckb ckb_src 0 PULSE({vdd} 0 0.2n {tedge} {tedge} {thigh} {tper})
Rck ck_src ck 50
Rckb ckb_src ckb 50
Vrst rstn 0 PULSE(0 {vdd} {trel} {tedge} {tedge} 1 2)

Xlo vdd 0 ck ckb rstn p0 p90 p180 p270 tafxc_lo

* load each phase with two mixer switch gates and wiring
.subckt swload g vss cm
Xs1 cm g cm vss sg13_lv_nmos w=144u l=0.13u ng=72 as=27.96e-12 ad=27.36e-12 ps=175.96u pd=171.36u
Xs2 cm g cm vss sg13_lv_nmos w=144u l=0.13u ng=72 as=27.96e-12 ad=27.36e-12 ps=175.96u pd=171.36u
Cw g vss 20f
.ends
Xl0 p0 0 cm swload
Xl90 p90 0 cm swload
Xl180 p180 0 cm swload
Xl270 p270 0 cm swload

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(p0) v(p90) v(p180) v(p270) i(vdd)
let vh = 0.5*@vdd[dc]

* check the reset state at the operating point
op
echo "tafxc_lo: operating point with RSTN low"
print v(p0) v(p90) v(p180) v(p270)
let rst_ok = (v(p0) gt (2*vh - 0.05)) and (v(p90) lt 0.05) and (v(p180) lt 0.05) and (v(p270) lt 0.05)
print rst_ok

* run at a 2 GHz clock
echo "tafxc_lo: transient at a 2 GHz clock"
tran 2p 30n 0 5p
let tlo = 2/2e9
let t0 = 20n

* check the reset state while the clock runs
meas tran rst_run_p0 find v(p0) at=1.9n
meas tran rst_run_p90 find v(p90) at=1.9n
meas tran rst_run_p180 find v(p180) at=1.9n
meas tran rst_run_p270 find v(p270) at=1.9n

* measure the high time and period of each phase
meas tran r0 when v(p0)=vh rise=1 td=20n
meas tran f0 when v(p0)=vh fall=1 td=r0
meas tran n0 when v(p0)=vh rise=2 td=20n
meas tran r90 when v(p90)=vh rise=1 td=20n
meas tran f90 when v(p90)=vh fall=1 td=r90
meas tran r180 when v(p180)=vh rise=1 td=20n
meas tran f180 when v(p180)=vh fall=1 td=r180
meas tran r270 when v(p270)=vh rise=1 td=20n
meas tran f270 when v(p270)=vh fall=1 td=r270
meas tran iavg avg i(vdd) from=20n to=30n
let high_p0_ps = (f0 - r0)*1e12
let high_p90_ps = (f90 - r90)*1e12
let high_p180_ps = (f180 - r180)*1e12
let high_p270_ps = (f270 - r270)*1e12
let period_ps = (n0 - r0)*1e12
let duty_p0_pct = 100*(f0 - r0)/(n0 - r0)
let duty_p90_pct = 100*(f90 - r90)/(n0 - r0)
let duty_p180_pct = 100*(f180 - r180)/(n0 - r0)
let duty_p270_pct = 100*(f270 - r270)/(n0 - r0)

* count the pulses of each phase over the last 10 LO periods
let win = time gt t0
let a0 = v(p0) gt vh
let a90 = v(p90) gt vh
let a180 = v(p180) gt vh
let a270 = v(p270) gt vh
let nt = length(a0)
let w1 = win[1,nt-1]
let e0 = (a0[1,nt-1] - a0[0,nt-2])*w1
let e90 = (a90[1,nt-1] - a90[0,nt-2])*w1
let e180 = (a180[1,nt-1] - a180[0,nt-2])*w1
let e270 = (a270[1,nt-1] - a270[0,nt-2])*w1
let pulses_p0 = mean(e0 gt 0.5)*length(e0)
let pulses_p90 = mean(e90 gt 0.5)*length(e90)
let pulses_p180 = mean(e180 gt 0.5)*length(e180)
let pulses_p270 = mean(e270 gt 0.5)*length(e270)
let lo_periods = 10n/tlo

* find the highest level that two neighbouring phases reach together
let m1 = 0.5*(v(p0) + v(p90) - abs(v(p0) - v(p90)))*win
let m2 = 0.5*(v(p90) + v(p180) - abs(v(p90) - v(p180)))*win
let m3 = 0.5*(v(p180) + v(p270) - abs(v(p180) - v(p270)))*win
let m4 = 0.5*(v(p270) + v(p0) - abs(v(p270) - v(p0)))*win
let overlap_mv = 1000*vecmax(m1)
let ov2 = 1000*vecmax(m2)
let ov3 = 1000*vecmax(m3)
let ov4 = 1000*vecmax(m4)
if ov2 gt overlap_mv
  let overlap_mv = ov2
end
if ov3 gt overlap_mv
  let overlap_mv = ov3
end
if ov4 gt overlap_mv
  let overlap_mv = ov4
end
meas tran g1 when v(p90)=vh rise=1 td=f0
meas tran g2 when v(p180)=vh rise=1 td=f90
meas tran g3 when v(p270)=vh rise=1 td=f180
meas tran g4 when v(p0)=vh rise=1 td=f270
let gap_min_ps = 1e12*(g1 - f0)
if 1e12*(g2 - f90) lt gap_min_ps
  let gap_min_ps = 1e12*(g2 - f90)
end
if 1e12*(g3 - f180) lt gap_min_ps
  let gap_min_ps = 1e12*(g3 - f180)
end
if 1e12*(g4 - f270) lt gap_min_ps
  let gap_min_ps = 1e12*(g4 - f270)
end
let idd_ma = -1000*iavg

echo "tafxc_lo: results at a 2 GHz clock"
print rst_run_p0 rst_run_p90 rst_run_p180 rst_run_p270
print period_ps high_p0_ps high_p90_ps high_p180_ps high_p270_ps
print duty_p0_pct duty_p90_pct duty_p180_pct duty_p270_pct
print lo_periods pulses_p0 pulses_p90 pulses_p180 pulses_p270
print overlap_mv gap_min_ps idd_ma

* measure the high times at a 2.2 GHz clock, the slow_hot target
echo "tafxc_lo: transient at a 2.2 GHz clock"
alterparam fghz = 2.2
reset
tran 2p 12n 0 5p
meas tran s0 when v(p0)=vh rise=1 td=8n
meas tran e0 when v(p0)=vh fall=1 td=s0
meas tran s90 when v(p90)=vh rise=1 td=8n
meas tran e90 when v(p90)=vh fall=1 td=s90
meas tran s180 when v(p180)=vh rise=1 td=8n
meas tran e180 when v(p180)=vh fall=1 td=s180
meas tran s270 when v(p270)=vh rise=1 td=8n
meas tran e270 when v(p270)=vh fall=1 td=s270
let high22_p0_ps = (e0 - s0)*1e12
let high22_p90_ps = (e90 - s90)*1e12
let high22_p180_ps = (e180 - s180)*1e12
let high22_p270_ps = (e270 - s270)*1e12
let win22 = time gt 8n
let q1 = 0.5*(v(p0) + v(p90) - abs(v(p0) - v(p90)))*win22
let q2 = 0.5*(v(p90) + v(p180) - abs(v(p90) - v(p180)))*win22
let q3 = 0.5*(v(p180) + v(p270) - abs(v(p180) - v(p270)))*win22
let q4 = 0.5*(v(p270) + v(p0) - abs(v(p270) - v(p0)))*win22
let overlap22_mv = 1000*vecmax(q1)
if 1000*vecmax(q2) gt overlap22_mv
  let overlap22_mv = 1000*vecmax(q2)
end
if 1000*vecmax(q3) gt overlap22_mv
  let overlap22_mv = 1000*vecmax(q3)
end
if 1000*vecmax(q4) gt overlap22_mv
  let overlap22_mv = 1000*vecmax(q4)
end
print high22_p0_ps high22_p90_ps high22_p180_ps high22_p270_ps overlap22_mv

* find the highest clock that still divides, with 10 ns runs
echo "tafxc_lo: clock sweep"
set fmax = 0
foreach fghz 2.2 2.4 2.6 2.8 3.0 3.4 3.8
  alterparam fghz = $fghz
  reset
  tran 2p 10n 0 5p
  meas tran ra when v(p0)=vh rise=2 td=6n
  meas tran rb when v(p0)=vh rise=3 td=6n
  meas tran rc when v(p90)=vh rise=1 td=ra
  let tlo_ps = 2000/$fghz
  let pdiv = (rb - ra)*1e12
  let qoff = (rc - ra)*1e12
  echo "clock $fghz GHz: P0 period, P90 delay (ps), expected LO period"
  print pdiv qoff tlo_ps
  if (abs(pdiv - tlo_ps) lt 0.05*tlo_ps) and (qoff gt 0.15*tlo_ps) and (qoff lt 0.35*tlo_ps)
    set fmax = $fghz
  else
    break
  end
end
echo "fmax_ghz = $fmax"
.endc
.end
