Design notes
============

Each entry is a failure met while designing, with its cause and the fix.

Buffer gate bias from vdd
-------------------------

With the follower gates biased from vdd, the gate of each follower reached about
1.74 V to its bulk at ff_cold in low-noise mode (1.32 V plus a 0.42 V peak swing),
over the 1.65 V thin-oxide limit. The gates are now biased at 0.9 vdd from an rppd
divider that en switches off, which leaves about 40 mV of margin there.

Buffer sink headroom
--------------------

A 4 um by 1 um sink unit at 50 uA needs about 0.29 V of drain voltage at ss_hot. A
gate bias 0.2 V under vdd left the outputs at 0.25 V with the sinks in triode, and
the gain at 2.65 GHz fell to 0.63. The 0.9 vdd bias keeps the sinks saturated.
