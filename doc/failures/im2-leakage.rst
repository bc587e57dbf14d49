A false IIP2 from one run
=========================

The first two-tone runs read IM2 from the 5 MHz bin of a single run, and a perfectly matched
mixer at ss_cold read +32.3 dBm. The 20 and 25 MHz IF tones start at t = 0, and their
settling leaks into the 5 MHz bin of the 200 ns window that starts at 30 ns. That leakage is
odd in the RF and did not move with reltol. Each IM2 is now the even part of a polarity pair,
the same seed and corner run with the RF sources as drawn and reversed in one ngspice session
(benches/iip2_pair.sp), and the matched mixer reads +79.1 dBm at ss_cold with the odd part
printed beside it (make iip2-mc, schematic).
