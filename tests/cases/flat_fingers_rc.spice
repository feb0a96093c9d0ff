* Two nfet fingers in parallel whose terminals end on different pieces of their nets,
* as Magic's extraction with wire resistance writes them.

.subckt cell_flat a y vss
X0 y.t0 a.t0 vss.t0 vss.t1 sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1.0 as=0.3 ps=3.0 w=0.42 l=0.35
X1 vss.t2 a.t1 y.t1 vss.t3 sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=5.0 as=0.0 ps=0.0 w=0.42 l=0.35
R0 vss vss.n0 0.5
R1 vss.n0 vss.t0 185
R2 vss.n0 vss.t2 185
R3 vss.t0 vss.t2 2.0
R4 y y.t0 12.8
R5 y y.t1 12.8
R6 a a.t0 48.2
R7 a.t0 a.t1 20.0
R8 vss.n0 vss.t1 1000
R9 vss.n0 vss.t3 1000
C0 y.t0 vss 0.2f
C1 a.t1 y.t1 0.1f
.ends
