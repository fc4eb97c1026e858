* tafxc in-band IIP3, 500 MHz LO

.include ../spice/tafxc_core.spice
.include ../spice/tafxc_top.spice
.param flo=500e6 fif=10e6 frf1={flo+2*fif} frf2={flo+3*fif} emf1=6.3246e-3 emf2=6.3246e-3
.include transient.cir
* trapezoidal integration: its 10 ps step gives the IM3 of gear's 5 ps step within 0.03 dB in 0.57 of the CPU
* time, and its 20 ps step the one-tone gain within 0.01 dB (doc/attempts/transient-length.md)
.options method=trap klu

.save v(i1c) v(i1s) v(i2c) v(i2s)

.control
set num_threads=1

* run only from a checked operating point
if $op_ok
  * two tones at +20 and +30 MHz, IM3 at +10 MHz
  tran 10p 250n 0 10p
  let window = 100e-9
  meas tran im1_c integ v(i1c) from=150n to=250n
  meas tran im1_s integ v(i1s) from=150n to=250n
  meas tran im2_c integ v(i2c) from=150n to=250n
  meas tran im2_s integ v(i2s) from=150n to=250n
  let im3_1 = mag((2 / window) * (im1_c - j(im1_s)))
  let im3_2 = mag((2 / window) * (im2_c - j(im2_s)))

  * keep the IM3 amplitudes past the second run, whose plot hides these vectors
  set im3_1_value = "$&im3_1"
  set im3_2_value = "$&im3_2"

  * one tone at +10 MHz for the gain there
  alter @vtone1[sin] = [ 0 6.3246e-3 510e6 ]
  alter @vtone2[sin] = [ 0 0 530e6 ]
  tran 20p 130n 0 20p
  let window = 100e-9
  let available = 6.3246e-3 / 2
  meas tran one1_c integ v(i1c) from=30n to=130n
  meas tran one1_s integ v(i1s) from=30n to=130n
  meas tran one2_c integ v(i2c) from=30n to=130n
  meas tran one2_s integ v(i2s) from=30n to=130n
  let gain1 = mag((2 / window) * (one1_c - j(one1_s))) / available
  let gain2 = mag((2 / window) * (one2_c - j(one2_s))) / available

  * refer IM3 to the input
  let iip3_1 = -40 + db(available * gain1 / $im3_1_value) / 2
  let iip3_2 = -40 + db(available * gain2 / $im3_2_value) / 2
  let gain1_db = db(gain1)
  let gain2_db = db(gain2)
  echo "gain10_db = $&gain1_db"
  echo "gain10_db = $&gain2_db"
  echo "iip3_dbm = $&iip3_1"
  echo "iip3_dbm = $&iip3_2"
else
  echo "iip3: no figure, the operating point check failed"
end
.endc
.end
