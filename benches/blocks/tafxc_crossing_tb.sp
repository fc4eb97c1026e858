tafxc baseband current at one TIA input, into the other receiver

* select the corner
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.param vdd=1.2
.temp 27

.include sg13g2_stdcell.spice
.include ../../build/tafxc_lnta.spice
.include ../../build/tafxc_mixer.spice
.include ../../build/tafxc_tia.spice
.include ../../build/tafxc_lo.spice
.include ../../build/tafxc_clk.spice
.include ../../build/tafxc_bias.spice
.include ../../spice/tafxc_core.spice
.include ../../spice/tafxc_top.spice

* 500 MHz LO, no RF tone
.param flo=500e6 fif=10e6 frf1={flo+fif} frf2={flo+3*fif} emf1=0 emf2=0
.include ../transient.cir

* 10 uA at the IF into each input of receiver 1's I TIA, in phase or in antiphase
.param inp=10u inn=10u
iinjp 0 xdut.i1p dc 0 ac {inp} sin(0 {inp} {fif})
iinjn 0 xdut.i1n dc 0 ac {inn} sin(0 {inn} {fif})

.options method=gear
.save v(i1c) v(i1s) v(i2c) v(i2s) v(xdut.i1p) v(xdut.i1n) v(o1ip) v(o1in) v(o2ip) v(o2in)

.control
set num_threads=1

* common injection, held phase from the reset operating point
ac lin 1 10e6 10e6
let port = mag(v(xdut.i1p) - v(xdut.i1n))
let held_own = mag(v(o1ip) - v(o1in))
let held_other = mag(v(o2ip) - v(o2in))
echo "common: held phase, port $&port V, own output $&held_own V, other output $&held_other V"
destroy all

* common injection, running mixer after the release
tran 10p 140n 0 10p
meas tran c1 integ v(i1c) from=40n to=140n
meas tran s1 integ v(i1s) from=40n to=140n
meas tran c2 integ v(i2c) from=40n to=140n
meas tran s2 integ v(i2s) from=40n to=140n
let own = mag((2 / 100e-9) * (c1 - j(s1)))
let other = mag((2 / 100e-9) * (c2 - j(s2)))
echo "common: running mixer, own output $&own V, other output $&other V"
destroy all

alterparam inn=-10u
reset

* differential injection, held phase from the reset operating point
ac lin 1 10e6 10e6
let port = mag(v(xdut.i1p) - v(xdut.i1n))
let held_own = mag(v(o1ip) - v(o1in))
let held_other = mag(v(o2ip) - v(o2in))
echo "differential: held phase, port $&port V, own output $&held_own V, other output $&held_other V"
destroy all

* differential injection, running mixer after the release
tran 10p 140n 0 10p
meas tran c1 integ v(i1c) from=40n to=140n
meas tran s1 integ v(i1s) from=40n to=140n
meas tran c2 integ v(i2c) from=40n to=140n
meas tran s2 integ v(i2s) from=40n to=140n
let own = mag((2 / 100e-9) * (c1 - j(s1)))
let other = mag((2 / 100e-9) * (c2 - j(s2)))
echo "differential: running mixer, own output $&own V, other output $&other V"
destroy all

.endc
.end
