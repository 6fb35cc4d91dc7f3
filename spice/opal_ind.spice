* OPAL lumped inductor
.subckt opal_ind A B l=1n q=10
* series loss sets the quality factor at 2.4 GHz
L1 A M {l}
R1 M B {2*3.14159265*2.4e9*l/q}
.ends opal_ind
