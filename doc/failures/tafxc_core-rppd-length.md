# tafxc_core: rppd without EXTBlock, and a length cut short

Magic writes its rppd cells without EXTBlock (111/0), and the first extraction refused every rppd as no device. The script copies each rppd cell's pSD to EXTBlock after writing the GDS, as the kit's PCell draws it.

The 1946 um resistors (R8, R17) then extracted 1900 um long. The segment length was computed in Tcl from integer operands, so 1946/50 gave 38 um. It is now computed in floating point, and every long rppd is drawn as an even number of equal straight segments of at most 40 um, joined in series on Metal2.
