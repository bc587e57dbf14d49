One file for four compression runs
==================================

The compression deck first looped over the four input amplitudes and named each wrdata
file from the loop counter. ngspice did not substitute the variable in the file name, so
every run overwrote one file and the post read four equal gains. The deck now writes its
four runs out in full, each with a literal file name, and the post checks that the four
input amplitudes differ.
