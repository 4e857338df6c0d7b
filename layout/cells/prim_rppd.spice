* prim_rppd: an rppd of w=0.5u and l=10u, drawn as two 5 um segments in series (xschem's rppd format:
* P M body model). LVS merges series segments, so one XR of l=10e-6 between A and B matches as well.
.subckt prim_rppd A B
XR1 A MID sub! rppd w=0.5e-6 l=5e-6 m=1 b=0
XR2 MID B sub! rppd w=0.5e-6 l=5e-6 m=1 b=0
.ends prim_rppd
