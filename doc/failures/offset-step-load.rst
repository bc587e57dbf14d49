Offset step with a fixed load
=============================

The first offset-step post was given the load resistance as a fixed 483 ohm, which was not
the load at any corner. It took the share of the IF offset that reaches the pins from that
figure, so the recorded ratio of 1.53 at tt and the 255 fF that it implied were slightly off.
The post now takes the load as the mean drop over the mean load current of the same run
(404 ohm at tt), which gives 1.51 and 248 fF for the first-cut quad.

The first version of that fix saved the switch currents with a save line inside the control
block. The reset between the two runs of the deck drops such a save, and ngspice then wrote a
constant current without a word, which read as 267 ohm. The currents are now saved with a
.save card in the netlist.
