Fingers wider than 10 um
========================

An early quad and tail drawn with fingers above 10 um gave currents that did not scale with
the finger count. The kit's models are characterised for finger widths up to 10 um, so every
device now keeps w/ng at 10 um or less (the quad switches use 10 um, the mirrors 5 um).
