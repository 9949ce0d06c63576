* Match coil, lumped
.subckt coil A B l=1.6n

* series loss for a Q of 15 at 2.42 GHz
lseries A mid {l}
rseries mid B {2*3.141592653589793*2.42e9*l/15}
.ends coil
