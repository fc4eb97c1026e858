# tafxc_core: merged fingers lost the CS PMOS units' own mismatch

Cause. The finger merge joined every device on the same four nets and length, so the eight separate 22.5/0.2 µm CS
PMOS of each LNTA became one 180 µm device. The kit draws mismatch once per instance, so the mismatch run would have
seen one draw where the circuit has eight.

Fix. The merge reads the core's LVS schematic and shares each merged device out again among as many equal devices as
the schematic has on those nets.
