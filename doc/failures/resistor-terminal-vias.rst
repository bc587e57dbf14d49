Tail shorted to vss through a dummy rsil
========================================

Magic's rsil and rppd generators put their own Via1 and Metal2 on both terminals by
default. In km_gm the Metal2 tail strap ran over a dummy rsil's terminal, whose ends sit on
vss, and LVS found tail and vss joined. The resistors are now drawn with ``vias 0`` and
wired from their Metal1 terminals, with Metal1 pads wide enough for the Via1 enclosure
(V1.c1). The MOS generator has the same habit on its source and drain columns
(``viasrc``, ``viadrn``, ``viagate``), which shorted drain to source under a Metal2 strap
in a first trial, so both cells draw every MOS with those set to 0.
