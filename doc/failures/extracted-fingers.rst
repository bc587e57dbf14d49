One extracted device a finger
=============================

Magic extracts every gate finger as a device of its own, whatever the segments, so km_gm
came out as 186 transistors (150 of them the tail) against 3 in the schematic. Simulated
as extracted, every mixer run would carry about 240 PSP instances in place of about 30.
``make extract`` therefore takes signoff's extraction (capacitance only) and merges the
fingers that share model, gate, bulk, length and drain/source nets into one device with the
summed width, ng equal to the finger count and the summed junction areas and perimeters,
which the kit's model takes as given when ``as`` is set (layout/merge_fingers.py). Every
wiring capacitor is kept. signoff checks that the merged netlist matches the schematic and
holds Magic's capacitance. A merged device also draws one mismatch sample, as the
schematic's does, so the offset and IIP2 runs on the extracted netlist are not made
optimistic by independent draws per finger.
