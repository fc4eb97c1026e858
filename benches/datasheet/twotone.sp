* tafxc two-tone output spectrum, 500 MHz LO

.include ../../spice/tafxc_top.spice
.param flo=500e6 fif=10e6 frf1={flo+2*fif} frf2={flo+3*fif} emf1=6.3246e-3 emf2=6.3246e-3
.include ../transient.cir
.options method=gear klu

.save v(o1ip) v(o1in) v(o1qp) v(o1qn) v(o2ip) v(o2in) v(o2qp) v(o2qn)

.control
set num_threads=1

* tones at +20 and +30 MHz, then five whole periods of the 10 MHz IM3 after 150 ns of settling
tran 5p 650n 0 5p
let out1i = v(o1ip) - v(o1in)
let out1q = v(o1qp) - v(o1qn)
let out2i = v(o2ip) - v(o2in)
let out2q = v(o2qp) - v(o2qn)
set wr_singlescale
set wr_vecnames
wrdata twotone.dat out1i out1q out2i out2q
let points = length(time)
echo "twotone_points = $&points"
.endc
.end
