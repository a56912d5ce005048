* Binned cards
.subckt sky130_fd_pr__nfet_01v8 d g s b
.param l = 1 w = 1
Msky130_fd_pr__nfet_01v8 d g s b nmodel l = {l} w = {w}
.ends sky130_fd_pr__nfet_01v8

.model nmodel.1 nmos
+ lmin = 1.5E-7 lmax = 1.8E-7 wmin = 3E-6 wmax = 1E-3
+ epsrox = 3.9 toxe = 4E-9 cgso = {3E-10/tox_ratio}

.model nmodel.2 nmos
+ lmin = 1.5E-7 lmax = 1.8E-7 wmin = 1E-6 wmax = 3E-6
+ epsrox = 3.9 toxe = 4E-9 cgso = 2E-10 ; overlap per width
+ cf = {nosuch*2}
