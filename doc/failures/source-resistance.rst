Transconductor degeneration too large
=====================================

The first Gm pair used about 26 ohm of rsil per side, as planned, and its effective
transconductance came out well below the 13 mS that the gain line needs. The sg13_lv_nmos
model carries its own source series resistance, so the planned rsil counted twice. We cut the
rsil to 2 um by 2 um (about 11.5 ohm with its contact heads) and kept gm Rs near 0.5 with the
device's own resistance included. The budget takes gm_eff from a simulation of the device
with its rsil, never from gm and Rs added by hand.
