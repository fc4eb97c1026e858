tafxc_clk block bench

* select the corner
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.temp 27

.include sg13g2_stdcell.spice
.include ../../build/tafxc_clk.spice
.include ../../build/tafxc_lo.spice

.param fghz=2.2 tedge=30p trel=3n
.param tper={1/(fghz*1e9)} thigh={0.5/(fghz*1e9)-tedge}

* supply the clock block and the dividers separately
Vddc vddc 0 {vdd}
Vddl vddl 0 {vdd}
Vcm cm 0 0.35

* drive the pad clocks through 50 ohm
* The two extra sources in series stay at zero unless the setup search sets launch=1. Then the clock stops after
* npre pulses, gives one launch cycle of length tcap and runs on from the capture edge.
.param launch=0 npre=1e6 tlaunch={0.2n+6*tper} tcap={tper}
Vclkp clkp_a 0 PULSE(0 {vdd} 0.2n {tedge} {tedge} {thigh} {tper} {npre})
Vclkpl clkp_l clkp_a PULSE(0 {launch*vdd} {tlaunch} {tedge} {tedge} {tcap/2-tedge} 1 1)
Vclkpc clkp_src clkp_l PULSE(0 {launch*vdd} {tlaunch+tcap} {tedge} {tedge} {thigh} {tper})
Vclkn clkn_a 0 PULSE({vdd} 0 0.2n {tedge} {tedge} {thigh} {tper} {npre})
Vclknl clkn_l clkn_a PULSE(0 {-launch*vdd} {tlaunch} {tedge} {tedge} {tcap/2-tedge} 1 1)
Vclknc clkn_src clkn_l PULSE(0 {-launch*vdd} {tlaunch+tcap} {tedge} {tedge} {thigh} {tper})
Rclkp clkp_src clkp 50
Rclkn clkn_src clkn 50

* hold the reset through the operating point, release it at trel and assert it again 6 ns later
Vrst rst_n 0 PWL(0 0 {trel} 0 {trel+tedge} {vdd} {trel+6n} {vdd} {trel+6n+tedge} 0)

Xclk vddc 0 clkp clkn rst_n ck ckb rsts_n tafxc_clk

* add the wiring to both dividers
Cwck ck 0 30f
Cwckb ckb 0 30f
Cwrst rsts_n 0 20f

Xlo1 vddl 0 ck ckb rsts_n a0 a90 a180 a270 tafxc_lo
Xlo2 vddl 0 ck ckb rsts_n b0 b90 b180 b270 tafxc_lo

* load each phase with two mixer switch gates and wiring
.subckt swload g vss cm
Xs1 cm g cm vss sg13_lv_nmos w=48u l=0.13u ng=24 as=8.93e-12 ad=9.12e-12 ps=102.1u pd=105.1u
Xs2 cm g cm vss sg13_lv_nmos w=48u l=0.13u ng=24 as=8.93e-12 ad=9.12e-12 ps=102.1u pd=105.1u
Cw g vss 20f
.ends
Xla0 a0 0 cm swload
Xla90 a90 0 cm swload
Xla180 a180 0 cm swload
Xla270 a270 0 cm swload
Xlb0 b0 0 cm swload
Xlb90 b90 0 cm swload
Xlb180 b180 0 cm swload
Xlb270 b270 0 cm swload

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(ck) v(clkp) v(rst_n) v(rsts_n) v(xclk.held) v(xclk.so) v(a0) v(a90) v(a180) v(a270) v(b0) v(b90) v(b180) v(b270) i(vddc)
let vh = 0.5*@vddc[dc]
let tck = 1/(2.2e9)
let tlaunch_rel = 0.2e-9 + 5.4*tck

* check the reset state at the operating point
op
echo "tafxc_clk: operating point with RST_N low"
print v(rsts_n) v(a0) v(a90) v(a180) v(a270) v(b0) v(b90) v(b180) v(b270)

