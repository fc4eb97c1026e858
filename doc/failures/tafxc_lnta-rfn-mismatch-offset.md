# tafxc_lnta: RF− off its reference under mismatch

The whole CI of commit e5c9797 failed the `gain_match` row: 4 of its 8 mismatch samples at typical gave no figure,
because the operating point check found RF− of one receiver more than 20 mV from vrefn (up to 37 mV in sample 1, and
80 mV in one of 16 further seeds run offline). The nominal corners were within 11.1 mV, so nothing before the
mismatch run had shown it.

Cause: the RF− amplifier has diode loads, so it turns its input into current at I/gm of about 0.12 V (half the pair's
gm reaches M41, and R19 degenerates it). Every relative error in the current that M41 must supply to the CS replica
therefore moves RF− by about 1.2 mV per percent. The largest was the replica itself: M19 was one 1/0.13 µm device,
whose threshold (σ 11 mV) and own length offset gave the replica current a σ of about 12%. The EA tail from IEA and
the bias block's IEA copy, which do not track the CS current, came next. Holding the loop gain and its margin, the
amplifier cannot take more gain (attempt 1 of the output references), so only the matching of the chain can fall.
Runs that switched the kit's mismatch on for one group of devices at a time (extracted core, 12 seeds, `mm_ok` set
to 0 elsewhere) gave σ 15 mV from M19 with M44, against 1 to 6 mV from each other group.

Fix: M19 is eight separate 5/0.13 µm units, each a finger of M14's width, so that their length offsets average;
the EA tail comes from a cascoded copy of the CS PMOS on pb (M45, M46) through the diode M47, so that it tracks the
CS current; the input pair, the loads and the tail are four times their area at four times the current; and M41 is
sized to centre RF− over the corners and the samples. The RF− spread under mismatch fell from σ 18 mV to about
σ 5 to 6 mV. The least loop margin rose at fast_cold, from 50.67 to 57.13 degrees; why was not analysed.
Figures are in `doc/attempts/lnta-output-reference-3.md`.
