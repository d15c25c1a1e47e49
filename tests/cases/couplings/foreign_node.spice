* pair with a node of no port
.subckt pair DA DB GA GB S VSS
Cw0 DA a_120_340# 2e-17
.ends pair