* release the reset at eight phases of the clock
set rise_min = 1e3
set fall_min = 1e3
set slack_min = 1e3
set skew_max = 0
set lag_max = 0
set missed = 0
foreach k 0 1 2 3 4 5 6 7
  let trelv = 3e-9 + $k*tck/8
  alterparam trel = $&trelv
  reset
  tran 2p 10.5n 0 5p
  meas tran trs when v(rsts_n)=vh rise=1
  meas tran tnr when v(ck)=vh rise=1 td=trs
  meas tran tnf when v(ck)=vh fall=1 td=trs
  let after_rise_ps = 1e12*(tck - (tnr - trs))
  let rise_ps = 1e12*(tnr - trs)
  if after_rise_ps lt rise_ps
    let rise_ps = after_rise_ps
  end
  let fall_ps = 1e12*(tnf - trs)
  if 1e12*(tck - (tnf - trs)) lt fall_ps
    let fall_ps = 1e12*(tck - (tnf - trs))
  end
  let so_ps = 1e6
  meas tran tq when v(xclk.held)=vh fall=1
  meas tran tcap when v(clkp)=vh rise=1 td=tq
  meas tran tso when v(xclk.so)=vh fall=1
  let slack_ps = 1e12*(tcap - tq)
  let tcq_ps = 1e12*(tck - (tcap - tq))
  let so_ps = 1e12*(tso - tcap)
  meas tran ta when v(a0)=vh rise=3 td=trs
  meas tran tb when v(b0)=vh rise=3 td=trs
  meas tran tc when v(a90)=vh rise=1 td=ta
  let skew_ps = 1e12*abs(ta - tb)
  let q_ps = 1e12*(tc - ta)
  meas tran tfall when v(rst_n)=vh fall=1
  meas tran tassert when v(rsts_n)=vh fall=1 td=tfall
  let assert_ps = 1e12*(tassert - tfall)
  meas tran p0_end find v(a0) at=10.45n
  meas tran p90_end find v(b90) at=10.45n
  echo "release $k: RSTS_N rise, phase after CK rise, margins to CK rise and fall, lead of held, so after the capture edge"
  print trs after_rise_ps rise_ps fall_ps tcq_ps slack_ps so_ps skew_ps q_ps assert_ps p0_end p90_end

  * count a capture as missed unless so falls in the CLKP high phase after the first rise that follows held
  if so_ps lt 0
    echo "tafxc_clk: release $k: so fell before the capture edge"
    let missed_now = $missed + 1
    set missed = "$&missed_now"
  end
  if so_ps gt 0.5e12*tck
    echo "tafxc_clk: release $k: the master missed held on the capture edge"
    let missed_now = $missed + 1
    set missed = "$&missed_now"
  end
  if rise_ps lt $rise_min
    set rise_min = "$&rise_ps"
  end
  if fall_ps lt $fall_min
    set fall_min = "$&fall_ps"
  end
  if slack_ps lt $slack_min
    set slack_min = "$&slack_ps"
  end
  if skew_ps gt $skew_max
    set skew_max = "$&skew_ps"
  end
  if assert_ps gt $lag_max
    set lag_max = "$&assert_ps"
  end
end
meas tran iavg avg i(vddc) from=4.5n to=8.5n
let idd_ma = -1000*iavg
set idd_s = "$&idd_ma"

* find the latest arrival of held that the master still takes
* Each run moves only the capture edge, tcap after the launch edge, so held arrives as in normal use. A capture
* counts when so falls within the CLKP high phase after that edge. Each run starts a new plot, so the search keeps
* its bounds in shell variables.
alterparam launch = 1
alterparam npre = 6
alterparam trel = $&tlaunch_rel
set setup_bad = 0
set setup_found = none
set tfail = 150e-12
set tpass = 700e-12
* try the longest delay, then the shortest, then bisect
foreach bound 2 1 0 0 0 0 0 0 0 0
  let ttry = 0.5*($tpass + $tfail)
  if $bound eq 2
    let ttry = $tpass
  end
  if $bound eq 1
    let ttry = $tfail
  end
  set try_s = "$&ttry"
  alterparam tcap = $try_s
  reset
  tran 2p 5n 0 5p
  let so_now = -1
  meas tran tc when v(clkp)=vh rise=8
  meas tran tq when v(xclk.held)=vh fall=1
  meas tran tso when v(xclk.so)=vh fall=1
  let setup_now = 1e12*(tc - tq)
  let so_now = 1e12*(tso - tc)
  let taken = 0
  if so_now gt 0
    if so_now lt 0.5e12*tck
      let taken = 1
    end
  end
  echo "setup search: capture $try_s s after launch, held $&setup_now ps ahead of it, so $&so_now ps after it, taken $&taken"
  if $bound eq 2
    if taken eq 0
      set setup_bad = 1
    end
  end
  if $bound eq 1
    if taken eq 1
      set setup_bad = 2
    end
  end
  if taken eq 1
    set tpass = "$try_s"
    set setup_found = "$&setup_now"
  else
    set tfail = "$try_s"
  end
end

echo "tafxc_clk: results at a 2.2 GHz clock"
echo "release_margin_rise_ps = $rise_min"
echo "release_margin_fall_ps = $fall_min"
echo "lead_ps = $slack_min"
echo "lo_skew_ps = $skew_max"
echo "assert_delay_ps = $lag_max"
if $setup_bad eq 0
  echo "setup_ps = $setup_found"
end
if $setup_bad eq 1
  echo "tafxc_clk: setup search failed, the master missed held at the longest capture delay"
end
if $setup_bad eq 2
  echo "tafxc_clk: setup search failed, the master took held at the shortest capture delay"
end
echo "missed_captures = $missed"
if $missed gt 0
  echo "tafxc_clk: $missed releases missed the capture edge"
end
echo "idd_ma = $idd_s"
.endc
.end
