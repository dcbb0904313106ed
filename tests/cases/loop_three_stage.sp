Three inverting gm stages in a loop, for the loop-gain tests (bench control lines follow)
* stage: gm 1 mS into R || 1 pF, 1 pF on the gate; each stage loads the one before
.subckt stage d g s rout=1k
Gm d s g s 1m
Ro d s {rout}
Co d s 1p
Ci g s 1p
.ends stage
.subckt ring
XM1 a x 0 stage rout=1Meg
XM2 b a 0 stage rout=1k
XM3 x b 0 stage rout=2k
* DC path for every node
Rx x 0 1G
.ends ring
X1 ring
