# tafxc_core: estimated wire loads in the schematic

LVS refused the schematic because `tafxc_lnta`, `tafxc_mixer` and `tafxc_core` still carry their estimated wire loads (`cparasitic`, 39 instances), which are ideal elements. The drawn core replaces them with extracted capacitance, so the layout script writes `build/layout/tafxc_core.lvs.spice`, the three netlists without those lines, and `signoff/core.toml` matches against it. The wire loads should leave the three schematics once the top level simulates the extracted core.
