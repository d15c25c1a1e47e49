* pair with a capacitance that is no number
.subckt pair DA DB GA GB S VSS
Cw0 DA GB 2e-1x7
.ends pair
