* prim_cmim: one MIM capacitor, top plate first (xschem's format for cap_cmim)
.subckt prim_cmim T B
XC1 T B cap_cmim w=20e-6 l=20e-6 m=1
.ends prim_cmim
