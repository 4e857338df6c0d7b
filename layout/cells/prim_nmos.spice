* prim_nmos: one thick-oxide NMOS, as layout/cells/prim_nmos.py draws it (xschem's format for sg13_hv_nmos)
.subckt prim_nmos D G S B
XM1 D G S B sg13_hv_nmos w=4u l=1u ng=2 m=1
.ends prim_nmos
