* lumped coil with Q = 10 at 2.45 GHz
.subckt coil P N l=2n
* series loss sets Q = 2 pi f L / R = 10 at 2.45 GHz
L1 P m {l}
R1 m N {2*3.14159265*2.45e9*l/10}
.ends coil
