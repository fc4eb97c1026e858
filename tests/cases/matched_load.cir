* matched load behind a 50 ohm source, in the place of the LNTA

.subckt tafxc_lnta in
rload in 0 50
.ends tafxc_lnta

vrf src 0 dc 0 ac 1
rsrc src in 50
xstage in tafxc_lnta

* noiseless views of the current into the stage
brf1 rf1 0 v = v(in) / 50
brf2 rf2 0 v = v(in) / 50
brfsum rfsum 0 v = v(rf1) + v(rf2)
bbb1 bb1 0 v = 1000 * v(rf1)
bbb2 bb2 0 v = 1000 * v(rf2)
rbb bb1 0 1k
izt1 0 in dc 0 ac 0
izt2 0 in dc 0 ac 0

* mixer ports, held at ground through the sense sources
vs1p p1 0 dc 0 ac 0
vs1n n1 0 dc 0 ac 0
vs2p p2 0 dc 0 ac 0
vs2n n2 0 dc 0 ac 0
bd1 d1 0 v = v(p1) - v(n1)
bd2 d2 0 v = v(p2) - v(n2)
