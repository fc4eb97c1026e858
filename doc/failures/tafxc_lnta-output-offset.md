# tafxc_lnta: outputs off their references

With diode loads, each error amplifier of the LNTA had a gain of about 1.6, so the DC paths R14 and R18 pulled RF+
and RF− up to 68 mV from vref and vrefn (RF− at fast_cold). The RF− loop also carried a corner spread of its own,
because its two current copies ran at unlike drain voltages: M19, a diode at its own gate, against M14 under its
cascode, and M41 against M34.

RF+ now has a mirror load (M30 on eap_a) and a narrower, longer input pair that stays saturated. RF− has longer
loads, M41 equal to M34, and a cascode M44 on the replica M19 that puts it at the drain voltage of M14. R17 is
doubled so that the faster RF+ loop stays below the RF− loop, which keeps the RF− margin at 50.7 degrees at
fast_cold. A whole mirror in the RF− amplifier, and a doubled R7, were tried first and dropped
(`doc/attempts/lnta-output-reference-*.md`). Both outputs now sit within 11.1 mV of their references at every corner,
and the operating point check requires 20 mV.
