* prim_pmos: one thick-oxide PMOS, as layout/cells/prim_pmos.py draws it (xschem's format for sg13_hv_pmos)
.subckt prim_pmos D G S B
XM1 D G S B sg13_hv_pmos w=8u l=2u ng=4 m=1
.ends prim_pmos
