* pair — pieces of wires split by resistance
.subckt pair DA DB GA GB S VSS
X0 DA__label5xt1 GA__label4xt3 S__label6xt1 VSS sky130_fd_pr__nfet_01v8 w=2.3 l=0.35
Rw0 DA DA__label5xn1 1.1
Cw0 DA__label5xn1 GB__label8xn0 2e-17
Cw1 DA__label5xn2 GB 3e-17
Cw2 DB__label7xn1 GA__label4xn0 0.04f
Cw3 GA__label4xn0 DB
+ 0.06fF
Cw4 DA__label5xn1 GA 1.2fF
Cw5 DA__label5xn1 DA__label5xn2 1e-15
Cw6 VSS DA 0.5f
.ends pair
