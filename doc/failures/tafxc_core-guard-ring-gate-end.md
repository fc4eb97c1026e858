# tafxc_core: pSD too close to the gate end without a contact

The kit's maximal deck reported 1,858 errors (pSD.i, pSD.j) on the first DRC run. The Magic generator places the guard ring 0.25 um from the diffusion on the side of a transistor that has no gate contact, so the ring's pSD came 0.22 um from the gate end, where the deck asks for 0.30 um. The main deck does not check this, and an isolated device passed it. The layout script now gives every transistor `set_y_to_guard 0.45`, which moves the ring out on both sides.
