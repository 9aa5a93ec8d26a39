* hbtcell, extracted by Magic
.subckt hbtcell C B E VSS
X0 C B__1 E VSS npn13g2 nx=2
Rw0 B B__1 0.1
Cw0 C VSS 1e-15
Cw1 E VSS 2f
Cw2 B__1 VSS 0.5f
.ends hbtcell
