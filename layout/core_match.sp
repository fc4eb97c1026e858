* tafxc_core input match, P0 held in both receivers

* supply, mode and bias currents
vdd vdd 0 {vdd}
vmode mode 0 {vdd}
igm1 vdd igm1 200u
igm2 vdd igm2 200u
iea1 vdd iea1 50u
iea2 vdd iea2 50u

* hold P0 on
vp0_1 p0_1 0 {vdd}
vp90_1 p90_1 0 0
vp180_1 p180_1 0 0
vp270_1 p270_1 0 0
vp0_2 p0_2 0 {vdd}
vp90_2 p90_2 0 0
vp180_2 p180_2 0 0
vp270_2 p270_2 0 0

* 50 ohm port through a DC block
vs src 0 dc 0 ac 1
rs src blk 50
cblk blk rfsense 1n
vin rfsense rfin 0

xcore vdd 0 rfin mode igm1 igm2 iea1 iea2 p0_1 p90_1 p180_1 p270_1 p0_2 p90_2 p180_2 p270_2
+ i1p i1n q1p q1n i2p i2n q2p q2n tafxc_core

* TIA input model: Rf to a 0.5 V output and 2.5k to VSS set 0.35 V,
* and the baseband capacitor gives 25 ohm to a quiet node
vcm vcm 0 0.35
vout tiaout 0 0.5
.subckt tiain in tiaout vcm
rf in tiaout 1.1k
rb in 0 2.5k
rg in g 25
cg g vcm 1u
.ends tiain
xt1 i1p tiaout vcm tiain
xt2 i1n tiaout vcm tiain
xt3 q1p tiaout vcm tiain
xt4 q1n tiaout vcm tiain
xt5 i2p tiaout vcm tiain
xt6 i2n tiaout vcm tiain
xt7 q2p tiaout vcm tiain
xt8 q2n tiaout vcm tiain

* KLU: the full extraction has 8857 equations, which the default solver took 13 CPU minutes to solve at typical,
* against half a minute with KLU and the same S11 (-10.108 dB)
.options klu

.control
set num_threads=1
op
let rfin_dc = v(rfin)
echo "rfin_dc_v = $&rfin_dc"

* worst reflection over the band, and the RFIN capacitance at 1 GHz
ac lin 91 100e6 1e9
let zin = v(rfin) / i(vin)
let s11db = db((zin - 50) / (zin + 50))
meas ac s11_worst max s11db from=100e6 to=1e9
echo "s11_db = $&s11_worst"
let crf = imag(1 / zin) / (2 * pi * frequency) * 1e12
meas ac c_at_1g find crf at=1e9
echo "rfin_pf = $&c_at_1g"
.endc
.end
