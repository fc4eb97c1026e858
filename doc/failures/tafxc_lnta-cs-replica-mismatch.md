# tafxc_lnta: CS current from a minimum-size replica

The first cut set the CS NMOS gate from a 2.5/0.13 µm diode at 1:48, so the CS currents of the two receivers differed by σ 12%, and the CG tail came through two more 5/0.13 µm units. The CS current is now set by the CS PMOS, mirrored 1:4 from a replica of the same 22.5/0.2 µm units that carries four times IGM through a degenerated NMOS mirror. The replica has its own cascode at vcasp, so both see the same drain voltage. The RF− error amplifier steers a small NMOS replica of the CS NMOS, so the NMOS threshold no longer sets the current.

With the PMOS drawn as one device, its length offset of 2 nm gave about 1% per device at L = 0.2 µm, whatever its width. Drawn as eight separate units (two for the replica), the offsets average, and the CS current difference fell to σ 1.1% (30 samples in the pair testbench) and 0.95% (eight samples in the mismatch testbench). Note that this gain relies on the kit drawing one length offset for each instance, so the drawn core must keep the units as separate devices.
