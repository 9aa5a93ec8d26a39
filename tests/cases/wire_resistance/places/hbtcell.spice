* hbtcell, extracted by Magic
.subckt hbtcell C B E VSS
X0 C B E VSS npn13g2 nx=1
Rw0 B B__label1xn1 0.7975
Rw1 B__label1xn1 B__label1xn2 1.65
Rw2 C C__label2xn1 1.267
Cw0 B__label1xn1 VSS 1f
Cw1 B__label1xn2 VSS 2f
Cw2 C__label2xn1 VSS 0.5f
Cw3 B__label1xn1 C__label2xn1 0.25f
.ends hbtcell
