The running LO lifts the quad sources
=====================================

The v_locm replica places cp/cn at its own DC level when the quad is balanced. With the LO
running, the quad sources follow the higher of the two gates, so their mean rose above the
replica's level and ate the vdd-side headroom at the slow cold corner. We lowered the replica
drop (XRSL in km_bias) to bring the running level back down. With the gates balanced, the
operating point now puts cp/cn at 0.31 V at typical, the level at which the budget
characterises the devices.
