Crossed cap halves taken for one device
=======================================

Once the IF cap of km_quad was split into two halves with crossed plates, ``make extract``
stopped with "schematic XCIFP and XCIFN share model and nets". layout/merge_fingers.py names
each extracted device after the schematic instance on the same nets, and it took the two
terminals of every passive as a set. That suits a resistor, whose ends may swap, but it
gave both halves one signature. A MIM's plates do not swap, and LVS already compares the
top plate first, so a cap_cmim now keeps its plate order in that signature and each half
takes its own name.
