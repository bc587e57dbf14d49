* two cap halves on one pair of nets, plates crossed
.subckt cell vdd p n
XCP p n cap_cmim w=12.9u l=25.8u m=1
XCN n p cap_cmim w=12.9u l=25.8u m=1
XRP vdd p vdd rppd w=4u l=6u m=1 b=0
.ends
