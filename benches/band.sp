* tafxc image rejection and supply current, 1 GHz LO

.include ../spice/tafxc_core.spice
.include ../spice/tafxc_top.spice
.param flo=1e9 fif=10e6 frf1={flo+fif} frf2={flo+3*fif} emf1=6.3246e-3 emf2=0
.include transient.cir
* trapezoidal integration: its 7 ps step gives the image rejection of a 5 ps trap step within 0.05 dB, where gear
* at 5 ps reads 0.14 dB lower (doc/attempts/transient-length.md)
.options method=trap klu

.save v(i1c) v(i1s) v(q1c) v(q1s) v(i2c) v(i2s) v(q2c) v(q2s) v(xdut.p0_1) v(xdut.p0_2) i(vdd)

.control
set num_threads=1

* run only from a checked operating point
if $op_ok
  * pause at 30 ns and go on only where both dividers run
  * A divider that never leaves reset would otherwise take the whole run before its figures fail.
  stop when time > 30n
  tran 7p 190n 0 7p
  let p0_running_1 = -1
  let p0_running_2 = -1
  meas tran p0_running_1 when v(xdut.p0_1)=0.6 rise=10 td=10n
  meas tran p0_running_2 when v(xdut.p0_2)=0.6 rise=10 td=10n
  let running = (p0_running_1 gt 0) and (p0_running_2 gt 0)
  delete all
  if running
    resume
    let window = 100e-9
    let available = 6.3246e-3 / 2

    * demodulate the last IF period
    meas tran i1_c integ v(i1c) from=90n to=190n
    meas tran i1_s integ v(i1s) from=90n to=190n
    meas tran q1_c integ v(q1c) from=90n to=190n
    meas tran q1_s integ v(q1s) from=90n to=190n
    meas tran i2_c integ v(i2c) from=90n to=190n
    meas tran i2_s integ v(i2s) from=90n to=190n
    meas tran q2_c integ v(q2c) from=90n to=190n
    meas tran q2_s integ v(q2s) from=90n to=190n
    let i1 = (2 / window) * (i1_c - j(i1_s))
    let q1 = (2 / window) * (q1_c - j(q1_s))
    let i2 = (2 / window) * (i2_c - j(i2_s))
    let q2 = (2 / window) * (q2_c - j(q2_s))

    * supply current over the same period
    meas tran supply_avg avg i(vdd) from=90n to=190n
    let idd = -1000 * supply_avg
    echo "idd_ma = $&idd"

    * count P0 pulses, one per LO period
    let p0_first_1 = -1
    let p0_last_1 = -1
    let p0_first_2 = -1
    let p0_last_2 = -1
    meas tran p0_first_1 when v(xdut.p0_1)=0.6 rise=1 td=90n
    meas tran p0_last_1 when v(xdut.p0_1)=0.6 rise=90 td=90n
    meas tran p0_first_2 when v(xdut.p0_2)=0.6 rise=1 td=90n
    meas tran p0_last_2 when v(xdut.p0_2)=0.6 rise=90 td=90n
    let period_1 = (p0_last_1 - p0_first_1) / 89
    let period_2 = (p0_last_2 - p0_first_2) / 89
    let lo_period = 1e-9
    let divides_1 = (p0_first_1 gt 0) and (p0_last_1 gt 0) and (abs(period_1 / lo_period - 1) lt 0.01)
    let divides_2 = (p0_first_2 gt 0) and (p0_last_2 gt 0) and (abs(period_2 / lo_period - 1) lt 0.01)
    let period_1_ns = 1e9 * period_1
    let period_2_ns = 1e9 * period_2
    echo "p0_period_ns = $&period_1_ns"
    echo "p0_period_ns = $&period_2_ns"

    * wanted and image sidebands, Q leads I by 90 degrees for a tone above the LO
    let wanted_1 = mag(i1 - j(q1)) / 2
    let image_1 = mag(i1 + j(q1)) / 2
    let wanted_2 = mag(i2 - j(q2)) / 2
    let image_2 = mag(i2 + j(q2)) / 2
    let wanted_1_db = db(wanted_1 / available)
    let wanted_2_db = db(wanted_2 / available)
    echo "wanted_gain_db = $&wanted_1_db"
    echo "wanted_gain_db = $&wanted_2_db"

    * print irr only for a tone near the gain, from a running divider, in phase between receivers
    let gain_nominal_db = 28
    let tone_1 = abs(wanted_1_db - gain_nominal_db) lt 6
    let tone_2 = abs(wanted_2_db - gain_nominal_db) lt 6
    let phase = 180 / pi * ph(i1 / i2)
    let aligned = abs(phase) lt 90
    let irr_1 = db(wanted_1 / image_1)
    let irr_2 = db(wanted_2 / image_2)
    echo "rx_phase_deg = $&phase"
    if tone_1 and divides_1 and aligned
      echo "irr_db = $&irr_1"
    else
      echo "receiver 1: no image rejection figure, the tone, divider or phase check failed"
    end
    if tone_2 and divides_2 and aligned
      echo "irr_db = $&irr_2"
    else
      echo "receiver 2: no image rejection figure, the tone, divider or phase check failed"
    end
  else
    echo "band: no figure, a divider has not started 20 ns after the release"
  end
else
  echo "band: no figure, the operating point check failed"
end
.endc
.end
