# tafxc_core: metal2 of the gate bar against the drain and source vias

Stretching the generator's metal2 gate bar across the device slot left 390 M2.b errors, and one version shorted MODE and both IEA pins to VSS. The bar had been taken as every metal2 piece outside the contact rows, which caught the end caps of the drain and source vias, so the stretched bar covered them. The script now takes the bar's height from its own full-height pieces, stretches only its two ends, and takes the gate pin from a stretched end. The drain and source vias are drawn at 70% coverage, and on fingers under 1 um (M11, M34, M35 and the dummies) the script draws them itself with their metal2 end caps across the strip, because the generator's end caps come within 0.18 um of the gate-via bulges there.
