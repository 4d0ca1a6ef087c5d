* net_caps test case (hand-written): n1 has 2f to VSS, 1.5f to n2 and 0.5f (as 5e-16) to VSS again
.subckt t VSS n1 n2
C0 n1 VSS 2f
C1 n1 n2 1.5e-15
C2 VSS n1 5e-16
c3 n2 VSS 0.001p
M0 n1 n2 VSS VSS nfet w=1 l=1
.ends
