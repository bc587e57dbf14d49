Coupling cap drawn at 30 um
===========================

The first km_gm script asked Magic's cap_cmim generator for the schematic's 44.7 um square
and got a 30 um one with only a warning, because the generator caps w and l at 30 um by
default. LVS caught the size. The script now passes ``wmax 50 lmax 50``; the kit's DRC
deck accepts 44.7 um.
