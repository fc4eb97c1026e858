tafxc_lo release sweep

* select the corner
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.temp 27

.include sg13g2_stdcell.spice
.include ../../build/tafxc_clk.spice
.include ../../build/tafxc_lo.spice

.param fghz=2.2 tedge=30p trel=2n
.param tper={1/(fghz*1e9)} thigh={0.5/(fghz*1e9)-tedge}

Vddc vddc 0 {vdd}
Vddl vddl 0 {vdd}
Vcm cm 0 0.35

* drive the pad clocks through 50 ohm
Vclkp clkp_src 0 PULSE(0 {vdd} 0.2n {tedge} {tedge} {thigh} {tper})
Vclkn clkn_src 0 PULSE({vdd} 0 0.2n {tedge} {tedge} {thigh} {tper})
Rclkp clkp_src clkp 50
Rclkn clkn_src clkn 50

* keep the block's own synchroniser in reset on a dummy load
Xclk vddc 0 clkp clkn 0 ck ckb rsts_own tafxc_clk
Cwown rsts_own 0 20f

* release the dividers from a bench driver with the output buffer's edge
Vrel rel_src 0 PWL(0 0 {trel} 0 {trel+tedge} {vdd})
Rrel rel_src rsts_n 150
Cwrst rsts_n 0 20f

Cwck ck 0 30f
Cwckb ckb 0 30f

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
save v(ck) v(rsts_n) v(a0) v(a90) v(a180) v(a270) v(b0) v(b90) v(b180) v(b270)
let vh = 0.5*@vddl[dc]
let tck = 1/(2.2e9)

* sweep the release across one clock period
let kstart = KSTART
let kstop = KSTOP
let kstep = KSTEP
let k = kstart
while k le kstop
  let trelv = 2e-9 + k*1e-12
  alterparam trel = $&trelv
  reset
  tran 2p 4.6n 0 5p
  meas tran trs when v(rsts_n)=vh rise=1
  meas tran tckr when v(ck)=vh rise=1 td=1.5n
  meas tran tckf when v(ck)=vh fall=1 td=1.5n
  echo "sweep k=$&k trs=$&trs ckrise=$&tckr ckfall=$&tckf"
  foreach node a0 a90 a180 a270 b0 b90 b180 b270
    let f0 = -1
    let r1 = -1
    let f1 = -1
    let r2 = -1
    let f2 = -1
    let late = -1
    let vpre = -1
    meas tran f0 when v($node)=vh fall=1 td=trs
    meas tran r1 when v($node)=vh rise=1 td=trs
    meas tran f1 when v($node)=vh fall=1 td=r1
    meas tran r2 when v($node)=vh rise=1 td=f1
    meas tran f2 when v($node)=vh fall=1 td=r2
    meas tran late when v($node)=vh rise=1 td=3.6n
    meas tran vpre max v($node) from=trs to=r1
    echo "phase k=$&k node=$node f0=$&f0 r1=$&r1 f1=$&f1 r2=$&r2 f2=$&f2 late=$&late vpre=$&vpre"
  end
  let k = k + kstep
end
.endc
.end
