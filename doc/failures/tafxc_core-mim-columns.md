# tafxc_core: unit capacitors left apart

The first match found 84 cap_cmim in the layout against 30 in the schematic. The generator joins the units of a cap_cmim array within each column only, on Metal5 and TopMetal1, so every column of a 2 by 2 or 3 by 3 array was a capacitor of its own. The script now draws a Metal5 bar and a TopMetal1 bar across each row of units, and the arrays match as one capacitor each (signoff adds areas in parallel).
