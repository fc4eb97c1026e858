# tafxc_lnta: error amplifiers stuck with both outputs at ground

The DC paths from RF+ and RF- first returned to the error amplifiers' own 0.6 V reference. At the operating point both outputs could sit near 0 V and pull that reference down, so the NMOS input pairs starved and both PMOS loads stayed off. The DC paths now return to separate nodes (vretp, vretn), so the reference input of each amplifier always conducts and turns its load on.
