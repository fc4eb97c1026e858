* tafxc conversion gain, 500 MHz LO

.include ../spice/tafxc_core.spice
.include ../spice/tafxc_top.spice
.param flo=500e6 fif=10e6 frf1={flo+fif} frf2={flo+3*fif} emf1=6.3246e-3 emf2=0
.include transient.cir
* trapezoidal integration: at a 20 ps step it gives the gain of a 5 ps step within 0.01 dB, where gear was
* 0.02 dB off with eight times the rejected steps (doc/attempts/transient-length.md)
.options method=trap klu

.save v(i1c) v(i1s) v(q1c) v(q1s) v(i2c) v(i2s) v(q2c) v(q2s)

.control
set num_threads=1

* run only from a checked operating point
if $op_ok
  tran 20p 130n 0 20p

  * demodulate the last IF period
  let window = 100e-9
  meas tran i1_c integ v(i1c) from=30n to=130n
  meas tran i1_s integ v(i1s) from=30n to=130n
  meas tran q1_c integ v(q1c) from=30n to=130n
  meas tran q1_s integ v(q1s) from=30n to=130n
  meas tran i2_c integ v(i2c) from=30n to=130n
  meas tran i2_s integ v(i2s) from=30n to=130n
  meas tran q2_c integ v(q2c) from=30n to=130n
  meas tran q2_s integ v(q2s) from=30n to=130n
  let available = 6.3246e-3 / 2
  let i1 = (2 / window) * (i1_c - j(i1_s))
  let q1 = (2 / window) * (q1_c - j(q1_s))
  let i2 = (2 / window) * (i2_c - j(i2_s))
  let q2 = (2 / window) * (q2_c - j(q2_s))

  * gain of each path, the receivers' difference and phase
  let gi1 = db(mag(i1) / available)
  let gq1 = db(mag(q1) / available)
  let gi2 = db(mag(i2) / available)
  let gq2 = db(mag(q2) / available)
  let diff_i = abs(gi1 - gi2)
  let diff_q = abs(gq1 - gq2)
  let diff = diff_i
  if diff_q gt diff_i
    let diff = diff_q
  end
  let phase = 180 / pi * ph(i1 / i2)
  echo "gain_db = $&gi1"
  echo "gain_db = $&gq1"
  echo "gain_db = $&gi2"
  echo "gain_db = $&gq2"
  echo "gain_diff_db = $&diff"
  echo "rx_phase_deg = $&phase"
else
  echo "gain: no figure, the operating point check failed"
end
.endc
.end
