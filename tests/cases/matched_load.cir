* matched load behind a 50 ohm source

.subckt tafxc_stage in
rload in 0 50
.ends tafxc_stage

vrf src 0 dc 0 ac 1
rsrc src in 50
xstage in tafxc_stage

* noiseless views of the current into the stage
brf1 rf1 0 v = v(in) / 50
brf2 rf2 0 v = v(in) / 50
brfsum rfsum 0 v = v(rf1) + v(rf2)
bbb1 bb1 0 v = 1000 * v(rf1)
bbb2 bb2 0 v = 1000 * v(rf2)
bbbsum bbsum 0 v = v(bb1) + v(bb2)
rbb bb1 0 1k
izt1 0 in dc 0 ac 0
izt2 0 in dc 0 ac 0
