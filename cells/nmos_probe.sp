* nmos_probe
.subckt nmos_probe d g s b
xm d g s b sg13_lv_nmos w=10u l=0.13u ng=2 ; two 5 um fingers with a shared drain, as in a switch
.ends
